"""Plots of loop transients."""

from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from tileclock.measure import _edge_times, _series


def lock_transient(path, time, vctrl, cycle_time, phase_ps, title=None):
    """Draw vctrl against time above the phase error of each reference cycle, as a small PNG at PATH.

    cycle_time holds the reference edge times in seconds and phase_ps the error at each, in ps."""
    time, vctrl = _series(time, vctrl, "vctrl")
    cycle_time = _edge_times(cycle_time, "cycle_time", 1)
    phase_ps = np.asarray(phase_ps, dtype=float)
    if phase_ps.shape != cycle_time.shape:
        raise ValueError(f"{phase_ps.size} phase errors given for {cycle_time.size} reference edges")
    if not np.all(np.isfinite(phase_ps)):
        raise ValueError("phase_ps holds a non-finite value")
    path = Path(path)
    if path.suffix.lower() != ".png":
        raise ValueError(f"{path} is not a .png file")

    figure = Figure(figsize=(6, 4), dpi=100, layout="constrained")
    upper, lower = figure.subplots(2, 1, sharex=True)

    upper.plot(time * 1e9, vctrl, linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(alpha=0.3)

    lower.axhline(0, color="grey", linewidth=0.6)
    lower.plot(cycle_time * 1e9, phase_ps, marker="o", markersize=3, linewidth=0.8)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)

    if title:
        upper.set_title(title)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path
