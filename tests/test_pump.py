import numpy as np
import pytest

from tileclock import pump

DELAYS = [-500e-12, 0.0, 500e-12]


def charges(up, down, offset):
    return [offset + (up if delay > 0 else down) * delay for delay in DELAYS]


def test_pump_currents_known_answer():
    up, down = pump.pump_currents(DELAYS, charges(100e-6, 50e-6, 1e-15))
    assert up == pytest.approx(100e-6, rel=1e-9)
    assert down == pytest.approx(50e-6, rel=1e-9)


def test_pump_currents_keep_up_and_down_apart():
    up, down = pump.pump_currents(DELAYS, charges(50e-6, 100e-6, 0.0))
    assert (up, down) == (pytest.approx(50e-6), pytest.approx(100e-6))


def test_pump_currents_reject_swapped_sign():
    with pytest.raises(ValueError):
        pump.pump_currents(DELAYS, [-q for q in charges(100e-6, 100e-6, 0.0)])


def test_pump_currents_need_both_sides():
    with pytest.raises(ValueError):
        pump.pump_currents([0.0, 100e-12, 200e-12], [0.0, 1e-14, 2e-14])


def test_mismatch_sign_and_size():
    assert pump.mismatch_pct(110e-6, 90e-6) == pytest.approx(20.0)
    assert pump.mismatch_pct(90e-6, 110e-6) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        pump.mismatch_pct(0.0, 100e-6)


def test_zero_crossing_known_answer():
    # net UP charge of 1 fC at zero delay, 100 uA of DN: balance with fb 10 ps early
    assert pump.zero_crossing(DELAYS, charges(100e-6, 100e-6, 1e-15)) == pytest.approx(-10e-12)
    assert pump.zero_crossing(DELAYS, charges(100e-6, 50e-6, -1e-15)) == pytest.approx(10e-12)


def test_zero_crossing_order_of_points_does_not_matter():
    values = charges(100e-6, 100e-6, 1e-15)
    assert pump.zero_crossing(DELAYS[::-1], values[::-1]) == pytest.approx(-10e-12)


def test_zero_crossing_beyond_the_points():
    values = charges(10e-6, 10e-6, 10e-15)
    with pytest.raises(ValueError):
        pump.zero_crossing(DELAYS, values)
    assert pump.zero_crossing(DELAYS, values, extrapolate=True) == pytest.approx(-1e-9)


def test_zero_crossing_extrapolates_on_the_right_side():
    # all charges negative and rising with delay: the crossing lies past the last point
    assert pump.zero_crossing(DELAYS, charges(10e-6, 10e-6, -10e-15), extrapolate=True) == pytest.approx(1e-9)


def test_zero_crossing_of_a_step():
    # sampler decisions: -1 while in is early, +1 once late
    delays = np.arange(-3, 4) * 1e-12
    signs = np.where(delays > 0.6e-12, 1.0, -1.0)
    assert pump.zero_crossing(delays, signs) == pytest.approx(0.5e-12)


@pytest.mark.parametrize("delays, values", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0], [1.0]),
    ([0.0, 0.0], [1.0, -1.0]),
    ([0.0, np.nan], [1.0, -1.0]),
    ([0.0, 1.0, 2.0], [1.0, -1.0, 1.0]),
])
def test_zero_crossing_rejects_garbled_input(delays, values):
    with pytest.raises(ValueError):
        pump.zero_crossing(delays, values)


def test_worst_keeps_sign_in_both_orders():
    assert pump.worst([1.0, -3.0, 2.0]) == -3.0
    assert pump.worst([-3.0, 2.0, 1.0]) == -3.0
    assert pump.worst([2.0, -1.0]) == 2.0
    assert pump.worst([-1.0, 2.0]) == 2.0


def test_worst_rejects_missing_values():
    with pytest.raises(ValueError):
        pump.worst([])
    with pytest.raises(ValueError):
        pump.worst([1.0, np.inf])


def test_step_threshold_known_answer():
    delays = np.arange(-4, 5) * 1e-12
    assert pump.step_threshold(delays, delays > 1.2e-12) == pytest.approx(1.5e-12)
    assert pump.step_threshold(delays, delays > -2.5e-12) == pytest.approx(-2.5e-12)


def test_step_threshold_tolerates_one_wrong_decision():
    delays = np.arange(-4, 5) * 1e-12
    late = delays > 0.5e-12
    late[4] = True
    late[5] = False
    assert pump.step_threshold(delays, late) == pytest.approx(0.5e-12)


@pytest.mark.parametrize("delays, late", [
    (np.arange(5) * 1e-12, np.array([True, True, True, True, True])),
    (np.arange(5) * 1e-12, np.array([False, False, False, False, False])),
    (np.arange(5) * 1e-12, np.array([True, False, False, False, False])),
    (np.array([0.0, 1.0, 3.0, 4.0]), np.array([False, False, True, True])),
    (np.arange(5) * 1e-12, np.array([0.0, 0.0, 1.0, 1.0, 1.0])),
    (np.arange(2) * 1e-12, np.array([False, True])),
])
def test_step_threshold_rejects_garbled_input(delays, late):
    with pytest.raises(ValueError):
        pump.step_threshold(delays, late)


def test_excess_charge_known_answer():
    # 100 uA for 400 ps is 40 fC; a 52 fC pulse leaves 12 fC beyond it
    assert pump.excess_charge(52e-15, 100e-6, 400e-12) == pytest.approx(12e-15)
    assert pump.excess_charge(30e-15, 100e-6, 400e-12) == pytest.approx(-10e-15)


def test_excess_charge_scales_with_width_and_current():
    assert pump.excess_charge(40e-15, 50e-6, 400e-12) == pytest.approx(20e-15)
    assert pump.excess_charge(40e-15, 100e-6, 200e-12) == pytest.approx(20e-15)


@pytest.mark.parametrize("charge, current, width", [
    (-40e-15, 100e-6, 400e-12),
    (40e-15, -100e-6, 400e-12),
    (40e-15, 100e-6, 0.0),
    (np.nan, 100e-6, 400e-12),
    (40e-15, np.inf, 400e-12),
])
def test_excess_charge_rejects_garbled_input(charge, current, width):
    with pytest.raises(ValueError):
        pump.excess_charge(charge, current, width)
