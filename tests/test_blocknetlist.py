import re
from pathlib import Path

import pytest

from exlatch import blocknetlist

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "block_cells.spice"


def write(tmp_path, verilog, cells=(CELLS,)):
    output = tmp_path / "block.spice"
    blocknetlist.main([str(verilog), *map(str, cells), "-o", str(output)])
    return output.read_text()


# NETLIST WRITER

def test_small_block(tmp_path, monkeypatch):
    monkeypatch.chdir(CASES)
    text = write(tmp_path, "block_small.v")
    assert text == (CASES / "block_small.spice").read_text()


def test_ports_follow_the_header_and_bus_ranges():
    module = blocknetlist.parse((CASES / "block_small.v").read_text())
    assert [port for port, _ in module.port_bits()] == ["CK", "DATA[2]", "DATA[1]", "OUT[1]", "OUT[0]", "flag$n"]


def test_supplies_take_the_cell_pin_positions(tmp_path):
    lines = write(tmp_path, CASES / "block_small.v").splitlines()
    assert "Xtie VSS VDD one cell_tie" in lines
    assert "Xout_1 held[1] OUT[1] VDD VSS cell_inv" in lines


def test_cell_pin_order_comes_from_every_netlist():
    pins = blocknetlist.subckt_pins([CELLS])
    assert pins == {"cell_inv": ["A", "Y", "VDD", "VSS"], "cell_lat": ["D", "GATE", "Q", "QN", "VDD", "VSS"],
                    "cell_tie": ["VSS", "VDD", "L_HI"]}


# REFUSED NETLISTS

@pytest.mark.parametrize("case, message", [
    ("no_endmodule", "no endmodule"),
    ("assign", "assign is not structural"),
    ("undeclared", "hold is not declared"),
    ("undeclared_net", "once is not declared"),
    ("out_of_range", r"DATA\[0\] is out of range"),
    ("missing_pin", "pin QN of cell_lat is not connected"),
    ("unknown_cell", "no netlist holds a subcircuit cell_hi"),
    ("unknown_pin", "cell_tie has no pin L_LO"),
    ("constant", "constant 1'b1 needs a tie cell"),
    ("no_semicolon", "bad declaration list"),
    ("whole_bus", "bus held connected whole"),
    ("supply_port", "VDD is a signal of block_small"),
    ("empty", "no module"),
])
def test_garbled_netlist_fails(tmp_path, case, message):
    with pytest.raises(SystemExit) as stop:
        write(tmp_path, CASES / f"block_{case}.v")
    assert stop.value.code != 0
    assert re.search(message, str(stop.value.code))
    assert not (tmp_path / "block.spice").exists()


def test_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="netlist not found"):
        write(tmp_path, CASES / "block_small.v", cells=(CELLS, tmp_path / "absent.spice"))


def test_missing_verilog_fails(tmp_path):
    with pytest.raises(SystemExit, match="blocknetlist"):
        write(tmp_path, tmp_path / "absent.v")


def test_cell_netlist_without_ends_fails(tmp_path):
    with pytest.raises(SystemExit, match="has no .ends"):
        write(tmp_path, CASES / "block_small.v", cells=(CASES / "unterminated.spice",))
