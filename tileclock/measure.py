"""Edge, frequency, phase, count and charge-pump measurements on ngspice waveforms of the loop."""

import operator

import numpy as np

# A change of net pump time smaller than this is taken as no correction at all.
DEAD_BAND_S = 1e-12

# Net pump times are per reference cycle, so anything longer than this is in the wrong unit.
LONGEST_PUMP_S = 1e-6


def edges(time, volts, level, rising=True):
    """Times at which volts crosses level, rising or falling, by linear interpolation between samples.

    A sample above level is one strictly greater than it, so a trace that only touches level makes
    no edge and a sample exactly at level followed by a higher one makes an edge at that sample.
    Returns an empty array when the trace never crosses."""
    time, volts = _series(time, volts, "volts")
    level = _finite(level, "level")

    above = volts > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def freq_error_ppm(div_rise, moduli, target_hz, cycles=20):
    """Mean oscillator frequency error in ppm over the last CYCLES divider periods, signed.

    moduli[k] is the length in oscillator cycles of the period from div_rise[k] to div_rise[k + 1]."""
    cycles = _whole(cycles, "cycles", 1)
    div_rise = _edge_times(div_rise, "div_rise", cycles + 1, f"for {cycles} cycles")
    moduli = _moduli(moduli, div_rise.size - 1)
    target_hz = _positive(target_hz, "target_hz")

    span = div_rise[-1] - div_rise[-cycles - 1]
    frequency = moduli[-cycles:].sum() / span
    return float((frequency / target_hz - 1) * 1e6)


def freq_error_ppm_from_edges(osc_rise, t_start, t_stop, target_hz):
    """Mean oscillator frequency error in ppm from the rising edges inside [t_start, t_stop], signed."""
    osc_rise = _edge_times(osc_rise, "osc_rise", 2)
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    target_hz = _positive(target_hz, "target_hz")
    if t_stop <= t_start:
        raise ValueError(f"window is empty: t_stop {t_stop:g} s is not after t_start {t_start:g} s")

    inside = osc_rise[(osc_rise >= t_start) & (osc_rise <= t_stop)]
    if inside.size < 2:
        raise ValueError(f"window {t_start:g} s to {t_stop:g} s holds {inside.size} oscillator edges, "
                         f"at least 2 needed")

    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return float((frequency / target_hz - 1) * 1e6)


def phase_errors_ps(ref_rise, fb_rise, last=20):
    """Signed errors in ps (fb minus ref, positive when fb is late) at the last LAST reference edges.

    Each reference edge is paired with the nearest fb edge, which must lie within half the
    median reference period."""
    last = _whole(last, "last", 1)
    ref_rise = _edge_times(ref_rise, "ref_rise", max(last, 2), f"for the last {last}")
    fb_rise = _edge_times(fb_rise, "fb_rise", 1)
    period = np.median(np.diff(ref_rise))

    errors = []
    for t_ref in ref_rise[-last:]:
        index = np.searchsorted(fb_rise, t_ref)
        near = fb_rise[max(index - 1, 0):index + 1]
        t_fb = near[np.argmin(np.abs(near - t_ref))]
        if abs(t_fb - t_ref) >= period / 2:
            raise ValueError(f"no fb edge within half a reference period ({period / 2:g} s) "
                             f"of the reference edge at {t_ref:g} s")
        errors.append(float((t_fb - t_ref) * 1e12))
    return errors


def phase_error_ps(ref_rise, fb_rise, last=20):
    """Largest |fb - ref| in ps over the last LAST reference edges."""
    return max(abs(error) for error in phase_errors_ps(ref_rise, fb_rise, last))


def phase_spread_ps(ref_rise, fb_rise, last=20):
    """Mean and rms about the mean of fb - ref in ps over the last LAST reference edges."""
    errors = np.asarray(phase_errors_ps(ref_rise, fb_rise, last))
    return float(np.mean(errors)), float(np.std(errors))


def count_error(osc_rise, div_rise, moduli):
    """Number of divider periods whose oscillator edge count differs from its modulus.

    Period k runs from div_rise[k] to div_rise[k + 1] and is given moduli[k]. An oscillator edge
    at exactly the instant of a divider edge belongs to the period that this divider edge begins."""
    osc_rise = _edge_times(osc_rise, "osc_rise", 2)
    div_rise = _edge_times(div_rise, "div_rise", 2)
    moduli = _moduli(moduli, div_rise.size - 1)

    # The record must reach both ends, or an uncounted edge would pass for a wrong count.
    period = np.median(np.diff(osc_rise))
    if osc_rise[0] - div_rise[0] >= period:
        raise ValueError(f"oscillator edges start at {osc_rise[0]:g} s, over one oscillator period "
                         f"after the first divider edge at {div_rise[0]:g} s")
    if div_rise[-1] - osc_rise[-1] >= period:
        raise ValueError(f"oscillator edges stop at {osc_rise[-1]:g} s, over one oscillator period "
                         f"before the last divider edge at {div_rise[-1]:g} s")

    before = np.searchsorted(osc_rise, div_rise, side="left")
    counts = np.diff(before)
    return int(np.count_nonzero(counts != moduli))


def pump_times(time, up, dn, ref_rise, level):
    """Net pump time in seconds of each reference cycle: time up is above level minus time dn is.

    Cycle k runs from ref_rise[k] to ref_rise[k + 1], so there is one value fewer than edges.
    A reference edge that moves later lets dn start before it, in the cycle before, so a bench
    that judges a phase step moves the reference earlier."""
    time, up = _series(time, up, "up")
    _, dn = _series(time, dn, "dn")
    ref_rise = _edge_times(ref_rise, "ref_rise", 2)
    level = _finite(level, "level")
    if ref_rise[0] < time[0] or ref_rise[-1] > time[-1]:
        raise ValueError(f"reference edges {ref_rise[0]:g} s to {ref_rise[-1]:g} s reach outside the "
                         f"record, {time[0]:g} s to {time[-1]:g} s")

    net = _high_time(time, up, level, ref_rise) - _high_time(time, dn, level, ref_rise)
    return np.diff(net)


def sign_error(net_pump_s, step_cycle, step_sign, baseline=2, drift_s=0.0):
    """Number of cycles from step_cycle on whose change in net pump time does not correct the step.

    The change is taken from a line through the mean of the BASELINE cycles before step_cycle that
    moves by DRIFT_S each cycle, the drift that the start's frequency error gives the phase. A
    reference edge moved earlier (step_sign -1) needs a positive change, one moved later (+1) a
    negative change, and a change smaller than DEAD_BAND_S in the right direction counts as wrong."""
    net = np.asarray(net_pump_s, dtype=float)
    if net.ndim != 1 or net.size == 0:
        raise ValueError(f"net_pump_s must be a non-empty 1-D array, got shape {net.shape}")
    if not np.all(np.isfinite(net)):
        raise ValueError(f"net_pump_s holds a non-finite value at cycle {np.flatnonzero(~np.isfinite(net))[0]}")
    if np.max(np.abs(net)) > LONGEST_PUMP_S:
        raise ValueError(f"net_pump_s reaches {np.max(np.abs(net)):g}, longer than a reference cycle; "
                         f"it must be in seconds")
    step_cycle = _whole(step_cycle, "step_cycle", 0)
    baseline = _whole(baseline, "baseline", 1)
    drift_s = _finite(drift_s, "drift_s")
    if abs(drift_s) > LONGEST_PUMP_S:
        raise ValueError(f"drift_s of {drift_s:g} is longer than a reference cycle; it must be in seconds")
    if step_sign not in (-1, 1):
        raise ValueError(f"step_sign must be -1 (reference earlier) or +1 (reference later), got {step_sign!r}")
    if step_cycle < baseline:
        raise ValueError(f"step_cycle {step_cycle} leaves fewer than {baseline} baseline cycles before it")
    if step_cycle >= net.size:
        raise ValueError(f"step_cycle {step_cycle} is past the last of {net.size} cycles")

    before = np.arange(step_cycle - baseline, step_cycle)
    after = np.arange(step_cycle, net.size)
    line = net[before].mean() + drift_s * (after - before.mean())
    correction = -step_sign * (net[after] - line)
    return int(np.count_nonzero(correction < DEAD_BAND_S))


def delays_after(start_rise, stop_rise, longest):
    """Time in seconds from each start edge to the first stop edge after it, which must come within
    LONGEST and before the next start edge."""
    start_rise = _edge_times(start_rise, "start_rise", 1)
    stop_rise = _edge_times(stop_rise, "stop_rise", 1)
    longest = _positive(longest, "longest")

    index = np.searchsorted(stop_rise, start_rise, side="right")
    if np.any(index >= stop_rise.size):
        raise ValueError(f"no stop edge after the start edge at {start_rise[index >= stop_rise.size][0]:g} s")
    found = stop_rise[index]
    late = np.flatnonzero((found - start_rise > longest) | (found >= np.append(start_rise[1:], np.inf)))
    if late.size:
        raise ValueError(f"the stop edge after the start edge at {start_rise[late[0]]:g} s comes "
                         f"{(found[late[0]] - start_rise[late[0]]) * 1e12:.1f} ps later, beyond "
                         f"{longest * 1e12:.1f} ps or the next start")
    return found - start_rise


def line_against_code(codes, errors):
    """Offset and slope of the least-squares line errors = offset + slope code, and the rms of what
    the line leaves, in the unit of ERRORS."""
    codes = np.asarray(codes, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if codes.ndim != 1 or codes.shape != errors.shape:
        raise ValueError(f"codes and errors must be equal 1-D arrays, got {codes.shape} and {errors.shape}")
    if codes.size < 3:
        raise ValueError(f"a line needs 3 or more cycles, got {codes.size}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(errors))):
        raise ValueError("codes and errors must be finite")
    if np.ptp(codes) == 0:
        raise ValueError(f"every cycle has code {codes[0]:g}, so no slope can be found")
    slope, offset = np.polyfit(codes, errors, 1)
    rest = errors - (offset + slope * codes)
    return {"offset": float(offset), "slope": float(slope), "residual_rms": float(np.sqrt(np.mean(rest ** 2)))}


def _high_time(time, volts, level, at):
    """Time spent above level from time[0] to each instant in AT."""
    starts = edges(time, volts, level, rising=True)
    stops = edges(time, volts, level, rising=False)
    if volts[0] > level:
        starts = np.concatenate(([time[0]], starts))
    if volts[-1] > level:
        stops = np.concatenate((stops, [time[-1]]))

    widths = stops - starts
    return np.clip(at[:, None] - starts[None, :], 0, widths[None, :]).sum(axis=1)


def _series(time, volts, name):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.ndim != 1:
        raise ValueError(f"time and {name} must be 1-D, got shapes {time.shape} and {volts.shape}")
    if time.shape != volts.shape:
        raise ValueError(f"time has {time.size} samples but {name} has {volts.size}")
    if time.size < 2:
        raise ValueError(f"{name} needs at least 2 samples, got {time.size}")
    for label, values in (("time", time), (name, volts)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise ValueError(f"{label} holds a non-finite value at sample {bad[0]}")
    back = np.flatnonzero(np.diff(time) < 0)
    if back.size:
        raise ValueError(f"time goes backwards after sample {back[0]} ({time[back[0]]:g} s)")
    if time[-1] <= time[0]:
        raise ValueError("time does not advance")
    return time, volts


def _edge_times(times, name, needed, purpose=""):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {times.shape}")
    if times.size < needed:
        raise ValueError(f"{name} holds {times.size} edges, {needed} needed {purpose}".rstrip())
    bad = np.flatnonzero(~np.isfinite(times))
    if bad.size:
        raise ValueError(f"{name} holds a non-finite value at edge {bad[0]}")
    back = np.flatnonzero(np.diff(times) <= 0)
    if back.size:
        raise ValueError(f"{name} is not increasing after edge {back[0]} ({times[back[0]]:g} s)")
    return times


def _moduli(moduli, periods):
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1:
        raise ValueError(f"moduli must be 1-D, got shape {moduli.shape}")
    if moduli.size != periods:
        raise ValueError(f"{moduli.size} moduli given for {periods} divider periods")
    if not np.all(np.isfinite(moduli)) or np.any(moduli < 1) or np.any(moduli != np.round(moduli)):
        raise ValueError("moduli must be whole numbers of oscillator cycles, at least 1")
    return moduli


def _whole(value, name, least):
    try:
        value = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be a whole number, got {value!r}") from None
    if value < least:
        raise ValueError(f"{name} must be at least {least}, got {value}")
    return value


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value:g}")
    return value
