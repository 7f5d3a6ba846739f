"""Every code's delay of the dtc as it sits in the loop, composed from its bits, and the temperature
coefficient of its gain."""

import os

import numpy as np
from scipy.optimize import least_squares

from tileclock import dtcmeas, ngspice

BITS = 8
FULL = 2**BITS - 1
COLD, HOT = -40.0, 125.0
FIT_LIMIT = 0.5e-12

# A sweep of all 256 codes with the pfd and sampler on out and the bias cell costs about ten CPU
# minutes, so the loop takes each bit alone and beside all the others, and the grid codes, and
# composes the rest. Every code switches in units in proportion to its value (code6 one segment of
# 16 units and code7 two), so the delay is a smooth function of the switched capacitance, whose bend
# the grid codes fix.
CODES = sorted({0, FULL} | {1 << bit for bit in range(BITS)} | {FULL - (1 << bit) for bit in range(BITS)}
               | set(range(32, 256, 32)))


class ComposeError(ValueError):
    """Delays that do not compose from the bits within FIT_LIMIT, or missing ones."""


def _bits(codes):
    return (np.asarray(codes)[:, None] >> np.arange(BITS)[None, :]) & 1


def compose(codes, delays, limit=FIT_LIMIT):
    """(delay of every code 0 to 255, worst misfit) from the delays of CODES.

    delay(c) = d0 + x + a2 x^2 / s + a3 x^3 / s^2, with x the sum of the weights of c's bits and s
    the sum of every weight: the weights carry the bank, a2 and a3 the ramp's bend."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise ComposeError("need one finite delay for each code")
    needed = {0, FULL} | {1 << bit for bit in range(BITS)}
    if not needed <= set(codes.tolist()) or len(codes) < BITS + 4:
        raise ComposeError("need codes 0 and 255, each bit alone, and two more codes or more")
    bits = _bits(codes)
    single = np.array([delays[list(codes).index(1 << bit)] for bit in range(BITS)]) - delays[list(codes).index(0)]
    if np.any(single <= 0):
        raise ComposeError("a bit alone does not add delay")

    def model(values, which):
        d0, a2, a3 = values[:3]
        weights = values[3:]
        x = which @ weights
        scale = np.sum(weights)
        return d0 + x + a2 * x**2 / scale + a3 * x**3 / scale**2

    start = np.concatenate(([delays[list(codes).index(0)], 0.0, 0.0], single))
    fit = least_squares(lambda values: (model(values, bits) - delays) * 1e12, start, xtol=1e-14, ftol=1e-14)
    misfit = float(np.max(np.abs(model(fit.x, bits) - delays)))
    if misfit > limit:
        raise ComposeError(f"the delays leave {misfit * 1e12:.2f} ps unexplained by the bits")
    every = model(fit.x, _bits(np.arange(2**BITS)))
    if np.any(np.diff(every) <= 0):
        raise ComposeError("the composed delays do not rise with the code")
    return every, misfit


def deck(codes, temperature=None):
    """dtcmeas's deck with the loop's loads, the bias cell and DIV high for the loop's time, at TEMPERATURE."""
    # The pfd's ref pin is held low here, so its DN flip-flop stays set after the first edge and
    # only that flip-flop's clock input loads out. The kit flip-flop's clock input stands in for
    # the whole pfd. That moved no code by more than 0.09 ps and the gain's coefficient by
    # 0.8 ppm/K, and halved the CPU time (schematic, typical, decks of commit da652a0).
    body = dtcmeas.deck(codes, 0, "dtc_bits.txt" if temperature is None else f"dtc_bits_{temperature:g}.txt",
                        real=True, bias_cell=True, high=dtcmeas.LOOP_HIGH, pfd=False)
    if temperature is not None:
        if "\n.control\n" not in body:
            raise ComposeError("the dtc deck has no control section")
        body = body.replace("\n.control\n", f"\n.control\noption temp={temperature:g}\n", 1)
    return body


def measure(folder, codes, temperature=None):
    """Delays (s) of CODES at trim 0 as the dtc sits in the loop, at the corner's temperature or TEMPERATURE."""
    name = "dtc_bits" if temperature is None else f"dtc_bits_{temperature:g}"
    full = [codes[0]] * dtcmeas.WARMUP + list(codes)
    ngspice.run(deck(codes, temperature), folder, name, title=f"dtc codes in the loop's conditions, {name}")
    table = ngspice.read_wrdata(folder / f"{name}.txt", ["in", "out", "vdd"])
    level = float(np.median(table["vdd"])) / 2
    kept = table["time"] >= dtcmeas.rising_edge(dtcmeas.WARMUP) - dtcmeas.SETUP
    found = dtcmeas.delays(table["time"][kept], table["in"][kept], table["out"][kept], level, len(full) - dtcmeas.WARMUP)
    return found


def gain_per_kelvin(gain_here, gain_there, here, there):
    """Relative change of the dtc's gain a kelvin, from its gain at two temperatures."""
    if not (gain_here > 0 and gain_there > 0) or here == there:
        raise ComposeError("the gain's temperature coefficient needs two positive gains at two temperatures")
    return (gain_there / gain_here - 1) / (there - here)


def at_corner(folder):
    """(delay of every code, worst misfit, the gain's relative change a kelvin, corner temperature)."""
    from pathlib import Path
    folder = Path(folder)
    here = float(os.environ.get("SIGNOFF_TEMP", 27))
    delays = measure(folder, CODES)
    every, misfit = compose(CODES, delays)
    there = HOT if abs(HOT - here) >= abs(COLD - here) else COLD
    ends = measure(folder, [0, FULL], there)
    tc = gain_per_kelvin(every[-1] - every[0], ends[-1] - ends[0], here, there)
    return every, misfit, tc, here
