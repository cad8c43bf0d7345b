# ----------------------------------------------------------------------------
# pump.py    charge pump figures from loop filter voltages
# ----------------------------------------------------------------------------

import numpy as np


class PumpError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Charge and current
# ----------------------------------------------------------------------------

def cycle_charge(time, vctrl, samples, capacitance):
    """Mean charge a reference cycle, from VCTRL sampled between PFD pulses."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if time.shape != vctrl.shape or time.size < 2:
        raise PumpError("time and VCTRL must be equal vectors of two points or more")
    if samples.size < 2:
        raise PumpError("two sample times or more are needed for a cycle")
    if np.any(np.diff(samples) <= 0):
        raise PumpError("sample times must increase")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise PumpError("a sample time lies outside the simulated span")
    if not capacitance > 0:
        raise PumpError(f"capacitance must be positive, not {capacitance}")
    values = np.interp(samples, time, vctrl)
    return capacitance * (values[-1] - values[0]) / (samples.size - 1)


def currents(charge_early, charge_even, charge_late, step):
    """UP and DN currents from the charge with FB step early, even and step late."""
    if not step > 0:
        raise PumpError(f"offset step must be positive, not {step}")
    up = (charge_late - charge_even) / step
    down = (charge_even - charge_early) / step
    if not (up > 0 and down > 0):
        raise PumpError(f"charge does not grow with UP and fall with DN (UP {up:.3g} A, DN {down:.3g} A)")
    return up, down


def mismatch_pct(up, down):
    """UP less DN as a share of their mean."""
    if not (up > 0 and down > 0):
        raise PumpError("currents must be positive")
    return 100.0 * (up - down) / (0.5 * (up + down))


def copy_ratio(up, down, unit, code):
    """Mean of UP and DN over code units of the delay line's copy, 1 for a
    pump whose unit is exactly the copy."""
    if not (up > 0 and down > 0 and unit > 0):
        raise PumpError("currents and the copy must be positive")
    if code <= 0:
        raise PumpError(f"ICP code must be positive, not {code}")
    return 0.5 * (up + down) / (code * unit)


def spread_pct(values):
    """Largest over smallest of positive values, less one, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(values > 0):
        raise PumpError("a spread needs two positive values or more")
    return 100.0 * (values.max() / values.min() - 1.0)


def trim_step_pct(trimmed, untrimmed, code):
    """Added current a trim step as a share of the untrimmed current."""
    if code == 0 or not untrimmed > 0:
        raise PumpError("trim step needs a nonzero code and a positive current")
    return 100.0 * (trimmed / untrimmed - 1.0) / abs(code)


def equilibrium_offset(charge_early, charge_even, charge_late, step):
    """REF's edge less FB's at which the net charge a cycle is zero.

    The charges are taken with FB step early, even with REF, and step late."""
    if not step > 0:
        raise PumpError(f"offset step must be positive, not {step}")
    points = [(-step, charge_early), (0.0, charge_even), (step, charge_late)]
    for (d0, q0), (d1, q1) in zip(points[:-1], points[1:]):
        if q0 == 0.0:
            return -d0
        if q0 < 0.0 < q1 or q1 < 0.0 < q0:
            delay = d0 - q0 * (d1 - d0) / (q1 - q0)
            return -delay
    if charge_late == 0.0:
        return -step
    raise PumpError("the net charge keeps one sign over the offsets, so no equilibrium lies between them")


# ----------------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------------

def settle_time(time, value, target, band, start):
    """Time from start until value stays within band of target to the end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise PumpError("time and value must be equal vectors of two points or more")
    after = time >= start
    if not np.any(after) or start < time[0]:
        raise PumpError("the start lies outside the simulated span")
    error = np.abs(value[after] - target)
    if error[-1] > band:
        raise PumpError(f"still {error[-1] * 1e3:.1f} mV from the target at the end")
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    t = time[after]
    e = error
    # interpolate the last crossing into the band
    t0, t1, e0, e1 = t[last], t[last + 1], e[last], e[last + 1]
    return t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - start


# ----------------------------------------------------------------------------
# Standby exit
# ----------------------------------------------------------------------------

def up_share_pct(exit_even, exit_late, steady_even, steady_late):
    """UP charge of a cycle after standby as a share of the steady one.

    Each pair is the charge of the same cycle with FB even with REF and one
    step late, so their difference is the UP current over that step."""
    steady = steady_late - steady_even
    if not steady > 0:
        raise PumpError(f"the steady lanes show no UP charge ({steady:.3g} C)")
    return 100.0 * (exit_late - exit_even) / steady


def enable_time(time, current, reference, start, share=0.9):
    """Time from start until current stays at or above share of reference."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if time.shape != current.shape or time.shape != reference.shape or time.size < 2:
        raise PumpError("time, current and reference must be equal vectors of two points or more")
    if not (time[0] <= start < time[-1]):
        raise PumpError("the start lies outside the simulated span")
    after = time >= start
    if not np.all(reference[after] > 0):
        raise PumpError("the reference current is not positive after the start")
    low = np.nonzero(after & (current < share * reference))[0]
    if low.size == 0:
        return 0.0
    last = low[-1]
    if last == time.size - 1:
        raise PumpError(f"the current is below {100 * share:.0f}% of the reference at the end")
    # interpolate the last crossing
    t0, t1 = time[last], time[last + 1]
    m0 = current[last] - share * reference[last]
    m1 = current[last + 1] - share * reference[last + 1]
    return float(t0 + (t1 - t0) * (-m0) / (m1 - m0) - start)
