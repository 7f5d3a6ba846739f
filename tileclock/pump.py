"""Charge-pump and sampler measurements from simulated charges and decisions."""

import numpy as np


def _pairs(delays, values, what):
    delays = np.asarray(delays, dtype=float)
    values = np.asarray(values, dtype=float)
    if delays.ndim != 1 or delays.shape != values.shape or delays.size < 2:
        raise ValueError(f"{what}: need two or more matching delays and values")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(values)):
        raise ValueError(f"{what}: delays and values must be finite")
    order = np.argsort(delays)
    delays, values = delays[order], values[order]
    if np.any(np.diff(delays) == 0):
        raise ValueError(f"{what}: repeated delay")
    return delays, values


def pump_currents(delays, charges):
    """UP and DN currents (both positive) from the net charge per cycle against the ref-to-fb delay.

    A positive delay means fb late, so UP runs longer and the charge into vctrl grows.
    The UP current is the slope over the positive delays and the DN current over the negative ones."""
    delays, charges = _pairs(delays, charges, "pump_currents")
    late, early = delays >= 0, delays <= 0
    if late.sum() < 2 or early.sum() < 2:
        raise ValueError("pump_currents: need two delays at or above zero and two at or below")
    up = np.polyfit(delays[late], charges[late], 1)[0]
    down = np.polyfit(delays[early], charges[early], 1)[0]
    if up <= 0 or down <= 0:
        raise ValueError(f"pump_currents: charge does not rise with delay (slopes {up:.3g}, {down:.3g})")
    return up, down


def mismatch_pct(up, down):
    """UP minus DN as a share of their mean, in percent."""
    if up <= 0 or down <= 0:
        raise ValueError("mismatch_pct: currents must be positive")
    return 100.0 * (up - down) / (0.5 * (up + down))


def excess_charge(charge, current, width):
    """Charge of one pulse beyond CURRENT flowing for WIDTH: what the switching and the source nodes add.

    CHARGE and CURRENT are both positive for either side of the pump."""
    if not all(np.isfinite([charge, current, width])):
        raise ValueError("excess_charge: charge, current and width must be finite")
    if charge <= 0 or current <= 0 or width <= 0:
        raise ValueError(f"excess_charge: charge, current and width must be positive ({charge:.3g}, {current:.3g}, {width:.3g})")
    return float(charge - current * width)


def zero_crossing(delays, values, extrapolate=False):
    """Delay at which VALUES crosses zero, by linear interpolation between the bracketing points.

    With EXTRAPOLATE, a crossing beyond the sampled delays is taken on the line of the
    nearest end segment; otherwise it raises."""
    delays, values = _pairs(delays, values, "zero_crossing")
    exact = np.flatnonzero(values == 0)
    if exact.size:
        return float(delays[exact[0]])
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if change.size > 1:
        raise ValueError(f"zero_crossing: {change.size} sign changes, expected one")
    if change.size == 1:
        k = change[0]
    elif not extrapolate:
        raise ValueError("zero_crossing: no sign change within the delays")
    else:
        rising = values[-1] > values[0]
        k = 0 if (values[0] > 0) == rising else delays.size - 2
    if values[k + 1] == values[k]:
        raise ValueError("zero_crossing: flat segment")
    return float(delays[k] - values[k] * (delays[k + 1] - delays[k]) / (values[k + 1] - values[k]))


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst: need finite values")
    return float(values[np.argmax(np.abs(values))])


def step_threshold(delays, late):
    """Delay at which decisions turn from early (False) to late (True), on a uniform sweep.

    The count of early decisions places the threshold, so a lone wrong decision next to it
    (a near-metastable one) moves the answer by at most one step instead of failing."""
    delays = np.asarray(delays, dtype=float)
    late = np.asarray(late)
    if delays.ndim != 1 or delays.size < 3 or late.shape != delays.shape:
        raise ValueError("step_threshold: need three or more delays with one decision each")
    step = np.diff(delays)
    if not np.all(np.isfinite(delays)) or np.any(step <= 0) or np.ptp(step) > 1e-6 * step[0]:
        raise ValueError("step_threshold: delays must rise in equal steps")
    if late.dtype != bool:
        raise ValueError("step_threshold: decisions must be True or False")
    if late[0] or not late[-1]:
        raise ValueError("step_threshold: decisions do not turn from early to late within the sweep")
    return float(delays[0] + (np.count_nonzero(~late) - 0.5) * step[0])

