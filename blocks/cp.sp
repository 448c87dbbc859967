* cp: current-steering charge pump, UP and DOWN each through one switch pair and one mirror
* After "A charge pump with matched delay paths for reduced timing mismatch in
* current-steering charge pumps", sections 2.2 and 2.3 (PMOS DOWN switches,
* regulated-cascode outputs).
.subckt cp vdd vss up upb dn dnb hold ib_cp vctrl

* input diode, 8 uA sunk by the bias block
Npib1 ibx ib_cp vdd vdd pmos_lvt l=20n nfin=1 $ 4 uA a unit, gm/ID 13 (gmid_tt)
Npib2 ibx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Npibc ib_cp vcasp ibx vdd pmos_lvt l=20n nfin=8 $ cascode at 1 uA a fin, like every tail cascode

* DOWN tail, 40 uA
Nptl1 dtx ib_cp vdd vdd pmos_lvt l=20n nfin=1 $ 4 uA a unit, gm/ID 13 (gmid_tt)
Nptl2 dtx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Nptl3 dtx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Nptl4 dtx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Nptl5 dtx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Nptl6 dtx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Nptl7 dtx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Nptl8 dtx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Nptl9 dtx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Nptl10 dtx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Nptc dtail vcasp dtx vdd pmos_lvt l=20n nfin=40 $ cascode

* 40 uA copy into the NMOS diode of the UP tail
Npcp1 cpx ib_cp vdd vdd pmos_lvt l=20n nfin=1 $ 4 uA a unit, gm/ID 13 (gmid_tt)
Npcp2 cpx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Npcp3 cpx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Npcp4 cpx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Npcp5 cpx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Npcp6 cpx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Npcp7 cpx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Npcp8 cpx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Npcp9 cpx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Npcp10 cpx ib_cp vdd vdd pmos_lvt l=20n nfin=1
Npcc nbias vcasp cpx vdd pmos_lvt l=20n nfin=40 $ cascode
Nnib1 nbx nbias vss vss nmos_lvt l=20n nfin=1 $ 4 uA a unit, gm/ID 13 (gmid_tt)
Nnib2 nbx nbias vss vss nmos_lvt l=20n nfin=1
Nnib3 nbx nbias vss vss nmos_lvt l=20n nfin=1
Nnib4 nbx nbias vss vss nmos_lvt l=20n nfin=1
Nnib5 nbx nbias vss vss nmos_lvt l=20n nfin=1
Nnib6 nbx nbias vss vss nmos_lvt l=20n nfin=1
Nnib7 nbx nbias vss vss nmos_lvt l=20n nfin=1
Nnib8 nbx nbias vss vss nmos_lvt l=20n nfin=1
Nnib9 nbx nbias vss vss nmos_lvt l=20n nfin=1
Nnib10 nbx nbias vss vss nmos_lvt l=20n nfin=1
Nnibc nbias vcasn nbx vss nmos_lvt l=20n nfin=40 $ cascode

* UP tail, 40 uA
Nntl1 utx nbias vss vss nmos_lvt l=20n nfin=1 $ 4 uA a unit, gm/ID 13 (gmid_tt)
Nntl2 utx nbias vss vss nmos_lvt l=20n nfin=1
Nntl3 utx nbias vss vss nmos_lvt l=20n nfin=1
Nntl4 utx nbias vss vss nmos_lvt l=20n nfin=1
Nntl5 utx nbias vss vss nmos_lvt l=20n nfin=1
Nntl6 utx nbias vss vss nmos_lvt l=20n nfin=1
Nntl7 utx nbias vss vss nmos_lvt l=20n nfin=1
Nntl8 utx nbias vss vss nmos_lvt l=20n nfin=1
Nntl9 utx nbias vss vss nmos_lvt l=20n nfin=1
Nntl10 utx nbias vss vss nmos_lvt l=20n nfin=1
Nntc utail vcasn utx vss nmos_lvt l=20n nfin=40 $ cascode

* cascode gate biases
Nnsc vcasp nbias vss vss nmos_lvt l=20n nfin=1 $ one 4 uA unit
Npcb vcasp vcasp vdd vdd pmos_rvt l=40n nfin=1 $ weak diode, sets the mirror drains near vdd - 0.1 V
Npsc vcasn ib_cp vdd vdd pmos_lvt l=20n nfin=1 $ one 4 uA unit
Nncb vcasn vcasn vss vss nmos_rvt l=40n nfin=1 $ weak diode, sets the mirror drains near 0.1 V

* UP switch pair, NMOS
Nnsu ugate up utail vss nmos_slvt l=20n nfin=12 $ slvt, full 40 uA at 0.35 V of gate drive
Nnsub udump upb utail vss nmos_slvt l=20n nfin=12

* UP mirror input, cascoded diode
Npmi1 uin ugate vdd vdd pmos_lvt l=20n nfin=2 $ 2 uA a fin, gm/ID 17 (gmid_tt)
Npmi2 uin ugate vdd vdd pmos_lvt l=20n nfin=2
Npmi3 uin ugate vdd vdd pmos_lvt l=20n nfin=2
Npmi4 uin ugate vdd vdd pmos_lvt l=20n nfin=2
Npmi5 uin ugate vdd vdd pmos_lvt l=20n nfin=2
Npmi6 uin ugate vdd vdd pmos_lvt l=20n nfin=2
Npmi7 uin ugate vdd vdd pmos_lvt l=20n nfin=2
Npmi8 uin ugate vdd vdd pmos_lvt l=20n nfin=2
Npmi9 uin ugate vdd vdd pmos_lvt l=20n nfin=2
Npmi10 uin ugate vdd vdd pmos_lvt l=20n nfin=2
Npci ugate vcasp uin vdd pmos_lvt l=20n nfin=10 $ cascode, 4 uA a fin

* UP mirror output, regulated cascode
Npmo1 uout ugate vdd vdd pmos_lvt l=20n nfin=2 $ 2 uA a fin, gm/ID 17 (gmid_tt)
Npmo2 uout ugate vdd vdd pmos_lvt l=20n nfin=2
Npmo3 uout ugate vdd vdd pmos_lvt l=20n nfin=2
Npmo4 uout ugate vdd vdd pmos_lvt l=20n nfin=2
Npmo5 uout ugate vdd vdd pmos_lvt l=20n nfin=2
Npmo6 uout ugate vdd vdd pmos_lvt l=20n nfin=2
Npmo7 uout ugate vdd vdd pmos_lvt l=20n nfin=2
Npmo8 uout ugate vdd vdd pmos_lvt l=20n nfin=2
Npmo9 uout ugate vdd vdd pmos_lvt l=20n nfin=2
Npmo10 uout ugate vdd vdd pmos_lvt l=20n nfin=2
Npco vctrl ucas uout vdd pmos_slvt l=20n nfin=40 $ 1 uA a fin, stays saturated near 0.1 V at ss_hot

* UP reference drain, one tenth of the input side at its current density
Npmr uref ugref vdd vdd pmos_lvt l=20n nfin=2 $ one mirror unit
Npcr ugref vcasp uref vdd pmos_lvt l=20n nfin=1 $ one tenth of the cascode
Nnrs urx nbias vss vss nmos_lvt l=20n nfin=1 $ one 4 uA unit
Nnrc ugref vcasn urx vss nmos_lvt l=20n nfin=4 $ cascode

* UP cascode amplifier, holds uout at uref
Nnat uamp nbias vss vss nmos_lvt l=20n nfin=10 $ tail, 40 uA for a fast cascode gate
Nnap uload uref uamp vss nmos_sram l=20n nfin=6 $ sram threshold leaves the inputs 0.25 V of drain
Nnan ucas uout uamp vss nmos_sram l=20n nfin=6
Nplr ulx uload vdd vdd pmos_lvt l=20n nfin=10 $ load
Nplrc uload vcasp ulx vdd pmos_lvt l=20n nfin=10 $ load cascode
Nplo uox uload vdd vdd pmos_lvt l=20n nfin=10 $ load
Nploc ucas vcasp uox vdd pmos_lvt l=20n nfin=10 $ load cascode
* The amplifier alone is too slow for a 40 ps pulse. A small capacitor from
* the switch drive kicks the cascode gate the right way at each edge.
Cffu upb ucas {0.4f*cscale}

* UP steered-off branch, ends on a replica of the input diode
Npdm udx udump vdd vdd pmos_lvt l=20n nfin=20 $ ten mirror units in one
Npdc udump vcasp udx vdd pmos_lvt l=20n nfin=10 $ as the input cascode

* UP gate clamps
Npcl ugate up vdd vdd pmos_lvt l=20n nfin=1 $ pulls the mirror off when up falls
Nphd ugate holdb vdd vdd pmos_lvt l=20n nfin=2 $ carries the whole tail in hold

* DOWN switch pair, PMOS
Npsd dgate dnb dtail vdd pmos_slvt l=20n nfin=12 $ slvt, full 40 uA at 0.35 V of gate drive
Npsdb ddump dn dtail vdd pmos_slvt l=20n nfin=12

* DOWN mirror input, cascoded diode
Nnmi1 din dgate vss vss nmos_lvt l=20n nfin=2 $ 2 uA a fin, gm/ID 17 (gmid_tt)
Nnmi2 din dgate vss vss nmos_lvt l=20n nfin=2
Nnmi3 din dgate vss vss nmos_lvt l=20n nfin=2
Nnmi4 din dgate vss vss nmos_lvt l=20n nfin=2
Nnmi5 din dgate vss vss nmos_lvt l=20n nfin=2
Nnmi6 din dgate vss vss nmos_lvt l=20n nfin=2
Nnmi7 din dgate vss vss nmos_lvt l=20n nfin=2
Nnmi8 din dgate vss vss nmos_lvt l=20n nfin=2
Nnmi9 din dgate vss vss nmos_lvt l=20n nfin=2
Nnmi10 din dgate vss vss nmos_lvt l=20n nfin=2
Nnci dgate vcasn din vss nmos_lvt l=20n nfin=10 $ cascode, 4 uA a fin

* DOWN mirror output, regulated cascode
Nnmo1 dout dgate vss vss nmos_lvt l=20n nfin=2 $ 2 uA a fin, gm/ID 17 (gmid_tt)
Nnmo2 dout dgate vss vss nmos_lvt l=20n nfin=2
Nnmo3 dout dgate vss vss nmos_lvt l=20n nfin=2
Nnmo4 dout dgate vss vss nmos_lvt l=20n nfin=2
Nnmo5 dout dgate vss vss nmos_lvt l=20n nfin=2
Nnmo6 dout dgate vss vss nmos_lvt l=20n nfin=2
Nnmo7 dout dgate vss vss nmos_lvt l=20n nfin=2
Nnmo8 dout dgate vss vss nmos_lvt l=20n nfin=2
Nnmo9 dout dgate vss vss nmos_lvt l=20n nfin=2
Nnmo10 dout dgate vss vss nmos_lvt l=20n nfin=2
Nnco vctrl dcas dout vss nmos_slvt l=20n nfin=40 $ 1 uA a fin, stays saturated near 0.1 V at ss_hot

* DOWN reference drain, one tenth of the input side at its current density
Nnmr dref dgref vss vss nmos_lvt l=20n nfin=2 $ one mirror unit
Nncr dgref vcasn dref vss nmos_lvt l=20n nfin=1 $ one tenth of the cascode
Npds drx ib_cp vdd vdd pmos_lvt l=20n nfin=1 $ one 4 uA unit
Npdsc dgref vcasp drx vdd pmos_lvt l=20n nfin=4 $ cascode

* DOWN cascode amplifier, holds dout at dref
Npat damp ib_cp vdd vdd pmos_lvt l=20n nfin=10 $ tail, 40 uA for a fast cascode gate
Npap dload dref damp vdd pmos_sram l=20n nfin=6 $ sram threshold leaves the inputs 0.25 V of drain
Npan dcas dout damp vdd pmos_sram l=20n nfin=6
Nnlr dlx dload vss vss nmos_lvt l=20n nfin=5 $ load
Nnlrc dload vcasn dlx vss nmos_lvt l=20n nfin=5 $ load cascode
Nnlo dox dload vss vss nmos_lvt l=20n nfin=5 $ load
Nnloc dcas vcasn dox vss nmos_lvt l=20n nfin=5 $ load cascode
* same kick as on the UP side
Cffd dn dcas {0.4f*cscale}

* DOWN steered-off branch, ends on a replica of the input diode
Nndm ddx ddump vss vss nmos_lvt l=20n nfin=20 $ ten mirror units in one
Nndc ddump vcasn ddx vss nmos_lvt l=20n nfin=10 $ as the input cascode

* DOWN gate clamps
* The NMOS mirror turns on faster than the PMOS one, so its gate carries a
* dummy load that brings the DOWN turn-on within a few ps of UP.
Nndly vss dgate vss vss nmos_lvt l=20n nfin=16 $ dummy gate load
Nncl dgate dnb vss vss nmos_lvt l=20n nfin=1 $ pulls the mirror off when dn falls
Nnhd dgate hold vss vss nmos_lvt l=20n nfin=2 $ carries the whole tail in hold

* hold inverter
Nnhi holdb hold vss vss nmos_lvt l=20n nfin=1 $ logic
Nphi holdb hold vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cibx ibx vss {cwire}
Cvcasp vcasp vss {cwire}
Cdtx dtx vss {cwire}
Cdtail dtail vss {cwire}
Ccpx cpx vss {cwire}
Cnbias nbias vss {cwire}
Cnbx nbx vss {cwire}
Cvcasn vcasn vss {cwire}
Cutx utx vss {cwire}
Cutail utail vss {cwire}
Cugate ugate vss {cwire}
Cudump udump vss {cwire}
Cuin uin vss {cwire}
Cuout uout vss {cwire}
Cucas ucas vss {cwire}
Curef uref vss {cwire}
Cugref ugref vss {cwire}
Curx urx vss {cwire}
Cuamp uamp vss {cwire}
Cuload uload vss {cwire}
Culx ulx vss {cwire}
Cuox uox vss {cwire}
Cudx udx vss {cwire}
Choldb holdb vss {cwire}
Cdgate dgate vss {cwire}
Cddump ddump vss {cwire}
Cdin din vss {cwire}
Cdout dout vss {cwire}
Cdcas dcas vss {cwire}
Cdref dref vss {cwire}
Cdgref dgref vss {cwire}
Cdrx drx vss {cwire}
Cdamp damp vss {cwire}
Cdload dload vss {cwire}
Cdlx dlx vss {cwire}
Cdox dox vss {cwire}
Cddx ddx vss {cwire}

.ends
