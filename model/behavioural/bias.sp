* bias, behavioural
.subckt bias vdd vss pd ib_cp ib_vco vmid
Icp ib_cp vss 8u
Ivco ib_vco vss 10u
Vmid vmid vss 0.325
.ends
