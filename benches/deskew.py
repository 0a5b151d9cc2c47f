#!/usr/bin/env python3
# ============================================================================
# deskew.py  Deskew delay of every code at one corner
# ============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa import deskew_measure, stdcells  # noqa: E402
from stelpa.bench import BenchError, corner_settings, run_ngspice  # noqa: E402
from stelpa.rawfile import read_raw  # noqa: E402

# ----------------------------------------------------------------------------
# Timing of the bench
# ----------------------------------------------------------------------------

CLOCK_PERIOD = 1.25e-9
CLOCK_START = 0.1e-9
CLOCK_EDGE = 60e-12
CODE_EDGE = 60e-12
SOURCE_OHM = 50

BURST_CYCLES = 5
ANCHOR_STOP = 12e-9
STOP_MARGIN = 1.0e-9
EDGES = 2
MAX_STEP = 10e-12

JUMPS = (0, 127, 0, 64, 63, 16, 15, 112, 111, 0)
CYCLES_PER_JUMP = 8
DRAIN_TIME = 6e-9

SETTLE_PS = 2.0
END_CODES = (0, deskew_measure.CODES - 1)

KIT_CELLS = [
    "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_4",
    "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_8",
]
NODES = ["cki", "ckib", "cke", "cko"]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def clock_pwl(vdd, cycles, inverted):
    """A clock of the given cycles that then stops low (cki) or high (ckib)."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for cycle in range(cycles):
        start = CLOCK_START + cycle * CLOCK_PERIOD
        middle = start + CLOCK_PERIOD / 2
        points += [(start, low), (start + CLOCK_EDGE, high), (middle, high), (middle + CLOCK_EDGE, low)]
    return " ".join(f"{time:.5e} {volt:.4g}" for time, volt in points)


def jump_cycles():
    return len(JUMPS) * CYCLES_PER_JUMP


def code_pwl(vdd, bit):
    """One code bit through the jumps, each applied a third of a period after a cki rise."""
    level = JUMPS[0] >> bit & 1
    points = [(0.0, level * vdd)]
    for index, code in enumerate(JUMPS[1:], start=1):
        value = code >> bit & 1
        if value != level:
            start = CLOCK_START + (index * CYCLES_PER_JUMP + 1 / 3) * CLOCK_PERIOD
            points += [(start, level * vdd), (start + CODE_EDGE, value * vdd)]
            level = value
    return " ".join(f"{time:.5e} {volt:.4g}" for time, volt in points)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def loads(real):
    """Clock inputs of the slicer pair and deserializer, or kit inverters of equal charge."""
    if real:
        return f"""vdin din 0 {{0.7 * vddq}}
vvref vref 0 {{0.7 * vddq}}
ritap vbench itap 20k
vpor por 0 0
xslicer din vref cke cko itap slicer_even slicer_odd vbench 0 stelpa_slicer_pair
xdes slicer_even slicer_odd cke cko por q0 q1 q2 q3 q4 q5 q6 q7 qck vbench 0 stelpa_des2to8"""
    return """xload_e8 cke 0 0 vbench vbench load_e8 sky130_fd_sc_hd__inv_8
xload_o4 cko 0 0 vbench vbench load_o4 sky130_fd_sc_hd__inv_4
xload_o2 cko 0 0 vbench vbench load_o2 sky130_fd_sc_hd__inv_2
xload_o1 cko 0 0 vbench vbench load_o1 sky130_fd_sc_hd__inv_1"""


def deck(settings, workdir, clock_cycles, code_sources, real_loads, control):
    vdd = settings["vdd"]
    codes = "\n".join(f"{code_sources[bit]}\nxc{bit} c{bit}_src 0 0 vbench vbench c{bit} sky130_fd_sc_hd__buf_1"
                      for bit in range(7))
    return f"""* deskew delay run
.include {settings['header']}
.include {settings['netlist']}
.include {workdir / 'kitcells.spice'}

* supplies
vdut vdd_dut 0 {{vdd}}
vbench vbench 0 {{vdd}}

* complementary 800 MHz through 50 ohm and kit clock buffers
vcki cki_src 0 pwl({clock_pwl(vdd, clock_cycles, False)})
vckib ckib_src 0 pwl({clock_pwl(vdd, clock_cycles, True)})
rcki cki_src cki_in {SOURCE_OHM}
rckib ckib_src ckib_in {SOURCE_OHM}
xcki cki_in 0 0 vbench vbench cki sky130_fd_sc_hd__clkbuf_4
xckib ckib_in 0 0 vbench vbench ckib sky130_fd_sc_hd__clkbuf_4
cw_cki cki 0 5f
cw_ckib ckib 0 5f

* code from kit buffers
{codes}

xdut cki ckib c0 c1 c2 c3 c4 c5 c6 cke cko vdd_dut 0 stelpa_deskew

* next stage, 30 fF of wire each
cw_cke cke 0 30f
cw_cko cko 0 30f
{loads(real_loads)}

.control
set num_threads=1
set filetype=binary
save cki ckib cke cko vdut#branch
{control}
.endc
.end
"""


def burst_deck(settings, workdir, codes, real_loads, stops):
    """Each code on its own, from a clean start, with a burst that stops."""
    vdd = settings["vdd"]
    blocks = []
    for code, stop in zip(codes, stops):
        lines = [f"alter vc{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(7)]
        lines.append(f"tran {MAX_STEP:.3e} {stop:.4e}")
        lines.append(f"write {workdir / f'burst{code:03d}.raw'} " + " ".join(f"v({node})" for node in NODES)
                     + " i(vdut)")
        lines.append("destroy all")
        blocks.append("\n".join(lines))
    sources = [f"vc{bit} c{bit}_src 0 dc 0" for bit in range(7)]
    return deck(settings, workdir, BURST_CYCLES, sources, real_loads, "\n\n".join(blocks))


def jump_deck(settings, workdir):
    """Large code changes on a running clock, then a stop so the line drains."""
    vdd = settings["vdd"]
    stop = CLOCK_START + jump_cycles() * CLOCK_PERIOD + DRAIN_TIME
    control = (f"tran {MAX_STEP:.3e} {stop:.4e}\n"
               f"write {workdir / 'jumps.raw'} " + " ".join(f"v({node})" for node in NODES))
    sources = [f"vc{bit} c{bit}_src 0 pwl({code_pwl(vdd, bit)})" for bit in range(7)]
    return deck(settings, workdir, jump_cycles(), sources, False, control)


def stop_times(codes, first, last):
    """Run length of each code from the end-code delays, with margin."""
    final_rise = CLOCK_START + (BURST_CYCLES - 1) * CLOCK_PERIOD
    return [final_rise + 1.1 * (first + (last - first) * code / (deskew_measure.CODES - 1)) + STOP_MARGIN
            for code in codes]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_rises(path, vdd):
    waves = read_raw(path)
    path.unlink()
    rises = {node: deskew_measure.rises(waves["time"], waves[f"v({node})"], vdd / 2) for node in NODES}
    return waves, rises


def burst_delays(workdir, vdd, codes):
    """cke and cko delays (s), supply power (W) and the largest edge spread of each burst."""
    even, odd, power, spread = [], [], [], 0.0
    for code in codes:
        waves, rises = read_rises(workdir / f"burst{code:03d}.raw", vdd)
        time = waves["time"]

        # the burst must have left the line, or the pairing from the end would slip a period
        if waves["v(cke)"][-1] > vdd / 2 or waves["v(cko)"][-1] < vdd / 2:
            raise BenchError(f"code {code}: the clock burst has not left the line at {time[-1] * 1e9:.1f} ns")
        for result, source, target in ((even, "cki", "cke"), (odd, "ckib", "cko")):
            # a cold line may lose its first pulse, which the pairing from the end allows
            if rises[source].size != BURST_CYCLES or rises[target].size < BURST_CYCLES - 1:
                raise BenchError(f"code {code}: {rises[target].size} {target} rises from "
                                 f"{rises[source].size} {source} rises")
            delay, moved = deskew_measure.edge_delay(rises[source], rises[target], EDGES)
            result.append(delay)
            spread = max(spread, moved)

        # supply power over the last whole clock period of the burst
        start = rises["cki"][-2]
        window = (time >= start) & (time <= start + CLOCK_PERIOD)
        charge = -np.trapezoid(waves["i(vdut)"][window], time[window])
        power.append(charge * vdd / CLOCK_PERIOD)
    return even, odd, power, spread


def jump_figures(workdir, vdd):
    """Edges lost and shortest high pulse at cke and cko over the code jumps."""
    waves, rises = read_rises(workdir / "jumps.raw", vdd)
    lost = 0
    shortest = CLOCK_PERIOD
    for source, target in (("cki", "cke"), ("ckib", "cko")):
        if rises[source].size != jump_cycles():
            raise BenchError(f"{rises[source].size} {source} rises in the jump run, {jump_cycles()} sent")
        lost = max(lost, abs(rises[source].size - rises[target].size))
        falls = deskew_measure.rises(waves["time"], -waves[f"v({target})"], -vdd / 2)
        for rise in rises[target]:
            later = falls[falls > rise]
            if later.size:
                shortest = min(shortest, later[0] - rise)
    return lost, shortest


def main():
    settings = corner_settings()
    workdir = settings["dir"]
    vdd = settings["vdd"]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kitcells.spice").write_text(stdcells.subcircuits(KIT_CELLS))

    # end codes from a clean start, on kit loads and on the real next stage
    runs = {}
    for name, real in (("kit", False), ("real", True)):
        path = workdir / f"deskew_{name}.sp"
        path.write_text(burst_deck(settings, workdir, END_CODES, real, [ANCHOR_STOP] * len(END_CODES)))
        run_ngspice(path, workdir / f"deskew_{name}.log")
        runs[name] = burst_delays(workdir, vdd, END_CODES)
    kit_even, kit_odd, power, _ = runs["kit"]
    real_even, real_odd, _, _ = runs["real"]
    load_error = max(abs(real - kit) for real, kit in zip(real_even + real_odd, kit_even + kit_odd))

    # every code, each run only as long as its burst needs
    codes = range(deskew_measure.CODES)
    first = max(kit_even[0], kit_odd[0])
    last = max(kit_even[-1], kit_odd[-1])
    path = workdir / "deskew_sweep.sp"
    path.write_text(burst_deck(settings, workdir, codes, False, stop_times(codes, first, last)))
    run_ngspice(path, workdir / "deskew_sweep.log")
    even, odd, _, spread = burst_delays(workdir, vdd, codes)
    if spread * 1e12 > SETTLE_PS:
        raise BenchError(f"delay still moves by {spread * 1e12:.1f} ps between the last edges")

    # large code changes with the clock running
    path = workdir / "deskew_jumps.sp"
    path.write_text(jump_deck(settings, workdir))
    run_ngspice(path, workdir / "deskew_jumps.log")
    lost, shortest = jump_figures(workdir, vdd)

    (workdir / "deskew_table.csv").write_text(deskew_measure.table_csv(settings["corner"], even, odd))
    for name, value in deskew_measure.summary(even, odd).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"settle_spread_ps = {spread * 1e12:.3g}")
    print(f"load_error_ps = {load_error * 1e12:.3g}")
    print(f"lost_edges = {lost}")
    print(f"shortest_pulse_ps = {shortest * 1e12:.4g}")
    print(f"power_code0_uw = {power[0] * 1e6:.4g}")
    print(f"power_code127_uw = {power[1] * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, deskew_measure.DeskewError, OSError, KeyError, ValueError) as error:
        print(f"deskew: {error}", file=sys.stderr)
        sys.exit(1)
