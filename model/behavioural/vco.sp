* vco, behavioural: frequency from a table over vctrl for the preset band
.subckt vco vdd vss pd vctrl ib_vco band3 band2 band1 band0 ck
.param vco_f0=6.0e9 vco_kvco=4.8e9
Rib vdd ib_vco 30k
Aosc vctrl ckd vco_osc
Aout [ckd] [ck] vco_out
.model vco_osc d_osc(cntl_array=[0 0.7] freq_array=[{vco_f0-0.325*vco_kvco} {vco_f0+0.375*vco_kvco}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model vco_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends
