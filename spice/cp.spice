* cp: charge pump switched at the drains, idle current steered into a dump held at the filtered vctrl
.subckt cp vdd vss up upb dn dnb icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl

* ibias sink, 50 uA = 8 units, behind a copy of the code switch
xmd ibias ibias sd vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=8 ; long L for matching and flicker
xmds sd vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8

* gate line, always biased
xmgs ibias vdd ngate vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xcn ngate vss cap_cmim w=51.6u l=51.6u m=1 ; 4 pF with the switch filters the mirror gates

* DN: mirrors always on, each behind its code switch, drains summed at dsum
xmn0 dsum ngate sn0 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1 ; drops match the ibias diode
xcn0 sn0 vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; 3 mV at 6.25 uA
xmn1 dsum ngate sn1 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1
xcn1 sn1 icode0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmn2 dsum ngate sn2 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=2
xcn2 sn2 icode1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xmn3 dsum ngate sn3 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=4
xcn3 sn3 icode2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4
xmn4 dsum ngate sn4 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=8
xcn4 sn4 icode3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8
xmn5 dsum ngate sn5 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=16
xcn5 sn5 icode4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16
xmn6 dsum ngate sn6 vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=32
xcn6 sn6 icode5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=32

* UP on the same code, gate set by the replica amplifier, drains summed at usum
xmp0 usum pgate sp0 vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; wide for its headroom at vctrl 0.9 on 1.14 V; no tail charge here
xcp0 sp0 vss vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; 3 mV at 6.25 uA
xmp1 usum pgate sp1 vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xcp1 sp1 icodeb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xmp2 usum pgate sp2 vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2
xcp2 sp2 icodeb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2
xmp3 usum pgate sp3 vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4
xcp3 sp3 icodeb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4
xmp4 usum pgate sp4 vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=8
xcp4 sp4 icodeb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=8
xmp5 usum pgate sp5 vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=16
xcp5 sp5 icodeb4 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=16
xmp6 usum pgate sp6 vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=32
xcp6 sp6 icodeb5 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=32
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

* steering: each sum goes to vctrl or to the dump, whose voltage follows vctrl, so the sums
* hardly move when the current changes path
xsno vctrl gno dsum vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; 16 units at a small drop, little gate charge
xsni dump gni dsum vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xspo vctrl gpo usum vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1 ; twice the NMOS for equal drops
xspi dump gpi usum vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1

* steering gates: a cross-coupled pair of equal gates each side, so both switches of a side are
* on for one gate delay at each change. Either side turns on from its true line and off from
* its complement, so a skew between the pfd's two lines moves UP and DN alike.
* UP, active low: gpo = not((up or gpi) and holdb), gpi = not(upb or gpo); hold leaves only the dump on
xuo vdd vss up gpi holdb gpo cp_oai
xui vdd vss upb gpo vdd gpi cp_oai

* DN the same, then one inverter each for the NMOS switches
xdo vdd vss dn hni holdb hno cp_oai
xdi vdd vss dnb hno vdd hni cp_oai
xdop gno hno vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; rises as fast as the gates' pairs
xdon gno hno vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xdip gni hni vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xdin gni hni vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* replica unit with its code and steering switches on; rep is held at the filtered vctrl
xrpc rpc vss vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xrp rps pgate rpc vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xrps rep vss rps vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; the steering switch at 16 units a switch
xrnc rnc vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xrn rns ngate rnc vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1
xrns rep vdd rns vss sg13_lv_nmos w=0.25u l=0.13u ad=0.085p as=0.085p pd=1.18u ps=1.18u m=1 ; likewise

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

* dump: follower of vsense, the replica amplifier's pairs with dump as the other input
xb1 ba vsense btn vss sg13_lv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1 ; the replica amplifier's pairs, for a small offset
xb2 dump dump btn vss sg13_lv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xb3 ba ba vdd vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xb4 dump ba vdd vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xb5 btn ngate vss vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=2 ; 12.5 uA covers the UP and DN mismatch at any code
xb6 bb vsense btp vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xb7 dump dump btp vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
xb8 bb bb vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xb9 dump bb vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xb10 btp pbias vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xcd dump vss cap_cmim w=25.8u l=25.8u m=1 ; 1 pF takes the switching kicks and is the follower's pole

* PMOS tail bias
xbp pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xbn pbias ngate vss vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1

* hold: switches to the dump, vctrl to vmid
xhn holdb hold vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xhp holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xch holdb vss cap_cmim w=11.3u l=11.3u m=1 ; 190 fF keeps the steering gates from lifting holdb
xvn vctrl hold vmid vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xvp vctrl holdb vmid vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
.ends

* y = not((a or b) and c), sized for one steering switch
.subckt cp_oai vdd vss a b c y
xna m a vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; a's rise turns its switch on
xnb m b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xnc y c m vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xpa y a p vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xpb p b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xpc y c vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
.ends cp_oai
