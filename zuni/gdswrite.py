"""Cell geometry to GDS with gdstk, on the layers that Magic writes for sky130A."""

import gdstk

from zuni.layout import HEIGHT

GDS = {
    "nwell": (64, 20),
    "ndiff": (65, 20), "pdiff": (65, 20), "nmos": (65, 20), "nmoslvt": (65, 20), "pmos": (65, 20),
    "ndiffc": (65, 20), "pdiffc": (65, 20),
    "nsubdiff": (65, 44), "psubdiff": (65, 44), "nsubdiffcont": (65, 44), "psubdiffcont": (65, 44),
    "poly": (66, 20), "polycont": (66, 20),
    "locali": (67, 20), "metal1": (68, 20), "viali": (68, 20),
}
# contacts also put their cut on a layer of its own, and their landing on the layer above
CUTS = {"ndiffc": (66, 44), "pdiffc": (66, 44), "nsubdiffcont": (66, 44), "psubdiffcont": (66, 44),
        "polycont": (66, 44), "viali": (67, 44)}
LANDING = {"ndiffc": (67, 20), "pdiffc": (67, 20), "nsubdiffcont": (67, 20), "psubdiffcont": (67, 20),
           "polycont": (67, 20), "viali": (67, 20)}
HINTS = {"NSDM": (93, 44), "PSDM": (94, 20), "NPC": (95, 20), "LVTN": (125, 44), "STDCELL": (81, 4)}
PINS = {"locali": (67, 16), "metal1": (68, 16)}
TEXTS = {"locali": (67, 5), "metal1": (68, 5)}
BOUNDARY = (235, 4)


def box(rect, layer):
    return gdstk.rectangle((rect.x1 / 1000, rect.y1 / 1000), (rect.x2 / 1000, rect.y2 / 1000),
                           layer=layer[0], datatype=layer[1])


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)
    shapes = []
    for rect in cell.shapes:
        shapes.append(box(rect, GDS[rect.layer]))
        if rect.layer in CUTS:
            shapes.append(box(rect, CUTS[rect.layer]))
            shapes.append(box(rect, LANDING[rect.layer]))
    for name, rects in cell.hints.items():
        shapes += [box(r, HINTS[name]) for r in rects]
    for rect, text, *_ in cell.labels:
        shapes.append(box(rect, PINS[rect.layer]))
        layer = TEXTS[rect.layer]
        top.add(gdstk.Label(text, ((rect.x1 + rect.x2) / 2000, (rect.y1 + rect.y2) / 2000), layer=layer[0], texttype=layer[1]))
    shapes.append(gdstk.rectangle((0, 0), (cell.width / 1000, HEIGHT / 1000), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    top.add(*shapes)
    library.write_gds(str(path))
