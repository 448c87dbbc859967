* pfd: tri-state phase-frequency detector with a delayed reset
.subckt pfd vdd vss ref fb up upb dn dnb

* UP flip-flop, precharge stage
Npua1 ua1 rst vdd vdd pmos_lvt l=20n nfin=1 $ logic
Npua2 ua ref ua1 vdd pmos_lvt l=20n nfin=1
Nnua ua rst vss vss nmos_lvt l=20n nfin=1
Npuk ua ub vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper while the clock is high

* UP flip-flop, evaluate stage
Npub ub ua vdd vdd pmos_lvt l=20n nfin=2 $ logic
Nnub1 ub ref ub1 vss nmos_lvt l=20n nfin=2
Nnub2 ub1 ua vss vss nmos_lvt l=20n nfin=2
Nnuq uq ub vss vss nmos_lvt l=20n nfin=1
Npuq uq ub vdd vdd pmos_lvt l=20n nfin=1
Npukb ub uq vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper
Nnukb ub uq vss vss nmos_rvt l=20n nfin=1

* DOWN flip-flop, precharge stage, as UP
Npda1 da1 rst vdd vdd pmos_lvt l=20n nfin=1
Npda2 da fb da1 vdd pmos_lvt l=20n nfin=1
Nnda da rst vss vss nmos_lvt l=20n nfin=1
Npdk da db vdd vdd pmos_rvt l=20n nfin=1

* DOWN flip-flop, evaluate stage
Npdb db da vdd vdd pmos_lvt l=20n nfin=2
Nndb1 db fb db1 vss nmos_lvt l=20n nfin=2
Nndb2 db1 da vss vss nmos_lvt l=20n nfin=2
Nndq dq db vss vss nmos_lvt l=20n nfin=1
Npdq dq db vdd vdd pmos_lvt l=20n nfin=1
Npdkb db dq vdd vdd pmos_rvt l=20n nfin=1
Nndkb db dq vss vss nmos_rvt l=20n nfin=1

* reset once both flip-flops are set
* The NOR drives the reset directly. Its stacked pull-up into the four reset
* gates is the reset delay, about 42 ps of UP/DOWN overlap at tt.
Npr1 r1 ub vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, sets the overlap
Npr2 rst db r1 vdd pmos_lvt l=20n nfin=2
Nnr1 rst ub vss vss nmos_lvt l=20n nfin=1 $ NOR of the inverted outputs
Nnr2 rst db vss vss nmos_lvt l=20n nfin=1

* UP outputs, a pass gate and an inverter against two inverters, so both edges line up
Nnut uo vdd ub vss nmos_lvt l=20n nfin=2 $ pass gate, matches one inverter
Nput uo vss ub vdd pmos_lvt l=20n nfin=2
Nnuo up uo vss vss nmos_lvt l=20n nfin=4 $ drives the UP switch gate
Npuo up uo vdd vdd pmos_lvt l=20n nfin=4
Nnui ui ub vss vss nmos_lvt l=20n nfin=2 $ logic
Npui ui ub vdd vdd pmos_lvt l=20n nfin=2
Nnuob upb ui vss vss nmos_lvt l=20n nfin=4 $ drives the UP switch gate
Npuob upb ui vdd vdd pmos_lvt l=20n nfin=4
Nnux1 up upb vss vss nmos_lvt l=20n nfin=1 $ aligns the complementary edges
Npux1 up upb vdd vdd pmos_lvt l=20n nfin=1
Nnux2 upb up vss vss nmos_lvt l=20n nfin=1
Npux2 upb up vdd vdd pmos_lvt l=20n nfin=1

* DOWN outputs, same as UP
Nndt do vdd db vss nmos_lvt l=20n nfin=2
Npdt do vss db vdd pmos_lvt l=20n nfin=2
Nndo dn do vss vss nmos_lvt l=20n nfin=4
Npdo dn do vdd vdd pmos_lvt l=20n nfin=4
Nndi di db vss vss nmos_lvt l=20n nfin=2
Npdi di db vdd vdd pmos_lvt l=20n nfin=2
Nndob dnb di vss vss nmos_lvt l=20n nfin=4
Npdob dnb di vdd vdd pmos_lvt l=20n nfin=4
Nndx1 dn dnb vss vss nmos_lvt l=20n nfin=1
Npdx1 dn dnb vdd vdd pmos_lvt l=20n nfin=1
Nndx2 dnb dn vss vss nmos_lvt l=20n nfin=1
Npdx2 dnb dn vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cua1 ua1 vss {cwire}
Cua ua vss {cwire}
Cub ub vss {cwire}
Cub1 ub1 vss {cwire}
Cuq uq vss {cwire}
Cuo uo vss {cwire}
Cui ui vss {cwire}
Cda1 da1 vss {cwire}
Cda da vss {cwire}
Cdb db vss {cwire}
Cdb1 db1 vss {cwire}
Cdq dq vss {cwire}
Cdo do vss {cwire}
Cdi di vss {cwire}
Cr1 r1 vss {cwire}
Crst rst vss {cwire}

.ends
