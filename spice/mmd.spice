* mmd: 2/3-cell divider chain with range extension, moduli 16 to 32
* Written by spice/generate/gen_mmd.py: change the generator, then run it.
.subckt mmd vdd vss inp inn vcm p0 p1 p2 p3 p4 ext sync ibias div div4
* p4 is implied by ext over 16 to 32 (N = 32 ext + 16 p4 + ...) and is left unconnected.
* After sync falls, the first rising edge of div comes N + 8 input cycles after the first (or,
* within setup, the second) input rising edge that follows, plus the chain latency that
* mmd_timing() measures, about 1.0 ns at typical. The 8 cycles are the blanked first pulse.

* bias and reference
xbd ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; wide diode, so the tails saturate at 0.12 V
xrfm vref ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; half the diode, 25 uA
xrfr vdd vref vss rppd w=0.5u l=15.47u b=0 m=1  ; 25 uA x 8 kOhm puts vref 0.2 V below vdd
xrfc vref vdd cap_cmim w=8u l=8u m=1  ; 100 fF holds vref against kickback

* input coupling
xcip inp ainp cap_cmim w=16u l=16u m=1  ; 380 fF against about 15 fF of amplifier gates
xcin inn ainn cap_cmim w=16u l=16u m=1  ; matches the other side
xrip ainp vcm vss rppd w=0.5u l=39.09u b=0 m=1  ; 20 kOhm with 380 fF, corner near 20 MHz
xrin ainn vcm vss rppd w=0.5u l=39.09u b=0 m=1  ; matches the other side
* wire
cw_ainp ainp vss 2f
* wire
cw_ainn ainn vss 2f

* input amplifier
* The ring gives cell 0 about 0.06 V a side, too little to steer its clock pairs, so one
* resistively loaded pair raises it about 2.5 times. Each input drives the output of its
* own phase through the inversion, so ck0p still follows inp.
xpat pa_tail ibias vss vss sg13_lv_nmos w=144u l=0.5u ng=36 ad=27.36p as=28.56p pd=157.7u ps=166.3u  ; 18x the bias diode, 900 uA
xpaa ck0n ainp pa_tail vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; wide, so the overdrive and the gm needed stay within 900 uA
xpab ck0p ainn pa_tail vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; matches the other side
xpal pa_top ck0p vss rppd w=1u l=2.48u b=0 m=1  ; gain about 2.5, pole near 4.1 GHz on about 55 fF
xpalb pa_top ck0n vss rppd w=1u l=2.48u b=0 m=1  ; matches the other load
xpac vdd pa_top vss rppd w=10u l=2.09u b=0 m=1  ; clock common mode of cell 0 near 0.86 V. From 0.9 V cell 0 runs free at 1.6 GHz
* wire
cw_ck0p ck0p vss 3f
* wire
cw_ck0n ck0n vss 3f

* cell 0, clocked by the input
* q1 master, d = nor(q1, q2g, sync)
xm0at m0a_tail ibias vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u  ; 5x the bias diode, 250 uA
xm0act m0a_ts ck0n m0a_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xm0ach m0a_hs ck0p m0a_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xm0ai0 d1_0 q1_0 m0a_ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; input of the nor, compared with vref
xm0ai1 d1_0 q2g_0 m0a_ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; input of the nor, compared with vref
xm0ai2 d1_0 sync m0a_ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; input of the nor, compared with vref
xm0arf d1b_0 vref m0a_ts vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; 2x an input: carries the tail from the low vref without starving the clock pair
xm0ah d1_0 d1b_0 m0a_hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; loop gain about 3 while holding
xm0ahb d1b_0 d1_0 m0a_hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the other hold device
xm0al vdd d1_0 vss rppd w=0.5u l=4.45u b=0 m=1  ; 2.4 kOhm, 0.6 V swing
xm0alb vdd d1b_0 vss rppd w=0.5u l=4.45u b=0 m=1  ; matches the other load
* q1 slave
xs0at s0a_tail ibias vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u  ; 5x the bias diode, 250 uA
xs0act s0a_ts ck0p s0a_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xs0ach s0a_hs ck0n s0a_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xs0ad q1b_0 d1_0 s0a_ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; switches the tail on 0.3 V of input
xs0adb q1_0 d1b_0 s0a_ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the other input
xs0ah q1_0 q1b_0 s0a_hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; loop gain about 3 while holding
xs0ahb q1b_0 q1_0 s0a_hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the other hold device
xs0al vdd q1_0 vss rppd w=0.5u l=4.45u b=0 m=1  ; 2.4 kOhm, 0.6 V swing
xs0alb vdd q1b_0 vss rppd w=0.5u l=4.45u b=0 m=1  ; matches the other load
* q2g master, d = q1 and g0
xm0bt m0b_tail ibias vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u  ; 5x the bias diode, 250 uA
xm0bct m0b_ts ck0n m0b_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xm0bch m0b_hs ck0p m0b_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xm0bi0 d2_0 q1b_0 m0b_ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; input of the nor, compared with vref
xm0bi1 d2_0 g0b m0b_ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; input of the nor, compared with vref
xm0brf d2b_0 vref m0b_ts vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; 2x an input: carries the tail from the low vref without starving the clock pair
xm0bh d2_0 d2b_0 m0b_hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; loop gain about 3 while holding
xm0bhb d2b_0 d2_0 m0b_hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the other hold device
xm0bl vdd d2_0 vss rppd w=0.5u l=4.45u b=0 m=1  ; 2.4 kOhm, 0.6 V swing
xm0blb vdd d2b_0 vss rppd w=0.5u l=4.45u b=0 m=1  ; matches the other load
* q2g slave
xs0bt s0b_tail ibias vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u  ; 5x the bias diode, 250 uA
xs0bct s0b_ts ck0p s0b_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xs0bch s0b_hs ck0n s0b_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xs0bd q2gb_0 d2_0 s0b_ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; switches the tail on 0.3 V of input
xs0bdb q2g_0 d2b_0 s0b_ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the other input
xs0bh q2g_0 q2gb_0 s0b_hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; loop gain about 3 while holding
xs0bhb q2gb_0 q2g_0 s0b_hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the other hold device
xs0bl vdd q2g_0 vss rppd w=0.5u l=4.45u b=0 m=1  ; 2.4 kOhm, 0.6 V swing
xs0blb vdd q2gb_0 vss rppd w=0.5u l=4.45u b=0 m=1  ; matches the other load
* wire
cw_q1_0 q1_0 vss 2f
* wire
cw_q1b_0 q1b_0 vss 2f

* level shift to the clock of cell 1
xlst ls_tail ibias vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  ; 4x the bias diode, 200 uA
xlsa ck1n q1_0 ls_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; switches 200 uA on the 0.6 V swing of cell 0
xlsb ck1p q1b_0 ls_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches the other side
xlsl ls_top ck1p vss rppd w=0.5u l=3.66u b=0 m=1  ; 0.4 V swing into ten clock gates
xlslb ls_top ck1n vss rppd w=0.5u l=3.66u b=0 m=1  ; matches the other load
xlsc vdd ls_top vss rppd w=0.5u l=1.3u b=0 m=1  ; clock high level 0.16 V below vdd, as high as the clock pairs allow at the slow corner
* wire
cw_ck1p ck1p vss 4f
* wire
cw_ck1n ck1n vss 4f

* cell 1
* q1 master, d = nor(q1, q2g)
xm1at m1a_tail ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; 3x the bias diode, 150 uA
xm1act m1a_ts ck1n m1a_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xm1ach m1a_hs ck1p m1a_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xm1ai0 d1_1 q1_1 m1a_ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; input of the nor, compared with vref
xm1ai1 d1_1 q2g_1 m1a_ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; input of the nor, compared with vref
xm1arf d1b_1 vref m1a_ts vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; 2x an input: carries the tail from the low vref without starving the clock pair
xm1ah d1_1 d1b_1 m1a_hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; loop gain about 3 while holding
xm1ahb d1b_1 d1_1 m1a_hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; matches the other hold device
xm1al vdd d1_1 vss rppd w=0.5u l=7.6u b=0 m=1  ; 4 kOhm, 0.6 V swing
xm1alb vdd d1b_1 vss rppd w=0.5u l=7.6u b=0 m=1  ; matches the other load
* q1 slave
xs1at s1a_tail ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; 3x the bias diode, 150 uA
xs1act s1a_ts ck1p s1a_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xs1ach s1a_hs ck1n s1a_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xs1ad q1b_1 d1_1 s1a_ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; switches the tail on 0.3 V of input
xs1adb q1_1 d1b_1 s1a_ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; matches the other input
xs1ah q1_1 q1b_1 s1a_hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; loop gain about 3 while holding
xs1ahb q1b_1 q1_1 s1a_hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; matches the other hold device
xs1al vdd q1_1 vss rppd w=0.5u l=7.6u b=0 m=1  ; 4 kOhm, 0.6 V swing
xs1alb vdd q1b_1 vss rppd w=0.5u l=7.6u b=0 m=1  ; matches the other load
xs1az q1_1 sync vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; sync clears the slaves while ck1 stands low; 1 um outdraws the 150 uA hold pair
* q2g master, d = q1 and r2 and p1
xm1bt m1b_tail ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; 3x the bias diode, 150 uA
xm1bct m1b_ts ck1n m1b_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xm1bch m1b_hs ck1p m1b_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xm1bi0 d2_1 q1b_1 m1b_ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; input of the nor, compared with vref
xm1bi1 d2_1 g1b m1b_ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; input of the nor, compared with vref
xm1brf d2b_1 vref m1b_ts vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; 2x an input: carries the tail from the low vref without starving the clock pair
xm1bh d2_1 d2b_1 m1b_hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; loop gain about 3 while holding
xm1bhb d2b_1 d2_1 m1b_hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; matches the other hold device
xm1bl vdd d2_1 vss rppd w=0.5u l=7.6u b=0 m=1  ; 4 kOhm, 0.6 V swing
xm1blb vdd d2b_1 vss rppd w=0.5u l=7.6u b=0 m=1  ; matches the other load
* q2g slave
xs1bt s1b_tail ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; 3x the bias diode, 150 uA
xs1bct s1b_ts ck1p s1b_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xs1bch s1b_hs ck1n s1b_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xs1bd q2gb_1 d2_1 s1b_ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; switches the tail on 0.3 V of input
xs1bdb q2g_1 d2b_1 s1b_ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; matches the other input
xs1bh q2g_1 q2gb_1 s1b_hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; loop gain about 3 while holding
xs1bhb q2gb_1 q2g_1 s1b_hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; matches the other hold device
xs1bl vdd q2g_1 vss rppd w=0.5u l=7.6u b=0 m=1  ; 4 kOhm, 0.6 V swing
xs1blb vdd q2gb_1 vss rppd w=0.5u l=7.6u b=0 m=1  ; matches the other load
xs1bz q2g_1 sync vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as the other clear
* g0 = q1 and r2 and p0, the swallow of cell 0. A lone latch: it holds while ck1 is high, so
* cell 0 sees it a half period of ck1 before a slave would pass it on.
xm1ct m1c_tail ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; 3x the bias diode, 150 uA
xm1cct m1c_ts ck1n m1c_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xm1cch m1c_hs ck1p m1c_tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xm1ci0 g0 q1b_1 m1c_ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; input of the nor, compared with vref
xm1ci1 g0 g0pb m1c_ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; input of the nor, compared with vref
xm1crf g0b vref m1c_ts vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; 2x an input: carries the tail from the low vref without starving the clock pair
xm1ch g0 g0b m1c_hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; loop gain about 3 while holding
xm1chb g0b g0 m1c_hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; matches the other hold device
xm1cl vdd g0 vss rppd w=0.5u l=7.6u b=0 m=1  ; 4 kOhm, 0.6 V swing
xm1clb vdd g0b vss rppd w=0.5u l=7.6u b=0 m=1  ; matches the other load
* wire
cw_g0 g0 vss 3f
* wire
cw_g0b g0b vss 3f
* wire
cw_q1_1 q1_1 vss 2f
* wire
cw_q1b_1 q1b_1 vss 2f

* CML to CMOS
xcvt cv_tail ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; as the bias diode, 50 uA
xcva cv_m q1_1 cv_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; switches 50 uA on the 0.6 V swing
xcvb cv_o q1b_1 cv_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; matches the other side
xcvma cv_m cv_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; mirror load, 50 uA near 0.5 V
xcvmb cv_o cv_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; matches the mirror diode
xcvin ck2b cv_o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; threshold near the middle of the amplifier swing
xcvip ck2b cv_o vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; with the n device, threshold near 0.55 V
xck2n ck2 ck2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives the clocks of cell 2
xck2p ck2 ck2b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; balanced edges
xd4n div4 ck2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; own driver so that fcnt does not load ck2
xd4p div4 ck2b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; balanced edges
* wire
cw_ck2 ck2 vss 3f
* wire
cw_ck2b ck2b vss 3f
* wire
cw_div4 div4 vss 8f

* CMOS cells
xrsin rstb sync vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement of the clear
xrsip rstb sync vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
xexin extb ext vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xexip extb ext vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges

* cell 2
xg21n1 d1_2 r_2 g21_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xg21n2 g21_x p2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xg21n3 d1_2 q1_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xg21p1 d1_2 q1_2 g21_y vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series with the parallel pair
xg21p2 g21_y r_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; parallel pair
xg21p3 g21_y p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; parallel pair
xf21tmn d1_2 ck2b f21_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf21tmp d1_2 ck2 f21_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf21gmna f21_mb f21_m f21gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xf21gmnb f21gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xf21gmpa f21_mb f21_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf21gmpb f21_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf21fmn1 f21_m ck2 f21fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf21fmn2 f21fm_n f21_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf21fmp1 f21_m ck2b f21fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf21fmp2 f21fm_p f21_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf21tsn f21_mb ck2 f21_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf21tsp f21_mb ck2b f21_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf21gsna q1_2 f21_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf21gsnb q1_2 sync vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf21gspa q1_2 f21_s f21gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xf21gspb f21gs_x sync vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xf21fsn1 f21_s ck2b f21fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf21fsn2 f21fs_n q1_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf21fsp1 f21_s ck2 f21fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf21fsp2 f21fs_p q1_2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf21in q1b_2 q1_2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; complement clock of cell 3
xf21ip q1b_2 q1_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 1.5x the n device for even edges
xg22na dr_2 q1b_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xg22nb dr_2 r3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xg22pa dr_2 q1b_2 g22_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xg22pb g22_x r3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xf22tmn dr_2 ck2b f22_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf22tmp dr_2 ck2 f22_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf22gmna f22_mb f22_m f22gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xf22gmnb f22gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xf22gmpa f22_mb f22_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf22gmpb f22_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf22fmn1 f22_m ck2 f22fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf22fmn2 f22fm_n f22_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf22fmp1 f22_m ck2b f22fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf22fmp2 f22fm_p f22_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf22tsn f22_mb ck2 f22_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf22tsp f22_mb ck2b f22_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf22gsna r_2 f22_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf22gsnb r_2 sync vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf22gspa r_2 f22_s f22gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xf22gspb f22gs_x sync vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xf22fsn1 f22_s ck2b f22fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf22fsn2 f22fs_n r_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf22fsp1 f22_s ck2 f22fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf22fsp2 f22fs_p r_2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
* r2 again as a latch open while ck2 is low: cell 1 then sees it a half period of ck2
* early, where the flip-flop output leaves little margin at the slow corner
xl22tn dr_2 ck2b l22_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xl22tp dr_2 ck2 l22_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xl22gna l22_mb l22_m l22g_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xl22gnb l22g_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xl22gpa l22_mb l22_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xl22gpb l22_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xl22fn1 l22_m ck2 l22f_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xl22fn2 l22f_n l22_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xl22fp1 l22_m ck2b l22f_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xl22fp2 l22f_p l22_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xl22on r2l l22_mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xl22op r2l l22_mb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
xg1na g1b r2l g1_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xg1nb g1_x p1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xg1pa g1b r2l vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xg1pb g1b p1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xg0na g0pb r2l g0_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xg0nb g0_x p0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xg0pa g0pb r2l vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xg0pb g0pb p0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
* wire
cw_q1_2 q1_2 vss 3f
* wire
cw_q1b_2 q1b_2 vss 3f

* cell 3
xg31n1 d1_3 r_3 g31_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xg31n2 g31_x p3 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xg31n3 d1_3 q1_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xg31p1 d1_3 q1_3 g31_y vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series with the parallel pair
xg31p2 g31_y r_3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; parallel pair
xg31p3 g31_y p3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; parallel pair
xf31tmn d1_3 q1b_2 f31_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf31tmp d1_3 q1_2 f31_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf31gmna f31_mb f31_m f31gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xf31gmnb f31gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xf31gmpa f31_mb f31_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf31gmpb f31_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf31fmn1 f31_m q1_2 f31fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf31fmn2 f31fm_n f31_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf31fmp1 f31_m q1b_2 f31fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf31fmp2 f31fm_p f31_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf31tsn f31_mb q1_2 f31_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf31tsp f31_mb q1b_2 f31_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf31gsna q1_3 f31_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf31gsnb q1_3 sync vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf31gspa q1_3 f31_s f31gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xf31gspb f31gs_x sync vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xf31fsn1 f31_s q1b_2 f31fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf31fsn2 f31fs_n q1_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf31fsp1 f31_s q1_2 f31fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf31fsp2 f31fs_p q1_3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf31in q1b_3 q1_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf31ip q1b_3 q1_3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
xg32na dr_3 q1b_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xg32nb dr_3 x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xg32pa dr_3 q1b_3 g32_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xg32pb g32_x x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xf32tmn dr_3 q1b_2 f32_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf32tmp dr_3 q1_2 f32_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf32gmna f32_mb f32_m f32gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xf32gmnb f32gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xf32gmpa f32_mb f32_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf32gmpb f32_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf32fmn1 f32_m q1_2 f32fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf32fmn2 f32fm_n f32_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf32fmp1 f32_m q1b_2 f32fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf32fmp2 f32fm_p f32_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf32tsn f32_mb q1_2 f32_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf32tsp f32_mb q1b_2 f32_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf32gsna r_3 f32_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf32gsnb r_3 sync vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf32gspa r_3 f32_s f32gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xf32gspb f32gs_x sync vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xf32fsn1 f32_s q1b_2 f32fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf32fsn2 f32fs_n r_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf32fsp1 f32_s q1_2 f32fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf32fsp2 f32fs_p r_3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf32in r3b r_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf32ip r3b r_3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges

* range extension, clocked as q1 of cell 3 falls
xg33na dx extb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xg33nb dx x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xg33pa dx extb g33_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xg33pb g33_x x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xf33tmn dx q1_3 f33_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf33tmp dx q1b_3 f33_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf33gmna f33_mb f33_m f33gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xf33gmnb f33gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xf33gmpa f33_mb f33_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf33gmpb f33_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf33fmn1 f33_m q1b_3 f33fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf33fmn2 f33fm_n f33_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf33fmp1 f33_m q1_3 f33fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf33fmp2 f33fm_p f33_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf33tsn f33_mb q1b_3 f33_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf33tsp f33_mb q1_3 f33_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf33gsna x f33_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf33gsnb x sync vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf33gspa x f33_s f33gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xf33gspb f33gs_x sync vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xf33fsn1 f33_s q1_3 f33fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf33fsn2 f33fs_n x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf33fsp1 f33_s q1b_3 f33fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf33fsp2 f33fs_p x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback

* the first pulse after sync is blanked
xf34tmn vdd r_3 f34_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf34tmp vdd r3b f34_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf34gmna f34_mb f34_m f34gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xf34gmnb f34gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xf34gmpa f34_mb f34_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf34gmpb f34_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xf34fmn1 f34_m r3b f34fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf34fmn2 f34fm_n f34_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf34fmp1 f34_m r_3 f34fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf34fmp2 f34fm_p f34_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf34tsn f34_mb r3b f34_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xf34tsp f34_mb r_3 f34_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xf34gsna b f34_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf34gsnb b sync vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xf34gspa b f34_s f34gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xf34gspb f34gs_x sync vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xf34fsn1 f34_s r_3 f34fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xf34fsn2 f34fs_n b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xf34fsp1 f34_s r3b f34fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xf34fsp2 f34fs_p b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xg34na divb r_3 g34_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xg34nb g34_x b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xg34pa divb r_3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xg34pb divb b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xg35n div divb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; drives the dtc input and the logic
xg35p div divb vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u  ; 1.5x the n device for even edges
* wire
cw_div div vss 10f
.ends mmd
