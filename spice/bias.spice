* bias: bandgap-like current reference, mirrored currents and reference voltages
.subckt bias vdd vss ib_ring ib_mmd ib_div2 ib_dtc ib_cp ib_ldo vref vmid vcm

* core: each branch carries about VT ln(8) / R1 through its npn and VBE / R2 through its R2,
* about 26 uA with a flat temperature coefficient when R2 / R1 is near 10.
* The nb side R2 is 10 % lower, so below the working point nb sits clearly under na
* and the amplifier's own offset cannot hold the core at a low current.
xm1 na pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=1 ; long L, outputs see 0.4 to 0.9 V across
xm2 nb pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=1
* no self-heating in the core's npn: at 26 uA it is negligible, and with it the whole deck's
* operating point failed at slow on a NaN in the thermal node
xq1 na na vss vss npn13G2 Nx=1 selft=0
xq2 ne ne vss vss npn13G2 Nx=1 m=8 selft=0
xr1 nb ne vss rppd w=1.0e-6 l=20.1e-6 b=0 m=1 ; R1
xr2a na vss vss rppd w=0.5e-6 l=108e-6 b=0 m=1 ; R2
xr2b nb vss vss rppd w=0.5e-6 l=97.5e-6 b=0 m=1 ; 0.9 R2

* error amplifier, nb (+) against na (-), output on the PMOS gates
xe1 ea nb et vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xe2 pg na et vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xe3 ea ea vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; drops about vdd - pg, so the pair sees equal drains
xe4 pg ea vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xe5 et nt vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xe6 nt pg vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xe7 nt nt vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* start-up: pulls pg down until na rises
xs1 ns vss vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; about 0.1 uA
xs2 ns na vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xs3 pg ns vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* 50 uA outputs
xo0 ib_ring pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2
xo1 ib_mmd pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2
xo2 ib_div2 pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2
xo3 ib_dtc pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2
xo4 ib_cp pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2
xo5 ib_ldo pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2

* voltages, each a copy of the core current into rppd
xvr vref pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=1
xrr vref vss vss rppd w=0.5e-6 l=45.9e-6 b=0 m=1
xcr vref vss cap_cmim w=36.5u l=36.5u m=1
xvm vmid pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2 ; twice the current for a lower source resistance
xrm vmid vss vss rppd w=1.0e-6 l=45.9e-6 b=0 m=1
xcm vmid vss cap_cmim w=51.6u l=51.6u m=1
xvc vcm pg vdd vdd sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=1
xrc vcm vss vss rppd w=0.5e-6 l=65.1e-6 b=0 m=1
xcc vcm vss cap_cmim w=36.5u l=36.5u m=1
.ends
