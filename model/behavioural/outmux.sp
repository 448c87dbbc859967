* outmux, behavioural
.subckt outmux vdd vss ck byp sel rstb ckm on_byp
Ain [ck byp sel rstb] [ckd bypd seld rstbd] outmux_in
Ainv seld selb outmux_inv
Aring [ckd selb rstbd] ringd outmux_and
Abyp [bypd seld rstbd] bypassd outmux_and
Aany [ringd bypassd] ckmd outmux_or
Aflag seld flagd outmux_buf
Aout [ckmd flagd] [ckm on_byp] outmux_out
.model outmux_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model outmux_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model outmux_and d_and(rise_delay=5e-12 fall_delay=5e-12)
.model outmux_or d_or(rise_delay=5e-12 fall_delay=5e-12)
.model outmux_buf d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model outmux_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends
