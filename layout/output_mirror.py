# navpix output_mirror layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, box, label, pcell, place, shapes, start, um  # noqa: E402

layout, top = start("output_mirror")

WIDTH = 20.0
FINGER = 12.0       # W and L of every finger in the matched stack
X_STACK = 2.0       # left Activ edge of the stack
X_MO = 1.6          # MO gate line, left of the stack
X_VSS = 7.0
X_OD = 12.0
X_PORT = 10.0       # COL and IOUT
GAP = 0.5           # Activ to Activ between the stack groups and the ties


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def poly_contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def stack_via(x, y, bottom, upper, size=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=size, vn_rows=size), x, y)
    # widen the Metal2 of a single via, which alone is below the 0.144 um2 of M2.d
    if size == 1 and bottom == "Metal1":
        box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def strap(net, y, width):
    box("Metal3", 0, y - width / 2, WIDTH, y + width / 2)
    label("Metal3", net, 0.6, y)


def turned(cell, x, y):
    """Place a cell turned by 90 degrees with the lower left corner of its Activ at x, y."""
    turn = pya.Trans(1, False, 0, 0)
    activ = cell.bbox_per_layer(layout.layer(*LAYERS["Activ"])).transformed(turn)
    top.insert(pya.CellInstArray(cell.cell_index(),
                                 pya.Trans(1, False, um(x) - activ.left, um(y) - activ.bottom)))


# draw the shared straps at the bottom
Y_CASCODE = 2.6
strap("VSS", 1.0, 1.0)
strap("VCNO", Y_CASCODE - 0.4, 0.3)

# place the cascode, strips OD, IOUT, OD with IOUT over the port line
x_cascode = X_PORT - 1.03
place(pcell("nmosHV", w="10u", l="0.5u", ng="2"), x_cascode, Y_CASCODE)
for offset in (0.34, 1.22):
    box("GatPoly", x_cascode + offset, Y_CASCODE - 0.55, x_cascode + offset + 0.5, Y_CASCODE)
box("GatPoly", X_PORT - 1.75, Y_CASCODE - 0.55, x_cascode + 1.72, Y_CASCODE - 0.25)
poly_contact(X_PORT - 1.6, Y_CASCODE - 0.4)
stack_via(X_PORT - 1.6, Y_CASCODE - 0.4, "Metal1", "Metal3")

# bring IOUT down to the bottom edge
via1(X_PORT, Y_CASCODE + 0.3)
box("Metal2", X_PORT - 0.15, 0, X_PORT + 0.15, Y_CASCODE + 0.45)
label("Metal2", "IOUT", X_PORT, 0.2)

# join the OD strips above the cascode and take OD up to XMc
y_bar = Y_CASCODE + 5.25
for offset in (0.07, 1.83):
    box("Metal1", x_cascode + offset, Y_CASCODE + 5.0, x_cascode + offset + 0.16, y_bar + 0.3)
box("Metal1", x_cascode + 0.07, y_bar, X_OD + 0.15, y_bar + 0.3)
via1(X_OD, y_bar + 0.15)

# place the matched stack, D A B B A D from top to bottom
# The fingers are turned so that W runs across the cell. XMo (A) is two 12/12 devices at the
# ends and XMc (B) one two-finger device in the middle, so the pair shares one centroid. Each
# dummy shares its diffusion with the A finger next to it, and the mirrored strip order gives
# each device one finger of either current direction.
finger = pcell("nmosHV", w="12u", l="12u", ng="1")
pair = pcell("nmosHV", w="24u", l="12u", ng="2")
PITCH = 12.38           # strip to strip along a diffusion
GROUP = 2 * PITCH + 0.3
if [round((left + right) / 2, 3) for left, _, right, _ in shapes(pair, "Metal1", 0, 0)] != \
        [round(0.15 + index * PITCH, 3) for index in range(3)]:
    raise RuntimeError("nmosHV 24/12 ng=2 strips are not at the pitch of the stack")
TAP = 0.6
taps = [Y_CASCODE + 5.8]
groups = []
for index in range(3):
    groups.append(taps[-1] + TAP + GAP)
    taps.append(groups[-1] + GROUP + GAP)
Y_LOW, Y_MID, Y_HIGH = groups
turned(finger, X_STACK, Y_LOW)                  # XMd1
turned(finger, X_STACK, Y_LOW + PITCH)          # XMo
turned(pair, X_STACK, Y_MID)                    # XMc
turned(finger, X_STACK, Y_HIGH)                 # XMo
turned(finger, X_STACK, Y_HIGH + PITCH)         # XMd2


def strip(y_activ, index):
    """Centre of the index-th source or drain strip of the diffusion that starts at y_activ."""
    return y_activ + 0.15 + index * PITCH


def gate(y_activ, index):
    return y_activ + 0.34 + index * PITCH, y_activ + 0.34 + index * PITCH + FINGER


# tie the substrate between the groups and at both ends
for y in taps:
    place(pcell("ptap1", w="%gu" % FINGER, l="%gu" % TAP), X_STACK, y)
    via1(X_VSS, y + TAP / 2)

# contact the MO gates on the left
for y_activ, index in ((Y_LOW, 1), (Y_MID, 0), (Y_MID, 1), (Y_HIGH, 0)):
    low, high = gate(y_activ, index)
    box("GatPoly", X_MO - 0.15, low, X_STACK, high)
    y = low + 0.5
    while y < high - 0.4:
        poly_contact(X_MO, y)
        y += 1.0

# join the MO gates and the XMo drains on one Metal1 line
y_route = taps[-1] + TAP + 0.22
box("Metal1", X_MO - 0.15, gate(Y_LOW, 1)[0], X_MO + 0.15, y_route + 0.3)
for y in (strip(Y_LOW, 2), strip(Y_HIGH, 0)):
    box("Metal1", X_MO - 0.15, y - 0.08, X_STACK, y + 0.08)

# take the sources to the VSS line and the XMc drains to the OD line
# The OD line runs on over the upper XMo finger so that both XMo fingers see the same metal.
for y in (strip(Y_LOW, 1), strip(Y_MID, 1), strip(Y_HIGH, 1)):
    via1(X_VSS, y)
for y in (strip(Y_MID, 0), strip(Y_MID, 2)):
    via1(X_OD, y)
box("Metal2", X_VSS - 0.15, 0.7, X_VSS + 0.15, taps[-1] + TAP / 2 + 0.15)
via2(X_VSS, 1.0)
box("Metal2", X_OD - 0.15, y_bar, X_OD + 0.15, strip(Y_HIGH, 2) + 0.15)

# hold the dummies off, gate to their outer strip, outer strip to the next tap
x_right = X_STACK + FINGER
for outer, y_gate, y_tap in ((strip(Y_LOW, 0), Y_LOW + 0.8, taps[0]),
                             (strip(Y_HIGH, 2), Y_HIGH + GROUP - 0.8, taps[-1])):
    box("GatPoly", x_right, y_gate - 0.3, x_right + 0.55, y_gate + 0.3)
    poly_contact(x_right + 0.4, y_gate)
    box("Metal1", x_right - 0.1, outer - 0.08, x_right + 0.55, outer + 0.08)
    box("Metal1", x_right + 0.25, min(outer, y_gate) - 0.15,
        x_right + 0.55, max(outer, y_gate) + 0.15)
    box("Metal1", X_STACK + 0.07, min(outer - 0.08, y_tap + 0.17),
        x_right - 0.07, max(outer + 0.08, y_tap + TAP - 0.17))

# run MO across the top of the stack to the switch and the pedestal
X_PEDESTAL = 14.58
box("Metal1", X_MO - 0.15, y_route, X_PEDESTAL + 2.15, y_route + 0.3)

# place the transfer switch below the COL entry, strips COL and MO
y_switch = y_route + 0.6
x_switch = X_PORT - 0.15
place(pcell("nmosHV", w="2u", l="0.45u", ng="1"), x_switch, y_switch)
box("Metal1", x_switch + 0.9, y_route, x_switch + 1.06, y_switch)
via1(X_PORT, y_switch + 1.0)

# contact XFER above the switch gate, right of COL
y_xfer = y_switch + 2.4
box("GatPoly", x_switch + 0.34, y_switch + 2.0, x_switch + 0.79, y_xfer + 0.15)
box("GatPoly", x_switch + 0.34, y_xfer - 0.15, X_PORT + 1.75, y_xfer + 0.15)
poly_contact(X_PORT + 1.6, y_xfer)
stack_via(X_PORT + 1.6, y_xfer, "Metal1", "Metal3")
strap("XFER", y_xfer, 0.3)

# place the pedestal upright, drain MO at the bottom and source VDD at the top
# The 20 um gate fits only along the column. The tap runs beside the whole device, since a tap
# at one end leaves the far end of the 20.7 um P+ area outside the 20 um of LU.a.
y_pedestal = y_route + 1.2
PEDESTAL = 20.68
y_source = y_pedestal + PEDESTAL - 0.15
turned(pcell("pmosHV", w="4u", l="20u", ng="1"), X_PEDESTAL, y_pedestal)
x_tap = X_PEDESTAL - 1.6
place(pcell("ntap1", w="1u", l="%gu" % PEDESTAL), x_tap, y_pedestal)
box("NWell", x_tap - 0.62, y_pedestal - 0.62, X_PEDESTAL + 4.87, y_pedestal + PEDESTAL + 0.62)
box("Metal1", X_PEDESTAL + 1.85, y_route, X_PEDESTAL + 2.15, y_pedestal + 0.23)
box("Metal1", x_tap + 0.5, y_source - 0.22, X_PEDESTAL + 0.1, y_source + 0.08)

# run VDD from the tap and the MIM bottom plate
y_vdd = y_pedestal + 10.0
strap("VDD", y_vdd, 1.0)
stack_via(x_tap + 0.5, y_vdd, "Metal1", "Metal3", 2)
stack_via(5.0, y_vdd, "Metal3", "Metal5", 2)

# run VJ to the pedestal gate, contacted at the right edge of the well
y_vj = y_pedestal + 17.6
strap("VJ", y_vj, 0.62)
x_vj = X_PEDESTAL + 4.62
box("GatPoly", X_PEDESTAL + 3.9, y_vj - 0.3, x_vj + 0.15, y_vj + 0.3)
poly_contact(x_vj, y_vj)
stack_via(x_vj, y_vj, "Metal1", "Metal3")

# place the decoupling MIM over the stack and the pedestal
# The top plate comes down to VJ through a TopVia1 on a Metal5 island kept 1 um clear of the
# bottom plate, because the bottom plate is Metal5 too.
MIM_LENGTH = 80.0
y_mim = y_vj - 1.41 - (MIM_LENGTH + 0.6)
place(pcell("cmim", w="18u", l="%gu" % MIM_LENGTH), 1.0, y_mim)
place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
            vt1_columns=1, vt1_rows=1), 5.0, y_vj)
box("TopMetal1", 4.18, y_mim + MIM_LENGTH - 1.0, 5.82, y_vj + 0.82)

# cover every device and tie with one ThickGateOx
height = y_pedestal + PEDESTAL + 1.12
box("ThickGateOx", 0.5, Y_CASCODE - 0.8, WIDTH - 0.5, height - 0.4)

# bring COL in from the top edge
box("Metal2", X_PORT - 0.15, y_switch + 0.85, X_PORT + 0.15, height)
label("Metal2", "COL", X_PORT, height - 0.2)

layout.write(output)
