* div2: CML divide-by-two of the oscillator
.subckt div2 vdd vss inp inn vcm ibias outp outn

* input coupling and bias
* 100 fF against about 45 fF of amplifier gate, Miller part included, keeps about 70 % of the
* ring swing
xcinp inp ainp cap_cmim w=8u l=8u m=1
xcinn inn ainn cap_cmim w=8u l=8u m=1
* 10 kohm to vcm puts the high-pass corner near 160 MHz, a decade below 1.6 GHz
xrinp ainp vcm vss rppd w=0.5u l=19u b=0 m=1
xrinn ainn vcm vss rppd w=0.5u l=19u b=0 m=1

* clock amplifier
* The heaviest bands give div2 as little as 0.1 V a side at the fast corner, too little to
* steer the latch tails, and a partly steered div2 can lock to the ring at 1:1. The amplifier
* gives the clock pairs 0.16 to 0.3 V a side.
xmat atail ibias vss vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=8 ; 400 uA
xmaa ckn ainp atail vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=1 ; wide, so atail keeps 0.17 V at slow and -40 C
xmab ckp ainn atail vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=1
* 1.2 kohm loads, gain about 2 at 1.6 GHz and 1.3 at 3.1 GHz on the clock gates
xrap atop ckp vss rppd w=1u l=4.4u b=0 m=1
xran atop ckn vss rppd w=1u l=4.4u b=0 m=1
* 250 ohm sets the clock common mode near vcm, about 0.86 V. With the clocks much higher the
* off clock device does not turn off against the tail node.
xrac vdd atop vss rppd w=4u l=3.6u b=0 m=1

* tail mirror, 50 uA in, about 180 uA per latch
* long channel for output resistance, and W/L of 13 for a saturation voltage near 0.2 V,
* which is all the tail node has at the slow corner
xmbias ibias ibias vss vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xmtm tailm ibias vss vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4
xmts tails ibias vss vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4

* master latch, transparent while ckp is high
* clock pair steers the tail on the amplifier's 0.16 V peak to peak a side
xmm1 trkm ckp tailm vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=1
xmm2 hldm ckn tailm vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=1
xmm3 mn outn trkm vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xmm4 mp outp trkm vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
* hold pair 1.5 times the data pair, so the latch still holds at 1.6 GHz at the slow corner
xmm5 mn mp hldm vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u m=1
xmm6 mp mn hldm vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u m=1
* 2.5 kohm loads give 0.45 V swing at 180 uA
xrmp vdd mp vss rppd w=1u l=9.3u b=0 m=1
* mn load 2 % high so that a noiseless simulation leaves the balanced state
xrmn vdd mn vss rppd w=1u l=9.5u b=0 m=1

* slave latch, transparent while ckn is high
xms1 trks ckn tails vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=1
xms2 hlds ckp tails vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=1
xms3 outn mp trks vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xms4 outp mn trks vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xms5 outn outp hlds vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u m=1
xms6 outp outn hlds vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u m=1
xrsp vdd outp vss rppd w=1u l=9.3u b=0 m=1
xrsn vdd outn vss rppd w=1u l=9.3u b=0 m=1
* wire
cwp outp vss 5f
* wire
cwn outn vss 5f
.ends
