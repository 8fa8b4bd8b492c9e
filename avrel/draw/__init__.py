# ==============================================================================
# __init__.py  Drawing on gdsfactory components in nanometres
# ==============================================================================

import gdsfactory as gf
import ihp
import klayout.db as db

from avrel.tech import LAYERS

# Without an active PDK, gdsfactory reads the PDK environment variable as a
# module name, and the build exports PDK=ihp-sg13g2 for ngspice.
ihp.PDK.activate()


class Canvas:
    """A gdsfactory component's cell, drawn in integer nanometres on named kit layers.

    The component lives in gdsfactory's layout, whose database unit is 1 nm, so
    klayout.db boxes in nanometres go straight into its cell.
    """

    def __init__(self, name, component=None):
        self.component = component if component is not None else gf.Component()
        self.layout = self.component.kcl.layout
        if self.layout.dbu != 0.001:
            raise ValueError(f"{name}: gdsfactory's database unit is {self.layout.dbu} um, not 1 nm")
        self.cell = self.component.kdb_cell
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

    def finish(self):
        """The merged component, for a generator to return."""
        self.merge()
        return self.component


def view(component):
    """A canvas over a finished component, to read its shapes."""
    return Canvas(component.name, component)


def write(component, path):
    """The component's GDS, without gdsfactory's metadata, which the kit's tools do not read."""
    path.parent.mkdir(parents=True, exist_ok=True)
    component.write_gds(path, with_metadata=False)
    return path
