# ============================================================================
# test_slicer_bench.py  Slicer bench searches on an ideal slicer pair
# ============================================================================

import re
from pathlib import Path

import pytest

from stelpa.bench import BenchError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "slicer.sp"
STUB = ROOT / "tests" / "cases" / "slicer_stub.spice"
FIGURE = re.compile(r"^(offset_\w*mv|residual_mv)\s*=\s*(\S+)", re.MULTILINE)


def run_bench(tmp_path, thresholds, hyst=0.0, edit=None, cells=STUB):
    """Figures printed by the bench on the ideal pair, thresholds in volts."""
    body = BENCH.read_text().splitlines()[1:]
    if edit:
        body = [edit(line) for line in body]
    even0, even1, odd0, odd1 = thresholds
    deck = tmp_path / "slicer.sp"
    deck.write_text("\n".join([
        "* slicer bench on the ideal pair",
        ".param vdd=1.8 vddq=1.8",
        f".param the0={even0} the1={even1} tho0={odd0} tho1={odd1} hyst={hyst}",
        f".include {cells}",
        *body,
    ]) + "\n")
    log = tmp_path / "slicer.log"
    run_ngspice(deck, log)
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


# ----------------------------------------------------------------------------
# Known thresholds
# ----------------------------------------------------------------------------

def test_known_thresholds(tmp_path):
    figures = run_bench(tmp_path, (0.0255, -0.0155, 0.0105, -0.0305))
    assert figures["offset_even_mv"] == pytest.approx(5.0, abs=0.3)
    assert figures["offset_odd_mv"] == pytest.approx(-10.0, abs=0.3)
    assert figures["offset_mv"] == pytest.approx(30.5, abs=0.3)


def test_worst_of_either_sign(tmp_path):
    figures = run_bench(tmp_path, (0.0335, -0.0125, 0.0045, -0.0215))
    assert figures["offset_mv"] == pytest.approx(33.5, abs=0.3)
    assert figures["offset_even_mv"] == pytest.approx(10.5, abs=0.3)
    assert figures["offset_odd_mv"] == pytest.approx(-8.5, abs=0.3)


def test_residual_tap_is_the_larger_split(tmp_path):
    # thresholds after a 0 and after a 1 from the other slicer, even then odd
    figures = run_bench(tmp_path, (0.00525, 0.00325, 0.01025, 0.00225))
    assert figures["residual_mv"] == pytest.approx(8.0, abs=0.3)
    figures = run_bench(tmp_path, (0.01025, 0.00225, 0.00525, 0.00325))
    assert figures["residual_mv"] == pytest.approx(8.0, abs=0.3)
    figures = run_bench(tmp_path, (0.00325, 0.00525, 0.00225, 0.00275))
    assert figures["residual_mv"] == pytest.approx(2.0, abs=0.3)


def test_own_last_decision_opposite_to_the_other(tmp_path):
    figures = run_bench(tmp_path, (0.0205, -0.0205, 0.0205, -0.0205), hyst=0.004)
    assert figures["offset_even_mv"] == pytest.approx(0.0, abs=0.3)
    assert figures["offset_odd_mv"] == pytest.approx(0.0, abs=0.3)
    assert figures["offset_mv"] == pytest.approx(24.5, abs=0.3)
    # the own decision is forced opposite, so it adds twice to the split
    assert figures["residual_mv"] == pytest.approx(49.0, abs=0.6)


# ----------------------------------------------------------------------------
# Runs that must give no figures
# ----------------------------------------------------------------------------

def test_threshold_beyond_the_range(tmp_path):
    assert run_bench(tmp_path, (0.080, -0.015, 0.010, -0.030)) == {}


def test_forcing_too_weak(tmp_path):
    edit = lambda line: line.replace("let force       = 0.3", "let force       = 0.01")
    assert run_bench(tmp_path, (0.025, -0.015, 0.010, -0.030), edit=edit) == {}


def test_garbled_plan(tmp_path):
    edit = lambda line: line.replace("compose plan values 0 1 2", "compose plan values 1 1 2")
    assert run_bench(tmp_path, (0.025, -0.015, 0.010, -0.030), edit=edit) == {}


def test_missing_cells(tmp_path):
    with pytest.raises(BenchError):
        run_bench(tmp_path, (0.0255, -0.0155, 0.0105, -0.0305), cells=tmp_path / "absent.spice")
