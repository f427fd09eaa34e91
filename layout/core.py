import os
import sys

import pya

# DEVICE SIZES
# The schematic's sizes and reasons; the layout only splits M1 to M4 into cells
NPN_ROW = [("dummy", 1), ("XQ1", 4), ("XQ5", 1), ("XQ2", 4), ("dummy", 1)]   # dummies the smallest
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
PMOS_GAP = 1.5
GATE_TRACK = 1.6              # fingers' ends to the first gate track
TIE_CLEAR = 0.8               # last gate track to the channel tie
TRACK = 1.0
WIRE = 0.4
RSIL_PITCH = 2.0
RPPD_PITCH = 4.0
STUB = 1.0                    # resistor head to its first track
PAD = 1.5                     # port pads beyond the rings

# PLACEMENT
# M1 pairs with M3 on x1, M2 with M4 on x2; every device has two cells in each row,
# and the four centroids coincide.
PMOS_ROWS = ["XM1 XM3 XM2 XM4 XM4 XM2 XM3 XM1", "XM2 XM4 XM1 XM3 XM3 XM1 XM4 XM2"]
PMOS_NETS = {"XM1": ("sm1", "d1", "x1"), "XM3": ("sm3", "d3", "x1"),
             "XM2": ("sm2", "d2", "x2"), "XM4": ("sm4", "d4", "x2")}
PMOS_TRACKS = ["d1", "sm1", "d3", "sm3", "d2", "sm2", "d4", "sm4"]
RPPD_ROWS = ["dummy", "XRM1", "XRM3", "XRM4", "XRM2", "dummy"]
RPPD_NETS = {"XRM1": "sm1", "XRM2": "sm2", "XRM3": "sm3", "XRM4": "sm4"}
NPN_PORTS = {"XQ1": ("c1", "inp", "e1"), "XQ5": ("cr", "br", "er"), "XQ2": ("c2", "inn", "e2")}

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
        hwire("Metal1", head_x(entry, 0), x, current_y)
        via(x, current_y, cuts=2)
        vwire("Metal2", x, last_jumper[kind] - WIRE / 2, current_y + WIRE / 2)

    # Jumper out
    if number == RSIL_UNITS:
        ends.append((exit_, "a2" if kind == "string" else "b2", current_y))
    else:
        x = head_x(exit_, tracks[kind])
        hwire("Metal1", head_x(exit_, 0), x, current_y)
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
        hwire("Metal1", head_x(side, 0), x, wire_y)
        via(x, wire_y, cuts=2)
        outer = stack[0] - PAD if side == "left" else stack[2] + PAD
        hwire("Metal2", x, outer, wire_y)
        port(net, "Metal2", outer, wire_y)

port("vss", "Metal1", stack[0] + RING / 2, stack[1] + RING / 2)

# INPUT FOLLOWERS
# Every terminal leaves downwards: collector on Metal3 at the device's left, base on
# Metal2 in its middle, emitter on Metal3 at its right.
npn_cells = [pcell("npn13G2", {"Nx": nx}) for _, nx in NPN_ROW]
row_width = sum(c.dbbox().width() for c in npn_cells) + NPN_GAP * (len(npn_cells) - 1)
npn_bottom = stack[1] - 2 * RING_CLEAR - max(c.dbbox().height() for c in npn_cells) - RING
npn_left = (stack[0] + stack[2]) / 2 - row_width / 2 - RING_CLEAR - RING
# The stack's lower tie closes the ring, because overlapping tie cells misplace contacts
ring("ptap1", npn_left, npn_bottom, npn_left + row_width + 2 * (RING_CLEAR + RING), stack[1],
     open_top=True)

x = npn_left + RING + RING_CLEAR
pad_y = npn_bottom - PAD
for (name, nx), cell in zip(NPN_ROW, npn_cells):
    ox, oy = x - cell.dbbox().left, npn_bottom + RING + RING_CLEAR - cell.dbbox().bottom
    place(cell, ox, oy)
    x += cell.dbbox().width() + NPN_GAP
    strips = shapes(cell, "Metal1")
    collector = max(strips, key=lambda b: b.top).moved(ox, oy)
    base = min(strips, key=lambda b: b.bottom).moved(ox, oy)
    emitter = shapes(cell, "Metal2")[0].moved(ox, oy)
    middle = emitter.center().x
    if name == "dummy":
        # All terminals on vss, so that LVS drops the device
        via(middle, collector.center().y, flat=True)
        via(middle, base.center().y, flat=True)
        vwire("Metal2", middle, base.center().y, collector.center().y)
        vwire("Metal1", middle, npn_bottom + RING / 2, base.center().y)
        continue

    c_net, b_net, e_net = NPN_PORTS[name]
    c_x = collector.left + 0.3
    e_x = emitter.right - 0.6
    via(c_x, collector.center().y, levels=2, flat=True)
    vwire("Metal3", c_x, pad_y, collector.center().y)
    port(c_net, "Metal3", c_x, pad_y)
    via(middle, base.center().y, flat=True)
    vwire("Metal2", middle, pad_y, base.center().y - 0.1)
    port(b_net, "Metal2", middle, pad_y)
    via(e_x, emitter.center().y, bottom=2, cuts=2)
    vwire("Metal3", e_x, pad_y, emitter.center().y)
    port(e_net, "Metal3", e_x, pad_y)

# FOLDING PMOS ARRAY
# Row 2 is row 1 mirrored. The gate straps face the channel between the rows and the
# source and drain risers face each row's own tracks. The outer ring alone is over
# 20 um from the fingers' inner ends (LU.a), so an ntap1 runs along the channel and
# each row gets its own pair of gate tracks.
unit = pcell("pmosHV", {"w": f"{PMOS_W / PMOS_CELLS:.3f}u", "l": f"{PMOS_L}u",
                        "ng": PMOS_NG // PMOS_CELLS})
active = [b for b in shapes(unit, "Activ") if b.height() > 1][0]
height = active.height()
risers = [b.center().x for b in shapes(unit, "Metal1")]
fingers = shapes(unit, "GatPoly")
strap = 0.5
pitch = active.width() + PMOS_GAP
columns = len(PMOS_ROWS[0].split()) + 2
array_left = stack[0] + RING + RING_CLEAR
array_right = array_left + columns * pitch - PMOS_GAP
channel = 2 * (GATE_TRACK + TRACK + TIE_CLEAR) + RING
row_bottom = stack[3] + 2.0 + RING + RING_CLEAR + len(PMOS_TRACKS) * TRACK + height
row_top = row_bottom + channel
pmos_ring = (array_left - RING_CLEAR - RING,
             row_bottom - height - len(PMOS_TRACKS) * TRACK - RING_CLEAR - RING,
             array_right + RING_CLEAR + RING,
             row_top + height + len(PMOS_TRACKS) * TRACK + RING_CLEAR + RING)
m3_x = {net: array_right + RING_CLEAR + RING + 2.0 + index * TRACK
        for index, net in enumerate(PMOS_TRACKS)}


def row_y(row, local):
    return row_top + local if row == 0 else row_bottom - local


def track_y(row, net):
    return row_y(row, height + (PMOS_TRACKS.index(net) + 1) * TRACK)


def gate_y(row, net):
    return row_y(row, -GATE_TRACK - ("x1", "x2").index(net) * TRACK)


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
            net = drain if index % 2 else source
            vwire("Metal1", rx, row_y(row, height - 0.1), track_y(row, net), width=0.3)
            via(rx, track_y(row, net))
        gx = x0 + active.center().x
        vwire("Metal1", gx, strap_y, gate_y(row, gate), width=0.3)
        via(gx, gate_y(row, gate))

# Tracks
first_riser = array_left + pitch + risers[0] - active.left
for net in PMOS_TRACKS:
    for row in (0, 1):
        hwire("Metal2", first_riser - 0.2, m3_x[net], track_y(row, net))
        via(m3_x[net], track_y(row, net), bottom=2)
    upper = pmos_ring[3] + PAD if net.startswith("d") else track_y(0, net)
    vwire("Metal3", m3_x[net], track_y(1, net), upper)
    if net.startswith("d"):
        port(net, "Metal3", m3_x[net], upper)

for index, net in enumerate(("x1", "x2")):
    join_x = pmos_ring[0] - PAD - index * TRACK
    for row in (0, 1):
        hwire("Metal2", join_x, array_right - pitch, gate_y(row, net))
        via(join_x, gate_y(row, net), bottom=2)
    vwire("Metal3", join_x, gate_y(1, net), gate_y(0, net))
    port(net, "Metal3", join_x, (gate_y(0, net) + gate_y(1, net)) / 2)

# Wells and ties
tie_y = row_bottom + channel / 2
place(pcell("ntap1", {"w": f"{pmos_ring[2] - pmos_ring[0] - 2 * RING:.3f}u", "l": f"{RING}u"}),
      pmos_ring[0] + RING, tie_y - RING / 2)
box("Metal1", pmos_ring[0] + 0.08, tie_y - RING / 2 + 0.08, pmos_ring[2] - 0.08, tie_y + RING / 2 - 0.08)
ring("ntap1", *pmos_ring)
box("ThickGateOx", array_left - 0.62, row_y(1, height + 0.62), array_right + 0.62, row_y(0, height + 0.62))
box("NWell", pmos_ring[0] - 0.5, pmos_ring[1] - 0.5, pmos_ring[2] + 0.5, pmos_ring[3] + 0.5)

# DEGENERATION RESISTORS
rppd = pcell("rppd", {"w": f"{RPPD_W}u", "l": f"{RPPD_L}u"})
rppd_head = max(-b.bottom for b in shapes(rppd, "Metal1"))
rm_left = m3_x[PMOS_TRACKS[-1]] + 1.0 + RING + RING_CLEAR + STUB + rppd_head
rm_bottom = (row_bottom + row_top) / 2 - (len(RPPD_ROWS) - 1) * RPPD_PITCH / 2 - RPPD_W / 2
sm_x = rm_left - rppd_head - STUB
avdd_x = rm_left + RPPD_L + rppd_head + STUB
rm_ring = (sm_x - RING_CLEAR - RING, rm_bottom - RING_CLEAR - RING, avdd_x + WIRE / 2 + RING_CLEAR + RING,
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
avdd_y = pmos_ring[3] - RING / 2
vwire("Metal2", avdd_x, rm_bottom + RPPD_PITCH, avdd_y)
hwire("Metal2", pmos_ring[2] - RING / 2, avdd_x, avdd_y)
via(pmos_ring[2] - RING / 2, avdd_y, cuts=2)
port("avdd", "Metal2", avdd_x, avdd_y)

box("Metal1", rm_ring[0] + 0.08, stack[3] - RING + 0.08, rm_ring[0] + RING - 0.08, rm_ring[1] + RING - 0.08)
box("Metal1", stack[2] - RING + 0.08, stack[3] - RING + 0.08, rm_ring[0] + RING - 0.08, stack[3] - 0.08)

# OUTPUT
layout.cleanup()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 1000)
print(f"core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {GDS}")
