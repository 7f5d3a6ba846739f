* outbuf: CML-to-CMOS converter, glitch-free clock gate and tile clock driver
.subckt outbuf vdd vss inp inn en clk_out

* input coupling
* 54 fF against about 10 fF of inverter input, Miller part included, keeps 85 % of the CML swing
xcinp inp gp cap_cmim w=6u l=6u m=1
xcinn inn gn cap_cmim w=6u l=6u m=1

* self-biased inverters
* 1.5 um of NMOS still gives gain at 2.7 GHz, the divided top band at the fast corner.
* The feedback resistor holds each input at its inverter's trip point, and its average
* tracks the output duty cycle, so the duty is pulled toward 50 %.
xmpa yp gp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
xmna yp gp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
xmpb yn gn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
xmnb yn gn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* 30 kohm is 16 times the coupling capacitor's reactance at 1.55 GHz
xrfp yp gp vss rppd w=0.5u l=57u b=0 m=1
xrfn yn gn vss rppd w=0.5u l=57u b=0 m=1

* second stage with weak cross-coupling, ck follows inp
xmpc ck yp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmnc ck yp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmpd ckb yn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmnd ckb yn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
* a quarter of the main stage, enough to hold ck and ckb complementary
xmpe ck ckb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xmne ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xmpf ckb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xmnf ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

* enable retiming and clock gate
* en is asynchronous, so it is first taken on the rising edge of ck. The gate's latch
* passes it only while ck is low, so the gated clock never starts or stops inside a
* high phase.
xsync ensync ck en vdd vdd vss sg13g2_dfrbpq_1
xgate gck ck ensync vdd vss sg13g2_lgcp_1
* wire
cwck ck vss 3f

* driver for the 200 fF tile load
* The gate cell delays its rising edge more than its falling one, so the first inverter
* gets a strong NMOS and the last a strong PMOS to bring the duty of clk_out back to that of ck.
xmpg gckb gck vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2 ad=0.532p as=0.952p pd=3.56u ps=6.96u m=1
xmng gckb gck vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u m=1
* 5.6 um of NMOS gives 60 to 70 ps edges (20 to 80 %) into 200 fF at the fast corner
xmph clk_out gckb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u m=1
xmnh clk_out gckb vss vss sg13_lv_nmos w=5.6u l=0.13u ng=8 ad=1.064p as=1.274p pd=8.64u ps=10.64u m=1
.ends
