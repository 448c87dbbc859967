* pfd: tri-state phase-frequency detector with a delayed reset
.subckt pfd vdd vss ref fb up upb dn dnb

* UP flip-flop, precharge stage
Npua1 ua1 rst vdd vdd pmos_lvt l=20n nfin=1 $ logic
Npua2 ua ref ua1 vdd pmos_lvt l=20n nfin=1
Nnua ua rst vss vss nmos_lvt l=20n nfin=1
Npuk ua ub ua1 vdd pmos_rvt l=20n nfin=1 $ weak keeper while the clock is high, off in reset

* UP flip-flop, evaluate stage
Npub ub ua vdd vdd pmos_lvt l=20n nfin=2 $ logic
Nnub1 ub ref ub1 vss nmos_lvt l=20n nfin=2
Nnub2 ub1 ua vss vss nmos_lvt l=20n nfin=2
Nnuq uq ub vss vss nmos_lvt l=20n nfin=1
Npuq uq ub vdd vdd pmos_lvt l=20n nfin=1
Npukb ub uq vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper
Nnukb ub uq ub1 vss nmos_rvt l=20n nfin=1 $ through Nnub2, off once ua falls

* DOWN flip-flop, precharge stage, as UP
Npda1 da1 rst vdd vdd pmos_lvt l=20n nfin=1
Npda2 da fb da1 vdd pmos_lvt l=20n nfin=1
Nnda da rst vss vss nmos_lvt l=20n nfin=1
Npdk da db da1 vdd pmos_rvt l=20n nfin=1

* DOWN flip-flop, evaluate stage
Npdb db da vdd vdd pmos_lvt l=20n nfin=2
Nndb1 db fb db1 vss nmos_lvt l=20n nfin=2
Nndb2 db1 da vss vss nmos_lvt l=20n nfin=2
Nndq dq db vss vss nmos_lvt l=20n nfin=1
Npdq dq db vdd vdd pmos_lvt l=20n nfin=1
Npdkb db dq vdd vdd pmos_rvt l=20n nfin=1
Nndkb db dq db1 vss nmos_rvt l=20n nfin=1

* reset once both flip-flops are set
* Each keeper hangs from a node that the reset cuts off (ua1, da1 and ub1,
* db1), so the reset never fights a keeper. A flip-flop set just before the
* reset then clears as fast as one set long before, and the net charge stays
* linear in the phase difference through zero.
* The single-fin stacked pull-up and the two inverters set the reset delay,
* about 42 ps of UP/DOWN overlap at tt.
Npr1 r1 ub vdd vdd pmos_lvt l=20n nfin=1 $ stacked pull-up, slow on purpose
Npr2 rst0 db r1 vdd pmos_lvt l=20n nfin=1
Nnr1 rst0 ub vss vss nmos_lvt l=20n nfin=1 $ NOR of the inverted outputs
Nnr2 rst0 db vss vss nmos_lvt l=20n nfin=1
Nnrd1 rstb rst0 vss vss nmos_lvt l=20n nfin=1 $ delay, sets the overlap
Nprd1 rstb rst0 vdd vdd pmos_lvt l=20n nfin=1
Nnrd2 rst rstb vss vss nmos_lvt l=20n nfin=1 $ drives the four reset gates
Nprd2 rst rstb vdd vdd pmos_lvt l=20n nfin=1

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
Crst0 rst0 vss {cwire}
Crstb rstb vss {cwire}
Crst rst vss {cwire}

.ends
