#!/usr/bin/env python3
"""Plot a GDS layout to a small PNG, layer by layer, and print its bounding-rectangle area."""
import argparse
import sys

import gdstk
import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

from size_loop import read_top  # noqa: E402

# SKY130 GDS (layer, datatype), drawn bottom up
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9", 0.5),
    ((65, 20), "diff", "#66bb6a", 0.7),
    ((65, 44), "tap", "#2e7d32", 0.7),
    ((66, 20), "poly", "#e53935", 0.7),
    ((66, 44), "licon", "#212121", 0.9),
    ((67, 20), "li1", "#8e24aa", 0.45),
    ((67, 44), "mcon", "#000000", 0.9),
    ((68, 20), "met1", "#1e88e5", 0.4),
    ((68, 44), "via", "#0d47a1", 0.9),
    ((69, 20), "met2", "#fb8c00", 0.4),
]


def plot(path, out, title, width_in, turn=False):
    top, ((x0, y0), (x1, y1)) = read_top(path)
    area = (x1 - x0) * (y1 - y0)
    right = x1
    if turn:
        x0, y0, x1, y1 = y0, right - x1, y1, right - x0
    height_in = width_in * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(width_in, min(max(height_in, 2.0), 40)))
    flat = top.copy(top.name + "_flat").flatten()
    by_layer = {}
    for polygon in flat.polygons:
        points = polygon.points
        if turn:
            # a quarter turn clockwise, so the bottom of the layout comes to the left
            points = np.column_stack((points[:, 1], right - points[:, 0]))
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(points)
    for key, name, colour, alpha in LAYERS:
        for points in by_layer.get(key, []):
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{title}\n{x1 - x0:.2f} x {y1 - y0:.2f} um, {area:.1f} um2", fontsize=8)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    return area


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--width", type=float, default=3.0, help="figure width in inches")
    parser.add_argument("--turn", action="store_true", help="turn a tall layout a quarter clockwise")
    args = parser.parse_args()
    area = plot(args.gds, args.png, args.title or args.gds, args.width, args.turn)
    print(f"area_um2 = {area:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"plot_layout: {error}")
