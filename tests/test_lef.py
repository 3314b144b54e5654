import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "write_lef.py"
SPICE = ROOT / "tests" / "cases" / "lef_block.spice"

METAL1, METAL2, METAL3, METAL5, TOPMETAL1 = 8, 10, 30, 67, 126
VIA1, TOPVIA1, MIM = (19, 0), (125, 0), (36, 0)
LABEL = 25

# One box and label per port, on Metal1 to Metal3, with its lower left at (-2, -1)
PORTS = {
    "VDD": (METAL1, (-2, 8, 10, 9)),
    "VSS": (METAL1, (-2, -1, 10, 0)),
    "IN": (METAL2, (0, 2, 1, 6)),
    "OUT": (METAL3, (6, 2, 7, 6)),
}


def write_gds(path, ports, shapes=()):
    """ports: {name: [(metal, box), ...]}, each box labelled at its centre; shapes: ((layer, datatype), box) unlabelled"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lef_block")
    for name, boxes in ports.items():
        for metal, box in boxes:
            box = db.DBox(*box)
            cell.shapes(layout.layer(metal, 0)).insert(box)
            cell.shapes(layout.layer(metal, LABEL)).insert(db.DText(name, box.center().x, box.center().y))
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(tmp_path, ports, shapes=(), *options):
    gds = write_gds(tmp_path / "lef_block.gds", ports, shapes)
    lef = tmp_path / "lef_block.lef"
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(SPICE), str(lef), *options],
                            capture_output=True, text=True, check=False)
    return result, lef.read_text() if result.returncode == 0 else ""


def pins(text):
    """{pin: [[LEF layer, ...] per PORT]}"""
    return {name: [re.findall(r"LAYER (\w+) ;", port) for port in re.findall(r"(?s)PORT(.*?)\n    END", body)]
            for name, body in re.findall(r"(?s)\n  PIN (\w+)\n(.*?)\n  END \1", text)}


def obstructions(text):
    body = re.search(r"(?s)\n  OBS\n(.*?)\n  END\n", text)[1]
    return re.findall(r"LAYER (\w+) ;", body)


def test_size_and_origin(tmp_path):
    result, text = run(tmp_path, {name: [port] for name, port in PORTS.items()})
    assert result.returncode == 0, result.stderr
    assert "SIZE 12.000 BY 10.000 ;" in text
    assert "ORIGIN 2.000 1.000 ;" in text
    assert "CLASS BLOCK ;" in text and "FOREIGN lef_block ;" in text


def test_pins_in_port_order_on_their_label_layers(tmp_path):
    result, text = run(tmp_path, {name: [port] for name, port in PORTS.items()})
    assert result.returncode == 0, result.stderr
    assert list(pins(text)) == ["VDD", "VSS", "IN", "OUT"]
    assert pins(text) == {"VDD": [["Metal1"]], "VSS": [["Metal1"]], "IN": [["Metal2"]], "OUT": [["Metal3"]]}
    assert re.search(r"PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;", text)
    assert re.search(r"PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;", text)
    assert re.search(r"PIN IN\n    DIRECTION INPUT ;\n    USE SIGNAL ;", text)
    assert re.search(r"PIN OUT\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;", text)


def test_other_metal_goes_to_obs(tmp_path):
    # A Metal1 landing under IN, joined by a via, and a loose Metal3 box
    shapes = [((METAL1, 0), (0, 2, 1, 3)), (VIA1, (0.4, 2.4, 0.6, 2.6)), ((METAL3, 0), (2, 2, 3, 6))]
    result, text = run(tmp_path, {name: [port] for name, port in PORTS.items()}, shapes)
    assert result.returncode == 0, result.stderr
    assert pins(text)["IN"] == [["Metal2"]]
    assert obstructions(text) == ["Metal1", "Metal3"]
    assert "RECT 0.000 2.000 1.000 3.000 ;" in text and "RECT 2.000 2.000 3.000 6.000 ;" in text


def test_port_without_label_stops(tmp_path):
    ports = {name: [port] for name, port in PORTS.items() if name != "OUT"}
    result, _ = run(tmp_path, ports, [((METAL3, 0), PORTS["OUT"][1])])
    assert result.returncode != 0
    assert "port OUT has no label" in result.stderr


def test_split_port_stops_unless_joined(tmp_path):
    ports = {name: [port] for name, port in PORTS.items()}
    ports["VSS"] = [PORTS["VSS"], (METAL1, (-2, 10, 10, 11))]
    result, _ = run(tmp_path, ports)
    assert result.returncode != 0
    assert "the labels of VSS lie on 2 nets that are not connected" in result.stderr

    result, text = run(tmp_path, ports, (), "--joined", "VSS")
    assert result.returncode == 0, result.stderr
    assert pins(text)["VSS"] == [["Metal1"], ["Metal1"]]


def test_topvia1_on_mim_joins_nothing(tmp_path):
    # OUT labelled on a Metal5 plate and on TopMetal1, whose only via lies over the MIM
    ports = {name: [port] for name, port in PORTS.items()}
    ports["OUT"] = [(METAL5, (4, 2, 8, 6)), (TOPMETAL1, (4, 2, 8, 6))]
    shapes = [(MIM, (4.5, 2.5, 7.5, 5.5)), (TOPVIA1, (5.5, 3.5, 6.5, 4.5))]
    result, _ = run(tmp_path, ports, shapes)
    assert result.returncode != 0
    assert "the labels of OUT lie on 2 nets that are not connected" in result.stderr


def test_no_obs_without_other_metal(tmp_path):
    result, text = run(tmp_path, {name: [port] for name, port in PORTS.items()})
    assert result.returncode == 0, result.stderr
    assert "OBS" not in text
