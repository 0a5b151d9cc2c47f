# ============================================================================
# deskew_measure.py  Per-code delay table and deskew figures
# ============================================================================

import math

import numpy as np


class DeskewError(ValueError):
    pass


CODES = 128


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


def edge_delay(inputs, outputs, count):
    """Mean delay of the last count rises, pairing input and output from the end.

    The clock is a burst that stops, so the last output rise belongs to the
    last input rise even where a delay exceeds a period or the first pulse of
    a cold line is lost. Returns the mean delay and its spread over the edges.
    """
    inputs = np.sort(np.asarray(inputs, dtype=float))
    outputs = np.sort(np.asarray(outputs, dtype=float))
    if count < 1:
        raise DeskewError("no edges to measure")
    if inputs.size < count or outputs.size < count:
        raise DeskewError(f"{count} edges asked for, {inputs.size} input and {outputs.size} output rises found")
    if outputs.size > inputs.size:
        raise DeskewError(f"{outputs.size} output rises from {inputs.size} input rises")
    delays = outputs[-count:] - inputs[-count:]
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise DeskewError("an output rise precedes its input rise")
    return float(np.mean(delays)), float(np.ptp(delays))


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
