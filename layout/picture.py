#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# picture.py: PNG of a drawn cell
# ---------------------------------------------------------------------------
"""Usage: python3 layout/picture.py GDS CELL PNG"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order and colours
STYLE = [
    ((64, 18), "#d0d0ff", 0.3),
    ((64, 20), "#b0b0ff", 0.3),
    ((65, 20), "#40c040", 0.6),
    ((65, 44), "#90e090", 0.6),
    ((66, 20), "#e04040", 0.7),
    ((67, 20), "#a080ff", 0.5),
    ((68, 20), "#4060ff", 0.45),
    ((69, 20), "#ff60ff", 0.4),
    ((70, 20), "#40d0d0", 0.35),
    ((89, 44), "#ffb040", 0.4),
    ((71, 20), "#d0d040", 0.35),
]


def main(path, name, png):
    library = gdstk.read_gds(path)
    cell = next(cell for cell in library.cells if cell.name == name)
    flat = cell.copy(name + "_flat").flatten()
    figure, axes = plt.subplots(figsize=(6, 6), dpi=110)
    for layer, colour, alpha in STYLE:
        shapes = [polygon.points for polygon in flat.polygons
                  if (polygon.layer, polygon.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
