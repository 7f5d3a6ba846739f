* outbuf_model: loads of the output buffer, clk_out held low
.subckt outbuf_model vdd vss inp inn en clk_out
cinp inp vss 10f
cinn inn vss 10f
cen en vss 3f
rout clk_out vss 100
.ends outbuf_model
