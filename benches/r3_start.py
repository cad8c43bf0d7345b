# ----------------------------------------------------------------------------
# r3_start.py    detector pulses after reset release, whole IP
# ----------------------------------------------------------------------------
# The IP starts from the lock voltage of the chosen band, as at a standby exit
# with kept codes. The counter, mux and arbiter leave reset before the first
# reference edge, so that edge is injected. The detector leaves reset 3 ns
# after it. A second run at N = 8 releases the detector with the others, as
# the first plan did, to show the pulse that the separate reset removes.

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from kaitrim import lock, spice, waves  # noqa: E402
from kaitrim.top import (FIRST_REF, KIT, REF_PERIOD, choose_band, includes,  # noqa: E402
                         lock_voltage, top)

CYCLES = 3


def start_run(folder, name, vdd, ratio, band, vctrl, rstb_pfd_at):
    stop = FIRST_REF + (CYCLES + 1) * REF_PERIOD
    ref = spice.clock_driver("ref", "REF", REF_PERIOD, delay=FIRST_REF, vdd="VDDB")
    deck = "\n".join([
        spice.preamble(f"reset release, N = {ratio}", KIT),
        includes(),
        top(vdd, band, 0, rstb_pfd_at, ref, ratio),
        f".ic v(VCTRL)={vctrl:.4f}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(REF) v(xk.xcore.up) v(xk.xcore.dn) v(VCTRL)",
        f"tran 10p {stop:.4g}",
        f"wrdata {name}.txt v(REF) v(xk.xcore.up) v(xk.xcore.dn) v(VCTRL)",
        ".endc", ".end",
    ])
    spice.run(deck, name, folder)
    table = waves.read_wrdata(folder / f"{name}.txt")
    time = table["time"]
    edges = waves.crossings(time, waves.column(table, "v(ref)"), vdd / 2)
    if edges.size < CYCLES + 1:
        raise waves.WaveError(f"{name}: {edges.size} reference edges, not {CYCLES + 1}")
    widths = []
    for edge in edges[1:CYCLES + 1]:
        start, stop = edge - 0.1 * REF_PERIOD, edge + 0.9 * REF_PERIOD
        up = lock.high_time(time, waves.column(table, "v(xk.xcore.up)"), vdd / 2, start, stop)
        down = lock.high_time(time, waves.column(table, "v(xk.xcore.dn)"), vdd / 2, start, stop)
        widths.append((up, down))
    step = float(np.interp(edges[CYCLES], time, waves.column(table, "v(vctrl)")) - vctrl)
    return widths, step


def main():
    where = spice.corner()
    vdd = where["vdd"]
    folder = Path(where["dir"])

    for ratio in (16, 8):
        band, _ = choose_band(folder, vdd, ratio)
        vctrl, _, band = lock_voltage(folder, band, vdd, ratio)
        widths, step = start_run(folder, f"n{ratio}", vdd, ratio, band, vctrl, FIRST_REF + 3e-9)
        for cycle, (up, down) in enumerate(widths, start=1):
            spice.figure(f"n{ratio}_up{cycle}_ps", up * 1e12)
            spice.figure(f"n{ratio}_dn{cycle}_ps", down * 1e12)
        spice.figure(f"n{ratio}_vctrl_step_mv", step * 1e3)

    widths, step = start_run(folder, "n8_together", vdd, 8, band, vctrl, FIRST_REF - 2e-9)
    spice.figure("n8_together_up1_ps", widths[0][0] * 1e12)
    spice.figure("n8_together_vctrl_step_mv", step * 1e3)


if __name__ == "__main__":
    main()
