"""Plot of the drawn oscillator core, some layers in a few colours, with the port labels.

Usage: python3 benches/plot_layout.py GDS [OUT_PNG]
GDS is the output of `make layout` (build/layout/vco_core.gds).
"""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = "vco_core"
# layer, datatype, legend, colour, opacity; drawn in this order
LAYERS = [
    (31, 0, "NWell", "#c8c8c8", 0.5),
    (1, 0, "Activ", "#2ca02c", 0.6),
    (5, 0, "GatPoly", "#d62728", 0.7),
    (8, 0, "Metal1", "#1f77b4", 0.35),
    (10, 0, "Metal2 to Metal4", "#9467bd", 0.25),
    (30, 0, None, "#9467bd", 0.25),
    (50, 0, None, "#9467bd", 0.25),
    (67, 0, "Metal5", "#ff7f0e", 0.25),
    (36, 0, "MIM", "#8c564b", 0.35),
    (134, 0, "TopMetal2", "#e6c229", 0.3),
]
TEXT_LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}


def polygons(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
            for polygon in region.each()]


def labels(layout, cell):
    found = []
    for layer, name in TEXT_LAYERS.items():
        index = layout.find_layer(layer, 25)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu, name))
    return found


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_layout.py GDS [OUT_PNG]")
    gds = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "layout.png"
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(TOP)
    if cell is None:
        sys.exit(f"{gds}: no cell {TOP}")
    ports = labels(layout, cell)
    if len(ports) != 13:
        sys.exit(f"{gds}: {len(ports)} port labels in {TOP}, not 13")

    box = cell.dbbox()
    fig, ax = plt.subplots(figsize=(7, 7.4), dpi=80)
    legend = []
    for layer, datatype, name, colour, alpha in LAYERS:
        shapes = polygons(layout, cell, layer, datatype)
        if not shapes:
            sys.exit(f"{gds}: nothing on {layer}/{datatype}")
        ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        if name:
            legend.append(Patch(facecolor=colour, alpha=min(1.0, alpha + 0.3), label=name))
    # labels closer than a text's height are fanned out to the right
    placed = []
    for text, x, y, metal in sorted(ports, key=lambda port: -port[2]):
        crowd = sum(abs(x - px) < 15 and abs(y - py) < 6 for px, py in placed)
        placed.append((x, y))
        ax.annotate(text, (x, y), xytext=(34 * crowd, -4 * crowd), textcoords="offset points", fontsize=8,
                    ha="center", va="center", weight="bold",
                    arrowprops={"arrowstyle": "-", "lw": 0.5} if crowd else None,
                    bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "black", "lw": 0.5, "alpha": 0.85})
    ax.set_xlim(box.left - 2, box.right + 2)
    ax.set_ylim(box.bottom - 2, box.top + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"vco_core as drawn by layout/vco_core.py, {box.width():.0f} x {box.height():.0f} um")
    ax.legend(handles=legend, loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=4, fontsize=8, frameon=False)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
