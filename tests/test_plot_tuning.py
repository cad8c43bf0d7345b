# ----------------------------------------------------------------------------
# test_plot_tuning.py    tuning curve figure from synthetic run folders
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kaitrim import dline, plot_tuning, waves


def write_run(path, period, vdd=1.8, cycles=14, step=5e-12):
    time = np.arange(0, 0.4e-9 + cycles * period, step)
    phase = np.mod(time - 0.4e-9, period)
    out = np.where((time >= 0.4e-9) & (phase < period / 2), vdd, 0.0)
    rows = "\n".join(f"{t:.6e} {v:.4f}" for t, v in zip(time, out))
    path.write_text("time v(out)\n" + rows + "\n")


def corner_folder(root, name, scale, vdd=1.8):
    folder = root / name
    folder.mkdir()
    (folder / "header.spice").write_text(f"* {name}\n.param vdd={vdd}\n")
    for band, vctrl in dline.points():
        frequency = scale * 300e6 * 1.3 ** band * (1 + 0.5 * (vctrl - dline.VLO) / (dline.VHI - dline.VLO))
        write_run(folder / f"{dline.run_name(band, vctrl)}.txt", 1 / frequency, vdd)
    return folder


def test_curves_read_every_band_at_the_bench_points(tmp_path):
    folder = corner_folder(tmp_path, "tt_025C_1v80", 1.0)
    curves = plot_tuning.corner_curves(folder)
    assert sorted(curves) == list(dline.BANDS)
    voltages = [vctrl for vctrl, _ in curves[3]]
    assert voltages == sorted(vctrl for band, vctrl in dline.points() if band == 3)
    vctrl, frequency = curves[3][0]
    expected = 300 * 1.3 ** 3 * (1 + 0.5 * (vctrl - dline.VLO) / (dline.VHI - dline.VLO))
    assert frequency == pytest.approx(expected, rel=2e-3)


def test_figure_is_small(tmp_path):
    folders = [corner_folder(tmp_path, name, scale) for name, scale in (("ss_125C_1v71", 0.7), ("ff_n40C_1v89", 1.3))]
    target = tmp_path / "tuning.png"
    plot_tuning.plot(folders, target)
    assert 1000 < target.stat().st_size < 150_000


def test_missing_band_or_header_fails(tmp_path):
    folder = corner_folder(tmp_path, "tt_025C_1v80", 1.0)
    for path in folder.glob("b6_*.txt"):
        path.unlink()
    with pytest.raises(waves.WaveError, match="bands \\[6\\]"):
        plot_tuning.corner_curves(folder)
    (folder / "header.spice").unlink()
    with pytest.raises(waves.WaveError, match="header"):
        plot_tuning.corner_curves(folder)


def test_garbled_run_fails(tmp_path):
    folder = corner_folder(tmp_path, "tt_025C_1v80", 1.0)
    (folder / "b2_v0575.txt").write_text("time v(out)\n0 1.8\nnot a number\n")
    with pytest.raises(waves.WaveError):
        plot_tuning.corner_curves(folder)
