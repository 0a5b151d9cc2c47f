# ============================================================================
# test_model_spice.py  Link model against ngspice with ideal sources
# ============================================================================

import subprocess

import numpy as np

from stelpa import channel, measure
from stelpa.model import lane, params

UI_S     = 625e-12
EDGE_S   = 225e-12 / 0.6
START_S  = 1e-9
BITS     = 32
VDDQ     = 1.8


def pwl(bits, start):
    points = [(0.0, VDDQ if bits[0] else 0.0)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        target = VDDQ if bit else 0.0
        if target != level:
            points += [(start + index * UI_S, level), (start + index * UI_S + EDGE_S, target)]
            level = target
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def run_deck(tmp_path, name, deck, node):
    (tmp_path / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    time, (wave,) = channel.read_table(tmp_path / f"{name}.txt", [node])
    return time, wave


def ideal_toggle_launch(tmp_path, dq_channel):
    """ck800 edge to the near pad's mid-swing rise on even bits in alternating bits,
    for the ideal source with quiet neighbours, as the driver block run measures it."""
    bits = [0] * 8 + [1] * 8 + [0] * 8 + [1, 0] * 4
    stop = START_S + len(bits) * UI_S
    deck = f"""Stelpa link model check, launch of the ideal source in alternating bits
.include channel.spice
vq vddq 0 {VDDQ}
vv sv 0 {pwl(bits, START_S)}
rv sv nv 40
rm vddq nm 40
rl vddq nl 40
cnm nm 0 200f
cnv nv 0 200f
cnl nl 0 200f
xch nm nv nl fm fv fl 0 {dq_channel}
cfm fm 0 200f
cfv fv 0 200f
cfl fl 0 200f
rfm fm vddq 60
rfv fv vddq 60
rfl fl vddq 60
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 2p
wrdata launch.txt v(nv)
.endc
.end
"""
    time, pad = run_deck(tmp_path, "launch", deck, "v(nv)")
    low = np.interp(START_S + 8 * UI_S, time, pad)
    high = np.interp(START_S + 16 * UI_S, time, pad)
    rises = measure.crossings(time, pad, (low + high) / 2, True)
    launches = []
    for index in range(24, len(bits), 2):
        edge = START_S + index * UI_S
        launches.append(rises[rises > edge][0] - edge)
    return float(np.median(launches))


def test_lane_waveform_matches_ngspice_with_ideal_sources(tmp_path):
    dq_channel, _ = channel.write_channel(tmp_path / "channel.spice")
    victim, mate, late = measure.prbs(7, BITS), measure.prbs(9, BITS), measure.prbs(11, BITS)
    stop = START_S + (BITS - 1) * UI_S

    # The model launches its victim so that its pad crosses mid-swing where
    # the neighbours' ramps do, as the lane aligns them, so the deck does too.
    launch = ideal_toggle_launch(tmp_path, dq_channel)
    assert EDGE_S / 2 < launch < EDGE_S / 2 + UI_S / 2
    victim_start = START_S + EDGE_S / 2 - launch
    deck = f"""Stelpa link model check, lane channel with ideal 40 ohm sources
.include channel.spice
vq vddq 0 {VDDQ}
vm sm 0 {pwl(mate, START_S)}
vv sv 0 {pwl(victim, victim_start)}
vl sl 0 {pwl(late, START_S + UI_S / 2)}
rm sm nm 40
rv sv nv 40
rl sl nl 40
cnm nm 0 200f
cnv nv 0 200f
cnl nl 0 200f
xch nm nv nl fm fv fl 0 {dq_channel}
cfm fm 0 200f
cfv fv 0 200f
cfl fl 0 200f
rfm fm vddq 60
rfv fv vddq 60
rfl fl vddq 60
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 2p
wrdata check.txt v(fv)
.endc
.end
"""
    time, spice = run_deck(tmp_path, "check", deck, "v(fv)")

    # the model's driver is the same ideal source
    ideal = params.development_set()
    ideal["pad_f"] = 200e-15
    ideal["driver"]["rise"] = lane.ramp_edge(EDGE_S, True)
    ideal["driver"]["fall"] = lane.ramp_edge(EDGE_S, False)
    ideal["driver"]["launch_toggle_s"] = launch
    model = lane.lane_pad_waveform(ideal, time, victim, START_S, mate, late, START_S, EDGE_S)
    assert spice.max() - spice.min() > 1.0
    assert np.max(np.abs(model - spice)) < 1e-3
