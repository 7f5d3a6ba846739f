#!/usr/bin/env python3
"""tenref: the whole transistor deck started in lock at word 24.37, ten REF cycles with a 50 ps step."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import loop, ngspice


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/loop/tenref"))
    folder.mkdir(parents=True, exist_ok=True)

    fits = loop.measure_lock_fits(folder)
    start = loop.cpu_seconds()
    placed = loop.place_start(folder, fits, "tenref")
    body = loop.lock_deck(folder, fits, placed, loop.TENREF_CYCLES, "tenref", step=(loop.STEP_CYCLE, loop.STEP))
    table, log = loop.lock_record(folder, body, "tenref")
    result = loop.tenref_figures(table, 2 * loop.half_vdd())

    print(f"count_error = {result['count_error']}")
    print(f"sign_error = {result['sign_error']}")
    print(f"start_error_ppm = {result['start_error_ppm']:.4g}")
    print(f"placing_runs = {placed.runs}")
    print(f"vctrl_preset_v = {placed.vctrl:.5g}")
    print(f"divider_periods = {result['periods']}")
    for cycle, (pump, phase) in enumerate(zip(result["net_pump_ps"], result["phase_ps"])):
        print(f"net_pump_ps_{cycle} = {pump:.4g}")
        print(f"phase_error_ps_{cycle} = {phase:.4g}")
    print(f"band = {fits.band}")
    print(f"icode = {fits.icode}")
    print(f"time_points = {table['time'].size}")
    print(f"run_cpu_s = {loop.cpu_seconds() - start:.4g}")
    print(f"cpu_s = {loop.cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, loop.LoopError, ValueError) as error:
        print(f"tenref failed: {error}", file=sys.stderr)
        sys.exit(1)
