from pathlib import Path

import pytest

from exlatch import ngspice, spice

ROOT = Path(__file__).resolve().parent.parent
BLOCK = "exl_hitreg"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
MARGIN = 0.05                  # of VDD
ID = {"ID[1]": 1, "ID[0]": 0}  # block type 2'b10, from the tie cells


class BlockError(ValueError):
    pass


def bench(path, vdd):
    """The block with every input low and each output on a net of its own; returns the body and the ID probes."""
    ports = spice.read_subckt(path, BLOCK).ports
    missing = [port for port in ID if port not in ports]
    if missing:
        raise BlockError(f"{path} has no port {' '.join(missing)}")
    nets, probes = [], {}
    for index, port in enumerate(ports):
        if port in ("VDD", "VSS"):
            nets.append(port)
        else:
            nets.append(f"p{index}")
        if port in ID:
            probes[port] = f"v(p{index})"
    inputs = [f"Vp{index} p{index} 0 0" for index, port in enumerate(ports)
              if port in ("GATE", "VALID") or port.startswith("HIT")]
    lines = [f".include {path}", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", *inputs, f"Xblock {' '.join(nets)} {BLOCK}"]
    return "\n".join(lines), probes


def wrong_levels(values, probes, vdd, margin=MARGIN):
    wrong = {}
    for port, probe in probes.items():
        if probe not in values:
            raise BlockError(f"no value for {port}")
        if abs(values[probe] - ID[port] * vdd) > margin * vdd:
            wrong[port] = values[probe]
    return wrong


@pytest.mark.parametrize("corner", CORNERS)
def test_block_id_on_the_extracted_layout(corner, tmp_path):
    path = ROOT / "build" / "extracted" / f"{BLOCK}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make block and make extract first")
    condition = ngspice.corner(corner)
    body, probes = bench(path, condition.vdd)
    vectors = list(probes.values())
    deck = ngspice.deck(f"{BLOCK} ID at {corner}", condition, body + "\n" + ngspice.write_waves(vectors, "op"))
    values = ngspice.run_point(deck, tmp_path, vectors)
    assert wrong_levels(values, probes, condition.vdd) == {}


def test_wrong_levels_take_margin_exactly():
    probes = {"ID[1]": "v(p1)", "ID[0]": "v(p0)"}
    assert wrong_levels({"v(p1)": 1.141, "v(p0)": 0.059}, probes, 1.2) == {}
    assert wrong_levels({"v(p1)": 1.139, "v(p0)": 0.061}, probes, 1.2) == {"ID[1]": 1.139, "ID[0]": 0.061}


def test_missing_value_and_port_fail(tmp_path):
    with pytest.raises(BlockError):
        wrong_levels({}, {"ID[1]": "v(p1)"}, 1.2)
    path = tmp_path / "block.spice"
    path.write_text(f".subckt {BLOCK} GATE ID[1] VDD VSS\n.ends\n")
    with pytest.raises(BlockError):
        bench(path, 1.2)
