# ============================================================================
# test_driver_measure.py  Driver edge, duty, turn-on and crowbar checks
# ============================================================================

import numpy as np
import pytest

from stelpa import driver_measure
from stelpa.driver_measure import DriverMeasureError

STEP = 1e-12
UI = 625e-12


def ramp_wave(time, changes, levels, span):
    """levels[0], moving linearly to levels[k] over span from changes[k - 1]."""
    wave = np.full(time.size, float(levels[0]))
    for change, before, after in zip(changes, levels[:-1], levels[1:]):
        fraction = np.clip((time - change) / span, 0.0, 1.0)
        wave = np.where(time >= change, before + (after - before) * fraction, wave)
    return wave


def square(time, rises, falls, span=10e-12):
    changes = sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls])
    levels = [0.0] + [level for _, level in changes]
    return ramp_wave(time, [t for t, _ in changes], levels, span)


# ----------------------------------------------------------------------------
# Levels and edges
# ----------------------------------------------------------------------------

def test_settled_level_known_answer():
    time = np.arange(0, 2e-9, STEP)
    wave = np.where(time < 1e-9, 0.4, 1.8)
    assert driver_measure.settled_level(time, wave, 1.5e-9, 1.9e-9) == pytest.approx(1.8)


def test_edge_of_linear_ramp():
    time = np.arange(0, 3e-9, STEP)
    rising = ramp_wave(time, [1e-9], [0.0, 1.0], 100e-12)
    falling = 1.0 - rising
    assert driver_measure.edge_ps(time, rising, 0.0, 1.0, True, 0.5e-9, 2.5e-9) == pytest.approx(60, abs=0.5)
    assert driver_measure.edge_ps(time, falling, 0.0, 1.0, False, 0.5e-9, 2.5e-9) == pytest.approx(60, abs=0.5)


def test_edge_ignores_ripple_at_start_level():
    time = np.arange(0, 3e-9, STEP)
    wave = ramp_wave(time, [0.8e-9, 0.9e-9, 1.0e-9], [0.0, 0.25, 0.0, 1.0], 40e-12)
    # the pulse at 0.8 ns crosses 20% but not 80%, so the edge starts at 1 ns
    assert driver_measure.edge_ps(time, wave, 0.0, 1.0, True, 0.5e-9, 2.5e-9) == pytest.approx(24, abs=0.5)


def test_edge_of_wrong_direction_fails():
    time = np.arange(0, 3e-9, STEP)
    falling = 1.0 - ramp_wave(time, [1e-9], [0.0, 1.0], 100e-12)
    with pytest.raises(DriverMeasureError):
        driver_measure.edge_ps(time, falling, 0.0, 1.0, True, 0.5e-9, 2.5e-9)


def test_edge_with_swapped_levels_fails():
    time = np.arange(0, 3e-9, STEP)
    rising = ramp_wave(time, [1e-9], [0.0, 1.0], 100e-12)
    with pytest.raises(DriverMeasureError):
        driver_measure.edge_ps(time, rising, 1.0, 0.0, True, 0.5e-9, 2.5e-9)


# ----------------------------------------------------------------------------
# Duty
# ----------------------------------------------------------------------------

def test_duty_error_known_answer():
    time = np.arange(0, 6e-9, STEP)
    rises = [1e-9 + k * 2 * UI for k in range(4)]
    wave = square(time, rises, [r + 700e-12 for r in rises])
    assert driver_measure.duty_error_ps(time, wave, 0.5, 0.5e-9, 5.9e-9, UI) == pytest.approx(75, abs=0.5)


@pytest.mark.parametrize("widths", [(655e-12, 575e-12), (575e-12, 655e-12)])
def test_duty_error_picks_the_worse_pulse_in_either_order(widths):
    time = np.arange(0, 5e-9, STEP)
    rises = [1e-9, 1e-9 + 2 * UI]
    wave = square(time, rises, [r + w for r, w in zip(rises, widths)])
    assert driver_measure.duty_error_ps(time, wave, 0.5, 0.5e-9, 4.5e-9, UI) == pytest.approx(-50, abs=0.5)


def test_duty_without_whole_pulse_fails():
    time = np.arange(0, 3e-9, STEP)
    wave = ramp_wave(time, [1e-9], [0.0, 1.0], 50e-12)
    with pytest.raises(DriverMeasureError):
        driver_measure.duty_error_ps(time, wave, 0.5, 0.5e-9, 2.5e-9, UI)


# ----------------------------------------------------------------------------
# Pull-up turn-on
# ----------------------------------------------------------------------------

def gate_after(time, rises, delays, vddq=1.8):
    """Active-low gate that falls delays[k] after each data rise and rises with the data fall."""
    falls = [r + d for r, d in zip(rises, delays)]
    back = [r + 1.2e-9 for r in rises]
    return vddq * (1.0 - square(time, falls, back, span=20e-12))


@pytest.mark.parametrize("delays", [(300e-12, 420e-12), (420e-12, 300e-12)])
def test_turn_on_takes_the_longest_edge(delays):
    time = np.arange(0, 6e-9, STEP)
    rises = [1e-9, 3.5e-9]
    data = 1.8 * square(time, rises, [r + 1.2e-9 for r in rises])
    gate = gate_after(time, rises, delays)
    # the gate crosses 10% of VDDQ at 90% of its 20 ps fall
    result = driver_measure.turn_on_ps(time, data, 0.9, gate, 0.18, 0.5e-9, 5.9e-9)
    assert result == pytest.approx(420 + 18 - 5, abs=1)


def test_turn_on_fails_when_the_gate_stays_off():
    time = np.arange(0, 4e-9, STEP)
    data = 1.8 * square(time, [1e-9], [2.2e-9])
    gate = np.full(time.size, 1.8)
    with pytest.raises(DriverMeasureError):
        driver_measure.turn_on_ps(time, data, 0.9, gate, 0.18, 0.5e-9, 3.9e-9)


def test_turn_on_fails_when_the_gate_comes_after_the_next_data_edge():
    time = np.arange(0, 4e-9, STEP)
    data = 1.8 * square(time, [1e-9], [1.625e-9])
    gate = 1.8 * (1.0 - square(time, [1.8e-9], [3e-9], span=20e-12))
    with pytest.raises(DriverMeasureError):
        driver_measure.turn_on_ps(time, data, 0.9, gate, 0.18, 0.5e-9, 3.9e-9)


# ----------------------------------------------------------------------------
# Crowbar and energy
# ----------------------------------------------------------------------------

def test_crowbar_is_the_overlap_in_either_order():
    time = np.arange(0, 2e-9, STEP)
    pull_up = -20e-3 * ramp_wave(time, [1.0e-9], [0.0, 1.0], 100e-12)
    pull_down = 20e-3 * (1.0 - ramp_wave(time, [0.95e-9], [0.0, 1.0], 100e-12))
    expected = 20e-3 * 0.25 * 1e6
    assert driver_measure.crowbar_ua(time, pull_up, pull_down, 0, 1.9e-9) == pytest.approx(expected, rel=0.01)
    assert driver_measure.crowbar_ua(time, pull_down, pull_up, 0, 1.9e-9) == pytest.approx(expected, rel=0.01)


def test_energy_known_answer_and_sign():
    time = np.arange(0, 12e-9, STEP)
    current = np.full(time.size, -10e-3)
    energy = driver_measure.energy_pj_per_bit(time, [current], [1.8], 1e-9, 11e-9, 16)
    assert energy == pytest.approx(1.8 * 10e-3 * 10e-9 / 16 * 1e12, rel=1e-6)


def test_energy_needs_bits():
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(DriverMeasureError):
        driver_measure.energy_pj_per_bit(time, [np.zeros(time.size)], [1.8], 0, 1e-9, 0)


# ----------------------------------------------------------------------------
# Resistance log
# ----------------------------------------------------------------------------

LOG = """resistance ron_pu_lo 35.1
resistance ron_pu_mid 34.3
resistance ron_pd_lo 33.1
resistance ron_pd_mid 33.2
"""


def test_resistances_read_and_farther_value():
    values = driver_measure.resistances(LOG)
    assert values["ron_pu_mid"] == pytest.approx(34.3)
    assert driver_measure.farther_from(40, values["ron_pu_lo"], values["ron_pu_mid"]) == pytest.approx(34.3)
    assert driver_measure.farther_from(40, 46.0, 35.0) == pytest.approx(46.0)
    assert driver_measure.farther_from(40, 35.0, 46.0) == pytest.approx(46.0)


@pytest.mark.parametrize("text", [
    LOG.replace("resistance ron_pd_mid 33.2\n", ""),
    LOG.replace("33.2", "nan"),
    LOG.replace("33.2", "-33.2"),
    LOG.replace("33.2", "garbled"),
    LOG + "resistance ron_pu_lo 35.1\n",
    "",
])
def test_resistances_reject_missing_or_garbled_lines(text):
    with pytest.raises(DriverMeasureError):
        driver_measure.resistances(text)


# ----------------------------------------------------------------------------
# Garbled waveforms
# ----------------------------------------------------------------------------

def test_garbled_waveforms_fail():
    time = np.arange(0, 2e-9, STEP)
    wave = np.zeros(time.size)
    with pytest.raises(DriverMeasureError):
        driver_measure.settled_level(time, np.append(wave, 0.0), 0.5e-9, 1e-9)
    with pytest.raises(DriverMeasureError):
        driver_measure.settled_level(time, np.where(time > 1e-9, np.nan, wave), 0.5e-9, 1.5e-9)
    with pytest.raises(DriverMeasureError):
        driver_measure.settled_level(time[::-1], wave, 0.5e-9, 1.5e-9)
    with pytest.raises(DriverMeasureError):
        driver_measure.settled_level(time, wave, 1.5e-9, 3e-9)
