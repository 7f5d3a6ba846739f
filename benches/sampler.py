#!/usr/bin/env python3
"""sampler: decision instant against ofs, from sweeps of the in-to-ck delay."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import pump
from tileclock.ngspice import read_wrdata, run

PERIOD = 10e-9
EDGE = 100e-12
COARSE_STEP = 8e-12
COARSE_SPAN = 64e-12
FINE_STEP = 0.5e-12
FINE_SPAN = 6e-12


def deck(code, delays, data):
    """ck at 100 MHz; in rises DELAYS[k] after ck in cycle k and falls 3 ns later."""
    points = ["0 0"]
    for cycle, delay in enumerate(delays):
        start = 2e-9 + cycle * PERIOD + delay
        for time, level in ((start, 0), (start + EDGE, 1), (start + 3e-9, 1), (start + 3e-9 + EDGE, 0)):
            points.append(f"{time:.7e} {{{level}*vdd}}")
    bits = "\n".join(f"vofs{k} code{k} 0 {{{(code >> k) & 1}*vdd}}\nxofs{k} ofs{k} code{k} vdd 0 sg13g2_buf_1" for k in range(4))
    stop = 2e-9 + len(delays) * PERIOD
    return f"""
vdd vdd 0 {{vdd}}
{bits}

* ck and in with 100 ps edges through 100 Ohm
vck cks 0 pulse(0 {{vdd}} 2n 100p 100p 4.9n 10n)
vin ins 0 pwl({' '.join(points)})
rck cks ck 100
rin ins in 100

xdut vdd 0 ck in ofs0 ofs1 ofs2 ofs3 sign sampler
xload load sign vdd 0 sg13g2_buf_1
.nodeset v(xdut.rose)=0 v(xdut.late)=1

.control
tran 20p {stop:.4e}
wrdata {data} v(sign)
.endc
"""


def sweep(folder, code, delays, tag):
    """sign after each cycle, True where the sampler found in late."""
    data = folder / f"sampler_{code}_{tag}.dat"
    run(deck(code, delays, data.name), folder, f"sampler_{code}_{tag}")
    table = read_wrdata(data, ["sign"])
    ends = 2e-9 + (np.arange(delays.size) + 1) * PERIOD - 0.5e-9
    return np.interp(ends, table["time"], table["sign"]) > 0.5


def threshold(folder, code):
    """In-to-ck delay at which sign turns from low (in early) to high (in late): a coarse sweep, then a fine one."""
    centre = (2 * code - 15) * 1e-12
    for tag, span, step in (("coarse", COARSE_SPAN, COARSE_STEP), ("fine", FINE_SPAN, FINE_STEP)):
        # a quarter-step offset keeps every in edge off the ck edge, where coinciding
        # breakpoints stall the time step
        centre = step * np.round(centre / step)
        delays = centre + (np.arange(-span, span + step / 2, step) + step / 4)
        late = sweep(folder, code, delays, tag)
        if late[0] or not late[-1]:
            raise RuntimeError(f"ofs {code}: sign does not turn from low to high within {centre * 1e12:+.1f} +- {span * 1e12:.0f} ps")
        centre = pump.step_threshold(delays, late)
    return centre


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/pump/bench_sampler"))
    folder.mkdir(parents=True, exist_ok=True)
    found = {code: threshold(folder, code) for code in range(16)}
    steps = np.diff([found[code] for code in range(16)])
    print(f"ofs_step_ps = {(found[15] - found[0]) / 15 * 1e12:.3f}")
    print(f"ofs_step_min_ps = {steps.min() * 1e12:.3f}")
    print(f"ofs_step_max_ps = {steps.max() * 1e12:.3f}")
    print(f"ofs_range_ps = {(found[15] - found[0]) * 1e12:.3f}")
    print(f"sampler_offset_ps_7 = {found[7] * 1e12:.3f}")
    print(f"sampler_offset_ps_8 = {found[8] * 1e12:.3f}")
    print(f"sampler_offset_ps = {0.5 * (found[7] + found[8]) * 1e12:.3f}")


if __name__ == "__main__":
    main()
