# ============================================================================
# test_cosim.py  Lane logic through d_cosim in ngspice
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stelpa import cosim, measure  # noqa: E402
from stelpa.rawfile import read_raw  # noqa: E402

VDD = 1.8
EDGE = 80e-12
START = 2e-9
WORD_PERIOD = 10e-9
BYTE_PERIOD = 5e-9
POR_RELEASE = 3e-9
FIFO_RELEASE = 8e-9
STOP = 125e-9
SLIP = 11

# At these clock phases the FIFO reset lets the read pointer start 1 ns before
# the write pointer, and the returned stream lags the word framing by 8 bits
# plus the slip.
ROTATION = (8 + SLIP) % 16

# First word clock edge whose word the TX gearbox takes, after the two-flop
# reset release.
FIRST_TX_EDGE = 3

WORDS = [0x3A5C, 0xC3F0, 0x1234, 0xFEDC, 0x0F0F, 0xA55A, 0x6B2D, 0x9E47,
         0x5A3C, 0x0001, 0x8000, 0x7FFE, 0xBEEF, 0xD00D, 0x4242, 0x1357]


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "sky130A").is_dir():
        pytest.fail(f"kit not found under {root}")
    return root


# ----------------------------------------------------------------------------
# Wrapper text
# ----------------------------------------------------------------------------

def test_ports_are_fixed():
    assert len(cosim.PORTS) == 16 + 3 + 8 + 1 + 2 + 5 + 8 + 16 + 2
    assert cosim.PORTS[:3] == ["word0", "word1", "word2"]
    assert cosim.PORTS[-2:] == ["vdd", "vss"]
    assert cosim.PORTS.index("d0") == 35
    assert cosim.PORTS.index("word_out0") == 43


def test_wrapper_bridges_every_port(tmp_path):
    text = cosim.subcircuit(tmp_path / "logic.vvp", tmp_path / "libvvp.so")
    bridged = text.split("abridge_in [")[1].split("stelpa_adc")[0].split()
    driven = text.split("abridge_out [")[1].split("stelpa_dac")[0].split()
    for name in cosim.INPUTS:
        if name in cosim.BUFFERED:
            assert f"xin_{name} {name} vss vss vdd vdd buf_{name} sky130_fd_sc_hd__buf_1" in text
            assert f"buf_{name}" in bridged and name not in bridged
        else:
            assert f"xin_{name} " not in text
            assert name in bridged
    for name in cosim.OUTPUTS:
        if name in cosim.BUFFERED:
            assert f"xout_{name} drv_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2" in text
            assert f"drv_{name}" in driven
        else:
            assert f"xout_{name} " not in text
            assert name in driven
    assert "rise_delay=1p" in text and "t_rise=50p" in text and "delay={clock_to_q}" in text
    assert "in_low={supply/2} in_high={supply/2}" in text


def test_only_transistor_facing_ports_are_buffered():
    facing = {"ckw", "ck200", "ckr200", "qck", "por"} | {f"q{bit}" for bit in range(8)} \
        | {f"d{bit}" for bit in range(8)}
    assert set(cosim.BUFFERED) == facing
    assert facing <= set(cosim.PORTS)


def test_digital_order_is_msb_first():
    order = cosim._digital_order([("a", ["x0", "x1", "x2"]), ("b", ["y0", "y1"])])
    assert order == ["dig_x2", "dig_x1", "dig_x0", "dig_y1", "dig_y0"]


def test_wide_port_is_refused():
    with pytest.raises(cosim.CosimError):
        cosim._digital_order([("wide", [f"x{bit}" for bit in range(33)])])


def test_instance_rejects_unknown_port():
    with pytest.raises(cosim.CosimError):
        cosim.instance_line("xlogic", {"nokit": "n1"})


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "SOURCES", cosim.SOURCES + ["rtl/missing.sv"])
    with pytest.raises(cosim.CosimError):
        cosim.compile_logic(tmp_path)


# ----------------------------------------------------------------------------
# Sixteen DQ in Icarus
# ----------------------------------------------------------------------------

# Each DQ's serial path is a byte history delayed by up to eight bits, and its
# divided bit clock has its own phase. The slip of every DQ steps through 0 to
# 31, twelve words at each code.
GEARBOX_BENCH = """
`timescale 1ps/1ps
module gearbox_bench;
    localparam int N = 16;
    logic ckw = 0, ckr200 = 0, ck200 = 0, por = 1, fifo_reset = 1;
    logic [N*16-1:0] word = '0;
    logic [N*8-1:0]  d, q;
    logic [N-1:0]    qck;
    logic [N*5-1:0]  slip = '0;
    logic [N*16-1:0] word_out;
    int delay_bits [N];
    int phase_ps [N];
    int seed = SEED;
    int count = 0;

    stelpa_tx_gearbox #(.NUM_DQ(N)) tx (.word_clk(ckw), .ck200(ck200), .reset(por), .word(word), .d(d));
    stelpa_rx_gearbox #(.NUM_DQ(N)) rx (.word_clk(ckw), .ckr200(ckr200), .reset(por),
        .fifo_reset(fifo_reset), .qck(qck), .q(q), .slip(slip), .word_out(word_out));

    initial begin #2000; forever begin ckw = 1; #5000; ckw = 0; #5000; end end
    initial begin #4500; forever begin ckr200 = 1; #2500; ckr200 = 0; #2500; end end
    initial begin #3000; forever begin ck200 = 1; #2500; ck200 = 0; #2500; end end

    initial begin
        for (int k = 0; k < N; k++) begin
            delay_bits[k] = $urandom(seed) % 9;
            phase_ps[k] = $urandom(seed) % 5000;
        end
        #3000 por = 0;
        #20000 fifo_reset = 0;
    end

    for (genvar k = 0; k < N; k++) begin : path
        logic [127:0] history = '0;
        initial begin
            qck[k] = 0;
            #(phase_ps[k] + 1);
            forever begin qck[k] = 1; #2500; qck[k] = 0; #2500; end
        end
        always @(negedge ck200) history = {d[k*8 +: 8], history[127:8]};
        always @(negedge qck[k]) q[k*8 +: 8] = history[120 - delay_bits[k] +: 8];
    end

    always @(negedge ckw) begin
        logic [15:0] value;
        value = $urandom(seed);
        for (int k = 0; k < N; k++) word[k*16 +: 16] = value;
        for (int k = 0; k < N; k++) slip[k*5 +: 5] = (count / 12) % 32;
        $display("SENT %0d %04h", count, value);
        count++;
        if (count == 32 * 12 + 12) $finish;
    end

    always @(posedge ckw) begin
        #4000;
        $write("RECEIVED %0d", count);
        for (int k = 0; k < N; k++) $write(" %04h", word_out[k*16 +: 16]);
        $write("\\n");
    end
endmodule
"""


def word_delays(text):
    """For each DQ, the word delays that some slip code returns unrotated."""
    sent, received = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "SENT":
            sent[int(fields[1])] = int(fields[2], 16)
        elif fields and fields[0] == "RECEIVED":
            received[int(fields[1])] = [int(value, 16) for value in fields[2:]]
    assert sent and received
    count = len(next(iter(received.values())))
    delays = []
    for dq in range(count):
        found = set()
        for code in range(32):
            # four words settle after each slip change
            cycles = [c for c in received if c // 12 == code and c % 12 >= 4 and c >= 40]
            for delay in range(12):
                if cycles and all(c - delay in sent and received[c][dq] == sent[c - delay] for c in cycles):
                    found.add(delay)
        delays.append(found)
    return delays


@pytest.mark.parametrize("seed", [7, 42])
def test_sixteen_dq_share_one_word_delay(tmp_path, seed):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is needed")
    bench = tmp_path / "gearbox_bench.sv"
    bench.write_text(GEARBOX_BENCH.replace("SEED", str(seed)))
    program = tmp_path / "gearbox_bench.vvp"
    sources = [str(cosim.ROOT / name) for name in cosim.SOURCES[:2]]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench)] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True, timeout=120)
    delays = word_delays(result.stdout)
    assert len(delays) == 16
    assert set.intersection(*delays), f"no common word delay: {delays}"


# ----------------------------------------------------------------------------
# Transient with the words looped back
# ----------------------------------------------------------------------------

def clock(name, first_rise, period):
    high = period / 2 - EDGE
    return (f"vsrc_{name} src_{name} 0 pulse(0 {VDD} {first_rise:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{high:.4e} {period:.4e})\n"
            f"rsrc_{name} src_{name} {name} 50\n")


def release(name, at):
    return (f"vsrc_{name} src_{name} 0 pwl(0 {VDD} {at:.4e} {VDD} {at + EDGE:.4e} 0)\n"
            f"rsrc_{name} src_{name} {name} 50\n")


def word_sources():
    lines = []
    for bit in range(16):
        points = [(0.0, VDD * ((WORDS[0] >> bit) & 1))]
        for index, word in enumerate(WORDS[1:], start=1):
            at = START + index * WORD_PERIOD - WORD_PERIOD / 2
            points += [(at, points[-1][1]), (at + EDGE, VDD * ((word >> bit) & 1))]
        text = " ".join(f"{t:.4e} {v:.2f}" for t, v in points)
        lines.append(f"vsrc_word{bit} src_word{bit} 0 pwl({text})")
        lines.append(f"rsrc_word{bit} src_word{bit} word{bit} 50")
    return "\n".join(lines) + "\n"


def demo_deck(folder):
    root = kit_root()
    logic = cosim.build(folder)
    lines = [
        "* lane logic co-simulation demo",
        f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".param vdd={VDD}",
        logic,
        "vsupply vddl 0 {vdd}",
        "",
        "* ckr200 falls with the word clock, ck200 rises 1 ns after it",
        clock("ckw", START, WORD_PERIOD),
        clock("ckr200", START + BYTE_PERIOD / 2, BYTE_PERIOD),
        clock("ck200", START + 1e-9, BYTE_PERIOD),
        "* bytes written half a byte period after launch",
        clock("qck", START + 1e-9 + BYTE_PERIOD / 2, BYTE_PERIOD),
        release("por", POR_RELEASE),
        release("fiforst", FIFO_RELEASE),
        word_sources(),
        "* slip code and loop-back",
    ]
    for bit in range(5):
        lines.append(f"vslip{bit} slip{bit} 0 {VDD * ((SLIP >> bit) & 1)}")
    for bit in range(8):
        lines.append(f"rloop{bit} d{bit} q{bit} 10")
    lines.append(cosim.instance_line("xlogic"))
    saved = ["v(ckw)", "v(ck200)"] + [f"v(d{bit})" for bit in range(8)] + [f"v(wout{bit})" for bit in range(16)]
    lines.append(f"""
.tran 20p {STOP:.4e}
.control
set num_threads=1
set filetype=binary
run
write {folder / 'demo.raw'} {' '.join(saved)}
.endc
.end
""")
    return "\n".join(lines)


def value_at(waves, prefix, width, at):
    time = waves["time"]
    return sum(int(np.interp(at, time, waves[f"v({prefix}{bit})"]) > VDD / 2) << bit for bit in range(width))


@pytest.fixture(scope="module")
def demo_waves(tmp_path_factory):
    if not shutil.which("ngspice") or not shutil.which("iverilog"):
        pytest.fail("ngspice and iverilog are needed")
    folder = tmp_path_factory.mktemp("cosim")
    deck = folder / "demo.sp"
    deck.write_text(demo_deck(folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    if result.returncode != 0 or not (folder / "demo.raw").is_file():
        pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return read_raw(folder / "demo.raw")


def word_edges(waves):
    edges = measure.crossings(waves["time"], waves["v(ckw)"], VDD / 2, rising=True)
    assert len(edges) >= 10
    return edges


def test_tx_sends_low_byte_then_high_byte(demo_waves):
    time = demo_waves["time"]
    falls = measure.crossings(time, demo_waves["v(ck200)"], VDD / 2, rising=False)
    checked = 0
    for index, edge in enumerate(word_edges(demo_waves)):
        later = falls[falls > edge]
        if index < FIRST_TX_EDGE or later.size < 2:
            continue
        first = value_at(demo_waves, "d", 8, later[0])
        second = value_at(demo_waves, "d", 8, later[1])
        assert (first, second) == (WORDS[index] & 0xFF, WORDS[index] >> 8), f"word clock edge {index}"
        checked += 1
    assert checked >= 6


def test_rx_returns_the_words_at_the_set_slip(demo_waves):
    edges = word_edges(demo_waves)
    sent = WORDS[FIRST_TX_EDGE:len(edges)]
    # the loop-back fills after four words, so earlier words are not compared
    received = [value_at(demo_waves, "wout", 16, edge + WORD_PERIOD / 2)
                for edge in edges[FIRST_TX_EDGE + 4:] if edge + WORD_PERIOD / 2 < STOP]
    result = measure.compare_words(sent, received, lags=(0, 120), min_words=3)
    assert result["locked"]
    assert result["bit_errors"] == 0
    assert result["rotation"] == ROTATION
    assert result["bits_checked"] >= 3 * 16
