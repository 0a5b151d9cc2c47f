# ============================================================================
# test_lane.py  Word comparison and reference figure of the lane bench
# ============================================================================

import importlib.util
import re
import subprocess
import sys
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

# first sent bit in the lane's FIFO, as the framing gives it at tt
FIRST_WRITTEN = 42


def sent():
    bits = measure.prbs(7, lane.WORD_COUNT * 16)
    return bits, measure.bits_to_words(bits)


def returned(bits, lag, filler=0, count=lane.WORD_COUNT, unwritten=0):
    """count words at word_out, lag bits after the first word sent, with the
    sent bits before unwritten lost as the lane's FIFO loses them."""
    bits = np.where(np.arange(bits.size) < unwritten, 0, bits).astype(np.uint8)
    stream = np.concatenate([np.full(lag, filler, dtype=np.uint8), bits])
    return list(measure.bits_to_words(stream[:count * 16]))


# the line's framing in bits, and the slip that returns whole words on it
@pytest.mark.parametrize("framing, slip", [(0, 0), (6, 26), (15, 17), (1, 31), (13, 3), (0, 16)])
def test_the_slip_that_fits_the_framing_returns_whole_words(framing, slip):
    bits, words = sent()
    lag = lane.WORD_DELAY * 16 + framing + slip
    result = lane.compare_received(words, returned(bits, lag, count=lane.WORD_COUNT + 2), slip)
    assert result["locked"] and result["bit_errors"] == 0
    assert (result["delay"], result["rotation"]) == (lag // 16, 0)
    assert result["delay_error"] == 0 and result["rotation_error"] == 0
    assert result["bits_checked"] >= 254
    assert result["first_sent_bit"] >= lane.TX_FILL_WORDS * 16


# Slip 26 fits a framing of 6 bits. Any other slip locks with no error at
# the right word delay, and only the rotation shows it, early below 26 and
# late above.
@pytest.mark.parametrize("slip, rotation, error", [(25, 15, -1), (20, 10, -6), (17, 7, 7), (12, 2, 2),
                                                   (27, 1, 1), (30, 4, 4), (18, 8, -8)])
def test_a_slip_that_misses_the_framing_fails_the_rotation(slip, rotation, error):
    bits, words = sent()
    lag = lane.WORD_DELAY * 16 + 6 + slip
    result = lane.compare_received(words, returned(bits, lag, count=lane.WORD_COUNT + 2), slip)
    assert result["locked"] and result["bit_errors"] == 0 and result["delay_error"] == 0
    assert result["rotation"] == rotation
    assert result["rotation_error"] == error != 0


@pytest.mark.parametrize("bits_early", [1, 3, 8])
def test_a_stream_rotated_early_or_late_gives_a_signed_rotation(bits_early):
    bits, words = sent()
    whole = lane.WORD_DELAY * 16 + 6 + 26
    early = lane.compare_received(words, returned(bits, whole - bits_early, count=lane.WORD_COUNT + 2), 26)
    late = lane.compare_received(words, returned(bits, whole + bits_early, count=lane.WORD_COUNT + 2), 26)
    assert early["locked"] and late["locked"]
    assert early["rotation_error"] == -bits_early
    assert late["rotation_error"] == (bits_early if bits_early < 8 else -8)


@pytest.mark.parametrize("rotation", [-1, 16, 3.0, None, True])
def test_a_garbled_rotation_fails(rotation):
    with pytest.raises(lane.BenchError):
        lane.rotation_error(rotation)


def test_a_slip_of_16_or_more_adds_a_word_by_itself():
    bits, words = sent()
    result = lane.compare_received(words, returned(bits, lane.WORD_DELAY * 16 + 11 + 17), 17)
    assert (result["delay"], result["rotation"], result["delay_error"]) == (lane.WORD_DELAY + 1, 12, 0)


@pytest.mark.parametrize("first_written", [0, FIRST_WRITTEN])
@pytest.mark.parametrize("slip", [0, 17])
def test_free_running_prbs7_never_shows_the_gearbox_delay_unless_it_is_the_data(slip, first_written):
    bits, words = sent()
    true_lags = set(range(lane.WORD_DELAY * 16 + slip, lane.WORD_DELAY * 16 + slip + 16))
    passes = []
    long_run = measure.prbs(7, 3 * 127 + lane.WORD_COUNT * 16)
    for phase in range(127):
        stream = long_run[phase:phase + lane.WORD_COUNT * 16]
        result = lane.compare_received(words, list(measure.bits_to_words(stream)), slip, first_written)
        if result["locked"] and result["delay_error"] == 0 and result["bit_errors"] == 0:
            passes.append(result["delay"] * 16 + result["rotation"])
    # a phase that passes is the sent stream at a lag of the gearbox delay
    assert set(passes) <= true_lags and len(passes) == 16


@pytest.mark.parametrize("first_written", [0, FIRST_WRITTEN])
@pytest.mark.parametrize("level", [0, 0xFFFF])
@pytest.mark.parametrize("slip", [0, 17])
def test_a_stuck_output_fails(level, slip, first_written):
    _, words = sent()
    result = lane.compare_received(words, [level] * lane.WORD_COUNT, slip, first_written)
    assert not result["locked"]


@pytest.mark.parametrize("first_written", [0, FIRST_WRITTEN])
@pytest.mark.parametrize("words_late", [-1, 1])
@pytest.mark.parametrize("slip", [0, 17])
def test_a_stream_rotated_by_a_word_fails_the_delay(words_late, slip, first_written):
    bits, words = sent()
    lag = (lane.WORD_DELAY + words_late) * 16 + 4 + slip
    result = lane.compare_received(words, returned(bits, lag, unwritten=first_written), slip, first_written)
    assert result["locked"]
    assert result["delay_error"] == words_late


def test_a_stream_rotated_beyond_the_search_fails_the_lock():
    bits, words = sent()
    result = lane.compare_received(words, returned(bits, (lane.WORD_DELAY + 3) * 16), 0)
    assert not result["locked"]


def test_the_slip_of_another_stream_fails_the_delay():
    # the stream of slip 0 judged as if the slip were 17
    bits, words = sent()
    result = lane.compare_received(words, returned(bits, lane.WORD_DELAY * 16 + 4), 17)
    assert not result["locked"] or result["delay_error"] != 0


@pytest.mark.parametrize("slip", [-1, 32, 3.0, None, True])
def test_a_garbled_slip_fails(slip):
    bits, words = sent()
    with pytest.raises(lane.BenchError):
        lane.compare_received(words, returned(bits, lane.WORD_DELAY * 16), slip)


@pytest.mark.parametrize("first_written", [0, 32, 33, FIRST_WRITTEN, 48])
@pytest.mark.parametrize("slip", [0, 15, 16, 17, 31])
def test_the_run_returns_sixteen_words_at_the_latest_framing(slip, first_written):
    bits, words = sent()
    ckw_edge = 8.37e-9
    lag = lane.WORD_DELAY * 16 + 15 + slip
    # words at word_out until the last word-clock edge before the stop, as received_words reads them
    edges = ckw_edge + np.arange(40) * lane.WORD_PERIOD
    count = np.count_nonzero(edges < lane.stop_time(slip, ckw_edge, first_written)) - 1
    result = lane.compare_received(words, returned(bits, lag, count=count, unwritten=first_written), slip,
                                   first_written)
    assert result["locked"] and result["bit_errors"] == 0 and result["bits_checked"] >= 256
    assert lane.stop_time(slip, ckw_edge) < lane.stop_time(slip, ckw_edge + 1e-9)


@pytest.mark.parametrize("first_written, skipped", [(0, 0), (32, 0), (33, 1), (FIRST_WRITTEN, 1), (48, 1)])
def test_a_skipped_word_lengthens_the_run_by_one_word(first_written, skipped):
    assert lane.stop_time(17, 8.37e-9, first_written) - lane.stop_time(17, 8.37e-9) == \
        pytest.approx(skipped * lane.WORD_PERIOD)


@pytest.mark.parametrize("slip", [0, 17, 31])
@pytest.mark.parametrize("rotation", [0, 9, 15])
def test_the_comparison_starts_at_the_first_written_word(slip, rotation):
    bits, words = sent()
    lag = lane.WORD_DELAY * 16 + rotation + slip
    stream = returned(bits, lag, count=lane.WORD_COUNT + 2, unwritten=FIRST_WRITTEN)
    result = lane.compare_received(words, stream, slip, FIRST_WRITTEN)
    assert result["locked"] and result["bit_errors"] == 0 and result["delay_error"] == 0
    assert (result["delay"], result["rotation"]) == (lag // 16, lag % 16)
    assert 48 <= result["first_sent_bit"] < 64
    # from the fill on, every 1 among the unwritten bits comes back as an error
    early = lane.compare_received(words, stream, slip)
    lost = bits[early["first_sent_bit"]:max(early["first_sent_bit"], FIRST_WRITTEN)]
    assert early["bit_errors"] == np.count_nonzero(lost)


@pytest.mark.parametrize("first_written", [-1, 3.0, None, True, 49, 80])
def test_a_garbled_or_too_late_first_written_bit_fails(first_written):
    bits, words = sent()
    with pytest.raises(lane.BenchError):
        lane.compare_received(words, returned(bits, lane.WORD_DELAY * 16), 0, first_written)
    with pytest.raises(lane.BenchError):
        lane.stop_time(0, 8.37e-9, first_written)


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


def test_string_levels_follow_the_ladder():
    levels = lane.string_levels(56, 1.8)
    step = 1.8 / 363
    assert levels["vref"] == pytest.approx(256 * step)
    assert levels["xvref.tap0"] == pytest.approx(200 * step)
    assert levels["xvref.tap127"] == pytest.approx(327 * step)
    assert levels["xvref.low1"] == pytest.approx(8 * step)
    assert levels["xvref.high2"] == pytest.approx(351 * step)
    # code 56 is fine code 0 of group 7, so group bus 7 carries vref
    assert levels["xvref.grp7"] == pytest.approx(levels["vref"])
    assert levels["xvref.grp0"] == pytest.approx(levels["xvref.tap0"])
    taps = [levels[f"xvref.tap{index}"] for index in range(128)]
    assert np.all(np.diff(taps) > 0) and len(levels) == 24 + 128 + 2 + 16 + 1 + 2 * 7 + 2 * 8 + 2 * 16
    # code 56: bits 3, 4 and 5 set, fine select 0, coarse select 7
    assert [levels[f"vrc{index}"] for index in range(7)] == [0, 0, 0, 1.8, 1.8, 1.8, 0]
    assert levels["xvref.c3b"] == 0 and levels["xvref.c0b"] == 1.8
    assert (levels["xvref.fsel0"], levels["xvref.fselb0"], levels["xvref.fsel1"]) == (1.8, 0, 0)
    assert (levels["xvref.csel7"], levels["xvref.cselb7"], levels["xvref.cselb6"]) == (1.8, 0, 1.8)


def test_string_levels_of_a_fine_code():
    levels = lane.string_levels(61, 1.8)
    assert levels["xvref.grp7"] == pytest.approx(levels["vref"])
    assert levels["xvref.grp2"] == pytest.approx(levels["xvref.tap21"])
    assert levels["xvref.grp6"] < levels["vref"] < levels["xvref.grp8"]


# ----------------------------------------------------------------------------
# Report on synthetic waveforms
# ----------------------------------------------------------------------------

STEP = 10e-12
CKW_EDGE = 8.37e-9
# a line framing of 15 bits, which slip 17 returns as whole words
FRAMING = 15
SLIP = 17
FLIGHT_UI = 20
CLOCK_LATE = 30e-12
SAMPLE_DELAY = 120e-12


def square(time, first_rise, period, high=1.8):
    phase = np.mod(time - first_rise, period)
    return np.where((time >= first_rise) & (phase < period / 2), high, 0.0)


def bit_wave(time, bits, start, low, high):
    index = np.floor((time - start) / lane.UI).astype(int)
    level = np.where(bits[np.clip(index, 0, bits.size - 1)] == 1, high, low)
    return np.where(index < 0, high, level)


def synthetic_waves(lag_bits=lane.WORD_DELAY * 16 + FRAMING + SLIP):
    time = np.arange(0.0, lane.stop_time(SLIP, CKW_EDGE, FIRST_WRITTEN), STEP)
    bits, _ = sent()
    waves = {"time": time, "v(ckw)": square(time, CKW_EDGE, lane.WORD_PERIOD)}
    written = np.where(np.arange(bits.size) < FIRST_WRITTEN, 0, bits).astype(np.uint8)
    stream = np.concatenate([np.zeros(lag_bits, dtype=np.uint8), written])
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
    waves["v(rxckp)"] = square(time, centre - 700e-12, 2 * lane.UI, high=0.3) + 1.05
    waves["v(rxckn)"] = 2.4 - waves["v(rxckp)"]
    waves["v(rck)"] = square(time, centre - 400e-12, 2 * lane.UI)
    waves["i(vsupply_vdd)"] = np.full(time.size, -10e-3)
    waves["i(vsupply_vddq)"] = np.full(time.size, -20e-3)
    waves["v(iin)"] = np.full(time.size, 0.6)
    return waves, tx_start, rx_start


def synthetic_report(waves, sample_delay=SAMPLE_DELAY):
    settings = {"corner": "tt", "vdd": 1.8, "vddq": 1.8}
    timing = {"edge_rise": 240e-12, "edge_fall": 200e-12, "ckw_edge": CKW_EDGE,
              "ckw_period": lane.WORD_PERIOD, "pad_rise_phase": 100e-12}
    bits, words = sent()
    return lane.report(settings, timing, waves, bits, words, SLIP, FIRST_WRITTEN, sample_delay=sample_delay)


def test_report_of_a_clean_lane():
    waves, tx_start, rx_start = synthetic_waves()
    figures = synthetic_report(waves)
    assert figures["missing"] == []
    lag = lane.WORD_DELAY * 16 + FRAMING + SLIP
    assert (figures["word_lock"], figures["word_delay_words"], figures["word_rotation_bits"]) == \
        (1, lag // 16, 0)
    assert figures["word_delay_error_words"] == 0 and figures["word_rotation_error_bits"] == 0
    assert figures["bit_errors"] == 0 and figures["bits_checked"] == 256
    first = figures["compared_first_bit"]
    # a cke rise lies CLOCK_LATE after the centre of the bit it samples, the instant SAMPLE_DELAY later
    assert figures["clock_offset_ps"] == pytest.approx(CLOCK_LATE * 1e12, abs=11)
    assert figures["sample_offset_ps"] == pytest.approx((CLOCK_LATE + SAMPLE_DELAY) * 1e12, abs=11)
    assert figures["sample_delay_ps"] == pytest.approx(SAMPLE_DELAY * 1e12)
    assert figures["eye_centre_s"] == pytest.approx(rx_start + (first + 0.5) * lane.UI, abs=11e-12)
    for name, late in (("clock_pad_times_s", -700e-12), ("rck_times_s", -400e-12), ("cke_times_s", 0.0)):
        times = figures[name]
        assert times.size == pytest.approx(128, abs=1)
        assert measure.grid_offset(times, rx_start + lane.UI / 2 + CLOCK_LATE + late, 2 * lane.UI,
                                   times[0], times[-1]) == pytest.approx(0, abs=STEP)
    assert figures["eye_height_mv"] == pytest.approx(600, abs=1)
    assert figures["eye_width_ui"] > 0.9
    assert figures["victim_start_s"] == pytest.approx(tx_start, abs=lane.UI / 2)
    assert rx_start + first * lane.UI <= figures["bit_arrival_s"] < rx_start + (first + 1) * lane.UI
    assert figures["reference_error_mv"] == pytest.approx(0, abs=1e-6)
    # 10 mA from 1.8 V and 20 mA from 1.8 V and 50 uA at 0.6 V, over 256 bits of 625 ps
    assert figures["energy_pj_per_bit"] == pytest.approx((0.018 + 0.036 + 30e-6) * 625e-12 * 1e12, rel=1e-3)
    assert figures["pad_time_s"][0] >= figures["bit_arrival_s"] - STEP
    assert figures["sample_times_s"].size == pytest.approx(256, abs=2)


@pytest.mark.parametrize("bits_late", [-3, -1, 1, 5])
def test_report_of_a_stream_rotated_early_or_late(bits_late):
    waves, _, _ = synthetic_waves(lag_bits=lane.WORD_DELAY * 16 + FRAMING + SLIP + bits_late)
    figures = synthetic_report(waves)
    assert figures["word_lock"] == 1 and figures["bit_errors"] == 0
    assert figures["word_rotation_error_bits"] == bits_late


def test_report_takes_the_rising_cke_edge():
    # cke high for 500 ps of its 1250: a falling edge would put the instant 500 ps later
    waves, _, rx_start = synthetic_waves()
    centre = rx_start + lane.UI / 2 + CLOCK_LATE
    phase = np.mod(waves["time"] - centre, 2 * lane.UI)
    waves["v(cke)"] = np.where((waves["time"] >= centre) & (phase < 500e-12), 1.8, 0.0)
    figures = synthetic_report(waves)
    assert figures["sample_offset_ps"] == pytest.approx((CLOCK_LATE + SAMPLE_DELAY) * 1e12, abs=11)


def test_report_without_a_sampling_delay_leaves_the_offset_missing():
    waves, _, _ = synthetic_waves()
    figures = synthetic_report(waves, sample_delay=None)
    assert "sample_offset_ps" not in figures
    assert any(text.startswith("sample offset") for text in figures["missing"])
    figures = synthetic_report(waves, sample_delay=float("nan"))
    assert "sample_offset_ps" not in figures


def test_report_without_the_clock_path_names_it_missing():
    waves, _, _ = synthetic_waves()
    del waves["v(rck)"]
    figures = synthetic_report(waves)
    assert "rck_times_s" not in figures
    assert any(text.startswith("clock path instants") for text in figures["missing"])
    assert "sample_offset_ps" in figures


def test_report_of_a_stream_a_word_late():
    waves, _, _ = synthetic_waves(lag_bits=(lane.WORD_DELAY + 1) * 16 + FRAMING + SLIP)
    figures = synthetic_report(waves)
    assert figures["word_lock"] == 1 and figures["word_delay_error_words"] == 1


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
    figures = lane.report({"corner": "tt", "vdd": 1.8, "vddq": 1.8}, timing, waves, bits, words, SLIP,
                          FIRST_WRITTEN, ideal_victim=True)
    assert (figures["compared_first_bit"], figures["compared_bits"]) == (lane.IDEAL_FIRST_BIT, 256)
    assert figures["eye_height_mv"] == pytest.approx(600, abs=1)


def tt_deck(tmp_path, stagger_off=False):
    timing = {"edge_rise": 240e-12, "edge_fall": 200e-12, "ckw_edge": CKW_EDGE,
              "ckw_period": lane.WORD_PERIOD, "pad_rise_phase": 100e-12}
    settings = {"corner": "tt", "vdd": 1.8, "vddq": 1.8, "header": tmp_path / "h", "netlist": tmp_path / "n"}
    bits, words = sent()
    neighbours = (measure.prbs(9, bits.size + 64), measure.prbs(11, bits.size + 64))
    resets = {"deserializer": 20.3e-9, "fifo": 33.4e-9, "first_written_bit": FIRST_WRITTEN}
    bias = {"iin": 0.69094, "xbias.nin": 0.07976}
    return lane.lane_deck(settings, tmp_path, {"vref": 31, "deskew": 37, "tap": 31, "slip": 17}, timing,
                          words, neighbours, "", ("dq", "ck"), resets, bias, stagger_off=stagger_off)


def source_points(deck, name):
    """Time and level points of a bench B source, with the deck's lines before
    and after it."""
    lines = deck.splitlines()
    first = lines.index(f"bsrc_{name} src_{name} 0 v=pwl(time,")
    last = first + 1
    while lines[last].startswith("+ "):
        last += 1
    body = "".join(line[2:] for line in lines[first + 1:last]).rstrip(")")
    points = np.array([float(value) for value in body.split(",")]).reshape(-1, 2)
    return points, lines[:first] + lines[last:]


def test_lane_deck_selects_klu_and_the_10_ps_step(tmp_path):
    deck = tt_deck(tmp_path)
    option = [line for line in deck.splitlines() if line.startswith(".option")]
    assert option and "klu" in option[0].split()
    # 16 words after the latest lock at slip 17, less the unwritten word, end with the word-clock
    # edge at 268.37 ns, from the operating point
    assert re.search(r"^\.tran 1\.0e-11 2\.6987e-07 0 1\.0e-11$", deck, re.M)
    assert " uic" not in deck


def test_reference_dac_held_for_the_operating_point(tmp_path):
    deck = tt_deck(tmp_path)
    held = " ".join(re.findall(r"^\.ic (.*)$", deck, re.M)).split()
    # string, group buses, vref, code bits and decoder outputs at code 31
    assert "v(vref)=1.14545" in held and "v(xvref.tap127)=1.62149" in held
    assert "v(xvref.grp3)=1.14545" in held and "v(xvref.grp4)=1.18512" in held
    assert "v(xvref.csel3)=1.80000" in held and "v(xvref.cselb3)=0.00000" in held
    assert "v(xvref.fsel7)=1.80000" in held and "v(vrc5)=0.00000" in held
    assert "v(xvref.c0b)=0.00000" in held and "v(xvref.c5b)=1.80000" in held
    assert len(held) == len(lane.string_levels(31, 1.8)) + len(lane.BIAS_HELD)
    assert not re.search(r"^\.nodeset ", deck, re.M)


def test_bias_cell_held_for_the_operating_point(tmp_path):
    deck = tt_deck(tmp_path)
    held = " ".join(re.findall(r"^\.ic (.*)$", deck, re.M)).split()
    assert "v(iin)=0.69094" in held and "v(xbias.nin)=0.07976" in held


def test_deserializer_and_fifo_resets_come_from_the_framing(tmp_path):
    deck = tt_deck(tmp_path)
    assert re.search(r"^xdes de_rx do_rx cke cko desrst q0 ", deck, re.M)
    assert re.search(rf"^vsrc_desrst src_desrst 0 pwl\(0 1\.8 {20.3e-9 - lane.RESET_PIN_DELAY:.4e} 1\.8 ", deck, re.M)
    assert re.search(r"^xbuf_desrst desrst_in 0 0 vddl vddl desrst sky130_fd_sc_hd__buf_2$", deck, re.M)
    assert re.search(r"^vsrc_fiforst src_fiforst 0 pwl\(0 1\.8 3\.3400e-08 1\.8 3\.3500e-08 0\)$", deck, re.M)
    # the transmit clocks and the logic keep the power-on reset
    assert re.search(r"^xtxclk ck0 ck0b ck90 ck90b sel90 por ", deck, re.M)


class FixedFraming:
    release_edge, q0_class = 4, 0

    def release(self, deskew):
        return 11.0e-9 + deskew * 1e-11

    def first_written_bit(self, deskew):
        if deskew > 110:
            raise train.TrainError("the lane's first written byte lies off the byte grid")
        return 34

    def fifo_release(self, deskew, logic_reset):
        if deskew > 100:
            raise train.TrainError("no FIFO reset release fits between the resets")
        return logic_reset + 12e-9


def test_reset_releases_are_placed_from_the_word_clock_edge():
    resets = lane.reset_releases(FixedFraming(), 30, 8.37e-9)
    assert resets["deserializer"] == pytest.approx(8.37e-9 + 11.3e-9)
    assert resets["fifo"] == pytest.approx(lane.POR_RELEASE + lane.RESET_PIN_DELAY + 12e-9)
    assert resets["first_written_bit"] == 34
    for deskew in (105, 120):
        with pytest.raises(lane.BenchError):
            lane.reset_releases(FixedFraming(), deskew, 8.37e-9)


def test_bench_sources_set_no_breakpoints(tmp_path):
    deck = tt_deck(tmp_path)
    for name in ("ck0", "ck0b", "ck90", "ck90b", "mate", "late"):
        assert f"bsrc_{name} src_{name} 0 v=pwl(time," in deck
        assert f"vsrc_{name} " not in deck
    assert " pulse(" not in deck


def test_staggering_off_moves_only_the_late_neighbour_half_a_ui_earlier(tmp_path):
    pairwise, off = tt_deck(tmp_path), tt_deck(tmp_path, stagger_off=True)
    late, rest = source_points(pairwise, "late")
    late_off, rest_off = source_points(off, "late")
    assert rest_off == rest
    mate, _ = source_points(pairwise, "mate")
    assert np.array_equal(source_points(off, "mate")[0], mate)

    # The level before the first edge stays at 0 s and every edge moves by
    # half a UI, within the deck's six digits (1 ps at 100 ns).
    assert late_off.shape == late.shape and np.array_equal(late_off[:, 1], late[:, 1])
    assert late_off[0, 0] == late[0, 0] == 0
    assert late[1:, 0] - late_off[1:, 0] == pytest.approx(np.full(len(late) - 1, lane.UI / 2), abs=1.01e-12)


def test_staggering_off_puts_both_neighbours_in_phase():
    timing = {"edge_rise": 240e-12, "edge_fall": 200e-12, "pad_rise_phase": 100e-12}
    edge, (mate, late) = lane.neighbour_timing(timing)
    edge_off, (mate_off, late_off) = lane.neighbour_timing(timing, stagger_off=True)
    assert edge == edge_off == pytest.approx(220e-12 / 0.6)
    assert late - mate == pytest.approx(312.5e-12) and mate_off == late_off == mate


@pytest.mark.parametrize("argv", [["lane.py", "--stagger-off"], ["lane.py", "--stagger-off", "--analyse"]])
def test_staggering_off_without_its_codes_fails(tmp_path, monkeypatch, argv):
    monkeypatch.setattr(sys, "argv", argv)
    with pytest.raises(lane.BenchError):
        lane.stagger_off_codes(tmp_path)
    if "--analyse" in argv:
        (tmp_path / "codes_off.json").write_text('{"vref": 53, "deskew": 30, "tap": 31}')
        with pytest.raises(lane.BenchError):
            lane.stagger_off_codes(tmp_path)


def test_clock_source_has_the_pulse_waveform():
    text = lane.clock_sources(1.8, 20e-9)
    body = text[text.index("bsrc_ck90 "):text.index("bsrc_ck90b")].split("pwl(time,")[1]
    numbers = [float(value) for value in re.findall(r"[-0-9.]+e[-+][0-9]+|[-0-9.]+", body)]
    points = np.array(numbers).reshape(-1, 2)
    # a quarter period late, 80 ps edges, 1.25 ns period, high from 50% to 50% for half of it
    probe = np.array([0.9, 0.8125 + 0.04, 0.8125 + 0.6, 0.8125 + 0.625 + 0.04, 0.8125 + 1.25 + 0.04]) * 1e-9
    assert np.interp(probe, points[:, 0], points[:, 1]) == pytest.approx([1.8, 0.9, 1.8, 0.9, 0.9])
    assert np.interp(0.8e-9, points[:, 0], points[:, 1]) == 0
    complement = text[text.index("bsrc_ck90b"):text.index("rsrc_ck90 ")].split("pwl(time,")[1]
    assert complement.split(",")[1] == "1.8000"


# ----------------------------------------------------------------------------
# CPU time of a run
# ----------------------------------------------------------------------------

def child_run(command):
    def run(deck, log):
        subprocess.run([sys.executable, "-c", command], check=True)
        Path(log).write_text("done\n")
    return run


def test_cpu_time_counts_the_simulator_not_the_clock(tmp_path, monkeypatch):
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4: pass"
    monkeypatch.setattr(lane, "run_ngspice", child_run(busy))
    lane.timed_ngspice(tmp_path / "busy.sp", tmp_path / "busy.log")
    assert 0.4 <= lane.cpu_seconds(tmp_path / "busy.log") < 0.7
    monkeypatch.setattr(lane, "run_ngspice", child_run("import time\ntime.sleep(0.6)"))
    lane.timed_ngspice(tmp_path / "idle.sp", tmp_path / "idle.log")
    assert lane.cpu_seconds(tmp_path / "idle.log") < 0.2


@pytest.mark.parametrize("text", [None, "", "nan\n", "0\n", "elapsed\n"])
def test_a_missing_or_garbled_cpu_time_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "lane.cpu").write_text(text)
    with pytest.raises(lane.BenchError):
        lane.cpu_seconds(tmp_path / "lane.log")


@pytest.mark.parametrize("vvp, libvvp", [("/tmp/Run/logic.vvp", "/usr/lib/libvvp.so"),
                                         ("/tmp/run/logic.vvp", "/usr/Lib/libvvp.so")])
def test_a_logic_path_with_capitals_fails(vvp, libvvp):
    with pytest.raises(lane.cosim.CosimError):
        lane.cosim.subcircuit(Path(vvp), Path(libvvp))
    text = lane.cosim.subcircuit(Path(vvp.lower()), Path(libvvp.lower()))
    assert f'sim_args=["{vvp.lower()}"]' in text


# ----------------------------------------------------------------------------
# Receive framing shared with the model
# ----------------------------------------------------------------------------

from stelpa import train  # noqa: E402

LATENCY = 8
ARRIVAL = 1.25e-9


def framing_params(q0_rise=2, qck_after_q0=10.133e-9, launch=8.6565e-9, step=12.4e-12):
    codes = np.arange(128)
    first_qck = qck_after_q0 - 5e-9 + (4 - q0_rise) % 4 * 1.25e-9
    return {"rx_framing": {"q0_rise_after_release": q0_rise, "qck_after_q0_s": qck_after_q0,
                           "first_qck_after_release_s": first_qck},
            "tx_framing": {"launch_s": launch, "ckr200_after_word_clock_s": 2.541e-9},
            "deskew": {"cke_s": list(2.1518e-9 + step * codes)},
            "ckrx": {"delay_s": 212.2e-12}, "slicer": {"sample_s": 15e-12}}


def model_writes(framing, code, count=24):
    """(write instant, q0 edge) of the bytes that stelpa_logic_tb's deserializer
    takes after its clear, worked out pop by pop as its Verilog does."""
    settings = framing.model_settings()
    phase = settings["clock_phase_ps"] + framing.tb_delay_ps(64)
    clear = 30000 + settings["clear_after_fall_ps"]
    # words pushed on word-clock falls from 20 ns, 16 decisions each from edge 8 - latency
    first_push = next(n for n in range(100) if 20000 + 10000 * n > clear)
    first_edge = 16 * first_push + 8 - LATENCY
    falls = [2600 + phase + 5000 * j for j in range(1, 200)]
    falls = [fall for fall in falls if fall > clear][:count]
    shift = framing.tb_delay_ps(code) - framing.tb_delay_ps(64)
    # queue position 8 p holds the pushed decision 8 p - queued
    return [((fall + 2500 + shift - 5000) * 1e-12, first_edge + 8 * taken - settings["queued_bits"])
            for taken, fall in enumerate(falls)]


@pytest.mark.parametrize("q0_rise", [0, 1, 2, 3])
@pytest.mark.parametrize("code", [0, 64, 127])
def test_model_deserializer_writes_each_byte_when_the_lane_does(q0_rise, code):
    framing = train.Framing(framing_params(q0_rise), LATENCY, 4.9e-12, ARRIVAL)
    writes = model_writes(framing, code)
    assert writes
    for instant, edge in writes:
        assert (edge - framing.q0_class) % 8 == 0
        assert instant == pytest.approx(framing.qck_rise(edge, code), abs=2e-12)
    assert framing.q0_class == (framing.release_edge + 2 * q0_rise) % 8


def test_model_framing_follows_the_launch():
    early = train.Framing(framing_params(launch=8.6565e-9), LATENCY, 4.9e-12, ARRIVAL)
    late = train.Framing(framing_params(launch=8.6565e-9 + 625e-12), LATENCY, 4.9e-12, ARRIVAL)
    # a bit later at the pads, so the same edge's byte is written a UI later in both
    assert late.qck_rise(40, 64) - early.qck_rise(40, 64) == pytest.approx(625e-12)
    edge = 8 * 10 + early.q0_class
    assert late.tb_write(edge, 64) - early.tb_write(edge, 64) == pytest.approx(625e-12, abs=2e-12) \
        or late.q0_class != early.q0_class


def test_model_queue_never_runs_dry():
    framing = train.Framing(framing_params(), LATENCY, 4.9e-12, ARRIVAL)
    assert framing._queue_slack(framing.release_edge) >= train.TB_QUEUE_MIN_BITS
    for code in (0, 127):
        writes = model_writes(framing, code)
        held = [edge for _, edge in writes]
        assert held == sorted(held)


@pytest.mark.parametrize("missing", ["q0_rise_after_release", "qck_after_q0_s", "first_qck_after_release_s"])
def test_framing_without_the_receive_block_fails(missing):
    params = framing_params()
    del params["rx_framing"][missing]
    with pytest.raises(train.TrainError):
        train.Framing(params, LATENCY, 4.9e-12, ARRIVAL)


def lane_read(framing, code, edge, fifo, logic_reset):
    """ckr200 rise that reads the byte of edge into the lane's RX gearbox, as
    stelpa_rx_gearbox does with its FIFO reset ending at fifo."""
    first_qck = framing.release(code) + framing.first_qck
    rise = int(round((framing.qck_rise(edge, code) - first_qck) / 5e-9)) + 1
    ckr200 = framing.ckr200 + 5e-9 * np.arange(-4, 200)
    # write pointers from qck rise 5 on, once the write reset has passed two qck rises
    assert fifo < first_qck + 2 * 5e-9 and fifo > ckr200[ckr200 > logic_reset][1]
    entry = (rise - 3) % 4
    first = int(np.argmax(ckr200 > fifo))
    reads = [ckr200[first + 2 + entry + 4 * turn] for turn in range(25)]
    return next(read for read in reads if read > framing.qck_rise(edge, code))


def model_read(framing, code, edge):
    """ckr200 rise that reads the byte of edge in stelpa_logic_tb, its FIFO reset
    ending on a word-clock rise: the byte of byte-clock rise m after it goes to
    entry m, read on ckr200 rise m + 2 after it."""
    release = 200e-9
    written = framing.tb_write(edge, code)
    rises = written + 5e-9 * np.arange(-120, 120)
    first_rise = rises[rises > release][0]
    first_read = release + 2.5e-9
    index = int(round((written - first_rise) / 5e-9))
    assert index >= 2
    return first_read + 10e-9 + 5e-9 * index


@pytest.mark.parametrize("code", [0, 30, 64, 100, 127])
@pytest.mark.parametrize("launch_shift", [0.0, 0.3e-9, 1.1e-9, 2.9e-9])
def test_lane_fifo_reads_each_byte_on_the_model_edge(code, launch_shift):
    framing = train.Framing(framing_params(launch=8.6565e-9 + launch_shift), LATENCY, 4.9e-12, ARRIVAL)
    logic_reset = 3.13e-9 - 8.37e-9
    fifo = framing.fifo_release(code, logic_reset)
    for edge in (framing.q0_class + 8 * turn for turn in range(60, 64)):
        lane_edge = lane_read(framing, code, edge, fifo, logic_reset)
        model_edge = model_read(framing, code, edge) - train.TB_CKR200_S + framing.ckr200
        assert lane_edge == pytest.approx(model_edge, abs=1e-12)
        assert 5e-9 < lane_edge - framing.qck_rise(edge, code) < 15e-9


@pytest.mark.parametrize("q0_rise, after_release", [(0, 24), (2, 28)])
@pytest.mark.parametrize("code", [0, 64, 127])
def test_first_written_bit_is_the_byte_of_qck_rise_5(q0_rise, after_release, code):
    framing = train.Framing(framing_params(q0_rise), LATENCY, 4.9e-12, ARRIVAL)
    edge = framing.first_written_bit(code) - framing.decision_offset(code)
    assert edge == framing.release_edge + after_release
    # the same byte that lane_read places on qck rise 5
    first_qck = framing.release(code) + framing.first_qck
    assert framing.qck_rise(edge, code) - first_qck == pytest.approx(4 * 5e-9, abs=1e-12)


def test_decision_offset_known_answer():
    framing = train.Framing(framing_params(), LATENCY, 4.9e-12, ARRIVAL)
    # 217.1 ps of clock path, 15 ps to the sample and the code's cke, less 1.25 ns of flight
    assert (framing.decision_offset(0), framing.decision_offset(64), framing.decision_offset(127)) == (1, 3, 4)


def test_first_written_bit_off_the_byte_grid_fails():
    framing = train.Framing(framing_params(), LATENCY, 4.9e-12, ARRIVAL)
    framing.first_qck += 0.3 * train.UI_S
    with pytest.raises(train.TrainError):
        framing.first_written_bit(64)


def test_pad_arrival_is_the_clock_crossing_in_whole_clock_periods():
    from stelpa.model import params as parameters
    from stelpa.model.link import clock_crossing_s
    development = parameters.development_set()
    arrival = train.pad_arrival_s(development)
    periods = (arrival - clock_crossing_s(development)) / (2 * train.UI_S)
    # a lone edge after a long run crosses some 80 ps after the toggling pair
    assert 0.3e-9 < arrival < 5e-9
    assert periods == pytest.approx(round(periods), abs=0.1)


def test_framing_of_a_set_without_the_receive_block_fails():
    from stelpa.model import params as parameters
    with pytest.raises(train.TrainError):
        train.framing_of(parameters.development_set())


# ----------------------------------------------------------------------------
# Timing agreement of model and lane
# ----------------------------------------------------------------------------

LINK_SPEC = importlib.util.spec_from_file_location("link_bench", ROOT / "benches/link.py")
link = importlib.util.module_from_spec(LINK_SPEC)
LINK_SPEC.loader.exec_module(link)


@pytest.mark.parametrize("model, lane_offset, expected", [(10e-12, -20e-12, 30e-12), (-20e-12, 10e-12, -30e-12),
                                                          (300e-12, -300e-12, -25e-12)])
def test_offset_error_is_model_less_lane(model, lane_offset, expected):
    assert link.offset_error(model, lane_offset) == pytest.approx(expected, abs=1e-18)


def timing_case(pad, rck, cke, centre):
    """Lane instants on a 1.25 ns grid from 20 ns, and a model that places
    each of them (and the eye centre) the given time later."""
    grid = 20e-9 + np.arange(100) * 2 * lane.UI
    lane_figures = {"pad_time_s": np.array([20e-9, 150e-9]), "eye_centre_s": 20.3e-9,
                    "clock_pad_times_s": grid + 100e-12, "rck_times_s": grid + 300e-12,
                    "cke_times_s": grid + 900e-12}
    base = 20e-9 - 10 * 2 * lane.UI
    model = {"centre_s": 20.3e-9 + 40 * lane.UI + centre,
             "clock": {"clock_pad_s": base + 100e-12 + pad, "rck_s": base + 300e-12 + rck,
                       "cke_s": base + 900e-12 + cke}}
    return model, lane_figures


@pytest.mark.parametrize("pad, rck, cke, centre", [(20e-12, 35e-12, -15e-12, -10e-12),
                                                    (-15e-12, 35e-12, 20e-12, 10e-12)])
def test_clock_path_errors_split_the_blocks(pad, rck, cke, centre):
    model, lane_figures = timing_case(pad, rck, cke, centre)
    found = link.clock_path_errors(model, lane_figures)
    assert found["clock_pad_error"] == pytest.approx(pad, abs=1e-16)
    assert found["rck_error"] == pytest.approx(rck, abs=1e-16)
    assert found["cke_error"] == pytest.approx(cke, abs=1e-16)
    assert found["ckrx_delay_error"] == pytest.approx(rck - pad, abs=1e-16)
    assert found["deskew_delay_error"] == pytest.approx(cke - rck, abs=1e-16)
    assert found["eye_centre_error"] == pytest.approx(centre, abs=1e-16)


def test_clock_path_errors_without_the_lane_instants_fail():
    model, lane_figures = timing_case(0, 0, 0, 0)
    del lane_figures["rck_times_s"]
    with pytest.raises(KeyError):
        link.clock_path_errors(model, lane_figures)
    model, lane_figures = timing_case(0, 0, 0, 0)
    lane_figures["cke_times_s"] = lane_figures["cke_times_s"] + 1e-6
    with pytest.raises(measure.MeasureError):
        link.clock_path_errors(model, lane_figures)


@pytest.mark.parametrize("mask, zeroed", [(0, []), (0x0001, [0]), (0x8004, [2, 15])])
def test_a_dq_that_training_failed_has_no_margin(mask, zeroed):
    margins = [0.1 + 0.01 * dq for dq in range(16)]
    found = link.untrained_margins(margins, mask)
    assert [dq for dq in range(16) if found[dq] == 0] == zeroed
    assert all(found[dq] == margins[dq] for dq in range(16) if dq not in zeroed)
    assert min(found) == (0 if zeroed else margins[0])


@pytest.mark.parametrize("margins, mask", [([0.2] * 15, 0), ([0.2] * 16, 1 << 16), ([0.2] * 16, -1)])
def test_untrained_margins_refuse_a_wrong_count_or_mask(margins, mask):
    with pytest.raises(link.LinkBenchError):
        link.untrained_margins(margins, mask)
