# ============================================================================
# test_bench.py  Command-bench settings and ngspice runs
# ============================================================================

import pytest

from stelpa.bench import BenchError, corner_settings, run_ngspice

GOOD = """good deck
v1 a 0 1
r1 a 0 1k
.op
.end
"""

BROKEN = """broken deck
v1 a 0 1
r1 a 0 nomodel_value_x
.op
.end
"""


def test_good_deck_runs(tmp_path):
    deck = tmp_path / "good.sp"
    deck.write_text(GOOD)
    run_ngspice(deck, tmp_path / "good.log")
    assert (tmp_path / "good.log").stat().st_size > 0


def test_broken_deck_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(BROKEN)
    with pytest.raises(BenchError):
        run_ngspice(deck, tmp_path / "broken.log")


UNOPENED_LOGIC = """logic not opened
v1 a 0 1
r1 a 0 1k
.control
echo /tmp/lane/stelpa_lane_logic.vvp: Unable to open input file.
op
.endc
.end
"""


def test_unopened_logic_raises(tmp_path):
    deck = tmp_path / "unopened.sp"
    deck.write_text(UNOPENED_LOGIC)
    with pytest.raises(BenchError, match="could not be opened"):
        run_ngspice(deck, tmp_path / "unopened.log")


def test_missing_deck_raises(tmp_path):
    with pytest.raises(BenchError):
        run_ngspice(tmp_path / "absent.sp", tmp_path / "absent.log")


def test_corner_settings(monkeypatch, tmp_path):
    for key, value in (("CORNER", "ss"), ("VDD", "1.71"), ("VDDQ", "1.71"), ("HEADER", "h.spice"),
                       ("NETLIST", "n.spice"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    settings = corner_settings()
    assert settings["corner"] == "ss" and settings["vdd"] == pytest.approx(1.71)
    monkeypatch.setenv("SIGNOFF_VDD", "one point eight")
    with pytest.raises(BenchError):
        corner_settings()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BenchError):
        corner_settings()
