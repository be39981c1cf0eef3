"""Carrier measurements on a sampled primary voltage, as the datasheet defines them."""
import bisect
import math


class MeasureError(ValueError):
    pass


def _check_trace(times, values):
    if len(times) != len(values):
        raise MeasureError(f"trace has {len(times)} times and {len(values)} values")
    if len(times) < 2:
        raise MeasureError("trace has fewer than two samples")
    for earlier, later in zip(times, times[1:]):
        if not later >= earlier:
            raise MeasureError("trace times do not increase")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError("trace holds a value that is not a finite number")


def value_at(times, values, time):
    if time < times[0] or time > times[-1]:
        raise MeasureError(f"time {time:g} s lies outside the trace")
    index = bisect.bisect_right(times, time)
    if index >= len(times):
        return values[-1]
    left = index - 1
    span = times[index] - times[left]
    if span <= 0:
        return values[index]
    return values[left] + (values[index] - values[left]) * (time - times[left]) / span


def time_average(times, values, start, stop):
    """Trapezoidal mean of a non-uniformly sampled trace over [start, stop]."""
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    inside = [(time, value) for time, value in zip(times, values) if start < time < stop]
    points = [(start, value_at(times, values, start))] + inside + [(stop, value_at(times, values, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def zero_crossings(times, values, hysteresis):
    """Crossings of zero as (time, +1 rising or -1 falling); a crossing counts only once the trace passes +/- hysteresis."""
    _check_trace(times, values)
    crossings = []
    state = 0
    last_zero = None
    for index in range(1, len(times)):
        previous, value = values[index - 1], values[index]
        if (previous < 0) != (value < 0):
            fraction = previous / (previous - value) if previous != value else 0.0
            last_zero = times[index - 1] + fraction * (times[index] - times[index - 1])
        if value > hysteresis and state != 1:
            if state == -1 and last_zero is not None:
                crossings.append((last_zero, 1))
            state = 1
        elif value < -hysteresis and state != -1:
            if state == 1 and last_zero is not None:
                crossings.append((last_zero, -1))
            state = -1
    return crossings


def _crossings_in(times, values, start, stop, hysteresis):
    return [crossing for crossing in zero_crossings(times, values, hysteresis) if start <= crossing[0] <= stop]


def first_crossing(times, values, start, stop, hysteresis=0.05):
    """Time of the first zero crossing in the window: where a carrier that starts in it begins."""
    crossings = _crossings_in(times, values, start, stop, hysteresis)
    if not crossings:
        raise MeasureError(f"no zero crossing between {start:g} and {stop:g} s")
    return crossings[0][0]


def half_periods(times, values, start, stop, hysteresis=0.05, leading=False):
    """(end time, signed mean over its last 40%) of each whole half-period in the window.

    With leading, the half-period that opens the carrier counts too: it runs from the first sample in the
    window beyond the hysteresis to the first crossing."""
    edges = [time for time, _ in _crossings_in(times, values, start, stop, hysteresis)]
    if leading and edges:
        opened = [time for time, value in zip(times, values) if start <= time < edges[0] and abs(value) > hysteresis]
        edges = opened[:1] + edges
    return [(end, time_average(times, values, begin + 0.6 * (end - begin), end))
            for begin, end in zip(edges, edges[1:])]


def half_period_levels(times, values, start, stop, hysteresis=0.05):
    """Signed mean of each whole half-period in the window, over its last 40%."""
    return [level for _, level in half_periods(times, values, start, stop, hysteresis)]


def carrier_peak(times, values, start, stop, minimum_periods=4, hysteresis=0.05):
    """Carrier peak: both polarities' half-period levels averaged, at least minimum_periods of each."""
    levels = half_period_levels(times, values, start, stop, hysteresis)
    positive = [level for level in levels if level > 0]
    negative = [-level for level in levels if level < 0]
    if len(positive) < minimum_periods or len(negative) < minimum_periods:
        raise MeasureError(f"only {len(positive)} positive and {len(negative)} negative half-periods between "
                           f"{start:g} and {stop:g} s, {minimum_periods} of each needed")
    return (sum(positive) / len(positive) + sum(negative) / len(negative)) / 2


def duty_cycle_pct(times, values, start, stop, minimum_periods=4, hysteresis=0.05):
    """Share of each period from a rising to the next rising zero crossing spent positive."""
    crossings = _crossings_in(times, values, start, stop, hysteresis)
    high = period = 0.0
    count = 0
    for first, second, third in zip(crossings, crossings[1:], crossings[2:]):
        if first[1] == 1:
            high += second[0] - first[0]
            period += third[0] - first[0]
            count += 1
    if count < minimum_periods:
        raise MeasureError(f"only {count} whole periods between {start:g} and {stop:g} s, {minimum_periods} needed")
    return 100.0 * high / period


def whole_periods(times, values, start, stop, minimum_periods=4, hysteresis=0.05):
    """First and last rising zero crossing in the window, so that a mean over them spans whole periods."""
    rising = [time for time, sign in _crossings_in(times, values, start, stop, hysteresis) if sign == 1]
    if len(rising) < minimum_periods + 1:
        raise MeasureError(f"only {max(len(rising) - 1, 0)} whole periods between {start:g} and {stop:g} s, "
                           f"{minimum_periods} needed")
    return rising[0], rising[-1]


def delivered_current(times, vpri, ipri, start, stop, threshold=0.05, minimum_periods=4):
    """Net current that the high sides carry from VAMP into the primary, over whole periods.

    The high side that is on sets the sign of the primary voltage, so the primary current counts positive
    while it flows the way the voltage drives it and negative while it returns after an edge; within
    +/- threshold of zero neither high side is counted."""
    _check_trace(times, ipri)
    begin, end = whole_periods(times, vpri, start, stop, minimum_periods)
    driven = [current if voltage > threshold else -current if voltage < -threshold else 0.0
              for voltage, current in zip(vpri, ipri)]
    return time_average(times, driven, begin, end)


def settle_time(times, values, start, stop, settled_from, tolerance, minimum_periods=4, leading=False):
    """End of the last half-period whose level lies further than tolerance from the settled peak.

    The settled peak is the carrier peak from settled_from to stop; start is returned when every
    half-period is inside the band. With leading, the carrier's opening half-period is judged too."""
    settled = carrier_peak(times, values, settled_from, stop, minimum_periods)
    late = start
    for end, level in half_periods(times, values, start, stop, leading=leading):
        if abs(abs(level) - settled) > tolerance:
            late = end
    return late, settled


def rising_edges(times, values, low, high):
    """Times at which the trace rises through high after last being below low."""
    _check_trace(times, values)
    if not high > low:
        raise MeasureError(f"rising threshold {high:g} is not above {low:g}")
    edges = []
    armed = values[0] < low
    for index in range(1, len(times)):
        if values[index] < low:
            armed = True
        elif armed and values[index] >= high:
            edges.append(times[index])
            armed = False
    return edges


def falling_edges(times, values, high, low):
    """Times at which the trace falls through low after last being above high."""
    return rising_edges(times, [-value for value in values], -high, -low)


def rail_fraction(values, rails, logic_rail, below):
    """Each sample over its rail where the rail has reached logic_rail, and below where it has not."""
    if len(values) != len(rails):
        raise MeasureError(f"trace has {len(values)} values and {len(rails)} rail samples")
    return [value / rail if rail >= logic_rail else below for value, rail in zip(values, rails)]


def last_release(times, rest):
    """Time of REST's last fall through 30% of the rail after being above 70%, from its fraction of the rail."""
    releases = falling_edges(times, rest, 0.7, 0.3)
    if not releases:
        raise MeasureError("REST was never released")
    return releases[-1]


def last_below(times, values, before, level):
    """Last sample time up to before at which the trace is at or below level."""
    _check_trace(times, values)
    found = [time for time, value in zip(times, values) if time <= before and value <= level]
    if not found:
        raise MeasureError(f"the trace is never at or below {level:g} up to {before:g} s")
    return found[-1]


def extreme_while(times, values, flags, pick):
    """Lowest (pick min) or highest (pick max) value over the samples whose flag is set."""
    _check_trace(times, values)
    if len(flags) != len(values):
        raise MeasureError(f"trace has {len(values)} values and {len(flags)} flags")
    chosen = [value for value, flag in zip(values, flags) if flag]
    if not chosen:
        raise MeasureError("no sample has its flag set")
    return pick(chosen)


def _curve(rails, peaks):
    if len(rails) != len(peaks) or len(rails) < 2:
        raise MeasureError("a transfer curve needs two or more rail levels, each with one peak")
    pairs = sorted(zip(rails, peaks))
    for (rail_a, _), (rail_b, _) in zip(pairs, pairs[1:]):
        if rail_a == rail_b:
            raise MeasureError(f"rail level {rail_a:g} V appears twice")
    return pairs


def interpolate(rails, peaks, rail):
    pairs = _curve(rails, peaks)
    if not pairs[0][0] <= rail <= pairs[-1][0]:
        raise MeasureError(f"rail {rail:g} V lies outside the levels run, {pairs[0][0]:g} to {pairs[-1][0]:g} V")
    for (rail_a, peak_a), (rail_b, peak_b) in zip(pairs, pairs[1:]):
        if rail_a <= rail <= rail_b:
            return peak_a + (peak_b - peak_a) * (rail - rail_a) / (rail_b - rail_a)
    raise MeasureError(f"rail {rail:g} V not bracketed")


def crossing_rail(rails, peaks, target):
    """Rail at which the peak rises through target, by linear interpolation between levels."""
    pairs = _curve(rails, peaks)
    found = []
    last = len(pairs) - 2
    for index, ((rail_a, peak_a), (rail_b, peak_b)) in enumerate(zip(pairs, pairs[1:])):
        if peak_a <= target < peak_b or (index == last and target == peak_b > peak_a):
            found.append(rail_a + (target - peak_a) * (rail_b - rail_a) / (peak_b - peak_a))
        elif peak_a > target > peak_b:
            raise MeasureError(f"the peak falls through {target:g} V between {rail_a:g} and {rail_b:g} V")
    if not found:
        raise MeasureError(f"no level pair brackets a peak of {target:g} V")
    if len(found) > 1:
        raise MeasureError(f"the peak crosses {target:g} V more than once")
    return found[0]


def transfer_gain(rails, peaks, crossing, span):
    """Slope of the peak against the rail between crossing x (1 - span) and crossing x (1 + span)."""
    low = crossing * (1 - span)
    high = crossing * (1 + span)
    return (interpolate(rails, peaks, high) - interpolate(rails, peaks, low)) / (high - low)
