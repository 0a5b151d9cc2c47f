#!/usr/bin/env python3
# ============================================================================
# lane.py  Transistor lane: words through pads, channel and back
# ============================================================================

import json
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa import channel, cosim, measure, stdcells  # noqa: E402
from stelpa.bench import BenchError, corner_settings, run_ngspice  # noqa: E402
from stelpa.rawfile import read_raw  # noqa: E402

# ----------------------------------------------------------------------------
# Timing of the bench
# ----------------------------------------------------------------------------

UI = 625e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 16 * UI
CLOCK_START = 0.5e-9
CLOCK_EDGE = 80e-12
POR_RELEASE = 3.0e-9
FIFO_RESET_RELEASE = 20.0e-9
STOP_TIME = 250e-9
PRESIM_STOP = 40e-9
PATTERN_START = 20e-9
RUN_TIME = 4e-9
SOURCE_OHM = 50
DRIVER_OHM = 40
TERM_OHM = 60
PAD_FF = 200
WORD_COUNT = 24
TX_FILL_WORDS = 2
TRAN_STEP = 10e-12

KIT_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_1"]


# ----------------------------------------------------------------------------
# Corner and codes
# ----------------------------------------------------------------------------

def lane_codes(corner):
    # --codes FILE runs a trial set of codes in place of the case file
    path = ROOT / "tests/cases/lane_codes.toml"
    if "--codes" in sys.argv:
        path = Path(sys.argv[sys.argv.index("--codes") + 1])
    table = tomllib.loads(path.read_text())
    if corner not in table:
        raise BenchError(f"{path.name} has no codes for corner {corner}")
    codes = table[corner]
    for key, width in (("vref", 7), ("deskew", 7), ("tap", 5), ("slip", 5)):
        value = codes.get(key)
        if not isinstance(value, int) or not 0 <= value < 2 ** width:
            raise BenchError(f"code {key} at {corner} is missing or out of range")
    return codes


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


# ----------------------------------------------------------------------------
# Netlist pieces
# ----------------------------------------------------------------------------

def supplies(settings):
    vdd, vddq = settings["vdd"], settings["vddq"]
    return f"""
* supplies of the slice, measured
vsupply_vdd  vdd   0 {vdd}
vsupply_vddq vddq  0 {vddq}
* logic and bench supplies, not counted
vsupply_vddl vddl  0 {vdd}
vsupply_bench vddqb 0 {vddq}
* bias current, Norton source of 1 Mohm
ibias_bench vddl iin 50u
rbias_bench vddl iin 1meg
"""


def clock_sources(vdd):
    lines = ["* forwarded 800 MHz pairs, clk90 a quarter period late"]
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    for name, delay in (("ck0", 0.0), ("ck90", CLOCK_PERIOD / 4)):
        start = CLOCK_START + delay
        lines.append(f"vsrc_{name} src_{name} 0 pulse(0 {vdd} {start:.4e} {CLOCK_EDGE:.3e} "
                     f"{CLOCK_EDGE:.3e} {high:.4e} {CLOCK_PERIOD:.4e})")
        lines.append(f"vsrc_{name}b src_{name}b 0 pulse({vdd} 0 {start:.4e} {CLOCK_EDGE:.3e} "
                     f"{CLOCK_EDGE:.3e} {high:.4e} {CLOCK_PERIOD:.4e})")
        lines.append(f"rsrc_{name} src_{name} {name} {SOURCE_OHM}")
        lines.append(f"rsrc_{name}b src_{name}b {name}b {SOURCE_OHM}")
    return "\n".join(lines) + "\n"


def pulse_low_after(name, vdd, release):
    return (f"vsrc_{name} src_{name} 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 100e-12:.4e} 0)\n"
            f"rsrc_{name} src_{name} {name}_in {SOURCE_OHM}\n"
            f"xbuf_{name} {name}_in 0 0 vddl vddl {name} sky130_fd_sc_hd__buf_2\n")


def code_ties(prefix, value, width):
    """Static code bits from kit tie cells, one cell a bit."""
    lines = []
    for index, bit in enumerate(bits_of(value, width)):
        net = f"{prefix}{index}"
        if bit:
            lines.append(f"xtie_{net} 0 0 vddl vddl {net} tie_{net}_lo sky130_fd_sc_hd__conb_1")
        else:
            lines.append(f"xtie_{net} 0 0 vddl vddl tie_{net}_hi {net} sky130_fd_sc_hd__conb_1")
    return "\n".join(lines) + "\n"


def pwl_bits(name, bits, start, edge, high, low, node):
    points = [(0.0, low if bits[0] == 0 else high)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            at = start + index * UI
            points.append((at, level))
            points.append((at + edge, target))
            level = target
    text = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    return f"vsrc_{name} {node} 0 pwl({text})\n"


def tx_path(vdd):
    return f"""
* transmit clocking
xtxclk ck0 ck0b ck90 ck90b sel90 por ck800 ck800b ck400 ck200 ckw ckr200 vdd 0 stelpa_txclk
xtie_sel90 0 0 vddl vddl tie_sel90_hi sel90 sky130_fd_sc_hd__conb_1
"""


def forwarded_clock_tx():
    return """
* forwarded clock, the data path with a fixed 1010 pattern
xtie_ckpat 0 0 vddl vddl pat_hi pat_lo sky130_fd_sc_hd__conb_1
xmux_ckp pat_hi pat_lo ck800 ck800b pu_ckp pdn_ckp vdd vddq 0 stelpa_mux2pdrv
xdrv_ckp pu_ckp pdn_ckp txckp vddq 0 stelpa_poddrv
xpad_txckp txckp vddq 0 stelpa_pad
xmux_ckn pat_lo pat_hi ck800 ck800b pu_ckn pdn_ckn vdd vddq 0 stelpa_mux2pdrv
xdrv_ckn pu_ckn pdn_ckn txckn vddq 0 stelpa_poddrv
xpad_txckn txckn vddq 0 stelpa_pad
"""


def edge_pattern(net, vdd, clocked_level):
    """A static level until PATTERN_START, then runs of RUN_TIME, through a kit buffer."""
    level = vdd if clocked_level else 0.0
    points = [(0.0, level), (PATTERN_START, level), (PATTERN_START + 100e-12, 0.0)]
    for index in range(1, int((PRESIM_STOP - PATTERN_START) / RUN_TIME) + 1):
        at = PATTERN_START + index * RUN_TIME
        value = vdd if index % 2 else 0.0
        points += [(at, points[-1][1]), (at + 100e-12, value)]
    text = " ".join(f"{t:.5e} {v:.3f}" for t, v in points)
    return (f"vsrc_{net} src_{net} 0 pwl({text})\n"
            f"rsrc_{net} src_{net} {net}_in {SOURCE_OHM}\n"
            f"xbuf_{net} {net}_in 0 0 vddl vddl {net} sky130_fd_sc_hd__buf_2")


def line_ladder(near, far, sections):
    """50 ohm line of 10 ps a section as an LC ladder. ngspice's lossless T
    element collapsed the time step behind the POD driver."""
    lines, node = [], near
    for index in range(sections):
        nxt = far if index == sections - 1 else f"{near}_line{index}"
        lines.append(f"lline{index} {node} {nxt} 0.5n")
        lines.append(f"cline{index} {nxt} 0 0.2p")
        node = nxt
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Launch phase and pad edge at this corner
# ----------------------------------------------------------------------------

def presimulate(settings, workdir):
    """Clock path alone: the word-clock edges and the pad's launch phase and edge."""
    vdd, vddq = settings["vdd"], settings["vddq"]
    deck = f"""* lane launch-phase pre-simulation
.include {settings['header']}
.include {settings['netlist']}
.include {workdir / 'kitcells.spice'}
{supplies(settings)}
{clock_sources(vdd)}
{pulse_low_after('por', vdd, POR_RELEASE)}
{tx_path(vdd)}
* one data-like driver: a 1010 run for the launch phase, then 4 ns runs for its edges
{edge_pattern('dpat', vdd, 1)}
{edge_pattern('opat', vdd, 0)}
xmux dpat opat ck800 ck800b pu pdn vdd vddq 0 stelpa_mux2pdrv
xdrv pu pdn pad vddq 0 stelpa_poddrv
xpad pad vddq 0 stelpa_pad
{line_ladder('pad', 'far', 20)}
rterm far vddqb {TERM_OHM}
cterm far 0 {PAD_FF}f
* logic loads on the clocks
xload_ckw ckw 0 0 vddl vddl ckw_out sky130_fd_sc_hd__buf_1
xload_ck200 ck200 0 0 vddl vddl ck200_out sky130_fd_sc_hd__buf_1
xload_ckr200 ckr200 0 0 vddl vddl ckr200_out sky130_fd_sc_hd__buf_1
.save v(ckw) v(pad) v(ck0) v(ck200)
.tran {TRAN_STEP:.1e} {PRESIM_STOP:.3e}
.control
set num_threads=1
set filetype=binary
run
write {workdir / 'presim.raw'} v(ckw) v(pad) v(ck0) v(ck200)
.endc
.end
"""
    path = workdir / "presim.sp"
    path.write_text(deck)
    run_ngspice(path, workdir / "presim.log")
    waves = read_raw(workdir / "presim.raw")
    time = waves["time"]

    ckw_edges = measure.crossings(time, waves["v(ckw)"], vdd / 2, rising=True)
    ckw_edges = ckw_edges[ckw_edges > POR_RELEASE]
    if len(ckw_edges) < 2:
        raise BenchError("the word clock did not run in the pre-simulation")

    # launch phase from the 1010 run, edges from the long runs between their settled levels
    pad = waves["v(pad)"]
    nominal_high, nominal_low = vddq, vddq * DRIVER_OHM / (DRIVER_OHM + TERM_OHM)
    mid = (nominal_high + nominal_low) / 2
    clocked = (time > PATTERN_START / 2) & (time < PATTERN_START)
    pad_rises = measure.crossings(time[clocked], pad[clocked], mid, rising=True)
    if len(pad_rises) < 2:
        raise BenchError("the pre-simulation pad did not toggle")
    runs = time > PATTERN_START + RUN_TIME / 2
    settled_high = np.interp(PATTERN_START + np.arange(2, 5, 2) * RUN_TIME - 0.2e-9, time, pad)
    settled_low = np.interp(PATTERN_START + np.arange(1, 6, 2) * RUN_TIME - 0.2e-9, time, pad)
    high, low = float(np.mean(settled_high)), float(np.mean(settled_low))
    rise = measure.edge_time(time[runs], pad[runs], low, high, rising=True)
    fall = measure.edge_time(time[runs], pad[runs], low, high, rising=False)
    return {
        "ckw_edge": float(ckw_edges[0]),
        "ckw_period": float(np.median(np.diff(ckw_edges))),
        "pad_rise_phase": float(pad_rises[-1] % CLOCK_PERIOD),
        "edge_rise": rise,
        "edge_fall": fall,
        "pad_high": high,
        "pad_low": low,
    }


# ----------------------------------------------------------------------------
# The whole lane
# ----------------------------------------------------------------------------

def lane_deck(settings, workdir, codes, timing, victim_words, neighbour_bits, logic_text, channel_names):
    vdd, vddq = settings["vdd"], settings["vddq"]
    high, low = vddq, 0.0
    edge = 0.5 * (timing["edge_rise"] + timing["edge_fall"]) / 0.6
    launch = timing["pad_rise_phase"] - edge / 2
    dq_channel, ck_channel = channel_names

    parts = [f"* Stelpa transistor lane at {settings['corner']}",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {workdir / 'kitcells.spice'}",
             f".include {workdir / 'channel.spice'}",
             logic_text,
             supplies(settings),
             clock_sources(vdd),
             pulse_low_after("por", vdd, POR_RELEASE),
             pulse_low_after("fiforst", vdd, FIFO_RESET_RELEASE),
             tx_path(vdd)]

    # words from the bench, changed half a word after each word-clock edge
    word_lines = ["* 16-bit words through 50 ohm"]
    for bit in range(16):
        points = []
        level = None
        for index, word in enumerate(victim_words):
            value = vdd if (word >> bit) & 1 else 0.0
            at = timing["ckw_edge"] + (index - 1) * timing["ckw_period"] + timing["ckw_period"] / 2
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points.append((at, level))
                points.append((at + 100e-12, value))
            level = value
        text = " ".join(f"{t:.5e} {v:.3f}" for t, v in points)
        word_lines.append(f"vsrc_word{bit} src_word{bit} 0 pwl({text})")
        word_lines.append(f"rsrc_word{bit} src_word{bit} word{bit} {SOURCE_OHM}")
    parts.append("\n".join(word_lines) + "\n")

    parts.append(code_ties("slip", codes["slip"], 5))
    parts.append(cosim.instance_line("xlogic"))

    parts.append("""
* transmit data path
xser d0 d1 d2 d3 d4 d5 d6 d7 ck800 ck800b ck400 ck200 de_tx do_tx vdd 0 stelpa_ser8to2
xmux de_tx do_tx ck800 ck800b pu pdn vdd vddq 0 stelpa_mux2pdrv
xdrv pu pdn txpad vddq 0 stelpa_poddrv
xpad_tx txpad vddq 0 stelpa_pad
""")
    parts.append(forwarded_clock_tx())

    # neighbours: pair mate in phase, the other half a UI late
    parts.append("* bench neighbours, 40 ohm with the driver's edge\n")
    for name, bits, offset in (("mate", neighbour_bits[0], 0.0), ("late", neighbour_bits[1], UI / 2)):
        parts.append(pwl_bits(name, bits, launch + offset, edge, high, low, f"src_{name}"))
        parts.append(f"rsrc_{name} src_{name} near_{name} {DRIVER_OHM}\n"
                     f"cpad_near_{name} near_{name} 0 {PAD_FF}f\n"
                     f"cpad_far_{name} far_{name} 0 {PAD_FF}f\n"
                     f"rterm_far_{name} far_{name} vddqb {TERM_OHM}\n")

    parts.append(f"""
* channel
xchannel_dq near_mate txpad near_late far_mate rxpad far_late 0 {dq_channel}
xchannel_ck txckp txckn rxckp rxckn 0 {ck_channel}

* receive pads, termination and bias
xpad_rx rxpad vddq 0 stelpa_pad
xterm rxpad vddq stelpa_term
xpad_rxckp rxckp vddq 0 stelpa_pad
xpad_rxckn rxckn vddq 0 stelpa_pad
xterm_rxckp rxckp vddq stelpa_term
xterm_rxckn rxckn vddq stelpa_term
xbias iin ickrx itapdac vdd 0 stelpa_bias

* receive clock path
xckrx rxckp rxckn ickrx rck rckb vdd vddq 0 stelpa_ckrx
xdeskew rck rckb dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 cke cko vdd 0 stelpa_deskew

* reference, tap and slicers
xvref vrc0 vrc1 vrc2 vrc3 vrc4 vrc5 vrc6 vref vddq 0 stelpa_vrefdac
xtapdac tap0 tap1 tap2 tap3 tap4 itapdac itap vdd 0 stelpa_tapdac
xslicer rxpad vref cke cko itap de_rx do_rx vdd 0 stelpa_slicer_pair
xdes de_rx do_rx cke cko por q0 q1 q2 q3 q4 q5 q6 q7 qck vdd 0 stelpa_des2to8
""")
    parts.append(code_ties("dsk", codes["deskew"], 7))
    parts.append(code_ties("vrc", codes["vref"], 7))
    parts.append(code_ties("tap", codes["tap"], 5))

    saved = ["v(rxpad)", "v(vref)", "v(cke)", "v(ckw)", "v(txpad)", "v(rxckp)", "v(rxckn)",
             "i(vsupply_vdd)", "i(vsupply_vddq)", "v(iin)"]
    saved += [f"v(wout{bit})" for bit in range(16)]
    # only the saved vectors are kept, because all of them take 13 GB at 240 ns
    parts.append(".save " + " ".join(saved))
    # The d_cosim instance makes ngspice cut TRTOL from 7 to 1, which made
    # the lane about 1.6 times slower; xtrtol restores the SPICE default.
    # The lane starts from a power-up (uic), all nodes at 0 V: at ff the
    # operating point failed in gmin and source stepping. The power-on reset
    # holds the dividers until 3 ns. The reference does not settle by the
    # FIFO reset at 20 ns: it comes within 10 mV of its final value only at
    # 84 ns (tt), 112 ns (ss) and 49 ns (ff), after the first compared bits
    # reach the slicers at about 43 ns (open; see the lane notes).
    # Bypass skips devices whose terminal voltages have not moved, such as
    # the static reference DAC: 15% faster, with the receive pad within
    # 7 mV and the sampling clock within 1.5 ps over 30 ns at tt.
    parts.append(f"""
.option xtrtol=7 bypass=1
.tran {TRAN_STEP:.1e} {STOP_TIME:.4e} uic
.control
set num_threads=1
set filetype=binary
run
write {workdir / 'lane.raw'} {' '.join(saved)}
.endc
.end
""")
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Simulation and figures
# ----------------------------------------------------------------------------

def main():
    settings = corner_settings()
    workdir = settings["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    codes = lane_codes(settings["corner"])

    victim_bits = measure.prbs(7, WORD_COUNT * 16)
    victim_words = measure.bits_to_words(victim_bits)
    neighbour_bits = (measure.prbs(9, WORD_COUNT * 16 + 64), measure.prbs(11, WORD_COUNT * 16 + 64))

    # --analyse reads the waveforms of an earlier run in the same folder
    if "--analyse" not in sys.argv:
        (workdir / "kitcells.spice").write_text(stdcells.subcircuits(KIT_CELLS + cosim.KIT_CELLS))
        channel_names = channel.write_channel(workdir / "channel.spice")
        logic_text = cosim.build(workdir)

        timing = presimulate(settings, workdir)
        if abs(timing["ckw_period"] - WORD_PERIOD) > 20e-12:
            raise BenchError(f"word clock period {timing['ckw_period']:.4e} s, {WORD_PERIOD:.4e} s expected")
        (workdir / "presim.json").write_text(json.dumps(timing, indent=1))

        deck = workdir / "lane.sp"
        deck.write_text(lane_deck(settings, workdir, codes, timing, victim_words, neighbour_bits,
                                  logic_text, channel_names))
        run_ngspice(deck, workdir / "lane.log")

    timing = json.loads((workdir / "presim.json").read_text())
    waves = read_raw(workdir / "lane.raw")
    report(settings, codes, timing, waves, victim_bits, victim_words)


def report(settings, codes, timing, waves, victim_bits, victim_words):
    vdd = settings["vdd"]
    time = waves["time"]

    # returned words, read half a word after each word-clock edge
    ckw_edges = measure.crossings(time, waves["v(ckw)"], vdd / 2, rising=True)
    ckw_edges = ckw_edges[ckw_edges > POR_RELEASE]
    samples = ckw_edges[:-1] + WORD_PERIOD / 2
    received = []
    for at in samples:
        word = 0
        for bit in range(16):
            if np.interp(at, time, waves[f"v(wout{bit})"]) > vdd / 2:
                word |= 1 << bit
        received.append(word)
    # The TX gearbox holds its word register in reset for two word-clock
    # edges after the power-on reset, so the first TX_FILL_WORDS words sent
    # never leave it; the comparison starts after them. The lane's lag is 7
    # words and up to 15 bits from the first compared word, which leaves 16
    # words to compare in 250 ns. The delay is printed from the first word sent.
    result = measure.compare_words(victim_words[TX_FILL_WORDS:], received, max_delay_words=8)
    result["first_sent_bit"] += TX_FILL_WORDS * 16
    result["delay"] -= TX_FILL_WORDS

    # an unlocked run still prints its figures, with the errors of its best lag
    print(f"bits_checked = {result['bits_checked']}")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"word_lock = {int(result['locked'])}")
    print(f"word_rotation_bits = {result['rotation']}")
    print(f"word_delay_words = {result['delay']}")
    print(f"neighbour_edge_ps = {0.5 * (timing['edge_rise'] + timing['edge_fall']) * 1e12:.1f}")

    # Each figure below is measured on its own, so that one that cannot be
    # measured leaves the others printed. A figure that is not printed leaves
    # its row unmeasured, which fails it.
    missing = []

    # the pad eye over the compared bits, arrival searched within 64 UI of the
    # word-clock edge that took the first compared word, short of a PRBS7 period
    vref = float(np.median(waves["v(vref)"][time > FIFO_RESET_RELEASE]))
    t_first = ckw_edges[0] + result["first_sent_bit"] * UI
    try:
        eye = measure.pad_eye(time, waves["v(rxpad)"], victim_bits, UI, result, vref=vref,
                              t_first=t_first, t_last=t_first + 64 * UI)
    except measure.MeasureError as error:
        missing.append(f"pad eye: {error}")
        eye = None
    if eye is not None:
        start, stop = eye["window"]
        print(f"eye_height_mv = {eye['height'] * 1e3:.1f}")
        print(f"eye_width_ui = {eye['width']:.3f}")

        # energy of every supply of the slice over the compared bits
        try:
            energy = measure.energy_pj_per_bit(
                time,
                [-waves["i(vsupply_vdd)"], -waves["i(vsupply_vddq)"], np.full_like(time, 50e-6)],
                [np.full_like(time, vdd), np.full_like(time, settings["vddq"]), waves["v(iin)"]],
                start, stop, result["bits_checked"])
            print(f"energy_pj_per_bit = {energy:.2f}")
        except measure.MeasureError as error:
            missing.append(f"energy: {error}")

        # trained sampling instant against the eye centre
        try:
            cke_edges = measure.crossings(time, waves["v(cke)"], vdd / 2, rising=True)
            offset = measure.sample_offset(cke_edges, eye["centre_times"], UI)
            print(f"sample_offset_ps = {offset * 1e12:.1f}")
        except measure.MeasureError as error:
            missing.append(f"sample offset: {error}")

        summary = {
            "corner": settings["corner"], "window": [start, stop], "vref": vref,
            "centre_time": float(eye["centre_times"][0]), "bits": result["bits_checked"],
            "eye_height_mv": eye["height"] * 1e3, "eye_width_ui": eye["width"],
        }
        (settings["dir"] / "lane_eye.json").write_text(json.dumps(summary, indent=1))
    else:
        missing.append("energy and sample offset: they need the eye's window")

    for text in missing:
        print(f"lane: not measured, {text}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
