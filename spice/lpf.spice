* lpf: loop filter
.subckt lpf vctrl vss

* zero resistor, 12 kOhm: 46.4 squares of rppd plus its two heads
xr1 vctrl nz vss rppd w=1e-6 l=46.4e-6 b=0 m=1

* C1, 26 pF as four 6.5 pF plates (one cap_cmim is at most 8 pF)
xc1 nz vss cap_cmim w=65.8e-6 l=65.8e-6 m=4

* C2, 1.3 pF
xc2 vctrl vss cap_cmim w=29.4e-6 l=29.4e-6 m=1
.ends
