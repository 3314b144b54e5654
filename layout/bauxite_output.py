# Builds the BAUXITE-SPAN output stage layout: python3 layout/bauxite_output.py build/gds/bauxite_output.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, Canvas, check_fingers, load_kit, mos, via_array  # noqa: E402

# Devices
# name: type, drain, gate, source, total W (um), L (um), fingers
# XMOP2 is 56u in 11 fingers in the schematic, a finger off the 10 nm grid, so it is drawn
# at 5.09 um a finger (55.99u, inside the 1 % that LVS allows).
DEVICES = {
    "XMOP2": ("pmos", "OUT", "gate_p", "VDD", 55.99, 0.2, 11),
    "XMOP1": ("pmos", "OUT", "GP", "VDD", 10, 0.26, 2),
    "XSP2": ("pmos", "gate_p", "TAIL_SLOW", "GP", 4, 0.13, 1),
    "XSP3": ("pmos", "gate_p", "TAIL_FAST", "VDD", 1, 0.13, 1),
    "XSN2": ("pmos", "gate_n", "TAIL_SLOW", "GN", 4, 0.13, 1),
    "XMABP": ("pmos", "GN", "VABP", "GP", 60, 1, 6),
    "XMABN": ("nmos", "GP", "VABN", "GN", 20, 1, 2),
    "XSP1": ("nmos", "gate_p", "TAIL_FAST", "GP", 4, 0.13, 1),
    "XSN1": ("nmos", "gate_n", "TAIL_FAST", "GN", 4, 0.13, 1),
    "XSN3": ("nmos", "gate_n", "TAIL_SLOW", "VSS", 1, 0.13, 1),
    "XMON2": ("nmos", "OUT", "gate_n", "VSS", 28, 0.18, 5),
    "XMON1": ("nmos", "OUT", "GN", "VSS", 2.5, 0.18, 1),
}

# Current paths
# The largest output current in a --schematic run is 0.83 mA (sinking, full-scale step at
# ff_hot in fast mode; 0.30 mA sourcing). At 105 C the SG13G2 Process Specification
# (section 2.15, maximum current densities) allows 1 mA/um on Metal1, 2 mA/um on Metal2 and
# Metal3, 0.36 mA in a Metal1 line under 0.36 um and 0.4 mA a via. OUT's tracks and trunk are
# 1.2 um (2.4 mA), each drain strip carries at most 0.28 mA on three vias, and the rails and
# their end bars are 1.84 um of Metal1 (1.84 mA), so a 1 mA load step (1.6 mA peak) fits too.
OUT_WIDTH = 1.2
RAIL_HEIGHT = 2.0

# Rows, top to bottom
# tracks: net, centre above the active's bottom edge and width; straps: gate nets above the row.
# The segment switches sit between the segments and the class-AB control, so gate_p and
# gate_n stay a few um long.
ROWS = [
    {"tap": "ntap1", "devices": ["XMOP2", "XMOP1"],
     "tracks": {"OUT": (2.5, OUT_WIDTH)}, "straps": ["gate_p", "GP"]},
    {"tap": "ntap1", "devices": ["XSP3", "XSP2", "XSN2"],
     "tracks": {"gate_p": (0.5, 0.4), "GP": (1.5, 0.4), "gate_n": (2.4, 0.4), "GN": (3.3, 0.4)},
     "straps": ["TAIL_FAST", "TAIL_SLOW"]},
    {"tap": "ptap1", "devices": ["XMABP", "XMABN"],
     "tracks": {"GP": (3.0, 0.8), "GN": (7.0, 0.8)}, "straps": ["VABP", "VABN"]},
    {"tap": "ptap1", "devices": ["XSN3", "XSN1", "XSP1"],
     "tracks": {"gate_n": (0.5, 0.4), "GN": (1.5, 0.4), "gate_p": (2.4, 0.4), "GP": (3.3, 0.4)},
     "straps": ["TAIL_FAST", "TAIL_SLOW"]},
    {"tap": "ptap1", "devices": ["XMON2", "XMON1"],
     "tracks": {"OUT": (1.25, OUT_WIDTH)}, "straps": ["gate_n", "GN"]},
]

# Trunk sides
LEFT = ["GP", "gate_p", "TAIL_SLOW", "VABP"]
RIGHT = ["OUT", "GN", "gate_n", "TAIL_FAST", "VABN"]
PORTS = ["VDD", "VSS", "GP", "GN", "VABP", "VABN", "OUT", "TAIL_FAST", "TAIL_SLOW"]
INTERNAL = ["gate_p", "gate_n"]

# Spacings (um)
DEVICE_GAP = 1.0
ACTIVE_GAP = 0.8
STRAP_PITCH = 1.2
TRUNK_WIDTH, TRUNK_PITCH, TRUNK_OFFSET = 0.8, 1.8, 1.5
# XMABP's well is on GP: clear of the VDD well's buried layer (NBL.c, NBL.d) and of the ptap below (NBL.f)
WELL_CLEARANCE = 4.0
AB_ACTIVE_GAP = 1.2
AB_GAP = 2.5
RAIL_MARGIN = 3.0


def via1_column(core, x, y, width):
    """Via1 on a source or drain strip inside a track, with the strip's pad"""
    count = max(1, int((width - 0.29) / 0.42) + 1)
    span = (count - 1) * 0.42
    for index in range(count):
        core.square(VIA1, x, y - span / 2 + index * 0.42, 0.19)
    # one pad over the column, since separate pads on a strip leave M1.b notches
    core.box(METAL1, x - 0.145, y - span / 2 - 0.145, x + 0.145, y + span / 2 + 0.145)
    core.box(METAL2, x - 0.145, y - span / 2 - 0.145, x + 0.145, y + span / 2 + 0.145)


def draw_row(core, row, base, x_start):
    """One row of devices above its tap strip. Returns its top edge, its x extent and the well pieces."""
    gap = AB_ACTIVE_GAP if "XMABP" in row["devices"] else ACTIVE_GAP
    y_active = base + RAIL_HEIGHT + gap
    x = x_start
    drawn = []
    for name in row["devices"]:
        kind, drain, gate, source, width, length, fingers = DEVICES[name]
        if name == "XMABP":
            # own well on GP, with its tie on the left
            core.place("ntap1", {"w": "1u", "l": f"{width / fingers:g}u"}, x, y_active)
            tap_x = x + 0.5
            x += 1.0 + 0.6
        device = mos(core, kind, width, length, fingers, x + 0.31 if kind == "pmos" else x, y_active)
        if name == "XMABP":
            core.box(NWELL, tap_x - 0.74, y_active - 0.31, device["right"] + 0.31, device["top"] + 0.31)
            device["tap"] = tap_x
        drawn.append((name, device))
        x = device["right"] + (AB_GAP if name == "XMABP" else DEVICE_GAP)
    x_end = max(device["right"] for _, device in drawn)
    top = max(device["top"] for _, device in drawn)

    # one implant over a row of pMOS, since the PCells' own pSD leaves pSD.b gaps
    pmos = [device for name, device in drawn if DEVICES[name][0] == "pmos" and name != "XMABP"]
    if pmos:
        core.box(PSD, pmos[0]["left"] - 0.18, y_active - 0.3, pmos[-1]["right"] + 0.18, max(d["top"] for d in pmos) + 0.3)

    # gate straps
    straps = {net: top + 1.4 + STRAP_PITCH * index for index, net in enumerate(row["straps"])}
    for name, device in drawn:
        strap = straps[DEVICES[name][2]]
        stub = (device["gates"][0] + device["gates"][-1]) / 2
        core.box(METAL1, stub - 0.145, device["bar"][0], stub + 0.145, strap + 0.145)
        core.via1(stub, strap)

    # sources and drains
    for name, device in drawn:
        kind, drain, gate, source, width, length, fingers = DEVICES[name]
        for index, strip in enumerate(device["strips"]):
            net = drain if index % 2 else source
            if net in ("VDD", "VSS"):
                core.box(METAL1, strip - 0.08, base + RAIL_HEIGHT - 0.2, strip + 0.08, y_active)
                continue
            centre, track_width = row["tracks"][net]
            via1_column(core, strip, y_active + centre, track_width)
        if name == "XMABP":
            centre, track_width = row["tracks"]["GP"]
            via1_column(core, device["tap"], y_active + centre, track_width)

    runs = [(net, y_active + centre, width) for net, (centre, width) in row["tracks"].items()]
    runs += [(net, y, 0.5) for net, y in straps.items()]
    joins = []
    for net, y, width in runs:
        users = [device for name, device in drawn if net in DEVICES[name][1:4]]
        if net == "GP" and "XMABP" in row["devices"]:
            users.append({"left": drawn[0][1]["tap"] - 0.5, "right": drawn[0][1]["tap"] + 0.5})
        joins.append((net, y, width, min(d["left"] for d in users), max(d["right"] for d in users)))
    return max(straps.values()) + 0.75, x_end, joins


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bauxite_output.py OUTPUT.gds")
    load_kit()
    core = Canvas("bauxite_output")
    check_fingers(DEVICES)
    placed = [name for row in ROWS for name in row["devices"]]
    if sorted(placed) != sorted(DEVICES):
        sys.exit("every device must be placed exactly once")

    # rows from the bottom up, each above its tap strip
    rows = list(reversed(ROWS))
    y = 0.0
    strips = []
    joins = []
    extent = 0.0
    for index, row in enumerate(rows):
        if row["tap"] == "ntap1" and rows[index - 1]["tap"] == "ptap1":
            y += WELL_CLEARANCE
        strips.append((row["tap"], y))
        top, right, row_joins = draw_row(core, row, y, 0.0)
        joins += row_joins
        extent = max(extent, right)
        y = top
    strips.append(("ntap1", y))
    left_edge, right_edge = -RAIL_MARGIN, extent + RAIL_MARGIN

    # tap strips, joined at both ends by Metal1 into the two rails
    rails = {"ptap1": [], "ntap1": []}
    for tap, strip in strips:
        core.place(tap, {"w": f"{right_edge - left_edge:.2f}u", "l": f"{RAIL_HEIGHT:g}u"}, left_edge, strip)
        core.box(METAL1, left_edge + 0.08, strip + 0.08, right_edge - 0.08, strip + RAIL_HEIGHT - 0.08)
        rails[tap].append(strip)
    for tap, levels in rails.items():
        for x in (left_edge + 0.08, right_edge - RAIL_HEIGHT + 0.08):
            core.box(METAL1, x, min(levels), x + RAIL_HEIGHT - 0.16, max(levels) + RAIL_HEIGHT - 0.08)
    n_low, n_high = min(rails["ntap1"]), max(rails["ntap1"]) + RAIL_HEIGHT
    core.box(NWELL, left_edge - 0.5, n_low - 0.5, right_edge + 0.5, n_high + 0.5)

    # trunks
    for side, nets in (("left", LEFT), ("right", RIGHT)):
        offset = TRUNK_OFFSET
        for index, net in enumerate(nets):
            width = OUT_WIDTH if net == "OUT" else TRUNK_WIDTH
            offset += width / 2
            x = left_edge - offset if side == "left" else right_edge + offset
            offset += width / 2 + TRUNK_PITCH - TRUNK_WIDTH
            pieces = [join for join in joins if join[0] == net]
            if not pieces:
                sys.exit(f"net {net} reaches no trunk")
            for _, y, track, row_left, row_right in pieces:
                start = row_right if side == "left" else row_left
                end = x - width / 2 if side == "left" else x + width / 2
                core.box(METAL2, start, y - track / 2, end, y + track / 2)
                if track > 0.6:
                    via_array(core, VIA2, x - width / 2, y - track / 2, x + width / 2, y + track / 2)
                    core.box(METAL3, x - width / 2, y - track / 2, x + width / 2, y + track / 2)
                else:
                    core.via2(x, y)
            low = min(y - track / 2 for _, y, track, *_ in pieces)
            high = max(y + track / 2 for _, y, track, *_ in pieces)
            core.box(METAL3, x - width / 2, low, x + width / 2, high)
            if net not in INTERNAL:
                pin = min(1.0, high - low)
                centre = (low + high) / 2
                core.label(METAL3, net, x, centre, width, pin)

    # rail labels on the outer tap strips
    core.label(METAL1, "VSS", (left_edge + right_edge) / 2, strips[0][1] + RAIL_HEIGHT / 2, 2.0, 0.6)
    core.label(METAL1, "VDD", (left_edge + right_edge) / 2, strips[-1][1] + RAIL_HEIGHT / 2, 2.0, 0.6)

    labelled = set(LEFT + RIGHT + ["VDD", "VSS"]) - set(INTERNAL)
    if labelled != set(PORTS):
        sys.exit(f"ports drawn {sorted(labelled)} differ from {sorted(PORTS)}")
    core.write(sys.argv[1])


if __name__ == "__main__":
    main()
