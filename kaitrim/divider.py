# ----------------------------------------------------------------------------
# divider.py    duty, pulse and edge figures of divided clocks
# ----------------------------------------------------------------------------

import numpy as np

from kaitrim import waves


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Duty
# ----------------------------------------------------------------------------

def window(time, value, start, stop=None):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start:.4g} s and {stop} s")
    return time[keep], value[keep]


def mean_duty_pct(time, value, level, start, stop=None, cycles=4):
    """Mean duty of the whole cycles in the window, in percent."""
    try:
        duties = waves.duty_cycles(*window(time, value, start, stop), level)
    except waves.WaveError as error:
        raise MeasureError(f"input duty: {error}") from None
    if duties.size < cycles:
        raise MeasureError(f"input duty: {duties.size} whole cycles, {cycles} needed")
    return float(np.mean(duties) * 100)


def checked_rises(time, value, level, start, period, cycles=3, tolerance=0.02):
    """Rising crossings after start, once there are enough of them and every
    cycle between them has the expected period."""
    time, value = window(time, value, start)
    rises = waves.crossings(time, value, level, "rise")
    if rises.size < cycles + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole output cycles, {cycles} needed")
    spans = np.diff(rises)
    wrong = np.abs(spans / period - 1) > tolerance
    if np.any(wrong):
        raise MeasureError(f"output period {spans[wrong][0] * 1e9:.4g} ns, expected {period * 1e9:.4g} ns")
    return rises


def checked_duties(time, value, level, start, period, cycles=3, tolerance=0.02):
    """Duty of every whole output cycle after start, as fractions, once the
    period of every cycle is checked against the expected one."""
    checked_rises(time, value, level, start, period, cycles, tolerance)
    time, value = window(time, value, start)
    try:
        return waves.duty_cycles(time, value, level)
    except waves.WaveError as error:
        raise MeasureError(f"output duty: {error}") from None


def worst_duty_pct(time, value, level, start, period, cycles=3, tolerance=0.02):
    """Duty of the output cycle farthest from 50%, in percent."""
    return waves.worst(checked_duties(time, value, level, start, period, cycles, tolerance) * 100, 50.0)


def settle_duties(measure, target, count, tolerance=0.2, steps=4, start=None):
    """Move several source duties, each on its own, until every pin duty is
    within tolerance of target.

    measure takes a list of source duties in percent and returns the list of
    duties seen at the pins and a payload; the loop is limited by count and
    fails when it runs out."""
    sources = list(start) if start is not None else [target] * count
    seen = []
    for _ in range(steps):
        pins, payload = measure(sources)
        seen.append(pins)
        if all(abs(pin - target) <= tolerance for pin in pins):
            return sources, pins, payload
        sources = [source + target - pin for source, pin in zip(sources, pins)]
        if not all(20 < source < 80 for source in sources):
            break
    raise MeasureError(f"input duty did not reach {target}% within {tolerance}%: "
                       + "; ".join(", ".join(f"{value:.3f}" for value in pins) for pins in seen))


def settle_duty(measure, target, tolerance=0.2, steps=4, start=None):
    """settle_duties for one source; measure(source) returns the pin duty, or
    a tuple that starts with it, and the last result is passed back whole."""
    def single(sources):
        result = measure(sources[0])
        return [result[0] if isinstance(result, tuple) else result], result
    sources, _, result = settle_duties(single, target, 1, tolerance, steps,
                                       None if start is None else [start])
    return sources[0], result


# ----------------------------------------------------------------------------
# Pulses and edges
# ----------------------------------------------------------------------------

def pulse_widths(time, value, level):
    """Widths of the high and low pulses between successive crossings."""
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size < 3:
        raise MeasureError(f"{edges.size} crossings at {level:.3g} V, too few for a pulse")
    return np.diff(edges)


def runt_count(time, value, vdd, limit):
    """Pulses shorter than limit, counted at 20, 50 and 80% of the supply, so a
    glitch that stops short of mid-rail is caught too."""
    counts = []
    for share in (0.2, 0.5, 0.8):
        edges = np.sort(np.concatenate([waves.crossings(time, value, share * vdd, edge) for edge in ("rise", "fall")]))
        counts.append(int(np.count_nonzero(np.diff(edges) < limit)) if edges.size > 1 else 0)
    return max(counts)


def edge_time_ps(time, value, vdd, edge, start=0.0):
    """Mean 20 to 80% transition time of the edges after start, in ps."""
    time, value = window(time, value, start)
    low = waves.crossings(time, value, 0.2 * vdd, edge)
    high = waves.crossings(time, value, 0.8 * vdd, edge)
    first, last = (low, high) if edge == "rise" else (high, low)
    spans = []
    for begin in first:
        after = last[last > begin]
        if after.size:
            spans.append(after[0] - begin)
    if not spans:
        raise MeasureError(f"no {edge} edge between 20 and 80% after {start:.4g} s")
    return float(np.mean(spans) * 1e12)


def mean_power_uw(time, current, vdd, start, stop):
    """Mean power drawn from a supply source over the window, in uW."""
    time, current = window(time, current, start, stop)
    if time[-1] - time[0] <= 0:
        raise MeasureError("empty window for power")
    charge = np.trapezoid(current, time) if hasattr(np, "trapezoid") else np.trapz(current, time)
    return float(-charge / (time[-1] - time[0]) * vdd * 1e6)


# ----------------------------------------------------------------------------
# Gated intervals
# ----------------------------------------------------------------------------

def gaps(time, value, level, longer_than):
    """Low stretches longer than longer_than, as (fall, rise) pairs; one still
    open at the end runs to the last sample."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    if value[0] < level:
        falls = np.concatenate([[time[0]], falls])
    found = []
    for fall in falls:
        after = rises[rises > fall]
        rise = after[0] if after.size else time[-1]
        if rise - fall > longer_than:
            found.append((float(fall), float(rise)))
    return found


def gate_latencies(enables, found):
    """Longest time from an enable's fall to the start of its gap, and from its
    rise to the end of that gap. enables holds (fall, rise) pairs, and each must
    have exactly one gap that starts between them and ends after the rise."""
    if len(found) != len(enables):
        raise MeasureError(f"{len(found)} gated stretches for {len(enables)} enable pulses")
    closing, opening = [], []
    for (fall, rise), (start, stop) in zip(enables, found):
        if not fall < start < rise < stop:
            raise MeasureError(f"gap {start * 1e9:.4g} to {stop * 1e9:.4g} ns does not follow "
                               f"the enable's fall at {fall * 1e9:.4g} and rise at {rise * 1e9:.4g} ns")
        closing.append(start - fall)
        opening.append(stop - rise)
    return max(closing), max(opening)
