"""Shared pieces of the closed-loop benches: top netlist, bench models, stimulus and figures."""

import dataclasses
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tileclock import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "benches" / "models"
TOP = ROOT / "spice" / "tileclock.spice"

REF_PERIOD = 10e-9
REF_EDGE = 100e-12
REF_SOURCE_OHMS = 50
WORD = 24.37
TILE_LOAD = 200e-15
VREG = 1.65
TABLE_POINTS = 25

CORE_CELLS = ("bias", "refbuf", "pfd", "cp", "lpf", "dtc", "sampler", "fcnt", "outbuf")

# logic outputs in the order of the core's port list
MODULUS_BITS = ["p0", "p1", "p2", "p3", "p4", "ext"]
CODE_BITS = [f"code{bit}" for bit in range(8)]
BAND_BITS = [f"band{bit}" for bit in range(6)]
ICODE_BITS = [f"icode{bit}" for bit in range(6)]
OFS_BITS = [f"ofs{bit}" for bit in range(4)]
LOGIC_OUTPUTS = (MODULUS_BITS + ["sync"] + CODE_BITS + ["trim"] + BAND_BITS + ICODE_BITS + ["hold"]
                 + OFS_BITS + ["en", "gate"])
COUNT_BITS = [f"q{bit}" for bit in range(10)]
LOGIC_INPUTS = ["ref_logic", "div", "sign"] + COUNT_BITS
SHARED = (["vctrl", "div4", "div2p", "div2n", "vcm", "ib_ring", "ib_mmd", "ib_div2"]
          + [f"{name}_buf" for name in MODULUS_BITS + ["sync"] + BAND_BITS])

LOGIC_OHMS = 200


class LoopError(RuntimeError):
    """A loop run that cannot give its figures."""


# top netlist

def core_ports():
    return ["vdd", "vss", "ref"] + LOGIC_OUTPUTS + LOGIC_INPUTS + ["clk_out"] + SHARED


def known_cells():
    """Subcircuit names that this run's netlist (tileclock.ngspice.netlist) defines."""
    names = set()
    for path in re.findall(r'^\.include "(.+)"$', ngspice.netlist(), re.M):
        text = Path(path).read_text(errors="replace")
        names.update(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    return names


def top_include():
    """The include of the top netlist, unless this run's netlist already holds it."""
    if "tileclock_core" in known_cells():
        return ""
    return f'.include "{TOP}"\n'


def core_netlist(folder, models=()):
    """Lines defining the core to instantiate and its name.

    With MODELS, a copy of tileclock_core named tileclock_core_mixed is written into FOLDER with
    each listed block replaced by its bench model (benches/models/BLOCK_model.spice)."""
    models = sorted(set(models))
    unknown = [name for name in models if name not in CORE_CELLS]
    if unknown:
        raise LoopError(f"no bench model for {', '.join(unknown)}")
    if not models:
        missing = [name for name in CORE_CELLS if name not in known_cells()]
        if missing:
            raise LoopError(f"cells missing from the netlist: {', '.join(missing)}")
        return top_include(), "tileclock_core"

    text = TOP.read_text()
    match = re.search(r"^\.subckt tileclock_core\b.*?^\.ends tileclock_core\s*$", text, re.M | re.S)
    if not match:
        raise LoopError(f"{TOP} has no tileclock_core")
    core = match.group(0).replace("tileclock_core", "tileclock_core_mixed")
    logical = re.sub(r"\n\+", " ", core).splitlines()
    for index, line in enumerate(logical):
        words = line.split()
        if len(words) > 2 and words[0].lower().startswith("x") and words[-1] in models:
            logical[index] = " ".join(words[:-1] + [f"{words[-1]}_model"])
    core = "\n".join(logical)
    missing = [name for name in CORE_CELLS if name not in models and name not in known_cells()]
    if missing:
        raise LoopError(f"cells missing from the netlist: {', '.join(missing)}")

    path = Path(folder).resolve() / "tileclock_core_mixed.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(core + "\n")
    lines = [f'.include "{MODELS / f"{name}_model.spice"}"' for name in models]
    lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n", "tileclock_core_mixed"


def instance(name, cell, ports, connect=None):
    """An instance line of CELL, each port on the net of that name unless CONNECT maps it."""
    connect = connect or {}
    nets = [connect.get(port, port) for port in ports]
    lines, line = [], f"{name}"
    for net in nets:
        if len(line) + len(net) > 95:
            lines.append(line)
            line = "+"
        line += f" {net}"
    lines.append(f"{line} {cell}")
    return "\n".join(lines)


# bench models

@dataclass
class RingFit:
    """Tuning curve of one band: frequency (Hz) at control voltages (V)."""
    band: int
    vctrl: np.ndarray
    freq: np.ndarray
    cvctrl: float = 0.0
    shift: float = 1.0

    def __post_init__(self):
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        self.freq = np.asarray(self.freq, dtype=float)
        if self.vctrl.ndim != 1 or self.vctrl.shape != self.freq.shape or self.vctrl.size < 3:
            raise LoopError("the ring fit needs three or more points of vctrl and frequency")
        if np.any(np.diff(self.vctrl) <= 0) or np.any(np.diff(self.freq) <= 0):
            raise LoopError("the ring's frequency must rise with vctrl")

    def table(self, points=TABLE_POINTS):
        """Table of the d_osc model: a monotone cubic through the measured points, over their span."""
        from scipy.interpolate import PchipInterpolator

        volts = np.linspace(self.vctrl[0], self.vctrl[-1], points)
        return volts, PchipInterpolator(self.vctrl, self.freq)(volts)

    def vctrl_for(self, frequency):
        """Control voltage at which the model runs at FREQUENCY, by the model's own table."""
        volts, freq = self.table()
        if not freq[0] <= frequency <= freq[-1]:
            raise LoopError(f"{frequency / 1e9:.4f} GHz is outside band {self.band}, "
                            f"{freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz")
        return float(np.interp(frequency, freq, volts))

    def window_gain(self, window=(0.3, 0.9)):
        """Kvco in Hz/V across the control window, as the band's table in the logic takes it."""
        volts, freq = self.table()
        low, high = np.interp(window, volts, freq)
        return float((high - low) / (window[1] - window[0]))

    def gain(self, frequency):
        """Kvco in Hz/V of the model's table at FREQUENCY."""
        volts, freq = self.table()
        segment = np.clip(np.searchsorted(freq, frequency) - 1, 0, freq.size - 2)
        return float((freq[segment + 1] - freq[segment]) / (volts[segment + 1] - volts[segment]))

    def gain_in_place_ppm(self, frequency):
        """Kvco / f in ppm/V where the ring in its place runs at FREQUENCY, the table scaled by shift."""
        return self.gain(frequency / self.shift) / (frequency / self.shift) * 1e6


@dataclass
class LoopModels:
    """Parameters of the ring, mmd and div2 bench models."""
    ring: RingFit
    mmd_latency: float
    mmd_edge: float = 60e-12
    div2_delay: float = 20e-12
    div2_edge: float = 40e-12
    div2_swing: float = 0.4
    ring_phase: float = 0.0
    held_outputs: bool = False

    def params(self):
        volts, freq = self.ring.table()
        lines = [".param " + " ".join(f"ring_v{index}={value:.6g}" for index, value in enumerate(volts)),
                 ".param " + " ".join(f"ring_f{index}={value:.10g}" for index, value in enumerate(freq)),
                 f".param ring_cvctrl={self.ring.cvctrl:.4g} ring_phase={self.ring_phase:.6g}",
                 f".param mmd_latency={self.mmd_latency:.6g} mmd_edge={self.mmd_edge:.6g} "
                 f"mmd_div4_on={int(not self.held_outputs)}",
                 f".param div2_delay={self.div2_delay:.6g} div2_edge={self.div2_edge:.6g} "
                 f"div2_swing={self.div2_swing:.6g}"]
        return "\n".join(lines) + "\n"


def loop_models(folder, models):
    """Model includes, parameters and instances of ring, mmd and div2 around the core's nets.

    With models.held_outputs, div2 runs from a clock held low and the mmd holds div4 low, so
    that outbuf and fcnt, which the loop never reads, stay at rest."""
    bands = " ".join(f"band{bit}_buf" for bit in range(6))
    modulus = " ".join(f"{name}_buf" for name in MODULUS_BITS)
    clock = "div2_clock" if models.held_outputs else "osc"
    lines = [
        f'.include "{MODELS / "ring_model.spice"}"',
        f'.include "{MODELS / "mmd_model.spice"}"',
        f'.include "{MODELS / "div2_model.spice"}"',
        models.params().rstrip(),
        "",
        "* ring, mmd and div2 as bench models",
        f"xring vctrl 0 {bands} ib_ring osc ring_model",
        f"xmmd vdd 0 osc vcm {modulus} sync_buf ib_mmd div div4 mmd_model",
        f"xdiv2 vdd 0 {clock} vcm ib_div2 div2p div2n div2_model",
    ]
    if models.held_outputs:
        lines += ["* div2's clock held low", "adiv2_clock div2_clock clock_low", ".model clock_low d_pulldown(load=1e-15)"]
    return "\n".join(lines) + "\n"


def half_vdd():
    """Half the 1.2 V rail at this run's corner, for thresholds in .control lines."""
    return float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2


# fits at this run's corner

RING_POINTS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)


def ring_fit(folder, target=WORD / REF_PERIOD, in_place=None):
    """Preset band and its tuning curve over the control window at this corner, from the ring
    with its loads (tileclock.osc). The bank is uniform in period, so bands 0 and 63 give a
    first guess; of it and its two neighbours, the band nearest the target at mid-window wins.

    IN_PLACE(band, vctrl) -> Hz, where given, is the ring in its place in the whole deck. The
    osc bench's mid-window frequencies are then scaled by its ratio to them at the guessed band
    before the choice, and the fit keeps that ratio as its shift."""
    from tileclock import osc

    folder = Path(folder)
    ends = osc.measure([(0, osc.MIDDLE), (osc.BANDS - 1, osc.MIDDLE)], folder, "ring_ends")
    fast, slow = 1 / ends[(0, osc.MIDDLE)], 1 / ends[(osc.BANDS - 1, osc.MIDDLE)]

    def near(frequency):
        guess = int(np.clip(round((1 / frequency - fast) / (slow - fast) * (osc.BANDS - 1)), 1, osc.BANDS - 2))
        return (guess - 1, guess, guess + 1)

    bands = near(target)
    middle = osc.measure([(band, osc.MIDDLE) for band in bands], folder, "ring_bands")
    shift = 1.0
    if in_place is not None:
        shift = in_place(bands[1], osc.MIDDLE) / middle[(bands[1], osc.MIDDLE)]
        if near(target / shift) != bands:
            bands = near(target / shift)
            middle = osc.measure([(band, osc.MIDDLE) for band in bands], folder, "ring_bands_shifted")
    band = min(bands, key=lambda band: abs(middle[(band, osc.MIDDLE)] * shift - target))
    freq = osc.tuning_curve(band, RING_POINTS, folder, "ring_curve")
    return RingFit(band, RING_POINTS, freq, cvctrl=ring_vctrl_capacitance(folder), shift=shift)


def ring_vctrl_capacitance(folder, band=0):
    """Small-signal capacitance of the ring's vctrl input at 0.6 V, from an ac run at its operating point."""
    body = "\n".join([
        "vsup vsup 0 1.65", "xrsup vsup vreg 0 rppd w=20u l=0.4u b=0 m=1",
        "iring 0 ibias -50u",
        "vctrl vctrl 0 dc 0.6 ac 1",
        *[f"vband{bit} band{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(6)],
        "xring vreg 0 vctrl band0 band1 band2 band3 band4 band5 ibias outp outn out2p out2n ring",
        ".control", "ac lin 1 10meg 10meg",
        "let cin = -imag(i(vctrl)) / (2 * pi * 10e6)", "print cin", ".endc"])
    log = ngspice.run(body, folder, "ring_cin", title="ring vctrl input capacitance")
    value = ngspice.values(log, ["cin"])["cin"]
    if not 0 < value < 100e-12:
        raise LoopError(f"ring vctrl capacitance of {value:g} F is not plausible")
    return value


def dtc_fit(folder, trim=0):
    """Delays (s) of the dtc at codes 0, 32, ..., 224, 255, and 256 by extending the last segment.

    The grid is swept as dtcmeas.grid sweeps it for the loop, but with the tight tolerances only
    from each rising edge of DIV until out is high, as the dtc bench's own sweeps run."""
    from tileclock import dtcmeas

    name = f"grid_trim{int(bool(trim))}"
    delays, _ = dtcmeas.sweep(folder, name, list(dtcmeas.GRID_CODES), trim, real=True, bias_cell=True,
                              high=dtcmeas.LOOP_HIGH, loose=True)
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (9,) or np.any(np.diff(delays) <= 0):
        raise LoopError(f"dtc grid delays are not rising: {delays}")
    extended = delays[-1] + (delays[-1] - delays[-2]) / 31
    return np.concatenate((delays[:8], [extended]))


def grid_words(delays):
    """GRID_0..GRID_8 of the fractional path from the dtc delays at codes 0, 32, ..., 256."""
    from tileclock import fracpath

    delays = np.asarray(delays, dtype=float)
    return fracpath.grid_from_delays(delays - delays[0], REF_PERIOD)


def refbuf_delay(folder):
    """Delay from the REF source to ref_pfd at half vdd, with the refbuf's loads, at this corner."""
    known = known_cells()
    lines = [supplies(), reference(2e-9), "xbias vdd 0 ib_ring ib_mmd ib_div2 ib_dtc ib_cp ib_ldo vref vmid vcm bias"
             if "bias" in known else "",
             "xrefbuf vdd 0 ref ref_pfd ref_smp ref_logic refbuf",
             "xpfd vdd 0 ref_pfd fb up upb dn dnb pfd" if "pfd" in known else "cpfd ref_pfd 0 5f",
             "vfb fb 0 0",
             "xsmp vdd 0 ref_smp fb 0 0 0 0 sign sampler" if "sampler" in known else "csmp ref_smp 0 5f",
             "* wire", "cw_ref_pfd ref_pfd 0 10f", "* wire", "cw_ref_smp ref_smp 0 10f",
             "aref [ref_logic] [ref_logic_d] refadc",
             ".model refadc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
             ".control", "option method=trap", "tran 10p 14n",
             f"meas tran delay trig v(refs) val={half_vdd()} rise=1 targ v(ref_pfd) val={half_vdd()} rise=1",
             "print delay", ".endc"]
    log = ngspice.run("\n".join(lines), folder, "refbuf_delay", title="refbuf delay with its loads")
    return ngspice.values(log, ["delay"])["delay"]


def icode_for(kvco, word=WORD, target=13e6 * 100e-6):
    """Charge-pump code whose current makes Icp Kvco / N equal the nominal 100 uA x 13 MHz/V."""
    current = target * word / kvco
    return int(np.clip(round(current / 6.25e-6) - 1, 0, 63))


@dataclass
class Fits:
    """What the loop benches take from the blocks at this corner."""
    ring: RingFit
    vctrl: float
    icode: int
    dtc_delays: np.ndarray
    refbuf_delay: float
    mmd_latency: float

    @property
    def band(self):
        return self.ring.band

    @property
    def frequency(self):
        return WORD / REF_PERIOD


def mmd_latency(folder):
    """Latency of the mmd from the ring edge to div, at the word's modulus and this corner."""
    from tileclock import divider

    timing = divider.mmd_timing(WORD / REF_PERIOD, folder, modulus=int(WORD), periods=1)
    return float(timing.latency)


def measure_fits(folder):
    folder = Path(folder)
    ring = ring_fit(folder / "ring")
    vctrl = ring.vctrl_for(WORD / REF_PERIOD)
    return Fits(ring=ring, vctrl=vctrl, icode=icode_for(ring.window_gain()),
                dtc_delays=np.asarray(dtc_fit(folder / "dtc"), dtype=float),
                refbuf_delay=refbuf_delay(folder / "refbuf"), mmd_latency=mmd_latency(folder / "mmd"))


# stimulus

def supplies():
    """vdd, and vreg from a bench source through rppd and cap_cmim while the ldo is missing."""
    return "\n".join([
        "vvdd vdd 0 {vdd}",
        "* vreg: about 4 ohm and 20 pF",
        f"vvreg vregs 0 {VREG}",
        "xrvreg vregs vreg 0 rppd w=10e-6 l=0.5e-6 b=0 m=4",
        "xcvreg vreg 0 cap_cmim w=58e-6 l=58e-6 m=4",
    ]) + "\n"


def reference(first_edge, step=None):
    """REF at 100 MHz with 100 ps edges through 50 ohm, its first 50 % crossing at FIRST_EDGE.

    STEP = (cycle, shift) moves every edge from that cycle on by SHIFT seconds."""
    start = first_edge - REF_EDGE / 2
    if start < 0:
        raise LoopError(f"the first REF edge at {first_edge:g} s comes before the source can rise")
    high = REF_PERIOD / 2 - REF_EDGE
    if step is None:
        source = f"pulse(0 {{vdd}} {start:.6g} {REF_EDGE:g} {REF_EDGE:g} {high:.6g} {REF_PERIOD:g})"
        return f"vref refs 0 {source}\nrref refs ref {REF_SOURCE_OHMS}\n"
    cycle, shift = step
    points = [(0.0, 0)]
    for index in range(cycle + 12):
        edge = start + index * REF_PERIOD + (shift if index >= cycle else 0.0)
        points += [(edge, 0), (edge + REF_EDGE, 1), (edge + REF_EDGE + high, 1), (edge + 2 * REF_EDGE + high, 0)]
    pairs = [f"{time:.7g} {{{level}*vdd}}" for time, level in points]
    rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "vref refs 0 pwl(\n+ " + "\n+ ".join(rows) + f")\nrref refs ref {REF_SOURCE_OHMS}\n"


def tile_load():
    return f"cload clk_out 0 {TILE_LOAD:g}\n"


def static_logic(levels):
    """Logic outputs held at LEVELS {name: 0 or 1}, each through the logic's output resistance."""
    lines = []
    for name, level in levels.items():
        lines.append(f"vl_{name} {name}_s 0 {{{int(level)}*vdd}}")
        lines.append(f"rl_{name} {name}_s {name} {LOGIC_OHMS}")
    return "\n".join(lines) + "\n"


def bits(value, names):
    """{name: bit} of VALUE over NAMES, least significant first."""
    value = int(value)
    if value < 0 or value >= 1 << len(names):
        raise LoopError(f"{value} does not fit in {len(names)} bits")
    return {name: (value >> index) & 1 for index, name in enumerate(names)}


# runs

# The Icarus shim prints this as an error when ngspice rejects a time step that Icarus had
# already run through. The Verilog time then stays ahead by less than one step, which is
# harmless here, so these lines alone must not fail a run.
SHIM_REVERSAL = re.compile(r"^Error: time reversal \(.*\) in Icarus Shim VPI!$", re.M)


def cpu_seconds():
    """CPU time of this process and the simulations it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(body, folder, name, title=None):
    """ngspice.run, tolerating the Icarus shim's time-reversal lines; returns the log."""
    try:
        return ngspice.run(body, folder, name, title)
    except ngspice.SimulationError as error:
        log_path = Path(folder) / f"{name}.log"
        if "exit code" in str(error) or not log_path.exists():
            raise
        log = log_path.read_text()
        rest = SHIM_REVERSAL.sub("", log)
        found = [line for line in rest.split("\n")
                 if ngspice.ERROR.search(line) and not ngspice.FAILED_MEASURE.search(line)]
        if found:
            raise
        return log


# figures

def moduli_at(time, table, div_rise, level):
    """Modulus set on the buffered p and ext lines at each rising edge of div."""
    total = np.zeros(len(div_rise), dtype=int)
    for index, name in enumerate(MODULUS_BITS):
        volts = np.interp(div_rise, time, table[f"{name}_buf"])
        total += (volts > level).astype(int) << index
    return total


def settle_figures(table, vdd, target_hz=WORD / REF_PERIOD, cycles=20):
    """freq_error_ppm, phase_error_ps and the phase error's mean and rms about it over the last
    CYCLES reference cycles of a loop record."""
    time = table["time"]
    level = vdd / 2
    ref_rise = measure.edges(time, table["ref_pfd"], level)
    fb_rise = measure.edges(time, table["fb"], level)
    div_rise = measure.edges(time, table["div"], level)
    if div_rise.size < cycles + 2:
        raise LoopError(f"{div_rise.size} rising edges of div, {cycles + 2} needed")
    moduli = moduli_at(time, table, div_rise, level)
    freq = measure.freq_error_ppm(div_rise, moduli[:-1], target_hz, cycles)
    phase = measure.phase_error_ps(ref_rise, fb_rise, cycles)
    mean, rms = measure.phase_spread_ps(ref_rise, fb_rise, cycles)
    return {"freq_error_ppm": freq, "phase_error_ps": phase, "phase_mean_ps": mean, "phase_rms_ps": rms}


def phase_track(table, vdd):
    """Reference edges from the first one that has an fb edge, and the fb minus ref error at each, in ps."""
    time = table["time"]
    ref_rise = measure.edges(time, table["ref_pfd"], vdd / 2)
    fb_rise = measure.edges(time, table["fb"], vdd / 2)
    if ref_rise.size < 2 or fb_rise.size < 1:
        raise LoopError(f"{ref_rise.size} REF and {fb_rise.size} FB edges at the pfd")
    ref_rise = ref_rise[(ref_rise > fb_rise[0] - REF_PERIOD / 2) & (ref_rise < fb_rise[-1] + REF_PERIOD / 2)]
    errors = measure.phase_errors_ps(ref_rise, fb_rise, ref_rise.size)
    return ref_rise, np.asarray(errors)


# settle

# The loop undershoots by about 10 % near the 17th cycle and returns at about 1 ps a cycle,
# so 35 cycles left the last 20 on that slope (-107 ppm at typical). 50 cycles end near its top.
SETTLE_CYCLES = 50
PHASE_START = 150e-12
ANALYSIS_STEP = 100e-12

# The pump's charge a cycle sets the static REF to FB error, and it needs the truncation
# tolerance of 1 that ngspice takes with XSPICE parts. At 7, settle at typ read REF to FB
# 8.4 ps high in the mean over the last 20 cycles (18.4 against 10.0 ps with 1 and 50 ps
# steps). Between the clusters of edges only the filter moves, so the step grows to MAX_STEP.
TRUNCATION_TOLERANCE = 1
MAX_STEP = 200e-12

# Only the window around each REF edge needs that tolerance: DIV rose 5 to 575 ps ahead of the
# REF source's edge, and the pump's pulses had ended 1.2 ns after it (settle at typ, commit
# 613397a). The rest of the cycle, DIV's and REF's falling edges and the filter alone, held
# 45 % of the time points, and runs at LOOSE_TOLERANCE. The transient pauses at each end of a
# window to switch, as the dtc sweeps do (tileclock.dtcmeas.idle_control).
TIGHT_BEFORE = 1.6e-9
TIGHT_AFTER = 1.6e-9
LOOSE_TOLERANCE = 7

# Every DIV, REF and FB edge of the record must come one largest step after its window opens,
# which a pause can land late by, and PUMP_TAIL before it closes, for the pfd's reset and the
# pump's pulse.
PUMP_TAIL = 1e-9
DITHER = True
OFS = 8
RECORD = ["ref_pfd", "fb", "div", "vctrl"] + [f"{name}_buf" for name in MODULUS_BITS]
PROBES = ["v(xcore.ref_pfd)", "v(xcore.fb)", "v(div)", "v(vctrl)"] + [f"v({name}_buf)" for name in MODULUS_BITS]

# The mmd model's counter starts at this count, so its first div edge comes after the logic's
# outputs have settled (benches/models/mmd_model.spice, flops c3 and c4).
MMD_START_COUNT = 24


def rtl_image(folder):
    """Build the fractional path's Icarus image from the current sources into FOLDER.

    An image older than tileclock/cosim.py may refuse its plusargs, and d_cosim then waits
    for ever without a message, so every run builds its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "frac_cosim.vvp"
    sources = [str(ROOT / "rtl" / "cosim" / "frac_cosim.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-s", "frac_cosim", "-o", str(image), *sources],
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not image.exists():
        raise LoopError(f"iverilog failed on the fractional path: {done.stdout.strip()[:400]}")
    return image


# The cosim wrapper's band, icode, trim and ofs outputs stay at zero in the deck (their value
# is set before the shim watches the port), so the benches hold these presets themselves.
SETTINGS = tuple(BAND_BITS + ICODE_BITS + ["trim"] + OFS_BITS)


def logic(folder, fits, band, icode, warm=True, sync_until=0.0):
    """The fractional path RTL in d_cosim with its presets, outputs through the logic's resistance.

    With SYNC_UNTIL, sync is also held high from the start until that time, so that the real
    mmd leaves the operating point from a defined state."""
    from tileclock import cosim

    nodes = {name: f"{name}_l" for name in cosim.OUTPUTS}
    nodes.update({"ref": "ref_logic", "div": "div", "sign": "sign", "rst_n": "rst_n"})
    text = cosim.lines(WORD, grid_words(fits.dtc_delays), band, icode, 0, OFS, dither=DITHER, warm=warm,
                       nodes=nodes, vvp=rtl_image(Path(folder) / "rtl"))
    driven = [name for name in cosim.OUTPUTS if name not in SETTINGS]
    resistors = [f"rl_{name} {name}_l {name} {LOGIC_OHMS}" for name in driven if not (name == "sync" and sync_until)]
    if sync_until:
        # The OR is analog because every XSPICE output sits at 0 V in the first analog
        # operating point, which then solved the mmd with sync low and no defined state.
        resistors += [
            "* sync held high through the operating point",
            f"vsync_start sync_start 0 pwl(0 {{vdd}} {sync_until:.4g} {{vdd}} {sync_until + 50e-12:.4g} 0)",
            "bsync_or sync_a 0 v = max(v(sync_l), v(sync_start))",
            f"rl_sync sync_a sync {LOGIC_OHMS}"]
    resistors += [f"rs_{name} {name}_l 0 1meg" for name in SETTINGS]
    presets = {"trim": 0}
    presets.update(bits(band, BAND_BITS))
    presets.update(bits(icode, ICODE_BITS))
    presets.update(bits(OFS, OFS_BITS))
    return "\n".join(["* fractional path RTL, started warm", "vrst rst_n 0 {vdd}", text.rstrip(), *resistors,
                      "* band, icode, trim and ofs presets", static_logic(presets).rstrip()]) + "\n"


def train(fits, cycles=8):
    """Codes and moduli of the warm-started logic: entry 3 is the first deck edge's (fracpath.run)."""
    from tileclock import fracpath

    n_int, frac, inv_w = fracpath.word(WORD)
    return fracpath.run(n_int, frac, inv_w, grid_words(fits.dtc_delays), cycles, dither=DITHER)


def dtc_delay(fits, code):
    """Delay of CODE on the dtc fit, linear between the grid codes."""
    return float(np.interp(code, np.arange(9) * 32, fits.dtc_delays))


def first_div(fits):
    """Time of the model mmd's first div edge: the ring model's rising edges sit at (k + 0.5) / f,
    and the counter reloads on the edge after it has counted down from MMD_START_COUNT."""
    return (MMD_START_COUNT - 0.5) / fits.frequency + fits.mmd_latency


def settle_deck(folder, fits, behavioural=()):
    """Deck body of the settling run, its stop time and its tight windows.

    REF is placed to reach the pfd PHASE_START ahead of the first FB edge, which follows the
    model mmd's first div edge by the dtc delay of the code the logic holds for it."""
    codes = train(fits)["code"]
    first_fb = first_div(fits) + dtc_delay(fits, codes[3])
    first_ref = first_fb - PHASE_START - fits.refbuf_delay
    stop = first_ref + SETTLE_CYCLES * REF_PERIOD + 1e-9
    control, pauses = tight_windows(first_ref, stop)
    windows = Windows(first_ref, pauses)

    core_lines, core_name = core_netlist(folder, behavioural)
    # en and gate low stop only outbuf's gated clock and fcnt's count, while their input stages
    # and flops still switched at div2's and div4's rates. Neither block feeds the loop, so both
    # models hold these outputs still, which halves the run's time points.
    models = LoopModels(ring=fits.ring, mmd_latency=fits.mmd_latency, held_outputs=True)
    if behavioural:
        delays = fits.dtc_delays
        core_lines += f".param dtc_offset={delays[0]:.6g} dtc_lsb={(delays[-1] - delays[0]) / 256:.6g}\n"

    body = [
        core_lines, loop_models(folder, models),
        supplies(), reference(first_ref), tile_load(),
        "* clk_out stopped and no band search",
        static_logic({"en": 0, "gate": 0}),
        logic(folder, fits, fits.band, fits.icode),
        instance("xcore", core_name, core_ports(), {"vss": "0"}),
        "", "* preset control voltage on the filter",
        f".ic v(vctrl)={fits.vctrl:.6g}",
        f".tran {ANALYSIS_STEP:g} {stop:.7g} 0 {MAX_STEP:g}",
        ".control",
        *control,
        "rusage tranpoints tranaccept tranreject traniter trantime",
        "wrdata settle.txt " + " ".join(PROBES),
        "echo run_complete = 1",
        ".endc",
    ]
    return "\n".join(body), stop, windows


def tight_windows(first_ref, stop):
    """Control lines that run the deck's .tran card at TRUNCATION_TOLERANCE from TIGHT_BEFORE ahead
    of each REF edge (the first at FIRST_REF) until TIGHT_AFTER past it, and at LOOSE_TOLERANCE
    in between, and the number of pauses that takes.

    An option reaches a paused run only if it was started by run from a .tran card. With XSPICE
    parts in the deck, ngspice replaces a trtol above 1 by xtrtol, so both are set."""
    opens = first_ref - TIGHT_BEFORE
    if opens <= 0 or stop <= first_ref:
        raise LoopError(f"no tight window fits between the first REF edge at {first_ref:g} s and the end at {stop:g} s")
    windows = int(np.ceil((stop - opens) / REF_PERIOD))
    last_close = first_ref + (windows - 1) * REF_PERIOD + TIGHT_AFTER
    lines = [
        "set numdgt=10",
        f"set xtrtol={LOOSE_TOLERANCE}",
        f"option method=trap klu trtol={LOOSE_TOLERANCE}",
        f"stop when time > {opens:.10g}",
        "run",
        "let cycle = 0",
        f"while cycle < {windows - 1}",
        "delete all",
        f"option trtol={TRUNCATION_TOLERANCE}",
        f"let close = {first_ref + TIGHT_AFTER:.10g} + cycle * {REF_PERIOD:g}",
        "stop when time > $&close",
        "resume",
        "delete all",
        f"option trtol={LOOSE_TOLERANCE}",
        "let cycle = cycle + 1",
        f"let open = {opens:.10g} + cycle * {REF_PERIOD:g}",
        "stop when time > $&open",
        "resume",
        "end",
        "delete all",
        f"option trtol={TRUNCATION_TOLERANCE}",
    ]
    pauses = 2 * windows - 1
    if last_close < stop:
        lines += [f"stop when time > {last_close:.10g}", "resume", "delete all", f"option trtol={LOOSE_TOLERANCE}"]
        pauses += 1
    lines.append("resume")
    return lines, pauses


@dataclass
class Windows:
    """Tight windows around the REF edges from FIRST_REF on, and the pauses their control takes."""
    first_ref: float
    pauses: int

    def offsets(self, times):
        """Each of TIMES less the REF edge nearest to it."""
        return (np.asarray(times, dtype=float) - self.first_ref + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2


def check_edges_in_windows(table, windows, vdd):
    """Raise unless every rising DIV, REF and FB edge of a settling record from the first window on
    lies in its window, MAX_STEP after it opens and PUMP_TAIL before it closes."""
    for name in ("div", "ref_pfd", "fb"):
        edges = measure.edges(table["time"], table[name], vdd / 2)
        edges = edges[edges > windows.first_ref - TIGHT_BEFORE]
        if edges.size == 0:
            raise LoopError(f"{name} has no rising edge in the settling record")
        offsets = windows.offsets(edges)
        outside = (offsets < -TIGHT_BEFORE + MAX_STEP) | (offsets > TIGHT_AFTER - PUMP_TAIL)
        if np.any(outside):
            first = edges[outside][0]
            raise LoopError(f"{name} rises at {first:.4g} s, {windows.offsets(first) * 1e12:.0f} ps from its REF "
                            f"edge, outside the part of its tight window that the run needs")


def check_windows(log, pauses):
    """Raise unless the log of a tight_windows run paused PAUSES times and ran its transient once."""
    found = len(re.findall(r"condition met: stop", log))
    if found != pauses:
        raise LoopError(f"the settling run paused {found} times, expected {pauses}")
    if re.search(r"run starting", log, re.I) or len(re.findall(r"^Initial Transient Solution", log, re.M)) != 1:
        raise LoopError("the settling run's transient was started more than once")


def settle(folder, fits, behavioural=()):
    """Run the settling deck and return its figures, the record for the plot and its size."""
    folder = Path(folder)
    body, _, windows = settle_deck(folder, fits, behavioural)
    log = run(body, folder, "settle", title=f"settle: word {WORD}, models of ring, mmd and div2")
    ngspice.values(log, ["run_complete"])
    check_windows(log, windows.pauses)
    table = ngspice.read_wrdata(folder / "settle.txt", RECORD)
    vdd = 2 * half_vdd()
    check_edges_in_windows(table, windows, vdd)
    result = settle_figures(table, vdd)
    cycle_time, phase = phase_track(table, vdd)
    result.update(time=table["time"], vctrl=table["vctrl"], cycle_time=cycle_time, phase_ps=phase,
                  initial_phase_error_ps=float(phase[0]), time_points=int(table["time"].size))
    return result


# tenref

TENREF_CYCLES = 10
CONTROL_WINDOW = (0.3, 0.9)
STEP_CYCLE = 2
STEP = -50e-12
TEN_RECORD = (["ref_pfd", "fb", "div", "vctrl", "outp", "outn", "up", "dn"] + [f"{name}_buf" for name in MODULUS_BITS]
              + CODE_BITS)
TEN_PROBES = (["v(xtop.xcore.ref_pfd)", "v(xtop.xcore.fb)", "v(div)", "v(xtop.vctrl)", "v(xtop.outp)",
               "v(xtop.outn)", "v(xtop.xcore.up)", "v(xtop.xcore.dn)"]
              + [f"v(xtop.{name}_buf)" for name in MODULUS_BITS] + [f"v({name})" for name in CODE_BITS])

# Ring start in the whole deck: no kick. An .ic or .nodeset that unbalances stage 1 makes the
# whole deck's operating point fail, and the ring starts within a nanosecond from its loads'
# own imbalance. The runs of the ring in its place start the same way.
RING_START = """.nodeset v(xtop.xring.c2p)=1.45 v(xtop.xring.c2n)=1.45
.nodeset v(xtop.xring.c3p)=1.45 v(xtop.xring.c3n)=1.45
.nodeset v(xtop.xring.e1)=0.6 v(xtop.xring.e2)=0.6 v(xtop.xring.e3)=0.6
.nodeset v(xtop.outp)=0.63 v(xtop.outn)=0.63 v(xtop.out2p)=0.63 v(xtop.out2n)=0.63
"""

# Start of the whole-deck runs. sync is released at SYNC_RELEASE, so the first div edge comes
# about 14 ns later and the pump stays idle until then. The ring is at full swing and its rails
# have settled after START_SETTLED, so its frequency over the rest of that time is the start's.
SYNC_RELEASE = 0.3e-9
START_SETTLED = 4e-9
START_TOLERANCE_PPM = 300
PLACING_RUNS = 3
IN_PLACE_TOLERANCE_PPM = 100

# The whole deck's operating point failed with band 21 at 0.53 V (time step too small at the
# bias core's npn) under ngspice's usual sequence. Skipping the direct Newton attempt and
# stepping gmin down in finer steps finds it. Currents converge to 0.1 nA and nodes to 10 uV,
# which takes about 3.3 Newton steps a time point instead of 4.1.
# Every run finds its own operating point from the ring's start, in about 28 s at typical and
# 17 s at slow. An operating point saved once and given back as .nodeset converged in about
# 1 s at typical, but at slow and fast it fell back to gmin stepping for about 90 s a run,
# because the models' internal nodes take no .nodeset (tenref decks of commit ccffe8e).
# KLU found this operating point from the ring's start at all three corners in 16.3 s against
# 19.3 s, and ran the first 5 ns in 29.3 s against 33.6 s on the same time points, within 6 uV
# (tenref's placing deck at typ, commit 613397a). It failed the operating point at typical once
# (commit 37e7262, before the looser Newton tolerances), so a run whose operating point fails
# under KLU runs again with the sparse solver (whole_deck_run).
WHOLE_DECK_OPTIONS = "option method=trap noopiter gminfactor=100 abstol=1e-10 vntol=1e-5 klu"
SPARSE_OPTIONS = WHOLE_DECK_OPTIONS.removesuffix(" klu")

# Steps a ring period. At 25 the ring in the whole deck ran 4,900 ppm slower than at 50 (tenref's
# placing run at typical), which the runs in place at 50 would no longer predict.
WHOLE_DECK_STEPS = 50

# The record ends this long after the last REF edge, which its fb edge and the pfd's reset
# follow within a few hundred ps.
RECORD_END = 1e-9

# The real mmd's first div edge comes about 37 ring cycles after sync falls, and fb follows
# it by the dtc's delay. A placing run stops at the first time point with div and fb both
# high, which is past the only edges it needs, and ends PLACING_CYCLES ring cycles after
# sync falls at the latest.
PLACING_CYCLES = 41

# Only the probes are kept in memory. With every node kept, a run of the whole deck holds some
# 6,000 vectors, and its first 6 ns at typical took 45 s of transient against 42 s with the
# probes alone (tenref deck of commit ccffe8e, both run side by side).
PLACING_PROBES = "v(div) v(xtop.xcore.fb) v(xtop.outp) v(xtop.outn)"

# Ring in its place: rising crossings 12 to 30 of outp - outn, after START_SETTLED at any corner.
IN_PLACE_CROSSINGS = (12, 30)


def top_ports():
    return ["vdd", "vss", "vreg", "ref"] + LOGIC_OUTPUTS + LOGIC_INPUTS + ["clk_out"]


@dataclass
class Start:
    """Where the whole deck starts: preset vctrl, its first fb edge and its frequency error."""
    vctrl: float
    first_fb: float
    error_ppm: float
    runs: int


def whole_deck_run(body, folder, name, title):
    """run() of a whole-deck body under WHOLE_DECK_OPTIONS. If the operating point fails, the
    deck runs again with SPARSE_OPTIONS, and the first log is kept as NAME_klu.log."""
    if body.count(WHOLE_DECK_OPTIONS) != 1:
        raise LoopError(f"{name}: the deck does not set the whole deck's options once")
    try:
        return run(body, folder, name, title)
    except ngspice.SimulationError:
        log_path = Path(folder) / f"{name}.log"
        if not log_path.exists() or re.search(r"^Initial Transient Solution", log_path.read_text(), re.M):
            raise
        log_path.replace(Path(folder) / f"{name}_klu.log")
    return run(body.replace(WHOLE_DECK_OPTIONS, SPARSE_OPTIONS), folder, name, title)


def start_of(table, vdd, target=WORD / REF_PERIOD, settled=START_SETTLED):
    """First rising edges of div and fb, and the oscillator's frequency error in ppm from SETTLED
    to that div edge.

    Before the first div edge the pfd has seen no fb edge, so the pump is idle and the ring runs
    at its preset control voltage."""
    rises = measure.edges(table["time"], table["div"], vdd / 2)
    rises = rises[rises > settled]
    if rises.size == 0:
        raise LoopError(f"div has no rising edge after {settled:g} s in the placing run")
    fb_rises = measure.edges(table["time"], table["fb"], vdd / 2)
    fb_rises = fb_rises[fb_rises > rises[0]]
    if fb_rises.size == 0:
        raise LoopError(f"fb has no rising edge after the first div edge at {rises[0]:g} s")
    osc_rise = measure.edges(table["time"], table["outp"] - table["outn"], 0.0)
    error = measure.freq_error_ppm_from_edges(osc_rise, settled, rises[0], target)
    return float(rises[0]), float(fb_rises[0]), error


def placing_run(folder, fits, name, vctrl, enable, index):
    """First div and fb edges and start error of the whole deck from VCTRL, REF held low."""
    placed = dataclasses.replace(fits, vctrl=vctrl)
    stop = SYNC_RELEASE + PLACING_CYCLES / fits.frequency
    label = f"{name}_place{index}"
    half = half_vdd()
    body = lock_deck_lines(folder, placed, reference_line=reference(1e-6), control=[
        "set xtrtol=7", WHOLE_DECK_OPTIONS,
        f"stop when v(div)>{half:g} when v(xtop.xcore.fb)>{half:g}",
        f"save {PLACING_PROBES}",
        f"tran {REF_PERIOD / WORD / WHOLE_DECK_STEPS:.4g} {stop:.7g}",
        f"wrdata {label}.txt {PLACING_PROBES}",
        "echo run_complete = 1"], enable=enable)
    log = whole_deck_run(body, folder, label, title=f"{name}: start of the whole deck from vctrl {vctrl:.5f} V")
    ngspice.values(log, ["run_complete"])
    table = ngspice.read_wrdata(Path(folder) / f"{label}.txt", ["div", "fb", "outp", "outn"])
    return start_of(table, 2 * half_vdd())


def place_start(folder, fits, name, enable=1):
    """Start of the whole deck within START_TOLERANCE_PPM of the word's frequency.

    Each placing run is the main run's own start, REF held low, so its first div and fb edges
    are the main run's. While the start misses, vctrl moves along the gain measured between the
    last two runs (the ring fit's gain after the first). ngspice's stop and resume were tried for
    this inside one run, and the run failed with a time step too small at every resume."""

    def placing(vctrl, index):
        _, first_fb, error = placing_run(folder, fits, name, vctrl, enable, index)
        return error, first_fb

    vctrl, error, first_fb, runs = iterate_vctrl(placing, fits.vctrl, fits.ring.gain_in_place_ppm(fits.frequency),
                                                 START_TOLERANCE_PPM, PLACING_RUNS, "the whole deck's start")
    return Start(vctrl=vctrl, first_fb=first_fb, error_ppm=error, runs=runs)


def ring_in_place(folder, band, points, modulus=int(WORD), name="ring_in_place"):
    """{vctrl: Hz} of the ring in its place: the bias cell, the real mmd and div2 as loads, the
    same start as the whole deck, 1/50 of a period a step."""
    guess = 1 / (WORD / REF_PERIOD)
    first, last = IN_PLACE_CROSSINGS
    lines = [supplies(),
             "xbias vdd 0 ib_ring ib_mmd ib_div2 ib_dtc ib_cp ib_ldo vref vmid vcm bias",
             "vctrl vctrl 0 0.6"]
    lines += [f"vb{bit} band{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(6)]
    lines += [f"v{name} {name} 0 {{{(modulus >> index) & 1}*vdd}}" for index, name in enumerate(MODULUS_BITS)]
    lines += ["* sync high through the operating point, as in the whole deck",
              f"vsync sync 0 pwl(0 {{vdd}} {SYNC_RELEASE:g} {{vdd}} {SYNC_RELEASE + 50e-12:g} 0)",
              "xring vreg 0 vctrl band0 band1 band2 band3 band4 band5 ib_ring outp outn out2p out2n ring",
              "xmmd vdd 0 outp outn vcm p0 p1 p2 p3 p4 ext sync ib_mmd div div4 mmd",
              "xdiv2 vdd 0 out2p out2n vcm ib_div2 div2p div2n div2",
              "xload dtcin div vdd 0 sg13g2_inv_2",
              "* wire", "cw_outp outp 0 15f", "* wire", "cw_outn outn 0 15f",
              "* wire", "cw_out2p out2p 0 15f", "* wire", "cw_out2n out2n 0 15f",
              "cload2p div2p 0 20f", "cload2n div2n 0 20f", "cload4 div4 0 10f",
              RING_START.replace("xtop.", "").rstrip(),
              ".control", "option method=trap", "save v(outp) v(outn)"]
    for index, vctrl in enumerate(points):
        lines += [f"alter vctrl dc = {vctrl:.6g}",
                  f"tran {guess / 50:.4g} {(last + 2) * guess:.4g}",
                  f"meas tran ta when v(outp)=v(outn) rise={first}",
                  f"meas tran tb when v(outp)=v(outn) rise={last}",
                  f"let per = (tb - ta) / {last - first}",
                  f'echo "period_{index} = $&per"',
                  "destroy all"]
    lines.append(".endc")
    log = ngspice.run("\n".join(lines), folder, name, title="ring with the bias cell, mmd and div2")
    found = ngspice.values(log, [f"period_{index}" for index in range(len(points))])
    return {vctrl: 1 / found[f"period_{index}"] for index, vctrl in enumerate(points)}


def measure_lock_fits(folder):
    """Fits for runs of the whole transistor deck: band, vctrl, icode, dtc grid and refbuf delay.

    The band and curve come from the osc bench, the band chosen after one run of the ring in its
    place. One more run in place at the curve's vctrl for the word gives its error, and vctrl
    moves along the curve's gain to cancel it. That vctrl is not run in place again, because
    place_start runs it on the whole deck and moves it from there if it misses."""
    folder = Path(folder)
    target = WORD / REF_PERIOD

    def in_place(band, vctrl, name="ring_in_place_band"):
        return ring_in_place(folder / "place", band, [vctrl], name=name)[vctrl]

    ring = ring_fit(folder / "ring", target, in_place)
    guess = ring.vctrl_for(target / ring.shift)
    error = (in_place(ring.band, guess, "ring_in_place0") / target - 1) * 1e6
    vctrl = corrected_vctrl(guess, error, ring.gain_in_place_ppm(target), IN_PLACE_TOLERANCE_PPM)
    return Fits(ring=ring, vctrl=vctrl, icode=icode_for(ring.window_gain()),
                dtc_delays=np.asarray(dtc_fit(folder / "dtc"), dtype=float),
                refbuf_delay=refbuf_delay(folder / "refbuf"), mmd_latency=float("nan"))


def corrected_vctrl(vctrl, error_ppm, gain_ppm, tolerance_ppm):
    """VCTRL if its ERROR_PPM is within TOLERANCE_PPM, else the vctrl that cancels it along GAIN_PPM (ppm/V)."""
    if not np.isfinite(error_ppm):
        raise LoopError(f"the ring's error at {vctrl:.5f} V is not a number")
    if abs(error_ppm) <= tolerance_ppm:
        return vctrl
    return next_vctrl([(vctrl, error_ppm)], gain_ppm)


def iterate_vctrl(error_at, vctrl, first_gain_ppm, tolerance_ppm, runs, what):
    """Try ERROR_AT(vctrl, index) -> (ppm, result) from VCTRL, moving vctrl by next_vctrl, until the
    error is within TOLERANCE_PPM; at most RUNS tries. Returns vctrl, its error and result, and the
    tries used."""
    tried = []
    for index in range(runs):
        error, result = error_at(vctrl, index)
        tried.append((vctrl, error))
        if abs(error) <= tolerance_ppm:
            return vctrl, error, result, index + 1
        vctrl = next_vctrl(tried, first_gain_ppm)
    raise LoopError(f"{what} stays over {tolerance_ppm} ppm after {runs} runs: {tries_text(tried)}")


def tries_text(tried):
    return ", ".join(f"{error:.0f} ppm at {vctrl:.5f} V" for vctrl, error in tried)


def next_vctrl(tried, first_gain_ppm):
    """vctrl that cancels the last error of TRIED [(vctrl, ppm)], along the gain between the last
    two tries, or FIRST_GAIN_PPM (ppm/V) after one; the result must stay in the control window."""
    if len(tried) == 1:
        gain = first_gain_ppm
    else:
        (v0, e0), (v1, e1) = tried[-2:]
        gain = (e1 - e0) / (v1 - v0)
    found = tries_text(tried)
    if not gain > 0:
        raise LoopError(f"the ring does not speed up with vctrl: {found}")
    vctrl = tried[-1][0] - tried[-1][1] / gain
    if not CONTROL_WINDOW[0] <= vctrl <= CONTROL_WINDOW[1]:
        raise LoopError(f"the start needs vctrl {vctrl:.4f} V, outside the control window: {found}")
    return vctrl


def lock_deck_lines(folder, fits, reference_line, control, enable=1):
    """Deck body of the whole transistor deck with the given REF source and .control lines."""
    body = [
        top_include(), supplies(), reference_line, tile_load(),
        "* no band search; clk_out running when enable is 1",
        static_logic({"en": enable, "gate": 0}),
        logic(folder, fits, fits.band, fits.icode, sync_until=SYNC_RELEASE),
        instance("xtop", "tileclock", top_ports(), {"vss": "0"}),
        "", "* preset control voltage on the filter",
        f".ic v(xtop.vctrl)={fits.vctrl:.6g}",
        RING_START.rstrip(),
        ".control", *control, ".endc",
    ]
    return "\n".join(body)


def lock_deck(folder, fits, start, cycles, name, step=None, phase=0.0, enable=1):
    """Deck body of the whole transistor deck from START (place_start): REF reaches the pfd PHASE
    ahead of the first fb edge and moves by STEP = (cycle, shift)."""
    first_ref = start.first_fb - phase - fits.refbuf_delay
    stop = first_ref + cycles * REF_PERIOD + RECORD_END
    control = [
        "set xtrtol=7", WHOLE_DECK_OPTIONS,
        "save " + " ".join(TEN_PROBES),
        f"tran {REF_PERIOD / WORD / WHOLE_DECK_STEPS:.4g} {stop:.7g}",
        "rusage tranpoints tranaccept tranreject traniter trantime",
        f"wrdata {name}.txt " + " ".join(TEN_PROBES),
        "echo run_complete = 1",
    ]
    placed = dataclasses.replace(fits, vctrl=start.vctrl)
    return lock_deck_lines(folder, placed, reference(first_ref, step), control, enable)


def lock_record(folder, body, name):
    log = whole_deck_run(body, folder, name, title=f"{name}: whole transistor deck in lock at word {WORD}")
    ngspice.values(log, ["run_complete"])
    return ngspice.read_wrdata(Path(folder) / f"{name}.txt", TEN_RECORD), log


def tenref_figures(table, vdd, cycles=TENREF_CYCLES, step_cycle=STEP_CYCLE, step_sign=-1):
    """count_error, sign_error and start_error_ppm of a tenref record, with the per-cycle traces behind them.

    The start's frequency error, read before the first div edge, sets the drift of the baseline
    that sign_error measures the correction from."""
    time = table["time"]
    half = vdd / 2
    _, _, start_error = start_of(table, vdd)
    ref_rise = measure.edges(time, table["ref_pfd"], half)
    if ref_rise.size < cycles + 1:
        raise LoopError(f"{ref_rise.size} REF edges at the pfd, {cycles + 1} needed")
    ref_rise = ref_rise[:cycles + 1]
    net = measure.pump_times(time, table["up"], table["dn"], ref_rise, half)

    osc_rise = measure.edges(time, table["outp"] - table["outn"], 0.0)
    div_rise = measure.edges(time, table["div"], half)
    div_rise = div_rise[div_rise > ref_rise[0] - REF_PERIOD / 2]
    moduli = moduli_at(time, table, div_rise, half)
    counts_ok = measure.count_error(osc_rise, div_rise, moduli[:-1])

    fb_rise = measure.edges(time, table["fb"], half)
    phase = measure.phase_errors_ps(ref_rise, fb_rise, ref_rise.size)
    drift = -start_error * 1e-6 * REF_PERIOD
    return {"count_error": counts_ok,
            "sign_error": measure.sign_error(net, step_cycle, step_sign, drift_s=drift),
            "start_error_ppm": start_error,
            "net_pump_ps": np.asarray(net) * 1e12, "phase_ps": np.asarray(phase),
            "periods": int(div_rise.size - 1), "moduli": moduli[:-1]}
