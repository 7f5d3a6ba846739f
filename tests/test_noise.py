"""Tests of the loop's noise shaping and jitter integration: densities with known integrals."""

import math

import numpy as np
import pytest

from loopmodel import Filter, Gain, ParameterError
from loopmodel import noise

GAIN = Gain(icp=100e-6, kvco_n=13e6, filter=Filter(12e3, 26e-12, 1.3e-12))
RING_HZ = 3.1e9


def test_offsets_span_the_band():
    offsets = noise.offsets()
    assert offsets[0] == pytest.approx(1e4) and offsets[-1] == pytest.approx(50e6)
    assert np.all(np.diff(np.log(offsets)) > 0)
    with pytest.raises(ParameterError):
        noise.offsets((50e6, 1e4))


def test_white_phase_noise_integrates_to_its_jitter():
    offsets = noise.offsets()
    level = 1e-12
    expected = math.sqrt(level * (50e6 - 1e4)) / (2 * math.pi * 1.55e9)
    assert noise.jitter(offsets, np.full(offsets.size, level), 1.55e9) == pytest.approx(expected, rel=1e-6)


def test_twice_the_amplitude_is_6_db_and_twice_the_jitter():
    offsets = noise.offsets()
    density = 1e-10 / offsets
    assert noise.dbc(4 * density) - noise.dbc(density) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert noise.jitter(offsets, 4 * density, 1e9) == pytest.approx(2 * noise.jitter(offsets, density, 1e9))


def test_dbc_is_half_the_one_sided_density():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)


def test_falling_density_integrates_to_its_closed_form():
    offsets = noise.offsets()
    level = 1e2
    expected = level * (1 / 1e4 - 1 / 50e6)
    assert noise.integrated(offsets, level / offsets ** 2) == pytest.approx(expected, rel=2e-3)


def test_integral_refuses_a_band_outside_the_data_and_garbled_input():
    offsets = noise.offsets((1e5, 1e7))
    with pytest.raises(ParameterError):
        noise.integrated(offsets, np.ones(offsets.size))
    offsets = noise.offsets()
    bad = np.ones(offsets.size)
    bad[3] = np.nan
    with pytest.raises(ParameterError):
        noise.integrated(offsets, bad)
    bad[3] = -1
    with pytest.raises(ParameterError):
        noise.integrated(offsets, bad)
    with pytest.raises(ParameterError):
        noise.integrated(offsets, np.ones(offsets.size - 1))


def test_ring_white_rate_turns_into_phase_over_omega_squared():
    offsets = np.array([1e5, 1e6, 1e7])
    white, excess = noise.ring_phase_noise(offsets, np.full(12, 4e5), np.zeros((12, 3)))
    assert white == pytest.approx(4e5 / (2 * np.pi * offsets) ** 2)
    assert np.all(excess == 0)


def test_ring_excess_takes_the_mean_amplitude_over_the_cycle():
    offsets = np.array([1e4, 1e5])
    excess = np.zeros((8, 2))
    excess[:4] = 9e6
    white, slow = noise.ring_phase_noise(offsets, np.zeros(8), excess)
    assert slow == pytest.approx(9e6 / 4 / (2 * np.pi * offsets) ** 2)
    # the white part averages power, not amplitude
    white, _ = noise.ring_phase_noise(offsets, np.array([1.0, 0.0, 1.0, 0.0]), np.zeros((4, 2)))
    assert white == pytest.approx(0.5 / (2 * np.pi * offsets) ** 2)


def test_ring_noise_refuses_wrong_shapes_and_negative_rates():
    offsets = np.array([1e4, 1e5])
    with pytest.raises(ParameterError):
        noise.ring_phase_noise(offsets, np.ones(4), np.ones((4, 3)))
    with pytest.raises(ParameterError):
        noise.ring_phase_noise(offsets, -np.ones(4), np.ones((4, 2)))
    with pytest.raises(ParameterError):
        noise.ring_phase_noise(offsets, np.ones(1), np.ones((1, 2)))


def test_sampled_white_holds_its_variance_up_to_half_the_rate():
    density = noise.sampled_white(1e-12, 1e8)
    assert density == pytest.approx(2e-32)
    assert density * 0.5e8 == pytest.approx(1e-24)


def test_ramp_timing_of_white_and_slow_current_noise():
    current, window = 300e-6, 200e-12
    white = noise.ramp_timing(1e-22, np.zeros(3), current, window, 1e8)
    sigma = math.sqrt(1e-22 * window / 2) / current
    assert white == pytest.approx(np.full(3, 2 * sigma ** 2 / 1e8))
    slow = noise.ramp_timing(0.0, np.array([1e-20, 0.0, 4e-20]), current, window, 1e8)
    assert slow == pytest.approx(np.array([1e-20, 0.0, 4e-20]) * (window / current) ** 2)
    assert noise.ramp_timing(1e-22, np.zeros(1), -current, window, 1e8) == pytest.approx(white[:1])
    with pytest.raises(ParameterError):
        noise.ramp_timing(1e-22, np.zeros(1), 0.0, window, 1e8)


def test_root_sum_square():
    assert noise.root_sum_square([3e-12, 4e-12]) == pytest.approx(5e-12)
    with pytest.raises(ParameterError):
        noise.root_sum_square([])


# shaping

def shaping():
    return noise.Shaping(GAIN, RING_HZ, 13e6 * 31)


def test_ring_noise_passes_above_the_bandwidth_and_halves_at_clk_out():
    frequency = np.array([1e4, 300e6])
    out = shaping().output_phase(noise.Source("ring", noise.RING, np.ones(2)), frequency)
    assert out[1] == pytest.approx(0.25, rel=0.02)
    assert out[0] < 1e-6


def test_timing_noise_passes_below_the_bandwidth_as_phase_of_the_ring():
    frequency = np.array([1e4, 300e6])
    out = shaping().output_phase(noise.Source("ref", noise.TIMING, np.full(2, 1e-30)), frequency)
    assert out[0] == pytest.approx((2 * np.pi * RING_HZ) ** 2 * 1e-30 / 4, rel=1e-3)
    assert out[1] < 1e-3 * out[0]


def test_vctrl_noise_is_kvco_over_f_above_the_bandwidth():
    frequency = np.array([1e4, 300e6])
    kvco = 13e6 * 31
    out = shaping().output_phase(noise.Source("lpf", noise.VCTRL, np.full(2, 1e-16)), frequency)
    assert out[1] == pytest.approx((kvco / 300e6) ** 2 * 1e-16 / 4, rel=0.02)
    assert out[0] < 1e-6 * (kvco / 1e4) ** 2 * 1e-16 / 4


def test_output_noise_is_not_shaped_by_the_loop():
    frequency = np.array([1e4, 1e6, 300e6])
    out = shaping().output_phase(noise.Source("outbuf", noise.OUTPUT, np.full(3, 1e-30)), frequency)
    assert out == pytest.approx(np.full(3, (2 * np.pi * RING_HZ / 2) ** 2 * 1e-30))


def test_source_refuses_an_unknown_kind_and_bad_densities():
    with pytest.raises(ParameterError):
        noise.Source("x", "supply", np.ones(3))
    with pytest.raises(ParameterError):
        noise.Source("x", noise.RING, np.array([1.0, np.inf]))
    with pytest.raises(ParameterError):
        shaping().output_phase(noise.Source("x", noise.RING, np.ones(3)), np.array([1e4, 1e5]))
