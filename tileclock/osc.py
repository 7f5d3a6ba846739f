"""Ring oscillator bands: the osc testbench deck, band overlap and Kvco / f."""

import os
import re
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from tileclock import ngspice

WINDOW = (0.3, 0.9)
MIDDLE = 0.6
BANDS = 64
STEPS_PER_CYCLE = 50

# A band is used within about 0.06 V of the middle, where the gain differs from the window's
# by the varactors' tiling, so a few bands spread over the bank also get their local gain
# from settled runs at LOCAL. The charge-pump table scales every band's window gain by the
# local ratio of the nearest of these bands. No row reads them, so they are run by
# `make cptable` and not by the osc bench.
LOCAL = (0.55, 0.65)
LOCAL_BANDS = (0, 21, 42, 63)

# Every point is a transient of its own from the operating point, because after a step of
# vctrl the ring takes several nanoseconds to settle while the varactor gates relax through
# their bias resistors, which costs more than a new operating point. The ring starts from
# the kick below and settles within about 0.3 % of its period in one cycle, so the
# period is measured over the second whole cycle (crossings 3 to 5 of outp - outn), which
# ends 2.3 to 2.4 periods in. The guessed period is scaled by what the run before measured,
# and a run lasts as many of these periods as the run before took to its last crossing,
# plus REACH_MARGIN. That crossing moved by at most 0.043 periods from one point to the
# next in the band table (typical, -40 and 125 C, commit 613397a), while runs of a fixed
# 2.55 periods left 0.14 to 0.26 unused. A run after a jump of more than one band lasts
# 2.55 periods, because the guess scales worse across a jump (the hold runs came within
# 0.02 periods of their end), and so does a run that follows only failed runs. The first
# run, which has no run before it, lasts 4 periods. A point whose run ends too early is run
# again in a second deck of 5 periods, which costs less than a longer run for all.
FIRST_CROSS = 3
LAST_CROSS = 5
CYCLES_RUN = 2.55
CYCLES_FIRST_RUN = 4
CYCLES_RETRY = 5
REACH_MARGIN = 0.1

# At -40 C source stepping alone finds every operating point in about 200 iterations, fewer
# than gmin stepping, but at 27 and 125 C it fails. Below 0 C the first deck therefore goes
# straight to source stepping. The second deck keeps ngspice's whole sequence (gmin
# stepping, then source stepping).
SOURCE_STEPPING_BELOW = 0.0

# Gmin steps of 100 (BENCH) find an operating point at 27 C in about 53 iterations against 87
# for steps of 10, but at 125 C they take 330 on average at typical and 400 at slow, and up to
# 3,500 at one point, where steps of 10 take 157 and 317 (osc deck at 125 C, every band at
# typical and slow, commit da652a0, schematic). So above 75 C the first deck steps gmin by 10.
# Its periods moved by at most 1.2e-5 at typical and 8.6e-5 at slow (every fourth band), which
# is how far apart two operating points within ngspice's tolerances start the ring. The second
# deck keeps steps of 100.
FINE_GMIN_ABOVE = 75.0
FINE_GMIN_FACTOR = 10

PERIOD_FAST = 230e-12
PERIOD_SLOW = 830e-12

# The kick holds stage 1 at its voltages through a conductance that is let go at the first
# time point. An .ic of the same voltages made the matrix singular at stage 1's internal
# collector nodes at about half the points at fast and 125 C, whatever the stepping, and a
# 1000 S hold failed at some of them too. A 1 S hold finds all of them, but at slow and 125 C
# it let stage 1's HBTs run away thermally (thousands of kelvin on their thermal nodes) at
# bands 52 to 55 at 0.6 V, which the 1000 S hold finds. So the first deck holds through 1 S and
# the second through 1000 S. Both start the ring from the same state, and the periods agree
# within 0.005 %.
KICK_SIEMENS = 1.0
KICK_SIEMENS_RETRY = 1000.0

BENCH = """
* No direct Newton attempt at the operating point (it stops on a singular matrix, and from a
* .nodeset of the same point's node voltages it has not converged after 2,000 iterations, since
* the device-internal nodes cannot take one), gmin stepped down 100 times at each step rather
* than 10 below 75 C, and abstol and vntol well below the ring's currents and swings. No
* period moves by more than 0.002 %.
.options method=trap klu noopiter gminfactor=100 abstol=1e-10 vntol=1e-5

* vreg: 1.65 V through about 7 ohm, decoupled
vsup vsup 0 1.65
xrsup vsup vreg 0 rppd w=20u l=0.4u b=0 m=1
xcreg vreg 0 cap_cmim w=75u l=75u m=4

* vdd, vcm and bias currents
vdd vdd 0 {vdd}
vcm vcms 0 0.85
xrcm vcms vcm 0 rppd w=0.5u l=2u b=0 m=1
iring vdd ibias 50u
immd vdd ibmmd 50u
idiv2 vdd ibdiv2 50u

* vctrl through 1 kohm into the filter's 1.3 pF
vctrl vctrls 0 0.6
xrctrl vctrls vctrl 0 rppd w=0.5u l=1.9u b=0 m=1
xcctrl vctrl 0 cap_cmim w=29u l=29u m=1

* band bits, 1.2 V levels through about 1 kohm
vband0 bands0 0 0
vband1 bands1 0 0
vband2 bands2 0 0
vband3 bands3 0 0
vband4 bands4 0 0
vband5 bands5 0 0
xrband0 bands0 band0 0 rppd w=0.5u l=1.9u b=0 m=1
xrband1 bands1 band1 0 rppd w=0.5u l=1.9u b=0 m=1
xrband2 bands2 band2 0 rppd w=0.5u l=1.9u b=0 m=1
xrband3 bands3 band3 0 rppd w=0.5u l=1.9u b=0 m=1
xrband4 bands4 band4 0 rppd w=0.5u l=1.9u b=0 m=1
xrband5 bands5 band5 0 rppd w=0.5u l=1.9u b=0 m=1

* The mmd's front end (coupling network and input amplifier) is the ring's whole load on
* that side, so only the bias and the front end stand in for the mmd. Cell 0 behind the
* amplifier moves the fastest band by 0.05 % and the slowest by 0.01 % through the amplifier's
* Miller capacitance, and costs a fifth of each run, so it is left out.
xring vreg 0 vctrl band0 band1 band2 band3 band4 band5 ibias outp outn out2p out2n ring
xmmdbias vdd 0 ibmmd vref mmd_bias
xmmdfront vdd 0 outp outn vcm ibmmd ck0p ck0n mmd_front
xdiv2 vdd 0 out2p out2n vcm ibdiv2 div2p div2n div2

* wire
cwoutp outp 0 15f
* wire
cwoutn outn 0 15f
* wire
cwout2p out2p 0 15f
* wire
cwout2n out2n 0 15f

* start-up kick on stage 1, held for the operating point only
vkickp kickp 0 1.55
vkickn kickn 0 1.42
bkickp xring.c1p kickp i = time > 0 ? 0 : {kick_siemens} * v(xring.c1p, kickp)
bkickn xring.c1n kickn i = time > 0 ? 0 : {kick_siemens} * v(xring.c1n, kickn)

* a start for the operating point
.nodeset v(xring.c2p)=1.45 v(xring.c2n)=1.45 v(xring.c3p)=1.45 v(xring.c3n)=1.45
+ v(xring.e1)=0.6 v(xring.e2)=0.6 v(xring.e3)=0.6 v(outp)=0.63 v(outn)=0.63 v(out2p)=0.63 v(out2n)=0.63
+ v(ibias)=0.56
"""


def period_guess(band, vctrl):
    """Typical period of BAND at VCTRL, uniform in the code and about 15 %/V; the runs scale it by
    the ratio of measured to guessed period of the run before, which carries the corner."""
    return (PERIOD_FAST + (PERIOD_SLOW - PERIOD_FAST) * band / (BANDS - 1)) * (1 + 0.15 * (MIDDLE - vctrl))


def point_name(band, vctrl):
    """Name of the printed period of one run, e.g. period_b07_v600 for band 7 at 0.6 V."""
    return f"period_b{band:02d}_v{round(vctrl * 1000):03d}"


def window_points():
    """(band, vctrl) of every band at the window's ends and middle, band by band."""
    return [(band, vctrl) for band in range(BANDS) for vctrl in (WINDOW[0], MIDDLE, WINDOW[1])]


def _check_points(points):
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    if not points:
        raise ValueError("no band and vctrl points given")
    for band, vctrl in points:
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
        if not 0.0 <= vctrl <= 1.2:
            raise ValueError(f"vctrl {vctrl} V is outside 0 to 1.2 V")
    return points


def deck(points, cycles=CYCLES_RUN, cycles_first=CYCLES_FIRST_RUN, source_stepping=False,
         kick_siemens=KICK_SIEMENS, fresh_steps=False, gmin_factor=None, margin=None):
    """ngspice body that runs the ring with its loads once for every (band, vctrl) of POINTS
    and prints each period as point_name(band, vctrl) = seconds, with the time left in the
    run after the measurement as spare_NAME. Every run after the first lasts CYCLES periods,
    or with MARGIN, where the band is the one before or next to it, as many as the last
    measured run took to its last crossing, plus MARGIN.
    With SOURCE_STEPPING, every operating point is found by source stepping alone.
    KICK_SIEMENS holds the kick for the operating point. With FRESH_STEPS every point starts
    from the guessed period's time step instead of the one the point before it measured.
    GMIN_FACTOR replaces BENCH's gmin step where given."""
    points = _check_points(points)
    if not kick_siemens > 0:
        raise ValueError(f"kick conductance {kick_siemens} S is not positive")
    if gmin_factor is not None and not gmin_factor > 1:
        raise ValueError(f"gmin step {gmin_factor} is not above 1")
    if margin is not None and not 0 < margin < 1:
        raise ValueError(f"margin {margin} is not a positive part of a period")
    lines = [BENCH.replace("{kick_siemens}", f"{kick_siemens:g}"), ".control", "save v(outp) v(outn)",
             "set scale = 1"]
    if margin is not None:
        lines.append(f"set reach = {cycles:g}")
    if source_stepping:
        lines.append("option gminsteps=0")
    if gmin_factor is not None:
        lines.append(f"option gminfactor={gmin_factor:g}")
    for index, (band, vctrl) in enumerate(points):
        guess = period_guess(band, vctrl)
        near = index > 0 and abs(band - points[index - 1][0]) <= 1
        length = cycles_first if index == 0 else "$reach" if margin is not None and near else cycles
        name = point_name(band, vctrl)
        if fresh_steps:
            lines.append("set scale = 1")
        lines += [f"alter vband{bit} dc = {1.2 if band >> bit & 1 else 0}" for bit in range(6)]
        lines += [f"alter vctrl dc = {vctrl}",
                  f"let tstep = {guess:.4e} * $scale / {STEPS_PER_CYCLE}",
                  f"let tstop = {guess:.4e} * $scale * {length}",
                  "tran $&tstep $&tstop",
                  "let ta = 0",
                  "let tb = 0",
                  f"meas tran ta when v(outp)=v(outn) cross={FIRST_CROSS}",
                  f"meas tran tb when v(outp)=v(outn) cross={LAST_CROSS}",
                  "let per = tb - ta",
                  "let spare = tstop - tb",
                  "if per > 0",
                  f"let scale = per / {guess:.4e}",
                  'set scale = "$&scale"']
        if margin is not None:
            lines += [f"let reach = tb / per + {margin:g}", 'set reach = "$&reach"']
        lines += ["end",
                  f'echo "{name} = $&per"',
                  f'echo "spare_{name} = $&spare"',
                  "destroy all"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# A crossing that falls after the end of its run fails its measure, which ngspice reports
# as an error; the deck then prints a period of zero or less and the point is run again.
OUT_OF_INTERVAL = re.compile(r"^\s*error:\s*measure\s+\w+\s+.*out of interval", re.I)

# Each operating point starts from the state the run before left, and at 125 C a few have
# failed after one run and not after another. ngspice then reports errors for that point
# alone (the failure and the measures it voids), and the point is run again in the second
# deck, which starts afresh.
OP_FAILED = re.compile(r"transient op failed|operating point could not be simulated", re.I)

# At fast and 125 C a few transients have stopped in their first 0.1 ps with the time step
# too small at the ring's PTAT cell, after a point whose measured period set a longer step,
# and passed when started from the guessed step. Such a point is run again the same way.
TRAN_FAILED = re.compile(r"doanalyses: tran:\s+timestep too small", re.I)
AFTER_OP_FAILED = re.compile(r"rhs \"v\(\w+\)\" invalid|cannot evaluate|simulation\(s\) aborted|"
                             r"timestep too small; initial timepoint|incomplete or empty netlist", re.I)

# Each failed operating point costs several seconds. When more than one point, and more than
# a quarter of the deck, failed, the deck itself is wrong and the points are not run again.
OP_FAILED_SHARE = 0.25


def _run(body, folder, name, title):
    """Log of one osc deck, which may hold measures that ran past the end of their runs and
    points whose operating point failed."""
    try:
        return ngspice.run(body, folder, name, title=title)
    except ngspice.SimulationError:
        path = Path(folder) / f"{name}.log"
        if not path.exists():
            raise
        log = path.read_text()
        errors = [line for line in log.split("\n")
                  if ngspice.ERROR.search(line) and not ngspice.FAILED_MEASURE.search(line)]
        allowed = [OUT_OF_INTERVAL]
        if any(OP_FAILED.search(line) for line in errors):
            allowed += [OP_FAILED, AFTER_OP_FAILED]
        if any(TRAN_FAILED.search(line) for line in errors):
            allowed += [TRAN_FAILED, AFTER_OP_FAILED]
        if not errors or not all(any(pattern.search(line) for pattern in allowed) for line in errors):
            raise
        return log


def failed_runs(log, markers):
    """The MARKERS, each the last line a run prints, in run order, whose run has no marker in
    LOG or whose operating point failed or whose transient stopped: such messages come after
    the marker of the run before it and before its own."""
    failed = set()
    start = 0
    for marker in markers:
        end = re.compile(rf"^{re.escape(marker)}\s*=", re.I | re.M).search(log, start)
        if end is None:
            failed.add(marker)
            continue
        if OP_FAILED.search(log, start, end.start()) or TRAN_FAILED.search(log, start, end.start()):
            failed.add(marker)
        start = end.end()
    return failed


def read_bands(path, bands=None):
    """Frequencies in Hz of an osc_bands.txt table, one row a band from 0 in order and one
    column for each vctrl of the window's ends and middle; BANDS rows where BANDS is given."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0][0] != "band" or len(lines[0]) != 4:
        raise ValueError(f"{path}: no osc band table")
    rows = []
    for number, fields in enumerate(lines[1:]):
        if len(fields) != 4:
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, expected 4")
        try:
            band = int(fields[0])
            values = [float(field) * 1e9 for field in fields[1:]]
        except ValueError:
            raise ValueError(f"{path}: row {number} is not a band and its frequencies") from None
        if band != number:
            raise ValueError(f"{path}: row {number} holds band {band}")
        rows.append(values)
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"{path}: a frequency is not a positive number")
    if bands is not None and len(table) != bands:
        raise ValueError(f"{path}: {len(table)} bands, expected {bands}")
    return table


def write_bands(path, frequencies):
    """osc_bands.txt from {(band, vctrl): Hz} over window_points(), as read_bands reads it."""
    try:
        rows = [[frequencies[(band, vctrl)] / 1e9 for vctrl in (WINDOW[0], MIDDLE, WINDOW[1])]
                for band in range(BANDS)]
    except KeyError as missing:
        raise ValueError(f"no frequency for band and vctrl {missing}") from None
    lines = ["band  f_0.3V_GHz  f_0.6V_GHz  f_0.9V_GHz"]
    lines += [f"{band:4d}  " + "  ".join(f"{f:10.5f}" for f in row) for band, row in enumerate(rows)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_local(path, frequencies, bands=LOCAL_BANDS):
    """osc_local.txt from {(band, vctrl): Hz} at LOCAL, as read_local reads it."""
    try:
        rows = [[frequencies[(band, vctrl)] / 1e9 for vctrl in LOCAL] for band in bands]
    except KeyError as missing:
        raise ValueError(f"no local frequency for band and vctrl {missing}") from None
    lines = ["band  " + "  ".join(f"f_{vctrl:g}V_GHz" for vctrl in LOCAL)]
    lines += [f"{band:4d}  " + "  ".join(f"{f:10.5f}" for f in row) for band, row in zip(bands, rows)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_local(path, bands=LOCAL_BANDS):
    """{band: (Hz at LOCAL[0], Hz at LOCAL[1])} of an osc_local.txt table, which must hold BANDS."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = ["band"] + [f"f_{vctrl:g}V_GHz" for vctrl in LOCAL]
    if not lines or lines[0] != header:
        raise ValueError(f"{path}: no local gain table")
    table = {}
    for number, fields in enumerate(lines[1:]):
        try:
            band, low, high = int(fields[0]), float(fields[1]) * 1e9, float(fields[2]) * 1e9
        except (ValueError, IndexError):
            raise ValueError(f"{path}: row {number} is not a band and its two frequencies") from None
        if len(fields) != 3 or band in table:
            raise ValueError(f"{path}: row {number} is garbled or repeats band {band}")
        if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
            raise ValueError(f"{path}: band {band} does not rise from {LOCAL[0]} to {LOCAL[1]} V")
        table[band] = (low, high)
    if sorted(table) != sorted(bands):
        raise ValueError(f"{path}: bands {sorted(table)}, expected {sorted(bands)}")
    return table


def local_kvco_over_f(low, high, local=LOCAL):
    """Kvco / f in 1/V about the middle of LOCAL from the frequencies at its two ends."""
    if not 0 < low < high:
        raise ValueError(f"the band does not rise from {low:.6g} to {high:.6g} Hz")
    return (high - low) / (local[1] - local[0]) / (0.5 * (low + high))


def _read(log, points):
    """{(band, vctrl): (period, spare)} of POINTS as printed in LOG, leaving out a point that
    is missing or whose operating point failed or transient stopped."""
    found = ngspice.values(log)
    names = [point_name(band, vctrl).lower() for band, vctrl in points]
    failed = failed_runs(log, [f"spare_{name}" for name in names])
    return {point: (found[name], found[f"spare_{name}"]) for point, name in zip(points, names)
            if f"spare_{name}" not in failed and name in found and f"spare_{name}" in found}


def measure(points, folder, name="osc"):
    """{(band, vctrl): frequency in Hz} from ngspice runs over POINTS, in FOLDER."""
    points = _check_points(points)
    temp = float(os.environ.get("SIGNOFF_TEMP", 27))
    gmin_factor = FINE_GMIN_FACTOR if temp > FINE_GMIN_ABOVE else None
    log = _run(deck(points, source_stepping=temp < SOURCE_STEPPING_BELOW, gmin_factor=gmin_factor,
                    margin=REACH_MARGIN), folder, name, "osc: ring with its loads over bands and vctrl")
    first = _read(log, points)
    failed = len(re.findall(r"transient op failed", log, re.I))
    if failed > 1 and failed > OP_FAILED_SHARE * len(points):
        raise ngspice.SimulationError(f"the operating point failed at {failed} of {len(points)} points")
    again = [point for point in points if point not in first or not min(first[point]) > 0]
    found = dict(first)
    if again:
        log = _run(deck(again, CYCLES_RETRY, CYCLES_RETRY, kick_siemens=KICK_SIEMENS_RETRY, fresh_steps=True),
                   folder, f"{name}_retry",
                   "osc: points whose first run ended too early or failed its operating point")
        found.update(_read(log, again))
    frequencies = {}
    for band, vctrl in points:
        if (band, vctrl) not in found:
            raise ngspice.SimulationError(f"measures missing or failed: {point_name(band, vctrl)}")
        period, spare = found[(band, vctrl)]
        if not spare > 0:
            raise ngspice.SimulationError(f"band {band} at {vctrl} V: the measured period ran past the end of its run")
        if not period > 0:
            raise ngspice.SimulationError(f"band {band} at {vctrl} V: period {period} s")
        frequencies[(band, vctrl)] = 1.0 / period
    return frequencies


def tuning_curve(band, vctrl_points, folder, name="tuning"):
    """Tuning curve of one band at the current corner.

    tuning_curve(band: int, vctrl_points: list of volts, folder: path) -> list of Hz, in the
    order of vctrl_points. The ring runs with its loads as in the osc bench, in one ngspice
    run written to FOLDER, at the corner of $SIGNOFF_HEADER (typical when unset). The
    netlist must hold ring, mmd and div2."""
    points = [(band, vctrl) for vctrl in vctrl_points]
    found = measure(points, Path(folder), name)
    return [found[point] for point in _check_points(points)]


def _curves(low, high, least=2):
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < least:
        raise ValueError(f"need the same number ({least} or more) of low and high frequencies")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low <= 0):
        raise ValueError("frequencies must be finite and positive")
    rising = high > low
    if not np.all(rising):
        raise ValueError(f"band {int(np.argmin(rising))} does not rise from the low to the high end of the window")
    middle = 0.5 * (low + high)
    if np.any(np.diff(middle) >= 0):
        raise ValueError(f"band {int(np.argmax(np.diff(middle) >= 0)) + 1} is not slower than the band before it")
    return low, high


def overlaps_pct(low, high):
    """Overlap of each pair of adjacent bands, as a share of the narrower band's span, in percent.

    low[B] and high[B] are band B's frequencies at the two ends of the control window, band 0
    the fastest. Entry B is the overlap of bands B and B + 1; a gap comes out negative."""
    low, high = _curves(low, high)
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return 100.0 * shared / narrower


def kvco_over_f(low, middle, high, window=WINDOW):
    """Kvco / f of each band in 1/V: the slope across the window over the frequency at its middle."""
    low, high = _curves(low, high, least=1)
    middle = np.asarray(middle, dtype=float)
    if middle.shape != low.shape or not np.all((middle > low) & (middle < high)):
        raise ValueError("each middle frequency must lie between its band's low and high ends")
    span = window[1] - window[0]
    if not span > 0:
        raise ValueError(f"window {window} does not rise")
    return (high - low) / span / middle


def gain_ratio(low, middle, high, window=WINDOW, middle_v=MIDDLE):
    """Largest over smallest local gain of each band inside the window, from the slopes of the
    window's lower half (low to middle) and upper half (middle to high)."""
    low, high = _curves(low, high, least=1)
    middle = np.asarray(middle, dtype=float)
    if middle.shape != low.shape or not np.all((middle > low) & (middle < high)):
        raise ValueError("each middle frequency must lie between its band's low and high ends")
    if not window[0] < middle_v < window[1]:
        raise ValueError(f"middle {middle_v} V is not inside the window {window}")
    lower = (middle - low) / (middle_v - window[0])
    upper = (high - middle) / (window[1] - middle_v)
    return np.maximum(lower, upper) / np.minimum(lower, upper)


def spread_pct(values):
    """Spread of positive VALUES, largest over smallest less one, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("spread needs two or more finite positive values")
    return 100.0 * (values.max() / values.min() - 1.0)


def figures(frequencies):
    """The osc bench figures from {(band, vctrl): Hz} over every band at the window ends and middle."""
    try:
        low, middle, high = ([frequencies[(band, vctrl)] for band in range(BANDS)]
                             for vctrl in (WINDOW[0], MIDDLE, WINDOW[1]))
    except KeyError as missing:
        raise ValueError(f"no frequency for band and vctrl {missing}") from None
    kvco = kvco_over_f(low, middle, high)
    result = {
        "fmin_ghz": min(low) / 1e9,
        "fmax_ghz": max(high) / 1e9,
        "overlap_min_pct": float(np.min(overlaps_pct(low, high))),
    }
    result.update({f"kvco_f_{band:02d}": float(kvco[band]) for band in range(BANDS)})
    result["kvco_f_spread_pct"] = spread_pct(kvco)
    ratio = gain_ratio(low, middle, high)
    result.update({f"kvco_ratio_{band:02d}": float(ratio[band]) for band in range(BANDS)})
    result["kvco_ratio_max"] = float(np.max(ratio))
    return result


def band_for(frequencies, target):
    """(band, vctrl) nearest the middle of the window among bands whose tuning curve holds TARGET,
    from {(band, vctrl): Hz}; the vctrl is interpolated on that band's points."""
    best = None
    for band in sorted({band for band, _ in frequencies}):
        curve = sorted((vctrl, f) for (b, vctrl), f in frequencies.items() if b == band)
        volts = [vctrl for vctrl, _ in curve]
        hertz = [f for _, f in curve]
        if len(curve) < 2 or not hertz[0] <= target <= hertz[-1]:
            continue
        vctrl = float(np.interp(target, hertz, volts))
        if best is None or abs(vctrl - MIDDLE) < abs(best[1] - MIDDLE):
            best = (band, vctrl)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e9:.4g} GHz")
    return best


# A band locked at one temperature must hold its frequency inside the window at every other,
# for bands that serve the ends and the middle of the range.
HOLD_TEMPS = (-40.0, 27.0, 125.0)
HOLD_TARGETS = (1.6e9, 2.4e9, 3.1e9)


def header_at(temp):
    """The run's model and corner lines with the temperature set to TEMP in C."""
    path = os.environ.get("SIGNOFF_HEADER")
    text = Path(path).read_text() if path else ngspice.header()
    text, count = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.M | re.I)
    if count != 1:
        raise ValueError(f"the header sets the temperature {count} times, not once")
    return text


@contextmanager
def temperature(temp, folder, name):
    """Runs inside it are at TEMP in C, through a header FOLDER/NAME_header.spice."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}_header.spice"
    path.write_text(header_at(temp))
    saved = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_TEMP")}
    os.environ.update(SIGNOFF_HEADER=str(path), SIGNOFF_TEMP=f"{temp:g}")
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def measure_at(points, temp, folder, name):
    """{(band, vctrl): Hz} as measure() gives them, with the ring at TEMP in C."""
    with temperature(temp, folder, name):
        return measure(points, Path(folder).resolve(), name)


def hold_points(frequencies, targets=HOLD_TARGETS):
    """(band, vctrl) at which each of TARGETS locks, from the run's own {(band, vctrl): Hz}."""
    return [band_for(frequencies, target) for target in targets]


def hold_figures(held, locks, temps=HOLD_TEMPS, window=WINDOW):
    """Drift and hold figures from HELD, {temp: {(band, vctrl): Hz}}, which holds every band of
    LOCKS at its locking vctrl and at both ends of the window at each of TEMPS.

    drift_pct is the largest change of a held band's frequency between two temperatures.
    hold_margin_pct is the least distance, as a share of the locked frequency, from the
    frequency a band held at one temperature to the nearer end of its window at another;
    it is negative where the band no longer reaches the frequency it locked to."""
    if len(temps) < 2 or not locks:
        raise ValueError("need two or more temperatures and one or more locks")
    drift = []
    margin = []
    for band, vctrl in locks:
        try:
            locked = {temp: held[temp][(band, vctrl)] for temp in temps}
            ends = {temp: (held[temp][(band, window[0])], held[temp][(band, window[1])]) for temp in temps}
        except KeyError as missing:
            raise ValueError(f"no held frequency for {missing}") from None
        values = np.array(list(locked.values()) + [f for pair in ends.values() for f in pair], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"band {band}: held frequencies must be finite and positive")
        for temp in temps:
            low, high = ends[temp]
            if not low < locked[temp] < high:
                raise ValueError(f"band {band} at {temp:g} C: {vctrl:.3f} V does not lie inside its window")
        for first in temps:
            for second in temps:
                if first == second:
                    continue
                drift.append(abs(locked[second] / locked[first] - 1.0))
                low, high = ends[second]
                margin.append(min(high / locked[first] - 1.0, 1.0 - low / locked[first]))
    return {"drift_pct": 100.0 * max(drift), "hold_margin_pct": 100.0 * min(margin)}


def fine_range_pct(frequencies):
    """Least span of the window over the frequency at its middle, over every band, in percent."""
    try:
        low, middle, high = (np.array([frequencies[(band, vctrl)] for band in range(BANDS)])
                             for vctrl in (WINDOW[0], MIDDLE, WINDOW[1]))
    except KeyError as missing:
        raise ValueError(f"no frequency for band and vctrl {missing}") from None
    return 100.0 * float(np.min(kvco_over_f(low, middle, high) * (WINDOW[1] - WINDOW[0])))
