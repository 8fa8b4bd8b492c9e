# ==============================================================================
# __init__.py  Drawing canvas on klayout.db in nanometres
# ==============================================================================

import klayout.db as db

from avrel.tech import LAYERS, METALS


class Canvas:
    """One cell of a layout, drawn in integer nanometres on named kit layers."""

    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def index(self, layer):
        number, datatype = LAYERS[layer]
        return self.layout.layer(number, datatype)

    def rect(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        if right <= left or top <= bottom:
            raise ValueError(f"{self.name}: empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self.index(layer)).insert(db.Box(left, bottom, right, top))

    def region(self, layer, region):
        self.cell.shapes(self.index(layer)).insert(region)

    def shapes(self, layer):
        return db.Region(self.cell.shapes(self.index(layer)))

    def pin(self, metal, net, x1, y1, x2, y2):
        """Metal with its pin shape and a label at the centre."""
        drawing, pin, text = METALS[metal]
        self.rect(metal, x1, y1, x2, y2)
        self.rect(f"{metal}.pin", x1, y1, x2, y2)
        self.label(metal, net, (x1 + x2) // 2, (y1 + y2) // 2)

    def label(self, metal, net, x, y):
        self.cell.shapes(self.index(f"{metal}.text")).insert(db.Text(net, db.Trans(x, y)))

    def merge(self):
        for layer in LAYERS:
            shapes = self.cell.shapes(self.index(layer))
            if layer.endswith(".text") or shapes.is_empty():
                continue
            merged = db.Region(shapes)
            merged.merge()
            shapes.clear()
            shapes.insert(merged)

    def write(self, path):
        self.merge()
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
