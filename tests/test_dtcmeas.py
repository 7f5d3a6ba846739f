"""Known answers for the dtc measurement."""

import os
import re
from pathlib import Path

import numpy as np
import pytest

from tileclock import dtcmeas
from tileclock.dtcmeas import MeasurementError

PS = 1e-12
VDD = 1.2


def pulses(rises, falls, step=1e-12, stop=None):
    """A 0 to VDD waveform with 20 ps linear edges centred on the given times."""
    stop = stop or max(falls) + 1e-9
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / 20e-12 + 0.5, 0, 1)
        down = np.clip((time - fall) / 20e-12 + 0.5, 0, 1)
        wave += VDD * (up - down)
    return time, wave


def sweep_waveforms(delay, period=2e-9, high=1.3e-9, out_high=0.2e-9):
    """in and out of a dtc whose out rises DELAY[n] after in and falls OUT_HIGH later, well before in falls."""
    rises = 1e-9 + period * np.arange(len(delay))
    time, vin = pulses(rises, rises + high)
    _, vout = pulses(rises + delay, rises + delay + out_high, stop=time[-1] + 1e-12)
    return time, vin, vout[:len(time)]


def evaluate_pwl(text, at):
    """Value of an ngspice PWL of levels written as {L*vdd} at time AT, with vdd = 1."""
    pairs = re.findall(r"([-+0-9.eE]+) \{([0-9.]+)\*vdd\}", text)
    times = np.array([float(time) for time, _ in pairs])
    levels = np.array([float(level) for _, level in pairs])
    return np.interp(at, times, levels)


# edges and delays

def test_crossing_of_a_ramp_is_exact():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.2, 1.0, 0.0])
    assert dtcmeas.crossings(time, wave, 0.6) == pytest.approx([1.5])
    assert dtcmeas.crossings(time, wave, 0.6, rising=False) == pytest.approx([2.4])


def test_delays_follow_the_rising_edges():
    delay = (300 + 3.1 * np.arange(6)) * PS
    time, vin, vout = sweep_waveforms(delay)
    assert dtcmeas.delays(time, vin, vout, VDD / 2, 6) == pytest.approx(delay, abs=0.01 * PS)


def test_falling_edge_of_out_is_not_taken():
    delay = np.array([250.0, 400.0, 310.0]) * PS
    time, vin, vout = sweep_waveforms(delay, out_high=0.5e-9)
    measured = dtcmeas.delays(time, vin, vout, VDD / 2, 3)
    assert measured == pytest.approx(delay, abs=0.01 * PS)


def test_late_out_edge_raises():
    delay = np.array([300.0, 1400.0, 300.0]) * PS
    time, vin, vout = sweep_waveforms(delay)
    with pytest.raises(MeasurementError, match="cycle 1"):
        dtcmeas.delays(time, vin, vout, VDD / 2, 3)


def test_missing_in_edges_raise():
    time, vin, vout = sweep_waveforms(np.array([300.0, 310.0]) * PS)
    with pytest.raises(MeasurementError, match="2 rising edges of in"):
        dtcmeas.delays(time, vin, vout, VDD / 2, 3)


def test_garbled_waveforms_raise():
    time, vin, vout = sweep_waveforms(np.array([300.0, 310.0]) * PS)
    broken = vin.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        dtcmeas.delays(time, broken, vout, VDD / 2, 2)
    with pytest.raises(MeasurementError, match="does not increase"):
        dtcmeas.delays(time[::-1], vin, vout, VDD / 2, 2)
    with pytest.raises(MeasurementError, match="equal 1-D arrays"):
        dtcmeas.delays(time, vin[:-5], vout, VDD / 2, 2)


# linearity

def test_linearity_of_a_known_grid():
    # 8 codes, 3 ps steps, with the step into code 4 at 6 ps and the step into code 6 at 0 ps
    steps = np.array([3, 3, 3, 6, 3, 0, 3]) * PS
    delay = 200 * PS + np.concatenate([[0], np.cumsum(steps)])
    result = dtcmeas.linearity(delay)
    assert result["offset"] == pytest.approx(200 * PS)
    assert result["full_scale"] == pytest.approx(21 * PS)
    assert result["lsb"] == pytest.approx(3 * PS)
    assert result["dnl"] == pytest.approx([0, 0, 0, 1, 0, -1, 0])
    assert result["inl"] == pytest.approx([0, 0, 0, 0, 1, 1, 0, 0])
    assert result["monotonic"] is False


def test_lsb_is_the_end_point_average():
    delay = np.array([100.0, 102.0, 108.0, 110.0]) * PS
    result = dtcmeas.linearity(delay)
    assert result["lsb"] == pytest.approx(10 / 3 * PS)
    assert result["dnl"] == pytest.approx([2 / (10 / 3) - 1, 6 / (10 / 3) - 1, 2 / (10 / 3) - 1])
    assert result["monotonic"] is True


def test_reversed_code_order_raises():
    delay = (300 + 3.0 * np.arange(10))[::-1] * PS
    with pytest.raises(MeasurementError, match="not above"):
        dtcmeas.linearity(delay)


def test_too_few_or_broken_delays_raise():
    with pytest.raises(MeasurementError):
        dtcmeas.linearity([1e-12, 2e-12])
    with pytest.raises(MeasurementError, match="not finite"):
        dtcmeas.linearity([1e-12, np.nan, 3e-12])


def test_end_points_match_the_sweep_of_a_known_line():
    delay = 270 * PS + 3.2 * PS * np.arange(256)
    sweep = dtcmeas.linearity(delay)
    ends = dtcmeas.end_points(delay[0], delay[-1])
    assert ends["full_scale"] == pytest.approx(816 * PS)
    assert ends["lsb"] == pytest.approx(3.2 * PS)
    assert ends["offset"] == pytest.approx(270 * PS)
    for name in ("full_scale", "lsb", "offset"):
        assert ends[name] == pytest.approx(sweep[name])


def test_end_points_refuse_swapped_or_broken_delays():
    with pytest.raises(MeasurementError, match="not above"):
        dtcmeas.end_points(1085 * PS, 269 * PS)
    with pytest.raises(MeasurementError, match="not finite"):
        dtcmeas.end_points(269 * PS, np.inf)
    with pytest.raises(MeasurementError, match="not finite"):
        dtcmeas.end_points(np.nan, 1085 * PS)


def test_grid_errors_find_a_bow_inside_a_segment():
    codes = np.arange(256)
    bow = np.where(codes // 32 == 2, 0.01 * (codes % 32) * (32 - codes % 32), 0.0)
    delay = (250 + 3.1 * codes + bow) * PS
    errors = dtcmeas.grid_errors(delay)
    assert errors[80] == pytest.approx(2.56 * PS, abs=1e-3 * PS)
    assert errors[72] == pytest.approx(0.01 * 8 * 24 * PS, abs=1e-3 * PS)
    assert np.max(np.abs(np.delete(errors, range(65, 96)))) < 1e-3 * PS
    assert dtcmeas.worst(errors) == pytest.approx(2.56 * PS, abs=1e-3 * PS)


def test_grid_errors_take_the_sign_of_the_delay_and_see_the_last_segment():
    codes = np.arange(256)
    delay = (250 + 3.1 * codes) * PS
    delay[100] -= 1.5 * PS
    delay[240] += 0.7 * PS
    errors = dtcmeas.grid_errors(delay)
    assert errors[100] == pytest.approx(-1.5 * PS)
    assert errors[240] == pytest.approx(0.7 * PS)
    assert dtcmeas.grid_errors(delay * 2)[100] == pytest.approx(-3.0 * PS)


def test_grid_errors_of_a_grid_code_are_zero():
    delay = (250 + 3.1 * np.arange(256) + np.sin(np.arange(256))) * PS
    errors = dtcmeas.grid_errors(delay)
    assert errors[list(dtcmeas.GRID_CODES)] == pytest.approx(np.zeros(9), abs=1e-18)


def test_grid_errors_refuse_a_short_or_broken_sweep():
    delay = (250 + 3.1 * np.arange(256)) * PS
    with pytest.raises(MeasurementError, match="every code"):
        dtcmeas.grid_errors(delay[:200])
    with pytest.raises(MeasurementError, match="every code"):
        dtcmeas.grid_errors(delay.reshape(16, 16))
    broken = delay.copy()
    broken[17] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        dtcmeas.grid_errors(broken)
    with pytest.raises(MeasurementError, match="must rise"):
        dtcmeas.grid_errors(delay, codes=(0, 64, 32, 255))


def test_worst_picks_the_largest_magnitude_in_either_order():
    small = np.array([0.1, -0.2, 0.15])
    large = np.array([0.05, -0.45, 0.3])
    assert dtcmeas.worst(small, large) == pytest.approx(0.45)
    assert dtcmeas.worst(large, small) == pytest.approx(0.45)
    assert dtcmeas.worst(np.array([0.3]), np.array([-0.4])) == pytest.approx(0.4)
    with pytest.raises(MeasurementError):
        dtcmeas.worst(small, np.array([]))


# stimulus

def test_code_bits_are_set_before_each_rising_edge():
    codes = [0, 255, 1, 128, 77, 254, 3]
    for bit in range(dtcmeas.BITS):
        text = dtcmeas.code_source(codes, bit)
        for cycle, code in enumerate(codes):
            at = dtcmeas.rising_edge(cycle) - dtcmeas.SETUP + 1e-12
            assert evaluate_pwl(text, at) == (code >> bit) & 1, (bit, cycle)


def test_div_is_high_for_the_short_window():
    text = dtcmeas.div_source(3)
    for cycle in range(3):
        edge = dtcmeas.rising_edge(cycle)
        assert evaluate_pwl(text, edge - 0.1e-9) == 0
        assert evaluate_pwl(text, edge) == pytest.approx(0.5)
        assert evaluate_pwl(text, edge + dtcmeas.HIGH - 0.1e-9) == 1
        assert evaluate_pwl(text, edge + dtcmeas.HIGH) == pytest.approx(0.5)


def test_div_high_time_follows_its_argument():
    text = dtcmeas.div_source(2, high=dtcmeas.LOOP_HIGH)
    for cycle in range(2):
        edge = dtcmeas.rising_edge(cycle)
        assert evaluate_pwl(text, edge + dtcmeas.LOOP_HIGH - 0.1e-9) == 1
        assert evaluate_pwl(text, edge + dtcmeas.LOOP_HIGH) == pytest.approx(0.5)
        assert evaluate_pwl(text, edge + dtcmeas.LOOP_HIGH + 0.1e-9) == 0
    assert dtcmeas.rising_edge(1) - dtcmeas.LOOP_HIGH - dtcmeas.SETUP > 2 * dtcmeas.EDGE


def test_grid_codes():
    assert dtcmeas.GRID_CODES == (0, 32, 64, 96, 128, 160, 192, 224, 255)


def test_deck_wires_the_ports_in_order():
    text = dtcmeas.deck([5, 6], trim=1)
    assert "xdtc vddtc 0 in code0 code1 code2 code3 code4 code5 code6 code7 trim ibias out dtc" in text
    assert "vtrim ts 0 {1*vdd}" in text
    for bit in range(dtcmeas.BITS):
        assert f"rc{bit} cs{bit} code{bit} " in text
    loads = text.split("xdtc")[1].splitlines()
    assert not any(line.startswith(("xpfd", "xsmp", "xff")) for line in loads)


def test_stand_in_load_is_the_clock_input_of_the_kit_flip_flop():
    loads = dtcmeas.deck([5, 6], trim=0).split("xdtc")[1].splitlines()
    gates = sorted((line.split()[5], line.split()[6]) for line in loads
                   if line.startswith("x") and line.split()[2] == "out")
    assert gates == [("sg13_lv_nmos", "w=0.74u"), ("sg13_lv_pmos", "w=1.12u")]
    drains = {line.split()[1] for line in loads if line.startswith("x") and line.split()[2] == "out"}
    assert drains == {"clkneg"}
    assert "cclkneg clkneg 0 6f" in loads and "cload out 0 10f" in loads


def test_stand_in_sizes_are_the_kit_flip_flop_clock_input():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is needed to read the kit's flip-flop")
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    cell = re.search(r"^\.subckt sg13g2_dfrbp_1 .*?^\.ends", kit, re.M | re.S | re.I).group(0)

    def model_and_width(line):
        model, width = line.split()[5:7]
        number, unit = re.fullmatch(r"w=([0-9.]+)([nu])", width).groups()
        return model, round(float(number) * {"n": 1e-3, "u": 1.0}[unit], 4)

    on_clock = sorted(model_and_width(line) for line in cell.splitlines() if line.split()[2:3] == ["CLK"])
    stand_in = sorted(model_and_width(line) for line in dtcmeas.CLOCK_INPUT if line.startswith("x"))
    assert on_clock == [("sg13_lv_nmos", 0.74), ("sg13_lv_pmos", 1.12)]
    assert stand_in == on_clock


def test_deck_saves_only_what_the_sweep_reads():
    control = dtcmeas.deck([5, 6], trim=0).split(".control")[1].splitlines()
    save = control.index("save v(in) v(out) v(vdd) i(vdtc)")
    assert save < next(index for index, line in enumerate(control) if line.startswith("tran "))
    assert any(line.startswith("wrdata ") and line.endswith(" v(in) v(out) v(vdd)") for line in control)
    assert any("i(vdtc)" in line for line in control if line.startswith("meas "))


def pwl_times(text):
    return {round(float(time), 15) for time, _ in re.findall(r"([-+0-9.eE]+) \{([0-9.]+)\*vdd\}", text)}


def test_loose_deck_runs_the_tran_card_and_reads_after_the_last_resume():
    text = dtcmeas.deck([5, 6, 7], trim=0, loose=True)
    netlist, control = text.split(".control")
    assert re.search(r"^\.tran 1n \S+$", netlist, re.M)
    control = control.splitlines()
    assert not any(line.startswith("tran ") for line in control)
    assert control.index("save v(in) v(out) v(vdd) i(vdtc)") < control.index("run")
    last = max(index for index, line in enumerate(control) if line == "resume")
    assert control[last - 1] == f"option {dtcmeas.LOOSE}"
    reads = [index for index, line in enumerate(control) if line.startswith(("meas ", "wrdata "))]
    assert len(reads) == 2 and min(reads) > last
    assert "stop " not in dtcmeas.deck([5, 6, 7], trim=0)


def test_tight_window_opens_on_the_div_edge_and_closes_by_its_fall():
    cycles = 12
    control = dtcmeas.idle_control(cycles, high=dtcmeas.LOOP_HIGH)
    edges = pwl_times(dtcmeas.div_source(cycles, high=dtcmeas.LOOP_HIGH))

    def times(name):
        base, step = re.search(rf"^let {name} = (\S+) \+ cycle \* (\S+)$", "\n".join(control), re.M).groups()
        return [round(float(base) + cycle * float(step), 15) for cycle in range(cycles)]

    opens, closes = times("edge"), times("fall")
    for cycle in range(cycles):
        rise = dtcmeas.rising_edge(cycle)
        assert opens[cycle] == pytest.approx(rise - dtcmeas.EDGE / 2, abs=1e-15) and opens[cycle] in edges
        assert closes[cycle] == pytest.approx(rise + dtcmeas.LOOP_HIGH + dtcmeas.EDGE / 2, abs=1e-15)
        assert closes[cycle] in edges
    assert f"stop when time = {opens[0]:.6g}" not in control
    assert f"stop when time = {closes[0]:.6g}" in control
    assert control.index(f"option {dtcmeas.LOOSE}") < control.index(f"option {dtcmeas.TIGHT}")
    assert 1.26 / 2 < dtcmeas.OUT_HIGH < 1.14


def test_idle_control_pauses_twice_a_cycle():
    control = dtcmeas.idle_control(5)
    loop = control[control.index("while cycle < 5") + 1:control.index("end")]
    assert control[:control.index("run")].count("resume") == 0
    assert sum(line.startswith("stop ") for line in control[:control.index("run")]) == 2
    assert sum(line.startswith("stop ") for line in loop) == 3
    assert loop.count("resume") == 2 and loop.count("delete all") == 2


def pause_log(pauses, starts=1, restart=False):
    lines = ["Initial Transient Solution"] * starts
    lines += [f"{number} : condition met: stop  when time = 1e-09" for number in range(pauses)]
    return "\n".join(lines + (["Note: run starting"] if restart else []))


def test_pauses_are_counted():
    dtcmeas.check_pauses(pause_log(9), 5)
    for pauses in (8, 10, 0):
        with pytest.raises(MeasurementError, match="paused"):
            dtcmeas.check_pauses(pause_log(pauses), 5)


def test_a_restarted_or_garbled_sweep_fails():
    with pytest.raises(MeasurementError, match="more than once"):
        dtcmeas.check_pauses(pause_log(9, restart=True), 5)
    with pytest.raises(MeasurementError, match="more than once"):
        dtcmeas.check_pauses(pause_log(9, starts=2), 5)
    with pytest.raises(MeasurementError):
        dtcmeas.check_pauses("", 5)


def test_real_load_replaces_the_stand_in(monkeypatch):
    monkeypatch.setattr(dtcmeas, "cells", lambda: {"dtc", "pfd", "sampler"})
    loads = dtcmeas.deck([5, 6], trim=0, real=True).split("xdtc")[1].splitlines()
    assert "xpfd vdd 0 0 out up upb dn dnb pfd" in loads
    assert not any(line.startswith(("xfbn", "xfbp", "cclkneg", "cload")) for line in loads)


def bias_ports():
    text = (Path(dtcmeas.__file__).resolve().parent.parent / "spice" / "bias.spice").read_text()
    return re.search(r"^\.subckt bias (.*)$", text, re.M).group(1).split()


def test_bias_cell_feeds_ibias_from_its_dtc_output(monkeypatch):
    monkeypatch.setattr(dtcmeas, "cells", lambda: {"dtc", "pfd", "sampler", "bias"})
    text = dtcmeas.deck([5, 6], trim=0, real=True, bias_cell=True)
    line = next(line for line in text.splitlines() if line.startswith("xbias "))
    nets = line.split()[1:-1]
    assert line.split()[-1] == "bias"
    assert dict(zip(bias_ports(), nets))["ib_dtc"] == "ibias"
    assert [port for port, net in zip(bias_ports(), nets) if net == "ibias"] == ["ib_dtc"]
    assert "iib " not in text


def test_ideal_bias_is_50_ua_and_a_missing_bias_cell_fails(monkeypatch):
    monkeypatch.setattr(dtcmeas, "cells", lambda: {"dtc", "pfd", "sampler"})
    assert "iib vdd ibias pwl(0 0 1n 50u)" in dtcmeas.deck([5, 6], trim=0, real=True)
    assert "xbias" not in dtcmeas.deck([5, 6], trim=0, real=True)
    with pytest.raises(MeasurementError, match="bias cell"):
        dtcmeas.deck([5, 6], trim=0, real=True, bias_cell=True)


def test_grid_for_the_loop_uses_the_bias_cell_and_the_long_pulse(monkeypatch):
    calls = []

    def fake_sweep(folder, name, codes, trim, real=False, bias_cell=False, high=dtcmeas.HIGH, loose=False):
        calls.append((name, tuple(codes), real, bias_cell, high))
        return np.arange(len(codes)) * PS, 60e-6

    monkeypatch.setattr(dtcmeas, "sweep", fake_sweep)
    dtcmeas.grid("unused")
    dtcmeas.grid("unused", trim=1, in_loop=False)
    assert calls[0] == ("grid_trim0", dtcmeas.GRID_CODES, True, True, dtcmeas.LOOP_HIGH)
    assert calls[1] == ("grid_trim1_sweep_bias", dtcmeas.GRID_CODES, True, False, dtcmeas.HIGH)


# run kinds

def test_a_mismatch_sample_or_a_hand_run_sweeps_every_code():
    assert dtcmeas.every_code({"SIGNOFF_DIR": "run", "SIGNOFF_SEED": "3"}) is True
    assert dtcmeas.every_code({"SIGNOFF_DIR": "run", "SIGNOFF_SEED": "10001"}) is True
    assert dtcmeas.every_code({}) is True


def test_a_plain_signoff_run_takes_the_ends_alone():
    assert dtcmeas.every_code({"SIGNOFF_DIR": "run", "SIGNOFF_SEED": ""}) is False
    assert dtcmeas.every_code({"SIGNOFF_DIR": "run", "SIGNOFF_SEED": " "}) is False


def test_a_signoff_run_without_a_seed_variable_fails():
    with pytest.raises(MeasurementError, match="SIGNOFF_SEED"):
        dtcmeas.every_code({"SIGNOFF_DIR": "run"})


def test_ends_take_code_0_and_the_settled_code_255(monkeypatch):
    asked = {}

    def sweep(folder, name, codes, trim):
        asked.update(codes=list(codes), trim=trim)
        # code 255 creeps up over its first cycles, as the ramp current settles
        delay = [270 * PS] + [(1086 - 2.3 * 0.3 ** cycle) * PS for cycle in range(len(codes) - 1)]
        return np.array(delay), 60e-6

    monkeypatch.setattr(dtcmeas, "sweep", sweep)
    first, last = dtcmeas.ends("unused", "ends_trim1", trim=1)
    assert asked["trim"] == 1
    assert asked["codes"] == [0] + [255] * (dtcmeas.WARMUP + 1)
    assert first == pytest.approx(270 * PS)
    assert last == pytest.approx(1086 * PS, abs=0.01 * PS)


def test_ends_pass_the_deck_options_to_the_sweep(monkeypatch):
    asked = {}

    def sweep(folder, name, codes, trim, **options):
        asked.update(options)
        return np.array([250 * PS] + [900 * PS] * (len(codes) - 1)), 60e-6

    monkeypatch.setattr(dtcmeas, "sweep", sweep)
    first, last = dtcmeas.ends("unused", "ends_trim0", trim=0, real=True, bias_cell=True,
                               high=dtcmeas.LOOP_HIGH, loose=True)
    assert asked == {"real": True, "bias_cell": True, "high": dtcmeas.LOOP_HIGH, "loose": True}
    assert (first, last) == (250 * PS, 900 * PS)


def _failing_loose_run(tmp_path, message, calls):
    def run(body, folder, name, title=None):
        calls.append((name, "stop when" in body))
        if "stop when" in body:
            (Path(folder) / f"{name}.log").write_text(f"5 : condition met\ndoAnalyses: {message}\n")
            raise dtcmeas.ngspice.SimulationError("the run's control lost its loop vector")
        raise dtcmeas.ngspice.SimulationError("tight run reached")
    return run


def test_a_sweep_that_lost_a_pause_at_the_iteration_limit_runs_again_tight(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(dtcmeas.ngspice, "run", _failing_loose_run(tmp_path, dtcmeas.ITERATION_LIMIT, calls))
    with pytest.raises(dtcmeas.ngspice.SimulationError, match="tight run reached"):
        dtcmeas.sweep(tmp_path, "trim1", [0, 1], trim=1, loose=True)
    assert calls == [("trim1", True), ("trim1_tight", False)]


def test_a_loose_sweep_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(dtcmeas.ngspice, "run", _failing_loose_run(tmp_path, "timestep too small", calls))
    with pytest.raises(dtcmeas.ngspice.SimulationError, match="lost its loop vector"):
        dtcmeas.sweep(tmp_path, "trim1", [0, 1], trim=1, loose=True)
    assert calls == [("trim1", True)]
