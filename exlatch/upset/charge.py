import argparse
import os
import sys
from pathlib import Path

from exlatch import ngspice
from exlatch.upset import qnulat, runner, study
from exlatch.upset.strike import UpsetError

LOW = 10e-15                   # C a net
HIGH = 100e-15
RESOLUTION = 2e-15


def bisect(failures, low=LOW, high=HIGH, resolution=RESOLUTION, report=print):
    """The charge a net, to the resolution, below which every case recovers; failures(charge) lists the misses.

    Returns (low, high): every case recovers at low and some case fails at high."""
    if not 0 < low < high or not resolution > 0:
        raise UpsetError(f"no bisection from {low} to {high} C in steps of {resolution} C")
    found = failures(high)
    report(f"{high * 1e15:.2f} fC: {len(found)} failing")
    if not found:
        raise UpsetError(f"every case recovers at {high * 1e15:.2f} fC, so there is nothing to bisect")
    found = failures(low)
    report(f"{low * 1e15:.2f} fC: {len(found)} failing")
    if found:
        raise UpsetError(f"{len(found)} cases fail at {low * 1e15:.2f} fC already: {', '.join(sorted(found)[:5])}")
    while high - low > resolution + 1e-21:
        middle = (low + high) / 2
        found = failures(middle)
        report(f"{middle * 1e15:.2f} fC: {len(found)} failing" + (f" ({', '.join(sorted(found)[:4])})" if found else ""))
        if found:
            high = middle
        else:
            low = middle
    return low, high


def narrowing(run, names, high=HIGH):
    """failures(charge) for bisect that runs only the cases failing at the least charge that failed so far.

    A case that recovers at one charge is taken to recover at every smaller one, and the names given are those
    that fail at the high end."""
    suspects = list(names)
    known = {high: set(names)}

    def failures(charge):
        if charge not in known:
            least = min(value for value, failing in known.items() if failing)
            found = run(charge, list(suspects))
            if not found <= set(suspects):
                raise UpsetError(f"a run at {charge * 1e15:.2f} fC returned cases it was not given")
            known[charge] = found
            if found and charge < least:
                suspects[:] = [name for name in suspects if name in found]
        return known[charge]

    return failures, known


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exlatch.upset.charge")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("results", type=Path, help="the study's results at 100 fC for this corner")
    parser.add_argument("--cell", default=qnulat.CELL)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=max(1, len(os.sched_getaffinity(0)) - 1))
    arguments = parser.parse_args(argv)

    try:
        cell = runner.Target(arguments.netlist, arguments.cell, qnulat.levels(), qnulat.wiring())
        names = [name for name, (recovery, _) in study.read(arguments.results).items() if study.failed(recovery)]
        print(f"{arguments.cell} {arguments.corner}: {len(names)} cases fail at 100 fC", flush=True)

        if not names:
            print(f"{arguments.cell} {arguments.corner}: every case recovers at {HIGH * 1e15:.2f} fC a net")
            return 0

        def run(charge, suspects):
            todo = study.named(cell, suspects, charge)
            folder = arguments.out / f"{arguments.corner}_{charge * 1e15:.2f}fC"
            results = study.study(cell, todo, arguments.corner, folder, folder.parent / f"{folder.name}.txt",
                                  arguments.jobs, [f"{arguments.cell} from {arguments.netlist}, {arguments.corner}, "
                                                   f"{charge * 1e15:.2f} fC a net, {len(todo)} cases"])
            return {name for name in suspects if study.failed(results[name][0])}

        failures, known = narrowing(run, names, HIGH)

        # Below the range is a result too, not a failed run.
        if failures(LOW):
            print(f"{arguments.cell} {arguments.corner}: {len(known[LOW])} cases fail at {LOW * 1e15:.2f} fC a net "
                  f"already: {', '.join(sorted(known[LOW]))}", flush=True)
            return 0
        low, high = bisect(failures)
        print(f"{arguments.cell} {arguments.corner}: every case recovers at {low * 1e15:.2f} fC a net, "
              f"some fail at {high * 1e15:.2f} fC", flush=True)
    except (UpsetError, ngspice.SimulationError, OSError) as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
