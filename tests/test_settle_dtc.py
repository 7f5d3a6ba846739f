"""Known answers for the per-cycle dtc delay of a settle record."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tileclock import fracpath, loop

PS = 1e-12
VDD = 1.2
FREQUENCY = 24.37 / 10e-9
GRID = np.arange(9) * 170000
CYCLES = 30

spec = importlib.util.spec_from_file_location("settle_dtc", Path(__file__).resolve().parent.parent / "tools" / "settle_dtc.py")
settle_dtc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle_dtc)


def deck_text(grid=GRID):
    n_int, frac, inv_w = fracpath.word(24.37)
    args = [f'"+nint={n_int}"', f'"+frac={frac}"', f'"+invw={inv_w}"', '"+dither=1"']
    args += [f'"+grid{index}={word}"' for index, word in enumerate(grid)]
    return ".model frac_rtl d_cosim(sim_args=[" + " ".join(args) + "])\n"


def pulse_points(rises, high, slew=20 * PS):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - slew / 2, 0.0), (rise + slew / 2, VDD), (rise + high - slew / 2, VDD),
                   (rise + high + slew / 2, 0.0)]
    return points


def level_points(changes, levels, slew=20 * PS):
    points = [(0.0, levels[0] * VDD)]
    for change, before, after in zip(changes, levels[:-1], levels[1:]):
        points += [(change - slew / 2, before * VDD), (change + slew / 2, after * VDD)]
    return points


def record(gain=-0.05, offset=270 * PS, shift=0, drop_fb=False, drift=0.0):
    """A settle record whose dtc delays are OFFSET plus (1 + GAIN) times the grid's, ref 2 ps ahead
    of an exact dtc's edge with a 1 ps square wave on top and moving DRIFT earlier each cycle, and
    the modulus lines SHIFT cycles late."""
    n_int, frac, inv_w = fracpath.word(24.37)
    train = fracpath.run(n_int, frac, inv_w, GRID, settle_dtc.FIRST_ENTRY + CYCLES)
    moduli = train["modulus"][settle_dtc.FIRST_ENTRY:settle_dtc.FIRST_ENTRY + CYCLES]
    codes = train["code"][settle_dtc.FIRST_ENTRY:settle_dtc.FIRST_ENTRY + CYCLES]
    div = 10e-9 + np.concatenate(([0.0], np.cumsum(moduli[:-1]))) / FREQUENCY
    exact = div + offset + fracpath.delay(codes, GRID) * 10e-9
    fb = exact + gain * fracpath.delay(codes, GRID) * 10e-9
    ref = exact - (2 + np.where(np.arange(CYCLES) % 2, 1.0, -1.0)) * PS - drift * np.arange(CYCLES)

    waves = {"div": pulse_points(div, 3e-9), "fb": pulse_points(fb[:-1] if drop_fb else fb, 1e-9),
             "ref_pfd": pulse_points(ref, 5e-9), "vctrl": [(0.0, 0.53)]}
    lines = np.roll(moduli, shift)
    for index, name in enumerate(loop.MODULUS_BITS):
        waves[f"{name}_buf"] = level_points(div[1:] - 1e-9, (lines >> index) & 1)
    stop = div[-1] + 10e-9
    time = np.unique(np.concatenate([[point[0] for point in points] for points in waves.values()] + [[stop]]))
    table = {"time": time}
    for name, points in waves.items():
        table[name] = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    return table, codes


def test_gain_error_offset_and_phase_of_a_known_record():
    table, codes = record()
    cycles = settle_dtc.cycles(table, deck_text(), VDD)
    assert np.array_equal(cycles["code"], codes)
    found = settle_dtc.figures(cycles)
    assert found["dtc_gain_error_pct"] == pytest.approx(-5.0, abs=0.01)
    assert found["dtc_offset_ps"] == pytest.approx(270, abs=0.05)
    assert found["dtc_rest_ps"] == pytest.approx(0, abs=0.05)
    assert found["phase_rms_without_dtc_error_ps"] == pytest.approx(1.0, abs=0.02)
    assert found["phase_drift_ps_per_cycle"] == pytest.approx(0, abs=0.02)
    assert found["phase_rms_ps"] > found["phase_rms_without_gain_error_ps"]


def test_a_slow_dtc_reads_as_a_positive_gain_error():
    table, _ = record(gain=0.03, offset=300 * PS)
    found = settle_dtc.figures(settle_dtc.cycles(table, deck_text(), VDD))
    assert found["dtc_gain_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert found["dtc_offset_ps"] == pytest.approx(300, abs=0.05)


def test_a_loop_still_settling_reads_as_drift():
    table, _ = record(drift=0.5 * PS)
    found = settle_dtc.figures(settle_dtc.cycles(table, deck_text(), VDD))
    assert found["phase_drift_ps_per_cycle"] == pytest.approx(0.5, abs=0.02)
    assert found["phase_rms_without_dtc_error_or_drift_ps"] == pytest.approx(1.0, abs=0.02)
    assert found["dtc_gain_error_pct"] == pytest.approx(-5.0, abs=0.01)


def test_moduli_that_do_not_follow_the_logic_fail():
    table, _ = record(shift=1)
    with pytest.raises(settle_dtc.RecordError, match="cannot be aligned"):
        settle_dtc.cycles(table, deck_text(), VDD)


def test_a_deck_without_the_grid_or_a_missing_fb_edge_fails():
    table, _ = record()
    with pytest.raises(settle_dtc.RecordError, match="grid8"):
        settle_dtc.cycles(table, deck_text().replace('"+grid8=1360000"', ""), VDD)
    table, _ = record(drop_fb=True)
    with pytest.raises(ValueError, match="no stop edge"):
        settle_dtc.cycles(table, deck_text(), VDD)


def test_too_few_cycles_fail():
    table, _ = record()
    with pytest.raises(settle_dtc.RecordError, match="40 needed"):
        settle_dtc.figures(settle_dtc.cycles(table, deck_text(), VDD), last=40)


def test_a_folder_without_a_record_fails(tmp_path, capsys):
    assert settle_dtc.main([str(tmp_path)]) == 1
    assert "settle_dtc failed" in capsys.readouterr().err
    (tmp_path / "settle.sp").write_text(deck_text())
    (tmp_path / "settle.txt").write_text("0 1 0 1\n1e-9 1 1e-9 1\n")
    assert settle_dtc.main([str(tmp_path)]) == 1
