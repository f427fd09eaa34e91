import os
import sys

import pya

# DEVICE SIZES
# The schematic's sizes and reasons; the layout only splits M1 to M4 into cells
NPN_NX = 10                   # every unit, dummies too, so that the end units see a neighbor
PMOS_W = 192.0
PMOS_L = 2.0
PMOS_NG = 16
PMOS_CELLS = 4                # cells a device, two in each row of the centroid
RPPD_W = 2.0
RPPD_L = 16.6
RSIL_W = 1.0
RSIL_L = 100.0
RSIL_UNITS = 20               # string and RL each
RSIL_DUMMIES = 2              # at each end of the stack
STRING_TAPS = {5: "tp2", 8: "tp5", 9: "tp10", 11: "tn10", 12: "tn5", 15: "tn2"}

# Inner nets of the string and RL after each unit, named as in the schematic so that the
# operating-point hints reach them in the extracted netlist too
STRING_NETS = ["s1", "s2", "s3", "s4", "tp2", "s6", "s7", "tp5", "tp10", "mid",
               "tn10", "tn5", "s13", "s14", "tn2", "s16", "s17", "s18", "s19"]
LOAD_NETS = [f"l{number}" for number in range(1, 20)]

# PITCHES
RING = 1.0                    # ntap1 under 1 um breaks NBL.a
RING_CLEAR = 1.5
NPN_GAP = 1.0
BUS_CLEAR = 1.5               # follower strips' ends to the first bus
PMOS_GAP = 1.5
GATE_TRACK = 1.6              # fingers' ends to the first gate track
TIE_CLEAR = 0.8               # last gate track to the channel tie
TRACK = 1.0
WIRE = 0.4
HEAD_WIRE = 0.3               # a resistor head's two leads then sit 0.3 um apart; at 0.4 um they
                              # would be 0.2 um apart, under M1.e's 0.22 um beside a line over 0.3 um
STRAP = 1.0                   # avdd strap of the degeneration resistors
RSIL_PITCH = 2.0
RPPD_PITCH = 4.0
STUB = 1.0                    # resistor head to its first track
PAD = 1.5                     # port pads beyond the rings

# PLACEMENT
# Q1 and Q2 alternate around Q5, so the three centroids coincide
NPN_ROW = "dummy XQ1 XQ2 XQ1 XQ2 XQ5 XQ2 XQ1 XQ2 XQ1 dummy".split()
NPN_PORTS = {"XQ1": ("c1", "inp", "e1"), "XQ5": ("cr", "br", "er"), "XQ2": ("c2", "inn", "e2")}

# M1 pairs with M3 on x1, M2 with M4 on x2; every device has two cells in each row,
# and the four centroids coincide.
PMOS_ROWS = ["XM1 XM3 XM2 XM4 XM4 XM2 XM3 XM1", "XM2 XM4 XM1 XM3 XM3 XM1 XM4 XM2"]
PMOS_NETS = {"XM1": ("sm1", "d1", "x1"), "XM3": ("sm3", "d3", "x1"),
             "XM2": ("sm2", "d2", "x2"), "XM4": ("sm4", "d4", "x2")}
SOURCES = ["sm1", "sm3", "sm2", "sm4"]
DRAINS = ["d1", "d3", "d2", "d4"]
# Tracks from each row outwards, avdd between drains. Row 2 takes the nets in reverse, so
# every drain has the same riser length and crossings over the two rows.
PMOS_TRACKS = [SOURCES + ["avdd"] + [net for drain in DRAINS for net in (drain, "avdd")],
               SOURCES[::-1] + ["avdd"] + [net for drain in DRAINS[::-1] for net in (drain, "avdd")]]
COLUMNS = SOURCES + ["avdd"] + [net for drain in DRAINS for net in (drain, "avdd")]
RPPD_ROWS = ["dummy", "XRM1", "XRM3", "XRM4", "XRM2", "dummy"]
RPPD_NETS = {"XRM1": "sm1", "XRM2": "sm2", "XRM3": "sm3", "XRM4": "sm4"}

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/core.gds")
PNG = os.path.join(ROOT, "doc/core_layout.png")
LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10,
          "Via2": 29, "Metal3": 30, "NWell": 31, "ThickGateOx": 44}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


# DRAWING
def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2, purpose=0):
    x1, y1, x2, y2 = snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))
    top.shapes(layout.layer(LAYERS[name], purpose)).insert(pya.DBox(x1, y1, x2, y2))


def hwire(name, x1, x2, y, width=WIRE):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width=WIRE):
    box(name, x - width / 2, y1, x + width / 2, y2)


def via(x, y, bottom=1, levels=1, cuts=1, flat=False):
    x, y = snap(x), snap(y)
    half_x, half_y = (0.4, 0.105) if flat else (0.2 + 0.21 * (cuts - 1), 0.2)
    for level in range(bottom, bottom + levels + 1):
        box(f"Metal{level}", x - half_x, y - half_y, x + half_x, y + half_y)
    for level in range(bottom, bottom + levels):
        for cut in range(cuts):
            cx = x + 0.42 * (cut - (cuts - 1) / 2)
            box(f"Via{level}", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)


def port(net, metal, x, y):
    # Text on the pin purpose, which Magic reads as a port
    box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2, purpose=2)
    top.shapes(layout.layer(LAYERS[metal], 2)).insert(pya.DText(net, snap(x), snap(y)))


def label(net, metal, x, y):
    # Text on the label purpose names the net without making it a port
    top.shapes(layout.layer(LAYERS[metal], 25)).insert(pya.DText(net, snap(x), snap(y)))


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(cell, x, y, rotation=0, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def shapes(cell, name):
    found = []
    shape = cell.begin_shapes_rec(layout.layer(LAYERS[name], 0))
    while not shape.at_end():
        if not shape.shape().is_text():
            found.append(shape.shape().dbbox().transformed(shape.dtrans()))
        shape.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


def ring(kind, x1, y1, x2, y2, open_top=False):
    sides = [(x1, y1, x2, y1 + RING)]
    if not open_top:
        sides.append((x1, y2 - RING, x2, y2))
    upper = y2 if open_top else y2 - RING
    sides += [(x1, y1 + RING, x1 + RING, upper), (x2 - RING, y1 + RING, x2, upper)]
    for left, bottom, right, upper in sides:
        place(pcell(kind, {"w": f"{right - left:.3f}u", "l": f"{upper - bottom:.3f}u"}), left, bottom)
        # The tie cells stop their Metal1 short of their ends, so bridge the corners
        reach = RING if right - left == RING else 0
        box("Metal1", left + 0.08, bottom - reach + 0.08, right - 0.08, upper + reach - 0.08)


# RESISTOR STACK
# Units lie along x, string and RL alternating, so every head is at the left or right
# edge. A tap leaves from the upper half of the head of the unit before it, apart from
# the jumper on the lower half, so each gain's RD holds as many jumpers as units.
rsil = pcell("rsil", {"w": f"{RSIL_W}u", "l": f"{RSIL_L}u"})
head = max(-b.bottom for b in shapes(rsil, "Metal1"))
order = ["dummy"] * RSIL_DUMMIES + ["string", "load"] * RSIL_UNITS + ["dummy"] * RSIL_DUMMIES
tracks = {"string": head + STUB, "load": head + STUB + TRACK, "tap": head + STUB + 2 * TRACK}
stack = (-tracks["tap"] - WIRE / 2 - RING_CLEAR - RING, -RING_CLEAR - RING,
         RSIL_L + tracks["tap"] + WIRE / 2 + RING_CLEAR + RING,
         (len(order) - 1) * RSIL_PITCH + RSIL_W + RING_CLEAR + RING)
ring("ptap1", *stack)


def head_x(side, reach):
    return -reach if side == "left" else RSIL_L + reach


count = {"string": 0, "load": 0}
last_jumper = {}
for row, kind in enumerate(order):
    y = row * RSIL_PITCH
    place(rsil, 0, y + RSIL_W, rotation=3)
    current_y = y + WIRE / 2
    sense_y = y + RSIL_W - WIRE / 2
    if kind == "dummy":
        for side in ("left", "right"):
            hwire("Metal1", head_x(side, 0), head_x(side, tracks["tap"] + WIRE / 2 + RING_CLEAR + 0.5),
                  current_y)
        continue

    count[kind] += 1
    number = count[kind]
    entry, exit_ = ("left", "right") if number % 2 else ("right", "left")
    ends = []

    # Jumper in
    if number == 1:
        ends.append((entry, "a1" if kind == "string" else "b1", current_y))
    else:
        x = head_x(entry, tracks[kind])
        hwire("Metal1", head_x(entry, 0), x, current_y, width=HEAD_WIRE)
        via(x, current_y, cuts=2)
        vwire("Metal2", x, last_jumper[kind] - WIRE / 2, current_y + WIRE / 2)

    # Jumper out
    if number == RSIL_UNITS:
        ends.append((exit_, "a2" if kind == "string" else "b2", current_y))
    else:
        x = head_x(exit_, tracks[kind])
        hwire("Metal1", head_x(exit_, 0), x, current_y, width=HEAD_WIRE)
        via(x, current_y, cuts=2)
        last_jumper[kind] = current_y
        names = STRING_NETS if kind == "string" else LOAD_NETS
        if not names[number - 1].startswith(("tp", "tn")):
            label(names[number - 1], "Metal1", (head_x(exit_, 0) + x) / 2, current_y)
    if kind == "string" and number in STRING_TAPS:
        ends.append((exit_, STRING_TAPS[number], sense_y))

    # Ends and taps
    for side, net, wire_y in ends:
        x = head_x(side, tracks["tap"])
        hwire("Metal1", head_x(side, 0), x, wire_y, width=HEAD_WIRE)
        via(x, wire_y, cuts=2)
        outer = stack[0] - PAD if side == "left" else stack[2] + PAD
        hwire("Metal2", x, outer, wire_y)
        port(net, "Metal2", outer, wire_y)

port("vss", "Metal1", stack[0] + RING / 2, stack[1] + RING / 2)

# INPUT FOLLOWERS
# The units stand upright, so the collector, emitter and base strips run along y. Q1's
# units feed buses above the row and Q2's the mirror set below, emitter nearest, then
# base, then collector. Every bus spans the row and leaves on Metal2, Q1's to the left
# and Q2's to the right, so both sets have one length. Q5 leaves downwards across Q2's.
npn = pcell("npn13G2", {"Nx": NPN_NX})
upright = pya.DTrans(1, False, 0, 0)
outline = npn.dbbox().transformed(upright)
metal1 = [b.transformed(upright) for b in shapes(npn, "Metal1")]
collector, base = sorted((b for b in metal1 if b.height() > 5), key=lambda b: b.left)
pads = sorted((b for b in metal1 if b.height() < 1), key=lambda b: b.bottom)
emitter = shapes(npn, "Metal2")[0].transformed(upright)
strip_top = max(collector.top, base.top, emitter.top)
strip_bottom = min(collector.bottom, base.bottom, emitter.bottom)

row_width = len(NPN_ROW) * outline.width() + (len(NPN_ROW) - 1) * NPN_GAP
npn_left = (stack[0] + stack[2]) / 2 - row_width / 2 - RING_CLEAR - RING
npn_right = npn_left + row_width + 2 * (RING_CLEAR + RING)
# One free track above Q1's buses matches Q5's leads below Q2's
npn_y = stack[1] - RING_CLEAR - WIRE / 2 - max(outline.top, strip_top + BUS_CLEAR + 3 * TRACK)
lead_y = npn_y + strip_bottom - BUS_CLEAR - 3 * TRACK
npn_bottom = lead_y - WIRE / 2 - RING_CLEAR - RING
pad_y = npn_bottom - PAD
# The stack's lower tie closes the ring, because overlapping tie cells misplace contacts
ring("ptap1", npn_left, npn_bottom, npn_right, stack[1], open_top=True)


def bus_y(side, level):
    return (npn_y + strip_top + BUS_CLEAR + level * TRACK if side == "up"
            else npn_y + strip_bottom - BUS_CLEAR - level * TRACK)


units = []
for index, name in enumerate(NPN_ROW):
    ox = npn_left + RING + RING_CLEAR + index * (outline.width() + NPN_GAP) - outline.left
    place(npn, ox, npn_y, rotation=1)
    c_x, e_x, b_x = collector.center().x + ox, emitter.center().x + ox, base.center().x + ox
    if name == "dummy":
        # All terminals on vss through one emitter pad, so that LVS drops the device
        pad = pads[len(pads) // 2]
        side = npn_left + RING / 2 if index == 0 else npn_right - RING / 2
        hwire("Metal1", min(side, collector.left + ox), max(side, base.right + ox), pad.center().y + npn_y,
              width=0.6)
        continue
    if name == "XQ5":
        vwire("Metal1", c_x, npn_y + collector.bottom + 0.1, lead_y, width=collector.width())
        vwire("Metal1", b_x, npn_y + base.bottom + 0.1, lead_y, width=base.width())
        for net, x in zip(NPN_PORTS[name][:2], (c_x, b_x)):
            via(x, lead_y)
            vwire("Metal2", x, pad_y, lead_y)
            port(net, "Metal2", x, pad_y)
        via(e_x, npn_y + emitter.bottom + 0.3, bottom=2)
        vwire("Metal3", e_x, pad_y, npn_y + emitter.bottom + 0.3)
        port(NPN_PORTS[name][2], "Metal3", e_x, pad_y)
        continue

    units.append(ox)
    side = "up" if name == "XQ1" else "down"
    strip_end = {"up": lambda b: b.top - 0.1, "down": lambda b: b.bottom + 0.1}[side]
    vwire("Metal2", e_x, npn_y + strip_end(emitter), bus_y(side, 0), width=0.6)
    vwire("Metal1", b_x, npn_y + strip_end(base), bus_y(side, 1), width=base.width())
    vwire("Metal1", c_x, npn_y + strip_end(collector), bus_y(side, 2), width=collector.width())
    via(b_x, bus_y(side, 1))
    via(c_x, bus_y(side, 2))

for name, side, pad_x in (("XQ1", "up", npn_left - PAD), ("XQ2", "down", npn_right + PAD)):
    c_net, b_net, e_net = NPN_PORTS[name]
    for level, (net, strip) in enumerate(((e_net, emitter), (b_net, base), (c_net, collector))):
        xs = [ox + strip.center().x for ox in units] + [pad_x]
        hwire("Metal2", min(xs) - 0.3, max(xs) + 0.3, bus_y(side, level))
        port(net, "Metal2", pad_x, bus_y(side, level))

# FOLDING PMOS ARRAY
# Row 2 is row 1 mirrored. The gate straps face the channel between the rows and the
# source and drain risers face each row's own tracks. The outer ring alone is over
# 20 um from the fingers' inner ends (LU.a), so an ntap1 runs along the channel.
unit = pcell("pmosHV", {"w": f"{PMOS_W / PMOS_CELLS:.3f}u", "l": f"{PMOS_L}u",
                        "ng": PMOS_NG // PMOS_CELLS})
active = [b for b in shapes(unit, "Activ") if b.height() > 1][0]
height = active.height()
risers = [b.center().x for b in shapes(unit, "Metal1")]
fingers = shapes(unit, "GatPoly")
strap = 0.5
pitch = active.width() + PMOS_GAP
columns = len(PMOS_ROWS[0].split()) + 2
levels = len(PMOS_TRACKS[0]) + 1          # the last carries the gate line
array_left = stack[0] + RING + RING_CLEAR
array_right = array_left + columns * pitch - PMOS_GAP
channel = 2 * (GATE_TRACK + 2 * TRACK + TIE_CLEAR) + RING
row_bottom = stack[3] + 2.0 + RING + RING_CLEAR + levels * TRACK + height
row_top = row_bottom + channel
pmos_ring = (array_left - RING_CLEAR - RING, row_bottom - height - levels * TRACK - RING_CLEAR - RING,
             array_right + RING_CLEAR + RING, row_top + height + levels * TRACK + RING_CLEAR + RING)
column_x = [array_right + RING_CLEAR + RING + 2.0 + index * TRACK for index in range(len(COLUMNS))]
m3_x = {net: x for net, x in zip(COLUMNS, column_x) if net != "avdd"}


def row_y(row, local):
    return row_top + local if row == 0 else row_bottom - local


def track_y(row, level):
    return row_y(row, height + (level + 1) * TRACK)


def gate_y(row, level):
    return row_y(row, -GATE_TRACK - level * TRACK)


def cell_x(column):
    return array_left + column * pitch + active.center().x - active.left


# Gates: the middle four cells of a row meet on the inner track, the outer four on the
# outer track beyond an avdd shield. x1 and x2 never cross: the inner track leaves
# through the middle of its own row, the outer one at the array's end.
gates = [[PMOS_NETS[name][2] for name in pattern.split()] for pattern in PMOS_ROWS]
inner = [row_gates[len(row_gates) // 2] for row_gates in gates]
for row, pattern in enumerate(PMOS_ROWS):
    strap_y = row_y(row, fingers[0].bottom - strap / 2)
    for column, name in enumerate(["dummy"] + pattern.split() + ["dummy"]):
        x0 = array_left + column * pitch - active.left
        place(unit, x0, row_y(row, 0), mirror=(row == 1))
        box("GatPoly", x0 + fingers[0].left, row_y(row, fingers[0].bottom),
            x0 + fingers[-1].right, row_y(row, fingers[0].bottom - strap))
        for finger in fingers:
            fx = x0 + finger.center().x
            box("Cont", fx - 0.08, strap_y - 0.08, fx + 0.08, strap_y + 0.08)
        hwire("Metal1", x0 + fingers[0].center().x - 0.2, x0 + fingers[-1].center().x + 0.2,
              strap_y, width=0.3)
        xs = [x0 + r for r in risers]

        if name == "dummy":
            side = pmos_ring[0] + RING / 2 if column == 0 else pmos_ring[2] - RING / 2
            for rx in xs:
                vwire("Metal1", rx, row_y(row, height - 0.1), row_y(row, height + 0.7), width=0.3)
            for bar_y in (strap_y, row_y(row, height + 0.55)):
                hwire("Metal1", min(xs + [side]), max(xs + [side]), bar_y, width=0.3)
            continue

        source, drain, gate = PMOS_NETS[name]
        for index, rx in enumerate(xs):
            level = PMOS_TRACKS[row].index(drain if index % 2 else source)
            vwire("Metal1", rx, row_y(row, height - 0.1), track_y(row, level), width=0.3)
            via(rx, track_y(row, level))
        level = 0 if gate == inner[row] else 2
        vwire("Metal1", cell_x(column), strap_y, gate_y(row, level), width=0.3)
        via(cell_x(column), gate_y(row, level))

# Gate tracks
middle_x = (cell_x(columns // 2 - 1) + cell_x(columns // 2)) / 2
tie_y = row_bottom + channel / 2
inner_span = [column + 1 for column, net in enumerate(gates[0]) if net == inner[0]]
for row in (0, 1):
    hwire("Metal2", cell_x(inner_span[0]) - 0.2, cell_x(inner_span[-1]) + 0.2, gate_y(row, 0))
    hwire("Metal2", cell_x(inner_span[0]) - 1.0, cell_x(inner_span[-1]) + 1.0, gate_y(row, 1))
    via(middle_x, gate_y(row, 1))
    vwire("Metal1", middle_x, gate_y(row, 1), tie_y, width=0.3)
    if inner[row] == "x2":
        hwire("Metal2", cell_x(0), cell_x(columns - 2) + 0.2, gate_y(row, 2))
    else:
        hwire("Metal2", cell_x(1) - 0.2, cell_x(columns - 1), gate_y(row, 2))

# x1 joins at the left end and leaves under the array, x2 the mirror image
for net, inner_row, join_x, end_y in (("x1", 1, cell_x(0), pmos_ring[1] - 1.0),
                                      ("x2", 0, cell_x(columns - 1), pmos_ring[3] + PAD)):
    line_y = track_y(inner_row, levels - 1)
    vwire("Metal3", join_x, gate_y(1 - inner_row, 2), line_y)
    hwire("Metal2", join_x, middle_x, line_y)
    vwire("Metal3", middle_x, gate_y(inner_row, 0), end_y)
    for x, y in ((join_x, gate_y(1 - inner_row, 2)), (join_x, line_y), (middle_x, line_y),
                 (middle_x, gate_y(inner_row, 0))):
        via(x, y, bottom=2)
    port(net, "Metal3", middle_x, end_y)

# Source and drain tracks
# Every drain track runs to the last column, so all four have one length, and every
# drain column spans the same height between avdd columns.
first_riser = array_left + pitch + risers[0] - active.left
track_end = column_x[-1]
column_bottom = track_y(1, len(PMOS_TRACKS[1]) - 1)
for row in (0, 1):
    for level, net in enumerate(PMOS_TRACKS[row]):
        y = track_y(row, level)
        if net == "avdd":
            hwire("Metal2", pmos_ring[0] + RING / 2, track_end, y)
            via(pmos_ring[0] + RING / 2, y)
            for x in (x for column_net, x in zip(COLUMNS, column_x) if column_net == "avdd"):
                via(x, y, bottom=2)
            continue
        hwire("Metal2", first_riser - 0.2, track_end if net in DRAINS else m3_x[net], y)
        via(m3_x[net], y, bottom=2)

for net, x in zip(COLUMNS, column_x):
    if net in SOURCES:
        vwire("Metal3", x, track_y(1, PMOS_TRACKS[1].index(net)), track_y(0, PMOS_TRACKS[0].index(net)))
        continue
    vwire("Metal3", x, column_bottom, pmos_ring[3] + PAD)
    if net in DRAINS:
        port(net, "Metal3", x, pmos_ring[3] + PAD)

# Wells and ties
# An avdd strip on Metal2 over the channel tie shields the two outer gate tracks
place(pcell("ntap1", {"w": f"{pmos_ring[2] - pmos_ring[0] - 2 * RING:.3f}u", "l": f"{RING}u"}),
      pmos_ring[0] + RING, tie_y - RING / 2)
box("Metal1", pmos_ring[0] + 0.08, tie_y - RING / 2 + 0.08, pmos_ring[2] - 0.08, tie_y + RING / 2 - 0.08)
hwire("Metal2", pmos_ring[0] + RING / 2, pmos_ring[2] - RING / 2, tie_y, width=0.6)
for column in range(columns + 1):
    via(array_left + column * pitch - PMOS_GAP / 2, tie_y)
ring("ntap1", *pmos_ring)
box("ThickGateOx", array_left - 0.62, row_y(1, height + 0.62), array_right + 0.62, row_y(0, height + 0.62))
box("NWell", pmos_ring[0] - 0.5, pmos_ring[1] - 0.5, pmos_ring[2] + 0.5, pmos_ring[3] + 0.5)

# DEGENERATION RESISTORS
# The avdd strap is fed in its middle, between RM3 and RM4, so RM1 and RM2, and RM3 and
# RM4, see the same drop along it
rppd = pcell("rppd", {"w": f"{RPPD_W}u", "l": f"{RPPD_L}u"})
rppd_head = max(-b.bottom for b in shapes(rppd, "Metal1"))
rm_left = column_x[-1] + 1.0 + RING + RING_CLEAR + STUB + rppd_head
rm_bottom = (row_bottom + row_top) / 2 - (len(RPPD_ROWS) - 1) * RPPD_PITCH / 2 - RPPD_W / 2
sm_x = rm_left - rppd_head - STUB
avdd_x = rm_left + RPPD_L + rppd_head + STUB
rm_ring = (sm_x - RING_CLEAR - RING, rm_bottom - RING_CLEAR - RING, avdd_x + STRAP / 2 + RING_CLEAR + RING,
           rm_bottom + (len(RPPD_ROWS) - 1) * RPPD_PITCH + RPPD_W + RING_CLEAR + RING)
ring("ptap1", *rm_ring)

for row, name in enumerate(RPPD_ROWS):
    middle = rm_bottom + row * RPPD_PITCH + RPPD_W / 2
    place(rppd, rm_left, middle + RPPD_W / 2, rotation=3)
    if name == "dummy":
        hwire("Metal1", rm_left, rm_ring[0] + RING / 2, middle)
        hwire("Metal1", rm_left + RPPD_L, rm_ring[2] - RING / 2, middle)
        continue
    hwire("Metal1", rm_left, sm_x, middle)
    via(sm_x, middle)
    hwire("Metal2", m3_x[RPPD_NETS[name]], sm_x, middle)
    via(m3_x[RPPD_NETS[name]], middle, bottom=2)
    hwire("Metal1", rm_left + RPPD_L, avdd_x, middle)
    via(avdd_x, middle)

# SUPPLIES
feed_y = rm_bottom + (len(RPPD_ROWS) - 1) * RPPD_PITCH / 2 + RPPD_W / 2
avdd_y = pmos_ring[3] - RING / 2
vwire("Metal2", avdd_x, rm_bottom + RPPD_PITCH, avdd_y, width=STRAP)
hwire("Metal2", avdd_x, rm_ring[2] + PAD, feed_y, width=STRAP)
port("avdd", "Metal2", rm_ring[2] + PAD, feed_y)
# The well's own tie carries no current, so it may join the strap's far end
hwire("Metal2", pmos_ring[2] - RING / 2, avdd_x, avdd_y)
via(pmos_ring[2] - RING / 2, avdd_y, cuts=2)

box("Metal1", rm_ring[0] + 0.08, stack[3] - RING + 0.08, rm_ring[0] + RING - 0.08, rm_ring[1] + RING - 0.08)
box("Metal1", stack[2] - RING + 0.08, stack[3] - RING + 0.08, rm_ring[0] + RING - 0.08, stack[3] - 0.08)

# OUTPUT
layout.cleanup()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
# Plain fills keep the picture small, and the PCells' own texts are hidden
view.set_config("no-stipple", "true")
layer = view.begin_layers()
while not layer.at_end():
    if layer.current().source_layer in (40, 51, 52, 63):
        layer.current().visible = False
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 1000)
print(f"core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {GDS}")
