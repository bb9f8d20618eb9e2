# navpix column_amp layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import box, label, pcell, place, start, um  # noqa: E402

layout, top = start("column_amp")

WIDTH = 20.0
MIM_LENGTH = 104.0
HEIGHT = 3.84 + MIM_LENGTH + 1.16
X_COLD, X_TAIL, X_COL = 8.63, 9.25, 10.0


def place_turned(cell, x, y):
    """Place a cell turned by 90 degrees, so its gates run along x."""
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(1, False, um(x), um(y))))


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


stacks = {}


def stack(bottom, top_layer, x, y):
    key = (bottom, top_layer)
    if key not in stacks:
        columns = 2 if top_layer == "Metal5" else 1
        stacks[key] = pcell("via_stack", b_layer=bottom, t_layer=top_layer,
                            vn_columns=columns, vn_rows=columns)
    place(stacks[key], x, y)
    # widen a lone Metal2 landing to its minimum area (M2.d)
    if bottom == "Metal1" and top_layer == "Metal3":
        box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def strap(name, y, width):
    box("Metal3", 0, y - width / 2, WIDTH, y + width / 2)
    label("Metal3", name, 0.6, y)


# size the devices as in cells/column_amp.spice
tail_unit = pcell("pmosHV", w="14u", l="2u", ng="2")
j_unit = pcell("pmosHV", w="4u", l="8u", ng="1")
j_cascode = pcell("pmosHV", w="4u", l="0.5u", ng="1")
cascode = pcell("pmosHV", w="8u", l="0.5u", ng="2")
load = pcell("nmosHV", w="6u", l="4u", ng="1")
select_pmos = pcell("pmosHV", w="1.0u", l="0.4u", ng="1")
input_pmos = pcell("pmosHV", w="0.6u", l="0.5u", ng="1")
gate_contact = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)

# run the shared straps across the slice
Y_VBP, Y_VDD, Y_VJ, Y_JD, Y_VJC = 1.65, 16.0, 20.5, 25.0, 28.75
Y_VSS = 39.0
strap("VBP", Y_VBP, 0.3)
strap("VDD", Y_VDD, 1.0)
strap("VJ", Y_VJ, 0.3)
strap("VJC", Y_VJC, 0.3)
strap("VSS", Y_VSS, 0.6)

# place the J units as one turned row D J J J J D on shared diffusion, gates contacted on the right
X_J, Y_J = 5.0, 1.2
J_PITCH = 8.38
for k in range(6):
    place_turned(j_unit, X_J, Y_J + k * J_PITCH)
j_strips = [Y_J + 0.15 + k * J_PITCH for k in range(7)]
for k in range(6):
    y = Y_J + k * J_PITCH
    box("GatPoly", X_J + 0.1, y + 0.34, X_J + 0.48, y + 8.34)
    if k in (0, 5):
        # tie the dummy gate to the VDD strip beside it
        end = y + 0.65 if k == 0 else y + 8.03
        place(gate_contact, X_J + 0.33, end)
        strip = j_strips[k] if k == 0 else j_strips[k + 1]
        box("Metal1", X_J - 0.2, min(strip, end) - 0.08, X_J + 0.46, max(strip, end) + 0.08)
    else:
        place(gate_contact, X_J + 0.33, y + 4.34)
box("Metal1", X_J + 0.2, Y_J + J_PITCH + 4.26, X_J + 0.46, Y_J + 4 * J_PITCH + 4.42)
stack("Metal1", "Metal3", X_J + 0.33, Y_VJ)

# collect the J sources on a VDD bus at the left and the drains on a JD bus at the right
X_J_VDD, X_JD = 1.6, 4.3
for k, y in enumerate(j_strips):
    via1(X_JD if k in (2, 4) else X_J_VDD, y)
box("Metal2", X_J_VDD - 0.15, j_strips[0] - 0.15, X_J_VDD + 0.15, j_strips[6] + 0.15)
box("Metal2", X_JD - 0.15, j_strips[2] - 0.15, X_JD + 0.15, j_strips[4] + 0.15)
stack("Metal2", "Metal3", X_J_VDD, Y_VDD)
stack("Metal2", "Metal3", X_JD, Y_JD)

# place the tail units as one turned row D T T T T D, gates contacted on the right
X_T, Y_T = 14.0, 1.3
T_PITCH = 4.76
for k in range(6):
    place_turned(tail_unit, X_T, Y_T + k * T_PITCH)
tail_strips = [Y_T + 0.15 + j * 2.38 for j in range(13)]
for k in range(6):
    y = Y_T + k * T_PITCH
    box("GatPoly", X_T + 0.1, y + 0.34, X_T + 0.48, y + 4.72)
    if k in (0, 5):
        # tie the dummy gates to the dummy's middle strip
        middle = tail_strips[2 * k + 1]
        place(gate_contact, X_T + 0.33, middle)
        box("Metal1", X_T - 0.2, middle - 0.08, X_T + 0.46, middle + 0.08)
    else:
        place(gate_contact, X_T + 0.33, y + 1.34)
        place(gate_contact, X_T + 0.33, y + 3.72)
box("Metal1", X_T + 0.2, Y_T + T_PITCH + 1.26, X_T + 0.46, Y_T + 4 * T_PITCH + 3.8)

# land the tail drains on the TAIL line and the sources on a VDD bus at the left
# COL passes down between the two buses to leave at the bottom.
X_T_VDD = 7.6
for j, y in enumerate(tail_strips):
    via1(X_TAIL if j in (3, 5, 7, 9) else X_T_VDD, y)
box("Metal2", X_T_VDD - 0.15, tail_strips[0] - 0.15, X_T_VDD + 0.15, tail_strips[12] + 0.15)
stack("Metal2", "Metal3", X_T_VDD, Y_VDD)

# bring the tail gates down to VBP
via1(X_T + 0.33, Y_T + T_PITCH + 1.44)
box("Metal2", X_T + 0.18, Y_VBP - 0.15, X_T + 0.48, Y_T + T_PITCH + 1.59)
stack("Metal2", "Metal3", X_T + 0.33, Y_VBP)

# place the J cascode beside the tail row, in the same well
X_JC, Y_JC = 15.88, 24.0
place(j_cascode, X_JC, Y_JC)
stack("Metal1", "Metal3", X_JC + 1.03, Y_JD)
box("Metal3", X_JD - 0.15, Y_JD - 0.15, X_JC + 1.18, Y_JD + 0.15)
place(gate_contact, X_JC + 0.59, Y_JC + 4.3)
box("Metal1", X_JC + 0.46, Y_JC + 4.22, X_JC + 1.17, Y_JC + 4.38)
box("Metal1", X_JC + 0.87, Y_JC + 4.22, X_JC + 1.17, Y_VJC + 0.15)
stack("Metal1", "Metal3", X_JC + 1.02, Y_VJC)

# tie the VDD well under the VDD strap
# The tap is 2 um wide because its own nBuLay must be at least 1 um (NBL.a).
place(pcell("ntap1", w="2u", l="0.55u"), 16.2, Y_VDD - 0.275)
stack("Metal1", "Metal3", 17.2, Y_VDD)
box("NWell", 0.38, 0.58, 18.9, Y_T + 6 * T_PITCH + 0.92)

# tie the well again above the J row, which is longer than the 20 um reach of one tap (LU.a)
# The well is drawn 1 um wider than the tap's nBuLay on every side but the top, so the buried
# layer the deck derives from a wide well merges with the tap's into one rectangle (NBL.a).
Y_J_TAP = Y_J + 6 * J_PITCH + 0.72
place(pcell("ntap1", w="2.76u", l="0.55u"), X_J - 3.38, Y_J_TAP)
via1(X_J_VDD, Y_J_TAP + 0.275)
box("Metal2", X_J_VDD - 0.15, j_strips[6], X_J_VDD + 0.15, Y_J_TAP + 0.425)
box("NWell", 0.38, 0.58, X_J + 0.62, Y_J_TAP + 1.25)

# place the load mirror, XMl1 mirrored onto XMl2 so the pair shares its VSS source
X_LOAD, Y_LOAD = 7.12, 32.0
top.insert(pya.CellInstArray(load.cell_index(), pya.Trans(2, True, um(X_LOAD + 4.68), um(Y_LOAD))))
place(load, X_LOAD + 4.38, Y_LOAD)
x_d1, x_s, x_d2 = X_LOAD + 0.15, X_LOAD + 4.53, X_LOAD + 8.91

# strap the mirror gates below and join them to the XMl1 drain
gate_y = Y_LOAD - 0.33
box("GatPoly", X_LOAD + 0.34, Y_LOAD - 0.48, X_LOAD + 8.72, Y_LOAD - 0.15)
for x in (X_LOAD + 2.34, X_LOAD + 6.72):
    place(gate_contact, x, gate_y)
box("Metal1", x_d1 - 0.08, gate_y - 0.08, X_LOAD + 6.85, gate_y + 0.08)
box("Metal1", x_d1 - 0.08, gate_y - 0.08, x_d1 + 0.08, Y_LOAD)
via1(X_COLD, gate_y)

# take the source up to the substrate tie under the VSS strap
place(pcell("ptap1", w="1u", l="1u"), x_s - 0.5, Y_VSS - 0.5)
box("Metal1", x_s - 0.08, Y_LOAD + 6.0, x_s + 0.08, Y_VSS - 0.4)
stack("Metal1", "Metal3", x_s, Y_VSS)

# draw the reference and select as the pixel's input and select, upside down
# The select then gets its VSS gate from below; current still runs from the right strip to the
# left one, as in the pixel.
X_REF, Y_SEL = 8.1, 41.0
Y_REF = Y_SEL + 1.6
place(select_pmos, X_REF, Y_SEL)
place(input_pmos, X_REF, Y_REF)
box("Metal1", X_REF + 0.07, Y_SEL, X_REF + 0.23, Y_REF + 0.6)

# tie the select gate to VSS, left of the COLD line
place(gate_contact, X_REF + 0.54, Y_SEL - 0.3)
box("Metal1", 7.75, Y_SEL - 0.38, X_REF + 0.67, Y_SEL - 0.22)
box("Metal1", 7.75, Y_VSS, 8.05, Y_SEL - 0.22)
stack("Metal1", "Metal3", 7.9, Y_VSS)

# bring VREF to the reference gate from above
Y_VREF = Y_REF + 0.9
place(gate_contact, X_REF + 0.59, Y_REF + 0.9)
box("Metal1", 7.75, Y_VREF - 0.08, X_REF + 0.72, Y_VREF + 0.08)
stack("Metal1", "Metal3", 7.9, Y_VREF)
strap("VREF", Y_VREF, 0.3)

# join TAIL to the reference source and the well tap beside it
place(pcell("ntap1", w="1.0u", l="0.55u"), X_REF + 1.6, Y_REF + 0.025)
box("Metal1", X_REF + 0.95, Y_REF + 0.15, X_REF + 1.7, Y_REF + 0.45)
via1(X_TAIL, Y_REF + 0.3)
# The well reaches 1 um past the tap's nBuLay to the right and top, so the buried layer the deck
# derives from the well covers the tap's own (NBL.a).
box("NWell", X_REF - 0.62, Y_SEL - 0.62, X_REF + 3.84, Y_REF + 1.82)
box("Metal2", X_TAIL - 0.15, tail_strips[3] - 0.15, X_TAIL + 0.15, HEIGHT)
label("Metal2", "TAIL", X_TAIL, HEIGHT - 0.2)

# place the cascode in its own well, with the tap below joining both source strips
X_RC, Y_RC = 15.0, 40.5
place(pcell("ntap1", w="2.06u", l="0.55u"), X_RC, Y_RC - 1.2)
place(cascode, X_RC, Y_RC)
for strip in (0.07, 1.83):
    box("Metal1", X_RC + strip, Y_RC - 1.0, X_RC + strip + 0.16, Y_RC)
box("NWell", X_RC - 0.62, Y_RC - 1.82, X_RC + 2.68, Y_RC + 4.62)

# run DR from the select drain to the cascode source
box("Metal1", X_REF + 0.85, Y_SEL + 0.35, X_RC + 0.23, Y_SEL + 0.65)

# strap the cascode gates above and take them to VCP
Y_VCP = Y_RC + 4.33
box("GatPoly", X_RC + 0.34, Y_RC + 4.1, X_RC + 1.72, Y_RC + 4.48)
place(gate_contact, X_RC + 1.03, Y_VCP)
box("Metal1", X_RC + 0.885, Y_VCP - 0.145, X_RC + 1.175, Y_VCP + 0.175)
stack("Metal1", "Metal3", X_RC + 1.03, Y_VCP)
strap("VCP", Y_VCP, 0.3)

# join the cascode, XMl2 and XMjc drains on one COL line, then jog over to the bottom exit
for y in (Y_JC + 2.0, Y_LOAD + 3.0, Y_RC + 2.0):
    via1(x_d2, y)
box("Metal2", x_d2 - 0.15, Y_JC + 1.85, x_d2 + 0.15, Y_RC + 2.15)
box("Metal2", X_COL - 0.15, 30.85, x_d2 + 0.15, 31.15)
box("Metal2", X_COL - 0.15, 0, X_COL + 0.15, 31.15)
label("Metal2", "COL", X_COL, 0.2)

# bring COLD from the pixels down to the mirror gates
box("Metal2", X_COLD - 0.15, gate_y - 0.15, X_COLD + 0.15, HEIGHT)
label("Metal2", "COLD", X_COLD, HEIGHT - 0.2)

# cover every device with one thick-oxide region
box("ThickGateOx", 0.38, 0.58, 19.5, Y_J_TAP + 1.25)

# lay the tail gate decoupling over the devices, bottom plate on VDD
X_CAP, Y_CAP = 1.0, 3.84
place(pcell("cmim", w="18u", l="%gu" % MIM_LENGTH), X_CAP, Y_CAP)
stack("Metal3", "Metal5", 12.0, Y_VDD)

# bring the top plate down to VBP below the capacitor
# Its TopVia1 lands on a Metal5 island kept 1 um clear of the bottom plate, which is Metal5 too.
x_island, y_island = 3.0, Y_VBP
stack("Metal3", "Metal5", x_island, y_island)
box("Metal5", x_island - 0.6, y_island - 0.6, x_island + 0.6, y_island + 0.6)
top.shapes(layout.layer(125, 0)).insert(pya.Box(
    um(x_island - 0.21), um(y_island - 0.21), um(x_island + 0.21), um(y_island + 0.21)))
box("TopMetal1", x_island - 0.82, y_island - 0.82, x_island + 0.82, Y_CAP + 0.8)

layout.write(output)
