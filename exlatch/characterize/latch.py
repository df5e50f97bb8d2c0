from dataclasses import dataclass

import numpy

from exlatch.characterize import search, stimulus, waves
from exlatch.characterize.bench import Bench, Case, CharacterizationError

SLEWS = (0.01e-9, 0.032e-9, 0.1e-9, 0.32e-9, 1e-9)         # 20 % to 80 %
LOADS = (0.5e-15, 1.7e-15, 5.5e-15, 18e-15, 60e-15)
CONSTRAINT_LOAD = LOADS[2]
PIN_SLEW = SLEWS[2]            # pin capacitance and the D edges of clocked runs
RAIL_SHARE = 0.1               # a net is right within 10 % of its rail
DELAY_SHARE = 1.1              # Q within 110 % of its unconstrained delay
JUDGE_AFTER = 1e-9             # from the closing edge
LEAD = 0.2e-9                  # quiet time before the first ramp of a constraint case
HOLD_MARGIN = 0.1e-9           # in a setup case, D moves back this long after GATE reaches its rail
RESOLUTION = 1e-12
TABLE_STEP = 5e-12             # maximum time steps
SEARCH_STEP = 10e-12
SETTLE = 3e-9                  # after an edge, for delays and energy
LONGEST_RAMP = stimulus.ramp_time(max(SLEWS))

SETUP_BRACKET = (-1e-9, 1.5e-9)
HOLD_BRACKET = (-1e-9, 1e-9)
WIDTH_BRACKET = (0.0, 2e-9)


@dataclass(frozen=True)
class Latch:
    name: str
    storage: dict                  # storage net: True where it holds Q's value, False for its complement
    data: str = "D"
    enable: str = "GATE"
    output: str = "Q"

    @property
    def ports(self):
        return (self.data, self.enable, self.output)


LATCHES = {
    "exl_dicelat_1": Latch("exl_dicelat_1", {"n0": False, "n1": True, "n2": False, "n3": True}),
}


def bench(latch, netlist, corner, root, jobs=1, pdk=None):
    arguments = {} if pdk is None else {"pdk": pdk}
    return Bench(latch.name, latch.ports, latch.storage, netlist, corner, root, jobs, **arguments)


# CASES

def _case(bench, latch, index, key, data, enable, load, stop, nodes=False):
    """An instance with D and GATE from PWL points, Q loaded, and the vectors that the judges read."""
    lines = bench.instance(index, {latch.data: f"d{index}", latch.enable: f"g{index}", latch.output: f"q{index}"})
    lines += [
        f"Vd{index} d{index} 0 {stimulus.pwl(data)}",
        f"Vg{index} g{index} 0 {stimulus.pwl(enable)}",
        f"Cq{index} q{index} 0 {load:g}",
    ]
    vectors = {
        "d": f"v(d{index})", "g": f"v(g{index})", "q": f"v(q{index})",
        "supply": f"i(vdd{index})", "data_source": f"i(vd{index})", "enable_source": f"i(vg{index})",
    }
    if nodes:
        vectors.update({f"node:{net}": bench.node(index, net) for net in latch.storage})
    return Case(key, lines, vectors, stop)


def _supply_energy(bench, wave, start, stop):
    """Energy from the cell's supply over the window, less the leakage at its end."""
    current = -wave["supply"]
    leakage = waves.mean(wave["time"], current, stop - 0.2e-9, stop)
    return bench.vdd * (waves.integral(wave["time"], current, start, stop) - leakage * (stop - start))


def _source_charge(wave, source, start, stop):
    return -waves.integral(wave["time"], wave[source], start, stop)


def _delay(bench, wave, trigger, rising_in, rising_out, start, stop):
    half = bench.vdd / 2
    begin = waves.crossing(wave["time"], wave[trigger], half, rising_in, start, stop)
    end = None if begin is None else waves.crossing(wave["time"], wave["q"], half, rising_out, begin, stop)
    if end is None:
        raise CharacterizationError(f"Q did not switch after {trigger} between {start:g} and {stop:g} s")
    slew = waves.transition(wave["time"], wave["q"], stimulus.LOW_THRESHOLD * bench.vdd,
                            stimulus.HIGH_THRESHOLD * bench.vdd, rising_out, begin, stop)
    if slew is None:
        raise CharacterizationError(f"Q did not complete its transition between {begin:g} and {stop:g} s")
    return end - begin, slew


# D TO Q, TRANSPARENT

def data_tables(bench, latch):
    first = 1e-9 + LONGEST_RAMP / 2
    second = first + LONGEST_RAMP + SETTLE
    stop = second + LONGEST_RAMP / 2 + SETTLE
    cases, keys = [], []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            data = stimulus.edges(bench.vdd, False, [first, second], slew)
            cases.append(_case(bench, latch, len(cases), (i, j), data, [(0.0, bench.vdd)], load, stop))
    results = bench.run("data to q", cases, TABLE_STEP)
    return _tables(bench, cases, results, "d", first, second, stop)


# GATE TO Q, RISING GATE

def enable_tables(bench, latch):
    ramp = LONGEST_RAMP
    close_first = 1e-9 + ramp / 2
    data_up = close_first + ramp / 2 + 0.5e-9
    open_first = data_up + 1e-9 + ramp / 2
    close_second = open_first + ramp + SETTLE
    data_down = close_second + ramp / 2 + 0.5e-9
    open_second = data_down + 1e-9 + ramp / 2
    stop = open_second + ramp / 2 + SETTLE
    cases = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            data = stimulus.edges(bench.vdd, False, [data_up, data_down], PIN_SLEW)
            enable = stimulus.edges(bench.vdd, True, [close_first, open_first, close_second, open_second], slew)
            cases.append(_case(bench, latch, len(cases), (i, j), data, enable, load, stop))
    results = bench.run("gate to q", cases, TABLE_STEP)
    return _tables(bench, cases, results, "g", open_first, open_second, stop, closing=close_second)


def _tables(bench, cases, results, trigger, first, second, stop, closing=None):
    """Delay, transition and energy of Q rising at the first edge and falling at the second."""
    falling_trigger = trigger == "d"           # D falls for Q to fall; GATE rises for both
    shape = (len(SLEWS), len(LOADS))
    tables = {name: numpy.zeros(shape) for name in
              ("rise_delay", "rise_transition", "rise_energy", "fall_delay", "fall_transition", "fall_energy")}
    for case, wave in zip(cases, results):
        i, j = case.key
        ramp = stimulus.ramp_time(SLEWS[i])
        load = LOADS[j]
        first_end = (second if closing is None else closing) - ramp / 2 - 0.1e-9

        delay, slew = _delay(bench, wave, trigger, True, True, first - ramp, first_end)
        tables["rise_delay"][i, j], tables["rise_transition"][i, j] = delay, slew
        energy = _supply_energy(bench, wave, first - ramp / 2 - 0.1e-9, first_end)
        tables["rise_energy"][i, j] = energy - load * bench.vdd ** 2

        delay, slew = _delay(bench, wave, trigger, not falling_trigger, False, second - ramp, stop)
        tables["fall_delay"][i, j], tables["fall_transition"][i, j] = delay, slew
        tables["fall_energy"][i, j] = _supply_energy(bench, wave, second - ramp / 2 - 0.1e-9, stop)
    return tables


# INPUT PINS WITH Q STEADY

def passive(bench, latch):
    """Energy of each D edge with GATE low and each GATE edge with D equal to Q, by slew and stored value,
    and the charge that each pin's source delivers on its edges."""
    gap = LONGEST_RAMP + 1.5e-9
    close = 1e-9 + LONGEST_RAMP / 2
    data_away = close + gap
    data_back = data_away + gap
    reopen = data_back + gap
    stop = reopen + LONGEST_RAMP / 2 + 1.5e-9
    events = {"enable_fall": close, "data_away": data_away, "data_back": data_back, "enable_rise": reopen}
    cases = []
    for i, slew in enumerate(SLEWS):
        for stored in (False, True):
            data = stimulus.edges(bench.vdd, stored, [data_away, data_back], slew)
            enable = stimulus.edges(bench.vdd, True, [close, reopen], slew)
            cases.append(_case(bench, latch, len(cases), (i, stored), data, enable, CONSTRAINT_LOAD, stop))
    results = bench.run("passive", cases, TABLE_STEP)

    found = {}
    ends = list(events.values())[1:] + [stop + LONGEST_RAMP / 2]
    for case, wave in zip(cases, results):
        i, stored = case.key
        ramp = stimulus.ramp_time(SLEWS[i])
        if not _settled(bench, wave, "q", stored, stop):
            raise CharacterizationError(f"Q moved while only the inputs toggled (slew {SLEWS[i]:g} s)")
        for (event, moment), end in zip(events.items(), ends):
            window = (moment - ramp / 2 - 0.1e-9, min(end - ramp / 2 - 0.1e-9, stop))
            energy = _supply_energy(bench, wave, *window)
            source = "enable_source" if event.startswith("enable") else "data_source"
            found[(i, stored, event)] = (energy, _source_charge(wave, source, *window))
    return found


def _settled(bench, wave, alias, high, moment):
    level = waves.value_at(wave["time"], wave[alias], moment)
    return level >= (1 - RAIL_SHARE) * bench.vdd if high else level <= RAIL_SHARE * bench.vdd


# LEAKAGE

LEAKAGE_STATES = [                   # D, GATE, Q
    (False, False, False), (False, False, True), (True, False, False), (True, False, True),
    (False, True, False), (True, True, True),
]


def leakage(bench, latch):
    """Supply power of each state at its operating point, the state held by node sets on Q and the storage nets."""
    cases = []
    for index, (data, enable, stored) in enumerate(LEAKAGE_STATES):
        lines = bench.instance(index, {latch.data: f"d{index}", latch.enable: f"g{index}", latch.output: f"q{index}"})
        lines += [f"Vd{index} d{index} 0 {bench.vdd if data else 0}", f"Vg{index} g{index} 0 {bench.vdd if enable else 0}"]
        levels = {f"v(q{index})": stored}
        levels.update({bench.node(index, net): stored == follows for net, follows in latch.storage.items()})
        lines.append(".nodeset " + " ".join(f"{vector}={bench.vdd if high else 0}" for vector, high in levels.items()))
        vectors = {"supply": f"i(vdd{index})", "q": f"v(q{index})"}
        vectors.update({f"node:{net}": bench.node(index, net) for net in latch.storage})
        cases.append(Case((data, enable, stored), lines, vectors))
    found = {}
    for case, point in zip(cases, bench.operating_point("leakage", cases)):
        wave = {alias: numpy.full(2, value) for alias, value in point.items()}
        wave["time"] = numpy.array([0.0, 1.0])
        _judge_state(bench, latch, wave, case.key[2], 0.5, f"leakage state {case.key}")
        found[case.key] = -bench.vdd * point["supply"]
    return found


def _judge_state(bench, latch, wave, stored, moment, what):
    wrong = _wrong_nets(bench, latch, wave, stored, moment)
    if wrong:
        raise CharacterizationError(f"{what}: {', '.join(wrong)} not at the rail of Q = {int(stored)}")


def _wrong_nets(bench, latch, wave, stored, moment):
    wrong = [] if _settled(bench, wave, "q", stored, moment) else ["Q"]
    for net, follows in latch.storage.items():
        alias = f"node:{net}"
        if alias in wave and not _settled(bench, wave, alias, stored == follows, moment):
            wrong.append(net)
    return wrong


# CONSTRAINTS

def _search(bench, title, keys, bracket, build, judge, progress=None):
    """Least passing value for each key; build(index, key, value) gives a case, judge(key, value, wave) a bool.

    progress, if given, takes one line of text before each run of the search.
    """
    def evaluate(trials):
        cases = [build(index, key, value) for index, (key, value) in enumerate(trials)]
        results = bench.run(title, cases, SEARCH_STEP)
        return [judge(key, value, wave) for (key, value), wave in zip(trials, results)]

    def report(step, steps, count):
        stage = "bracket" if step == 0 else f"step {step} of {steps}"
        progress(f"{title} {stage}, {count} cases")

    try:
        return search.least_passing(keys, *bracket, evaluate, RESOLUTION, None if progress is None else report)
    except search.SearchError as error:
        raise CharacterizationError(f"{title}: {error}") from None


def constraint_keys():
    return [(i, j, rising) for i in range(len(SLEWS)) for j in range(len(SLEWS)) for rising in (True, False)]


def _close(key, value, sign):
    """Closing edge of a constraint case: the first ramp of either input begins LEAD after time zero."""
    i, j, _ = key
    data_ramp, enable_ramp = stimulus.ramp_time(SLEWS[i]), stimulus.ramp_time(SLEWS[j])
    return LEAD + max(enable_ramp / 2, data_ramp / 2 + sign * value)


def hold(bench, latch, progress=None):
    """Least time after GATE falls at which D may move, by D slew, GATE slew and D's edge."""
    def build(index, key, value):
        i, j, rising = key
        close = _close(key, value, -1)
        data = stimulus.edges(bench.vdd, not rising, [close + value], SLEWS[i])
        enable = stimulus.edges(bench.vdd, True, [close], SLEWS[j])
        return _case(bench, latch, index, key, data, enable, CONSTRAINT_LOAD, close + JUDGE_AFTER + 20e-12,
                     nodes=True)

    def judge(key, value, wave):
        stored = not key[2]
        return hold_passes(bench, latch, wave, stored, _close(key, value, -1) + JUDGE_AFTER)

    return _search(bench, "hold", constraint_keys(), HOLD_BRACKET, build, judge, progress)


def hold_passes(bench, latch, wave, stored, judge_at):
    """Q never passes VDD/2, and Q and every storage net sit at the stored value's rails at judge_at."""
    moved = waves.crossing(wave["time"], wave["q"], bench.vdd / 2, not stored, 0.0, judge_at)
    return moved is None and not _wrong_nets(bench, latch, wave, stored, judge_at)


def setup(bench, latch, holds, delays, progress=None):
    """Least time before GATE falls at which D may arrive, by D slew, GATE slew and D's edge.

    D moves back once GATE has reached its low rail, HOLD_MARGIN later, and never before the hold
    time of that edge, so a point passes only on what the latch stored. The latch is judged 1 ns
    after the later of the closing edge and the end of D's return. delays holds the unconstrained
    D to Q delay by D slew and Q's edge at the constraint load.
    """
    def timing(key, value):
        i, j, rising = key
        return setup_timing(key, value, holds[(i, j, not rising)])

    def build(index, key, value):
        i, j, rising = key
        close, arrive, back, judge_at = timing(key, value)
        data = stimulus.edges(bench.vdd, not rising, [arrive, back], SLEWS[i])
        enable = stimulus.edges(bench.vdd, True, [close], SLEWS[j])
        return _case(bench, latch, index, key, data, enable, CONSTRAINT_LOAD, judge_at + 20e-12, nodes=True)

    def judge(key, value, wave):
        i, _, rising = key
        _, arrive, _, judge_at = timing(key, value)
        return setup_passes(bench, latch, wave, rising, arrive, delays[(i, rising)], judge_at)

    return _search(bench, "setup", constraint_keys(), SETUP_BRACKET, build, judge, progress)


def setup_timing(key, value, hold):
    """Closing edge, D's arrival, D's return and the judging time of a setup case (50 % points)."""
    i, j, _ = key
    data_ramp, enable_ramp = stimulus.ramp_time(SLEWS[i]), stimulus.ramp_time(SLEWS[j])
    close = _close(key, value, 1)
    arrive = close - value
    back = max(close + hold + HOLD_MARGIN, close + enable_ramp / 2 + HOLD_MARGIN + data_ramp / 2,
               arrive + data_ramp + 10e-12)
    return close, arrive, back, back + data_ramp / 2 + JUDGE_AFTER


def setup_passes(bench, latch, wave, stored, arrive, delay, judge_at):
    """Q reaches the new value within DELAY_SHARE of the unconstrained delay after D's 50 % point at arrive,
    and Q and every storage net sit at its rails at judge_at."""
    reached = waves.crossing(wave["time"], wave["q"], bench.vdd / 2, stored, arrive, judge_at)
    if reached is None or reached - arrive > DELAY_SHARE * delay:
        return False
    return not _wrong_nets(bench, latch, wave, stored, judge_at)


# PULSE WIDTH

def width(bench, latch, progress=None):
    """Least GATE high pulse, 50 % to 50 %, that writes D, by GATE slew and the value written."""
    data_ramp = stimulus.ramp_time(PIN_SLEW)

    def timing(i, value):
        ramp = stimulus.ramp_time(SLEWS[i])
        close = LEAD + ramp / 2
        move = close + ramp / 2 + 0.2e-9
        rise = move + data_ramp / 2 + 0.2e-9 + ramp / 2
        return close, move, rise, rise + value + JUDGE_AFTER

    def build(index, key, value):
        i, written = key
        close, move, rise, judge_at = timing(i, value)
        data = stimulus.edges(bench.vdd, not written, [move], PIN_SLEW)
        enable = stimulus.edges(bench.vdd, True, [close], SLEWS[i])
        enable += stimulus.pulse(bench.vdd, rise, value, SLEWS[i])[1:]
        return _case(bench, latch, index, key, data, enable, CONSTRAINT_LOAD, judge_at + 20e-12, nodes=True)

    def judge(key, value, wave):
        return not _wrong_nets(bench, latch, wave, key[1], timing(key[0], value)[3])

    keys = [(i, written) for i in range(len(SLEWS)) for written in (True, False)]
    return _search(bench, "width", keys, WIDTH_BRACKET, build, judge, progress)
