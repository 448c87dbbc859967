* pfd, behavioural
.subckt pfd vdd vss ref fb up upb dn dnb
Ain [ref fb] [refd fbd] pfd_in
Ahigh high pfd_high
Aup high refd null reset upd upbd pfd_ff
Adn high fbd null reset dnd dnbd pfd_ff
Areset [upd dnd] reset pfd_reset
Aout [upd upbd dnd dnbd] [up upb dn dnb] pfd_out
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_high d_pullup(load=0)
.model pfd_ff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0)
.model pfd_reset d_and(rise_delay=30e-12 fall_delay=10e-12)
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends
