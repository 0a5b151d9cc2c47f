# ============================================================================
# bench.py  Corner settings and ngspice runs of command benches
# ============================================================================

import os
import re
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


def corner_settings():
    """The corner that signoff hands a command bench through its environment."""
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddq": float(os.environ.get("SIGNOFF_VDDQ", os.environ["SIGNOFF_VDD"])),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from error


def run_ngspice(deck, log):
    """Run one deck in batch mode in its own folder; any failure raises."""
    deck, log = Path(deck), Path(log)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=deck.parent)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    text = log.read_text(errors="replace")
    if re.search(r"^\s*Error|Timestep too small", text, re.M):
        raise BenchError(f"ngspice reported an error on {deck.name}, see {log}")
    # A d_cosim logic that Icarus cannot open leaves its outputs at 0 with no
    # error from ngspice.
    if re.search(r"Unable to open input file", text):
        raise BenchError(f"a co-simulated logic could not be opened on {deck.name}, see {log}")
