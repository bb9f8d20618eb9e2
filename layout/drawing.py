# Drawing primitives of the layout scripts
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = None


def start(name):
    """Open the block's top cell; every other call draws into it."""
    global top
    top = layout.create_cell(name)
    return layout, top


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, name, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.Text(name, pya.Trans(um(x), um(y))))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    # stop on a PCell that drew nothing, since KLayout reports its error and carries on
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"{name} {params} drew nothing")
    return cell


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))


def shapes(cell, layer, x, y):
    """Merged boxes of one layer of a cell placed at x, y, in um."""
    boxes = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged().each()
    return sorted((b.bbox().left / 1000 + x, b.bbox().bottom / 1000 + y,
                   b.bbox().right / 1000 + x, b.bbox().top / 1000 + y) for b in boxes)
