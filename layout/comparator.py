import math
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
os.environ.setdefault("KLAYOUT_PATH", KIT + "/libs.tech/klayout")
sys.path += [KIT + "/libs.tech/klayout/python",
             KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "comparator.sp")
STDCELLS = KIT + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
PORTS = "VDDD VSSD EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP".split()

# LAYERS

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)

TRACK_PITCH = 0.44    # Metal3 channel tracks
GAP_PITCH = 0.44      # Metal2 tracks between DAC columns
ROW_PITCH = 1.8       # DAC rows

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("comparator")


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, grid(x), grid(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def centred(cell, layer, x, y, width, height):
    x, y = grid(x), grid(y)
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via1(cell, x, y):
    centred(cell, VIA1, x, y, 0.19, 0.19)
    centred(cell, METAL1, x, y, 0.21, 0.29)
    centred(cell, METAL2, x, y, 0.20, 0.29)


def via_stack(x, y):
    """Metal1 to Metal4 at one point; the middle pads are long enough for their minimum area."""
    via1(top, x, y)
    centred(top, METAL2, x, y, 0.20, 0.74)
    centred(top, VIA2, x, y, 0.19, 0.19)
    centred(top, METAL3, x, y, 0.20, 0.74)
    centred(top, VIA3, x, y, 0.19, 0.19)
    centred(top, METAL4, x, y, 0.20, 0.29)


# SCHEMATIC SIZES

def read_schematic(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    body = re.search(r"^\.subckt\s+comparator\b(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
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


DEVICES = read_schematic(SCHEMATIC)


# TRANSISTORS

class Mos:
    """A kit transistor with its gates strapped by a poly bar above the active area."""

    cache = {}

    def __init__(self, kind, width, length, fingers):
        self.kind = kind
        params = {"w": "%gu" % width, "l": "%gu" % length, "ng": fingers}
        self.cell = layout.create_cell("%s_w%g_l%g_ng%d" % (kind, width, length, fingers))
        pcell = layout.create_cell(kind, "SG13_dev", params)
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))

        active = pya.Region(pcell.begin_shapes_rec(layout.layer(*ACTIV))).bbox().to_dtype(layout.dbu)
        metal = pya.Region(pcell.begin_shapes_rec(layout.layer(*METAL1))).merged()
        poly = pya.Region(pcell.begin_shapes_rec(layout.layer(*GATPOLY))).merged()
        self.strips = sorted((piece.bbox().to_dtype(layout.dbu) for piece in metal.each()), key=lambda strip: strip.left)
        fingers_x = sorted((piece.bbox().to_dtype(layout.dbu) for piece in poly.each()), key=lambda finger: finger.left)
        self.active = active
        top_edge = active.top
        self.right = active.right

        # Gate bar
        box(self.cell, GATPOLY, fingers_x[0].left, top_edge + 0.10, active.right + 0.62, top_edge + 0.50)
        box(self.cell, METAL1, fingers_x[0].left, top_edge + 0.23, active.right + 0.60, top_edge + 0.475)
        centred(self.cell, METAL1, active.right + 0.40, top_edge + 0.33, 0.21, 0.29)
        contacts = [active.right + 0.40]
        for finger in fingers_x:
            if finger.width() >= 0.30:
                count = max(1, int((finger.width() - 0.14) / 1.0))
                step = (finger.width() - 0.30) / max(1, count - 1) if count > 1 else 0
                start = finger.left + 0.15 if count > 1 else finger.center().x
                contacts += [start + index * step for index in range(count)]
        for x in contacts:
            centred(self.cell, CONT, x, top_edge + 0.33, 0.16, 0.16)
        self.gate = (active.right + 0.40, top_edge + 0.33)
        self.bar_top = top_edge + 0.50
        self.height = self.bar_top - min(active.bottom, min(finger.bottom for finger in fingers_x))

    @classmethod
    def get(cls, kind, width, length, fingers):
        key = (kind, round(width, 4), round(length, 4), fingers)
        if key not in cls.cache:
            cls.cache[key] = cls(*key)
        return cls.cache[key]

    def strip_pin(self, index):
        strip = self.strips[index]
        return (strip.center().x, self.active.top - 0.145)


def kind_of(model):
    return {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]


# CHANNEL

class Channel:
    """Horizontal Metal3 tracks, one a net. Pins drop to them on Metal2 from below and Metal4 from above."""

    def __init__(self):
        self.drops = {}

    def connect(self, net, x, y, side):
        self.drops.setdefault(net, []).append((grid(x), grid(y), side))

    def draw(self, bottom, order):
        self.bottom = bottom
        self.y = {net: grid(bottom + 0.4) + index * TRACK_PITCH for index, net in enumerate(order)}
        missing = set(self.drops) - set(order)
        assert not missing, missing
        for net, drops in self.drops.items():
            y = self.y[net]
            xs = [x for x, _, _ in drops]
            low, high = min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.8)
            box(top, METAL3, low, y - 0.1, high, y + 0.1)
            for x, pin_y, side in drops:
                if side == "below":
                    box(top, METAL2, x - 0.1, pin_y, x + 0.1, y + 0.145)
                    centred(top, VIA2, x, y, 0.19, 0.19)
                else:
                    box(top, METAL4, x - 0.1, y - 0.145, x + 0.1, pin_y)
                    centred(top, VIA3, x, y, 0.19, 0.19)
        self.check()
        return bottom + 0.4 + len(order) * TRACK_PITCH

    def check(self):
        """Drops on one side that come closer than the metal space would short."""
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
        y = self.y[net]
        xs = [x for x, _, _ in self.drops[net]]
        x = min(xs)
        box(top, (30, 2), x - 0.2, y - 0.1, x + 0.8, y + 0.1)
        top.shapes(layout.layer(30, 25)).insert(pya.DText(net, pya.DTrans(x + 0.3, y)))


channel = Channel()


# TRIM DAC ARRAY
# One array holds the reference mirror, the 63 binary units and the half-LSB unit, all of them
# w=0.5u l=16u with a common gate (dac_bias) and source (VSSD). A ring of dummies surrounds it.
# Each net's units are placed in pairs that are point-symmetric about the array's centre.

ARRAY_COLUMNS, ARRAY_ROWS = 8, 16
BIT_NETS = ["bit0", "bit1", "bit2", "bit3", "bit4", "bit5", "half"]


def array_plan():
    pairs = {"bit5": 16, "bit4": 8, "bit3": 4, "bit2": 2, "bit1": 1, "mirror": 31, "dummy": 1}
    half_rows = ARRAY_ROWS // 2
    representatives = [(column, row) for row in range(half_rows) for column in range(ARRAY_COLUMNS)]

    def reverse(value, bits):
        return int(format(value, "0%db" % bits)[::-1], 2)

    plan = {}
    centre = (ARRAY_COLUMNS // 2 - 1, half_rows - 1)    # LSB and half-LSB units share the middle pair
    plan[centre] = "bit0"
    plan[(ARRAY_COLUMNS - 1 - centre[0], ARRAY_ROWS - 1 - centre[1])] = "half"
    representatives.remove(centre)
    representatives.sort(key=lambda spot: (reverse(spot[1], 3), reverse(spot[0], 3)))
    given = dict.fromkeys(pairs, 0)
    total = sum(pairs.values())
    for index, spot in enumerate(representatives):
        net = max(pairs, key=lambda name: (pairs[name] * (index + 1) / total - given[name], pairs[name]))
        given[net] += 1
        plan[spot] = net
        plan[(ARRAY_COLUMNS - 1 - spot[0], ARRAY_ROWS - 1 - spot[1])] = net
    return plan


def draw_array(x0, y0):
    unit = DEVICES["XU0_0"]
    device = Mos.get("nmos", microns(unit["w"]), microns(unit["l"]), 1)
    plan = array_plan()
    units = {net: sum(1 for value in plan.values() if value == net) for net in set(plan.values())}
    mirror = DEVICES["XNDAC"]
    assert units["mirror"] == int(mirror.get("m", 1)), units

    drain, source = device.strips[1], device.strips[0]
    active_top = device.active.top
    bar_low, bar_high = active_top + 0.23, active_top + 0.475
    bus_low, bus_high = -0.55, -0.25
    column_pitch = device.right + 0.8 + len(BIT_NETS) * GAP_PITCH + 0.44
    columns, rows = ARRAY_COLUMNS + 2, ARRAY_ROWS + 2
    width = columns * column_pitch

    def track_x(column, net):
        return x0 + column * column_pitch + device.right + 0.8 + BIT_NETS.index(net) * GAP_PITCH

    bias_x = x0 + device.right + 1.2
    bias_right_x = x0 + (columns - 2) * column_pitch + device.right + 0.8 + len(BIT_NETS) * GAP_PITCH
    ground_x = x0 + width + 0.5
    top_y = y0 + (rows - 1) * ROW_PITCH + device.bar_top

    for row in range(rows):
        y = y0 + row * ROW_PITCH
        box(top, METAL1, x0, y + bus_low, ground_x + 0.145, y + bus_high)
        for column in range(columns):
            x = x0 + column * column_pitch
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            net = plan[(column - 1, row - 1)] if inner else "dummy"
            place(device.cell, x, y)
            box(top, METAL1, x + source.left, y + bus_low, x + source.right, y + source.bottom)
            if net == "dummy":
                box(top, METAL1, x + drain.left, y + bus_low, x + drain.right, y + drain.bottom)
                box(top, METAL1, x + source.left, y + source.top, x + source.right, y + bar_high)
                box(top, METAL1, x + source.left, y + bar_low, x + device.right, y + bar_high)
                continue
            if net == "mirror":
                box(top, METAL1, x + drain.left, y + drain.top, x + drain.right, y + bar_high)
            else:
                tx = track_x(column, net)
                box(top, METAL1, x + drain.left, y + drain.bottom, tx + 0.105, y + drain.top)
                via1(top, tx, y + (drain.bottom + drain.top) / 2)
            # Gate bus between the two dac_bias straps. It stops at a dummy, whose gate is grounded.
            if column == 1:
                box(top, METAL1, bias_x - 0.105, y + bar_low, x + device.right, y + bar_high)
                via1(top, bias_x, y + (bar_low + bar_high) / 2)
            elif plan[(column - 2, row - 1)] != "dummy":
                box(top, METAL1, x - column_pitch + device.right, y + bar_low, x + device.right, y + bar_high)
            if column == columns - 2:
                box(top, METAL1, x + device.right, y + bar_low, bias_right_x + 0.105, y + bar_high)
                via1(top, bias_right_x, y + (bar_low + bar_high) / 2)
        via1(top, ground_x, y + (bus_low + bus_high) / 2)

    # Substrate ties above and below
    tie_low = y0 + bus_low - 1.4
    tie_high = top_y + 0.6
    for tie_y in (tie_low, tie_high):
        tie = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % (width - 0.2), "l": "1u"})
        place(tie, x0, tie_y)
        via1(top, ground_x, tie_y + 0.5)
        box(top, METAL1, x0 + width - 0.5, tie_y + 0.03, ground_x + 0.145, tie_y + 0.97)

    # Straps to the channel
    end_y = tie_high + 1.2
    for column in range(1, columns - 1):
        for net in BIT_NETS:
            if any(plan[(column - 1, row)] == net for row in range(ARRAY_ROWS)):
                tx = track_x(column, net)
                low = y0 + min(row + 1 for row in range(ARRAY_ROWS) if plan[(column - 1, row)] == net) * ROW_PITCH
                box(top, METAL2, tx - 0.1, low, tx + 0.1, end_y)
                channel.connect(net, tx, end_y, "below")
    for x in (bias_x, bias_right_x):
        box(top, METAL2, x - 0.1, y0 + ROW_PITCH, x + 0.1, end_y)
        channel.connect("dac_bias", x, end_y, "below")
    box(top, METAL2, ground_x - 0.1, tie_low + 0.3, ground_x + 0.1, end_y)
    channel.connect("VSSD", ground_x, end_y, "below")
    return end_y, ground_x + 0.5


def drop(net, x, y):
    via_stack(x, y)
    channel.connect(net, x, y, "above")


# DEVICE ROW ABOVE THE CHANNEL
# Devices are mirrored so that their gate bars face the channel, and each pin drops to its net on Metal4.

class Row:
    def __init__(self, x, y):
        self.x = x
        self.y = y            # where the gate bars end, next to the channel
        self.extent = 0.0

    def place_mos(self, name, nets=None, width=None, fingers=None, gap=1.0):
        values = DEVICES.get(name, {})
        nets = nets or values["nets"]
        kind = kind_of(values.get("model", "sg13_lv_nmos")) if name in DEVICES else ("pmos" if nets[3] == "VDDD" else "nmos")
        device = Mos.get(kind, width or microns(values["w"]), microns(values["l"]) if values else self.length,
                         fingers or int(values.get("ng", 1)))
        assert nets[3] == ("VDDD" if kind == "pmos" else "VSSD"), name
        x = self.x
        x = grid(x)
        place(device.cell, x, self.y + device.bar_top, mirror=True)
        drain, gate, source = nets[0], nets[1], nets[2]
        for index in range(len(device.strips)):
            px, py = device.strip_pin(index)
            # Small strips get a longer pad for the Metal1 minimum area
            box(top, METAL1, x + px - 0.105, self.y + device.bar_top - device.active.top,
                x + px + 0.105, self.y + device.bar_top - device.active.top + 0.5)
            drop(source if index % 2 == 0 else drain, x + px, self.y + device.bar_top - py)
        drop(gate, x + device.gate[0], self.y + device.bar_top - device.gate[1])
        self.x = grid(x + device.right + gap)
        self.extent = max(self.extent, device.height)
        return x, device



# RESISTORS

def resistor(width, length):
    key = ("rppd", width, length)
    if key not in Mos.cache:
        Mos.cache[key] = layout.create_cell("rppd", "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length, "b": 0})
    return Mos.cache[key]


def draw_loads(x, y, first, second):
    """Two loads split in two series halves, placed dummy A B B A dummy; the halves meet at the far end."""
    values = DEVICES[first]
    width, length = microns(values["w"]), microns(values["l"]) / 2
    assert DEVICES[second]["w"] == values["w"] and DEVICES[second]["l"] == values["l"]
    cell = resistor(width, length)
    pitch = width + 1.2
    rail, out_a = values["nets"][0], values["nets"][1]
    out_b = DEVICES[second]["nets"][1]
    assert DEVICES[second]["nets"][0] == rail
    base = y + 0.8
    near = base - 0.28
    far = base + length + 0.28
    order = ["dummy", "a1", "b1", "b2", "a2", "dummy"]
    nets = {"a1": rail, "b1": rail, "b2": out_b, "a2": out_a}
    spots = {}
    for index, segment in enumerate(order):
        sx = x + index * pitch
        place(cell, sx, base)
        spots[segment] = sx + width / 2
        if segment == "dummy":
            via_stack(sx + width / 2, near)
            channel.connect("VSSD", sx + width / 2, near, "above")
            via1(top, sx + width / 2, far)
            box(top, METAL2, sx + width / 2 - 0.1, near, sx + width / 2 + 0.1, far)
        else:
            via_stack(sx + width / 2, near)
            channel.connect(nets[segment], sx + width / 2, near, "above")
    # Far ends
    box(top, METAL1, spots["b1"], far - 0.15, spots["b2"], far + 0.15)
    via1(top, spots["a1"], far)
    via1(top, spots["a2"], far)
    box(top, METAL2, spots["a1"], far - 0.145, spots["a2"], far + 0.145)
    return x + len(order) * pitch + 1.0, length + 1.2


# STANDARD CELLS

def draw_standard_cells(x, y, names):
    library = pya.Layout()
    library.read(STDCELLS)
    copies = {}
    for name in names:
        model = DEVICES[name]["model"]
        if model not in copies:
            source = library.cell(model)
            copy = layout.create_cell(model)
            copy.copy_tree(source)
            pins = {}
            labels = source.shapes(library.layer(8, 25))
            pin_shapes = [shape.dbbox() for shape in source.shapes(library.layer(8, 2)).each()]
            for label in labels.each():
                point = label.dtext.trans.disp
                for pin in pin_shapes:
                    if pin.contains(pya.DPoint(point.x, point.y)):
                        pins[label.dtext.string] = pin
            copies[model] = (copy, pins, source.dbbox())
    start = x
    for name in names:
        values = DEVICES[name]
        copy, pins, extent = copies[values["model"]]
        place(copy, x, y)
        ports = [pin for pin in ("A", "B", "Y", "X") if pin in pins]
        nets = dict(zip(["Y" if "Y" in pins else "X"] + [pin for pin in ("A", "B") if pin in pins], values["nets"]))
        for pin in ports:
            area = pins[pin]
            if pin == "A" and "B" in pins:
                px, py = area.left + 0.2, area.center().y
            else:
                px, py = area.center().x, area.center().y
            drop(nets[pin], x + px, y + py)
        x += extent.width() - 0.48
    # Rails run on past the last cell, where they drop to the channel
    box(top, METAL1, x, y - 0.22, x + 2.2, y + 0.22)
    box(top, METAL1, x, y + 3.56, x + 2.2, y + 4.0)
    drop("VSSD", x + 0.6, y)
    drop("VDDD", x + 1.4, y + 3.78)
    return x + 2.2


# FLOORPLAN

def build():
    array_top, array_right = draw_array(0.0, 3.0)
    net_names = sorted({net for values in DEVICES.values() for net in values["nets"]} | set(BIT_NETS) | {"dac_bias"})
    channel_bottom = grid(array_top + 0.3)
    tracks = len(net_names)
    row_y = grid(channel_bottom + 0.4 + tracks * TRACK_PITCH + 0.6)

    # NMOS devices
    row = Row(1.5, row_y)
    for name in ["XSP0", "XSP1", "XSP2", "XSP3", "XSP4", "XSP5", "XSH",
                 "XOFFL", "XOFFM", "XOFFN", "XOFFD", "XOFFX"]:
        row.place_mos(name)
    row.x += 1.0

    # First stage: pair and its dummies
    pair = DEVICES["XM1A"]
    half_width, half_fingers = microns(pair["w"]) / 2, int(pair["ng"]) // 2
    finger = microns(pair["w"]) / int(pair["ng"])
    row.length = microns(pair["l"])
    dummy = ["VSSD", "VSSD", "VSSD", "VSSD"]
    row.place_mos("DUMMY", nets=dummy, width=finger, fingers=1)
    row.place_mos("XM1A", width=half_width, fingers=half_fingers)
    row.place_mos("XM1B", width=half_width, fingers=half_fingers)
    row.place_mos("XM1B", width=half_width, fingers=half_fingers)
    row.place_mos("XM1A", width=half_width, fingers=half_fingers)
    row.place_mos("DUMMY", nets=dummy, width=finger, fingers=1, gap=2.0)
    for name in ["XT1", "XM2A", "XM2B", "XT2", "XM3A", "XM3B", "XT3", "XND", "XIN", "XIN2"]:
        row.place_mos(name)
    nmos_end = row.x

    # PMOS devices in one well
    row.x += 3.0
    pmos_start = row.x
    for name in ["XSN0", "XSN1", "XSN2", "XSN3", "XSN4", "XSN5", "XSHD",
                 "XSWL", "XSWM", "XPD", "XPN", "XPDAC", "XIP", "XIP2"]:
        row.place_mos(name)
    pmos_end = row.x
    extent = row.extent

    # Wells and ties beyond the far ends of the devices
    far = grid(row_y + extent + 0.6)
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % (nmos_end - 0.5), "l": "1u"})
    place(tie, 0.5, far)
    drop("VSSD", 0.9, far + 0.5)
    box(top, NWELL, pmos_start - 1.8, row_y - 0.6, pmos_end - 0.3, far + 1.6)
    tie = layout.create_cell("ntap1", "SG13_dev", {"w": "%gu" % (pmos_end - pmos_start + 0.9), "l": "1u"})
    place(tie, pmos_start - 1.5, far + 0.2)
    drop("VDDD", pmos_start - 1.0, far + 0.7)

    # Standard cells and loads
    x = draw_standard_cells(pmos_end + 3.0, row_y + 1.0, ["XENB", "XCOMP", "XZC"])
    x, height = draw_loads(x + 2.0, row_y, "XRL1A", "XRL1B")
    x, height = draw_loads(x, row_y, "XRL2A", "XRL2B")
    x, height = draw_loads(x, row_y, "XRL3A", "XRL3B")

    channel.draw(channel_bottom, net_names)
    for port in PORTS:
        channel.label(port)


build()
output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "comparator.gds")
os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(output, options)
print("wrote %s, %.1f x %.1f um" % (output, top.dbbox().width(), top.dbbox().height()))
