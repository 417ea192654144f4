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

# the kit's smallest mim, 1.3 um2 (MIM.a, MIM.f), and its shortest rppd (Rppd.e) at about the
# schematic's 10 ohm (10.0 against 10.2 ohm in the kit's model)
NEUTRAL_SIDE = 1.15
PORT_RESISTOR = (20.0, 0.5)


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

    def port(self, name, metal, x1, y1=None, x2=None, y2=None):
        if isinstance(x1, pya.DBox):
            x1, y1, x2, y2 = x1.left, x1.bottom, x1.right, x1.top
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.layer(metal)).insert(box)
        self.pins[name] = (metal, box)
        if self.ports:
            self.cell.shapes(self.layer(metal, 2)).insert(box)
            self.cell.shapes(self.layer(metal, 2)).insert(pya.DText(name, pya.DTrans(box.center())))
            self.text(name, metal, box.center().x, box.center().y)

    def insert(self, block, x, y, mirror=False, rotation=0):
        """a block's cell placed here, mirrored about its own x = 0 where asked"""
        trans = pya.DTrans(2, True, snap(x), snap(y)) if mirror else pya.DTrans(rotation, False, snap(x), snap(y))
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


# npn13G2 with its emitters along x about xc, straps per emitter; a flipped one has its collector below
class Hbt:
    def __init__(self, sheet, nx, xc, y, flip=False):
        self.sheet, self.nx, self.xc, self.y = sheet, nx, xc, y
        self.sign = -1 if flip else 1
        x0 = xc - 0.925 * (nx - 1)
        self.placed = sheet.place(sheet.device("npn13G2", Nx=nx), x0, y, 0, flip)
        metal1 = sorted(self.placed.boxes("metal1"), key=lambda b: self.sign * b[1])
        self.base_bar, self.collector_bar = metal1[0], metal1[-1]
        self.emitter_bar = self.placed.boxes("metal2")[0]
        self.emitters = [x0 + 1.85 * k for k in range(nx)]
        self.left, self.right = x0 - 3.35, self.emitters[-1] + 3.35

    def span(self, near, far):
        return tuple(sorted((self.y + self.sign * near, self.y + self.sign * far)))

    def base_pad(self, side=-1, top="metal2", width=1.0, reach=2.2):
        x = self.emitters[0] - reach if side < 0 else self.emitters[-1] + reach
        low, high = self.span(-0.9, -1.5)
        pad = (x - width / 2, low, x + width / 2, high)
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

    def collectors_on_metal1(self, bottom, top, width):
        """collector straps on metal1 straight out to a metal3 track, under any track on the way"""
        bar = self.collector_bar[1] if self.sign > 0 else self.collector_bar[3]
        far = top if self.sign > 0 else bottom
        for x in self.emitters:
            self.sheet.box("metal1", x - width / 2, bar, x + width / 2, far)
            self.sheet.stack("metal1", "metal3", x - width / 2, bottom, x + width / 2, top)

    def emitters_to(self, bottom, top, width=1.0):
        """emitter straps back to a metal3 track"""
        far, bar = (bottom, self.emitter_bar[3]) if self.sign > 0 else (top, self.emitter_bar[1])
        for x in self.emitters:
            self.sheet.box("metal2", x - width / 2, far, x + width / 2, bar)
            self.sheet.stack("metal2", "metal3", x - width / 2, bottom, x + width / 2, top)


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


# an nmos with a pmos flipped over it, gates joined on the left, drains on the right; ties beyond the drains
class Stage:
    def __init__(self, sheet, x, y, nmos, pmos, gap):
        self.sheet = sheet
        self.lower = lower = Mos(sheet, nmos[0], nmos[1], nmos[2], x, y, length=nmos[3])
        self.upper = upper = Mos(sheet, pmos[0], pmos[1], pmos[2], x, lower.top + gap, flip=True, length=pmos[3])
        self.gate = (lower.gate[0], lower.gate[1], lower.gate[2], upper.gate[3])
        sheet.box("metal2", *self.gate)
        right = max(lower.right, upper.right)
        self.out = (right + 0.4, lower.drain[1], right + 1.0, upper.drain[3])
        sheet.box("metal2", *self.out)
        for drain in (lower.drain, upper.drain):
            sheet.box("metal2", drain[0], drain[1], self.out[2], drain[3])

        # substrate tie on the nmos source, well tie on the pmos source
        thick = pmos[0].endswith("HV")
        enclosure = 0.62 if thick else 0.31
        tap = right + 1.6
        sheet.place(sheet.device("ptap1", w="1u", l="1u"), tap, lower.bottom)
        sheet.stack("metal1", "metal2", tap + 0.08, lower.bottom + 0.08, tap + 0.92, lower.bottom + 0.92)
        sheet.box("metal2", lower.source[2] - 0.1, lower.source[1], tap + 0.92, lower.source[3])
        sheet.place(sheet.device("ntap1", w="1u", l="1u"), tap, upper.top - 1.0)
        sheet.stack("metal1", "metal2", tap + 0.08, upper.top - 0.92, tap + 0.92, upper.top - 0.08)
        sheet.box("metal2", upper.source[2] - 0.1, upper.source[1], tap + 0.92, upper.source[3])
        sheet.box("nwell", upper.left - enclosure, upper.bottom - enclosure, tap + 1.0 + enclosure, upper.top + enclosure)
        if thick:
            sheet.box("thickox", lower.left - 0.34, lower.bottom - 0.9, tap + 1.0 + enclosure + 0.34, upper.top + 0.9)
        self.right = tap + 1.0 + enclosure

    def source_to(self, mos, bottom, top):
        """a source strap to a metal3 line above or below it"""
        middle = (mos.left + mos.right) / 2
        strap = mos.source
        self.sheet.box("metal2", middle - 0.3, min(bottom, strap[1]), middle + 0.3, max(top, strap[3]))
        self.sheet.stack("metal2", "metal3", middle - 0.3, bottom, middle + 0.3, top)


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
Y_RESISTOR = Y_SWITCH + 11.5
Y_NPN = Y_RESISTOR + 8.5
BASE_BUS = (Y_NPN - 1.6, Y_NPN - 0.8)
GROUND_BUS = (Y_SWITCH - 0.3, Y_SWITCH + 2.3)
TRACKS = {
    "cr": (48.0, 49.0),
    "ib": (49.8, 50.8),
    "cf": (51.6, 52.6),
    "tail_s": (53.6, 57.6),
    "tail_d": (58.6, 62.6),
}
# the reference capacitor sits this far above the rows, clear of the unit switches' 10 um fingers
CAP_Y = 48.0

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
    unit = dict(pitch=12.0, nx=2, resistor=(6, 1.3), switch=(30, 3))
    keep = dict(pitch=10.0, nx=1, resistor=(1, 2.4), switch=(4, 1))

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

    risers = []
    for name in ["dummy"] + ARRAY + ["dummy"]:
        column = DacColumn(sheet, x, **unit)
        x += unit["pitch"]
        if name == "dummy":
            column.ground_all()
            continue
        risers.append((column.switch.gate[0], column.switch.gate[2]))
        # inner nets named as in the schematic, so that benches can probe each unit
        sheet.label(f"xarray/e{name}", "metal2", column.xc, Y_RESISTOR + 2.5)
        sheet.label(f"xarray/s{name}", "metal2", column.xc, column.switch.drain[3] + 0.3)
        column.collector_to("tail_s" if name[0] == "s" else "tail_d")
        column.base_to_bus()
        column.gate_to("m" + name[1] + ("" if name[0] == "s" else "n"))

    keep_d = DacColumn(sheet, x, **keep)
    keep_d.collector_to("tail_d")
    keep_d.base_to_bus()
    keep_d.gate_to("vddl")
    x += keep["pitch"]

    # replica, its collector resistor above it
    replica = DacColumn(sheet, x, 10.0, 1, resistor=(2, 1.63), switch=(10, 1))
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
    switch = Mos(sheet, "nmos", 2.15, 1, rsil[1][2] + 1.9, ROW_SWITCH)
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
    # the inverters' input and output risers cross the lines on metal2, so each keeps clear of the units' gate risers
    def clear(x):
        spans = ((x - 1.5, x - 0.1), (x + 1.4, x + 3.7))
        return all(high < low_riser or low > high_riser for low, high in spans for low_riser, high_riser in risers)

    x = end[2] + 4.0
    for name, pmos, nmos in [("m0", (4, 2), (2, 1)), ("m1", (4, 2), (2, 1)), ("m2", (8, 4), (4, 2))]:
        while not clear(x):
            x += 0.5
        inverter(sheet, x, pmos, nmos, name)
        x += 7.0

    # reference decoupling, top plate to ib through TopMetal1
    sheet.place(sheet.device("cmim", w="10u", l="10u"), -15.5, CAP_Y)
    sheet.box("topmetal1", -5.46, CAP_Y + 3.0, -1.0, CAP_Y + 7.0)
    sheet.cuts("topvia1", -2.5, CAP_Y + 4.79, -2.08, CAP_Y + 5.21, 0.42, 0.42)
    sheet.box("metal5", -2.8, CAP_Y + 4.5, -1.8, CAP_Y + 5.5)
    sheet.stack("metal4", "metal5", -2.8, CAP_Y + 4.5, -1.8, CAP_Y + 5.5)
    sheet.box("metal4", -2.8, TRACKS["ib"][0], -1.8, CAP_Y + 5.5)
    sheet.stack("metal3", "metal4", -2.8, TRACKS["ib"][0], -1.8, TRACKS["ib"][1])
    sheet.box("metal5", -14.0, CAP_Y - 4.0, -11.0, CAP_Y - 0.5)
    sheet.stack("metal4", "metal5", -14.0, CAP_Y - 4.0, -11.0, CAP_Y - 2.0)

    # ground: rail, bus over the switches, joined at both ends
    left, right_end = -14.0, right + 6.0
    sheet.box("metal3", left, RAIL[0], right_end, RAIL[1])
    sheet.box("metal3", left, GROUND_BUS[0], right_end, GROUND_BUS[1])
    for x1 in (left, right_end - 3.0):
        sheet.box("metal4", x1, RAIL[0], x1 + 3.0, CAP_Y - 2.0 if x1 == left else GROUND_BUS[1])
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


# vga rows and tracks in um; its tail_d track lies on the dac's and its tail_s track is tied to the dac's on metal4
# the upper row is flipped and its substrate ring abuts the lower row's, so both rows' collectors meet the output
# tracks between them
VGA_TAIL_D = (0.0, 4.0)
VGA_TAIL_S = (5.0, 9.0)
VGA_IN = (12.9, 13.4)
VGA_ROW = 15.5
# the output tracks are narrow and 2.6 um apart to keep the summing nets' coupling low, the tap track between them
VGA_INNER = (16.77, 17.97)
VGA_TAP = (18.87, 19.67)
VGA_OUTER = (20.57, 21.77)
VGA_ROW_UPPER = 23.06
VGA_IN_UPPER = (25.1, 25.6)
VGA_TAIL_S_UPPER = (26.7, 28.7)
VGA_TAIL_D_UPPER = (29.3, 31.3)
VGA_RREP = 32.0
VGA_CREP = 36.0
VGA_REP_BAR = (9.3, 9.8)
VGA_BIAS = 9.83
VGA_NEUTRAL = (3.4, 20.2)

# one half from the middle out, one-emitter devices sharing their substrate rings: signal (s) to this half's
# output on the inner track and dump (d) to the tap, each kind centred on the half in both rows
# a column holds one kind, because a lower strap to the tap would cross an upper strap to the inner track
VGA_PITCH = 5.8
VGA_FIRST = 12.35
VGA_LOWER = "sdsddsds"
VGA_UPPER = "sdsddsds"
VGA_STRAP = 0.5
# the tap tracks stop short of the output crossing in the middle, where the tank's centre lands
# the tap carries up to 5.7 ma a half at fast_hot against 2 ma/um, so a metal5 strap as wide as the gap between the
# output tracks carries it into a metal5 bridge over the crossing, from x1 to x2 of each half and between y1 and y2,
# clear of the neutralising mims' bottom plates above and the core's replica line below
VGA_TAP_START = 4.6
VGA_TAP_END = 48.0
VGA_TAP_STRAP = (VGA_INNER[1], VGA_OUTER[0])
VGA_TAP_BRIDGE = (5.6, 6.6, 16.35, 19.35)
VGA_EDGE = 57.15
VGA_TAIL_TIES = (-54.0, -20.0, 20.0, 54.0)

# the upper tails fed from the lower ones on metal4, one riser each near the middle of the half, because every
# riser crosses both output tracks
VGA_RISERS = [(31.8, VGA_TAIL_S, VGA_TAIL_S_UPPER), (37.6, VGA_TAIL_D, VGA_TAIL_D_UPPER)]
VGA_RISER = 1.0


# the half on in_n, drawn once and mirrored for in_p; its neutralising mim ties its input to its outer track
def draw_vga_half(layout):
    sheet = Sheet(layout, "vga_half", ports=False)
    rows = [(VGA_LOWER, VGA_ROW, False, VGA_IN, VGA_TAIL_S, VGA_TAIL_D),
            (VGA_UPPER, VGA_ROW_UPPER, True, VGA_IN_UPPER, VGA_TAIL_S_UPPER, VGA_TAIL_D_UPPER)]
    for kinds, row, flip, base, tail_s, tail_d in rows:
        for column, kind in enumerate(kinds):
            hbt = Hbt(sheet, 1, VGA_FIRST + column * VGA_PITCH, row, flip)
            pad = hbt.base_pad(-1, width=VGA_STRAP, reach=1.6)
            sheet.box("metal2", pad[0], min(pad[1], base[0]), pad[2], max(pad[3], base[1]))
            sheet.stack("metal2", "metal3", pad[0], base[0], pad[2], base[1])
            hbt.collectors_on_metal1(*(VGA_INNER if kind == "s" else VGA_TAP), VGA_STRAP)
            if kind == "d":
                x = hbt.emitters[0]
                sheet.stack("metal3", "metal5", x - VGA_STRAP / 2, VGA_TAP[0], x + VGA_STRAP / 2, VGA_TAP[1])
            hbt.emitters_to(*(tail_s if kind == "s" else tail_d), VGA_STRAP)
        sheet.box("metal3", 1.0, base[0], pad[2] + 0.5, base[1])
    for track in (VGA_INNER, VGA_OUTER):
        sheet.box("metal3", 3.0, track[0], VGA_EDGE, track[1])
    sheet.box("metal3", VGA_TAP_START, VGA_TAP[0], VGA_TAP_END, VGA_TAP[1])
    sheet.box("metal5", VGA_TAP_BRIDGE[0], VGA_TAP_STRAP[0], VGA_TAP_END, VGA_TAP_STRAP[1])
    for track in (VGA_TAIL_S_UPPER, VGA_TAIL_D_UPPER):
        sheet.box("metal3", VGA_FIRST - 4.0, track[0], VGA_EDGE, track[1])

    for x, lower, upper in VGA_RISERS:
        left, right = x - VGA_RISER / 2, x + VGA_RISER / 2
        sheet.stack("metal3", "metal4", left, lower[0], right, lower[1])
        sheet.box("metal4", left, lower[0], right, upper[1])
        sheet.stack("metal3", "metal4", left, upper[0], right, upper[1])

    # base bias from rep, its lower end on a bar that meets the other half's at the rep line
    placed = sheet.place(sheet.device("rppd", w="0.5u", l="4u"), 3.5, VGA_BIAS)
    low, high = sorted(placed.pins(), key=lambda b: b[1])
    sheet.stack("metal1", "metal2", *high)
    sheet.box("metal2", high[0], VGA_IN[0], high[2], high[3])
    sheet.stack("metal2", "metal3", high[0], VGA_IN[0], high[2], VGA_IN[1])
    sheet.box("metal1", -0.5, VGA_REP_BAR[0], low[2], VGA_REP_BAR[1])
    sheet.stack("metal1", "metal4", -0.5, VGA_REP_BAR[0], 0.5, VGA_REP_BAR[1])

    # input riser on metal4 to both base tracks, where the feed from below lands and the mim's top plate comes down
    sheet.box("metal4", 1.5, VGA_IN[0], 2.5, VGA_IN_UPPER[1])
    sheet.stack("metal3", "metal4", 1.5, VGA_IN[0], 2.5, VGA_IN[1])
    sheet.stack("metal3", "metal4", 1.5, VGA_IN_UPPER[0], 2.5, VGA_IN_UPPER[1])

    # neutralisation, its bottom plate on the outer track and its top plate beside the input riser
    mim = Mim(sheet, NEUTRAL_SIDE, *VGA_NEUTRAL)
    sheet.stack("metal3", "metal5", 3.5, VGA_OUTER[0], 4.5, VGA_OUTER[1])
    middle = ((mim.x1 + mim.x2) / 2, (mim.y1 + mim.y2) / 2)
    mim.top_tap(2.0, middle[1])
    mim.top_lead(2.0, middle[1] - 0.82, middle[0] + 0.82, middle[1] + 0.82)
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

    # the tap tracks bridged on metal5 beside the neutralising mims' bottom plates, the tap's pin in the middle
    for side in (-1, 1):
        x1, x2 = sorted((side * VGA_TAP_BRIDGE[0], side * VGA_TAP_BRIDGE[1]))
        sheet.stack("metal3", "metal5", x1, VGA_TAP[0], x2, VGA_TAP[1])
    sheet.box("metal5", -VGA_TAP_BRIDGE[1], VGA_TAP_BRIDGE[2], VGA_TAP_BRIDGE[1], VGA_TAP_BRIDGE[3])
    sheet.port("tap", "metal5", -1.0, VGA_TAP_BRIDGE[2], 1.0, VGA_TAP_BRIDGE[3])
    sheet.port("out_n", "metal3", VGA_EDGE - 3.0, VGA_INNER[0], VGA_EDGE, VGA_INNER[1])
    sheet.port("out_p", "metal3", VGA_EDGE - 3.0, VGA_OUTER[0], VGA_EDGE, VGA_OUTER[1])
    sheet.port("in_n", "metal3", 4.5, VGA_IN[0], 6.5, VGA_IN[1])
    sheet.port("in_p", "metal3", -6.5, VGA_IN[0], -4.5, VGA_IN[1])

    # rep line up the middle to the replica load and its capacitor
    sheet.box("metal4", -0.5, VGA_REP_BAR[0], 0.5, VGA_CREP - 1.3)
    sheet.port("rep", "metal4", -0.5, 17.0, 0.5, 19.0)
    left, right = horizontal_resistor(sheet, "rsil", 0.5, 94, -94.2, VGA_RREP)
    sheet.box("metal1", right[0], VGA_RREP - 0.1, 0.6, VGA_RREP + 0.6)
    sheet.stack("metal1", "metal4", -0.3, VGA_RREP - 0.1, 0.6, VGA_RREP + 0.6)
    sheet.box("metal1", -96.0, VGA_RREP - 0.1, left[2], VGA_RREP + 0.6)
    sheet.stack("metal1", "metal5", -96.0, VGA_RREP - 0.1, -94.6, VGA_RREP + 0.6)
    sheet.port("vcc", "metal5", -96.0, VGA_RREP - 0.1, -94.6, VGA_RREP + 0.6)
    crep = Mim(sheet, 26, -13.0, VGA_CREP)
    crep.top_tap(0.0, VGA_CREP - 1.8)
    crep.top_lead(-0.9, VGA_CREP - 2.7, 0.9, VGA_CREP + 1.5)

    # ground on the capacitor's bottom plate, with a substrate tie under its tab
    crep.bottom_lead(-13.6, VGA_CREP - 2.8, -10.6, VGA_CREP)
    sheet.place(sheet.device("ptap1", w="1u", l="1u"), -12.6, VGA_CREP - 2.6)
    sheet.stack("metal1", "metal5", -12.52, VGA_CREP - 2.52, -11.68, VGA_CREP - 1.68)
    sheet.port("gnd", "metal5", -13.6, VGA_CREP + 23.6, -10.6, VGA_CREP + 26.6)
    return sheet


# cb buffer rows in um from the ground rail; the i half lies at x < 0 and the q half is its mirror image
CB_RAIL = (0.0, 1.5)
CB_SINK_RESISTOR = 2.6
CB_SINK = 6.2
CB_MB = (5.0, 5.6)
CB_PORT_RESISTOR = 11.0
CB_EMITTER_TOP = 15.5
CB_QUAD = 17.5
CB_BIA = (14.6, 15.3)
CB_BIB = (17.2, 17.9)
CB_CI_P = (20.6, 22.1)
CB_CI_N = (22.9, 24.4)
CB_LOAD = 26.2
CB_RAIL_I = (29.13, 30.4)
CB_DIODE = 34.0
CB_VCC = (37.0, 38.5)
CB_SIGN = (38.8, 39.3)
CB_GROUND = (39.6, 40.3)
CB_STAGE = 42.0
CB_DRIVE = (43.0, 43.7)
CB_VDDL = (49.0, 49.6)
CB_VON = (60.4, 61.2)
CB_SIA = (61.6, 62.2)
CB_SIB = (62.6, 63.2)
CB_TOP = 82.0
CB_VCC_BRIDGE = (CB_TOP + 47.0, CB_TOP + 48.0)

# the dacs end at +-CB_HALF, and each vga's middle sits CB_VGA from the buffer's, its input track at CB_VI
CB_HALF = 75.0
CB_VGA = -153.0
VGA_Y = TRACKS["tail_d"][1] + 1.0
CB_VI = (VGA_IN[0] + VGA_Y, VGA_IN[1] + VGA_Y)
# the collector lines to the coupling mims run 5 um apart to keep the pair's coupling low
CB_LINE_P = (6.0, 7.64)
CB_LINE_N = (12.78, 14.42)

# the quad from the outside in: both devices of a port side by side, the collector pair interleaved
CB_QUAD_DEVICES = [(-52.5, "ipa", CB_CI_P, "bia"), (-42.0, "ipb", CB_CI_N, "bib"),
                   (-31.5, "ina", CB_CI_P, "bib"), (-21.0, "inb", CB_CI_N, "bia")]
CB_PORTS = [("ip", "eip", -47.25, -73.0), ("in", "ein", -26.25, -13.0)]
CB_LOADS = [(-47.25, CB_CI_P), (-26.25, CB_CI_N)]


def draw_cb_half(layout):
    sheet = Sheet(layout, "cbbuf_half", ports=False)

    # port resistor over its emitter node, emitter sink beside it
    for port, node, xc, sink_x in CB_PORTS:
        placed = sheet.place(sheet.device("rppd", w=f"{PORT_RESISTOR[0]:g}u", l=f"{PORT_RESISTOR[1]:g}u"),
                             xc - PORT_RESISTOR[0] / 2, CB_PORT_RESISTOR)
        outer, node_end = sorted(placed.pins(), key=lambda b: b[1])
        sheet.stack("metal1", "metal5", *outer)
        sheet.box("metal5", xc - 4.0, CB_RAIL[0], xc + 4.0, outer[3])
        sheet.pins[port] = ("metal5", pya.DBox(xc - 4.0, CB_RAIL[0], xc + 4.0, CB_RAIL[0] + 2.0))
        sheet.stack("metal1", "metal3", *node_end)
        span = (xc - PORT_RESISTOR[0] / 2, xc + PORT_RESISTOR[0] / 2)
        sheet.box("metal3", span[0], node_end[1], span[1], CB_EMITTER_TOP)
        sheet.label(node, "metal3", xc, CB_EMITTER_TOP - 1.0)

        sink = Mos(sheet, "nmos", 32.1, 15, sink_x, CB_SINK, length=0.3)
        sheet.stack("metal2", "metal3", *sink.gate)
        middle = (sink.left + sink.right) / 2
        placed = sheet.place(sheet.device("rppd", w="6u", l="1.3u"), middle - 3.0, CB_SINK_RESISTOR)
        low, high = sorted(placed.pins(), key=lambda b: b[1])
        sheet.stack("metal1", "metal3", *low)
        sheet.box("metal3", middle - 1.0, CB_RAIL[0], middle + 1.0, low[3])
        sheet.stack("metal1", "metal2", *high)
        sheet.box("metal2", middle - 0.5, high[1], middle + 0.5, sink.source[3])
        sheet.label("s" + node[1:], "metal2", middle, high[3] + 0.6)

        # drain round to the emitter node on metal3
        sheet.stack("metal2", "metal3", *sink.drain)
        inward = sink_x < xc
        column = (span[0] - 1.75, span[0] - 0.75) if inward else (span[1] + 0.75, span[1] + 1.75)
        sheet.box("metal3", min(sink.drain[0], column[0]), sink.drain[1], max(sink.drain[2], column[1]), sink.drain[3])
        sheet.box("metal3", column[0], sink.drain[1], column[1], node_end[1] + 0.9)
        if inward:
            sheet.box("metal3", column[0], node_end[1], span[0], node_end[1] + 0.9)
        else:
            sheet.box("metal3", span[1], node_end[1], column[1], node_end[1] + 0.9)

        # substrate tie beside the degeneration resistor
        tap = middle + 3.6
        sheet.place(sheet.device("ptap1", w="1u", l="1u"), tap, CB_SINK_RESISTOR)
        sheet.stack("metal1", "metal3", tap + 0.08, CB_SINK_RESISTOR + 0.08, tap + 0.92, CB_SINK_RESISTOR + 0.92)
        sheet.box("metal3", tap + 0.08, CB_RAIL[0], tap + 0.92, CB_SINK_RESISTOR + 0.92)

    # sink gates on one line across the buffer
    sheet.box("metal3", CB_PORTS[0][3] - 1.2, CB_MB[0], 0.0, CB_MB[1])

    # quad: emitters down to the port nodes, bases out to their lines, collectors up to the pair
    for xc, name, collector, base in CB_QUAD_DEVICES:
        hbt = Hbt(sheet, 2, xc, CB_QUAD)
        hbt.emitters_to(CB_EMITTER_TOP - 1.0, CB_EMITTER_TOP - 0.1)
        pad = hbt.base_pad(-1, "metal4")
        line = CB_BIA if base == "bia" else CB_BIB
        sheet.box("metal4", pad[0], min(pad[1], line[0]), pad[2], max(pad[3], line[1]))
        hbt.collectors(*collector)
    sheet.box("metal4", -58.5, CB_BIA[0], -23.6, CB_BIA[1])
    sheet.box("metal4", -45.7, CB_BIB[0], -25.7, CB_BIB[1])
    for track in (CB_CI_P, CB_CI_N):
        sheet.box("metal3", -74.0, track[0], -16.5, track[1])

    # collector loads from the rail
    for xc, track in CB_LOADS:
        placed = sheet.place(sheet.device("rppd", w="4u", l="2.8u"), xc - 2.0, CB_LOAD)
        low, high = sorted(placed.pins(), key=lambda b: b[1])
        sheet.stack("metal1", "metal2", *low)
        sheet.box("metal2", xc - 0.35, track[0], xc + 0.35, low[3])
        sheet.stack("metal2", "metal3", xc - 0.35, track[0], xc + 0.35, track[1])
        sheet.stack("metal1", "metal3", *high)
    sheet.box("metal3", -76.0, CB_RAIL_I[0], -23.0, CB_RAIL_I[1])

    # rail diode, base and collector on vcc
    diode = Hbt(sheet, 4, -36.75, CB_DIODE)
    diode.emitters_to(CB_RAIL_I[0] + 0.05, CB_RAIL_I[1])
    pad = diode.base_pad(-1)
    sheet.box("metal2", pad[0], pad[1], pad[2], CB_VCC[1])
    sheet.stack("metal2", "metal3", pad[0], CB_VCC[0], pad[2], CB_VCC[1])
    diode.collectors(*CB_VCC)
    sheet.box("metal3", pad[0], CB_VCC[0], -29.0, CB_VCC[1])
    sheet.stack("metal3", "metal4", -30.0, CB_VCC[0], -29.2, CB_VCC[1])
    sheet.box("metal4", -30.0, CB_VCC[0], -29.2, CB_VCC_BRIDGE[1])

    # base-line drivers: the push-pulls on the outside, the sign complement and its copy between them
    hv_n, hv_p = ("nmosHV", 20, 4, 0.45), ("pmosHV", 60, 6, 0.45)
    lv_n, lv_p = ("nmos", 2, 1, 0.13), ("pmos", 4, 2, 0.13)
    drive_a = Stage(sheet, -55.0, CB_STAGE, hv_n, hv_p, 1.6)
    first = Stage(sheet, -44.0, CB_STAGE, lv_n, lv_p, 1.2)
    second = Stage(sheet, -37.0, CB_STAGE, lv_n, lv_p, 1.2)
    drive_b = Stage(sheet, -29.0, CB_STAGE, hv_n, hv_p, 1.6)
    for stage in (drive_a, first, second, drive_b):
        stage.source_to(stage.lower, *CB_GROUND)
    for stage in (drive_a, drive_b):
        stage.source_to(stage.upper, *CB_VON)
    for stage in (first, second):
        stage.source_to(stage.upper, *CB_VDDL)
    sheet.box("metal3", -62.0, CB_GROUND[0], -20.0, CB_GROUND[1])
    sheet.box("metal3", -56.0, CB_VON[0], 0.0, CB_VON[1])
    sheet.box("metal3", -44.5, CB_VDDL[0], 0.0, CB_VDDL[1])
    sheet.pins["vddl"] = ("metal3", pya.DBox(-36.0, CB_VDDL[0], -34.0, CB_VDDL[1]))
    sheet.label("von", "metal3", -10.0, (CB_VON[0] + CB_VON[1]) / 2)

    # sign lines over the stages
    for stage, line in ((drive_a, CB_SIA), (second, CB_SIB), (drive_b, CB_SIB)):
        gate = stage.gate
        sheet.box("metal2", gate[0], gate[1], gate[2], line[1])
        sheet.stack("metal2", "metal3", gate[0], line[0], gate[2], line[1])
    # the complements rise on metal4, clear of the links from the pmos sources to their well ties
    for stage, line in ((first, CB_SIB), (second, CB_SIA)):
        out = stage.out
        sheet.stack("metal2", "metal4", out[0], out[3] - 0.7, out[2], out[3])
        sheet.box("metal4", out[0], out[3] - 0.7, out[2], line[1])
        sheet.stack("metal3", "metal4", out[0], line[0], out[2], line[1])
    sheet.box("metal3", drive_a.gate[0], CB_SIA[0], second.out[2], CB_SIA[1])
    sheet.box("metal3", first.out[0], CB_SIB[0], drive_b.gate[2], CB_SIB[1])
    sheet.label("sia", "metal3", -47.0, (CB_SIA[0] + CB_SIA[1]) / 2)
    sheet.label("sib", "metal3", -33.0, (CB_SIB[0] + CB_SIB[1]) / 2)

    # sign input from the bottom edge on metal4
    gate = first.gate
    sheet.box("metal2", gate[0], CB_SIGN[0], gate[2], gate[3])
    sheet.stack("metal2", "metal3", gate[0], CB_SIGN[0], gate[2], CB_SIGN[1])
    sheet.box("metal3", -66.0, CB_SIGN[0], gate[2], CB_SIGN[1])
    sheet.stack("metal3", "metal4", -66.0, CB_SIGN[0], -65.0, CB_SIGN[1])
    sheet.box("metal4", -66.0, CB_RAIL[0], -65.0, CB_SIGN[1])
    sheet.pins["sign_i"] = ("metal4", pya.DBox(-66.0, CB_RAIL[0], -65.0, CB_RAIL[0] + 2.0))

    # ground line down to the rail, and up to the reservoir's bottom plate over the corridor
    sheet.stack("metal4", "metal5", -62.0, CB_GROUND[0], -60.0, CB_GROUND[1])
    sheet.box("metal5", -62.0, CB_GROUND[0], -60.0, CB_TOP)
    sheet.stack("metal3", "metal4", -62.0, CB_GROUND[0], -60.0, CB_GROUND[1])
    sheet.box("metal4", -62.0, CB_RAIL[0], -60.0, CB_GROUND[1])
    sheet.stack("metal3", "metal4", -62.0, CB_RAIL[0], -60.0, CB_RAIL[1])

    # base lines down to their tracks, line a round the outside of the quad
    for stage in (drive_a, drive_b):
        out = stage.out
        sheet.box("metal2", out[0], CB_DRIVE[0], out[2], out[1])
    out = drive_a.out
    sheet.stack("metal2", "metal3", out[0], CB_DRIVE[0], out[2], CB_DRIVE[1])
    sheet.box("metal3", -58.5, CB_DRIVE[0], out[2], CB_DRIVE[1])
    sheet.stack("metal3", "metal4", -58.5, CB_DRIVE[0], -57.8, CB_DRIVE[1])
    sheet.box("metal4", -58.5, CB_BIA[0], -57.8, 47.5)
    out = drive_b.out
    sheet.stack("metal2", "metal4", out[0], CB_DRIVE[0], out[2], CB_DRIVE[1])
    sheet.box("metal4", out[0], CB_BIB[0], out[2], 45.0)
    sheet.box("metal4", -45.7, CB_BIB[0], out[2], CB_BIB[1])
    sheet.label("bia", "metal4", -58.15, 30.0)
    sheet.label("bib", "metal4", (out[0] + out[2]) / 2, 30.0)

    # base-line bypass over the drivers
    bypass_a = Mim(sheet, 14, -56.0, 46.0)
    bypass_a.top_tap(-58.15, 47.0)
    bypass_a.top_lead(-58.15, 46.1, -54.9, 47.9)
    bypass_a.bottom_lead(-54.0, CB_GROUND[0], -53.0, 45.4)
    sheet.stack("metal3", "metal5", -54.0, CB_GROUND[0], -53.0, CB_GROUND[1])
    bypass_b = Mim(sheet, 14, -38.0, 46.0)
    sheet.box("metal4", -25.5, 44.0, out[2], 45.0)
    bypass_b.top_tap(-25.0, 44.5)
    bypass_b.top_lead(-25.9, 43.6, -24.1, 47.5)
    bypass_b.bottom_lead(-32.0, CB_GROUND[0], -31.0, 45.4)
    sheet.stack("metal3", "metal5", -32.0, CB_GROUND[0], -31.0, CB_GROUND[1])

    # collector pair up to topmetal1, on to the coupling mims under the vga's middle
    middle = CB_VGA
    sheet.stack("metal3", "metal5", -74.0, CB_CI_P[0], -72.5, CB_CI_P[1])
    sheet.stack("metal3", "metal5", -74.0, CB_CI_N[0], -72.5, CB_CI_N[1])
    sheet.box("metal5", -74.0, CB_CI_N[0], -70.5, CB_CI_N[1])
    sheet.box("metal5", -74.0, CB_LINE_P[0], -72.5, CB_CI_P[1])
    sheet.box("metal5", -72.0, CB_LINE_N[0], -70.5, CB_CI_N[1])
    for x, line in ((-73.25, CB_LINE_P), (-71.25, CB_LINE_N)):
        y = (line[0] + line[1]) / 2
        sheet.box("metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        sheet.cuts("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21, 0.42, 0.42)
    sheet.box("topmetal1", middle - 3.84, CB_LINE_P[0], -72.35, CB_LINE_P[1])
    sheet.box("topmetal1", middle + 2.2, CB_LINE_N[0], -70.35, CB_LINE_N[1])
    sheet.box("topmetal1", middle - 3.84, CB_LINE_P[0], middle - 2.2, 18.5)
    sheet.box("topmetal1", middle + 2.2, CB_LINE_N[0], middle + 3.84, 18.5)
    sheet.pins["ci_p"] = ("metal3", pya.DBox(-72.0, CB_CI_P[0], -70.0, CB_CI_P[1]))
    sheet.pins["ci_n"] = ("metal3", pya.DBox(-69.0, CB_CI_N[0], -67.0, CB_CI_N[1]))
    for side, name in ((-1, "vi_p"), (1, "vi_n")):
        mim = Mim(sheet, 26, middle + (1.5 if side > 0 else -27.5), 17.0)
        riser = (middle + side * 1.5, middle + side * 2.5)
        mim.bottom_lead(min(riser), mim.y2 + 0.6, max(riser), CB_VI[1])
        sheet.stack("metal4", "metal5", min(riser), CB_VI[0], max(riser), CB_VI[1])
        sheet.pins[name] = ("metal5", pya.DBox(min(riser), CB_VI[0], max(riser), CB_VI[1]))

    # rail capacitor, its bottom plate down to the ground rail
    rail = Mim(sheet, 36, -123.0, 17.0)
    sheet.box("metal3", -86.0, CB_RAIL_I[0], -76.0, CB_RAIL_I[1])
    middle = (CB_RAIL_I[0] + CB_RAIL_I[1]) / 2
    rail.top_tap(-85.4, middle, "metal3")
    rail.top_lead(-88.1, middle - 0.9, -85.4, middle + 0.9)
    sheet.pins["raili"] = ("metal3", pya.DBox(-80.0, CB_RAIL_I[0], -78.0, CB_RAIL_I[1]))
    rail.bottom_lead(-86.4, 16.4, -79.0, 18.0)
    sheet.stack("metal4", "metal5", -81.0, 16.4, -79.0, 18.0)
    sheet.box("metal4", -81.0, CB_RAIL[0], -79.0, 18.0)
    sheet.stack("metal3", "metal4", -81.0, CB_RAIL[0], -79.0, CB_RAIL[1])
    sheet.box("metal3", -82.0, CB_RAIL[0], 0.0, CB_RAIL[1])
    return sheet


CB_Q_NAMES = {"ip": "qp", "in": "qn", "eip": "eqp", "ein": "eqn", "sip": "sqp", "sin": "sqn", "ci_p": "cq_p",
              "ci_n": "cq_n", "bia": "bqa", "bib": "bqb", "raili": "railq", "vi_p": "vq_p", "vi_n": "vq_n",
              "sign_i": "sign_q", "sia": "sqa", "sib": "sqb"}

# reservoir mims over the middle, above the corridor that the summing lines take
CB_RESERVOIR = (-70.0, CB_TOP)
CB_PMOS_ROW = CB_TOP + 22.0
CB_PMOS_FINGER = 24.0
CB_NMOS_ROW = CB_TOP + 13.0
CB_IB = (CB_NMOS_ROW - 1.7, CB_NMOS_ROW - 0.6)


# on-level generator under the i side's reservoir: the pmos mirror in one row, its cascode, the replica
def draw_on_level(sheet):
    y = CB_PMOS_ROW
    outputs = [Mos(sheet, "pmosHV", 96, 4, x, y, length=1.0) for x in (-64.0, -54.0)]
    diode = Mos(sheet, "pmosHV", 24, 1, -40.0, y, length=1.0)
    pmos = outputs + [diode]
    finger = CB_PMOS_FINGER

    # gate line under the row, supply line over the sources, output line over the drains
    sheet.box("metal3", pmos[0].gate[0], y - 1.2, diode.right, y - 0.6)
    sheet.box("metal3", pmos[0].left + 1.4, y + 0.05, -27.08, y + 0.75)
    for mos in pmos:
        sheet.stack("metal2", "metal3", *mos.gate)
        sheet.stack("metal2", "metal3", *mos.source)
    sheet.box("metal3", outputs[0].drain[0], y + finger - 0.75, -11.5, y + finger - 0.05)
    for mos in outputs:
        sheet.stack("metal2", "metal3", *mos.drain)

    # the diode's drain back to its gate
    gate, drain = diode.gate, diode.drain
    sheet.box("metal2", gate[0], gate[1], gate[2], drain[3])
    sheet.box("metal2", gate[0], drain[1], drain[2], drain[3])

    # well tie strips between the outputs and right of the diode, each pmos within 20 um of one (LU.a)
    for x in (-57.5, -28.0):
        sheet.place(sheet.device("ntap1", w="1u", l=f"{finger - 2.0:g}u"), x, y + 1.0)
        sheet.box("metal1", x + 0.08, y + 0.05, x + 0.92, y + 1.5)
        sheet.stack("metal1", "metal3", x + 0.08, y + 0.05, x + 0.92, y + 0.75)
    sheet.box("metal3", -30.0, y + 0.05, -27.08, y + 0.75)
    sheet.box("nwell", -66.62, y - 0.62, -26.38, y + finger + 0.62)
    sheet.box("thickox", -66.9, y - 0.9, -26.1, y + finger + 0.9)

    # gate line down to the cascode's drain on metal4
    sheet.box("metal4", -68.2, CB_NMOS_ROW + 4.0, -67.4, y - 0.6)
    sheet.stack("metal3", "metal4", -68.2, y - 1.2, -67.4, y - 0.6)
    sheet.box("metal3", -68.2, y - 1.2, pmos[0].gate[2], y - 0.6)
    sheet.label("pg", "metal4", -67.8, CB_NMOS_ROW + 6.0)

    # supply line to the buffer's vcc riser
    sheet.stack("metal3", "metal4", -30.0, y + 0.05, -29.2, y + 0.75)

    # cascode from vddl, and the current leg from ib_cb under it
    cascode = Mos(sheet, "nmosHV", 20, 4, -66.0, CB_NMOS_ROW, length=0.45)
    sheet.box("thickox", cascode.left - 0.34, CB_NMOS_ROW - 0.9, cascode.right + 0.34, cascode.top + 0.52)
    sheet.stack("metal2", "metal3", *cascode.drain)
    sheet.box("metal3", -68.2, cascode.drain[1], cascode.drain[2], cascode.drain[3])
    sheet.stack("metal3", "metal4", -68.2, cascode.drain[1], -67.4, cascode.drain[3])
    leg = Mos(sheet, "nmos", 2.14, 1, -56.0, CB_NMOS_ROW, length=0.3)
    sheet.stack("metal2", "metal3", *cascode.source)
    sheet.stack("metal2", "metal3", *leg.drain)
    sheet.box("metal3", cascode.source[0], cascode.source[1], leg.drain[2], cascode.source[3])
    sheet.box("metal3", leg.drain[0], cascode.source[1], leg.drain[2], leg.drain[3])
    sheet.label("mm", "metal3", leg.drain[0] + 0.1, cascode.source[1] + 0.3)
    placed = sheet.place(sheet.device("rppd", w="0.5u", l="1.55u"), -55.75, CB_NMOS_ROW - 4.0)
    low, high = sorted(placed.pins(), key=lambda b: b[1])
    sheet.stack("metal1", "metal2", *high)
    sheet.box("metal2", min(high[0], leg.source[0]), high[1], max(high[2], leg.source[2]), leg.source[3])
    sheet.stack("metal1", "metal5", low[0] - 0.2, low[1] - 0.7, low[2] + 0.2, low[3])

    # replica from von, its emitter resistor to ground
    replica = Hbt(sheet, 1, -40.0, CB_NMOS_ROW + 3.0)
    pad = replica.base_pad(-1)
    replica.collectors(CB_NMOS_ROW + 5.5, CB_NMOS_ROW + 6.3)
    sheet.box("metal2", pad[0], pad[1], pad[2], CB_NMOS_ROW + 6.3)
    sheet.stack("metal2", "metal3", pad[0], CB_NMOS_ROW + 5.5, pad[2], CB_NMOS_ROW + 6.3)
    sheet.box("metal3", pad[0], CB_NMOS_ROW + 5.5, -12.0, CB_NMOS_ROW + 6.3)
    placed = sheet.place(sheet.device("rppd", w="1u", l="2.95u"), -40.5, CB_NMOS_ROW - 4.5)
    low, high = sorted(placed.pins(), key=lambda b: b[1])
    sheet.stack("metal1", "metal2", *high)
    sheet.box("metal2", -40.4, high[1], -39.6, replica.emitter_bar[3])
    sheet.stack("metal1", "metal5", low[0] - 0.2, low[1] - 0.7, low[2] + 0.2, low[3])
    sheet.label("erep", "metal2", -40.0, high[3] + 0.3)

    # substrate ties to the reservoir's bottom plate
    for x in (-61.0, -47.0):
        sheet.place(sheet.device("ptap1", w="1u", l="1u"), x, CB_NMOS_ROW - 4.0)
        sheet.stack("metal1", "metal5", x + 0.08, CB_NMOS_ROW - 3.92, x + 0.92, CB_NMOS_ROW - 3.08)
    return cascode, leg


def draw_cbbuf(layout, cell_name="cbbuf", ports=True):
    half = draw_cb_half(layout)
    sheet = Sheet(layout, cell_name, ports)
    left = sheet.insert(half, 0, 0)
    right = sheet.insert(half, 0, 0, mirror=True)
    sheet.lift(half, left)
    sheet.lift(half, right, names=CB_Q_NAMES)

    # sink mirror in the middle: the feed resistor down to the sink gates, the diode beside it
    placed = sheet.place(sheet.device("rppd", w="0.5u", l="10u"), -0.25, 9.8)
    low, high = sorted(placed.pins(), key=lambda b: b[1])
    sheet.stack("metal1", "metal2", *low)
    sheet.box("metal2", -0.3, CB_MB[0], 0.3, low[3])
    sheet.stack("metal2", "metal3", -0.3, CB_MB[0], 0.3, CB_MB[1])
    sheet.label("mb", "metal3", 0.0, (CB_MB[0] + CB_MB[1]) / 2)
    sheet.stack("metal1", "metal2", *high)
    diode = Mos(sheet, "nmos", 2.14, 1, 3.0, 14.0, length=0.3)
    gate, drain = diode.gate, diode.drain
    sheet.box("metal2", gate[0], gate[1], gate[2], 20.5)
    sheet.box("metal2", gate[0], drain[1], drain[2], drain[3])
    sheet.box("metal2", -1.8, high[1], gate[2], 20.5)
    placed = sheet.place(sheet.device("rppd", w="0.5u", l="1.55u"), 3.0, 9.8)
    low, high = sorted(placed.pins(), key=lambda b: b[1])
    sheet.stack("metal1", "metal2", *high)
    source = diode.source
    sheet.box("metal2", min(high[0], source[0]), high[1], max(high[2], source[2]), source[3])
    sheet.label("sbn", "metal2", (source[0] + source[2]) / 2, high[3] + 0.3)
    sheet.stack("metal1", "metal4", low[0], low[1] - 0.4, low[2], low[3])
    sheet.box("metal4", low[0], CB_RAIL[0], low[2], low[3])
    sheet.stack("metal3", "metal4", low[0], CB_RAIL[0], low[2], CB_RAIL[1])

    # ib_cb from the bottom edge, and up past the corridor to the on-level leg
    sheet.stack("metal2", "metal5", -1.8, 19.9, -0.8, 20.5)
    sheet.box("metal4", -1.8, CB_RAIL[0], -0.8, 20.5)
    sheet.port("ib_cb", "metal4", -1.8, CB_RAIL[0], -0.8, CB_RAIL[0] + 2.0)

    # sink gate capacitor beside the mirror
    bypass = Mim(sheet, 10, 3.0, 22.0)
    bypass.top_tap(8.0, 20.3)
    bypass.top_lead(7.1, 19.4, 8.9, 22.5)
    sheet.box("metal4", 7.5, CB_MB[0], 8.5, 20.3)
    sheet.stack("metal3", "metal4", 7.5, CB_MB[0], 8.5, CB_MB[1])
    bypass.bottom_lead(12.0, 19.0, 13.6, 21.4)
    sheet.stack("metal4", "metal5", 12.0, 19.0, 13.0, 20.0)
    sheet.box("metal4", 12.0, CB_RAIL[0], 13.0, 20.0)
    sheet.stack("metal3", "metal4", 12.0, CB_RAIL[0], 13.0, CB_RAIL[1])

    # on-level generator and its reservoir, the top plates down to the von line on both sides
    cascode, leg = draw_on_level(sheet)
    for side in (-1, 1):
        mim = Mim(sheet, 56, CB_RESERVOIR[0] if side < 0 else -CB_RESERVOIR[0] - 56.0, CB_RESERVOIR[1])
        riser = side * 10.0
        inner = mim.x1 + 1.0 if side > 0 else mim.x2 - 1.0
        sheet.stack("metal3", "metal5", riser - 0.5, CB_VON[0] - 0.1, riser + 0.5, CB_VON[1] + 0.1)
        mim.top_tap(riser, (CB_VON[0] + CB_VON[1]) / 2, "metal5")
        mim.top_lead(riser - 0.9, CB_VON[0], riser + 0.9, CB_RESERVOIR[1] + 2.3)
        mim.top_lead(min(riser, inner), CB_RESERVOIR[1] + 0.5, max(riser, inner), CB_RESERVOIR[1] + 2.3)

    # the on-level's outputs to the reservoir's top plate on its right
    out = (CB_PMOS_ROW + CB_PMOS_FINGER - 0.75, CB_PMOS_ROW + CB_PMOS_FINGER - 0.05)
    sheet.stack("metal3", "metal4", -13.0, out[0], -11.5, out[1])
    sheet.box("metal4", -13.0, CB_NMOS_ROW + 5.5, -11.5, out[1])
    sheet.stack("metal3", "metal4", -13.0, CB_NMOS_ROW + 5.5, -12.0, CB_NMOS_ROW + 6.3)
    reservoir_top = (-11.5, CB_PMOS_ROW + 4.0)
    sheet.stack("metal4", "metal5", -12.0, reservoir_top[1] - 0.5, -11.0, reservoir_top[1] + 0.5)
    sheet.box("metal5", -12.0, reservoir_top[1] - 0.5, -11.0, reservoir_top[1] + 0.5)
    sheet.cuts("topvia1", -11.71, reservoir_top[1] - 0.21, -11.29, reservoir_top[1] + 0.21, 0.42, 0.42)
    sheet.box("topmetal1", -15.0, reservoir_top[1] - 0.9, -10.6, reservoir_top[1] + 0.9)
    sheet.label("von", "metal4", -12.25, CB_NMOS_ROW + 10.0)

    # ib_cb and vddl over the corridor, ib_cb on metal5 and vddl on metal4
    # everything on metal5 under a reservoir is its ground plate, so ib_cb goes under it on metal3
    gate = leg.gate
    sheet.box("metal5", -1.8, 19.9, -0.8, CB_IB[1])
    sheet.stack("metal3", "metal5", -1.8, CB_IB[0], -0.8, CB_IB[1])
    sheet.box("metal3", gate[0], CB_IB[0], -0.8, CB_IB[1])
    sheet.stack("metal2", "metal3", gate[0], CB_IB[0], gate[2], gate[3])
    sheet.box("metal2", gate[0], CB_IB[0], gate[2], gate[3])
    sheet.stack("metal3", "metal4", -33.8, CB_VDDL[0], -33.2, CB_VDDL[1])
    sheet.box("metal4", -33.8, CB_VDDL[0], -33.2, CB_NMOS_ROW - 6.0)
    sheet.box("metal4", cascode.gate[0], CB_NMOS_ROW - 6.6, -33.2, CB_NMOS_ROW - 6.0)
    sheet.box("metal4", cascode.gate[0], CB_NMOS_ROW - 6.6, cascode.gate[2], cascode.gate[3])
    sheet.stack("metal2", "metal4", *cascode.gate)

    # both halves' supply risers bridged over the top
    sheet.box("metal4", -30.0, CB_VCC_BRIDGE[0], 30.0, CB_VCC_BRIDGE[1])

    # ports of the halves
    for trans, names in ((left, {}), (right, CB_Q_NAMES)):
        for name, (metal, box) in half.pins.items():
            if name == "vddl" and names:
                continue
            sheet.port(names.get(name, name), metal, trans * box)
    sheet.port("vcc", "metal4", -1.0, CB_VCC_BRIDGE[0], 1.0, CB_VCC_BRIDGE[1])
    sheet.port("gnd", "metal3", 20.0, CB_RAIL[0], 22.0, CB_RAIL[1])
    return sheet


# core floorplan: the buffer in the middle, each dac with its right end at the buffer and its vga over it
CORE_DAC = CB_HALF + 258.0
CORE_VGA = (-CB_VGA, VGA_Y)
# the summing lines drop from the vgas' output tracks into the empty band below the reservoir plates, 6 um apart
# they stay 2 um wide, because each carries a whole vga's collector current
CORE_SUM_P = (VGA_Y + 12.4, VGA_Y + 14.4)
CORE_SUM_N = (VGA_Y + 4.4, VGA_Y + 6.4)
CORE_SUM_DROP = {"sum_p": 5.5, "sum_n": 1.5}
CORE_ADDER = (-5.5, VGA_OUTER[1] + VGA_Y + 1.9)
CORE_VCC = (CB_TOP + 58.0, CB_TOP + 60.0)
CORE_GROUND = (CB_TOP + 32.0, CB_TOP + 34.0)
CORE_ADDER_GROUND = (CB_TOP + 20.0, CB_TOP + 22.0)
# the replica line crosses the vga's lower row, between the input feeds' tops and the inner output track
CORE_REP = (VGA_Y + 15.2, VGA_Y + 16.1)

# the rest of the on-level reservoir: a 70 um plate in each corner beside a vga, the third beyond the q dac
RESERVOIR_SIDE = 70.0
RESERVOIR_Y = 68.5
RESERVOIR_CORNER = 251.5
RESERVOIR_END = 336.0
RESERVOIR_TOP = (128.0, 131.0)


def draw_core(layout):
    cbbuf = draw_cbbuf(layout, ports=False)
    vga = draw_vga(layout, ports=False)
    dac = draw_dac(layout, ports=False)
    adder = draw_adder_load(layout, ports=False)
    sheet = Sheet(layout, "core")
    sheet.insert(cbbuf, 0, 0)
    sheet.lift(cbbuf, pya.DTrans(), "xcb/")

    for side, branch in ((-1, "i"), (1, "q")):
        mirror = side > 0
        at_dac = sheet.insert(dac, side * CORE_DAC, 0, mirror)
        at_vga = sheet.insert(vga, side * CORE_VGA[0], CORE_VGA[1], mirror)
        sheet.lift(dac, at_dac, f"xdac{branch}/")
        # the vga's tail_d track sits on the dac's, its tail_s track reaches the dac's on metal4
        dac_s, dac_d = TRACKS["tail_s"], TRACKS["tail_d"]
        sheet.box("metal3", side * (CORE_VGA[0] - VGA_EDGE), dac_d[1], side * (CORE_VGA[0] + VGA_EDGE), VGA_Y)
        for x in VGA_TAIL_TIES:
            x = side * (CORE_VGA[0] + x)
            sheet.stack("metal3", "metal4", x - 1.0, dac_s[0], x + 1.0, dac_s[1])
            sheet.box("metal4", x - 1.0, dac_s[0], x + 1.0, VGA_Y + VGA_TAIL_S[1])
            sheet.stack("metal3", "metal4", x - 1.0, VGA_Y + VGA_TAIL_S[0], x + 1.0, VGA_Y + VGA_TAIL_S[1])
        names = {"tail_s": "ts" + branch, "tail_d": "td" + branch, "rep": "rep" + branch}
        for name, label in names.items():
            metal, box = vga.pins[name]
            box = at_vga * box
            sheet.label(label, metal, box.center().x, box.center().y)

        # the vga's tap, where the output tank's centre meets it
        metal, box = vga.pins["tap"]
        sheet.port("tap" + branch, metal, at_vga * box)

        # dac pins of the core
        pins = {"ib": "ib_" + branch, "m2": f"mag_{branch}2", "m1": f"mag_{branch}1", "m0": f"mag_{branch}0"}
        for name, pin in pins.items():
            metal, box = dac.pins[name]
            sheet.port(pin, metal, at_dac * box)

        # replica load: from the dac's rep pad up past the rail capacitor, over to the vga's rep line
        box = at_dac * dac.pins["rep"][1]
        x = box.center().x
        sheet.stack("metal3", "metal4", x - 0.5, box.bottom, x + 0.5, box.top)
        sheet.box("metal4", x - 0.5, box.bottom, x + 0.5, CORE_REP[1])
        sheet.stack("metal4", "metal5", x - 0.5, CORE_REP[0], x + 0.5, CORE_REP[1])
        rep = side * CORE_VGA[0]
        sheet.box("metal5", rep - 0.5, CORE_REP[0], x + 0.5 * side, CORE_REP[1])
        sheet.stack("metal4", "metal5", rep - 0.5, CORE_REP[0], rep + 0.5, CORE_REP[1])

        # vddl from the dac's line end to the buffer's driver supply
        metal, box = dac.pins["vddl"]
        box = at_dac * box
        y1, y2 = box.bottom, box.top
        riser = side * 68.5
        sheet.box("metal3", box.left, y1, riser + 0.5 * side, y2)
        sheet.stack("metal3", "metal4", riser - 0.5, y1, riser + 0.5, y2)
        sheet.box("metal4", riser - 0.5, y1, riser + 0.5, CB_VDDL[1])
        sheet.stack("metal3", "metal4", riser - 0.5, CB_VDDL[0], riser + 0.5, CB_VDDL[1])
        sheet.box("metal3", riser - 0.5 * side, CB_VDDL[0], side * 44.0, CB_VDDL[1])

        # the vga's capacitor plate to the reservoir's, both ground
        plate = side * (CORE_VGA[0] - 13.6)
        sheet.box("metal5", plate, CORE_GROUND[0], side * -CB_RESERVOIR[0] + 0.6 * side, CORE_GROUND[1])

        # vcc down from the top line to the vga's replica load and the dac's follower load
        for block, at in ((vga, at_vga), (dac, at_dac)):
            metal, box = block.pins["vcc"]
            box = at * box
            x = box.center().x
            if metal != "metal5":
                sheet.stack(metal, "metal5", box.left, box.bottom, box.right, box.top)
            sheet.box("metal5", x - 0.6, box.bottom, x + 0.6, CORE_VCC[1])

    # reservoir plates: top plates to the middle ones on topmetal1, bottom plates to the vga's ground on metal4
    # metal4 because the supply risers of the vgas and dacs cross on metal5
    y1, y2 = RESERVOIR_Y, RESERVOIR_Y + RESERVOIR_SIDE
    for side in (-1, 1):
        x1 = RESERVOIR_CORNER if side > 0 else -RESERVOIR_CORNER - RESERVOIR_SIDE
        plate = Mim(sheet, RESERVOIR_SIDE, x1, y1)
        inner = x1 + 1.0 if side > 0 else x1 + RESERVOIR_SIDE - 1.0
        plate.top_lead(min(inner, side * 69.0), RESERVOIR_TOP[0], max(inner, side * 69.0), RESERVOIR_TOP[1])
        edge = x1 if side > 0 else x1 + RESERVOIR_SIDE
        tab = (edge - 1.1, 96.9, edge + 0.2, 98.1) if side > 0 else (edge - 0.2, 96.9, edge + 1.1, 98.1)
        plate.bottom_lead(*tab, bottom="metal4")
        tie = side * (CORE_VGA[0] + 12.1)
        sheet.box("metal4", min(tab[0], tie), VGA_Y + VGA_CREP - 2.52, max(tab[2], tie), VGA_Y + VGA_CREP - 1.68)
    end = Mim(sheet, RESERVOIR_SIDE, RESERVOIR_END, y1)
    end.top_lead(RESERVOIR_CORNER + RESERVOIR_SIDE - 1.0, RESERVOIR_TOP[0], RESERVOIR_END + 1.0, RESERVOIR_TOP[1])
    near = RESERVOIR_CORNER + RESERVOIR_SIDE
    sheet.box("metal5", near, 99.5, near + 1.6, 101.5)
    sheet.stack("metal4", "metal5", near + 0.4, 99.5, near + 1.6, 101.5)
    sheet.box("metal5", RESERVOIR_END - 1.6, 99.5, RESERVOIR_END, 101.5)
    sheet.stack("metal4", "metal5", RESERVOIR_END - 1.6, 99.5, RESERVOIR_END - 0.4, 101.5)
    sheet.box("metal4", near + 0.4, 99.5, RESERVOIR_END - 0.4, 101.5)

    # summing lines from each vga's inner end across the corridor, the adder loads on them in the middle
    inner = CORE_VGA[0] - VGA_EDGE
    for name, track, line in (("sum_p", VGA_OUTER, CORE_SUM_P), ("sum_n", VGA_INNER, CORE_SUM_N)):
        top = track[1] + VGA_Y
        drop = inner - CORE_SUM_DROP[name]
        for side in (-1, 1):
            sheet.box("metal3", side * inner, top - 2.0, side * (drop - 1.0), top)
            sheet.box("metal3", side * (drop - 1.0), line[0], side * (drop + 1.0), top)
        sheet.box("metal3", -drop - 1.0, line[0], drop + 1.0, line[1])
    at_adder = sheet.insert(adder, *CORE_ADDER)
    metal, box = adder.pins["sum_p"]
    box = at_adder * box
    sheet.box("metal3", box.left, CORE_SUM_P[0], box.right, box.top)
    metal, box = adder.pins["sum_n"]
    box = at_adder * box
    sheet.stack("metal3", "metal4", box.left, box.bottom, box.right, box.top)
    sheet.box("metal4", box.left, CORE_SUM_N[0], box.right, box.top)
    sheet.stack("metal3", "metal4", box.left, CORE_SUM_N[0], box.right, CORE_SUM_N[1])
    sheet.port("sum_p", "metal3", -12.0, CORE_SUM_P[0], -8.0, CORE_SUM_P[1])
    sheet.port("sum_n", "metal3", -12.0, CORE_SUM_N[0], -8.0, CORE_SUM_N[1])
    metal, box = adder.pins["vcc"]
    box = at_adder * box
    sheet.stack("metal3", "metal4", -1.0, box.bottom, 1.0, box.top)
    sheet.box("metal4", -1.0, box.bottom, 1.0, CB_VCC_BRIDGE[1])
    metal, box = adder.pins["gnd"]
    box = at_adder * box
    sheet.stack("metal3", "metal5", box.left, CORE_ADDER_GROUND[0], box.right, CORE_ADDER_GROUND[1])
    sheet.box("metal5", CB_RESERVOIR[0] + 56.6, CORE_ADDER_GROUND[0], box.right, CORE_ADDER_GROUND[1])

    # vcc along the top, down to the buffer's bridge
    sheet.box("metal5", -CORE_DAC - 2.0, CORE_VCC[0], CORE_DAC + 2.0, CORE_VCC[1])
    sheet.stack("metal4", "metal5", -1.0, CB_VCC_BRIDGE[0], 1.0, CB_VCC_BRIDGE[1])
    sheet.box("metal5", -1.0, CB_VCC_BRIDGE[0], 1.0, CORE_VCC[1])
    sheet.port("vcc", "metal5", -4.0, CORE_VCC[0], 4.0, CORE_VCC[1])

    # the buffer's pins, and ground on the rail under it
    for name, (metal, box) in cbbuf.pins.items():
        if name not in ("vcc", "gnd") and not name.startswith("v"):
            sheet.port(name, metal, box)
        elif name.startswith("v") and name != "vcc" and name != "vddl":
            sheet.label(name, metal, box.center().x, box.center().y)
    sheet.port("vddl", *cbbuf.pins["vddl"])
    sheet.port("gnd", "metal3", 20.0, CB_RAIL[0], 22.0, CB_RAIL[1])
    return sheet


# each block in a layout of its own, written as build/gds/NAME.gds, and the core that holds them
def main():
    os.makedirs(OUTPUT, exist_ok=True)
    for draw in (draw_dac, draw_adder_load, draw_vga, draw_cbbuf, draw_core):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        sheet = draw(layout)
        layout.write(os.path.join(OUTPUT, sheet.cell.name + ".gds"))


main()
