import argparse
import sys
from pathlib import Path

import numpy

from exlatch import ngspice
from exlatch.upset import qnulat, runner, study
from exlatch.upset.strike import UpsetError

SIZES = {1: "singles", 2: "pairs", 3: "triples", 4: "quadruples"}


def rows(results):
    """(nets, stored, recovery, last) for every case of a results table, in name order."""
    found = []
    for name, (recovery, last) in sorted(results.items()):
        nets, stored = study.parse(name)
        found.append((nets, stored, recovery, last))
    return found


def slowest(entries):
    """The slowest entry, one that never settles before any that does; None for no entries."""
    if not entries:
        return None
    return max(entries, key=lambda entry: (entry[2] is None, entry[2] or 0.0))


def classes(results):
    """Per set size: cases, failures and the slowest case."""
    table = {}
    for entry in rows(results):
        table.setdefault(len(entry[0]), []).append(entry)
    return {size: (len(entries), sum(study.failed(entry[2]) for entry in entries), slowest(entries))
            for size, entries in sorted(table.items())}


def spans(results):
    """Failures by the number of DICE cells their set reaches, q_n counted apart."""
    table = {}
    for nets, stored, recovery, last in rows(results):
        if study.failed(recovery):
            key = (len(study.dice(nets)), "q_n" in nets)
            table[key] = table.get(key, 0) + 1
    return dict(sorted(table.items()))


def describe(entry):
    if entry is None:
        return "none"
    nets, stored, recovery, last = entry
    time = "still out" if recovery is None else f"{recovery * 1e9:.3f} ns"
    return f"{time} ({study.name(nets, stored)}, {last} last)"


def summary(label, results):
    lines = [f"## {label}", "", f"{len(results)} cases, "
             f"{sum(study.failed(recovery) for recovery, _ in results.values())} past 1.0 ns or still out", "",
             "| sets | cases | failed | slowest |", "|---|---|---|---|"]
    for size, (count, failures, entry) in classes(results).items():
        lines.append(f"| {SIZES.get(size, size)} | {count} | {failures} | {describe(entry)} |")
    table = spans(results)
    if table:
        lines += ["", "| DICE reached | with q_n | failed |", "|---|---|---|"]
        lines += [f"| {count} | {'yes' if output else 'no'} | {failures} |"
                  for (count, output), failures in table.items()]
        lines += ["", "Failing cases:", ""]
        lines += [f"- {describe(entry)}" for entry in rows(results) if study.failed(entry[2])]
    return lines + [""]


def case_waves(root, case):
    """The run's wave file, its time and the waves of one case by net name (storage nets and Q)."""
    path, instance = study.waves(root, case)
    with path.open() as stream:
        vectors = stream.readline().split()[1:]
    table = ngspice.read_waves(path, vectors)
    prefix = f"v(xc{instance}."
    waves = {vector[len(prefix):-1]: table[vector] for vector in vectors if vector.startswith(prefix)}
    if f"v(c{instance}_q)" in table:
        waves["Q"] = table[f"v(c{instance}_q)"]
    if not waves:
        raise UpsetError(f"{path} holds no vector of instance {instance}")
    return path, table["time"], waves


def trace(root, case, step=50e-12):
    """Every storage net of one case at each step from the strike, in volts, for reading a mechanism."""
    path, time, waves = case_waves(root, case)
    lines = [f"{case} from {path}", "  ns   " + " ".join(f"{net:>5}" for net in waves)]
    moment = runner.STRIKE
    while moment <= runner.STRIKE + runner.WINDOW + 1e-15:
        values = [numpy.interp(moment, time, wave) for wave in waves.values()]
        lines.append(f"{(moment - runner.STRIKE) * 1e9:5.2f}  " + " ".join(f"{value:5.2f}" for value in values))
        moment += step
    return lines


# FAILURE CLASSES
MIDDLE = (0.25, 0.75)          # of VDD, a net held between the rails
STILL = 0.05                   # of VDD, the most a held net moves over the last 0.3 ns


def ending(end, before, stored, vdd):
    """The class of a case still out when the window closes, from every net's voltage then and 0.3 ns before."""
    if abs(end["Q"] - (1 - stored) * vdd) <= runner.BAND * vdd:
        return "overwritten"
    for net, value in end.items():
        if MIDDLE[0] * vdd < value < MIDDLE[1] * vdd and abs(value - before[net]) < STILL * vdd:
            return "held between the rails"
    return "still moving"


def classify(root, results, vdd):
    """Each failing case's class: late if it settled after the limit, else its ending."""
    classes = {}
    for name, (recovery, _) in sorted(results.items()):
        if not study.failed(recovery):
            continue
        if recovery is not None:
            classes[name] = "late"
            continue
        path, time, waves = case_waves(root, name)
        missing = [net for net in qnulat.STORAGE + ("Q",) if net not in waves]
        if missing:
            raise UpsetError(f"{path} lacks {', '.join(missing[:3])} of {name}")
        end = {net: float(waves[net][-1]) for net in qnulat.STORAGE + ("Q",)}
        before = {net: float(numpy.interp(time[-1] - 0.3e-9, time, waves[net])) for net in qnulat.STORAGE + ("Q",)}
        classes[name] = ending(end, before, study.parse(name)[1], vdd)
    return classes


def class_table(classes):
    """Cases per class and DICE span, with the first two of each."""
    table = {}
    for name, kind in classes.items():
        nets, _ = study.parse(name)
        table.setdefault((kind, len(study.dice(nets)), "q_n" in nets), []).append(name)
    lines = ["| class | DICE reached | with q_n | cases | for example |", "|---|---|---|---|---|"]
    for (kind, span, output), names in sorted(table.items()):
        lines.append(f"| {kind} | {span} | {'yes' if output else 'no'} | {len(names)} | {', '.join(names[:2])} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exlatch.upset.report")
    parser.add_argument("results", type=Path, nargs="+", help="results files, or a run folder with --trace")
    parser.add_argument("--trace", help="print the waves of this case from the run folder given")
    parser.add_argument("--classes", action="store_true", help="class every failing case from its waves")
    arguments = parser.parse_args(argv)
    try:
        if arguments.trace:
            print("\n".join(trace(arguments.results[0], arguments.trace)))
            return 0
        if arguments.classes:
            for path in arguments.results:
                vdd = ngspice.corner(path.stem).vdd
                table = class_table(classify(path.with_suffix(""), study.read(path), vdd))
                print("\n".join([f"## {path}", ""] + table + [""]))
            return 0
        for path in arguments.results:
            print("\n".join(summary(str(path), study.read(path))))
    except (UpsetError, ngspice.SimulationError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
