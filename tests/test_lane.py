# ============================================================================
# test_lane.py  Word comparison and reference figure of the lane bench
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

from stelpa import measure  # noqa: E402


# ----------------------------------------------------------------------------
# Word comparison
# ----------------------------------------------------------------------------

def sent():
    bits = measure.prbs(7, lane.WORD_COUNT * 16)
    return bits, measure.bits_to_words(bits)


def returned(bits, lag, filler=0):
    """Words at word_out, lag bits after the first word sent."""
    stream = np.concatenate([np.full(lag, filler, dtype=np.uint8), bits])
    return list(measure.bits_to_words(stream[:lane.WORD_COUNT * 16]))


@pytest.mark.parametrize("rotation", [0, 10, 15])
def test_the_stream_sent_locks_at_the_gearbox_delay(rotation):
    bits, words = sent()
    result = lane.compare_received(words, returned(bits, lane.WORD_DELAY * 16 + rotation))
    assert result["locked"] and result["bit_errors"] == 0
    assert (result["delay"], result["rotation"]) == (lane.WORD_DELAY, rotation)
    assert result["bits_checked"] >= 254
    assert result["first_sent_bit"] >= lane.TX_FILL_WORDS * 16


def test_free_running_prbs7_never_shows_the_gearbox_delay_unless_it_is_the_data():
    bits, words = sent()
    true_lags = set(range(lane.WORD_DELAY * 16, lane.WORD_DELAY * 16 + 16))
    passes = []
    long_run = measure.prbs(7, 3 * 127 + lane.WORD_COUNT * 16)
    for phase in range(127):
        stream = long_run[phase:phase + lane.WORD_COUNT * 16]
        result = lane.compare_received(words, list(measure.bits_to_words(stream)))
        if result["locked"] and result["delay"] == lane.WORD_DELAY and result["bit_errors"] == 0:
            passes.append(result["delay"] * 16 + result["rotation"])
    # a phase that passes is the sent stream at a lag of the gearbox delay
    assert set(passes) <= true_lags and len(passes) == 16


@pytest.mark.parametrize("level", [0, 0xFFFF])
def test_a_stuck_output_fails(level):
    _, words = sent()
    result = lane.compare_received(words, [level] * lane.WORD_COUNT)
    assert not result["locked"]


@pytest.mark.parametrize("words_late", [-1, 1])
def test_a_stream_rotated_by_a_word_fails_the_delay(words_late):
    bits, words = sent()
    result = lane.compare_received(words, returned(bits, (lane.WORD_DELAY + words_late) * 16 + 4))
    assert result["locked"]
    assert result["delay"] != lane.WORD_DELAY


def test_a_stream_rotated_beyond_the_search_fails_the_lock():
    bits, words = sent()
    result = lane.compare_received(words, returned(bits, (lane.WORD_DELAY + 3) * 16))
    assert not result["locked"]


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def test_reference_error_of_a_settling_reference():
    time = np.arange(0, 200e-9, 10e-12)
    vref = 1.144 - 0.02 * np.exp(-time / 20e-9)
    error = lane.reference_error_mv(time, vref, 20e-9, 180e-9)
    # first word's mean lies about 20 mV x e^-1.25 below the final level
    assert error == pytest.approx(20 * np.exp(-1.0) * 20 / 10 * (1 - np.exp(-0.5)), rel=0.05)


def test_reference_error_ignores_ripple_within_a_word():
    time = np.arange(0, 200e-9, 5e-12)
    vref = 1.144 + 0.003 * np.sin(2 * np.pi * time / 1.25e-9)
    assert lane.reference_error_mv(time, vref, 20e-9, 180e-9) < 0.1


@pytest.mark.parametrize("start, stop", [(20e-9, 25e-9), (20e-9, 300e-9)])
def test_reference_error_needs_a_window_inside_the_run(start, stop):
    time = np.arange(0, 200e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        lane.reference_error_mv(time, np.full(time.size, 1.1), start, stop)


def test_codes_out_of_range_fail():
    for codes in ({"vref": 128, "deskew": 0, "tap": 0, "slip": 0}, {"vref": 1, "deskew": 0, "tap": 0},
                  {"vref": 1, "deskew": 0, "tap": 32, "slip": 0}, {"vref": 1.0, "deskew": 0, "tap": 0, "slip": 0}):
        with pytest.raises(lane.BenchError):
            lane.check_codes(codes)


def test_reference_level_of_the_end_codes():
    assert lane.vref_level(0, 1.8) == pytest.approx(0.55 * 1.8)
    assert lane.vref_level(127, 1.8) == pytest.approx(0.90 * 1.8)


# ----------------------------------------------------------------------------
# Report on synthetic waveforms
# ----------------------------------------------------------------------------

STEP = 10e-12
CKW_EDGE = 8.37e-9
ROTATION = 10
FLIGHT_UI = 20
CLOCK_LATE = 30e-12


def square(time, first_rise, period, high=1.8):
    phase = np.mod(time - first_rise, period)
    return np.where((time >= first_rise) & (phase < period / 2), high, 0.0)


def bit_wave(time, bits, start, low, high):
    index = np.floor((time - start) / lane.UI).astype(int)
    level = np.where(bits[np.clip(index, 0, bits.size - 1)] == 1, high, low)
    return np.where(index < 0, high, level)


def synthetic_waves(lag_bits=lane.WORD_DELAY * 16 + ROTATION):
    time = np.arange(0.0, lane.STOP_TIME, STEP)
    bits, _ = sent()
    waves = {"time": time, "v(ckw)": square(time, CKW_EDGE, lane.WORD_PERIOD)}
    stream = np.concatenate([np.zeros(lag_bits, dtype=np.uint8), bits])
    words = measure.bits_to_words(stream[:(lane.WORD_COUNT + 2) * 16])
    slot = np.clip(np.floor((time - CKW_EDGE) / lane.WORD_PERIOD).astype(int), 0, words.size - 1)
    for bit in range(16):
        waves[f"v(wout{bit})"] = np.where((words[slot] >> bit) & 1, 1.8, 0.0)
    tx_start = CKW_EDGE + 2 * lane.UI
    rx_start = CKW_EDGE + FLIGHT_UI * lane.UI
    waves["v(txpad)"] = bit_wave(time, bits, tx_start, 0.72, 1.8)
    waves["v(rxpad)"] = bit_wave(time, bits, rx_start, 0.9, 1.5)
    waves["v(vref)"] = np.full(time.size, 1.2)
    centre = rx_start + lane.UI / 2 + CLOCK_LATE
    waves["v(cke)"] = square(time, centre, 2 * lane.UI)
    waves["v(cko)"] = square(time, centre + lane.UI, 2 * lane.UI)
    waves["i(vsupply_vdd)"] = np.full(time.size, -10e-3)
    waves["i(vsupply_vddq)"] = np.full(time.size, -20e-3)
    waves["v(iin)"] = np.full(time.size, 0.6)
    return waves, tx_start, rx_start


def synthetic_report(waves):
    settings = {"corner": "tt", "vdd": 1.8, "vddq": 1.8}
    timing = {"edge_rise": 240e-12, "edge_fall": 200e-12, "ckw_edge": CKW_EDGE,
              "ckw_period": lane.WORD_PERIOD, "pad_rise_phase": 100e-12}
    bits, words = sent()
    return lane.report(settings, timing, waves, bits, words)


def test_report_of_a_clean_lane():
    waves, tx_start, rx_start = synthetic_waves()
    figures = synthetic_report(waves)
    assert figures["missing"] == []
    assert (figures["word_lock"], figures["word_delay_words"], figures["word_rotation_bits"]) == \
        (1, lane.WORD_DELAY, ROTATION)
    assert figures["bit_errors"] == 0 and figures["bits_checked"] == 256
    first = figures["compared_first_bit"]
    # a sampling edge lies CLOCK_LATE after the centre of the bit it samples
    assert figures["sample_offset_ps"] == pytest.approx(CLOCK_LATE * 1e12, abs=11)
    assert figures["eye_height_mv"] == pytest.approx(600, abs=1)
    assert figures["eye_width_ui"] > 0.9
    assert figures["victim_start_s"] == pytest.approx(tx_start, abs=lane.UI / 2)
    assert rx_start + first * lane.UI <= figures["bit_arrival_s"] < rx_start + (first + 1) * lane.UI
    assert figures["reference_error_mv"] == pytest.approx(0, abs=1e-6)
    # 10 mA from 1.8 V and 20 mA from 1.8 V and 50 uA at 0.6 V, over 256 bits of 625 ps
    assert figures["energy_pj_per_bit"] == pytest.approx((0.018 + 0.036 + 30e-6) * 625e-12 * 1e12, rel=1e-3)
    assert figures["pad_time_s"][0] >= figures["bit_arrival_s"] - STEP
    assert figures["sample_times_s"].size == pytest.approx(256, abs=2)


def test_report_of_a_stream_a_word_late():
    waves, _, _ = synthetic_waves(lag_bits=(lane.WORD_DELAY + 1) * 16 + ROTATION)
    figures = synthetic_report(waves)
    assert figures["word_lock"] == 1 and figures["word_delay_words"] == lane.WORD_DELAY + 1


def test_report_of_a_stuck_lane():
    waves, _, _ = synthetic_waves()
    for bit in range(16):
        waves[f"v(wout{bit})"] = np.zeros(waves["time"].size)
    figures = synthetic_report(waves)
    assert figures["word_lock"] == 0 and figures["bit_errors"] > 64


def test_report_without_a_word_clock_fails():
    waves, _, _ = synthetic_waves()
    waves["v(ckw)"] = np.zeros(waves["time"].size)
    with pytest.raises(lane.BenchError):
        synthetic_report(waves)


def test_ideal_source_folds_its_own_window():
    timing = {"edge_rise": 240e-12, "edge_fall": 200e-12, "ckw_edge": CKW_EDGE,
              "ckw_period": lane.WORD_PERIOD, "pad_rise_phase": 100e-12}
    bits, words = sent()
    waves, _, _ = synthetic_waves()
    start = lane.ideal_victim_start(timing)
    assert CKW_EDGE + 2 * lane.WORD_PERIOD <= start < CKW_EDGE + 2 * lane.WORD_PERIOD + lane.UI
    sent_from = np.concatenate([np.zeros(lane.TX_FILL_WORDS * 16, dtype=np.uint8),
                                bits[lane.TX_FILL_WORDS * 16:]])
    waves["v(rxpad)"] = bit_wave(waves["time"], sent_from, start - lane.TX_FILL_WORDS * 16 * lane.UI
                                 + 3 * lane.UI, 0.9, 1.5)
    figures = lane.report({"corner": "tt", "vdd": 1.8, "vddq": 1.8}, timing, waves, bits, words,
                          ideal_victim=True)
    assert (figures["compared_first_bit"], figures["compared_bits"]) == (lane.IDEAL_FIRST_BIT, 256)
    assert figures["eye_height_mv"] == pytest.approx(600, abs=1)


def test_lane_deck_selects_klu_and_the_10_ps_step(tmp_path):
    timing = {"edge_rise": 240e-12, "edge_fall": 200e-12, "ckw_edge": CKW_EDGE,
              "ckw_period": lane.WORD_PERIOD, "pad_rise_phase": 100e-12}
    settings = {"corner": "tt", "vdd": 1.8, "vddq": 1.8, "header": tmp_path / "h", "netlist": tmp_path / "n"}
    bits, words = sent()
    neighbours = (measure.prbs(9, bits.size + 64), measure.prbs(11, bits.size + 64))
    deck = lane.lane_deck(settings, tmp_path, {"vref": 31, "deskew": 37, "tap": 31, "slip": 0}, timing,
                          words, neighbours, "", ("dq", "ck"))
    option = [line for line in deck.splitlines() if line.startswith(".option")]
    assert option and "klu" in option[0].split()
    assert ".tran 1.0e-11 2.5000e-07 0 1.0e-11 uic" in deck
    assert ".ic v(vref)=1.14378" in deck
