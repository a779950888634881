import os

import drawing
from drawing import (METAL4, METAL5, ROOT, TOPMETAL1, TOPVIA1, VIA4, Row, box, centred, grid, microns, pcell,
                     place)

SCHEMATIC = os.path.join(ROOT, "circuits", "tac.sp")
PORTS = "VDDD VSSD EN ZC STOP ARM TAC_OUT IB_TAC".split()

# The drawing helpers are shared with the comparator (layout/drawing.py)
layout, top = drawing.begin("tac", SCHEMATIC)
channel, placed, DEVICES = drawing.channel, drawing.placed, drawing.DEVICES


# MIRROR ARRAY
# The source (S) and its diode-connected reference (R) are one row of equal unit fingers, point for
# point symmetric about the row's centre, so both have their centroid there, with a dummy at each end.
# The schematic gives each device as its units' total width and finger count.

HALF = "SRSSRSRS"    # from the left end to the centre; the right half is its mirror


def mirror_units():
    source, reference = DEVICES["XPS"], DEVICES["XPD"]
    unit = microns(reference["w"]) / int(reference["ng"])
    assert abs(microns(source["w"]) / int(source["ng"]) - unit) < 1e-6, "the units are equal"
    assert source["l"] == reference["l"] and source["nets"][1:] == reference["nets"][1:]
    order = HALF + HALF[::-1]
    assert (order.count("S"), order.count("R")) == (int(source["ng"]), int(reference["ng"])), order
    size = {"width": unit, "fingers": 1}
    dummy = {"nets": ["VDDD"] * 4, "length": microns(reference["l"]), **size}
    units = [("XPS" if letter == "S" else "XPD", size) for letter in order]
    return [("DUMMY", dummy)] + units + [("DUMMY", dummy)]


# HOLD CAPACITOR
# One MIM square. The bottom plate (Metal5) drops to VSSD on Metal4 from its lower margin. The top plate's
# TopMetal1 leaves the square towards the channel, beside the steering switches, and comes down through
# TopVia1 onto a Metal5 island and Via4 onto the Metal4 drop to TAC_OUT.

def capacitor(row, name):
    values = DEVICES[name]
    width, length = microns(values["w"]), microns(values["l"])
    top_net, bottom_net = values["nets"][:2]
    placed[name] += 1
    x0, y0 = grid(row.x + 0.6), grid(row.y + 2.6)    # the MIM's corner; Metal5 reaches 0.6 beyond it
    place(pcell("cmim", w=width, l=length), x0, y0)

    # Top plate: strap, island and drop
    strap = x0 + 0.6
    box(top, TOPMETAL1, strap, y0 - 2.4, strap + 2.0, y0 + 1.0)
    box(top, METAL5, strap + 0.45, y0 - 2.35, strap + 1.55, y0 - 1.25)
    centred(top, TOPVIA1, strap + 1.0, y0 - 1.6, 0.42, 0.42)
    centred(top, VIA4, strap + 1.0, y0 - 2.05, 0.19, 0.19)
    centred(top, METAL4, strap + 1.0, y0 - 2.05, 0.20, 0.29)
    channel.connect(top_net, strap + 1.0, y0 - 2.05, "above")

    # Bottom plate: two drops from its margin
    for x in (x0 + width - 6.0, x0 + width - 1.0):
        centred(top, VIA4, x, y0 - 0.3, 0.19, 0.19)
        centred(top, METAL4, x, y0 - 0.3, 0.20, 0.29)
        channel.connect(bottom_net, x, y0 - 0.3, "above")
    row.x = grid(x0 + width + 0.6 + 2.0)
    row.extent = max(row.extent, length + 3.2)


# FLOORPLAN
# Logic at the left end, the capacitor at the right end: STOP reaches only the stop latch's clock pin,
# about 100 um from TAC_OUT, and its track lies at the other edge of the channel. The cascode sits beside
# the mirror array and the steering switches between the cascode and the capacitor, so the steering node
# is a few microns of wire.

# Tracks from the bottom up, sensitive nodes nearest the devices with wider spacing
TRACKS = ["STOP", "ZC", "ARM", "EN", "discharge", "armed", "enable_b", "started", "stopped_b", "VSSD",
          "charge", "charge_b", "VDDD", "IB_TAC", "tac_rail", "mirror_gate", "source_top", "steer", "TAC_OUT"]
SPACED = ["STOP", "steer", "TAC_OUT"]


def build():
    row_y = None
    nets = {net for values in DEVICES.values() for net in values["nets"]}
    unused = {"started_b", "stopped"}    # the latches' outputs that nothing reads
    assert set(TRACKS) == nets - unused, sorted(nets - unused ^ set(TRACKS))
    channel_bottom = 0.0
    channel_top = channel.arrange(channel_bottom, TRACKS, SPACED)
    row_y = grid(channel_top + 0.6)
    row = Row(0.0, row_y)

    row.standard_cells(["XENB", "XDIS", "XARMED", "XSTART", "XSTOP", "XCHB", "XCH"], unused=unused)
    row.x = grid(row.x + 2.0)
    row.group("nmos", ["XOFFR"])
    row.group("pmos", ["XSWR"])
    row.resistor("XRCAS")
    row.group("pmos", mirror_units())
    row.group("pmos", ["XPC"], well="source_top")    # own well, no body effect
    row.group("pmos", ["XSD", "XSC"])
    capacitor(row, "XCT")
    row.group("nmos", ["XCLR"])

    channel.draw()
    for port in PORTS:
        channel.label(port)

    missing = sorted(set(DEVICES) - set(placed))
    assert not missing, "not drawn: " + " ".join(missing)


build()
drawing.save("tac")
