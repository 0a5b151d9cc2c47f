#!/usr/bin/env python3
# ============================================================================
# des2to8.py  Deserializer framing over reset instant and deskew
# ============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa import des_measure, deskew_sim, stdcells  # noqa: E402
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
MAX_STEP     = 20e-12
SOURCE_OHM   = 50
WIRE_FF      = 15
BIT_COUNT    = 80

KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]
OUTPUTS   = [f"q{bit}" for bit in range(8)]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def vector(points):
    return "[ " + " ".join(f"{time:.5e} {volt:.4g}" for time, volt in points) + " ]"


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


def shift_lines(vdd, delays, bits):
    """Clocks shifted by the deskew delays of one code, de and do launched DATA_LEAD after their edges."""
    even_delay, odd_delay = delays
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    cycles = len(bits) // 2
    even = [clock_rise(even_delay, cycle) + DATA_LEAD for cycle in range(cycles)]
    odd = [clock_rise(odd_delay, cycle) + CLOCK_PERIOD / 2 + DATA_LEAD for cycle in range(cycles)]
    lines = []
    for name, start in (("cke", CLOCK_START + even_delay), ("cko", CLOCK_START + odd_delay + CLOCK_PERIOD / 2)):
        lines.append(f"alter @v{name}[pulse] = [ 0 {vdd} {start:.5e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                     f"{high:.5e} {CLOCK_PERIOD:.5e} ]")
    lines.append(f"alter @vde[pwl] = {vector(data_points(bits[0::2], even, vdd))}")
    lines.append(f"alter @vdo[pwl] = {vector(data_points(bits[1::2], odd, vdd))}")
    return lines


def release_instant(delay, step):
    return CLOCK_START + delay + POR_LEAD + step * CLOCK_PERIOD / POR_STEPS


def stop_time(delay):
    return release_instant(delay, POR_STEPS) + CAPTURE_TIME


def por_line(vdd, release):
    points = [(0.0, vdd), (release - CLOCK_EDGE / 2, vdd), (release + CLOCK_EDGE / 2, 0.0), (1e-6, 0.0)]
    return f"alter @vpor[pwl] = {vector(points)}"


def raw_path(workdir, index):
    return Path(workdir) / f"run{index:02d}.raw"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(settings, workdir, delays, bits):
    """Deserializer on clocks shifted by the deskew delays, one transient per code and reset instant."""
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
        for step in range(POR_STEPS):
            blocks.append(f"{por_line(vdd, release_instant(delays[code][0], step))}\n"
                          f"tran {MAX_STEP:.1e} {stop_time(delays[code][0]):.4e}\n"
                          f"write {raw_path(workdir, index * POR_STEPS + step)} {saved}\n"
                          "destroy all")

    return f"""* des2to8 framing on the deskew delays
.include {settings['header']}
.include {settings['netlist']}
.include {Path(workdir) / 'kitcells.spice'}

* supplies
vdut vdd_dut 0 {{vdd}}
vbench vbench 0 {{vdd}}

* bit clock through 50 ohm
vcke cke_src 0 pulse(0 {vdd} 1e-9 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} 0.5e-9 {CLOCK_PERIOD:.4e})
vcko cko_src 0 pulse(0 {vdd} 1e-9 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} 0.5e-9 {CLOCK_PERIOD:.4e})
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

* reset released at the swept instant
vpor por_src 0 pwl(0 {vdd} 1e-6 {vdd})
rpor por_src por {SOURCE_OHM}

xdut de do cke cko por q0 q1 q2 q3 q4 q5 q6 q7 qck vdd_dut 0 stelpa_des2to8

* gearbox inputs
{loads}

.option bypass=1

.control
set num_threads=1
set filetype=binary
{chr(10).join(blocks)}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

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


def main():
    settings = corner_settings()
    workdir = settings["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kitcells.spice").write_text(stdcells.subcircuits(KIT_CELLS))
    bits = des_measure.prbs7(BIT_COUNT)

    # deskew delays of the end codes at this corner
    table, _ = deskew_sim.run(settings, workdir / "deskew", DESKEW_CODES, False, "kit")
    delays = {code: (deskew_sim.measured_even(table[code]), deskew_sim.measured_odd(table[code]))
              for code in DESKEW_CODES}

    path = workdir / "des2to8.sp"
    path.write_text(deck(settings, workdir, delays, bits))
    run_ngspice(path, workdir / "des2to8.log")

    runs = []
    for index, code in enumerate(DESKEW_CODES):
        for step in range(POR_STEPS):
            release = release_instant(delays[code][0], step)
            path = raw_path(workdir, index * POR_STEPS + step)
            run = measure(read_raw(path), settings["vdd"], release, bits)
            path.unlink()
            print(f"# code {code}, cke and cko shifted {delays[code][0] * 1e12:.0f} and "
                  f"{delays[code][1] * 1e12:.0f} ps, release {release * 1e9:.4f} ns: "
                  f"start {run['start']}, errors {run['errors']}, bytes {len(run['words'])}")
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
