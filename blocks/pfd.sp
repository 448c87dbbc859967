* pfd: tri-state phase-frequency detector with a delayed reset
.subckt pfd vdd vss ref fb up upb dn dnb

* UP flip-flop, precharge stage
Npua1 ua1 rst vdd vdd pmos_lvt l=20n nfin=1 $ logic
Npua2 ua ref ua1 vdd pmos_lvt l=20n nfin=1 $ logic
Nnua ua rst vss vss nmos_lvt l=20n nfin=1 $ logic
Npuk ua ub vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper while the clock is high

* UP flip-flop, evaluate stage
Npub ub ua vdd vdd pmos_lvt l=20n nfin=2 $ logic
Nnub1 ub ref ub1 vss nmos_lvt l=20n nfin=2 $ logic
Nnub2 ub1 ua vss vss nmos_lvt l=20n nfin=2 $ logic
Nnuq uq ub vss vss nmos_lvt l=20n nfin=1 $ logic
Npuq uq ub vdd vdd pmos_lvt l=20n nfin=1 $ logic
Npukb ub uq vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper
Nnukb ub uq vss vss nmos_rvt l=20n nfin=1 $ weak keeper

* DOWN flip-flop, precharge stage
Npda1 da1 rst vdd vdd pmos_lvt l=20n nfin=1 $ logic
Npda2 da fb da1 vdd pmos_lvt l=20n nfin=1 $ logic
Nnda da rst vss vss nmos_lvt l=20n nfin=1 $ logic
Npdk da db vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper while the clock is high

* DOWN flip-flop, evaluate stage
Npdb db da vdd vdd pmos_lvt l=20n nfin=2 $ logic
Nndb1 db fb db1 vss nmos_lvt l=20n nfin=2 $ logic
Nndb2 db1 da vss vss nmos_lvt l=20n nfin=2 $ logic
Nndq dq db vss vss nmos_lvt l=20n nfin=1 $ logic
Npdq dq db vdd vdd pmos_lvt l=20n nfin=1 $ logic
Npdkb db dq vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper
Nndkb db dq vss vss nmos_rvt l=20n nfin=1 $ weak keeper

* reset once both flip-flops are set
* The NOR drives the reset directly. Its stacked pull-up into the four reset
* gates is the reset delay, about 42 ps of UP/DOWN overlap at tt.
Npr1 r1 ub vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, sets the overlap
Npr2 rst db r1 vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, sets the overlap
Nnr1 rst ub vss vss nmos_lvt l=20n nfin=1 $ NOR of the inverted outputs
Nnr2 rst db vss vss nmos_lvt l=20n nfin=1 $ NOR of the inverted outputs

* UP outputs, a pass gate and an inverter against two inverters, so both edges line up
Nnut uo vdd ub vss nmos_lvt l=20n nfin=2 $ pass gate, matches one inverter
Nput uo vss ub vdd pmos_lvt l=20n nfin=2 $ pass gate, matches one inverter
Nnuo up uo vss vss nmos_lvt l=20n nfin=4 $ drives the UP switch gate
Npuo up uo vdd vdd pmos_lvt l=20n nfin=4 $ drives the UP switch gate
Nnui ui ub vss vss nmos_lvt l=20n nfin=2 $ logic
Npui ui ub vdd vdd pmos_lvt l=20n nfin=2 $ logic
Nnuob upb ui vss vss nmos_lvt l=20n nfin=4 $ drives the UP switch gate
Npuob upb ui vdd vdd pmos_lvt l=20n nfin=4 $ drives the UP switch gate
Nnux1 up upb vss vss nmos_lvt l=20n nfin=1 $ aligns the complementary edges
Npux1 up upb vdd vdd pmos_lvt l=20n nfin=1 $ aligns the complementary edges
Nnux2 upb up vss vss nmos_lvt l=20n nfin=1 $ aligns the complementary edges
Npux2 upb up vdd vdd pmos_lvt l=20n nfin=1 $ aligns the complementary edges

* DOWN outputs, same as UP
Nndt do vdd db vss nmos_lvt l=20n nfin=2 $ pass gate, matches one inverter
Npdt do vss db vdd pmos_lvt l=20n nfin=2 $ pass gate, matches one inverter
Nndo dn do vss vss nmos_lvt l=20n nfin=4 $ drives the DOWN switch gate
Npdo dn do vdd vdd pmos_lvt l=20n nfin=4 $ drives the DOWN switch gate
Nndi di db vss vss nmos_lvt l=20n nfin=2 $ logic
Npdi di db vdd vdd pmos_lvt l=20n nfin=2 $ logic
Nndob dnb di vss vss nmos_lvt l=20n nfin=4 $ drives the DOWN switch gate
Npdob dnb di vdd vdd pmos_lvt l=20n nfin=4 $ drives the DOWN switch gate
Nndx1 dn dnb vss vss nmos_lvt l=20n nfin=1 $ aligns the complementary edges
Npdx1 dn dnb vdd vdd pmos_lvt l=20n nfin=1 $ aligns the complementary edges
Nndx2 dnb dn vss vss nmos_lvt l=20n nfin=1 $ aligns the complementary edges
Npdx2 dnb dn vdd vdd pmos_lvt l=20n nfin=1 $ aligns the complementary edges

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
