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

def sent():
    bits = measure.prbs(7, lane.WORD_COUNT * 16)
    return bits, measure.bits_to_words(bits)


def returned(bits, lag, filler=0, count=lane.WORD_COUNT):
    """count words at word_out, lag bits after the first word sent."""
    stream = np.concatenate([np.full(lag, filler, dtype=np.uint8), bits])
    return list(measure.bits_to_words(stream[:count * 16]))


@pytest.mark.parametrize("rotation, slip", [(0, 0), (10, 0), (15, 0), (10, 17), (1, 16), (13, 31)])
def test_the_stream_sent_locks_at_the_gearbox_delay(rotation, slip):
    bits, words = sent()
    lag = lane.WORD_DELAY * 16 + rotation + slip
    result = lane.compare_received(words, returned(bits, lag, count=lane.WORD_COUNT + 2), slip)
    assert result["locked"] and result["bit_errors"] == 0
    assert (result["delay"], result["rotation"]) == (lag // 16, lag % 16)
    assert result["delay_error"] == 0
    assert result["bits_checked"] >= 254
    assert result["first_sent_bit"] >= lane.TX_FILL_WORDS * 16


def test_a_slip_of_16_or_more_adds_a_word_by_itself():
    bits, words = sent()
    result = lane.compare_received(words, returned(bits, lane.WORD_DELAY * 16 + 11 + 17), 17)
    assert (result["delay"], result["rotation"], result["delay_error"]) == (lane.WORD_DELAY + 1, 12, 0)


@pytest.mark.parametrize("slip", [0, 17])
def test_free_running_prbs7_never_shows_the_gearbox_delay_unless_it_is_the_data(slip):
    bits, words = sent()
    true_lags = set(range(lane.WORD_DELAY * 16 + slip, lane.WORD_DELAY * 16 + slip + 16))
    passes = []
    long_run = measure.prbs(7, 3 * 127 + lane.WORD_COUNT * 16)
    for phase in range(127):
        stream = long_run[phase:phase + lane.WORD_COUNT * 16]
        result = lane.compare_received(words, list(measure.bits_to_words(stream)), slip)
        if result["locked"] and result["delay_error"] == 0 and result["bit_errors"] == 0:
            passes.append(result["delay"] * 16 + result["rotation"])
    # a phase that passes is the sent stream at a lag of the gearbox delay
    assert set(passes) <= true_lags and len(passes) == 16


@pytest.mark.parametrize("level", [0, 0xFFFF])
@pytest.mark.parametrize("slip", [0, 17])
def test_a_stuck_output_fails(level, slip):
    _, words = sent()
    result = lane.compare_received(words, [level] * lane.WORD_COUNT, slip)
    assert not result["locked"]


@pytest.mark.parametrize("words_late", [-1, 1])
@pytest.mark.parametrize("slip", [0, 17])
def test_a_stream_rotated_by_a_word_fails_the_delay(words_late, slip):
    bits, words = sent()
    result = lane.compare_received(words, returned(bits, (lane.WORD_DELAY + words_late) * 16 + 4 + slip), slip)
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


@pytest.mark.parametrize("slip", [0, 15, 16, 17, 31])
def test_the_run_returns_sixteen_words_at_the_latest_framing(slip):
    bits, words = sent()
    ckw_edge = 8.37e-9
    lag = lane.WORD_DELAY * 16 + 15 + slip
    # words at word_out until the last word-clock edge before the stop, as received_words reads them
    edges = ckw_edge + np.arange(40) * lane.WORD_PERIOD
    count = np.count_nonzero(edges < lane.stop_time(slip, ckw_edge)) - 1
    result = lane.compare_received(words, returned(bits, lag, count=count), slip)
    assert result["locked"] and result["bits_checked"] >= 256
    assert lane.stop_time(slip, ckw_edge) < lane.stop_time(slip, ckw_edge + 1e-9)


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
ROTATION = 10
SLIP = 17
FLIGHT_UI = 20
CLOCK_LATE = 30e-12


def square(time, first_rise, period, high=1.8):
    phase = np.mod(time - first_rise, period)
    return np.where((time >= first_rise) & (phase < period / 2), high, 0.0)


def bit_wave(time, bits, start, low, high):
    index = np.floor((time - start) / lane.UI).astype(int)
    level = np.where(bits[np.clip(index, 0, bits.size - 1)] == 1, high, low)
    return np.where(index < 0, high, level)


def synthetic_waves(lag_bits=lane.WORD_DELAY * 16 + ROTATION + SLIP):
    time = np.arange(0.0, lane.stop_time(SLIP, CKW_EDGE), STEP)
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
    return lane.report(settings, timing, waves, bits, words, SLIP)


def test_report_of_a_clean_lane():
    waves, tx_start, rx_start = synthetic_waves()
    figures = synthetic_report(waves)
    assert figures["missing"] == []
    lag = lane.WORD_DELAY * 16 + ROTATION + SLIP
    assert (figures["word_lock"], figures["word_delay_words"], figures["word_rotation_bits"]) == \
        (1, lag // 16, lag % 16)
    assert figures["word_delay_error_words"] == 0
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
    waves, _, _ = synthetic_waves(lag_bits=(lane.WORD_DELAY + 1) * 16 + ROTATION + SLIP)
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
                          ideal_victim=True)
    assert (figures["compared_first_bit"], figures["compared_bits"]) == (lane.IDEAL_FIRST_BIT, 256)
    assert figures["eye_height_mv"] == pytest.approx(600, abs=1)


def tt_deck(tmp_path):
    timing = {"edge_rise": 240e-12, "edge_fall": 200e-12, "ckw_edge": CKW_EDGE,
              "ckw_period": lane.WORD_PERIOD, "pad_rise_phase": 100e-12}
    settings = {"corner": "tt", "vdd": 1.8, "vddq": 1.8, "header": tmp_path / "h", "netlist": tmp_path / "n"}
    bits, words = sent()
    neighbours = (measure.prbs(9, bits.size + 64), measure.prbs(11, bits.size + 64))
    return lane.lane_deck(settings, tmp_path, {"vref": 31, "deskew": 37, "tap": 31, "slip": 17}, timing,
                          words, neighbours, "", ("dq", "ck"))


def test_lane_deck_selects_klu_and_the_10_ps_step(tmp_path):
    deck = tt_deck(tmp_path)
    option = [line for line in deck.splitlines() if line.startswith(".option")]
    assert option and "klu" in option[0].split()
    # 16 words after the latest lock at slip 17 end with the word-clock edge at 258.37 ns, from the operating point
    assert re.search(r"^\.tran 1\.0e-11 2\.5987e-07 0 1\.0e-11$", deck, re.M)
    assert " uic" not in deck and not re.search(r"^\.ic ", deck, re.M)
    assert re.search(r"^\.nodeset .*v\(vref\)=1\.14545", deck, re.M) and "v(xvref.tap127)=1.62149" in deck
    assert "v(xvref.csel3)=1.80000" in deck and "v(xvref.cselb3)=0.00000" in deck


def test_bench_sources_set_no_breakpoints(tmp_path):
    deck = tt_deck(tmp_path)
    for name in ("ck0", "ck0b", "ck90", "ck90b", "mate", "late"):
        assert f"bsrc_{name} src_{name} 0 v=pwl(time," in deck
        assert f"vsrc_{name} " not in deck
    assert " pulse(" not in deck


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
