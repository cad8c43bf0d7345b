# ----------------------------------------------------------------------------
# logic.py    logic bench: model parameters, expected codes and logs
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

BANDS = 8

NAMES = (
    ["vdd", "vmid", "vhi", "vlo", "t_bias_en", "t_pump_en", "c_filter", "icp_up", "icp_dn",
     "trim_step", "leak", "pfd_reset", "pfd_skew", "bb_skew", "mux_skew", "line_lag"]
    + [f"band{b}_c{k}" for b in range(BANDS) for k in range(3)]
    + ["vctrl_min", "vctrl_max", "cmp_off_hi", "cmp_off_mid", "cmp_off_lo"]
)

TRIM_MIN, TRIM_MAX = -32, 31


def tracking_icp(n, icpg):
    """The controller's pump code for the search, band settling and tracking:
    N x ICPG / 8 units, rounded to nearest, at least 1."""
    return min(max((n * icpg + 4) >> 3, 1), 31)


def trim_icp(track):
    """The controller's pump code for the trim's trials, twice the tracking code."""
    return min(2 * track, 31)


class LogError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

PARAM_LINE = re.compile(r"^param (\w+) (\S+)$")


def read_params(text):
    """Parameters from the testbench's dump: every name once, then the end line."""
    values = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if line == "params end":
            ended = True
            continue
        if not line.startswith("param"):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise LogError(f"unparsed parameter line: {line!r}")
        name, text_value = match.groups()
        if name not in NAMES:
            raise LogError(f"unknown parameter {name}")
        if name in values:
            raise LogError(f"parameter {name} given twice")
        try:
            value = float(text_value)
        except ValueError as error:
            raise LogError(f"parameter {name}: {text_value!r} is no number") from error
        if not math.isfinite(value):
            raise LogError(f"parameter {name} is {value}")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise LogError(f"parameters missing: {', '.join(missing)}")
    if not ended:
        raise LogError("parameter dump has no end line")
    return values


def write_params(params):
    """A parameter file in the model's form, one name and value a line."""
    unknown = sorted(set(params) - set(NAMES))
    if unknown:
        raise ValueError(f"unknown parameters: {', '.join(unknown)}")
    return "".join(f"{name} {params[name]!r}\n" for name in NAMES)


# ----------------------------------------------------------------------------
# Ring and loop
# ----------------------------------------------------------------------------

def period(params, band, vctrl):
    """Ring period of a band, clamped to the fit's range as the model does."""
    v = min(max(vctrl, params["vctrl_min"]), params["vctrl_max"]) - params["vmid"]
    c0, c1, c2 = (params[f"band{band}_c{k}"] for k in range(3))
    return c0 + c1 * v + c2 * v * v


def slope(params, band, vctrl):
    v = min(max(vctrl, params["vctrl_min"]), params["vctrl_max"]) - params["vmid"]
    return params[f"band{band}_c1"] + 2 * params[f"band{band}_c2"] * v


def settled_vctrl(params, band, target):
    """Where the loop leaves VCTRL for an output period: the lock voltage, or
    the rail that the pump drives it to when the band cannot reach it."""
    low, high = params["vctrl_min"], params["vctrl_max"]
    if period(params, band, high) > target:
        return params["vdd"]
    if period(params, band, low) < target:
        return 0.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if period(params, band, middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def predict_band(params, n, ref_period):
    """The band that the controller's search keeps, and its lock voltage, or
    None where no band holds the window: three bits by VCTRL against VMID, then
    the window check with one neighbour."""
    target = ref_period / n
    band = 0
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        if settled_vctrl(params, trial, target) + params["cmp_off_mid"] > params["vmid"]:
            band = trial
    for attempt in range(2):
        vctrl = settled_vctrl(params, band, target)
        if vctrl + params["cmp_off_hi"] > params["vhi"]:
            step = 1
        elif vctrl + params["cmp_off_lo"] <= params["vlo"]:
            step = -1
        else:
            return band, vctrl
        if attempt or not 0 <= band + step < BANDS:
            return None
        band += step
    return None


def predict_after_loss(params, n, ref_period, lost_band, high):
    """The band that a restart by LOSS keeps, or None for CALFAIL: the lost
    band's neighbour on the side crossed where it holds the window, otherwise
    the search's band unless that is the lost band."""
    target = ref_period / n
    neighbour = lost_band + (1 if high else -1)
    if not 0 <= neighbour < BANDS:
        return None
    vctrl = settled_vctrl(params, neighbour, target)
    if params["vlo"] < vctrl + params["cmp_off_lo"] and vctrl + params["cmp_off_hi"] <= params["vhi"]:
        return neighbour
    chosen = predict_band(params, n, ref_period)
    if chosen is None or chosen[0] == lost_band:
        return None
    return chosen[0]


def icp_scale(params, vctrl):
    """The model pump's unit at VCTRL against its unit at VMID, from band 0's
    quadratic, as the model takes it without a table."""
    return period(params, 0, params["vmid"]) / period(params, 0, vctrl)


def loop_gain(params, band, n, icp, ref_period):
    """beta = N K_T Icp / C at the band's lock voltage."""
    vctrl = settled_vctrl(params, band, ref_period / n)
    unit = 0.5 * (params["icp_up"] + params["icp_dn"]) * icp_scale(params, vctrl)
    return n * abs(slope(params, band, vctrl)) * icp * unit / params["c_filter"]


def arbiter_offset(params, trim):
    """DLO less REF at the detector's balance, less the arbiter's own balance
    point (s). The earlier detector input's pulse is the longer by the offset,
    so the stronger current balances it over the reset overlap."""
    step = params["trim_step"]
    up = params["icp_up"] * (1 + step * max(trim, 0))
    dn = params["icp_dn"] * (1 + step * max(-trim, 0))
    overlap = params["pfd_reset"]
    fb_less_ref = -overlap * (up / dn - 1) if up >= dn else overlap * (dn / up - 1)
    return fb_less_ref + params["pfd_skew"] + params["bb_skew"]


def ideal_trim(params, clamp=True):
    """The TRIM code that brings DLO nearest the arbiter's balance point.
    Unclamped, the code is searched far past the DAC's reach."""
    codes = range(TRIM_MIN, TRIM_MAX + 1) if clamp else range(-1000, 1001)
    return min(codes, key=lambda code: (abs(arbiter_offset(params, code)), abs(code)))


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

CHECK_LINE = re.compile(r"^check (\w+)\.(\w+) (pass|fail)(?: (.*))?$")
NOTE_LINE = re.compile(r"^note (\w+)\.(\w+) (.+)$")
CASE_LINE = re.compile(r"^case (\w+) (start|end)(?: (\w+))?$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")


@dataclass
class CaseResult:
    name: str
    checks: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)

    @property
    def failed(self):
        return [(check, detail) for check, passed, detail in self.checks if not passed]


def read_case(text, name, returncode=0):
    """Checks and notes of one case. A run stopped by an assertion is one
    failed check; a run that ends without its end line otherwise, or any of
    the bench's own lines garbled, cannot be judged."""
    result = CaseResult(name)
    started = ended = False
    errors = []
    for line in text.splitlines():
        line = line.rstrip()
        stripped = re.sub(r"^\[\d+\]\s*", "", line)
        if stripped.startswith("%Error"):
            errors.append(stripped)
            continue
        head = line.split(" ", 1)[0]
        if head not in ("check", "note", "case"):
            continue
        if head == "case":
            match = CASE_LINE.match(line)
            if not match or match.group(1) != name:
                raise LogError(f"{name}: unparsed line {line!r}")
            if match.group(2) == "start":
                started = True
            else:
                ended = True
            continue
        if not started or ended:
            raise LogError(f"{name}: line outside the case: {line!r}")
        if head == "check":
            match = CHECK_LINE.match(line)
            if not match or match.group(1) != name:
                raise LogError(f"{name}: unparsed line {line!r}")
            result.checks.append((match.group(2), match.group(3) == "pass", match.group(4) or ""))
        else:
            match = NOTE_LINE.match(line)
            if not match or match.group(1) != name:
                raise LogError(f"{name}: unparsed line {line!r}")
            result.notes[match.group(2)] = match.group(3)
    if errors:
        result.checks.append(("run", False, f"stopped: {errors[0]}"))
        return result
    if not started or not ended:
        raise LogError(f"{name}: the run ended without its end line (exit {returncode})")
    if returncode != 0:
        raise LogError(f"{name}: exit {returncode} after the end line")
    if not result.checks:
        raise LogError(f"{name}: no checks")
    return result


def read_unknown_outputs(text):
    """The reset test's count of unknown outputs, printed exactly once."""
    counts = [int(match.group(1)) for match in map(UNKNOWN_LINE.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise LogError(f"reset test printed {len(counts)} counts of unknown outputs")
    return counts[0]
