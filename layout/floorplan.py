#!/usr/bin/env python3
"""Draws doc/floorplan.png, the litvane macro's floorplan, from the drawn cells in build/gds/ and estimates."""
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Rectangle

ROOT = Path(__file__).resolve().parents[1]

# Lower left corner of every cell in the macro, um, written by hand. Every cell keeps its drawn
# orientation, so all gates run the same way.
DRAWN = {
    "litvane_atten": (74.0, 62.0),
    "litvane_vi": (254.0, 62.9),
    "litvane_sum": (148.0, 103.0),
    "litvane_load": (139.2, 122.0),
}

# Undrawn cells as boxes: (x, y, width, height), estimated from their device areas with room for
# wells, rings and straps. The drivers are centred on the array's gate lines.
ESTIMATED = {
    "litvane_atten_drive": ((8.0, 58.0, 58.0, 40.0), "one driver a line,\nlines out on the right"),
    "litvane_bias": ((96.0, 8.0, 238.0, 42.0), "fold sinks under the array's centre,\nV/I tails under the V/I"),
    "litvane_sf": ((113.1, 152.0, 90.0, 40.0), "outp half left, outn half right"),
}

MACRO = (0.0, 0.0, 348.0, 205.0)

ORDERS = [
    "dp/dn: V/I right of the array, dn on top and dp below, mirrored about the array's mid-height",
    "fp/fn: up from the array's upper row at its centre, fp left and fn right; down to the sinks alike",
    "lp/ln: out of the summing stage's ends, lp left and ln right, up both sides of the load",
    "outp/outn: followers to the top edge, outp left and outn right",
    "inp/inn: right edge into the V/I, inp on top and inn below",
    "repp/repn: bottom edge up beside the sinks, repn (fp) left and repp (fn) right",
    "gate lines: 16 straight lines of equal length from the drivers to the array's left edge",
]

LAYERS = [
    ((31, 0), "#e8d88a", 0.55),
    ((1, 0), "#3a9a3a", 0.55),
    ((10, 0), "#b03ab0", 0.35),
]

# Routes in macro um, each a polyline from the net's first named end. The array's centre line is
# x = 158.1 and its mid-height y = 78.0; fp and fn are the array's fold nodes (repn and repp).
PAIRS = {
    "dp/dn": ("#d62728", [
        ("dn", [(254.0, 79.4), (248.0, 79.4), (248.0, 87.7), (242.0, 87.7)]),
        ("dp", [(254.0, 76.6), (248.0, 76.6), (248.0, 68.4), (242.0, 68.4)]),
    ]),
    "fp/fn": ("#1f77b4", [
        ("fp", [(155.1, 85.6), (155.1, 111.0)]),
        ("fn", [(161.1, 89.9), (161.1, 108.5)]),
    ]),
    "lp/ln": ("#2ca02c", [
        ("lp", [(149.2, 113.6), (136.0, 113.6), (136.0, 132.9), (139.6, 132.9)]),
        ("ln", [(167.0, 105.9), (180.2, 105.9), (180.2, 132.9), (176.6, 132.9)]),
        (None, [(136.0, 132.9), (136.0, 152.0)]),
        (None, [(180.2, 132.9), (180.2, 152.0)]),
    ]),
    "outp/outn": ("#9467bd", [
        ("outp", [(140.1, 192.0), (140.1, 205.0)]),
        ("outn", [(176.1, 192.0), (176.1, 205.0)]),
    ]),
    "inp/inn": ("#ff7f0e", [
        ("inp", [(348.0, 90.3), (339.4, 90.3)]),
        ("inn", [(348.0, 65.8), (339.4, 65.8)]),
    ]),
    "repp/repn and sinks": ("#17becf", [
        ("fp", [(155.1, 66.2), (155.1, 50.0)]),
        ("fn", [(161.1, 70.5), (161.1, 50.0)]),
        ("repn", [(150.0, 0.0), (150.0, 66.2)]),
        ("repp", [(166.3, 0.0), (166.3, 70.5)]),
    ]),
    "gate lines": ("#000000", [
        (None, [(66.0, 72.4 + 0.75 * index), (74.0, 72.4 + 0.75 * index)]) for index in range(16)
    ]),
}

PINS = [
    ("g0", 0.0, 70.0), ("g1", 0.0, 78.0), ("g2", 0.0, 86.0),
    ("inp", 348.0, 90.3), ("inn", 348.0, 65.8),
    ("outp", 140.1, 205.0), ("outn", 176.1, 205.0),
    ("repn", 150.0, 0.0), ("repp", 166.3, 0.0),
    ("ibias", 226.0, 0.0), ("en", 246.0, 0.0),
    ("vss", 40.0, 0.0), ("vss", 310.0, 0.0), ("vdd", 40.0, 205.0), ("vdd", 310.0, 205.0),
]


PIN_PLACES = {(x, y) for _name, x, y in PINS}


def merged(cell, layer):
    shapes = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(shapes, [], "or") if shapes else []


def main():
    figure, axes = plt.subplots(figsize=(13, 8.2))
    axes.add_patch(Rectangle(MACRO[:2], MACRO[2] - MACRO[0], MACRO[3] - MACRO[1], fill=False, lw=1.5,
                             edgecolor="black"))

    # drawn cells at their outlines, with wells, diffusion and Metal2
    for name, (x, y) in DRAWN.items():
        (cell,) = gdstk.read_gds(ROOT / "build" / "gds" / f"{name}.gds").top_level()
        (x0, y0), (x1, y1) = cell.bounding_box()
        for layer, colour, alpha in LAYERS:
            outlines = [polygon.points - (x0 - x, y0 - y) for polygon in merged(cell, layer)]
            axes.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors="none", alpha=alpha))
        axes.add_patch(Rectangle((x, y), x1 - x0, y1 - y0, fill=False, lw=1.0, edgecolor="#333333"))
        axes.text(x + (x1 - x0) / 2, y + (y1 - y0) + 0.8, f"{name} {x1 - x0:.1f} x {y1 - y0:.1f}",
                  ha="center", va="bottom", fontsize=7)

    # undrawn cells as estimated boxes
    for name, ((x, y, width, height), note) in ESTIMATED.items():
        axes.add_patch(Rectangle((x, y), width, height, facecolor="#eeeeee", edgecolor="#555555", hatch="//",
                                 lw=1.0, ls="--"))
        axes.text(x + width / 2, y + height / 2, f"{name}\n{width:.0f} x {height:.0f} (estimate)\n{note}",
                  ha="center", va="center", fontsize=7, bbox={"facecolor": "white", "edgecolor": "none",
                                                              "alpha": 0.8})

    for pair, (colour, routes) in PAIRS.items():
        for net, points in routes:
            xs, ys = zip(*points)
            axes.plot(xs, ys, color=colour, lw=1.0 if net is None else 1.8, solid_capstyle="butt")
            if net is not None and points[0] not in PIN_PLACES:
                axes.annotate(net, points[0], fontsize=6.5, color=colour, xytext=(2, 2),
                              textcoords="offset points")

    for name, x, y in PINS:
        axes.plot([x], [y], marker="s", color="black", markersize=5)
        if x == MACRO[0]:
            offset, align = (-5, 0), "right"
        elif x == MACRO[2]:
            offset, align = (5, 0), "left"
        elif y == MACRO[1]:
            offset, align = (0, -11), "center"
        else:
            offset, align = (0, 5), "center"
        axes.annotate(name, (x, y), fontsize=7, fontweight="bold", xytext=offset, textcoords="offset points",
                      ha=align, va="center")

    figure.text(0.08, 0.07, "Route order of every pair\n" + "\n".join(ORDERS), fontsize=8, va="top")

    axes.set_xlim(-16, MACRO[2] + 20)
    axes.set_ylim(-10, MACRO[3] + 8)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=8)
    area = (MACRO[2] - MACRO[0]) * (MACRO[3] - MACRO[1])
    axes.set_title(f"Litvane macro floorplan, {MACRO[2]:.0f} x {MACRO[3]:.0f} um ({area:.0f} um2); drawn cells "
                   "from build/gds, hatched cells estimated (generated by layout/floorplan.py)", fontsize=10)

    out = ROOT / "doc" / "floorplan.png"
    figure.savefig(out, dpi=150, bbox_inches="tight")
    print(f"{out}")


if __name__ == "__main__":
    main()
