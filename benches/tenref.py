#!/usr/bin/env python3
"""tenref: the whole transistor deck started in lock at word 24.37, ten REF cycles with a 50 ps step."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loopmodel import LoopModelError
from tileclock import loop, modelfit, ngspice, tenmodel


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/loop/tenref"))
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    mark = loop.cpu_seconds()

    def lap(name):
        nonlocal mark
        now = loop.cpu_seconds()
        cpu[name] = now - mark
        mark = now

    fits = loop.measure_lock_fits(folder)
    lap("fits")

    # the model's own blocks, ahead of the long runs so that a failure here costs little
    filt, _ = modelfit.measure_filter(folder / "lpf")
    mmd_delay = loop.mmd_latency(folder / "mmd")
    lap("model_fits")

    placed = loop.place_start(folder, fits, "tenref")
    lap("placing")
    pump = tenmodel.pump_at(folder / "pump", fits.icode, placed.vctrl)
    lap("pump")

    body = loop.lock_deck(folder, fits, placed, loop.TENREF_CYCLES, "tenref", step=(loop.STEP_CYCLE, loop.STEP))
    table, _ = loop.lock_record(folder, body, "tenref")
    lap("ten_cycles")

    vdd = 2 * loop.half_vdd()
    result = loop.tenref_figures(table, vdd)
    cycles = tenmodel.transistor_cycles(table, vdd)
    parameters = tenmodel.parameters(fits.ring, fits.icode, pump, filt, fits.dtc_delays, fits.refbuf_delay,
                                     mmd_delay, placed.vctrl)
    start_hz = fits.frequency * (1 + result["start_error_ppm"] * 1e-6)
    model = tenmodel.model_phases(parameters, fits.band, fits.icode, start_hz, cycles, loop.STEP_CYCLE, loop.STEP)
    model_error = tenmodel.model_error_pct(model, cycles.phase_ps, loop.STEP_CYCLE, loop.STEP * 1e12)
    lap("model")

    print(f"count_error = {result['count_error']}")
    print(f"sign_error = {result['sign_error']}")
    print(f"start_error_ppm = {result['start_error_ppm']:.4g}")
    print(f"model_error_pct = {model_error:.4g}")
    print(f"placing_runs = {placed.runs}")
    print(f"vctrl_preset_v = {placed.vctrl:.5g}")
    print(f"divider_periods = {result['periods']}")
    for cycle, (pump_ps, phase, modelled) in enumerate(zip(result["net_pump_ps"], result["phase_ps"], model)):
        print(f"net_pump_ps_{cycle} = {pump_ps:.4g}")
        print(f"phase_error_ps_{cycle} = {phase:.4g}")
        print(f"model_phase_error_ps_{cycle} = {modelled:.4g}")
    print(f"band = {fits.band}")
    print(f"icode = {fits.icode}")
    print(f"model_icp_ua = {pump[0] * 1e6:.4g}")
    print(f"model_pump_balance_ps = {pump[1] * 1e12:.4g}")
    print(f"model_mmd_delay_ps = {mmd_delay * 1e12:.4g}")
    print(f"model_filter_r_kohm = {filt.r / 1e3:.4g}")
    print(f"model_filter_c1_pf = {filt.c1 * 1e12:.4g}")
    print(f"model_filter_c2_pf = {filt.c2 * 1e12:.4g}")
    print(f"time_points = {table['time'].size}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.4g}")
    print(f"cpu_s = {loop.cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, loop.LoopError, modelfit.FitError, LoopModelError, ValueError) as error:
        print(f"tenref failed: {error}", file=sys.stderr)
        sys.exit(1)
