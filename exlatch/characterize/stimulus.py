LOW_THRESHOLD = 0.2            # slew thresholds, as a share of the swing
HIGH_THRESHOLD = 0.8


class StimulusError(ValueError):
    pass


def ramp_time(slew):
    """Full 0 to 100 % time of a straight ramp whose 20 % to 80 % time is slew."""
    if slew <= 0:
        raise StimulusError(f"slew {slew:g} s is not positive")
    return slew / (HIGH_THRESHOLD - LOW_THRESHOLD)


def edges(vdd, start_high, moments, slew):
    """PWL points of a signal that starts at a rail and toggles with its 50 % points at the given moments."""
    ramp = ramp_time(slew)
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for moment in moments:
        begin = moment - ramp / 2
        if begin <= points[-1][0]:
            raise StimulusError(f"edge at {moment:g} s starts before the signal settled at {points[-1][0]:g} s")
        level = 0.0 if level else vdd
        points += [(begin, vdd - level), (begin + ramp, level)]
    return points


def pulse(vdd, rise, width, slew):
    """PWL points of a high pulse whose 50 % points are rise and rise + width, as the lower of its two ramps."""
    ramp = ramp_time(slew)
    if width <= -ramp:
        return [(0.0, 0.0)]
    begin = rise - ramp / 2
    if begin <= 0:
        raise StimulusError(f"pulse at {rise:g} s starts before time zero")
    end = rise + width + ramp / 2
    if width >= ramp:
        return [(0.0, 0.0), (begin, 0.0), (begin + ramp, vdd), (end - ramp, vdd), (end, 0.0)]
    peak = vdd * (0.5 + width / (2 * ramp))
    return [(0.0, 0.0), (begin, 0.0), (rise + width / 2, peak), (end, 0.0)]


def pwl(points):
    if len(points) == 1:
        return f"DC {points[0][1]:.6g}"
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"
