# Builds the assembled BAUXITE-SPAN layout from the six block layouts: python3 layout/bauxite_span.py build/gds/bauxite_span.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from drawing import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, VIAS, Canvas,  # noqa: E402
                     load_kit, stack, via_array)

BLOCKS = ["bauxite_bias", "bauxite_input", "bauxite_summing", "bauxite_mode", "bauxite_miller", "bauxite_output"]

# Floorplan: lower left corner of each block's bounding box, um
# The bias block fills the left column; the input core sits under the Miller capacitors, and the
# summing stage under the output stage, so the signal runs left to right and OUT leaves on the right.
# The Miller block stands 13 um above the bias channel, so that its switch row meets the mode lines
# and supply feeders that come across from the mode block.
PLACES = {
    "bauxite_bias": (0.0, 0.0),
    "bauxite_input": (120.0, 0.0),
    "bauxite_summing": (210.0, 0.0),
    "bauxite_mode": (116.0, 148.0),
    "bauxite_miller": (142.0, 155.0),
    "bauxite_output": (236.0, 142.0),
}

MILLER_SIZE = (83.9, 62.12)
SIGNAL, WIDE = 0.4, 2.0
RING = (-4.0, -4.0, 286.2, 236.4)  # substrate ring, outer edges
EDGE_LEFT, EDGE_RIGHT = -5.5, 287.5  # signal pins stand past the ring
SWAP_Y = 182.5  # the SWAP pin's height, over the bias block
# where each swap line leaves the mode block, clear of the COMP_SLOW turn at 188.5
SWAP_LINE_Y = {"PH1B": 185.0, "PH0B": 187.0, "PH1": 193.0, "PH0": 195.0}



class Assembly:
    def __init__(self, canvas, folder):
        self.canvas = canvas
        self.ports = {}
        self.rails = {}
        for block in BLOCKS:
            self.place(block, os.path.join(folder, f"{block}.gds"))
        self.feeders = []

    def place(self, block, path):
        if not os.path.exists(path):
            sys.exit(f"{path} is missing; draw {block} first")
        source = db.Layout()
        source.read(path)
        top = source.cell(block)
        if top is None:
            sys.exit(f"{path} holds no cell {block}")
        # The block layouts share PCell names (pmos, ntap1, ...) with other geometry, so each keeps its own.
        for cell in source.each_cell():
            if cell.cell_index() != top.cell_index():
                cell.name = f"{block}_{cell.name}"
        layout = self.canvas.layout
        cell = layout.create_cell(block)
        cell.copy_tree(top)
        box = top.dbbox()
        x, y = PLACES[block]
        shift = db.DTrans(x - box.left, y - box.bottom)
        self.canvas.top.insert(db.DCellInstArray(cell.cell_index(), shift))

        # port shapes: the metal under each label, in the assembly's coordinates
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != 25:
                continue
            metal = db.Region(top.begin_shapes_rec(source.layer(info.layer, 0))).merged()
            for text in top.shapes(index).each(db.Shapes.STexts):
                point = db.Point(text.text.x, text.text.y)
                hits = [polygon for polygon in metal.each() if polygon.inside(point) or polygon.bbox().contains(point)]
                if not hits:
                    sys.exit(f"{block}: label {text.text.string} lies on no metal")
                piece = hits[0].bbox()
                if info.layer == METAL1[0]:
                    # a tap strip's label: only the strip, as wide as the metal is at the label and as tall as it is
                    # at the label's x, not the whole net that hangs from it
                    region = db.Region(hits[0])
                    row = (region & db.Region(db.Box(piece.left, point.y - 1, piece.right, point.y + 1))).merged()
                    column = (region & db.Region(db.Box(point.x - 1, piece.bottom, point.x + 1, piece.top))).merged()
                    across = next(box.bbox() for box in row.each() if box.bbox().left <= point.x <= box.bbox().right)
                    up = next(box.bbox() for box in column.each() if box.bbox().bottom <= point.y <= box.bbox().top)
                    piece = db.Box(across.left, up.bottom, across.right, up.top)
                piece = shift * piece.to_dtype(source.dbu)
                self.ports.setdefault((block, text.text.string), []).append(((info.layer, 0), piece))

    def port(self, block, name, layer=METAL3, near=None):
        pieces = [box for shape_layer, box in self.ports.get((block, name), []) if shape_layer == layer]
        if not pieces:
            sys.exit(f"{block} has no {name} on layer {layer}")
        if near is not None:
            pieces.sort(key=lambda box: abs(box.center().x - near))
        return pieces[0]

    def land(self, block, name, y=None, x=None):
        """Via3 from a port's Metal3 trunk to Metal4 at height y (or at x on a horizontal piece); returns the point."""
        trunk = self.port(block, name)
        if y is None:
            y = trunk.center().y
        if x is None:
            x = trunk.center().x
        if not (trunk.bottom + 0.15 <= y <= trunk.top - 0.15 and trunk.left + 0.15 <= x <= trunk.right - 0.15):
            sys.exit(f"{block} {name}: ({x:.2f}, {y:.2f}) is off its trunk {trunk}")
        stack(self.canvas, (x - 0.2, y - 0.2, x + 0.2, y + 0.2), METAL3, METAL4)
        return x, y

    def route(self, points, width=SIGNAL, layers=None):
        """Straight segments through points, alternating Metal4 (horizontal) and Metal5 (vertical), a via4 at each turn."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            layer = METAL4 if abs(y1 - y0) < 1e-6 else METAL5
            if abs(x1 - x0) > 1e-6 and abs(y1 - y0) > 1e-6:
                sys.exit(f"segment ({x0}, {y0}) to ({x1}, {y1}) is not straight")
            self.canvas.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        for index, (x, y) in enumerate(points[1:-1], 1):
            before = points[index - 1]
            after = points[index + 1]
            turns = (abs(before[1] - y) < 1e-6) != (abs(after[1] - y) < 1e-6)
            if turns:
                stack(self.canvas, (x - half, y - half, x + half, y + half), METAL4, METAL5)

    def drop(self, x, y, width=SIGNAL):
        """A Metal5 end down to Metal4."""
        stack(self.canvas, (x - width / 2, y - width / 2, x + width / 2, y + width / 2), METAL4, METAL5)

    def pin(self, layer, net, x, y, width, height):
        self.canvas.label(layer, net, x, y, width, height)

    def strip(self, block, name):
        """The Metal1 tap strip under a supply label of a block."""
        label = self.port(block, name, METAL1)
        y = label.center().y
        shape = next(box for layer, box in self.ports[(block, name)] if layer == METAL1)
        return shape, y


def taps(canvas, low, high, avoid, keep=1.0):
    """Pieces of [low, high] that stay keep away from each height in avoid."""
    pieces, start = [], low
    for y in sorted(avoid):
        if low < y < high:
            if y - keep - start > 1.0:
                pieces.append((start, y - keep))
            start = y + keep
    if high - start > 1.0:
        pieces.append((start, high))
    return pieces


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bauxite_span.py OUTPUT.gds")
    load_kit()
    core = Canvas("bauxite_span")
    top = Assembly(core, os.path.dirname(os.path.abspath(sys.argv[1])))
    route, land = top.route, top.land

    # Input pins on the left, over the bias block
    inp = land("bauxite_input", "INP", y=80.0)
    route([inp, (EDGE_LEFT, 80.0)])
    inn = land("bauxite_input", "INN", y=70.0)
    route([inn, (EDGE_LEFT, 70.0)])
    iref = land("bauxite_bias", "IREF", y=100.0)
    route([iref, (EDGE_LEFT, 100.0)])

    # Mode pins and their complements
    tail_fast = land("bauxite_bias", "TAIL_FAST", y=160.0)
    land("bauxite_mode", "TAIL_FAST", y=160.0)
    route([(EDGE_LEFT, 160.0), (119.6, 160.0)])
    comp_fast = land("bauxite_mode", "COMP_FAST", y=166.0)
    route([(EDGE_LEFT, 166.0), comp_fast, (139.5, 166.0), (139.5, 186.0), land("bauxite_miller", "COMP_FAST", y=186.0)])
    tail_slow = land("bauxite_mode", "TAIL_SLOW", y=152.0)
    route([tail_slow, land("bauxite_bias", "TAIL_SLOW", y=152.0)])
    swap = land("bauxite_mode", "SWAP", y=SWAP_Y)
    route([(EDGE_LEFT, SWAP_Y), swap])
    comp_slow = land("bauxite_mode", "COMP_SLOW", y=158.0)
    route([comp_slow, (138.0, 158.0), (138.0, 188.5), land("bauxite_miller", "COMP_SLOW", y=188.5)])

    # Bias lines to the input core
    route([land("bauxite_bias", "VTAIL", y=115.0), land("bauxite_input", "VTAIL", y=115.0)])
    vsw = land("bauxite_bias", "VSW")
    route([vsw, (117.0, vsw[1]), (117.0, 125.0), land("bauxite_input", "VSW", y=125.0)])

    # Bias lines to the summing and output stages, through the channel under the Miller block
    route([land("bauxite_bias", "VBN", y=133.0), (209.0, 133.0), (209.0, 20.0), land("bauxite_summing", "VBN", y=20.0)])
    route([land("bauxite_bias", "VCN", y=134.0), (207.0, 134.0), (207.0, 55.0), land("bauxite_summing", "VCN", y=55.0)])
    vabn_summing = land("bauxite_summing", "VABN")
    vabn_output = land("bauxite_output", "VABN")
    route([land("bauxite_bias", "VABN", y=135.0), (234.0, 135.0), (234.0, vabn_output[1]), vabn_output])
    route([(205.0, 135.0), (205.0, vabn_summing[1]), vabn_summing])
    top.drop(205.0, 135.0)
    route([land("bauxite_bias", "VCP", y=136.0), (211.0, 136.0), (211.0, 110.0), land("bauxite_summing", "VCP", y=110.0)])
    vabp_summing = land("bauxite_summing", "VABP")
    vabp_output = land("bauxite_output", "VABP")
    route([land("bauxite_bias", "VABP", y=137.0), (vabp_output[0], 137.0), vabp_output])
    top.drop(*vabp_output)
    route([(213.0, 137.0), (213.0, vabp_summing[1]), vabp_summing])
    top.drop(213.0, 137.0)
    route([land("bauxite_bias", "TAIL_FAST", y=138.0), (231.0, 138.0), (231.0, 162.5), land("bauxite_output", "TAIL_FAST", y=162.5)])
    route([land("bauxite_bias", "TAIL_SLOW", y=139.0), (232.5, 139.0), (232.5, 170.0), land("bauxite_output", "TAIL_SLOW", y=170.0)])

    # Fold nodes, pair drains to the summing stage
    route([land("bauxite_input", "PDM", y=75.0), (212.0, 75.0), (212.0, 40.0), land("bauxite_summing", "PDM", y=40.0)])
    ndm = land("bauxite_input", "NDM")
    route([ndm, (214.0, ndm[1]), (214.0, 105.0), land("bauxite_summing", "NDM", y=105.0)])
    route([land("bauxite_input", "PDP", y=66.0), (201.0, 66.0), (201.0, 25.0), land("bauxite_summing", "PDP", y=25.0)])
    ndp = land("bauxite_input", "NDP")
    route([ndp, (203.0, ndp[1]), (203.0, 115.0), land("bauxite_summing", "NDP", y=115.0)])

    # CASN: the summing stage's output-side cascode source to the Miller block's lower TopMetal1 strap
    # The 0.4 um Metal5 line ends in a 0.62 um pad, a TopVia1 (0.42 um) with 0.1 um on each side (TV1.c).
    route([land("bauxite_summing", "CASN", y=70.0), (201.0, 70.0), (201.0, 136.5)])
    miller_bottom = PLACES["bauxite_miller"][1]
    casn_pad = (200.69, 136.19, 201.31, 136.81)
    core.box(METAL5, *casn_pad)
    stack(core, casn_pad, METAL5, TOPMETAL1,
          {TOPMETAL1: (200.18, 135.55, 201.82, miller_bottom + 1.0)})

    # CASP: to the Miller block's upper TopMetal1 strap, round its right side
    # the strap is the top 2 um of the Miller block, and ends 4.52 um short of its right side
    casp = land("bauxite_summing", "CASP")
    strap_top = PLACES["bauxite_miller"][1] + MILLER_SIZE[1]
    strap_end = PLACES["bauxite_miller"][0] + MILLER_SIZE[0] - 4.52
    # a 0.62 um Metal5 pad under the TopVia1, as for CASN
    route([casp, (229.5, casp[1]), (229.5, strap_top - 1.0)])
    casp_pad = (229.19, strap_top - 1.31, 229.81, strap_top - 0.69)
    core.box(METAL5, *casp_pad)
    stack(core, casp_pad, METAL5, TOPMETAL1,
          {TOPMETAL1: (strap_end - 1.5, strap_top - 2.0, 230.3, strap_top)})

    # Swap lines from the mode block
    # Each runs down a Metal5 column in the gap between the bias block and the input core to the
    # input core's trunk, and branches above the input core's top strip, whose supply stack holds
    # Metal4, to the summing stage's trunk.
    for net, bus, branch, feeder, input_y in (("PH1B", 115.4, 145.0, 198.15, 67.8), ("PH0B", 116.1, 145.7, 198.8, 68.7),
                                              ("PH1", 117.9, 146.4, 199.45, 71.4), ("PH0", 118.6, 147.1, 200.1, 72.4)):
        mode_y = SWAP_LINE_Y[net]
        route([land("bauxite_mode", net, y=mode_y), (bus, mode_y), (bus, input_y), land("bauxite_input", net, y=input_y)])
        summing = land("bauxite_summing", net)
        route([(bus, branch), (feeder, branch), (feeder, summing[1]), summing])
        top.drop(bus, branch)

    # Output gates, from the summing stage's right edge
    gp = land("bauxite_summing", "GP")
    top.drop(*gp)
    route([gp, (gp[0], 160.0), land("bauxite_output", "GP", y=160.0)])
    gn = land("bauxite_summing", "GN")
    route([gn, (283.3, gn[1]), (283.3, 165.0), land("bauxite_output", "GN", y=165.0)])

    # OUT: output stage to the Miller block's Metal5 and to the pin, wide for the output current
    out = top.port("bauxite_output", "OUT")
    stack(core, (out.left, 171.0, out.right, 173.0), METAL3, METAL4)
    route([(227.5, 172.0), (EDGE_RIGHT, 172.0)], width=WIDE)
    stack(core, (226.5, 171.0, 228.5, 173.0), METAL4, METAL5)
    core.box(METAL5, 224.0, 171.0, 228.5, 173.0)

    # Ports
    for net, y in (("INP", 80.0), ("INN", 70.0), ("IREF", 100.0), ("TAIL_FAST", 160.0), ("COMP_FAST", 166.0), ("SWAP", SWAP_Y)):
        top.pin(METAL4, net, EDGE_LEFT + 0.5, y, 1.0, SIGNAL)
    top.pin(METAL4, "OUT", EDGE_RIGHT - 0.5, 172.0, 1.0, WIDE)

    feeders = supplies(top, core)
    ring(core)
    core.write(sys.argv[1])
    report(feeders, os.path.splitext(sys.argv[1])[0] + "_feeders.txt")


# Via resistance of one cut at each level, from the kit's technology LEF (Ohm)
VIA_OHMS = {METAL1: 20.0, METAL2: 20.0, METAL3: 20.0, METAL4: 20.0, METAL5: 4.0, TOPMETAL1: 2.2}
SHEET_ALL = {METAL1: 0.135, METAL2: 0.103, METAL3: 0.103, METAL4: 0.103, METAL5: 0.103, TOPMETAL1: 0.021, TOPMETAL2: 0.0145}
LEVELS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
         TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2"}


class Feeder:
    """One supply line from a block's rail to its star point, with its resistance from the drawn widths."""

    def __init__(self, core, name):
        self.core, self.name, self.parts = core, name, []

    def stack(self, box, lower, upper, boxes=None):
        self.stacks([(box, boxes)], lower, upper)

    def stacks(self, places, lower, upper):
        """Via stacks side by side on one rail, in parallel."""
        levels = LEVELS[LEVELS.index(lower):LEVELS.index(upper)]
        totals = [0] * len(levels)
        for box, boxes in places:
            totals = [total + count for total, count in zip(totals, stack(self.core, box, lower, upper, boxes))]
        self.parts += [(f"{NAMES[level]} vias", count, VIA_OHMS[level] / count) for level, count in zip(levels, totals)]

    def line(self, layer, x0, y0, x1, y1, along=None):
        """A line that carries the feeder's whole current along its long side (or along 'x' or 'y')."""
        self.core.box(layer, x0, y0, x1, y1)
        width, height = abs(x1 - x0), abs(y1 - y0)
        along = along or ("x" if width >= height else "y")
        length, across = (width, height) if along == "x" else (height, width)
        self.parts.append((f"{NAMES[layer]} {across:g} um wide, {length:g} um", 1, SHEET_ALL[layer] * length / across))

    def vias(self, layer, box):
        """Vias from layer to the one above it over box, both metals already drawn."""
        via, size, space, margin_below, margin_above = VIAS[layer]
        margin = max(margin_below, margin_above)
        x0, y0, x1, y1 = box
        count = via_array(self.core, via, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size=size, space=space, margin=0)
        self.parts.append((f"{NAMES[layer]} vias", count, VIA_OHMS[layer] / count))

    def ohms(self):
        return sum(part[2] for part in self.parts)


def supplies(top, core):
    """Each block's supply rails on lines of their own to one star point per supply, on the top metals."""
    feeders = []

    def feeder(name):
        feeders.append(Feeder(core, name))
        return feeders[-1]

    def rail(block, name):
        strip = next(box for layer, box in top.ports[(block, name)] if layer == METAL1)
        return strip.left, strip.bottom, strip.right, strip.top

    # Stars: VDD over the Miller block's top edge, VSS under the gap between the input core and the summing stage
    vdd_star = (165.0, 216.0, 185.0, 232.0)
    vss_star = (195.0, -6.0, 210.0, 3.0)
    core.box(TOPMETAL2, *vdd_star)
    core.box(TOPMETAL2, *vss_star)
    top.pin(TOPMETAL2, "VDD", 175.0, 224.0, 2.0, 2.0)
    top.pin(TOPMETAL2, "VSS", 202.5, -1.5, 2.0, 2.0)

    # Signal heights that cross the bias block's trunks on Metal4, where the trunk stacks must stop
    crossing_right = [152.0, 160.0, 166.0, SWAP_Y]
    crossing_left = [70.0, 80.0, 100.0]

    # bias VDD: its trunk beside the pMOS rows, then TopMetal2 to the star
    bias_vdd = feeder("bias VDD")
    trunk = top.port("bauxite_bias", "VDD")
    bias_vdd.stacks([((trunk.left, low, trunk.right, high), {TOPMETAL1: (trunk.left - 0.6, low, trunk.right + 0.6, high)})
                     for low, high in taps(core, 142.0, trunk.top - 0.7, crossing_right)], METAL3, TOPMETAL1)
    bias_vdd.line(TOPMETAL1, trunk.left - 0.6, 142.0, trunk.right + 0.6, trunk.top - 0.7)
    bias_vdd.vias(TOPMETAL1, (trunk.left - 0.6, 142.0, trunk.right + 0.6, trunk.top - 0.7))
    bias_vdd.line(TOPMETAL2, trunk.left - 1.1, 142.0, trunk.right + 1.1, 230.0)
    bias_vdd.line(TOPMETAL2, trunk.left - 1.1, 226.0, vdd_star[0], 230.0)

    # bias VSS and the masters' own piece (VSSM): trunks to one TopMetal1 line along the bottom
    bias_vss = feeder("bias VSS, with VSSM, the mode block and the Miller switches")
    trunk = top.port("bauxite_bias", "VSS", near=0.0)
    bias_vss.stacks([((trunk.left, low, trunk.right, high), {TOPMETAL1: (trunk.left - 0.6, low, trunk.right + 0.6, high)})
                     for low, high in taps(core, 3.0, trunk.top - 1.5, crossing_left)], METAL3, TOPMETAL1)
    core.box(TOPMETAL1, trunk.left - 0.6, -6.0, trunk.right + 0.6, trunk.top - 1.5)
    masters = top.port("bauxite_bias", "VSS", near=18.4)
    for low, high in taps(core, masters.bottom + 0.5, masters.top - 0.5, crossing_left):
        stack(core, (masters.left, low, masters.right, high), METAL3, TOPMETAL1, {TOPMETAL1: (masters.left - 0.6, low, masters.right + 0.6, high)})
    core.box(TOPMETAL1, masters.left - 0.6, -6.0, masters.right + 0.6, masters.top - 0.5)
    bias_vss.line(TOPMETAL1, trunk.left - 0.6, -6.0, vss_star[2], -2.4)
    bias_vss.vias(TOPMETAL1, (vss_star[0], -6.0, vss_star[2], -2.4))

    # mode block and Miller switches: tiny currents, joined to the bias VSS line at its far end
    mode_vss = top.land("bauxite_mode", "VSS", y=154.5)
    top.route([mode_vss, (123.5, 154.5)])
    core.box(METAL4, 122.9, 153.9, 124.1, 155.1)
    stack(core, (122.9, 153.9, 124.1, 155.1), METAL4, TOPMETAL1, {TOPMETAL1: (122.5, 153.3, 124.5, 155.7)})
    # The Miller switches' VSS strip is stacked up just inside the Miller block's left edge, where no
    # metal of its own lies, and joins this line on TopMetal2 over the mode block.
    miller_vss = rail("bauxite_miller", "VSS")
    core.box(METAL1, 148.3, 176.2, miller_vss[0] + 0.5, 178.2)
    stack(core, (148.3, 176.2, 150.3, 178.2), METAL1, TOPMETAL1)
    via_array(core, VIAS[TOPMETAL1][0], 148.3 + 0.5, 176.2 + 0.5, 150.3 - 0.5, 178.2 - 0.5, size=0.9, space=1.06, margin=0)
    core.box(TOPMETAL1, 122.5, 153.3, 124.5, 155.7)
    via_array(core, VIAS[TOPMETAL1][0], 122.5 + 0.5, 153.3 + 0.5, 124.5 - 0.5, 155.7 - 0.5, size=0.9, space=1.06, margin=0)
    core.box(TOPMETAL2, 122.0, -6.0, 125.0, 178.2)
    core.box(TOPMETAL2, 122.0, 176.2, 150.3, 178.2)
    via_array(core, VIAS[TOPMETAL1][0], 122.0 + 0.5, -6.0 + 0.5, 125.0 - 0.5, -2.4 - 0.5, size=0.9, space=1.06, margin=0)

    mode_vdd = top.port("bauxite_mode", "VDD")
    stack(core, (mode_vdd.left, 167.0, mode_vdd.right, 175.0), METAL3, TOPMETAL1,
          {TOPMETAL1: (129.0, 166.9, mode_vdd.right + 0.6, 169.6)})
    miller_vdd = rail("bauxite_miller", "VDD")
    core.box(METAL1, 148.3, 185.2, miller_vdd[0] + 0.5, 187.5)
    stack(core, (148.3, 185.2, 150.3, 187.5), METAL1, TOPMETAL1)
    core.box(TOPMETAL1, 129.0, 185.2, 150.3, 187.5)
    core.box(TOPMETAL1, 129.0, 166.9, 131.0, 187.5)
    core.box(TOPMETAL2, 128.5, 185.2, 131.5, 222.0)
    via_array(core, VIAS[TOPMETAL1][0], 129.5, 185.7, 130.5, 187.0, size=0.9, space=1.06, margin=0)
    core.box(TOPMETAL2, 128.5, 218.0, vdd_star[0], 222.0)

    def strip(name, block, net, half, start=None):
        """A block's tap strip stacked up to a TopMetal1 band 2 * half tall over it: (feeder, x0, x1, band).
        With start, the stack begins there and the band alone runs on to the strip's left end."""
        x0, y0, x1, y1 = rail(block, net)
        middle = (y0 + y1) / 2
        one = feeder(name)
        left = x0 if start is None else max(x0, start)
        one.stack((left, y0, x1, y1), METAL1, TOPMETAL1, {TOPMETAL1: (left, middle - half, x1, middle + half)})
        core.box(TOPMETAL1, x0, middle - half, x1, middle + half)
        return one, x0, x1, (middle - half, middle + half)

    # input core: VDD up over the Miller block to the star, VSS along the bottom
    input_vdd, x0, x1, (low, high) = strip("input VDD", "bauxite_input", "VDD", 1.0)
    input_vdd.line(TOPMETAL1, x0, low, 172.0, high)
    core.box(TOPMETAL2, x0, low, x1, high)
    input_vdd.vias(TOPMETAL1, (x0, low, x1, high))
    input_vdd.line(TOPMETAL2, 170.0, low, 174.0, vdd_star[1])

    input_vss, x0, x1, (low, high) = strip("input VSS", "bauxite_input", "VSS", 1.0)
    input_vss.line(TOPMETAL1, x0, low, vss_star[0] + 7.5, high)
    input_vss.vias(TOPMETAL1, (vss_star[0], low, vss_star[0] + 7.5, high))

    # summing stage
    summing_vss, x0, x1, (low, high) = strip("summing VSS", "bauxite_summing", "VSS", 1.0)
    summing_vss.line(TOPMETAL1, vss_star[2] - 7.5, low, x1, high)
    summing_vss.vias(TOPMETAL1, (vss_star[2] - 7.5, low, vss_star[2], high))

    # The bias channel's lines and the Miller and output feeds cross the summing stage's top strip on
    # Metal4 and Metal5 left of x = 238, so its stack starts right of them.
    summing_vdd, x0, x1, (low, high) = strip("summing VDD", "bauxite_summing", "VDD", 1.5, start=238.0)
    summing_vdd.line(TOPMETAL1, x0, low, x1, high)
    core.box(TOPMETAL2, x0, low, 251.0, high)
    summing_vdd.vias(TOPMETAL1, (x0, low, 251.0, high))
    summing_vdd.line(TOPMETAL2, 229.0, low, 233.0, 218.0)
    summing_vdd.line(TOPMETAL2, vdd_star[2], 214.0, 233.0, 218.0)

    # output stage: its own lines to both stars, wide for the output current, with TopMetal2 over the
    # whole strip for its vias
    output = {}
    for net in ("VDD", "VSS"):
        one, x0, x1, (low, high) = strip(f"output {net}", "bauxite_output", net, 2.0)
        one.line(TOPMETAL1, x0, low, x1, high)
        core.box(TOPMETAL2, x0, low, x1, high)
        one.vias(TOPMETAL1, (x0, low, x1, high))
        output[net] = one, low, high
    output_vdd, low, _ = output["VDD"]
    output_vdd.line(TOPMETAL2, 253.0, low, 261.0, 232.0)
    output_vdd.line(TOPMETAL2, vdd_star[2], 224.0, 261.0, 232.0)
    output_vss, _, high = output["VSS"]
    output_vss.line(TOPMETAL2, 253.0, -6.0, 261.0, high)
    output_vss.line(TOPMETAL2, vss_star[2], -6.0, 261.0, 2.0)

    # substrate ring, tied to the bias VSS line at one place
    stack(core, (60.0, RING[1], 70.0, RING[1] + 1.0), METAL1, TOPMETAL1, {TOPMETAL1: (60.0, -6.0, 70.0, -2.4)})
    return feeders


def ring(core):
    """A substrate tie all round, ptap under Metal1, at least 2.5 um from every block."""
    left, bottom, right, top = RING
    # The sides' taps stop short of each other at the corners, where their contacts would crowd; Metal1 runs through.
    sides = [(left, bottom, right, bottom + 1.0), (left, top - 1.0, right, top),
             (left, bottom + 1.5, left + 1.0, top - 1.5), (right - 1.0, bottom + 1.5, right, top - 1.5)]
    for x0, y0, x1, y1 in sides:
        core.place("ptap1", {"w": f"{x1 - x0:.2f}u", "l": f"{y1 - y0:.2f}u"}, x0, y0)
    for x0, y0, x1, y1 in sides[:2] + [(left, bottom, left + 1.0, top), (right - 1.0, bottom, right, top)]:
        core.box(METAL1, x0, y0, x1, y1)


def report(feeders, path):
    lines = ["Supply feeders of the assembled buffer, written by layout/bauxite_span.py from the drawn widths",
             "(worst sheet resistance of the kit's extraction corners, via resistance from the kit's technology LEF)", ""]
    for one in feeders:
        lines.append(f"{one.name}: {one.ohms():.3f} Ohm")
        lines += [f"    {text}: {ohms:.4f} Ohm" + (f" ({count} vias)" if "vias" in text else "") for text, count, ohms in one.parts]
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")
    print("\n".join(line for line in lines if not line.startswith("    ")))


if __name__ == "__main__":
    main()
