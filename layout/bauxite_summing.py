# Builds the BAUXITE-SPAN summing stage layout: python3 layout/bauxite_summing.py build/gds/bauxite_summing.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TAP_NAMES, Canvas, check_fingers, end_taps, gate_bar, load_kit, nm, tie_end_dummies  # noqa: E402

# Devices
# name: type, drain, gate, source, body, total W (um), L (um), fingers
DEVICES = {
    "XFP0L": ("pmos", "NDM", "PH1", "casp_left", "VDD", 64, 0.13, 4),
    "XFP0R": ("pmos", "NDP", "PH1", "CASP", "VDD", 64, 0.13, 4),
    "XFP1L": ("pmos", "NDP", "PH0", "casp_left", "VDD", 64, 0.13, 4),
    "XFP1R": ("pmos", "NDM", "PH0", "CASP", "VDD", 64, 0.13, 4),
    "XFN0L": ("nmos", "PDM", "PH1B", "casn_left", "VSS", 32, 0.13, 2),
    "XFN0R": ("nmos", "PDP", "PH1B", "CASN", "VSS", 32, 0.13, 2),
    "XFN1L": ("nmos", "PDP", "PH0B", "casn_left", "VSS", 32, 0.13, 2),
    "XFN1R": ("nmos", "PDM", "PH0B", "CASN", "VSS", 32, 0.13, 2),
    "XMS1": ("pmos", "NDM", "left_p", "VDD", "VDD", 96, 0.75, 16),
    "XMS2": ("pmos", "NDP", "left_p", "VDD", "VDD", 96, 0.75, 16),
    "XMC1": ("pmos", "left_p", "VCP", "casp_left", "VDD", 160, 1, 16),
    "XMC2": ("pmos", "GP", "VCP", "CASP", "VDD", 160, 1, 16),
    "XMFP": ("pmos", "left_m", "VABP", "left_p", "left_p", 60, 1, 6),
    "XMFN": ("nmos", "left_p", "VABN", "left_m", "VSS", 20, 1, 2),
    "XMFL": ("nmos", "left_m", "VABN", "left_n", "VSS", 40, 1, 4),
    "XLP": ("pmos", "left_p", "VDD", "VDD", "VDD", 4, 0.13, 1),
    "XLN": ("nmos", "left_n", "VSS", "VSS", "VSS", 4, 0.13, 1),
    "XMD1": ("nmos", "left_n", "VCN", "casn_left", "VSS", 160, 2, 16),
    "XMD2": ("nmos", "GN", "VCN", "CASN", "VSS", 160, 2, 16),
    "XMB1": ("nmos", "PDM", "VBN", "VSS", "VSS", 89.6, 4.48, 8),
    "XMB2": ("nmos", "PDP", "VBN", "VSS", "VSS", 89.6, 4.48, 8),
}

# Rows, bottom to top
# A row holds one or more groups side by side: fingers per PCell, then one letter per PCell.
# Every group gets a dummy at both ends. Groups of one type and body share the tap between them.
# Each cascode has a row of its own (no interdigitation, so GP never runs beside left_p), the
# left branch's next to the floating source and the output side's flush with the right trunks.
# The off leakage copies fill the free end of the left cascode row that shares their drain.
NMOS_ROWS = [
    [(2, "ABBA", {"A": "XMB1", "B": "XMB2"})],
    [(2, "BAAB", {"A": "XMB1", "B": "XMB2"})],
    [(16, "A", {"A": "XMD2"})],
    [(16, "A", {"A": "XMD1"}), (1, "A", {"A": "XLN"})],
]
FLOATING_ROW = [(6, "A", {"A": "XMFP"}), (2, "ABB", {"A": "XMFN", "B": "XMFL"})]
PMOS_ROWS = [
    [(16, "A", {"A": "XMC1"}), (1, "A", {"A": "XLP"})],
    [(4, "ABCD", {"A": "XFP0L", "B": "XFP1R", "C": "XFP1L", "D": "XFP0R"}), (16, "A", {"A": "XMC2"})],
    [(2, "ABBAABBAABBAABBA", {"A": "XMS1", "B": "XMS2"})],
]
LEFT_ROWS, RIGHT_ROWS = {"XMD1", "XMC1"}, {"XMD2", "XMC2"}

# Fold swap
# Each set of four is mirrored about its middle (phase 0 outside, phase 1 inside), so both
# phases have the same centroid and each left switch the same surroundings as its right twin.
# The top set sits beside the output-side cascode, over the diode-side one and under the mirror.
# The bottom set fills the free corner beside the floating source, on the sink block's top strip
# and over the diode-side bottom cascode; its left tap edge is set here (um).
FOLD_SWAP_ROW = [(2, "ABCD", {"A": "XFN0L", "B": "XFN1R", "C": "XFN1L", "D": "XFN0R"})]
FOLD_SWAP_LEFT = 10.0

# Tracks over the active area, lowest first
# Left-branch nets, then the rail, then the output side, so the rail lies between NDM and NDP
# in the mirror row and PDM and PDP in the sink rows.
TRACK_ORDER = ["casp_left", "casn_left", "NDM", "PDM", "left_p", "left_m", "left_n", "VDD", "VSS", "NDP", "PDP",
               "CASP", "CASN", "GP", "GN"]

# Trunk columns on each side, nearest first; nets that share a column do not overlap in height
# A net of one row alone (left_m) gets no trunk and is joined along its track.
LEFT = [["NDM", "PDM"], ["left_p", "VBN"], ["left_n", "VCP"], ["VCN", "VABP", "PH1B", "PH1"], ["VABN", "PH0B", "PH0"]]
RIGHT = [["NDP", "PDP", "CASN", "CASP"], ["GP", "GN"]]

# Risers: Metal3 inside the block from a fold-swap set's track to the nearest track of the same net
# that it crosses, (net, device of the set, x from the set's middle in um). The sets' own tracks end
# at their groups, so the fold nodes reach their trunks through the mirror and the sinks, both sides alike.
RISERS = [
    ("casp_left", "XFP0L", -4.0),
    ("NDM", "XFP0L", -1.0),
    ("NDP", "XFP0R", 1.0),
    ("casn_left", "XFN0L", -3.0),
    ("PDM", "XFN0L", -1.0),
    ("PDP", "XFN0R", 1.0),
]

# The fold nodes, the cascode sources and the output gates get narrow lines to keep their wiring
# capacitance down, and the fold nodes of both sides get the same width for the two phases.
NARROW = {"NDM", "NDP", "PDM", "PDP", "casp_left", "CASP", "casn_left", "CASN", "GP", "GN"}
PORTS = ["VDD", "VSS", "NDP", "NDM", "PDP", "PDM", "VBN", "VCP", "VCN", "VABP", "VABN", "GP", "GN",
         "CASP", "CASN", "PH0", "PH0B", "PH1", "PH1B"]

# Spacings (um)
UNIT_GAP = 0.4
TAP_GAP = 0.6
STRIP_GAP = 0.5
BLOCK_GAP = 3.0
WELL_GAP = 3.0
TRUNK_WIDTH, NARROW_WIDTH, TRUNK_PITCH, TRUNK_OFFSET = 0.8, 0.4, 1.8, 2.5
TRACK_WIDTH, NARROW_TRACK = 0.8, 0.4
SHARED_GAP = 1.5
# a port trunk is at least this long, so that a single strap still gets a pin and a landing
MIN_TRUNK = 1.0
# The fold nodes now leave the stage through the mirror and the sinks, so their trunks are extended
# to the heights (um) where the assembled buffer lands them.
LANDINGS = {"NDM": 105.0, "NDP": 115.0, "PDM": 40.0}


def unit_size(fingers, width, length):
    return {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": fingers}


def group_devices(group):
    return [group[2][letter] for letter in group[1]]


def group_finger(group):
    sizes = {(DEVICES[name][5] / DEVICES[name][7], DEVICES[name][6]) for name in group_devices(group)}
    if len(sizes) != 1:
        sys.exit(f"group {group[1]} mixes finger sizes")
    return sizes.pop()


def group_kind(group):
    kinds = {DEVICES[name][0] for name in group_devices(group)}
    if len(kinds) != 1:
        sys.exit(f"group {group[1]} mixes device types")
    return kinds.pop()


def group_body(group):
    bodies = {DEVICES[name][4] for name in group_devices(group)}
    if len(bodies) != 1:
        sys.exit(f"group {group[1]} mixes bodies")
    return bodies.pop()


def group_width(core, group):
    fingers, pattern, letters = group
    name = letters[pattern[0]]
    kind, *_, width, length, count = DEVICES[name]
    unit = core.width_of(core.pcell(kind, unit_size(fingers, width / count, length)))
    dummy = core.width_of(core.pcell(kind, unit_size(1, width / count, length)))
    return len(pattern) * (unit + UNIT_GAP) + 2 * (dummy + UNIT_GAP) - UNIT_GAP


def row_gaps(row):
    gaps = []
    for before, after in zip(row, row[1:]):
        shared = group_kind(before) == group_kind(after) and group_body(before) == group_body(after)
        gaps.append(2 * TAP_GAP + 1.0 if shared else 2 * (TAP_GAP + 1.0) + WELL_GAP)
    return gaps


def row_span(core, row):
    """Active width of a row from its first group's left edge to its last group's right edge"""
    return sum(group_width(core, group) for group in row) + sum(row_gaps(row))


def row_layout(core, row, x_left=None):
    """Left active edge of each group; the row is centred on x = 0 unless a left tap edge is given."""
    widths = [group_width(core, group) for group in row]
    gaps = row_gaps(row)
    total = sum(widths) + sum(gaps)
    x = -total / 2 if x_left is None else x_left + 1.0 + TAP_GAP
    edges = []
    for index, width in enumerate(widths):
        edges.append(nm(x) / 1000)
        x = edges[-1] + width + (gaps[index] if index < len(gaps) else 0)
    return edges


def draw_row(core, row, base, x_left=None):
    """One row of groups with shared tracks and gate straps. Returns its top and each group's taps."""
    devices = [name for group in row for name in group_devices(group)]
    finger_widths = [group_finger(group)[0] for group in row]
    y_active = base + 1.0

    # tracks and straps shared by every group, so a net crossing a neighbour meets only itself
    nets = {net for name in devices for net in (DEVICES[name][1], DEVICES[name][3])}
    track_nets = [net for net in TRACK_ORDER if net in nets]
    if len(track_nets) != len(nets):
        sys.exit(f"nets {sorted(nets - set(track_nets))} have no track slot")

    # Tracks run over the narrowest group's fingers, so that every strip of the row reaches them.
    pitch = min(finger_widths) / len(track_nets)
    tracks = {net: y_active + pitch * (index + 0.5) for index, net in enumerate(track_nets)}
    gate_nets = list(dict.fromkeys(DEVICES[name][2] for name in devices if DEVICES[name][2] != DEVICES[name][4]))
    top_active = y_active + max(finger_widths)
    bar = (top_active + 0.40, top_active + 0.76)
    straps = {net: top_active + 1.4 + 1.2 * index for index, net in enumerate(gate_nets)}
    row_top = max(straps.values()) + 0.75

    taps = []
    for group, x in zip(row, row_layout(core, row, x_left)):
        taps.append(draw_group(core, group, x, base, row_top, y_active, tracks, straps, bar))
    return row_top, taps


# active edges of the group that holds each device, for the risers
EDGES = {}


def draw_group(core, group, x, base, row_top, y_active, tracks, straps, bar):
    fingers, pattern, letters = group
    kind, rail = group_kind(group), group_body(group)
    finger_width, length = group_finger(group)
    units = [None] + [letters[letter] for letter in pattern] + [None]

    # PCells
    left_edge = x
    drawn = []
    for name in units:
        count = fingers if name else 1
        cell = core.place(kind, unit_size(count, finger_width, length), x, y_active)
        strips = sorted(dict.fromkeys((box[0] + box[2]) / 2000 + x for box in core.shapes_of(cell, METAL1)))
        gates = sorted(dict.fromkeys((box[0] / 1000 + x, box[2] / 1000 + x) for box in core.shapes_of(cell, GATPOLY)))
        drawn.append((name, strips, gates))
        right_edge = x + core.width_of(cell)
        x = right_edge + UNIT_GAP

    for name in group_devices(group):
        EDGES[name] = (left_edge, right_edge)

    # one implant over the group, since the PCells' own pSD leaves pSD.b gaps
    if kind == "pmos":
        core.box(PSD, left_edge - 0.18, y_active - 0.3, right_edge + 0.18, y_active + finger_width + 0.3)

    # end taps
    tap_centres = end_taps(core, kind, left_edge, right_edge, base, row_top, TAP_GAP, STRIP_GAP)
    tap_left, tap_right = tap_centres[0] - 0.5, tap_centres[1] - 0.5

    # gates
    for name, strips, gates in drawn:
        centres = gate_bar(core, gates, y_active + finger_width, bar)
        if name is None:
            continue

        # a gate on the body is tied to the nearer tap as a dummy's is, with no strap
        if DEVICES[name][2] == rail:
            tap = min(tap_centres, key=lambda centre: abs(centre - centres[0]))
            core.box(METAL1, centres[0], bar[0], tap, bar[1])
            continue
        stub = (centres[0] + centres[-1]) / 2
        strap = straps[DEVICES[name][2]]
        core.box(METAL1, stub - 0.145, bar[0], stub + 0.145, strap + 0.145)
        core.via1(stub, strap)

    # sources and drains
    for name, strips, gates in drawn:
        if name is None:
            continue
        _, drain, _, source, *_ = DEVICES[name]
        for index, strip in enumerate(strips):
            core.via1(strip, tracks[drain if index % 2 else source])

    # dummies tied to the body through the end taps
    ends = ((drawn[0], tap_centres[0]), (drawn[-1], tap_centres[1]))
    tie_end_dummies(core, [(strips, gates, tap) for (_, strips, gates), tap in ends], y_active, bar)

    # tracks and straps out to the trunks
    used = {net for name in group_devices(group) for net in (DEVICES[name][1], DEVICES[name][3])}
    gate_nets = {DEVICES[name][2] for name in group_devices(group) if DEVICES[name][2] != rail}
    runs = [(net, tracks[net], NARROW_TRACK if net in NARROW else TRACK_WIDTH) for net in tracks if net in used]
    runs += [(net, straps[net], 0.5) for net in straps if net in gate_nets]
    for net, y, width in runs:
        if net == rail:
            core.box(METAL2, tap_centres[0], y - width / 2, tap_centres[1], y + width / 2)
            for tap in tap_centres:
                core.via1(tap, y)
            if net in ("VDD", "VSS"):
                continue
        core.joins.setdefault(net, []).append((y, width, left_edge, right_edge))

    # a body of its own needs a well of its own
    if kind == "pmos" and rail != "VDD":
        core.box(NWELL, tap_left - 1.0, base - 1.0, tap_right + 2.0, row_top + 1.0)
    return kind, rail, tap_left, tap_right + 1.0


def draw_block(core, kind, rows, base):
    """Rows of one device type between tap strips, and their well. Returns its top edge, extent and strips."""
    tap_name = TAP_NAMES[kind]
    strips = [base]
    y = base + 1.0 + STRIP_GAP
    left, right = [], []
    widest = max(row_span(core, row) for row in rows) / 2 + TAP_GAP + 1.0
    for row in rows:
        # a cascode's row sits flush with its own side's trunks
        x_left = None
        devices = {name for group in row for name in group_devices(group)}
        if devices & RIGHT_ROWS:
            x_left = widest - row_span(core, row) - 2 * (TAP_GAP + 1.0)
        elif devices & LEFT_ROWS:
            x_left = -widest
        top, taps = draw_row(core, row, y, x_left)
        left.append(min(tap[2] for tap in taps))
        right.append(max(tap[3] for tap in taps))
        strips.append(top + STRIP_GAP)
        y = top + STRIP_GAP + 1.0 + STRIP_GAP
    extent = (min(left), max(right))
    for strip in strips:
        core.place(tap_name, {"w": f"{extent[1] - extent[0]:.2f}u", "l": "1u"}, extent[0], strip)
        core.box(METAL1, extent[0] + 0.08, strip + 0.08, extent[1] - 0.08, strip + 0.92)
    top = strips[-1] + 1.0
    if kind == "pmos":
        core.box(NWELL, extent[0] - 1.0, base - 1.0, extent[1] + 1.0, top + 1.0)
    return top, extent, strips


def draw_trunks(core, extent):
    for side, columns in (("left", LEFT), ("right", RIGHT)):
        for index, column in enumerate(columns):
            offset = TRUNK_OFFSET + index * TRUNK_PITCH
            x = extent[0] - offset if side == "left" else extent[1] + offset
            spans = []
            for net in column:
                joins = core.joins.get(net)
                if not joins:
                    sys.exit(f"net {net} reaches no trunk")
                trunk = NARROW_WIDTH if net in NARROW else TRUNK_WIDTH
                for y, width, row_left, row_right in joins:
                    start = row_right if side == "left" else row_left
                    core.box(METAL2, start, y - width / 2, x + (-0.145 if side == "left" else 0.145), y + width / 2)
                    core.via2(x, y)
                low = min(y - width / 2 for y, width, *_ in joins)
                high = max(y + width / 2 for y, width, *_ in joins)
                if net in PORTS and high - low < MIN_TRUNK:
                    low, high = (low + high - MIN_TRUNK) / 2, (low + high + MIN_TRUNK) / 2
                if net in LANDINGS:
                    low, high = min(low, LANDINGS[net] - 0.5), max(high, LANDINGS[net] + 0.5)
                for other_low, other_high, other in spans:
                    if low < other_high + 1.5 and other_low < high + 1.5:
                        sys.exit(f"trunks {other} and {net} overlap in their column")
                spans.append((low, high, net))
                core.box(METAL3, x - trunk / 2, low, x + trunk / 2, high)
                if net in PORTS:
                    pin = min(1.0, high - low)
                    core.label(METAL3, net, x, (low + high) / 2, trunk, pin)

    # nets of one row without a trunk
    trunked = {net for columns in (LEFT, RIGHT) for column in columns for net in column}
    for net, joins in core.joins.items():
        if net in trunked:
            continue
        if len({y for y, *_ in joins}) != 1:
            sys.exit(f"net {net} has no trunk and lies in more than one row")
        y, width = joins[0][:2]
        core.box(METAL2, min(join[2] for join in joins), y - width / 2, max(join[3] for join in joins), y + width / 2)


def draw_risers(core):
    """Each fold-swap set's internal nets taken off their trunks and joined on Metal3 to the nearest track."""
    for net, device, offset in RISERS:
        edges = EDGES[device]
        x = nm((edges[0] + edges[1]) / 2 + offset) / 1000
        own = [join for join in core.joins[net] if join[2:] == edges]
        rest = [join for join in core.joins[net] if join[2:] != edges]
        if len(own) != 1:
            sys.exit(f"{net} has {len(own)} tracks in the group of {device}")
        y, width, left, right = own[0]
        core.box(METAL2, left, y - width / 2, right, y + width / 2)

        # the nearest other track that the riser crosses; a net with no trunk leaves the trunks altogether
        crossed = [join for join in rest if join[2] + 0.3 <= x <= join[3] - 0.3]
        if not crossed or not left + 0.3 <= x <= right - 0.3:
            sys.exit(f"the {net} riser at x = {x} misses a track")
        target = min(crossed, key=lambda join: abs(join[0] - y))
        trunked = any(net in column for columns in (LEFT, RIGHT) for column in columns)
        if trunked:
            core.joins[net] = rest
        else:
            del core.joins[net]
            for other_y, other_width, other_left, other_right in rest:
                core.box(METAL2, other_left, other_y - other_width / 2, other_right, other_y + other_width / 2)
        for end in (y, target[0]):
            core.via2(x, end)
        core.box(METAL3, x - NARROW_WIDTH / 2, min(y, target[0]), x + NARROW_WIDTH / 2, max(y, target[0]))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bauxite_summing.py OUTPUT.gds")
    load_kit()
    core = Canvas("bauxite_summing")

    # sizes must add up to the table
    check_fingers(DEVICES, 5, 7)
    groups = [group for row in NMOS_ROWS + [FLOATING_ROW, FOLD_SWAP_ROW] + PMOS_ROWS for group in row]
    for name, (*_, fingers) in DEVICES.items():
        drawn = sum(group[0] for group in groups for device in group_devices(group) if device == name)
        if drawn != fingers:
            sys.exit(f"{name} has {fingers} fingers in the table and {drawn} in the rows")

    # sinks and bottom cascodes, then the floating source at the left, then the top
    n_top, n_extent, n_strips = draw_block(core, "nmos", NMOS_ROWS, 0.0)
    floating_base = n_top + BLOCK_GAP
    floating_top, floating_taps = draw_row(core, FLOATING_ROW, floating_base, n_extent[0])
    p_base = floating_top + 2.0 + WELL_GAP

    # bottom fold swap on the sink block's top strip, clear of the top block's well
    swap_top, _ = draw_row(core, FOLD_SWAP_ROW, n_top + STRIP_GAP, FOLD_SWAP_LEFT)
    if p_base - 1.0 - swap_top < 0.31:
        sys.exit(f"the bottom fold swap ends {p_base - 1.0 - swap_top:.2f} um from the top block's well")
    p_top, p_extent, p_strips = draw_block(core, "pmos", PMOS_ROWS, p_base)

    # the floating source's substrate taps down to the sink block's top strip
    for kind, rail, tap_left, tap_right in floating_taps:
        if rail == "VSS":
            for tap_x in (tap_left, tap_right - 1.0):
                core.box(METAL1, tap_x + 0.08, n_strips[-1] + 0.5, tap_x + 0.92, floating_base)

    draw_risers(core)
    draw_trunks(core, (min(n_extent[0], p_extent[0]) - 1.0, max(n_extent[1], p_extent[1]) + 1.0))

    # rail labels on the outer tap strips
    core.label(METAL1, "VSS", 0.0, n_strips[0] + 0.5, 2.0, 0.6)
    core.label(METAL1, "VDD", 0.0, p_strips[-1] + 0.5, 2.0, 0.6)

    for net in PORTS:
        if net not in core.joins and net not in ("VDD", "VSS"):
            sys.exit(f"port {net} is not drawn")

    core.write(sys.argv[1])


if __name__ == "__main__":
    main()
