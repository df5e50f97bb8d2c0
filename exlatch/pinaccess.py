import argparse
import dataclasses
import glob
import os
import re
import sys
import tomllib

import klayout.db as db

from exlatch import layers, routedaccess, spice, template

TECH_LEF = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TRACK_PITCH = round(template.COLUMN * 1000)  # Metal2 tracks, nm from the cell origin
GRID = 5                       # manufacturing grid (nm)
METAL1_SPACE = round(layers.M1_SPACE * 1000)
METAL2_SPACE = round(layers.M2_SPACE * 1000)
ORIENTATIONS = ("N", "FN")
SUPPLIES = ("POWER", "GROUND")

# LEF STATEMENTS that are read past
HEADER = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MANUFACTURINGGRID", "NAMESCASESENSITIVE", "CLEARANCEMEASURE",
          "USEMINSPACING", "FIXEDMASK"}
SECTIONS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}
NAMED_SECTIONS = {"LAYER", "VIARULE", "SITE", "NONDEFAULTRULE", "ARRAY"}
MACRO_STATEMENTS = {"CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY", "EEQ", "LEQ", "SOURCE", "FIXEDMASK"}
PIN_STATEMENTS = {"DIRECTION", "USE", "SHAPE", "NETEXPR", "MUSTJOIN", "TAPERRULE", "SUPPLYSENSITIVITY",
                  "GROUNDSENSITIVITY", "PROPERTY", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
                  "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA",
                  "ANTENNADIFFSIDEAREARATIO", "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR"}


class PinAccessError(ValueError):
    pass


@dataclasses.dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    ports: dict = dataclasses.field(default_factory=dict)      # layer: [db.Polygon]


@dataclasses.dataclass
class Macro:
    name: str
    width: int = None
    pins: dict = dataclasses.field(default_factory=dict)
    obstructions: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Library:
    macros: dict = dataclasses.field(default_factory=dict)
    vias: dict = dataclasses.field(default_factory=dict)       # name: {layer: [db.Polygon]}


# READING LEF

class Reader:
    def __init__(self, path):
        self.path = path
        if not os.path.isfile(path):
            raise PinAccessError(f"LEF file {path} not found")
        with open(path, errors="replace") as stream:
            text = stream.read()
        self.tokens = []
        for number, line in enumerate(text.splitlines(), 1):
            line = re.sub(r"#.*", "", line)
            self.tokens += [(word, number) for word in re.findall(r'"[^"]*"|;|[^\s;]+', line)]
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[max(self.position - 1, 0)][1] if self.tokens else 0
        raise PinAccessError(f"{self.path}, line {line}: {message}")

    def word(self, what="a statement"):
        if self.position >= len(self.tokens):
            self.fail(f"the file ends where {what} was expected", self.tokens[-1][1] if self.tokens else 0)
        word, _ = self.tokens[self.position]
        self.position += 1
        return word

    def statement(self):
        words = []
        while (word := self.word("';'")) != ";":
            words.append(word)
        return words

    def number(self, word):
        try:
            return round(float(word) * 1000)
        except ValueError:
            self.fail(f"{word!r} is not a number")

    def skip_section(self, name):
        while True:
            if self.word(f"END {name}").upper() == "END" and self.position < len(self.tokens) \
                    and self.tokens[self.position][0] == name:
                self.position += 1
                return

    def end(self, name):
        word = self.word(f"END {name}")
        if word != name:
            self.fail(f"END {word} closes {name}")

    def shape(self, keyword):
        """A RECT or POLYGON statement, in nm."""
        words = self.statement()
        if words[:1] == ["MASK"]:
            words = words[2:]
        if "ITERATE" in words:
            self.fail(f"{keyword} ITERATE is not read")
        values = [self.number(word) for word in words]
        if keyword == "RECT":
            if len(values) != 4:
                self.fail(f"RECT takes four numbers, not {len(values)}")
            left, bottom, right, top = values
            return db.Polygon(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))
        if len(values) < 6 or len(values) % 2:
            self.fail(f"POLYGON takes three or more points, not {len(values)} numbers")
        return db.Polygon([db.Point(x, y) for x, y in zip(values[::2], values[1::2])])

    def geometry(self, owner, shapes):
        """LAYER, RECT and POLYGON statements up to END; {layer: [polygon]}."""
        layer = None
        while (word := self.word(f"END of {owner}")) != "END":
            key = word.upper()
            if key == "LAYER":
                words = self.statement()
                if not words:
                    self.fail(f"LAYER without a name in {owner}")
                layer = words[0]
            elif key in ("RECT", "POLYGON"):
                if layer is None:
                    self.fail(f"{key} before any LAYER in {owner}")
                shapes.setdefault(layer, []).append(self.shape(key))
            elif key == "CLASS" and owner.startswith("PORT"):
                self.statement()
            else:
                self.fail(f"statement {word} in {owner} is not read")
        return shapes

    def via(self, library):
        name = self.word("a via name")
        while self.position < len(self.tokens) and self.tokens[self.position][0].upper() in ("DEFAULT", "GENERATED"):
            self.position += 1
        shapes = {}
        layer = None
        while (word := self.word(f"END {name}")) != "END":
            key = word.upper()
            if key == "RESISTANCE":
                self.statement()
            elif key == "LAYER" and (words := self.statement()):
                layer = words[0]
            elif key in ("RECT", "POLYGON") and layer:
                shapes.setdefault(layer, []).append(self.shape(key))
            else:
                self.fail(f"statement {word} in VIA {name} is not read")
        self.end(name)
        library.vias[name] = shapes

    def pin(self, macro):
        name = self.word("a pin name")
        pin = Pin(name)
        while (word := self.word(f"END {name}")) != "END":
            key = word.upper()
            if key == "PORT":
                self.geometry(f"PORT of pin {name}", pin.ports)
            elif key == "USE":
                pin.use = " ".join(self.statement()).upper()
            elif key in PIN_STATEMENTS:
                self.statement()
            else:
                self.fail(f"statement {word} in pin {name} of {macro.name} is not read")
        self.end(name)
        if not pin.ports:
            self.fail(f"pin {name} of {macro.name} has no PORT")
        macro.pins[name] = pin

    def macro(self, library):
        name = self.word("a macro name")
        macro = Macro(name)
        while (word := self.word(f"END {name}")) != "END":
            key = word.upper()
            if key == "PIN":
                self.pin(macro)
            elif key == "OBS":
                self.geometry(f"OBS of {name}", macro.obstructions)
            elif key == "SIZE":
                words = self.statement()
                if len(words) != 3 or words[1].upper() != "BY":
                    self.fail(f"SIZE of {name} is not 'SIZE width BY height'")
                macro.width = self.number(words[0])
            elif key == "ORIGIN":
                if [self.number(word) for word in self.statement()] != [0, 0]:
                    self.fail(f"ORIGIN of {name} is not 0 0")
            elif key in MACRO_STATEMENTS:
                self.statement()
            else:
                self.fail(f"statement {word} in MACRO {name} is not read")
        self.end(name)
        if macro.width is None:
            self.fail(f"MACRO {name} has no SIZE")
        library.macros[name] = macro

    def read(self):
        library = Library()
        while self.position < len(self.tokens):
            word = self.word()
            key = word.upper()
            if key in HEADER:
                self.statement()
            elif key in SECTIONS:
                self.skip_section(word)
            elif key in NAMED_SECTIONS:
                self.skip_section(self.word("a name"))
            elif key == "VIA":
                self.via(library)
            elif key == "MACRO":
                self.macro(library)
            elif key == "END":
                if self.word("LIBRARY").upper() != "LIBRARY":
                    self.fail("END outside a section is not END LIBRARY")
                return library
            else:
                self.fail(f"statement {word} is not read")
        self.fail("the file ends without END LIBRARY")


def read_lef(path):
    return Reader(path).read()


def via1_definitions(path):
    """The Via1 definitions of a technology LEF: name to (Metal1 pad, Metal2 pad) as regions around the centre."""
    vias = {}
    for name, shapes in read_lef(path).vias.items():
        if not name.startswith("Via1_"):
            continue
        if not all(shapes.get(layer) for layer in ("Metal1", "Via1", "Metal2")):
            raise PinAccessError(f"{path}: via {name} lacks Metal1, Via1 or Metal2")
        vias[name] = (db.Region(shapes["Metal1"]).merged(), db.Region(shapes["Metal2"]).merged())
    if not vias:
        raise PinAccessError(f"{path} defines no Via1_ vias")
    return vias


# ACCESS

def apart(pad, others, space):
    return (pad & others).is_empty() and pad.separation_check(others, space).is_empty()


def pin_tracks(macro, pin_name, vias, orientation="N"):
    """Track x positions (nm, in the cell's own frame) where a Via1 fits on the pin, placed in this orientation."""
    mirror = db.Trans(db.Trans.M90, db.Vector(macro.width, 0)) if orientation == "FN" else db.Trans()

    def region(shapes):
        return db.Region([shape.transformed(mirror) for shape in shapes]).merged()

    pin = macro.pins[pin_name]
    port = region(pin.ports.get("Metal1", []))
    foreign = {layer: region(macro.obstructions.get(layer, [])) for layer in ("Metal1", "Metal2")}
    for other in macro.pins.values():
        if other.name != pin_name:
            for layer in foreign:
                foreign[layer] += region(other.ports.get(layer, []))
    if port.is_empty():
        return []

    found = []
    box = port.bbox()
    for track in range(-(-box.left // TRACK_PITCH) * TRACK_PITCH, box.right + 1, TRACK_PITCH):
        if any(fits(port, foreign, metal1, metal2, track) for metal1, metal2 in vias.values()):
            found.append(track)
    return sorted(mirror.inverted().trans(db.Point(track, 0)).x for track in found)


def fits(port, foreign, metal1, metal2, track):
    """Whether the via fits at some height on the track, its centre on the grid."""
    extent = metal1.bbox()
    column = port & db.Region(db.Box(track + extent.left, port.bbox().bottom, track + extent.right, port.bbox().top))
    if column.is_empty():
        return False
    low = column.bbox().bottom - extent.bottom
    high = column.bbox().top - extent.top
    for y in range(-(-low // GRID) * GRID, high + 1, GRID):
        move = db.Trans(db.Vector(track, y))
        metal1_pad = metal1.transformed(move)
        if (metal1_pad - port).is_empty() and apart(metal1_pad, foreign["Metal1"], METAL1_SPACE) \
                and apart(metal2.transformed(move), foreign["Metal2"], METAL2_SPACE):
            return True
    return False


def signal_pins(macro):
    return [name for name, pin in macro.pins.items() if pin.use not in SUPPLIES]


def access(macro, vias):
    """Pin name to {orientation: [track x]}."""
    return {pin: {orientation: pin_tracks(macro, pin, vias, orientation) for orientation in ORIENTATIONS}
            for pin in signal_pins(macro)}


def fewest(tracks):
    """Tracks of a pin in its worse orientation."""
    return min(len(x) for x in tracks.values())


def least(counts):
    """(tracks, cell, pin) of the pin with the fewest tracks, from {(cell, pin): tracks}."""
    if not counts:
        raise PinAccessError("no signal pin to judge")
    return min((tracks, cell, pin) for (cell, pin), tracks in counts.items())


# CONFIGURATION

def expand(path):
    expanded = os.path.expandvars(path)
    if "$" in expanded:
        raise PinAccessError(f"{path}: a variable is not set")
    return expanded


def settings(config):
    if not os.path.isfile(config):
        raise PinAccessError(f"configuration {config} not found")
    with open(config, "rb") as stream:
        try:
            return tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise PinAccessError(f"{config}: {error}") from None


def row_cells(config):
    """Cell name to its LEF files, for the row cells of a signoff configuration: the [library] cells and any
    [[cell]] entry beside them that is a row cell."""
    library = settings(config).get("library", {})
    if not library.get("cells"):
        raise PinAccessError(f"{config} lists no [library] cells")
    own = {entry.get("name"): entry for entry in settings(config).get("cell", [])}
    cells = {}
    for cell in list(library["cells"]) + [name for name in own if name not in library["cells"]]:
        entry = own.get(cell, {})
        if not entry.get("row", library.get("row", True)):
            continue
        files = entry.get("lef", library.get("lef"))
        if not files:
            raise PinAccessError(f"{config} gives no LEF for {cell}")
        cells[cell] = [expand(path.replace("{cell}", cell)) for path in ([files] if isinstance(files, str) else files)]
    return cells


def routed_database(config):
    """The [routed] database of a configuration, or None where it has no [routed] table."""
    routed = settings(config).get("routed")
    if routed is None:
        return None
    if not routed.get("odb"):
        raise PinAccessError(f"{config}: [routed] gives no odb, and access points are read only from a database")
    pattern = expand(routed["odb"])
    found = sorted(glob.glob(pattern)) if glob.has_magic(pattern) else [pattern]
    if len(found) != 1:
        raise PinAccessError(f"{config}: [routed] odb {pattern} matches {len(found) or 'no'} files, not one")
    return found[0]


def subcircuit_ports(netlist):
    try:
        return {name: list(subckt.ports) for name, subckt in spice.read_subckts(netlist).items()}
    except spice.NetlistError as error:
        raise PinAccessError(str(error)) from None


def judge(config, tech, netlist=None):
    """{(cell, pin): {orientation: [track x]}} over the signal pins of the row cells."""
    vias = via1_definitions(expand(tech))
    ports = subcircuit_ports(netlist) if netlist else None
    counts = {}
    judged = set()
    for cell, files in row_cells(config).items():
        found = {}
        for path in files:
            found.update(read_lef(path).macros)
        if cell not in found:
            raise PinAccessError(f"no MACRO {cell} in {', '.join(files)}")
        macro = found[cell]
        judged.add(cell)

        missing = [port for port in (ports or {}).get(cell, []) if port not in macro.pins]
        if missing:
            raise PinAccessError(f"{cell}: port {' '.join(missing)} has no LEF pin, so its access cannot be judged")
        for pin, tracks in access(macro, vias).items():
            counts[cell, pin] = tracks
    if ports is not None and not set(ports) & judged:
        raise PinAccessError(f"netlist {netlist} holds none of the row cells")
    return counts


def report(counts):
    lines = []
    for (cell, pin), tracks in sorted(counts.items()):
        where = ", ".join(f"{orientation} {len(x)} at x {' '.join(f'{value / 1000:.2f}' for value in x) or 'none'}"
                          for orientation, x in tracks.items())
        lines.append(f"{cell} {pin}: {where}")

    numbers = {key: fewest(tracks) for key, tracks in counts.items()}
    for cell in sorted({cell for cell, _ in numbers}):
        lines.append(f"{cell}_min_tracks = {least({key: n for key, n in numbers.items() if key[0] == cell})[0]}")
    lines.append(f"lef_min_tracks = {least(numbers)[0]}")
    return lines


def judge_routed(config, tech, netlist):
    """Figures and the table of master pins for the routed block that the netlist holds beside any row cells."""
    path = routed_database(config)
    if path is None:
        raise PinAccessError(f"netlist {netlist} holds more than the row cells, and {config} has no [routed] table")
    block = routedaccess.read_odb(path)
    cells = row_cells(config)
    others = sorted(set(subcircuit_ports(netlist)) - set(cells))
    if others != [block.name]:
        raise PinAccessError(f"netlist {netlist} holds {' '.join(others) or 'no subcircuit'} besides the row cells, "
                             f"not exactly the routed block {block.name}")

    foreign = sorted(block.masters - set(cells))
    if foreign:
        raise PinAccessError(f"{block.name} uses {' '.join(foreign)}, which {config} does not list as row cells")
    counts = {key: tracks for key, tracks in judge(config, tech).items() if key[0] in block.masters}

    found = routedaccess.master_pins(block)
    lines = report(counts) + [f"routed_min_tracks = {routedaccess.least(found)}"]
    return lines, [f"{block.name} from {path}"] + routedaccess.table(block, found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m exlatch.pinaccess",
                                     description="Metal2 tracks with a Via1 on each signal pin of the row cells' LEF, "
                                                 "or of the routed block from the router's access points.")
    parser.add_argument("config", help="signoff configuration that lists the cells, their LEF and the routed block")
    parser.add_argument("--tech", default=TECH_LEF, help=f"technology LEF with the Via1 definitions (default {TECH_LEF})")
    parser.add_argument("--netlist", help="SPICE netlist of the cells, each of whose ports must have a LEF pin to "
                                          "judge, or of the routed block")
    args = parser.parse_args(argv)
    try:
        # signoff hands the bench one netlist with every cell of its list, so the row cells and the
        # routed block can come together.
        ports = subcircuit_ports(args.netlist) if args.netlist else {}
        cells = set(row_cells(args.config))
        table = []
        if ports and not set(ports) & cells:
            lines, table = judge_routed(args.config, args.tech, args.netlist)
        else:
            lines = report(judge(args.config, args.tech, args.netlist))
            if set(ports) - cells:
                routed, table = judge_routed(args.config, args.tech, args.netlist)
                lines += routed[-1:]
        if table:
            print("\n".join(table), file=sys.stderr)
        print("\n".join(lines))
    except (PinAccessError, routedaccess.RoutedAccessError, OSError) as error:
        print(f"pinaccess: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
