# ----------------------------------------------------------------------------
# dline.py    ring tuning curves of delay_line, every band
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from kaitrim import dline, ring, spice, waves

KIT = spice.DRIVER_CELLS + ("sky130_fd_sc_hd__buf_1",) + ring.BUFFER_LOAD_CELLS


# A ring slower than the runs' lengths allow (band 0 at VLO when slow and cold)
# is run once more at this many times the length.
LONGER = 3.0


def measure(folder, vdd, runs):
    """Period, power and ICOPY current of each run, and the runs with too few cycles."""
    periods = {}
    powers = {}
    copies = {}
    short = []
    for band, vctrl in runs:
        table = waves.read_wrdata(os.path.join(folder, dline.run_name(band, vctrl) + ".txt"))
        time = waves.column(table, "time")
        out = waves.column(table, "v(out)")
        current = waves.column(table, "i(vddl)")
        copy = waves.column(table, "i(vicopy)")
        try:
            periods[(band, vctrl)] = dline.mean_period(time, out, vdd)
            powers[(band, vctrl)] = dline.supply_power(time, out, current, vdd)
            copies[(band, vctrl)] = dline.mean_current(time, out, copy, vdd)
        except dline.TooFewCycles:
            short.append((band, vctrl))
        except dline.DlineError as error:
            raise dline.DlineError(f"band {band} at {vctrl} V: {error}") from None
    return periods, powers, copies, short


def simulate(where, runs, name, length=1.0, lengths=None):
    deck = "\n".join([
        spice.preamble("dline: delay_line and injection_mux ring, every band beside VLO and VHI and at VMID", kit=KIT),
        dline.netlist(),
        "",
        dline.control(runs, where["vdd"], length=length, lengths=lengths),
    ])
    spice.run(deck, name, where["dir"])
    return measure(where["dir"], where["vdd"], runs)


def lengthen(where, results, short, name):
    """Runs that ended with too few cycles, once more at LONGER times the usual."""
    if not short:
        return
    print(f"dline: {len(short)} runs with too few cycles, run again {LONGER:g} times longer: {short}")
    *longer, still = simulate(where, short, name, LONGER)
    if still:
        raise dline.DlineError(f"too few cycles in runs {still} at {LONGER:g} times the length")
    for table, update in zip(results, longer):
        table.update(update)


def main():
    where = spice.corner()

    # the sizing band at the usual length, then the others sized from it
    sizing = dline.sizing_points()
    *results, short = simulate(where, sizing, "dline_sizing")
    lengthen(where, results, short, "dline_sizing_longer")
    periods, powers, copies = results
    others = [run for run in dline.points() if run not in sizing]
    *sized, short = simulate(where, others, "dline", lengths=dline.sized_lengths(periods, others))
    for table, update in zip(results, sized):
        table.update(update)
    lengthen(where, results, short, "dline_longer")

    figures = dline.summarize(periods, copies)
    band, vctrl = dline.nearest(periods)
    power = dline.end_power(powers, band, vctrl)
    if power <= 0:
        raise dline.DlineError(f"no supply power drawn at band {band}, VCTRL {vctrl} V")
    figures["power_800_uw"] = 1e6 * power
    figures["power_800_band"] = band
    figures["power_800_vctrl_v"] = vctrl

    for name, value in figures.items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
        spice.figure("cpu_min", spice.cpu_minutes())
    except (spice.SimulationError, waves.WaveError, dline.DlineError) as error:
        print(f"dline: {error}", file=sys.stderr)
        sys.exit(1)
