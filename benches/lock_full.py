#!/usr/bin/env python3
"""lock-full: the whole transistor deck settling at word 24.37 from the presets of settle."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import loop, ngspice


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/lock_full"))
    folder.mkdir(parents=True, exist_ok=True)

    fits = loop.measure_lock_fits(folder)
    start = loop.cpu_seconds()
    placed = loop.place_start(folder, fits, "lock_full", enable=0)
    body = loop.lock_deck(folder, fits, placed, loop.SETTLE_CYCLES, "lock_full", phase=loop.PHASE_START, enable=0)
    table, _ = loop.lock_record(folder, body, "lock_full")
    result = loop.settle_figures(table, 2 * loop.half_vdd())

    print(f"freq_error_ppm = {result['freq_error_ppm']:.4g}")
    print(f"phase_error_ps = {result['phase_error_ps']:.4g}")
    print(f"start_error_ppm = {placed.error_ppm:.4g}")
    print(f"band = {fits.band}")
    print(f"icode = {fits.icode}")
    print(f"time_points = {table['time'].size}")
    print(f"run_cpu_s = {loop.cpu_seconds() - start:.4g}")
    print(f"cpu_s = {loop.cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, loop.LoopError, ValueError) as error:
        print(f"lock-full failed: {error}", file=sys.stderr)
        sys.exit(1)
