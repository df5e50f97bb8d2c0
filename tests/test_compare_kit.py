import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from exlatch import ngspice, spice
from exlatch.characterize import abstract, compare_kit, libparse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
CORNER = "typ_1p20V_25C"
KIT_LEF = f"$PDK_ROOT/ihp-sg13g2/{compare_kit.KIT_LEF}"

spec = importlib.util.spec_from_file_location("dicelat_load", Path(__file__).resolve().parent / "test_dicelat_load.py")
dicelat_load = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dicelat_load)


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract first")
    return path


def arguments(**changes):
    options = {
        "netlist": extracted(compare_kit.CELL),
        "kit-netlist": extracted(compare_kit.KIT_LATCH),
        "driver-netlist": extracted(compare_kit.DRIVER),
    }
    options.update(changes)
    return [word for key, value in options.items() for word in (f"--{key}", str(value))]


def latches(netlist=None):
    return [
        compare_kit.Latch("dicel", compare_kit.CELL, netlist or extracted(compare_kit.CELL),
                          ROOT / "lef" / f"{compare_kit.CELL}.lef"),
        compare_kit.Latch("kit", compare_kit.KIT_LATCH, extracted(compare_kit.KIT_LATCH),
                          ngspice.kit_root() / compare_kit.KIT_LEF),
    ]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = tmp_path_factory.mktemp("compare_kit")
    return compare_kit.measure(latches(), extracted(compare_kit.DRIVER), CORNER, root=root)


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("option, path, message", [
    ("netlist", "none.spice", "netlist not found"),
    ("netlist", CASES / "garbled.spice", "no .subckt"),
    ("netlist", CASES / "unterminated.spice", "has no .ends"),
    ("netlist", CASES / "inverter.spice", "no .subckt exl_dicelat_1"),
    ("netlist", CASES / "dicelat_no_vss.spice", "has ports D GATE Q VDD,"),
    ("kit-netlist", CASES / "garbled.spice", "no .subckt"),
    ("kit-netlist", CASES / "dicelat_no_vss.spice", "no .subckt sg13g2_dlhq_1"),
    ("driver-netlist", "none.spice", "netlist not found"),
    ("driver-netlist", CASES / "inverter.spice", "no .subckt sg13g2_inv_1"),
    ("lef", "none.lef", "LEF not found"),
    ("lef", CASES / "size_case.lef", "no SIZE of MACRO exl_dicelat_1"),
])
def test_bad_input_fails(tmp_path, capsys, option, path, message):
    path = tmp_path / path if isinstance(path, str) else path
    assert compare_kit.main(arguments(**{option: path})) == 1
    assert message in capsys.readouterr().err


def test_unknown_kit_fails(capsys):
    assert compare_kit.main(arguments(kit="nokit")) == 1
    assert "kit nokit not found" in capsys.readouterr().err


def test_command_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "exlatch.characterize.compare_kit",
                             *arguments(netlist=tmp_path / "none.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "netlist not found" in result.stderr
    assert result.stdout == ""


def test_failed_measure_fails(capsys):
    case = CASES / "stuck_latches.spice"
    assert compare_kit.main(arguments(**{"netlist": case, "kit-netlist": case, "driver-netlist": case})) == 1
    assert "dicel_q_rise" in capsys.readouterr().err


def test_lost_state_fails(capsys):
    case = CASES / "follower_latches.spice"
    assert compare_kit.main(arguments(**{"netlist": case, "kit-netlist": case, "driver-netlist": case})) == 1
    assert "dicel lost its state" in capsys.readouterr().err


def test_signoff_header_must_exist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(compare_kit.CompareError, match="missing file"):
        compare_kit.conditions(CORNER)


def test_signoff_supply_must_be_a_number(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2 V")
    with pytest.raises(compare_kit.CompareError, match="SIGNOFF_VDD"):
        compare_kit.conditions(CORNER)


# PORT ORDER

def test_instance_follows_the_netlist():
    cell = spice.Subckt("latch", ("Q", "d", "GATE", "VDD", "VSS"), ())
    nets = {"D": "n_d", "GATE": "n_g", "Q": "n_q", "VDD": "n_vdd", "VSS": "0"}
    assert compare_kit.instance("X1", cell, nets) == "X1 n_q n_d n_g n_vdd 0 latch"


# AREA

def test_area_of_our_latch():
    path = ROOT / "lef" / f"{compare_kit.CELL}.lef"
    assert abstract.lef_size(path, compare_kit.CELL) == (12.00, 7.56)
    assert abstract.area(path, compare_kit.CELL) == pytest.approx(12.00 * 7.56, rel=1e-12)


def test_area_of_the_kit_latch():
    path = ngspice.kit_root() / compare_kit.KIT_LEF
    assert abstract.lef_size(path, "sg13g2_dlhq_1") == (8.16, 3.78)
    assert abstract.area(path, "sg13g2_dlhq_1") == pytest.approx(30.8448, rel=1e-12)


@pytest.mark.parametrize("macro, message", [
    ("size_missing", "no SIZE"),
    ("size_no_by", "is not 'SIZE width BY height ;'"),
    ("size_text", "not two numbers"),
    ("size_zero", "not positive"),
    ("size_absent", "no SIZE of MACRO size_absent"),
])
def test_bad_size_fails(macro, message):
    with pytest.raises(abstract.LefError, match=message):
        abstract.lef_size(CASES / "size_case.lef", macro)


def test_size_case_reads():
    assert abstract.lef_size(CASES / "size_case.lef", "size_good") == (1.92, 7.56)


# RATIOS

def figures(delay, charge, area=30.0, energy=10.0):
    return compare_kit.Figures(area, dict(zip(("rise", "fall"), delay)), energy, dict(zip(("rise", "fall"), charge)))


@pytest.mark.parametrize("ours, kit", [((300, 400), (200, 100)), ((400, 300), (100, 200))], ids=["fall", "rise"])
def test_slower_edge_over_slower_edge(ours, kit):
    ratios = compare_kit.ratios(figures(ours, (1, 1)), figures(kit, (1, 1)))
    assert ratios["d_to_q_ratio"] == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("ours, kit", [((3, 6), (2, 1)), ((6, 3), (1, 2))], ids=["fall", "rise"])
def test_larger_charge_over_larger_charge(ours, kit):
    ratios = compare_kit.ratios(figures((1, 1), ours), figures((1, 1), kit))
    assert ratios["d_charge_ratio"] == pytest.approx(3.0, rel=1e-12)


def test_area_and_energy_ratios():
    ratios = compare_kit.ratios(figures((1, 1), (1, 1), 90.0, 27.0), figures((1, 1), (1, 1), 30.0, 18.0))
    assert ratios["area_ratio"] == pytest.approx(3.0, rel=1e-12)
    assert ratios["clock_energy_ratio"] == pytest.approx(1.5, rel=1e-12)


def test_report_names():
    found = {"dicel": figures((300, 400), (4, 4), 90.0, 27.0), "kit": figures((200, 100), (3, 3), 30.0, 18.0)}
    names = [line.split(" = ")[0] for line in compare_kit.report(found)]
    assert len(names) == len(set(names)) == 16
    assert all(name.startswith(("dicel_", "kit_")) for name in names)
    assert {"dicel_area_ratio", "dicel_d_to_q_ratio", "dicel_clock_energy_ratio", "dicel_d_charge_ratio"} <= set(names)


# SIMULATED FIGURES

def reference_energy(netlist, cell, tmp_path):
    """Energy per GATE cycle as the extra supply charge over that of a twin whose GATE stays high.

    Both twins take a first cycle, because the operating point leaves the kit latch's inner nodes
    off their settled levels.
    """
    condition = ngspice.corner(CORNER)
    vdd = condition.vdd
    ramp = 50e-12 / 0.6
    latch = spice.read_subckt(netlist, cell)
    driver = spice.read_subckt(extracted(compare_kit.DRIVER), compare_kit.DRIVER)

    def place(name, subckt, nets):
        return f"{name} {' '.join(nets[port] for port in subckt.ports)} {subckt.name}"

    body = [f".include {netlist}", f".include {extracted(compare_kit.DRIVER)}", f"Vdrv vdrv 0 {vdd}"]
    cases = [(level, gate) for level in (0, 1) for gate in ("cycle", "held")]
    for level, gate in cases:
        node = f"{gate}{level}"
        period = "4n" if gate == "cycle" else "20n"
        clock = f"PULSE(0 {vdd} 1n {ramp} {ramp} {2e-9 - ramp} {period})"
        body += [
            f"Vg{node} gin{node} 0 {clock}",
            f"Vd{node} din{node} 0 {vdd if level == 0 else 0}",
            place(f"Xgdrv{node}", driver, {"A": f"gin{node}", "Y": f"g{node}", "VDD": "vdrv", "VSS": "0"}),
            place(f"Xddrv{node}", driver, {"A": f"din{node}", "Y": f"d{node}", "VDD": "vdrv", "VSS": "0"}),
            f"Vs{node} s{node} 0 {vdd}",
            place(f"X{node}", latch, {"D": f"d{node}", "GATE": f"g{node}", "Q": f"q{node}", "VDD": f"s{node}",
                                      "VSS": "0"}),
            f"Cq{node} q{node} 0 5f",
            f".meas tran q{node} INTEG i(Vs{node}) FROM=4.5n TO=8.9n",
        ]
    body.append(".tran 2p 8.9n 0 2p")
    names = [f"q{gate}{level}" for level, gate in cases]
    values = ngspice.run(ngspice.deck(f"{cell} GATE cycle energy", condition, "\n".join(body)), tmp_path, names,
                         name="energy")
    energies = [(values[f"qheld{level}"] - values[f"qcycle{level}"]) * vdd for level in (0, 1)]
    return sum(energies) / len(energies)


@pytest.mark.parametrize("prefix, cell", [("dicel", compare_kit.CELL), ("kit", compare_kit.KIT_LATCH)])
def test_clock_energy_against_a_held_twin(measured, tmp_path, prefix, cell):
    reference = reference_energy(extracted(cell), cell, tmp_path) * 1e15
    print(f"{prefix}: bench {measured[prefix].clock_energy_fj:.3f} fJ, held twin {reference:.3f} fJ")
    assert measured[prefix].clock_energy_fj == pytest.approx(reference, rel=0.02, abs=0)


def test_d_charge_against_an_ideal_source(measured, tmp_path):
    vdd = ngspice.corner(CORNER).vdd
    reference = {edge: value * vdd * 1e15 for edge, value in dicelat_load.d_charge(extracted(compare_kit.CELL),
                                                                                 tmp_path).items()}
    print(f"bench {measured['dicel'].d_charge_fc}, ideal source {reference}")
    for edge in ("rise", "fall"):
        assert measured["dicel"].d_charge_fc[edge] == pytest.approx(reference[edge], rel=0.02, abs=0)


def test_kit_d_charge_against_the_gate_area(measured):
    estimate = 0.0
    for device in spice.read_subckt(extracted(compare_kit.KIT_LATCH), compare_kit.KIT_LATCH).devices:
        if device.terminals[1] == "D":
            width, length = spice.value(device.parameters["w"]), spice.value(device.parameters["l"])
            estimate += dicelat_load.EPSILON_OXIDE / dicelat_load.OXIDE[device.model] * width * length
    estimate *= ngspice.corner(CORNER).vdd * 1e15
    print(f"bench {measured['kit'].d_charge_fc}, gate area {estimate:.3f} fC")
    for edge in ("rise", "fall"):
        assert measured["kit"].d_charge_fc[edge] == pytest.approx(estimate, rel=0.25, abs=0)


# D TO Q AGAINST THE LIBERTY TABLES

def liberty_table(path, cell, pin, related, group):
    """Index and values of a timing table, the index from the table or else from its template."""
    library = libparse.read(path)
    templates = {template.args[0]: template for template in library.children("lu_table_template")}
    found = next(item for item in library.children("cell") if item.args == [cell])
    output = next(item for item in found.children("pin") if item.args == [pin])
    timing = next(item for item in output.children("timing") if item.attributes["related_pin"] == related)
    table = timing.children(group)[0]

    def index(name):
        source = table if table.complex_values(name) else templates[table.args[0]]
        return [float(value) for value in source.complex_values(name)[0][0].split(",")]

    values = numpy.array([[float(value) for value in row.split(",")] for row in table.complex_values("values")[0]])
    return index("index_1"), index("index_2"), values


def lookup(table, slew, load):
    slews, loads, values = table
    return numpy.interp(slew, slews, [numpy.interp(load, loads, row) for row in values])


def test_d_to_q_against_the_liberty_tables(measured):
    """The kit inverter's table delay into our D pin capacitance, plus our D to Q at its output slew."""
    kit = ngspice.kit_root() / "libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{CORNER}.lib"
    ours = ROOT / "lib" / f"exlatch_{CORNER}.lib"
    data = next(item for item in next(cell for cell in libparse.read(ours).children("cell")
                                      if cell.args == [compare_kit.CELL]).children("pin") if item.args == ["D"])
    for edge in ("rise", "fall"):
        load = float(data.attributes[f"{edge}_capacitance"])
        driver = liberty_table(kit, compare_kit.DRIVER, "Y", "A", f"cell_{edge}")
        driver_slew = lookup(liberty_table(kit, compare_kit.DRIVER, "Y", "A", f"{edge}_transition"), 0.05, load)
        latch = liberty_table(ours, compare_kit.CELL, "Q", "D", f"cell_{edge}")
        estimate = (lookup(driver, 0.05, load) + lookup(latch, driver_slew, compare_kit.LOAD * 1e12)) * 1e3
        print(f"{edge}: bench {measured['dicel'].d_to_q_ps[edge]:.1f} ps, tables {estimate:.1f} ps")
        assert measured["dicel"].d_to_q_ps[edge] == pytest.approx(estimate, rel=0.1, abs=0)
