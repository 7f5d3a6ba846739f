* sampler: StrongARM decision of in against ck, held in an SR latch
.subckt sampler vdd vss ck in ofs0 ofs1 ofs2 ofs3 sign

* clock path
xci ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xcn ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xdi clk ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xdn clk ckb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* input path
xai inb in vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
xan inb in vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
xbi inp inb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xbn inp inb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* ofs: MOS capacitors on inb, about 2 ps a unit. A low ofs bit lets the channel form
* while inb falls, so the input is later and the decision earlier. The ofs lines are
* decoupled here, 80 fF a unit, so the channel charge does not lift them through their drivers
xov0 ofs0 inb ofs0 vss sg13_lv_nmos w=3.7u l=0.13u ad=1.258p as=1.258p pd=8.08u ps=8.08u m=1
xov1 ofs1 inb ofs1 vss sg13_lv_nmos w=3.7u l=0.13u ad=1.258p as=1.258p pd=8.08u ps=8.08u m=2
xov2 ofs2 inb ofs2 vss sg13_lv_nmos w=3.7u l=0.13u ad=1.258p as=1.258p pd=8.08u ps=8.08u m=4
xov3 ofs3 inb ofs3 vss sg13_lv_nmos w=3.7u l=0.13u ad=1.258p as=1.258p pd=8.08u ps=8.08u m=8
xovf vss inb vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1 ; centres the offset at ofs 7.5
xod0 ofs0 vss cap_cmim w=7.3u l=7.3u m=1
xod1 ofs1 vss cap_cmim w=7.3u l=7.3u m=2
xod2 ofs2 vss cap_cmim w=7.3u l=7.3u m=4
xod3 ofs3 vss cap_cmim w=7.3u l=7.3u m=8

* StrongARM
xt tail clk vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xm1 x inp tail vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xm2 y inb tail vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xm3 outn outp x vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xm4 outp outn y vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xm5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xm6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xp1 outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xp2 outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xp3 x clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xp4 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* SR latch behind equal inverters. A NAND latch straight on outp and outn loads them
* unequally with its own state, which gave the decision a memory of a few ps
xsp setn outp vdd vss sg13g2_inv_1
xsn setp outn vdd vss sg13g2_inv_1
xl1 rose setn late vdd vss sg13g2_nor2_1
xl2 late setp rose vdd vss sg13g2_nor2_1
xo sign late vdd vss sg13g2_buf_1
.ends
