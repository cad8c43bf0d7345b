# ----------------------------------------------------------------------------
# model.py    block fit and loop model at the corner, N = 8 to 16
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaitrim import fit, shared, spice, waves                         # noqa: E402
from kaitrim.modelrun import ModelRunError, build, released_errors, simulate  # noqa: E402
from kaitrim import loopmeasure as measure                            # noqa: E402

RATIOS      = tuple(range(8, 17))
COLD        = 560          # cycles after enable
RELOCK      = 200          # cycles after each standby exit
STANDBY     = ("1e-6", "10e-6", "100e-6")
AMPLITUDE   = 40e-12       # reference period modulation
TONE_SETTLE = 100
TONE_WINDOW = 100
TONE_CYCLES = (250, 200, 160, 125, 100, 80, 64, 50, 40, 32, 25, 20, 16, 12, 10, 8, 6, 5, 4)
TONES       = tuple(1 / (cycles * measure.REF_PERIOD) for cycles in TONE_CYCLES)

# A loop already 3 dB down at the lowest tone is run again at these, with a
# settling long enough for a loop gain near 0.01.
LOW_SETTLE  = 1000
LOW_CYCLES  = (2000, 1000, 500)
LOW_TONES   = tuple(1 / (cycles * measure.REF_PERIOD) for cycles in LOW_CYCLES)


# ----------------------------------------------------------------------------
# One ratio
# ----------------------------------------------------------------------------

def loop_figures(binary, folder, params_file, ratio):
    """Cold start and relock with the controller, and the codes it chose."""
    log_path = simulate(binary, folder, f"loop_n{ratio}", [
        f"+params={params_file}", "+mode=loop", f"+n={ratio}", f"+cold={COLD}", f"+relock={RELOCK}",
        f"+standby={','.join(STANDBY)}"])
    log, marks = measure.read_log(log_path, measure.LOOP_COLUMNS)
    rows, start = measure.segment(log, marks, "enable")
    figures = {"cold": counted(rows, start, COLD), "cold_events": events(rows, start)}
    last = slice(-measure.SETTLE_RUN, None)
    figures["band"] = int(rows["band"][-1])
    figures["trim"] = int(rows["trim"][-1])
    figures["icp"] = int(rows["icp"][-1])
    figures["vlock"] = float(np.mean(rows["vctrl"][last]))
    relocks, relock_events = [], []
    for index, _ in enumerate(STANDBY):
        rows, start = measure.segment(log, marks, "exit", index)
        relocks.append(counted(rows, start, RELOCK))
        relock_events.append(events(rows, start))
    figures["relock"] = relocks
    figures["relock_events"] = relock_events
    figures["locked"] = figures["cold"] <= COLD
    return figures


def events(rows, start):
    """Cycles to settling within 40 ps and to LOCK's rise, each None where it
    did not come in the run."""
    try:
        return measure.lock_events(rows, start)
    except measure.NoLock:
        settled = measure.settled_from(rows["period_err"])
        return (None if settled is None else int(rows["cycle"][settled] - start)), None


def counted(rows, start, length):
    """Cycles to lock, or one past the run where the loop did not lock in it:
    a loop out of lock is a result that the rows judge, not a run to refuse."""
    try:
        return measure.cycles_to_lock(rows, start)
    except measure.NoLock as outcome:
        print(f"model: no lock within the {length}-cycle run ({outcome}); "
              f"printed as {length + 1} cycles, one past the run")
        return length + 1


def tone_run(binary, folder, params_file, ratio, codes, name, tones, settle, point):
    """Gains at the tones, at fixed codes from the lock point of the loop run,
    with the ring's period scaled and VCTRL started as the point gives them."""
    plan = measure.tone_plan(tones, settle, TONE_WINDOW)
    path = folder / f"{name}.txt"
    path.write_text("".join(f"{frequency:.9g} {settle + window + 1}\n" for frequency, settle, window in plan))
    vctrl, ring_scale = point
    log_path = simulate(binary, folder, name, [
        f"+params={params_file}", "+mode=tones", f"+n={ratio}", f"+band={codes['band']}",
        f"+trim={codes['trim']}", f"+icp={codes['icp']}", f"+vctrl0={vctrl:.6f}",
        f"+ring_scale={ring_scale:.9f}",
        f"+amplitude={AMPLITUDE:.6g}", f"+settle={TONE_SETTLE}", f"+tones={path}"])
    log, marks = measure.read_log(log_path, measure.TONE_COLUMNS)
    return measure.tone_gains(log, marks, ratio, plan)


def tone_figures(binary, folder, params_file, ratio, codes, name, point):
    """Bandwidth and peaking of the ring's period against the reference period."""
    tones = TONES
    gains = tone_run(binary, folder, params_file, ratio, codes, f"tones_{name}_n{ratio}", TONES, TONE_SETTLE,
                     point)
    if gains[0] < 1 / np.sqrt(2):
        low = tone_run(binary, folder, params_file, ratio, codes, f"tones_low_{name}_n{ratio}", LOW_TONES,
                       LOW_SETTLE, point)
        tones, gains = LOW_TONES + TONES, np.concatenate([low, gains])
    return measure.bandwidth(tones, gains), measure.peaking_db(gains)


def band_table(params, band):
    grid = [params[f"grid_v{index}"] for index in range(len(fit.GRID))]
    return grid, [params[f"band{band}_t{index}"] for index in range(len(fit.GRID))]


def window_points(params, ratio, codes):
    """The loop's three operating points in the band found, each at the lock
    frequency, as (VCTRL, ring period scale): the lock point itself, and each
    window end with the ring's period scaled so that it runs at the lock
    frequency there, as after a drift of temperature or supply that tracking
    followed within the band (R39)."""
    grid, periods = band_table(params, codes["band"])
    target = measure.REF_PERIOD / ratio
    points = {"lock": (codes["vlock"], 1.0)}
    for name in ("vlo", "vhi"):
        vctrl = params[name]
        points[name] = (vctrl, target / fit.pchip(grid, periods, vctrl))
    return points


STEP_RATIO  = 16
STEP_PHASE  = 150e-12      # first detector error of the step, ring early
STEP_START  = 26           # manual run's cycles before the detector's first valid sample
STEP_CYCLES = 40
ICPG        = 5            # the controller's ICPG after reset


def step_figures(binary, folder, params_file, params, codes):
    """Overshoot of the N = 16 loop's response to a phase step: the model in
    MANUAL at the loop run's band and trim with the controller's ICPG, VCTRL
    started so that the ring is STEP_PHASE early at the first valid sample."""
    band = codes["band"]
    grid, periods = band_table(params, band)
    slope = fit.pchip(grid, periods, codes["vlock"], derivative=True)
    if not slope < 0:
        raise measure.MeasureError(f"band {band}'s period does not fall at {codes['vlock']:.3f} V")
    vstart = codes["vlock"] + STEP_PHASE / (STEP_RATIO * -slope)
    log = simulate(binary, folder, "step_n16", [
        f"+params={params_file}", "+mode=manual", f"+n={STEP_RATIO}", f"+band={band}",
        f"+trim={codes['trim']}", f"+icpg={ICPG}", f"+cycles={STEP_START + STEP_CYCLES}",
        f"+vctrl0={vstart:.6f}"])
    errors, _ = released_errors(log)
    return errors, measure.step_overshoot(errors, measure.SETTLE_RUN // 2)


def betas(params, ratio, codes, points):
    """Loop gain at each operating point, from the same table that the model
    interpolates with the ring's period scaled as the point gives it, at the
    pump code held at lock with the unit that the delay line's copy gives at
    that VCTRL, and the detector and pump's charge a second of phase error
    near zero (the DC currents and the charge beyond the pulses)."""
    grid, periods = band_table(params, codes["band"])
    units = fit.icp_units(params, codes["icp"])
    result = {}
    for name, (vctrl, ring_scale) in points.items():
        current = fit.charge_gain(params, units * fit.scale_at(params, vctrl))
        slope = ring_scale * fit.pchip(grid, periods, vctrl, derivative=True)
        result[name] = measure.beta(ratio, slope, current, params["c_filter"])
    return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def locked_figures(locked):
    """Figures over the ratios that locked."""
    spice.figure("bw_max_mhz", max(result["bw"] for result in locked) * 1e-6)
    spice.figure("peaking_db", max(result["peaking"] for result in locked))

    # The rows hold at the lock points. The window ends, where tracking can
    # carry VCTRL after a drift, are printed beside them and are not met yet
    # (signoff/pending, window_end_gain).
    ends = [result["tones"][name] for result in locked for name in ("vlo", "vhi")]
    spice.figure("bw_window_min_mhz", min(bandwidth for bandwidth, _ in ends) * 1e-6)
    spice.figure("bw_window_max_mhz", max(bandwidth for bandwidth, _ in ends) * 1e-6)
    spice.figure("peaking_window_db", max(peaking for _, peaking in ends))
    gains = [value for result in locked for value in result["beta"].values()]
    spice.figure("beta_min", min(gains))
    spice.figure("beta_max", max(gains))


def main():
    where = spice.corner()
    folder = Path(where["dir"])
    vdd = where["vdd"]

    # block runs and fit, shared with the lock bench at this corner
    params, side, fitted = fit.shared_fit(where, vdd)
    params_file = folder / "params.txt"
    fit.write_params(params_file, params, notes=[f"fitted at {where['corner']} from the block runs in {fitted}"])
    spice.figure("icp_unit_up_ua", params["icp_up"] * 1e6)
    spice.figure("icp_unit_dn_ua", params["icp_dn"] * 1e6)
    # the line's copy of its starving current, which the pump does not take
    spice.figure("copy_over_bias", side["copy_over_bias"])
    spice.figure("copy_vlo", fit.copy_at(params, side, params["vlo"]))
    spice.figure("copy_vhi", fit.copy_at(params, side, params["vhi"]))
    spice.figure("trim_step_pct", params["trim_step"] * 100)
    spice.figure("leak_na", params["leak"] * 1e9)
    spice.figure("c_filter_pf", params["c_filter"] * 1e12)
    spice.figure("pfd_reset_ps", params["pfd_reset"] * 1e12)
    spice.figure("pfd_skew_ps", params["pfd_skew"] * 1e12)
    spice.figure("bb_skew_ps", params["bb_skew"] * 1e12)
    spice.figure("mux_skew_ps", params["mux_skew"] * 1e12)
    spice.figure("mux_delay_ps", params["mux_delay"] * 1e12)
    spice.figure("clock_to_q_ps", params["clock_to_q"] * 1e12)
    spice.figure("t_bias_en_ns", params["t_bias_en"] * 1e9)
    spice.figure("t_pump_en_ns", params["t_pump_en"] * 1e9)
    spice.figure("shape_miss_pct", side["shape_miss"] * 100)

    binary = build(folder)
    results, failures = {}, []
    for ratio in RATIOS:
        try:
            codes = loop_figures(binary, folder, params_file, ratio)
            if codes["locked"]:
                points = window_points(params, ratio, codes)
                codes["tones"] = {name: tone_figures(binary, folder, params_file, ratio, codes, name, point)
                                  for name, point in points.items()}
                codes["bw"], codes["peaking"] = codes["tones"]["lock"]
                codes["beta"] = betas(params, ratio, codes, points)
            else:
                # a loop out of lock has no bandwidth to hold the row's least
                # figure, and no response to give a peaking
                print(f"model: N = {ratio} did not lock, so its bandwidth is printed as 0 MHz "
                      "and it has no peaking or loop gain")
                codes["bw"], codes["peaking"], codes["beta"], codes["tones"] = 0.0, None, {}, {}
            results[ratio] = codes
        except (measure.MeasureError, ModelRunError) as error:
            failures.append(f"N = {ratio}: {error}")
            continue
        spice.figure(f"n{ratio}_locked", int(codes["locked"]))
        spice.figure(f"n{ratio}_band", codes["band"])
        spice.figure(f"n{ratio}_vlock_v", codes["vlock"])
        for name, value in codes["beta"].items():
            spice.figure(f"n{ratio}_beta_{name}", value)
        for name, (bandwidth, peaking) in codes["tones"].items():
            spice.figure(f"n{ratio}_bw_{name}_mhz", bandwidth * 1e-6)
            spice.figure(f"n{ratio}_peaking_{name}_db", peaking)
        spice.figure(f"n{ratio}_bw_mhz", codes["bw"] * 1e-6)
        spice.figure(f"n{ratio}_cold_cycles", codes["cold"])
        spice.figure(f"n{ratio}_relock_cycles", max(codes["relock"]))
        # the two events that the counts take the later of (R33)
        for name, (settle, rise) in [("cold", codes["cold_events"])] + [
                (f"relock{index}", pair) for index, pair in enumerate(codes["relock_events"])]:
            if settle is not None:
                spice.figure(f"n{ratio}_{name}_settle_cycles", settle)
            if rise is not None:
                spice.figure(f"n{ratio}_{name}_lock_cycles", rise)

    if failures:
        for failure in failures:
            print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
    spice.figure("bw_min_mhz", min(result["bw"] for result in results.values()) * 1e-6)
    locked = [result for result in results.values() if result["locked"]]
    if len(locked) < len(results):
        print(f"model: bw_max_mhz and peaking_db are over the {len(locked)} of {len(results)} "
              "ratios that locked; the others fail cold_start and bandwidth_low")
    if locked:
        locked_figures(locked)
    else:
        # bandwidth_high and peaking are then left with no value at this
        # corner, while the rows that a loop out of lock fails still print
        print("model: no ratio locked, so there is no greatest bandwidth, peaking or window figure")
    if STEP_RATIO in results and results[STEP_RATIO]["locked"]:
        # a side figure of no row: a step that loses the ring's FB edge is
        # printed as such and leaves the rows above to judge the loop
        try:
            errors, overshoot = step_figures(binary, folder, params_file, params, results[STEP_RATIO])
        except (ModelRunError, measure.MeasureError) as error:
            print(f"model: the N = {STEP_RATIO} phase step gave no overshoot: {error}")
        else:
            np.savetxt(folder / "step_n16.txt", errors * 1e12, fmt="%.3f",
                       header="model FB less REF at the detector after a phase step, N = 16, ps")
            spice.figure("step_first_error_ps", errors[0] * 1e12)
            spice.figure("step_overshoot_pct", overshoot * 100)
    else:
        print(f"model: N = {STEP_RATIO} did not lock, so it has no phase step to give an overshoot")
    spice.figure("relock_cycles", max(max(result["relock"]) for result in results.values()))
    spice.figure("cold_cycles", max(result["cold"] for result in results.values()))


if __name__ == "__main__":
    try:
        main()
        spice.figure("cpu_min", spice.cpu_minutes())
    except (spice.SimulationError, waves.WaveError, fit.FitError, measure.MeasureError,
            ModelRunError, shared.SharedError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
