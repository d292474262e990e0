# ------------------------------------------------------------------
# ota.py  Folded-cascode OTA layout
# ------------------------------------------------------------------
import math
import time

import gdstk

from layout import kit

# Magic writes its script and log into the folder it draws in, so the OTA
# devices get a folder of their own and never race the other cells.
FOLDER = kit.BUILD / "devices" / "ota_devices"

NFET = "sky130_fd_pr__nfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM  = "sky130_fd_pr__cap_mim_m3_1"

# ---------------------------------------------------------------- pitches
TRACK        = 0.6     # met2 tracks
TRACK_WIDTH  = 0.3
TRUNK_WIDTH  = 0.4     # met3 trunks
TRUNK_SPACE  = 0.4
POWER_WIDTH  = 1.2
VIA2_PAD     = 0.5
TRUNK_MARGIN = 1.5
SHARE_GAP    = 1.0     # two nets end to end on one track
BAND_GAP     = 0.6
WELL_GAP     = 2.0
UNIT_GAP     = 0.5     # guard ring to guard ring
ISLAND_GAP   = 0.3     # diffusion to diffusion inside one ring
CAP_GAP      = 1.5
CAP_DROP     = 1.0     # keeps capm 1.34 um from the via stacks on the tracks

PORTS = ["VDDA", "VSS", "IB", "PD", "INP", "INN", "OUTP", "OUTN", "CMC", "VBC"]

# Inner nodes rise on trunks over the rows, next to the axis, to keep their
# tracks short. Ports and bias lines rise beside the rows, and each side of
# the signal path has its own edge at mirrored positions.
INNER = {"TAIL": 0.0, "FN": -0.9, "FP": 0.9, "GN": -1.8, "GP": 1.8, "NT1": -2.7, "NT2": 2.7}
LEFT  = ["VSS", "VDDA", "OUTN", "INP"]
RIGHT = ["VSS", "VDDA", "OUTP", "INN"]


# ---------------------------------------------------------------- units and bands
class Unit:
    """A generated device with its stripe nets left to right and a gate net per finger."""

    def __init__(self, name, generator, w, l, stripes, gates, guard=1, straps=False, mirror=False):
        assert len(stripes) == len(gates) + 1, name
        self.name = "ota_" + name
        self.spec = (generator, {"w": w, "l": l, "nf": len(gates), "guard": guard, "botc": 0})
        self.stripes, self.gates, self.straps, self.mirror = stripes, gates, straps, mirror


class Band:
    """A row of units across the cell, gate tracks above and stripe tracks below."""

    def __init__(self, name, rail, units, span=None, cap=None):
        self.name, self.rail, self.units, self.span, self.cap = name, rail, units, span, cap
        self.ring = f"ota_{name}_ring" if span else None

    def regions(self):
        """Nets of each group of tracks, in order of appearance."""
        above, below, groups = [self.rail], [], []
        for unit, shape in zip(self.units, self.shapes):
            for gate, pad in zip(unit.gates, shape.pads):
                (above if pad[0][1] > shape.dy1 else below).append(gate)
            if unit.straps:
                groups.append(unit.stripes)
            else:
                below += unit.stripes
        if self.cap:
            above += ["VSS", "VBC"]
        return [list(dict.fromkeys(nets)) for nets in [above, below] + groups]


def common(drains, source):
    """Stripes of devices on one source, two fingers to a drain stripe."""
    stripes = [source]
    for drain in drains:
        stripes += [drain, source]
    return stripes


def with_dummies(stripes, gates, rail, count=2):
    return [rail] * count + stripes + [rail] * count, [rail] * count + gates + [rail] * count


# ---------------------------------------------------------------- generated cells
def boxes(cell, layer, mirror=False):
    key = kit.LAYER[layer]
    found = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == key]
    if mirror:
        found = [((-x1, y0), (-x0, y1)) for (x0, y0), (x1, y1) in found]
    return found


class Shape:
    """Diffusion, stripes, gate pads and ring legs of a generated device."""

    def __init__(self, cell, fingers, mirror=False):
        diffusion = boxes(cell, "diff", mirror)
        self.dx0 = min(box[0][0] for box in diffusion)
        self.dx1 = max(box[1][0] for box in diffusion)
        self.dy0 = min(box[0][1] for box in diffusion)
        self.dy1 = max(box[1][1] for box in diffusion)

        # Stripes lie on the diffusion, gate pads beyond it
        metal = boxes(cell, "met1", mirror)
        inside = [box for box in metal if box[0][1] >= self.dy0 - 1e-3 and box[1][1] <= self.dy1 + 1e-3]
        self.stripes = sorted(inside, key=lambda box: box[0][0])
        self.pads = sorted([box for box in metal if box not in inside], key=lambda box: box[0][0])
        if len(self.stripes) != fingers + 1 or len(self.pads) != fingers:
            raise RuntimeError(f"{cell.name}: {len(self.stripes)} stripes and {len(self.pads)} gate pads "
                               f"for {fingers} fingers")

        legs = [box for box in boxes(cell, "tap", mirror) if box[1][1] - box[0][1] > box[1][0] - box[0][0]]
        self.legs = sorted(legs, key=lambda box: box[0][0])
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        if mirror:
            self.x0, self.x1 = -self.x1, -self.x0


def ring_of(cell, name):
    """Guard ring alone, taken from a generated device as wide as a row of islands."""
    ring = gdstk.Cell(name)
    taps = boxes(cell, "tap")

    def on_tap(box):
        x, y = (box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2
        return any(tap[0][0] <= x <= tap[1][0] and tap[0][1] <= y <= tap[1][1] for tap in taps)

    keep = {kit.LAYER["tap"], kit.LAYER["nwell"]}
    keep.add(kit.LAYER["nsdm"] if boxes(cell, "nwell") else kit.LAYER["psdm"])
    contacts = {kit.LAYER["licon"], kit.LAYER["li1"]}
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in keep or (key in contacts and on_tap(polygon.bounding_box())):
            ring.add(polygon.copy())
    return ring


# ---------------------------------------------------------------- routing
class Router:
    """Met2 tracks along the bands, joined by met3 trunks."""

    def __init__(self, top):
        self.top = top
        self.tracks = []          # [net, y, x0, x1]
        self.trunks = {}          # net -> [x]

    def track(self, net, y, x):
        for entry in self.tracks:
            if entry[0] == net and abs(entry[1] - y) < 1e-6:
                entry[2], entry[3] = min(entry[2], x), max(entry[3], x)
                return
        self.tracks.append([net, y, x, x])

    def column(self, net, x0, x1, y_from, y_track):
        kit.rect(self.top, "met1", x0, y_from, x1, y_track)
        kit.via_stack(self.top, "met1", "met2", (x0 + x1) / 2, y_track)
        self.track(net, y_track, (x0 + x1) / 2)

    def plan(self, bands, half_width):
        """Trunks for the ports and for every net on more than one track."""
        count = {}
        for band in bands:
            for nets in band.regions():
                for net in nets:
                    count[net] = count.get(net, 0) + 1
        needed = [net for net in count if count[net] > 1 or net in PORTS]
        for net, x in INNER.items():
            if net in needed:
                self.trunks[net] = [x]
                needed.remove(net)

        left = [net for net in LEFT if net in needed]
        right = [net for net in RIGHT if net in needed]
        for net in needed:
            if net not in left and net not in right:
                (left if len(left) <= len(right) else right).append(net)
        for side, nets in ((-1, left), (1, right)):
            edge = half_width + TRUNK_MARGIN
            for net in nets:
                width = max(self.width(net), VIA2_PAD)
                self.trunks.setdefault(net, []).append(side * (edge + width / 2))
                edge += width + TRUNK_SPACE

    @staticmethod
    def width(net):
        return POWER_WIDTH if net in ("VDDA", "VSS") else TRUNK_WIDTH

    def levels(self, drops):
        """Track index of each net; nets that do not overlap share a track."""
        spans = {}
        for net, x in drops:
            xs = [x] + self.trunks.get(net, [])
            low, high = spans.get(net, (min(xs), max(xs)))
            spans[net] = (min(low, *xs), max(high, *xs))
        rows, index = [], {}
        for net, (low, high) in spans.items():
            for number, row in enumerate(rows):
                if all(high + SHARE_GAP <= start or low >= end + SHARE_GAP for start, end in row):
                    row.append((low, high))
                    index[net] = number
                    break
            else:
                rows.append([(low, high)])
                index[net] = len(rows) - 1
        return index, len(rows)

    def draw(self):
        spans = {}
        for net, y, x0, x1 in self.tracks:
            xs = [x0, x1] + self.trunks.get(net, [])
            kit.rect(self.top, "met2", min(xs) - 0.16, y - TRACK_WIDTH / 2, max(xs) + 0.16, y + TRACK_WIDTH / 2)
            for x in self.trunks.get(net, []):
                kit.via_stack(self.top, "met2", "met3", x, y)
                low, high = spans.get((net, x), (y, y))
                spans[(net, x)] = (min(low, y), max(high, y))
        for (net, x), (low, high) in spans.items():
            half = self.width(net) / 2
            kit.rect(self.top, "met3", x - half, low - 0.3, x + half, high + 0.3)
        return spans


# ---------------------------------------------------------------- bands
def arrange(band, cells):
    """Shapes and offsets of a band's units, centred on the axis."""
    band.shapes = [Shape(cells[unit.name], len(unit.gates), unit.mirror) for unit in band.units]
    band.ring_shape = Shape(cells[band.span.name], len(band.span.gates)) if band.span else None
    gap = ISLAND_GAP if band.span else UNIT_GAP
    offsets, x = [], 0.0
    for shape in band.shapes:
        left, right = (shape.dx0, shape.dx1) if band.span else (shape.x0, shape.x1)
        offsets.append(x - left)
        x += right - left + gap
    width = x - gap
    if band.cap:
        (cap_x0, _), (cap_x1, _) = cells[band.cap].bounding_box()
        band.cap_dx = width + CAP_GAP - cap_x0
        width += CAP_GAP + cap_x1 - cap_x0
        band.cap_dx -= width / 2
    band.offsets = [offset - width / 2 for offset in offsets]
    band.half = width / 2
    if band.ring_shape:
        band.half = max(band.half, abs(band.ring_shape.x0), abs(band.ring_shape.x1))


def draw_band(top, router, band, cells, y_top):
    """Draw an arranged band below y_top; returns its lowest y and its device rows."""
    shapes, offsets = band.shapes, band.offsets

    # Drops onto the tracks
    above, below = [], []
    for unit, shape, dx in zip(band.units, shapes, offsets):
        for gate, pad in zip(unit.gates, shape.pads):
            x = (pad[0][0] + pad[1][0]) / 2 + dx
            (above if pad[0][1] > shape.dy1 else below).append((gate, x))
        if not unit.straps:
            for net, stripe in zip(unit.stripes, shape.stripes):
                below.append((net, (stripe[0][0] + stripe[1][0]) / 2 + dx))
    rings = [(band.ring_shape, 0.0)] if band.ring_shape else list(zip(shapes, offsets))
    legs = [((leg[0][0] + leg[1][0]) / 2 + dx, (leg[0][1] + leg[1][1]) / 2)
            for shape, dx in rings for leg in shape.legs]
    above = [(band.rail, x) for x, _ in legs] + above
    if band.cap:
        cap = cells[band.cap]
        (cap_x0, _), _ = cap.bounding_box()
        plate = [box for box in boxes(cap, "met4") if box[1][0] - box[0][0] > 2][0]
        cap_left = cap_x0 + band.cap_dx + 0.5
        cap_middle = (plate[0][0] + plate[1][0]) / 2 + band.cap_dx
        above += [("VSS", cap_left), ("VBC", cap_middle)]
    top_index, top_count = router.levels(above)
    bottom_index, bottom_count = router.levels(below)

    # Heights
    frames = shapes + ([band.ring_shape] if band.ring_shape else [])
    device_top = y_top - 0.5 - (top_count - 1) * TRACK - 0.6
    dy = device_top - max(shape.y1 for shape in frames)
    device_bottom = min(shape.y0 for shape in frames) + dy
    top_track = {net: device_top + 0.6 + index * TRACK for net, index in top_index.items()}
    bottom_track = {net: device_bottom - 0.6 - index * TRACK for net, index in bottom_index.items()}

    # Devices, gates, drains and sources
    for unit, shape, dx in zip(band.units, shapes, offsets):
        if unit.mirror:
            top.add(gdstk.Reference(cells[unit.name], (dx, dy), rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(cells[unit.name], (dx, dy)))
        for gate, pad in zip(unit.gates, shape.pads):
            (x0, y0), (x1, y1) = pad
            if y0 > shape.dy1:
                router.column(gate, x0 + dx, x1 + dx, y0 + dy, top_track[gate])
            else:
                router.column(gate, x0 + dx, x1 + dx, y1 + dy, bottom_track[gate])
        if unit.straps:
            nets = list(dict.fromkeys(unit.stripes))
            height = shape.dy1 - shape.dy0
            levels = {net: shape.dy0 + dy + (index + 1) * height / (len(nets) + 1)
                      for index, net in enumerate(nets)}
            for net, stripe in zip(unit.stripes, shape.stripes):
                x = (stripe[0][0] + stripe[1][0]) / 2 + dx
                kit.via_stack(top, "met1", "met2", x, levels[net])
                router.track(net, levels[net], x)
        else:
            for net, stripe in zip(unit.stripes, shape.stripes):
                (x0, _), (x1, y1) = stripe
                router.column(net, x0 + dx, x1 + dx, y1 + dy, bottom_track[net])

    # Shared ring of an island row
    if band.ring:
        top.add(gdstk.Reference(cells[band.ring], (0, dy)))

        # One implant and threshold shape over the islands, or their gaps break the spacing rules
        for layer in ("psdm", "nsdm", "lvtn"):
            found = [(box[0][0] + dx, box[0][1] + dy, box[1][0] + dx, box[1][1] + dy)
                     for unit, dx in zip(band.units, offsets)
                     for box in boxes(cells[unit.name], layer, unit.mirror)]
            if found:
                kit.rect(top, layer, min(box[0] for box in found), min(box[1] for box in found),
                         max(box[2] for box in found), max(box[3] for box in found))

    # Ring legs to the rail
    rail = top_track[band.rail]
    for x, y in legs:
        # The kit's default pitch leaves 0.17 um between mcons, under the 0.19 um rule.
        kit.via_stack(top, "li1", "met1", x, y + dy, rows=3, pitch=0.36)
        kit.rect(top, "met1", x - 0.145, y + dy, x + 0.145, rail)
        kit.via_stack(top, "met1", "met2", x, rail)
        router.track(band.rail, rail, x)

    lowest = min(bottom_track.values(), default=device_bottom) - 0.5
    if band.cap:
        cap_bottom = draw_hold_cap(top, router, cells[band.cap], band.cap_dx, device_top - CAP_DROP,
                                   top_track, cap_left, cap_middle)
        lowest = min(lowest, cap_bottom - 0.5)
    return lowest, (device_top, device_bottom)


# ---------------------------------------------------------------- signal path
def signal_bands():
    V = "VDDA"
    bands = []

    # Top sources in two rows that mirror each other, so XMPTOP1 and XMPTOP2
    # share a centroid; each booster load sits in the middle of a row
    first = ["NT1", "NT2"] * 3 + ["NT1"]
    second = ["NT2", "NT1"] * 3 + ["NT2"]
    for name, drains in (("tops_a", first + ["GN"] + second), ("tops_b", second + ["GP"] + first)):
        stripes, gates = with_dummies(common(drains, V), ["VBT"] * 30, V)
        bands.append(Band(name, V, [Unit(name, PFET, 5, 1, stripes, gates)]))

    # PMOS cascodes, mirrored
    bands.append(Band("cascodes_p", V, [
        Unit("xmpc1", PFET, 12, 0.5, common(["OUTN"] * 6, "NT1"), ["VCP"] * 12),
        Unit("xmpc2", PFET, 12, 0.5, common(["OUTP"] * 6, "NT2"), ["VCP"] * 12, mirror=True),
    ]))

    # Tail in two rows, its bias diode in the middle of the first
    drains = ["TAIL"] * 7 + ["VBP"] + ["TAIL"] * 7
    stripes, gates = with_dummies(common(drains, V), ["VBP"] * 30, V)
    bands.append(Band("tail_a", V, [Unit("tail_a", PLVT, 3.2, 1, stripes, gates)]))
    stripes, gates = with_dummies(common(["TAIL"] * 14, V), ["VBP"] * 28, V)
    bands.append(Band("tail_b", V, [Unit("tail_b", PLVT, 3.2, 1, stripes, gates)]))

    # Input pair in two mirrored islands, B AA BB A | A BB AA B, between
    # dummy islands in one ring. The split gives each drain two end stripes
    # and two inner ones, so FN and FP carry equal junctions.
    half = ["FP", "TAIL", "FN", "TAIL", "FP", "TAIL", "FN"]
    gates = ["INN", "INP", "INP", "INN", "INN", "INP"]
    dummy = ([V, V, V], [V, V])
    bands.append(Band("pair", V, [
        Unit("pair_dummy", PLVT, 5, 0.35, *dummy, guard=0),
        Unit("pair_half", PLVT, 5, 0.35, half, gates, guard=0),
        Unit("pair_half", PLVT, 5, 0.35, half[::-1], gates[::-1], guard=0, mirror=True),
        Unit("pair_dummy", PLVT, 5, 0.35, *dummy, guard=0),
    ], span=Unit("pair_span", PLVT, 5, 0.35, [V] * 20, [V] * 19)))
    return bands


def sink_bands():
    G = "VSS"
    bands = []

    # Folding sinks, ABBA on the drain stripes. The second row swaps the
    # sides, which swaps the track order and evens out the FN and FP wiring.
    for name, width, gate, order in (("sinks_k", 0.625, "CMC", ["FN", "FP", "FP", "FN"]),
                                     ("sinks_f", 1.75, "IB", ["FP", "FN", "FN", "FP"])):
        stripes, gates = with_dummies(common(order * 7, G), [gate] * 56, G)
        bands.append(Band(name, G, [Unit(name, NFET, width, 0.5, stripes, gates)]))

    # Boosters ABBA between the NMOS cascodes they drive. The generator
    # contacts short gates at alternate ends, so the cascode drains and
    # sources are strapped on met2 across the fingers instead.
    stripes, gates = with_dummies(common(["GN", "GP", "GP", "GN"], G),
                                  ["FN", "FN", "FP", "FP", "FP", "FP", "FN", "FN"], G)
    bands.append(Band("cascodes_n", G, [
        Unit("xmnc1", NFET, 4.5, 0.25, common(["OUTN"] * 6, "FN"), ["GN"] * 12, straps=True),
        Unit("boosters", NLVT, 10, 0.35, stripes, gates),
        Unit("xmnc2", NFET, 4.5, 0.25, common(["OUTP"] * 6, "FP"), ["GP"] * 12, straps=True, mirror=True),
    ]))
    return bands


# ---------------------------------------------------------------- bias and power-down
def bias_units():
    V, G = "VDDA", "VSS"
    pmos = [
        Unit("xmpbt", PFET, 3.3, 1, [V, "VBT"] * 4 + [V], ["VBT"] * 8),
        Unit("xmpcq", PFET, 0.42, 1, ["NCP", V, "NCP"], ["VCP", "VCP"]),
        Unit("xmpcp", PFET, 8, 0.5, ["VCP", "NCP", "VCP"], ["VCP", "VCP"]),
        Unit("xmdp12", PLVT, 1, 0.35, ["VBP", V, "VBT"], ["PDB", "PDB"]),
        Unit("xmdp3_xmip", PLVT, 1, 0.35, ["VCP", V, "PDB"], ["PDB", "PD"]),
    ]
    nmos = [
        Unit("xmns12", NFET, 2, 0.5, ["VBP", G, "VBT", G, "VBT", G], ["IB"] * 5),
        Unit("xmns3_xmnb", NFET, 2, 0.5, ["IB", G, "VCP", G], ["IB"] * 3),
        Unit("xmin", NFET, 0.5, 0.15, [G, "PDB"], ["PD"]),
        Unit("xmdn", NFET, 1, 0.15, [G, "IB"], ["PD"]),
        Unit("xmdk", NFET, 1, 0.15, [G, "CMC"], ["PD"]),
        Unit("xmdb", NFET, 1, 0.15, [G, "VBC"], ["PD"]),
        Unit("xmdr", NFET, 1, 0.15, [G, "VBR"], ["PD"]),
    ]
    return pmos, nmos


# ---------------------------------------------------------------- replica
def replica_units():
    V, G = "VDDA", "VSS"
    pmos = [
        Unit("xmptr", PLVT, 3.2, 1, [V, "TR"], ["VBP"]),
        Unit("xmpir", PLVT, 0.54, 0.35, ["TR", "FR", "TR"], ["INP", "INN"]),
        Unit("xmptopr", PFET, 5, 1, [V, "NTR"], ["VBT"]),
        Unit("xmpcr", PFET, 5.143, 0.5, ["NTR", "VBR"], ["VCP"]),
        Unit("xmlr", PFET, 2.5, 1, [V, "GR"], ["VBT"]),
    ]
    nmos = [
        Unit("xmnfr", NFET, 1.75, 0.5, [G, "FR"], ["IB"]),
        Unit("xmnkr", NFET, 0.625, 0.5, [G, "FR"], ["VBR"]),
        Unit("xmncr", NFET, 1.929, 0.25, ["FR", "VBR"], ["GR"]),
        Unit("xmbr", NLVT, 10, 0.35, [G, "GR"], ["FR"]),
    ]
    return pmos, nmos


# ---------------------------------------------------------------- VBC buffer
def buffer_units():
    V, G = "VDDA", "VSS"
    # Both pairs ABBA, one finger to a unit
    pmos = [
        Unit("xmpb12", PFET, 5, 1, ["BM", V, "VBC", V, "BM"], ["BM"] * 4),
    ]
    nmos = [
        Unit("xmntb", NFET, 2, 0.5, [G, "TB", G], ["IB", "IB"]),
        Unit("xmnb12", NLVT, 4, 1, ["BM", "TB", "VBC", "TB", "BM"], ["VBR", "VBC", "VBC", "VBR"]),
    ]
    return pmos, nmos


def draw_hold_cap(top, router, cell, x, y_top, tracks, left, middle):
    """XCBC with both plates taken up to the gate tracks of its band."""
    (_, y0), (_, y1) = cell.bounding_box()
    dy = y_top - y1
    top.add(gdstk.Reference(cell, (x, dy)))
    plate = [box for box in boxes(cell, "met4") if box[1][0] - box[0][0] > 2][0]

    # Bottom plate on met3
    kit.rect(top, "met3", left - 0.3, y1 + dy - 0.5, left + 0.3, tracks["VSS"])
    kit.via_stack(top, "met2", "met3", left, tracks["VSS"])
    router.track("VSS", tracks["VSS"], left)

    # Top plate on met4
    kit.rect(top, "met4", middle - 0.4, plate[1][1] + dy - 0.5, middle + 0.4, tracks["VBC"])
    kit.via_stack(top, "met2", "met4", middle, tracks["VBC"])
    router.track("VBC", tracks["VBC"], middle)
    return y0 + dy


# ---------------------------------------------------------------- top cell
def draw():
    top = gdstk.Cell("ota")
    router = Router(top)

    # PMOS rows in one well and NMOS rows below it. The replica follows the
    # input pair to keep the summing nodes short, and the bias, the buffer
    # and the hold capacitor share the outer rows.
    bias_p, bias_n = bias_units()
    replica_p, replica_n = replica_units()
    buffer_p, buffer_n = buffer_units()
    pmos = ([Band("bias_p", "VDDA", bias_p + buffer_p)] + signal_bands()
            + [Band("replica_p", "VDDA", replica_p)])
    nmos = (sink_bands() + [Band("replica_n", "VSS", replica_n)]
            + [Band("bias_n", "VSS", bias_n + buffer_n, cap="ota_xcbc")])
    bands = pmos + nmos

    # Devices
    specs = {"ota_xcbc": (MIM, {"w": 16, "l": 16})}
    for band in bands:
        for unit in band.units + ([band.span] if band.span else []):
            specs[unit.name] = unit.spec
    cells = kit.devices(specs, folder=FOLDER)
    for band in bands:
        if band.ring:
            cells[band.ring] = ring_of(cells[band.span.name], band.ring)

    # Rows
    for band in bands:
        arrange(band, cells)
    half = max(band.half for band in bands)
    router.plan(bands, half)
    y = BAND_GAP
    well = []
    for band in pmos:
        y, rows = draw_band(top, router, band, cells, y - BAND_GAP)
        well.append(rows)
    y -= WELL_GAP
    for band in nmos:
        y, _ = draw_band(top, router, band, cells, y - BAND_GAP)
    kit.rect(top, "nwell", -half - 0.3, well[0][0] + 0.3, half + 0.3, well[-1][1] - 0.3)

    # Tracks, trunks and ports
    spans = router.draw()
    for net in PORTS:
        x = router.trunks[net][0]
        low, high = spans[(net, x)]
        middle = (low + high) / 2
        width = router.width(net)
        kit.port(top, "met3", net, x - width / 2, middle - 0.3, x + width / 2, middle + 0.3)
    return top


if __name__ == "__main__":
    start = time.time()
    cell = draw()
    kit.write(cell, kit.BUILD / "ota.gds")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"ota: {x1 - x0:.1f} x {y1 - y0:.1f} um, {time.time() - start:.1f} s")
