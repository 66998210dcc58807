import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# LAYERS DRAWN, BOTTOM FIRST
LAYERS = [
    ((64, 20), "nwell", "#d8ecd8"),
    ((65, 20), "diff", "#3c9a3c"),
    ((65, 44), "tap", "#8a6d3b"),
    ((66, 20), "poly", "#d03030"),
    ((66, 13), "poly resistor", "#e060c0"),
    ((68, 20), "met1", "#3050d0"),
    ((69, 20), "met2", "#e08a00"),
    ((70, 20), "met3", "#00a0a0"),
    ((89, 44), "capm", "#c8b400"),
    ((71, 20), "met4", "#9030a0"),
]


def main(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(14, 4.6))
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p.points for p in top.get_polygons(layer=layer, datatype=datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45, label=name))
    for text in top.get_labels(depth=0):
        axes.annotate(text.text, text.origin, fontsize=7, color="black",
                      xytext=(2, 4), textcoords="offset points")
        axes.plot(*text.origin, "k.", markersize=3)
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.2), fontsize=7, ncol=10)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:3])
