# ----------------------------------------------------------------------------
# top.py    whole-IP deck pieces shared by loop benches
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from kaitrim import spice, waves

RATIO      = 16
REF_PERIOD = 20e-9
ICP_CODE   = 16
FIRST_REF  = 5e-9
SPICE_DIR  = Path("spice")

KIT = spice.DRIVER_CELLS + (
    "sky130_fd_sc_hd__buf_2",
    "sky130_fd_sc_hd__clkbuf_4",
    "sky130_fd_sc_hd__dfxtp_1",
    "sky130_fd_sc_hd__inv_1",
)


def bits(name, value, width):
    return [f"{name}{index}" for index in reversed(range(width))], [
        (value >> index) & 1 for index in reversed(range(width))
    ]


def static(node, level, vdd):
    return f"V{node.lower()} {node} VSS {vdd if level else 0}"


def switched(node, rise, vdd):
    """A control that rises once, through a kit buffer on the bench supply."""
    return "\n".join([
        f"V{node.lower()} {node.lower()}_src VSS PWL(0 0 {rise:.6g} 0 {rise + 50e-12:.6g} {vdd})",
        f"X{node.lower()} {node.lower()}_src VSS VSS VDDB VDDB {node} sky130_fd_sc_hd__buf_2",
    ])


def codes(band, trim, vdd, ratio=RATIO, icp=None):
    """Static codes, with ICP equal to N unless given."""
    lines = []
    for name, value, width in (("N", ratio, 5), ("ICP", ratio if icp is None else icp, 5),
                               ("TRIM", trim & 0x3F, 6), ("BAND", band, 3)):
        for node, level in zip(*bits(name, value, width)):
            lines.append(static(node, level, vdd))
    return lines


def top(vdd, band, trim, rstb_pfd_at, clocks, ratio=RATIO, dividers=False, icp=None):
    """The whole IP with static codes. The dividers are held in reset and gated
    unless asked for, and then give /3 so that the odd divider runs."""
    divider_controls = [
        switched("RSTB_DIV", FIRST_REF - 2e-9, vdd),
        switched("OE_DIV", FIRST_REF + 5e-9, vdd),
    ] if dividers else [static("RSTB_DIV", 0, vdd), static("OE_DIV", 0, vdd)]
    return "\n".join([
        "VDD  VDD  0 {vdd}",
        "VDDB VDDB 0 {vdd}",
        "VSS  VSS  0 0",
        *codes(band, trim, vdd, ratio, icp),
        static("EN", 1, vdd),
        static("PUMP_EN", 1, vdd),
        static("PRESET", 0, vdd),
        static("SEL5", 0, vdd),
        static("SEL1", 1, vdd),
        static("SEL0", 0, vdd),
        switched("RSTB", FIRST_REF - 2e-9, vdd),
        switched("RSTB_PFD", rstb_pfd_at, vdd),
        switched("OE", FIRST_REF + 5e-9, vdd),
        *divider_controls,
        clocks,
        instance(),
    ])


def instance():
    """The IP with its pins on the nets that the controller drives, and its loads."""
    return "\n".join([
        "xk VDD VSS EN PUMP_EN RSTB RSTB_PFD RSTB_DIV PRESET OE OE_DIV REF",
        "+ N4 N3 N2 N1 N0 ICP4 ICP3 ICP2 ICP1 ICP0",
        "+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BAND2 BAND1 BAND0",
        "+ SEL5 SEL1 SEL0 CLKOUT CLKDIV EARLY QHI QMID QLO VCTRL kaitrim",
        "* loads: the specification's buffer load and the controller's inputs,",
        "* whose flops' D pins are inverter inputs",
        "cclkout CLKOUT VSS 200f",
        "cclkdiv CLKDIV VSS 50f",
        "xload_div CLKDIV VSS VSS VDDB VDDB clkdiv_load sky130_fd_sc_hd__clkbuf_4",
        *[f"xload_{net.lower()} {net} VSS VSS VDDB VDDB q_{net.lower()} sky130_fd_sc_hd__inv_1"
          for net in ("EARLY", "QHI", "QMID", "QLO")],
    ])


def includes():
    return "\n".join(f".include {(SPICE_DIR / name).resolve()}"
                     for name in ("kaitrim_core.spice", "kaitrim.spice"))


# ----------------------------------------------------------------------------
# Ring runs: band and control voltage for 800 MHz
# ----------------------------------------------------------------------------

def ring_runs(folder, cases, vdd, ratio=RATIO, length=FIRST_REF + 12e-9):
    """Free-running ring of the whole IP with VCTRL forced and the detector held in reset."""
    ref = spice.clock_driver("ref", "REF", 1e-6, duty=0.9, delay=FIRST_REF, vdd="VDDB")
    body = top(vdd, 0, 0, 1e-6, ref, ratio).replace("xk VDD", "vctrl VCTRL VSS 0.9\nxk VDD", 1)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save v(xk.out)"]
    for index, (band, vctrl) in enumerate(cases):
        for node, level in zip(*bits("BAND", band, 3)):
            control.append(f"alter v{node.lower()} dc = {vdd if level else 0}")
        # 25 ps steps, as in the lock deck, so that the lock voltage is the deck's;
        # the ring runs 0.57% slower than at 5 ps steps (801.3 against 796.7 MHz)
        control += [f"alter vctrl dc = {vctrl:.4f}", f"tran 25p {length:.4g}",
                    f"wrdata ring{index}.txt v(xk.out)", "destroy all"]
    control += [".endc", ".end"]
    deck = "\n".join([spice.preamble("lock bench, ring runs", KIT), includes(), body, *control])
    spice.run(deck, "ring", folder)
    frequencies = []
    for index, _ in enumerate(cases):
        table = waves.read_wrdata(folder / f"ring{index}.txt")
        rises = waves.crossings(table["time"], waves.column(table, "v(xk.out)"), vdd / 2)
        # a slow band gives few cycles; two whole periods after the start-up suffice
        rises = rises[rises > FIRST_REF + 2e-9]
        if rises.size < 3:
            raise waves.WaveError(f"ring run {cases[index]}: only {rises.size} cycles")
        frequencies.append(1 / np.mean(np.diff(rises)))
    return np.array(frequencies)


def choose_band(folder, vdd, ratio=RATIO):
    """The band whose frequency at VMID lies nearest N x 50 MHz, by bisection over the
    bands, which are monotonic, and a look at the neighbour."""
    target = ratio / REF_PERIOD
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = float(ring_runs(folder, [(band, 0.9)], vdd, ratio)[0])
        return measured[band]

    low, high = 0, 7
    while low < high:
        middle = (low + high) // 2
        if frequency(middle) < target:
            low = middle + 1
        else:
            high = middle
    candidates = [band for band in (low - 1, low) if 0 <= band <= 7]
    band = min(candidates, key=lambda b: abs(frequency(b) - target))
    return band, measured


def refine_lock_voltage(folder, band, coarse, vdd, ratio=RATIO):
    """VCTRL for N x 50 MHz and K_T there, from two ring runs of the whole IP
    40 mV either side of a coarse estimate."""
    target = REF_PERIOD / ratio
    near = np.clip([coarse - 0.04, coarse + 0.04], 0.55, 1.25)
    fine = 1 / ring_runs(folder, [(band, v) for v in near], vdd, ratio)
    if not fine[1] < fine[0]:
        raise waves.WaveError(f"band {band}: the period does not fall between {near} V")
    kt = float((fine[0] - fine[1]) / (near[1] - near[0]))
    return float(near[0] + (fine[0] - target) / kt), kt


def lock_voltage(folder, band, vdd, ratio=RATIO):
    """VCTRL for N x 50 MHz, and K_T there, from three ring runs across the window
    and two close to the lock voltage.

    A band that does not reach the target in the window gives way to the
    neighbour on the side of the target; the band used is returned too."""
    target = REF_PERIOD / ratio
    voltages = np.array([0.6, 0.9, 1.2])
    for attempt in range(2):
        frequencies = ring_runs(folder, [(band, v) for v in voltages], vdd, ratio)
        period = 1 / frequencies
        if np.any(np.diff(period) >= 0):
            raise waves.WaveError(f"band {band}: the period does not fall as VCTRL rises: {period}")
        if period[-1] <= target <= period[0]:
            # the period is convex in VCTRL, so the chord puts the lock voltage too
            # high: two runs near it give the local slope
            coarse = float(np.interp(target, period[::-1], voltages[::-1]))
            vlock, kt = refine_lock_voltage(folder, band, coarse, vdd, ratio)
            return vlock, kt, band
        step = 1 if period[-1] > target else -1
        if attempt or not 0 <= band + step <= 7:
            break
        band += step
    raise waves.WaveError(f"no band reaches {1e-6 / target:.0f} MHz between "
                          f"{voltages[0]} and {voltages[-1]} V (last tried band {band})")


def period_curve(voltages, periods, target):
    """Lock voltage, slope and curvature of the quadratic through three
    (VCTRL, period) points, at the voltage where it gives target."""
    voltages = np.asarray(voltages, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if voltages.shape != (3,) or periods.shape != (3,) or not np.all(np.isfinite(periods)):
        raise waves.WaveError("three finite ring periods are needed for the curve")
    if not np.all(np.diff(voltages) > 0) or not np.all(np.diff(periods) < 0):
        raise waves.WaveError(f"the period does not fall as VCTRL rises: {periods} at {voltages} V")
    centre = voltages[1]
    curve, slope, offset = np.polyfit(voltages - centre, periods, 2)
    roots = np.roots([curve, slope, offset - target]) if curve else np.array([(target - offset) / slope])
    roots = roots[np.isreal(roots)].real
    inside = roots[np.abs(roots) <= 2 * (voltages[-1] - voltages[0])]
    if inside.size == 0:
        raise waves.WaveError(f"the ring does not reach {target * 1e9:.4g} ns near {centre:.4g} V")
    shift = float(inside[np.argmin(np.abs(inside))])
    return {"vlock": centre + shift, "slope": float(slope + 2 * curve * shift), "curve": float(curve)}


# ----------------------------------------------------------------------------
# Settling core: the loop's transistor blocks around a behavioural ring
# ----------------------------------------------------------------------------

RING_BLOCKS = ("xline", "xcopy", "xmux", "xcount")
RING_MODEL  = Path("benches") / "ring_model.spice"
RING_CELLS  = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2")


def settling_core(curve, ratio=RATIO):
    """kaitrim_core as kaitrim_settle, with the delay line, its copy load, the
    mux and the counter replaced by ring_model at the fitted curve."""
    text = (SPICE_DIR / "kaitrim_core.spice").read_text()
    kept, found, skipping = [], set(), False
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if line.startswith("+") and skipping:
            continue
        skipping = first in RING_BLOCKS
        if skipping:
            found.add(first)
            continue
        if first == ".subckt":
            line = line.replace("kaitrim_core", "kaitrim_settle", 1)
        elif first == ".ends":
            kept += [
                "* behavioural ring in place of the delay line, mux and counter",
                "xring VDD VSS RSTB REF VCTRL FB REFD DLO SELREQ FBEN OUT WINB ICOPY ring_model",
                f"+ ratio={ratio} period={REF_PERIOD / ratio:.6e} slope={curve['slope']:.6e}"
                f" curve={curve['curve']:.6e} vlock={curve['vlock']:.6f}",
            ]
            line = ".ends kaitrim_settle"
        kept.append(line)
    missing = sorted(set(RING_BLOCKS) - found)
    if missing:
        raise waves.WaveError(f"kaitrim_core has no {', '.join(missing)} to replace")
    return "\n".join(kept) + "\n"
