# ============================================================================
# test_measure.py  Known answers for the lane measurements
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stelpa import measure  # noqa: E402
from stelpa.measure import MeasureError  # noqa: E402

UI = 625e-12


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order, tap", [(7, 6), (9, 5), (11, 9)])
def test_prbs_recurrence_and_period(order, tap):
    period = 2 ** order - 1
    bits = measure.prbs(order, 2 * period + order)
    n = np.arange(order, bits.size)
    assert np.array_equal(bits[n], bits[n - order] ^ bits[n - tap])
    assert np.array_equal(bits[:period], bits[period:2 * period])
    assert bits[:period].sum() == 2 ** (order - 1)


def test_prbs7_has_every_window_once():
    bits = measure.prbs(7, 127 + 6)
    windows = {tuple(bits[i:i + 7]) for i in range(127)}
    assert len(windows) == 127


@pytest.mark.parametrize("order, length", [(8, 10), (7, -1), (7, 2.5)])
def test_prbs_rejects_bad_arguments(order, length):
    with pytest.raises(MeasureError):
        measure.prbs(order, length)


def test_words_put_bit_zero_first():
    assert list(measure.bits_to_words([1] + [0] * 15)) == [0x0001]
    assert list(measure.bits_to_words([0] * 15 + [1])) == [0x8000]
    bits = measure.prbs(7, 64)
    assert np.array_equal(measure.words_to_bits(measure.bits_to_words(bits)), bits)


@pytest.mark.parametrize("bits", [[], [0, 1, 2] + [0] * 13, [1] * 15])
def test_words_reject_garbled_bits(bits):
    with pytest.raises(MeasureError):
        measure.bits_to_words(bits)


# ----------------------------------------------------------------------------
# Word compare
# ----------------------------------------------------------------------------

def delayed_words(bits, lag, filler=1):
    stream = np.concatenate([np.full(lag, filler, dtype=np.uint8), bits])
    return measure.bits_to_words(stream)


WINDOW = (0, 63)


def test_compare_finds_delay_and_rotation():
    bits = measure.prbs(7, 320)
    sent = measure.bits_to_words(bits)
    result = measure.compare_words(sent, delayed_words(bits, 2 * 16 + 5), WINDOW)
    assert (result["delay"], result["rotation"]) == (2, 5)
    assert result["bit_errors"] == 0
    assert result["bits_checked"] == (22 - 3) * 16
    assert result["first_sent_bit"] == 3 * 16 - 37


def test_compare_counts_errors_after_lock():
    bits = measure.prbs(7, 320)
    received = measure.words_to_bits(delayed_words(bits, 9))
    for position in (40, 100, 250):
        received[position] ^= 1
    result = measure.compare_words(measure.bits_to_words(bits), measure.bits_to_words(received), WINDOW)
    assert (result["delay"], result["rotation"], result["bit_errors"]) == (0, 9, 3)


@pytest.mark.parametrize("lag", [40, 40 + 85])
def test_compare_finds_the_lock_at_either_end_of_the_window(lag):
    bits = measure.prbs(9, 400)
    received = measure.words_to_bits(delayed_words(bits, lag))
    received[300] ^= 1
    result = measure.compare_words(measure.bits_to_words(bits), measure.bits_to_words(received), (40, 125))
    assert result["delay"] * 16 + result["rotation"] == lag
    assert result["locked"] and result["bit_errors"] == 1


@pytest.mark.parametrize("lags", [(0, 126), (10, 140), (20, 10), (-1, 20), (0.5, 20), None, (1, 2, 3)])
def test_compare_refuses_a_window_that_fits_any_prbs7_phase(lags):
    bits = measure.prbs(7, 400)
    with pytest.raises(MeasureError):
        measure.compare_words(measure.bits_to_words(bits), measure.bits_to_words(bits), lags)


def test_free_running_prbs7_fits_only_at_its_own_lag():
    # A PRBS7 generator that runs on its own is the sent stream at some
    # phase: inside the window it is the data, outside it must not lock.
    period = measure.PRBS7_PERIOD
    bits = measure.prbs(7, 3 * period + 64)
    sent = measure.bits_to_words(bits[:320])
    locked = []
    for phase in range(period):
        received = measure.bits_to_words(bits[phase:phase + 320])
        result = measure.compare_words(sent, received, (48, 95))
        if result["locked"]:
            locked.append(phase)
            assert result["bit_errors"] == 0
            assert result["delay"] * 16 + result["rotation"] == period - phase
    assert locked == [period - lag for lag in range(95, 47, -1)]


@pytest.mark.parametrize("level", [0, 0xFFFF])
def test_compare_refuses_a_stuck_output(level):
    sent = measure.bits_to_words(measure.prbs(7, 320))
    result = measure.compare_words(sent, [level] * 20, (48, 95))
    assert not result["locked"]
    assert result["bit_errors"] > 0.3 * result["bits_checked"]


@pytest.mark.parametrize("shift", [1, 8, 15])
def test_compare_refuses_words_rotated_in_place(shift):
    bits = measure.prbs(7, 400)
    words = delayed_words(bits, 64)
    rotated = [((word << shift) | (word >> (16 - shift))) & 0xFFFF for word in words]
    result = measure.compare_words(measure.bits_to_words(bits), rotated, (48, 95))
    assert not result["locked"] or result["bit_errors"] > 0


def test_compare_reports_a_wrong_stream():
    sent = measure.bits_to_words(measure.prbs(7, 256))
    received = measure.bits_to_words(measure.prbs(9, 256))
    result = measure.compare_words(sent, received, WINDOW)
    assert not result["locked"]
    assert result["bit_errors"] > 0.2 * result["bits_checked"]


@pytest.mark.parametrize("received", [[], [70000] * 10, [1.5] * 10, [float("nan")] * 10, ["a"] * 10, [1, 2]])
def test_compare_rejects_garbled_input(received):
    sent = measure.bits_to_words(measure.prbs(7, 160))
    with pytest.raises(MeasureError):
        measure.compare_words(sent, received, WINDOW)


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

T0 = 1e-9
EDGE = 20e-12
JITTER = 25e-12


def synthetic_eye(bits, one_levels, zero_levels, early=JITTER, late=JITTER):
    """Pad-like wave with linear edges, each moved early or late by up to the jitter."""
    levels = np.where(bits == 1, one_levels, zero_levels)
    points_t, points_v = [0.0], [levels[0]]
    for k in range(1, bits.size):
        shift = (late, -early, 0.0)[k % 3]
        centre = T0 + k * UI + shift
        points_t += [centre - EDGE / 2, centre + EDGE / 2]
        points_v += [levels[k - 1], levels[k]]
    points_t.append(T0 + (bits.size + 2) * UI)
    points_v.append(levels[-1])
    t = np.arange(0.0, points_t[-1], 1e-12)
    return t, np.interp(t, points_t, points_v)


def eye_bits():
    return measure.prbs(7, 160)


def levels(bits, weak_one, weak_zero):
    ones = np.where(bits == 1, 1.0, 0.0)
    zeros = np.full(bits.size, 0.4)
    for index, level in weak_one.items():
        ones[index] = level
    for index, level in weak_zero.items():
        zeros[index] = level
    return ones, zeros


def test_eye_height_and_width_known():
    bits = eye_bits()
    one_index = np.nonzero(bits == 1)[0]
    zero_index = np.nonzero(bits == 0)[0]
    ones, zeros = levels(bits, {one_index[5]: 0.95}, {zero_index[9]: 0.45})
    t, v = synthetic_eye(bits, ones, zeros)
    height = measure.eye_height_mv(t, v, UI, T0, bits, phases=125)
    width = measure.eye_width_ui(t, v, UI, 0.7, T0, bits, phases=125)
    assert height == pytest.approx(500.0, abs=1.0)
    assert width == pytest.approx((UI - 2 * JITTER) / UI, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.90, 0.95), (0.95, 0.90)])
def test_eye_height_takes_the_lowest_one_in_either_order(first, second):
    bits = eye_bits()
    one_index = np.nonzero(bits == 1)[0]
    ones, zeros = levels(bits, {one_index[3]: first, one_index[40]: second}, {})
    t, v = synthetic_eye(bits, ones, zeros)
    assert measure.eye_height_mv(t, v, UI, T0, bits) == pytest.approx(500.0, abs=1.0)


@pytest.mark.parametrize("early, late", [(40e-12, 10e-12), (10e-12, 40e-12)])
def test_eye_width_takes_both_edges_in_either_order(early, late):
    bits = eye_bits()
    ones, zeros = levels(bits, {}, {})
    t, v = synthetic_eye(bits, ones, zeros, early=early, late=late)
    width = measure.eye_width_ui(t, v, UI, 0.7, T0, bits, phases=125)
    assert width == pytest.approx((UI - early - late) / UI, abs=0.02)


def test_eye_closes_when_bits_are_misassigned():
    bits = eye_bits()
    ones, zeros = levels(bits, {}, {})
    t, v = synthetic_eye(bits, ones, zeros)
    assert measure.eye_height_mv(t, v, UI, T0 + UI, bits[:-2]) < 0
    assert measure.eye_width_ui(t, v, UI, 0.7, T0 + UI, bits[:-2]) == 0


def test_pad_eye_searches_the_arrival():
    bits = eye_bits()
    ones, zeros = levels(bits, {}, {7: 0.5})
    t, v = synthetic_eye(bits, ones, zeros, early=30e-12, late=10e-12)
    eye = measure.pad_eye(t, v, bits[:150], UI, vref=0.7, t_first=0.3e-9, t_last=2.5e-9, phases=125)
    assert eye["height"] == pytest.approx(0.5, abs=0.002)
    assert eye["width"] == pytest.approx((UI - 40e-12) / UI, abs=0.02)
    centre = T0 + UI / 2 + (10e-12 - 30e-12) / 2
    assert eye["centre_times"][0] == pytest.approx(centre, abs=6e-12)


@pytest.mark.parametrize("case", ["short", "nan", "constant", "length"])
def test_eye_rejects_bad_input(case):
    bits = eye_bits()
    ones, zeros = levels(bits, {}, {})
    t, v = synthetic_eye(bits, ones, zeros)
    if case == "short":
        t, v = t[: t.size // 2], v[: v.size // 2]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "constant":
        bits = np.ones_like(bits)
    elif case == "length":
        v = v[:-1]
    with pytest.raises(MeasureError):
        measure.eye_height_mv(t, v, UI, T0, bits)


# ----------------------------------------------------------------------------
# Edges and sampling offset
# ----------------------------------------------------------------------------

def test_edge_time_of_a_linear_ramp():
    t = np.linspace(0, 2e-9, 2001)
    v = np.interp(t, [0, 0.5e-9, 0.6e-9, 1.2e-9, 1.4e-9, 2e-9], [0, 0, 1, 1, 0, 0])
    assert measure.edge_time(t, v, 0, 1, rising=True) == pytest.approx(60e-12, rel=0.02)
    assert measure.edge_time(t, v, 0, 1, rising=False) == pytest.approx(120e-12, rel=0.02)
    assert measure.crossings(t, v, 0.5, rising=True)[0] == pytest.approx(0.55e-9, abs=1e-12)
    assert measure.crossings(t, v, 0.5, rising=False)[0] == pytest.approx(1.3e-9, abs=1e-12)


def test_settled_crossings_leave_out_a_blip_on_a_plateau():
    # 1010 at 625 ps a bit: rises at 0.2 and 1.45 ns, each fall pausing on a
    # plateau with a blip across the middle; the first rise is too close to
    # the start of the wave to count
    t = np.linspace(0, 2.5e-9, 25001)
    corners_t = [0, 0.15e-9, 0.25e-9, 0.8e-9, 0.85e-9, 0.88e-9, 0.90e-9, 0.92e-9, 0.95e-9, 1.05e-9,
                 1.4e-9, 1.5e-9, 2.05e-9, 2.1e-9, 2.13e-9, 2.15e-9, 2.17e-9, 2.2e-9, 2.3e-9, 2.5e-9]
    corners_v = [0, 0, 1, 1, 0.45, 0.45, 0.55, 0.45, 0.45, 0,
                 0, 1, 1, 0.45, 0.45, 0.55, 0.45, 0.45, 0, 0]
    v = np.interp(t, corners_t, corners_v)
    every_rise = measure.crossings(t, v, 0.5, rising=True)
    assert every_rise[-1] == pytest.approx(2.14e-9, abs=1e-12)
    rises = measure.settled_crossings(t, v, 0.5, 312.5e-12, rising=True)
    assert rises == pytest.approx([1.45e-9], abs=1e-12)
    falls = measure.settled_crossings(t, v, 0.5, 312.5e-12, rising=False)
    assert falls.size == 0
    falls = measure.settled_crossings(t, v, 0.5, 40e-12, rising=False)
    assert falls * 1e9 == pytest.approx([0.8 + 0.05 / 1.1, 2.05 + 0.05 / 1.1], abs=1e-3)


def test_settled_crossings_refuse_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.settled_crossings(t, t, 0.5, 0)
    with pytest.raises(MeasureError):
        measure.settled_crossings(t[:1], t[:1], 0.5, 1e-12)
    with pytest.raises(MeasureError):
        measure.settled_crossings(t[::-1], t, 0.5, 1e-12)


def test_edge_time_ignores_a_dip_after_the_edge():
    # a POD pad rises through 80%, dips back below it and settles: one 200 ps edge
    t = np.linspace(0, 4e-9, 4001)
    v = np.interp(t, [0, 0.5e-9, 0.833e-9, 0.9e-9, 1.0e-9, 1.2e-9, 2.5e-9, 2.833e-9, 4e-9],
                  [0, 0, 1.0, 0.75, 0.75, 1.0, 1.0, 0, 0])
    rise = measure.edge_time(t, v, 0, 1, rising=True)
    fall = measure.edge_time(t, v, 0, 1, rising=False)
    assert rise == pytest.approx(0.6 * 0.333e-9, rel=0.03)
    assert fall == pytest.approx(0.6 * 0.333e-9, rel=0.03)


def test_sample_offset_sign():
    centres = 1e-9 + np.arange(10) * UI
    assert measure.sample_offset(centres[::2] + 30e-12, centres, UI) == pytest.approx(30e-12)
    assert measure.sample_offset(centres[1::2] - 30e-12, centres, UI) == pytest.approx(-30e-12)
    with pytest.raises(MeasureError):
        measure.sample_offset([], centres, UI)


def test_pad_eye_centre_follows_a_late_arrival():
    # every edge 100 ps late: the centre moves by 100 ps, not 50 or 200, and not early
    bits = eye_bits()
    ones, zeros = levels(bits, {}, {})
    t, v = synthetic_eye(bits, ones, zeros)
    eye = measure.pad_eye(t + 100e-12, v, bits[:150], UI, vref=0.7, t_first=0.3e-9, t_last=2.5e-9, phases=125)
    assert eye["centre_times"][0] == pytest.approx(T0 + 100e-12 + UI / 2, abs=6e-12)
    assert np.diff(eye["centre_times"]) == pytest.approx(np.full(149, UI))


@pytest.mark.parametrize("delay, expected", [(120e-12, 150e-12), (-120e-12, -90e-12), (300e-12, -295e-12)])
def test_sample_offset_of_an_edge_plus_a_sampling_delay(delay, expected):
    # edges 30 ps after each centre, instants a sampling delay later, wrapped to half a UI
    centres = 1e-9 + np.arange(20) * UI
    edges = centres[::2] + 30e-12
    assert measure.sample_offset(edges + delay, centres, UI) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("case", ["nan", "2-D", "no centres", "outside"])
def test_sample_offset_of_garbled_input_fails(case):
    centres = 1e-9 + np.arange(10) * UI
    instants = centres[::2] + 30e-12
    if case == "nan":
        instants = np.where(np.arange(instants.size) == 2, np.nan, instants)
    elif case == "2-D":
        instants = instants[None, :]
    elif case == "no centres":
        centres = np.array([])
    else:
        instants = instants + 20e-9
    with pytest.raises(MeasureError):
        measure.sample_offset(instants, centres, UI)


@pytest.mark.parametrize("value, expected", [(700e-12, 75e-12), (-400e-12, 225e-12), (312e-12, 312e-12),
                                             (-312e-12, -312e-12), (1250e-12, 0.0)])
def test_wrapped_folds_into_half_a_period(value, expected):
    assert measure.wrapped(value, UI) == pytest.approx(expected, abs=1e-18)


def test_grid_offset_known_answer_both_signs():
    times = 5e-9 + np.arange(40) * 2 * UI
    assert measure.grid_offset(times + 40e-12, 5e-9, 2 * UI, 5e-9, 60e-9) == pytest.approx(40e-12)
    assert measure.grid_offset(times - 40e-12, 5e-9, 2 * UI, 5e-9, 60e-9) == pytest.approx(-40e-12)
    # a reference many periods away gives the same offset
    assert measure.grid_offset(times + 40e-12, 5e-9 - 7 * 2 * UI, 2 * UI, 5e-9, 60e-9) == pytest.approx(40e-12)


@pytest.mark.parametrize("case", ["empty window", "nan", "reversed window", "no period"])
def test_grid_offset_of_garbled_input_fails(case):
    times = 5e-9 + np.arange(40) * 2 * UI
    start, stop, period = 5e-9, 60e-9, 2 * UI
    if case == "empty window":
        start, stop = 80e-9, 90e-9
    elif case == "nan":
        times = np.where(np.arange(times.size) == 3, np.nan, times)
    elif case == "reversed window":
        start, stop = stop, start
    else:
        period = 0.0
    with pytest.raises(MeasureError):
        measure.grid_offset(times, 5e-9, period, start, stop)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_energy_of_a_known_current():
    t = np.linspace(0, 20e-9, 2001)
    current = np.where((t > 4.5e-9) & (t < 15.5e-9), 10e-3, 50e-3)
    energy = measure.energy_pj_per_bit(t, [current], [1.8], 5e-9, 15e-9, 16)
    assert energy == pytest.approx(1.8 * 10e-3 * 10e-9 / 16 * 1e12, rel=1e-3)


def test_energy_counts_a_returning_source_negative():
    t = np.linspace(0, 10e-9, 101)
    delivered = np.full(t.size, 10e-3)
    returned = np.full(t.size, -4e-3)
    energy = measure.energy_pj_per_bit(t, [delivered, returned], [1.8, 1.8], 0, 10e-9, 10)
    assert energy == pytest.approx(1.8 * 6e-3 * 10e-9 / 10 * 1e12, rel=1e-6)
    spice_branch = -delivered
    assert measure.energy_pj_per_bit(t, [spice_branch], [1.8], 0, 10e-9, 10) < 0


@pytest.mark.parametrize("case", ["window", "bits", "mismatch", "nan", "count"])
def test_energy_rejects_bad_input(case):
    t = np.linspace(0, 10e-9, 101)
    currents, voltages = [np.full(t.size, 1e-3)], [1.8]
    start, stop, bits = 1e-9, 9e-9, 8
    if case == "window":
        stop = 11e-9
    elif case == "bits":
        bits = 0
    elif case == "mismatch":
        currents = [np.full(t.size - 1, 1e-3)]
    elif case == "nan":
        currents[0][5] = np.nan
    elif case == "count":
        voltages = [1.8, 1.8]
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(t, currents, voltages, start, stop, bits)


# ----------------------------------------------------------------------------
# Simulator log
# ----------------------------------------------------------------------------

def test_echo_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: bench\nterm_ohm_dc = 5.998e+01\nterm_ohm_dc_x = 3\n")
    assert measure.read_echo(log, "term_ohm_dc") == pytest.approx(59.98)


@pytest.mark.parametrize("text", ["", "term_ohm_dc = \n", "term_ohm_dc = abc\n", "term_ohm_dc = nan\n",
                                  "term_ohm_dc = 1\nterm_ohm_dc = 2\n"])
def test_echo_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_echo(log, "term_ohm_dc")


def test_echo_of_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_echo(tmp_path / "none.log", "term_ohm_dc")
