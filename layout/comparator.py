import collections
import math
import os

import drawing
from drawing import (GATE_REACH, METAL1, METAL2, ROOT, Mos, Row, box, grid, microns, pcell, place, via1)

SCHEMATIC = os.path.join(ROOT, "circuits", "comparator.sp")
PORTS = "VDDD VSSD EN FAST VREF_F TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 MUTE ARM COMP ZC IB_CMP".split()

GAP_PITCH = 0.44      # Metal2 tracks between DAC columns
ROW_PITCH = 1.8       # DAC rows, 0.22 um between wide Metal1
ARRAY_COLUMNS = 8

# The drawing helpers are shared with the TAC (layout/drawing.py)
layout, top = drawing.begin("comparator", SCHEMATIC)
channel, placed, DEVICES = drawing.channel, drawing.placed, drawing.DEVICES


# TRIM DAC ARRAY
# The reference mirror, the binary units and the half-LSB unit share one array inside a ring of
# dummies. Every net's units come in pairs that are point-symmetric about the centre.

def dac_units():
    units = collections.Counter()
    for name, values in DEVICES.items():
        if values["nets"][1] == "dac_bias":
            assert (values["w"], values["l"]) == (DEVICES["XU0_0"]["w"], DEVICES["XU0_0"]["l"]), name
            units[values["nets"][0]] += int(values.get("m", 1))
            placed[name] += 1
    return units


def array_plan(units, rows, column_pitch):
    half_rows = rows // 2
    spots = [(column, row) for row in range(half_rows) for column in range(ARRAY_COLUMNS)]
    middle = ((ARRAY_COLUMNS - 1) / 2, (rows - 1) / 2)

    def mirror(spot):
        return (ARRAY_COLUMNS - 1 - spot[0], rows - 1 - spot[1])

    def distance(one, other):
        return math.hypot((one[0] - other[0]) * column_pitch, (one[1] - other[1]) * ROW_PITCH)

    # Odd counts share the centre pairs
    plan = {}
    odd = sorted(net for net, count in units.items() if count % 2)
    spots.sort(key=lambda spot: (distance(spot, middle), spot))
    for first, second in zip(odd[0::2], odd[1::2] + ["dummy"]):
        spot = spots.pop(0)
        plan[spot], plan[mirror(spot)] = first, second

    # Spare spots become dummies in the outer columns, one a row, so that no stretch of the gate bus
    # is cut off from both straps
    pairs = {net: count // 2 for net, count in units.items() if count > 1}
    spare = len(spots) - sum(pairs.values())
    assert 0 <= spare <= half_rows and "dummy" not in plan.values(), (spare, plan)
    for index in range(spare):
        spot = (0, int((index + 0.5) * half_rows / spare))
        spots.remove(spot)
        plan[spot] = plan[mirror(spot)] = "dummy"

    # Smaller nets first, each pair as far as it can be from the net's others; the largest takes the rest
    order = sorted(pairs, key=lambda net: (pairs[net], net))
    for net in order[:-1]:
        for _ in range(pairs[net]):
            own = [spot for spot, name in plan.items() if name == net]
            spot = max(spots, key=lambda spot: (min((distance(end, other) for end in (spot, mirror(spot))
                                                     for other in own), default=0.0), -distance(spot, middle)))
            spots.remove(spot)
            plan[spot] = plan[mirror(spot)] = net
    for spot in spots:
        plan[spot] = plan[mirror(spot)] = order[-1]
    return plan


def draw_array(x0, y0):
    unit = DEVICES["XU0_0"]
    device = Mos.get("nmos", microns(unit["w"]), microns(unit["l"]), 1)
    units = dac_units()
    rows_inside = 2 * math.ceil(sum(units.values()) / ARRAY_COLUMNS / 2)
    tracks = sorted(net for net in units if net != "dac_bias")
    column_pitch = device.right + 0.8 + (len(tracks) + 1) * GAP_PITCH
    plan = array_plan(units, rows_inside, column_pitch)

    drain, source = device.strips[1], device.strips[0]
    bar_low, bar_high = device.active.top + 0.23, device.active.top + 0.475
    bus_low, bus_high = -0.55, -0.25
    columns, rows = ARRAY_COLUMNS + 2, rows_inside + 2
    width = columns * column_pitch

    def track_x(column, net):
        return x0 + column * column_pitch + device.right + 0.8 + tracks.index(net) * GAP_PITCH

    bias_left = x0 + device.right + GATE_REACH + 1.0
    bias_right = track_x(columns - 2, tracks[-1]) + GAP_PITCH
    ground_x = x0 + width + 0.5
    lowest = {}

    for row in range(rows):
        y = y0 + row * ROW_PITCH
        box(top, METAL1, x0, y + bus_low, ground_x + 0.145, y + bus_high)
        via1(top, ground_x, y + (bus_low + bus_high) / 2)
        for column in range(columns):
            x = x0 + column * column_pitch
            inside = 0 < row < rows - 1 and 0 < column < columns - 1
            net = plan[(column - 1, row - 1)] if inside else "dummy"
            place(device.cell, x, y)
            box(top, METAL1, x + source.left, y + bus_low, x + source.right, y + source.bottom)

            # Grounded dummies
            if net == "dummy":
                box(top, METAL1, x + drain.left, y + bus_low, x + drain.right, y + drain.bottom)
                box(top, METAL1, x + source.left, y + source.top, x + source.right, y + bar_high)
                box(top, METAL1, x + source.left, y + bar_low, x + device.right, y + bar_high)
                continue

            # Drain to gate bus or track
            if net == "dac_bias":
                box(top, METAL1, x + drain.left, y + drain.top, x + drain.right, y + bar_high)
            else:
                track = track_x(column, net)
                box(top, METAL1, x + drain.left, y + drain.bottom, track + 0.105, y + drain.top)
                via1(top, track, y + (drain.bottom + drain.top) / 2)
                lowest.setdefault((column, net), y)

            # Gate bus between both straps
            # It must stop at an inner dummy, whose gate is grounded, so it is fed from both ends.
            if column == 1:
                box(top, METAL1, bias_left - 0.105, y + bar_low, x + device.right, y + bar_high)
                via1(top, bias_left, y + (bar_low + bar_high) / 2)
            elif plan[(column - 2, row - 1)] != "dummy":
                box(top, METAL1, x - column_pitch + device.right, y + bar_low, x + device.right, y + bar_high)
            if column == columns - 2:
                box(top, METAL1, x + device.right, y + bar_low, bias_right + 0.105, y + bar_high)
                via1(top, bias_right, y + (bar_low + bar_high) / 2)

    # Substrate ties
    tie_low = y0 + bus_low - 1.4
    tie_high = y0 + (rows - 1) * ROW_PITCH + device.bar_top + 0.6
    tie = pcell("ptap1", w=width - 0.2, l=1.0)
    for tie_y in (tie_low, tie_high):
        place(tie, x0, tie_y)
        box(top, METAL1, x0 + width - 0.5, tie_y + 0.03, ground_x + 0.145, tie_y + 0.97)
        via1(top, ground_x, tie_y + 0.5)

    # Straps to the channel
    end_y = tie_high + 1.2
    for (column, net), low in sorted(lowest.items()):
        track = track_x(column, net)
        box(top, METAL2, track - 0.1, low, track + 0.1, end_y)
        channel.connect(net, track, end_y, "below")
    for x in (bias_left, bias_right):
        box(top, METAL2, x - 0.1, y0 + ROW_PITCH, x + 0.1, end_y)
        channel.connect("dac_bias", x, end_y, "below")
    box(top, METAL2, ground_x - 0.1, tie_low + 0.3, ground_x + 0.1, end_y)
    channel.connect("VSSD", ground_x, end_y, "below")
    return end_y, tracks, ground_x


# FLOORPLAN
# Each stage sits beside its loads to keep the wiring on its outputs short.

# Fast tracks from the bottom up. No stage's input runs next to its output, where the stage's gain
# would multiply the coupling, and the decision nodes lie nearest the devices.
FAST_NETS = ["tail4", "tail3", "tail2", "tail1", "out1p", "out3n", "VREF_F", "out2p", "mirror4", "FAST",
             "out3p", "out1n", "out4", "decision_b", "out2n", "decision"]


def build():
    array_top, bit_nets, array_right = draw_array(0.0, 3.0)
    nets = {net for values in DEVICES.values() for net in values["nets"]}
    slow = sorted(nets - set(FAST_NETS) - set(bit_nets) - {"VSSD", "dac_bias"})
    order = ["VSSD", "dac_bias"] + bit_nets + slow + [net for net in FAST_NETS if net in nets]
    channel_bottom = grid(array_top + 0.3)
    fast = [net for net in FAST_NETS if net in nets]
    channel_top = channel.arrange(channel_bottom, order, fast)
    row = Row(0.0, grid(channel_top + 0.6))

    # Tails and bias sinks, right of the array
    Row(grid(array_right + 2.0), channel_bottom, "below").group(
        "nmos", ["XT1", "XT2", "XT3", "XT4", "XND", "XNK", "XOFFN", "XOFFK", "XOFFL", "XOFFM", "XOFFD"])

    # Bias mirrors and trim switches
    row.group("pmos", ["XSWL", "XSWM", "XPD", "XPN", "XPDAC", "XPK"])
    row.group("nmos", ["XSP0", "XSP1", "XSP2", "XSP3", "XSP4", "XSP5", "XSH"])
    row.group("pmos", ["XSN0", "XSN1", "XSN2", "XSN3", "XSN4", "XSN5", "XSHD"])

    # First stage, common centroid between dummies
    pair = DEVICES["XM1A"]
    fingers = int(pair["ng"])
    assert fingers % 2 == 0 and DEVICES["XM1B"]["ng"] == pair["ng"], "the pair splits in equal halves"
    half = {"width": microns(pair["w"]) / 2, "fingers": fingers // 2}
    dummy = {"nets": ["VSSD"] * 4, "width": microns(pair["w"]) / fingers, "fingers": 1, "length": microns(pair["l"])}
    row.group("nmos", [("DUMMY", dummy), ("XM1A", half), ("XM1B", half), ("XM1B", half), ("XM1A", half),
                       ("DUMMY", dummy)])
    row.loads("XRL1A", "XRL1B")

    # Second to fourth stages
    row.group("nmos", ["XM2A", "XM2B"])
    row.loads("XRL2A", "XRL2B")
    row.loads("XRL3A", "XRL3B")
    row.group("nmos", ["XM3A", "XM3B", "XM4A", "XM4B", "XOFFX"])
    row.resistor("XR4")

    # Decision stage and gates
    row.group("pmos", ["XP4A", "XP4B", "XP5", "XIP2"])
    row.group("nmos", ["XT5", "XOFFC", "XIN2"])
    row.standard_cells(["XENB", "XCOMP", "XZC"])

    # Devices that the floorplan does not name yet
    left = sorted(set(DEVICES) - set(placed))
    for kind in ("nmos", "pmos"):
        names = [name for name in left if DEVICES[name]["model"] == "sg13_lv_" + kind]
        if names:
            row.group(kind, names)
    for name in left:
        if DEVICES[name]["model"] == "rppd":
            row.resistor(name)

    channel.draw()
    for port in PORTS:
        channel.label(port)

    missing = sorted(set(DEVICES) - set(placed))
    assert not missing, "not drawn: " + " ".join(missing)


build()
drawing.save("comparator")
