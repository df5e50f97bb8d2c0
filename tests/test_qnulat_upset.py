import os
import resource
import time
from pathlib import Path

import pytest

import conftest
from exlatch import netlist, ngspice
from exlatch.upset import qnulat, runner

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
REPORTS = ROOT / "build" / "upset"
JOBS = min(len(os.sched_getaffinity(0)), 8)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return netlist.netlist(qnulat.CELL, tmp_path_factory.mktemp("netlist"))


def listed(corner, path=PENDING):
    """The cases of the subset that signoff/pending lists as misses at this corner."""
    prefix = f"release:qnul_subset:{corner}:"
    rows = [line.split()[0] for line in path.read_text().splitlines() if line.strip()]
    return {row[len(prefix):] for row in rows if row.startswith(prefix)}


def describe(result):
    if result.recovery is None:
        return f"still out at {runner.WINDOW * 1e9:.1f} ns ({result.last})"
    return f"{result.recovery * 1e9:.3f} ns ({result.last})"


@pytest.mark.parametrize("corner", list(ngspice.corners()))
def test_ci_subset(schematic, tmp_path, corner):
    cell = qnulat.target(schematic)
    cases = qnulat.subset(cell)

    start, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    results = runner.run(cell, cases, corner, tmp_path, jobs=JOBS)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # REPORT
    misses = {result.case.name for result in results if not result.recovered}
    worst = runner.worst(results)
    lines = [f"{len(cases)} cases, {len(misses)} past {runner.LIMIT * 1e9:.1f} ns, worst {worst.case.name} "
             f"{describe(worst)}, {cpu / len(cases):.2f} CPU-s a case, {time.time() - start:.0f} s on {JOBS} workers"]
    lines += [f"  {result.case.name:24} {describe(result)}{'  MISS' if not result.recovered else ''}"
              for result in results]
    REPORTS.mkdir(parents=True, exist_ok=True)
    (REPORTS / f"{qnulat.CELL}_subset_{corner}.txt").write_text("\n".join(lines) + "\n")
    conftest.REPORTS.append((f"{qnulat.CELL} CI subset on the schematic, {corner}",
                             lines[:1] + [line for line in lines[1:] if line.endswith("MISS")]))

    # A listed miss stays in the subset; the list must match what fails, both ways.
    expected = listed(corner)
    assert misses == expected, (f"not listed in signoff/pending: {sorted(misses - expected)}; "
                                f"listed but recovered: {sorted(expected - misses)}")
