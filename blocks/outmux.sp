* outmux
.subckt outmux vdd vss ck byp sel rstb ckm on_byp

* clear and select polarities
Nrst_n rst rstb vss vss nmos_lvt l=20n nfin=2 $ eight clear gates
Nrst_p rst rstb vdd vdd pmos_lvt l=20n nfin=2
Nselb_n selb sel vss vss nmos_lvt l=20n nfin=1 $ one gate
Nselb_p selb sel vdd vdd pmos_lvt l=20n nfin=1

* ring clock phases
Nckn_n ckn ck vss vss nmos_lvt l=20n nfin=2 $ light load on the ring output, about 7 ps in invdelay_tt
Nckn_p ckn ck vdd vdd pmos_lvt l=20n nfin=2
Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=3 $ about 1 fF of flip-flop and gate inputs, 6 ps in invdelay_tt
Nckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=3

* bypass clock phases
Nbypn_n bypn byp vss vss nmos_lvt l=20n nfin=2 $ same path as the ring clock
Nbypn_p bypn byp vdd vdd pmos_lvt l=20n nfin=2
Nbypp_n bypp bypn vss vss nmos_lvt l=20n nfin=3
Nbypp_p bypp bypn vdd vdd pmos_lvt l=20n nfin=3

* requests
* A side asks to start only once the other side's enable has fallen.
Nreqr_pb reqr_x en_b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nreqr_pa req_r sel reqr_x vdd pmos_lvt l=20n nfin=1
Nreqr_na req_r sel vss vss nmos_lvt l=20n nfin=1
Nreqr_nb req_r en_b vss vss nmos_lvt l=20n nfin=1
Nreqb_pb reqb_x en_r vdd vdd pmos_lvt l=20n nfin=1
Nreqb_pa req_b selb reqb_x vdd pmos_lvt l=20n nfin=1
Nreqb_na req_b selb vss vss nmos_lvt l=20n nfin=1
Nreqb_nb req_b en_r vss vss nmos_lvt l=20n nfin=1

* ring synchronizer, two flip-flops on the falling edge
* r1, master open while the clock is high
Nr1_tm_n r1_m ckp req_r vss nmos_lvt l=20n nfin=1 $ master pass gate
Nr1_tm_p r1_m ckn req_r vdd pmos_lvt l=20n nfin=1
Nr1_mn_pa r1_mb r1_m vdd vdd pmos_lvt l=20n nfin=1 $ master store, cleared by rstb
Nr1_mn_pb r1_mb rstb vdd vdd pmos_lvt l=20n nfin=1
Nr1_mn_na r1_mb r1_m r1_mn_x vss nmos_lvt l=20n nfin=2
Nr1_mn_nb r1_mn_x rstb vss vss nmos_lvt l=20n nfin=2
Nr1_mk_pd r1_mk_p r1_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, minimum
Nr1_mk_pc r1_m ckp r1_mk_p vdd pmos_lvt l=20n nfin=1
Nr1_mk_nc r1_m ckn r1_mk_n vss nmos_lvt l=20n nfin=1
Nr1_mk_nd r1_mk_n r1_mb vss vss nmos_lvt l=20n nfin=1
* r1, slave open while the clock is low
Nr1_ts_n r1_s ckn r1_mb vss nmos_lvt l=20n nfin=1 $ slave pass gate
Nr1_ts_p r1_s ckp r1_mb vdd pmos_lvt l=20n nfin=1
Nr1_sn_pb r1_sn_x rst vdd vdd pmos_lvt l=20n nfin=2 $ drives the next stage and the enable logic
Nr1_sn_pa r1q r1_s r1_sn_x vdd pmos_lvt l=20n nfin=2
Nr1_sn_na r1q r1_s vss vss nmos_lvt l=20n nfin=2
Nr1_sn_nb r1q rst vss vss nmos_lvt l=20n nfin=2
Nr1_sk_pd r1_sk_p r1q vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, minimum
Nr1_sk_pc r1_s ckn r1_sk_p vdd pmos_lvt l=20n nfin=1
Nr1_sk_nc r1_s ckp r1_sk_n vss nmos_lvt l=20n nfin=1
Nr1_sk_nd r1_sk_n r1q vss vss nmos_lvt l=20n nfin=1

* r2, as r1, master open while the clock is high
Nr2_tm_n r2_m ckp r1q vss nmos_lvt l=20n nfin=1
Nr2_tm_p r2_m ckn r1q vdd pmos_lvt l=20n nfin=1
Nr2_mn_pa r2_mb r2_m vdd vdd pmos_lvt l=20n nfin=1
Nr2_mn_pb r2_mb rstb vdd vdd pmos_lvt l=20n nfin=1
Nr2_mn_na r2_mb r2_m r2_mn_x vss nmos_lvt l=20n nfin=2
Nr2_mn_nb r2_mn_x rstb vss vss nmos_lvt l=20n nfin=2
Nr2_mk_pd r2_mk_p r2_mb vdd vdd pmos_lvt l=20n nfin=1
Nr2_mk_pc r2_m ckp r2_mk_p vdd pmos_lvt l=20n nfin=1
Nr2_mk_nc r2_m ckn r2_mk_n vss nmos_lvt l=20n nfin=1
Nr2_mk_nd r2_mk_n r2_mb vss vss nmos_lvt l=20n nfin=1
* r2, slave open while the clock is low
Nr2_ts_n r2_s ckn r2_mb vss nmos_lvt l=20n nfin=1
Nr2_ts_p r2_s ckp r2_mb vdd pmos_lvt l=20n nfin=1
Nr2_sn_pb r2_sn_x rst vdd vdd pmos_lvt l=20n nfin=2
Nr2_sn_pa en_r r2_s r2_sn_x vdd pmos_lvt l=20n nfin=2
Nr2_sn_na en_r r2_s vss vss nmos_lvt l=20n nfin=2
Nr2_sn_nb en_r rst vss vss nmos_lvt l=20n nfin=2
Nr2_sk_pd r2_sk_p en_r vdd vdd pmos_lvt l=20n nfin=1
Nr2_sk_pc r2_s ckn r2_sk_p vdd pmos_lvt l=20n nfin=1
Nr2_sk_nc r2_s ckp r2_sk_n vss nmos_lvt l=20n nfin=1
Nr2_sk_nd r2_sk_n en_r vss vss nmos_lvt l=20n nfin=1

* bypass synchronizer, as the ring synchronizer
* b1, master open while the clock is high
Nb1_tm_n b1_m bypp req_b vss nmos_lvt l=20n nfin=1
Nb1_tm_p b1_m bypn req_b vdd pmos_lvt l=20n nfin=1
Nb1_mn_pa b1_mb b1_m vdd vdd pmos_lvt l=20n nfin=1
Nb1_mn_pb b1_mb rstb vdd vdd pmos_lvt l=20n nfin=1
Nb1_mn_na b1_mb b1_m b1_mn_x vss nmos_lvt l=20n nfin=2
Nb1_mn_nb b1_mn_x rstb vss vss nmos_lvt l=20n nfin=2
Nb1_mk_pd b1_mk_p b1_mb vdd vdd pmos_lvt l=20n nfin=1
Nb1_mk_pc b1_m bypp b1_mk_p vdd pmos_lvt l=20n nfin=1
Nb1_mk_nc b1_m bypn b1_mk_n vss nmos_lvt l=20n nfin=1
Nb1_mk_nd b1_mk_n b1_mb vss vss nmos_lvt l=20n nfin=1
* b1, slave open while the clock is low
Nb1_ts_n b1_s bypn b1_mb vss nmos_lvt l=20n nfin=1
Nb1_ts_p b1_s bypp b1_mb vdd pmos_lvt l=20n nfin=1
Nb1_sn_pb b1_sn_x rst vdd vdd pmos_lvt l=20n nfin=2
Nb1_sn_pa b1q b1_s b1_sn_x vdd pmos_lvt l=20n nfin=2
Nb1_sn_na b1q b1_s vss vss nmos_lvt l=20n nfin=2
Nb1_sn_nb b1q rst vss vss nmos_lvt l=20n nfin=2
Nb1_sk_pd b1_sk_p b1q vdd vdd pmos_lvt l=20n nfin=1
Nb1_sk_pc b1_s bypn b1_sk_p vdd pmos_lvt l=20n nfin=1
Nb1_sk_nc b1_s bypp b1_sk_n vss nmos_lvt l=20n nfin=1
Nb1_sk_nd b1_sk_n b1q vss vss nmos_lvt l=20n nfin=1

* b2, master open while the clock is high
Nb2_tm_n b2_m bypp b1q vss nmos_lvt l=20n nfin=1
Nb2_tm_p b2_m bypn b1q vdd pmos_lvt l=20n nfin=1
Nb2_mn_pa b2_mb b2_m vdd vdd pmos_lvt l=20n nfin=1
Nb2_mn_pb b2_mb rstb vdd vdd pmos_lvt l=20n nfin=1
Nb2_mn_na b2_mb b2_m b2_mn_x vss nmos_lvt l=20n nfin=2
Nb2_mn_nb b2_mn_x rstb vss vss nmos_lvt l=20n nfin=2
Nb2_mk_pd b2_mk_p b2_mb vdd vdd pmos_lvt l=20n nfin=1
Nb2_mk_pc b2_m bypp b2_mk_p vdd pmos_lvt l=20n nfin=1
Nb2_mk_nc b2_m bypn b2_mk_n vss nmos_lvt l=20n nfin=1
Nb2_mk_nd b2_mk_n b2_mb vss vss nmos_lvt l=20n nfin=1
* b2, slave open while the clock is low
Nb2_ts_n b2_s bypn b2_mb vss nmos_lvt l=20n nfin=1
Nb2_ts_p b2_s bypp b2_mb vdd pmos_lvt l=20n nfin=1
Nb2_sn_pb b2_sn_x rst vdd vdd pmos_lvt l=20n nfin=2
Nb2_sn_pa en_b b2_s b2_sn_x vdd pmos_lvt l=20n nfin=2
Nb2_sn_na en_b b2_s vss vss nmos_lvt l=20n nfin=2
Nb2_sn_nb en_b rst vss vss nmos_lvt l=20n nfin=2
Nb2_sk_pd b2_sk_p en_b vdd vdd pmos_lvt l=20n nfin=1
Nb2_sk_pc b2_s bypn b2_sk_p vdd pmos_lvt l=20n nfin=1
Nb2_sk_nc b2_s bypp b2_sk_n vss nmos_lvt l=20n nfin=1
Nb2_sk_nd b2_sk_n en_b vss vss nmos_lvt l=20n nfin=1

* clock gates and output
* Each enable moves just after its own falling edge and must settle within the
* low half period (83 ps at 6 GHz), so the gates never cut a pulse.
Ngr_pa gr_b ckp vdd vdd pmos_lvt l=20n nfin=2 $ ring gate
Ngr_pb gr_b en_r vdd vdd pmos_lvt l=20n nfin=2
Ngr_na gr_b ckp gr_x vss nmos_lvt l=20n nfin=4
Ngr_nb gr_x en_r vss vss nmos_lvt l=20n nfin=4
Ngb_pa gb_b bypp vdd vdd pmos_lvt l=20n nfin=2 $ bypass gate
Ngb_pb gb_b en_b vdd vdd pmos_lvt l=20n nfin=2
Ngb_na gb_b bypp gb_x vss nmos_lvt l=20n nfin=4
Ngb_nb gb_x en_b vss vss nmos_lvt l=20n nfin=4
Nout_pa ckm gr_b vdd vdd pmos_lvt l=20n nfin=3 $ drives the buffer input
Nout_pb ckm gb_b vdd vdd pmos_lvt l=20n nfin=3
Nout_na ckm gr_b out_x vss nmos_lvt l=20n nfin=4
Nout_nb out_x gb_b vss vss nmos_lvt l=20n nfin=4

* status
Nst1_n en_bn en_b vss vss nmos_lvt l=20n nfin=1 $ status, minimum
Nst1_p en_bn en_b vdd vdd pmos_lvt l=20n nfin=1
Nst2_n on_byp en_bn vss vss nmos_lvt l=20n nfin=2 $ logic input and wire
Nst2_p on_byp en_bn vdd vdd pmos_lvt l=20n nfin=2

* wire load
Cw_rst rst vss {cwire}
Cw_selb selb vss {cwire}
Cw_ckn ckn vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_bypn bypn vss {cwire}
Cw_bypp bypp vss {cwire}
Cw_reqr_x reqr_x vss {cwire}
Cw_req_r req_r vss {cwire}
Cw_reqb_x reqb_x vss {cwire}
Cw_req_b req_b vss {cwire}
Cw_r1_m r1_m vss {cwire}
Cw_r1_mb r1_mb vss {cwire}
Cw_r1_s r1_s vss {cwire}
Cw_r1_mk_p r1_mk_p vss {cwire}
Cw_r1_mk_n r1_mk_n vss {cwire}
Cw_r1_sk_p r1_sk_p vss {cwire}
Cw_r1_sk_n r1_sk_n vss {cwire}
Cw_r1_mn_x r1_mn_x vss {cwire}
Cw_r1_sn_x r1_sn_x vss {cwire}
Cw_r1q r1q vss {cwire}
Cw_r2_m r2_m vss {cwire}
Cw_r2_mb r2_mb vss {cwire}
Cw_r2_s r2_s vss {cwire}
Cw_r2_mk_p r2_mk_p vss {cwire}
Cw_r2_mk_n r2_mk_n vss {cwire}
Cw_r2_sk_p r2_sk_p vss {cwire}
Cw_r2_sk_n r2_sk_n vss {cwire}
Cw_r2_mn_x r2_mn_x vss {cwire}
Cw_r2_sn_x r2_sn_x vss {cwire}
Cw_en_r en_r vss {cwire}
Cw_b1_m b1_m vss {cwire}
Cw_b1_mb b1_mb vss {cwire}
Cw_b1_s b1_s vss {cwire}
Cw_b1_mk_p b1_mk_p vss {cwire}
Cw_b1_mk_n b1_mk_n vss {cwire}
Cw_b1_sk_p b1_sk_p vss {cwire}
Cw_b1_sk_n b1_sk_n vss {cwire}
Cw_b1_mn_x b1_mn_x vss {cwire}
Cw_b1_sn_x b1_sn_x vss {cwire}
Cw_b1q b1q vss {cwire}
Cw_b2_m b2_m vss {cwire}
Cw_b2_mb b2_mb vss {cwire}
Cw_b2_s b2_s vss {cwire}
Cw_b2_mk_p b2_mk_p vss {cwire}
Cw_b2_mk_n b2_mk_n vss {cwire}
Cw_b2_sk_p b2_sk_p vss {cwire}
Cw_b2_sk_n b2_sk_n vss {cwire}
Cw_b2_mn_x b2_mn_x vss {cwire}
Cw_b2_sn_x b2_sn_x vss {cwire}
Cw_en_b en_b vss {cwire}
Cw_gr_x gr_x vss {cwire}
Cw_gr_b gr_b vss {cwire}
Cw_gb_x gb_x vss {cwire}
Cw_gb_b gb_b vss {cwire}
Cw_out_x out_x vss {cwire}
Cw_en_bn en_bn vss {cwire}
.ends
