# ============================================================================
# link.py  Bit-by-bit model of 16 DQ on the forwarded clock
# ============================================================================

import math

import numba
import numpy as np

from stelpa.model import bus, params as parameters

DQ_COUNT        = 16
UI_S            = bus.UI_S
STEP_S          = bus.STEP_S
STAGGER_S       = UI_S / 2
OFFSETS_V       = (0.040, -0.040)
HISTORY_BITS    = bus.WINDOW_UI + 8
TAIL_V          = 10e-6
TAYLOR_SAMPLES  = 4
JITTER_SPAN_S   = 30e-12


class LinkError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Pad voltage by superposed edges
# ----------------------------------------------------------------------------

@numba.njit
def pad_voltages(bits, start, rise, fall, reach, settled, base, launch, phase, classes, victims, times):
    """Far-pad voltage of each victim line at each time.

    bits (lines, columns) holds bit index start onwards; earlier bits are 0.
    Bit m of line j is launched at m * UI + launch[j]. rise and fall (table,
    victim, line, sample) are the responses to one edge less their settled
    value, so only edges within reach samples count and older bits enter
    through settled alone. Table class, 0 to classes - 1, takes the edge
    after exactly class equal bits, and class 0 after a longer run. Where
    the tables hold two sets of classes, the second is that of the odd
    bits, bit m of line j being odd when m + phase[j] is.
    """
    lines, columns = bits.shape
    parities = rise.shape[0] // classes
    per_ui = bus.STEPS_PER_UI
    changes = np.zeros((lines, columns), dtype=np.int8)
    kinds = np.zeros((lines, columns), dtype=np.int64)
    for line in range(lines):
        previous = 0
        run = classes
        for column in range(columns):
            bit = np.int8(bits[line, column])
            changes[line, column] = bit - previous
            if bit != previous:
                odd = (start + column + phase[line]) % 2 if parities == 2 else 0
                kinds[line, column] = odd * classes + (run if run < classes else 0)
                run = 1
            else:
                run += 1
            previous = bit

    result = np.empty(times.size)
    for n in range(times.size):
        victim = victims[n]
        value = base[victim]
        for line in range(lines):
            samples = (times[n] - launch[line]) / STEP_S
            last = int(math.floor(samples / per_ui))
            age = samples - last * per_ui
            index = int(age)
            fraction = age - index
            column = last - start
            if column >= columns:
                raise ValueError("sample lies beyond the bits sent")
            if column >= 0:
                value += settled[victim, line] * bits[line, column]
            length = reach[victim, line] - 1
            while index < length and column >= 0:
                change = changes[line, column]
                if change > 0:
                    row = rise[kinds[line, column], victim, line]
                    value += row[index] + fraction * (row[index + 1] - row[index])
                elif change < 0:
                    row = fall[kinds[line, column], victim, line]
                    value += row[index] + fraction * (row[index + 1] - row[index])
                index += per_ui
                column -= 1
        result[n] = value
    return result


@numba.njit
def _decide(voltage, threshold, offset, tap, first_parity, previous):
    lines, count = voltage.shape
    decisions = np.empty((lines, count), dtype=np.uint8)
    for line in range(lines):
        last = previous[line]
        for k in range(count):
            parity = (first_parity + k) % 2
            level = threshold[line] + offset[line, parity] + (tap if last else -tap)
            last = 1 if voltage[line, k] > level else 0
            decisions[line, k] = last
        previous[line] = last
    return decisions


@numba.njit
def _reversed_edges(bits):
    """Rising and falling edge flags of each line, latest bit first."""
    lines, columns = bits.shape
    rising = np.zeros((lines, columns))
    falling = np.zeros((lines, columns))
    for line in range(lines):
        previous = 0
        for column in range(columns):
            bit = np.int64(bits[line, column])
            where = columns - 1 - column
            if bit > previous:
                rising[line, where] = 1.0
            elif bit < previous:
                falling[line, where] = 1.0
            previous = bit
    return rising, falling


@numba.njit(fastmath=True)
def sampled_voltages(bits, first_column, first_parity, kernel, lags, slope_lags, column_offset,
                     settled, base, jitter):
    """Pad voltage at each DQ's sampling instants from per-phase kernels.

    Sample k of DQ v sees bit column first_column + k + column_offset of
    each line as its latest. kernel (victim, parity, line, term, lag) holds,
    at the nominal phase of each lag, the rise and fall responses with their
    first and second derivatives in time, so the jitter enters as a Taylor
    term.
    """
    lines, columns = bits.shape
    count = jitter.shape[1]
    rising, falling = _reversed_edges(bits)
    result = np.empty((lines, count))
    for victim in range(lines):
        for k in range(count):
            parity = (first_parity + k) % 2
            delta = jitter[victim, k]
            half = 0.5 * delta * delta
            value = base[victim]
            for line in range(lines):
                column = first_column + k + column_offset[victim, parity, line]
                if column < 0:
                    continue
                value += settled[victim, line] * bits[line, column]
                start = columns - 1 - column
                stop = min(lags[victim, parity, line], columns - start)
                terms = kernel[victim, parity, line]
                up = rising[line, start:start + stop]
                down = falling[line, start:start + stop]
                s0 = 0.0
                for lag in range(stop):
                    s0 += up[lag] * terms[0, lag] + down[lag] * terms[3, lag]
                s1 = 0.0
                s2 = 0.0
                for lag in range(min(stop, slope_lags[victim, parity, line])):
                    s1 += up[lag] * terms[1, lag] + down[lag] * terms[4, lag]
                    s2 += up[lag] * terms[2, lag] + down[lag] * terms[5, lag]
                value += s0 + delta * s1 + half * s2
            result[victim, k] = value
    return result


@numba.njit
def _taylor(table, at, step):
    index = int(at)
    fraction = at - index
    values = np.empty(3)
    for k in range(3):
        i = index + (k - 1) * step
        values[k] = table[i] + fraction * (table[i + 1] - table[i])
    return values


@numba.njit
def _fill_row(rise, fall, pad, reach, delay, parity, launch, victim,
              kernel, lags, slope_lags, offset):
    lines = rise.shape[0]
    per_ui = bus.STEPS_PER_UI
    most = kernel.shape[2]
    h = TAYLOR_SAMPLES * STEP_S
    for line in range(lines):
        samples = (delay + parity * UI_S - launch[line]) / STEP_S
        last = int(math.floor(samples / per_ui))
        offset[line] = last - parity
        age = samples - last * per_ui
        count = int(math.ceil((reach[victim, line] - age) / per_ui))
        lags[line] = min(max(count, 0), most)
        slope_lags[line] = 0
        for lag in range(most):
            at = pad + age + per_ui * lag
            swing = 0.0
            for column in (0, 3):
                table = rise[victim, line] if column == 0 else fall[victim, line]
                early, centre, late = _taylor(table, at, TAYLOR_SAMPLES)
                first = (late - early) / (2 * h)
                second = (late - 2 * centre + early) / h**2
                kernel[line, column, lag] = centre
                kernel[line, column + 1, lag] = first
                kernel[line, column + 2, lag] = second
                swing = max(swing, JITTER_SPAN_S * abs(first)
                            + 0.5 * JITTER_SPAN_S**2 * abs(second))
            # derivatives count only while they move the sum by TAIL_V at
            # 6 sigma of a 5 ps jitter
            if swing > TAIL_V:
                slope_lags[line] = lag + 1


@numba.njit
def build_kernel(rise, fall, pad, reach, delays, launch):
    lines = rise.shape[0]
    most = bus.WINDOW_UI + 1
    kernel = np.zeros((lines, 2, lines, 6, most))
    lags = np.zeros((lines, 2, lines), dtype=np.int64)
    slope_lags = np.zeros((lines, 2, lines), dtype=np.int64)
    offset = np.zeros((lines, 2, lines), dtype=np.int64)
    for victim in range(lines):
        for parity in range(2):
            _fill_row(rise, fall, pad, reach, delays[victim, parity], parity, launch, victim,
                      kernel[victim, parity], lags[victim, parity], slope_lags[victim, parity],
                      offset[victim, parity])
    return kernel, lags, slope_lags, offset


@numba.njit
def build_row(rise, fall, pad, reach, delay, parity, launch, victim):
    lines = rise.shape[0]
    most = bus.WINDOW_UI + 1
    kernel = np.zeros((lines, 6, most))
    lags = np.zeros(lines, dtype=np.int64)
    slope_lags = np.zeros(lines, dtype=np.int64)
    offset = np.zeros(lines, dtype=np.int64)
    _fill_row(rise, fall, pad, reach, delay, parity, launch, victim,
              kernel, lags, slope_lags, offset)
    return kernel, lags, offset


class Edges:
    """Settled-difference edge tables of a set of lines into their far pads.

    rise and fall hold the long-run edges of even bits, which every use of
    the tables takes. Where the parameter set gives the driver's edges of
    odd bits and after one or a few equal bits, voltages(after_bits=True)
    takes those as well.
    """

    def __init__(self, network, params):
        self.network = network
        self.vddq = params["vddq"]
        self.driver = params["driver"]
        rise = self.vddq * bus.step_responses(network, self.driver["rise"])
        fall = -self.vddq * bus.step_responses(network, self.driver["fall"])
        self.settled = np.ascontiguousarray(rise[:, :, -1])
        self.base = self.vddq - self.settled.sum(axis=1)
        self.padded = None
        self.patterned = None
        self.rise = np.ascontiguousarray(rise - self.settled[:, :, None])
        self.fall = np.ascontiguousarray(fall + self.settled[:, :, None])
        self.reach = self._reach(self.rise, self.fall)

    @staticmethod
    def _reach(rise, fall):
        # drop tails that never reach TAIL_V
        live = (np.abs(rise) > TAIL_V) | (np.abs(fall) > TAIL_V)
        if live.ndim == 4:
            live = live.any(axis=0)
        last = live.shape[2] - 1 - np.argmax(live[:, :, ::-1], axis=2)
        return np.where(live.any(axis=2), np.minimum(last + 2, live.shape[2]), 0).astype(np.int64)

    def after_bits(self):
        """Edge tables (table, victim, line, sample), their class count and reach.

        Table class is the edge after exactly class equal bits, class 0 the
        long-run edge, and where the set gives the odd bits' edges the
        tables classes onwards are theirs. A set without either gives the
        long-run edges alone.
        """
        if self.patterned is None:
            empty = {"rise": [], "fall": []}
            even = dict(self.driver, after_bits=self.driver.get("after_bits", empty))
            groups = [even]
            if "odd_bits" in self.driver:
                groups.append(dict(self.driver["odd_bits"],
                                   after_bits=self.driver["odd_bits"].get("after_bits", empty)))
            rise, fall = [], []
            # every table ends on the long-run edge's level, so one settled value serves
            for group in groups:
                for edge in [group["rise"]] + group["after_bits"]["rise"]:
                    rise.append(self.vddq * bus.step_responses(self.network, edge) - self.settled[:, :, None])
                for edge in [group["fall"]] + group["after_bits"]["fall"]:
                    fall.append(-self.vddq * bus.step_responses(self.network, edge) + self.settled[:, :, None])
            rise, fall = np.ascontiguousarray(np.stack(rise)), np.ascontiguousarray(np.stack(fall))
            self.patterned = rise, fall, len(rise) // len(groups), self._reach(rise, fall)
        return self.patterned

    def _padded(self):
        if self.padded is None:
            # the edge has not arrived before the table starts, so the table
            # is extended by its first value on the left and by zero on the right
            lines = self.rise.shape[0]
            pad = 2 * TAYLOR_SAMPLES
            tail = np.zeros((lines, lines, bus.STEPS_PER_UI + pad))
            self.padded = tuple(
                np.ascontiguousarray(np.concatenate(
                    [np.repeat(table[:, :, :1], pad, axis=2), table, tail], axis=2))
                for table in (self.rise, self.fall))
        return self.padded

    def row(self, delay, parity, victim, launch):
        """Edge terms of every line at one slicer's sampling delay.

        Returns terms (line, 6, lag), lags and the offset of the latest bit.
        """
        rise, fall = self._padded()
        return build_row(rise, fall, 2 * TAYLOR_SAMPLES, self.reach, float(delay), int(parity),
                         np.asarray(launch, dtype=float), int(victim))

    def kernel(self, delays, launch):
        """Per-phase kernels of the sampling delays (lines, 2) after clk0.

        Returns kernel (victim, parity, line, 6, lag), the lags of the values
        and of the derivatives, and the column offset of the latest bit, as
        sampled_voltages takes them.
        """
        rise, fall = self._padded()
        return build_kernel(rise, fall, 2 * TAYLOR_SAMPLES, self.reach,
                            np.ascontiguousarray(delays, dtype=float),
                            np.asarray(launch, dtype=float))

    def voltages(self, bits, launch, victims, times, start=0, after_bits=False, phase=None):
        """Far-pad voltages; after_bits takes the driver's edges of odd bits and after
        short runs, where bit m of line j is odd when m + phase[j] is."""
        bits = np.ascontiguousarray(bits, dtype=np.uint8)
        if after_bits:
            rise, fall, classes, reach = self.after_bits()
        else:
            rise, fall, classes, reach = self.rise[None], self.fall[None], 1, self.reach
        phase = np.zeros(bits.shape[0], dtype=np.int64) if phase is None else np.asarray(phase, dtype=np.int64)
        return pad_voltages(bits, int(start), rise, fall, reach, self.settled,
                            self.base, np.asarray(launch, dtype=float), phase, classes,
                            np.asarray(victims, dtype=np.int64), np.asarray(times, dtype=float))


def source_ohm(params):
    return 0.5 * (params["driver"]["pullup_ohm"] + params["driver"]["pulldown_ohm"])


def clock_crossing_s(params):
    """Far-pad crossing of the forwarded pair after the launching clk0 edge."""
    network = bus.bus_network(0, source_ohm(params), params["term_ohm"], params["pad_f"])
    edges = Edges(network, params)

    # The two lines are alike and uncoupled, so ckn is ckp one UI later.
    settle = bus.WINDOW_UI + 2 * (bus.WINDOW_UI // 2)
    bits = np.array([[1 - (m % 2) for m in range(settle + 4)]], dtype=np.uint8)
    times = (settle + np.arange(0, 2 * bus.STEPS_PER_UI + 1) / bus.STEPS_PER_UI) * UI_S
    zeros = np.zeros(times.size, dtype=np.int64)
    positive = edges.voltages(bits, [0.0], zeros, times)
    negative = edges.voltages(bits, [0.0], zeros, times - UI_S)
    difference = positive - negative
    rising = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    if rising.size == 0:
        raise LinkError("the forwarded clock never crosses at the far pads")
    k = rising[0]
    fraction = -difference[k] / (difference[k + 1] - difference[k])
    return times[k] + fraction * (times[k + 1] - times[k]) - settle * UI_S


def sample_delay_s(params, clock_s, parity, deskew):
    """Launching clk0 edge to the sampling instant of the even (0) or odd (1)
    slicer at the deskew codes (s), clock_s as clock_crossing_s gives it."""
    ckrx = params["ckrx"]
    delay = clock_s + ckrx["delay_s"] + params["slicer"]["sample_s"]
    if parity == 0:
        return delay + np.asarray(params["deskew"]["cke_s"])[deskew]
    return delay + ckrx["duty_s"] + np.asarray(params["deskew"]["cko_s"])[deskew]


def launch_offsets(stagger):
    if stagger not in ("pairwise", "off"):
        raise LinkError(f"stagger must be pairwise or off, not {stagger!r}")
    pair = np.arange(DQ_COUNT) // 2
    late = (pair % 2 == 1) if stagger == "pairwise" else np.zeros(DQ_COUNT, dtype=bool)
    return np.where(late, STAGGER_S, 0.0)


# ----------------------------------------------------------------------------
# Link
# ----------------------------------------------------------------------------

class Link:
    """16 DQ from their pads to the decisions of the slicer pairs.

    Decision k of a DQ is taken on edge k - latency of its deskewed bit
    clock, rising edges (even slicer) at even k. Bits before the first one
    sent are 0. offsets_v is None for the specification's worst, +40 mV on
    the even and -40 mV on the odd slicer, an (even, odd) pair, or one pair
    for each DQ.
    """

    def __init__(self, params, stagger="pairwise", seed=1, jitter_rms_s=5e-12,
                 noise_rms_v=2e-3, offsets_v=None):
        parameters.validate(params)
        self.params = params
        self.stagger = stagger
        self.launch = launch_offsets(stagger)
        self.jitter_rms_s = float(jitter_rms_s)
        self.noise_rms_v = float(noise_rms_v)
        if not (self.jitter_rms_s >= 0 and self.noise_rms_v >= 0):
            raise LinkError("jitter and noise must be zero or more")
        offsets = OFFSETS_V if offsets_v is None else offsets_v
        offsets = np.array(offsets, dtype=float)
        if offsets.shape == (2,):
            offsets = np.tile(offsets, (DQ_COUNT, 1))
        if offsets.shape != (DQ_COUNT, 2) or not np.all(np.isfinite(offsets)):
            raise LinkError("offsets_v must be an (even, odd) pair or 16 of them")
        self.offsets = offsets
        self.seed = seed
        self.random = np.random.default_rng(seed)

        network = bus.bus_network(DQ_COUNT, source_ohm(params), params["term_ohm"], params["pad_f"])
        self.edges = Edges(network, params)
        self.clock_s = clock_crossing_s(params)

        self.vref_table = np.array(params["vref_v"])
        self.tap_table = np.array(params["slicer"]["tap_v"])
        self.cke = np.array(params["deskew"]["cke_s"])
        self.cko = np.array(params["deskew"]["cko_s"])
        ckrx = params["ckrx"]
        longest = (self.clock_s + ckrx["delay_s"] + abs(ckrx["duty_s"]) + params["slicer"]["sample_s"]
                   + max(self.cke.max(), self.cko.max()) + 8 * self.jitter_rms_s)
        self.latency = 2 * math.ceil((longest / UI_S + 1) / 2)

        self.history = np.zeros((DQ_COUNT, 0), dtype=np.uint8)
        self.history_start = 0
        self.edge_count = 0
        self.previous = np.zeros(DQ_COUNT, dtype=np.int64)
        self.set_codes([64] * DQ_COUNT, [64] * DQ_COUNT, 0)

    # codes
    def set_codes(self, vref, deskew, tap):
        vref = self._codes(vref, "vref", 127)
        deskew = self._codes(deskew, "deskew", 127)
        if isinstance(tap, bool) or int(tap) != tap or not 0 <= tap <= 31:
            raise LinkError(f"tap code {tap!r} lies outside 0 to 31")
        self.vref_codes, self.deskew_codes, self.tap_code = vref, deskew, int(tap)
        self.threshold = self.vref_table[vref]
        self.tap_v = float(self.tap_table[int(tap)])
        delays = np.stack([self.sample_delay(0), self.sample_delay(1)], axis=1)
        if not np.array_equal(delays, getattr(self, "delays", None)):
            self.delays = delays
            self.kernel, self.lags, self.slope_lags, self.column_offset = self.edges.kernel(
                delays, self.launch)

    @staticmethod
    def _codes(values, name, top):
        array = np.asarray(values)
        if array.shape != (DQ_COUNT,) or not np.issubdtype(array.dtype, np.integer):
            raise LinkError(f"{name} codes must be 16 integers")
        if array.min() < 0 or array.max() > top:
            raise LinkError(f"{name} codes lie outside 0 to {top}")
        return array.astype(np.int64)

    def sample_delay(self, parity, deskew=None):
        """Clock edge at the clk0 launch to the sampling instant, each DQ (s)."""
        deskew = self.deskew_codes if deskew is None else np.asarray(deskew)
        return sample_delay_s(self.params, self.clock_s, parity, deskew)

    def sample_times(self, first_edge, count):
        """Noise-free sampling instants (16, count) of edges from first_edge."""
        edges = first_edge + np.arange(count)
        even = self.sample_delay(0)
        odd = self.sample_delay(1)
        parity = edges % 2
        offset = np.where(parity[None, :] == 0, even[:, None], odd[:, None])
        return edges[None, :] * UI_S + offset

    # stream
    def transfer(self, tx_bits):
        tx_bits = np.asarray(tx_bits)
        if tx_bits.ndim != 2 or tx_bits.shape[0] != DQ_COUNT:
            raise LinkError("tx_bits must have shape (16, n)")
        if tx_bits.size and (not np.issubdtype(tx_bits.dtype, np.integer)
                             or tx_bits.min() < 0 or tx_bits.max() > 1):
            raise LinkError("tx_bits must be 0 or 1")
        count = tx_bits.shape[1]

        history = np.concatenate([self.history, tx_bits.astype(np.uint8)], axis=1)
        first = self.edge_count - self.latency
        if self.jitter_rms_s > 0:
            jitter = self.random.normal(0.0, self.jitter_rms_s, (DQ_COUNT, count))
        else:
            jitter = np.zeros((DQ_COUNT, count))
        voltage = sampled_voltages(history, first - self.history_start, first % 2, self.kernel,
                                   self.lags, self.slope_lags, self.column_offset, self.edges.settled,
                                   self.edges.base, jitter)
        if self.noise_rms_v > 0:
            voltage = voltage + self.random.normal(0.0, self.noise_rms_v, voltage.shape)
        decisions = _decide(voltage, self.threshold, self.offsets, self.tap_v,
                            first % 2, self.previous)

        self.edge_count += count
        keep = min(HISTORY_BITS + self.latency, history.shape[1])
        self.history_start += history.shape[1] - keep
        self.history = np.ascontiguousarray(history[:, history.shape[1] - keep:])
        return decisions
