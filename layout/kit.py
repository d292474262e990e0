# ------------------------------------------------------------------
# kit.py  SKY130 layers, device generators and wiring primitives
# ------------------------------------------------------------------
import math
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# ---------------------------------------------------------------- layers
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "lvtn": (125, 44),
}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
METALS = ["li1", "met1", "met2", "met3", "met4"]

# Cut, lower enclosure and upper enclosure of each via, with the larger
# end-of-line enclosure applied on every side so any orientation is legal,
# and the least cut pitch of an array.
VIA = {
    "li1":  ("mcon", 0.17, 0.0, 0.06),
    "met1": ("via", 0.15, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.09, 0.065),
}
CUT_PITCH = {"li1": 0.36, "met1": 0.32, "met2": 0.40, "met3": 0.40}
GRID = 0.005
MIN_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
MIN_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}


# ---------------------------------------------------------------- device generators
def devices(specs, folder=BUILD / "devices"):
    """Draw kit devices with Magic's generators, one GDS each; returns name -> gdstk cell.

    specs maps a cell name to (generator, {parameter: value}), for example
    ("sky130_fd_pr__nfet_01v8", {"w": 2, "l": 0.5, "nf": 2}). The generator's
    w is per finger. Magic writes its script and log into folder, so cells
    drawn at the same time must each pass a folder of their own.
    """
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, (generator, params) in specs.items():
        lines += [f"load {name}", "box 0 0 0 0",
                  f"set p [sky130::{generator}_defaults]"]
        lines += [f"dict set p {key} {value}" for key, value in params.items()]
        lines += [f"sky130::{generator}_draw $p", f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    script = folder / "generate.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "generate.log").write_text(result.stdout + result.stderr)
    cells = {}
    for name in specs:
        path = folder / f"{name}.gds"
        if result.returncode != 0 or not path.is_file():
            raise RuntimeError(f"Magic did not draw {name} (see {folder / 'generate.log'})")
        library = gdstk.read_gds(str(path))
        cells[name] = next(cell for cell in library.top_level() if cell.name == name)
    return cells


# ---------------------------------------------------------------- wiring
def rect(cell, layer, x0, y0, x1, y1):
    """Axis-aligned rectangle on a named layer, corners in any order."""
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))


def via_stack(cell, bottom, top, x, y, columns=1, rows=1, pitch=None):
    """Array of vias centred on (x, y) joining metal `bottom` to metal `top`.

    Pads are grown to their minimum area and rounded out to the 5 nm grid.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        metal, upper = METALS[level], METALS[level + 1]
        cut, size, enclose_low, enclose_high = VIA[metal]
        step = max(pitch or 0, CUT_PITCH[metal])
        width = size + (columns - 1) * step
        height = size + (rows - 1) * step
        left, bottom_edge = x - width / 2, y - height / 2
        for i in range(columns):
            for j in range(rows):
                rect(cell, cut, left + i * step, bottom_edge + j * step,
                     left + i * step + size, bottom_edge + j * step + size)
        for layer_name, margin in ((metal, enclose_low), (upper, enclose_high)):
            half_w = max(width / 2 + margin, MIN_WIDTH[layer_name] / 2)
            half_h = max(height / 2 + margin, MIN_WIDTH[layer_name] / 2)
            area = 4 * half_w * half_h
            if area < MIN_AREA[layer_name]:
                grow = (MIN_AREA[layer_name] / area) ** 0.5
                half_w, half_h = half_w * grow, half_h * grow
            half_w = math.ceil(half_w / GRID - 1e-6) * GRID
            half_h = math.ceil(half_h / GRID - 1e-6) * GRID
            rect(cell, layer_name, x - half_w, y - half_h, x + half_w, y + half_h)


def port(cell, layer, name, x0, y0, x1, y1):
    """Metal shape with its pin and text label, for a port of the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    number, datatype = PIN[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))
    number, datatype = LABEL[layer]
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=datatype))


def write(cell, path):
    """Library with the cell and every cell it references, as GDS."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
