# Builds the BAUXITE-SPAN bias distribution layout: python3 layout/bauxite_bias.py build/gds/bauxite_bias.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import METAL1, METAL2, METAL3, Canvas, UnitRows, check_fingers, load_kit, nm  # noqa: E402

# Devices
# name: type, drain, gate, source, total W (um), L (um), fingers
# VSSM is the masters' own source rail, a second piece of VSS that the assembly taps apart from the block's ground.
DEVICES = {
    "XMR0": ("nmos", "IREF", "IREF", "VSSM", 3, 4, 3),
    "XMT1": ("nmos", "VTAIL", "IREF", "VSSM", 1, 4, 1),
    "XMT2": ("nmos", "VTAIL", "segment", "VSSM", 9, 4, 9),
    "XMP1": ("nmos", "VBP", "IREF", "VSSM", 1, 4, 1),
    "XMP2": ("nmos", "VBP", "segment", "VSSM", 9, 4, 9),
    "XMQ1": ("nmos", "VCP", "IREF", "VSSM", 1, 4, 1),
    "XMQ2": ("nmos", "VCP", "segment", "VSSM", 9, 4, 9),
    "XMA1": ("nmos", "VABP", "IREF", "VSSM", 1, 4, 1),
    "XMA2": ("nmos", "VABP", "segment", "VSSM", 9, 4, 9),
    # tied off beside XMT2, so that its fingers can grow without moving anything
    "XMT2X": ("nmos", "VSS", "VSS", "VSS", 9, 4, 9),
    "XMDUMMY": ("nmos", "VSS", "VSS", "VSS", 3, 4, 3),

    "XMG1": ("nmos", "segment", "TAIL_FAST", "IREF", 1, 0.13, 1),
    "XMG3": ("nmos", "segment", "TAIL_SLOW", "VSS", 1, 0.13, 1),
    "XMQ6": ("nmos", "segment_p", "TAIL_FAST", "VCP", 1, 0.13, 1),
    "XMN5": ("nmos", "segment_n", "TAIL_FAST", "VCN", 1, 0.13, 1),
    "XMN7": ("nmos", "segment_n", "TAIL_SLOW", "VSS", 1, 0.13, 1),
    "XMA6": ("nmos", "segment_a", "TAIL_FAST", "stack_p", 1, 0.13, 1),
    "XMB5": ("nmos", "segment_b", "TAIL_FAST", "stack_n", 1, 0.13, 1),
    "XMB7": ("nmos", "segment_b", "TAIL_SLOW", "VSS", 1, 0.13, 1),
    "XMK2": ("nmos", "VBN", "VBN", "VSS", 9, 4.48, 1),
    "XMN2": ("nmos", "VCN", "VCN", "switch_n", 12, 2, 2),
    "XMN8": ("nmos", "switch_n", "VDD", "cascode_n", 2, 0.13, 1),
    "XMN3": ("nmos", "cascode_n", "VCN", "VSS", 0.9, 1.9, 1),
    "XMN4": ("nmos", "cascode_n", "segment_n", "VSS", 0.9, 0.95, 1),
    "XMB2": ("nmos", "VABN", "VABN", "stack_n", 2.96, 1, 1),
    "XMB3": ("nmos", "stack_n", "stack_n", "VSS", 0.35, 0.18, 1),
    "XMB4": ("nmos", "stack_n", "segment_b", "VSS", 4, 0.18, 1),

    "XMT3": ("pmos", "VTAIL", "VTAIL", "VDD", 47.08, 1, 4),
    "XMP3": ("pmos", "VBP", "VBP", "VDD", 18.96, 2, 2),
    "XMK1": ("pmos", "VBN", "VBP", "VDD", 18.96, 2, 2),
    "XMN1": ("pmos", "VCN", "VBP", "VDD", 18.96, 2, 2),
    "XMB1": ("pmos", "VABN", "VBP", "VDD", 18.96, 2, 2),
    "XMQ3": ("pmos", "cascode_p", "VCP", "VDD", 1.6, 1.2, 1),
    "XMQ5": ("pmos", "cascode_p", "segment_p", "VDD", 3.2, 1.2, 1),
    "XMQ4": ("pmos", "VCP", "VCP", "switch_p", 7.86, 1, 1),
    "XMQ9": ("pmos", "cascode_p", "VSS", "switch_p", 4, 0.13, 1),
    "XMA3": ("pmos", "stack_p", "stack_p", "VDD", 0.7, 0.26, 1),
    "XMA5": ("pmos", "stack_p", "segment_a", "VDD", 4, 0.2, 1),
    "XMG2": ("pmos", "segment", "TAIL_SLOW", "IREF", 1, 0.13, 1),
    "XMQ7": ("pmos", "segment_p", "TAIL_SLOW", "VCP", 1, 0.13, 1),
    "XMQ8": ("pmos", "segment_p", "TAIL_FAST", "VDD", 1, 0.13, 1),
    "XMN6": ("pmos", "segment_n", "TAIL_SLOW", "VCN", 1, 0.13, 1),
    "XMA7": ("pmos", "segment_a", "TAIL_SLOW", "stack_p", 1, 0.13, 1),
    "XMA8": ("pmos", "segment_a", "TAIL_FAST", "VDD", 1, 0.13, 1),
    "XMB6": ("pmos", "segment_b", "TAIL_SLOW", "stack_n", 1, 0.13, 1),

    # in a well of its own, tied to its source
    "XMA4": ("pmos", "VABP", "VABP", "stack_p", 4.4, 1, 1),
}

# Masters, 1 um / 4 um fingers in five rows of eleven, bottom row first
# Every pair of cells mirrored through the centre holds one device, except the singles,
# which take the cells next to the diode, and the segments' odd fingers on the diagonals.
MASTER_LETTERS = {
    "R": "XMR0", "T": "XMT1", "t": "XMT2", "P": "XMP1", "p": "XMP2", "Q": "XMQ1", "q": "XMQ2",
    "A": "XMA1", "a": "XMA2", "X": "XMT2X", "d": "XMDUMMY",
}
MASTER_ROWS = [
    "pqadaqpXttX",
    "apXtpPatXqa",
    "pXqARRRQdqp",
    "aqXtqTttXpa",
    "XttXpqadaqp",
]
MASTER_TRACKS = ["IREF", "VTAIL", "VBP", "VCP", "VABP", "VSSM", "VSS"]
MASTER_STRAPS = ["IREF", "segment", "VSS"]

NMOS_ROWS = [
    [("XMG1", 1), ("XMG3", 1), ("XMQ6", 1), ("XMN5", 1), ("XMN7", 1), ("XMA6", 1), ("XMB5", 1), ("XMB7", 1)],
    [("XMK2", 1), ("XMN2", 2), ("XMN8", 1), ("XMN3", 1), ("XMN4", 1), ("XMB2", 1), ("XMB3", 1), ("XMB4", 1)],
]
# the VBP mirror common-centroid, its diode XMP3 in the middle
PMOS_ROWS = [
    [("XMB1", 1), ("XMN1", 1), ("XMK1", 1), ("XMP3", 1), ("XMP3", 1), ("XMK1", 1), ("XMN1", 1), ("XMB1", 1)],
    [("XMT3", 1)] * 4,
    [("XMQ3", 1), ("XMQ5", 1), ("XMQ9", 1), ("XMQ4", 1), ("XMA3", 1), ("XMA5", 1)],
    [("XMG2", 1), ("XMQ7", 1), ("XMQ8", 1), ("XMN6", 1), ("XMA7", 1), ("XMA8", 1), ("XMB6", 1)],
]
STACK_ROWS = [[("XMA4", 1)]]

# Switch gate divider, rhigh at w = 0.5 um in equal segments
# 22 segments of XRS1 and 18 of XRS2 (a 9/20 ratio), mirrored about the middle, two shorted dummies at each end.
# Extracted, each internal node of the chains couples to its neighbours, and 107 nodes of 10 um segments
# made every whole-buffer bench two to seven times slower, so the segments are long and few.
SEGMENT_LENGTH, SEGMENT_WIDTH, SEGMENT_PITCH = 27.25, 0.5, 0.8
SEGMENTS = {"XRS1": 22, "XRS2": 18}
RESISTOR_DUMMIES = 2

# Trunk sides, nearest the block first
LEFT = ["VSSM", "IREF", "segment", "VTAIL", "VBP", "VCP", "VABP", "VSW", "TAIL_FAST", "TAIL_SLOW", "VSS"]
RIGHT = ["VBN", "VCN", "VABN", "cascode_n", "segment_n", "stack_n", "segment_b", "cascode_p", "segment_p",
         "stack_p", "segment_a", "VDD"]
NAMES = {"VSSM": "VSS"}
PORTS = ["VDD", "VSS", "IREF", "TAIL_FAST", "TAIL_SLOW", "VTAIL", "VSW", "VBN", "VCP", "VCN", "VABP", "VABN"]

# Nets of one row, joined along their track with no trunk
ROW_NETS = ["switch_p", "switch_n"]

# The replica switch XMQ9 has its gate on VSS in a pMOS row. A Metal3 riser takes it down to the
# nMOS block's top tap strip, at this x (um), so that the VSS trunk keeps its height.
VSS_RISER = -1.0

BLOCK_GAP = 3.0
WELL_GAP = 5.0


def divider_pattern():
    """Segment order left to right: 'A' for XRS1, 'B' for XRS2."""
    half_a, half_b = SEGMENTS["XRS1"] // 2, SEGMENTS["XRS2"] // 2
    half, count_b = [], 0
    for index in range(half_a + half_b):
        if (index + 1) * half_b // (half_a + half_b) > count_b:
            half.append("B")
            count_b += 1
        else:
            half.append("A")
    middle = ["B"] if SEGMENTS["XRS2"] % 2 else []
    return half + middle + half[::-1]


def draw_divider(rows, base):
    """The interleaved divider; returns its top edge and its extent."""
    core = rows.canvas
    pattern = ["D"] * RESISTOR_DUMMIES + divider_pattern() + ["D"] * RESISTOR_DUMMIES
    length = SEGMENT_LENGTH
    x0 = nm(-(len(pattern) - 1) * SEGMENT_PITCH / 2 - SEGMENT_WIDTH / 2) / 1000
    y0 = base + 4.0
    bottom_pad, top_pad = y0 - 0.28, y0 + length + 0.28
    levels = {"A_bottom": y0 - 1.0, "B_bottom": y0 - 1.7, "VSW": y0 - 2.4, "VDD": y0 - 3.1,
              "A_top": y0 + length + 1.0, "B_top": y0 + length + 1.7, "VSS": y0 + length + 2.4}
    # a chain of an even count ends at the bottom, so VSS gets a line there too
    levels["VSS_bottom"] = y0 - 3.8
    centres = []
    for index, kind in enumerate(pattern):
        x = x0 + index * SEGMENT_PITCH
        core.place("rhigh", {"w": f"{SEGMENT_WIDTH:g}u", "l": f"{length:g}u", "b": 0}, x, y0)
        centres.append((kind, x + SEGMENT_WIDTH / 2))

    def drop(x, pad, level):
        core.box(METAL1, x - 0.145, min(pad, level) - 0.145, x + 0.145, max(pad, level) + 0.145)
        core.via1(x, level)

    lines = {}
    for kind in "AB":
        chain = [x for letter, x in centres if letter == kind]
        for index in range(len(chain) - 1):
            side = "top" if index % 2 == 0 else "bottom"
            pad, level = (top_pad, levels[f"{kind}_{side}"]) if side == "top" else (bottom_pad, levels[f"{kind}_{side}"])
            drop(chain[index], pad, level)
            drop(chain[index + 1], pad, level)
            core.box(METAL2, chain[index], level - 0.15, chain[index + 1], level + 0.15)
        far = ("top", top_pad) if len(chain) % 2 else ("bottom", bottom_pad)
        ends = {"A": (("VDD", "VDD", bottom_pad), ("VSW", "VSW", bottom_pad)),
                "B": (("VSW", "VSW", bottom_pad), ("VSS", "VSS" if far[0] == "top" else "VSS_bottom", far[1]))}[kind]
        for x, (net, level, pad) in zip((chain[0], chain[-1]), ends):
            drop(x, pad, levels[level])
            lines.setdefault((net, level), []).append(x)

    # dummies shorted in pairs, their tops on VSS
    dummies = [x for letter, x in centres if letter == "D"]
    for left, right in zip(dummies[0::2], dummies[1::2]):
        core.box(METAL1, left - 0.23, bottom_pad - 0.13, right + 0.23, bottom_pad + 0.13)
        for x in (left, right):
            drop(x, top_pad, levels["VSS"])
            lines.setdefault(("VSS", "VSS"), []).append(x)

    for (net, level), xs in lines.items():
        rows.joins.setdefault(net, []).append((levels[level], 0.3, min(xs) - 0.15, max(xs) + 0.15))
    left = centres[0][1] - 1.0
    right = centres[-1][1] + 1.0
    return levels["VSS"] + 0.6, (left, right)


def draw_row_net(rows, net):
    """A net of one row: its track across the row, with no trunk."""
    joins = rows.joins.pop(net, None)
    if not joins or len({y for y, *_ in joins}) != 1:
        sys.exit(f"net {net} is not in exactly one row")
    for y, width, left, right in joins:
        rows.canvas.box(METAL2, left, y - width / 2, right, y + width / 2)


def draw_vss_riser(rows, straps, strip):
    """The pMOS rows' VSS gate strap taken off the VSS trunk and dropped to the tap strip at y = strip."""
    core = rows.canvas
    if len(straps) != 1:
        sys.exit(f"the pMOS rows have {len(straps)} VSS straps, where the riser expects one")
    del rows.joins["VSS"][-1]
    y, width, left, right = straps[0]
    if not left + 0.3 <= VSS_RISER <= right - 0.3:
        sys.exit(f"the VSS riser at x = {VSS_RISER} misses its strap")
    core.box(METAL2, left, y - width / 2, right, y + width / 2)
    core.via2(VSS_RISER, y)
    # the Metal2 between the two vias is a pad of its own, so it gets the minimum area (M2.d)
    core.via2(VSS_RISER, strip + 0.5)
    core.via1(VSS_RISER, strip + 0.5)
    core.box(METAL2, VSS_RISER - 0.2, strip + 0.3, VSS_RISER + 0.2, strip + 0.7)
    core.box(METAL3, VSS_RISER - 0.2, strip + 0.5, VSS_RISER + 0.2, y)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bauxite_bias.py OUTPUT.gds")
    load_kit()
    core = Canvas("bauxite_bias")
    check_fingers(DEVICES)
    rows = UnitRows(core, DEVICES)

    # divider at the bottom, then the nMOS rows, the pMOS rows and the stack's own well
    divider_top, divider_extent = draw_divider(rows, 0.0)
    masters = [([(MASTER_LETTERS[letter], 1) for letter in row], MASTER_TRACKS, MASTER_STRAPS) for row in MASTER_ROWS]
    n_top, n_extent, n_strips = rows.draw_block("nmos", masters + NMOS_ROWS, divider_top + BLOCK_GAP, 0.0, "VSS")
    gates_on_vss = len(rows.joins["VSS"])
    p_top, p_extent, p_strips = rows.draw_block("pmos", PMOS_ROWS, n_top + BLOCK_GAP, 0.0, "VDD")
    draw_vss_riser(rows, rows.joins["VSS"][gates_on_vss:], n_strips[-1])
    s_top, s_extent, s_strips = rows.draw_block("pmos", STACK_ROWS, p_top + WELL_GAP, 0.0, "stack_p")
    rows.check_fingers()

    left_edge = min(extent[0] for extent in (divider_extent, n_extent, p_extent, s_extent)) - 1.0
    right_edge = max(extent[1] for extent in (divider_extent, n_extent, p_extent, s_extent)) + 1.0
    for net in ROW_NETS:
        draw_row_net(rows, net)
    missing = rows.draw_trunks(LEFT, RIGHT, left_edge, right_edge, PORTS, NAMES)
    if missing:
        sys.exit(f"nets {missing} have no trunk")
    core.write(sys.argv[1])


if __name__ == "__main__":
    main()
