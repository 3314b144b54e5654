"""gm and offset figures from the sweeps that the gm and offset benches write."""

import math

# The sweep's scale is v(inp), behind a 1 kOhm source resistor, so its ends land inside the asked
# levels by the input current's drop as well as ngspice's rounding. The input swap's junctions leak
# about 12 nA at ff_hot, 12 uV there; 0.1 mV allows 100 nA.
END_TOLERANCE = 1e-4


class MeasureError(Exception):
    pass


def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: {text!r} is not a finite number")
    return value


def read_sweep(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # Header of vector names
    header_number, names = rows[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}:{header_number}: no header of vector names (wr_vecnames unset?)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_number}: repeated vector name in {' '.join(names)}")

    if len(rows) == 1:
        raise MeasureError(f"{path}: no data rows")

    columns = {name: [] for name in names}
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        for name, field in zip(names, fields):
            columns[name].append(_number(field, path, number))

    sweep = columns[names[0]]
    steps = [b - a for a, b in zip(sweep, sweep[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasureError(f"{path}: sweep column {names[0]} is not strictly monotonic")
    return columns


def _pair(x, y, x_name, y_name):
    x = list(x)
    y = list(y)
    if len(x) != len(y):
        raise MeasureError(f"{len(x)} values of {x_name} against {len(y)} of {y_name}")
    for value in x + y:
        if not math.isfinite(value):
            raise MeasureError(f"{value} in {x_name} or {y_name} is not a finite number")
    return x, y


def gm_variation_pct(vcm, gm, low=None, high=None):
    vcm, gm = _pair(vcm, gm, "vcm", "gm")
    chosen = [g for v, g in zip(vcm, gm)
              if (low is None or v >= low) and (high is None or v <= high)]
    if len(chosen) < 2:
        raise MeasureError(f"{len(chosen)} gm points between {low} and {high} V, at least 2 needed")
    smallest = min(chosen)
    if smallest <= 0:
        raise MeasureError(f"gm falls to {smallest}, so its variation has no meaning")
    return 100 * (max(chosen) - smallest) / smallest


def offset_at(level, vin, vos):
    vin, vos = _pair(vin, vos, "vin", "vos")
    for index, (x0, x1) in enumerate(zip(vin, vin[1:])):
        if min(x0, x1) <= level <= max(x0, x1):
            if x1 == x0:
                return vos[index]
            return vos[index] + (vos[index + 1] - vos[index]) * (level - x0) / (x1 - x0)
    if len(vin) == 1 and vin[0] == level:
        return vos[0]
    raise MeasureError(f"{level} V is outside the sweep")


def offset_shift(vin, vos, low, high):
    vin, vos = _pair(vin, vos, "vin", "vos")
    if not vin:
        raise MeasureError("empty sweep")
    if low > high:
        raise MeasureError(f"range {low} to {high} V is reversed")
    if min(vin) > low + END_TOLERANCE or max(vin) < high - END_TOLERANCE:
        raise MeasureError(f"sweep {min(vin)} to {max(vin)} V does not reach {low} to {high} V")
    inside = [o for v, o in zip(vin, vos)
              if low - END_TOLERANCE <= v <= high + END_TOLERANCE]
    return max(inside) - min(inside)


def worst(figures, largest=True):
    if not figures:
        raise MeasureError("no figures to choose from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {value} is not a finite number")
    pick = max if largest else min
    name = pick(figures, key=figures.__getitem__)
    return name, figures[name]
