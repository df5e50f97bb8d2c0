import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RULE = ROOT / "flow" / "platform" / "tapcell.tcl"
GRID_RULE = CASES / "tapcell_grid.tcl"
SITE = 480                      # database units
ROWS = 3


def place(tmp_path, rule, cells):
    """Runs the floorplan and tap step of tests/cases/wide_rows.tcl; returns the result word, rows and instances."""
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")
    tech_lef = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    if not tech_lef.is_file():
        pytest.fail(f"{tech_lef} is missing")
    lefs = [ROOT / "lef" / "exlatch_site.lef", *sorted((ROOT / "lef").glob("exl_*.lef")), CASES / "wide_cells.lef"]
    environment = dict(os.environ, TECH_LEF=str(tech_lef), LEFS=" ".join(map(str, lefs)), CASE_DIR=str(CASES),
                       TRACKS=str(ROOT / "flow" / "make_tracks.tcl"), TAPCELL=str(rule),
                       PLACE=" ".join(f"{name} {master} {row}" for name, master, row in cells))
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(CASES / "wide_rows.tcl")],
                         cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    results = re.findall(r"^RESULT (\w+)", run.stdout, re.M)
    assert len(results) == 1, run.stdout + run.stderr
    rows = [tuple(map(int, found)) for found in re.findall(r"^ROW \S+ (\d+) (\d+) (\d+)$", run.stdout, re.M)]
    instances = {name: (master, int(x), int(y), status) for name, master, x, y, status
                 in re.findall(r"^INST (\S+) (\S+) (-?\d+) (-?\d+) (\w+)$", run.stdout, re.M)}
    return results[0], rows, instances


def one_a_row(master):
    return [(f"wide{row}", master, row) for row in range(ROWS)]


# NEW RULE

def test_rule_places_a_cell_over_60_um_in_every_row(tmp_path):
    result, rows, instances = place(tmp_path, RULE, one_a_row("exl_wide_130"))
    assert result == "placed"
    assert sorted(y for _, y, _ in rows) == [7560, 15120, 22680]
    placed = {y for master, _, y, _ in instances.values() if master == "exl_wide_130"}
    assert placed == {7560, 15120, 22680}


def test_rule_closes_both_ends_of_every_row_with_one_tap(tmp_path):
    result, rows, instances = place(tmp_path, RULE, [])
    assert result == "placed"
    taps = sorted((x, y) for master, x, y, _ in instances.values() if master == "exl_tap_1")
    ends = sorted((x, y) for start, y, end in rows for x in (start, end - SITE))
    assert taps == ends
    assert all(master == "exl_tap_1" for master, *_ in instances.values())


def test_rule_leaves_the_row_less_its_two_end_taps(tmp_path):
    result, rows, instances = place(tmp_path, RULE, one_a_row("exl_wide_138"))
    assert {(end - start) // SITE - 2 for start, _, end in rows} == {138}
    assert result == "placed"
    starts = {start + SITE for start, _, _ in rows}
    assert {x for master, x, _, _ in instances.values() if master == "exl_wide_138"} == starts


def test_rule_refuses_a_cell_one_site_wider_than_the_row_leaves(tmp_path):
    result, _, _ = place(tmp_path, RULE, one_a_row("exl_wide_139"))
    assert result == "failed"


def test_rule_places_the_dice_latch_in_an_edge_row(tmp_path):
    result, _, instances = place(tmp_path, RULE, [("latch", "exl_dicelat_1", 0)])
    assert result == "placed"
    assert instances["latch"][2] == 7560


# FORMER GRID

def test_grid_refuses_a_cell_over_60_um(tmp_path):
    result, _, _ = place(tmp_path, GRID_RULE, one_a_row("exl_wide_130"))
    assert result == "failed"


def test_grid_bars_the_dice_latch_from_an_edge_row(tmp_path):
    result, _, instances = place(tmp_path, GRID_RULE, [("latch", "exl_dicelat_1", 0)])
    assert result == "placed"
    assert instances["latch"][2] == 15120


def test_missing_tap_rule_fails(tmp_path):
    with pytest.raises(AssertionError):
        place(tmp_path, tmp_path / "no_rule.tcl", [])
