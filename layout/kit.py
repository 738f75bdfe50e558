# Drawing helpers on IHP SG13G2

import os
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LIBRARY = db.Library.library_by_name("SG13_dev")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

VIA = 0.19
VIA_PAD = 0.29      # via with a 0.05 um end cap on every side
WIRE = 0.2
PITCH = 0.41
STACK_PAD = 0.38    # lone pad of a stacked via, for the 0.144 um2 minimum metal area


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """One top cell, with PCell instances and plain shapes in um."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    # Make a kit PCell variant and place it
    def variant(self, name, **params):
        declaration = LIBRARY.layout().pcell_declaration(name)
        values = [params.get(p.name, p.default) for p in declaration.get_parameters()]
        return self.layout.add_pcell_variant(LIBRARY, declaration.id(), values)

    def place(self, cell_index, x, y):
        trans = db.DCplxTrans(1.0, 0.0, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell_index, trans))
        return trans

    def pcell(self, name, x, y, **params):
        cell_index = self.variant(name, **params)
        return cell_index, self.place(cell_index, x, y)

    # Read a placed PCell's shapes on one layer
    def shapes_of(self, cell_index, trans, layer):
        region = db.Region(self.layout.cell(cell_index).begin_shapes_rec(self.layer[layer]))
        return [trans * box.to_dtype(self.layout.dbu) for box in
                (polygon.bbox() for polygon in region.merged().each())]

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Draw a straight wire between two points
    def wire(self, layer, x1, y1, x2, y2, width=WIRE, cap=0.0):
        half = width / 2
        if abs(y1 - y2) < 1e-6:
            self.box(layer, min(x1, x2) - cap, y1 - half, max(x1, x2) + cap, y1 + half)
        elif abs(x1 - x2) < 1e-6:
            self.box(layer, x1 - half, min(y1, y2) - cap, x1 + half, max(y1, y2) + cap)
        else:
            raise ValueError("wire is not straight: (%g, %g) to (%g, %g)" % (x1, y1, x2, y2))

    # Stack single vias from one metal to another
    def via(self, x, y, bottom, top, bare=()):
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high):
            self.square(CUTS[METALS[index]], x, y, VIA)
        for index in range(low, high + 1):
            if METALS[index] not in bare:
                lone = low < index < high
                self.square(METALS[index], x, y, STACK_PAD if lone else VIA_PAD)

    # Contact a poly pad up to Metal1
    def poly_contact(self, x, y):
        self.square("GatPoly", x, y, 0.30)
        self.square("Cont", x, y, 0.16)
        self.square("Metal1", x, y, 0.26)

    # Label a port on metal
    def label(self, layer, x, y, text, size=0.2):
        self.square_on(PIN_LAYERS[layer], x, y, size)
        text_layer = self.layout.layer(*TEXT_LAYERS[layer])
        self.top.shapes(text_layer).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def square_on(self, layer_pair, x, y, size):
        index = self.layout.layer(*layer_pair)
        self.top.shapes(index).insert(
            db.DBox(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2)))

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
