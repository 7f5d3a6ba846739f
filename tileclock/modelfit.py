"""Block parameters of the loop model at one corner, and the loop gain over every band and word."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from loopmodel import Filter, Gain, ParameterError, TuningCurve
from tileclock import ngspice, osc

REF_PERIOD = 10e-9
WORDS = (16.0, 31.0)
WORD_STEP = 0.005
CPTABLE = Path(__file__).resolve().parent.parent / "rtl" / "cptable.sv"
CURVE_POINTS = (0.55, 0.6, 0.65)
EXTRA_POINTS = (0.5, 0.7)


class FitError(RuntimeError):
    """A block measurement that cannot give the model its parameter."""


# ring

# The ring starts from its operating point with a kick, and the varactor bias rail, kicked by
# the start, takes a few nanoseconds to recover. Periods timed in the second cycle read up to
# 0.3 % short and the gain of the window's upper part up to 9 % low (band 12 at typical), so
# each point runs SETTLE first and then times PERIODS whole periods. These agree with periods
# timed at 17 ns within about 0.1 %, and the gain between two points within about 1 %.
SETTLE = 1.8e-9
PERIODS = 2

# A run lasts at most PERIODS + SPARE guessed periods after SETTLE, the guess scaled by what
# the run before measured. The scale moved by at most 2 % from one point to the next in the
# model bench at typical (commit fb3b05b), and 1.25 spare periods cover 7 %. The run's end does not
# move its time steps, so the periods do not change with it. The first run has no such scale,
# and at the slow corner a band runs up to 25 % slower than the guess, so it and every point
# run again last PERIODS + FIRST_SPARE.
SPARE = 1.25
FIRST_SPARE = 4.0
STEPS_PER_CYCLE = 50


# The direct Newton attempt at the operating point failed at every point of the model bench at
# typical (commit fb3b05b) after 100 iterations, and ngspice's coarse gmin steps then found it
# in about 85. So the first deck skips the attempt (noopiter), which halves the operating
# point's cost and gives the same periods. The osc bench's finer gmin steps cost more. Source
# stepping alone failed at typical, but below 0 C gmin stepping fails at every point first and
# source stepping finds them, so there the first deck goes straight to source stepping, as the
# osc bench does. A point whose operating point fails is run again in a second deck with the
# osc bench's sequence.
FIRST_OPTIONS = ".options method=trap klu noopiter abstol=1e-10 vntol=1e-5"

# The band choice needs only the bands' order and spacing at mid-window, so those points are
# timed over the second period (the first reads about 3 % long).
QUICK_SETTLE = 1.3


def settled_name(band, vctrl):
    return f"per_b{band:02d}_v{round(vctrl * 1000):03d}"


# A run ends soon after the rising edge that the last measure needs, not at its guessed
# length. It pauses about a period after the wait, counts the rises of outp over outn whose
# time point before lies after the wait, and pauses again where the last needed rise is due
# from the latest one on the guessed period, then every PAUSE_POINTS time points until there
# are enough. So it never stops short of a rise that the measures count. Pauses are counted in
# time points, because pauses at crossings (stop when on the voltages) moved most periods by a
# few ppm. These left 85 of the 118 points at typical as they were in six digits and the rest
# within 19 ppm, but for band 26 at 0.65 V, which moves by 63 ppm when only the time step
# changes by 1 ppm (commit b517191). A resume costs several time points, so the run pauses
# only where a rise is due. A run that ended, or failed at its operating point, is not resumed,
# because a resume then starts it again. Saves sit on the same list as the pauses, so each run
# saves outp and outn again after the list is cleared (without them a run saves every node).
PAUSE_POINTS = 5
DUE_MARGIN = 1.02


def _ending(periods):
    """Control lines that run the transient until PERIODS + 1 rising edges of outp over outn
    after the wait, or until tstop."""
    return ["delete all",
            "save v(outp) v(outn)",
            f"let next = floor(wait / tstep) + {round(1.5 * STEPS_PER_CYCLE)}",
            "stop after $&next",
            "tran $&tstep $&tstop",
            "let going = 1",
            "strcmp empty $curplot const",
            "if $empty = 0",
            "let going = 0",
            "end",
            "while going > 0",
            "let points = length(time)",
            "let swing = v(outp) - v(outn)",
            "let rising = (swing[0, points - 2] lt 0) * (swing[1, points - 1] ge 0) * (time[0, points - 2] gt wait)",
            "let rises = mean(rising) * (points - 1)",
            "if time[points - 1] > tstop - tstep",
            "let going = 0",
            "else",
            f"if rises > {periods + 0.5}",
            "let going = 0",
            "else",
            f"let next = points + {STEPS_PER_CYCLE // 2}",
            "if rises > 0.5",
            "let latest = vecmax(rising * time[0, points - 2])",
            f"let due = latest + ({periods + 1} - rises) * tstep * {STEPS_PER_CYCLE} * {DUE_MARGIN}",
            f"let next = points + {PAUSE_POINTS}",
            f"if due > time[points - 1] + {PAUSE_POINTS} * tstep",
            "let next = points + ceil((due - time[points - 1]) / tstep)",
            "end",
            "end",
            "delete all",
            "save v(outp) v(outn)",
            "stop after $&next",
            "resume",
            "if length(time) <= points",
            "let going = 0",
            "end",
            "end",
            "end",
            "end",
            "delete all"]


def settled_deck(points, settle=SETTLE, periods=PERIODS, usual_options=True, quick=False, source_stepping=False,
                 spare=SPARE):
    """ngspice body that runs the ring with the osc bench's loads from its operating point at each
    (band, vctrl) of POINTS and prints the mean period of PERIODS periods after SETTLE (after
    QUICK_SETTLE periods with QUICK)."""
    bench = osc.BENCH.replace("{kick_siemens}", f"{osc.KICK_SIEMENS if usual_options else osc.KICK_SIEMENS_RETRY:g}")
    if usual_options:
        bench = re.sub(r"^\.options .*$", FIRST_OPTIONS, bench, count=1, flags=re.M)
        if FIRST_OPTIONS not in bench:
            raise FitError("the osc bench has no .options line to replace")
    lines = [bench, ".control", "save v(outp) v(outn)", "set scale = 1"]
    if source_stepping:
        lines.append("option gminsteps=0")
    for index, (band, vctrl) in enumerate(points):
        guess = osc.period_guess(band, vctrl)
        name = settled_name(band, vctrl)
        wait = f"{QUICK_SETTLE} * {guess:.4e} * $scale" if quick else f"{settle:.4e}"
        length = periods + (FIRST_SPARE if index == 0 else spare)
        lines += [f"alter vband{bit} dc = {1.2 if band >> bit & 1 else 0}" for bit in range(6)]
        lines += [f"alter vctrl dc = {vctrl}",
                  f"let tstep = {guess:.4e} * $scale / {STEPS_PER_CYCLE}",
                  f"let wait = {wait}",
                  f"let tstop = wait + {guess:.4e} * $scale * {length}",
                  *_ending(periods),
                  "let ta = 0",
                  "let tb = 0",
                  "meas tran ta when v(outp)=v(outn) rise=1 td=$&wait",
                  f"meas tran tb when v(outp)=v(outn) rise={periods + 1} td=$&wait",
                  f"let per = (tb - ta) / {periods}",
                  "if per > 0",
                  f"let scale = per / {guess:.4e}",
                  'set scale = "$&scale"',
                  "end",
                  f'echo "{name} = $&per"',
                  "destroy all"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def settled_frequencies(points, folder, name="ring_settled", quick=False):
    """{(band, vctrl): Hz} of the ring with its loads, timed after SETTLE (QUICK_SETTLE periods with QUICK)."""
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    if not points:
        raise FitError("no ring points to run")
    periods = 1 if quick else PERIODS
    cold = float(os.environ.get("SIGNOFF_TEMP", 27)) < osc.SOURCE_STEPPING_BELOW
    log = osc._run(settled_deck(points, periods=periods, quick=quick, source_stepping=cold), folder,
                   name, "ring periods after settling")
    found = ngspice.values(log)
    failed = osc.failed_runs(log, [settled_name(*point).lower() for point in points])
    for marker in failed:
        found.pop(marker, None)
    again = [point for point in points if not found.get(settled_name(*point).lower(), 0) > 0]
    if again:
        log = osc._run(settled_deck(again, periods=periods, usual_options=False, quick=quick, spare=FIRST_SPARE), folder,
                       f"{name}_retry", "ring points run again with the osc bench's operating-point sequence")
        retried = ngspice.values(log)
        for marker in osc.failed_runs(log, [settled_name(*point).lower() for point in again]):
            retried.pop(marker, None)
        found.update(retried)
    result = {}
    for point in points:
        period = found.get(settled_name(*point).lower(), 0)
        if not period > 0:
            raise FitError(f"band {point[0]} at {point[1]} V: no period after settling")
        result[point] = 1.0 / period
    return result


# band choice and the part of the window that each band is used in

GUESS_MARGIN = 1


def bands_to_place(fastest, slowest, words=WORDS, margin=GUESS_MARGIN):
    """Bands around those that the words can use, from the mid-window frequencies of bands 0
    and 63. The bank is uniform in period, so a band's period lies on the line between them."""
    if not fastest > slowest > 0:
        raise FitError(f"band 0 at {fastest:.4g} Hz is not faster than band 63 at {slowest:.4g} Hz")
    step = (1 / slowest - 1 / fastest) / 63

    def guess(target):
        return (1 / target - 1 / fastest) / step

    low = int(np.clip(np.floor(guess(words[1] / REF_PERIOD)) - margin, 0, 63))
    high = int(np.clip(np.ceil(guess(words[0] / REF_PERIOD)) + margin, 0, 63))
    return list(range(low, high + 1))


def bands_beyond(used, placed, count=2):
    """Bands to place next: COUNT more beyond each end of PLACED that a word uses, since a band
    beyond it might be the nearer; none at an end of the bank."""
    more = []
    if min(placed) in used:
        more += range(max(min(placed) - count, 0), min(placed))
    if max(placed) in used:
        more += range(max(placed) + 1, min(max(placed) + count, 63) + 1)
    return more


def chosen_band(middles, target):
    """Band that the search keeps for TARGET: the nearest at mid-window, from {band: Hz}."""
    if not middles:
        raise FitError("no mid-window frequencies")
    return min(middles, key=lambda band: (abs(middles[band] - target), band))


def used_targets(middles, words=WORDS, step=WORD_STEP):
    """{band: (lowest, highest) target in Hz} over the words from WORDS[0] to WORDS[1]: every word
    on a grid of STEP, and the two words on each side of every change of band."""
    targets = np.arange(round(words[0] / step), round(words[1] / step) + 1) * step / REF_PERIOD
    ordered = sorted(middles.items(), key=lambda item: item[1])
    bounds = [0.5 * (ordered[k][1] + ordered[k + 1][1]) for k in range(len(ordered) - 1)]
    edges = [edge * (1 + sign * 1e-9) for edge in bounds for sign in (-1, 1)
             if targets[0] < edge < targets[-1]]
    result = {}
    for target in np.concatenate((targets, edges)):
        band = chosen_band(middles, target)
        low, high = result.get(band, (target, target))
        result[band] = (min(low, target), max(high, target))
    return result


# pump

PUMP_DELAY = 500e-12


# The fixed 10 ps step takes about 4000 points for the deck's four cycles. ngspice's charge
# tolerance (1e-14 C by default) is above the charges on the pfd and cp nodes, so the truncation
# error does not set the step, and a longer step moved the balance point by up to 8 ps. With the
# tolerance at 1e-18 C it does, up to 300 ps between the pulses. Against a 2.5 ps run (5 ps for
# code 8) the balance point then came within 0.14 ps where the 10 ps run was 0.8 ps short, the
# current within 0.03 %, and each code took about 17 s instead of 27 (schematic, typical, codes
# 7 and 8, decks of commit da652a0). The model bench takes TRUNCATION_STEP; tenref's model keeps
# FIXED_STEP, with which its figures were taken.
FIXED_STEP = "tran 10p 39.5n\n"
TRUNCATION_STEP = "option chgtol=1e-18 trtol=1\ntran 10p 39.5n 0 300p\n"


def pump_deck(code, vctrl=0.6, step=FIXED_STEP):
    """pfd, cp and lpf with REF and FB at 100 MHz: FB in step with REF for two cycles, then
    PUMP_DELAY late, then PUMP_DELAY early; prints the charge into vctrl of the last three.
    STEP holds the transient's control lines."""
    points = ["0 0"]
    for cycle, delay in enumerate((0.0, 0.0, PUMP_DELAY, -PUMP_DELAY)):
        start = 1e-9 + cycle * REF_PERIOD + delay
        for time, level in ((start, 0), (start + 100e-12, 1), (start + 5e-9, 1), (start + 5.1e-9, 0)):
            points.append(f"{time:.6e} {{{level}*vdd}}")
    bits = "\n".join(f"vcode{k} icode{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(6))
    return f"""
vdd vdd 0 {{vdd}}
ibias 0 ibias 50u
vctrl vctrl 0 {vctrl}
vmid vmid 0 0.6
vhold hold 0 0
{bits}

* ref and fb with 100 ps edges through 100 Ohm
vref refs 0 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
vfb fbs 0 pwl({' '.join(points)})
rref refs ref 100
rfb fbs fb 100

xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl cp
xlpf vctrl 0 lpf

.control
{step}meas tran q_zero integ i(vctrl) from=9.5n to=19.5n
meas tran q_late integ i(vctrl) from=19.5n to=29.5n
meas tran q_early integ i(vctrl) from=29.5n to=39.5n
print q_zero q_late q_early
.endc
"""


def pump_current(q_late, q_early, q_zero, delay=PUMP_DELAY):
    """Icp (mean of UP and DN) and the balance point from the charges of cycles with FB DELAY
    late, DELAY early and in step. The balance point is the FB delay of zero net charge."""
    icp = (q_late - q_early) / (2 * delay)
    if not np.isfinite(icp) or icp <= 0:
        raise FitError(f"the pump's charge does not rise with the FB delay ({q_late:.3g} C late, {q_early:.3g} C early)")
    return float(icp), float(-q_zero / icp)


def measure_pump(codes, folder, vctrl=0.6, step=FIXED_STEP):
    """{code: (Icp, balance point)} with the lpf held at VCTRL, the deck's transient from STEP."""
    result = {}
    for code in sorted(set(codes)):
        log = ngspice.run(pump_deck(code, vctrl=vctrl, step=step), Path(folder), f"pump_c{code}",
                          title=f"pump current of code {code} at {vctrl:.4f} V")
        found = ngspice.values(log, ["q_zero", "q_late", "q_early"])
        result[code] = pump_current(found["q_late"], found["q_early"], found["q_zero"])
    return result


def pump_line(measured, wanted):
    """Icp of each code in WANTED on the line through the measured ones in (code + 1). A code
    outside the measured span is refused, since the line says nothing of the pump there."""
    codes = sorted(measured)
    if not codes:
        raise FitError("no pump current measured")
    outside = [code for code in wanted if not codes[0] <= code <= codes[-1]]
    if outside:
        raise FitError(f"pump codes {outside} lie outside the measured codes {codes[0]} to {codes[-1]}")
    units = np.array([code + 1 for code in codes], dtype=float)
    currents = np.array([measured[code][0] for code in codes])
    if len(codes) == 1:
        slope, offset = currents[0] / units[0], 0.0
    else:
        slope, offset = np.polyfit(units, currents, 1)
    return {code: float(slope * (code + 1) + offset) for code in wanted}


# filter

LPF_BAND = (1e4, 3e8)


def lpf_deck():
    return f"""
vtest vctrl 0 dc 0.6 ac 1
xlpf vctrl 0 lpf
.control
ac dec 20 {LPF_BAND[0]:g} {LPF_BAND[1]:g}
let yre = -real(i(vtest))
let yim = -imag(i(vtest))
wrdata lpf_y.txt yre yim
.endc
"""


def fit_filter(frequency, admittance):
    """R, C1 and C2 of Y = s C2 + s C1 / (1 + s R C1), fitted to the admittance in relative terms."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 5:
        raise FitError("the filter fit needs five or more frequencies with one admittance each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))) or np.any(frequency <= 0):
        raise FitError("the filter's admittance must be finite at positive frequencies")
    s = 2j * np.pi * frequency
    total = float(np.imag(admittance[0]) / np.imag(s[0]))
    if not total > 0:
        raise FitError("the filter does not look capacitive at low frequency")

    def residual(logs):
        r, c1, c2 = np.exp(logs)
        model = s * c2 + s * c1 / (1 + s * r * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    start = np.log([1.0 / (2 * np.pi * np.sqrt(frequency[0] * frequency[-1]) * total), 0.9 * total, 0.1 * total])
    fit = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(residual(fit.x))))
    if worst > 0.05:
        raise FitError(f"R, C1 and C2 leave {100 * worst:.1f} % of the filter's admittance unexplained")
    r, c1, c2 = np.exp(fit.x)
    return Filter(float(r), float(c1), float(c2)), worst


def measure_filter(folder):
    """R, C1 and C2 of the lpf cell alone, and the fit's worst relative misfit."""
    folder = Path(folder)
    ngspice.run(lpf_deck(), folder, "lpf_ac", title="lpf admittance")
    table = ngspice.read_wrdata(folder / "lpf_y.txt", ["yre", "yim"])
    return fit_filter(table["time"], table["yre"] + 1j * table["yim"])


# The loop's filter is the whole vctrl node: beside the lpf it carries the ring's varactors and
# their junctions, the pump's 63 mirror drains and its 100 kohm / 2 pF sense branch, and the top
# level's wire. At typical these add 0.42 to 0.56 pF above the filter's pole (model bench on
# commit 5b2d114), more as vctrl falls and as more varactor segments are on, and the sense branch
# lowers the fitted R by 11 % and raises C1 by 2 pF. The node is measured by AC analysis at the
# operating point of the still ring; at band 20 and 0.6 V the ring's share, 0.29 pF, came within
# 3 % of what a 10 mV, 25 MHz tone on vctrl draws from the oscillating ring (typical).
NODE_OPTIONS = ".options klu noopiter gminfactor=100 abstol=1e-10 vntol=1e-5"

# Under the fault cp_bit3_mirror the operating point of band 36 at 0.6414 V (typical) ended in a
# NaN in an HBT's thermal node during gmin stepping, alone in a deck too, and the AC analysis
# stopped. Without KLU, or with gmin steps of 10, it is found, and on the unchanged cells the same
# point gives the same admittance either way (C2 1.7797 pF). A point whose admittance is not
# written runs again in a deck of its own with these options; such a run's errors are these alone.
NODE_RETRY_OPTIONS = ".options noopiter gminfactor=10 abstol=1e-10 vntol=1e-5"
NODE_POINT_FAILED = re.compile(r"timestep too small|simulation\(s\) aborted|rhs .* invalid|no such vector|op failed|"
                               r"operating point could not be simulated", re.I)


def node_name(band, vctrl):
    return f"node_b{band:02d}_v{round(vctrl * 10000):04d}"


def node_deck(points, source_stepping=False, options=NODE_OPTIONS):
    """ngspice body that drives the vctrl node, connected as tileclock connects it, with a 1 V AC
    source at each (band, icode, vctrl) of POINTS and writes its admittance to the file named by
    node_name with .txt: the bias cell, the ring on vreg with the osc bench's loads, the band,
    icode and hold bits through kit buffers, the pump with hold low and UP and DN off, the lpf
    and the wire."""
    lines = [options,
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 ib_ring ib_mmd ib_div2 ib_dtc ib_cp ib_ldo vref vmid vcm bias",
             "* vreg as the osc bench gives it: 1.65 V through about 7 ohm, decoupled",
             "vsup vsup 0 1.65",
             "xrsup vsup vreg 0 rppd w=20u l=0.4u b=0 m=1",
             "xcreg vreg 0 cap_cmim w=75u l=75u m=4"]
    for bit in range(6):
        lines += [f"vband{bit} bands{bit} 0 0", f"xbuf_band{bit} band{bit} bands{bit} vdd 0 sg13g2_buf_1",
                  f"vicode{bit} icodes{bit} 0 0", f"xbuf_icode{bit} icode{bit} icodes{bit} vdd 0 sg13g2_buf_1"]
    lines += ["vhold holds 0 0",
              "xbuf_hold hold holds vdd 0 sg13g2_buf_1",
              "xring vreg 0 vctrl band0 band1 band2 band3 band4 band5 ib_ring outp outn out2p out2n ring",
              "xmmdbias vdd 0 ib_mmd vrefm mmd_bias",
              "xmmdfront vdd 0 outp outn vcm ib_mmd ck0p ck0n mmd_front",
              "xdiv2 vdd 0 out2p out2n vcm ib_div2 div2p div2n div2",
              "cwoutp outp 0 15f",
              "cwoutn outn 0 15f",
              "cwout2p out2p 0 15f",
              "cwout2n out2n 0 15f",
              "* pump with UP and DN off",
              "xcp vdd 0 0 vdd 0 vdd icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ib_cp vctrl cp",
              "xlpf vctrl 0 lpf",
              "cw_vctrl vctrl 0 30f",
              "vtest vctrl 0 dc 0.6 ac 1",
              ".nodeset v(xring.c2p)=1.45 v(xring.c2n)=1.45 v(xring.c3p)=1.45 v(xring.c3n)=1.45",
              "+ v(xring.e1)=0.6 v(xring.e2)=0.6 v(xring.e3)=0.6 v(outp)=0.63 v(outn)=0.63 v(out2p)=0.63 v(out2n)=0.63",
              ".control"]
    if source_stepping:
        lines.append("option gminsteps=0")
    for band, icode, vctrl in points:
        lines += [f"alter vband{bit} dc = {1.2 if band >> bit & 1 else 0}" for bit in range(6)]
        lines += [f"alter vicode{bit} dc = {1.2 if icode >> bit & 1 else 0}" for bit in range(6)]
        lines += [f"alter vtest dc = {vctrl:.4f}",
                  f"ac dec 20 {LPF_BAND[0]:g} {LPF_BAND[1]:g}",
                  "let yre = -real(i(vtest))",
                  "let yim = -imag(i(vtest))",
                  f"wrdata {node_name(band, vctrl)}.txt yre yim",
                  "destroy all"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def _node_points(points):
    points = [(int(band), int(icode), round(float(vctrl), 4)) for band, icode, vctrl in points]
    if not points:
        raise FitError("no vctrl node points to run")
    for band, icode, vctrl in points:
        if not (0 <= band < osc.BANDS and 0 <= icode < 64 and 0.0 <= vctrl <= 1.2):
            raise FitError(f"band {band}, icode {icode} or vctrl {vctrl} V is out of range")
    return points


def _node_tables(points, folder):
    """{(band, vctrl): (frequency, admittance)} of the POINTS whose file holds finite numbers."""
    found = {}
    for band, _, vctrl in points:
        path = Path(folder) / f"{node_name(band, vctrl)}.txt"
        if not path.exists():
            continue
        table = ngspice.read_wrdata(path, ["yre", "yim"])
        admittance = table["yre"] + 1j * table["yim"]
        if table["time"].size and np.all(np.isfinite(table["time"])) and np.all(np.isfinite(admittance)):
            found[(band, vctrl)] = (table["time"], admittance)
    return found


def _run_node_deck(body, folder, name):
    """Run a node deck and let it through when every error it logs is a point's failed
    operating point or what follows from it; any other error raises."""
    try:
        ngspice.run(body, folder, name, title="vctrl node admittance")
    except ngspice.SimulationError:
        path = Path(folder) / f"{name}.log"
        if not path.exists():
            raise
        errors = [line for line in path.read_text().split("\n") if ngspice.ERROR.search(line)]
        if not errors or not all(NODE_POINT_FAILED.search(line) for line in errors):
            raise


def measure_node(points, folder, name="node_ac"):
    """{(band, vctrl): (Filter, misfit)} of the vctrl node at each (band, icode, vctrl) of POINTS,
    vctrl rounded to 0.1 mV. A point whose operating point fails runs again with
    NODE_RETRY_OPTIONS in a deck that must run clean; a point that fails there too raises."""
    points = _node_points(points)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for band, _, vctrl in points:
        (folder / f"{node_name(band, vctrl)}.txt").unlink(missing_ok=True)
    cold = float(os.environ.get("SIGNOFF_TEMP", 27)) < osc.SOURCE_STEPPING_BELOW
    _run_node_deck(node_deck(points, source_stepping=cold), folder, name)
    tables = _node_tables(points, folder)
    again = [point for point in points if (point[0], point[2]) not in tables]
    if again:
        ngspice.run(node_deck(again, source_stepping=cold, options=NODE_RETRY_OPTIONS), folder, f"{name}_retry",
                    title="vctrl node admittance, points run again")
        tables.update(_node_tables(again, folder))
        lost = [(band, vctrl) for band, _, vctrl in again if (band, vctrl) not in tables]
        if lost:
            raise FitError(f"the vctrl node gave no admittance at band {lost[0][0]}, {lost[0][1]} V")
    result = {}
    for band, _, vctrl in points:
        frequency, admittance = tables[(band, vctrl)]
        try:
            result[(band, vctrl)] = fit_filter(frequency, admittance)
        except FitError as error:
            raise FitError(f"band {band} at {vctrl} V: {error}") from None
    return result


@dataclass
class NodeFilter:
    """The vctrl node's R, C1 and C2 at each band, each on the line between fits at two vctrl."""
    fits: dict

    def __post_init__(self):
        if not self.fits:
            raise FitError("no vctrl node fits")
        for band, pair in self.fits.items():
            if len(pair) != 2 or not pair[0][0] < pair[1][0]:
                raise FitError(f"band {band}: the node needs fits at two vctrl, the lower first")

    @classmethod
    def measure(cls, windows, icodes, folder):
        """Fits at both ends of each band's window {band: (vctrl, vctrl)}, the band at its icode,
        and the worst misfit. A window narrower than 1 mV (a band that one word uses) is widened
        by 0.5 mV at each end, so that the line between its fits has a slope."""
        ends = {band: (round(min(pair), 4), round(max(pair), 4)) for band, pair in windows.items()}
        for band, (low, high) in ends.items():
            if high - low < 1e-3:
                ends[band] = (round(low - 5e-4, 4), round(high + 5e-4, 4))
        points = [(band, icodes[band], vctrl) for band, pair in sorted(ends.items()) for vctrl in pair]
        measured = measure_node(points, folder)
        return cls({band: tuple((vctrl, measured[(band, vctrl)][0]) for vctrl in pair)
                    for band, pair in ends.items()}), max(misfit for _, misfit in measured.values())

    def at(self, band, vctrl):
        """Filter of BAND at VCTRL, which must lie within 1 mV of the span the fits were taken at."""
        if band not in self.fits:
            raise FitError(f"band {band} has no vctrl node fit")
        (low, lower), (high, upper) = self.fits[band]
        if not low - 1e-3 <= vctrl <= high + 1e-3:
            raise FitError(f"band {band}: {vctrl:.4f} V lies outside the node's fits at {low} to {high} V")
        share = (vctrl - low) / (high - low)
        return Filter(*(a + share * (b - a) for a, b in ((lower.r, upper.r), (lower.c1, upper.c1), (lower.c2, upper.c2))))

    def mean(self):
        """R, C1 and C2 each averaged over every fit: the one filter that the loop's time model takes."""
        fits = [filt for pair in self.fits.values() for _, filt in pair]
        return Filter(*(float(np.mean([getattr(filt, name) for filt in fits])) for name in ("r", "c1", "c2")))

    def extremes(self):
        """The fits of least and greatest C2."""
        fits = [filt for pair in self.fits.values() for _, filt in pair]
        return min(fits, key=lambda filt: filt.c2), max(fits, key=lambda filt: filt.c2)


def filter_at(filt, band, vctrl):
    """The loop filter at (BAND, VCTRL): a NodeFilter taken there, or one Filter as it is."""
    return filt.at(band, vctrl) if isinstance(filt, NodeFilter) else filt


# The vctrl node at typical: the lpf with the pump's sense branch, the ring and the wire, fitted
# by the model bench at typ on commit 5b2d114. cptable's gain target and the logic bench's
# stand-in loop take it.
TYPICAL_NODE = Filter(10.67e3, 28.07e-12, 1.79e-12)


# cptable

CPTABLE_LINE = re.compile(r"^\s*6'd(\d+):\s*icode\s*=\s*6'd(\d+);\s*$", re.M)


def read_cptable(path=CPTABLE):
    """{band: icode} of the cptable ROM, one line a band of the form 6'd12: icode = 6'd37;
    a missing file, or anything but 64 well-formed bands, raises."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} does not exist")
    text = path.read_text()
    table = {}
    for band, code in CPTABLE_LINE.findall(text):
        band, code = int(band), int(code)
        if band in table:
            raise FitError(f"{path}: band {band} appears twice")
        if band > 63 or code > 63:
            raise FitError(f"{path}: band {band} or icode {code} does not fit in 6 bits")
        table[band] = code
    loose = [line for line in text.splitlines() if re.search(r"\bicode\s*=\s*6'd", line)
             and not CPTABLE_LINE.match(line + "\n") and not line.strip().startswith("default")]
    if loose:
        raise FitError(f"{path}: line not of the form 6'dB: icode = 6'dC; ({loose[0].strip()})")
    if sorted(table) != list(range(64)):
        raise FitError(f"{path}: {64 - len(table)} of the 64 bands are missing")
    return table


# loop gain over every band and word

@dataclass
class Point:
    band: int
    word: float
    vctrl: float
    kvco: float
    icode: int
    icp: float
    pm_deg: float
    bw_hz: float


def sweep(curves, middles, icodes, icp, filt, words=WORDS, step=WORD_STEP):
    """Phase margin and bandwidth at every word on a grid of STEP and on each side of every change
    of band, each on the band the search keeps, with Kvco at the locked vctrl and FILT there (a
    NodeFilter, or one Filter for every point)."""
    points = []
    for band, (low, high) in sorted(used_targets(middles, words, step).items()):
        if band not in curves:
            raise FitError(f"band {band} is used but has no tuning curve")
        targets = np.unique(np.concatenate(([low, high], np.arange(np.ceil(low * REF_PERIOD / step),
                                                                    np.floor(high * REF_PERIOD / step) + 1)
                                            * step / REF_PERIOD)))
        targets = targets[(targets >= low) & (targets <= high)]
        curve = curves[band]
        volts = curve.vctrls_for(targets)
        gains = curve.gain(volts)
        for target, vctrl, kvco in zip(targets, volts, gains):
            word = target * REF_PERIOD
            vctrl, kvco = float(vctrl), float(kvco)
            code = icodes[band]
            gain = Gain(icp=icp[code], kvco_n=kvco / word, filter=filter_at(filt, band, vctrl),
                        ref_period=REF_PERIOD)
            points.append(Point(band, float(word), vctrl, kvco, code, icp[code], gain.phase_margin(), gain.bandwidth()))
    if not points:
        raise FitError("no band is used by any word")
    return points


def worst(points):
    """The points of least phase margin, least bandwidth and greatest bandwidth."""
    if not points:
        raise FitError("no loop-gain points")
    return (min(points, key=lambda point: point.pm_deg), min(points, key=lambda point: point.bw_hz),
            max(points, key=lambda point: point.bw_hz))


def gain_ratio_used(curves, used):
    """Largest over smallest local gain inside the part of the window that each band is used in,
    from {band: curve} and {band: (low, high) target}; {band: ratio}."""
    ratios = {}
    for band, (low, high) in used.items():
        curve = curves[band]
        volts = np.linspace(curve.vctrl_for(low), curve.vctrl_for(high), 41)
        gains = curve.gain(volts)
        if np.any(gains <= 0):
            raise FitError(f"band {band}: the gain is not positive where the band is used")
        ratios[band] = float(np.max(gains) / np.min(gains))
    return ratios


def curves_from(frequencies):
    """{band: TuningCurve} from {(band, vctrl): Hz} with three or more points a band."""
    curves = {}
    for band in sorted({band for band, _ in frequencies}):
        points = sorted((vctrl, f) for (b, vctrl), f in frequencies.items() if b == band)
        try:
            curves[band] = TuningCurve([v for v, _ in points], [f for _, f in points])
        except ParameterError as error:
            raise FitError(f"band {band}: {error}") from None
    return curves
