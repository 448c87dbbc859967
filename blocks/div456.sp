* div456: synchronous divide by 4, 5 or 6 from three static flip-flops
.subckt div456 vdd vss ck4 nsel1 nsel0 fb

* clock phases
Nckbp ckb ck4 vdd vdd pmos_lvt l=20n nfin=2 $ one inverter load on ck4, drives six gates
Nckbn ckb ck4 vss vss nmos_lvt l=20n nfin=2 $ same as Nckbp
Nckdp ckd ckb vdd vdd pmos_lvt l=20n nfin=2 $ drives six gates, skew to ckb about 5 ps
Nckdn ckd ckb vss vss nmos_lvt l=20n nfin=2 $ same as Nckdp

* wide = nsel1 or nsel0, static
Nw1p wide_p nsel1 vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Nw0p wide_b nsel0 wide_p vdd pmos_lvt l=20n nfin=1
Nw1n wide_b nsel1 vss vss nmos_lvt l=20n nfin=1
Nw0n wide_b nsel0 vss vss nmos_lvt l=20n nfin=1
Nwp wide wide_b vdd vdd pmos_lvt l=20n nfin=1
Nwn wide wide_b vss vss nmos_lvt l=20n nfin=1

* q1_enable = not (nsel1 and q0)
Nh1p q1_enable nsel1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the logic path to master0 is about 25 ps of a 300 ps cycle
Nh0p q1_enable q0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nh1n q1_enable nsel1 q1_enable_n vss nmos_lvt l=20n nfin=1
Nh0n q1_enable_n q0 vss vss nmos_lvt l=20n nfin=1

* next q0 = not (q1 and q1_enable or wide and q2)
Nd1p next_p q1 vdd vdd pmos_lvt l=20n nfin=2 $ two in series, twice the fins
Nd2p next_p q1_enable vdd vdd pmos_lvt l=20n nfin=2
Nd3p next wide next_p vdd pmos_lvt l=20n nfin=2
Nd4p next q2 next_p vdd pmos_lvt l=20n nfin=2
Nd1n next q1 next_a vss nmos_lvt l=20n nfin=1 $ minimum stack
Nd2n next_a q1_enable vss vss nmos_lvt l=20n nfin=1
Nd3n next wide next_b vss nmos_lvt l=20n nfin=1
Nd4n next_b q2 vss vss nmos_lvt l=20n nfin=1

* flip-flop 0
Nm0p master0 ckd next vdd pmos_lvt l=20n nfin=1 $ input gate, load is one inverter
Nm0n master0 ckb next vss nmos_lvt l=20n nfin=1
Ni0p master0_b master0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, about 8 ps into 0.5 fF (invdelay tables)
Ni0n master0_b master0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nk0p master0_p master0_b vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, minimum
Nk0pc master0 ckb master0_p vdd pmos_lvt l=20n nfin=1 $ master keeper on while ck4 is high
Nk0nc master0 ckd master0_n vss nmos_lvt l=20n nfin=1
Nk0n master0_n master0_b vss vss nmos_lvt l=20n nfin=1 $ master keeper, minimum
Ns0p slave0 ckb master0_b vdd pmos_lvt l=20n nfin=1 $ slave gate, load is one inverter
Ns0n slave0 ckd master0_b vss nmos_lvt l=20n nfin=1
No0p q0 slave0 vdd vdd pmos_lvt l=20n nfin=1 $ drives at most three gates
No0n q0 slave0 vss vss nmos_lvt l=20n nfin=1
Nl0p slave0_p q0 vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, minimum
Nl0pc slave0 ckd slave0_p vdd pmos_lvt l=20n nfin=1 $ slave keeper on while ck4 is low
Nl0nc slave0 ckb slave0_n vss nmos_lvt l=20n nfin=1
Nl0n slave0_n q0 vss vss nmos_lvt l=20n nfin=1 $ slave keeper, minimum

* flip-flop 1, as flip-flop 0
Nm1p master1 ckd q0 vdd pmos_lvt l=20n nfin=1
Nm1n master1 ckb q0 vss nmos_lvt l=20n nfin=1
Ni1p master1_b master1 vdd vdd pmos_lvt l=20n nfin=1
Ni1n master1_b master1 vss vss nmos_lvt l=20n nfin=1
Nk1p master1_p master1_b vdd vdd pmos_lvt l=20n nfin=1
Nk1pc master1 ckb master1_p vdd pmos_lvt l=20n nfin=1
Nk1nc master1 ckd master1_n vss nmos_lvt l=20n nfin=1
Nk1n master1_n master1_b vss vss nmos_lvt l=20n nfin=1
Ns1p slave1 ckb master1_b vdd pmos_lvt l=20n nfin=1
Ns1n slave1 ckd master1_b vss nmos_lvt l=20n nfin=1
No1p q1 slave1 vdd vdd pmos_lvt l=20n nfin=1
No1n q1 slave1 vss vss nmos_lvt l=20n nfin=1
Nl1p slave1_p q1 vdd vdd pmos_lvt l=20n nfin=1
Nl1pc slave1 ckd slave1_p vdd pmos_lvt l=20n nfin=1
Nl1nc slave1 ckb slave1_n vss nmos_lvt l=20n nfin=1
Nl1n slave1_n q1 vss vss nmos_lvt l=20n nfin=1

* flip-flop 2, as flip-flop 0
Nm2p master2 ckd q1 vdd pmos_lvt l=20n nfin=1
Nm2n master2 ckb q1 vss nmos_lvt l=20n nfin=1
Ni2p master2_b master2 vdd vdd pmos_lvt l=20n nfin=1
Ni2n master2_b master2 vss vss nmos_lvt l=20n nfin=1
Nk2p master2_p master2_b vdd vdd pmos_lvt l=20n nfin=1
Nk2pc master2 ckb master2_p vdd pmos_lvt l=20n nfin=1
Nk2nc master2 ckd master2_n vss nmos_lvt l=20n nfin=1
Nk2n master2_n master2_b vss vss nmos_lvt l=20n nfin=1
Ns2p slave2 ckb master2_b vdd pmos_lvt l=20n nfin=1
Ns2n slave2 ckd master2_b vss nmos_lvt l=20n nfin=1
No2p q2 slave2 vdd vdd pmos_lvt l=20n nfin=1
No2n q2 slave2 vss vss nmos_lvt l=20n nfin=1
Nl2p slave2_p q2 vdd vdd pmos_lvt l=20n nfin=1
Nl2pc slave2 ckd slave2_p vdd pmos_lvt l=20n nfin=1
Nl2nc slave2 ckb slave2_n vss nmos_lvt l=20n nfin=1
Nl2n slave2_n q2 vss vss nmos_lvt l=20n nfin=1

* feedback clock buffer
Nb1p fb_b q1 vdd vdd pmos_lvt l=20n nfin=1 $ light load on q1
Nb1n fb_b q1 vss vss nmos_lvt l=20n nfin=1
Nb2p fb fb_b vdd vdd pmos_lvt l=20n nfin=2 $ PFD input, logic clock and wire, about 2 fF
Nb2n fb fb_b vss vss nmos_lvt l=20n nfin=2 $ same as Nb2p

* wire load
Cckb ckb vss {cwire}
Cckd ckd vss {cwire}
Cwide_p wide_p vss {cwire}
Cwide_b wide_b vss {cwire}
Cwide wide vss {cwire}
Chold q1_enable vss {cwire}
Cq0 q0 vss {cwire}
Chold_n q1_enable_n vss {cwire}
Cnext_p next_p vss {cwire}
Cq1 q1 vss {cwire}
Cnext next vss {cwire}
Cq2 q2 vss {cwire}
Cnext_a next_a vss {cwire}
Cnext_b next_b vss {cwire}
Cmaster0 master0 vss {cwire}
Cmaster0_b master0_b vss {cwire}
Cmaster0_p master0_p vss {cwire}
Cmaster0_n master0_n vss {cwire}
Cslave0 slave0 vss {cwire}
Cslave0_p slave0_p vss {cwire}
Cslave0_n slave0_n vss {cwire}
Cmaster1 master1 vss {cwire}
Cmaster1_b master1_b vss {cwire}
Cmaster1_p master1_p vss {cwire}
Cmaster1_n master1_n vss {cwire}
Cslave1 slave1 vss {cwire}
Cslave1_p slave1_p vss {cwire}
Cslave1_n slave1_n vss {cwire}
Cmaster2 master2 vss {cwire}
Cmaster2_b master2_b vss {cwire}
Cmaster2_p master2_p vss {cwire}
Cmaster2_n master2_n vss {cwire}
Cslave2 slave2 vss {cwire}
Cslave2_p slave2_p vss {cwire}
Cslave2_n slave2_n vss {cwire}
Cfb_b fb_b vss {cwire}
.ends
