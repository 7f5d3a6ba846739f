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

* gain stage
* At ss, 1.14 V and -40 C the self-bias point is only about 50 mV above both thresholds,
* and the first stage's gain at 1.55 GHz falls to 1.8. This stage takes yp's 0.23 V peak to
* peak to 0.55 V there. It has the first stage's P to N ratio, so it sits at the same trip
* point.
xmpi zp yp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
xmni zp yp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
xmpj zn yn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
xmnj zn yn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1

* second stage with weak cross-coupling
* The flip-flop and the gate hang on ck behind a buffer, so the latch nodes stay light
* and 0.4 V peak to peak on zp turns the pair over at ss, 1.14 V and -40 C.
xmpc sp zp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmnc sp zp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmpd sn zn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmnd sn zn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
* 0.15 of the main stage's width, enough to hold sp and sn complementary. The pair's gates
* sit at the rails while the main stage's sit near the trip point, so it is kept small.
xmpe sp sn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xmne sp sn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
xmpf sn sp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xmnf sn sp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1

* ck buffer, ck follows inp
* The first inverter is small to keep the latch light, and spb is its twin with no load,
* so that sp and sn see the same gate. 2 um and 1 um drive the flip-flop and the gate.
xmpk ckb sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmnk ckb sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xmpl spb sp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmnl spb sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xmpm ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmnm ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* enable retiming and clock gate
* en is asynchronous, so it is first taken on the rising edge of ck. The gate's latch
* passes it only while ck is low, so the gated clock never starts or stops inside a
* high phase. en low also resets the flip-flop, so clk_out stays low from power-up, and
* a stop waits only for the gate's latch.
xsync ensync ck en en vdd vss sg13g2_dfrbpq_1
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
