# ============================================================================
# lavis_core.py  Drawn detector, gating and switch from kit PCells
# ============================================================================

import os
import sys

import pya

GRID = 0.005

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD       = (14, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)

PADS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": (50, 0), "Metal5": METAL5}

# ----------------------------------------------------------------------------
# Wiring dimensions (um)
# ----------------------------------------------------------------------------

TIE_WIDTH     = 0.36
CONT_SIZE     = 0.16
CONT_PITCH    = 0.36
BUS_WIDTH     = 0.30
VERTICAL_WIDTH = 0.30
TRACK_WIDTH   = 0.40
TRACK_PITCH   = 0.80
COLUMN_CLEAR  = 1.00
RING_MARGIN   = 0.80
WELL_MARGIN   = 0.40
ITEM_GAP      = 2.00
ROW_GAP       = 2.00


def snap(value):
    return round(value / GRID) * GRID


class Block:
    """One block's top cell: devices in rows above and below a routing channel."""

    def __init__(self, name, ports, order=()):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.ports = ports
        self.order = list(order)
        self.columns = []

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*layer)).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def pcell(self, cell, name, params, x=0.0, y=0.0, rotation=0):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))
        return device

    def via_stack(self, cell, x, y, bottom, top):
        """The kit's via stack, with landing pads grown to the minimum metal areas."""
        stack = self.pcell(cell, "via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        for name in order[order.index(bottom):order.index(top) + 1 if top in order else len(order)]:
            half_height = 0.15 if name == "Metal1" else 0.20
            self.box(cell, PADS[name], x - 0.2, y - half_height, x + 0.2, y + half_height)
        return stack

    def shapes_of(self, cell, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        boxes = [shape.dbbox() for shape in cell.each_shape(index) if not shape.is_text()]
        return sorted(set((b.left, b.bottom, b.right, b.top) for b in boxes))

    # ------------------------------------------------------------------------
    # Ties
    # ------------------------------------------------------------------------

    def tie_line(self, cell, x1, y1, x2, y2):
        """Activ, contacts and Metal1 along one straight piece of a tie."""
        self.box(cell, ACTIV, x1, y1, x2, y2)
        self.box(cell, METAL1, x1, y1, x2, y2)
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 0.2) // CONT_PITCH))
        start = (length - (count - 1) * CONT_PITCH) / 2
        for k in range(count):
            along = start + k * CONT_PITCH
            cx, cy = (x1 + along, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, y1 + along)

            # A centre on the half grid would round one edge of the contact
            # up and the other down, and a 0.165 um contact reads as ContBar.
            cx, cy = snap(cx), snap(cy)
            self.box(cell, CONT, cx - CONT_SIZE / 2, cy - CONT_SIZE / 2, cx + CONT_SIZE / 2, cy + CONT_SIZE / 2)

    def ring(self, cell, x1, y1, x2, y2, substrate):
        """A tie ring whose inner edge is the given box. Returns the outer box."""
        t = TIE_WIDTH
        self.tie_line(cell, x1 - t, y2, x2 + t, y2 + t)
        self.tie_line(cell, x1 - t, y1 - t, x2 + t, y1)
        self.tie_line(cell, x1 - t, y1, x1, y2)
        self.tie_line(cell, x2, y1, x2 + t, y2)
        if substrate:
            self.box(cell, PSD, x1 - t - 0.1, y1 - t - 0.1, x2 + t + 0.1, y1 + 0.1)
            self.box(cell, PSD, x1 - t - 0.1, y2 - 0.1, x2 + t + 0.1, y2 + t + 0.1)
            self.box(cell, PSD, x1 - t - 0.1, y1 - t - 0.1, x1 + 0.1, y2 + t + 0.1)
            self.box(cell, PSD, x2 - 0.1, y1 - t - 0.1, x2 + t + 0.1, y2 + t + 0.1)
        return (x1 - t, y1 - t, x2 + t, y2 + t)

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    def mos(self, name, kind, w, l, ng, drain, gate, source, bulk, both_ends=False):
        """A MOS with a gate strap over its drains, Metal1 buses and its own tie ring."""
        cell = self.layout.create_cell(name)
        device = self.pcell(cell, kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        kind = kind.removesuffix("HV")
        strips = [s for s in self.shapes_of(device, METAL1)]
        strips = sorted(set(strips), key=lambda s: s[0])
        fingers = sorted(self.shapes_of(device, GATPOLY), key=lambda s: s[0])
        sources, drains = strips[0::2], strips[1::2]
        metal_top = max(s[3] for s in strips)
        metal_bottom = min(s[1] for s in strips)
        poly_top = max(f[3] for f in fingers)

        # Gate strap above the fingers
        strap = max(poly_top, metal_top + 0.18)
        first = strips[0]
        self.box(cell, GATPOLY, first[0] - 0.07, strap, fingers[-1][2], strap + 0.30)
        for f in fingers:
            self.box(cell, GATPOLY, f[0], f[3] - 0.01, f[2], strap + 0.01)
        gate_x = (first[0] + first[2]) / 2
        gate_y = strap + 0.15
        self.box(cell, CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
        self.box(cell, METAL1, gate_x - 0.145, gate_y - 0.13, gate_x + 0.145, gate_y + 0.13)

        # Second strap below the fingers, contacted under the last drain
        terminals = []
        source_y = metal_bottom - 0.20
        if both_ends:
            poly_bottom = min(f[1] for f in fingers)
            low = min(poly_bottom, metal_bottom - 0.18)
            self.box(cell, GATPOLY, fingers[0][0], low - 0.30, max(fingers[-1][2], drains[-1][2] + 0.07), low)
            for f in fingers:
                self.box(cell, GATPOLY, f[0], low - 0.01, f[2], f[1] + 0.01)
            low_x = (drains[-1][0] + drains[-1][2]) / 2
            low_y = low - 0.15
            self.box(cell, CONT, low_x - 0.08, low_y - 0.08, low_x + 0.08, low_y + 0.08)
            self.box(cell, METAL1, low_x - 0.145, low_y - 0.13, low_x + 0.145, low_y + 0.13)
            terminals.append((gate, low_x, low_y))
            source_y = low - 0.30 - 0.20

        # Drain bus above the strap, source bus below the device
        drain_y = strap + 0.30 + 0.20
        drain_right = drains[-1][2] + 0.9
        for s in drains:
            self.box(cell, METAL1, s[0], s[3] - 0.01, s[2], drain_y)
        self.box(cell, METAL1, drains[0][0], drain_y, drain_right, drain_y + BUS_WIDTH)
        source_left = sources[0][0] - 0.9
        for s in sources:
            self.box(cell, METAL1, s[0], source_y, s[2], s[1] + 0.01)
        self.box(cell, METAL1, source_left, source_y - BUS_WIDTH, sources[-1][2], source_y)

        terminals += [(gate, gate_x, gate_y),
                      (drain, drain_right - 0.15, drain_y + BUS_WIDTH / 2),
                      (source, source_left + 0.15, source_y - BUS_WIDTH / 2)]

        # Tie ring and well
        bound = cell.dbbox()
        inner = (bound.left - RING_MARGIN, bound.bottom - RING_MARGIN, bound.right + RING_MARGIN, bound.top + RING_MARGIN)
        outer = self.ring(cell, *inner, substrate=kind.startswith("nmos"))
        terminals.append((bulk, outer[0] + TIE_WIDTH / 2, outer[3] - TIE_WIDTH / 2))
        if kind.startswith("pmos"):
            self.box(cell, NWELL, outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
        elif bulk != "vss":
            raise ValueError(f"{name}: an nMOS bulk must be the substrate")
        return cell, terminals

    def resistor(self, name, w, l, bends, ends):
        """An rppd turned so that both of its contacts face the channel side (up)."""
        cell = self.layout.create_cell(name)
        params = {"w": f"{w}u", "l": f"{l}u", "b": bends}
        probe = self.layout.create_cell("rppd", "SG13_dev", params)
        pins = self.shapes_of(probe, (8, 2))
        both_low = all(p[3] < 0.5 for p in pins)
        rotation = 2 if both_low else 1
        self.pcell(cell, "rppd", params, rotation=rotation)
        turned = pya.DTrans(rotation, False, 0, 0)
        centres = sorted((turned * pya.DPoint((p[0] + p[2]) / 2, (p[1] + p[3]) / 2) for p in pins), key=lambda p: p.x)
        terminals = [(net, c.x, c.y) for net, c in zip(ends, centres)]
        return cell, terminals

    def capacitor(self, name, w, l, top_net, bottom_net):
        """A cap_cmim with Metal3 landings for both plates above it."""
        cell = self.layout.create_cell(name)
        device = self.pcell(cell, "cmim", {"w": f"{w}u", "l": f"{l}u"})
        plate_top = l + 0.6
        top_plate = self.shapes_of(device, TOPMETAL1)[0]

        # Bottom plate: Metal5 tab at the left
        self.box(cell, METAL5, -0.6, plate_top - 0.01, 0.4, plate_top + 1.6)
        self.via_stack(cell, -0.1, plate_top + 1.3, "Metal3", "Metal5")

        # Top plate: TopMetal1 tab at the right, landing clear of the Metal5 plate
        right = top_plate[2]
        land_x, land_y = right - 0.85, plate_top + 1.45
        self.box(cell, TOPMETAL1, right - 1.7, top_plate[3] - 1.0, right, land_y + 0.82)
        self.via_stack(cell, land_x, land_y, "Metal3", "TopMetal1")
        return cell, [(bottom_net, -0.1, plate_top + 1.3, "m3"), (top_net, land_x, land_y, "m3")]

    # ------------------------------------------------------------------------
    # Placement and channel
    # ------------------------------------------------------------------------

    def assemble(self, above, below):
        """Rows of (cell, terminals) above and below one channel of Metal2 tracks."""
        nets = []
        for row, _ in above + below:
            for _, terminals in row:
                for terminal in terminals:
                    if terminal[0] not in nets:
                        nets.append(terminal[0])
        order = self.order + [net for net in self.ports if net not in self.order]
        nets.sort(key=lambda net: order.index(net) if net in order else len(order))
        self.track_y = {net: TRACK_PITCH * (k + 0.5) for k, net in enumerate(nets)}
        channel_top = TRACK_PITCH * len(nets)

        # Every terminal gets a Metal3 column of its own across the whole block
        placed = []

        def place_row(row, edge, upward, equal):
            # A row of equal units keeps one pitch, so it moves as a whole.
            cursor, height, shift = 0.0, 0.0, 0.0
            if equal:
                pitch = row[0][0].dbbox().width() + ITEM_GAP
                columns = [k * pitch - cell.dbbox().left + t[1] for k, (cell, terminals) in enumerate(row) for t in terminals]
                while any(abs(shift + c - p[1]) < COLUMN_CLEAR for c in columns for p in placed):
                    shift += 0.1
            for cell, terminals in row:
                bound = cell.dbbox()
                x = cursor - bound.left + shift
                while not equal and any(abs(x + t[1] - p[1]) < COLUMN_CLEAR for t in terminals for p in placed):
                    x += 0.1
                x = snap(x)
                y = snap(edge - bound.bottom if upward else edge - bound.top)
                self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
                for t in terminals:
                    placed.append((t[0], snap(x + t[1]), snap(y + t[2]), t[3] if len(t) > 3 else "m1"))
                cursor = x - shift + bound.right + ITEM_GAP
                height = max(height, bound.height())
            return height

        edge = channel_top + ROW_GAP
        for row, equal in above:
            edge += place_row(row, edge, upward=True, equal=equal) + ROW_GAP
        edge = -ROW_GAP
        for row, equal in below:
            edge -= place_row(row, edge, upward=False, equal=equal) + ROW_GAP

        # Verticals from each terminal to its track
        for net, x, y, layer in placed:
            if layer == "m1":
                self.via_stack(self.top, x, y, "Metal1", "Metal3")
            ty = self.track_y[net]
            half = VERTICAL_WIDTH / 2
            self.box(self.top, METAL3, x - half, min(y, ty) - 0.1, x + half, max(y, ty) + 0.1)
            self.via_stack(self.top, x, ty, "Metal2", "Metal3")

        # Tracks
        self.track_left = {}
        for net in nets:
            xs = [x for n, x, _, _ in placed if n == net]
            ty = self.track_y[net]
            self.track_left[net] = min(xs)
            self.box(self.top, METAL2, min(xs) - 0.3, ty - TRACK_WIDTH / 2, max(xs) + 0.3, ty + TRACK_WIDTH / 2)

    def finish(self, substrate_net="vss"):
        """Substrate ring around the block, joined to the substrate track, and port labels."""
        bound = self.top.dbbox()
        inner = (bound.left - 1.5, bound.bottom - 1.5, bound.right + 1.5, bound.top + 1.5)
        outer = self.ring(self.top, *inner, substrate=True)
        ty = self.track_y[substrate_net]
        x = outer[0] + TIE_WIDTH / 2
        self.via_stack(self.top, x, ty, "Metal1", "Metal2")
        self.box(self.top, METAL2, x - 0.145, ty - TRACK_WIDTH / 2, self.track_left[substrate_net], ty + TRACK_WIDTH / 2)

        for port in self.ports:
            if port not in self.track_y:
                raise ValueError(f"{self.name}: port {port} has no track")
            x, y = self.track_left[port], self.track_y[port]
            self.box(self.top, METAL2_PIN, x - 0.2, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)
            self.top.shapes(self.layout.layer(*METAL2_TEXT)).insert(pya.DText(port, pya.DTrans(x, y)))

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        bound = self.top.dbbox()
        print(f"{self.name}: {bound.width():.2f} um x {bound.height():.2f} um, {bound.width() * bound.height():.0f} um2 -> {path}")


def build(name, ports, above, below, order=()):
    block = Block(name, ports, order)
    make = lambda row: ([getattr(block, kind)(*args) for kind, *args in row], any(row is equal for equal in EQUAL_ROWS))
    block.assemble([make(row) for row in above], [make(row) for row in below])
    block.finish()
    return block


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

# The string devices sit in wells of their own (bulk on source), in one row
# of equal units with a shorted dummy unit at each end. XMs3 comes first, so
# that the sense track ends near the first stage.
DETECTOR_STRING = [
    ("mos", "XMd1", "pmos", 0.5, 4, 1, "vdd",   "vdd",   "vdd", "vdd"),
    ("mos", "XMs3", "pmos", 0.5, 4, 1, "sense", "sense", "n2",  "n2"),
    ("mos", "XMs2", "pmos", 0.5, 4, 1, "n2",    "n2",    "n1",  "n1"),
    ("mos", "XMs1", "pmos", 0.5, 4, 1, "n1",    "n1",    "vdd", "vdd"),
    ("mos", "XMd2", "pmos", 0.5, 4, 1, "vdd",   "vdd",   "vdd", "vdd"),
]

EQUAL_ROWS = [DETECTOR_STRING]

# Every gate and drain on a but XCa and XMn1 shares the first row with
# XMp1, which ends it, so that the string row starts just after it.
DETECTOR_FIRST = [
    ("mos", "XMp2", "pmos", 1,    0.13, 1, "b",  "a",     "vdd", "vdd"),
    ("mos", "XMn2", "nmos", 0.5,  0.13, 1, "b",  "a",     "vss", "vss"),
    ("mos", "XMa",  "nmos", 0.3,  0.5,  1, "a",  "holding", "vss", "vss"),
    ("mos", "XMp1", "pmos", 0.2,  10,   1, "a",  "sense", "vdd", "vdd"),
]

DETECTOR_PMOS = [
    ("mos", "XMp3", "pmos", 4,    0.13, 1,  "trig_b", "b",      "vdd",    "vdd"),
    ("mos", "XMp4", "pmos", 400,  0.13, 40, "trig",   "trig_b", "vdd",    "vdd"),
    ("mos", "XMup", "pmos", 1,    0.13, 1,  "q",      "a",      "vdd",    "vdd"),
    ("mos", "XMe",  "pmos", 20,   0.13, 4,  "hold_s", "trig_b", "vdd",    "vdd"),
    ("mos", "XMt",  "pmos", 40,   0.3,  8,  "hold",   "q",      "hold_s", "vdd"),
    ("mos", "XMhp", "pmos", 0.15, 1,    1,  "hold_b", "hold",   "vdd",    "vdd"),
    ("mos", "XMgp", "pmos", 0.3,  0.13, 1,  "holding", "hold_b", "vdd",   "vdd"),
]

DETECTOR_NMOS = [
    ("capacitor", "XCa", 4,  4,  "a",   "vdd"),
    ("capacitor", "XCb", 12, 12, "b",   "vss"),
    ("mos", "XMn1", "nmos", 0.5,  2,    1,  "a",      "sense",  "vss", "vss"),
    ("mos", "XMun", "nmos", 0.15, 4,    1,  "q",      "trig_b", "vss", "vss"),
    ("capacitor", "XCq", 10, 10, "q",    "vss"),
    ("capacitor", "XCh", 32, 32, "hold", "vss"),
    ("mos", "XMh",  "nmos", 1,    0.13, 1,  "tap",    "trig_b", "vss", "vss"),
    ("mos", "XMk",  "nmos", 12,   0.13, 2,  "trig_b", "hold",   "vss", "vss"),
    ("mos", "XMhn", "nmos", 1,    0.13, 1,  "hold_b", "hold",   "vss", "vss"),
    ("mos", "XMgn", "nmos", 1,    0.13, 1,  "holding", "hold_b", "vss", "vss"),
    ("mos", "XMn3", "nmos", 12,   0.13, 2,  "trig_b", "b",      "vss", "vss"),
    ("mos", "XMn4", "nmos", 1,    0.13, 1,  "trig",   "trig_b", "vss", "vss"),
    ("mos", "XMq",  "nmos", 60,   0.13, 12, "trig_b", "edge",   "vss", "vss"),
    ("capacitor", "XCy", 37, 37, "vdd", "edge"),
]

DETECTOR_RESISTORS = [
    ("resistor", "XRs",  0.5, 97,  19, ("sense", "tap")),
    ("resistor", "XRh",  0.5, 97,  1,  ("tap", "vss")),
    ("resistor", "XRh2", 0.5, 97,  19, ("hold", "vss")),
    ("resistor", "XRy",  0.5, 2.7, 0,  ("edge", "vss")),
]

# ----------------------------------------------------------------------------
# Gating
# ----------------------------------------------------------------------------

# The header sits in a row of its own, and the decoupling MIM, the largest
# item, at the far end of the capacitor row.
GATING_HEADER = [
    ("mos", "XMhd",  "pmosHV", 20,  0.45, 4, "vseq",     "gate_h",    "vdd",     "vdd"),
]

GATING_PMOS = [
    ("mos", "XMgp1", "pmos", 0.6, 0.13, 1, "pd_b",     "pd",        "vdd",     "vdd"),
    ("mos", "XMgp2", "pmos", 1.2, 0.13, 1, "gate_h",   "pd_b",      "vdd",     "vdd"),
    ("mos", "XMsp1", "pmos", 0.3, 0.13, 1, "rail_low", "pd_b",      "vdd",     "vdd"),
    ("mos", "XMsp2", "pmos", 1,   0.13, 1, "rail_low", "vseq",      "vdd",     "vdd"),
    ("mos", "XMhp1", "pmos", 0.6, 0.13, 1, "hold_m",   "pd",        "vdd",     "vdd"),
    ("mos", "XMhp2", "pmos", 0.6, 0.13, 1, "hold_n",   "rail_low",  "hold_m",  "vdd"),
    ("mos", "XMip",  "pmos", 0.6, 0.13, 1, "seq_pd",   "hold_n",    "vseq",    "vseq"),
    ("mos", "XMcp1", "pmos", 0.3, 0.13, 1, "clk_n",    "clk",       "vdd",     "vdd"),
    ("mos", "XMcp2", "pmos", 0.3, 0.13, 1, "clk_n",    "hold_n",    "vdd",     "vdd"),
    ("mos", "XMcp3", "pmos", 0.3, 0.13, 1, "clk_n",    "ready_n",   "vdd",     "vdd"),
    ("mos", "XMcip", "pmos", 0.6, 0.13, 1, "seq_clk",  "clk_n",     "vseq",    "vseq"),
    ("mos", "XMap1", "pmos", 1.2, 0.13, 1, "en_n",     "en",        "vdd",     "vdd"),
    ("mos", "XMap2", "pmos", 1.2, 0.13, 1, "en_n",     "trig_b",    "vdd",     "vdd"),
    ("mos", "XMap3", "pmos", 1.2, 0.13, 1, "en_n",     "hold_n",    "vdd",     "vdd"),
    ("mos", "XMop1", "pmos", 0.6, 0.13, 1, "mid_o",    "pd",        "vdd",     "vdd"),
    ("mos", "XMop2", "pmos", 0.6, 0.13, 1, "en_sw",    "en_n",      "mid_o",   "vdd"),
    ("mos", "XMrp1", "pmos", 0.3, 0.13, 1, "ready_n",  "seq_ready", "vdd",     "vdd"),
    ("mos", "XMrp2", "pmos", 0.3, 0.13, 1, "ready_n",  "hold_n",    "vdd",     "vdd"),
    ("mos", "XMrp3", "pmos", 0.3, 0.13, 1, "ready_n",  "pd_b",      "vdd",     "vdd"),
    ("mos", "XMqp",  "pmos", 0.6, 0.13, 1, "ready",    "ready_n",   "vdd",     "vdd"),
]

GATING_NMOS = [
    ("mos", "XMdis", "nmos", 1,    0.13, 1, "vseq",     "gate_h",    "vss",     "vss"),
    ("mos", "XMgn1", "nmos", 0.3,  0.13, 1, "pd_b",     "pd",        "vss",     "vss"),
    ("mos", "XMgn2", "nmos", 0.6,  0.13, 1, "gate_h",   "pd_b",      "vss",     "vss"),
    ("mos", "XMsn1", "nmos", 0.15, 4,    1, "rail_low", "vseq",      "sense_m", "vss"),
    ("mos", "XMsn2", "nmos", 0.3,  0.13, 1, "sense_m",  "pd_b",      "vss",     "vss"),
    ("mos", "XMhn1", "nmos", 0.3,  0.13, 1, "hold_n",   "pd",        "vss",     "vss"),
    ("mos", "XMhn2", "nmos", 0.3,  0.13, 1, "hold_n",   "rail_low",  "vss",     "vss"),
    ("mos", "XMin",  "nmos", 0.3,  0.13, 1, "seq_pd",   "hold_n",    "vss",     "vss"),
    ("mos", "XMcn1", "nmos", 0.45, 0.13, 1, "clk_n",    "clk",       "clk_m",   "vss"),
    ("mos", "XMcn2", "nmos", 0.45, 0.13, 1, "clk_m",    "hold_n",    "clk_l",   "vss"),
    ("mos", "XMcn3", "nmos", 0.45, 0.13, 1, "clk_l",    "ready_n",   "vss",     "vss"),
    ("mos", "XMcin", "nmos", 0.3,  0.13, 1, "seq_clk",  "clk_n",     "vss",     "vss"),
    ("mos", "XMan1", "nmos", 0.45, 0.13, 1, "en_n",     "en",        "mid_a",   "vss"),
    ("mos", "XMan2", "nmos", 0.45, 0.13, 1, "mid_a",    "trig_b",    "mid_b",   "vss"),
    ("mos", "XMan3", "nmos", 0.45, 0.13, 1, "mid_b",    "hold_n",    "vss",     "vss"),
    ("mos", "XMon1", "nmos", 0.3,  0.13, 1, "en_sw",    "pd",        "vss",     "vss"),
    ("mos", "XMon2", "nmos", 0.6,  0.13, 1, "en_sw",    "en_n",      "vss",     "vss"),
    ("mos", "XMrn1", "nmos", 0.45, 0.13, 1, "ready_n",  "seq_ready", "mid_r",   "vss"),
    ("mos", "XMrn2", "nmos", 0.45, 0.13, 1, "mid_r",    "hold_n",    "mid_s",   "vss"),
    ("mos", "XMrn3", "nmos", 0.45, 0.13, 1, "mid_s",    "pd_b",      "vss",     "vss"),
    ("mos", "XMqn",  "nmos", 0.3,  0.13, 1, "ready",    "ready_n",   "vss",     "vss"),
]

GATING_CAPACITORS = [
    ("capacitor", "XCsn",  4,  4,  "rail_low", "vss"),
    ("capacitor", "XCseq", 52, 52, "vseq",     "vss"),
]

# ----------------------------------------------------------------------------
# Switch
# ----------------------------------------------------------------------------

# The pass devices have the pad on their outer (source) fingers and ain on
# the inner ones, with gate straps at both finger ends. The kit's MOS PCells
# place every contact 0.11 um from the gate and have no parameter to move it,
# while a silicide block needs 0.2 um from a contact and 0.42 um of width
# (Sal.e, Sal.a), so the pad-side diffusions stay silicided. Thick-oxide
# devices are the kit's nmosHV and pmosHV.
SWITCH_WELL = [
    ("mos", "XMp",     "pmos",   400,  0.13, 80, "ain",   "gp",    "pad",   "well", True),
    ("mos", "XMwv",    "pmos",   40,   0.13, 8,  "well",  "nx",    "vdd",   "well"),
    ("mos", "XMwp",    "pmosHV", 20,   0.45, 4,  "well",  "vdd",   "pad",   "well"),
    ("mos", "XMwa",    "pmosHV", 4,    0.45, 1,  "well",  "vdd",   "ain",   "well"),
    ("mos", "XMxp",    "pmosHV", 40,   0.45, 8,  "nx",    "vdd",   "pad",   "well"),
    ("mos", "XMxa",    "pmosHV", 2,    0.45, 1,  "nx",    "vdd",   "ain",   "well"),
    ("mos", "XMpoff",  "pmosHV", 8,    0.45, 2,  "gp",    "on_p",  "well",  "well"),
    ("mos", "XMpx",    "pmosHV", 60,   0.45, 12, "gp",    "gx",    "pad",   "well"),
]

# The drivers' logic is one row, placed first and ordered along its signal
# chains, so that its tracks stay short. The gp sense comes last, next to
# the pass devices. Its pull-up is weak, and 6 fF of wiring on sp delayed
# sw_ok by 50 ns at slow in the extracted switch.
SWITCH_LOGIC = [
    ("mos", "XMeip",   "pmos",   0.6,  0.13, 1,  "en_b",  "en_sw", "vdd",   "vdd"),
    ("mos", "XMein",   "nmos",   0.3,  0.13, 1,  "en_b",  "en_sw", "vss",   "vss"),
    ("mos", "XMop1",   "pmos",   2,    0.13, 1,  "on_t",  "en_b",  "vdd",   "vdd"),
    ("mos", "XMop2",   "pmos",   2,    0.13, 1,  "on",    "trig",  "on_t",  "vdd"),
    ("mos", "XMon1",   "nmos",   1,    0.13, 1,  "on",    "en_b",  "vss",   "vss"),
    ("mos", "XMon2",   "nmos",   1,    0.13, 1,  "on",    "trig",  "vss",   "vss"),
    ("mos", "XMfip",   "pmos",   1,    0.13, 1,  "off",   "on",    "vdd",   "vdd"),
    ("mos", "XMfin",   "nmos",   1,    0.13, 1,  "off",   "on",    "vss",   "vss"),
    ("mos", "XMvip",   "pmosHV", 0.3,  0.45, 1,  "ov_b",  "nx",    "vdd",   "vdd"),
    ("mos", "XMvin",   "nmosHV", 0.3,  0.45, 1,  "ov_b",  "nx",    "vss",   "vss"),
    ("mos", "XMvop",   "pmos",   0.3,  0.13, 1,  "ov",    "ov_b",  "vdd",   "vdd"),
    ("mos", "XMvon",   "nmos",   0.3,  0.13, 1,  "ov",    "ov_b",  "vss",   "vss"),
    ("mos", "XMqp1",   "pmos",   2,    0.13, 1,  "q_t",   "off",   "vdd",   "vdd"),
    ("mos", "XMqp2",   "pmos",   2,    0.13, 1,  "on_p",  "ov",    "q_t",   "vdd"),
    ("mos", "XMqn1",   "nmos",   1,    0.13, 1,  "on_p",  "off",   "vss",   "vss"),
    ("mos", "XMqn2",   "nmos",   1,    0.13, 1,  "on_p",  "ov",    "vss",   "vss"),
    ("mos", "XMokp1",  "pmos",   0.6,  0.13, 1,  "ok_t",  "fn_b",  "vdd",   "vdd"),
    ("mos", "XMokp2",  "pmos",   0.6,  0.13, 1,  "sw_ok", "fp_b",  "ok_t",  "vdd"),
    ("mos", "XMokn1",  "nmos",   0.3,  0.13, 1,  "sw_ok", "fn_b",  "vss",   "vss"),
    ("mos", "XMokn2",  "nmos",   0.3,  0.13, 1,  "sw_ok", "fp_b",  "vss",   "vss"),
    ("mos", "XMfnp1",  "pmos",   0.3,  0.13, 1,  "fn_b",  "on",    "vdd",   "vdd"),
    ("mos", "XMfnp2",  "pmos",   0.3,  0.13, 1,  "fn_b",  "sn",    "vdd",   "vdd"),
    ("mos", "XMfnn1",  "nmos",   0.3,  0.13, 1,  "fn_b",  "on",    "fn_t",  "vss"),
    ("mos", "XMfnn2",  "nmos",   0.3,  0.13, 1,  "fn_t",  "sn",    "vss",   "vss"),
    ("mos", "XMsnip",  "pmos",   0.3,  0.13, 1,  "sn",    "sn_b",  "vdd",   "vdd"),
    ("mos", "XMsnin",  "nmos",   0.15, 0.13, 1,  "sn",    "sn_b",  "vss",   "vss"),
    ("mos", "XMsnp",   "pmos",   0.6,  0.13, 1,  "sn_b",  "gn",    "vdd",   "vdd"),
    ("mos", "XMsnn",   "nmos",   0.15, 4,    1,  "sn_b",  "gn",    "vss",   "vss"),
    ("mos", "XMnfin",  "pmos",   1,    0.13, 1,  "gn",    "fn_b",  "vdd",   "vdd"),
    ("mos", "XMnslow", "pmos",   0.3,  11,   1,  "gn",    "off",   "vdd",   "vdd"),
    ("mos", "XMnoff",  "nmos",   2,    0.13, 1,  "gn",    "off",   "nlow",  "vss"),
    ("mos", "XMnh",    "nmos",   4,    0.13, 1,  "gn",    "vss",   "nlow",  "vss"),
    ("mos", "XMnf",    "nmos",   4,    0.13, 1,  "gn",    "ovf",   "nlow",  "vss"),
    ("mos", "XMgxn",   "nmos",   8,    0.13, 2,  "gx",    "ovf",   "vss",   "vss"),
    ("mos", "XMgxp",   "pmos",   1,    0.13, 1,  "gx",    "ovf",   "vdd",   "vdd"),
    ("mos", "XMfon",   "nmos",   0.5,  0.13, 1,  "ovf",   "ovf_b", "vss",   "vss"),
    ("mos", "XMfop",   "pmos",   6,    0.13, 1,  "ovf",   "ovf_b", "vdd",   "vdd"),
    ("mos", "XMfbn",   "nmos",   1.5,  0.13, 1,  "ovf_b", "hs",    "vss",   "vss"),
    ("mos", "XMfbp",   "pmos",   0.3,  0.13, 1,  "ovf_b", "hs",    "vdd",   "vdd"),
    ("mos", "XMhc",    "nmosHV", 10,   0.45, 2,  "hs",    "hs",    "vss",   "vss"),
    ("mos", "XMhn",    "nmosHV", 0.3,  4,    1,  "hs",    "vdd",   "vss",   "vss"),
    ("mos", "XMhs",    "pmos",   8,    0.2,  2,  "hs",    "vdd",   "ps",    "ps"),
    ("mos", "XMfpf",   "nmos",   1,    0.13, 1,  "fp",    "ovf",   "vss",   "vss"),
    ("mos", "XMgu",    "pmos",   0.5,  0.5,  1,  "lg",    "vss",   "vdd",   "vdd"),
    ("mos", "XMxn",    "nmos",   0.15, 6,    1,  "nx",    "vdd",   "vss",   "vss"),
    ("mos", "XMfpin",  "nmos",   0.15, 0.13, 1,  "fp",    "fp_b",  "vss",   "vss"),
    ("mos", "XMfpip",  "pmos",   0.3,  0.13, 1,  "fp",    "fp_b",  "vdd",   "vdd"),
    ("mos", "XMfpn1",  "nmos",   0.3,  0.13, 1,  "fp_b",  "on_p",  "fp_t",  "vss"),
    ("mos", "XMfpp1",  "pmos",   0.3,  0.13, 1,  "fp_b",  "on_p",  "vdd",   "vdd"),
    ("mos", "XMfpn2",  "nmos",   0.3,  0.13, 1,  "fp_t",  "sp",    "vss",   "vss"),
    ("mos", "XMfpp2",  "pmos",   0.3,  0.13, 1,  "fp_b",  "sp",    "vdd",   "vdd"),
    ("mos", "XMspn",   "nmosHV", 0.6,  0.45, 1,  "sp",    "gp",    "vss",   "vss"),
    ("mos", "XMspp",   "pmosHV", 0.3,  1,    1,  "sp",    "gp",    "vdd",   "vdd"),
]

# The wide devices and the capacitor lie below the channel, the gp drivers
# ahead of the pass devices, so that gp and ain stay short.
SWITCH_POWER = [
    ("mos", "XMpfin",  "nmosHV", 8,    0.45, 2,  "gp",    "fp",    "vss",   "vss"),
    ("mos", "XMpslow", "nmosHV", 0.6,  1.4,  1,  "gp",    "on_p",  "vss",   "vss"),
    ("capacitor", "XCpg", 32, 32, "pad", "gp"),
    ("mos", "XMn",     "nmos",   100,  0.13, 20, "ain",   "gn",    "pad",   "vss", True),
    ("mos", "XMnx",    "nmosHV", 20,   0.45, 4,  "gn",    "nx",    "nlow",  "vss"),
    ("mos", "XMsh",    "nmosHV", 10,   0.45, 2,  "ain",   "trig",  "vss",   "vss"),
    ("mos", "XMsx",    "nmosHV", 40,   0.45, 8,  "ain",   "nx",    "vss",   "vss"),
    ("capacitor", "XCain", 26, 26, "ain", "vss"),
    ("mos", "XMlv",    "nmos",   20,   0.13, 4,  "nlow",  "lg",    "vss",   "vss"),
    ("mos", "XMlp",    "nmosHV", 10,   0.45, 2,  "nlow",  "vss",   "pad",   "vss"),
    ("mos", "XMgd",    "nmosHV", 8,    0.45, 2,  "lg",    "vss",   "pad",   "vss"),
    ("resistor", "XRps", 1, 2, 0, ("pad", "ps")),
    ("mos", "XMpc",    "nmosHV", 20,   0.45, 4,  "ps",    "vss",   "vss",   "vss"),
]

# Channel tracks from the bottom up. sense carries 1 MOhm and a has a pull-up
# under 1 uA, and a track of one beside the other coupled enough to move the
# release by 0.1 V, so each lies beside a supply or a node that follows it.
# Wire capacitance on both delays the release as well, so their devices sit
# at the near ends of their rows, and the hold nets lie far from sense.
DETECTOR_TRACKS = ["a", "vdd", "vss", "sense", "tap", "n1", "n2", "edge", "hold", "hold_s", "hold_b", "holding", "q", "b",
                   "trig_b", "trig"]

# Channel tracks from the bottom up. The wide devices lie below the channel
# and the logic above it, so the nets of each sit on their own side. The
# weak sense nodes sp and sn_b come last, so that their verticals are short.
SWITCH_TRACKS = ["ain", "vss", "pad", "ps", "gn", "nlow", "lg", "gp", "well", "trig", "nx", "vdd",
                 "on_p", "fp", "off", "on", "en_sw", "sw_ok", "en_b", "on_t", "ov_b", "ov", "q_t",
                 "ok_t", "fn_b", "fn_t", "sn", "fp_b", "fp_t", "sn_b", "sp", "gx", "ovf", "ovf_b", "hs"]

BLOCKS = {
    "lavis_detector": (["vdd", "vss", "trig", "trig_b", "n1", "n2"],
                       [DETECTOR_FIRST, DETECTOR_STRING, DETECTOR_PMOS], [DETECTOR_NMOS, DETECTOR_RESISTORS],
                       DETECTOR_TRACKS),
    "lavis_gating":   (["vdd", "vss", "pd", "trig_b", "clk", "en", "seq_ready",
                        "en_sw", "ready", "seq_clk", "seq_pd", "vseq"],
                       [GATING_PMOS, GATING_HEADER], [GATING_NMOS, GATING_CAPACITORS]),
    "lavis_switch":   (["pad", "ain", "vdd", "vss", "en_sw", "trig", "well", "sw_ok"],
                       [SWITCH_LOGIC, SWITCH_WELL], [SWITCH_POWER], SWITCH_TRACKS),
}


def main():
    folder = globals().get("out", "build/gds")
    wanted = globals().get("cells", " ".join(BLOCKS)).split()
    for name in wanted:
        build(name, *BLOCKS[name]).write(folder)


main()
