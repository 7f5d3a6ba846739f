"""Known answers and bad inputs of the fractional path model."""

import math

import numpy as np
import pytest

from tileclock import fracpath

REFERENCE = 10e-9


def uniform_grid(step=3e-12):
    return fracpath.grid_from_delays(np.arange(9) * 32 * step, REFERENCE)


def test_word_known_answers():
    assert fracpath.word(24.37) == (24, 1589137900, 5507498)
    assert fracpath.word(16.0) == (16, 0, 1 << 23)
    assert fracpath.word(31.0) == (31, 0, round(2**27 / 31))
    assert fracpath.word(16.25) == (16, 1 << 30, round(2**27 / 16.25))


@pytest.mark.parametrize("bad", [15.99, 31.01, math.nan, math.inf, -24.37])
def test_word_out_of_range(bad):
    with pytest.raises(ValueError):
        fracpath.word(bad)


@pytest.mark.parametrize("bad", ["24.37", None, True, [24.37]])
def test_word_not_a_number(bad):
    with pytest.raises(TypeError):
        fracpath.word(bad)


def test_grid_and_slopes_of_a_uniform_dtc():
    grid = uniform_grid()
    # 96 ps is 0.0096 reference periods, 161061 in 2^-24
    assert grid[1] == 161061 and grid[8] == 1288490
    assert np.all(fracpath.slopes(grid)[[0, 1]] == [2**35 // 161061, 2**35 // 161062])


def test_narrow_or_reversed_segments_get_the_largest_slope():
    grid = uniform_grid()
    grid[3] = grid[2] + 100
    grid[6] = grid[5] - 10
    slope = fracpath.slopes(grid)
    assert slope[2] == fracpath.SLOPE_MAX and slope[5] == fracpath.SLOPE_MAX
    assert slope[0] == 2**35 // 161061


@pytest.mark.parametrize("bad", [np.arange(8) * 1000, np.arange(9) * 1000.5, -np.arange(9),
                                 np.arange(9) * (1 << 20)])
def test_garbled_grid_raises(bad):
    with pytest.raises(ValueError):
        fracpath.check_grid(bad)


def test_garbled_delays_raise():
    with pytest.raises(ValueError):
        fracpath.grid_from_delays([0.0, 1e-10, math.nan] + [2e-10] * 6, REFERENCE)
    with pytest.raises(ValueError):
        fracpath.grid_from_delays(np.arange(9) * 1e-10, -REFERENCE)


def test_quarter_word_known_sequence():
    """W = 16.25: residues 0, 1/4, 1/2, 3/4 of a period, 153.8 ps per quarter, 3 ps a code."""
    n_int, frac, inv_w = fracpath.word(16.25)
    result = fracpath.run(n_int, frac, inv_w, uniform_grid(), 15, dither=False)
    assert list(result["code"]) == [0, 0, 0] + [0, 51, 103, 154] * 3
    assert list(result["modulus"]) == [16, 16, 16] + [16, 16, 16, 17] * 3


@pytest.mark.parametrize("word", [24.37, 16.37, 30.8765432, 24.005])
def test_edges_line_up_with_the_reference(word):
    """Rounded codes put every edge from 4 on within half a code of the reference train."""
    n_int, frac, inv_w = fracpath.word(word)
    grid = uniform_grid()
    result = fracpath.run(n_int, frac, inv_w, grid, 5000, dither=False)
    error = (fracpath.edge_times(n_int, frac, grid, result) - np.arange(5001)) * REFERENCE
    spread = error[4:] - error[4:].mean()
    assert np.abs(spread).max() < 1.6e-12
    # edges 0 to 3 run on N_INT with code 0, so edge n is late by (4 - n) frac / 2^32 periods
    period = REFERENCE / (n_int + frac / 2**32)
    for edge in range(4):
        late = (4 - edge) * frac / 2**32 * period
        assert error[edge] - error[4:].mean() == pytest.approx(late, abs=2e-12)


def test_mean_modulus_is_the_word():
    n_int, frac, inv_w = fracpath.word(30.8765432)
    moduli = fracpath.run(n_int, frac, inv_w, uniform_grid(), 20003)["modulus"][3:]
    assert moduli.mean() == pytest.approx(30.8765432, abs=1 / 20000)


def test_dither_averages_to_the_position():
    """Each of the four residues of W = 16.25 comes back 5000 times; its mean code is x."""
    n_int, frac, inv_w = fracpath.word(16.25)
    result = fracpath.run(n_int, frac, inv_w, uniform_grid(), 20003)
    for phase in range(1, 4):
        codes = result["code"][3 + phase::4]
        position = result["position"][3 + phase] / 4096
        fraction = position % 1
        sigma = math.sqrt(fraction * (1 - fraction) / len(codes))
        assert set(codes) == {math.floor(position), math.floor(position) + 1}
        assert abs(codes.mean() - position) < 4 * sigma


def test_dither_numbers():
    numbers = fracpath.dither_numbers(20000)
    assert numbers[0] == fracpath.LFSR_SEED & 0xFFF
    assert numbers.min() >= 0 and numbers.max() < 4096
    assert abs(numbers.mean() - 2047.5) < 4 * 1182 / math.sqrt(20000)
    centred = numbers - numbers.mean()
    assert abs(np.mean(centred[1:] * centred[:-1])) / np.var(numbers) < 0.03
    with pytest.raises(ValueError):
        fracpath.dither_numbers(10, seed=0)


def test_beyond_the_grid_clips_to_255():
    n_int, frac, inv_w = fracpath.word(16.37)
    result = fracpath.run(n_int, frac, inv_w, uniform_grid(step=2.2e-12), 2000)
    limit = uniform_grid(step=2.2e-12)[8]
    assert np.array_equal(result["clip"], result["phi"] >= limit)
    assert result["clip"].any() and np.all(result["code"][result["clip"]] == 255)
    assert result["code"][~result["clip"]].max() <= 255


@pytest.mark.parametrize("bad", [dict(n_int=15), dict(frac=-1), dict(inv_w=0), dict(cycles=1)])
def test_run_rejects_bad_arguments(bad):
    arguments = dict(n_int=24, frac=1 << 31, inv_w=5507498, grid=uniform_grid(), cycles=100)
    arguments.update(bad)
    with pytest.raises(ValueError):
        fracpath.run(**arguments)
