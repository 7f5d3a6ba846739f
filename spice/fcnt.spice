* fcnt: ten-bit ripple counter of in while gate is high
* The cells below are used by .subckt fcnt at the end.

* CMOS gates
.subckt fcnt_inv vdd vss a y
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xp y a vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; 1.5x the n device for even edges
.ends fcnt_inv

.subckt fcnt_nand2 vdd vss a b y
xna y a x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xnb x b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xpa y a vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xpb y b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
.ends fcnt_nand2

* Rising-edge master-slave flip-flop, cleared by rst (rstb its complement). The master m
* follows d while c is low, and the slave node s holds the complement of q.
.subckt fcnt_dff vdd vss d c cb q rst rstb
xtmn d cb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xtmp d c m vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xgmna mb m gm_x vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair, wider than an inverter
xgmnb gm_x rstb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; series pair
xgmpa mb m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xgmpb mb rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; logic size
xfmn1 m c fm_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xfmn2 fm_n mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xfmp1 m cb fm_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xfmp2 fm_p mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xtsn mb c s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pass gate, outdrives the clocked feedback
xtsp mb cb s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; pass gate
xgsna q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xgsnb q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic size
xgspa q s gs_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice an inverter
xgspb gs_x rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair
xfsn1 s cb fs_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback, only holds the node
xfsn2 fs_n q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small feedback
xfsp1 s c fs_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
xfsp2 fs_p q vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  ; small feedback
.ends fcnt_dff

* counter stage: a flip-flop that toggles on each rising edge of c
.subckt fcnt_stage vdd vss c cb rst rstb q qb
xf vdd vss qb c cb q rst rstb fcnt_dff
xi vdd vss q qb fcnt_inv  ; complement for the next clock and the toggle
* wire
cw_q q vss 3f
.ends fcnt_stage

.subckt fcnt vdd vss in gate q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
* input buffer
xib1 vdd vss in inb fcnt_inv  ; one light load on div4
xib2n ini inb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; drives the two gate flip-flops
xib2p ini inb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 1.5x the n device for even edges

* gate taken in on the falling edge of in, so it opens and closes while in is low. A second
* flip-flop passes it on one cycle of in later, and the clear runs from the first to the
* second: one whole cycle of in, whatever the phase of gate, where a clear from the rise of
* gate itself would be a runt when gate rises just before a falling edge of in.
xfg1 vdd vss gate inb ini gs1 vss vdd fcnt_dff
xfg2 vdd vss gs1 inb ini gs2 vss vdd fcnt_dff
xgsi vdd vss gs2 gsb fcnt_inv
xgr vdd vss gs1 gsb rstb fcnt_nand2
xgrin rst rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives the clear of ten stages
xgrip rst rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 1.5x the n device for even edges

* clock of bit 0: in while the gate is open
xgcna c0 inb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; drives bit 0's clock
xgcnb c0 gsb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; as the other n device
xgcpa c0 inb gc_x vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  ; series pair, twice the n devices
xgcpb gc_x gsb vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  ; series pair
xgcin c0b c0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; complement clock of bit 0
xgcip c0b c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 1.5x the n device for even edges

* ripple counter, each bit clocked as the one before falls
xbit0 vdd vss c0 c0b rst rstb q0 qb0 fcnt_stage
xbit1 vdd vss qb0 q0 rst rstb q1 qb1 fcnt_stage
xbit2 vdd vss qb1 q1 rst rstb q2 qb2 fcnt_stage
xbit3 vdd vss qb2 q2 rst rstb q3 qb3 fcnt_stage
xbit4 vdd vss qb3 q3 rst rstb q4 qb4 fcnt_stage
xbit5 vdd vss qb4 q4 rst rstb q5 qb5 fcnt_stage
xbit6 vdd vss qb5 q5 rst rstb q6 qb6 fcnt_stage
xbit7 vdd vss qb6 q6 rst rstb q7 qb7 fcnt_stage
xbit8 vdd vss qb7 q7 rst rstb q8 qb8 fcnt_stage
xbit9 vdd vss qb8 q8 rst rstb q9 qb9 fcnt_stage
.ends fcnt
