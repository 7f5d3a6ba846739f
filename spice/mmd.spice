* mmd: 2/3-cell divider chain with range extension, moduli 16 to 32
* The cells below are used by .subckt mmd at the end. The osc bench also places mmd_bias,
* mmd_front and mmd_cell0 on their own as the ring's load.

* bias and reference
.subckt mmd_bias vdd vss ibias vref
xbd ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; wide diode, so the tails saturate at 0.12 V
xrfm vref ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; half the diode, 25 uA
xrfr vdd vref vss rppd w=0.5u l=15.47u b=0 m=1  ; 25 uA x 8 kOhm puts vref 0.2 V below vdd
xrfc vref vdd cap_cmim w=8u l=8u m=1  ; 100 fF holds vref against kickback
.ends mmd_bias

* input coupling and input amplifier
* The ring gives cell 0 about 0.06 V a side, too little to steer its clock pairs, so one
* resistively loaded pair raises it about 2.5 times. Each input drives the output of its
* own phase through the inversion, so ckp still follows inp.
.subckt mmd_front vdd vss inp inn vcm ibias ckp ckn
xcip inp ainp cap_cmim w=16u l=16u m=1  ; 380 fF against about 15 fF of amplifier gates
xcin inn ainn cap_cmim w=16u l=16u m=1  ; matches the other side
xrip ainp vcm vss rppd w=0.5u l=39.09u b=0 m=1  ; 20 kOhm with 380 fF, corner near 20 MHz
xrin ainn vcm vss rppd w=0.5u l=39.09u b=0 m=1  ; matches the other side
* wire
cw_ainp ainp vss 2f
* wire
cw_ainn ainn vss 2f

xpat pa_tail ibias vss vss sg13_lv_nmos w=144u l=0.5u ng=36 ad=27.36p as=28.56p pd=157.7u ps=166.3u  ; 18x the bias diode, 900 uA
xpaa ckn ainp pa_tail vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; wide, so the overdrive and the gm needed stay within 900 uA
xpab ckp ainn pa_tail vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; matches the other side
xpal pa_top ckp vss rppd w=1u l=2.48u b=0 m=1  ; gain about 2.5, pole near 4.1 GHz on about 55 fF
xpalb pa_top ckn vss rppd w=1u l=2.48u b=0 m=1  ; matches the other load
xpac vdd pa_top vss rppd w=10u l=2.09u b=0 m=1  ; clock common mode of cell 0 near 0.86 V. From 0.9 V cell 0 runs free at 1.6 GHz
* wire
cw_ckp ckp vss 3f
* wire
cw_ckn ckn vss 3f
.ends mmd_front

* CML latches. Each tracks while ckt is high and holds while ckh is high. A NOR latch
* pulls q low when any input is high, against a reference device on vref.

* cell 0 NOR latch with three inputs, 250 uA
.subckt mmd_latch_nor3_c0 vdd vss ibias vref ckt ckh a b c q qb
xt tail ibias vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u  ; 5x the bias diode, 250 uA
xct ts ckt tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xch hs ckh tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xi0 q a ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; input of the nor, compared with vref
xi1 q b ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; input of the nor, compared with vref
xi2 q c ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; input of the nor, compared with vref
xrf qb vref ts vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; 2x an input: carries the tail from the low vref without starving the clock pair
xh q qb hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; loop gain about 3 while holding
xhb qb q hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the other hold device
xl vdd q vss rppd w=0.5u l=4.45u b=0 m=1  ; 2.4 kOhm, 0.6 V swing
xlb vdd qb vss rppd w=0.5u l=4.45u b=0 m=1  ; matches the other load
.ends mmd_latch_nor3_c0

* cell 0 NOR latch with two inputs, 250 uA
.subckt mmd_latch_nor2_c0 vdd vss ibias vref ckt ckh a b q qb
xt tail ibias vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u  ; 5x the bias diode, 250 uA
xct ts ckt tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xch hs ckh tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xi0 q a ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; input of the nor, compared with vref
xi1 q b ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; input of the nor, compared with vref
xrf qb vref ts vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; 2x an input: carries the tail from the low vref without starving the clock pair
xh q qb hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; loop gain about 3 while holding
xhb qb q hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the other hold device
xl vdd q vss rppd w=0.5u l=4.45u b=0 m=1  ; 2.4 kOhm, 0.6 V swing
xlb vdd qb vss rppd w=0.5u l=4.45u b=0 m=1  ; matches the other load
.ends mmd_latch_nor2_c0

* cell 0 data latch, 250 uA
.subckt mmd_latch_c0 vdd vss ibias ckt ckh d db q qb
xt tail ibias vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u  ; 5x the bias diode, 250 uA
xct ts ckt tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xch hs ckh tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xd qb d ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; switches the tail on 0.3 V of input
xdb q db ts vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the other input
xh q qb hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; loop gain about 3 while holding
xhb qb q hs vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the other hold device
xl vdd q vss rppd w=0.5u l=4.45u b=0 m=1  ; 2.4 kOhm, 0.6 V swing
xlb vdd qb vss rppd w=0.5u l=4.45u b=0 m=1  ; matches the other load
.ends mmd_latch_c0

* cell 1 NOR latch with two inputs, 150 uA
.subckt mmd_latch_nor2_c1 vdd vss ibias vref ckt ckh a b q qb
xt tail ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; 3x the bias diode, 150 uA
xct ts ckt tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xch hs ckh tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xi0 q a ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; input of the nor, compared with vref
xi1 q b ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; input of the nor, compared with vref
xrf qb vref ts vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; 2x an input: carries the tail from the low vref without starving the clock pair
xh q qb hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; loop gain about 3 while holding
xhb qb q hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; matches the other hold device
xl vdd q vss rppd w=0.5u l=7.6u b=0 m=1  ; 4 kOhm, 0.6 V swing
xlb vdd qb vss rppd w=0.5u l=7.6u b=0 m=1  ; matches the other load
.ends mmd_latch_nor2_c1

* cell 1 data latch, 150 uA
.subckt mmd_latch_c1 vdd vss ibias ckt ckh d db q qb
xt tail ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; 3x the bias diode, 150 uA
xct ts ckt tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide clock pair keeps the tail above 0.15 V at the slow corner
xch hs ckh tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; as the other clock device
xd qb d ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; switches the tail on 0.3 V of input
xdb q db ts vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; matches the other input
xh q qb hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; loop gain about 3 while holding
xhb qb q hs vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; matches the other hold device
xl vdd q vss rppd w=0.5u l=7.6u b=0 m=1  ; 4 kOhm, 0.6 V swing
xlb vdd qb vss rppd w=0.5u l=7.6u b=0 m=1  ; matches the other load
.ends mmd_latch_c1

* cell 0, clocked by the input
.subckt mmd_cell0 vdd vss ibias vref ckp ckn sync g0b q1 q1b
xm0a vdd vss ibias vref ckn ckp q1 q2g sync d1 d1b mmd_latch_nor3_c0  ; q1 master, d = nor(q1, q2g, sync)
xs0a vdd vss ibias ckp ckn d1 d1b q1 q1b mmd_latch_c0  ; q1 slave
xm0b vdd vss ibias vref ckn ckp q1b g0b d2 d2b mmd_latch_nor2_c0  ; q2g master, d = q1 and g0
xs0b vdd vss ibias ckp ckn d2 d2b q2g q2gb mmd_latch_c0  ; q2g slave
* q2g changes just after the rising edge of ckp, as q1's master closes. At the lowest band the
* small clock swing turns slowly, and without these capacitors that master is still tracking
* when q2g falls, which counts 23 and 31 as 22 and 30. 20 fF slows q2g's fall until the master
* has closed, and still lets it rise within half a period at 3.1 GHz.
xcq2g q2g vss cap_cmim w=3.6u l=3.6u m=1  ; 20 fF against about 15 fF of the node itself
xcq2gb q2gb vss cap_cmim w=3.6u l=3.6u m=1  ; matches the other side
* wire
cw_q1 q1 vss 2f
* wire
cw_q1b q1b vss 2f
.ends mmd_cell0

* level shift to the clock of cell 1
.subckt mmd_shift vdd vss ibias inp inn ckp ckn
xlst ls_tail ibias vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  ; 4x the bias diode, 200 uA
xlsa ckn inp ls_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; switches 200 uA on the 0.6 V swing of cell 0
xlsb ckp inn ls_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches the other side
xlsl ls_top ckp vss rppd w=0.5u l=3.66u b=0 m=1  ; 0.4 V swing into ten clock gates
xlslb ls_top ckn vss rppd w=0.5u l=3.66u b=0 m=1  ; matches the other load
xlsc vdd ls_top vss rppd w=0.5u l=1.3u b=0 m=1  ; clock high level 0.16 V below vdd, as high as the clock pairs allow at the slow corner
* wire
cw_ckp ckp vss 4f
* wire
cw_ckn ckn vss 4f
.ends mmd_shift

* cell 1
.subckt mmd_cell1 vdd vss ibias vref ckp ckn sync g1b g0pb q1 q1b g0 g0b
xm1a vdd vss ibias vref ckn ckp q1 q2g d1 d1b mmd_latch_nor2_c1  ; q1 master, d = nor(q1, q2g)
xs1a vdd vss ibias ckp ckn d1 d1b q1 q1b mmd_latch_c1  ; q1 slave
xs1az q1 sync vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; sync clears the slaves while ck1 stands low; 1 um outdraws the 150 uA hold pair
xm1b vdd vss ibias vref ckn ckp q1b g1b d2 d2b mmd_latch_nor2_c1  ; q2g master, d = q1 and r2 and p1
xs1b vdd vss ibias ckp ckn d2 d2b q2g q2gb mmd_latch_c1  ; q2g slave
xs1bz q2g sync vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as the other clear
* g0 = q1 and r2 and p0, the swallow of cell 0. A lone latch: it holds while ck1 is high, so
* cell 0 sees it a half period of ck1 before a slave would pass it on.
xm1c vdd vss ibias vref ckn ckp q1b g0pb g0 g0b mmd_latch_nor2_c1
* wire
cw_g0 g0 vss 3f
* wire
cw_g0b g0b vss 3f
* wire
cw_q1 q1 vss 2f
* wire
cw_q1b q1b vss 2f
.ends mmd_cell1

* CML to CMOS, clock of cell 2 and div4
.subckt mmd_convert vdd vss ibias inp inn ck ckb div4
xcvt cv_tail ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; as the bias diode, 50 uA
xcva cv_m inp cv_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; switches 50 uA on the 0.6 V swing
xcvb cv_o inn cv_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; matches the other side
xcvma cv_m cv_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; mirror load, 50 uA near 0.5 V
xcvmb cv_o cv_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; matches the mirror diode
xcvin ckb cv_o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; threshold near the middle of the amplifier swing
xcvip ckb cv_o vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; with the n device, threshold near 0.55 V
xck2n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives the clocks of cell 2
xck2p ck ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; balanced edges
xd4n div4 ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; own driver so that fcnt does not load ck2
xd4p div4 ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; balanced edges
* wire
cw_ck ck vss 3f
* wire
cw_ckb ckb vss 3f
* wire
cw_div4 div4 vss 8f
.ends mmd_convert

* CMOS gates
.subckt mmd_inv vdd vss a y
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xp y a vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
.ends mmd_inv

.subckt mmd_nand2 vdd vss a b y
xna y a x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xnb x b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xpa y a vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xpb y b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
.ends mmd_nand2

.subckt mmd_nor2 vdd vss a b y
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xpa y a x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xpb x b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
.ends mmd_nor2

* y = not(a1 and a2 or b)
.subckt mmd_aoi21 vdd vss a1 a2 b y
xn1 y a1 x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xn2 x a2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xn3 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xp1 y b z vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series with the parallel pair
xp2 z a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; parallel pair
xp3 z a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; parallel pair
.ends mmd_aoi21

* Rising-edge master-slave flip-flop, cleared by rst (rstb its complement). The master m
* follows d while c is low, and the slave node s holds the complement of q.
.subckt mmd_dff vdd vss d c cb q rst rstb
xtmn d cb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xtmp d c m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xgmna mb m gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xgmnb gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xgmpa mb m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xgmpb mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xfmn1 m c fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xfmn2 fm_n mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xfmp1 m cb fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xfmp2 fm_p mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xtsn mb c s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xtsp mb cb s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xgsna q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xgsnb q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xgspa q s gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xgspb gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xfsn1 s cb fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xfsn2 fs_n q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xfsp1 s c fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xfsp2 fs_p q vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
.ends mmd_dff

* cell 2, clocked by ck
.subckt mmd_cell2 vdd vss ck ckb sync rstb p0 p1 p2 r3b q1 q1b g0pb g1b
xg21 vdd vss r p2 q1 d1 mmd_aoi21
xf21 vdd vss d1 ck ckb q1 sync rstb mmd_dff
xf21in q1b q1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; complement clock of cell 3
xf21ip q1b q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 1.5x the n device for even edges
xg22 vdd vss q1b r3b dr mmd_nor2
xf22 vdd vss dr ck ckb r sync rstb mmd_dff

* r2 again as a latch open while ck is low: cell 1 then sees it a half period of ck
* early, where the flip-flop output leaves little margin at the slow corner
xl22tn dr ckb l22_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xl22tp dr ck l22_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xl22gna l22_mb l22_m l22g_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xl22gnb l22g_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xl22gpa l22_mb l22_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xl22gpb l22_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xl22fn1 l22_m ck l22f_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xl22fn2 l22f_n l22_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xl22fp1 l22_m ckb l22f_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xl22fp2 l22f_p l22_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xl22o vdd vss l22_mb r2l mmd_inv

xg1 vdd vss r2l p1 g1b mmd_nand2
xg0 vdd vss r2l p0 g0pb mmd_nand2
* wire
cw_q1 q1 vss 3f
* wire
cw_q1b q1b vss 3f
.ends mmd_cell2

* cell 3, clocked by q1 of cell 2
.subckt mmd_cell3 vdd vss ck ckb sync rstb p3 x q1 q1b r rb
xg31 vdd vss r p3 q1 d1 mmd_aoi21
xf31 vdd vss d1 ck ckb q1 sync rstb mmd_dff
xf31i vdd vss q1 q1b mmd_inv
xg32 vdd vss q1b x dr mmd_nor2
xf32 vdd vss dr ck ckb r sync rstb mmd_dff
xf32i vdd vss r rb mmd_inv
.ends mmd_cell3

* range extension, clocked as q1 of cell 3 falls (c is its complement)
.subckt mmd_extend vdd vss ext c cb sync rstb x
xexi vdd vss ext extb mmd_inv
xg33 vdd vss extb x dx mmd_nor2
xf33 vdd vss dx c cb x sync rstb mmd_dff
.ends mmd_extend

* div, with the first pulse after sync blanked
.subckt mmd_blank vdd vss c cb sync rstb div
xf34 vdd vss vdd c cb b sync rstb mmd_dff
xg34 vdd vss cb b divb mmd_nand2
xg35n div divb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; drives the dtc input and the logic
xg35p div divb vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u  ; 1.5x the n device for even edges
* wire
cw_div div vss 10f
.ends mmd_blank

.subckt mmd vdd vss inp inn vcm p0 p1 p2 p3 p4 ext sync ibias div div4
* p4 is implied by ext over 16 to 32 (N = 32 ext + 16 p4 + ...) and is left unconnected.
* After sync falls, the first rising edge of div comes N + 8 input cycles after the first (or,
* within setup, the second) input rising edge that follows, plus the chain latency that
* mmd_timing() measures, about 1.0 ns at typical. The 8 cycles are the blanked first pulse.
xbias vdd vss ibias vref mmd_bias
xfront vdd vss inp inn vcm ibias ck0p ck0n mmd_front

* CML cells
xcell0 vdd vss ibias vref ck0p ck0n sync g0b q1_0 q1b_0 mmd_cell0
xshift vdd vss ibias q1_0 q1b_0 ck1p ck1n mmd_shift
xcell1 vdd vss ibias vref ck1p ck1n sync g1b g0pb q1_1 q1b_1 g0 g0b mmd_cell1
xconvert vdd vss ibias q1_1 q1b_1 ck2 ck2b div4 mmd_convert

* CMOS cells
xrsi vdd vss sync rstb mmd_inv  ; complement of the clear
xcell2 vdd vss ck2 ck2b sync rstb p0 p1 p2 r3b q1_2 q1b_2 g0pb g1b mmd_cell2
xcell3 vdd vss q1_2 q1b_2 sync rstb p3 x q1_3 q1b_3 r_3 r3b mmd_cell3
xextend vdd vss ext q1b_3 q1_3 sync rstb x mmd_extend
xblank vdd vss r3b r_3 sync rstb div mmd_blank
.ends mmd
