# ----------------------------------------------------------------------------
# test_inject.py    arbiter, mux and pump balance on known signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kaitrim import inject, waves

PS = 1e-12


def clock(time, rises, width, edge=30 * PS, vdd=1.8):
    """Trapezoid pulses of the given width, rising from each start."""
    value = np.zeros_like(time)
    for start in rises:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        value = np.maximum(value, up - down)
    return vdd * value


def injection_table(offset, out_delay, dlo_delay, early, pulse=None):
    """One injected cycle: REF at 3 ns, DLO every 1.25 ns, OUT through the legs."""
    time = np.arange(0, 5.3e-9, 1 * PS)
    ref_start = 3.0e-9 - 15 * PS
    dlo_starts = [3.0e-9 + offset - 15 * PS + k * 1.25e-9 for k in (-2, -1, 0, 1)]
    out_starts = [3.0e-9 + out_delay - 15 * PS, dlo_starts[3] + 15 * PS + dlo_delay - 15 * PS]
    table = {
        "time": time,
        "v(ref)": clock(time, [ref_start], 10e-9),
        "v(dlo)": clock(time, dlo_starts, 0.625e-9),
        "v(out)": clock(time, out_starts, 0.5e-9),
        "v(early)": np.full_like(time, 1.8 if early else 0.0),
    }
    if pulse is not None:
        start, width, current = pulse
        table["i(vprobe)"] = np.where((time >= start) & (time < start + width), current, 0.0)
    return table


# ----------------------------------------------------------------------------
# Measurement of one run
# ----------------------------------------------------------------------------

def test_offset_decision_and_mux_balance_of_a_known_cycle():
    table = injection_table(-12 * PS, 110 * PS, 95 * PS, early=True)
    result = inject.measure(table, 1.8, 3.0e-9, 2.988e-9, 1.25e-9)
    assert result["offset"] == pytest.approx(-12 * PS, abs=0.2 * PS)
    assert result["early"]
    assert result["mux"] == pytest.approx(15 * PS, abs=0.2 * PS)
    assert result["charge"] is None


def test_mux_balance_keeps_its_sign_when_the_legs_swap():
    table = injection_table(7 * PS, 95 * PS, 110 * PS, early=False)
    result = inject.measure(table, 1.8, 3.0e-9, 3.007e-9, 1.25e-9)
    assert result["offset"] == pytest.approx(7 * PS, abs=0.2 * PS)
    assert not result["early"]
    assert result["mux"] == pytest.approx(-15 * PS, abs=0.2 * PS)


def test_cycle_charge_counts_the_pulse_and_the_idle_current():
    table = injection_table(0.0, 100 * PS, 100 * PS, early=False, pulse=(3.5e-9, 200 * PS, 160e-6))
    table["i(vprobe)"] = table["i(vprobe)"] + 1e-9
    result = inject.measure(table, 1.8, 3.0e-9, 3.0e-9, 1.25e-9, (1.6e-9, 2.6e-9), (2.6e-9, 5.2e-9), 20e-9)
    assert result["charge"] == pytest.approx(32e-15 + 1e-9 * 20e-9, rel=1e-3)


def test_charge_runs_need_no_mux_edges():
    table = injection_table(0.0, 100 * PS, 100 * PS, early=False, pulse=(3.5e-9, 200 * PS, -160e-6))
    table["v(out)"][:] = 0.0
    result = inject.measure(table, 1.8, 3.0e-9, 3.0e-9, 1.25e-9, (1.6e-9, 2.6e-9), (2.6e-9, 5.2e-9), 20e-9,
                            balance=False)
    assert result["mux"] is None
    assert result["charge"] == pytest.approx(-32e-15, rel=1e-3)
    with pytest.raises(inject.InjectError):
        inject.measure(table, 1.8, 3.0e-9, 3.0e-9, 1.25e-9, (1.6e-9, 2.6e-9), (2.6e-9, 5.2e-9), 20e-9)


def test_missing_or_undecided_signals_fail():
    table = injection_table(0.0, 100 * PS, 100 * PS, early=True)
    del table["v(out)"]
    with pytest.raises(waves.WaveError):
        inject.measure(table, 1.8, 3.0e-9, 3.0e-9, 1.25e-9)
    table = injection_table(0.0, 100 * PS, 100 * PS, early=True)
    table["v(early)"][:] = 0.9
    with pytest.raises(inject.InjectError):
        inject.measure(table, 1.8, 3.0e-9, 3.0e-9, 1.25e-9)
    table = injection_table(0.0, 100 * PS, 100 * PS, early=True)
    table["v(out)"][:] = 0.0
    with pytest.raises(inject.InjectError):
        inject.measure(table, 1.8, 3.0e-9, 3.0e-9, 1.25e-9)


def test_a_held_decision_passes_and_a_late_change_fails():
    table = injection_table(-12 * PS, 110 * PS, 95 * PS, early=True)
    time = table["time"]
    table["v(early)"] = np.where(time < 4.1e-9, 0.0, 1.8)
    result = inject.measure(table, 1.8, 3.0e-9, 2.988e-9, 1.25e-9, hold=True)
    assert result["early"]
    table["v(early)"] = np.where(time < 4.3e-9, 1.8, 0.0)
    with pytest.raises(inject.InjectError):
        inject.measure(table, 1.8, 3.0e-9, 2.988e-9, 1.25e-9, hold=True)
    table["v(early)"] = np.where((time > 4.6e-9) & (time < 4.8e-9), 0.0, 1.8)
    with pytest.raises(inject.InjectError):
        inject.measure(table, 1.8, 3.0e-9, 2.988e-9, 1.25e-9, hold=True)
    assert inject.measure(table, 1.8, 3.0e-9, 2.988e-9, 1.25e-9)["early"]


def test_hold_starts_at_the_next_dlo_edge_of_either_offset():
    for offset, change, fails in ((-80 * PS, 4.15e-9, False), (80 * PS, 4.35e-9, True),
                                  (80 * PS, 4.3e-9, False), (-80 * PS, 4.2e-9, True)):
        table = injection_table(offset, 110 * PS, 95 * PS, early=False)
        table["v(early)"] = np.where(table["time"] < change, 1.8, 0.0)
        if fails:
            with pytest.raises(inject.InjectError):
                inject.measure(table, 1.8, 3.0e-9, 3.0e-9 + offset, 1.25e-9, hold=True)
        else:
            assert not inject.measure(table, 1.8, 3.0e-9, 3.0e-9 + offset, 1.25e-9, hold=True)["early"]
    with pytest.raises(inject.InjectError):
        inject.held(table["time"], table["v(early)"], 0.9, 6e-9)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "run01.txt"
    path.write_text("time v(ref) v(dlo)\n0 0 0\n1e-12 0.1 nan\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("balance", [7.3 * PS, -12.6 * PS])
def test_bisection_finds_the_arbiter_balance_of_either_sign(balance):
    calls = []

    def decide(shift):
        calls.append(shift)
        return shift + 2 * PS < balance, shift + 2 * PS

    found = inject.bisect(decide, -100 * PS, 100 * PS, 9)
    assert found == pytest.approx(balance, abs=0.4 * PS)
    assert len(calls) == 11


def test_bisection_fails_when_the_decision_never_flips_or_runs_backwards():
    with pytest.raises(inject.InjectError):
        inject.bisect(lambda shift: (True, shift), -100 * PS, 100 * PS, 4)
    with pytest.raises(inject.InjectError):
        inject.bisect(lambda shift: (shift > 0, shift), -100 * PS, 100 * PS, 4)


def test_residual_is_a_magnitude_in_both_orders():
    assert inject.residual(5 * PS, -3 * PS) == pytest.approx(8 * PS)
    assert inject.residual(-3 * PS, 5 * PS) == pytest.approx(8 * PS)
    assert inject.residual(-30 * PS, 12 * PS) == pytest.approx(42 * PS)


def pump(zero, up=176e-6, down=160e-6, skew=3 * PS):
    """Charge of a pump whose slope differs on each side of the aligned edges."""
    def charge(shift):
        offset = shift + skew
        error = offset - zero
        return (up if offset > 0 else down) * error * 1.0, offset
    return charge


@pytest.mark.parametrize("zero", [-168 * PS, 41 * PS, 0.5 * PS])
def test_secant_finds_the_pump_equilibrium(zero):
    found = inject.secant(pump(zero), zero + 60 * PS, zero + 100 * PS, 4, 0.2 * PS)
    assert found == pytest.approx(zero, abs=0.3 * PS)


def test_secant_accepts_a_converged_step_that_repeats_the_run():
    # The deck prints the shift to 0.01 ps, so a last step smaller than that
    # repeats the run before it. From -80 and -40 ps this curve does so.
    zero = -91.35 * PS

    def printed(shift):
        shift = round(shift / (0.01 * PS)) * 0.01 * PS
        error = shift - zero
        return 1e-4 * error * (1 + error / (200 * PS)), shift

    found = inject.secant(printed, -80 * PS, -40 * PS, 4, 0.2 * PS)
    assert found == pytest.approx(zero, abs=0.05 * PS)


def test_secant_fails_on_two_equal_first_runs():
    with pytest.raises(inject.InjectError):
        inject.secant(lambda shift: (shift - 5 * PS, 1 * PS), 0.0, 10 * PS, 0, 0.2 * PS)


def test_secant_fails_on_a_flat_or_falling_charge():
    with pytest.raises(inject.InjectError):
        inject.secant(lambda shift: (1e-15, shift), 0.0, 10 * PS, 4, 0.2 * PS)
    with pytest.raises(inject.InjectError):
        inject.secant(lambda shift: (-(shift - 5 * PS) * 1e-4, shift), 0.0, 10 * PS, 0, 0.2 * PS)


def test_cycle_charge_span_checks():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, 2e-6)
    with pytest.raises(inject.InjectError):
        inject.cycle_charge(time, current, (2e-9, 3e-9), (1e-9, 2e-9), 20e-9)
