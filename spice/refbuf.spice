* refbuf: reference input buffer with three separate output stages
.subckt refbuf vdd vss ref ref_pfd ref_smp ref_logic

* input stage, drives the three output stages
xmpi refb ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=1
xmni refb ref vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u m=1
* wire
cwi refb vss 3f

* output stages
* ref_pfd and ref_smp have equal stages and equal wires, so their delays differ only by
* their loads. 3 um of NMOS keeps a 3 fF load difference near 2 ps.
xmpp ref_pfd refb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u m=1
xmnp ref_pfd refb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u m=1
xmps ref_smp refb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u m=1
xmns ref_smp refb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u m=1
xmpl ref_logic refb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=1
xmnl ref_logic refb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u m=1
* wire
cwp ref_pfd vss 5f
* wire
cws ref_smp vss 5f
* wire
cwl ref_logic vss 10f
.ends
