# ------------------------------------------------------------------
# int1.py  First integrator: leaves placed and wired
# ------------------------------------------------------------------
import math

import gdstk

from layout import kit

# ---------------------------------------------------------------- floorplan (um)
# int1_sc is flipped so its tracks and clock lines face the OTA, and the
# OTA is mirrored so its INN and OUTP trunks stand over the SP and OUTP
# tracks. A channel of met3 tracks runs between them, crossed by met4 drops.
CHANNEL_MARGIN = 1.0
CHANNEL_PITCH  = 1.0
CHANNEL_WIDTH  = 0.5
CMFB_GAP       = 6.0      # OTA edge to CMFB edge
RISER_PITCH    = 0.9
RISER_WIDTH    = 0.4
POWER_WIDTH    = 1.2
EDGE_PORT      = 1.0

# Channel tracks, bottom up. A left and a right net may share a level.
LEVELS = [("IB", "P1B"), ("PD", "P2B"), (None, "CMC"), (None, "VBC"), (None, "VCM")]

# CMFB buses taken out at its right edge, nearest first, and where each goes
RISERS = ["VCM", "VBC", "P1B", "P2B", "RST", "P1", "P2", "VSS", "VDDA"]
TO_CHANNEL = {"VCM", "VBC", "P1B", "P2B"}

# Summing nodes and outputs: int1_sc track and the OTA trunk above it
OTA_DROPS = [("SP", "INN"), ("SN", "INP"), ("OUTP", "OUTP"), ("OUTN", "OUTN")]

# The summing nodes jog out past the OTA's edge before they drop, because
# beside the output drops they would add about 8 fF across each Cf1.
SUMMING_JOG = {"SP": -1, "SN": 1}
SUMMING_CLEARANCE = 2.0

# VCM of the CMFB reaches the int1_sc track between SN and the VBC drop
VCM_DROP_X = 34.0

PORTS_LEFT = ["VCM", "VCMI", "TAP28", "TAP0", "INP", "OUTP",
              "P2", "P1", "P1D", "P1DB", "D1P", "D1PB", "D1N", "D1NB", "RST", "RSTB", "VSS", "VDDA"]
PORTS_RIGHT = ["INN", "OUTN"]


# Metal of each label layer
LABELLED = {number: name for name, (number, _) in kit.LABEL.items()}


# ---------------------------------------------------------------- placed leaves
class Placed:
    """A leaf with its port shapes in the coordinates of int1."""

    def __init__(self, cell, origin=(0.0, 0.0), mirror_x=False, flip_y=False):
        self.cell, self.origin, self.mirror_x, self.flip_y = cell, origin, mirror_x, flip_y
        self.ports = {}
        for label in cell.labels:
            shape = self.shape_under(label)
            self.ports[label.text] = (LABELLED[label.layer], self.moved(shape))

    def shape_under(self, label):
        x, y = label.origin
        found = [p.bounding_box() for p in self.cell.polygons
                 if (p.layer, p.datatype) == (label.layer, kit.LAYER[LABELLED[label.layer]][1])
                 and p.bounding_box()[0][0] <= x <= p.bounding_box()[1][0]
                 and p.bounding_box()[0][1] <= y <= p.bounding_box()[1][1]]
        if not found:
            raise RuntimeError(f"{self.cell.name}: no shape under the label {label.text}")
        (x0, y0), (x1, y1) = max(found, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        return x0, y0, x1, y1

    def moved(self, box):
        x0, y0, x1, y1 = box
        if self.mirror_x:
            x0, x1 = -x1, -x0
        if self.flip_y:
            y0, y1 = -y1, -y0
        return x0 + self.origin[0], y0 + self.origin[1], x1 + self.origin[0], y1 + self.origin[1]

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return self.moved((x0, y0, x1, y1))

    def shapes(self, layer):
        key = kit.LAYER[layer]
        return [self.moved((b[0][0], b[0][1], b[1][0], b[1][1])) for b in
                (p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == key)]

    def reference(self):
        if self.mirror_x and self.flip_y:
            return gdstk.Reference(self.cell, self.origin, rotation=math.pi)
        if self.mirror_x:
            return gdstk.Reference(self.cell, self.origin, rotation=math.pi, x_reflection=True)
        return gdstk.Reference(self.cell, self.origin, x_reflection=self.flip_y)


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def reach(top, track, x):
    """Track y centre; the track is lengthened on its own layer where it ends short of x."""
    layer, (x0, y0, x1, y1) = track
    if x - 0.4 < x0:
        kit.rect(top, layer, x - 0.4, y0, x0 + 0.1, y1)
    if x + 0.4 > x1:
        kit.rect(top, layer, x1 - 0.1, y0, x + 0.4, y1)
    return (y0 + y1) / 2


def drop(top, x, y_from, y_to, width=RISER_WIDTH):
    kit.rect(top, "met4", x - width / 2, min(y_from, y_to), x + width / 2, max(y_from, y_to))


def hop(top, x, y_from, y_to):
    """met4 drop between two met3 shapes, with a via at each end."""
    drop(top, x, y_from, y_to)
    kit.via_stack(top, "met3", "met4", x, y_from)
    kit.via_stack(top, "met3", "met4", x, y_to)


# ---------------------------------------------------------------- drawing
def draw(cells):
    top = gdstk.Cell("int1")

    # Placement
    sc = Placed(cells["int1_sc"], flip_y=True)
    sc_top = sc.bounds()[3]
    level_y = [sc_top + CHANNEL_MARGIN + CHANNEL_PITCH * (k + 0.5) for k in range(len(LEVELS))]
    base = sc_top + 2 * CHANNEL_MARGIN + CHANNEL_PITCH * len(LEVELS)
    (_, ota_y0), (ota_x1, _) = cells["ota"].bounding_box()
    ota = Placed(cells["ota"], (0.0, base - ota_y0), mirror_x=True)
    (cm_x0, cm_y0), _ = cells["cmfb"].bounding_box()
    cmfb = Placed(cells["cmfb"], (ota_x1 + CMFB_GAP - cm_x0, base - cm_y0))
    for leaf in (sc, ota, cmfb):
        top.add(leaf.reference())
    left, right = sc.bounds()[0], sc.bounds()[2]
    level = {net: level_y[k] for k, pair in enumerate(LEVELS) for net in pair if net}

    def track(net, x0, x1):
        y = level[net]
        kit.rect(top, "met3", min(x0, x1), y - CHANNEL_WIDTH / 2, max(x0, x1), y + CHANNEL_WIDTH / 2)

    def trunk_foot(placed, name):
        """x and a via y near the bottom of an OTA trunk."""
        _, box = placed.ports[name]
        return middle(box)[0], box[1] + 0.3

    # Summing nodes and outputs, down from the OTA trunks
    ota_box = ota.bounds()
    for sc_net, ota_net in OTA_DROPS:
        x_trunk, y_ota = trunk_foot(ota, ota_net)
        kit.via_stack(top, "met3", "met4", x_trunk, y_ota)
        x = x_trunk
        if sc_net in SUMMING_JOG:
            side = SUMMING_JOG[sc_net]
            x = (ota_box[2] if side > 0 else ota_box[0]) + side * SUMMING_CLEARANCE
            kit.rect(top, "met4", x_trunk, y_ota - RISER_WIDTH / 2, x, y_ota + RISER_WIDTH / 2)
        y_sc = reach(top, sc.ports[sc_net], x)
        drop(top, x, y_sc, y_ota + RISER_WIDTH / 2)
        kit.via_stack(top, "met3", "met4", x, y_sc)

    # Supplies of the OTA, both sides, down to the int1_sc rails
    for net in ("VSS", "VDDA"):
        _, trunk = ota.ports[net]
        x, y0 = middle(trunk)[0], trunk[1]
        y_rail = middle(sc.ports[net][1])[1]
        for side in (x, -x):
            drop(top, side, y_rail, y0 + 1.0, POWER_WIDTH)
            kit.via_stack(top, "met3", "met4", side, y0 + 0.6, columns=2, rows=2)
            kit.via_stack(top, "met2", "met4", side, y_rail, columns=2)

    # Bias and power-down of the OTA, to the left edge
    for net in ("IB", "PD"):
        x, y = trunk_foot(ota, net)
        hop(top, x, y, level[net])
        track(net, left, x + 0.25)

    # CMFB outputs onto the int1_sc output tracks
    for net in ("OUTP", "OUTN"):
        _, box = cmfb.ports[net]
        x = middle(box)[0]
        y_sc = reach(top, sc.ports[net], x)
        drop(top, x, y_sc, box[1] + 0.5)
        kit.via_stack(top, "met3", "met4", x, y_sc)

    # CMC from the OTA trunk to the middle of the CMFB. The track runs on
    # past the OUTN drop so that each output crosses it once.
    x_ota, y_ota = trunk_foot(ota, "CMC")
    hop(top, x_ota, y_ota, level["CMC"])
    x_cm, y_cm = middle(cmfb.ports["CMC"][1])
    hop(top, x_cm, y_cm, level["CMC"])
    outn_x = middle(cmfb.ports["OUTN"][1])[0]
    track("CMC", x_ota - 0.25, outn_x + 1.0)

    # VBC from the OTA trunk into the channel
    x_ota, y_ota = trunk_foot(ota, "VBC")
    hop(top, x_ota, y_ota, level["VBC"])
    start = {"VBC": x_ota}

    # VCM from the int1_sc track into the channel
    hop(top, VCM_DROP_X, reach(top, sc.ports["VCM"], VCM_DROP_X), level["VCM"])
    start["VCM"] = VCM_DROP_X

    # CMFB buses out at its right edge, each to a riser of its own
    x = cmfb.bounds()[2] + 1.0
    for net in RISERS:
        layer, (x0, y0, x1, y1) = cmfb.ports[net]
        y = middle((x0, y0, x1, y1))[1]
        kit.rect(top, layer, x0, y0, x + 0.2, y1)
        kit.via_stack(top, layer, "met4", x, y)
        if net in TO_CHANNEL:
            drop(top, x, level[net], y)
            kit.via_stack(top, "met3", "met4", x, level[net])
            track(net, start.get(net, right), x)
        else:
            y_line = middle(sc.ports[net][1])[1]
            drop(top, x, y_line, y)
            kit.via_stack(top, "met2", "met4", x, y_line)
        x += RISER_PITCH

    # Ports
    for net in PORTS_LEFT:
        layer, (x0, y0, x1, y1) = sc.ports[net]
        kit.port(top, layer, net, left, y0, left + EDGE_PORT, y1)
    for net in PORTS_RIGHT:
        layer, (x0, y0, x1, y1) = sc.ports[net]
        kit.port(top, layer, net, right - EDGE_PORT, y0, right, y1)
    for net in ("IB", "PD"):
        y = level[net]
        kit.port(top, "met3", net, left, y - CHANNEL_WIDTH / 2, left + EDGE_PORT, y + CHANNEL_WIDTH / 2)
    for net in ("P1B", "P2B"):
        y = level[net]
        kit.port(top, "met3", net, right - EDGE_PORT, y - CHANNEL_WIDTH / 2, right, y + CHANNEL_WIDTH / 2)
    return top
