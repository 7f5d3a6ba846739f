* ring_model: ring oscillator of one band, frequency from a fitted f(vctrl) table
.subckt ring_model vctrl vss band0 band1 band2 band3 band4 band5 ibias ck

* tuning curve, 25 points spread over the fitted control range
aosc vctrl ck osc
.model osc d_osc(cntl_array=[{ring_v0} {ring_v1} {ring_v2} {ring_v3} {ring_v4} {ring_v5} {ring_v6}
+ {ring_v7} {ring_v8} {ring_v9} {ring_v10} {ring_v11} {ring_v12} {ring_v13} {ring_v14} {ring_v15}
+ {ring_v16} {ring_v17} {ring_v18} {ring_v19} {ring_v20} {ring_v21} {ring_v22} {ring_v23} {ring_v24}]
+ freq_array=[{ring_f0} {ring_f1} {ring_f2} {ring_f3} {ring_f4} {ring_f5} {ring_f6}
+ {ring_f7} {ring_f8} {ring_f9} {ring_f10} {ring_f11} {ring_f12} {ring_f13} {ring_f14} {ring_f15}
+ {ring_f16} {ring_f17} {ring_f18} {ring_f19} {ring_f20} {ring_f21} {ring_f22} {ring_f23} {ring_f24}]
+ duty_cycle=0.5 init_phase={ring_phase} rise_delay=1e-12 fall_delay=1e-12)

* loads the ring puts on its inputs
cvctrl vctrl vss {ring_cvctrl}
rbias ibias vss 12k
cband0 band0 vss 3f
cband1 band1 vss 3f
cband2 band2 vss 3f
cband3 band3 vss 3f
cband4 band4 vss 3f
cband5 band5 vss 3f
.ends ring_model
