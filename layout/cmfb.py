# ------------------------------------------------------------------
# cmfb.py  Layout of the switched-capacitor CMFB
# ------------------------------------------------------------------
import math

import gdstk

from layout import kit

# ---------------------------------------------------------------- devices
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

DEVICES = {
    "cmfb_ntop":  (NFET,                      {"w": 1,   "l": 0.15, "nf": 3}),
    "cmfb_nbot":  (NFET,                      {"w": 1,   "l": 0.15, "nf": 4}),
    "cmfb_ptop":  (PFET,                      {"w": 1,   "l": 0.35, "nf": 3}),
    "cmfb_pbot":  (PFET,                      {"w": 1,   "l": 0.35, "nf": 4}),
    "cmfb_ninv":  ("sky130_fd_pr__nfet_01v8", {"w": 0.5, "l": 0.15, "nf": 1}),
    "cmfb_pinv":  (PFET,                      {"w": 1,   "l": 0.35, "nf": 1}),
    "cmfb_cmain": (MIM,                       {"w": 8.5, "l": 8.5}),
    "cmfb_cref":  (MIM,                       {"w": 6.9, "l": 6.9}),
}

# The generators draw a boundary whose edges lie on the guard-ring strip
# centres, so devices abutted boundary to boundary share one ring strip.
BOUNDARY = (235, 4)

# Each switch group is one multi-finger device whose fingers keep their own
# gates, laid out as an Euler path through the switches of one refresh-cap
# plate. Stripes are listed left to right on the P side.
STRIPES = {"top": ["RPT", "VCM", "RPT", "OUTP"],
           "bottom": ["RPB", "VBC", "RPB", "CMC", "VBC"]}
GATES = {"n": {"top": ["P1", "RST", "P2"], "bottom": ["P1", "RST", "P2", "RST"]},
         "p": {"top": ["P1B", "RSTB", "P2B"], "bottom": ["P1B", "RSTB", "P2B", "RSTB"]}}
MIRROR = {"RPT": "RNT", "RPB": "RNB", "OUTP": "OUTN"}

# ---------------------------------------------------------------- floorplan (um)
NMOS_Y       = 0.0
PMOS_Y       = 8.3
MAIN_Y       = 17.05
REFRESH_Y    = 26.35
GAP_Y        = 22.1
JOG_Y        = 2.35
CAP_X        = 5.65
TOP_RISER    = 12.2
BOTTOM_RISER = 13.1
EDGE_X       = 13.6

# Bus layers and centre lines
BUSES = {
    "P1":   ("met2", -2.0),
    "P2":   ("met2", -2.7),
    "RST":  ("met1", 1.9),
    "RSTB": ("met1", 6.7),
    "P1B":  ("met2", PMOS_Y + 2.0),
    "P2B":  ("met2", PMOS_Y + 2.7),
}
VSS_Y  = -3.4
VDDA_Y = PMOS_Y + 3.4

# Tracks between the rows, in an order where no NMOS strap passes a PMOS
# strap of another net at the same x
TRACK = {"VCM": 2.7, "VBC": 3.5, "RPT": 4.3, "RPB": 5.1, "OUTP": 5.9, "CMC": 5.9}

BUS          = 0.3
RAIL         = 0.5
TRACK_WIDTH  = 0.4
RISER        = 0.5
STRAP        = 0.2
STUB         = 0.23
STRIPE_VIA   = 0.25


# ---------------------------------------------------------------- device outlines
class Device:
    """Boundary, diffusion stripes and gate pads of one generated cell."""

    def __init__(self, cell):
        self.cell = cell
        self.stripes, self.pads = [], []
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) != kit.LAYER["met1"]:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if y0 < 0 < y1:
                self.stripes.append((x0 + x1) / 2)
            else:
                self.pads.append(((x0 + x1) / 2, y0, y1, (x1 - x0) / 2))
        self.stripes.sort()
        self.half_width = self.box(BOUNDARY)[1][0]

    def box(self, layer):
        """Bounding box of the largest shape on a layer."""
        shapes = [polygon for polygon in self.cell.polygons
                  if (polygon.layer, polygon.datatype) == layer]
        if not shapes:
            raise ValueError(f"{self.cell.name} has nothing on {layer}")
        return max(shapes, key=lambda polygon: polygon.area()).bounding_box()

    def centre(self, layer):
        (x0, _), (x1, _) = self.box(kit.LAYER[layer])
        return (x0 + x1) / 2

    def finger_pad(self, finger, side):
        """Gate pad of a finger on side "top" or "bottom", as (x, y0, y1)."""
        x = (self.stripes[finger] + self.stripes[finger + 1]) / 2
        for pad in self.pads:
            if abs(pad[0] - x) < 0.01 and (pad[1] > 0) == (side == "top"):
                return pad[:3]
        raise ValueError(f"{self.cell.name} finger {finger} has no {side} pad")


class Placed:
    """A device placed at (x, y), mirrored left to right when `flip` is set."""

    def __init__(self, top, device, x, y, flip=False):
        self.device, self.x, self.y, self.sign = device, x, y, -1 if flip else 1
        top.add(gdstk.Reference(device.cell, (x, y), rotation=math.pi if flip else 0,
                                x_reflection=flip))

    def at(self, local_x):
        return self.x + self.sign * local_x

    def stripe(self, index):
        return self.at(self.device.stripes[index])

    def pad(self, finger, side):
        x, y0, y1 = self.device.finger_pad(finger, side)
        return self.at(x), self.y + y0, self.y + y1

    def ring(self, side):
        """x of the guard-ring strip on the left (-1) or right (+1)."""
        return self.x + side * self.device.half_width


class Row:
    """One switch row: two groups a half, mirrored, and the inverter device."""

    def __init__(self, top, device, kind, y):
        bottom, upper = device[f"cmfb_{kind}bot"], device[f"cmfb_{kind}top"]
        inverter = device[f"cmfb_{kind}inv"]
        x_bottom = bottom.half_width
        x_top = 2 * bottom.half_width + upper.half_width
        x_inverter = 2 * (bottom.half_width + upper.half_width) + inverter.half_width
        self.kind, self.y = kind, y
        self.groups = {
            ("bottom", "P"): Placed(top, bottom, -x_bottom, y),
            ("bottom", "N"): Placed(top, bottom, x_bottom, y, flip=True),
            ("top", "P"):    Placed(top, upper, -x_top, y),
            ("top", "N"):    Placed(top, upper, x_top, y, flip=True),
        }
        self.inverter = Placed(top, inverter, -x_inverter, y)

    def devices(self):
        return list(self.groups.values()) + [self.inverter]


# ---------------------------------------------------------------- wiring helpers
def hline(cell, layer, x0, x1, y, width):
    kit.rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vline(cell, layer, x, y0, y1, width):
    kit.rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def via(cell, bottom, top, x, y):
    kit.via_stack(cell, bottom, top, x, y)


def tie(cell, x, y0, y1, rail_y):
    """Guard-ring strip strapped to a met1 rail through a column of mcons."""
    rows = int((y1 - y0) / 0.36) + 1
    kit.via_stack(cell, "li1", "met1", x, (y0 + y1) / 2, rows=rows, pitch=0.36)
    vline(cell, "met1", x, min(y0, rail_y), max(y1, rail_y), 0.29)


# ---------------------------------------------------------------- switches
def draw_straps(top, rows):
    """Source and drain straps from the stripes to the tracks, by net."""
    landings = {}
    for row in rows:
        up = 1 if row.kind == "n" else -1
        y_via = row.y + up * STRIPE_VIA
        for (group, half), placed in row.groups.items():
            for index, net in enumerate(STRIPES[group]):
                name = MIRROR.get(net, net) if half == "N" else net
                x = placed.stripe(index)
                if row.kind == "n" and group == "bottom" and index == 0:
                    # Outer RPB stripe jumpered to its twin under the row
                    # centre, since its own strap would run into the PMOS VBC
                    # strap coming down at the same x.
                    twin = placed.stripe(2)
                    via(top, "met1", "met2", x, row.y - STRIPE_VIA)
                    via(top, "met1", "met2", twin, row.y - STRIPE_VIA)
                    hline(top, "met2", x, twin, row.y - STRIPE_VIA, STRAP)
                    vline(top, "met2", twin, row.y - STRIPE_VIA, y_via, STRAP)
                    continue
                via(top, "met1", "met2", x, y_via)
                vline(top, "met2", x, y_via, TRACK[net], STRAP)
                landings.setdefault(name, []).append(x)

    # Track landings
    # NMOS and PMOS straps of one net that land within 0.6 um share one via2
    # on a met2 bar, because two cuts that close break the via2 spacing.
    back = {value: key for key, value in MIRROR.items()}
    for name, xs in landings.items():
        track_y = TRACK[back.get(name, name)]
        cluster = []
        for x in sorted(set(round(x, 3) for x in xs)) + [None]:
            if cluster and (x is None or x - cluster[-1] > 0.6):
                hline(top, "met2", cluster[0] - 0.185, cluster[-1] + 0.185, track_y, 0.37)
                via(top, "met2", "met3", (cluster[0] + cluster[-1]) / 2, track_y)
                cluster = []
            if x is not None:
                cluster.append(x)
    return landings


def draw_gates(top, rows):
    """Gate stubs of the switch groups, by bus."""
    reach = {name: [] for name in BUSES}

    # Gate pads
    # The generated pads hold 0.071 um2 of met1, under the minimum area,
    # so every pad is lengthened away from its channel.
    for row in rows:
        for placed in row.devices():
            for x, y0, y1, half in placed.device.pads:
                edge, grow = (y1, 0.06) if y0 > 0 else (y0, -0.06)
                kit.rect(top, "met1", placed.at(x) - half, placed.y + edge,
                         placed.at(x) + half, placed.y + edge + grow)

    # Stubs
    # The NMOS generator contacts its fingers at alternate ends, which sets
    # P1 and P2 below the row and RST above it. PMOS fingers are contacted
    # at both ends and take P1B and P2B above the row, RSTB below it.
    for row in rows:
        for (group, _), placed in row.groups.items():
            for finger, gate in enumerate(GATES[row.kind][group]):
                layer, bus_y = BUSES[gate]
                if row.kind == "n":
                    side = "top" if gate == "RST" else "bottom"
                else:
                    side = "bottom" if gate == "RSTB" else "top"
                x, y0, y1 = placed.pad(finger, side)
                if bus_y > y1:
                    vline(top, "met1", x, y0, bus_y + BUS / 2, STUB)
                else:
                    vline(top, "met1", x, bus_y - BUS / 2, y1, STUB)
                if layer == "met2":
                    via(top, "met1", "met2", x, bus_y)
                reach[gate].append(x)
    return reach


def draw_inverter(top, nmos, pmos, reach):
    """RST to RSTB inverter at the left end of both rows."""
    rst_y, rstb_y = BUSES["RST"][1], BUSES["RSTB"][1]

    # Sources onto the guard rings
    kit.rect(top, "li1", nmos.at(0.135), nmos.y - 0.085, nmos.ring(1), nmos.y + 0.085)
    kit.rect(top, "li1", pmos.ring(-1), pmos.y - 0.085, pmos.at(-0.235), pmos.y + 0.085)

    # Gates
    x, y0, _ = nmos.pad(0, "top")
    vline(top, "met1", x, y0, rst_y + BUS / 2, STUB)
    reach["RST"].append(x)
    # The PMOS gate leaves sideways, so that its drop to RST stays clear of
    # the RSTB bus under the drain.
    x, y0, y1 = pmos.pad(0, "bottom")
    gate_x = pmos.at(-0.40)
    kit.rect(top, "met1", gate_x - 0.16, y0 - 0.06, x + 0.155, y1)
    via(top, "met1", "met2", gate_x, (y0 + y1) / 2)
    vline(top, "met2", gate_x, rst_y, (y0 + y1) / 2, STRAP)
    via(top, "met1", "met2", gate_x, rst_y)
    reach["RST"].append(gate_x)

    # Drains
    drain_n, drain_p = nmos.stripe(0), pmos.stripe(1)
    via(top, "met1", "met2", drain_n, nmos.y)
    via(top, "met1", "met2", drain_p, pmos.y - STRIPE_VIA)
    vline(top, "met2", drain_n, nmos.y, JOG_Y, STRAP)
    hline(top, "met2", drain_p - STRAP / 2, drain_n + STRAP / 2, JOG_Y, STRAP)
    vline(top, "met2", drain_p, JOG_Y, pmos.y - STRIPE_VIA, STRAP)
    via(top, "met1", "met2", drain_p, rstb_y)
    reach["RSTB"].append(drain_p)


def draw_buses(top, reach):
    """Gate buses, symmetric about the axis so that both halves cross the same lines."""
    for name, (layer, bus_y) in BUSES.items():
        if name == "RSTB":
            hline(top, layer, -max(map(abs, reach[name])) - 0.16,
                  max(map(abs, reach[name])) + 0.16, bus_y, BUS)
            continue
        hline(top, layer, -EDGE_X, EDGE_X, bus_y, BUS)
        kit.port(top, layer, name, -EDGE_X, bus_y - BUS / 2, -EDGE_X + 0.6, bus_y + BUS / 2)


def draw_rails(top, rows):
    """Guard rings strapped to VSS and VDDA at every ring strip."""
    for row, net, rail_y in ((rows[0], "VSS", VSS_Y), (rows[1], "VDDA", VDDA_Y)):
        low, high = (-1.0, 1.0) if row.kind == "n" else (-1.0, 1.1)
        last = row.groups[("top", "N")]
        strips = [row.inverter.ring(1), row.groups[("top", "P")].ring(1), 0.0,
                  last.ring(-1), last.ring(1)]
        for x in strips:
            tie(top, x, row.y + low, row.y + high, rail_y)
        # Outer inverter strip held short, clear of the PMOS gate jog
        outer = row.inverter.ring(-1)
        low, high = (-0.8, 0.8) if row.kind == "n" else (-0.2, 1.1)
        tie(top, outer, row.y + low, row.y + high, rail_y)

        end = max(abs(outer), abs(strips[-1])) + 0.145
        hline(top, "met1", -end, end, rail_y, RAIL)
        kit.port(top, "met1", net, -end, rail_y - RAIL / 2, -end + 0.6, rail_y + RAIL / 2)


# ---------------------------------------------------------------- capacitors
def place_caps(top, device):
    """Both cap pairs, with the met3 and top-plate boxes of each cap."""
    main, refresh = device["cmfb_cmain"], device["cmfb_cref"]
    plates = {}

    # Both pairs are translated copies, never mirrored. The main pair is
    # centred on its top plates and the refresh pair on its bottom plates,
    # which makes the plates that the wiring reaches mirror images.
    for pair, cap, y, shift in (("main", main, MAIN_Y, -main.centre("capm")),
                                ("refresh", refresh, REFRESH_Y, -refresh.centre("met3"))):
        for half, sign in (("P", -1), ("N", 1)):
            x = sign * CAP_X + shift
            top.add(gdstk.Reference(cap.cell, (x, y)))
            plates[(pair, half)] = [((x0 + x, y0 + y), (x1 + x, y1 + y))
                                    for layer in ("met3", "met4")
                                    for (x0, y0), (x1, y1) in [cap.box(kit.LAYER[layer])]]

    # Dummy strip
    # The P cap's contact strip lies on the axis, next to the N top plate.
    # A copy of the N cap's outer strip is drawn, mirrored, beyond the P top
    # plate, so each output plate sees the same CMC metal on both sides.
    origin = CAP_X - main.centre("capm")
    capm_right = main.box(kit.LAYER["capm"])[1][0]
    for polygon in main.cell.polygons:
        layer = {kit.LAYER["met4"]: "met4", kit.LAYER["via3"]: "via3"}.get(
            (polygon.layer, polygon.datatype))
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if layer and x0 > capm_right:
            kit.rect(top, layer, -(x1 + origin), y0 + MAIN_Y, -(x0 + origin), y1 + MAIN_Y)
    return plates


def draw_caps(top, plates, landings):
    """Wiring of the cap plates and the reference tracks."""
    # CMC sheet and strap
    (m3_left, m3_bottom), (m3_inner_left, m3_top) = plates[("main", "P")][0]
    (m3_inner_right, _), (m3_right, _) = plates[("main", "N")][0]
    kit.rect(top, "met3", -m3_right, m3_bottom, m3_left + 0.3, m3_top)
    kit.rect(top, "met3", m3_inner_left - 0.3, m3_bottom, m3_inner_right + 0.3, m3_top)
    xs = landings.pop("CMC")
    hline(top, "met3", min(xs) - 0.25, max(xs) + 0.25, TRACK["CMC"], TRACK_WIDTH)
    vline(top, "met3", 0.0, TRACK["CMC"], m3_bottom + 0.5, 0.6)
    kit.port(top, "met3", "CMC", -0.3, 8.0, 0.3, 9.0)

    # Outputs
    for net, half in (("OUTP", "P"), ("OUTN", "N")):
        xs = landings.pop(net)
        x = (min(xs) + max(xs)) / 2
        hline(top, "met3", min(xs) - 0.25, max(xs) + 0.25, TRACK["OUTP"], TRACK_WIDTH)
        via(top, "met3", "met4", x, TRACK["OUTP"])
        plate_bottom = plates[("main", half)][1][0][1]
        vline(top, "met4", x, TRACK["OUTP"] - 0.25, plate_bottom + 0.5, RISER)
        kit.port(top, "met4", net, x - 0.25, 8.0, x + 0.25, 9.0)

    # Refresh caps
    # Risers run outside the main caps. The top plate is entered from below
    # because the N cap's contact strip lines its outer side.
    for half, sign in (("P", -1), ("N", 1)):
        top_net, bottom_net = ("RPT", "RPB") if half == "P" else ("RNT", "RNB")
        (m3_x0, _), (m3_x1, _) = plates[("refresh", half)][0]
        plate_bottom = plates[("refresh", half)][1][0][1]
        riser_top, riser_bottom = sign * TOP_RISER, sign * BOTTOM_RISER
        entry = sign * CAP_X

        xs = landings.pop(top_net) + [riser_top]
        hline(top, "met3", min(xs) - 0.25, max(xs) + 0.25, TRACK["RPT"], TRACK_WIDTH)
        via(top, "met3", "met4", riser_top, TRACK["RPT"])
        vline(top, "met4", riser_top, TRACK["RPT"] - 0.25, GAP_Y + 0.25, RISER)
        hline(top, "met4", min(riser_top, entry) - 0.25, max(riser_top, entry) + 0.25,
              GAP_Y, RISER)
        vline(top, "met4", entry, GAP_Y - 0.25, plate_bottom + 0.5, RISER)

        xs = landings.pop(bottom_net) + [riser_bottom]
        hline(top, "met3", min(xs) - 0.25, max(xs) + 0.25, TRACK["RPB"], TRACK_WIDTH)
        via(top, "met3", "met4", riser_bottom, TRACK["RPB"])
        vline(top, "met4", riser_bottom, TRACK["RPB"] - 0.25, REFRESH_Y + 0.25, RISER)
        via(top, "met3", "met4", riser_bottom, REFRESH_Y)
        edge = m3_x0 if half == "P" else m3_x1
        hline(top, "met3", min(edge, riser_bottom - 0.3), max(edge, riser_bottom + 0.3),
              REFRESH_Y, 1.0)

    # Reference tracks
    for net in ("VCM", "VBC"):
        landings.pop(net)
        hline(top, "met3", -EDGE_X, EDGE_X, TRACK[net], TRACK_WIDTH)
        kit.port(top, "met3", net, -EDGE_X, TRACK[net] - TRACK_WIDTH / 2,
                 -EDGE_X + 0.6, TRACK[net] + TRACK_WIDTH / 2)
    if landings:
        raise RuntimeError(f"unrouted nets: {sorted(landings)}")


# ---------------------------------------------------------------- top cell
def draw():
    """The cmfb top cell."""
    cells = kit.devices(DEVICES, folder=kit.BUILD / "devices" / "cmfb_cells")
    device = {name: Device(cell) for name, cell in cells.items()}
    top = gdstk.Cell("cmfb")

    # Switch rows
    # NMOS below PMOS, P half on the left and N half mirrored about x = 0.
    # The bottom-plate groups meet at the axis so that CMC stays short, and
    # each row is abutted into one shared guard ring.
    rows = [Row(top, device, "n", NMOS_Y), Row(top, device, "p", PMOS_Y)]

    landings = draw_straps(top, rows)
    reach = draw_gates(top, rows)
    draw_inverter(top, rows[0].inverter, rows[1].inverter, reach)
    draw_buses(top, reach)
    draw_rails(top, rows)

    # Capacitors
    # Main pair just above the switches, refresh pair above it
    plates = place_caps(top, device)
    draw_caps(top, plates, landings)
    return top


if __name__ == "__main__":
    import time

    start = time.time()
    kit.write(draw(), kit.BUILD / "cmfb.gds")
    print(f"build/layout/cmfb.gds written in {time.time() - start:.1f} s")
