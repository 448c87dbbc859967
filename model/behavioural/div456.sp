* div456, behavioural
.subckt div456 vdd vss ck4 nsel1 nsel0 fb
Ain [ck4 nsel1 nsel0] [ckd s1 s0] div456_in
Adiv4 ckd f4 div456_4
Adiv5 ckd f5 div456_5
Adiv6 ckd f6 div456_6
Ainv1 s1 s1b div456_inv
Ainv0 s0 s0b div456_inv
Apick4 [f4 s1b s0b] p4 div456_and
Apick5 [f5 s1b s0] p5 div456_and
Apick6 [f6 s1 s0b] p6 div456_and
Aany [p4 p5 p6] fbd div456_or
Aout [fbd] [fb] div456_out
.model div456_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model div456_4 d_fdiv(div_factor=4)
.model div456_5 d_fdiv(div_factor=5)
.model div456_6 d_fdiv(div_factor=6)
.model div456_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model div456_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model div456_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model div456_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends
