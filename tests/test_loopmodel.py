"""Tests of the loop model: known answers of the linear gain and of the edge-by-edge loop."""

import math

import numpy as np
import pytest

from loopmodel import (Dtc, Filter, Gain, LoopModelError, LoopParameters, ParameterError, Pump, Ring,
                       Sampler, TuningCurve, gain_at, locked)
from loopmodel.linear import pade_delay
from tileclock import fracpath

REF = 10e-9
NOMINAL = Filter(12e3, 26e-12, 1.3e-12)
BAND = 21
DTC_LSB = 3e-12


def straight_ring(word, kvco_n=13e6, band=BAND):
    """A band with a straight tuning curve through word x 100 MHz at 0.6 V."""
    volts = np.linspace(0.3, 0.9, 7)
    return Ring({band: TuningCurve(volts, word / REF + kvco_n * word * (volts - 0.6))})


def parameters(word=24.0, icp=100e-6, offset=0.0, kvco_n=13e6, sampler=None):
    codes = np.arange(9) * 32
    return LoopParameters(ring=straight_ring(word, kvco_n), pump=Pump({15: icp}, [0.3, 0.9], [offset, offset]),
                          filter=NOMINAL, dtc=Dtc(codes, 120e-12 + codes * DTC_LSB),
                          sampler=sampler or Sampler(), refbuf_delay=60e-12, mmd_delay=250e-12)


def step_trace(params, shift, cycles, word=24.0):
    loop = locked(params, BAND, word)
    for _ in range(3):
        loop.step(int(word), 0, BAND, 15)
    loop.ref_phase = shift
    edges = [loop.step(int(word), 0, BAND, 15) for _ in range(cycles)]
    times = np.array([edge.ref for edge in edges]) - edges[0].ref
    return edges, times, 1 + np.array([edge.error for edge in edges]) / shift


# tuning curve

def test_vctrls_for_inverts_the_curve_in_any_order():
    curve = TuningCurve([0.5, 0.6, 0.7], [2.0e9, 2.1e9, 2.15e9])
    targets = [2.12e9, 2.0e9, 2.05e9, 2.15e9]
    volts = curve.vctrls_for(targets)
    assert curve.frequency(volts) == pytest.approx(targets, rel=1e-12)
    assert volts[2] == pytest.approx(0.55, abs=0.01)
    assert [curve.vctrl_for(target) for target in targets] == list(volts)
    assert list(curve.vctrls_for(targets[::-1])) == list(volts[::-1])


def test_vctrls_for_refuses_what_the_curve_cannot_give():
    curve = TuningCurve([0.5, 0.6, 0.7], [2.0e9, 2.1e9, 2.15e9])
    for bad in ([2.2e9], [1.9e9, 2.1e9], [float("nan")], [[2.1e9]], ["fast"]):
        with pytest.raises(ParameterError):
            curve.vctrls_for(bad)


# linear gain

def test_nominal_loop_gain():
    gain = Gain(100e-6, 13e6, NOMINAL)
    assert gain.phase_margin() == pytest.approx(61.1, abs=0.5)
    assert gain.bandwidth() == pytest.approx(3.84e6, rel=0.02)
    assert gain.crossover() == pytest.approx(2.36e6, rel=0.02)


def test_half_period_delay_costs_phase():
    # without the delay the same loop has 65.4 degrees
    gain = Gain(100e-6, 13e6, NOMINAL)
    lead = math.degrees(2 * math.pi * gain.crossover() * gain.delay)
    assert lead == pytest.approx(4.25, abs=0.1)
    slow = Gain(100e-6, 13e6, NOMINAL, ref_period=20e-9)
    assert slow.phase_margin() < gain.phase_margin() - 3


def test_loop_gain_moves_the_bandwidth_the_right_way():
    nominal = Gain(100e-6, 13e6, NOMINAL).bandwidth()
    assert Gain(200e-6, 13e6, NOMINAL).bandwidth() > 1.5 * nominal
    assert Gain(100e-6, 6.5e6, NOMINAL).bandwidth() < 0.7 * nominal


def test_pade_delay_matches_the_exponential():
    num, den = pade_delay(5e-9, 6)
    s = 2j * np.pi * np.array([1e6, 1e7, 4e7])
    assert np.allclose(np.polyval(num, s) / np.polyval(den, s), np.exp(-s * 5e-9), atol=1e-6)


def test_gain_at_uses_the_local_slope():
    # a curve whose slope doubles from the lower to the upper half of the window
    volts = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    freq = 2.4e9 + np.array([-0.09, -0.0525, 0.0, 0.0675, 0.15]) * 1e9
    params = parameters()
    params.ring = Ring({BAND: TuningCurve(volts, freq)})
    low, v_low = gain_at(params, BAND, 23.6, 15)
    high, v_high = gain_at(params, BAND, 24.8, 15)
    assert v_low < 0.6 < v_high
    assert high.kvco_n * 24.8 > 1.5 * low.kvco_n * 23.6


def test_garbled_or_missing_parameters_raise():
    with pytest.raises(ParameterError):
        Filter(12e3, None, 1.3e-12)
    with pytest.raises(ParameterError):
        Filter("12k", 26e-12, 1.3e-12)
    with pytest.raises(ParameterError):
        Filter(12e3, float("nan"), 1.3e-12)
    with pytest.raises(ParameterError):
        Filter(-12e3, 26e-12, 1.3e-12)
    with pytest.raises(ParameterError):
        Gain(100e-6, 0.0, NOMINAL)
    with pytest.raises(ParameterError):
        TuningCurve([0.3, 0.6, 0.9], [2.5e9, 2.4e9, 2.6e9])
    with pytest.raises(ParameterError):
        TuningCurve([0.3, 0.6], [2.4e9, 2.5e9])
    with pytest.raises(ParameterError):
        Pump({64: 100e-6})
    with pytest.raises(ParameterError):
        Dtc([0, 128], [1e-10, 5e-10])
    with pytest.raises(ParameterError):
        LoopParameters(ring=straight_ring(24.0), pump=None, filter=NOMINAL, dtc=Dtc([0, 256], [1e-10, 9e-10]))
    params = parameters()
    with pytest.raises(ParameterError):
        params.pump.current(16)
    with pytest.raises(ParameterError):
        params.ring.curve(22)
    with pytest.raises(ParameterError):
        gain_at(params, BAND, 31.5, 15)
    with pytest.raises(ParameterError):
        params.ring.curve(BAND).vctrl_for(3.5e9)
    with pytest.raises(ParameterError):
        params.sampler.threshold(16)


# edge-by-edge loop

@pytest.mark.parametrize("offset", [0.0, 12e-12])
def test_locked_loop_stays_locked(offset):
    params = parameters(offset=offset)
    loop = locked(params, BAND, 24.0)
    start = loop.vctrl
    edges = [loop.step(24, 0, BAND, 15) for _ in range(200)]
    errors = np.array([edge.error for edge in edges])
    assert np.max(np.abs(errors - offset)) < 1e-15
    assert np.max(np.abs(np.diff([edge.ref for edge in edges]) - REF)) < 1e-15
    assert abs(loop.vctrl - start) < 1e-9


def test_fractional_word_stays_locked_with_the_dtc():
    word = 24.37
    params = parameters(word=word)
    n_int, frac, inv_w = fracpath.word(word)
    grid = fracpath.grid_from_delays(params.dtc.delays - params.dtc.delays[0], REF)
    cycles = 300
    logic = fracpath.run(n_int, frac, inv_w, grid, cycles)
    lengths = np.concatenate(([n_int], logic["modulus"][:-1]))
    codes = np.concatenate(([0], logic["code"]))
    first = fracpath.LEAD

    loop = locked(params, BAND, word, code=int(codes[first]))
    edges = [loop.step(int(lengths[j - 1]), int(codes[j]), BAND, 15) for j in range(first + 1, cycles)]
    errors = np.array([edge.error for edge in edges])
    assert np.max(np.abs(errors)) < 3 * DTC_LSB
    assert abs(np.mean(errors)) < 0.5 * DTC_LSB

    # the same moduli with the dtc left at code 0 leave the residue, up to a ring period
    loop = locked(params, BAND, word)
    errors = [loop.step(int(lengths[j - 1]), 0, BAND, 15).error for j in range(first + 1, first + 40)]
    assert np.max(np.abs(errors)) > 100e-12


def test_phase_step_follows_the_linear_model():
    shift = 50e-12
    edges, times, response = step_trace(parameters(), shift, 150)
    linear = Gain(100e-6, 13e6, NOMINAL).step_response(times)
    # The pump's charge reaches the ring as a pulse at the REF edge, so the edges lead the
    # linear model, whose half-period delay stands for the sampling, by about one REF period
    # over the first cycles.
    assert np.max(np.abs(response[:10] - linear[:10])) < 0.12
    assert np.max(np.abs(response[10:] - linear[10:])) < 0.02
    assert np.max(response) == pytest.approx(np.max(linear), abs=0.02)
    assert response[-1] == pytest.approx(1.0, abs=0.005)


def test_doubled_pump_current_leaves_the_linear_model():
    shift = 50e-12
    _, times, response = step_trace(parameters(icp=200e-6), shift, 150)
    linear = Gain(100e-6, 13e6, NOMINAL).step_response(times)
    assert np.max(np.abs(response[10:] - linear[10:])) > 0.05


def test_pump_corrects_with_the_right_sign():
    for shift in (50e-12, -50e-12):
        edges, _, _ = step_trace(parameters(), shift, 3)
        # REF late: FB is early, the pump pulls vctrl down and the next FB edge moves later
        assert np.sign(edges[0].charge) == -np.sign(shift)
        assert np.sign(edges[1].error - edges[0].error) == np.sign(shift)


def test_sampler_sign_and_ofs():
    params = parameters(sampler=Sampler(offset=2e-12, ofs_step=2e-12))
    late, _, _ = step_trace(params, -20e-12, 1)
    early, _, _ = step_trace(params, 20e-12, 1)
    assert late[0].sign == 1 and early[0].sign == -1
    # ofs 15 decides 15 ps later, so an FB edge 12 ps late counts as early
    assert params.sampler.threshold(15) == pytest.approx(17e-12)
    assert params.sampler.threshold(0) == pytest.approx(-13e-12)
    loop = locked(params, BAND, 24.0, phase_error=12e-12)
    assert loop.step(24, 0, BAND, 15, ofs=15).sign == -1
    loop = locked(params, BAND, 24.0, phase_error=12e-12)
    assert loop.step(24, 0, BAND, 15, ofs=8).sign == 1


def test_ring_leaving_its_curve_raises():
    params = parameters()
    loop = locked(params, BAND, 24.0)
    with pytest.raises(LoopModelError):
        for _ in range(50):
            loop.step(16, 0, BAND, 15)
    with pytest.raises(ParameterError):
        locked(params, BAND, 24.0).step(33, 0, BAND, 15)
