"""The loop model around tileclock_ctrl in Icarus: a short case with a known answer, and runs that must fail."""

import numpy as np
import pytest

from loopmodel import Dtc, Filter, LoopParameters, Pump, Ring, TuningCurve
from tileclock import rtlloop

BANDS = {band: 1 / (1 / 4.3e9 + band * (1 / 1.2e9 - 1 / 4.3e9) / 63) for band in range(64)}


def parameters(bands=BANDS, bow=0.0):
    """Every band straight at 13 MHz/V a unit of word, and a dtc of 3.1 ps a code with a bow of BOW."""
    volts = np.array([0.5, 0.6, 0.7])
    curves = {band: TuningCurve(volts, hertz + 13e6 * hertz * 10e-9 * (volts - 0.6)) for band, hertz in bands.items()}
    codes = np.arange(256)
    delays = 270e-12 + codes * 3.1e-12 + bow * np.sin(np.pi * codes / 255)
    return LoopParameters(ring=Ring(curves), pump=Pump({code: 6.25e-6 * (code + 1) for code in range(64)}),
                          filter=Filter(12e3, 26e-12, 1.3e-12), dtc=Dtc(codes, delays))


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    # bal searches for 5 x 256 edges after the relock, so the record starts after it
    steps = [rtlloop.Step(27.0), rtlloop.Step(24.01, record=1000, settle=1500),
             rtlloop.Step(24.01, settle=100, dtc_scale=1.05, write=False)]
    cases = [rtlloop.Case("ideal", parameters(), BANDS, steps)]
    return rtlloop.run(cases, tmp_path_factory.mktemp("rtlloop"))


def test_relock_counts_the_search_and_the_acquisition(records):
    steps = {record["word"]: record for record in records if "relock_us" in record}
    # stop 8, search 180 and sync 2 REF cycles come before the loop runs again
    for word in (27.0, 24.01):
        assert 1.9 < steps[word]["relock_us"] < 3.5
        nearest = min(BANDS, key=lambda band: abs(BANDS[band] - word * 100e6))
        assert steps[word]["band"] == nearest
        assert steps[word]["slips"] == 0


def test_a_dtc_on_its_grid_leaves_no_spur(records):
    spur = [record for record in records if "spur_dbc" in record]
    assert len(spur) == 1
    assert spur[0]["spur_dbc"] < -50
    # bal holds FB on the sampler's threshold, 1 ps late at OFS 8
    assert abs(spur[0]["fb_mean_ps"] - 1) < 1


def test_a_step_without_a_write_keeps_the_word_and_lock(records):
    held = [record for record in records if record.get("written") is False]
    assert len(held) == 1
    assert held[0]["word"] == 24.01 and held[0]["lock"] == 1
    assert "relock_us" not in held[0] and "error" not in held[0]


def test_costs_are_counted(records):
    costs = [record for record in records if record.get("note") == "costs"]
    assert len(costs) == 1 and costs[0]["edges"] > 6000 and costs[0]["searches"] >= 14
    assert 0 < costs[0]["model_s"] < costs[0]["cpu_s"]


def test_a_band_without_a_curve_fails_the_run(tmp_path):
    training = min(BANDS, key=lambda band: abs(BANDS[band] - 1.637e9))
    bands = {band: hertz for band, hertz in BANDS.items() if band != training}
    cases = [rtlloop.Case("hole", parameters(bands), BANDS, [])]
    with pytest.raises(rtlloop.RtlLoopError):
        rtlloop.run(cases, tmp_path)
