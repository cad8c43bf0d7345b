# ----------------------------------------------------------------------------
# test_r11_divmux.py    runts, ratios and OE sweep of the R11 bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kaitrim import divider

BENCH = Path(__file__).resolve().parents[1] / "benches" / "r11_divmux.py"
spec = importlib.util.spec_from_file_location("r11_divmux", BENCH)
r11 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(r11)


def pulses(edges, stop, vdd=1.8, step=1e-12, top=None):
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for start, end in zip(edges[::2], edges[1::2]):
        value[(time >= start) & (time < end)] = vdd if top is None else top
    return time, value


def divided(ratio, period, start, stop):
    edges = []
    edge = start
    while edge + ratio * period / 2 < stop:
        edges += [edge, edge + ratio * period / 2]
        edge += ratio * period
    return edges


# ----------------------------------------------------------------------------
# Runts
# ----------------------------------------------------------------------------

def test_clean_divided_clock_has_no_runt():
    time, value = pulses(divided(3, 1.25e-9, 1e-9, 30e-9), 30e-9)
    assert divider.runt_count(time, value, 1.8, 0.9375e-9) == 0


def test_cut_pulse_is_a_runt_high_or_low():
    edges = divided(3, 1.25e-9, 1e-9, 30e-9)
    high = edges[:6] + [edges[6], edges[6] + 0.5e-9] + edges[8:]
    time, value = pulses(high, 30e-9)
    assert divider.runt_count(time, value, 1.8, 0.9375e-9) == 1
    low = list(edges)
    low[6] = low[5] + 0.4e-9
    time, value = pulses(low, 30e-9)
    assert divider.runt_count(time, value, 1.8, 0.9375e-9) == 1


def test_glitch_short_of_mid_rail_is_a_runt():
    edges = divided(3, 1.25e-9, 1e-9, 30e-9)
    time, value = pulses(edges, 30e-9)
    glitch = (time > 26.2e-9) & (time < 26.5e-9)
    value[glitch] = 0.6
    assert divider.runt_count(time, value, 1.8, 0.9375e-9) >= 1
    value[glitch] = 0.2
    assert divider.runt_count(time, value, 1.8, 0.9375e-9) == 0


def test_runt_limit_is_half_the_shortest_half_period():
    assert r11.shortest_legal_half([5, 3, 5], 1.25e-9) / 2 == pytest.approx(0.9375e-9)
    assert r11.shortest_legal_half([5, 3], 1.25e-9) == r11.shortest_legal_half([3, 5], 1.25e-9)


# ----------------------------------------------------------------------------
# Ratio check
# ----------------------------------------------------------------------------

def test_ratio_check_catches_a_missed_divsel_change():
    period = 1.25e-9
    edges = divided(3, period, 1e-9, 20e-9) + divided(5, period, 22e-9, 60e-9)
    time, value = pulses(edges, 60e-9)
    r11.check_ratios(time, value, 0.9, [(3, 1e-9, 20e-9), (5, 22e-9, 60e-9)], period)
    stuck = divided(3, period, 1e-9, 60e-9)
    time, value = pulses(stuck, 60e-9)
    with pytest.raises(divider.MeasureError):
        r11.check_ratios(time, value, 0.9, [(3, 1e-9, 20e-9), (5, 22e-9, 60e-9)], period)
    flat = np.zeros_like(time)
    with pytest.raises(divider.MeasureError):
        r11.check_ratios(time, flat, 0.9, [(3, 1e-9, 20e-9)], period)


# ----------------------------------------------------------------------------
# OE sweep
# ----------------------------------------------------------------------------

def test_sweep_puts_falls_and_rises_at_eight_phases_of_each_clock():
    edges = r11.oe_sweep()
    assert [level for _, level in edges] == [0, 1] * 8
    for period in (r11.DIVIDED, r11.PERIOD):
        for level in (0, 1):
            phases = np.sort([np.mod(time, period) for time, value in edges if value == level])
            steps = np.diff(np.concatenate([phases, [phases[0] + period]]))
            assert steps == pytest.approx([period / 8] * 8, rel=1e-6)


def gated(period, start, stop, cuts):
    """Divided clock with the pulses that start inside any cut left out."""
    edges = divided(1, period, start, stop)
    kept = []
    for rise, fall in zip(edges[::2], edges[1::2]):
        if not any(begin <= rise < end for begin, end in cuts):
            kept += [rise, fall]
    return kept


def test_gaps_and_latencies_have_known_values_in_either_order():
    period = 3.75e-9
    cuts = [(11.0e-9, 26.0e-9), (41.0e-9, 48.0e-9)]
    time, value = pulses(gated(period, 1e-9, 70e-9, cuts), 70e-9)
    found = divider.gaps(time, value, 0.9, 1.5 * period)
    assert len(found) == 2
    assert found[0] == pytest.approx((10.375e-9, 27.25e-9), abs=3e-12)
    assert found[1] == pytest.approx((40.375e-9, 49.75e-9), abs=3e-12)
    closing, opening = divider.gate_latencies([(8e-9, 24e-9), (39e-9, 46e-9)], found)
    assert closing == pytest.approx(2.375e-9, abs=3e-12)
    assert opening == pytest.approx(3.75e-9, abs=3e-12)
    closing, opening = divider.gate_latencies([(9e-9, 25e-9), (37e-9, 47e-9)], found)
    assert closing == pytest.approx(3.375e-9, abs=3e-12)
    assert opening == pytest.approx(2.75e-9, abs=3e-12)


def test_short_low_phase_is_no_gap():
    time, value = pulses(divided(3, 1.25e-9, 1e-9, 30e-9), 30e-9)
    assert divider.gaps(time, value, 0.9, 1.5 * 3.75e-9) == []


def test_missing_or_misplaced_gap_fails():
    period = 3.75e-9
    time, value = pulses(gated(period, 1e-9, 70e-9, [(11.0e-9, 26.0e-9)]), 70e-9)
    found = divider.gaps(time, value, 0.9, 1.5 * period)
    with pytest.raises(divider.MeasureError):
        divider.gate_latencies([(8e-9, 24e-9), (39e-9, 46e-9)], found)
    with pytest.raises(divider.MeasureError):
        divider.gate_latencies([(12e-9, 24e-9)], found)
    with pytest.raises(divider.MeasureError):
        divider.gate_latencies([(8e-9, 30e-9)], found)
    flat = np.zeros_like(time)
    with pytest.raises(divider.MeasureError):
        divider.gate_latencies([(8e-9, 24e-9)], divider.gaps(time, flat, 0.9, 1.5 * period))
