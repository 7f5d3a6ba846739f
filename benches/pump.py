#!/usr/bin/env python3
"""pump bench: static phase offset of the cp with its pfd against vctrl, the pump currents, the bal
trim's residual against the sampler and vctrl after hold opens."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import balance, pump  # noqa: E402
from tileclock.ngspice import SimulationError, run, values  # noqa: E402

PERIOD = 10e-9
EDGE = 100e-12
START = 1e-9
CODE = 15
CODES = (0, 15, 63)
VCTRL = (0.3, 0.6, 0.9)
MIDDLE = 0.6

# The charge per cycle drifts for several cycles after the operating point while the replica
# loop and the gate lines settle, so the delays come after eight cycles.
SETTLE = 8
DELAYS = (-100e-12, 0.0, 100e-12)

# Offsets of 1 fC need the step held within the pulses. trtol = 1 with 50 ps at most agreed
# with a 5 ps step to 0.1 fC at typical, where the default control was 2 fC off.
STEP = "option method=trap trtol=1 reltol=1e-4\ntran 5p {stop:.6e} 0 50p"

LINES = {"both": "up upb dn dnb", "up": "up upb 0 vddp", "dn": "0 vddp dn dnb"}


def half_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2


def code_sources(code, tag=""):
    return "\n".join(f"vcode{tag}{k} icode{tag}{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(6))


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


def transient(vctrl, delays, lines="both"):
    """ref, fb, pfd, cp and lpf with vctrl held; the charge into vctrl in every measured cycle."""
    half = half_vdd()
    measures = []
    for index in range(len(delays)):
        begin, end = window(SETTLE + index)
        measures.append(f"meas tran charge{index} integ i(vctrl) from={begin:.6e} to={end:.6e}")
    zero = SETTLE + list(delays).index(0.0)
    begin = window(zero)[0]
    for name, line, first in (("up", "up", "rise"), ("upb", "upb", "fall"), ("dn", "dn", "rise"), ("dnb", "dnb", "fall")):
        last = "fall" if first == "rise" else "rise"
        measures.append(f"meas tran {name}_on when v({line})={half:.4f} {first}=1 from={begin:.6e}")
        measures.append(f"meas tran {name}_off when v({line})={half:.4f} {last}=1 from={begin:.6e}")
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
{pump.bal_sources([(0, pump.BAL_MIDDLE)])}

* ref and fb with 100 ps edges through 100 Ohm
vref refs 0 pulse(0 {{vdd}} {START - EDGE / 2:.6e} {EDGE:.6e} {EDGE:.6e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
vfb fbs 0 pwl({fb_edges(delays)})
rref refs ref 100
rfb fbs fb 100

xpfd vddp 0 ref fb {pump.bal_nets()} up upb dn dnb wide pfd
xwide wide_b wide vddp 0 sg13g2_buf_1
xcp vddc 0 {LINES[lines]} icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl cp
xlpf vctrl 0 lpf

.control
{STEP.format(stop=stop)}
{chr(10).join(measures)}
.endc
"""


def static_points():
    """Pump instances held in one state each, for the DC currents: (name, code, vctrl, up, dn)."""
    points = []
    for vctrl in VCTRL:
        tag = f"{round(vctrl * 10):02d}"
        points += [(f"leak_v{tag}", CODE, vctrl, 0, 0), (f"up_v{tag}", CODE, vctrl, 1, 0), (f"dn_v{tag}", CODE, vctrl, 0, 1)]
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


def offset(folder, vctrl):
    name = f"pump_v{round(vctrl * 10):02d}"
    found = values(run(transient(vctrl, DELAYS), folder, name), [f"charge{k}" for k in range(len(DELAYS))]
                   + [f"{line}_{edge}" for line in ("up", "upb", "dn", "dnb") for edge in ("on", "off")])
    charges = [found[f"charge{k}"] for k in range(len(DELAYS))]
    widths = {line: found[f"{line}_off"] - found[f"{line}_on"] for line in ("up", "upb", "dn", "dnb")}
    starts = {line: found[f"{line}_on"] for line in ("up", "upb", "dn", "dnb")}
    return pump.zero_crossing(DELAYS, charges, extrapolate=True), charges, widths, starts


def one_sided(folder, lines):
    """Charge per pulse with only the UP or only the DN switches driven, at zero delay and vctrl 0.6 V."""
    found = values(run(transient(MIDDLE, (0.0,), lines), folder, f"pump_{lines}_only"), ["charge0"])
    return found["charge0"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/pump/bench_pump"))
    try:
        held = currents(folder)
        results = {vctrl: offset(folder, vctrl) for vctrl in VCTRL}
        charge_up = one_sided(folder, "up")
        charge_dn = -one_sided(folder, "dn")
        trimmed = balance.figures(folder, {vctrl: results[vctrl][0] for vctrl in VCTRL})
    except (SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1

    offsets = [results[vctrl][0] for vctrl in VCTRL]
    print(f"offset_ps = {abs(pump.worst(offsets)) * 1e12:.3f}")
    for vctrl in VCTRL:
        tag = f"{round(vctrl * 10):02d}"
        spo, charges, _, _ = results[vctrl]
        print(f"spo_ps_v{tag} = {spo * 1e12:.3f}")
        print(f"charge_fc_v{tag} = {charges[list(DELAYS).index(0.0)] * 1e15:.3f}")

    # DC currents at the code in use, and per code at the middle of the window
    leak = []
    mismatch = []
    for vctrl in VCTRL:
        tag = f"v{round(vctrl * 10):02d}"
        up = held[f"up_{tag}"] - held[f"leak_{tag}"]
        down = held[f"leak_{tag}"] - held[f"dn_{tag}"]
        print(f"iup_ua_{tag} = {up * 1e6:.3f}")
        print(f"idn_ua_{tag} = {down * 1e6:.3f}")
        print(f"leak_na_{tag} = {held[f'leak_{tag}'] * 1e9:.3f}")
        leak.append(held[f"leak_{tag}"])
        mismatch.append(pump.mismatch_pct(up, down))
    print(f"icp_mismatch_pct = {pump.worst(mismatch):.3f}")
    print(f"leak_na = {pump.worst(leak) * 1e9:.3f}")
    for code in CODES:
        if code == CODE:
            up = held["up_v06"] - held["leak_v06"]
            down = held["leak_v06"] - held["dn_v06"]
        else:
            up, down = held[f"up_c{code}"], -held[f"dn_c{code}"]
        print(f"icp_ua_{code} = {0.5 * (up + down) * 1e6:.3f}")

    # pfd timing at vctrl 0.6 V and zero delay, every output at half vdd
    _, _, widths, starts = results[MIDDLE]
    for line in ("up", "upb", "dn", "dnb"):
        print(f"width_{line}_ps = {widths[line] * 1e12:.2f}")
    print(f"start_upb_minus_dn_ps = {(starts['upb'] - starts['dn']) * 1e12:.2f}")

    # charge per pulse, each side alone, against its DC current over its switch line's width
    up = held["up_v06"] - held["leak_v06"]
    down = held["leak_v06"] - held["dn_v06"]
    print(f"charge_up_fc = {charge_up * 1e15:.3f}")
    print(f"charge_dn_fc = {charge_dn * 1e15:.3f}")
    print(f"excess_up_fc = {pump.excess_charge(charge_up, up, widths['upb']) * 1e15:.3f}")
    print(f"excess_dn_fc = {pump.excess_charge(charge_dn, down, widths['dn']) * 1e15:.3f}")

    # bal's residual against the sampler, and hold's release
    for name, value in trimmed.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
