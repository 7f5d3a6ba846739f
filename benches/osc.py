#!/usr/bin/env python3
"""osc: every band of the ring at both ends and the middle of the control window, with its loads."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import loop, osc

folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/osc"))

frequencies = osc.measure(osc.window_points(), folder)
for name, value in osc.figures(frequencies).items():
    print(f"{name} = {value:.6g}")
print(f"fine_range_min_pct = {osc.fine_range_pct(frequencies):.6g}")
osc.write_bands(folder / "osc_bands.txt", frequencies)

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

print(f"cpu_s = {loop.cpu_seconds():.1f}")
