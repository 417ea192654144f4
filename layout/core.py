import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds")

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "thickox": (44, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = ["via1", "via2", "via3", "via4"]

VIA = 0.19
VIA_SPACE = 0.22
VIA_ARRAY_SPACE = 0.29
VIA_MARGIN = 0.05
CONT = 0.16
CONT_SPACE = 0.18

# the kit's smallest mim, 1.3 um2 (MIM.a, MIM.f)
NEUTRAL_SIDE = 1.15


def snap(value):
    return round(value * 200) / 200


def fill(low, high, size, space):
    count = max(1, int((high - low + space) / (size + space) + 1e-6))
    start = (low + high - count * size - (count - 1) * space) / 2
    return [snap(start + k * (size + space)) for k in range(count)]


# a cell being drawn; a block placed inside a larger one keeps its port metal but leaves its labels to the top cell
class Sheet:
    def __init__(self, layout, name, ports=True):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = ports
        self.devices = {}
        self.labels = []
        self.pins = {}

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name][0], purpose)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def cuts(self, name, x1, y1, x2, y2, size=VIA, space=VIA_SPACE):
        columns, rows = fill(x1, x2, size, space), fill(y1, y2, size, space)
        if name in CUTS and len(columns) > 3 and len(rows) > 3:
            # arrays over three by three need the wider via space
            columns, rows = fill(x1, x2, size, VIA_ARRAY_SPACE), fill(y1, y2, size, VIA_ARRAY_SPACE)
        for x in columns:
            for y in rows:
                self.box(name, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.cuts(CUTS[level], x1 + VIA_MARGIN, y1 + VIA_MARGIN, x2 - VIA_MARGIN, y2 - VIA_MARGIN)

    def device(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            # one pcell at a time, each variant made once
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"no {name} in the SG13_dev library; KLAYOUT_PATH must hold the kit's klayout folder")
            self.devices[key] = cell
        return self.devices[key]

    def place(self, device, x, y, rotation=0, mirror=False):
        trans = pya.DTrans(rotation, mirror, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        return Placed(self.layout, device, trans)

    def text(self, name, metal, x, y):
        self.cell.shapes(self.layer(metal, 25)).insert(pya.DText(name, pya.DTrans(snap(x), snap(y))))

    def label(self, name, metal, x, y):
        self.labels.append((name, metal, snap(x), snap(y)))
        if self.ports:
            self.text(name, metal, x, y)

    def port(self, name, metal, x1, y1, x2, y2):
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.layer(metal)).insert(box)
        self.pins[name] = (metal, box)
        if self.ports:
            self.cell.shapes(self.layer(metal, 2)).insert(box)
            self.cell.shapes(self.layer(metal, 2)).insert(pya.DText(name, pya.DTrans(box.center())))
            self.text(name, metal, box.center().x, box.center().y)

    def insert(self, block, x, y, mirror=False):
        """a block's cell placed here, mirrored about its own x = 0 where asked"""
        trans = pya.DTrans(2, True, snap(x), snap(y)) if mirror else pya.DTrans(0, False, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(block.cell.cell_index(), trans))
        return trans

    def lift(self, block, trans, prefix="", names=None):
        """a placed block's inner labels, renamed and prefixed, as labels of this cell"""
        for name, metal, x, y in block.labels:
            point = trans * pya.DPoint(x, y)
            self.label(prefix + (names or {}).get(name, name), metal, point.x, point.y)


class Placed:
    def __init__(self, layout, device, trans):
        self.layout = layout
        self.device = device
        self.trans = trans

    def boxes(self, name, purpose=0):
        number, _ = LAYERS[name]
        index = self.layout.find_layer(number, purpose)
        if index is None:
            return []
        found = set()
        shapes = self.device.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                box = shape.dbbox().transformed(shapes.dtrans()).transformed(self.trans)
                found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            shapes.next()
        return sorted(found)

    def pins(self, name="metal1"):
        return self.boxes(name, 2)


# mos with its gates strapped and its sources and drains on metal2 straps
class Mos:
    def __init__(self, sheet, kind, width, fingers, x, y, flip=False, length=0.13):
        self.sheet = sheet
        finger = width / fingers
        device = sheet.device(kind, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        self.placed = sheet.place(device, x, y + finger if flip else y, 0, flip)
        self.bottom, self.top = snap(y), snap(y + finger)
        self.stripes = [b for b in self.placed.boxes("metal1") if abs((b[3] - b[1]) - finger) < 1e-3]
        gates = [b for b in self.placed.boxes("poly") if b[3] - b[1] > finger]
        self.left = self.stripes[0][0] - 0.07
        self.right = self.stripes[-1][2] + 0.07

        # gate strap on one side of the channel, a pad to metal2 left of it
        side = 1 if flip else -1
        edge = self.top if flip else self.bottom
        gate_left, gate_right = gates[0][0], gates[-1][2]
        if gate_right - gate_left < 0.3:
            middle = (gate_left + gate_right) / 2
            gate_left, gate_right = middle - 0.15, middle + 0.15
        sheet.box("poly", gate_left, edge + side * 0.18, gate_right, edge + side * 0.6)
        low, high = sorted((edge + side * 0.34, edge + side * 0.5))
        sheet.cuts("cont", gate_left + 0.07, low, gate_right - 0.07, high, CONT, CONT_SPACE)
        sheet.box("metal1", self.left - 1.2, edge + side * 0.29, gate_right, edge + side * 0.55)
        sheet.box("metal1", self.left - 1.2, edge + side * 0.29, self.left - 0.4, edge + side * 1.2)
        low, high = sorted((edge + side * 0.6, edge + side * 1.2))
        self.gate = (self.left - 1.2, low, self.left - 0.4, high)
        sheet.stack("metal1", "metal2", *self.gate)
        if kind.endswith("HV"):
            # the thick oxide is grown over the gate strap as well
            low, high = sorted((edge + side * 0.9, edge - side * 0.52))
            sheet.box("thickox", self.left - 0.34, low, self.right + 0.34, high)

        # sources on even stripes on the gate side, drains on odd stripes
        near = (self.top - 0.75, self.top - 0.05) if flip else (self.bottom + 0.05, self.bottom + 0.75)
        far = (self.bottom + 0.05, self.bottom + 0.75) if flip else (self.top - 0.75, self.top - 0.05)
        self.source = self.strap(self.stripes[0::2], near)
        self.drain = self.strap(self.stripes[1::2], far)

    @staticmethod
    def span(fingers, length=0.13):
        return fingers * (length + 0.38) + 0.3

    def strap(self, stripes, span):
        for stripe in stripes:
            middle = (stripe[0] + stripe[2]) / 2
            self.sheet.box("metal1", middle - 0.105, span[0], middle + 0.105, span[1])
            self.sheet.cuts("via1", middle - 0.095, span[0] + 0.05, middle + 0.095, span[1] - 0.05)
        left = (stripes[0][0] + stripes[0][2]) / 2 - 0.145
        right = (stripes[-1][0] + stripes[-1][2]) / 2 + 0.145
        self.sheet.box("metal2", left, span[0], right, span[1])
        return (left, span[0], right, span[1])


# npn13G2 with its emitters along x about xc, straps per emitter
class Hbt:
    def __init__(self, sheet, nx, xc, y):
        self.sheet, self.nx, self.xc, self.y = sheet, nx, xc, y
        x0 = xc - 0.925 * (nx - 1)
        self.placed = sheet.place(sheet.device("npn13G2", Nx=nx), x0, y)
        metal1 = sorted(self.placed.boxes("metal1"), key=lambda b: b[1])
        self.base_bar, self.collector_bar = metal1[0], metal1[-1]
        self.emitter_bar = self.placed.boxes("metal2")[0]
        self.emitters = [x0 + 1.85 * k for k in range(nx)]
        self.left, self.right = x0 - 3.35, self.emitters[-1] + 3.35

    def base_pad(self, side=-1, top="metal2"):
        x = self.emitters[0] - 2.2 if side < 0 else self.emitters[-1] + 2.2
        pad = (x - 0.5, self.y - 1.5, x + 0.5, self.y - 0.9)
        bar = self.base_bar
        self.sheet.box("metal1", min(pad[0], bar[0] + 0.1), bar[1], max(pad[2], bar[2] - 0.1), bar[3])
        self.sheet.stack("metal1", top, *pad)
        return pad

    def collectors(self, bottom, top):
        """collector straps up to a metal3 track"""
        for x in self.emitters:
            self.sheet.box("metal1", x - 0.5, self.collector_bar[1], x + 0.5, self.y + 2.4)
            self.sheet.stack("metal1", "metal2", x - 0.5, self.y + 1.8, x + 0.5, self.y + 2.4)
            self.sheet.box("metal2", x - 0.5, self.y + 1.8, x + 0.5, top)
            self.sheet.stack("metal2", "metal3", x - 0.5, bottom, x + 0.5, top)

    def emitters_to(self, bottom, top):
        """emitter straps down to a metal3 track"""
        for x in self.emitters:
            self.sheet.box("metal2", x - 0.5, bottom, x + 0.5, self.emitter_bar[3])
            self.sheet.stack("metal2", "metal3", x - 0.5, bottom, x + 0.5, top)


# cmim from the kit, with its plates led out to islands that vias reach from below
class Mim:
    def __init__(self, sheet, side, x, y):
        self.sheet = sheet
        self.placed = sheet.place(sheet.device("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
        self.x1, self.y1, self.x2, self.y2 = x, y, x + side, y + side

    def top_tap(self, x, y, bottom="metal4"):
        """top plate over topmetal1 to a topvia1 at (x, y), then down to the given metal"""
        sheet = self.sheet
        sheet.box("metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        sheet.cuts("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21, 0.42, 0.42)
        sheet.box("topmetal1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)
        if bottom != "metal5":
            sheet.stack(bottom, "metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)

    def top_lead(self, x1, y1, x2, y2):
        self.sheet.box("topmetal1", x1, y1, x2, y2)

    def bottom_lead(self, x1, y1, x2, y2, bottom=None):
        """bottom plate continued on metal5, with vias down where asked"""
        self.sheet.box("metal5", x1, y1, x2, y2)
        if bottom:
            self.sheet.stack(bottom, "metal5", x1, y1, x2, y2)


# dac rows and tracks, in um from the ground rail
RAIL = (0.0, 1.5)
ROW_SWITCH = 4.0
ROW_RESISTOR = 4.5
ROW_PMOS = 7.2
LINE_BOTTOM = 13.0
LINE_PITCH = 1.4
LINE_WIDTH = 0.6
LINES = ["vddl", "m0n", "m1n", "m2n", "m0", "m1", "m2"]
Y_SWITCH = 23.5
Y_RESISTOR = Y_SWITCH + 3.5
Y_NPN = Y_RESISTOR + 8.5
BASE_BUS = (Y_NPN - 1.6, Y_NPN - 0.8)
GROUND_BUS = (Y_SWITCH - 0.3, Y_SWITCH + 2.3)
TRACKS = {
    "cr": (40.0, 41.0),
    "ib": (41.8, 42.8),
    "cf": (43.6, 44.6),
    "tail_s": (45.6, 49.6),
    "tail_d": (50.6, 54.6),
}

# signal (s) and dump (d) units by bit, each bit mirrored about the middle, s0 and d0 astride it
ARRAY = ["d2a", "s2a", "d1a", "s2b", "d2b", "s1a", "s0", "d0", "s1b", "d2c", "s2c", "d1b", "s2d", "d2d"]


def line(name):
    bottom = LINE_BOTTOM + LINES.index(name) * LINE_PITCH
    return bottom, bottom + LINE_WIDTH


class DacColumn:
    def __init__(self, sheet, x0, pitch, nx, resistor=None, switch=None):
        self.sheet = sheet
        self.x0, self.pitch = x0, pitch
        self.xc = x0 + pitch / 2
        xn = self.xc - 0.925 * (nx - 1)
        self.npn = sheet.place(sheet.device("npn13G2", Nx=nx), xn, Y_NPN)
        metal1 = sorted(self.npn.boxes("metal1"), key=lambda b: b[1])
        self.base_bar, self.collector_bar = metal1[0], metal1[-1]
        self.emitter_bar = self.npn.boxes("metal2")[0]
        self.base_pad = (xn - 2.7, Y_NPN - 1.5, xn - 1.7, Y_NPN - 0.9)
        self.strap = 1.0 if nx > 1 else 0.4

        # base to a pad on its left
        sheet.box("metal1", self.base_pad[0], self.base_bar[1], self.base_bar[0] + 0.1, self.base_bar[3])
        sheet.stack("metal1", "metal2", *self.base_pad)

        self.resistor = None
        if resistor:
            width, length = resistor
            placed = sheet.place(sheet.device("rppd", w=f"{width}u", l=f"{length}u"), self.xc - width / 2,
                                 Y_RESISTOR)
            self.resistor = sorted(placed.pins(), key=lambda b: b[1])
            for contact in self.resistor:
                sheet.stack("metal1", "metal2", *contact)
            top = self.resistor[1]
            sheet.box("metal2", self.xc - self.strap, top[1], self.xc + self.strap, self.emitter_bar[1] + 0.1)

        self.switch = None
        if switch:
            width, fingers = switch
            device_width = 0.51 * fingers + 0.3
            self.switch = Mos(sheet, "nmos", width, fingers, self.xc - device_width / 2, Y_SWITCH)
            drain = self.switch.drain
            bottom = self.resistor[0]
            sheet.box("metal2", self.xc - self.strap, drain[1], self.xc + self.strap, bottom[3])
            sheet.stack("metal2", "metal3", *self.switch.source)

            # substrate tie on the right, on the source strap
            tap = self.x0 + pitch - 1.5
            sheet.place(sheet.device("ptap1", w="1u", l="1u"), tap, Y_SWITCH - 0.1)
            sheet.stack("metal1", "metal2", tap + 0.08, Y_SWITCH + 0.05, tap + 0.92, Y_SWITCH + 0.75)
            sheet.box("metal2", self.switch.source[2] - 0.1, Y_SWITCH + 0.05, tap + 0.92, Y_SWITCH + 0.75)

    def collector_pad(self):
        self.sheet.box("metal1", self.xc - 0.5, self.collector_bar[1], self.xc + 0.5, Y_NPN + 2.4)
        self.sheet.stack("metal1", "metal2", self.xc - 0.5, Y_NPN + 1.8, self.xc + 0.5, Y_NPN + 2.4)

    def collector_to(self, track):
        self.collector_pad()
        bottom, top = TRACKS[track]
        self.sheet.box("metal2", self.xc - 0.5, Y_NPN + 1.8, self.xc + 0.5, top)
        self.sheet.stack("metal2", "metal3", self.xc - 0.5, bottom, self.xc + 0.5, top)

    def base_to_bus(self):
        self.sheet.stack("metal2", "metal3", *self.base_pad)

    def base_to(self, track):
        bottom, top = TRACKS[track]
        pad = self.base_pad
        self.sheet.box("metal2", pad[0], pad[1], pad[2], top)
        self.sheet.stack("metal2", "metal3", pad[0], bottom, pad[2], top)

    def gate_to(self, name):
        bottom, top = line(name)
        gate = self.switch.gate
        self.sheet.box("metal2", gate[0], bottom, gate[2], gate[3])
        self.sheet.stack("metal2", "metal3", gate[0], bottom, gate[2], top)

    def ground_all(self):
        # dummy: every terminal of all three devices on a spine that meets the ground bus
        sheet, x0 = self.sheet, self.x0
        spine = (x0 + 0.3, x0 + 1.1)
        sheet.box("metal2", spine[0], self.switch.gate[1], spine[1], Y_NPN + 2.4)
        sheet.box("metal2", spine[0], self.switch.gate[1], self.switch.gate[2], self.switch.gate[3])
        for strap in (self.switch.source, self.switch.drain):
            sheet.box("metal2", spine[0], strap[1], strap[2], strap[3])
        middle = Y_RESISTOR + 2.5
        sheet.box("metal2", spine[0], middle, self.xc, middle + 0.6)
        sheet.box("metal2", spine[0], self.base_pad[1], self.base_pad[2], self.base_pad[3])
        self.collector_pad()
        sheet.box("metal2", spine[0], Y_NPN + 1.8, self.xc, Y_NPN + 2.4)


# straight resistor along x, its contacts returned left first
def horizontal_resistor(sheet, kind, width, length, x, y):
    placed = sheet.place(sheet.device(kind, w=f"{width}u", l=f"{length}u"), x, y + width, 3)
    return sorted(placed.pins(), key=lambda b: b[0])


# complement of a bit line, the pmos flipped above the nmos
def inverter(sheet, x, pmos, nmos, name):
    lower = Mos(sheet, "nmos", nmos[0], nmos[1], x, ROW_SWITCH)
    upper = Mos(sheet, "pmos", pmos[0], pmos[1], x, ROW_PMOS, flip=True)
    right = max(lower.right, upper.right)

    # input on the left
    bottom, top = line(name)
    gate = lower.gate
    sheet.box("metal2", gate[0], gate[1], gate[2], top)
    sheet.stack("metal2", "metal3", gate[0], bottom, gate[2], top)

    # output on the right
    bottom, top = line(name + "n")
    out = (right + 0.4, right + 1.0)
    sheet.box("metal2", out[0], lower.drain[1], out[1], top)
    sheet.stack("metal2", "metal3", out[0], bottom, out[1], top)
    for drain in (lower.drain, upper.drain):
        sheet.box("metal2", drain[0], drain[1], out[1], drain[3])

    # pmos source and well tie up to vddl
    middle = (upper.left + upper.right) / 2
    bottom, top = line("vddl")
    sheet.box("metal2", middle - 0.3, upper.source[1], middle + 0.3, top)
    sheet.stack("metal2", "metal3", middle - 0.3, bottom, middle + 0.3, top)
    tap = upper.top + 1.6
    sheet.place(sheet.device("ntap1", w="1u", l="1u"), middle - 0.5, tap)
    sheet.stack("metal1", "metal2", middle - 0.42, tap + 0.08, middle + 0.42, tap + 0.92)
    sheet.box("nwell", upper.left - 0.31, upper.bottom - 0.31, upper.right + 0.31, tap + 1.24)

    # nmos source and substrate tie down to the rail
    middle = (lower.stripes[0][0] + lower.stripes[0][2]) / 2
    sheet.box("metal2", middle - 0.3, RAIL[0], middle + 0.3, lower.source[3])
    sheet.stack("metal2", "metal3", middle - 0.3, RAIL[0] + 0.2, middle + 0.3, RAIL[1] - 0.2)
    tap = ROW_SWITCH - 2.0
    sheet.place(sheet.device("ptap1", w="1u", l="1u"), middle - 0.1, tap)
    sheet.stack("metal1", "metal2", middle - 0.02, tap + 0.08, middle + 0.82, tap + 0.92)


def draw_dac(layout, cell_name="dac", ports=True):
    sheet = Sheet(layout, cell_name, ports)
    unit = dict(pitch=12.0, nx=2, resistor=(6, 1.3), switch=(30, 15))
    keep = dict(pitch=10.0, nx=1, resistor=(1, 2.4), switch=(4, 2))

    # bias columns: follower, level shift, reference
    follower = DacColumn(sheet, 0.0, 10.0, 1)
    follower.collector_to("cf")
    follower.base_to("ib")
    xc = follower.xc
    sheet.box("metal2", xc - 0.4, BASE_BUS[0] + 0.1, xc + 0.4, follower.emitter_bar[1] + 0.1)
    sheet.stack("metal2", "metal3", xc - 0.4, BASE_BUS[0] + 0.1, xc + 0.4, BASE_BUS[1] - 0.1)

    shift = DacColumn(sheet, 10.0, 10.0, 1)
    shift.base_to("ib")
    pad, bar = shift.base_pad, shift.collector_bar
    sheet.box("metal1", pad[0], pad[1], pad[2], bar[3])
    sheet.box("metal1", pad[0], bar[1], bar[0] + 0.1, bar[3])
    xc = shift.xc
    bottom, top = TRACKS["cr"]
    sheet.box("metal2", xc - 0.4, shift.emitter_bar[3] - 0.1, xc + 0.4, top)
    sheet.stack("metal2", "metal3", xc - 0.4, bottom, xc + 0.4, top)

    reference = DacColumn(sheet, 20.0, 10.0, 1, resistor=(1, 3.76))
    reference.collector_to("cr")
    reference.base_to_bus()

    # keep-alives, dummies and the fourteen units
    x = 30.0
    keep_s = DacColumn(sheet, x, **keep)
    keep_s.collector_to("tail_s")
    keep_s.base_to_bus()
    keep_s.gate_to("vddl")
    x += keep["pitch"]

    for name in ["dummy"] + ARRAY + ["dummy"]:
        column = DacColumn(sheet, x, **unit)
        x += unit["pitch"]
        if name == "dummy":
            column.ground_all()
            continue
        # inner nets named as in the schematic, so that benches can probe each unit
        sheet.label(f"xarray/e{name}", "metal2", column.xc, Y_RESISTOR + 2.5)
        sheet.label(f"xarray/s{name}", "metal2", column.xc, Y_SWITCH + 2.5)
        column.collector_to("tail_s" if name[0] == "s" else "tail_d")
        column.base_to_bus()
        column.gate_to("m" + name[1] + ("" if name[0] == "s" else "n"))

    keep_d = DacColumn(sheet, x, **keep)
    keep_d.collector_to("tail_d")
    keep_d.base_to_bus()
    keep_d.gate_to("vddl")
    x += keep["pitch"]

    # replica, its collector resistor above it
    replica = DacColumn(sheet, x, 10.0, 1, resistor=(2, 1.63), switch=(10, 5))
    replica.base_to_bus()
    replica.gate_to("vddl")
    replica.collector_pad()
    xc = replica.xc
    placed = sheet.place(sheet.device("rppd", w="2u", l="7.7u"), xc - 1.0, Y_NPN + 5.0)
    low, high = sorted(placed.pins(), key=lambda b: b[1])
    sheet.stack("metal1", "metal2", *low)
    sheet.box("metal2", xc - 0.5, Y_NPN + 1.8, xc + 0.5, low[3])
    sheet.stack("metal1", "metal3", high[0], high[1], high[2], high[3])
    sheet.port("rep", "metal3", high[0], high[1], high[2], high[3] + 0.6)
    x += 10.0
    right = x

    # reference emitter resistor: rppd in the column, the rsil and the switch in the bottom row
    err = reference.resistor[0]
    rsil = horizontal_resistor(sheet, "rsil", 1, 100, reference.xc + 0.3, ROW_RESISTOR)
    sheet.stack("metal1", "metal2", *rsil[0])
    sheet.box("metal2", reference.xc - 0.4, rsil[0][1], reference.xc + 0.4, err[3])
    switch = Mos(sheet, "nmos", 2, 1, rsil[1][2] + 1.9, ROW_SWITCH)
    sheet.stack("metal1", "metal3", *rsil[1])
    sheet.stack("metal2", "metal3", *switch.drain)
    sheet.box("metal3", rsil[1][0], switch.drain[1], switch.drain[2], switch.drain[3])
    bottom, top = line("vddl")
    gate = switch.gate
    sheet.box("metal2", gate[0], gate[1], gate[2], top)
    sheet.stack("metal2", "metal3", gate[0], bottom, gate[2], top)
    middle = (switch.stripes[0][0] + switch.stripes[0][2]) / 2
    sheet.box("metal2", middle - 0.3, RAIL[0], middle + 0.3, switch.source[3])
    sheet.stack("metal2", "metal3", middle - 0.3, RAIL[0] + 0.2, middle + 0.3, RAIL[1] - 0.2)
    tap = switch.right + 0.7
    sheet.place(sheet.device("ptap1", w="1u", l="1u"), tap, ROW_SWITCH)
    sheet.stack("metal1", "metal2", tap + 0.08, ROW_SWITCH + 0.05, tap + 0.92, ROW_SWITCH + 0.75)
    sheet.box("metal2", switch.source[0], switch.source[1], tap + 0.92, switch.source[3])

    # follower collector resistor from vcc
    rcf = horizontal_resistor(sheet, "rppd", 1, 17, 1.0, ROW_RESISTOR)
    sheet.stack("metal1", "metal3", *rcf[0])
    sheet.port("vcc", "metal3", rcf[0][0] - 1.5, rcf[0][1], rcf[0][2], rcf[0][3])
    sheet.stack("metal1", "metal2", *rcf[1])
    bottom, top = TRACKS["cf"]
    sheet.box("metal2", rcf[1][0] - 0.03, rcf[1][1], rcf[1][0] + 0.57, top)
    sheet.stack("metal2", "metal3", rcf[1][0] - 0.03, bottom, rcf[1][0] + 0.57, top)

    # base line pull-down to ground
    start = switch.right + 5.0
    rpd = horizontal_resistor(sheet, "rppd", 1, 75, start, ROW_RESISTOR)
    left = rpd[0]
    sheet.stack("metal1", "metal4", left[0] - 0.3, left[1], left[2], left[3])
    sheet.box("metal4", left[0] - 0.3, left[1], left[2], BASE_BUS[1])
    sheet.stack("metal3", "metal4", left[0] - 0.3, BASE_BUS[0], left[2], BASE_BUS[1])
    end = rpd[1]
    sheet.stack("metal1", "metal2", *end)
    sheet.box("metal2", end[0], RAIL[0], end[0] + 0.6, end[3])
    sheet.stack("metal2", "metal3", end[0], RAIL[0] + 0.2, end[0] + 0.6, RAIL[1] - 0.2)

    # bit complements
    x = end[2] + 4.0
    for name, pmos, nmos in [("m0", (4, 2), (2, 1)), ("m1", (4, 2), (2, 1)), ("m2", (8, 4), (4, 2))]:
        inverter(sheet, x, pmos, nmos, name)
        x += 7.0

    # reference decoupling, top plate to ib through TopMetal1
    cap = sheet.place(sheet.device("cmim", w="10u", l="10u"), -15.5, 40.0)
    sheet.box("topmetal1", -5.46, 43.0, -1.0, 47.0)
    sheet.cuts("topvia1", -2.5, 44.79, -2.08, 45.21, 0.42, 0.42)
    sheet.box("metal5", -2.8, 44.5, -1.8, 45.5)
    sheet.stack("metal4", "metal5", -2.8, 44.5, -1.8, 45.5)
    sheet.box("metal4", -2.8, TRACKS["ib"][0], -1.8, 45.5)
    sheet.stack("metal3", "metal4", -2.8, TRACKS["ib"][0], -1.8, TRACKS["ib"][1])
    sheet.box("metal5", -14.0, 36.0, -11.0, 39.5)
    sheet.stack("metal4", "metal5", -14.0, 36.0, -11.0, 38.0)

    # ground: rail, bus over the switches, joined at both ends
    left, right_end = -14.0, right + 6.0
    sheet.box("metal3", left, RAIL[0], right_end, RAIL[1])
    sheet.box("metal3", left, GROUND_BUS[0], right_end, GROUND_BUS[1])
    for x1 in (left, right_end - 3.0):
        sheet.box("metal4", x1, RAIL[0], x1 + 3.0, 38.0 if x1 == left else GROUND_BUS[1])
        sheet.stack("metal3", "metal4", x1, RAIL[0], x1 + 3.0, RAIL[1])
        sheet.stack("metal3", "metal4", x1, GROUND_BUS[0], x1 + 3.0, GROUND_BUS[1])
    sheet.port("gnd", "metal3", left, RAIL[0], left + 3.0, RAIL[1])

    # lines, tracks and the base bus
    for name in LINES:
        bottom, top = line(name)
        sheet.box("metal3", 28.0, bottom, right_end - 4.0, top)
    for name in ("vddl", "m0", "m1", "m2"):
        bottom, top = line(name)
        sheet.port(name, "metal3", right_end - 6.0, bottom, right_end - 4.0, top)
    sheet.box("metal3", 4.0, BASE_BUS[0], right - 6.0, BASE_BUS[1])
    spans = {"cr": (14.0, 26.0), "ib": (-2.8, 14.0), "cf": (4.0, 19.0),
             "tail_s": (30.0, right - 11.0), "tail_d": (30.0, right - 11.0)}
    for name, (x1, x2) in spans.items():
        bottom, top = TRACKS[name]
        sheet.box("metal3", x1, bottom, x2, top)
    for name in ("tail_s", "tail_d"):
        bottom, top = TRACKS[name]
        sheet.port(name, "metal3", 30.0, bottom, 32.0, top)
    bottom, top = TRACKS["ib"]
    sheet.port("ib", "metal3", 6.0, bottom, 8.0, top)
    return sheet


def draw_adder_load(layout, cell_name="adder_load", ports=True):
    sheet = Sheet(layout, cell_name, ports)
    width, length = 4.0, 34.0
    load = sheet.device("rsil", w=f"{width}u", l=f"{length}u")

    # the two loads mirrored about a substrate tie strip on ground
    gap = 3.0
    for name, x in (("sum_p", 0.0), ("sum_n", width + gap)):
        placed = sheet.place(load, x, 0.0)
        low, high = sorted(placed.pins(), key=lambda b: b[1])
        sheet.box("metal1", low[0], -1.5, low[2], low[3])
        sheet.stack("metal1", "metal3", low[0], -1.5, low[2], -0.45)
        sheet.port(name, "metal3", low[0], -1.5, low[2], -0.45)
        sheet.box("metal1", high[0], high[1], high[2], length + 1.5)
        sheet.stack("metal1", "metal3", high[0], length + 0.45, high[2], length + 1.5)
    sheet.port("vcc", "metal3", 0.02, length + 0.45, 2 * width + gap - 0.02, length + 1.5)

    tap = width + gap / 2 - 0.5
    sheet.place(sheet.device("ptap1", w="1u", l=f"{length - 4.0}u"), tap, 2.0)
    sheet.stack("metal1", "metal3", tap + 0.08, 2.08, tap + 0.92, length - 2.08)
    sheet.port("gnd", "metal3", tap + 0.08, 2.08, tap + 0.92, length - 2.08)
    return sheet


# vga rows and tracks in um, y = 0 on the dac's tail_s track so that both tail tracks are shared
VGA_TAIL_S = (0.0, 4.0)
VGA_TAIL_D = (5.0, 9.0)
VGA_IN = (10.4, 11.6)
VGA_ROW = 15.5
VGA_INNER = (19.5, 21.5)
VGA_OUTER = (22.5, 24.5)
VGA_RREP = 32.0
VGA_CREP = 36.0

# one half from the middle out: dump to this half's output, signal, dump to the other output
VGA_HALF = [("dump", 4, 15.125, VGA_INNER), ("signal", 8, 33.075, VGA_INNER), ("dump", 4, 51.025, VGA_OUTER)]
VGA_EDGE = 57.15


# the half on in_n, drawn once and mirrored for in_p; its neutralising mim ties its input to its outer track
def draw_vga_half(layout):
    sheet = Sheet(layout, "vga_half", ports=False)
    pads = []
    for kind, nx, xc, track in VGA_HALF:
        hbt = Hbt(sheet, nx, xc, VGA_ROW)
        pad = hbt.base_pad(-1)
        pads.append(pad)
        sheet.box("metal2", pad[0], VGA_IN[0], pad[2], pad[3])
        sheet.stack("metal2", "metal3", pad[0], VGA_IN[0], pad[2], VGA_IN[1])
        hbt.collectors(*track)
        hbt.emitters_to(*(VGA_TAIL_S if kind == "signal" else VGA_TAIL_D))
    sheet.box("metal3", 1.0, VGA_IN[0], pads[-1][2] + 0.5, VGA_IN[1])
    for track in (VGA_INNER, VGA_OUTER):
        sheet.box("metal3", 3.0, track[0], VGA_EDGE, track[1])

    # base bias from rep, its top end on a bar that meets the other half's
    placed = sheet.place(sheet.device("rppd", w="0.5u", l="4u"), 3.5, 12.2)
    low, high = sorted(placed.pins(), key=lambda b: b[1])
    sheet.stack("metal1", "metal2", *low)
    sheet.box("metal2", 3.5, VGA_IN[0], 4.0, low[3])
    sheet.stack("metal2", "metal3", 3.5, VGA_IN[0], 4.0, VGA_IN[1])
    sheet.stack("metal1", "metal3", *high)
    sheet.box("metal2", high[0], 16.2, high[2], 16.8)
    sheet.box("metal3", -0.5, 16.2, high[2], 16.8)

    # input riser on metal4, where the feed from below lands and the mim's top plate comes down
    sheet.box("metal4", 1.5, VGA_IN[0], 2.5, 31.0)
    sheet.stack("metal3", "metal4", 1.5, VGA_IN[0], 2.5, VGA_IN[1])

    # neutralisation, the input on the top plate and the outer track under it
    mim = Mim(sheet, NEUTRAL_SIDE, 3.0, 26.5)
    mim.bottom_lead(3.5, VGA_OUTER[0], 4.5, mim.y1 - 0.6)
    sheet.stack("metal3", "metal5", 3.5, VGA_OUTER[0], 4.5, VGA_OUTER[1])
    mim.top_tap(2.0, 30.5)
    middle = (mim.x1 + mim.x2) / 2
    mim.top_lead(middle - 0.82, (mim.y1 + mim.y2) / 2 - 0.82, middle + 0.82, 31.4)
    return sheet


def draw_vga(layout, cell_name="vga", ports=True):
    half = draw_vga_half(layout)
    sheet = Sheet(layout, cell_name, ports)
    sheet.insert(half, 0, 0)
    sheet.insert(half, 0, 0, mirror=True)

    # shared tail tracks
    for name, track in (("tail_s", VGA_TAIL_S), ("tail_d", VGA_TAIL_D)):
        sheet.box("metal3", -VGA_EDGE, track[0], VGA_EDGE, track[1])
        sheet.port(name, "metal3", VGA_EDGE - 3.0, track[0], VGA_EDGE, track[1])

    # the halves' tracks cross in the middle: out_n from the left outer to the right inner on metal3,
    # out_p from the left inner to the right outer on metal2
    sheet.box("metal3", -3.0, VGA_OUTER[0], -1.0, VGA_OUTER[1])
    sheet.box("metal3", -1.0, VGA_INNER[0], 1.0, VGA_OUTER[1])
    sheet.box("metal3", 1.0, VGA_INNER[0], 3.0, VGA_INNER[1])
    sheet.stack("metal2", "metal3", -4.0, VGA_INNER[0], -3.0, VGA_INNER[1])
    sheet.box("metal2", -4.0, VGA_INNER[0], -2.0, VGA_INNER[1])
    sheet.box("metal2", -2.0, VGA_INNER[0], 2.0, VGA_OUTER[1])
    sheet.box("metal2", 2.0, VGA_OUTER[0], 4.0, VGA_OUTER[1])
    sheet.stack("metal2", "metal3", 3.0, VGA_OUTER[0], 4.0, VGA_OUTER[1])
    sheet.port("out_n", "metal3", VGA_EDGE - 3.0, VGA_INNER[0], VGA_EDGE, VGA_INNER[1])
    sheet.port("out_p", "metal3", VGA_EDGE - 3.0, VGA_OUTER[0], VGA_EDGE, VGA_OUTER[1])
    sheet.port("in_n", "metal3", 4.5, VGA_IN[0], 6.5, VGA_IN[1])
    sheet.port("in_p", "metal3", -6.5, VGA_IN[0], -4.5, VGA_IN[1])

    # rep line up the middle to the replica load and its capacitor
    sheet.box("metal4", -0.5, 16.2, 0.5, VGA_CREP - 1.3)
    sheet.stack("metal3", "metal4", -0.5, 16.2, 0.5, 16.8)
    sheet.port("rep", "metal4", -0.5, 17.0, 0.5, 19.0)
    left, right = horizontal_resistor(sheet, "rsil", 0.5, 94, -94.2, VGA_RREP)
    sheet.box("metal1", right[0], VGA_RREP - 0.1, 0.6, VGA_RREP + 0.6)
    sheet.stack("metal1", "metal4", -0.3, VGA_RREP - 0.1, 0.6, VGA_RREP + 0.6)
    sheet.box("metal1", -96.0, VGA_RREP - 0.1, left[2], VGA_RREP + 0.6)
    sheet.stack("metal1", "metal5", -96.0, VGA_RREP - 0.1, -94.6, VGA_RREP + 0.6)
    sheet.port("vcc", "metal5", -96.0, VGA_RREP - 0.1, -94.6, VGA_RREP + 0.6)
    crep = Mim(sheet, 26, -13.0, VGA_CREP)
    crep.top_tap(0.0, VGA_CREP - 1.8)
    crep.top_lead(-0.9, VGA_CREP - 2.7, 0.9, VGA_CREP + 0.5)

    # ground on the capacitor's bottom plate, with a substrate tie under its tab
    crep.bottom_lead(-13.6, VGA_CREP - 2.8, -10.6, VGA_CREP)
    sheet.place(sheet.device("ptap1", w="1u", l="1u"), -12.6, VGA_CREP - 2.6)
    sheet.stack("metal1", "metal5", -12.52, VGA_CREP - 2.52, -11.68, VGA_CREP - 1.68)
    sheet.port("gnd", "metal5", -13.6, VGA_CREP + 23.6, -10.6, VGA_CREP + 26.6)
    return sheet


# each block in a layout of its own, written as build/gds/NAME.gds
def main():
    os.makedirs(OUTPUT, exist_ok=True)
    for draw in (draw_dac, draw_adder_load, draw_vga):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        sheet = draw(layout)
        layout.write(os.path.join(OUTPUT, sheet.cell.name + ".gds"))


main()
