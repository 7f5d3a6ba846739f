"""Tile clock from the ring: ring cycles per clk_out cycle and clk_out's swing."""

import numpy as np

from tileclock import outpath
from tileclock.outpath import MeasurementError

RATIO = 2.0


def ring_edges(time, ring, name="ring"):
    """Rising zero crossings of the ring's differential output."""
    rising, _ = outpath.crossings(time, ring, 0.0, name)
    if rising.size < 2:
        raise MeasurementError(f"{name}: fewer than two cycles")
    return rising


def ring_cycles(edges, start, stop):
    """Ring cycles from START to STOP, counted on EDGES with the phase interpolated between them."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not edges[0] <= start < stop <= edges[-1]:
        raise MeasurementError("ring: its edges do not span the clk_out cycles")
    index = np.arange(edges.size, dtype=float)
    return float(np.interp(stop, edges, index) - np.interp(start, edges, index))


def divide_ratio(time, ring, clock, level, window):
    """Ring cycles per clk_out cycle over the clk_out cycles inside WINDOW.

    A clk_out with fewer than two whole cycles there has stopped, and gives 0."""
    start, stop = window
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    edges = ring_edges(time, ring)
    rising, _ = outpath.crossings(time, clock, level, "clk_out")
    inside = rising[(rising >= max(start, edges[0])) & (rising <= min(stop, edges[-1]))]
    if inside.size < 3:
        return 0.0
    return ring_cycles(edges, inside[0], inside[-1]) / (inside.size - 1)


def least_swing(time, clock, window):
    """Least peak-to-peak of clk_out over its cycles inside WINDOW, in volts.

    Cycles are cut at the mid-level's rising crossings; with fewer than two whole cycles the
    swing of the whole window is taken, which is what a stopped or stuck clock has."""
    time, clock = outpath._checked(time, clock, "clk_out")
    start, stop = window
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"clk_out: window {start:g} to {stop:g} s is outside the record")
    inside = (time >= start) & (time <= stop)
    level = 0.5 * (clock[inside].max() + clock[inside].min())
    rising, _ = outpath.crossings(time, clock, level, "clk_out")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        return float(np.ptp(clock[inside]))
    swings = []
    for first, last in zip(rising[:-1], rising[1:]):
        cycle = (time >= first) & (time <= last)
        swings.append(np.ptp(clock[cycle]))
    return float(min(swings))


def worst_ratio(ratios):
    """The ratio farthest from RATIO."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise MeasurementError("divide ratios: none, or not finite")
    return float(ratios[np.argmax(np.abs(ratios - RATIO))])


def least(values, name="swing"):
    """The smallest of VALUES."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: none, or not finite")
    return float(values.min())
