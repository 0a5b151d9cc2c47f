# ============================================================================
# measure.py  Lane measurements: patterns, word compare, eye, energy
# ============================================================================

import re

import numpy as np

# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

# Feedback taps of x^n + x^m + 1, as (n, m)
POLYNOMIALS = {7: (7, 6), 9: (9, 5), 11: (11, 9)}

WORD_BITS = 16
PRBS7_PERIOD = 127


class MeasureError(ValueError):
    pass


def prbs(order, length, seed=None):
    """PRBS bits (0 or 1) of x^order + x^tap + 1 from a Fibonacci LFSR."""
    if order not in POLYNOMIALS:
        raise MeasureError(f"no PRBS polynomial of order {order}")
    if int(length) != length or length < 0:
        raise MeasureError(f"bad length {length}")
    high, tap = POLYNOMIALS[order]
    mask = (1 << high) - 1
    state = mask if seed is None else int(seed) & mask
    if state == 0:
        raise MeasureError("an all-zero seed locks the LFSR")

    bits = np.empty(int(length), dtype=np.uint8)
    for index in range(int(length)):
        feedback = ((state >> (high - 1)) ^ (state >> (tap - 1))) & 1
        bits[index] = feedback
        state = ((state << 1) | feedback) & mask
    return bits


def _as_bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("bits must be a non-empty 1-D sequence")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError("bits must be 0 or 1")
    return array.astype(np.uint8)


def _as_words(words, name):
    array = np.asarray(words)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D sequence of words")
    if not np.issubdtype(array.dtype, np.integer):
        if not np.issubdtype(array.dtype, np.floating) or not np.all(np.isfinite(array)) \
                or not np.all(array == np.round(array)):
            raise MeasureError(f"{name} holds values that are not whole numbers")
    array = array.astype(np.int64)
    if np.any(array < 0) or np.any(array >= 1 << WORD_BITS):
        raise MeasureError(f"{name} holds values outside 16 bits")
    return array


def bits_to_words(bits):
    """16-bit words, bit 0 of each word first on the line. A partial word is dropped."""
    array = _as_bits(bits)
    count = array.size // WORD_BITS
    if count == 0:
        raise MeasureError("fewer bits than one word")
    table = array[: count * WORD_BITS].reshape(count, WORD_BITS).astype(np.int64)
    return table @ (1 << np.arange(WORD_BITS, dtype=np.int64))


def words_to_bits(words):
    array = _as_words(words, "words")
    return ((array[:, None] >> np.arange(WORD_BITS)) & 1).astype(np.uint8).ravel()


# ----------------------------------------------------------------------------
# Word compare
# ----------------------------------------------------------------------------

def compare_words(sent_words, received_words, lags, min_words=4, lock_rate=0.1):
    """Lock the received words onto the sent ones and count bit errors.

    The received stream is taken to lag the sent stream by
    delay * 16 + rotation bits, with rotation 0 to 15. Only the lags from
    lags[0] to lags[1] (inclusive, in bits) are tried, from the shortest, and
    the first whose error rate is at most lock_rate is the lock. The span must
    be shorter than one PRBS7 period, so that a PRBS7 stream at some other
    phase than the one sent cannot fit. Without a lock the lag of the lowest
    error rate is returned, with locked false. Only received words fully
    covered by sent bits are checked.
    """
    sent = words_to_bits(sent_words)
    received = words_to_bits(received_words)
    try:
        first_lag, last_lag = (int(value) for value in lags)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"bad lag window {lags}") from error
    if tuple(lags) != (first_lag, last_lag) or not 0 <= first_lag <= last_lag:
        raise MeasureError(f"bad lag window {lags}")
    if last_lag - first_lag + 1 >= PRBS7_PERIOD:
        raise MeasureError(f"a lag window of {last_lag - first_lag + 1} bits fits any PRBS7 phase")

    candidates = []
    for lag in range(first_lag, last_lag + 1):
        # received bit i holds sent bit i - lag, so earlier words are skipped
        first_word = -(-lag // WORD_BITS)
        start = first_word * WORD_BITS
        stop = min(received.size, sent.size + lag)
        count = (stop - start) // WORD_BITS * WORD_BITS
        if count < min_words * WORD_BITS:
            continue
        errors = int(np.count_nonzero(received[start:start + count] != sent[start - lag:start - lag + count]))
        candidates.append({"delay": lag // WORD_BITS, "rotation": lag % WORD_BITS,
                           "bits_checked": count, "bit_errors": errors,
                           "first_word": first_word, "first_sent_bit": start - lag})
    if not candidates:
        raise MeasureError(f"fewer than {min_words} words can be compared at any lag")

    for candidate in candidates:
        if candidate["bit_errors"] <= lock_rate * candidate["bits_checked"]:
            return dict(candidate, locked=True)
    best = min(candidates, key=lambda item: item["bit_errors"] / item["bits_checked"])
    return dict(best, locked=False)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def _as_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level in one direction."""
    t, v = _as_wave(t, v)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def settled_crossings(t, v, level, dwell, rising=True):
    """Crossings in one direction after which v stays past level for dwell,
    having stayed on the other side for dwell before.

    A blip across the level on a plateau (a POD pad whose pull-down legs
    step in) crosses it twice within the dwell and is left out.
    """
    if not dwell > 0:
        raise MeasureError("dwell must be positive")
    t, v = _as_wave(t, v)
    up = crossings(t, v, level, rising=True)
    down = crossings(t, v, level, rising=False)
    every = np.sort(np.concatenate([up, down]))
    wanted = up if rising else down
    kept = []
    for time in wanted:
        position = np.searchsorted(every, time)
        before = every[position - 1] if position > 0 else t[0]
        after = every[position + 1] if position + 1 < every.size else t[-1]
        if time - before >= dwell and after - time >= dwell:
            kept.append(time)
    return np.asarray(kept)


def edge_time(t, v, low, high, rising=True):
    """Median 20-80% transition time between the levels low and high.

    Each far crossing is paired with the latest near crossing before it, and
    each near crossing with its first far crossing only, so a wiggle about one
    level (a POD pad that dips after the pull-down lets go) is not taken for
    an edge of its own.
    """
    if not high > low:
        raise MeasureError("high must exceed low")
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    near = crossings(t, v, lower if rising else upper, rising)
    far = crossings(t, v, upper if rising else lower, rising)
    spans = {}
    for end in far:
        prior = near[near < end]
        if prior.size and prior[-1] not in spans:
            spans[prior[-1]] = end - prior[-1]
    if not spans:
        raise MeasureError("no complete edge in the waveform")
    return float(np.median(list(spans.values())))


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def eye_scan(t, v, ui, t0, bits, phases=64, span_ui=1.0):
    """Lowest 1 and highest 0 at each sampling offset after t0.

    Bit k occupies [t0 + k*ui, t0 + (k+1)*ui) at the observed node, and is
    sampled at t0 + (k + offset)*ui. Offsets run over span_ui in steps of
    1/phases UI. A span above 1 UI lets the bit's arrival be searched.
    """
    t, v = _as_wave(t, v)
    bits = _as_bits(bits)
    if not ui > 0 or not phases >= 2 or not span_ui > 0:
        raise MeasureError("ui, phases and span_ui must be positive")
    if bits.all() or not bits.any():
        raise MeasureError("the bits need both 1s and 0s")
    offsets = np.arange(int(round(span_ui * phases))) / phases
    starts = t0 + np.arange(bits.size) * ui
    if starts[0] < t[0] or starts[-1] + offsets[-1] * ui > t[-1]:
        raise MeasureError("the compared bits reach outside the waveform")

    samples = np.interp(starts[None, :] + offsets[:, None] * ui, t, v)
    ones = bits == 1
    lowest_one = samples[:, ones].min(axis=1)
    highest_zero = samples[:, ~ones].max(axis=1)
    return offsets, lowest_one, highest_zero


def eye_height_mv(t, v, ui, t0, bits, phases=64, span_ui=1.0):
    """Largest vertical opening in mV over the sampling offsets (negative if closed)."""
    _, lowest_one, highest_zero = eye_scan(t, v, ui, t0, bits, phases, span_ui)
    return float(np.max(lowest_one - highest_zero) * 1e3)


def _longest_run(flags):
    best = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        best = max(best, run)
    return best


def eye_width_ui(t, v, ui, vref, t0, bits, phases=64, span_ui=1.0):
    """Longest span of sampling offsets, in UI, with every 1 above and every 0 below vref."""
    _, lowest_one, highest_zero = eye_scan(t, v, ui, t0, bits, phases, span_ui)
    return _longest_run((lowest_one > vref) & (highest_zero < vref)) / phases


def pad_eye(t, v, bits, ui, result=None, vref=None, t_first=None, t_last=None, phases=64):
    """Eye at the pad with the arrival of the bits searched.

    bits are the sent bits. When result from compare_words is given, only the
    sent bits that were compared are folded in. The arrival of the first
    folded bit is searched between t_first and t_last (default: the whole
    waveform) for the largest opening, and the width is taken at vref
    (default: halfway between the mean 1 and the mean 0 at the best offset).
    Returns height and levels in V, width in UI, the window of the folded
    bits and the eye centre time of each of them.
    """
    t, v = _as_wave(t, v)
    bits = _as_bits(bits)
    if result is not None:
        try:
            first = int(result["first_sent_bit"])
            count = int(result["bits_checked"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError("result is not from compare_words") from error
        if first < 0 or count <= 0 or first + count > bits.size:
            raise MeasureError("result does not fit the sent bits")
        bits = bits[first:first + count]
    else:
        first = 0

    span = bits.size * ui
    t_first = t[0] if t_first is None else float(t_first)
    t_last = t[-1] - span if t_last is None else min(float(t_last), t[-1] - span)
    if t_last < t_first:
        raise MeasureError("the waveform is shorter than the folded bits")

    span_ui = max((t_last - t_first) / ui, 1.0 / phases)
    offsets, lowest_one, highest_zero = eye_scan(t, v, ui, t_first, bits, phases, span_ui + 1.0 / phases)
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    arrival = t_first + offsets[best] * ui

    ones = bits == 1
    starts = arrival + np.arange(bits.size) * ui
    centre_samples = np.interp(starts, t, v)
    level = 0.5 * (centre_samples[ones].mean() + centre_samples[~ones].mean()) if vref is None else vref

    # width around the best arrival, one UI either side
    lo = max(best - phases, 0)
    hi = min(best + phases + 1, offsets.size)
    open_at_vref = (lowest_one[lo:hi] > level) & (highest_zero[lo:hi] < level)
    run_start, run_length, start, length = 0, 0, None, 0
    for index, flag in enumerate(open_at_vref):
        if flag:
            if run_length == 0:
                run_start = index
            run_length += 1
            if run_length > length:
                start, length = run_start, run_length
        else:
            run_length = 0
    width = length / phases
    if length:
        centre_offset = offsets[lo + start] + (length - 1) / (2 * phases)
    else:
        centre_offset = offsets[best]
    centre = t_first + centre_offset * ui

    return {
        "height": float(opening[best]),
        "width": float(width),
        "vref": float(level),
        "window": (float(arrival), float(arrival + span)),
        "centre_times": centre + np.arange(bits.size) * ui,
        "first_sent_bit": first,
    }


def wrapped(value, period):
    """value folded into [-period/2, period/2)."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def sample_offset(instants, centre_times, ui):
    """Median distance of the sampling instants from the nearest eye centre, wrapped to half a UI."""
    instants = np.asarray(instants, dtype=float)
    centres = np.asarray(centre_times, dtype=float)
    if instants.ndim != 1 or centres.ndim != 1 or centres.size == 0:
        raise MeasureError("instants and centre times must be 1-D and not empty")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(centres))) or not ui > 0:
        raise MeasureError("an instant, a centre time or the UI is not a finite number")
    inside = instants[(instants >= centres[0] - ui / 2) & (instants <= centres[-1] + ui / 2)]
    if inside.size == 0:
        raise MeasureError("no sampling instant falls on the folded bits")
    return float(np.median(wrapped(inside - centres[0], ui)))


def grid_offset(times, reference, period, start, stop):
    """Median distance of the times between start and stop from the grid
    reference + k * period, wrapped to half a period."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError("times must be a finite 1-D array")
    if not (np.isfinite(reference) and period > 0 and start < stop):
        raise MeasureError("bad grid or window")
    inside = times[(times >= start) & (times <= stop)]
    if inside.size == 0:
        raise MeasureError("no time falls in the window")
    return float(np.median(wrapped(inside - reference, period)))


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def energy_pj_per_bit(t, currents, voltages, t_start, t_stop, bits):
    """Energy delivered by the sources over [t_start, t_stop], in pJ per bit.

    Each current flows out of its source's positive terminal into the
    circuit (the negative of an ngspice branch current), so power delivered
    is V * I. Voltages may be arrays or constants.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0) or not np.all(np.isfinite(t)):
        raise MeasureError("time must be a monotonic 1-D array")
    if isinstance(currents, np.ndarray) and currents.ndim == 1:
        currents, voltages = [currents], [voltages]
    if np.isscalar(voltages):
        raise MeasureError("one voltage is needed for each current")
    currents, voltages = list(currents), list(voltages)
    if len(currents) == 0 or len(currents) != len(voltages):
        raise MeasureError("one voltage is needed for each current")
    if int(bits) != bits or bits <= 0:
        raise MeasureError(f"bad bit count {bits}")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError("the window reaches outside the waveform")

    power = np.zeros_like(t)
    for current, voltage in zip(currents, voltages):
        current = np.asarray(current, dtype=float)
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape) \
            if np.ndim(voltage) == 0 else np.asarray(voltage, dtype=float)
        if current.shape != t.shape or voltage.shape != t.shape:
            raise MeasureError("every current and voltage must match the time axis")
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
            raise MeasureError("a current or voltage holds NaN or infinity")
        power += voltage * current

    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(grid, t, power)
    energy = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return energy / int(bits) * 1e12


# ----------------------------------------------------------------------------
# Simulator log
# ----------------------------------------------------------------------------

def read_echo(path, name):
    """The one number that a deck echoed as "name = value" into its log."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines give {name}, one expected")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from error
    if not np.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value
