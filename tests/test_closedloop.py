"""Tests of the event loop with the tri-state pfd, and of the relock and spur figures from edges."""

import math

import numpy as np
import pytest

from loopmodel import (Dtc, Filter, LoopModelError, LoopParameters, ParameterError, Pfd, Pump, Ring, Sampler,
                       TuningCurve)
from loopmodel.closed import EventLoop
from tileclock import rtlloop

REF = 10e-9
BAND = 21


def parameters(word=24.0, icp=100e-6, offset=0.0, kvco_n=13e6, sampler=None):
    volts = np.linspace(0.3, 0.9, 7)
    ring = Ring({BAND: TuningCurve(volts, word / REF + kvco_n * word * (volts - 0.6))})
    codes = np.arange(256)
    return LoopParameters(ring=ring, pump=Pump({15: icp}, [0.3, 0.9], [offset, offset]),
                          filter=Filter(12e3, 26e-12, 1.3e-12), dtc=Dtc(codes, 270e-12 + codes * 3e-12),
                          sampler=sampler or Sampler(), refbuf_delay=60e-12, mmd_delay=250e-12)


def run(loop, modulus, cycles, code_delay=270e-12):
    edges = []
    for _ in range(cycles):
        ring = loop.ring_edge(modulus)
        edges.append((ring, loop.feedback(ring + loop.parameters.mmd_delay + code_delay)))
    return edges


def in_lock(params, vctrl=0.6, error=0.0):
    """A loop whose last FB edge came ERROR after REF edge 0."""
    start = params.refbuf_delay + error - params.mmd_delay - 270e-12
    loop = EventLoop(params, BAND, 15, vctrl=vctrl, start=start)
    loop.feedback(start + params.mmd_delay + 270e-12)
    return loop


# event loop

@pytest.mark.parametrize("offset", [0.0, 12e-12])
def test_locked_loop_stays_locked(offset):
    params = parameters(offset=offset)
    loop = in_lock(params, error=offset)
    edges = run(loop, 24, 200)
    errors = np.array([feedback.error for _, feedback in edges])
    assert np.max(np.abs(errors - offset)) < 1e-15
    assert abs(loop.vctrl - 0.6) < 1e-9
    assert loop.slips == 0


def test_frequency_step_settles_with_the_right_sign():
    # the ring starts 0.5 % fast: FB comes early, DN pulls vctrl down until the ring runs at 2.4 GHz
    params = parameters()
    fast = 0.6 + 0.005 * 2.4e9 / (13e6 * 24)
    loop = in_lock(params, vctrl=fast)
    edges = run(loop, 24, 400)
    assert edges[1][1].error < 0 and edges[1][1].vctrl < fast
    assert abs(loop.vctrl - 0.6) < 1e-4
    assert abs(edges[-1][1].error) < 1e-13


def test_pfd_takes_cycle_slips():
    # 10 % slow on a weak pump: a REF edge comes twice before an FB edge now and then, the pfd
    # keeps UP and counts the extra edge as a slip, and the charge on the filter only rises
    params = parameters(icp=12.5e-6, kvco_n=40e6)
    slow = 0.6 - 0.1 * 2.4e9 / (40e6 * 24)
    loop = in_lock(params, vctrl=slow)
    charge = []
    for _ in range(40):
        run(loop, 24, 1)
        charge.append(loop.q)
    assert loop.slips > 0
    assert np.all(np.diff(charge) > 0)


def test_hold_pins_vctrl_and_release_lets_the_pump_act():
    params = parameters()
    # modulus 23 on a ring at 24 periods makes every FB edge early, which the held pump ignores;
    # 10 us of hold lets C1 settle at vmid
    loop = in_lock(params, vctrl=0.7)
    loop.hold(loop.t + 1e-9)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-12)
    run(loop, 23, 20)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-12)
    loop.advance_to(loop.t + 10e-6)
    loop.release(loop.t)
    run(loop, 23, 5)
    assert loop.vctrl < 0.59


def test_release_keeps_what_c1_reached():
    # one time constant of hold takes C1 from 0.7 V to 0.6 + 0.1 / e; at release vctrl is vmid
    # and the charge on C1 stays
    params = parameters()
    filt = params.filter
    loop = in_lock(params, vctrl=0.7)
    start = loop.t
    loop.hold(start)
    loop.advance_to(start + params.hold_tau)
    loop.release(loop.t)
    c1 = 0.6 + 0.1 * math.exp(-1)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-12)
    assert loop.q == pytest.approx(filt.c2 * 0.6 + filt.c1 * c1, rel=1e-9)
    assert loop.d == pytest.approx(0.6 - c1, rel=1e-9)


def test_pfd_bal_shift_and_wide_flag():
    pfd = Pfd()
    assert pfd.shift(256) == 0.0
    assert pfd.shift(257) == pytest.approx(0.5e-12)
    assert pfd.shift(0) == pytest.approx(-128e-12)
    assert pfd.shift(511) == pytest.approx(127.5e-12)
    assert [pfd.wide(error) for error in (29e-12, 31e-12, -29e-12, -31e-12)] == [False, True, False, True]
    for bad in (-1, 512, 3.0, True):
        with pytest.raises(ParameterError):
            pfd.shift(bad)
    with pytest.raises(ParameterError):
        Pfd(reset_pulse=-1e-12)


@pytest.mark.parametrize("bal, error, wide", [(276, 10e-12, 0), (176, -40e-12, 1)])
def test_bal_moves_where_the_loop_holds_fb(bal, error, wide):
    # a higher code holds FB later; 40 ps early is past the reset pulse plus 30 ps
    params = parameters()
    loop = in_lock(params)
    for _ in range(800):
        ring = loop.ring_edge(24)
        feedback = loop.feedback(ring + params.mmd_delay + 270e-12, bal=bal)
    assert feedback.error == pytest.approx(error, abs=0.2e-12)
    assert feedback.wide == wide


def test_restart_counts_from_the_given_time():
    params = parameters()
    loop = in_lock(params)
    loop.hold(loop.t)
    loop.restart(3 * REF)
    ring = loop.ring_edge(24)
    assert ring == pytest.approx(4 * REF, abs=1e-15)


def test_edges_out_of_order_and_bad_moduli_raise():
    params = parameters()
    loop = in_lock(params)
    run(loop, 24, 2)
    with pytest.raises(LoopModelError):
        loop.advance_to(loop.t - 1e-12)
    with pytest.raises(ParameterError):
        loop.ring_edge(33)
    with pytest.raises(ParameterError):
        EventLoop(params, BAND + 1, 15)
    with pytest.raises(ParameterError):
        EventLoop(object(), BAND, 15)


def test_curve_goes_on_straight_beyond_its_points():
    params = parameters()
    volts = np.array([0.5, 0.6, 0.7])
    params.ring = Ring({BAND: TuningCurve(volts, 2.4e9 + 312e6 * (volts - 0.6))})
    loop = EventLoop(params, BAND, 15)
    assert loop.frequency(0.8) == pytest.approx(2.4e9 + 312e6 * 0.2)
    assert loop.outside == pytest.approx(0.1)
    with pytest.raises(LoopModelError):
        loop.frequency(-7.0)


def test_sampler_sign_follows_the_threshold():
    params = parameters(sampler=Sampler(offset=5e-12))
    for error, sign in ((8e-12, 1), (2e-12, 0), (-8e-12, 0)):
        loop = in_lock(params)
        ring = loop.ring_edge(24)
        feedback = loop.feedback(ring + params.mmd_delay + 270e-12 + error)
        assert feedback.error == pytest.approx(error, abs=1e-15)
        assert feedback.sign == sign


# figures from edges

def train(word, count, error=None):
    """Ring edges of WORD over COUNT periods of the accumulator's moduli, with ERROR(k) added."""
    frac = word - math.floor(word)
    carries = np.floor((np.arange(count) + 1) * frac + 1e-9) - np.floor(np.arange(count) * frac + 1e-9)
    moduli = math.floor(word) + carries
    times = np.concatenate(([0.0], np.cumsum(moduli[1:]))) * REF / word
    if error is not None:
        times = times + error(np.arange(count))
    return times, moduli


@pytest.mark.parametrize("amplitude, expected", [(2e-12, -42.46), (4e-12, -36.44)])
def test_spur_of_a_known_sine(amplitude, expected):
    word = 24.01
    times, moduli = train(word, 2000, lambda k: amplitude * np.sin(2 * np.pi * 0.01 * k + 0.3))
    error = rtlloop.timing_error(times, moduli, word, period=100)
    dbc, offset = rtlloop.worst_spur(error, 1.2e9)
    assert dbc == pytest.approx(expected, abs=0.05)
    assert offset == pytest.approx(1e6, rel=1e-9)


def test_spur_picks_the_larger_of_two_lines_in_either_order():
    word = 24.01
    for first, second, where in ((1e-12, 3e-12, 2e6), (3e-12, 1e-12, 1e6)):
        times, moduli = train(word, 2000, lambda k: first * np.sin(2 * np.pi * 0.01 * k)
                              + second * np.cos(2 * np.pi * 0.02 * k))
        dbc, offset = rtlloop.worst_spur(rtlloop.timing_error(times, moduli, word, period=100), 1.2e9)
        assert dbc == pytest.approx(20 * math.log10(math.pi * 1.2e9 * 3e-12), abs=0.05)
        assert offset == pytest.approx(where)


def test_drift_is_not_a_spur():
    word = 16.001
    times, moduli = train(word, 2000, lambda k: 0.05e-12 * k + 1e-12 * np.sin(2 * np.pi * 0.001 * k))
    dbc, offset = rtlloop.worst_spur(rtlloop.timing_error(times, moduli, word, period=1000), 0.8e9)
    assert dbc == pytest.approx(20 * math.log10(math.pi * 0.8e9 * 1e-12), abs=0.1)
    assert offset == pytest.approx(100e3)


def test_spur_and_error_refuse_bad_records():
    times, moduli = train(24.01, 2000)
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.timing_error(times, moduli, 24.01, period=300)
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.timing_error(times[::-1], moduli, 24.01, period=100)
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.timing_error(times, moduli[:-1], 24.01, period=100)
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.worst_spur([1e-12, float("nan")] * 8, 1.2e9)
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.worst_spur(np.zeros(100), 0.0)


def test_residue_period_of_near_integer_words():
    assert rtlloop.residue_period(16.001) == 1000
    assert rtlloop.residue_period(30.995) == 200
    assert rtlloop.residue_period(24.5025) == 400
    assert rtlloop.residue_period(31.0) == 1
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.residue_period(16.37, longest=50)


def test_period_ppm_of_a_known_offset():
    times, moduli = train(24.37, 100)
    ppm = rtlloop.period_ppm(times * (1 - 150e-6), moduli, 24.37)
    assert ppm.size == 80 and np.allclose(ppm, 150.0225, atol=0.01)
    # a step of one period in the middle shows in the 20 windows that hold it
    late = times.copy()
    late[50:] += 2e-12
    ppm = rtlloop.period_ppm(late, moduli, 24.37)
    assert np.allclose(ppm[30:50], -2e-12 / 200e-9 * 1e6, atol=0.05) and np.allclose(ppm[:30], 0, atol=1e-6)
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.period_ppm(times, moduli, 33.0)
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.period_ppm(times[:15], moduli[:15], 24.37)


def test_relock_time_is_the_last_period_outside():
    times = np.arange(1, 11) * 1e-6
    ppm = np.array([900, -400, 150, -120, 80, 20, -99, 5, 1, 0])
    assert rtlloop.relock_time(times, ppm, 0.5e-6, 0.8e-6) == pytest.approx(3.5e-6)
    assert rtlloop.relock_time(times, ppm[::-1], 0.5e-6, 0.8e-6) is None
    inside = np.zeros(10)
    assert rtlloop.relock_time(times, inside, 0.5e-6, 0.8e-6) == pytest.approx(0.3e-6)
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.relock_time(times, ppm, 2e-6, 0.8e-6)
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.relock_time(times, ppm[:-1], 0.5e-6, 0.8e-6)


def test_middle_map_is_uniform_in_period():
    measured = {10: 3.0e9, 20: 2.5e9}
    bands = rtlloop.middle_map(measured)
    assert bands[10] == 3.0e9 and bands[20] == pytest.approx(2.5e9)
    assert 1 / bands[15] == pytest.approx(0.5 * (1 / 3.0e9 + 1 / 2.5e9))
    assert 1 / bands[0] == pytest.approx(1 / 3.0e9 - (1 / 2.5e9 - 1 / 3.0e9))
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.middle_map({10: 2.5e9, 20: 3.0e9})
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.middle_map({10: 2.5e9})
