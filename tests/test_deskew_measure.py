# ============================================================================
# test_deskew_measure.py  Deskew edge pairing and figures
# ============================================================================

import numpy as np
import pytest

from stelpa import deskew_measure as dm
from stelpa import deskew_sim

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


def additive(code):
    fine_steps = [9e-12, 18.5e-12, 37e-12, 74e-12]
    delay = 2e-9 + 150e-12 * (code >> 4)
    return delay + sum(step for bit, step in enumerate(fine_steps) if code >> bit & 1)


def test_composed_table_rebuilds_an_additive_line():
    measured = {code: additive(code) for code in dm.composition_codes()}
    table = dm.composed_table(measured)
    assert table == pytest.approx([additive(code) for code in range(dm.CODES)], abs=1e-15)
    assert len(dm.composition_codes()) == 12


def test_composed_table_keeps_measured_codes_and_needs_every_bit():
    measured = {code: additive(code) for code in dm.composition_codes()}
    measured[127] = additive(127) + 5e-12
    assert dm.composed_table(measured)[127] == pytest.approx(additive(127) + 5e-12)
    del measured[4]
    with pytest.raises(dm.DeskewError):
        dm.composed_table(measured)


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
    assert text.index("pulse127.raw") < text.index("pulse001.raw")
