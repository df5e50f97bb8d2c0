import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
TECH_LEF = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
SITE_LEF = ROOT / "lef" / "exlatch_site.lef"
TRACKS = ROOT / "flow" / "make_tracks.tcl"
HEIGHT = 7560                  # row height (nm)


def block_def(name, width, components, nets):
    """DEF text of an unrouted block: components [(inst, master, x um, orientation)], nets {net: [(inst, pin)]}.

    N and FN instances go in the bottom row, FS and S instances in the flipped row above it."""
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {name} ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {round(width * 1000)} {2 * HEIGHT} ) ;",
             f"ROW row_0 ExlSite 0 0 N DO {round(width / 0.48)} BY 1 STEP 480 0 ;",
             f"ROW row_1 ExlSite 0 {HEIGHT} FS DO {round(width / 0.48)} BY 1 STEP 480 0 ;",
             f"COMPONENTS {len(components)} ;"]
    for inst, master, x, orientation in components:
        y = HEIGHT if orientation in ("FS", "S") else 0
        lines.append(f"- {inst} {master} + PLACED ( {round(x * 1000)} {y} ) {orientation} ;")
    lines += ["END COMPONENTS", f"NETS {len(nets)} ;"]
    for net, pins in nets.items():
        lines.append(f"- {net} {' '.join(f'( {inst} {pin} )' for inst, pin in pins)} ;")
    return "\n".join(lines + ["END NETS", "END DESIGN", ""])


def build(folder, lefs, def_text):
    """Runs the router's pin access on the block and writes block.odb into the folder."""
    folder = Path(folder)
    (folder / "block.def").write_text(def_text)
    script = [f"read_lef {os.path.expandvars(TECH_LEF)}", f"read_lef {SITE_LEF}"]
    script += [f"read_lef {lef}" for lef in lefs]
    script += [f"read_def {folder / 'block.def'}", f"source {TRACKS}", "set_routing_layers -signal Metal2-Metal5",
               "pin_access", f"write_db {folder / 'block.odb'}"]
    (folder / "block.tcl").write_text("\n".join(script) + "\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(folder / "block.tcl")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "block.odb").is_file():
        raise RuntimeError(f"openroad did not build the case block:\n{result.stdout}\n{result.stderr}")
    return str(folder / "block.odb")


HAND_SCRIPT = """import odb
database = odb.dbDatabase.create()
odb.read_db(database, {source!r})
block = database.getChip().getBlock()
inst = block.findInst({inst!r})
mpin = inst.getMaster().findMTerm({pin!r}).getMPins()[0]
left, bottom = inst.getLocation()
for x, y, layer, directions in {points!r}:
    point = odb.dbAccessPoint_create(block, mpin, {index})
    point.setPoint(odb.Point(x - left, y - bottom))
    point.setLayer(database.getTech().findLayer(layer))
    for direction in directions:
        point.setAccess(True, direction)
inst.setPinAccessIdx({index})
odb.write_db(database, {target!r})
"""


def add_access_points(source, target, inst, pin, points, index=40):
    """Copies the database with the instance's pin given its own access points [(x, y, layer, [direction])].

    The points go into a new pin access group, so the router's groups below it stay empty."""
    script = Path(target).with_suffix(".py")
    script.write_text(HAND_SCRIPT.format(source=str(source), target=str(target), inst=inst, pin=pin, points=points,
                                         index=index))
    result = subprocess.run(["openroad", "-python", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not Path(target).is_file():
        raise RuntimeError(f"openroad did not write the case database:\n{result.stdout}\n{result.stderr}")
    return str(target)


if __name__ == "__main__":
    print(build(sys.argv[1], sys.argv[3:], Path(sys.argv[2]).read_text()))
