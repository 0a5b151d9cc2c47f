# ============================================================================
# test_logic.py  Training logic helpers, logic bench parsing and PRBS RTL
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from stelpa import train  # noqa: E402

import logic as logic_bench  # noqa: E402

# ----------------------------------------------------------------------------
# Package constants
# ----------------------------------------------------------------------------


def circular_distance(a, b, period=127):
    gap = abs(a - b) % period
    return min(gap, period - gap)


def test_seeds_follow_the_offset_rule():
    values = train.logic_map()
    reference = train.prbs7(0x7F, 400)
    step = values["PRBS_OFFSET_STEP"]
    for dq, seed in enumerate(values["PRBS_SEED"]):
        offset = step * dq % 127
        assert np.array_equal(train.prbs7(seed, 100), reference[offset:offset + 100]), f"DQ {dq}"


def test_mates_and_neighbours_far_apart():
    offsets = [30 * dq % 127 for dq in range(16)]
    for dq in range(15):
        assert circular_distance(offsets[dq], offsets[dq + 1]) >= 30
        if dq < 14:
            assert circular_distance(offsets[dq], offsets[dq + 2]) >= 30
    assert min(circular_distance(a, b) for i, a in enumerate(offsets) for b in offsets[i + 1:]) >= 7


def test_prbs7_known_answer():
    bits = train.prbs7(0x7F, 254)
    assert bits[:8].tolist() == [0, 0, 0, 0, 0, 0, 1, 0]
    assert np.array_equal(bits[:127], bits[127:])
    assert not np.array_equal(bits[:126], bits[1:127])
    assert bits[:127].sum() == 64


def test_logic_map_needs_every_seed(tmp_path):
    text = (ROOT / "rtl/stelpa_pkg.sv").read_text().replace("15: return", "// 15: return")
    garbled = tmp_path / "stelpa_pkg.sv"
    garbled.write_text(text)
    with pytest.raises(train.TrainError):
        train.logic_map(garbled)


# ----------------------------------------------------------------------------
# Scripted channel
# ----------------------------------------------------------------------------

def open_eyes(**changes):
    eye = {"sample_ps": 100.0, "step_ps": 10.0, "open": (0.1, 0.9), "vref": (0, 127), "delay_bits": 5}
    eye.update(changes)
    return [dict(eye) for _ in range(16)]


def test_scripted_channel_delays_by_the_line():
    channel = train.ScriptedChannel(open_eyes(), seed=1, stagger="off")
    channel.set_codes([64] * 16, [0] * 16, 0)
    tx = np.random.default_rng(2).integers(0, 2, (16, 64), dtype=np.uint8)
    rx = np.concatenate([channel.transfer(tx[:, i:i + 16]) for i in range(0, 64, 16)], axis=1)
    assert np.array_equal(rx[:, 5:], tx[:, :-5])
    assert not np.array_equal(rx[:, 4:], tx[:, :-4])


def test_scripted_channel_later_code_samples_a_later_bit():
    channel = train.ScriptedChannel(open_eyes(), seed=1, stagger="off")
    channel.set_codes([64] * 16, [70] * 16, 0)
    tx = np.random.default_rng(3).integers(0, 2, (16, 64), dtype=np.uint8)
    rx = np.concatenate([channel.transfer(tx[:, i:i + 16]) for i in range(0, 64, 16)], axis=1)
    assert np.array_equal(rx[:, 4:], tx[:, :-4])


def test_scripted_channel_closed_outside_window():
    eyes = open_eyes(windows=[(10, 20)])
    channel = train.ScriptedChannel(eyes, seed=1, stagger="off")
    tx = np.random.default_rng(4).integers(0, 2, (16, 256), dtype=np.uint8)
    for code, lower, upper in ((15, 0, 0), (30, 0.3, 0.7)):
        channel.set_codes([64] * 16, [code] * 16, 0)
        channel.transfer(tx)
        rx = channel.transfer(tx)
        shifted = np.concatenate([tx[:, -5:], tx[:, :-5]], axis=1)
        rate = np.mean(rx != shifted)
        assert lower <= rate <= upper, f"code {code}"


def test_scripted_channel_staggers_odd_pairs_only():
    channel = train.ScriptedChannel(open_eyes(), seed=1, stagger="pairwise")
    channel.set_codes([64] * 16, [0] * 16, 0)
    assert channel.start[0] == channel.start[1] != channel.start[2] == channel.start[3]


def test_scripted_channel_needs_sixteen_eyes():
    with pytest.raises(train.TrainError):
        train.ScriptedChannel(open_eyes()[:15])


# ----------------------------------------------------------------------------
# Traffic compare
# ----------------------------------------------------------------------------

def traffic_record(delay, words=40, flips=()):
    rng = np.random.default_rng(5)
    tx = [rng.integers(0, 2, 256, dtype=np.uint8) for _ in range(words)]
    rx = [np.zeros(256, dtype=np.uint8) for _ in range(words)]
    for n in range(words - delay):
        rx[n + delay] = tx[n].copy()
    for word, bit in flips:
        rx[word][bit] ^= 1
    return {"tx": tx, "rx": rx, "valid": [0xFFFF] * words}


def test_traffic_compare_known_answer():
    errors = train.compare_traffic(traffic_record(8, flips=[(20, 3), (21, 3), (30, 40)]), 8)
    assert errors[0] == 2 and errors[2] == 1 and errors[1] == 0


def test_traffic_compare_sees_a_word_late():
    errors = train.compare_traffic(traffic_record(9), 8)
    assert min(errors) > 50


def test_traffic_compare_skips_invalid_words():
    record = traffic_record(8, flips=[(20, 3)])
    record["valid"] = [0xFFFE] * 40
    assert train.compare_traffic(record, 8)[0] is None


def test_traffic_compare_garbled_record():
    record = traffic_record(8)
    del record["valid"]
    with pytest.raises(KeyError):
        train.compare_traffic(record, 8)


# ----------------------------------------------------------------------------
# Logic bench figures
# ----------------------------------------------------------------------------

XML_PASS = "<testsuites><testsuite><testcase name='a'/></testsuite></testsuites>"
XML_FAIL = "<testsuites><testsuite><testcase name='a'><failure/></testcase></testsuite></testsuites>"


def entries(misses_of):
    return [{"case": name, "misses": misses_of.get(name, []), "figures": {}} for name in logic_bench.CASES]


def test_tally_counts_failures():
    cases, failures, _ = logic_bench.tally(entries({"model_ss": ["x"], "closed_eye": ["y", "z"]}), XML_PASS)
    assert (cases, failures) == (len(logic_bench.CASES), 2)


def test_tally_counts_a_missing_case():
    records = entries({})[1:]
    assert logic_bench.tally(records, XML_PASS)[1] == 1


def test_tally_counts_a_broken_test():
    assert logic_bench.tally(entries({}), XML_FAIL)[1] == 1


def test_tally_refuses_garbled_input():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.tally(entries({}), "<testsuites")
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.tally(entries({}) + [{"case": "nokit", "misses": []}], XML_PASS)
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.tally([{"case": "model_tt", "misses": "none"}], XML_PASS)
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.tally(entries({}), "<testsuites/>")


def test_parse_reset():
    assert logic_bench.parse_reset("x\nreset_unknown_outputs = 3\n") == 3
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_reset("reset_unknown_outputs = \n")
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_reset("reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n")


def test_train_refuses_missing_parameters(tmp_path):
    with pytest.raises(train.TrainError):
        train.train(tmp_path / "model_params_nokit.json", tmp_path / "run")
    params = tmp_path / "params.json"
    params.write_text("{}")
    with pytest.raises(train.TrainError):
        train.train(params, tmp_path / "run", stagger="both")


def test_train_refuses_another_tree(tmp_path):
    train.check_root(ROOT)
    train.check_root(ROOT / "stelpa" / "..")
    with pytest.raises(train.TrainError):
        train.check_root(tmp_path)
    with pytest.raises(train.TrainError):
        train.check_root(ROOT / "stelpa")


def test_cocotb_path_puts_this_tree_first(monkeypatch, tmp_path):
    other = str(tmp_path / "other_tree")
    monkeypatch.setattr(sys, "path", [other, str(ROOT), "/usr/lib/python3"])

    class Runner:
        def test(self, **arguments):
            self.path = list(sys.path)
            Path(arguments["results_xml"]).write_text("<testsuites/>")

    runner = Runner()
    train.run_cocotb(runner, tmp_path, "stelpa.train")
    assert runner.path[:2] == [str(ROOT), str(ROOT / "tests/logic")]
    assert runner.path.count(str(ROOT)) == 1
    assert other in runner.path


# ----------------------------------------------------------------------------
# PRBS RTL against the Python sequence
# ----------------------------------------------------------------------------

PRBS_BENCH = """
`timescale 1ps/1ps
module prbs_tb;
    logic clk = 0, reset = 1;
    logic [15:0] word;
    logic error;
    logic [15:0] received;
    int word_count = 0;
    stelpa_prbs7_gen #(.SEED(7'h14)) generator (.clk(clk), .reset(reset), .enable(1'b1), .word(word));
    stelpa_prbs7_check check (.clk(clk), .reset(reset), .word(received), .error(error));
    always #5 clk = ~clk;
    assign received = word ^ ((word_count == 20) ? 16'h0100 : 16'h0000);
    always @(posedge clk) if (!reset) word_count <= word_count + 1;
    initial begin
        #12 reset = 0;
        repeat (40) begin
            @(negedge clk);
            $display("%b %0d %0d", word, error, word_count);
        end
        $finish;
    end
endmodule
"""


def test_prbs_rtl_matches_python(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is needed")
    bench = tmp_path / "prbs_tb.sv"
    bench.write_text(PRBS_BENCH)
    program = tmp_path / "prbs.vvp"
    sources = [str(ROOT / "rtl" / name) for name in ("stelpa_prbs7_gen.sv", "stelpa_prbs7_check.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench)] + sources, check=True)
    lines = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout
    rows = [line.split() for line in lines.splitlines() if len(line.split()) == 3]
    assert len(rows) == 40
    words = [np.array([int(c) for c in reversed(row[0])], dtype=np.uint8) for row in rows]
    stream = np.concatenate(words)
    offset = train.logic_map()["PRBS_OFFSET_STEP"] * 5 % 127
    expected = train.prbs7(0x7F, offset + len(stream))[offset:]
    assert np.array_equal(stream, expected)

    # Past its first word, which has no history, the checker flags the
    # flipped word once and nothing else
    flagged = [int(row[2]) for row in rows if row[1] == "1" and int(row[2]) > 3]
    assert len(flagged) == 1 and 20 <= flagged[0] <= 22
