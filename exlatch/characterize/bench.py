import concurrent.futures
from dataclasses import dataclass, field
from pathlib import Path

from exlatch import ngspice, spice

SUPPLIES = ("VDD", "VSS")
# Runs take a fixed number of instances whatever the worker count, because the instances of a run
# share its time steps and the tables must not depend on how many workers made them.
RUN_SIZE = 10


class CharacterizationError(RuntimeError):
    pass


@dataclass
class Case:
    """One instance of the cell with its own sources; nets and vectors use the case's index."""
    key: object
    lines: list
    vectors: dict = field(default_factory=dict)     # alias: ngspice vector
    stop: float = 0.0


class Bench:
    def __init__(self, cell, ports, storage, netlist, corner, root, jobs=1, pdk=ngspice.PDK):
        self.cell = cell
        self.root = Path(root)
        self.jobs = max(1, int(jobs))
        self.pdk = pdk
        self.netlist = Path(netlist).resolve()
        try:
            ngspice.kit_root(pdk)
            self.condition = ngspice.corner(corner)
            self.subckt = spice.read_subckt(self.netlist, cell)
        except (ngspice.SimulationError, spice.NetlistError) as error:
            raise CharacterizationError(str(error)) from None
        self.vdd = self.condition.vdd

        # PORTS AND STORAGE NETS
        expected = set(ports) | set(SUPPLIES)
        found = {port.upper() for port in self.subckt.ports}
        if found != {port.upper() for port in expected}:
            raise CharacterizationError(
                f"{cell} in {self.netlist} has ports {' '.join(self.subckt.ports)}, not {' '.join(sorted(expected))}")
        nets = {terminal for device in self.subckt.devices for terminal in device.terminals}
        missing = [net for net in storage if net not in nets]
        if missing:
            raise CharacterizationError(f"{cell} in {self.netlist} has no net {', '.join(missing)}")
        self.storage = dict(storage)

    # INSTANCES

    def instance(self, index, nets):
        """The cell with its ports on the given nets, its own VDD source (Vdd<index>) and VSS on ground."""
        connections = []
        for port in self.subckt.ports:
            if port.upper() == "VDD":
                connections.append(f"vdd{index}")
            elif port.upper() == "VSS":
                connections.append("0")
            elif port in nets:
                connections.append(nets[port])
            else:
                raise CharacterizationError(f"no net given for port {port} of {self.cell}")
        return [f"Vdd{index} vdd{index} 0 {self.vdd}", f"Xc{index} {' '.join(connections)} {self.cell}"]

    def node(self, index, net):
        return f"v(xc{index}.{net})"

    # RUNS

    def run(self, title, cases, step):
        """Simulate the cases, several to a run and the runs on the bench's workers; one waveform set per case."""
        if not cases:
            raise CharacterizationError("no cases to simulate")
        chunks = [cases[start:start + RUN_SIZE] for start in range(0, len(cases), RUN_SIZE)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            parts = list(pool.map(lambda chunk: self._run_one(title, chunk, step), chunks))
        return [waves for part in parts for waves in part]

    def _run_one(self, title, cases, step):
        stop = max(case.stop for case in cases)
        vectors = [vector for case in cases for vector in case.vectors.values()]
        body = "\n".join(
            [f".include {self.netlist}"]
            + [line for case in cases for line in case.lines]
            + [f".tran {step:.6e} {stop:.9e} 0 {step:.6e}", ngspice.write_waves(vectors)]
        )
        deck = ngspice.deck(f"{self.cell} {title}", self.condition, body, self.pdk)
        try:
            table = ngspice.run_waves(deck, self.root, vectors, name=title.replace(" ", "_"), pdk=self.pdk)
        except ngspice.SimulationError as error:
            raise CharacterizationError(str(error)) from None
        return [
            dict({alias: table[vector.lower()] for alias, vector in case.vectors.items()}, time=table["time"])
            for case in cases
        ]

    def operating_point(self, title, cases):
        """One operating point for all cases in one run; per case, its aliases as floats."""
        vectors = [vector for case in cases for vector in case.vectors.values()]
        body = "\n".join([f".include {self.netlist}"] + [line for case in cases for line in case.lines]
                         + [ngspice.write_waves(vectors, "op")])
        deck = ngspice.deck(f"{self.cell} {title}", self.condition, body, self.pdk)
        try:
            point = ngspice.run_point(deck, self.root, vectors, name=title.replace(" ", "_"), pdk=self.pdk)
        except ngspice.SimulationError as error:
            raise CharacterizationError(str(error)) from None
        return [{alias: point[vector.lower()] for alias, vector in case.vectors.items()} for case in cases]
