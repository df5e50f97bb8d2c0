import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy
import pytest

import conftest
from exlatch import netlist, ngspice, spice
from exlatch.upset import runner

CELL = "exl_qnulat_1"

# The plan's C-element table for DICE 1; the other DICE add 4 to every index.
PLAN = {
    1: [(4, 8), (12, 18), (14, 16), (6, 10)],
    3: [(4, 12), (8, 18), (10, 16), (6, 14)],
}
# The plan's earlier table, the thesis's topology with two C-elements a node, which the storage study runs beside.
TWO_C = {
    1: [(4, 10), (12, 18)],
    3: [(6, 8), (14, 16)],
}
NODE = re.compile(r"^n(\d+)$")
ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return netlist.netlist(CELL, tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def kind_netlist(request, schematic):
    return conftest.netlist_of_kind(request.param, schematic, CELL)


def planned(plan=PLAN):
    table = Counter()
    for dice in range(5):
        for odd, pairs in plan.items():
            for first, second in pairs:
                inputs = frozenset(f"n{(index + 4 * dice) % 20}" for index in (first, second))
                table[(f"n{(odd + 4 * dice) % 20}", inputs)] += 1
    return table


def mos(subckt):
    """(kind, w, l, drain, gate, source) of every MOS device."""
    devices = []
    for device in subckt.devices:
        kind = "n" if "nmos" in device.model else "p"
        drain, gate, source, _ = device.terminals
        devices.append((kind, device.parameters["w"], device.parameters["l"], drain, gate, source))
    return devices


def celements(devices):
    """For each kind, the two-device stacks from a rail to a node whose gates are both storage nodes."""
    found = {"n": Counter(), "p": Counter()}
    rails = {"n": "VSS", "p": "VDD"}
    for kind, _, _, drain, gate, source in devices:
        if not (NODE.match(drain) and NODE.match(gate)):
            continue
        below = [item for item in devices if item[0] == kind and item[3] == source and item[5] == rails[kind]]
        if len(below) == 1 and NODE.match(below[0][4]):
            found[kind][(drain, frozenset((gate, below[0][4])))] += 1
    return found


def differences(devices, plan=PLAN):
    expected = planned(plan)
    problems = []
    for kind, table in celements(devices).items():
        for key in sorted(set(expected) | set(table), key=str):
            if expected[key] != table[key]:
                output, inputs = key
                problems.append(f"{kind}MOS C-elements on {output} from {sorted(inputs)}: "
                                f"{table[key]} found, {expected[key]} planned")
    return problems


def swap_inputs(text):
    """Exchange the second input of n1's first C-element with the first input of its second one."""
    swapped = {"XMP_N1_C0B": "n12", "XMN_N1_C0B": "n12", "XMP_N1_C1A": "n8", "XMN_N1_C1A": "n8"}
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in swapped:
            fields[2] = swapped[fields[0]]
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


# STRUCTURE
def test_planned_table_is_whole():
    table = planned()
    assert sum(table.values()) == 40
    pairs = Counter(inputs for _, inputs in table)
    assert len(pairs) == 40 and set(pairs.values()) == {1}
    for dice in range(5):
        own = {f"n{4 * dice}", f"n{4 * dice + 2}"}
        others = {f"n{index}" for index in range(0, 20, 2)} - own
        for odd in (4 * dice + 1, 4 * dice + 3):
            read = [net for (output, inputs), count in table.items() if output == f"n{odd}" for net in inputs]
            assert sorted(read) == sorted(others)


def test_celements_follow_the_plan(schematic):
    devices = mos(spice.read_subckt(schematic, CELL))
    assert len(devices) == 292
    assert differences(devices) == []


def test_two_celement_core_follows_the_earlier_table(schematic, tmp_path):
    path = tmp_path / "exl_qnul2c.spice"
    subprocess.run([sys.executable, str(ROOT / "cells" / "exl_qnulat_1" / "twocore.py"), str(path)], check=True,
                   env=dict(os.environ, PYTHONPATH=str(ROOT)))
    devices = mos(spice.read_subckt(path, "exl_qnul2c"))
    assert len(devices) == 292 - 80
    assert differences(devices, TWO_C) == []
    assert differences(devices) != []

    # Everything but the C-elements and the DICE devices is as in exl_qnulat_1.
    def stages(found):
        return Counter(device for device in found
                       if not (NODE.match(device[3]) and NODE.match(device[4])) and not re.match(r"^n\d+_c", device[3]))
    assert stages(devices) == stages(mos(spice.read_subckt(schematic, CELL)))


def test_swapped_inputs_are_found(schematic, tmp_path):
    copy = tmp_path / "swapped.spice"
    copy.write_text(swap_inputs(schematic.read_text()))
    problems = differences(mos(spice.read_subckt(copy, CELL)))
    assert len(problems) == 8, problems
    assert any("n1 from ['n12', 'n4']" in problem for problem in problems)


# ROTATION
def rotate(net):
    match = NODE.match(net)
    if match:
        return f"n{(int(match.group(1)) + 4) % 20}"
    match = re.match(r"^(n)(\d+)(_.*)$", net)
    if match:
        return f"n{(int(match.group(2)) + 4) % 20}{match.group(3)}"
    match = re.match(r"^(ck_[np])([1-5])$", net)
    if match:
        return f"{match.group(1)}{int(match.group(2)) % 5 + 1}"
    return net


def core(devices):
    """DICE, their clocked series devices and the C-elements: every device on storage nodes and rails only."""
    allowed = re.compile(r"^(n\d+(_.*)?|ck_[np][1-5]|VDD|VSS)$")
    storage = re.compile(r"^n\d+")
    return Counter(device for device in devices if all(allowed.match(net) for net in device[3:])
                   and any(storage.match(net) for net in device[3:]))


@pytest.mark.parametrize("swapped", [False, True])
def test_core_maps_onto_itself_under_rotation(schematic, tmp_path, swapped):
    text = schematic.read_text()
    if swapped:
        text = swap_inputs(text)
    copy = tmp_path / "core.spice"
    copy.write_text(text)
    devices = core(mos(spice.read_subckt(copy, CELL)))
    assert sum(devices.values()) == 40 + 20 + 160
    rotated = Counter({(kind, w, l, rotate(d), rotate(g), rotate(s)): count
                       for (kind, w, l, d, g, s), count in devices.items()})
    assert (rotated == devices) is not swapped


# WRITE
CORNER = "slow_1p08V_125C"
EDGE = 20e-12
OPEN = (0.1e-9, 1.6e-9)        # GATE rises
TRANSPARENT = 1.0e-9
TURN = 0.2e-9                  # D moves after the first closing edge
LEAD = 50e-12                  # the open check, before GATE falls
SETTLE = 1.0e-9                # the hold check, after GATE falls
KIT_CELLS = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
STORAGE = [f"n{index}" for index in range(20)] + ["q_n"]


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def level(net, value):
    """The level of a storage net with D = value written: even nodes and q_n take the complement."""
    index = net[1:]
    if net == "q_n" or int(index) % 2 == 0:
        return 1 - value
    return value


@pytest.mark.parametrize("value", [0, 1])
def test_write_slow_corner_through_kit_inverter(kind_netlist, tmp_path, value):
    kind, path = kind_netlist
    corner = ngspice.corner(CORNER)
    vdd = corner.vdd
    kit = ngspice.kit_root() / KIT_CELLS
    gate = [(0, 0)]
    for start in OPEN:
        gate += [(start, 0), (start + EDGE, vdd), (start + TRANSPARENT, vdd), (start + TRANSPARENT + EDGE, 0)]
    turn = OPEN[0] + TRANSPARENT + TURN

    # The kit inverter drives D, so its input is the complement; the first write stores the other value.
    first, second = value * vdd, (1 - value) * vdd
    lines = [
        f".include {path}",
        f".include {kit}",
        f"Vvdd VDD 0 {vdd}",
        f"Vgate GATE 0 {pwl(gate)}",
        f"Vin in 0 {pwl([(0, first), (turn, first), (turn + EDGE, second)])}",
        "Xdriver D in VDD 0 sg13g2_inv_1",
        f"Xdut D GATE Q VDD 0 {CELL}",
        f".tran 5p {OPEN[1] + TRANSPARENT + SETTLE + EDGE:.6e} 0 5p",
    ]
    vectors = [f"v(xdut.{net})" for net in STORAGE] + ["v(q)"]
    deck = ngspice.deck(f"{CELL} {kind} write {value} at {CORNER}", corner,
                        "\n".join(lines + [ngspice.write_waves(vectors)]))
    waves = ngspice.run_waves(deck, tmp_path, vectors, name="write")

    time = waves["time"]
    checks = {"first write": OPEN[0] + TRANSPARENT - LEAD, "open": OPEN[1] + TRANSPARENT - LEAD,
              "hold": OPEN[1] + TRANSPARENT + SETTLE}
    failures = []
    for phase, moment in checks.items():
        written = 1 - value if phase == "first write" else value
        point = numpy.searchsorted(time, moment)
        for net in STORAGE + ["Q"]:
            vector = "v(q)" if net == "Q" else f"v(xdut.{net})"
            right = (written if net == "Q" else level(net, written)) * vdd
            voltage = waves[vector][point]
            if abs(voltage - right) > 0.1 * vdd:
                failures.append(f"{phase}: {net} is {voltage:.3f} V, expected {right:.2f} V")

    # WRITE TIME
    window = time <= OPEN[1] + TRANSPARENT
    settled = {}
    for net in STORAGE + ["Q"]:
        vector = "v(q)" if net == "Q" else f"v(xdut.{net})"
        right = (value if net == "Q" else level(net, value)) * vdd
        settled[net] = runner.settling(time[window], waves[vector][window], right, 0.1 * vdd, OPEN[1])
    title = f"{CELL} write of {value} at {CORNER} on the {kind} netlist"
    if None not in settled.values():
        last = max(settled, key=settled.get)
        conftest.REPORTS.append((title, [f"every storage net and Q within 10 % of its rail "
                                         f"{(settled[last] - OPEN[1]) * 1e9:.3f} ns after GATE rises ({last} last)"]))
    else:
        late = sorted(net for net, moment in settled.items() if moment is None)
        conftest.REPORTS.append((title, [f"not within 10 % of its rail by the end of the transparent phase: {' '.join(late)}"]
                                 + failures))

    problem = judge_write(kind, value, failures, write_misses(CORNER))
    assert problem is None, problem


def judge_write(kind, value, failures, listed):
    """None where the write is as signoff/pending says; a write that the extracted cell misses stays in as a
    listed miss, and the list must match both ways."""
    if kind == "extracted" and str(value) in listed:
        return None if failures else f"writing {value} on the extracted netlist is listed in signoff/pending but passes"
    return "\n".join(failures) or None


def test_write_is_judged_against_the_list():
    assert judge_write("extracted", 0, ["open: n0 is 0.8 V"], {"0"}) is None
    assert "listed in signoff/pending but passes" in judge_write("extracted", 0, [], {"0"})
    assert judge_write("extracted", 1, ["open: n0 is 0.8 V"], {"0"}) == "open: n0 is 0.8 V"
    assert judge_write("extracted", 1, [], {"0"}) is None
    assert judge_write("schematic", 0, ["open: n0 is 0.8 V"], {"0"}) == "open: n0 is 0.8 V"


def write_misses(corner, path=PENDING):
    """The values whose write on the extracted netlist signoff/pending lists as a miss at this corner."""
    prefix = f"release:qnul_write_extracted:{corner}:"
    rows = [line.split()[0] for line in path.read_text().splitlines() if line.strip()]
    return {row[len(prefix):] for row in rows if row.startswith(prefix)}


def test_write_misses_are_read_by_corner(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("release:qnul_write_extracted:slow_1p08V_125C:0      late\n"
                       "release:qnul_subset_extracted:slow_1p08V_125C:1      late\n")
    assert write_misses("slow_1p08V_125C", pending) == {"0"}
    assert write_misses("typ_1p20V_25C", pending) == set()
