# ============================================================================
# train.py  Training logic under cocotb against the link model
# ============================================================================

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

RTL_PACKAGE = ROOT / "rtl/stelpa_pkg.sv"
TESTBENCH = ROOT / "tests/logic/stelpa_logic_tb.sv"
TOPLEVEL = "stelpa_logic_tb"

DQ_COUNT = 16
WORD_BITS = 16
UI_PS = 625.0
BYTE_PERIOD_PS = 5000.0
WORD_MASK = (1 << (DQ_COUNT * WORD_BITS)) - 1
TRAIN_LIMIT_WORDS = 40000

# The tap code that software writes before training, one for every corner.
# The dfe bench searches the same code (train_code in its deck).
TRAIN_TAP_CODE = 14


class TrainError(RuntimeError):
    pass


def check_root(expected):
    """Fail unless this package is the one of the tree that started the run.

    The simulator's Python takes its path from the calling process, so a
    second tree on that path could otherwise train the logic on its model.
    """
    expected = Path(expected).resolve()
    if ROOT != expected:
        raise TrainError(f"the simulator imported stelpa from {ROOT}, not from {expected}")


# ----------------------------------------------------------------------------
# Package constants
# ----------------------------------------------------------------------------

def rtl_sources():
    """Every RTL file, the package first, then the testbench."""
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != RTL_PACKAGE)
    sources = [RTL_PACKAGE] + others + [TESTBENCH]
    for source in sources:
        if not source.is_file():
            raise TrainError(f"{source} is missing")
    return sources


def logic_map(path=RTL_PACKAGE):
    """Seeds, register addresses and training constants read from the package."""
    text = Path(path).read_text()
    values = {}
    for name, value in re.findall(r"localparam\s+(?:logic\s*\[[^]]*\]|int|logic)\s+(\w+)\s*=\s*([^;]+);", text):
        value = value.strip()
        match = re.fullmatch(r"(\d+)'([bhd])([0-9a-fA-F_]+)", value)
        if match:
            base = {"b": 2, "h": 16, "d": 10}[match.group(2)]
            values[name] = int(match.group(3).replace("_", ""), base)
        elif re.fullmatch(r"\d+", value):
            values[name] = int(value)
    seeds = {}
    for dq, seed in re.findall(r"^\s*(\d+)\s*:\s*return\s+7'h([0-9a-fA-F]+);", text, re.M):
        seeds[int(dq)] = int(seed, 16)
    if sorted(seeds) != list(range(DQ_COUNT)):
        raise TrainError(f"{path}: expected a seed for each of {DQ_COUNT} DQ")
    values["PRBS_SEED"] = [seeds[dq] for dq in range(DQ_COUNT)]
    needed = ["REG_CTRL", "REG_TAP", "REG_TIMEOUT", "REG_STATUS", "REG_VALID", "REG_VREF",
              "REG_DESKEW", "REG_SLIP", "CTRL_START", "CTRL_PRBS", "CTRL_STAGGER", "STATUS_BUSY",
              "STATUS_DONE", "STATUS_FAIL", "STATUS_MASK", "COMMON_WORD_DELAY", "PRBS_OFFSET_STEP"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise TrainError(f"{path}: missing {', '.join(missing)}")
    return values


def prbs7(seed, count):
    """count bits of x^7 + x^6 + 1 from a state whose bit 0 is the oldest."""
    bits = [(seed >> k) & 1 for k in range(7)]
    while len(bits) < count + 7:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[7:], dtype=np.uint8)


# ----------------------------------------------------------------------------
# Receive framing of the lane
# ----------------------------------------------------------------------------

# Times count from the word-clock rise that takes word 0, and edges in UI
# from the model's edge 0, the one that samples with bit 0 of that word.
UI_S               = UI_PS * 1e-12
BYTE_S             = BYTE_PERIOD_PS * 1e-12
# Release edges tried. From the operating point the ff lane's clock receiver
# passed its first edge at about edge 0, so the release waits four cycles more.
RELEASE_EDGES      = (8, 10, 12, 14)
# stelpa_logic_tb: first byte-clock rise, ckr200 after the word clock
TB_CLOCK_START_PS  = 100
TB_CKR200_S        = 2.5e-9
# the queue feeds a byte at every fall, so it must hold one then
TB_QUEUE_MIN_BITS  = 8
TB_QUEUE_MAX_BITS  = 112
# the lane's FIFO reset ends this far from its nearest ckr200 and qck rises
FIFO_RELEASE_MARGIN_S = 1.0e-9
# The lane's FIFO write side leaves its own reset on qck rise 2 after the
# deserializer's release and the synchronised FIFO reset on rise 4, so it
# writes its first byte on rise 5 wherever the FIFO reset ends.
FIFO_FIRST_WRITE_RISE = 5
# The lane's delay at slip 0 from a word sent to its return must be 5 words
# and 1 to 15 bits, because the logic's checkers wait 7 words for it and the
# slip adds at most 31 bits.
LANE_DELAY_BITS    = (81, 95)


class Framing:
    """Deserializer framing of the transistor lane, predicted from block runs.

    The lane releases its deserializer on the cke rise of one model edge, so
    q0 holds the decision of an edge of one class modulo a byte whatever
    the deskew code, and its bytes reach the FIFO at qck rises that follow
    the code's delay. The model's deserializer in stelpa_logic_tb is set to
    the same class and byte-clock phase, and the lane's FIFO reset is placed
    so that each byte enters the RX gearbox on the ckr200 rise that the
    model gives it.
    """

    def __init__(self, params, latency, clock_s, arrival_s):
        try:
            rx = params["rx_framing"]
            self.q0_rise = int(rx["q0_rise_after_release"])
            self.qck_after_q0 = float(rx["qck_after_q0_s"])
            self.first_qck = float(rx["first_qck_after_release_s"])
            self.launch = float(params["tx_framing"]["launch_s"])
            self.ckr200 = float(params["tx_framing"]["ckr200_after_word_clock_s"])
            cke = np.asarray(params["deskew"]["cke_s"], dtype=float)
            self.path = float(clock_s) + float(params["ckrx"]["delay_s"])
            self.sample = float(params["slicer"]["sample_s"])
        except (KeyError, TypeError, ValueError) as error:
            raise TrainError(f"parameter set lacks the receive framing: {error}") from error
        if cke.shape != (128,) or not 0 <= self.q0_rise <= 3:
            raise TrainError("parameter set holds a garbled deskew table or framing")
        self.latency = int(latency)
        self.arrival = float(arrival_s)

        # the model's byte clock moves with a straight line through the deskew table
        codes = np.arange(cke.size)
        slope, intercept = np.polyfit(codes, cke, 1)
        self.cke = cke
        self.step_cps = int(round(slope * 1e14))
        self.cke_fit = intercept

        # the release that keeps the lane's delay furthest inside its range
        choices = []
        for edge in RELEASE_EDGES:
            slack = self._queue_slack(edge)
            if slack >= TB_QUEUE_MIN_BITS:
                self._set_release(edge)
                delays = [self.lane_delay_bits(code) for code in range(self.cke.size)]
                inside = min(min(delays) - LANE_DELAY_BITS[0], LANE_DELAY_BITS[1] - max(delays))
                choices.append((inside, slack, -edge))
        if not choices:
            raise TrainError("the model's deserializer queue would run dry at every release edge")
        self._set_release(-max(choices)[2])

    # lane timing
    def cke_rise(self, edge, code):
        return self.launch + edge * UI_S + self.path + self.cke[code]

    def release(self, code):
        """Deserializer reset release on the cke rise of the release edge."""
        return self.cke_rise(self.release_edge, code)

    def qck_rise(self, edge, code):
        """qck rise that presents the byte whose q0 is edge's decision."""
        return self.cke_rise(edge, code) + self.qck_after_q0

    # model deserializer
    def _set_release(self, edge):
        self.release_edge = edge
        self.q0_class = (edge + 2 * self.q0_rise) % 8
        self.phase_ps, self.queued, self.clear_ps = self._model_settings(edge)

    def _fit_qck(self, edge, code):
        return self.launch + edge * UI_S + self.path + self.cke_fit + code * self.step_cps * 1e-14 \
            + self.qck_after_q0

    def tb_delay_ps(self, code):
        return (code * self.step_cps) // 100

    def _model_settings(self, release_edge):
        """Byte-clock phase, queued bits and clear instant of the model's deserializer.

        Byte-clock rises fall at TB_CLOCK_START_PS + phase + code delay,
        modulo a byte. The queue is cleared on a byte-clock rise after a
        word-clock fall, and its first byte is taken on the fall after it.
        """
        q0_class = (release_edge + 2 * self.q0_rise) % 8
        target = self._fit_qck(q0_class, 64)
        phase = int(round(target * 1e12 - TB_CLOCK_START_PS - self.tb_delay_ps(64))) % int(BYTE_PERIOD_PS)
        # word-clock falls lie on whole bytes, so the clear follows one by this much
        clear = (TB_CLOCK_START_PS + phase + self.tb_delay_ps(64)) % int(BYTE_PERIOD_PS)
        if clear < 200:
            clear += int(BYTE_PERIOD_PS)

        # Counted from the word-clock rise before the clear, the first byte
        # taken is written at 10 ns + clear, and the first word pushed after
        # the clear, at 10 ns, starts with the decision of edge 8 - latency
        # (16 edges a word, so the word count drops out).
        queued = (self._fit_qck(8 - self.latency, 64) - 10e-9 - clear * 1e-12) / UI_S
        whole = int(round(queued))
        if abs(queued - whole) > 0.05 or (8 - self.latency - whole - q0_class) % 8:
            raise TrainError(f"model deserializer framing off the byte grid ({queued:.3f} bits)")
        return phase, whole, clear

    def _queue_slack(self, release_edge):
        """Fewest bits the model's queue holds before a byte is taken, over every code."""
        _, queued, clear = self._model_settings(release_edge)
        fewest = None
        for code in (0, 127):
            shift = self.tb_delay_ps(code) - self.tb_delay_ps(64)
            for taken in range(8):
                # byte falls after the clear, against word-clock pushes every 10 ns
                fall = clear + 2500 + shift + taken * BYTE_PERIOD_PS
                pushes = sum(1 for word in range(8) if 10000 + 10000 * word < fall)
                held = queued + 16 * pushes - 8 * taken
                if held > TB_QUEUE_MAX_BITS:
                    return -1
                fewest = held if fewest is None else min(fewest, held)
        return fewest

    def model_settings(self):
        """clock_phase_ps, code_step_cps, queued_bits and the clear instant for stelpa_logic_tb."""
        return {"clock_phase_ps": self.phase_ps, "code_step_cps": self.step_cps,
                "queued_bits": self.queued, "clear_after_fall_ps": self.clear_ps}

    def lane_delay_bits(self, code, word=40):
        """Bits from a word sent to its return at slip 0, in the lane and the model.

        Bits 0 to 7 of the word returned on word-clock rise n are the byte
        read on the ckr200 rise 22.5 ns before it, which was written in the
        5 ns from 35 ns before it. The decision of an edge is that of the bit
        whose eye holds the edge's sampling instant.
        """
        start = word * 10e-9 - 35e-9
        guess = int((start - self.qck_rise(0, code)) / BYTE_S)
        edges = self.q0_class + 8 * np.arange(guess - 2, guess + 3)
        written = np.array([self.tb_write(edge, code) for edge in edges])
        low = edges[(written >= start) & (written < start + BYTE_S)]
        if low.size != 1:
            raise TrainError("no byte of the model's deserializer fits the word")
        return 16 * word - int(low[0]) - self.decision_offset(code)

    def decision_offset(self, code):
        """Sent bit less the edge that decides it."""
        return math.floor((self.path + self.sample + self.cke[code] - self.arrival) / UI_S)

    def first_written_bit(self, code):
        """First sent bit that the lane's FIFO holds, counted from bit 0 of the first word.

        Every earlier bit reaches the returned words as the 0 of an entry
        or history register that was never written.
        """
        written = self.release(code) + self.first_qck + (FIFO_FIRST_WRITE_RISE - 1) * BYTE_S
        edges = (written - self.qck_after_q0 - self.cke_rise(0, code)) / UI_S
        edge = int(round(edges))
        if abs(edges - edge) > 0.2 or (edge - self.q0_class) % 8:
            raise TrainError(f"the lane's first written byte lies off the byte grid ({edges:.3f} edges)")
        return edge + self.decision_offset(code)

    # FIFO of the lane
    def tb_write(self, edge, code):
        """Instant at which the model writes the byte whose q0 is edge into its FIFO."""
        nominal = self._fit_qck(edge, 64)
        rise = (TB_CLOCK_START_PS + self.phase_ps + self.tb_delay_ps(64)) * 1e-12
        offset = (rise - nominal) % BYTE_S
        if offset > BYTE_S / 2:
            offset -= BYTE_S
        return nominal + offset + (self.tb_delay_ps(code) - self.tb_delay_ps(64)) * 1e-12

    def fifo_release(self, code, logic_reset):
        """End of the lane's FIFO reset, so that every byte is read as in the model.

        The model's FIFO reset ends on a word-clock rise, so a byte written in
        the 5 ns after such a rise is read on the ckr200 rise 12.5 ns after
        it. The lane's pointers start from qck rise 3 after the release and
        from the first ckr200 rise after the FIFO reset, which must end
        after the read side's own reset and before qck rise 3.
        """
        edge = self.q0_class + 8 * 40
        written = self.tb_write(edge, code)
        grid = written / BYTE_S
        if abs(grid - round(grid)) < 1e-3:
            raise TrainError("the model's byte clock meets its FIFO reset")
        read = math.floor(grid) * BYTE_S + TB_CKR200_S + 10e-9
        read = read - TB_CKR200_S + self.ckr200

        first_qck = self.release(code) + self.first_qck
        rise = round((self.qck_rise(edge, code) - first_qck) / BYTE_S) + 1
        if abs(self.qck_rise(edge, code) - first_qck - (rise - 1) * BYTE_S) > 0.2e-9:
            raise TrainError("qck rises of the lane off the byte grid")
        # the read side releases two ckr200 rises after the power-on reset
        ckr200 = self.ckr200 + BYTE_S * np.arange(-4, 20)
        read_ready = ckr200[ckr200 > logic_reset][1]
        latest = first_qck + 2 * BYTE_S - FIFO_RELEASE_MARGIN_S
        # the first ckr200 rise after the release lies rise - 1 bytes before the read, modulo 4
        first = read - (rise - 1) * BYTE_S
        while first - BYTE_S / 2 > latest:
            first -= 4 * BYTE_S
        while first - BYTE_S / 2 < read_ready + FIFO_RELEASE_MARGIN_S:
            first += 4 * BYTE_S
        if first - BYTE_S / 2 > latest:
            raise TrainError("no FIFO reset release fits between the resets")
        return first - BYTE_S / 2


def framing_of(params):
    """Framing of a parameter set, with the latency and clock crossing of its model."""
    from stelpa.model.link import Link
    link = Link(params)
    return Framing(params, link.latency, link.clock_s, pad_arrival_s(params))


def pad_arrival_s(params):
    """Launching ck800 edge to the 50% crossing of a lone rising edge at the far pad."""
    from stelpa.model import bus
    from stelpa.model.link import source_ohm
    network = bus.bus_network(0, source_ohm(params), params["term_ohm"], params["pad_f"])
    response = bus.step_responses(network, params["driver"]["rise"])[0, 0]
    crossed = np.nonzero(response >= 0.5 * response[-1])[0]
    if crossed.size == 0 or response[-1] <= 0:
        raise TrainError("the far pad never reaches half its swing")
    return float(crossed[0] * bus.STEP_S)


# ----------------------------------------------------------------------------
# Channels seen by the logic
# ----------------------------------------------------------------------------

class ModelChannel:
    """The link model, rebuilt on a stagger change.

    The model recomputes its pulse responses on every deskew change, so a
    walked code reaches it only once it has stopped for a word. The logic
    compares nothing while a code walks, so no compared bit is changed.
    """

    def __init__(self, params, stagger, seed, **options):
        from stelpa.model.link import Link
        self.link_class = Link
        self.params = params
        self.seed = seed
        self.options = options
        self.stagger = stagger
        self.applied = None
        self.requested = None
        self.moved = False
        self.link = Link(params, stagger=stagger, seed=seed, **options)

    def set_stagger(self, stagger):
        if stagger != self.stagger:
            self.stagger = stagger
            self.link = self.link_class(self.params, stagger=stagger, seed=self.seed, **self.options)
            if self.applied is not None:
                self.link.set_codes(*self.applied)

    def set_codes(self, vref, deskew, tap):
        self.requested = (list(vref), list(deskew), int(tap))
        self.moved = self.applied is not None and self.applied[1] != self.requested[1]
        if self.moved:
            self.applied = (self.requested[0], self.applied[1], self.requested[2])
        else:
            self.applied = self.requested
        self.link.set_codes(*self.applied)

    def transfer(self, tx_bits):
        if self.applied != self.requested and not self.moved:
            self.applied = self.requested
            self.link.set_codes(*self.applied)
        self.moved = False
        return np.asarray(self.link.transfer(tx_bits), dtype=np.uint8)


class ScriptedChannel:
    """Eyes placed by hand, for cases that the model cannot set up.

    Each DQ is sampled at sample_ps + code x step_ps after the start of the
    bit that arrives delay_bits late. A decision is right inside the open part
    of the UI and the Vref window, and a coin toss outside them. With pair-wise
    staggering the odd pairs launch half a UI late. An eye may instead list
    its open deskew codes as windows [(first, last), ...], at a fixed lag.
    """

    HISTORY_BITS = 64

    def __init__(self, eyes, seed=1, stagger="pairwise"):
        if len(eyes) != DQ_COUNT:
            raise TrainError(f"scripted channel needs {DQ_COUNT} eyes")
        self.eyes = [dict(eye) for eye in eyes]
        self.stagger = stagger
        self.rng = np.random.default_rng(seed)
        self.history = np.zeros((DQ_COUNT, self.HISTORY_BITS), dtype=np.uint8)
        self.rows = np.arange(DQ_COUNT)[:, None]
        self.set_codes([64] * DQ_COUNT, [64] * DQ_COUNT, 0)

    def set_stagger(self, stagger):
        self.stagger = stagger
        self._place()

    def set_codes(self, vref, deskew, tap):
        self.vref = list(vref)
        self.deskew = list(deskew)
        self._place()

    def _place(self):
        lags, opened = [], []
        for dq, eye in enumerate(self.eyes):
            late = UI_PS / 2 if self.stagger == "pairwise" and (dq // 2) % 2 == 1 else 0.0
            vref_low, vref_high = eye.get("vref", (20, 107))
            inside = vref_low <= self.vref[dq] <= vref_high and not eye.get("closed", False)
            if "windows" in eye:
                lag = eye["delay_bits"]
                inside = inside and any(first <= self.deskew[dq] <= last for first, last in eye["windows"])
            else:
                position = (eye["sample_ps"] + self.deskew[dq] * eye["step_ps"] - late) / UI_PS
                lag = eye["delay_bits"] - math.floor(position)
                fraction = position - math.floor(position)
                inside = inside and eye["open"][0] <= fraction <= eye["open"][1]
            if not 0 <= lag < self.HISTORY_BITS:
                raise TrainError(f"DQ {dq}: scripted lag {lag} bits outside the history")
            lags.append(lag)
            opened.append(inside)
        self.start = self.HISTORY_BITS - np.array(lags)
        self.opened = np.array(opened)[:, None]

    def transfer(self, tx_bits):
        tx_bits = np.asarray(tx_bits, dtype=np.uint8)
        count = tx_bits.shape[1]
        stream = np.concatenate([self.history, tx_bits], axis=1)
        right = stream[self.rows, self.start[:, None] + np.arange(count)]
        toss = self.rng.integers(0, 2, tx_bits.shape, dtype=np.uint8)
        self.history = stream[:, -self.HISTORY_BITS:]
        return np.where(self.opened, right, toss).astype(np.uint8)


# ----------------------------------------------------------------------------
# Bit packing
# ----------------------------------------------------------------------------

def unpack_bits(value, count):
    """Bits of an integer, bit 0 first."""
    data = int(value).to_bytes((count + 7) // 8, "little")
    return np.unpackbits(np.frombuffer(data, dtype=np.uint8), bitorder="little")[:count]


def pack_bits(bits):
    bits = np.asarray(bits, dtype=np.uint8).reshape(-1)
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


def unpack_codes(value, width):
    bits = unpack_bits(value, DQ_COUNT * width).reshape(DQ_COUNT, width)
    return [int(code) for code in bits @ (1 << np.arange(width))]


# ----------------------------------------------------------------------------
# cocotb harness
# ----------------------------------------------------------------------------

class Slice:
    """The slice logic in stelpa_logic_tb, closed around one channel."""

    def __init__(self, dut, channel, seed=1):
        self.dut = dut
        self.channel = channel
        self.rng = np.random.default_rng(seed)
        self.map = logic_map()
        self.words = 0
        self.status = 0
        self.walk_faults = 0
        self.codes_seen = None
        self.stagger_seen = None
        self.push = 0
        self.last_deskew = None
        self.mission = None
        self.valid_log = []
        self.loop = None
        self.address = None
        self.code_changes = None
        self.idle = None
        self.idle_limit = 0

    # Word loop ---------------------------------------------------------------

    def _codes(self):
        bits = unpack_bits(self.dut.code_bus.value.to_unsigned(), DQ_COUNT * 14 + 6)
        weights = 1 << np.arange(7)
        vref = [int(code) for code in bits[:DQ_COUNT * 7].reshape(DQ_COUNT, 7) @ weights]
        deskew = [int(code) for code in bits[DQ_COUNT * 7:DQ_COUNT * 14].reshape(DQ_COUNT, 7) @ weights]
        tap = int(bits[DQ_COUNT * 14:DQ_COUNT * 14 + 5] @ weights[:5])
        stagger = "pairwise" if bits[-1] else "off"
        return vref, deskew, tap, stagger

    async def _word_loop(self):
        from cocotb.triggers import FallingEdge
        dut = self.dut
        while True:
            await FallingEdge(dut.word_clk)
            self.words += 1
            probe = dut.probe.value.to_unsigned()
            changes = probe >> (DQ_COUNT * WORD_BITS + 32)
            if changes != self.code_changes:
                self.code_changes = changes
                vref, deskew, tap, stagger = self._codes()

                # A deskew code moves at most one step a word
                if self.last_deskew is not None:
                    if max(abs(a - b) for a, b in zip(deskew, self.last_deskew)) > 1:
                        self.walk_faults += 1
                self.last_deskew = deskew

                if stagger != self.stagger_seen:
                    self.channel.set_stagger(stagger)
                    self.stagger_seen = stagger
                codes = (vref, deskew, tap)
                if codes != self.codes_seen:
                    self.channel.set_codes(vref, deskew, tap)
                    self.codes_seen = codes

            tx = unpack_bits(probe & WORD_MASK, DQ_COUNT * WORD_BITS).reshape(DQ_COUNT, WORD_BITS)
            rx = self.channel.transfer(tx)
            if rx.shape != (DQ_COUNT, WORD_BITS):
                raise TrainError(f"channel returned shape {rx.shape}")
            self.push ^= 1
            dut.rx_input.value = pack_bits(rx) | (self.push << (DQ_COUNT * WORD_BITS))

            if self.address == self.map["REG_STATUS"]:
                self.status = (probe >> (DQ_COUNT * WORD_BITS)) & 0xFFFFFFFF
            if self.idle is not None and (not self.status_fields()["busy"] or self.words > self.idle_limit):
                self.idle.set()

            if self.mission is not None:
                self.mission["rx"].append(unpack_bits(dut.rx_word.value.to_unsigned(), DQ_COUNT * WORD_BITS))
                self.mission["valid"].append(int(dut.data_valid.value.to_unsigned()))
                word = self.rng.integers(0, 2, DQ_COUNT * WORD_BITS, dtype=np.uint8)
                self.mission["tx"].append(word)
                dut.tx_word.value = pack_bits(word)

    def queue_fault(self):
        """Deserializer queues that ran dry or overflowed since the last clear."""
        return int(self.dut.queue_fault.value.to_unsigned())

    async def words_later(self, count):
        from cocotb.triggers import FallingEdge
        for _ in range(count):
            await FallingEdge(self.dut.word_clk)

    # Reset -------------------------------------------------------------------

    async def reset(self, clock_phase_ps=None, code_step_ps=None, queued_bits=None, clear_after_fall_ps=None):
        """Power-on reset with the deserializer clocks placed as given or at random.

        With clear_after_fall_ps the queues are cleared that long after a
        word-clock fall, away from the word pushed on that fall, else on it.
        """
        import cocotb
        from cocotb.triggers import Timer
        dut = self.dut
        phases = clock_phase_ps if clock_phase_ps is not None else self.rng.uniform(0, BYTE_PERIOD_PS, DQ_COUNT)
        steps = code_step_ps if code_step_ps is not None else [10.0] * DQ_COUNT
        queued = queued_bits if queued_bits is not None else self.rng.integers(16, 24, DQ_COUNT)
        dut.por.value = 1
        dut.reg_valid.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = self.map["REG_STATUS"]
        self.address = self.map["REG_STATUS"]
        dut.clock_phase_ps.value = sum(int(p) % 5000 << (16 * dq) for dq, p in enumerate(phases))
        dut.code_step_cps.value = sum(int(round(s * 100)) << (16 * dq) for dq, s in enumerate(steps))
        dut.queued_bits.value = sum(int(q) << (8 * dq) for dq, q in enumerate(queued))
        if self.loop is None:
            self.loop = cocotb.start_soon(self._word_loop())
        await self.words_later(3)
        if clear_after_fall_ps is not None:
            await Timer(int(clear_after_fall_ps), unit="ps")
        dut.clear_queues.value = 1
        await self.words_later(1)
        dut.clear_queues.value = 0
        self.last_deskew = None
        await self.words_later(2)
        dut.por.value = 0
        await self.words_later(4)
        self.walk_faults = 0

    # Register port -----------------------------------------------------------

    async def write(self, address, data):
        from cocotb.triggers import FallingEdge
        dut = self.dut
        await FallingEdge(dut.word_clk)
        dut.reg_valid.value = 1
        dut.reg_write.value = 1
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        self.address = address
        await FallingEdge(dut.word_clk)
        dut.reg_valid.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = self.map["REG_STATUS"]
        self.address = self.map["REG_STATUS"]

    async def read(self, address):
        from cocotb.triggers import FallingEdge, ReadOnly
        dut = self.dut
        await FallingEdge(dut.word_clk)
        dut.reg_address.value = address
        self.address = address
        await ReadOnly()
        value = int(dut.reg_read_data.value.to_unsigned())
        await FallingEdge(dut.word_clk)
        dut.reg_address.value = self.map["REG_STATUS"]
        self.address = self.map["REG_STATUS"]
        return value

    async def control(self, start=False, prbs=False, stagger="pairwise"):
        m = self.map
        data = (int(start) << m["CTRL_START"]) | (int(prbs) << m["CTRL_PRBS"]) \
            | (int(stagger == "pairwise") << m["CTRL_STAGGER"])
        await self.write(m["REG_CTRL"], data)

    def status_fields(self, status=None):
        m = self.map
        status = self.status if status is None else status
        return {"busy": (status >> m["STATUS_BUSY"]) & 1, "done": (status >> m["STATUS_DONE"]) & 1,
                "fail": (status >> m["STATUS_FAIL"]) & 1, "mask": (status >> m["STATUS_MASK"]) & 0xFFFF}

    async def wait_idle(self, limit_words=TRAIN_LIMIT_WORDS):
        """Word clocks from the last register write until STATUS shows busy
        low again; raises past the limit."""
        from cocotb.triggers import Event
        first = self.words
        await self.words_later(2)
        if self.status_fields()["busy"]:
            self.idle, self.idle_limit = Event(), first + limit_words
            await self.idle.wait()
            self.idle = None
            if self.status_fields()["busy"]:
                raise TrainError(f"training still busy after {limit_words} word clocks")
        return self.words - first

    async def train(self, tap=TRAIN_TAP_CODE, timeout_words=None, stagger=None):
        """Start a training and return its result as the registers hold it.

        A stagger other than the present one is written with the start, and
        its change sequence then trains in place of the start.
        """
        m = self.map
        await self.write(m["REG_TAP"], tap)
        if timeout_words is not None:
            await self.write(m["REG_TIMEOUT"], timeout_words)
        if stagger is None:
            stagger = "pairwise" if int(self.dut.stagger_select.value) else "off"
        await self.control(start=True, prbs=True, stagger=stagger)
        word_clocks = await self.wait_idle()
        result = await self.result()
        result["word_clocks"] = word_clocks
        return result

    async def result(self):
        m = self.map
        status = await self.read(m["REG_STATUS"])
        result = self.status_fields(status)
        result["vref"] = [await self.read(m["REG_VREF"] + dq) for dq in range(DQ_COUNT)]
        result["deskew"] = [await self.read(m["REG_DESKEW"] + dq) for dq in range(DQ_COUNT)]
        result["slip"] = [await self.read(m["REG_SLIP"] + dq) for dq in range(DQ_COUNT)]
        result["tap"] = await self.read(m["REG_TAP"])
        result["valid"] = await self.read(m["REG_VALID"])
        return result

    # Core traffic ------------------------------------------------------------

    async def start_traffic(self, stagger=None):
        """Random core words in place of PRBS, recorded with data valid."""
        if stagger is None:
            stagger = "pairwise" if int(self.dut.stagger_select.value) else "off"
        await self.control(prbs=False, stagger=stagger)
        self.mission = {"tx": [], "rx": [], "valid": []}

    def stop_traffic(self):
        record, self.mission = self.mission, None
        return record

    async def traffic(self, words, stagger=None):
        """Bit errors of each DQ at the common word delay over some words."""
        await self.start_traffic(stagger)
        await self.words_later(words)
        return compare_traffic(self.stop_traffic(), self.map["COMMON_WORD_DELAY"])


def compare_traffic(record, delay):
    """Bit errors of each DQ, rx word n against the tx word n - delay.

    A DQ counts only over words it marked valid; None where it never did.
    """
    tx = np.array(record["tx"]).reshape(-1, DQ_COUNT, WORD_BITS)
    rx = np.array(record["rx"]).reshape(-1, DQ_COUNT, WORD_BITS)
    valid = np.array(record["valid"])
    errors = []
    # The word written at loop n goes out as the generator's word of that
    # clock would, so it returns at loop n + delay.
    for dq in range(DQ_COUNT):
        total, compared = 0, 0
        for n in range(len(tx)):
            m = n + delay
            if m >= len(rx) or not (valid[m] >> dq) & 1:
                continue
            total += int(np.count_nonzero(tx[n, dq] != rx[m, dq]))
            compared += 1
        errors.append(total if compared else None)
    return errors


# ----------------------------------------------------------------------------
# cocotb test behind train()
# ----------------------------------------------------------------------------

def _cocotb_test(function):
    try:
        import cocotb
    except ImportError:
        return function
    return cocotb.test()(function)


@_cocotb_test
async def train_logic(dut):
    from stelpa.model.params import load
    settings = json.loads(os.environ["STELPA_TRAIN"])
    check_root(settings["root"])
    params = load(settings["params"])
    channel = ModelChannel(params, settings["stagger"], settings["seed"])
    bench = Slice(dut, channel, seed=settings["seed"])

    # every DQ framed as the lane's deserializer is
    framing = Framing(params, channel.link.latency, channel.link.clock_s, pad_arrival_s(params)).model_settings()
    await bench.reset(clock_phase_ps=[framing["clock_phase_ps"]] * DQ_COUNT,
                      code_step_ps=[framing["code_step_cps"] / 100] * DQ_COUNT,
                      queued_bits=[framing["queued_bits"]] * DQ_COUNT,
                      clear_after_fall_ps=framing["clear_after_fall_ps"])
    result = await bench.train(tap=settings["tap"], timeout_words=settings["timeout_words"],
                               stagger=settings["stagger"])
    result["walk_faults"] = bench.walk_faults
    result["queue_faults"] = bench.queue_fault()
    Path(settings["result"]).write_text(json.dumps(result, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Entry point for the model and lane benches
# ----------------------------------------------------------------------------

def build(workdir):
    """Compile the RTL and testbench for Icarus in workdir/build."""
    from cocotb_tools.runner import get_runner
    workdir = Path(workdir)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[str(s) for s in rtl_sources()], hdl_toplevel=TOPLEVEL,
                     build_dir=str(workdir / "build"), always=True, timescale=("1ps", "1ps"),
                     log_file=str(workdir / "build.log"))
    except Exception as error:
        raise TrainError(f"Icarus build failed, see {workdir / 'build.log'}: {error}") from error
    return runner


def run_cocotb(runner, workdir, test_module, testcase=None, extra_env=None):
    """Run cocotb tests in workdir; returns the results XML path."""
    workdir = Path(workdir)
    env = {"COCOTB_RANDOM_SEED": "1"}
    env.update(extra_env or {})

    # The runner hands this process's sys.path to the simulator's Python
    for folder in (str(ROOT / "tests/logic"), str(ROOT)):
        while folder in sys.path:
            sys.path.remove(folder)
        sys.path.insert(0, folder)
    results = workdir / "results.xml"
    if results.exists():
        results.unlink()
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, testcase=testcase,
                    build_dir=str(workdir / "build"), test_dir=str(workdir), extra_env=env,
                    results_xml=str(results), timescale=("1ps", "1ps"), log_file=str(workdir / "sim.log"))
    except Exception as error:
        raise TrainError(f"cocotb run failed, see {workdir / 'sim.log'}: {error}") from error
    if not results.is_file():
        raise TrainError(f"cocotb wrote no results, see {workdir / 'sim.log'}")
    return results


def train(params_path, workdir, stagger="pairwise", seed=1, timeout_words=None, tap=TRAIN_TAP_CODE):
    """Train all 16 DQ of the real logic on the model at one parameter set.

    Returns vref, deskew, slip (16 each), tap, done, fail, mask and
    word_clocks as the logic's registers hold them.
    """
    import xml.etree.ElementTree as ElementTree
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise TrainError(f"{params_path} is missing")
    if stagger not in ("pairwise", "off"):
        raise TrainError(f"stagger must be pairwise or off, not {stagger!r}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    result_path = workdir / "train.json"
    if result_path.exists():
        result_path.unlink()
    settings = {"root": str(ROOT), "params": str(params_path), "stagger": stagger, "seed": int(seed), "tap": int(tap),
                "timeout_words": timeout_words, "result": str(result_path)}
    runner = build(workdir)
    results = run_cocotb(runner, workdir, "stelpa.train", "train_logic",
                         {"STELPA_TRAIN": json.dumps(settings)})
    failures = ElementTree.parse(results).getroot().iter("failure")
    if any(True for _ in failures) or not result_path.is_file():
        raise TrainError(f"training simulation failed, see {workdir / 'sim.log'}")
    result = json.loads(result_path.read_text())
    return {key: result[key] for key in ("vref", "deskew", "slip", "tap", "done", "fail", "mask", "word_clocks")}


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: train.py PARAMS.json WORKDIR")
    print(json.dumps(train(sys.argv[1], sys.argv[2]), indent=1))
