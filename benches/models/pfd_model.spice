* pfd_model: tri-state phase-frequency detector of XSPICE flip-flops
.subckt pfd_model vdd vss ref fb bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 up upb dn dnb wide

ain [ref fb] [refd fbd] in
.model in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
ahigh high pullup
.model pullup d_pullup
alow low pulldown
.model pulldown d_pulldown

aup high refd low reset upd upbd ff
adn high fbd low reset dnd dnbd ff
.model ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=10e-12 fall_delay=10e-12)
areset [upd dnd] reset both
.model both d_and(rise_delay=150e-12 fall_delay=20e-12)

aout [upd upbd dnd dnbd] [up upb dn dnb] out
.model out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30e-12 t_fall=30e-12)
* bal has no effect here and wide stays low
rwide wide vss 1k
.ends pfd_model
