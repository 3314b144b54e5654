import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import rules  # noqa: E402

ACTIV, PSD, NWELL, METAL1, METAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)
CELL = "bauxite_input"


def write_gds(path, shapes):
    """shapes: (layer, (x0, y0, x1, y1)) in um, drawn in the order given"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes):
    return rules.load(str(write_gds(tmp_path / "case.gds", shapes)))


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, check=False)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


# Tie 1 um wide at x = 0 to 1, height 10 um
TIE = [(ACTIV, (0, 0, 1, 10)), (PSD, (-0.1, -0.1, 1.1, 10.1))]


def nplus(far_edge):
    return (ACTIV, (far_edge - 1, 0, far_edge, 10))


def wide_case(tmp_path, layer, boxes):
    layout, cell = measure(tmp_path, [(layer, box) for box in boxes])
    name = {METAL1: "metal1", METAL2: "metal2"}[layer]
    return rules.wide_spaces(layout, cell)[name]


# LU.b
@pytest.mark.parametrize("distance", [15.0, 25.0])
def test_lu_b_distance(tmp_path, distance):
    layout, cell = measure(tmp_path, TIE + [nplus(1 + distance)])
    areas, measured = rules.lu_b(layout, cell)
    assert areas == 1
    assert measured == pytest.approx(distance, abs=0.05)


def test_lu_b_script_over_limit(tmp_path):
    path = write_gds(tmp_path / "far.gds", TIE + [nplus(26), (METAL1, (0, 20, 2, 22))])
    result = run(path, "--cell", CELL)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["lu_b_nplus_areas"] == "1"
    assert figures["lu_b_limit_um"] == "20"
    assert 24.95 < float(figures["lu_b_max_distance_um"]) < 25.05
    assert figures["metal1_wide_space_pairs"] == "0"
    assert figures["wide_space_violations"] == "0"
    assert figures["wide_space_pairs"] == "0"


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    layout, cell = measure(tmp_path, TIE + [nplus(6), nplus(40), (NWELL, (38, -1, 41, 11))])
    areas, measured = rules.lu_b(layout, cell)
    assert areas == 1
    assert measured == pytest.approx(5.0, abs=0.05)


def test_lu_b_no_nplus(tmp_path):
    layout, cell = measure(tmp_path, TIE + [nplus(40), (NWELL, (38, -1, 41, 11))])
    assert rules.lu_b(layout, cell) == (0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_worst_area(tmp_path, order):
    layout, cell = measure(tmp_path, TIE + [nplus(11), nplus(19)][::order])
    areas, measured = rules.lu_b(layout, cell)
    assert areas == 2
    assert measured == pytest.approx(18.0, abs=0.05)


# Wide-line spacing
@pytest.mark.parametrize("space, violations", [(0.20, 1), (0.25, 0)])
def test_metal1_wide(tmp_path, space, violations):
    gaps, smallest, limit, margin, count = wide_case(
        tmp_path, METAL1, [(0, 0, 0.5, 2), (0.5 + space, 0, 1 + space, 2)])
    assert gaps == 1
    assert smallest == pytest.approx(space)
    assert limit == pytest.approx(0.22)
    assert margin == pytest.approx(space - 0.22)
    assert count == violations


def test_metal1_narrow_is_not_wide(tmp_path):
    assert wide_case(tmp_path, METAL1, [(0, 0, 0.2, 2), (0.4, 0, 0.6, 2)])[0] == 0


def test_metal1_short_run_is_not_checked(tmp_path):
    assert wide_case(tmp_path, METAL1, [(0, 0, 0.5, 0.8), (0.7, 0, 1.2, 0.8)])[0] == 0


@pytest.mark.parametrize("space, violations", [(0.5, 1), (0.7, 0)])
def test_metal2_very_wide(tmp_path, space, violations):
    gaps, smallest, limit, margin, count = wide_case(
        tmp_path, METAL2, [(0, 0, 12, 12), (12 + space, 0, 24 + space, 12)])
    assert smallest == pytest.approx(space)
    assert limit == pytest.approx(0.6)
    assert margin == pytest.approx(space - 0.6)
    assert count == violations


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_smallest_space(tmp_path, order):
    boxes = [(-0.71, 0, -0.21, 2), (0, 0, 0.5, 2), (0.75, 0, 1.25, 2)]
    gaps, smallest, limit, margin, count = wide_case(tmp_path, METAL1, boxes[::order])
    assert gaps == 2
    assert smallest == pytest.approx(0.21)
    assert count == 1


def test_script_figures(tmp_path):
    shapes = TIE + [nplus(16), (METAL1, (0, 20, 0.5, 22)), (METAL1, (0.7, 20, 1.2, 22)),
                    (METAL2, (0, 30, 12, 42)), (METAL2, (12.5, 30, 24.5, 42))]
    result = run(write_gds(tmp_path / "all.gds", shapes))
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert 14.95 < float(figures["lu_b_max_distance_um"]) < 15.05
    assert figures["metal1_wide_space_um"] == "0.2"
    assert figures["metal1_wide_space_limit_um"] == "0.22"
    assert figures["metal2_wide_space_margin_um"] == "-0.1"
    assert figures["wide_space_violations"] == "2"
    assert figures["wide_space_worst_margin_um"] == "-0.1"
    assert "wide_space_pairs" not in figures


# Check mode
def test_check_passes_clean(tmp_path):
    shapes = TIE + [nplus(16), (METAL1, (0, 20, 0.5, 22)), (METAL1, (0.75, 20, 1.25, 22))]
    result = run(write_gds(tmp_path / "clean.gds", shapes), "--check")
    assert result.returncode == 0, result.stderr
    assert printed(result)["wide_space_violations"] == "0"


@pytest.mark.parametrize("shapes, message", [
    (TIE + [nplus(26), (METAL1, (0, 20, 2, 22))], "tie distance"),
    (TIE + [nplus(16), (METAL1, (0, 20, 0.5, 22)), (METAL1, (0.7, 20, 1.2, 22))], "wide-line spacing"),
])
def test_check_fails_broken_rule(tmp_path, shapes, message):
    result = run(write_gds(tmp_path / "broken.gds", shapes), "--check")
    assert result.returncode == 2
    assert message in result.stderr
    assert "lu_b_max_distance_um" in printed(result)


# Failures
def missing(path):
    return path


def empty(path):
    path.write_bytes(b"")
    return path


def garbled(path):
    generator = random.Random(20240)
    path.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    return path


@pytest.mark.parametrize("make", [missing, empty, garbled])
def test_unreadable(tmp_path, make):
    result = run(make(tmp_path / "case.gds"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_no_tie(tmp_path):
    result = run(write_gds(tmp_path / "notie.gds", [nplus(10), (METAL1, (0, 20, 2, 22))]))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no substrate tie" in result.stderr


def test_no_activ(tmp_path):
    result = run(write_gds(tmp_path / "noactiv.gds", [(METAL1, (0, 20, 2, 22))]))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no Activ" in result.stderr


def test_no_such_cell(tmp_path):
    result = run(write_gds(tmp_path / "cell.gds", TIE + [nplus(5), (METAL1, (0, 20, 2, 22))]),
                 "--cell", "nokit")
    assert result.returncode != 0
    assert result.stdout == ""


# Kit PCells, which must be present
def test_kit_nmos_and_tie(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    assert kit.is_dir(), f"kit not found at {kit}"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    nmos = layout.create_cell("nmos", "SG13_dev", {"w": "10u", "l": "1u", "ng": 2})
    tie = layout.create_cell("ptap1", "SG13_dev", {})
    top.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(18.06, 0))))
    path = tmp_path / "kit.gds"
    layout.write(str(path))

    # nmos Activ spans (0, 0; 3.06, 5) and the tie (18.06, 0; 18.84, 0.78)
    result = run(path, "--cell", CELL)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["lu_b_nplus_areas"] == "1"
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx((18.06**2 + 4.22**2) ** 0.5, abs=0.05)
    assert figures["metal1_wide_space_pairs"] == "0"
