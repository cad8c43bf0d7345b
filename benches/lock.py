# ----------------------------------------------------------------------------
# lock.py    closed loop on transistors at N = 16
# ----------------------------------------------------------------------------

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from kaitrim import cosim, fit, lock, modelrun, shared, spice, waves  # noqa: E402
from kaitrim.logic import tracking_icp  # noqa: E402
from kaitrim.top import (FIRST_REF, KIT, RATIO, REF_PERIOD,  # noqa: E402
                         bits, includes, instance, refine_lock_voltage, static,
                         switched)

# The ring runs put VCTRL for lock within a few millivolts, so the preset aims
# at 250 ps for at least 100 ps at the first valid detector sample (130 ps gave
# 50 ps at the typical corner).
PHASE_STEP = 250e-12
SETTLE_PS  = 2.0
SETTLE_RUN = 8

# The controller releases the ring's resets about fourteen reference cycles
# after its own reset and the detector two cycles later. None of that can be
# cut, since the register writes take two cycles and the bias wait ten.
# After the release the run lasts as long as the settling rule and the period
# error need at the slowest corner, which settled at cycle 17 at a 25 ps step,
# with five cycles to spare.
START_CYCLES = 14
CYCLES       = 24

# The deck runs what the controller holds after reset: its ICPG, and the pump
# code that it takes from N and ICPG.
ICPG = 5


def levels():
    where = spice.corner()
    return where, where["vdd"]


# ----------------------------------------------------------------------------
# Trim search: detector, pump and arbiter at the injection point
# ----------------------------------------------------------------------------

SEARCH_PERIOD = 10e-9
SEARCH_CYCLES = 2


def injection_deck(vdd, offset, trim, vctrl, icp):
    """REF and DLO from drivers, offset apart, into the mux, arbiter, detector and pump."""
    edge = 2e-9
    clocks = "\n".join([
        spice.clock_driver("ref", "REF", SEARCH_PERIOD, delay=edge, vdd="VDDB"),
        spice.clock_driver("dlo", "DLO", SEARCH_PERIOD, delay=edge + offset, vdd="VDDB"),
        # window of SELREQ and FBEN: from a cycle before the edge to half a cycle after
        spice.clock_driver("win", "WIN", SEARCH_PERIOD, duty=0.14, delay=edge - 0.8e-9, vdd="VDDB"),
        # the delay line's window, low while open, open across each edge
        spice.clock_driver("winb", "WINB", SEARCH_PERIOD, duty=0.5, delay=edge + 2e-9, vdd="VDDB"),
    ])
    lines = [
        "VDD  VDD  0 {vdd}", "VDDB VDDB 0 {vdd}", "VSS  VSS  0 0",
        *[static(node, level, vdd) for name, value, width in
          (("ICP", icp, 5), ("TRIM", trim & 0x3F, 6), ("BAND", 4, 3))
          for node, level in zip(*bits(name, value, width))],
        static("EN", 1, vdd), static("PRESET", 0, vdd),
        switched("RSTB", 0.5e-9, vdd), switched("RSTB_PFD", 0.5e-9, vdd),
        clocks,
        "xbias   VDD VSS EN IREF IFLOOR VMID VHI VLO bias",
        "xcopy   ICOPY ICOPY VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=16",
        "xpfd    VDD VSS RSTB_PFD REFD FB UP UPB DN DNB pfd",
        "xpump   VDD VSS EN UP UPB DN DNB IREF ICP4 ICP3 ICP2 ICP1 ICP0",
        "+       TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRESET VMID VCTRL charge_pump",
        "xfilter VCTRL VSS loop_filter",
        "xmux    VDD VSS RSTB REF DLO WIN WIN OUT FB REFD WINB injection_mux",
        "xbang   VDD VSS RSTB REF DLO WIN WIN EARLY bang_bang",
        "xline   VDD VSS EN OUT DLO_UNUSED VCTRL IFLOOR BAND2 BAND1 BAND0 WINB_UNUSED ICOPY delay_line",
        "cw_out OUT VSS 20f", "cw_fb FB VSS 20f", "cw_refd REFD VSS 20f", "cw_dlo DLO VSS 20f", "cw_ref REF VSS 20f",
        "cw_up UP VSS 20f", "cw_dn DN VSS 20f", "cw_upb UPB VSS 20f", "cw_dnb DNB VSS 20f",
        "cw_un DLO_UNUSED VSS 20f", "cw_wu WINB_UNUSED VSS 20f", "cw_winb WINB VSS 20f",
        "cw_icopy ICOPY VSS 20f",
        "xload_early EARLY REF VSS VSS VDDB VDDB q_early sky130_fd_sc_hd__dfxtp_1",
        f".ic v(VCTRL)={vctrl:.4f}",
    ]
    return "\n".join(lines)


def injection_run(folder, name, vdd, offset, trim, vctrl, icp):
    deck = "\n".join([
        spice.preamble("lock bench, trim search", KIT),
        injection_deck(vdd, offset, trim, vctrl, icp),
        ".control", "set wr_singlescale", "set wr_vecnames",
        # the whole deck's 25 ps step; one pump event after the start-up edge
        f"tran 10p {SEARCH_CYCLES * SEARCH_PERIOD + 2e-9:.4g} 0 25p",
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


def trim_search(folder, vdd, offset, vctrl, icp):
    """TRIM whose pump charge a cycle is nearest zero with DLO at the arbiter's
    balance point, at the deck's pump code: the detector and pump's charge
    beyond the pulses does not scale with the code, so the balance moves with it."""
    low, high = -32, 31
    _, charge_low = injection_run(folder, "trim_low", vdd, offset, low, vctrl, icp)
    _, charge_high = injection_run(folder, "trim_high", vdd, offset, high, vctrl, icp)
    if not charge_low < 0 < charge_high:
        raise waves.WaveError(f"TRIM does not reach the balance point: {charge_low:.3g} V "
                              f"at -32 and {charge_high:.3g} V at +31")
    charges = {low: charge_low, high: charge_high}
    while high - low > 1:
        middle = (low + high) // 2
        _, charge = injection_run(folder, f"trim{middle & 0x3F}", vdd, offset, middle, vctrl, icp)
        charges[middle] = charge
        if charge < 0:
            low = middle
        else:
            high = middle
    return low if abs(charges[low]) < abs(charges[high]) else high


# ----------------------------------------------------------------------------
# Whole deck
# ----------------------------------------------------------------------------

def closed_loop(folder, vdd, band, trim, icpg, vstart):
    """The whole IP at N = 16 with the controller in d_cosim, started in MANUAL
    with the bench's codes. The controller waits for the bias, releases the
    resets so that a reference edge is injected, and releases the detector
    after the second injected edge. TRIM stays frozen through the run, which
    ends before the settling count does."""
    library = cosim.build(folder / "controller")
    # MANUAL takes BAND and TRIM when the bias wait ends, so they can follow ENABLE
    writes = {
        1: (cosim.N_REGISTER, RATIO),
        2: (cosim.CONTROL, cosim.ENABLE | cosim.MANUAL | cosim.OE),
        3: (cosim.BAND, band),
        4: (cosim.TRIM, trim & 0x3F),
        5: (cosim.ICPG, icpg),
    }
    cycles = START_CYCLES + CYCLES
    stop = FIRST_REF + cycles * REF_PERIOD + 1e-9
    ref = spice.clock_driver("ref", "REF", REF_PERIOD, delay=FIRST_REF, vdd="VDDB")
    saved = "v(REF) v(xk.xcore.refd) v(xk.fb) v(xk.out) v(CLKOUT) v(VCTRL) v(RSTB) v(RSTB_PFD) i(VDD)"
    deck = "\n".join([
        spice.preamble("lock bench, whole IP at N = 16 with the controller", KIT),
        includes(),
        "VDD  VDD  0 {vdd}",
        "VDDB VDDB 0 {vdd}",
        "VSS  VSS  0 0",
        ref,
        cosim.controller(library, vdd, writes, reset_cycles=1, cycles=cycles,
                         first_edge=FIRST_REF, period=REF_PERIOD),
        # LOCK, and with it the controller's own OE, comes after the run, so the
        # bench opens CLKOUT's gate with RSTB for the power and duty figures
        "xb_oe b_rstb VSS VSS VDDB VDDB OE sky130_fd_sc_hd__buf_2",
        instance(),
        f".ic v(VCTRL)={vstart:.4f}",
        # With EN low the ladder carries no current and its taps rest at the
        # rails; without this hint the operating point under VCTRL's .ic took
        # VMID to 7.49 V through the resistor model's voltage term and held it
        "* operating point hint only: the ladder's taps where EN low leaves them",
        f".nodeset v(xk.xcore.vhi)={vdd:.4g} v(xk.xcore.vmid)={vdd:.4g} v(xk.xcore.vlo)=0",
        # XSPICE devices would cut trtol from 7 to 1 for the whole deck and slow
        # the analog steps severalfold; the controller's edges are breakpoints anyway
        ".control", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
        f"save {saved}",
        # steps of at most 25 ps, which keep CI within its time. The ring's phase
        # then carries about 3 ps of step noise from cycle to cycle where K_T is
        # steep (sf and ff), more than the settling rule's 2 ps; 15 ps settles
        # every corner but takes over 40 CPU-minutes a corner in CI
        f"tran 10p {stop:.4g} 0 25p",
        f"wrdata loop.txt {saved}",
        ".endc", ".end",
    ])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, "loop", folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return waves.read_wrdata(folder / "loop.txt"), cpu


def judge(table, vdd):
    time = table["time"]
    half = vdd / 2
    ref = waves.crossings(time, waves.column(table, "v(ref)"), half)
    refd = waves.crossings(time, waves.column(table, "v(xk.xcore.refd)"), half)
    fb = waves.crossings(time, waves.column(table, "v(xk.fb)"), half)
    out = waves.crossings(time, waves.column(table, "v(xk.out)"), half)

    # the detector's own inputs, from its release: FB against REF through the
    # mux's copy of the FB gate
    released = waves.crossings(time, waves.column(table, "v(rstb_pfd)"), half)
    if released.size != 1:
        raise waves.WaveError(f"RSTB_PFD rose {released.size} times, not once")
    ref = ref[ref > released[0]]
    refd = refd[refd > released[0]]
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
# Model from the same start
# ----------------------------------------------------------------------------

MODEL_SEARCH = 6


def model_response(folder, params_file, band, trim, icpg, first_error, cycles, vguess):
    """Detector errors of the fitted model in MANUAL with the transistors' codes,
    started where its first valid error equals the transistors' (R22). VCTRL's
    start is found by the secant method on a few short model runs."""
    binary = modelrun.build(folder)

    def run(vstart, name, length):
        log = modelrun.simulate(binary, folder, name, [
            f"+params={params_file}", "+mode=manual", f"+n={RATIO}", f"+band={band}",
            f"+trim={trim}", f"+icpg={icpg}", f"+cycles={length}", f"+vctrl0={vstart:.6f}"])
        return modelrun.released_errors(log)

    params = fit.read_params(params_file)
    guesses = [vguess, vguess + 0.01]
    misses = [run(v, f"model_start{index}", START_CYCLES + 12)[0][0] - first_error
              for index, v in enumerate(guesses)]
    for step in range(MODEL_SEARCH):
        if abs(misses[-1]) < 1e-12:
            break
        slope = (misses[-1] - misses[-2]) / (guesses[-1] - guesses[-2])
        if slope == 0:
            raise modelrun.ModelRunError("the model's first error does not move with VCTRL")
        guesses.append(float(np.clip(guesses[-1] - misses[-1] / slope, params["vlo"] - 0.2, params["vhi"] + 0.2)))
        misses.append(run(guesses[-1], f"model_start{step + 2}", START_CYCLES + 12)[0][0] - first_error)
    if abs(misses[-1]) > 2e-12:
        raise modelrun.ModelRunError(f"the model's first error stayed {misses[-1] * 1e12:.1f} ps "
                                     "from the transistors'")
    errors, vlock = run(guesses[-1], "model_step", START_CYCLES + 12 + cycles)
    return errors, vlock


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    where, vdd = levels()
    folder = Path(where["dir"])

    # block runs and fit, shared with the model bench at this corner
    params, _, fitted = fit.shared_fit(where, vdd)
    params_file = folder / "params.txt"
    fit.write_params(params_file, params, notes=[f"fitted at {where['corner']} from the block runs in {fitted}"])

    # codes: the band and lock voltage from the fit, refined on the whole IP
    band, coarse = fit.fitted_lock(params, RATIO, REF_PERIOD)
    vlock, kt = refine_lock_voltage(folder, band, coarse, vdd)
    # The preset makes the ring early: a ring later at the injected edge than
    # the mux delay and the counter's clock-to-Q (about 220 ps) loses its FB edge.
    vstart = vlock + PHASE_STEP / (RATIO * kt)
    icpg = ICPG
    icp = tracking_icp(RATIO, icpg)
    units = fit.icp_units(params, icp) * fit.scale_at(params, vlock)
    beta = lock.loop_gain(RATIO, kt, fit.charge_gain(params, units), params["c_filter"])
    # the arbiter's balance point from the fit's own injection runs, which
    # give REF less DLO at the pins where its decision flips
    balance = -params["bb_skew"]
    trim = trim_search(folder, vdd, balance, vlock, icp)

    spice.figure("band", band)
    spice.figure("vlock_fit_v", coarse)
    spice.figure("vlock_v", vlock)
    spice.figure("kt_psv", kt * 1e12)
    spice.figure("balance_ps", balance * 1e12)
    spice.figure("trim", trim)
    spice.figure("icpg", icpg)
    spice.figure("icp", icp)
    spice.figure("beta", beta)

    table, cpu = closed_loop(folder, vdd, band, trim, icpg, vstart)
    spice.figure("deck_cpu_min", cpu / 60)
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

    # the model from the transistors' first valid error, with the same codes
    errors = result["errors"]
    model, model_vlock = model_response(folder, params_file, band, trim, icpg, errors[0], errors.size,
                                        coarse + PHASE_STEP / (RATIO * kt))
    np.savetxt(folder / "model_errors.txt", model[:errors.size] * 1e12, fmt="%.3f",
               header="model FB less REF at the detector, ps, one line a reference cycle")
    vctrl = waves.column(table, "v(vctrl)")
    spice.figure("vlock_transistor_v", vctrl[-1])
    spice.figure("vlock_model_v", model_vlock)
    spice.figure("step_err_pct", 100 * lock.agreement(errors, model, SETTLE_RUN))


if __name__ == "__main__":
    try:
        main()
        spice.figure("cpu_min", spice.cpu_minutes())
    except (spice.SimulationError, waves.WaveError, fit.FitError, modelrun.ModelRunError,
            cosim.CosimError, shared.SharedError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
