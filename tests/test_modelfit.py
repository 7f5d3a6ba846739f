"""Tests of the model bench's block fits and of its sweep over bands and words."""

import subprocess

import numpy as np
import pytest

from loopmodel import Filter, TuningCurve
from tileclock import modelfit, ngspice

REF = 10e-9


def rom_text(codes):
    lines = ["module cptable (input logic [5:0] band, output logic [5:0] icode);",
             "  always_comb begin", "    case (band)"]
    lines += [f"      6'd{band}: icode = 6'd{code};" for band, code in enumerate(codes)]
    lines += ["      default: icode = 6'd15;", "    endcase", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


# cptable

def test_cptable_reads_every_band(tmp_path):
    path = tmp_path / "cptable.sv"
    codes = [(band * 7) % 64 for band in range(64)]
    path.write_text(rom_text(codes).replace("      default: icode = 6'd15;\n", ""))
    assert modelfit.read_cptable(path) == dict(enumerate(codes))
    path.write_text(rom_text(codes))
    assert modelfit.read_cptable(path) == dict(enumerate(codes))


def test_cptable_missing_file_raises(tmp_path):
    with pytest.raises(modelfit.FitError):
        modelfit.read_cptable(tmp_path / "cptable.sv")


def test_cptable_of_the_project_reads():
    table = modelfit.read_cptable()
    assert sorted(table) == list(range(64))


@pytest.mark.parametrize("damage", ["drop", "twice", "garble", "wide"])
def test_cptable_garbled_raises(tmp_path, damage):
    codes = [15] * 64
    text = rom_text(codes).replace("      default: icode = 6'd15;\n", "")
    if damage == "drop":
        text = text.replace("      6'd12: icode = 6'd15;\n", "")
    elif damage == "twice":
        text = text.replace("6'd13: icode", "6'd12: icode")
    elif damage == "garble":
        text = text.replace("6'd12: icode = 6'd15;", "6'd12: icode = 6'd15")
    else:
        text = text.replace("6'd12: icode = 6'd15;", "6'd12: icode = 6'd64;")
    path = tmp_path / "cptable.sv"
    path.write_text(text)
    with pytest.raises(modelfit.FitError):
        modelfit.read_cptable(path)


# filter

def test_filter_fit_recovers_the_parts():
    frequency = np.geomspace(*modelfit.LPF_BAND, 90)
    s = 2j * np.pi * frequency
    r, c1, c2 = 11.5e3, 27e-12, 1.2e-12
    fit, misfit = modelfit.fit_filter(frequency, s * c2 + s * c1 / (1 + s * r * c1))
    assert (fit.r, fit.c1, fit.c2) == pytest.approx((r, c1, c2), rel=1e-4)
    assert misfit < 1e-4


def test_filter_fit_refuses_bad_data():
    frequency = np.geomspace(*modelfit.LPF_BAND, 20)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_filter(frequency, np.full(20, 1e-3 + 0j))
    admittance = 2j * np.pi * frequency * 27e-12
    admittance[4] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.fit_filter(frequency, admittance)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_filter(frequency[:3], admittance[:3])


# the vctrl node

def node_admittance(frequency, r, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


def fake_node_run(parts, damage=None):
    """A stand-in for ngspice.run that writes each point's admittance from PARTS {(band, vctrl): (r, c1, c2)}."""
    frequency = np.geomspace(*modelfit.LPF_BAND, 90)

    def run(body, folder, name, title=None):
        assert "ac dec 20" in body and "xring vreg 0 vctrl" in body and "xcp vdd 0 0 vdd 0 vdd" in body
        for (band, vctrl), values in parts.items():
            path = folder / f"{modelfit.node_name(band, vctrl)}.txt"
            if damage == "missing" and band == 12:
                continue
            y = node_admittance(frequency, *values)
            rows = np.column_stack((frequency, y.real, frequency, y.imag))
            if damage == "garbled" and band == 12:
                rows = rows[:, :3]
            folder.mkdir(parents=True, exist_ok=True)
            np.savetxt(path, rows)
        return ""
    return run


NODE_PARTS = {(10, 0.52): (11e3, 27e-12, 1.9e-12), (10, 0.68): (11e3, 27e-12, 1.7e-12),
              (12, 0.5): (11e3, 27e-12, 2.1e-12), (12, 0.7): (10e3, 29e-12, 1.8e-12)}


def test_node_filter_fits_both_ends_and_takes_the_line_between(tmp_path, monkeypatch):
    monkeypatch.setattr(modelfit.ngspice, "run", fake_node_run(NODE_PARTS))
    node, misfit = modelfit.NodeFilter.measure({10: (0.68, 0.52), 12: (0.5, 0.7)}, {10: 7, 12: 8}, tmp_path)
    assert misfit < 1e-4
    assert node.at(10, 0.52).c2 == pytest.approx(1.9e-12, rel=1e-4)
    assert node.at(10, 0.68).c2 == pytest.approx(1.7e-12, rel=1e-4)
    middle = node.at(12, 0.6)
    assert (middle.r, middle.c1, middle.c2) == pytest.approx((10.5e3, 28e-12, 1.95e-12), rel=1e-4)
    least, most = node.extremes()
    assert least.c2 == pytest.approx(1.7e-12, rel=1e-4) and most.c2 == pytest.approx(2.1e-12, rel=1e-4)
    assert node.mean().c2 == pytest.approx(1.875e-12, rel=1e-4)


def test_node_filter_widens_a_window_of_one_word(tmp_path, monkeypatch):
    parts = {(10, 0.5995): (11e3, 27e-12, 1.9e-12), (10, 0.6005): (11e3, 27e-12, 1.8e-12)}
    monkeypatch.setattr(modelfit.ngspice, "run", fake_node_run(parts))
    node, _ = modelfit.NodeFilter.measure({10: (0.6, 0.6)}, {10: 7}, tmp_path)
    assert node.at(10, 0.6).c2 == pytest.approx(1.85e-12, rel=1e-4)


def test_node_filter_picks_extremes_in_either_order():
    low, high = Filter(11e3, 27e-12, 1.5e-12), Filter(11e3, 27e-12, 2.5e-12)
    for first, second in ((low, high), (high, low)):
        node = modelfit.NodeFilter({3: ((0.5, first), (0.7, second)), 4: ((0.5, Filter(11e3, 27e-12, 2e-12)),
                                                                           (0.7, Filter(11e3, 27e-12, 2e-12)))})
        assert node.extremes()[0].c2 == 1.5e-12 and node.extremes()[1].c2 == 2.5e-12


def test_filter_at_takes_a_node_filter_at_the_point_and_one_filter_as_it_is():
    node = modelfit.NodeFilter({3: ((0.5, Filter(11e3, 27e-12, 2e-12)), (0.7, Filter(12e3, 27e-12, 1.8e-12)))})
    assert modelfit.filter_at(node, 3, 0.55).r == pytest.approx(11.25e3)
    assert modelfit.filter_at(node, 3, 0.65).r == pytest.approx(11.75e3)
    plain = Filter(12e3, 26e-12, 1.3e-12)
    assert modelfit.filter_at(plain, 3, 0.55) is plain
    with pytest.raises(modelfit.FitError):
        modelfit.filter_at(node, 4, 0.6)


def test_node_filter_refuses_points_it_was_not_fitted_at():
    node = modelfit.NodeFilter({3: ((0.5, Filter(11e3, 27e-12, 2e-12)), (0.7, Filter(11e3, 27e-12, 1.8e-12)))})
    with pytest.raises(modelfit.FitError):
        node.at(4, 0.6)
    with pytest.raises(modelfit.FitError):
        node.at(3, 0.72)
    with pytest.raises(modelfit.FitError):
        modelfit.NodeFilter({3: ((0.7, Filter(11e3, 27e-12, 2e-12)), (0.5, Filter(11e3, 27e-12, 1.8e-12)))})
    with pytest.raises(modelfit.FitError):
        modelfit.NodeFilter({})


def test_node_filter_fails_on_a_garbled_point(tmp_path, monkeypatch):
    monkeypatch.setattr(modelfit.ngspice, "run", fake_node_run(NODE_PARTS, "garbled"))
    with pytest.raises(ngspice.SimulationError):
        modelfit.NodeFilter.measure({10: (0.52, 0.68), 12: (0.5, 0.7)}, {10: 7, 12: 8}, tmp_path)


def test_node_point_lost_twice_fails(tmp_path, monkeypatch):
    decks = []
    run = fake_node_run(NODE_PARTS, "missing")

    def counting(body, folder, name, title=None):
        decks.append(body)
        return run(body, folder, name, title)
    monkeypatch.setattr(modelfit.ngspice, "run", counting)
    with pytest.raises(modelfit.FitError, match="band 12"):
        modelfit.NodeFilter.measure({10: (0.52, 0.68), 12: (0.5, 0.7)}, {10: 7, 12: 8}, tmp_path)
    # the retry deck holds band 12 alone, with the retry options
    assert len(decks) == 2 and modelfit.NODE_RETRY_OPTIONS in decks[1] and "node_b10" not in decks[1]


def test_node_point_lost_once_runs_again(tmp_path, monkeypatch):
    decks = []
    first = fake_node_run(NODE_PARTS, "missing")
    second = fake_node_run(NODE_PARTS)

    def run(body, folder, name, title=None):
        decks.append(body)
        if len(decks) == 1:
            first(body, folder, name, title)
            (folder / f"{name}.log").write_text("doAnalyses: AC:  Timestep too small; trouble with q1\n"
                                                 "ac simulation(s) aborted\n"
                                                 'Error: RHS "-real(i(vtest))" invalid\n')
            raise ngspice.SimulationError("ngspice failed")
        return second(body, folder, name, title)
    monkeypatch.setattr(modelfit.ngspice, "run", run)
    node, _ = modelfit.NodeFilter.measure({10: (0.52, 0.68), 12: (0.5, 0.7)}, {10: 7, 12: 8}, tmp_path)
    assert node.at(12, 0.6).c2 == pytest.approx(1.95e-12, rel=1e-4)
    assert len(decks) == 2


def test_node_deck_other_error_raises(tmp_path, monkeypatch):
    def run(body, folder, name, title=None):
        fake_node_run(NODE_PARTS)(body, folder, name, title)
        (folder / f"{name}.log").write_text("Error: unable to open cells.spice\n")
        raise ngspice.SimulationError("ngspice failed")
    monkeypatch.setattr(modelfit.ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError):
        modelfit.NodeFilter.measure({10: (0.52, 0.68), 12: (0.5, 0.7)}, {10: 7, 12: 8}, tmp_path)


def test_node_deck_sets_each_point():
    body = modelfit.node_deck([(37, 8, 0.55), (5, 7, 0.6123)])
    assert body.count("ac dec 20") == 2
    assert "alter vband0 dc = 1.2" in body and "alter vband5 dc = 1.2" in body and "alter vband1 dc = 0" in body
    assert "alter vicode3 dc = 1.2" in body and "alter vtest dc = 0.6123" in body
    assert "wrdata node_b37_v5500.txt" in body and "wrdata node_b05_v6123.txt" in body
    with pytest.raises(modelfit.FitError):
        modelfit.measure_node([(64, 8, 0.6)], "unused")


# pump

def test_pump_current_and_balance_point():
    icp, balance = 100e-6, 20e-12
    late = icp * (500e-12 - balance)
    early = icp * (-500e-12 - balance)
    zero = icp * (0 - balance)
    assert modelfit.pump_current(late, early, zero) == pytest.approx((icp, balance), rel=1e-9)


def test_pump_current_refuses_a_reversed_pump():
    with pytest.raises(modelfit.FitError):
        modelfit.pump_current(-5e-14, 5e-14, 0.0)


def test_pump_line_through_two_codes():
    line = modelfit.pump_line({7: (50e-6, 0.0), 31: (200e-6, 0.0)}, [7, 15, 31])
    assert sorted(line) == [7, 15, 31]
    assert line[15] == pytest.approx(100e-6)
    assert line[31] == pytest.approx(200e-6)
    with pytest.raises(modelfit.FitError):
        modelfit.pump_line({}, [7])


def test_pump_line_refuses_a_code_beyond_the_measured_ones():
    with pytest.raises(modelfit.FitError, match="outside"):
        modelfit.pump_line({7: (50e-6, 0.0), 8: (55e-6, 0.0)}, [7, 9])
    with pytest.raises(modelfit.FitError, match="outside"):
        modelfit.pump_line({7: (50e-6, 0.0), 8: (55e-6, 0.0)}, [6, 8])


# band choice and sweep

MIDDLES = {10: 3.2e9, 11: 3.1e9, 12: 3.0e9}


def test_band_choice_is_the_nearest_at_mid_window():
    assert modelfit.chosen_band(MIDDLES, 3.14e9) == 11
    assert modelfit.chosen_band(MIDDLES, 3.16e9) == 10
    reordered = dict(reversed(list(MIDDLES.items())))
    assert modelfit.chosen_band(reordered, 3.16e9) == 10


def test_used_targets_split_at_the_midpoints():
    used = modelfit.used_targets(MIDDLES, words=(29.5, 32.5), step=0.01)
    assert used[11][0] == pytest.approx(3.05e9, rel=1e-6)
    assert used[11][1] == pytest.approx(3.15e9, rel=1e-6)
    assert used[12][0] == pytest.approx(2.95e9)
    assert used[10][1] == pytest.approx(3.25e9)


def straight(middle, kvco):
    volts = np.array([0.4, 0.5, 0.6, 0.7, 0.8])
    return TuningCurve(volts, middle + kvco * (volts - 0.6))


def test_sweep_at_nominal_gain():
    words = (29.6, 31.6)
    curves = {band: straight(f, 13e6 * f * REF) for band, f in MIDDLES.items()}
    icp = {code: (code + 1) * 6.25e-6 for code in range(64)}
    points = modelfit.sweep(curves, MIDDLES, {band: 15 for band in MIDDLES}, icp, Filter(12e3, 26e-12, 1.3e-12),
                            words=words, step=0.01)
    least_pm, least_bw, most_bw = modelfit.worst(points)
    assert {point.band for point in points} == {10, 11, 12}
    assert least_pm.pm_deg == pytest.approx(61.1, abs=0.3)
    assert least_bw.bw_hz > 3.6e6 and most_bw.bw_hz < 4.1e6


@pytest.mark.parametrize("steep", [10, 12])
def test_sweep_finds_the_steep_band_in_either_place(steep):
    curves = {band: straight(f, 13e6 * f * REF * (1.5 if band == steep else 1.0)) for band, f in MIDDLES.items()}
    icp = {code: (code + 1) * 6.25e-6 for code in range(64)}
    points = modelfit.sweep(curves, MIDDLES, {band: 15 for band in MIDDLES}, icp, Filter(12e3, 26e-12, 1.3e-12),
                            words=(29.6, 32.4), step=0.01)
    _, least_bw, most_bw = modelfit.worst(points)
    assert most_bw.band == steep
    assert least_bw.band != steep


def test_sweep_takes_the_node_at_each_point():
    words = (29.6, 31.6)
    curves = {band: straight(f, 13e6 * f * REF) for band, f in MIDDLES.items()}
    icp = {code: (code + 1) * 6.25e-6 for code in range(64)}
    plain = Filter(12e3, 26e-12, 1.3e-12)
    loaded = Filter(12e3, 26e-12, 2.2e-12)
    node = modelfit.NodeFilter({band: ((0.3, plain), (0.9, plain if band != 11 else loaded)) for band in MIDDLES})
    same = modelfit.sweep(curves, MIDDLES, {band: 15 for band in MIDDLES}, icp, plain, words=words, step=0.01)
    swept = modelfit.sweep(curves, MIDDLES, {band: 15 for band in MIDDLES}, icp, node, words=words, step=0.01)
    for before, after in zip(same, swept):
        if after.band == 11:
            # C2 on the line from 1.3 to 2.2 pF between 0.3 and 0.9 V lowers the margin
            assert after.pm_deg < before.pm_deg - 1
        else:
            assert after.pm_deg == pytest.approx(before.pm_deg, abs=1e-9)
    assert modelfit.worst(swept)[0].band == 11


def test_sweep_refuses_a_used_band_without_curve():
    curves = {10: straight(3.2e9, 4e8), 11: straight(3.1e9, 4e8)}
    with pytest.raises(modelfit.FitError):
        modelfit.sweep(curves, MIDDLES, {10: 15, 11: 15, 12: 15}, {15: 100e-6}, Filter(12e3, 26e-12, 1.3e-12),
                       words=(29.6, 32.4), step=0.01)


def test_gain_ratio_inside_the_used_part():
    # a parabola whose slope runs from 0.5 GHz/V at 0.5 V to 1.5 GHz/V at 0.7 V
    volts = np.array([0.5, 0.6, 0.7])
    curve = TuningCurve(volts, 3.0e9 + 1e9 * (volts - 0.6) + 2.5e9 * (volts - 0.6) ** 2)
    ratio = modelfit.gain_ratio_used({11: curve}, {11: (curve.frequency(0.5), curve.frequency(0.7))})[11]
    assert ratio == pytest.approx(3.0, rel=1e-6)
    upper = modelfit.gain_ratio_used({11: curve}, {11: (curve.frequency(0.6), curve.frequency(0.7))})[11]
    assert upper == pytest.approx(1.5, rel=1e-6)


def test_curves_need_three_rising_points():
    with pytest.raises(modelfit.FitError):
        modelfit.curves_from({(3, 0.5): 3e9, (3, 0.6): 3.1e9})
    with pytest.raises(modelfit.FitError):
        modelfit.curves_from({(3, 0.5): 3e9, (3, 0.6): 3.1e9, (3, 0.7): 3.05e9})


def test_settled_deck_times_after_settling():
    deck = modelfit.settled_deck([(12, 0.6), (40, 0.5)])
    assert deck.count(f"let wait = {modelfit.SETTLE:.4e}") == 2
    assert deck.count("td=$&wait") == 4
    assert "per_b12_v600" in deck and "per_b40_v500" in deck
    assert f"rise={modelfit.PERIODS + 1}" in deck
    assert modelfit.FIRST_OPTIONS in deck and "gminfactor=100" not in deck
    again = modelfit.settled_deck([(12, 0.6)], usual_options=False)
    assert modelfit.FIRST_OPTIONS not in again and "gminfactor=100" in again
    assert "option gminsteps=0" not in deck
    assert f"* {modelfit.PERIODS + modelfit.FIRST_SPARE}" in deck and f"* {modelfit.PERIODS + modelfit.SPARE}" in deck
    assert "option gminsteps=0" in modelfit.settled_deck([(12, 0.6)], source_stepping=True)
    quick = modelfit.settled_deck([(12, 0.6)], periods=1, quick=True)
    assert f"let wait = {modelfit.QUICK_SETTLE} * " in quick and "rise=2" in quick


def test_settled_deck_ends_at_the_last_rise_it_times():
    deck = modelfit.settled_deck([(12, 0.6), (40, 0.5)])
    assert deck.count("tran $&tstep $&tstop") == 2
    assert deck.count(f"if rises > {modelfit.PERIODS + 0.5}") == 2
    assert "if rises > 1.5" in modelfit.settled_deck([(12, 0.6)], periods=1, quick=True)
    # pauses are counted in time points: a pause on a voltage or the time moves the steps
    assert "stop when" not in deck and deck.count("stop after $&next") == 4
    assert f"let next = points + {modelfit.PAUSE_POINTS}" in deck
    # a rise counts only once its time point before lies after the wait
    assert "(time[0, points - 2] gt wait)" in deck
    # an ended or failed run is never resumed
    loop = deck[deck.index("while going > 0"):deck.index("meas tran ta")]
    assert loop.index("if time[points - 1] > tstop - tstep") < loop.index("resume")
    assert "strcmp empty $curplot const" in deck
    # delete all clears the saves too, so they are given again before each run
    assert deck.count("delete all\nsave v(outp) v(outn)\nlet next = ") == 2
    assert "end\ndelete all\nlet ta = 0\n" in deck


def test_bands_to_place_follow_the_period_line():
    # periods 200 ps to 830 ps: 3.1 GHz (322.6 ps) near band 12.3, 1.6 GHz (625 ps) near band 42.5
    bands = modelfit.bands_to_place(5e9, 1 / 830e-12)
    assert bands[0] == 12 - modelfit.GUESS_MARGIN
    assert bands[-1] == 43 + modelfit.GUESS_MARGIN
    with pytest.raises(modelfit.FitError):
        modelfit.bands_to_place(1 / 830e-12, 5e9)


def test_bands_beyond_a_used_end():
    assert modelfit.bands_beyond({10: (), 11: ()}, [9, 10, 11, 12]) == []
    assert modelfit.bands_beyond({0: (), 1: ()}, [0, 1, 2]) == []
    assert modelfit.bands_beyond({9: (), 10: ()}, [9, 10, 11]) == [7, 8]
    assert modelfit.bands_beyond({10: (), 11: ()}, [9, 10, 11]) == [12, 13]
    assert modelfit.bands_beyond({1: (), 62: ()}, [1, 62]) == [0, 63]


def test_pump_deck_takes_its_step_lines():
    fixed = modelfit.pump_deck(7)
    truncation = modelfit.pump_deck(7, step=modelfit.TRUNCATION_STEP)
    assert ".control\ntran 10p 39.5n\nmeas tran q_zero" in fixed
    assert "chgtol" not in fixed
    assert ".control\noption chgtol=1e-18 trtol=1\ntran 10p 39.5n 0 300p\nmeas tran q_zero" in truncation
    assert "vcode0 icode0 0 {1*vdd}" in truncation and "vcode3 icode3 0 {0*vdd}" in truncation


def fake_run(charges):
    def run(body, folder, name, title=None):
        code = int(name.removeprefix("pump_c"))
        return "\n".join(f"{key} = {value:.6e}" for key, value in charges[code].items()) + "\n"
    return run


def test_measure_pump_known_answer(monkeypatch, tmp_path):
    # 50 uA, FB 20 ps late at balance: in step the pump drives 1 fC down
    icp, delay = 50e-6, modelfit.PUMP_DELAY
    charges = {7: {"q_zero": -icp * 20e-12, "q_late": icp * delay, "q_early": -icp * delay},
               8: {"q_zero": icp * 5e-12, "q_late": 2 * icp * delay, "q_early": -2 * icp * delay}}
    monkeypatch.setattr(modelfit.ngspice, "run", fake_run(charges))
    found = modelfit.measure_pump([8, 7, 7], tmp_path, step=modelfit.TRUNCATION_STEP)
    assert sorted(found) == [7, 8]
    assert found[7] == (pytest.approx(50e-6, rel=1e-6), pytest.approx(20e-12, rel=1e-6))
    assert found[8] == (pytest.approx(100e-6, rel=1e-6), pytest.approx(-2.5e-12, rel=1e-6))


def test_measure_pump_missing_charge_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(modelfit.ngspice, "run", fake_run({7: {"q_zero": 0.0, "q_late": 1e-14}}))
    with pytest.raises(modelfit.ngspice.SimulationError):
        modelfit.measure_pump([7], tmp_path, step=modelfit.TRUNCATION_STEP)


def ending_run(tmp_path, stop):
    # outp is a 1 GHz sine from zero, so it rises over outn at 1, 2, 3 ... ns
    body = ["* ending", "vp outp 0 sin(0 1 1g)", "vn outn 0 0", "rp outp 0 1k", ".control",
            "let tstep = 1e-11", "let wait = 1.05e-9", f"let tstop = {stop:g}", *modelfit._ending(2),
            "let last = time[length(time) - 1]", 'echo "last = $&last"',
            "meas tran tb when v(outp)=v(outn) rise=2 td=$&wait", ".endc", ".end"]
    (tmp_path / "ending.sp").write_text("\n".join(body) + "\n")
    done = subprocess.run(["ngspice", "-b", "ending.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def test_ending_stops_soon_after_the_rises_it_needs(tmp_path):
    log = ending_run(tmp_path, 10e-9)
    found = ngspice.values(log, ["last", "tb"])
    # rises at 2, 3 and 4 ns lie after the wait: the third ends the run within a pause's points
    assert found["tb"] == pytest.approx(3e-9, abs=1e-12)
    assert 4e-9 < found["last"] <= 4e-9 + (modelfit.PAUSE_POINTS + 1) * 1e-11
    assert "run starting" not in log.lower()


def test_ending_runs_to_tstop_without_enough_rises(tmp_path):
    log = ending_run(tmp_path, 3.5e-9)
    assert ngspice.values(log, ["last"])["last"] == pytest.approx(3.5e-9, rel=1e-9)
    assert "run starting" not in log.lower()
