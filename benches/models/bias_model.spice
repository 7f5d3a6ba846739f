* bias_model: ideal currents and voltages of the bias cell
.subckt bias_model vdd vss ib_ring ib_mmd ib_div2 ib_dtc ib_cp ib_ldo vref vmid vcm
iring vdd ib_ring 50u
immd vdd ib_mmd 50u
idiv2 vdd ib_div2 50u
idtc vdd ib_dtc 50u
icp vdd ib_cp 50u
rldo ib_ldo vss 12k
eref vrefi vss vdd vss 0.5
rref vrefi vref 1k
emid vmidi vss vdd vss 0.5
rmid vmidi vmid 1k
ecm vcmi vss vdd vss 0.708
rcm vcmi vcm 1k
.ends bias_model
