* cp: charge pump with source switches, UP matched to DN by a replica at the filtered vctrl
.subckt cp vdd vss up upb dn dnb icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl

* ibias sink, 50 uA = 8 units, behind copies of the dn and code switches
xmd ibias ibias sd vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=8 ; long L for matching and flicker
xmdd sd vdd sc vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8
xmds sc vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8

* gate line, released by hold
xmgs ibias holdb ngate vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmgo ngate hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xcn ngate vss cap_cmim w=51.6u l=51.6u m=1 ; 4 pF takes the kick of the sources through the mirror gates

* DN: mirror, dn switch at its source, then the code switch
xmn0 vctrl ngate sn0 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1 ; drops match the ibias diode
xdn0 sn0 dn cn0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; 3 mV at 6.25 uA
xcn0 cn0 vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmn1 vctrl ngate sn1 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1
xdn1 sn1 dn cn1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xcn1 cn1 icode0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmn2 vctrl ngate sn2 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=2
xdn2 sn2 dn cn2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xcn2 cn2 icode1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xmn3 vctrl ngate sn3 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=4
xdn3 sn3 dn cn3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4
xcn3 cn3 icode2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4
xmn4 vctrl ngate sn4 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=8
xdn4 sn4 dn cn4 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8
xcn4 cn4 icode3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8
xmn5 vctrl ngate sn5 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=16
xdn5 sn5 dn cn5 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16
xcn5 cn5 icode4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16
xmn6 vctrl ngate sn6 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=32
xdn6 sn6 dn cn6 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=32
xcn6 cn6 icode5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=32

* UP on the same code, gate set by the replica amplifier
xmp0 vctrl pgate sp0 vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; about 0.25 V across at vctrl 0.9
xup0 sp0 upb cp0 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; 6 mV at 6.25 uA
xcp0 cp0 vss vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmp1 vctrl pgate sp1 vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xup1 sp1 upb cp1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xcp1 cp1 icodeb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmp2 vctrl pgate sp2 vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xup2 sp2 upb cp2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xcp2 cp2 icodeb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xmp3 vctrl pgate sp3 vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
xup3 sp3 upb cp3 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
xcp3 cp3 icodeb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
xmp4 vctrl pgate sp4 vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8
xup4 sp4 upb cp4 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8
xcp4 cp4 icodeb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8
xmp5 vctrl pgate sp5 vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16
xup5 sp5 upb cp5 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16
xcp5 cp5 icodeb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16
xmp6 vctrl pgate sp6 vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=32
xup6 sp6 upb cp6 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=32
xcp6 cp6 icodeb5 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=32
xin0 icodeb0 icode0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xip0 icodeb0 icode0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xin1 icodeb1 icode1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xip1 icodeb1 icode1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xin2 icodeb2 icode2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xip2 icodeb2 icode2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xin3 icodeb3 icode3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xip3 icodeb3 icode3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xin4 icodeb4 icode4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xip4 icodeb4 icode4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xin5 icodeb5 icode5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xip5 icodeb5 icode5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* replica unit with its switches on; rep is held at the filtered vctrl
xrp rep pgate rps vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xrpu rps vss rpc vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xrpc rpc vss vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xrn rep ngate rns vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1
xrnd rns vdd rnc vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xrnc rnc vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* vctrl reaches the amplifier through a 0.2 us low-pass, so the replica loop cannot ring with the filter
xrf vctrl vsense vss rppd w=0.5e-6 l=194e-6 b=0 m=1 ; about 100 kOhm
xcf vsense vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF

* replica amplifier: NMOS and PMOS pairs summed at pgate, for vctrl from 0.3 to 0.9 V.
* Wide PMOS loads keep the NMOS pair out of triode at 0.9 V on a 1.14 V supply
xa1 aa rep atn vss sg13_lv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xa2 pgate vsense atn vss sg13_lv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xa3 aa aa vdd vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xa4 pgate aa vdd vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xa5 atn ngate vss vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1
xa6 ab rep atp vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xa7 pgate vsense atp vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xa8 ab ab vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xa9 pgate ab vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xa10 atp pbias vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xcg pgate vdd cap_cmim w=36.5u l=36.5u m=1 ; 2 pF sets the dominant pole of the replica loop
* rep is damped through a capacitor, not towards vctrl, so no DC current leaves the filter
xrl rep rl vss rppd w=0.5e-6 l=77e-6 b=0 m=1 ; 40 kOhm sets the replica gain near 2.5 at the crossover
xcl rl vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF puts the zero well below the crossover

* PMOS tail bias
xbp pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xbn pbias ngate vss vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1

* hold: sources off, vctrl to vmid
xhn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xhp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xpo pgate holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xvn vctrl hold vmid vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xvp vctrl holdb vmid vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
.ends
