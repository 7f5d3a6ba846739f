import numpy as np
import pytest

from tileclock import outpath

VDD = 1.2
PERIOD = 1 / 1.55e9


def square(period, duty, cycles=20, start=0.0, step=1e-12, edge=20e-12):
    """Trapezoidal clock from 0 to VDD, high for duty of each period, first rise at start."""
    time = np.arange(0.0, start + (cycles + 0.5) * period, step)
    phase = np.mod(time - start, period)
    high = phase < duty * period
    ramp_up = np.clip(phase / edge, 0, 1)
    ramp_down = np.clip(1 - (phase - duty * period) / edge, 0, 1)
    volts = VDD * np.where(high, ramp_up, ramp_down)
    volts[time < start] = 0.0
    return time, volts


def test_crossings_interpolate_and_keep_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 1.2, 1.2, 0.0])
    rising, falling = outpath.crossings(time, volts, 0.3)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.75])


def test_frequency_of_known_clock():
    time, volts = square(PERIOD, 0.5)
    assert outpath.frequency(time, volts, VDD / 2, PERIOD) == pytest.approx(1.55e9, rel=1e-3)


def test_frequency_catches_a_divider_that_did_not_divide():
    time, volts = square(PERIOD / 2, 0.5, cycles=40)
    assert outpath.frequency(time, volts, VDD / 2, PERIOD) == pytest.approx(3.1e9, rel=1e-3)


def test_duty_of_known_clock_and_its_complement():
    time, volts = square(PERIOD, 0.3)
    assert outpath.duty_cycles(time, volts, VDD / 2, PERIOD) == pytest.approx(30.0, abs=0.2)
    assert outpath.duty_cycles(time, VDD - volts, VDD / 2, PERIOD) == pytest.approx(70.0, abs=0.2)


def test_worst_duty_in_both_orders():
    assert outpath.worst_duty([49.0, 53.0, 50.5]) == 53.0
    assert outpath.worst_duty([53.0, 49.0, 50.5]) == 53.0
    assert outpath.worst_duty([46.0, 52.0]) == 46.0
    assert outpath.worst_duty([52.0, 46.0]) == 46.0


def test_clean_clock_has_no_runt():
    time, volts = square(PERIOD, 0.5)
    assert outpath.runt_count(time, volts, VDD / 2, PERIOD) == 0


def test_short_high_pulse_is_a_runt():
    time, volts = square(PERIOD, 0.5)
    cut = (time > 5.1 * PERIOD) & (time < 5.6 * PERIOD)
    volts = np.where(cut, 0.0, volts)
    assert outpath.runt_count(time, volts, VDD / 2, PERIOD) == 1


def test_short_low_gap_is_a_runt():
    time, volts = square(PERIOD, 0.5)
    filled = (time > 5.5 * PERIOD) & (time < 5.85 * PERIOD)
    volts = np.where(filled, VDD, volts)
    assert outpath.runt_count(time, volts, VDD / 2, PERIOD) == 1


def test_stop_is_not_a_runt_and_not_a_cycle():
    time, volts = square(PERIOD, 0.5)
    stopped = (time > 6.5 * PERIOD) & (time < 12 * PERIOD)
    volts = np.where(stopped, 0.0, volts)
    assert outpath.runt_count(time, volts, VDD / 2, PERIOD) == 0
    periods = outpath.running_cycles(time, volts, VDD / 2, PERIOD)[:, 1]
    assert np.all(periods < 1.5 * PERIOD)


def test_average_of_a_ramp_and_its_window():
    time = np.linspace(0.0, 10.0, 101)
    assert outpath.average(time, 2.0 * time, 2.0, 6.0) == pytest.approx(8.0)
    assert outpath.average(time, -2.0 * time, 2.0, 6.0) == pytest.approx(-8.0)


def test_edge_phase_of_known_edges():
    rising = np.array([0.0, 1.0, 2.0])
    assert outpath.edge_phase(1.25, rising) == pytest.approx(25.0)
    assert outpath.edge_phase(0.75, rising) == pytest.approx(75.0)


@pytest.mark.parametrize("time, volts", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_garbled_waveform_raises(time, volts):
    with pytest.raises(outpath.MeasurementError):
        outpath.crossings(time, volts, 0.6)


def test_flat_waveform_has_no_cycle():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(outpath.MeasurementError, match="no complete clock cycle"):
        outpath.frequency(time, np.zeros_like(time), VDD / 2, PERIOD)


def test_bad_inputs_raise():
    time, volts = square(PERIOD, 0.5)
    with pytest.raises(outpath.MeasurementError):
        outpath.runt_count(time, volts, VDD / 2, 0.0)
    with pytest.raises(outpath.MeasurementError):
        outpath.average(time, volts, -1.0, 1e-9)
    with pytest.raises(outpath.MeasurementError):
        outpath.worst_duty([])
    with pytest.raises(outpath.MeasurementError):
        outpath.edge_phase(-1.0, [0.0, 1.0])


def test_repeated_stop_time_keeps_the_final_row():
    table = {"time": np.array([0.0, 1.0, 2.0, 2.0]), "idd": np.array([5.0, 6.0, 7.0, 8.0])}
    trimmed = outpath.without_repeated_end(table)
    assert list(trimmed["time"]) == [0.0, 1.0, 2.0]
    assert list(trimmed["idd"]) == [5.0, 6.0, 8.0]


def test_a_record_without_repeat_is_unchanged():
    table = {"time": np.array([0.0, 1.0, 2.0]), "idd": np.array([5.0, 6.0, 7.0])}
    assert list(outpath.without_repeated_end(table)["idd"]) == [5.0, 6.0, 7.0]


def test_a_repeat_inside_the_record_is_still_refused():
    table = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v": np.array([0.0, 1.2, 1.2, 0.0])}
    trimmed = outpath.without_repeated_end(table)
    with pytest.raises(outpath.MeasurementError):
        outpath.crossings(trimmed["time"], trimmed["v"], 0.6)


def test_a_record_without_time_fails():
    with pytest.raises(outpath.MeasurementError):
        outpath.without_repeated_end({"v": np.array([0.0, 1.0])})
