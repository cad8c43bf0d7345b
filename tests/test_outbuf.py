# ----------------------------------------------------------------------------
# test_outbuf.py    edge, power and pulse figures of the output buffer bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kaitrim import divider


def ramp_clock(period, rise, fall, cycles=6, vdd=1.8, step=1e-12, high=0.5):
    """Clock with linear edges of known 0 to 100% times."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    top = high * period
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < top, 1.0,
                              np.where(phase < top + fall, 1 - (phase - top) / fall, 0.0)))
    return time, vdd * value


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_rise_and_fall_are_told_apart():
    time, value = ramp_clock(1.25e-9, rise=100e-12, fall=50e-12)
    assert divider.edge_time_ps(time, value, 1.8, "rise") == pytest.approx(60.0, abs=1.0)
    assert divider.edge_time_ps(time, value, 1.8, "fall") == pytest.approx(30.0, abs=1.0)


def test_missing_edge_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(divider.MeasureError):
        divider.edge_time_ps(time, np.full_like(time, 1.8), 1.8, "rise")


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_has_the_supply_sign_and_scale():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -500e-6)
    assert divider.mean_power_uw(time, current, 1.8, 2e-9, 8e-9) == pytest.approx(900.0, rel=1e-6)
    pulse = np.where((time > 4e-9) & (time < 5e-9), -1e-3, 0.0)
    assert divider.mean_power_uw(time, pulse, 1.8, 2e-9, 8e-9) == pytest.approx(300.0, rel=0.02)


def test_power_over_an_empty_window_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(divider.MeasureError):
        divider.mean_power_uw(time, np.zeros_like(time), 1.8, 20e-9, 30e-9)


# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------

def test_shortest_pulse_high_or_low_in_either_order():
    step = 1e-12
    time = np.arange(0, 12e-9, step)
    for high_first in (True, False):
        edges = [1e-9, 1.6e-9, 3e-9, 3.2e-9, 6e-9, 7e-9] if high_first else [1e-9, 2e-9, 2.3e-9, 3e-9, 6e-9, 7e-9]
        value = np.zeros_like(time)
        for start, stop in zip(edges[::2], edges[1::2]):
            value[(time >= start) & (time < stop)] = 1.8
        shortest = divider.pulse_widths(time, value, 0.9).min()
        assert shortest == pytest.approx(0.2e-9 if high_first else 0.3e-9, abs=3e-12)


def test_no_pulse_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(divider.MeasureError):
        divider.pulse_widths(time, np.zeros_like(time), 0.9)
