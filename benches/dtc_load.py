#!/usr/bin/env python3
"""dtc load check: delays at the grid codes with the real pfd and sampler on out, against the sweeps' stand-in load."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import dtcmeas, ngspice  # noqa: E402


# Both decks run the grid codes in the same order with the ideal bias and the sweeps' DIV pulse, so
# load_error_ps holds the load's effect alone. Without signoff's header the run is at the typical corner.

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/dtc_load"))
    codes = list(dtcmeas.GRID_CODES)

    try:
        stand_in, _ = dtcmeas.sweep(folder, "grid_trim0_stand_in", codes, trim=0)
        loaded = dtcmeas.grid(folder, trim=0, in_loop=False)
        error = dtcmeas.worst(loaded - stand_in)
    except (ngspice.SimulationError, dtcmeas.MeasurementError) as failure:
        print(f"dtc load check failed: {failure}", file=sys.stderr)
        return 1

    print("code delay_stand_in_ps delay_loaded_ps")
    for code, alone, real in zip(codes, stand_in, loaded):
        print(f"{code} {alone * 1e12:.3f} {real * 1e12:.3f}")
    print(f"load_error_ps = {error * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
