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

    def poly_contact(self, x, y):
        """A contact from poly to a Metal1 pad."""
        self.box("poly", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def top_via(self, x, y):
        """TopVia1 from a Metal5 pad up to TopMetal1, where a MIM's top plate comes down."""
        self.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)

    def device_row(self, devices, pitch=0.65, region_gap=3.0, well_margin=0.31):
        """One row of devices at y = 0, each gate taken up and over its drain to a contact of its own.

        `devices` holds (name, kind, w, l, drain, gate, source); ("chain", kind, w, l, gate, nets) for
        devices in series on one strip of diffusion, `nets` naming its diffusions from left to right;
        ("well", net) for an n-well tie that opens a well and ("tap", net) for one that closes it.
        Returns the terminals as (x, y, net), the wells as [left, right] and the row's right end.
        """
        columns, wells, x = [], [], 0.0
        for entry in devices:
            if len(entry) == 2:
                kind, net = entry
                if kind == "well":
                    x += region_gap
                    wells.append([x, x + 1.0])
                else:
                    x += 0.5
                    wells[-1][1] = x + 1.0
                self.place(("ntap1", {"w": "1u", "l": "1u"}), x, 0.0)
                columns.append((x + 0.5, 0.5, net))
                x += 2.0
                continue

            if entry[0] == "chain":
                _, kind, width, length, gate, nets = entry
            else:
                _, kind, width, length, drain, gate, source = entry
                nets = [source, drain]

            # Chained devices overlap by one contact column, so neighbours share that diffusion.
            device = self.pcell(kind, {"w": width, "l": length, "ng": "1"})
            metal = sorted(self.extent(device, "metal1"), key=lambda b: b.left)
            poly = self.extent(device, "poly")[0]
            active = self.extent(device, "activ")
            left, right = metal[0], metal[-1]
            step = right.center().x - left.center().x
            last = x + (len(nets) - 2) * step
            gate_x = last + right.center().x + pitch

            jog = max(b.top for b in active) + 0.25
            for k in range(len(nets) - 1):
                self.place(device, x + k * step, 0.0)
                self.box("poly", x + k * step + poly.left, poly.top, x + k * step + poly.right, jog + 0.3)
            self.box("poly", x + poly.left, jog, gate_x + 0.15, jog + 0.3)
            self.box("cont", gate_x - 0.08, jog + 0.07, gate_x + 0.08, jog + 0.23)
            self.box("metal1", gate_x - 0.1, jog + 0.02, gate_x + 0.1, jog + 0.28)

            columns.append((x + left.center().x, left.bottom, nets[0]))
            for k, net in enumerate(nets[1:]):
                columns.append((x + right.center().x + k * step, right.bottom, net))
            columns.append((gate_x, jog + 0.02, gate))
            if kind == "pmos":
                wells[-1][1] = max(wells[-1][1], last + max(b.right for b in active))
            x = gate_x + 0.5

        for well_left, well_right in wells:
            self.box("nwell", well_left - well_margin, -well_margin, well_right + well_margin, 1.0 + well_margin)
        return columns, wells, x

    def tie_ring(self, left, bottom, right, top, strip=0.78):
        """Substrate ties around a block: four ptap1 strips, the sides stopping short of the corners,
        joined on Metal1. `top` is the lower edge of the top strip."""
        width = right - left
        side = top - bottom - 2 * strip - 1.2
        self.place(("ptap1", {"w": f"{width:.2f}u", "l": f"{strip}u"}), left, bottom)
        self.place(("ptap1", {"w": f"{width:.2f}u", "l": f"{strip}u"}), left, top)
        self.place(("ptap1", {"w": f"{strip}u", "l": f"{side:.2f}u"}), left, bottom + strip + 0.6)
        self.place(("ptap1", {"w": f"{strip}u", "l": f"{side:.2f}u"}), right - strip, bottom + strip + 0.6)
        inset = 0.14
        self.box("metal1", left + inset, bottom + inset, left + strip - inset, top + strip - inset)
        self.box("metal1", right - strip + inset, bottom + inset, right - inset, top + strip - inset)
        self.box("metal1", left + inset, bottom + inset, right - inset, bottom + strip - inset)
        self.box("metal1", left + inset, top + inset, right - inset, top + strip - inset)

    def extent(self, cell, name):
        """Merged shapes of one layer in a cell, as boxes in um."""
        region = pya.Region(cell.begin_shapes_rec(self.layer(name)))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each_merged()]

    def write(self, path):
        self.layout.write(path)


class Channel:
    """Metal2 tracks above a device row, one a net, each reached by Metal1 verticals and Via1 pads."""

    def __init__(self, block, tracks, bottom=2.6, pitch=0.7):
        self.block = block
        self.y = {net: bottom + k * pitch for k, net in enumerate(tracks)}
        self.top = bottom + len(tracks) * pitch
        self.span = {net: [None, None] for net in tracks}

    def reach(self, net, x):
        span = self.span[net]
        span[0] = x if span[0] is None else min(span[0], x)
        span[1] = x if span[1] is None else max(span[1], x)

    def pad(self, x, net):
        y = self.y[net]
        self.block.box("metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.block.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.reach(net, x)

    def connect(self, columns, floor):
        """Every terminal up to its track; sources on VSS go straight down to `floor`, the tie ring."""
        for x, y, net in columns:
            if net == "VSS":
                self.block.box("metal1", x - 0.1, floor, x + 0.1, y + 0.1)
                continue
            self.block.box("metal1", x - 0.1, y, x + 0.1, self.y[net] + 0.145)
            self.pad(x, net)

    def draw(self, ports):
        for net, (left, right) in self.span.items():
            if left is None:
                continue
            y = self.y[net]
            self.block.box("metal2", left - 0.2, y - 0.15, right + 0.2, y + 0.15)
            self.block.label("metal2", net, left + 0.1, y, port=net in ports, pin=(left - 0.2, y - 0.15, left + 0.4, y + 0.15))
