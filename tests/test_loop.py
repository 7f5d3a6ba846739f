"""Tests of the loop benches' shared code and of the ring and mmd bench models."""

import re

import numpy as np
import pytest

from tileclock import loop, measure, ngspice

CURVE = loop.RingFit(21, loop.RING_POINTS,
                     np.array([2.385, 2.396, 2.419, 2.480, 2.572, 2.595, 2.597]) * 1e9, 0.2e-12)


# ring fit

def test_vctrl_for_inverts_the_table():
    for target in (2.39e9, 2.437e9, 2.58e9):
        volts = CURVE.vctrl_for(target)
        table_v, table_f = CURVE.table()
        assert np.interp(volts, table_v, table_f) == pytest.approx(target, rel=1e-9)


def test_table_keeps_the_measured_points():
    volts, freq = CURVE.table(points=7)
    assert np.allclose(volts, CURVE.vctrl)
    assert np.allclose(freq, CURVE.freq)


def test_gain_is_the_local_slope():
    # between 0.5 V and 0.6 V the curve rises 61 MHz in 0.1 V
    assert 400e6 < CURVE.gain(2.45e9) < 800e6
    assert CURVE.window_gain() == pytest.approx((2.597e9 - 2.385e9) / 0.6, rel=1e-6)


def test_gain_in_place_scales_the_table_by_its_shift():
    shifted = loop.RingFit(CURVE.band, CURVE.vctrl, CURVE.freq, shift=1.01)
    relative = CURVE.gain(2.45e9) / 2.45e9 * 1e6
    assert CURVE.gain_in_place_ppm(2.45e9) == pytest.approx(relative)
    assert shifted.gain_in_place_ppm(2.45e9 * 1.01) == pytest.approx(relative)


def test_ring_fit_refuses_bad_curves():
    with pytest.raises(loop.LoopError):
        loop.RingFit(1, [0.3, 0.6], [2e9, 2.1e9])
    with pytest.raises(loop.LoopError):
        loop.RingFit(1, [0.3, 0.6, 0.9], [2.2e9, 2.1e9, 2.3e9])
    with pytest.raises(loop.LoopError):
        CURVE.vctrl_for(3e9)


def test_icode_sets_the_nominal_loop_gain():
    # 13 MHz/V at N = 24.37 and 100 uA is code 15; twice the gain halves the current
    assert loop.icode_for(13e6 * loop.WORD) == 15
    assert loop.icode_for(26e6 * loop.WORD) == 7


def test_bits_least_significant_first():
    assert loop.bits(21, loop.BAND_BITS) == {"band0": 1, "band1": 0, "band2": 1, "band3": 0, "band4": 1, "band5": 0}
    with pytest.raises(loop.LoopError):
        loop.bits(64, loop.BAND_BITS)


# figures

def pulses(time, rises, vdd=1.2, width=2e-9, edge=20e-12):
    """Pulses of WIDTH with linear edges centred on RISES."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        wave += vdd * (up - down)
    return wave


def record(moduli, phase_ps, frequency):
    """A loop record: div rises after each modulus, fb follows a REF at 100 MHz by phase_ps."""
    vdd = 1.2
    period = 1 / frequency
    div_rise = 5e-9 + np.concatenate(([0.0], np.cumsum(moduli))) * period
    ref_rise = 5.3e-9 + np.arange(len(moduli) + 1) * loop.REF_PERIOD
    fb_rise = ref_rise + np.asarray(phase_ps) * 1e-12
    time = np.arange(0, div_rise[-1] + 3e-9, 5e-12)

    table = {"time": time, "ref_pfd": pulses(time, ref_rise), "fb": pulses(time, fb_rise),
             "div": pulses(time, div_rise), "vctrl": np.full_like(time, 0.5)}
    # each modulus is set 4 ns before the div edge that starts its period
    changes = np.concatenate(([0.0], div_rise[1:-1] - 4e-9))
    held = np.concatenate((moduli, [moduli[-1]]))
    index = np.searchsorted(changes, time, side="right") - 1
    for bit, name in enumerate(loop.MODULUS_BITS):
        table[f"{name}_buf"] = vdd * ((held[index] >> bit) & 1)
    return table


def test_settle_figures_from_a_known_record():
    moduli = [24, 25, 24] * 10
    frequency = np.mean(moduli) / loop.REF_PERIOD * (1 + 50e-6)
    phase = np.zeros(31)
    phase[-5] = 30.0
    phase[-3] = -42.0
    found = loop.settle_figures(record(moduli, phase, frequency), 1.2, target_hz=np.mean(moduli) / loop.REF_PERIOD)
    assert found["freq_error_ppm"] == pytest.approx(50, abs=1)
    assert found["phase_error_ps"] == pytest.approx(42, abs=1)


def test_moduli_read_at_div_edges():
    moduli = [24, 25, 16, 32, 24]
    table = record(moduli, np.zeros(6), 2.4e9)
    div_rise = measure.edges(table["time"], table["div"], 0.6)
    assert loop.moduli_at(table["time"], table, div_rise, 0.6)[:-1].tolist() == moduli


def test_settle_figures_need_enough_cycles():
    with pytest.raises(loop.LoopError):
        loop.settle_figures(record([24] * 5, np.zeros(6), 2.4e9), 1.2)


def test_phase_track_signs_late_fb_positive():
    table = record([24, 25] * 4, [10, 20, -30, 0, 5, 5, 5, 5, 5], 2.437e9)
    _, errors = loop.phase_track(table, 1.2)
    assert errors[:3] == pytest.approx([10, 20, -30], abs=0.5)


def start_record(frequency, first_div, end=16e-9, step=2e-12, fb_delay=300e-12):
    """outp - outn as a sine at FREQUENCY, one div pulse rising at FIRST_DIV and fb FB_DELAY later."""
    time = np.arange(0, end, step)
    swing = 0.2 * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "outp": 0.6 + swing / 2, "outn": 0.6 - swing / 2,
            "div": pulses(time, [first_div]) if first_div else np.zeros_like(time),
            "fb": pulses(time, [first_div + fb_delay]) if first_div else np.zeros_like(time)}


@pytest.mark.parametrize("error_ppm", [-2000, 250])
def test_start_reads_the_frequency_before_the_first_div_edge(error_ppm):
    target = loop.WORD / loop.REF_PERIOD
    first_div, first_fb, error = loop.start_of(start_record(target * (1 + error_ppm * 1e-6), 14.3e-9), 1.2)
    assert first_div == pytest.approx(14.3e-9, abs=1e-12)
    assert first_fb == pytest.approx(14.6e-9, abs=1e-12)
    assert error == pytest.approx(error_ppm, abs=20)


def test_start_reads_a_placing_run_stopped_with_div_and_fb_high():
    target = loop.WORD / loop.REF_PERIOD
    table = start_record(target * (1 + 150e-6), 14.3e-9)
    last = np.argmax((table["div"] > 0.6) & (table["fb"] > 0.6))
    stopped = {name: values[:last + 1] for name, values in table.items()}
    first_div, first_fb, error = loop.start_of(stopped, 1.2)
    assert first_fb == pytest.approx(14.6e-9, abs=1e-12)
    assert (first_div, error) == pytest.approx(loop.start_of(table, 1.2)[::2], rel=1e-9)


def test_start_needs_a_div_edge_after_the_settling_time():
    with pytest.raises(loop.LoopError, match="no rising edge"):
        loop.start_of(start_record(2.437e9, None), 1.2)
    with pytest.raises(loop.LoopError, match="no rising edge"):
        loop.start_of(start_record(2.437e9, 3e-9, end=4.5e-9), 1.2)
    table = start_record(2.437e9, 14.3e-9)
    table["fb"] = np.zeros_like(table["time"])
    with pytest.raises(loop.LoopError, match="fb has no rising edge"):
        loop.start_of(table, 1.2)


def test_start_needs_oscillator_edges():
    table = start_record(2.437e9, 14.3e-9)
    table["outp"] = table["outn"] + 0.1
    with pytest.raises(ValueError):
        loop.start_of(table, 1.2)


def test_next_vctrl_along_the_first_gain_then_the_measured_one():
    assert loop.next_vctrl([(0.5, 1000.0)], 10000.0) == pytest.approx(0.4)
    assert loop.next_vctrl([(0.5, 1000.0), (0.4, -500.0)], 10000.0) == pytest.approx(0.4 + 500 / 15000)
    assert loop.next_vctrl([(0.4, -500.0), (0.5, 1000.0)], 10000.0) == pytest.approx(0.4 + 500 / 15000)


def test_corrected_vctrl_keeps_a_close_start_and_moves_a_far_one_along_the_gain():
    assert loop.corrected_vctrl(0.5, 80.0, 10000.0, 100) == 0.5
    assert loop.corrected_vctrl(0.5, -80.0, 10000.0, 100) == 0.5
    assert loop.corrected_vctrl(0.5, 1000.0, 10000.0, 100) == pytest.approx(0.4)
    assert loop.corrected_vctrl(0.5, -1000.0, 10000.0, 100) == pytest.approx(0.6)
    assert loop.corrected_vctrl(0.5, 1000.0, 20000.0, 100) == pytest.approx(0.45)


def test_corrected_vctrl_refuses_a_missing_error_and_the_window_ends():
    with pytest.raises(loop.LoopError, match="not a number"):
        loop.corrected_vctrl(0.5, float("nan"), 10000.0, 100)
    with pytest.raises(loop.LoopError, match="outside the control window"):
        loop.corrected_vctrl(0.4, 2000.0, 10000.0, 100)


def test_iterate_vctrl_converges_on_a_curved_ring():
    # 0 ppm at 0.55 V, the gain rising toward the window's top as the varactors' does
    def error_at(vctrl, index):
        return 1.5e5 * (vctrl - 0.55) + 2e5 * (vctrl - 0.55) ** 2, index

    vctrl, error, result, runs = loop.iterate_vctrl(error_at, 0.45, 1e5, 100, 5, "ring")
    assert abs(error) <= 100
    assert vctrl == pytest.approx(0.55, abs=1e-3)
    assert result == runs - 1 and 2 <= runs <= 5


def test_iterate_vctrl_fails_when_the_runs_run_out():
    with pytest.raises(loop.LoopError, match="ring stays over 100 ppm after 1 runs"):
        loop.iterate_vctrl(lambda vctrl, index: (5000.0, None), 0.5, 1e5, 100, 1, "ring")


def test_next_vctrl_refuses_a_falling_gain_and_the_window_ends():
    with pytest.raises(loop.LoopError, match="speed up"):
        loop.next_vctrl([(0.5, 1000.0), (0.4, 2000.0)], 10000.0)
    with pytest.raises(loop.LoopError, match="outside the control window"):
        loop.next_vctrl([(0.4, 2000.0)], 10000.0)


# core netlist

def test_core_ports_match_the_top_netlist():
    text = loop.TOP.read_text()
    header = text[text.index(".subckt tileclock_core"):text.index("\n\n", text.index(".subckt tileclock_core"))]
    ports = header.replace("\n+", " ").split()[2:]
    assert ports == loop.core_ports()


def test_mixed_core_swaps_only_the_named_blocks(tmp_path):
    lines, name = loop.core_netlist(tmp_path, ["pfd", "cp"])
    assert name == "tileclock_core_mixed"
    core = (tmp_path / "tileclock_core_mixed.spice").read_text()
    assert " pfd_model" in core and " cp_model" in core
    assert " dtc_model" not in core and core.count("sg13g2_buf_1") == 35
    with pytest.raises(loop.LoopError):
        loop.core_netlist(tmp_path, ["ring"])


# bench models in ngspice

def model_deck(body):
    return "\n".join([f'.include "{loop.MODELS / "ring_model.spice"}"',
                      f'.include "{loop.MODELS / "mmd_model.spice"}"', body])


def test_ring_model_frequency_at_constant_vctrl(tmp_path):
    # 24 ring cycles a div period at a fixed modulus; the div edges carry the ring's phase
    models = loop.LoopModels(ring=CURVE, mmd_latency=0.5e-9)
    for target in (2.39e9, 2.437e9):
        body = model_deck("\n".join([
            models.params(), "vdd vdd 0 {vdd}", "vone one 0 {vdd}",
            f"vc vctrl 0 {CURVE.vctrl_for(target):.9f}",
            "xring vctrl 0 0 0 0 0 0 0 ib ck ring_model",
            "xmmd vdd 0 ck vcm 0 0 0 one one 0 0 ibm div div4 mmd_model",
            ".control", "tran 1n 210n 0 20p", "wrdata div.txt v(div)", ".endc"]))
        ngspice.run(body, tmp_path, "ring_model")
        table = ngspice.read_wrdata(tmp_path / "div.txt", ["div"])
        rise = measure.edges(table["time"], table["div"], 0.6)
        assert rise.size >= 15
        assert 24 / np.mean(np.diff(rise)) == pytest.approx(target, rel=1e-6)


def test_mmd_model_divides_by_the_latched_modulus(tmp_path):
    # modulus 24 until 30 ns, then 25; sync released at 2 ns
    models = loop.LoopModels(ring=CURVE, mmd_latency=0.5e-9)
    target = 2.437e9
    levels = {"p0": "0", "p1": "0", "p2": "0", "p3": "{vdd}", "p4": "{vdd}", "ext": "0"}
    sources = [f"v{name} {name} 0 {level}" for name, level in levels.items() if name != "p0"]
    sources.append("vp0 p0 0 pwl(0 0 30n 0 30.05n {vdd})")
    body = model_deck("\n".join([
        models.params(), *sources,
        "vsync sync 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        f"vc vctrl 0 {CURVE.vctrl_for(target):.9f}",
        "xring vctrl 0 0 0 0 0 0 0 ib ck ring_model",
        "xmmd vdd 0 ck vcm p0 p1 p2 p3 p4 ext sync ibm div div4 mmd_model",
        "vdd vdd 0 {vdd}",
        ".control", "tran 1n 80n", "wrdata mmd.txt v(div)", ".endc"]))
    ngspice.run(body, tmp_path, "mmd_model")
    table = ngspice.read_wrdata(tmp_path / "mmd.txt", ["div"])
    rise = measure.edges(table["time"], table["div"], 0.6)
    cycles = np.diff(rise) * target
    # the period that starts after 30 ns takes the new modulus
    expected = [24 if start < 30e-9 else 25 for start in rise[:-1]]
    assert np.round(cycles).tolist() == expected
    assert np.max(np.abs(cycles - expected)) < 0.01
    # first edge 24 ring cycles after the last ring edge with sync high, plus the latency
    ring_edges = (np.arange(200) + 0.5) / target
    last_high = ring_edges[ring_edges < 2.05e-9][-1]
    assert rise[0] == pytest.approx(last_high + 24 / target + 0.5e-9, abs=3e-12)


def test_div2_model_halves_the_ring_with_complementary_edges(tmp_path):
    models = loop.LoopModels(ring=CURVE, mmd_latency=0.5e-9)
    target = 2.437e9
    body = "\n".join([
        f'.include "{loop.MODELS / "ring_model.spice"}"', f'.include "{loop.MODELS / "div2_model.spice"}"',
        models.params(), "vdd vdd 0 {vdd}", "vcm vcm 0 0.85",
        f"vc vctrl 0 {CURVE.vctrl_for(target):.9f}",
        "xring vctrl 0 0 0 0 0 0 0 ib ck ring_model",
        "xdiv2 vdd 0 ck vcm ibd outp outn div2_model",
        "cp outp 0 10f", "cn outn 0 10f",
        ".control", "tran 10p 20n 0 5p", "wrdata div2.txt v(outp) v(outn)", ".endc"])
    ngspice.run(body, tmp_path, "div2_model")
    table = ngspice.read_wrdata(tmp_path / "div2.txt", ["outp", "outn"])
    middle = 1.2 - models.div2_swing / 2
    rise_p = measure.edges(table["time"], table["outp"], middle)
    rise_n = measure.edges(table["time"], table["outn"], middle)
    assert rise_p.size >= 20 and rise_n.size >= 20
    assert 1 / np.mean(np.diff(rise_p)) == pytest.approx(target / 2, rel=1e-4)
    # outn rises half a period after outp, at outp's falling edge
    fall_p = measure.edges(table["time"], table["outp"], middle, rising=False)
    pairs = [fall_p[np.argmin(np.abs(fall_p - edge))] - edge for edge in rise_n[2:]]
    assert np.max(np.abs(pairs)) < 0.2e-12
    assert rise_n[2] - rise_p[rise_p < rise_n[2]][-1] == pytest.approx(1 / target, rel=1e-3)


@pytest.mark.parametrize("held", [False, True])
def test_held_outputs_stop_div2_and_div4_but_not_div(tmp_path, held):
    models = loop.LoopModels(ring=CURVE, mmd_latency=0.5e-9, held_outputs=held)
    target = 2.437e9
    modulus = {"p0": 0, "p1": 0, "p2": 0, "p3": 1, "p4": 1, "ext": 0}
    body = "\n".join([
        loop.loop_models(tmp_path, models).rstrip(),
        "vdd vdd 0 {vdd}", "vcm vcm 0 0.85",
        f"vc vctrl 0 {CURVE.vctrl_for(target):.9f}",
        *[f"vb{bit} band{bit}_buf 0 0" for bit in range(6)],
        *[f"v{name} {name}_buf 0 {{{level}*vdd}}" for name, level in modulus.items()],
        "vsync sync_buf 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        "cp div2p 0 10f", "cn div2n 0 10f", "c4 div4 0 10f",
        ".control", "tran 10p 40n", "wrdata out.txt v(div) v(div4) v(div2p) v(div2n)", ".endc"])
    ngspice.run(body, tmp_path, "held")
    table = ngspice.read_wrdata(tmp_path / "out.txt", ["div", "div4", "div2p", "div2n"])

    div = measure.edges(table["time"], table["div"], 0.6)
    assert div.size >= 3
    assert np.diff(div) * target == pytest.approx(24, abs=0.01)

    div4 = measure.edges(table["time"], table["div4"], 0.6)
    div2 = measure.edges(table["time"], table["div2p"], 1.2 - models.div2_swing / 2)
    if held:
        assert div4.size == 0 and div2.size == 0
        for name in ("div4", "div2p", "div2n"):
            assert np.ptp(table[name][table["time"] > 1e-9]) < 1e-3
    else:
        assert 1 / np.mean(np.diff(div4)) == pytest.approx(target / 4, rel=1e-4)
        assert 1 / np.mean(np.diff(div2)) == pytest.approx(target / 2, rel=1e-4)


def test_settle_deck_holds_outbuf_and_fcnt_and_keeps_the_tight_tolerance(tmp_path):
    fits = loop.Fits(ring=CURVE, vctrl=0.5, icode=11, dtc_delays=np.linspace(100e-12, 900e-12, 9),
                     refbuf_delay=80e-12, mmd_latency=1.0e-9)
    body, stop, windows = loop.settle_deck(tmp_path, fits)
    pauses = windows.pauses
    assert "mmd_div4_on=0" in body
    assert re.search(r"^xdiv2 vdd 0 div2_clock .* div2_model$", body, re.M)
    assert re.search(r"^adiv2_clock div2_clock \w+$", body, re.M)
    assert f".tran 1e-10 {stop:.7g} 0 2e-10\n" in body
    assert stop > loop.SETTLE_CYCLES * loop.REF_PERIOD
    # a window around every REF edge, the last one open until the end
    assert pauses == 2 * (loop.SETTLE_CYCLES + 1) - 1
    control = body[body.index(".control"):]
    assert "option trtol=1\nresume\nrusage" in control


def window_times(first_ref, stop):
    """(opens, closes) that a tight_windows control pauses at, from its own lines."""
    lines, pauses = loop.tight_windows(first_ref, stop)
    text = "\n".join(lines)
    first_open = float(re.search(r"^stop when time > (\S+)$", text, re.M)[1])
    close = float(re.search(r"^let close = (\S+) \+ cycle", text, re.M)[1])
    repeats = int(re.search(r"^while cycle < (\d+)$", text, re.M)[1])
    opens = first_open + np.arange(repeats + 1) * loop.REF_PERIOD
    closes = close + np.arange(repeats) * loop.REF_PERIOD
    last = re.findall(r"^stop when time > ([-+.\de]+)$", text, re.M)[1:]
    return opens, np.concatenate((closes, [float(value) for value in last])), pauses


@pytest.mark.parametrize("tail", [1e-9, 2e-9])
def test_tight_windows_bracket_every_ref_edge(tail):
    first_ref = 10.3e-9
    edges = first_ref + np.arange(5) * loop.REF_PERIOD
    stop = edges[-1] + tail
    opens, closes, pauses = window_times(first_ref, stop)
    assert opens == pytest.approx(edges - loop.TIGHT_BEFORE)
    if tail > loop.TIGHT_AFTER:
        assert closes == pytest.approx(edges + loop.TIGHT_AFTER)
    else:
        # the last window runs to the end
        assert closes == pytest.approx(edges[:-1] + loop.TIGHT_AFTER)
    assert pauses == opens.size + closes.size


def test_tight_windows_need_room_before_the_first_edge():
    with pytest.raises(loop.LoopError):
        loop.tight_windows(loop.TIGHT_BEFORE / 2, 50e-9)
    with pytest.raises(loop.LoopError):
        loop.tight_windows(10e-9, 9e-9)


def edge_record(offsets, first_ref=10.3e-9, cycles=4):
    """A settling record whose DIV, REF and FB each rise at OFFSETS[name] from every REF edge."""
    time = np.arange(0, first_ref + cycles * loop.REF_PERIOD, 5e-12)
    edges = first_ref + np.arange(cycles) * loop.REF_PERIOD
    return {"time": time, **{name: pulses(time, edges + offset) for name, offset in offsets.items()}}


def test_edges_in_their_windows_pass():
    windows = loop.Windows(10.3e-9, 7)
    loop.check_edges_in_windows(edge_record({"div": -0.6e-9, "ref_pfd": 0.1e-9, "fb": 0.3e-9}), windows, 1.2)


@pytest.mark.parametrize("offsets", [{"div": -1.5e-9, "ref_pfd": 0.1e-9, "fb": 0.3e-9},
                                     {"div": -0.6e-9, "ref_pfd": 0.1e-9, "fb": 0.7e-9},
                                     {"div": -0.6e-9, "ref_pfd": 0.7e-9, "fb": 0.3e-9}])
def test_edges_outside_their_windows_fail(offsets):
    with pytest.raises(loop.LoopError):
        loop.check_edges_in_windows(edge_record(offsets), loop.Windows(10.3e-9, 7), 1.2)


def test_edges_need_a_record_that_rises():
    table = edge_record({"div": -0.6e-9, "ref_pfd": 0.1e-9, "fb": 0.3e-9})
    table["fb"] = np.zeros_like(table["time"])
    with pytest.raises(loop.LoopError):
        loop.check_edges_in_windows(table, loop.Windows(10.3e-9, 7), 1.2)


def test_check_windows_counts_pauses_and_starts():
    log = "Initial Transient Solution\n" + "1: condition met: stop  when time > 1e-09\n" * 3
    loop.check_windows(log, 3)
    with pytest.raises(loop.LoopError):
        loop.check_windows(log, 4)
    with pytest.raises(loop.LoopError):
        loop.check_windows(log + "Initial Transient Solution\n", 3)
    with pytest.raises(loop.LoopError):
        loop.check_windows("", 0)


def test_tight_windows_take_finer_steps_inside(tmp_path):
    # An XSPICE part sets ngspice's own trtol override, and a sine through an RC gives truncation
    # error everywhere, so the step follows the tolerance of each stretch.
    first_ref = 5e-9
    stop = first_ref + 2 * loop.REF_PERIOD + 1e-9
    lines, pauses = loop.tight_windows(first_ref, stop)
    body = "\n".join(["vin in 0 sin(0 1 1g)", "r1 in out 1k", "c1 out 0 1p",
                      "aload out_d load", ".model load d_pulldown(load=1e-15)",
                      f".tran 10p {stop:g} 0 200p", ".control", *lines,
                      "wrdata steps.txt v(out)", ".endc"])
    log = ngspice.run(body, tmp_path, "windows")
    loop.check_windows(log, pauses)
    time = ngspice.read_wrdata(tmp_path / "steps.txt", ["out"])["time"]
    assert time[-1] == pytest.approx(stop)
    step = np.diff(time)
    middle = time[1:] - step / 2
    offset = (middle - first_ref + loop.REF_PERIOD / 2) % loop.REF_PERIOD - loop.REF_PERIOD / 2
    inside = (offset > -loop.TIGHT_BEFORE + 0.3e-9) & (offset < loop.TIGHT_AFTER - 0.3e-9)
    outside = (offset < -loop.TIGHT_BEFORE - 0.3e-9) | (offset > loop.TIGHT_AFTER + 0.3e-9)
    outside &= middle > first_ref
    assert np.median(step[outside]) > 1.5 * np.median(step[inside])


def test_whole_deck_keeps_its_probes_and_starts_from_the_ring(tmp_path):
    fits = loop.Fits(ring=CURVE, vctrl=0.5, icode=12, dtc_delays=np.linspace(100e-12, 900e-12, 9),
                     refbuf_delay=140e-12, mmd_latency=float("nan"))
    start = loop.Start(vctrl=0.52, first_fb=14.68e-9, error_ppm=33.0, runs=1)
    body = loop.lock_deck(tmp_path, fits, start, loop.TENREF_CYCLES, "tenref",
                          step=(loop.STEP_CYCLE, loop.STEP))
    control = body[body.index(".control"):].splitlines()
    assert control[2] == loop.WHOLE_DECK_OPTIONS and "noopiter" in control[2]
    assert control[3] == "save " + " ".join(loop.TEN_PROBES)
    assert control[4].startswith("tran ")
    assert control.index(f"wrdata tenref.txt {' '.join(loop.TEN_PROBES)}") > 4
    assert loop.RING_START.splitlines()[0] in body and ".ic v(xtop.vctrl)=0.52\n" in body


def fake_runs(monkeypatch, tmp_path, logs):
    """loop.run replaced by one that writes each of LOGS in turn and fails where the log says so."""
    bodies = []

    def fake(body, folder, name, title=None):
        bodies.append(body)
        log = logs[len(bodies) - 1]
        (tmp_path / f"{name}.log").write_text(log)
        if "aborted" in log:
            raise ngspice.SimulationError(f"{name}: ngspice failed: run simulation(s) aborted")
        return log

    monkeypatch.setattr(loop, "run", fake)
    return bodies


def test_whole_deck_runs_again_without_klu_when_its_operating_point_fails(monkeypatch, tmp_path):
    body = f".control\n{loop.WHOLE_DECK_OPTIONS}\ntran 1p 1n\n.endc"
    bodies = fake_runs(monkeypatch, tmp_path, ["gmin stepping failed\nrun simulation(s) aborted\n",
                                               "Initial Transient Solution\nrun_complete = 1\n"])
    log = loop.whole_deck_run(body, tmp_path, "deck", "a deck")
    assert "run_complete" in log and len(bodies) == 2
    assert " klu" in bodies[0] and " klu" not in bodies[1] and loop.SPARSE_OPTIONS in bodies[1]
    assert "aborted" in (tmp_path / "deck_klu.log").read_text()


def test_whole_deck_keeps_klu_and_fails_on_a_transient_that_fails(monkeypatch, tmp_path):
    body = f".control\n{loop.WHOLE_DECK_OPTIONS}\ntran 1p 1n\n.endc"
    bodies = fake_runs(monkeypatch, tmp_path, ["Initial Transient Solution\nrun_complete = 1\n"])
    loop.whole_deck_run(body, tmp_path, "deck", "a deck")
    assert len(bodies) == 1
    bodies = fake_runs(monkeypatch, tmp_path, ["Initial Transient Solution\ntimestep too small\nrun simulation(s) aborted\n"])
    with pytest.raises(ngspice.SimulationError):
        loop.whole_deck_run(body, tmp_path, "deck", "a deck")
    assert len(bodies) == 1
    with pytest.raises(loop.LoopError):
        loop.whole_deck_run(".control\ntran 1p 1n\n.endc", tmp_path, "deck", "a deck")
