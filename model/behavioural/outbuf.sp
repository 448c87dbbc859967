* outbuf, behavioural
.subckt outbuf vdd vss ckm clk_out
Ain [ckm] [ckmd] outbuf_in
Aout [ckmd] [clk_out] outbuf_out
.model outbuf_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model outbuf_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends
