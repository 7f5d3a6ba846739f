* cp_model: charge pump of (icode + 1) x 6.25 uA with hold to vmid
.subckt cp_model vdd vss up upb dn dnb icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl
.func on(x) {0.5 + 0.5*tanh((x - vdd/2)/0.03)}

bpump vss vctrl i = {6.25e-6}*(1 + on(v(icode0)) + 2*on(v(icode1)) + 4*on(v(icode2)) + 8*on(v(icode3))
+ + 16*on(v(icode4)) + 32*on(v(icode5))) * (on(v(up)) - on(v(dn))) * (1 - on(v(hold)))
bhold vctrl vmid i = on(v(hold))*(v(vctrl) - v(vmid))/1e3

rbias ibias vss 12k
cup up vss 3f
cupb upb vss 3f
cdn dn vss 3f
cdnb dnb vss 3f
.ends cp_model
