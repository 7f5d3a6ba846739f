"""Noise of the blocks at one corner for the jitter estimate: the ring's impulse sensitivity from
charge kicks in a transient, and device noise from .noise at operating points."""

import os
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from loopmodel import Gain
from loopmodel import noise as loopnoise
from tileclock import dtcmeas, modelfit, ngspice, osc

NODES = ("c1p", "c1n", "c2p", "c2n", "c3p", "c3n")


class NoiseFitError(RuntimeError):
    """A noise measurement that cannot give the estimate its figure."""


# ring: impulse sensitivity

KICKS = 20
KICK_STRIDE = 1
KICK_SPACING = 3         # whole periods between kicks, on top of the step in phase

# The ring runs up to about 0.5 % slower over the kicks than the tuning curve's period, which
# is timed early after the start. Kicks placed on that period drift back through the cycle, and
# with kicks taken out of phase order they bunched and left gaps of a fifth of a period. So the
# kicks go in phase order on a period 1 % longer than the curve's: a ring off by less than 1 %
# either way spreads them over the whole cycle, 0.05 to 0.11 of a period apart.
KICK_PERIOD_MARGIN = 1.01
KICK_CHARGE = 1e-15      # about 1 % of the charge swing on c1p
KICK_WIDTH = 3e-12
KICK_START = 1e-9
ISF_STEPS = 50           # time steps a period at most

# The kicked ring and a quiet copy run side by side in one transient. Two separate runs took
# different time steps once the kicks began, which at 50 steps a period moved their edges
# apart by up to 1 ps at random, as much as a kick does. On one time grid the copies differ
# only by the kicks, and the ring's slow drift after its start (about 0.01 ps a period after
# the first nanosecond, the varactor bias rail recovering) cancels too. A kick's phase shift
# is the change of the kicked copy's edges against the quiet copy's, from the last edge before
# the kick to the last before the next one. By then the shift has settled within 0.3 %: the
# varactor gates take up part of a kick's charge and give it back over about 2 periods.
ISF_OPTIONS = ".options method=trap klu abstol=1e-10 vntol=1e-5"
COPIES = ("xkicked", "xquiet")
BIAS_POINTS = 8


def kick_phases(count=KICKS, stride=KICK_STRIDE):
    """Phase (fraction of a period after a rising edge) of each kick, in the order they come."""
    if count < 2 or np.gcd(stride, count) != 1:
        raise NoiseFitError(f"a stride of {stride} does not visit all {count} phases")
    return (np.arange(count) * stride % count) / count


def kick_times(period, count=KICKS, stride=KICK_STRIDE, spacing=KICK_SPACING, start=KICK_START):
    """Nominal kick times (middle of the pulse) for a ring of PERIOD; the phases hold only roughly,
    since the measured edges give each kick its own phase."""
    phases = kick_phases(count, stride)
    return start + (np.arange(count) * spacing + phases) * period


def kick_wave(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    """PWL text (amperes as volts) of a pulse of CHARGE at each of TIMES, 0.5 ps ramps."""
    height = charge / (width - 0.5e-12)
    points = ["0 0"]
    for time in times:
        begin = time - width / 2
        points += [f"{begin:.6e} 0", f"{begin + 0.5e-12:.6e} {height:.6e}",
                   f"{begin + width - 0.5e-12:.6e} {height:.6e}", f"{begin + width:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def bench_cell(band, vctrl):
    """The osc bench as a subcircuit with BAND and VCTRL set, and its .nodeset lines for COPIES."""
    bench = osc.BENCH.replace("{kick_siemens}", f"{osc.KICK_SIEMENS:g}")
    bench = re.sub(r"^\.options .*$", "", bench, count=1, flags=re.M)
    nodeset = re.search(r"^\.nodeset .*(?:\n\+.*)*", bench, flags=re.M)
    if nodeset is None:
        raise NoiseFitError("the osc bench has no .nodeset to copy")
    bench = bench.replace(nodeset.group(0), "")
    for bit in range(6):
        bench, found = re.subn(rf"^vband{bit} bands{bit} 0 0$", f"vband{bit} bands{bit} 0 {1.2 if band >> bit & 1 else 0}",
                               bench, flags=re.M)
        if found != 1:
            raise NoiseFitError(f"the osc bench has no source vband{bit} to set")
    bench, found = re.subn(r"^vctrl vctrls 0 \S+$", f"vctrl vctrls 0 {vctrl:.6f}", bench, flags=re.M)
    if found != 1:
        raise NoiseFitError("the osc bench has no source vctrl to set")
    guesses = re.findall(r"v\(([\w.]+)\)=([\d.]+)", nodeset.group(0))
    nodesets = [".nodeset " + " ".join(f"v({copy}.{node})={value}" for node, value in guesses) for copy in COPIES]
    return ".subckt isfbench\n" + bench + "\n.ends isfbench\n", nodesets


def isf_deck(band, vctrl, period, steps=ISF_STEPS):
    """Two copies of the osc bench's ring and loads at BAND and VCTRL in one transient, with charge
    kicks into the first one's c1p; the six collector nodes of each go to isf_nodes.txt."""
    times = kick_times(period * KICK_PERIOD_MARGIN)
    stop = times[-1] + (KICK_SPACING + 1.2) * period
    cell, nodesets = bench_cell(band, vctrl)
    saved = " ".join(f"v({copy}.xring.{node})" for copy in COPIES for node in NODES)
    lines = [ISF_OPTIONS, cell, *(f"{copy} isfbench" for copy in COPIES), *nodesets,
             "* charge kicks into the first copy's c1p",
             f"vkick kick 0 {kick_wave(times)}", f"bkick 0 {COPIES[0]}.xring.c1p i = v(kick)",
             ".control", f"save {saved}",
             f"tran {period / steps:.4e} {stop:.4e} 0 {period / steps:.4e}",
             f"wrdata isf_nodes.txt {saved}", ".endc"]
    return "\n".join(lines) + "\n", times


def rising_crossings(time, wave):
    """Times at which WAVE rises through zero, each from the cubic through the four samples around it."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 4:
        raise NoiseFitError("a crossing search needs equal time and wave arrays of four points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise NoiseFitError("the waveform must be finite and its time must rise")
    found = []
    for index in np.flatnonzero((wave[:-1] < 0) & (wave[1:] >= 0)):
        low, high = max(index - 1, 0), min(index + 3, time.size)
        if high - low < 4:
            low, high = max(high - 4, 0), max(high - 4, 0) + 4
        step = time[index + 1] - time[index]
        roots = np.roots(np.polyfit((time[low:high] - time[index]) / step, wave[low:high], 3))
        roots = roots[np.abs(roots.imag) < 1e-9].real
        roots = roots[(roots >= 0) & (roots <= 1)]
        if roots.size:
            found.append(time[index] + step * roots[0])
        else:
            found.append(time[index] - wave[index] * step / (wave[index + 1] - wave[index]))
    return np.array(found)


def kick_shifts(kicked, quiet, times):
    """(phase, shift) of each kick: its phase as a fraction of the quiet period after the quiet
    edge before it, and how far (s) it moved the kicked run's edges against the quiet run's, from
    the last edge before it to the last edge before the next kick."""
    kicked = np.asarray(kicked, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    times = np.asarray(times, dtype=float)
    count = min(kicked.size, quiet.size)
    if times.size < 1 or np.any(np.diff(times) <= 0):
        raise NoiseFitError("kick times must rise")
    if count < 3 or np.any(np.abs(kicked[:count] - quiet[:count]) > 0.25 * np.median(np.diff(quiet))):
        raise NoiseFitError("the kicked and quiet runs do not keep edge for edge (kicks too large, or an edge lost)")
    shift = kicked[:count] - quiet[:count]
    phases, shifts = [], []
    for index, time in enumerate(times):
        before = np.flatnonzero(quiet[:count] < time)
        end = times[index + 1] if index + 1 < times.size else np.inf
        after = np.flatnonzero(quiet[:count] < end)
        if before.size < 2 or after[-1] <= before[-1]:
            raise NoiseFitError(f"kick {index} at {time:.4g} s has no edges on both sides")
        pre, post = before[-1], after[-1]
        phases.append((time - quiet[pre]) / (quiet[pre] - quiet[pre - 1]))
        shifts.append(shift[post] - shift[pre])
    return np.array(phases), np.array(shifts)


@dataclass
class Isf:
    """Phase step per charge (rad/C) into c1p, h(phase), at kick phases over one period (s)."""
    phase: np.ndarray
    rad_per_coulomb: np.ndarray
    period: float

    def __post_init__(self):
        order = np.argsort(self.phase)
        self.phase = np.asarray(self.phase, dtype=float)[order]
        self.rad_per_coulomb = np.asarray(self.rad_per_coulomb, dtype=float)[order]
        if self.phase.size < 4 or np.any(self.phase < 0) or np.any(self.phase >= 1) \
                or np.any(np.diff(self.phase) <= 0):
            raise NoiseFitError("the ISF needs four or more distinct phases in [0, 1)")
        if not np.all(np.isfinite(self.rad_per_coulomb)) or not self.period > 0:
            raise NoiseFitError("the ISF must be finite and its period positive")

    def at(self, phase):
        """h at PHASE (fractions of a period, any value), linear and periodic."""
        return np.interp(np.mod(phase, 1.0), self.phase, self.rad_per_coulomb, period=1.0)

    def rms(self):
        grid = np.linspace(0, 1, 400, endpoint=False)
        return float(np.sqrt(np.mean(self.at(grid) ** 2)))

    def mean(self):
        grid = np.linspace(0, 1, 400, endpoint=False)
        return float(np.mean(self.at(grid)))


def isf_from_shifts(phases, shifts, period, charge=KICK_CHARGE):
    """h = dphi / dq from edge shifts: a kick that makes the edges early (shift < 0) advances the phase."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or not period > 0 or not charge != 0:
        raise NoiseFitError("need one shift a phase, a positive period and a charge")
    return Isf(np.mod(phases, 1.0), -2 * np.pi * shifts / (period * charge), float(period))


def node_lags(time, waves, start, period):
    """Delay (fraction of a period) of each node's waveform behind c1p's, from where each rises
    through its own mean over one period from START."""
    inside = (time >= start) & (time <= start + 2 * period)
    if np.count_nonzero(inside) < 8:
        raise NoiseFitError("too few samples over two periods to place the nodes")
    lags = {}
    reference = None
    for node in NODES:
        wave = waves[node][inside]
        level = np.mean(wave[time[inside] < start + period])
        crossings = rising_crossings(time[inside], wave - level)
        if crossings.size < 1:
            raise NoiseFitError(f"{node} does not swing across its mean")
        if reference is None:
            reference = crossings[0]
        lags[node] = float(np.mod((crossings[0] - reference) / period, 1.0))
    return lags


def bias_points(time, waves, edge, period, count=BIAS_POINTS):
    """Phases and the six node voltages at COUNT points spread over the period from EDGE."""
    phases = np.arange(count) / count
    moments = edge + phases * period
    if moments[-1] > time[-1]:
        raise NoiseFitError("the quiet run ends inside the period of the bias points")
    return phases, {node: np.interp(moments, time, waves[node]) for node in NODES}


def read_nodes(path):
    """Time and {copy: {node: volts}} of isf_nodes.txt."""
    names = [f"{copy}.{node}" for copy in COPIES for node in NODES]
    table = ngspice.read_wrdata(path, names)
    return table["time"], {copy: {node: table[f"{copy}.{node}"] for node in NODES} for copy in COPIES}


def measure_isf(band, vctrl, period, folder, steps=ISF_STEPS):
    """Isf of c1p, the node lags and the quiet copy's bias points for the ring at BAND and VCTRL."""
    folder = Path(folder)
    body, times = isf_deck(band, vctrl, period, steps)
    ngspice.run(body, folder, "ring_isf", title=f"ring impulse sensitivity, band {band} at {vctrl:.4f} V")
    time, copies = read_nodes(folder / "isf_nodes.txt")
    kicked, quiet = (copies[copy] for copy in COPIES)
    kicked_edges = rising_crossings(time, kicked["c1p"] - kicked["c1n"])
    quiet_edges = rising_crossings(time, quiet["c1p"] - quiet["c1n"])
    phases, shifts = kick_shifts(kicked_edges, quiet_edges, times)
    late = quiet_edges[quiet_edges < times[-1]]
    if late.size < 3:
        raise NoiseFitError("the quiet copy has too few edges")
    measured = float(np.median(np.diff(late[-3:])))
    isf = isf_from_shifts(phases, shifts, measured)
    edge = late[-2]
    lags = node_lags(time, quiet, edge, measured)
    points = bias_points(time, quiet, edge, measured)
    return isf, lags, points


# ring: device noise at bias points across the cycle

# KLU gives wrong .noise results, so the noise decks keep ngspice's default sparse solver.
NOISE_OPTIONS = ".options method=trap abstol=1e-10 vntol=1e-5"
NOISE_SWEEP = "dec 2 1e3 1e9"
WHITE_FROM = 1e8
RATE_SCALE = 1e-12       # CCVS gains in rad/pC keep the summed output near volts


def ring_noise_deck(band, vctrl, isf, lags, points):
    """The ring with its loads, its six collector nodes held at each bias point, and .noise of
    the sum over the nodes of h_node(phase) times the current into the node."""
    phases, volts = points
    bench = osc.BENCH.replace("{kick_siemens}", "0")
    bench = re.sub(r"^\.options .*$", NOISE_OPTIONS, bench, count=1, flags=re.M)
    if NOISE_OPTIONS not in bench:
        raise NoiseFitError("the osc bench has no .options line to replace")
    lines = [bench, "* .noise needs an input source with an ac value; this one drives nothing",
             "vnin nin 0 dc 0 ac 1", "* collector nodes held, and their currents weighted and summed"]
    previous = "0"
    for node in NODES:
        lines += [f"vf{node} xring.{node} 0 dc 1.3", f"h{node} s{node} {previous} vf{node} 0"]
        previous = f"s{node}"
    lines += [".control"]
    lines += [f"alter vband{bit} dc = {1.2 if band >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"alter vctrl dc = {vctrl}"]
    for index, phase in enumerate(phases):
        for node in NODES:
            weight = isf.at(phase - lags[node]) * RATE_SCALE
            lines += [f"alter vf{node} dc = {volts[node][index]:.6f}", f"alter h{node} gain = {weight:.6e}"]
        lines += [f"noise v({previous}) vnin {NOISE_SWEEP}", "setplot previous",
                  f"wrdata ring_noise_{index:02d}.txt onoise_spectrum", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """(frequency, one-sided density) of a wrdata file of onoise_spectrum, which is in units per root hertz."""
    table = ngspice.read_wrdata(path, ["spectrum"])
    if table["time"].size < 2 or not np.all(np.isfinite(table["spectrum"])):
        raise NoiseFitError(f"{path}: no usable noise spectrum")
    return table["time"], table["spectrum"] ** 2


def split_white(frequency, density, white_from=WHITE_FROM):
    """White level (the least density from WHITE_FROM up) and the excess over it at every frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    upper = frequency >= white_from
    if not np.any(upper):
        raise NoiseFitError(f"the noise sweep stops below {white_from:g} Hz")
    white = float(np.min(density[upper]))
    return white, np.clip(density - white, 0, None)


def log_interpolate(frequency, values, onto):
    """VALUES (not negative) at ONTO, linear in log-log between the FREQUENCY points."""
    floor = 1e-300
    return np.exp(np.interp(np.log(onto), np.log(frequency), np.log(np.maximum(values, floor))))


def measure_ring_noise(band, vctrl, isf, lags, points, folder, offsets):
    """White phase-rate density at each bias point and its excess on OFFSETS, in (rad/s)^2/Hz."""
    folder = Path(folder)
    ngspice.run(ring_noise_deck(band, vctrl, isf, lags, points), folder, "ring_noise",
                title=f"ring device noise at {len(points[0])} bias points, band {band} at {vctrl:.4f} V")
    whites, excesses = [], []
    for index in range(len(points[0])):
        frequency, density = read_spectrum(folder / f"ring_noise_{index:02d}.txt")
        density = density / RATE_SCALE ** 2
        white, excess = split_white(frequency, density)
        if offsets[0] < frequency[0] or offsets[-1] > frequency[-1]:
            raise NoiseFitError("the noise sweep does not cover the offsets")
        whites.append(white)
        excesses.append(log_interpolate(frequency, excess, offsets))
    return np.array(whites), np.array(excesses)


# edges: the node that sets an edge's time, held at its threshold

CAPACITANCE_AT = 1e8


@dataclass
class EdgeNoise:
    """Noise current (A^2/Hz) into a node held at its threshold, the current that charges it
    there (A), its capacitance (F) and the swing from its start to the threshold (V)."""
    frequency: np.ndarray
    density: np.ndarray
    current: float
    capacitance: float
    swing: float

    def __post_init__(self):
        if not (abs(self.current) > 0 and self.capacitance > 0 and self.swing > 0):
            raise NoiseFitError("an edge needs a charging current, a capacitance and a swing")

    @property
    def window(self):
        """Time the node takes to reach its threshold, C V / I."""
        return self.capacitance * self.swing / abs(self.current)


def edge_deck(lines, node, threshold, data):
    """LINES with NODE held at THRESHOLD by vforce: prints the current through it, its capacitance
    from an ac point at CAPACITANCE_AT, and writes the noise current's spectrum to DATA."""
    return "\n".join([
        NOISE_OPTIONS,
        *lines,
        "* .noise needs an input source with an ac value; this one drives nothing",
        "vnin nin 0 dc 0 ac 1",
        f"vforce {node} 0 dc {threshold} ac 1",
        "hsense sense 0 vforce 1",
        ".control",
        "op",
        "let edge_current = i(vforce)",
        'echo "edge_current = $&edge_current"',
        f"ac lin 1 {CAPACITANCE_AT:g} {CAPACITANCE_AT:g}",
        f"let edge_capacitance = -imag(i(vforce)) / (2 * pi * {CAPACITANCE_AT:g})",
        'echo "edge_capacitance = $&edge_capacitance"',
        "destroy all",
        f"noise v(sense) vnin {NOISE_SWEEP}",
        "setplot previous",
        f"wrdata {data} onoise_spectrum",
        ".endc",
    ]) + "\n"


def held_noise(lines, node, level, folder, name):
    """(frequency, noise current density, current, capacitance) of NODE held at LEVEL (V) in LINES."""
    folder = Path(folder)
    log = ngspice.run(edge_deck(lines, node, level, f"{name}.txt"), folder, name,
                      title=f"noise of {node} held at {level:.3f} V")
    found = ngspice.values(log, ["edge_current", "edge_capacitance"])
    frequency, density = read_spectrum(folder / f"{name}.txt")
    return frequency, density, found["edge_current"], found["edge_capacitance"]


def measure_edge(lines, node, threshold, swing, folder, name):
    """EdgeNoise of NODE held at THRESHOLD (V) in the circuit of LINES, SWING volts from its start."""
    return EdgeNoise(*held_noise(lines, node, threshold, folder, name), swing)


def edge_timing(edge, offsets, rate):
    """Timing density (s^2/Hz) on OFFSETS of an edge that comes RATE times a second."""
    white, excess = split_white(edge.frequency, edge.density)
    return loopnoise.ramp_timing(white, log_interpolate(edge.frequency, excess, offsets), edge.current,
                             edge.window, rate)


# pump and filter

REF_PERIOD = modelfit.REF_PERIOD


def code_lines(code):
    return [f"vcode{bit} icode{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(6)]


def pump_lines(code, vctrl):
    """cp at CODE with UP and DN both on, as in the reset pulse of every locked cycle."""
    return ["vdd vdd 0 {vdd}", "ibias 0 ibias 50u", "vmid vmid 0 0.6", "vhold hold 0 0", *code_lines(code),
            "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
            "xcp vdd 0 up upb dn dnb icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl cp"]


def measure_pump_noise(code, vctrl, folder):
    """(frequency, density in A^2/Hz) of the pump's output current with both sources on and vctrl held."""
    frequency, density, _, _ = held_noise(pump_lines(code, vctrl), "vctrl", vctrl, folder, "pump_noise")
    return frequency, density


def pulse_deck(code, vctrl, vdd):
    """pfd and cp with REF and FB in step: the width of UP and DN in lock."""
    return f"""
vdd vdd 0 {{vdd}}
ibias 0 ibias 50u
vctrl vctrl 0 {vctrl}
vmid vmid 0 0.6
vhold hold 0 0
{chr(10).join(code_lines(code))}

* ref and fb together, 100 ps edges through 100 Ohm
vref refs 0 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
vfb fbs 0 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
rref refs ref 100
rfb fbs fb 100

xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl cp

.control
option method=trap
tran 20p 12.5n
meas tran up_width trig v(up) val={vdd / 2:.4f} rise=2 targ v(up) val={vdd / 2:.4f} fall=2
meas tran dn_width trig v(dn) val={vdd / 2:.4f} rise=2 targ v(dn) val={vdd / 2:.4f} fall=2
print up_width dn_width
.endc
"""


def measure_pulse(code, vctrl, folder):
    """Mean width (s) of UP and DN with REF and FB in step, at the second reference edge."""
    log = ngspice.run(pulse_deck(code, vctrl, supply()), folder, "pump_pulse", title="pfd reset pulse in lock")
    found = ngspice.values(log, ["up_width", "dn_width"])
    width = 0.5 * (found["up_width"] + found["dn_width"])
    if not 0 < width < REF_PERIOD / 2:
        raise NoiseFitError(f"UP and DN are {found['up_width']:.3g} and {found['dn_width']:.3g} s wide in lock")
    return width


def pump_current_noise(frequency, density, width, offsets, period=REF_PERIOD):
    """Output current density (A^2/Hz) on OFFSETS of a pump that is on for WIDTH of every PERIOD.
    Slow noise passes as its mean over the cycle (d^2 S) and the white part as d S."""
    duty = width / period
    if not 0 < duty < 1:
        raise NoiseFitError(f"a pump on for {width:.3g} s of {period:.3g} s")
    white, excess = split_white(frequency, density)
    return duty * white + duty ** 2 * log_interpolate(frequency, excess, offsets)


def lpf_noise_deck(vctrl):
    # 1 Tohm gives the filter its dc level; its own noise is 8 orders below the zero resistor's
    return f"""
{NOISE_OPTIONS}
vnin nin 0 dc 0 ac 1
vlock lock 0 {vctrl}
rlock lock vctrl 1e12
xlpf vctrl 0 lpf
.control
noise v(vctrl) vnin {NOISE_SWEEP}
setplot previous
wrdata lpf_noise.txt onoise_spectrum
.endc
"""


def measure_lpf_noise(vctrl, folder, offsets):
    """Open-loop voltage density (V^2/Hz) on vctrl from the filter alone, on OFFSETS."""
    folder = Path(folder)
    ngspice.run(lpf_noise_deck(vctrl), folder, "lpf_noise", title="lpf noise on vctrl")
    frequency, density = read_spectrum(folder / "lpf_noise.txt")
    return log_interpolate(frequency, density, offsets)


# the edges at the PFD input and at CLK_OUT
#
# Each edge is taken at the stage that drives its last node: that node is held at half the
# supply, the stage's input at the level it has reached, and the stage's noise current, the
# current that charges the node and the node's capacitance give the edge's timing noise.

def supply():
    value = float(os.environ.get("SIGNOFF_VDD", 1.2))
    if not 0.5 < value < 2:
        raise NoiseFitError(f"SIGNOFF_VDD = {value} is not a core supply")
    return value


def refbuf_lines():
    """refbuf after a rising REF, with its own loads: the pfd, the sampler's clock and the logic."""
    return ["vdd vdd 0 {vdd}", "vref ref 0 {vdd}", "vfb fb 0 0",
            "xrefbuf vdd 0 ref ref_pfd ref_smp ref_logic refbuf",
            "xpfd vdd 0 ref_pfd fb up upb dn dnb pfd",
            "xsmp vdd 0 ref_smp 0 0 0 0 0 sign sampler",
            "cwl ref_logic 0 10f"]


def pfd_lines(up):
    """pfd with Q of one flip-flop held high (UP's with UP), the other low, and the cp as its load."""
    return ["vdd vdd 0 {vdd}", "vref ref 0 {vdd}", "vfb fb 0 0", "ibias 0 ibias 50u", "vctrl vctrl 0 0.6",
            "vmid vmid 0 0.6", "vhold hold 0 0", *code_lines(16),
            "xpfd vdd 0 ref fb up upb dn dnb pfd",
            "xcp vdd 0 up upb dn dnb icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl cp",
            f"vqu xpfd.qu 0 {{{int(up)}*vdd}}", f"vqd xpfd.qd 0 {{{int(not up)}*vdd}}"]


def dtc_lines(code):
    """dtc after a rising DIV at CODE with trim 0, loaded by the pfd and the sampler."""
    lines = ["vdd vdd 0 {vdd}", "iib vdd ibias 50u", "vin in 0 {vdd}", "vtrim trim 0 0"]
    lines += [f"vc{bit} code{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(8)]
    lines += ["xdtc vdd 0 in " + " ".join(f"code{bit}" for bit in range(8)) + " trim ibias out dtc"]
    return lines + dtcmeas.load_lines(real=True)[1:]


def mmd_output_lines():
    """The mmd's output inverter (in mmd_blank) after divb falls, loaded by the dtc's input."""
    return ["vdd vdd 0 {vdd}", "vc c 0 {vdd}", "vcb cb 0 0", "vsync sync 0 0", "vrstb rstb 0 {vdd}",
            "xblank vdd 0 c cb sync rstb div mmd_blank", "vdivb xblank.divb 0 0",
            "iib vdd ibias 50u", "vtrim trim 0 0",
            *[f"vc{bit} code{bit} 0 0" for bit in range(8)],
            "xdtc vdd 0 div " + " ".join(f"code{bit}" for bit in range(8)) + " trim ibias out dtc",
            "cout out 0 10f"]


def outbuf_lines():
    """outbuf's driver after gckb falls, into the tile's 200 fF."""
    return ["vdd vdd 0 {vdd}", "vcm inp 0 0.9", "vcn inn 0 0.9", "ven en 0 {vdd}",
            "xoutbuf vdd 0 inp inn en clk_out outbuf", "vgckb xoutbuf.gckb 0 0", "ctile clk_out 0 200f"]


@dataclass
class EdgeCase:
    name: str
    lines: list
    node: str
    swing_share: float = 0.5    # swing to the threshold as a share of the supply


def edge_cases(code_for_period):
    """Each edge that sets the time of REF or FB at the pfd, and the stage that drives it."""
    return {
        "refbuf_in": EdgeCase("refbuf_in", refbuf_lines(), "xrefbuf.refb"),
        "refbuf_out": EdgeCase("refbuf_out", refbuf_lines() + ["vrefb xrefbuf.refb 0 0"], "ref_pfd"),
        "pfd_up": EdgeCase("pfd_up", pfd_lines(True), "upb"),
        "pfd_dn": EdgeCase("pfd_dn", pfd_lines(False), "dn"),
        "mmd_out": EdgeCase("mmd_out", mmd_output_lines(), "div"),
        "dtc_in": EdgeCase("dtc_in", dtc_lines(0), "xdtc.inb"),
        "dtc_ramp_0": EdgeCase("dtc_ramp_0", dtc_lines(0), "xdtc.x"),
        "dtc_ramp_mid": EdgeCase("dtc_ramp_mid", dtc_lines(code_for_period), "xdtc.x"),
    }


def measure_edges(cases, folder):
    """EdgeNoise of every case, its node held at half the supply."""
    vdd = supply()
    return {name: measure_edge(case.lines, case.node, vdd / 2, case.swing_share * vdd, folder, f"edge_{name}")
            for name, case in cases.items()}


def dtc_lsb(delays):
    """LSB (s) of the dtc from the delays of codes 0 to 255 that the loop bench measured as the dtc sits in the loop."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (256,) or not np.all(np.isfinite(delays)):
        raise NoiseFitError("the dtc's LSB needs one finite delay for each of the 256 codes")
    lsb = (delays[-1] - delays[0]) / 255
    if not lsb > 0:
        raise NoiseFitError(f"the dtc's delay does not rise from code 0 to 255 ({delays[0]:.3g}, {delays[-1]:.3g} s)")
    return float(lsb)


# the estimate

WORDS = (31.0, 30.8765432)
JITTER_CORNER = "slow"
MISSING = {"ldo": "the ldo is not built yet; its noise and the ring's supply pushing are not counted",
           "div2": "div2's CML latches have no noise deck yet; not counted"}

# shares printed, each the root sum of squares of the sources named
SHARES = {
    "ring": ("ring",),
    "cp": ("cp",),
    "lpf": ("lpf",),
    "refbuf": ("refbuf_in", "refbuf_out"),
    "pfd": ("pfd_up", "pfd_dn"),
    "mmd": ("mmd_out",),
    "dtc": ("dtc_in", "dtc_ramp"),
    "dtcq": ("dtc_quantization",),
    "outbuf": ("outbuf",),
}


def jitter_corner():
    """True at the corner that the specification states jitter at."""
    return os.environ.get("SIGNOFF_CORNER") == JITTER_CORNER


@dataclass
class Locked:
    word: float
    band: int
    vctrl: float
    kvco: float
    icode: int
    gain: object

    @property
    def ring_hz(self):
        return self.word / REF_PERIOD


def locked_at(word, curves, middles, table, icp, filt):
    """Band, vctrl, Kvco and loop gain at WORD, on the band that the search keeps, with the
    filter FILT (a modelfit.NodeFilter, taken there, or one Filter)."""
    target = word / REF_PERIOD
    band = modelfit.chosen_band(middles, target)
    if band not in curves:
        raise NoiseFitError(f"word {word}: band {band} has no tuning curve")
    vctrl = curves[band].vctrl_for(target)
    kvco = float(curves[band].gain(vctrl))
    code = table[band]
    return Locked(word, band, vctrl, kvco, code, Gain(icp=icp[code], kvco_n=kvco / word,
                                                        filter=modelfit.filter_at(filt, band, vctrl),
                                                        ref_period=REF_PERIOD))


@dataclass
class Estimate:
    offsets: np.ndarray
    words: dict             # word: {source: S_phi at CLK_OUT}
    shares: dict            # word: {share: ps}
    totals: dict            # word: ps
    notes: dict             # figures of the measurements behind it
    cpu_seconds: float

    @property
    def worst_word(self):
        return max(self.totals, key=lambda word: (self.totals[word], word))

    def lines(self):
        worst = self.worst_word
        out = ["jitter: an estimate from simulated device noise and the ring's impulse sensitivity, "
               "shaped by the linear loop; ngspice has no periodic noise analysis"]
        # With a source not counted the sum is not the row's figure, so it goes out under
        # another name and the row stays unmeasured
        total = "jitter_counted_ps" if MISSING else "jitter_ps"
        out.append(f"{total} = {self.totals[worst] * 1e12:.4f}")
        out.append(f"jitter_word = {worst:.7f}")
        for word, total in sorted(self.totals.items()):
            out.append(f"jitter_w{word:.4f}".replace(".", "p") + f"_ps = {total * 1e12:.4f}")
        for name, value in self.shares[worst].items():
            out.append(f"jitter_{name}_ps = {value * 1e12:.4f}")
        for name, reason in MISSING.items():
            out.append(f"jitter missing source {name}: {reason}")
        out.append(f"jitter_missing_sources = {len(MISSING)}")
        for name, value in self.notes.items():
            out.append(f"{name} = {value:.6g}")
        out.append(f"jitter_cpu_s = {self.cpu_seconds:.1f}")
        return out

    def write_table(self, path):
        """Offset and L(f) at CLK_OUT (dBc/Hz) of each share, and their sum, at the worse word."""
        worst = self.worst_word
        spectra = self.words[worst]
        names = list(SHARES)
        columns = [sum(spectra[source] for source in SHARES[name]) for name in names]
        total = sum(columns)
        with open(path, "w") as out:
            out.write(f"# word {worst:.7f}, L(f) at CLK_OUT in dBc/Hz (estimate)\n")
            out.write("offset_hz " + " ".join(names) + " total\n")
            for index, offset in enumerate(self.offsets):
                values = [loopnoise.dbc(max(column[index], 1e-300)) for column in columns]
                values.append(loopnoise.dbc(total[index]))
                out.write(f"{offset:.6e} " + " ".join(f"{value:.3f}" for value in values) + "\n")


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def estimate(curves, middles, table, icp, filt, dtc_delays, folder):
    """Jitter at CLK_OUT over loopnoise.BAND at each of WORDS, from the blocks at this corner and
    the delay of every dtc code that the loop ran with."""
    folder = Path(folder)
    start = cpu_seconds()
    offsets = loopnoise.offsets()
    loops = {word: locked_at(word, curves, middles, table, icp, filt) for word in WORDS}
    first = loops[WORDS[0]]

    # ring
    isf, lags, points = measure_isf(first.band, first.vctrl, 1 / first.ring_hz, folder)
    white_rate, excess_rate = measure_ring_noise(first.band, first.vctrl, isf, lags, points, folder, offsets)
    ring_white, ring_excess = loopnoise.ring_phase_noise(offsets, white_rate, excess_rate)
    ring = ring_white + ring_excess

    # dtc LSB, and the code at half a ring period
    lsb = dtc_lsb(dtc_delays)
    mid_code = int(np.clip(round(0.5 / first.ring_hz / lsb), 0, 255))

    # edges
    cases = edge_cases(mid_code)
    cases["outbuf"] = EdgeCase("outbuf", outbuf_lines(), "clk_out")
    edges = measure_edges(cases, folder)

    # filter, and the pump while UP and DN are both on
    resistor = measure_lpf_noise(first.vctrl, folder, offsets)
    pump_frequency, pump_density = measure_pump_noise(first.icode, first.vctrl, folder)
    width = measure_pulse(first.icode, first.vctrl, folder)
    pump_current = pump_current_noise(pump_frequency, pump_density, width, offsets)
    pump_voltage = pump_current * np.abs(first.gain.filter.impedance(offsets)) ** 2

    words, shares, totals = {}, {}, {}
    for word, loop in loops.items():
        # The code moves at a fractional word, and at an integer word above 16, where about half
        # the edges borrow a period while lms runs (fracpath); only 16.0 keeps it fixed
        moving = abs(word - round(word)) > 1e-9 or round(word) > 16
        sources = [loopnoise.Source("ring", loopnoise.RING, ring),
                   loopnoise.Source("cp", loopnoise.VCTRL, pump_voltage),
                   loopnoise.Source("lpf", loopnoise.VCTRL, resistor)]
        for name in ("refbuf_in", "refbuf_out", "pfd_up", "pfd_dn", "mmd_out", "dtc_in"):
            sources.append(loopnoise.Source(name, loopnoise.TIMING, edge_timing(edges[name], offsets, 1 / REF_PERIOD)))
        # Codes spread over a period, or half at 0 and half at a period's code: the mean variance
        # is that at half a period where it rises linearly with the code
        ramp = edges["dtc_ramp_mid" if moving else "dtc_ramp_0"]
        sources.append(loopnoise.Source("dtc_ramp", loopnoise.TIMING, edge_timing(ramp, offsets, 1 / REF_PERIOD)))
        # Dither picks code k + 1 with the fraction of x as its probability, so an edge errs by
        # LSB^2 frac (1 - frac) in variance, LSB^2 / 6 over residues spread evenly. Where half
        # the edges borrow, at one fixed position, it is LSB^2 / 8 or less, and LSB^2 / 6 stands.
        quantization = lsb / np.sqrt(6) if moving else 0.0
        sources.append(loopnoise.Source("dtc_quantization", loopnoise.TIMING,
                                        np.full(offsets.size, loopnoise.sampled_white(quantization, 1 / REF_PERIOD))))
        output_rate = loop.ring_hz / loopnoise.OUTPUT_DIVIDE
        sources.append(loopnoise.Source("outbuf", loopnoise.OUTPUT, edge_timing(edges["outbuf"], offsets, output_rate)))

        shaping = loopnoise.Shaping(loop.gain, loop.ring_hz, loop.kvco)
        spectra = {source.name: shaping.output_phase(source, offsets) for source in sources}
        words[word] = spectra
        shares[word] = {name: loopnoise.jitter(offsets, sum(spectra[part] for part in parts), shaping.output_hz)
                        for name, parts in SHARES.items()}
        totals[word] = loopnoise.jitter(offsets, sum(spectra.values()), shaping.output_hz)

    # the ring's white part and its flicker bound, apart, at the worse word
    worst = max(totals, key=lambda word: (totals[word], word))
    shaping = loopnoise.Shaping(loops[worst].gain, loops[worst].ring_hz, loops[worst].kvco)
    ring_parts = {part: loopnoise.jitter(offsets, shaping.output_phase(loopnoise.Source(part, loopnoise.RING, density),
                                                                       offsets), shaping.output_hz)
                  for part, density in (("white", ring_white), ("flicker_bound", ring_excess))}

    index = int(np.argmin(np.abs(offsets - 1e6)))
    notes = {
        "jitter_ring_white_ps": ring_parts["white"] * 1e12,
        "jitter_ring_flicker_bound_ps": ring_parts["flicker_bound"] * 1e12,
        "jitter_band": first.band,
        "jitter_vctrl": first.vctrl,
        "ring_period_ps": isf.period * 1e12,
        "ring_pn_1mhz_dbc": float(loopnoise.dbc(ring[index])),
        "ring_pn_white_1mhz_dbc": float(loopnoise.dbc(ring_white[index])),
        "ring_isf_rms_rad_per_fc": isf.rms() * 1e-15,
        "ring_isf_mean_rad_per_fc": isf.mean() * 1e-15,
        "dtc_lsb_ps": lsb * 1e12,
        "dtc_code_mid": mid_code,
        "pump_pulse_ps": width * 1e12,
        "loop_bw_mhz": loops[WORDS[0]].gain.bandwidth() / 1e6,
    }
    return Estimate(offsets, words, shares, totals, notes, cpu_seconds() - start)
