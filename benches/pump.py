#!/usr/bin/env python3
"""pfd, cp and lpf: pump current, UP/DN mismatch and static phase offset against vctrl."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import pump
from tileclock.ngspice import run, values

PERIOD = 10e-9
EDGE = 100e-12
DELAYS = (-500e-12, 0.0, 500e-12)
CODES = (0, 15, 63)
VCTRL = (0.3, 0.6, 0.9)


def edges(delay):
    """fb: two settling cycles in step with ref, then one at DELAY."""
    points = ["0 0"]
    for cycle in range(3):
        start = 1e-9 + cycle * PERIOD + (delay if cycle == 2 else 0.0)
        for time, level in ((start, 0), (start + EDGE, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + EDGE, 0)):
            points.append(f"{time:.6e} {{{level}*vdd}}")
    return " ".join(points)


def deck(code, vctrl, delay):
    bits = "\n".join(f"vcode{k} icode{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(6))
    return f"""
vddp vddp 0 {{vdd}}
vddc vddc 0 {{vdd}}
ibias 0 ibias 50u
vctrl vctrl 0 {vctrl}
vmid vmid 0 0.6
vhold hold 0 0
{bits}

* ref and fb with 100 ps edges through 100 Ohm
vref refs 0 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
vfb fbs 0 pwl({edges(delay)})
rref refs ref 100
rfb fbs fb 100

xpfd vddp 0 ref fb up upb dn dnb pfd
xcp vddc 0 up upb dn dnb icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl cp
xlpf vctrl 0 lpf

.control
tran 10p 29.5n
meas tran charge integ i(vctrl) from=19.5n to=29.5n
meas tran qpfd integ i(vddp) from=9.5n to=19.5n
meas tran qcp integ i(vddc) from=9.5n to=19.5n
let idd_pfd = -qpfd / 10n
let idd_cp = -qcp / 10n
print charge idd_pfd idd_cp
.endc
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/pump/bench_pump"))
    results = {}
    supply = {}
    for code in CODES:
        for vctrl in VCTRL:
            charges = []
            for delay in DELAYS:
                name = f"pump_c{code}_v{round(vctrl * 10)}_d{round(delay * 1e12)}"
                found = values(run(deck(code, vctrl, delay), folder, name), ["charge", "idd_pfd", "idd_cp"])
                charges.append(found["charge"])
                if delay == 0:
                    supply[code, vctrl] = (found["idd_pfd"], found["idd_cp"])
            up, down = pump.pump_currents(DELAYS, charges)
            spo = pump.zero_crossing(DELAYS, charges, extrapolate=True)
            results[code, vctrl] = (up, down, spo)

    for code in CODES:
        up, down, _ = results[code, 0.6]
        print(f"icp_ua_{code} = {0.5 * (up + down) * 1e6:.3f}")
    for code in CODES:
        for vctrl in VCTRL:
            up, down, spo = results[code, vctrl]
            tag = f"{code}_v{round(vctrl * 10):02d}"
            print(f"iup_ua_{tag} = {up * 1e6:.3f}")
            print(f"idn_ua_{tag} = {down * 1e6:.3f}")
            print(f"spo_ps_{tag} = {spo * 1e12:.3f}")
    nominal = [results[15, vctrl] for vctrl in VCTRL]
    print(f"icp_mismatch_pct = {pump.worst([pump.mismatch_pct(up, down) for up, down, _ in nominal]):.3f}")
    print(f"spo_ps = {pump.worst([spo for _, _, spo in nominal]) * 1e12:.3f}")
    means = [0.5 * (up + down) for up, down, _ in nominal]
    print(f"icp_window_pct = {100 * (max(means) - min(means)) / means[1]:.3f}")
    print(f"idd_pfd_ua = {supply[15, 0.6][0] * 1e6:.3f}")
    print(f"idd_cp_ua = {supply[15, 0.6][1] * 1e6:.3f}")


if __name__ == "__main__":
    main()
