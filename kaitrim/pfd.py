# ----------------------------------------------------------------------------
# pfd.py    phase detector pulse widths, delays and skews
# ----------------------------------------------------------------------------

import numpy as np

from kaitrim import waves


class PfdError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------

def pulse_after(time, value, level, start, span):
    """Rise and fall of the one pulse that rises within span of start."""
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    inside = rises[(rises >= start) & (rises < start + span)]
    if inside.size != 1:
        raise PfdError(f"{inside.size} rising edges within {span * 1e12:.0f} ps of {start * 1e9:.3f} ns, not one")
    rise = inside[0]
    after = falls[falls > rise]
    if after.size == 0:
        raise PfdError(f"the pulse from {rise * 1e9:.3f} ns never falls")
    return rise, after[0]


def edge_after(time, value, level, edge, start, span):
    """The one crossing of the given sense within span of start."""
    found = waves.crossings(time, value, level, edge)
    inside = found[(found >= start) & (found < start + span)]
    if inside.size != 1:
        raise PfdError(f"{inside.size} {edge} edges within {span * 1e12:.0f} ps of {start * 1e9:.3f} ns, not one")
    return inside[0]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def reset_width(up, down, target):
    """UP or DN width, whichever lies farther from target, both given as (rise, fall)."""
    widths = [up[1] - up[0], down[1] - down[0]]
    return waves.worst(widths, target)


def path_skew(ref_edge, up, fb_edge, down):
    """REF to UP delay less FB to DN delay."""
    return (up[0] - ref_edge) - (down[0] - fb_edge)


def width_difference(up, down):
    """UP width less DN width, the charge the pump sees as time."""
    return (up[1] - up[0]) - (down[1] - down[0])


def complement_skew(true, bar):
    """Skews of the complement's edges against the true output's, both as (rise, fall).

    The complement falls when the output rises and rises when it falls."""
    return [bar[0] - true[0], bar[1] - true[1]]


def held_low(time, value, level, start, stop):
    """True when value stays below level over the whole of start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start >= stop or start < time[0] or stop > time[-1]:
        raise PfdError(f"the span {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the run")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise PfdError("no samples in the span")
    return bool(np.all(value[inside] < level))
