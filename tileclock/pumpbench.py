"""Decks and runs of the pump benches: cp with its pfd at held vctrl, and the cp held in each state."""

import os
from pathlib import Path

import numpy as np

from tileclock import pump
from tileclock.ngspice import SimulationError, read_points, run, values

PERIOD = 10e-9
EDGE = 100e-12
START = 1e-9
CODE = 15
CODES = (0, 15, 63)
VCTRL = (0.3, 0.6, 0.9)
MIDDLE = 0.6

# The charge per cycle drifts for hundreds of cycles after the operating point, mostly through
# the floating sources of the units that are switched off (cp5, sp5, cp6 and sp6 at code 15),
# which still move by 7 mV in cycles 90 to 120. At typ sample 1, vctrl 0.3 V (pump bench decks,
# commit 7fd8eb0, schematic) the offset reads 26.7 ps after 16 cycles, 29.3 ps after 60 and
# 29.9 ps after 120. So each vctrl takes two runs. The first runs SETTLE cycles at loose
# tolerances and a long step, and the node voltages at the ends of its last two spans of SPAN
# cycles are extrapolated as one geometric decay (29.0 ps from 20 cycles in that case). The
# second run starts there through .ic on every node and runs TIGHT cycles and the measured
# ones at STEP.
SETTLE = 20
SPAN = 5
TIGHT = 1
DELAYS = (-100e-12, 0.0, 100e-12)
LOOSE = "option method=trap reltol=1e-3 trtol=7\ntran 0.5n {stop:.6e} {start:.6e} 500p"

# Offsets of 1 fC need the step held within the pulses. trtol = 1 with 50 ps at most agreed
# with a 5 ps step to 0.1 fC at typical, where the default control was 2 fC off. At typ sample 2,
# vctrl 0.9 V it came 0.14 fC off (0.737 against 0.593 fC at zero delay), which moves that
# offset by 1.3 ps (-6.75 against -5.50 ps). 100 ps at most came 0.24 fC off the other way
# there, so the step stays (pump bench decks, commit 613397a, schematic).
STEP = "option method=trap trtol=1 reltol=1e-4\ntran 5p {stop:.6e} 0 50p"

# The second run's first point must repeat its start to this (V)
JOIN = 1e-3

# A decay slower than this per span is not extrapolated but fails. A drift below FLOOR (V) in
# the last span is taken as settled.
RATIO = 0.9
FLOOR = 1e-6

LINES = {"both": "up upb dn dnb", "up": "up upb 0 vddp", "dn": "0 vddp dn dnb"}
PULSE_LINES = ("up", "upb", "dn", "dnb")


def half_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2


def tag(vctrl):
    """Name part of a control voltage, e.g. v06 for 0.6 V."""
    return f"v{round(vctrl * 10):02d}"


def code_sources(code, prefix=""):
    return "\n".join(f"vcode{prefix}{k} icode{prefix}{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(6))


def fb_edges(settle, delays, marks=()):
    """fb: SETTLE cycles in step with ref, then one cycle at each delay. The cycles in MARKS
    also get a point at their start, where fb is low, so that a time point falls there."""
    points = ["0 0"]
    for cycle, delay in enumerate([0.0] * settle + list(delays)):
        if cycle in marks:
            points.append(f"{cycle * PERIOD:.6e} {{0*vdd}}")
        start = START + cycle * PERIOD - EDGE / 2 + delay
        for time, level in ((start, 0), (start + EDGE, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + EDGE, 0)):
            points.append(f"{time:.6e} {{{level}*vdd}}")
    return " ".join(points)


def window(cycle):
    begin = START - PERIOD / 2 + cycle * PERIOD
    return begin, begin + PERIOD


# transients of the cp with its pfd

def circuit(vctrl, settle, delays, lines, marks=()):
    """ref, fb, pfd, cp and lpf with vctrl held, fb in step for SETTLE cycles and then at each delay.

    LINES picks the switch lines the pfd drives (LINES): both sides, or UP or DN alone with
    the other side held off."""
    return f"""
vddp vddp 0 {{vdd}}
vddc vddc 0 {{vdd}}
ibias 0 ibias 50u
vctrl vctrl 0 {vctrl}
vmid vmid 0 0.6
vhold hold 0 0
{code_sources(CODE)}

* ref and fb with 100 ps edges through 100 Ohm
vref refs 0 pulse(0 {{vdd}} {START - EDGE / 2:.6e} {EDGE:.6e} {EDGE:.6e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
vfb fbs 0 pwl({fb_edges(settle, delays, marks)})
rref refs ref 100
rfb fbs fb 100

xpfd vddp 0 ref fb up upb dn dnb pfd
xcp vddc 0 {LINES[lines]} icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl cp
xlpf vctrl 0 lpf
"""


def spans():
    """Cycle ends of the first run whose node voltages are extrapolated."""
    return (SETTLE - 2 * SPAN, SETTLE - SPAN, SETTLE)


def settle_deck(vctrls, raws, lines="both"):
    """First run: SETTLE cycles in step at loose tolerances at each of VCTRLS in turn, the last two
    spans of each written to its file in RAWS (ASCII)."""
    if not vctrls or len(vctrls) != len(raws):
        raise ValueError("need one raw file for each vctrl")
    ends = spans()
    runs = []
    for index, (vctrl, raw) in enumerate(zip(vctrls, raws)):
        if index:
            runs.append(f"alter vctrl dc={vctrl}")
        runs += [LOOSE.format(stop=ends[2] * PERIOD, start=ends[0] * PERIOD - EDGE), f"write {raw}"]
    # The operating point can leave the pfd's UP latch set (typ sample 3 at commit 08bcb29), which
    # pumps 184 fC in the first cycle and costs 1,901 Newton iterations against 246. Holding the
    # reset low through the operating point starts both latches cleared at every sample.
    return f"""{circuit(vctrls[0], SETTLE, (), lines, ends[:2])}
.ic v(xpfd.rstb)=0

.control
set filetype=ascii
{chr(10).join(runs)}
.endc
"""


def transient(vctrl, delays, start, lines="both"):
    """Second run from the node voltages START: TIGHT cycles in step, then one at each delay, with
    the charge into vctrl in every measured cycle and the first point of every started node."""
    half = half_vdd()
    measures = []
    for index in range(len(delays)):
        begin, end = window(TIGHT + index)
        measures.append(f"meas tran charge{index} integ i(vctrl) from={begin:.6e} to={end:.6e}")
    zero = TIGHT + list(delays).index(0.0)
    begin = window(zero)[0]
    for name, first in (("up", "rise"), ("upb", "fall"), ("dn", "rise"), ("dnb", "fall")):
        last = "fall" if first == "rise" else "rise"
        measures.append(f"meas tran {name}_on when v({name})={half:.4f} {first}=1 from={begin:.6e}")
        measures.append(f"meas tran {name}_off when v({name})={half:.4f} {last}=1 from={begin:.6e}")
    names = [line.split()[2] for line in measures]
    measures.append("print " + " ".join(names))
    stop = window(TIGHT + len(delays) - 1)[1]
    return f"""{circuit(vctrl, TIGHT, delays, lines)}
{initial_conditions(start)}

.control
{STEP.format(stop=stop)}
{chr(10).join(measures)}
{first_points(start)}
.endc
"""


# joining the two runs

def extrapolate(states, ratio=RATIO, floor=FLOOR):
    """Node voltages where a geometric decay through the three equally spaced STATES ends, and
    its ratio per span.

    Only nodes whose drift shrinks from the first span to the last, in one direction and by
    FLOOR or more, are extrapolated, all by one ratio weighted by the square of the last drift,
    so the slow nodes set it. A node whose drift turns or grows keeps its last value. Those are
    internal nodes of the pfd's gates, which the next edge sets again, or nodes such as pgate
    that follow the slow ones."""
    first, middle, last = states
    if not first or first.keys() != middle.keys() or first.keys() != last.keys():
        raise SimulationError("the settling states do not hold the same nodes")
    nodes = list(last)
    before = np.array([middle[node] - first[node] for node in nodes])
    after = np.array([last[node] - middle[node] for node in nodes])
    drifting = (np.abs(after) >= floor) & (before * after > 0) & (np.abs(after) < np.abs(before))
    if not drifting.any():
        return dict(last), 0.0
    weights = after[drifting] ** 2
    decay = float(np.sum(weights * after[drifting] / before[drifting]) / np.sum(weights))
    if decay > ratio:
        raise SimulationError(f"the settling drift falls by {decay:.3f} a span, too slow a decay to extrapolate")
    gain = decay / (1 - decay)
    return {node: last[node] + (gain * step if moving else 0.0)
            for node, step, moving in zip(nodes, after, drifting)}, decay


def initial_conditions(volts):
    """.ic lines setting every node of VOLTS, eight to a line."""
    if not volts:
        raise ValueError("no node voltages to start from")
    terms = []
    for node, value in volts.items():
        if not np.isfinite(value):
            raise ValueError(f"node {node} is {value}")
        terms.append(f"v({node})={value:.9g}")
    return "\n".join(".ic " + " ".join(terms[k:k + 8]) for k in range(0, len(terms), 8))


def first_points(volts):
    """Control lines printing the first point of every node of VOLTS as start0, start1, ..."""
    lines = [f"let start{index} = v({node})[0]" for index, node in enumerate(volts)]
    names = [f"start{index}" for index in range(len(volts))]
    lines += ["print " + " ".join(names[k:k + 16]) for k in range(0, len(names), 16)]
    return "\n".join(lines)


def check_join(volts, found, tolerance=JOIN):
    """Raise unless the second run's first point (start0, ... in FOUND) repeats VOLTS to TOLERANCE (V)."""
    worst, where = 0.0, None
    for index, (node, value) in enumerate(volts.items()):
        key = f"start{index}"
        if key not in found:
            raise SimulationError(f"the second run printed no first point of {node}")
        error = abs(found[key] - value)
        if not error <= tolerance:
            raise SimulationError(f"the second run starts {node} at {found[key]:.6g} V, the first ended it at {value:.6g} V")
        if error > worst:
            worst, where = error, node
    return worst, where


# Each run of ngspice spends 2.2 s reading the kit's models and expanding the cells before its
# transient, against 15 s for a settling transient, so one run settles every vctrl in turn. The
# netlist is read once and only vctrl is altered between them, so every vctrl keeps the same
# mismatch draw. The states at the span ends came out bit for bit those of a run of their own
# (typ, sample 1, commit 613397a, schematic).
def starts(folder, name, vctrls, lines="both"):
    """{vctrl: node voltages} to start the second run from at each of VCTRLS, all settled by one
    first run, NAME_settle, which writes NAME_settle_TAG.raw for each."""
    raws = [f"{name}_settle_{tag(vctrl)}.raw" for vctrl in vctrls]
    run(settle_deck(vctrls, raws, lines), folder, f"{name}_settle")
    volts = {}
    for vctrl, raw in zip(vctrls, raws):
        states = read_points(Path(folder) / raw, [end * PERIOD for end in spans()])
        volts[vctrl], _ = extrapolate(states)
    return volts


def settled(folder, name, vctrl, delays, lines="both", needed=(), start=None):
    """The second run at VCTRL from START, or from a first run of its own; the values it printed,
    with NEEDED checked present."""
    if start is None:
        start = starts(folder, name, (vctrl,), lines)[vctrl]
    found = values(run(transient(vctrl, delays, start, lines), folder, name), needed)
    check_join(start, found)
    return found


def offset(folder, vctrl, start=None):
    """Static phase offset (s) at VCTRL, the charge of each delay, and the width and start of
    each pfd line at zero delay. START holds the node voltages from starts(), if taken."""
    needed = [f"charge{k}" for k in range(len(DELAYS))] + [f"{line}_{edge}" for line in PULSE_LINES for edge in ("on", "off")]
    found = settled(folder, f"pump_{tag(vctrl)}", vctrl, DELAYS, needed=needed, start=start)
    charges = [found[f"charge{k}"] for k in range(len(DELAYS))]
    widths = {line: found[f"{line}_off"] - found[f"{line}_on"] for line in PULSE_LINES}
    starts = {line: found[f"{line}_on"] for line in PULSE_LINES}
    return pump.zero_crossing(DELAYS, charges, extrapolate=True), charges, widths, starts


def one_sided(folder, lines):
    """Charge per pulse with only the UP or only the DN switches driven, at zero delay and vctrl 0.6 V."""
    return settled(folder, f"pump_{lines}_only", MIDDLE, (0.0,), lines, ["charge0"])["charge0"]


# cp held in one state, DC

def static_points():
    """Pump instances held in one state each, for the DC currents: (name, code, vctrl, up, dn)."""
    points = []
    for vctrl in VCTRL:
        points += [(f"leak_{tag(vctrl)}", CODE, vctrl, 0, 0), (f"up_{tag(vctrl)}", CODE, vctrl, 1, 0),
                   (f"dn_{tag(vctrl)}", CODE, vctrl, 0, 1)]
    for code in CODES:
        if code != CODE:
            points += [(f"up_c{code}", code, MIDDLE, 1, 0), (f"dn_c{code}", code, MIDDLE, 0, 1)]
    return points


def static_deck():
    lines = ["vmid vmid 0 0.6", "vhold hold 0 0", "vlow low 0 0", "vhigh high 0 {vdd}"]
    for code in sorted({point[1] for point in static_points()}):
        lines.append(code_sources(code, f"c{code}_"))
    for name, code, vctrl, up, down in static_points():
        lines.append(f"v{name} n{name} 0 {vctrl}")
        lines.append(f"i{name} 0 b{name} 50u")
        upb = "low" if up else "high"
        dn = "high" if down else "low"
        bits = " ".join(f"icodec{code}_{k}" for k in range(6))
        lines.append(f"x{name} high 0 {'high' if up else 'low'} {upb} {dn} {'low' if down else 'high'} {bits} hold vmid b{name} n{name} cp")
    lines += [".control", "op"]
    lines += [f"let current_{name} = i(v{name})" for name, *_ in static_points()]
    lines += [f"print current_{name}" for name, *_ in static_points()]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def currents(folder):
    """DC current out of each held instance into its vctrl source (positive into vctrl)."""
    log = run(static_deck(), folder, "pump_static", title="cp held in each state, DC")
    found = values(log, [f"current_{name}" for name, *_ in static_points()])
    return {name: found[f"current_{name}"] for name, *_ in static_points()}


# figures

def side_currents(held, vctrl):
    """UP and DN currents (both positive, A) at the code in use and VCTRL, each less the leakage."""
    name = tag(vctrl)
    return held[f"up_{name}"] - held[f"leak_{name}"], held[f"leak_{name}"] - held[f"dn_{name}"]


def current_figures(held):
    """Figures of the held pump: UP and DN current and leakage at each vctrl, their worst
    mismatch and leakage, and the mean current of each code in CODES at the middle."""
    figures, leak, mismatch = {}, [], []
    for vctrl in VCTRL:
        up, down = side_currents(held, vctrl)
        figures[f"iup_ua_{tag(vctrl)}"] = up * 1e6
        figures[f"idn_ua_{tag(vctrl)}"] = down * 1e6
        figures[f"leak_na_{tag(vctrl)}"] = held[f"leak_{tag(vctrl)}"] * 1e9
        leak.append(held[f"leak_{tag(vctrl)}"])
        mismatch.append(pump.mismatch_pct(up, down))
    figures["icp_mismatch_pct"] = pump.worst(mismatch)
    figures["leak_na"] = pump.worst(leak) * 1e9
    for code in CODES:
        if code == CODE:
            up, down = side_currents(held, MIDDLE)
        else:
            up, down = held[f"up_c{code}"], -held[f"dn_c{code}"]
        figures[f"icp_ua_{code}"] = 0.5 * (up + down) * 1e6
    return figures


def charge_figures(held, charge_up, charge_dn, widths):
    """Charge per pulse of each side alone (both positive, fC) and what it holds beyond its DC
    current over the width of its switch line (upb for UP, dn for DN) at vctrl 0.6 V."""
    up, down = side_currents(held, MIDDLE)
    return {"charge_up_fc": charge_up * 1e15, "charge_dn_fc": charge_dn * 1e15,
            "excess_up_fc": pump.excess_charge(charge_up, up, widths["upb"]) * 1e15,
            "excess_dn_fc": pump.excess_charge(charge_dn, down, widths["dn"]) * 1e15}
