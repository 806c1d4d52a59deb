import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ldo_ea", "ldo_gain", "ldo_divider", "ldo_enable")

# LAYERS DRAWN, BOTTOM FIRST
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9"),
    ((1, 0), "Activ", "#4caf50"),
    ((5, 0), "GatPoly", "#e53935"),
    ((128, 0), "PolyRes", "#ff8a65"),
    ((8, 0), "Metal1", "#1e88e5"),
    ((10, 0), "Metal2", "#8e24aa"),
    ((30, 0), "Metal3", "#fdd835"),
    ((36, 0), "MIM", "#6d4c41"),
    ((126, 0), "TopMetal1", "#9e9e9e"),
]


def render(gds, png):
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"render: {gds} has {len(tops)} top cells")
    cell = tops[0].copy(tops[0].name + "_flat").flatten()

    figure, axes = plt.subplots(figsize=(6, 6), dpi=100)
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{tops[0].name}, {x1 - x0:.0f} um by {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        render(ROOT / "build" / "layout" / f"{name}.gds", ROOT / "doc" / f"layout_{name}.png")
