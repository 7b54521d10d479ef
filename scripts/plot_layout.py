#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  Picture of drawn cells from their GDS
# ==============================================================================

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
from matplotlib.collections import PolyCollection   # noqa: E402

# ------------------------------------------------------------------ layers drawn
LAYERS = [
    ((31, 0),  "NWell",     "#f0e68c"),
    ((1, 0),   "Activ",     "#2e8b57"),
    ((5, 0),   "GatPoly",   "#d62728"),
    ((128, 0), "PolyRes",   "#ff9896"),
    ((8, 0),   "Metal1",    "#1f77b4"),
    ((10, 0),  "Metal2",    "#9467bd"),
    ((30, 0),  "Metal3",    "#17becf"),
    ((50, 0),  "Metal4",    "#ff7f0e"),
    ((67, 0),  "Metal5",    "#8c564b"),
    ((36, 0),  "MIM",       "#bcbd22"),
    ((126, 0), "TopMetal1", "#7f7f7f"),
]


def draw(axis, path):
    top = gdstk.read_gds(path).top_level()[0]
    by_layer = {}
    for polygon in top.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    for key, name, colour in LAYERS:
        if key in by_layer:
            axis.add_collection(PolyCollection(by_layer[key], facecolors=colour,
                                               edgecolors="none", alpha=0.45, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axis.set_xlim(x0 - 2, x1 + 2)
    axis.set_ylim(y0 - 2, y1 + 2)
    axis.set_aspect("equal")
    axis.set_title(f"{top.name}  {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axis.tick_params(labelsize=7)
    for label in top.get_labels():
        if label.layer == 30 and label.texttype == 25:
            axis.annotate(label.text, label.origin, fontsize=5, ha="right")


def main():
    *paths, out = sys.argv[1:]
    figure, axes = plt.subplots(1, len(paths), figsize=(8, 8),
                                gridspec_kw={"width_ratios": [1] * len(paths)})
    for axis, path in zip(axes, paths):
        draw(axis, path)
    axes[0].set_ylabel("um", fontsize=8)
    handles, names = axes[0].get_legend_handles_labels()
    figure.legend(handles, names, loc="lower center", ncol=6, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main()
