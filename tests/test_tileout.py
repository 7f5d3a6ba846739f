import numpy as np
import pytest

from tileclock import tileout
from tileclock.outpath import MeasurementError

VDD = 1.2
RING = 1.6e9
STEP = 2e-12
STOP = 20e-9
WINDOW = (5e-9, 20e-9)


def record(divide=2, swing=VDD, ring=RING, delay=37e-12):
    """Ring differential sine and a clk_out square at ring / DIVIDE, SWING peak to peak."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    ring_wave = 0.2 * np.sin(2 * np.pi * ring * time)
    if divide:
        phase = np.mod((time - delay) * ring / divide, 1.0)
        clock = np.where(phase < 0.5, swing, 0.0) + (VDD - swing) / 2
    else:
        clock = np.full_like(time, 1e-7)
    return time, ring_wave, clock


def test_ratio_of_a_clock_at_half_the_ring():
    time, ring, clock = record()
    assert tileout.divide_ratio(time, ring, clock, VDD / 2, WINDOW) == pytest.approx(2.0, abs=2e-3)


def test_ratio_catches_a_divider_that_follows_the_ring():
    time, ring, clock = record(divide=1)
    assert tileout.divide_ratio(time, ring, clock, VDD / 2, WINDOW) == pytest.approx(1.0, abs=2e-3)


def test_ratio_catches_a_divide_by_four():
    time, ring, clock = record(divide=4)
    assert tileout.divide_ratio(time, ring, clock, VDD / 2, WINDOW) == pytest.approx(4.0, abs=4e-3)


def test_a_flat_clock_has_ratio_zero_and_no_swing():
    time, ring, clock = record(divide=0)
    assert tileout.divide_ratio(time, ring, clock, VDD / 2, WINDOW) == 0.0
    assert tileout.least_swing(time, clock, WINDOW) == pytest.approx(0.0, abs=1e-9)


def test_swing_of_a_full_and_a_half_clock():
    time, _, clock = record()
    assert tileout.least_swing(time, clock, WINDOW) == pytest.approx(VDD)
    time, _, clock = record(swing=VDD / 2)
    assert tileout.least_swing(time, clock, WINDOW) == pytest.approx(VDD / 2)


def test_swing_takes_the_smallest_cycle():
    time, _, clock = record()
    low = (time > 12e-9) & (time < 15e-9)
    clock = clock.copy()
    clock[low] = 0.3 + 0.5 * clock[low]
    assert tileout.least_swing(time, clock, WINDOW) < 0.75 * VDD


def test_worst_ratio_is_farthest_from_two_in_either_order():
    assert tileout.worst_ratio([2.0, 1.0]) == 1.0
    assert tileout.worst_ratio([1.0, 2.0]) == 1.0
    assert tileout.worst_ratio([2.001, 0.0]) == 0.0
    assert tileout.worst_ratio([0.0, 2.001]) == 0.0
    assert tileout.worst_ratio([2.5, 1.9]) == 2.5


def test_least_in_either_order():
    assert tileout.least([100.0, 3.0]) == 3.0
    assert tileout.least([3.0, 100.0]) == 3.0


def test_missing_or_garbled_inputs_fail():
    time, ring, clock = record()
    with pytest.raises(MeasurementError):
        tileout.divide_ratio(time, ring[:-1], clock, VDD / 2, WINDOW)
    with pytest.raises(MeasurementError):
        tileout.divide_ratio(time, ring, clock, VDD / 2, (WINDOW[1], WINDOW[0]))
    with pytest.raises(MeasurementError):
        tileout.divide_ratio(time, np.zeros_like(ring), clock, VDD / 2, WINDOW)
    garbled = clock.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        tileout.least_swing(time, garbled, WINDOW)
    with pytest.raises(MeasurementError):
        tileout.least_swing(time, clock, (0.0, 2 * STOP))
    with pytest.raises(MeasurementError):
        tileout.worst_ratio([])
    with pytest.raises(MeasurementError):
        tileout.least([2.0, float("nan")])
