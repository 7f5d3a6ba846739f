#!/usr/bin/env python3
"""Pump design bench: the cp's DC currents held in each state, and the charge of each side alone."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tileclock import loop, pumpbench  # noqa: E402
from tileclock.ngspice import SimulationError  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/pump/design"))
    try:
        held = pumpbench.currents(folder)
        _, _, widths, _ = pumpbench.offset(folder, pumpbench.MIDDLE)
        charge_up = pumpbench.one_sided(folder, "up")
        charge_dn = -pumpbench.one_sided(folder, "dn")
        figures = pumpbench.current_figures(held)
        figures.update(pumpbench.charge_figures(held, charge_up, charge_dn, widths))
    except (SimulationError, ValueError) as error:
        print(f"pump design bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {loop.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
