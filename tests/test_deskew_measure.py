# ============================================================================
# test_deskew_measure.py  Deskew edge pairing and figures
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from stelpa import deskew_measure as dm
from stelpa import deskew_sim
from stelpa.bench import BenchError

SPEC = importlib.util.spec_from_file_location("deskew_bench", Path(__file__).resolve().parent.parent / "benches/deskew.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 1.25e-9


def ramp_table(lsb, offset=0.0):
    return 600e-12 + offset + lsb * np.arange(dm.CODES)


# ----------------------------------------------------------------------------
# Rises
# ----------------------------------------------------------------------------

def test_rises_interpolates_and_ignores_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 0.0, 0.0, 1.0])
    assert dm.rises(time, value, 0.5) == pytest.approx([0.25, 3.5])


def test_rises_rejects_garbled_waveform():
    with pytest.raises(dm.DeskewError):
        dm.rises([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(dm.DeskewError):
        dm.rises([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# ----------------------------------------------------------------------------
# Bursts
# ----------------------------------------------------------------------------

VDD = 1.8
START = 0.1e-9


def burst(rises, delay_even, delay_odd, stop, drop=None):
    """cki rising rises times from START, stopping high; ckib its complement; outputs delayed."""
    time = np.arange(0.0, stop, 1e-12)

    def wave(inverted, shift):
        edges = START + shift + PERIOD / 2 * np.arange(2 * rises - 1)
        level = sum((-1) ** index * np.clip((time - edge) / 50e-12, 0.0, 1.0) for index, edge in enumerate(edges))
        return VDD * (1.0 - level if inverted else level)

    cke = wave(False, delay_even)
    if drop is not None:
        cke = np.where((time > drop[0]) & (time < drop[1]), 0.0, cke)
    return time, wave(False, 0.0), wave(True, 0.0), cke, wave(True, delay_odd)


def test_burst_delays_known_answer():
    time, *waves = burst(2, 2.9e-9, 2.7e-9, 6e-9)
    even, odd = dm.burst_delays(time, *waves, VDD / 2)
    assert even == pytest.approx([2.9e-9, 2.9e-9], abs=1e-12)
    assert odd == pytest.approx([2.7e-9], abs=1e-12)


def test_burst_delays_keep_the_lines_apart():
    time, cki, ckib, cke, cko = burst(3, 1.1e-9, 2.3e-9, 8e-9)
    even, odd = dm.burst_delays(time, cki, ckib, cke, cko, VDD / 2)
    assert even[-1] == pytest.approx(1.1e-9, abs=1e-12)
    assert odd[-1] == pytest.approx(2.3e-9, abs=1e-12)
    swapped_even, swapped_odd = dm.burst_delays(time, ckib, cki, cko, cke, VDD / 2)
    assert swapped_even == pytest.approx(odd, abs=1e-15)
    assert swapped_odd == pytest.approx(even, abs=1e-15)


def test_burst_delays_reject_lost_unfinished_or_garbled_edges():
    time, cki, ckib, cke, cko = burst(2, 2.9e-9, 2.7e-9, 6e-9, drop=(2.9e-9, 4.2e-9))
    with pytest.raises(dm.DeskewError):
        dm.burst_delays(time, cki, ckib, cke, cko, VDD / 2)
    time, *waves = burst(2, 2.9e-9, 2.7e-9, 4.0e-9)
    with pytest.raises(dm.DeskewError):
        dm.burst_delays(time, *waves, VDD / 2)
    time, cki, ckib, cke, cko = burst(2, 2.9e-9, 2.7e-9, 6e-9)
    cko = cko.copy()
    cko[100] = np.nan
    with pytest.raises(dm.DeskewError):
        dm.burst_delays(time, cki, ckib, cke, cko, VDD / 2)


def test_supply_charge_sign_and_size():
    time = np.linspace(0.0, 1e-9, 11)
    current = np.full(time.size, -2e-3)
    assert dm.supply_charge(time, current) == pytest.approx(2e-12)
    with pytest.raises(dm.DeskewError):
        dm.supply_charge(time, current[:-1])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_summary_known_ramp():
    even = ramp_table(8e-12)
    odd = ramp_table(8e-12, offset=3e-12)
    figures = dm.summary(even, odd)
    assert figures["range_ps"] == pytest.approx(127 * 8)
    assert figures["step_ps"] == pytest.approx(8)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["delay0_ps"] == pytest.approx(603)
    assert figures["phase_mismatch_ps"] == pytest.approx(3)


def test_summary_counts_a_negative_step_and_keeps_its_sign():
    even = ramp_table(8e-12)
    even[64:] -= 20e-12
    figures = dm.summary(even, ramp_table(8e-12))
    assert figures["nonmonotonic_steps"] == 1
    assert figures["step_ps"] == pytest.approx(8)
    assert figures["range_ps"] == pytest.approx(127 * 8 - 20)


def test_summary_worst_phase_in_either_order():
    short = ramp_table(7e-12)
    long = ramp_table(8e-12)
    long[16] += 25e-12
    for even, odd in ((short, long), (long, short)):
        figures = dm.summary(even, odd)
        assert figures["range_ps"] == pytest.approx(127 * 7)
        assert figures["step_ps"] == pytest.approx(33)
        assert figures["phase_mismatch_ps"] == pytest.approx(127 * 1)


def test_summary_rejects_short_or_garbled_tables():
    good = ramp_table(8e-12)
    with pytest.raises(dm.DeskewError):
        dm.summary(good[:-1], good[:-1])
    bad = good.copy()
    bad[5] = np.nan
    with pytest.raises(dm.DeskewError):
        dm.summary(good, bad)
    with pytest.raises(dm.DeskewError):
        dm.summary(-good, good)


def test_table_csv_rows():
    text = dm.table_csv("tt", ramp_table(8e-12), ramp_table(8e-12))
    lines = text.splitlines()
    assert lines[0] == "corner,code,cke_ps,cko_ps"
    assert len(lines) == dm.CODES + 1
    assert lines[2] == "tt,1,608.00,608.00"


# ----------------------------------------------------------------------------
# Load and composition
# ----------------------------------------------------------------------------

def test_load_offsets_known_answer_in_both_orders():
    kit = ramp_table(8e-12)[:4]
    lane_even = kit + np.array([3.0, 3.2, 2.9, 3.1]) * 1e-12
    lane_odd = kit - 1.0e-12
    even, odd, spread = dm.load_offsets(kit, kit, lane_even, lane_odd)
    assert even == pytest.approx(3.05e-12)
    assert odd == pytest.approx(-1.0e-12)
    assert spread == pytest.approx(0.3e-12)
    odd, even, spread = dm.load_offsets(kit, kit, lane_odd, lane_even)
    assert (even, odd, spread) == pytest.approx((3.05e-12, -1.0e-12, 0.3e-12))


def test_load_offsets_reject_missing_codes():
    with pytest.raises(dm.DeskewError):
        dm.load_offsets([1e-9], [1e-9], [1e-9], [1e-9])
    with pytest.raises(dm.DeskewError):
        dm.load_offsets([1e-9, 2e-9], [1e-9, 2e-9], [1e-9, np.nan], [1e-9, 2e-9])


FINE_STEPS = (9e-12, 18.5e-12, 37e-12, 74e-12)


def additive(code):
    delay = 2e-9 + 150e-12 * (code >> 4)
    return delay + sum(step for bit, step in enumerate(FINE_STEPS) if code >> bit & 1)


def carried(code):
    """A line whose fine step grows with the coarse code, with small carry steps."""
    coarse, fine = code >> 4, code & 15
    return 2e-9 + coarse * 152e-12 + fine * (10e-12 + coarse * 0.01e-12)


def test_composition_codes_hold_every_fine_code_and_both_sides_of_each_carry():
    codes = dm.composition_codes()
    assert codes == sorted(set(codes))
    assert set(range(16)) <= set(codes)
    for carry in range(16, dm.CODES, 16):
        assert {carry - 1, carry} <= set(codes)
    assert len(codes) == 29


def test_composed_table_known_answer_with_carries():
    measured = {code: carried(code) for code in dm.composition_codes()}
    table = dm.composed_table(measured)
    for code in range(dm.CODES):
        expected = carried(code) if code in measured else carried(code & ~15) + (code & 15) * 10e-12
        assert table[code] == pytest.approx(expected, abs=1e-16)
    steps = np.diff(table)
    assert steps[15] == pytest.approx(2e-12, abs=1e-16)
    assert steps[63] == pytest.approx(152e-12 - 15 * 10.03e-12, abs=1e-16)
    assert np.all(steps > 0)


def bent(code):
    """Coarse steps that shrink with the code and fine steps with a bend between codes 7 and 8."""
    coarse, fine = code >> 4, code & 15
    return 2e-9 + coarse * 290e-12 - coarse ** 2 * 0.6e-12 + fine * 19e-12 + (fine >= 8) * 6e-12


def test_composed_table_rebuilds_a_bent_line_from_the_table_codes():
    measured = {code: bent(code) for code in dm.table_codes()}
    table = dm.composed_table(measured)
    assert table == pytest.approx([bent(code) for code in range(dm.CODES)], abs=1e-15)
    assert len(dm.table_codes()) == 6
    assert set(dm.table_codes()) <= set(dm.composition_codes()) | {dm.CODES - 1}


def test_composed_table_keeps_measured_codes():
    measured = {code: additive(code) for code in dm.composition_codes()}
    measured[127] = additive(127) + 5e-12
    table = dm.composed_table(measured)
    assert table[127] == pytest.approx(additive(127) + 5e-12)
    assert table[126] == pytest.approx(additive(126))


def test_composed_table_fails_on_a_missing_or_garbled_code():
    for missing in (0, 15, 112):
        measured = {code: bent(code) for code in dm.table_codes()}
        del measured[missing]
        with pytest.raises(dm.DeskewError):
            dm.composed_table(measured)
    measured = {code: additive(code) for code in dm.composition_codes()}
    del measured[16]
    table = dm.composed_table(measured)
    assert table[17] == pytest.approx(additive(17), abs=1e-15)
    measured = {code: additive(code) for code in dm.composition_codes()}
    measured[5] = float("nan")
    with pytest.raises(dm.DeskewError):
        dm.composed_table(measured)


def test_composition_error_known_answer_and_garbled_input():
    full = ramp_table(8e-12)
    composed = full.copy()
    composed[40] += 0.5e-12
    largest, step = dm.composition_error(composed, full)
    assert largest == pytest.approx(0.5e-12)
    assert step == pytest.approx(0.5e-12)
    assert dm.composition_error(full, composed) == pytest.approx((0.5e-12, 0.5e-12))
    with pytest.raises(dm.DeskewError):
        dm.composition_error(composed[:-1], full)
    composed[3] = np.nan
    with pytest.raises(dm.DeskewError):
        dm.composition_error(composed, full)


# ----------------------------------------------------------------------------
# Leading rises
# ----------------------------------------------------------------------------

def test_leading_delays_known_answer_on_a_stopped_burst():
    time, cki, ckib, cke, cko = burst(4, 2.9e-9, 2.7e-9, 5.4e-9)
    even, odd = dm.leading_delays(time, cki, ckib, cke, cko, VDD / 2, 2)
    assert even == pytest.approx([2.9e-9, 2.9e-9], abs=1e-12)
    assert odd == pytest.approx([2.7e-9, 2.7e-9], abs=1e-12)
    swapped_even, swapped_odd = dm.leading_delays(time, ckib, cki, cko, cke, VDD / 2, 2)
    assert swapped_even == pytest.approx(odd, abs=1e-15)
    assert swapped_odd == pytest.approx(even, abs=1e-15)


def test_leading_delays_fail_when_a_rise_is_not_out():
    time, *waves = burst(4, 2.9e-9, 2.7e-9, 4.0e-9)
    with pytest.raises(dm.DeskewError):
        dm.leading_delays(time, *waves, VDD / 2, 2)
    time, cki, ckib, cke, cko = burst(4, 2.9e-9, 2.7e-9, 5.4e-9)
    with pytest.raises(dm.DeskewError):
        dm.leading_delays(time, cki, ckib, cki, cko, VDD / 2, 2)


def test_leading_delays_show_a_lost_first_edge_as_a_period():
    time, cki, ckib, cke, cko = burst(4, 2.9e-9, 2.7e-9, 6.8e-9, drop=(2.9e-9, 3.7e-9))
    even, _ = dm.leading_delays(time, cki, ckib, cke, cko, VDD / 2, 2)
    assert even[0] == pytest.approx(2.9e-9 + PERIOD, abs=1e-12)


# ----------------------------------------------------------------------------
# Sweep stimulus
# ----------------------------------------------------------------------------

def test_burst_clocks_stay_complementary():
    even = deskew_sim.pulse_points(VDD, False, 2)
    odd = deskew_sim.pulse_points(VDD, True, 2)
    times = np.linspace(0.0, 3e-9, 3001)
    cki = np.interp(times, *zip(*even))
    ckib = np.interp(times, *zip(*odd))
    assert np.allclose(cki + ckib, VDD)
    assert dm.rises(times, cki, VDD / 2).size == 2
    assert dm.rises(times, ckib, VDD / 2).size == 1


def test_sweep_control_runs_every_code_once(tmp_path):
    text = deskew_sim.sweep_control(VDD, tmp_path, list(range(dm.CODES)))
    for code in range(dm.CODES):
        assert text.count(f"pulse{code:03d}.raw") == 1
    assert text.index("long127.raw") < text.index("pulse001.raw")


def test_sweep_control_runs_the_end_codes_long_and_short(tmp_path):
    text = deskew_sim.sweep_control(VDD, tmp_path, [0, 7, 127])
    assert text.count("long000.raw") == 1 and text.count("long127.raw") == 1
    assert text.count("\ntran ") == 5
    blocks = text.split("\n\n")
    assert "long000.raw" in blocks[0] and "long127.raw" in blocks[1]
    assert all("pulse" not in block for block in blocks[:2])
    # the short end-code bursts stop at the delays measured on the long ones
    short = [block for block in blocks if "pulse127.raw" in block][0]
    assert f"{deskew_sim.STOP_FACTOR} * ($first + 1.000000 * ($last - $first))" in short
    long_points = deskew_sim.pulse_points(VDD, False, deskew_sim.END_RISES)
    assert deskew_sim.vector(long_points) in blocks[0]
    assert deskew_sim.vector(deskew_sim.pulse_points(VDD, False)) in blocks[2]


def test_table_control_runs_the_ends_first_and_every_code_once(tmp_path):
    codes = dm.table_codes()
    text = deskew_sim.table_control(VDD, tmp_path, codes)
    for code in codes:
        assert text.count(f"pulse{code:03d}.raw") == 1
    order = [text.index(f"pulse{code:03d}.raw") for code in (0, 112, 7, 64)]
    assert order == sorted(order)
    assert text.count("\ntran ") == len(codes)
    assert "$&stop" in text


def test_table_control_keeps_the_step_it_is_given(tmp_path):
    codes = dm.table_codes()
    fine = deskew_sim.table_control(VDD, tmp_path, codes, step=2e-12)
    assert fine.count("\ntran 2.000e-12 ") == len(codes)
    assert "tran 1.000e-11" not in fine
    assert deskew_sim.table_control(VDD, tmp_path, codes).count("\ntran 1.000e-11 ") == len(codes)


def test_burst_control_gives_each_code_its_own_burst_and_stop(tmp_path):
    text = deskew_sim.burst_control(VDD, tmp_path, {0: 5e-9, 64: 6e-9}, {0: 6, 64: 4})
    first, second = text.split("\n\n")
    assert "pulse000.raw" in first and "tran 1.000e-11 5.0000e-09" in first
    assert "pulse064.raw" in second and "tran 1.000e-11 6.0000e-09" in second
    assert first.count("1.8") > second.count("1.8")


def test_jump_cycles_and_instants():
    assert deskew_sim.jump_cycles() == sum(deskew_sim.JUMP_CYCLES)
    assert deskew_sim.jump_first_cycle(0) == 0
    assert deskew_sim.jump_first_cycle(2) == deskew_sim.JUMP_CYCLES[0] + deskew_sim.JUMP_CYCLES[1]
    assert deskew_sim.jump_instant(1) == pytest.approx(START + (deskew_sim.JUMP_CYCLES[0] + 1 / 3) * PERIOD)
    assert deskew_sim.jump_stop() > START + deskew_sim.jump_cycles() * PERIOD
    # every code change of the jump list appears on the bits that change
    bit6 = deskew_sim.code_points(VDD, 6)
    assert len(bit6) == 2 + 2 * 6


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def kit_bursts(codes, rises=deskew_sim.RISES):
    runs = {}
    for code in codes:
        delay = additive(code)
        runs[code] = (np.full(rises, delay), np.full(rises - 1, delay - 1e-12))
    return runs


def test_settle_spread_compares_last_rises():
    runs = kit_bursts((0, 127))
    ends = kit_bursts((0, 127), deskew_sim.END_RISES)
    # rises in the middle of the long burst are not compared
    ends[127][0][deskew_sim.RISES - 1] += 1.5e-12
    assert bench.settle_spread(runs, ends) == pytest.approx(0.0, abs=1e-18)
    ends[127][0][-1] += 0.8e-12
    assert bench.settle_spread(runs, ends) == pytest.approx(0.8e-12)
    ends[0][1][-1] -= 1.2e-12
    assert bench.settle_spread(runs, ends) == pytest.approx(1.2e-12)


def test_settle_spread_fails_on_swapped_or_short_bursts():
    runs = kit_bursts((0, 127))
    ends = kit_bursts((0, 127), deskew_sim.END_RISES)
    with pytest.raises(BenchError):
        bench.settle_spread(ends, runs)
    with pytest.raises(BenchError):
        bench.settle_spread(runs, kit_bursts((0, 127)))
    del ends[127]
    with pytest.raises(KeyError):
        bench.settle_spread(runs, ends)


def test_lane_offsets_known_answer(monkeypatch, tmp_path):
    kit = kit_bursts(bench.LANE_CODES)
    seen = {}

    def run_bursts(settings, workdir, stops, rises, load, leading):
        seen.update(rises=rises, load=load, leading=leading, stops=stops)
        return {code: (kit[code][0][:leading] + 0.5e-12 + code * 1e-15, kit[code][1][:leading] - 0.3e-12)
                for code in stops}

    monkeypatch.setattr(bench.deskew_sim, "run_bursts", run_bursts)
    even, odd, spread = bench.lane_offsets({}, tmp_path, kit)
    assert even == pytest.approx(0.5e-12 + np.mean(bench.LANE_CODES) * 1e-15)
    assert odd == pytest.approx(-0.3e-12)
    assert spread == pytest.approx(127e-15)
    assert seen["load"] == "lane" and seen["leading"] == bench.LANE_RISE
    assert seen["rises"][0] == deskew_sim.RISES and seen["rises"][127] == deskew_sim.RISES
    assert seen["stops"][127] > seen["stops"][0]


def test_lane_offsets_fail_on_a_shifted_pairing(monkeypatch, tmp_path):
    kit = kit_bursts(bench.LANE_CODES)

    def run_bursts(settings, workdir, stops, rises, load, leading):
        runs = {code: (kit[code][0][:leading].copy(), kit[code][1][:leading].copy()) for code in stops}
        runs[64][1][1] += PERIOD
        return runs

    monkeypatch.setattr(bench.deskew_sim, "run_bursts", run_bursts)
    with pytest.raises(BenchError):
        bench.lane_offsets({}, tmp_path, kit)


def test_composition_figures_known_answer():
    kit = kit_bursts(range(dm.CODES))
    figures = bench.composition_figures(kit)
    assert figures["composition_error_cke_ps"] == pytest.approx(0.0, abs=1e-6)
    kit[40][0][deskew_sim.RISES - 1] += 0.7e-12
    figures = bench.composition_figures(kit)
    assert figures["composition_error_cke_ps"] == pytest.approx(0.7)
    assert figures["composition_step_error_cke_ps"] == pytest.approx(0.7)
    assert figures["composition_error_cko_ps"] == pytest.approx(0.0, abs=1e-6)
    del kit[41]
    with pytest.raises(KeyError):
        bench.composition_figures(kit)
