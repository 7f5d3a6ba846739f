* ring: three-stage differential HBT CML ring oscillator with a switched band bank
.subckt ring vreg vss vctrl band0 band1 band2 band3 band4 band5 ibias outp outn out2p out2n

* bias: 50 uA in two 25 uA units for the followers; the tails and followers mirror whole
* units at twice the minimum length, because flicker in these sources sets the close-in noise
* of the ring
xmbias ibias ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail reference: a delta-VBE cell of about 25 uA at 27 C (VT ln 8 over 2.4 kohm), which
* follows absolute temperature. The ring's delay holds a share of VT / I, so a flat tail lets
* a band drift 9 % from -40 to 125 C, and this one about 1.5 % at typical
xmpa pg pg vreg vreg sg13_lv_pmos w=10u l=2u ng=1 m=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmpb pb pg vreg vreg sg13_lv_pmos w=10u l=2u ng=1 m=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* no self-heating in the cell's npn: at 25 uA it is negligible, and with it the operating
* point failed at slow and -40 C on a NaN in the thermal node
xqp1 pb pb vss vss npn13G2 Nx=1 selft=0
xqp2 pg pb pe vss npn13G2 Nx=1 m=8 selft=0
xrp pe vss vss rppd w=1u l=9.1u b=0 m=1
* start-up: about 2 uA into pb lifts the cell from its rest at zero current, and a start
* current into pb rather than out of pg stays out of the tails
xrst vreg pb vss rhigh w=0.5u l=170u b=0 m=1
* two units into the tails' own diode, 470 to 790 uA a tail from -40 to 125 C
xmpo tailref pg vreg vreg sg13_lv_pmos w=10u l=2u ng=1 m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmtb tailref tailref vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 100 kohm and 2 pF, a corner of 0.8 MHz, keep the cell's shot noise off the tails above the
* loop bandwidth, where the tails turn current noise into frequency noise (0.2 % per %)
xrtf tailref tailbias vss rppd w=0.5u l=194u b=0 m=1
xctf tailbias vss cap_cmim w=36.5u l=36.5u m=1

* stage 1, inputs crossed from stage 3 for the odd inversion
* 600 uA tails at 27 C into 600 ohm loads give 0.36 V of swing, which switches a pair fully;
* the swing follows the tail current, about 0.28 V at -40 C and 0.48 V at 125 C
xq1a c1n c3n e1 vss npn13G2 Nx=1
xq1b c1p c3p e1 vss npn13G2 Nx=1
xmt1 e1 tailbias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=24 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrl1p vreg c1p vss rppd w=2u l=4.4u b=0 m=1
xrl1n vreg c1n vss rppd w=2u l=4.4u b=0 m=1
* fixed load, about 45 fF, puts band 0 near 4.3 GHz at the top of the window
xcf1p c1p vss cap_cmim w=5.4u l=5.4u m=1
xcf1n c1n vss cap_cmim w=5.4u l=5.4u m=1
* wire
cw1p c1p vss 3f
* wire
cw1n c1n vss 3f

* stage 2
xq2a c2n c1p e2 vss npn13G2 Nx=1
xq2b c2p c1n e2 vss npn13G2 Nx=1
xmt2 e2 tailbias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=24 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrl2p vreg c2p vss rppd w=2u l=4.4u b=0 m=1
xrl2n vreg c2n vss rppd w=2u l=4.4u b=0 m=1
xcf2p c2p vss cap_cmim w=5.4u l=5.4u m=1
xcf2n c2n vss cap_cmim w=5.4u l=5.4u m=1
* wire
cw2p c2p vss 3f
* wire
cw2n c2n vss 3f

* stage 3
xq3a c3n c2p e3 vss npn13G2 Nx=1
xq3b c3p c2n e3 vss npn13G2 Nx=1
xmt3 e3 tailbias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=24 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrl3p vreg c3p vss rppd w=2u l=4.4u b=0 m=1
xrl3n vreg c3n vss rppd w=2u l=4.4u b=0 m=1
xcf3p c3p vss cap_cmim w=5.4u l=5.4u m=1
xcf3n c3n vss cap_cmim w=5.4u l=5.4u m=1
* wire
cw3p c3p vss 3f
* wire
cw3n c3n vss 3f

* output followers, stage 1 to the mmd and stage 2 to div2; 200 uA each slews the
* divider's coupled input, about 20 fF, at the 5.4 GHz of the fast corner
xqf1p vreg c1p outp vss npn13G2 Nx=1
xqf1n vreg c1n outn vss npn13G2 Nx=1
xqf2p vreg c2p out2p vss npn13G2 Nx=1
xqf2n vreg c2n out2n vss npn13G2 Nx=1
xmfp outp ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmfn outn ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmf2p out2p ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmf2n out2n ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* varactor gate biases: six taps from 0.82 to 1.18 V at typical and 27 C, with 20 uA from
* vreg. Each varactor turns from depletion to inversion over about 0.2 V of vctrl. With one
* tap a stage (steps of 0.18 V) the slope rippled 1.4 times with a period of 0.15 V of vctrl,
* which is the width of the part of the window that a band is used in, so each stage now
* takes two adjacent taps, one for each side. The steps shrink from 0.082 V at the bottom to
* 0.062 V at the top, because a varactor's swing falls as its source rises (body effect);
* with even steps the slope fell 10 % across the used part. The ladder stands on two nmos
* diodes near weak inversion, so the biases follow the varactors' threshold over process and
* temperature (about 0.13 V either way from slow at -40 C to fast at 125 C) and the tiling
* stays on the window; 0.6 pF each
xrvb1 vreg vb6 vss rppd w=0.5u l=42.8u b=0 m=1
xrvb2 vb6 vb5 vss rppd w=0.5u l=6u b=0 m=1
xrvb3 vb5 vb4 vss rppd w=0.5u l=6.5u b=0 m=1
xrvb4 vb4 vb3 vss rppd w=0.5u l=7u b=0 m=1
xrvb5 vb3 vb2 vss rppd w=0.5u l=7.5u b=0 m=1
xrvb6 vb2 vb1 vss rppd w=0.5u l=8u b=0 m=1
xmvd2 vb1 vb1 vd vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvd1 vd vd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcvb1 vb1 vss cap_cmim w=20u l=20u m=1
xcvb2 vb2 vss cap_cmim w=20u l=20u m=1
xcvb3 vb3 vss cap_cmim w=20u l=20u m=1
xcvb4 vb4 vss cap_cmim w=20u l=20u m=1
xcvb5 vb5 vss cap_cmim w=20u l=20u m=1
xcvb6 vb6 vss cap_cmim w=20u l=20u m=1

* segment enables: band2 to band5 inverted once on the top tap and again on each tap, so that
* a set bit biases its varactors from the quiet vb1 to vb6 and not from the logic supply. The
* second inverter's pmos stays off with its gate on vb6 because every tap lies at or below
* it; minimum size, static
xmi2n bandb2 band2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi2p bandb2 band2 vb6 vb6 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme2n1 en2_1 bandb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme2n2 en2_2 bandb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme2n3 en2_3 bandb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme2n4 en2_4 bandb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme2n5 en2_5 bandb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme2n6 en2_6 bandb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme2p1 en2_1 bandb2 vb1 vb1 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme2p2 en2_2 bandb2 vb2 vb2 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme2p3 en2_3 bandb2 vb3 vb3 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme2p4 en2_4 bandb2 vb4 vb4 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme2p5 en2_5 bandb2 vb5 vb5 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme2p6 en2_6 bandb2 vb6 vb6 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmi3n bandb3 band3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi3p bandb3 band3 vb6 vb6 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme3n1 en3_1 bandb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme3n2 en3_2 bandb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme3n3 en3_3 bandb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme3n4 en3_4 bandb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme3n5 en3_5 bandb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme3n6 en3_6 bandb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme3p1 en3_1 bandb3 vb1 vb1 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme3p2 en3_2 bandb3 vb2 vb2 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme3p3 en3_3 bandb3 vb3 vb3 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme3p4 en3_4 bandb3 vb4 vb4 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme3p5 en3_5 bandb3 vb5 vb5 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme3p6 en3_6 bandb3 vb6 vb6 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmi4n bandb4 band4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi4p bandb4 band4 vb6 vb6 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme4n1 en4_1 bandb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme4n2 en4_2 bandb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme4n3 en4_3 bandb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme4n4 en4_4 bandb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme4n5 en4_5 bandb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme4n6 en4_6 bandb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme4p1 en4_1 bandb4 vb1 vb1 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme4p2 en4_2 bandb4 vb2 vb2 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme4p3 en4_3 bandb4 vb3 vb3 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme4p4 en4_4 bandb4 vb4 vb4 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme4p5 en4_5 bandb4 vb5 vb5 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme4p6 en4_6 bandb4 vb6 vb6 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmi5n bandb5 band5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi5p bandb5 band5 vb6 vb6 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme5n1 en5_1 bandb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme5n2 en5_2 bandb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme5n3 en5_3 bandb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme5n4 en5_4 bandb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme5n5 en5_5 bandb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme5n6 en5_6 bandb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xme5p1 en5_1 bandb5 vb1 vb1 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme5p2 en5_2 bandb5 vb2 vb2 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme5p3 en5_3 bandb5 vb3 vb3 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme5p4 en5_4 bandb5 vb4 vb4 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme5p5 en5_5 bandb5 vb5 vb5 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xme5p6 en5_6 bandb5 vb6 vb6 sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* stage 1 band bank
* binary units of about 5.2 fF per side, each adding about 9.5 ps to the period; a unit
* switch of 0.3 um keeps a bit's series RC near 5 ps, and one minimum pull-down holds
* the plates at vss, which a switch that is off would otherwise leave floating
xcb10p c1p sb10p cap_cmim w=1.84u l=1.84u m=1
xcb10n c1n sb10n cap_cmim w=1.84u l=1.84u m=1
xms10 sb10p band0 sb10n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd10 sb10p band0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb11p c1p sb11p cap_cmim w=1.84u l=1.84u m=2
xcb11n c1n sb11n cap_cmim w=1.84u l=1.84u m=2
xms11 sb11p band1 sb11n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd11 sb11p band1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb12p c1p sb12p cap_cmim w=1.84u l=1.84u m=4
xcb12n c1n sb12n cap_cmim w=1.84u l=1.84u m=4
xms12 sb12p band2 sb12n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd12 sb12p band2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb13p c1p sb13p cap_cmim w=1.84u l=1.84u m=8
xcb13n c1n sb13n cap_cmim w=1.84u l=1.84u m=8
xms13 sb13p band3 sb13n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd13 sb13p band3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb14p c1p sb14p cap_cmim w=1.84u l=1.84u m=16
xcb14n c1n sb14n cap_cmim w=1.84u l=1.84u m=16
xms14 sb14p band4 sb14n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd14 sb14p band4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb15p c1p sb15p cap_cmim w=1.84u l=1.84u m=32
xcb15n c1n sb15n cap_cmim w=1.84u l=1.84u m=32
xms15 sb15p band5 sb15n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd15 sb15p band5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* stage 1 varactors: inversion-mode nmos with source and drain on vctrl, gates coupled
* through units of 13 fF and biased through units of 40 kohm, whose corner of about
* 300 MHz lies below the slowest band. Segment 0 is biased from vb1 on the p side and vb2
* on the n side, segments 2 to 5 from their enables on the same taps. Each segment follows
* the bank capacitance that its bit switches, and the sizes were trimmed in simulation to
* keep Kvco / f within 10 % over the bands, then scaled by 1.35 together, because the
* staggered biases leave part of each varactor's swing outside the window. Bits 0 and 1
* have no segment, which leaves a sawtooth of about 4 % in Kvco / f
xcc10p c1p gv10p cap_cmim w=2.5u l=3.4u m=7
xmv10p vctrl gv10p vctrl vss sg13_lv_nmos w=0.586u l=0.5u ng=1 m=7 rfmode=1 ad=0.1992p as=0.1992p pd=1.852u ps=1.852u
xrb10p vb1 gv10p vss rppd w=0.5u l=77u b=0 m=7
xcc10n c1n gv10n cap_cmim w=2.5u l=3.4u m=7
xmv10n vctrl gv10n vctrl vss sg13_lv_nmos w=0.586u l=0.5u ng=1 m=7 rfmode=1 ad=0.1992p as=0.1992p pd=1.852u ps=1.852u
xrb10n vb2 gv10n vss rppd w=0.5u l=77u b=0 m=7
xcc12p c1p gv12p cap_cmim w=2.5u l=3.4u m=1
xmv12p vctrl gv12p vctrl vss sg13_lv_nmos w=0.270u l=0.253u ng=1 m=1 rfmode=1 ad=0.0918p as=0.0918p pd=1.22u ps=1.22u
xrb12p en2_1 gv12p vss rppd w=0.5u l=77u b=0 m=1
xcc12n c1n gv12n cap_cmim w=2.5u l=3.4u m=1
xmv12n vctrl gv12n vctrl vss sg13_lv_nmos w=0.270u l=0.253u ng=1 m=1 rfmode=1 ad=0.0918p as=0.0918p pd=1.22u ps=1.22u
xrb12n en2_2 gv12n vss rppd w=0.5u l=77u b=0 m=1
xcc13p c1p gv13p cap_cmim w=2.5u l=3.4u m=1
xmv13p vctrl gv13p vctrl vss sg13_lv_nmos w=0.521u l=0.5u ng=1 m=1 rfmode=1 ad=0.1771p as=0.1771p pd=1.722u ps=1.722u
xrb13p en3_1 gv13p vss rppd w=0.5u l=77u b=0 m=1
xcc13n c1n gv13n cap_cmim w=2.5u l=3.4u m=1
xmv13n vctrl gv13n vctrl vss sg13_lv_nmos w=0.521u l=0.5u ng=1 m=1 rfmode=1 ad=0.1771p as=0.1771p pd=1.722u ps=1.722u
xrb13n en3_2 gv13n vss rppd w=0.5u l=77u b=0 m=1
xcc14p c1p gv14p cap_cmim w=2.5u l=3.4u m=2
xmv14p vctrl gv14p vctrl vss sg13_lv_nmos w=0.628u l=0.5u ng=1 m=2 rfmode=1 ad=0.2135p as=0.2135p pd=1.936u ps=1.936u
xrb14p en4_1 gv14p vss rppd w=0.5u l=77u b=0 m=2
xcc14n c1n gv14n cap_cmim w=2.5u l=3.4u m=2
xmv14n vctrl gv14n vctrl vss sg13_lv_nmos w=0.628u l=0.5u ng=1 m=2 rfmode=1 ad=0.2135p as=0.2135p pd=1.936u ps=1.936u
xrb14n en4_2 gv14n vss rppd w=0.5u l=77u b=0 m=2
xcc15p c1p gv15p cap_cmim w=2.5u l=3.4u m=5
xmv15p vctrl gv15p vctrl vss sg13_lv_nmos w=0.419u l=0.5u ng=1 m=5 rfmode=1 ad=0.1425p as=0.1425p pd=1.518u ps=1.518u
xrb15p en5_1 gv15p vss rppd w=0.5u l=77u b=0 m=5
xcc15n c1n gv15n cap_cmim w=2.5u l=3.4u m=5
xmv15n vctrl gv15n vctrl vss sg13_lv_nmos w=0.419u l=0.5u ng=1 m=5 rfmode=1 ad=0.1425p as=0.1425p pd=1.518u ps=1.518u
xrb15n en5_2 gv15n vss rppd w=0.5u l=77u b=0 m=5

* stage 2 band bank
xcb20p c2p sb20p cap_cmim w=1.84u l=1.84u m=1
xcb20n c2n sb20n cap_cmim w=1.84u l=1.84u m=1
xms20 sb20p band0 sb20n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd20 sb20p band0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb21p c2p sb21p cap_cmim w=1.84u l=1.84u m=2
xcb21n c2n sb21n cap_cmim w=1.84u l=1.84u m=2
xms21 sb21p band1 sb21n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd21 sb21p band1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb22p c2p sb22p cap_cmim w=1.84u l=1.84u m=4
xcb22n c2n sb22n cap_cmim w=1.84u l=1.84u m=4
xms22 sb22p band2 sb22n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd22 sb22p band2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb23p c2p sb23p cap_cmim w=1.84u l=1.84u m=8
xcb23n c2n sb23n cap_cmim w=1.84u l=1.84u m=8
xms23 sb23p band3 sb23n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd23 sb23p band3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb24p c2p sb24p cap_cmim w=1.84u l=1.84u m=16
xcb24n c2n sb24n cap_cmim w=1.84u l=1.84u m=16
xms24 sb24p band4 sb24n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd24 sb24p band4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb25p c2p sb25p cap_cmim w=1.84u l=1.84u m=32
xcb25n c2n sb25n cap_cmim w=1.84u l=1.84u m=32
xms25 sb25p band5 sb25n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd25 sb25p band5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* stage 2 varactors: as in stage 1, biased from vb3 and vb4
xcc20p c2p gv20p cap_cmim w=2.5u l=3.4u m=7
xmv20p vctrl gv20p vctrl vss sg13_lv_nmos w=0.586u l=0.5u ng=1 m=7 rfmode=1 ad=0.1992p as=0.1992p pd=1.852u ps=1.852u
xrb20p vb3 gv20p vss rppd w=0.5u l=77u b=0 m=7
xcc20n c2n gv20n cap_cmim w=2.5u l=3.4u m=7
xmv20n vctrl gv20n vctrl vss sg13_lv_nmos w=0.586u l=0.5u ng=1 m=7 rfmode=1 ad=0.1992p as=0.1992p pd=1.852u ps=1.852u
xrb20n vb4 gv20n vss rppd w=0.5u l=77u b=0 m=7
xcc22p c2p gv22p cap_cmim w=2.5u l=3.4u m=1
xmv22p vctrl gv22p vctrl vss sg13_lv_nmos w=0.270u l=0.253u ng=1 m=1 rfmode=1 ad=0.0918p as=0.0918p pd=1.22u ps=1.22u
xrb22p en2_3 gv22p vss rppd w=0.5u l=77u b=0 m=1
xcc22n c2n gv22n cap_cmim w=2.5u l=3.4u m=1
xmv22n vctrl gv22n vctrl vss sg13_lv_nmos w=0.270u l=0.253u ng=1 m=1 rfmode=1 ad=0.0918p as=0.0918p pd=1.22u ps=1.22u
xrb22n en2_4 gv22n vss rppd w=0.5u l=77u b=0 m=1
xcc23p c2p gv23p cap_cmim w=2.5u l=3.4u m=1
xmv23p vctrl gv23p vctrl vss sg13_lv_nmos w=0.521u l=0.5u ng=1 m=1 rfmode=1 ad=0.1771p as=0.1771p pd=1.722u ps=1.722u
xrb23p en3_3 gv23p vss rppd w=0.5u l=77u b=0 m=1
xcc23n c2n gv23n cap_cmim w=2.5u l=3.4u m=1
xmv23n vctrl gv23n vctrl vss sg13_lv_nmos w=0.521u l=0.5u ng=1 m=1 rfmode=1 ad=0.1771p as=0.1771p pd=1.722u ps=1.722u
xrb23n en3_4 gv23n vss rppd w=0.5u l=77u b=0 m=1
xcc24p c2p gv24p cap_cmim w=2.5u l=3.4u m=2
xmv24p vctrl gv24p vctrl vss sg13_lv_nmos w=0.628u l=0.5u ng=1 m=2 rfmode=1 ad=0.2135p as=0.2135p pd=1.936u ps=1.936u
xrb24p en4_3 gv24p vss rppd w=0.5u l=77u b=0 m=2
xcc24n c2n gv24n cap_cmim w=2.5u l=3.4u m=2
xmv24n vctrl gv24n vctrl vss sg13_lv_nmos w=0.628u l=0.5u ng=1 m=2 rfmode=1 ad=0.2135p as=0.2135p pd=1.936u ps=1.936u
xrb24n en4_4 gv24n vss rppd w=0.5u l=77u b=0 m=2
xcc25p c2p gv25p cap_cmim w=2.5u l=3.4u m=5
xmv25p vctrl gv25p vctrl vss sg13_lv_nmos w=0.419u l=0.5u ng=1 m=5 rfmode=1 ad=0.1425p as=0.1425p pd=1.518u ps=1.518u
xrb25p en5_3 gv25p vss rppd w=0.5u l=77u b=0 m=5
xcc25n c2n gv25n cap_cmim w=2.5u l=3.4u m=5
xmv25n vctrl gv25n vctrl vss sg13_lv_nmos w=0.419u l=0.5u ng=1 m=5 rfmode=1 ad=0.1425p as=0.1425p pd=1.518u ps=1.518u
xrb25n en5_4 gv25n vss rppd w=0.5u l=77u b=0 m=5

* stage 3 band bank
xcb30p c3p sb30p cap_cmim w=1.84u l=1.84u m=1
xcb30n c3n sb30n cap_cmim w=1.84u l=1.84u m=1
xms30 sb30p band0 sb30n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd30 sb30p band0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb31p c3p sb31p cap_cmim w=1.84u l=1.84u m=2
xcb31n c3n sb31n cap_cmim w=1.84u l=1.84u m=2
xms31 sb31p band1 sb31n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd31 sb31p band1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb32p c3p sb32p cap_cmim w=1.84u l=1.84u m=4
xcb32n c3n sb32n cap_cmim w=1.84u l=1.84u m=4
xms32 sb32p band2 sb32n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd32 sb32p band2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb33p c3p sb33p cap_cmim w=1.84u l=1.84u m=8
xcb33n c3n sb33n cap_cmim w=1.84u l=1.84u m=8
xms33 sb33p band3 sb33n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd33 sb33p band3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb34p c3p sb34p cap_cmim w=1.84u l=1.84u m=16
xcb34n c3n sb34n cap_cmim w=1.84u l=1.84u m=16
xms34 sb34p band4 sb34n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd34 sb34p band4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb35p c3p sb35p cap_cmim w=1.84u l=1.84u m=32
xcb35n c3n sb35n cap_cmim w=1.84u l=1.84u m=32
xms35 sb35p band5 sb35n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd35 sb35p band5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* stage 3 varactors: as in stage 1, biased from vb5 and vb6
xcc30p c3p gv30p cap_cmim w=2.5u l=3.4u m=7
xmv30p vctrl gv30p vctrl vss sg13_lv_nmos w=0.586u l=0.5u ng=1 m=7 rfmode=1 ad=0.1992p as=0.1992p pd=1.852u ps=1.852u
xrb30p vb5 gv30p vss rppd w=0.5u l=77u b=0 m=7
xcc30n c3n gv30n cap_cmim w=2.5u l=3.4u m=7
xmv30n vctrl gv30n vctrl vss sg13_lv_nmos w=0.586u l=0.5u ng=1 m=7 rfmode=1 ad=0.1992p as=0.1992p pd=1.852u ps=1.852u
xrb30n vb6 gv30n vss rppd w=0.5u l=77u b=0 m=7
xcc32p c3p gv32p cap_cmim w=2.5u l=3.4u m=1
xmv32p vctrl gv32p vctrl vss sg13_lv_nmos w=0.270u l=0.253u ng=1 m=1 rfmode=1 ad=0.0918p as=0.0918p pd=1.22u ps=1.22u
xrb32p en2_5 gv32p vss rppd w=0.5u l=77u b=0 m=1
xcc32n c3n gv32n cap_cmim w=2.5u l=3.4u m=1
xmv32n vctrl gv32n vctrl vss sg13_lv_nmos w=0.270u l=0.253u ng=1 m=1 rfmode=1 ad=0.0918p as=0.0918p pd=1.22u ps=1.22u
xrb32n en2_6 gv32n vss rppd w=0.5u l=77u b=0 m=1
xcc33p c3p gv33p cap_cmim w=2.5u l=3.4u m=1
xmv33p vctrl gv33p vctrl vss sg13_lv_nmos w=0.521u l=0.5u ng=1 m=1 rfmode=1 ad=0.1771p as=0.1771p pd=1.722u ps=1.722u
xrb33p en3_5 gv33p vss rppd w=0.5u l=77u b=0 m=1
xcc33n c3n gv33n cap_cmim w=2.5u l=3.4u m=1
xmv33n vctrl gv33n vctrl vss sg13_lv_nmos w=0.521u l=0.5u ng=1 m=1 rfmode=1 ad=0.1771p as=0.1771p pd=1.722u ps=1.722u
xrb33n en3_6 gv33n vss rppd w=0.5u l=77u b=0 m=1
xcc34p c3p gv34p cap_cmim w=2.5u l=3.4u m=2
xmv34p vctrl gv34p vctrl vss sg13_lv_nmos w=0.628u l=0.5u ng=1 m=2 rfmode=1 ad=0.2135p as=0.2135p pd=1.936u ps=1.936u
xrb34p en4_5 gv34p vss rppd w=0.5u l=77u b=0 m=2
xcc34n c3n gv34n cap_cmim w=2.5u l=3.4u m=2
xmv34n vctrl gv34n vctrl vss sg13_lv_nmos w=0.628u l=0.5u ng=1 m=2 rfmode=1 ad=0.2135p as=0.2135p pd=1.936u ps=1.936u
xrb34n en4_6 gv34n vss rppd w=0.5u l=77u b=0 m=2
xcc35p c3p gv35p cap_cmim w=2.5u l=3.4u m=5
xmv35p vctrl gv35p vctrl vss sg13_lv_nmos w=0.419u l=0.5u ng=1 m=5 rfmode=1 ad=0.1425p as=0.1425p pd=1.518u ps=1.518u
xrb35p en5_5 gv35p vss rppd w=0.5u l=77u b=0 m=5
xcc35n c3n gv35n cap_cmim w=2.5u l=3.4u m=5
xmv35n vctrl gv35n vctrl vss sg13_lv_nmos w=0.419u l=0.5u ng=1 m=5 rfmode=1 ad=0.1425p as=0.1425p pd=1.518u ps=1.518u
xrb35n en5_6 gv35n vss rppd w=0.5u l=77u b=0 m=5
.ends
