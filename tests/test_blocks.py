# ============================================================================
# test_blocks.py  Block measurements for the link model
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from stelpa import blocks
from stelpa.blocks import BlockError


# ----------------------------------------------------------------------------
# Waveform pieces
# ----------------------------------------------------------------------------

def test_step_response_samples_from_the_edge():
    time = np.linspace(0, 10e-9, 1001)
    value = np.clip((time - 2e-9) / 1e-9, 0, 1)
    samples = blocks.step_response(time, value, 2e-9, 2e-9, 0.5e-9)
    assert samples == pytest.approx([0, 0.5, 1, 1, 1], abs=1e-9)


def test_step_response_outside_or_garbled_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(BlockError):
        blocks.step_response(time, np.zeros(101), 9e-9, 2e-9, 0.5e-9)
    value = np.zeros(101)
    value[5] = np.nan
    with pytest.raises(BlockError):
        blocks.step_response(time, value, 1e-9, 2e-9, 0.5e-9)


def ramp(time, start, rising):
    level = np.clip((time - start) / 50e-12, 0, 1)
    return 0.02 * (level if rising else 1 - level)


def test_break_interval_sign_and_size():
    time = np.linspace(0, 2e-9, 4001)
    off, on = ramp(time, 0.3e-9, False), ramp(time, 0.5e-9, True)
    assert blocks.break_interval(time, off, on, 0.1e-9) == pytest.approx(0.2e-9, abs=2e-12)
    # the other device releasing late is an overlap
    off, on = ramp(time, 0.5e-9, False), ramp(time, 0.3e-9, True)
    assert blocks.break_interval(time, off, on, 0.1e-9) == pytest.approx(-0.2e-9, abs=2e-12)


def test_break_interval_still_current_fails():
    time = np.linspace(0, 2e-9, 101)
    with pytest.raises(BlockError):
        blocks.break_interval(time, np.full(101, 0.01), ramp(time, 0.3e-9, True), 0.1e-9)


def test_break_time_takes_the_longer_either_order():
    assert blocks.break_time(30e-12, 80e-12) == 80e-12
    assert blocks.break_time(80e-12, 30e-12) == 80e-12
    assert blocks.break_time(-20e-12, -5e-12) == 0.0
    with pytest.raises(BlockError):
        blocks.break_time(float("nan"), 0.0)


def test_source_waveform_behind_the_resistance():
    # 40 ohm source stepping 0 to 1.8 V into 50 ohm: pad and current follow
    source = np.concatenate([np.zeros(30), np.linspace(0, 1.8, 11), np.full(30, 1.8)])
    current = source / 90
    pad = current * 50
    level, ends = blocks.source_waveform(pad, current, 40.0, 1.8, 0.0, 1.0)
    assert level == pytest.approx(source / 1.8, abs=1e-9)
    assert ends["end"] == pytest.approx(1.0)
    # a falling source maps onto 1 to 0
    level, _ = blocks.source_waveform(pad[::-1], current[::-1], 40.0, 1.8, 1.0, 0.0)
    assert level[0] == pytest.approx(1.0) and level[-1] == pytest.approx(0.0)


def test_source_waveform_without_an_edge_fails():
    with pytest.raises(BlockError):
        blocks.source_waveform(np.full(50, 0.7), np.full(50, 0.01), 40.0, 1.8, 0.0, 1.0)
    with pytest.raises(BlockError):
        blocks.source_waveform(np.zeros(5), np.zeros(4), 40.0, 1.8, 0.0, 1.0)


# ----------------------------------------------------------------------------
# Logs and tables
# ----------------------------------------------------------------------------

def test_log_values_in_order():
    text = "vref 1 1.1\nnoise\nvref 0 1.0\nvref 2 1.2\n"
    assert blocks.log_values(text, "vref") == [1.0, 1.1, 1.2]


@pytest.mark.parametrize("text", ["vref 0 1.0\nvref 2 1.2\n", "vref 0 1.0\nvref 1 1.o\n",
                                  "vref 0 1.0\nvref 0 1.0\n", "vref 0 nan\n", ""])
def test_log_values_missing_or_garbled_fails(text):
    with pytest.raises(BlockError):
        blocks.log_values(text, "vref")


def test_block_value_missing_fails():
    assert blocks.block_value("block term 59.9\n", "term") == pytest.approx(59.9)
    with pytest.raises(BlockError):
        blocks.block_value("block term\n", "term")
    with pytest.raises(BlockError):
        blocks.block_value("block ron_pu 40\n", "term")


def test_vref_table_checks_the_decoder():
    ladder = list(0.99 + 0.005 * np.arange(128))
    checked = [ladder[code] for code in blocks.VREF_CHECK_CODES]
    assert blocks.vref_table(ladder, checked)[127] == pytest.approx(ladder[127])
    checked[3] = ladder[62]
    with pytest.raises(BlockError):
        blocks.vref_table(ladder, checked)
    with pytest.raises(BlockError):
        blocks.vref_table(ladder[:-1], checked)


def test_dac_levels_add_the_bits():
    unit = 9e-3
    measured = [1e-5] + [1e-5 + unit * 2 ** bit for bit in range(5)] + [1e-5 + 31 * unit]
    levels = blocks.dac_levels(measured)
    assert levels[5] == pytest.approx(1e-5 + 5 * unit)
    assert levels[31] == pytest.approx(1e-5 + 31 * unit)
    measured[6] *= 2
    with pytest.raises(BlockError):
        blocks.dac_levels(measured)
    with pytest.raises(BlockError):
        blocks.dac_levels(measured[:-1])


def test_tap_table_polarities():
    levels = np.arange(32) * 9e-3
    # at code 16, prior 1 raises the threshold by 100 mV, prior 0 lowers it by 80 mV
    taps = blocks.tap_table(levels, [0.0, 0.0, 0.100, -0.080], code=16)
    assert taps["taps"][16] == pytest.approx(0.090)
    assert taps["taps"][31] == pytest.approx(0.090 * 31 / 16)
    assert taps["taps"][0] == 0.0
    assert taps["tap_rising_polarity"] == pytest.approx(0.100)
    assert taps["tap_falling_polarity"] == pytest.approx(0.080)
    # the training code is the default
    code = blocks.TRAIN_TAP_CODE
    assert blocks.tap_table(levels, [0.0, 0.0, 0.100, -0.080])["taps"][code] == pytest.approx(0.090)
    # a tap of the wrong sign comes out negative
    assert blocks.tap_table(levels, [0.0, 0.0, -0.100, 0.080], code=16)["taps"][31] < 0
    with pytest.raises(BlockError):
        blocks.tap_table(levels[::-1], [0.0, 0.0, 0.1, -0.1], code=16)
    with pytest.raises(BlockError):
        blocks.tap_table(levels, [0.0, 0.0, 0.1], code=16)
    with pytest.raises(BlockError):
        blocks.tap_table(levels, [0.0, 0.0, 0.1, -0.1], code=0)


# ----------------------------------------------------------------------------
# Framing and clock path
# ----------------------------------------------------------------------------

def test_bit_framing_finds_the_offset():
    sent = [int(bit) for bit in np.random.default_rng(3).integers(0, 2, 80)]
    captured = [sent[6 + 8 * index:14 + 8 * index] for index in range(5)]
    assert blocks.bit_framing(captured, sent) == (6, 0)
    captured[2] = [1 - bit for bit in captured[2]]
    assert blocks.bit_framing(captured, sent) == (6, 1)


def test_bit_framing_garbled_fails():
    sent = [0, 1] * 20
    with pytest.raises(BlockError):
        blocks.bit_framing([[0, 1, 0]], sent)
    with pytest.raises(BlockError):
        blocks.bit_framing([], sent)
    with pytest.raises(BlockError):
        blocks.bit_framing([[1] * 8], sent)


def rx_waves(q0_rise, first_qck, clock_shift=0.0, odd=False):
    """Receive framing run: cke rising on the release, bytes at qck rises whose
    q0 is the decision of cke rise q0_rise after it, modulo a byte."""
    time = np.arange(0.0, blocks.RX_STOP, 5e-12)
    first = blocks.RX_CLOCK_START + blocks.CLOCK_EDGE / 2 + clock_shift
    period = blocks.CLOCK_PERIOD
    waves = {"time": time, "v(cke)": np.where((np.mod(time - first, period) < period / 2) & (time >= first), 1.8, 0.0)}
    release = int(round((blocks.RX_RELEASE - first) / period))
    bits = blocks.rx_frame_bits()
    qck = blocks.RX_RELEASE + first_qck + 5e-9 * np.arange(5)
    waves["v(qck_l)"] = np.zeros_like(time)
    levels = np.zeros((8, time.size))
    for index, at in enumerate(qck):
        waves["v(qck_l)"][(time >= at) & (time < at + 2.5e-9)] = 1.8
        offset = 2 * (release + q0_rise + 4 * index) + int(odd)
        inside = (time >= at - 2.5e-9) & (time < at + 2.5e-9)
        for bit in range(8):
            levels[bit, inside] = 1.8 * bits[(offset + bit) % len(bits)]
    for bit in range(8):
        waves[f"v(q{bit}_l)"] = levels[bit]
    return waves


@pytest.mark.parametrize("q0_rise", [0, 1, 2, 3])
def test_rx_framing_counts_q0_from_the_release_rise(q0_rise):
    figures = blocks.rx_frame_figures(rx_waves(q0_rise, 7.6e-9), 1.8)
    assert figures["rx_q0_rise_after_release"] == q0_rise
    assert figures["rx_first_qck_after_release"] == pytest.approx(7.6e-9, abs=10e-12)
    # qck of the second byte against the cke rise of its q0
    assert figures["rx_qck_after_q0"] == pytest.approx(7.6e-9 + 5e-9 - (q0_rise + 4) * 1.25e-9, abs=10e-12)


def test_rx_framing_on_an_odd_decision_or_off_the_rise_fails():
    with pytest.raises(BlockError, match="odd"):
        blocks.rx_frame_figures(rx_waves(1, 7.6e-9, odd=True), 1.8)
    with pytest.raises(BlockError, match="rise"):
        blocks.rx_frame_figures(rx_waves(1, 7.6e-9, clock_shift=0.6e-9), 1.8)


def square(time, first_rise, period, high, vdd=1.8):
    phase = np.mod(time - first_rise, period)
    wave = np.where((phase < high) & (time >= first_rise), vdd, 0.0)
    return wave


def pulses(time, rises, highs, edge=20e-12, vdd=1.8):
    """Pulses with linear edges centred on rises and rises + highs, so crossings interpolate exactly."""
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, highs):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (rise + high - edge / 2, vdd), (rise + high + edge / 2, 0.0)]
    at, level = zip(*points)
    return np.interp(time, at, level)


def drifting_clock(time, delays, highs):
    """Input crossings every period from CKRX_START and rck pulses at the given delays and high times."""
    period = blocks.CLOCK_PERIOD
    inputs = blocks.CKRX_START + 75e-12 + period * np.arange(len(delays))
    vdiff = pulses(time, inputs, [period / 2] * len(delays)) - 0.9
    rck = pulses(time, inputs + np.asarray(delays), highs)
    return {"time": time, "vdiff": vdiff, "v(rck)": rck}


def test_clock_path_delay_and_duty():
    time = np.arange(0, blocks.clock_path_stop(), 1e-12)
    count = blocks.CKRX_WARMUP + blocks.CKRX_CYCLES + 1
    waves = drifting_clock(time, [200e-12] * count, [blocks.UI + 10e-12] * count)
    figures = blocks.clock_path_figures(waves, 1.8)
    assert figures["ckrx_delay"] == pytest.approx(200e-12, abs=0.5e-12)
    assert figures["ckrx_duty_error"] == pytest.approx(10e-12, abs=0.5e-12)


def test_clock_path_leaves_out_the_warm_up():
    time = np.arange(0, blocks.clock_path_stop(), 1e-12)
    count = blocks.CKRX_WARMUP + blocks.CKRX_CYCLES + 1
    # a start-up that decays as the coupling does, 40 ps short and 80 ps long at the first edge
    decay = 0.6 ** np.arange(count) * (np.arange(count) < blocks.CKRX_WARMUP)
    delays = 275e-12 - 40e-12 * decay
    highs = blocks.UI - 5e-12 + 80e-12 * decay
    figures = blocks.clock_path_figures(drifting_clock(time, delays, highs), 1.8)
    assert figures["ckrx_delay"] == pytest.approx(275e-12, abs=0.5e-12)
    assert figures["ckrx_duty_error"] == pytest.approx(-5e-12, abs=0.5e-12)
    assert figures["ckrx_delay_spread"] < 0.5e-12


def test_clock_path_still_drifting_fails():
    time = np.arange(0, blocks.clock_path_stop(), 1e-12)
    count = blocks.CKRX_WARMUP + blocks.CKRX_CYCLES + 1
    delays = 200e-12 + 1e-12 * np.arange(count)
    with pytest.raises(BlockError, match="not settled"):
        blocks.clock_path_figures(drifting_clock(time, delays, [blocks.UI] * count), 1.8)


def test_clock_path_too_short_fails():
    time = np.arange(0, blocks.CKRX_START + 8.5 * blocks.CLOCK_PERIOD, 1e-12)
    with pytest.raises(BlockError, match="edges"):
        blocks.clock_path_figures(drifting_clock(time, [200e-12] * 9, [blocks.UI] * 9), 1.8)


def test_clock_path_without_output_fails():
    time = np.arange(0, blocks.clock_path_stop(), 1e-12)
    vdiff = square(time, blocks.CKRX_START, blocks.CLOCK_PERIOD, blocks.UI) - 0.9
    with pytest.raises(BlockError):
        blocks.clock_path_figures({"time": time, "vdiff": vdiff, "v(rck)": np.zeros_like(time)}, 1.8)


def tx_waves(de_first, do_first):
    time = np.arange(0, 24e-9, 2e-12)
    return {
        "time": time,
        "v(ckw)": square(time, 8.37e-9, 10e-9, 5e-9),
        "v(ck200)": square(time, 12.27e-9, 5e-9, 2.5e-9),
        "v(ckr200)": square(time, 10.91e-9, 5e-9, 2.5e-9),
        "v(ck800)": square(time, 0.77e-9, 1.25e-9, 0.625e-9),
        "v(de)": square(time, de_first, 5e-9, 1.25e-9),
        "v(do)": square(time, do_first, 5e-9, 1.25e-9),
    }


def test_tx_framing_launch_after_the_word_clock():
    figures = blocks.tx_frame_figures(tx_waves(16.64e-9, 30e-9), 1.8)
    # de rises 1.82 ns after the ck200 fall at 14.77 ns, the next ck800 rise is at 17.02 ns
    assert figures["tx_bit0_launch"] == pytest.approx(17.02e-9 - 8.37e-9, abs=5e-12)
    assert figures["ck200_after_word"] == pytest.approx(3.9e-9, abs=5e-12)


def test_tx_framing_bit_on_the_odd_phase_fails():
    with pytest.raises(BlockError):
        blocks.tx_frame_figures(tx_waves(19e-9, 16.64e-9), 1.8)


def test_tx_framing_with_the_serializer_high_from_power_up():
    # de high from 6.8 ns until bit 0 ends, as the unreset serializer left it at ss
    waves = tx_waves(16.64e-9, 30e-9)
    time = waves["time"]
    waves["v(de)"] = np.where((time > 6.8e-9) & (time < 16.64e-9), 1.8, waves["v(de)"])
    figures = blocks.tx_frame_figures(waves, 1.8)
    assert figures["tx_bit0_launch"] == pytest.approx(17.02e-9 - 8.37e-9, abs=5e-12)
    assert figures["ckr200_after_word"] == pytest.approx(10.91e-9 - 8.37e-9, abs=5e-12)


def test_tx_framing_skips_a_pulse_left_from_power_up():
    waves = tx_waves(16.64e-9, 30e-9)
    time = waves["time"]
    waves["v(de)"] = np.where((time > 15.2e-9) & (time < 15.6e-9), 1.8, waves["v(de)"])
    figures = blocks.tx_frame_figures(waves, 1.8)
    assert figures["tx_bit0_launch"] == pytest.approx(17.02e-9 - 8.37e-9, abs=5e-12)


def test_tx_framing_run_ending_inside_the_check_fails():
    waves = tx_waves(16.64e-9, 30e-9)
    short = waves["time"] < 19e-9
    with pytest.raises(BlockError):
        blocks.tx_frame_figures({name: wave[short] for name, wave in waves.items()}, 1.8)


NETLIST = """
.subckt stelpa_poddrv pu pdn pad vddq vss
xmpu1 npu1 gpu vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 $ leg
xrpu1 pad npu1 vss sky130_fd_pr__res_high_po_5p73 l=0.3
xmgp gpu nor vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15
xmda npda gpda vss vss
+ sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=7
xrda1 pad npda vss sky130_fd_pr__res_high_po_2p85 l=0.97
xmnl lga npda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_driver_legs_from_the_netlist():
    pullups, pulldowns = blocks.driver_legs(NETLIST)
    assert pullups == [("xmpu1", "sky130_fd_pr__pfet_01v8")]
    assert pulldowns == [("xmda", "sky130_fd_pr__nfet_01v8")]
    assert blocks.leg_current(pulldowns) == "@m.xdrv.xmda.msky130_fd_pr__nfet_01v8[id]"


def test_driver_legs_missing_fails():
    with pytest.raises(BlockError):
        blocks.driver_legs(NETLIST.replace("stelpa_poddrv", "stelpa_other"))
    with pytest.raises(BlockError):
        blocks.driver_legs(NETLIST.replace("xrda1 pad", "xrda1 nowhere"))


# ----------------------------------------------------------------------------
# Driver pattern and run length
# ----------------------------------------------------------------------------

def runs_of(bits):
    runs = [[bits[0], 1]]
    for bit in bits[1:]:
        if bit == runs[-1][0]:
            runs[-1][1] += 1
        else:
            runs.append([bit, 1])
    return runs


def test_driver_pattern_edges():
    bits = blocks.driver_bits()
    assert bits.index(1) == blocks.LEAD_BITS
    assert bits.index(0, blocks.LEAD_BITS) == blocks.LEAD_BITS + blocks.RUN_BITS
    # the long fall's far-pad response is over before the short runs start
    start = blocks.after_start()
    assert set(bits[blocks.LEAD_BITS + blocks.RUN_BITS:start]) == {0}
    assert (start - blocks.LEAD_BITS - blocks.RUN_BITS) * blocks.UI >= blocks.RESPONSE_SPAN
    assert bits[start:] == blocks.after_pattern()
    assert blocks.AFTER_GAP_BITS > blocks.AFTER_BITS

    # long-run edges on odd bits, and an edge after each short run on either parity
    runs, index = [], 0
    for level, length in runs_of(bits):
        runs.append((level, index, length))
        index += length
    gap = blocks.AFTER_GAP_BITS
    long_odd = {level for (_, _, before), (level, first, length) in zip(runs, runs[1:])
                if first % 2 == 1 and min(before, length) >= gap}
    short = {(1 - level, (first + length) % 2, length)
             for (_, _, before), (level, first, length), (_, _, after) in zip(runs, runs[1:], runs[2:])
             if length <= blocks.AFTER_BITS and min(before, after) >= gap}
    assert long_odd == {0, 1}
    assert short == {(level, odd, n) for level in (0, 1) for odd in (0, 1) for n in range(1, blocks.AFTER_BITS + 1)}

    # alternating bits at the end, with rises on even bits
    toggle = bits[-gap - blocks.TOGGLE_BITS:-gap]
    assert [length for _, length in runs_of(toggle)] == [1] * blocks.TOGGLE_BITS
    assert any(bits[m] == 1 and m % 2 == 0 for m in range(len(bits) - gap - blocks.TOGGLE_BITS, len(bits) - gap))


def bit_levels(time, bits, first, launch, ramp_s=100e-12):
    """0 to 1 level that follows the bits launch after their ck800 edges."""
    level = np.full(time.shape, float(bits[0]))
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            step = np.clip((time - first - index * blocks.UI - launch) / ramp_s + 0.5, 0, 1)
            level += step if bits[index] else -step
    return level


def driver_waves(stop, launch=450e-12):
    """ck800 from the first edge, the pad stepping 0.7 to 1.8 V launch after the pattern's edges."""
    time = np.arange(0, stop, 1e-12)
    vdd, first = 1.8, blocks.DRIVER_FIRST_EDGE
    rise = first + blocks.LEAD_BITS * blocks.UI
    fall = rise + blocks.RUN_BITS * blocks.UI
    pad = 0.7 + 1.1 * bit_levels(time, blocks.driver_bits(), first, launch)
    pulldown = 0.02 * (1 - np.clip((time - rise - 300e-12) / 50e-12, 0, 1)
                       + np.clip((time - fall - 420e-12) / 50e-12, 0, 1))
    pullup = 0.02 * (np.clip((time - rise - 380e-12) / 50e-12, 0, 1)
                     - np.clip((time - fall - 350e-12) / 50e-12, 0, 1))
    return {"time": time, "v(ck800)": square(time, first, blocks.CLOCK_PERIOD, blocks.UI, vdd),
            "v(pad)": pad, "v(far)": pad - 0.1, "i(vout)": pad / 40, "ipu": pullup, "ipd": pulldown}


def test_driver_figures_launch_and_break():
    figures = blocks.driver_figures(driver_waves(blocks.driver_stop(), launch=450e-12), 1.8)
    assert figures["rise_edge"] == pytest.approx(blocks.DRIVER_FIRST_EDGE + blocks.LEAD_BITS * blocks.UI, abs=2e-12)
    assert figures["fall_edge"] - figures["rise_edge"] == pytest.approx(blocks.RUN_BITS * blocks.UI, abs=2e-12)
    assert figures["launch_rise"] == pytest.approx(450e-12, abs=2e-12)
    assert figures["launch_fall"] == pytest.approx(450e-12, abs=2e-12)
    assert figures["launch_toggle"] == pytest.approx(450e-12, abs=2e-12)
    # releasing leg 10% down at 305 and 355 ps, engaging leg 10% up at 385 and 425 ps
    assert figures["break_rise"] == pytest.approx(80e-12, abs=2e-12)
    assert figures["break_fall"] == pytest.approx(70e-12, abs=2e-12)
    assert figures["fall_far"][0] == pytest.approx(1.7) and figures["fall_far"][-1] == pytest.approx(0.6)
    assert figures["after_pad"].size == len(blocks.after_pattern()) * 125 + 1


def test_driver_run_too_short_fails():
    with pytest.raises(BlockError):
        blocks.driver_figures(driver_waves(blocks.driver_stop() - blocks.DRIVER_TAIL - 1e-9), 1.8)


# ----------------------------------------------------------------------------
# Driver edges after short runs
# ----------------------------------------------------------------------------

STEP = blocks.RESPONSE_STEP
SOURCE_GRID = np.arange(int(round(blocks.SOURCE_SPAN / STEP)) + 1) * STEP


def edge_table(delay, span, rising):
    level = np.clip((SOURCE_GRID - delay) / span, 0, 1)
    return level if rising else 1 - level


# slow enough that an edge is still moving when the next bit's edge starts
LONG_RISE = edge_table(300e-12, 600e-12, True)
LONG_FALL = edge_table(280e-12, 500e-12, False)


def after_source(tables):
    """Source level over after_pattern() from one table per (rising, odd, run before the edge)."""
    bits = blocks.after_pattern()
    parity = blocks.after_start() % 2
    time = np.arange(len(bits) * 125 + 1) * STEP
    level = np.zeros(time.size)
    previous, run = 0, blocks.AFTER_GAP_BITS
    for index, bit in enumerate(bits):
        if bit != previous:
            odd = (index + parity) % 2
            table = tables.get((bit == 1, odd, run), tables.get((bit == 1, odd, 0), LONG_RISE if bit else LONG_FALL))
            since = time - index * blocks.UI
            level += np.where(since >= 0, np.interp(since, SOURCE_GRID, table) - table[0], 0.0)
            run = 1
        else:
            run += 1
        previous = bit
    return level


def found_edges(tables, vddq=1.8, ohm=40.0, current_a=0.0):
    source = after_source(tables)
    pad = vddq * source - ohm * current_a
    return blocks.after_bit_edges(pad, np.full_like(pad, current_a), ohm, vddq, {"start": 0.0, "end": 1.0},
                                  LONG_RISE, LONG_FALL)


def levels(edge):
    return np.asarray(edge["level"])


def test_after_bit_edges_of_a_linear_driver_are_the_long_edges():
    edges = found_edges({})
    width = levels(edges["odd_bits"]["rise"]).size
    assert levels(edges["odd_bits"]["rise"]) == pytest.approx(LONG_RISE[:width], abs=1e-9)
    assert levels(edges["odd_bits"]["fall"]) == pytest.approx(LONG_FALL[:width], abs=1e-9)
    for group in (edges["after_bits"], edges["odd_bits"]["after_bits"]):
        for n in range(blocks.AFTER_BITS):
            assert levels(group["rise"][n]) == pytest.approx(LONG_RISE[:width], abs=1e-9)
            assert levels(group["fall"][n]) == pytest.approx(LONG_FALL[:width], abs=1e-9)


@pytest.mark.parametrize("rising, odd", [(True, 0), (True, 1), (False, 0), (False, 1)])
def test_after_bit_edges_find_a_late_edge_after_one_bit(rising, odd):
    # odd bits 40 ps early; the edge after one bit of the other level 60 ps late
    early = {(True, 1, 0): edge_table(260e-12, 600e-12, True), (False, 1, 0): edge_table(240e-12, 500e-12, False)}
    late = edge_table(360e-12 - 40e-12 * odd, 600e-12, True) if rising else \
        edge_table(340e-12 - 40e-12 * odd, 500e-12, False)
    # a 1.6 V source behind 40 ohm, read at the pad with 5 mA of driver current
    edges = found_edges({**early, (rising, odd, 1): late}, vddq=1.6, current_a=5e-3)
    width = levels(edges["after_bits"]["rise"][0]).size
    name = "rise" if rising else "fall"
    groups = {0: edges["after_bits"], 1: edges["odd_bits"]["after_bits"]}
    assert levels(groups[odd][name][0]) == pytest.approx(late[:width], abs=1e-9)
    assert levels(edges["odd_bits"]["rise"]) == pytest.approx(early[(True, 1, 0)][:width], abs=1e-9)
    assert levels(edges["odd_bits"]["fall"]) == pytest.approx(early[(False, 1, 0)][:width], abs=1e-9)
    for parity, group in groups.items():
        for other in ("rise", "fall"):
            expected = early.get((other == "rise", parity, 0), LONG_RISE if other == "rise" else LONG_FALL)
            for n in range(blocks.AFTER_BITS):
                if (other, parity, n) == (name, odd, 0):
                    continue
                assert levels(group[other][n]) == pytest.approx(expected[:width], abs=1e-9)


def test_after_bit_edges_garbled_fail():
    pad = 1.8 * after_source({})
    ends = {"start": 0.0, "end": 1.0}
    with pytest.raises(BlockError):
        blocks.after_bit_edges(pad[:1000], np.zeros(1000), 40.0, 1.8, ends, LONG_RISE, LONG_FALL)
    with pytest.raises(BlockError):
        blocks.after_bit_edges(np.full_like(pad, 0.9), np.zeros_like(pad), 40.0, 1.8, ends, LONG_RISE, LONG_FALL)
    with pytest.raises(BlockError):
        blocks.after_bit_edges(pad, np.zeros_like(pad), 40.0, 1.8, {"start": 0.0, "end": 0.1},
                               LONG_RISE, LONG_FALL)


# ----------------------------------------------------------------------------
# Slicer searches
# ----------------------------------------------------------------------------

def slicer_text():
    settings = {"vdd": 1.8, "vddq": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    return blocks.slicer_deck(settings, Path("work"))


def test_slicer_threshold_order_and_forcing():
    text = slicer_text()
    # tap_table takes code 0 forced 1, code 0 forced 0, and the training code
    # forced 1 and forced 0
    cases = text.split('echo "threshold ')
    assert [int(case.split()[0]) for case in cases[1:]] == [0, 1, 2, 3]
    forced = [float(re.findall(r"let amp = (\S+)", case)[-1]) for case in cases[:4]]
    assert forced == [blocks.FORCE_V, -blocks.FORCE_V, blocks.FORCE_V, -blocks.FORCE_V]
    for case, code in zip(cases[:4], (0, 0, blocks.TRAIN_TAP_CODE, blocks.TRAIN_TAP_CODE)):
        bits = [re.findall(rf"alter vt{bit} dc=(\S+)", case)[-1] for bit in range(5)]
        assert bits == ["1.8" if code >> bit & 1 else "0" for bit in range(5)]
    assert all(f"while k lt {blocks.SEARCH_HALVINGS}" in case for case in cases[:4])
    assert f"while k lt {blocks.APERTURE_HALVINGS}" in cases[4]


def test_slicer_runs_end_just_after_the_read():
    text = slicer_text()
    read = float(re.search(r"let tread = tsample \+ (\S+)", text).group(1))
    tail = float(re.search(r"let tstop = tread \+ (\S+)", text).group(1))
    assert read == pytest.approx(blocks.CLOCK_PERIOD + blocks.READ_DELAY)
    assert 0 < tail <= 100e-12
    # the DAC levels come from one short transient a code, then the edge run
    runs = re.findall(r"^\s*tran (\S+) (\S+)$", text, re.M)
    assert runs[:len(blocks.TAP_BIT_CODES)] == [("1p", "2p")] * len(blocks.TAP_BIT_CODES)
    searches = runs[len(blocks.TAP_BIT_CODES) + 1:]
    assert len(searches) == 5
    assert all(stop == "$&tstop" for _, stop in searches)


def test_search_resolution_within_the_threshold_tolerance():
    assert 2 * blocks.SEARCH_SPAN_V / 2 ** blocks.SEARCH_HALVINGS / 2 <= 2e-3
    assert 2 * blocks.APERTURE_SPAN / 2 ** blocks.APERTURE_HALVINGS / 2 <= 1.2e-12


def test_deskew_table_runs_on_the_fine_step(monkeypatch, tmp_path):
    from stelpa import deskew_sim
    seen = {}

    def table(settings, workdir, load="kit", step=deskew_sim.MAX_STEP):
        seen.update(load=load, step=step)
        codes = np.arange(blocks.DESKEW_CODES)
        return {"cke_s": (2e-9 + codes * 12e-12).tolist(), "cko_s": (2e-9 + codes * 12e-12).tolist()}

    monkeypatch.setattr(deskew_sim, "delay_table", table)
    even, odd = blocks.deskew_table({}, tmp_path)
    assert seen == {"load": "kit", "step": 2e-12}
    assert even[10] == pytest.approx(2.12e-9)
