import numpy as np
import pytest

from tileclock.measure import (DEAD_BAND_S, count_error, delays_after, edges, freq_error_ppm,
                               freq_error_ppm_from_edges, line_against_code, phase_error_ps, phase_errors_ps,
                               phase_spread_ps, pump_times, sign_error)

PS = 1e-12
REF_PERIOD = 10e-9
TARGET_HZ = 24.37 / REF_PERIOD


def pulses(starts, stops, t_end, slew=20 * PS, high=1.2):
    """Piecewise-linear pulses that cross high / 2 at exactly each start and stop."""
    time, volts = [0.0], [0.0]
    for start, stop in zip(starts, stops):
        time += [start - slew / 2, start + slew / 2, stop - slew / 2, stop + slew / 2]
        volts += [0.0, high, high, 0.0]
    time.append(t_end)
    volts.append(0.0)
    return np.array(time), np.array(volts)


def counter_edges(moduli, frequency, t0=1e-9):
    """Divider rising edges of a counter that ran MODULI oscillator cycles at FREQUENCY."""
    return t0 + np.concatenate(([0], np.cumsum(moduli))) / frequency


def modulus_sequence(count):
    """24 and 25 in the pattern of a 24.37 word, from a first-order accumulator."""
    phase = np.cumsum(np.full(count, 0.37))
    return 24 + np.diff(np.floor(np.concatenate(([0], phase)))).astype(int)


def pfd(ref_rise, fb_rise, reset=80 * PS):
    """Tri-state PFD outputs: up from ref, dn from fb, both reset after the later edge."""
    resets = np.maximum(ref_rise, fb_rise) + reset
    t_end = ref_rise[-1] + REF_PERIOD
    time_up, up = pulses(ref_rise, resets, t_end)
    time_dn, dn = pulses(fb_rise, resets, t_end)
    time = np.union1d(time_up, time_dn)
    return time, np.interp(time, time_up, up), np.interp(time, time_dn, dn)


# ---- edges ----

def test_edges_of_sine_at_midpoint():
    frequency, phase = 1.3e9, 0.4
    time = np.arange(0, 20e-9, 7.3 * PS)
    volts = 0.6 + 0.6 * np.sin(2 * np.pi * frequency * time + phase)

    rises = edges(time, volts, 0.6)
    falls = edges(time, volts, 0.6, rising=False)

    k = np.arange(rises.size) + 1
    assert rises.size == 26
    assert rises == pytest.approx((k - phase / (2 * np.pi)) / frequency, abs=0.1 * PS)
    k = np.arange(falls.size)
    assert falls.size == 26
    assert falls == pytest.approx((k + 0.5 - phase / (2 * np.pi)) / frequency, abs=0.1 * PS)


def test_edges_of_sine_off_midpoint():
    frequency = 1.3e9
    time = np.arange(0, 5e-9, 7.3 * PS)
    volts = 0.6 + 0.6 * np.sin(2 * np.pi * frequency * time)

    rises = edges(time, volts, 0.9)
    falls = edges(time, volts, 0.9, rising=False)

    k = np.arange(rises.size)
    assert rises == pytest.approx((k + 1 / 12) / frequency, abs=0.5 * PS)
    assert falls == pytest.approx((k + 5 / 12) / frequency, abs=0.5 * PS)


def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 0.0, 1.0, 1.0, 0.0])

    assert edges(time, volts, 0.25).tolist() == [1.25]
    assert edges(time, volts, 0.25, rising=False).tolist() == [3.75]


def test_edges_with_a_sample_on_the_level():
    time = np.arange(5.0)

    assert edges(time, [0.0, 0.6, 1.2, 0.6, 0.0], 0.6).tolist() == [1.0]
    assert edges(time, [0.0, 0.6, 1.2, 0.6, 0.0], 0.6, rising=False).tolist() == [3.0]
    assert edges(time, [0.0, 0.6, 0.0, 0.6, 0.0], 0.6).size == 0


def test_edges_accepts_a_repeated_time_point():
    assert edges([0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 1.0, 1.0], 0.5).tolist() == [1.0]


def test_edges_of_a_flat_trace_is_empty():
    assert edges([0.0, 1.0, 2.0], [0.0, 0.1, 0.0], 0.6).size == 0


@pytest.mark.parametrize("time, volts, level", [
    ([], [], 0.5),
    ([0.0], [1.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]], 0.5),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], 0.5),
    ([1.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "vdd/2"),
])
def test_edges_rejects_garbled_input(time, volts, level):
    with pytest.raises(ValueError):
        edges(time, volts, level)


# ---- frequency error ----

@pytest.mark.parametrize("ppm", [50.0, -80.0])
def test_freq_error_from_counter(ppm):
    moduli = modulus_sequence(30)
    div_rise = counter_edges(moduli, TARGET_HZ * (1 + ppm * 1e-6))

    assert freq_error_ppm(div_rise, moduli, TARGET_HZ) == pytest.approx(ppm, abs=1e-6)


def test_freq_error_takes_only_the_last_cycles():
    moduli = modulus_sequence(30)
    early = counter_edges(moduli[:10], TARGET_HZ * (1 + 5000e-6))
    late = early[-1] + counter_edges(moduli[10:], TARGET_HZ * (1 + 50e-6), t0=0)[1:]
    div_rise = np.concatenate((early, late))
    whole = (moduli.sum() / (div_rise[-1] - div_rise[0]) / TARGET_HZ - 1) * 1e6

    assert freq_error_ppm(div_rise, moduli, TARGET_HZ, cycles=20) == pytest.approx(50.0, abs=1e-6)
    assert freq_error_ppm(div_rise, moduli, TARGET_HZ, cycles=30) == pytest.approx(whole, abs=1e-6)
    assert whole > 1000


def test_freq_error_pairs_each_modulus_with_its_period():
    moduli = np.array([24] * 10 + [25] * 10 + [26] * 10)
    div_rise = counter_edges(moduli, TARGET_HZ)

    assert freq_error_ppm(div_rise, moduli, TARGET_HZ, cycles=15) == pytest.approx(0.0, abs=1e-6)
    assert freq_error_ppm(div_rise, moduli[::-1], TARGET_HZ, cycles=15) < -1000


@pytest.mark.parametrize("change", ["short_moduli", "long_moduli", "few_edges", "fractional_moduli",
                                    "zero_modulus", "zero_target", "zero_cycles", "float_cycles",
                                    "backwards", "nan_edge", "empty"])
def test_freq_error_rejects_garbled_input(change):
    moduli = modulus_sequence(30)
    div_rise = counter_edges(moduli, TARGET_HZ)
    target, cycles = TARGET_HZ, 20
    if change == "short_moduli":
        moduli = moduli[1:]
    elif change == "long_moduli":
        moduli = np.append(moduli, 24)
    elif change == "few_edges":
        div_rise, moduli = div_rise[:20], moduli[:19]
    elif change == "fractional_moduli":
        moduli = np.full(30, 24.37)
    elif change == "zero_modulus":
        moduli[-1] = 0
    elif change == "zero_target":
        target = 0.0
    elif change == "zero_cycles":
        cycles = 0
    elif change == "float_cycles":
        cycles = 20.0
    elif change == "backwards":
        div_rise[-3], div_rise[-2] = div_rise[-2], div_rise[-3]
    elif change == "nan_edge":
        div_rise[-1] = np.nan
    elif change == "empty":
        div_rise, moduli = [], []
    with pytest.raises(ValueError):
        freq_error_ppm(div_rise, moduli, target, cycles)


def test_freq_error_from_edges_in_a_window():
    fast = np.arange(100) / (TARGET_HZ * (1 + 1000e-6))
    slow = fast[-1] + np.arange(1, 201) / (TARGET_HZ * (1 - 30e-6))
    osc_rise = np.concatenate((fast, slow))

    assert freq_error_ppm_from_edges(osc_rise, slow[0], slow[-1], TARGET_HZ) == pytest.approx(-30.0, abs=1e-6)
    assert freq_error_ppm_from_edges(osc_rise, fast[0], fast[-1], TARGET_HZ) == pytest.approx(1000.0, abs=1e-6)

    # edges exactly on the window's ends are inside it
    span = 1 / (TARGET_HZ * (1 + 1000e-6)) + 200 / (TARGET_HZ * (1 - 30e-6))
    mixed = (201 / span / TARGET_HZ - 1) * 1e6
    assert freq_error_ppm_from_edges(osc_rise, fast[-2], slow[-1], TARGET_HZ) == pytest.approx(mixed, abs=1e-6)
    assert mixed > -26


def test_freq_error_from_edges_counts_edges_inside_only():
    osc_rise = np.arange(50) / TARGET_HZ
    t_start = osc_rise[10] - 0.4 / TARGET_HZ
    t_stop = osc_rise[40] + 0.4 / TARGET_HZ

    assert freq_error_ppm_from_edges(osc_rise, t_start, t_stop, TARGET_HZ) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("window", [(0.5, 1.5), (3.0, 2.0), (2.0, 2.0), (np.nan, 9.0), (60.0, 70.0)])
def test_freq_error_from_edges_rejects_a_bad_window(window):
    osc_rise = np.arange(50) / TARGET_HZ
    t_start, t_stop = (value / TARGET_HZ for value in window)

    with pytest.raises(ValueError):
        freq_error_ppm_from_edges(osc_rise, t_start, t_stop, TARGET_HZ)


def test_freq_error_from_edges_rejects_garbled_edges():
    with pytest.raises(ValueError):
        freq_error_ppm_from_edges([], 0.0, 1e-9, TARGET_HZ)
    with pytest.raises(ValueError):
        freq_error_ppm_from_edges([0.0, 2e-10, 1e-10, 3e-10], 0.0, 1e-9, TARGET_HZ)
    with pytest.raises(ValueError):
        freq_error_ppm_from_edges(np.arange(10) / TARGET_HZ, 0.0, 1e-9, -TARGET_HZ)


# ---- phase error ----

@pytest.mark.parametrize("step, after", [(-50, 62.0), (50, -38.0)])
def test_phase_of_pulse_trains_with_skew_and_step(step, after):
    ref_rise = REF_PERIOD * np.arange(1, 31)
    fb_rise = ref_rise + 12 * PS
    ref_rise[20:] += step * PS
    t_end = 32 * REF_PERIOD
    time, ref = pulses(ref_rise, ref_rise + 5e-9, t_end)
    time_fb, fb = pulses(fb_rise, fb_rise + 2e-9, t_end)

    errors = phase_errors_ps(edges(time, ref, 0.6), edges(time_fb, fb, 0.6))

    assert errors == pytest.approx([12.0] * 10 + [after] * 10, abs=1e-6)
    assert phase_error_ps(edges(time, ref, 0.6), edges(time_fb, fb, 0.6)) == pytest.approx(abs(after), abs=1e-6)


@pytest.mark.parametrize("skews, worst", [
    ([40, 10, -5, 20], 40.0),
    ([10, -5, 20, 40], 40.0),
    ([-40, 10, 5, 20], 40.0),
    ([10, 5, 20, -40], 40.0),
    ([3, 3, 3, 3], 3.0),
])
def test_phase_error_is_the_worst_in_either_order(skews, worst):
    ref_rise = REF_PERIOD * np.arange(1, 5)
    fb_rise = ref_rise + np.array(skews) * PS

    assert phase_errors_ps(ref_rise, fb_rise, last=4) == pytest.approx(skews, abs=1e-6)
    assert phase_error_ps(ref_rise, fb_rise, last=4) == pytest.approx(worst, abs=1e-6)


def test_phase_error_takes_only_the_last_edges():
    ref_rise = REF_PERIOD * np.arange(1, 26)
    fb_rise = ref_rise + 7 * PS
    fb_rise[4] += 2e-9

    assert phase_error_ps(ref_rise, fb_rise, last=20) == pytest.approx(7.0, abs=1e-6)
    assert phase_error_ps(ref_rise, fb_rise, last=21) == pytest.approx(2007.0, abs=1e-6)


def test_phase_error_picks_the_nearest_fb_edge():
    ref_rise = REF_PERIOD * np.arange(1, 11)
    fb_rise = np.sort(np.concatenate((ref_rise - 9 * PS, ref_rise + 0.45 * REF_PERIOD)))

    assert phase_errors_ps(ref_rise, fb_rise, last=10) == pytest.approx([-9.0] * 10, abs=1e-6)


@pytest.mark.parametrize("change", ["missing_fb", "far_fb", "empty_fb", "few_ref", "one_ref", "backwards_fb",
                                    "nan_ref", "zero_last"])
def test_phase_error_rejects_garbled_input(change):
    ref_rise = REF_PERIOD * np.arange(1, 26)
    fb_rise = ref_rise + 5 * PS
    last = 20
    if change == "missing_fb":
        fb_rise = np.delete(fb_rise, 15)
    elif change == "far_fb":
        fb_rise[-1] += 0.5 * REF_PERIOD
    elif change == "empty_fb":
        fb_rise = []
    elif change == "few_ref":
        ref_rise = ref_rise[:19]
    elif change == "one_ref":
        ref_rise, last = ref_rise[:1], 1
    elif change == "backwards_fb":
        fb_rise[3], fb_rise[4] = fb_rise[4], fb_rise[3]
    elif change == "nan_ref":
        ref_rise[-2] = np.nan
    elif change == "zero_last":
        last = 0
    with pytest.raises(ValueError):
        phase_errors_ps(ref_rise, fb_rise, last)
    with pytest.raises(ValueError):
        phase_error_ps(ref_rise, fb_rise, last)


# ---- divider count ----

def counter(moduli, delay=35 * PS):
    """Oscillator edges and the divider edges that follow the edge ending each period by DELAY."""
    osc_rise = np.arange(np.sum(moduli) + 30) / TARGET_HZ
    div_rise = osc_rise[np.concatenate(([0], np.cumsum(moduli)))] + delay
    return osc_rise, div_rise


def test_count_error_of_a_correct_counter():
    moduli = modulus_sequence(10)
    osc_rise, div_rise = counter(moduli)

    assert count_error(osc_rise, div_rise, moduli) == 0


def test_count_error_finds_one_wrong_period():
    chosen = modulus_sequence(10)
    made = chosen.copy()
    made[6] += 1
    osc_rise, div_rise = counter(made)

    assert count_error(osc_rise, div_rise, chosen) == 1
    assert count_error(osc_rise, div_rise, made) == 0


def test_count_error_finds_a_swapped_pair():
    chosen = np.array([24, 25, 24, 24, 25])
    osc_rise, div_rise = counter(chosen)

    assert count_error(osc_rise, div_rise, [25, 24, 24, 24, 25]) == 2


def test_count_error_gives_a_coincident_edge_to_the_period_it_begins():
    osc_rise = np.arange(12) * 1e-9
    div_rise = np.array([0.0, 4.0, 8.5]) * 1e-9

    # [0, 4) holds 0, 1, 2, 3 and [4, 8.5) holds 4 to 8; (0, 4] and (4, 8.5] would give 4 and 4
    assert count_error(osc_rise, div_rise, [4, 5]) == 0
    assert count_error(osc_rise, div_rise, [4, 4]) == 1


@pytest.mark.parametrize("change", ["short_moduli", "long_moduli", "one_div", "late_osc", "early_stop",
                                    "empty_osc", "nan_div", "backwards_osc", "fractional_moduli"])
def test_count_error_rejects_garbled_input(change):
    moduli = modulus_sequence(10)
    osc_rise, div_rise = counter(moduli)
    if change == "short_moduli":
        moduli = moduli[:-1]
    elif change == "long_moduli":
        moduli = np.append(moduli, 24)
    elif change == "one_div":
        div_rise, moduli = div_rise[:1], []
    elif change == "late_osc":
        osc_rise = osc_rise[osc_rise > div_rise[0] + 2 / TARGET_HZ]
    elif change == "early_stop":
        osc_rise = osc_rise[osc_rise < div_rise[-1] - 2 / TARGET_HZ]
    elif change == "empty_osc":
        osc_rise = []
    elif change == "nan_div":
        div_rise[3] = np.nan
    elif change == "backwards_osc":
        osc_rise[5], osc_rise[6] = osc_rise[6], osc_rise[5]
    elif change == "fractional_moduli":
        moduli = moduli + 0.5
    with pytest.raises(ValueError):
        count_error(osc_rise, div_rise, moduli)


# ---- charge-pump sign ----

def test_pump_times_of_known_pulses():
    ref_rise = REF_PERIOD * np.arange(1, 6)
    t_end = 6 * REF_PERIOD
    up_width = np.array([100, 100, 150, 100, 100]) * PS
    dn_width = np.array([60, 60, 60, 60, 90]) * PS
    time_up, up = pulses(ref_rise, ref_rise + up_width, t_end)
    time_dn, dn = pulses(ref_rise + 10 * PS, ref_rise + 10 * PS + dn_width, t_end)
    time = np.union1d(time_up, time_dn)

    net = pump_times(time, np.interp(time, time_up, up), np.interp(time, time_dn, dn), ref_rise, 0.6)

    assert net / PS == pytest.approx([40, 40, 90, 40], abs=1e-6)


def test_pump_times_of_pulses_cut_by_the_record():
    time = np.array([0.0, 1.0, 3.0, 3.2, 5.0, 5.2, 8.0, 8.2, 10.0]) * 1e-9
    up = np.array([1.2, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 1.2, 1.2])
    dn = np.zeros_like(up)

    net = pump_times(time, up, dn, np.array([0.0, 4.0, 10.0]) * 1e-9, 0.6)

    assert net / 1e-9 == pytest.approx([3.1, 4.9], abs=1e-9)


@pytest.mark.parametrize("step", [-50, 50])
def test_sign_error_of_a_pfd_with_a_phase_step(step):
    ref_rise = REF_PERIOD * np.arange(1, 11)
    fb_rise = ref_rise + 5 * PS
    ref_rise[4:] += step * PS
    time, up, dn = pfd(ref_rise, fb_rise)

    net = pump_times(time, up, dn, ref_rise, 0.6)

    if step < 0:
        assert net / PS == pytest.approx([5, 5, 5, 5, 55, 55, 55, 55, 55], abs=1e-6)
    else:
        # dn of a late reference edge rises before that edge, so it lands in the cycle before
        assert net / PS == pytest.approx([5, 5, 5, -40, -45, -45, -45, -45, -45], abs=1e-6)
    sign = int(np.sign(step))
    assert sign_error(net, 4, sign) == 0
    assert sign_error(net, 4, -sign) == 5


def test_sign_error_dead_band():
    assert DEAD_BAND_S == 1e-12
    net = np.array([2.0, 2.0, 2.5, 3.5, 4.0, 1.5]) * PS

    assert sign_error(net, 2, -1) == 2
    assert sign_error(-net, 2, 1) == 2
    assert sign_error(net, 2, 1) == 4


def test_sign_error_counts_one_wrong_cycle_in_either_place():
    first = np.array([0, 0, -3, 40, 40, 40]) * PS
    last = np.array([0, 0, 40, 40, 40, -3]) * PS

    assert sign_error(first, 2, -1) == 1
    assert sign_error(last, 2, -1) == 1
    assert sign_error(-first, 2, 1) == 1
    assert sign_error(-last, 2, 1) == 1


def test_sign_error_baseline_is_the_cycles_just_before_the_step():
    net = np.array([90, 0, 0, 10, 10]) * PS

    assert sign_error(net, 3, -1, baseline=2) == 0
    assert sign_error(net, 3, -1, baseline=3) == 2


def test_sign_error_baseline_follows_the_start_drift():
    # fb drifts 30 ps earlier each cycle and the reference moves 50 ps earlier at cycle 2
    net = np.array([0, -30, -10, -40, -70]) * PS

    assert sign_error(net, 2, -1, drift_s=-30 * PS) == 0
    assert sign_error(net, 2, -1) == 2
    assert sign_error(net, 2, -1, drift_s=30 * PS) == 3
    assert sign_error(-net, 2, 1, drift_s=30 * PS) == 0


def test_sign_error_drift_must_be_in_seconds():
    with pytest.raises(ValueError, match="seconds"):
        sign_error(np.array([0, 0, 50, 50]) * PS, 2, -1, drift_s=30.0)
    with pytest.raises(ValueError):
        sign_error(np.array([0, 0, 50, 50]) * PS, 2, -1, drift_s=float("nan"))


@pytest.mark.parametrize("net, step_cycle, step_sign, baseline", [
    ([0, 0, 50, 50], 2, 0, 2),
    ([0, 0, 50, 50], 2, 2, 2),
    ([0, 0, 50, 50], 1, -1, 2),
    ([0, 0, 50, 50], 4, -1, 2),
    ([0, 0, 50, 50], 2, -1, 0),
    ([0, 0, 50, 50], 2.0, -1, 2),
    ([0, np.nan, 50, 50], 2, -1, 2),
    ([], 0, -1, 2),
    ([[0, 0], [50, 50]], 1, -1, 1),
])
def test_sign_error_rejects_garbled_input(net, step_cycle, step_sign, baseline):
    with pytest.raises(ValueError):
        sign_error(np.array(net) * PS, step_cycle, step_sign, baseline)


def test_sign_error_rejects_picoseconds():
    with pytest.raises(ValueError, match="seconds"):
        sign_error([0.0, 0.0, 50.0, 50.0], 2, -1)


@pytest.mark.parametrize("change", ["ref_before", "ref_after", "one_ref", "dn_short", "nan_up", "backwards"])
def test_pump_times_rejects_garbled_input(change):
    ref_rise = REF_PERIOD * np.arange(1, 6)
    time, up, dn = pfd(ref_rise, ref_rise + 5 * PS)
    if change == "ref_before":
        ref_rise = np.concatenate(([-1e-9], ref_rise))
    elif change == "ref_after":
        ref_rise = np.append(ref_rise, time[-1] + 1e-9)
    elif change == "one_ref":
        ref_rise = ref_rise[:1]
    elif change == "dn_short":
        dn = dn[:-1]
    elif change == "nan_up":
        up[7] = np.nan
    elif change == "backwards":
        time[5], time[6] = time[6], time[5]
    with pytest.raises(ValueError):
        pump_times(time, up, dn, ref_rise, 0.6)


def test_phase_spread_is_the_mean_and_the_rms_about_it():
    # +-10 ps about a constant 78 ps late fb, then one early edge left out by LAST
    ref_rise = REF_PERIOD * np.arange(1, 6)
    fb_rise = ref_rise + np.array([-500, 88, 68, 88, 68]) * PS

    mean, rms = phase_spread_ps(ref_rise, fb_rise, last=4)

    assert mean == pytest.approx(78.0, abs=1e-6)
    assert rms == pytest.approx(10.0, abs=1e-6)
    early = phase_spread_ps(ref_rise, ref_rise - np.array([0, 88, 68, 88, 68]) * PS, last=4)
    assert early == pytest.approx((-78.0, 10.0), abs=1e-6)


def test_phase_spread_fails_without_enough_edges():
    ref_rise = REF_PERIOD * np.arange(1, 4)
    with pytest.raises(ValueError):
        phase_spread_ps(ref_rise, ref_rise, last=5)


# dtc delay in the loop

def test_delays_after_pair_each_start_with_the_next_stop():
    starts = np.array([1e-9, 11e-9, 21e-9])
    delays = np.array([300, 450, 280]) * PS
    stops = np.concatenate(([0.5e-9], starts + delays))
    assert delays_after(starts, stops, 1e-9) == pytest.approx(delays, abs=1e-3 * PS)


def test_delays_after_refuse_a_missing_late_or_swapped_stop():
    starts = np.array([1e-9, 11e-9, 21e-9])
    with pytest.raises(ValueError, match="no stop edge"):
        delays_after(starts, starts[:2] + 300 * PS, 1e-9)
    with pytest.raises(ValueError, match="beyond"):
        delays_after(starts, starts + np.array([300, 1500, 300]) * PS, 1e-9)
    with pytest.raises(ValueError, match="beyond"):
        delays_after(starts, np.append(starts - 100 * PS, 31e-9), 1e-9)
    with pytest.raises(ValueError):
        delays_after(starts[::-1], starts + 300 * PS, 1e-9)


def test_line_against_code_finds_gain_offset_and_rest():
    codes = np.array([0, 1, 2, 3, 100, 101, 102, 103])
    rest = np.array([1, -1, -1, 1, 1, -1, -1, 1]) * 0.5
    found = line_against_code(codes, 9.0 - 0.165 * codes + rest)
    assert found["slope"] == pytest.approx(-0.165)
    assert found["offset"] == pytest.approx(9.0)
    assert found["residual_rms"] == pytest.approx(0.5)
    flat = line_against_code(codes, np.full(codes.size, 3.0))
    assert flat["slope"] == pytest.approx(0, abs=1e-12) and flat["residual_rms"] == pytest.approx(0, abs=1e-12)


def test_line_against_code_refuses_what_cannot_give_a_slope():
    with pytest.raises(ValueError, match="3 or more"):
        line_against_code([1, 2], [0.1, 0.2])
    with pytest.raises(ValueError, match="every cycle"):
        line_against_code([7, 7, 7], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError, match="finite"):
        line_against_code([1, 2, 3], [0.1, np.nan, 0.3])
    with pytest.raises(ValueError, match="equal"):
        line_against_code([1, 2, 3], [0.1, 0.2])
