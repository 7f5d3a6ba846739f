* sampler_model: bang-bang sampler of XSPICE parts, sign high while in is still low at ck
.subckt sampler_model vdd vss ck in ofs0 ofs1 ofs2 ofs3 sign

ain [ck in] [ckd ind] in
.model in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
ainv ind late inv
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
asample late ckd low low signd signbd ff
alow low pulldown
.model pulldown d_pulldown
.model ff d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=10e-12 fall_delay=10e-12)
aout [signd] [sign] out
.model out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

cofs0 ofs0 vss 2f
cofs1 ofs1 vss 2f
cofs2 ofs2 vss 2f
cofs3 ofs3 vss 2f
.ends sampler_model
