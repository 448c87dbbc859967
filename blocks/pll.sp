* pll top netlist: wiring of the leaf blocks and the wire load of every net between them
.subckt pll vdd vss ref byp pd band3 band2 band1 band0 nsel1 nsel0 hold preset sel rstb clk_out fb on_byp
Xbias vdd vss pd ib_cp ib_vco vmid bias
Xpfd vdd vss ref fb up upb dn dnb pfd
Xcp vdd vss up upb dn dnb hold ib_cp vctrl cp
Xlpf vdd vss vctrl vmid preset lpf
Xvco vdd vss pd vctrl ib_vco band3 band2 band1 band0 ck vco
Xdiv4 vdd vss ck ck4 div4
Xdiv456 vdd vss ck4 nsel1 nsel0 fb div456
Xoutmux vdd vss ck byp sel rstb ckm on_byp outmux
Xoutbuf vdd vss ckm clk_out outbuf

* wire load
Cw_ref ref vss {cwire}
Cw_byp byp vss {cwire}
Cw_pd pd vss {cwire}
Cw_band3 band3 vss {cwire}
Cw_band2 band2 vss {cwire}
Cw_band1 band1 vss {cwire}
Cw_band0 band0 vss {cwire}
Cw_nsel1 nsel1 vss {cwire}
Cw_nsel0 nsel0 vss {cwire}
Cw_hold hold vss {cwire}
Cw_preset preset vss {cwire}
Cw_sel sel vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_clk_out clk_out vss {cwire}
Cw_fb fb vss {cwire}
Cw_on_byp on_byp vss {cwire}
Cw_ib_cp ib_cp vss {cwire}
Cw_ib_vco ib_vco vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_ck ck vss {cwire}
Cw_ck4 ck4 vss {cwire}
Cw_ckm ckm vss {cwire}
.ends
