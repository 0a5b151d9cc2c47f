# ============================================================================
# test_rawfile.py  Raw file reader against a known RC step
# ============================================================================

import subprocess

import numpy as np
import pytest

from stelpa.rawfile import RawFileError, read_raw

DECK = """rc step for the raw reader
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1n
.tran 10n 5u
.control
set filetype=binary
run
write {raw} v(out) v(in)
.endc
.end
"""


def simulate(tmp_path):
    raw = tmp_path / "rc.raw"
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK.format(raw=raw))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
    return raw


def test_rc_step_known_answer(tmp_path):
    waves = read_raw(simulate(tmp_path))
    time, out = waves["time"], waves["v(out)"]
    at_tau = np.interp(1e-6, time, out)
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(0.5e-6, time, waves["v(in)"]) == pytest.approx(1.0, abs=1e-6)


def test_truncated_file_fails(tmp_path):
    raw = simulate(tmp_path)
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError):
        read_raw(raw)


def test_text_without_binary_section_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: nothing\nNo. Variables: 2\n")
    with pytest.raises(RawFileError):
        read_raw(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")
