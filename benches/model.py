#!/usr/bin/env python3
"""model: ring, pump and filter at this corner, then the loop gain over every band and word."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclock import loop, loopbench, modelfit, noisefit, osc, rtlloop

folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/model"))
folder.mkdir(parents=True, exist_ok=True)

laps = {"last": loop.cpu_seconds()}


def lap(part):
    now = loop.cpu_seconds()
    print(f"cpu_{part}_s = {now - laps['last']:.1f}")
    laps["last"] = now


# band choice: the bank's ends in quick runs place the bands around the words, which then run
# at mid-window after settling, until the bands that the words use lie inside those placed
ends = modelfit.settled_frequencies([(0, osc.MIDDLE), (osc.BANDS - 1, osc.MIDDLE)], folder / "ring", "ring_ends",
                                    quick=True)
lap("ring_ends")
placed = modelfit.bands_to_place(ends[(0, osc.MIDDLE)], ends[(osc.BANDS - 1, osc.MIDDLE)])
frequencies = modelfit.settled_frequencies([(band, osc.MIDDLE) for band in placed], folder / "ring", "ring_middle")
for attempt in range(osc.BANDS):
    middles = {band: frequencies[(band, osc.MIDDLE)] for band in placed}
    used = modelfit.used_targets(middles)
    more = modelfit.bands_beyond(used, placed)
    if not more:
        break
    frequencies.update(modelfit.settled_frequencies([(band, osc.MIDDLE) for band in more], folder / "ring",
                                                    f"ring_middle_more{attempt}"))
    placed = sorted(placed + more)
lap("ring_middle")

# tuning curves of the used bands, after settling
points = [(band, vctrl) for band in sorted(used) for vctrl in modelfit.CURVE_POINTS if vctrl != osc.MIDDLE]
frequencies.update(modelfit.settled_frequencies(points, folder / "ring", "ring_curves"))
extra = []
for band, (low, high) in used.items():
    if low < frequencies[(band, modelfit.CURVE_POINTS[0])]:
        extra.append((band, modelfit.EXTRA_POINTS[0]))
    if high > frequencies[(band, modelfit.CURVE_POINTS[-1])]:
        extra.append((band, modelfit.EXTRA_POINTS[1]))
if extra:
    frequencies.update(modelfit.settled_frequencies(extra, folder / "ring", "ring_extra"))
curves = modelfit.curves_from({point: hertz for point, hertz in frequencies.items() if point[0] in used})
lap("ring_curves")

# cptable ROM
table = modelfit.read_cptable()
codes = sorted(set(table.values()))

# pump and filter, at every code the ROM can give
pump = modelfit.measure_pump([codes[0], codes[-1]], folder / "pump", step=modelfit.TRUNCATION_STEP)
icp = modelfit.pump_line(pump, codes)
lap("pump")
lpf, lpf_misfit = modelfit.measure_filter(folder / "lpf")
# the whole vctrl node at both ends of each used band's window; the loop's time model and the
# relock and spur cases take one filter, the node's mean
windows = {band: tuple(float(vctrl) for vctrl in curves[band].vctrls_for(np.array([low, high])))
           for band, (low, high) in used.items()}
node, misfit = modelfit.NodeFilter.measure(windows, table, folder / "node")
filt = node.mean()
lap("filter")

# loop gain
swept = modelfit.sweep(curves, middles, table, icp, node)
least_pm, least_bw, most_bw = modelfit.worst(swept)
ratios = modelfit.gain_ratio_used(curves, used)
loop_gains = [point.icp * point.kvco / point.word for point in swept]
lap("sweep")

print(f"pm_deg = {least_pm.pm_deg:.4f}")
print(f"pm_band = {least_pm.band}")
print(f"pm_word = {least_pm.word:.4f}")
print(f"bw_min_mhz = {least_bw.bw_hz / 1e6:.4f}")
print(f"bw_min_band = {least_bw.band}")
print(f"bw_min_word = {least_bw.word:.4f}")
print(f"bw_min_vctrl = {least_bw.vctrl:.4f}")
print(f"bw_max_mhz = {most_bw.bw_hz / 1e6:.4f}")
print(f"bw_max_band = {most_bw.band}")
print(f"bw_max_word = {most_bw.word:.4f}")
print(f"bw_max_vctrl = {most_bw.vctrl:.4f}")
print(f"loop_gain_ratio = {max(loop_gains) / min(loop_gains):.4f}")
print(f"kvco_ratio_used_max = {max(ratios.values()):.4f}")
print(f"kvco_ratio_used_band = {max(ratios, key=ratios.get)}")
print(f"bands_used = {len(used)}")
print(f"words_swept = {len(swept)}")
for band in sorted(table):
    print(f"icode_{band:02d} = {table[band]}")
for code in sorted(pump):
    print(f"icp_ua_{code} = {pump[code][0] * 1e6:.4f}")
    print(f"cp_balance_ps_{code} = {pump[code][1] * 1e12:.4f}")
print(f"lpf_r_kohm = {lpf.r / 1e3:.4f}")
print(f"lpf_c1_pf = {lpf.c1 * 1e12:.4f}")
print(f"lpf_c2_pf = {lpf.c2 * 1e12:.4f}")
print(f"lpf_misfit_pct = {lpf_misfit * 100:.4f}")
print(f"r_kohm = {filt.r / 1e3:.4f}")
print(f"c1_pf = {filt.c1 * 1e12:.4f}")
print(f"c2_pf = {filt.c2 * 1e12:.4f}")
print(f"c2_pf_least = {node.extremes()[0].c2 * 1e12:.4f}")
print(f"c2_pf_most = {node.extremes()[1].c2 * 1e12:.4f}")
print(f"node_misfit_pct = {misfit * 100:.4f}")
print(f"pm_c2_pf = {node.at(least_pm.band, least_pm.vctrl).c2 * 1e12:.4f}")

with open(folder / "model_bands.txt", "w") as out:
    out.write("band  icode  f_lowest_GHz  f_highest_GHz  vctrl_low  vctrl_high  kvco_ratio\n")
    for band, (low, high) in sorted(used.items()):
        curve = curves[band]
        out.write(f"{band:4d}  {table[band]:5d}  {low / 1e9:12.5f}  {high / 1e9:13.5f}  "
                  f"{curve.vctrl_for(low):9.4f}  {curve.vctrl_for(high):10.4f}  {ratios[band]:10.4f}\n")
with open(folder / "model_sweep.txt", "w") as out:
    out.write("word  band  vctrl  kvco_MHz_V  icode  icp_uA  c2_pF  pm_deg  bw_MHz\n")
    for point in sorted(swept, key=lambda point: point.word):
        out.write(f"{point.word:.5f}  {point.band:2d}  {point.vctrl:.4f}  {point.kvco / 1e6:9.2f}  {point.icode:2d}  "
                  f"{point.icp * 1e6:7.3f}  {node.at(point.band, point.vctrl).c2 * 1e12:6.4f}  {point.pm_deg:7.3f}  "
                  f"{point.bw_hz / 1e6:7.4f}\n")

# relock and spur: the loop model around the logic. A loop that does not lock through its
# training gives no relock, lock time, spur or jitter line, so those rows fail as not measured,
# while the loop-gain rows above still stand (a pump that has lost most of its current at the
# slow corner must still show in bandwidth_low).
try:
    dtc_delays, _ = loopbench.report(curves, {**{band: hertz for (band, _), hertz in ends.items()}, **middles}, icp,
                                     pump, filt, folder)
except rtlloop.RtlLoopError as error:
    print(f"loop model: no relock, lock time, spur or jitter figure, since {error}")
    dtc_delays = None
lap("loop")

# jitter estimate, at the corner that the specification states it at
if noisefit.jitter_corner() and dtc_delays is not None:
    estimate = noisefit.estimate(curves, middles, table, icp, node, dtc_delays, folder / "noise")
    estimate.write_table(folder / "noise_sources.txt")
    print("\n".join(estimate.lines()))
    lap("jitter")

print(f"cpu_s = {loop.cpu_seconds():.1f}")
