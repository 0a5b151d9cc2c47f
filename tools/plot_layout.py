#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  Plot of a drawn cell from its GDS
# ============================================================================

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawn layers, bottom up, with their fill
LAYERS = [
    ((64, 20), "nwell", "#d8d8a0", 0.4),
    ((65, 20), "diff", "#40a040", 0.7),
    ((65, 44), "tap", "#207020", 0.7),
    ((66, 20), "poly", "#d03030", 0.7),
    ((67, 20), "li1", "#8050c0", 0.4),
    ((68, 20), "met1", "#3070d0", 0.35),
    ((69, 20), "met2", "#d09020", 0.35),
    ((70, 20), "met3", "#30a0a0", 0.35),
    ((89, 44), "capm", "#a06040", 0.5),
    ((71, 20), "met4", "#808080", 0.25),
]


def plot(gds, png, commit):
    library = gdstk.read_gds(gds)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"plot_layout.py: {gds} has {len(tops)} top cells")
    cell = tops[0]
    polygons = cell.get_polygons()
    if not polygons:
        raise SystemExit(f"plot_layout.py: {gds} draws nothing")
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axes = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, rasterized=True))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    for label in cell.labels:
        if label.layer == 70:
            axes.annotate(label.text, label.origin, fontsize=4, rotation=90,
                          ha="center", va="bottom")
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 4)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, drawn from commit {commit}, "
                   f"{x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a drawn cell.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    if not args.commit.strip():
        print("plot_layout.py: no commit to name", file=sys.stderr)
        return 1
    plot(args.gds, args.png, args.commit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
