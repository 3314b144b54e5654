"""Worst figure of every row in several sign-off runs, side by side, as an RST list-table.

usage: worst_table.py [--keep FILE.rst] TITLE=build/.../spec/table.md [TITLE=...]

--keep takes the columns of the first worst-figure table in FILE.rst, as this script wrote it
earlier, and puts the new runs beside them, for runs whose spec tables are no longer at hand.
"""
import sys
from pathlib import Path


def read_table(path):
    rows = {}
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"{path}: not a signoff spec table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise SystemExit(f"{path}: unparsed line: {line}")
        row, limit, worst, unit, where = cells[:5]
        rows[row.replace("\\|", "|")] = (limit, worst, unit, where)
    return rows


def figure(entry):
    if entry is None:
        return "(not in this run)"
    _, worst, unit, where = entry
    if worst in ("", "-"):
        return "no value"
    value = float(worst)
    if unit == "Hz":
        value, unit = value / 1e6, "MHz"
    text = f"{value:.4g} {unit}".strip()
    return f"{text} ({where})"


def read_kept(path):
    """The columns of the first list-table under a 'Worst figure' heading: [(title, {row: figure text})]."""
    lines = Path(path).read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("Worst figure")), None)
    if start is None:
        raise SystemExit(f"{path}: no worst-figure table")
    rows, inside = [], False
    for line in lines[start:]:
        if line.startswith(".. list-table::"):
            inside = True
        elif inside and line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif inside and line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):])
        elif inside and rows and line and not line.startswith(" "):
            break
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise SystemExit(f"{path}: the worst-figure table has rows of unequal length")
    titles = rows[0][2:]
    limits = {row[0]: row[1] for row in rows[1:]}
    return limits, [(title, {row[0]: row[2 + index] for row in rows[1:]}) for index, title in enumerate(titles)]


def main(arguments):
    kept_limits, kept = {}, []
    if arguments[:1] == ["--keep"]:
        if len(arguments) < 2:
            raise SystemExit(__doc__)
        kept_limits, kept = read_kept(arguments[1])
        arguments = arguments[2:]
    runs = []
    for argument in arguments:
        title, _, path = argument.partition("=")
        if not path:
            raise SystemExit(__doc__)
        runs.append((title, read_table(path)))

    order = list(kept_limits)
    for _, rows in runs:
        order += [row for row in rows if row not in order]

    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Row")
    print("     - Limit")
    for title, _ in kept + runs:
        print(f"     - {title}")
    for row in order:
        if row in kept_limits:
            limit = kept_limits[row]
        else:
            limit = next(rows[row][0] for _, rows in runs if row in rows)
            unit = next(rows[row][2] for _, rows in runs if row in rows)
            if unit == "Hz":
                limit = limit.replace("1000000", "1 MHz").replace("8000000", "8 MHz")
            limit = f"{limit} {unit if unit != 'Hz' else ''}".rstrip()
        print(f"   * - {row}")
        print(f"     - {limit}")
        for _, figures in kept:
            print(f"     - {figures.get(row, '(not in this run)')}")
        for _, rows in runs:
            print(f"     - {figure(rows.get(row))}")


if __name__ == "__main__":
    main(sys.argv[1:])
