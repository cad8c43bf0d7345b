# ----------------------------------------------------------------------------
# lock.py    settling, period error and pairing of loop edges
# ----------------------------------------------------------------------------

import numpy as np

from kaitrim.waves import WaveError


# ----------------------------------------------------------------------------
# Detector error
# ----------------------------------------------------------------------------

def pfd_errors(ref_edges, fb_edges, window):
    """FB less REF for every REF edge that has exactly one FB edge within window of it."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0:
        raise WaveError("no REF edges")
    errors = []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < window]
        if near.size != 1:
            raise WaveError(f"{near.size} FB edges within {window:.3g} s of the REF edge at {edge:.4g} s")
        errors.append(near[0] - edge)
    return np.array(errors)


def settled_at(errors, step, cycles):
    """First index from which the error changes by less than step for cycles cycles in a row."""
    changes = np.abs(np.diff(np.asarray(errors, dtype=float)))
    run = 0
    for index, change in enumerate(changes):
        run = run + 1 if change < step else 0
        if run == cycles:
            return index + 1 - cycles
    return None


# ----------------------------------------------------------------------------
# Output periods
# ----------------------------------------------------------------------------

def injected_period_errors(out_edges, injected_edges, ratio):
    """Injected cycle's period less the mean of the other ratio - 1, for each whole reference cycle.

    injected_edges are the OUT rising edges that REF placed. The injected cycle
    is the one that ends on such an edge."""
    out_edges = np.asarray(out_edges, dtype=float)
    errors = []
    for first, last in zip(injected_edges[:-1], injected_edges[1:]):
        start = int(np.argmin(np.abs(out_edges - first)))
        stop = int(np.argmin(np.abs(out_edges - last)))
        if stop - start != ratio:
            raise WaveError(f"{stop - start} OUT cycles in the reference cycle from {first:.4g} s, not {ratio}")
        if start == 0:
            continue
        periods = np.diff(out_edges[start - 1:stop])
        injected, others = periods[0], periods[1:]
        errors.append(injected - others.mean())
    if not errors:
        raise WaveError("no whole reference cycle with a cycle before it")
    return np.array(errors)


def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveError("no values")
    return float(np.max(np.abs(values)))


# ----------------------------------------------------------------------------
# Pulse widths
# ----------------------------------------------------------------------------

def high_time(time, value, level, start, stop):
    """Time that value spends above level between start and stop, interpolated at the ends."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    sample = np.interp(grid, time, value)
    above = sample >= level
    total = 0.0
    for index in range(grid.size - 1):
        t0, t1 = grid[index], grid[index + 1]
        v0, v1 = sample[index], sample[index + 1]
        if above[index] and above[index + 1]:
            total += t1 - t0
        elif above[index] != above[index + 1]:
            cross = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            total += (t1 - cross) if above[index + 1] else (cross - t0)
    return total


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def agreement(transistor, model, settled):
    """Share by which the model's phase-step response misses the transistors'.

    Both sequences start at the first valid detector sample and are taken less
    their own mean over the last `settled` samples. The share is the larger
    of the largest difference as a share of the first valid error, and the
    difference at the second sample as a share of the transistors' change from
    the first sample to the second, so that a model of half the gain fails."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or model.ndim != 1:
        raise WaveError("error sequences must be vectors")
    length = min(transistor.size, model.size)
    if settled < 1 or length < settled + 2:
        raise WaveError(f"{length} samples are too few for a settled mean over {settled}")
    if not (np.all(np.isfinite(transistor[:length])) and np.all(np.isfinite(model[:length]))):
        raise WaveError("an error sequence holds nan or inf")
    transistor = transistor[:length] - transistor[length - settled:length].mean()
    model = model[:length] - model[length - settled:length].mean()
    step = abs(transistor[0])
    change = abs(transistor[1] - transistor[0])
    if step == 0 or change == 0:
        raise WaveError("the transistors show no step or no correction to compare")
    whole = float(np.max(np.abs(transistor - model))) / step
    first = float(abs(transistor[1] - model[1])) / change
    return max(whole, first)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def loop_gain(ratio, kt, icp, capacitance):
    """beta = N x K_T x Icp / C, the share of the phase error corrected a cycle."""
    return ratio * kt * icp / capacitance

