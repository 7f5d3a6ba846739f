"""Clock figures of the tile output path: frequency, duty cycle, runt pulses and supply current."""

import numpy as np

RUNT_FRACTION = 0.4


class MeasurementError(ValueError):
    """A waveform is missing, malformed or holds no complete clock cycle."""


def _checked(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"{name}: time and values must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasurementError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name}: non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name}: time does not increase")
    return time, values


def without_repeated_end(table):
    """TABLE ({name: array}, 'time' among them) without the first of two rows at the last time.

    ngspice can write the stop time twice, the second row holding its final solution. A
    repeated time anywhere else is left for the measures to refuse."""
    if "time" not in table:
        raise MeasurementError("record: no time column")
    time = np.asarray(table["time"], dtype=float)
    if time.size < 2 or time[-1] != time[-2]:
        return table
    keep = np.ones(time.size, dtype=bool)
    keep[-2] = False
    return {name: np.asarray(values)[keep] for name, values in table.items()}


def crossings(time, values, level, name="signal"):
    """(rising, falling) times at which values cross level, interpolated linearly."""
    time, values = _checked(time, values, name)
    above = values >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    def interpolate(index):
        v0, v1 = values[index], values[index + 1]
        return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])

    return interpolate(rising), interpolate(falling)


def pulses(time, values, level, name="signal"):
    """Complete high pulses and low gaps as (start, width) arrays, each bounded by two crossings."""
    rising, falling = crossings(time, values, level, name)
    highs = [(start, falling[falling > start][0] - start) for start in rising if np.any(falling > start)]
    lows = [(start, rising[rising > start][0] - start) for start in falling if np.any(rising > start)]
    return np.array(highs).reshape(-1, 2), np.array(lows).reshape(-1, 2)


def runt_count(time, values, level, period, name="signal"):
    """High pulses plus low gaps shorter than RUNT_FRACTION of period."""
    if not period > 0:
        raise MeasurementError(f"{name}: period must be positive")
    highs, lows = pulses(time, values, level, name)
    limit = RUNT_FRACTION * period
    return int(np.sum(highs[:, 1] < limit) + np.sum(lows[:, 1] < limit))


def running_cycles(time, values, level, period, name="signal"):
    """(start, period, high time) of every complete cycle rising edge to rising edge.

    A cycle longer than 1.5 periods spans a stop and is left out."""
    if not period > 0:
        raise MeasurementError(f"{name}: period must be positive")
    rising, falling = crossings(time, values, level, name)
    cycles = []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if stop - start < 1.5 * period and fall.size == 1:
            cycles.append((start, stop - start, fall[0] - start))
    if not cycles:
        raise MeasurementError(f"{name}: no complete clock cycle")
    return np.array(cycles)


def frequency(time, values, level, period, name="signal"):
    """Mean frequency over the running cycles, in Hz."""
    cycles = running_cycles(time, values, level, period, name)
    return 1.0 / np.mean(cycles[:, 1])


def duty_cycles(time, values, level, period, name="signal"):
    """Duty cycle of every running cycle, in percent."""
    cycles = running_cycles(time, values, level, period, name)
    return 100.0 * cycles[:, 2] / cycles[:, 1]


def worst_duty(duties):
    """The duty cycle farthest from 50 %."""
    duties = np.asarray(duties, dtype=float)
    if duties.size == 0 or not np.all(np.isfinite(duties)):
        raise MeasurementError("duty cycles: none, or not finite")
    return float(duties[np.argmax(np.abs(duties - 50.0))])


def average(time, values, start, stop, name="current"):
    """Time average of values from start to stop (trapezoidal)."""
    time, values = _checked(time, values, name)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"{name}: window {start:g} to {stop:g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.trapezoid(v, t) / (stop - start))


def edge_phase(edge, clock_rising, name="edge"):
    """Where edge falls in the clock cycle that holds it, in percent of that cycle."""
    clock_rising = np.asarray(clock_rising, dtype=float)
    before = np.flatnonzero(clock_rising <= edge)
    if before.size == 0 or before[-1] + 1 >= clock_rising.size:
        raise MeasurementError(f"{name}: not inside a clock cycle")
    start, stop = clock_rising[before[-1]], clock_rising[before[-1] + 1]
    return 100.0 * (edge - start) / (stop - start)
