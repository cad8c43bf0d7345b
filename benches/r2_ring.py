# ----------------------------------------------------------------------------
# r2_ring.py    injected ring 1 to 10% off, pulses, count, stalls
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaitrim import ring, spice, waves  # noqa: E402

N           = 16
REFERENCE   = 20e-9
TARGET      = REFERENCE / N
CASES       = {"lock": 1.0, **{f"{kind}{percent}": 1 + sign * percent / 100
                               for kind, sign in (("slow", 1), ("fast", -1)) for percent in (1, 2, 3, 5, 10)}}
VCTRL_RANGE = (0.55, 1.25)
STEPS       = 6
STALL       = 4 * TARGET
TOLERANCE   = 3e-3
FREE_STOP   = 2e-9 + 22 * TARGET
REF_DELAY   = 5e-9
RELEASE     = 18e-9
CYCLES      = 5
KIT         = spice.DRIVER_CELLS + ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dfrtp_1") + ring.BUFFER_LOAD_CELLS


class RingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def band_sources(band, vdd):
    return "\n".join(f"VB{bit} BAND{bit} VSS {vdd * ((band >> bit) & 1):.4g}" for bit in (2, 1, 0))


def netlist(band, vctrl, vdd, closed):
    """Ring of delay_line and injection_mux with select_counter on OUT.

    Open (closed=False), SELREQ at the mux is held low and REF gives one edge, so the
    ring runs free. Closed, the counter drives SELREQ and REF runs at 50 MHz."""
    code = "\n".join(f"VN{bit} N{bit} VSS {vdd * ((N >> bit) & 1):.4g}" for bit in (4, 3, 2, 1, 0))
    if closed:
        reference = spice.clock_driver("ref", "REF", REFERENCE, 0.5, REF_DELAY)
        request = "SELREQ"
        release = RELEASE
    else:
        reference = spice.clock_driver("ref", "REF", 1e-6, 0.9, 2e-9)
        request = "HOLD"
        release = 1e-9
    return "\n".join([
        "VDD  VDD  0 {vdd}",
        "VSS  VSS  0 0",
        "VEN  EN   VSS {vdd}",
        "VHOLD HOLD VSS 0",
        f"VCT  VCTRL VSS {vctrl:.5g}",
        band_sources(band, vdd),
        code,
        "",
        "* reset released through a kit buffer",
        f"VRS  RSTB_SRC VSS PWL(0 0 {release:.4g} 0 {release + 50e-12:.4g} {vdd:.4g})",
        "XRSB RSTB_SRC VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_1",
        reference,
        "",
        "XBIAS VDD VSS EN IREF IFLOOR VMID VHI VLO bias",
        "XDL   VDD VSS EN OUT DLO VCTRL IFLOOR BAND2 BAND1 BAND0 WINB ICOPY delay_line",
        f"XMUX  VDD VSS RSTB REF DLO {request} FBEN OUT FB REFD WINB injection_mux",
        "XCNT  VDD VSS RSTB OUT N4 N3 N2 N1 N0 SELREQ FBEN select_counter",
        "",
        "* next stages: charge_pump's IREF diode, the arbiter, pfd's FB flop, and",
        "* the ring buffer with its own loads",
        "XIREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        "XICOPY ICOPY ICOPY VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=16",
        f"XBB   VDD VSS RSTB REF DLO {request} FBEN EARLY bang_bang",
        "XLF   FB VDD RSTB VSS VSS VDD VDD LF sky130_fd_sc_hd__dfrtp_1",
        "XRB   VDD VSS OUT OUTBUF ring_buffer",
        *ring.BUFFER_LOADS,
        "",
        "* wires between blocks",
        "COUT    OUT    VSS 20f",
        "CDLO    DLO    VSS 20f",
        "CFB     FB     VSS 20f",
        "CSELREQ SELREQ VSS 20f",
        "CFBEN   FBEN   VSS 20f",
        "CIFL    IFLOOR VSS 20f",
        "COUTBUF OUTBUF VSS 20f",
        "CEARLY  EARLY  VSS 20f",
        "CWINB   WINB   VSS 20f",
        "CICOPY  ICOPY  VSS 20f",
    ])


def deck(name, band, vctrl, closed):
    where = spice.corner()
    stop = REF_DELAY + (CYCLES + 1.2) * REFERENCE if closed else FREE_STOP
    vectors = "v(OUT) v(REF) v(SELREQ) v(DLO) v(xmux.sel) v(xmux.selb)" if closed else "v(OUT)"
    return "\n".join([
        spice.preamble(f"{name}: injected ring at N = {N}", kit=KIT),
        netlist(band, vctrl, where["vdd"], closed),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {stop:.4g} 0 {TARGET / 50:.3g}",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        ".end",
    ])


def simulate(name, band, vctrl, closed):
    where = spice.corner()
    spice.run(deck(name, band, vctrl, closed), name, where["dir"])
    return waves.read_wrdata(Path(where["dir"]) / f"{name}.txt"), where["vdd"]


# ----------------------------------------------------------------------------
# Free-running period and its search
# ----------------------------------------------------------------------------

def free_period(table, vdd, settle=6):
    """Mean OUT period after the first settle cycles of a free ring."""
    rises = waves.crossings(waves.column(table, "time"), waves.column(table, "v(out)"), vdd / 2, "rise")
    if rises.size < settle + 5:
        raise RingError(f"{rises.size} OUT edges in the free ring, need {settle + 5}")
    rises = rises[settle:]
    return (rises[-1] - rises[0]) / (rises.size - 1)


def search(period_of, target, low, high, steps=STEPS, tolerance=TOLERANCE):
    """VCTRL that gives target period, by bisection over a fixed number of steps.

    period_of falls with VCTRL. The interval is split at the interpolated point when
    that lies well inside it, and at the middle otherwise."""
    period_low, period_high = period_of(low), period_of(high)
    if not period_high <= target <= period_low:
        raise RingError(f"{target * 1e12:.0f} ps lies outside {period_high * 1e12:.0f} to "
                        f"{period_low * 1e12:.0f} ps over VCTRL {low} to {high} V")
    best = min((abs(period_low - target), low), (abs(period_high - target), high))
    for _ in range(steps):
        guess = low + (period_low - target) * (high - low) / (period_low - period_high)
        span = high - low
        if not low + 0.1 * span < guess < high - 0.1 * span:
            guess = 0.5 * (low + high)
        period = period_of(guess)
        best = min(best, (abs(period - target), guess))
        if abs(period - target) < tolerance * target:
            return guess
        if period > target:
            low, period_low = guess, period
        else:
            high, period_high = guess, period
    if best[0] > 5 * tolerance * target:
        raise RingError(f"no VCTRL within {5 * tolerance:.1%} of {target * 1e12:.0f} ps after {steps} steps")
    return best[1]


def choose_band(period_of, target, vctrl=0.9):
    """Binary search over the three band bits at mid VCTRL, as the controller does."""
    band = 0
    for bit in (4, 2, 1):
        if period_of(band + bit, vctrl) > target:
            band += bit
    return band


def bracket(known, target):
    """The narrowest VCTRL span from the runs so far, {vctrl: period}, that holds target."""
    low, high = VCTRL_RANGE
    slower = [vctrl for vctrl, period in known.items() if period >= target]
    faster = [vctrl for vctrl, period in known.items() if period <= target]
    return max(slower, default=low), min(faster, default=high)


def tune(period_of, target, known=None):
    """Band and VCTRL for target period; the neighbour band is tried once if the first misses.

    known(band) gives the runs of a band so far, which narrow the search."""
    band = choose_band(period_of, target)
    low, high = VCTRL_RANGE
    if target < period_of(band, high) and band < 7:
        band += 1
    elif target > period_of(band, low) and band > 0:
        band -= 1
    if known is not None:
        low, high = bracket(known(band), target)
    return band, search(lambda vctrl: period_of(band, vctrl), target, low, high)


# ----------------------------------------------------------------------------
# Closed ring
# ----------------------------------------------------------------------------

def closed_figures(table, vdd):
    """Count, shortest OUT pulse, what became of each REF edge, any stall, and the
    shortest time the REF leg was enabled before an edge it passed.

    The REF edge that starts the ring is left out of the injection counts."""
    time = waves.column(table, "time")
    level = vdd / 2
    out = waves.column(table, "v(out)")
    references = waves.crossings(time, waves.column(table, "v(ref)"), level, "rise")
    start = references[references > RELEASE]
    if start.size == 0:
        raise RingError("no REF edge after reset release")
    rises = waves.crossings(time, out, level, "rise")
    marks = ring.edges_after(waves.crossings(time, waves.column(table, "v(selreq)"), level, "rise"), start[0])
    later = ring.edges_after(references, start[0] + 0.5 * REFERENCE)
    enable = waves.column(table, "v(xmux.sel)")
    injected, held, withheld = ring.classify(later, time, enable, waves.column(table, "v(xmux.selb)"), level)
    longest = ring.longest_phase(time, out, level, start[0] + 0.5 * REFERENCE)
    figures = {
        "count": ring.worst_count(ring.counts_between(rises, marks), N),
        "min_pulse_ps": 1e12 * np.min(ring.pulses(time, out, level, start[0] - 0.2 * TARGET)),
        "injected": injected,
        "held": held,
        "withheld": withheld,
        "references": later.size,
        "longest_phase_ps": 1e12 * longest,
        "stalled": int(longest > STALL),
    }

    # how long the REF leg was enabled before each edge it passed on time
    on_time = later[np.interp(later, time, enable) > level]
    if on_time.size:
        leads = ring.set_lead(waves.crossings(time, enable, level, "rise"), on_time, 0.5 * REFERENCE)
        figures["enable_lead_ps"] = 1e12 * np.min(leads)
    return figures


def main():
    vdd = spice.corner()["vdd"]
    memo = {}

    def period_of(band, vctrl):
        key = (band, round(vctrl, 5))
        if key not in memo:
            table, _ = simulate(f"free{len(memo)}", band, vctrl, closed=False)
            memo[key] = free_period(table, vdd)
        return memo[key]

    def known(band):
        return {vctrl: period for (each, vctrl), period in memo.items() if each == band}

    for case, ratio in CASES.items():
        band, vctrl = tune(period_of, ratio * TARGET, known)
        spice.figure(f"r2_{case}_band", band)
        spice.figure(f"r2_{case}_vctrl_v", vctrl)
        spice.figure(f"r2_{case}_free_period_ps", period_of(band, vctrl) * 1e12)
        table, _ = simulate(case, band, vctrl, closed=True)
        for name, value in closed_figures(table, vdd).items():
            spice.figure(f"r2_{case}_{name}", value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError, RingError) as error:
        print(f"r2_ring: {error}", file=sys.stderr)
        sys.exit(1)
