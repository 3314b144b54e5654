# Builds the BAUXITE-SPAN input core layout: python3 layout/bauxite_input.py build/gds/bauxite_input.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TAP_NAMES, Canvas, check_fingers, end_taps, gate_bar, load_kit, nm, tie_end_dummies  # noqa: E402

# Devices
# name: type, drain, gate, source, total W (um), L (um), fingers
DEVICES = {
    "XMTAIL": ("pmos", "csp", "VTAIL", "VDD", 400, 1, 40),
    "XMP1": ("pmos", "PDP", "INP", "csp", 240, 1, 24),
    "XMP2": ("pmos", "PDM", "INN", "csp", 240, 1, 24),
    "XMSW": ("pmos", "mirror", "VSW", "csp", 96, 1, 8),
    "XMM1": ("nmos", "mirror_d", "mirror", "VSS", 20, 4, 4),
    "XMM2": ("nmos", "csn_d", "mirror", "VSS", 20, 4, 4),
    "XMM3": ("nmos", "mirror", "mirror", "mirror_d", 80, 4, 8),
    "XMM4": ("nmos", "csn", "mirror", "csn_d", 80, 4, 8),
    "XMN1": ("nmos", "NDP", "INP", "csn", 60, 2, 6),
    "XMN2": ("nmos", "NDM", "INN", "csn", 60, 2, 6),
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

# Trunk sides
# Gate nets run out to the left and pair drains to the right, so the Miller nodes do not run beside INP or INN.
LEFT = ["mirror_d", "csn_d", "mirror", "VSW", "VTAIL", "INN", "INP"]
RIGHT = ["csp", "csn", "PDP", "PDM", "NDP", "NDM"]
RAILS = {"nmos": "VSS", "pmos": "VDD"}
PORTS = ["VDD", "VSS", "INP", "INN", "VTAIL", "VSW", "NDP", "NDM", "PDP", "PDM"]

# Spacings (um)
UNIT_GAP = 0.4
TAP_GAP = 0.6
STRIP_GAP = 0.5
BLOCK_GAP = 3.0
TRUNK_WIDTH, TRUNK_PITCH, TRUNK_OFFSET = 0.8, 1.8, 2.5


def unit_size(fingers, width, length):
    return {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": fingers}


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
    finger_widths = {name: DEVICES[name][4] / DEVICES[name][6] for name in devices}
    lengths = {DEVICES[name][5] for name in devices}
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

    # tracks and straps out to the trunks
    runs = [(net, y, track_width) for net, y in tracks.items()] + [(net, y, 0.5) for net, y in straps.items()]
    for net, y, width in runs:
        if net == rail:
            core.box(METAL2, tap_centres[0], y - width / 2, tap_centres[1], y + width / 2)
            for tap in tap_centres:
                core.via1(tap, y)
            continue
        side = "left" if net in LEFT else "right"
        core.joins.setdefault(net, []).append((side, y, width, left_edge, right_edge))
    return row_top, tap_left, tap_right + 1.0


def draw_block(core, kind, rows, base, centre):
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
        core.box(NWELL, extent[0] - 1.0, base - 1.0, extent[1] + 1.0, top + 1.0)
    return top, extent, strips


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bauxite_input.py OUTPUT.gds")
    load_kit()
    core = Canvas("bauxite_input")

    # sizes must add up to the table
    check_fingers(DEVICES)
    for name, (*_, fingers) in DEVICES.items():
        drawn = sum(row_fingers * pattern.count(letter)
                    for row_fingers, pattern, letters in NMOS_ROWS + PMOS_ROWS
                    for letter, device in letters.items() if device == name)
        if drawn != fingers:
            sys.exit(f"{name} has {fingers} fingers in the table and {drawn} in the rows")

    # blocks
    n_top, n_extent, n_strips = draw_block(core, "nmos", NMOS_ROWS, 0.0, 0.0)
    p_top, p_extent, p_strips = draw_block(core, "pmos", PMOS_ROWS, n_top + BLOCK_GAP, 0.0)

    # trunks
    left_edge = min(n_extent[0], p_extent[0]) - 1.0
    right_edge = max(n_extent[1], p_extent[1]) + 1.0
    for side, nets in (("left", LEFT), ("right", RIGHT)):
        for index, net in enumerate(nets):
            joins = core.joins.get(net)
            if not joins:
                sys.exit(f"net {net} reaches no trunk")
            offset = TRUNK_OFFSET + index * TRUNK_PITCH
            x = left_edge - offset if side == "left" else right_edge + offset
            for _, y, width, row_left, row_right in joins:
                start = row_right if side == "left" else row_left
                core.box(METAL2, start, y - width / 2, x + (-0.4 if side == "left" else 0.4), y + width / 2)
                core.via2(x, y)
            low = min(y - width / 2 for _, y, width, *_ in joins)
            high = max(y + width / 2 for _, y, width, *_ in joins)
            core.box(METAL3, x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
            # staggered so that neighbouring labels stay readable in the plot
            pin = min(1.0, high - low)
            centre = low + (high - low) * (0.35 + 0.3 * (index % 2))
            centre = min(max(centre, low + pin / 2), high - pin / 2)
            core.label(METAL3, net, x, centre, TRUNK_WIDTH, pin)

    # rail labels on the outer tap strips
    core.label(METAL1, "VSS", 0.0, n_strips[0] + 0.5, 2.0, 0.6)
    core.label(METAL1, "VDD", 0.0, p_strips[-1] + 0.5, 2.0, 0.6)

    for net in PORTS:
        if net not in core.joins and net not in RAILS.values():
            sys.exit(f"port {net} is not drawn")

    core.write(sys.argv[1])

if __name__ == "__main__":
    main()
