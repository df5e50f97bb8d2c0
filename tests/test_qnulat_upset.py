import os
import re
import resource
import time
from pathlib import Path

import pytest

import conftest
from exlatch import netlist, ngspice
from exlatch.upset import qnulat, runner
from exlatch.upset.strike import UpsetError

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
REPORTS = ROOT / "build" / "upset"
JOBS = min(len(os.sched_getaffinity(0)), 8)
KEYS = {"schematic": "qnul_subset", "extracted": "qnul_subset_extracted"}    # rows of signoff/pending


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return netlist.netlist(qnulat.CELL, tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="module", params=list(KEYS))
def kind_netlist(request, schematic):
    return conftest.netlist_of_kind(request.param, schematic, qnulat.CELL)


def target(kind, path):
    """The estimated wiring goes on the schematic only, because the extracted netlist carries its own."""
    return qnulat.target(path, wired=kind == "schematic")


def listed(corner, kind, path=PENDING):
    """The cases of the subset that signoff/pending lists as misses on this kind of netlist at this corner."""
    prefix = f"release:{KEYS[kind]}:{corner}:"
    rows = [line.split()[0] for line in path.read_text().splitlines() if line.strip()]
    return {row[len(prefix):] for row in rows if row.startswith(prefix)}


def describe(result):
    if result.recovery is None:
        return f"still out at {runner.WINDOW * 1e9:.1f} ns ({result.last})"
    return f"{result.recovery * 1e9:.3f} ns ({result.last})"


# DECK

def test_wiring_goes_on_the_schematic_only(schematic):
    vdd = ngspice.corner("typ_1p20V_25C").vdd
    capacitors = {}
    for kind in KEYS:
        cell = target(kind, schematic)
        lines, _ = runner.body(cell, qnulat.subset(cell)[:2], vdd)
        capacitors[kind] = [line for line in lines if line[0].lower() == "c"]
    assert capacitors["extracted"] == []
    assert len(capacitors["schematic"]) == 2 * 20
    total = sum(float(line.split()[-1]) for line in capacitors["schematic"])
    assert total == pytest.approx(2 * 10 * (qnulat.WIRING_EVEN + qnulat.WIRING_ODD))


def test_extracted_netlist_without_a_storage_net_fails(schematic, tmp_path):
    copy = tmp_path / f"{qnulat.CELL}.spice"
    copy.write_text(re.sub(r"(?<=\s)n13(?=\s)", "n13_lost", schematic.read_text()))
    with pytest.raises(UpsetError, match="has no net n13$"):
        target("extracted", copy)


def test_pending_keys_stay_apart(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("release:qnul_subset:slow_1p08V_125C:n0:n@1      late\n"
                       "release:qnul_subset_extracted:slow_1p08V_125C:n2,n4@0      late\n")
    assert listed("slow_1p08V_125C", "schematic", pending) == {"n0:n@1"}
    assert listed("slow_1p08V_125C", "extracted", pending) == {"n2,n4@0"}
    assert listed("typ_1p20V_25C", "extracted", pending) == set()


# CI SUBSET

@pytest.mark.parametrize("corner", list(ngspice.corners()))
def test_ci_subset(kind_netlist, tmp_path, corner):
    kind, path = kind_netlist
    cell = target(kind, path)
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
    (REPORTS / f"{qnulat.CELL}_subset_{kind}_{corner}.txt").write_text("\n".join(lines) + "\n")
    conftest.REPORTS.append((f"{qnulat.CELL} CI subset on the {kind} netlist, {corner}",
                             lines[:1] + [line for line in lines[1:] if line.endswith("MISS")]))

    # A listed miss stays in the subset; the list must match what fails, both ways.
    expected = listed(corner, kind)
    assert misses == expected, (f"not listed in signoff/pending under {KEYS[kind]}: {sorted(misses - expected)}; "
                                f"listed but recovered: {sorted(expected - misses)}")
