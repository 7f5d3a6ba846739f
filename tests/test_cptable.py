"""The band to charge-pump code ROM and the script that writes it."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))

import gen_cptable  # noqa: E402

ENTRY = re.compile(r"^\s*6'd(\d+): icode = 6'd(\d+);$")


def table(folder, rows, name="osc_bands.txt", local=None):
    """An osc run's band table, and beside it its local table: LOCAL {band: (GHz at 0.55 V, at 0.65 V)},
    by default on the straight line through each band's middle and upper points."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    lines = ["band  f_0.3V_GHz  f_0.6V_GHz  f_0.9V_GHz"]
    lines += [f"{band:4d} {low:11.5f} {middle:11.5f} {high:11.5f}" for band, (low, middle, high) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    if local is None:
        local = {band: (rows[band][1] - (rows[band][2] - rows[band][1]) / 6, rows[band][1] + (rows[band][2] - rows[band][1]) / 6)
                 for band in (0, 21, 42, 63)}
    lines = ["band  f_0.55V_GHz  f_0.65V_GHz"] + [f"{band:4d} {low:11.6f} {high:11.6f}" for band, (low, high) in local.items()]
    (folder / "osc_local.txt").write_text("\n".join(lines) + "\n")
    return path


def straight(middle_ghz, gain_ghz_per_v):
    return [(middle_ghz - 0.3 * gain_ghz_per_v, middle_ghz, middle_ghz + 0.3 * gain_ghz_per_v)] * 64


def test_straight_band_known_code(tmp_path):
    # 2.4 GHz at 0.6 V and 312 MHz/V: Kvco / N = 13 MHz/V, so 100 uA x 12 / 10.67 = 112.5 uA,
    # code 16 on the pump's line
    assert gen_cptable.TARGET == pytest.approx(100e-6 * 13e6 * 12 / 10.67)
    codes = gen_cptable.codes([gen_cptable.read_run(table(tmp_path, straight(2.4, 0.312)))])
    assert set(codes) == {16}
    # half the gain needs twice the current, 224.9 uA, code 35
    codes = gen_cptable.codes([gen_cptable.read_run(table(tmp_path, straight(2.4, 0.156)))])
    assert set(codes) == {35}


def test_local_gain_not_window_gain(tmp_path):
    # flat below 0.6 V and steep above: the window's slope is 0.4 GHz/V, the local one lower
    rows = [(2.34, 2.40, 2.58)] * 64
    local = {band: (2.39, 2.41) for band in (0, 21, 42, 63)}
    code = gen_cptable.codes([gen_cptable.read_run(table(tmp_path, rows, local=local))])[0]
    window = gen_cptable.pump_code(gen_cptable.TARGET * 24.0 / 0.4e9)
    assert code > window + 3


def test_pump_codes_on_the_pump_line():
    assert gen_cptable.pump_code(78.5e-6) == 11
    assert gen_cptable.pump_code(84.7e-6) == 12
    assert gen_cptable.pump_code(81.0e-6) == 11
    assert gen_cptable.pump_code(82.0e-6) == 12
    assert gen_cptable.pump_code(2 * 78.5e-6) == 24
    assert gen_cptable.pump_code(1e-6) == 0
    assert gen_cptable.pump_code(1e-3) == 63


def test_two_temperatures_meet_in_the_middle(tmp_path):
    cold = table(tmp_path / "cold", straight(2.4, 0.624))
    hot = table(tmp_path / "hot", straight(2.4, 0.156))
    # geometric mean of 26 and 6.5 MHz/V is 13 MHz/V
    codes = gen_cptable.codes([gen_cptable.read_run(cold), gen_cptable.read_run(hot)])
    assert set(codes) == {16}


@pytest.mark.parametrize("garble", ["missing", "repeated", "falling", "header", "short", "negative"])
def test_garbled_tables_fail(tmp_path, garble):
    rows = straight(2.4, 0.312)
    path = table(tmp_path, rows)
    lines = path.read_text().splitlines()
    if garble == "missing":
        del lines[20]
    elif garble == "repeated":
        lines[20] = lines[21]
    elif garble == "falling":
        lines[20] = "  19     2.50000     2.40000     2.30000"
    elif garble == "header":
        lines[0] = "f_0.3V_GHz  f_0.6V_GHz  f_0.9V_GHz"
    elif garble == "short":
        lines[20] = "  19     2.30000     2.40000"
    elif garble == "negative":
        lines[20] = "  19    -2.30000     2.40000     2.50000"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        gen_cptable.codes([gen_cptable.read_run(path)])


def test_local_gain_scales_every_band(tmp_path):
    # the window says 13 MHz/V in every band; about 0.6 V bands 0 and 21 are twice as steep,
    # bands 42 and 63 as steep as the window, so the current halves at the fast end only
    rows = straight(2.4, 0.312)
    steep = {0: (2.3688, 2.4312), 21: (2.3688, 2.4312), 42: (2.3844, 2.4156), 63: (2.3844, 2.4156)}
    codes = gen_cptable.codes([gen_cptable.read_run(table(tmp_path, rows, local=steep))])
    nominal = gen_cptable.TARGET / 13e6
    assert codes[0] == codes[21] == gen_cptable.pump_code(nominal / 2) == 7
    assert codes[42] == codes[63] == 16
    # ten bands past 21 the ratio has fallen to 1 + 11 / 21
    assert codes[31] == gen_cptable.pump_code(nominal / (1 + 11 / 21))
    # the same local gains the other way round give the other order
    flipped = {0: steep[63], 21: steep[42], 42: steep[21], 63: steep[0]}
    codes = gen_cptable.codes([gen_cptable.read_run(table(tmp_path / "flipped", rows, local=flipped))])
    assert codes[0] == 16 and codes[63] == gen_cptable.pump_code(nominal / 2) == 7


@pytest.mark.parametrize("garble", ["missing", "band", "falling", "header", "short"])
def test_garbled_local_tables_fail(tmp_path, garble):
    path = table(tmp_path, straight(2.4, 0.312))
    local = path.parent / "osc_local.txt"
    lines = local.read_text().splitlines()
    if garble == "missing":
        local.unlink()
    else:
        if garble == "band":
            lines[2] = "  22     2.374000    2.426000"
        elif garble == "falling":
            lines[2] = "  21     2.426000    2.374000"
        elif garble == "header":
            lines[0] = "band  f_0.5V_GHz  f_0.7V_GHz"
        elif garble == "short":
            lines[2] = "  21     2.374000"
        local.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        gen_cptable.codes([gen_cptable.read_run(path)])


def test_no_table_fails():
    with pytest.raises(ValueError):
        gen_cptable.codes([])


def test_script_writes_the_rom(tmp_path):
    output = tmp_path / "cptable.sv"
    done = subprocess.run([sys.executable, str(ROOT / "rtl/gen_cptable.py"), "--run", "a test run",
                           str(table(tmp_path, straight(2.4, 0.312))), "-o", str(output)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith("// Generated by rtl/gen_cptable.py from a test run")
    assert [ENTRY.match(line).groups() for line in lines if ENTRY.match(line)] == [(str(b), "16") for b in range(64)]


def test_committed_rom():
    """Every band once, each entry on one line of the form the loop model parses."""
    lines = (ROOT / "rtl/cptable.sv").read_text().splitlines()
    assert lines[0].startswith("// Generated by rtl/gen_cptable.py from the osc bench at typical")
    entries = [ENTRY.match(line) for line in lines if "icode = 6'd" in line and "default" not in line]
    assert all(entries) and len(entries) == 64
    bands = [int(entry.group(1)) for entry in entries]
    codes = np.array([int(entry.group(2)) for entry in entries])
    assert bands == list(range(64))
    # Kvco / f is within about 15 % over the bands, so the currents are too
    currents = codes + 1
    assert codes.min() >= 4 and currents.max() / currents.min() <= 1.25


def cptable_bench():
    spec = importlib.util.spec_from_file_location("cptable_bench", ROOT / "benches" / "cptable.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_writes_tables_the_script_reads(monkeypatch, tmp_path):
    from tileclock import modelfit, osc

    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    seen = []

    def line(band, vctrl):
        return (2.4e9 + 0.312e9 * (vctrl - 0.6)) * (1 - 1e-3 * band)

    def measure(points, folder, name="osc"):
        seen.append(Path(os.environ["SIGNOFF_HEADER"]).read_text())
        return {point: line(*point) for point in points}

    def settled(points, folder, name="ring_settled", quick=False):
        seen.append(os.environ["SIGNOFF_TEMP"])
        return {point: line(*point) for point in points}

    monkeypatch.setattr(osc, "measure", measure)
    monkeypatch.setattr(modelfit, "settled_frequencies", settled)
    assert cptable_bench().main(["-40", str(tmp_path / "cold")]) == 0
    assert ".temp -40" in seen[0] and seen[1] == "-40"
    assert os.environ["SIGNOFF_HEADER"] == str(header) and "SIGNOFF_TEMP" not in os.environ
    # Kvco / f of 0.13 / V in every band, locally too: code 16 as for 2.4 GHz and 312 MHz/V
    assert set(gen_cptable.codes([gen_cptable.read_run(tmp_path / "cold" / "osc_bands.txt")])) == {16}


def test_bench_fails_without_its_tables(monkeypatch, tmp_path):
    from tileclock import ngspice, osc

    folder = tmp_path / "hot"
    table(folder, straight(2.4, 0.312))

    def measure(points, folder, name="osc"):
        raise ngspice.SimulationError("measures missing or failed: period_b00_v300")

    monkeypatch.setattr(osc, "measure", measure)
    bench = cptable_bench()
    with pytest.raises(ngspice.SimulationError):
        bench.main(["125", str(folder)])
    # the tables of an earlier run are gone, so the ROM cannot be written from them
    assert not (folder / "osc_bands.txt").exists() and not (folder / "osc_local.txt").exists()
    with pytest.raises(OSError):
        gen_cptable.read_run(folder / "osc_bands.txt")
    assert bench.main(["125"]) == 2
