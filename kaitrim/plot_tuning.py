# ----------------------------------------------------------------------------
# plot_tuning.py    tuning curves of every band and corner
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from kaitrim import dline, waves

RUN_NAME = re.compile(r"^b(\d)_v(\d{4})$")
ROWS     = (400.0, 800.0)


def corner_vdd(folder):
    """Supply of a corner folder, from the header that signoff wrote there."""
    header = Path(folder) / "header.spice"
    if not header.exists():
        raise waves.WaveError(f"no header.spice in {folder}")
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise waves.WaveError(f"{header}: no single vdd")
    return float(found[0])


def corner_curves(folder):
    """{band: [(VCTRL, MHz), ...]} from every ring run in one dline run folder."""
    folder = Path(folder)
    vdd = corner_vdd(folder)
    curves = {}
    for path in sorted(folder.glob("b*_v*.txt")):
        found = RUN_NAME.match(path.stem)
        if not found:
            continue
        band, vctrl = int(found.group(1)), int(found.group(2)) / 1000
        table = waves.read_wrdata(path)
        period = dline.mean_period(waves.column(table, "time"), waves.column(table, "v(out)"), vdd)
        curves.setdefault(band, {})[vctrl] = 1e-6 / period
    missing = [band for band in dline.BANDS if band not in curves]
    if missing:
        raise waves.WaveError(f"{folder}: no runs of bands {missing}")
    return {band: sorted(points.items()) for band, points in curves.items()}


def plot(folders, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folders = [Path(folder) for folder in folders]
    if not folders:
        raise waves.WaveError("no corner folders to plot")
    figure, axes = plt.subplots(1, len(folders), figsize=(2.6 * len(folders), 3.6), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for panel, folder in zip(axes[0], folders):
        for band, points in corner_curves(folder).items():
            voltages, frequencies = zip(*points)
            panel.plot(voltages, frequencies, "o-", markersize=2.5, linewidth=1,
                       color=colours(band / (len(dline.BANDS) - 1)), label=f"band {band}")
        for row in ROWS:
            panel.axhline(row, color="black", linewidth=0.6, linestyle="--")
        for level in (dline.VLO, dline.VHI):
            panel.axvline(level, color="grey", linewidth=0.5, linestyle=":")
        panel.set_title(folder.name, fontsize=8)
        panel.set_xlabel("VCTRL (V)", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (MHz)", fontsize=8)
    axes[0][-1].legend(fontsize=6, loc="upper left")
    figure.suptitle("Delay line tuning curves, dline bench, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: python3 -m kaitrim.plot_tuning CORNER_FOLDER... OUT.png")
    plot(sys.argv[1:-1], sys.argv[-1])
