#!/usr/bin/env python3
"""Divider bench: mmd moduli at 3.1 GHz and the lowest band, modulus 16 and fcnt at the top band, fcnt's clear."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tileclock import divider, ngspice  # noqa: E402
from tileclock.loop import cpu_seconds  # noqa: E402

# modulus at sync first, then one value for each falling edge of div; the steps
# 23 -> 24 and 31 -> 32 -> 31 flip many bits at once
SEQUENCE = [20, 16, 23, 24, 31, 32, 31, 17, 25, 16]
# the same steps at the lowest band, where each cycle costs as much as at 3.1 GHz
LOW_SEQUENCE = [16, 23, 24, 31, 32, 31, 17]
LOCK_FREQUENCY = 3.1e9
# top band of the ring at each corner, with about 5 % margin (5.4 GHz at fast and -40 C)
TOP_FREQUENCY = {"typ": 4.5e9, "slow": 3.8e9, "fast": 5.4e9}
TOP_PERIODS = 8
GATE_CYCLES = 32
AMPLITUDE = 0.06  # the ring followers give about 0.17 V peak to peak a side
# lowest band of the ring at each corner (band 63 at vctrl 0.3 V with the mmd front end and
# div2 as load: 1.22, 1.00 and 1.51 GHz) with about 5 % margin, and the follower swing there
# (0.18, 0.19 and 0.17 V peak to peak a side). A sine of that swing has slower edges than the
# ring's own, which is nearer a square wave this far down.
LOW_FREQUENCY = {"typ": 1.16e9, "slow": 0.95e9, "fast": 1.44e9}
LOW_AMPLITUDE = {"typ": 0.09, "slow": 0.095, "fast": 0.083}
# The time step is held at this share of an input cycle almost throughout, so it sets the cost.
# Ten steps a cycle give the counts of 25, and div's widths, latency and supply within 0.3 %
# (divider bench at typical on the schematic, against 25 steps on commit 8264859).
STEPS = 10
SYNC_FALL = 1.6e-9
# After sync the first div edge takes the first modulus and 8 blanked cycles. A run stops two
# input cycles and 2 ns after the last counted edge is due, which covers the chain latency
# (about 1 ns at typical) and an input edge taken one cycle late.
BLANKED = 8
TAIL_CYCLES = 2
TAIL = 2e-9
NODES = ["v(inp)-v(inn)", "v(div)", "v(div4)", "v(sync)", "v(gate)", "i(vdut)"]
COUNT_NODES = [f"v(q{bit})" for bit in range(10)]


def bits(modulus):
    code = modulus - 32 * (modulus == 32)
    return [code >> bit & 1 for bit in range(5)] + [int(modulus == 32)]


def state_file(moduli):
    """d_state table stepping through the moduli, one state for each falling edge of div."""
    lines = []
    for state, modulus in enumerate(moduli):
        following = min(state + 1, len(moduli) - 1)
        outputs = " ".join(f"{bit}s" for bit in bits(modulus))
        lines += [f"{state} {outputs} 0 -> {following}", f"{state} {outputs} 1 -> {following}"]
    return "\n".join(lines) + "\n"


def counted_stop(frequency, moduli):
    """End of a run whose periods of moduli are counted, after the last counted div edge."""
    return SYNC_FALL + (moduli[0] + BLANKED + sum(moduli) + TAIL_CYCLES) / frequency + TAIL


def netlist_text():
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text().lower()
    return "\n".join(p.read_text().lower() for p in (ROOT / "spice").glob("*.spice"))


def div_load():
    """The dtc input where the dtc exists, else the kit inverter standing in for it."""
    if ".subckt dtc " in netlist_text():
        codes = " ".join(["0"] * 8)
        return f"xdtc vdd 0 div {codes} 0 ibdtc dtcout dtc\nibd vdd ibdtc dc 50u"
    return "xdtc dtcin div vdd 0 sg13g2_inv_2"


def div4_load(counter):
    """fcnt on div4 where the run reads its count. Elsewhere fcnt's input inverter stands in,
    loaded by 5 fF for the 3.8 um of gates that it drives inside fcnt. It is the whole load that
    fcnt puts on div4, and the rest of fcnt's 278 transistors would almost double the devices
    evaluated at every time point."""
    if counter:
        return "xfcnt vddut 0 div4 gate q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 fcnt"
    return "xfcnt_in vddut 0 div4 div4b fcnt_inv\ncfcnt_in div4b 0 5f"


def deck(frequency, stop, gate_start=None, gate_length=None, amplitude=AMPLITUDE, counter=False):
    period = 1 / frequency
    nodes = NODES + (COUNT_NODES if counter else [])
    if gate_start is None:
        gate = "vgt sgate 0 0"
    else:
        gate_end = gate_start + gate_length
        gate = (f"vgt sgate 0 pwl(0 0 {gate_start:.5g} 0 {gate_start + 1e-10:.5g} {{vdd}} "
                f"{gate_end:.5g} {{vdd}} {gate_end + 1e-10:.5g} 0)")
    buffers = "\n".join(f"xb{name} {name} a{name} vdd 0 sg13g2_buf_1"
                        for name in ["p0", "p1", "p2", "p3", "p4", "ext"])
    return f"""
* supplies and bias stand-ins
vdd vdd 0 {{vdd}}
vdut vdd vddut 0
ib vddut ibias dc 50u
vcm vcm 0 0.85

* ring follower outputs through 100 Ohm
vip sp 0 dc 0.65 sin(0.65 {amplitude:g} {frequency:g} 0 0 0)
vin sn 0 dc 0.65 sin(0.65 {amplitude:g} {frequency:g} 0 0 180)
rsp sp inp 100
rsn sn inn 100

* logic outputs through kit buffers
vsy ssync 0 pwl(0 {{vdd}} {SYNC_FALL - 1e-10:.5g} {{vdd}} {SYNC_FALL:.5g} 0)
xbsync sync ssync vdd 0 sg13g2_buf_1
{gate}
xbgate gate sgate vdd 0 sg13g2_buf_1
{buffers}

xmmd vddut 0 inp inn vcm p0 p1 p2 p3 p4 ext sync ibias div div4 mmd
{div4_load(counter)}
{div_load()}

* modulus logic: steps on each falling edge of div, 0.3 ns after it
adiv [div] [ddiv] divin
.model divin adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=10p fall_delay=10p)
anot ddiv ddivb divnot
.model divnot d_inverter(rise_delay=10p fall_delay=10p)
azero dzero dlow
.model dlow d_pulldown(load=0)
aseq [dzero] ddivb dzero [dp0 dp1 dp2 dp3 dp4 dext] modulus
.model modulus d_state(clk_delay=300p reset_delay=100p state_file="moduli.txt" reset_state=0)
aout [dp0 dp1 dp2 dp3 dp4 dext] [ap0 ap1 ap2 ap3 ap4 aext] levels
.model levels dac_bridge(out_low=0 out_high={{vdd}} t_rise=80p t_fall=80p)

* The XSPICE parts make ngspice drop trtol to 1, which costs about 30 % more CPU time for
* the same figures, so it goes back to the default of 7. KLU took five times the CPU time of
* the default sparse solver on the 3.1 GHz run (typical, commit 8264859 at 12 steps a cycle).
.options method=trap
.control
set xtrtol=7
tran {period / STEPS:.4g} {stop:.4g}
wrdata wave.txt {' '.join(nodes)}
.endc
"""


def simulate(folder, name, frequency, moduli, stop, **options):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "moduli.txt").write_text(state_file(moduli))
    ngspice.run(deck(frequency, stop, **options), folder, name, title=f"divider {name}")
    columns = ["input", "div", "div4", "sync", "gate", "idd"]
    if options.get("counter"):
        columns += [f"q{bit}" for bit in range(10)]
    return ngspice.read_wrdata(folder / "wave.txt", columns)


# fcnt's clear: each counter first counts a gate of 7 cycles, which leaves q0 to q2 set, then
# opens a gate of 5 cycles this long before a falling edge of its input. div4 comes from an
# ideal source at the top band's rate through a kit buffer, as from the mmd's own driver.
CLEAR_LEADS = [10e-12, 30e-12, 60e-12, 120e-12]
CLEAR_FIRST = 7
CLEAR_SECOND = 5
CLEAR_OPEN_CYCLE = 11
# a gate edge this close before a falling edge may be taken in on either side of it
SETUP = 0.2e-9
EDGE = 20e-12


def clear_deck(frequency, start):
    """fcnt alone, one counter for each lead, with div4's first rising edge at start."""
    period = 4 / frequency
    lines = ["vdd vdd 0 {vdd}",
             f"vd4 sd4 0 pulse(0 {{vdd}} {start:.5g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.5g} {period:.5g})",
             "xbd4 div4 sd4 vdd 0 sg13g2_buf_4"]
    rising = start + EDGE / 2
    falling = rising + period / 2
    closings = []
    for index, lead in enumerate(CLEAR_LEADS):
        first_open = falling + period + period / 4
        first_close = first_open + CLEAR_FIRST * period
        second_open = falling + CLEAR_OPEN_CYCLE * period - lead
        second_close = rising + (CLEAR_OPEN_CYCLE + CLEAR_SECOND) * period + period / 4
        points = [(0, 0)]
        for opened, closed in [(first_open, first_close), (second_open, second_close)]:
            points += [(opened, 0), (opened + EDGE, "{vdd}"), (closed, "{vdd}"), (closed + EDGE, 0)]
        wave = " ".join(f"{time:.6g} {level}" for time, level in points)
        outputs = " ".join(f"q{bit}_{index}" for bit in range(10))
        lines += [f"vg{index} sg{index} 0 pwl({wave})",
                  f"xbg{index} g{index} sg{index} vdd 0 sg13g2_buf_1",
                  f"xfcnt{index} vdd 0 div4 g{index} {outputs} fcnt"]
        closings.append(second_close)
    stop = max(closings) + 2 * period
    nodes = ["v(div4)"] + [f"v(g{index})" for index in range(len(CLEAR_LEADS))]
    nodes += [f"v(q{bit}_{index})" for index in range(len(CLEAR_LEADS)) for bit in range(10)]
    return "\n".join(lines) + f"""

* 40 steps a div4 cycle: at 28 the gate's lead at the counter pins reads 2 ps longer (typical,
* commit 102222b), because the crossing is interpolated across fewer points of its edge.
.options method=trap
.control
tran {period / 40:.4g} {stop:.4g}
wrdata clear.txt {' '.join(nodes)}
.endc
"""


def clear_case(folder, frequency, vdd):
    """Counters whose count after a gate that opens just before a falling edge of div4 is
    wrong, and the least and greatest lead of the gate at the counter's pins."""
    folder = Path(folder) / "clear"
    ngspice.run(clear_deck(frequency, 0.5e-9), folder, "clear", title="divider fcnt clear")
    count = len(CLEAR_LEADS)
    columns = ["div4"] + [f"gate{index}" for index in range(count)]
    columns += [f"q{bit}_{index}" for index in range(count) for bit in range(10)]
    wave = ngspice.read_wrdata(folder / "clear.txt", columns)
    time = wave["time"]
    falling = divider.crossings(time, wave["div4"], 0.5 * vdd, rising=False)
    windows, levels, leads = [], [], []
    for index in range(count):
        opened = divider.crossings(time, wave[f"gate{index}"], 0.5 * vdd)
        closed = divider.crossings(time, wave[f"gate{index}"], 0.5 * vdd, rising=False)
        if len(opened) != 2 or len(closed) != 2:
            raise ngspice.SimulationError(f"gate {index} did not open and close twice")
        windows.append((opened[1], closed[1]))
        levels.append([wave[f"q{bit}_{index}"][-1] for bit in range(10)])
        leads.append(falling[falling > opened[1]][0] - opened[1])
    return divider.gate_misses(levels, falling, windows, vdd, SETUP), min(leads), max(leads)


def periods(wave, frequency, moduli, half):
    """Count errors, shortest div pulse and the first rise after sync for one run."""
    time = wave["time"]
    inputs = divider.crossings(time, wave["input"], 0.0)
    rise = divider.crossings(time, wave["div"], half)
    fall = divider.crossings(time, wave["div"], half, rising=False)
    counts = divider.cycles_between(inputs, rise)[:len(moduli)] if len(rise) >= 2 else []
    errors = divider.count_errors(counts, moduli)
    high = divider.pulse_widths(rise, fall).min() if len(rise) and len(fall) else None
    sync = divider.crossings(time, wave["sync"], half, rising=False)
    first = rise[0] - sync[0] - moduli[0] / frequency if len(rise) and len(sync) else None
    return errors, high, first, rise



def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "divider"))
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    half = 0.5 * vdd
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    laps = {}
    mark = cpu_seconds()

    def lap(name):
        nonlocal mark
        now = cpu_seconds()
        laps[name] = now - mark
        mark = now

    # every modulus step at the top of the lock range and at the lowest band
    counted = SEQUENCE[:-1]
    wave = simulate(folder, "lock", LOCK_FREQUENCY, SEQUENCE, counted_stop(LOCK_FREQUENCY, counted))
    errors, high, first, rise = periods(wave, LOCK_FREQUENCY, counted, half)
    lap("lock")
    if high is not None:
        print(f"div_high_min_ns = {high * 1e9:.4f}")
    if first is not None:
        print(f"sync_latency_ns = {first * 1e9:.4f}")
    if len(rise) >= 2:
        steady = (wave["time"] >= rise[0]) & (wave["time"] < rise[-1])
        print(f"supply_ma = {np.mean(wave['idd'][steady]) * 1e3:.4f}")

    low = LOW_FREQUENCY[corner]
    counted = LOW_SEQUENCE[:-1]
    wave = simulate(folder, "low", low, LOW_SEQUENCE, counted_stop(low, counted),
                    amplitude=LOW_AMPLITUDE[corner])
    errors_low, high, _, _ = periods(wave, low, counted, half)
    lap("low")
    if high is not None:
        print(f"div_high_min_low_ns = {high * 1e9:.4f}")
    print(f"count_errors_lock = {errors}")
    print(f"count_errors_low = {errors_low}")
    print(f"count_errors = {errors + errors_low}")

    # band search: modulus 16 at the top band, fcnt gated for 32 cycles of div4 from the
    # fourth div4 cycle after sync, inside the counted periods
    top = TOP_FREQUENCY[corner]
    moduli = [16] * (TOP_PERIODS + 1)
    gate_start = SYNC_FALL + 16 / top
    gate_length = GATE_CYCLES * 4 / top
    stop = max(counted_stop(top, moduli[:TOP_PERIODS]), gate_start + gate_length + 2e-9)
    wave = simulate(folder, "top", top, moduli, stop, gate_start=gate_start, gate_length=gate_length,
                    counter=True)
    errors, high, _, _ = periods(wave, top, moduli[:TOP_PERIODS], half)
    lap("top")
    print(f"count_errors_top = {errors}")
    if high is not None:
        print(f"div_high_min_top_ns = {high * 1e9:.4f}")

    time = wave["time"]
    opened = divider.crossings(time, wave["gate"], half)
    closed = divider.crossings(time, wave["gate"], half, rising=False)
    div4 = divider.crossings(time, wave["div4"], half)
    if len(opened) != 1 or len(closed) != 1:
        raise ngspice.SimulationError("gate did not open and close once")
    true_count = int(np.sum((div4 > opened[0]) & (div4 <= closed[0])))
    if true_count < GATE_CYCLES - 1:
        # no fcnt figures: with div4 stopped the count and the truth would both read 0
        print(f"div4 rose {true_count} times during the gate; fcnt not measured", file=sys.stderr)
    else:
        count = divider.read_count([wave[f"q{bit}"][-1] for bit in range(10)], vdd)
        print(f"fcnt_count = {count}")
        print(f"fcnt_error = {count - true_count}")

    # fcnt's clear with the gate opening just before a falling edge of div4
    misses, least, greatest = clear_case(folder, top, vdd)
    lap("clear")
    print(f"fcnt_clear_misses = {misses}")
    print(f"fcnt_clear_lead_min_ps = {least * 1e12:.1f}")
    print(f"fcnt_clear_lead_max_ps = {greatest * 1e12:.1f}")

    for name, seconds in laps.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, divider.EdgeError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
