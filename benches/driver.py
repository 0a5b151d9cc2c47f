#!/usr/bin/env python3
# ============================================================================
# driver.py  Mux, predriver and POD driver into the channel
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa import channel, driver_measure, stdcells  # noqa: E402
from stelpa.bench import BenchError, corner_settings, run_ngspice  # noqa: E402
from stelpa.driver_measure import DriverMeasureError  # noqa: E402
from stelpa.rawfile import RawFileError, read_raw  # noqa: E402

# ----------------------------------------------------------------------------
# Timing and loads
# ----------------------------------------------------------------------------

UI            = 625e-12
CLOCK_PERIOD  = 2 * UI
CLOCK_EDGE    = 83e-12
FIRST_BIT     = 2.0e-9
DATA_EDGE     = 50e-12
BUFFER_LEAD   = 100e-12
SOURCE_OHM    = 50
NEIGHBOUR_OHM = 40
TRAN_STEP     = 5e-12

# Bit 0 first: long runs for the settled levels and the edges, isolated
# bits, then a 1010 run long enough for the channel's reflections to settle.
RUN_BITS   = 12
DUTY_PAIRS = 12
PATTERN = ([0] * RUN_BITS + [1] * RUN_BITS + [0] * RUN_BITS + [1] + [0] * 7 + [1] * 8 + [0] + [1] * 7
           + [0, 1] * DUTY_PAIRS + [1] * RUN_BITS + [0] * 4)

RISE_BIT   = RUN_BITS
FALL_BIT   = 2 * RUN_BITS
DUTY_FIRST = 3 * RUN_BITS + 24
DUTY_LAST  = DUTY_FIRST + 2 * DUTY_PAIRS
STOP_TIME  = FIRST_BIT + (len(PATTERN) + 1) * UI

# The pad levels are read over the last 400 ps of a long run.
SETTLE_SPAN = 400e-12
# The first pulses of the 1010 run still carry the reflection of the run
# before it, so the duty figure starts after the channel's round trip.
DUTY_SKIP_BITS = 6

PULL_UP = ["xmpu1", "xmpu2", "xmpu3"]
PULL_DOWN = ["xmda", "xmdb", "xmdd"]
PFET = "msky130_fd_pr__pfet_01v8"
NFET = "msky130_fd_pr__nfet_01v8"
KIT_CELLS = ["sky130_fd_sc_hd__buf_2"]


def bit_start(index):
    return FIRST_BIT + index * UI


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def half_rate_pwl(bits, first_change, vdd):
    """PWL text of one serializer output, changing once every clock period."""
    points = [(0.0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = first_change + index * CLOCK_PERIOD
            points += [(at, bits[index - 1] * vdd), (at + DATA_EDGE, bits[index] * vdd)]
    return " ".join(f"{time:.5e} {volt:.4g}" for time, volt in points)


def supplies_and_sources(settings):
    vdd = settings["vdd"]
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    start = FIRST_BIT - CLOCK_PERIOD - CLOCK_EDGE / 2
    # de carries the even bits and changes in the middle of the ck800 low
    # phase, do the odd bits in the middle of the high phase.
    de_change = FIRST_BIT - UI / 2 - BUFFER_LEAD
    do_change = FIRST_BIT + UI / 2 - BUFFER_LEAD
    return f"""
* supplies of the slice under test, the bench buffers and the neighbours
vvdd   vdd   0 {{vdd}}
vvddq  vddq  0 {{vddq}}
vbuf   vbuf  0 {{vdd}}
vnbq   vnbq  0 {{vddq}}

* forwarded 800 MHz clock through 50 ohm
vck   ck_src  0 pulse(0 {vdd} {start:.5e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.5e} {CLOCK_PERIOD:.5e})
vckb  ckb_src 0 pulse({vdd} 0 {start:.5e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.5e} {CLOCK_PERIOD:.5e})
rck   ck_src  ck800  {SOURCE_OHM}
rckb  ckb_src ck800b {SOURCE_OHM}

* bias through the bias cell, as in the lane, from a 50 uA Norton source;
* its other outputs into diode loads on the bench supplies
ibias_bench vbuf iin 50u
rbias_bench vbuf iin 1meg
xbias iin ickrx drv_bias itxckp itxckn vdd 0 stelpa_bias
xload_ickrx ickrx ickrx vbuf vbuf sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_itxckp itxckp itxckp vnbq vnbq sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_itxckn itxckn itxckn vnbq vnbq sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* serializer outputs through kit buffers
vde   de_src 0 pwl({half_rate_pwl(PATTERN[0::2], de_change, vdd)})
vdo   do_src 0 pwl({half_rate_pwl(PATTERN[1::2], do_change, vdd)})
rde   de_src de_in {SOURCE_OHM}
rdo   do_src do_in {SOURCE_OHM}
xbufe de_in 0 0 vbuf vbuf de sky130_fd_sc_hd__buf_2
xbufo do_in 0 0 vbuf vbuf do sky130_fd_sc_hd__buf_2
cw_de de 0 10f
cw_do do 0 10f
"""


def device_vectors():
    names = [f"@m.xdrv.{device}.{PFET}[id]" for device in PULL_UP]
    names += [f"@m.xdrv.{device}.{NFET}[id]" for device in PULL_DOWN]
    return names


def pattern_deck(settings, workdir):
    saved = ["v(pad)", "v(far)", "v(xmux.sel)", "v(xdrv.gpu)", "i(vvdd)", "i(vvddq)"] + device_vectors()
    return f"""* driver pattern into the channel at {settings['corner']}
.include {settings['header']}
.include {settings['netlist']}
.include {workdir / 'kitcells.spice'}
.include {workdir / 'channel.spice'}
{supplies_and_sources(settings)}
* device under test
xmux de do ck800 ck800b pu pdn drv_bias vdd vddq 0 stelpa_mux2pdrv
xdrv pu pdn pad vddq 0 stelpa_poddrv
xpad pad vddq 0 stelpa_pad

* quiet neighbours held high through 40 ohm
rnb1  vnbq near_a1 {NEIGHBOUR_OHM}
rnb2  vnbq near_a2 {NEIGHBOUR_OHM}
xpad_near_a1 near_a1 vnbq 0 stelpa_pad
xpad_near_a2 near_a2 vnbq 0 stelpa_pad

* victim in the middle of the three coupled lines
xchannel near_a1 pad near_a2 far_a1 far far_a2 0 {channel.DQ_SUBCKT}

* far-end pads and terminations
xpad_far  far vddq 0 stelpa_pad
xterm_far far vddq stelpa_term
xpad_far_a1  far_a1 vnbq 0 stelpa_pad
xpad_far_a2  far_a2 vnbq 0 stelpa_pad
xterm_far_a1 far_a1 vnbq stelpa_term
xterm_far_a2 far_a2 vnbq stelpa_term

.tran {TRAN_STEP:.1e} {STOP_TIME:.5e} 0 {TRAN_STEP:.1e}
.control
set num_threads=1
set filetype=binary
save {' '.join(saved)}
run
write {workdir / 'pattern.raw'} {' '.join(saved)}
.endc
.end
"""


def resistance_deck(settings, workdir):
    # Each copy holds its pad at the low level (0.4 VDDQ) or at the middle
    # of the eye (0.7 VDDQ).
    return f"""* driver DC resistance at {settings['corner']}
.include {settings['header']}
.include {settings['netlist']}
vronq  ronq  0 {{vddq}}
vgon   gon   0 0
vgoff  goff  0 {{vddq}}
vpulo  pulo  0 {{0.4*vddq}}
vpumid pumid 0 {{0.7*vddq}}
vpdlo  pdlo  0 {{0.4*vddq}}
vpdmid pdmid 0 {{0.7*vddq}}
xpulo  gon  gon  pulo  ronq 0 stelpa_poddrv
xpumid gon  gon  pumid ronq 0 stelpa_poddrv
xpdlo  goff goff pdlo  ronq 0 stelpa_poddrv
xpdmid goff goff pdmid ronq 0 stelpa_poddrv
.control
set num_threads=1
op
let ron_pu_lo  = (v(ronq) - v(pulo))/i(vpulo)
let ron_pu_mid = (v(ronq) - v(pumid))/i(vpumid)
let ron_pd_lo  = -v(pdlo)/i(vpdlo)
let ron_pd_mid = -v(pdmid)/i(vpdmid)
echo "resistance ron_pu_lo $&ron_pu_lo"
echo "resistance ron_pu_mid $&ron_pu_mid"
echo "resistance ron_pd_lo $&ron_pd_lo"
echo "resistance ron_pd_mid $&ron_pd_mid"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pad_figures(time, wave, prefix):
    low = driver_measure.settled_level(time, wave, bit_start(RISE_BIT) - SETTLE_SPAN, bit_start(RISE_BIT))
    high = driver_measure.settled_level(time, wave, bit_start(FALL_BIT) - SETTLE_SPAN, bit_start(FALL_BIT))
    rise = driver_measure.edge_ps(time, wave, low, high, True, bit_start(RISE_BIT), bit_start(RISE_BIT + 8))
    fall = driver_measure.edge_ps(time, wave, low, high, False, bit_start(FALL_BIT), bit_start(FALL_BIT + 8))
    duty = driver_measure.duty_error_ps(time, wave, (low + high) / 2, bit_start(DUTY_FIRST + DUTY_SKIP_BITS),
                                        bit_start(DUTY_LAST), UI)
    return {f"{prefix}low_v": low, f"{prefix}high_v": high, f"{prefix}edge_rise_ps": rise,
            f"{prefix}edge_fall_ps": fall, f"{prefix}duty_err_ps": duty}


def pattern_figures(settings, waves):
    vdd, vddq = settings["vdd"], settings["vddq"]
    time = waves["time"]
    figures = pad_figures(time, waves["v(pad)"], "")
    figures.update(pad_figures(time, waves["v(far)"], "far_"))

    figures["pu_on_ps"] = driver_measure.turn_on_ps(time, waves["v(xmux.sel)"], vdd / 2, waves["v(xdrv.gpu)"],
                                                    0.1 * vddq, bit_start(1), bit_start(len(PATTERN)))

    # ngspice writes a saved device current as i(@m...)
    vectors = [f"i({name})".lower() for name in device_vectors()]
    try:
        pull_up = sum(waves[name] for name in vectors if PFET in name)
        pull_down = sum(waves[name] for name in vectors if NFET in name)
    except KeyError as error:
        raise BenchError(f"device current {error} missing from the run") from error
    figures["crowbar_ua"] = driver_measure.crowbar_ua(time, pull_up, pull_down, bit_start(0),
                                                      bit_start(len(PATTERN)))

    bits = len(PATTERN) - 4
    figures["energy_pj_per_bit"] = driver_measure.energy_pj_per_bit(
        time, [waves["i(vvdd)"], waves["i(vvddq)"]], [vdd, vddq], bit_start(0), bit_start(bits), bits)
    return figures


def main():
    settings = corner_settings()
    workdir = settings["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kitcells.spice").write_text(stdcells.subcircuits(KIT_CELLS))
    channel.write_channel(workdir / "channel.spice")

    resistance = workdir / "resistance.sp"
    resistance.write_text(resistance_deck(settings, workdir))
    run_ngspice(resistance, workdir / "resistance.log")
    # each figure is the pad level, low or middle, that lies farther from 40 ohm
    ron = driver_measure.resistances((workdir / "resistance.log").read_text(errors="replace"))
    figures = {"ron_pu_ohm": driver_measure.farther_from(40, ron["ron_pu_lo"], ron["ron_pu_mid"]),
               "ron_pd_ohm": driver_measure.farther_from(40, ron["ron_pd_lo"], ron["ron_pd_mid"])}

    pattern = workdir / "pattern.sp"
    pattern.write_text(pattern_deck(settings, workdir))
    run_ngspice(pattern, workdir / "pattern.log")
    figures.update(pattern_figures(settings, read_raw(workdir / "pattern.raw")))

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DriverMeasureError, RawFileError, OSError) as error:
        print(f"driver: {error}", file=sys.stderr)
        sys.exit(1)
