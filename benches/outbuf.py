# ----------------------------------------------------------------------------
# outbuf.py    output buffer into 200 fF at 800 MHz
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaitrim import spice, waves                        # noqa: E402
from kaitrim.divider import (MeasureError, edge_time_ps, mean_duty_pct,  # noqa: E402
                             mean_power_uw, pulse_widths, settle_duty, worst_duty_pct)

PERIOD   = 1.25e-9
SETTLED  = 4e-9
STEADY   = 14e-9
STOP     = 40e-9
LOAD_CELLS = ("sky130_fd_sc_hd__buf_1",)

# OE edges after the steady window, stepped through the clock phase
OE_EDGES = (15.1e-9, 18.33e-9, 21.57e-9, 24.81e-9, 28.05e-9, 31.29e-9, 34.53e-9, 37.77e-9)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def oe_source():
    points = ["0 {vdd}"]
    level = 1
    for edge in OE_EDGES:
        old, level = level, 1 - level
        points += [f"{edge:.5g} {'{vdd}' if old else '0'}", f"{edge + 50e-12:.5g} {'{vdd}' if level else '0'}"]
    return f"VOES OE_SRC 0 PWL({' '.join(points)})"


def deck(source_duty):
    return "\n".join([
        spice.preamble("outbuf: output buffer at 800 MHz into 200 fF", kit=spice.DRIVER_CELLS + LOAD_CELLS),
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VBUF VDDB 0 {vdd}",
        "",
        "* ring node",
        spice.clock_driver("ck", "IN", PERIOD, source_duty / 100, delay=0.3e-9),
        "CWIN IN VSS 20f",
        "",
        "* OE through a kit buffer",
        oe_source(),
        "XOE OE_SRC VSS VSS VDD VDD OE sky130_fd_sc_hd__buf_1",
        "",
        "XOB VDDB VSS OE IN CLKOUT output_buffer",
        "CLOAD CLKOUT VSS 200f",
        "",
        ".control",
        f"tran 25p {STOP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata outbuf.txt v(IN) v(CLKOUT) i(VBUF)",
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------

def simulate(source_duty, where):
    spice.run(deck(source_duty), "outbuf", where["dir"])
    table = waves.read_wrdata(os.path.join(where["dir"], "outbuf.txt"))
    time = waves.column(table, "time")
    pin = mean_duty_pct(time, waves.column(table, "v(in)"), where["vdd"] / 2, SETTLED, STEADY)
    return pin, table


def main():
    where = spice.corner()
    vdd = where["vdd"]
    _, (pin_duty, table) = settle_duty(lambda duty: simulate(duty, where), 50.0)

    time = waves.column(table, "time")
    out = waves.column(table, "v(clkout)")
    steady = time <= STEADY
    rises = waves.crossings(time[steady], out[steady], vdd / 2, "rise")
    rises = rises[rises > SETTLED]
    if rises.size < 5:
        raise MeasureError(f"{rises.size} CLKOUT cycles in the steady window")
    start, stop = rises[0], rises[-1]

    spice.figure("duty_in_pct", pin_duty)
    spice.figure("duty1_pct", worst_duty_pct(time[steady], out[steady], vdd / 2, SETTLED, PERIOD))
    spice.figure("rise_ps", edge_time_ps(time[steady], out[steady], vdd, "rise", SETTLED))
    spice.figure("fall_ps", edge_time_ps(time[steady], out[steady], vdd, "fall", SETTLED))
    spice.figure("power_uw", mean_power_uw(time, waves.column(table, "i(vbuf)"), vdd, start, stop))
    gated = time >= STEADY
    spice.figure("min_pulse_ps", float(pulse_widths(time[gated], out[gated], vdd / 2).min() * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, waves.WaveError) as error:
        print(f"outbuf: {error}", file=sys.stderr)
        sys.exit(1)
