# ----------------------------------------------------------------------------
# plot_lock.py    lock transient figure from a lock bench run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from kaitrim import waves
from kaitrim.lock import STEP_INDEX


def errors_of(folder, name):
    path = Path(folder) / name
    if not path.exists():
        raise waves.WaveError(f"no detector errors at {path}")
    return np.atleast_1d(np.loadtxt(path))


def plot(folder, target, step_index=STEP_INDEX):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    table = waves.read_wrdata(folder / "loop.txt")
    errors = errors_of(folder, "pfd_errors.txt")
    settle = errors_of(folder, "settle_errors.txt")
    time = table["time"] * 1e9
    vctrl = waves.column(table, "v(vctrl)")

    figure, (first, middle, last) = plt.subplots(3, 1, figsize=(6.4, 7.2))

    # settling run
    first.plot(np.arange(1, settle.size + 1), settle, "o-", color="tab:green", markersize=3)
    first.axhline(0, color="black", linewidth=0.5)
    first.set_ylabel("FB less REF (ps)")
    first.set_xlabel("detector sample after release")
    first.set_title("settling run: behavioural ring, other blocks on transistors", fontsize=9)
    first.grid(alpha=0.3)

    # transistor run
    middle.plot(time, vctrl, color="tab:blue", linewidth=1)
    middle.set_ylabel("VCTRL (V)")
    middle.set_xlabel("time (ns)")
    middle.set_title("transistor run: started in lock, 300 ps late reference step", fontsize=9)
    middle.grid(alpha=0.3)

    samples = np.arange(errors.size)
    last.plot(samples, errors, "o-", color="tab:red", markersize=3, label="transistors")
    model_file = folder / "model_errors.txt"
    if model_file.exists():
        model = np.atleast_1d(np.loadtxt(model_file))
        last.plot(np.arange(model.size), model, "s--", color="tab:gray", markersize=3,
                  label="model from the same state")
    last.axvline(step_index, color="black", linewidth=0.5, linestyle=":")
    last.axhline(0, color="black", linewidth=0.5)
    last.set_ylabel("FB less REF (ps)")
    last.set_xlabel("detector sample of the transistor run")
    last.legend(fontsize=8)
    last.grid(alpha=0.3)

    figure.suptitle(f"Lock, N = 16, {folder.name}, schematic and fitted model")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m kaitrim.plot_lock RUN_FOLDER OUT.png")
    plot(sys.argv[1], sys.argv[2])
