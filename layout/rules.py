#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing measured on a GDS, SG13G2 layers."""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layer/datatype, as in the kit's layers_def.drc
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

LU_B_LIMIT = 20.0

# Ties are grown by a 128-gon inside the circle and the search stops at 0.01 um, so the
# distance printed is high by at most 0.01 um plus 0.03 % (0.016 um at 20 um).
CIRCLE_VERTICES = 128
LU_B_RESOLUTION = 0.01

# Wide-line rules: (rule, width above, parallel run above, minimum space), all in um
# The deck applies the run limit and the 10 um tier to Metal1 as well, and TM2.bR is a recommended rule there.
WIDE_RULES = {
    "metal1": ((8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    "metal2": ((10, 0), [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)]),
    "metal3": ((30, 0), [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)]),
    "metal4": ((50, 0), [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)]),
    "metal5": ((67, 0), [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)]),
    "topmetal2": ((134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
}


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read layout ({str(error).strip()})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no cell in layout")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RuleError(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def circle(radius):
    step = 2 * math.pi / CIRCLE_VERTICES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_VERTICES)])


def latchup_regions(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError(f"cell {cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]}), LU.b cannot be measured")

    # PWell and the derived layers as the kit deck defines them
    digisub = shapes(layout, cell, DIGISUB)
    not_pwell = (shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
                 + (digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))))
    psd = shapes(layout, cell, PSD)
    nact_fet = activ - psd - shapes(layout, cell, NSD_BLOCK) - not_pwell
    ptap = (activ & psd) - not_pwell
    return nact_fet, ptap


def lu_b(layout, cell):
    """Largest distance from any point of N+ Activ in PWell to the nearest ptap, in um."""
    # The kit deck flags only N+ polygons that have no part within 20 um of a tie.
    # We hold every part of the N+ area to 20 um, as the rule text states, which is stricter.
    nact_fet, ptap = latchup_regions(layout, cell)
    nact_fet.merge()
    areas = nact_fet.count()
    if areas == 0:
        return 0, 0.0
    if ptap.is_empty():
        raise RuleError(f"cell {cell.name} has N+ Activ in PWell but no substrate tie, LU.b distance is unbounded")

    def covered(radius):
        return (nact_fet - ptap.minkowski_sum(circle(radius))).is_empty()

    low = 0
    high = (nact_fet + ptap).bbox().enlarged(1, 1).perimeter() // 2
    step = max(1, round(LU_B_RESOLUTION / layout.dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return areas, high * layout.dbu


def open_across(pairs, metal):
    """Edge pairs with a metal-free path across their gap somewhere"""
    pairs = list(pairs.each())
    gaps = db.Region()
    for index, pair in enumerate(pairs):
        gaps.insert(db.PolygonWithProperties(pair.polygon(0), {0: index}))
    free = gaps.not_(metal, db.Region.NoPropertyConstraint)
    kept = {piece.properties()[0] for piece in free.each()
            if piece.touches(pairs[piece.properties()[0]].first)
            and piece.touches(pairs[piece.properties()[0]].second)}
    return [pairs[index] for index in sorted(kept)]


def wide_spaces(layout, cell):
    """Per layer present: (gaps, smallest space, its limit, worst margin, violations), in um."""
    results = {}
    for name, (layer, checks) in WIDE_RULES.items():
        # Drawing layers only, as in the deck
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue
        metal.merge()
        inner = metal.sized(-1)
        # Inductor area is never wide on TopMetal2, as in the deck
        wide_source = metal - shapes(layout, cell, IND) if name == "topmetal2" else metal

        # Gaps wider than twice the largest limit are not reported
        window = round(2 * max(check[3] for check in checks) / layout.dbu)
        gaps = []
        for _, width, run, limit in checks:
            half = round(width / 2 / layout.dbu)
            wide = wide_source.sized(-half).sized(half)
            # The deck's shielding also hides a gap between two wide lines, because the edges a wide
            # part shares with its own line shield it. We check unshielded and drop a gap only when
            # other metal blocks every path across it.
            # The run limit is exclusive, as the deck's extra 0.001 um makes it.
            pairs = metal.separation_check(wide, window, False, db.Region.Euclidian, None,
                                           round(run / layout.dbu) + 1, None, False)
            blocked = pairs.interacting(inner)
            obstacles = metal.interacting(blocked.polygons())
            kept = list(pairs.not_interacting(inner).each())
            kept += open_across(blocked, obstacles)

            # Each gap between two wide lines comes twice, once from either side
            keys = {tuple(sorted((pair.first, pair.second))): pair.distance() for pair in kept}
            gaps += [(space * layout.dbu, limit) for space in keys.values()]

        if not gaps:
            results[name] = (0, None, None, None, 0)
            continue
        space, limit = min(gaps, key=lambda gap: (round(gap[0], 6), -gap[1]))
        margin = min(space - limit for space, limit in gaps)
        violations = sum(1 for space, limit in gaps if space < limit - 1e-9)
        results[name] = (len(gaps), space, limit, margin, violations)
    if not results:
        names = ", ".join(f"{layer[0]}/{layer[1]}" for layer, _ in WIDE_RULES.values())
        raise RuleError(f"cell {cell.name} has no metal ({names}), wide-line spacing cannot be measured")
    return results


def number(value):
    text = f"{value + 0.0:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def figures(layout, cell):
    """(name, value) pairs: counts as int, lengths in um as float"""
    lines = []
    areas, distance = lu_b(layout, cell)
    lines.append(("lu_b_nplus_areas", areas))
    lines.append(("lu_b_max_distance_um", distance))
    lines.append(("lu_b_limit_um", LU_B_LIMIT))

    # Gaps under both limits of a layer count once per rule, as the deck reports them
    violations = 0
    worst = None
    for name, (pairs, space, limit, margin, count) in wide_spaces(layout, cell).items():
        lines.append((f"{name}_wide_space_pairs", pairs))
        if pairs:
            lines.append((f"{name}_wide_space_um", space))
            lines.append((f"{name}_wide_space_limit_um", limit))
            lines.append((f"{name}_wide_space_margin_um", margin))
            worst = margin if worst is None else min(worst, margin)
        violations += count
    lines.append(("wide_space_violations", violations))
    if worst is None:
        lines.append(("wide_space_pairs", 0))
    else:
        lines.append(("wide_space_worst_margin_um", worst))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-line spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--check", action="store_true", help="exit 2 when either rule is broken")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        lines = figures(layout, cell)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {number(value) if isinstance(value, float) else value}")
    if not arguments.check:
        return 0

    values = dict(lines)
    broken = []
    if values["lu_b_max_distance_um"] > LU_B_LIMIT:
        broken.append(f"tie distance (LU.b) violated: {number(values['lu_b_max_distance_um'])} um")
    if values["wide_space_violations"]:
        broken.append(f"wide-line spacing violated: {values['wide_space_violations']} spaces under their limit")
    for message in broken:
        print(f"rules.py: {message}", file=sys.stderr)
    return 2 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
