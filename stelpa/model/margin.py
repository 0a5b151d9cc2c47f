# ============================================================================
# margin.py  Estimated 1e-12 timing margin of the trained link
# ============================================================================

import math

import numba
import numpy as np
from scipy import fft, special

from stelpa.model import bus
from stelpa.model.link import DQ_COUNT, LinkError

UI_S           = bus.UI_S
STEP_S         = bus.STEP_S
PER_UI         = bus.STEPS_PER_UI
TARGET_BER     = 1e-12
JITTER_SIGMAS  = 8
STAT_STEP_V    = 0.2e-3
STAT_PHASE_S   = UI_S / 50
STAT_SPAN_UI   = 0.75
STAT_STOP_RATE = 0.1


class MarginError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Bathtub
# ----------------------------------------------------------------------------

def bathtub_margin(phases, ber, level=TARGET_BER):
    """Early and late distances from phase 0 to the level, and twice the smaller.

    phases are sampling offsets from the trained instant, rising through 0.
    A sampling instant that is itself at or above the level has no margin.
    A curve that never reaches the level on one side cannot be judged.
    """
    phases = np.asarray(phases, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if phases.ndim != 1 or phases.shape != ber.shape or phases.size < 3:
        raise MarginError("phases and error rates must be matching 1-D arrays")
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(ber)):
        raise MarginError("phases and error rates must be finite")
    if np.any(np.diff(phases) <= 0) or not phases[0] < 0 < phases[-1]:
        raise MarginError("phases must rise strictly through 0")
    if np.any(ber < 0) or np.any(ber > 1):
        raise MarginError("error rates must lie in 0 to 1")

    logs = np.log10(np.maximum(ber, 1e-300))
    target = math.log10(level)
    centre = float(np.interp(0.0, phases, logs))
    if centre >= target:
        return 0.0, 0.0, 0.0

    def distance(indices):
        previous = None
        for index in indices:
            if logs[index] >= target:
                if previous is None:
                    return abs(phases[index])
                fraction = (target - logs[previous]) / (logs[index] - logs[previous])
                crossing = phases[previous] + fraction * (phases[index] - phases[previous])
                return abs(crossing)
            previous = index
        raise MarginError("the error rate never reaches the level on one side")

    late_start = int(np.searchsorted(phases, 0.0, side="right"))
    early = distance(range(late_start - 1, -1, -1))
    late = distance(range(late_start, phases.size))
    return float(early), float(late), 2 * min(float(early), float(late))


def jitter_convolve(ber, step_s, jitter_rms_s):
    """Error rate with a Gaussian sampling jitter, edges held."""
    if jitter_rms_s <= 0:
        return np.asarray(ber, dtype=float)
    half = int(math.ceil(JITTER_SIGMAS * jitter_rms_s / step_s))
    offsets = np.arange(-half, half + 1) * step_s
    weights = np.exp(-0.5 * (offsets / jitter_rms_s) ** 2)
    weights /= weights.sum()
    padded = np.pad(np.asarray(ber, dtype=float), half, mode="edge")
    return np.convolve(padded, weights, mode="valid")


# ----------------------------------------------------------------------------
# Periodic pad waveform on the fine grid
# ----------------------------------------------------------------------------

@numba.njit
def periodic_waveform(bits, rise, fall, reach, settled, base, launch_steps, victim):
    """Far-pad voltage of one line over one period of periodic bits."""
    lines, count = bits.shape
    period = count * PER_UI
    longest = 0
    for line in range(lines):
        longest = max(longest, reach[victim, line] + launch_steps[line])
    extended = np.zeros(period + longest + PER_UI)
    for line in range(lines):
        shift = launch_steps[line]
        length = reach[victim, line]
        level = settled[victim, line]
        rise_row = rise[victim, line]
        fall_row = fall[victim, line]
        for m in range(count):
            bit = bits[line, m]
            previous = bits[line, (m - 1) % count]
            start = m * PER_UI + shift
            if bit != 0:
                for i in range(PER_UI):
                    extended[start + i] += level
            if bit > previous:
                for i in range(length):
                    extended[start + i] += rise_row[i]
            elif bit < previous:
                for i in range(length):
                    extended[start + i] += fall_row[i]
    result = np.full(period, base[victim])
    for i in range(extended.size):
        result[i % period] += extended[i]
    return result


# ----------------------------------------------------------------------------
# Margin of the link
# ----------------------------------------------------------------------------

def _check_codes(codes):
    try:
        vref = np.asarray(codes["vref"])
        deskew = np.asarray(codes["deskew"])
        tap = codes["tap"]
        slip = np.asarray(codes["slip"])
    except (KeyError, TypeError) as error:
        raise MarginError(f"codes need vref, deskew, tap and slip: {error}") from error
    for name, array, top in (("vref", vref, 127), ("deskew", deskew, 127), ("slip", slip, 31)):
        if array.shape != (DQ_COUNT,) or not np.issubdtype(array.dtype, np.integer):
            raise MarginError(f"{name} must be 16 integers")
        if array.min() < 0 or array.max() > top:
            raise MarginError(f"{name} codes lie outside 0 to {top}")
    if isinstance(tap, bool) or not isinstance(tap, (int, np.integer)) or not 0 <= tap <= 31:
        raise MarginError(f"tap code {tap!r} lies outside 0 to 31")
    return vref.astype(np.int64), deskew.astype(np.int64), int(tap)


def arrival_s(link, line):
    """50% point of a line's own rising step at its far pad after launch."""
    step = link.edges.rise[line, line] + link.edges.settled[line, line]
    half = 0.5 * link.edges.settled[line, line]
    index = int(np.argmax(step >= half))
    if index == 0:
        raise MarginError("the step response never reaches half its final value")
    fraction = (half - step[index - 1]) / (step[index] - step[index - 1])
    return (index - 1 + fraction) * STEP_S


@numba.njit
def _shift_add(target, source, weight, shift):
    whole = int(math.floor(shift))
    fraction = shift - whole
    for i in range(source.size - 1):
        mass = source[i] * weight
        if mass == 0.0:
            continue
        if i + whole < 0 or i + whole + 1 >= target.size:
            raise IndexError("histogram range too short")
        target[i + whole] += mass * (1.0 - fraction)
        target[i + whole + 1] += mass * fraction


@numba.njit
def line_distribution(rise, fall, settled, forced, origin, step, bins):
    """Histogram of one line's share of the pad voltage over its bits.

    rise[lag] and fall[lag] are what an edge of bit (latest - lag) adds,
    settled what the latest bit adds when it is 1. forced[lag] fixes a bit
    (0 or 1) or leaves it free (-1), free bits being 0 or 1 with equal
    chance. The walk starts at the latest bit, so every partial sum is a
    level the pad can take and the histogram stays short. An edge that falls
    between two bins is split between them, which keeps the mean.
    """
    count = rise.size
    state = np.zeros((2, bins))
    for bit in range(2):
        if forced[0] >= 0 and bit != forced[0]:
            continue
        weight = 1.0 if forced[0] >= 0 else 0.5
        _shift_add_point(state[bit], origin + bit * settled / step, weight)
    for lag in range(count):
        older = forced[lag + 1] if lag + 1 < count else -1
        new = np.zeros((2, bins))
        for bit in range(2):
            for before in range(2):
                if older >= 0 and before != older:
                    continue
                weight = 1.0 if older >= 0 else 0.5
                term = 0.0
                if bit > before:
                    term = rise[lag]
                elif bit < before:
                    term = fall[lag]
                _shift_add(new[before], state[bit], weight, term / step)
        state = new
    return state[0] + state[1]


@numba.njit
def _shift_add_point(target, position, weight):
    whole = int(math.floor(position))
    fraction = position - whole
    target[whole] += weight * (1.0 - fraction)
    target[whole + 1] += weight * fraction


@numba.njit
def _range(rise, fall, settled):
    """Least and greatest partial sum of line_distribution's walk."""
    low = np.array([0.0, settled])
    high = low.copy()
    least, greatest = low.min(), high.max()
    for lag in range(rise.size):
        new_low = np.full(2, np.inf)
        new_high = np.full(2, -np.inf)
        for before in range(2):
            for bit in range(2):
                term = 0.0
                if bit > before:
                    term = rise[lag]
                elif bit < before:
                    term = fall[lag]
                new_low[before] = min(new_low[before], low[bit] + term)
                new_high[before] = max(new_high[before], high[bit] + term)
        low, high = new_low, new_high
        least, greatest = min(least, low.min()), max(greatest, high.max())
    return least, greatest


def statistical_error(link, victim, parity, delay, cursor_shift, threshold, tap_v,
                      step=STAT_STEP_V):
    """Error rate of one slicer at one sampling delay, all bit patterns weighed.

    Every line's bits are random and independent. The DFE is fed the correct
    previous bit. cursor_shift is the index of the sent bit less that of the
    clock edge.
    """
    terms, lags, offset = link.edges.row(delay, parity, victim, link.launch)
    lines = terms.shape[0]
    cursor = offset[victim] - cursor_shift
    if cursor < 0:
        raise MarginError("the sent bit has not left the driver at the sampling instant")

    # each line's share on its own bin range, all summed through one FFT
    shares = []
    low_total, high_total = 0.0, 0.0
    for line in range(lines):
        count = max(lags[line], 1) if line != victim else max(lags[line], cursor + 2)
        rise = np.zeros(count)
        fall = np.zeros(count)
        have = min(count, terms.shape[2])
        rise[:have] = terms[line, 0, :have]
        fall[:have] = terms[line, 3, :have]
        settled = link.edges.settled[victim, line]
        # every split edge can widen the histogram by one bin each way
        low, high = _range(rise, fall, settled)
        low -= (count + 3) * step
        high += (count + 3) * step
        shares.append((rise, fall, settled, low, int(math.ceil((high - low) / step)) + 2))
        low_total += low
        high_total += high
    size = int(math.ceil((high_total - low_total) / step)) + 2 * lines + 4
    size = fft.next_fast_len(size, real=True)

    spectrum = np.ones(size // 2 + 1, dtype=complex)
    for line, (rise, fall, settled, low, bins) in enumerate(shares):
        if line == victim:
            continue
        free = np.full(rise.size, -1, dtype=np.int64)
        spectrum *= fft.rfft(line_distribution(rise, fall, settled, free, -low / step, step, bins), size)

    # the victim, with its sent bit and the one before it fixed
    rise, fall, settled, low, bins = shares[victim]
    voltage = link.edges.base[victim] + low_total + step * np.arange(size)
    sigma = max(link.noise_rms_v, 1e-9)
    total = 0.0
    for before in range(2):
        level = threshold + (tap_v if before else -tap_v)
        for sent in range(2):
            forced = np.full(rise.size, -1, dtype=np.int64)
            forced[cursor] = sent
            forced[cursor + 1] = before
            own = line_distribution(rise, fall, settled, forced, -low / step, step, bins)
            pdf = np.maximum(fft.irfft(spectrum * fft.rfft(own, size), size), 0.0)
            distance = (voltage - level) if sent else (level - voltage)
            wrong = 0.5 * special.erfc(distance / (math.sqrt(2) * sigma))
            total += 0.25 * float(np.dot(pdf, wrong))
    return min(total, 1.0)


def _sweep(error_at, phase_step_s, span, stop_rate=STAT_STOP_RATE):
    """Raw error rate over phases -span..span, walked out from the centre.

    Beyond the first phase on each side whose rate reaches stop_rate the
    rate is held, which moves the jittered contour by well under 1 ps.
    """
    rates = np.empty(2 * span + 1)
    rates[span] = error_at(0.0)
    for direction in (-1, 1):
        held = None
        for k in range(1, span + 1):
            index = span + direction * k
            if held is None:
                rates[index] = error_at(direction * k * phase_step_s)
                if rates[index] >= stop_rate:
                    held = rates[index]
            else:
                rates[index] = held
    return rates


def bathtubs(link, codes, phase_step_s=STAT_PHASE_S, span_ui=STAT_SPAN_UI):
    """Bathtub of each DQ and slicer from the statistical eye.

    Returns the phases (s) from each slicer's trained instant and the error
    rates (16, 2, phases) with the link's jitter, noise and offsets. The raw
    rate is taken every phase_step_s and interpolated in its logarithm onto a
    grid five times finer before the jitter is applied.
    """
    vref, deskew, tap = _check_codes(codes)
    span = int(round(span_ui * UI_S / phase_step_s))
    coarse = np.arange(-span, span + 1) * phase_step_s
    fine_step = phase_step_s / 5
    phases = np.arange(-5 * span, 5 * span + 1) * fine_step
    ber = np.zeros((DQ_COUNT, 2, phases.size))
    tap_v = link.tap_table[tap]
    for victim in range(DQ_COUNT):
        centre = link.launch[victim] + arrival_s(link, victim) + UI_S / 2
        for parity in range(2):
            nominal = link.sample_delay(parity, deskew)[victim]
            shift = round((nominal - centre) / UI_S)
            threshold = link.vref_table[vref[victim]] + link.offsets[victim, parity]
            raw = _sweep(lambda phase: statistical_error(link, victim, parity, nominal + phase,
                                                          shift, threshold, tap_v),
                         phase_step_s, span)
            logs = np.interp(phases, coarse, np.log10(np.maximum(raw, 1e-300)))
            ber[victim, parity] = jitter_convolve(10**logs, fine_step, link.jitter_rms_s)
    return phases, ber


def timing_margin_ui(link, codes):
    """Margin (UI) of the worst DQ and the margin of each of the 16.

    An estimate from the statistical eye of the model's ISI and crosstalk,
    with every line's bits random, and the link's jitter, noise and slicer
    offsets. The link's own stream and codes are left as they are.
    """
    phases, ber = bathtubs(link, codes)
    per_dq = []
    for victim in range(DQ_COUNT):
        margins = [bathtub_margin(phases, ber[victim, parity])[2] for parity in range(2)]
        per_dq.append(min(margins) / UI_S)
    return min(per_dq), per_dq


# ----------------------------------------------------------------------------
# Reference centring
# ----------------------------------------------------------------------------

def _windows(passing):
    """Runs of passing codes as (first, last), ends included."""
    runs = []
    start = None
    for code, flag in enumerate(list(passing) + [False]):
        if flag and start is None:
            start = code
        elif not flag and start is not None:
            runs.append((start, code - 1))
            start = None
    return runs


def _centre(passing):
    # a window that touches the first or last code is never centred
    runs = [(a, b) for a, b in _windows(passing) if a > 0 and b < len(passing) - 1]
    if not runs:
        return None
    first, last = max(runs, key=lambda run: run[1] - run[0])
    return (first + last) // 2


def centre_codes(link, tap, bits=1024, start_vref=64):
    """Vref and deskew codes centred on each DQ's noise-free eye at the tap.

    A model-side check of the margin, on the steps the training logic takes:
    deskew sweep at mid Vref, Vref sweep, then a full deskew sweep. Each code
    passes when both slicers, with their offsets, make no error over the
    bits. A DQ with no window keeps None in its place.
    """
    random = np.random.default_rng(link.seed)
    pattern = random.integers(0, 2, (DQ_COUNT, bits), dtype=np.uint8)
    launch_steps = np.rint(link.launch / STEP_S).astype(np.int64)
    period = bits * PER_UI
    tap_v = link.tap_table[tap]
    codes = np.arange(len(link.cke))
    vref_codes, deskew_codes = [], []
    for victim in range(DQ_COUNT):
        wave = periodic_waveform(pattern, link.edges.rise, link.edges.fall, link.edges.reach,
                                 link.edges.settled, link.edges.base, launch_steps, victim)
        wave = np.append(wave, wave[0])
        centre = link.launch[victim] + arrival_s(link, victim) + UI_S / 2

        samples = []
        for parity in range(2):
            edges = np.arange(parity, bits, 2)
            nominal = edges[None, :] * UI_S + link.sample_delay(parity, codes)[:, None]
            sent = np.rint((nominal - centre) / UI_S).astype(np.int64)
            steps = nominal / STEP_S
            first = np.floor(steps).astype(np.int64)
            fraction = steps - first
            voltage = wave[first % period] * (1 - fraction) + wave[first % period + 1] * fraction
            bit = pattern[victim, sent % bits]
            before = pattern[victim, (sent - 1) % bits]
            feedback = np.where(before == 1, tap_v, -tap_v) + link.offsets[victim, parity]
            samples.append((voltage - feedback, bit))

        def passing_deskew(vref):
            level = link.vref_table[vref]
            good = np.ones(codes.size, dtype=bool)
            for voltage, bit in samples:
                good &= np.all((voltage > level) == (bit == 1), axis=1)
            return good

        def passing_vref(deskew):
            good = np.ones(len(link.vref_table), dtype=bool)
            for voltage, bit in samples:
                lowest_one = voltage[deskew][bit[deskew] == 1].min()
                highest_zero = voltage[deskew][bit[deskew] == 0].max()
                good &= (link.vref_table < lowest_one) & (link.vref_table > highest_zero)
            return good

        deskew = _centre(passing_deskew(start_vref))
        vref = None if deskew is None else _centre(passing_vref(deskew))
        if vref is not None:
            deskew = _centre(passing_deskew(vref))
        vref_codes.append(vref)
        deskew_codes.append(deskew)
    return {"vref": vref_codes, "deskew": deskew_codes, "tap": int(tap), "slip": [0] * DQ_COUNT}
