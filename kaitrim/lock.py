# ----------------------------------------------------------------------------
# lock.py    settling, period error and pairing of loop edges
# ----------------------------------------------------------------------------

import numpy as np

from kaitrim.waves import WaveError


# ----------------------------------------------------------------------------
# Detector error
# ----------------------------------------------------------------------------

class MissingEdge(WaveError):
    """A REF edge with no FB edge beside it, or with more than one."""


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
            raise MissingEdge(f"{near.size} FB edges within {window:.3g} s of the REF edge at {edge:.4g} s")
        errors.append(near[0] - edge)
    return np.array(errors)


def secant_start(tries, slope):
    """VCTRL for a first valid error of zero from (VCTRL, error) tries: the
    secant through the two tries nearest zero error, or the given slope
    (error a volt) where that secant is less than half or over twice it."""
    if not tries or slope == 0:
        raise WaveError("a try and a slope are needed")
    near = sorted(tries, key=lambda entry: abs(entry[1]))[:2]
    (v0, e0), (v1, e1) = near if len(near) == 2 else (near[0], near[0])
    if v1 != v0:
        secant = (e1 - e0) / (v1 - v0)
        if 0.5 <= secant / slope <= 2:
            slope = secant
    return v0 - e0 / slope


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

STEP_CHANGE = 25e-12    # the transistors' change that picks the second share's sample
STEP_AFTER  = 6         # samples needed after the step's own
COUNTED     = 8         # reference cycles counted in lock before the step
STEP_INDEX  = COUNTED + 1
SETTLED     = 4         # samples just before the step that give the settled mean


def step_response(errors, step_index):
    """The loop's response to a phase step of the reference, from detector errors.

    In an MDLL the next injection takes the reference's new phase, so the step
    reaches the detector as one sample; what follows is the period error that
    the correction left. Their sum from the step's sample on, each less the
    settled mean before the step, is the phase still to correct: the step less
    the correction so far, which VCTRL holds where the pump's charge follows
    the error. The settled mean is taken over the SETTLED samples before the
    step, since the first ones may still carry the start's own error."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise WaveError("an error sequence must be a vector")
    if step_index < SETTLED or errors.size < step_index + 1 + STEP_AFTER:
        raise WaveError(f"{errors.size} samples are too few for a settled mean before sample "
                        f"{step_index} and {STEP_AFTER} after it")
    if not np.all(np.isfinite(errors)):
        raise WaveError("an error sequence holds nan or inf")
    settled = errors[step_index - SETTLED:step_index].mean()
    return np.cumsum(errors[step_index:] - settled)


def cycle_noise(errors, step_index):
    """Largest change of the detector error from one cycle to the next over
    the SETTLED samples in lock before the step."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or step_index < SETTLED or errors.size < step_index:
        raise WaveError("too few samples in lock for the cycle-to-cycle noise")
    settled = errors[step_index - SETTLED:step_index]
    if not np.all(np.isfinite(settled)):
        raise WaveError("an error sequence holds nan or inf")
    return float(np.max(np.abs(np.diff(settled))))


def step_agreement(transistor, model, step_index, step):
    """Share by which the model's response to a reference phase step misses the
    transistors', as (agreement, peak share, change share).

    The peak share is the largest difference of the two responses over the
    step. The change share is their difference at the first sample where the
    transistors' response has moved STEP_CHANGE from its first sample, over
    that move, so that a model of half the gain fails. Both responses are
    compared over the transistors' length; a step late by step gives a first
    sample near -step."""
    if not step > 0:
        raise WaveError(f"the step must be a positive delay, not {step}")
    ours = step_response(transistor, step_index)
    theirs = step_response(model, step_index)
    if theirs.size < ours.size:
        raise WaveError(f"the model gives {theirs.size} samples from the step, the transistors {ours.size}")
    theirs = theirs[:ours.size]
    for name, response in (("transistors", ours), ("model", theirs)):
        if not -1.5 * step < response[0] < -0.5 * step:
            raise WaveError(f"the {name}' first sample after the step is {response[0] * 1e12:.1f} ps, "
                            f"not near -{step * 1e12:.0f} ps")
    peak = float(np.max(np.abs(ours - theirs))) / step
    moved = np.nonzero(np.abs(ours - ours[0]) >= STEP_CHANGE)[0]
    if moved.size == 0:
        raise WaveError(f"the transistors' response never moves {STEP_CHANGE * 1e12:.0f} ps from the step")
    index = moved[0]
    change = float(abs(ours[index] - ours[0]))
    first = float(abs(ours[index] - theirs[index])) / change
    return max(peak, first), peak, first


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def loop_gain(ratio, kt, icp, capacitance):
    """beta = N x K_T x Icp / C, the share of the phase error corrected a cycle."""
    return ratio * kt * icp / capacitance

