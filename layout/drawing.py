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


def via_array(canvas, layer, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.06):
    """Vias on a regular grid inside a box, for wide current paths (the metals are drawn by the caller)"""
    pitch = size + space
    columns = max(1, int((abs(x1 - x0) - 2 * margin - size) / pitch + 1e-9) + 1)
    rows = max(1, int((abs(y1 - y0) - 2 * margin - size) / pitch + 1e-9) + 1)
    x_start = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    y_start = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            canvas.square(layer, x_start + column * pitch, y_start + row * pitch, size)
    return columns * rows


def mos(canvas, kind, width, length, fingers, x, y):
    """A MOS PCell with its active from (x, y), its gates joined by a contacted poly bar above the active.
    Returns the source and drain strip centres, the active top and the bar's bottom and top."""
    cell = canvas.place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
    strips = sorted({(box[0] + box[2]) / 2000 + x for box in canvas.shapes_of(cell, METAL1)})
    gates = sorted({(box[0] / 1000 + x, box[2] / 1000 + x) for box in canvas.shapes_of(cell, GATPOLY)})
    top = y + width / fingers
    bar = (top + 0.40, top + 0.76)
    centres = [(left + right) / 2 for left, right in gates]
    for left, right in gates:
        canvas.box(GATPOLY, left, top, right, bar[1])
    # a single short gate is narrower than the contact's poly enclosure, so the bar gets a pad
    canvas.box(GATPOLY, min(gates[0][0], centres[0] - 0.15), bar[0], max(gates[-1][1], centres[-1] + 0.15), bar[1])
    for centre in centres:
        canvas.box(CONT, centre - 0.08, bar[0] + 0.10, centre + 0.08, bar[0] + 0.26)
    canvas.box(METAL1, centres[0] - 0.13, bar[0], centres[-1] + 0.13, bar[1])
    box = cell.bbox_per_layer(canvas.layout.layer(*ACTIV))
    return {"strips": strips, "gates": centres, "top": top, "bar": bar,
            "left": x + box.left / 1000, "right": x + box.right / 1000}
