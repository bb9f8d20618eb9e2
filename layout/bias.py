# navpix bias layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import box, label, pcell, place, shapes, start  # noqa: E402

layout, top = start("bias")

TRACK = 0.6     # pitch of the routing tracks above each row
GAP = 1.0       # Activ to Activ inside a row
HALF = 0.15     # half width of tracks and spines


def via(cut, lower, upper, x, y):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# record the vias on each track and spine, drawn once all rows are placed
tracks = {}     # (channel y, net) -> x of every via on it
spines = {}     # net -> y of every via on it


def channel(y, nets):
    return {net: y + i * TRACK for i, net in enumerate(nets)}


def stub(x, y, track_y, net):
    box("Metal1", x - 0.08, y, x + 0.08, track_y)
    via("Via1", "Metal1", "Metal2", x, track_y)
    tracks.setdefault((track_y, net), []).append(x)


# place a MOS with its source strips down to the rail, drain and gate up to the tracks
def mos(kind, w, l, ng, x, y, drain, gate, source, up, rail, rail_y):
    cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=str(ng))
    place(cell, x, y)
    strips = shapes(cell, "Metal1", x, y)
    fingers = shapes(cell, "GatPoly", x, y)
    nets = [source, drain] if ng == 1 else [source, drain, source]
    head = y + w / ng

    # contact the gate over the first finger, so a two-finger drain can leave upward past it
    for finger in fingers:
        box("GatPoly", finger[0], head, finger[2], head + 0.55)
    box("GatPoly", fingers[0][0], head + 0.25, fingers[-1][2], head + 0.55)
    gx = (fingers[0][0] + fingers[0][2]) / 2
    box("Cont", gx - 0.08, head + 0.32, gx + 0.08, head + 0.48)
    box("Metal1", gx - 0.15, head + 0.25, gx + 0.15, head + 0.55)
    if gate in (drain, rail):
        drain_strip = strips[1]
        box("Metal1", gx - 0.15, head + 0.25, drain_strip[2], head + 0.55)
    else:
        stub(gx, head + 0.55, up[gate], gate)

    for strip, net in zip(strips, nets):
        sx = (strip[0] + strip[2]) / 2
        box("Metal1", strip[0], head, strip[2], head + 0.55)
        if net == rail:
            box("Metal1", strip[0], rail_y, strip[2], y)
        elif net in up:
            stub(sx, head, up[net], net)
    return strips


# place a well tap rail on VDD under a PMOS row
def ntap_rail(x1, x2, y):
    place(pcell("ntap1", w="%gu" % (x2 - x1), l="1u"), x1, y)
    box("Metal1", X_VDD, y + 0.08, x2, y + 0.92)
    RAILS.append(y + 0.5)
    return y + 0.5


# place a PMOS in a well of its own, with its tap joined to the source strip
def pmos_own_well(w, l, x, y, drain, gate, source, up):
    tap_height = max(w, 1.0)
    tap_y = y + w / 2 - tap_height / 2
    place(pcell("ntap1", w="1u", l="%gu" % tap_height), x, tap_y)
    strips = mos("pmosHV", w, l, 1, x + 1.6, y, drain, gate, source, up, "VSS", Y_VSS)
    box("Metal1", x + 0.5, y, strips[0][2], y + min(w, 0.3))
    box("NWell", x - 0.62, min(y, tap_y) - 0.62, strips[1][2] + 0.69,
        max(y + w, tap_y + tap_height) + 0.62)
    return strips[1][2] + 0.07


X_VDD = -2.0
X_VSS = 107.0
X_VSS_LEFT = -4.0
RAILS = []
Y_VSS = 0.5

# tie the substrate along the bottom
place(pcell("ptap1", w="112u", l="1u"), X_VSS_LEFT, 0)
box("Metal1", X_VSS_LEFT, 0.08, X_VSS + 1.0, 0.92)
label("Metal1", "VSS", 1, Y_VSS)

# place the NMOS row: the VBN mirror, then the two diode stacks
y = 2.0
up = channel(y + 8.9, ["VBN", "VBD", "VJC", "VCN", "VCNO", "K1", "VDD", "VMID"])
x = 0.0
nmos = [(4, 8, "VBD", "VBN", "VSS"), (4, 8, "VBN", "VBN", "VSS"), (0.8, 4, "VJC", "VBN", "VSS"),
        (8, 1, "NA", "NA", "VSS"), (8, 1, "VCN", "VCN", "NA"),
        (2, 2, "NC", "NC", "VSS"), (2, 2, "VCNO", "VCNO", "NC")]
stacked = []
for w, l, drain, gate, source in nmos:
    strips = mos("nmosHV", w, l, 1, x, y, drain, gate, source, up, "VSS", Y_VSS)
    stacked.append((strips, y + w))
    x = strips[-1][2] + 0.07 + GAP

# join each diode stack's middle node above the pair
for lower, upper in ((3, 4), (5, 6)):
    strips, head = stacked[lower]
    box("Metal1", strips[1][0], head + 0.25, stacked[upper][0][0][2], head + 0.55)

# place the VJC stack and the VMID divider, each PMOS in its own well
x = pmos_own_well(0.3, 5, x + 3.2, y + 1.0, "VSS", "VSS", "VMID", up) + 3.2
x = pmos_own_well(0.3, 5, x, y + 1.0, "VMID", "VMID", "VDD", up) + 3.2
x = pmos_own_well(4, 1, x, y + 1.0, "VJC", "VJC", "K1", up)
Y_WELL = up["VMID"] + 0.4
Y_VDD_TRACK = up["VDD"]


# place a PMOS row on the VDD well
def pmos_row(devices, y, up, rail_y):
    for name, w, l, ng, x, drain, gate, source in devices:
        mos("pmosHV", w, l, ng, x, y, drain, gate, source, up, "VDD", rail_y)


# place a matched row from a pattern of unit letters
def pattern_row(pattern, units, x, y, pitch, up, rail_y):
    devices = []
    for letter in pattern:
        devices.append((letter, *units[letter][:3], x, *units[letter][3:]))
        x += pitch
    pmos_row(devices, y, up, rail_y)


DUMMY_8 = (4, 8, 1, "VDD", "VDD", "VDD")
DUMMY_2 = (14, 2, 2, "VDD", "VDD", "VDD")
UNIT_8 = 8.68 + GAP
UNIT_2 = 5.06 + GAP
CENTRE = 3 * UNIT_8 + 4.34
ROW_END = 7 * UNIT_8

# place the cascode bias copies, XMb2 right under the tail reference
rail_y = ntap_rail(-0.5, ROW_END, up["VMID"] + 1.2)
y = rail_y + 1.5
up = channel(y + 7.9, ["VBP", "VCN", "VCP", "VCNO"])
pmos_row([("XMb3", 5.6, 2, 1, CENTRE - 2.53 - GAP - 2.68, "VCN", "VBP", "VDD"),
          ("XMb2", 14, 2, 2, CENTRE - 2.53, "VCP", "VBP", "VDD"),
          ("XMb4", 5.6, 2, 1, CENTRE + 2.53 + GAP, "VCNO", "VBP", "VDD")], y, up, rail_y)

# place the tail reference between dummies
# The tail units are each column's own and lie in the slice's column amplifier.
rail_y = ntap_rail(-0.5, ROW_END, up["VCNO"] + 1.2)
y = rail_y + 1.5
up = channel(y + 7.9, ["VBD"])
pattern_row("DRD", {"D": DUMMY_2, "R": (14, 2, 2, "VBD", "VBD", "VDD")},
            CENTRE - UNIT_2 - 2.53, y, UNIT_2, up, rail_y)

# place the J reference diode between dummies
# The J units and the pedestal are each column's own and lie in the slice.
rail_y = ntap_rail(-0.5, ROW_END, up["VBD"] + 1.2)
y = rail_y + 1.5
up = channel(y + 4.9, ["IBIAS"])
pattern_row("DRD", {"D": DUMMY_8, "R": (4, 8, 1, "IBIAS", "IBIAS", "VDD")},
            2 * UNIT_8, y, UNIT_8, up, rail_y)

# place the VJC stack's upper diode and the copy of the J diode into the NMOS mirror
rail_y = ntap_rail(-0.5, ROW_END, up["IBIAS"] + 1.2)
y = rail_y + 1.5
up = channel(y + 4.9, ["IBIAS", "VBN", "K1"])
pmos_row([("XMk1", 1, 4, 1, 1.0, "K1", "K1", "VDD"),
          ("XMb1", 4, 8, 1, CENTRE - 10.34 - GAP - 8.68, "VBN", "IBIAS", "VDD")], y, up, rail_y)
box("NWell", -1.2, Y_WELL, 95.5, y + 4.62)
box("ThickGateOx", -1.2, 1.4, ROW_END + 0.5, y + 4.8)

# place the filter and cascode resistors, with both ends at the bottom
Y_RES = 22.5
LEVEL = {"IBIAS": 21.4, "VJ": 20.8, "VBD": 20.2, "VBP": 19.6, "VCP": 19.0}
resistors = [("rhigh", "33.155u", "7", 82.0, "IBIAS", "VJ"),
             ("rhigh", "33.155u", "7", 89.0, "VBD", "VBP"),
             ("rppd", "32.725u", "5", 98.0, "VCP", "VSS")]
ends = {}
for kind, length, bends, x, first, last in resistors:
    cell = pcell(kind, w="0.5u", l=length, b=bends)
    place(cell, x, Y_RES)
    pads = shapes(cell, "Metal1", x, Y_RES)
    for pad, net in ((pads[0], first), (pads[-1], last)):
        ends[net] = pad

# Extend the VDD well under the rhigh pair, which puts their body on VDD as in the schematic.
box("NWell", 80.8, Y_WELL, 95.5, Y_RES + 35.5)

# tie the rppd to VSS at the right
rppd_end = ends["VSS"]
box("Metal1", rppd_end[0], rppd_end[1], X_VSS + 1.0, rppd_end[3])

# set the spines on Metal3 beside the rows
SPINE_X = {}
for i, net in enumerate(["VBN", "VBD", "VJC", "VCN", "VCNO", "K1", "IBIAS", "VCP"]):
    SPINE_X[net] = ROW_END + 1.3 + 0.8 * i
for i, net in enumerate(["VMID", "VJ", "VBP"]):
    SPINE_X[net] = ROW_END + 8.8 + 1.2 * i

# bring each resistor end down to its own Metal2 level
for net, level in LEVEL.items():
    pad = ends[net]
    x = (pad[0] + pad[2]) / 2
    box("Metal1", x - 0.08, pad[1], x + 0.08, pad[3])
    box("Metal1", x - 0.08, level, x + 0.08, pad[1])
    via("Via1", "Metal1", "Metal2", x, level)
    tracks.setdefault((level, net), []).append(x)

# draw the Metal2 tracks, joined to their spines or to the VDD strap
for (track_y, net), xs in tracks.items():
    if net == "VDD":
        x1, x2 = X_VDD + 0.5, max(xs)
        via("Via1", "Metal1", "Metal2", x1, track_y)
    elif net in SPINE_X:
        x1, x2 = min(xs + [SPINE_X[net]]), max(xs + [SPINE_X[net]])
        via("Via2", "Metal2", "Metal3", SPINE_X[net], track_y)
        spines.setdefault(net, []).append(track_y)
    else:
        x1, x2 = min(xs), max(xs) + 2.0
        label("Metal2", net, x2 - 0.5, track_y)
    box("Metal2", x1 - HALF, track_y - HALF, x2 + HALF, track_y + HALF)

# place the MIMs over the rows: XCv on VSS at the left, XCj and XCbp on VDD
# The top plates drop to Metal4 below the MIM row, where nothing else uses Metal4 or Metal5.
Y_CAP = 21.0
Y_LEAD = Y_CAP - 2.33
top_plate = pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                  vt1_columns=2, vt1_rows=2)
for size, x, net, tab_x, lead_y in ((25.8, 0.6, "VMID", 24.0, Y_LEAD - 1.2),
                                    (36.5, 28.6, "VJ", 60.0, Y_LEAD),
                                    (36.5, 67.0, "VBP", SPINE_X["VBP"], Y_LEAD)):
    place(pcell("cmim", w="%gu" % size, l="%gu" % size), x, Y_CAP)
    place(top_plate, tab_x, lead_y)
    box("TopMetal1", tab_x - 1.05, lead_y, tab_x + 1.05, Y_CAP + 0.5)
    box("Metal4", tab_x, lead_y - 0.15, SPINE_X[net], lead_y + 0.15)
    via("Via3", "Metal3", "Metal4", SPINE_X[net], lead_y)
    spines.setdefault(net, []).append(lead_y)

# tie the bottom plates: VDD through the tap rails below, VSS through a strap at the left
rail_stack = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
box("Metal5", 65.5, Y_CAP - 0.6, 66.6, Y_CAP + 37.1)
for rail_y in RAILS[1:]:
    place(rail_stack, 62.0, rail_y)
box("Metal5", X_VSS_LEFT, Y_CAP, 0.0, Y_CAP + 2.0)
place(rail_stack, X_VSS_LEFT + 0.5, Y_CAP + 1.0)
box("Metal1", X_VSS_LEFT, 0.08, X_VSS_LEFT + 1.0, Y_CAP + 1.4)
box("Metal1", X_VDD, Y_VDD_TRACK - 0.5, X_VDD + 1.0, RAILS[-1] + 0.5)
box("Metal1", X_VSS, 0.08, X_VSS + 1.0, rppd_end[3])

# draw the spines and label the ports
for net, ys in spines.items():
    x = SPINE_X[net]
    # keep a spine with one via, VJC now, above Metal3's least area (M3.d)
    box("Metal3", x - HALF, min(ys) - HALF, x + HALF, max(max(ys) + HALF, min(ys) + 0.6))
    if net in ("IBIAS", "VCP", "VCN", "VCNO", "VMID", "VJ", "VBP", "VJC"):
        label("Metal3", net, x, min(ys))
label("Metal1", "VDD", X_VDD + 0.5, RAILS[0])

layout.write(output)
