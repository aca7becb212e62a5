#!/usr/bin/env python3
"""Picture of build/layout/bgr_opamp.gds for the docs: python3 layout/plot.py [GDS] [PNG]."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn bottom to top: (layer, datatype), colour, opacity, label
LAYERS = [
    ((64, 20), "#f2d16b", 0.35, "nwell"),
    ((65, 20), "#3fa34d", 0.8, "diff"),
    ((65, 44), "#7bc47f", 0.8, "tap"),
    ((66, 20), "#d64545", 0.8, "poly"),
    ((68, 20), "#4a78c2", 0.35, "met1"),
    ((69, 20), "#9b59b6", 0.35, "met2"),
    ((70, 20), "#2bb0b0", 0.45, "met3"),
    ((89, 44), "#8a6d3b", 0.5, "capm"),
]


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bgr_opamp.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/bgr_opamp_layout.png"
    cell = gdstk.read_gds(source).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(6, 6.6), dpi=110)
    for key, colour, alpha, name in LAYERS:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    for label in cell.labels:
        if label.texttype == 5:
            axes.annotate(label.text, label.origin, fontsize=5, ha="left", va="center",
                          xytext=(3, 0), textcoords="offset points")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 12)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("bgr_opamp, %.0f x %.0f um" % (x1 - x0, y1 - y0))
    axes.legend(loc="upper right", fontsize=6, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
