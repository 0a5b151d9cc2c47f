#!/usr/bin/env python3
# ============================================================================
# des2to8.py  Deserializer framing over reset instant and deskew
# ============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa import des_measure, stdcells  # noqa: E402
from stelpa.bench import BenchError, corner_settings, run_ngspice  # noqa: E402
from stelpa.rawfile import RawFileError, read_raw  # noqa: E402

# ----------------------------------------------------------------------------
# Timing of the bench
# ----------------------------------------------------------------------------

CLOCK_PERIOD = 1.25e-9
CLOCK_START = 0.5e-9
CLOCK_EDGE = 80e-12
DATA_LEAD = 150e-12
CLOCK_SHIFTS = (0.0, 1.1e-9)
POR_FIRST = 9.0e-9
POR_STEPS = 8
STOP_TIME = 40e-9
SOURCE_OHM = 50
WIRE_FF = 15
BIT_COUNT = 80

KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]
OUTPUTS = [f"q{bit}" for bit in range(8)]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def clock_rise(shift, cycle):
    """Mid-swing instant of the cke rising edge of one cycle."""
    return CLOCK_START + shift + cycle * CLOCK_PERIOD + CLOCK_EDGE / 2


def pwl_points(values, centres, vdd):
    points = [(0.0, values[0] * vdd)]
    level = values[0]
    for value, centre in zip(values, centres):
        if value != level:
            points += [(centre - CLOCK_EDGE / 2, level * vdd), (centre + CLOCK_EDGE / 2, value * vdd)]
            level = value
    return " ".join(f"{time:.4e} {volt:.4g}" for time, volt in points)


def deck(settings, workdir, shift, release, bits):
    vdd = settings["vdd"]
    cycles = len(bits) // 2
    even_centres = [clock_rise(shift, cycle) + DATA_LEAD for cycle in range(cycles)]
    odd_centres = [centre + CLOCK_PERIOD / 2 for centre in even_centres]
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    loads = "\n".join(
        f"cw_{net} {net} 0 {WIRE_FF}f\n"
        f"xload_{net} {net} 0 0 vbench vbench {net}_l sky130_fd_sc_hd__buf_1\n"
        f"cl_{net} {net}_l 0 2f"
        for net in OUTPUTS + ["qck"])
    return f"""* des2to8 framing run
.include {settings['header']}
.include {settings['netlist']}
.include {workdir / 'kitcells.spice'}

* supplies
vdut vdd_dut 0 {{vdd}}
vbench vbench 0 {{vdd}}

* bit clock through 50 ohm
vcke cke_src 0 pulse(0 {vdd} {CLOCK_START + shift:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.4e} {CLOCK_PERIOD:.4e})
vcko cko_src 0 pulse(0 {vdd} {CLOCK_START + shift + CLOCK_PERIOD / 2:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.4e} {CLOCK_PERIOD:.4e})
rcke cke_src cke {SOURCE_OHM}
rcko cko_src cko {SOURCE_OHM}
cw_cke cke 0 10f
cw_cko cko 0 10f

* slicer-like data from kit buffers
vde de_src 0 pwl({pwl_points(bits[0::2], even_centres, vdd)})
vdo do_src 0 pwl({pwl_points(bits[1::2], odd_centres, vdd)})
rde de_src de_in {SOURCE_OHM}
rdo do_src do_in {SOURCE_OHM}
xde de_in 0 0 vbench vbench de sky130_fd_sc_hd__buf_2
xdo do_in 0 0 vbench vbench do sky130_fd_sc_hd__buf_2

* reset released at the swept instant
vpor por_src 0 pwl(0 {vdd} {release - CLOCK_EDGE / 2:.4e} {vdd} {release + CLOCK_EDGE / 2:.4e} 0)
rpor por_src por {SOURCE_OHM}

xdut de do cke cko por q0 q1 q2 q3 q4 q5 q6 q7 qck vdd_dut 0 stelpa_des2to8

* gearbox inputs
{loads}

.tran 20p {STOP_TIME:.3e}
.control
set num_threads=1
set filetype=binary
run
write {workdir / 'run.raw'} v(qck_l) {' '.join(f'v({net}_l)' for net in OUTPUTS)} v(cke) v(de) i(vdut)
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

    runs = []
    for shift in CLOCK_SHIFTS:
        for step in range(POR_STEPS):
            release = POR_FIRST + step * CLOCK_PERIOD / POR_STEPS
            path = workdir / "run.sp"
            path.write_text(deck(settings, workdir, shift, release, bits))
            run_ngspice(path, workdir / f"run_{len(runs)}.log")
            run = measure(read_raw(workdir / "run.raw"), settings["vdd"], release, bits)
            (workdir / "run.raw").unlink()
            print(f"# shift {shift * 1e12:.0f} ps, release {release * 1e9:.4f} ns: start {run['start']}, "
                  f"errors {run['errors']}, bytes {len(run['words'])}")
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
