#!/usr/bin/env python3
# ============================================================================
# deskew.py  Deskew delay of every code at one corner
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa import deskew_measure, deskew_sim  # noqa: E402
from stelpa.bench import BenchError, corner_settings  # noqa: E402
from stelpa.rawfile import RawFileError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# end codes and the carries of the fine bits into three coarse elements
LANE_CODES = (0, 15, 16, 63, 64, 111, 112, 127)
LANE_RISE  = 2
LANE_MATCH = 20e-12
SETTLE_PS  = 1.0


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def settle_spread(runs, ends):
    """Largest move of the last rise of an end code's short burst against the last rise of its long burst.

    Both are last rises, so the clock stops behind each in the same way and
    only the cycles from rest differ. A rise in the middle of the long burst
    has further edges behind it in the line and is not compared.
    """
    spread = 0.0
    for code in (0, deskew_measure.CODES - 1):
        (even, odd), (long_even, long_odd) = runs[code], ends[code]
        if even.size != deskew_sim.RISES or long_even.size <= deskew_sim.RISES:
            raise BenchError(f"code {code}: bursts of {even.size} and {long_even.size} rises cannot show settling")
        spread = max(spread, abs(long_even[-1] - deskew_sim.measured_even(runs[code])),
                     abs(long_odd[-1] - deskew_sim.measured_odd(runs[code])))
    return spread


def jump_figures(waves, vdd):
    """Edges lost, shortest high pulse, and supply power in the last whole period at codes 0 and 127."""
    time = waves["time"]
    rises = {node: deskew_measure.rises(time, waves[f"v({node})"], vdd / 2) for node in deskew_sim.NODES}
    lost = 0
    shortest = deskew_sim.CLOCK_PERIOD
    for source, target in (("cki", "cke"), ("ckib", "cko")):
        if rises[source].size != deskew_sim.jump_cycles():
            raise BenchError(f"{rises[source].size} {source} rises in the jump run, {deskew_sim.jump_cycles()} sent")
        lost = max(lost, abs(rises[source].size - rises[target].size))
        falls = deskew_measure.rises(time, -waves[f"v({target})"], -vdd / 2)
        for rise in rises[target]:
            later = falls[falls > rise]
            if later.size:
                shortest = min(shortest, later[0] - rise)

    power = {}
    for index, code in enumerate(deskew_sim.JUMPS):
        if code in power or code not in (0, deskew_measure.CODES - 1):
            continue
        start = rises["cki"][deskew_sim.jump_first_cycle(index + 1) - 2]
        window = (time >= start) & (time <= start + deskew_sim.CLOCK_PERIOD)
        charge = deskew_measure.supply_charge(time[window], waves["i(vdut)"][window])
        power[code] = charge * vdd / deskew_sim.CLOCK_PERIOD
    return lost, shortest, power


def lane_offsets(settings, workdir, kit):
    """Load offsets and their spread from a run on the lane's load at LANE_CODES, against the kit run.

    Each code runs the burst of its kit run, stopped once the second rise of
    both lines is out, and the offset is taken at that rise. On the tt run
    the offsets at the second rise matched those at the fourth within
    0.04 ps, and stopping there saves a third of the run on the lane's load.
    """
    index = LANE_RISE - 1
    stops = {}
    for code in LANE_CODES:
        delay = max(kit[code][0][index], kit[code][1][index])
        stops[code] = (deskew_sim.CLOCK_START + (LANE_RISE - 0.5) * deskew_sim.CLOCK_PERIOD
                       + deskew_sim.STOP_MARGIN + deskew_sim.STOP_FACTOR * delay)
    rises = {code: kit[code][0].size for code in LANE_CODES}
    lane = deskew_sim.run_bursts(settings, workdir, stops, rises, "lane", LANE_RISE)

    # a lost or doubled edge shifts the pairing by a period
    tables = [[table[code][line][index] for code in LANE_CODES] for table in (kit, lane) for line in (0, 1)]
    for kit_line, lane_line in ((tables[0], tables[2]), (tables[1], tables[3])):
        if np.max(np.abs(np.subtract(lane_line, kit_line))) > LANE_MATCH:
            raise BenchError("a rise on the lane's load lies more than "
                             f"{LANE_MATCH * 1e12:.0f} ps from its kit-load rise")
    return deskew_measure.load_offsets(*tables)


def composition_figures(kit):
    """Largest difference between the table composed from the composition codes and the full sweep, in ps."""
    figures = {}
    for name, measured in (("cke", deskew_sim.measured_even), ("cko", deskew_sim.measured_odd)):
        full = np.array([measured(kit[code]) for code in range(deskew_measure.CODES)])
        sampled = {code: full[code] for code in deskew_measure.composition_codes() + [deskew_measure.CODES - 1]}
        largest, step = deskew_measure.composition_error(deskew_measure.composed_table(sampled), full)
        figures[f"composition_error_{name}_ps"] = largest * 1e12
        figures[f"composition_step_error_{name}_ps"] = step * 1e12
    return figures


def main():
    settings = corner_settings()
    workdir = settings["dir"]
    vdd = settings["vdd"]

    # STELPA_DESKEW_FULL runs every code, for make deskew-sweep outside CI
    full = os.environ.get("STELPA_DESKEW_FULL", "") not in ("", "0")
    codes = range(deskew_measure.CODES) if full else deskew_measure.composition_codes()

    # composition codes, end codes and code jumps on kit inverters of the lane's charge
    kit, ends, waves = deskew_sim.run(settings, workdir / "kit", codes, True, "kit")
    settle = settle_spread(kit, ends)
    if settle * 1e12 > SETTLE_PS:
        raise BenchError(f"the measured rise differs by {settle * 1e12:.2f} ps from the last of a long burst")
    kit_even = deskew_measure.composed_table({code: deskew_sim.measured_even(kit[code]) for code in kit})
    kit_odd = deskew_measure.composed_table({code: deskew_sim.measured_odd(kit[code]) for code in kit})

    # the slicer pair and deserializer as the lane connects them, at a few codes
    offset_even, offset_odd, spread = lane_offsets(settings, workdir / "lane", kit)

    # table on the lane's load
    even = kit_even + offset_even
    odd = kit_odd + offset_odd
    # the short kit-load table of the model and lane benches, against the table above
    sampled = deskew_measure.table_codes()
    model_error = max(np.max(np.abs(deskew_measure.composed_table({code: kit_table[code] for code in sampled})
                                    - table))
                      for kit_table, table in ((kit_even, even), (kit_odd, odd)))

    lost, shortest, power = jump_figures(waves, vdd)

    (workdir / "deskew_table.csv").write_text(deskew_measure.table_csv(settings["corner"], even, odd))
    for name, value in deskew_measure.summary(even, odd).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"composition_codes = {len(kit)}")
    print(f"settle_spread_ps = {settle * 1e12:.3g}")
    print(f"load_offset_cke_ps = {offset_even * 1e12:.3g}")
    print(f"load_offset_cko_ps = {offset_odd * 1e12:.3g}")
    print(f"load_error_spread_ps = {spread * 1e12:.3g}")
    print(f"model_table_error_ps = {model_error * 1e12:.3g}")
    print(f"lost_edges = {lost}")
    print(f"shortest_pulse_ps = {shortest * 1e12:.4g}")
    print(f"power_code0_uw = {power[0] * 1e6:.4g}")
    print(f"power_code127_uw = {power[deskew_measure.CODES - 1] * 1e6:.4g}")
    if full:
        for name, value in composition_figures(kit).items():
            print(f"{name} = {value:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, deskew_measure.DeskewError, RawFileError, OSError, KeyError, ValueError) as error:
        print(f"deskew: {error}", file=sys.stderr)
        sys.exit(1)
