from pathlib import Path

import pytest

from exlatch import ngspice, spice

CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "inverter.spice"


# NETLIST READER

def test_reads_subckt():
    subckt = spice.read_subckt(INVERTER)
    assert subckt.name == "inverter"
    assert subckt.ports == ("A", "Y", "VDD", "VSS")
    assert [device.name for device in subckt.devices] == ["XMP", "XMN"]

    pmos = subckt.device("xmp")
    assert pmos.terminals == ("Y", "A", "VDD", "VDD")
    assert pmos.model == "sg13_lv_pmos"
    assert pmos.parameters == {"w": "0.75u", "l": "0.13u", "ng": "1", "m": "1"}
    assert subckt.device("XMN").parameters["w"] == "0.50u"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.NetlistError, match="not found"):
        spice.read_subckt(tmp_path / "absent.spice")


def test_netlist_without_subckt_fails():
    with pytest.raises(spice.NetlistError, match="no .subckt"):
        spice.read_subckt(CASES / "garbled.spice")


def test_subckt_without_ends_fails():
    with pytest.raises(spice.NetlistError, match="no .ends"):
        spice.read_subckt(CASES / "unterminated.spice")


def test_unknown_subckt_name_fails():
    with pytest.raises(spice.NetlistError, match="no .subckt nand"):
        spice.read_subckt(INVERTER, "nand")


# NGSPICE RUNNER

def inverter_deck(level, measure):
    vdd = ngspice.corner("typ_1p20V_25C").vdd
    body = "\n".join([
        f".include {INVERTER}",
        f"Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        f"Va A 0 {level * vdd}",
        "Xinv A Y VDD VSS inverter",
        ".tran 1p 50p",
        measure,
    ])
    return ngspice.deck("inverter at the typical corner", "typ_1p20V_25C", body)


def test_run_returns_measures_in_own_folders(tmp_path):
    low = ngspice.run(inverter_deck(0, ".meas tran y FIND v(Y) AT=40p"), tmp_path, ["y"])
    high = ngspice.run(inverter_deck(1, ".meas tran y FIND v(Y) AT=40p"), tmp_path, ["y"])
    assert low["y"] == pytest.approx(1.2, abs=0.01)
    assert high["y"] == pytest.approx(0.0, abs=0.01)
    assert len(list(tmp_path.iterdir())) == 2


def test_failed_measure_raises(tmp_path):
    deck = inverter_deck(0, ".meas tran cross WHEN v(Y)=0.6")
    with pytest.raises(ngspice.SimulationError, match="failed"):
        ngspice.run(deck, tmp_path, ["cross"])


def test_missing_value_raises(tmp_path):
    deck = inverter_deck(0, ".meas tran y FIND v(Y) AT=40p")
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.run(deck, tmp_path, ["y", "delay"])


def test_ngspice_error_raises(tmp_path):
    deck = inverter_deck(0, ".meas tran y FIND v(Y) AT=40p").replace("Y VDD VSS inverter", "Y VDD VSS nand")
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        ngspice.run(deck, tmp_path, ["y"])


def test_wrong_kit_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.deck("inverter", "typ_1p20V_25C", "", pdk="nokit")
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.run("* empty\n.end\n", tmp_path, ["y"], pdk="nokit")


# VALUES AND INSTANCES

def test_spice_values():
    assert spice.value("0.75u") == pytest.approx(0.75e-6, rel=1e-12, abs=0)
    assert spice.value("66.75f") == pytest.approx(66.75e-15, rel=1e-12, abs=0)
    assert spice.value("2meg") == 2e6
    assert spice.value("1M") == pytest.approx(1e-3, rel=1e-12, abs=0)
    assert spice.value("1.5e-12") == 1.5e-12
    for text in ("u", "", "1.2.3", "w=1u"):
        with pytest.raises(spice.NetlistError, match="not a SPICE number"):
            spice.value(text)


def test_instance_takes_the_port_order():
    assert ngspice.instance(INVERTER, "inverter") == "Xdut A Y VDD VSS inverter"
    with pytest.raises(ngspice.SimulationError, match="no .subckt nand"):
        ngspice.instance(INVERTER, "nand")


# CORNERS

def test_corners_come_from_the_limits_file():
    table = ngspice.corners()
    assert table["typ_1p20V_25C"] == ngspice.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0)
    assert table["slow_1p08V_125C"] == ngspice.Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0)


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\n', "has no temp"),
    ('[[corner]]\nname = "x"\nprocess = "hot"\nvdd = 1.2\ntemp = 25\n', "not one of"),
    ('kind = "cells"\n', "no \\[\\[corner\\]\\]"),
    ('[[corner]\nname = "x"\n', "cannot read"),
])
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "bad.limits.toml"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.corners(path)


def test_missing_limits_or_corner_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="not found"):
        ngspice.corners(tmp_path / "absent.toml")
    with pytest.raises(ngspice.SimulationError, match="no corner fast"):
        ngspice.corner("fast")
