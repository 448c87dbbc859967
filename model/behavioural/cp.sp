* cp, behavioural
.subckt cp vdd vss up upb dn dnb hold ib_cp vctrl
Bup vdd vctrl I=40u*(1-v(hold,vss)/v(vdd,vss))*min(max(v(up,vss)/v(vdd,vss),0),1)
Bdn vctrl vss I=40u*(1-v(hold,vss)/v(vdd,vss))*min(max(v(dn,vss)/v(vdd,vss),0),1)
Rib vdd ib_cp 40k
.ends
