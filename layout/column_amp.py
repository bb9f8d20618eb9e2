# navpix column_amp layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import box, label, pcell, place, start  # noqa: E402

layout, top = start("column_amp")


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# devices, sized as in cells/column_amp.spice
load = pcell("nmosHV", w="6u", l="4u", ng="1")
select_pmos = pcell("pmosHV", w="1.0u", l="0.4u", ng="1")
input_pmos = pcell("pmosHV", w="0.6u", l="0.5u", ng="1")
cascode = pcell("pmosHV", w="8u", l="0.5u", ng="2")
gate_contact = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)

X_LOAD2 = 5.5     # second load device, same orientation as the first
Y_LOAD = 1.6
LOAD_W = 6.0
X_CASCODE, Y_CASCODE = 11.7, 3.6
X_REF, Y_REF = 17.1, 3.6
X_TAIL = X_REF + 1.9
X_VSS = X_REF + 2.6
RIGHT = 20.0

# tie the substrate along the bottom
place(pcell("ptap1", w="%gu" % (RIGHT + 0.5), l="1u"), -0.5, 0)
box("Metal1", -0.5, 0.08, RIGHT, 0.92)
label("Metal1", "VSS", 1.0, 0.5)

# load mirror: sources down to the rail, gates strapped above
place(load, 0, Y_LOAD)
place(load, X_LOAD2, Y_LOAD)
for x in (0, X_LOAD2):
    box("Metal1", x + 0.07, 0.5, x + 0.23, Y_LOAD)
box("GatPoly", 0.34, Y_LOAD + LOAD_W + 0.18, X_LOAD2 + 4.34, Y_LOAD + LOAD_W + 0.48)

# diode: contact the strap right over XMl1's drain
place(gate_contact, 4.53, Y_LOAD + LOAD_W + 0.33)
box("Metal1", 4.45, Y_LOAD + LOAD_W, 4.61, Y_LOAD + LOAD_W + 0.41)
label("Metal1", "COLD", 4.53, Y_LOAD + 1.0)

# cascode in its own well, with the tap below joining both source strips
place(pcell("ntap1", w="2.06u", l="0.55u"), X_CASCODE, Y_CASCODE - 1.2)
place(cascode, X_CASCODE, Y_CASCODE)
for strip in (0.07, 1.83):
    box("Metal1", X_CASCODE + strip, Y_CASCODE - 0.9, X_CASCODE + strip + 0.16, Y_CASCODE)
box("NWell", X_CASCODE - 0.62, Y_CASCODE - 1.82, X_CASCODE + 2.68, Y_CASCODE + 4.62)

# cascode gates strapped above, contacted over the right finger to leave room for COL
head = Y_CASCODE + 4.0
box("GatPoly", X_CASCODE + 0.34, head + 0.18, X_CASCODE + 1.72, head + 0.48)
place(gate_contact, X_CASCODE + 1.47, head + 0.33)
box("Metal1", X_CASCODE + 1.34, head + 0.25, X_CASCODE + 1.6, head + 1.7)
label("Metal1", "VCP", X_CASCODE + 1.47, head + 1.5)

# COL from the cascode drain over to XMl2's drain
box("Metal1", X_CASCODE + 0.95, head, X_CASCODE + 1.11, head + 1.1)
box("Metal1", X_LOAD2 + 4.45, Y_LOAD + LOAD_W, X_LOAD2 + 4.61, head + 1.1)
box("Metal1", X_LOAD2 + 4.45, head + 0.8, X_CASCODE + 1.11, head + 1.1)
label("Metal1", "COL", X_LOAD2 + 5.0, head + 0.95)

# reference and select drawn as the pixel's input and select devices
place(input_pmos, X_REF, Y_REF)
place(select_pmos, X_REF, Y_REF + 1.2)
box("Metal1", X_REF + 0.07, Y_REF, X_REF + 0.23, Y_REF + 2.2)

# DR from the select drain to the cascode source on Metal2
via1(X_REF + 1.03, Y_REF + 1.7)
via1(X_CASCODE + 1.91, Y_REF + 1.7)
box("Metal2", X_CASCODE + 1.76, Y_REF + 1.55, X_REF + 1.18, Y_REF + 1.85)

# VREF on the reference gate, below
place(gate_contact, X_REF + 0.59, Y_REF - 0.3)
box("Metal1", X_REF + 0.44, 1.5, X_REF + 0.74, Y_REF - 0.22)
label("Metal1", "VREF", X_REF + 0.59, 1.7)

# TAIL to the reference source and the well tap above
place(pcell("ntap1", w="1.0u", l="0.55u"), X_REF, Y_REF + 2.85)
box("Metal1", X_REF + 0.85, Y_REF + 0.15, X_TAIL + 0.15, Y_REF + 0.45)
box("Metal1", X_REF + 0.9, Y_REF + 2.975, X_TAIL + 0.15, Y_REF + 3.275)
box("Metal1", X_TAIL - 0.15, Y_REF + 0.15, X_TAIL + 0.15, Y_REF + 3.275)
label("Metal1", "TAIL", X_TAIL, Y_REF + 2.4)
box("NWell", X_REF - 0.63, Y_REF - 0.62, X_REF + 1.85, Y_REF + 4.02)

# select gate to VSS on Metal2, round the right side and down to the rail
gate_y = Y_REF + 2.5
place(gate_contact, X_REF + 0.54, gate_y)
box("Metal1", X_REF + 0.41, gate_y - 0.08, X_REF + 1.25, gate_y + 0.08)
via1(X_REF + 1.25, gate_y + 0.1)
box("Metal2", X_REF + 1.1, gate_y - 0.05, X_VSS + 0.15, gate_y + 0.25)
box("Metal2", X_VSS - 0.15, 0.35, X_VSS + 0.15, gate_y + 0.25)
via1(X_VSS, 0.5)

# one thick-oxide region over the whole group
box("ThickGateOx", -0.8, -0.3, RIGHT + 0.3, head + 0.9)

layout.write(output)
