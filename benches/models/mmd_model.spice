* mmd_model: multi-modulus divider of XSPICE gates, clocked by the ring model's digital output
* A down-counter reloads the modulus on the p and ext lines when it reaches 1, and that edge
* raises div for 8 cycles. sync reloads it every edge with div low.
.subckt mmd_model vdd vss ck vcm p0 p1 p2 p3 p4 ext sync ibias div div4

* modulus and sync from the buffered logic lines
abits [p0 p1 p2 p3 p4 ext sync] [n0 n1 n2 n3 n4 n5 syncd] bits
.model bits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* count minus one, and tc at counts 0 and 1
adec [c0 c1 c2 c3 c4 c5] [d0 d1 d2 d3 d4 d5 tc] decrement
.model decrement d_genlut(rise_delay=[1e-12] fall_delay=[1e-12] input_delay=[0]
+ table_values="1010101010101010101010101010101010101010101010101010101010101010100110011001100110011001100110011001100110011001100110011001100110000111100001111000011110000111100001111000011110000111100001111000000001111111100000000111111110000000011111111000000001111111100000000000000001111111111111111000000000000000011111111111111110000000000000000000000000000000011111111111111111111111111111111100000000000000000000000000000000000000000000000000000000000000")
aload [tc syncd] load either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)

* next count: the modulus on load, else count minus one
.model select d_genlut(rise_delay=[1e-12] fall_delay=[1e-12] input_delay=[0] table_values="01010011")
amux0 [d0 n0 load] [x0] select
amux1 [d1 n1 load] [x1] select
amux2 [d2 n2 load] [x2] select
amux3 [d3 n3 load] [x3] select
amux4 [d4 n4 load] [x4] select
amux5 [d5 n5 load] [x5] select

* The counter starts at 24, so the first div edge comes after the logic's outputs settle.
.model ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model ffhigh d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=1)
ac0 x0 ck null null c0 c0b ff
ac1 x1 ck null null c1 c1b ff
ac2 x2 ck null null c2 c2b ff
ac3 x3 ck null null c3 c3b ffhigh
ac4 x4 ck null null c4 c4b ffhigh
ac5 x5 ck null null c5 c5b ff

* div high from the reload edge for 8 cycles
as1 tc ck null null s1 s1b ff
as2 s1 ck null null s2 s2b ff
as3 s2 ck null null s3 s3b ff
as4 s3 ck null null s4 s4b ff
as5 s4 ck null null s5 s5b ff
as6 s5 ck null null s6 s6b ff
as7 s6 ck null null s7 s7b ff
as8 s7 ck null null s8 s8b ff
anext [syncd tc divq s8] [divx] hold
.model hold d_genlut(rise_delay=[1e-12] fall_delay=[1e-12] input_delay=[0] table_values="0010101000100010")
adiv divx ck null null divq divqb ff

* div4 from the ring directly, held low while mmd_div4_on is 0
vdiv4on div4on_a vss {mmd_div4_on*vdd}
adiv4on [div4on_a] [div4on] bits
aclk4 [ck div4on] ck4 gated
.model gated d_and(rise_delay=1e-12 fall_delay=1e-12)
aquarter ck4 div4q quarter
.model quarter d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)

* latency from the ring edge to the 50 % point of div
alatency divq divl latency
alatency4 div4q div4l latency4
.model latency d_buffer(rise_delay={mmd_latency - mmd_edge/2} fall_delay={mmd_latency - mmd_edge/2})
.model latency4 d_buffer(rise_delay={mmd_latency - mmd_edge/2 - 1e-12} fall_delay={mmd_latency - mmd_edge/2 - 1e-12})

aout [divl div4l] [divi div4i] out
.model out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={mmd_edge} t_fall={mmd_edge})
rdiv divi div 100
rdiv4 div4i div4 100

* loads the mmd puts on its inputs
cvcm vcm vss 50f
rbias ibias vss 12k
cp0 p0 vss 2f
cp1 p1 vss 2f
cp2 p2 vss 2f
cp3 p3 vss 2f
cp4 p4 vss 2f
cext ext vss 2f
csync sync vss 2f
.ends mmd_model
