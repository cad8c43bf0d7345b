# ----------------------------------------------------------------------------
# loopmeasure.py    bandwidth, peaking, relock and cold-start measures
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

REF_PERIOD   = 20e-9
SETTLE_LIMIT = 40e-12    # injected-cycle period error
SETTLE_RUN   = 16        # cycles it must stay within the limit


class MeasureError(ValueError):
    pass


class NoLock(MeasureError):
    """The loop did not lock within the run: an outcome of the loop, which the
    rows judge, unlike a log that cannot be read."""


# ----------------------------------------------------------------------------
# Model logs
# ----------------------------------------------------------------------------

LOOP_COLUMNS = ("cycle", "lock", "vctrl", "phase_err", "period_err", "band", "trim", "icp", "calfail")
TONE_COLUMNS = ("cycle", "ref_period", "ring_period", "vctrl", "phase_err")


def read_log(path, columns):
    """A model log as {column: array} and its marks as [(name, cycle)].

    Every line is a comment, a mark or a row of the given columns; the log must
    end with the testbench's end mark, so a run cut short fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no model log at {path}: {error.strerror}") from None
    rows, marks = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "mark":
            if len(words) != 3 or not words[2].isdigit():
                raise MeasureError(f"{path} line {number}: a mark is 'mark NAME CYCLE': {line}")
            marks.append((words[1], int(words[2])))
            continue
        if len(words) != len(columns):
            raise MeasureError(f"{path} line {number}: {len(words)} fields, not {len(columns)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number}: a field is not a number: {line}") from None
    if not marks or marks[-1][0] != "end":
        raise MeasureError(f"{path} has no end mark, so the run did not finish")
    if not rows:
        raise MeasureError(f"{path} has no rows")
    data = np.array(rows)
    cycles = data[:, 0]
    if np.any(np.diff(cycles) != 1):
        raise MeasureError(f"{path}: the rows are not one a reference cycle")
    return {name: data[:, index] for index, name in enumerate(columns)}, marks


def segment(log, marks, name, occurrence=0):
    """Rows from the given mark up to the next mark, and the mark's cycle."""
    found = [index for index, (mark, _) in enumerate(marks) if mark == name]
    if len(found) <= occurrence:
        raise MeasureError(f"no mark {name} number {occurrence + 1}")
    index = found[occurrence]
    start, stop = marks[index][1], marks[index + 1][1]
    inside = (log["cycle"] >= start) & (log["cycle"] < stop)
    return {column: values[inside] for column, values in log.items()}, start


# ----------------------------------------------------------------------------
# Relock and cold start
# ----------------------------------------------------------------------------

def settled_from(errors, limit=SETTLE_LIMIT, run=SETTLE_RUN):
    """Index of the first sample from which the next run samples all lie within
    limit. A sample that is not a number (no injected cycle) never counts."""
    errors = np.asarray(errors, dtype=float)
    inside = np.isfinite(errors) & (np.abs(np.nan_to_num(errors, nan=np.inf)) <= limit)
    count = 0
    for index, good in enumerate(inside):
        count = count + 1 if good else 0
        if count == run:
            return index + 1 - run
    return None


def lock_rise(lock):
    """Index of LOCK's last rise; LOCK must rise and be high at the end."""
    lock = np.asarray(lock) > 0.5
    if lock.size == 0:
        raise MeasureError("no LOCK samples")
    if not lock[-1]:
        raise NoLock("LOCK is not high at the end of the run")
    if lock[0]:
        raise MeasureError("LOCK is already high at the start of the run")
    return int(np.nonzero(~lock[:-1] & lock[1:])[0][-1] + 1)


def lock_events(rows, start):
    """Reference cycles from start to settling (the period error within the
    limit from then on for the run) and to LOCK's rise."""
    settled = settled_from(rows["period_err"])
    if settled is None:
        raise NoLock(f"the period error never stays within {SETTLE_LIMIT * 1e12:.0f} ps "
                     f"for {SETTLE_RUN} cycles")
    rise = lock_rise(rows["lock"])
    return int(rows["cycle"][settled] - start), int(rows["cycle"][rise] - start)


def cycles_to_lock(rows, start):
    """Reference cycles from start to the later of LOCK's rise and settling."""
    return max(lock_events(rows, start))


# ----------------------------------------------------------------------------
# Tone response
# ----------------------------------------------------------------------------

def tone_gain(reference, ring, frequency, period=REF_PERIOD):
    """Gain at the tone of ring against reference, both sampled once a reference
    cycle over a whole number of the tone's periods."""
    reference = np.asarray(reference, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if reference.shape != ring.shape or reference.size < 8:
        raise MeasureError("reference and ring must be equal sequences of eight samples or more")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(ring))):
        raise MeasureError("a sample is not a number")
    tones = reference.size * frequency * period
    if abs(tones - round(tones)) > 1e-6 or round(tones) < 1:
        raise MeasureError(f"{tones:.4f} periods of the tone in the window, not a whole number")
    phase = np.exp(-2j * np.pi * frequency * period * np.arange(reference.size))
    drive = abs(np.sum((reference - reference.mean()) * phase))
    if drive == 0:
        raise MeasureError("the reference holds no tone")
    return float(abs(np.sum((ring - ring.mean()) * phase)) / drive)


def bandwidth(frequencies, gains):
    """-3 dB frequency by log-log interpolation at the first fall below it."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.shape != gains.shape or frequencies.size < 2:
        raise MeasureError("two tones or more are needed")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("tones must rise in frequency")
    if np.any(gains <= 0) or not np.all(np.isfinite(gains)):
        raise MeasureError("gains must be positive")
    level = 1 / math.sqrt(2)
    if gains[0] < level:
        raise MeasureError(f"already below -3 dB at the lowest tone, {frequencies[0]:.4g} Hz")
    below = np.nonzero(gains < level)[0]
    if below.size == 0:
        raise MeasureError(f"still above -3 dB at the highest tone, {frequencies[-1]:.4g} Hz")
    k = below[0]
    x0, x1 = np.log(frequencies[k - 1]), np.log(frequencies[k])
    y0, y1 = np.log(gains[k - 1]), np.log(gains[k])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def peaking_db(gains):
    """Largest gain of the response in dB. In lock the ring's mean period
    follows the reference's exactly, so the response starts from a gain of one
    at DC and the peaking is never below 0 dB."""
    gains = np.asarray(gains, dtype=float)
    if gains.size == 0 or np.any(gains <= 0) or not np.all(np.isfinite(gains)):
        raise MeasureError("gains must be positive numbers")
    return float(20 * np.log10(max(1.0, np.max(gains))))


def tone_plan(frequencies, settle, window, period=REF_PERIOD):
    """Cycles run at each tone: settle, then the shortest whole number of the
    tone's periods that covers window."""
    plan = []
    for frequency in frequencies:
        per_tone = 1 / (frequency * period)
        if abs(per_tone - round(per_tone)) > 1e-9:
            raise MeasureError(f"{frequency:.6g} Hz is not a whole number of reference cycles a period")
        per_tone = int(round(per_tone))
        plan.append((frequency, settle, per_tone * math.ceil(window / per_tone)))
    return plan


def tone_gains(log, marks, ratio, plan, period=REF_PERIOD):
    """Gain of the ring's period, times ratio, against the reference period at each tone."""
    gains = []
    for index, (frequency, settle, window) in enumerate(plan):
        rows, _ = segment(log, marks, f"tone_{index}")
        if rows["cycle"].size < settle + window:
            raise MeasureError(f"tone {index}: {rows['cycle'].size} cycles, not {settle + window}")
        # each row holds the period that ended at its edge and the ring cycles inside it
        reference = rows["ref_period"][settle:settle + window]
        ring = ratio * rows["ring_period"][settle + 1:settle + window + 1]
        if ring.size < window:
            raise MeasureError(f"tone {index}: the log ends before the window does")
        gains.append(tone_gain(reference, ring, frequency, period))
    return np.array(gains)


# ----------------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------------

def step_overshoot(errors, settled):
    """Overshoot of a phase step's detector errors, as a share of the step.

    The step is the first error less the mean of the last `settled`; the
    overshoot is the furthest excursion past that mean on the other side of
    the step, 0 where the errors never cross it."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or settled < 1 or errors.size < settled + 2:
        raise MeasureError(f"{errors.size} errors are too few for a step settled over {settled}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a detector error of the step is not a number")
    final = errors[-settled:].mean()
    step = errors[0] - final
    if step == 0:
        raise MeasureError("the errors show no step")
    past = -(errors - final) / step
    return max(0.0, float(past.max()))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def beta(ratio, slope, current, capacitance):
    """Loop gain a reference cycle: N K_T Icp / C, with K_T the fall of one
    output period a volt."""
    if not (capacitance > 0 and current > 0):
        raise MeasureError("current and capacitance must be positive")
    if not slope < 0:
        raise MeasureError("the period must fall as VCTRL rises")
    return ratio * -slope * current / capacitance


def first_order_bandwidth(gain, period=REF_PERIOD):
    """-3 dB frequency of the sampled first-order loop with loop gain a cycle gain."""
    if not 0 < gain < 2 / (1 + math.sqrt(2)):
        raise MeasureError(f"no -3 dB point below half the reference rate at a gain of {gain}")
    cosine = (2 - 2 * gain - gain * gain) / (2 * (1 - gain))
    return math.acos(cosine) / (2 * math.pi * period)
