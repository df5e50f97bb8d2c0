import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from exlatch import ngspice, spice
from exlatch.characterize import __main__ as characterize
from exlatch.characterize import combinational, latch, libparse, liberty, stimulus, verilog
from exlatch.characterize.bench import CharacterizationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNER = "typ_1p20V_25C"
LIBERTY = ROOT / "lib" / f"exlatch_{CORNER}.lib"
LEF = CASES / "row_cells.lef"
INVERTER = combinational.GATES["exl_inv_1"]
BUFFER = combinational.GATES["exl_buf_1"]
VDD = 1.2
PS = 1e-12
FF = 1e-15

# OXIDE (toxo of sg13_lv_nmos and sg13_lv_pmos in the kit's model library)
EPSILON_OXIDE = 3.9 * 8.854e-12
OXIDE = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract first")
    return path


def cell_group(library, name):
    return next(item for item in library.children("cell") if item.args == [name])


def pin(cell, name):
    return next(item for item in cell.children("pin") if item.args == [name])


def group_values(group):
    return numpy.array([[float(value) for value in row.split(",")] for row in group.complex_values("values")[0]])


# RAIL JUDGE

def test_rail_judge_just_inside_and_past_ten_percent():
    bench = SimpleNamespace(vdd=VDD)
    assert combinational.at_rail(bench, 0.1 * VDD - 1e-6, False)
    assert not combinational.at_rail(bench, 0.1 * VDD + 1e-6, False)
    assert combinational.at_rail(bench, 0.9 * VDD + 1e-6, True)
    assert not combinational.at_rail(bench, 0.9 * VDD - 1e-6, True)


# MEASUREMENT ON SYNTHETIC WAVES
# Each case's output edges, supply charges and input charges are numbered by the case's slew row i
# and load column j, so a swapped edge, a transposed index or the wrong case for the pin
# capacitance gives another number.

def first_delay(i, j):
    return (100 + 10 * i + j) * PS


def second_delay(i, j):
    return (300 + 10 * i + j) * PS


def output_slew(i, j, first):
    return (40 + 10 * i + j + (0 if first else 5)) * PS


def edge_charge(i, j, first):
    return (1 + i + 0.1 * j + (0 if first else 10)) * FF


def input_charge(i, j, rising):
    return (3 + 0.1 * (5 * i + j)) * FF * (1 if rising else 0.8)


def triangle(centre, charge, width=20 * PS):
    """Breakpoints of a triangular current pulse that carries the charge."""
    return [(centre - width, 0.0), (centre, charge / width), (centre + width, 0.0)]


def piecewise(time, points, before=0.0):
    moments, values = zip(*points)
    return numpy.interp(time, moments, values, left=before, right=values[-1])


def synthetic_results(gate, delays):
    first, second, stop = combinational.edge_times()
    leakage = 20e-9                            # on every state, so it is taken off exactly
    cases, results = [], []
    for i, slew in enumerate(latch.SLEWS):
        for j, _ in enumerate(latch.LOADS):
            input_points = stimulus.edges(VDD, False, [first, second], slew) + [(stop, 0.0)]
            output_start = VDD if gate.inverting else 0.0
            output_points = [(0.0, output_start)]
            level = output_start
            supply_points, source_points = [(0.0, 0.0)], [(0.0, 0.0)]
            for edge, (moment, rising) in enumerate(((first, True), (second, False))):
                delay = delays[edge](i, j)
                ramp = stimulus.ramp_time(output_slew(i, j, edge == 0))
                crossing = moment + delay
                output_points += [(crossing - ramp / 2, level), (crossing + ramp / 2, VDD - level)]
                level = VDD - level
                supply_points += triangle(crossing, edge_charge(i, j, edge == 0))
                source_points += triangle(moment, input_charge(i, j, rising) * VDD * (1 if rising else -1))
            breaks = [moment for points in (input_points, output_points, supply_points, source_points)
                      for moment, _ in points]
            time = numpy.unique(numpy.concatenate([numpy.linspace(0.0, stop, 4001), breaks]))
            wave = {
                "time": time,
                "a": piecewise(time, input_points),
                "y": piecewise(time, output_points, output_start),
                # ngspice gives a delivering source a negative current
                "supply": -(piecewise(time, supply_points) + leakage),
                "input_source": -piecewise(time, source_points),
            }
            cases.append(SimpleNamespace(key=(i, j)))
            results.append(wave)
    bench = SimpleNamespace(vdd=VDD, cell=gate.name)
    return combinational.measure_tables(bench, gate, cases, results, first, second, stop)


@pytest.mark.parametrize("delays", [(first_delay, second_delay), (second_delay, first_delay)],
                         ids=["first shorter", "first longer"])
@pytest.mark.parametrize("gate", [INVERTER, BUFFER], ids=["inverter", "buffer"])
def test_measured_tables_follow_the_output_edge(gate, delays):
    tables = synthetic_results(gate, delays)
    i, j = 3, 1
    # the first input edge rises, so the inverter's output falls there
    rise_edge = 1 if gate.inverting else 0
    fall_edge = 1 - rise_edge
    assert tables["rise_delay"][i, j] == pytest.approx(delays[rise_edge](i, j), rel=1e-6, abs=0)
    assert tables["fall_delay"][i, j] == pytest.approx(delays[fall_edge](i, j), rel=1e-6, abs=0)
    assert tables["rise_transition"][i, j] == pytest.approx(output_slew(i, j, rise_edge == 0), rel=1e-6, abs=0)
    assert tables["fall_transition"][i, j] == pytest.approx(output_slew(i, j, fall_edge == 0), rel=1e-6, abs=0)

    # the load's CV2 comes off the rising output's energy only
    load_energy = latch.LOADS[j] * VDD ** 2
    assert tables["rise_energy"][i, j] == pytest.approx(VDD * edge_charge(i, j, rise_edge == 0) - load_energy,
                                                        rel=1e-6, abs=0)
    assert tables["fall_energy"][i, j] == pytest.approx(VDD * edge_charge(i, j, fall_edge == 0), rel=1e-6, abs=0)


def test_pin_capacitance_comes_from_the_pin_slew_and_constraint_load():
    tables = synthetic_results(INVERTER, (first_delay, second_delay))
    i, j = latch.SLEWS.index(latch.PIN_SLEW), latch.LOADS.index(latch.CONSTRAINT_LOAD)
    assert tables["rise_capacitance"] == pytest.approx(input_charge(i, j, True), rel=1e-6, abs=0)
    assert tables["fall_capacitance"] == pytest.approx(input_charge(i, j, False), rel=1e-6, abs=0)


def test_output_edge_must_end_inside_its_window():
    time = numpy.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 1.3e-9, 2e-9])
    wave = {"time": time, "a": numpy.array([0.0, 0.0, VDD, VDD, VDD, VDD]),
            "y": numpy.array([0.0, 0.0, 0.0, 0.0, VDD, VDD])}
    bench = SimpleNamespace(vdd=VDD, cell="case")
    eighty = 1.28e-9
    delay, slew = combinational.output_edge(bench, wave, True, True, 0.0, eighty + PS)
    assert slew == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert delay == pytest.approx(200 * PS, rel=1e-9, abs=0)
    with pytest.raises(CharacterizationError, match="did not complete"):
        combinational.output_edge(bench, wave, True, True, 0.0, eighty - PS)
    with pytest.raises(CharacterizationError, match="output did not fall"):
        combinational.output_edge(bench, wave, True, False, 0.0, 2e-9)
    with pytest.raises(CharacterizationError, match="input did not fall"):
        combinational.output_edge(bench, wave, False, True, 0.0, 2e-9)


def test_output_edge_ahead_of_the_input_half_point():
    # a slow input ramp and a light load: the output passes 20 % and 50 % before the input's 50 %
    time = numpy.array([0.0, 1e-9, 1.2e-9, 1.5e-9, 2e-9, 3e-9])
    wave = {"time": time, "a": numpy.interp(time, [0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.0, VDD, VDD]),
            "y": numpy.interp(time, [0.0, 1.2e-9, 1.5e-9, 3e-9], [VDD, VDD, 0.0, 0.0])}
    delay, slew = combinational.output_edge(SimpleNamespace(vdd=VDD, cell="case"), wave, True, False, 0.0, 3e-9)
    assert delay == pytest.approx(-150 * PS, rel=1e-9, abs=0)
    assert slew == pytest.approx(180 * PS, rel=1e-9, abs=0)


# LIBERTY WRITER

def gate_results(gate):
    """Results whose every figure tells where it came from: table base, slew row and load column."""
    n = len(latch.SLEWS)
    grid = numpy.add.outer(numpy.arange(n) * 10.0, numpy.arange(n) * 1.0)
    names = ("rise_delay", "rise_transition", "rise_energy", "fall_delay", "fall_transition", "fall_energy")
    tables = {name: (grid + 1000 * (position + 1)) * PS for position, name in enumerate(names)}
    tables["rise_capacitance"] = 3.0 * FF
    tables["fall_capacitance"] = 2.5 * FF
    return liberty.GateResults(gate.name, 4.5, gate, tables, {True: 70 * PS, False: 40 * PS})


def tie_results(tie, power):
    return liberty.TieResults(tie.name, 1.92 * 7.56, tie, power)


def written_library():
    cells = [gate_results(INVERTER), gate_results(BUFFER), tie_results(combinational.TIES["exl_tiehi"], 11 * PS),
             tie_results(combinational.TIES["exl_tielo"], 13 * PS)]
    return liberty.library("exlatch_case", ngspice.corner(CORNER), cells)


@pytest.mark.parametrize("gate, sense, function", [(INVERTER, "negative_unate", "!A"),
                                                    (BUFFER, "positive_unate", "A")],
                         ids=["inverter", "buffer"])
def test_liberty_gate_keeps_edges_rows_and_sense(gate, sense, function):
    cell = cell_group(libparse.parse(written_library()), gate.name)
    output = pin(cell, gate.output)
    assert output.attributes["function"] == function
    timing = output.children("timing")[0]
    assert (timing.attributes["related_pin"], timing.attributes["timing_sense"]) == ("A", sense)
    assert timing.attributes["timing_type"] == "combinational"
    for group, base in (("cell_rise", 1000), ("rise_transition", 2000), ("cell_fall", 4000), ("fall_transition", 5000)):
        values = group_values(timing.children(group)[0]) * 1e3              # ns to ps
        assert values.shape == (5, 5)
        assert values[2, 3] == pytest.approx(base + 23)                    # slew row 2, load column 3
    power = output.children("internal_power")[0]
    assert power.attributes["related_pin"] == "A"
    assert group_values(power.children("rise_power")[0])[4, 0] == pytest.approx(3040)      # pJ
    assert group_values(power.children("fall_power")[0])[0, 4] == pytest.approx(6004)


@pytest.mark.parametrize("gate", [INVERTER, BUFFER], ids=["inverter", "buffer"])
def test_liberty_gate_input_and_leakage(gate):
    cell = cell_group(libparse.parse(written_library()), gate.name)
    data = pin(cell, "A")
    assert data.attributes["direction"] == "input"
    assert float(data.attributes["rise_capacitance"]) == pytest.approx(0.003)
    assert float(data.attributes["fall_capacitance"]) == pytest.approx(0.0025)
    assert float(data.attributes["capacitance"]) == pytest.approx(0.00275)
    assert not data.children("internal_power")
    by_when = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.children("leakage_power")}
    assert by_when == {"A": pytest.approx(70), "!A": pytest.approx(40)}
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(55)
    assert cell.attributes["cell_footprint"] == gate.footprint


@pytest.mark.parametrize("name, output, function, power", [("exl_tiehi", "L_HI", "1", 11),
                                                             ("exl_tielo", "L_LO", "0", 13)])
def test_liberty_tie_has_a_constant_and_no_arcs(name, output, function, power):
    cell = cell_group(libparse.parse(written_library()), name)
    assert [group.args for group in cell.children("pin")] == [[output]]
    assert pin(cell, output).attributes == {"direction": "output", "function": function}
    assert not pin(cell, output).groups
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(power)
    assert not cell.children("leakage_power")


# VERILOG FROM THE WRITTEN LIBERTY

def test_verilog_models_of_the_row_cells(tmp_path):
    path = tmp_path / "row.lib"
    path.write_text(written_library())
    assert verilog.main([str(path), str(tmp_path / "verilog")]) == 0
    models = {cell: (tmp_path / "verilog" / f"{cell}.v").read_text()
              for cell in ("exl_inv_1", "exl_buf_1", "exl_tiehi", "exl_tielo")}
    assert "assign Y = ~A;" in models["exl_inv_1"]
    assert "assign X = A;" in models["exl_buf_1"]
    assert "assign L_HI = 1'b1;" in models["exl_tiehi"]
    assert "assign L_LO = 1'b0;" in models["exl_tielo"]

    # slew row 2 and load column 2 (5.5 fF is the point nearest 5 fF): cell_rise then cell_fall
    assert "    (A => Y) = (1.022, 4.022);" in models["exl_inv_1"]
    assert "    (A => X) = (1.022, 4.022);" in models["exl_buf_1"]
    for cell in ("exl_tiehi", "exl_tielo"):
        assert models[cell].split("specify\n", 1)[1].split("endspecify")[0].strip() == ""

    files = [CASES / "verilog_row_tb.v"] + sorted((tmp_path / "verilog").glob("*.v"))
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "sim")] + [str(f) for f in files],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    assert "DONE errors=0" in run.stdout.splitlines(), run.stdout
    for step in ("inverter low", "buffer low", "tie high", "tie low", "inverter high", "buffer high"):
        assert f"ok {step}" in run.stdout.splitlines(), run.stdout


# INPUTS THAT MUST FAIL

def config(tmp_path, cells):
    path = tmp_path / "library.toml"
    path.write_text("[library]\ncells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n")
    return path


def run_main(tmp_path, cells, extracted=str(CASES / "{cell}.spice"), *more):
    return characterize.main([str(config(tmp_path, cells)), CORNER, str(tmp_path / "out.lib"), "--lef", str(LEF),
                              "--extracted", extracted, "--runs", str(tmp_path / "runs"), *more])


def test_missing_netlist_fails(tmp_path, capsys):
    assert run_main(tmp_path, ["exl_inv_1"], str(tmp_path / "none.spice")) == 1
    assert "netlist not found" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_garbled_netlist_fails(tmp_path, capsys):
    assert run_main(tmp_path, ["exl_tiehi"], str(CASES / "garbled.spice")) == 1
    assert capsys.readouterr().err.startswith("characterize:")


def test_missing_lef_macro_fails(tmp_path, capsys):
    code = characterize.main([str(config(tmp_path, ["exl_buf_1"])), CORNER, str(tmp_path / "out.lib"),
                              "--lef", str(ROOT / "lef" / "exl_tap_1.lef")])
    assert code == 1
    assert "no SIZE of MACRO exl_buf_1" in capsys.readouterr().err


def test_cell_of_no_kind_fails(tmp_path, capsys):
    assert run_main(tmp_path, ["exl_nand2_1"]) == 1
    assert "exl_nand2_1 (CLASS CORE) has no characterisation" in capsys.readouterr().err


def test_wrong_kit_fails(tmp_path, capsys):
    assert run_main(tmp_path, ["exl_inv_1"], str(CASES / "{cell}.spice"), "--pdk", "nokit") == 1
    assert "kit nokit not found" in capsys.readouterr().err


def changed(tmp_path, source, *replacements):
    text = source.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def test_wrong_pin_fails(tmp_path):
    path = changed(tmp_path, CASES / "exl_inv_1.spice", (".subckt exl_inv_1 A Y", ".subckt exl_inv_1 A Z"))
    with pytest.raises(CharacterizationError, match="has ports A Z VDD VSS, not A VDD VSS Y"):
        combinational.bench(INVERTER, path, CORNER, tmp_path)


def test_buffer_netlist_for_the_inverter_fails(tmp_path, monkeypatch):
    # One table point shows the output going the wrong way, at a twenty-fifth of the cost.
    monkeypatch.setattr(combinational, "SLEWS", [latch.PIN_SLEW])
    monkeypatch.setattr(combinational, "LOADS", [latch.CONSTRAINT_LOAD])
    path = changed(tmp_path, CASES / "exl_buf_1.spice", ("exl_buf_1", "exl_inv_1"), (" X ", " Y "))
    bench = combinational.bench(INVERTER, path, CORNER, tmp_path)
    with pytest.raises(CharacterizationError, match="Y is at .* with A = 0, not at the rail of 1"):
        combinational.leakage(bench, INVERTER)
    with pytest.raises(CharacterizationError, match="the output did not fall"):
        combinational.delay_tables(bench, INVERTER)


def test_tie_high_netlist_for_the_tie_low_fails(tmp_path):
    path = changed(tmp_path, CASES / "exl_tiehi.spice", ("exl_tiehi", "exl_tielo"), ("L_HI", "L_LO"))
    tie = combinational.TIES["exl_tielo"]
    with pytest.raises(CharacterizationError, match="L_LO is at .* not at the rail of 0"):
        combinational.tie_leakage(combinational.bench(tie, path, CORNER, tmp_path), tie)


# THE FOUR CASE CELLS, END TO END

def test_case_cells_characterised_and_modelled(tmp_path):
    cells = ["exl_inv_1", "exl_buf_1", "exl_tiehi", "exl_tielo"]
    assert run_main(tmp_path, cells, str(CASES / "{cell}.spice"), "--jobs", "2") == 0
    library = libparse.read(tmp_path / "out.lib")
    assert [group.args[0] for group in library.children("cell")] == cells
    for gate in (INVERTER, BUFFER):
        timing = pin(cell_group(library, gate.name), gate.output).children("timing")[0]
        for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            values = group_values(timing.children(group)[0])
            assert numpy.all(values > 0)
            assert numpy.all(numpy.diff(values, axis=1) > 0), f"{gate.name} {group} does not grow with the load"
    for name in ("exl_tiehi", "exl_tielo"):
        assert float(cell_group(library, name).attributes["cell_leakage_power"]) > 0
    assert verilog.main([str(tmp_path / "out.lib"), str(tmp_path / "verilog")]) == 0


# COMMITTED TABLES AGAINST A DIRECT RUN

def committed_cell(name):
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing")
    library = libparse.read(LIBERTY)
    found = [item for item in library.children("cell") if item.args == [name]]
    if not found:
        pytest.fail(f"{LIBERTY} has no cell {name}")
    return found[0]


@pytest.mark.parametrize("gate", [INVERTER, BUFFER], ids=["inverter", "buffer"])
def test_table_point_matches_a_direct_run(gate, tmp_path):
    """A to the output at 0.1 ns and 5.5 fF against one instance run with a 0.1 ps step and ngspice's measures."""
    path = extracted(gate.name)
    slew, load = 0.1e-9, 5.5e-15
    ramp = slew / 0.6
    out = gate.output
    rise_edge, fall_edge = ("FALL", "RISE") if gate.inverting else ("RISE", "FALL")
    body = "\n".join([
        f".include {path}",
        f"Vvdd VDD 0 {VDD}",
        "Vvss VSS 0 0",
        f"Va A 0 PWL(0 0 {1e-9 - ramp / 2:.6e} 0 {1e-9 + ramp / 2:.6e} {VDD} "
        f"{3e-9 - ramp / 2:.6e} {VDD} {3e-9 + ramp / 2:.6e} 0)",
        ngspice.instance(path, gate.name),
        f"Cl {out} 0 {load}",
        ".tran 0.1p 5n 0 0.1p",
        f".meas tran rise TRIG v(A) VAL={VDD / 2} {rise_edge}=1 TARG v({out}) VAL={VDD / 2} RISE=1",
        f".meas tran fall TRIG v(A) VAL={VDD / 2} {fall_edge}=1 TARG v({out}) VAL={VDD / 2} FALL=1",
        f".meas tran rise_slew TRIG v({out}) VAL={0.2 * VDD} RISE=1 TARG v({out}) VAL={0.8 * VDD} RISE=1",
        f".meas tran fall_slew TRIG v({out}) VAL={0.8 * VDD} FALL=1 TARG v({out}) VAL={0.2 * VDD} FALL=1",
    ])
    names = ["rise", "fall", "rise_slew", "fall_slew"]
    direct = ngspice.run(ngspice.deck(f"direct A to {out}", CORNER, body), tmp_path, names)
    timing = pin(committed_cell(gate.name), out).children("timing")[0]
    i, j = latch.SLEWS.index(slew), latch.LOADS.index(load)
    table = {name: group_values(timing.children(group)[0])[i, j] * 1e-9 for name, group in
             zip(names, ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    print({name: f"{table[name] / PS:.2f} ps vs {direct[name] / PS:.2f} ps" for name in names})
    for name in names:
        assert table[name] == pytest.approx(direct[name], rel=0.01, abs=0)


def test_inverter_input_capacitance_is_of_the_gate_area():
    """Cox W L summed over the devices whose gate is A, against the committed capacitance."""
    path = extracted("exl_inv_1")
    estimate = 0.0
    for device in spice.read_subckt(path, "exl_inv_1").devices:
        if device.name[0].lower() == "x" and device.terminals[1] == "A":
            width, length = spice.value(device.parameters["w"]), spice.value(device.parameters["l"])
            estimate += EPSILON_OXIDE / OXIDE[device.model] * width * length
    capacitance = float(pin(committed_cell("exl_inv_1"), "A").attributes["capacitance"]) * 1e-12
    print(f"estimate {estimate / FF:.2f} fF, committed {capacitance / FF:.2f} fF")
    assert estimate > 0
    assert 0.5 * estimate < capacitance < 2 * estimate
