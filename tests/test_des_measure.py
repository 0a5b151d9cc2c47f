# ============================================================================
# test_des_measure.py  Deserializer capture, framing and margin checks
# ============================================================================

import numpy as np
import pytest

from stelpa import des_measure
from stelpa.des_measure import CaptureError

PERIOD = 5e-9
EDGE = 50e-12
VDD = 1.8


def square(time, first, period):
    """Clock rising at first + k * period, high for half a period."""
    phase = np.mod(time - first, period)
    return np.where(phase < period / 2, VDD, 0.0)


def stepped(time, changes, levels):
    """Waveform at levels[0] that moves to levels[k] at changes[k - 1] with a short ramp."""
    wave = np.full(time.size, levels[0] * VDD)
    for change, before, after in zip(changes, levels[:-1], levels[1:]):
        ramp = np.clip((time - change) / EDGE + 0.5, 0.0, 1.0)
        wave = np.where(time >= change - EDGE / 2, (before + (after - before) * ramp) * VDD, wave)
    return wave


def bench_waves(offsets, words):
    """Clock rising at 1, 6, 11 ... ns, q holding words[k] at edge k and moving offsets[k] later."""
    time = np.arange(0, PERIOD * len(words), 1e-12)
    edges = 1e-9 + PERIOD * np.arange(len(words))
    clock = square(time, edges[0], PERIOD)
    changes = [edge + offset for edge, offset in zip(edges, offsets)]
    outputs = []
    for bit in range(8):
        levels = [words[0][bit]] + [word[bit] for word in words]
        outputs.append(stepped(time, [changes[0] - PERIOD] + changes, levels))
    return time, outputs, clock


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def test_prbs7_period_and_weight():
    bits = des_measure.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[:period] != bits[period:2 * period] for period in (7, 63))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        des_measure.prbs7(10, seed=0)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert des_measure.crossings(time, value, 0.25, rising=True) == pytest.approx([0.25])
    assert des_measure.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_crossings_rejects_short_or_mismatched_input():
    with pytest.raises(CaptureError):
        des_measure.crossings([0.0], [1.0], 0.5)
    with pytest.raises(CaptureError):
        des_measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# ----------------------------------------------------------------------------
# Capture
# ----------------------------------------------------------------------------

ALTERNATE = [[(word + bit) % 2 for bit in range(8)] for word in range(5)]


def test_capture_known_window():
    # q moves 2 ns after each edge, so 3 ns of setup and 2 ns of hold
    time, outputs, clock = bench_waves([2e-9] * 5, ALTERNATE)
    result = des_measure.capture(time, outputs, clock, VDD / 2)
    assert result["setup"].min() == pytest.approx(3e-9, abs=5e-12)
    assert result["hold"].min() == pytest.approx(2e-9, abs=5e-12)
    assert result["setup"].size == 3


def test_capture_reads_word_held_at_edge():
    time, outputs, clock = bench_waves([2e-9] * 5, ALTERNATE)
    result = des_measure.capture(time, outputs, clock, VDD / 2)
    assert result["words"] == ALTERNATE


@pytest.mark.parametrize("offsets", [[2e-9, 2e-9, 1e-9, 2e-9, 2e-9], [2e-9, 1e-9, 2e-9, 2e-9, 2e-9]])
def test_capture_takes_worst_edge_in_either_order(offsets):
    time, outputs, clock = bench_waves(offsets, ALTERNATE)
    result = des_measure.capture(time, outputs, clock, VDD / 2)
    assert result["hold"].min() == pytest.approx(1e-9, abs=5e-12)
    assert result["setup"].min() == pytest.approx(3e-9, abs=5e-12)


def test_capture_ignores_edges_before_release():
    time, outputs, clock = bench_waves([2e-9] * 5, ALTERNATE)
    result = des_measure.capture(time, outputs, clock, VDD / 2, after=5e-9)
    assert len(result["words"]) == 4


def test_capture_rejects_missing_output():
    time, outputs, clock = bench_waves([2e-9] * 5, ALTERNATE)
    with pytest.raises(CaptureError):
        des_measure.capture(time, outputs[:7], clock, VDD / 2)


def test_capture_rejects_garbled_waveform():
    time, outputs, clock = bench_waves([2e-9] * 5, ALTERNATE)
    outputs[3] = outputs[3].copy()
    outputs[3][100] = np.nan
    with pytest.raises(CaptureError):
        des_measure.capture(time, outputs, clock, VDD / 2)


def test_capture_rejects_stopped_clock():
    time, outputs, _ = bench_waves([2e-9] * 5, ALTERNATE)
    with pytest.raises(CaptureError):
        des_measure.capture(time, outputs, np.zeros(time.size), VDD / 2)


# ----------------------------------------------------------------------------
# Framing
# ----------------------------------------------------------------------------

PATTERN = des_measure.prbs7(80)


def words_from(start, count):
    return [PATTERN[start + 8 * index:start + 8 * index + 8] for index in range(count)]


def test_framing_finds_start():
    assert des_measure.framing(words_from(6, 5), PATTERN) == (6, 0)


def test_framing_counts_a_bad_byte():
    words = words_from(4, 5)
    words[2] = [1 - bit for bit in words[2]]
    assert des_measure.framing(words, PATTERN) == (4, 1)


def test_framing_counts_a_repeated_byte():
    words = words_from(4, 5)
    words[3] = words[2]
    start, errors = des_measure.framing(words, PATTERN)
    assert start == 4 and errors >= 1


def test_framing_rejects_odd_start():
    # q0 would then carry an odd bit, so no byte may fit
    _, errors = des_measure.framing(words_from(5, 5), PATTERN)
    assert errors >= 4


def test_framing_rejects_garbled_input():
    with pytest.raises(CaptureError):
        des_measure.framing([], PATTERN)
    with pytest.raises(CaptureError):
        des_measure.framing([[0, 1, 2, 0, 1, 0, 1, 0]], PATTERN)
    with pytest.raises(CaptureError):
        des_measure.framing([[0, 1, 0]], PATTERN)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def run(start, errors, setup, hold):
    return {"words": [[0] * 8] * 3, "start": start, "errors": errors, "setup": [setup], "hold": [hold]}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_over_runs(order):
    runs = [run(8, 0, 2.5e-9, 2.0e-9), run(2, 1, 1.5e-9, 2.4e-9)][::order]
    figures = des_measure.summary(runs)
    assert figures["setup_margin_ps"] == pytest.approx(1500)
    assert figures["hold_margin_ps"] == pytest.approx(2000)
    assert figures["capture_errors"] == 1
    assert figures["framings_seen"] == 2
    assert figures["bytes_checked"] == 6


def test_summary_same_framing_counted_once():
    assert des_measure.summary([run(0, 0, 1e-9, 1e-9), run(8, 0, 1e-9, 1e-9)])["framings_seen"] == 1


def test_summary_rejects_no_runs():
    with pytest.raises(CaptureError):
        des_measure.summary([])
