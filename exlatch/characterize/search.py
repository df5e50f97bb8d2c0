import math


class SearchError(RuntimeError):
    pass


def steps_needed(low, high, resolution):
    return max(0, math.ceil(math.log2((high - low) / resolution)))


def least_passing(keys, low, high, evaluate, resolution=1e-12, progress=None):
    """Bisect every key at once for the least value that passes, given that larger values pass.

    evaluate takes a list of (key, value) and returns one bool per entry, so each step of all
    keys can share one simulation. low must fail and high must pass for every key. progress, if
    given, is called before each evaluation with the step number (0 for the bracket), the number
    of bisection steps and the number of trials.
    """
    keys = list(keys)
    if not keys:
        raise SearchError("nothing to search")
    if not low < high:
        raise SearchError(f"bracket {low:g} to {high:g} is empty")
    if len(set(keys)) != len(keys):
        raise SearchError("a key is searched twice")

    # BRACKET
    steps = steps_needed(low, high, resolution)
    trials = [(key, low) for key in keys] + [(key, high) for key in keys]
    if progress is not None:
        progress(0, steps, len(trials))
    results = _evaluate(evaluate, trials)
    for index, key in enumerate(keys):
        if results[index]:
            raise SearchError(f"{key} passes at the low end of the bracket ({low:g})")
        if not results[len(keys) + index]:
            raise SearchError(f"{key} fails at the high end of the bracket ({high:g})")

    # BISECTION
    open_width = resolution * (1 + 1e-9)
    bounds = {key: [low, high] for key in keys}
    for step in range(1, steps + 1):
        trials = [(key, (lower + upper) / 2) for key, (lower, upper) in bounds.items() if upper - lower > open_width]
        if not trials:
            break
        if progress is not None:
            progress(step, steps, len(trials))
        for (key, value), passed in zip(trials, _evaluate(evaluate, trials)):
            bounds[key][1 if passed else 0] = value
    unfinished = [key for key, (lower, upper) in bounds.items() if upper - lower > open_width]
    if unfinished:
        raise SearchError(f"{len(unfinished)} searches did not narrow to {resolution:g}: {unfinished[:3]}")
    return {key: upper for key, (_, upper) in bounds.items()}


def _evaluate(evaluate, trials):
    results = list(evaluate(trials))
    if len(results) != len(trials):
        raise SearchError(f"{len(results)} results for {len(trials)} trials")
    if not all(isinstance(result, bool) for result in results):
        raise SearchError("a trial gave no pass or fail")
    return results
