from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from exlatch import ngspice
from exlatch.characterize import combinational, latch, libparse, liberty, stimulus

CASES = Path(__file__).resolve().parent / "cases"
CELL = "exl_dicelat_1"
CORNER = "typ_1p20V_25C"
DICE = latch.LATCHES[CELL]
VDD = 1.2
PS = 1e-12
FF = 1e-15

# INTERNAL ENERGY
# The supply delivers the load's charge plus 6 fC on a rising output and 4 fC on a falling one,
# over a steady 1 nA of leakage. By hand, at 1.2 V the rising arc is 1.2 V x 6 fC = 7.2 fJ at
# every load and the falling arc 1.2 V x 4 fC = 4.8 fJ.

RISE_ENERGY = 7.2e-15
FALL_ENERGY = 4.8e-15
OUTPUT_DELAY = 150 * PS
OUTPUT_RAMP = 50 * PS


def triangle(centre, charge, width=20 * PS):
    return [(centre - width, 0.0), (centre, charge / width), (centre + width, 0.0)]


def synthetic_wave(trigger, moments, first, second, stop, slew, load, output_rises_first):
    """The trigger toggles at the moments from low; the output switches 150 ps after first and after second."""
    trigger_points = stimulus.edges(VDD, False, moments, slew) + [(stop, 0.0)]
    level = 0.0 if output_rises_first else VDD
    output_points, supply_points = [(0.0, level)], [(0.0, 0.0)]
    for moment in (first, second):
        crossing = moment + OUTPUT_DELAY
        rising = level == 0.0
        output_points += [(crossing - OUTPUT_RAMP / 2, level), (crossing + OUTPUT_RAMP / 2, VDD - level)]
        supply_points += triangle(crossing, load * VDD + 6 * FF if rising else 4 * FF)
        level = VDD - level
    output_points.append((stop, level))
    supply_points.append((stop, 0.0))
    breaks = [moment for points in (trigger_points, output_points, supply_points) for moment, _ in points]
    time = numpy.unique(numpy.concatenate([numpy.linspace(0.0, stop, 20001), breaks]))
    supply = numpy.interp(time, *zip(*supply_points)) + 1e-9
    return {"time": time, trigger: numpy.interp(time, *zip(*trigger_points)),
            "output": numpy.interp(time, *zip(*output_points)), "supply": -supply}


def edge_times():
    first = 1e-9 + latch.LONGEST_RAMP / 2
    second = first + latch.LONGEST_RAMP + latch.SETTLE
    return first, second, second + latch.LONGEST_RAMP / 2 + latch.SETTLE


@pytest.mark.parametrize("trigger", ["d", "g"])
def test_latch_rising_energy_loses_the_load_cv2_once(trigger):
    first, second, stop = edge_times()
    closing = None
    moments = [first, second]
    if trigger == "g":
        closing = first + latch.LONGEST_RAMP + 1e-9              # GATE closes between the two openings
        moments = [first, closing, second]
    cases, results = [], []
    for i, slew in enumerate(latch.SLEWS):
        for j, load in enumerate(latch.LOADS):
            wave = synthetic_wave(trigger, moments, first, second, stop, slew, load, True)
            wave["q"] = wave.pop("output")
            cases.append(SimpleNamespace(key=(i, j)))
            results.append(wave)
    tables = latch._tables(SimpleNamespace(vdd=VDD), cases, results, trigger, first, second, stop, closing)
    assert tables["rise_energy"] == pytest.approx(numpy.full((5, 5), RISE_ENERGY), rel=1e-6, abs=0)
    assert tables["fall_energy"] == pytest.approx(numpy.full((5, 5), FALL_ENERGY), rel=1e-6, abs=0)


@pytest.mark.parametrize("gate", [combinational.GATES["exl_inv_1"], combinational.GATES["exl_buf_1"]],
                         ids=["inverter", "buffer"])
def test_gate_rising_energy_loses_the_load_cv2_once(gate):
    first, second, stop = combinational.edge_times()
    cases, results = [], []
    for i, slew in enumerate(latch.SLEWS):
        for j, load in enumerate(latch.LOADS):
            wave = synthetic_wave("a", [first, second], first, second, stop, slew, load, not gate.inverting)
            wave["y"] = wave.pop("output")
            wave["input_source"] = numpy.zeros_like(wave["time"])
            cases.append(SimpleNamespace(key=(i, j)))
            results.append(wave)
    bench = SimpleNamespace(vdd=VDD, cell=gate.name)
    tables = combinational.measure_tables(bench, gate, cases, results, first, second, stop)
    assert tables["rise_energy"] == pytest.approx(numpy.full((5, 5), RISE_ENERGY), rel=1e-6, abs=0)
    assert tables["fall_energy"] == pytest.approx(numpy.full((5, 5), FALL_ENERGY), rel=1e-6, abs=0)


# CONSTRAINT LOAD
# The bracket run of each search is stopped once its cases are built, and the capacitor on the net
# that the instance line puts on Q is read from every case.

class Built(Exception):
    pass


def loads_on_q(search, tmp_path):
    bench = latch.bench(DICE, CASES / "dicelat_storage.spice", CORNER, tmp_path)
    built = []

    def run(title, cases, step):
        built.extend(cases)
        raise Built

    bench.run = run
    with pytest.raises(Built):
        search(bench)
    q_port = [port.upper() for port in bench.subckt.ports].index("Q")
    loads = []
    for case in built:
        instance = next(line.split() for line in case.lines if line.startswith("Xc"))
        q_net = instance[1 + q_port]
        loads.append([float(words[3]) for words in map(str.split, case.lines)
                      if words[0].startswith("C") and q_net in words[1:3]])
    return loads


@pytest.mark.parametrize("name, cases", [("hold", 100), ("setup", 100), ("width", 20)])
def test_constraints_are_searched_at_5p5_ff(tmp_path, name, cases):
    holds = {key: 0.0 for key in latch.constraint_keys()}
    delays = {(i, rising): 300 * PS for i in range(5) for rising in (True, False)}
    searches = {"hold": lambda bench: latch.hold(bench, DICE),
                "setup": lambda bench: latch.setup(bench, DICE, holds, delays),
                "width": lambda bench: latch.width(bench, DICE)}
    loads = loads_on_q(searches[name], tmp_path)
    assert len(loads) == cases
    for found in loads:
        assert found == [pytest.approx(5.5e-15, rel=1e-9, abs=0)]


# LEAKAGE STATES OF THE GATES
# The fake operating point reads A's level from the source line that the leakage run wrote and
# gives the supply current of that level, with the output at the rail the gate drives.

@pytest.mark.parametrize("low, high", [(30, 60), (60, 30)], ids=["low less", "low more"])
@pytest.mark.parametrize("name", ["exl_inv_1", "exl_buf_1"])
def test_gate_leakage_lands_under_its_own_when(name, low, high):
    gate = combinational.GATES[name]

    def operating_point(title, cases):
        points = []
        for index, case in enumerate(cases):
            level = float(next(line for line in case.lines if line.startswith(f"Va{index} ")).split()[-1])
            a_high = level > VDD / 2
            power = (high if a_high else low) * PS
            points.append({"supply": -power / VDD, "y": VDD if a_high != gate.inverting else 0.0})
        return points

    bench = SimpleNamespace(vdd=VDD, cell=name, instance=lambda index, nets: [], operating_point=operating_point)
    found = combinational.leakage(bench, gate)
    results = liberty.GateResults(name, 4.5, gate, gate_tables(), found)
    text = liberty.library("exlatch_case", ngspice.corner(CORNER), [results])
    cell = libparse.parse(text).children("cell")[0]
    by_when = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.children("leakage_power")}
    assert by_when == {"!A": pytest.approx(low, rel=1e-6), "A": pytest.approx(high, rel=1e-6)}
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(45, rel=1e-6)


def gate_tables():
    tables = {name: numpy.full((5, 5), 100 * PS) for name in
              ("rise_delay", "rise_transition", "rise_energy", "fall_delay", "fall_transition", "fall_energy")}
    tables.update(rise_capacitance=3 * FF, fall_capacitance=3 * FF)
    return tables


# MINIMUM PULSE WIDTH
# By hand, the written row is 207, 217, 227, 237 and 247 ps whichever value is the slower to write.

@pytest.mark.parametrize("slower", [True, False], ids=["writing 1 slower", "writing 0 slower"])
def test_pulse_width_is_the_larger_of_writing_0_and_1(slower):
    width = {(i, written): (200 + 10 * i + (7 if written == slower else 0)) * PS
             for i in range(5) for written in (True, False)}
    text = liberty.library("exlatch_case", ngspice.corner(CORNER), [latch_results(width)])
    cell = libparse.parse(text).children("cell")[0]
    enable = next(group for group in cell.children("pin") if group.args == ["GATE"])
    timing = next(group for group in enable.children("timing")
                  if group.attributes["timing_type"] == "min_pulse_width")
    row = timing.children("rise_constraint")[0].complex_values("values")[0]
    assert len(row) == 1
    assert [float(value) for value in row[0].split(",")] == pytest.approx([0.207, 0.217, 0.227, 0.237, 0.247],
                                                                          rel=1e-9)


def latch_results(width):
    tables = {name: numpy.full((5, 5), 100 * PS) for name in
              ("rise_delay", "rise_transition", "rise_energy", "fall_delay", "fall_transition", "fall_energy")}
    events = ("enable_fall", "data_away", "data_back", "enable_rise")
    passive = {(i, stored, event): (1 * FF, 0.0) for i in range(5) for stored in (False, True) for event in events}
    leakage = {state: 100 * PS for state in latch.LEAKAGE_STATES}
    constraint = {key: 50 * PS for key in latch.constraint_keys()}
    return liberty.LatchResults(CELL, 90.72, VDD, DICE, tables, tables, passive, leakage, constraint, constraint, width)
