# ----------------------------------------------------------------------------
# r5_comparators.py    window comparators at their thresholds
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaitrim import spice, waves  # noqa: E402


class MeasureError(ValueError):
    pass


PERIOD    = 20e-9
FIRST     = 10e-9
STEP_MV   = 10.0
RAMP_MV   = 30.0
RAMP_STEP = 3.0

# cell, figure stem, threshold in volts
CASES = (
    ("comparator_n", "n_vhi",  1.25),
    ("comparator_n", "n_vmid", 0.90),
    ("comparator_p", "p_vlo",  0.55),
)

# The decision pattern starts with a priming cycle so that every later cycle
# toggles Q and gives a resolve time.
PATTERN = (-1, +1, -1, +1, -1)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def decisions(time, clock, q, vdd):
    """Q before each following clock edge, and the time Q settled after each edge."""
    edges = waves.crossings(time, clock, vdd / 2, "rise")
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    period = float(np.median(np.diff(edges)))
    rises = waves.crossings(time, q, vdd / 2, "rise")
    falls = waves.crossings(time, q, vdd / 2, "fall")
    moves = np.sort(np.concatenate([rises, falls]))
    levels, resolve = [], []
    for edge in edges:
        stop = edge + 0.95 * period
        if stop > time[-1]:
            break
        inside = moves[(moves > edge) & (moves < stop)]
        if inside.size > 1:
            raise MeasureError(f"Q moved {inside.size} times in the cycle from {edge:.4g} s")
        levels.append(bool(np.interp(stop, time, q) > vdd / 2))
        resolve.append(inside[0] - edge if inside.size else None)
    if not levels:
        raise MeasureError("no whole cycle after a clock edge")
    return np.array(levels), resolve


def check_pattern(levels, resolve, pattern):
    """Right at every cycle of the pattern after the first, and the worst resolve time."""
    if len(levels) < len(pattern):
        raise MeasureError(f"{len(levels)} decisions for a pattern of {len(pattern)}")
    right = all(levels[index] == (sign > 0) for index, sign in enumerate(pattern) if index > 0)
    times = [resolve[index] for index in range(1, len(pattern))
             if pattern[index] != pattern[index - 1]]
    if any(value is None for value in times):
        return right, None
    return right, max(times)


def flip_level(levels_mv, decided):
    """Input level at which a monotonic staircase of decisions changes, midway between steps."""
    levels_mv = np.asarray(levels_mv, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if levels_mv.size != decided.size or levels_mv.size < 2:
        raise MeasureError("levels and decisions differ in length")
    changes = np.nonzero(decided[1:] != decided[:-1])[0]
    if changes.size != 1:
        raise MeasureError(f"{changes.size} changes of decision along the ramp, not one")
    index = changes[0]
    return 0.5 * (levels_mv[index] + levels_mv[index + 1])


def offset_from_ramp(levels_mv, decided):
    """Input offset from a rising staircase: the level at which Q first goes high."""
    if len(decided) == 0 or decided[0] or not decided[-1]:
        raise MeasureError("the ramp does not span the comparator's threshold")
    return flip_level(levels_mv, decided)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def staircase(name, node, threshold, offsets_mv, settle=2e-9):
    """PWL of INP that changes while REF is low, one level per reference cycle."""
    points = [(0.0, threshold + offsets_mv[0] * 1e-3)]
    for index, offset in enumerate(offsets_mv[1:], start=1):
        start = FIRST + (index - 1) * PERIOD + PERIOD / 2 + settle
        points.append((start, points[-1][1]))
        points.append((start + 0.5e-9, threshold + offset * 1e-3))
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"V{name} {name}_src VSS PWL({text})\nR{name} {name}_src {node} 100"


def ramp_levels():
    return list(np.arange(-RAMP_MV, RAMP_MV + RAMP_STEP / 2, RAMP_STEP))


def deck(where, folder):
    sequence = [STEP_MV * sign for sign in PATTERN] + ramp_levels()
    cycles = len(sequence)
    stop = FIRST + cycles * PERIOD
    lines = [
        spice.preamble("r5 comparators at VHI, VMID and VLO", kit=spice.DRIVER_CELLS + ("sky130_fd_sc_hd__dfxtp_1",)),
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        "* reference clock",
        spice.clock_driver("REF", "REF", PERIOD, delay=FIRST),
        "CREF REF VSS 20f",
    ]
    for cell, stem, threshold in CASES:
        lines += [
            "",
            f"* {stem}",
            staircase(f"P{stem}", f"INP_{stem}", threshold, sequence),
            f"XFILT_{stem} INP_{stem} VSS sky130_fd_pr__cap_mim_m3_1 W=52 L=52 MF=1",
            "* ladder tap of bias as its Thevenin equivalent, about 43k and its 12 x 12 um MIM",
            f"VN{stem} INN_{stem}_src VSS {threshold}",
            f"XRN{stem} INN_{stem}_src INN_{stem} VSS sky130_fd_pr__res_xhigh_po_0p35 L=7.5 mult=1",
            f"XCN{stem} INN_{stem} VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1",
            f"CINN_{stem} INN_{stem} VSS 20f",
            f"CINP_{stem} INP_{stem} VSS 20f",
            f"XDUT_{stem} VDD VSS REF INP_{stem} INN_{stem} Q_{stem} {cell}",
            "* controller input",
            f"XFF_{stem} REF Q_{stem} VSS VSS VDD VDD FFQ_{stem} sky130_fd_sc_hd__dfxtp_1",
            f"CQ_{stem} Q_{stem} VSS 20f",
        ]
    vectors = " ".join(["v(REF)"] + [f"v(Q_{stem}) v(INN_{stem})" for _, stem, _ in CASES])
    lines += [
        "",
        ".control",
        f"tran 10p {stop:.6g} 0 50p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {folder}/r5.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines), sequence


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    where = spice.corner()
    folder = Path(where["dir"])
    text, sequence = deck(where, folder)
    spice.run(text, "r5", folder)
    table = waves.read_wrdata(folder / "r5.txt")
    time = waves.column(table, "time")
    clock = waves.column(table, "v(ref)")
    vdd = where["vdd"]
    ramp = ramp_levels()
    start = len(PATTERN)

    missing = []
    for _, stem, threshold in CASES:
        levels, resolve = decisions(time, clock, waves.column(table, f"v(q_{stem})"), vdd)
        if len(levels) < len(sequence):
            raise MeasureError(f"{stem}: {len(levels)} decisions of {len(sequence)}")
        right, worst = check_pattern(levels, resolve, PATTERN)
        spice.figure(f"r5_{stem}_ok", int(right))

        inn = waves.column(table, f"v(inn_{stem})")
        busy = time > FIRST
        spice.figure(f"r5_{stem}_kick_mv", np.max(np.abs(inn[busy] - threshold)) * 1e3)

        offset = offset_from_ramp(ramp, levels[start:start + len(ramp)])
        spice.figure(f"r5_{stem}_offset_mv", offset)

        # A comparator that decides wrong at 10 mV gives no resolve time, so
        # the run fails once the other figures are out.
        if worst is None:
            missing.append(stem)
        else:
            spice.figure(f"r5_{stem}_resolve_ps", worst * 1e12)
    if missing:
        raise MeasureError(f"Q did not move on a cycle that needed it: {', '.join(missing)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError, MeasureError) as error:
        print(f"r5_comparators: {error}", file=sys.stderr)
        sys.exit(1)
