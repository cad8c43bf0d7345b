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

# DLO late (positive) or early at the injected edge, in ps, at N and OUT's rate
SWEEP     = ((16, TYPICAL, (-1000, -300, 0, 300, 600)),
             (8, 400e6, (-1000, -300, 0, 600, 1000)))
# The sweep's window opens 0.3 of a period before each DLO rise, longer than
# the N3 tap gives, so a late ring is injected early and FBEN falls well ahead
# of the DLO edge that FB must still pass.
AHEAD     = 0.3
MEASURED  = 3
EDGE      = 50e-12


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code(n):
    bits = [(n >> k) & 1 for k in (4, 3, 2, 1, 0)]
    return "\n".join(f"VN{4 - k} N{4 - k} VSS {{{'vdd' if bit else 0}}}" for k, bit in enumerate(bits))


def steady_drivers(period):
    return "\n".join([
        "* REF and DLO rise together, as in lock. The delay line's window opens a",
        "* fixed time before each DLO rise and closes as long before each fall.",
        spice.clock_driver("dlo", "DLO", period, 0.5, REF_EDGE),
        spice.clock_driver("winb", "WINB", period, 0.5, REF_EDGE + period / 2 - WINDOW),
    ])


def deck(name, n, frequency, stop, drivers=None, step=5e-12):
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
        spice.clock_driver("ref", "REF", reference, 0.5, REF_EDGE),
        drivers or steady_drivers(period),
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
        "* FB and REFD loads: the pfd's two flops, kit dfrtp_2 clocked by each.",
        *ring.LINE_INPUT,
        "XRB VDD VSS OUT OUTBUF ring_buffer",
        *ring.BUFFER_LOADS,
        "XLF FB   VDD RSTB VSS VSS VDD VDD LF sky130_fd_sc_hd__dfrtp_2",
        "XLR REFD VDD RSTB VSS VSS VDD VDD LR sky130_fd_sc_hd__dfrtp_2",
        "COUT    OUT    VSS 20f",
        "COUTBUF OUTBUF VSS 20f",
        "CWINB   WINB   VSS 20f",
        "CFB     FB     VSS 20f",
        "CREFD   REFD   VSS 20f",
        "CSELREQ SELREQ VSS 20f",
        "CFBEN   FBEN   VSS 20f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.6g} 0 {min(step, period / 50):.3g}",
        f"wrdata {name}.txt v(REF) v(DLO) v(OUT) v(SELREQ) v(FBEN) v(FB) v(REFD) v(xmux.sel) i(VDDD)",
        ".endc",
        ".end",
    ])


def simulate(name, n, frequency, cycles, drivers=None, step=5e-12):
    where = spice.corner()
    reference = n / frequency
    stop = REF_EDGE + (2 + cycles) * reference
    spice.run(deck(name, n, frequency, stop, drivers, step), name, where["dir"])
    table = waves.read_wrdata(Path(where["dir"]) / f"{name}.txt")
    return table, REF_EDGE + 2 * reference, where["vdd"]


# ----------------------------------------------------------------------------
# Late and early ring
# ----------------------------------------------------------------------------

def ring_edges(n, frequency, shift, cycles, ahead=AHEAD):
    """DLO's rising and falling edges for a ring shift late (early if negative) at each injected edge.

    Each reference cycle's ring starts from its injected edge, which is REF's edge
    or, if the window opens later, the window's opening, and spreads its n edges
    evenly up to the next REF edge plus shift. Cycles start one before REF_EDGE."""
    period = 1 / frequency
    reference = n * period
    window = ahead * period
    rises, falls = [], []
    for cycle in range(-1, cycles):
        edge = REF_EDGE + cycle * reference
        injected = edge + max(0.0, shift - window)
        spacing = (edge + reference + shift - injected) / n
        cycle_rises = injected + spacing * np.arange(1, n + 1)
        rises.extend(cycle_rises)
        falls.extend(cycle_rises + spacing / 2)
    rises, falls = np.array(rises), np.array(falls)
    keep = rises - window > 2 * EDGE
    return rises[keep], falls[keep]


def pwl(rises, falls, vdd, high=False):
    """PWL points of a clock that leaves its rest level at each rise and returns at each fall.

    The rest level is low, or high with high=True (then a rise is the fall to 0)."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size == 0 or rises.shape != falls.shape:
        raise waves.WaveError("a PWL clock needs equal, non-empty lists of rises and falls")
    rest, active = (vdd, 0.0) if high else (0.0, vdd)
    times = np.column_stack([rises, rises + EDGE, falls, falls + EDGE]).ravel()
    if times[0] <= 0 or np.any(np.diff(times) <= 0):
        raise waves.WaveError("PWL edges overlap or are out of order")
    values = np.tile([rest, active, active, rest], rises.size)
    points = [f"0 {rest:.4g}"] + [f"{time:.6g} {value:.4g}" for time, value in zip(times, values)]
    return "\n".join("+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8))


def edge_driver(name, node, points):
    """The kit clock driver with the given PWL points in place of its pulse."""
    lines = spice.clock_driver(name, node, 1e-9).splitlines()
    return "\n".join([f"V{name} {name}_src VSS PWL(", points, "+ )"] + lines[1:])


def shifted_drivers(n, frequency, shift, vdd, ahead=AHEAD):
    rises, falls = ring_edges(n, frequency, shift * 1e-12, 3 + MEASURED, ahead)
    window = ahead / frequency
    return "\n".join([
        f"* DLO {shift:+d} ps at each injected edge; WINB falls {ahead} of a period",
        "* ahead of each DLO rise and rises as far ahead of each fall.",
        edge_driver("dlo", "DLO", pwl(rises, falls, vdd)),
        edge_driver("winb", "WINB", pwl(rises - window, falls - window, vdd, high=True)),
    ])


def counts_around(centres, edges, span):
    """Edges within half a span either side of each centre, one count per centre."""
    centres = np.sort(np.asarray(centres, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if centres.size == 0:
        raise waves.WaveError("no centres to count around")
    return np.array([np.count_nonzero((edges >= c - span / 2) & (edges < c + span / 2)) for c in centres])


def delay_from_last(events, edges, window):
    """Delay to each event from the last edge before it; an event with none within window fails."""
    edges = np.sort(np.asarray(edges, dtype=float))
    delays = []
    for event in np.asarray(events, dtype=float):
        before = edges[(edges < event) & (edges > event - window)]
        if before.size == 0:
            raise waves.WaveError(f"no edge in the {window * 1e12:.0f} ps before {event * 1e9:.3f} ns")
        delays.append(event - before[-1])
    if not delays:
        raise waves.WaveError("no events")
    return np.array(delays)


def from_nearest(edges, marks):
    """Each edge's time after the nearest mark, negative where the mark comes later."""
    marks = np.asarray(marks, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if marks.size == 0 or edges.size == 0:
        raise waves.WaveError("no marks or no edges")
    nearest = marks[np.argmin(np.abs(marks[None, :] - edges[:, None]), axis=1)]
    return edges - nearest


def shift_run(n, frequency, shift):
    """FB edges per reference cycle at two levels, FB's delay from DLO and REFD's from REF,
    FB's shortest pulse, and how long after FBEN's fall each passed DLO edge came."""
    name = f"shift{n}_{'late' if shift >= 0 else 'early'}{abs(shift)}"
    vdd = spice.corner()["vdd"]
    drivers = shifted_drivers(n, frequency, shift, vdd)
    table, start, vdd = simulate(name, n, frequency, MEASURED + 0.6, drivers, step=10e-12)
    reference = n / frequency
    time = waves.column(table, "time")
    references = ring.edges_after(rises(table, "ref", vdd / 2), start + reference / 2)
    references = references[references < time[-1] - reference / 2]
    counts = [ring.worst_count(counts_around(references, rises(table, "fb", vdd * level), reference), 1)
              for level in (0.2, 0.8)]
    first = references[0] - reference / 2
    fb = ring.edges_after(rises(table, "fb", vdd / 2), first)
    dlo = rises(table, "dlo", vdd / 2)
    fb_delay = delay_from_last(fb, dlo, 0.5 * reference / n)
    refd_delay = ring.first_after(references, rises(table, "refd", vdd / 2), 0.5 * reference / n)
    if refd_delay.size != references.size:
        raise waves.WaveError(f"{name}: REFD answered {refd_delay.size} of {references.size} REF edges")
    pulse = np.min(ring.pulses(time, waves.column(table, "v(fb)"), vdd / 2, first))
    fben = waves.crossings(time, waves.column(table, "v(fben)"), vdd / 2, "fall")
    after_fall = from_nearest(fb - fb_delay, fben)
    return {
        "edges": ring.worst_count(counts, 1),
        "fb_delay": fb_delay,
        "skew": float(np.mean(fb_delay) - np.mean(refd_delay)),
        "pulse": pulse,
        "after_fall": float(np.max(after_fall)),
    }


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
    sweep()


def sweep():
    """FB gate with DLO late and early at the injected edge."""
    print("N   MHz   DLO ps   FB edges   FB delay ps   FB-REFD ps   FB pulse ps   DLO after FBEN fall ps")
    results = []
    for n, frequency, shifts in SWEEP:
        for shift in shifts:
            result = shift_run(n, frequency, shift)
            results.append(result)
            print(f"{n:<3d} {frequency / 1e6:<5.0f} {shift:+6d}   {result['edges']:^8d}   "
                  f"{np.min(result['fb_delay']) * 1e12:5.1f} {np.max(result['fb_delay']) * 1e12:5.1f}   "
                  f"{result['skew'] * 1e12:+8.2f}     {result['pulse'] * 1e12:8.1f}      "
                  f"{result['after_fall'] * 1e12:+8.1f}", flush=True)
    spice.figure("sweep_fb_edges_per_cycle", ring.worst_count([r["edges"] for r in results], 1))
    spice.figure("sweep_fb_delay_min_ps", min(np.min(r["fb_delay"]) for r in results) * 1e12)
    spice.figure("sweep_fb_delay_max_ps", max(np.max(r["fb_delay"]) for r in results) * 1e12)
    spice.figure("sweep_fb_refd_skew_ps", waves.worst([r["skew"] * 1e12 for r in results], 0.0))
    spice.figure("sweep_min_fb_pulse_ps", min(r["pulse"] for r in results) * 1e12)
    spice.figure("sweep_dlo_after_fben_fall_ps", max(r["after_fall"] for r in results) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError) as error:
        print(f"counter: {error}", file=sys.stderr)
        sys.exit(1)
