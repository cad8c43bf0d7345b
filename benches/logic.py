# ----------------------------------------------------------------------------
# logic.py    controller closed around the loop model, and reset test
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kaitrim import spice  # noqa: E402
from kaitrim.logic import (LogError, ideal_trim, loop_gain, period, predict_after_loss,  # noqa: E402
                           predict_band, read_case, read_params, read_unknown_outputs, tracking_icp,
                           trim_icp, write_params)

REF_PERIOD  = 20e-9
ICPG        = 5
WINDOW_EDGE = 0.020
# the loop gain's target range at the lock points over the corners, least at
# N = 8 and greatest at N = 16 with ff's lag (architecture, budgets)
BETA_R24    = 0.09
OFFSET_R24  = 47e-12
BETA_FF     = 0.3
LAG_FF      = 8.46e-9
TRIM_FAR    = -120e-12
DRIFT_RATE  = 0.003 / 100    # of the ring's period a cycle
DRIFT_AFTER = 600            # cycles of drift allowed past the window's edge
CMP_OFFSET  = 0.025
BUILD_JOBS  = 2


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Tools and builds
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} not found")
    return path


def sources(folder):
    files = sorted((ROOT / folder).glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog in {folder}/")
    return [str(path) for path in files]


def execute(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(result.stdout)
    return result


def reset_test(work):
    image = work / "reset.vvp"
    built = execute([tool("iverilog"), "-g2012", "-o", str(image), "-s", "reset_tb",
                     *sources("rtl"), str(ROOT / "benches/reset_tb.sv")], work / "reset_build.log", ROOT)
    if built.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{built.stdout}")
    run = execute([tool("vvp"), "-n", str(image)], work / "reset.log", work)
    if run.returncode != 0:
        raise BenchError(f"reset test exited {run.returncode}")
    return read_unknown_outputs(run.stdout)


def build_loop(work):
    model = sources("model")
    params = [path for path in model if path.endswith("kaitrim_params.sv")]
    if not params:
        raise BenchError("model/kaitrim_params.sv missing")
    others = [path for path in model if path not in params]
    built = execute([tool("verilator"), "--binary", "--timing", "--assert", "-Wno-fatal",
                     "-j", str(BUILD_JOBS), "--top-module", "logic_tb", "-Mdir", str(work / "obj"),
                     *params, *others, *sources("rtl"), str(ROOT / "benches/logic_tb.sv")],
                    work / "build.log", ROOT)
    binary = work / "obj" / "Vlogic_tb"
    if built.returncode != 0 or not binary.exists():
        raise BenchError(f"Verilator build failed, see {work / 'build.log'}")
    return binary


def design_params(binary, work):
    run = execute([str(binary), "+dump_params"], work / "design_params.log", work)
    if run.returncode != 0:
        raise BenchError(f"parameter dump exited {run.returncode}")
    return read_params(run.stdout)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Case:
    name: str
    scenario: str
    n: int
    args: dict = field(default_factory=dict)
    params: dict = None


def band_for(params, n, ref_period=REF_PERIOD):
    chosen = predict_band(params, n, ref_period)
    if chosen is None:
        raise BenchError(f"no band holds the window at N = {n} with these parameters")
    return chosen


def tracking_gain(params, band, n):
    """The controller's tracking pump code at the band's lock point for N,
    and the loop gain there."""
    icp = tracking_icp(n, ICPG)
    return icp, loop_gain(params, band, n, icp, REF_PERIOD)


def gain_params(design, n, beta, extra):
    """Parameters whose loop capacitor puts the tracking loop gain at the
    lock point for N at beta, with the band and pump code."""
    band, _ = band_for(design, n)
    icp, nominal = tracking_gain(design, band, n)
    params = dict(design, **extra)
    params["c_filter"] = design["c_filter"] * nominal / beta
    return params, band, icp


def drift_case(design, n, beta, extra, high):
    """The ring's speed ramped until its lock point leaves the window past
    VHI (a slower ring) or VLO (a faster one), and further for the relock."""
    params, band, icp = gain_params(design, n, beta, extra)
    target = REF_PERIOD / n
    edge = params["vhi"] if high else params["vlo"]
    reach = target / period(params, band, edge)
    cycles = round(abs(reach - 1.0) / DRIFT_RATE) + DRIFT_AFTER
    neighbour = band + (1 if high else -1)
    drifted = dict(params)
    for other in range(8):
        drifted.update(scaled_band(params, other, reach))
    if predict_after_loss(drifted, n, REF_PERIOD, band, high) != neighbour:
        raise BenchError(f"drift at N = {n}: band {neighbour} does not hold the window at the edge")
    name = f"drift_{'vhi' if high else 'vlo'}_beta_{'high' if beta == BETA_FF else 'low'}"
    print(f"{name}: beta {beta} at N = {n}, ICP {icp}, C = {params['c_filter'] * 1e12:.2f} pF, band {band} "
          f"to {neighbour}, ring speed {reach:.4f} at the window's edge after {cycles - DRIFT_AFTER} cycles")
    return Case(name, "drift", n, {"drift_rate": f"{(1 if high else -1) * DRIFT_RATE:.3e}",
                                   "drift_cycles": cycles, "expect_band": neighbour,
                                   "neighbour_band": neighbour, "ideal_trim": ideal_trim(params)}, params)


def scaled_band(params, band, factor):
    return {f"band{band}_c{k}": params[f"band{band}_c{k}"] * factor for k in range(3)}


def window_case(design, n, high):
    """A lock point 20 mV inside one end of the window, with standby droop
    towards that end."""
    params = dict(design)
    target = REF_PERIOD / n
    band, _ = band_for(design, n)
    if high:
        aim = design["vhi"] - WINDOW_EDGE
        params.update(scaled_band(design, band, target / period(design, band, aim)))
        params["leak"] = abs(design["leak"])
    else:
        # the faster neighbour locks near VLO, and the search reaches it only
        # because the band it keeps cannot come down to VHI
        band += 1
        aim = design["vlo"] + WINDOW_EDGE
        params.update(scaled_band(design, band, target / period(design, band, aim)))
        params.update(scaled_band(design, band - 1,
                                  target / period(design, band - 1, design["vhi"] + 0.1)))
        params["leak"] = -abs(design["leak"])
    chosen, vctrl = band_for(params, n)
    if chosen != band or abs(vctrl - aim) > 1e-4:
        raise BenchError(f"window case at N = {n} keeps band {chosen} at {vctrl:.4f} V, not {band} at {aim:.4f} V")
    name = "window_high" if high else "window_low"
    return Case(name, "window", n, {"expect_band": band, "expect_vctrl": f"{aim:.6f}",
                                     "standby_ns": 100000, "ideal_trim": ideal_trim(params)}, params)


def cases(design):
    trim0 = ideal_trim(design)
    listed = []

    for n in (8, 12, 16):
        listed.append(Case(f"cold_n{n}", "cold", n,
                           {"expect_band": band_for(design, n)[0], "ideal_trim": trim0}))

    for micro in (1, 10, 100):
        listed.append(Case(f"standby_{micro}us", "standby", 8, {"standby_ns": micro * 1000}))

    listed.append(Case("n_change", "n_change", 8, {"new_n": 12, "expect_band": band_for(design, 12)[0]}))
    listed.append(Case("bad_n", "bad_n", 12))
    listed.append(Case("manual", "manual", 8, {"expect_band": band_for(design, 8)[0], "ideal_trim": trim0}))

    # a slower reference takes VCTRL below VLO, so the slower neighbour is tried
    lost = band_for(design, 12)[0]
    for name, factor in (("loss_step", 1.25), ("loss_far", 1.5)):
        slow = factor * REF_PERIOD
        listed.append(Case(name, "loss", 12, {"step_half_ps": round(slow / 2 * 1e12), "neighbour_band": lost - 1,
                                              "expect_band": predict_after_loss(design, 12, slow, lost, False)}))

    slow = 1.25 * REF_PERIOD
    listed.append(Case("loss_same_band", "loss_same", 12, {"step_half_ps": round(slow / 2 * 1e12),
                                                           "neighbour_band": lost - 1}))

    for sign, label in ((1, "p25"), (-1, "m25")):
        params = dict(design, cmp_off_hi=sign * CMP_OFFSET, cmp_off_mid=sign * CMP_OFFSET,
                      cmp_off_lo=sign * CMP_OFFSET)
        listed.append(Case(f"offset_{label}", "settle", 12, {}, params))

    listed.append(window_case(design, 8, high=True))
    listed.append(window_case(design, 8, high=False))

    params = dict(design)
    for band in range(8):
        params.update(scaled_band(design, band, 2.0))
    if predict_band(params, 16, REF_PERIOD) is not None:
        raise BenchError("the case with no band still finds one")
    listed.append(Case("no_band", "no_band", 16, {}, params))

    params = dict(design, pfd_skew=TRIM_FAR)
    if -32 <= ideal_trim(params, clamp=False) <= 31:
        raise BenchError("the trim end case is within TRIM's reach")
    listed.append(Case("trim_end", "trim_end", 12, {}, params))

    listed.append(Case("divsel", "divsel", 12))

    # the loop gain's ends across the corners, set by the loop capacitor
    for name, n, beta, extra in (("beta_r24", 8, BETA_R24, {"pfd_skew": OFFSET_R24}),
                                 ("beta_ff", 16, BETA_FF, {"line_lag": LAG_FF})):
        params, band, icp = gain_params(design, n, beta, extra)
        trim = trim_icp(icp)
        listed.append(Case(name, "beta", n, {"ideal_trim": ideal_trim(params)}, params))
        print(f"{name}: beta {beta} at N = {n} and ICP {icp} from C = {params['c_filter'] * 1e12:.2f} pF, "
              f"{loop_gain(params, band, n, trim, REF_PERIOD):.3f} at the trim's ICP {trim}, "
              f"lag {params['line_lag'] * 1e9:.2f} ns, ideal TRIM {ideal_trim(params)}")

    # cold start at the least loop gain
    for n in (8, 16):
        params, band, icp = gain_params(design, n, BETA_R24, {})
        listed.append(Case(f"cold_slow_n{n}", "cold", n, {"expect_band": band, "ideal_trim": ideal_trim(params)},
                           params))
        print(f"cold_slow_n{n}: beta {BETA_R24} at N = {n} and ICP {icp} from C = {params['c_filter'] * 1e12:.2f} pF")

    for high in (True, False):
        listed.append(drift_case(design, 8, BETA_R24, {}, high))
        listed.append(drift_case(design, 16, BETA_FF, {"line_lag": LAG_FF}, high))
    return listed


def run_case(binary, work, case):
    command = [str(binary), f"+name={case.name}", f"+scenario={case.scenario}", f"+n={case.n}"]
    command += [f"+{key}={value}" for key, value in case.args.items()]
    if case.params is not None:
        path = work / f"{case.name}.params"
        path.write_text(write_params(case.params))
        command.append(f"+params={path}")
    run = execute(command, work / f"{case.name}.log", work)
    return read_case(run.stdout, case.name, run.returncode)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR unset: run through signoff", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    broken = []

    try:
        unknown = reset_test(work)
        print(f"unknown_outputs = {unknown}")
    except (BenchError, LogError) as error:
        print(f"reset test: {error}", file=sys.stderr)
        broken.append("reset test")

    failures = 0
    try:
        binary = build_loop(work)
        design = design_params(binary, work)
        for case in cases(design):
            try:
                result = run_case(binary, work, case)
            except LogError as error:
                print(f"{case.name}: {error}", file=sys.stderr)
                broken.append(case.name)
                continue
            notes = ", ".join(f"{key} {value}" for key, value in result.notes.items())
            print(f"case {case.name}: {len(result.checks)} checks, {len(result.failed)} failed"
                  + (f"; {notes}" if notes else ""))
            for check, detail in result.failed:
                print(f"  failed {case.name}.{check}: {detail}")
            failures += len(result.failed)
    except (BenchError, LogError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        broken.append("closed-loop cases")

    if broken:
        print(f"logic bench could not judge: {', '.join(broken)}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cpu_min = {spice.cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
