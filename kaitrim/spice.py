# ----------------------------------------------------------------------------
# spice.py    ngspice runs for command benches
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


# A failed run can exit 0, so the log is read for these as well.
LOG_ERRORS = re.compile(
    r"(^error|\berror:|fatal|could not find|singular matrix|timestep too small"
    r"|no such vector|unknown subckt|unable to find|cannot open|aborted)",
    re.IGNORECASE | re.MULTILINE,
)


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner():
    """The corner that signoff set, as a dict; fails outside a signoff run."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    values = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    values["vdd"] = float(values["vdd"])
    values["temp"] = float(values["temp"])
    values["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return values


def preamble(title, kit=()):
    """Title line and includes of a deck run under signoff, with the kit cells it names."""
    where = corner()
    lines = [
        f"* {title}",
        f".include {where['header']}",
        f".include {where['netlist']}",
    ]
    defined = subckt_names(Path(where["netlist"]).read_text())
    extra = [name for name in dict.fromkeys(kit) if name.lower() not in defined]
    if extra:
        lines.append(kit_cells(extra))
    # KLU ran the whole IP's ring 1.6 times faster than the default solver with the
    # same time points; a .noise deck must not take it, since KLU breaks .noise
    lines += [".option method=trap klu", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Kit cells and drivers
# ----------------------------------------------------------------------------

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is unset")
    return Path(root) / KIT_SPICE


def kit_cells(names):
    """Subcircuits of the kit's standard cells, taken from the PDK's SPICE."""
    path = kit_path()
    try:
        text = path.read_text()
    except OSError:
        raise SimulationError(f"no kit cells at {path}") from None
    blocks = []
    for name in names:
        found = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise SimulationError(f"the kit has no cell {name}")
        blocks.append(found.group(0))
    return "\n".join(blocks)


DRIVER_CELLS = ("sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__clkinv_4")


def clock_driver(name, node, period, duty=0.5, delay=0.0, edge=50e-12, vdd="VDD", vss="VSS"):
    """A clock through 50 ohm and two kit inverters, so the block sees a real edge.

    The inverters shift the duty cycle a little; benches that need an exact input
    duty measure it at node."""
    high = duty * period - edge
    return "\n".join([
        f"V{name} {name}_src {vss} PULSE(0 {{vdd}} {delay:.6g} {edge:.4g} {edge:.4g} {high:.6g} {period:.6g})",
        f"R{name} {name}_src {name}_in 50",
        f"X{name}1 {name}_in {vss} {vss} {vdd} {vdd} {name}_mid sky130_fd_sc_hd__clkinv_2",
        f"X{name}2 {name}_mid {vss} {vss} {vdd} {vdd} {node} sky130_fd_sc_hd__clkinv_4",
    ])


def stepped_clock_driver(name, node, period, first, cycles, step_at=None, step=0.0,
                         duty=0.5, edge=50e-12, vdd="VDD", vss="VSS"):
    """clock_driver's clock with its rising edges from number step_at on
    (0 is the one at first) moved step seconds later: a phase step."""
    if cycles < 1 or period <= 0 or not 0 < duty < 1:
        raise SimulationError(f"a clock of {cycles} cycles at {period} s and duty {duty} is not one")
    if step_at is not None and not 0 < step_at < cycles:
        raise SimulationError(f"the step at edge {step_at} lies outside the {cycles} cycles")
    if abs(step) > (1 - duty) * period - 2 * edge:
        raise SimulationError(f"a step of {step} s does not fit the clock's low time")
    points = ["0 0"]
    for index in range(cycles):
        rise = first + index * period + (step if step_at is not None and index >= step_at else 0.0)
        fall = rise + duty * period
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
    return pwl_driver(name, node, points, vdd, vss)


def pwl_driver(name, node, points, vdd="VDD", vss="VSS"):
    """A PWL source of the given points through 50 ohm and two kit inverters."""
    return "\n".join([
        f"V{name} {name}_src {vss} PWL({' '.join(points)})",
        f"R{name} {name}_src {name}_in 50",
        f"X{name}1 {name}_in {vss} {vss} {vdd} {vdd} {name}_mid sky130_fd_sc_hd__clkinv_2",
        f"X{name}2 {name}_mid {vss} {vss} {vdd} {vdd} {node} sky130_fd_sc_hd__clkinv_4",
    ])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck, name, folder):
    """Write deck to folder/name.sp, run ngspice in batch, and fail on any error."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(
        ["ngspice", "-b", "-o", str(log), path.name],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}\n{tail(text)}")
    found = log_error(text)
    if found:
        raise SimulationError(f"{name}: '{found}' in {log}\n{tail(text)}")
    return text


# An error inside a homotopy step of the operating point that ngspice then
# reports as failed, and leaves for the next method, decides nothing.
STEP_START  = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping", re.IGNORECASE)
STEP_FAILED = re.compile(r"^Warning: (dynamic gmin|true gmin|source) stepping failed", re.IGNORECASE)


def log_error(text):
    """The first error line of an ngspice log, or None. Errors inside an
    operating-point step that ngspice reports as failed are left out."""
    fatal, held = [], []
    for line in text.splitlines():
        stripped = line.strip()
        if STEP_START.match(stripped):
            fatal += held
            held = []
            continue
        if STEP_FAILED.match(stripped):
            held = []
            continue
        # a singular matrix that gmin stepping resolves is only warned of
        if stripped.lower().startswith("warning"):
            continue
        if LOG_ERRORS.search(line):
            held.append(stripped)
    fatal += held
    return fatal[0] if fatal else None


def tran(step, stop, max_step, origin=0.0):
    """ngspice's tran line at steps of at most max_step, its stop moved later
    by less than a step, to half a step past the grid of max_step through origin.

    Where nothing switches faster than max_step allows, ngspice steps on a grid
    of max_step from 0, or from a breakpoint, and a stop on that grid leaves a
    last step of a few ulps, at which the run fails on a time step too small."""
    if not (step > 0 and stop > 0 and max_step > 0 and 0 <= origin < stop):
        raise SimulationError(f"tran needs positive times, not {step}, {stop}, {max_step}, {origin}")
    largest = float(f"{max_step:.3g}")
    moved = origin + (math.floor((stop - origin) / largest) + 0.5) * largest
    if moved < stop:
        moved += largest
    return f"tran {step:.4g} {moved:.9g} 0 {largest:.3g}"


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def cpu_minutes():
    """CPU time of this process and of every child it has waited for, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def figure(name, value, digits=4):
    """Print a figure in the form signoff reads."""
    print(f"{name} = {value:.{digits}g}", flush=True)
