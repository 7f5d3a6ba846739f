* refbuf: delay and skew of the three reference outputs into their loads
vd vdd 0 {vdd}
vl vddl 0 {vdd}

* 100 MHz reference, 100 ps edges, 50 ohm source
vref src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rsrc src ref 50

xref vdd 0 ref ref_pfd ref_smp ref_logic refbuf

* loads: pfd flip-flop clock pin, sampler clock inverter, logic clock buffer
xpfd qpfd ref_pfd vddl vddl vddl 0 sg13g2_dfrbpq_1
xsmp ysmp ref_smp vddl 0 sg13g2_inv_2
xlog ylog ref_logic vddl 0 sg13g2_buf_1
* wire
clog ylog 0 20f

.control
set num_threads=1
option method=trap
tran 1p 32n 0 2p

meas tran tref_r when v(ref)={vdd/2} rise=3
meas tran tref_f when v(ref)={vdd/2} fall=3
meas tran tpfd_r when v(ref_pfd)={vdd/2} rise=3
meas tran tpfd_f when v(ref_pfd)={vdd/2} fall=3
meas tran tsmp_r when v(ref_smp)={vdd/2} rise=3
meas tran tsmp_f when v(ref_smp)={vdd/2} fall=3
meas tran tlog_r when v(ref_logic)={vdd/2} rise=3
meas tran tlog_f when v(ref_logic)={vdd/2} fall=3
meas tran iavg avg i(vd) from=12n to=32n

let delay_pfd_ps = (tpfd_r - tref_r) * 1e12
let delay_smp_ps = (tsmp_r - tref_r) * 1e12
let delay_logic_ps = (tlog_r - tref_r) * 1e12
let skew_smp_pfd_ps = delay_smp_ps - delay_pfd_ps
let fall_skew_smp_pfd_ps = ((tsmp_f - tref_f) - (tpfd_f - tref_f)) * 1e12
let idd_ua = -iavg * 1e6
print delay_pfd_ps delay_smp_ps delay_logic_ps skew_smp_pfd_ps fall_skew_smp_pfd_ps idd_ua
.endc
.end
