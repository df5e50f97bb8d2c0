import argparse
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from exlatch import ngspice, spice
from exlatch.characterize import stimulus
from exlatch.characterize.abstract import LefError, area

ROOT = Path(__file__).resolve().parents[2]
CELL = "exl_dicelat_1"
KIT_LATCH = "sg13g2_dlhq_1"
DRIVER = "sg13g2_inv_1"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
DEFAULT_CORNER = "typ_1p20V_25C"

LATCH_PORTS = {"D", "GATE", "Q", "VDD", "VSS"}
DRIVER_PORTS = {"A", "Y", "VDD", "VSS"}

# STIMULUS
SLEW = 50e-12                  # driver input, 20 % to 80 %
RAMP = stimulus.ramp_time(SLEW)  # the same ramp from rail to rail
LOAD = 5e-15                   # on Q
STEP = 2e-12                   # .tran maximum step
SPACING = 2e-9                 # between edges
EDGES = tuple(SPACING * (n + 0.5) for n in range(4))
STOP = EDGES[-1] + SPACING
ENERGY_FROM = EDGES[2] - 0.2e-9
LEAK = 0.4e-9                  # each leakage current is averaged over this span, ending 0.2 ns before an edge


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Latch:
    prefix: str                # of the printed figures and of the deck's nets
    cell: str
    netlist: Path
    lef: Path


@dataclass(frozen=True)
class Figures:
    area_um2: float
    d_to_q_ps: dict            # rise, fall (edges of Q)
    clock_energy_fj: float
    d_charge_fc: dict          # rise, fall (edges of D)


# NETLISTS

def subckt(path, cell, ports):
    try:
        found = spice.read_subckt(path, cell)
    except spice.NetlistError as error:
        raise CompareError(str(error)) from None
    if {port.upper() for port in found.ports} != ports or len(found.ports) != len(ports):
        raise CompareError(f"{cell} in {path} has ports {' '.join(found.ports)}, not {' '.join(sorted(ports))}")
    return found


def instance(name, cell, nets):
    """An instance line in the netlist's own port order, each port on the net given for its name."""
    return f"{name} {' '.join(nets[port.upper()] for port in cell.ports)} {cell.name}"


# DECK

def pwl(start_high, edges, vdd):
    """A rail-to-rail input that turns over at each edge, an edge being where its ramp starts."""
    return stimulus.pwl(stimulus.edges(vdd, start_high, [middle(edge) for edge in edges], SLEW))


def middle(edge):
    return edge + RAMP / 2


def latch_lines(latch, latch_cell, driver, vdd):
    """Three instances of one latch: D edges with GATE high, and GATE cycles at D = 0 and at D = 1."""
    p = latch.prefix
    lines = []
    cycles = pwl(False, EDGES, vdd)
    cases = {
        "t": (pwl(True, EDGES[0::2], vdd), "0"),
        "c0": (f"{vdd:g}", cycles),
        "c1": ("0", cycles),
    }
    for case, (d_input, gate_input) in cases.items():
        node = f"{p}_{case}"
        lines += [
            f"* {latch.cell}, case {case}",
            f"V{node}_dsrc {node}_din 0 {d_input}",
            f"V{node}_gsrc {node}_gin 0 {gate_input}",
            instance(f"X{node}_ddrv", driver, {"A": f"{node}_din", "Y": f"{node}_dout", "VDD": "vdrv", "VSS": "0"}),
            instance(f"X{node}_gdrv", driver, {"A": f"{node}_gin", "Y": f"{node}_g", "VDD": "vdrv", "VSS": "0"}),
            f"V{node}_dpin {node}_dout {node}_d 0",
            f"V{node}_vdd {node}_vdd 0 {vdd:g}",
            instance(f"X{node}", latch_cell, {"D": f"{node}_d", "GATE": f"{node}_g", "Q": f"{node}_q",
                                              "VDD": f"{node}_vdd", "VSS": "0"}),
            f"C{node}_load {node}_q 0 {LOAD:g}",
        ]

    # D EDGES
    half = vdd / 2
    rise_from, fall_from = EDGES[0] - 0.1e-9, EDGES[2] - 0.1e-9
    lines += [
        f".meas tran {p}_q_rise TRIG v({p}_t_din) VAL={half:g} FALL=1 TARG v({p}_t_q) VAL={half:g} RISE=1",
        f".meas tran {p}_q_fall TRIG v({p}_t_din) VAL={half:g} RISE=1 TARG v({p}_t_q) VAL={half:g} FALL=1",
        f".meas tran {p}_d_rise INTEG i(V{p}_t_dpin) FROM={rise_from:g} TO={fall_from:g}",
        f".meas tran {p}_d_fall INTEG i(V{p}_t_dpin) FROM={fall_from:g} TO={STOP:g}",
    ]

    # GATE CYCLES
    # The first cycle only sets the latch's inner nodes, which the operating point can leave off
    # their settled levels, so energy and leakage are taken on the second.
    for case in ("c0", "c1"):
        node = f"{p}_{case}"
        high_to, low_to = ENERGY_FROM, EDGES[3] - 0.2e-9
        lines += [
            f".meas tran {node}_charge INTEG i(V{node}_vdd) FROM={ENERGY_FROM:g} TO={STOP:g}",
            f".meas tran {node}_high AVG i(V{node}_vdd) FROM={high_to - LEAK:g} TO={high_to:g}",
            f".meas tran {node}_low AVG i(V{node}_vdd) FROM={low_to - LEAK:g} TO={low_to:g}",
            f".meas tran {node}_q FIND v({node}_q) AT={STOP:g}",
        ]
    return lines


def measures(prefix):
    names = [f"{prefix}_{name}" for name in ("q_rise", "q_fall", "d_rise", "d_fall")]
    for case in ("c0", "c1"):
        names += [f"{prefix}_{case}_{name}" for name in ("charge", "high", "low", "q")]
    return names


def conditions(corner_name):
    """The header lines and supply: signoff's header under signoff, else the named corner of the limits file."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        condition = ngspice.corner(corner_name)
        return None, condition.vdd, condition
    if not Path(header).is_file():
        raise CompareError(f"SIGNOFF_HEADER names a missing file: {header}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise CompareError(f"SIGNOFF_VDD is not a number ({os.environ.get('SIGNOFF_VDD')!r})") from None
    return header, vdd, None


def deck(title, body, header, condition, kit):
    if header is None:
        return ngspice.deck(title, condition, body, pdk=kit)
    return "\n".join([title, f".include {header}", body.strip(), ".end"]) + "\n"


# FIGURES

def figures(values, prefix, vdd, area_um2):
    p = prefix
    d_to_q = {"rise": values[f"{p}_q_rise"] * 1e12, "fall": values[f"{p}_q_fall"] * 1e12}

    # A source that delivers charge carries negative current in ngspice.
    d_charge = {"rise": values[f"{p}_d_rise"] * 1e15, "fall": -values[f"{p}_d_fall"] * 1e15}

    high = (middle(EDGES[2]) - ENERGY_FROM) + (STOP - middle(EDGES[3]))
    low = middle(EDGES[3]) - middle(EDGES[2])
    energies = []
    for case, level in (("c0", 0.0), ("c1", vdd)):
        node = f"{p}_{case}"
        if abs(values[f"{node}_q"] - level) > 0.1 * vdd:
            raise CompareError(f"{prefix} lost its state over the GATE cycle at D = {case[1]}: "
                               f"Q ends at {values[f'{node}_q']:.3f} V")
        leak = values[f"{node}_high"] * high + values[f"{node}_low"] * low
        energies.append(-(values[f"{node}_charge"] - leak) * vdd * 1e15)

    for name, value in [*(("D to Q " + edge, x) for edge, x in d_to_q.items()),
                        *(("D charge " + edge, x) for edge, x in d_charge.items()),
                        *(("clock energy", x) for x in energies)]:
        if not value > 0:
            raise CompareError(f"{prefix} {name} is {value:g}, not positive")
    return Figures(area_um2, d_to_q, sum(energies) / len(energies), d_charge)


def measure(latches, driver_netlist, corner_name=DEFAULT_CORNER, kit=ngspice.PDK, root=None):
    """Figures of each latch, all from one ngspice run."""
    ngspice.kit_root(kit)
    driver = subckt(driver_netlist, DRIVER, DRIVER_PORTS)
    cells = {latch.prefix: subckt(latch.netlist, latch.cell, LATCH_PORTS) for latch in latches}
    areas = {latch.prefix: area(latch.lef, latch.cell) for latch in latches}
    header, vdd, condition = conditions(corner_name)

    includes = {str(Path(path).resolve()) for path in [driver_netlist, *(latch.netlist for latch in latches)]}
    body = [f".include {path}" for path in sorted(includes)]
    body += [f"Vdrv vdrv 0 {vdd:g}"]
    for latch in latches:
        body += latch_lines(latch, cells[latch.prefix], driver, vdd)
    body += [f".tran {STEP:g} {STOP:g} 0 {STEP:g}"]
    text = deck(f"compare_kit {' '.join(latch.cell for latch in latches)}", "\n".join(body), header, condition, kit)

    names = [name for latch in latches for name in measures(latch.prefix)]
    # A standalone run keeps its folder only when ngspice fails, for the deck and the log.
    if root is None:
        folder = tempfile.mkdtemp(prefix="compare_kit-")
        values = ngspice.run(text, folder, names, name="compare_kit", pdk=kit)
        shutil.rmtree(folder)
    else:
        values = ngspice.run(text, root, names, name="compare_kit", pdk=kit)
    return {latch.prefix: figures(values, latch.prefix, vdd, areas[latch.prefix]) for latch in latches}


def ratios(ours, kit):
    """Ours over the kit's, at the slower D to Q edge and the larger D charge edge of each."""
    return {
        "area_ratio": ours.area_um2 / kit.area_um2,
        "d_to_q_ratio": max(ours.d_to_q_ps.values()) / max(kit.d_to_q_ps.values()),
        "clock_energy_ratio": ours.clock_energy_fj / kit.clock_energy_fj,
        "d_charge_ratio": max(ours.d_charge_fc.values()) / max(kit.d_charge_fc.values()),
    }


def report(found):
    lines = []
    for prefix, figure in found.items():
        lines += [
            f"{prefix}_area_um2 = {figure.area_um2:.6g}",
            f"{prefix}_d_to_q_rise_ps = {figure.d_to_q_ps['rise']:.6g}",
            f"{prefix}_d_to_q_fall_ps = {figure.d_to_q_ps['fall']:.6g}",
            f"{prefix}_clock_energy_fJ = {figure.clock_energy_fj:.6g}",
            f"{prefix}_d_charge_rise_fC = {figure.d_charge_fc['rise']:.6g}",
            f"{prefix}_d_charge_fall_fC = {figure.d_charge_fc['fall']:.6g}",
        ]
    lines += [f"dicel_{name} = {value:.6g}" for name, value in ratios(found["dicel"], found["kit"]).items()]
    return lines


def main(argv=None):
    extracted = ROOT / "build" / "extracted"
    parser = argparse.ArgumentParser(prog="python3 -m exlatch.characterize.compare_kit",
                                     description=f"{CELL} beside the kit's {KIT_LATCH}, both driven by {DRIVER}.")
    parser.add_argument("--netlist", required=True, help=f"extracted netlist of {CELL}")
    parser.add_argument("--kit-netlist", default=str(extracted / f"{KIT_LATCH}.spice"),
                        help=f"extracted netlist of {KIT_LATCH} (default build/extracted)")
    parser.add_argument("--driver-netlist", default=str(extracted / f"{DRIVER}.spice"),
                        help=f"extracted netlist of {DRIVER} (default build/extracted)")
    parser.add_argument("--lef", default=str(ROOT / "lef" / f"{CELL}.lef"), help=f"LEF of {CELL}")
    parser.add_argument("--kit", default=ngspice.PDK, help=f"kit under $PDK_ROOT (default {ngspice.PDK})")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or DEFAULT_CORNER,
                        help="corner of the limits file, when SIGNOFF_HEADER is not set")
    args = parser.parse_args(argv)
    try:
        kit_lef = ngspice.kit_root(args.kit) / KIT_LEF
        latches = [
            Latch("dicel", CELL, Path(args.netlist), Path(args.lef)),
            Latch("kit", KIT_LATCH, Path(args.kit_netlist), kit_lef),
        ]
        root = os.environ.get("SIGNOFF_DIR") or None
        print("\n".join(report(measure(latches, args.driver_netlist, args.corner, args.kit, root))))
    except (CompareError, LefError, ngspice.SimulationError, OSError) as error:
        print(f"compare_kit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
