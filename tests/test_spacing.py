import contextlib
import io
import re

import klayout.db as db
import pytest

from exlatch import layers
from exlatch.upset import spacing
from exlatch.upset.strike import UpsetError

CELL = "spacing_case"
DICE = 3
FIGURE = re.compile(r"^\w+ = \S.*$")

# CASE LAYOUT (um)
# Net k has an NMOS source at x = 2.5 k (n6 moved 0.5 um left) and a PMOS source at x = 2.5 k in the NWell,
# joined by a Metal1 bar. Nets u and v are NMOS sources stacked 2.0 um apart across an NWell strip.
NMOS_ROW = (0.5, 1.0)
PMOS_ROW = (4.0, 4.5)
PITCH = 2.5
N_SOURCE = 0.5                 # n+ source width
P_SOURCE = 0.8                 # p+ source width
NWELL = (-6.0, 3.0, 32.0, 6.0)
STRIP = (-6.0, -1.0, 32.0, 0.0)
STACK_X = -4.0
STACK_ROWS = {"u": (0.5, 1.0), "v": (-2.0, -1.5)}

SETS = """\
# nets of the case layout
n0,n2@0
n4,n6@0
n0,n4,n8@0
n0,n1@0
"""


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def transistor(cell, layout, x, row, source, gate_length=0.13):
    """Activ, GatPoly and a source contact; returns the contact's centre."""
    bottom, top = row
    box(cell, layout, layers.ACTIV, x, bottom, x + source + gate_length + 0.37, top)
    box(cell, layout, layers.GATPOLY, x + source, bottom - 0.18, x + source + gate_length, top + 0.18)
    centre = (x + source / 2, (bottom + top) / 2)
    box(cell, layout, layers.CONT, centre[0] - 0.08, centre[1] - 0.08, centre[0] + 0.08, centre[1] + 0.08)
    return centre


def write_case(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    box(cell, layout, layers.NWELL, *NWELL)
    box(cell, layout, layers.NWELL, *STRIP)
    box(cell, layout, layers.PSD, -1.0, PMOS_ROW[0] - 0.2, 32.0, PMOS_ROW[1] + 0.2)
    for number in range(4 * DICE):
        low = transistor(cell, layout, PITCH * number - (0.5 if number == 6 else 0.0), NMOS_ROW, N_SOURCE)
        high = transistor(cell, layout, PITCH * number, PMOS_ROW, P_SOURCE)
        left, right = min(low[0], high[0]) - 0.13, max(low[0], high[0]) + 0.13
        box(cell, layout, layers.METAL1, left, low[1] - 0.13, right, high[1] + 0.13)
        cell.shapes(layout.layer(*layers.METAL1_TEXT)).insert(db.DText(f"n{number}", (left + right) / 2, 2.5))
    for name, row in STACK_ROWS.items():
        x, y = transistor(cell, layout, STACK_X, row, N_SOURCE)
        box(cell, layout, layers.METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        cell.shapes(layout.layer(*layers.METAL1_TEXT)).insert(db.DText(name, x, y))
    layout.write(str(path))


def run(argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = spacing.main([str(item) for item in argv])
    return code, out.getvalue(), err.getvalue()


def figures(text):
    return dict(line.split(" = ", 1) for line in text.splitlines())


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """One run of the kit's LVS deck through the command, whose database the other tests read again."""
    folder = tmp_path_factory.mktemp("spacing")
    gds = folder / f"{CELL}.gds"
    write_case(gds)
    sets = folder / "sets.txt"
    sets.write_text(SETS)
    code, out, err = run([gds, "--cell", CELL, "--dice", DICE, "--sets", sets, "--keep", folder / "lvs"])
    return gds, code, out, err, spacing.Diffusions(folder / "lvs" / f"{CELL}.lvsdb", CELL, gds)


def radius(diffusions, nets, kind):
    regions = [diffusions.diffusion(net, kind) for net in nets]
    return spacing.least(regions, kind, diffusions.nwell) * diffusions.dbu


def test_command_prints_figures(case):
    _, code, out, err, _ = case
    assert code == 0, err
    lines = out.splitlines()
    assert all(FIGURE.match(line) for line in lines), out
    found = figures(out)
    assert found["least_same_value_um"] == "2.000"
    assert found["least_same_value_pair"] == "n4 n6 nplus"
    assert found["set_n0_n4_n8_q0_dice"] == "3"
    assert abs(float(found["set_n0_n4_n8_q0_um"]) - 9.75) < 0.01
    assert found["least_failing_three_dice_set"] == "n0,n4,n8@0"
    # The p+ sources are wider, so three DICE are reached sooner in the NWell (5.85 um) than outside it (6.00 um).
    assert abs(float(found["least_three_group_um"]) - 5.85) < 0.01
    assert found["least_three_group_dice"] == "0 1 2 pplus"


def test_pairs_each_side_of_the_well_edge(case):
    diffusions = case[4]
    assert abs(radius(diffusions, ("n0", "n1"), "n") - 1.00) < 0.01
    assert abs(radius(diffusions, ("n0", "n1"), "p") - 0.85) < 0.01


def test_radius_just_inside_and_outside(case):
    diffusions = case[4]
    regions = [diffusions.diffusion(net, "n") for net in ("n0", "n1")]
    frame = spacing.bounds(regions).enlarged(5000, 5000)
    assert not spacing.reach(regions, "n", diffusions.nwell, 990, frame)
    assert spacing.reach(regions, "n", diffusions.nwell, 1010, frame)


def test_strike_stays_on_its_side(case):
    # Halfway between u and v lies in the NWell strip, so the strike must sit on the strip's edge.
    assert abs(radius(case[4], ("u", "v"), "n") - 1.50) < 0.01


def test_farthest_net_sets_the_radius_in_any_order(case):
    diffusions = case[4]
    assert abs(radius(diffusions, ("n0", "n2", "n4"), "n") - 4.75) < 0.01
    assert abs(radius(diffusions, ("n4", "n2", "n0"), "n") - 4.75) < 0.01


def test_least_set_in_either_order(case):
    diffusions = case[4]
    for sets in ([(("n0", "n2"), 0), (("n4", "n6"), 0)], [(("n4", "n6"), 0), (("n0", "n2"), 0)]):
        found = figures("\n".join(spacing.figures(diffusions, DICE, sets)))
        assert found["least_failing_two_dice_um"] == "2.000"
        assert found["least_failing_two_dice_set"] == "n4,n6@0"


def test_set_needing_both_sides_has_no_radius(case):
    found = figures(case[2])
    assert found["set_n0_n1_q0_um"] == "none, needs n+ (n0) and p+ (n1)"
    assert "n0,n1@0" not in found["failing_two_dice_sets"]


def test_missing_net_fails(case):
    with pytest.raises(UpsetError, match="no net n12"):
        spacing.figures(case[4], DICE + 1, [])
    with pytest.raises(UpsetError, match="no net n12"):
        spacing.figures(case[4], DICE, [(("n0", "n2", "n12"), 0)])


def test_net_without_diffusion_on_side_fails(case):
    with pytest.raises(UpsetError, match="u has no p\\+"):
        case[4].diffusion("u", "p")


def test_missing_gds_fails(tmp_path):
    code, out, err = run([tmp_path / "absent.gds", "--cell", CELL, "--dice", DICE, "--no-sets"])
    assert code != 0
    assert "no such GDS file" in err and not out


def test_missing_cell_fails(case, tmp_path):
    with pytest.raises(UpsetError, match="has no cell absent"):
        spacing.extract(case[0], "absent", tmp_path)


def test_failing_sets_file_reads():
    sets = spacing.read_sets(spacing.SETS, 5)
    assert (("n0", "n2", "n8", "n12"), 0) in sets
    assert (("n0", "n2", "n4", "n6"), 1) in sets
    assert all(len(set(nets)) == len(nets) for nets, _ in sets)
