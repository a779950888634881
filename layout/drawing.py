import collections
import math
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
os.environ.setdefault("KLAYOUT_PATH", KIT + "/libs.tech/klayout")
sys.path += [KIT + "/libs.tech/klayout/python",
             KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = KIT + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STDCELL_SPICE = KIT + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# LAYERS

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_LABEL = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)

TRACK_PITCH = 0.44    # Metal3 channel tracks
FAST_PITCH = 1.2      # channel tracks of the fast nodes, against coupling
GATE_REACH = 0.7      # gate drop beyond the last strip, away from the drain's drop

# The block being drawn; begin() sets these
layout = None
top = None
channel = None
placed = collections.Counter()
DEVICES = {}


def begin(name, schematic):
    global layout, top, channel
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    placed.clear()
    DEVICES.clear()
    DEVICES.update(read_schematic(schematic, name))
    channel = Channel()
    return layout, top


def save(name):
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", name + ".gds")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(output, options)
    print("%s: %.1f um x %.1f um" % (output, top.dbbox().width(), top.dbbox().height()))


# DRAWING

def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centred(cell, layer, x, y, width, height):
    x, y = grid(x), grid(y)
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def place(cell, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, grid(x), grid(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def via1(cell, x, y):
    centred(cell, VIA1, x, y, 0.19, 0.19)
    centred(cell, METAL1, x, y, 0.21, 0.29)
    centred(cell, METAL2, x, y, 0.20, 0.29)


def via_stack(x, y):
    via1(top, x, y)
    centred(top, METAL2, x, y, 0.20, 0.74)    # long enough for the Metal2 minimum area
    centred(top, VIA2, x, y, 0.19, 0.19)
    centred(top, METAL3, x, y, 0.20, 0.74)
    centred(top, VIA3, x, y, 0.19, 0.19)
    centred(top, METAL4, x, y, 0.20, 0.29)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: "%gu" % value if isinstance(value, float) else value
                                                 for key, value in params.items()})


# SCHEMATIC
# Sizes and nets come from the block's own netlist, so the drawing follows its sizes.

def read_schematic(path, name):
    text = re.sub(r"\n\+", " ", open(path).read())
    body = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % name, text, re.M | re.S | re.I).group(1)
    devices = {}
    for line in body.splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] not in "Xx":
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        devices[plain[0].upper()] = {"nets": plain[1:-1], "model": plain[-1], **values}
    return devices


def microns(value):
    return float(value[:-1]) if value.lower().endswith("u") else float(value) * 1e6


def stdcell_ports(model):
    text = open(STDCELL_SPICE).read()
    return re.search(r"^\.subckt\s+%s\s+(.*)$" % model, text, re.M | re.I).group(1).split()


# TRANSISTORS

class Mos:
    cache = {}

    def __init__(self, kind, width, length, fingers):
        self.cell = layout.create_cell("%s_w%g_l%g_ng%d" % (kind, width, length, fingers))
        kit_cell = pcell(kind, w=width, l=length, ng=fingers)
        self.cell.insert(pya.CellInstArray(kit_cell.cell_index(), pya.Trans()))

        def pieces(layer):
            region = pya.Region(kit_cell.begin_shapes_rec(layout.layer(*layer))).merged()
            return sorted((piece.bbox().to_dtype(layout.dbu) for piece in region.each()), key=lambda piece: piece.left)

        self.active = pya.Region(kit_cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox().to_dtype(layout.dbu)
        self.strips = pieces(METAL1)
        poly = pieces(GATPOLY)
        self.right = self.active.right
        edge = self.active.top

        # Gate bar and contacts
        box(self.cell, GATPOLY, poly[0].left, edge + 0.10, self.right + GATE_REACH + 0.22, edge + 0.50)
        box(self.cell, METAL1, poly[0].left, edge + 0.23, self.right + GATE_REACH + 0.20, edge + 0.475)
        centred(self.cell, METAL1, self.right + GATE_REACH, edge + 0.33, 0.21, 0.29)
        contacts = [self.right + GATE_REACH]
        for finger in poly:
            if finger.width() >= 0.30:
                count = max(1, int((finger.width() - 0.14) / 1.0))
                if count == 1:
                    contacts.append(finger.center().x)
                else:
                    step = (finger.width() - 0.30) / (count - 1)
                    contacts += [finger.left + 0.15 + index * step for index in range(count)]
        for x in contacts:
            centred(self.cell, CONT, x, edge + 0.33, 0.16, 0.16)
        self.gate = (self.right + GATE_REACH, edge + 0.33)
        self.bar_top = edge + 0.50
        self.height = self.bar_top - min(self.active.bottom, poly[0].bottom)

    @classmethod
    def get(cls, kind, width, length, fingers):
        key = (kind, round(width, 4), round(length, 4), fingers)
        if key not in cls.cache:
            cls.cache[key] = cls(*key)
        return cls.cache[key]


# CHANNEL
# One horizontal Metal3 track a net. What lies below reaches it on Metal2, the devices above on Metal4,
# so drops from the two sides never meet.

class Channel:
    def __init__(self):
        self.drops = collections.defaultdict(list)

    def connect(self, net, x, y, side):
        self.drops[net].append((grid(x), grid(y), side))

    def arrange(self, bottom, order, fast):
        self.y, y = {}, bottom + 0.4
        for net in order:
            y += FAST_PITCH / 2 if net in fast else 0
            self.y[net] = grid(y)
            y += FAST_PITCH / 2 if net in fast else TRACK_PITCH
        return y

    def draw(self):
        assert not set(self.drops) - set(self.y), set(self.drops) - set(self.y)
        for net, drops in self.drops.items():
            y = self.y[net]
            xs = [x for x, _, _ in drops]
            box(top, METAL3, min(xs) - 0.2, y - 0.1, max(max(xs) + 0.2, min(xs) + 0.8), y + 0.1)
            for x, pin_y, side in drops:
                if side == "below":
                    box(top, METAL2, x - 0.1, pin_y, x + 0.1, y + 0.145)
                    centred(top, VIA2, x, y, 0.19, 0.19)
                else:
                    box(top, METAL4, x - 0.1, y - 0.145, x + 0.1, pin_y)
                    centred(top, VIA3, x, y, 0.19, 0.19)
        self.check()

    def check(self):
        for side in ("below", "above"):
            spans = sorted((x, min(pin_y, self.y[net]), max(pin_y, self.y[net]), net)
                           for net, drops in self.drops.items() for x, pin_y, one in drops if one == side)
            for index, (x, low, high, net) in enumerate(spans):
                for other_x, other_low, other_high, other in spans[index + 1:]:
                    if other_x - x >= 0.41:
                        break
                    if other != net and other_low < high + 0.21 and low < other_high + 0.21:
                        raise SystemExit("drops of %s and %s collide at x = %.2f" % (net, other, x))

    def label(self, net):
        x, y = min(x for x, _, _ in self.drops[net]), self.y[net]
        box(top, METAL3_PIN, x - 0.2, y - 0.1, x + 0.8, y + 0.1)
        top.shapes(layout.layer(*METAL3_LABEL)).insert(pya.DText(net, pya.DTrans(x + 0.3, y)))


def drop(net, x, y):
    via_stack(x, y)
    channel.connect(net, x, y, "above")


# DEVICE ROWS
# Above the channel, transistors are mirrored so that their gate bars face it, and they drop to it on
# Metal4. Below it they stand upright and reach it on Metal2.

class Row:
    def __init__(self, x, y, side="above"):
        self.x = x
        self.y = y
        self.side = side
        self.sign = 1 if side == "above" else -1
        self.extent = 0.0

    def drop(self, net, x, y):
        if self.side == "above":
            drop(net, x, y)
        else:
            via1(top, x, y)
            channel.connect(net, x, y, "below")

    def mos(self, name, nets=None, width=None, fingers=None, length=None):
        values = DEVICES.get(name, {})
        nets = nets or values["nets"]
        kind = values["model"][len("sg13_lv_"):] if "model" in values else "pmos" if nets[3] == "VDDD" else "nmos"
        assert "m" not in values and values.get("model", "sg13_lv_" + kind) == "sg13_lv_" + kind, name
        device = Mos.get(kind, width or microns(values["w"]), length or microns(values["l"]),
                         fingers or int(values.get("ng", 1)))
        placed[name] += 1
        x, base = grid(self.x), self.y + self.sign * device.bar_top

        def at(local):
            return base - self.sign * local

        place(device.cell, x, base, mirror=self.side == "above")
        drain, gate, source = nets[:3]
        for index, strip in enumerate(device.strips):
            px = strip.center().x
            box(top, METAL1, x + px - 0.105, at(device.active.top), x + px + 0.105, at(device.active.top - 0.5))
            self.drop(source if index % 2 == 0 else drain, x + px, at(device.active.top - 0.145))
        self.drop(gate, x + device.gate[0], at(device.gate[1]))
        self.x = grid(x + device.right + GATE_REACH + 0.6)
        self.extent = max(self.extent, device.height)

    # One well or substrate strip under a run of devices; a PMOS well is tied to its own net
    def group(self, kind, names, well="VDDD"):
        start = self.x
        self.x += 1.5
        self.extent = 0.0
        for name in names:
            if isinstance(name, tuple):
                self.mos(name[0], **name[1])
            elif name in DEVICES:
                self.mos(name)
        end = self.x
        far = grid(self.y + self.sign * (self.extent + 0.6))
        strip = far + (0.0 if self.sign > 0 else -1.0)
        if kind == "pmos":
            box(top, NWELL, start - 0.3, self.y - self.sign * 0.6, end - 0.3, far + self.sign * 1.6)
            place(pcell("ntap1", w=end - start - 0.6, l=1.0), start, strip + self.sign * 0.2)
            self.drop(well, start + 0.6, strip + self.sign * 0.2 + 0.5)
        else:
            place(pcell("ptap1", w=end - start - 0.6, l=1.0), start, strip)
            self.drop("VSSD", start + 0.6, strip + 0.5)
        self.x = grid(end + 2.0)

    # Load pair, dummy A B B A dummy
    def loads(self, first, second):
        values = DEVICES[first]
        assert (DEVICES[second]["w"], DEVICES[second]["l"]) == (values["w"], values["l"])
        assert DEVICES[second]["nets"][0] == values["nets"][0]
        width, length = microns(values["w"]), microns(values["l"])
        lengths = {1: grid(length / 2), 2: length - grid(length / 2)}    # halves on the 5 nm grid
        placed[first] += 1
        placed[second] += 1
        nets = {"a1": values["nets"][0], "b1": values["nets"][0], "b2": DEVICES[second]["nets"][1],
                "a2": values["nets"][1], "dummy1": "VSSD", "dummy2": "VSSD"}
        base = self.y + 0.8
        near, far = base - 0.28, base + lengths[1] + 0.28
        centre = {}
        for index, segment in enumerate(["dummy1", "a1", "b1", "b2", "a2", "dummy2"]):
            x = grid(self.x + index * (width + 1.2))
            place(pcell("rppd", w=width, l=lengths[int(segment[-1])], b=0), x, base)
            centre[segment] = x + width / 2
            drop(nets[segment], centre[segment], near)
            if segment.startswith("dummy"):
                via1(top, centre[segment], far)
                box(top, METAL2, centre[segment] - 0.1, near, centre[segment] + 0.1, far)
        box(top, METAL1, centre["b1"], far - 0.15, centre["b2"], far + 0.15)
        via1(top, centre["a1"], far)
        via1(top, centre["a2"], far)
        box(top, METAL2, centre["a1"], far - 0.145, centre["a2"], far + 0.145)
        self.x = grid(self.x + 6 * (width + 1.2) + 1.0)

    # Single resistor, folded in an even number of series segments between dummies
    def resistor(self, name, tallest=40.0):
        values = DEVICES[name]
        width, length = microns(values["w"]), microns(values["l"])
        count = 2 * math.ceil(length / (2 * tallest))
        segment = grid(length / count)
        lengths = [segment] * count
        lengths[-1] = length - segment * (count - 1)
        placed[name] += 1
        base = self.y + 0.8
        near, far = base - 0.28, base + segment + 0.28
        pitch = width + 1.2
        centres = []
        for index, piece in enumerate([segment] + lengths + [segment]):
            x = grid(self.x + index * pitch)
            place(pcell("rppd", w=width, l=piece, b=0), x, base)
            centres.append(x + width / 2)
        for x in (centres[0], centres[-1]):
            drop("VSSD", x, near)
            via1(top, x, far)
            box(top, METAL2, x - 0.1, near, x + 0.1, far)
        drop(values["nets"][0], centres[1], near)
        drop(values["nets"][1], centres[-2], near)
        for index in range(1, count):
            y = far if index % 2 else near
            box(top, METAL1, centres[index], y - 0.15, centres[index + 1], y + 0.15)
        self.x = grid(self.x + (count + 2) * pitch + 1.0)

    # Kit standard cells, abutted in one row. Each pin drops at its shape's centre, or where points
    # says (the cell's own um), and pins on a net in unused are left open.
    def standard_cells(self, names, points=None, unused=()):
        points = points or {}
        library = pya.Layout()
        library.read(STDCELLS)
        x, y = self.x, self.y + 1.0
        for name in names:
            values = DEVICES[name]
            source = library.cell(values["model"])
            copy = layout.cell(values["model"]) or layout.create_cell(values["model"])
            if copy.is_empty():
                copy.copy_tree(source)
            pins = {}
            for label in source.shapes(library.layer(8, 25)).each():
                for shape in source.shapes(library.layer(8, 2)).each():
                    if shape.dbbox().contains(label.dtext.trans.disp.to_p()):
                        pins[label.dtext.string] = shape.dbbox()
            order = stdcell_ports(values["model"])
            assert set(order) == set(pins), (name, order, sorted(pins))
            nets = dict(zip(order, values["nets"]))
            assert (nets["VDD"], nets["VSS"]) == ("VDDD", "VSSD"), name
            placed[name] += 1
            place(copy, x, y)
            for pin in order[:-2]:
                if nets[pin] in unused:
                    continue
                area = pins[pin]
                if (values["model"], pin) in points:
                    px, py = points[values["model"], pin]
                else:
                    px = area.left + 0.2 if pin == "A" and "B" in pins else area.center().x
                    py = area.center().y
                drop(nets[pin], x + px, y + py)
            x += source.dbbox().width() - 0.48
        box(top, METAL1, x, y - 0.22, x + 2.2, y + 0.22)
        box(top, METAL1, x, y + 3.56, x + 2.2, y + 4.0)
        drop("VSSD", x + 0.6, y)
        drop("VDDD", x + 1.4, y + 3.78)
        self.x = grid(x + 2.2)
