# ----------------------------------------------------------------------------
# plot_lock.py    lock transient figure from a lock bench run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from kaitrim import waves


def plot(folder, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    table = waves.read_wrdata(folder / "loop.txt")
    errors_file = folder / "pfd_errors.txt"
    if not errors_file.exists():
        raise waves.WaveError(f"no detector errors at {errors_file}")
    errors = np.atleast_1d(np.loadtxt(errors_file))
    time = table["time"] * 1e9
    vctrl = waves.column(table, "v(vctrl)")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=False)
    top.plot(time, vctrl, color="tab:blue", linewidth=1)
    top.set_ylabel("VCTRL (V)")
    top.set_xlabel("time (ns)")
    top.grid(alpha=0.3)
    bottom.plot(np.arange(1, errors.size + 1), errors, "o-", color="tab:red", markersize=3,
                label="transistors")
    model_file = folder / "model_errors.txt"
    if model_file.exists():
        model = np.atleast_1d(np.loadtxt(model_file))
        bottom.plot(np.arange(1, model.size + 1), model, "s--", color="tab:gray", markersize=3,
                    label="model, same first error")
        bottom.legend(fontsize=8)
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_ylabel("FB less REF (ps)")
    bottom.set_xlabel("detector sample after release")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Lock transient, N = 16, {folder.name}, schematic and fitted model")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m kaitrim.plot_lock RUN_FOLDER OUT.png")
    plot(sys.argv[1], sys.argv[2])
