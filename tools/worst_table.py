"""Worst figure of every row in several sign-off runs, side by side, as an RST list-table.

usage: worst_table.py TITLE=build/.../spec/table.md [TITLE=...]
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


def main(arguments):
    runs = []
    for argument in arguments:
        title, _, path = argument.partition("=")
        if not path:
            raise SystemExit(__doc__)
        runs.append((title, read_table(path)))

    order = []
    for _, rows in runs:
        order += [row for row in rows if row not in order]

    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Row")
    print("     - Limit")
    for title, _ in runs:
        print(f"     - {title}")
    for row in order:
        limit = next(rows[row][0] for _, rows in runs if row in rows)
        unit = next(rows[row][2] for _, rows in runs if row in rows)
        if unit == "Hz":
            limit = limit.replace("1000000", "1 MHz").replace("8000000", "8 MHz")
        print(f"   * - {row}")
        print(f"     - {limit} {unit if unit != 'Hz' else ''}".rstrip())
        for _, rows in runs:
            print(f"     - {figure(rows.get(row))}")


if __name__ == "__main__":
    main(sys.argv[1:])
