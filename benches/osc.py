#!/usr/bin/env python3
"""osc: every band of the ring at both ends and the middle of the control window, with its loads."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import modelfit, osc

folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/osc"))
points = [(band, vctrl) for band in range(osc.BANDS) for vctrl in (osc.WINDOW[0], osc.MIDDLE, osc.WINDOW[1])]

start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
frequencies = osc.measure(points, folder)
for name, value in osc.figures(frequencies).items():
    print(f"{name} = {value:.6g}")
print(f"fine_range_min_pct = {osc.fine_range_pct(frequencies):.6g}")

with open(folder / "osc_bands.txt", "w") as table:
    table.write("band  f_0.3V_GHz  f_0.6V_GHz  f_0.9V_GHz\n")
    for band in range(osc.BANDS):
        row = [frequencies[(band, vctrl)] / 1e9 for vctrl in (osc.WINDOW[0], osc.MIDDLE, osc.WINDOW[1])]
        table.write(f"{band:4d}  " + "  ".join(f"{f:10.5f}" for f in row) + "\n")

# local gain about the middle on a few bands, timed after settling
local = modelfit.settled_frequencies([(band, vctrl) for band in osc.LOCAL_BANDS for vctrl in osc.LOCAL], folder,
                                     "osc_local")
with open(folder / "osc_local.txt", "w") as table:
    table.write("band  " + "  ".join(f"f_{vctrl:g}V_GHz" for vctrl in osc.LOCAL) + "\n")
    for band in osc.LOCAL_BANDS:
        table.write(f"{band:4d}  " + "  ".join(f"{local[(band, vctrl)] / 1e9:10.5f}" for vctrl in osc.LOCAL) + "\n")
window = osc.figures(frequencies)
for band in osc.LOCAL_BANDS:
    gain = osc.local_kvco_over_f(*(local[(band, vctrl)] for vctrl in osc.LOCAL))
    print(f"kvco_local_f_{band:02d} = {gain:.6g}")
    print(f"kvco_local_over_window_{band:02d} = {gain / window[f'kvco_f_{band:02d}']:.6g}")

# bands locked here, held at their vctrl at the other temperatures
own = float(os.environ.get("SIGNOFF_TEMP", 27))
locks = osc.hold_points(frequencies)
held = {}
for temp in sorted(set(osc.HOLD_TEMPS) | {own}):
    wanted = [(band, vctrl) for band, vctrl in locks]
    if temp != own:
        wanted += [(band, end) for band, _ in locks for end in osc.WINDOW]
    found = osc.measure_at(wanted, temp, folder, f"hold_{round(temp)}")
    held[temp] = {**{point: f for point, f in frequencies.items() if temp == own}, **found}
for name, value in osc.hold_figures(held, locks, sorted(held)).items():
    print(f"{name} = {value:.6g}")

with open(folder / "osc_hold.txt", "w") as table:
    table.write("band  vctrl_V  " + "  ".join(f"f_{temp:g}C_GHz" for temp in sorted(held)) + "\n")
    for band, vctrl in locks:
        row = [held[temp][(band, vctrl)] / 1e9 for temp in sorted(held)]
        table.write(f"{band:4d}  {vctrl:7.4f}  " + "  ".join(f"{f:10.5f}" for f in row) + "\n")

used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
print(f"ngspice CPU time: {used:.0f} s")
