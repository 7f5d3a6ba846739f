* tileclock: top-level netlist of the analog blocks

* every block but the ring, the mmd and div2
.subckt tileclock_core vdd vss ref
+ p0 p1 p2 p3 p4 ext sync code0 code1 code2 code3 code4 code5 code6 code7 trim
+ band0 band1 band2 band3 band4 band5 icode0 icode1 icode2 icode3 icode4 icode5 hold
+ ofs0 ofs1 ofs2 ofs3 bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 en gate
+ ref_logic div sign wide q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 clk_out
+ vctrl div4 div2p div2n vcm ib_ring ib_mmd ib_div2
+ p0_buf p1_buf p2_buf p3_buf p4_buf ext_buf sync_buf
+ band0_buf band1_buf band2_buf band3_buf band4_buf band5_buf

xbias vdd vss ib_ring ib_mmd ib_div2 ib_dtc ib_cp ib_ldo vref vmid vcm bias
xrefbuf vdd vss ref ref_pfd ref_smp ref_logic refbuf

* logic outputs, one kit buffer each
xbuf_p0 p0_buf p0 vdd vss sg13g2_buf_1
xbuf_p1 p1_buf p1 vdd vss sg13g2_buf_1
xbuf_p2 p2_buf p2 vdd vss sg13g2_buf_1
xbuf_p3 p3_buf p3 vdd vss sg13g2_buf_1
xbuf_p4 p4_buf p4 vdd vss sg13g2_buf_1
xbuf_ext ext_buf ext vdd vss sg13g2_buf_1
xbuf_sync sync_buf sync vdd vss sg13g2_buf_1
xbuf_code0 code0_buf code0 vdd vss sg13g2_buf_1
xbuf_code1 code1_buf code1 vdd vss sg13g2_buf_1
xbuf_code2 code2_buf code2 vdd vss sg13g2_buf_1
xbuf_code3 code3_buf code3 vdd vss sg13g2_buf_1
xbuf_code4 code4_buf code4 vdd vss sg13g2_buf_1
xbuf_code5 code5_buf code5 vdd vss sg13g2_buf_1
xbuf_code6 code6_buf code6 vdd vss sg13g2_buf_1
xbuf_code7 code7_buf code7 vdd vss sg13g2_buf_1
xbuf_trim trim_buf trim vdd vss sg13g2_buf_1
xbuf_band0 band0_buf band0 vdd vss sg13g2_buf_1
xbuf_band1 band1_buf band1 vdd vss sg13g2_buf_1
xbuf_band2 band2_buf band2 vdd vss sg13g2_buf_1
xbuf_band3 band3_buf band3 vdd vss sg13g2_buf_1
xbuf_band4 band4_buf band4 vdd vss sg13g2_buf_1
xbuf_band5 band5_buf band5 vdd vss sg13g2_buf_1
xbuf_icode0 icode0_buf icode0 vdd vss sg13g2_buf_1
xbuf_icode1 icode1_buf icode1 vdd vss sg13g2_buf_1
xbuf_icode2 icode2_buf icode2 vdd vss sg13g2_buf_1
xbuf_icode3 icode3_buf icode3 vdd vss sg13g2_buf_1
xbuf_icode4 icode4_buf icode4 vdd vss sg13g2_buf_1
xbuf_icode5 icode5_buf icode5 vdd vss sg13g2_buf_1
xbuf_hold hold_buf hold vdd vss sg13g2_buf_1
xbuf_ofs0 ofs0_buf ofs0 vdd vss sg13g2_buf_1
xbuf_ofs1 ofs1_buf ofs1 vdd vss sg13g2_buf_1
xbuf_ofs2 ofs2_buf ofs2 vdd vss sg13g2_buf_1
xbuf_ofs3 ofs3_buf ofs3 vdd vss sg13g2_buf_1
xbuf_bal0 bal0_buf bal0 vdd vss sg13g2_buf_1
xbuf_bal1 bal1_buf bal1 vdd vss sg13g2_buf_1
xbuf_bal2 bal2_buf bal2 vdd vss sg13g2_buf_1
xbuf_bal3 bal3_buf bal3 vdd vss sg13g2_buf_1
xbuf_bal4 bal4_buf bal4 vdd vss sg13g2_buf_1
xbuf_bal5 bal5_buf bal5 vdd vss sg13g2_buf_1
xbuf_bal6 bal6_buf bal6 vdd vss sg13g2_buf_1
xbuf_bal7 bal7_buf bal7 vdd vss sg13g2_buf_1
xbuf_en en_buf en vdd vss sg13g2_buf_1
xbuf_gate gate_buf gate vdd vss sg13g2_buf_1

* phase path
xdtc vdd vss div code0_buf code1_buf code2_buf code3_buf code4_buf code5_buf code6_buf code7_buf
+ trim_buf ib_dtc fb dtc
xpfd vdd vss ref_pfd fb bal0_buf bal1_buf bal2_buf bal3_buf bal4_buf bal5_buf bal6_buf bal7_buf
+ up upb dn dnb wide_pfd pfd
xbuf_wide wide wide_pfd vdd vss sg13g2_buf_1
xsampler vdd vss ref_smp fb ofs0_buf ofs1_buf ofs2_buf ofs3_buf sign sampler
xcp vdd vss up upb dn dnb icode0_buf icode1_buf icode2_buf icode3_buf icode4_buf icode5_buf
+ hold_buf vmid ib_cp vctrl cp
xlpf vctrl vss lpf

* counter and tile output
xfcnt vdd vss div4 gate_buf q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 fcnt
xoutbuf vdd vss div2p div2n en_buf clk_out outbuf

* wire
cw_vctrl vctrl vss 30f
* wire
cw_fb fb vss 15f
* wire
cw_div div vss 20f
* wire
cw_ref_pfd ref_pfd vss 10f
* wire
cw_ref_smp ref_smp vss 10f
* wire
cw_div4 div4 vss 10f
* wire
cw_div2p div2p vss 10f
* wire
cw_div2n div2n vss 10f
.ends tileclock_core

* the analog blocks, ring on vreg
.subckt tileclock vdd vss vreg ref
+ p0 p1 p2 p3 p4 ext sync code0 code1 code2 code3 code4 code5 code6 code7 trim
+ band0 band1 band2 band3 band4 band5 icode0 icode1 icode2 icode3 icode4 icode5 hold
+ ofs0 ofs1 ofs2 ofs3 bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 en gate
+ ref_logic div sign wide q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 clk_out

xcore vdd vss ref
+ p0 p1 p2 p3 p4 ext sync code0 code1 code2 code3 code4 code5 code6 code7 trim
+ band0 band1 band2 band3 band4 band5 icode0 icode1 icode2 icode3 icode4 icode5 hold
+ ofs0 ofs1 ofs2 ofs3 bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 en gate
+ ref_logic div sign wide q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 clk_out
+ vctrl div4 div2p div2n vcm ib_ring ib_mmd ib_div2
+ p0_buf p1_buf p2_buf p3_buf p4_buf ext_buf sync_buf
+ band0_buf band1_buf band2_buf band3_buf band4_buf band5_buf tileclock_core

xring vreg vss vctrl band0_buf band1_buf band2_buf band3_buf band4_buf band5_buf ib_ring
+ outp outn out2p out2n ring
xmmd vdd vss outp outn vcm p0_buf p1_buf p2_buf p3_buf p4_buf ext_buf sync_buf ib_mmd div div4 mmd
xdiv2 vdd vss out2p out2n vcm ib_div2 div2p div2n div2

* wire
cw_outp outp vss 15f
* wire
cw_outn outn vss 15f
* wire
cw_out2p out2p vss 15f
* wire
cw_out2n out2n vss 15f
.ends tileclock
