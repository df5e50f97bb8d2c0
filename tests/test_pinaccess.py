import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from exlatch import pinaccess

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VIAS = str(CASES / "pin_via1.lef")

spec = importlib.util.spec_from_file_location("make_pin_case", CASES / "make_pin_case.py")
case = importlib.util.module_from_spec(spec)
spec.loader.exec_module(case)


def tracks(tmp_path, pins, obstructions=None, width=1.92, pin="A", tech=VIAS):
    path = case.write(tmp_path / "case.lef", case.macro("pin_case", width, pins, obstructions))
    macro = pinaccess.read_lef(path).macros["pin_case"]
    found = pinaccess.pin_tracks(macro, pin, pinaccess.via1_definitions(tech))
    return [x / 1000 for x in found]


def metal1(*boxes):
    return {"Metal1": list(boxes)}


# WIDTH ON THE GRID

@pytest.mark.parametrize("left, right, expected", [
    (0.335, 0.625, [0.48]),
    (0.335, 1.105, [0.48, 0.96]),
    (0.335, 1.100, [0.48]),
    (0.340, 1.105, [0.96]),
], ids=["one", "two", "short_right", "short_left"])
def test_bar_width(tmp_path, left, right, expected):
    assert tracks(tmp_path, {"A": metal1(case.bar(left, right))}) == expected


def test_via_slides_along_the_track(tmp_path):
    # Via1_YX on a 0.21 um wide upright pin, under a Metal2 shape that comes down from above
    pin = {"A": metal1((0.375, 1.00, 0.585, 1.77))}
    assert tracks(tmp_path, pin, {"Metal2": [(0.20, 1.455, 0.80, 2.00)]}) == [0.48]
    assert tracks(tmp_path, pin, {"Metal2": [(0.20, 1.450, 0.80, 2.00)]}) == []


def test_worse_orientation_counts(tmp_path):
    # 1.20 um wide: flipped, the bar covers only the track at 0.48
    path = case.write(tmp_path / "case.lef", case.macro("pin_case", 1.20, {"A": metal1(case.bar(*case.TWO_TRACKS))}))
    found = pinaccess.access(pinaccess.read_lef(path).macros["pin_case"], pinaccess.via1_definitions(VIAS))
    assert {orientation: len(x) for orientation, x in found["A"].items()} == {"N": 2, "FN": 1}
    assert pinaccess.fewest(found["A"]) == 1


# SPACING TO FOREIGN METAL

@pytest.mark.parametrize("gap, expected", [(0.17, [0.48]), (0.175, [0.48]), (0.18, [0.48, 0.96])])
def test_metal1_obstruction(tmp_path, gap, expected):
    right = case.TWO_TRACKS[1]
    obstruction = (right + gap, case.BAR_BOTTOM, right + gap + 0.30, case.BAR_TOP)
    assert tracks(tmp_path, {"A": metal1(case.bar(*case.TWO_TRACKS))}, metal1(obstruction)) == expected


@pytest.mark.parametrize("step, expected", [(0.127, [0.48]), (0.128, [0.48, 0.96])])
def test_metal1_obstruction_at_a_corner(tmp_path, step, expected):
    # 0.127 um each way is 0.1796 um apart, 0.128 is 0.1810
    right, top = case.TWO_TRACKS[1], case.BAR_TOP
    obstruction = (right + step, top + step, right + step + 0.30, top + step + 0.30)
    assert tracks(tmp_path, {"A": metal1(case.bar(*case.TWO_TRACKS))}, metal1(obstruction)) == expected


@pytest.mark.parametrize("gap, expected", [(0.20, [0.48]), (0.205, [0.48]), (0.21, [0.48, 0.96])])
def test_metal2_obstruction(tmp_path, gap, expected):
    pad_right = 0.96 + 0.145
    obstruction = (pad_right + gap, 0.50, pad_right + gap + 0.20, 7.00)
    assert tracks(tmp_path, {"A": metal1(case.bar(*case.TWO_TRACKS))}, {"Metal2": [obstruction]}) == expected


def test_other_pin_is_foreign(tmp_path):
    right = case.TWO_TRACKS[1]
    pins = {"A": metal1(case.bar(*case.TWO_TRACKS)), "B": metal1((right + 0.17, 2.00, right + 0.40, 4.00))}
    assert tracks(tmp_path, pins) == [0.48]
    assert tracks(tmp_path, pins, pin="B") == []


def test_overlapping_obstruction(tmp_path):
    assert tracks(tmp_path, {"A": metal1(case.bar(*case.TWO_TRACKS))}, metal1((0.90, 3.30, 1.00, 3.40))) == [0.48]


# THE LEAST OVER PINS AND CELLS

@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_least_over_pins(tmp_path, order):
    shapes = {"A": metal1(case.bar(*case.TWO_TRACKS)), "B": metal1((1.295, 3.675, 1.585, 3.885))}
    path = case.write(tmp_path / "case.lef", case.macro("pin_case", 1.92, {pin: shapes[pin] for pin in order}))
    found = pinaccess.access(pinaccess.read_lef(path).macros["pin_case"], pinaccess.via1_definitions(VIAS))
    counts = {("pin_case", pin): pinaccess.fewest(x) for pin, x in found.items()}
    assert pinaccess.least(counts) == (1, "pin_case", "B")


@pytest.mark.parametrize("cells", [("wide", "narrow"), ("narrow", "wide")])
def test_least_over_cells(tmp_path, cells):
    macros = {"wide": case.macro("wide", 1.92, {"A": metal1(case.bar(*case.TWO_TRACKS))}),
              "narrow": case.macro("narrow", 0.96, {"A": metal1(case.bar(0.335, 0.625))})}
    for cell in cells:
        case.write(tmp_path / f"{cell}.lef", macros[cell])
    config = case.config(tmp_path / "case.toml", cells, str(tmp_path / "{cell}.lef"))
    counts = pinaccess.judge(config, VIAS)
    lines = pinaccess.report(counts)
    assert lines[-1] == "lef_min_tracks = 1"
    assert "wide_min_tracks = 2" in lines and "narrow_min_tracks = 1" in lines


def test_row_cell_beside_the_library(tmp_path):
    case.write(tmp_path / "pin_case.lef", case.macro("pin_case", 1.92, {"A": {"Metal1": [case.bar(*case.TWO_TRACKS)]}}))
    config = case.config(tmp_path / "case.toml", ["pin_case"], str(tmp_path / "{cell}.lef"))
    with open(config, "a") as stream:
        stream.write('\n[[cell]]\nname = "pin_wide"\n\n[[cell]]\nname = "pin_block"\nrow = false\n')
    case.write(tmp_path / "pin_wide.lef", case.macro("pin_wide", 1.92, {"B": {"Metal1": [case.bar(*case.TWO_TRACKS)]}}))
    assert set(pinaccess.judge(config, VIAS)) == {("pin_case", "A"), ("pin_wide", "B")}


def test_cells_without_signal_pins(tmp_path):
    case.write(tmp_path / "fill.lef", case.macro("fill", 0.48, {}))
    config = case.config(tmp_path / "case.toml", ["fill"], str(tmp_path / "{cell}.lef"))
    counts = pinaccess.judge(config, VIAS)
    with pytest.raises(pinaccess.PinAccessError, match="no signal pin"):
        pinaccess.report(counts)


# THE LIBRARY'S OWN LEF

def test_committed_lef():
    counts = pinaccess.judge(str(ROOT / "signoff" / "exlatch.toml"), pinaccess.TECH_LEF)
    assert set(counts) == {("exl_dicelat_1", "D"), ("exl_dicelat_1", "GATE"), ("exl_dicelat_1", "Q"), ("exl_inv_1", "A"),
                           ("exl_inv_1", "Y"), ("exl_buf_1", "A"), ("exl_buf_1", "X"), ("exl_tiehi", "L_HI"),
                           ("exl_tielo", "L_LO"), ("exl_qnulat_1", "D"), ("exl_qnulat_1", "GATE"),
                           ("exl_qnulat_1", "Q")}
    assert min(map(pinaccess.fewest, counts.values())) >= 2


def test_kit_lef_is_read():
    kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    macro = pinaccess.read_lef(kit).macros["sg13g2_dlhq_1"]
    assert sorted(macro.pins) == ["D", "GATE", "Q", "VDD", "VSS"]
    assert pinaccess.signal_pins(macro) == ["D", "GATE", "Q"]


# FAILING INPUTS

@pytest.mark.parametrize("name, message", [
    ("none.lef", "not found"),
    ("pin_garbled.lef", "line 1: statement PK.* is not read"),
    ("pin_truncated.lef", "the file ends where END pin_case was expected"),
    ("pin_no_end.lef", "the file ends without END LIBRARY"),
    ("pin_unread_macro.lef", "line 15: statement POWER in MACRO pin_case is not read"),
    ("pin_unread_port.lef", "statement VIA in PORT of pin A is not read"),
    ("pin_no_size.lef", "MACRO pin_case has no SIZE"),
    ("pin_no_port.lef", "pin A of pin_case has no PORT"),
], ids=["missing", "garbled", "truncated", "no_end", "unread_macro", "unread_port", "no_size", "no_port"])
def test_bad_lef(name, message):
    with pytest.raises(pinaccess.PinAccessError, match=message):
        pinaccess.read_lef(str(CASES / name))


@pytest.mark.parametrize("name, message", [
    ("none.lef", "not found"),
    ("pin_via_unread.lef", "statement VIARULE in VIA Via1_YX is not read"),
    ("pin_no_via1.lef", "defines no Via1_ vias"),
    ("pin_garbled.lef", "is not read"),
], ids=["missing", "via_rule", "no_via1", "garbled"])
def test_bad_technology_lef(name, message):
    with pytest.raises(pinaccess.PinAccessError, match=message):
        pinaccess.via1_definitions(str(CASES / name))


def test_cell_missing_from_lef(tmp_path):
    case.write(tmp_path / "other.lef", case.macro("other", 1.92, {"A": metal1(case.bar(*case.TWO_TRACKS))}))
    config = case.config(tmp_path / "case.toml", ["pin_case"], str(tmp_path / "other.lef"))
    with pytest.raises(pinaccess.PinAccessError, match="no MACRO pin_case"):
        pinaccess.judge(config, VIAS)


def test_every_netlist_port_needs_a_pin_to_judge(tmp_path):
    case.write(tmp_path / "pin_case.lef", case.macro("pin_case", 1.92, {"A": metal1(case.bar(*case.TWO_TRACKS))}))
    config = case.config(tmp_path / "case.toml", ["pin_case"], str(tmp_path / "{cell}.lef"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pin_case A VDD VSS\n.ends\n")
    assert pinaccess.judge(config, VIAS, str(netlist))
    netlist.write_text(".subckt pin_case A B\n+ VDD VSS\n.ends\n")
    with pytest.raises(pinaccess.PinAccessError, match="port B has no LEF pin"):
        pinaccess.judge(config, VIAS, str(netlist))
    netlist.write_text(".subckt other A VDD VSS\n.ends\n")
    with pytest.raises(pinaccess.PinAccessError, match="holds none of the row cells"):
        pinaccess.judge(config, VIAS, str(netlist))


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "exlatch.pinaccess", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line(tmp_path):
    case.write(tmp_path / "pin_case.lef", case.macro("pin_case", 1.92, {"A": metal1(case.bar(*case.TWO_TRACKS))}))
    config = case.config(tmp_path / "case.toml", ["pin_case"], str(tmp_path / "{cell}.lef"))
    result = run(config, "--tech", VIAS)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "lef_min_tracks = 2"


@pytest.mark.parametrize("arguments, message", [
    (["signoff/exlatch.toml", "--tech", str(CASES / "none.lef")], "none.lef not found"),
    (["signoff/none.toml"], "configuration signoff/none.toml not found"),
    (["signoff/exlatch.toml", "--tech", str(CASES / "pin_garbled.lef")], "is not read"),
], ids=["no_tech", "no_config", "garbled_tech"])
def test_command_line_fails(arguments, message):
    result = run(*arguments)
    assert result.returncode != 0
    assert "lef_min_tracks" not in result.stdout
    assert message in result.stderr
