# ----------------------------------------------------------------------------
# test_waves.py    edge and duty measurement on known signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kaitrim import waves


def square(period, duty, cycles=6, rise=20e-12, step=1e-12, delay=0.0):
    """Trapezoid clock with known edges: rise starts at delay + k * period."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(phase / rise, 0, 1)
    value = np.where(phase > high, np.clip(1 - (phase - high) / rise, 0, 1), value)
    return time, value


def test_period_and_edge_of_known_clock():
    time, value = square(1.25e-9, 0.5, delay=0.3e-9)
    rises = waves.crossings(time, value, 0.5, "rise")
    assert rises[0] == pytest.approx(0.3e-9 + 10e-12, abs=1e-13)
    assert np.allclose(waves.periods(rises), 1.25e-9, atol=1e-13)


def test_duty_tells_47_from_53_and_from_half():
    for duty in (0.47, 0.53):
        time, value = square(1.25e-9, duty)
        measured = waves.duty_cycles(time, value, 0.5)
        assert np.allclose(measured, duty, atol=2e-3)


def test_falling_edges_are_not_rising_ones():
    time, value = square(1e-9, 0.3)
    rises = waves.crossings(time, value, 0.5, "rise")
    falls = waves.crossings(time, value, 0.5, "fall")
    assert falls[0] - rises[0] == pytest.approx(0.3e-9, abs=2e-12)


def test_worst_keeps_sign_in_either_order():
    assert waves.worst([49.0, 52.5, 50.1], 50) == 52.5
    assert waves.worst([52.5, 49.0, 50.1], 50) == 52.5
    assert waves.worst([47.2, 51.0], 50) == 47.2
    assert waves.worst([51.0, 47.2], 50) == 47.2


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0.1\n1e-9 oops\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 0.1 7\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(short)


def test_runt_shows_as_its_own_cycle():
    time = np.linspace(0, 3e-9, 3001)
    value = ((time > 0.5e-9) & (time < 1.0e-9)) | ((time > 1.1e-9) & (time < 1.2e-9)) | (time > 2.5e-9)
    duties = waves.duty_cycles(time, value.astype(float), 0.5)
    assert np.allclose(duties, [0.5 / 0.6, 0.1 / 1.4], atol=5e-3)


def test_window_integral_and_mean():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where(time < 50e-9, 1.0, 3.0)
    assert waves.mean(time, value, 60e-9, 100e-9) == pytest.approx(3.0)
    assert waves.mean(time, value, 0, 100e-9) == pytest.approx(2.0, abs=0.01)
    current = np.full_like(time, 2e-6)
    assert waves.integral(time, current, 10e-9, 30e-9) == pytest.approx(40e-15)
    assert waves.integral(time, current, 10.05e-9, 10.15e-9) == pytest.approx(0.2e-15)
    ramp = time * 1e6
    assert waves.integral(time, ramp, 0, 100e-9) == pytest.approx(0.5 * 100e-9 * 0.1)
    for start, stop in ((60e-9, 200e-9), (-1e-9, 10e-9), (30e-9, 20e-9)):
        with pytest.raises(waves.WaveError):
            waves.integral(time, value, start, stop)
    with pytest.raises(waves.WaveError):
        waves.integral(time[:1], value[:1], 0, 1e-9)
