"""Write a PNG of the drawn mirror from its GDS."""
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

LAYERS = [
    ((64, 20), "nwell", "#d8d0a0", 1.0),
    ((65, 20), "diff", "#3a9a3a", 0.9),
    ((65, 44), "tap", "#206020", 0.9),
    ((66, 20), "poly", "#d03030", 0.8),
    ((68, 20), "met1", "#3060d0", 0.45),
    ((69, 20), "met2", "#d060d0", 0.45),
    ((70, 20), "met3", "#20a0a0", 0.5),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/mirror.gds")
    parser.add_argument("--cell", default="mirror")
    parser.add_argument("--out", default="doc/mirror_layout.png")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = next(c for c in library.cells if c.name == args.cell)
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()

    # the cell is tall, so it is drawn turned a quarter turn
    figure, axes = plt.subplots(figsize=(10, 10 * (x1 - x0) / (y1 - y0) + 0.6), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [[(y, x1 - x) for x, y in p.points] for p in polygons
                  if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(y0, y1)
    axes.set_ylim(0, x1 - x0)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.18), ncol=len(LAYERS), fontsize=8, frameon=False)
    axes.set_title(f"mirror, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, bbox_inches="tight")


if __name__ == "__main__":
    main()
