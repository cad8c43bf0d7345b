# ----------------------------------------------------------------------------
# test_top.py    ring curve and settling core of the lock bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kaitrim import top
from kaitrim.waves import WaveError


def quadratic(voltage):
    return 1.3e-9 - 1.0e-9 * (voltage - 0.9) + 0.5e-9 * (voltage - 0.9) ** 2


def test_period_curve_of_a_known_quadratic():
    voltages = np.array([0.86, 0.90, 0.94])
    curve = top.period_curve(voltages, quadratic(voltages), 1.25e-9)
    assert quadratic(curve["vlock"]) == pytest.approx(1.25e-9, rel=1e-9)
    assert curve["vlock"] == pytest.approx(0.9 + (1 - np.sqrt(1 - 2 * 0.05)) / 1.0, rel=1e-9)
    assert curve["slope"] == pytest.approx(-1.0e-9 + 1.0e-9 * (curve["vlock"] - 0.9), rel=1e-9)
    assert curve["curve"] == pytest.approx(0.5e-9, rel=1e-6)


def test_period_curve_refuses_rising_garbled_or_unreachable_periods():
    voltages = np.array([0.86, 0.90, 0.94])
    with pytest.raises(WaveError):
        top.period_curve(voltages, quadratic(voltages)[::-1], 1.25e-9)
    garbled = quadratic(voltages)
    garbled[1] = np.nan
    with pytest.raises(WaveError):
        top.period_curve(voltages, garbled, 1.25e-9)
    with pytest.raises(WaveError):
        top.period_curve(voltages, quadratic(voltages), 0.2e-9)
    with pytest.raises(WaveError):
        top.period_curve(voltages[:2], quadratic(voltages)[:2], 1.25e-9)


def test_settling_core_replaces_the_ring_blocks_alone():
    text = top.settling_core({"vlock": 0.93, "slope": -1.0e-9, "curve": 0.4e-9})
    lines = [line.split()[0].lower() for line in text.splitlines() if line.split()]
    assert ".subckt" in lines and lines.count(".ends") == 1
    assert not {"xline", "xcopy", "xmux", "xcount"} & set(lines)
    for block in ("xbias", "xpfd", "xpump", "xfilter", "xbang", "xhigh", "xmid", "xlow", "xring"):
        assert block in lines
    assert "vlock=0.930000" in text and "slope=-1.000000e-09" in text and "period=1.250000e-09" in text
    assert text.index("xring") < text.index(".ends kaitrim_settle")


def test_settling_core_fails_on_a_core_without_its_ring(tmp_path, monkeypatch):
    (tmp_path / "kaitrim_core.spice").write_text(".subckt kaitrim_core A\nxpfd A pfd\n.ends kaitrim_core\n")
    monkeypatch.setattr(top, "SPICE_DIR", tmp_path)
    with pytest.raises(WaveError):
        top.settling_core({"vlock": 0.9, "slope": -1e-9, "curve": 0.0})
