import pytest

from tileclock import locksummary

CONFIG = """
include = "signoff/limits.toml"
[[spec]]
name = "ring_hold"
figure = "osc.hold_margin_pct"
about = "held band margin"
"""

LIMITS = """
[[spec]]
name = "lock_typical_freq"
figure = "settle.freq_error_ppm"
about = "settling frequency (typical)"
[[spec]]
name = "lock_typical_count"
figure = "tenref.count_error"
about = "ten cycles count (typical)"
[[spec]]
name = "model_agreement"
figure = "tenref.model_error_pct"
about = "model gap"
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def line(about, worst, status):
    return f"| {about} | at most 100 | {worst} | ppm | typ | {worst} | {worst} | {status} |\n"


@pytest.fixture
def config(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    path = tmp_path / "signoff" / "tileclock.toml"
    path.write_text(CONFIG)
    return path


def run(config, tmp_path, text, benches=("settle", "tenref")):
    table = tmp_path / "table.md"
    table.write_text(text)
    return locksummary.main([str(config), str(table), *benches])


def test_every_lock_row_met_passes_with_another_row_missed(config, tmp_path, capsys):
    text = HEADER + line("settling frequency (typical)", "-27.6", "met on the schematic") \
        + line("ten cycles count (typical)", "0", "met on the schematic") + line("model gap", "36.4", "missed on the schematic")
    assert run(config, tmp_path, text) == 0
    out = capsys.readouterr().out
    assert "lock_typical_freq" in out and "-27.6" in out
    assert out.index("model_agreement") > out.index("Other rows")
    assert out.rstrip().endswith("lock: every lock row met")


def test_a_missed_lock_row_fails(config, tmp_path, capsys):
    text = HEADER + line("settling frequency (typical)", "-127.6", "missed on the schematic") \
        + line("ten cycles count (typical)", "0", "met on the schematic")
    assert run(config, tmp_path, text) == 1
    assert "not met" in capsys.readouterr().out


def test_a_lock_row_not_run_fails(config, tmp_path, capsys):
    text = HEADER + line("settling frequency (typical)", "-27.6", "met on the schematic")
    assert run(config, tmp_path, text) == 1
    assert "lock_typical_count" in capsys.readouterr().out


def test_only_the_named_benches_decide(config, tmp_path):
    text = HEADER + line("settling frequency (typical)", "-27.6", "met on the schematic")
    assert run(config, tmp_path, text, benches=("settle",)) == 0


def test_rows_are_matched_by_about_not_by_order(config, tmp_path):
    rows = locksummary.rows_by_about(config)
    first = HEADER + line("ten cycles count (typical)", "1", "missed on the schematic") \
        + line("settling frequency (typical)", "-27.6", "met on the schematic")
    path = tmp_path / "table.md"
    path.write_text(first)
    table = locksummary.read_table(path, rows)
    assert [(entry.name, entry.met) for entry in table] == [("lock_typical_count", False), ("lock_typical_freq", True)]


@pytest.mark.parametrize("text", [
    "",
    "| Row | Worst |\n|---|---|\n",
    HEADER,
    HEADER + "| settling frequency (typical) | at most 100 | 5 |\n",
    HEADER + line("an unknown row", "5", "met on the schematic"),
])
def test_missing_or_garbled_tables_fail(config, tmp_path, text, capsys):
    assert run(config, tmp_path, text) == 1
    assert "lock summary:" in capsys.readouterr().err


def test_a_missing_table_fails(config, tmp_path):
    assert locksummary.main([str(config), str(tmp_path / "none.md"), "settle"]) == 1
