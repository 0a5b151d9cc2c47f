# ============================================================================
# test_txclk_measure.py  Known answers for the txclk bench figures
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from stelpa import txclk_measure as tm

VDD = 1.8
LEVEL = VDD / 2
RAMP = 20e-12
PERIOD = 1.25e-9
ROOT = Path(__file__).resolve().parent.parent


def waveform(edges, start_high, stop):
    """Piecewise-linear logic waveform whose mid-swing crossings are the
    given instants."""
    time, value = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for edge in sorted(edges):
        time += [edge - RAMP / 2, edge + RAMP / 2]
        value += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    time.append(stop)
    value.append(VDD if level else 0.0)
    return np.array(time), np.array(value)


def clock_edges(first_rise, count, high=PERIOD / 2):
    rises = first_rise + PERIOD * np.arange(count)
    return np.sort(np.concatenate([rises, rises + high]))


def on_grid(grid, time, value):
    return np.interp(grid, time, value)


# ----------------------------------------------------------------------------
# Edges and worst values
# ----------------------------------------------------------------------------

def test_crossings_known_instants():
    time, value = waveform([1e-9, 2.5e-9], False, 4e-9)
    assert tm.crossings(time, value, LEVEL, True) == pytest.approx([1e-9], abs=1e-13)
    assert tm.crossings(time, value, LEVEL, False) == pytest.approx([2.5e-9], abs=1e-13)


def test_crossings_reject_garbled_input():
    with pytest.raises(tm.MeasureError):
        tm.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(tm.MeasureError):
        tm.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(tm.MeasureError):
        tm.crossings([0.0], [0.0], 0.5)


def test_worst_keeps_sign_in_both_orders():
    assert tm.worst([-3.0, 5.0]) == 5.0
    assert tm.worst([5.0, -3.0]) == 5.0
    assert tm.worst([-7.0, 5.0]) == -7.0
    assert tm.worst([5.0, -7.0]) == -7.0
    with pytest.raises(tm.MeasureError):
        tm.worst([])


# ----------------------------------------------------------------------------
# Release
# ----------------------------------------------------------------------------

def test_release_phase_against_preceding_word_edge():
    ckw = np.array([5.0e-9, 15.0e-9, 25.0e-9])
    ck200 = np.array([8.75e-9, 13.75e-9, 18.75e-9])
    phases = tm.release_phases([1.0e-9], ck200, ckw)
    assert phases == pytest.approx([3.75e-9])

    # the latest word edge before ck200 counts
    phases = tm.release_phases([1.0e-9], ck200, np.array([5.0e-9, 7.5e-9]))
    assert phases == pytest.approx([1.25e-9])

    # ck200 ahead of every word edge has no phase
    with pytest.raises(tm.MeasureError):
        tm.release_phases([1.0e-9], np.array([4.0e-9, 9.0e-9]), ckw)


def test_release_phase_must_precede_the_next_event():
    ckw = np.array([5.0e-9, 15.0e-9])
    ck200 = np.array([8.75e-9, 13.75e-9])
    assert tm.release_phases([1.0e-9], ck200, ckw, [9.0e-9]) == pytest.approx([3.75e-9])

    # a reset before the first ck200 edge leaves the release unmeasured
    with pytest.raises(tm.MeasureError):
        tm.release_phases([1.0e-9], ck200, ckw, [8.5e-9])


def test_release_phase_fails_without_edges():
    with pytest.raises(tm.MeasureError):
        tm.release_phases([1.0e-9], np.array([0.5e-9]), np.array([0.2e-9]))


def reset_sweep(releases, select_rise):
    """por high from the start and again 2 ns before each later release,
    sel90 rising once."""
    por_edges = [releases[0]]
    for release in releases[1:]:
        por_edges += [release - 2e-9, release]
    stop = releases[-1] + 10e-9
    time, por = waveform(por_edges, True, stop)
    select_time, select = waveform([select_rise], False, stop)
    return time, por, np.interp(time, select_time, select)


def test_release_groups_split_by_select():
    time, por, select = reset_sweep([5e-9, 15e-9, 25e-9, 35e-9, 45e-9], 30e-9)
    releases = tm.crossings(time, por, LEVEL, False)
    groups = tm.release_groups(time, select, releases, LEVEL, 2)
    assert groups[0] == pytest.approx([5e-9, 15e-9, 25e-9])
    assert groups[1] == pytest.approx([35e-9, 45e-9])


def test_release_groups_fail_when_too_few():
    time, por, select = reset_sweep([5e-9, 15e-9, 25e-9, 35e-9, 45e-9], 30e-9)
    releases = tm.crossings(time, por, LEVEL, False)
    with pytest.raises(tm.MeasureError):
        tm.release_groups(time, select, releases, LEVEL, 3)

    # no release with clk90 selected
    with pytest.raises(tm.MeasureError):
        tm.release_groups(time, select, releases[:3], LEVEL, 2)

    # one release a select has no spread
    with pytest.raises(tm.MeasureError):
        tm.release_groups(time, select, releases, LEVEL, 1)


def test_release_margins_hold_then_setup():
    clock = 0.5e-9 + PERIOD * np.arange(4)
    margins = tm.release_margins([0.9e-9, 2.0e-9], clock)
    assert margins[0] == pytest.approx((0.4e-9, 0.85e-9))
    assert margins[1] == pytest.approx((0.25e-9, 1.0e-9))
    with pytest.raises(tm.MeasureError):
        tm.release_margins([0.1e-9], clock)


def test_release_margins_refuse_a_stopped_clock():
    with pytest.raises(tm.MeasureError):
        tm.release_margins([2.0e-9], np.array([0.5e-9, 4.0e-9]))


# ----------------------------------------------------------------------------
# Duty and runts
# ----------------------------------------------------------------------------

def test_steady_duty_sign_and_size():
    edges = clock_edges(1e-9, 12, high=600e-12)
    time, value = waveform(edges, False, 20e-9)
    rises = tm.crossings(time, value, LEVEL, True)
    falls = tm.crossings(time, value, LEVEL, False)
    assert tm.steady_duty(rises, falls, [(0.0, 20e-9)]) == pytest.approx([-25e-12], abs=0.5e-12)

    edges = clock_edges(1e-9, 12, high=640e-12)
    time, value = waveform(edges, False, 20e-9)
    rises = tm.crossings(time, value, LEVEL, True)
    falls = tm.crossings(time, value, LEVEL, False)
    assert tm.steady_duty(rises, falls, [(0.0, 20e-9)]) == pytest.approx([15e-12], abs=0.5e-12)


def test_steady_duty_needs_running_pulses():
    with pytest.raises(tm.MeasureError):
        tm.steady_duty(np.array([1e-9]), np.array([1.6e-9]), [(0.0, 5e-9)])


def test_shortest_pulse_finds_runt():
    edges = list(clock_edges(1e-9, 6))
    edges += [9.0e-9, 9.04e-9]
    time, value = waveform(edges, False, 12e-9)
    rises = tm.crossings(time, value, LEVEL, True)
    falls = tm.crossings(time, value, LEVEL, False)
    assert tm.shortest_pulse(rises, falls, 0.0, 12e-9) == pytest.approx(40e-12, abs=1e-13)
    assert tm.shortest_pulse(rises, falls, 0.0, 8e-9) == pytest.approx(625e-12, abs=1e-13)


# ----------------------------------------------------------------------------
# Serializer
# ----------------------------------------------------------------------------

def serializer_wave(words, latency=2, de_shift=150e-12, swap=None):
    """ck800, ck200, d0..d7, de and do of an ideal serializer, words loaded
    every fourth ck800 period."""
    stop = (len(words) + 3) * 4 * PERIOD + 5e-9
    grid = np.arange(0.0, stop, 5e-12)
    first = 2e-9
    periods = (len(words) + 3) * 4
    ck800 = clock_edges(first, periods)
    loads = first + 4 * PERIOD * np.arange(len(words) + 1) + 4 * PERIOD + 100e-12
    ck200 = np.sort(np.concatenate([loads, loads - 2 * PERIOD]))
    wave = {"time": grid}
    wave["v(ck800)"] = on_grid(grid, *waveform(ck800, False, stop))
    wave["v(ck200)"] = on_grid(grid, *waveform(ck200, False, stop))

    # inputs change halfway between loads
    for bit in range(8):
        edges, level = [], 0
        for index, word in enumerate(words):
            if word[bit] != level:
                edges.append(loads[index] - 2 * PERIOD)
                level = word[bit]
        wave[f"v(d{bit})"] = on_grid(grid, *waveform(edges, False, stop))

    # outputs change just after the phase that passes them
    order = list(range(8))
    if swap:
        order[swap[0]], order[swap[1]] = order[swap[1]], order[swap[0]]
    even_edges, odd_edges, even, odd = [], [], 0, 0
    for index, word in enumerate(words):
        edge = int(round((loads[index] - 100e-12 - first) / PERIOD))
        for slot in range(4):
            rise = first + (edge + latency + slot) * PERIOD
            bit_even, bit_odd = word[order[2 * slot]], word[order[2 * slot + 1]]
            if bit_even != even:
                even_edges.append(rise - PERIOD / 2 + de_shift)
                even = bit_even
            if bit_odd != odd:
                odd_edges.append(rise + de_shift)
                odd = bit_odd
    wave["v(de)"] = on_grid(grid, *waveform(even_edges, False, stop))
    wave["v(do)"] = on_grid(grid, *waveform(odd_edges, False, stop))
    return wave


WORDS = [
    [1, 0, 0, 0, 0, 0, 0, 0],
    [0, 1, 1, 0, 1, 0, 0, 1],
    [0, 0, 1, 1, 0, 1, 1, 0],
    [1, 1, 0, 1, 0, 0, 1, 1],
    [0, 1, 0, 0, 1, 1, 0, 1],
]


def test_serializer_clean_words_pass():
    errors, checked = tm.serializer_check(serializer_wave(WORDS), LEVEL)
    assert errors == 0
    assert checked >= 8 * 3


def test_serializer_swapped_bits_fail():
    errors, checked = tm.serializer_check(serializer_wave(WORDS, swap=(0, 2)), LEVEL)
    assert checked >= 8 * 3
    assert errors > 0


def test_serializer_late_word_fails():
    errors, _ = tm.serializer_check(serializer_wave(WORDS, latency=3), LEVEL)
    assert errors > 0


def test_serializer_margin_sign():
    margin = tm.serializer_margin(serializer_wave(WORDS, de_shift=150e-12), LEVEL)
    assert margin == pytest.approx(150e-12, abs=2e-12)
    margin = tm.serializer_margin(serializer_wave(WORDS, de_shift=-100e-12), LEVEL)
    assert margin == pytest.approx(-100e-12, abs=2e-12)


def test_stable_margin_both_orders():
    assert tm.stable_margin(1.0, [2.0, 5.0], [3.0, 6.0]) == pytest.approx(1.0)
    assert tm.stable_margin(1.0, [5.0, 2.0], [6.0, 3.0]) == pytest.approx(1.0)
    assert tm.stable_margin(2.2, [2.0], [3.0]) == pytest.approx(-0.2)


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def deck_lines(name):
    return (ROOT / "benches" / name).read_text().lower().splitlines()


def por_releases(lines):
    """Falling steps of the por source's PWL."""
    start = next(index for index, line in enumerate(lines) if line.startswith("vpor "))
    values = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        values += line.strip("+ )").split()
    levels = [value != "0" for value in values[1::2]]
    return sum(1 for before, after in zip(levels, levels[1:]) if before and not after)


@pytest.mark.parametrize("name, stop, step, resets", [("txclk.sp", "148n", "17.5p", 4),
                                                      ("txclk_sweep.sp", "320n", "10p", 16)])
def test_decks_limit_the_step_and_select_klu(name, stop, step, resets):
    deck = deck_lines(name)
    tran = [line.split() for line in deck if line.startswith("tran ")]
    assert len(tran) == 1
    # without a fourth value ngspice holds every step to the 5 ps print step
    assert tran[0][1:] == ["5p", stop, "0", step]
    options = [line.split() for line in deck if line.startswith(".option")]
    assert any("klu" in line for line in options)
    assert por_releases(deck) == resets


def test_bench_needs_every_net():
    wave = serializer_wave(WORDS)
    with pytest.raises(tm.MeasureError):
        tm.bench_figures(wave, VDD, 2)


def test_bench_rejects_bad_supply():
    wave = serializer_wave(WORDS)
    for net in ["v(por)", "v(sel90)", "v(ck400)", "v(ckw)", "v(xtx.rel)"]:
        wave[net] = np.zeros_like(wave["time"])
    with pytest.raises(tm.MeasureError):
        tm.bench_figures(wave, 0.0, 2)


def test_post_script_fails_without_waveform(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "txclk.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
