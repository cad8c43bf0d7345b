# ----------------------------------------------------------------------------
# r11_divmux.py    output pulses through OE, standby and DIVSEL
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaitrim import spice, waves                        # noqa: E402
from kaitrim.divider import (MeasureError, gaps, gate_latencies, pulse_widths,  # noqa: E402
                             runt_count, window)

PERIOD  = 1.25e-9
DIVIDED = 3 * PERIOD
LOAD_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_1")

# OE sweep at /3: each edge lands 1/16 of a CLKDIV period later than the one
# before, so the falls and the rises each take 8 phases of CLKDIV, and, since
# the step is 3/16 of a clock period, 8 phases of CLKOUT too. Three CLKDIV
# periods between edges let the synchroniser act on each edge on its own.
SWEEP_START = 32.0e-9
SWEEP_STEP  = 3 * DIVIDED + DIVIDED / 16
SWEEP_EDGES = 16
SWEEP_STOP  = SWEEP_START + SWEEP_EDGES * SWEEP_STEP

# Controller sequence after the sweep: OE closes, RSTB falls four CLKDIV
# periods later (two flops, the gate's latch and one spare period), DIVSEL
# changes in reset, then RSTB and OE rise. The two entries close OE at
# different clock phases, from /3 into /5 and back.
ENTRY_3 = SWEEP_STOP + 10.0e-9
OPEN_5  = ENTRY_3 + 20.3e-9
ENTRY_5 = OPEN_5 + 50.1e-9
OPEN_3  = ENTRY_5 + 30.9e-9
STOP    = OPEN_3 + 32.0e-9


def oe_sweep():
    return [(SWEEP_START + index * SWEEP_STEP, index % 2) for index in range(SWEEP_EDGES)]


EVENTS = {
    "RSTB":   [(2.0e-9, 1), (ENTRY_3 + 16.0e-9, 0), (ENTRY_3 + 18.6e-9, 1),
               (ENTRY_5 + 26.0e-9, 0), (ENTRY_5 + 28.6e-9, 1)],
    "OE":     [(4.0e-9, 1), *oe_sweep(), (ENTRY_3, 0), (OPEN_5, 1), (ENTRY_5, 0), (OPEN_3, 1)],
    "DIVSEL": [(ENTRY_3 + 17.1e-9, 1), (ENTRY_5 + 27.1e-9, 0)],
}
INITIAL = {"RSTB": 0, "OE": 0, "DIVSEL": 0}

# Ratio checks start once the synchroniser has passed OE, three CLKDIV periods
# after it rises: /3 before the sweep, /5 between the entries and /3 after.
SYNC_PERIODS = 3
SPANS = [(ratio, opened + SYNC_PERIODS * ratio * PERIOD, closed) for ratio, opened, closed in
         ((3, 4.0e-9, SWEEP_START), (5, OPEN_5, ENTRY_5), (3, OPEN_3, STOP))]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(name, initial, events, edge=50e-12):
    level = "{vdd}"
    points = [f"0 {level if initial else 0}"]
    state = initial
    for time, value in events:
        points += [f"{time:.7g} {level if state else 0}", f"{time + edge:.7g} {level if value else 0}"]
        state = value
    return f"V{name} {name}_SRC 0 PWL({' '.join(points)})"


def deck():
    lines = [
        spice.preamble("r11_divmux: outputs through an OE sweep, standby and a DIVSEL change", kit=spice.DRIVER_CELLS + LOAD_CELLS),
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


def pulse_figures(name, time, value, vdd, ratios):
    """Shortest pulse and runt count of one output, the runt limit being half
    its shortest legal half period."""
    limit = shortest_legal_half(ratios, PERIOD) / 2
    spice.figure(f"{name}_min_pulse_ps", float(pulse_widths(time, value, vdd / 2).min() * 1e12))
    spice.figure(f"{name}_runts", runt_count(time, value, vdd, limit))


def sweep_enables():
    edges = [time for time, _ in oe_sweep()]
    return list(zip(edges[::2], edges[1::2]))


def main():
    where = spice.corner()
    vdd = where["vdd"]
    spice.run(deck(), "r11", where["dir"])
    table = waves.read_wrdata(os.path.join(where["dir"], "r11.txt"))
    time = waves.column(table, "time")
    clkdiv = waves.column(table, "v(clkdiv)")
    clkout = waves.column(table, "v(clkout)")

    check_ratios(time, clkdiv, vdd / 2, SPANS, PERIOD)
    pulse_figures("clkdiv", time, clkdiv, vdd, [ratio for ratio, _, _ in SPANS])
    pulse_figures("clkout", time, clkout, vdd, [1])

    # every OE pulse of the sweep must gate each output once
    for name, value, period in (("clkdiv", clkdiv, DIVIDED), ("clkout", clkout, PERIOD)):
        local_time, local_value = window(time, value, SWEEP_START, SWEEP_STOP)
        closing, opening = gate_latencies(sweep_enables(), gaps(local_time, local_value, vdd / 2, 1.5 * period))
        spice.figure(f"{name}_close_ns", closing * 1e9)
        spice.figure(f"{name}_open_ns", opening * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, waves.WaveError) as error:
        print(f"r11_divmux: {error}", file=sys.stderr)
        sys.exit(1)
