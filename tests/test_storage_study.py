from collections import Counter

import pytest

from exlatch import ngspice
from exlatch.upset import charge, qnulat, report, runner, study
from exlatch.upset.strike import UpsetError

PICO = 1e-12
FEMTO = 1e-15

# Classes of the report tests. The slower single sorts first, the still-out pair and triple last.
RESULTS = {
    "n0@1": (0.6e-9, "n1"),
    "n5@0": (0.2e-9, "n4"),
    "n0,n3@1": (1.4e-9, "n2"),
    "n0,n4@0": (0.9e-9, "n4"),
    "n0,q_n@0": (None, "q_n"),
    "n0,n4,n19@0": (5.0e-9, "n8"),
    "n0,n4,n19@1": (None, "n19"),
}


@pytest.fixture(scope="module")
def lists():
    return {which: study.storage_sets(which) for which in study.LISTS}


def write(folder, lines):
    path = folder / "results.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def quiet(text):
    pass


class Threshold:
    """A stand-in for the simulations: every case fails from the threshold charge up."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.seen = {}

    def __call__(self, charge):
        found = {"n0,n4@1", "n2@0"} if charge >= self.threshold else set()
        self.seen[charge] = bool(found)
        return found


# SET LISTS

def test_list_sizes(lists):
    assert {which: 2 * len(sets) for which, sets in lists.items()} == {"rotation": 2478, "output": 2702,
                                                                        "all": 15092}
    assert len(lists["rotation"]) == 1239
    assert {len(nets) for nets in lists["rotation"]} == {1, 2, 3, 4}
    assert all("q_n" in nets for nets in lists["output"])
    assert not any("q_n" in nets for nets in lists["rotation"])


def test_no_set_repeats(lists):
    for sets in lists.values():
        assert len({frozenset(nets) for nets in sets}) == len(sets)


def test_every_set_has_its_representative(lists):
    core = [nets for nets in lists["all"] if "q_n" not in nets]
    assert len(core) == 6195
    assert set(lists["all"]) == set(core) | set(lists["output"])

    # No set of up to four nets is its own rotation, so each representative stands for exactly five sets.
    covered = Counter(study.canonical(nets) for nets in core)
    assert set(covered) == set(lists["rotation"])
    assert set(covered.values()) == {5}


@pytest.mark.parametrize("nets", [("n0", "n1"), ("n16", "n1"), ("n2", "n5", "n17"), ("n3", "n8", "n13", "n18")])
def test_canonical_is_shared_by_every_rotation(nets):
    rotations = {study.rotated(nets, steps) for steps in range(5)}
    assert len(rotations) == 5
    assert {study.canonical(item) for item in rotations} == {study.canonical(nets)}
    assert study.canonical(nets) in rotations


def test_canonical_tells_other_sets_apart():
    assert study.canonical(("n4", "n5")) == ("n0", "n1")
    assert study.canonical(("n16", "n1")) == ("n0", "n5")
    assert study.canonical(("n0", "n3")) == ("n0", "n3")
    assert study.canonical(("n3", "n10")) == ("n2", "n15")
    assert study.canonical(("n0", "n3")) != study.canonical(("n0", "n1"))


# CASE NAMES

@pytest.mark.parametrize("text, nets, stored", [("n0,n4,q_n@1", ("n0", "n4", "q_n"), 1), ("n19@0", ("n19",), 0)])
def test_name_both_ways(text, nets, stored):
    assert study.parse(text) == (nets, stored)
    assert study.name(nets, stored) == text


@pytest.mark.parametrize("text", ["n0,n4", "n0@2", "n0@", "n0@1@0", "n0,n20@1", "@1", "n0,,n1@0", "q@0"])
def test_garbled_name_fails(text):
    with pytest.raises(UpsetError):
        study.parse(text)


# RESULTS FILE

def test_read_results(tmp_path):
    settled = runner.Result(runner.Case("n0,n4@1", 1, ()), 0.25e-9, "n5")
    still = runner.Result(runner.Case("n0,q_n@0", 0, ()), None, "q_n")
    path = write(tmp_path, ["# exl_qnulat_1 at the slow corner", study.line(settled), "", study.line(still),
                            "#n2@0 9.0000 n3", "n2@1 1.0000 n3"])
    found = study.read(path)
    assert list(found) == ["n0,n4@1", "n0,q_n@0", "n2@1"]
    assert found["n0,n4@1"][0] == pytest.approx(0.25e-9, abs=1e-4 * PICO)
    assert found["n0,n4@1"][1] == "n5"
    assert found["n0,q_n@0"] == (None, "q_n")
    assert not study.failed(found["n2@1"][0])


@pytest.mark.parametrize("lines, message", [
    (["n0@1 0.2500"], "expected a case"),
    (["n0@1 0.2500 n1 n2"], "expected a case"),
    (["n0@1 fast n1"], "not a number"),
    (["n0@1 -0.0100 n1"], "not a time"),
    (["n0@1 nan n1"], "not a time"),
    (["n0,n0@1 0.2500 n1"], "names a net twice"),
    (["n0@1 0.2500 n1", "n0@1 out n2"], "repeats"),
    (["n0@3 0.2500 n1"], "unreadable case name"),
])
def test_bad_results_fail(tmp_path, lines, message):
    with pytest.raises(UpsetError, match=message):
        study.read(write(tmp_path, lines))


def test_missing_results_fail(tmp_path):
    with pytest.raises(UpsetError, match="not found"):
        study.read(tmp_path / "absent.txt")


def test_failed_past_the_limit():
    assert not study.failed(0.0)
    assert not study.failed(runner.LIMIT)
    assert study.failed(runner.LIMIT + PICO)
    assert study.failed(None)


def test_dice_span():
    assert study.dice(("q_n",)) == []
    assert study.dice(("n0", "n3")) == [0]
    assert study.dice(("n0", "n4", "n19", "q_n")) == [0, 1, 4]


# REPORT

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_in_either_order(order):
    fast, slow, out = (("n0",), 1, 0.3e-9, "n1"), (("n1",), 1, 0.8e-9, "n0"), (("n2",), 1, None, "n2")
    assert report.slowest([fast, slow][::order]) is slow
    assert report.slowest([(("n3",), 0, 50e-9, "n2"), out][::order]) is out
    assert report.slowest([]) is None


def test_classes_and_spans():
    table = report.classes(RESULTS)
    assert list(table) == [1, 2, 3]
    assert table[1] == (2, 0, (("n0",), 1, 0.6e-9, "n1"))
    assert table[2] == (3, 2, (("n0", "q_n"), 0, None, "q_n"))
    assert table[3] == (2, 2, (("n0", "n4", "n19"), 1, None, "n19"))
    assert report.spans(RESULTS) == {(1, False): 1, (1, True): 1, (3, False): 2}
    assert "7 cases, 4 past 1.0 ns or still out" in report.summary("slow", RESULTS)


# CHARGE BISECTION

@pytest.mark.parametrize("threshold", [37.3 * FEMTO, 55 * FEMTO, 55 * FEMTO + 1e-18, 10.2 * FEMTO, 99.9 * FEMTO])
def test_bisect_brackets_the_threshold(threshold):
    failures = Threshold(threshold)
    low, high = charge.bisect(failures, report=quiet)
    assert low < threshold <= high
    assert high - low <= charge.RESOLUTION + 1e-21
    assert not failures.seen[low]
    assert failures.seen[high]


def test_bisect_without_a_failure_at_the_top_fails():
    with pytest.raises(UpsetError, match="nothing to bisect"):
        charge.bisect(Threshold(150 * FEMTO), report=quiet)


def test_bisect_with_a_failure_at_the_bottom_fails():
    with pytest.raises(UpsetError, match="2 cases fail at 10.00 fC already"):
        charge.bisect(Threshold(5 * FEMTO), report=quiet)


@pytest.mark.parametrize("low, high, resolution", [(0, 100 * FEMTO, 2 * FEMTO), (50 * FEMTO, 50 * FEMTO, 2 * FEMTO),
                                                   (10 * FEMTO, 100 * FEMTO, 0)])
def test_bisect_over_no_range_fails(low, high, resolution):
    with pytest.raises(UpsetError, match="no bisection"):
        charge.bisect(Threshold(30 * FEMTO), low, high, resolution, report=quiet)


# WAVES OF A RUN

def run_folder(root, number, names, files=1):
    folder = root / f"run{number:04d}"
    folder.mkdir(parents=True)
    (folder / study.CASES).write_text("".join(name + "\n" for name in names))
    for count in range(files):
        (folder / f"upset0-{count}abc").mkdir()
        (folder / f"upset0-{count}abc" / ngspice.WAVES).write_text("time v(xc0.n0)\n")
    return folder


def test_waves_finds_the_run_and_instance(tmp_path):
    first = run_folder(tmp_path, 0, ["n0@0", "n0,n1@1", "n0@1"])
    second = run_folder(tmp_path, 1, ["n2@0", "n2@1", "n1@1"])
    assert study.waves(tmp_path, "n1@1") == (second / "upset0-0abc" / ngspice.WAVES, 2)
    assert study.waves(tmp_path, "n0@1") == (first / "upset0-0abc" / ngspice.WAVES, 2)
    assert study.waves(tmp_path, "n0@0")[1] == 0


def test_waves_of_a_case_in_no_run_fail(tmp_path):
    run_folder(tmp_path, 0, ["n0@0", "n0,n1@1"])
    with pytest.raises(UpsetError, match="holds the case n1@1"):
        study.waves(tmp_path, "n1@1")


def test_run_with_two_wave_files_fails(tmp_path):
    run_folder(tmp_path, 0, ["n0@0", "n0@1"], 2)
    with pytest.raises(UpsetError, match="2 wave files"):
        study.waves(tmp_path, "n0@1")


def test_interrupted_run_is_passed_over(tmp_path):
    run_folder(tmp_path, 0, ["n0@0", "n0@1"], 0)
    with pytest.raises(UpsetError, match="no run under"):
        study.waves(tmp_path, "n0@1")
    rerun = run_folder(tmp_path, 1, ["n0@1"])
    assert study.waves(tmp_path, "n0@1") == (rerun / "upset0-0abc" / ngspice.WAVES, 0)


def test_recovery_just_past_the_limit_reads_back_failed(tmp_path):
    late = runner.Result(runner.Case("n0@1", 1, ()), runner.LIMIT + 1.4e-15, "n1")
    found = study.read(write(tmp_path, [study.line(late)]))
    assert not late.recovered
    assert study.failed(found["n0@1"][0])


# FAILURE CLASSES

def levels(stored, vdd=1.2):
    table = {net: (level if stored else 1 - level) * vdd for net, level in qnulat.levels().items()}
    return table


@pytest.mark.parametrize("stored", [0, 1])
def test_ending_overwritten_when_q_holds_the_other_value(stored):
    end = levels(1 - stored)
    assert report.ending(end, end, stored, 1.2) == "overwritten"
    end["Q"] = (1 - stored) * 1.2 + (0.13 if stored else -0.13)
    assert report.ending(end, end, stored, 1.2) != "overwritten"


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("value, moved, kind", [
    (0.6, 0.0, "held between the rails"),
    (0.31, 0.0, "held between the rails"),
    (0.29, 0.0, "still moving"),
    (0.89, 0.0, "held between the rails"),
    (0.91, 0.0, "still moving"),
    (0.6, 0.05, "held between the rails"),
    (0.6, 0.07, "still moving"),
])
def test_ending_of_a_net_between_the_rails(stored, value, moved, kind):
    end, before = levels(stored), levels(stored)
    end["n7"], before["n7"] = value, value + moved
    assert report.ending(end, before, stored, 1.2) == kind


def test_class_table_counts_by_class_and_span():
    classes = {"n0,n2,n4,n6@0": "overwritten", "n0,n2,n4,n6@1": "overwritten", "n0,n4,n8@1": "late",
               "n0,q_n@0": "late"}
    table = report.class_table(classes)
    assert "| late | 1 | yes | 1 | n0,q_n@0 |" in table
    assert "| late | 3 | no | 1 | n0,n4,n8@1 |" in table
    assert "| overwritten | 2 | no | 2 | n0,n2,n4,n6@0, n0,n2,n4,n6@1 |" in table


# NARROWING

def test_narrowing_runs_only_the_cases_failing_at_the_least_failing_charge():
    thresholds = {"a@0": 30 * FEMTO, "b@0": 60 * FEMTO, "c@0": 90 * FEMTO}
    calls = []

    def run(charge, suspects):
        calls.append((round(charge * 1e15, 3), sorted(suspects)))
        return {name for name in suspects if charge > thresholds[name]}

    failures, known = charge.narrowing(run, list(thresholds))
    low, high = charge.bisect(failures, report=quiet)
    assert low <= 30 * FEMTO < high and high - low <= charge.RESOLUTION
    assert all(charge_run != 100.0 for charge_run, _ in calls)
    assert calls[0] == (10.0, ["a@0", "b@0", "c@0"])
    assert calls[1] == (55.0, ["a@0", "b@0", "c@0"])
    assert all(suspects == ["a@0"] for _, suspects in calls[2:])


def test_narrowing_keeps_the_suspects_after_a_pass():
    def run(charge, suspects):
        return {name for name in suspects if charge > 70 * FEMTO and name == "b@0"}

    failures, known = charge.narrowing(run, ["a@0", "b@0"])
    assert failures(55 * FEMTO) == set()
    assert failures(80 * FEMTO) == {"b@0"}
    assert failures(75 * FEMTO) == {"b@0"}
    assert known[100 * FEMTO] == {"a@0", "b@0"}


def test_narrowing_refuses_a_case_it_did_not_give():
    failures, _ = charge.narrowing(lambda charge, suspects: {"x@0"}, ["a@0"])
    with pytest.raises(UpsetError, match="not given"):
        failures(50 * FEMTO)


# STUDY RUN

def test_study_fails_when_a_case_comes_back_without_a_result(tmp_path, monkeypatch):
    todo = [runner.Case(f"n{index}@0", 0, ()) for index in range(12)]

    def run(cell, chunk, corner, folder, jobs):
        return [runner.Result(case, 0.3e-9, "n0") for case in chunk if case.name != "n11@0"]

    monkeypatch.setattr(runner, "run", run)
    monkeypatch.setattr(runner, "RUN_SIZE", 10)
    with pytest.raises(UpsetError, match="lacks 1 of its cases, n11@0"):
        study.study(None, todo, "typ_1p20V_25C", tmp_path / "runs", tmp_path / "results.txt", 2, ["test"])
    assert len(study.read(tmp_path / "results.txt")) == 11
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["run0000", "run0001"]


def test_study_resumes_from_its_results_file(tmp_path, monkeypatch):
    todo = [runner.Case(f"n{index}@1", 1, ()) for index in range(4)]
    ran = []

    def run(cell, chunk, corner, folder, jobs):
        ran.extend(case.name for case in chunk)
        return [runner.Result(case, None if case.name == "n3@1" else 0.2e-9, "n1") for case in chunk]

    monkeypatch.setattr(runner, "run", run)
    (tmp_path / "results.txt").write_text("# earlier\nn0@1 0.250000 n1\nn1@1 out n2\n")
    results = study.study(None, todo, "typ_1p20V_25C", tmp_path / "runs", tmp_path / "results.txt", 1, ["test"])
    assert ran == ["n2@1", "n3@1"]
    assert results["n1@1"] == (None, "n2") and results["n3@1"] == (None, "n1")


def test_named_cases_strike_their_own_nets():
    class Cell:
        def upsetting(self, nets, stored, charge):
            return tuple((net, stored, charge) for net in nets)

    found = study.named(Cell(), ["n0,n4@1", "q_n@0"], 50 * FEMTO)
    assert [case.name for case in found] == ["n0,n4@1", "q_n@0"]
    assert found[0].strikes == (("n0", 1, 50 * FEMTO), ("n4", 1, 50 * FEMTO)) and found[1].stored == 0
    with pytest.raises(UpsetError):
        study.named(Cell(), ["n0,n4"])
