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


def test_lane_waveform_matches_ngspice_with_ideal_sources(tmp_path):
    dq_channel, _ = channel.write_channel(tmp_path / "channel.spice")
    victim, mate, late = measure.prbs(7, BITS), measure.prbs(9, BITS), measure.prbs(11, BITS)
    stop = START_S + (BITS - 1) * UI_S
    deck = f"""Stelpa link model check, lane channel with ideal 40 ohm sources
.include channel.spice
vq vddq 0 {VDDQ}
vm sm 0 {pwl(mate, START_S)}
vv sv 0 {pwl(victim, START_S)}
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
wrdata out.txt v(fv)
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    time, (spice,) = channel.read_table(tmp_path / "out.txt", ["v(fv)"])

    # the model's driver is the same ideal source
    ideal = params.development_set()
    ideal["pad_f"] = 200e-15
    ideal["driver"]["rise"] = lane.ramp_edge(EDGE_S, True)
    ideal["driver"]["fall"] = lane.ramp_edge(EDGE_S, False)
    model = lane.lane_pad_waveform(ideal, time, victim, START_S, mate, late, START_S, EDGE_S)
    assert spice.max() - spice.min() > 1.0
    assert np.max(np.abs(model - spice)) < 1e-3
