import os
from pathlib import Path

import numpy as np
import pytest

from tileclock import ngspice, osc


def synthetic(kvco=0.14, fast=4.3e9, step=0.035):
    """A bank uniform in period with Kvco / f the same in every band: f = f_B (1 + kvco (v - 0.6))."""
    return {(band, vctrl): fast / (1 + step * band) * (1 + kvco * (vctrl - osc.MIDDLE))
            for band in range(osc.BANDS) for vctrl in (osc.WINDOW[0], osc.MIDDLE, osc.WINDOW[1])}


def test_overlap_known_answer():
    low = [3.0e9, 2.9e9, 2.7e9]
    high = [3.3e9, 3.1e9, 3.05e9]
    # 0-1 shares 3.0 to 3.1 GHz of a narrower 0.2 GHz span, 1-2 shares 2.9 to 3.05 GHz of 0.2 GHz
    assert osc.overlaps_pct(low, high) == pytest.approx([50.0, 75.0])


def test_overlap_gap_is_negative():
    assert osc.overlaps_pct([3.0e9, 2.7e9], [3.2e9, 2.9e9]) == pytest.approx([-50.0])


def test_worst_overlap_in_either_order():
    # 50 % then 75 %, and 66.7 % then 50 %
    assert min(osc.overlaps_pct([3.0e9, 2.9e9, 2.7e9], [3.3e9, 3.1e9, 3.05e9])) == pytest.approx(50.0)
    assert osc.overlaps_pct([3.0e9, 2.85e9, 2.8e9], [3.3e9, 3.2e9, 2.9e9]) == pytest.approx([200 / 3, 50.0])
    # bands 3 % apart overlap equally until band 30 moves up by 1 %
    low = [4.3e9 * 0.97 ** band * (1 - 0.042) for band in range(osc.BANDS)]
    high = [4.3e9 * 0.97 ** band * (1 + 0.042) for band in range(osc.BANDS)]
    low[30], high[30] = low[30] * 1.01, high[30] * 1.01
    found = osc.overlaps_pct(low, high)
    assert int(np.argmin(found)) == 30
    assert found[29] > found[0] > found[30]


def test_swapped_band_order_raises():
    with pytest.raises(ValueError, match="not slower"):
        osc.overlaps_pct([2.7e9, 2.9e9, 3.0e9], [3.05e9, 3.1e9, 3.3e9])


def test_swapped_window_ends_raise():
    with pytest.raises(ValueError, match="does not rise"):
        osc.overlaps_pct([3.3e9, 3.1e9], [3.0e9, 2.9e9])


@pytest.mark.parametrize("low, high", [
    ([3.0e9], [3.3e9]),
    ([3.0e9, 2.9e9], [3.3e9]),
    ([3.0e9, float("nan")], [3.3e9, 3.1e9]),
    ([3.0e9, -2.9e9], [3.3e9, 3.1e9]),
])
def test_garbled_curves_raise(low, high):
    with pytest.raises(ValueError):
        osc.overlaps_pct(low, high)


def test_kvco_over_f_known_answer():
    # 0.2 GHz over 0.6 V at 2.1 GHz is 0.1587 per volt; a factor of 2 in span or frequency shows
    assert osc.kvco_over_f([2.0e9], [2.1e9], [2.2e9]) == pytest.approx([0.2 / 0.6 / 2.1])
    assert osc.kvco_over_f([2.0e9, 1.0e9], [2.1e9, 1.1e9], [2.2e9, 1.15e9]) == pytest.approx(
        [0.158730, 0.227273], rel=1e-5)


def test_kvco_middle_outside_band_raises():
    with pytest.raises(ValueError, match="middle"):
        osc.kvco_over_f([2.0e9, 1.9e9], [2.3e9, 2.0e9], [2.2e9, 2.1e9])


def test_spread_in_either_order():
    assert osc.spread_pct([0.14, 0.15, 0.154]) == pytest.approx(10.0)
    assert osc.spread_pct([0.154, 0.15, 0.14]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        osc.spread_pct([0.14])
    with pytest.raises(ValueError):
        osc.spread_pct([0.14, 0.0])


def test_figures_of_a_proportional_bank():
    bands = synthetic()
    found = osc.figures(bands)
    assert found["fmax_ghz"] == pytest.approx(4.3 * (1 + 0.14 * 0.3))
    assert found["fmin_ghz"] == pytest.approx(4.3 / (1 + 0.035 * 63) * (1 - 0.14 * 0.3))
    assert found["kvco_f_00"] == pytest.approx(0.14)
    assert found["kvco_f_63"] == pytest.approx(0.14)
    assert found["kvco_f_spread_pct"] == pytest.approx(0.0, abs=1e-9)
    # the worst overlap is between bands 0 and 1, where the step is the largest share of f
    ratio = (1 + 0.035) / 1
    span = 0.6 * 0.14
    expected = 100 * ((1 + 0.3 * 0.14) / ratio - (1 - 0.3 * 0.14)) / (span / ratio)
    assert found["overlap_min_pct"] == pytest.approx(expected)
    assert len([name for name in found if name.startswith("kvco_f_")]) == osc.BANDS + 1


def test_figures_name_the_odd_band():
    bands = synthetic()
    for vctrl, scale in ((0.3, 0.99), (0.9, 1.01)):
        bands[(17, vctrl)] *= scale
    found = osc.figures(bands)
    assert found["kvco_f_17"] > found["kvco_f_16"] == pytest.approx(0.14)
    assert found["kvco_f_spread_pct"] == pytest.approx(100 * (found["kvco_f_17"] / 0.14 - 1))


def test_figures_missing_band_raises():
    bands = synthetic()
    del bands[(40, 0.6)]
    with pytest.raises(ValueError, match="40"):
        osc.figures(bands)


def test_deck_runs_every_point():
    points = [(0, 0.3), (63, 0.9)]
    text = osc.deck(points)
    assert text.count("tran $&tstep $&tstop") == 2
    assert 'echo "period_b00_v300 = $&per"' in text
    assert 'echo "period_b63_v900 = $&per"' in text
    assert "alter vband5 dc = 1.2" in text and "alter vband5 dc = 0" in text
    assert "alter vctrl dc = 0.3" in text and "alter vctrl dc = 0.9" in text
    # the first run is longer, having no measured period to scale its guess
    assert f"* {osc.CYCLES_FIRST_RUN}\n" in text and f"* {osc.CYCLES_RUN}\n" in text


def test_kick_holds_stage_1_for_the_operating_point_only():
    text = osc.deck([(0, 0.6)])
    assert not any(line.lower().startswith(".ic") for line in text.splitlines())
    assert "vkickp kickp 0 1.55" in text and "vkickn kickn 0 1.42" in text
    assert "bkickp xring.c1p kickp i = time > 0 ? 0 : 1 * v(xring.c1p, kickp)" in text
    assert "bkickn xring.c1n kickn i = time > 0 ? 0 : 1 * v(xring.c1n, kickn)" in text
    stiff = osc.deck([(0, 0.6)], kick_siemens=1000)
    assert "bkickp xring.c1p kickp i = time > 0 ? 0 : 1000 * v(xring.c1p, kickp)" in stiff
    assert "{kick_siemens}" not in text + stiff
    for bad in (0, -1):
        with pytest.raises(ValueError):
            osc.deck([(0, 0.6)], kick_siemens=bad)


def test_runs_last_to_the_crossing_of_the_run_before_plus_the_margin():
    text = osc.deck([(0, 0.3), (0, 0.6), (0, 0.9)], margin=0.1)
    lines = text.splitlines()
    assert lines.index("set reach = 2.55") < lines.index("alter vctrl dc = 0.3")
    assert text.count(f"* {osc.CYCLES_FIRST_RUN}\n") == 1 and text.count("* $reach\n") == 2
    assert f"* {osc.CYCLES_RUN}\n" not in text
    # a run whose period is not positive leaves the reach of the last measured run
    for start in [index for index, line in enumerate(lines) if line == "if per > 0"]:
        block = lines[start:lines.index("end", start)]
        assert block[-2:] == ["let reach = tb / per + 0.1", 'set reach = "$&reach"']
    assert "reach" not in osc.deck([(0, 0.3), (0, 0.6)])


def test_a_jump_of_bands_runs_the_fixed_length():
    text = osc.deck([(20, 0.6), (21, 0.3), (42, 0.6), (9, 0.6), (9, 0.3)], margin=0.1)
    lengths = [line.rsplit(" * ", 1)[1] for line in text.splitlines() if line.startswith("let tstop")]
    assert lengths == [f"{osc.CYCLES_FIRST_RUN}", "$reach", f"{osc.CYCLES_RUN}", f"{osc.CYCLES_RUN}", "$reach"]


@pytest.mark.parametrize("margin", [0, -0.1, 1.5])
def test_margin_must_be_a_part_of_a_period(margin):
    with pytest.raises(ValueError, match="margin"):
        osc.deck([(5, 0.3)], margin=margin)


def test_only_the_first_deck_follows_the_last_crossing(monkeypatch, tmp_path):
    first = "period_b05_v300 = 4.0e-10\nspare_period_b05_v300 = 1e-10\nperiod_b05_v900 = -1e-10\n" \
            "spare_period_b05_v900 = 1e-10\n"
    retry = "period_b05_v900 = 3.7e-10\nspare_period_b05_v900 = 9e-10\n"
    runs = []
    monkeypatch.setattr(ngspice, "run", logged_run(tmp_path, first, retry, runs))
    osc.measure([(5, 0.3), (5, 0.9)], tmp_path)
    assert f"let reach = tb / per + {osc.REACH_MARGIN:g}" in runs[0] and "* $reach\n" in runs[0]
    assert "reach" not in runs[1] and f"* {osc.CYCLES_RETRY}\n" in runs[1]


@pytest.mark.parametrize("points", [[], [(64, 0.6)], [(-1, 0.6)], [(3, -0.1)]])
def test_bad_points_raise(points):
    with pytest.raises(ValueError):
        osc.deck(points)


def fake_run(periods, spare=1e-10):
    def run(body, folder, name, title=None):
        lines = [f"{osc.point_name(*point)} = {period:.6e}" for point, period in periods.items()]
        return "\n".join(lines + [f"spare_{osc.point_name(*point)} = {spare:.3e}" for point in periods])
    return run


def test_measure_reads_periods(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", fake_run({(5, 0.3): 400e-12, (5, 0.9): 370e-12}))
    found = osc.measure([(5, 0.3), (5, 0.9)], tmp_path)
    assert found == {(5, 0.3): pytest.approx(2.5e9), (5, 0.9): pytest.approx(1 / 370e-12)}


def test_measure_missing_period_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", fake_run({(5, 0.3): 400e-12}))
    with pytest.raises(ngspice.SimulationError, match="period_b05_v900"):
        osc.measure([(5, 0.3), (5, 0.9)], tmp_path)


def test_measure_failed_measure_raises(monkeypatch, tmp_path):
    log = "period_b05_v300 = 4.0e-10\nmeas tran tb when v(outp)=v(outn) rise=4 failed!\n"
    monkeypatch.setattr(ngspice, "run", lambda body, folder, name, title=None: log)
    with pytest.raises(ngspice.SimulationError):
        osc.measure([(5, 0.3), (5, 0.6)], tmp_path)


def test_measure_reruns_a_short_run(monkeypatch, tmp_path):
    # the first deck ends before band 5 at 0.9 V is measured, the second holds it
    runs = []

    def run(body, folder, name, title=None):
        runs.append(body)
        if len(runs) == 1:
            return "period_b05_v300 = 4.0e-10\nspare_period_b05_v300 = 1e-10\n" \
                   "period_b05_v900 = -3.1e-10\nspare_period_b05_v900 = 5e-10\n"
        return "period_b05_v900 = 3.7e-10\nspare_period_b05_v900 = 9e-10\n"
    monkeypatch.setattr(ngspice, "run", run)
    found = osc.measure([(5, 0.3), (5, 0.9)], tmp_path)
    assert found == {(5, 0.3): pytest.approx(2.5e9), (5, 0.9): pytest.approx(1 / 370e-12)}
    assert len(runs) == 2
    assert "period_b05_v300" not in runs[1] and "period_b05_v900" in runs[1]
    assert f"* {osc.CYCLES_RETRY}\n" in runs[1]


def test_measure_reads_a_log_with_late_crossings(monkeypatch, tmp_path):
    log = ("Error: measure  tb  when(WHEN) : out of interval\n"
           "period_b05_v300 = -7.2e-10\nspare_period_b05_v300 = 8e-10\n")
    retry = "period_b05_v300 = 4.0e-10\nspare_period_b05_v300 = 2e-10\n"

    def run(body, folder, name, title=None):
        text = retry if name.endswith("_retry") else log
        (tmp_path / f"{name}.log").write_text(text)
        if ngspice.ERROR.search(text):
            raise ngspice.SimulationError("ngspice failed")
        return text
    monkeypatch.setattr(ngspice, "run", run)
    assert osc.measure([(5, 0.3)], tmp_path) == {(5, 0.3): pytest.approx(2.5e9)}


def test_measure_other_errors_raise(monkeypatch, tmp_path):
    def run(body, folder, name, title=None):
        (tmp_path / f"{name}.log").write_text("Error: measure  tb  when(WHEN) : out of interval\n"
                                              "Error: unable to open model file\n")
        raise ngspice.SimulationError("ngspice failed")
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError):
        osc.measure([(5, 0.3)], tmp_path)


OP_FAILURE = ("Error: Transient op failed, timestep too small\n"
              "Error: The operating point could not be simulated successfully.\n"
              "tran simulation(s) aborted\n"
              'Error: RHS "v(outn)" invalid\n')


def logged_run(tmp_path, first, retry, runs):
    def run(body, folder, name, title=None):
        runs.append(body)
        text = retry if name.endswith("_retry") else first
        (tmp_path / f"{name}.log").write_text(text)
        if ngspice.ERROR.search(text):
            raise ngspice.SimulationError("ngspice failed")
        return text
    return run


def test_measure_reruns_a_point_whose_operating_point_failed(monkeypatch, tmp_path):
    # the period printed after the failure is not used, even though it looks like one
    first = ("period_b05_v300 = 4.0e-10\nspare_period_b05_v300 = 1e-10\n" + OP_FAILURE +
             "period_b05_v600 = 3.6e-10\nspare_period_b05_v600 = 1e-10\n"
             "period_b05_v900 = 3.5e-10\nspare_period_b05_v900 = 1e-10\n")
    retry = "period_b05_v600 = 3.85e-10\nspare_period_b05_v600 = 9e-10\n"
    runs = []
    monkeypatch.setattr(ngspice, "run", logged_run(tmp_path, first, retry, runs))
    found = osc.measure([(5, 0.3), (5, 0.6), (5, 0.9)], tmp_path)
    assert found == {(5, 0.3): pytest.approx(2.5e9), (5, 0.6): pytest.approx(1 / 385e-12),
                     (5, 0.9): pytest.approx(1 / 350e-12)}
    assert len(runs) == 2 and "period_b05_v600" in runs[1] and "period_b05_v300" not in runs[1]
    assert "1 * v(xring.c1p, kickp)" in runs[0] and "1000 * v(xring.c1p, kickp)" in runs[1]


TRAN_FAILURE = ("doAnalyses: TRAN:  Timestep too small; time = 5.05126e-14, timestep = 6.31407e-24: "
                "trouble with xring.xqp1:npn13g2_nx_vbic-instance q.xring.xqp1.qnpn13g2\n"
                "tran simulation(s) aborted\n")


def test_measure_reruns_a_transient_that_stopped_with_fresh_steps(monkeypatch, tmp_path):
    first = ("period_b06_v900 = 2.3e-10\nspare_period_b06_v900 = 1e-10\n" + TRAN_FAILURE +
             "period_b07_v300 = 2.5e-10\nspare_period_b07_v300 = 1e-10\n")
    retry = "period_b07_v300 = 2.56e-10\nspare_period_b07_v300 = 9e-10\n"
    runs = []
    monkeypatch.setattr(ngspice, "run", logged_run(tmp_path, first, retry, runs))
    found = osc.measure([(6, 0.9), (7, 0.3)], tmp_path)
    assert found == {(6, 0.9): pytest.approx(1 / 230e-12), (7, 0.3): pytest.approx(1 / 256e-12)}
    assert len(runs) == 2 and "period_b07_v300" in runs[1] and "period_b06_v900" not in runs[1]
    assert runs[0].count("set scale = 1") == 1 and runs[1].count("set scale = 1") == 2


def test_measure_raises_when_the_retry_transient_stops(monkeypatch, tmp_path):
    first = TRAN_FAILURE + "period_b07_v300 = 0\nspare_period_b07_v300 = 1e-9\n"
    monkeypatch.setattr(ngspice, "run", logged_run(tmp_path, first, first, []))
    with pytest.raises(ngspice.SimulationError, match="period_b07_v300"):
        osc.measure([(7, 0.3)], tmp_path)


def test_measure_raises_when_the_retry_fails_its_operating_point(monkeypatch, tmp_path):
    first = OP_FAILURE + "period_b05_v300 = 0\nspare_period_b05_v300 = 1e-9\n"
    retry = OP_FAILURE + "period_b05_v300 = 0\nspare_period_b05_v300 = 1e-9\n"
    monkeypatch.setattr(ngspice, "run", logged_run(tmp_path, first, retry, []))
    with pytest.raises(ngspice.SimulationError, match="period_b05_v300"):
        osc.measure([(5, 0.3)], tmp_path)


def test_measure_raises_when_most_operating_points_fail(monkeypatch, tmp_path):
    first = "".join(OP_FAILURE + f"period_b05_v{volts} = 0\nspare_period_b05_v{volts} = 1e-9\n"
                    for volts in ("300", "600"))
    first += "period_b05_v900 = 3.5e-10\nspare_period_b05_v900 = 1e-10\n"
    runs = []
    monkeypatch.setattr(ngspice, "run", logged_run(tmp_path, first, "", runs))
    with pytest.raises(ngspice.SimulationError, match="2 of 3 points"):
        osc.measure([(5, 0.3), (5, 0.6), (5, 0.9)], tmp_path)
    assert len(runs) == 1

def test_cold_runs_use_source_stepping_first(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", logged_run(tmp_path, "period_b05_v300 = 4.0e-10\n"
                                                   "spare_period_b05_v300 = 1e-10\n", "", runs))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    osc.measure([(5, 0.3)], tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    osc.measure([(5, 0.3)], tmp_path)
    assert "option gminsteps=0" in runs[0] and "option gminsteps=0" not in runs[1]


def test_hot_first_decks_step_gmin_by_10(monkeypatch, tmp_path):
    first = OP_FAILURE + "period_b05_v300 = 0\nspare_period_b05_v300 = 1e-9\n"
    retry = "period_b05_v300 = 4.0e-10\nspare_period_b05_v300 = 1e-10\n"
    runs = []
    monkeypatch.setattr(ngspice, "run", logged_run(tmp_path, first, retry, runs))
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert osc.measure([(5, 0.3)], tmp_path) == {(5, 0.3): pytest.approx(2.5e9)}
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    osc.measure([(5, 0.3)], tmp_path)
    assert len(runs) == 4
    assert "option gminfactor=10\n" in runs[0] and "gminfactor=100" in runs[0]
    assert not any("option gminfactor" in run for run in runs[1:])
    assert all(".options method=trap klu noopiter gminfactor=100 " in run for run in runs)


def test_gmin_step_must_rise():
    with pytest.raises(ValueError, match="gmin step"):
        osc.deck([(5, 0.3)], gmin_factor=1)


def test_measure_overrun_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", fake_run({(5, 0.3): 400e-12}, spare=-2e-12))
    with pytest.raises(ngspice.SimulationError, match="ran past the end"):
        osc.measure([(5, 0.3)], tmp_path)


def test_measure_negative_period_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", fake_run({(5, 0.3): -4e-10}))
    with pytest.raises(ngspice.SimulationError, match="period"):
        osc.measure([(5, 0.3)], tmp_path)


def test_tuning_curve_keeps_the_order(monkeypatch, tmp_path):
    periods = {(9, 0.9): 300e-12, (9, 0.3): 330e-12, (9, 0.6): 315e-12}
    monkeypatch.setattr(ngspice, "run", fake_run(periods))
    curve = osc.tuning_curve(9, [0.9, 0.3, 0.6], tmp_path)
    assert curve == pytest.approx([1 / 300e-12, 1 / 330e-12, 1 / 315e-12])


def test_band_for_picks_the_band_nearest_the_middle():
    bands = synthetic()
    band, vctrl = osc.band_for(bands, 2.437e9)
    assert bands[(band, 0.3)] <= 2.437e9 <= bands[(band, 0.9)]
    neighbours = [b for b in (band - 1, band + 1)
                  if bands[(b, 0.3)] <= 2.437e9 <= bands[(b, 0.9)]]
    for other in neighbours:
        other_v = np.interp(2.437e9, [bands[(other, v)] for v in (0.3, 0.6, 0.9)], [0.3, 0.6, 0.9])
        assert abs(vctrl - 0.6) <= abs(other_v - 0.6)
    with pytest.raises(ValueError):
        osc.band_for(bands, 9e9)


def test_gain_ratio_known_answer_in_both_orders():
    # lower half 0.1 GHz over 0.3 V, upper half 0.2 GHz: a ratio of 2 whichever half is steeper
    rising = osc.gain_ratio([1.0e9], [1.1e9], [1.3e9])
    falling = osc.gain_ratio([1.0e9], [1.2e9], [1.3e9])

    assert rising[0] == pytest.approx(2.0)
    assert falling[0] == pytest.approx(2.0)
    assert osc.gain_ratio([2.0e9, 1.0e9], [2.1e9, 1.15e9], [2.3e9, 1.3e9]) == pytest.approx([2.0, 1.0])


@pytest.mark.parametrize("middle", [[1.0e9], [1.3e9], [1.4e9], [np.nan], [1.1e9, 1.2e9]])
def test_gain_ratio_rejects_a_middle_outside_the_band(middle):
    with pytest.raises(ValueError):
        osc.gain_ratio([1.0e9], middle, [1.3e9])


def held_bank(drift=0.01, kvco=0.14, temps=osc.HOLD_TEMPS, locks=((5, 0.6), (40, 0.55))):
    """Held bands whose frequency falls by DRIFT per 100 C: f = f_B (1 + kvco (v - 0.6)) (1 - drift (T - 27) / 100)."""
    held = {}
    for temp in temps:
        scale = 1 - drift * (temp - 27) / 100
        held[temp] = {(band, vctrl): 3e9 / (1 + 0.035 * band) * (1 + kvco * (vctrl - osc.MIDDLE)) * scale
                      for band, locked in locks for vctrl in (osc.WINDOW[0], locked, osc.WINDOW[1])}
    return held, list(locks)


def test_hold_known_answer():
    held, locks = held_bank(drift=0.01)
    found = osc.hold_figures(held, locks)
    # -40 to 125 C is 1.65 % at 1 % per 100 C, taken over the hot frequency
    assert found["drift_pct"] == pytest.approx(100 * (1.0067 / 0.9902 - 1), rel=1e-6)
    # band 40 locked at 0.55 V at 125 C, seen at -40 C against the bottom of its window
    locked = (1 - 0.14 * 0.05) * 0.9902
    assert found["hold_margin_pct"] == pytest.approx(100 * (1 - (1 - 0.14 * 0.3) * 1.0067 / locked), rel=1e-6)


def test_hold_margin_goes_negative_past_the_window():
    held, locks = held_bank(drift=0.06)
    found = osc.hold_figures(held, locks)
    assert found["hold_margin_pct"] < 0
    assert found["drift_pct"] > 8


def test_hold_worst_in_either_direction():
    # a drift that rises with temperature gives the same figures as one that falls
    rising = osc.hold_figures(*held_bank(drift=-0.02))
    falling = osc.hold_figures(*held_bank(drift=0.02))
    assert rising["hold_margin_pct"] < 2.5 and falling["hold_margin_pct"] < 2.5
    assert rising["drift_pct"] == pytest.approx(falling["drift_pct"], rel=0.02)
    # the worse of two bands is the one that sits off the middle
    one = osc.hold_figures(*held_bank(locks=((5, 0.6),)))
    both = osc.hold_figures(*held_bank(locks=((5, 0.6), (40, 0.75))))
    assert both["hold_margin_pct"] < one["hold_margin_pct"]


def test_hold_missing_or_swapped_raises():
    held, locks = held_bank()
    del held[125.0][(5, osc.WINDOW[1])]
    with pytest.raises(ValueError, match="no held frequency"):
        osc.hold_figures(held, locks)
    held, locks = held_bank()
    held[27.0][(40, osc.WINDOW[0])], held[27.0][(40, osc.WINDOW[1])] = (held[27.0][(40, osc.WINDOW[1])],
                                                                       held[27.0][(40, osc.WINDOW[0])])
    with pytest.raises(ValueError, match="window"):
        osc.hold_figures(held, locks)
    with pytest.raises(ValueError):
        osc.hold_figures(held, [])


def test_fine_range_known_answer_and_missing_band():
    bands = synthetic(kvco=0.14)
    assert osc.fine_range_pct(bands) == pytest.approx(100 * 0.14 * 0.6)
    bands[(30, 0.9)] = bands[(30, 0.6)] * 1.02
    assert osc.fine_range_pct(bands) == pytest.approx(100 * (1.02 - (1 - 0.14 * 0.3)))
    del bands[(12, 0.3)]
    with pytest.raises(ValueError, match="12"):
        osc.fine_range_pct(bands)


def test_header_at_sets_the_temperature_once(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ temp=125\n.lib models mos_tt\n.temp 125\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = osc.header_at(-40)
    assert ".temp -40\n" in text and ".temp 125" not in text and "* typ temp=125" in text
    header.write_text(".lib models mos_tt\n.param vdd=1.2\n")
    with pytest.raises(ValueError, match="0 times"):
        osc.header_at(-40)


def test_measure_at_runs_at_the_temperature_and_restores(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    seen = []

    def run(body, folder, name, title=None):
        seen.append((Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_TEMP"], body))
        return "period_b05_v300 = 4.0e-10\nspare_period_b05_v300 = 1e-10\n"
    monkeypatch.setattr(ngspice, "run", run)
    assert osc.measure_at([(5, 0.3)], -40, tmp_path, "hold_m40") == {(5, 0.3): pytest.approx(2.5e9)}
    assert seen[0][0] == ".temp -40\n" and seen[0][1] == "-40" and "option gminsteps=0" in seen[0][2]
    assert os.environ["SIGNOFF_HEADER"] == str(header) and os.environ["SIGNOFF_TEMP"] == "125"


def test_failed_runs_names_the_run_after_a_failure_and_a_missing_one():
    log = ("per_b01_v600 = 3e-10\n" + TRAN_FAILURE + "per_b02_v600 = 3.1e-10\n" + OP_FAILURE +
           "per_b03_v600 = 3.2e-10\nper_b04_v600 = 3.3e-10\n")
    markers = ["per_b01_v600", "per_b02_v600", "per_b03_v600", "per_b04_v600", "per_b05_v600"]

    assert osc.failed_runs(log, markers) == {"per_b02_v600", "per_b03_v600", "per_b05_v600"}


def test_read_bands_checks_the_number_of_bands(tmp_path):
    path = tmp_path / "osc_bands.txt"
    path.write_text("band  f_0.3V_GHz  f_0.6V_GHz  f_0.9V_GHz\n   0  4.0  4.2  4.5\n   1  3.9  4.1  4.4\n")

    assert osc.read_bands(path).shape == (2, 3)
    with pytest.raises(ValueError):
        osc.read_bands(path, bands=64)


def test_local_kvco_over_f_known_answer():
    # 2.0 to 2.2 GHz over 0.1 V about 2.1 GHz
    assert osc.local_kvco_over_f(2.0e9, 2.2e9) == pytest.approx(2.0e9 / 2.1e9)
    with pytest.raises(ValueError):
        osc.local_kvco_over_f(2.2e9, 2.0e9)


def local_table(path, rows):
    path.write_text("band  f_0.55V_GHz  f_0.65V_GHz\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_read_local_reads_every_band(tmp_path):
    rows = ["   0  4.10000  4.20000", "  21  2.40000  2.45000", "  42  1.80000  1.83000", "  63  1.20000  1.22000"]
    table = osc.read_local(local_table(tmp_path / "osc_local.txt", rows))
    assert table[21] == pytest.approx((2.4e9, 2.45e9))
    assert sorted(table) == list(osc.LOCAL_BANDS)


@pytest.mark.parametrize("rows", [
    ["   0  4.10000  4.20000", "  21  2.40000  2.45000", "  42  1.80000  1.83000"],
    ["   0  4.10000  4.20000", "  21  2.40000  2.45000", "  42  1.80000  1.83000", "  42  1.80000  1.83000"],
    ["   0  4.10000  4.20000", "  21  2.45000  2.40000", "  42  1.80000  1.83000", "  63  1.20000  1.22000"],
    ["   0  4.10000  4.20000", "  21  2.40000", "  42  1.80000  1.83000", "  63  1.20000  1.22000"],
    ["   0  4.10000  4.20000", "  21  2.40000  nan", "  42  1.80000  1.83000", "  63  1.20000  1.22000"],
])
def test_read_local_refuses_garbled_tables(tmp_path, rows):
    with pytest.raises(ValueError):
        osc.read_local(local_table(tmp_path / "osc_local.txt", rows))
    with pytest.raises(ValueError):
        osc.read_local(tmp_path / "missing.txt")


def test_window_points_run_band_by_band():
    points = osc.window_points()
    assert len(points) == 3 * osc.BANDS == len(set(points))
    assert points[:4] == [(0, 0.3), (0, 0.6), (0, 0.9), (1, 0.3)]
    assert points[-1] == (osc.BANDS - 1, 0.9)


def test_band_table_reads_back(tmp_path):
    bands = synthetic()
    path = tmp_path / "osc_bands.txt"
    osc.write_bands(path, bands)
    table = osc.read_bands(path, bands=osc.BANDS)
    assert table[0] == pytest.approx([bands[(0, 0.3)], bands[(0, 0.6)], bands[(0, 0.9)]], rel=1e-5)
    assert table[63][0] == pytest.approx(bands[(63, 0.3)], rel=1e-4)
    # columns in window order, so the slowest end of a band is on the left
    assert np.all(table[:, 0] < table[:, 1]) and np.all(table[:, 1] < table[:, 2])
    del bands[(40, 0.9)]
    with pytest.raises(ValueError, match="40"):
        osc.write_bands(tmp_path / "short.txt", bands)


def test_local_table_reads_back(tmp_path):
    local = {(band, vctrl): 2.4e9 / (1 + 0.01 * band) * (1 + 0.2 * (vctrl - 0.6))
             for band in osc.LOCAL_BANDS for vctrl in osc.LOCAL}
    path = tmp_path / "osc_local.txt"
    osc.write_local(path, local)
    table = osc.read_local(path)
    assert table[42] == pytest.approx((local[(42, 0.55)], local[(42, 0.65)]), rel=1e-5)
    assert osc.local_kvco_over_f(*table[0]) == pytest.approx(0.2, rel=1e-3)
    del local[(21, 0.65)]
    with pytest.raises(ValueError, match="21"):
        osc.write_local(tmp_path / "short.txt", local)
