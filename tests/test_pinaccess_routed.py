import subprocess
import sys
from pathlib import Path

import pytest

from exlatch import routedaccess

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import make_pin_case as case            # noqa: E402
import make_routed_case as routed_case  # noqa: E402

TWO = case.bar(*case.TWO_TRACKS)       # tracks 0.48 and 0.96 placed N, only 0.48 in a 1.20 um cell placed FN
ONE = (1.295, 3.675, 1.585, 3.885)     # track 1.44 only


def cells_lef(folder):
    metal1 = {"Metal1": [TWO]}
    return case.write(Path(folder) / "cells.lef",
                      case.macro("pa_two", 1.20, {"A": metal1}),
                      case.macro("pa_wide", 1.92, {"A": metal1}),
                      case.macro("pa_one", 1.92, {"B": {"Metal1": [ONE]}}))


def block(folder, components, nets, name="pa_case"):
    return routed_case.build(folder, [cells_lef(folder)], routed_case.block_def(name, 9.60, components, nets))


def instances_reversed(text):
    """The report with its inst sections in the opposite order."""
    head, *sections = text.split("\ninst ")
    last, tail = sections[-1].rsplit("\nend", 1)
    sections[-1] = last
    return "\ninst ".join([head] + sections[::-1]) + "\nend" + tail


# TRACKS FROM A WRITTEN REPORT

@pytest.mark.parametrize("reverse", [False, True], ids=["as_written", "reversed"])
def test_report_edges(reverse):
    text = (CASES / "routed_edges.txt").read_text()
    found = routedaccess.master_pins(routedaccess.parse(instances_reversed(text) if reverse else text))
    assert set(found) == {("edge_cell", "A"), ("edge_cell", "Z")}
    pin, other = found["edge_cell", "A"], found["edge_cell", "Z"]
    assert (pin.tracks, pin.inst, pin.orient, pin.offsets, pin.instances) == (1, "e2", "MY", [480], 2)
    assert (other.tracks, other.instances) == (1, 1)
    assert routedaccess.least(found) == 1


def test_tracks_of_one_pin():
    # duplicates on track 0.48, one dbu off tracks, a Metal2 point, no up access, the last track and one past it
    pin = routedaccess.parse((CASES / "routed_edges.txt").read_text()).pins[0]
    assert routedaccess.pin_tracks(pin, set(range(480, 9601, 480))) == [480, 9600]


def test_track_pattern_ends():
    tracks = routedaccess.parse((CASES / "routed_edges.txt").read_text()).tracks
    assert min(tracks) == 480 and max(tracks) == 9600 and len(tracks) == 20


def test_connected_pin_without_points():
    found = routedaccess.master_pins(routedaccess.read_report(str(CASES / "routed_no_points.txt")))
    assert found["edge_cell", "Z"].tracks == 0
    assert found["edge_cell", "A"].tracks == 2
    assert routedaccess.least(found) == 0


def test_no_connected_pin():
    report = routedaccess.parse("block b\ndbu 1000\ntracks Metal2 480 2 480\ninst u1 c R0 0 0 0\npin A -\nend\n")
    with pytest.raises(routedaccess.RoutedAccessError, match="no connected signal pin"):
        routedaccess.least(routedaccess.master_pins(report))


@pytest.mark.parametrize("name, message", [
    ("none.txt", "not found"),
    ("routed_truncated.txt", "ends without its end line"),
    ("routed_garbled.txt", "line 7: 9b0 3360 are not whole numbers"),
    ("routed_unread.txt", "line 6: line 'via 480 3360 Via1' is not read"),
    ("routed_no_tracks.txt", "gives no Metal2 tracks"),
    ("routed_orphan_point.txt", "line 5: point before any pin"),
], ids=["missing", "truncated", "garbled", "unread", "no_tracks", "orphan_point"])
def test_bad_report(name, message):
    with pytest.raises(routedaccess.RoutedAccessError, match=message):
        routedaccess.read_report(str(CASES / name))


# ACCESS POINTS FROM THE ROUTER

@pytest.mark.parametrize("order", [("FN", "N"), ("N", "FN")])
def test_least_over_instances(tmp_path, order):
    components = [(f"u{index}", "pa_two", 2.40 * index, orientation) for index, orientation in enumerate(order, 1)]
    database = block(tmp_path, components, {"a": [("u1", "A"), ("u2", "A")]})
    found = routedaccess.master_pins(routedaccess.read_odb(database))
    flipped = f"u{order.index('FN') + 1}"
    entry = found["pa_two", "A"]
    assert (entry.tracks, entry.inst, entry.orient, entry.offsets, entry.instances) == (1, flipped, "MY", [480], 2)


def test_one_and_two_tracks(tmp_path):
    components = [("wide", "pa_wide", 0, "N"), ("one", "pa_one", 2.40, "N"), ("flipped", "pa_one", 4.80, "FS")]
    nets = {"a": [("wide", "A"), ("one", "B")], "b": [("flipped", "B")]}
    report = routedaccess.read_odb(block(tmp_path, components, nets))
    found = routedaccess.master_pins(report)
    assert (found["pa_wide", "A"].tracks, found["pa_wide", "A"].offsets) == (2, [480, 960])
    assert (found["pa_one", "B"].tracks, found["pa_one", "B"].offsets, found["pa_one", "B"].instances) == (1, [1440], 2)
    assert routedaccess.least(found) == 1
    assert report.masters == {"pa_wide", "pa_one"}


def test_unconnected_pin_is_not_judged(tmp_path):
    database = block(tmp_path, [("u1", "pa_two", 0, "N"), ("u2", "pa_wide", 2.40, "N")], {"a": [("u2", "A")]})
    found = routedaccess.master_pins(routedaccess.read_odb(database))
    assert set(found) == {("pa_wide", "A")}


def test_points_set_by_hand(tmp_path):
    # a via up on track 0.96, planar access only on 1.44, and a Metal2 point with a via up on 1.92
    database = block(tmp_path, [("u1", "pa_wide", 0, "N")], {"a": [("u1", "A")]})
    points = [(960, 3360, "Metal1", ["UP"]), (1440, 3360, "Metal1", ["EAST", "WEST"]), (1920, 3360, "Metal2", ["UP"])]
    edited = routed_case.add_access_points(database, tmp_path / "edited.odb", "u1", "A", points)
    report = routedaccess.read_odb(edited)
    assert report.pins[0].points == [(960, 3360, "Metal1", True), (1440, 3360, "Metal1", False),
                                     (1920, 3360, "Metal2", True)]
    entry = routedaccess.master_pins(report)["pa_wide", "A"]
    assert (entry.tracks, entry.offsets) == (1, [960])


def test_missing_database(tmp_path):
    with pytest.raises(routedaccess.RoutedAccessError, match="not found"):
        routedaccess.read_odb(str(tmp_path / "none.odb"))


@pytest.mark.parametrize("content", [b"", b"not a database\n", bytes(range(256)) * 40], ids=["empty", "text", "bytes"])
def test_garbled_database(tmp_path, content):
    (tmp_path / "garbled.odb").write_bytes(content)
    with pytest.raises(routedaccess.RoutedAccessError, match="openroad could not read"):
        routedaccess.read_odb(str(tmp_path / "garbled.odb"))


def test_truncated_database(tmp_path):
    database = Path(block(tmp_path, [("u1", "pa_wide", 0, "N")], {"a": [("u1", "A")]}))
    (tmp_path / "truncated.odb").write_bytes(database.read_bytes()[:database.stat().st_size // 2])
    with pytest.raises(routedaccess.RoutedAccessError, match="openroad could not read"):
        routedaccess.read_odb(str(tmp_path / "truncated.odb"))


# THE BENCH COMMAND

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "exlatch.pinaccess", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def routed_config(folder, database, cells=("pa_two", "pa_wide", "pa_one")):
    path = case.config(Path(folder) / "case.toml", cells, str(Path(folder) / "cells.lef"))
    with open(path, "a") as stream:
        stream.write(f'\n[routed]\nodb = "{database}"\n')
    return path


def netlist(folder, name, ports="A VDD VSS"):
    path = Path(folder) / f"{name}.spice"
    path.write_text(f".subckt {name} {ports}\n.ends\n")
    return str(path)


def test_command_on_the_block(tmp_path):
    components = [("u1", "pa_two", 0, "FN"), ("u2", "pa_wide", 2.40, "N")]
    database = block(tmp_path, components, {"a": [("u1", "A"), ("u2", "A")]})
    result = run(routed_config(tmp_path, database), "--tech", str(CASES / "pin_via1.lef"),
                 "--netlist", netlist(tmp_path, "pa_case"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-2:] == ["lef_min_tracks = 1", "routed_min_tracks = 1"]
    assert "pa_one" not in result.stdout
    assert "pa_two               A                1      1      3  u1 MY: 0.48" in result.stderr


def test_command_on_a_row_cell(tmp_path):
    config = routed_config(tmp_path, tmp_path / "none.odb")
    cells_lef(tmp_path)
    result = run(config, "--tech", str(CASES / "pin_via1.lef"), "--netlist", netlist(tmp_path, "pa_wide"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "lef_min_tracks = 1"
    assert "routed_min_tracks" not in result.stdout


def test_command_on_row_cells_and_the_block(tmp_path):
    database = block(tmp_path, [("u1", "pa_two", 0, "FN")], {"a": [("u1", "A")]})
    path = Path(netlist(tmp_path, "pa_case"))
    path.write_text(".subckt pa_wide A VDD VSS\n.ends\n" + path.read_text())
    result = run(routed_config(tmp_path, database), "--tech", str(CASES / "pin_via1.lef"), "--netlist", str(path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "pa_wide_min_tracks = 2" in lines
    assert lines[-2:] == ["lef_min_tracks = 1", "routed_min_tracks = 1"]


def test_command_on_row_cells_and_another_block(tmp_path):
    database = block(tmp_path, [("u1", "pa_two", 0, "FN")], {"a": [("u1", "A")]})
    path = Path(netlist(tmp_path, "other_block"))
    path.write_text(".subckt pa_wide A VDD VSS\n.ends\n" + path.read_text())
    result = run(routed_config(tmp_path, database), "--tech", str(CASES / "pin_via1.lef"), "--netlist", str(path))
    assert result.returncode != 0
    assert "holds other_block besides the row cells, not exactly the routed block pa_case" in result.stderr
    assert "min_tracks" not in result.stdout


@pytest.mark.parametrize("problem", ["missing", "garbled", "other_block", "foreign_master", "no_routed"])
def test_command_fails(tmp_path, problem):
    database = block(tmp_path, [("u1", "pa_wide", 0, "N")], {"a": [("u1", "A")]})
    config = routed_config(tmp_path, database, ("pa_wide",) if problem == "foreign_master" else ("pa_two", "pa_wide"))
    name = "pa_case"
    if problem == "missing":
        config = routed_config(tmp_path, tmp_path / "none.odb")
    elif problem == "garbled":
        (tmp_path / "garbled.odb").write_bytes(b"ODB" * 100)
        config = routed_config(tmp_path, tmp_path / "garbled.odb")
    elif problem == "other_block":
        name = "other_block"
    elif problem == "foreign_master":
        database = block(tmp_path, [("u1", "pa_wide", 0, "N"), ("u2", "pa_one", 2.40, "N")],
                         {"a": [("u1", "A"), ("u2", "B")]})
    elif problem == "no_routed":
        config = case.config(tmp_path / "plain.toml", ["pa_wide"], str(tmp_path / "cells.lef"))
    result = run(config, "--tech", str(CASES / "pin_via1.lef"), "--netlist", netlist(tmp_path, name))
    message = {"missing": "none.odb not found", "garbled": "openroad could not read",
               "other_block": "holds other_block besides the row cells, not exactly the routed block pa_case",
               "foreign_master": "uses pa_one, which", "no_routed": "has no [routed] table"}[problem]
    assert result.returncode != 0
    assert "routed_min_tracks" not in result.stdout and "lef_min_tracks" not in result.stdout
    assert message in result.stderr


def test_database_pattern(tmp_path):
    database = block(tmp_path, [("u1", "pa_wide", 0, "N")], {"a": [("u1", "A")]})
    arguments = ["--tech", str(CASES / "pin_via1.lef"), "--netlist", netlist(tmp_path, "pa_case")]
    result = run(routed_config(tmp_path, str(Path(database).parent / "*.odb")), *arguments)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "routed_min_tracks = 2"
    Path(database).with_name("copy.odb").write_bytes(Path(database).read_bytes())
    result = run(routed_config(tmp_path, str(Path(database).parent / "*.odb")), *arguments)
    assert result.returncode != 0 and "matches 2 files, not one" in result.stderr
    result = run(routed_config(tmp_path, str(Path(database).parent / "*_final.odb")), *arguments)
    assert result.returncode != 0 and "matches no files, not one" in result.stderr
    assert "routed_min_tracks" not in result.stdout


def test_routed_table_without_odb(tmp_path):
    cells_lef(tmp_path)
    config = case.config(tmp_path / "case.toml", ["pa_wide"], str(tmp_path / "cells.lef"))
    with open(config, "a") as stream:
        stream.write('\n[routed]\ndef = "block.def"\n')
    result = run(config, "--tech", str(CASES / "pin_via1.lef"), "--netlist", netlist(tmp_path, "pa_case"))
    assert result.returncode != 0 and "[routed] gives no odb" in result.stderr
    assert "routed_min_tracks" not in result.stdout


# THE LIBRARY'S OWN LEF

def test_committed_lef_in_a_block(tmp_path):
    lefs = [str(ROOT / "lef" / f"{cell}.lef") for cell in ("exl_dicelat_1", "exl_tap_1")]
    components = [("tap", "exl_tap_1", 0, "N"), ("latch_n", "exl_dicelat_1", 0.48, "N"),
                  ("latch_fs", "exl_dicelat_1", 0.48, "FS"), ("latch_s", "exl_dicelat_1", 12.96, "S")]
    nets = {f"{pin}_{inst}": [(inst, pin)] for inst in ("latch_n", "latch_fs", "latch_s") for pin in ("D", "GATE", "Q")}
    database = routed_case.build(tmp_path, lefs, routed_case.block_def("lef_case", 26.40, components, nets))
    found = routedaccess.master_pins(routedaccess.read_odb(database))
    assert {pin for _, pin in found} == {"D", "GATE", "Q"}
    assert all(entry.instances == 3 for entry in found.values())
    assert routedaccess.least(found) >= 2
