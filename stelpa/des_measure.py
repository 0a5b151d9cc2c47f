# ============================================================================
# des_measure.py  Byte capture, framing and margins of the deserializer
# ============================================================================

import numpy as np


class CaptureError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Interpolated instants where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise CaptureError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise CaptureError("waveform holds non-finite values or time runs backwards")
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1), oldest first."""
    if not 0 < seed < 0x80:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# ----------------------------------------------------------------------------
# Capture at the word clock
# ----------------------------------------------------------------------------

def capture(time, outputs, clock, level, after=None):
    """Bytes read at every rising clock edge, and the data window around each.

    outputs holds the eight q waveforms, q0 first. A byte is a list of eight bits,
    q0 first. Setup and hold are taken at the edges that have a rising neighbour
    on both sides, from the last and first level crossing of any q, and are the
    full clock period when no q moves.
    """
    if len(outputs) != 8:
        raise CaptureError(f"eight q waveforms expected, {len(outputs)} given")
    time = np.asarray(time, dtype=float)
    edges = crossings(time, clock, level, rising=True)
    moves = [np.concatenate([crossings(time, wave, level, True), crossings(time, wave, level, False)])
             for wave in outputs]
    if after is not None:
        edges = edges[edges > after]
    if edges.size < 3:
        raise CaptureError(f"{edges.size} rising clock edges, three or more needed")
    moves = np.sort(np.concatenate(moves))

    data = [np.interp(edges, time, np.asarray(wave, dtype=float)) for wave in outputs]
    words = [[int(data[bit][index] > level) for bit in range(8)] for index in range(edges.size)]

    setup, hold = [], []
    for index in range(1, edges.size - 1):
        previous, edge, following = edges[index - 1], edges[index], edges[index + 1]
        before = moves[(moves > previous) & (moves < edge)]
        later = moves[(moves >= edge) & (moves < following)]
        setup.append(edge - before.max() if before.size else edge - previous)
        hold.append(later.min() - edge if later.size else following - edge)
    return {"edges": edges, "words": words, "setup": np.array(setup), "hold": np.array(hold)}


def window(waves, start, end):
    """The waveforms between start and end, both included."""
    if "time" not in waves:
        raise CaptureError("no time vector")
    if not end > start:
        raise CaptureError(f"empty window {start:.4e} to {end:.4e}")
    time = np.asarray(waves["time"], dtype=float)
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise CaptureError(f"fewer than two points between {start:.4e} and {end:.4e}")
    return {name: np.asarray(wave)[inside] for name, wave in waves.items()}


def check_stopped(time, clock, level, start, end):
    """Raise when the clock rises between start and end, where a reset must hold it."""
    edges = crossings(time, clock, level, rising=True)
    running = edges[(edges > start) & (edges < end)]
    if running.size:
        raise CaptureError(f"clock rose at {running[0]:.4e} s, inside the reset from {start:.4e} to {end:.4e} s")


# ----------------------------------------------------------------------------
# Framing
# ----------------------------------------------------------------------------

def framing(words, pattern):
    """Best consistent framing of successive bytes against the sent bits.

    Byte k must equal pattern[start + 8k : start + 8k + 8] for one even start,
    because q0 carries an even bit. Returns the start (None when no byte fits)
    and the count of bytes that do not fit it.
    """
    if not words:
        raise CaptureError("no bytes to frame")
    pattern = list(pattern)
    if any(bit not in (0, 1) for bit in pattern):
        raise CaptureError("pattern holds values other than 0 and 1")
    for word in words:
        if len(word) != 8 or any(bit not in (0, 1) for bit in word):
            raise CaptureError(f"garbled byte {word}")

    best_start, best_fits = None, 0
    for start in range(0, len(pattern) - 7, 2):
        fits = sum(1 for index, word in enumerate(words)
                   if pattern[start + 8 * index:start + 8 * index + 8] == word)
        if fits > best_fits:
            best_start, best_fits = start, fits
    return best_start, len(words) - best_fits


# ----------------------------------------------------------------------------
# Summary over runs
# ----------------------------------------------------------------------------

def summary(runs):
    """Figures over every run; each run is a dict of words, setup, hold, start and errors."""
    if not runs:
        raise CaptureError("no runs")
    setups = np.concatenate([np.asarray(run["setup"], dtype=float) for run in runs])
    holds = np.concatenate([np.asarray(run["hold"], dtype=float) for run in runs])
    if setups.size == 0 or holds.size == 0:
        raise CaptureError("no edge with a data window on both sides")
    starts = {run["start"] % 8 for run in runs if run["start"] is not None}
    return {
        "capture_errors": sum(run["errors"] for run in runs),
        "framings_seen": len(starts),
        "bytes_checked": sum(len(run["words"]) for run in runs),
        "setup_margin_ps": float(setups.min() * 1e12),
        "hold_margin_ps": float(holds.min() * 1e12),
    }
