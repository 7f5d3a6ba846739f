* div2_model: divide-by-two of the ring model with CML outputs
.subckt div2_model vdd vss ck vcm ibias outp outn

ahalf ck half halve
.model halve d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={div2_delay} fall_delay={div2_delay})
* Both outputs pass one gate of equal delay. With an inverter on one side alone, outn
* switched 1 ps after outp, and every pair of ramps cost the transient two sets of breakpoints.
ainv half halfn inv
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
abuf half halfp buf
.model buf d_buffer(rise_delay=1e-12 fall_delay=1e-12)

aout [halfp halfn] [outpi outni] cml
.model cml dac_bridge(out_low={vdd - div2_swing} out_high={vdd} out_undef={vdd - div2_swing/2}
+ t_rise={div2_edge} t_fall={div2_edge})
routp outpi outp 200
routn outni outn 200

cvcm vcm vss 50f
rbias ibias vss 12k
.ends div2_model
