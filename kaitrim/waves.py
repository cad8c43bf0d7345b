# ----------------------------------------------------------------------------
# waves.py    edge times, periods and duty from ngspice tables
# ----------------------------------------------------------------------------

import numpy as np


class WaveError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"no table at {path}: {error.strerror}") from None
    if len(header) < 2:
        raise WaveError(f"{path}: no vector names on the first line")
    if not rows:
        raise WaveError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: the table holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: the first column does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise WaveError(f"no vector {name}; the table has {', '.join(sorted(table))}")
    return table[key]


# ----------------------------------------------------------------------------
# Windowed integrals
# ----------------------------------------------------------------------------

def integral(time, value, start, stop):
    """Trapezoid integral of value from start to stop, both ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise WaveError("time and value must be equal vectors of two points or more")
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))


def mean(time, value, start, stop):
    """Time average of value from start to stop."""
    return integral(time, value, start, stop) / (stop - start)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated, rising or falling."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be rise or fall, not {edge}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal vectors of two points or more")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveError("fewer than two edges, so no period")
    return np.diff(edges)


def duty_cycles(time, value, level):
    """High time over period for each whole cycle, rising edge to rising edge."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2 or falls.size < 1:
        raise WaveError("too few edges for a duty cycle")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise WaveError(f"{inside.size} falling edges in the cycle from {start:.4g} s")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)


def worst(values, target):
    """The value farthest from target, with its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveError("no values to choose a worst from")
    return float(values[np.argmax(np.abs(values - target))])
