* pfd: tri-state phase-frequency detector with a short reset, a turn-off trim of UP and a wide flag
.subckt pfd vdd vss ref fb bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 up upb dn dnb wide

* state cells
xffu vdd vss ref rstu su pfd_cell
xffd vdd vss fb rstd sd pfd_cell

* reset: c falls once both sides are up and rises once both are down
xrc vdd vss su sd c pfd_celem

* each side's reset, its rise slowed by that side's trim units: UP's above code 128, DN's below
xru vdd vss c rstu lu0 lu1 lu2 lu3 lu4 lu5 lu6 lu7 vss pfd_trim
xrd vdd vss c rstd ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 pfd_trim

* UP's lines, high for a unit on: bal6 to bal0 when bal7 is high
xu0 lu0 bal7 bal0 vdd vss sg13g2_and2_1
xu1 lu1 bal7 bal1 vdd vss sg13g2_and2_1
xu2 lu2 bal7 bal2 vdd vss sg13g2_and2_1
xu3 lu3 bal7 bal3 vdd vss sg13g2_and2_1
xu4 lu4 bal7 bal4 vdd vss sg13g2_and2_1
xu56 u56 bal6 bal5 vdd vss sg13g2_or2_1
xu5 lu5 bal7 u56 vdd vss sg13g2_and2_1
xu6 lu6 bal7 bal6 vdd vss sg13g2_and2_1
xu7 lu7 bal7 bal6 bal5 vdd vss sg13g2_and3_1

* DN's lines: the complement of bal6 to bal0 and one unit more when bal7 is low
xd0 ld0 bal7 bal0 vdd vss sg13g2_nor2_1
xd1 ld1 bal7 bal1 vdd vss sg13g2_nor2_1
xd2 ld2 bal7 bal2 vdd vss sg13g2_nor2_1
xd3 ld3 bal7 bal3 vdd vss sg13g2_nor2_1
xd4 ld4 bal7 bal4 vdd vss sg13g2_nor2_1
xd5 ld5 bal6 bal5 bal7 vdd vss sg13g2_a21oi_1
xd6 ld6 bal7 bal6 vdd vss sg13g2_nor2_1
xd7 ld7 bal7 bal6 bal5 vdd vss sg13g2_nor3_1
xd8 ld8 bal7 vdd vss sg13g2_inv_1

* outputs: up and dn pass two inverters, upb and dnb a pass gate and one inverter
xou su up upb vdd vss pfd_out
xod sd dn dnb vdd vss pfd_out

* wide: the later edge samples the earlier one delayed
xwu vdd vss su wu wud pfd_tap
xwd vdd vss sd wd wdd pfd_tap
xwa qa qab wd wud vdd vdd vss sg13g2_dfrbp_1
xwb qb qbb wu wdd vdd vdd vss sg13g2_dfrbp_1
xwo wide qa qb vdd vss sg13g2_or2_1
.ends pfd

* one side: true single-phase flip-flop with D at vdd, state s high from clk rising until rst
.subckt pfd_cell vdd vss clk rst s
xp1 a rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; precharge of x has the low half of clk
xp2 x clk a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xn1 x rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; x only has to fall below p3's threshold
xp3 sb x vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; the reset's last stage, against n2 while clk is high
xn2 sb clk b vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; the clock edge to s, a light load on ref and fb
xn3 b x vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* keepers: sb is otherwise left floating for up to a REF cycle
xk1 sb s vdd vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.06p as=0.06p pd=1.1u ps=1.1u m=1 ; weak, so clk overrides it
xk3 sb s vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.06p as=0.06p pd=1.1u ps=1.1u m=1
xip s sb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; s drives the outputs, the reset and the wide tap
xin s sb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
.ends pfd_cell

* Muller C-element: c falls when a and b are both high and rises when both are low
.subckt pfd_celem vdd vss a b c
xp1 p1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; release has a whole cycle
xp2 c b p1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xn2 c b n1 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; the set edge starts the reset
xn1 n1 a vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xip cb c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=1 ; keeper, weak against the stacks
xin cb c vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.06p as=0.06p pd=1.1u ps=1.1u m=1
xkp c cb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.06p as=0.06p pd=1.1u ps=1.1u m=1
xkn c cb vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.06p as=0.06p pd=1.1u ps=1.1u m=1
.ends pfd_celem

* reset of one side: rst rises as c falls, slowed by the units on. A unit is an NMOS switch
* and a PMOS capacitor, so the capacitor's channel charge goes to vdd and not into the line;
* each line has its own decoupling against the switches' gate charge.
.subckt pfd_trim vdd vss c rst l0 l1 l2 l3 l4 l5 l6 l7 l8
xdp rst c vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u m=1 ; sets the step with the unit
xdn rst c vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; the fall has a whole cycle
xs0 rst l0 u0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=1
xc0 vdd u0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=1 ; one step of bal with the driver above
xs1 rst l1 u1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=2
xc1 vdd u1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=2
xs2 rst l2 u2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=4
xc2 vdd u2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=4
xs3 rst l3 u3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=8
xc3 vdd u3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=8
xs4 rst l4 u4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=16
xc4 vdd u4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=16
xs5 rst l5 u5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=32
xc5 vdd u5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=32
xs6 rst l6 u6 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=32
xc6 vdd u6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=32
xs7 rst l7 u7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=32
xc7 vdd u7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=32
xs8 rst l8 u8 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=1
xc8 vdd u8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=1
xd0 l0 vss cap_cmim w=8u l=8u m=1 ; about 6 fF a unit, 96 fF at least
xd1 l1 vss cap_cmim w=8u l=8u m=1
xd2 l2 vss cap_cmim w=8u l=8u m=1
xd3 l3 vss cap_cmim w=8u l=8u m=1
xd4 l4 vss cap_cmim w=8u l=8u m=1
xd5 l5 vss cap_cmim w=11.3u l=11.3u m=1
xd6 l6 vss cap_cmim w=11.3u l=11.3u m=1
xd7 l7 vss cap_cmim w=11.3u l=11.3u m=1
xd8 l8 vss cap_cmim w=8u l=8u m=1
.ends pfd_trim

* output lines of one side
.subckt pfd_out s o ob vdd vss
xap sb s vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; half the output stage, as the pass gate
xan sb s vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1
xgn s vdd sd vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1 ; stands in for the inverter
xgp s vss sd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
xbp o sb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1 ; the cp's gate logic and 20 fF
xbn o sb vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
xcp ob sd vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
xcn ob sd vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
.ends pfd_out

* tap of one side for the wide flag: w follows s, wd lags w by two small inverters, which with
* the flip-flop's setup time make the flag's threshold
.subckt pfd_tap vdd vss s w wd
xap sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u m=1 ; light load on s
xan sb s vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=1
xbp w sb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; one flip-flop's clock and the other's data
xbn w sb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xcp wb w vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u m=1 ; small, for delay
xcn wb w vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=1
xdp wd wb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u m=1
xdn wd wb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u m=1
.ends pfd_tap
