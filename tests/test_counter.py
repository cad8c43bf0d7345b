# ----------------------------------------------------------------------------
# test_counter.py    counts, pulses and mux skew on known edges
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kaitrim import ring, waves


def square(period, duty, cycles=8, rise=20e-12, step=1e-12):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    value = np.clip(phase / rise, 0, 1)
    value = np.where(phase > duty * period, np.clip(1 - (phase - duty * period) / rise, 0, 1), value)
    return time, value


def test_count_of_each_interval():
    out = np.arange(0, 40e-9, 1e-9)
    marks = np.array([0.5e-9, 8.5e-9, 16.5e-9, 24.5e-9])
    assert list(ring.counts_between(out, marks)) == [8, 8, 8]


def test_worst_count_finds_a_runt_in_either_order():
    assert ring.worst_count([16, 17, 16], 16) == 17
    assert ring.worst_count([17, 16, 16], 16) == 17
    assert ring.worst_count([16, 15], 16) == 15
    assert ring.worst_count([15, 16], 16) == 15


def test_shortest_pulse_of_known_duty():
    time, value = square(1e-9, 0.3)
    widths = ring.pulses(time, value, 0.5)
    assert np.min(widths) == pytest.approx(0.3e-9, abs=3e-12)
    assert np.max(widths) == pytest.approx(0.7e-9, abs=3e-12)


def test_skew_has_sign_and_size():
    ref = np.array([0.0, 8e-9])
    dlo = np.arange(0, 16e-9, 1e-9)
    late_ref = np.sort(np.concatenate([ref + 150e-12, dlo[dlo % 8e-9 != 0] + 140e-12]))
    late_dlo = np.sort(np.concatenate([ref + 140e-12, dlo[dlo % 8e-9 != 0] + 150e-12]))
    assert ring.mux_skew(ref, dlo, late_ref, 0.5e-9, 0.25e-9) == pytest.approx(10e-12, abs=1e-15)
    assert ring.mux_skew(ref, dlo, late_dlo, 0.5e-9, 0.25e-9) == pytest.approx(-10e-12, abs=1e-15)


def test_set_lead_of_each_reference():
    references = np.array([10e-9, 30e-9])
    leads = ring.set_lead([9.6e-9, 29.75e-9], references, 2e-9)
    assert leads == pytest.approx([0.4e-9, 0.25e-9], abs=1e-15)
    leads = ring.set_lead([9.75e-9, 29.6e-9], references, 2e-9)
    assert np.min(leads) == pytest.approx(0.25e-9, abs=1e-15)


def test_set_lead_takes_the_last_rise_before_reference():
    leads = ring.set_lead([8.5e-9, 9.9e-9], [10e-9], 2e-9)
    assert leads == pytest.approx([0.1e-9], abs=1e-15)


def test_set_after_reference_fails():
    with pytest.raises(waves.WaveError):
        ring.set_lead([9.6e-9, 30.2e-9], [10e-9, 30e-9], 2e-9)
    with pytest.raises(waves.WaveError):
        ring.set_lead([5e-9], [10e-9], 2e-9)
    with pytest.raises(waves.WaveError):
        ring.set_lead([9e-9], [], 2e-9)


def test_classify_sorts_each_reference_edge():
    time = np.arange(0, 60e-9, 1e-12)
    references = np.array([10e-9, 30e-9, 50e-9])
    # enable high at the first edge only, latch set at the first two
    enable = np.where((time > 9e-9) & (time < 11e-9), 1.8, 0.0)
    latch = np.where((time > 9e-9) & (time < 31e-9), 0.0, 1.8)
    assert ring.classify(references, time, enable, latch, 0.9) == (1, 1, 1)
    assert ring.classify(references[::-1], time, enable, latch, 0.9) == (1, 1, 1)
    assert ring.classify(references[1:], time, enable, latch, 0.9) == (0, 1, 1)
    with pytest.raises(waves.WaveError):
        ring.classify([], time, enable, latch, 0.9)
    with pytest.raises(waves.WaveError):
        ring.classify([70e-9], time, enable, latch, 0.9)


def test_longest_phase_counts_the_unfinished_tail():
    time, value = square(1.25e-9, 0.4, cycles=8)
    assert ring.longest_phase(time, value, 0.5, 0.1e-9) == pytest.approx(0.75e-9, abs=5e-12)
    stuck = np.where(time > 6e-9, 1.0, value)
    assert ring.longest_phase(time, stuck, 0.5, 0.1e-9) == pytest.approx(time[-1] - 6e-9, abs=30e-12)
    with pytest.raises(waves.WaveError):
        ring.longest_phase(time, value, 0.5, 20e-9)


def test_missing_or_garbled_edges_fail():
    with pytest.raises(waves.WaveError):
        ring.counts_between(np.arange(10) * 1e-9, [1e-9])
    with pytest.raises(waves.WaveError):
        ring.worst_count([], 8)
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(waves.WaveError):
        ring.pulses(time, np.zeros_like(time), 0.5)
    with pytest.raises(waves.WaveError):
        ring.mux_skew([0.0], [0.0, 1e-9], np.array([5e-9]), 0.5e-9, 0.25e-9)
    with pytest.raises(waves.WaveError):
        ring.mux_skew([], [0.0], np.array([0.1e-9]), 0.5e-9, 0.25e-9)


# ----------------------------------------------------------------------------
# Late and early ring: stimulus and FB gate figures
# ----------------------------------------------------------------------------

SPEC = importlib.util.spec_from_file_location("counter", Path(__file__).resolve().parents[1] / "benches" / "counter.py")
counter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(counter)


@pytest.mark.parametrize("shift", [-1000e-12, -300e-12, 0.0, 300e-12])
def test_ring_edges_put_the_nth_edge_shift_from_ref(shift):
    rises, falls = counter.ring_edges(16, 800e6, shift, 4)
    for edge in counter.REF_EDGE + 20e-9 * np.arange(1, 4):
        inside = rises[(rises > edge - 10e-9) & (rises <= edge + 10e-9)]
        nearest = inside[np.argmin(np.abs(inside - edge - shift))]
        assert nearest - edge == pytest.approx(shift, abs=1e-15)
        # sixteen ring edges from one reference edge to the next, late or early
        assert np.count_nonzero((rises > edge - 20e-9 + shift + 1e-12) & (rises <= edge + shift + 1e-12)) == 16
    assert np.all(falls > rises) and np.all(falls[:-1] < rises[1:])


def test_ring_edges_of_a_late_ring_wait_for_the_window():
    # 600 ps late with the window 375 ps ahead: injected 225 ps after REF, so
    # the first ring edge comes a period after that, not after REF
    rises, _ = counter.ring_edges(16, 800e6, 600e-12, 3)
    edge = counter.REF_EDGE + 20e-9
    first = rises[rises > edge + 600e-12 + 1e-12][0]
    assert first - edge == pytest.approx(225e-12 + (20e-9 + 375e-12) / 16, abs=1e-15)
    rises_aligned, _ = counter.ring_edges(16, 800e6, 0.0, 3)
    assert np.diff(rises_aligned)[5] == pytest.approx(1.25e-9, abs=1e-15)


def test_pwl_levels_and_order():
    text = counter.pwl([1e-9, 3e-9], [2e-9, 4e-9], 1.8)
    numbers = [float(x) for x in text.replace("+", " ").split()]
    times, values = numbers[0::2], numbers[1::2]
    assert values[:5] == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert times[1:5] == pytest.approx([1e-9, 1.05e-9, 2e-9, 2.05e-9])
    high = counter.pwl([1e-9], [2e-9], 1.8, high=True)
    assert [float(x) for x in high.replace("+", " ").split()][1::2] == [1.8, 1.8, 0.0, 0.0, 1.8]


def test_pwl_garbled_edges_fail():
    with pytest.raises(waves.WaveError):
        counter.pwl([2e-9, 1e-9], [2.5e-9, 1.5e-9], 1.8)
    with pytest.raises(waves.WaveError):
        counter.pwl([1e-9], [1.01e-9], 1.8)
    with pytest.raises(waves.WaveError):
        counter.pwl([], [], 1.8)
    with pytest.raises(waves.WaveError):
        counter.pwl([1e-9, 3e-9], [2e-9], 1.8)


def test_counts_around_each_reference():
    references = np.array([20e-9, 40e-9, 60e-9])
    fb = np.array([20.3e-9, 39.0e-9, 40.2e-9, 61e-9])
    assert list(counter.counts_around(references, fb, 20e-9)) == [1, 2, 1]
    assert list(counter.counts_around(references[::-1], fb[::-1], 20e-9)) == [1, 2, 1]
    assert list(counter.counts_around(references, fb[[0, 3]], 20e-9)) == [1, 0, 1]
    with pytest.raises(waves.WaveError):
        counter.counts_around([], fb, 20e-9)


def test_delay_from_the_last_dlo_edge():
    dlo = np.array([1e-9, 2e-9, 3e-9])
    fb = np.array([2.15e-9, 3.3e-9])
    assert counter.delay_from_last(fb, dlo, 0.5e-9) == pytest.approx([0.15e-9, 0.3e-9], abs=1e-15)
    assert counter.delay_from_last(fb[::-1], dlo[::-1], 0.5e-9) == pytest.approx([0.3e-9, 0.15e-9], abs=1e-15)
    with pytest.raises(waves.WaveError):
        counter.delay_from_last([2.8e-9], dlo, 0.5e-9)
    with pytest.raises(waves.WaveError):
        counter.delay_from_last([], dlo, 0.5e-9)


def test_from_nearest_keeps_the_sign():
    falls = np.array([10e-9, 30e-9])
    passed = np.array([10.4e-9, 29e-9])
    assert counter.from_nearest(passed, falls) == pytest.approx([0.4e-9, -1e-9], abs=1e-15)
    assert counter.from_nearest(passed[::-1], falls[::-1]) == pytest.approx([-1e-9, 0.4e-9], abs=1e-15)
    assert np.max(counter.from_nearest(passed, falls)) == pytest.approx(0.4e-9, abs=1e-15)
    with pytest.raises(waves.WaveError):
        counter.from_nearest(passed, [])
