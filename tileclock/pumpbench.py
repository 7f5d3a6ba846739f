"""Decks and runs of the pump benches: cp with its pfd at held vctrl, and the cp held in each state."""

import os

from tileclock import pump
from tileclock.ngspice import run, values

PERIOD = 10e-9
EDGE = 100e-12
START = 1e-9
CODE = 15
CODES = (0, 15, 63)
VCTRL = (0.3, 0.6, 0.9)
MIDDLE = 0.6

# The charge per cycle drifts after the operating point while the replica loop and the gate
# lines settle, and eight cycles do not finish it. At typ, vctrl 0.6 V (pump bench, commit
# da652a0, schematic) the zero-delay charge of sample 1 reads -5.16 fC after eight cycles and
# -5.61 fC after thirty, 43.3 against 46.5 ps of offset, and sample 3 reads 32.8 against
# 37.2 ps. Sample 3's operating point also leaves the UP latch of the pfd set, so its first
# cycle pumps 184 fC where sample 1's pumps -9.7 fC.
SETTLE = 8
DELAYS = (-100e-12, 0.0, 100e-12)

# Offsets of 1 fC need the step held within the pulses. trtol = 1 with 50 ps at most agreed
# with a 5 ps step to 0.1 fC at typical, where the default control was 2 fC off.
STEP = "option method=trap trtol=1 reltol=1e-4\ntran 5p {stop:.6e} 0 50p"

LINES = {"both": "up upb dn dnb", "up": "up upb 0 vddp", "dn": "0 vddp dn dnb"}
PULSE_LINES = ("up", "upb", "dn", "dnb")


def half_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2


def tag(vctrl):
    """Name part of a control voltage, e.g. v06 for 0.6 V."""
    return f"v{round(vctrl * 10):02d}"


def code_sources(code, prefix=""):
    return "\n".join(f"vcode{prefix}{k} icode{prefix}{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(6))


def fb_edges(delays):
    """fb: SETTLE cycles in step with ref, then one cycle at each delay."""
    points = ["0 0"]
    for cycle, delay in enumerate([0.0] * SETTLE + list(delays)):
        start = START + cycle * PERIOD - EDGE / 2 + delay
        for time, level in ((start, 0), (start + EDGE, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + EDGE, 0)):
            points.append(f"{time:.6e} {{{level}*vdd}}")
    return " ".join(points)


def window(cycle):
    begin = START - PERIOD / 2 + cycle * PERIOD
    return begin, begin + PERIOD


# transients of the cp with its pfd

def transient(vctrl, delays, lines="both"):
    """ref, fb, pfd, cp and lpf with vctrl held; the charge into vctrl in every measured cycle.

    LINES picks the switch lines the pfd drives (LINES): both sides, or UP or DN alone with
    the other side held off."""
    half = half_vdd()
    measures = []
    for index in range(len(delays)):
        begin, end = window(SETTLE + index)
        measures.append(f"meas tran charge{index} integ i(vctrl) from={begin:.6e} to={end:.6e}")
    zero = SETTLE + list(delays).index(0.0)
    begin = window(zero)[0]
    for name, first in (("up", "rise"), ("upb", "fall"), ("dn", "rise"), ("dnb", "fall")):
        last = "fall" if first == "rise" else "rise"
        measures.append(f"meas tran {name}_on when v({name})={half:.4f} {first}=1 from={begin:.6e}")
        measures.append(f"meas tran {name}_off when v({name})={half:.4f} {last}=1 from={begin:.6e}")
    names = [line.split()[2] for line in measures]
    measures.append("print " + " ".join(names))
    stop = window(SETTLE + len(delays) - 1)[1]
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
vfb fbs 0 pwl({fb_edges(delays)})
rref refs ref 100
rfb fbs fb 100

xpfd vddp 0 ref fb up upb dn dnb pfd
xcp vddc 0 {LINES[lines]} icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl cp
xlpf vctrl 0 lpf

.control
{STEP.format(stop=stop)}
{chr(10).join(measures)}
.endc
"""


def offset(folder, vctrl):
    """Static phase offset (s) at VCTRL, the charge of each delay, and the width and start of
    each pfd line at zero delay."""
    name = f"pump_{tag(vctrl)}"
    found = values(run(transient(vctrl, DELAYS), folder, name), [f"charge{k}" for k in range(len(DELAYS))]
                   + [f"{line}_{edge}" for line in PULSE_LINES for edge in ("on", "off")])
    charges = [found[f"charge{k}"] for k in range(len(DELAYS))]
    widths = {line: found[f"{line}_off"] - found[f"{line}_on"] for line in PULSE_LINES}
    starts = {line: found[f"{line}_on"] for line in PULSE_LINES}
    return pump.zero_crossing(DELAYS, charges, extrapolate=True), charges, widths, starts


def one_sided(folder, lines):
    """Charge per pulse with only the UP or only the DN switches driven, at zero delay and vctrl 0.6 V."""
    found = values(run(transient(MIDDLE, (0.0,), lines), folder, f"pump_{lines}_only"), ["charge0"])
    return found["charge0"]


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
