# ============================================================================
# test_channel.py  Tests of the channel model and its measures
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stelpa import channel  # noqa: E402


def run_ngspice(folder, deck):
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def write_table(path, rows):
    path.write_text("\n".join(" ".join(str(x) for x in row) for row in rows) + "\n")


# ----------------------------------------------------------------------------
# Loss through the S21 path
# ----------------------------------------------------------------------------

def test_attenuator_loss_through_ngspice(tmp_path):
    # matched 6 dB pi attenuator between 50 ohm ports
    deck = """attenuator
vs s 0 dc 0 ac 1
rs s a 50
r1 a 0 150.48
r2 a b 37.35
r3 b 0 150.48
rl b 0 50
.control
set wr_singlescale
set wr_vecnames
ac lin 5 0 1.6G
wrdata out.txt v(b)
.endc
.end
"""
    run_ngspice(tmp_path, deck)
    freq, (far,) = channel.read_table(tmp_path / "out.txt", ["v(b)"], complex_data=True)
    loss = channel.insertion_loss_db(freq, channel.s21(far), 800e6)
    assert loss == pytest.approx(6.0, abs=0.02)


def test_loss_outside_sweep_fails():
    with pytest.raises(channel.MeasureError):
        channel.insertion_loss_db([1e8, 4e8], [0.5, 0.4], 800e6)


def test_capacitance_known_answer():
    freq = np.linspace(1e8, 1.6e9, 16)
    voltage = np.ones_like(freq) * (0.3 + 0.1j)
    current = 2j * np.pi * freq * 200e-15 * voltage
    assert channel.capacitance_ff(freq, current, voltage, 800e6) == pytest.approx(200, rel=1e-6)
    assert channel.capacitance_ff(freq, -current, voltage, 800e6) == pytest.approx(-200, rel=1e-6)


# ----------------------------------------------------------------------------
# Delay and modal spread
# ----------------------------------------------------------------------------

def ramp(time, start, rise, height=1.0):
    return height * np.clip((time - start) / rise, 0, 1)


def test_lossless_line_delay():
    time = np.linspace(0, 3e-9, 3001)
    sent = ramp(time, 0.2e-9, 100e-12)
    arrived = ramp(time, 0.2e-9 + 750e-12, 100e-12)
    delay = channel.crossing_time(time, arrived, 0.5) - channel.crossing_time(time, sent, 0.5)
    assert delay == pytest.approx(750e-12, abs=0.5e-12)


def test_crossing_direction_and_start():
    time = np.linspace(0, 2e-9, 2001)
    wave = ramp(time, 0.2e-9, 100e-12) - ramp(time, 1.0e-9, 100e-12)
    assert channel.crossing_time(time, wave, 0.5) == pytest.approx(0.25e-9, abs=1e-13)
    falling = channel.crossing_time(time, wave, 0.5, rising=False)
    assert falling == pytest.approx(1.05e-9, abs=1e-13)
    with pytest.raises(channel.MeasureError):
        channel.crossing_time(time, wave, 0.5, after=1.2e-9)


def test_modal_spread_sign():
    time = np.linspace(0, 3e-9, 3001)
    slow = ramp(time, 1.0e-9, 100e-12)
    fast = ramp(time, 0.93e-9, 100e-12)
    assert channel.modal_spread_ps(time, slow, fast, 0.5) == pytest.approx(70, abs=0.5)
    assert channel.modal_spread_ps(time, fast, slow, 0.5) == pytest.approx(-70, abs=0.5)


# ----------------------------------------------------------------------------
# Glitch and cursors
# ----------------------------------------------------------------------------

def bump(time, centre, height):
    return height * np.exp(-(((time - centre) / 50e-12) ** 2))


@pytest.mark.parametrize("first, second", [(0.030, -0.050), (-0.030, 0.050),
                                           (0.050, -0.030), (-0.050, 0.030)])
def test_glitch_takes_larger_of_both_polarities(first, second):
    time = np.linspace(0, 4e-9, 4001)
    wave = 1.8 + bump(time, 1e-9, first) + bump(time, 3e-9, second)
    assert channel.glitch_mv(time, wave, 0.5e-9) == pytest.approx(50, abs=0.1)


def test_pulse_cursors():
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.72 + bump(time, 1e-9, 0.6) + bump(time, 1.625e-9, 0.15)
    main, post = channel.pulse_cursors_mv(time, wave, 0.72, 625e-12)
    assert main == pytest.approx(600, abs=1)
    assert post == pytest.approx(150, abs=1)


# ----------------------------------------------------------------------------
# Pulse against FFT
# ----------------------------------------------------------------------------

def rc_case():
    tau = 100e-12
    points = [(0, 0), (0.3e-9, 0), (0.367e-9, 1), (0.925e-9, 1), (0.992e-9, 0)]
    time = np.linspace(0, 5e-9, 50001)
    source = channel.pwl_value(points, time)
    output = np.zeros_like(time)
    step = time[1] - time[0]
    for k in range(1, time.size):
        # exact update for an input linear within the step
        decay = np.exp(-step / tau)
        slope = (source[k] - source[k - 1]) / step
        output[k] = (output[k - 1] * decay + source[k] - slope * tau
                     - (source[k - 1] - slope * tau) * decay)
    freq = np.arange(1025) * 25e6
    transfer = 1 / (1 + 2j * np.pi * freq * tau)
    return time, output, freq, transfer, points


def test_pulse_fft_agrees_for_rc():
    time, output, freq, transfer, points = rc_case()
    assert channel.pulse_fft_error_pct(time, output, freq, transfer, points) < 1.0


def test_pulse_fft_catches_factor_two():
    time, output, freq, transfer, points = rc_case()
    assert channel.pulse_fft_error_pct(time, output, freq, 2 * transfer, points) > 50


def test_pulse_fft_needs_grid_from_zero():
    time, output, freq, transfer, points = rc_case()
    with pytest.raises(channel.MeasureError):
        channel.pulse_fft_error_pct(time, output, freq[1:], transfer[1:], points)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def test_missing_output_fails(tmp_path):
    with pytest.raises(channel.MeasureError):
        channel.read_table(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("rows", [
    [["time", "v(a)"], [0, 1], [1e-12, "nan"]],
    [["time", "v(a)"], [0, 1], [1e-12, "1.0e-"]],
    [["time", "v(b)"], [0, 1], [1e-12, 2]],
    [["time", "v(a)"], [0, 1], [1e-12]],
    [["time", "v(a)"], [0, 1]],
    [],
])
def test_garbled_output_fails(tmp_path, rows):
    path = tmp_path / "out.txt"
    write_table(path, rows)
    with pytest.raises(channel.MeasureError):
        channel.read_table(path, ["v(a)"])


def test_table_reads_complex(tmp_path):
    path = tmp_path / "out.txt"
    write_table(path, [["frequency", "v(a)", "v(a)"], [0, 1, 0], [1e9, 0.5, -0.5]])
    freq, (value,) = channel.read_table(path, ["v(a)"], complex_data=True)
    assert freq[1] == 1e9
    assert value[1] == 0.5 - 0.5j


# ----------------------------------------------------------------------------
# Generated model
# ----------------------------------------------------------------------------

def test_written_model(tmp_path):
    path = tmp_path / "channel.spice"
    names = channel.write_channel(path)
    text = path.read_text()
    assert names == ["stelpa_channel_dq", "stelpa_channel_ck"]
    assert ".subckt stelpa_channel_dq na1 nv na2 fa1 fv fa2 ref" in text
    assert ".subckt stelpa_channel_ck np nn fp fn ref" in text
    elements = [line.split() for line in text.splitlines() if line and line[0] not in "*."]
    assert {line[0][0].upper() for line in elements} <= set("RLCK")
    nodes = {node for line in elements if line[0][0].upper() in "RLC" for node in line[1:3]}
    assert "eq" not in {node.lower() for node in nodes}
    assert not re.search(r"\b(ltra|txl|cpl)\b", text, re.IGNORECASE)
    values = [float(line[3]) for line in elements if line[0][0].upper() in "RLC"]
    assert min(values) > 0

    channel.write_channel(tmp_path / "again.spice")
    assert (tmp_path / "again.spice").read_text().split("\n")[2:] == text.split("\n")[2:]


def test_model_figures():
    loss = -20 * np.log10(abs(channel.s_parameters(channel.channel_ladders(), 1, 800e6)["s21"][0]))
    assert 6.0 <= loss <= 6.5
    assert 66e-12 <= channel.pair_spread_s() <= 72e-12
    board = channel.channel_ladders()[1]
    assert channel.modal_delays()[0] / board.sections <= channel.SECTION_DELAY_S


def test_ngspice_agrees_with_model(tmp_path):
    channel.write_channel(tmp_path / "channel.spice")
    deck = """channel loss
.include channel.spice
vs s 0 dc 0 ac 1
rs s nv 50
rn1 na1 0 50
rn2 na2 0 50
rf1 fa1 0 50
rf2 fa2 0 50
rfv fv 0 50
x1 na1 nv na2 fa1 fv fa2 0 stelpa_channel_dq
.control
set wr_singlescale
set wr_vecnames
ac lin 5 0 3.2G
wrdata out.txt v(fv)
.endc
.end
"""
    run_ngspice(tmp_path, deck)
    freq, (far,) = channel.read_table(tmp_path / "out.txt", ["v(fv)"], complex_data=True)
    model = channel.s_parameters(channel.channel_ladders(), 1, freq)["s21"]
    assert np.allclose(channel.s21(far), model, rtol=1e-3, atol=1e-6)


def test_board_pair():
    pair = channel.board_pair()
    board = channel.channel_ladders()[1]
    assert pair.lines == 2
    assert (pair.skin_ohm, pair.dc_ohm, pair.tan_delta) == (board.skin_ohm, board.dc_ohm,
                                                            board.tan_delta)
    # lossless modal delays over 120 mm against the pair's own field solution
    delays = channel.modal_delays(True, 2)
    assert 66e-12 <= delays[0] - delays[1] <= 80e-12
    assert delays[0] / pair.sections <= channel.SECTION_DELAY_S


def test_board_pair_through_ngspice(tmp_path):
    assert channel.write_pair(tmp_path / "pair.spice") == "stelpa_board_pair"
    text = (tmp_path / "pair.spice").read_text()
    assert ".subckt stelpa_board_pair na nv fa fv ref" in text
    deck = """board pair
.include pair.spice
vs s 0 dc 0 ac 1
rs s na 50
rn nv 0 50
rfa fa 0 50
rfv fv 0 50
x1 na nv fa fv 0 stelpa_board_pair
.control
set wr_singlescale
set wr_vecnames
ac lin 5 0 3.2G
wrdata out.txt v(fa) v(fv)
.endc
.end
"""
    run_ngspice(tmp_path, deck)
    freq, (through, far) = channel.read_table(tmp_path / "out.txt", ["v(fa)", "v(fv)"],
                                              complex_data=True)
    model = channel.s_parameters([channel.board_pair()], 0, freq)
    assert np.allclose(channel.s21(through), model["s21"], rtol=1e-3, atol=1e-6)
    coupled = [channel.transfer(channel.board_pair().chain(f), 0)[1][1] for f in freq]
    assert np.allclose(channel.s21(far), channel.s21(coupled), rtol=1e-3, atol=1e-6)
    assert np.max(np.abs(far)) > 0.01


def test_pair_spread_at_half_the_far_level(tmp_path):
    # On a lossless pair the 25% crossings of the even and odd steps between
    # 50 ohm ports lie the modal delay difference apart.
    pair = channel.board_pair()
    lossless = channel.Ladder(pair.l_total, pair.c_total, pair.sections, 0.0, 0.0, 0.0)
    deck = ["lossless pair", ".subckt lossless na nv fa fv"]
    deck += channel._ladder_text(lossless, ("a", "v"), ["na", "nv"], ["fa", "fv"], "b", "0")
    deck += [".ends lossless"]
    for tag, sign in (("e", 1), ("o", -1)):
        deck += [f"x{tag} {tag}na {tag}nv {tag}fa {tag}fv lossless",
                 f"vv{tag} sv{tag} 0 pwl(0 0 0.3n 0 0.367n 1)",
                 f"va{tag} sa{tag} 0 pwl(0 0 0.3n 0 0.367n {sign})",
                 f"rsv{tag} sv{tag} {tag}nv 50",
                 f"rsa{tag} sa{tag} {tag}na 50",
                 f"rfv{tag} {tag}fv 0 50",
                 f"rfa{tag} {tag}fa 0 50"]
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             "tran 1p 2n 0 2p", "wrdata out.txt v(efv) v(ofv)", ".endc", ".end"]
    run_ngspice(tmp_path, "\n".join(deck) + "\n")

    time, (even, odd) = channel.read_table(tmp_path / "out.txt", ["v(efv)", "v(ofv)"])
    delays = channel.modal_delays(True, 2)
    spread = channel.modal_spread_ps(time, even, odd, 0.25)
    assert spread == pytest.approx((delays[0] - delays[1]) * 1e12, abs=2.0)
