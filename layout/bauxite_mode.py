# Builds the BAUXITE-SPAN mode block layout: python3 layout/bauxite_mode.py build/gds/bauxite_mode.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, ROW_STRIP_GAP, ROW_UNIT_GAP,  # noqa: E402
                     STRAP_PITCH, STRAP_WIDTH, TAP_NAMES, TRACK_DROP, TRACK_PITCH, TRACK_WIDTH, Canvas, UnitRows,
                     check_fingers, load_kit, nm)

# Devices
# name: type, drain, gate, source, total W (um), L (um), fingers
DEVICES = {
    "XMT1": ("nmos", "TAIL_SLOW", "TAIL_FAST", "VSS", 0.5, 0.13, 1),
    "XMC1": ("nmos", "COMP_SLOW", "COMP_FAST", "VSS", 0.5, 0.13, 1),
    "XMT2": ("pmos", "TAIL_SLOW", "TAIL_FAST", "VDD", 1, 0.13, 1),
    "XMC2": ("pmos", "COMP_SLOW", "COMP_FAST", "VDD", 1, 0.13, 1),

    "XMS1": ("nmos", "swap_b", "SWAP", "VSS", 0.5, 2, 1),
    "XMS2": ("pmos", "swap_b", "SWAP", "VDD", 1, 2, 1),
    "XMS3": ("nmos", "delay_2", "swap_b", "VSS", 0.5, 2, 1),
    "XMS4": ("pmos", "delay_2", "swap_b", "VDD", 1, 2, 1),
    "XMS5": ("nmos", "delay_3", "delay_2", "VSS", 0.5, 2, 1),
    "XMS6": ("pmos", "delay_3", "delay_2", "VDD", 1, 2, 1),
    "XMS7": ("nmos", "delay_4", "delay_3", "VSS", 0.5, 2, 1),
    "XMS8": ("pmos", "delay_4", "delay_3", "VDD", 1, 2, 1),
    "XNA1": ("nmos", "phase_0", "SWAP", "VSS", 0.5, 0.13, 1),
    "XNA2": ("nmos", "phase_0", "delay_4", "VSS", 0.5, 0.13, 1),
    "XNA3": ("pmos", "nor_0", "SWAP", "VDD", 2, 0.13, 1),
    "XNA4": ("pmos", "phase_0", "delay_4", "nor_0", 2, 0.13, 1),
    "XNB1": ("nmos", "phase_1", "swap_b", "VSS", 0.5, 0.13, 1),
    "XNB2": ("nmos", "phase_1", "delay_3", "VSS", 0.5, 0.13, 1),
    "XNB3": ("pmos", "nor_1", "swap_b", "VDD", 2, 0.13, 1),
    "XNB4": ("pmos", "phase_1", "delay_3", "nor_1", 2, 0.13, 1),
    "XDA1": ("nmos", "PH0B", "phase_0", "VSS", 2, 0.13, 1),
    "XDA2": ("pmos", "PH0B", "phase_0", "VDD", 4, 0.13, 1),
    "XDA3": ("nmos", "PH0", "PH0B", "VSS", 2, 0.13, 1),
    "XDA4": ("pmos", "PH0", "PH0B", "VDD", 4, 0.13, 1),
    "XDB1": ("nmos", "PH1B", "phase_1", "VSS", 2, 0.13, 1),
    "XDB2": ("pmos", "PH1B", "phase_1", "VDD", 4, 0.13, 1),
    "XDB3": ("nmos", "PH1", "PH1B", "VSS", 2, 0.13, 1),
    "XDB4": ("pmos", "PH1", "PH1B", "VDD", 4, 0.13, 1),
}

# Complement rows, bottom to top, as unit rows
NMOS_ROWS = [[("XMT1", 1), ("XMC1", 1)]]
PMOS_ROW = [("XMT2", 1), ("XMC2", 1)]

# Swap logic: rows of gate-sharing columns (nMOS, pMOS), bottom to top
# The swap logic is drawn as standard cells are: each column is an nMOS and a pMOS on one gate, and the
# two halves of a row face each other across the gate straps. The first row stands on the complements'
# top ntap strip with its pMOS half below, and the second is flipped over it, so that the two share the
# ptap strip between them. Logic needs no matching, so these rows have no dummies and no end taps.
PAIR_ROWS = [
    [("XMS1", "XMS2"), ("XMS3", "XMS4"), ("XNB1", "XNB3"), ("XNB2", "XNB4"), ("XMS5", "XMS6"), ("XMS7", "XMS8")],
    [("XNA1", "XNA3"), ("XNA2", "XNA4"), ("XDA1", "XDA2"), ("XDA3", "XDA4"), ("XDB1", "XDB2"), ("XDB3", "XDB4")],
]

# Trunk columns on each side, nearest the rows first; nets that share a column do not overlap in height.
# The complement lines come in on the left and the phase lines leave on both sides, the inverted pair on the left.
# The columns keep fixed distances from the centre line, so the block's width and its trunks' places
# do not follow its widest row.
LEFT = [["PH0B"], ["TAIL_FAST", "SWAP"], ["COMP_FAST", "PH1B"], ["VSS"]]
RIGHT = [["TAIL_SLOW", "PH0"], ["COMP_SLOW", "PH1"], ["VDD"]]
PORTS = ["VDD", "VSS", "TAIL_FAST", "COMP_FAST", "TAIL_SLOW", "COMP_SLOW", "SWAP", "PH0", "PH0B", "PH1", "PH1B"]
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# Swap logic wiring
# Series nodes between facing strips of two neighbours take a Metal1 bridge instead of a lane. Every other
# inner net that leaves its row half gets a Metal3 riser, x in um, in the gap beside its driver's drain
# (delay_4 over its driver, whose gap is the row's end). PH0B and PH1B reach their drivers' gates on one too.
BRIDGES = ["nor_0", "nor_1"]
RISERS = {"swap_b": -4.29, "delay_2": -1.21, "delay_3": 4.29, "delay_4": 6.0, "phase_1": 1.21, "phase_0": -1.21,
          "PH0B": 0.0, "PH1B": 2.42}

BLOCK_GAP = 3.0
TRUNK_X, TRUNK_PITCH, TRUNK_WIDTH = 8.135, 1.6, 0.8
COLUMN_GAP = 1.5

# Pair row spacings (um)
# Two nets in one lane keep 0.3 um between their ends (M2.b is 0.21), and a lane piece is at least
# 0.5 um long, since a 0.3 um lane needs that for the 0.144 um2 of M2.d.
STRAP_GAP = 0.6
LANE_GAP = 0.3
MIN_SPAN = 0.5
VIA_PAD = 0.145
STRIP_MARGIN = 0.3
RAIL_VIA_PITCH = 2.0
RISER_PITCH = 0.8
RISER_CLEARANCE = 0.3


def draw_trunks(rows):
    """Metal3 trunks in shared columns at both sides; a net's rows reach its trunk on Metal2."""
    core = rows.canvas
    for side, columns in (("left", LEFT), ("right", RIGHT)):
        for index, column in enumerate(columns):
            x = -TRUNK_X - index * TRUNK_PITCH if side == "left" else TRUNK_X + index * TRUNK_PITCH
            spans = []
            for net in column:
                joins = rows.joins.pop(net, None)
                if not joins:
                    sys.exit(f"net {net} reaches no trunk")
                for y, width, row_left, row_right in joins:
                    start = row_right if side == "left" else row_left
                    core.box(METAL2, start, y - width / 2, x + (-TRUNK_WIDTH / 2 if side == "left" else TRUNK_WIDTH / 2), y + width / 2)
                    core.via2(x, y)
                low = min(y - width / 2 for y, width, *_ in joins)
                high = max(y + width / 2 for y, width, *_ in joins)
                for other_low, other_high, other in spans:
                    if low < other_high + COLUMN_GAP and other_low < high + COLUMN_GAP:
                        sys.exit(f"trunks {other} and {net} overlap in their column")
                spans.append((low, high, net))
                core.box(METAL3, x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
                if net in PORTS:
                    pin = min(1.0, high - low)
                    centre = low + (high - low) * (0.35 + 0.3 * (index % 2))
                    centre = min(max(centre, low + pin / 2), high - pin / 2)
                    core.label(METAL3, net, x, centre, TRUNK_WIDTH, pin)
    if rows.joins:
        sys.exit(f"nets {sorted(rows.joins)} have no trunk")


def trunk_side(net):
    for side, columns in (("left", LEFT), ("right", RIGHT)):
        if any(net in column for column in columns):
            return side
    return None


def tap_strip(core, kind, y, left, right, joins=None):
    """A tap strip with its bottom at y; given joins, its rail also leaves for its trunk on Metal2."""
    core.place(TAP_NAMES[kind], {"w": f"{right - left:.2f}u", "l": "1u"}, left, y)
    core.box(METAL1, left + 0.08, y + 0.08, right - 0.08, y + 0.92)
    if joins is None:
        return
    core.box(METAL2, left, y + 0.5 - STRAP_WIDTH / 2, right, y + 0.5 + STRAP_WIDTH / 2)
    count = max(2, int((right - left - 1.0) / RAIL_VIA_PITCH) + 1)
    for index in range(count):
        core.via1(left + 0.5 + index * (right - left - 1.0) / (count - 1), y + 0.5)
    joins.setdefault(RAILS[kind], []).append((y + 0.5, STRAP_WIDTH, left, right))


def lanes(spans):
    """Left-edge assignment of (low, high, net) spans to lanes; returns {net: lane} and the lane count."""
    ends, lane_of = [], {}
    for low, high, net in sorted(spans):
        for index, end in enumerate(ends):
            if end + LANE_GAP <= low:
                ends[index] = high
                lane_of[net] = index
                break
        else:
            lane_of[net] = len(ends)
            ends.append(high)
    return lane_of, len(ends)


class PairRow:
    """A row of columns, each an nMOS and a pMOS on one gate. The bottom half has its gate bars above it and
    the top half below it, with the gate straps between them. Each half's source and drain lanes run on its
    outer side, where its rail strips drop straight to the tap strip."""

    def __init__(self, core, columns, bottom):
        self.core = core
        self.halves = {"bottom": bottom, "top": "nmos" if bottom == "pmos" else "pmos"}
        self.units = []
        x = 0.0
        for column in columns:
            n_device, p_device = (DEVICES[name] for name in column)
            if (n_device[0], p_device[0]) != ("nmos", "pmos"):
                sys.exit(f"column {column} is not an nMOS and a pMOS")
            if n_device[2] != p_device[2] or n_device[5] != p_device[5] or n_device[6] != 1 or p_device[6] != 1:
                sys.exit(f"column {column} does not share one single-finger gate")
            unit = {"x": x, "gate_net": n_device[2]}
            for name in column:
                kind, _, _, _, width, length, _ = DEVICES[name]
                cell = core.pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1})
                unit[kind] = {"name": name, "width": width, "length": length,
                              "strips": sorted({(box[0] + box[2]) / 2000 for box in core.shapes_of(cell, METAL1)}),
                              "gate": sorted({(box[0] / 1000, box[2] / 1000) for box in core.shapes_of(cell, GATPOLY)})[0],
                              "size": core.width_of(cell)}
            if unit["nmos"]["size"] != unit["pmos"]["size"]:
                sys.exit(f"column {column} has two widths")
            self.units.append(unit)
            x += unit["nmos"]["size"] + ROW_UNIT_GAP
        shift = nm(-(x - ROW_UNIT_GAP) / 2) / 1000
        for unit in self.units:
            unit["x"] += shift
            unit["gate"] = unit["x"] + sum(unit["nmos"]["gate"]) / 2
        self.left, self.right = shift, shift + x - ROW_UNIT_GAP

        # pins of each net in the lanes of each half and in the straps
        self.pins = {"bottom": {}, "straps": {}, "top": {}}
        for unit in self.units:
            for half, kind in self.halves.items():
                _, drain, _, source, *_ = DEVICES[unit[kind]["name"]]
                for strip, net in zip(unit[kind]["strips"], (source, drain)):
                    if net != RAILS[kind]:
                        self.pins[half].setdefault(net, []).append(unit["x"] + strip)
            self.pins["straps"].setdefault(unit["gate_net"], []).append(unit["gate"])

        self.bridges = {}
        for half, kind in self.halves.items():
            for net in BRIDGES:
                xs = self.pins[half].pop(net, None)
                if xs is None:
                    continue
                if len(xs) != 2 or abs(xs[1] - xs[0]) > 1.0 or any(net in pins for pins in self.pins.values()):
                    sys.exit(f"net {net} is not on two facing strips of one half")
                width = max(unit[kind]["width"] for unit in self.units if net in DEVICES[unit[kind]["name"]][1:4])
                self.bridges[net] = (half, width, min(xs), max(xs))

        # lanes: a port's span stays open towards its trunk, except for gates that it reaches on its riser
        self.spans, self.lane_of, self.count = {}, {}, {}
        for group, pins in self.pins.items():
            spans = []
            for net, xs in pins.items():
                if net in RISERS:
                    if any(abs(RISERS[net] - x) < RISER_CLEARANCE for x in xs):
                        sys.exit(f"the {net} riser stands on a via1 of its own lane")
                    xs = xs + [RISERS[net]]
                low, high = min(xs) - VIA_PAD, max(xs) + VIA_PAD
                grow = max(0.0, MIN_SPAN - (high - low)) / 2
                low, high = low - grow, high + grow
                side = None if group == "straps" and net in RISERS else trunk_side(net)
                self.spans[(group, net)] = (low, high, side)
                spans.append((-1e3 if side == "left" else low, 1e3 if side == "right" else high, net))
            self.lane_of[group], self.count[group] = lanes(spans)

    def nets(self):
        return {net for pins in self.pins.values() for net in pins} | set(self.bridges)

    def heights(self, base):
        """Heights of the lanes, actives, bars, straps, well edge and next tap strip over base, the strip below's top"""
        width = {half: max(unit[kind]["width"] for unit in self.units) for half, kind in self.halves.items()}
        at = {"bottom": [base + ROW_STRIP_GAP + TRACK_PITCH / 2 + index * TRACK_PITCH for index in range(self.count["bottom"])]}
        at["bottom_active"] = base + ROW_STRIP_GAP + self.count["bottom"] * TRACK_PITCH + TRACK_DROP - TRACK_PITCH / 2
        top = at["bottom_active"] + width["bottom"]
        at["bottom_bar"] = (top + 0.40, top + 0.76)
        at["straps"] = [at["bottom_bar"][1] + STRAP_GAP + index * STRAP_PITCH for index in range(self.count["straps"])]
        last = at["straps"][-1]
        at["top_bar"] = (last + STRAP_GAP, last + STRAP_GAP + 0.36)
        at["top_active"] = at["top_bar"][1] + 0.40
        outer = at["top_active"] + width["top"]
        at["top"] = [outer + TRACK_DROP + index * TRACK_PITCH for index in range(self.count["top"])]
        at["strip"] = outer + TRACK_DROP - TRACK_PITCH / 2 + self.count["top"] * TRACK_PITCH + ROW_STRIP_GAP
        at["well"] = (at["bottom_bar"][1] + at["top_bar"][0]) / 2
        return at

    def draw(self, base, joins, drawn):
        """The row on the tap strip whose top is base; port spans go to joins. Returns the heights and the riser landings."""
        core = self.core
        at = self.heights(base)

        # devices, the pMOS half in its select
        for unit in self.units:
            for half, kind in self.halves.items():
                device = unit[kind]
                core.place(kind, {"w": f"{device['width']:g}u", "l": f"{device['length']:g}u", "ng": 1}, unit["x"], at[f"{half}_active"])
                drawn[device["name"]] = drawn.get(device["name"], 0) + 1
        p_half = "bottom" if self.halves["bottom"] == "pmos" else "top"
        p_width = max(unit["pmos"]["width"] for unit in self.units)
        core.box(PSD, self.left - 0.18, at[f"{p_half}_active"] - 0.3, self.right + 0.18, at[f"{p_half}_active"] + p_width + 0.3)

        # gates, a contacted bar at each half and a Metal1 column between the bars
        for unit in self.units:
            for half, kind in self.halves.items():
                gate_left, gate_right = (unit["x"] + edge for edge in unit[kind]["gate"])
                middle = (gate_left + gate_right) / 2
                bar = at[f"{half}_bar"]
                if half == "bottom":
                    core.box(GATPOLY, gate_left, at["bottom_active"] + unit[kind]["width"], gate_right, bar[1])
                    core.box(CONT, middle - 0.08, bar[0] + 0.10, middle + 0.08, bar[0] + 0.26)
                else:
                    core.box(GATPOLY, gate_left, bar[0], gate_right, at["top_active"])
                    core.box(CONT, middle - 0.08, bar[1] - 0.26, middle + 0.08, bar[1] - 0.10)
                # a single short gate is narrower than the contact's poly enclosure, so the bar gets a pad
                if gate_right - gate_left < 0.36:
                    core.box(GATPOLY, middle - 0.18, bar[0], middle + 0.18, bar[1])
                else:
                    core.box(GATPOLY, gate_left, bar[0], gate_right, bar[1])
                core.box(METAL1, middle - 0.13, bar[0], middle + 0.13, bar[1])
            core.box(METAL1, unit["gate"] - 0.145, at["bottom_bar"][0], unit["gate"] + 0.145, at["top_bar"][1])
            core.via1(unit["gate"], at["straps"][self.lane_of["straps"][unit["gate_net"]]])

        # series bridges just outside the actives
        bridge_y = {}
        for net, (half, width, low, high) in self.bridges.items():
            if half == "bottom":
                bridge_y[net] = at["bottom_active"] - 0.4
                core.box(METAL1, low - 0.08, bridge_y[net], high + 0.08, bridge_y[net] + 0.3)
            else:
                bridge_y[net] = at["top_active"] + width + 0.4
                core.box(METAL1, low - 0.08, bridge_y[net] - 0.3, high + 0.08, bridge_y[net])

        # sources and drains, each to its lane, its bridge or straight through to the tap strip
        for unit in self.units:
            for half, kind in self.halves.items():
                device = unit[kind]
                _, drain, _, source, *_ = DEVICES[device["name"]]
                y = at[f"{half}_active"]
                edge = y + 0.1 if half == "bottom" else y + device["width"] - 0.1
                for strip, net in zip(device["strips"], (source, drain)):
                    x = unit["x"] + strip
                    if net == RAILS[kind]:
                        end = base - 0.3 if half == "bottom" else at["strip"] + 0.3
                    elif net in self.bridges:
                        end = bridge_y[net]
                    else:
                        end = at[half][self.lane_of[half][net]]
                        core.via1(x, end)
                    core.box(METAL1, x - 0.08, min(edge, end), x + 0.08, max(edge, end))

        # lanes; draw_trunks draws the ports' lanes out to their trunks
        landings = {}
        for (group, net), (low, high, side) in self.spans.items():
            y = at[group][self.lane_of[group][net]]
            width = STRAP_WIDTH if group == "straps" else TRACK_WIDTH
            if side:
                joins.setdefault(net, []).append((y, width, low, high))
            else:
                core.box(METAL2, low, y - width / 2, high, y + width / 2)
            if net in RISERS:
                landings.setdefault(net, []).append(y)
        return at, landings


def draw_risers(core, landings):
    """A Metal3 riser for each net in RISERS, with a via2 on each of its lanes"""
    drawn = []
    for net, x in RISERS.items():
        ys = landings.get(net, [])
        if len(ys) < 2:
            sys.exit(f"the {net} riser has {len(ys)} landings")
        low, high = min(ys) - VIA_PAD, max(ys) + VIA_PAD
        for other, other_x, other_low, other_high in drawn:
            if abs(other_x - x) < RISER_PITCH and low < other_high and other_low < high:
                sys.exit(f"risers {other} and {net} are too close")
        drawn.append((net, x, low, high))
        for y in ys:
            core.via2(x, y)
        core.box(METAL3, x - 0.2, low, x + 0.2, high)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bauxite_mode.py OUTPUT.gds")
    load_kit()
    core = Canvas("bauxite_mode")
    check_fingers(DEVICES)
    rows = UnitRows(core, DEVICES)

    # complements
    n_top, _, _ = rows.draw_block("nmos", NMOS_ROWS, 0.0, 0.0, "VSS")
    p_base = n_top + BLOCK_GAP
    p_top, p_left, p_right = rows.draw_row("pmos", PMOS_ROW, p_base + 1.0 + ROW_STRIP_GAP, 0.0, "VDD")
    tap_strip(core, "pmos", p_base, p_left, p_right)

    # swap logic
    pairs = [PairRow(core, columns, "pmos" if index % 2 == 0 else "nmos") for index, columns in enumerate(PAIR_ROWS)]
    for pair in pairs:
        if not -TRUNK_X + TRUNK_WIDTH / 2 + 0.2 <= pair.left - STRIP_MARGIN or not pair.right + STRIP_MARGIN <= TRUNK_X - TRUNK_WIDTH / 2 - 0.2:
            sys.exit("a pair row reaches the trunk columns")
    for net in set().union(*(pair.nets() for pair in pairs)):
        places = [group for pair in pairs for group, pins in pair.pins.items() if net in pins]
        if not trunk_side(net) and len(places) > 1 and net not in RISERS:
            sys.exit(f"net {net} leaves its row half without a riser")
    for net in RISERS:
        if not any(net in pair.nets() for pair in pairs):
            sys.exit(f"riser {net} is no net of the swap logic")

    # rows on their tap strips; a pMOS half shares its well with the strip below or above it
    strip, below = p_top + ROW_STRIP_GAP, (p_left, p_right)
    well = [p_base - 1.0, p_left, p_right]
    landings = {}
    for pair in pairs:
        extent = (pair.left - STRIP_MARGIN, pair.right + STRIP_MARGIN)
        tap_strip(core, pair.halves["bottom"], strip, min(below[0], extent[0]), max(below[1], extent[1]), rows.joins)
        at, row_landings = pair.draw(strip + 1.0, rows.joins, rows.drawn)
        for net, ys in row_landings.items():
            landings.setdefault(net, []).extend(ys)
        if pair.halves["bottom"] == "pmos":
            core.box(NWELL, min(well[1], extent[0]) - 1.0, well[0], max(well[2], extent[1]) + 1.0, at["well"])
        else:
            well = [at["well"], *extent]
        strip, below = at["strip"], extent
    tap_strip(core, pairs[-1].halves["top"], strip, below[0], below[1], rows.joins)
    if pairs[-1].halves["top"] == "pmos":
        core.box(NWELL, well[1] - 1.0, well[0], well[2] + 1.0, strip + 2.0)
    rows.check_fingers()
    draw_risers(core, landings)

    draw_trunks(rows)
    core.write(sys.argv[1])


if __name__ == "__main__":
    main()
