# ----------------------------------------------------------------------------
# dline.py    delay line ring deck and tuning-curve figures
# ----------------------------------------------------------------------------

import numpy as np

from kaitrim import ring, spice, waves

BANDS   = tuple(range(8))
VLO     = 0.55
VMID    = 0.9
VHI     = 1.25
STEP    = 0.025
SETTLE  = 5            # OUT cycles dropped after the start
MINIMUM = 4            # whole cycles needed for a period
FLOW    = 320.0        # design range, MHz
FHIGH   = 1000.0
FPOWER  = 800.0
T_REF   = 20e-9        # reference period, for N x K_T at a lock frequency

# the charge pump's reference diode, the load that ICOPY drives in the loop
PUMP_DIODE = "sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=16"


class DlineError(ValueError):
    pass


class TooFewCycles(DlineError):
    pass


ENDS = (("lo", VLO), ("mid", VMID), ("hi", VHI))

# the band whose runs size the others', and the one band run in a pair at VMID
SIZING_BAND = 4


def points():
    """Every (band, VCTRL) run: a step either side of VLO and VHI, and VMID.

    The period at a window end is the mean of the two beside it, which is exact
    to the second order. VMID is run once, but the sizing band keeps a pair
    there, since its slope sets every other band's (mid_slope)."""
    runs = []
    for band in BANDS:
        for _, end in ENDS:
            if end == VMID and band != SIZING_BAND:
                runs.append((band, VMID))
                continue
            for offset in (-STEP, STEP):
                runs.append((band, round(end + offset, 4)))
    return runs


def pair(periods, band, end):
    """The periods a step below and a step above a window end."""
    try:
        return periods[(band, round(end - STEP, 4))], periods[(band, round(end + STEP, 4))]
    except KeyError as missing:
        raise DlineError(f"no run at band {band}, VCTRL {missing}") from None


def level(table, band, vctrl):
    """A run's figure at vctrl, or the mean of the two runs a step either side."""
    key = (band, round(vctrl, 4))
    if key in table:
        return table[key]
    return sum(pair(table, band, vctrl)) / 2


def run_name(band, vctrl):
    return f"b{band}_v{int(round(vctrl * 1000)):04d}"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Typical period of each band at VLO, VMID and VHI: it sets each run's largest
# step (about 80 steps a cycle at the fast corner, fewer and the period
# scatters by several ps) and its length (enough cycles at a corner 1.4x slower).
PERIOD_TYPICAL = {
    VLO:  (8.50e-9, 6.71e-9, 5.16e-9, 4.00e-9, 3.29e-9, 2.56e-9, 2.03e-9, 1.63e-9),
    VMID: (4.77e-9, 3.80e-9, 2.96e-9, 2.33e-9, 1.94e-9, 1.56e-9, 1.28e-9, 1.08e-9),
    VHI:  (3.62e-9, 2.89e-9, 2.27e-9, 1.81e-9, 1.53e-9, 1.25e-9, 1.05e-9, 0.91e-9),
}
SLOWEST  = 1.4
START    = 2e-9
REF_EDGE = 50e-12


def typical(band, vctrl):
    end = min(PERIOD_TYPICAL, key=lambda level: abs(vctrl - level))
    return PERIOD_TYPICAL[end][band]


def stop_time(band, vctrl, length=1.0):
    return START + (SETTLE + MINIMUM + 1) * SLOWEST * length * typical(band, vctrl)


def max_step(band, vctrl):
    return float(f"{typical(band, vctrl) / 100:.3g}")


def bits(band):
    return [(band >> shift) & 1 for shift in (2, 1, 0)]


def netlist():
    """Ring of delay_line and injection_mux, each loaded with its next stages."""
    return "\n".join([
        "* supplies, delay line on its own source",
        "VDD  VDD  0 {vdd}",
        "VSS  VSS  0 0",
        "VDDL VDDL 0 {vdd}",
        "",
        "* static controls, the counter at N = 16",
        "VEN  EN   0 {vdd}",
        "VSQ  SELREQ 0 0",
        "VFB  FBEN 0 0",
        "VB2  BAND2 0 0",
        "VB1  BAND1 0 0",
        "VB0  BAND0 0 0",
        "VCT  VCTRL 0 0.9",
        "VN4  N4 0 {vdd}",
        "VN3  N3 0 0",
        "VN2  N2 0 0",
        "VN1  N1 0 0",
        "VN0  N0 0 0",
        "",
        "* reset released at 1 ns through a kit buffer",
        "VRS  RSTB_SRC 0 PWL(0 0 1n 0 1.05n {vdd})",
        "XRSB RSTB_SRC VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_1",
        "",
        "* one REF edge at 2 ns, then held high",
        spice.clock_driver("ref", "REF", 1e-6, duty=0.9, delay=START, edge=REF_EDGE),
        "",
        "* blocks",
        "XBIAS VDD VSS EN IREF IFLOOR VMID VHI VLO bias",
        "XIREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        "XDL VDDL VSS EN OUT DLO VCTRL IFLOOR BAND2 BAND1 BAND0 WINB ICOPY delay_line",
        "",
        "* ICOPY into the pump's reference diode, through a sense source",
        "VICOPY ICOPY ICOPY_DIODE 0",
        f"XICOPY ICOPY_DIODE ICOPY_DIODE VSS VSS {PUMP_DIODE}",
        "XMUX VDD VSS RSTB REF DLO SELREQ FBEN OUT FB REFD WINB injection_mux",
        "",
        "* DLO's next stage: the arbiter's leg copies",
        "XBB VDD VSS RSTB REF DLO SELREQ FBEN EARLY bang_bang",
        "",
        "* OUT's next stages: the counter, running on its own outputs, and the ring buffer",
        "XCNT VDD VSS RSTB OUT N4 N3 N2 N1 N0 CNT_REQ CNT_FBEN select_counter",
        "XRB  VDD VSS OUT OUTBUF ring_buffer",
        "",
        "* the ring buffer's loads",
        *ring.BUFFER_LOADS,
        "",
        "* wires between blocks",
        "COUT  OUT  0 20f",
        "CDLO  DLO  0 20f",
        "CFB   FB   0 20f",
        "CRFD  REFD 0 20f",
        "CIFL  IFLOOR 0 20f",
        "COBF  OUTBUF 0 20f",
        "CREQ  CNT_REQ 0 20f",
        "CFEN  CNT_FBEN 0 20f",
        "CERL  EARLY 0 20f",
        "CWIN  WINB 0 20f",
        "CICP  ICOPY 0 20f",
    ])


def control(runs, vdd, folder=".", length=1.0, lengths=None):
    """One ngspice session over every (band, VCTRL) run, each `length` times the
    usual, or as lengths gives for it."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for band, vctrl in runs:
        b2, b1, b0 = (vdd * bit for bit in bits(band))
        stop = stop_time(band, vctrl, length if lengths is None else lengths[(band, vctrl)])
        step = max_step(band, vctrl)
        # A fast band steps at the largest step all the way from half a step
        # after the REF edge, its last breakpoint. Band 5 at 1.225 V stopped
        # on that grid and failed on a time step too small, so the stop is
        # put half a step off it.
        lines += [
            f"alter VB2 dc = {b2:.4g}",
            f"alter VB1 dc = {b1:.4g}",
            f"alter VB0 dc = {b0:.4g}",
            f"alter VCT dc = {vctrl:.4g}",
            spice.tran(5e-12, stop, step, START + REF_EDGE + step / 2),
            f"wrdata {folder}/{run_name(band, vctrl)}.txt v(OUT) i(VDDL) i(VICOPY)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


# At a corner every band slows by about the same share at a given VCTRL, while
# VCTRL alone moves that share from 0.7 to 1.4, so one band's runs size the
# others' at each VCTRL. The bands' shares differed from the sizing band's by
# up to 1% at tt and 3% at ss_125C_1v71, and a run sized exactly still ends
# half a cycle or more after the last edge it reads, so the margin is small.
MARGIN = 1.05


def sizing_points():
    return [(band, vctrl) for band, vctrl in points() if band == SIZING_BAND]


def sized_lengths(periods, runs, margin=MARGIN):
    """Length of each run against the usual, from the sizing band's period at
    the same VCTRL against its typical one."""
    lengths = {}
    for band, vctrl in runs:
        try:
            measured = level(periods, SIZING_BAND, vctrl)
        except DlineError:
            raise DlineError(f"no band {SIZING_BAND} run at {vctrl} V to size band {band}") from None
        if not measured > 0:
            raise DlineError(f"band {SIZING_BAND} period at {vctrl} V is {measured}")
        lengths[(band, vctrl)] = margin * measured / typical(SIZING_BAND, vctrl) / SLOWEST
    return lengths


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def start_edge(time, out, vdd):
    rises = waves.crossings(time, out, vdd / 2, "rise")
    if rises.size < SETTLE + MINIMUM + 1:
        raise TooFewCycles(f"{rises.size} rising edges on OUT, need {SETTLE + MINIMUM + 1}")
    # the same cycles in every run, however long, since the period still
    # drifts by a few tenths of a percent over the first twenty
    return rises[SETTLE:SETTLE + MINIMUM + 1]


def mean_period(time, out, vdd):
    """Mean OUT period over the whole cycles after settling."""
    rises = start_edge(time, out, vdd)
    return (rises[-1] - rises[0]) / (rises.size - 1)


def supply_power(time, out, current, vdd):
    """Mean power from a supply source's current over the same whole cycles."""
    return -vdd * mean_current(time, out, current, vdd)


def mean_current(time, out, current, vdd):
    """Mean of a source's current over the same whole cycles as the period."""
    rises = start_edge(time, out, vdd)
    inside = (time >= rises[0]) & (time <= rises[-1])
    if np.count_nonzero(inside) < 10:
        raise DlineError("too few samples for a mean over the cycles")
    t, i = time[inside], current[inside]
    return np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0])


# ----------------------------------------------------------------------------
# Slopes
# ----------------------------------------------------------------------------

def quartic_slope(voltages, periods, at):
    """dT/dV at `at` of the quartic through five (VCTRL, period) points."""
    voltages = np.asarray(voltages, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if voltages.shape != (5,) or periods.shape != (5,):
        raise DlineError(f"a quartic needs five points, not {voltages.size} and {periods.size}")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise DlineError("a period or VCTRL for the quartic is not a finite positive number")
    if np.min(np.diff(np.sort(voltages))) < STEP / 2:
        raise DlineError(f"the quartic's VCTRL points {voltages} are not distinct")
    return float(np.polyfit(voltages - at, periods, 4)[-2])


def five_points(periods, band):
    """The runs beside VLO and VHI and the period at VMID, for the quartic."""
    voltages = [VLO - STEP, VLO + STEP, VMID, VHI - STEP, VHI + STEP]
    values = [*pair(periods, band, VLO), level(periods, band, VMID), *pair(periods, band, VHI)]
    return voltages, values


# A band run once at VMID takes its slope there from the quartic through its
# five periods (the pairs beside VLO and VHI and the VMID run). That slope is
# then scaled by the sizing band's slope from its VMID pair over the sizing
# band's own quartic slope. The quartic alone reads 11 to 16% steep at VMID,
# because the curve bends sharply between the window ends. Every band's period
# is close to an affine function of another band's, and the fit is linear in
# the periods, so every band's quartic misses by nearly the same share. On runs
# with a VMID pair in every band, the scaled slope was within 1.2% of the
# pair's at tt_025C_1v80 and ss_125C_1v71.
def mid_slope(periods, band):
    """-dT/dV at VMID, from the VMID pair if the band has one."""
    try:
        below, above = pair(periods, band, VMID)
        return (below - above) / (2 * STEP)
    except DlineError:
        pass
    below, above = pair(periods, SIZING_BAND, VMID)
    measured = (below - above) / (2 * STEP)
    reference = -quartic_slope(*five_points(periods, SIZING_BAND), VMID)
    if not (measured > 0 and reference > 0):
        raise DlineError(f"band {SIZING_BAND} is not faster at a higher VCTRL about VMID")
    return -quartic_slope(*five_points(periods, band), VMID) * measured / reference


def slope(periods, band, end):
    """K_T, the period's fall per volt of VCTRL, at a window point."""
    if end == VMID:
        return mid_slope(periods, band)
    below, above = pair(periods, band, end)
    return (below - above) / (2 * STEP)


def loop_gain(periods, copies, band, end):
    """K_T/T at a window point, and M, K_T/T times the copy's current there."""
    relative = slope(periods, band, end) / level(periods, band, end)
    if copies is None:
        return relative, None
    current = level(copies, band, end)
    if not current > 0:
        raise DlineError(f"band {band} at {end} V: ICOPY is {current:.3g} A, not a current out of the line")
    return relative, relative * current


def summarize(periods, copies=None):
    """Figures from the mean period of every run, {(band, vctrl): seconds}, and
    from ICOPY's mean current in each run where copies gives it."""
    figures = {}
    frequency = {}
    gains = []
    for band in BANDS:
        for tag, end in ENDS:
            kt = slope(periods, band, end)
            if not kt > 0:
                raise DlineError(f"band {band} at {end} V: a higher VCTRL is not faster")
            centre = level(periods, band, end)
            frequency[(band, tag)] = 1e-6 / centre
            figures[f"f{band}_{tag}_mhz"] = 1e-6 / centre
            figures[f"kt{band}_{tag}_psv"] = 1e12 * kt
            relative, gain = loop_gain(periods, copies, band, end)
            figures[f"nkt{band}_{tag}_nsv"] = 1e9 * T_REF * relative
            if gain is not None:
                figures[f"m{band}_{tag}_uav"] = 1e6 * gain
                gains.append(gain)
        figures[f"span{band}"] = frequency[(band, "hi")] / frequency[(band, "lo")]

    nkt = [value for name, value in figures.items() if name.startswith("nkt")]
    figures["nkt_min_nsv"] = min(nkt)
    figures["nkt_max_nsv"] = max(nkt)
    figures["span_min"] = min(figures[f"span{band}"] for band in BANDS)
    if gains:
        for tag, end in ENDS:
            figures[f"icopy_{tag}_ua"] = 1e6 * level(copies, BANDS[0], end)
        figures["m_min_uav"] = 1e6 * min(gains)
        figures["m_max_uav"] = 1e6 * max(gains)
        figures["m_flat_pct"] = 100.0 * (max(gains) - min(gains)) / (max(gains) + min(gains))

    overlaps = []
    for band in BANDS:
        low, high = frequency[(band, "lo")], frequency[(band, "hi")]
        if band == BANDS[0]:
            continue
        slow_low, slow_high = frequency[(band - 1, "lo")], frequency[(band - 1, "hi")]
        if not (low > slow_low and high > slow_high):
            raise DlineError(f"band {band} is not faster than band {band - 1}")
        span = min(high - low, slow_high - slow_low)
        overlaps.append(100.0 * (slow_high - low) / span)

    fmin = frequency[(BANDS[0], "lo")]
    fmax = frequency[(BANDS[-1], "hi")]
    figures["fmin_mhz"] = fmin
    figures["fmax_mhz"] = fmax
    figures["overlap_pct"] = min(overlaps)
    figures["margin_low_pct"] = 100.0 * (FLOW - fmin) / FLOW
    figures["margin_high_pct"] = 100.0 * (fmax - FHIGH) / FHIGH
    return figures


def nearest(periods, target_mhz=FPOWER):
    """The (band, window end) whose frequency is nearest the target."""
    ends = [(band, end) for band in BANDS for _, end in ENDS]
    return min(ends, key=lambda key: abs(1e-6 / level(periods, *key) - target_mhz))


def end_power(powers, band, end):
    """Supply power at a window point, from its run or the two beside it."""
    return level(powers, band, end)
