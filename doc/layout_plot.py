import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

LAYERS = [
    ("NWell", (31, 0), "#d8c8a0", 0.5),
    ("Activ", (1, 0), "#3a9a3a", 0.7),
    ("GatPoly", (5, 0), "#c03030", 0.7),
    ("Metal1", (8, 0), "#3050c0", 0.35),
    ("Metal2", (10, 0), "#c080c0", 0.45),
    ("Metal3", (30, 0), "#e09030", 0.6),
    ("Metal4", (50, 0), "#409090", 0.6),
    ("Metal5", (67, 0), "#808080", 0.35),
    ("TopMetal1", (126, 0), "#604020", 0.35),
]


def main():
    source, output = sys.argv[1], sys.argv[2]
    library = gdstk.read_gds(source, unit=1e-6)
    cell = next(cell for cell in library.top_level() if cell.name == "preamp_core")

    figure, axes = plt.subplots(figsize=(6.4, 5.2), dpi=110)
    handles = []
    for name, (number, datatype), colour, alpha in LAYERS:
        polygons = [polygon.points for polygon in cell.get_polygons(layer=number, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    for label in cell.get_labels(depth=0):
        axes.text(label.origin[0], label.origin[1], label.text, fontsize=4, rotation=90,
                  ha="center", va="bottom")

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 6)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=handles, fontsize=6, loc="upper right", framealpha=0.9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
