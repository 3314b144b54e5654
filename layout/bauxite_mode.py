# Builds the BAUXITE-SPAN mode complements layout: python3 layout/bauxite_mode.py build/gds/bauxite_mode.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import METAL2, METAL3, Canvas, UnitRows, check_fingers, load_kit, nm  # noqa: E402

# Devices
# name: type, drain, gate, source, total W (um), L (um), fingers
DEVICES = {
    "XMT1": ("nmos", "TAIL_SLOW", "TAIL_FAST", "VSS", 0.5, 0.13, 1),
    "XMC1": ("nmos", "COMP_SLOW", "COMP_FAST", "VSS", 0.5, 0.13, 1),
    "XMT2": ("pmos", "TAIL_SLOW", "TAIL_FAST", "VDD", 1, 0.13, 1),
    "XMC2": ("pmos", "COMP_SLOW", "COMP_FAST", "VDD", 1, 0.13, 1),

    "XMS1": ("nmos", "swap_b", "SWAP", "VSS", 0.5, 0.13, 1),
    "XMS2": ("pmos", "swap_b", "SWAP", "VDD", 1, 0.13, 1),
    "XNA1": ("nmos", "phase_0", "SWAP", "VSS", 0.5, 0.13, 1),
    "XNA2": ("nmos", "phase_0", "PH1", "VSS", 0.5, 0.13, 1),
    "XNA3": ("pmos", "nor_0", "SWAP", "VDD", 2, 0.13, 1),
    "XNA4": ("pmos", "phase_0", "PH1", "nor_0", 2, 0.13, 1),
    "XNB1": ("nmos", "phase_1", "swap_b", "VSS", 0.5, 0.13, 1),
    "XNB2": ("nmos", "phase_1", "PH0", "VSS", 0.5, 0.13, 1),
    "XNB3": ("pmos", "nor_1", "swap_b", "VDD", 2, 0.13, 1),
    "XNB4": ("pmos", "phase_1", "PH0", "nor_1", 2, 0.13, 1),
    "XDA1": ("nmos", "PH0B", "phase_0", "VSS", 2, 0.13, 1),
    "XDA2": ("pmos", "PH0B", "phase_0", "VDD", 4, 0.13, 1),
    "XDA3": ("nmos", "PH0", "PH0B", "VSS", 2, 0.13, 1),
    "XDA4": ("pmos", "PH0", "PH0B", "VDD", 4, 0.13, 1),
    "XDB1": ("nmos", "PH1B", "phase_1", "VSS", 2, 0.13, 1),
    "XDB2": ("pmos", "PH1B", "phase_1", "VDD", 4, 0.13, 1),
    "XDB3": ("nmos", "PH1", "PH1B", "VSS", 2, 0.13, 1),
    "XDB4": ("pmos", "PH1", "PH1B", "VDD", 4, 0.13, 1),
}

# Rows, bottom to top
# The complements keep their two rows at the bottom. The swap logic stacks above them: its pMOS
# rows continue the well, and its nMOS rows sit in a second block on top, drivers next to drivers.
# Each row has the phase-0 half on the left and the phase-1 half on the right.
NMOS_ROWS = [[("XMT1", 1), ("XMC1", 1)]]
PMOS_ROWS = [
    [("XMT2", 1), ("XMC2", 1)],
    [("XNA4", 1), ("XNA3", 1), ("XMS2", 1), ("XNB3", 1), ("XNB4", 1)],
    [("XDA4", 1), ("XDA2", 1), ("XDB2", 1), ("XDB4", 1)],
]
SWAP_NMOS_ROWS = [
    [("XDA3", 1), ("XDA1", 1), ("XDB1", 1), ("XDB3", 1)],
    [("XNA2", 1), ("XNA1", 1), ("XMS1", 1), ("XNB1", 1), ("XNB2", 1)],
]

# Trunk columns on each side, nearest the rows first; nets that share a column do not overlap in height.
# The complements' trunks stay the outer ones, at their old distance from the block's edges, and the
# swap ports share their columns above them. The complement lines come in on the left and the phase
# lines leave on both sides, the inverted pair on the left.
LEFT = [["PH0B"], ["TAIL_FAST", "SWAP"], ["COMP_FAST", "PH1B"], ["VSS"]]
RIGHT = [["TAIL_SLOW", "PH0"], ["COMP_SLOW", "PH1"], ["VDD"]]
PORTS = ["VDD", "VSS", "TAIL_FAST", "COMP_FAST", "TAIL_SLOW", "COMP_SLOW", "SWAP", "PH0", "PH0B", "PH1", "PH1B"]

# Inner nets of the swap logic on Metal3 risers over the rows, x in um, and the nets of one row
ROW_NETS = ["nor_0", "nor_1"]
RISERS = {"phase_0": -1.6, "swap_b": 0.0, "phase_1": 1.6}

BLOCK_GAP = 3.0
WELL_GAP = 3.0
TRUNK_PITCH, TRUNK_OFFSET, TRUNK_WIDTH = 1.6, 1.5, 0.8
COLUMN_GAP = 1.5


def draw_trunks(rows, left_edge, right_edge):
    """Metal3 trunks in shared columns at both sides; a net's rows reach its trunk on Metal2."""
    core = rows.canvas
    for side, columns in (("left", LEFT), ("right", RIGHT)):
        for index, column in enumerate(columns):
            x = left_edge - TRUNK_OFFSET - index * TRUNK_PITCH if side == "left" else right_edge + TRUNK_OFFSET + index * TRUNK_PITCH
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


def draw_inner_nets(rows):
    """Tracks of the inner nets across their rows, and a riser for each net of more than one row."""
    core = rows.canvas
    for net in ROW_NETS + list(RISERS):
        joins = rows.joins.pop(net, None)
        if not joins:
            sys.exit(f"net {net} is not drawn")
        for y, width, left, right in joins:
            core.box(METAL2, left, y - width / 2, right, y + width / 2)
        if net in ROW_NETS:
            if len({y for y, *_ in joins}) != 1:
                sys.exit(f"net {net} lies in more than one row")
            continue
        x = nm(RISERS[net]) / 1000
        for y, width, left, right in joins:
            if not left + 0.3 <= x <= right - 0.3:
                sys.exit(f"the {net} riser at x = {x} misses its track at y = {y:.2f}")
            core.via2(x, y)
        core.box(METAL3, x - 0.2, min(y for y, *_ in joins), x + 0.2, max(y for y, *_ in joins))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bauxite_mode.py OUTPUT.gds")
    load_kit()
    core = Canvas("bauxite_mode")
    check_fingers(DEVICES)
    rows = UnitRows(core, DEVICES)

    n_top, n_extent, _ = rows.draw_block("nmos", NMOS_ROWS, 0.0, 0.0, "VSS")
    p_top, p_extent, _ = rows.draw_block("pmos", PMOS_ROWS, n_top + BLOCK_GAP, 0.0, "VDD")
    s_top, s_extent, _ = rows.draw_block("nmos", SWAP_NMOS_ROWS, p_top + WELL_GAP, 0.0, "VSS")
    rows.check_fingers()

    draw_inner_nets(rows)
    left_edge = min(n_extent[0], p_extent[0], s_extent[0]) - 1.0
    right_edge = max(n_extent[1], p_extent[1], s_extent[1]) + 1.0
    draw_trunks(rows, left_edge, right_edge)
    core.write(sys.argv[1])


if __name__ == "__main__":
    main()
