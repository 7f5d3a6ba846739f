* dtc: 8-bit variable-slope digital-to-time converter
.subckt dtc vdd vss in code0 code1 code2 code3 code4 code5 code6 code7 trim ibias out

* input inverter
xin inb in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the 13 um switch and the reset in about 40 ps
xip inb in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* ramp current mirror
xb0 ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; takes the 50 uA; 2 um fingers like xb1 and xb2
xb1 vbp ibias vss vss sg13_lv_nmos w=3.3u l=2u ng=2 ad=0.627p as=1.122p pd=4.06u ps=7.96u ; 0.4125 of xb0, so the full scale clears 688 ps at fast, 125 C and 1.14 V with the bias cell's 59 uA
xb2 vbp ibias tail vss sg13_lv_nmos w=3.3u l=2u ng=2 ad=0.627p as=1.122p pd=4.06u ps=7.96u ; as much again at trim = 1
xb3 tail trim vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; trim switch
xb4 rep vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of xms at 1/13 of its width, so the switch drop cancels in the mirror
xb5 vbp vbp rep vdd sg13_lv_pmos w=2u l=0.2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; diode, 2 fingers against the 26 of xm3
xdc vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; about 1 pF holding vbp when src steps up

* ramp source and reset
xms src inb vdd vdd sg13_lv_pmos w=13u l=0.13u ng=13 ad=2.62p as=2.62p pd=19.24u ps=19.24u ; ramp switch at the source of xm3, so no stored charge lands on x
xm3 x vbp src vdd sg13_lv_pmos w=26u l=0.2u ng=26 ad=4.94p as=5.24p pd=35.88u ps=38.48u ; ramp current, 13 times the diode's, twice as much at trim = 1
xmr x inb vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u ; empties up to 0.5 pF well within the low time of in

* threshold detector
xd1n det x vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u ; balanced first stage, trips near vdd / 2 at every corner
xd1p det x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xd2n out det vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-down, so out rises while det has fallen only part way
xd2p out det vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

* capacitor bank
* Bits 0 to 5 are binary and code6 and code7 select one, two or three equal segments of 16 units, so
* that no code step trades more than 16 units for the lower bits' 15.75.
* Every bit is built of 2 um x 2 um cap_cmim units (6.3 fF, 4 LSB), each with its own folded switch,
* so the off-state parasitics and the switch current density are the same in every bit. Bits 0 and 1
* put a unit in series with 3 and 1 grounded units, which switches 1/4 and 1/2 of a unit, and give it
* 4 and 2 switches, so every bit settles with the same time constant. A switch that is off leaves its
* node floating, and the node follows x upwards, so no junction is ever forward-biased.
xc0 x y0 cap_cmim w=2u l=2u m=1
xc0s y0 vss cap_cmim w=2u l=2u m=3
xs0 y0 code0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.076p as=0.136p pd=1.16u ps=2.16u m=4
xc1 x y1 cap_cmim w=2u l=2u m=1
xc1s y1 vss cap_cmim w=2u l=2u m=1
xs1 y1 code1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.076p as=0.136p pd=1.16u ps=2.16u m=2
xc2_0 x y2 cap_cmim w=2u l=2u
xs2 y2 code2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.076p as=0.136p pd=1.16u ps=2.16u m=1
xc3_0 x y3 cap_cmim w=2u l=2u
xc3_1 x y3 cap_cmim w=2u l=2u
xs3 y3 code3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.076p as=0.136p pd=1.16u ps=2.16u m=2
xc4_0 x y4 cap_cmim w=2u l=2u
xc4_1 x y4 cap_cmim w=2u l=2u
xc4_2 x y4 cap_cmim w=2u l=2u
xc4_3 x y4 cap_cmim w=2u l=2u
xs4 y4 code4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.076p as=0.136p pd=1.16u ps=2.16u m=4
xc5_0 x y5 cap_cmim w=2u l=2u
xc5_1 x y5 cap_cmim w=2u l=2u
xc5_2 x y5 cap_cmim w=2u l=2u
xc5_3 x y5 cap_cmim w=2u l=2u
xc5_4 x y5 cap_cmim w=2u l=2u
xc5_5 x y5 cap_cmim w=2u l=2u
xc5_6 x y5 cap_cmim w=2u l=2u
xc5_7 x y5 cap_cmim w=2u l=2u
xs5 y5 code5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.076p as=0.136p pd=1.16u ps=2.16u m=8
* segments
xcu1_0 x u1 cap_cmim w=2u l=2u
xcu1_1 x u1 cap_cmim w=2u l=2u
xcu1_2 x u1 cap_cmim w=2u l=2u
xcu1_3 x u1 cap_cmim w=2u l=2u
xcu1_4 x u1 cap_cmim w=2u l=2u
xcu1_5 x u1 cap_cmim w=2u l=2u
xcu1_6 x u1 cap_cmim w=2u l=2u
xcu1_7 x u1 cap_cmim w=2u l=2u
xcu1_8 x u1 cap_cmim w=2u l=2u
xcu1_9 x u1 cap_cmim w=2u l=2u
xcu1_10 x u1 cap_cmim w=2u l=2u
xcu1_11 x u1 cap_cmim w=2u l=2u
xcu1_12 x u1 cap_cmim w=2u l=2u
xcu1_13 x u1 cap_cmim w=2u l=2u
xcu1_14 x u1 cap_cmim w=2u l=2u
xcu1_15 x u1 cap_cmim w=2u l=2u
xs8 u1 s1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.076p as=0.136p pd=1.16u ps=2.16u m=16
xcu2_0 x u2 cap_cmim w=2u l=2u
xcu2_1 x u2 cap_cmim w=2u l=2u
xcu2_2 x u2 cap_cmim w=2u l=2u
xcu2_3 x u2 cap_cmim w=2u l=2u
xcu2_4 x u2 cap_cmim w=2u l=2u
xcu2_5 x u2 cap_cmim w=2u l=2u
xcu2_6 x u2 cap_cmim w=2u l=2u
xcu2_7 x u2 cap_cmim w=2u l=2u
xcu2_8 x u2 cap_cmim w=2u l=2u
xcu2_9 x u2 cap_cmim w=2u l=2u
xcu2_10 x u2 cap_cmim w=2u l=2u
xcu2_11 x u2 cap_cmim w=2u l=2u
xcu2_12 x u2 cap_cmim w=2u l=2u
xcu2_13 x u2 cap_cmim w=2u l=2u
xcu2_14 x u2 cap_cmim w=2u l=2u
xcu2_15 x u2 cap_cmim w=2u l=2u
xs9 u2 s2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.076p as=0.136p pd=1.16u ps=2.16u m=16
xcu3_0 x u3 cap_cmim w=2u l=2u
xcu3_1 x u3 cap_cmim w=2u l=2u
xcu3_2 x u3 cap_cmim w=2u l=2u
xcu3_3 x u3 cap_cmim w=2u l=2u
xcu3_4 x u3 cap_cmim w=2u l=2u
xcu3_5 x u3 cap_cmim w=2u l=2u
xcu3_6 x u3 cap_cmim w=2u l=2u
xcu3_7 x u3 cap_cmim w=2u l=2u
xcu3_8 x u3 cap_cmim w=2u l=2u
xcu3_9 x u3 cap_cmim w=2u l=2u
xcu3_10 x u3 cap_cmim w=2u l=2u
xcu3_11 x u3 cap_cmim w=2u l=2u
xcu3_12 x u3 cap_cmim w=2u l=2u
xcu3_13 x u3 cap_cmim w=2u l=2u
xcu3_14 x u3 cap_cmim w=2u l=2u
xcu3_15 x u3 cap_cmim w=2u l=2u
xs10 u3 s3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.076p as=0.136p pd=1.16u ps=2.16u m=16

* segment decoder: s1 = code6 | code7, s2 = code7, s3 = code6 & code7
xo1n s1b code6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xo2n s1b code7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xo1p on code6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xo2p s1b code7 on vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xo3n s1 s1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; each output drives 16 switch gates in about 40 ps
xo3p s1 s1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xb7n s2b code7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb7p s2b code7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xb8n s2 s2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb8p s2 s2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa1n an code6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa2n s3b code7 an vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa1p s3b code6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa2p s3b code7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa3n s3 s3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xa3p s3 s3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire
cwx x vss 4f
* wire
cwo out vss 2f
.ends
