* cp, behavioural
.subckt cp vdd vss up upb dn dnb hold ib_cp vctrl
Bup vdd vctrl I=40u*min(max(1-v(hold,vss)/{vdd},0),1)*min(max(v(up,vss)/{vdd},0),1)
Bdn vctrl vss I=40u*min(max(1-v(hold,vss)/{vdd},0),1)*min(max(v(dn,vss)/{vdd},0),1)
Rib vdd ib_cp 40k
.ends
