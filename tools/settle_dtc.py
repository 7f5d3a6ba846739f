#!/usr/bin/env python3
"""Delay of the dtc in each cycle of a settle record against the grid the logic was given."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import fracpath, loop, measure, ngspice  # noqa: E402

# fracpath.run entry of the deck's first div edge, after the warm start's four div cycles
FIRST_ENTRY = 3


class RecordError(ValueError):
    """A settle run that cannot be read cycle by cycle."""


def presets(deck):
    """Word, grid and dither that the deck gives the fractional path, from its d_cosim plusargs."""
    found = dict(re.findall(r'"\+(\w+)=([-0-9.]+)"', deck))
    needed = ["nint", "frac", "invw", "dither"] + [f"grid{index}" for index in range(9)]
    missing = [name for name in needed if name not in found]
    if missing:
        raise RecordError(f"the deck gives no {', '.join(missing)} to the fractional path")
    grid = fracpath.check_grid(np.array([int(found[f"grid{index}"]) for index in range(9)]))
    return int(found["nint"]), int(found["frac"]), int(found["invw"]), grid, found["dither"] != "0"


def cycles(table, deck, vdd):
    """Code, expected and measured dtc delay (s) and fb minus ref (s) of every div edge of the record."""
    n_int, frac, inv_w, grid, dither = presets(deck)
    time, level = table["time"], vdd / 2
    div_rise = measure.edges(time, table["div"], level)
    fb_rise = measure.edges(time, table["fb"], level)
    ref_rise = measure.edges(time, table["ref_pfd"], level)
    if div_rise.size < 4 or ref_rise.size < 2:
        raise RecordError(f"{div_rise.size} div and {ref_rise.size} ref edges, too few for a cycle table")

    count = div_rise.size
    train = fracpath.run(n_int, frac, inv_w, grid, FIRST_ENTRY + count, dither=dither)
    moduli = loop.moduli_at(time, table, div_rise, level)[:-1]
    expected_moduli = train["modulus"][FIRST_ENTRY:FIRST_ENTRY + count - 1]
    if not np.array_equal(moduli, expected_moduli):
        first = int(np.flatnonzero(moduli != expected_moduli)[0])
        raise RecordError(f"modulus {moduli[first]} at div edge {first} of the record, the logic's train has "
                          f"{expected_moduli[first]}, so the codes cannot be aligned")

    code = train["code"][FIRST_ENTRY:FIRST_ENTRY + count]
    delay = measure.delays_after(div_rise, fb_rise, loop.REF_PERIOD / 2)
    fb = div_rise + delay
    nearest = ref_rise[np.argmin(np.abs(fb[:, None] - ref_rise[None, :]), axis=1)]
    if np.any(np.abs(fb - nearest) >= loop.REF_PERIOD / 2):
        raise RecordError("an fb edge has no ref edge within half a reference period")
    expected = fracpath.delay(code, grid) * loop.REF_PERIOD
    return {"code": code, "expected": expected, "delay": delay, "phase": fb - nearest,
            "lsb": (fracpath.delay(255, grid) - fracpath.delay(0, grid)) * loop.REF_PERIOD / 255}


def figures(table, last=20):
    """Gain error and rest of the dtc in the loop against its grid, and what each leaves of the phase
    error's rms, over the last LAST cycles; in ps and %."""
    if table["code"].size < last:
        raise RecordError(f"{table['code'].size} cycles, {last} needed")
    code = table["code"][-last:].astype(float)
    error = (table["delay"] - table["expected"])[-last:] * 1e12
    phase = table["phase"][-last:] * 1e12
    line = measure.line_against_code(code, error)

    # what the rest of the loop adds, as a drift and about it
    cycle = np.arange(last, dtype=float)
    drift, start = np.polyfit(cycle, phase - error, 1)
    return {
        "dtc_gain_error_pct": line["slope"] / (table["lsb"] * 1e12) * 100,
        "dtc_offset_ps": line["offset"],
        "dtc_rest_ps": line["residual_rms"],
        "dtc_error_rms_ps": float(np.std(error)),
        "phase_rms_ps": float(np.std(phase)),
        "phase_rms_without_gain_error_ps": float(np.std(phase - line["slope"] * code)),
        "phase_rms_without_dtc_error_ps": float(np.std(phase - error)),
        "phase_drift_ps_per_cycle": float(drift),
        "phase_rms_without_dtc_error_or_drift_ps": float(np.std(phase - error - drift * cycle)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of a settle run (settle.sp and settle.txt)")
    parser.add_argument("--vdd", type=float, default=2 * loop.half_vdd(), help="supply of the run's corner")
    parser.add_argument("--last", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        deck = (args.folder / "settle.sp").read_text()
        record = ngspice.read_wrdata(args.folder / "settle.txt", loop.RECORD)
        found = figures(cycles(record, deck, args.vdd), args.last)
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"settle_dtc failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
