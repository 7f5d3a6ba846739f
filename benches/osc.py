#!/usr/bin/env python3
"""osc: every band of the ring at both ends and the middle of the control window, with its loads."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import osc

folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/osc"))
points = [(band, vctrl) for band in range(osc.BANDS) for vctrl in (osc.WINDOW[0], osc.MIDDLE, osc.WINDOW[1])]

start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
frequencies = osc.measure(points, folder)
for name, value in osc.figures(frequencies).items():
    print(f"{name} = {value:.6g}")

with open(folder / "osc_bands.txt", "w") as table:
    table.write("band  f_0.3V_GHz  f_0.6V_GHz  f_0.9V_GHz\n")
    for band in range(osc.BANDS):
        row = [frequencies[(band, vctrl)] / 1e9 for vctrl in (osc.WINDOW[0], osc.MIDDLE, osc.WINDOW[1])]
        table.write(f"{band:4d}  " + "  ".join(f"{f:10.5f}" for f in row) + "\n")

used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
print(f"ngspice CPU time: {used:.0f} s")
