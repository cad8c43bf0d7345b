# ----------------------------------------------------------------------------
# divider.py    odd divider and CLKDIV duty at 800 MHz
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaitrim import spice, waves                        # noqa: E402
from kaitrim.divider import (MeasureError, duty_difference_pct, duty_parameter,  # noqa: E402
                             mean_duty_pct, settle_duties, worst_duty_pct)

PERIOD   = 1.25e-9
RELEASE  = 1e-9
SETTLED  = 8e-9
STOP     = 46e-9   # CLKDIV opens three CLKDIV periods after reset, through the OE flops
PROBE    = 8e-9
RATIOS   = (3, 5)
LOAD_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_1")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(source_duties, stop):
    lines = [
        spice.preamble("divider: odd divider duty at 800 MHz", kit=spice.DRIVER_CELLS + LOAD_CELLS),
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VOE OE 0 {vdd}",
        "VSEL1 SEL1 0 {vdd}",
        "",
        "* reset released once through a kit buffer",
        f"VRST RSTB_SRC 0 PWL(0 0 {RELEASE:.4g} 0 {RELEASE + 50e-12:.4g} {{vdd}})",
        "XRST RSTB_SRC VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_1",
    ]
    for ratio, source_duty in zip(RATIOS, source_duties):
        sel5 = "{vdd}" if ratio == 5 else "0"
        lines += [
            "",
            f"* divide by {ratio}",
            spice.clock_driver(f"ck{ratio}", f"CLK{ratio}", PERIOD, source_duty / 100, delay=0.3e-9),
            f"CW{ratio}A CLK{ratio} VSS 20f",
            f"VSEL5_{ratio} SEL5_{ratio} 0 {sel5}",
            f"VSEL0_{ratio} SEL0_{ratio} 0 {sel5}",
            f"XOD{ratio} VDD VSS RSTB CLK{ratio} SEL5_{ratio} CLKO{ratio} odd_divider",
            f"CW{ratio}B CLKO{ratio} VSS 20f",
            f"XDM{ratio} VDD VSS RSTB OE CLK{ratio} CLKO{ratio} SEL1 SEL0_{ratio} CLKDIV{ratio} divider_mux",
            "* CLKDIV domain: 50 fF and a clock buffer",
            f"CL{ratio} CLKDIV{ratio} VSS 50f",
            f"XL{ratio} CLKDIV{ratio} VSS VSS VDD VDD TREE{ratio} sky130_fd_sc_hd__clkbuf_4",
            f"CT{ratio} TREE{ratio} VSS 5f",
        ]
    probes = " ".join(f"v(CLK{r}) v(CLKO{r}) v(CLKDIV{r})" for r in RATIOS)
    lines += [
        "",
        ".control",
        f"tran 25p {stop:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata divider.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------

def simulate(source_duties, where, stop, start):
    spice.run(deck(source_duties, stop), "divider", where["dir"])
    table = waves.read_wrdata(os.path.join(where["dir"], "divider.txt"))
    time = waves.column(table, "time")
    level = where["vdd"] / 2
    pins = [mean_duty_pct(time, waves.column(table, f"v(clk{r})"), level, start) for r in RATIOS]
    return pins, table


def main():
    where = spice.corner()
    target = duty_parameter()

    # short runs set each source on its own, since mismatch moves each driver
    # differently; the full run checks the pins again
    sources, _, _ = settle_duties(lambda duties: simulate(duties, where, PROBE, 2 * RELEASE),
                                  target, len(RATIOS), tolerance=0.1)
    _, pins, table = settle_duties(lambda duties: simulate(duties, where, STOP, SETTLED),
                                   target, len(RATIOS), start=sources)
    pin_duty = max(pins, key=lambda value: abs(value - target))

    time = waves.column(table, "time")
    level = where["vdd"] / 2
    spice.figure("duty_in_pct", pin_duty)
    for ratio in RATIOS:
        clko = waves.column(table, f"v(clko{ratio})")
        clkdiv = waves.column(table, f"v(clkdiv{ratio})")
        period = ratio * PERIOD
        spice.figure(f"duty{ratio}_pct", worst_duty_pct(time, clko, level, SETTLED, period))
        spice.figure(f"duty{ratio}_clkdiv_pct", worst_duty_pct(time, clkdiv, level, SETTLED, period))
        spice.figure(f"duty{ratio}_clkdiv_diff_pct",
                     duty_difference_pct(time, clko, clkdiv, level, SETTLED, period))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, waves.WaveError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
