import argparse
import resource
import sys
import time
import tomllib
from pathlib import Path

from exlatch import ngspice
from exlatch.characterize import abstract, combinational
from exlatch.characterize import latch as latches
from exlatch.characterize import liberty
from exlatch.characterize.bench import CharacterizationError
from exlatch.characterize.waves import WaveError

PHYSICAL = {"SPACER": "fill", "WELLTAP": "tap"}


def library_cells(config):
    path = Path(config)
    if not path.is_file():
        raise CharacterizationError(f"configuration not found: {path}")
    try:
        cells = tomllib.loads(path.read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise CharacterizationError(f"no [library] cells in {path}: {error}") from None
    return list(cells)


def characterize_latch(cell, area, netlist, corner, root, jobs, pdk, log):
    latch = latches.LATCHES[cell]
    bench = latches.bench(latch, netlist, corner, root, jobs, pdk)
    steps = {}

    def report(text):
        log(f"{cell} {corner}: {text}")

    def step(name, function, *arguments, **options):
        start = time.time()
        steps[name] = function(bench, latch, *arguments, **options)
        log(f"{cell} {corner}: {name} in {time.time() - start:.0f} s")
        return steps[name]

    data = step("data", latches.data_tables)
    step("enable", latches.enable_tables)
    step("passive", latches.passive)
    step("leakage", latches.leakage)
    holds = step("hold", latches.hold, progress=report)
    constraint_load = latches.LOADS.index(latches.CONSTRAINT_LOAD)
    delays = {(i, rising): data["rise_delay" if rising else "fall_delay"][i, constraint_load]
              for i in range(len(latches.SLEWS)) for rising in (True, False)}
    step("setup", latches.setup, holds, delays, progress=report)
    step("width", latches.width, progress=report)
    return liberty.LatchResults(cell, area, bench.vdd, latch, **steps)


def characterize_gate(cell, area, netlist, corner, root, jobs, pdk, log):
    gate = combinational.GATES[cell]
    bench = combinational.bench(gate, netlist, corner, root, jobs, pdk)
    start = time.time()
    tables = combinational.delay_tables(bench, gate)
    leakage = combinational.leakage(bench, gate)
    log(f"{cell} {corner}: tables and leakage in {time.time() - start:.0f} s")
    return liberty.GateResults(cell, area, gate, tables, leakage)


def characterize_tie(cell, area, netlist, corner, root, jobs, pdk, log):
    tie = combinational.TIES[cell]
    bench = combinational.bench(tie, netlist, corner, root, jobs, pdk)
    start = time.time()
    leakage = combinational.tie_leakage(bench, tie)
    log(f"{cell} {corner}: leakage in {time.time() - start:.0f} s")
    return liberty.TieResults(cell, area, tie, leakage)


def characterisation(cell):
    """The characteriser of the cell's kind, or None."""
    for table, function in ((latches.LATCHES, characterize_latch), (combinational.GATES, characterize_gate),
                            (combinational.TIES, characterize_tie)):
        if cell in table:
            return function
    return None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m exlatch.characterize")
    parser.add_argument("config", help="signoff configuration with [library] cells")
    parser.add_argument("corner")
    parser.add_argument("output", help="Liberty file to write")
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("--runs", default=None, help="folder for the ngspice runs (default: beside the output)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--pdk", default=ngspice.PDK)
    options = parser.parse_args(arguments)

    output = Path(options.output)
    root = Path(options.runs or output.parent / f"runs_{options.corner}")
    log = lambda text: print(text, file=sys.stderr, flush=True)
    try:
        condition = ngspice.corner(options.corner)
        cells = []
        for cell in library_cells(options.config):
            width, height, kind = abstract.macro(options.lef.format(cell=cell), cell)
            area = width * height
            characterize = characterisation(cell)
            if characterize is not None:
                netlist = options.extracted.format(cell=cell)
                cells.append(characterize(cell, area, netlist, options.corner, root, options.jobs, options.pdk, log))
            elif len(kind) == 2 and kind[1] in PHYSICAL:
                cells.append(liberty.Physical(cell, area, PHYSICAL[kind[1]]))
            else:
                raise CharacterizationError(f"{cell} (CLASS {' '.join(kind)}) has no characterisation")
    except (CharacterizationError, abstract.LefError, ngspice.SimulationError, WaveError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(liberty.library(f"exlatch_{options.corner}", condition, cells))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{output}: {(used.ru_utime + used.ru_stime) / 60:.2f} CPU-min of ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
