# Primitives shared by the layout scripts: layer table, boxes, wires, via stacks, labels, PCells
import pya

UM = 1000

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
PIN = 2
TEXT = 25


def um(value):
    return int(round(value * UM))


class Block:
    """One top cell in a new SG13G2 layout, with the kit's PCells cached by their parameters."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 1.0 / UM
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def layer(self, name, datatype=None):
        number, plain = LAYERS[name]
        return self.layout.layer(number, plain if datatype is None else datatype)

    def box(self, name, x0, y0, x1, y1):
        shape = pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        self.top.shapes(self.layer(name)).insert(shape)

    def hwire(self, name, x0, x1, y, width=0.3):
        self.box(name, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, name, x, y0, y1, width=0.3):
        self.box(name, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def via_stack(self, x, y, low, high, pad=0.2):
        """Square pads from metal `low` to metal `high` (1 to 5), large enough for each minimum area."""
        for level in range(low, high):
            self.box(METALS[level - 1], x - pad, y - pad, x + pad, y + pad)
            self.box(CUTS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METALS[high - 1], x - pad, y - pad, x + pad, y + pad)

    def label(self, metal, text, x, y, port=False, pin=None):
        """A net name on `metal`; a port also gets a pin shape (a 0.2 um square unless `pin` gives one)."""
        if port:
            shape = pin or (x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.top.shapes(self.layer(metal, PIN)).insert(pya.Box(*(um(value) for value in shape)))
        target = self.layer(metal, PIN if port else TEXT)
        self.top.shapes(target).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        if isinstance(cell, tuple):
            cell = self.pcell(*cell)
        transform = pya.Trans(rotation, mirror, um(x), um(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), transform))
        return cell

    def extent(self, cell, name):
        """Merged shapes of one layer in a cell, as boxes in um."""
        region = pya.Region(cell.begin_shapes_rec(self.layer(name)))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each_merged()]

    def write(self, path):
        self.layout.write(path)
