# ----------------------------------------------------------------------------
# test_divider.py    duty measures and the divider's planted fault
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kaitrim import divider

ROOT = Path(__file__).resolve().parents[1]


def clock(highs, period, rise=20e-12, step=2e-12, delay=0.1e-9):
    """Trapezoid clock whose k-th cycle is high for highs[k] of the period."""
    time = np.arange(0, delay + (len(highs) + 0.5) * period, step)
    value = np.zeros_like(time)
    for index, high in enumerate(highs):
        start = delay + index * period
        up = np.clip((time - start) / rise, 0, 1)
        down = np.clip((time - start - high * period) / rise, 0, 1)
        value = np.maximum(value, np.where(time < start + high * period, up, 1 - down))
    return time, value


# ----------------------------------------------------------------------------
# Output duty
# ----------------------------------------------------------------------------

def test_worst_output_cycle_is_found_in_either_order():
    period = 3 * 1.25e-9
    for highs, expected in (([0.50, 0.515, 0.49], 51.5), ([0.515, 0.49, 0.50], 51.5),
                            ([0.50, 0.52, 0.475], 47.5), ([0.475, 0.52, 0.50], 47.5)):
        time, value = clock(highs + [0.5], period)
        worst = divider.worst_duty_pct(time, value, 0.5, 0.0, period)
        assert worst == pytest.approx(expected, abs=0.05)


def test_low_duty_is_not_read_as_high():
    period = 5 * 1.25e-9
    time, value = clock([0.4] * 5, period)
    assert divider.worst_duty_pct(time, value, 0.5, 0.0, period) == pytest.approx(40.0, abs=0.05)


def test_wrong_division_ratio_fails():
    time, value = clock([0.5] * 6, 3 * 1.25e-9)
    with pytest.raises(divider.MeasureError):
        divider.worst_duty_pct(time, value, 0.5, 0.0, 5 * 1.25e-9)
    with pytest.raises(divider.MeasureError):
        divider.worst_duty_pct(time, value, 0.5, 0.0, 1.5 * 1.25e-9)


def test_too_few_or_no_output_cycles_fail():
    time, value = clock([0.5, 0.5], 3.75e-9)
    with pytest.raises(divider.MeasureError):
        divider.worst_duty_pct(time, value, 0.5, 0.0, 3.75e-9, cycles=3)
    flat = np.zeros_like(time)
    with pytest.raises(divider.MeasureError):
        divider.worst_duty_pct(time, flat, 0.5, 0.0, 3.75e-9)


# ----------------------------------------------------------------------------
# Input duty and its settling
# ----------------------------------------------------------------------------

def test_input_duty_tells_47_from_53():
    for duty in (0.47, 0.53):
        time, value = clock([duty] * 8, 1.25e-9)
        assert divider.mean_duty_pct(time, value, 0.5, 0.0) == pytest.approx(duty * 100, abs=0.05)


def test_settle_moves_the_source_the_right_way():
    calls = []

    def pin(source):
        calls.append(source)
        return source - 1.3

    source, seen = divider.settle_duty(pin, 47.0)
    assert source == pytest.approx(48.3)
    assert seen == pytest.approx(47.0)
    assert len(calls) == 2


def test_settle_passes_results_through_and_is_count_limited():
    source, (seen, payload) = divider.settle_duty(lambda duty: (duty + 0.05, "table"), 53.0)
    assert payload == "table" and seen == pytest.approx(53.05)
    calls = []
    with pytest.raises(divider.MeasureError):
        divider.settle_duty(lambda duty: calls.append(duty) or 50.0, 47.0, steps=3)
    assert len(calls) == 3


def test_each_source_settles_on_its_own():
    offsets = [0.85, -0.4]
    sources, pins, payload = divider.settle_duties(
        lambda duties: ([duty - offset for duty, offset in zip(duties, offsets)], "table"), 47.0, 2)
    assert sources == pytest.approx([47.85, 46.6])
    assert pins == pytest.approx([47.0, 47.0])
    assert payload == "table"


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

def test_input_buffer_fault_applies_and_removes_the_buffer(tmp_path):
    for folder, name in (("cells", "odd_divider.sch"), ("layout", "odd_divider.tcl")):
        (tmp_path / folder).mkdir()
        shutil.copy(ROOT / folder / name, tmp_path / folder)
    fault = ROOT / "tests/faults/divider_input_buffer.patch"
    assert "deliberate test bug" in fault.read_text().splitlines()[0]
    subprocess.run(["patch", "-p1", "-s", "-i", str(fault)], cwd=tmp_path, check=True)
    text = (tmp_path / "cells/odd_divider.sch").read_text()
    assert "name=XB" not in text and "name=XD" not in text and "lab=CB}" not in text
    layout = (tmp_path / "layout/odd_divider.tcl").read_text()
    assert " XB" not in layout and " XD" not in layout and "via2 37.96 0.45" in layout
    assert text.count("lab=CKI}") == (ROOT / "cells/odd_divider.sch").read_text().count("lab=CKI}") + 2
