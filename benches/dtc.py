#!/usr/bin/env python3
"""dtc bench: delay of every code at both trim settings and the linearity figures, or the end codes alone."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import dtcmeas, ngspice  # noqa: E402
from tileclock.loop import cpu_seconds  # noqa: E402


# Every run takes ibias from the bias cell's ib_dtc and holds DIV high for the loop's 3.3 ns, as the dtc
# sits in the loop: the ramp current follows ib_dtc, which moves with the corner.
# The code sweeps load out with the clock input of the kit flip-flop behind the pfd's fb pin and 10 fF,
# which costs a small part of the real pfd and sampler (benches/dtc_load.py, make dtc-load, measures the
# difference at the grid codes). The end codes take the real pfd and sampler.
# grid_error_ps is the largest distance of a code's delay from the loop's eight-segment grid.
#
# Only a mismatch sample sweeps every code, because only dtc_dnl needs the steps. A plain run, which
# in this configuration is one of dtc_range's temperature ends, times codes 0 and 255 at both trims.

IN_LOOP = {"bias_cell": True, "high": dtcmeas.LOOP_HIGH}


def sweep_figures(folder):
    codes = list(range(2 ** dtcmeas.BITS))
    delay_long, current = dtcmeas.sweep(folder, "trim0", codes, trim=0, loose=True, **IN_LOOP)
    delay_short, _ = dtcmeas.sweep(folder, "trim1", codes, trim=1, loose=True, **IN_LOOP)
    long = dtcmeas.linearity(delay_long)
    short = dtcmeas.linearity(delay_short)
    grid_error = dtcmeas.worst(dtcmeas.grid_errors(delay_long), dtcmeas.grid_errors(delay_short))

    figures = {
        "full_scale_ps": long["full_scale"] * 1e12,
        "full_scale_trim_ps": short["full_scale"] * 1e12,
        "lsb_ps": long["lsb"] * 1e12,
        "lsb_trim_ps": short["lsb"] * 1e12,
        "dnl_lsb": dtcmeas.worst(long["dnl"], short["dnl"]),
        "inl_lsb": dtcmeas.worst(long["inl"], short["inl"]),
        "offset_ps": long["offset"] * 1e12,
        "offset_trim_ps": short["offset"] * 1e12,
        "longest_ps": delay_long[-1] * 1e12,
        "monotonic": int(long["monotonic"] and short["monotonic"]),
        "idd_ua": current * 1e6,
        "grid_error_ps": grid_error * 1e12,
    }
    return figures, codes, delay_long, delay_short


def end_figures(folder):
    long_ends = dtcmeas.ends(folder, "ends_trim0", trim=0, real=True, loose=True, **IN_LOOP)
    short_ends = dtcmeas.ends(folder, "ends_trim1", trim=1, real=True, loose=True, **IN_LOOP)
    long = dtcmeas.end_points(*long_ends)
    short = dtcmeas.end_points(*short_ends)

    figures = {
        "full_scale_ps": long["full_scale"] * 1e12,
        "full_scale_trim_ps": short["full_scale"] * 1e12,
        "lsb_ps": long["lsb"] * 1e12,
        "lsb_trim_ps": short["lsb"] * 1e12,
        "offset_ps": long["offset"] * 1e12,
        "offset_trim_ps": short["offset"] * 1e12,
        "longest_ps": long_ends[1] * 1e12,
    }
    return figures, [0, 2 ** dtcmeas.BITS - 1], long_ends, short_ends


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/dtc_bench"))

    try:
        measure = sweep_figures if dtcmeas.every_code(os.environ) else end_figures
        figures, codes, delay_long, delay_short = measure(folder)
    except (ngspice.SimulationError, dtcmeas.MeasurementError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # per-code delays for the record
    table = "code delay_trim0_ps delay_trim1_ps\n" + "".join(
        f"{code} {d0 * 1e12:.4f} {d1 * 1e12:.4f}\n" for code, d0, d1 in zip(codes, delay_long, delay_short))
    (folder / "delays.txt").write_text(table)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
