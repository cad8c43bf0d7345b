# ----------------------------------------------------------------------------
# test_dline.py    delay line figures on synthetic tuning curves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kaitrim import dline, spice


def clock(period, cycles=14, step=2e-12, rise=30e-12, vdd=1.8, start=0.4e-9):
    time = np.arange(0, start + cycles * period, step)
    phase = np.mod(time - start, period)
    value = np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)
    value = np.where(time < start, 0.0, value)
    return time, vdd * value


def curve(fmin=300e6, step=1.3, ratio=1.5):
    """Periods of a ring whose period is linear in VCTRL, bands in geometric steps."""
    periods = {}
    for band, vctrl in dline.points():
        slow = 1 / (fmin * step ** band)
        fast = slow / ratio
        periods[(band, vctrl)] = slow - (slow - fast) * (vctrl - dline.VLO) / (dline.VHI - dline.VLO)
    return periods


def test_end_frequency_is_mean_of_the_two_periods():
    periods = curve(fmin=300e6, step=1.3, ratio=1.5)
    figures = dline.summarize(periods)
    below, above = periods[(2, round(dline.VHI - dline.STEP, 4))], periods[(2, round(dline.VHI + dline.STEP, 4))]
    assert figures["f2_hi_mhz"] == pytest.approx(2e-6 / (below + above), rel=1e-9)
    assert figures["f2_hi_mhz"] == pytest.approx(300 * 1.3 ** 2 * 1.5, rel=1e-9)


# ----------------------------------------------------------------------------
# Periods and power
# ----------------------------------------------------------------------------

def test_mean_period_of_known_clock():
    for period in (1.25e-9, 2.5e-9):
        time, value = clock(period)
        assert dline.mean_period(time, value, 1.8) == pytest.approx(period, rel=1e-3)


def edges_to_clock(rises, step=2e-12, vdd=1.8):
    """A clock that rises at the given times and falls halfway to the next rise."""
    rises = np.asarray(rises)
    time = np.arange(0, rises[-1] + 1e-9, step)
    value = np.zeros_like(time)
    for start, stop in zip(rises[:-1], rises[1:]):
        value[(time >= start) & (time < (start + stop) / 2)] = vdd
    return time, value


def test_settling_cycles_are_dropped():
    rises = np.concatenate([0.5e-9 + 1.5e-9 * np.arange(4), 5e-9 + 1e-9 * np.arange(1, 12)])
    time, value = edges_to_clock(rises)
    assert dline.mean_period(time, value, 1.8) == pytest.approx(1e-9, rel=2e-3)


def test_too_few_cycles_fail():
    time, value = clock(1e-9, cycles=5)
    with pytest.raises(dline.TooFewCycles):
        dline.mean_period(time, value, 1.8)


def test_longer_runs_stop_later():
    usual = dline.stop_time(0, dline.VLO)
    assert dline.stop_time(0, dline.VLO, 3.0) - dline.START == pytest.approx(3 * (usual - dline.START))
    deck = dline.control([(0, 0.525)], 1.8, length=3.0)
    step = dline.max_step(0, 0.525)
    origin = dline.START + dline.REF_EDGE + step / 2
    assert spice.tran(5e-12, dline.stop_time(0, 0.525, 3.0), step, origin) in deck


def test_flat_output_fails():
    time = np.linspace(0, 20e-9, 2000)
    with pytest.raises(dline.DlineError):
        dline.mean_period(time, np.full_like(time, 0.9), 1.8)


def test_supply_power_from_source_current():
    time, value = clock(1e-9)
    current = np.full_like(time, -0.5e-3)
    assert dline.supply_power(time, value, current, 1.8) == pytest.approx(0.9e-3, rel=1e-6)


# ----------------------------------------------------------------------------
# Tuning-curve figures
# ----------------------------------------------------------------------------

def test_range_and_margins():
    figures = dline.summarize(curve(fmin=300e6, step=1.3, ratio=1.5))
    assert figures["fmin_mhz"] == pytest.approx(300, rel=1e-6)
    assert figures["fmax_mhz"] == pytest.approx(300 * 1.3 ** 7 * 1.5, rel=1e-6)
    assert figures["margin_low_pct"] == pytest.approx(100 * 20 / 320, rel=1e-6)
    assert figures["margin_high_pct"] == pytest.approx(100 * (300 * 1.3 ** 7 * 1.5 - 1000) / 1000, rel=1e-6)
    assert figures["f3_lo_mhz"] == pytest.approx(300 * 1.3 ** 3, rel=1e-6)
    assert figures["f3_hi_mhz"] == pytest.approx(300 * 1.3 ** 3 * 1.5, rel=1e-6)


def test_overlap_of_geometric_bands():
    # each band spans 1.5x and the next starts 1.3x higher: (1.5 - 1.3) / (1.5 - 1) = 40 %
    assert dline.summarize(curve(step=1.3, ratio=1.5))["overlap_pct"] == pytest.approx(40, rel=1e-6)
    assert dline.summarize(curve(step=1.4, ratio=1.5))["overlap_pct"] == pytest.approx(20, rel=1e-6)


def test_least_overlap_is_found_at_either_end():
    for worst in (1, 7):
        periods = curve(step=1.3, ratio=1.5)
        for key in list(periods):
            if key[0] >= worst:
                periods[key] /= 1.1
        # band worst now starts 1.43x above its neighbour: (1.5 - 1.43) / 0.5 = 14 %
        assert dline.summarize(periods)["overlap_pct"] == pytest.approx(14, rel=1e-6)


def test_gap_between_bands_is_negative_overlap():
    assert dline.summarize(curve(step=1.6, ratio=1.5))["overlap_pct"] == pytest.approx(-20, rel=1e-6)


def test_kt_is_period_slope_in_ps_per_volt():
    figures = dline.summarize(curve(fmin=400e6, step=1.3, ratio=1.5))
    expected = 1e12 * (2.5e-9 - 2.5e-9 / 1.5) / (dline.VHI - dline.VLO)
    assert figures["kt0_lo_psv"] == pytest.approx(expected, rel=1e-6)
    assert figures["kt0_hi_psv"] == pytest.approx(expected, rel=1e-6)
    assert figures["kt7_lo_psv"] == pytest.approx(expected / 1.3 ** 7, rel=1e-6)


def test_slower_at_higher_vctrl_fails():
    periods = curve()
    below, above = periods[(4, round(dline.VHI - dline.STEP, 4))], periods[(4, round(dline.VHI + dline.STEP, 4))]
    periods[(4, round(dline.VHI - dline.STEP, 4))], periods[(4, round(dline.VHI + dline.STEP, 4))] = above, below
    with pytest.raises(dline.DlineError, match="not faster"):
        dline.summarize(periods)


def test_runs_straddle_each_window_end_and_run_once_at_vmid():
    runs = dline.points()
    assert len(runs) == 41 and len(set(runs)) == 41
    assert (0, round(dline.VLO - dline.STEP, 4)) in runs and (7, round(dline.VHI + dline.STEP, 4)) in runs
    assert (5, dline.VMID) in runs and (5, round(dline.VMID + dline.STEP, 4)) not in runs
    sizing = dline.SIZING_BAND
    assert (sizing, round(dline.VMID - dline.STEP, 4)) in runs and (sizing, round(dline.VMID + dline.STEP, 4)) in runs
    assert (sizing, dline.VMID) not in runs and (3, dline.VLO) not in runs


def test_swapped_bands_fail():
    periods = curve()
    for band, vctrl in dline.points():
        if band in (2, 3):
            periods[(5 - band, vctrl)] = curve()[(band, vctrl)]
    with pytest.raises(dline.DlineError, match="band 3"):
        dline.summarize(periods)


def test_missing_run_fails():
    periods = curve()
    del periods[(6, round(dline.VLO + dline.STEP, 4))]
    with pytest.raises(dline.DlineError):
        dline.summarize(periods)


def test_power_end_nearest_800_mhz():
    periods = curve(fmin=300e6, step=1.3, ratio=1.5)
    band, end = dline.nearest(periods)
    tag = dict((level, name) for name, level in dline.ENDS)[end]
    frequency = dline.summarize(periods)[f"f{band}_{tag}_mhz"]
    others = [value for name, value in dline.summarize(periods).items()
              if name.startswith("f") and name.endswith(("_lo_mhz", "_mid_mhz", "_hi_mhz"))]
    assert abs(frequency - 800) == pytest.approx(min(abs(value - 800) for value in others))
    powers = {key: 1e-3 * (1 + key[0]) * key[1] for key in periods}
    assert dline.end_power(powers, band, end) == pytest.approx(1e-3 * (1 + band) * end, rel=1e-9)


def test_sized_lengths_follow_the_sizing_band_at_each_voltage():
    # the sizing band 1.3x slow at VHI + STEP: a band 0 run there is sized at
    # MARGIN x 1.3 typical periods a cycle, against the usual SLOWEST
    vctrl = round(dline.VHI + dline.STEP, 4)
    periods = {(dline.SIZING_BAND, vctrl): 1.3 * dline.typical(dline.SIZING_BAND, vctrl)}
    lengths = dline.sized_lengths(periods, [(0, vctrl)])
    assert lengths[(0, vctrl)] * dline.SLOWEST == pytest.approx(dline.MARGIN * 1.3)
    # a VMID run from the mean of the sizing band's pair there, 1.2x and 1.4x slow
    typical = dline.typical(dline.SIZING_BAND, dline.VMID)
    periods = {(dline.SIZING_BAND, round(dline.VMID - dline.STEP, 4)): 1.4 * typical,
               (dline.SIZING_BAND, round(dline.VMID + dline.STEP, 4)): 1.2 * typical}
    lengths = dline.sized_lengths(periods, [(6, dline.VMID)])
    assert lengths[(6, dline.VMID)] * dline.SLOWEST == pytest.approx(dline.MARGIN * 1.3)
    with pytest.raises(dline.DlineError):
        dline.sized_lengths(periods, [(0, dline.VLO)])
    with pytest.raises(dline.DlineError):
        dline.sized_lengths({(dline.SIZING_BAND, vctrl): -1e-9}, [(0, vctrl)])


def test_mean_period_reads_the_same_cycles_in_a_longer_run():
    periods = 1e-9 * (1 + 0.01 * np.arange(20))
    window = periods[dline.SETTLE:dline.SETTLE + dline.MINIMUM].mean()
    for count in (dline.SETTLE + dline.MINIMUM + 1, 20):
        rises = 1e-9 + np.concatenate([[0.0], np.cumsum(periods[:count])])
        time = np.arange(0, rises[-1] + 0.2e-9, 1e-12)
        last = np.searchsorted(rises, time, side="right") - 1
        out = np.where((last >= 0) & (time - rises[np.maximum(last, 0)] < 0.4e-9), 1.8, 0.0)
        assert dline.mean_period(time, out, 1.8) == pytest.approx(window, rel=2e-3)


# ----------------------------------------------------------------------------
# Span, N x K_T and M
# ----------------------------------------------------------------------------

def test_span_is_each_band_high_over_low():
    figures = dline.summarize(curve(step=1.3, ratio=1.5))
    for band in dline.BANDS:
        assert figures[f"span{band}"] == pytest.approx(1.5, rel=1e-3)
    assert figures["span_min"] == pytest.approx(1.5, rel=1e-3)


def test_nkt_is_reference_period_times_relative_slope():
    periods = curve(fmin=300e6, step=1.3, ratio=1.5)
    figures = dline.summarize(periods)
    below = periods[(dline.SIZING_BAND, round(dline.VMID - dline.STEP, 4))]
    above = periods[(dline.SIZING_BAND, round(dline.VMID + dline.STEP, 4))]
    relative = (below - above) / (2 * dline.STEP) / ((below + above) / 2)
    assert figures[f"nkt{dline.SIZING_BAND}_mid_nsv"] == pytest.approx(20 * relative, rel=1e-9)
    # band 2 once at VMID: its linear curve's slope over its period there
    slow = 1 / (300e6 * 1.3 ** 2)
    relative = (slow - slow / 1.5) / (dline.VHI - dline.VLO) / periods[(2, dline.VMID)]
    assert figures["nkt2_mid_nsv"] == pytest.approx(20 * relative, rel=1e-6)
    # a linear period of 1/300 MHz down to a third less over 0.7 V: 0.476 /V at VLO, 9.52 ns/V
    assert figures["nkt0_lo_nsv"] == pytest.approx(20 * (1 / 3) / 0.7, rel=1e-3)


def test_m_is_relative_slope_times_the_copy():
    periods = curve(fmin=300e6, step=1.3, ratio=1.5)
    copies = {key: 5e-6 + 20e-6 * (key[1] - dline.VLO) for key in periods}
    figures = dline.summarize(periods, copies)
    assert figures["m0_lo_uav"] == pytest.approx(figures["nkt0_lo_nsv"] / 20 * 5, rel=1e-3)
    assert figures["m7_hi_uav"] == pytest.approx(figures["nkt7_hi_nsv"] / 20 * 19, rel=1e-3)
    assert figures["icopy_mid_ua"] == pytest.approx(12, rel=1e-9)
    assert figures["m_min_uav"] <= figures["m0_lo_uav"] <= figures["m_max_uav"]
    spread = (figures["m_max_uav"] - figures["m_min_uav"]) / (figures["m_max_uav"] + figures["m_min_uav"])
    assert figures["m_flat_pct"] == pytest.approx(100 * spread, rel=1e-9)


def test_m_needs_a_copy_out_of_the_line():
    periods = curve()
    copies = {key: 10e-6 for key in periods}
    flat = dline.summarize(periods, copies)
    assert "m3_mid_uav" in flat and "m3_mid_uav" not in dline.summarize(periods)
    key = (3, dline.VMID)
    with pytest.raises(dline.DlineError, match="ICOPY"):
        dline.summarize(periods, {**copies, key: -30e-6})
    missing = {other: value for other, value in copies.items() if other != key}
    with pytest.raises(dline.DlineError):
        dline.summarize(periods, missing)


def test_mean_current_over_whole_cycles():
    time, value = clock(1e-9)
    ripple = 10e-6 + 4e-6 * np.sin(2 * np.pi * (time - 0.4e-9) / 1e-9)
    assert dline.mean_current(time, value, ripple, 1.8) == pytest.approx(10e-6, rel=1e-3)
    with pytest.raises(dline.TooFewCycles):
        dline.mean_current(*clock(1e-9, cycles=5), np.full(clock(1e-9, cycles=5)[0].size, 1e-5), 1.8)


# ----------------------------------------------------------------------------
# Slope at VMID
# ----------------------------------------------------------------------------

def test_quartic_slope_of_a_quartic():
    voltages = [0.525, 0.575, 0.9, 1.225, 1.275]
    for sign in (1, -1):
        periods = [5e-9 + sign * (1e-9 * (v - 0.9) - 2e-9 * (v - 0.9) ** 2 + 3e-9 * (v - 0.9) ** 4)
                   for v in voltages]
        assert dline.quartic_slope(voltages, periods, 0.9) == pytest.approx(sign * 1e-9, rel=1e-9)
        assert dline.quartic_slope(voltages, periods, 1.0) == pytest.approx(
            sign * (1e-9 - 4e-10 + 12e-9 * 0.1 ** 3), rel=1e-9)


def test_quartic_slope_needs_five_distinct_finite_points():
    voltages = [0.525, 0.575, 0.9, 1.225, 1.275]
    periods = [8e-9, 7.5e-9, 5e-9, 3.6e-9, 3.5e-9]
    with pytest.raises(dline.DlineError, match="five"):
        dline.quartic_slope(voltages[:4], periods[:4], 0.9)
    with pytest.raises(dline.DlineError, match="distinct"):
        dline.quartic_slope([0.525, 0.525, 0.9, 1.225, 1.275], periods, 0.9)
    for bad in (float("nan"), 0.0, -5e-9):
        with pytest.raises(dline.DlineError, match="finite"):
            dline.quartic_slope(voltages, periods[:2] + [bad] + periods[3:], 0.9)


def affine_curves():
    """Each band's period a scale and an offset of one curve that bends sharply."""
    def shape(vctrl):
        return 1e-9 / (vctrl - 0.25)
    scales = {band: 1.25 ** -band for band in dline.BANDS}
    offsets = {band: 0.2e-9 * (1 + 0.1 * band) for band in dline.BANDS}
    periods = {(band, vctrl): scales[band] * shape(vctrl) + offsets[band] for band, vctrl in dline.points()}
    central = (shape(dline.VMID - dline.STEP) - shape(dline.VMID + dline.STEP)) / (2 * dline.STEP)
    return periods, {band: scales[band] * central for band in dline.BANDS}


def test_slope_at_vmid_is_the_quartic_scaled_by_the_sizing_band():
    periods, expected = affine_curves()
    figures = dline.summarize(periods)
    for band in dline.BANDS:
        assert figures[f"kt{band}_mid_psv"] == pytest.approx(1e12 * expected[band], rel=1e-6)
    # the quartic alone is far off here, so the scaling is what the test checks
    alone = -dline.quartic_slope(*dline.five_points(periods, 0), dline.VMID)
    assert abs(alone / expected[0] - 1) > 0.05
    relative = expected[6] / periods[(6, dline.VMID)]
    assert figures["nkt6_mid_nsv"] == pytest.approx(20 * relative, rel=1e-6)


def test_slope_at_vmid_without_the_sizing_band_pair_fails():
    periods, _ = affine_curves()
    del periods[(dline.SIZING_BAND, round(dline.VMID + dline.STEP, 4))]
    with pytest.raises(dline.DlineError):
        dline.mid_slope(periods, 2)
    periods, _ = affine_curves()
    below = (dline.SIZING_BAND, round(dline.VMID - dline.STEP, 4))
    above = (dline.SIZING_BAND, round(dline.VMID + dline.STEP, 4))
    periods[below], periods[above] = periods[above], periods[below]
    with pytest.raises(dline.DlineError, match="not faster"):
        dline.mid_slope(periods, 2)
    periods, _ = affine_curves()
    periods[(2, dline.VMID)] = float("inf")
    with pytest.raises(dline.DlineError, match="finite"):
        dline.summarize(periods)
