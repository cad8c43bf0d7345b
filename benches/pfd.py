# ----------------------------------------------------------------------------
# pfd.py    phase detector reset, skew, gain and reset testbench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from kaitrim import spice, waves                                    # noqa: E402
from kaitrim import pfd as measure                                  # noqa: E402

PERIOD      = 20e-9
FIRST_EDGE  = 5e-9
OFFSET      = 5e-12
RESET_AIM   = 220e-12
STOP        = 47e-9
SPAN        = 1.5e-9

# Until the charge pump lands, each output is loaded by the gate of one kit
# PMOS like the pump's largest steering switch (W = 40 um, L = 0.35 um) and 20 fF.
LOAD        = "sky130_fd_pr__pfet_01v8 L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58"

# Copy D: RSTB falls after UP is set and rises between an FB and a REF edge
CLEAR_AT    = 8e-9
RELEASE_AT  = 30e-9
FB_LATE     = 10e-9


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def rstb_source(name, steps):
    """RSTB from a PWL through a kit buffer, since it switches during the run."""
    points = ["0 0"]
    level = 0
    for time in steps:
        points.append(f"{time:.6g} {{{level}*vdd}}")
        level = 1 - level
        points.append(f"{time + 50e-12:.6g} {{{level}*vdd}}")
    return "\n".join([
        f"V{name} {name}_src VSS PWL({' '.join(points)})",
        f"X{name} {name}_src VSS VSS VDD VDD {name} sky130_fd_sc_hd__buf_2",
    ])


def copy(tag, fb_delay, rstb):
    nets = {net: f"{net}_{tag}" for net in ("REF", "FB", "UP", "UPB", "DN", "DNB")}
    lines = [
        spice.clock_driver(f"ref{tag}", nets["REF"], PERIOD, delay=FIRST_EDGE),
        spice.clock_driver(f"fb{tag}", nets["FB"], PERIOD, delay=fb_delay),
        f"XDUT{tag} VDD VSS {rstb} {nets['REF']} {nets['FB']} {nets['UP']} {nets['UPB']} {nets['DN']} {nets['DNB']} pfd",
        f"CREF{tag} {nets['REF']} VSS 20f",
        f"CFB{tag} {nets['FB']} VSS 20f",
    ]
    for net in ("UP", "UPB", "DN", "DNB"):
        lines.append(f"C{net}{tag} {nets[net]} VSS 20f")
        lines.append(f"XL{net}{tag} VDD {nets[net]} VDD VDD {LOAD}")
    return "\n".join(lines)


def deck(folder):
    vectors = " ".join(f"v({net}_{tag})" for tag in "abcd" for net in ("REF", "FB", "UP", "UPB", "DN", "DNB"))
    return "\n".join([
        spice.preamble("pfd bench", kit=spice.DRIVER_CELLS + ("sky130_fd_sc_hd__buf_2",)),
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        "* resets",
        rstb_source("rstb_run", [1e-9]),
        rstb_source("rstb_test", [1e-9, CLEAR_AT, RELEASE_AT]),
        "",
        "* a: edges together, b: FB late, c: FB early, d: RSTB test",
        copy("a", FIRST_EDGE, "rstb_run"),
        copy("b", FIRST_EDGE + OFFSET, "rstb_run"),
        copy("c", FIRST_EDGE - OFFSET, "rstb_run"),
        copy("d", FIRST_EDGE + FB_LATE, "rstb_test"),
        "",
        ".control",
        f"tran 4p {STOP:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {folder}/pfd.txt {vectors}",
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def signals(table, tag):
    time = waves.column(table, "time")
    return time, {net: waves.column(table, f"v({net}_{tag})") for net in ("REF", "FB", "UP", "UPB", "DN", "DNB")}


def cycle(table, tag, level, start):
    """Input edges and output pulses of the reference cycle at start."""
    time, wave = signals(table, tag)
    ref = measure.edge_after(time, wave["REF"], level, "rise", start - SPAN / 2, SPAN)
    fb = measure.edge_after(time, wave["FB"], level, "rise", start - SPAN / 2, SPAN)
    up = measure.pulse_after(time, wave["UP"], level, ref, SPAN)
    down = measure.pulse_after(time, wave["DN"], level, fb, SPAN)
    up_bar = (measure.edge_after(time, wave["UPB"], level, "fall", ref, SPAN),)
    up_bar += (measure.edge_after(time, wave["UPB"], level, "rise", up_bar[0], SPAN),)
    down_bar = (measure.edge_after(time, wave["DNB"], level, "fall", fb, SPAN),)
    down_bar += (measure.edge_after(time, wave["DNB"], level, "rise", down_bar[0], SPAN),)
    return ref, fb, up, down, up_bar, down_bar


def rstb_ok(table, level):
    """UP is set, cleared by RSTB, held through an FB and a REF edge, and both work after release."""
    time, wave = signals(table, "d")
    up_first = measure.pulse_after(time, wave["UP"], level, FIRST_EDGE, SPAN)
    cleared = up_first[1] < CLEAR_AT + SPAN and up_first[1] > CLEAR_AT
    held = (measure.held_low(time, wave["UP"], level, CLEAR_AT + SPAN, RELEASE_AT)
            and measure.held_low(time, wave["DN"], level, CLEAR_AT + SPAN, RELEASE_AT))
    fb_after = measure.edge_after(time, wave["FB"], level, "rise", RELEASE_AT, PERIOD)
    ref_after = measure.edge_after(time, wave["REF"], level, "rise", fb_after, PERIOD)
    down = measure.pulse_after(time, wave["DN"], level, fb_after, SPAN)
    up = measure.pulse_after(time, wave["UP"], level, ref_after, SPAN)
    released = down[1] > up[0] and abs(down[1] - up[1]) < 100e-12
    return cleared and held and released


def figures(table, vdd):
    level = vdd / 2
    starts = [FIRST_EDGE + PERIOD * index for index in (1, 2)]
    resets, skews, complements, gains = [], [], [], {"b": [], "c": []}
    for start in starts:
        ref, fb, up, down, up_bar, down_bar = cycle(table, "a", level, start)
        resets.append(measure.reset_width(up, down, RESET_AIM))
        skews.append(measure.path_skew(ref, up, fb, down))
        complements += measure.complement_skew(up, up_bar) + measure.complement_skew(down, down_bar)
        for tag in gains:
            _, _, up, down, _, _ = cycle(table, tag, level, start)
            gains[tag].append(measure.width_difference(up, down))
    return {
        "reset_ps": 1e12 * waves.worst(resets, RESET_AIM),
        "skew_ps": 1e12 * waves.worst(skews, 0.0),
        "up_minus_dn_5ps_ps": 1e12 * waves.worst(gains["b"], OFFSET),
        "up_minus_dn_neg5ps_ps": 1e12 * waves.worst(gains["c"], -OFFSET),
        "compl_skew_ps": 1e12 * waves.worst(complements, 0.0),
        "rstb_ok": 1.0 if rstb_ok(table, level) else 0.0,
    }


def main():
    where = spice.corner()
    folder = where["dir"]
    try:
        spice.run(deck(folder), "pfd", folder)
        table = waves.read_wrdata(os.path.join(folder, "pfd.txt"))
        results = figures(table, where["vdd"])
    except (spice.SimulationError, waves.WaveError, measure.PfdError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        spice.figure(name, value)
    if results["rstb_ok"] != 1.0:
        print("pfd bench failed: RSTB did not clear, hold and release the outputs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
