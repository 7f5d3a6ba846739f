* fcnt_model: loads of the counter, count held at zero
.subckt fcnt_model vdd vss in gate q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
cin in vss 5f
cgate gate vss 3f
rq0 q0 vss 1k
rq1 q1 vss 1k
rq2 q2 vss 1k
rq3 q3 vss 1k
rq4 q4 vss 1k
rq5 q5 vss 1k
rq6 q6 vss 1k
rq7 q7 vss 1k
rq8 q8 vss 1k
rq9 q9 vss 1k
.ends fcnt_model
