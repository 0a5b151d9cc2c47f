# ============================================================================
# test_deskew_measure.py  Deskew edge pairing and figures
# ============================================================================

import numpy as np
import pytest

from stelpa import deskew_measure as dm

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
# Edge pairing
# ----------------------------------------------------------------------------

def test_edge_delay_longer_than_a_period():
    inputs = 1e-9 + PERIOD * np.arange(5)
    outputs = inputs + 2.9e-9
    delay, spread = dm.edge_delay(inputs, outputs, 2)
    assert delay == pytest.approx(2.9e-9)
    assert spread == pytest.approx(0.0, abs=1e-15)


def test_edge_delay_pairs_from_the_end_when_a_cold_pulse_is_lost():
    inputs = 1e-9 + PERIOD * np.arange(5)
    outputs = (inputs + 1.1e-9)[1:]
    delay, _ = dm.edge_delay(inputs, outputs, 2)
    assert delay == pytest.approx(1.1e-9)


def test_edge_delay_reports_unsettled_edges():
    inputs = PERIOD * np.arange(4)
    outputs = inputs + np.array([1.0, 1.0, 1.003, 1.007]) * 1e-9
    delay, spread = dm.edge_delay(inputs, outputs, 2)
    assert delay == pytest.approx(1.005e-9)
    assert spread == pytest.approx(4e-12)


def test_edge_delay_rejects_extra_or_missing_edges():
    inputs = PERIOD * np.arange(4)
    with pytest.raises(dm.DeskewError):
        dm.edge_delay(inputs, np.append(inputs + 1e-9, 9e-9), 2)
    with pytest.raises(dm.DeskewError):
        dm.edge_delay(inputs, [1e-9], 2)
    with pytest.raises(dm.DeskewError):
        dm.edge_delay(inputs, inputs - 1e-12, 2)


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
