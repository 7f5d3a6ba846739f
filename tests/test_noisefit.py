"""Tests of the ring's impulse sensitivity, the noise spectra and the jitter figures, on signals with known answers."""

import math

import numpy as np
import pytest

from loopmodel import Filter, TuningCurve
from loopmodel import noise as loopnoise
from tileclock import ngspice, noisefit

PERIOD = 320e-12


# edges and kicks

def test_rising_crossings_of_a_sine_land_on_its_zeros():
    time = np.linspace(0, 5 * PERIOD, 251)
    delay = 37e-12
    wave = np.sin(2 * np.pi * (time - delay) / PERIOD)
    found = noisefit.rising_crossings(time, wave)
    assert found == pytest.approx(delay + np.arange(5) * PERIOD, abs=1e-16)
    falling = noisefit.rising_crossings(time, -wave)
    assert falling[0] == pytest.approx(delay + PERIOD / 2, abs=1e-16)


def test_rising_crossings_refuse_garbled_input():
    time = np.linspace(0, 1e-9, 10)
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.rising_crossings(time[::-1], np.sin(time))
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.rising_crossings(time, np.full(10, np.nan))
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.rising_crossings(time, np.ones(9))


def test_kick_phases_visit_every_phase_once():
    assert sorted(noisefit.kick_phases()) == pytest.approx(np.arange(20) / 20)
    phases = noisefit.kick_phases(20, 7)
    assert sorted(phases) == pytest.approx(np.arange(20) / 20)
    assert phases[1] == pytest.approx(0.35)
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.kick_phases(20, 4)


@pytest.mark.parametrize("error", [-0.009, 0.0, 0.0044, 0.009])
def test_kicks_cover_the_cycle_for_a_ring_off_its_curve(error):
    guess = 1 / 3.1e9
    times = noisefit.kick_times(guess * noisefit.KICK_PERIOD_MARGIN)
    phases = np.sort(np.mod(times / (guess * (1 + error)), 1.0))
    gaps = np.diff(np.concatenate((phases, [phases[0] + 1])))
    assert gaps.max() < 0.12


def synthetic_edges(shifts, drift=2e-15):
    """Quiet edges with a drifting period, and kicked edges that carry each kick's shift from the kick on."""
    times = noisefit.kick_times(PERIOD)
    count = int((times[-1] + 4 * PERIOD) / PERIOD)
    quiet = np.cumsum(PERIOD + drift * np.arange(count))
    kicked = quiet.copy()
    for time, shift in zip(times, shifts):
        kicked[quiet > time] += shift
    return kicked, quiet, times


def test_kick_shifts_are_recovered_against_the_quiet_run():
    shifts = 1e-12 * np.sin(2 * np.pi * noisefit.kick_phases()) + 0.2e-12
    kicked, quiet, times = synthetic_edges(shifts)
    phases, found = noisefit.kick_shifts(kicked, quiet, times)
    assert found == pytest.approx(shifts, abs=1e-18)
    # the first kick comes 1 ns in, an eighth of a period after the third edge
    assert phases == pytest.approx(np.mod(noisefit.kick_phases() + 0.125, 1.0), abs=0.02)
    # the runs swapped give every shift with the other sign
    _, swapped = noisefit.kick_shifts(quiet, kicked, times)
    assert swapped == pytest.approx(-shifts, abs=1e-18)


def test_kick_shifts_refuse_runs_that_lost_an_edge():
    kicked, quiet, times = synthetic_edges(np.full(20, 0.1e-12))
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.kick_shifts(np.delete(kicked, 10), quiet, times)


def test_isf_sign_and_scale():
    phases = np.arange(8) / 8
    shifts = np.full(8, -1e-12)
    shifts[3] = 2e-12
    isf = noisefit.isf_from_shifts(phases, shifts, PERIOD, 1e-15)
    step = 2 * np.pi * 1e-12 / (PERIOD * 1e-15)
    assert isf.rad_per_coulomb[0] == pytest.approx(step)
    assert isf.rad_per_coulomb[3] == pytest.approx(-2 * step)


def test_isf_interpolates_periodically_and_gives_its_rms_and_mean():
    phases = np.arange(40) / 40
    isf = noisefit.Isf(phases[::-1], 3.0 + 2.0 * np.sin(2 * np.pi * phases[::-1]), PERIOD)
    assert isf.mean() == pytest.approx(3.0, rel=1e-3)
    assert isf.rms() == pytest.approx(math.sqrt(9 + 2), rel=1e-3)
    assert isf.at(1.25) == pytest.approx(isf.at(0.25))
    assert isf.at(-0.75) == pytest.approx(5.0)
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.Isf(np.array([0.0, 0.5, 0.5, 0.7]), np.ones(4), PERIOD)


def test_node_lags_of_delayed_copies():
    time = np.linspace(0, 6 * PERIOD, 1201)
    lags = {"c1p": 0.0, "c1n": 0.5, "c2p": 1 / 6, "c2n": 2 / 3, "c3p": 1 / 3, "c3n": 5 / 6}
    waves = {node: 1.3 + 0.2 * np.sin(2 * np.pi * (time / PERIOD - lag)) for node, lag in lags.items()}
    found = noisefit.node_lags(time, waves, 2 * PERIOD, PERIOD)
    for node, lag in lags.items():
        assert found[node] == pytest.approx(lag, abs=1e-4)


def test_bias_points_sample_one_period_from_the_edge():
    time = np.linspace(0, 4 * PERIOD, 801)
    waves = {node: time / PERIOD for node in noisefit.NODES}
    phases, volts = noisefit.bias_points(time, waves, PERIOD, PERIOD, count=4)
    assert phases == pytest.approx([0, 0.25, 0.5, 0.75])
    assert volts["c2n"] == pytest.approx([1, 1.25, 1.5, 1.75])
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.bias_points(time, waves, 3.5 * PERIOD, PERIOD)


# spectra

def test_split_white_of_white_and_flicker():
    frequency = np.geomspace(1e3, 1e9, 13)
    density = 2e-22 + 2e-16 / frequency
    white, excess = noisefit.split_white(frequency, density)
    assert white == pytest.approx(2e-22 + 2e-16 / 1e9)
    assert excess[0] == pytest.approx(2e-16 / 1e3, rel=1e-5)
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.split_white(frequency[:5], density[:5])


def test_log_interpolation_keeps_a_power_law():
    frequency = np.array([1e3, 1e5, 1e7])
    onto = np.array([1e4, 3e6])
    assert noisefit.log_interpolate(frequency, 1 / frequency, onto) == pytest.approx(1 / onto)


def test_pump_noise_white_by_duty_and_slow_by_duty_squared():
    frequency = np.geomspace(1e3, 1e9, 13)
    offsets = np.array([1e4, 1e7])
    white = noisefit.pump_current_noise(frequency, np.full(13, 1e-22), 1e-9, offsets)
    assert white == pytest.approx(np.full(2, 1e-23))
    slow = noisefit.pump_current_noise(frequency, 1e-22 + 1e-14 / frequency, 1e-9, offsets)
    assert slow - white == pytest.approx(1e-2 * (1e-14 / offsets - 1e-14 / 1e9), rel=1e-3)
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.pump_current_noise(frequency, np.full(13, 1e-22), 12e-9, offsets)


def test_dtc_lsb_from_the_loop_delays():
    delays = 260e-12 + 3e-12 * np.arange(256)
    assert noisefit.dtc_lsb(delays) == pytest.approx(3e-12, rel=1e-9)
    bent = delays + 40e-12 * (np.arange(256) / 255) ** 2
    assert noisefit.dtc_lsb(bent) == pytest.approx(3e-12 + 40e-12 / 255, rel=1e-9)


def test_dtc_lsb_refuses_falling_short_or_garbled_delays():
    delays = 260e-12 + 3e-12 * np.arange(256)
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.dtc_lsb(delays[::-1])
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.dtc_lsb(delays[:255])
    garbled = delays.copy()
    garbled[7] = np.nan
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.dtc_lsb(garbled)


def test_edge_window_is_charge_over_current():
    edge = noisefit.EdgeNoise(np.geomspace(1e3, 1e9, 13), np.full(13, 1e-22), -400e-6, 100e-15, 0.6)
    assert edge.window == pytest.approx(150e-12)
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.EdgeNoise(np.geomspace(1e3, 1e9, 13), np.full(13, 1e-22), 0.0, 100e-15, 0.6)


def test_spectrum_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        noisefit.read_spectrum(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text("1e3 nan\n1e4 nan\n")
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.read_spectrum(path)
    path.write_text("1e3 2e-11\n1e4 1e-11\n")
    frequency, density = noisefit.read_spectrum(path)
    assert density == pytest.approx([4e-22, 1e-22])


# the estimate

def test_locked_at_places_the_word_on_the_nearest_band():
    curves = {3: TuningCurve([0.5, 0.6, 0.7], [3.0e9, 3.1e9, 3.2e9])}
    locked = noisefit.locked_at(31.0, curves, {3: 3.1e9, 4: 3.0e9}, {3: 20, 4: 21}, {20: 80e-6, 21: 84e-6},
                                Filter(12e3, 26e-12, 1.3e-12))
    assert (locked.band, locked.icode) == (3, 20)
    assert locked.vctrl == pytest.approx(0.6)
    assert locked.kvco == pytest.approx(1e9)
    with pytest.raises(noisefit.NoiseFitError):
        noisefit.locked_at(30.0, curves, {3: 3.1e9, 4: 3.0e9}, {3: 20, 4: 21}, {20: 80e-6, 21: 84e-6},
                           Filter(12e3, 26e-12, 1.3e-12))


def estimate_with(totals):
    offsets = loopnoise.offsets()
    spectra = {source: np.full(offsets.size, 1e-14) for shares in noisefit.SHARES.values() for source in shares}
    words = {word: spectra for word in totals}
    shares = {word: {name: total / 3 for name in noisefit.SHARES} for word, total in totals.items()}
    return noisefit.Estimate(offsets, words, shares, totals, {"ring_period_ps": 322.6}, 100.0)


@pytest.mark.parametrize("totals, worst", [({31.0: 6e-12, 30.8765432: 5e-12}, 31.0),
                                           ({31.0: 5e-12, 30.8765432: 6e-12}, 30.8765432)])
def test_estimate_reports_the_worse_word(totals, worst):
    lines = estimate_with(totals).lines()
    assert "jitter_counted_ps = 6.0000" in lines
    assert not any(line.startswith("jitter_ps") for line in lines)
    assert f"jitter_word = {worst:.7f}" in lines
    assert "jitter_w31p0000_ps = " + f"{totals[31.0] * 1e12:.4f}" in lines
    assert f"jitter_missing_sources = {len(noisefit.MISSING)}" in lines
    assert any(line.startswith("jitter missing source ldo") for line in lines)
    assert not any(line.startswith("jitter_ldo") for line in lines)


def test_estimate_with_every_source_gives_the_row_figure(monkeypatch):
    monkeypatch.setattr(noisefit, "MISSING", {})
    lines = estimate_with({31.0: 6e-12, 30.8765432: 5e-12}).lines()
    assert "jitter_ps = 6.0000" in lines
    assert "jitter_missing_sources = 0" in lines


def test_estimate_table_holds_every_share(tmp_path):
    estimate = estimate_with({31.0: 6e-12, 30.8765432: 5e-12})
    estimate.write_table(tmp_path / "noise_sources.txt")
    rows = (tmp_path / "noise_sources.txt").read_text().splitlines()
    assert rows[1].split() == ["offset_hz", *noisefit.SHARES, "total"]
    values = [float(value) for value in rows[2].split()]
    assert values[1] == pytest.approx(loopnoise.dbc(1e-14), abs=1e-3)
    assert values[-1] == pytest.approx(loopnoise.dbc(1e-14 * sum(len(parts) for parts in noisefit.SHARES.values())),
                                       abs=1e-3)


def test_jitter_only_at_the_slow_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert noisefit.jitter_corner()
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    assert not noisefit.jitter_corner()
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert not noisefit.jitter_corner()
