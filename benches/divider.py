# ----------------------------------------------------------------------------
# divider.py    divided clock and CLKDIV duty at 800 MHz
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaitrim import spice, waves                        # noqa: E402
from kaitrim.divider import (MeasureError, cycle_power_uw, duty_difference_pct,  # noqa: E402
                             duty_parameter, mean_duty_pct, settle_duties, worst_duty_pct)

PERIOD   = 1.25e-9
RELEASE  = 1e-9
SETTLED  = 8e-9
PROBE    = 8e-9
LOAD_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_1")

# Ratios, time step and stop of each run. CLKDIV opens three CLKDIV periods
# after reset, through the OE flops. /1 and /2 need the 5 ps step, since at
# 25 ps the /1 difference read 0.37% high at tt. That run costs four times the
# /3 and /5 run and no row judges it, so only the corner runs at a 50% input
# take it.
ODD_GROUP  = ((3, 5), 25e-12, 46e-9)
EVEN_GROUP = ((1, 2), 5e-12,  22e-9)
EVEN_INPUT = 50

# SEL5 of odd_divider, SEL1 and SEL0 of divider_mux
SELECT = {1: (0, 0, 0), 2: (0, 0, 1), 3: (0, 1, 0), 5: (1, 1, 1)}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def level(bit):
    return "{vdd}" if bit else "0"


def deck(ratios, source_duties, stop, step):
    lines = [
        spice.preamble("divider: divided clock duty at 800 MHz", kit=spice.DRIVER_CELLS + LOAD_CELLS),
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VOE OE 0 {vdd}",
        "",
        "* reset released once through a kit buffer",
        f"VRST RSTB_SRC 0 PWL(0 0 {RELEASE:.4g} 0 {RELEASE + 50e-12:.4g} {{vdd}})",
        "XRST RSTB_SRC VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_1",
    ]
    for ratio, source_duty in zip(ratios, source_duties):
        sel5, sel1, sel0 = SELECT[ratio]
        lines += [
            "",
            f"* divide by {ratio}, divider_mux on its own supply",
            spice.clock_driver(f"ck{ratio}", f"CLK{ratio}", PERIOD, source_duty / 100, delay=0.3e-9),
            f"CW{ratio}A CLK{ratio} VSS 20f",
            f"VSEL5_{ratio} SEL5_{ratio} 0 {level(sel5)}",
            f"VSEL1_{ratio} SEL1_{ratio} 0 {level(sel1)}",
            f"VSEL0_{ratio} SEL0_{ratio} 0 {level(sel0)}",
            f"XOD{ratio} VDD VSS RSTB CLK{ratio} SEL5_{ratio} CLKO{ratio} odd_divider",
            f"CW{ratio}B CLKO{ratio} VSS 20f",
            f"VDM{ratio} VDM{ratio} 0 {{vdd}}",
            f"XDM{ratio} VDM{ratio} VSS RSTB OE CLK{ratio} CLKO{ratio} SEL1_{ratio} SEL0_{ratio} "
            f"CLKDIV{ratio} divider_mux",
            "* CLKDIV domain: 50 fF and a clock buffer",
            f"CL{ratio} CLKDIV{ratio} VSS 50f",
            f"XL{ratio} CLKDIV{ratio} VSS VSS VDD VDD TREE{ratio} sky130_fd_sc_hd__clkbuf_4",
            f"CT{ratio} TREE{ratio} VSS 5f",
        ]
    probes = " ".join(f"v(CLK{r}) v(CLKO{r}) v(CLKDIV{r}) i(VDM{r})" for r in ratios)
    lines += [
        "",
        ".control",
        f"tran {step * 1e12:.4g}p {stop:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name(ratios)}.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def name(ratios):
    return "divider" + "".join(str(ratio) for ratio in ratios)


# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------

def simulate(ratios, source_duties, where, stop, step, start):
    spice.run(deck(ratios, source_duties, stop, step), name(ratios), where["dir"])
    table = waves.read_wrdata(os.path.join(where["dir"], f"{name(ratios)}.txt"))
    time = waves.column(table, "time")
    half = where["vdd"] / 2
    pins = [mean_duty_pct(time, waves.column(table, f"v(clk{r})"), half, start) for r in ratios]
    return pins, table


def settled_run(ratios, step, stop, where, target):
    """Each source corrected once from a short run, since mismatch moves each
    driver differently and the drivers shift the duty by a fixed time; the
    full run checks the pins again and is corrected further only if it must."""
    pins, _ = simulate(ratios, [target] * len(ratios), where, PROBE, step, 2 * RELEASE)
    sources = [2 * target - pin for pin in pins]
    _, pins, table = settle_duties(lambda duties: simulate(ratios, duties, where, stop, step, SETTLED),
                                   target, len(ratios), start=sources)
    return pins, table


def main():
    where = spice.corner()
    target = duty_parameter()
    vdd = where["vdd"]
    half = vdd / 2

    groups = [ODD_GROUP]
    if target == EVEN_INPUT and not spice.mismatch(where["header"]):
        groups.append(EVEN_GROUP)

    pins, tables = [], {}
    for ratios, step, stop in groups:
        group_pins, table = settled_run(ratios, step, stop, where, target)
        pins += group_pins
        tables.update({ratio: table for ratio in ratios})
    spice.figure("duty_in_pct", max(pins, key=lambda value: abs(value - target)))

    def wave(ratio, node):
        return waves.column(tables[ratio], "time"), waves.column(tables[ratio], f"{node}{ratio})")

    for ratio in (3, 5):
        time, clko = wave(ratio, "v(clko")
        _, clkdiv = wave(ratio, "v(clkdiv")
        period = ratio * PERIOD
        spice.figure(f"duty{ratio}_pct", worst_duty_pct(time, clko, half, SETTLED, period))
        spice.figure(f"duty{ratio}_clkdiv_pct", worst_duty_pct(time, clkdiv, half, SETTLED, period))
        spice.figure(f"duty{ratio}_clkdiv_diff_pct",
                     duty_difference_pct(time, clko, clkdiv, half, SETTLED, period))

    # /1 is judged against its own input pin, /2 against 50%
    if 1 in tables:
        time, clk = wave(1, "v(clk")
        _, clkdiv = wave(1, "v(clkdiv")
        spice.figure("duty1_clkdiv_pct", worst_duty_pct(time, clkdiv, half, SETTLED, PERIOD))
        spice.figure("duty1_clkdiv_diff_pct", duty_difference_pct(time, clk, clkdiv, half, SETTLED, PERIOD))
        time, clkdiv = wave(2, "v(clkdiv")
        spice.figure("duty2_clkdiv_pct", worst_duty_pct(time, clkdiv, half, SETTLED, 2 * PERIOD))
    else:
        print(f"divider: /1 and /2 are run at the corners at a {EVEN_INPUT}% input only")

    # CLKDIV's cycles start once OES is set, so the flops' one-off steps fall outside
    for ratio in sorted(tables):
        time, current = wave(ratio, "i(vdm")
        _, clkdiv = wave(ratio, "v(clkdiv")
        spice.figure(f"power{ratio}_uw", cycle_power_uw(time, current, clkdiv, vdd, SETTLED, ratio * PERIOD))


if __name__ == "__main__":
    try:
        main()
        spice.figure("cpu_min", spice.cpu_minutes())
    except (spice.SimulationError, MeasureError, waves.WaveError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
