import argparse
import os
import pwd
import subprocess
import sys
from pathlib import Path

PDK = "ihp-sg13g2"
CELLS = Path(__file__).resolve().parent.parent / "cells"


class NetlistError(RuntimeError):
    pass


def xschemrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(root) / PDK / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise NetlistError(f"kit xschemrc not found: {path}")
    return path


def home():
    return Path(os.environ.get("HOME") or pwd.getpwuid(os.getuid()).pw_dir)


def check(path, cell):
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if not header:
        raise NetlistError(f"{path} has no .subckt line")
    if header[0].split()[1:2] != [cell]:
        raise NetlistError(f"{path} starts with '{header[0]}', expected .subckt {cell}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError(f"{path} has no .ends")

    # xschem exits 0 when a symbol cannot be found and leaves a comment in place of the device.
    missing = [line for line in lines if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"{path} has missing symbols:\n" + "\n".join(missing))


def netlist(cell, outdir, cells=CELLS):
    schematic = Path(cells) / cell / f"{cell}.sch"
    if not schematic.is_file():
        raise NetlistError(f"schematic not found: {schematic}")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    target = outdir / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # Create $HOME/.xschem up front, because the CI home starts empty.
    user = home()
    (user / ".xschem").mkdir(parents=True, exist_ok=True)

    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(xschemrc()),
        "--tcl", "set undo_type memory; set top_is_subckt 1",
        "-o", str(outdir), "-N", target.name,
        str(schematic.resolve()),
    ]
    environment = dict(os.environ, HOME=str(user), PDK=PDK)
    try:
        result = subprocess.run(command, cwd=schematic.parent, env=environment,
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise NetlistError("xschem not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise NetlistError(f"xschem ran over {error.timeout} s on {schematic}") from error
    log = result.stdout + result.stderr

    # Remove a rejected netlist, so make never takes it as up to date.
    try:
        if result.returncode != 0:
            raise NetlistError(f"xschem exited with {result.returncode} on {schematic}:\n{log}")
        if not target.is_file():
            raise NetlistError(f"xschem wrote no netlist for {schematic}:\n{log}")
        check(target, cell)
    except NetlistError:
        target.unlink(missing_ok=True)
        raise
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m exlatch.netlist",
                                     description="Write a cell's schematic netlist with xschem.")
    parser.add_argument("cell")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--cells", type=Path, default=CELLS, help="folder that holds the cell folders")
    arguments = parser.parse_args(argv)
    try:
        path = netlist(arguments.cell, arguments.outdir, arguments.cells)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
