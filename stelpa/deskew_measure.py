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


def leading_delays(time, cki, ckib, cke, cko, level, count):
    """Delay of each of the first count rises of cke and cko, for a burst stopped with edges still in the line.

    Output rises are paired with input rises in order from the start, so a
    lost first edge shifts the pairing by a period; the caller compares the
    delays with those of a whole burst. Raises when an output has fewer than
    count rises or rises before its input.
    """
    delays = []
    for name, source, target in (("cke", cki, cke), ("cko", ckib, cko)):
        source_rises, target_rises = rises(time, source, level), rises(time, target, level)
        if source_rises.size < count or target_rises.size < count:
            raise DeskewError(f"{name} rose {target_rises.size} times and its input {source_rises.size}, "
                              f"{count} needed")
        edge = target_rises[:count] - source_rises[:count]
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


FINE_CODES = 1 << FINE_BITS


def composition_codes():
    """Codes that the deskew bench simulates at every corner.

    Codes 0 to 15 hold every fine code on the first coarse element, and
    every carry is run on both sides (16k - 1 and 16k), so that the smallest
    steps of the table are simulated rather than composed.
    """
    carries = [code for step in range(FINE_CODES, CODES, FINE_CODES) for code in (step - 1, step)]
    return sorted(set(range(FINE_CODES)) | set(carries))


def table_codes():
    """Codes that the short table of the model simulates.

    Codes 7 and 8 hold the change from the stage of c0 to c2 to that of c3,
    the largest bend of the fine steps, and three coarse codes follow the
    coarse steps, which shrink with the code at ss.
    """
    return [0, 7, 8, FINE_CODES - 1, 4 * FINE_CODES, CODES - FINE_CODES]


def _coarse_delays(values):
    """Delay of each coarse code 16k at fine code 0; a code not run lies on a parabola through those run."""
    anchors = [code for code in range(0, CODES, FINE_CODES) if code in values]
    if anchors[0] != 0 or anchors[-1] != CODES - FINE_CODES:
        raise DeskewError(f"codes 0 and {CODES - FINE_CODES} are needed to compose the table")
    fit = np.polyfit(anchors, [values[code] for code in anchors], min(2, len(anchors) - 1))
    return {code: values[code] if code in values else float(np.polyval(fit, code))
            for code in range(0, CODES, FINE_CODES)}


def _fine_steps(values):
    """Delay of each fine code over code 0; a code not run is interpolated between those run."""
    if FINE_CODES - 1 not in values:
        raise DeskewError(f"code {FINE_CODES - 1} is needed to compose the table")
    anchors = [code for code in range(FINE_CODES) if code in values]
    return np.interp(np.arange(FINE_CODES), anchors, [values[code] - values[0] for code in anchors])


def composed_table(measured):
    """Delay of every code, those not in measured as delay(16k) + delay(f) - delay(0) for code 16k + f.

    measured maps codes to delays; a code present keeps its own delay. A
    coarse code 16k that was not run lies on a parabola through those that
    were, and a fine code f that was not run is interpolated between the
    fine codes that were. Codes 0, 15 and 112 are needed.
    """
    values = {int(code): float(value) for code, value in measured.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise DeskewError("a measured delay is non-finite")
    if 0 not in values:
        raise DeskewError("code 0 is needed to compose the table")
    coarse = _coarse_delays(values)
    fine = _fine_steps(values)
    table = []
    for code in range(CODES):
        if code in values:
            table.append(values[code])
            continue
        table.append(coarse[code - code % FINE_CODES] + fine[code % FINE_CODES])
    return np.array(table)


def composition_error(composed, full):
    """Largest difference in s between a composed table and a full sweep, and between their steps."""
    composed = np.asarray(composed, dtype=float)
    full = np.asarray(full, dtype=float)
    if composed.shape != (CODES,) or full.shape != (CODES,):
        raise DeskewError(f"expected {CODES} delays in both tables")
    if not (np.all(np.isfinite(composed)) and np.all(np.isfinite(full))):
        raise DeskewError("a table holds a missing or non-finite delay")
    return float(np.max(np.abs(composed - full))), float(np.max(np.abs(np.diff(composed) - np.diff(full))))
