# ------------------------------------------------------------------
# int1_sc.py  Stage-1 switches and Cs1, Cf1 array layout
# ------------------------------------------------------------------
import math

import gdstk

from layout import kit

# ---------------------------------------------------------------- devices
# Magic writes a script and log into its folder, so this cell keeps its own
# folder to avoid racing the other core cells when they are drawn together.
FOLDER = kit.BUILD / "devices" / "int1_sc_cells"

DEVICES = {
    "int1_sc_cap":   ("sky130_fd_pr__cap_mim_m3_1", {"w": 15.65, "l": 15.65}),
    "int1_sc_ntg":   ("sky130_fd_pr__nfet_01v8_lvt", {"w": 4, "l": 0.15, "nf": 1, "topc": 0}),
    "int1_sc_ptg":   ("sky130_fd_pr__pfet_01v8_lvt", {"w": 4, "l": 0.35, "nf": 2, "topc": 0}),
    "int1_sc_nsw":   ("sky130_fd_pr__nfet_01v8", {"w": 4, "l": 0.15, "nf": 1, "topc": 0}),
    "int1_sc_nrs":   ("sky130_fd_pr__nfet_01v8", {"w": 1, "l": 0.15, "nf": 1, "topc": 0}),
    "int1_sc_nro":   ("sky130_fd_pr__nfet_01v8_lvt", {"w": 1, "l": 0.15, "nf": 1, "topc": 0}),
    "int1_sc_pro":   ("sky130_fd_pr__pfet_01v8_lvt", {"w": 2, "l": 0.35, "nf": 1, "topc": 0}),
}

# ---------------------------------------------------------------- array
UNIT_W    = 17.51     # cap_mim_m3_1 cell, met3 bottom plate
UNIT_H    = 16.05
CHANNEL   = 4.2       # vertical routing channel between columns
GAP_Y     = 1.5       # capm to the next row's met3 must clear 1.34
PITCH_X   = UNIT_W + CHANNEL
PITCH_Y   = UNIT_H + GAP_Y

# Core columns 0..5 in rows 0 (lower) and 1. Every kind has its centroid at
# the array centre, and the mirror about x = 0 swaps P and N.
CORE = [
    "DDABCC",
    "CCBADD",
]
PLATES = {
    "A": ("tpp", "bpp"),    # Cs1 P
    "B": ("tpn", "bpn"),    # Cs1 N
    "C": ("SP", "OUTP"),    # Cf1 P
    "D": ("SN", "OUTN"),    # Cf1 N
}

# Channel lines from the channel's far edge, (met4 top plate, met2 bottom
# plate) for each row. Row 1 runs on the far side, past the row-0 unit, so
# no strap crosses another unit's line. The bottom-plate lines run between
# the two top-plate lines to keep the coupling between summing nodes low.
LINES = {
    1: ((0.45, 1.15), (1.60, 2.10)),
    0: ((3.40, 4.10), (2.55, 3.05)),
}
STRAP_Y  = (4.0, 5.5)       # met4 top-plate strap, from the unit centre
TAIL_Y   = (-5.5, -4.0)     # met3 bottom-plate tail

# ---------------------------------------------------------------- tracks
# met3, top to bottom. The summing nodes sit between quiet tracks, with
# VCMI in the middle, so SP and SN see mirror-image neighbours.
TRACKS = [
    ("OUTP", 0.6), ("bpp", 0.6), ("bpn", 0.6), ("OUTN", 0.6),
    ("VCM", 0.6),
    ("tpp", 1.0), ("SP", 1.0), ("VCMI", 0.6), ("SN", 1.0), ("tpn", 1.0),
    ("TAP28", 0.6), ("IN", 0.6), ("TAP0", 0.6),
]
TRACK_SPACE = 0.45

# met2, below the devices
GATES = ["P2", "P1", "P1D", "P1DB", "D1P", "D1PB", "D1N", "D1NB", "RST", "RSTB"]
GATE_W     = 0.4
GATE_PITCH = 0.8
RAIL_W     = 1.0

# ---------------------------------------------------------------- switches
# P half from the centre outwards: (cell, stripe nets left to right, gate).
# The N half is the mirror image, with the nets swapped by SWAP_N. The
# summing-node switches take the centre, under the short tpp and tpn tracks.
SWITCHES_P = [
    ("int1_sc_nsw", ("tpp", "SP"), "P2"),
    ("int1_sc_nsw", ("tpp", "VCMI"), "P1"),
    ("int1_sc_ntg", ("INP", "bpp"), "P1D"),
    ("int1_sc_ptg", ("INP", "bpp", "INP"), "P1DB"),
    ("int1_sc_ntg", ("TAP28", "bpp"), "D1P"),
    ("int1_sc_ptg", ("TAP28", "bpp", "TAP28"), "D1PB"),
    ("int1_sc_ntg", ("TAP0", "bpp"), "D1N"),
    ("int1_sc_ptg", ("TAP0", "bpp", "TAP0"), "D1NB"),
    ("int1_sc_nrs", ("SP", "VCMI"), "RST"),
    ("int1_sc_nro", ("OUTP", "VCM"), "RST"),
    ("int1_sc_pro", ("OUTP", "VCM"), "RSTB"),
]
SWAP_N = {"tpp": "tpn", "SP": "SN", "INP": "INN", "bpp": "bpn", "OUTP": "OUTN",
          "TAP28": "TAP0", "TAP0": "TAP28"}
SWITCH_GAP = 0.8

PORTS_RIGHT = {"SN", "OUTN", "INN"}
GRID        = 0.005


# ---------------------------------------------------------------- helpers
def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def layer_boxes(cell, name):
    number, datatype = kit.LAYER[name]
    return [box(p) for p in cell.polygons if p.layer == number and p.datatype == datatype]


def features(cell):
    """Stripes, gate pads, ring and outline of a generated MOSFET."""
    diff = layer_boxes(cell, "diff")[0]
    metal = layer_boxes(cell, "met1")
    taps = layer_boxes(cell, "tap")
    return {
        "outline": box(gdstk.rectangle(*cell.bounding_box())),
        "stripes": sorted((b for b in metal if b[3] > diff[1] + 0.1), key=lambda b: b[0]),
        "gates": sorted((b for b in metal if b[3] < diff[1]), key=lambda b: b[0]),
        "ring": (min(b[0] for b in taps), min(b[1] for b in taps),
                 max(b[2] for b in taps), max(b[3] for b in taps)),
    }


def moved(rectangle, x, y, mirror):
    x0, y0, x1, y1 = rectangle
    if mirror:
        x0, x1 = -x1, -x0
    return x0 + x, y0 + y, x1 + x, y1 + y


def place(top, cell, x, y, mirror=False):
    top.add(gdstk.Reference(cell, (x, y), rotation=math.pi if mirror else 0, x_reflection=mirror))


def ring_contact(cell, x, y):
    """mcon and met1 pad on a guard ring corner; the ring's li1 holds the contact."""
    kit.rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    kit.rect(cell, "met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def column_x(column):
    """Centre of array column 0..7 (0 and 7 hold dummies)."""
    offset = (3 - column) if column < 4 else (column - 4)
    centre = CHANNEL / 2 + UNIT_W / 2 + offset * PITCH_X
    return -centre if column < 4 else centre


# ---------------------------------------------------------------- drawing
def draw():
    cells = kit.devices(DEVICES, folder=FOLDER)
    top = gdstk.Cell("int1_sc")
    unit = cells["int1_sc_cap"]
    plate = max(layer_boxes(unit, "met4"), key=lambda b: b[2] - b[0])
    strip = min(layer_boxes(unit, "met4"), key=lambda b: b[2] - b[0])

    # track heights, the bottom dummy row centred on y = 0
    track_y = {}
    y = -UNIT_H / 2 - 1.6
    for name, width in TRACKS:
        track_y[name] = (y - width, y)
        y -= width + TRACK_SPACE
    device_top = y - 1.0

    connections = {name: [] for name, _ in TRACKS}
    connections.update({"INP": [], "INN": []})

    # ------------------------------------------------------------ capacitor array
    # Right half mirrored, so P and N see the same wiring.
    rows = [-1, 0, 1, 2]
    row_y = {row: (row + 1) * PITCH_Y for row in rows}
    for column in range(8):
        mirror = column >= 4
        for row in rows:
            place(top, unit, column_x(column), row_y[row], mirror)

    # Dummy ring: top plate tied to its bottom-plate strip, plates joined in a ring
    dummies = [(c, r) for c in range(8) for r in rows if c in (0, 7) or r in (-1, 2)]
    for column, row in dummies:
        x, y = column_x(column), row_y[row]
        bridge = (plate[2] - 0.2, -1.0, strip[0] + 0.2, 1.0)
        kit.rect(top, "met4", *moved(bridge, x, y, column >= 4))
    for row in (-1, 2):
        for column in range(7):
            x0 = column_x(column) + UNIT_W / 2 - 0.5
            x1 = column_x(column + 1) - UNIT_W / 2 + 0.5
            kit.rect(top, "met3", x0, row_y[row] - 2.0, x1, row_y[row] + 2.0)
    for column in (0, 7):
        for row in (-1, 0, 1):
            x = column_x(column)
            kit.rect(top, "met3", x - 2.0, row_y[row] + UNIT_H / 2 - 0.5,
                     x + 2.0, row_y[row + 1] - UNIT_H / 2 + 0.5)

    # Core units: each sends its two plates down the channel on its outer side
    for row in (0, 1):
        for core_column, kind in enumerate(CORE[row]):
            column = core_column + 1
            mirror = column >= 4
            sign = -1 if mirror else 1
            x, y = column_x(column), row_y[row]
            edge = x - sign * UNIT_W / 2                    # channel side of the unit
            channel_left = edge - sign * CHANNEL            # as seen from the unit
            top_net, bottom_net = PLATES[kind]
            (t0, t1), (b0, b1) = LINES[row]

            def span(a, b):
                return (channel_left + sign * a, channel_left + sign * b)

            line_top = span(t0, t1)
            line_bottom = span(b0, b1)
            plate_edge = x + sign * plate[0]

            # top plate strap and met4 line
            kit.rect(top, "met4", line_top[0], y + STRAP_Y[0], plate_edge + sign * 0.5, y + STRAP_Y[1])
            ty = sum(track_y[top_net]) / 2
            kit.rect(top, "met4", line_top[0], ty - 0.35, line_top[1], y + STRAP_Y[1])
            kit.via_stack(top, "met3", "met4", sum(line_top) / 2, ty)
            connections[top_net].append(sum(line_top) / 2)

            # bottom plate tail and met2 line
            tail_x = sum(line_bottom) / 2
            kit.rect(top, "met3", tail_x - sign * 0.3, y + TAIL_Y[0], edge + sign * 0.2, y + TAIL_Y[1])
            kit.via_stack(top, "met2", "met3", tail_x, y + sum(TAIL_Y) / 2, rows=2)
            by = sum(track_y[bottom_net]) / 2
            kit.rect(top, "met2", line_bottom[0], by - 0.25, line_bottom[1], y + TAIL_Y[1])
            kit.via_stack(top, "met2", "met3", tail_x, by)
            connections[bottom_net].append(tail_x)

    # ------------------------------------------------------------ switches
    info = {name: features(cells[name]) for name in DEVICES if name != "int1_sc_cap"}
    # no switch under a channel, where the array's lines come down
    forbidden = []
    for column in range(1, 4):
        channel = column_x(column - 1) + UNIT_W / 2
        forbidden.append((channel - 0.4, channel + CHANNEL + 0.4))

    gate_y = {}
    lowest = min(device_top - (f["outline"][3] - f["outline"][1]) for f in info.values())
    y = lowest - 1.2
    for name in GATES:
        gate_y[name] = (y - GATE_W, y)
        y -= GATE_PITCH
    rail_y = {"VSS": (y - RAIL_W, y)}
    y -= RAIL_W + 0.6
    rail_y["VDDA"] = (y - RAIL_W, y)

    placed = []
    x = -0.9
    for cell_name, nets, gate in SWITCHES_P:
        outline = info[cell_name]["outline"]
        width = outline[2] - outline[0]
        while any(a < x and x - width < b for a, b in forbidden):
            x = min(a for a, b in forbidden if a < x and x - width < b) - 0.01
        placed.append((cell_name, nets, gate, round((x - outline[2]) / (2 * GRID)) * 2 * GRID))
        x -= width + SWITCH_GAP

    for mirror in (False, True):
        sign = -1 if mirror else 1
        for cell_name, nets, gate, centre in placed:
            if mirror:
                nets = tuple(SWAP_N.get(n, n) for n in nets)
            feature = info[cell_name]
            cx = sign * centre
            cy = device_top - feature["outline"][3]
            place(top, cells[cell_name], cx, cy, mirror)

            # source and drain stripes up to their tracks
            for stripe, net in zip(feature["stripes"], nets):
                x0, y0, x1, y1 = moved(stripe, cx, cy, mirror)
                track = "IN" if net in ("INP", "INN") else net
                ty = sum(track_y[track]) / 2
                kit.rect(top, "met1", x0, y1 - 0.2, x1, ty + 0.1)
                kit.via_stack(top, "met1", "met3", (x0 + x1) / 2, ty)
                connections[net if net in ("INP", "INN") else track].append((x0 + x1) / 2)

            # gate pads joined and taken down to the gate track
            pads = [moved(g, cx, cy, mirror) for g in feature["gates"]]
            gx0 = min(p[0] for p in pads)
            gx1 = max(p[2] for p in pads)
            kit.rect(top, "met1", gx0, pads[0][1], gx1, pads[0][3])
            gx = (gx0 + gx1) / 2
            gy = sum(gate_y[gate]) / 2
            kit.rect(top, "met1", gx - 0.115, gy - 0.1, gx + 0.115, pads[0][3])
            kit.via_stack(top, "met1", "met2", gx, gy)

            # guard ring to its supply
            ring = moved(feature["ring"], cx, cy, mirror)
            supply = "VDDA" if cell_name.startswith("int1_sc_p") else "VSS"
            rx = ring[0] + 0.085 if not mirror else ring[2] - 0.085
            ry = ring[1] + 0.085
            ring_contact(top, rx, ry)
            sy = sum(rail_y[supply]) / 2
            kit.rect(top, "met1", rx - 0.115, sy - 0.1, rx + 0.115, ry + 0.1)
            kit.via_stack(top, "met1", "met2", rx, sy)

    # ------------------------------------------------------------ tracks and ports
    left = column_x(0) - UNIT_W / 2 - 3.0
    right = -left

    for name, _ in TRACKS:
        y0, y1 = track_y[name]
        if name == "IN":
            kit.rect(top, "met3", left, y0, max(connections["INP"]) + 0.4, y1)
            kit.rect(top, "met3", min(connections["INN"]) - 0.4, y0, right, y1)
            continue
        xs = connections[name]
        if name in ("tpp", "tpn", "bpp", "bpn"):
            kit.rect(top, "met3", min(xs) - 0.4, y0, max(xs) + 0.4, y1)
        elif name in PORTS_RIGHT:
            kit.rect(top, "met3", min(xs) - 0.4, y0, right, y1)
        else:
            kit.rect(top, "met3", left, y0, max(xs) + 0.4, y1)

    for name in GATES:
        kit.rect(top, "met2", left, gate_y[name][0], right, gate_y[name][1])
    for name in rail_y:
        kit.rect(top, "met2", left, rail_y[name][0], right, rail_y[name][1])

    # dummy ring to VSS, both sides
    for mirror in (False, True):
        sign = -1 if mirror else 1
        x = column_x(7 if mirror else 0)
        drop = (sign * (left + 1.1), sign * (left + 1.8))
        y = row_y[-1]
        kit.rect(top, "met4", drop[0], y + STRAP_Y[0], x + sign * plate[0] + sign * 0.5, y + STRAP_Y[1])
        sy = sum(rail_y["VSS"]) / 2
        kit.rect(top, "met4", drop[0], sy - 0.35, drop[1], y + STRAP_Y[1])
        kit.via_stack(top, "met2", "met4", sum(drop) / 2, sy)

    ports = {name: track_y[name] for name, _ in TRACKS if name not in ("tpp", "tpn", "bpp", "bpn", "IN")}
    ports.update({"INP": track_y["IN"], "INN": track_y["IN"]})
    for name, (y0, y1) in ports.items():
        if name in PORTS_RIGHT:
            kit.port(top, "met3", name, right - 1.0, y0, right, y1)
        else:
            kit.port(top, "met3", name, left, y0, left + 1.0, y1)
    for name, (y0, y1) in list(gate_y.items()) + list(rail_y.items()):
        kit.port(top, "met2", name, left, y0, left + 1.0, y1)

    return top


if __name__ == "__main__":
    kit.write(draw(), kit.BUILD / "int1_sc.gds")
