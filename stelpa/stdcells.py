# ============================================================================
# stdcells.py  Kit standard-cell subcircuits for benches
# ============================================================================

import os
import re
from pathlib import Path


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise FileNotFoundError(path)
    return path


def subcircuits(names, path=None):
    """Return the SPICE text of the named kit cells, each exactly once."""
    text = Path(path or library_path()).read_text()
    wanted = sorted(set(names))
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise KeyError(f"kit cell {name} not found")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"
