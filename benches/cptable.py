#!/usr/bin/env python3
"""cptable: the ring's band and local-gain tables at typical and one temperature, for rtl/gen_cptable.py.

    python3 benches/cptable.py TEMP FOLDER
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import loop, modelfit, ngspice, osc


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    temp = float(argv[0])
    folder = Path(argv[1]).resolve()
    for table in ("osc_bands.txt", "osc_local.txt"):
        (folder / table).unlink(missing_ok=True)

    # band runs exactly as in the osc bench, then the settled runs about the middle
    with osc.temperature(temp, folder, "cptable"):
        frequencies = osc.measure(osc.window_points(), folder)
        local = modelfit.settled_frequencies([(band, vctrl) for band in osc.LOCAL_BANDS for vctrl in osc.LOCAL],
                                             folder, "osc_local")
    osc.write_bands(folder / "osc_bands.txt", frequencies)
    osc.write_local(folder / "osc_local.txt", local)

    window = osc.figures(frequencies)
    for band in osc.LOCAL_BANDS:
        gain = osc.local_kvco_over_f(*(local[(band, vctrl)] for vctrl in osc.LOCAL))
        print(f"kvco_local_f_{band:02d} = {gain:.6g}")
        print(f"kvco_local_over_window_{band:02d} = {gain / window[f'kvco_f_{band:02d}']:.6g}")
    print(f"cpu_s = {loop.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ngspice.SimulationError, modelfit.FitError, ValueError) as error:
        print(f"cptable runs failed: {error}", file=sys.stderr)
        sys.exit(1)
