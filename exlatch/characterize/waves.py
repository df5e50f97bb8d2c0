import numpy


class WaveError(ValueError):
    pass


def _check(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveError("a waveform needs two or more points and as many values as times")
    if numpy.any(numpy.diff(time) < 0):
        raise WaveError("waveform times go backwards")
    return time, values


def crossing(time, values, level, rising, start=None, stop=None):
    """First time in [start, stop] at which the waveform passes level in the given sense, or None."""
    time, values = _check(time, values)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    below = values < level
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        before, after = values[index - 1], values[index]
        if rising and not (below[index - 1] and not below[index]):
            continue
        if not rising and not (not below[index - 1] and below[index]):
            continue
        moment = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
        if start <= moment <= stop:
            return float(moment)
    return None


def value_at(time, values, moment):
    time, values = _check(time, values)
    if not time[0] <= moment <= time[-1]:
        raise WaveError(f"{moment:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(numpy.interp(moment, time, values))


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated."""
    time, values = _check(time, values)
    slack = 1e-6 * (time[-1] - time[0])         # ngspice ends a hair off the stop time it was given
    if abs(stop - time[-1]) < slack:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(points, time, values)
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(points)) / 2)


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def transition(time, values, low, high, rising, start=None, stop=None):
    """Time from the first pass of the low level to the following pass of the high one (rising) or back."""
    if rising:
        first = crossing(time, values, low, True, start, stop)
        last = None if first is None else crossing(time, values, high, True, first, stop)
    else:
        first = crossing(time, values, high, False, start, stop)
        last = None if first is None else crossing(time, values, low, False, first, stop)
    if first is None or last is None:
        return None
    return last - first
