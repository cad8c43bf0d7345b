# ----------------------------------------------------------------------------
# test_loopmeasure.py    loop measures on sequences with known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kaitrim import loopmeasure as measure

PERIOD = measure.REF_PERIOD
TONES = [1 / (cycles * PERIOD) for cycles in (250, 160, 100, 64, 40, 25, 16, 10, 8, 6, 5, 4)]


def first_order(reference, gain, ratio=16):
    """N T(k+1) = (1 - beta) N T(k) + beta P(k), the ring period of a sampled first-order loop."""
    ring = np.empty_like(reference)
    state = reference[0]
    for index, value in enumerate(reference):
        ring[index] = state / ratio
        state = (1 - gain) * state + gain * value
    return ring


def tone_response(gain, frequency, settle=200, window=400, ratio=16):
    per_tone = int(round(1 / (frequency * PERIOD)))
    window = per_tone * math.ceil(window / per_tone)
    k = np.arange(settle + window)
    reference = PERIOD + 40e-12 * np.sin(2 * np.pi * frequency * PERIOD * k)
    ring = first_order(reference, gain, ratio)
    return reference[settle:], ratio * ring[settle:]


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

def test_closed_form_matches_the_budget():
    assert measure.first_order_bandwidth(0.12) == pytest.approx(1.02e6, rel=0.02)
    assert measure.first_order_bandwidth(0.24) == pytest.approx(2.20e6, rel=0.02)


@pytest.mark.parametrize("gain", [0.06, 0.12, 0.24])
def test_bandwidth_of_first_order_loop(gain):
    gains = [measure.tone_gain(*tone_response(gain, frequency), frequency) for frequency in TONES]
    found = measure.bandwidth(TONES, gains)
    assert found == pytest.approx(measure.first_order_bandwidth(gain), rel=0.03)


def test_bandwidth_tells_gains_a_factor_two_apart():
    low = measure.bandwidth(TONES, [measure.tone_gain(*tone_response(0.12, f), f) for f in TONES])
    high = measure.bandwidth(TONES, [measure.tone_gain(*tone_response(0.24, f), f) for f in TONES])
    assert high / low == pytest.approx(measure.first_order_bandwidth(0.24) / measure.first_order_bandwidth(0.12),
                                       rel=0.03)
    assert high > 1.9 * low


def test_tone_gain_of_known_ratio_and_delay():
    frequency = TONES[5]
    k = np.arange(400)
    reference = np.sin(2 * np.pi * frequency * PERIOD * k)
    ring = 0.5 * np.sin(2 * np.pi * frequency * PERIOD * (k - 3))
    assert measure.tone_gain(reference, ring, frequency) == pytest.approx(0.5, rel=1e-9)
    assert measure.tone_gain(ring, reference, frequency) == pytest.approx(2.0, rel=1e-9)


def test_tone_gain_needs_whole_periods():
    frequency = TONES[5]
    k = np.arange(401)
    wave = np.sin(2 * np.pi * frequency * PERIOD * k)
    with pytest.raises(measure.MeasureError):
        measure.tone_gain(wave, wave, frequency)


def test_tone_gain_refuses_a_missing_sample():
    frequency = TONES[5]
    wave = np.sin(2 * np.pi * frequency * PERIOD * np.arange(400))
    broken = wave.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.tone_gain(wave, broken, frequency)


def test_bandwidth_fails_outside_the_tones():
    with pytest.raises(measure.MeasureError):
        measure.bandwidth([1e6, 2e6, 4e6], [0.9, 0.8, 0.75])
    with pytest.raises(measure.MeasureError):
        measure.bandwidth([1e6, 2e6, 4e6], [0.6, 0.5, 0.4])


def second_order(damping, frequencies, natural=1e6):
    ratio = np.asarray(frequencies) / natural
    return 1 / np.sqrt((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)


def test_peaking_of_known_second_order_response():
    damping = 0.3
    frequencies = np.linspace(0.05e6, 3e6, 3000)
    expected = 20 * math.log10(1 / (2 * damping * math.sqrt(1 - damping ** 2)))
    assert measure.peaking_db(second_order(damping, frequencies)) == pytest.approx(expected, abs=0.01)


def test_peaking_is_zero_without_a_rise():
    assert measure.peaking_db(second_order(1.0, np.linspace(0.05e6, 3e6, 100))) == 0.0
    gains = [measure.tone_gain(*tone_response(0.24, f), f) for f in TONES]
    assert measure.peaking_db(gains) == 0.0


def test_peaking_picks_the_largest_gain_in_either_order():
    assert measure.peaking_db([1.05, 1.2]) == pytest.approx(20 * math.log10(1.2))
    assert measure.peaking_db([1.2, 1.05]) == pytest.approx(20 * math.log10(1.2))


def test_tone_plan_whole_periods():
    plan = measure.tone_plan([1 / (64 * PERIOD)], 100, 200)
    assert plan == [(pytest.approx(1 / (64 * PERIOD)), 100, 256)]
    with pytest.raises(measure.MeasureError):
        measure.tone_plan([1.1e6], 100, 200)


def test_beta_from_the_budget():
    # N x K_T of 8 ns/V at N = 16 and Icp of 160 uA on 5.4 pF
    assert measure.beta(16, -0.5e-9, 160e-6, 5.4e-12) == pytest.approx(0.237, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.beta(16, 0.5e-9, 160e-6, 5.4e-12)


# ----------------------------------------------------------------------------
# Relock and cold start
# ----------------------------------------------------------------------------

def test_settled_from_known_sequence():
    errors = [300e-12, 150e-12, 80e-12, 41e-12] + [39e-12] * 16 + [10e-12]
    assert measure.settled_from(errors) == 4


def test_settled_from_restarts_after_a_spike():
    errors = [10e-12] * 10 + [-50e-12] + [10e-12] * 16
    assert measure.settled_from(errors) == 11
    errors = [10e-12] * 16 + [-50e-12] + [10e-12] * 3
    assert measure.settled_from(errors) == 0


def test_settled_from_takes_either_sign():
    assert measure.settled_from([-60e-12, -45e-12] + [-39e-12] * 16) == 2


def test_settled_from_never_settles():
    assert measure.settled_from([50e-12, -50e-12] * 20) is None
    assert measure.settled_from([10e-12] * 15) is None


def test_missing_injected_cycle_does_not_count():
    errors = [10e-12] * 8 + [np.nan] + [10e-12] * 16
    assert measure.settled_from(errors) == 9


def rows(lock, errors, start=100):
    cycles = np.arange(start, start + len(lock), dtype=float)
    return {"cycle": cycles, "lock": np.array(lock, dtype=float), "period_err": np.array(errors, dtype=float)}


def test_count_ends_at_lock_when_lock_is_later():
    lock = [0] * 30 + [1] * 20
    errors = [100e-12] * 5 + [5e-12] * 45
    assert measure.cycles_to_lock(rows(lock, errors), 100) == 30


def test_count_ends_at_settling_when_settling_is_later():
    lock = [0] * 10 + [1] * 40
    errors = [100e-12] * 25 + [5e-12] * 25
    assert measure.cycles_to_lock(rows(lock, errors), 100) == 25


def test_count_fails_without_settling_or_lock():
    with pytest.raises(measure.MeasureError):
        measure.cycles_to_lock(rows([0] * 5 + [1] * 45, [100e-12] * 50), 100)
    with pytest.raises(measure.MeasureError):
        measure.cycles_to_lock(rows([0] * 50, [5e-12] * 50), 100)
    with pytest.raises(measure.MeasureError):
        measure.cycles_to_lock(rows([0] * 10 + [1] * 30 + [0] * 10, [5e-12] * 50), 100)


def test_a_loop_out_of_lock_is_an_outcome_not_a_garbled_log():
    # never within the limit, and settled with LOCK low at the end: the loop's own result
    for lock, errors in (([0] * 5 + [1] * 45, [100e-12] * 50), ([0] * 50, [5e-12] * 50),
                         ([0] * 10 + [1] * 30 + [0] * 10, [5e-12] * 50)):
        with pytest.raises(measure.NoLock):
            measure.cycles_to_lock(rows(lock, errors), 100)


def test_lock_high_from_the_start_or_missing_is_not_taken_for_no_lock():
    high_from_start = rows([1] * 50, [5e-12] * 50)
    missing = dict(high_from_start, lock=np.array([]))
    for case in (high_from_start, missing):
        with pytest.raises(measure.MeasureError) as raised:
            measure.cycles_to_lock(case, 100)
        assert not isinstance(raised.value, measure.NoLock)


def test_lock_that_falls_and_rises_counts_to_the_last_rise():
    lock = [0] * 10 + [1] * 5 + [0] * 5 + [1] * 30
    assert measure.cycles_to_lock(rows(lock, [5e-12] * 50), 100) == 20


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_line(cycle, lock=0, error="nan"):
    return f"{cycle} {lock} 9.0e-01 nan {error} 3 0 16 0"


def test_log_with_marks(tmp_path):
    path = write_log(tmp_path / "loop.log", ["# header", loop_line(1), "mark enable 2", loop_line(2),
                                             loop_line(3, 1, "1e-12"), "mark end 4"])
    log, marks = measure.read_log(path, measure.LOOP_COLUMNS)
    assert marks == [("enable", 2), ("end", 4)]
    part, start = measure.segment(log, marks, "enable")
    assert start == 2
    assert list(part["cycle"]) == [2, 3]
    assert part["period_err"][-1] == pytest.approx(1e-12)
    assert np.isnan(part["period_err"][0])


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_log(tmp_path / "absent.log", measure.LOOP_COLUMNS)


def test_log_without_end_fails(tmp_path):
    path = write_log(tmp_path / "loop.log", [loop_line(1), "mark enable 2", loop_line(2)])
    with pytest.raises(measure.MeasureError):
        measure.read_log(path, measure.LOOP_COLUMNS)


@pytest.mark.parametrize("bad", ["1 0 0.9 nan", "1 0 0.9x nan nan 3 0 16 0", "mark enable", "mark enable two"])
def test_garbled_log_fails(tmp_path, bad):
    path = write_log(tmp_path / "loop.log", [bad, "mark end 2"])
    with pytest.raises(measure.MeasureError):
        measure.read_log(path, measure.LOOP_COLUMNS)


def test_log_with_a_missing_cycle_fails(tmp_path):
    path = write_log(tmp_path / "loop.log", [loop_line(1), loop_line(3), "mark end 4"])
    with pytest.raises(measure.MeasureError):
        measure.read_log(path, measure.LOOP_COLUMNS)


# ----------------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------------

def test_overshoot_of_a_known_second_order_step():
    # -100 ps settling to 0 with a 20 ps swing past it
    errors = [-100, -50, 20, 5, -2, 0, 0, 0, 0, 0, 0, 0]
    assert measure.step_overshoot(errors, 6) == pytest.approx(0.20)


def test_overshoot_of_a_step_from_the_other_side():
    errors = [100, 50, -20, -5, 2, 0, 0, 0, 0, 0, 0, 0]
    assert measure.step_overshoot(errors, 6) == pytest.approx(0.20)


def test_overshoot_about_a_settled_offset():
    errors = [-95, -45, 25, 10, 3, 5, 5, 5, 5, 5, 5, 5]
    assert measure.step_overshoot(errors, 6) == pytest.approx(0.20)


def test_no_overshoot_for_a_monotone_step():
    assert measure.step_overshoot([-100, -60, -30, -10, -3, -1, 0, 0, 0, 0], 4) == 0.0


def test_overshoot_refuses_short_or_garbled_errors():
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot([-100, 0, 0], 4)
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot([-100, float("nan"), 0, 0, 0, 0], 2)
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot([0, 0, 0, 0, 0], 2)


def test_lock_events_give_settling_and_lock_apart():
    # settles at cycle 3 of the segment, LOCK rises at 25
    cycles = np.arange(100, 140)
    errors = np.where(cycles < 103, 100e-12, 5e-12)
    lock = (cycles >= 125).astype(float)
    rows = {"cycle": cycles, "period_err": errors, "lock": lock}
    assert measure.lock_events(rows, 100) == (3, 25)
    assert measure.cycles_to_lock(rows, 100) == 25
    # LOCK first, settling later
    rows["period_err"] = np.where(cycles < 130, 100e-12, 5e-12)
    rows["lock"] = (cycles >= 110).astype(float)
    rows["cycle"] = np.arange(100, 150)[:40]
    rows["period_err"] = np.concatenate([np.full(20, 100e-12), np.full(20, 5e-12)])
    assert measure.lock_events(rows, 100) == (20, 10)
    assert measure.cycles_to_lock(rows, 100) == 20
