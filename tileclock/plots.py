"""Plots of loop transients, tuning curves and phase noise."""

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


# tuning curves

def read_bands(path):
    """(vctrl, frequencies in Hz) of the osc bench's table at PATH, one row a band."""
    from tileclock import osc

    return np.array([osc.WINDOW[0], osc.MIDDLE, osc.WINDOW[1]]), osc.read_bands(path)


def tuning_curves(path, tables, title=None):
    """Draw every band's frequency against vctrl, one panel for each (label, (vctrl, table)) in TABLES."""
    path = Path(path)
    if path.suffix.lower() != ".png":
        raise ValueError(f"{path} is not a .png file")
    if not tables:
        raise ValueError("no tuning table to draw")

    figure = Figure(figsize=(3.2 * len(tables), 4), dpi=80, layout="constrained")
    axes = np.atleast_1d(figure.subplots(1, len(tables), sharey=True))
    for axis, (label, (vctrl, table)) in zip(axes, tables.items()):
        colors = plt_colors(len(table))
        for band, row in enumerate(table):
            axis.plot(vctrl, row / 1e9, color=colors[band], linewidth=0.7, marker=".", markersize=2)
        axis.axhspan(1.6, 3.1, color="grey", alpha=0.12, linewidth=0)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (GHz), band 0 on top")

    if title:
        figure.suptitle(title, fontsize=9)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path


# phase noise by source

def read_noise_table(path):
    """(offsets in Hz, {share: L(f) in dBc/Hz}) from the model bench's noise_sources.txt."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} does not exist")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 3 or rows[0][0] != "offset_hz" or len(rows[0]) < 2:
        raise ValueError(f"{path}: not a noise table with a header and two or more rows")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if data.shape[1] != len(rows[0]) or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: rows must be complete, finite and in rising offset")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(rows[0][1:])}


def phase_noise(path, offsets, shares, title=None, floor=-200.0):
    """Draw L(f) of each share and of the total against offset, as a small PNG at PATH."""
    path = Path(path)
    if path.suffix.lower() != ".png":
        raise ValueError(f"{path} is not a .png file")
    if not shares:
        raise ValueError("no phase noise to draw")

    figure = Figure(figsize=(6, 4), dpi=90, layout="constrained")
    axis = figure.subplots()
    colors = plt_colors(len(shares))
    for color, (name, level) in zip(colors, shares.items()):
        if np.max(level) < floor:
            continue
        total = name == "total"
        # the total is dashed, so the share under it still shows
        axis.semilogx(offsets, level, color="black" if total else color, linewidth=1.2 if total else 1.0,
                      linestyle="--" if total else "-", label=name)
    axis.set_ylim(bottom=floor)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at CLK_OUT (dBc/Hz), estimate")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    if title:
        axis.set_title(title, fontsize=8)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path


def plt_colors(count):
    from matplotlib import colormaps

    return colormaps["viridis"](np.linspace(0, 1, count))


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Draw the osc bench's tuning curves, or the model bench's phase noise.")
    parser.add_argument("output")
    parser.add_argument("tables", nargs="*", help="LABEL=osc_bands.txt")
    parser.add_argument("--phase-noise", metavar="TABLE", help="the model bench's noise_sources.txt")
    parser.add_argument("--title")
    # the Makefile gives the title between the output and the tables
    args = parser.parse_intermixed_args(argv)

    if args.phase_noise:
        if args.tables:
            parser.error("--phase-noise takes no osc tables")
        phase_noise(args.output, *read_noise_table(args.phase_noise), title=args.title)
        return
    if not args.tables:
        parser.error("no osc table given")
    tables = {}
    for item in args.tables:
        label, separator, name = item.partition("=")
        if not separator:
            parser.error(f"{item}: expected LABEL=FILE")
        tables[label] = read_bands(name)
    tuning_curves(args.output, tables, title=args.title)


if __name__ == "__main__":
    main()
