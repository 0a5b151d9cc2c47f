# ============================================================================
# deskew_sim.py  Short deskew runs for benches and the model
# ============================================================================

from pathlib import Path

from stelpa import deskew_measure, stdcells
from stelpa.bench import BenchError, run_ngspice
from stelpa.rawfile import read_raw

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

CLOCK_PERIOD = 1.25e-9
CLOCK_START  = 0.1e-9
CLOCK_EDGE   = 60e-12
CODE_EDGE    = 60e-12
SOURCE_OHM   = 50
MAX_STEP     = 10e-12

RISES        = 4
END_RISES    = 6
STOP_FACTOR  = 1.03
STOP_MARGIN  = 0.15e-9

# The lowest code of a run gets FIRST_SPAN after its burst, against 2.9 ns
# for code 0 at ss, and the highest code gets LAST_RATIO times the delay of
# the lowest, against 1.8 at ss. A run cut short fails its edge count.
FIRST_SPAN   = 5e-9
LAST_RATIO   = 2.0

# The first visits of codes 0 and 127 hold six cycles, so that their last
# whole period, where the supply power is taken, holds only edges sent at
# that code. The carries need only their code changes with edges in flight.
JUMPS        = (0, 127, 0, 64, 63, 16, 15, 112, 111, 0)
JUMP_CYCLES  = (6, 6, 4, 4, 4, 4, 4, 4, 4, 4)
DRAIN_TIME   = 4e-9

KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_1",
             "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_8"]
NODES     = ["cki", "ckib", "cke", "cko"]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def vector(points):
    return "[ " + " ".join(f"{time:.5e} {volt:.4g}" for time, volt in points) + " ]"


def pulse_points(vdd, inverted, rises=RISES):
    """A burst of rises at cki that stops high, ckib its complement."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = clock_points(vdd, rises - 1, inverted)
    start = CLOCK_START + (rises - 1) * CLOCK_PERIOD
    return points + [(start, low), (start + CLOCK_EDGE, high), (1e-6, high)]


def level_points(volt):
    return [(0.0, volt), (1e-6, volt)]


def clock_points(vdd, cycles, inverted):
    """A clock of the given cycles that then stops low (cki) or high (ckib)."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for cycle in range(cycles):
        start = CLOCK_START + cycle * CLOCK_PERIOD
        middle = start + CLOCK_PERIOD / 2
        points += [(start, low), (start + CLOCK_EDGE, high), (middle, high), (middle + CLOCK_EDGE, low)]
    return points


def jump_cycles():
    return sum(JUMP_CYCLES)


def jump_first_cycle(index):
    """Clock cycle in which the code of jump index is set."""
    return sum(JUMP_CYCLES[:index])


def jump_instant(index):
    """Code change of jump index, a third of a period after a cki rise."""
    return CLOCK_START + (jump_first_cycle(index) + 1 / 3) * CLOCK_PERIOD


def jump_stop():
    return CLOCK_START + jump_cycles() * CLOCK_PERIOD + DRAIN_TIME


def code_points(vdd, bit):
    level = JUMPS[0] >> bit & 1
    points = [(0.0, level * vdd)]
    for index, code in enumerate(JUMPS[1:], start=1):
        value = code >> bit & 1
        if value != level:
            start = jump_instant(index)
            points += [(start, level * vdd), (start + CODE_EDGE, value * vdd)]
            level = value
    points.append((jump_stop() + 1e-9, level * vdd))
    return points


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# the lane's next stage, or kit inverters of about its charge
LOADS = {
    "lane": """vvref vref 0 {0.7 * vddq}
vdin din 0 {0.7 * vddq + 0.2}
* taph and tapl at one level, as the tap DAC gives them at code 0
rtaph vbench tap 5k
rtapl tap 0 20k
vpor por 0 {vdd}
xslicer din vref cke cko tap tap de do vbench vbench 0 stelpa_slicer_pair
xdes de do cke cko por q0 q1 q2 q3 q4 q5 q6 q7 qck vbench 0 stelpa_des2to8""",
    "kit": """xload_e8 cke 0 0 vbench vbench load_e8 sky130_fd_sc_hd__inv_8
xload_o4 cko 0 0 vbench vbench load_o4 sky130_fd_sc_hd__inv_4
xload_o2 cko 0 0 vbench vbench load_o2 sky130_fd_sc_hd__inv_2
xload_o1 cko 0 0 vbench vbench load_o1 sky130_fd_sc_hd__inv_1""",
}


def deck(settings, workdir, control, load):
    """Deskew cell driven like the lane's clock receiver drives it, on the given load."""
    vdd = settings["vdd"]
    pulse = vector(pulse_points(vdd, False))[1:-1]
    pulse_inverted = vector(pulse_points(vdd, True))[1:-1]
    low = vector(level_points(0.0))[1:-1]
    codes = "\n".join(f"vc{bit} c{bit}_src 0 pwl({low})\n"
                      f"xc{bit} c{bit}_src 0 0 vbench vbench c{bit} sky130_fd_sc_hd__buf_1"
                      for bit in range(7))
    return f"""* deskew line, {load} load
.include {settings['header']}
.include {settings['netlist']}
.include {Path(workdir) / 'kitcells.spice'}

* supplies
vdut vdd_dut 0 {{vdd}}
vbench vbench 0 {{vdd}}

* clock pair through 50 ohm and kit clock buffers
vcki cki_src 0 pwl({pulse})
vckib ckib_src 0 pwl({pulse_inverted})
rcki cki_src cki_in {SOURCE_OHM}
rckib ckib_src ckib_in {SOURCE_OHM}
xcki cki_in 0 0 vbench vbench cki sky130_fd_sc_hd__clkbuf_4
xckib ckib_in 0 0 vbench vbench ckib sky130_fd_sc_hd__clkbuf_4
cw_cki cki 0 5f
cw_ckib ckib 0 5f

* code from kit buffers
{codes}

xdut cki ckib c0 c1 c2 c3 c4 c5 c6 cke cko vdd_dut 0 stelpa_deskew

* next stage on cke and cko, 30 fF of wire each
cw_cke cke 0 30f
cw_cko cko 0 30f
{LOADS[load]}

* Bypass skips devices whose terminals have not moved, most of the line
* and of the deserializer at any instant. Delays moved by less than 0.3 ps
* against a run without it.
.option bypass=1

.control
set num_threads=1
set filetype=binary
save cki ckib cke cko vdut#branch
{control}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Control blocks
# ----------------------------------------------------------------------------

def code_lines(vdd, code):
    return [f"alter @vc{bit}[pwl] = {vector(level_points(vdd if code >> bit & 1 else 0.0))}" for bit in range(7)]


def raw_path(workdir, code):
    return Path(workdir) / f"pulse{code:03d}.raw"


def long_raw_path(workdir, code):
    return Path(workdir) / f"long{code:03d}.raw"


def clock_lines(vdd, rises):
    return [f"alter @vcki[pwl] = {vector(pulse_points(vdd, False, rises))}",
            f"alter @vckib[pwl] = {vector(pulse_points(vdd, True, rises))}"]


def sweep_control(vdd, workdir, codes):
    """A short clock burst through the idle cell at each code, each from its own operating point.

    The two end codes run first with a longer burst, which sets the stop of
    every code and shows whether the short burst has settled, and then
    with the short burst like every other code.
    """
    return _bounded_control(vdd, workdir, set(codes) | {0, deskew_measure.CODES - 1}, END_RISES)


def table_control(vdd, workdir, codes, step=MAX_STEP):
    """A burst of RISES at each code, the lowest and highest run first to set the stops of the others."""
    return _bounded_control(vdd, workdir, codes, RISES, step)


def burst_stop(delay, rises=RISES):
    """End of a run whose last output rise comes delay (s) after the last cki rise of a burst."""
    return CLOCK_START + (rises - 1) * CLOCK_PERIOD + STOP_MARGIN + STOP_FACTOR * delay


def _bounded_control(vdd, workdir, codes, end_rises, step=MAX_STEP):
    """Bursts at codes, each run only as long as its burst needs.

    The lowest code runs first, with end_rises rises, to a fixed span after
    its burst. Its delay, taken in ngspice, bounds that of the highest code
    by LAST_RATIO, which runs next with end_rises rises. The two delays set
    the stop of every other code by linear interpolation. With end_rises
    other than RISES, the two end runs go to long_raw_path and both end
    codes run again with RISES rises.
    """
    codes = sorted(codes)
    first, last = codes[0], codes[-1]
    longer = end_rises != RISES
    level = vdd / 2
    written = " ".join(f"v({node})" for node in NODES)
    blocks = []

    # lowest and highest code
    for code, name in ((first, "first"), (last, "last")):
        lines = clock_lines(vdd, end_rises) + code_lines(vdd, code)
        if code == first:
            lines.append(f"tran {step:.3e} {burst_stop(0.0, end_rises) + FIRST_SPAN:.4e}")
        else:
            lines.append(f"let stop = {burst_stop(0.0, end_rises):.4e} + {STOP_FACTOR * LAST_RATIO:.4g} * $first")
            lines.append(f"tran {step:.3e} $&stop")
        for line, source, target in (("e", "cki", "cke"), ("o", "ckib", "cko")):
            lines.append(f"meas tran {name}_{line} trig v({source}) val={level:.4g} rise=1"
                         f" targ v({target}) val={level:.4g} rise=1")
            lines.append(f"set {name}_{line} = \"$&{name}_{line}\"")
        lines.append(f"let {name} = ${name}_e\nif ${name}_o > ${name}_e\n  let {name} = ${name}_o\nend")
        lines.append(f"set {name} = \"$&{name}\"")
        lines.append(f"write {(long_raw_path if longer else raw_path)(workdir, code)} {written}")
        lines.append("destroy all")
        blocks.append("\n".join(lines))

    # every other code, and the end codes again after a longer burst
    blocks.append("\n".join(clock_lines(vdd, RISES)))
    for code in codes if longer else codes[1:-1]:
        lines = code_lines(vdd, code)
        lines.append(f"let stop = {burst_stop(0.0):.4e} + {STOP_FACTOR}"
                     f" * ($first + {(code - first) / (last - first):.6f} * ($last - $first))")
        lines.append(f"tran {step:.3e} $&stop")
        lines.append(f"write {raw_path(workdir, code)} {written}")
        lines.append("destroy all")
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks)


def burst_control(vdd, workdir, stops, rises):
    """A burst through the idle cell at each code of stops, each run to its own stop (s).

    rises maps each code to the rises of its burst.
    """
    written = " ".join(f"v({node})" for node in NODES)
    blocks = []
    for code, stop in stops.items():
        lines = clock_lines(vdd, rises[code]) + code_lines(vdd, code)
        lines.append(f"tran {MAX_STEP:.3e} {stop:.4e}")
        lines.append(f"write {raw_path(workdir, code)} {written}")
        lines.append("destroy all")
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks)


def jump_control(vdd, workdir):
    """Large code changes on a running complementary clock, then a stop so the line drains."""
    lines = [f"alter @vcki[pwl] = {vector(clock_points(vdd, jump_cycles(), False))}",
             f"alter @vckib[pwl] = {vector(clock_points(vdd, jump_cycles(), True))}"]
    lines += [f"alter @vc{bit}[pwl] = {vector(code_points(vdd, bit))}" for bit in range(7)]
    lines.append(f"tran {MAX_STEP:.3e} {jump_stop():.4e}")
    lines.append(f"write {Path(workdir) / 'jumps.raw'} " + " ".join(f"v({node})" for node in NODES) + " i(vdut)")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _prepare(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kitcells.spice").write_text(stdcells.subcircuits(KIT_CELLS))
    return workdir


def _waves(path):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    waves = read_raw(path)
    path.unlink()
    return waves


def run(settings, workdir, codes, with_jumps, load):
    """One ngspice run: the burst sweep over codes and the end codes, then the code jumps if asked.

    Returns {code: (cke delays, cko delays)} with the delay of every rise of
    each burst of RISES in s, the same for the END_RISES bursts of the two
    end codes, and the waveforms of the jump run (None without it).
    """
    workdir = _prepare(workdir)
    codes = _checked_codes(set(codes) | {0, deskew_measure.CODES - 1})
    vdd = settings["vdd"]
    control = sweep_control(vdd, workdir, codes)
    if with_jumps:
        control += "\n\n" + jump_control(vdd, workdir)
    path = workdir / "deskew.sp"
    path.write_text(deck(settings, workdir, control, load))
    run_ngspice(path, workdir / "deskew.log")
    ends = _burst_delays(workdir, (codes[0], codes[-1]), vdd, long_raw_path)
    return (_burst_delays(workdir, codes, vdd), ends,
            _waves(workdir / "jumps.raw") if with_jumps else None)


def _checked_codes(codes):
    codes = sorted(set(codes))
    if not codes or codes[0] < 0 or codes[-1] >= deskew_measure.CODES:
        raise BenchError(f"codes must lie in 0 to {deskew_measure.CODES - 1}")
    return codes


def _burst_delays(workdir, codes, vdd, path=raw_path):
    delays = {}
    for code in codes:
        waves = _waves(path(workdir, code))
        try:
            delays[code] = deskew_measure.burst_delays(waves["time"], waves["v(cki)"], waves["v(ckib)"],
                                                       waves["v(cke)"], waves["v(cko)"], vdd / 2)
        except deskew_measure.DeskewError as error:
            raise BenchError(f"code {code}: {error}") from error
    return delays


def run_bursts(settings, workdir, stops, rises, load, leading):
    """One ngspice run of a burst at each code of stops, each to its own stop (s), with rises[code] rises.

    The runs stop once the first leading rises of both lines are out.
    Returns {code: (cke delays, cko delays)} of those rises.
    """
    workdir = _prepare(workdir)
    codes = _checked_codes(stops)
    vdd = settings["vdd"]
    path = workdir / "deskew.sp"
    path.write_text(deck(settings, workdir, burst_control(vdd, workdir, {code: stops[code] for code in codes}, rises),
                         load))
    run_ngspice(path, workdir / "deskew.log")
    delays = {}
    for code in codes:
        waves = _waves(raw_path(workdir, code))
        try:
            delays[code] = deskew_measure.leading_delays(waves["time"], waves["v(cki)"], waves["v(ckib)"],
                                                         waves["v(cke)"], waves["v(cko)"], vdd / 2, leading)
        except deskew_measure.DeskewError as error:
            raise BenchError(f"code {code}: {error}") from error
    return delays


def measured_even(delays):
    """cke delay of the last rise of a short burst, after RISES - 1 whole cycles."""
    return float(delays[0][RISES - 1])


def measured_odd(delays):
    """cko delay of the matching ckib rise, half a period earlier."""
    return float(delays[1][RISES - 2])


def delay_table(settings, workdir, load="kit", step=MAX_STEP):
    """Delay of every deskew code at the corner of settings, from one short ngspice run.

    settings holds corner (a name), vdd and vddq (V), and header and netlist
    (the signoff header and a netlist that holds stelpa_deskew, and also
    stelpa_slicer_pair and stelpa_des2to8 for load="lane"); workdir is a
    folder of the caller's own. The cell is driven through kit clock buffers
    and loaded by kit inverters of the lane's charge (load="kit", under a
    CPU minute at tt) or by the slicer pair and deserializer as the lane
    connects them (load="lane", about three times the CPU). The codes of
    deskew_measure.table_codes() are run and every other code is composed
    from them. The deskew bench prints, at its corner, how far such a
    kit-load table lies from its own table on the lane's load
    (model_table_error_ps). Delays are taken at vdd/2 at the cell's pins, on
    the last rise of a burst of four from rest, with the time step at most
    step (s). Returned keys:

      corner     settings["corner"]
      codes      [0, 1, ... 127]
      cke_s      cke rise less the cki rise that caused it, one per code (s)
      cko_s      cko rise less the ckib rise (the cki fall) that caused it (s)
      run_codes  the codes simulated, the others being composed

    Raises BenchError when ngspice fails or an edge is lost, doubled or still
    inside the line at the end of its run.
    """
    workdir = _prepare(workdir)
    run_codes = _checked_codes(deskew_measure.table_codes())
    vdd = settings["vdd"]
    path = workdir / "deskew.sp"
    path.write_text(deck(settings, workdir, table_control(vdd, workdir, run_codes, step), load))
    run_ngspice(path, workdir / "deskew.log")
    delays = _burst_delays(workdir, run_codes, vdd)

    even = deskew_measure.composed_table({code: measured_even(delays[code]) for code in run_codes})
    odd = deskew_measure.composed_table({code: measured_odd(delays[code]) for code in run_codes})
    deskew_measure.summary(even, odd)
    return {"corner": settings["corner"], "codes": list(range(deskew_measure.CODES)),
            "cke_s": even.tolist(), "cko_s": odd.tolist(), "run_codes": run_codes}
