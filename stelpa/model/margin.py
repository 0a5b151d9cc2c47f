# ============================================================================
# margin.py  Estimated 1e-12 timing margin of the trained link
# ============================================================================

import math

import numba
import numpy as np
from scipy import special

from stelpa.model import bus
from stelpa.model.link import DQ_COUNT, LinkError

UI_S          = bus.UI_S
STEP_S        = bus.STEP_S
PER_UI        = bus.STEPS_PER_UI
TARGET_BER    = 1e-12
MARGIN_BITS   = 4096
SPAN_UI       = 1.0
JITTER_SIGMAS = 8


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


def bathtubs(link, codes, bits=MARGIN_BITS, seed=None):
    """Bathtub of each DQ and slicer: phases (s) and error rates (16, 2, phases)."""
    vref, deskew, tap = _check_codes(codes)
    if bits < 256 or bits % 2:
        raise MarginError("the margin needs an even count of at least 256 bits")
    random = np.random.default_rng(link.seed if seed is None else seed)
    pattern = random.integers(0, 2, (DQ_COUNT, bits), dtype=np.uint8)
    launch_steps = np.rint(link.launch / STEP_S).astype(np.int64)
    if not np.allclose(launch_steps * STEP_S, link.launch):
        raise LinkError("launch offsets must fall on the model's time grid")

    span = int(round(SPAN_UI * PER_UI))
    phases = np.arange(-span, span + 1) * STEP_S
    ber = np.zeros((DQ_COUNT, 2, phases.size))
    period = bits * PER_UI
    tap_v = link.tap_table[tap]
    for victim in range(DQ_COUNT):
        wave = periodic_waveform(pattern, link.edges.rise, link.edges.fall, link.edges.reach,
                                 link.edges.settled, link.edges.base, launch_steps, victim)
        wave = np.append(wave, wave[0])
        centre = link.launch[victim] + arrival_s(link, victim) + UI_S / 2
        for parity in range(2):
            delay = link.sample_delay(parity, deskew)[victim]
            edges = np.arange(parity, bits, 2)
            nominal = edges * UI_S + delay
            sent = np.rint((nominal - centre) / UI_S).astype(np.int64)
            bit = pattern[victim, sent % bits].astype(float)
            before = pattern[victim, (sent - 1) % bits]
            threshold = (link.vref_table[vref[victim]] + link.offsets[victim, parity]
                         + np.where(before == 1, tap_v, -tap_v))
            steps = nominal / STEP_S
            first = np.floor(steps).astype(np.int64)
            fraction = steps - first
            index = (first[None, :] + np.arange(-span, span + 1)[:, None]) % period
            voltage = wave[index] * (1 - fraction) + wave[index + 1] * fraction
            distance = (2 * bit - 1) * (voltage - threshold)
            error = 0.5 * special.erfc(distance / (math.sqrt(2) * max(link.noise_rms_v, 1e-9)))
            ber[victim, parity] = jitter_convolve(error.mean(axis=1), STEP_S, link.jitter_rms_s)
    return phases, ber


def timing_margin_ui(link, codes, bits=MARGIN_BITS):
    """Margin (UI) of the worst DQ and the margin of each of the 16.

    An estimate from the model's ISI and crosstalk over bits random bits
    a line, with the link's jitter, noise and slicer offsets. The link's
    own stream and codes are left as they are.
    """
    phases, ber = bathtubs(link, codes, bits)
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
