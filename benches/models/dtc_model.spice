* dtc_model: ramp and threshold DTC, delay = dtc_offset + code x dtc_lsb, halved by trim
.subckt dtc_model vdd vss in code0 code1 code2 code3 code4 code5 code6 code7 trim ibias out
.func on(x) {0.5 + 0.5*tanh((x - vdd/2)/0.02)}

* ramp of 1 V/ns while in is high, reset through 10 mS while low
cramp ramp vss 1p
bramp vss ramp i = 1e-3*on(v(in)) - 1e-2*(1 - on(v(in)))*v(ramp)

* threshold in volts equals the delay in ns
bthreshold threshold vss v = 1e9*({dtc_offset} + {dtc_lsb}*(1 - 0.5*on(v(trim)))*(on(v(code0))
+ + 2*on(v(code1)) + 4*on(v(code2)) + 8*on(v(code3)) + 16*on(v(code4)) + 32*on(v(code5))
+ + 64*on(v(code6)) + 128*on(v(code7))))
bout outi vss v = {vdd}*(0.5 + 0.5*tanh((v(ramp) - v(threshold))/5e-3))
rout outi out 100

rbias ibias vss 12k
cin in vss 5f
.ends dtc_model
