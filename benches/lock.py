# ----------------------------------------------------------------------------
# lock.py    closed loop on transistors at N = 16
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from kaitrim import lock, spice, waves  # noqa: E402
from kaitrim.top import (FIRST_REF, ICP_CODE, KIT, RATIO, REF_PERIOD,  # noqa: E402
                         bits, choose_band, includes, lock_voltage, static,
                         switched, top)

# The ring runs put VCTRL for lock within a few millivolts, so the preset aims
# at 250 ps for at least 100 ps at the first valid detector sample (130 ps gave
# 50 ps at the typical corner).
PHASE_STEP = 250e-12
CYCLES     = 27
SETTLE_PS  = 2.0
SETTLE_RUN = 8


def levels():
    where = spice.corner()
    return where, where["vdd"]


# ----------------------------------------------------------------------------
# Trim search: detector, pump and arbiter at the injection point
# ----------------------------------------------------------------------------

SEARCH_PERIOD = 10e-9
SEARCH_CYCLES = 3


def injection_deck(vdd, offset, trim, vctrl):
    """REF and DLO from drivers, offset apart, into the mux, arbiter, detector and pump."""
    edge = 2e-9
    clocks = "\n".join([
        spice.clock_driver("ref", "REF", SEARCH_PERIOD, delay=edge, vdd="VDDB"),
        spice.clock_driver("dlo", "DLO", SEARCH_PERIOD, delay=edge + offset, vdd="VDDB"),
        # window of SELREQ and FBEN: from a cycle before the edge to half a cycle after
        spice.clock_driver("win", "WIN", SEARCH_PERIOD, duty=0.14, delay=edge - 0.8e-9, vdd="VDDB"),
    ])
    lines = [
        "VDD  VDD  0 {vdd}", "VDDB VDDB 0 {vdd}", "VSS  VSS  0 0",
        *[static(node, level, vdd) for name, value, width in
          (("ICP", ICP_CODE, 5), ("TRIM", trim & 0x3F, 6), ("BAND", 4, 3))
          for node, level in zip(*bits(name, value, width))],
        static("EN", 1, vdd), static("PRESET", 0, vdd),
        switched("RSTB", 0.5e-9, vdd), switched("RSTB_PFD", 0.5e-9, vdd),
        clocks,
        "xbias   VDD VSS EN IREF IFLOOR VMID VHI VLO bias",
        "xpfd    VDD VSS RSTB_PFD REFD FB UP UPB DN DNB pfd",
        "xpump   VDD VSS EN UP UPB DN DNB IREF ICP4 ICP3 ICP2 ICP1 ICP0",
        "+       TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRESET VMID VCTRL charge_pump",
        "xfilter VCTRL VSS loop_filter",
        "xmux    VDD VSS RSTB REF DLO WIN WIN OUT FB REFD injection_mux",
        "xbang   VDD VSS RSTB REF DLO WIN WIN EARLY bang_bang",
        "xline   VDD VSS EN OUT DLO_UNUSED VCTRL IFLOOR BAND2 BAND1 BAND0 delay_line",
        "cw_out OUT VSS 20f", "cw_fb FB VSS 20f", "cw_refd REFD VSS 20f", "cw_dlo DLO VSS 20f", "cw_ref REF VSS 20f",
        "cw_up UP VSS 20f", "cw_dn DN VSS 20f", "cw_upb UPB VSS 20f", "cw_dnb DNB VSS 20f",
        "cw_un DLO_UNUSED VSS 20f",
        "xload_early EARLY REF VSS VSS VDDB VDDB q_early sky130_fd_sc_hd__dfxtp_1",
        f".ic v(VCTRL)={vctrl:.4f}",
    ]
    return "\n".join(lines)


def injection_run(folder, name, vdd, offset, trim, vctrl):
    deck = "\n".join([
        spice.preamble("lock bench, trim search", KIT),
        injection_deck(vdd, offset, trim, vctrl),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 10p {SEARCH_CYCLES * SEARCH_PERIOD + 2e-9:.4g}",
        f"wrdata {name}.txt v(EARLY) v(VCTRL)", ".endc", ".end",
    ])
    spice.run(deck, name, folder)
    table = waves.read_wrdata(folder / f"{name}.txt")
    time = table["time"]
    first = 2e-9 + SEARCH_PERIOD * 0.6
    last = 2e-9 + SEARCH_PERIOD * (SEARCH_CYCLES - 0.4)
    early = float(np.interp(last, time, waves.column(table, "v(early)"))) > vdd / 2
    charge = float(np.interp(last, time, waves.column(table, "v(vctrl)"))
                   - np.interp(first, time, waves.column(table, "v(vctrl)")))
    return early, charge


def arbiter_balance(folder, vdd, vctrl, steps=5):
    """DLO offset, against REF, at which the arbiter's decision flips."""
    low, high = -80e-12, 80e-12
    early_low, _ = injection_run(folder, "arb_low", vdd, low, 0, vctrl)
    early_high, _ = injection_run(folder, "arb_high", vdd, high, 0, vctrl)
    if not early_low or early_high:
        raise waves.WaveError("the arbiter does not call DLO early at -80 ps and late at +80 ps")
    for step in range(steps):
        middle = 0.5 * (low + high)
        early, _ = injection_run(folder, f"arb{step}", vdd, middle, 0, vctrl)
        if early:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def trim_search(folder, vdd, offset, vctrl):
    """TRIM whose pump charge a cycle is nearest zero with DLO at the arbiter's balance point."""
    low, high = -32, 31
    _, charge_low = injection_run(folder, "trim_low", vdd, offset, low, vctrl)
    _, charge_high = injection_run(folder, "trim_high", vdd, offset, high, vctrl)
    if not charge_low < 0 < charge_high:
        raise waves.WaveError(f"TRIM does not reach the balance point: {charge_low:.3g} V "
                              f"at -32 and {charge_high:.3g} V at +31")
    charges = {low: charge_low, high: charge_high}
    while high - low > 1:
        middle = (low + high) // 2
        _, charge = injection_run(folder, f"trim{middle & 0x3F}", vdd, offset, middle, vctrl)
        charges[middle] = charge
        if charge < 0:
            low = middle
        else:
            high = middle
    return low if abs(charges[low]) < abs(charges[high]) else high


# ----------------------------------------------------------------------------
# Whole deck
# ----------------------------------------------------------------------------

def closed_loop(folder, vdd, band, trim, vstart):
    # The detector is released after the second injected edge. The first
    # reference cycle follows the ring's start from rest and read about 100 ps
    # more than the preset, which the loop then corrected past zero.
    release = FIRST_REF + REF_PERIOD + 3e-9
    stop = FIRST_REF + CYCLES * REF_PERIOD + 1e-9
    ref = spice.clock_driver("ref", "REF", REF_PERIOD, delay=FIRST_REF, vdd="VDDB")
    deck = "\n".join([
        spice.preamble("lock bench, whole IP at N = 16", KIT),
        includes(),
        top(vdd, band, trim, release, ref),
        f".ic v(VCTRL)={vstart:.4f}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(REF) v(xk.xcore.refd) v(xk.fb) v(xk.out) v(CLKOUT) v(VCTRL) i(VDD)",
        f"tran 10p {stop:.4g}",
        "wrdata loop.txt v(REF) v(xk.xcore.refd) v(xk.fb) v(xk.out) v(CLKOUT) v(VCTRL) i(VDD)",
        ".endc", ".end",
    ])
    spice.run(deck, "loop", folder)
    return waves.read_wrdata(folder / "loop.txt")


def judge(table, vdd):
    time = table["time"]
    half = vdd / 2
    ref = waves.crossings(time, waves.column(table, "v(ref)"), half)
    refd = waves.crossings(time, waves.column(table, "v(xk.xcore.refd)"), half)
    fb = waves.crossings(time, waves.column(table, "v(xk.fb)"), half)
    out = waves.crossings(time, waves.column(table, "v(xk.out)"), half)

    # the detector's own inputs: FB against REF through the mux's copy of the FB gate
    ref = ref[ref > FIRST_REF + 1.5 * REF_PERIOD]
    refd = refd[refd > FIRST_REF + 1.5 * REF_PERIOD]
    errors = lock.pfd_errors(refd, fb, REF_PERIOD / 4)
    start = lock.settled_at(errors, SETTLE_PS * 1e-12, SETTLE_RUN)
    result = {"errors": errors, "start": start}
    if start is None or start + SETTLE_RUN + 1 > errors.size:
        result["locked"] = 0
        return result

    # injected edges: the OUT rising edge next to each REF edge after settling
    settled_ref = ref[start:start + SETTLE_RUN + 1]
    injected = [out[np.argmin(np.abs(out - edge))] for edge in settled_ref]
    period_errors = lock.injected_period_errors(out, injected, RATIO)
    result["period_err"] = lock.largest_magnitude(period_errors)

    supply = waves.column(table, "i(vdd)")
    result["power"] = -vdd * waves.mean(time, supply, ref[-5], ref[-1])

    clkout = waves.column(table, "v(clkout)")
    late = time >= ref[-3]
    duties = waves.duty_cycles(time[late], clkout[late], half)
    result["duty1"] = waves.worst(duties, 0.5)
    result["locked"] = 1
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    where, vdd = levels()
    folder = Path(where["dir"])

    band, _ = choose_band(folder, vdd)
    vlock, kt, band = lock_voltage(folder, band, vdd)
    vstart = vlock - PHASE_STEP / (RATIO * kt)
    balance = arbiter_balance(folder, vdd, vlock)
    trim = trim_search(folder, vdd, balance, vlock)

    spice.figure("band", band)
    spice.figure("vlock_v", vlock)
    spice.figure("kt_psv", kt * 1e12)
    spice.figure("balance_ps", balance * 1e12)
    spice.figure("trim", trim)

    table = closed_loop(folder, vdd, band, trim, vstart)
    result = judge(table, vdd)
    np.savetxt(folder / "pfd_errors.txt", result["errors"] * 1e12, fmt="%.3f",
               header="FB less REF at the detector, ps, one line a reference cycle")
    spice.figure("first_valid_error_ps", result["errors"][0] * 1e12)
    spice.figure("locked", result["locked"])
    if not result["locked"]:
        print(f"no lock within {CYCLES} reference cycles; FB less REF in ps: "
              + " ".join(f"{e * 1e12:.1f}" for e in result["errors"]), file=sys.stderr)
        return
    spice.figure("settled_cycle", result["start"] + SETTLE_RUN)
    spice.figure("pfd_offset_ps", result["errors"][-1] * 1e12)
    spice.figure("period_err_ps", result["period_err"] * 1e12)
    spice.figure("power_mw", result["power"] * 1e3)
    spice.figure("duty1_pct", result["duty1"] * 100)


if __name__ == "__main__":
    main()
