"""Bit-true model of the fractional path: accumulator, residue scaling, grid inversion and dither."""

import math

import numpy as np

FRAC_BITS = 32
INV_W_SHIFT = 27            # 1/W in units of 2^-27
TIME_SHIFT = 24             # phi and the grid in units of 2^-24 reference periods
GRID_LIMIT = 1 << 22        # grid values are 22-bit
RESIDUE_DROP = 12           # residue bits below the 20 that are scaled
PHI_SHIFT = 23              # (r >> 12) * inv_w >> 23 is phi
SLOPE_DIVIDEND = 1 << 35    # S(j) = 2^35 / (GRID(j+1) - GRID(j))
SLOPE_MAX = (1 << 21) - 1
NARROW = 1 << 14            # segments this narrow or reversed get SLOPE_MAX
SLOPE_SHIFT = 18            # (phi - GRID(j)) S(j) >> 18 is the position in 2^-12 codes
POSITION_BITS = 12          # fraction bits of x
SEGMENT_CODES = 32
DITHER_BITS = 12
LEAD = 4                    # div cycles from a residue to its code
LFSR_SEED = 0x1A2B3C4D
LFSR_TAPS = (30, 27)        # x^31 + x^28 + 1
WORD_RANGE = (16.0, 31.0)


def word(value):
    """(n_int, frac, inv_w) for the word W = n_int + frac / 2^32, with inv_w = round(2^27 / W)."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TypeError(f"word must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or not WORD_RANGE[0] <= value <= WORD_RANGE[1]:
        raise ValueError(f"word {value} is outside {WORD_RANGE[0]} to {WORD_RANGE[1]}")
    n_int = math.floor(value)
    frac = round((value - n_int) * 2**FRAC_BITS)
    if frac == 2**FRAC_BITS:
        n_int, frac = n_int + 1, 0
    whole = (n_int << FRAC_BITS) + frac
    inv_w = ((1 << (INV_W_SHIFT + FRAC_BITS)) + whole // 2) // whole
    return n_int, frac, inv_w


def grid_from_delays(delays, reference_period):
    """Grid words (units of 2^-24 reference periods) of the delays of codes 0, 32, ..., 256 in seconds."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (9,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"a grid needs 9 finite delays, got {delays!r}")
    if not reference_period > 0:
        raise ValueError(f"reference period must be positive, got {reference_period!r}")
    grid = np.rint(delays / reference_period * 2**TIME_SHIFT).astype(np.int64)
    return check_grid(grid)


def check_grid(grid):
    """The grid as 9 int64 words, each within 0 to 2^22 - 1; anything else raises."""
    grid = np.asarray(grid)
    if grid.shape != (9,) or not np.issubdtype(grid.dtype, np.integer):
        raise ValueError(f"a grid is 9 integer words, got {grid!r}")
    if np.any(grid < 0) or np.any(grid >= GRID_LIMIT):
        raise ValueError(f"grid words must lie within 0 to {GRID_LIMIT - 1}, got {grid!r}")
    return grid.astype(np.int64)


def slopes(grid):
    """Inverse slope S(j) of each of the 8 segments, floor(2^35 / (GRID(j+1) - GRID(j)))."""
    width = np.diff(check_grid(grid))
    safe = np.where(width > NARROW, width, 1)
    return np.where(width > NARROW, SLOPE_DIVIDEND // safe, SLOPE_MAX)


def dither_numbers(count, seed=LFSR_SEED):
    """The 12-bit dither number in use at each falling edge: the LFSR's low bits, 12 steps apart."""
    if count < 1 or seed % (1 << 31) == 0:
        raise ValueError("need a positive count and a non-zero seed")
    state = seed % (1 << 31)
    numbers = np.empty(count, dtype=np.int64)
    for edge in range(count):
        numbers[edge] = state & ((1 << DITHER_BITS) - 1)
        for _ in range(DITHER_BITS):
            feedback = ((state >> LFSR_TAPS[0]) ^ (state >> LFSR_TAPS[1])) & 1
            state = ((state << 1) | feedback) & ((1 << 31) - 1)
    return numbers


def delayed(values, cycles):
    """VALUES as they come out of a line of CYCLES registers that reset to zero."""
    return np.concatenate((np.zeros(cycles, dtype=values.dtype), values[:len(values) - cycles]))


def run(n_int, frac, inv_w, grid, cycles, dither=True, seed=LFSR_SEED):
    """Outputs after each of CYCLES falling edges of div, counted from 0 after sync falls.

    After falling edge k, modulus[k] is the length of the period from rising edge k+1 to
    k+2 and code[k] the dtc code of rising edge k+1 (x = position[k] / 2^12). From reset
    the pipeline holds zeros, so the edges from LEAD on follow the ideal train exactly."""
    if not 16 <= n_int <= 31 or not 0 <= frac < 2**FRAC_BITS or not 0 < inv_w < 2**24:
        raise ValueError(f"word out of range: n_int={n_int} frac={frac} inv_w={inv_w}")
    if cycles < 2:
        raise ValueError("need at least 2 cycles")
    grid = check_grid(grid)
    slope = slopes(grid)
    edge = np.arange(cycles, dtype=np.uint64)

    # accumulator: before falling edge k the register holds r(k+4) = k frac
    residue = (edge * np.uint64(frac)) & np.uint64(2**FRAC_BITS - 1)
    carry = (((edge + np.uint64(1)) * np.uint64(frac)) >> np.uint64(FRAC_BITS)) \
        - ((edge * np.uint64(frac)) >> np.uint64(FRAC_BITS))
    modulus = n_int + delayed(carry.astype(np.int64), LEAD - 1)

    # phi = r / W
    phi = (((residue >> np.uint64(RESIDUE_DROP)) * np.uint64(inv_w)) >> np.uint64(PHI_SHIFT)).astype(np.int64)

    # segment: the highest j of 1 to 7 with phi >= GRID(j), else 0
    above = phi[:, None] >= grid[None, 1:8]
    highest = 7 - np.argmax(above[:, ::-1], axis=1)
    segment = np.where(above.any(axis=1), highest, 0)
    beyond = phi >= grid[8]

    # x = 32 j + (phi - GRID(j)) S(j)
    distance = np.maximum(phi - grid[segment], 0)
    fraction = np.minimum((distance * slope[segment]) >> SLOPE_SHIFT,
                          (SEGMENT_CODES << POSITION_BITS) - 1)
    position = delayed((segment * SEGMENT_CODES << POSITION_BITS) + fraction, LEAD - 1)
    beyond = delayed(beyond, LEAD - 1)

    # dither before truncation, or rounding
    added = dither_numbers(cycles, seed) if dither else np.full(cycles, 1 << (POSITION_BITS - 1))
    dithered = position + added
    code = np.where(beyond | (dithered >= 256 << POSITION_BITS), 255, dithered >> POSITION_BITS)

    return {"modulus": modulus, "code": code.astype(np.int64), "position": position,
            "clip": beyond, "phi": delayed(phi, LEAD - 1), "residue": delayed(residue, LEAD - 1)}


def delay(code, grid):
    """Delay of CODE in reference periods on a dtc whose delays are piecewise linear between the grid points."""
    grid = check_grid(grid) / 2.0**TIME_SHIFT
    return np.interp(code, np.arange(9) * SEGMENT_CODES, grid)


def edge_times(n_int, frac, grid, result):
    """Times of the dtc output edges 0, 1, ... in reference periods, rising edge 0 of div at 0."""
    period = 2**FRAC_BITS / ((n_int << FRAC_BITS) + frac)
    lengths = np.concatenate(([n_int], result["modulus"][:-1]))
    div_edges = np.concatenate(([0.0], np.cumsum(lengths) * period))
    codes = np.concatenate(([0], result["code"]))
    return div_edges + delay(codes, grid)
