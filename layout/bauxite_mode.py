# Builds the BAUXITE-SPAN mode complements layout: python3 layout/bauxite_mode.py build/gds/bauxite_mode.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Canvas, UnitRows, check_fingers, load_kit  # noqa: E402

# Devices
# name: type, drain, gate, source, total W (um), L (um), fingers
DEVICES = {
    "XMT1": ("nmos", "TAIL_SLOW", "TAIL_FAST", "VSS", 0.5, 0.13, 1),
    "XMC1": ("nmos", "COMP_SLOW", "COMP_FAST", "VSS", 0.5, 0.13, 1),
    "XMT2": ("pmos", "TAIL_SLOW", "TAIL_FAST", "VDD", 1, 0.13, 1),
    "XMC2": ("pmos", "COMP_SLOW", "COMP_FAST", "VDD", 1, 0.13, 1),
}
NMOS_ROWS = [[("XMT1", 1), ("XMC1", 1)]]
PMOS_ROWS = [[("XMT2", 1), ("XMC2", 1)]]

# Trunk sides, inputs left and outputs right
LEFT = ["TAIL_FAST", "COMP_FAST", "VSS"]
RIGHT = ["TAIL_SLOW", "COMP_SLOW", "VDD"]
PORTS = ["VDD", "VSS", "TAIL_FAST", "COMP_FAST", "TAIL_SLOW", "COMP_SLOW"]

BLOCK_GAP = 3.0


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bauxite_mode.py OUTPUT.gds")
    load_kit()
    core = Canvas("bauxite_mode")
    check_fingers(DEVICES)
    rows = UnitRows(core, DEVICES)

    n_top, n_extent, _ = rows.draw_block("nmos", NMOS_ROWS, 0.0, 0.0, "VSS")
    p_top, p_extent, _ = rows.draw_block("pmos", PMOS_ROWS, n_top + BLOCK_GAP, 0.0, "VDD")
    rows.check_fingers()

    left_edge = min(n_extent[0], p_extent[0]) - 1.0
    right_edge = max(n_extent[1], p_extent[1]) + 1.0
    missing = rows.draw_trunks(LEFT, RIGHT, left_edge, right_edge, PORTS, pitch=1.6, offset=1.5)
    if missing:
        sys.exit(f"nets {missing} have no trunk")
    core.write(sys.argv[1])


if __name__ == "__main__":
    main()
