# ============================================================================
# channel.py  Channel and pad bench, prints the channel figures
# ============================================================================

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from stelpa import channel, measure  # noqa: E402

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

UI_S          = 625e-12
NYQUIST_HZ    = 800e6
PAD_BIAS_V    = 1.26
DRIVER_OHM    = 40.0
TERM_OHM      = 60.0
PORT_OHM      = 50.0

FAST_RAMP_S   = 67e-12      # 40 ps 20-80%
POD_RAMP_S    = 333e-12     # 200 ps 20-80% at the pad
START_S       = 0.3e-9
SECOND_EDGE_S = 3.3e-9
STOP_S        = 6.0e-9
MAX_STEP_S    = 2e-12

FFT_STEP_HZ   = 25e6
FFT_BINS      = 1024


def step_points(amplitude):
    return [(0.0, 0.0), (START_S, 0.0), (START_S + FAST_RAMP_S, amplitude)]


def pulse_points(low, high, ramp):
    # the UI is counted between the 50% points of the two ramps
    return [(0.0, low), (START_S, low), (START_S + ramp, high),
            (START_S + UI_S, high), (START_S + UI_S + ramp, low)]


def glitch_points(high):
    return [(0.0, high), (START_S, high), (START_S + POD_RAMP_S, 0.0),
            (SECOND_EDGE_S, 0.0), (SECOND_EDGE_S + POD_RAMP_S, high)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def ports(tag):
    near = " ".join(f"{tag}_n{x}" for x in channel.DQ_LINES)
    far = " ".join(f"{tag}_f{x}" for x in channel.DQ_LINES)
    return f"{near} {far} 0 {channel.DQ_SUBCKT}"


def matched(tag, drives):
    """Channel between 50 ohm ports, drives maps a line to its source."""
    lines = [f"xch_{tag} {ports(tag)}"]
    for x in channel.DQ_LINES:
        if x in drives:
            lines.append(f"v_{tag}_{x} {tag}_s{x} 0 {drives[x]}")
            lines.append(f"r_{tag}_s{x} {tag}_s{x} {tag}_n{x} {PORT_OHM}")
        else:
            lines.append(f"r_{tag}_s{x} {tag}_n{x} 0 {PORT_OHM}")
        lines.append(f"r_{tag}_l{x} {tag}_f{x} 0 {PORT_OHM}")
    return lines


def pair(tag, drives):
    """Board pair alone between 50 ohm ports."""
    names = ("a", "v")
    lines = [f"xpr_{tag} {' '.join(f'{tag}_n{x}' for x in names)} "
             f"{' '.join(f'{tag}_f{x}' for x in names)} 0 {channel.PAIR_SUBCKT}"]
    for x in names:
        lines.append(f"v_{tag}_{x} {tag}_s{x} 0 {drives[x]}")
        lines.append(f"r_{tag}_s{x} {tag}_s{x} {tag}_n{x} {PORT_OHM}")
        lines.append(f"r_{tag}_l{x} {tag}_f{x} 0 {PORT_OHM}")
    return lines


def terminated(tag, drives, quiet, pad_cap_ff):
    """Channel with 40 ohm drivers, pads at both ends and 60 ohm to vddq."""
    # The pads are plain capacitors of the measured pad_cap_ff. The pad cell
    # held at vddq stops a transient with "timestep too small".
    lines = [f"xch_{tag} {ports(tag)}"]
    for x in channel.DQ_LINES:
        source = drives.get(x, f"dc {quiet}")
        lines.append(f"v_{tag}_{x} {tag}_s{x} 0 {source}")
        lines.append(f"r_{tag}_s{x} {tag}_s{x} {tag}_n{x} {DRIVER_OHM}")
        lines.append(f"r_{tag}_t{x} {tag}_f{x} vddq {TERM_OHM}")
        lines.append(f"c_{tag}_n{x} {tag}_n{x} 0 {pad_cap_ff:.4g}f")
        lines.append(f"c_{tag}_f{x} {tag}_f{x} 0 {pad_cap_ff:.4g}f")
    return lines


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def ac_deck(header, netlist, model):
    lines = [
        "Stelpa channel bench, small signal",
        f".include {header}",
        f".include {netlist}",
        f".include {model}",
        "vq vddq 0 {vddq}",
    ]
    lines += matched("lo", {"v": "dc 0 ac 1"})
    lines += [
        "xck ck_np ck_nn ck_fp ck_fn 0 " + channel.CK_SUBCKT,
        "v_ck ck_sp 0 dc 0 ac 1",
        f"r_ck_sp ck_sp ck_np {PORT_OHM}",
        f"r_ck_sn ck_nn 0 {PORT_OHM}",
        f"r_ck_lp ck_fp 0 {PORT_OHM}",
        f"r_ck_ln ck_fn 0 {PORT_OHM}",
        f"v_pad pad_s 0 dc {PAD_BIAS_V} ac 1",
        "xpad pad_s vddq 0 stelpa_pad",
        f"v_term term_s 0 dc {PAD_BIAS_V}",
        "xterm term_s vddq stelpa_term",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {FFT_BINS + 1} 0 {FFT_STEP_HZ * FFT_BINS:.6g}",
        "wrdata ac.txt v(lo_fv) v(lo_na1) v(lo_fa1) v(ck_fp) v(pad_s) i(v_pad)",
        "op",
        "let term_ohm = (v(vddq) - v(term_s)) / i(v_term)",
        "echo term_ohm_dc = $&term_ohm",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tran_deck(header, netlist, model, vddq, pad_cap_ff=None, pair_model=None):
    """Matched step and pulse runs, or the POD runs when pads are given."""
    lines = [
        "Stelpa channel bench, transient",
        f".include {header}",
        f".include {netlist}",
        f".include {model}",
        "vq vddq 0 {vddq}",
    ]
    if pair_model is not None:
        lines.insert(4, f".include {pair_model}")
    if pad_cap_ff is not None:
        glitch = {"a1": pwl(glitch_points(vddq))}
        pulse = {"v": pwl(pulse_points(0.0, vddq, POD_RAMP_S))}
        lines += terminated("gl", glitch, vddq, pad_cap_ff)
        lines += terminated("pu", pulse, vddq, pad_cap_ff)
        vectors = "v(gl_fv) v(gl_na1) v(pu_fv)"
        table = "pod.txt"
    else:
        # The modal spread is that of a pair on the 120 mm board alone. The
        # lane's three lines with their packages are run for comparison.
        lines += pair("pe", {"v": pwl(step_points(1.0)), "a": pwl(step_points(1.0))})
        lines += pair("po", {"v": pwl(step_points(1.0)), "a": pwl(step_points(-1.0))})
        lines += matched("ev", {"v": pwl(step_points(1.0)), "a1": pwl(step_points(1.0))})
        lines += matched("od", {"v": pwl(step_points(1.0)), "a1": pwl(step_points(-1.0))})
        lines += matched("fft", {"v": pwl(pulse_points(0.0, 1.0, FAST_RAMP_S))})
        vectors = "v(pe_fv) v(po_fv) v(ev_fv) v(od_fv) v(fft_fv)"
        table = "matched.txt"
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {STOP_S:.6g} 0 {MAX_STEP_S:.6g}",
        f"wrdata {table} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(deck_path):
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                              stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text().lower()
    if done.returncode != 0 or "error" in text or "aborted" in text:
        sys.exit(f"ngspice failed on {deck_path.name}, see {log_path}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vddq = float(os.environ["SIGNOFF_VDDQ"])

    model = folder / "stelpa_channel.spice"
    channel.write_channel(model)
    pair_model = folder / "stelpa_board_pair.spice"
    channel.write_pair(pair_model)
    (folder / "ac.sp").write_text(ac_deck(header, netlist, model))
    run(folder / "ac.sp")
    term_ohm = measure.read_echo(folder / "ac.log", "term_ohm_dc")

    # small signal
    names = ["v(lo_fv)", "v(lo_na1)", "v(lo_fa1)", "v(ck_fp)", "v(pad_s)", "i(v_pad)"]
    freq, (far, next_, fext, clock, pad_v, pad_i) = channel.read_table(
        folder / "ac.txt", names, complex_data=True)
    loss = channel.insertion_loss_db(freq, channel.s21(far), NYQUIST_HZ)
    clock_loss = channel.insertion_loss_db(freq, channel.s21(clock), NYQUIST_HZ)
    next_db = -channel.insertion_loss_db(freq, channel.s21(next_), NYQUIST_HZ)
    fext_db = -channel.insertion_loss_db(freq, channel.s21(fext), NYQUIST_HZ)
    pad_cap = channel.capacitance_ff(freq, -pad_i, pad_v, NYQUIST_HZ)

    (folder / "matched.sp").write_text(tran_deck(header, netlist, model, vddq,
                                                 pair_model=pair_model))
    (folder / "pod.sp").write_text(tran_deck(header, netlist, model, vddq, pad_cap))
    for deck in ("matched.sp", "pod.sp"):
        run(folder / deck)

    # transient
    time, (pair_even, pair_odd, even, odd, pulse) = channel.read_table(
        folder / "matched.txt", ["v(pe_fv)", "v(po_fv)", "v(ev_fv)", "v(od_fv)", "v(fft_fv)"])
    pod_time, (glitch, aggressor, pod_pulse) = channel.read_table(
        folder / "pod.txt", ["v(gl_fv)", "v(gl_na1)", "v(pu_fv)"])
    for run_time in (time, pod_time):
        if run_time[-1] < 0.999 * STOP_S:
            sys.exit(f"transient stopped at {run_time[-1]:.4g} s")

    # half of the far-end level that 1 V reaches between 50 ohm ports
    spread = channel.modal_spread_ps(time, pair_even, pair_odd, 0.25)
    lane_spread = channel.modal_spread_ps(time, even, odd, 0.25)
    glitch_peak = channel.glitch_mv(pod_time, glitch, START_S)
    low = vddq * DRIVER_OHM / (DRIVER_OHM + TERM_OHM)
    edge = (channel.crossing_time(pod_time, aggressor, vddq - 0.8 * (vddq - low), rising=False)
            - channel.crossing_time(pod_time, aggressor, vddq - 0.2 * (vddq - low), rising=False))
    main_cursor, post_cursor = channel.pulse_cursors_mv(pod_time, pod_pulse, low, UI_S)
    fft_error = channel.pulse_fft_error_pct(time, pulse, freq, far,
                                            pulse_points(0.0, 1.0, FAST_RAMP_S))

    figures = [
        ("loss_db", loss),
        ("ck_loss_db", clock_loss),
        ("next_db", next_db),
        ("fext_db", fext_db),
        ("pad_cap_ff", pad_cap),
        ("modal_spread_ps", spread),
        ("lane_spread_ps", lane_spread),
        ("pair_spread_ps", channel.pair_spread_s() * 1e12),
        ("aggressor_edge_ps", edge * 1e12),
        ("glitch_mv", glitch_peak),
        ("main_cursor_mv", main_cursor),
        ("post_cursor_mv", post_cursor),
        ("pulse_fft_error_pct", fft_error),
        ("term_ohm", term_ohm),
    ]
    for name, value in figures:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
