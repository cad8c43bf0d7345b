# ----------------------------------------------------------------------------
# inject.py    arbiter, mux and pump balance at the injection point
# ----------------------------------------------------------------------------

import numpy as np

from kaitrim import waves
from kaitrim.waves import WaveError, column, crossings


class InjectError(WaveError):
    pass


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edge_after(edges, start, limit):
    """First edge in (start, start + limit]; fails when there is none."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start) & (edges <= start + limit)]
    if inside.size == 0:
        raise InjectError(f"no edge within {limit:.3g} s after {start:.4g} s")
    return float(inside[0])


def edge_near(edges, target, limit):
    """The edge closest to target, which must lie within limit of it."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise InjectError("no edges")
    index = int(np.argmin(np.abs(edges - target)))
    if abs(edges[index] - target) > limit:
        raise InjectError(f"no edge within {limit:.3g} s of {target:.4g} s")
    return float(edges[index])


def mux_balance(ref, out_injected, dlo_next, out_next):
    """DLO less REF at the mux pins for which the DLO leg's edge meets the injected one.

    out_injected is OUT's edge from REF through its leg; out_next is OUT's edge
    from the following DLO edge, passed while the select is clear."""
    through_ref = out_injected - ref
    through_dlo = out_next - dlo_next
    if not (0 < through_ref < 1e-9 and 0 < through_dlo < 1e-9):
        raise InjectError(f"leg delays {through_ref:.3g} s and {through_dlo:.3g} s are not mux delays")
    return through_ref - through_dlo


# ----------------------------------------------------------------------------
# Arbiter balance
# ----------------------------------------------------------------------------

def bisect(decide, low, high, steps):
    """Balance point of a decision that is early below it and late above it.

    decide(shift) returns (early, offset): the decision and the pin offset that
    the shift produced. The result is the pin offset midway between the last
    early and the last late run."""
    early_low, offset_low = decide(low)
    early_high, offset_high = decide(high)
    if not early_low or early_high:
        raise InjectError("the arbiter's decision does not change across the search span")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        early, offset = decide(middle)
        if early:
            low, offset_low = middle, offset
        else:
            high, offset_high = middle, offset
    if not offset_low < offset_high:
        raise InjectError("pin offsets do not grow with the shift")
    return 0.5 * (offset_low + offset_high)


# ----------------------------------------------------------------------------
# Pump charge
# ----------------------------------------------------------------------------

def cycle_charge(time, current, quiet, busy, period):
    """Net charge a reference cycle: the busy window, and the quiet current over the rest."""
    if not (quiet[0] < quiet[1] <= busy[0] < busy[1]):
        raise InjectError("the quiet span must come before the busy one")
    width = busy[1] - busy[0]
    if not width < period:
        raise InjectError("the busy window is longer than the cycle")
    idle = waves.integral(time, current, *quiet) / (quiet[1] - quiet[0])
    return waves.integral(time, current, *busy) + idle * (period - width)


def secant(charge, first, second, steps, tolerance):
    """Offset at which charge(shift) is zero, by secant steps limited by count.

    charge(shift) returns (charge, offset), the offset as measured at the pins.
    A converged step can repeat the last run exactly, since the deck prints the
    shift to 0.01 ps, and then the slope of the step before it is used."""
    q0, x0 = charge(first)
    q1, x1 = charge(second)
    s0, s1 = first, second
    slope = None
    for _ in range(steps):
        if q1 == 0:
            return x1
        if abs(x1 - x0) < tolerance:
            break
        if q1 == q0:
            raise InjectError("equal charges at two offsets, so no slope")
        slope = (q1 - q0) / (x1 - x0)
        s2 = s1 - q1 * (s1 - s0) / (q1 - q0)
        q2, x2 = charge(s2)
        s0, q0, x0 = s1, q1, x1
        s1, q1, x1 = s2, q2, x2
    if q1 == 0:
        return x1
    if x1 != x0:
        slope = (q1 - q0) / (x1 - x0)
    elif slope is None:
        raise InjectError("two runs at one offset, so no slope")
    if not slope > 0:
        raise InjectError("the charge does not grow as FB comes later")
    if abs(x1 - x0) >= tolerance and not min(q0, q1) <= 0 <= max(q0, q1):
        raise InjectError("the search stopped short of the zero of the charge")
    return x1 - q1 / slope


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def residual(arbiter, mux):
    """Injected-cycle error left after an ideal trim, as a magnitude."""
    return abs(arbiter - mux)


def held(time, value, level, start):
    """True when value stays on one side of level from start to the end."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < time[-1]:
        raise InjectError(f"{start:.4g} s lies outside the simulated span")
    late = time >= start
    return not (crossings(time[late], np.asarray(value)[late], level, "rise").size
                or crossings(time[late], np.asarray(value)[late], level, "fall").size)


def measure(table, vdd, ref_at, dlo_at, ring, quiet=None, busy=None, period=None, hold=False, balance=True):
    """Decision, pin offset, mux balance and, with a probe, the cycle's charge.

    table holds time, v(ref), v(dlo), v(out), v(early) and optionally i(vprobe).
    With hold, EARLY must not change from the next DLO rising edge to the end
    of the run. Without balance the mux is not measured."""
    time = column(table, "time")
    level = vdd / 2
    refs = crossings(time, column(table, "v(ref)"), level, "rise")
    dlos = crossings(time, column(table, "v(dlo)"), level, "rise")
    outs = crossings(time, column(table, "v(out)"), level, "rise")
    ref = edge_near(refs, ref_at, 0.3e-9)
    dlo = edge_near(dlos, dlo_at, 0.3e-9)
    dlo_next = edge_near(dlos, dlo_at + ring, 0.3e-9)
    early = float(column(table, "v(early)")[-1])
    if abs(early - level) < 0.3 * vdd:
        raise InjectError(f"EARLY ends at {early:.3f} V, neither high nor low")
    if hold and not held(time, column(table, "v(early)"), level, dlo_next):
        raise InjectError(f"EARLY changes after the DLO edge at {dlo_next:.4g} s, so the decision is not held")
    result = {
        "offset": dlo - ref,
        "early": early > level,
        "mux": None,
        "charge": None,
    }
    if balance:
        out_injected = edge_after(outs, ref, 0.6e-9)
        out_next = edge_after(outs, dlo_next, 0.5e-9)
        result["mux"] = mux_balance(ref, out_injected, dlo_next, out_next)
    if quiet is not None:
        result["charge"] = cycle_charge(time, column(table, "i(vprobe)"), quiet, busy, period)
    return result
