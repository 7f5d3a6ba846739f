* pfd: tri-state phase-frequency detector
.subckt pfd vdd vss ref fb up upb dn dnb

* state flip-flops
xfu qu qub ref vdd rstb vdd vss sg13g2_dfrbp_1
xfd qd qdb fb vdd rstb vdd vss sg13g2_dfrbp_1

* reset after both are set; two inverters of delay close the dead zone
xra rst0 qu qd vdd vss sg13g2_nand2_1
xrb rst1 rst0 vdd vss sg13g2_inv_1
xrc rstb rst1 vdd vss sg13g2_inv_1

* outputs: Q is one inverter behind Q_N, so Q_N goes through a pass gate to line up
xup up qu vdd vss sg13g2_buf_2
xtun qub vdd upb0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xtup qub vss upb0 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xupb upb upb0 vdd vss sg13g2_buf_2
xdn dn qd vdd vss sg13g2_buf_2
xtdn qdb vdd dnb0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xtdp qdb vss dnb0 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xdnb dnb dnb0 vdd vss sg13g2_buf_2
.ends
