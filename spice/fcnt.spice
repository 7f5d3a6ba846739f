* fcnt: ten-bit ripple counter of in while gate is high
* Written by spice/generate/gen_fcnt.py: change the generator, then run it.
.subckt fcnt vdd vss in gate q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
* input buffer
xib1n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; one light load on div4
xib1p inb in vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
xib2n ini inb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; drives the gate flip-flop
xib2p ini inb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 1.5x the n device for even edges

* gate taken in on the falling edge of in, so it opens and closes while in is low
xfgtmn gate ini fg_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xfgtmp gate inb fg_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xfggmna fg_mb fg_m fggm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xfggmnb fggm_x vdd vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xfggmpa fg_mb fg_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xfggmpb fg_mb vdd vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xfgfmn1 fg_m inb fgfm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xfgfmn2 fgfm_n fg_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xfgfmp1 fg_m ini fgfm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xfgfmp2 fgfm_p fg_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xfgtsn fg_mb inb fg_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xfgtsp fg_mb ini fg_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xfggsna gs fg_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xfggsnb gs vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xfggspa gs fg_s fggs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xfggspb fggs_x vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xfgfsn1 fg_s ini fgfs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xfgfsn2 fgfs_n gs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xfgfsp1 fg_s inb fgfs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xfgfsp2 fgfs_p gs vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xgsin gsb gs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xgsip gsb gs vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
xgrna rstb gate gr_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xgrnb gr_x gsb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xgrpa rstb gate vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xgrpb rstb gsb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xgrin rst rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives the clear of ten stages
xgrip rst rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 1.5x the n device for even edges
xgcna c0 inb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; logic size
xgcnb c0 gsb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; logic size
xgcpa c0 inb gc_x vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  ; series pair, twice an inverter
xgcpb gc_x gsb vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  ; series pair
xgcin c0b c0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; complement clock of bit 0
xgcip c0b c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 1.5x the n device for even edges

* bit 0
xb0tmn qb0 c0b b0_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb0tmp qb0 c0 b0_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb0gmna b0_mb b0_m b0gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xb0gmnb b0gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xb0gmpa b0_mb b0_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb0gmpb b0_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb0fmn1 b0_m c0 b0fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb0fmn2 b0fm_n b0_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb0fmp1 b0_m c0b b0fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb0fmp2 b0fm_p b0_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb0tsn b0_mb c0 b0_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb0tsp b0_mb c0b b0_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb0gsna q0 b0_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb0gsnb q0 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb0gspa q0 b0_s b0gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xb0gspb b0gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xb0fsn1 b0_s c0b b0fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb0fsn2 b0fs_n q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb0fsp1 b0_s c0 b0fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb0fsp2 b0fs_p q0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb0in qb0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement for the next clock and the toggle
xb0ip qb0 q0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
* wire
cw_q0 q0 vss 3f

* bit 1
xb1tmn qb1 q0 b1_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb1tmp qb1 qb0 b1_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb1gmna b1_mb b1_m b1gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xb1gmnb b1gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xb1gmpa b1_mb b1_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb1gmpb b1_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb1fmn1 b1_m qb0 b1fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb1fmn2 b1fm_n b1_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb1fmp1 b1_m q0 b1fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb1fmp2 b1fm_p b1_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb1tsn b1_mb qb0 b1_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb1tsp b1_mb q0 b1_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb1gsna q1 b1_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb1gsnb q1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb1gspa q1 b1_s b1gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xb1gspb b1gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xb1fsn1 b1_s q0 b1fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb1fsn2 b1fs_n q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb1fsp1 b1_s qb0 b1fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb1fsp2 b1fs_p q1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb1in qb1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement for the next clock and the toggle
xb1ip qb1 q1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
* wire
cw_q1 q1 vss 3f

* bit 2
xb2tmn qb2 q1 b2_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb2tmp qb2 qb1 b2_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb2gmna b2_mb b2_m b2gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xb2gmnb b2gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xb2gmpa b2_mb b2_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb2gmpb b2_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb2fmn1 b2_m qb1 b2fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb2fmn2 b2fm_n b2_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb2fmp1 b2_m q1 b2fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb2fmp2 b2fm_p b2_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb2tsn b2_mb qb1 b2_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb2tsp b2_mb q1 b2_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb2gsna q2 b2_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb2gsnb q2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb2gspa q2 b2_s b2gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xb2gspb b2gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xb2fsn1 b2_s q1 b2fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb2fsn2 b2fs_n q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb2fsp1 b2_s qb1 b2fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb2fsp2 b2fs_p q2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb2in qb2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement for the next clock and the toggle
xb2ip qb2 q2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
* wire
cw_q2 q2 vss 3f

* bit 3
xb3tmn qb3 q2 b3_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb3tmp qb3 qb2 b3_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb3gmna b3_mb b3_m b3gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xb3gmnb b3gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xb3gmpa b3_mb b3_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb3gmpb b3_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb3fmn1 b3_m qb2 b3fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb3fmn2 b3fm_n b3_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb3fmp1 b3_m q2 b3fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb3fmp2 b3fm_p b3_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb3tsn b3_mb qb2 b3_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb3tsp b3_mb q2 b3_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb3gsna q3 b3_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb3gsnb q3 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb3gspa q3 b3_s b3gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xb3gspb b3gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xb3fsn1 b3_s q2 b3fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb3fsn2 b3fs_n q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb3fsp1 b3_s qb2 b3fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb3fsp2 b3fs_p q3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb3in qb3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement for the next clock and the toggle
xb3ip qb3 q3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
* wire
cw_q3 q3 vss 3f

* bit 4
xb4tmn qb4 q3 b4_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb4tmp qb4 qb3 b4_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb4gmna b4_mb b4_m b4gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xb4gmnb b4gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xb4gmpa b4_mb b4_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb4gmpb b4_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb4fmn1 b4_m qb3 b4fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb4fmn2 b4fm_n b4_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb4fmp1 b4_m q3 b4fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb4fmp2 b4fm_p b4_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb4tsn b4_mb qb3 b4_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb4tsp b4_mb q3 b4_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb4gsna q4 b4_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb4gsnb q4 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb4gspa q4 b4_s b4gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xb4gspb b4gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xb4fsn1 b4_s q3 b4fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb4fsn2 b4fs_n q4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb4fsp1 b4_s qb3 b4fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb4fsp2 b4fs_p q4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb4in qb4 q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement for the next clock and the toggle
xb4ip qb4 q4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
* wire
cw_q4 q4 vss 3f

* bit 5
xb5tmn qb5 q4 b5_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb5tmp qb5 qb4 b5_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb5gmna b5_mb b5_m b5gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xb5gmnb b5gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xb5gmpa b5_mb b5_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb5gmpb b5_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb5fmn1 b5_m qb4 b5fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb5fmn2 b5fm_n b5_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb5fmp1 b5_m q4 b5fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb5fmp2 b5fm_p b5_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb5tsn b5_mb qb4 b5_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb5tsp b5_mb q4 b5_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb5gsna q5 b5_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb5gsnb q5 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb5gspa q5 b5_s b5gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xb5gspb b5gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xb5fsn1 b5_s q4 b5fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb5fsn2 b5fs_n q5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb5fsp1 b5_s qb4 b5fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb5fsp2 b5fs_p q5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb5in qb5 q5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement for the next clock and the toggle
xb5ip qb5 q5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
* wire
cw_q5 q5 vss 3f

* bit 6
xb6tmn qb6 q5 b6_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb6tmp qb6 qb5 b6_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb6gmna b6_mb b6_m b6gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xb6gmnb b6gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xb6gmpa b6_mb b6_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb6gmpb b6_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb6fmn1 b6_m qb5 b6fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb6fmn2 b6fm_n b6_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb6fmp1 b6_m q5 b6fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb6fmp2 b6fm_p b6_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb6tsn b6_mb qb5 b6_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb6tsp b6_mb q5 b6_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb6gsna q6 b6_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb6gsnb q6 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb6gspa q6 b6_s b6gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xb6gspb b6gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xb6fsn1 b6_s q5 b6fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb6fsn2 b6fs_n q6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb6fsp1 b6_s qb5 b6fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb6fsp2 b6fs_p q6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb6in qb6 q6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement for the next clock and the toggle
xb6ip qb6 q6 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
* wire
cw_q6 q6 vss 3f

* bit 7
xb7tmn qb7 q6 b7_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb7tmp qb7 qb6 b7_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb7gmna b7_mb b7_m b7gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xb7gmnb b7gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xb7gmpa b7_mb b7_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb7gmpb b7_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb7fmn1 b7_m qb6 b7fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb7fmn2 b7fm_n b7_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb7fmp1 b7_m q6 b7fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb7fmp2 b7fm_p b7_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb7tsn b7_mb qb6 b7_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb7tsp b7_mb q6 b7_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb7gsna q7 b7_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb7gsnb q7 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb7gspa q7 b7_s b7gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xb7gspb b7gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xb7fsn1 b7_s q6 b7fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb7fsn2 b7fs_n q7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb7fsp1 b7_s qb6 b7fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb7fsp2 b7fs_p q7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb7in qb7 q7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement for the next clock and the toggle
xb7ip qb7 q7 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
* wire
cw_q7 q7 vss 3f

* bit 8
xb8tmn qb8 q7 b8_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb8tmp qb8 qb7 b8_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb8gmna b8_mb b8_m b8gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xb8gmnb b8gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xb8gmpa b8_mb b8_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb8gmpb b8_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb8fmn1 b8_m qb7 b8fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb8fmn2 b8fm_n b8_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb8fmp1 b8_m q7 b8fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb8fmp2 b8fm_p b8_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb8tsn b8_mb qb7 b8_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb8tsp b8_mb q7 b8_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb8gsna q8 b8_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb8gsnb q8 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb8gspa q8 b8_s b8gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xb8gspb b8gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xb8fsn1 b8_s q7 b8fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb8fsn2 b8fs_n q8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb8fsp1 b8_s qb7 b8fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb8fsp2 b8fs_p q8 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb8in qb8 q8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement for the next clock and the toggle
xb8ip qb8 q8 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
* wire
cw_q8 q8 vss 3f

* bit 9
xb9tmn qb9 q8 b9_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb9tmp qb9 qb8 b9_m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb9gmna b9_mb b9_m b9gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xb9gmnb b9gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xb9gmpa b9_mb b9_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb9gmpb b9_mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xb9fmn1 b9_m qb8 b9fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb9fmn2 b9fm_n b9_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb9fmp1 b9_m q8 b9fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb9fmp2 b9fm_p b9_mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb9tsn b9_mb qb8 b9_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xb9tsp b9_mb q8 b9_s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xb9gsna q9 b9_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb9gsnb q9 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xb9gspa q9 b9_s b9gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xb9gspb b9gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xb9fsn1 b9_s q8 b9fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xb9fsn2 b9fs_n q9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xb9fsp1 b9_s qb8 b9fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb9fsp2 b9fs_p q9 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xb9in qb9 q9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; complement for the next clock and the toggle
xb9ip qb9 q9 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
* wire
cw_q9 q9 vss 3f
.ends fcnt
