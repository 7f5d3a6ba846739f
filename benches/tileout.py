#!/usr/bin/env python3
"""tileout: the tile clock as the top level makes it, ring into div2 and outbuf, from rest."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tileclock import loop, ngspice, osc, outpath, tileout  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/tileout"))
CORNER = os.environ.get("SIGNOFF_CORNER", "typ")

# Bands whose ring runs nearest 1.6 and 3.1 GHz at vctrl 0.6 V in this deck, picked from runs
# of neighbouring bands at each corner and crossing. A run whose ring lands outside GUARD of
# its target fails, so a stale band cannot pass for the end of the range.
TARGETS = {"low": 1.6e9, "high": 3.1e9}
GUARD = 0.08
BANDS = {
    ("typ", 27): {"low": 43, "high": 10},
    ("slow", 125): {"low": 33, "high": 3},
    ("slow", -40): {"low": 33, "high": 4},
    ("fast", -40): {"low": 57, "high": 17},
    ("fast", 125): {"low": 57, "high": 17},
}

# The crossings of the corners' ends: slow and cold, fast and hot at the low supply
CROSSINGS = {"slow": (-40, 1.14), "fast": (125, 1.14)}

# Long enough for the ring to start and div2 to settle into its state; the figures are taken
# from SETTLED on.
STOP = 24e-9
SETTLED = 10e-9
STEPS_PER_CYCLE = 50

# Operating point: gmin stepped by 100 under KLU, as the whole deck finds it, and where that
# fails (slow at 125 C) by 10 under the sparse solver, as the osc bench steps it when hot.
OPERATING_POINT = ("gminfactor=100 klu", "gminfactor=10")

DECK = """
vdd vdd 0 {{vdd}}
* vreg: about 4 ohm and 20 pF
vvreg vregs 0 1.65
xrvreg vregs vreg 0 rppd w=10e-6 l=0.5e-6 b=0 m=4
xcvreg vreg 0 cap_cmim w=58e-6 l=58e-6 m=4

xbias vdd 0 ib_ring ib_mmd ib_div2 ib_dtc ib_cp ib_ldo vref vmid vcm bias
vctrl vctrl 0 0.6

* band bits and en from the logic, one kit buffer each
{bands}
ven ens 0 {{vdd}}
xbuf_en en ens vdd 0 sg13g2_buf_1

xring vreg 0 vctrl band0 band1 band2 band3 band4 band5 ib_ring outp outn out2p out2n ring

* The mmd's front end is the ring's whole load on that side; its cells sit behind the
* amplifier and move the ring by under 0.05 %.
xmmdbias vdd 0 ib_mmd vrefm mmd_bias
xmmdfront vdd 0 outp outn vcm ib_mmd ck0p ck0n mmd_front

xdiv2 vdd 0 out2p out2n vcm ib_div2 div2p div2n div2
xoutbuf vdd 0 div2p div2n en clk_out outbuf
cload clk_out 0 200f

* wire
cw_outp outp 0 15f
* wire
cw_outn outn 0 15f
* wire
cw_out2p out2p 0 15f
* wire
cw_out2n out2n 0 15f
* wire
cw_div2p div2p 0 10f
* wire
cw_div2n div2n 0 10f

* start from rest: 20 fC into stage 1 at 0.1 ns
ikick 0 xring.c1p pulse(0 200u 0.1n 10p 10p 80p 1)
.nodeset v(xring.c2p)=1.45 v(xring.c2n)=1.45 v(xring.c3p)=1.45 v(xring.c3n)=1.45
+ v(xring.e1)=0.6 v(xring.e2)=0.6 v(xring.e3)=0.6 v(outp)=0.63 v(outn)=0.63 v(out2p)=0.63 v(out2n)=0.63

.control
option method=trap noopiter abstol=1e-10 vntol=1e-5 {options}
save v(out2p) v(out2n) v(div2p) v(div2n) v(clk_out)
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {name}.txt v(out2p)-v(out2n) v(div2p)-v(div2n) v(clk_out)
.endc
"""
COLUMNS = ("ring", "div2", "clk_out")


def header_at(temp, vdd):
    """The corner's header with its temperature and supply moved to a crossing."""
    try:
        text = osc.header_at(temp)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None
    text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}", text, flags=re.M | re.I)
    if count != 1:
        raise ngspice.SimulationError(f"the header sets vdd {count} times, not once")
    return text


def band_sources(band):
    lines = []
    for bit in range(6):
        lines.append(f"vband{bit} bands{bit} 0 {{{(band >> bit) & 1}*vdd}}")
        lines.append(f"xbuf_band{bit} band{bit} bands{bit} vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def simulate(name, band, target):
    step = 1 / (STEPS_PER_CYCLE * target)
    for attempt, options in enumerate(OPERATING_POINT):
        body = DECK.format(bands=band_sources(band), step=step, stop=STOP, name=name, options=options)
        try:
            ngspice.run(body, FOLDER, name, title=f"tileout {name}: band {band}, ring into div2 and outbuf")
            break
        except ngspice.SimulationError as error:
            if "op failed" not in str(error) or attempt == len(OPERATING_POINT) - 1:
                raise
    return outpath.without_repeated_end(ngspice.read_wrdata(FOLDER / f"{name}.txt", COLUMNS))


def case_figures(wave, target, vdd):
    window = (SETTLED, STOP)
    edges = tileout.ring_edges(wave["time"], wave["ring"])
    late = edges[edges >= SETTLED]
    if late.size < 4:
        raise tileout.MeasurementError("ring: fewer than four cycles after it settled")
    ring_hz = (late.size - 1) / (late[-1] - late[0])
    if abs(ring_hz / target - 1) > GUARD:
        raise tileout.MeasurementError(f"ring at {ring_hz / 1e9:.4g} GHz, not within {GUARD:.0%} of "
                                       f"{target / 1e9:g} GHz: the band table is stale")
    ratio = tileout.divide_ratio(wave["time"], wave["ring"], wave["clk_out"], vdd / 2, window)
    swing = tileout.least_swing(wave["time"], wave["clk_out"], window)
    div2_swing = tileout.least_swing(wave["time"], wave["div2"], window)
    return ring_hz, ratio, 100 * swing / vdd, div2_swing


def run_case(label, temp, vdd):
    """Runs both ends of the range at TEMP and VDD and prints their figures; returns (ratio, swing)."""
    bands = BANDS.get((CORNER, temp))
    if bands is None:
        raise ngspice.SimulationError(f"no band table for {CORNER} at {temp:g} C")
    path = FOLDER / f"header_{label or 'corner'}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header_at(temp, vdd))
    saved = os.environ.get("SIGNOFF_HEADER")
    os.environ["SIGNOFF_HEADER"] = str(path)
    ratios, swings = [], []
    try:
        for end, target in TARGETS.items():
            wave = simulate(f"tileout_{end}{label}", bands[end], target)
            ring_hz, ratio, swing, div2_swing = case_figures(wave, target, vdd)
            print(f"band_{end}{label} = {bands[end]}")
            print(f"ring_{end}{label}_ghz = {ring_hz / 1e9:.5g}")
            print(f"divide_ratio_{end}{label} = {ratio:.5g}")
            print(f"swing_{end}{label}_pct = {swing:.4g}")
            print(f"div2_swing_{end}{label}_v = {div2_swing:.4g}")
            ratios.append(ratio)
            swings.append(swing)
    finally:
        if saved is None:
            os.environ.pop("SIGNOFF_HEADER", None)
        else:
            os.environ["SIGNOFF_HEADER"] = saved
    return tileout.worst_ratio(ratios), tileout.least(swings)


def main():
    temp = float(os.environ.get("SIGNOFF_TEMP", 27))
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    ratio, swing = run_case("", temp, vdd)
    print(f"divide_ratio = {ratio:.5g}")
    print(f"swing_pct = {swing:.4g}")
    if CORNER in CROSSINGS:
        ratio, swing = run_case("_crossing", *CROSSINGS[CORNER])
        print(f"divide_ratio_crossing = {ratio:.5g}")
        print(f"swing_crossing_pct = {swing:.4g}")
    print(f"cpu_s = {loop.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, tileout.MeasurementError) as error:
        print(f"tileout: {error}", file=sys.stderr)
        sys.exit(1)
