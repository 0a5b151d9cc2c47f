#!/usr/bin/env python3
# ============================================================================
# plot_eye.py  Pad eye plot from a lane run folder
# ============================================================================

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa.rawfile import read_raw  # noqa: E402

UI = 625e-12


def main(folder, output):
    folder = Path(folder)
    summary = json.loads((folder / "lane_eye.json").read_text())
    waves = read_raw(folder / "lane.raw")
    time, pad = waves["time"], waves["v(rxpad)"]

    start, stop = summary["window"]
    phase_origin = summary["centre_time"] - UI
    grid = np.arange(start, stop, 2e-12)
    value = np.interp(grid, time, pad)
    folded = ((grid - phase_origin) % (2 * UI)) / UI

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    breaks = np.nonzero(np.diff(folded) < 0)[0] + 1
    for segment_time, segment_value in zip(np.split(folded, breaks), np.split(value, breaks)):
        axes.plot(segment_time, segment_value, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axhline(summary["vref"], color="tab:red", linewidth=0.8, label="Vref")
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("receiver pad (V)")
    axes.set_title(f"{summary['corner']}, schematic lane: pad eye {summary['eye_height_mv']:.0f} mV, "
                   f"{summary['eye_width_ui']:.2f} UI, {summary['bits']} bits", fontsize=9)
    axes.set_xlim(0, 2)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_eye.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
