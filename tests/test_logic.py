"""tileclock_ctrl: synthesis on sg13g2_stdcell and the cocotb logic bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def synthesise(tmp_path, *overrides):
    if shutil.which("yosys") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("yosys and PDK_ROOT are needed to synthesise the logic")
    log = tmp_path / "synth.log"
    done = subprocess.run(["make", "-s", "logic-synth", f"LOGIC_SYNTH_LOG={log}", *overrides], cwd=ROOT,
                          capture_output=True, text=True)
    return done, log


def test_logic_synthesises_without_latches(tmp_path):
    done, log = synthesise(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    count = re.search(r"^tileclock_ctrl: (\d+) cells on sg13g2_stdcell$", done.stdout, re.M)
    assert count, done.stdout
    print("cells", count.group(1))
    assert int(count.group(1)) > 10000
    text = log.read_text()
    final = text.split("Printing statistics")[-1]
    assert "sg13g2_dfrbpq_1" in final and not re.search(r"sg13g2_s?dl|\$_?dlatch|\$_SR_", final, re.I)
    assert "Latch inferred" not in text and "ERROR" not in text


def test_synthesis_refuses_a_latch(tmp_path):
    done, _ = synthesise(tmp_path, "LOGIC_TOP=latched", f"LOGIC_SOURCES={ROOT / 'tests/cases/latched.sv'}")
    assert done.returncode != 0 and "latch or logic loop in latched" in done.stdout


def test_synthesis_fails_on_a_broken_source(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a, output logic b);\n  assign b = a +;\nendmodule\n")
    done, _ = synthesise(tmp_path, "LOGIC_TOP=broken", f"LOGIC_SOURCES={broken}")
    assert done.returncode != 0 and "cells on sg13g2_stdcell" not in done.stdout


def test_bench_has_its_cases():
    names = logic.case_names()
    assert len(names) >= 15 and len(set(names)) == len(names)
    assert "model_dtc_gains" in names and "band_search" in names


def test_bench_catches_a_count_twice_too_high(tmp_path):
    """fcnt counting twice the edges moves every landing, which the band case must see."""
    records = logic.run(tmp_path, cases=["band_search"], count_scale=2.0)
    failures, _, _ = logic.figures(records, ["band_search"])
    assert failures >= 9


def test_figures_count_a_case_without_record():
    records = [{"case": "a", "checks": 4, "misses": [], "unknown": 0},
               {"case": "b", "checks": 4, "misses": ["x", "y"], "unknown": 3}]
    assert logic.figures(records, ["a", "b", "c"]) == (3, 3, ["c"])


def test_figures_count_a_case_without_checks():
    records = [{"case": "a", "checks": 0, "misses": [], "unknown": 0},
               {"case": "b", "checks": 5, "misses": [], "unknown": 0}]
    assert logic.figures(records, ["a", "b"]) == (1, 0, [])
    assert logic.figures(records[::-1], ["b", "a"]) == (1, 0, [])


def test_a_listed_miss_is_counted_apart(monkeypatch):
    monkeypatch.setattr(logic, "LISTED_MISSES", ("grid within 1.5 ps of the dtc at +5 ps",))
    miss = f"{logic.LISTED_MISSES[0]}: 2.86 ps"
    records = [{"case": "a", "checks": 4, "misses": [miss, "other: 1"], "unknown": 0}]
    assert logic.figures(records, ["a"]) == (1, 0, [])
    assert logic.listed_misses(records) == 1


def results_xml(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    return path


def test_a_case_failed_in_cocotb_counts():
    records = [{"case": "a", "checks": 4, "misses": [], "unknown": 0},
               {"case": "b", "checks": 4, "misses": [], "unknown": 0},
               {"case": "c", "checks": 4, "misses": ["x"], "unknown": 0}]
    marked = logic.with_cocotb_failures(records, ["b", "c"])
    assert logic.figures(marked, ["a", "b", "c"]) == (2, 0, [])
    assert logic.figures(logic.with_cocotb_failures(records, ["c", "b"]), ["a", "b", "c"]) == (2, 0, [])
    assert records[1]["misses"] == []


def test_failed_cases_from_the_results_file(tmp_path):
    path = results_xml(tmp_path, """<testsuites><testsuite name="all">
<testcase name="a" classname="logic"/>
<testcase name="b" classname="logic"><failure message="x"/></testcase>
<testcase name="c" classname="logic"><error message="y"/></testcase>
</testsuite></testsuites>""")
    assert logic.failed_cases(path) == ["b", "c"]


@pytest.mark.parametrize("text", [None, "<testsuites><testsuite", "<testsuites></testsuites>"])
def test_failed_cases_refuses_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "results.xml" if text is None else results_xml(tmp_path, text)
    with pytest.raises(RuntimeError):
        logic.failed_cases(path)
