# ============================================================================
# deskew_measure.py  Per-code delay table and deskew figures
# ============================================================================

import math

import numpy as np


class DeskewError(ValueError):
    pass


CODES = 128
FINE_BITS = 4


# ----------------------------------------------------------------------------
# Edge delays
# ----------------------------------------------------------------------------

def rises(time, value, level):
    """Interpolated instants where value rises through level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise DeskewError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise DeskewError("waveform holds non-finite values or time runs backwards")
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _falls(time, value, level):
    return rises(time, -np.asarray(value, dtype=float), -level)


def burst_delays(time, cki, ckib, cke, cko, level):
    """Delay of every cke and cko rise in a clock burst through an idle deskew cell.

    cki starts low and ckib high. Each output must repeat every edge of its
    input and end at the same level, so a lost, doubled or unfinished edge
    raises. Returns the cke delays of each cki rise and the cko delays of
    each ckib rise, in order.
    """
    delays = []
    for name, source, target in (("cke", cki, cke), ("cko", ckib, cko)):
        source_rises, source_falls = rises(time, source, level), _falls(time, source, level)
        target_rises, target_falls = rises(time, target, level), _falls(time, target, level)
        if source_rises.size == 0:
            raise DeskewError(f"no input rise for {name}")
        if target_rises.size != source_rises.size or target_falls.size != source_falls.size:
            raise DeskewError(f"{name} rose {target_rises.size} and fell {target_falls.size} times, "
                              f"its input {source_rises.size} and {source_falls.size}")
        if (np.asarray(target, dtype=float)[-1] > level) != (np.asarray(source, dtype=float)[-1] > level):
            raise DeskewError(f"{name} does not end at the level of its input")
        edge = target_rises - source_rises
        if np.any(edge <= 0):
            raise DeskewError(f"{name} rises before its input")
        delays.append(edge)
    return delays[0], delays[1]


def supply_charge(time, current):
    """Charge drawn from a supply whose source current is current (ngspice sign), in C."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise DeskewError("supply current is missing or garbled")
    return float(-np.trapezoid(current, time))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _checked_table(even, odd):
    even = np.asarray(even, dtype=float)
    odd = np.asarray(odd, dtype=float)
    if even.shape != (CODES,) or odd.shape != (CODES,):
        raise DeskewError(f"expected {CODES} delays per phase, got {even.shape} and {odd.shape}")
    if not (np.all(np.isfinite(even)) and np.all(np.isfinite(odd))):
        raise DeskewError("delay table holds a missing or non-finite value")
    if np.any(even <= 0) or np.any(odd <= 0):
        raise DeskewError("delay table holds a delay that is not positive")
    return even, odd


def summary(even, odd):
    """Figures in ps from the delays (s) of every code, cke and cko."""
    even, odd = _checked_table(even, odd)
    steps = np.concatenate([np.diff(even), np.diff(odd)])
    figures = {
        "range_ps": min(even[-1] - even[0], odd[-1] - odd[0]) * 1e12,
        "step_ps": float(steps.max()) * 1e12,
        "nonmonotonic_steps": int(np.count_nonzero(steps < 0)),
        "delay0_ps": max(even[0], odd[0]) * 1e12,
        "phase_mismatch_ps": float(np.max(np.abs(even - odd))) * 1e12,
    }
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise DeskewError(f"{name} is not finite")
    return figures


def table_csv(corner, even, odd):
    even, odd = _checked_table(even, odd)
    rows = ["corner,code,cke_ps,cko_ps"]
    rows += [f"{corner},{code},{even[code] * 1e12:.2f},{odd[code] * 1e12:.2f}" for code in range(CODES)]
    return "\n".join(rows) + "\n"


# ----------------------------------------------------------------------------
# Load and composition
# ----------------------------------------------------------------------------

def load_offsets(kit_even, kit_odd, lane_even, lane_odd):
    """Delay that the lane's load adds to each line over the kit stand-in, at the codes run on both.

    Returns the mean offset of cke and of cko and the larger spread of the
    two (largest less smallest offset), all in s.
    """
    spreads, offsets = [], []
    for kit, lane in ((kit_even, lane_even), (kit_odd, lane_odd)):
        kit = np.asarray(kit, dtype=float)
        lane = np.asarray(lane, dtype=float)
        if kit.ndim != 1 or kit.shape != lane.shape or kit.size < 2:
            raise DeskewError("load offsets need two codes or more run on both loads")
        if not (np.all(np.isfinite(kit)) and np.all(np.isfinite(lane))):
            raise DeskewError("a delay run on both loads is missing or non-finite")
        difference = lane - kit
        offsets.append(float(np.mean(difference)))
        spreads.append(float(np.ptp(difference)))
    return offsets[0], offsets[1], max(spreads)


def composition_codes():
    """Code 0, each fine bit alone and each coarse element at fine code 0."""
    fine = [1 << bit for bit in range(FINE_BITS)]
    coarse = list(range(1 << FINE_BITS, CODES, 1 << FINE_BITS))
    return [0] + fine + coarse


def composed_table(measured):
    """Delay of every code from those of composition_codes(), each fine bit adding its own step.

    measured maps codes to delays; a code present in measured keeps its own
    delay. Coarse and fine loads sit on separate, isolated stages, so the
    bench checks the table against a full sweep at its corner.
    """
    missing = [code for code in composition_codes() if code not in measured]
    if missing:
        raise DeskewError(f"codes {missing} are needed to compose the table")
    values = {code: float(value) for code, value in measured.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise DeskewError("a measured delay is non-finite")
    base = values[0]
    table = []
    for code in range(CODES):
        if code in values:
            table.append(values[code])
            continue
        delay = values[code & ~((1 << FINE_BITS) - 1)]
        for bit in range(FINE_BITS):
            if code >> bit & 1:
                delay += values[1 << bit] - base
        table.append(delay)
    return np.array(table)
