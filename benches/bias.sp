bias start-up from a vdd ramp, with each current sunk by a receiving diode
vdd vdd 0 pwl(0 0 2u {vdd})
xbias vdd 0 r1 r2 r3 r4 r5 r6 vref vmid vcm bias

* ammeters and the receiving diodes
va1 r1 d1 0
va2 r2 d2 0
va3 r3 d3 0
va4 r4 d4 0
va5 r5 d5 0
va6 r6 d6 0
xd1 d1 d1 0 0 sg13_lv_nmos w=1.5u l=4u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=8
xd2 d2 d2 0 0 sg13_lv_nmos w=1.5u l=4u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=8
xd3 d3 d3 0 0 sg13_lv_nmos w=1.5u l=4u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=8
xd4 d4 d4 0 0 sg13_lv_nmos w=1.5u l=4u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=8
xd5 d5 d5 0 0 sg13_lv_nmos w=1.5u l=4u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=8
xd6 d6 d6 0 0 sg13_lv_nmos w=1.5u l=4u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=8

* vmid holds the loop filter through the charge-pump hold switch
xhold vmid vdd lf 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xlpf lf 0 lpf
* vcm feeds AC-coupled inputs through rppd only
xrcm vcm cmin 0 rppd w=0.5e-6 l=20e-6 b=0 m=1
ccm cmin 0 50f

.control
tran 2n 8u
let i1 = i(va1)
let i2 = i(va2)
let i3 = i(va3)
let i4 = i(va4)
let i5 = i(va5)
let i6 = i(va6)
meas tran ia1 find i1 at=8u
meas tran ia2 find i2 at=8u
meas tran ia3 find i3 at=8u
meas tran ia4 find i4 at=8u
meas tran ia5 find i5 at=8u
meas tran ia6 find i6 at=8u
meas tran vref_v find v(vref) at=8u
meas tran vmid_v find v(vmid) at=8u
meas tran vcm_v find v(vcm) at=8u
meas tran idd_a find i(vdd) at=8u
meas tran vhold find v(lf) at=8u
let imin = min(ia1, min(ia2, min(ia3, min(ia4, min(ia5, ia6)))))
let imax = max(ia1, max(ia2, max(ia3, max(ia4, max(ia5, ia6)))))
let ib_ua_min = imin * 1e6
let ib_ua_max = imax * 1e6
let vref = vref_v
let vmid = vmid_v
let vcm = vcm_v
let idd_bias_ua = -idd_a * 1e6
let vctrl_hold = vhold
print ib_ua_min ib_ua_max vref vmid vcm idd_bias_ua vctrl_hold
.endc
.end
