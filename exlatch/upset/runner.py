import concurrent.futures
from dataclasses import dataclass
from pathlib import Path

import numpy

from exlatch import ngspice, spice
from exlatch.upset.strike import CHARGE, Strike, UpsetError, against, current, diffusions

LIMIT = 1.0e-9                 # recovery, s
BAND = 0.1                     # of VDD around the right rail
# A run's step follows its fastest case, so small runs cost less a case: about 3.1 CPU-s at 10 a run
# and 5.1 at 40 for exl_qnulat_1 at the slow corner.
RUN_SIZE = 10                  # cases a run, whatever the worker count

# TIMING (s)
# The cell is transparent at the operating point, which therefore holds the written state.
CLOSE = 0.3e-9                 # GATE falls
EDGE = 20e-12
TURN = 0.1e-9                  # D moves against the stored value after the closing edge
STRIKE = 0.6e-9
WINDOW = 1.5e-9                # observed after the strike
LEAD = 50e-12                  # saved before the strike, where the written state is checked
# Against 2 ps on twenty cases at the slow corner, 20 ps moved no recovery time by more than 3 ps.
MAX_STEP = 20e-12


@dataclass(frozen=True)
class Case:
    name: str
    stored: int                # the value held at the output
    strikes: tuple


@dataclass(frozen=True)
class Result:
    case: Case
    recovery: float | None     # strike to the last net back in its band; None if one is still out at the end
    last: str                  # the net that settled last, or the first one still out

    @property
    def settled(self):
        return self.recovery is not None

    @property
    def recovered(self):
        return self.settled and self.recovery <= LIMIT + 1e-15


class Target:
    """A latch netlist, its storage nets with the level each holds while the output holds 1, and its wiring."""

    def __init__(self, netlist, cell, levels, wiring=None, data="D", clock="GATE", output="Q"):
        self.netlist = Path(netlist).resolve()
        self.cell = cell
        try:
            self.subckt = spice.read_subckt(self.netlist, cell)
        except spice.NetlistError as error:
            raise UpsetError(str(error)) from None
        self.ports = list(self.subckt.ports)
        for port in (data, clock, output, "VDD", "VSS"):
            if port not in self.ports:
                raise UpsetError(f"{cell} in {self.netlist} has no port {port}")
        self.data, self.clock, self.output = data, clock, output
        self.nets = set(self.ports) | {terminal for device in self.subckt.devices for terminal in device.terminals}
        self.levels = dict(levels)
        self.wiring = dict(wiring or {})
        if output not in self.levels:
            raise UpsetError(f"no level given for the output {output}")
        for net in list(self.levels) + list(self.wiring):
            self.require(net)
        self.diffusions = diffusions(self.subckt)

    def require(self, net):
        if net not in self.nets:
            raise UpsetError(f"{self.cell} in {self.netlist} has no net {net}")

    def level(self, net, stored):
        return self.levels[net] if stored else 1 - self.levels[net]

    def strike(self, net, side, charge=CHARGE):
        self.require(net)
        if side not in self.diffusions.get(net, set()):
            raise UpsetError(f"{self.cell} has no {side}+ diffusion on {net}")
        return Strike(net, side, charge)

    def upsetting(self, nets, stored, charge=CHARGE):
        """Each net struck from the side that pushes it off its stored level."""
        return tuple(self.strike(net, against(self.level(net, stored)), charge) for net in nets)

    def node(self, index, net):
        return f"c{index}_{net}".lower() if net in self.ports else f"xc{index}.{net}".lower()


# DECK

def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def body(target, cases, vdd):
    """Every case its own instance, the stored value set by its D source; returns the lines and the vectors."""
    lines = [
        f".include {target.netlist}",
        f"Vvdd VDD 0 {vdd}",
        f"Vgate gate 0 {pwl([(0, vdd), (CLOSE, vdd), (CLOSE + EDGE, 0)])}",
    ]
    for value in (0, 1):
        level = value * vdd
        lines.append(f"Vd{value} d{value} 0 "
                     f"{pwl([(0, level), (CLOSE + TURN, level), (CLOSE + TURN + EDGE, vdd - level)])}")

    vectors = []
    for index, case in enumerate(cases):
        if case.stored not in (0, 1):
            raise UpsetError(f"case {case.name}: stored value {case.stored} is neither 0 nor 1")
        if not case.strikes:
            raise UpsetError(f"case {case.name} strikes nothing")
        connections = []
        for port in target.ports:
            if port == "VDD":
                connections.append("VDD")
            elif port == "VSS":
                connections.append("0")
            elif port == target.data:
                connections.append(f"d{case.stored}")
            elif port == target.clock:
                connections.append("gate")
            else:
                connections.append(target.node(index, port))
        lines.append(f"Xc{index} {' '.join(connections)} {target.cell}")
        for number, (net, capacitance) in enumerate(sorted(target.wiring.items())):
            lines.append(f"Cw{index}_{number} {target.node(index, net)} 0 {capacitance:.6e}")
        for number, strike in enumerate(case.strikes):
            target.strike(strike.net, strike.side, strike.charge)
            lines += current(f"{index}_{number}", target.node(index, strike.net), strike, STRIKE)
        vectors.append({net: f"v({target.node(index, net)})" for net in target.levels})
    lines.append(f".tran {MAX_STEP:.6e} {STRIKE + WINDOW:.6e} {STRIKE - LEAD:.6e} {MAX_STEP:.6e}")
    return lines, vectors


# RECOVERY

def settling(time, wave, target, band, start):
    """When the wave last enters the band around target after start; None if it is out at the end."""
    after = time >= start
    time, error = time[after], numpy.abs(wave[after] - target)
    outside = numpy.nonzero(error > band)[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last == len(time) - 1:
        return None
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def recovery(case, waves, target, vdd):
    """The case's result from its waves: the strike to the last storage net back within the band."""
    time = waves["time"]
    band = BAND * vdd
    first = numpy.searchsorted(time, STRIKE - LEAD)
    if first >= len(time) or time[first] > STRIKE:
        raise UpsetError(f"case {case.name}: no point saved before the strike")
    if time[-1] < STRIKE + WINDOW - MAX_STEP:
        raise UpsetError(f"case {case.name}: the waves end at {time[-1]:.4g} s, before the window closes")

    # Every net is checked before the strike first, so an unwritten cell never passes for an upset.
    rights = {net: target.level(net, case.stored) * vdd for net in target.levels}
    for net, right in rights.items():
        if abs(waves[net][first] - right) > band:
            raise UpsetError(f"case {case.name}: {net} is {waves[net][first]:.3f} V before the strike, "
                             f"so the cell was not written to {case.stored}")

    latest, last = STRIKE, ""
    for net, right in rights.items():
        settled = settling(time, waves[net], right, band, STRIKE)
        if settled is None:
            return Result(case, None, net)
        if settled > latest:
            latest, last = settled, net
    return Result(case, latest - STRIKE, last)


def worst(results):
    """The slowest result, a case that never settles before any that does."""
    if not results:
        raise UpsetError("no results to pick from")
    return max(results, key=lambda result: (not result.settled, result.recovery or 0.0))


# RUNS

def run(target, cases, corner, root, jobs=1, run_size=RUN_SIZE, pdk=ngspice.PDK):
    """Results of the cases in input order; the runs are spread over the workers, one ngspice thread each."""
    if not cases:
        raise UpsetError("no cases to run")
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise UpsetError("case names repeat")
    try:
        condition = ngspice.corner(corner)
        ngspice.kit_root(pdk)
    except ngspice.SimulationError as error:
        raise UpsetError(str(error)) from None

    chunks = [cases[start:start + run_size] for start in range(0, len(cases), run_size)]

    def simulate(numbered):
        number, chunk = numbered
        lines, vectors = body(target, chunk, condition.vdd)
        wanted = [vector for table in vectors for vector in table.values()]
        deck = ngspice.deck(f"{target.cell} upset run {number}", condition,
                            "\n".join(lines + [ngspice.write_waves(wanted)]), pdk)
        try:
            table = ngspice.run_waves(deck, root, wanted, name=f"upset{number}", pdk=pdk)
        except ngspice.SimulationError as error:
            raise UpsetError(str(error)) from None
        return [recovery(case, dict({net: table[vector.lower()] for net, vector in case_vectors.items()},
                                    time=table["time"]), target, condition.vdd)
                for case, case_vectors in zip(chunk, vectors)]

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        parts = list(pool.map(simulate, enumerate(chunks)))
    return [result for part in parts for result in part]
