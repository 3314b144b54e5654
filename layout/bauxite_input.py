# Builds the BAUXITE-SPAN input core layout: python3 layout/bauxite_input.py build/gds/bauxite_input.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TAP_NAMES, Canvas, check_fingers, end_taps, gate_bar, load_kit, nm, tie_end_dummies  # noqa: E402

# Devices
# name: type, drain, gate, source, body, total W (um), L (um), fingers
DEVICES = {
    "XSA0N": ("nmos", "gate_a", "PH0", "INP", "VSS", 32, 0.13, 4),  # phase 0, INP to gate_a
    "XSA0P": ("pmos", "gate_a", "PH0B", "INP", "gate_a", 96, 0.13, 8),
    "XSB0N": ("nmos", "gate_b", "PH0", "INN", "VSS", 64, 0.13, 8),  # phase 0, INN to gate_b
    "XSB0P": ("pmos", "gate_b", "PH0B", "INN", "gate_b", 192, 0.13, 16),
    "XSA1N": ("nmos", "gate_a", "PH1", "INN", "VSS", 64, 0.13, 8),  # phase 1, INN to gate_a
    "XSA1P": ("pmos", "gate_a", "PH1B", "INN", "gate_a", 192, 0.13, 16),
    "XSB1N": ("nmos", "gate_b", "PH1", "INP", "VSS", 32, 0.13, 4),  # phase 1, INP to gate_b
    "XSB1P": ("pmos", "gate_b", "PH1B", "INP", "gate_b", 96, 0.13, 8),
    "XMTAIL": ("pmos", "csp", "VTAIL", "VDD", "VDD", 400, 1, 40),
    "XMP1": ("pmos", "PDP", "gate_a", "csp", "VDD", 240, 1, 24),
    "XMP2": ("pmos", "PDM", "gate_b", "csp", "VDD", 240, 1, 24),
    "XMSW": ("pmos", "mirror", "VSW", "csp", "VDD", 96, 1, 8),
    "XMM1": ("nmos", "mirror_d", "mirror", "VSS", "VSS", 20, 4, 4),
    "XMM2": ("nmos", "csn_d", "mirror", "VSS", "VSS", 20, 4, 4),
    "XMM3": ("nmos", "mirror", "mirror", "mirror_d", "VSS", 80, 4, 8),
    "XMM4": ("nmos", "csn", "mirror", "csn_d", "VSS", 80, 4, 8),
    "XMN1": ("nmos", "NDP", "gate_a", "csn", "VSS", 60, 2, 6),
    "XMN2": ("nmos", "NDM", "gate_b", "csn", "VSS", 60, 2, 6),
}

# Rows, bottom to top
# fingers per PCell, then one letter per PCell; a dummy is added at both ends of every row.
# The nMOS pair uses single-finger PCells because three two-finger units per side cannot form ABBA.
NMOS_ROWS = [
    (2, "ABBA", {"A": "XMM1", "B": "XMM2"}),
    (2, "ABBA", {"A": "XMM3", "B": "XMM4"}),
    (2, "BAAB", {"A": "XMM3", "B": "XMM4"}),
    (1, "ABBAABBAABBA", {"A": "XMN1", "B": "XMN2"}),
]
PMOS_ROWS = [
    (2, "ABBAABBAABBA", {"A": "XMP1", "B": "XMP2"}),
    (2, "BAABBAABBAAB", {"A": "XMP1", "B": "XMP2"}),
    (2, "TTTTTSSTTTTT", {"T": "XMTAIL", "S": "XMSW"}),
    (2, "TTTTTSSTTTTT", {"T": "XMTAIL", "S": "XMSW"}),
]

# Input swap, left half from the outside in; the right half is its mirror image.
# It lies between the two pairs, one PCell per device and no dummies, since a dummy in a
# swap well would hang its junctions on gate_a or gate_b.
SWAP_HALF = ["XSA0P", "XSA1P", "XSA0N", "XSA1N"]
SWAP_MIRROR = {"XSA0P": "XSB1P", "XSA1P": "XSB0P", "XSA0N": "XSB1N", "XSA1N": "XSB0N"}
PAIR_GATES = ("gate_a", "gate_b")

# Trunk columns on each side, nearest first; nets that share a column do not overlap in height
# Gate nets run out to the left and pair drains to the right, so the Miller nodes do not run beside INP or INN.
# The pair gates get no trunk: each leaves the swap row on one vertical line between the pairs.
LEFT = [["mirror_d", "PH0"], ["csn_d", "PH1"], ["mirror"], ["VSW", "PH0B"], ["VTAIL", "PH1B"], ["INN"], ["INP"]]
RIGHT = [["csp"], ["csn"], ["PDP"], ["PDM"], ["NDP"], ["NDM"]]
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# Heights where the buffer's assembly lands on a port trunk (um)
# Each trunk reaches 0.5 um past its landing, which also covers the 0.03 um between the block's
# origin and its bottom edge.
LANDINGS = {"INP": 80.0, "INN": 70.0, "VTAIL": 115.0, "VSW": 125.0, "PDP": 66.0, "PDM": 75.0}
PORTS = ["VDD", "VSS", "INP", "INN", "VTAIL", "VSW", "NDP", "NDM", "PDP", "PDM", "PH0", "PH0B", "PH1", "PH1B"]

# Spacings (um)
UNIT_GAP = 0.4
TAP_GAP = 0.6
STRIP_GAP = 0.5
SWAP_GAP = 0.65  # the pMOS switches' implant reaches 0.3 um below their active area (pSD.b to the strip's)
TRUNK_WIDTH, TRUNK_PITCH, TRUNK_OFFSET = 0.8, 1.8, 2.5

# Swap row (um above its active area's bottom edge, and widths)
# nMOS and pMOS share the three source and drain tracks over the nMOS fingers. The swap lines
# and the two input feeds cross over the top of the longer pMOS fingers.
SWAP_TRACKS = ["INN", "gate", "INP"]
SWAP_LANES = {"PH0": (9.2, 0.5), "PH1": (9.95, 0.5), "INN": (11.075, 0.8), "INP": (12.175, 0.8),
              "PH0B": (13.3, 0.5), "PH1B": (14.1, 0.5)}
SWAP_WELL_GAP = 0.8
SWAP_TAP = (0.3, 8.0)  # its buried layer 0.5 um clear of the strip below (NBL.f) and 2.2 um of the pairs' well (NBL.d)
LINE_WIDTH = 0.8

# Each input feed reaches its track through the row's centre, so both halves see the same
# wire from the trunk. INN has a jog on each side of INP's.
JOGS = {"INP": [0.0], "INN": [-1.1, 1.1]}

# The swap wells and the pairs' well are on different nets. The pMOS block's well starts just below
# its bottom strip, whose buried layer must then stand 2.2 um from the swap wells (NBL.d), and the
# wells 1.8 um apart (NW.b1).
WELL_BELOW = 0.31
WELL_SPACE = max(1.8 + WELL_BELOW, 2.2 + 0.24) + 0.01


def unit_size(fingers, width, length):
    return {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": fingers}


def finger(name):
    *_, width, length, fingers = DEVICES[name]
    return width / fingers, length


def whole_width(core, name):
    """Active width of a device drawn as one PCell"""
    return core.width_of(core.pcell(DEVICES[name][0], unit_size(DEVICES[name][7], *finger(name))))


def row_units(pattern, letters):
    return [None] + [letters[letter] for letter in pattern] + [None]


def row_width(core, kind, fingers, units, finger_width, length):
    cell = core.pcell(kind, unit_size(fingers, finger_width, length))
    dummy = core.pcell(kind, unit_size(1, finger_width, length))
    unit = core.width_of(cell)
    end = core.width_of(dummy)
    return (len(units) - 2) * (unit + UNIT_GAP) + 2 * (end + UNIT_GAP) - UNIT_GAP


def draw_row(core, kind, fingers, pattern, letters, base, centre):
    """One row of PCells with its tracks, gate straps and end taps. Returns its top and its taps' outer edges."""
    units = row_units(pattern, letters)
    devices = [name for name in units if name]
    finger_widths = {name: finger(name)[0] for name in devices}
    lengths = {finger(name)[1] for name in devices}
    if len(lengths) != 1:
        sys.exit(f"row {pattern} mixes gate lengths")
    length = lengths.pop()
    rail = RAILS[kind]
    y_active = base + 1.0
    w_low, w_high = min(finger_widths.values()), max(finger_widths.values())

    # tracks over the active area, drains lowest
    track_nets = []
    for name in dict.fromkeys(devices):
        _, drain, gate, source, *_ = DEVICES[name]
        for net in (drain, source):
            if net not in track_nets:
                track_nets.append(net)
    drains = [net for net in track_nets if net in ("PDP", "PDM", "NDP", "NDM")]
    track_nets = drains + [net for net in track_nets if net not in drains]
    pitch = w_low / len(track_nets)
    track_width = min(0.8, pitch - 0.6)
    tracks = {net: y_active + pitch * (index + 0.5) for index, net in enumerate(track_nets)}

    # gate straps above the row
    gate_nets = list(dict.fromkeys(DEVICES[name][2] for name in devices))
    top_active = y_active + w_high
    bar = (top_active + 0.40, top_active + 0.76)
    straps = {net: top_active + 1.4 + 1.2 * index for index, net in enumerate(gate_nets)}
    row_top = max(straps.values()) + 0.75

    # PCells
    total = row_width(core, kind, fingers, units, w_low, length)
    x = centre - total / 2
    x = nm(x) / 1000
    left_edge, right_edge = x, None
    drawn = []
    for index, name in enumerate(units):
        finger_width = finger_widths[name] if name else finger_widths[units[1 if index == 0 else -2]]
        count = fingers if name else 1
        cell = core.place(kind, unit_size(count, finger_width, length), x, y_active)
        strips = [((box[0] + box[2]) / 2000 + x, box[3] / 1000) for box in core.shapes_of(cell, METAL1)]
        strips = sorted(dict.fromkeys(strips))
        gates = [(box[0] / 1000 + x, box[2] / 1000 + x) for box in core.shapes_of(cell, GATPOLY)]
        gates = sorted(dict.fromkeys(gates))
        width = core.width_of(cell)
        drawn.append((name, x, width, strips, gates, finger_width))
        right_edge = x + width
        x += width + UNIT_GAP

    # one implant over the row, since the PCells' own pSD leaves pSD.b gaps
    if kind == "pmos":
        core.box(PSD, left_edge - 0.18, y_active - 0.3, right_edge + 0.18, top_active + 0.3)

    # end taps
    tap_centres = end_taps(core, kind, left_edge, right_edge, base, row_top, TAP_GAP, STRIP_GAP)
    tap_left, tap_right = tap_centres[0] - 0.5, tap_centres[1] - 0.5

    # gates
    for name, x, width, strips, gates, finger_width in drawn:
        centres = gate_bar(core, gates, y_active + finger_width, bar)
        if name is None:
            continue
        stub = (centres[0] + centres[-1]) / 2
        strap = straps[DEVICES[name][2]]
        core.box(METAL1, stub - 0.145, bar[0], stub + 0.145, strap + 0.145)
        core.via1(stub, strap)

    # sources and drains
    for name, x, width, strips, gates, finger_width in drawn:
        if name is None:
            continue
        _, drain, _, source, *_ = DEVICES[name]
        for index, (strip, _) in enumerate(strips):
            core.via1(strip, tracks[drain if index % 2 else source])

    # dummies tied to the rail through the end taps
    ends = ((drawn[0], tap_centres[0]), (drawn[-1], tap_centres[1]))
    tie_end_dummies(core, [([strip for strip, _ in unit[3]], unit[4], tap) for unit, tap in ends], y_active, bar)

    # tracks and straps out to the trunks; a pair gate's strap stays over its row
    runs = [(net, y, track_width) for net, y in tracks.items()] + [(net, y, 0.5) for net, y in straps.items()]
    for net, y, width in runs:
        if net == rail:
            core.box(METAL2, tap_centres[0], y - width / 2, tap_centres[1], y + width / 2)
            for tap in tap_centres:
                core.via1(tap, y)
            continue
        if net in PAIR_GATES:
            core.box(METAL2, left_edge, y - width / 2, right_edge, y + width / 2)
            core.straps.setdefault(net, []).append(y)
            continue
        side = "left" if any(net in column for column in LEFT) else "right"
        core.joins.setdefault(net, []).append((side, y, width, left_edge, right_edge))
    return row_top, tap_left, tap_right + 1.0


def draw_block(core, kind, rows, base, centre, well_below=1.0):
    """Rows of one device type between tap strips, and their well. Returns its top edge and extent."""
    tap_name = TAP_NAMES[kind]
    strips = [base]
    y = base + 1.0 + STRIP_GAP
    extent = [None, None]
    for fingers, pattern, letters in rows:
        top, left, right = draw_row(core, kind, fingers, pattern, letters, y, centre)
        extent = [min(left, extent[0] if extent[0] is not None else left), max(right, extent[1] or right)]
        strips.append(top + STRIP_GAP)
        y = top + STRIP_GAP + 1.0 + STRIP_GAP
    for strip in strips:
        core.place(tap_name, {"w": f"{extent[1] - extent[0]:.2f}u", "l": "1u"}, extent[0], strip)
        core.box(METAL1, extent[0] + 0.08, strip + 0.08, extent[1] - 0.08, strip + 0.92)
    top = strips[-1] + 1.0
    if kind == "pmos":
        core.box(NWELL, extent[0] - 1.0, base - well_below, extent[1] + 1.0, top + 1.0)
    return top, extent, strips


def swap_places(core):
    """Left edge of every swap PCell, the left half packed outwards from the centre and mirrored."""
    places = {}
    x = -UNIT_GAP / 2
    for index, name in enumerate(reversed(SWAP_HALF)):
        kind = DEVICES[name][0]
        width = whole_width(core, name)
        places[name] = nm(x - width) / 1000
        places[SWAP_MIRROR[name]] = -(places[name] + width)
        outer = list(reversed(SWAP_HALF))[index + 1] if index + 1 < len(SWAP_HALF) else None
        gap = UNIT_GAP if outer is None or DEVICES[outer][0] == kind else SWAP_WELL_GAP
        x = places[name] - gap
    return places


def check_swap():
    """Each half must hold the other's devices with gate_a and gate_b exchanged."""
    exchanged = dict(zip(PAIR_GATES, reversed(PAIR_GATES)))
    for name, partner in SWAP_MIRROR.items():
        kind, drain, gate, source, body, *size = DEVICES[name]
        other = DEVICES[partner]
        if drain not in exchanged or (other[0], other[3], other[5:]) != (kind, source, tuple(size)) or other[1] != exchanged[drain]:
            sys.exit(f"{partner} is no mirror image of {name}")
        if kind == "pmos" and (body != drain or other[4] != other[1]):
            sys.exit(f"{name} and {partner} must have their wells on their drains")


def draw_swap_row(core, y_active):
    """The input swap between the pairs. Returns the top of its wells and its gate lines' places."""
    places = swap_places(core)
    pitch = min(finger(name)[0] for name in places) / len(SWAP_TRACKS)
    tracks = {net: y_active + pitch * (index + 0.5) for index, net in enumerate(SWAP_TRACKS)}
    lanes = {net: (y_active + offset, width) for net, (offset, width) in SWAP_LANES.items()}
    vias = {}

    # PCells, gates and strips
    p_top = y_active + max(finger(name)[0] for name in places if DEVICES[name][0] == "pmos")
    well_top = p_top + 0.31
    for name, x in places.items():
        kind, drain, gate, source, *_ = DEVICES[name]
        finger_width, length = finger(name)
        cell = core.place(kind, unit_size(DEVICES[name][7], finger_width, length), x, y_active)
        strips = sorted(dict.fromkeys((box[0] + box[2]) / 2000 + x for box in core.shapes_of(cell, METAL1)))
        gates = sorted(dict.fromkeys((box[0] / 1000 + x, box[2] / 1000 + x) for box in core.shapes_of(cell, GATPOLY)))
        top = y_active + finger_width
        bar = (top + 0.40, top + 0.76)
        centres = gate_bar(core, gates, top, bar)
        stub = (centres[0] + centres[-1]) / 2
        strap = lanes[gate][0]
        core.box(METAL1, stub - 0.145, bar[0], stub + 0.145, strap + 0.145)
        core.via1(stub, strap)
        for index, strip in enumerate(strips):
            net = drain if index % 2 else source
            y = tracks["gate" if index % 2 else source]
            core.via1(strip, y)
            vias.setdefault(net, []).append((strip, y))

    # two wells, each on its own pair gate with one tap at its outer end
    for net in PAIR_GATES:
        inside = [name for name in places if DEVICES[name][0] == "pmos" and DEVICES[name][4] == net]
        low = min(places[name] for name in inside)
        high = max(places[name] + whole_width(core, name) for name in inside)
        tap = low - TAP_GAP - 1.0 if low < 0 else high + TAP_GAP
        core.place(TAP_NAMES["pmos"], {"w": "1u", "l": f"{SWAP_TAP[1] - SWAP_TAP[0]:.2f}u"}, tap, y_active + SWAP_TAP[0])
        vias[net].append((tap + 0.5, tracks["gate"]))
        core.via1(tap + 0.5, tracks["gate"])
        core.box(PSD, low - 0.18, y_active - 0.3, high + 0.18, p_top + 0.3)
        core.box(NWELL, min(low, tap) - 0.31, y_active - 0.31, max(high, tap + 1.0) + 0.31, well_top)

    # source and drain tracks
    for net, points in vias.items():
        y = points[0][1]
        xs = [x for x, _ in points] + JOGS.get(net, [])
        core.box(METAL2, min(xs) - 0.3, y - LINE_WIDTH / 2, max(xs) + 0.3, y + LINE_WIDTH / 2)

    # input feeds down through the centre
    for net, xs in JOGS.items():
        for x in xs:
            core.box(METAL3, x - LINE_WIDTH / 2, tracks[net], x + LINE_WIDTH / 2, lanes[net][0])
            core.via2(x, tracks[net])
            core.via2(x, lanes[net][0])

    # swap lines and feeds out to the left trunks, across the whole row
    outer = [min(places.values()) - TAP_GAP - 1.0, -min(places.values()) + TAP_GAP + 1.0]
    for net, (y, width) in lanes.items():
        core.joins.setdefault(net, []).append(("left", y, width, outer[0], outer[1]))

    # the pair gates leave between the wells and the nMOS switches
    nmos_edge = min(x for name, x in places.items() if DEVICES[name][0] == "nmos")
    well_edge = max(x + whole_width(core, name) for name, x in places.items() if DEVICES[name][0] == "pmos" and x < 0)
    middle = nm((nmos_edge + well_edge) / 2) / 1000
    lines = {}
    for name in SWAP_HALF:
        net = DEVICES[name][1]
        lines[net] = (middle, tracks["gate"])
        lines[DEVICES[SWAP_MIRROR[name]][1]] = (-middle, tracks["gate"])
    for net in PAIR_GATES:
        core.straps.setdefault(net, []).append(tracks["gate"])
    return well_top, lines, outer


def draw_pair_gates(core, lines):
    """One vertical line for each pair gate, both over the same height, so that each crosses the other's straps as often"""
    low = min(min(ys) for ys in core.straps.values()) - 0.25
    high = max(max(ys) for ys in core.straps.values()) + 0.25
    for net, (x, label) in lines.items():
        core.box(METAL3, x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        for y in core.straps[net]:
            core.via2(x, y)
        core.label(METAL3, net, x, label, TRUNK_WIDTH, 1.0)


def draw_trunks(core, left_edge, right_edge, spans):
    for side, columns in (("left", LEFT), ("right", RIGHT)):
        for index, column in enumerate(columns):
            offset = TRUNK_OFFSET + index * TRUNK_PITCH
            x = left_edge - offset if side == "left" else right_edge + offset
            taken = []
            for net in column:
                joins = core.joins.get(net)
                if not joins:
                    sys.exit(f"net {net} reaches no trunk")
                for _, y, width, row_left, row_right in joins:
                    start = row_right if side == "left" else row_left
                    core.box(METAL2, start, y - width / 2, x + (-0.4 if side == "left" else 0.4), y + width / 2)
                    core.via2(x, y)
                low = min(y - width / 2 for _, y, width, *_ in joins)
                high = max(y + width / 2 for _, y, width, *_ in joins)
                reaches = [spans[net]] if net in spans else []
                if net in LANDINGS:
                    reaches.append((LANDINGS[net] - 0.5, LANDINGS[net] + 0.5))
                for reach_low, reach_high in reaches:
                    low, high = min(low, reach_low), max(high, reach_high)
                for other_low, other_high, other in taken:
                    if low < other_high + 1.5 and other_low < high + 1.5:
                        sys.exit(f"trunks {other} and {net} overlap in their column")
                taken.append((low, high, net))
                core.box(METAL3, x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
                # staggered so that neighbouring labels stay readable in the plot
                pin = min(1.0, high - low)
                centre = low + (high - low) * (0.35 + 0.3 * (index % 2))
                centre = min(max(centre, low + pin / 2), high - pin / 2)
                core.label(METAL3, net, x, centre, TRUNK_WIDTH, pin)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bauxite_input.py OUTPUT.gds")
    load_kit()
    core = Canvas("bauxite_input")
    core.straps = {}  # pair gate straps by net, picked up by the vertical lines

    # sizes must add up to the table
    check_fingers(DEVICES, 5, 7)
    check_swap()
    swapped = set(SWAP_HALF) | set(SWAP_MIRROR.values())
    for name, (*_, fingers) in DEVICES.items():
        if name in swapped:
            continue
        drawn = sum(row_fingers * pattern.count(letter)
                    for row_fingers, pattern, letters in NMOS_ROWS + PMOS_ROWS
                    for letter, device in letters.items() if device == name)
        if drawn != fingers:
            sys.exit(f"{name} has {fingers} fingers in the table and {drawn} in the rows")

    # nMOS block, the swap, then the pMOS block a well space above the swap wells
    n_top, n_extent, n_strips = draw_block(core, "nmos", NMOS_ROWS, 0.0, 0.0)
    swap_active = n_top + SWAP_GAP
    well_top, lines, outer = draw_swap_row(core, swap_active)
    p_top, p_extent, p_strips = draw_block(core, "pmos", PMOS_ROWS, well_top + WELL_SPACE, 0.0, WELL_BELOW)
    draw_pair_gates(core, lines)

    # trunks; the swap row's ports span all of its lanes, to leave room for the level above
    left_edge = min(n_extent[0], p_extent[0], outer[0]) - 1.0
    right_edge = max(n_extent[1], p_extent[1], outer[1]) + 1.0
    lanes = [swap_active + offset for offset, _ in SWAP_LANES.values()]
    span = (min(lanes) - 0.4, max(lanes) + 0.4)
    draw_trunks(core, left_edge, right_edge, {net: span for net in SWAP_LANES})

    # rail labels on the outer tap strips
    core.label(METAL1, "VSS", 0.0, n_strips[0] + 0.5, 2.0, 0.6)
    core.label(METAL1, "VDD", 0.0, p_strips[-1] + 0.5, 2.0, 0.6)

    for net in PORTS:
        if net not in core.joins and net not in RAILS.values():
            sys.exit(f"port {net} is not drawn")

    core.write(sys.argv[1])

if __name__ == "__main__":
    main()
