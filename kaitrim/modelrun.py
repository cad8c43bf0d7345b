# ----------------------------------------------------------------------------
# modelrun.py    build and run the loop model's testbench
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np

from kaitrim import shared

ROOT = Path(__file__).resolve().parents[1]


class ModelRunError(RuntimeError):
    pass


def sources():
    model = sorted((ROOT / "model").glob("*.sv"))
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not model or not rtl:
        raise ModelRunError("no model or controller sources")
    return [str(path) for path in model + rtl + [ROOT / "benches" / "model_tb.sv"]]


def build(folder=None):
    """The model testbench, one build for every bench with the same sources.
    Optimised, since the runs of five corners and the faults share it: 32 s
    to build against 29 s unoptimised, and an N = 16 loop run in 0.51 s
    against 3.65 s, with the same log. folder gets a note of the build."""
    paths = [Path(path) for path in sources()]
    command = ["verilator", "--binary", "--timing", "--assert", "--top-module", "model_tb",
               "-o", "model_tb", "-Mdir", "obj",
               "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O1", *[str(path) for path in paths]]

    def make(where):
        try:
            result = subprocess.run(command, cwd=where, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise ModelRunError("verilator is not installed") from None
        (where / "verilator.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelRunError(f"verilator exit {result.returncode}:\n"
                                + "\n".join((result.stdout + result.stderr).splitlines()[-10:]))

    try:
        built = shared.once("model_tb", [" ".join(command), *paths], make)
    except shared.SharedError as error:
        raise ModelRunError(str(error)) from None
    if folder is not None:
        (Path(folder) / "verilator.log").write_text(f"model testbench built in {built}\n")
    return built / "obj" / "model_tb"


def simulate(binary, folder, name, arguments):
    folder = Path(folder)
    log = folder / f"{name}.log"
    result = subprocess.run([str(binary), f"+log={log}", *arguments], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise ModelRunError(f"{name}: model exit {result.returncode}\n{tail}")
    return log


def released_errors(path):
    """Detector errors of a MANUAL run, from the first reference edge after the
    detector's release, and VCTRL at the end.

    Each log line is 'cycle released vctrl phase_err', written 1 ns after REF
    falls; a line's error belongs to the rising edge before it."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines()
                 if line.strip() and not line.startswith(("#", "mark"))]
    except OSError as error:
        raise ModelRunError(f"no model log at {path}: {error.strerror}") from None
    if not lines or any(len(words) != 4 for words in lines):
        raise ModelRunError(f"{path}: a line is not 'cycle released vctrl phase_err'")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise ModelRunError(f"{path}: a line is not numeric") from None
    released = np.nonzero(table[:, 1] > 0.5)[0]
    if released.size == 0 or released[0] + 1 >= len(table):
        raise ModelRunError(f"{path}: the detector was never released")
    errors = table[released[0] + 1:, 3]
    if not np.all(np.isfinite(errors)):
        raise ModelRunError(f"{path}: a reference edge after the release had no FB edge")
    return errors, float(table[-1, 2])
