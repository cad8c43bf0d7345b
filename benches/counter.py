# ----------------------------------------------------------------------------
# counter.py    injection_mux and select_counter on clock drivers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaitrim import ring, spice, waves  # noqa: E402

FAST      = 1.1e9
TYPICAL   = 800e6
REF_EDGE  = 1e-9
# WINB falls this long before DLO rises, less than the ring gives at 800 MHz
WINDOW    = 150e-12
KIT       = spice.DRIVER_CELLS + ("sky130_fd_sc_hd__dfrtp_2",) + ring.BUFFER_LOAD_CELLS


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code(n):
    bits = [(n >> k) & 1 for k in (4, 3, 2, 1, 0)]
    return "\n".join(f"VN{4 - k} N{4 - k} VSS {{{'vdd' if bit else 0}}}" for k, bit in enumerate(bits))


def deck(name, n, frequency, stop):
    period = 1 / frequency
    reference = n * period
    release = REF_EDGE + 1.5 * reference
    return "\n".join([
        spice.preamble(f"{name}: injection_mux and select_counter, N = {n}", kit=KIT),
        "VDD  VDD  0 {vdd}",
        "VDDD VDDD 0 {vdd}",
        "VSS  VSS  0 0",
        code(n),
        "",
        "* REF and DLO rise together, as in lock. The delay line's window opens a",
        "* fixed time before each DLO rise and closes as long before each fall.",
        spice.clock_driver("ref", "REF", reference, 0.5, REF_EDGE),
        spice.clock_driver("dlo", "DLO", period, 0.5, REF_EDGE),
        spice.clock_driver("winb", "WINB", period, 0.5, REF_EDGE + period / 2 - WINDOW),
        "",
        "* RSTB is released while REF is low. A driven DLO keeps toggling in reset,",
        "* unlike the closed ring, so a release with REF high would clear SEL early.",
        spice.clock_driver("rst", "RSTB", 1e-6, 0.99, release),
        "",
        "XMUX VDDD VSS RSTB REF DLO SELREQ FBEN OUT FB REFD WINB injection_mux",
        "XCNT VDDD VSS RSTB OUT N4 N3 N2 N1 N0 SELREQ FBEN select_counter",
        "",
        "* OUT loads: the delay line's first inverter and the ring buffer, whose own",
        "* loads are output_buffer's flops and gate and the dividers' input inverters.",
        "* FB load: the pfd's FB flop, a kit dfrtp_2 clocked by FB.",
        *ring.LINE_INPUT,
        "XRB VDD VSS OUT OUTBUF ring_buffer",
        *ring.BUFFER_LOADS,
        "XLF FB VDD RSTB VSS VSS VDD VDD LF sky130_fd_sc_hd__dfrtp_2",
        "COUT    OUT    VSS 20f",
        "COUTBUF OUTBUF VSS 20f",
        "CWINB   WINB   VSS 20f",
        "CFB     FB     VSS 20f",
        "CSELREQ SELREQ VSS 20f",
        "CFBEN   FBEN   VSS 20f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.6g} 0 {min(5e-12, period / 50):.3g}",
        f"wrdata {name}.txt v(REF) v(DLO) v(OUT) v(SELREQ) v(FBEN) v(FB) v(xmux.sel) i(VDDD)",
        ".endc",
        ".end",
    ])


def simulate(name, n, frequency, cycles):
    where = spice.corner()
    reference = n / frequency
    stop = REF_EDGE + (2 + cycles) * reference
    spice.run(deck(name, n, frequency, stop), name, where["dir"])
    table = waves.read_wrdata(Path(where["dir"]) / f"{name}.txt")
    return table, REF_EDGE + 2 * reference, where["vdd"]


def rises(table, node, level):
    return waves.crossings(waves.column(table, "time"), waves.column(table, f"v({node})"), level, "rise")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def count_run(n):
    """Count, shortest OUT pulse, skew, SEL margin and FB edges with OUT at 1.1 GHz."""
    table, start, vdd = simulate(f"count{n}", n, FAST, 4.2)
    level = vdd / 2
    time = waves.column(table, "time")
    early = start - 0.1 / FAST
    out = ring.edges_after(rises(table, "out", level), early)
    marks = ring.edges_after(rises(table, "selreq", level), start)
    count = ring.worst_count(ring.counts_between(out, marks), n)
    shortest = np.min(ring.pulses(time, waves.column(table, "v(out)"), level, early))
    references = ring.edges_after(rises(table, "ref", level), early)
    skew = ring.mux_skew(references, ring.edges_after(rises(table, "dlo", level), start),
                         out, window=0.5 / FAST, guard=0.25 / FAST)

    # The first REF edge after reset is injected with SEL held from reset and has no FB edge.
    later = ring.edges_after(references, start + 0.5 / FAST)
    margin = np.min(ring.set_lead(rises(table, "xmux.sel", level), later, 0.5 * n / FAST))
    feedback = ring.worst_count(ring.counts_between(rises(table, "fb", level), later - 0.5 / FAST), 1)
    return count, shortest, skew, margin, feedback


def power_run():
    """Mean supply power of both cells with OUT at 800 MHz, N = 16."""
    table, start, vdd = simulate("power", 16, TYPICAL, 2)
    time = waves.column(table, "time")
    current = waves.column(table, "i(vddd)")
    inside = time >= start + 16 / TYPICAL
    if np.count_nonzero(inside) < 100:
        raise waves.WaveError("too few points in the power window")
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return -mean * vdd


def main():
    count8, pulse8, skew8, lead8, feedback8 = count_run(8)
    count16, pulse16, skew16, lead16, feedback16 = count_run(16)
    spice.figure("count8", count8)
    spice.figure("count16", count16)
    spice.figure("fb_edges_per_cycle", ring.worst_count([feedback8, feedback16], 1))
    spice.figure("min_out_pulse_ps", min(pulse8, pulse16) * 1e12)
    spice.figure("selreq_lead_ps", min(lead8, lead16) * 1e12)
    spice.figure("mux_skew_ps", waves.worst([skew8 * 1e12, skew16 * 1e12], 0.0))
    spice.figure("power_uw", power_run() * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError) as error:
        print(f"counter: {error}", file=sys.stderr)
        sys.exit(1)
