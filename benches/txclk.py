#!/usr/bin/env python3
# ============================================================================
# txclk.py  Figures of the txclk bench from its transient
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa import txclk_measure  # noqa: E402
from stelpa.rawfile import read_raw  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--releases-per-select", type=int, default=2)
    options = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"txclk: signoff environment incomplete: {error}")
    wave = read_raw(folder / "txclk.raw")
    try:
        figures = txclk_measure.bench_figures(wave, vdd, options.releases_per_select)
    except txclk_measure.MeasureError as error:
        sys.exit(f"txclk: {error}")
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    main()
