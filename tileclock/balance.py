"""The pump bench's bal and hold runs: the residual after the bal trim, and vctrl after hold opens."""

from pathlib import Path

import numpy as np

from tileclock import pump
from tileclock.ngspice import read_wrdata, run, values

PERIOD = 10e-9
EDGE = 100e-12
START = 1e-9
CODE = 15
OFS = 8

# The charge per cycle settles over several cycles after the operating point, as in the
# offset runs, and over two after a bal change.
SETTLE = 5
SETTLE_BAL = 2

# The charge per cycle with FB at the sampler's threshold is linear in bal, so two codes place
# the code of zero charge; each check brackets the threshold by CHECK_SPAN.
LINE_CODES = (64, 192)
CHECK_SPAN = 4e-12
CHECKS = 2

# sampler threshold: a coarse sweep around refbuf's delay at typical, then a fine one
COARSE = (88e-12, 48e-12, 8e-12)
FINE_SPAN = 3e-12
FINE_STEP = 0.5e-12

MIDDLE = 0.6
RELEASE_CYCLES = 4
RELEASE_SPAN = 400e-9

STEP = "option method=trap trtol=1 reltol=1e-4\ntran 5p {stop:.6e} 0 50p"


def edges(delays):
    """pwl points of a 100 MHz clock whose cycle k rises DELAYS[k] after the REF source's."""
    points = ["0 0"]
    for cycle, delay in enumerate(delays):
        start = START + cycle * PERIOD - EDGE / 2 + delay
        for time, level in ((start, 0), (start + EDGE, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + EDGE, 0)):
            points.append(f"{time:.7e} {{{level}*vdd}}")
    return " ".join(points)


def window(cycle):
    begin = START - PERIOD / 2 + cycle * PERIOD
    return begin, begin + PERIOD


# Each run keeps the block it does not measure as the first gates of its inputs: the pump's runs
# the sampler's clock and input inverters, the sampler's runs the clock transistors of the pfd's
# two state cells. The sampler then makes no decisions and the pfd no pulses, which cost most of
# a run's time points.
SAMPLER_INPUTS = """* the sampler's clock and input inverters
xsckp sck ref_smp vddp vddp sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xsckn sck ref_smp 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xsinp sin fb vddp vddp sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
xsinn sin fb 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1"""

PFD_INPUTS = """* the clock transistors of the pfd's state cells
xprp pra ref_pfd vddp vddp sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xprn prb ref_pfd 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
xpfp pfa fb vddp vddp sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xpfn pfb fb 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1"""


def front(delays, bal, pump_on=True, vctrl=0.6):
    """REF through refbuf to ref_pfd and ref_smp, FB from a source to both, and either the pfd and
    the cp at a held vctrl (PUMP_ON) or the sampler at ofs's middle code; BAL is [(time, code)]."""
    ofs = "\n".join(f"vofs{k} ofsl{k} 0 {{{(OFS >> k) & 1}*vdd}}\nxofs{k} ofs{k} ofsl{k} vddp 0 sg13g2_buf_1" for k in range(4))
    codes = "\n".join(f"vcode{k} icode{k} 0 {{{(CODE >> k) & 1}*vdd}}" for k in range(6))
    if pump_on:
        blocks = f"""{pump.bal_sources(bal)}
xpfd vddp 0 ref_pfd fb {pump.bal_nets()} up upb dn dnb wide pfd
xwide wide_b wide vddp 0 sg13g2_buf_1
ibias 0 ibias 50u
vctrl vctrl 0 {vctrl}
vmid vmid 0 0.6
vhold hold 0 0
{codes}
xcp vddc 0 up upb dn dnb icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl cp
xlpf vctrl 0 lpf
{SAMPLER_INPUTS}"""
    else:
        blocks = f"""{ofs}
xsmp vddp 0 ref_smp fb ofs0 ofs1 ofs2 ofs3 sign sampler
xsign sign_b sign vddp 0 sg13g2_buf_1
.nodeset v(xsmp.rose)=0 v(xsmp.late)=1
{PFD_INPUTS}"""
    return f"""
vddp vddp 0 {{vdd}}
vddc vddc 0 {{vdd}}

* REF with 100 ps edges through 100 Ohm into refbuf, FB likewise to the pfd and the sampler
vref refs 0 pulse(0 {{vdd}} {START - EDGE / 2:.6e} {EDGE:.6e} {EDGE:.6e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rref refs ref 100
xrefbuf vddp 0 ref ref_pfd ref_smp ref_logic refbuf
xlogic ref_logic_b ref_logic vddp 0 sg13g2_buf_1
vfb fbs 0 pwl({edges(delays)})
rfb fbs fb 100
* wire
cw_ref_pfd ref_pfd 0 10f
* wire
cw_ref_smp ref_smp 0 10f
* wire
cw_fb fb 0 15f

{blocks}
"""


def threshold(folder):
    """FB delay (s) after the REF source at which the sampler at ofs's middle code turns from early
    to late: a coarse sweep, then a fine one."""
    centre, span, step = COARSE
    for tag, span, step in (("coarse", span, step), ("fine", FINE_SPAN, FINE_STEP)):
        # a quarter step keeps every FB edge off the REF edge's breakpoints
        centre = step * np.round(centre / step)
        delays = centre + np.arange(-span, span + step / 2, step) + step / 4
        stop = window(delays.size - 1)[1]
        lines = [f"meas tran sign{k} find v(sign) at={window(k)[1] - 0.5e-9:.6e}" for k in range(delays.size)]
        lines.append("print " + " ".join(f"sign{k}" for k in range(delays.size)))
        body = front(delays, [(0, pump.BAL_MIDDLE)], pump_on=False) + f"""
.control
option method=trap
tran 20p {stop:.6e}
{chr(10).join(lines)}
.endc
"""
        found = values(run(body, folder, f"balance_sampler_{tag}"), [f"sign{k}" for k in range(delays.size)])
        late = np.array([found[f"sign{k}"] > 0.5 for k in range(delays.size)])
        if late[0] or not late[-1]:
            raise ValueError(f"the sampler does not turn from early to late within {centre * 1e12:+.1f} +- {span * 1e12:.0f} ps")
        centre = pump.step_threshold(delays, late)
    return float(centre)


def charges(folder, name, vctrl, codes, delays):
    """{code: [charge per cycle (C) with FB at each of DELAYS]} at a held VCTRL, each code in turn."""
    if any(delay == 0.0 for delay in delays):
        raise ValueError("charges: a zero delay would stall on the REF edge")
    cycles, steps, measured = [0.0] * SETTLE, [], {}
    for code in codes:
        steps.append((0 if not steps else START + (len(cycles) - 0.5) * PERIOD, code))
        cycles += [0.0] * (SETTLE_BAL if len(steps) > 1 else 0)
        measured[code] = list(range(len(cycles), len(cycles) + len(delays)))
        cycles += list(delays)
    lines = []
    for indices in measured.values():
        for index in indices:
            begin, end = window(index)
            lines.append(f"meas tran charge{index} integ i(vctrl) from={begin:.6e} to={end:.6e}")
    names = [f"charge{index}" for indices in measured.values() for index in indices]
    lines.append("print " + " ".join(names))
    body = front(cycles, steps, vctrl=vctrl) + f"""
.control
{STEP.format(stop=window(len(cycles) - 1)[1])}
{chr(10).join(lines)}
.endc
"""
    found = values(run(body, folder, name), names)
    return {code: [found[f"charge{index}"] for index in indices] for code, indices in measured.items()}


def balances(folder, name, vctrl, codes, delays):
    """{code: FB delay (s) at which the pump's charge per cycle is zero}, FB at DELAYS."""
    found = charges(folder, name, vctrl, codes, delays)
    return {code: pump.zero_crossing(delays, found[code], extrapolate=True) for code in codes}


def residual(folder, vctrl, target):
    """(code, residual s) at VCTRL against TARGET, the sampler's threshold, and the step (s a code).

    With FB at the target, the charge per cycle at LINE_CODES places the code of zero charge; that
    code and its neighbour toward it are then checked with FB either side of the target. A second
    check follows only if both land on one side of it."""
    tag = f"v{round(vctrl * 10):02d}"
    first = charges(folder, f"balance_{tag}_line", vctrl, LINE_CODES, (target,))
    exact = pump.code_at_zero(LINE_CODES, [first[code][0] for code in LINE_CODES])
    found = {}
    for check in range(CHECKS):
        codes = tuple(sorted(set(pump.codes_around(exact)) - set(found)))
        if not codes:
            break
        found.update(balances(folder, f"balance_{tag}_check{check}", vctrl, codes, (target - CHECK_SPAN, target + CHECK_SPAN)))
        signs = {np.sign(value - target) for value in found.values()}
        if len(signs) > 1 or 0 in signs:
            break
        # both on one side: the line through the two checks nearest the target
        near = sorted(found, key=lambda key: abs(found[key] - target))[:2]
        exact = pump.code_at_zero(near, [found[key] - target for key in near])
    low, high = min(found), max(found)
    return pump.nearest(target, found), (found[high] - found[low]) / (high - low)


def hold_release(folder, delay, code=pump.BAL_MIDDLE):
    """vctrl (V) from the moment hold opens over RELEASE_SPAN, REF and FB DELAY apart at the pump's
    balance, with vctrl free on the filter: (times, volts, release time)."""
    cycles = RELEASE_CYCLES + int(np.ceil(RELEASE_SPAN / PERIOD)) + 1
    release = START + (RELEASE_CYCLES - 0.5) * PERIOD
    fb = edges([delay] * cycles)
    stop = release + RELEASE_SPAN + 1e-9
    codes = "\n".join(f"vcode{k} icode{k} 0 {{{(CODE >> k) & 1}*vdd}}" for k in range(6))
    body = f"""
vddp vddp 0 {{vdd}}
vddc vddc 0 {{vdd}}
ibias 0 ibias 50u
vmid vmid 0 0.6
vhold hold 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)
{codes}
{pump.bal_sources([(0, code)])}

vref refs 0 pulse(0 {{vdd}} {START - EDGE / 2:.6e} {EDGE:.6e} {EDGE:.6e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
vfb fbs 0 pwl({fb})
rref refs ref 100
rfb fbs fb 100

xpfd vddp 0 ref fb {pump.bal_nets()} up upb dn dnb wide pfd
xwide wide_b wide vddp 0 sg13g2_buf_1
xcp vddc 0 up upb dn dnb icode0 icode1 icode2 icode3 icode4 icode5 hold vmid ibias vctrl cp
xlpf vctrl 0 lpf

.control
option method=trap
tran 10p {stop:.6e} 0 200p
wrdata hold_release.txt v(vctrl)
.endc
"""
    run(body, folder, "hold_release", title="cp released from hold with REF and FB at its balance")
    table = read_wrdata(Path(folder) / "hold_release.txt", ["vctrl"])
    return table["time"], table["vctrl"], release


def figures(folder, offsets):
    """The bal and hold figures of one sample: {name: value}. OFFSETS {vctrl: s} are the pump's own
    balance at bal's middle code, from the offset runs; hold_release places FB at MIDDLE's."""
    target = threshold(folder)
    found = {"sampler_threshold_ps": target * 1e12}
    left = []
    for vctrl in sorted(offsets):
        tag = f"v{round(vctrl * 10):02d}"
        (code, rest), step = residual(folder, vctrl, target)
        left.append(rest)
        found.update({f"bal_code_{tag}": code, f"bal_residual_ps_{tag}": rest * 1e12, f"bal_step_ps_{tag}": -step * 1e12})
    found["bal_residual_ps"] = abs(pump.worst(left)) * 1e12

    time, volts, release = hold_release(folder, offsets[MIDDLE])
    moved = pump.excursion(time, volts, release, RELEASE_SPAN)
    found.update({"hold_release_mv": abs(moved) * 1e3, "hold_release_signed_mv": moved * 1e3})
    return found
