# ------------------------------------------------------------------
# core.py  First-integrator core: leaves, int1, netlists and plot
# ------------------------------------------------------------------
import argparse
import importlib
import subprocess
import sys
from pathlib import Path

import gdstk

from layout import int1, kit, merge

CELLS = ("ota", "cmfb", "int1_sc")
DRAWN = (*CELLS, "int1")

# Layers drawn in the plot, bottom first, with their colours
PLOT_LAYERS = [
    ("nwell", "#d9ead3"), ("diff", "#6aa84f"), ("poly", "#cc0000"), ("li1", "#8e7cc3"),
    ("met1", "#3d85c6"), ("met2", "#e69138"), ("met3", "#a64d79"), ("capm", "#45818e"),
    ("met4", "#7f6000"),
]


def leaves():
    """Each leaf cell drawn by its own module, name -> gdstk cell."""
    return {name: importlib.import_module(f"layout.{name}").draw() for name in CELLS}


def plot(cell, path, width_px=900):
    """Small PNG of the drawn layers."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    polygons = cell.get_polygons(include_paths=True)
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(width_px / 100, width_px / 100 * (y1 - y0) / (x1 - x0) + 0.4),
                                dpi=100)
    for name, colour in PLOT_LAYERS:
        layer, datatype = kit.LAYER[name]
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def netlists(out):
    """Magic's extraction of each drawn cell through signoff, with parallel fingers merged."""
    result = subprocess.run(["signoff", "extract", "layout/extract.toml", *DRAWN],
                            cwd=kit.ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"signoff extract failed: {(result.stdout + result.stderr).strip()}")
    for name in DRAWN:
        if merge.main([str(kit.ROOT / "build" / "extracted" / f"{name}.spice"),
                       str(out / f"{name}.spice")]) != 0:
            raise RuntimeError(f"merging the extracted {name} failed")


def main():
    parser = argparse.ArgumentParser(description="Draw the first-integrator core")
    parser.add_argument("--out", default=str(kit.BUILD))
    parser.add_argument("--plot", help="PNG of int1")
    parser.add_argument("--netlists", action="store_true",
                        help="also extract each drawn cell and merge its fingers (layout/merge.py)")
    options = parser.parse_args()
    out = Path(options.out)

    cells = leaves()
    for name, cell in cells.items():
        kit.write(cell, out / f"{name}.gds")
    core = int1.draw(cells)
    kit.write(core, out / "int1.gds")
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"int1 {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if options.plot:
        plot(core, options.plot)
    if options.netlists:
        netlists(out)


if __name__ == "__main__":
    sys.exit(main())
