# ----------------------------------------------------------------------------
# fit.py    block runs and the model's parameter fit
# ----------------------------------------------------------------------------

import itertools
import json
import math
import re
from pathlib import Path

import numpy as np

from kaitrim import shared, spice, waves


class FitError(ValueError):
    pass


BANDS       = tuple(range(8))
GRID        = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.275, 1.35)
SHAPE_BAND  = 4              # run at every GRID point
MAPPED      = (0.5, 0.9, 1.35)  # the other bands' points
SHAPE_LIMIT = 0.01           # largest miss of a band against the shared shape
SETTLE      = 3              # ring cycles dropped after the start
CYCLES      = 3              # whole ring cycles measured
SLOWEST     = 1.6            # longest period at a corner against the typical
MARGIN      = 1.2            # other bands' runs against the shape band's period
STEPS       = 80             # largest time step, a fraction of the typical period
WIRE        = "20f"
# FB less REFD of the detector events in the pump charge run (section below)
KICK_OFFSETS = (-300e-12, -150e-12, -100e-12, -70e-12, -40e-12, -20e-12, -10e-12, 0.0,
                10e-12, 20e-12, 40e-12, 70e-12, 100e-12, 150e-12, 300e-12)

KIT = spice.DRIVER_CELLS + ("sky130_fd_sc_hd__buf_2",)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

NAMES = (
    ["vdd", "vmid", "vhi", "vlo", "t_bias_en", "t_pump_en", "c_filter", "icp_up", "icp_dn",
     "trim_step", "leak", "pfd_reset", "pfd_skew", "bb_skew", "mux_skew", "mux_delay", "clock_to_q",
     "line_lag", "kick_units_lo", "kick_units_hi"]
    + [f"kick_{name}{index}" for name in ("d", "lo", "hi") for index in range(len(KICK_OFFSETS))]
    + [f"band{band}_c{order}" for band in BANDS for order in range(3)]
    + ["vctrl_min", "vctrl_max", "cmp_off_hi", "cmp_off_mid", "cmp_off_lo"]
    + [f"icp_weight{bit}" for bit in range(5)]
    + [f"grid_v{index}" for index in range(len(GRID))]
    + [f"band{band}_t{index}" for band in BANDS for index in range(len(GRID))]
    + [f"icp_scale{index}" for index in range(len(GRID))]
)


def write_params(path, params, notes=()):
    """One 'name value' line a parameter, in the order of NAMES."""
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    extra = [name for name in params if name not in NAMES]
    if extra:
        raise FitError(f"not model parameters: {', '.join(extra)}")
    lines = [f"# {note}" for note in notes]
    for name in NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise FitError(f"{name} is {value}")
        lines.append(f"{name:<14} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def read_params(path):
    """The parameter file as a dict; every name must be known, set once and numeric."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"no parameter file at {path}: {error.strerror}") from None
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or not NUMBER.match(words[1]):
            raise FitError(f"{path} line {number} is not 'name value': {line.strip()}")
        name, value = words
        if name not in NAMES:
            raise FitError(f"{path} line {number} names no parameter: {name}")
        if name in params:
            raise FitError(f"{path} line {number} sets {name} again")
        params[name] = float(value)
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise FitError(f"{path} has no {', '.join(missing)}")
    return params


# ----------------------------------------------------------------------------
# Ring period fit
# ----------------------------------------------------------------------------

# The period has a knee near 0.65 V, where the floor current takes over from
# the V-to-I, so a quadratic in VCTRL misses K_T by up to 20% inside the
# window. Every band switches capacitance on the same starved stages, so its
# period is an affine map of one shared shape: one band is run at every grid
# point, each other band at three, and the model interpolates the table.

def shape_table(periods, grid=GRID, shape_band=SHAPE_BAND, mapped=MAPPED, bands=BANDS):
    """Period of every band at every grid point, and the largest miss of a band's
    middle point against its map, as a share of its period.

    periods holds {(band, vctrl): s} for the shape band at every grid point and
    for the other bands at the mapped points."""
    try:
        shape = np.array([periods[(shape_band, vctrl)] for vctrl in grid])
    except KeyError as missing:
        raise FitError(f"no ring period at {missing}") from None
    check_falls(grid, shape, f"band {shape_band}")
    table, worst = {shape_band: shape}, 0.0
    for band in bands:
        if band == shape_band:
            continue
        try:
            measured = np.array([periods[(band, vctrl)] for vctrl in mapped])
        except KeyError as missing:
            raise FitError(f"no ring period at {missing}") from None
        basis = np.interp(mapped, grid, shape)
        slope, offset = np.polyfit(basis, measured, 1)
        if not slope > 0:
            raise FitError(f"band {band} does not follow the shape of band {shape_band}")
        miss = float(np.max(np.abs(offset + slope * basis - measured) / measured))
        if miss > SHAPE_LIMIT:
            raise FitError(f"band {band} misses the shared shape by {miss * 100:.2f}%")
        worst = max(worst, miss)
        table[band] = offset + slope * shape
        check_falls(grid, table[band], f"band {band}")
    return table, worst


def check_falls(voltages, periods, name):
    if not np.all(np.isfinite(periods)) or np.any(np.asarray(periods) <= 0):
        raise FitError(f"{name}: periods must be positive")
    if np.any(np.diff(periods) >= 0):
        raise FitError(f"{name}: the period does not fall as VCTRL rises")


def pchip_slopes(voltages, periods):
    """Slopes at the points of a monotone piecewise cubic (Fritsch and Carlson),
    as the model computes them."""
    x = np.asarray(voltages, dtype=float)
    y = np.asarray(periods, dtype=float)
    if x.size < 3 or x.shape != y.shape or np.any(np.diff(x) <= 0):
        raise FitError("three points or more with rising voltages are needed")
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    for end, step, other, near, far in ((0, h[0], h[1], delta[0], delta[1]),
                                        (-1, h[-1], h[-2], delta[-1], delta[-2])):
        value = ((2 * step + other) * near - step * far) / (step + other)
        if value * near <= 0:
            value = 0.0
        elif near * far <= 0 and abs(value) > abs(3 * near):
            value = 3 * near
        slopes[end] = value
    return slopes


def pchip(voltages, periods, vctrl, derivative=False):
    """Period, or its slope, of the monotone cubic at vctrl, clamped to the grid."""
    x = np.asarray(voltages, dtype=float)
    y = np.asarray(periods, dtype=float)
    slopes = pchip_slopes(x, y)
    v = min(max(float(vctrl), x[0]), x[-1])
    k = int(np.clip(np.searchsorted(x, v) - 1, 0, x.size - 2))
    h = x[k + 1] - x[k]
    t = (v - x[k]) / h
    if derivative:
        return float((6 * t * t - 6 * t) / h * y[k] + (3 * t * t - 4 * t + 1) * slopes[k]
                     + (-6 * t * t + 6 * t) / h * y[k + 1] + (3 * t * t - 2 * t) * slopes[k + 1])
    return float((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h * slopes[k]
                 + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h * slopes[k + 1])


def fitted_lock(params, ratio, ref_period):
    """Band and VCTRL at which the fitted ring runs at ratio x the reference.

    Of the bands that reach the target inside the window, the one whose lock
    voltage lies nearest VMID is taken."""
    target = ref_period / ratio
    grid = [params[f"grid_v{index}"] for index in range(sum(1 for k in params if k.startswith("grid_v")))]
    low, high, middle = params["vlo"], params["vhi"], params["vmid"]
    found = []
    for band in BANDS:
        periods = [params[f"band{band}_t{index}"] for index in range(len(GRID))]
        slow, fast = pchip(grid, periods, low), pchip(grid, periods, high)
        if not fast <= target <= slow:
            continue
        # the period falls as VCTRL rises
        below, above = low, high
        for _ in range(40):
            vctrl = 0.5 * (below + above)
            if pchip(grid, periods, vctrl) > target:
                below = vctrl
            else:
                above = vctrl
        found.append((abs(vctrl - middle), band, vctrl))
    if not found:
        raise FitError(f"no fitted band reaches {1e-6 / target:.0f} MHz between "
                       f"{low:.3f} and {high:.3f} V")
    _, band, vctrl = min(found)
    return band, vctrl


def fit_band(voltages, periods, vmid):
    """Period against VCTRL as c0 + c1 (v - vmid) + c2 (v - vmid)^2, least squares.

    These are the parameter file's plain form, kept beside the table."""
    voltages = np.asarray(voltages, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if voltages.shape != periods.shape or voltages.size < 4:
        raise FitError("four points or more are needed for a quadratic with a residual")
    order = np.argsort(voltages)
    voltages, periods = voltages[order], periods[order]
    if np.any(np.diff(voltages) <= 0):
        raise FitError("voltages must differ")
    check_falls(voltages, periods, "the band")
    c2, c1, c0 = np.polyfit(voltages - vmid, periods, 2)
    return float(c0), float(c1), float(c2)


class TooFewEdges(FitError):
    pass


def mean_period(time, out, vdd):
    """Mean OUT period over the whole cycles after SETTLE."""
    rises = waves.crossings(time, out, vdd / 2, "rise")
    if rises.size < SETTLE + CYCLES + 1:
        raise TooFewEdges(f"{rises.size} rising edges on OUT, need {SETTLE + CYCLES + 1}")
    # the same cycles in every run, however long, since the period still
    # drifts by a few tenths of a percent over the first twenty
    rises = rises[SETTLE:SETTLE + CYCLES + 1]
    return float((rises[-1] - rises[0]) / (rises.size - 1))


# ----------------------------------------------------------------------------
# Ring runs
# ----------------------------------------------------------------------------

# Typical period of each band at 0.5 and 1.3 V, from ring runs at the typical
# corner. It sets each run's length and largest step.
PERIOD_TYPICAL = {
    0.50: (9.13e-9, 7.19e-9, 5.52e-9, 4.28e-9, 3.52e-9, 2.73e-9, 2.15e-9, 1.72e-9),
    1.30: (3.53e-9, 2.82e-9, 2.22e-9, 1.77e-9, 1.50e-9, 1.23e-9, 1.03e-9, 0.90e-9),
}
START     = 2e-9         # the REF edge that starts the ring


def typical_period(band, vctrl):
    low, high = PERIOD_TYPICAL[0.50][band], PERIOD_TYPICAL[1.30][band]
    share = (vctrl - 0.50) / 0.80
    return low * (high / low) ** share


def ring_name(band, vctrl):
    return f"ring_b{band}_v{int(round(vctrl * 1000)):04d}"


def band_bits(band):
    return [(band >> shift) & 1 for shift in (2, 1, 0)]


def ring_netlist():
    """Ring of delay_line and injection_mux, a second mux on DLO as the arbiter's leg."""
    return "\n".join([
        "VDD  VDD  0 {vdd}",
        "VSS  VSS  0 0",
        "VEN  EN   0 {vdd}",
        "VSQ  SELREQ 0 0",
        "VFB  FBEN 0 0",
        "VB2  BAND2 0 0",
        "VB1  BAND1 0 0",
        "VB0  BAND0 0 0",
        "VCT  VCTRL 0 0.9",
        "",
        "* reset released at 1 ns, one REF edge at 2 ns, then REF held high",
        "VRS  RSTB_SRC 0 PWL(0 0 1n 0 1.05n {vdd})",
        "XRSB RSTB_SRC VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_2",
        spice.clock_driver("ref", "REF", 1e-6, duty=0.9, delay=START),
        "",
        "XBIAS VDD VSS EN IREF IFLOOR VMID VHI VLO bias",
        "XIREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        "XICOPY ICOPY ICOPY VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=16",
        "XDL   VDD VSS EN OUT DLO VCTRL IFLOOR BAND2 BAND1 BAND0 WINB ICOPY delay_line",
        "XMUX  VDD VSS RSTB REF DLO SELREQ FBEN OUT FB REFD WINB injection_mux",
        "XLEG  VDD VSS RSTB REF DLO SELREQ FBEN OUTLEG FBLEG REFDLEG WINB injection_mux",
        "",
        *[f"CW{net} {net} VSS {WIRE}" for net in ("OUT", "DLO", "FB", "REFD", "IFLOOR", "ICOPY", "VMID", "VHI", "VLO")],
    ])


def ring_control(runs, vdd, lengths=None):
    """Every run as long as lengths gives for it, in typical periods, or
    SLOWEST of them."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for band, vctrl in runs:
        typical = typical_period(band, vctrl)
        length = SLOWEST if lengths is None else lengths[(band, vctrl)]
        stop = START + (SETTLE + CYCLES + 1) * length * typical
        lines += [f"alter VB{2 - index} dc = {vdd * bit:.4g}" for index, bit in enumerate(band_bits(band))]
        lines += [
            f"alter VCT dc = {vctrl:.4g}",
            spice.tran(5e-12, stop, typical / STEPS),
            f"wrdata {ring_name(band, vctrl)}.txt v(OUT)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def ring_periods(folder, vdd, runs, name="ring", lengths=None):
    """Mean ring period of every (band, vctrl) run, {(band, vctrl): s}, and
    the runs that ended with too few edges."""
    folder = Path(folder)
    deck = "\n".join([
        spice.preamble("model fit: delay_line and injection_mux ring", kit=KIT),
        ring_netlist(),
        "",
        ring_control(runs, vdd, lengths),
    ])
    spice.run(deck, name, folder)
    periods, short = {}, []
    for band, vctrl in runs:
        table = waves.read_wrdata(folder / f"{ring_name(band, vctrl)}.txt")
        try:
            periods[(band, vctrl)] = mean_period(waves.column(table, "time"), waves.column(table, "v(out)"), vdd)
        except TooFewEdges:
            short.append((band, vctrl))
        except FitError as error:
            raise FitError(f"band {band} at {vctrl} V: {error}") from None
    return periods, short


def sized_lengths(shape, runs, margin=MARGIN):
    """Length of each run in typical periods, from the shape band's period at
    the same VCTRL against its typical one.

    At a corner every band slows by nearly the same share at a given VCTRL
    (within 3% at ss_125C_1v71 and ff_n40C_1v89), while VCTRL alone moves it
    from 0.7 to 1.4, so one band's runs size the others'."""
    lengths = {}
    for band, vctrl in runs:
        try:
            measured = shape[(SHAPE_BAND, vctrl)]
        except KeyError:
            raise FitError(f"no shape band run at {vctrl} V to size band {band}") from None
        if not measured > 0:
            raise FitError(f"shape band period at {vctrl} V is {measured}")
        lengths[(band, vctrl)] = margin * measured / typical_period(SHAPE_BAND, vctrl)
    return lengths


def all_ring_periods(folder, vdd):
    """The shape band at every grid point, each run long enough for the
    slowest corner, then the other bands sized from it. A run that still ends
    short runs once more at the slowest corner's length."""
    shape_runs = [(SHAPE_BAND, vctrl) for vctrl in GRID]
    periods, short = ring_periods(folder, vdd, shape_runs, "ring_shape")
    if short:
        raise FitError(f"too few ring edges in {short} at {SLOWEST} typical periods a cycle")
    others = [run for run in ring_runs() if run[0] != SHAPE_BAND]
    sized, short = ring_periods(folder, vdd, others, "ring", sized_lengths(periods, others))
    periods.update(sized)
    if short:
        again, still = ring_periods(folder, vdd, short, "ring_longer")
        if still:
            raise FitError(f"too few ring edges in {still} at {SLOWEST} typical periods a cycle")
        periods.update(again)
    return periods


# ----------------------------------------------------------------------------
# Ring period lag behind VCTRL
# ----------------------------------------------------------------------------

# The stage currents come from the V-to-I through bias nodes with their own
# RC, so the period follows a VCTRL step over about a reference cycle. The
# ring runs at the fitted N = 16 lock point, VCTRL steps down through a source
# resistance into the loop filter, and one time constant is fitted to the
# cycle periods after the step.
LAG_RATIO    = 16
LAG_REF      = 20e-9
LAG_STEP     = 0.03         # VCTRL step, V, centred on the lock point
LAG_AT       = 40e-9        # step after the ring starts, once its start has settled
LAG_AFTER    = 60e-9
LAG_SOURCE   = 50           # ohm into the loop filter
LAG_BEFORE   = 8            # whole cycles before the step that set the old period
LAG_CYCLES   = 20           # whole cycles after the step, at least
LAG_FLAT     = 0.1          # largest spread of the cycles before, a share of the step
LAG_MISS     = 0.1          # largest rms miss of the fit, a share of the step
LAG_RANGE    = (0.2e-9, 200e-9)


def lag_share(starts, ends, step_at, tau):
    """Mean over each cycle of the share of a step still to come: 1 before
    step_at, then exp(-(t - step_at) / tau)."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    first = np.maximum(starts, step_at)
    before = np.clip(np.minimum(ends, step_at) - starts, 0.0, None)
    after = np.where(ends > step_at,
                     tau * (np.exp(-(first - step_at) / tau) - np.exp(-(ends - step_at) / tau)), 0.0)
    return (before + after) / (ends - starts)


def lag_miss(starts, ends, periods, step_at, old, tau):
    """Final period and rms miss of a first-order approach from old, for one tau."""
    share = lag_share(starts, ends, step_at, tau)
    rest = 1.0 - share
    final = float(np.dot(rest, periods - old * share) / np.dot(rest, rest))
    miss = periods - (final * rest + old * share)
    return final, float(np.sqrt(np.mean(miss ** 2)))


def fit_lag(edges, step_at):
    """Time constant by which the ring period follows a step at step_at, from
    OUT's rising edges. Returns (tau, old period, new period, rms miss)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise FitError("the ring's edges must be finite and rising")
    starts, ends = edges[:-1], edges[1:]
    periods = ends - starts
    before = periods[ends <= step_at][-LAG_BEFORE:]
    after = ends > step_at
    if before.size < LAG_BEFORE:
        raise FitError(f"{before.size} whole ring cycles before the step, need {LAG_BEFORE}")
    if np.count_nonzero(starts >= step_at) < LAG_CYCLES:
        raise FitError(f"{np.count_nonzero(starts >= step_at)} whole ring cycles after the step, "
                       f"need {LAG_CYCLES}")
    old = float(before.mean())
    starts, ends, periods = starts[after], ends[after], periods[after]
    change = abs(float(np.mean(periods[-LAG_BEFORE:])) - old)
    if not change > 0 or np.ptp(before) > LAG_FLAT * change:
        raise FitError(f"the ring period moved {np.ptp(before) * 1e12:.3g} ps before a step of "
                       f"{change * 1e12:.3g} ps")

    # log grid, then golden section around its best point
    grid = np.geomspace(*LAG_RANGE, 120)
    misses = [lag_miss(starts, ends, periods, step_at, old, tau)[1] for tau in grid]
    best = int(np.argmin(misses))
    if best in (0, grid.size - 1):
        raise FitError(f"the best time constant lies at the end of the search, {grid[best]:.3g} s")
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if (lag_miss(starts, ends, periods, step_at, old, np.exp(left))[1]
                < lag_miss(starts, ends, periods, step_at, old, np.exp(right))[1]):
            high = right
        else:
            low = left
    tau = float(np.exp(0.5 * (low + high)))
    final, miss = lag_miss(starts, ends, periods, step_at, old, tau)
    if miss > LAG_MISS * abs(final - old):
        raise FitError(f"one time constant misses the period by {miss * 1e12:.3g} ps rms "
                       f"on a step of {abs(final - old) * 1e12:.3g} ps")
    return tau, old, final, miss


def lag_netlist(high, low, step_at):
    """The ring of ring_netlist with VCTRL on the loop filter, stepped from a
    source through LAG_SOURCE."""
    source = (f"VCT  VCTRL_SRC 0 PWL(0 {high:.4f} {step_at:.6g} {high:.4f} "
              f"{step_at + 50e-12:.6g} {low:.4f})")
    lines = [source if line.startswith("VCT ") else line for line in ring_netlist().splitlines()]
    return "\n".join(lines + [
        f"RCT  VCTRL_SRC VCTRL {LAG_SOURCE}",
        "XLF  VCTRL VSS loop_filter",
        f".ic v(VCTRL)={high:.4f}",
    ])


def ring_lag(folder, vdd, band, vctrl):
    """Lag of the ring period at band and vctrl, from one ring run with a VCTRL step."""
    folder = Path(folder)
    high, low = vctrl + 0.5 * LAG_STEP, vctrl - 0.5 * LAG_STEP
    step_at = START + LAG_AT
    stop = step_at + LAG_AFTER
    lines = [f"alter VB{2 - index} dc = {vdd * bit:.4g}" for index, bit in enumerate(band_bits(band))]
    deck = "\n".join([
        spice.preamble("model fit: ring period after a VCTRL step", kit=KIT),
        lag_netlist(high, low, step_at),
        "",
        ".control", "set wr_singlescale", "set wr_vecnames", *lines,
        spice.tran(5e-12, stop, typical_period(band, vctrl) / STEPS),
        "wrdata lag.txt v(OUT) v(VCTRL)",
        "quit", ".endc", ".end",
    ])
    spice.run(deck, "lag", folder)
    table = waves.read_wrdata(folder / "lag.txt")
    edges = waves.crossings(waves.column(table, "time"), waves.column(table, "v(out)"), vdd / 2, "rise")
    try:
        return fit_lag(edges, step_at)
    except FitError as error:
        raise FitError(f"lag run, band {band} at {vctrl:.3f} V: {error}") from None


# ----------------------------------------------------------------------------
# Detector and pump charge against phase error
# ----------------------------------------------------------------------------

# The pump's charge for a detector event is not its DC current times the
# difference of the UP and DN widths: near zero phase error each picosecond
# of error moves 1.4 to 2.1 times the DC current's charge, falling to 1.2 to
# 1.4 times at 150 ps (block runs at the N = 16 lock point, five corners).
# The detector and pump are run at the lock point with VCTRL held, REFD and
# FB offset by each of OFFSETS in turn, and the charge beyond what the model's
# own pulses would give from the DC currents is tabled against the offset at
# the pins, at two ICP codes, in coulombs.
KICK_CODES   = (3, 12)       # ICP codes that span the tracking and trim codes
KICK_FIRST   = 3e-9          # first REFD edge
KICK_SPACING = 4e-9          # the charge of an event settles within 1.2 ns
KICK_BEFORE  = 0.8e-9        # window of an event about its earlier edge
KICK_AFTER   = 3.0e-9
KICK_HIGH    = 1.5e-9        # REFD and FB pulse width
KICK_STEP    = 10e-12
KICK_SETTLED = 1e-6          # largest current at a window's ends, A


def kick_edges(offsets=KICK_OFFSETS):
    """REFD and FB source edges, one event every KICK_SPACING."""
    refd = [KICK_FIRST + index * KICK_SPACING for index in range(len(offsets))]
    return refd, [edge + offset for edge, offset in zip(refd, offsets)]


def pulsed(name, node, edges):
    """Pulses rising at edges from a PWL source through 50 ohm and two kit inverters."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6g} 0", f"{edge + 50e-12:.6g} {{vdd}}",
                   f"{edge + KICK_HIGH:.6g} {{vdd}}", f"{edge + KICK_HIGH + 50e-12:.6g} 0"]
    return spice.pwl_driver(name, node, points)


def kick_netlist(vctrl):
    """Bias, detector, pump and filter, VCTRL held at vctrl by a source that
    takes the pump's charge; REFD and FB from kit drivers."""
    refd, fb = kick_edges()
    return "\n".join([
        "VDD  VDD  0 {vdd}",
        "VSS  VSS  0 0",
        "VEN  EN   0 {vdd}",
        "VPRE PRESET 0 0",
        *[f"VICP{bit} ICP{bit} 0 0" for bit in range(5)],
        *[f"VTRIM{bit} TRIM{bit} 0 0" for bit in range(6)],
        "VRS  RSTB_SRC 0 PWL(0 0 1n 0 1.05n {vdd})",
        "XRSB RSTB_SRC VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_2",
        pulsed("REFD", "REFD", refd),
        pulsed("FB", "FB", fb),
        f"VHOLD VCTRL 0 {vctrl:.4f}",
        "",
        "XPFD  VDD VSS RSTB REFD FB UP UPB DN DNB pfd",
        "XBIAS VDD VSS EN IREF IFLOOR VMID VHI VLO bias",
        "XFLOOR IFLOOR IFLOOR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 mult=1 m=8",
        "XCP   VDD VSS EN UP UPB DN DNB IREF ICP4 ICP3 ICP2 ICP1 ICP0",
        "+     TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRESET VMID VCTRL charge_pump",
        "XLF   VCTRL VSS loop_filter",
        "",
        *[f"CW{net} {net} VSS {WIRE}" for net in ("REFD", "FB", "UP", "UPB", "DN", "DNB", "IREF",
                                                  "IFLOOR", "VMID", "VHI", "VLO")],
    ])


def kick_run(folder, vdd, vctrl):
    """One deck, a transient at each code of KICK_CODES; the tables by code."""
    stop = KICK_FIRST + len(KICK_OFFSETS) * KICK_SPACING
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in KICK_CODES:
        lines += [f"alter VICP{bit} dc = {vdd * ((code >> bit) & 1):.4g}" for bit in range(5)]
        lines += [spice.tran(2e-12, stop, KICK_STEP), f"wrdata kick{code}.txt i(VHOLD) v(REFD) v(FB)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    deck = "\n".join([
        spice.preamble("model fit: detector and pump charge against phase error", kit=KIT),
        kick_netlist(vctrl),
        "",
        *lines,
    ])
    spice.run(deck, "kick", folder)
    return {code: waves.read_wrdata(Path(folder) / f"kick{code}.txt") for code in KICK_CODES}


def event_charges(table, vdd):
    """FB less REFD at the pins, and the charge into VCTRL, of each event."""
    time = waves.column(table, "time")
    current = waves.column(table, "i(vhold)")
    level = vdd / 2
    refd_src, fb_src = kick_edges()
    refd_rises = waves.crossings(time, waves.column(table, "v(refd)"), level, "rise")
    fb_rises = waves.crossings(time, waves.column(table, "v(fb)"), level, "rise")
    offsets, charges = [], []
    for ref_at, fb_at in zip(refd_src, fb_src):
        refd = edge_near(refd_rises, ref_at, 0.3e-9)
        fb = edge_near(fb_rises, fb_at, 0.3e-9)
        start, stop = min(refd, fb) - KICK_BEFORE, min(refd, fb) + KICK_AFTER
        ends = np.interp([start, stop], time, current)
        if np.max(np.abs(ends)) > KICK_SETTLED:
            raise FitError(f"the pump still carries {np.max(np.abs(ends)) * 1e6:.3g} uA at the ends "
                           f"of the event at {ref_at * 1e9:.3g} ns")
        offsets.append(fb - refd)
        charges.append(waves.integral(time, current, start, stop))
    return np.array(offsets), np.array(charges)


def pulse_charge(offset, up, down, reset, skew):
    """Charge that the model's own detector and pump give for FB less REFD at
    the pins: UP from REFD, DN from FB, the later one skewed by pfd_skew, both
    cleared pfd_reset after both are high."""
    late = np.asarray(offset, dtype=float) - skew
    return up * (reset + np.maximum(late, 0.0)) - down * (reset + np.maximum(-late, 0.0))


def kick_tables(runs, vdd, params):
    """The charge beyond the model's own pulses at each code, on the pin
    offsets of the first code. Between the codes it is linear in the units
    (ss and ff, ICP 14 against 6 and 24: within 0.4 fC, where a charge a unit
    missed by up to 1.9 fC)."""
    grid, tables = None, {}
    for code, table in runs.items():
        units = icp_units(params, code)
        up, down = params["icp_up"] * units, params["icp_dn"] * units
        offsets, charges = event_charges(table, vdd)
        order = np.argsort(offsets)
        offsets, charges = offsets[order], charges[order]
        if np.any(np.diff(offsets) <= 0):
            raise FitError(f"two events at ICP {code} share a pin offset")
        if not np.all(np.diff(charges) > 0):
            raise FitError(f"the pump's charge at ICP {code} does not rise with FB's lag: "
                           + " ".join(f"{q * 1e15:.3g}" for q in charges) + " fC")
        extra = charges - pulse_charge(offsets, up, down, params["pfd_reset"], params["pfd_skew"])
        if grid is None:
            grid = offsets
        tables[code] = (units, np.interp(grid, offsets, extra))
    return grid, tables


def icp_units(params, code):
    """Units of the pump's unit current at an ICP code, from the fitted bit weights."""
    return sum(params[f"icp_weight{bit}"] for bit in range(5) if (code >> bit) & 1)


def kick_charge(params, offset, units):
    """The model's charge beyond the pulses at FB less REFD offset and ICP
    units: linear between table points and held beyond them, linear in the
    units through both codes and in proportion to the units below the lower."""
    grid = [params[f"kick_d{index}"] for index in range(len(KICK_OFFSETS))]
    low = float(np.interp(offset, grid, [params[f"kick_lo{index}"] for index in range(len(KICK_OFFSETS))]))
    high = float(np.interp(offset, grid, [params[f"kick_hi{index}"] for index in range(len(KICK_OFFSETS))]))
    below, above = params["kick_units_lo"], params["kick_units_hi"]
    if units < below:
        return low * units / below
    return low + (high - low) * (units - below) / (above - below)


def charge_gain(params, units, offset=0.0, span=10e-12):
    """Charge a second of phase error (A) of the model's detector and pump
    about offset, at ICP units of the unit at VMID (scale them by scale_at for
    another VCTRL): the pulses' DC currents and the charge beyond."""
    def charge(error):
        pulses = pulse_charge(error, params["icp_up"] * units, params["icp_dn"] * units,
                              params["pfd_reset"], params["pfd_skew"])
        return pulses + kick_charge(params, error, units)
    return (charge(offset + span) - charge(offset - span)) / (2 * span)


def kick_params(grid, tables):
    params = {f"kick_d{index}": float(value) for index, value in enumerate(grid)}
    for name, code in zip(("lo", "hi"), KICK_CODES):
        units, extra = tables[code]
        params[f"kick_units_{name}"] = float(units)
        params.update({f"kick_{name}{index}": float(value) for index, value in enumerate(extra)})
    return params


# ----------------------------------------------------------------------------
# Pump currents, trim and leakage at DC
# ----------------------------------------------------------------------------

ICP_BITS  = (1, 2, 4, 8, 16)
TRIM_CODE = 16           # ICP at which the trim is measured
TRIM_ENDS = (31, -32)
AC_FREQUENCY = 1e6


def pump_netlist():
    """Bias, delay line, pump and filter with static controls and VCTRL held by
    a source, wired as in the loop: the pump on the bias's IREF, and the delay
    line's copy of its starving current into a diode of the pump reference's
    size, through a sense source."""
    lines = [
        "VDD  VDD  0 {vdd}",
        "VSS  VSS  0 0",
        "VBEN BEN  0 {vdd}",
        "VEN  EN   0 {vdd}",
        "VPRE PRESET 0 0",
        "VUP  UP   0 0",
        "VUPB UPB  0 {vdd}",
        "VDN  DN   0 0",
        "VDNB DNB  0 {vdd}",
        *[f"VICP{bit} ICP{bit} 0 0" for bit in range(5)],
        *[f"VTRIM{bit} TRIM{bit} 0 0" for bit in range(6)],
        "VHOLD VCTRL 0 DC 0.9 AC 1",
        "",
        "XBIAS VDD VSS BEN IREF IFLOOR VMID VHI VLO bias",
        "VSBIAS IREF IREF_PIN 0",
        "XDL   VDD VSS BEN VSS DLO VCTRL IFLOOR VSS VSS VSS WINB ICOPY delay_line",
        "VSCOPY ICOPY ICOPY_D 0",
        "XCOPY ICOPY_D ICOPY_D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 mult=1 m=16",
        "XCP   VDD VSS EN UP UPB DN DNB IREF_PIN ICP4 ICP3 ICP2 ICP1 ICP0",
        "+     TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRESET VMID VCTRL charge_pump",
        "XLF   VCTRL VSS loop_filter",
        "",
        *[f"CW{net} {net} VSS {WIRE}" for net in ("IREF", "ICOPY", "IFLOOR", "VMID", "VHI", "VLO", "VCTRL",
                                                  "DLO", "WINB")],
    ]
    return "\n".join(lines)


def pump_cases():
    """Every DC case as (name, icp, trim, up, dn, en)."""
    cases = []
    for code in ICP_BITS:
        cases.append((f"up{code}", code, 0, 1, 0, 1))
        cases.append((f"dn{code}", code, 0, 0, 1, 1))
    cases.append(("trimup", TRIM_CODE, TRIM_ENDS[0], 1, 0, 1))
    cases.append(("trimdn", TRIM_CODE, TRIM_ENDS[1], 0, 1, 1))
    cases.append(("leak", TRIM_CODE, 0, 0, 0, 0))
    return cases


def pump_control(cases, vdd):
    lines = [".control", "op", "let vmid_dc = v(VMID)", "let vhi_dc = v(VHI)", "let vlo_dc = v(VLO)",
             "print vmid_dc vhi_dc vlo_dc", "alter VHOLD dc = vmid_dc",
             "op", "let icopy_mid = i(VSCOPY)", "let ibias_ref = i(VSBIAS)", "print icopy_mid ibias_ref"]
    for name, icp, trim, up, dn, en in cases:
        lines += [f"alter VICP{bit} dc = {vdd * ((icp >> bit) & 1):.4g}" for bit in range(5)]
        lines += [f"alter VTRIM{bit} dc = {vdd * (((trim & 0x3F) >> bit) & 1):.4g}" for bit in range(6)]
        lines += [
            f"alter VUP dc = {vdd * up:.4g}", f"alter VUPB dc = {vdd * (1 - up):.4g}",
            f"alter VDN dc = {vdd * dn:.4g}", f"alter VDNB dc = {vdd * (1 - dn):.4g}",
            f"alter VEN dc = {vdd * en:.4g}",
            "op",
            f"let i_{name} = i(VHOLD)",
            f"print i_{name}",
        ]
    # the last case leaves the steering off, as in standby
    lines += [f"ac lin 1 {AC_FREQUENCY:.4g} {AC_FREQUENCY:.4g}",
              f"let c_vctrl = abs(imag(i(VHOLD))) / (2 * pi * {AC_FREQUENCY:.4g})",
              "print c_vctrl"]

    # the delay line's copy across the grid, last since each op starts a new
    # plot and vmid_dc is gone after it
    for index, vctrl in enumerate(GRID):
        lines += [f"alter VHOLD dc = {vctrl:.4f}", "op", f"let icopy{index} = i(VSCOPY)", f"print icopy{index}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def printed(log, name):
    """The value that ngspice's print gave for name; fails when it is absent or not a number."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise FitError(f"{len(found)} printed values of {name} in the log, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FitError(f"{name} printed as {found[0]}") from None
    if not math.isfinite(value):
        raise FitError(f"{name} printed as {found[0]}")
    return value


def pump_levels(folder, vdd):
    """References, VCTRL's capacitance, and currents into VCTRL at VMID (A,
    positive charges VCTRL), by case name."""
    deck = "\n".join([
        spice.preamble("model fit: pump currents, trim and leakage at DC", kit=KIT),
        pump_netlist(),
        "",
        pump_control(pump_cases(), vdd),
    ])
    log = spice.run(deck, "pump", folder)
    names = ["vmid_dc", "vhi_dc", "vlo_dc", "c_vctrl", "icopy_mid", "ibias_ref"]
    names += [f"icopy{index}" for index in range(len(GRID))]
    levels = {name: printed(log, name) for name in names}
    levels.update({name: printed(log, f"i_{name}") for name, *_ in pump_cases()})
    return levels


# ----------------------------------------------------------------------------
# Enable times
# ----------------------------------------------------------------------------

ENABLE_AT   = 10e-9
ENABLE_STOP = 510e-9
ENABLE_STEP = 0.5e-9
VMID_BAND    = 5e-3


def enable_netlist(hold):
    """Two lanes of bias and pump, each output held at hold. The first enables
    the bias with UP held. The second enables the pump's steering alone and
    raises UP with it, as the detector may at the first reference edge after
    the release."""
    lines = [
        "VDD  VDD  0 {vdd}",
        "VSS  VSS  0 0",
        "VON  ON   0 {vdd}",
        "VOFF OFF  0 0",
        *[f"VICP{bit} ICP{bit} 0 {{vdd*{(TRIM_CODE >> bit) & 1}}}" for bit in range(5)],
        f"VEN_SRC EN_SRC 0 PWL(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 50e-12:.6g} {{vdd}})",
        "XENB EN_SRC VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2",
        "XENI EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_2",
    ]
    for lane, (bias_enable, pump_enable, up, upb) in enumerate((("EN", "ON", "ON", "OFF"), ("ON", "EN", "EN", "ENB"))):
        lines += [
            f"XBIAS{lane} VDD VSS {bias_enable} IREF{lane} IFLOOR{lane} VMID{lane} VHI{lane} VLO{lane} bias",
            f"XFLOOR{lane} IFLOOR{lane} IFLOOR{lane} VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 mult=1 m=8",
            f"XCP{lane} VDD VSS {pump_enable} {up} {upb} OFF ON IREF{lane} ICP4 ICP3 ICP2 ICP1 ICP0",
            f"+ OFF OFF OFF OFF OFF OFF OFF VMID{lane} OUT{lane} charge_pump",
            f"VHOLD{lane} OUT{lane} 0 {hold:.4f}",
            *[f"CW{net}{lane} {net}{lane} VSS {WIRE}" for net in ("IREF", "IFLOOR", "VMID", "VHI", "VLO", "OUT")],
        ]
    return "\n".join(lines)


def settle_after(time, value, start, final, band):
    """Time from start until value stays within band of final to the end of the run."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 3:
        raise FitError("time and value must be equal vectors of three points or more")
    if not time[0] <= start < time[-1]:
        raise FitError("the start lies outside the run")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= time.size - 2:
        raise FitError("still outside the band at the end of the run")
    return float(time[last + 1] - start)


def charge_delay(time, current, start, final):
    """Delay of a step to final that delivers the same charge as current from
    start to the end of the run.

    final is the pump's DC current at the same codes. A current still short of
    it at the end of the run counts what it lost up to there, whatever its size;
    only a current that never flows, or flows the wrong way, is refused."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 3 or not np.all(np.isfinite(current)):
        raise FitError("time and current must be equal finite vectors of three points or more")
    if not final > 0:
        raise FitError(f"the DC current {final:.3g} A is not positive")
    if not current[-1] > 0:
        raise FitError(f"the current ends at {current[-1]:.3g} A, not positive")
    missing = waves.integral(time, 1 - current / final, start, time[-1])
    return max(0.0, missing)


def enable_times(folder, vdd, hold, final):
    """Bias settling after EN, seen in the pump's current, and the pump's
    steering enable time, against final, the pump's DC current at the same
    codes with its output held at hold."""
    folder = Path(folder)
    deck = "\n".join([
        spice.preamble("model fit: bias and pump enable times", kit=KIT + ("sky130_fd_sc_hd__inv_2",)),
        enable_netlist(hold),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 50p {ENABLE_STOP:.6g} 0 {ENABLE_STEP:.3g}",
        "wrdata enable.txt v(EN) i(VHOLD0) i(VHOLD1) v(VMID0)",
        "quit",
        ".endc",
        ".end",
    ])
    spice.run(deck, "enable", folder)
    table = waves.read_wrdata(folder / "enable.txt")
    time = waves.column(table, "time")
    rises = waves.crossings(time, waves.column(table, "v(en)"), vdd / 2, "rise")
    if rises.size != 1:
        raise FitError(f"EN rose {rises.size} times, not once")
    # The pump at the fast corner gives half its current at once and the rest
    # over a few hundred ns, so each enable time is taken as the step delay
    # that loses the same charge, which is what the loop integrates.
    vmid = waves.column(table, "v(vmid0)")
    try:
        bias = max(charge_delay(time, waves.column(table, "i(vhold0)"), rises[0], final),
                   settle_after(time, vmid, rises[0], vmid[-1], VMID_BAND))
        pump = charge_delay(time, waves.column(table, "i(vhold1)"), rises[0], final)
    except FitError as error:
        raise FitError(f"enable run: {error}") from None
    return bias, pump


# ----------------------------------------------------------------------------
# Injection point: detector, mux and arbiter
# ----------------------------------------------------------------------------

INJECT_PERIOD = 20e-9
INJECT_RING   = 1.25e-9
INJECT_REF_AT = 3e-9
INJECT_STOP   = 4.8e-9
ARBITER_STOP  = 5.0e-9
INJECT_STEP   = 10e-12
INJECT_ICP    = 16
INJECT_BAND   = 4
RELEASE       = 1e-9
CLOCK_TO_Q    = 0.3e-9
ARBITER_SPAN  = 40e-12
ARBITER_STEPS = 5
EDGE_WINDOW   = 0.6e-9       # mux output after its input
PULSE_WINDOW  = 1.5e-9       # detector output after its input


def buffered(name, points):
    """A control from a PWL source through a kit buffer, levels as shares of VDD."""
    text = " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points)
    return [f"V{name} {name}_src VSS PWL({text})",
            f"X{name} {name}_src VSS VSS VDD VDD {name} sky130_fd_sc_hd__buf_2"]


def inject_netlist(shift, detector):
    """REF and an 800 MHz DLO, shift apart at their sources, into the mux and
    arbiter, and with detector also into the detector and pump, with the delay
    line's input on OUT. The arbiter's runs load OUT with kit inverters instead.

    The window opens a clock-to-Q after DLO's previous rise, as the counter's
    retiming flop does after OUT's edge of cycle N-1, and closes a clock-to-Q
    after the injected edge."""
    dlo_edge = INJECT_REF_AT + shift
    arm_on = dlo_edge - INJECT_RING + CLOCK_TO_Q
    arm_off = INJECT_REF_AT + CLOCK_TO_Q
    lines = [
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        spice.clock_driver("REF", "REF", INJECT_PERIOD, delay=INJECT_REF_AT),
        spice.clock_driver("DLO", "DLO", INJECT_RING, delay=dlo_edge - 2 * INJECT_RING),
        *buffered("RSTB", [(0, 0), (RELEASE, 0), (RELEASE + 50e-12, 1)]),
        *buffered("SELREQ", [(0, 1), (RELEASE + 0.2e-9, 1), (RELEASE + 0.25e-9, 0),
                             (arm_on, 0), (arm_on + 50e-12, 1), (arm_off, 1), (arm_off + 50e-12, 0)]),
        *buffered("FBEN", [(0, 0), (arm_on, 0), (arm_on + 50e-12, 1), (arm_off, 1), (arm_off + 50e-12, 0)]),
        # the delay line's window, low while open: shut through DLO's high phase
        # before REF, open 150 ps before REF and shut after the injected edge
        *buffered("WINB", [(0, 0), (INJECT_REF_AT - 0.6e-9, 0), (INJECT_REF_AT - 0.55e-9, 1),
                           (INJECT_REF_AT - 0.2e-9, 1), (INJECT_REF_AT - 0.15e-9, 0),
                           (arm_off, 0), (arm_off + 50e-12, 1)]),
        "",
        "XMUX  VDD VSS RSTB REF DLO SELREQ FBEN OUT FB REFD WINB injection_mux",
        "XBB   VDD VSS RSTB REF DLO SELREQ FBEN EARLY bang_bang",
        "XEARLY EARLY REF VSS VSS VDD VDD EARLY_Q sky130_fd_sc_hd__dfxtp_1",
    ]
    nets = ["REF", "DLO", "OUT", "FB", "REFD", "SELREQ", "FBEN", "RSTB", "EARLY"]
    if detector:
        lines += [
            "VEN EN  0 {vdd}",
            "VPRE PRESET 0 0",
            *[f"VICP{bit} ICP{bit} 0 {{vdd*{(INJECT_ICP >> bit) & 1}}}" for bit in range(5)],
            *[f"VTRIM{bit} TRIM{bit} 0 0" for bit in range(6)],
            *[f"VBAND{bit} BAND{bit} 0 {{vdd*{(INJECT_BAND >> bit) & 1}}}" for bit in range(3)],
            "XPFD  VDD VSS RSTB REFD FB UP UPB DN DNB pfd",
            "XBIAS VDD VSS EN IREF IFLOOR VMID VHI VLO bias",
            "XCP   VDD VSS EN UP UPB DN DNB IREF ICP4 ICP3 ICP2 ICP1 ICP0",
            "+     TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRESET VMID VCTRL charge_pump",
            "XLF   VCTRL VSS loop_filter",
            "XDL   VDD VSS EN OUT DLO_LINE VCTRL IFLOOR BAND2 BAND1 BAND0 WINB_LINE ICOPY delay_line",
            "XICOPY ICOPY ICOPY VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=16",
            ".ic v(VCTRL)=0.9",
        ]
        nets += ["UP", "UPB", "DN", "DNB", "IREF", "IFLOOR", "VMID", "VHI", "VLO", "VCTRL", "DLO_LINE",
                 "WINB_LINE", "ICOPY"]
    else:
        lines += [
            "XLDL OUT VSS VSS VDD VDD LDL sky130_fd_sc_hd__inv_8",
            "XLCN OUT VSS VSS VDD VDD LCN sky130_fd_sc_hd__inv_2",
            "XLFB FB  VSS VSS VDD VDD LFB sky130_fd_sc_hd__inv_2",
            "XLRD REFD VSS VSS VDD VDD LRD sky130_fd_sc_hd__inv_2",
        ]
    lines += ["", *[f"CW{net} {net} VSS {WIRE}" for net in nets]]
    return "\n".join(lines)


def inject_run(folder, name, shift, detector):
    vectors = "v(REF) v(DLO) v(OUT) v(EARLY)" + (" v(UP) v(DN)" if detector else "")
    kit = KIT + ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_8")
    deck = "\n".join([
        spice.preamble(f"model fit: injection point, DLO {shift * 1e12:+.2f} ps", kit=kit),
        inject_netlist(shift, detector),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {INJECT_STOP if detector else ARBITER_STOP:.6g} 0 {INJECT_STEP:.3g}",
        f"wrdata {name}.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ])
    spice.run(deck, name, folder)
    return waves.read_wrdata(Path(folder) / f"{name}.txt")


def edge_near(edges, target, limit):
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise FitError("no edges")
    index = int(np.argmin(np.abs(edges - target)))
    if abs(edges[index] - target) > limit:
        raise FitError(f"no edge within {limit:.3g} s of {target:.4g} s")
    return float(edges[index])


def edge_after(edges, start, limit):
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start) & (edges <= start + limit)]
    if inside.size == 0:
        raise FitError(f"no edge within {limit:.3g} s after {start:.4g} s")
    return float(inside[0])


def injection_edges(table, vdd, shift):
    """Pin times of the injection: REF, DLO, EARLY and, where the run has them,
    OUT from each and the UP and DN pulses."""
    time = waves.column(table, "time")
    level = vdd / 2
    rises = {net: waves.crossings(time, waves.column(table, f"v({net})"), level, "rise")
             for net in ("ref", "dlo", "out")}
    ref = edge_near(rises["ref"], INJECT_REF_AT, 0.3e-9)
    dlo = edge_near(rises["dlo"], INJECT_REF_AT + shift, 0.3e-9)
    early = float(waves.column(table, "v(early)")[-1])
    if abs(early - level) < 0.3 * vdd:
        raise FitError(f"EARLY ends at {early:.3f} V, neither high nor low")
    edges = {"ref": ref, "dlo": dlo, "early": early > level}
    if "v(up)" not in table:
        return edges
    dlo_next = edge_near(rises["dlo"], dlo + INJECT_RING, 0.3e-9)
    for net in ("up", "dn"):
        value = waves.column(table, f"v({net})")
        rise = edge_after(waves.crossings(time, value, level, "rise"), min(ref, dlo), PULSE_WINDOW)
        fall = edge_after(waves.crossings(time, value, level, "fall"), rise, PULSE_WINDOW)
        edges[net] = (rise, fall)
    edges["out_ref"] = edge_after(rises["out"], ref, EDGE_WINDOW)
    edges["dlo_next"] = dlo_next
    edges["out_next"] = edge_after(rises["out"], dlo_next, EDGE_WINDOW)
    return edges


def detector_figures(edges):
    """Reset overlap, detector path skew, mux skew and the mux's DLO-to-OUT delay
    from one injection."""
    (up_rise, up_fall), (dn_rise, dn_fall) = edges["up"], edges["dn"]
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if not 0 < overlap < 2e-9:
        raise FitError(f"UP and DN overlap for {overlap:.3g} s")
    through_ref = edges["out_ref"] - edges["ref"]
    through_dlo = edges["out_next"] - edges["dlo_next"]
    if not (0 < through_ref < 1e-9 and 0 < through_dlo < 1e-9):
        raise FitError(f"mux delays of {through_ref:.3g} and {through_dlo:.3g} s")
    return {
        "pfd_reset": overlap,
        "pfd_skew": (up_rise - edges["ref"]) - (dn_rise - edges["dlo"]),
        "mux_skew": through_ref - through_dlo,
        "mux_delay": through_dlo,
    }


def arbiter_balance(decide, low, high, steps):
    """REF less DLO at the pins at which the arbiter's decision flips.

    decide(shift) returns (early, ref less dlo at the pins). DLO well ahead of
    REF must read early, and well behind it late."""
    early_low, advance_low = decide(low)
    early_high, advance_high = decide(high)
    if not early_low or early_high:
        raise FitError("the arbiter's decision does not change across the search span")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        early, advance = decide(middle)
        if early:
            low, advance_low = middle, advance
        else:
            high, advance_high = middle, advance
    if not advance_low > advance_high:
        raise FitError("DLO's advance on REF does not fall as the shift grows")
    return 0.5 * (advance_low + advance_high)


def injection_point(folder, vdd):
    """pfd_reset, pfd_skew and mux_skew at DLO on REF, and bb_skew by bisection."""
    runs = {}

    def decide(shift):
        name = f"inject{len(runs):02d}"
        runs[shift] = injection_edges(inject_run(folder, name, shift, False), vdd, shift)
        edges = runs[shift]
        return edges["early"], edges["ref"] - edges["dlo"]

    figures = detector_figures(injection_edges(inject_run(folder, "inject_even", 0.0, True), vdd, 0.0))
    figures["bb_skew"] = arbiter_balance(decide, -ARBITER_SPAN, ARBITER_SPAN, ARBITER_STEPS)
    return figures


# ----------------------------------------------------------------------------
# Select counter: window close after the injected edge
# ----------------------------------------------------------------------------

COUNT_N      = 8
COUNT_RING   = 1.25e-9
COUNT_REF_AT = 1e-9
COUNT_STOP   = 22.5e-9


def counter_netlist():
    """injection_mux and select_counter at N = 8, REF and DLO rising together as
    in lock, RSTB released while REF is low so that the edge at 11 ns is injected."""
    period = COUNT_N * COUNT_RING
    release = COUNT_REF_AT + 0.7 * period
    return "\n".join([
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        *[f"VN{bit} N{bit} 0 {{vdd*{(COUNT_N >> bit) & 1}}}" for bit in range(5)],
        spice.clock_driver("REF", "REF", period, delay=COUNT_REF_AT),
        spice.clock_driver("DLO", "DLO", COUNT_RING, delay=COUNT_REF_AT),
        *buffered("RSTB", [(0, 0), (release, 0), (release + 50e-12, 1)]),
        "* the delay line's window held open, since REF and DLO rise together",
        "VWINB WINB 0 0",
        "XMUX VDD VSS RSTB REF DLO SELREQ FBEN OUT FB REFD WINB injection_mux",
        "XCNT VDD VSS RSTB OUT N4 N3 N2 N1 N0 SELREQ FBEN select_counter",
        "* OUT and FB loads: the delay line's input and the detector's FB flop as kit cells",
        "XLDL OUT VSS VSS VDD VDD LDL sky130_fd_sc_hd__inv_8",
        "XLFB FB  VSS VSS VDD VDD LFB sky130_fd_sc_hd__inv_2",
        "XLRD REFD VSS VSS VDD VDD LRD sky130_fd_sc_hd__inv_2",
        *[f"CW{net} {net} VSS {WIRE}" for net in ("REF", "DLO", "OUT", "FB", "REFD", "SELREQ", "FBEN", "RSTB")],
    ])


def window_close(folder, vdd):
    """Delay from the second injected OUT edge to FBEN's fall (the counter's clock-to-Q)."""
    folder = Path(folder)
    kit = KIT + ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_8")
    deck = "\n".join([
        spice.preamble("model fit: select counter window", kit=kit),
        counter_netlist(),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {COUNT_STOP:.6g} 0 10p",
        "wrdata counter.txt v(REF) v(OUT) v(FBEN)",
        "quit",
        ".endc",
        ".end",
    ])
    spice.run(deck, "counter", folder)
    return closing_delay(waves.read_wrdata(folder / "counter.txt"), vdd)


def closing_delay(table, vdd):
    """FBEN's fall less the OUT rise that REF's second edge after the release placed."""
    time = waves.column(table, "time")
    level = vdd / 2
    ref = edge_near(waves.crossings(time, waves.column(table, "v(ref)"), level, "rise"),
                    COUNT_REF_AT + 2 * COUNT_N * COUNT_RING, 0.3e-9)
    out = edge_after(waves.crossings(time, waves.column(table, "v(out)"), level, "rise"), ref, EDGE_WINDOW)
    fall = edge_after(waves.crossings(time, waves.column(table, "v(fben)"), level, "fall"), out, COUNT_RING)
    return fall - out


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def copy_scale(levels):
    """The delay line's copy of its starving current on the grid, as a share
    of the copy at VMID, and the bias's IREF over the copy at VMID.

    The loop's pump takes the bias's IREF, so its unit is the same at every
    VCTRL and the model's icp_scale table is flat. The copy's own table is a
    side figure of the fit, for the self-biased unit that the pump could take
    instead."""
    middle = levels["icopy_mid"]
    copies = np.array([levels[f"icopy{index}"] for index in range(len(GRID))])
    if not middle > 0 or np.any(copies <= 0):
        raise FitError(f"the delay line's copy gives no current: {copies} at the grid, {middle} at VMID")
    if np.any(np.diff(copies) <= 0):
        raise FitError("the delay line's copy does not rise with VCTRL: "
                       + " ".join(f"{value * 1e6:.4g}" for value in copies) + " uA")
    if not levels["ibias_ref"] > 0:
        raise FitError(f"the bias's IREF gives {levels['ibias_ref']:.3g} A")
    return copies / middle, levels["ibias_ref"] / middle


def flat_scale():
    """The model's pump scale with the pump on the bias's IREF."""
    return {f"icp_scale{index}": 1.0 for index in range(len(GRID))}


def scale_at(params, vctrl):
    """The pump's unit at VCTRL as a share of its unit at VMID: linear between
    grid points and held beyond them, as the model takes it."""
    grid = [params[f"grid_v{index}"] for index in range(sum(1 for k in params if k.startswith("grid_v")))]
    return float(np.interp(vctrl, grid, [params[f"icp_scale{index}"] for index in range(len(grid))]))


def pump_params(levels):
    """Unit currents, bit weights, trim step and leakage from the DC cases.

    Each ICP bit is measured alone, so the weights carry a DAC bit that is off
    its binary value into the model."""
    ups = np.array([levels[f"up{code}"] for code in ICP_BITS])
    downs = -np.array([levels[f"dn{code}"] for code in ICP_BITS])
    if np.any(ups <= 0) or np.any(downs <= 0):
        raise FitError(f"a pump bit gives no current: UP {ups}, DN {downs}")
    units = float(sum(ICP_BITS))
    icp_up, icp_dn = ups.sum() / units, downs.sum() / units
    weights = 0.5 * (ups / icp_up + downs / icp_dn)
    bit = ICP_BITS.index(TRIM_CODE)
    trim_up = (levels["trimup"] / ups[bit] - 1) / TRIM_ENDS[0]
    trim_dn = (-levels["trimdn"] / downs[bit] - 1) / -TRIM_ENDS[1]
    if not (trim_up > 0 and trim_dn > 0):
        raise FitError(f"TRIM does not add current: {trim_up:.4g} a step to UP, {trim_dn:.4g} to DN")
    params = {
        "icp_up": icp_up,
        "icp_dn": icp_dn,
        "trim_step": 0.5 * (trim_up + trim_dn),
        "leak": levels["leak"],
    }
    params.update({f"icp_weight{index}": float(weight) for index, weight in enumerate(weights)})
    return params, {"trim_up_step": trim_up, "trim_dn_step": trim_dn}


def band_params(table, vmid, grid=GRID):
    """Table and plain quadratic of every band."""
    params = {f"grid_v{index}": vctrl for index, vctrl in enumerate(grid)}
    for band, periods in table.items():
        for index, period in enumerate(periods):
            params[f"band{band}_t{index}"] = float(period)
        for order, value in enumerate(fit_band(grid, periods, vmid)):
            params[f"band{band}_c{order}"] = value
    return params


def ring_runs():
    runs = [(SHAPE_BAND, vctrl) for vctrl in GRID]
    return runs + [(band, vctrl) for band in BANDS if band != SHAPE_BAND for vctrl in MAPPED]


def run_here(folder):
    """The keep argument of fit that runs every block run in folder itself,
    its result passed through JSON as a kept run's is."""
    def keep(name, cells, arguments, run):
        return json.loads(json.dumps(run(Path(folder))))
    return keep


def fit(folder, vdd, keep=None):
    """Every block run at the corner and the parameters fitted from them.

    keep(name, cells, arguments, run) gives run(folder)'s result for the runs
    that hold neither the detector nor the pump (kept_run, or run_here(folder)
    by default). Returns the parameters and the side figures that the bench prints."""
    folder = Path(folder)
    keep = keep or run_here(folder)
    levels = pump_levels(folder, vdd)
    pump, side = pump_params(levels)
    copies, copy_ratio = copy_scale(levels)
    bias_time, pump_time = enable_times(folder, vdd, levels["vmid_dc"], levels[f"up{TRIM_CODE}"])
    point = injection_point(folder, vdd)
    point["clock_to_q"] = keep("counter", COUNTER_CELLS, (), lambda where: window_close(where, vdd))
    periods = {(band, vctrl): period for band, vctrl, period in
               keep("ring", RING_CELLS, (), lambda where: [[band, vctrl, period] for (band, vctrl), period
                                                           in all_ring_periods(where, vdd).items()])}
    table, residual = shape_table(periods)
    bands = band_params(table, levels["vmid_dc"])

    params = {
        "vdd": vdd,
        "vmid": levels["vmid_dc"],
        "vhi": levels["vhi_dc"],
        "vlo": levels["vlo_dc"],
        "t_bias_en": bias_time,
        "t_pump_en": pump_time,
        "c_filter": levels["c_vctrl"],
        "vctrl_min": min(GRID),
        "vctrl_max": max(GRID),
        "cmp_off_hi": 0.0,
        "cmp_off_mid": 0.0,
        "cmp_off_lo": 0.0,
    }
    params.update(pump)
    params.update(flat_scale())
    params.update(point)
    params.update(bands)

    band, vctrl = fitted_lock(params, LAG_RATIO, LAG_REF)
    params["line_lag"] = keep("lag", LAG_CELLS, (band, vctrl),
                              lambda where: ring_lag(where, vdd, band, vctrl)[0])
    params.update(kick_params(*kick_tables(kick_run(folder, vdd, vctrl), vdd, params)))
    side["shape_miss"] = residual
    side["copy_scale"] = copies
    side["copy_over_bias"] = 1 / copy_ratio
    side["periods"] = periods
    return params, side


# ----------------------------------------------------------------------------
# One fit a corner
# ----------------------------------------------------------------------------

# The lock and model benches fit the same blocks at the same corner, so the
# first to start makes the fit and the other reads it.
FIT_CODE = ("fit.py", "spice.py", "waves.py", "shared.py")


def read_cells(where):
    """The text of the cells' netlist at the corner."""
    try:
        return Path(where["netlist"]).read_text()
    except OSError as error:
        raise FitError(f"no cells at {where['netlist']}: {error.strerror}") from None


def fit_inputs(where, vdd, cells=None):
    """Everything that the fit's result depends on: the corner, the cells
    without their comment lines, which name the bench, and the fit's code.
    cells, where given, stands for the whole netlist's text."""
    if cells is None:
        cells = "\n".join(line for line in read_cells(where).splitlines()
                          if not line.lstrip().startswith("*"))
    code = [Path(__file__).parent / name for name in FIT_CODE]
    return [where["corner"], f"{vdd:.6g}", Path(where["header"]), cells, *code,
            spice.kit_path()]


def shared_fit(where, vdd):
    """The fit at the corner, made once for every bench with the same inputs.

    Returns the parameters as read back from their file, so that every bench
    uses the same digits, the side figures, and the folder of the block runs."""
    def keep(name, cells, arguments, run):
        return kept_run(where, vdd, name, cells, arguments, run)

    def make(folder):
        params, side = fit(folder, vdd, keep)
        write_params(folder / "params.txt", params,
                     notes=[f"fitted at {where['corner']} from the block runs in {folder}, and the ring, "
                            f"lag and counter runs in {shared.STORE}/fit-{where['corner']}-*"])
        write_side(folder / "side.txt", side)

    folder = shared.once(f"fit-{where['corner']}", fit_inputs(where, vdd), make)
    return read_params(folder / "params.txt"), read_side(folder / "side.txt"), folder


# ----------------------------------------------------------------------------
# Block runs kept by the cells that they hold
# ----------------------------------------------------------------------------

# The ring, lag and counter runs hold neither the detector nor the pump, and
# take two thirds of the fit's time. Each is kept under the cells that it
# holds, so a fit whose other cells differ (a planted pump fault, in a copy of
# the project and its build) makes them only once.
RING_CELLS    = ("delay_line", "injection_mux", "bias")
LAG_CELLS     = RING_CELLS + ("loop_filter",)
COUNTER_CELLS = ("injection_mux", "select_counter")

SUBCKT_START = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
SUBCKT_END   = re.compile(r"^\.ends\b", re.IGNORECASE)
KIT_DEVICE   = "sky130_fd_pr__"


def netlist_lines(text):
    """The netlist's lines with comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{name: [definition, ...]} of a netlist's subcircuits, each definition
    its lines without comments; a name defined twice keeps both, in order."""
    found, current = {}, None
    for line in netlist_lines(text):
        start = SUBCKT_START.match(line)
        if start:
            if current is not None:
                raise FitError(f"subcircuit {start.group(1)} starts inside {current[0]}")
            current = (start.group(1), [line])
        elif current is not None:
            current[1].append(line)
            if SUBCKT_END.match(line):
                found.setdefault(current[0], []).append("\n".join(current[1]))
                current = None
    if current is not None:
        raise FitError(f"subcircuit {current[0]} has no .ends")
    return found


QUOTED = re.compile(r"'[^']*'|\"[^\"]*\"|\{[^}]*\}")


def instantiated(definition):
    """Names of the subcircuits that a definition's X lines call: the last
    word before the first parameter, quoted expressions dropped."""
    names = set()
    for line in definition.splitlines()[1:]:
        if line[:1].lower() == "x":
            words = QUOTED.sub(" ", line).split()[1:]
            nodes = list(itertools.takewhile(lambda word: "=" not in word, words))
            if not nodes:
                raise FitError(f"no subcircuit name in '{line[:60]}'")
            names.add(nodes[-1])
    return names


def cells_text(text, names):
    """The definitions of the named cells and of every subcircuit that they
    call, in name order. A named cell that the netlist lacks fails, and so
    does a called name that is neither in it nor a kit device, whose models
    the corner's header holds."""
    found = subcircuits(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"no subcircuit {', '.join(missing)} in the cells")
    held, todo = set(), list(names)
    while todo:
        name = todo.pop()
        if name in held:
            continue
        if name not in found:
            if not name.startswith(KIT_DEVICE):
                raise FitError(f"{name} is called but is neither a cell nor a kit device")
            continue
        held.add(name)
        for definition in found[name]:
            todo.extend(instantiated(definition))
    return "\n".join(definition for name in sorted(held) for definition in found[name])


def kept_run(where, vdd, name, cells, arguments, run, store=None):
    """run(folder)'s result, made once for the corner, the named cells and
    everything that they call, the arguments and the fit's code, and kept as
    JSON; run must return lists, numbers and text."""
    inputs = [name, repr(arguments), *fit_inputs(where, vdd, cells_text(read_cells(where), cells))]

    def make(folder):
        (folder / "result.json").write_text(json.dumps(run(folder)) + "\n")

    folder = shared.once(f"fit-{where['corner']}-{name}", inputs, make, store)
    return json.loads((folder / "result.json").read_text())


SIDE_NAMES = ["shape_miss", "copy_over_bias"] + [f"copy_scale{index}" for index in range(len(GRID))]


def write_side(path, side):
    values = {"shape_miss": side["shape_miss"], "copy_over_bias": side["copy_over_bias"]}
    values.update({f"copy_scale{index}": value for index, value in enumerate(side["copy_scale"])})
    Path(path).write_text("".join(f"{name} {values[name]:.9g}\n" for name in SIDE_NAMES))


def read_side(path):
    """The fit's side figures: every name of SIDE_NAMES once, in order, with a number."""
    lines = Path(path).read_text().splitlines()
    pairs = [line.split() for line in lines]
    if [pair[0] for pair in pairs if pair] != SIDE_NAMES or any(len(pair) != 2 or not NUMBER.match(pair[1])
                                                                for pair in pairs):
        raise FitError(f"{path} does not give {', '.join(SIDE_NAMES)}, one 'name value' a line")
    return {name: float(value) for name, value in pairs}


def copy_at(params, side, vctrl):
    """The delay line's copy at VCTRL as a share of the copy at VMID."""
    grid = [params[f"grid_v{index}"] for index in range(len(GRID))]
    return float(np.interp(vctrl, grid, [side[f"copy_scale{index}"] for index in range(len(GRID))]))
