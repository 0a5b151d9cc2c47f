# ============================================================================
# cosim.py  Lane logic as an ngspice d_cosim block
# ============================================================================

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SUBCKT = "stelpa_lane_logic_x"
TOP = "stelpa_lane_logic"
SOURCES = ["rtl/stelpa_tx_gearbox.sv", "rtl/stelpa_rx_gearbox.sv", "rtl/stelpa_lane_logic.sv"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]

# ----------------------------------------------------------------------------
# Port map
# ----------------------------------------------------------------------------

# The wrapper's analog ports, in this order:
#
#   word0 .. word15           word from the bench, bit 0 first on the line
#   ckw ck200 ckr200          word clock, TX byte clock, common RX byte clock
#   q0 .. q7 qck              byte and divided bit clock from stelpa_des2to8
#   por fifo_reset            power-on reset and FIFO pointer reset, active high
#   slip0 .. slip4            slip code
#   d0 .. d7                  byte to stelpa_ser8to2
#   word_out0 .. word_out15   returned word
#   vdd vss                   logic supply
#
# Below, each Verilog port lists the analog names of its bits from bit 0 up.
LANE_IN = ([f"word{bit}" for bit in range(16)] + ["ckw", "ck200", "ckr200"]
           + [f"q{bit}" for bit in range(8)] + ["qck", "por", "fifo_reset"])
SLIP_IN = [f"slip{bit}" for bit in range(5)]
LANE_OUT = [f"d{bit}" for bit in range(8)] + [f"word_out{bit}" for bit in range(16)]

INPUT_PORTS = [("lane_in", LANE_IN), ("slip_in", SLIP_IN)]
OUTPUT_PORTS = [("lane_out", LANE_OUT)]

INPUTS = LANE_IN + SLIP_IN
OUTPUTS = LANE_OUT
PORTS = INPUTS + OUTPUTS + ["vdd", "vss"]

# Ports that meet a transistor block get kit buffers. The others face only
# the bench (words, slip code, FIFO reset), and their buffers were 190
# transistors of device evaluation and set-up in every lane run.
BUFFERED = (["ckw", "ck200", "ckr200", "qck", "por"] + [f"q{bit}" for bit in range(8)]
            + [f"d{bit}" for bit in range(8)])

# ivlng passes no more than 32 bits through one Verilog port.
PORT_BITS_LIMIT = 32

# ----------------------------------------------------------------------------
# Bridge and timing values
# ----------------------------------------------------------------------------

ADC_DELAY = "1p"
CLOCK_TO_Q = "300p"
DAC_EDGE = "50p"
DAC_LOAD = "1f"


class CosimError(RuntimeError):
    pass


def libvvp_path():
    """The libvvp that ivlng loads, beside ngspice's own code models."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CosimError("ngspice is not on PATH")
    library = Path(ngspice).resolve().parent.parent / "lib/ngspice"
    for name in ("libvvp.so", "ivlng.so", "ivlng.vpi"):
        if not (library / name).is_file():
            raise CosimError(f"{library / name} is missing")
    return library / "libvvp.so"


def compile_logic(folder):
    """Compile the lane logic for Icarus and return the .vvp path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{TOP}.vvp"
    sources = [ROOT / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise CosimError(f"{source} is missing")
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise CosimError(f"iverilog failed:\n{result.stderr}")
    return target


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

def _digital_order(ports):
    """Digital net names in d_cosim order, which takes each port MSB first."""
    order = []
    for port, names in ports:
        if len(names) > PORT_BITS_LIMIT:
            raise CosimError(f"port {port} has {len(names)} bits, ivlng passes {PORT_BITS_LIMIT}")
        order += [f"dig_{name}" for name in reversed(names)]
    return order


def _columns(prefix, items, width=8):
    lines = []
    for start in range(0, len(items), width):
        lines.append(prefix + " ".join(items[start:start + width]))
    return lines


def subcircuit(vvp, libvvp):
    """Return the SPICE text of the wrapper around a compiled .vvp."""
    # ngspice lowercases the model line, sim_args included, and a logic that
    # it cannot open leaves every output at 0 without an error
    for path in (vvp, libvvp):
        if str(path) != str(path).lower():
            raise CosimError(f"{path} holds capitals, which ngspice lowercases on the model line")
    lines = [
        "* " + "=" * 76,
        f"* {SUBCKT}  Lane logic behind kit standard cells",
        "* " + "=" * 76,
        "",
    ]
    lines += _columns(f".subckt {SUBCKT} ", PORTS[:8])
    lines += _columns("+ ", PORTS[8:])
    lines += ["+ supply={vdd} clock_to_q=" + CLOCK_TO_Q, ""]

    lines.append("* input buffers")
    for name in INPUTS:
        if name in BUFFERED:
            lines.append(f"xin_{name} {name} vss vss vdd vdd buf_{name} sky130_fd_sc_hd__buf_1")
    lines.append("")

    # adc_bridge and dac_bridge pair analog and digital nets by position.
    digital_in = _digital_order(INPUT_PORTS)
    digital_out = _digital_order(OUTPUT_PORTS)
    buffered_in = [("buf_" if name[len("dig_"):] in BUFFERED else "") + name[len("dig_"):]
                   for name in digital_in]
    driven_out = [("drv_" if name[len("dig_"):] in BUFFERED else "") + name[len("dig_"):]
                  for name in digital_out]

    lines.append("* into the logic")
    lines.append("abridge_in [")
    lines += _columns("+ ", buffered_in)
    lines.append("+ ] [")
    lines += _columns("+ ", digital_in)
    lines.append("+ ] stelpa_adc")
    lines.append("")

    lines.append("* the logic")
    lines.append("alogic [")
    lines += _columns("+ ", digital_in)
    lines.append("+ ] [")
    lines += _columns("+ ", digital_out)
    lines.append("+ ] stelpa_logic")
    lines.append("")

    lines.append("* out of the logic")
    lines.append("abridge_out [")
    lines += _columns("+ ", digital_out)
    lines.append("+ ] [")
    lines += _columns("+ ", driven_out)
    lines.append("+ ] stelpa_dac")
    lines.append("")

    lines.append("* output buffers")
    for name in OUTPUTS:
        if name in BUFFERED:
            lines.append(f"xout_{name} drv_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines.append("")

    # The XSPICE defaults are 1 ns delays, so every delay and load is given.
    # clock_to_q stands for the register delay that the zero-delay RTL lacks.
    lines += [
        "* bridge and logic models",
        ".model stelpa_adc adc_bridge in_low={supply/2} in_high={supply/2}",
        f"+ rise_delay={ADC_DELAY} fall_delay={ADC_DELAY}",
        f".model stelpa_logic d_cosim simulation=\"ivlng\" delay={{clock_to_q}}",
        f"+ sim_args=[\"{vvp}\"] lib_args=[\"{libvvp}\"]",
        ".model stelpa_dac dac_bridge out_low=0 out_high={supply} out_undef={supply/2}",
        f"+ t_rise={DAC_EDGE} t_fall={DAC_EDGE} input_load={DAC_LOAD}",
        f".ends {SUBCKT}",
        "",
    ]
    return "\n".join(lines)


def build(folder):
    """Compile the logic into folder and return the wrapper's SPICE text."""
    vvp = compile_logic(folder)
    return subcircuit(vvp.resolve(), libvvp_path())


def instance_line(name, nodes=None, supply="vddl", ground="0"):
    """Instance of the wrapper. nodes maps port names to nets, default same name."""
    nodes = dict(nodes or {})
    defaults = {"fifo_reset": "fiforst"}
    defaults.update({f"word_out{bit}": f"wout{bit}" for bit in range(16)})
    unknown = set(nodes) - set(PORTS)
    if unknown:
        raise CosimError(f"no such ports: {sorted(unknown)}")
    nets = []
    for port in PORTS:
        if port == "vdd":
            nets.append(nodes.get(port, supply))
        elif port == "vss":
            nets.append(nodes.get(port, ground))
        else:
            nets.append(nodes.get(port, defaults.get(port, port)))
    lines = _columns(f"{name} ", nets[:8]) + _columns("+ ", nets[8:]) + [f"+ {SUBCKT}"]
    return "\n".join(lines) + "\n"
