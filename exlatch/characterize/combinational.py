from dataclasses import dataclass

import numpy

from exlatch.characterize import stimulus, waves
from exlatch.characterize.bench import Bench, Case, CharacterizationError
from exlatch.characterize.latch import (CONSTRAINT_LOAD, LOADS, LONGEST_RAMP, PIN_SLEW, RAIL_SHARE, SETTLE,
                                        SLEWS)

# The delay runs take a 1 ps step, not the latch's 5 ps. At 5 ps the inverter's shortest delays
# (about 15 ps at 10 ps and 0.5 fF) came out 1 % short and its slews up to 0.6 % off.
TABLE_STEP = 1e-12
QUIET = 0.1e-9                 # an edge's window opens this long before its ramp starts
LEAKAGE_TAIL = 0.2e-9          # the window's last span, whose mean supply current is its leakage


@dataclass(frozen=True)
class Gate:
    name: str
    footprint: str
    inverting: bool
    input: str = "A"
    output: str = "Y"

    @property
    def ports(self):
        return (self.input, self.output)

    @property
    def function(self):
        return f"!{self.input}" if self.inverting else self.input

    @property
    def sense(self):
        return "negative_unate" if self.inverting else "positive_unate"


@dataclass(frozen=True)
class Tie:
    name: str
    footprint: str
    output: str
    high: bool

    @property
    def function(self):
        return "1" if self.high else "0"


GATES = {
    "exl_inv_1": Gate("exl_inv_1", "inv", True, "A", "Y"),
    "exl_buf_1": Gate("exl_buf_1", "buf", False, "A", "X"),
}
TIES = {
    "exl_tiehi": Tie("exl_tiehi", "tiehi", "L_HI", True),
    "exl_tielo": Tie("exl_tielo", "tielo", "L_LO", False),
}


def bench(cell, netlist, corner, root, jobs=1, pdk=None):
    ports = cell.ports if isinstance(cell, Gate) else (cell.output,)
    arguments = {} if pdk is None else {"pdk": pdk}
    return Bench(cell.name, ports, {}, netlist, corner, root, jobs, **arguments)


def at_rail(bench, level, high):
    return level >= (1 - RAIL_SHARE) * bench.vdd if high else level <= RAIL_SHARE * bench.vdd


# INPUT TO OUTPUT

def edge_times():
    """50 % points of the rising and the falling input edge, and the end of the run."""
    first = 1e-9 + LONGEST_RAMP / 2
    second = first + LONGEST_RAMP + SETTLE
    return first, second, second + LONGEST_RAMP / 2 + SETTLE


def delay_tables(bench, gate):
    """Delay, transition and energy of each output edge by input slew and load, and the input's charge
    on each edge at the pin slew and the constraint load."""
    first, second, stop = edge_times()
    cases = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            index = len(cases)
            lines = bench.instance(index, {gate.input: f"a{index}", gate.output: f"y{index}"})
            lines += [
                f"Va{index} a{index} 0 {stimulus.pwl(stimulus.edges(bench.vdd, False, [first, second], slew))}",
                f"Cy{index} y{index} 0 {load:g}",
            ]
            vectors = {"a": f"v(a{index})", "y": f"v(y{index})", "supply": f"i(vdd{index})",
                       "input_source": f"i(va{index})"}
            cases.append(Case((i, j), lines, vectors, stop))
    results = bench.run("input to output", cases, TABLE_STEP)
    return measure_tables(bench, gate, cases, results, first, second, stop)


def measure_tables(bench, gate, cases, results, first, second, stop):
    shape = (len(SLEWS), len(LOADS))
    tables = {name: numpy.zeros(shape) for name in
              ("rise_delay", "rise_transition", "rise_energy", "fall_delay", "fall_transition", "fall_energy")}
    charge = None
    for case, wave in zip(cases, results):
        i, j = case.key
        ramp = stimulus.ramp_time(SLEWS[i])
        windows = {True: (first - ramp / 2 - QUIET, second - ramp / 2 - QUIET),
                   False: (second - ramp / 2 - QUIET, stop)}
        for input_rising, (start, end) in windows.items():
            output_rising = input_rising != gate.inverting
            edge = "rise" if output_rising else "fall"
            delay, slew = output_edge(bench, wave, input_rising, output_rising, start, end)
            energy = supply_energy(bench, wave, start, end)
            if output_rising:
                energy -= LOADS[j] * bench.vdd ** 2
            tables[f"{edge}_delay"][i, j] = delay
            tables[f"{edge}_transition"][i, j] = slew
            tables[f"{edge}_energy"][i, j] = energy
        if SLEWS[i] == PIN_SLEW and LOADS[j] == CONSTRAINT_LOAD:
            charge = tuple(-waves.integral(wave["time"], wave["input_source"], *windows[rising])
                           for rising in (True, False))
    if charge is None:
        raise CharacterizationError(f"no case at the pin slew {PIN_SLEW:g} s and load {CONSTRAINT_LOAD:g} F")
    tables["rise_capacitance"] = charge[0] / bench.vdd
    tables["fall_capacitance"] = -charge[1] / bench.vdd
    return tables


def output_edge(bench, wave, input_rising, output_rising, start, stop):
    """50 % to 50 % delay and 20 % to 80 % transition of the output's edge in the window.

    The output is searched from the window's start, not from the input's 50 % point, because under
    a slow input ramp and a light load the output starts to move before the input reaches half way.
    """
    half = bench.vdd / 2
    crossings = {}
    for alias, name, rising in (("a", "input", input_rising), ("y", "output", output_rising)):
        crossings[alias] = waves.crossing(wave["time"], wave[alias], half, rising, start, stop)
        if crossings[alias] is None:
            raise CharacterizationError(f"{bench.cell}: the {name} did not {'rise' if rising else 'fall'} "
                                        f"between {start:g} and {stop:g} s")
    slew = waves.transition(wave["time"], wave["y"], stimulus.LOW_THRESHOLD * bench.vdd,
                            stimulus.HIGH_THRESHOLD * bench.vdd, output_rising, start, stop)
    if slew is None:
        raise CharacterizationError(f"{bench.cell}: the output did not complete its edge between "
                                    f"{start:g} and {stop:g} s")
    return crossings["y"] - crossings["a"], slew


def supply_energy(bench, wave, start, stop):
    """Energy from the cell's supply over the window, less the leakage at its end."""
    current = -wave["supply"]
    leakage = waves.mean(wave["time"], current, stop - LEAKAGE_TAIL, stop)
    return bench.vdd * (waves.integral(wave["time"], current, start, stop) - leakage * (stop - start))


# LEAKAGE

def leakage(bench, gate):
    """Supply power at the operating point with the input low and with it high."""
    cases = []
    for index, high in enumerate((False, True)):
        lines = bench.instance(index, {gate.input: f"a{index}", gate.output: f"y{index}"})
        lines.append(f"Va{index} a{index} 0 {bench.vdd if high else 0}")
        cases.append(Case(high, lines, {"supply": f"i(vdd{index})", "y": f"v(y{index})"}))
    found = {}
    for case, point in zip(cases, bench.operating_point("leakage", cases)):
        expected = case.key != gate.inverting
        if not at_rail(bench, point["y"], expected):
            raise CharacterizationError(f"{bench.cell}: {gate.output} is at {point['y']:.3g} V with "
                                        f"{gate.input} = {int(case.key)}, not at the rail of {int(expected)}")
        found[case.key] = -bench.vdd * point["supply"]
    return found


def tie_leakage(bench, tie):
    """Supply power at the operating point, with the output at its rail."""
    lines = bench.instance(0, {tie.output: "out0"})
    case = Case(tie.high, lines, {"supply": "i(vdd0)", "out": "v(out0)"})
    point = bench.operating_point("leakage", [case])[0]
    if not at_rail(bench, point["out"], tie.high):
        raise CharacterizationError(f"{bench.cell}: {tie.output} is at {point['out']:.3g} V, "
                                    f"not at the rail of {int(tie.high)}")
    return -bench.vdd * point["supply"]
