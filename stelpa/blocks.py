# ============================================================================
# blocks.py  Block runs at one corner for the link model
# ============================================================================

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from stelpa import channel, measure, stdcells
from stelpa.bench import BenchError, corner_settings, run_ngspice
from stelpa.rawfile import read_raw
from stelpa.train import TRAIN_TAP_CODE

# ----------------------------------------------------------------------------
# Timing and levels
# ----------------------------------------------------------------------------

UI                = 625e-12
CLOCK_PERIOD      = 2 * UI
CLOCK_EDGE        = 80e-12
SOURCE_OHM        = 50
DRIVER_OHM        = 40
PAD_FF            = 200
TERM_PROBE_V      = 1.26
PAD_PROBE_HZ      = 800e6

VREF_CODES        = 128
TAP_CODES         = 32
DESKEW_CODES      = 128

# driver: LEAD_BITS low, RUN_BITS high, then low to the end of the fall's response
DRIVER_FIRST_EDGE = 1.0e-9
LEAD_BITS         = 4
RUN_BITS          = 16
DRIVER_TAIL       = 0.2e-9
RESPONSE_SPAN     = 8e-9
RESPONSE_STEP     = 5e-12
SOURCE_SPAN       = 3e-9
# then short runs of 1 to AFTER_BITS bits between runs of AFTER_GAP_BITS,
# which count as long, on even (ck800 rising) and odd bits, and alternating
# bits, as (level, bits). The odd long-run edges come first.
AFTER_BITS        = 2
AFTER_GAP_BITS    = AFTER_BITS + 1
AFTER_RUNS        = [(1, 4), (0, 3),
                     (1, 1), (0, 3), (1, 2), (0, 3), (1, 1), (0, 3), (1, 2), (0, 3),
                     (1, 3), (0, 1), (1, 3), (0, 2), (1, 3), (0, 1), (1, 3), (0, 2), (1, 3),
                     (0, 1), (1, 1), (0, 1), (1, 1), (0, 3)]
TOGGLE_BITS       = 4
# 10 ps put the source edge 1.5% of the swing and a break 1.5 ps off a 2.5 ps run
DRIVER_STEP       = 5e-12

# forwarded-clock receiver at the lane's levels
CKRX_CM           = 1.2
CKRX_SWING        = 0.3
CKRX_EDGE         = 150e-12
CKRX_START        = 0.2e-9
# The converter's AC coupling settles with a time constant of about 2.5 ns at
# ss, so the first 16 cycles are left out and the 4 after them are measured.
CKRX_WARMUP       = 16
CKRX_CYCLES       = 4
# spread of the delay over the measured edges that counts as settled
CKRX_SETTLED      = 1e-12
CKRX_STEP         = 10e-12
# The deskew line's delay error grows with the time step along its length:
# at code 29 at tt a 10 ps step made it 9 ps long against 2 ps and 1 ps,
# which agree within 0.2 ps.
DESKEW_STEP       = 2e-12

# slicer: threshold searches and the sampling instant
TAP_BIT_CODES     = (0, 1, 2, 4, 8, 16, 31)
SEARCH_HALVINGS   = 7
SEARCH_SPAN_V     = 0.25
# The even decision reaches de about 600 ps after its edge at ss on the drawn
# cell (StrongARM, inverter, latch and output buffer into the deserializer's
# pin), and the odd slicer's next decision reaches do no sooner than 250 ps
# after its edge at ff, so de and do are read 650 ps after the trial edge.
READ_DELAY        = 650e-12
SEARCH_TAIL       = 50e-12
FORCE_V           = 0.4
APERTURE_SPAN     = 150e-12
APERTURE_HALVINGS = 7
APERTURE_STEP_V   = 0.1
# 10 ps moved a code-31 threshold by two search steps (7.8 mV)
SEARCH_STEP       = 5e-12

# transmit framing at the lane's reset instant
POR_RELEASE       = 3.0e-9
# receive framing: the deserializer's reset synchroniser samples on cke
# falling, so the release sits on a cke rise, half a period from either fall
RX_RELEASE        = 3.0e-9
RX_CLOCK_START    = 1.71e-9
RX_DATA_LEAD      = 150e-12
RX_STEP           = 20e-12
# four bytes after the first that holds the idle level
RX_BITS           = 48
RX_STOP           = 31e-9

# The run ends two periods after bit 0 leaves de (17.9 ns at tt, 18.1 ns at
# ss), which also takes in the second word-clock edge after the reset. A
# 15 ps step moves the framing edges by less than 1.4 ps against 5 ps, and
# 20 ps moved ck200 by 2.5 ps.
TX_STOP           = 21e-9
TX_STEP           = 15e-12

SOLVER_OPTIONS    = ".options klu"

# predriver bias through the bias cell, its other outputs into diode loads
PREDRIVER_BIAS = """* bias through the bias cell, as in the lane, its other outputs into diode loads
ibias_bench vbench iin 50u
rbias_bench vbench iin 1meg
xbias iin ickrx itxdq itxckp itxckn vdd 0 stelpa_bias
xload_ickrx ickrx ickrx vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_itxckp itxckp itxckp vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_itxckn itxckn itxckn vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
"""

KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4",
             "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__conb_1"]


class BlockError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Measurements on waveforms
# ----------------------------------------------------------------------------

def step_response(time, value, start, span, step):
    """value sampled every step from start over span, held at its last point."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BlockError("time and value must be equal 1-D arrays")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise BlockError("waveform holds non-finite values or time runs backwards")
    if not (step > 0 and span > step):
        raise BlockError("step and span must be positive and span longer than step")
    if start < time[0] or start + span > time[-1]:
        raise BlockError(f"the response from {start:.3e} s over {span:.3e} s runs outside the waveform")
    grid = start + step * np.arange(int(round(span / step)) + 1)
    return np.interp(grid, time, value)


def switch_instant(time, current, after, rising, fraction=0.1, span=2 * UI):
    """First instant in span after `after` where |current| passes fraction of its swing."""
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    window = (time >= after) & (time <= after + span)
    if np.count_nonzero(window) < 2:
        raise BlockError("no waveform after the edge")
    t, i = time[window], current[window]
    low, high = float(i.min()), float(i.max())
    if not high > low:
        raise BlockError("the device current does not move")
    level = low + fraction * (high - low) if rising else high - fraction * (high - low)
    found = measure.crossings(t, i, level, rising)
    if found.size == 0:
        raise BlockError("the device current never crosses its switching level")
    return float(found[0])


def break_interval(time, current_off, current_on, after):
    """Time from the releasing device falling to 10% until the other reaches 10%."""
    released = switch_instant(time, current_off, after, rising=False)
    engaged = switch_instant(time, current_on, after, rising=True)
    return engaged - released


def break_time(rise, fall):
    """The longer break of the two edges; an overlap counts as none."""
    if not (math.isfinite(rise) and math.isfinite(fall)):
        raise BlockError("break intervals must be finite")
    return max(0.0, rise, fall)


def edge_after(edges, instant):
    later = np.asarray(edges)[np.asarray(edges) > instant]
    if later.size == 0:
        raise BlockError(f"no edge after {instant * 1e9:.3f} ns")
    return float(later[0])


def edge_before(edges, instant):
    earlier = np.asarray(edges)[np.asarray(edges) < instant]
    if earlier.size == 0:
        raise BlockError(f"no edge before {instant * 1e9:.3f} ns")
    return float(earlier[-1])


def bit_framing(captured, sent):
    """Offset into the sent bits at which the first captured byte starts.

    captured holds bytes of eight bits, q0 first; every byte must follow the
    one before by eight bits. Returns the offset and the count of bytes that
    do not fit it.
    """
    sent = [int(bit) for bit in sent]
    if not captured:
        raise BlockError("no bytes captured")
    for word in captured:
        if len(word) != 8 or any(bit not in (0, 1) for bit in word):
            raise BlockError(f"garbled byte {word}")
    best, best_fits = None, 0
    for offset in range(0, len(sent) - 7):
        fits = sum(1 for index, word in enumerate(captured)
                   if sent[offset + 8 * index:offset + 8 * index + 8] == list(word))
        if fits > best_fits:
            best, best_fits = offset, fits
    if best is None:
        raise BlockError("no captured byte matches the sent bits")
    return best, len(captured) - best_fits


def log_values(text, prefix):
    """Values echoed by a deck as 'prefix index value', in index order."""
    found = {}
    for match in re.finditer(rf"^{re.escape(prefix)}\s+(\d+)\s+(\S+)\s*$", text, re.M):
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BlockError(f"{prefix} {index}: unreadable value {match.group(2)}") from error
        if index in found or not math.isfinite(value):
            raise BlockError(f"{prefix} {index}: repeated or non-finite value")
        found[index] = value
    if not found or sorted(found) != list(range(len(found))):
        raise BlockError(f"{prefix}: values missing from the log")
    return [found[index] for index in range(len(found))]


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def deck_head(title, settings, workdir, extra=(), solver=SOLVER_OPTIONS):
    lines = [f"* {title}",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {workdir / 'kitcells.spice'}"]
    lines += [f".include {path}" for path in extra]
    lines += ["", solver, "vsupply_vdd  vdd   0 {vdd}", "vsupply_vddq vddq  0 {vddq}", "vbench vbench 0 {vdd}", ""]
    return "\n".join(lines) + "\n"


def pwl_text(points):
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def bit_pwl(bits, centres, edge, vdd):
    """Levels changed about the given centres, one per bit."""
    points = [(0.0, bits[0] * vdd)]
    level = bits[0]
    for bit, centre in zip(bits, centres):
        if bit != level:
            points += [(centre - edge / 2, level * vdd), (centre + edge / 2, bit * vdd)]
            level = bit
    return pwl_text(points)


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def run_deck(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    run_ngspice(path, workdir / f"{name}.log")
    return (workdir / f"{name}.log").read_text(errors="replace")


# ----------------------------------------------------------------------------
# Driver into the channel, pad and termination
# ----------------------------------------------------------------------------

def after_start():
    """First bit of the short runs, once the long fall's response is over."""
    return LEAD_BITS + RUN_BITS + math.ceil(RESPONSE_SPAN / UI)


def after_pattern():
    """Short runs of each level and parity between long runs, then alternating bits."""
    return [level for level, count in AFTER_RUNS for _ in range(count)]


def driver_bits():
    return ([0] * LEAD_BITS + [1] * RUN_BITS + [0] * (after_start() - LEAD_BITS - RUN_BITS)
            + after_pattern())


def driver_stop():
    return DRIVER_FIRST_EDGE + len(driver_bits()) * UI + DRIVER_TAIL


def driver_legs(netlist, cell="stelpa_poddrv"):
    """Pull-up and pull-down leg transistors of the driver, as (instance, model).

    A leg is a transistor on the pad or on a net that a resistor joins to the
    pad, so the break interval follows the cell as it is drawn today.
    """
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BlockError(f"{cell} is not in the netlist")
    text = re.sub(r"\n\+", " ", match.group(0))
    lines = [line.split("$")[0].split() for line in text.splitlines()]
    lines = [tokens for tokens in lines if tokens and tokens[0][0] in "xXrRmM"]
    legs = {"pad"}
    for tokens in lines:
        if len(tokens) >= 3 and any("res" in token.lower() for token in tokens[3:5]) and "pad" in tokens[1:3]:
            legs.update(net for net in tokens[1:3] if net != "pad")
    pullups, pulldowns = [], []
    for tokens in lines:
        model = next((token for token in tokens[1:7] if "fet" in token.lower()), None)
        if model is None or not legs.intersection(tokens[1:5]) or tokens[2] in legs:
            continue
        (pullups if "pfet" in model.lower() else pulldowns).append((tokens[0].lower(), model.lower()))
    if not pullups or not pulldowns:
        raise BlockError(f"no pull-up or pull-down legs found in {cell}")
    return pullups, pulldowns


def leg_current(legs, instance="xdrv"):
    return " + ".join(f"@m.{instance}.{name}.m{model}[id]" for name, model in legs)


def driver_deck(settings, workdir, channel_names):
    vdd, vddq = settings["vdd"], settings["vddq"]
    bits = driver_bits()
    first = DRIVER_FIRST_EDGE
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    # de changes mid-way through ck800 low and do mid-way through ck800 high
    de_centres = [first - UI / 2 + 2 * k * UI for k in range(len(bits) // 2)]
    do_centres = [first + UI / 2 + 2 * k * UI for k in range(len(bits) // 2)]
    dq_channel = channel_names[0]
    pullups, pulldowns = driver_legs(Path(settings["netlist"]).read_text())
    return deck_head("driver step responses into the channel", settings, workdir,
                     [workdir / "channel.spice"]) + f"""
* ck800 through 50 ohm, rising mid-swing at {first * 1e9:.3f} ns and every period after
vck ck_src 0 pulse(0 {vdd} {first - CLOCK_EDGE / 2:.5e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.5e} {CLOCK_PERIOD:.5e})
vckb ckb_src 0 pulse({vdd} 0 {first - CLOCK_EDGE / 2:.5e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.5e} {CLOCK_PERIOD:.5e})
rck ck_src ck800 {SOURCE_OHM}
rckb ckb_src ck800b {SOURCE_OHM}

* serializer outputs through kit buffers, 100 ps early for the buffer
vde de_src 0 pwl({bit_pwl(bits[0::2], [c - 100e-12 for c in de_centres], 50e-12, vdd)})
vdo do_src 0 pwl({bit_pwl(bits[1::2], [c - 100e-12 for c in do_centres], 50e-12, vdd)})
xbufe de_src 0 0 vbench vbench de sky130_fd_sc_hd__buf_2
xbufo do_src 0 0 vbench vbench do sky130_fd_sc_hd__buf_2
cw_de de 0 10f
cw_do do 0 10f

{PREDRIVER_BIAS}xmux de do ck800 ck800b pu pdn itxdq vdd vddq 0 stelpa_mux2pdrv
xdrv pu pdn pad_drv vddq 0 stelpa_poddrv
vout pad_drv pad 0
xpad pad vddq 0 stelpa_pad

* quiet neighbours, 40 ohm to VDDQ, pads and termination at both ends
rnear_a near_a vddq {DRIVER_OHM}
rnear_b near_b vddq {DRIVER_OHM}
xpad_near_a near_a vddq 0 stelpa_pad
xpad_near_b near_b vddq 0 stelpa_pad
xchannel near_a pad near_b far_a far far_b 0 {dq_channel}
xpad_far far vddq 0 stelpa_pad
xterm_far far vddq stelpa_term
xpad_far_a far_a vddq 0 stelpa_pad
xterm_far_a far_a vddq stelpa_term
xpad_far_b far_b vddq 0 stelpa_pad
xterm_far_b far_b vddq stelpa_term

* static pull-up and pull-down at the middle of the eye
vron_on gon 0 0
vron_off goff 0 {vddq}
vron_pu ron_pu 0 {0.7 * vddq:.4f}
vron_pd ron_pd 0 {0.7 * vddq:.4f}
xron_pu gon gon ron_pu vddq 0 stelpa_poddrv
xron_pd goff goff ron_pd vddq 0 stelpa_poddrv

* termination and pad at the reference level
vterm_probe term_probe 0 {TERM_PROBE_V}
xterm_probe term_probe vddq stelpa_term
vpad_probe pad_probe 0 dc {TERM_PROBE_V} ac 1
xpad_probe pad_probe vddq 0 stelpa_pad

.control
set num_threads=1
set filetype=binary
op
let ron_pu = (v(vddq) - v(ron_pu)) / i(vron_pu)
let ron_pd = -v(ron_pd) / i(vron_pd)
let term = (v(vddq) - v(term_probe)) / i(vterm_probe)
echo "block ron_pu $&ron_pu"
echo "block ron_pd $&ron_pd"
echo "block term $&term"
ac lin 1 {PAD_PROBE_HZ:.4e} {PAD_PROBE_HZ:.4e}
let pad_cap = abs(imag(i(vpad_probe))) / (2 * 3.14159265358979 * {PAD_PROBE_HZ:.4e})
echo "block pad_cap $&pad_cap"
save v(pad) v(far) v(ck800) i(vout) {leg_current(pullups).replace(" + ", " ")} {leg_current(pulldowns).replace(" + ", " ")}
tran {DRIVER_STEP:.3e} {driver_stop():.4e}
let ipu = {leg_current(pullups)}
let ipd = {leg_current(pulldowns)}
write {workdir / 'driver.raw'} v(pad) v(far) v(ck800) i(vout) ipu ipd
.endc
.end
"""


def block_value(text, name):
    match = re.search(rf"^block {re.escape(name)}\s+(\S+)\s*$", text, re.M)
    if not match:
        raise BlockError(f"{name} missing from the log")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise BlockError(f"{name}: unreadable value {match.group(1)}") from error
    if not math.isfinite(value):
        raise BlockError(f"{name} is not finite")
    return value


def source_waveform(pad, current, ohm, vddq, start_level, end_level):
    """Equivalent source behind ohm, as a fraction of VDDQ, from pad voltage and driver current.

    The ends are placed exactly on the settled levels by a linear rescale,
    because the mean of pull-up and pull-down resistance leaves a few percent
    at the ends where the two differ. The rescale is returned with the wave.
    """
    pad = np.asarray(pad, dtype=float)
    current = np.asarray(current, dtype=float)
    if pad.shape != current.shape or pad.ndim != 1 or pad.size < 2:
        raise BlockError("pad voltage and driver current must be equal 1-D arrays")
    if not (ohm > 0 and vddq > 0):
        raise BlockError("source resistance and VDDQ must be positive")
    raw = (pad + ohm * current) / vddq
    first, last = float(np.mean(raw[:3])), float(np.mean(raw[-20:]))
    if abs(last - first) < 0.5:
        raise BlockError(f"the source moves by {abs(last - first):.2f} of VDDQ, no edge")
    level = start_level + (raw - first) * (end_level - start_level) / (last - first)
    return level, {"start": first, "end": last}


def driver_figures(waves, vdd):
    """Step responses at the driver and far pads, launch instants and break intervals."""
    time = waves["time"]
    ck_rises = measure.crossings(time, waves["v(ck800)"], vdd / 2, rising=True)
    if ck_rises.size < (LEAD_BITS + RUN_BITS) // 2 + 1:
        raise BlockError("ck800 did not run in the driver run")
    # bit n of the pattern is launched by ck800 rising (even n) or falling (odd n)
    rise_edge = edge_after(ck_rises, DRIVER_FIRST_EDGE + LEAD_BITS * UI - UI / 4)
    fall_edge = edge_after(ck_rises, DRIVER_FIRST_EDGE + (LEAD_BITS + RUN_BITS) * UI - UI / 4)
    figures = {"rise_edge": rise_edge, "fall_edge": fall_edge}
    for name, node in (("near", "v(pad)"), ("far", "v(far)")):
        figures[f"rise_{name}"] = step_response(time, waves[node], rise_edge, RESPONSE_SPAN, RESPONSE_STEP)
        figures[f"fall_{name}"] = step_response(time, waves[node], fall_edge, RESPONSE_SPAN, RESPONSE_STEP)

    # launch: ck800 edge to the driver pad's mid-level crossing
    low, high = float(figures["fall_near"][-1]), float(figures["rise_near"][-1])
    mid = (low + high) / 2
    rise_cross = edge_after(measure.crossings(time, waves["v(pad)"], mid, True), rise_edge)
    fall_cross = edge_after(measure.crossings(time, waves["v(pad)"], mid, False), fall_edge)
    figures["launch_rise"] = rise_cross - rise_edge
    figures["launch_fall"] = fall_cross - fall_edge
    for name, edge in (("rise", rise_edge), ("fall", fall_edge)):
        figures[f"{name}_pad"] = step_response(time, waves["v(pad)"], edge, SOURCE_SPAN, RESPONSE_STEP)
        figures[f"{name}_current"] = step_response(time, waves["i(vout)"], edge, SOURCE_SPAN, RESPONSE_STEP)
    figures["break_rise"] = break_interval(time, waves["ipd"], waves["ipu"], rise_edge)
    figures["break_fall"] = break_interval(time, waves["ipu"], waves["ipd"], fall_edge)

    # short runs from the ck800 edge of their first bit, and the launch in
    # alternating bits from the rises on even bits, as the lane aligns its
    # neighbours to them
    after_edge = rise_edge + (after_start() - LEAD_BITS) * UI
    span = len(after_pattern()) * UI
    figures["after_pad"] = step_response(time, waves["v(pad)"], after_edge, span, RESPONSE_STEP)
    figures["after_current"] = step_response(time, waves["i(vout)"], after_edge, span, RESPONSE_STEP)
    bits = driver_bits()
    toggle_start = len(bits) - AFTER_GAP_BITS - TOGGLE_BITS
    rises = [m for m in range(toggle_start + 1, len(bits)) if bits[m] == 1 and bits[m - 1] == 0 and m % 2 == 0]
    if not rises:
        raise BlockError("the alternating bits hold no rise on an even bit")
    pad_rises = measure.crossings(time, waves["v(pad)"], mid, True)
    launches = [edge_after(pad_rises, rise_edge + (m - LEAD_BITS) * UI) - (rise_edge + (m - LEAD_BITS) * UI)
                for m in rises]
    if max(launches) > 2 * UI:
        raise BlockError("the driver pad does not follow the alternating bits")
    figures["launch_toggle"] = float(np.median(launches))
    return figures


def _pinned(change, start, end):
    """change moved linearly so that it runs exactly from start to end."""
    first, last = float(np.mean(change[:3])), float(np.mean(change[-20:]))
    if abs(last - first) < 0.5:
        raise BlockError(f"an edge of the short runs moves the source by {abs(last - first):.2f} only")
    return start + (change - first) * (end - start) / (last - first)


def after_bit_edges(pad, current, ohm, vddq, ends, rise, fall):
    """Source edges of odd bits and after short runs, as a fraction of VDDQ.

    pad and current are sampled every RESPONSE_STEP from the ck800 edge of
    the first bit of after_pattern(), and ends is the rescale of the long
    rise. rise and fall are the long-run edges of even bits on the same
    grid from their own ck800 edge. An edge between two long runs on an odd
    bit gives the odd long-run edge. A short run follows a long run, so the
    source is that long-run edge, from the level it left, plus the edge that
    ends the run. Returns {"after_bits": even edges after 1 to AFTER_BITS
    bits, "odd_bits": the odd long-run rise and fall and their after_bits}.
    """
    pad = np.asarray(pad, dtype=float)
    current = np.asarray(current, dtype=float)
    bits = after_pattern()
    per_ui = int(round(UI / RESPONSE_STEP))
    width = AFTER_GAP_BITS * per_ui
    if pad.shape != current.shape or pad.ndim != 1 or pad.size < len(bits) * per_ui:
        raise BlockError("the short runs need pad voltage and driver current over the whole pattern")
    if not (ohm > 0 and vddq > 0) or not abs(ends["end"] - ends["start"]) >= 0.5:
        raise BlockError("source resistance, VDDQ or the long rise's levels are unusable")
    level = ((pad + ohm * current) / vddq - ends["start"]) / (ends["end"] - ends["start"])
    grid = np.arange(width + 1) * RESPONSE_STEP

    # runs as [level, first bit, length]; the pattern follows a long low run
    # and its bit parity is that of the whole driver pattern
    runs = [[0, -AFTER_GAP_BITS, AFTER_GAP_BITS]]
    for index, bit in enumerate(bits):
        if bit == runs[-1][0]:
            runs[-1][2] += 1
        else:
            runs.append([bit, index, 1])
    parity = after_start() % 2

    # long-run edges of odd bits, from the settled level before them
    long_edges = {(True, 0): np.asarray(rise, dtype=float), (False, 0): np.asarray(fall, dtype=float)}
    for before, (bit, start, run) in zip(runs, runs[1:]):
        key = (bit == 1, (start + parity) % 2)
        if key in long_edges or min(before[2], run) < AFTER_GAP_BITS:
            continue
        offset = np.arange(start * per_ui, start * per_ui + width + 1)
        long_edges[key] = _pinned(level[offset] - level[start * per_ui], *((0.0, 1.0) if bit else (1.0, 0.0)))
    if len(long_edges) < 4:
        raise BlockError("the pattern gives no long-run rise or fall on an odd bit")

    # edges that end a short run, of either parity
    found = {}
    for before, (bit, start, run), after in zip(runs, runs[1:], runs[2:]):
        if run > AFTER_BITS or before[2] < AFTER_GAP_BITS or after[2] < AFTER_GAP_BITS:
            continue
        into = long_edges[(bit == 1, (start + parity) % 2)]
        out = start + run
        offset = np.arange(out * per_ui, out * per_ui + width + 1)
        since = (offset - start * per_ui) * RESPONSE_STEP
        held = np.interp(since, RESPONSE_STEP * np.arange(into.size), into)
        change = level[offset] - (level[start * per_ui] + held - into[0])
        shaped = _pinned(change, 1.0, 0.0) if bit else _pinned(change, 0.0, 1.0)
        found[("fall" if bit else "rise", (out + parity) % 2, run)] = {"time_s": grid.tolist(),
                                                                        "level": shaped.tolist()}
    wanted = [(name, odd, run) for name in ("rise", "fall") for odd in (0, 1) for run in range(1, AFTER_BITS + 1)]
    if sorted(found) != sorted(wanted):
        raise BlockError(f"the pattern does not give every edge after 1 to {AFTER_BITS} bits on both parities")

    def classes(odd):
        return {name: [found[(name, odd, run)] for run in range(1, AFTER_BITS + 1)] for name in ("rise", "fall")}

    return {"after_bits": classes(0),
            "odd_bits": {"rise": {"time_s": grid.tolist(), "level": long_edges[(True, 1)].tolist()},
                         "fall": {"time_s": grid.tolist(), "level": long_edges[(False, 1)].tolist()},
                         "after_bits": classes(1)}}


# ----------------------------------------------------------------------------
# Reference ladder
# ----------------------------------------------------------------------------

VREF_CHECK_CODES = (0, 1, 2, 63, 64, 125, 126, 127)


def vref_deck(settings, workdir):
    """Every ladder tap from one operating point, the decoder checked at a few codes.

    An operating point per code costs about half a second of gmin stepping in
    this cell, so the ladder's own taps are read at once. The mux carries no
    DC current, and the codes checked show that it selects the right tap.
    """
    vdd = settings["vdd"]
    sources = "\n".join(f"vc{bit} c{bit}_src 0 0\nrc{bit} c{bit}_src c{bit} {SOURCE_OHM}" for bit in range(7))
    steps = ["op"]
    steps += [f"let level = v(xvref.tap{code})\necho \"ladder {code} $&level\"" for code in range(VREF_CODES)]
    for index, code in enumerate(VREF_CHECK_CODES):
        steps += [f"alter vc{bit} dc={vdd if value else 0}" for bit, value in enumerate(code_bits(code, 7))]
        steps += ["op", "let level = v(vref)", f'echo "vref {index} $&level"']
    return deck_head("reference ladder table", settings, workdir) + f"""
* code bits through 50 ohm
{sources}
xvref c0 c1 c2 c3 c4 c5 c6 vref vddq 0 stelpa_vrefdac
* slicer input gates and wire
cw_vref vref 0 20f

.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""


def vref_table(ladder, checked):
    """The ladder taps, once every checked code reads its own tap within 1 mV."""
    ladder = np.asarray(ladder, dtype=float)
    if ladder.shape != (VREF_CODES,) or not np.all(np.isfinite(ladder)):
        raise BlockError(f"{VREF_CODES} finite ladder taps expected")
    if len(checked) != len(VREF_CHECK_CODES):
        raise BlockError("decoder check incomplete")
    for code, level in zip(VREF_CHECK_CODES, checked):
        if abs(level - ladder[code]) > 1e-3:
            raise BlockError(f"code {code} reads {level:.4f} V, its tap is at {ladder[code]:.4f} V")
    return ladder


# ----------------------------------------------------------------------------
# Tap DAC and slicer
# ----------------------------------------------------------------------------

def slicer_deck(settings, workdir):
    """Tap DAC levels of every code, threshold searches at code 0 and the training code, sampling instant."""
    vdd, vddq = settings["vdd"], settings["vddq"]
    vref = 0.7 * vddq
    tsample = 0.5e-9
    # Vectors made before any analysis live in the const plot, which survives
    # every analysis and destroy.
    names = ["tsample", "tread", "tstop", "tdf", "tdf2", "amp", "lo", "hi", "k", "mid", "vin", "thr", "tap_now",
             "vlow", "early", "late", "tstep", "aperture"]
    lines = [f"let {name} = 0" for name in names]
    lines.append("save v(de) v(do) v(cke) v(taph) v(tapl)")

    # tap DAC output of every code
    # A plain op ignores .ic, and its balanced odd slicer shorts taph to tapl,
    # so the levels are read at the start of a short transient.
    for index, code in enumerate(TAP_BIT_CODES):
        lines += [f"alter vt{bit} dc={vdd if value else 0}" for bit, value in enumerate(code_bits(code, 5))]
        lines += ["tran 1p 2p", "let tap_now = v(taph)[0] - v(tapl)[0]", f'echo "tapdac {index} $&tap_now"',
                  "destroy all"]

    # measured even clock edge, then threshold searches with the odd decision forced
    lines += ["tran 2p 1.5n", f"meas tran tfirst when v(cke)={vdd / 2:.4f} rise=1",
              "let tsample = tfirst", 'echo "block tsample $&tsample"', "destroy all",
              f"let tread = tsample + {CLOCK_PERIOD + READ_DELAY:.4e}",
              f"let tstop = tread + {SEARCH_TAIL:.4e}"]
    for case, (code, forced) in enumerate(((0, 1), (0, 0), (TRAIN_TAP_CODE, 1), (TRAIN_TAP_CODE, 0))):
        lines += [f"alter vt{bit} dc={vdd if value else 0}" for bit, value in enumerate(code_bits(code, 5))]
        lines += [
            "let tdf = tsample + 300e-12 - 40e-12",
            "let tdf2 = tdf + 1.25e-9",
            f"let amp = {FORCE_V * (2 * forced - 1)}",
            "alter @vpa[pulse] = [ 0 $&amp $&tdf 80p 80p 545p 1.25n ]",
            "alter @vpb[pulse] = [ 0 $&amp $&tdf2 80p 80p 545p 1.25n ]",
            f"let lo = {-SEARCH_SPAN_V}", f"let hi = {SEARCH_SPAN_V}", "let k = 0",
            f"while k lt {SEARCH_HALVINGS}",
            "  let mid = (lo + hi) / 2",
            f"  let vin = {vref:.5f} + mid",
            "  alter vdc dc = $&vin",
            f"  tran {SEARCH_STEP:.3e} $&tstop",
            "  meas tran dnow find v(de) at=$&tread",
            "  meas tran dother find v(do) at=$&tread",
            f"  if (dother gt {vdd / 2:.4f}) ne {forced}",
            f'    echo "block forcing_failed {case}"',
            "  end",
            f"  if dnow gt {vdd / 2:.4f}",
            "    let hi = mid",
            "  else",
            "    let lo = mid",
            "  end",
            "  destroy all",
            "  let k = k + 1",
            "end",
            "let thr = (lo + hi) / 2",
            f'echo "threshold {case} $&thr"',
        ]

    # sampling instant: a data step placed against the even edge, code 0, no forcing
    lines += [f"alter vt{bit} dc=0" for bit in range(5)]
    lines += [
        "alter @vpa[pulse] = [ 0 0 0 80p 80p 545p 2.5n ]",
        "alter @vpb[pulse] = [ 0 0 0 80p 80p 545p 2.5n ]",
        f"let vlow = {vref - APERTURE_STEP_V / 2:.5f}",
        "alter vdc dc = $&vlow",
        f"let early = {-APERTURE_SPAN}", f"let late = {APERTURE_SPAN}", "let k = 0",
        f"while k lt {APERTURE_HALVINGS}",
        "  let mid = (early + late) / 2",
        "  let tstep = tsample + 1.25e-9 + mid - 10e-12",
        f"  alter @vpc[pulse] = [ 0 {APERTURE_STEP_V} $&tstep 20p 20p 10n 20n ]",
        f"  tran {SEARCH_STEP:.3e} $&tstop",
        "  meas tran dnow find v(de) at=$&tread",
        f"  if dnow gt {vdd / 2:.4f}",
        "    let early = mid",
        "  else",
        "    let late = mid",
        "  end",
        "  destroy all",
        "  let k = k + 1",
        "end",
        "let aperture = (early + late) / 2",
        'echo "block aperture $&aperture"',
    ]
    tck, tedge, thigh = tsample, 60e-12, UI - 30e-12
    # The sparse solver is kept here, because KLU moved two threshold decisions
    # across a search step at tt.
    return deck_head("tap DAC and slicer pair", settings, workdir, solver="") + f"""
* slicer clocks through kit buffers, even half-period 30 ps short
vcke cke_src 0 pulse(0 {vdd} {tck - tedge / 2:.4e} {tedge:.3e} {tedge:.3e} {thigh - tedge:.4e} {CLOCK_PERIOD:.4e})
vcko cko_src 0 pulse({vdd} 0 {tck - tedge / 2:.4e} {tedge:.3e} {tedge:.3e} {thigh - tedge:.4e} {CLOCK_PERIOD:.4e})
xbufe cke_src 0 0 vbench vbench cke sky130_fd_sc_hd__buf_4
xbufo cko_src 0 0 vbench vbench cko sky130_fd_sc_hd__buf_4
xcle cke 0 0 vbench vbench cke_load sky130_fd_sc_hd__inv_2
xclo cko 0 0 vbench vbench cko_load sky130_fd_sc_hd__inv_2
cw_cke cke 0 5f
cw_cko cko 0 5f

* din: a level, two forcing pulse trains and a step, through 50 ohm into the pad
vdc din_a 0 {vref:.5f}
vpa din_b din_a pulse(0 0 0 80p 80p 545p 2.5n)
vpb din_c din_b pulse(0 0 0 80p 80p 545p 2.5n)
vpc din_src din_c pulse(0 0 0 20p 20p 10n 20n)
rdin din_src din {SOURCE_OHM}
cpad din 0 {PAD_FF}f
vref_src vref_s 0 {vref:.5f}
rref vref_s vref 1k

* tap code from register drivers
{chr(10).join(f"vt{bit} t{bit}_src 0 0{chr(10)}xbt{bit} t{bit}_src 0 0 vbench vbench t{bit} sky130_fd_sc_hd__buf_1" for bit in range(5))}

xdac t0 t1 t2 t3 t4 taph tapl vdd vddq 0 stelpa_tapdac
xs din vref cke cko taph tapl de do vdd vddq 0 stelpa_slicer_pair

* Both slicers start decided. A balanced odd slicer at the operating point
* sets both inputs of its latch and shorts taph to tapl through the even
* slicer's pass devices for several nanoseconds.
.ic v(xs.o_outm)=0 v(xs.o_outp)={vdd} v(xs.o_q)={vdd} v(xs.o_qb)=0
.ic v(xs.e_q)=0 v(xs.e_qb)={vdd}
xlde de 0 0 vbench vbench de_load sky130_fd_sc_hd__inv_4
xldo do 0 0 vbench vbench do_load sky130_fd_sc_hd__inv_4
cw_de de 0 2f
cw_do do 0 2f

.control
set num_threads=1
{chr(10).join(lines)}
.endc
.end
"""


def dac_levels(measured):
    """DAC output (taph - tapl) of every code from code 0, each bit alone and the full code.

    Each code's level is code 0's plus the increments of its bits. The full
    code is measured as well, and a sum more than 2% off it fails.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.shape != (len(TAP_BIT_CODES),) or not np.all(np.isfinite(measured)):
        raise BlockError(f"{len(TAP_BIT_CODES)} finite tap DAC levels expected")
    base, steps, full = measured[0], measured[1:6] - measured[0], measured[6]
    levels = np.array([base + sum(steps[bit] for bit in range(5) if code >> bit & 1)
                       for code in range(TAP_CODES)])
    if not full > 0 or abs(levels[-1] - full) > 0.02 * full:
        raise BlockError(f"bit levels sum to {levels[-1] * 1e3:.2f} mV, the full code gives {full * 1e3:.2f} mV")
    levels[-1] = full
    return levels


def tap_table(levels, thresholds, code=None):
    """Input-referred tap of every code from the DAC levels and four thresholds.

    thresholds are those of the even slicer at code 0 and at the measured
    code (the training code unless given), each with the odd decision forced
    to 1 and to 0. The tap at the measured code is the mean threshold shift
    of both polarities against code 0, and the other codes follow the DAC's
    taph - tapl against the measured code's.
    """
    code = TRAIN_TAP_CODE if code is None else code
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TAP_CODES,) or not np.all(np.isfinite(levels)):
        raise BlockError(f"{TAP_CODES} finite tap DAC levels expected")
    if not 0 < code < TAP_CODES:
        raise BlockError(f"tap code {code} cannot be measured against code 0")
    if len(thresholds) != 4 or not all(math.isfinite(value) for value in thresholds):
        raise BlockError("four finite thresholds expected")
    zero_one, zero_zero, code_one, code_zero = thresholds
    shift_one = code_one - zero_one
    shift_zero = zero_zero - code_zero
    span = levels[code] - levels[0]
    if not span > 0 or not levels[-1] - levels[0] > 0:
        raise BlockError("the tap DAC output does not grow from code 0")
    tap_code = (shift_one + shift_zero) / 2
    taps = tap_code * (levels - levels[0]) / span
    return {"taps": taps, "tap_rising_polarity": shift_one, "tap_falling_polarity": shift_zero,
            "residual_split": zero_one - zero_zero}


# ----------------------------------------------------------------------------
# Forwarded-clock receiver and deskew line
# ----------------------------------------------------------------------------

def clock_path_stop():
    return CKRX_START + (CKRX_WARMUP + CKRX_CYCLES + 0.5) * CLOCK_PERIOD


def clock_path_deck(settings, workdir):
    """Clock pair at the lane's levels into the receiver and the deskew line at code 0."""
    vdd, vddq = settings["vdd"], settings["vddq"]
    cm, swing, edge, period = CKRX_CM, CKRX_SWING, CKRX_EDGE, CLOCK_PERIOD
    low_p, high_p = 2 * (cm - swing) - vddq, 2 * (cm + swing) - vddq
    return deck_head("forwarded-clock receiver", settings, workdir) + f"""
* bias as in the lane
ibias_bench vbench iin 50u
rbias_bench vbench iin 1meg
xbias iin ickrx itxdq itxckp itxckn vdd 0 stelpa_bias
* the predriver outputs into diode loads as in the mux
xload_itxdq itxdq itxdq vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_itxckp itxckp itxckp vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_itxckn itxckn itxckn vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* 40 ohm pin drivers through two RC sections, levels set so the far end
* sits at {cm} V common mode with {2 * swing} V pp differential
vsrcp srcp 0 pulse({low_p:.4f} {high_p:.4f} {CKRX_START:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})
vsrcn srcn 0 pulse({high_p:.4f} {low_p:.4f} {CKRX_START:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})
rdrvp srcp linep1 40
rdrvn srcn linen1 40
rlinep1 linep1 linep2 10
rlinen1 linen1 linen2 10
clinep1 linep2 0 1.2p
clinen1 linen2 0 1.2p
rlinep2 linep2 ckp 10
rlinen2 linen2 ckn 10
clinep2 ckp 0 1.2p
clinen2 ckn 0 1.2p
xpadp ckp vddq 0 stelpa_pad
xpadn ckn vddq 0 stelpa_pad
xtermp ckp vddq stelpa_term
xtermn ckn vddq stelpa_term

xckrx ckp ckn ickrx rck rckb vdd vddq 0 stelpa_ckrx
xdeskew rck rckb 0 0 0 0 0 0 0 cke cko vbench 0 stelpa_deskew
cw_cke cke 0 30f
cw_cko cko 0 30f

.control
set num_threads=1
set filetype=binary
save v(ckp) v(ckn) v(rck)
tran {CKRX_STEP:.3e} {clock_path_stop():.5e}
let vdiff = v(ckp) - v(ckn)
write {workdir / 'clockpath.raw'} vdiff v(rck)
.endc
.end
"""


def clock_path_figures(waves, vdd):
    """Receiver delay from the pad crossing and rck duty error on the edges after the warm-up."""
    time = waves["time"]
    period = CLOCK_PERIOD
    inputs = measure.crossings(time, waves["vdiff"], 0.0, True)
    rck_rises = measure.crossings(time, waves["v(rck)"], vdd / 2, True)
    rck_falls = measure.crossings(time, waves["v(rck)"], vdd / 2, False)
    inputs = inputs[inputs > CKRX_START]
    if inputs.size < CKRX_WARMUP + CKRX_CYCLES:
        raise BlockError(f"{inputs.size} clock input edges in the receiver run")
    settled = inputs[CKRX_WARMUP:CKRX_WARMUP + CKRX_CYCLES]
    rck_after = np.array([edge_after(rck_rises, at) for at in settled])
    delays = rck_after - settled
    if np.any(delays <= 0) or np.any(delays >= period):
        raise BlockError(f"receiver delay {delays.max() * 1e12:.1f} ps outside one period")
    if np.ptp(delays) > CKRX_SETTLED:
        raise BlockError(f"receiver delay not settled, {np.ptp(delays) * 1e12:.2f} ps over the measured edges")
    highs = np.array([edge_after(rck_falls, at) - at for at in rck_after])
    return {"ckrx_delay": float(np.median(delays)), "ckrx_duty_error": float(np.median(highs)) - period / 2,
            "ckrx_delay_spread": float(np.ptp(delays))}


def deskew_table(settings, workdir):
    """cke and cko delay of every code, composed from a short run of the deskew line on kit inverters of the lane's charge."""
    from stelpa import deskew_sim
    table = deskew_sim.delay_table(settings, workdir, step=DESKEW_STEP)
    even = np.asarray(table["cke_s"], dtype=float)
    odd = np.asarray(table["cko_s"], dtype=float)
    if even.shape != (DESKEW_CODES,) or odd.shape != (DESKEW_CODES,):
        raise BlockError("the deskew table does not hold every code")
    if not (np.all(np.isfinite(even)) and np.all(np.isfinite(odd))) or min(even.min(), odd.min()) <= 0:
        raise BlockError("the deskew table holds a delay that is missing or not positive")
    return even, odd


# ----------------------------------------------------------------------------
# Transmit framing
# ----------------------------------------------------------------------------

def tx_frame_deck(settings, workdir):
    """Clock cell and serializer after the lane's reset, d0 high and the rest low."""
    vdd = settings["vdd"]
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    clocks = []
    for name, delay in (("ck0", 0.0), ("ck90", CLOCK_PERIOD / 4)):
        start = 0.5e-9 + delay
        clocks.append(f"vsrc_{name} src_{name} 0 pulse(0 {vdd} {start:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                      f"{high:.4e} {CLOCK_PERIOD:.4e})")
        clocks.append(f"vsrc_{name}b src_{name}b 0 pulse({vdd} 0 {start:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                      f"{high:.4e} {CLOCK_PERIOD:.4e})")
        clocks.append(f"rsrc_{name} src_{name} {name} {SOURCE_OHM}")
        clocks.append(f"rsrc_{name}b src_{name}b {name}b {SOURCE_OHM}")
    # conb_1 pins: HI then LO
    ties = ["xtie_d0 0 0 vbench vbench d0 tie_d0 sky130_fd_sc_hd__conb_1"]
    ties += [f"xtie_d{bit} 0 0 vbench vbench tie_d{bit} d{bit} sky130_fd_sc_hd__conb_1" for bit in range(1, 8)]
    return deck_head("transmit framing", settings, workdir) + f"""
{chr(10).join(clocks)}
vsrc_por src_por 0 pwl(0 {vdd} {POR_RELEASE:.4e} {vdd} {POR_RELEASE + 100e-12:.4e} 0)
rsrc_por src_por por_in {SOURCE_OHM}
xbuf_por por_in 0 0 vbench vbench por sky130_fd_sc_hd__buf_2
xtie_sel90 0 0 vbench vbench tie_sel90_hi sel90 sky130_fd_sc_hd__conb_1

xtxclk ck0 ck0b ck90 ck90b sel90 por ck800 ck800b ck400 ck200 ckw ckr200 vdd 0 stelpa_txclk
{chr(10).join(ties)}
xser d0 d1 d2 d3 d4 d5 d6 d7 ck800 ck800b ck400 ck200 de do vdd 0 stelpa_ser8to2
{PREDRIVER_BIAS}xmux de do ck800 ck800b pu pdn itxdq vdd vddq 0 stelpa_mux2pdrv
cpu_load pu 0 600f
cpdn_load pdn 0 300f
xload_ckw ckw 0 0 vbench vbench ckw_out sky130_fd_sc_hd__buf_1
xload_ck200 ck200 0 0 vbench vbench ck200_out sky130_fd_sc_hd__buf_1
xload_ckr200 ckr200 0 0 vbench vbench ckr200_out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set filetype=binary
save v(ck800) v(ck200) v(ckw) v(ckr200) v(de) v(do)
tran {TX_STEP:.3e} {TX_STOP:.4e}
write {workdir / 'txframe.raw'} v(ck800) v(ck200) v(ckw) v(ckr200) v(de) v(do)
.endc
.end
"""


def tx_frame_figures(waves, vdd):
    """Launch edge of word bit 0 against the word-clock edge that took the word.

    The gearbox takes a word on ckw rising, puts its low byte out on the next
    ck200 rising, and the serializer loads it on the ck200 falling edge after.
    With d0 alone high, de is high for one period a byte. The serializer is
    not reset, so de may already be high from its power-up state when d0
    arrives. Bit 0 is therefore found by the end of its pulse, the first de
    fall after the load that stays low for two periods: the ck800 rising edge
    after that fall launches bit 2, and the one before it launched bit 0.
    """
    time = waves["time"]
    level = vdd / 2
    ckw = measure.crossings(time, waves["v(ckw)"], level, True)
    ckw = ckw[ckw > POR_RELEASE]
    ck200_rises = measure.crossings(time, waves["v(ck200)"], level, True)
    ck200_falls = measure.crossings(time, waves["v(ck200)"], level, False)
    ckr200 = measure.crossings(time, waves["v(ckr200)"], level, True)
    ck800 = measure.crossings(time, waves["v(ck800)"], level, True)
    de_rises = measure.crossings(time, waves["v(de)"], level, True)
    de_falls = measure.crossings(time, waves["v(de)"], level, False)
    do_rises = measure.crossings(time, waves["v(do)"], level, True)
    if ckw.size < 2:
        raise BlockError("the word clock did not run in the framing run")
    period = float(np.median(np.diff(ckw)))
    if abs(period - 16 * UI) > 20e-12:
        raise BlockError(f"word clock period {period * 1e9:.3f} ns")

    # the first ck200 rise after the reset that is the first after a word-clock edge
    running = ck200_rises[ck200_rises > ckw[0]]
    if running.size == 0:
        raise BlockError("ck200 did not start after the word clock")
    word_edge = edge_before(ckw, running[0])
    load = edge_after(ck200_falls, running[0])

    # end of the bit-0 pulse on de
    quiet = 2 * CLOCK_PERIOD
    end = None
    for fall in de_falls[de_falls > load]:
        if fall + quiet > time[-1]:
            break
        if not np.any((de_rises > fall) & (de_rises < fall + quiet)):
            end = float(fall)
            break
    if end is None:
        raise BlockError("no de pulse ends within the run after the serializer load")
    if np.any((do_rises > load) & (do_rises < end + quiet)):
        raise BlockError("do rose after the serializer load, so d0 may have come out on the odd phase")
    launch = edge_before(ck800, edge_after(ck800, end))
    if launch - load > 4 * CLOCK_PERIOD:
        raise BlockError("no de pulse within a byte of the serializer load")
    return {"tx_bit0_launch": launch - word_edge, "word_clock_period": period,
            "ck200_after_word": edge_after(ck200_rises, word_edge) - word_edge,
            "ckr200_after_word": edge_after(ckr200, word_edge) - word_edge,
            "word_edge": word_edge}


# ----------------------------------------------------------------------------
# Receive framing
# ----------------------------------------------------------------------------

def rx_frame_bits():
    return [int(bit) for bit in measure.prbs(7, RX_BITS)]


def rx_frame_deck(settings, workdir):
    """Deserializer released on a cke rise, PRBS7 on its inputs."""
    vdd = settings["vdd"]
    bits = rx_frame_bits()
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    cycles = len(bits) // 2
    even = [RX_CLOCK_START + CLOCK_EDGE / 2 + k * CLOCK_PERIOD + RX_DATA_LEAD for k in range(cycles)]
    odd = [centre + UI for centre in even]
    loads = "\n".join(f"cw_{net} {net} 0 15f\nxload_{net} {net} 0 0 vbench vbench {net}_l sky130_fd_sc_hd__buf_1"
                      for net in [f"q{bit}" for bit in range(8)] + ["qck"])
    return deck_head("receive framing", settings, workdir) + f"""
vcke cke_src 0 pulse(0 {vdd} {RX_CLOCK_START:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.4e} {CLOCK_PERIOD:.4e})
vcko cko_src 0 pulse(0 {vdd} {RX_CLOCK_START + UI:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.4e} {CLOCK_PERIOD:.4e})
rcke cke_src cke {SOURCE_OHM}
rcko cko_src cko {SOURCE_OHM}
cw_cke cke 0 10f
cw_cko cko 0 10f

* slicer-like data, each bit launched after its own clock edge
vde de_src 0 pwl({bit_pwl(bits[0::2], even, CLOCK_EDGE, vdd)})
vdo do_src 0 pwl({bit_pwl(bits[1::2], odd, CLOCK_EDGE, vdd)})
rde de_src de_in {SOURCE_OHM}
rdo do_src do_in {SOURCE_OHM}
xde de_in 0 0 vbench vbench de sky130_fd_sc_hd__buf_2
xdo do_in 0 0 vbench vbench do sky130_fd_sc_hd__buf_2

vpor por_src 0 pwl(0 {vdd} {RX_RELEASE - CLOCK_EDGE / 2:.4e} {vdd} {RX_RELEASE + CLOCK_EDGE / 2:.4e} 0)
rpor por_src por {SOURCE_OHM}
xdes de do cke cko por q0 q1 q2 q3 q4 q5 q6 q7 qck vdd 0 stelpa_des2to8
{loads}

.control
set num_threads=1
set filetype=binary
save v(cke) v(qck_l) {' '.join(f'v(q{bit}_l)' for bit in range(8))}
tran {RX_STEP:.3e} {RX_STOP:.4e}
write {workdir / 'rxframe.raw'} v(cke) v(qck_l) {' '.join(f'v(q{bit}_l)' for bit in range(8))}
.endc
.end
"""


def rx_frame_figures(waves, vdd):
    """Framing of the deserializer against the cke rise on which its reset ends.

    Data bit n changes just after cke rise n // 2 (even n) or the cko rise
    that follows it (odd n), as a slicer decision does, so bit n is the
    decision of that edge. Returns the cke rise of every q0 counted from the
    release rise, modulo a byte (0 to 3), the qck rise that presents a byte
    after the cke rise of its q0, and the first qck rise after the release.
    """
    time = waves["time"]
    level = vdd / 2
    cke = measure.crossings(time, waves["v(cke)"], level, True)
    qck = measure.crossings(time, waves["v(qck_l)"], level, True)
    if cke.size == 0:
        raise BlockError("cke never rose in the receive framing run")
    release = int(np.argmin(np.abs(cke - RX_RELEASE)))
    if abs(cke[release] - RX_RELEASE) > 100e-12:
        raise BlockError("the reset release does not sit on a cke rise")
    qck = qck[qck > RX_RELEASE]
    # the first byte after the reset still holds the idle level before the pattern
    if qck.size < 4:
        raise BlockError(f"{qck.size} qck rises after the reset")
    captured = [[int(np.interp(at, time, waves[f"v(q{bit}_l)"]) > level) for bit in range(8)] for at in qck[1:]]
    offset, misfits = bit_framing(captured, rx_frame_bits())
    if misfits:
        raise BlockError(f"{misfits} captured bytes fit no framing")
    if offset % 2:
        raise BlockError("q0 holds an odd bit, a cko decision")
    if offset // 2 >= cke.size:
        raise BlockError("the cke rise of q0 lies outside the run")
    return {"rx_q0_rise_after_release": (offset // 2 - release) % 4,
            "rx_qck_after_q0": float(qck[1] - cke[offset // 2]),
            "rx_first_qck_after_release": float(qck[0] - cke[release]),
            "rx_bytes_checked": len(captured)}


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def block_settings():
    """signoff's corner with its temperature, which the model records."""
    settings = corner_settings()
    try:
        settings["temp_c"] = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BlockError(f"SIGNOFF_TEMP missing or unreadable: {error}") from error
    return settings


def measure_blocks(settings, workdir):
    """Run every block deck at the corner; the parameter set and the CPU seconds of each run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd, vddq = settings["vdd"], settings["vddq"]
    (workdir / "kitcells.spice").write_text(stdcells.subcircuits(KIT_CELLS))
    channel_names = channel.write_channel(workdir / "channel.spice")
    cpu = {}

    def timed(name, text):
        started = child_cpu_s()
        log = run_deck(workdir, name, text)
        cpu[name] = child_cpu_s() - started
        return log

    log = timed("driver", driver_deck(settings, workdir, channel_names))
    driver = driver_figures(read_raw(workdir / "driver.raw"), vdd)
    (workdir / "driver.raw").unlink()

    vref_log = timed("vref", vref_deck(settings, workdir))
    vref = vref_table(log_values(vref_log, "ladder"), log_values(vref_log, "vref")).tolist()

    slicer_log = timed("slicer", slicer_deck(settings, workdir))
    if re.search(r"^block forcing_failed", slicer_log, re.M):
        raise BlockError("the forced odd decision did not hold in a threshold search")
    levels = dac_levels(log_values(slicer_log, "tapdac"))
    thresholds = log_values(slicer_log, "threshold")
    taps = tap_table(levels, thresholds)
    aperture = block_value(slicer_log, "aperture")
    if abs(aperture) > 0.95 * APERTURE_SPAN:
        raise BlockError(f"sampling instant {aperture * 1e12:.1f} ps at the end of the search")

    timed("clockpath", clock_path_deck(settings, workdir))
    clock_path = clock_path_figures(read_raw(workdir / "clockpath.raw"), vdd)
    (workdir / "clockpath.raw").unlink()

    started = child_cpu_s()
    cke, cko = deskew_table(settings, workdir / "deskew")
    cpu["deskew"] = child_cpu_s() - started

    timed("txframe", tx_frame_deck(settings, workdir))
    tx = tx_frame_figures(read_raw(workdir / "txframe.raw"), vdd)
    (workdir / "txframe.raw").unlink()

    timed("rxframe", rx_frame_deck(settings, workdir))
    rx = rx_frame_figures(read_raw(workdir / "rxframe.raw"), vdd)
    (workdir / "rxframe.raw").unlink()

    ron_pu, ron_pd = block_value(log, "ron_pu"), block_value(log, "ron_pd")
    ohm = (ron_pu + ron_pd) / 2
    grid = [float(value) for value in RESPONSE_STEP * np.arange(driver["rise_pad"].size)]
    rise, rise_ends = source_waveform(driver["rise_pad"], driver["rise_current"], ohm, vddq, 0.0, 1.0)
    fall, fall_ends = source_waveform(driver["fall_pad"], driver["fall_current"], ohm, vddq, 1.0, 0.0)
    after = after_bit_edges(driver["after_pad"], driver["after_current"], ohm, vddq, rise_ends, rise, fall)

    return {
        "generated_by": f"stelpa/blocks.py block runs at corner {settings['corner']} (make model-params)",
        "corner": settings["corner"],
        "vdd": vdd,
        "vddq": vddq,
        "temp_c": settings["temp_c"],
        "driver": {
            "pullup_ohm": ron_pu,
            "pulldown_ohm": ron_pd,
            "break_s": break_time(driver["break_rise"], driver["break_fall"]),
            "break_rise_s": driver["break_rise"],
            "break_fall_s": driver["break_fall"],
            "rise": {"time_s": grid, "level": rise.tolist()},
            "fall": {"time_s": grid, "level": fall.tolist()},
            "rescale": {"rise": rise_ends, "fall": fall_ends},
            "launch_rise_s": driver["launch_rise"],
            "launch_fall_s": driver["launch_fall"],
            "launch_toggle_s": driver["launch_toggle"],
            "after_bits": after["after_bits"],
            "odd_bits": after["odd_bits"],
            "far_pad": {"time_step_s": RESPONSE_STEP, "rise_v": driver["rise_far"].tolist(),
                        "fall_v": driver["fall_far"].tolist()},
        },
        "term_ohm": block_value(log, "term"),
        "pad_f": block_value(log, "pad_cap"),
        "slicer": {
            "sample_s": aperture,
            "tap_v": taps["taps"].tolist(),
            "tap_dac_v": levels.tolist(),
            "tap_rising_polarity_v": taps["tap_rising_polarity"],
            "tap_falling_polarity_v": taps["tap_falling_polarity"],
            "residual_split_v": taps["residual_split"],
            "tap_method": f"even-slicer thresholds at codes 0 and {TRAIN_TAP_CODE}, other codes scaled by the DAC's taph - tapl",
        },
        "vref_v": vref,
        "deskew": {"cke_s": cke.tolist(), "cko_s": cko.tolist()},
        "ckrx": {"delay_s": clock_path["ckrx_delay"], "duty_s": clock_path["ckrx_duty_error"]},
        "tx_framing": {
            "first_bit": 0,
            "launch_s": tx["tx_bit0_launch"],
            "ck200_after_word_clock_s": tx["ck200_after_word"],
            "ckr200_after_word_clock_s": tx["ckr200_after_word"],
        },
        "rx_framing": {
            "rotation_bits": 2 * rx["rx_q0_rise_after_release"],
            "delay_words": 0,
            "q0_rise_after_release": rx["rx_q0_rise_after_release"],
            "qck_after_q0_s": rx["rx_qck_after_q0"],
            "first_qck_after_release_s": rx["rx_first_qck_after_release"],
        },
    }, cpu


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m stelpa.blocks OUT.json, under signoff's environment", file=sys.stderr)
        return 2
    settings = block_settings()
    params, cpu = measure_blocks(settings, settings["dir"] / "blocks")
    from stelpa.model import params as parameters
    parameters.save(params, argv[1])
    for name, seconds in cpu.items():
        print(f"blocks_{name}_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
