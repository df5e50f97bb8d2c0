from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from exlatch import ngspice
from exlatch.characterize import __main__ as characterize
from exlatch.characterize import abstract, latch, libparse, search, stimulus, waves
from exlatch.characterize.bench import CharacterizationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELL = "exl_dicelat_1"
CORNER = "typ_1p20V_25C"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "lib" / f"exlatch_{CORNER}.lib"
DICE = latch.LATCHES[CELL]
VDD = 1.2
PS = 1e-12


# WAVEFORMS

def test_crossing_in_each_sense():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert waves.crossing(time, values, 0.5, True) == 0.5
    assert waves.crossing(time, values, 0.5, False) == 1.5
    assert waves.crossing(time, values, 0.5, True, start=1) == 2.5
    assert waves.crossing(time, values, 0.5, False, start=3.6) is None
    slow = [0, 0.4, 0.45, 1]
    assert waves.crossing([0, 1, 2, 3], slow, 0.5, True) == pytest.approx(2 + 0.05 / 0.55)
    assert waves.crossing([0, 1, 2, 3], slow[::-1], 0.5, False) == pytest.approx(0 + 0.5 / 0.55)
    assert waves.crossing([0, 1, 2, 3], [1, 0.3, 0.45, 0.4], 0.5, False, start=1.5) is None
    assert waves.crossing([0, 1, 2, 3], [0, 0.7, 0.55, 0.6], 0.5, True, start=1.5) is None


def test_integral_of_a_ramp():
    time = numpy.linspace(0, 2, 11)
    assert waves.integral(time, time, 0.5, 1.5) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(waves.WaveError):
        waves.integral(time, time, 0.5, 2.5)


def test_garbled_waveform_fails():
    with pytest.raises(waves.WaveError):
        waves.crossing([0, 2, 1], [0, 1, 0], 0.5, True)
    with pytest.raises(waves.WaveError):
        waves.value_at([0, 1], [0, 1, 2], 0.5)


# STIMULUS

@pytest.mark.parametrize("slew", [10 * PS, 320 * PS])
def test_ramp_takes_its_slew_from_20_to_80_percent(slew):
    points = stimulus.edges(VDD, False, [1e-9], slew)
    time, values = zip(*points, (3e-9, VDD))
    rising = waves.transition(time, values, 0.2 * VDD, 0.8 * VDD, True)
    assert rising == pytest.approx(slew, rel=1e-9, abs=0)
    assert waves.crossing(time, values, VDD / 2, True) == pytest.approx(1e-9, rel=1e-9, abs=0)


def test_edges_that_overlap_fail():
    ramp = stimulus.ramp_time(100 * PS)
    stimulus.edges(VDD, False, [1e-9, 1e-9 + ramp + PS], 100 * PS)
    with pytest.raises(stimulus.StimulusError):
        stimulus.edges(VDD, False, [1e-9, 1e-9 + ramp - PS], 100 * PS)


def test_narrow_pulse_is_the_lower_of_its_ramps():
    ramp = stimulus.ramp_time(100 * PS)
    points = stimulus.pulse(VDD, 1e-9, ramp / 2, 100 * PS)
    assert max(value for _, value in points) == pytest.approx(0.75 * VDD)
    time, values = zip(*points, (3e-9, 0.0))
    up = waves.crossing(time, values, VDD / 2, True)
    down = waves.crossing(time, values, VDD / 2, False)
    assert down - up == pytest.approx(ramp / 2, rel=1e-9, abs=0)


# SEARCH

def threshold_evaluator(thresholds, calls=None):
    def evaluate(trials):
        if calls is not None:
            calls.append(len(trials))
        return [value >= thresholds[key] for key, value in trials]
    return evaluate


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_search_takes_the_least_passing_value_of_each_key(order):
    thresholds = {"early": 37.3 * PS, "late": 113.9 * PS}
    calls = []
    found = search.least_passing(order, -500 * PS, 500 * PS, threshold_evaluator(thresholds, calls), PS)
    for key, threshold in thresholds.items():
        assert threshold <= found[key] < threshold + PS
    assert calls[0] == 4                     # both bracket ends of both keys in one run
    assert all(count == 2 for count in calls[1:])


def test_search_refuses_a_bracket_that_passes_low_or_fails_high():
    with pytest.raises(search.SearchError, match="low end"):
        search.least_passing(["a"], 0, 100 * PS, threshold_evaluator({"a": -PS}), PS)
    with pytest.raises(search.SearchError, match="high end"):
        search.least_passing(["a"], 0, 100 * PS, threshold_evaluator({"a": 101 * PS}), PS)


def test_search_stops_within_its_resolution():
    found = search.least_passing(["a"], 0, 1000 * PS, threshold_evaluator({"a": 500.4 * PS}), PS)
    assert 500.4 * PS <= found["a"] < 501.4 * PS
    assert search.steps_needed(0, 1000 * PS, PS) == 10


def test_search_reports_the_bracket_and_every_step():
    reports = []
    search.least_passing(["a", "b", "c"], 0, 1000 * PS, threshold_evaluator({"a": 1.5 * PS, "b": 500.4 * PS,
                                                                             "c": 999 * PS}),
                         PS, lambda *report: reports.append(report))
    assert reports == [(0, 10, 6)] + [(step, 10, 3) for step in range(1, 11)]


@pytest.mark.parametrize("title, bracket, steps, cases", [("hold", latch.HOLD_BRACKET, 11, 50),
                                                           ("setup", latch.SETUP_BRACKET, 12, 50),
                                                           ("width", latch.WIDTH_BRACKET, 11, 10)])
def test_progress_lines_of_each_search(monkeypatch, tmp_path, title, bracket, steps, cases):
    # The searches run on their own keys and brackets, with a pass threshold per key in place of ngspice.
    searched = latch._search

    def threshold_search(bench, title, keys, bracket, build, judge, progress=None):
        thresholds = {key: bracket[0] + (position + 1) * 7.3 * PS for position, key in enumerate(keys)}
        fake = SimpleNamespace(run=lambda title, trials, step: trials)
        return searched(fake, title, keys, bracket, lambda index, key, value: (key, value),
                        lambda key, value, trial: value >= thresholds[key], progress)

    delays = {"rise_delay": numpy.zeros((5, 5)), "fall_delay": numpy.zeros((5, 5))}
    monkeypatch.setattr(latch, "bench", lambda *arguments: SimpleNamespace(vdd=VDD))
    for name, result in (("data_tables", delays), ("enable_tables", {}), ("passive", {}), ("leakage", {})):
        monkeypatch.setattr(latch, name, lambda *arguments, result=result: result)
    monkeypatch.setattr(latch, "_search", threshold_search)
    lines = []
    characterize.characterize_latch(CELL, 90.72, tmp_path / "none.spice", CORNER, tmp_path, 1, ngspice.PDK,
                                    lines.append)

    assert search.steps_needed(*bracket, latch.RESOLUTION) == steps
    prefix = f"{CELL} {CORNER}: {title} "
    found = [line for line in lines if line.startswith(prefix) and " in " not in line]
    assert found == [f"{prefix}bracket, {2 * cases} cases"] + [f"{prefix}step {step} of {steps}, {cases} cases"
                                                               for step in range(1, steps + 1)]


# SETUP JUDGE AND THE BYPASS WINDOW

def synthetic_wave(arrive, q_at, nodes_right):
    """Q rises 30 ps after q_at; the storage nets sit at Q's rails, or at the old value's if not nodes_right."""
    time = numpy.array([0.0, q_at - 15 * PS, q_at + 15 * PS, 5e-9])
    q = numpy.array([0.0, 0.0, VDD, VDD])
    wave = {"time": time, "q": q}
    for net, follows in DICE.storage.items():
        high = follows if nodes_right else not follows
        wave[f"node:{net}"] = numpy.full(4, VDD if high else 0.0)
    return wave


def test_setup_judge_needs_the_storage_nets():
    assert latch.setup_passes(_bench(), DICE, synthetic_wave(1e-9, 1.2e-9, True), True, 1e-9, 250 * PS, 3e-9)
    assert not latch.setup_passes(_bench(), DICE, synthetic_wave(1e-9, 1.2e-9, False), True, 1e-9, 250 * PS, 3e-9)


def test_setup_judge_limits_the_delay_to_110_percent():
    bench = _bench()
    delay = 200 * PS
    assert latch.setup_passes(bench, DICE, synthetic_wave(1e-9, 1e-9 + 219 * PS, True), True, 1e-9, delay, 3e-9)
    assert not latch.setup_passes(bench, DICE, synthetic_wave(1e-9, 1e-9 + 221 * PS, True), True, 1e-9, delay, 3e-9)


def test_setup_search_rejects_a_d_edge_inside_the_bypass_window():
    # Q shows the new value for every setup from 20 ps up, but the storage nets keep it only from 90 ps.
    bench, close, judge_at = _bench(), 2e-9, 3e-9

    def evaluate(trials):
        results = []
        for _, value in trials:
            arrive = close - value
            wave = synthetic_wave(arrive, arrive + 150 * PS, value >= 90 * PS)
            passed = value >= 20 * PS and latch.setup_passes(bench, DICE, wave, True, arrive, 200 * PS, judge_at)
            results.append(passed)
        return results

    found = search.least_passing(["point"], -500 * PS, 1000 * PS, evaluate, PS)
    assert 90 * PS <= found["point"] < 91 * PS


def _bench():
    return SimpleNamespace(vdd=VDD)


# INPUTS THAT MUST FAIL

def config(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text(f'[library]\ncells = ["{CELL}"]\n')
    return path


def test_missing_extracted_netlist_fails(tmp_path, capsys):
    code = characterize.main([str(config(tmp_path)), CORNER, str(tmp_path / "out.lib"),
                              "--extracted", str(tmp_path / "none.spice")])
    assert code == 1
    assert "netlist not found" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_garbled_extracted_netlist_fails(tmp_path, capsys):
    code = characterize.main([str(config(tmp_path)), CORNER, str(tmp_path / "out.lib"),
                              "--extracted", str(CASES / "garbled.spice")])
    assert code == 1
    assert capsys.readouterr().err.startswith("characterize:")


def test_netlist_without_a_storage_net_fails(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run make extract first")
    text = EXTRACTED.read_text().replace(" n3 ", " m3 ")
    path = tmp_path / "renamed.spice"
    path.write_text(text)
    with pytest.raises(CharacterizationError, match="no net n3"):
        latch.bench(DICE, path, CORNER, tmp_path)


def test_wrong_kit_fails(tmp_path, capsys):
    code = characterize.main([str(config(tmp_path)), CORNER, str(tmp_path / "out.lib"), "--pdk", "nokit"])
    assert code == 1
    assert "kit nokit not found" in capsys.readouterr().err


def test_bench_on_a_wrong_kit_fails(tmp_path):
    with pytest.raises(CharacterizationError, match="kit nokit not found"):
        latch.bench(DICE, CASES / "dicelat_ports.spice", CORNER, tmp_path, pdk="nokit")


def test_cell_without_a_characterisation_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(latch, "LATCHES", {})
    code = characterize.main([str(config(tmp_path)), CORNER, str(tmp_path / "out.lib")])
    assert code == 1
    assert "has no characterisation" in capsys.readouterr().err


# SECOND SIMULATION OF ONE TABLE POINT

def committed_table(pin, related, group):
    library = libparse.read(LIBERTY)
    cell = next(item for item in library.children("cell") if item.args == [CELL])
    output = next(item for item in cell.children("pin") if item.args == [pin])
    timing = next(item for item in output.children("timing") if item.attributes["related_pin"] == related)
    table = timing.children(group)[0]
    rows = table.complex_values("values")[0]
    return numpy.array([[float(value) for value in row.split(",")] for row in rows])


def test_table_point_matches_a_direct_run(tmp_path):
    """D to Q at 0.1 ns and 5.5 fF against one instance run with a 1 ps step and ngspice's own measures."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run make extract first")
    slew, load = 0.1e-9, 5.5e-15
    ramp = slew / 0.6
    body = "\n".join([
        f".include {EXTRACTED}",
        f"Vvdd VDD 0 {VDD}",
        "Vvss VSS 0 0",
        f"Vgate GATE 0 {VDD}",
        f"Vd D 0 PWL(0 0 {1e-9 - ramp / 2:.6e} 0 {1e-9 + ramp / 2:.6e} {VDD} "
        f"{4e-9 - ramp / 2:.6e} {VDD} {4e-9 + ramp / 2:.6e} 0)",
        ngspice.instance(EXTRACTED, CELL),
        f"Cq Q 0 {load}",
        ".tran 1p 7n 0 1p",
        f".meas tran rise TRIG v(D) VAL={VDD / 2} RISE=1 TARG v(Q) VAL={VDD / 2} RISE=1",
        f".meas tran fall TRIG v(D) VAL={VDD / 2} FALL=1 TARG v(Q) VAL={VDD / 2} FALL=1",
        f".meas tran rise_slew TRIG v(Q) VAL={0.2 * VDD} RISE=1 TARG v(Q) VAL={0.8 * VDD} RISE=1",
    ])
    direct = ngspice.run(ngspice.deck("direct D to Q", CORNER, body), tmp_path, ["rise", "fall", "rise_slew"])
    i, j = latch.SLEWS.index(slew), latch.LOADS.index(load)
    table = {name: committed_table("Q", "D", group)[i, j] * 1e-9 for name, group in
             (("rise", "cell_rise"), ("fall", "cell_fall"), ("rise_slew", "rise_transition"))}
    print({name: f"{table[name] / PS:.2f} ps vs {direct[name] / PS:.2f} ps" for name in table})
    for name in table:
        assert table[name] == pytest.approx(direct[name], rel=0.01, abs=0)


# LIBERTY WRITER

def synthetic_results():
    """Results whose every figure tells where it came from, so a swapped index, edge or state shows."""
    n = len(latch.SLEWS)
    grid = numpy.add.outer(numpy.arange(n) * 10.0, numpy.arange(n) * 1.0)
    tables = lambda base: {name: (grid + base + offset) * 1e-12 for offset, name in enumerate(
        ("rise_delay", "rise_transition", "rise_energy", "fall_delay", "fall_transition", "fall_energy"))}
    events = ("enable_fall", "data_away", "data_back", "enable_rise")
    rising = lambda stored, event: {"enable_rise": True, "enable_fall": False,
                                    "data_away": not stored, "data_back": stored}[event]
    passive = {(i, stored, event): ((1000 * (i + 1) + 100 * stored + position) * 1e-18,
                                    (1 if rising(stored, event) else -1)
                                    * (4e-15 if event.startswith("data") else 3e-15)
                                    * (1.0 if rising(stored, event) else 0.9) * VDD)
               for i in range(n) for stored in (False, True) for position, event in enumerate(events)}
    leakage = {state: (100 + position) * 1e-12 for position, state in enumerate(latch.LEAKAGE_STATES)}
    constraint = lambda base: {(i, j, rising): (base + 10 * i + j + 0.5 * rising) * 1e-12
                               for i in range(n) for j in range(n) for rising in (True, False)}
    width = {(i, written): (300 + 10 * i + written) * 1e-12 for i in range(n) for written in (True, False)}
    from exlatch.characterize import liberty
    return liberty.LatchResults(CELL, 90.72, VDD, DICE, tables(1000), tables(2000), passive, leakage,
                                constraint(-500), constraint(500), width)


def written_cell():
    from exlatch.characterize import liberty
    condition = ngspice.corner(CORNER)
    text = liberty.library("exlatch_case", condition, [synthetic_results()])
    library = libparse.parse(text)
    return next(item for item in library.children("cell") if item.args == [CELL])


def group_values(group):
    return numpy.array([[float(value) for value in row.split(",")] for row in group.complex_values("values")[0]])


def pin(cell, name):
    return next(item for item in cell.children("pin") if item.args == [name])


def test_liberty_delay_tables_keep_slew_rows_and_edges():
    output = pin(written_cell(), "Q")
    by_related = {timing.attributes["related_pin"]: timing for timing in output.children("timing")}
    for related, base in (("D", 1000), ("GATE", 2000)):
        for group, offset in (("cell_rise", 0), ("rise_transition", 1), ("cell_fall", 3), ("fall_transition", 4)):
            values = group_values(by_related[related].children(group)[0]) * 1e3        # ns to ps
            assert values[2, 3] == pytest.approx(base + offset + 23)
    power = {item.attributes["related_pin"]: item for item in output.children("internal_power")}
    assert group_values(power["D"].children("rise_power")[0])[4, 0] == pytest.approx(1042)     # pJ


def test_liberty_constraints_keep_d_slew_rows_and_d_edges():
    data = pin(written_cell(), "D")
    by_type = {timing.attributes["timing_type"]: timing for timing in data.children("timing")}
    setup_rise = group_values(by_type["setup_falling"].children("rise_constraint")[0]) * 1e3
    hold_fall = group_values(by_type["hold_falling"].children("fall_constraint")[0]) * 1e3
    assert setup_rise[3, 1] == pytest.approx(500 + 31 + 0.5)
    assert hold_fall[1, 3] == pytest.approx(-500 + 13)


def test_liberty_passive_energy_follows_the_stored_value():
    data = pin(written_cell(), "D")
    by_when = {item.attributes["when"]: item for item in data.children("internal_power")}
    # with Q = 1 the first D edge (data_away, position 1) falls; with Q = 0 it rises
    assert group_values(by_when["!GATE&Q"].children("fall_power")[0])[0, 2] == pytest.approx(3.101e-3)
    assert group_values(by_when["!GATE&!Q"].children("rise_power")[0])[0, 2] == pytest.approx(3.001e-3)


def test_liberty_pin_capacitance_is_charge_over_swing():
    cell = written_cell()
    assert float(pin(cell, "D").attributes["rise_capacitance"]) == pytest.approx(0.004)
    assert float(pin(cell, "D").attributes["fall_capacitance"]) == pytest.approx(0.0036)
    assert float(pin(cell, "GATE").attributes["capacitance"]) == pytest.approx(0.00285)


# LEF ABSTRACT

def test_lef_class_and_size_of_a_fill_cell():
    assert abstract.macro(ROOT / "lef" / "exl_fill_2.lef", "exl_fill_2") == (0.96, 7.56, ("CORE", "SPACER"))


def test_lef_without_class_fails(tmp_path):
    path = tmp_path / "noclass.lef"
    path.write_text("MACRO cut\n  SIZE 0.48 BY 7.56 ;\nEND cut\n")
    with pytest.raises(abstract.LefError, match="no CLASS"):
        abstract.macro(path, "cut")


def test_gate_table_point_matches_a_direct_run(tmp_path):
    """GATE rising to Q at 0.1 ns and 5.5 fF, with D moved while GATE was low, against a 1 ps run."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run make extract first")
    slew, load = 0.1e-9, 5.5e-15
    ramp = slew / 0.6

    def edges(start, moments):
        points, level = [(0, start)], start
        for moment in moments:
            points += [(moment - ramp / 2, level), (moment + ramp / 2, VDD - level)]
            level = VDD - level
        return "PWL(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"

    body = "\n".join([
        f".include {EXTRACTED}",
        f"Vvdd VDD 0 {VDD}",
        "Vvss VSS 0 0",
        f"Vgate GATE 0 {edges(VDD, [0.5e-9, 2.5e-9, 4.5e-9, 6.5e-9])}",
        f"Vd D 0 {edges(0, [1.5e-9, 5.5e-9])}",
        ngspice.instance(EXTRACTED, CELL),
        f"Cq Q 0 {load}",
        ".tran 1p 9n 0 1p",
        f".meas tran rise TRIG v(GATE) VAL={VDD / 2} RISE=1 TARG v(Q) VAL={VDD / 2} RISE=1",
        f".meas tran fall TRIG v(GATE) VAL={VDD / 2} RISE=2 TARG v(Q) VAL={VDD / 2} FALL=1",
    ])
    direct = ngspice.run(ngspice.deck("direct GATE to Q", CORNER, body), tmp_path, ["rise", "fall"])
    i, j = latch.SLEWS.index(slew), latch.LOADS.index(load)
    table = {name: committed_table("Q", "GATE", group)[i, j] * 1e-9 for name, group in
             (("rise", "cell_rise"), ("fall", "cell_fall"))}
    print({name: f"{table[name] / PS:.2f} ps vs {direct[name] / PS:.2f} ps" for name in table})
    for name in table:
        assert table[name] == pytest.approx(direct[name], rel=0.01, abs=0)


# SETUP CASE TIMING

@pytest.mark.parametrize("hold", [-300 * PS, 0.0, 400 * PS])
def test_setup_case_returns_d_after_gate_is_at_its_rail_and_after_the_hold_time(hold):
    key = (2, 3, True)                     # D slew 0.1 ns, GATE slew 0.32 ns
    data_ramp, enable_ramp = stimulus.ramp_time(latch.SLEWS[2]), stimulus.ramp_time(latch.SLEWS[3])
    close, arrive, back, judge_at = latch.setup_timing(key, 150 * PS, hold)
    assert close - arrive == pytest.approx(150 * PS, abs=1e-18)
    return_starts = back - data_ramp / 2
    assert return_starts >= close + enable_ramp / 2 + latch.HOLD_MARGIN - 1e-18
    assert back >= close + hold + latch.HOLD_MARGIN - 1e-18
    assert back == pytest.approx(max(close + enable_ramp / 2 + latch.HOLD_MARGIN + data_ramp / 2,
                                     close + hold + latch.HOLD_MARGIN), abs=1e-18)
    assert judge_at == pytest.approx(back + data_ramp / 2 + latch.JUDGE_AFTER, abs=1e-18)
    assert judge_at >= close + latch.JUDGE_AFTER


def test_setup_case_never_overlaps_the_d_ramps():
    key = (4, 0, False)                    # D slew 1 ns, GATE slew 10 ps, D arriving after the close
    _, arrive, back, _ = latch.setup_timing(key, -800 * PS, -1e-9)
    assert back - arrive > stimulus.ramp_time(latch.SLEWS[4])
