import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import LAYER, ROOT  # noqa: E402

CELLS = ("ldo_ea", "ldo_gain", "ldo_divider", "ldo_pass", "ldo_bias", "ldo_limit", "ldo_cout", "ldo_enable", "ldo_ready", "ldo_reverse", "ldo")

# LAYERS DRAWN, BOTTOM FIRST
LAYERS = [
    ("NWell", "#c8e6c9"),
    ("Activ", "#4caf50"),
    ("GatPoly", "#e53935"),
    ("PolyRes", "#ff8a65"),
    ("Metal1", "#1e88e5"),
    ("Metal2", "#8e24aa"),
    ("Metal3", "#fdd835"),
    ("Metal4", "#00acc1"),
    ("MIM", "#6d4c41"),
    ("TopMetal1", "#9e9e9e"),
]


def render(gds, png):
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"render: {gds} has {len(tops)} top cells")
    cell = tops[0].copy(tops[0].name + "_flat").flatten()

    figure, axes = plt.subplots(figsize=(6, 6), dpi=100)
    for name, colour in LAYERS:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == LAYER[name]]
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
