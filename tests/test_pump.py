# ----------------------------------------------------------------------------
# test_pump.py    charge pump measurements on known signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kaitrim import pump, waves

C_LOOP = 5.4e-12


def ramp(rate, span=40e-9, step=10e-12, start=0.9):
    time = np.arange(0.0, span, step)
    return time, start + rate * time


def staircase(charge, capacitance=C_LOOP, period=20e-9, cycles=3, width=0.5e-9, start=0.9):
    """VCTRL that steps by charge / capacitance in a pulse at the start of each cycle."""
    time = np.arange(0.0, cycles * period, 5e-12)
    phase = np.mod(time, period)
    done = np.floor(time / period) + np.clip(phase / width, 0, 1)
    return time, start + done * charge / capacitance


# ----------------------------------------------------------------------------
# Charge and current
# ----------------------------------------------------------------------------

def test_charge_a_cycle_of_known_staircase():
    time, vctrl = staircase(160e-15)
    samples = np.array([15e-9, 35e-9, 55e-9])
    assert pump.cycle_charge(time, vctrl, samples, C_LOOP) == pytest.approx(160e-15, rel=1e-6)


def test_charge_keeps_its_sign():
    time, vctrl = staircase(-80e-15)
    charge = pump.cycle_charge(time, vctrl, [15e-9, 35e-9], C_LOOP)
    assert charge == pytest.approx(-80e-15, rel=1e-6)


def test_currents_from_charges_at_three_offsets():
    up, down, overlap, step = 160e-6, 150e-6, 220e-12, 1e-9
    even = up * overlap - down * overlap
    early = up * overlap - down * (overlap + step)
    late = up * (overlap + step) - down * overlap
    got_up, got_down = pump.currents(early, even, late, step)
    assert got_up == pytest.approx(up, rel=1e-9)
    assert got_down == pytest.approx(down, rel=1e-9)


def test_currents_refuse_swapped_offsets():
    with pytest.raises(pump.PumpError):
        pump.currents(160e-15, 0.0, -160e-15, 1e-9)


def test_mismatch_sign_and_size():
    assert pump.mismatch_pct(110e-6, 90e-6) == pytest.approx(20.0)
    assert pump.mismatch_pct(90e-6, 110e-6) == pytest.approx(-20.0)


def test_worst_mismatch_in_both_orders():
    assert waves.worst([3.0, -7.5, 5.0], 0.0) == -7.5
    assert waves.worst([-7.5, 3.0, 8.0], 0.0) == 8.0


def test_trim_step_from_31_codes():
    assert pump.trim_step_pct(160e-6 * (1 + 31 * 0.0125), 160e-6, 31) == pytest.approx(1.25)
    assert pump.trim_step_pct(150e-6 * (1 + 32 * 0.0125), 150e-6, -32) == pytest.approx(1.25)


# ----------------------------------------------------------------------------
# Equilibrium offset
# ----------------------------------------------------------------------------

def charges_for(up, down, overlap, step):
    even = (up - down) * overlap
    return up * overlap - down * (overlap + step), even, up * (overlap + step) - down * overlap


def test_stronger_up_needs_fb_early():
    up, down, overlap = 160e-6 * 1.3875, 160e-6, 220e-12
    offset = pump.equilibrium_offset(*charges_for(up, down, overlap, 1e-9), 1e-9)
    # FB must come (up - down) * overlap / down before REF
    assert offset == pytest.approx(0.3875 * 220e-12, rel=1e-6)


def test_stronger_down_needs_fb_late():
    up, down, overlap = 160e-6, 160e-6 * 1.4, 220e-12
    offset = pump.equilibrium_offset(*charges_for(up, down, overlap, 1e-9), 1e-9)
    assert offset == pytest.approx(-(down - up) * overlap / up, rel=1e-6)


def test_no_equilibrium_between_offsets_fails():
    with pytest.raises(pump.PumpError):
        pump.equilibrium_offset(10e-15, 20e-15, 30e-15, 1e-9)


# ----------------------------------------------------------------------------
# Preset settling
# ----------------------------------------------------------------------------

def test_settle_time_of_known_exponential():
    time = np.arange(0.0, 100e-9, 10e-12)
    start, tau = 5e-9, 8e-9
    value = np.where(time < start, 1.3, 0.9 + 0.4 * np.exp(-(time - start) / tau))
    expected = tau * np.log(0.4 / 0.01)
    assert pump.settle_time(time, value, 0.9, 0.01, start) == pytest.approx(expected, rel=2e-3)


def test_settle_time_counts_a_late_excursion():
    time = np.arange(0.0, 100e-9, 10e-12)
    value = np.full_like(time, 0.9)
    value[(time > 60e-9) & (time < 61e-9)] = 0.95
    assert pump.settle_time(time, value, 0.9, 0.01, 5e-9) == pytest.approx(56e-9, abs=20e-12)


def test_never_settled_fails():
    time, value = ramp(1e6)
    with pytest.raises(pump.PumpError):
        pump.settle_time(time, value, 0.9, 0.01, 1e-9)


# ----------------------------------------------------------------------------
# Standby exit
# ----------------------------------------------------------------------------

def test_up_share_of_a_weak_first_cycle():
    # steady UP adds 80 uA over a 1 ns step, the first cycle after EN only 20 uA
    share = pump.up_share_pct(-4e-15, 16e-15, -4e-15, 76e-15)
    assert share == pytest.approx(25.0)


def test_up_share_keeps_the_lanes_apart():
    assert pump.up_share_pct(0.0, 40e-15, 0.0, 80e-15) == pytest.approx(50.0)
    assert pump.up_share_pct(0.0, 80e-15, 0.0, 40e-15) == pytest.approx(200.0)


def test_up_share_refuses_swapped_steady_lanes():
    with pytest.raises(pump.PumpError):
        pump.up_share_pct(0.0, 80e-15, 80e-15, 0.0)


def recovery(tau, start=10e-9, steady=80e-6, span=200e-9):
    time = np.arange(0.0, span, 10e-12)
    current = np.where(time < start, 0.0, steady * (1 - np.exp(-(time - start) / tau)))
    return time, current, np.full_like(time, steady)


def test_enable_time_of_known_recovery():
    time, current, reference = recovery(20e-9)
    got = pump.enable_time(time, current, reference, 10e-9)
    assert got == pytest.approx(20e-9 * np.log(10), rel=2e-3)


def test_enable_time_counts_a_late_dip():
    time, current, reference = recovery(1e-9)
    current[(time > 50e-9) & (time < 51e-9)] = 0.5 * reference[0]
    assert pump.enable_time(time, current, reference, 10e-9) == pytest.approx(41e-9, abs=20e-12)


def test_enable_time_follows_a_moving_reference():
    time = np.arange(0.0, 100e-9, 10e-12)
    reference = 80e-6 * (1 - 0.3 * time / time[-1])
    current = np.where(time < 30e-9, 0.5, 1.0) * reference
    assert pump.enable_time(time, current, reference, 10e-9) == pytest.approx(20e-9, abs=20e-12)


def test_enable_time_never_reached_fails():
    time, current, reference = recovery(500e-9)
    with pytest.raises(pump.PumpError):
        pump.enable_time(time, current, reference, 10e-9)


def test_enable_time_with_no_reference_current_fails():
    time, current, reference = recovery(1e-9)
    with pytest.raises(pump.PumpError):
        pump.enable_time(time, current, -reference, 10e-9)


def test_enable_time_start_outside_run_fails():
    time, current, reference = recovery(1e-9)
    with pytest.raises(pump.PumpError):
        pump.enable_time(time, current, reference, 300e-9)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_sample_outside_span_fails():
    time, vctrl = staircase(160e-15)
    with pytest.raises(pump.PumpError):
        pump.cycle_charge(time, vctrl, [15e-9, 95e-9], C_LOOP)


def test_single_sample_fails():
    time, vctrl = staircase(160e-15)
    with pytest.raises(pump.PumpError):
        pump.cycle_charge(time, vctrl, [15e-9], C_LOOP)


def test_unequal_vectors_fail():
    with pytest.raises(pump.PumpError):
        pump.cycle_charge([0.0, 1e-9, 2e-9], [0.9, 0.9], [0.0, 1e-9], C_LOOP)


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "window_900.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "window_900.txt"
    path.write_text(" time v(vctrl0)\n 0.0 0.9\n 1e-9 garbage\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)


def test_unequal_current_vectors_fail():
    with pytest.raises(pump.PumpError):
        pump.enable_time([0.0, 1e-9, 2e-9], [0.0, 1e-6], [1e-6, 1e-6, 1e-6], 0.0)


# ----------------------------------------------------------------------------
# Pump unit from the delay line's copy
# ----------------------------------------------------------------------------

def test_copy_ratio_of_an_exact_unit():
    assert pump.copy_ratio(160e-6, 160e-6, 10e-6, 16) == pytest.approx(1.0)
    assert pump.copy_ratio(330e-6, 310e-6, 10e-6, 16) == pytest.approx(2.0)
    assert pump.copy_ratio(40e-6, 40e-6, 10e-6, 4) == pytest.approx(1.0)


def test_copy_ratio_refuses_a_reversed_copy_or_code():
    for up, down, unit, code in ((160e-6, 160e-6, -10e-6, 16), (-1e-6, 160e-6, 10e-6, 16), (160e-6, 160e-6, 10e-6, 0)):
        with pytest.raises(pump.PumpError):
            pump.copy_ratio(up, down, unit, code)


def test_spread_of_ratios():
    assert pump.spread_pct([1.0, 1.02, 0.98]) == pytest.approx(100 * (1.02 / 0.98 - 1))
    assert pump.spread_pct([2.0, 1.0]) == pytest.approx(100.0)
    for values in ([1.0], [1.0, -1.0], []):
        with pytest.raises(pump.PumpError):
            pump.spread_pct(values)
