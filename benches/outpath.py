#!/usr/bin/env python3
"""Tile output path: div2 from a ring-like source, outbuf into 200 fF, en stopped and started."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tileclock import ngspice, outpath  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/outpath"))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
LOAD = 200e-15
# the top band is about 5.4 GHz at the fast corner and 4.3 GHz at typical, and lower
# at the slow corner, where the typical top band serves with margin
TOP = {"slow": 4.3e9}.get(os.environ.get("SIGNOFF_CORNER", "typ"), 5.4e9)
CASES = (("", 3.1e9), ("_top", TOP), ("_low", 1.6e9))

# en edges at the outbuf pin, as a count of ck cycles after the pre-pass and a phase
# of ck: on the sampling edge of the retiming flip-flop, in the middle of a clk_out
# high phase, and just ahead of the sampling edge. EN_DELAY is the source-to-pin delay
# at typical, through the source ramp and the kit buffer.
EN_EDGES = ((2, "rise", 0.00), (14, "fall", 0.70), (19, "rise", 0.97))
EN_DELAY = 113e-12
PREPASS_CYCLES = 8
PREPASS_MIN = 6e-9
RUN_CYCLES = 28

DECK = """
vd vdd 0 {{vdd}}
vl vddl 0 {{vdd}}
vcm vcm 0 0.85
ib vddl ibias 50u

* ring-like differential source, 0.3 V peak to peak per side at 0.65 V, 100 ohm
vp sp 0 sin(0.65 0.15 {fin} 0 0 0)
vn sn 0 sin(0.65 0.15 {fin} 0 0 180)
rp sp inp 100
rn sn inn 100

xdiv vdd 0 inp inn vcm ibias outp outn div2
xout vdd 0 outp outn en clk_out outbuf
cload clk_out 0 {load}

* en from the logic through its kit buffer
ven ensrc 0 pwl({pwl})
ren ensrc ena 100
xen en ena vddl 0 sg13g2_buf_1

.control
set num_threads=1
option method=trap
tran {step} {stop:.4e} 0 {step}
wrdata {name}.txt v(xout.ck) v(clk_out) v(en) i(vd)
.endc
"""
COLUMNS = ("ck", "clk_out", "en", "idd")
UNITS = ("ghz", "pct", "ma", "v", "ns", "cycles")


def kit_cells(names):
    """Subcircuits of the kit's standard cells that the netlist does not already hold."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return ""
    held = Path(netlist).read_text().lower()
    library = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    text = []
    for name in names:
        if f".subckt {name} " in held:
            continue
        start = library.find(f".subckt {name} ")
        if start < 0:
            raise ngspice.SimulationError(f"{name} is not in the kit's standard cells")
        text.append(library[start:library.find(".ends", start) + len(".ends")])
    return "\n".join(text) + "\n"


def simulate(name, fin, stop, edges):
    points = ["0 0"]
    level = 0.0
    for time, rising in edges:
        points.append(f"{time:.4e} {level:g}")
        level = VDD if rising else 0.0
        points.append(f"{time + 100e-12:.4e} {level:g}")
    body = DECK.format(fin=f"{fin:.6e}", load=f"{LOAD:.3e}", pwl=" ".join(points),
                       step=f"{1 / (64 * fin):.3e}", stop=stop, name=name)
    title = f"outpath {name}: div2 and outbuf at {fin / 1e9:g} GHz"
    ngspice.run(kit_cells(["sg13g2_buf_1"]) + body, FOLDER, name, title=title)
    return outpath.without_repeated_end(ngspice.read_wrdata(FOLDER / f"{name}.txt", COLUMNS))


def en_edges(wave, period):
    """Source times of the en edges, placed at EN_EDGES from the last ck edge of the pre-pass."""
    rising, _ = outpath.crossings(wave["time"], wave["ck"], VDD / 2, "ck")
    if rising.size < 4:
        raise outpath.MeasurementError("ck: the divided clock did not start in the pre-pass")
    last = rising[-1]
    edges = []
    for cycles, direction, phase in EN_EDGES:
        edges.append((last + (cycles + phase) * period - EN_DELAY, direction == "rise"))
    return edges


def figures(wave, fin):
    period = 2 / fin
    time, clock = wave["time"], wave["clk_out"]
    half = VDD / 2
    found = {}

    cycles = outpath.running_cycles(time, clock, half, period, "clk_out")
    duties = 100.0 * cycles[:, 2] / cycles[:, 1]
    found["clk_out_freq_ghz"] = 1e-9 / cycles[:, 1].mean()
    found["duty_pct"] = outpath.worst_duty(duties)
    found["duty_mean_pct"] = duties.mean()
    found["runt_pulses"] = outpath.runt_count(time, clock, half, period, "clk_out")
    found["clk_out_cycles"] = len(cycles)

    # vdd of div2 and outbuf over whole cycles of the longest running stretch; the 50 uA
    # reference current comes from the bias cell and is counted there
    starts = cycles[:, 0]
    breaks = [0] + [i + 1 for i in range(len(starts) - 1) if starts[i + 1] - starts[i] > 1.5 * period]
    bounds = breaks + [len(starts)]
    first, last = max(zip(bounds[:-1], bounds[1:]), key=lambda pair: pair[1] - pair[0])
    if last - first < 6:
        raise outpath.MeasurementError(f"clk_out: longest running stretch has {last - first} cycles")
    window = (starts[first + 1], starts[last - 1])
    found["idd_ma"] = -1e3 * outpath.average(time, wave["idd"], *window, "i(vd)")

    # where the en edges fell at the outbuf pin, in percent of the ck cycle
    ck_rising, _ = outpath.crossings(time, wave["ck"], half, "ck")
    en_rising, en_falling = outpath.crossings(time, wave["en"], half, "en")
    if len(en_rising) != 2 or len(en_falling) != 1:
        raise outpath.MeasurementError("en: expected two rising edges and one falling edge")
    found["en_rise1_phase_pct"] = outpath.edge_phase(en_rising[0], ck_rising, "en rise 1")
    found["en_fall_phase_pct"] = outpath.edge_phase(en_falling[0], ck_rising, "en fall")
    found["en_rise2_phase_pct"] = outpath.edge_phase(en_rising[1], ck_rising, "en rise 2")

    # clk_out edges after en falls, and stopped level
    out_rising, _ = outpath.crossings(time, clock, half, "clk_out")
    stop_window = (en_falling[0] < out_rising) & (out_rising < en_rising[1])
    found["stop_latency_cycles"] = int(stop_window.sum())
    quiet = (time > en_falling[0] + 4 * period) & (time < en_rising[1])
    found["stopped_max_v"] = float(clock[quiet].max())
    started = out_rising[out_rising > en_rising[0]]
    if started.size == 0:
        raise outpath.MeasurementError("clk_out: no rising edge after en rose")
    found["start_latency_ns"] = 1e9 * (started[0] - en_rising[0])
    return found


def labelled(key, suffix):
    """Figure name with the case suffix placed ahead of its unit (duty_pct, duty_top_pct)."""
    stem, _, unit = key.rpartition("_")
    if unit in UNITS:
        return f"{stem}{suffix}_{unit}"
    return f"{key}{suffix}"


def main():
    for suffix, fin in CASES:
        name = f"outpath{suffix or '_tile'}"
        settle = max(PREPASS_CYCLES * 2 / fin, PREPASS_MIN)
        prepass = simulate(f"{name}_pre", fin, settle, [])
        edges = en_edges(prepass, 2 / fin)
        wave = simulate(name, fin, settle + RUN_CYCLES * 2 / fin, edges)
        print(f"fin{suffix}_ghz = {fin / 1e9:g}")
        for key, value in figures(wave, fin).items():
            print(f"{labelled(key, suffix)} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, outpath.MeasurementError) as error:
        print(f"outpath: {error}", file=sys.stderr)
        sys.exit(1)
