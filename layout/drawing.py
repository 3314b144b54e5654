"""Drawing primitives shared by the block layout scripts: snapped boxes, vias, the kit's PCells and pin labels."""
import os
import sys

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [PDK, os.path.join(PDK, "pycell4klayout-api", "source", "python")]

import klayout.db as db

# Layers
ACTIV, GATPOLY, CONT, NWELL, PSD, NBULAY = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (32, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
TOPVIA1, TOPMETAL1, MIM = (125, 0), (126, 0), (36, 0)
PIN, LABEL = 2, 25


def nm(value):
    """um to database units, on the 5 nm grid"""
    return int(round(value * 200)) * 5


def load_kit():
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    except Exception as error:
        sys.exit(f"the SG13_dev PCell library failed to load: {error}")
    if db.Library.library_by_name("SG13_dev") is None:
        sys.exit("the SG13_dev PCell library is not registered")


def check_fingers(devices, index_width=4, index_fingers=6):
    """The PCell snaps a finger off the 10 nm grid and KLayout goes on, so refuse it here."""
    for name, device in devices.items():
        finger = device[index_width] / device[index_fingers] * 1000
        if round(finger) % 10 or abs(finger - round(finger)) > 1e-6:
            sys.exit(f"{name} has a finger of {finger / 1000:g} um, off the 10 nm grid")


class Canvas:
    """One top cell that boxes, vias, PCell instances and labels are drawn into."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.joins = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.19)
        self.square(METAL1, x, y, 0.29)
        self.square(METAL2, x, y, 0.29)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)
        self.square(METAL2, x, y, 0.29)
        self.square(METAL3, x, y, 0.29)

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            sys.exit(f"PCell {name} {params} could not be created")
        return cell

    def place(self, name, params, x, y):
        cell = self.pcell(name, params)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
        return cell

    def shapes_of(self, cell, layer):
        found = {(box.left, box.bottom, box.right, box.top)
                 for box in (shape.box for shape in cell.shapes(self.layout.layer(*layer)).each() if shape.is_box())}
        return sorted(found)

    def width_of(self, cell, layer=ACTIV):
        return cell.bbox_per_layer(self.layout.layer(*layer)).width() / 1000

    def label(self, layer, net, x, y, width, height):
        self.box((layer[0], PIN), x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.top.shapes(self.layout.layer(layer[0], LABEL)).insert(db.Text(net, nm(x), nm(y)))

    def write(self, output):
        os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
        self.layout.write(output)
        box = self.top.dbbox()
        print(f"{output}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
