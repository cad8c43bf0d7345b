# ----------------------------------------------------------------------------
# test_lock.py    settling and period error on known edge trains
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kaitrim import lock
from kaitrim.waves import WaveError


def edge_train(ratio, cycles, period, offset):
    """OUT edges of an MDLL whose injected cycle is offset longer than the rest."""
    edges, injected = [], []
    time = 0.0
    for _ in range(cycles):
        injected.append(time)
        for index in range(ratio):
            edges.append(time)
            time += period
        time += offset
    edges.append(time)
    injected.append(time)
    return np.array(edges), np.array(injected)


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_period_error_has_the_sign_and_size_of_the_offset(offset):
    edges, injected = edge_train(16, 6, 1.25e-9, offset)
    errors = lock.injected_period_errors(edges, injected, 16)
    assert np.allclose(errors, offset, atol=1e-15)
    assert lock.largest_magnitude(errors) == pytest.approx(30e-12)


def test_largest_magnitude_in_either_order():
    assert lock.largest_magnitude([5e-12, -45e-12, 20e-12]) == pytest.approx(45e-12)
    assert lock.largest_magnitude([20e-12, -45e-12, 5e-12]) == pytest.approx(45e-12)
    assert lock.largest_magnitude([-5e-12, 41e-12]) == pytest.approx(41e-12)


def test_wrong_count_is_refused():
    edges, injected = edge_train(15, 4, 1.25e-9, 0.0)
    with pytest.raises(WaveError):
        lock.injected_period_errors(edges, injected, 16)


def test_pfd_error_sign_follows_fb():
    ref = np.arange(5) * 20e-9
    assert np.allclose(lock.pfd_errors(ref, ref + 7e-12, 1e-9), 7e-12)
    assert np.allclose(lock.pfd_errors(ref, ref - 7e-12, 1e-9), -7e-12)


def test_missing_fb_edge_fails():
    ref = np.arange(5) * 20e-9
    with pytest.raises(WaveError):
        lock.pfd_errors(ref, ref[:-1] + 5e-12, 1e-9)


def test_settling_found_after_decay_and_not_before():
    errors = 100e-12 * 0.76 ** np.arange(40)
    index = lock.settled_at(errors, 2e-12, 8)
    assert index is not None
    assert abs(errors[index + 1] - errors[index]) < 2e-12
    assert abs(errors[index] - errors[index - 1]) >= 2e-12
    assert lock.settled_at(100e-12 * 0.98 ** np.arange(10), 0.1e-12, 8) is None


def test_high_time_of_a_known_pulse():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where((time > 2e-9) & (time < 2.25e-9), 1.8, 0.0)
    assert lock.high_time(time, value, 0.9, 1e-9, 5e-9) == pytest.approx(0.25e-9, abs=2e-12)
    assert lock.high_time(time, 1.8 - value, 0.9, 1e-9, 5e-9) == pytest.approx(3.75e-9, abs=2e-12)


def test_high_time_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(WaveError):
        lock.high_time(time, time, 0.5, 5e-9, 12e-9)


def test_lock_plot_needs_its_run(tmp_path):
    from kaitrim import plot_lock
    with pytest.raises(WaveError):
        plot_lock.plot(tmp_path, tmp_path / "lock.png")


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def first_order(step, beta, cycles, offset=0.0):
    return offset + step * (1 - beta) ** np.arange(cycles)


def test_agreement_of_equal_responses_is_zero():
    response = first_order(100e-12, 0.3, 24, offset=-5e-12)
    assert lock.agreement(response, response, 8) == pytest.approx(0.0, abs=1e-9)


def test_agreement_ignores_static_offsets():
    transistor = first_order(100e-12, 0.3, 24, offset=-5e-12)
    model = first_order(100e-12, 0.3, 24, offset=+7e-12)
    assert lock.agreement(transistor, model, 8) < 0.01


def test_half_gain_model_fails_on_the_second_sample():
    transistor = first_order(100e-12, 0.3, 40)
    model = first_order(100e-12, 0.15, 40)
    share = lock.agreement(transistor, model, 8)
    # the second sample misses by half the transistors' correction
    assert share == pytest.approx(0.5, rel=0.05)
    # both orders give a large figure
    assert lock.agreement(model, transistor, 8) > 0.4


def test_double_gain_model_fails_too():
    transistor = first_order(100e-12, 0.2, 40)
    model = first_order(100e-12, 0.4, 40)
    assert lock.agreement(transistor, model, 8) == pytest.approx(1.0, rel=0.02)


def test_agreement_refuses_short_flat_or_garbled_sequences():
    response = first_order(100e-12, 0.3, 24)
    with pytest.raises(WaveError):
        lock.agreement(response[:5], response[:5], 8)
    with pytest.raises(WaveError):
        lock.agreement(np.zeros(24), response, 8)
    garbled = response.copy()
    garbled[3] = np.nan
    with pytest.raises(WaveError):
        lock.agreement(garbled, response, 8)


# ----------------------------------------------------------------------------
# Loop gain code
# ----------------------------------------------------------------------------

def test_loop_gain_of_the_typical_loop():
    # 16 x 720 ps/V x 160 uA / 5.4 pF
    assert lock.loop_gain(16, 720e-12, 160e-6, 5.4e-12) == pytest.approx(0.3413, rel=1e-3)

