* outbuf
.subckt outbuf vdd vss ckm clk_out

* taper of about 3, equal fins so that rise and fall stay matched
Na_n b1 ckm vss vss nmos_lvt l=20n nfin=2 $ light load on the mux output
Na_p b1 ckm vdd vdd pmos_lvt l=20n nfin=2
Nb_n b2 b1 vss vss nmos_lvt l=20n nfin=6 $ taper of 3
Nb_p b2 b1 vdd vdd pmos_lvt l=20n nfin=6
Nc_n b3 b2 vss vss nmos_lvt l=20n nfin=16 $ taper of 2.7
Nc_p b3 b2 vdd vdd pmos_lvt l=20n nfin=16
Nd_n clk_out b3 vss vss nmos_lvt l=20n nfin=40 $ 1.25 fF per fin into 50 fF, about 14 ps in invdelay_tt
Nd_p clk_out b3 vdd vdd pmos_lvt l=20n nfin=40

* wire load
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
.ends
