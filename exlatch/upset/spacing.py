import argparse
import itertools
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from exlatch import layers
from exlatch.upset import qnulat, study
from exlatch.upset.strike import UpsetError, against

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("libs.tech/klayout/tech/lvs/sg13g2.lvs")
SETS = ROOT / "doc" / "failing_sets.txt"
DICE = {"exl_qnulat_1": 5, "exl_dicelat_1": 1}     # DICE cells of each latch
SIDES = {"n": "nplus", "p": "pplus"}
SIDE_NAMES = {"n": "n+", "p": "p+"}
CIRCLE = 256                   # vertices of the polygon standing in for a strike circle


# SETS
# Case names, DICE spans and levels are the storage study's and the strike runner's own.

def storage(dice):
    return [f"n{number}" for number in range(4 * dice)]


def side(net, stored):
    """The diffusion whose collected charge flips the net: n+ pulls a 1 down, p+ pulls a 0 up."""
    level = qnulat.levels()[net]
    return against(level if stored else 1 - level)


def read_sets(path, dice):
    """Sets of a set file, one case name (n0,n2,n4,n6@0) a line, '#' starting a comment."""
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"{path}: no such set file")
    names = set(storage(dice)) | {"q_n"}
    sets = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            nets, stored = study.parse(text)
        except UpsetError as error:
            raise UpsetError(f"{path}:{number}: {error}") from None
        for net in nets:
            if net not in names:
                raise UpsetError(f"{path}:{number}: {net} is not a storage net of a latch with {dice} DICE cells")
        sets.append((nets, stored))
    return sets


# EXTRACTION
# Diffusions come from the kit's LVS deck (sg13g2.lvs), run in batch by klayout, and are read back from its
# database. The deck writes that database only after a comparison, so it gets an empty schematic of the
# cell, and the mismatch it then reports is of no concern here.

def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UpsetError("PDK_ROOT is not set")
    path = Path(root) / layers.KIT / DECK
    if not path.is_file():
        raise UpsetError(f"LVS deck {path} not found")
    return path


def read_layout(gds, cell):
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise UpsetError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise UpsetError(f"{gds}: {error}") from None
    if not layout.has_cell(cell):
        raise UpsetError(f"{gds} has no cell {cell}")
    return layout


def extract(gds, cell, folder):
    """Run the kit's LVS deck flat on one cell, returning the path of the database it writes."""
    read_layout(gds, cell)
    gds = Path(gds).resolve()

    folder = Path(folder).resolve()
    schematic = folder / f"{cell}_empty.cir"
    schematic.write_text(f".SUBCKT {cell}\n.ENDS\n")
    database = folder / f"{cell}.lvsdb"
    database.unlink(missing_ok=True)
    switches = {
        "input": gds, "topcell": cell, "schematic": schematic, "report": database,
        "log": folder / f"{cell}_lvs.log", "target_netlist": folder / f"{cell}_extracted.cir",
        "run_mode": "flat", "no_simplify": "true",
    }
    command = ["klayout", "-b", "-r", str(deck())]
    for key, value in switches.items():
        command += ["-rd", f"{key}={value}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise UpsetError("klayout is not on the PATH") from None
    if result.returncode or not database.is_file():
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-4:])
        raise UpsetError(f"LVS deck on {cell} wrote no database (exit {result.returncode}): {tail}")
    return database


class Diffusions:
    """Each net's n+ and p+ source/drain diffusion and the NWell, from an LVS database of the kit's deck."""

    def __init__(self, database, cell, gds):
        self.cell = cell
        self.lvs = db.LayoutVsSchematic()
        try:
            self.lvs.read(str(database))
        except RuntimeError as error:
            raise UpsetError(f"{database}: {error}") from None
        self.circuit = self.lvs.netlist().circuit_by_name(cell)
        if self.circuit is None:
            raise UpsetError(f"{database} holds no circuit {cell}")
        self.dbu = self.lvs.internal_layout().dbu
        self.layers = self.source_drain_layers()

        # Take the NWell as drawn, which is the deck's nwell_drw, because the database keeps only the parts of it
        # that lie on some net.
        layout = read_layout(gds, cell)
        well = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*layers.NWELL)))
        self.nwell = well.transformed(db.ICplxTrans(layout.dbu / self.dbu)).merged()
        self.found = {}

    def source_drain_layers(self):
        """The deck's nsd_fet and psd_fet layers, as those of the MOS source and drain terminals."""
        found = {"n": set(), "p": set()}
        for device in self.circuit.each_device():
            model = device.device_class().name.lower()
            kind = "n" if "nmos" in model else "p" if "pmos" in model else None
            if kind is None:
                continue
            for terminal in ("S", "D"):
                number = device.device_class().terminal_id(terminal)
                for reference in device.net_for_terminal(number).each_terminal():
                    if reference.device().id() == device.id() and reference.terminal_id() == number:
                        shapes = self.lvs.shapes_of_terminal(reference)
                        found[kind] |= {layer for layer, region in shapes.items() if not region.is_empty()}
        for kind, numbers in found.items():
            if len(numbers) > 1:
                raise UpsetError(f"{self.cell}: {SIDE_NAMES[kind]} sources and drains lie on {len(numbers)} layers")
        return {kind: numbers.pop() for kind, numbers in found.items() if numbers}

    def net(self, name):
        nets = [net for net in self.circuit.each_net() if name in net.name.split(",")]
        if not nets:
            raise UpsetError(f"{self.cell} has no net {name}")
        if len(nets) > 1:
            raise UpsetError(f"{name} is split over {len(nets)} unconnected nets in {self.cell}")
        if "," in nets[0].name:
            raise UpsetError(f"{self.cell}: one net carries the labels {nets[0].name}")
        return nets[0]

    def diffusion(self, name, kind):
        key = (name, kind)
        if key not in self.found:
            net = self.net(name)
            region = db.Region()
            if kind in self.layers:
                region = self.lvs.shapes_of_net(net, self.lvs.layer_by_index(self.layers[kind]), True).merged()
            if region.is_empty():
                raise UpsetError(f"{name} has no {SIDE_NAMES[kind]} source/drain diffusion in {self.cell}")
            self.found[key] = region
        return self.found[key]


# GEOMETRY
# Radii are bisected to the least whole database unit (1 nm) at which the reached area is not empty. A strike of
# radius r is taken to reach r + 1 units, so that two diffusions exactly 2 r apart meet at r, and its circle is
# a 256-gon that falls short of it by at most 0.01 %. A radius lies within about 1 nm of the exact one.

def grown(region, radius):
    """The points that a strike of the given radius reaches from a region."""
    if radius == 0:
        return region.dup()
    reach = radius + 1
    found = db.Region()
    for polygon in region.each_merged():
        for piece in polygon.decompose_convex():
            # Sized with full mitres and every corner rounded about its own vertex, a convex piece becomes its
            # Minkowski sum with the circle.
            found.insert(db.Polygon(piece).sized(reach, 5).round_corners(0, reach, CIRCLE))
    return found


def allowed(nwell, kind, frame):
    """Where a strike collects on the given side: inside the NWell for p+, outside it for n+."""
    return nwell & db.Region(frame) if kind == "p" else db.Region(frame) - nwell


def reach(regions, kind, nwell, radius, frame):
    """Whether one strike point on the side lies within radius of every region."""
    hit = allowed(nwell, kind, frame)
    for region in regions:
        hit &= grown(region, radius)
        if hit.is_empty():
            return False
    return True


def reach_three(groups, kind, nwell, radius, frame):
    """The first three groups that one strike point on the side reaches within radius, or None."""
    side_region = allowed(nwell, kind, frame)
    reached = []
    for group in groups:
        union = db.Region()
        for region in group:
            union += grown(region, radius)
        reached.append(side_region & union)
    for chosen in itertools.combinations(range(len(groups)), 3):
        if not (reached[chosen[0]] & reached[chosen[1]] & reached[chosen[2]]).is_empty():
            return chosen
    return None


def bounds(regions):
    box = db.Box()
    for region in regions:
        box += region.bbox()
    return box


def bisect(test, high):
    """Least radius in database units at which test holds, with the witness test gave there."""
    witness = test(high)
    if not witness:
        raise UpsetError("no strike point on the diffusions' side reaches them")
    low = -1
    while high - low > 1:
        middle = (low + high) // 2
        found = test(middle)
        if found:
            high, witness = middle, found
        else:
            low = middle
    return high, witness


def least(regions, kind, nwell):
    """Least radius (database units) at which one strike on the side reaches every region."""
    box = bounds(regions)
    # Any point of one of the diffusions is on their side of the well edge and within the diagonal of the others.
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    frame = box.enlarged(high, high)
    radius, _ = bisect(lambda radius: reach(regions, kind, nwell, radius, frame), high)
    return radius


def least_three(groups, kind, nwell):
    """Least radius (database units) at which one strike on the side reaches three groups, and those groups."""
    box = bounds([region for group in groups for region in group])
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    frame = box.enlarged(high, high)
    return bisect(lambda radius: reach_three(groups, kind, nwell, radius, frame), high)


# FIGURES

def micrometres(diffusions, radius):
    return f"{radius * diffusions.dbu:.3f}"


def set_radius(diffusions, nets, stored):
    """Least radius of a set at its stored value, or None when its nets need both sides."""
    kinds = {net: side(net, stored) for net in nets}
    regions = [diffusions.diffusion(net, kind) for net, kind in kinds.items()]
    if len(set(kinds.values())) > 1:
        return None
    return least(regions, kinds[nets[0]], diffusions.nwell)


def both_sides(nets, stored):
    listed = {kind: " ".join(net for net in nets if side(net, stored) == kind) for kind in ("n", "p")}
    return f"none, needs n+ ({listed['n']}) and p+ ({listed['p']})"


def lowest(diffusions, prefix, entries):
    """Figure lines for the least of (radius, name) entries, every name at that radius given."""
    if not entries:
        return [f"{prefix}_um = none", f"{prefix}_set = none"]
    radius = min(entry[0] for entry in entries)
    names = [name for value, name in entries if value == radius]
    return [f"{prefix}_um = {micrometres(diffusions, radius)}", f"{prefix}_set = {'; '.join(names)}"]


def figures(diffusions, dice, sets):
    lines = [f"cell = {diffusions.cell}", "diffusions = nsd_fet and psd_fet of the kit's sg13g2.lvs"]

    # SAME-VALUE PAIRS
    pairs = []
    for group in range(dice):
        for first, second in ((4 * group, 4 * group + 2), (4 * group + 1, 4 * group + 3)):
            nets = (f"n{first}", f"n{second}")
            for kind in ("n", "p"):
                radius = least([diffusions.diffusion(net, kind) for net in nets], kind, diffusions.nwell)
                lines.append(f"pair_{nets[0]}_{nets[1]}_{SIDES[kind]}_um = {micrometres(diffusions, radius)}")
                pairs.append((radius, f"{nets[0]} {nets[1]} {SIDES[kind]}"))
    least_pair = min(radius for radius, _ in pairs)
    lines.append(f"least_same_value_um = {micrometres(diffusions, least_pair)}")
    lines.append(f"least_same_value_pair = {'; '.join(name for radius, name in pairs if radius == least_pair)}")

    # FAILING SETS
    # Sets of one net are left out of the least figures, because a single net is reached at radius zero.
    wide, narrow = [], []
    for nets, stored in sets:
        key = f"set_{'_'.join(nets)}_q{stored}"
        radius = set_radius(diffusions, nets, stored)
        lines.append(f"{key}_um = {both_sides(nets, stored) if radius is None else micrometres(diffusions, radius)}")
        lines.append(f"{key}_dice = {len(study.dice(nets))}")
        if radius is not None and len(nets) > 1:
            (wide if len(study.dice(nets)) >= 3 else narrow).append((radius, study.name(nets, stored)))
    if sets:
        lines.append(f"failing_three_dice_sets = {'; '.join(name for _, name in wide) or 'none'}")
        lines += lowest(diffusions, "least_failing_three_dice", wide)
        lines.append(f"failing_two_dice_sets = {'; '.join(name for _, name in narrow) or 'none'}")
        lines += lowest(diffusions, "least_failing_two_dice", narrow)

    # THREE DICE GROUPS
    if dice < 3:
        lines.append(f"least_three_group_um = none, {dice} DICE cells")
        return lines
    best = None
    for kind in ("n", "p"):
        groups = [[diffusions.diffusion(f"n{4 * group + offset}", kind) for offset in range(4)]
                  for group in range(dice)]
        radius, chosen = least_three(groups, kind, diffusions.nwell)
        if best is None or radius < best[0]:
            best = (radius, kind, chosen)
    lines.append(f"least_three_group_um = {micrometres(diffusions, best[0])}")
    lines.append(f"least_three_group_dice = {' '.join(str(group) for group in best[2])} {SIDES[best[1]]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exlatch.upset.spacing",
                                     description="Least strike radii that reach sets of storage nets in a layout.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="exl_qnulat_1")
    parser.add_argument("--dice", type=int, help="DICE cells of the latch, n0 upwards (known for "
                        + ", ".join(f"{cell} {count}" for cell, count in DICE.items()) + ")")
    parser.add_argument("--sets", type=Path, default=SETS, help=f"set file (default {SETS.relative_to(ROOT)})")
    parser.add_argument("--no-sets", action="store_true", help="skip the set file")
    parser.add_argument("--keep", type=Path, help="folder that keeps the LVS database, log and netlist")
    arguments = parser.parse_args(argv)
    try:
        dice = DICE.get(arguments.cell) if arguments.dice is None else arguments.dice
        if dice is None or dice < 1:
            raise UpsetError(f"give --dice for {arguments.cell}")
        sets = [] if arguments.no_sets else read_sets(arguments.sets, dice)
        with tempfile.TemporaryDirectory() as scratch:
            folder = arguments.keep or Path(scratch)
            folder.mkdir(parents=True, exist_ok=True)
            database = extract(arguments.gds, arguments.cell, folder)
            lines = figures(Diffusions(database, arguments.cell, arguments.gds), dice, sets)
    except UpsetError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
