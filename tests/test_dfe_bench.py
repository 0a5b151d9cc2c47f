# ============================================================================
# test_dfe_bench.py  DFE bench searches on an ideal slicer pair
# ============================================================================

import re
from pathlib import Path

import pytest

from stelpa.bench import BenchError, run_ngspice
from stelpa.train import TRAIN_TAP_CODE

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dfe.sp"
STUB = ROOT / "tests" / "cases" / "dfe_stub.spice"
FIGURE = re.compile(r"^(tap_\w*mv|train_centre_\w+|loop_\w+|strongarm_wide_ps|decision_ps)\s*=\s*(\S+)", re.MULTILINE)

# thresholds after a 1 and after a 0 from the other slicer, code 0 and the
# change at code 31, in volts
EVEN = {"ea1": -0.0170, "ea0": 0.0200, "eb1": 0.1030, "eb0": -0.0900}
ODD = {"oa1": -0.0175, "oa0": 0.0210, "ob1": 0.1080, "ob0": -0.0910}


def run_bench(tmp_path, cells=STUB, edit=None, **changes):
    """Figures printed by the bench on the ideal pair."""
    values = {**EVEN, **ODD, **changes}
    body = BENCH.read_text().splitlines()[1:]
    if edit:
        body = [edit(line) for line in body]
    deck = tmp_path / "dfe.sp"
    deck.write_text("\n".join([
        "* dfe bench on the ideal pair",
        ".param vdd=1.8 vddq=1.8",
        ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
        f".include {cells}",
        *body,
    ]) + "\n")
    log = tmp_path / "dfe.log"
    run_ngspice(deck, log)
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def no_figures(tmp_path, **kwargs):
    """True when the run fails or prints no tap figure."""
    try:
        return "tap_mv" not in run_bench(tmp_path, **kwargs)
    except BenchError:
        return True


# ----------------------------------------------------------------------------
# Known taps
# ----------------------------------------------------------------------------

def test_training_code_is_the_one_training_writes():
    codes = re.findall(r"^let train_code\s*=\s*(\d+)\s*$", BENCH.read_text(), re.MULTILINE)
    assert codes == [str(TRAIN_TAP_CODE)]


def test_known_tap(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["tap_mv"] == pytest.approx(90.0, abs=1.0)
    # at the training code the tap is half the distance between the two
    # thresholds, which scale with the code from their code 0 values
    scale = TRAIN_TAP_CODE / 31
    assert figures["tap_train_mv"] == pytest.approx(1000 * (-0.0370 + scale * 0.193) / 2, abs=1.0)
    assert figures["tap_train_high_mv"] == pytest.approx(1000 * (-0.0385 + scale * 0.199) / 2, abs=1.0)
    centre = (-0.0170 + 0.0200 + scale * (0.1030 - 0.0900)) / 2
    assert figures["train_centre_even_mv"] == pytest.approx(1000 * centre, abs=1.0)
    assert figures["loop_errors"] == 0
    assert 0 < figures["decision_ps"] < 200
    assert figures["loop_slack_ps"] > 0


def test_weaker_even_tap(tmp_path):
    figures = run_bench(tmp_path, eb0=-0.0800, ob0=-0.0950)
    assert figures["tap_mv"] == pytest.approx(80.0, abs=1.0)


def test_weaker_odd_tap(tmp_path):
    figures = run_bench(tmp_path, eb0=-0.0950, ob1=0.0750)
    assert figures["tap_mv"] == pytest.approx(75.0, abs=1.0)
    # the weaker slicer sets the training tap, the stronger its upper figure
    scale = TRAIN_TAP_CODE / 31
    assert figures["tap_train_mv"] == pytest.approx(1000 * (-0.0385 + scale * 0.166) / 2, abs=1.0)
    assert figures["tap_train_high_mv"] == pytest.approx(1000 * (-0.0370 + scale * 0.198) / 2, abs=1.0)


def test_code_31_threshold_far_from_vref(tmp_path):
    figures = run_bench(tmp_path, ea1=0.0450, eb1=0.1800, ea0=-0.0450)
    assert figures["tap_mv"] == pytest.approx(90.0, abs=1.0)


# ----------------------------------------------------------------------------
# Runs that must give no figures
# ----------------------------------------------------------------------------

def test_code_zero_threshold_beyond_the_range(tmp_path):
    assert no_figures(tmp_path, ea1=0.0700)


def test_code_31_threshold_beyond_the_range(tmp_path):
    assert no_figures(tmp_path, ob1=0.5200)


def test_tap_of_the_wrong_sign(tmp_path):
    assert no_figures(tmp_path, eb1=-0.0500)


def test_forcing_too_weak(tmp_path):
    edit = lambda line: line.replace("let force       = 0.4", "let force       = 0.001")
    assert no_figures(tmp_path, edit=edit)


def test_missing_cells(tmp_path):
    with pytest.raises(BenchError):
        run_bench(tmp_path, cells=tmp_path / "absent.spice")
