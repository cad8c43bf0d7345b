# ----------------------------------------------------------------------------
# test_r2_ring.py    VCTRL search and ring figures on known signals
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kaitrim import waves

SPEC = importlib.util.spec_from_file_location("r2_ring", Path(__file__).resolve().parents[1] / "benches" / "r2_ring.py")
r2 = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(r2)

STEP = 2e-12


def clock(time, edges_high, edges_low):
    """Logic level 0/1.8 from sorted rise and fall times, with 20 ps ramps."""
    value = np.zeros_like(time)
    for rise in edges_high:
        value += 1.8 * np.clip((time - rise) / 20e-12, 0, 1)
    for fall in edges_low:
        value -= 1.8 * np.clip((time - fall) / 20e-12, 0, 1)
    return value


def ring_table(period, runt_at=None, stop=70e-9, missed=(), held=(), stall_at=None, leads=None):
    """OUT at period with one SELREQ every 16 rises, REF at 50 MHz from 25 ns.

    The select latch sets 0.5 ns before each REF rise and the REF leg's enable
    follows it, except for the REF rises whose index is in missed (no set) or in
    held (enable 0.3 ns after REF). leads gives other enable leads by index.
    From stall_at OUT stays high."""
    time = np.arange(0, stop, STEP)
    rises = np.arange(25e-9, stop, period)
    falls = rises + period / 2
    marks = falls[15::16]
    if runt_at is not None:
        rises = np.sort(np.append(rises, falls[runt_at] + 60e-12))
        falls = np.sort(np.append(falls, falls[runt_at] + 120e-12))
    if stall_at is not None:
        rises, falls = rises[rises < stall_at], falls[falls < stall_at]
        falls = falls[falls > rises[0]][: rises.size - 1]
    references = np.arange(25e-9, stop, 20e-9)
    latch = [r - 0.5e-9 for k, r in enumerate(references) if k not in missed]
    leads = leads or {}
    enable = [r + (0.3e-9 if k in held else -leads.get(k, 0.5e-9)) for k, r in enumerate(references) if k not in missed]
    latch, enable = np.array(latch), np.array(enable)
    return {
        "time": time,
        "v(out)": clock(time, rises, falls),
        "v(selreq)": clock(time, marks, marks + period),
        "v(ref)": clock(time, references, references + 10e-9),
        "v(xmux.sel)": clock(time, enable, latch + 1.2e-9),
        "v(xmux.selb)": 1.8 - clock(time, latch, latch + 1.2e-9),
    }


def test_search_finds_target_within_step_limit():
    calls = []

    def period_of(vctrl):
        calls.append(vctrl)
        return 2.0e-9 - 1.0e-9 * vctrl + 0.2e-9 * vctrl ** 2

    vctrl = r2.search(period_of, 1.275e-9, 0.4, 1.5)
    assert period_of(vctrl) == pytest.approx(1.275e-9, rel=2e-3)
    assert len(calls) <= r2.STEPS + 3


def test_search_tells_slow_from_fast():
    def period_of(vctrl):
        return 2.0e-9 - 1.0e-9 * vctrl

    slow = r2.search(period_of, 1.10 * r2.TARGET, 0.4, 1.5)
    fast = r2.search(period_of, 0.90 * r2.TARGET, 0.4, 1.5)
    assert slow < fast
    assert period_of(slow) == pytest.approx(1.375e-9, rel=2e-3)
    assert period_of(fast) == pytest.approx(1.125e-9, rel=2e-3)


def test_search_outside_range_fails():
    with pytest.raises(r2.RingError):
        r2.search(lambda vctrl: 2.0e-9 - 0.1e-9 * vctrl, 1.25e-9, 0.4, 1.5)


def banded(band, vctrl):
    """Eight bands 1.3x apart, each spanning 1.4x over VCTRL 0.55 to 1.25 V."""
    return 3.0e-9 / 1.3 ** band * (1.4 - 0.4 * (vctrl - 0.55) / 0.7)


def test_band_search_picks_band_around_target():
    assert r2.choose_band(banded, 0.99 * banded(5, 0.9)) == 5
    assert r2.choose_band(banded, 1.01 * banded(3, 0.9)) == 2
    assert r2.choose_band(banded, 1e-12) == 7
    assert r2.choose_band(banded, 1.0) == 0


def test_tune_moves_to_the_neighbour_band():
    # just faster than band 5 reaches at the top of VCTRL, and just slower than at the bottom
    fast = 0.99 * banded(5, 1.25)
    slow = 1.01 * banded(5, 0.55)
    band, vctrl = r2.tune(banded, fast)
    assert band == 6 and banded(band, vctrl) == pytest.approx(fast, rel=2e-3)
    band, vctrl = r2.tune(banded, slow)
    assert band == 4 and banded(band, vctrl) == pytest.approx(slow, rel=2e-3)


def test_bracket_is_the_narrowest_span_around_target():
    known = {0.6: 1.5e-9, 0.8: 1.3e-9, 1.0: 1.1e-9, 1.2: 0.9e-9}
    assert r2.bracket(known, 1.2e-9) == (0.8, 1.0)
    assert r2.bracket(dict(reversed(list(known.items()))), 1.2e-9) == (0.8, 1.0)
    assert r2.bracket(known, 2.0e-9) == (r2.VCTRL_RANGE[0], 0.6)
    assert r2.bracket({}, 1.2e-9) == r2.VCTRL_RANGE


def test_tune_reuses_earlier_runs():
    memo = {}

    def period_of(band, vctrl):
        key = (band, round(vctrl, 5))
        if key not in memo:
            memo[key] = banded(band, vctrl)
        return memo[key]

    def known(band):
        return {vctrl: period for (each, vctrl), period in memo.items() if each == band}

    first = banded(4, 0.9)
    r2.tune(period_of, 1.01 * first, known)
    runs = len(memo)
    band, vctrl = r2.tune(period_of, 1.02 * first, known)
    assert banded(band, vctrl) == pytest.approx(1.02 * first, rel=2e-3)
    assert len(memo) - runs <= 2


def test_free_period_of_known_ring():
    table = ring_table(1.3e-9)
    assert r2.free_period(table, 1.8) == pytest.approx(1.3e-9, rel=1e-4)


def test_closed_figures_count_and_pulse():
    figures = r2.closed_figures(ring_table(1.25e-9), 1.8)
    assert figures["count"] == 16
    assert figures["min_pulse_ps"] == pytest.approx(625, abs=5)
    assert (figures["injected"], figures["held"], figures["withheld"], figures["references"]) == (2, 0, 0, 2)
    assert figures["stalled"] == 0
    assert figures["longest_phase_ps"] == pytest.approx(625, abs=5)
    assert figures["enable_lead_ps"] == pytest.approx(500, abs=5)


def test_enable_lead_is_the_shortest_in_either_order():
    for leads in ({1: 0.12e-9, 2: 0.4e-9}, {1: 0.4e-9, 2: 0.12e-9}):
        figures = r2.closed_figures(ring_table(1.25e-9, leads=leads), 1.8)
        assert figures["enable_lead_ps"] == pytest.approx(120, abs=5)
    figures = r2.closed_figures(ring_table(1.25e-9, held=(1,), leads={2: 0.3e-9}), 1.8)
    assert figures["enable_lead_ps"] == pytest.approx(300, abs=5)
    assert "enable_lead_ps" not in r2.closed_figures(ring_table(1.25e-9, missed=(1, 2)), 1.8)


def test_closed_figures_sort_held_and_withheld_edges():
    figures = r2.closed_figures(ring_table(1.25e-9, missed=(1,), held=(2,)), 1.8)
    assert (figures["injected"], figures["held"], figures["withheld"]) == (0, 1, 1)
    figures = r2.closed_figures(ring_table(1.25e-9, missed=(2,), held=(1,)), 1.8)
    assert (figures["injected"], figures["held"], figures["withheld"]) == (0, 1, 1)
    figures = r2.closed_figures(ring_table(1.25e-9, held=(1,)), 1.8)
    assert (figures["injected"], figures["held"], figures["withheld"]) == (1, 1, 0)


def test_closed_figures_catch_a_runt():
    figures = r2.closed_figures(ring_table(1.25e-9, runt_at=20), 1.8)
    assert figures["count"] == 17
    assert figures["min_pulse_ps"] == pytest.approx(60, abs=10)


def test_closed_figures_catch_a_stall_to_the_end():
    figures = r2.closed_figures(ring_table(1.25e-9, stall_at=52e-9), 1.8)
    assert figures["stalled"] == 1
    assert figures["longest_phase_ps"] > 15000


def test_missing_or_short_input_fails():
    table = ring_table(1.25e-9)
    del table["v(selreq)"]
    with pytest.raises(waves.WaveError):
        r2.closed_figures(table, 1.8)
    short = {key: value[:2000] for key, value in ring_table(1.25e-9).items()}
    with pytest.raises((r2.RingError, waves.WaveError)):
        r2.free_period(short, 1.8)
