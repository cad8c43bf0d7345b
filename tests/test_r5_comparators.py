# ----------------------------------------------------------------------------
# test_r5_comparators.py    comparator decisions and offsets on known signals
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "r5_comparators.py"
spec = importlib.util.spec_from_file_location("r5_comparators", BENCH)
r5 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(r5)

PERIOD = 20e-9
VDD = 1.8


def clock(time, first=10e-9, edge=50e-12):
    """REF whose rising edges cross half VDD at first + k * PERIOD."""
    first = first - edge / 2
    phase = np.mod(time - first, PERIOD)
    value = np.where(time < first, 0.0, np.clip(phase / edge, 0, 1))
    value = np.where((time >= first) & (phase > PERIOD / 2), np.clip(1 - (phase - PERIOD / 2) / edge, 0, 1), value)
    return VDD * value


def output(time, levels, delays, first=10e-9, edge=30e-12, start=False):
    """Q that moves to levels[k] delays[k] after clock edge k."""
    value = np.full_like(time, VDD if start else 0.0)
    current = VDD if start else 0.0
    for index, (level, delay) in enumerate(zip(levels, delays)):
        target = VDD if level else 0.0
        begin = first + index * PERIOD + delay - edge / 2
        ramp = np.clip((time - begin) / edge, 0, 1)
        mask = time >= begin
        value[mask] = current + (target - current) * ramp[mask]
        current = target
    return value


def test_decisions_and_resolve_times_of_a_known_q():
    time = np.arange(0, 110e-9, 5e-12)
    levels = [False, True, False, True, False]
    delays = [300e-12, 700e-12, 450e-12, 900e-12, 500e-12]
    decided, resolve = r5.decisions(time, clock(time), output(time, levels, delays, start=True), VDD)
    assert list(decided) == levels
    assert resolve[1] == pytest.approx(700e-12, abs=5e-12)
    assert resolve[3] == pytest.approx(900e-12, abs=5e-12)
    right, worst = r5.check_pattern(decided, resolve, r5.PATTERN)
    assert right
    assert worst == pytest.approx(900e-12, abs=5e-12)


def test_worst_resolve_time_in_either_order():
    resolve = [None, 400e-12, 1200e-12, 600e-12, 800e-12]
    assert r5.check_pattern([False, True, False, True, False], resolve, r5.PATTERN)[1] == 1200e-12
    resolve = [None, 1200e-12, 400e-12, 800e-12, 600e-12]
    assert r5.check_pattern([False, True, False, True, False], resolve, r5.PATTERN)[1] == 1200e-12


def test_a_wrong_decision_is_reported():
    decided = [False, True, True, True, False]
    right, _ = r5.check_pattern(decided, [None, 1e-10, None, 1e-10, 1e-10], r5.PATTERN)
    assert not right
    right, _ = r5.check_pattern([True, False, True, False, True], [None] + [1e-10] * 4, r5.PATTERN)
    assert not right


def test_a_missing_move_gives_no_resolve_time():
    right, worst = r5.check_pattern([False, True, False, True, False], [None, 1e-10, None, 1e-10, 1e-10], r5.PATTERN)
    assert worst is None


def test_q_that_moves_twice_in_a_cycle_fails():
    time = np.arange(0, 50e-9, 5e-12)
    q = output(time, [True], [500e-12])
    q[(time > 13e-9) & (time < 14e-9)] = 0.0
    with pytest.raises(r5.MeasureError):
        r5.decisions(time, clock(time), q, VDD)


def test_offset_from_a_staircase_of_either_sign():
    levels = list(np.arange(-30.0, 31.0, 3.0))
    for offset in (7.5, -10.5):
        decided = [level > offset for level in levels]
        assert r5.offset_from_ramp(levels, decided) == pytest.approx(offset, abs=1.5)


def test_a_ramp_that_misses_the_threshold_or_flickers_fails():
    levels = [-6.0, -3.0, 0.0, 3.0, 6.0]
    with pytest.raises(r5.MeasureError):
        r5.offset_from_ramp(levels, [False] * 5)
    with pytest.raises(r5.MeasureError):
        r5.offset_from_ramp(levels, [False, True, False, True, True])
    with pytest.raises(r5.MeasureError):
        r5.offset_from_ramp(levels, [False, True])


def test_too_few_clock_edges_fail():
    time = np.arange(0, 15e-9, 5e-12)
    with pytest.raises(r5.MeasureError):
        r5.decisions(time, clock(time), np.zeros_like(time), VDD)
