# ----------------------------------------------------------------------------
# test_fit.py    model parameter fit on known inputs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kaitrim import fit, spice

VMID = 0.9


# ----------------------------------------------------------------------------
# Ring period
# ----------------------------------------------------------------------------

def quadratic(voltages, c0=1.25e-9, c1=-0.5e-9, c2=0.1e-9):
    x = np.asarray(voltages) - VMID
    return c0 + c1 * x + c2 * x * x


def test_fit_recovers_a_known_quadratic():
    c0, c1, c2 = fit.fit_band(fit.GRID, quadratic(fit.GRID), VMID)
    assert c0 == pytest.approx(1.25e-9, rel=1e-9)
    assert c1 == pytest.approx(-0.5e-9, rel=1e-9)
    assert c2 == pytest.approx(0.1e-9, rel=1e-9)


def test_fit_takes_points_in_any_order():
    voltages = list(reversed(fit.GRID))
    c0, c1, c2 = fit.fit_band(voltages, quadratic(voltages), VMID)
    assert (c0, c1, c2) == pytest.approx((1.25e-9, -0.5e-9, 0.1e-9), rel=1e-9)


def test_fit_refuses_a_period_that_rises_with_vctrl():
    with pytest.raises(fit.FitError):
        fit.fit_band(fit.GRID, quadratic(fit.GRID, c1=0.5e-9), VMID)


def test_fit_needs_four_points():
    with pytest.raises(fit.FitError):
        fit.fit_band([0.5, 0.9, 1.3], quadratic([0.5, 0.9, 1.3]), VMID)


def knee(voltages):
    """A shared shape whose slope peaks near 0.7 V, like the starved ring's."""
    v = np.asarray(voltages, dtype=float)
    return 3.0e-9 / (1 + np.exp((v - 0.72) / 0.13))


def runs(shape, offsets, scales):
    periods = {(fit.SHAPE_BAND, v): 0.3e-9 + shape(v) for v in fit.GRID}
    for band in fit.BANDS:
        if band != fit.SHAPE_BAND:
            for v in fit.MAPPED:
                periods[(band, v)] = offsets[band] + scales[band] * (0.3e-9 + shape(v))
    return periods


def test_shape_table_maps_every_band():
    offsets = {band: 0.1e-9 * band for band in fit.BANDS}
    scales = {band: 0.5 + 0.2 * band for band in fit.BANDS}
    table, miss = fit.shape_table(runs(knee, offsets, scales))
    assert miss < 1e-9
    for band in fit.BANDS:
        if band == fit.SHAPE_BAND:
            continue
        expected = offsets[band] + scales[band] * (0.3e-9 + knee(fit.GRID))
        assert table[band] == pytest.approx(expected, rel=1e-9)


def test_shape_table_refuses_a_band_of_another_shape():
    periods = runs(knee, {band: 0.0 for band in fit.BANDS}, {band: 1.0 for band in fit.BANDS})
    periods[(0, fit.MAPPED[1])] *= 1.05
    with pytest.raises(fit.FitError):
        fit.shape_table(periods)


def test_shape_table_needs_every_run():
    periods = runs(knee, {band: 0.0 for band in fit.BANDS}, {band: 1.0 for band in fit.BANDS})
    del periods[(fit.SHAPE_BAND, fit.GRID[3])]
    with pytest.raises(fit.FitError):
        fit.shape_table(periods)


def test_pchip_exact_on_a_line():
    periods = 2e-9 - 1e-9 * np.asarray(fit.GRID)
    for v in (0.5, 0.73, 0.9, 1.27, 1.3):
        assert fit.pchip(fit.GRID, periods, v) == pytest.approx(2e-9 - 1e-9 * v, rel=1e-12)
        assert fit.pchip(fit.GRID, periods, v, derivative=True) == pytest.approx(-1e-9, rel=1e-9)


def test_pchip_follows_a_knee_closely():
    periods = 0.3e-9 + knee(fit.GRID)
    fine = np.linspace(0.55, 1.25, 71)
    true = np.gradient(0.3e-9 + knee(fine), fine)
    slopes = np.array([fit.pchip(fit.GRID, periods, v, derivative=True) for v in fine])
    assert np.max(np.abs(slopes / true - 1)) < 0.1
    quadratic_fit = np.polyfit(np.asarray(fit.GRID) - VMID, periods, 2)
    assert np.max(np.abs(np.polyval(np.polyder(quadratic_fit), fine - VMID) / true - 1)) > 0.15


def test_pchip_stays_monotone_and_clamps():
    periods = 0.3e-9 + knee(fit.GRID)
    fine = np.linspace(0.4, 1.4, 201)
    values = [fit.pchip(fit.GRID, periods, v) for v in fine]
    assert np.all(np.diff(values) <= 0)
    assert fit.pchip(fit.GRID, periods, 0.4) == pytest.approx(periods[0])
    assert fit.pchip(fit.GRID, periods, 1.4) == pytest.approx(periods[-1])


def test_mean_period_of_a_square_wave():
    time = np.arange(0, 40e-9, 1e-12)
    out = 1.8 * (np.mod(time, 1.25e-9) < 0.625e-9)
    assert fit.mean_period(time, out, 1.8) == pytest.approx(1.25e-9, rel=1e-4)


def test_mean_period_needs_enough_cycles():
    time = np.arange(0, 8e-9, 1e-12)
    out = 1.8 * (np.mod(time, 1.25e-9) < 0.625e-9)
    with pytest.raises(fit.FitError):
        fit.mean_period(time, out, 1.8)
    with pytest.raises(fit.TooFewEdges):
        fit.mean_period(time, out, 1.8)


def test_mean_period_reads_the_same_cycles_in_a_longer_run():
    # periods of 1.00, 1.01, 1.02 ... ns: cycles 3 to 5 average 1.04 ns in a
    # run of 8 cycles or of 16
    periods = 1e-9 * (1 + 0.01 * np.arange(16))
    for count in (8, 16):
        rises = 1e-9 + np.concatenate([[0.0], np.cumsum(periods[:count])])
        time = np.arange(0, rises[-1] + 0.2e-9, 1e-12)
        last = np.searchsorted(rises, time, side="right") - 1
        out = np.where((last >= 0) & (time - rises[np.maximum(last, 0)] < 0.4e-9), 1.8, 0.0)
        assert fit.mean_period(time, out, 1.8) == pytest.approx(1.04e-9, rel=2e-3)


def test_sized_lengths_follow_the_shape_band_at_each_voltage():
    # shape band 1.4x slow at 1.3 V and 0.7x at 0.5 V: every band's run there is
    # sized at 1.2 times that share of its own typical period
    shape = {(fit.SHAPE_BAND, 1.3): 1.4 * fit.typical_period(fit.SHAPE_BAND, 1.3),
             (fit.SHAPE_BAND, 0.5): 0.7 * fit.typical_period(fit.SHAPE_BAND, 0.5)}
    lengths = fit.sized_lengths(shape, [(0, 1.3), (7, 0.5)])
    assert lengths[(0, 1.3)] == pytest.approx(1.2 * 1.4)
    assert lengths[(7, 0.5)] == pytest.approx(1.2 * 0.7)


def test_sized_lengths_refuse_a_voltage_without_a_shape_run():
    shape = {(fit.SHAPE_BAND, 0.5): fit.typical_period(fit.SHAPE_BAND, 0.5)}
    with pytest.raises(fit.FitError):
        fit.sized_lengths(shape, [(0, 0.9)])
    with pytest.raises(fit.FitError):
        fit.sized_lengths({(fit.SHAPE_BAND, 0.9): 0.0}, [(0, 0.9)])


def test_ring_control_stops_each_run_at_its_length():
    deck = fit.ring_control([(0, 0.5), (7, 1.3)], 1.8, {(0, 0.5): 1.0, (7, 1.3): 2.0})
    first = fit.START + (fit.SETTLE + fit.CYCLES + 1) * fit.typical_period(0, 0.5)
    second = fit.START + (fit.SETTLE + fit.CYCLES + 1) * 2.0 * fit.typical_period(7, 1.3)
    assert spice.tran(5e-12, first, fit.typical_period(0, 0.5) / fit.STEPS) in deck
    assert spice.tran(5e-12, second, fit.typical_period(7, 1.3) / fit.STEPS) in deck


# ----------------------------------------------------------------------------
# Lag of the ring period
# ----------------------------------------------------------------------------

STEP_AT = 42e-9


def lagged_edges(tau, old=1.25e-9, new=1.234e-9, stop=102e-9, resolution=0.5e-12, share=None):
    """Rising edges of a ring whose period moves from old to new after STEP_AT
    as a first-order lag of time constant tau, or by share(time) of the step
    still to come."""
    time = np.arange(0.0, stop, resolution)
    if share is None:
        share = np.where(time < STEP_AT, 1.0, np.exp(-np.clip(time - STEP_AT, 0, None) / tau))
    else:
        share = share(time)
    period = new + (old - new) * share
    phase = np.concatenate([[0.0], np.cumsum(resolution / period[:-1])])
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


def test_lag_share_of_whole_cycles():
    share = fit.lag_share([10e-9, STEP_AT, STEP_AT + 5e-9], [11e-9, STEP_AT + 10e-9, STEP_AT + 6e-9],
                          STEP_AT, 10e-9)
    assert share[0] == pytest.approx(1.0)
    assert share[1] == pytest.approx(1 - np.exp(-1.0), rel=1e-9)
    assert share[2] == pytest.approx(10 * (np.exp(-0.5) - np.exp(-0.6)), rel=1e-9)


@pytest.mark.parametrize("new", [1.234e-9, 1.266e-9])
def test_lag_fit_gives_back_a_known_time_constant(new):
    tau, old, final, miss = fit.fit_lag(lagged_edges(12e-9, new=new), STEP_AT)
    assert tau == pytest.approx(12e-9, rel=0.03)
    assert old == pytest.approx(1.25e-9, rel=1e-4)
    assert final == pytest.approx(new, rel=1e-4)
    assert miss < 0.05e-12


def test_lag_fit_tells_twice_the_time_constant_apart():
    tau, *_ = fit.fit_lag(lagged_edges(24e-9, stop=140e-9), STEP_AT)
    assert tau == pytest.approx(24e-9, rel=0.03)
    assert tau > 1.5 * 12e-9


def test_lag_fit_refuses_a_period_still_moving_before_the_step():
    edges = lagged_edges(12e-9)
    drift = 0.02 * np.clip(edges, 0.0, STEP_AT) ** 2 / STEP_AT
    with pytest.raises(fit.FitError):
        fit.fit_lag(edges + drift, STEP_AT)


def test_lag_fit_refuses_a_period_that_one_time_constant_misses():
    # the period holds for 20 ns after the step, then jumps
    edges = lagged_edges(12e-9, share=lambda time: (time < STEP_AT + 20e-9).astype(float))
    with pytest.raises(fit.FitError):
        fit.fit_lag(edges, STEP_AT)


def test_lag_fit_refuses_short_or_garbled_runs():
    edges = lagged_edges(12e-9)
    with pytest.raises(fit.FitError):
        fit.fit_lag(edges[edges < STEP_AT + 15e-9], STEP_AT)
    with pytest.raises(fit.FitError):
        fit.fit_lag(edges[edges > STEP_AT - 5e-9], STEP_AT)
    garbled = edges.copy()
    garbled[40] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_lag(garbled, STEP_AT)
    with pytest.raises(fit.FitError):
        fit.fit_lag(np.full(edges.size, 1e-9), STEP_AT)


def test_lag_deck_steps_vctrl_through_a_resistor_into_the_filter():
    lines = fit.lag_netlist(0.75, 0.72, 42e-9).splitlines()
    assert not any(line.split()[:3] == ["VCT", "VCTRL", "0"] for line in lines if line.strip())
    assert any(line.split()[:3] == ["RCT", "VCTRL_SRC", "VCTRL"] for line in lines if line.strip())
    assert any(line.split()[-1] == "loop_filter" and "VCTRL" in line.split() for line in lines if line.strip())


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------

def levels(unit_up=10e-6, unit_dn=11e-6, broken=None, trim=0.0125, leak=2e-11):
    found = {}
    for code in fit.ICP_BITS:
        share = 0.1 if code == broken else 1.0
        found[f"up{code}"] = unit_up * code * share
        found[f"dn{code}"] = -unit_dn * code * share
    found["trimup"] = found[f"up{fit.TRIM_CODE}"] * (1 + trim * 31)
    found["trimdn"] = found[f"dn{fit.TRIM_CODE}"] * (1 + trim * 32)
    found["leak"] = leak
    return found


def test_pump_units_weights_and_trim():
    params, side = fit.pump_params(levels())
    assert params["icp_up"] == pytest.approx(10e-6)
    assert params["icp_dn"] == pytest.approx(11e-6)
    assert [params[f"icp_weight{bit}"] for bit in range(5)] == pytest.approx([1, 2, 4, 8, 16])
    assert params["trim_step"] == pytest.approx(0.0125)
    assert side["trim_up_step"] == pytest.approx(0.0125)
    assert params["leak"] == pytest.approx(2e-11)


def test_pump_bit_at_a_tenth_shows_in_its_weight():
    params, _ = fit.pump_params(levels(broken=16))
    weights = [params[f"icp_weight{bit}"] for bit in range(5)]
    current = params["icp_up"] * weights[4]
    assert current == pytest.approx(16e-6, rel=1e-9)
    assert params["icp_up"] * weights[3] == pytest.approx(80e-6, rel=1e-9)


def test_pump_refuses_a_current_of_the_wrong_sign():
    swapped = levels()
    swapped["up8"] = -swapped["up8"]
    with pytest.raises(fit.FitError):
        fit.pump_params(swapped)


def test_pump_refuses_a_trim_that_takes_current_away():
    with pytest.raises(fit.FitError):
        fit.pump_params(levels(trim=-0.01))


def copies(values, middle=20e-6, bias=10e-6):
    found = {f"icopy{index}": value for index, value in enumerate(values)}
    found.update(icopy_mid=middle, ibias_ref=bias)
    return found


RISING = [10e-6, 12e-6, 14e-6, 16e-6, 18e-6, 20e-6, 23e-6, 26e-6, 29e-6, 32e-6]


def test_copy_scale_is_the_copy_over_its_value_at_vmid():
    scale, reference = fit.copy_scale(copies(RISING))
    assert scale[0] == pytest.approx(0.5)
    assert scale[5] == pytest.approx(1.0)
    assert scale[9] == pytest.approx(1.6)
    assert reference == pytest.approx(0.5)


def test_side_figures_round_trip_and_refuse_a_garbled_file(tmp_path):
    scale, reference = fit.copy_scale(copies(RISING))
    path = tmp_path / "side.txt"
    fit.write_side(path, {"shape_miss": 0.004, "copy_over_bias": 1 / reference, "copy_scale": scale})
    side = fit.read_side(path)
    assert side["copy_over_bias"] == pytest.approx(2.0)
    params = {f"grid_v{index}": vctrl for index, vctrl in enumerate(fit.GRID)}
    assert fit.copy_at(params, side, 0.65) == pytest.approx(0.65)
    assert fit.copy_at(params, side, 1.3) == pytest.approx(1.5)
    path.write_text(path.read_text().replace("copy_over_bias", "copy_bias"))
    with pytest.raises(fit.FitError):
        fit.read_side(path)
    path.write_text("shape_miss x\n")
    with pytest.raises(fit.FitError):
        fit.read_side(path)


def test_copy_scale_refuses_a_copy_that_falls_or_is_missing():
    with pytest.raises(fit.FitError):
        fit.copy_scale(copies(RISING[::-1]))
    with pytest.raises(fit.FitError):
        fit.copy_scale(copies([0.0] + RISING[1:]))
    with pytest.raises(fit.FitError):
        fit.copy_scale(copies(RISING, bias=-1e-6))
    broken = copies(RISING)
    del broken["icopy3"]
    with pytest.raises(KeyError):
        fit.copy_scale(broken)


def test_scale_at_interpolates_and_holds_the_ends():
    params = {f"grid_v{index}": vctrl for index, vctrl in enumerate(fit.GRID)}
    scale, _ = fit.copy_scale(copies(RISING))
    params.update({f"icp_scale{index}": value for index, value in enumerate(scale)})
    assert fit.scale_at(params, 0.65) == pytest.approx(0.65)
    assert fit.scale_at(params, 1.3) == pytest.approx(1.5)
    assert fit.scale_at(params, 0.2) == pytest.approx(0.5)
    assert fit.scale_at(params, 1.6) == pytest.approx(1.6)
    params.update(fit.flat_scale())
    assert fit.scale_at(params, 0.6) == fit.scale_at(params, 1.3) == 1.0


def test_printed_values(tmp_path):
    log = "Circuit: x\ni_up16 = 1.673609e-04\nvmid_dc = 9.022299e-01\n"
    assert fit.printed(log, "i_up16") == pytest.approx(1.673609e-4)
    assert fit.printed(log, "vmid_dc") == pytest.approx(0.9022299)
    with pytest.raises(fit.FitError):
        fit.printed(log, "i_dn16")
    with pytest.raises(fit.FitError):
        fit.printed(log + "i_up16 = 2e-4\n", "i_up16")
    with pytest.raises(fit.FitError):
        fit.printed("i_up16 = nan\n", "i_up16")


# ----------------------------------------------------------------------------
# Enable times and injection point
# ----------------------------------------------------------------------------

def test_settle_after_known_exponential():
    time = np.arange(0, 500e-9, 0.1e-9)
    value = np.where(time < 10e-9, 0.0, 1.0 - np.exp(-(time - 10e-9) / 50e-9))
    settled = fit.settle_after(time, value, 10e-9, 1.0, 0.1)
    assert settled == pytest.approx(50e-9 * np.log(10), rel=0.01)


def test_settle_after_fails_when_still_moving():
    time = np.arange(0, 100e-9, 0.1e-9)
    value = time / 100e-9
    with pytest.raises(fit.FitError):
        fit.settle_after(time, value, 10e-9, 2.0, 0.1)


def test_charge_delay_of_a_delayed_step():
    time = np.arange(0, 500e-9, 0.1e-9)
    current = np.where(time < 60e-9, 0.0, 160e-6)
    assert fit.charge_delay(time, current, 10e-9, 160e-6) == pytest.approx(50e-9, abs=0.2e-9)


def test_charge_delay_of_an_exponential_rise():
    time = np.arange(0, 500e-9, 0.05e-9)
    current = np.where(time < 10e-9, 0.0, 160e-6 * (1 - 0.5 * np.exp(-(time - 10e-9) / 40e-9)))
    current[time < 10e-9] = 0.0
    assert fit.charge_delay(time, current, 10e-9, 160e-6) == pytest.approx(20e-9, rel=0.01)


def test_charge_delay_counts_a_current_short_of_its_dc_value():
    # 120 uA against 160 uA from the start loses a quarter of the charge, 122.5 ns of 490
    time = np.arange(0, 500e-9, 0.1e-9)
    current = np.full_like(time, 120e-6)
    assert fit.charge_delay(time, current, 10e-9, 160e-6) == pytest.approx(122.5e-9, rel=1e-3)


def test_charge_delay_of_a_current_still_rising_at_the_end():
    # a slow leg: the deficit is counted up to the end of the run, not refused
    time = np.arange(0, 500e-9, 0.1e-9)
    current = np.where(time < 10e-9, 0.0, 32e-6 * (1 - np.exp(-(time - 10e-9) / 400e-9)))
    expected = 400e-9 * (1 - np.exp(-490e-9 / 400e-9))
    assert fit.charge_delay(time, current, 10e-9, 32e-6) == pytest.approx(expected, rel=0.01)


def test_charge_delay_refuses_no_charge_and_the_wrong_sign():
    time = np.arange(0, 500e-9, 0.1e-9)
    with pytest.raises(fit.FitError):
        fit.charge_delay(time, np.full_like(time, 10e-6), 10e-9, 0.0)
    with pytest.raises(fit.FitError):
        fit.charge_delay(time, np.full_like(time, -10e-6), 10e-9, 160e-6)
    with pytest.raises(fit.FitError):
        fit.charge_delay(time, np.zeros_like(time), 10e-9, 160e-6)
    with pytest.raises(fit.FitError):
        fit.charge_delay(time[:-1], np.full_like(time, 10e-6), 10e-9, 160e-6)


def edges(up=(3.85e-9, 4.10e-9), dn=(3.85e-9, 4.10e-9), ref=3.136e-9, dlo=3.136e-9):
    return {"ref": ref, "dlo": dlo, "up": up, "dn": dn, "out_ref": ref + 233e-12,
            "dlo_next": dlo + 1.25e-9, "out_next": dlo + 1.25e-9 + 231e-12}


def test_detector_figures_of_known_edges():
    found = fit.detector_figures(edges(up=(3.854e-9, 4.105e-9), dn=(3.850e-9, 4.103e-9)))
    assert found["pfd_reset"] == pytest.approx(249e-12, abs=1e-15)
    assert found["pfd_skew"] == pytest.approx(4e-12, abs=1e-15)
    assert found["mux_skew"] == pytest.approx(2e-12, abs=1e-15)
    assert found["mux_delay"] == pytest.approx(231e-12, abs=1e-15)


def test_detector_skew_changes_sign_with_the_paths():
    late_ref = fit.detector_figures(edges(up=(3.860e-9, 4.11e-9), dn=(3.850e-9, 4.11e-9)))
    late_fb = fit.detector_figures(edges(up=(3.850e-9, 4.11e-9), dn=(3.860e-9, 4.11e-9)))
    assert late_ref["pfd_skew"] == pytest.approx(10e-12, abs=1e-15)
    assert late_fb["pfd_skew"] == pytest.approx(-10e-12, abs=1e-15)


def test_detector_refuses_pulses_that_do_not_overlap():
    with pytest.raises(fit.FitError):
        fit.detector_figures(edges(up=(3.8e-9, 3.9e-9), dn=(4.0e-9, 4.1e-9)))


def square(time, edges, width, vdd=1.8):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = vdd
    return value


def counter_table(out_delay=0.23e-9, close=0.15e-9):
    time = np.arange(0, fit.COUNT_STOP, 1e-12)
    ref_edge = fit.COUNT_REF_AT + 2 * fit.COUNT_N * fit.COUNT_RING
    refs = [fit.COUNT_REF_AT + k * fit.COUNT_N * fit.COUNT_RING for k in range(3)]
    outs = [ref_edge + out_delay + k * fit.COUNT_RING for k in range(-8, 2)]
    return {"time": time, "v(ref)": square(time, refs, 5e-9),
            "v(out)": square(time, outs, 0.6e-9),
            "v(fben)": square(time, [outs[7] + close], outs[8] - outs[7])}


def test_closing_delay_of_known_edges():
    assert fit.closing_delay(counter_table(), 1.8) == pytest.approx(0.15e-9, abs=2e-12)
    assert fit.closing_delay(counter_table(close=0.30e-9), 1.8) == pytest.approx(0.30e-9, abs=2e-12)


def test_closing_delay_needs_an_fben_fall():
    table = counter_table()
    table["v(fben)"] = np.zeros_like(table["time"])
    with pytest.raises(fit.FitError):
        fit.closing_delay(table, 1.8)


def arbiter(balance):
    """A decision early while DLO is ahead of REF by more than balance, with the
    advance at the pins equal to minus the shift."""
    def decide(shift):
        advance = -shift
        return advance > balance, advance
    return decide


@pytest.mark.parametrize("balance", [3e-12, -7e-12])
def test_arbiter_balance_found(balance):
    found = fit.arbiter_balance(arbiter(balance), -40e-12, 40e-12, 7)
    assert found == pytest.approx(balance, abs=1e-12)


def test_arbiter_balance_refuses_a_reversed_decision():
    def reversed_decide(shift):
        return shift > 0, -shift
    with pytest.raises(fit.FitError):
        fit.arbiter_balance(reversed_decide, -40e-12, 40e-12, 5)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def design():
    params = {name: 0.0 for name in fit.NAMES}
    params.update({"vdd": 1.8, "vmid": 0.9, "vhi": 1.25, "vlo": 0.55, "c_filter": 5.4e-12,
                   "mux_delay": 100e-12, "clock_to_q": 100e-12,
                   "icp_up": 10e-6, "icp_dn": 10e-6, "trim_step": 0.0125, "pfd_reset": 220e-12,
                   "vctrl_min": 0.5, "vctrl_max": 1.3})
    params.update({f"icp_weight{bit}": float(1 << bit) for bit in range(5)})
    params.update({f"grid_v{index}": v for index, v in enumerate(fit.GRID)})
    params.update({f"band{band}_t{index}": 2e-9 for band in fit.BANDS for index in range(len(fit.GRID))})
    return params


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_params(path, design(), notes=["design values"])
    assert fit.read_params(path) == pytest.approx(design())
    assert path.read_text().startswith("# design values")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_params(tmp_path / "absent.txt")


@pytest.mark.parametrize("bad", ["c_filter 5.4e-12x", "c_filter", "c_filter 1 2", "bogus 1", "vdd 1.8"])
def test_garbled_parameter_file_fails(tmp_path, bad):
    path = tmp_path / "params.txt"
    fit.write_params(path, design())
    path.write_text(path.read_text() + bad + "\n")
    with pytest.raises(fit.FitError):
        fit.read_params(path)


def test_parameter_file_missing_a_name_fails(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_params(path, design())
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("leak")))
    with pytest.raises(fit.FitError):
        fit.read_params(path)


def test_write_refuses_unknown_or_missing_names(tmp_path):
    params = design()
    params["bogus"] = 1.0
    with pytest.raises(fit.FitError):
        fit.write_params(tmp_path / "params.txt", params)
    params = design()
    del params["leak"]
    with pytest.raises(fit.FitError):
        fit.write_params(tmp_path / "params.txt", params)


def window_params(period):
    """Parameters with every band's period table taken from period(band, vctrl)."""
    params = {f"grid_v{index}": value for index, value in enumerate(fit.GRID)}
    params.update(vlo=0.55, vhi=1.25, vmid=0.9)
    for band in fit.BANDS:
        for index, vctrl in enumerate(fit.GRID):
            params[f"band{band}_t{index}"] = period(band, vctrl)
    return params


def test_fitted_lock_takes_the_band_nearest_vmid():
    # faster bands and higher VCTRL are faster
    params = window_params(lambda band, vctrl: 1.4e-9 * (1 - 0.45 * (vctrl - 0.5)) / (1 + 0.3 * band))
    band, vctrl = fit.fitted_lock(params, 16, 20e-9)
    period = 1.4e-9 * (1 - 0.45 * (vctrl - 0.5)) / (1 + 0.3 * band)
    assert period == pytest.approx(1.25e-9, rel=1e-4)
    assert 0.55 <= vctrl <= 1.25
    # the neighbours lock farther from VMID, or not at all
    for other in (band - 1, band + 1):
        if other in fit.BANDS:
            speed = 1.4e-9 / (1 + 0.3 * other) / 1.25e-9
            other_v = 0.5 + (1 - 1 / speed) / 0.45
            assert abs(other_v - 0.9) > abs(vctrl - 0.9) or not 0.55 <= other_v <= 1.25


def test_fitted_lock_fails_out_of_range():
    params = window_params(lambda band, vctrl: 3e-9 - 0.5e-9 * vctrl)
    with pytest.raises(fit.FitError):
        fit.fitted_lock(params, 16, 20e-9)


# ----------------------------------------------------------------------------
# Detector and pump charge against phase error
# ----------------------------------------------------------------------------

def test_pulse_charge_of_known_pulses():
    up, down, reset = 100e-6, 120e-6, 200e-12
    # FB 50 ps late: UP 250 ps, DN 200 ps
    assert fit.pulse_charge(50e-12, up, down, reset, 0.0) == pytest.approx(100e-6 * 250e-12 - 120e-6 * 200e-12)
    # FB 50 ps early: UP 200 ps, DN 250 ps, the other sign
    assert fit.pulse_charge(-50e-12, up, down, reset, 0.0) == pytest.approx(100e-6 * 200e-12 - 120e-6 * 250e-12)
    # a skew of +20 ps delays UP, so FB at +20 ps balances the widths
    assert fit.pulse_charge(20e-12, up, up, reset, 20e-12) == pytest.approx(0.0, abs=1e-21)


def kick_wave(offsets, charges, width=0.8e-9, vdd=1.8):
    """REFD and FB pulses at the kick run's edges with the offsets given, and
    a current that carries each event's charge as a pulse."""
    refd, fb = fit.kick_edges(offsets)
    time = np.arange(0.0, refd[-1] + fit.KICK_SPACING, 2e-12)

    def pulses(edges):
        wave = np.zeros_like(time)
        for edge in edges:
            wave += vdd * np.clip((time - edge) / 50e-12, 0, 1) * np.clip((edge + 1e-9 - time) / 50e-12, 0, 1)
        return wave

    current_wave = np.zeros_like(time)
    for edge, offset, charge in zip(refd, offsets, charges):
        start = edge + 0.2e-9
        current_wave += np.where((time >= start) & (time < start + width), charge / width, 0.0)
    return {"time": time, "i(vhold)": current_wave, "v(refd)": pulses(refd), "v(fb)": pulses(fb)}


def test_event_charges_give_back_known_charges():
    offsets = fit.KICK_OFFSETS
    charges = [1e-15 * (index - 7) for index in range(len(offsets))]
    found, measured = fit.event_charges(kick_wave(offsets, charges), 1.8)
    assert found == pytest.approx(offsets, abs=0.5e-12)
    assert measured == pytest.approx(charges, rel=0.02, abs=2e-18)


def test_event_charges_tell_the_sign_of_fb_late():
    offsets = fit.KICK_OFFSETS
    found, _ = fit.event_charges(kick_wave(offsets, [0.0] * len(offsets)), 1.8)
    assert found[-1] > 0 > found[0]


def test_event_charges_refuse_a_current_still_flowing():
    offsets = fit.KICK_OFFSETS
    wave = kick_wave(offsets, [0.0] * len(offsets))
    wave["i(vhold)"] = wave["i(vhold)"] + 5e-6
    with pytest.raises(fit.FitError, match="still carries"):
        fit.event_charges(wave, 1.8)


def test_event_charges_refuse_a_missing_edge():
    offsets = fit.KICK_OFFSETS
    wave = kick_wave(offsets, [0.0] * len(offsets))
    wave["v(fb)"] = np.zeros_like(wave["time"])
    with pytest.raises(fit.FitError):
        fit.event_charges(wave, 1.8)


def kick_fit_params():
    params = {"icp_up": 10e-6, "icp_dn": 10e-6, "pfd_reset": 200e-12, "pfd_skew": 0.0}
    params.update({f"icp_weight{bit}": float(1 << bit) for bit in range(5)})
    return params


def test_kick_tables_give_the_charge_beyond_the_pulses():
    params = kick_fit_params()
    offsets = np.array(fit.KICK_OFFSETS)
    runs = {}
    for code, extra in zip(fit.KICK_CODES, (1e-15, 3e-15)):
        dc = fit.pulse_charge(offsets, 10e-6 * code, 10e-6 * code, 200e-12, 0.0)
        runs[code] = kick_wave(offsets, dc + extra * np.tanh(offsets / 50e-12))
    grid, tables = fit.kick_tables(runs, 1.8, params)
    assert grid == pytest.approx(offsets, abs=0.5e-12)
    low, high = (tables[code] for code in fit.KICK_CODES)
    assert low[0] == pytest.approx(fit.KICK_CODES[0]) and high[0] == pytest.approx(fit.KICK_CODES[1])
    assert low[1] == pytest.approx(1e-15 * np.tanh(offsets / 50e-12), abs=0.05e-15)
    assert high[1] == pytest.approx(3e-15 * np.tanh(offsets / 50e-12), abs=0.1e-15)
    params_out = fit.kick_params(grid, tables)
    assert params_out["kick_hi14"] > params_out["kick_lo14"] > 0 > params_out["kick_lo0"]


def test_kick_tables_refuse_a_charge_that_falls_as_fb_lags():
    params = kick_fit_params()
    offsets = np.array(fit.KICK_OFFSETS)
    runs = {code: kick_wave(offsets, -fit.pulse_charge(offsets, 10e-6 * code, 10e-6 * code, 200e-12, 0.0))
            for code in fit.KICK_CODES}
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.kick_tables(runs, 1.8, params)


def test_kick_deck_holds_vctrl_and_drives_both_detector_inputs():
    netlist = fit.kick_netlist(0.91)
    assert "VHOLD VCTRL 0 0.9100" in netlist
    assert "XPFD  VDD VSS RSTB REFD FB UP UPB DN DNB pfd" in netlist
    assert netlist.count("sky130_fd_sc_hd__clkinv_4") == 2


def gain_params(low=0.0, high=0.0):
    params = kick_fit_params()
    params.update({"kick_units_lo": 6.0, "kick_units_hi": 24.0})
    for index, offset in enumerate(fit.KICK_OFFSETS):
        params[f"kick_d{index}"] = offset
        params[f"kick_lo{index}"] = low * offset
        params[f"kick_hi{index}"] = high * offset
    return params


def test_charge_gain_without_a_kick_is_the_mean_current():
    params = gain_params()
    params["icp_dn"] = 12e-6
    assert fit.charge_gain(params, 10) == pytest.approx(10 * 11e-6)


def test_charge_gain_adds_the_kick_linear_in_the_units():
    # the kick adds 60 uA a second of error at 6 units and 120 uA at 24
    params = gain_params(60e-6, 120e-6)
    assert fit.charge_gain(params, 6) == pytest.approx(60e-6 + 60e-6)
    assert fit.charge_gain(params, 24) == pytest.approx(240e-6 + 120e-6)
    assert fit.charge_gain(params, 15) == pytest.approx(150e-6 + 90e-6)
    # below the lower code in proportion to the units
    assert fit.charge_gain(params, 3) == pytest.approx(30e-6 + 30e-6)


def test_icp_units_add_the_weights_of_the_bits_set():
    params = {f"icp_weight{bit}": float(1 << bit) * 1.1 for bit in range(5)}
    assert fit.icp_units(params, 0b01011) == pytest.approx(1.1 * 11)
    assert fit.icp_units(params, 16) == pytest.approx(1.1 * 16)


# ----------------------------------------------------------------------------
# Block runs kept by the cells that they hold
# ----------------------------------------------------------------------------

CELLS = """* cells
.subckt inv A Y VDD VSS
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends
.subckt ring EN OUT VDD VSS
x1 OUT N1 VDD VSS
+ inv
x2 N1 OUT VDD VSS inv m=1
.ends
.subckt pump UP DN OUT VDD VSS
XM1 OUT UP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5
.ends
"""


def test_cells_text_holds_the_called_cells_and_no_others():
    text = fit.cells_text(CELLS, ["ring"])
    assert ".subckt ring" in text and ".subckt inv" in text
    assert ".subckt pump" not in text


def test_cells_text_moves_with_its_own_cells_only():
    before = fit.cells_text(CELLS, ["ring"])
    assert fit.cells_text(CELLS.replace("W=2 L=0.5", "W=4 L=0.5"), ["ring"]) == before
    assert fit.cells_text(CELLS.replace("W=0.5 L=0.15", "W=0.6 L=0.15"), ["ring"]) != before
    assert fit.cells_text("* another comment\n" + CELLS, ["ring"]) == before


def test_cells_text_fails_on_a_missing_cell_or_an_open_subckt():
    with pytest.raises(fit.FitError):
        fit.cells_text(CELLS, ["ring", "counter"])
    with pytest.raises(fit.FitError):
        fit.cells_text(CELLS.replace(".ends\n.subckt pump", ".subckt pump"), ["ring"])
    with pytest.raises(fit.FitError):
        fit.cells_text(CELLS.rsplit(".ends", 1)[0], ["ring"])


def test_cells_text_reads_the_name_past_quoted_parameters():
    lone = CELLS.replace("x1 OUT N1 VDD VSS\n+ inv\n", "")
    quoted = lone.replace("x2 N1 OUT VDD VSS inv m=1", "x2 N1 OUT VDD VSS inv ad='int(nf / 2) * W' m=1")
    assert ".subckt inv" in fit.cells_text(quoted, ["ring"])


def test_cells_text_fails_on_a_call_of_an_unknown_cell():
    with pytest.raises(fit.FitError):
        fit.cells_text(CELLS.replace("x2 N1 OUT VDD VSS inv m=1", "x2 N1 OUT VDD VSS buf m=1"), ["ring"])


def kept_where(tmp_path, cells):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "header.spice").write_text("* tt\n.temp 25\n")
    return {"corner": "tt_025C_1v80", "netlist": str(tmp_path / "cells.spice"),
            "header": str(tmp_path / "header.spice")}


def test_kept_run_runs_once_for_its_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = spice.kit_path()
    kit.parent.mkdir(parents=True, exist_ok=True)
    kit.write_text("* kit\n")
    calls = []

    def run(folder):
        calls.append(folder)
        return [[4, 0.9, 1.25e-9]]

    store = tmp_path / "store"
    where = kept_where(tmp_path, CELLS)
    first = fit.kept_run(where, 1.8, "ring", ["ring"], (), run, store)
    # the pump changed: the ring's run is kept
    where = kept_where(tmp_path, CELLS.replace("W=2 L=0.5", "W=4 L=0.5"))
    second = fit.kept_run(where, 1.8, "ring", ["ring"], (), run, store)
    assert first == second == [[4, 0.9, 1.25e-9]] and len(calls) == 1
    # the ring's own inverter, the arguments or the supply changed: made again
    where = kept_where(tmp_path, CELLS.replace("W=0.5 L=0.15", "W=0.6 L=0.15"))
    fit.kept_run(where, 1.8, "ring", ["ring"], (), run, store)
    fit.kept_run(where, 1.8, "ring", ["ring"], (4, 0.9), run, store)
    fit.kept_run(where, 1.71, "ring", ["ring"], (4, 0.9), run, store)
    assert len(calls) == 4


def test_kept_run_fails_without_its_cells(tmp_path):
    with pytest.raises(fit.FitError):
        fit.kept_run({"corner": "tt", "netlist": str(tmp_path / "absent.spice"), "header": ""},
                     1.8, "ring", ["ring"], (), lambda folder: 1.0, tmp_path)
