# navpix pixel4 layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import box, label, pcell, place, start, um  # noqa: E402

layout, top = start("pixel4")

PITCH = 10.0
WIDTH = 10.0
HEIGHT = 4 * PITCH


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# devices, sized as in cells/pixel4.spice
reset_nmos = pcell("nmosHV", w="0.3u", l="0.45u", ng="1")
select_pmos = pcell("pmosHV", w="1.0u", l="0.4u", ng="1")
input_pmos = pcell("pmosHV", w="0.6u", l="0.5u", ng="1")
ptap = pcell("ptap1", w="0.3u", l="1.0u")
# The tap is 1 um wide because its own nBuLay must be (NBL.a).
ntap = pcell("ntap1", w="1.0u", l="0.55u")
gate_contact = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
row_via = pcell("via_stack", b_layer="Metal1", t_layer="Metal3", vn_columns=1, vn_rows=1)


def row_contact(x, y):
    place(row_via, x, y)
    # widen the Metal2 landing to its minimum area (M2.d)
    box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)


# column lines (bus centres), shared by every pixel
X_VSS, X_VRST, X_COLD, X_TAIL = 4.75, 5.35, 8.63, 9.25
X_RESET = 5.2     # reset drain sits under the VRST line
X_PMOS = 7.6      # select drain sits under the COLD line

for x, name in ((X_VSS, "VSS"), (X_VRST, "VRST"), (X_COLD, "COLD"), (X_TAIL, "TAIL")):
    box("Metal2", x - 0.15, 0, x + 0.15, HEIGHT)
    label("Metal2", name, x, HEIGHT / 2)

# one well on TAIL and one thick-oxide region for the whole column
box("NWell", 6.97, 0, 9.45, HEIGHT)
box("ThickGateOx", 4.3, 0, 9.7, HEIGHT)

for k in range(4):
    y0 = k * PITCH

    # The photodiode area, left of x = 4.2 um and above the SELB line, is left empty.

    # reset switch: VRST on the left, PD on the right
    place(reset_nmos, X_RESET, y0 + 0.75)
    via1(X_VRST, y0 + 0.9)
    box("Metal1", X_VRST - 0.145, y0 + 0.9, X_VRST + 0.145, y0 + 1.25)
    place(ptap, 4.6, y0 + 0.4)
    via1(X_VSS, y0 + 0.9)

    # input and select devices in series from TAIL to COLD
    place(input_pmos, X_PMOS, y0 + 1.2)
    place(select_pmos, X_PMOS, y0 + 2.4)
    box("Metal1", X_PMOS + 0.07, y0 + 1.2, X_PMOS + 0.23, y0 + 3.4)
    box("Metal1", X_PMOS + 0.85, y0 + 1.35, X_TAIL + 0.145, y0 + 1.65)
    via1(X_TAIL, y0 + 1.5)
    via1(X_COLD, y0 + 2.9)

    # well tie to TAIL
    place(ntap, X_PMOS, y0 + 4.05)
    box("Metal1", X_PMOS + 0.9, y0 + 4.175, X_TAIL + 0.145, y0 + 4.475)
    via1(X_TAIL, y0 + 4.325)

    # TAIL plate between this pixel's select and the next pixel's sense node
    # Without it the next sense node sat 3.2 aF from this SELB, so a shutter released in this
    # row's slot (EXPOSE 1) was kicked when the row was deselected after it.
    box("Metal1", 7.0, y0 + 4.175, X_TAIL + 0.145, y0 + 9.6)

    # sense node: reset source straight to the input gate, kept short
    place(gate_contact, X_PMOS + 0.59, y0 + 0.9)
    box("Metal1", X_RESET + 0.9, y0 + 0.8, X_PMOS + 0.72, y0 + 1.0)
    label("Metal1", "PD%d" % k, X_RESET + 0.98, y0 + 0.9)

    # row lines on Metal3 across the pixel
    place(gate_contact, X_RESET + 0.565, y0 + 0.45)
    box("Metal1", X_RESET + 0.435, y0 + 0.35, 6.445, y0 + 0.55)
    row_contact(6.3, y0 + 0.45)
    box("Metal3", 0, y0 + 0.3, WIDTH, y0 + 0.6)
    label("Metal3", "RST%d" % k, 0.2, y0 + 0.45)

    place(gate_contact, X_PMOS + 0.54, y0 + 3.7)
    box("Metal1", 7.105, y0 + 3.6, X_PMOS + 0.67, y0 + 3.8)
    row_contact(7.25, y0 + 3.7)
    box("Metal3", 0, y0 + 3.55, WIDTH, y0 + 3.85)
    label("Metal3", "SELB%d" % k, 0.2, y0 + 3.7)

layout.write(output)
