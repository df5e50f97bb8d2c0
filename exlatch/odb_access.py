import ctypes
import os
import sys

import odb

SUPPLIES = ("POWER", "GROUND")
VECTOR_BYTES = 24              # begin, end and capacity pointers of a libstdc++ std::vector
POINTER_BYTES = 8


def fail(message):
    print(f"odb_access: error: {message}", file=sys.stderr)
    sys.exit(1)


def words(address, count):
    return list((ctypes.c_uint64 * count).from_address(address))


def pin_access(mpin, by_address):
    """The access point groups of a master pin, one list per pin access index."""
    # dbMPin.getPinAccess returns a vector of vectors that the SWIG wrapper leaves opaque, so the vector words are
    # read here and every pointer is matched against dbBlock.getAccessPoints(). A pointer that matches no access
    # point of this pin stops the run rather than being skipped.
    handle = mpin.getPinAccess()
    start, finish, _ = words(int(handle), 3)
    if finish < start or (finish - start) % VECTOR_BYTES:
        fail(f"pin access of {mpin.getMTerm().getName()} is not a vector of vectors")
    groups = []
    for inner in range(start, finish, VECTOR_BYTES):
        begin, end, _ = words(inner, 3)
        count = (end - begin) // POINTER_BYTES
        if end < begin or count > len(by_address):
            fail(f"pin access of {mpin.getMTerm().getName()} holds a broken vector")
        points = []
        for address in words(begin, count) if count else []:
            point = by_address.get(address)
            if point is None or point.getMPin() is None or int(point.getMPin().this) != int(mpin.this):
                fail(f"pin access of {mpin.getMTerm().getName()} points outside its own access points")
            points.append(point)
        groups.append(points)
    return groups


def main(path, layer_name, out):
    if not os.path.isfile(path):
        fail(f"database {path} not found")
    database = odb.dbDatabase.create()
    odb.read_db(database, path)
    chip = database.getChip()
    if chip is None or chip.getBlock() is None:
        fail(f"{path} holds no block")
    block = chip.getBlock()
    layer = database.getTech().findLayer(layer_name)
    if layer is None:
        fail(f"{path} has no layer {layer_name}")
    grid = block.findTrackGrid(layer)
    if grid is None or grid.getNumGridPatternsX() == 0:
        fail(f"{path} has no vertical {layer_name} tracks")

    lines = [f"block {block.getName()}", f"dbu {block.getDbUnitsPerMicron()}"]
    for index in range(grid.getNumGridPatternsX()):
        origin, count, step = grid.getGridPatternX(index)
        lines.append(f"tracks {layer_name} {origin} {count} {step}")

    # ACCESS POINTS BY INSTANCE
    by_address = {int(point.this): point for point in block.getAccessPoints()}
    groups = {}
    for inst in block.getInsts():
        left, bottom = inst.getLocation()
        index = inst.getPinAccessIdx()
        lines.append(f"inst {inst.getName()} {inst.getMaster().getName()} {inst.getOrient()} {left} {bottom} {index}")
        for iterm in inst.getITerms():
            term = iterm.getMTerm()
            if term.getSigType() in SUPPLIES:
                continue
            net = iterm.getNet()
            lines.append(f"pin {term.getName()} {net.getName() if net else '-'}")
            for mpin in term.getMPins():
                key = int(mpin.this)
                if key not in groups:
                    groups[key] = pin_access(mpin, by_address)
                if 0 <= index < len(groups[key]):
                    # The router keeps a point in the placed orientation, relative to the instance's lower left
                    # corner (its location, not its origin, which differs for flipped instances).
                    for point in groups[key][index]:
                        x, y = point.getPoint()
                        lines.append(f"point {left + x} {bottom + y} {point.getLayer().getName()}"
                                     f" {'up' if point.hasAccess('UP') else '-'}")

    lines.append("end")
    with open(out, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        fail("usage: openroad -python -exit odb_access.py DATABASE LAYER REPORT")
    main(*sys.argv[1:])
