# ============================================================================
# test_des_measure.py  Deserializer capture, framing and margin checks
# ============================================================================

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from stelpa import des_measure
from stelpa.des_measure import CaptureError

SPEC = importlib.util.spec_from_file_location(
    "des2to8_bench", Path(__file__).resolve().parent.parent / "benches/des2to8.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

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
# Segments of one transient
# ----------------------------------------------------------------------------

def test_window_keeps_points_inside():
    waves = {"time": np.arange(10.0), "v(a)": np.arange(10.0) * 2}
    part = des_measure.window(waves, 2.0, 5.0)
    assert list(part["time"]) == [2.0, 3.0, 4.0, 5.0]
    assert list(part["v(a)"]) == [4.0, 6.0, 8.0, 10.0]


def test_window_rejects_reversed_or_empty_or_timeless():
    waves = {"time": np.arange(10.0), "v(a)": np.zeros(10)}
    with pytest.raises(CaptureError):
        des_measure.window(waves, 5.0, 2.0)
    with pytest.raises(CaptureError):
        des_measure.window(waves, 20.0, 30.0)
    with pytest.raises(CaptureError):
        des_measure.window({"v(a)": np.zeros(10)}, 2.0, 5.0)


def test_check_stopped_passes_a_still_clock():
    time = np.arange(0, 20e-9, 1e-12)
    clock = square(time, 1e-9, PERIOD)
    # rises at 1, 6, 11 and 16 ns, none between 1.5 and 5.5 ns
    des_measure.check_stopped(time, clock, VDD / 2, 1.5e-9, 5.5e-9)


@pytest.mark.parametrize("start, end", [(0.5e-9, 5.5e-9), (1.5e-9, 6.5e-9)])
def test_check_stopped_rejects_a_rise_at_either_end(start, end):
    time = np.arange(0, 20e-9, 1e-12)
    clock = square(time, 1e-9, PERIOD)
    with pytest.raises(CaptureError):
        des_measure.check_stopped(time, clock, VDD / 2, start, end)


def test_check_stopped_ignores_a_fall():
    time = np.arange(0, 20e-9, 1e-12)
    clock = square(time, 1e-9, PERIOD)
    # falls at 3.5 ns only
    des_measure.check_stopped(time, clock, VDD / 2, 2e-9, 5e-9)


def por_points(delay):
    line = BENCH.por_line(1.8, delay)
    values = [float(value) for value in line.split("= [")[1].split("]")[0].split()]
    return list(zip(values[0::2], values[1::2]))


def test_segment_is_whole_cycles_and_even_bits():
    cycles = BENCH.SEGMENT / BENCH.CLOCK_PERIOD
    assert cycles == pytest.approx(round(cycles))
    assert BENCH.SEGMENT_BITS == 2 * round(cycles)
    assert BENCH.SEGMENT_BITS % 2 == 0


def test_por_released_once_a_segment_at_its_step():
    delay = 2.15e-9
    points = por_points(delay)
    falls = [(before[0] + after[0]) / 2 for before, after in zip(points, points[1:])
             if before[1] > 0.9 and after[1] < 0.9]
    rises = [(before[0] + after[0]) / 2 for before, after in zip(points, points[1:])
             if before[1] < 0.9 and after[1] > 0.9]
    assert len(falls) == BENCH.POR_STEPS and len(rises) == BENCH.POR_STEPS - 1
    first = BENCH.CLOCK_START + delay + BENCH.POR_LEAD
    for step, fall in enumerate(falls):
        expected = first + step * BENCH.SEGMENT + step * BENCH.CLOCK_PERIOD / BENCH.POR_STEPS
        assert fall == pytest.approx(expected, abs=1e-13)
    for step, rise in enumerate(rises):
        # asserted again just after the bytes of its segment, well before the next release
        end = BENCH.capture_end(delay, step)
        assert end < rise < end + BENCH.CLOCK_EDGE
        assert falls[step + 1] - rise > BENCH.RESET_HOLD - BENCH.CLOCK_EDGE
    assert points[-1][1] == 0.0


def odd_clock_level(time, shift_ns):
    """The behavioural cko source of the bench evaluated at one instant."""
    expression = BENCH.odd_clock(1.8).split(" v = ", 1)[1].replace("v(ckoshift)", "shift")
    scale, condition, level = re.fullmatch(r"(.*?) \* \((.*?) \? (.*) : 0\)", expression).groups()
    python = f"{scale} * (({level}) if ({condition}) else 0)"
    return eval(python, {"floor": math.floor, "min": min, "max": max, "time": time, "shift": shift_ns})


@pytest.mark.parametrize("offset, level", [(-0.5e-9, 0.0), (40e-12, 0.9), (300e-12, 1.8), (665e-12, 0.9),
                                           (1.0e-9, 0.0), (1.25e-9 + 40e-12, 0.9), (1.25e-9 + 300e-12, 1.8)])
def test_odd_clock_is_the_pulse_of_cke(offset, level):
    # ramps of 80 ps from the shift, high until half a period, period 1.25 ns
    assert odd_clock_level(3.0e-9 + offset, 3.0) == pytest.approx(level, abs=1e-6)


def test_capture_end_matches_a_run_of_its_own():
    # a lone run read bytes until CAPTURE_TIME after the last step of the sweep
    delay = 3.7e-9
    for step in range(BENCH.POR_STEPS):
        last_step = BENCH.segment_start(delay, step) + BENCH.CLOCK_PERIOD
        assert BENCH.capture_end(delay, step) == pytest.approx(last_step + BENCH.CAPTURE_TIME)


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
