# navpix sample_hold layout

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "ThickGateOx": (44, 0), "Metal1.text": (8, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sample_hold")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def place(pcell, x, y, **params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    # stop on a PCell that drew nothing, since KLayout reports its error and carries on
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"{pcell} {params} drew nothing")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via1(x, y):
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def label(text, x, y):
    top.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(pya.DText(text, x, y))


# place memory and cascode on one diffusion: strips MD, VSS, MD | MEM, MD
xm, ym = 5.8, 1.5
place("nmosHV", xm, ym, w="12u", l="3u", ng="2")
place("nmosHV", xm + 6.76, ym, w="12u", l="0.5u", ng="2")

# strap the memory gates on top and the cascode gates below
box("GatPoly", xm + 0.34, ym + 6.18, xm + 6.72, ym + 6.68)
contact(xm + 1.2, ym + 6.43)
box("GatPoly", xm + 7.10, ym - 0.68, xm + 8.48, ym - 0.18)
contact(xm + 8.28, ym - 0.43)
box("Metal1", xm + 8.15, 0, xm + 8.41, ym - 0.25)

# join the MD strips on Metal2
for strip in (0.15, 6.91, 8.67):
    via1(xm + strip, ym + 0.3)
box("Metal2", xm, ym + 0.15, xm + 8.82, ym + 0.45)

# bring MEM out at the bottom, past the cascode strap
box("Metal1", xm + 7.69, 0, xm + 7.89, ym)

# place the switch and its half-size dummy on one G diffusion
# The dummy sits 0.12 um further out than abutment so that the two contact columns keep
# their spacing. An Activ fill joins the diffusion across the gap.
xs, ys = 2.0, ym + 4.8
place("nmosHV", xs, ys, w="1u", l="0.45u", ng="1")
place("nmosHV", xs + 1.25, ys, w="0.5u", l="0.45u", ng="1")
box("Activ", xs + 1.13, ys, xs + 1.25, ys + 0.5)

# contact SAMPLE and SAMPLEB below their gates, away from G on top
for gate in (0.565, 1.815):
    box("GatPoly", xs + gate - 0.225, ys - 0.49, xs + gate + 0.225, ys)
    contact(xs + gate, ys - 0.34)
    box("Metal1", xs + gate - 0.15, 0, xs + gate + 0.15, ys - 0.21)

# bring COL out to the left, then down
box("Metal1", xs - 0.8, ys + 0.35, xs + 0.23, ys + 0.65)
box("Metal1", xs - 0.8, 0, xs - 0.5, ys + 0.65)

# join the G strips on one line across to the memory gate
gy = ym + 6.28
box("Metal1", xs + 0.85, ys, xs + 1.53, gy + 0.3)
box("Metal1", xs + 2.13, ys, xs + 2.33, gy + 0.3)
box("Metal1", xs + 0.85, gy, xm + 1.35, gy + 0.3)

# cover the four devices with one ThickGateOx
box("ThickGateOx", xs - 0.45, ym - 1.13, xm + 9.27, ym + 7.13)

# tie the substrate and run VSS from the memory source up to the MIM bottom plate
place("ptap1", xm + 3.03, ym + 7.6, w="1u", l="1u")
box("Metal1", xm + 3.38, ym + 6.0, xm + 3.68, ym + 7.7)
box("Metal1", xm + 3.11, ym + 7.68, xm + 3.95, ym + 9.31)

# place the hold capacitor as one plate, TopMetal1 on G and Metal5 on VSS
px, py = 0.6, ym + 9.1
place("cmim", px, py, w="44.7u", l="44.7u")
place("via_stack", xm + 3.53, ym + 9.0, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)

# bring the top plate down to G over the switch
# Its TopVia1 lands on a Metal5 island kept 1 um clear of the bottom plate, which is Metal5 too.
gx, gvy = xs + 1.2, gy + 0.52
place("via_stack", gx, gvy, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
box("Metal5", gx - 0.6, gvy - 0.6, gx + 0.6, gvy + 0.6)
box("TopVia1", gx - 0.21, gvy - 0.21, gx + 0.21, gvy + 0.21)
box("TopMetal1", gx - 0.82, gvy - 0.82, gx + 0.82, py + 0.9)

# label the ports
for name, x in (("COL", xs - 0.65), ("SAMPLE", xs + 0.565), ("SAMPLEB", xs + 1.815),
                ("MEM", xm + 7.79), ("VCN", xm + 8.28)):
    label(name, x, 0.15)
label("VSS", xm + 3.53, ym + 8.1)

layout.write(output)
