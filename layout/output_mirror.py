# navpix output_mirror layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import box, label, pcell, place, shapes, start  # noqa: E402

layout, top = start("output_mirror")

TRACK = 0.6     # pitch of the routing tracks above the row
GAP = 1.0       # Activ to Activ in the row
HALF = 0.15     # half width of the tracks


def via(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# record the vias on each track, drawn once the row is placed
tracks = {}


def stub(x, y, net):
    box("Metal1", x - 0.08, y, x + 0.08, UP[net])
    via(x, UP[net])
    tracks.setdefault(net, []).append(x)


# place an NMOS with its VSS strips down to the rail and every other net up to its track
def nmos(w, l, ng, x, nets, gate):
    cell = pcell("nmosHV", w="%gu" % w, l="%gu" % l, ng=str(ng))
    place(cell, x, Y_ROW)
    strips = shapes(cell, "Metal1", x, Y_ROW)
    fingers = shapes(cell, "GatPoly", x, Y_ROW)
    if len(strips) != len(nets):
        raise RuntimeError(f"nmosHV {w}/{l} ng={ng} drew {len(strips)} strips")
    head = Y_ROW + w / ng

    # contact the gate over the first finger, so a two-finger drain can leave upward past it
    for finger in fingers:
        box("GatPoly", finger[0], head, finger[2], head + 0.55)
    box("GatPoly", fingers[0][0], head + 0.25, fingers[-1][2], head + 0.55)
    gx = (fingers[0][0] + fingers[0][2]) / 2
    box("Cont", gx - 0.08, head + 0.32, gx + 0.08, head + 0.48)
    box("Metal1", gx - 0.15, head + 0.25, gx + 0.15, head + 0.55)
    if gate in nets:
        joined = strips[nets.index(gate)]
        box("Metal1", min(gx - 0.15, joined[0]), head + 0.25, max(gx + 0.15, joined[2]), head + 0.55)
    if gate in UP:
        stub(gx, head + 0.55, gate)

    for strip, net in zip(strips, nets):
        box("Metal1", strip[0], head, strip[2], head + 0.55)
        if net == "VSS":
            box("Metal1", strip[0], Y_RAIL, strip[2], Y_ROW)
        elif net in UP and net != gate:
            stub((strip[0] + strip[2]) / 2, head, net)
    return strips[-1][2] + 0.07


Y_RAIL = 0.5
Y_ROW = 2.0
Y_TOP = Y_ROW + 12.0
UP = {net: Y_TOP + 0.9 + i * TRACK for i, net in enumerate(["MO", "OD", "COL", "XFER", "VCNO", "IOUT"])}

# place the switch, the matched quad between dummies, then the cascode
# XMo (A) and XMc (B) are split into two 12/12 fingers each, in the order ABBA, and every
# finger pair is mirrored about the centre so that gradients and the source side cancel.
x = 0.0
x = nmos(2, 0.45, 1, x, ["COL", "MO"], "XFER") + GAP
row_start = x
for nets in (["VSS", "VSS"], ["VSS", "MO"], ["OD", "VSS"], ["VSS", "OD"], ["MO", "VSS"],
             ["VSS", "VSS"]):
    x = nmos(12, 12, 1, x, nets, "VSS" if nets == ["VSS", "VSS"] else "MO") + GAP
x = nmos(10, 0.5, 2, x, ["OD", "IOUT", "OD"], "VCNO")
ROW_END = x

# cover the row with one ThickGateOx
box("ThickGateOx", -0.45, Y_ROW - 0.6, ROW_END + 0.45, Y_TOP + 0.8)

# tie the substrate along the bottom
place(pcell("ptap1", w="%gu" % (ROW_END + 4.0), l="1u"), -1.0, 0)
label("Metal1", "VSS", 0.5, Y_RAIL)

# draw the Metal2 tracks and label the ports on them
for net, xs in tracks.items():
    x1, x2 = min(xs), max(xs)
    if net != "OD":
        x2 += 2.0
        label("Metal2", net, x2 - 0.5, UP[net])
    box("Metal2", x1 - HALF, UP[net] - HALF, x2 + HALF, UP[net] + HALF)

layout.write(output)
