import argparse
import concurrent.futures
import itertools
import math
import os
import resource
import sys
import time
from pathlib import Path

from exlatch import ngspice
from exlatch.upset import qnulat, runner
from exlatch.upset.strike import CHARGE, UpsetError

ROTATION = 4                   # n0..n19 map onto themselves when every index moves by one DICE
LISTS = ("rotation", "output", "all")
CASES = "cases.txt"            # the case names of a run folder, in instance order


# SETS

def index(net):
    return int(net[1:])


def rotated(nets, steps):
    return tuple(sorted((f"n{(index(net) + ROTATION * steps) % len(qnulat.NODES)}" for net in nets), key=index))


def canonical(nets):
    """The first of a set's rotations, by node index."""
    return min((rotated(nets, steps) for steps in range(len(qnulat.NODES) // ROTATION)),
               key=lambda item: [index(net) for net in item])


def core_sets(largest=4):
    """Every set of one to four of n0..n19, in index order."""
    return [tuple(f"n{number}" for number in chosen)
            for size in range(1, largest + 1) for chosen in itertools.combinations(range(len(qnulat.NODES)), size)]


def output_sets(largest=4):
    """Every set that holds q_n: q_n alone and with one to three of n0..n19."""
    return [("q_n",)] + [nets + ("q_n",) for nets in core_sets(largest - 1)]


def storage_sets(which, largest=4):
    """The rotation-distinct sets of n0..n19, the sets that hold q_n, both, or the whole list."""
    if which == "rotation":
        return [nets for nets in core_sets(largest) if canonical(nets) == nets]
    if which == "output":
        return output_sets(largest)
    if which == "all":
        return core_sets(largest) + output_sets(largest)
    raise UpsetError(f"no set list {which!r}; the lists are {', '.join(LISTS)}")


def study_sets(largest=4):
    return storage_sets("rotation", largest) + storage_sets("output", largest)


def name(nets, stored):
    return f"{','.join(nets)}@{stored}"


def parse(text):
    """A case name back to its nets and stored value."""
    nets, separator, stored = text.partition("@")
    if not separator or stored not in ("0", "1") or not nets:
        raise UpsetError(f"unreadable case name {text!r}")
    found = tuple(nets.split(","))
    if len(set(found)) != len(found):
        raise UpsetError(f"case {text!r} names a net twice")
    for net in found:
        if net not in qnulat.STORAGE:
            raise UpsetError(f"case {text!r} names {net}, which is not a storage net")
    return found, int(stored)


def dice(nets):
    """The DICE cells a set reaches; q_n belongs to none."""
    return sorted({index(net) // 4 for net in nets if net != "q_n"})


def cases(cell, sets, charge=CHARGE):
    return [runner.Case(name(nets, stored), stored, cell.upsetting(nets, stored, charge))
            for nets in sets for stored in (0, 1)]


def named(cell, names, charge=CHARGE):
    """The cases of a list of case names."""
    found = []
    for text in names:
        nets, stored = parse(text)
        found.append(runner.Case(text, stored, cell.upsetting(nets, stored, charge)))
    return found


# RESULTS FILE
# One line a case: its name, the recovery in ns or "out" with the net still out, the net that settled last.

def line(result):
    if result.recovery is None:
        return f"{result.case.name} out {result.last}"
    # Rounded up, so a case just past the limit never reads back as recovered.
    return f"{result.case.name} {math.ceil(round(result.recovery * 1e15, 3)) / 1e6:.6f} {result.last}"


def read(path):
    """Case name to (recovery in s or None, last net) from a results file; '#' lines are notes."""
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"results file not found: {path}")
    found = {}
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip() or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise UpsetError(f"{path}:{number}: expected a case, a recovery and a net, got {text!r}")
        case, value, last = fields
        parse(case)
        if value == "out":
            recovery = None
        else:
            try:
                recovery = float(value) * 1e-9
            except ValueError:
                raise UpsetError(f"{path}:{number}: recovery {value!r} is not a number") from None
            if not recovery >= 0:
                raise UpsetError(f"{path}:{number}: recovery {value!r} is not a time")
        if case in found:
            raise UpsetError(f"{path}:{number}: case {case} repeats")
        found[case] = (recovery, last)
    return found


def failed(recovery):
    return recovery is None or recovery > runner.LIMIT + 1e-15


# RUN

def waves(root, case):
    """The waves of one case of a study run and its instance number, from the run folder that holds it."""
    for listing in sorted(Path(root).glob(f"run*/{CASES}")):
        names = listing.read_text().split()
        if case in names:
            found = sorted(listing.parent.glob("upset0-*/" + ngspice.WAVES))
            # An interrupted run leaves its list and no waves; the rerun sits in a later folder.
            if not found:
                continue
            if len(found) != 1:
                raise UpsetError(f"{listing.parent} holds {len(found)} wave files, not one")
            return found[0], names.index(case)
    raise UpsetError(f"no run under {root} holds the case {case}")


def study(cell, todo, corner, root, output, jobs, header):
    """Run the cases a run of RUN_SIZE at a time over the workers, appending each result as it lands."""
    root, output = Path(root), Path(output)
    done = read(output) if output.is_file() else {}
    left = [case for case in todo if case.name not in done]
    if not output.is_file():
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text("".join(f"# {text}\n" for text in header))
    chunks = [left[start:start + runner.RUN_SIZE] for start in range(0, len(left), runner.RUN_SIZE)]
    offset = len(list(root.glob("run*"))) if root.is_dir() else 0
    print(f"{corner}: {len(todo)} cases, {len(done)} on file, {len(left)} to run in {len(chunks)} runs "
          f"on {jobs} workers", flush=True)

    start, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    count = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for number, chunk in enumerate(chunks):
            folder = root / f"run{offset + number:04d}"
            folder.mkdir(parents=True)
            (folder / CASES).write_text("".join(case.name + "\n" for case in chunk))
            futures[pool.submit(runner.run, cell, chunk, corner, folder, 1)] = number
        with output.open("a") as stream:
            for future in concurrent.futures.as_completed(futures):
                results = future.result()
                stream.write("".join(line(result) + "\n" for result in results))
                stream.flush()
                count += 1
                if count % 20 == 0 or count == len(chunks):
                    print(f"{corner}: run {count} of {len(chunks)}, {time.time() - start:.0f} s", flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if left:
        with output.open("a") as stream:
            rate = f"{len(left) / cpu:.3f}" if cpu > 0 else "no measured"
            stream.write(f"# {len(left)} cases in {cpu / 60:.2f} CPU-min and {time.time() - start:.0f} s "
                         f"on {jobs} workers, {rate} cases a CPU-s\n")
    results = read(output)
    missing = [case.name for case in todo if case.name not in results]
    if missing:
        raise UpsetError(f"{output} lacks {len(missing)} of its cases, {', '.join(missing[:3])} first")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exlatch.upset.study")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", default=qnulat.CELL)
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--sets", choices=LISTS + ("study",), default="study")
    parser.add_argument("--screen", type=Path, help="a file of case names, one a line, run instead of a list")
    parser.add_argument("--charge", type=float, default=CHARGE * 1e15, help="fC a net")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=max(1, len(os.sched_getaffinity(0)) - 1))
    parser.add_argument("--note", default="")
    arguments = parser.parse_args(argv)

    try:
        cell = runner.Target(arguments.netlist, arguments.cell, qnulat.levels(), qnulat.wiring())
        charge = arguments.charge * 1e-15
        if arguments.screen:
            names = [text.split()[0] for text in arguments.screen.read_text().splitlines()
                     if text.strip() and not text.startswith("#")]
            todo = named(cell, names, charge)
        else:
            sets = study_sets() if arguments.sets == "study" else storage_sets(arguments.sets)
            todo = cases(cell, sets, charge)
        for corner in arguments.corner:
            header = [f"{arguments.cell} from {arguments.netlist}, {corner}, {arguments.charge:g} fC a net, "
                      f"{len(todo)} cases", f"python -m exlatch.upset.study {' '.join(argv or sys.argv[1:])}"]
            if arguments.note:
                header.append(arguments.note)
            output = arguments.out / f"{corner}.txt"
            results = study(cell, todo, corner, arguments.out / corner, output, arguments.jobs, header)
            misses = sum(failed(results[case.name][0]) for case in todo)
            print(f"{corner}: {misses} of {len(todo)} past {runner.LIMIT * 1e9:.1f} ns", flush=True)
    except (UpsetError, ngspice.SimulationError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
