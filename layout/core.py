import os
import sys

import klayout.db as db

KIT = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# DEVICE SIZES
# MOS as (total width um, length um, fingers), capacitors as side in um
OTA = {
    "input": (100, 0.25, 10),
    "tail": (588, 1, 42),
    "source": (900, 0.5, 90),
    "cascode": (600, 0.5, 60),
    "ncascode": (300, 1, 30),
    "sink": (294, 1, 21),
}
INPUT_DUMMY = (10, 0.25, 1)
CMFB = {
    "sense": 11.5,
    "refresh": 11.5,
    "gate_n": (1, 0.13, 1),
    "gate_p": (2, 0.13, 1),
}
BOOTSTRAP = {  # main width, main fingers, boost capacitor side, helper width, discharge scale
    "input": (30, 6, 26, 4, 1),
    "flip": (16, 4, 20, 2, 1),
    "output": (4, 2, 12, 1, 4),
}
PAIR = {  # main width, main fingers, boost capacitor side, helper width
    "top": (13, 2, 18, 4),
    "summing": (9, 2, 16, 4),
}
CHANNEL = {
    "clamp": (2, 0.13, 1),
    "delay_n": (1, 0.26, 1),
    "delay_p": (2, 0.26, 1),
    "unit": 11.11,
    "units": 16,
    "hold": 31.5,
}
SWITCH_LENGTH = 0.13
RELEASE_WIDTH = 1
BLOCK_WIDTH = 1

PORTS = ("vinp vinn vcmi vocm vbn vbnc vbp vbpc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb "
         "cmfb1 cmfb1b cmfb2 cmfb2b outa_en outa_enb outb_en outb_enb clampb "
         "outap outan outbp outbn sump sumn ota_inp ota_inn vcmfb ota_cmfb vdd vss").split()

# LAYERS
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA = ["Via1", "Via2", "Via3", "Via4"]

# PITCHES IN NM
PITCH = 800        # stubs and tracks
WIRE = 310
CUT = 190
GAP = 2000         # between elements, which keeps wells of different nets apart
TRUNK = 1000
LANE = 3500        # between columns of the sampling array
MAX_ACTIVE = 15000  # active length of one piece, for the latch-up distance to its tap

# NET CLASSES
# Held and sampled values, and the bias and reference lines, whose sources are too weak to absorb a phase kick
SENSITIVE = ("ota", "sum", "vin", "out", "a_top", "b_top", "a_bottom", "b_bottom", "vcmfb", "vb", "vcmi", "vocm")
SHIELD, VSS = "shield", "vss trunk"


PHASES = ("phi", "cmfb1", "cmfb2", "clampb")


def shielded(net):
    return net.startswith(SENSITIVE) and not net.endswith(("_en", "_enb"))


def mirror(net):
    """The same net of the other channel, so that both get equal tracks."""
    for one, other in (("a_", "b_"), ("b_", "a_"), ("outa", "outb"), ("outb", "outa")):
        if net.startswith(one):
            return other + net[len(one):]
    return None


def free(used, index, low, high):
    return index >= len(used) or all(end + 1000 < low or high + 1000 < start for start, end in used[index])


def snap(value):
    return int(round(value / 5.0)) * 5


class Drawing:
    """Shapes of the top cell, drawn through the transformation of the element being placed."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.trans = db.Trans()
        self.layers = {name: layout.layer(*spec) for name, spec in L.items()}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layers[layer]).insert(shape.transformed(self.trans))

    def via(self, lower, x, y, upper=None):
        """Cuts and landings from metal lower (1 is Metal1) up to metal upper."""
        upper = upper or lower + 1
        for index in range(lower, upper):
            self.box(VIA[index - 1], x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        for index in range(lower, upper + 1):
            size = WIRE if index in (lower, upper) else 390   # inner landings keep the minimum area
            self.box(METAL[index - 1], x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def topvia(self, x, y):
        self.box("TopVia1", x - 210, y - 210, x + 210, y + 210)
        self.box("Metal5", x - 310, y - 310, x + 310, y + 310)
        self.box("TopMetal1", x - 820, y - 820, x + 820, y + 820)

    def place(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.CellInstArray(cell.cell_index(), self.trans * db.Trans(x, y)))
        return cell


def pcell_boxes(layout, name, params, layers):
    cell = layout.create_cell(name, "SG13_dev", params)
    found = {}
    for layer in layers:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*L[layer]))).merged()
        found[layer] = sorted((box.bbox() for box in region.each()), key=lambda box: box.left)
    return cell, found


class Element:
    """A piece of a row in local nm with its origin at the lower left. Pins are (net, x, y, metal),
    and a stub on that metal runs up from each pin to the routing channel above the row."""

    width = height = 0
    pins = ()

    def draw(self, drawing):
        raise NotImplementedError


class Mos(Element):
    def __init__(self, layout, kind, width, length, fingers, drain, gate, source, bulk, tap=True):
        self.kind, self.tap = kind, tap
        self.params = {"w": f"{width:.4g}u", "l": f"{length:g}u", "ng": str(fingers)}
        cell, shapes = pcell_boxes(layout, kind, self.params, ("Activ", "GatPoly", "Metal1"))
        active = shapes["Activ"]
        self.top = max(box.top for box in active)
        self.active_right = max(box.right for box in active)
        self.strips = [box for box in shapes["Metal1"] if box.bottom < self.top // 2 < box.top]
        self.gates = shapes["GatPoly"]
        self.bbox = cell.bbox()
        self.ox = 2400 if tap else 400
        self.oy = 900
        ox, oy, top = self.ox, self.oy, self.top
        self.bar_right = ox + max(self.active_right, 3 * PITCH)
        self.width = max(self.bar_right, ox + self.bbox.right) + 300
        self.height = oy + top + 700
        self.source_y = oy - 605
        self.drain_y = oy + top // 2
        self.gate_y = oy + top + 380
        self.tap_height = max(top, 600)
        first = ox + 300
        self.pins = [(source, first, self.source_y, 3), (drain, first + PITCH, self.drain_y, 3),
                     (gate, first + 2 * PITCH, self.gate_y, 3)]
        if tap:
            self.pins.append((bulk, 700, oy + self.tap_height // 2, 3))

    def draw(self, d):
        ox, oy, top = self.ox, self.oy, self.top
        d.place(self.kind, self.params, ox, oy)

        # GATE
        first, last = self.gates[0], self.gates[-1]
        d.box("GatPoly", ox + first.left - 100, oy + top + 150, ox + last.right + 100, oy + top + 560)
        d.box("Metal1", ox + first.left - 100, oy + top + 225, ox + last.right + 100, oy + top + 535)
        for gate in self.gates:
            count = max(1, (gate.width() - 140) // 360)
            pitch = gate.width() // count
            for index in range(count):
                x = ox + gate.left + pitch * index + pitch // 2
                d.box("Cont", x - 80, oy + top + 275, x + 80, oy + top + 435)
        d.box("Metal2", ox, self.gate_y - 155, self.bar_right, self.gate_y + 155)
        x = ox + first.left + 55
        while x <= ox + last.right + 45:
            d.via(1, x, self.gate_y)
            x += 600

        # SOURCE AND DRAIN
        d.box("Metal2", ox, self.source_y - 155, self.bar_right, self.source_y + 155)
        d.box("Metal2", ox, self.drain_y - 155, self.bar_right, self.drain_y + 155)
        for index, strip in enumerate(self.strips):
            x = ox + (strip.left + strip.right) // 2
            if index % 2 == 0:
                d.box("Metal1", ox + strip.left, self.source_y - 155, ox + strip.right, oy + strip.top)
                d.via(1, x, self.source_y)
            else:
                d.via(1, x, self.drain_y)

        # BODY TIE
        if self.tap:
            height = self.tap_height
            d.box("Activ", 400, oy, 1000, oy + height)
            y = oy + 70
            while y + 230 <= oy + height:
                d.box("Cont", 620, y, 780, y + 160)
                y += 360
            d.box("Metal1", 545, oy, 855, oy + height)
            if self.kind == "nmos":
                d.box("pSD", 300, oy - 100, 1100, oy + height + 100)
            else:
                d.box("NWell", 100, oy + self.bbox.bottom, ox + self.bbox.right,
                      oy + max(self.bbox.top, height + 310))
        for index, (net, x, y, metal) in enumerate(self.pins):
            d.via(1 if index == 3 else 2, x, y, 3)


def mos(layout, kind, size, drain, gate, source, bulk, tap=True):
    """One device, cut into pieces short enough for the latch-up distance to their own tap."""
    width, length, fingers = size
    per = max(1, MAX_ACTIVE // (int(length * 1000) + 380))
    pieces = -(-fingers // per)
    pieces_fingers = [fingers // pieces + (1 if index < fingers % pieces else 0) for index in range(pieces)]
    finger = width / fingers
    return [Mos(layout, kind, finger * count, length, count, drain, gate, source, bulk, tap)
            for count in pieces_fingers]


class Cap(Element):
    """One cap_cmim. The bottom plate leaves on Metal5, the top plate through a TopMetal1 tab."""

    def __init__(self, layout, side, plus, minus):
        self.params = {"w": f"{side:g}u", "l": f"{side:g}u"}
        cell, shapes = pcell_boxes(layout, "cmim", self.params, ("TopMetal1",))
        self.plate = shapes["TopMetal1"][0]
        self.size = int(round(side * 1000))
        self.island = self.size + 1200 + 1000 + 310
        self.width = self.island + 310 + 1400
        self.height = self.size + 1200 + 300
        self.island_y = 600 + self.plate.top - 820
        self.pins = [(minus, 1000, self.size + 900, 5), (plus, self.island, self.island_y, 5)]

    def draw(self, d):
        d.place("cmim", self.params, 600, 600)
        d.box("TopMetal1", 600 + self.plate.right - 1640, self.island_y - 820, self.island + 820, self.island_y + 820)
        d.topvia(self.island, self.island_y)


class CapArray(Element):
    """The sampling capacitors of both channels: columns of units in a common-centroid order,
    ringed by dummy units whose plates are tied together and to vss."""

    def __init__(self, layout, unit, rows, columns, vss):
        self.params = {"w": f"{unit:g}u", "l": f"{unit:g}u"}
        cell, shapes = pcell_boxes(layout, "cmim", self.params, ("TopMetal1",))
        self.plate = shapes["TopMetal1"][0]
        self.unit = int(round(unit * 1000))
        self.columns = columns          # net pairs (top, bottom), dummies excluded
        self.rows = rows
        self.ncol, self.nrow = len(columns) + 2, rows + 2
        self.px = self.unit + 1200 + LANE
        self.py = self.unit + 1200 + 1500
        self.x0, self.y0 = 1000, 2600
        self.array_top = self.y0 + self.nrow * self.py - 1500 + 2200
        self.width = self.x0 + self.ncol * self.px - LANE + 1000
        self.height = self.array_top + 1400
        self.pins = []
        for index, (top, bottom) in enumerate(columns, start=1):
            self.pins.append((top, self.island(index), self.array_top - 400, 5))
            self.pins.append((bottom, self.local(index, 1000), self.array_top + 400, 5))
        left = self.x0 + (self.ncol - 1) * self.px
        self.pins.append((vss, left + self.unit + 1200 - 1000, self.array_top - 400, 5))

    def unit_origin(self, column, row):
        return self.x0 + column * self.px, self.y0 + row * self.py

    def local(self, column, offset):
        """x of a point offset into a column, mirrored in the left half so that the array is symmetric."""
        x = self.x0 + column * self.px
        return x + offset if 2 * column >= self.ncol else x + self.unit + 1200 - offset

    def island(self, column):
        """Where the top plate of a column drops to Metal5, in the lane on its outer side."""
        return self.local(column, self.unit + 1200 + 600 + 310)

    def draw(self, d):
        unit, plate = self.unit, self.plate
        last_col, last_row = self.ncol - 1, self.nrow - 1
        for column in range(self.ncol):
            for row in range(self.nrow):
                x, y = self.unit_origin(column, row)
                d.place("cmim", self.params, x + 600, y + 600)

        # ACTIVE COLUMNS
        for column in range(1, last_col):
            x, y = self.unit_origin(column, 1)
            x_top, y_top = self.unit_origin(column, last_row - 1)
            d.box("Metal5", x, y, x + unit + 1200, y_top + unit + 1200)
            d.box("TopMetal1", x + 600 + plate.left, y + 600 + plate.bottom, x + 600 + plate.right, y_top + 600 + plate.top)
            island = self.island(column)
            island_y = y_top + 600 + plate.top - 820
            edge = x + 600 + (plate.right - 1640 if island > x else plate.left + 1640)
            d.box("TopMetal1", edge, island_y - 820, island + (820 if island > x else -820), island_y + 820)
            d.topvia(island, island_y)
            d.box("Metal5", island - 310, island_y, island + 310, self.array_top)
            # bottom plate leaves on Metal4 under the last unit and the dummy row
            exit_x = self.local(column, 1000)
            bridge = y_top - 750
            d.via(4, exit_x, bridge, 5)
            d.box("Metal4", exit_x - 155, bridge, exit_x + 155, self.array_top + 400)
            d.via(4, exit_x, self.array_top + 400, 5)

        # DUMMY RING
        ring = []
        for column in range(self.ncol):
            for row in range(self.nrow):
                if 0 < column < last_col and 0 < row < last_row:
                    continue
                x, y = self.unit_origin(column, row)
                size = unit + 1200
                if row == last_row:
                    tab = (self.local(column, size - 1700), y + size, self.local(column, size - 500), y + size + 1200)
                elif row == 0:
                    tab = (self.local(column, size - 1700), y - 1200, self.local(column, size - 500), y)
                elif column == 0:
                    tab = (x - 1200, y + size - 1700, x, y + size - 500)
                else:
                    tab = (x + size, y + size - 1700, x + size + 1200, y + size - 500)
                d.box("Metal5", *tab)
                cx, cy = (tab[0] + tab[2]) // 2, (tab[1] + tab[3]) // 2
                d.box("TopVia1", cx - 210, cy - 210, cx + 210, cy + 210)
                ring.append((x + 600 + plate.left, y + 600 + plate.bottom, x + 600 + plate.right, y + 600 + plate.top))
                ring.append((cx - 630, cy - 630, cx + 630, cy + 630))
        left = min(box[0] for box in ring)
        right = max(box[2] for box in ring)
        bottom = min(box[1] for box in ring)
        top = max(box[3] for box in ring)
        inner_left = self.unit_origin(0, 0)[0] + 600 + plate.right
        inner_right = self.unit_origin(last_col, 0)[0] + 600 + plate.left
        inner_bottom = self.unit_origin(0, 0)[1] + 600 + plate.top
        inner_top = self.unit_origin(0, last_row)[1] + 600 + plate.bottom
        d.box("TopMetal1", left, bottom, right, inner_bottom)
        d.box("TopMetal1", left, inner_top, right, top)
        d.box("TopMetal1", left, bottom, inner_left, top)
        d.box("TopMetal1", inner_right, bottom, right, top)
        x, y = self.unit_origin(last_col, last_row)
        vss_x = x + unit + 1200 - 1000
        d.box("Metal5", vss_x - 200, y + unit + 1200, vss_x + 200, self.array_top - 400)


# CIRCUIT

def boosted(layout, name, wboost, whelp, ref, en, enb, mains, discharge=1):
    """Devices of a boosted switch around its gate; mains(gate) gives the switch devices."""
    gate, top, bottom, passing, middle = (f"{name}_{node}" for node in ("gate", "top", "bottom", "pass", "middle"))
    s = SWITCH_LENGTH
    # Order keeps the boosted gate and the capacitor top plate short, since their load costs boost.
    parts = mos(layout, "nmos", (2 * whelp, s, 1), bottom, enb, "vss", "vss")           # ground
    parts += mos(layout, "nmos", (whelp / 4, s, 1), ref, en, bottom, "vss")             # assist
    parts += mos(layout, "nmos", (RELEASE_WIDTH, s, 1), passing, en, bottom, "vss")     # release
    parts += mos(layout, "pmos", (BLOCK_WIDTH, s, 1), passing, en, "vdd", "vdd")        # block
    parts.append(Cap(layout, wboost, top, bottom))
    parts += mos(layout, "pmos", (whelp, s, 1), gate, passing, top, top)                # pass
    parts += mos(layout, "pmos", (whelp, s, 1), top, gate, "vdd", top)                  # recharge
    parts += mos(layout, "nmos", (2 * whelp, s, 1), ref, gate, bottom, "vss")           # follow
    parts += mains(gate)
    parts += mos(layout, "nmos", (discharge * whelp, s, 1), gate, "vdd", middle, "vss")            # cascode
    parts += mos(layout, "nmos", (discharge * whelp / 4, s, 1), middle, enb, "vss", "vss")         # discharge
    return parts


def bootstrap(layout, name, size, source, out, en, enb):
    wsw, ngsw, wboost, whelp, discharge = size
    switch = lambda gate: mos(layout, "nmos", (wsw, SWITCH_LENGTH, ngsw), source, gate, out, "vss")
    return boosted(layout, name, wboost, whelp, source, en, enb, switch, discharge)


def boosted_pair(layout, name, size, ap, bp, an, bn, ref, en, enb):
    wsw, ngsw, wboost, whelp = size
    sides = lambda gate: (mos(layout, "nmos", (wsw, SWITCH_LENGTH, ngsw), ap, gate, bp, "vss")
                          + mos(layout, "nmos", (wsw, SWITCH_LENGTH, ngsw), an, gate, bn, "vss"))
    return boosted(layout, name, wboost, whelp, ref, en, enb, sides)


def inverter(layout, source, out):
    return (mos(layout, "nmos", CHANNEL["delay_n"], out, source, "vss", "vss")
            + mos(layout, "pmos", CHANNEL["delay_p"], out, source, "vdd", "vdd"))


def cmfb_gate(layout, a, b, en, enb):
    return (mos(layout, "nmos", CMFB["gate_n"], a, en, b, "vss")
            + mos(layout, "pmos", CMFB["gate_p"], a, enb, b, "vdd"))


def channel_phases(name):
    if name == "a":
        return "phi1 phi1b phi1e phi1eb phi2 phi2b outa_en outa_enb".split()
    return "phi2 phi2b phi2e phi2eb phi1 phi1b outb_en outb_enb".split()


def rows_of(layout):
    """Rows from the bottom up, each as (left side mirrored, centre, right side)."""
    side = {}
    for name in "ab":
        trk, trkb, trke, trkeb, hld, hldb, hlde, hldeb = channel_phases(name)
        nets = {pol: (f"{name}_top{pol}", f"{name}_bottom{pol}", f"out{name}{pol}", f"vin{pol}",
                      "otap" if pol == "p" else "otan", "sump" if pol == "p" else "sumn") for pol in "pn"}
        flip_en, flip_enb = f"{name}_flip_en", f"{name}_flip_enb"
        boot = {}
        for kind in ("input", "flip", "output"):
            boot[kind] = []
            for pol in "pn":
                top, bottom, out, vin, ota, summing = nets[pol]
                if kind == "input":
                    args = (vin, bottom, trk, trkb)
                elif kind == "flip":
                    args = (ota, bottom, flip_en, flip_enb)
                else:
                    args = (ota, out, hlde, hldeb)
                boot[kind] += bootstrap(layout, f"{name}_{kind}{pol}", BOOTSTRAP[kind], *args)
        topp, topn = nets["p"][0], nets["n"][0]
        plates = boosted_pair(layout, f"{name}_plates", PAIR["top"], topp, "vcmi", topn, "vcmi", "vcmi", trke, trkeb)
        for top in (topp, topn):
            plates += mos(layout, "pmos", CHANNEL["clamp"], top, "clampb", "vcmi", "vdd")
        summing = boosted_pair(layout, f"{name}_summing", PAIR["summing"], topp, "sump", topn, "sumn", "vcmi", hld, hldb)
        delay = inverter(layout, hld, flip_enb) + inverter(layout, flip_enb, flip_en)
        holds = [Cap(layout, CHANNEL["hold"], nets[pol][2], "vss") for pol in "pn"]
        side[name] = {"input": boot["input"], "flip": delay + boot["flip"], "output": boot["output"],
                      "switches": plates + summing, "holds": holds}

    # CMFB
    cmfb_caps = [Cap(layout, CMFB["sense"], "otap", "vcmfb"), Cap(layout, CMFB["sense"], "otan", "vcmfb")]
    gates = []
    for bank, (charge, chargeb, share, shareb) in (("a", ("cmfb1", "cmfb1b", "cmfb2", "cmfb2b")),
                                                    ("b", ("cmfb2", "cmfb2b", "cmfb1", "cmfb1b"))):
        for pol, ota in (("p", "otap"), ("n", "otan")):
            top, bottom = f"cmfb_top{bank}{pol}", f"cmfb_bot{bank}{pol}"
            cmfb_caps.append(Cap(layout, CMFB["refresh"], top, bottom))
            gates += cmfb_gate(layout, top, "vocm", charge, chargeb)
            gates += cmfb_gate(layout, bottom, "vbn", charge, chargeb)
            gates += cmfb_gate(layout, top, ota, share, shareb)
            gates += cmfb_gate(layout, bottom, "vcmfb", share, shareb)

    # OTA
    half_tail = (OTA["tail"][0] / 2, OTA["tail"][1], OTA["tail"][2] // 2)
    half_input = (OTA["input"][0] / 2, OTA["input"][1], OTA["input"][2] // 2)
    dummy = [Mos(layout, "nmos", *INPUT_DUMMY, "vss", "vss", "vss", "vss")]
    pair = (dummy
            + [Mos(layout, "nmos", *half_input, "foldn", "ota_inp", "tail", "vss", tap=False)]
            + [Mos(layout, "nmos", *half_input, "foldp", "ota_inn", "tail", "vss", tap=False)]
            + [Mos(layout, "nmos", *half_input, "foldp", "ota_inn", "tail", "vss", tap=False)]
            + [Mos(layout, "nmos", *half_input, "foldn", "ota_inp", "tail", "vss", tap=False)]
            + [Mos(layout, "nmos", *INPUT_DUMMY, "vss", "vss", "vss", "vss")])
    nmos_row = (mos(layout, "nmos", OTA["sink"], "sinkp", "ota_cmfb", "vss", "vss")
                + mos(layout, "nmos", OTA["ncascode"], "otap", "vbnc", "sinkp", "vss")
                + mos(layout, "nmos", half_tail, "tail", "vbn", "vss", "vss")
                + pair
                + mos(layout, "nmos", half_tail, "tail", "vbn", "vss", "vss")
                + mos(layout, "nmos", OTA["ncascode"], "otan", "vbnc", "sinkn", "vss")
                + mos(layout, "nmos", OTA["sink"], "sinkn", "ota_cmfb", "vss", "vss"))
    pmos_row = (mos(layout, "pmos", OTA["source"], "foldp", "vbp", "vdd", "vdd")
                + mos(layout, "pmos", OTA["cascode"], "otap", "vbpc", "foldp", "vdd")
                + mos(layout, "pmos", OTA["cascode"], "otan", "vbpc", "foldn", "vdd")
                + mos(layout, "pmos", OTA["source"], "foldn", "vbp", "vdd", "vdd"))

    columns = [(f"{name}_top{pol}", f"{name}_bottom{pol}") for name, pol in
               (("a", "p"), ("b", "p"), ("b", "n"), ("a", "n"), ("a", "n"), ("b", "n"), ("b", "p"), ("a", "p"))]
    array = CapArray(layout, CHANNEL["unit"], CHANNEL["units"] // 2, columns, "vss")

    return [
        (side["a"]["holds"], [array], side["b"]["holds"]),
        (side["a"]["switches"], [], side["b"]["switches"]),
        (side["a"]["output"], [], side["b"]["output"]),
        (side["a"]["input"], [], side["b"]["input"]),
        (side["a"]["flip"], [], side["b"]["flip"]),
        ([], nmos_row, []),
        ([], pmos_row, []),
        ([], cmfb_caps + gates, []),
    ]


# PLACEMENT AND ROUTING

def place_row(row, y):
    """Places a row about x = 0, the left side as the mirror image of its order."""
    left, centre, right = row
    placed = []
    centre_width = sum(element.width for element in centre) + GAP * max(0, len(centre) - 1)
    x = -centre_width // 2
    for element in centre:
        placed.append((element, x, y, False))
        x += element.width + GAP
    start = centre_width // 2 + (GAP if centre else GAP // 2)
    for elements, mirrored in ((right, False), (left, True)):
        x = start
        for element in elements:
            placed.append((element, -x - element.width if mirrored else x, y, mirrored))
            x += element.width + GAP
    return placed


def transform(x, y, mirrored, width):
    return db.Trans(db.Trans.M90, x + width, y) if mirrored else db.Trans(x, y)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    draw_core(layout, top)
    layout.write(path)


def draw_core(layout, top):
    d = Drawing(layout, top)
    rows = rows_of(layout)

    # ROW HEIGHTS AND PINS BEFORE DRAWING
    placements, pins_by_row = [], []
    # Elements are aligned to the top of their row, next to the channel.
    for row in rows:
        placed = place_row(row, 0)
        height = max(element.height for element, *_ in placed)
        placed = [(element, x, height - element.height, mirrored) for element, x, _, mirrored in placed]
        pins = []
        for element, x, lift, mirrored in placed:
            trans = transform(x, lift, mirrored, element.width)
            for net, px, py, metal in element.pins:
                point = trans * db.Point(px, py)
                pins.append((net, point.x, point.y, metal))
        placements.append(placed)
        pins_by_row.append(pins)

    # RISERS
    # An inner net of two neighbouring rows of transistors rises straight from one channel to the next.
    rows_of_net = {}
    for index, pins in enumerate(pins_by_row):
        for net, *_ in pins:
            rows_of_net.setdefault(net, set()).add(index)
    risers = {}
    for net, found in rows_of_net.items():
        lower, upper = min(found), max(found)
        if net in PORTS or len(found) != 2 or upper != lower + 1 or any(
                isinstance(element, (Cap, CapArray)) for row in found for element, *_ in placements[row]):
            continue
        for x in sorted((x for pin_net, x, _, _ in pins_by_row[upper] if pin_net == net), key=abs):
            if all(abs(x - other) > 2000 for other, _ in risers.values()):
                risers[net] = (x, lower)
                break
    # TRUNKS
    # Port nets and nets of more than one row run on Metal5 trunks beside the rows, vss nearest on both sides.
    # A trunk that carries a held or sampled value has a shield trunk on vss at either side.
    trunk_nets = sorted(net for net, found in rows_of_net.items()
                        if (len(found) > 1 or net in PORTS) and net != "vss" and net not in risers)
    lefts = [x for placed in placements for _, x, _, _ in placed]
    rights = [x + element.width for placed in placements for element, x, _, _ in placed]
    all_left, all_right = min(lefts) - 3000, max(rights) + 3000
    slots = {"left": [VSS], "right": [VSS]}
    trunk_nets.sort(key=lambda net: (mirror(net) is None, net.replace("outb", "outa").replace("b_", "a_", 1)))
    for net in trunk_nets:
        if mirror(net):
            sides = ["right" if net.startswith(("b_", "outb")) else "left"]
        elif net.startswith(PHASES):
            sides = ["left", "right"]   # equal phase-line loads for both channels
        else:
            sides = ["right" if net == "otan" else "left"]   # the OTA's n half is drawn on the right
        for side in sides:
            slots[side] += [SHIELD, net, SHIELD] if shielded(net) else [net]
    trunk_x, shield_x = {}, []
    for side, direction, start in (("left", -1, all_left), ("right", 1, all_right)):
        for position, net in enumerate(slots[side]):
            x = start + direction * position * TRUNK
            if net == SHIELD:
                shield_x.append(x)
            elif net != VSS:
                trunk_x.setdefault(net, []).append(x)
    vss_x = (all_left, all_right)
    far = (all_left - len(slots["left"]) * TRUNK, all_right + len(slots["right"]) * TRUNK)

    # TRACKS OF EACH CHANNEL
    # Each net of a row gets one Metal4 track in the channel above that row, reaching its trunk if it has one.
    # vss crosses every channel from one trunk side to the other, and shield tracks either side of a shielded
    # net are tied to it where they cross its trunk.
    channels = []
    for pins in pins_by_row:
        spans = {}
        for net, x, _, _ in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            low, high = spans[net]
            if net in risers:
                low, high = min(low, risers[net][0]), max(high, risers[net][0])
            if net in trunk_x:
                low, high = min(low, *trunk_x[net]), max(high, *trunk_x[net])
            spans[net] = (low, max(high, low + 600))
        spans["vss"] = far
        tracks, used = {}, []
        # Inner nets of a row take the tracks nearest to it, so that their stubs stay short.
        inner = lambda item: item[0] in trunk_x or item[0] in risers or item[0] == "vss"
        for net, (low, high) in sorted(spans.items(), key=lambda item: (inner(item), item[1][0], -item[1][1])):
            if net in tracks:
                continue
            group = [(net, low, high)]
            twin = mirror(net)
            if twin in spans and twin not in tracks and free([[(low, high)]], 0, *spans[twin]):
                group.append((twin, *spans[twin]))
            width = 3 if shielded(net) and net in trunk_x else 1
            index = 0
            while not all(free(used, index + step, start, end) for step in range(width) for _, start, end in group):
                index += 1
            while len(used) < index + width:
                used.append([])
            for name, start, end in group:
                for step in range(width):
                    used[index + step].append((start, end))
                tracks[name] = index + width // 2
        channels.append((spans, tracks, len(used)))

    # DRAW ROWS AND CHANNELS
    y = 0
    track_y, ties = {}, []
    for placed, pins, (spans, tracks, count) in zip(placements, pins_by_row, channels):
        height = max(element.height for element, *_ in placed)
        for element, x, lift, mirrored in placed:
            d.trans = transform(x, y + lift, mirrored, element.width)
            element.draw(d)
        d.trans = db.Trans()
        base = y + height + 700
        for net, (low, high) in spans.items():
            ty = base + tracks[net] * PITCH
            d.box("Metal4", low - WIRE // 2, ty - WIRE // 2, high + WIRE // 2, ty + WIRE // 2)
            track_y.setdefault(net, []).append(ty)
            if shielded(net) and net in trunk_x:
                tie = vss_x[0] if low <= vss_x[0] <= high else vss_x[1]
                for shield in (ty - PITCH, ty + PITCH):
                    d.box("Metal4", low - WIRE // 2, shield - WIRE // 2, high + WIRE // 2, shield + WIRE // 2)
                    d.via(4, tie, shield, 5)
                    ties.append(shield)
        for net, x, py, metal in pins:
            ty = base + tracks[net] * PITCH
            py += y
            d.box(METAL[metal - 1], x - WIRE // 2, py - WIRE // 2 if metal == 3 else py, x + WIRE // 2, ty + WIRE // 2)
            d.via(3 if metal == 3 else 4, x, ty, 4 if metal == 3 else 5)
        y = base + count * PITCH + 700

    # RISERS, TRUNKS AND PORT LABELS
    for net, (x, _) in risers.items():
        low, high = track_y[net]
        d.box("Metal5", x - WIRE // 2, low - WIRE // 2, x + WIRE // 2, high + WIRE // 2)
        d.via(4, x, low, 5)
        d.via(4, x, high, 5)
    label = layout.layer(67, 25)
    ground = track_y["vss"]
    for x in (*vss_x, *shield_x):
        reach = ground + ties if x in vss_x else ground
        d.box("Metal5", x - WIRE // 2, min(reach) - WIRE // 2, x + WIRE // 2, max(reach) + WIRE // 2)
        for ty in ground:
            d.via(4, x, ty, 5)
    top.shapes(label).insert(db.Text("vss", db.Trans(vss_x[0], max(ground))))
    for net, xs in trunk_x.items():
        ys = track_y[net]
        for x in xs:
            d.box("Metal5", x - WIRE // 2, min(ys) - WIRE // 2, x + WIRE // 2, max(ys) + WIRE // 2 + 1000)
            for ty in ys:
                d.via(4, x, ty, 5)
        if net in PORTS:
            top.shapes(label).insert(db.Text(net, db.Trans(xs[0], max(ys) + 500)))


if __name__ == "__main__":
    main(sys.argv[1])
