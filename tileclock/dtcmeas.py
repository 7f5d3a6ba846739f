"""Delay of the dtc against its code: stimulus, edge times, DNL and the coarse grid."""

import os
import re
from pathlib import Path

import numpy as np

from tileclock import ngspice

PERIOD = 10e-9          # DIV at 100 MHz
HIGH = 1.3e-9           # shortest DIV high time
LOOP_HIGH = 3.3e-9      # DIV high time in the loop, 8 oscillator cycles at 2.437 GHz
SETUP = 2e-9            # code settles this long before the rising edge of DIV
FIRST = 4e-9            # first rising edge of DIV
EDGE = 100e-12
WARMUP = 8              # cycles at the first code while the bias settles
BITS = 8
GRID_CODES = tuple(range(0, 256, 32)) + (255,)
DRIVER = "3k"           # output resistance of sg13g2_buf_1
TIGHT = "reltol=1e-4 trtol=1"
LOOSE = "reltol=1e-3 trtol=7"
OUT_HIGH = 0.9          # V, above half of every corner's rail and below the lowest rail


class MeasurementError(ValueError):
    """Waveforms or delays that the measurement cannot use."""


# edges and delays

def crossings(time, wave, level, rising=True):
    """Times at which WAVE crosses LEVEL in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasurementError("time and wave must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    above = wave >= level
    starts = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    before, after = wave[starts], wave[starts + 1]
    return time[starts] + (level - before) / (after - before) * (time[starts + 1] - time[starts])


def delays(time, vin, vout, level, count):
    """Delay from each of the first COUNT rising edges of VIN to the rising edge of VOUT that follows it.

    Every out edge must come while in is still high, so a missing, late or doubled edge raises."""
    starts = crossings(time, vin, level, rising=True)
    stops = crossings(time, vin, level, rising=False)
    outs = crossings(time, vout, level, rising=True)
    if len(starts) < count:
        raise MeasurementError(f"{len(starts)} rising edges of in, expected {count}")
    result = np.empty(count)
    for index, start in enumerate(starts[:count]):
        later = stops[stops > start]
        stop = later[0] if len(later) else time[-1]
        found = outs[(outs > start) & (outs < stop)]
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} rising edges of out while in is high in cycle {index}")
        result[index] = found[0] - start
    return result


def linearity(delay):
    """Offset, full scale, end-point LSB, DNL and INL (in LSB) and monotonicity of delays by code."""
    delay = np.asarray(delay, dtype=float)
    if delay.ndim != 1 or len(delay) < 3:
        raise MeasurementError("need the delays of three codes or more")
    if not np.all(np.isfinite(delay)):
        raise MeasurementError("a delay is not finite")
    full_scale = delay[-1] - delay[0]
    if full_scale <= 0:
        raise MeasurementError(f"delay of the last code is not above the first ({full_scale:.3e} s)")
    lsb = full_scale / (len(delay) - 1)
    steps = np.diff(delay)
    return {
        "offset": delay[0],
        "full_scale": full_scale,
        "lsb": lsb,
        "dnl": steps / lsb - 1,
        "inl": (delay - delay[0]) / lsb - np.arange(len(delay)),
        "monotonic": bool(np.all(steps > 0)),
    }


def end_points(first, last, codes=2 ** BITS):
    """Offset, full scale and end-point LSB from the delays of the lowest and highest of CODES codes."""
    first, last = float(first), float(last)
    if not (np.isfinite(first) and np.isfinite(last)):
        raise MeasurementError("a delay is not finite")
    full_scale = last - first
    if full_scale <= 0:
        raise MeasurementError(f"delay of the last code is not above the first ({full_scale:.3e} s)")
    return {"offset": first, "full_scale": full_scale, "lsb": full_scale / (codes - 1)}


def grid_errors(delay, codes=GRID_CODES):
    """Delay of every code minus the straight line between the grid codes around it.

    The loop's grid holds only the delays of CODES, so this is the error that the grid leaves
    inside each segment."""
    delay = np.asarray(delay, dtype=float)
    codes = list(codes)
    if delay.ndim != 1 or len(codes) < 2 or codes[0] != 0 or codes[-1] != len(delay) - 1:
        raise MeasurementError(f"need the delay of every code from 0 to {codes[-1]}, got {delay.shape}")
    if np.any(np.diff(codes) <= 0):
        raise MeasurementError(f"grid codes must rise: {codes}")
    if not np.all(np.isfinite(delay)):
        raise MeasurementError("a delay is not finite")
    return delay - np.interp(np.arange(len(delay)), codes, delay[codes])


def worst(*values):
    """Largest magnitude over every array given."""
    if not values or any(np.size(value) == 0 for value in values):
        raise MeasurementError("nothing to take the worst of")
    return max(float(np.max(np.abs(value))) for value in values)


# stimulus

def rising_edge(cycle):
    return FIRST + cycle * PERIOD


def div_source(cycles, high=HIGH):
    """PWL text of DIV: one pulse a cycle, high for HIGH at 50 %."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = rising_edge(cycle) - EDGE / 2
        points += [(start, 0), (start + EDGE, 1), (start + high, 1), (start + high + EDGE, 0)]
    return _pwl(points)


def code_source(codes, bit):
    """PWL text of one code bit: code CODES[n] is set SETUP ahead of rising edge n."""
    level = [(code >> bit) & 1 for code in codes]
    points = [(0.0, level[0])]
    for cycle in range(1, len(codes)):
        if level[cycle] != level[cycle - 1]:
            change = rising_edge(cycle) - SETUP - EDGE
            points += [(change, level[cycle - 1]), (change + EDGE, level[cycle])]
    return _pwl(points)


def _pwl(points):
    """PWL of 0/1 levels scaled to vdd, four points a line."""
    pairs = [f"{time:.6g} {{{level}*vdd}}" for time, level in points]
    lines = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


def cells():
    """Names of the subcircuits that the netlist of this run defines."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = Path(path).read_text()
        return {line.split()[1].lower() for line in text.splitlines()
                if line.lower().startswith(".subckt") and len(line.split()) > 1}
    return {path.stem for path in (Path(__file__).resolve().parent.parent / "spice").glob("*.spice")}


# The clock pin of sg13g2_dfrbp_1 reaches only one inverter (XN2, XP2 in the kit's netlist), which drives
# clkneg. The gates on clkneg inside the cell are about 6 fF. With them as a capacitor the mean delay stays
# within 0.03 ps of the whole cell at every corner, and the other 32 devices of the cell, which cost half
# of every time point, drop out of the sweeps.
CLOCK_INPUT = [
    "* clock input of the kit flip-flop behind the pfd's fb pin",
    "xfbn clkneg out 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u",
    "xfbp clkneg out vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u",
    "cclkneg clkneg 0 6f",
]


def load_lines(real, pfd=True):
    """The load on out: the pfd's fb input and the sampler (REAL), or the clock input of the kit flip-flop
    behind fb and 10 fF. With PFD false the clock input stands in for the pfd of a real load too.

    The pfd's fb pin is the clock pin of one sg13g2_dfrbp_1, so the stand-in differs from the real load
    only by the sampler's input. The sampler's clock is held low, so its input stage loads out without a
    decision in every cycle. A real load falls back to the stand-in part for a cell that is not built."""
    known = cells() if real else set()
    lines = ["* out load"]
    if "pfd" in known and pfd:
        lines.append("xpfd vdd 0 0 out up upb dn dnb pfd")
    else:
        lines += CLOCK_INPUT
    if "sampler" in known:
        lines += ["xsmp vdd 0 0 out 0 0 0 0 sign sampler", "* wire", "cwire out 0 3f"]
    else:
        lines.append("cload out 0 10f")
    return lines


def bias_lines(cell):
    """ibias of the dtc: the bias cell's ib_dtc output (CELL), or an ideal 50 uA.

    The cell gives about 52 uA at typical, and the delay per code falls as the ramp current rises,
    so a grid for the loop must be taken with the cell. It has its own supply, so the operating
    point finds its working current before vdd ramps up."""
    if not cell:
        return ["iib vdd ibias pwl(0 0 1n 50u)"]
    if "bias" not in cells():
        raise MeasurementError("the bias cell is not in this run's netlist")
    return ["* bias cell on a steady supply of its own",
            "vbias vbias 0 {vdd}", "xbias vbias 0 0 0 0 ibias 0 0 vref vmid vcm bias"]


def deck(codes, trim, data="dtc.txt", real=False, bias_cell=False, high=HIGH, loose=False, pfd=True):
    """Deck body of one code sweep at one trim, writing in, out and the supply to DATA, with the
    loads of load_lines(REAL, PFD), the bias of bias_lines(BIAS_CELL) and DIV high for HIGH.

    LOOSE keeps the tight tolerances from the start of each rising edge of DIV until out is high
    and takes the rest of the cycle at looser ones (idle_control)."""
    codes = [codes[0]] * WARMUP + list(codes)
    cycles = len(codes)
    start = rising_edge(WARMUP) - SETUP - 2 * EDGE
    stop = rising_edge(cycles - 1) + PERIOD - SETUP - 2 * EDGE
    lines = [
        "* supplies and the ideal bias rise from zero, so the operating point is trivial",
        "vdd vdd 0 pwl(0 0 1n {vdd})",
        "vdtc vddtc 0 pwl(0 0 1n {vdd})",
        *bias_lines(bias_cell),
        "",
        "* DIV through a source resistance and a kit buffer",
        f"vdiv divs 0 {div_source(cycles, high)}",
        "rdiv divs diva 200",
        "xdiv in diva vdd 0 sg13g2_buf_2",
        "",
        "* code and trim, each through the output resistance of the kit buffer that drives it",
    ]
    for bit in range(BITS):
        lines += [f"vc{bit} cs{bit} 0 {code_source(codes, bit)}", f"rc{bit} cs{bit} code{bit} {DRIVER}"]
    lines += [f"vtrim ts 0 {{{int(bool(trim))}*vdd}}", f"rtrim ts trim {DRIVER}", ""]
    lines += ["xdtc vddtc 0 in " + " ".join(f"code{bit}" for bit in range(BITS)) + " trim ibias out dtc", ""]
    lines += load_lines(real, pfd)
    run = [f"tran 1n {stop:.6g}"]
    if loose:
        lines += ["", f".tran 1n {stop:.6g}"]
        run = idle_control(cycles, high)
    lines += [
        "",
        ".control",
        f"option method=trap {TIGHT}",
        "save v(in) v(out) v(vdd) i(vdtc)",
        *run,
        f"meas tran idtc avg i(vdtc) from={start:.6g} to={stop:.6g}",
        "print idtc",
        f"wrdata {data} v(in) v(out) v(vdd)",
        ".endc",
    ]
    return "\n".join(lines)


# Two thirds of a sweep's time points fall outside the window from the rising edge of DIV until out is
# high (217 a cycle, 75 inside, dtc bench at typical, sample 1, commit da652a0, schematic): the code
# change, the reset of the ramp and the fall of out. Only that window sets the delay, so the transient
# is paused at its ends and the tolerances are switched. Against sweeps at reltol 1e-5 the delays came
# out 0.046 and 0.064 ps rms at trim 0, against 0.058 and 0.070 ps with the tight tolerances
# throughout (typical, samples 1 and 2, commit 18923a0, schematic).
#
# An option reaches a paused run only if it was started by run from a .tran card, because the tran
# command takes its own copy of the options. A resume after the end starts the run again, so every
# pause is counted.
def idle_control(cycles, high=HIGH):
    """Control lines that run the deck's .tran card at TIGHT from each rising edge of DIV until out
    passes OUT_HIGH or DIV has fallen, whichever comes first, and at LOOSE for the rest of the cycle."""
    edge = rising_edge(0) - EDGE / 2
    fall = rising_edge(0) + high + EDGE / 2
    # $& writes numdgt digits, and a pause must land on the breakpoint of the DIV source exactly
    lines = [
        "set numdgt=10",
        f"stop when v(out) > {OUT_HIGH:g} when time > {edge:.6g}",
        f"stop when time = {fall:.6g}",
        "run",
        "let cycle = 1",
        f"while cycle < {cycles}",
        "delete all",
        f"option {LOOSE}",
        f"let edge = {edge:.6g} + cycle * {PERIOD:.6g}",
        "stop when time = $&edge",
        "resume",
        "delete all",
        f"option {TIGHT}",
        f"let fall = {fall:.6g} + cycle * {PERIOD:.6g}",
        f"stop when v(out) > {OUT_HIGH:g} when time > $&edge",
        "stop when time = $&fall",
        "resume",
        "let cycle = cycle + 1",
        "end",
        "delete all",
        f"option {LOOSE}",
        "resume",
    ]
    return lines


def check_pauses(log, cycles):
    """Raise unless the log of an idle_control run paused twice a cycle but once in the last and ran once."""
    pauses = len(re.findall(r"condition met: stop", log))
    if pauses != 2 * cycles - 1:
        raise MeasurementError(f"the sweep paused {pauses} times, expected {2 * cycles - 1}")
    if re.search(r"run starting", log, re.I) or len(re.findall(r"^Initial Transient Solution", log, re.M)) != 1:
        raise MeasurementError("the sweep's transient was started more than once")


# runs

# ngspice can reach its iteration limit on the time point at which a stop condition is met. The
# pause is then lost, and the run goes on to its end or starts again (seen at slow, mismatch sample
# 3, trim 1), so such a sweep runs once more at the tight tolerances throughout.
ITERATION_LIMIT = "Too many iterations without convergence"


def sweep(folder, name, codes, trim, real=False, bias_cell=False, high=HIGH, loose=False):
    """Run one transient over CODES at TRIM and return the delay of each (s) and the dtc's mean supply current (A).

    The bias current comes from another source, so the current is the dtc's own. LOOSE takes the
    idle part of every cycle at looser tolerances (deck), and falls back to a tight run as NAME_tight
    when ngspice lost a pause at its iteration limit."""
    folder = Path(folder)
    if loose:
        try:
            return sweep_once(folder, name, codes, trim, real, bias_cell, high, loose=True)
        except (ngspice.SimulationError, MeasurementError):
            log = folder / f"{name}.log"
            if not (log.exists() and ITERATION_LIMIT in log.read_text()):
                raise
        name = f"{name}_tight"
    return sweep_once(folder, name, codes, trim, real, bias_cell, high, loose=False)


def sweep_once(folder, name, codes, trim, real, bias_cell, high, loose):
    data = f"{name}.txt"
    log = ngspice.run(deck(codes, trim, data, real, bias_cell, high, loose), folder, name,
                      title=f"dtc code sweep, trim {trim}")
    if loose:
        check_pauses(log, WARMUP + len(codes))
    current = -ngspice.values(log, ["idtc"])["idtc"]
    table = ngspice.read_wrdata(folder / data, ["in", "out", "vdd"])
    level = float(np.median(table["vdd"])) / 2
    kept = table["time"] >= rising_edge(WARMUP) - SETUP
    return delays(table["time"][kept], table["in"][kept], table["out"][kept], level, len(codes)), current


def every_code(environ):
    """True for a mismatch sample (signoff sets SIGNOFF_SEED) or a run outside signoff, False for
    a plain signoff run, which sets SIGNOFF_SEED empty."""
    if "SIGNOFF_DIR" not in environ:
        return True
    if "SIGNOFF_SEED" not in environ:
        raise MeasurementError("signoff gave no SIGNOFF_SEED, so a sample cannot be told from a plain run")
    return environ["SIGNOFF_SEED"].strip() != ""


def ends(folder, name, trim, **deck_options):
    """Delays (s) of codes 0 and 255 at TRIM, each after the bias has settled at that code, in a
    sweep with DECK_OPTIONS (real, bias_cell, high, loose).

    The ramp current keeps a memory of the last few cycles' load, so code 255 right after code 0
    reads 2.3 ps short of its value in a sweep (schematic, typical at -40 C, decks of commit
    6b8c35d). Code 255 is held for WARMUP more cycles and its last cycle is taken, which came
    within 0.01 ps of the sweep there at both trims."""
    codes = [0] + [2 ** BITS - 1] * (WARMUP + 1)
    delay, _ = sweep(folder, name, codes, trim, **deck_options)
    return delay[0], delay[-1]


def grid(folder, trim=0, in_loop=True):
    """Delay (s) of the dtc at codes 0, 32, 64, ..., 224 and 255 at this run's corner, with the pfd and
    sampler on out and, IN_LOOP, as the dtc sits in the loop: ibias from the bias cell and DIV high
    for LOOP_HIGH. Otherwise the bias is an ideal 50 uA and DIV is high for HIGH, as in the sweeps.

    The ramp current follows the bias current, and it is about 1.5 % higher after a 3.3 ns high time
    of DIV than after 1.3 ns, so a grid taken like the sweeps is some 5 % too steep for the loop at
    typical.

    grid(folder, trim=0) -> numpy array of nine delays, in the order of GRID_CODES, from the rising
    edge of in to the rising edge of out at half the supply. FOLDER receives the deck, log and data.
    The run takes 17 DIV cycles. Raises SimulationError or MeasurementError if it fails."""
    name = f"grid_trim{int(bool(trim))}"
    if not in_loop:
        return sweep(folder, f"{name}_sweep_bias", list(GRID_CODES), trim, real=True)[0]
    return sweep(folder, name, list(GRID_CODES), trim, real=True, bias_cell=True, high=LOOP_HIGH)[0]
