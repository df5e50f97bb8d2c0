from pathlib import Path

import pytest

from exlatch import netlist, ngspice, spice

ROOT = Path(__file__).resolve().parent.parent

CELL = "exl_dicelat_1"
CORNER = "typ_1p20V_25C"
LIMIT = 5e-15                  # charge over VDD per D edge (F)
EDGE = 50e-12
RISE = 1e-9
FALL = 4e-9
WINDOW = 2.9e-9                # each edge's charge is integrated over this span from 0.1 ns before it

# OXIDE (toxo of sg13_lv_nmos and sg13_lv_pmos in the kit's model library)
EPSILON_OXIDE = 3.9 * 8.854e-12
OXIDE = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}


def d_charge(path, tmp_path):
    """Charge drawn from an ideal D source per rising and falling edge, over VDD, GATE high."""
    condition = ngspice.corner(CORNER)
    vdd = condition.vdd
    data = f"PWL(0 0 {RISE:g} 0 {RISE + EDGE:g} {vdd} {FALL:g} {vdd} {FALL + EDGE:g} 0)"
    body = "\n".join([
        f".include {path}",
        f"Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        f"Vgate GATE 0 {vdd}",
        f"Vd D 0 {data}",
        ngspice.instance(path, CELL),
        f".tran 1p {FALL + WINDOW:g}",
        f".meas tran rise INTEG i(Vd) FROM={RISE - 0.1e-9:g} TO={RISE - 0.1e-9 + WINDOW:g}",
        f".meas tran fall INTEG i(Vd) FROM={FALL - 0.1e-9:g} TO={FALL - 0.1e-9 + WINDOW:g}",
    ])
    values = ngspice.run(ngspice.deck(f"{CELL} D charge", condition, body), tmp_path, ["rise", "fall"], name="dload")

    # A source that delivers charge carries negative current in ngspice.
    return {"rise": -values["rise"] / vdd, "fall": values["fall"] / vdd}


def gate_area_estimate(path):
    """Cox W L summed over the devices whose gate is D."""
    total = 0.0
    for device in spice.read_subckt(path, CELL).devices:
        if device.terminals[1] != "D":
            continue
        width, length = spice.value(device.parameters["w"]), spice.value(device.parameters["l"])
        total += EPSILON_OXIDE / OXIDE[device.model] * width * length
    return total


def test_d_charge_extracted(tmp_path):
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract first")
    charge = d_charge(path, tmp_path)
    print({edge: f"{value * 1e15:.3f} fF" for edge, value in charge.items()})
    for edge, value in charge.items():
        assert 0 < value <= LIMIT, f"D draws {value * 1e15:.2f} fF on its {edge} edge"


def test_d_charge_matches_the_gate_area(tmp_path):
    path = netlist.netlist(CELL, tmp_path / "netlist")
    estimate = gate_area_estimate(path)
    charge = d_charge(path, tmp_path)
    print(f"estimate {estimate * 1e15:.3f} fF, simulated {charge['rise'] * 1e15:.3f} fF")
    assert estimate > 0
    assert charge["rise"] == pytest.approx(estimate, rel=0.25, abs=0)
