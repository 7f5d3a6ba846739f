#!/usr/bin/env python3
"""pump bench: static phase offset of the cp with its pfd against vctrl."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import loop, pump, pumpbench  # noqa: E402
from tileclock.ngspice import SimulationError  # noqa: E402
from tileclock.pumpbench import DELAYS, MIDDLE, PULSE_LINES, VCTRL, offset, tag  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/pump/bench_pump"))
    try:
        volts = pumpbench.starts(folder, "pump", VCTRL)
        results = {vctrl: offset(folder, vctrl, volts[vctrl]) for vctrl in VCTRL}
    except (SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1

    offsets = [results[vctrl][0] for vctrl in VCTRL]
    print(f"offset_ps = {abs(pump.worst(offsets)) * 1e12:.3f}")
    for vctrl in VCTRL:
        spo, charges, _, _ = results[vctrl]
        print(f"spo_ps_{tag(vctrl)} = {spo * 1e12:.3f}")
        print(f"charge_fc_{tag(vctrl)} = {charges[list(DELAYS).index(0.0)] * 1e15:.3f}")

    # pfd timing at vctrl 0.6 V and zero delay, every output at half vdd
    _, _, widths, starts = results[MIDDLE]
    for line in PULSE_LINES:
        print(f"width_{line}_ps = {widths[line] * 1e12:.2f}")
    print(f"start_upb_minus_dn_ps = {(starts['upb'] - starts['dn']) * 1e12:.2f}")

    print(f"cpu_s = {loop.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
