# ============================================================================
# test_model.py  Tests of the link model
# ============================================================================

import copy
import itertools
import json
import math

import numpy as np
import pytest
from scipy import special

from stelpa import channel, measure
from stelpa.model import bus, lane, link, margin, params

PS = 1e-12


@pytest.fixture(scope="module")
def development():
    return params.development_set()


@pytest.fixture(scope="module")
def quiet_link(development):
    return link.Link(development, jitter_rms_s=0, noise_rms_v=0, offsets_v=(0.0, 0.0))


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

def test_development_set_validates_and_round_trips(development, tmp_path):
    path = tmp_path / "set.json"
    params.save(development, path)
    assert params.load(path) == json.loads(json.dumps(development))


@pytest.mark.parametrize("path", ["generated_by", "vddq", "driver.rise", "slicer.tap_v",
                                  "deskew.cko_s", "ckrx.duty_s", "rx_framing.delay_words"])
def test_missing_entry_fails(development, path):
    broken = copy.deepcopy(development)
    *parents, last = path.split(".")
    node = broken
    for key in parents:
        node = node[key]
    del node[last]
    with pytest.raises(params.ParamsError, match="missing"):
        params.validate(broken)


@pytest.mark.parametrize("change", [
    lambda p: p["vref_v"].__setitem__(3, "0.9"),
    lambda p: p["vref_v"].pop(),
    lambda p: p["slicer"]["tap_v"].__setitem__(0, float("nan")),
    lambda p: p["deskew"].__setitem__("cke_s", p["deskew"]["cke_s"][::-1][:100]),
    lambda p: p.__setitem__("term_ohm", -60.0),
    lambda p: p.__setitem__("vddq", True),
    lambda p: p["driver"]["rise"]["level"].__setitem__(-1, 0.5),
    lambda p: p["driver"]["fall"]["time_s"].reverse(),
    lambda p: p["tx_framing"].__setitem__("first_bit", 1.5),
    lambda p: p.__setitem__("generated_by", ""),
    lambda p: p["driver"].__setitem__("after_bits", {"rise": [p["driver"]["rise"]], "fall": []}),
    lambda p: p["driver"].__setitem__("after_bits", {"rise": [p["driver"]["fall"]], "fall": [p["driver"]["fall"]]}),
    lambda p: p["driver"].__setitem__("after_bits", {"rise": [p["driver"]["rise"]] * 5,
                                                     "fall": [p["driver"]["fall"]] * 5}),
    lambda p: p["driver"].__setitem__("after_bits", [p["driver"]["rise"], p["driver"]["fall"]]),
    lambda p: p["driver"].__setitem__("launch_toggle_s", -1e-12),
])
def test_garbled_entry_fails(development, change):
    broken = copy.deepcopy(development)
    change(broken)
    with pytest.raises(params.ParamsError):
        params.validate(broken)


RX_FRAMING = {"q0_rise_after_release": 2, "qck_after_q0_s": 10.13e-9, "first_qck_after_release_s": 7.63e-9}


def test_receive_framing_of_the_block_run_validates(development):
    framed = copy.deepcopy(development)
    framed["rx_framing"].update(RX_FRAMING)
    params.validate(framed)


@pytest.mark.parametrize("key, value", [("q0_rise_after_release", 4), ("q0_rise_after_release", 2.0),
                                        ("qck_after_q0_s", -1e-9), ("first_qck_after_release_s", "7.6e-9")])
def test_garbled_receive_framing_fails(development, key, value):
    framed = copy.deepcopy(development)
    framed["rx_framing"].update(RX_FRAMING)
    framed["rx_framing"][key] = value
    with pytest.raises(params.ParamsError):
        params.validate(framed)


@pytest.mark.parametrize("key", ["qck_after_q0_s", "first_qck_after_release_s"])
def test_receive_framing_missing_a_time_fails(development, key):
    framed = copy.deepcopy(development)
    framed["rx_framing"].update(RX_FRAMING)
    del framed["rx_framing"][key]
    with pytest.raises(params.ParamsError, match="missing"):
        params.validate(framed)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "set.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(params.ParamsError):
        params.load(path)
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "absent.json")


def test_edges_after_short_runs_validate(development):
    given = copy.deepcopy(development)
    driver = given["driver"]
    driver["after_bits"] = {"rise": [driver["rise"]] * 2, "fall": [driver["fall"]] * 2}
    driver["odd_bits"] = {"rise": driver["rise"], "fall": driver["fall"], "after_bits": driver["after_bits"]}
    assert params.validate(given) is given
    for change in (lambda odd: odd.pop("after_bits"), lambda odd: odd.pop("fall"),
                   lambda odd: odd["after_bits"].__setitem__("rise", [driver["rise"]]),
                   lambda odd: odd.__setitem__("rise", driver["fall"])):
        broken = copy.deepcopy(given)
        change(broken["driver"]["odd_bits"])
        with pytest.raises(params.ParamsError):
            params.validate(broken)


# ----------------------------------------------------------------------------
# Channel responses
# ----------------------------------------------------------------------------

def test_vectorised_chain_matches_the_ladder():
    ladders = channel.channel_ladders(True)
    freq = np.array([0.0, 3e8, 8e8, 4e9])
    mine = bus.cascade(ladders, freq)
    for k, f in enumerate(freq):
        expected = np.eye(6)
        for ladder in ladders:
            expected = expected @ ladder.chain(f)
        assert np.allclose(mine[k], expected, rtol=1e-9, atol=1e-12)


def test_wide_bus_of_three_is_the_lane_channel():
    freq = np.array([1e8, 8e8, 3e9])
    lane_chain = bus.cascade(channel.channel_ladders(True), freq)
    wide_chain = bus.cascade(channel.wide_ladders(3), freq)
    assert np.allclose(lane_chain, wide_chain, rtol=1e-12)


def test_settled_level_is_the_resistive_divider(quiet_link, development):
    # 40 ohm source, the board's DC resistance and 60 ohm to VDDQ
    board = channel.channel_ladders(True)[1].dc_ohm
    expected = development["vddq"] * 60 / (40 + board + 60)
    assert quiet_link.edges.settled[5, 5] == pytest.approx(expected, abs=1e-4)
    assert quiet_link.edges.base[5] == pytest.approx(development["vddq"] - expected, abs=1e-3)
    assert abs(quiet_link.edges.settled[5, 4]) < 1e-3


def test_pairwise_stagger_delays_the_clk90_pairs(development):
    pairwise = link.Link(development, stagger="pairwise")
    off = link.Link(development, stagger="off")
    assert list(np.nonzero(pairwise.launch)[0]) == [2, 3, 6, 7, 10, 11, 14, 15]
    assert not off.launch.any()

    # only DQ 6 toggles, so its own waveform moves by exactly half a UI
    bits = np.zeros((16, 60), dtype=np.uint8)
    bits[6] = measure.prbs(7, 60)
    times = np.linspace(20, 50, 301) * link.UI_S
    victims = np.full(times.size, 6)
    early = off.edges.voltages(bits, off.launch, victims, times)
    late = pairwise.edges.voltages(bits, pairwise.launch, victims, times + link.STAGGER_S)
    assert np.allclose(early, late, atol=1e-9)
    assert not np.allclose(early, pairwise.edges.voltages(bits, pairwise.launch, victims, times),
                           atol=1e-3)


# ----------------------------------------------------------------------------
# Link
# ----------------------------------------------------------------------------

def test_kernel_matches_the_exact_sum(quiet_link):
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, (16, 300), dtype=np.uint8)
    quiet_link.set_codes([70] * 16, [20 + 5 * k for k in range(16)], 12)
    first = -quiet_link.latency
    times = quiet_link.sample_times(first, 300)
    jitter = rng.normal(0, 5e-12, times.shape)
    exact = quiet_link.edges.voltages(bits, quiet_link.launch, np.repeat(np.arange(16), 300),
                                      (times + jitter).ravel()).reshape(16, 300)
    fast = link.sampled_voltages(bits, first, first % 2, quiet_link.kernel, quiet_link.lags,
                                 quiet_link.slope_lags, quiet_link.column_offset,
                                 quiet_link.edges.settled, quiet_link.edges.base, jitter)
    assert np.max(np.abs(fast - exact)) < 0.2e-3


def test_stream_continues_across_calls(development):
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, (16, 96), dtype=np.uint8)
    whole = link.Link(development, jitter_rms_s=0, noise_rms_v=0)
    parts = link.Link(development, jitter_rms_s=0, noise_rms_v=0)
    expected = whole.transfer(bits)
    pieces = [parts.transfer(bits[:, k:k + 16]) for k in range(0, 96, 16)]
    assert np.array_equal(np.concatenate(pieces, axis=1), expected)


def test_same_seed_same_decisions(development):
    bits = np.random.default_rng(4).integers(0, 2, (16, 64), dtype=np.uint8)
    first = link.Link(development, seed=9).transfer(bits)
    again = link.Link(development, seed=9).transfer(bits)
    assert np.array_equal(first, again)


def test_centred_codes_return_the_bits(development):
    quiet = link.Link(development, jitter_rms_s=0, noise_rms_v=0)
    codes = margin.centre_codes(quiet, 10, bits=512)
    assert None not in codes["vref"] and None not in codes["deskew"]
    quiet.set_codes(codes["vref"], codes["deskew"], codes["tap"])
    bits = np.random.default_rng(11).integers(0, 2, (16, 800), dtype=np.uint8)
    received = quiet.transfer(bits)
    for dq in range(16):
        lags = [s for s in range(0, 12)
                if np.array_equal(received[dq, 100:], bits[dq, 100 - s:800 - s])]
        assert len(lags) == 1, dq


def test_dfe_moves_the_threshold_by_the_previous_decision():
    voltage = np.full((1, 4), 1.0)
    previous = np.array([1])
    decisions = link._decide(voltage, np.array([1.0]), np.zeros((1, 2)), 0.05, 0, previous)
    assert list(decisions[0]) == [0, 1, 0, 1]
    assert previous[0] == 1


def test_offsets_sit_on_the_even_and_odd_slicers():
    voltage = np.full((1, 4), 1.02)
    offsets = np.array([[0.04, -0.04]])
    decisions = link._decide(voltage, np.array([1.0]), offsets, 0.0, 0, np.array([0]))
    assert list(decisions[0]) == [0, 1, 0, 1]
    decisions = link._decide(voltage, np.array([1.0]), offsets, 0.0, 1, np.array([0]))
    assert list(decisions[0]) == [1, 0, 1, 0]


@pytest.mark.parametrize("bits", [np.zeros((15, 16), dtype=np.uint8),
                                  np.full((16, 16), 2, dtype=np.uint8),
                                  np.zeros(16, dtype=np.uint8),
                                  np.full((16, 16), 0.5)])
def test_garbled_bits_fail(quiet_link, bits):
    with pytest.raises(link.LinkError):
        quiet_link.transfer(bits)


@pytest.mark.parametrize("codes", [([128] * 16, [0] * 16, 0), ([0] * 15, [0] * 16, 0),
                                   ([0] * 16, [-1] * 16, 0), ([0] * 16, [0] * 16, 32),
                                   ([0.5] * 16, [0] * 16, 0)])
def test_garbled_codes_fail(quiet_link, codes):
    with pytest.raises(link.LinkError):
        quiet_link.set_codes(*codes)


def test_bad_settings_fail(development):
    with pytest.raises(link.LinkError):
        link.Link(development, stagger="quadrature")
    with pytest.raises(link.LinkError):
        link.Link(development, offsets_v=(0.04,))
    broken = copy.deepcopy(development)
    del broken["ckrx"]
    with pytest.raises(params.ParamsError):
        link.Link(broken)


# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

def wall_bathtub(early_s, late_s):
    """log10 BER rising 1 decade per 10 ps beyond walls at -early and +late."""
    phases = np.arange(-400, 401) * 2.5 * PS
    logs = np.maximum.reduce([np.full(phases.size, -20.0),
                              -12 + (-early_s - phases) / (10 * PS),
                              -12 + (phases - late_s) / (10 * PS)])
    return phases, 10 ** np.minimum(logs, 0)


@pytest.mark.parametrize("early, late", [(100 * PS, 160 * PS), (160 * PS, 100 * PS)])
def test_margin_of_an_off_centre_bathtub(early, late):
    phases, ber = wall_bathtub(early, late)
    found_early, found_late, width = margin.bathtub_margin(phases, ber)
    assert found_early == pytest.approx(early, abs=0.5 * PS)
    assert found_late == pytest.approx(late, abs=0.5 * PS)
    assert width == pytest.approx(200 * PS, abs=1 * PS)


def test_margin_of_a_closed_sampling_instant_is_zero():
    phases, ber = wall_bathtub(-20 * PS, 160 * PS)
    assert margin.bathtub_margin(phases, ber) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("change", ["nan", "flat", "order", "shape", "range"])
def test_garbled_bathtub_fails(change):
    phases, ber = wall_bathtub(100 * PS, 100 * PS)
    if change == "nan":
        ber[10] = np.nan
    elif change == "flat":
        ber = np.where(phases > 0, 1e-20, ber)
    elif change == "order":
        phases = phases[::-1]
    elif change == "shape":
        ber = ber[:-1]
    else:
        ber[0] = 2.0
    with pytest.raises(margin.MarginError):
        margin.bathtub_margin(phases, ber)


def test_jitter_spreads_a_wall_by_its_sigma():
    # a wall of certain error at 0 reaches 1e-12 at Q^-1(1e-12) = 7.03 sigma
    step = 0.5 * PS
    phases = np.arange(-400, 401) * step
    ber = np.where(phases < 0, 1.0, 0.0)
    spread = margin.jitter_convolve(ber, step, 5 * PS)
    at = np.interp(7.034 * 5 * PS, phases, np.log10(np.maximum(spread, 1e-300)))
    assert at == pytest.approx(-12, abs=0.3)


def test_worst_dq_and_slicer_are_picked_in_either_order(development, monkeypatch):
    phases, wide = wall_bathtub(150 * PS, 150 * PS)
    _, narrow = wall_bathtub(60 * PS, 200 * PS)
    quiet = link.Link(development)
    codes = {"vref": [64] * 16, "deskew": [64] * 16, "tap": 0, "slip": [0] * 16}
    for dq, parity in ((3, 1), (12, 0)):
        table = np.tile(wide, (16, 2, 1))
        table[dq, parity] = narrow
        monkeypatch.setattr(margin, "bathtubs", lambda *args, table=table: (phases, table))
        worst, per_dq = margin.timing_margin_ui(quiet, codes)
        assert worst == pytest.approx(120 * PS / link.UI_S, abs=0.002)
        assert int(np.argmin(per_dq)) == dq


@pytest.mark.parametrize("codes", [
    {"vref": [64] * 16, "deskew": [64] * 16, "tap": 0},
    {"vref": [64] * 16, "deskew": [64] * 15, "tap": 0, "slip": [0] * 16},
    {"vref": [64] * 16, "deskew": [64] * 16, "tap": 40, "slip": [0] * 16},
    {"vref": ["a"] * 16, "deskew": [64] * 16, "tap": 0, "slip": [0] * 16},
    None,
])
def test_garbled_margin_codes_fail(quiet_link, codes):
    with pytest.raises(margin.MarginError):
        margin.timing_margin_ui(quiet_link, codes)


def test_line_distribution_matches_every_pattern():
    rng = np.random.default_rng(2)
    step = 1e-3
    # terms on the bin grid, so the histogram must be exact
    rise = np.round(rng.normal(0, 0.05, 6) / step) * step
    fall = np.round(rng.normal(0, 0.05, 6) / step) * step
    rise[0], fall[0], settled = -0.29, 0.28, 0.3
    low, high = margin._range(rise, fall, settled)
    low -= 9 * step
    bins = int(np.ceil((high - low) / step)) + 10
    for forced in ([-1] * 6, [1, 0, -1, -1, -1, -1], [-1, 1, 1, -1, -1, -1]):
        forced = np.array(forced)
        found = margin.line_distribution(rise, fall, settled, forced, -low / step, step, bins)
        expected = np.zeros(bins)
        patterns = list(itertools.product((0, 1), repeat=7))
        kept = [bits for bits in patterns
                if all(f < 0 or bits[k] == f for k, f in enumerate(forced))]
        for bits in kept:
            value = settled * bits[0]
            for lag in range(6):
                if bits[lag] > bits[lag + 1]:
                    value += rise[lag]
                elif bits[lag] < bits[lag + 1]:
                    value += fall[lag]
            expected[int(round((value - low) / step))] += 1 / len(kept)
        assert np.allclose(found, expected, atol=1e-12)


class CountedBathtub:
    """Error rate of DQ 5's even slicer averaged over a random pattern."""

    def __init__(self, development, bits):
        self.link = link.Link(development, stagger="off", jitter_rms_s=0)
        self.pattern = np.random.default_rng(5).integers(0, 2, (16, bits), dtype=np.uint8)
        self.victim, self.parity = 5, 0
        edges = self.link.edges
        self.wave = margin.periodic_waveform(self.pattern, edges.rise, edges.fall, edges.reach,
                                             edges.settled, edges.base,
                                             np.zeros(16, dtype=np.int64), self.victim)
        centre = margin.arrival_s(self.link, self.victim) + link.UI_S / 2
        self.nominal = self.link.sample_delay(self.parity, [58] * 16)[self.victim]
        self.shift = round((self.nominal - centre) / link.UI_S)
        self.threshold = self.link.vref_table[57] + self.link.offsets[self.victim, self.parity]
        self.tap = self.link.tap_table[10]
        self.edges = np.arange(self.parity, bits, 2)
        self.sent = (self.edges + self.shift) % bits
        previous = self.pattern[self.victim, self.sent - 1] == 1
        self.level = self.threshold + np.where(previous, self.tap, -self.tap)

    def counted(self, phase):
        index = np.rint((self.edges * link.UI_S + self.nominal + phase) / link.STEP_S).astype(int)
        voltage = self.wave[index % self.wave.size]
        ones = self.pattern[self.victim, self.sent] == 1
        distance = np.where(ones, voltage - self.level, self.level - voltage)
        return np.mean(0.5 * special.erfc(distance / (math.sqrt(2) * 2e-3)))

    def estimated(self, phase):
        return margin.statistical_error(self.link, self.victim, self.parity, self.nominal + phase,
                                        self.shift, self.threshold, self.tap)


# The phases of this case were chosen on the pair-wise Maxwell matrix. On the
# field-solved matrix the eye is wider and -175 ps falls below 1e-3, so the
# case misses its own precondition; it stays in as a listed miss.
@pytest.mark.xfail(reason="phase -175 ps counts 4.9e-4 on the field-solved channel, below the "
                          "case's 1e-3 floor", strict=False)
def test_statistical_eye_agrees_with_counted_errors(development):
    # at rates that 4096 bits can count, both must give the same bathtub
    bathtub = CountedBathtub(development, 4096)
    for phase in (-225e-12, -175e-12, 200e-12, 250e-12):
        counted = bathtub.counted(phase)
        found = bathtub.estimated(phase)
        assert 1e-3 < counted < 0.2
        assert found == pytest.approx(counted, rel=0.35)


def test_statistical_eye_agrees_with_counted_errors_on_both_slopes(development):
    # every phase whose average over 32768 bits lies between 1e-3 and 0.2
    bathtub = CountedBathtub(development, 32768)
    compared = {"early": 0, "late": 0}
    for phase in np.arange(-300e-12, 301e-12, 25e-12):
        counted = bathtub.counted(phase)
        if not 1e-3 < counted < 0.2:
            continue
        found = bathtub.estimated(phase)
        compared["early" if phase < 0 else "late"] += 1
        assert found == pytest.approx(counted, rel=0.35), f"phase {phase * 1e12:.0f} ps"
    assert compared["early"] >= 1 and compared["late"] >= 1


# ----------------------------------------------------------------------------
# Driver edges after short runs
# ----------------------------------------------------------------------------

def late_edge(edge, delay_s):
    return {"time_s": [0.0] + [t + delay_s for t in edge["time_s"]], "level": edge["level"][:1] + edge["level"]}


@pytest.fixture(scope="module")
def lane_network(development):
    return bus.bus_network(3, 40.0, development["term_ohm"], development["pad_f"])


def short_run_waveform(network, development, driver, bits, after_bits, phase=0):
    edges = link.Edges(network, dict(development, driver=dict(development["driver"], **driver)))
    lines = np.zeros((3, len(bits)), dtype=np.uint8)
    lines[1] = bits
    times = np.arange(20 * link.UI_S, (len(bits) - 2) * link.UI_S, 5 * PS)
    return edges.voltages(lines, [0.0, 0.0, 0.0], np.ones(times.size, dtype=np.int64), times,
                          after_bits=after_bits, phase=[0, phase, 0])


@pytest.mark.parametrize("phase", [0, 1])
def test_odd_bits_take_their_own_edges(development, lane_network, phase):
    # odd bits rise 50 ps late; one rise on bit 41, odd when the line's phase is 0
    driver = development["driver"]
    odd = {"odd_bits": {"rise": late_edge(driver["rise"], 50 * PS), "fall": driver["fall"]}}
    bits = [0] * 41 + [1] * 24
    patterned = short_run_waveform(lane_network, development, odd, bits, True, phase)
    late = short_run_waveform(lane_network, development, {"rise": late_edge(driver["rise"], 50 * PS)}, bits, False)
    plain = short_run_waveform(lane_network, development, {}, bits, False)
    assert np.allclose(patterned, late if phase == 0 else plain, atol=1e-12)
    assert np.max(np.abs(late - plain)) > 0.05


def test_linear_driver_gives_the_long_edge_waveform_exactly(development, lane_network):
    driver = development["driver"]
    linear = {"after_bits": {"rise": [driver["rise"]] * 2, "fall": [driver["fall"]] * 2}}
    bits = measure.prbs(7, 60)
    old = short_run_waveform(lane_network, development, {}, bits, False)
    new = short_run_waveform(lane_network, development, linear, bits, True)
    assert np.array_equal(old, new)
    assert np.array_equal(old, short_run_waveform(lane_network, development, {}, bits, True))


@pytest.mark.parametrize("rising", [True, False])
def test_edge_after_one_bit_is_taken_for_a_lone_bit_only(development, lane_network, rising):
    # The edge that ends a one-bit run is 80 ps late, every other edge is
    # the long-run edge. A line of 1 starts with a rise at bit 0, which the
    # late set shifts as well, so its tail 20 bits on is allowed for.
    driver = development["driver"]
    name = "rise" if rising else "fall"
    late = late_edge(driver[name], 80 * PS)
    after = {"rise": [driver["rise"]] * 2, "fall": [driver["fall"]] * 2}
    after[name] = [late, driver[name]]
    # a rise after one 0 between long runs of 1, or a fall after one 1 between runs of 0
    lone = [rising] * 40 + [1 - rising] + [rising] * 24
    pair = [rising] * 40 + [1 - rising] * 2 + [rising] * 23

    shifted = short_run_waveform(lane_network, development, {name: late}, lone, False)
    patterned = short_run_waveform(lane_network, development, {"after_bits": after}, lone, True)
    assert np.allclose(patterned, shifted, atol=link.TAIL_V)
    plain = short_run_waveform(lane_network, development, {}, lone, False)
    assert np.max(np.abs(patterned - plain)) > 0.05

    # after two bits the long-run edge is taken
    patterned = short_run_waveform(lane_network, development, {"after_bits": after}, pair, True)
    assert np.allclose(patterned, short_run_waveform(lane_network, development, {}, pair, False), atol=link.TAIL_V)


# ----------------------------------------------------------------------------
# Lane comparison
# ----------------------------------------------------------------------------

def test_eye_error_known_answer_and_closed_eye():
    assert lane.eye_error_pct(0.110, 0.100) == pytest.approx(10.0)
    assert lane.eye_error_pct(0.090, 0.100) == pytest.approx(10.0)
    assert lane.eye_error_pct(0.100, 0.050) == pytest.approx(100.0)
    for model, transistor in ((0.1, -0.05), (0.1, 0.0), (0.1, None), (float("nan"), 0.1)):
        with pytest.raises(measure.MeasureError):
            lane.eye_error_pct(model, transistor)


def test_victim_is_placed_on_the_neighbours_grid(development):
    # the neighbours cross mid-swing at 0.1 ns + 150 ps + m UI, the model's pad 337.5 ps after ck800
    launch = development["driver"]["launch_toggle_s"]
    grid = 0.1e-9 + 150 * PS
    for start, bit in ((grid + 3 * link.UI_S, 3), (grid + 3.4 * link.UI_S, 3), (grid + 3.6 * link.UI_S, 4),
                       (grid - 0.4 * link.UI_S, 0), (grid - 0.6 * link.UI_S, -1)):
        placed, odd = lane.victim_launch(development, start, 0.1e-9, 300 * PS)
        assert placed == pytest.approx(grid + bit * link.UI_S - launch, abs=1e-15)
        assert odd == bit % 2


def test_lane_waveform_without_the_toggle_launch_fails(development):
    broken = copy.deepcopy(development)
    del broken["driver"]["launch_toggle_s"]
    victim = measure.prbs(7, 40)
    with pytest.raises(lane.LaneError, match="alternating"):
        lane.lane_pad_waveform(broken, np.linspace(5e-9, 10e-9, 11), victim, 1e-9, victim, victim,
                               1e-9, 300e-12)


def test_lane_waveform_needs_its_bits(development):
    times = np.linspace(5e-9, 10e-9, 11)
    victim = measure.prbs(7, 40)
    with pytest.raises(lane.LaneError):
        lane.lane_pad_waveform(development, times, victim, 1e-9, victim[:20], victim, 1e-9, 300e-12)
    with pytest.raises(lane.LaneError):
        lane.lane_pad_waveform(development, times, victim * 3, 1e-9, victim, victim, 1e-9, 300e-12)
    with pytest.raises(lane.LaneError):
        lane.lane_pad_waveform(development, [40e-9], victim, 1e-9, victim, victim, 1e-9, 300e-12)
    assert math.isfinite(lane.lane_pad_waveform(development, times, victim, 1e-9, victim,
                                                victim, 1e-9, 300e-12)[0])


# ----------------------------------------------------------------------------
# Clock path in the lane's time
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start_ui, odd", [(3.6, 0), (3.4, 1)])
def test_clock_instants_add_each_block_delay(development, quiet_link, start_ui, odd):
    grid = 0.1e-9 + 150 * PS
    placed, parity = lane.victim_launch(development, grid + start_ui * link.UI_S, 0.1e-9, 300 * PS)
    assert parity == odd
    rise = placed + odd * link.UI_S
    found = lane.clock_instants(development, 20, grid + start_ui * link.UI_S, 0.1e-9, 300 * PS)
    assert found["clock_pad_s"] == pytest.approx(rise + link.clock_crossing_s(development), abs=1e-15)
    assert found["rck_s"] - found["clock_pad_s"] == pytest.approx(250 * PS, abs=1e-15)
    assert found["cke_s"] - found["rck_s"] == pytest.approx((150 + 8 * 20) * PS, abs=1e-15)
    assert found["instant_s"] - found["cke_s"] == pytest.approx(60 * PS, abs=1e-15)
    # the instant is the one that the model's margin samples at
    delay = quiet_link.sample_delay(0, np.full(link.DQ_COUNT, 20))[5]
    assert found["instant_s"] - rise == pytest.approx(delay, abs=1e-15)


def test_clock_instants_follow_the_deskew_code(development):
    low = lane.clock_instants(development, 10, 1e-9, 0.1e-9, 300 * PS)
    high = lane.clock_instants(development, 20, 1e-9, 0.1e-9, 300 * PS)
    assert high["instant_s"] - low["instant_s"] == pytest.approx(80 * PS, abs=1e-15)
    assert high["rck_s"] == low["rck_s"]


@pytest.mark.parametrize("parity", [0, 1])
def test_sample_delay_of_the_set_is_the_links(development, quiet_link, parity):
    codes = np.arange(link.DQ_COUNT) * 7
    expected = quiet_link.sample_delay(parity, codes)
    found = link.sample_delay_s(development, quiet_link.clock_s, parity, codes)
    assert found == pytest.approx(expected, abs=1e-18)
    # odd: the receiver's duty error and the cko table
    assert link.sample_delay_s(development, 0.0, 1, 0) - link.sample_delay_s(development, 0.0, 0, 0) == \
        pytest.approx(3 * PS + 2 * PS, abs=1e-18)


@pytest.mark.parametrize("code", [128, -1, 2.5, True])
def test_clock_instants_of_a_garbled_code_fail(development, code):
    with pytest.raises(lane.LaneError):
        lane.clock_instants(development, code, 1e-9, 0.1e-9, 300 * PS)
