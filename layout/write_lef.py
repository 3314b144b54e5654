#!/usr/bin/env python3
"""LEF 5.8 abstract of a drawn block: its ports as pins on their labelled metal, every other piece of metal as OBS."""

import argparse
import os
import re
import sys

import klayout.db as db

# LEF name, GDS layer of the metal and of the cut below it, as in the kit's layer table
METALS = [
    ("Metal1", 8, None),
    ("Metal2", 10, 19),
    ("Metal3", 30, 29),
    ("Metal4", 50, 49),
    ("Metal5", 67, 66),
    ("TopMetal1", 126, 125),
    ("TopMetal2", 134, 133),
]
DRAWING, RESISTOR = 0, 29
MIM = (36, 0)


def subcircuit_ports(path):
    """(name, ports) of the file's own .subckt, continuation lines joined"""
    text = re.sub(r"\n\+", " ", open(path).read())
    found = {line.split()[1]: [word for word in line.split()[2:] if "=" not in word]
             for line in text.splitlines() if re.match(r"\s*\.subckt\s+\S", line, re.I)}
    stem = os.path.splitext(os.path.basename(path))[0]
    if stem in found:
        return stem, found[stem]
    if len(found) == 1:
        return next(iter(found.items()))
    sys.exit(f"{path}: expected one .subckt or one named {stem}, found {sorted(found) or 'none'}")


def trace(layout, top):
    """LayoutToNetlist over the metals and vias, with {LEF name: traced metal}"""
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(number, datatype=DRAWING):
        return tracer.make_layer(layout.layer(number, datatype))

    wires, below = {}, None
    for name, number, cut in METALS:
        wires[name] = drawn(number) - drawn(number, RESISTOR)
        tracer.register(wires[name], name)
        tracer.connect(wires[name])
        if cut is not None:
            vias = drawn(cut)
            if name == "TopMetal1":
                # As in the kit's LVS rules, a TopVia1 over a MIM plate contacts the plate, not the Metal5 below it.
                vias = vias - drawn(*MIM)
                tracer.register(vias, "TopVia1 off MIM")
            tracer.connect(vias)
            tracer.connect(vias, below)
            tracer.connect(vias, wires[name])
        below = wires[name]
    tracer.extract_netlist()
    return tracer, wires


def port_metal(layout, top, tracer, wires, ports, joined):
    """{port: [{LEF name: Region}, one dict per separately labelled piece]}"""
    layer_names = {number: name for name, number, _ in METALS}
    labels = {}
    for index in layout.layer_indexes():
        number = layout.get_info(index).layer
        for shape in top.shapes(index).each():
            if shape.is_text() and number in layer_names:
                labels.setdefault(shape.text_string.upper(), []).append((layer_names[number], shape.text_pos))

    found = {}
    for port in ports:
        if port.upper() not in labels:
            sys.exit(f"port {port} has no label on metal in the top cell {top.name}")
        pieces = {}
        for layer, point in labels[port.upper()]:
            net = tracer.probe_net(wires[layer], point)
            if net is None:
                sys.exit(f"the {layer} label of {port} at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) lies on no {layer}")
            piece = pieces.setdefault(net.cluster_id, {})
            piece[layer] = piece.get(layer, db.Region()) + tracer.shapes_of_net(net, wires[layer], True)
        if len(pieces) > 1 and port.upper() not in joined:
            sys.exit(f"the labels of {port} lie on {len(pieces)} nets that are not connected")
        found[port] = list(pieces.values())
    return found


def shapes(region, dbu, indent):
    lines = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox().to_dtype(dbu)
                lines.append(f"{indent}RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
            else:
                points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in piece.each_point())
                lines.append(f"{indent}POLYGON {points} ;")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("spice", help="the block's netlist; its .subckt names the top cell and orders the pins")
    parser.add_argument("lef")
    parser.add_argument("--joined", action="append", default=[], metavar="PORT",
                        help="a port drawn in labelled pieces that the level above joins")
    args = parser.parse_args()

    name, ports = subcircuit_ports(args.spice)
    if stray := {port.upper() for port in args.joined} - {port.upper() for port in ports}:
        sys.exit(f"--joined names no port of {name}: {' '.join(sorted(stray))}")
    layout = db.Layout()
    layout.read(args.gds)
    if not layout.has_cell(name):
        sys.exit(f"{args.gds} has no cell {name}")
    top, dbu = layout.cell(name), layout.dbu
    tracer, wires = trace(layout, top)
    pins = port_metal(layout, top, tracer, wires, ports, {port.upper() for port in args.joined})

    # The shapes keep the GDS coordinates and ORIGIN puts the placement point at the lower left.
    outline = top.dbbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} ;",
             f"  ORIGIN {-outline.left:.3f} {-outline.bottom:.3f} ;",
             f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;"]

    # Pins
    for port in ports:
        direction = {"VDD": "INOUT", "VSS": "INOUT", "OUT": "OUTPUT"}.get(port.upper(), "INPUT")
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(port.upper(), "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for piece in pins[port]:
            lines.append("    PORT")
            for layer, region in piece.items():
                lines += [f"      LAYER {layer} ;", *shapes(region, dbu, "        ")]
            lines.append("    END")
        lines.append(f"  END {port}")

    # Obstructions
    obstructions = []
    for layer, number, _ in METALS:
        rest = db.Region(top.begin_shapes_rec(layout.layer(number, DRAWING)))
        for piece in (piece for port in ports for piece in pins[port]):
            rest -= piece.get(layer, db.Region())
        if not rest.is_empty():
            obstructions += [f"    LAYER {layer} ;", *shapes(rest, dbu, "      ")]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]

    os.makedirs(os.path.dirname(os.path.abspath(args.lef)), exist_ok=True)
    with open(args.lef, "w") as lef:
        lef.write("\n".join(lines))
    print(f"{args.lef}: {name}, {outline.width():.3f} x {outline.height():.3f} um, {len(ports)} pins")


if __name__ == "__main__":
    main()
