"""Composing every dtc code from its bits, and the gain's temperature coefficient."""

import numpy as np
import pytest

from tileclock import dtcbits, dtcmeas


def bank(codes, weights, bend=0.0):
    bits = (np.asarray(codes)[:, None] >> np.arange(8)[None, :]) & 1
    x = bits @ weights
    return 260e-12 + x + bend * x**2 / np.sum(weights)


WEIGHTS = 3.1e-12 * 2.0 ** np.arange(8) * (1 + 0.01 * np.array([1, -2, 0.5, 1, -1, 0.3, -0.4, 0.2]))


@pytest.mark.parametrize("bend", [0.0, 0.004, -0.004])
def test_compose_recovers_a_bent_binary_bank(bend):
    codes = dtcbits.CODES
    every, misfit = dtcbits.compose(codes, bank(codes, WEIGHTS, bend))
    assert misfit < 1e-15
    assert np.max(np.abs(every - bank(np.arange(256), WEIGHTS, bend))) < 1e-15
    # the bank's step at the middle code comes out too, not only the straight line
    assert every[128] - every[127] == pytest.approx(WEIGHTS[7] - np.sum(WEIGHTS[:7]), abs=0.02e-12 + abs(bend) * 1e-12)


def test_compose_refuses_what_the_bits_do_not_explain():
    codes = dtcbits.CODES
    delays = bank(codes, WEIGHTS)
    delays[codes.index(96)] += 2e-12
    with pytest.raises(dtcbits.ComposeError):
        dtcbits.compose(codes, delays)


def test_compose_refuses_missing_or_garbled_codes():
    codes = [code for code in dtcbits.CODES if code != 16]
    with pytest.raises(dtcbits.ComposeError):
        dtcbits.compose(codes, bank(codes, WEIGHTS))
    delays = bank(dtcbits.CODES, WEIGHTS)
    delays[3] = np.nan
    with pytest.raises(dtcbits.ComposeError):
        dtcbits.compose(dtcbits.CODES, delays)
    with pytest.raises(dtcbits.ComposeError):
        dtcbits.compose(dtcbits.CODES, bank(dtcbits.CODES, WEIGHTS)[:-1])


def test_gain_per_kelvin_in_both_directions():
    assert dtcbits.gain_per_kelvin(800e-12, 788e-12, 27, 125) == pytest.approx(-0.015 / 98)
    assert dtcbits.gain_per_kelvin(788e-12, 800e-12, 125, 27) == pytest.approx((800 / 788 - 1) / -98)
    with pytest.raises(dtcbits.ComposeError):
        dtcbits.gain_per_kelvin(800e-12, 788e-12, 27, 27)
    with pytest.raises(dtcbits.ComposeError):
        dtcbits.gain_per_kelvin(-800e-12, 788e-12, 27, 125)


def test_deck_sets_the_temperature_only_when_asked():
    assert "option temp=125" in dtcbits.deck([0, 255], 125.0)
    assert "option temp" not in dtcbits.deck([0, 255])
    assert "xbias" in dtcbits.deck([0, 255]) and "xsmp" in dtcbits.deck([0, 255])


def test_deck_loads_out_with_the_pfd_clock_input_alone():
    lines = dtcbits.deck([0, 255]).split("\n")
    assert not any(line.startswith("xpfd ") for line in lines)
    assert all(line in lines for line in dtcmeas.CLOCK_INPUT)
    assert "\n".join(lines).count("xfbn clkneg out") == 1
    assert "xsmp" in "\n".join(lines)


def test_sweep_deck_keeps_the_real_pfd():
    lines = dtcmeas.deck([0, 255], 0, real=True).split("\n")
    assert "xpfd vdd 0 0 out up upb dn dnb pfd" in lines
    assert not any(line in lines for line in dtcmeas.CLOCK_INPUT[1:])
