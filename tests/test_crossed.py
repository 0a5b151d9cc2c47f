# ============================================================================
# test_crossed.py  Reading and judging crossed-corner runs
# ============================================================================

import pytest

from tools.crossed import CrossedError, judge, load_config, parse_output

OUTPUT = """vrefdac ss_cold: vref_min_frac=0.5501, term_ohm=74.2, settle_ns=51.3
row vref_low, met on the schematic: 0.5501 VDDQ (at least 0.545, at most 0.555) at ss_cold
row termination, missed on the schematic: 74.2 ohm (at least 57, at most 63) at ss_cold
row vref_settle, missed on the schematic: 91.3 ns (at most 80) at ss_cold
Not a sign-off. Schematic of stelpa_vrefdac; runs in build/work/crossed/runs/vrefdac/ss_cold/spec
"""

CONFIG = {
    "corner": [{"name": "ss_cold", "process": "ss"}, {"name": "tt_vdd_low", "process": "tt"}],
    "spec": [
        {"name": "vref_low", "figure": "vrefdac.vref_min_frac"},
        {"name": "termination", "figure": "vrefdac.term_ohm", "corners": ["tt"]},
        {"name": "vref_settle", "figure": "vrefdac.settle_ns"},
    ],
}


def record(stdout, corner="ss_cold", exit_code=1):
    return {"bench": "vrefdac", "corner": corner, "exit": exit_code, "stdout": stdout}


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_known_output():
    figures, rows = parse_output(OUTPUT, "vrefdac", "ss_cold")
    assert figures == {"vref_min_frac": "0.5501", "term_ohm": "74.2", "settle_ns": "51.3"}
    assert [row["row"] for row in rows] == ["vref_low", "termination", "vref_settle"]
    assert rows[2]["value"] == "91.3" and rows[2]["unit"] == "ns" and rows[2]["limit"] == "at most 80"


def test_garbled_line_fails():
    with pytest.raises(CrossedError):
        parse_output(OUTPUT.replace("row vref_low,", "row vref_low"), "vrefdac", "ss_cold")


def test_empty_output_fails():
    with pytest.raises(CrossedError):
        parse_output("\n", "vrefdac", "ss_cold")


def test_truncated_output_fails():
    with pytest.raises(CrossedError):
        parse_output(OUTPUT.rsplit("Not a sign-off", 1)[0], "vrefdac", "ss_cold")


def test_other_corner_fails():
    with pytest.raises(CrossedError):
        parse_output(OUTPUT, "vrefdac", "tt_vdd_low")


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def test_row_of_another_corner_is_no_miss():
    verdict = judge(record(OUTPUT), CONFIG)
    assert verdict["error"] is None
    assert [row["row"] for row in verdict["misses"]] == ["vref_settle"]
    termination = next(row for row in verdict["rows"] if row["row"] == "termination")
    assert termination["holds"] is False


def test_row_of_the_same_process_is_a_miss():
    text = OUTPUT.replace("ss_cold", "tt_vdd_low")
    verdict = judge(record(text, corner="tt_vdd_low"), CONFIG)
    assert [row["row"] for row in verdict["misses"]] == ["termination", "vref_settle"]


def test_failed_exit_is_an_error():
    text = OUTPUT.replace("missed", "met")
    assert judge(record(text, exit_code=0), CONFIG)["error"] is None
    assert judge(record(text, exit_code=1), CONFIG)["error"] == "signoff sim exited with 1"


def test_exit_explained_by_a_row_of_another_corner():
    lines = [line for line in OUTPUT.splitlines() if not line.startswith("row vref_settle")]
    verdict = judge(record("\n".join(lines)), CONFIG)
    assert verdict["error"] is None and verdict["misses"] == []


def test_crash_without_figures_is_an_error():
    verdict = judge(record("Traceback (most recent call last):\n"), CONFIG)
    assert "unread line" in verdict["error"]


def test_time_out_is_named():
    text = ("vrefdac ss_cold: ngspice had not finished after 30 minutes (patience = 3 triples every "
            "time-out); see run.log\nrow vref_low, not measured: 1 of 1 runs gave no value\n")
    verdict = judge(record(text, exit_code=1), CONFIG)
    assert verdict["error"].endswith("ngspice had not finished after 30 minutes (patience = 3 triples every time-out)")


def test_unknown_row_fails():
    with pytest.raises(CrossedError):
        judge(record(OUTPUT.replace("row vref_low,", "row vref_other,")), CONFIG)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_includes_add_up(tmp_path):
    (tmp_path / "base.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    (tmp_path / "top.toml").write_text('include = "base.toml"\n[[corner]]\nname = "ss_cold"\nprocess = "ss"\n')
    config = load_config(tmp_path, "top.toml")
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_cold"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.toml").write_text('include = "absent.toml"\n')
    with pytest.raises(CrossedError):
        load_config(tmp_path, "top.toml")

