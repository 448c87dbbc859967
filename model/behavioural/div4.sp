* div4, behavioural
.subckt div4 vdd vss ck ck4
Ain [ck] [ckd] div4_in
Adiv ckd ck4d div4_div
Aout [ck4d] [ck4] div4_out
.model div4_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model div4_div d_fdiv(div_factor=4)
.model div4_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends
