"""Tests of tenref's comparison with the loop model."""

import numpy as np
import pytest

from loopmodel import Filter
from tileclock import loop, tenmodel

STEP_PS = -50.0


# largest gap

def test_gap_as_a_share_of_the_step():
    measured = [0.0, -9.0, 40.0, 48.0, 41.0, 33.0]
    model = [0.0, -9.0, 45.0, 44.0, 41.0, 33.0]
    assert tenmodel.model_error_pct(model, measured, 2, STEP_PS) == pytest.approx(10.0)


@pytest.mark.parametrize("late", [False, True])
def test_largest_gap_wins_in_either_order(late):
    gaps = [2.0, 7.0] if late else [7.0, 2.0]
    measured = np.zeros(6)
    model = np.array([0.0, 0.0, 0.0, gaps[0], 0.0, gaps[1]])
    assert tenmodel.model_error_pct(model, measured, 2, STEP_PS) == pytest.approx(14.0)
    assert tenmodel.model_error_pct(measured, model, 2, STEP_PS) == pytest.approx(14.0)


def test_gaps_before_the_step_are_left_out():
    measured = np.zeros(5)
    model = np.array([30.0, -30.0, 1.0, 0.0, 0.0])
    assert tenmodel.model_error_pct(model, measured, 2, STEP_PS) == pytest.approx(2.0)


@pytest.mark.parametrize("model, measured, cycle, step", [
    ([1.0, 2.0, 3.0], [1.0, 2.0], 1, STEP_PS),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0], 1, STEP_PS),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 3, STEP_PS),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 1, 0.0),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 1.5, STEP_PS),
    (["a", 2.0, 3.0], [1.0, 2.0, 3.0], 1, STEP_PS),
    ([], [], 0, STEP_PS),
])
def test_garbled_comparisons_fail(model, measured, cycle, step):
    with pytest.raises(tenmodel.ComparisonError):
        tenmodel.model_error_pct(model, measured, cycle, step)


# model over the cycles

FREQUENCY = 24.0 / loop.REF_PERIOD


def fits():
    volts = np.array(loop.RING_POINTS)
    ring = loop.RingFit(21, volts, FREQUENCY / 1.01 * (1 + 0.0054 * (volts - 0.6) / 0.1))
    ring.shift = 1.01
    delays = 150e-12 + np.arange(9) * 32 * 2.5e-12
    return tenmodel.parameters(ring, 15, (100e-6, 0.0), Filter(12e3, 26e-12, 1.3e-12), delays,
                               60e-12, 250e-12, 0.6)


def cycles(count=10, phase_ps=0.0, codes=None):
    ref = 30e-9 + np.arange(count) * loop.REF_PERIOD
    codes = np.zeros(count, dtype=int) if codes is None else np.asarray(codes)
    return tenmodel.Cycles(ref=ref, first_fb=ref[0] + phase_ps * 1e-12, moduli=np.full(count, 24),
                           codes=codes, phase_ps=np.zeros(count))


def test_shifted_curve_runs_the_ring_in_its_place():
    curve = fits().ring.curve(21)
    assert curve.frequency(0.6) == pytest.approx(FREQUENCY, rel=1e-9)


def test_model_starts_on_the_first_fb_edge_and_answers_the_step():
    phases = tenmodel.model_phases(fits(), 21, 15, FREQUENCY, cycles(phase_ps=3.0), 2, STEP_PS * 1e-12)
    assert phases[0] == pytest.approx(3.0, abs=0.01)
    # REF 50 ps early: the step shows whole in its own cycle, then the loop takes it back
    assert phases[2] - phases[1] == pytest.approx(50.0, abs=0.5)
    assert 0 < phases[-1] < phases[2]


def test_model_follows_the_dtc_code():
    codes = [0, 0, 0, 64, 64, 64, 64, 64, 64, 64]
    still = tenmodel.model_phases(fits(), 21, 15, FREQUENCY, cycles(), 99, 0.0)
    delayed = tenmodel.model_phases(fits(), 21, 15, FREQUENCY, cycles(codes=codes), 99, 0.0)
    assert delayed[3] - still[3] == pytest.approx(64 * 2.5, abs=0.5)


def test_model_start_off_frequency_drifts():
    fast = tenmodel.model_phases(fits(), 21, 15, FREQUENCY * (1 + 100e-6), cycles(count=2), 99, 0.0)
    # 100 ppm fast: FB comes about 1 ps a cycle early
    assert fast[1] - fast[0] == pytest.approx(-1.0, abs=0.1)


# reading the record

@pytest.mark.parametrize("vctrl, points", [(0.31, [0, 1, 2]), (0.56, [2, 3, 4]), (0.66, [3, 4, 5]), (0.9, [4, 5, 6])])
def test_near_points_centre_on_the_start(vctrl, points):
    assert tenmodel.near_points(loop.RING_POINTS, vctrl).tolist() == points


def test_near_points_need_enough_points():
    with pytest.raises(tenmodel.ComparisonError):
        tenmodel.near_points([0.3, 0.4], 0.35)
    with pytest.raises(tenmodel.ComparisonError):
        tenmodel.near_points(loop.RING_POINTS, float("nan"))


def test_codes_read_at_div_edges():
    time = np.arange(0, 40e-9, 10e-12)
    div_rise = np.array([10e-9, 20e-9, 30e-9])
    table = {name: np.zeros_like(time) for name in loop.CODE_BITS}
    # code 5 until 15 ns, then 130
    for bit, name in enumerate(loop.CODE_BITS):
        table[name] = np.where(time < 15e-9, 1.2 * ((5 >> bit) & 1), 1.2 * ((130 >> bit) & 1))
    assert tenmodel.codes_at(time, table, div_rise, 0.6).tolist() == [5, 130, 130]


def pulses(time, rises, width=2e-9, edge=20e-12):
    wave = np.zeros_like(time)
    for rise in rises:
        wave += 1.2 * (np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1))
    return wave


def ten_record(moduli, codes, phase_ps):
    """div edges after each modulus at 2.4 GHz, fb 300 ps after div, REF placed for PHASE_PS;
    each modulus and code set 4 ns before the div edge that uses it."""
    period = 1 / 2.4e9
    div_rise = 5e-9 + np.concatenate(([0.0], np.cumsum(moduli[:-1]))) * period
    fb_rise = div_rise + 300e-12
    ref_rise = fb_rise - np.asarray(phase_ps) * 1e-12
    time = np.arange(0, div_rise[-1] + 3e-9, 5e-12)
    table = {"time": time, "ref_pfd": pulses(time, ref_rise), "fb": pulses(time, fb_rise), "div": pulses(time, div_rise)}
    changes = np.concatenate(([0.0], div_rise[1:] - 4e-9))
    index = np.searchsorted(changes, time, side="right") - 1
    for bit, name in enumerate(loop.MODULUS_BITS):
        table[f"{name}_buf"] = 1.2 * ((np.asarray(moduli)[index] >> bit) & 1)
    for bit, name in enumerate(loop.CODE_BITS):
        table[name] = 1.2 * ((np.asarray(codes)[index] >> bit) & 1)
    return table


def test_cycles_of_a_known_record():
    moduli = [24, 25, 24, 24, 25]
    codes = [10, 200, 37, 0, 255]
    phase = [1.0, -2.0, 48.0, 40.0, 30.0]
    found = tenmodel.transistor_cycles(ten_record(moduli, codes, phase), 1.2, cycles=5)
    # cycle k ends on div edge k, so it counts the modulus latched at edge k - 1
    assert found.moduli.tolist() == [24, 24, 25, 24, 24]
    assert found.codes.tolist() == codes
    assert found.phase_ps == pytest.approx(phase, abs=0.5)
    assert found.first_fb == pytest.approx(found.ref[0] + 1e-12, abs=0.5e-12)


def test_cycles_need_enough_edges():
    table = ten_record([24, 25, 24], [0, 0, 0], [0.0, 0.0, 0.0])
    with pytest.raises(tenmodel.ComparisonError):
        tenmodel.transistor_cycles(table, 1.2, cycles=5)
