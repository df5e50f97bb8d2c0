import re
from pathlib import Path

import numpy
import pytest

from exlatch import netlist, ngspice
from exlatch.upset import runner
from exlatch.upset.strike import CHARGE, Strike, UpsetError, current

CASES = Path(__file__).parent / "cases"
STORAGE = CASES / "dicelat_storage.spice"

CELL = "exl_dicelat_1"
CORNER = "typ_1p20V_25C"
VDD = 1.2
LEVELS = {"n0": 0, "n1": 1, "n2": 0, "n3": 1, "Q": 1}      # while Q holds 1
PICO = 1e-12
SOURCE = re.compile(r"^I(\d+)_\d+[rf] \S+ \S+ EXP\(0 (\S+) ")


@pytest.fixture(scope="module")
def dice(tmp_path_factory):
    path = netlist.netlist(CELL, tmp_path_factory.mktemp("netlist"))
    return runner.Target(path, CELL, LEVELS)


@pytest.fixture(scope="module")
def cases(dice):
    return [
        runner.Case("n0", 1, dice.upsetting(["n0"], 1)),
        runner.Case("n0_n2", 1, dice.upsetting(["n0", "n2"], 1)),
        runner.Case("n1", 1, dice.upsetting(["n1"], 1)),
    ]


@pytest.fixture(scope="module")
def alone(dice, cases, tmp_path_factory):
    root = tmp_path_factory.mktemp("alone")
    return root, runner.run(dice, cases, CORNER, root, run_size=1)


@pytest.fixture(scope="module")
def shared(dice, cases, tmp_path_factory):
    root = tmp_path_factory.mktemp("shared")
    return root, runner.run(dice, cases, CORNER, root, run_size=3)


def result(name, recovery):
    return runner.Result(runner.Case(name, 1, ()), recovery, "n0")


def held():
    """Waves of every storage net at its level with Q at 1, saved from the lead before the strike."""
    time = numpy.linspace(runner.STRIKE - runner.LEAD, runner.STRIKE + runner.WINDOW, 101)
    waves = {net: numpy.full_like(time, level * VDD) for net, level in LEVELS.items()}
    return time, dict(waves, time=time)


# INJECTION

def test_injection_moves_a_bare_capacitor_by_q_over_c(tmp_path):
    capacitance = 10e-15
    start = 50e-12
    lines = []
    for side in ("n", "p"):
        lines.append(f"C{side} s{side} 0 {capacitance:.6e}")
        lines += current(side, f"s{side}", Strike(f"s{side}", side), start)
    lines.append(".tran 1p 1n")
    measures = []
    for side in ("n", "p"):
        lines += [f".meas tran before_{side} FIND v(s{side}) AT={start:.6e}",
                  f".meas tran after_{side} FIND v(s{side}) AT=1n"]
        measures += [f"before_{side}", f"after_{side}"]
    deck = ngspice.deck("bare capacitor struck through n+ and p+", CORNER, "\n".join(lines))
    values = ngspice.run(deck, tmp_path, measures, name="capacitor")

    step = CHARGE / capacitance
    assert values["after_n"] - values["before_n"] == pytest.approx(-step, rel=0.01)
    assert values["after_p"] - values["before_p"] == pytest.approx(step, rel=0.01)


# RUNS OF THE DICE LATCH

def test_flipped_pair_is_counted_not_crashed(cases, alone):
    assert [strike.side for strike in cases[1].strikes] == ["p", "p"]
    _, results = alone
    flipped = results[1]
    assert flipped.case == cases[1]
    assert not flipped.recovered
    assert flipped.recovery is None or flipped.recovery > runner.LIMIT


def test_failing_case_leaves_the_next_case_right(alone, shared):
    root, together = shared
    _, apart = alone
    assert len(list(root.glob("upset*"))) == 1
    assert [item.case.name for item in together] == ["n0", "n0_n2", "n1"]
    assert not together[1].recovered
    for index in (0, 2):
        assert together[index].recovered
        assert together[index].recovery == pytest.approx(apart[index].recovery, abs=PICO)


# MISSING NETS

def test_strike_on_a_missing_net_fails(dice):
    with pytest.raises(UpsetError, match="no net n9"):
        dice.strike("n9", "n")
    with pytest.raises(UpsetError, match="no net n9"):
        runner.body(dice, [runner.Case("n9", 1, (Strike("n9", "n"),))], VDD)


@pytest.mark.parametrize("levels, wiring", [(dict(LEVELS, n9=0), {}), (LEVELS, {"n9": 1e-15})])
def test_level_or_wiring_on_a_missing_net_fails(levels, wiring):
    with pytest.raises(UpsetError, match="no net n9"):
        runner.Target(STORAGE, CELL, levels, wiring)


def test_strike_without_that_diffusion_fails():
    target = runner.Target(CASES / "upset_nmos_only.spice", "upset_nmos_only", {"low": 0, "Q": 1})
    assert target.strike("low", "n").side == "n"
    with pytest.raises(UpsetError, match=r"no p\+ diffusion on low"):
        target.strike("low", "p")
    with pytest.raises(UpsetError, match=r"no p\+ diffusion on low"):
        runner.body(target, [runner.Case("low", 1, (Strike("low", "p"),))], VDD)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(UpsetError, match="not found"):
        runner.Target(tmp_path / "absent.spice", CELL, LEVELS)


def test_netlist_without_ends_fails():
    with pytest.raises(UpsetError, match="no .ends"):
        runner.Target(CASES / "upset_no_ends.spice", CELL, LEVELS)


# WORST CASE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_slowest_in_either_order(order):
    slowest = runner.worst([result("fast", 0.4e-9), result("slow", 0.7e-9)][::order])
    assert slowest.recovery == 0.7e-9
    stuck = runner.worst([result("settled", 0.7e-9), result("stuck", None)][::order])
    assert stuck.case.name == "stuck"


def test_worst_of_nothing_fails():
    with pytest.raises(UpsetError):
        runner.worst([])


# LIMITS

def test_recovered_up_to_the_limit():
    assert runner.LIMIT == 1.0e-9
    assert result("edge", runner.LIMIT).recovered
    assert not result("late", runner.LIMIT + PICO).recovered


def test_settling_is_the_last_entry_into_the_band():
    time = numpy.arange(7.0)
    wave = numpy.array([0.9, 0.0, 0.5, 0.1, 0.6, 0.2, 0.1])

    # The point before the start is ignored, and the wave last leaves 0.3 at 4 (0.6) and is back at 5 (0.2).
    assert runner.settling(time, wave, 0.0, 0.3, 1.0) == pytest.approx(4.75)


def test_settling_at_the_band_edges():
    time = numpy.arange(4.0)
    band = 0.1 * VDD
    inside = numpy.full(4, VDD - band + 1e-3)
    assert runner.settling(time, inside, VDD, band, 0.5) == 0.5

    # Back in the band between 1 (0 V) and 2 (VDD) at 1 + 1.08 / 1.2.
    late = numpy.array([VDD, 0.0, VDD, VDD - band - 1e-3])
    assert runner.settling(time, late, VDD, band, 0.0) is None
    late[-1] = VDD - band + 1e-3
    assert runner.settling(time, late, VDD, band, 0.0) == pytest.approx(1.9)


@pytest.mark.parametrize("offset, written", [(1e-3, True), (-1e-3, False)])
def test_unwritten_cell_fails(offset, written):
    time, waves = held()
    waves["n1"][time < runner.STRIKE] = 0.9 * VDD + offset
    target = runner.Target(STORAGE, CELL, LEVELS)
    case = runner.Case("n0", 1, ())

    if written:
        assert runner.recovery(case, waves, target, VDD).recovery == 0.0
    else:
        with pytest.raises(UpsetError, match="not written"):
            runner.recovery(case, waves, target, VDD)


def test_unwritten_cell_fails_behind_a_net_that_never_settles():
    time, waves = held()
    waves["n0"][time >= runner.STRIKE] = VDD
    waves["n1"][time < runner.STRIKE] = 0.0

    with pytest.raises(UpsetError, match="not written"):
        runner.recovery(runner.Case("n0", 1, ()), waves, runner.Target(STORAGE, CELL, LEVELS), VDD)


def test_waves_that_stop_short_fail():
    time, waves = held()
    short = time <= runner.STRIKE + runner.WINDOW - 2 * runner.MAX_STEP
    waves = {name: values[short] for name, values in waves.items()}

    with pytest.raises(UpsetError, match="before the window closes"):
        runner.recovery(runner.Case("n0", 1, ()), waves, runner.Target(STORAGE, CELL, LEVELS), VDD)


# DECK

def test_corner_and_charge_reach_the_deck(dice, tmp_path, monkeypatch):
    full = runner.Case("full", 1, dice.upsetting(["n0"], 1))
    half = runner.Case("half", 1, dice.upsetting(["n0"], 1, CHARGE / 2))
    lines, _ = runner.body(dice, [full, half], VDD)
    peaks = {}
    for line in lines:
        match = SOURCE.match(line)
        if match:
            peaks.setdefault(int(match.group(1)), []).append(float(match.group(2)))
    assert peaks[0] == pytest.approx([2.2222e-3] * 2, rel=1e-4)
    assert peaks[1] == pytest.approx([1.1111e-3] * 2, rel=1e-4)

    # Stop at the deck, before ngspice starts.
    decks = []

    def capture(text, *args, **options):
        decks.append(text)
        raise ngspice.SimulationError("stopped")

    monkeypatch.setattr(ngspice, "run_waves", capture)
    with pytest.raises(UpsetError, match="stopped"):
        runner.run(dice, [full], "slow_1p08V_125C", tmp_path)
    assert " mos_ss\n" in decks[0] and ".temp 125\n" in decks[0] and "Vvdd VDD 0 1.08\n" in decks[0]
    assert "EXP(0 2.222222e-03 " in decks[0]
