import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from exlatch import lef, template

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CASE_SCRIPT = CASES / "make_lef_case.py"

spec = importlib.util.spec_from_file_location("make_lef_case", CASE_SCRIPT)
case = importlib.util.module_from_spec(spec)
spec.loader.exec_module(case)

DIRECTIONS = {"A": "input"}


def parse(text):
    """Macro header fields, pins and obstructions of a one-macro LEF."""
    macro = {"pins": {}, "obs": {}}
    pin = None
    section = None
    layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key in ("SIZE", "SITE", "CLASS", "SYMMETRY", "ORIGIN", "FOREIGN") and pin is None and section is None:
            macro[key] = " ".join(words[1:])
        elif key == "PIN":
            pin = words[1]
            macro["pins"][pin] = {"rects": {}}
        elif key == "OBS":
            section = "obs"
        elif key in ("USE", "DIRECTION", "SHAPE") and pin:
            macro["pins"][pin][key] = words[1]
        elif key == "LAYER" and (pin or section):
            layer = words[1]
        elif key == "RECT":
            rect = tuple(float(value) for value in words[1:5])
            target = macro["obs"] if section == "obs" else macro["pins"][pin]["rects"]
            target.setdefault(layer, []).append(rect)
        elif key == "POLYGON":
            raise AssertionError("the case is rectilinear, a POLYGON was not expected")
        elif key == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif key == "END" and len(words) == 1 and section == "obs":
            section = None
    return macro


def region(rects):
    result = db.Region()
    for left, bottom, right, top in rects:
        result.insert(db.Box(*(round(value * 1000) for value in (left, bottom, right, top))))
    return result.merged()


def drawn(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(case.CELL)
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.fixture
def good(tmp_path):
    gds = case.draw(str(tmp_path / "case.gds"))
    out = tmp_path / "case.lef"
    lef.write_lef(gds, case.CELL, str(out), "core", DIRECTIONS, "ihp-sg13g2")
    return gds, out.read_text()


# ABSTRACT OF THE CASE

def test_header(good):
    _, text = good
    macro = parse(text)
    assert macro["SIZE"] == "1.920 BY 7.560"
    assert macro["SITE"] == template.SITE_NAME
    assert macro["CLASS"] == "CORE"
    assert macro["SYMMETRY"] == "X Y"
    assert "DATABASE MICRONS 1000" in text
    assert text.rstrip().endswith("END LIBRARY")


def test_pins(good):
    _, text = good
    pins = parse(text)["pins"]
    assert sorted(pins) == ["A", "VDD", "VSS"]
    assert sorted(pins["A"]["rects"]) == ["Metal1"]
    assert (region(pins["A"]["rects"]["Metal1"]) ^ region([case.A_BAR, case.A_STUB])).is_empty()
    assert (pins["A"]["USE"], pins["A"]["DIRECTION"]) == ("SIGNAL", "INPUT")
    assert pins["VDD"]["rects"] == {"Metal1": [(0.0, 7.34, 1.92, 7.78)]}
    assert pins["VSS"]["rects"] == {"Metal1": [(0.0, -0.22, 1.92, 0.22)]}
    assert (pins["VDD"]["USE"], pins["VDD"]["DIRECTION"], pins["VDD"]["SHAPE"]) == ("POWER", "INOUT", "ABUTMENT")
    assert (pins["VSS"]["USE"], pins["VSS"]["DIRECTION"], pins["VSS"]["SHAPE"]) == ("GROUND", "INOUT", "ABUTMENT")


def test_internal_label_is_no_pin(good):
    _, text = good
    assert "n0" not in parse(text)["pins"]
    assert "PIN n0" not in text


def test_all_metal_is_pin_or_obs(good):
    gds, text = good
    macro = parse(text)
    for name, layer in (("Metal1", (8, 0)), ("Metal2", (10, 0))):
        rects = list(macro["obs"].get(name, []))
        for pin in macro["pins"].values():
            rects += pin["rects"].get(name, [])
        metal = drawn(gds, layer)
        assert not metal.is_empty()
        assert (metal - region(rects)).is_empty(), name


def test_obs_layers(good):
    gds, text = good
    obs = parse(text)["obs"]
    assert sorted(obs) == ["Metal1", "Metal2"]
    assert (region(obs["Metal2"]) ^ drawn(gds, (10, 0))).is_empty()
    metal1 = region(obs["Metal1"])
    inner = region([case.INNER_M1]).moved(1500, 5000)
    assert (inner - metal1).is_empty()
    assert (metal1 & region([case.A_BAR, case.A_STUB])).is_empty()


def test_diagonal_obs_is_polygon(tmp_path):
    gds = case.draw(str(tmp_path / "case.gds"), diagonal=True)
    text = lef.abstract(gds, case.CELL, "core", DIRECTIONS)
    polygons = [line.split()[1:-1] for line in text.splitlines() if line.strip().startswith("POLYGON")]
    assert len(polygons) == 1
    values = [float(value) for value in polygons[0]]
    points = db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in zip(values[::2], values[1::2])])
    expected = db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in case.M2_DIAGONAL])
    assert (db.Region(points) ^ db.Region(expected)).is_empty()


def test_site_lef(tmp_path):
    out = tmp_path / "site.lef"
    result = subprocess.run([sys.executable, "-m", "exlatch.lef", "--site", str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == template.site_lef()


def test_command_line(tmp_path):
    gds = case.draw(str(tmp_path / "case.gds"))
    out = tmp_path / "case.lef"
    result = subprocess.run([sys.executable, "-m", "exlatch.lef", gds, case.CELL, str(out),
                             "--class", "core", "--kit", "ihp-sg13g2", "--symbol", str(CASES / "lef_case.sym")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert parse(out.read_text())["pins"]["A"]["DIRECTION"] == "INPUT"


# PORTS OF WHOLE NETS

def test_port_takes_the_whole_net(tmp_path):
    gds = case.draw_nets(str(tmp_path / "nets.gds"))
    macro = parse(lef.abstract(gds, case.NET_CELL, "core", DIRECTIONS))
    port = region(macro["pins"]["A"]["rects"]["Metal1"])
    net = region([case.A_BAR, case.A_STUB_LOW, case.A_POLY_M1, case.A_VIA_M1, case.A_DIFF_M1])
    assert (port ^ net).is_empty()
    assert sorted(macro["pins"]["A"]["rects"]) == ["Metal1"]

    # the other side of the gate, the rail's stub and n0 stay OBS, and so does A's own Metal2
    assert (region(macro["obs"]["Metal1"]) ^ region([case.B_M1, case.RAIL_STUB, case.N0_NET_WIRE])).is_empty()
    assert (region(macro["obs"]["Metal2"]) ^ region([case.A_M2])).is_empty()
    assert macro["pins"]["VSS"]["rects"] == {"Metal1": [(0.0, -0.22, 1.92, 0.22)]}


def test_pins_on_one_net(tmp_path):
    gds = case.draw_nets(str(tmp_path / "nets.gds"), b_pin=True)
    with pytest.raises(lef.LefError, match="pins A and B are on one net"):
        lef.abstract(gds, case.NET_CELL, "core", {"A": "input", "B": "input"})


def test_pin_on_a_rail(tmp_path):
    gds = case.draw_nets(str(tmp_path / "nets.gds"), to_rail=True)
    with pytest.raises(lef.LefError, match="pins A and VSS are on one net"):
        lef.abstract(gds, case.NET_CELL, "core", DIRECTIONS)


# DIRECTIONS FROM THE SYMBOL

def test_directions_from_symbol():
    assert lef.read_directions(str(CASES / "lef_case.sym")) == {"A": "input"}
    symbol = ROOT / "cells" / "exl_dicelat_1" / "exl_dicelat_1.sym"
    assert lef.read_directions(str(symbol)) == {"D": "input", "GATE": "input", "Q": "output"}


@pytest.mark.parametrize("symbol, message", [
    ("lef_case_nodir.sym", "pin A has no dir"),
    ("lef_case_baddir.sym", "pin A has dir=sideways"),
    ("lef_case_rail_in.sym", "rail VSS has dir=in"),
    ("none.sym", "not found"),
    ("garbled.spice", "no pins"),
], ids=["no_dir", "unknown_dir", "rail_in", "missing", "garbled"])
def test_bad_symbol(symbol, message):
    with pytest.raises(lef.LefError, match=message):
        lef.read_directions(str(CASES / symbol))


# FAILING INPUTS

def garbled(path):
    path.write_bytes(bytes(range(256)) * 8)
    return str(path)


def truncated(path):
    case.draw(str(path))
    path.write_bytes(path.read_bytes()[:300])
    return str(path)


@pytest.mark.parametrize("make, cell, directions, kit, message", [
    (lambda p: str(p / "none.gds"), case.CELL, DIRECTIONS, "ihp-sg13g2", "not found"),
    (lambda p: garbled(p / "garbled.gds"), case.CELL, DIRECTIONS, "ihp-sg13g2", "not a GDS"),
    (lambda p: truncated(p / "cut.gds"), case.CELL, DIRECTIONS, "ihp-sg13g2", "cannot read GDS"),
    (lambda p: case.draw(str(p / "c.gds")), "no_such_cell", DIRECTIONS, "ihp-sg13g2", "no_such_cell is not in"),
    (lambda p: case.draw(str(p / "c.gds"), boundary=False), case.CELL, DIRECTIONS, "ihp-sg13g2", "no prBoundary"),
    (lambda p: case.draw(str(p / "c.gds"), width=1.90), case.CELL, DIRECTIONS, "ihp-sg13g2", "sites"),
    (lambda p: case.draw(str(p / "c.gds"), height=7.98), case.CELL, DIRECTIONS, "ihp-sg13g2", "tall"),
    (lambda p: case.draw(str(p / "c.gds")), case.CELL, {}, "ihp-sg13g2", "A has no direction"),
    (lambda p: case.draw(str(p / "c.gds")), case.CELL, {"A": "sideways"}, "ihp-sg13g2", "sideways"),
    (lambda p: case.draw(str(p / "c.gds")), case.CELL, {"A": "input", "B": "output"}, "ihp-sg13g2",
     "given for B"),
    (lambda p: case.draw(str(p / "c.gds"), a_pin=False), case.CELL, DIRECTIONS, "ihp-sg13g2",
     "label A .* has no Metal1.pin shape"),
    (lambda p: case.draw(str(p / "c.gds"), a_label=False), case.CELL, DIRECTIONS, "ihp-sg13g2",
     "Metal1.pin shape .* has no label"),
    (lambda p: case.draw(str(p / "c.gds")), case.CELL, DIRECTIONS, "nokit", "nokit"),
], ids=["missing", "garbled", "truncated", "no_cell", "no_boundary", "off_grid", "height",
        "no_direction", "bad_direction", "extra_direction", "label_without_pin", "pin_without_label", "nokit"])
def test_failing_input(tmp_path, make, cell, directions, kit, message):
    gds = make(tmp_path)
    out = tmp_path / "out.lef"
    with pytest.raises(lef.LefError, match=message):
        lef.write_lef(gds, cell, str(out), "core", directions, kit)
    assert not out.exists()


@pytest.mark.parametrize("arguments, message", [
    (["none.gds", "lef_case", "out.lef", "--symbol", str(CASES / "lef_case.sym")], "not found"),
    (["case.gds", "lef_case", "out.lef"], "symbol .*lef_case.sym not found"),
    (["case.gds", "lef_case", "out.lef", "--symbol", str(CASES / "lef_case_nodir.sym")], "pin A has no dir"),
    (["case.gds", "lef_case", "out.lef", "--symbol", str(CASES / "lef_case.sym"), "--kit", "nokit"], "nokit"),
])
def test_command_line_fails(tmp_path, arguments, message):
    case.draw(str(tmp_path / "case.gds"))
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "exlatch.lef"] + arguments, cwd=tmp_path,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and re.search(message, lines[0]), result.stderr
    assert not (tmp_path / "out.lef").exists()


def test_port_follows_the_net_through_metal3(tmp_path):
    # A's Metal2 climbs to a Metal3 bus that comes down to a Metal1 piece at the other side of the cell,
    # and a second Metal3 bar of no pin's net lies beside it.
    gds = case.draw_nets(str(tmp_path / "nets.gds"))
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(case.NET_CELL)
    far_m1 = (0.20, 5.40, 0.63, 5.61)
    for layer, shapes in (((29, 0), [(1.13, 2.50, 1.32, 2.69), (0.32, 2.50, 0.51, 2.69)]),
                          ((30, 0), [(0.27, 2.495, 1.37, 2.695), (0.27, 4.00, 1.37, 4.20)]),
                          ((10, 0), [(0.315, 2.45, 0.515, 5.60)]),
                          ((19, 0), [(0.32, 5.41, 0.51, 5.60)]),
                          ((8, 0), [far_m1])):
        for shape in shapes:
            top.shapes(layout.layer(*layer)).insert(case.box(shape))
    layout.write(gds)

    macro = parse(lef.abstract(gds, case.NET_CELL, "core", DIRECTIONS))
    port = region(macro["pins"]["A"]["rects"]["Metal1"])
    assert (region([far_m1]) - port).is_empty()
    assert (region(macro["obs"]["Metal3"]) ^ region([(0.27, 2.495, 1.37, 2.695), (0.27, 4.00, 1.37, 4.20)])).is_empty()
    assert "Metal3" not in macro["pins"]["A"]["rects"]
