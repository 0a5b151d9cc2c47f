# ============================================================================
# driver_measure.py  POD driver edges, duty, turn-on and crowbar
# ============================================================================

import re

import numpy as np


class DriverMeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform checks
# ----------------------------------------------------------------------------

def _wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise DriverMeasureError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DriverMeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise DriverMeasureError("time is not strictly increasing")
    return time, value


def _window(time, start, stop):
    if not stop > start:
        raise DriverMeasureError(f"empty window {start:.4e} to {stop:.4e} s")
    if start < time[0] or stop > time[-1]:
        raise DriverMeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the run")


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    time, value = _wave(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ----------------------------------------------------------------------------
# Levels and edges
# ----------------------------------------------------------------------------

def settled_level(time, value, start, stop):
    """Mean of value over a window where it must have settled."""
    time, value = _wave(time, value)
    _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise DriverMeasureError("too few points in the settling window")
    return float(np.mean(value[inside]))


def edge_ps(time, value, low, high, rising, start, stop):
    """20-80% time of the one edge between start and stop, in ps.

    The edge runs from the last crossing of its first level before the
    first crossing of its second level, so a ripple at the start level
    is not counted. A window without a whole edge raises.
    """
    time, value = _wave(time, value)
    _window(time, start, stop)
    if not high > low:
        raise DriverMeasureError("the high level must exceed the low level")
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    first, second = (lower, upper) if rising else (upper, lower)

    seconds = crossings(time, value, second, rising)
    seconds = seconds[(seconds > start) & (seconds < stop)]
    if seconds.size == 0:
        raise DriverMeasureError("the edge never reaches its far level in the window")
    firsts = crossings(time, value, first, rising)
    firsts = firsts[(firsts > start) & (firsts < seconds[0])]
    if firsts.size == 0:
        raise DriverMeasureError("the edge never leaves its near level in the window")
    return float((seconds[0] - firsts[-1]) * 1e12)


def high_times_ps(time, value, level, start, stop):
    """Widths of every whole high pulse between start and stop, in ps."""
    time, value = _wave(time, value)
    _window(time, start, stop)
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    rises = rises[(rises > start) & (rises < stop)]
    widths = []
    for rise in rises:
        later = falls[(falls > rise) & (falls < stop)]
        if later.size:
            widths.append((later[0] - rise) * 1e12)
    if not widths:
        raise DriverMeasureError("no whole high pulse in the window")
    return np.array(widths)


def duty_error_ps(time, value, level, start, stop, unit_interval):
    """High time less one UI for the pulse that lies farthest from one UI, in ps."""
    widths = high_times_ps(time, value, level, start, stop) - unit_interval * 1e12
    return float(widths[np.argmax(np.abs(widths))])


# ----------------------------------------------------------------------------
# Pull-up turn-on and crowbar
# ----------------------------------------------------------------------------

def turn_on_ps(time, data, data_level, gate, gate_level, start, stop):
    """Longest time from a rising data edge to the next fall of gate below gate_level, in ps.

    gate is the active-low pull-up gate. An edge whose gate does not fall
    before the next data edge, or before stop, raises.
    """
    time, data = _wave(time, data)
    _, gate = _wave(time, gate)
    _window(time, start, stop)
    rises = crossings(time, data, data_level, True)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size == 0:
        raise DriverMeasureError("no rising data edge in the window")
    falls_data = crossings(time, data, data_level, False)
    gate_falls = crossings(time, gate, gate_level, False)
    longest = None
    for rise in rises:
        limit = falls_data[falls_data > rise]
        limit = min(limit[0], stop) if limit.size else stop
        index = np.searchsorted(time, rise)
        if index < time.size and gate[index] < gate_level:
            delay = 0.0
        else:
            after = gate_falls[(gate_falls > rise) & (gate_falls < limit)]
            if after.size == 0:
                raise DriverMeasureError(f"the pull-up gate never turned fully on after the edge at {rise:.4e} s")
            delay = (after[0] - rise) * 1e12
        longest = delay if longest is None else max(longest, delay)
    return float(longest)


def crowbar_ua(time, pull_up, pull_down, start, stop):
    """Largest current carried by the pull-up and the pull-down at once, in uA."""
    time, pull_up = _wave(time, pull_up)
    _, pull_down = _wave(time, pull_down)
    _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    both = np.minimum(np.abs(pull_up[inside]), np.abs(pull_down[inside]))
    return float(np.max(both) * 1e6)


def energy_pj_per_bit(time, currents, voltages, start, stop, bits):
    """Energy drawn from the supplies over the window, per bit, in pJ.

    currents are the supply branch currents as ngspice gives them (negative
    when the source delivers power).
    """
    if bits <= 0:
        raise DriverMeasureError("the bit count must be positive")
    total = 0.0
    for current, voltage in zip(currents, voltages):
        time_checked, current = _wave(time, current)
        _window(time_checked, start, stop)
        inside = (time_checked >= start) & (time_checked <= stop)
        segment_time, segment_current = time_checked[inside], current[inside]
        charge = np.sum(0.5 * (segment_current[1:] + segment_current[:-1]) * np.diff(segment_time))
        total += -voltage * charge
    return float(total / bits * 1e12)


# ----------------------------------------------------------------------------
# DC resistance
# ----------------------------------------------------------------------------

RESISTANCE_NAMES = ("ron_pu_lo", "ron_pu_mid", "ron_pd_lo", "ron_pd_mid")


def resistances(log_text):
    """Resistances printed as 'resistance NAME VALUE' lines, every name once."""
    found = {}
    for name, value in re.findall(r"^resistance (\w+) (\S+)\s*$", log_text, re.M):
        if name in found:
            raise DriverMeasureError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise DriverMeasureError(f"unreadable {name}: {value}") from error
    missing = [name for name in RESISTANCE_NAMES if name not in found]
    if missing:
        raise DriverMeasureError(f"no {', '.join(missing)} in the log")
    for name in RESISTANCE_NAMES:
        if not np.isfinite(found[name]) or found[name] <= 0:
            raise DriverMeasureError(f"{name} is {found[name]}, not a resistance")
    return {name: found[name] for name in RESISTANCE_NAMES}


def farther_from(target, first, second):
    """The one of two values that lies farther from target."""
    return first if abs(first - target) >= abs(second - target) else second
