# ----------------------------------------------------------------------------
# spice.py    ngspice runs for command benches
# ----------------------------------------------------------------------------

import os
import re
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


def preamble(title):
    """Title line and includes of a deck run under signoff."""
    where = corner()
    return "\n".join([
        f"* {title}",
        f".include {where['header']}",
        f".include {where['netlist']}",
        ".option method=trap",
        "",
    ])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck, name, folder, timeout=1800):
    """Write deck to folder/name.sp, run ngspice in batch, and fail on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", str(log), path.name],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
            text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}\n{tail(text)}")
    found = LOG_ERRORS.search(text)
    if found:
        raise SimulationError(f"{name}: '{found.group(0)}' in {log}\n{tail(text)}")
    return text


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def figure(name, value, digits=4):
    """Print a figure in the form signoff reads."""
    print(f"{name} = {value:.{digits}g}", flush=True)
