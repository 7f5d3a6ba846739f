#!/usr/bin/env python3
"""settle: loop settling at word 24.37 with ring, mmd and div2 as models fitted at this corner."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import loop, ngspice


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/loop/settle"))
    folder.mkdir(parents=True, exist_ok=True)
    # Blocks named here run as bench models (benches/models/BLOCK_model.spice), for design runs only.
    behavioural = [name for name in os.environ.get("TILECLOCK_LOOP_MODELS", "").split(",") if name]

    fits = loop.measure_fits(folder)
    fitted = start = loop.cpu_seconds()
    result = loop.settle(folder, fits, behavioural)

    print(f"freq_error_ppm = {result['freq_error_ppm']:.4g}")
    print(f"phase_error_ps = {result['phase_error_ps']:.4g}")
    print(f"phase_mean_ps = {result['phase_mean_ps']:.4g}")
    print(f"phase_rms_ps = {result['phase_rms_ps']:.4g}")
    print(f"initial_phase_error_ps = {result['initial_phase_error_ps']:.4g}")
    print(f"core_blocks_as_models = {len(behavioural)}")
    print(f"band = {fits.band}")
    print(f"icode = {fits.icode}")
    print(f"vctrl_preset_v = {fits.vctrl:.5g}")
    print(f"time_points = {result['time_points']}")
    print(f"fits_cpu_s = {fitted:.4g}")
    print(f"run_cpu_s = {loop.cpu_seconds() - start:.4g}")
    print(f"cpu_s = {loop.cpu_seconds():.4g}")

    plot = os.environ.get("TILECLOCK_PLOT")
    if plot:
        from tileclock import plots

        plots.lock_transient(plot, result["time"], result["vctrl"], result["cycle_time"], result["phase_ps"],
                             title=f"settle at {os.environ.get('SIGNOFF_CORNER', 'typ')}, word {loop.WORD}, "
                                   f"{os.environ.get('TILECLOCK_RUN', 'uncommitted run')} (schematic)")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, loop.LoopError) as error:
        print(f"settle failed: {error}", file=sys.stderr)
        sys.exit(1)
