"""Edge counting for the divider benches, and the mmd's timing at the current corner.

The benches count oscillator cycles between successive rising edges of div and compare
them with the modulus that the interface says applies to each period. The settling bench
fits its behavioural divider with mmd_timing(), whose signature is

    mmd_timing(frequency, folder, modulus=16, periods=6) -> MmdTiming

It runs the mmd alone at the corner that signoff gives (or typical by hand), driven like
the ring at `frequency` (Hz) with the given modulus, and returns the median latency from
the input rising edge that completes a period to the rising edge of div, and the median
div pulse width, both in seconds.
"""

import os
from collections import namedtuple
from pathlib import Path

import numpy as np

from tileclock import ngspice

MmdTiming = namedtuple("MmdTiming", "latency pulse_width")


class EdgeError(ValueError):
    """A waveform or edge list that cannot be measured."""


def crossings(time, value, level, rising=True):
    """Times at which value crosses level (rising or falling), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise EdgeError("time and value must be equal-length 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise EdgeError("waveform holds NaN or infinite points")
    if np.any(np.diff(time) <= 0):
        raise EdgeError("time does not increase")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise EdgeError(f"{name}: not a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise EdgeError(f"{name}: edge times do not increase")
    return edges


def cycles_between(input_edges, div_edges):
    """Input cycles in each period between successive div rising edges.

    Each div edge lags the input edge that caused it by a fixed latency. We move every div
    edge back by that latency's fraction of a cycle plus half a cycle, so it sits midway
    between two input edges, and count the input edges between neighbours. This stays
    right while the latency wanders by less than half an input cycle."""
    inputs = _edges("input edges", input_edges)
    divs = _edges("div edges", div_edges)
    if len(divs) < 2:
        raise EdgeError("fewer than two div edges")
    if len(inputs) < 2 or inputs[0] > divs[0] or inputs[-1] < divs[-1]:
        raise EdgeError("the input edges do not span the div edges")
    period = np.median(np.diff(inputs))
    last = np.searchsorted(inputs, divs, side="right") - 1
    phase = (divs - inputs[last]) / period
    mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi) % 1.0
    position = np.searchsorted(inputs, divs - (mean - 0.5) * period, side="right")
    return np.diff(position)


def count_errors(counts, moduli):
    """Periods whose count differs from the modulus that applies to it.

    moduli lists the expected length of each period in order; periods missing at the end
    (div stopped) count as errors, and more counts than moduli is a bench fault."""
    counts = np.asarray(counts, dtype=int)
    moduli = np.asarray(moduli, dtype=int)
    if counts.ndim != 1 or moduli.ndim != 1 or len(moduli) == 0:
        raise EdgeError("counts and moduli must be non-empty 1-D lists")
    if len(counts) > len(moduli):
        raise EdgeError(f"{len(counts)} counted periods against {len(moduli)} moduli")
    return int(np.sum(counts != moduli[:len(counts)]) + len(moduli) - len(counts))


def read_count(levels, vdd):
    """Binary value of counter outputs (least significant first) read as voltages."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) == 0 or not np.all(np.isfinite(levels)):
        raise EdgeError("counter levels must be a non-empty list of finite voltages")
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise EdgeError(f"counter output between logic levels: {np.round(levels, 3).tolist()}")
    return int(sum(1 << bit for bit, level in enumerate(levels) if level >= 0.5 * vdd))


def gate_misses(levels, edges, windows, vdd, setup):
    """Gates whose counter reads wrong, from the counter outputs at the end of each gate.

    levels holds one list of outputs (least significant first) for each gate, and windows its
    (open, close) times. A gate should count the falling edges of the counted clock in
    (open, close]. When open or close lies within setup of the next falling edge, that edge may
    fall either side, so one count fewer or one more is also right. A level between the rails
    is a miss."""
    edges = _edges("falling edges", edges)
    if len(levels) != len(windows) or len(windows) == 0:
        raise EdgeError(f"{len(levels)} counter readings against {len(windows)} gates")
    misses = 0
    for outputs, (opened, closed) in zip(levels, windows):
        if not opened < closed:
            raise EdgeError(f"gate closes at {closed:.4g} s, not after it opens at {opened:.4g} s")
        truth = int(np.sum((edges > opened) & (edges <= closed)))
        if truth == 0:
            raise EdgeError(f"no falling edge between {opened:.4g} and {closed:.4g} s")
        allowed = {truth}
        after_open = edges[edges > opened]
        if after_open[0] - opened < setup:
            allowed.add(truth - 1)
        after_close = edges[edges > closed]
        if len(after_close) and after_close[0] - closed < setup:
            allowed.add(truth + 1)
        outputs = np.asarray(outputs, dtype=float)
        if outputs.ndim != 1 or len(outputs) == 0 or not np.all(np.isfinite(outputs)):
            raise EdgeError("counter levels must be a non-empty list of finite voltages")
        if np.any((outputs > 0.2 * vdd) & (outputs < 0.8 * vdd)):
            misses += 1
        else:
            misses += read_count(outputs, vdd) not in allowed
    return misses


def pulse_widths(rise, fall):
    """High time of each pulse: every rising edge paired with the next falling edge."""
    rise = _edges("rising edges", rise)
    fall = _edges("falling edges", fall)
    index = np.searchsorted(fall, rise, side="right")
    keep = index < len(fall)
    if not np.any(keep):
        raise EdgeError("no pulse both rises and falls")
    return fall[index[keep]] - rise[keep]


def trace_back(stages, edge):
    """Input edge that starts the chain of clock edges ending in `edge`.

    stages lists the rising-edge times of each clock in the chain, from the input to the
    clock of the last flip-flop. Walking back, each stage's edge is the last one of its
    list at or before the edge of the stage after it."""
    time = edge
    for name, edges in reversed(list(enumerate(stages))):
        edges = _edges(f"stage {name}", edges)
        index = np.searchsorted(edges, time, side="right") - 1
        if index < 0:
            raise EdgeError(f"stage {name} has no edge before {time:.4g} s")
        time = edges[index]
    return time


# nets of the mmd that carry each cell's clock, from the input to cell 3
CHAIN = ("v(inp)-v(inn)", "v(xdut.q1_0)-v(xdut.q1b_0)", "v(xdut.q1_1)-v(xdut.q1b_1)", "v(xdut.q1_2)")


def mmd_timing(frequency, folder, modulus=16, periods=6):
    """Latency from input edge to div rising edge, and div pulse width, at this corner.

    The mmd runs from a ring-like differential source (0.65 V, 0.06 V amplitude per side,
    100 Ohm) with div loaded by an inverter and its control inputs through kit buffers.
    The first two periods after sync are skipped."""
    if not 16 <= modulus <= 32:
        raise ValueError(f"modulus {modulus} is outside 16 to 32")
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    code = modulus - 32 * (modulus == 32)
    levels = [f"vp{bit} sp{bit} 0 {{{code >> bit & 1}*vdd}}\nxbp{bit} p{bit} sp{bit} vdd 0 sg13g2_buf_1"
              for bit in range(5)]
    levels.append(f"vext sext 0 {{{int(modulus == 32)}*vdd}}\nxbext ext sext vdd 0 sg13g2_buf_1")
    period = 1 / frequency
    stop = 2e-9 + (periods + 2) * (modulus + 8) * period
    newline = "\n"
    body = f"""
vdd vdd 0 {{vdd}}
ib vdd ibias dc 50u
vcm vcm 0 0.85
vip sp 0 dc 0.65 sin(0.65 0.06 {frequency:g} 0 0 0)
vin sn 0 dc 0.65 sin(0.65 0.06 {frequency:g} 0 0 180)
rsp sp inp 100
rsn sn inn 100
{newline.join(levels)}
vsy sy 0 pwl(0 {{vdd}} 1.5n {{vdd}} 1.6n 0)
xbsy sync sy vdd 0 sg13g2_buf_1
xdut vdd 0 inp inn vcm p0 p1 p2 p3 p4 ext sync ibias div div4 mmd
xload dtcin div vdd 0 sg13g2_inv_2
xl4 d4l div4 vdd 0 sg13g2_inv_1
.options method=trap
.control
tran {period / 40:.4g} {stop:.4g}
wrdata timing.txt {' '.join(CHAIN)} v(div)
.endc
"""
    folder = Path(folder)
    ngspice.run(body, folder, "mmd_timing")
    wave = ngspice.read_wrdata(folder / "timing.txt", ["input", "cell0", "cell1", "cell2", "div"])
    time = wave["time"]
    half = 0.5 * float(os.environ.get("SIGNOFF_VDD", 1.2))
    stages = [crossings(time, wave["input"], 0.0), crossings(time, wave["cell0"], 0.0),
              crossings(time, wave["cell1"], 0.0), crossings(time, wave["cell2"], half)]
    rise = crossings(time, wave["div"], half)
    fall = crossings(time, wave["div"], half, rising=False)
    if len(rise) < 3:
        raise ngspice.SimulationError(f"{folder}: div rose {len(rise)} times, too few to measure")
    rise = rise[2:]
    latency = [edge - trace_back(stages, edge) for edge in rise]
    return MmdTiming(float(np.median(latency)), float(np.median(pulse_widths(rise, fall))))
