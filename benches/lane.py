#!/usr/bin/env python3
# ============================================================================
# lane.py  Transistor lane: words through pads, channel and back
# ============================================================================

import json
import math
import resource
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
# the reference is taken as settled from here
SETTLED_FROM = 20.0e-9
# kit buffer and 100 ps ramp between a reset source and the cell's pin
RESET_PIN_DELAY = 0.13e-9
COMPARED_WORDS = 16
# words the comparison may skip for the FIFO's first write, each added to the run
MAX_SKIPPED_WORDS = 1
STOP_MARGIN = 1.5e-9
PRESIM_STOP = 30e-9
PATTERN_START = 15e-9
RUN_TIME = 3e-9
SOURCE_OHM = 50
DRIVER_OHM = 40
TERM_OHM = 60
PAD_FF = 200
WORD_COUNT = 24
TX_FILL_WORDS = 2
TRAN_STEP = 10e-12
MAX_STEP = 10e-12
LANE_OPTIONS = "xtrtol=7 bypass=1 klu"
# The ideal-source diagnostic folds 256 bits from the second word that its
# source sends, and stops once they have crossed the channel.
IDEAL_FIRST_BIT = (TX_FILL_WORDS + 1) * 16
IDEAL_BITS = 256
IDEAL_STOP_TIME = 210e-9
# Reference string of stelpa_vrefdac in steps: 25 groups of 8 below tap 0,
# one step a code, and 3 groups of 12 above tap 127.
STRING_LOW_GROUPS = 25
STRING_LOW_STEPS = 8
STRING_HIGH_GROUPS = 3
STRING_HIGH_STEPS = 12
STRING_TAP0 = STRING_LOW_GROUPS * STRING_LOW_STEPS
STRING_STEPS = STRING_TAP0 + 127 + STRING_HIGH_GROUPS * STRING_HIGH_STEPS

# Words from the first word sent to its return at word_out, counted on the
# gearboxes: capture and byte launch in the TX gearbox (1), serializer, line
# and deserializer (1), two FIFO entries of 5 ns (1), and the window and
# word_aligned registers (2). The analog delay moves only the rotation, and
# the slip code takes its own number of bits older out of the history, so
# the gearboxes return a word WORD_DELAY words and slip bits late, plus the
# framing of the line (0 to 15 bits).
WORD_DELAY = 5
DELAY_SEARCH = (WORD_DELAY - 1, WORD_DELAY + 1)

# bias cell nodes held through the operating point
BIAS_HELD = ("iin", "xbias.nin")

KIT_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_1"]


# ----------------------------------------------------------------------------
# Corner and codes
# ----------------------------------------------------------------------------

def lane_codes(corner):
    # Run on its own, the lane takes its codes from --codes FILE, or with
    # --stagger-off trains them itself. Sign-off runs it through benches/link.py
    # on the codes that the logic trains on the model.
    if "--codes" not in sys.argv:
        raise BenchError("give the codes with --codes FILE")
    path = Path(sys.argv[sys.argv.index("--codes") + 1])
    table = tomllib.loads(path.read_text())
    if corner not in table:
        raise BenchError(f"{path.name} has no codes for corner {corner}")
    try:
        return check_codes(table[corner])
    except BenchError as error:
        raise BenchError(f"{path.name} at {corner}: {error}") from error


def stagger_off_codes(workdir):
    """DQ 5's codes that the logic trains on the model with staggering off, on
    the parameter set of --params, kept in the run folder for --analyse."""
    path = Path(workdir) / "codes_off.json"
    if "--analyse" in sys.argv:
        if not path.is_file():
            raise BenchError(f"{path.name} is missing, so the run has no codes")
        return check_codes(json.loads(path.read_text()))
    if "--params" not in sys.argv:
        raise BenchError("give the block parameters with --params FILE")
    sys.path.insert(0, str(ROOT / "benches"))
    import link
    codes, _, _ = link.trained_codes(sys.argv[sys.argv.index("--params") + 1], Path(workdir) / "train_off", "off")
    codes = check_codes(link.lane_codes(codes))
    path.write_text(json.dumps(codes, indent=1) + "\n")
    return codes


def lane_params():
    # The resets follow the framing of a parameter set, given with --params
    # FILE, and the sampling instant its slicer's sampling delay.
    if "--params" not in sys.argv:
        raise BenchError("give the block parameters with --params FILE")
    from stelpa.model import params as parameters
    return parameters.load(sys.argv[sys.argv.index("--params") + 1])


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


def check_codes(codes):
    for key, width in (("vref", 7), ("deskew", 7), ("tap", 5), ("slip", 5)):
        value = codes.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 2 ** width:
            raise BenchError(f"code {key} is missing or out of range")
    return codes


def string_levels(code, vddq):
    """DC level of every node of the reference string, its group buses and vref."""
    step = vddq / STRING_STEPS
    levels = {f"xvref.low{index}": index * STRING_LOW_STEPS * step
              for index in range(1, STRING_LOW_GROUPS)}
    levels.update({f"xvref.tap{index}": (STRING_TAP0 + index) * step for index in range(128)})
    levels.update({f"xvref.high{index}": (STRING_TAP0 + 127 + index * STRING_HIGH_STEPS) * step
                   for index in range(1, STRING_HIGH_GROUPS)})
    # every group bus carries the tap of the fine code in its group
    levels.update({f"xvref.grp{group}": (STRING_TAP0 + 8 * group + code % 8) * step for group in range(16)})
    levels["vref"] = (STRING_TAP0 + code) * step

    # code bits and decoders at their logic levels
    for index, bit in enumerate(bits_of(code, 7)):
        levels[f"vrc{index}"] = vddq * bit
        levels[f"xvref.c{index}b"] = vddq * (1 - bit)
    for name, count, selected in (("fsel", 8, code % 8), ("csel", 16, code // 8)):
        for index in range(count):
            levels[f"xvref.{name}{index}"] = vddq * (index == selected)
            levels[f"xvref.{name}b{index}"] = vddq * (index != selected)
    return levels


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


def clock_sources(vdd, stop=None):
    """Forwarded clock pairs as pulse sources, or up to stop as breakpoint-free
    sources of the same waveform."""
    lines = ["* forwarded 800 MHz pairs, clk90 a quarter period late"]
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    for name, delay in (("ck0", 0.0), ("ck90", CLOCK_PERIOD / 4)):
        start = CLOCK_START + delay
        if stop is None:
            lines.append(f"vsrc_{name} src_{name} 0 pulse(0 {vdd} {start:.4e} {CLOCK_EDGE:.3e} "
                         f"{CLOCK_EDGE:.3e} {high:.4e} {CLOCK_PERIOD:.4e})")
            lines.append(f"vsrc_{name}b src_{name}b 0 pulse({vdd} 0 {start:.4e} {CLOCK_EDGE:.3e} "
                         f"{CLOCK_EDGE:.3e} {high:.4e} {CLOCK_PERIOD:.4e})")
        else:
            points = [(0.0, 0.0)]
            for period in range(int((stop - start) / CLOCK_PERIOD) + 1):
                at = start + period * CLOCK_PERIOD
                points += [(at, 0.0), (at + CLOCK_EDGE, vdd), (at + CLOCK_EDGE + high, vdd),
                           (at + 2 * CLOCK_EDGE + high, 0.0)]
            lines.append(pwl_source(f"bsrc_{name}", f"src_{name}", points))
            lines.append(pwl_source(f"bsrc_{name}b", f"src_{name}b", [(t, vdd - v) for t, v in points]))
        lines.append(f"rsrc_{name} src_{name} {name} {SOURCE_OHM}")
        lines.append(f"rsrc_{name}b src_{name}b {name}b {SOURCE_OHM}")
    return "\n".join(lines) + "\n"


def bias_levels(settings, workdir):
    """DC levels of the bias cell's input and its cascode node, from the cell alone."""
    deck = f"""* bias cell operating point
.include {settings['header']}
.include {settings['netlist']}
{supplies(settings)}
xbias iin ickrx itxdq itxckp itxckn vdd 0 stelpa_bias
vout_ickrx   vdd ickrx   0
vout_itxdq   vdd itxdq   0
vout_itxckp  vdd itxckp  0
vout_itxckn  vdd itxckn  0
.control
set filetype=binary
op
write {workdir / 'bias.raw'} {' '.join(f'v({node})' for node in BIAS_HELD)}
.endc
.end
"""
    path = workdir / "bias.sp"
    path.write_text(deck)
    run_ngspice(path, workdir / "bias.log")
    waves = read_raw(workdir / "bias.raw")
    levels = {node: float(waves[f"v({node})"][0]) for node in BIAS_HELD}
    if not 0.3 < levels["iin"] < settings["vdd"] - 0.3:
        raise BenchError(f"bias cell input at {levels['iin']:.3f} V in its operating point")
    return levels


def pwl_source(name, node, points):
    """Piecewise-linear bench source as a B source of time.

    ngspice sets a breakpoint at every corner of a PWL or PULSE source and
    restarts the step at a tenth of its size there. A B source leaves the
    corners to the truncation error control, which saved the lane about 30
    of its 132 time points a nanosecond.
    """
    pairs = [f"{t:.5e},{v:.4f}" for t, v in points]
    lines = [f"{name} {node} 0 v=pwl(time,"]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + ",".join(pairs[start:start + 6]) + ("," if start + 6 < len(pairs) else ")"))
    return "\n".join(lines)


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
    return pwl_source(f"bsrc_{name}", node, points) + "\n"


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
xmux_ckp pat_hi pat_lo ck800 ck800b pu_ckp pdn_ckp itxckp vdd vddq 0 stelpa_mux2pdrv
xdrv_ckp pu_ckp pdn_ckp txckp vddq 0 stelpa_poddrv
xpad_txckp txckp vddq 0 stelpa_pad
xmux_ckn pat_lo pat_hi ck800 ck800b pu_ckn pdn_ckn itxckn vdd vddq 0 stelpa_mux2pdrv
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
* one data-like driver: a 1010 run for the launch phase, then 3 ns runs for its edges
{edge_pattern('dpat', vdd, 1)}
{edge_pattern('opat', vdd, 0)}
* bias cell of the slice, its receive and clock outputs into diode loads on bench supplies
xbias iin ickrx itxdq itxckp itxckn vdd 0 stelpa_bias
xload_ickrx ickrx ickrx vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_itxckp itxckp itxckp vddqb vddqb sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_itxckn itxckn itxckn vddqb vddqb sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmux dpat opat ck800 ck800b pu pdn itxdq vdd vddq 0 stelpa_mux2pdrv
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
.option klu
.tran {TRAN_STEP:.1e} {PRESIM_STOP:.3e}
.control
set num_threads=1
set filetype=binary
run
rusage all
write {workdir / 'presim.raw'} v(ckw) v(pad) v(ck0) v(ck200)
.endc
.end
"""
    path = workdir / "presim.sp"
    path.write_text(deck)
    timed_ngspice(path, workdir / "presim.log")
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
    # a rise must hold for half a UI, so that a blip across the middle on a
    # falling edge's plateau is not taken for one
    pad_rises = measure.settled_crossings(time[clocked], pad[clocked], mid, UI / 2, rising=True)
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

def neighbour_timing(timing, stagger_off=False):
    """0-100% ramp of the bench sources and the start of bit 0 of each neighbour,
    the late one half a UI behind the pair under pair-wise staggering."""
    edge = 0.5 * (timing["edge_rise"] + timing["edge_fall"]) / 0.6
    launch = timing["pad_rise_phase"] - edge / 2
    return edge, (launch, launch if stagger_off else launch + UI / 2)


def ideal_victim_start(timing):
    """Start of the first word sent on the launch grid, for the ideal source."""
    _, (launch, _) = neighbour_timing(timing)
    first = timing["ckw_edge"] + TX_FILL_WORDS * timing["ckw_period"]
    return launch + math.ceil((first - launch) / UI) * UI


def lane_deck(settings, workdir, codes, timing, victim_words, neighbour_bits, logic_text,
              channel_names, resets, bias, ideal_victim=False, stop=None, stagger_off=False):
    vdd, vddq = settings["vdd"], settings["vddq"]
    high, low = vddq, 0.0
    edge, starts = neighbour_timing(timing, stagger_off)
    if stop is None and ideal_victim:
        stop = IDEAL_STOP_TIME
    elif stop is None:
        stop = stop_time(codes["slip"], timing["ckw_edge"], resets["first_written_bit"])
    dq_channel, ck_channel = channel_names

    parts = [f"* Stelpa transistor lane at {settings['corner']}",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {workdir / 'kitcells.spice'}",
             f".include {workdir / 'channel.spice'}",
             logic_text,
             supplies(settings),
             clock_sources(vdd, stop),
             pulse_low_after("por", vdd, POR_RELEASE),
             "* deserializer reset, released on a cke rise of the settled clock\n"
             + pulse_low_after("desrst", vdd, resets["deserializer"] - RESET_PIN_DELAY),
             f"vsrc_fiforst src_fiforst 0 pwl(0 {vdd} {resets['fifo']:.4e} {vdd} "
             f"{resets['fifo'] + 100e-12:.4e} 0)\n"
             f"rsrc_fiforst src_fiforst fiforst {SOURCE_OHM}\n",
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

    # the slip code faces only the logic, so it comes from bench sources
    slip_lines = ["* slip code"]
    for index, bit in enumerate(bits_of(codes["slip"], 5)):
        slip_lines.append(f"vsrc_slip{index} src_slip{index} 0 {vdd if bit else 0.0}")
        slip_lines.append(f"rsrc_slip{index} src_slip{index} slip{index} {SOURCE_OHM}")
    parts.append("\n".join(slip_lines) + "\n")
    parts.append(cosim.instance_line("xlogic"))

    parts.append("""
* transmit data path
xser d0 d1 d2 d3 d4 d5 d6 d7 ck800 ck800b ck400 ck200 de_tx do_tx vdd 0 stelpa_ser8to2
xpad_tx txpad vddq 0 stelpa_pad
""")
    if ideal_victim:
        bits = measure.words_to_bits(victim_words)[TX_FILL_WORDS * 16:]
        parts.append("* diagnostic: the victim from a 40 ohm source with the neighbours' edge\n")
        parts.append(pwl_bits("victim", bits, ideal_victim_start(timing), edge, high, low, "src_victim"))
        parts.append(f"rsrc_victim src_victim txpad {DRIVER_OHM}\n")
        parts.append("* the victim predriver's bias output into a diode load as in the mux\n"
                     "xload_itxdq itxdq itxdq vddqb vddqb sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 "
                     "pd=40.58 ps=40.58\n")
    else:
        parts.append("xmux de_tx do_tx ck800 ck800b pu pdn itxdq vdd vddq 0 stelpa_mux2pdrv\n"
                     "xdrv pu pdn txpad vddq 0 stelpa_poddrv\n")
    parts.append(forwarded_clock_tx())

    # Neighbours: pair mate in phase, the other half a UI late, or in phase
    # too with staggering off. Their far ends carry the victim's pad and
    # termination, on the bench supply so that the slice's energy leaves
    # them out.
    parts.append("* bench neighbours, 40 ohm with the driver's edge\n")
    for name, bits, start in zip(("mate", "late"), neighbour_bits, starts):
        parts.append(pwl_bits(name, bits, start, edge, high, low, f"src_{name}"))
        parts.append(f"rsrc_{name} src_{name} near_{name} {DRIVER_OHM}\n"
                     f"cpad_near_{name} near_{name} 0 {PAD_FF}f\n"
                     f"xpad_far_{name} far_{name} vddqb 0 stelpa_pad\n"
                     f"xterm_far_{name} far_{name} vddqb stelpa_term\n")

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
xbias iin ickrx itxdq itxckp itxckn vdd 0 stelpa_bias

* receive clock path
xckrx rxckp rxckn ickrx rck rckb vdd vddq 0 stelpa_ckrx
xdeskew rck rckb dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 cke cko vdd 0 stelpa_deskew

* reference, tap and slicers
xvref vrc0 vrc1 vrc2 vrc3 vrc4 vrc5 vrc6 vref vddq 0 stelpa_vrefdac
xtapdac tap0 tap1 tap2 tap3 tap4 taph tapl vdd vddq 0 stelpa_tapdac
xslicer rxpad vref cke cko taph tapl de_rx do_rx vdd vddq 0 stelpa_slicer_pair
xdes de_rx do_rx cke cko desrst q0 q1 q2 q3 q4 q5 q6 q7 qck vdd 0 stelpa_des2to8
""")
    parts.append(code_ties("dsk", codes["deskew"], 7))
    parts.append(code_ties("vrc", codes["vref"], 7))
    parts.append(code_ties("tap", codes["tap"], 5))

    # The reference DAC is held at its DC levels through the operating point
    # and let go at t=0. As nodesets, which lapse once gmin stepping starts,
    # they left every string tap at 0.93 V at ff, where code 53 gives 1.317 V.
    levels = string_levels(codes["vref"], vddq)
    held = [f"v({node})={level:.5f}" for node, level in levels.items()]
    parts.append("\n".join(".ic " + " ".join(held[start:start + 6])
                            for start in range(0, len(held), 6)) + "\n")

    # The bias cell's input is held too. At ff the operating point left it at
    # 0 V, and it took some 30 ns to charge, so cke only ran regularly after
    # the deserializer's release.
    parts.append(".ic " + " ".join(f"v({node})={level:.5f}" for node, level in bias.items()) + "\n")

    parts.append(".save " + " ".join(SAVED))
    # The d_cosim instance makes ngspice cut TRTOL from 7 to 1, which made
    # the lane about 1.6 times slower; xtrtol restores the SPICE default.
    # The lane starts from its operating point with the power-on and FIFO
    # resets asserted. A power-up under uic left the body nodes inside the
    # kit's PMOS models at 0 V, and as they charged they lifted vref by about
    # 290 mV, which then settled over some 80 ns. The ff operating point
    # needs true gmin stepping (about 80 s of analysis).
    # Bypass skips devices whose terminal voltages have not moved, such as
    # the static reference DAC: 15% faster, with the receive pad within
    # 7 mV and the sampling clock within 1.5 ps over 30 ns at tt. KLU cut
    # factoring and solving by 7 to 14 times over the first 25 ns at tt.
    # The maximum step stays at 10 ps. Over 60 ns at tt a 30 ps step moved
    # the sampling clock by 17 ps, and 63 ps with reltol=3e-3, because the
    # error adds up along the deskew line and the transmit dividers.
    parts.append(f"""
.option {LANE_OPTIONS}
.tran {TRAN_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}
.control
set num_threads=1
set filetype=binary
run
rusage all
write {workdir / 'lane.raw'} {' '.join(SAVED)}
.endc
.end
""")
    return "\n".join(parts)


# only the saved vectors are kept, because all of them take 13 GB at 240 ns
SAVED = (["v(rxpad)", "v(vref)", "v(cke)", "v(cko)", "v(ckw)", "v(txpad)", "v(rxckp)", "v(rxckn)", "v(rck)",
          "i(vsupply_vdd)", "i(vsupply_vddq)", "v(iin)"] + [f"v(wout{bit})" for bit in range(16)])


# ----------------------------------------------------------------------------
# Ideal source at the pads alone
# ----------------------------------------------------------------------------

def pad_deck(settings, workdir, timing, victim_words, neighbour_bits, channel_names):
    """The lane's three lines with bench sources on all of them and no blocks
    beyond the pads and terminations, for a pad eye of the channel alone."""
    vddq = settings["vddq"]
    edge, starts = neighbour_timing(timing)
    bits = measure.words_to_bits(victim_words)[TX_FILL_WORDS * 16:]
    parts = [f"* Stelpa lane pads with ideal sources at {settings['corner']}",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {workdir / 'channel.spice'}",
             f"vsupply_vddq vddq 0 {vddq}",
             pwl_bits("victim", bits, ideal_victim_start(timing), edge, vddq, 0.0, "src_victim"),
             f"rsrc_victim src_victim txpad {DRIVER_OHM}",
             "xpad_tx txpad vddq 0 stelpa_pad"]
    for name, pattern, start in zip(("mate", "late"), neighbour_bits, starts):
        parts.append(pwl_bits(name, pattern, start, edge, vddq, 0.0, f"src_{name}"))
        parts.append(f"rsrc_{name} src_{name} near_{name} {DRIVER_OHM}\n"
                     f"cpad_near_{name} near_{name} 0 {PAD_FF}f\n"
                     f"xpad_far_{name} far_{name} vddq 0 stelpa_pad\n"
                     f"xterm_far_{name} far_{name} vddq stelpa_term")
    parts.append(f"""xchannel_dq near_mate txpad near_late far_mate rxpad far_late 0 {channel_names[0]}
xpad_rx rxpad vddq 0 stelpa_pad
xterm rxpad vddq stelpa_term
.option klu
.tran {TRAN_STEP:.1e} {IDEAL_STOP_TIME:.4e} 0 {MAX_STEP:.1e} uic
.control
set num_threads=1
set filetype=binary
run
rusage all
write {workdir / 'pads.raw'} v(rxpad) v(txpad)
.endc
.end
""")
    return "\n".join(parts)


def run_pads(settings, workdir):
    """Pad eye of the channel with ideal 40 ohm sources on all three lines."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    settings = dict(settings, dir=workdir)
    victim_bits, victim_words, neighbour_bits = patterns()
    (workdir / "kitcells.spice").write_text(stdcells.subcircuits(KIT_CELLS))
    channel_names = channel.write_channel(workdir / "channel.spice")
    timing = presimulate(settings, workdir)
    deck = workdir / "pads.sp"
    deck.write_text(pad_deck(settings, workdir, timing, victim_words, neighbour_bits, channel_names))
    timed_ngspice(deck, workdir / "pads.log")
    waves = read_raw(workdir / "pads.raw")
    time = waves["time"]
    t_first = ideal_victim_start(timing) + (IDEAL_FIRST_BIT - TX_FILL_WORDS * 16) * UI
    compared = {"first_sent_bit": IDEAL_FIRST_BIT, "bits_checked": IDEAL_BITS}
    eye = measure.pad_eye(time, waves["v(rxpad)"], victim_bits, UI, compared,
                          t_first=t_first, t_last=t_first + 64 * UI)
    return {"eye_height_mv": eye["height"] * 1e3, "eye_width_ui": eye["width"],
            "eye_middle_v": eye["vref"], "neighbour_edge_ps": 0.5 * (timing["edge_rise"] + timing["edge_fall"]) * 1e12,
            "cpu_s": cpu_seconds(workdir / "presim.log") + cpu_seconds(workdir / "pads.log"),
            "missing": []}


# ----------------------------------------------------------------------------
# CPU time of the runs
# ----------------------------------------------------------------------------

def timed_ngspice(deck, log):
    """Run a deck and keep its CPU time, user and system, beside its log.
    ngspice's own rusage gives only the wall time of the run, which grows
    with the load of the machine."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(deck, log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    Path(log).with_suffix(".cpu").write_text(f"{seconds:.2f}\n")


def cpu_seconds(log):
    """CPU time of one ngspice run, as timed_ngspice kept it."""
    path = Path(log).with_suffix(".cpu")
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    try:
        seconds = float(path.read_text())
    except ValueError as error:
        raise BenchError(f"{path.name} holds no CPU time") from error
    if not seconds > 0:
        raise BenchError(f"{path.name} holds no CPU time")
    return seconds


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare_received(victim_words, received, slip, first_written=0):
    """Lock the returned words onto those sent, lag searched around WORD_DELAY
    words and slip bits.

    The TX gearbox drops the first TX_FILL_WORDS words, so the comparison
    starts after them, and the delay and first bit are counted from the first
    word sent. It starts later still at the first whole word from
    first_written, the first sent bit that the lane's FIFO holds, because
    the bits before it come back as the 0 of registers never written. The
    search spans 48 bits, well short of a PRBS7 period. delay_error is the
    delay in whole words with the slip's bits taken out, less WORD_DELAY,
    and rotation_error the rotation left by the slip, as rotation_error()
    gives it. The lag search alone finds a rotated stream as readily as the
    right one.
    """
    if not isinstance(slip, int) or isinstance(slip, bool) or not 0 <= slip < 32:
        raise BenchError(f"slip code {slip!r} is not 0 to 31")
    skipped = skipped_words(first_written)
    start = TX_FILL_WORDS + skipped
    first = (DELAY_SEARCH[0] + TX_FILL_WORDS) * 16 + slip
    last = (DELAY_SEARCH[1] + TX_FILL_WORDS) * 16 + 15 + slip
    # dropping as many words from both streams keeps every lag
    result = measure.compare_words(victim_words[start:], received[skipped:], (first, last))
    result["first_sent_bit"] += start * 16
    result["delay"] -= TX_FILL_WORDS
    result["delay_error"] = (result["delay"] * 16 + result["rotation"] - slip) // 16 - WORD_DELAY
    result["rotation_error"] = rotation_error(result["rotation"])
    return result


def rotation_error(rotation):
    """Rotation of the returned words left by the trained slip, from -8 (early)
    to +7 bits (late). The trained slip returns each word whole, so any other
    value means the slip does not fit the lane's framing."""
    if not isinstance(rotation, int) or isinstance(rotation, bool) or not 0 <= rotation < 16:
        raise BenchError(f"rotation {rotation!r} is not 0 to 15 bits")
    return (rotation + 8) % 16 - 8


def skipped_words(first_written):
    """Sent words after the fill that start before the first written bit."""
    if not isinstance(first_written, int) or isinstance(first_written, bool) or first_written < 0:
        raise BenchError(f"first written bit {first_written!r} is not a count of bits")
    skipped = max(0, -(-first_written // 16) - TX_FILL_WORDS)
    if skipped > MAX_SKIPPED_WORDS:
        raise BenchError(f"the FIFO's first written bit {first_written} leaves {skipped} words "
                         f"unwritten, at most {MAX_SKIPPED_WORDS} fits the run")
    return skipped


def stop_time(slip, ckw_edge, first_written=0):
    """End of the run: COMPARED_WORDS whole words past the latest first word
    that a lock within the gearbox delay can have, and the word-clock edge
    that reads the last of them."""
    last_lag = (TX_FILL_WORDS + WORD_DELAY) * 16 + 15 + slip
    first_word = -(-last_lag // 16) + skipped_words(first_written)
    return ckw_edge + (first_word + COMPARED_WORDS) * WORD_PERIOD + STOP_MARGIN


def received_words(time, waves, vdd):
    """Returned words, read half a word after each word-clock edge."""
    ckw_edges = measure.crossings(time, waves["v(ckw)"], vdd / 2, rising=True)
    ckw_edges = ckw_edges[ckw_edges > POR_RELEASE]
    if ckw_edges.size < 2:
        raise BenchError("the word clock did not run in the lane")
    words = []
    for at in ckw_edges[:-1] + WORD_PERIOD / 2:
        word = 0
        for bit in range(16):
            if np.interp(at, time, waves[f"v(wout{bit})"]) > vdd / 2:
                word |= 1 << bit
        words.append(word)
    return ckw_edges, words


def reference_error_mv(time, vref, start, stop):
    """Largest departure of a word's mean reference from the mean of the last
    quarter of the window, over the words of the window."""
    edges = np.arange(start, stop + WORD_PERIOD / 2, WORD_PERIOD)
    if edges.size < 3 or edges[-1] > time[-1]:
        raise measure.MeasureError("the reference window is shorter than two words")
    means = []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (time >= left) & (time < right)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError("too few time points in a word of the reference")
        means.append(np.trapezoid(vref[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    means = np.array(means)
    final = means[-max(1, means.size // 4):].mean()
    return float(np.max(np.abs(means - final)) * 1e3)


# ----------------------------------------------------------------------------
# Simulation and figures
# ----------------------------------------------------------------------------

def run_lane(settings, workdir, codes, framing, ideal_victim=False, stop=None, stagger_off=False,
             sample_delay=None):
    """Run the transistor lane at one corner and return its figures.

    settings is what stelpa.bench.corner_settings() returns, workdir the
    folder for the decks, logs and waveforms, and codes a dict with int keys
    vref, deskew, tap and slip. framing is the stelpa.train.Framing of
    the corner's parameter set, which places the deserializer and FIFO
    resets. ideal_victim puts a 40 ohm source with the
    neighbours' edge in place of the victim's mux and driver, for a
    diagnostic outside sign-off. stop cuts the run short for a test of the
    deck over a window, never in sign-off. stagger_off launches the late
    neighbour in phase with the victim and its mate, also a diagnostic.
    sample_delay is the even slicer's sampling instant after its cke rise (s)
    from the corner's block runs, without which sample_offset_ps is missing.

    Figures (a figure that could not be measured is left out and named in
    "missing"):
      bits_checked, bit_errors, word_lock (1 or 0), word_rotation_bits,
      word_rotation_error_bits (the rotation left by the slip, -8 to +7),
      word_delay_words, word_delay_error_words (the delay less the slip's
      bits, against WORD_DELAY), neighbour_edge_ps, reference_error_mv,
      eye_height_mv, eye_width_ui, energy_pj_per_bit, clock_offset_ps (cke
      rise from the pad eye's centre), sample_delay_ps, sample_offset_ps
      (cke rise plus sample_delay from the centre), cpu_s (CPU seconds of
      ngspice, pre-simulation and lane)
    Arrays and values for a model run on the same bits:
      victim_bits         every victim bit sent, bit 0 of word 0 first (uint8)
      compared_first_bit  index in victim_bits of the first compared bit
      compared_bits       number of compared bits
      neighbour_bits      (mate, late) bit arrays (uint8)
      neighbour_start_s   (mate, late) start of the edge of bit 0 at the source
      neighbour_edge_s    0-100% ramp of the neighbours' 40 ohm sources
      pad_time_s          receive-pad time axis over the compared bits
      pad_voltage_v       receive-pad voltage on that axis
      bit_arrival_s       instant of the widest opening of the first compared bit
                          at the receive pad (the fold's best sampling phase)
      victim_start_s      start of bit 0 of victim_bits at the transmit pad, half
                          a UI before the best phase of the same fold there
      sample_times_s      rising edges of cke and cko over the compared bits
      cke_times_s, rck_times_s, clock_pad_times_s   rising cke, rck and
                          forwarded-pair crossing at the receive pads there
      eye_centre_s        eye centre of the first compared bit at the receive pad
      vref_v              median reference over the compared bits
      missing             texts naming the figures that were not measured
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    settings = dict(settings, dir=workdir)
    check_codes(codes)
    victim_bits, victim_words, neighbour_bits = patterns()

    (workdir / "kitcells.spice").write_text(stdcells.subcircuits(KIT_CELLS + cosim.KIT_CELLS))
    channel_names = channel.write_channel(workdir / "channel.spice")
    logic_text = cosim.build(workdir)

    timing = presimulate(settings, workdir)
    if abs(timing["ckw_period"] - WORD_PERIOD) > 20e-12:
        raise BenchError(f"word clock period {timing['ckw_period']:.4e} s, {WORD_PERIOD:.4e} s expected")
    (workdir / "presim.json").write_text(json.dumps(timing, indent=1))
    resets = reset_releases(framing, codes["deskew"], timing["ckw_edge"])
    (workdir / "resets.json").write_text(json.dumps(resets, indent=1))

    deck = workdir / "lane.sp"
    bias = bias_levels(settings, workdir)
    deck.write_text(lane_deck(settings, workdir, codes, timing, victim_words, neighbour_bits,
                              logic_text, channel_names, resets, bias, ideal_victim, stop, stagger_off))
    timed_ngspice(deck, workdir / "lane.log")
    return analyse(settings, workdir, codes, ideal_victim, stagger_off, sample_delay)


def reset_releases(framing, deskew, ckw_edge):
    """Deserializer and FIFO reset releases at their pins and the FIFO's first
    written bit, from the model's framing."""
    logic_reset = POR_RELEASE + RESET_PIN_DELAY - ckw_edge
    try:
        fifo = framing.fifo_release(deskew, logic_reset)
        first_written = framing.first_written_bit(deskew)
    except RuntimeError as error:
        raise BenchError(f"framing: {error}") from error
    return {"deserializer": ckw_edge + framing.release(deskew), "fifo": ckw_edge + fifo,
            "release_edge": framing.release_edge, "q0_class": framing.q0_class,
            "first_written_bit": int(first_written)}


def patterns():
    victim_bits = measure.prbs(7, WORD_COUNT * 16)
    neighbour_bits = (measure.prbs(9, WORD_COUNT * 16 + 64), measure.prbs(11, WORD_COUNT * 16 + 64))
    return victim_bits, measure.bits_to_words(victim_bits), neighbour_bits


def analyse(settings, workdir, codes, ideal_victim=False, stagger_off=False, sample_delay=None):
    """Figures of a finished run in workdir, as run_lane returns them."""
    workdir = Path(workdir)
    settings = dict(settings, dir=workdir)
    victim_bits, victim_words, neighbour_bits = patterns()
    timing = json.loads((workdir / "presim.json").read_text())
    resets = json.loads((workdir / "resets.json").read_text())
    if "first_written_bit" not in resets:
        raise BenchError("resets.json gives no first written bit")
    cpu = cpu_seconds(workdir / "presim.log") + cpu_seconds(workdir / "lane.log")

    waves = read_raw(workdir / "lane.raw")
    figures = report(settings, timing, waves, victim_bits, victim_words, codes["slip"],
                     resets["first_written_bit"], ideal_victim, sample_delay)
    figures["cpu_s"] = cpu
    figures["neighbour_bits"] = neighbour_bits
    edge, starts = neighbour_timing(timing, stagger_off)
    figures["neighbour_start_s"] = starts
    figures["neighbour_edge_s"] = edge
    figures["victim_bits"] = victim_bits
    return figures


def report(settings, timing, waves, victim_bits, victim_words, slip, first_written, ideal_victim=False,
           sample_delay=None):
    vdd = settings["vdd"]
    time = waves["time"]
    figures = {"missing": []}
    missing = figures["missing"]

    ckw_edges, received = received_words(time, waves, vdd)
    result = compare_received(victim_words, received, slip, first_written)
    # an unlocked run still gives its figures, with the errors of its best lag
    figures.update({
        "bits_checked": result["bits_checked"],
        "bit_errors": result["bit_errors"],
        "word_lock": int(result["locked"]),
        "word_rotation_bits": result["rotation"],
        "word_rotation_error_bits": result["rotation_error"],
        "word_delay_words": result["delay"],
        "word_delay_error_words": result["delay_error"],
        "neighbour_edge_ps": 0.5 * (timing["edge_rise"] + timing["edge_fall"]) * 1e12,
    })

    # The pad eye folds the compared bits, their arrival searched over the
    # 64 UI after they leave, short of a PRBS7 period. The ideal source sends
    # the same bits from a launch time of the bench's own.
    first_bit, count = result["first_sent_bit"], result["bits_checked"]
    if ideal_victim:
        # a fixed window, since the shorter run returns too few words
        first_bit, count = IDEAL_FIRST_BIT, IDEAL_BITS
        t_first = ideal_victim_start(timing) + (first_bit - TX_FILL_WORDS * 16) * UI
    else:
        t_first = ckw_edges[0] + first_bit * UI
    compared = {"first_sent_bit": first_bit, "bits_checked": count}
    figures["compared_first_bit"] = first_bit
    figures["compared_bits"] = count
    vref = float(np.median(waves["v(vref)"][time > SETTLED_FROM]))
    try:
        eye = measure.pad_eye(time, waves["v(rxpad)"], victim_bits, UI, compared, vref=vref,
                              t_first=t_first, t_last=t_first + 64 * UI)
    except measure.MeasureError as error:
        missing.append(f"pad eye: {error}")
        return figures

    start, stop = eye["window"]
    inside = (time >= start) & (time <= stop)
    figures.update({
        "eye_height_mv": eye["height"] * 1e3,
        "eye_width_ui": eye["width"],
        "pad_time_s": time[inside],
        "pad_voltage_v": waves["v(rxpad)"][inside],
        "bit_arrival_s": start,
        "vref_v": float(np.median(waves["v(vref)"][inside])),
    })

    # the same bits at the transmit pad, for the model's launch time
    try:
        tx_eye = measure.pad_eye(time, waves["v(txpad)"], victim_bits, UI, compared,
                                 t_first=t_first - 8 * UI, t_last=start)
        figures["victim_start_s"] = tx_eye["window"][0] - UI / 2 - first_bit * UI
    except measure.MeasureError as error:
        missing.append(f"transmit-pad fold: {error}")

    try:
        figures["reference_error_mv"] = reference_error_mv(time, waves["v(vref)"], start, stop)
    except measure.MeasureError as error:
        missing.append(f"reference: {error}")

    # energy of every supply of the slice over the compared bits
    try:
        figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(
            time,
            [-waves["i(vsupply_vdd)"], -waves["i(vsupply_vddq)"], np.full_like(time, 50e-6)],
            [np.full_like(time, vdd), np.full_like(time, settings["vddq"]), waves["v(iin)"]],
            start, stop, count)
    except measure.MeasureError as error:
        missing.append(f"energy: {error}")

    # Trained sampling instant against the eye centre. The instant is the
    # cke rise plus the even slicer's own sampling delay, the value that the
    # block runs measured, so that it means the same as the model's.
    try:
        cke_edges = measure.crossings(time, waves["v(cke)"], vdd / 2, rising=True)
        cko_edges = measure.crossings(time, waves["v(cko)"], vdd / 2, rising=True)
        figures["clock_offset_ps"] = measure.sample_offset(cke_edges, eye["centre_times"], UI) * 1e12
        both = np.sort(np.concatenate([cke_edges, cko_edges]))
        figures["sample_times_s"] = both[(both >= start) & (both <= stop)]
        figures["cke_times_s"] = cke_edges[(cke_edges >= start) & (cke_edges <= stop)]
        figures["eye_centre_s"] = float(eye["centre_times"][0])
        if sample_delay is None or not math.isfinite(sample_delay):
            raise measure.MeasureError("no sampling delay of the slicer was given")
        figures["sample_delay_ps"] = sample_delay * 1e12
        figures["sample_offset_ps"] = measure.sample_offset(cke_edges + sample_delay, eye["centre_times"],
                                                            UI) * 1e12
    except measure.MeasureError as error:
        missing.append(f"sample offset: {error}")

    # the clock path's own instants, for a model that places them
    try:
        clock = waves["v(rxckp)"] - waves["v(rxckn)"]
        pad_edges = measure.crossings(time, clock, 0.0, rising=True)
        figures["clock_pad_times_s"] = pad_edges[(pad_edges >= start) & (pad_edges <= stop)]
        rck_edges = measure.crossings(time, waves["v(rck)"], vdd / 2, rising=True)
        figures["rck_times_s"] = rck_edges[(rck_edges >= start) & (rck_edges <= stop)]
    except (KeyError, measure.MeasureError) as error:
        missing.append(f"clock path instants: {error}")
    return figures


PRINTED = ["bits_checked", "bit_errors", "word_lock", "word_rotation_bits", "word_rotation_error_bits",
           "word_delay_words", "word_delay_error_words",
           "neighbour_edge_ps", "reference_error_mv", "eye_height_mv", "eye_width_ui",
           "energy_pj_per_bit", "clock_offset_ps", "sample_delay_ps", "sample_offset_ps", "cpu_s"]
FORMATS = {"neighbour_edge_ps": ".1f", "reference_error_mv": ".2f", "eye_height_mv": ".1f",
           "eye_width_ui": ".3f", "energy_pj_per_bit": ".2f", "clock_offset_ps": ".1f",
           "sample_delay_ps": ".1f", "sample_offset_ps": ".1f", "cpu_s": ".0f"}


def main():
    settings = corner_settings()
    # --ideal-victim and --stagger-off are diagnostics, never sign-off runs
    ideal_victim = "--ideal-victim" in sys.argv
    stagger_off = "--stagger-off" in sys.argv
    if stagger_off:
        codes = stagger_off_codes(settings["dir"])
    else:
        codes = lane_codes(settings["corner"])
    if "--analyse" in sys.argv:
        # the waveforms of an earlier run in the same folder
        figures = analyse(settings, settings["dir"], codes, ideal_victim, stagger_off,
                          lane_params()["slicer"]["sample_s"])
    elif "--pads-only" in sys.argv:
        # diagnostic: ideal sources on the channel, no blocks beyond the pads
        figures = run_pads(settings, settings["dir"])
        for name in ("eye_height_mv", "eye_width_ui", "eye_middle_v", "neighbour_edge_ps", "cpu_s"):
            print(f"{name} = {figures[name]:.4g}")
        return
    else:
        # --stop SECONDS ends the run early, for a test of the deck over a window
        stop = float(sys.argv[sys.argv.index("--stop") + 1]) if "--stop" in sys.argv else None
        from stelpa.train import framing_of
        params = lane_params()
        figures = run_lane(settings, settings["dir"], codes, framing_of(params), ideal_victim, stop, stagger_off,
                           params["slicer"]["sample_s"])

    for name in PRINTED:
        if name in figures:
            print(f"{name} = {figures[name]:{FORMATS.get(name, '')}}")
    summary = {name: figures[name] for name in PRINTED if name in figures}
    summary.update(corner=settings["corner"], codes=codes, ideal_victim=ideal_victim, stagger_off=stagger_off,
                   bit_arrival_s=figures.get("bit_arrival_s"), vref_v=figures.get("vref_v"))
    (settings["dir"] / "lane_eye.json").write_text(json.dumps(summary, indent=1))
    for text in figures["missing"]:
        print(f"lane: not measured, {text}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
