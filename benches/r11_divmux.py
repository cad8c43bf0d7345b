# ----------------------------------------------------------------------------
# r11_divmux.py    CLKDIV pulses through standby and a DIVSEL change
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaitrim import spice, waves                        # noqa: E402
from kaitrim.divider import MeasureError, pulse_widths, runt_count, window  # noqa: E402

PERIOD = 1.25e-9
STOP   = 84e-9
LOAD_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_1")

# Controller sequence: OE closes, RSTB falls a CLKDIV period later, DIVSEL
# changes in reset, then RSTB and OE rise. The two entries close OE at
# different clock phases, from /3 into /5 and back.
EVENTS = {
    "RSTB":   [(2.0e-9, 1), (25.2e-9, 0), (27.5e-9, 1), (61.0e-9, 0), (63.5e-9, 1)],
    "OE":     [(4.0e-9, 1), (20.9e-9, 0), (29.0e-9, 1), (54.3e-9, 0), (65.2e-9, 1)],
    "DIVSEL": [(26.0e-9, 1), (62.0e-9, 0)],
}
INITIAL = {"RSTB": 0, "OE": 0, "DIVSEL": 0}

# /3 before, /5 between and /3 after, with two CLKDIV periods left for restart
SPANS = [(3, 4.0e-9, 20.9e-9), (5, 29.0e-9, 54.3e-9), (3, 65.2e-9, STOP)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(name, initial, events, edge=50e-12):
    level = "{vdd}"
    points = [f"0 {level if initial else 0}"]
    state = initial
    for time, value in events:
        points += [f"{time:.5g} {level if state else 0}", f"{time + edge:.5g} {level if value else 0}"]
        state = value
    return f"V{name} {name}_SRC 0 PWL({' '.join(points)})"


def deck():
    lines = [
        spice.preamble("r11_divmux: CLKDIV through standby and a DIVSEL change", kit=spice.DRIVER_CELLS + LOAD_CELLS),
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VSEL1 SEL1 0 {vdd}",
        "",
        "* controller outputs through kit buffers",
    ]
    for name in ("RSTB", "OE", "DIVSEL"):
        lines.append(pwl(name, INITIAL[name], EVENTS[name]))
    lines += [
        "XBRST RSTB_SRC VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_1",
        "XBOE OE_SRC VSS VSS VDD VDD OE sky130_fd_sc_hd__buf_1",
        "XBSEL0 DIVSEL_SRC VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_1",
        "XBSEL5 DIVSEL_SRC VSS VSS VDD VDD SEL5 sky130_fd_sc_hd__buf_1",
        "",
        "* ring node",
        spice.clock_driver("ck", "OUT", PERIOD, 0.5, delay=0.3e-9),
        "CWOUT OUT VSS 20f",
        "",
        "XOD VDD VSS RSTB OUT SEL5 CLKO35 odd_divider",
        "CW35 CLKO35 VSS 20f",
        "XDM VDD VSS RSTB OE OUT CLKO35 SEL1 SEL0 CLKDIV divider_mux",
        "XOB VDD VSS OE OUT CLKOUT output_buffer",
        "CLOAD CLKOUT VSS 200f",
        "",
        "* CLKDIV domain: 50 fF and a clock buffer",
        "CLDIV CLKDIV VSS 50f",
        "XTREE CLKDIV VSS VSS VDD VDD TREE sky130_fd_sc_hd__clkbuf_4",
        "CTREE TREE VSS 5f",
        "",
        ".control",
        f"tran 25p {STOP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata r11.txt v(CLKDIV) v(CLKOUT) v(SEL0) v(OE)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Measure
# ----------------------------------------------------------------------------

def check_ratios(time, value, level, spans, period):
    """Every span must run at its own ratio, so the DIVSEL change took effect."""
    for ratio, start, stop in spans:
        local_time, local_value = window(time, value, start + 2 * ratio * period, stop)
        rises = waves.crossings(local_time, local_value, level, "rise")
        if rises.size < 2:
            raise MeasureError(f"CLKDIV has {rises.size} rising edges between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
        spans_seen = np.diff(rises) / (ratio * period)
        if np.any(np.abs(spans_seen - 1) > 0.02):
            raise MeasureError(f"CLKDIV is not divided by {ratio} after {start * 1e9:.4g} ns")


def shortest_legal_half(ratios, period):
    return min(ratios) * period / 2


def main():
    where = spice.corner()
    vdd = where["vdd"]
    spice.run(deck(), "r11", where["dir"])
    table = waves.read_wrdata(os.path.join(where["dir"], "r11.txt"))
    time = waves.column(table, "time")
    clkdiv = waves.column(table, "v(clkdiv)")

    check_ratios(time, clkdiv, vdd / 2, SPANS, PERIOD)
    limit = shortest_legal_half([ratio for ratio, _, _ in SPANS], PERIOD) / 2
    spice.figure("r11_min_pulse_ps", float(pulse_widths(time, clkdiv, vdd / 2).min() * 1e12))
    spice.figure("r11_runts", runt_count(time, clkdiv, vdd, limit))
    spice.figure("clkout_min_pulse_ps", float(pulse_widths(time, waves.column(table, "v(clkout)"), vdd / 2).min() * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, waves.WaveError) as error:
        print(f"r11_divmux: {error}", file=sys.stderr)
        sys.exit(1)
