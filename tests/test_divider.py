import numpy as np
import pytest

from tileclock import divider

PERIOD = 1 / 3.1e9


def edges_for(moduli, latency, jitter=None):
    """Input rising edges and the div rising edges that a perfect divider would give."""
    total = sum(moduli) + 40
    inputs = np.arange(total) * PERIOD
    starts = 5 + np.concatenate([[0], np.cumsum(moduli)])
    divs = inputs[starts] + latency
    if jitter is not None:
        divs = divs + jitter
    return inputs, divs


# crossings

def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    wave = np.sin(2 * np.pi * 1e9 * (time - 0.2e-9))
    rising = divider.crossings(time, wave, 0.0)
    falling = divider.crossings(time, wave, 0.0, rising=False)
    assert np.allclose(rising, np.arange(10) * 1e-9 + 0.2e-9, atol=1e-13)
    assert np.allclose(falling, np.arange(10) * 1e-9 + 0.7e-9, atol=1e-13)


def test_crossings_interpolates_between_points():
    edge = divider.crossings([0.0, 1.0], [0.0, 1.2], 0.3)
    assert edge == pytest.approx([0.25])


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0], [0]),
])
def test_crossings_refuses_garbled_waveforms(time, value):
    with pytest.raises(divider.EdgeError):
        divider.crossings(time, value, 0.5)


# cycles_between

@pytest.mark.parametrize("latency", [0.0, 0.02 * PERIOD, 0.5 * PERIOD, 0.97 * PERIOD, 3.3 * PERIOD])
def test_cycles_between_counts_each_modulus(latency):
    moduli = [16, 23, 24, 31, 32, 17]
    inputs, divs = edges_for(moduli, latency)
    assert list(divider.cycles_between(inputs, divs)) == moduli


def test_cycles_between_tolerates_latency_wander():
    moduli = [20, 16, 32, 31]
    wander = np.array([0.3, -0.3, 0.2, -0.2, 0.1]) * PERIOD
    inputs, divs = edges_for(moduli, 0.02 * PERIOD, wander)
    assert list(divider.cycles_between(inputs, divs)) == moduli


@pytest.mark.parametrize("moduli", [[16, 32], [32, 16]])
def test_cycles_between_in_both_orders(moduli):
    inputs, divs = edges_for(moduli, 0.4 * PERIOD)
    assert list(divider.cycles_between(inputs, divs)) == moduli


def test_cycles_between_sees_twice_the_edges_as_twice_the_count():
    inputs, divs = edges_for([16, 24], 0.4 * PERIOD)
    both = np.sort(np.concatenate([inputs, inputs + PERIOD / 2]))
    assert list(divider.cycles_between(both, divs)) == [32, 48]


def test_cycles_between_refuses_short_or_uncovered_lists():
    inputs, divs = edges_for([16, 16], 0.4 * PERIOD)
    with pytest.raises(divider.EdgeError):
        divider.cycles_between(inputs, divs[:1])
    with pytest.raises(divider.EdgeError):
        divider.cycles_between(inputs[:20], divs)
    with pytest.raises(divider.EdgeError):
        divider.cycles_between(inputs, divs[::-1])


# count_errors

def test_count_errors_counts_mismatches_and_missing_periods():
    assert divider.count_errors([16, 23, 24], [16, 23, 24]) == 0
    assert divider.count_errors([16, 23, 25], [16, 23, 24]) == 1
    assert divider.count_errors([17, 23, 24], [16, 23, 24]) == 1
    assert divider.count_errors([16], [16, 23, 24]) == 2
    assert divider.count_errors([], [16, 16]) == 2


def test_count_errors_refuses_more_counts_than_moduli():
    with pytest.raises(divider.EdgeError):
        divider.count_errors([16, 16, 16], [16, 16])


# pulse_widths

def test_pulse_widths_pairs_each_rise_with_the_next_fall():
    widths = divider.pulse_widths([0.0, 10.0, 20.0], [3.0, 14.0, 22.0])
    assert list(widths) == [3.0, 4.0, 2.0]


def test_pulse_widths_with_swapped_edges_gives_the_low_time():
    widths = divider.pulse_widths([3.0, 14.0], [10.0, 20.0])
    assert list(widths) == [7.0, 6.0]


def test_pulse_widths_refuses_no_pulse():
    with pytest.raises(divider.EdgeError):
        divider.pulse_widths([5.0], [1.0])


# trace_back

def test_trace_back_finds_the_input_edge_that_starts_the_chain():
    inputs = np.arange(40) * 1.0
    first = inputs[::2] + 0.3
    second = first[::2] + 0.4
    third = second[::2] + 0.9
    edge = third[3] + 0.5
    assert divider.trace_back([inputs, first, second, third], edge) == pytest.approx(24.0)


def test_trace_back_refuses_a_stage_without_an_earlier_edge():
    with pytest.raises(divider.EdgeError):
        divider.trace_back([[0.0, 1.0], [5.0]], 2.0)


# read_count

def test_read_count_least_significant_first():
    assert divider.read_count([0, 0, 0, 0, 0, 1.2, 0, 0, 0, 0], 1.2) == 32
    assert divider.read_count([1.2, 1.2, 0, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 515
    assert divider.read_count([0.05, 1.18], 1.2) == 2


@pytest.mark.parametrize("levels", [[0, 0.6, 1.2], [], [0, np.nan]])
def test_read_count_refuses_levels_between_rails(levels):
    with pytest.raises(divider.EdgeError):
        divider.read_count(levels, 1.2)


# gate_misses

FALLING = np.arange(1.0, 21.0)


def levels_of(count, vdd=1.2):
    return [vdd * (count >> bit & 1) for bit in range(10)]


def test_gate_misses_counts_the_falling_edges_inside_each_gate():
    windows = [(0.5, 5.5), (7.5, 16.5)]
    assert divider.gate_misses([levels_of(5), levels_of(9)], FALLING, windows, 1.2, 0.1) == 0
    assert divider.gate_misses([levels_of(4), levels_of(9)], FALLING, windows, 1.2, 0.1) == 1
    assert divider.gate_misses([levels_of(5), levels_of(10)], FALLING, windows, 1.2, 0.1) == 1
    assert divider.gate_misses([levels_of(10), levels_of(18)], FALLING, windows, 1.2, 0.1) == 2


def test_gate_misses_allows_one_edge_either_side_only_within_setup():
    opening = [(0.95, 5.5)]
    assert divider.gate_misses([levels_of(4)], FALLING, opening, 1.2, 0.1) == 0
    assert divider.gate_misses([levels_of(5)], FALLING, opening, 1.2, 0.1) == 0
    assert divider.gate_misses([levels_of(6)], FALLING, opening, 1.2, 0.1) == 1
    assert divider.gate_misses([levels_of(4)], FALLING, opening, 1.2, 0.01) == 1
    closing = [(0.5, 5.95)]
    assert divider.gate_misses([levels_of(6)], FALLING, closing, 1.2, 0.1) == 0
    assert divider.gate_misses([levels_of(4)], FALLING, closing, 1.2, 0.1) == 1


def test_gate_misses_takes_a_level_between_the_rails_as_a_miss():
    stale = levels_of(5)
    stale[1] = 0.8
    assert divider.gate_misses([stale, levels_of(9)], FALLING, [(0.5, 5.5), (7.5, 16.5)], 1.2, 0.1) == 1


@pytest.mark.parametrize("levels, windows", [
    ([levels_of(5)], [(0.5, 5.5), (7.5, 16.5)]),
    ([], []),
    ([[0.0, np.nan]], [(0.5, 5.5)]),
    ([levels_of(5)], [(5.5, 0.5)]),
    ([levels_of(0)], [(1.2, 1.8)]),
])
def test_gate_misses_refuses_garbled_input(levels, windows):
    with pytest.raises(divider.EdgeError):
        divider.gate_misses(levels, FALLING, windows, 1.2, 0.1)


# mmd_timing

@pytest.mark.parametrize("frequency, modulus", [(3.1e9, 15), (3.1e9, 33), (0.0, 16)])
def test_mmd_timing_refuses_bad_arguments(tmp_path, frequency, modulus):
    with pytest.raises(ValueError):
        divider.mmd_timing(frequency, tmp_path, modulus=modulus)


# divider bench decks

def bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "divider.py"
    spec = importlib.util.spec_from_file_location("divider_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_deck_reads_the_count_only_with_fcnt_in_place():
    module = bench()
    counting = module.deck(4.5e9, 40e-9, gate_start=10e-9, gate_length=28e-9, counter=True)
    assert " fcnt\n" in counting and "v(q9)" in counting and "fcnt_inv" not in counting
    loaded = module.deck(3.1e9, 90e-9)
    assert " fcnt\n" not in loaded and "v(q0)" not in loaded
    assert "xfcnt_in vddut 0 div4 div4b fcnt_inv" in loaded


def test_fcnt_input_stand_in_is_fcnt_own_input_stage():
    # the stand-in holds only while div4 enters fcnt through one fcnt_inv and nothing else
    from pathlib import Path
    import re

    text = (Path(__file__).resolve().parent.parent / "spice" / "fcnt.spice").read_text()
    assert re.search(r"^\.subckt fcnt_inv vdd vss a y\s*$", text, re.M)
    body = re.search(r"^\.subckt fcnt vdd vss in gate .*?^\.ends", text, re.M | re.S).group(0)
    lines = [line.split(";")[0].split() for line in body.splitlines()[1:] if line.startswith("x")]
    on_input = [words for words in lines if "in" in words[1:-1]]
    assert len(on_input) == 1 and on_input[0][-1] == "fcnt_inv" and on_input[0][3] == "in"


def test_counted_stop_follows_the_last_counted_edge():
    module = bench()
    # 1.6 ns, then 20 + 8 blanked + 36 counted + 2 cycles of 1 ns, then 2 ns
    assert module.counted_stop(1e9, [20, 16]) == pytest.approx(69.6e-9)
    for frequency, sequence in [(module.LOCK_FREQUENCY, module.SEQUENCE),
                                (module.LOW_FREQUENCY["slow"], module.LOW_SEQUENCE),
                                (module.TOP_FREQUENCY["fast"], [16] * (module.TOP_PERIODS + 1))]:
        counted = sequence[:-1]
        due = module.SYNC_FALL + (counted[0] + 8 + sum(counted)) / frequency
        stop = module.counted_stop(frequency, counted)
        # room for the chain latency, but not for the next period
        assert due + 2e-9 < stop < due + sequence[-1] / frequency


def test_clear_deck_stops_two_cycles_after_the_last_gate_closes():
    import re

    module = bench()
    frequency = 4.5e9
    period = 4 / frequency
    text = module.clear_deck(frequency, 0.5e-9)
    stop = float(re.search(r"^tran \S+ (\S+)$", text, re.M).group(1))
    rising = 0.5e-9 + module.EDGE / 2
    closing = rising + (module.CLEAR_OPEN_CYCLE + module.CLEAR_SECOND) * period + period / 4
    assert stop == pytest.approx(closing + 2 * period, rel=1e-3)


def test_cpu_seconds_counts_the_runs_waited_for():
    import subprocess
    import sys

    from tileclock.loop import cpu_seconds

    assert bench().cpu_seconds is cpu_seconds
    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.5\n"
                    "while time.process_time() < end: pass"], check=True)
    assert 0.45 < cpu_seconds() - before < 2.0
