"""The loop model beside tenref: parameters from tenref's own fits, run over the same ten cycles."""

import math
from dataclasses import dataclass

import numpy as np

from loopmodel import Dtc, Loop, LoopParameters, Pump, Ring, TuningCurve
from tileclock import loop, measure, modelfit


class ComparisonError(ValueError):
    """A comparison of the model with the transistors that cannot give its figure."""


@dataclass
class Cycles:
    """What the transistors did over the recorded cycles: REF edges at the pfd (s), the first FB
    edge (s), and the modulus, DTC code and FB minus REF error (ps) of each cycle."""
    ref: np.ndarray
    first_fb: float
    moduli: np.ndarray
    codes: np.ndarray
    phase_ps: np.ndarray


def codes_at(time, table, div_rise, level):
    """DTC code on the logic's code lines at each rising edge of div, which that edge's FB takes."""
    total = np.zeros(len(div_rise), dtype=int)
    for bit, name in enumerate(loop.CODE_BITS):
        volts = np.interp(div_rise, time, table[name])
        total += (volts > level).astype(int) << bit
    return total


def transistor_cycles(table, vdd, cycles=loop.TENREF_CYCLES):
    """Cycles of a tenref record. Cycle k ends on div edge k, so its modulus is the one latched
    at div edge k - 1; cycle 0 starts from the preset and takes the modulus of edge 0."""
    time = table["time"]
    half = vdd / 2
    ref_rise = measure.edges(time, table["ref_pfd"], half)
    if ref_rise.size < cycles:
        raise ComparisonError(f"{ref_rise.size} REF edges at the pfd, {cycles} needed")
    ref_rise = ref_rise[:cycles]
    fb_rise = measure.edges(time, table["fb"], half)
    phase = np.asarray(measure.phase_errors_ps(ref_rise, fb_rise, cycles))
    first_fb = ref_rise[0] + phase[0] * 1e-12

    div_rise = measure.edges(time, table["div"], half)
    div_rise = div_rise[div_rise > ref_rise[0] - loop.REF_PERIOD / 2][:cycles]
    if div_rise.size < cycles:
        raise ComparisonError(f"{div_rise.size} div edges from the first REF edge on, {cycles} needed")
    latched = loop.moduli_at(time, table, div_rise, half)
    moduli = np.concatenate(([latched[0]], latched[:-1]))
    return Cycles(ref=ref_rise, first_fb=float(first_fb), moduli=moduli,
                  codes=codes_at(time, table, div_rise, half), phase_ps=phase)


def near_points(volts, vctrl, count=3):
    """Indices of COUNT neighbouring points of VOLTS (rising) centred as near VCTRL as they can be."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < count or not math.isfinite(vctrl):
        raise ComparisonError(f"need {count} or more control voltages and a finite vctrl")
    first = int(np.clip(np.argmin(np.abs(volts - vctrl)) - (count - 1) // 2, 0, volts.size - count))
    return np.arange(first, first + count)


def parameters(ring, icode, pump, filt, dtc_delays, refbuf_delay, mmd_delay, vctrl):
    """LoopParameters of tenref's band at its corner.

    RING is the osc bench's curve scaled by the shift of the ring in its place, PUMP the Icp
    and balance point of ICODE measured at VCTRL, and DTC_DELAYS the dtc's delays at codes
    0, 32, ..., 256 (loop.dtc_fit)."""
    # A spline through all seven points bends back at the fast corner, where the slope
    # triples across the window, so the model takes the parabola through the three points
    # around the start. Ten cycles move vctrl by millivolts.
    near = near_points(ring.vctrl, vctrl)
    curve = TuningCurve(np.asarray(ring.vctrl)[near], np.asarray(ring.freq)[near] * ring.shift)
    current, balance = pump
    return LoopParameters(ring=Ring({int(ring.band): curve}),
                          pump=Pump({int(icode): current}, offset_vctrl=[vctrl], offset=[balance]),
                          filter=filt, dtc=Dtc(np.arange(9) * 32, dtc_delays),
                          refbuf_delay=refbuf_delay, mmd_delay=mmd_delay)


def model_phases(parameters, band, icode, start_hz, cycles, step_cycle, step):
    """FB minus REF (ps) of the model over CYCLES (transistor_cycles), from the transistors' start.

    The model starts at the control voltage where its curve runs at START_HZ, the frequency
    the transistors started at, and its first FB edge is placed on theirs. The dtc in the deck
    runs 35 to 67 ps later than its fit from the dtc bench, by corner, so a start placed on the
    first div edge would begin that far from lock. From STEP_CYCLE on, REF moves by STEP
    seconds."""
    curve = parameters.ring.curve(band)
    vctrl = curve.vctrl_for(start_hz)
    first_ref = cycles.ref[0] - parameters.refbuf_delay
    code = int(cycles.codes[0])

    # counted ring edge before cycle 0, so that cycle 0's FB edge is the transistors' own
    ref_before = first_ref - parameters.ref_period + parameters.refbuf_delay
    fb_before = cycles.first_fb - cycles.moduli[0] / curve.frequency(vctrl)
    model = Loop(parameters, band, vctrl, first_ref=first_ref,
                 phase_error=fb_before - ref_before - parameters.pump.offset_at(vctrl), code=code)

    phases = []
    for cycle, (modulus, code) in enumerate(zip(cycles.moduli, cycles.codes)):
        if cycle == step_cycle:
            model.ref_phase = step
        edge = model.step(int(modulus), int(code), band, icode)
        phases.append(edge.error * 1e12)
    return np.asarray(phases)


def model_error_pct(model_ps, measured_ps, step_cycle, step_ps):
    """Largest |model - transistors| from STEP_CYCLE on, as a percentage of the step."""
    try:
        model_ps = np.asarray(model_ps, dtype=float)
        measured_ps = np.asarray(measured_ps, dtype=float)
    except (TypeError, ValueError):
        raise ComparisonError("phase errors must be numbers") from None
    if model_ps.ndim != 1 or model_ps.shape != measured_ps.shape:
        raise ComparisonError(f"{model_ps.size} model cycles against {measured_ps.size} measured")
    if isinstance(step_cycle, bool) or not isinstance(step_cycle, (int, np.integer)):
        raise ComparisonError(f"step cycle {step_cycle!r} is not a cycle number")
    if not 0 <= step_cycle < model_ps.size:
        raise ComparisonError(f"no cycle from the step at cycle {step_cycle} on")
    if not (np.all(np.isfinite(model_ps)) and np.all(np.isfinite(measured_ps))):
        raise ComparisonError("phase errors must be finite")
    if not math.isfinite(step_ps) or step_ps == 0:
        raise ComparisonError(f"the step of {step_ps!r} ps gives no scale")
    gap = np.abs(model_ps[step_cycle:] - measured_ps[step_cycle:])
    return float(100 * np.max(gap) / abs(step_ps))


# block runs for the model's parameters

def pump_at(folder, icode, vctrl):
    """Icp and balance point of ICODE with the lpf held at VCTRL."""
    return modelfit.measure_pump([icode], folder, vctrl)[icode]
