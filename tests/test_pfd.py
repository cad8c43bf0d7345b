# ----------------------------------------------------------------------------
# test_pfd.py    phase detector measures on known pulses
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kaitrim import pfd as measure
from kaitrim import waves

STEP = 0.5e-12


def load_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "pfd.py"
    spec = importlib.util.spec_from_file_location("pfd_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pulses(time, edges, vdd=1.8, rise=20e-12):
    """Trapezoid pulses with known 50% crossings, each given as (rise, fall)."""
    value = np.zeros_like(time)
    for start, stop in edges:
        up = np.clip((time - start) / rise + 0.5, 0, 1)
        down = np.clip((time - stop) / rise + 0.5, 0, 1)
        value = np.maximum(value, up - down)
    return vdd * value


def bars(time, edges, vdd=1.8):
    return vdd - pulses(time, edges, vdd)


# ----------------------------------------------------------------------------
# Helpers of kaitrim.pfd
# ----------------------------------------------------------------------------

def test_pulse_width_and_delay():
    time = np.arange(0, 4e-9, STEP)
    up = pulses(time, [(1.3e-9, 1.52e-9)])
    rise, fall = measure.pulse_after(time, up, 0.9, 1.0e-9, 1.0e-9)
    assert rise == pytest.approx(1.3e-9, abs=0.2e-12)
    assert fall - rise == pytest.approx(220e-12, abs=0.5e-12)


def test_reset_width_picks_the_farther_in_either_order():
    assert measure.reset_width((0, 230e-12), (0, 215e-12), 220e-12) == pytest.approx(230e-12)
    assert measure.reset_width((0, 215e-12), (0, 230e-12), 220e-12) == pytest.approx(230e-12)
    assert measure.reset_width((0, 190e-12), (0, 228e-12), 220e-12) == pytest.approx(190e-12)


def test_path_skew_sign():
    assert measure.path_skew(0.0, (400e-12, 0), 0.0, (397e-12, 0)) == pytest.approx(3e-12)
    assert measure.path_skew(0.0, (397e-12, 0), 0.0, (400e-12, 0)) == pytest.approx(-3e-12)


def test_width_difference_sign():
    assert measure.width_difference((0, 225e-12), (5e-12, 225e-12)) == pytest.approx(5e-12)
    assert measure.width_difference((5e-12, 225e-12), (0, 225e-12)) == pytest.approx(-5e-12)


def test_missing_and_doubled_pulses_fail():
    time = np.arange(0, 4e-9, STEP)
    with pytest.raises(measure.PfdError):
        measure.pulse_after(time, np.zeros_like(time), 0.9, 1e-9, 1e-9)
    twice = pulses(time, [(1.1e-9, 1.2e-9), (1.5e-9, 1.7e-9)])
    with pytest.raises(measure.PfdError):
        measure.pulse_after(time, twice, 0.9, 1e-9, 1e-9)
    stuck = pulses(time, [(1.1e-9, 5e-9)])
    with pytest.raises(measure.PfdError):
        measure.pulse_after(time, stuck, 0.9, 1e-9, 1e-9)


def test_held_low():
    time = np.arange(0, 4e-9, STEP)
    value = pulses(time, [(2.0e-9, 2.2e-9)])
    assert measure.held_low(time, value, 0.9, 0.5e-9, 1.9e-9)
    assert not measure.held_low(time, value, 0.9, 0.5e-9, 2.1e-9)
    with pytest.raises(measure.PfdError):
        measure.held_low(time, value, 0.9, 3e-9, 5e-9)


# ----------------------------------------------------------------------------
# Bench figures from a synthetic table
# ----------------------------------------------------------------------------

def synthetic_table(bench, up_delay=400e-12, down_delay=397e-12, width=222e-12, bar_lag=(4e-12, -7e-12),
                    rstb_works=True):
    time = np.arange(0, bench.STOP, STEP)
    table = {"time": time}
    edges = [bench.FIRST_EDGE + 0.1e-9 + bench.PERIOD * index for index in range(3)]
    offsets = {"a": 0.0, "b": bench.OFFSET, "c": -bench.OFFSET}
    for tag, offset in offsets.items():
        refs = [(edge, edge + bench.PERIOD / 2) for edge in edges]
        fbs = [(edge + offset, edge + offset + bench.PERIOD / 2) for edge in edges]
        clear = [max(edge + up_delay, edge + offset + down_delay) + width for edge in edges]
        ups = [(edge + up_delay, stop) for edge, stop in zip(edges, clear)]
        downs = [(edge + offset + down_delay, stop) for edge, stop in zip(edges, clear)]
        table[f"v(ref_{tag})"] = pulses(time, refs)
        table[f"v(fb_{tag})"] = pulses(time, fbs)
        table[f"v(up_{tag})"] = pulses(time, ups)
        table[f"v(dn_{tag})"] = pulses(time, downs)
        table[f"v(upb_{tag})"] = bars(time, [(a + bar_lag[0], b + bar_lag[1]) for a, b in ups])
        table[f"v(dnb_{tag})"] = bars(time, [(a - bar_lag[0] / 2, b - bar_lag[1] / 2) for a, b in downs])
    refs = [(edge, edge + bench.PERIOD / 2) for edge in edges]
    fbs = [(edge + bench.FB_LATE, edge + bench.FB_LATE + bench.PERIOD / 2) for edge in edges[:2]]
    clear_at = bench.CLEAR_AT + 0.3e-9
    ups = [(edges[0] + up_delay, clear_at if rstb_works else edges[0] + 6e-9)]
    last_fb = fbs[1][0] + down_delay
    ups.append((edges[2] + up_delay, edges[2] + up_delay + width))
    if not rstb_works:
        ups.append((edges[1] + up_delay, edges[1] + up_delay + 1e-9))
    table["v(ref_d)"] = pulses(time, refs)
    table["v(fb_d)"] = pulses(time, fbs)
    table["v(up_d)"] = pulses(time, ups)
    table["v(dn_d)"] = pulses(time, [(last_fb, edges[2] + up_delay + width)])
    for net in ("upb", "dnb"):
        table[f"v({net}_d)"] = np.full_like(time, 1.8)
    return table


def test_bench_figures_of_known_pulses():
    bench = load_bench()
    results = bench.figures(synthetic_table(bench), 1.8)
    assert results["reset_ps"] == pytest.approx(225, abs=0.5)
    assert results["skew_ps"] == pytest.approx(3, abs=0.3)
    assert results["up_minus_dn_5ps_ps"] == pytest.approx(5 - 3, abs=0.3)
    assert results["up_minus_dn_neg5ps_ps"] == pytest.approx(-5 - 3, abs=0.3)
    assert results["compl_skew_ps"] == pytest.approx(-7, abs=0.3)
    assert results["rstb_ok"] == 1.0


def test_bench_catches_swapped_paths_and_a_failed_reset():
    bench = load_bench()
    results = bench.figures(synthetic_table(bench, up_delay=397e-12, down_delay=400e-12, bar_lag=(9e-12, 2e-12)), 1.8)
    assert results["skew_ps"] == pytest.approx(-3, abs=0.3)
    assert results["compl_skew_ps"] == pytest.approx(9, abs=0.3)
    results = bench.figures(synthetic_table(bench, rstb_works=False), 1.8)
    assert results["rstb_ok"] == 0.0


def test_bench_fails_on_a_missing_vector():
    bench = load_bench()
    table = synthetic_table(bench)
    del table["v(dnb_a)"]
    with pytest.raises(waves.WaveError):
        bench.figures(table, 1.8)
