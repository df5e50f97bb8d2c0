import dataclasses
import os
import shutil
import subprocess
import tempfile

ACCESS_LAYER = "Metal1"        # pins are on Metal1, reached by Via1
TRACK_LAYER = "Metal2"
DUMPER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "odb_access.py")


class RoutedAccessError(ValueError):
    pass


@dataclasses.dataclass
class Pin:
    inst: str
    master: str
    name: str
    net: str
    orient: str
    left: int
    points: list = dataclasses.field(default_factory=list)    # (x, y, layer, up), block dbu


@dataclasses.dataclass
class Least:
    tracks: int
    inst: str
    orient: str
    offsets: list              # track x from the instance's left edge, block dbu
    points: int                # every access point of that instance's pin
    instances: int


@dataclasses.dataclass
class Block:
    name: str = None
    dbu: int = None
    tracks: set = dataclasses.field(default_factory=set)        # Metal2 track x, block dbu
    masters: set = dataclasses.field(default_factory=set)
    pins: list = dataclasses.field(default_factory=list)


# READING THE ACCESS POINT REPORT

def parse(text, source="report"):
    block = Block()
    inst = None
    pin = None
    ended = False

    def fail(number, message):
        raise RoutedAccessError(f"{source}, line {number}: {message}")

    def integers(number, words):
        try:
            return [int(word) for word in words]
        except ValueError:
            fail(number, f"{' '.join(words)} are not whole numbers")

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            fail(number, "text after end")
        key = words[0]
        if key == "block" and len(words) == 2:
            block.name = words[1]
        elif key == "dbu" and len(words) == 2:
            block.dbu, = integers(number, words[1:])
            if block.dbu < 1:
                fail(number, "database units must be positive")
        elif key == "tracks" and len(words) == 5:
            if words[1] != TRACK_LAYER:
                fail(number, f"tracks of {words[1]}, not {TRACK_LAYER}")
            origin, count, step = integers(number, words[2:])
            if count < 1 or step < 1:
                fail(number, "a track pattern needs a count and a step")
            block.tracks.update(origin + step * index for index in range(count))
        elif key == "inst" and len(words) == 7:
            left, _, _ = integers(number, words[4:])
            inst = (words[1], words[2], words[3], left)
            block.masters.add(words[2])
            pin = None
        elif key == "pin" and len(words) == 3:
            if inst is None:
                fail(number, "pin before any inst")
            name, master, orient, left = inst
            pin = Pin(name, master, words[1], None if words[2] == "-" else words[2], orient, left)
            block.pins.append(pin)
        elif key == "point" and len(words) == 5 and words[4] in ("up", "-"):
            if pin is None:
                fail(number, "point before any pin")
            x, y = integers(number, words[1:3])
            pin.points.append((x, y, words[3], words[4] == "up"))
        elif key == "end" and len(words) == 1:
            ended = True
        else:
            fail(number, f"line {line.strip()!r} is not read")

    if not ended:
        raise RoutedAccessError(f"{source} ends without its end line")
    if block.name is None:
        raise RoutedAccessError(f"{source} gives no block name")
    if block.dbu is None:
        raise RoutedAccessError(f"{source} gives no database units")
    if not block.tracks:
        raise RoutedAccessError(f"{source} gives no {TRACK_LAYER} tracks")
    return block


def read_report(path):
    if not os.path.isfile(path):
        raise RoutedAccessError(f"access point report {path} not found")
    with open(path, errors="replace") as stream:
        return parse(stream.read(), path)


# READING THE DATABASE

def read_odb(path):
    if not os.path.isfile(path):
        raise RoutedAccessError(f"database {path} not found")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise RoutedAccessError("openroad is not on the PATH")
    with tempfile.TemporaryDirectory() as folder:
        report = os.path.join(folder, "access_points.txt")
        command = [openroad, "-python", "-no_init", "-no_splash", "-exit", DUMPER, os.path.abspath(path), TRACK_LAYER,
                   report]
        result = subprocess.run(command, capture_output=True, text=True, errors="replace", cwd=folder)
        if result.returncode != 0:
            said = [line for line in (result.stdout + result.stderr).splitlines()
                    if line.strip() and "memory leak" not in line]
            tail = "\n  ".join(said[-6:])
            raise RoutedAccessError(f"openroad could not read the access points of {path} (exit {result.returncode})"
                                    + (f":\n  {tail}" if tail else ""))
        return read_report(report)


# TRACKS

def pin_tracks(pin, tracks):
    """Metal2 track x (block dbu) with a Metal1 access point on the track that the router can leave by a via up."""
    return sorted({x for x, _, layer, up in pin.points if layer == ACCESS_LAYER and up and x in tracks})


def master_pins(block):
    """(master, pin): the instance with the fewest tracks, over the connected pins of the block."""
    found = {}
    for pin in block.pins:
        if pin.net is None:
            continue
        tracks = pin_tracks(pin, block.tracks)
        key = (pin.master, pin.name)
        seen = found.get(key)
        if seen is None or (len(tracks), pin.inst) < (seen.tracks, seen.inst):
            found[key] = Least(len(tracks), pin.inst, pin.orient, [x - pin.left for x in tracks], len(pin.points),
                               seen.instances + 1 if seen else 1)
        else:
            seen.instances += 1
    return found


def least(found):
    if not found:
        raise RoutedAccessError("the block has no connected signal pin to judge")
    return min(entry.tracks for entry in found.values())


def table(block, found):
    lines = [f"{'master':<20} {'pin':<8} {'instances':>9} {'tracks':>6} {'points':>6}  fewest at (track x from the "
             "instance's left edge, um)"]
    for (master, name), entry in sorted(found.items()):
        where = " ".join(f"{x / block.dbu:.2f}" for x in entry.offsets) or "none"
        lines.append(f"{master:<20} {name:<8} {entry.instances:>9} {entry.tracks:>6} {entry.points:>6}  "
                     f"{entry.inst} {entry.orient}: {where}")
    return lines
