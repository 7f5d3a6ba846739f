* refbuf_model: reference fan-out of kit buffers
.subckt refbuf_model vdd vss ref ref_pfd ref_smp ref_logic
xin refi ref vdd vss sg13g2_buf_2
xpfd ref_pfd refi vdd vss sg13g2_buf_2
xsmp ref_smp refi vdd vss sg13g2_buf_2
xlogic ref_logic refi vdd vss sg13g2_buf_2
.ends refbuf_model
