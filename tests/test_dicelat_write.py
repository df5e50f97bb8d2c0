from pathlib import Path

import pytest

from exlatch import netlist, ngspice

ROOT = Path(__file__).resolve().parent.parent

CELL = "exl_dicelat_1"
CORNER = "slow_1p08V_125C"
NODES = ("n0", "n1", "n2", "n3", "q")
EDGE = 20e-12

# WRITE TIMING (s)
OPEN = (0.5e-9, 4.0e-9)        # GATE rises
TRANSPARENT = 2.0e-9
SETTLE = 1.0e-9                # from the closing edge to the hold check
LEAD = 50e-12                  # from the transparent check to the closing edge
TURN = 0.2e-9                  # D moves against the stored value after the closing edge
STOP = 7.5e-9


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def cell_netlist(request, tmp_path_factory):
    if request.param == "schematic":
        return netlist.netlist(CELL, tmp_path_factory.mktemp("netlist"))
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract first")
    return path


def pwl(points):
    return "PWL(" + " ".join(f"{time:.4g} {value:.4g}" for time, value in points) + ")"


def expected(node, value):
    if node in ("n1", "n3", "q"):
        return value
    return 1 - value


def write_deck(path, first, second):
    """The deck that writes first, then second, with the corner as the limits file gives it now."""
    corner = ngspice.corner(CORNER)
    body, measures = bench(path, first, second, corner.vdd)
    return ngspice.deck(f"{CELL} write {first} then {second}", corner, body), measures, corner.vdd


def bench(path, first, second, vdd):
    gate = [(0, 0)]
    for start in OPEN:
        gate += [(start, 0), (start + EDGE, vdd), (start + TRANSPARENT, vdd), (start + TRANSPARENT + EDGE, 0)]

    # D holds each written value through its transparent phase, then turns against it.
    first_turn = OPEN[0] + TRANSPARENT + TURN
    second_turn = OPEN[1] + TRANSPARENT + TURN
    data = [(0, first * vdd), (first_turn, first * vdd), (first_turn + EDGE, second * vdd),
            (second_turn, second * vdd), (second_turn + EDGE, first * vdd)]

    lines = [
        f".include {path}",
        f"Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        f"Vgate GATE 0 {pwl(gate)}",
        f"Vd D 0 {pwl(data)}",
        ngspice.instance(path, CELL),
        f".tran 1p {STOP:.4g}",
    ]
    # Each write is checked twice: just before GATE falls and after the hold settles.
    measures = []
    for write, start in enumerate(OPEN):
        for phase, check in (("open", start + TRANSPARENT - LEAD), ("hold", start + TRANSPARENT + SETTLE)):
            for node in NODES:
                probe = "v(q)" if node == "q" else f"v(xdut.{node})"
                name = f"write{write}_{phase}_{node}"
                lines.append(f".meas tran {name} FIND {probe} AT={check:.4g}")
                measures.append(name)
    return "\n".join(lines), measures


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_write_slow_corner(cell_netlist, tmp_path, first, second):
    text, measures, vdd = write_deck(cell_netlist, first, second)
    values = ngspice.run(text, tmp_path, measures, name="write")

    failures = []
    for write, value in enumerate((first, second)):
        for phase in ("open", "hold"):
            for node in NODES:
                voltage = values[f"write{write}_{phase}_{node}"]
                target = expected(node, value) * vdd
                print(f"D={value} {phase} {node} {voltage:.6g} V")
                if abs(voltage - target) > 0.1 * vdd:
                    failures.append(f"D={value}, {phase}: {node} is {voltage:.4f} V, expected {target:.2f} V")
    assert not failures, "\n".join(failures)


def test_changed_corner_reaches_the_deck(tmp_path, monkeypatch):
    limits = tmp_path / "changed.limits.toml"
    text = ngspice.LIMITS.read_text()
    slow = 'name = "slow_1p08V_125C"\nprocess = "ss"\nvdd = 1.08\ntemp = 125'
    assert slow in text
    limits.write_text(text.replace(slow, 'name = "slow_1p08V_125C"\nprocess = "sf"\nvdd = 1.02\ntemp = 110'))
    monkeypatch.setattr(ngspice, "LIMITS", limits)

    deck, _, vdd = write_deck(ROOT / "tests" / "cases" / "dicelat_ports.spice", 0, 1)
    assert vdd == 1.02
    assert " mos_sf\n" in deck and ".temp 110\n" in deck and "Vvdd VDD 0 1.02\n" in deck
    assert "mos_ss" not in deck and "1.08" not in deck
