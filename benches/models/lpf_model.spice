* lpf_model: second-order loop filter of ideal parts
.subckt lpf_model vctrl vss
r1 vctrl nz 12k
c1 nz vss 26p
c2 vctrl vss 1.3p
.ends lpf_model
