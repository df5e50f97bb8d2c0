from pathlib import Path

import pytest

from exlatch import netlist, ngspice, spice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
MARGIN = 0.05                  # of VDD, at the operating point
BIAS_MARGIN = 0.25             # a diode-held node sits a subthreshold voltage off its rail

# CASES: cell, inputs, expected outputs as fractions of VDD
CASES = [
    ("exl_inv_1", {"A": 0}, {"Y": 1}),
    ("exl_inv_1", {"A": 1}, {"Y": 0}),
    ("exl_buf_1", {"A": 0}, {"X": 0, "a_n": 1}),
    ("exl_buf_1", {"A": 1}, {"X": 1, "a_n": 0}),
    ("exl_tiehi", {}, {"L_HI": 1, "bias": (0, BIAS_MARGIN)}),
    ("exl_tielo", {}, {"L_LO": 0, "bias": (1, BIAS_MARGIN)}),
]
OUTPUTS = {"exl_inv_1": ["Y"], "exl_buf_1": ["X"], "exl_tiehi": ["L_HI"], "exl_tielo": ["L_LO"]}


class BenchError(ValueError):
    pass


def bench(netlists, cases, vdd):
    """Every case as its own instance on shared rails; returns the deck body and the probe of each check."""
    lines = [f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    included = set()
    probes = []
    for index, (cell, inputs, expected) in enumerate(cases):
        path = netlists[cell]
        if path not in included:
            lines.insert(0, f".include {path}")
            included.add(path)
        ports = spice.read_subckt(path, cell).ports
        nets = []
        for port in ports:
            if port in ("VDD", "VSS"):
                nets.append(port)
            elif port in inputs:
                nets.append(f"in{index}_{port}")
                lines.append(f"Vin{index}_{port} in{index}_{port} 0 {inputs[port] * vdd}")
            elif port in OUTPUTS[cell]:
                nets.append(f"out{index}_{port}")
            else:
                raise BenchError(f"{cell} port {port} is neither a rail, an input of the case nor an output")
        lines.append(f"Xcase{index} {' '.join(nets)} {cell}")
        for node, value in expected.items():
            probe = f"v(out{index}_{node})" if node in ports else f"v(xcase{index}.{node})"
            probes.append((index, node, probe, value))
    return "\n".join(lines), probes


def failures(values, probes, vdd, margin=MARGIN):
    """Checks whose node is further than margin x VDD from its expected rail."""
    wrong = []
    for index, node, probe, value in probes:
        if probe.lower() not in values:
            raise BenchError(f"no value for {probe}")
        value, limit = value if isinstance(value, tuple) else (value, margin)
        if abs(values[probe.lower()] - value * vdd) > limit * vdd:
            wrong.append((index, node, values[probe.lower()]))
    return wrong


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def netlists(request, tmp_path_factory):
    if request.param == "schematic":
        folder = tmp_path_factory.mktemp("netlist")
        return {cell: netlist.netlist(cell, folder) for cell in OUTPUTS}
    paths = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in OUTPUTS}
    for path in paths.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make extract first")
    return paths


@pytest.mark.parametrize("corner", CORNERS)
def test_truth_table(netlists, corner, tmp_path):
    condition = ngspice.corner(corner)
    body, probes = bench(netlists, CASES, condition.vdd)
    vectors = [probe for _, _, probe, _ in probes]
    deck = ngspice.deck(f"row cells at {corner}", condition, body + "\n" + ngspice.write_waves(vectors, "op"))
    values = ngspice.run_point(deck, tmp_path, vectors)
    assert failures(values, probes, condition.vdd) == []


# JUDGE
def test_failures_take_margin_exactly():
    probes = [(0, "Y", "v(out0_y)", 1), (1, "Y", "v(out1_y)", 0)]
    assert failures({"v(out0_y)": 1.141, "v(out1_y)": 0.059}, probes, 1.2) == []
    assert failures({"v(out0_y)": 1.139, "v(out1_y)": 0.061}, probes, 1.2) == [(0, "Y", 1.139), (1, "Y", 0.061)]


def test_failures_take_a_case_margin():
    probes = [(0, "bias", "v(xcase0.bias)", (0, BIAS_MARGIN))]
    assert failures({"v(xcase0.bias)": 0.299}, probes, 1.2) == []
    assert failures({"v(xcase0.bias)": 0.301}, probes, 1.2) == [(0, "bias", 0.301)]


def test_failures_refuse_a_missing_value():
    with pytest.raises(BenchError):
        failures({}, [(0, "Y", "v(out0_y)", 1)], 1.2)


def test_bench_refuses_an_unknown_port(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt exl_inv_1 A B Y VDD VSS\n.ends\n")
    with pytest.raises(BenchError):
        bench({"exl_inv_1": path}, [("exl_inv_1", {"A": 0}, {"Y": 1})], 1.2)


# TIE STRUCTURE
def rail_gates(subckt):
    """Transistors of a subckt whose gate is on a rail."""
    return [device.name for device in subckt.devices
            if device.model.startswith("sg13_lv_") and device.terminals[1] in ("VDD", "VSS")]


@pytest.mark.parametrize("cell", ["exl_tiehi", "exl_tielo"])
def test_no_tie_gate_on_a_rail(netlists, cell):
    subckt = spice.read_subckt(netlists[cell], cell)
    assert len([device for device in subckt.devices if device.model.startswith("sg13_lv_")]) == 2
    assert rail_gates(subckt) == []


def test_rail_gate_is_found(tmp_path):
    path = tmp_path / "tie.spice"
    path.write_text(".subckt exl_tiehi L_HI VDD VSS\nX0 L_HI VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n")
    assert rail_gates(spice.read_subckt(path, "exl_tiehi")) == ["X0"]
