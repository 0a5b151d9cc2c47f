#!/usr/bin/env python3
# ============================================================================
# des2to8.py  Deserializer framing over reset instant and deskew
# ============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa import des_measure, deskew_measure, deskew_sim, stdcells  # noqa: E402
from stelpa.bench import BenchError, corner_settings, run_ngspice  # noqa: E402
from stelpa.rawfile import RawFileError, read_raw  # noqa: E402

# ----------------------------------------------------------------------------
# Timing of the bench
# ----------------------------------------------------------------------------

CLOCK_PERIOD = 1.25e-9
CLOCK_START  = 0.5e-9
CLOCK_EDGE   = 80e-12
DATA_LEAD    = 150e-12
DESKEW_CODES = (0, 127)
POR_LEAD     = 8.5e-9
POR_STEPS    = 8
CAPTURE_TIME = 30e-9
RESET_HOLD   = 2.5e-9
RESET_SETTLE = 1.25e-9
MAX_STEP     = 100e-12   # margins within 2 ps of a 20 ps limit on the first segment at tt
SOURCE_OHM   = 50
WIRE_FF      = 15
FRAME_BITS   = 80

# The 8 reset instants of a code follow one another in one transient, each
# in a segment of 27 bit-clock cycles. por is asserted RESET_HOLD before the
# segment and released at its step, and bytes are read until CAPTURE_TIME
# after the last step, as a run of its own would read them. qck moves once
# about 0.6 ns after por is asserted (tt) and must then stand still.
SEGMENT      = CLOCK_PERIOD + CAPTURE_TIME + RESET_HOLD
SEGMENT_BITS = round(2 * SEGMENT / CLOCK_PERIOD)
BIT_COUNT    = SEGMENT_BITS * (POR_STEPS - 1) + FRAME_BITS

# Burst of the deskew line ends high after its fourth rise. The span after it
# covers the line's delay at each end code with margin at ss, and an edge
# still inside the line at the stop fails the bench.
DESKEW_SPAN  = {0: 5.0e-9, 127: 7.5e-9}

KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]
OUTPUTS   = [f"q{bit}" for bit in range(8)]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def vector(points):
    return "[ " + " ".join(f"{time:.7e} {volt:.4g}" for time, volt in points) + " ]"


def data_points(values, centres, vdd):
    points = [(0.0, values[0] * vdd)]
    level = values[0]
    for value, centre in zip(values, centres):
        if value != level:
            points += [(centre - CLOCK_EDGE / 2, level * vdd), (centre + CLOCK_EDGE / 2, value * vdd)]
            level = value
    points.append((1e-6, level * vdd))
    return points


def clock_rise(delay, cycle):
    """Mid-swing instant of a cke rise, the source shifted by the deskew delay."""
    return CLOCK_START + delay + cycle * CLOCK_PERIOD + CLOCK_EDGE / 2


def odd_clock(vdd):
    """cko source as a function of time, its ramps starting v(ckoshift) ns after zero."""
    since = "(time - v(ckoshift) * 1e-9)"
    phase = f"({since} - {CLOCK_PERIOD:.5e} * floor({since} / {CLOCK_PERIOD:.5e}))"
    fall_end = CLOCK_PERIOD / 2 + CLOCK_EDGE
    level = f"max(0, min(1, min({phase} / {CLOCK_EDGE:.3e}, ({fall_end:.5e} - {phase}) / {CLOCK_EDGE:.3e})))"
    return f"bcko cko_src 0 v = {vdd} * ({since} > 0 ? {level} : 0)"


def shift_lines(vdd, delays, bits):
    """Clocks shifted by the deskew delays of one code, de and do launched DATA_LEAD after their edges."""
    even_delay, odd_delay = delays
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    cycles = len(bits) // 2
    even = [clock_rise(even_delay, cycle) + DATA_LEAD for cycle in range(cycles)]
    odd = [clock_rise(odd_delay, cycle) + CLOCK_PERIOD / 2 + DATA_LEAD for cycle in range(cycles)]
    return [f"alter @vcke[pulse] = [ 0 {vdd} {CLOCK_START + even_delay:.5e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{high:.5e} {CLOCK_PERIOD:.5e} ]",
            f"alter @vckoshift[dc] = {(CLOCK_START + odd_delay + CLOCK_PERIOD / 2) * 1e9:.6f}",
            f"alter @vde[pwl] = {vector(data_points(bits[0::2], even, vdd))}",
            f"alter @vdo[pwl] = {vector(data_points(bits[1::2], odd, vdd))}"]


def segment_start(delay, step):
    """Release instant of step 0 moved to the segment of the given step."""
    return CLOCK_START + delay + POR_LEAD + step * SEGMENT


def release_instant(delay, step):
    return segment_start(delay, step) + step * CLOCK_PERIOD / POR_STEPS


def capture_end(delay, step):
    """Last instant read after a release, also the instant por is asserted again."""
    return segment_start(delay, step) + CLOCK_PERIOD + CAPTURE_TIME


def por_line(vdd, delay):
    points = [(0.0, vdd)]
    for step in range(POR_STEPS):
        release = release_instant(delay, step)
        points += [(release - CLOCK_EDGE / 2, vdd), (release + CLOCK_EDGE / 2, 0.0)]
        if step < POR_STEPS - 1:
            end = capture_end(delay, step)
            points += [(end, 0.0), (end + CLOCK_EDGE, vdd)]
    points.append((1e-6, points[-1][1]))
    return f"alter @vpor[pwl] = {vector(points)}"


def raw_path(workdir, index):
    return Path(workdir) / f"run{index:02d}.raw"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(settings, workdir, delays, bits):
    """Deserializer on clocks shifted by the deskew delays, one transient per code over all reset instants."""
    vdd = settings["vdd"]
    loads = "\n".join(
        f"cw_{net} {net} 0 {WIRE_FF}f\n"
        f"xload_{net} {net} 0 0 vbench vbench {net}_l sky130_fd_sc_hd__buf_1\n"
        f"cl_{net} {net}_l 0 2f"
        for net in OUTPUTS + ["qck"])
    saved = "v(qck_l) " + " ".join(f"v({net}_l)" for net in OUTPUTS) + " v(cke) v(de) i(vdut)"

    blocks = []
    for index, code in enumerate(DESKEW_CODES):
        blocks.append("\n".join(shift_lines(vdd, delays[code], bits)))
        blocks.append(f"{por_line(vdd, delays[code][0])}\n"
                      f"tran {MAX_STEP:.1e} {capture_end(delays[code][0], POR_STEPS - 1):.6e}\n"
                      f"write {raw_path(workdir, index)} {saved}\n"
                      "destroy all")

    return f"""* des2to8 framing on the deskew delays
.include {settings['header']}
.include {settings['netlist']}
.include {Path(workdir) / 'kitcells.spice'}

* supplies
vdut vdd_dut 0 {{vdd}}
vbench vbench 0 {{vdd}}

* bit clock through 50 ohm
* cko has no breakpoints, because its edges lie within a few ps of those of
* cke, and two breakpoints that close cut the time step to a tenth of their gap
vcke cke_src 0 pulse(0 {vdd} 1e-9 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} 0.5e-9 {CLOCK_PERIOD:.4e})
vckoshift ckoshift 0 1
{odd_clock(vdd)}
rcke cke_src cke {SOURCE_OHM}
rcko cko_src cko {SOURCE_OHM}
cw_cke cke 0 10f
cw_cko cko 0 10f

* slicer-like data from kit buffers
vde de_src 0 pwl(0 0 1e-6 0)
vdo do_src 0 pwl(0 0 1e-6 0)
rde de_src de_in {SOURCE_OHM}
rdo do_src do_in {SOURCE_OHM}
xde de_in 0 0 vbench vbench de sky130_fd_sc_hd__buf_2
xdo do_in 0 0 vbench vbench do sky130_fd_sc_hd__buf_2

* reset asserted between the swept releases
vpor por_src 0 pwl(0 {vdd} 1e-6 {vdd})
rpor por_src por {SOURCE_OHM}

xdut de do cke cko por q0 q1 q2 q3 q4 q5 q6 q7 qck vdd_dut 0 stelpa_des2to8

* gearbox inputs
{loads}

.option bypass=1 klu

.control
set num_threads=1
set filetype=binary
{chr(10).join(blocks)}
.endc
.end
"""


def deskew_deck(settings, workdir):
    """Deskew line at the end codes on the kit load, one clock burst each."""
    vdd = settings["vdd"]
    written = " ".join(f"v({node})" for node in deskew_sim.NODES)
    burst_end = deskew_sim.CLOCK_START + (deskew_sim.RISES - 1) * deskew_sim.CLOCK_PERIOD
    blocks = []
    for code in DESKEW_CODES:
        lines = deskew_sim.clock_lines(vdd, deskew_sim.RISES) + deskew_sim.code_lines(vdd, code)
        lines += [f"tran {deskew_sim.MAX_STEP:.3e} {burst_end + DESKEW_SPAN[code]:.4e}",
                  f"write {deskew_sim.raw_path(workdir, code)} {written}",
                  "destroy all"]
        blocks.append("\n".join(lines))
    text = deskew_sim.deck(settings, workdir, "\n\n".join(blocks), "kit")

    # KLU leaves the delays as they were to 0.01 ps and saves about a tenth of the run
    if ".option bypass=1\n" not in text:
        raise BenchError("deskew deck without its option line, KLU not set")
    return text.replace(".option bypass=1\n", ".option bypass=1 klu\n", 1)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deskew_delays(settings, workdir):
    """cke and cko delays of the deskew cell at each end code, as its sweep measures them."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kitcells.spice").write_text(stdcells.subcircuits(deskew_sim.KIT_CELLS))
    path = workdir / "deskew.sp"
    path.write_text(deskew_deck(settings, workdir))
    run_ngspice(path, workdir / "deskew.log")

    delays = {}
    for code in DESKEW_CODES:
        path = deskew_sim.raw_path(workdir, code)
        if not path.is_file():
            raise BenchError(f"{path.name} was not written")
        waves = read_raw(path)
        path.unlink()
        try:
            table = deskew_measure.burst_delays(waves["time"], waves["v(cki)"], waves["v(ckib)"],
                                                waves["v(cke)"], waves["v(cko)"], settings["vdd"] / 2)
        except deskew_measure.DeskewError as error:
            raise BenchError(f"deskew code {code}: {error}") from error
        delays[code] = (deskew_sim.measured_even(table), deskew_sim.measured_odd(table))
    return delays


def measure(waves, vdd, release, bits):
    time = waves["time"]
    outputs = [waves[f"v({net}_l)"] for net in OUTPUTS]
    result = des_measure.capture(time, outputs, waves["v(qck_l)"], vdd / 2, after=release)
    start, errors = des_measure.framing(result["words"], bits)

    first, last = result["edges"][0], result["edges"][-1]
    inside = (time >= first) & (time <= last)
    current = -np.trapezoid(waves["i(vdut)"][inside], time[inside]) / (last - first)

    cke = des_measure.crossings(time, waves["v(cke)"], vdd / 2, rising=True)
    de = des_measure.crossings(time, waves["v(de)"], vdd / 2, rising=True)
    de = np.concatenate([de, des_measure.crossings(time, waves["v(de)"], vdd / 2, rising=False)])
    launch = [move - cke[cke < move].max() for move in de if (cke < move).any()]
    if not launch:
        raise BenchError("no de edge after a cke edge")
    return {**result, "start": start, "errors": errors, "power": current * vdd,
            "launch": float(np.median(launch))}


def segments(waves, vdd, delay, bits):
    """One run for each reset instant, cut from the transient of one code.

    Each segment is framed against the bits sent from its own start, so its
    start is counted as in a transient of its own. qck must stand still
    through every reset, or the divider was not cleared.
    """
    runs = []
    begin = 0.0
    for step in range(POR_STEPS):
        release = release_instant(delay, step)
        end = capture_end(delay, step)
        part = des_measure.window(waves, begin, end)
        held = begin + RESET_SETTLE if step else begin
        des_measure.check_stopped(part["time"], part["v(qck_l)"], vdd / 2, held, release + CLOCK_PERIOD)
        sent = bits[step * SEGMENT_BITS:step * SEGMENT_BITS + FRAME_BITS]
        runs.append((release, measure(part, vdd, release, sent)))
        begin = end
    return runs


def main():
    settings = corner_settings()
    workdir = settings["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kitcells.spice").write_text(stdcells.subcircuits(KIT_CELLS))
    bits = des_measure.prbs7(BIT_COUNT)

    # deskew delays of the end codes at this corner
    delays = deskew_delays(settings, workdir / "deskew")

    path = workdir / "des2to8.sp"
    path.write_text(deck(settings, workdir, delays, bits))
    run_ngspice(path, workdir / "des2to8.log")

    runs = []
    for index, code in enumerate(DESKEW_CODES):
        path = raw_path(workdir, index)
        if not path.is_file():
            raise BenchError(f"{path.name} was not written")
        waves = read_raw(path)
        path.unlink()
        for release, run in segments(waves, settings["vdd"], delays[code][0], bits):
            print(f"# code {code}, cke and cko shifted {delays[code][0] * 1e12:.0f} and "
                  f"{delays[code][1] * 1e12:.0f} ps, release {release * 1e9:.4f} ns: "
                  f"start {run['start']}, errors {run['errors']}, bytes {len(run['words'])}, "
                  f"setup {run['setup'].min() * 1e12:.1f} ps, hold {run['hold'].min() * 1e12:.1f} ps, "
                  f"power {run['power'] * 1e6:.1f} uW, launch {run['launch'] * 1e12:.1f} ps")
            runs.append(run)

    figures = des_measure.summary(runs)
    figures["power_uw"] = max(run["power"] for run in runs) * 1e6
    figures["launch_delay_ps"] = float(np.median([run["launch"] for run in runs]) * 1e12)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, des_measure.CaptureError, RawFileError, OSError) as error:
        print(f"des2to8: {error}", file=sys.stderr)
        sys.exit(1)
