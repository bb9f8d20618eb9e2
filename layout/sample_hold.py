# navpix sample_hold layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import box, label, pcell, place, start, um  # noqa: E402

layout, top = start("sample_hold")

WIDTH, HEIGHT = 20.0, 115.4
X_COL, X_MEM = 10.0, 12.0
Y_SAMPLE, Y_SAMPLEB, Y_VCN, Y_VSS = 12.15, 13.05, 11.2, 7.0


def place_mirrored(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.M90, um(x), um(y))))


def via1(x, y):
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def strap(layer, name, y, width):
    box(layer, 0, y - width / 2, WIDTH, y + width / 2)
    label(layer, name, 1.5, y)


# size the devices as in cells/sample_hold.spice
memory = pcell("nmosHV", w="12u", l="3u", ng="2")
cascode = pcell("nmosHV", w="12u", l="0.5u", ng="2")
switch = pcell("nmosHV", w="1u", l="0.45u", ng="1")
dummy = pcell("nmosHV", w="0.5u", l="0.45u", ng="1")
ptap = pcell("ptap1", w="1u", l="1u")
# Draw the capacitor 18 um wide so that its Metal5 plate, 0.6 um larger on every side, stays
# 0.3 um inside the cell edges. Its length keeps the 1998 um2 of the square plate.
hold = pcell("cmim", w="18u", l="111u")
gate_contact = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
strap_via3 = pcell("via_stack", b_layer="Metal1", t_layer="Metal3", vn_columns=2, vn_rows=2)
strap_via4 = pcell("via_stack", b_layer="Metal1", t_layer="Metal4", vn_columns=2, vn_rows=2)
plate_via = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)

# place cascode and memory on one diffusion: strips MD, MEM, MD | MD, VSS, MD
xc, ym = 10.7, 4.0
xm = xc + 1.76
place(cascode, xc, ym)
place(memory, xm, ym)

# join the three MD strips above the diffusion
# MEM and VSS leave their strips on vias, so one bar can pass over both.
for strip in (xc + 0.15, xc + 1.91, xm + 6.91):
    box("Metal1", strip - 0.08, ym + 5.9, strip + 0.08, ym + 6.55)
box("Metal1", xc + 0.07, ym + 6.25, xm + 6.99, ym + 6.55)

# strap the memory gates below, where G runs
box("GatPoly", xm + 0.34, ym - 0.68, xm + 6.72, ym - 0.15)
place(gate_contact, xm + 1.84, ym - 0.43)
box("Metal1", xm + 1.69, ym - 0.58, xm + 1.99, ym - 0.28)

# strap the cascode gates above, over the MD bar, and take them up to VCN
box("GatPoly", xc + 0.34, ym + 6.15, xc + 1.72, Y_VCN + 0.25)
place(gate_contact, xc + 1.03, Y_VCN)
place(strap_via3, xc + 1.03, Y_VCN)

# bring MEM down to the bottom edge
via1(xc + 1.03, ym + 0.3)
box("Metal2", xc + 0.88, ym + 0.15, X_MEM + 0.15, ym + 0.45)
box("Metal2", X_MEM - 0.15, 0, X_MEM + 0.15, ym + 0.45)
label("Metal2", "MEM", X_MEM, 0.3)

# place the switch mirrored, its COL strip under the COL line, and the dummy beside it
# The dummy sits 0.12 um further out than abutment so that the two contact columns keep
# their spacing. An Activ fill joins the diffusion across the gap.
xs = X_COL + 0.15
place_mirrored(switch, xs, ym)
xd = xs - 1.13 - 0.12 - 1.13
place(dummy, xd, ym)
box("Activ", xd + 1.13, ym, xs - 1.13, ym + 0.5)

# take COL from the switch drain onto the COL line
via1(X_COL, ym + 0.5)
box("Metal2", X_COL - 0.15, 0, X_COL + 0.15, HEIGHT)
label("Metal2", "COL", X_COL, 20.0)

# contact SAMPLE and SAMPLEB above their gates, on the far side from G
x_sample, x_sampleb = xs - 0.565, xd + 0.565
box("GatPoly", x_sample - 0.225, ym + 1.1, x_sample + 0.225, ym + 1.65)
place(gate_contact, x_sample, ym + 1.5)
box("Metal1", xs - 1.15, ym + 1.35, x_sample + 0.15, ym + 1.65)
box("Metal1", xs - 1.15, ym + 1.35, xs - 0.85, Y_SAMPLE)
place(strap_via3, xs - 1.0, Y_SAMPLE)
box("GatPoly", x_sampleb - 0.225, ym + 0.6, x_sampleb + 0.225, ym + 1.65)
place(gate_contact, x_sampleb, ym + 1.5)
box("Metal1", x_sampleb - 0.15, ym + 1.35, x_sampleb + 0.15, Y_SAMPLEB)
place(strap_via3, x_sampleb, Y_SAMPLEB)

# join the G strips, the memory gate and the plate landing on one short line below
gy = ym - 0.43
for strip in (xd + 0.15, xd + 0.98, xs - 0.98):
    box("Metal1", strip - 0.08, gy, strip + 0.08, ym + 0.1)
box("Metal1", xd + 0.07, gy - 0.15, xm + 1.99, gy + 0.15)

# cover the four devices and their gate straps with one ThickGateOx
box("ThickGateOx", xd - 0.3, ym - 1.0, xm + 7.35, Y_VCN + 0.6)

# tie the substrate to the VSS strap, which also feeds the bottom plate
place(ptap, 5.0, Y_VSS - 0.5)
place(strap_via4, 5.5, Y_VSS)
place(strap_via4, xm + 3.53, Y_VSS)
for k in range(19):
    x = 1.0 + k
    box("Via4", x - 0.095, Y_VSS - 0.095, x + 0.095, Y_VSS + 0.095)

# run the shared lines across the full width
strap("Metal4", "VSS", Y_VSS, 0.8)
strap("Metal3", "VCN", Y_VCN, 0.3)
strap("Metal3", "SAMPLE", Y_SAMPLE, 0.3)
strap("Metal3", "SAMPLEB", Y_SAMPLEB, 0.3)

# place the hold capacitor over the devices, TopMetal1 on G and Metal5 on VSS
place(hold, 1.0, 3.5)

# bring the top plate down to G below the capacitor
# Its TopVia1 lands on a Metal5 island kept 1 um clear of the bottom plate, which is Metal5 too.
gx, gvy = xd + 0.53, 1.3
place(plate_via, gx, gvy)
box("Metal1", gx - 0.15, gvy, gx + 0.15, gy)
box("Metal5", gx - 0.6, gvy - 0.6, gx + 0.6, gvy + 0.6)
box("TopVia1", gx - 0.21, gvy - 0.21, gx + 0.21, gvy + 0.21)
box("TopMetal1", gx - 0.82, gvy - 0.82, gx + 0.82, 5.0)

layout.write(output)
