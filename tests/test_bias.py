# ----------------------------------------------------------------------------
# test_bias.py    bias settling and averages on known signals
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kaitrim import bias as measure
from kaitrim import waves


def load_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "bias.py"
    spec = importlib.util.spec_from_file_location("bias_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def exponential(time, start, final, tau):
    """Zero before start, then final * (1 - exp(-t / tau))."""
    after = np.clip(time - start, 0, None)
    return np.where(time > start, final * (1 - np.exp(-after / tau)), 0.0)


# ----------------------------------------------------------------------------
# Helpers of kaitrim.bias
# ----------------------------------------------------------------------------

def test_settle_of_an_exponential():
    time = np.arange(0, 500e-9, 0.05e-9)
    value = exponential(time, 50e-9, 10e-6, 20e-9)
    settle = measure.settle_time(time, value, 50e-9, 10e-6)
    assert settle == pytest.approx(20e-9 * np.log(100), rel=0.01)


def test_settle_counts_a_late_overshoot():
    time = np.arange(0, 500e-9, 0.05e-9)
    value = exponential(time, 50e-9, 10e-6, 5e-9)
    value = np.where((time > 150e-9) & (time < 160e-9), 10.5e-6, value)
    settle = measure.settle_time(time, value, 50e-9, 10e-6)
    assert settle == pytest.approx(110e-9, abs=0.2e-9)


def test_settle_fails_when_never_settled_or_final_is_not_positive():
    time = np.arange(0, 100e-9, 0.1e-9)
    ramp = time * 1e-4
    with pytest.raises(measure.BiasError):
        measure.settle_time(time, ramp, 10e-9, ramp[-1] * 2)
    with pytest.raises(measure.BiasError):
        measure.settle_time(time, ramp, 10e-9, 0.0)


# ----------------------------------------------------------------------------
# Bench figures from a synthetic table
# ----------------------------------------------------------------------------

def synthetic_table(bench, iref=10.4e-6, ifloor=9.7e-6, tau=15e-9):
    time = np.arange(0, bench.STOP, 0.1e-9)
    enable = bench.ENABLE_AT + 0.2e-9
    return {
        "time": time,
        "v(en)": np.where(time > enable, 1.8, 0.0),
        "i(vsenseref)": exponential(time, enable, iref, tau),
        "i(vsensefloor)": exponential(time, enable, ifloor, tau),
        "v(vmid)": exponential(time, enable, 0.9, 5e-9),
        "v(vhi)": exponential(time, enable, 1.25, 5e-9),
        "v(vlo)": exponential(time, enable, 0.55, 5e-9),
        "i(vdd)": -(exponential(time, enable, 50e-6, tau) + 1e-10),
    }


def test_bench_figures_of_known_signals():
    bench = load_bench()
    results = bench.figures(synthetic_table(bench), 1.8)
    assert results["iref_ua"] == pytest.approx(10.4, abs=0.01)
    assert results["ifloor_ua"] == pytest.approx(9.7, abs=0.01)
    assert results["vmid_v"] == pytest.approx(0.9, abs=1e-3)
    assert results["vhi_v"] == pytest.approx(1.25, abs=1e-3)
    assert results["vlo_v"] == pytest.approx(0.55, abs=1e-3)
    assert results["settle_ns"] == pytest.approx(15 * np.log(100), rel=0.02)
    assert results["power_uw"] == pytest.approx(90, abs=0.1)
    assert results["off_na"] == pytest.approx(0.1, abs=0.01)


def test_bench_keeps_iref_and_ifloor_apart():
    bench = load_bench()
    results = bench.figures(synthetic_table(bench, iref=9.7e-6, ifloor=10.4e-6), 1.8)
    assert results["iref_ua"] == pytest.approx(9.7, abs=0.01)
    assert results["ifloor_ua"] == pytest.approx(10.4, abs=0.01)


def test_bench_fails_without_enable_or_vector():
    bench = load_bench()
    table = synthetic_table(bench)
    table["v(en)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.BiasError):
        bench.figures(table, 1.8)
    table = synthetic_table(bench)
    del table["i(vsensefloor)"]
    with pytest.raises(waves.WaveError):
        bench.figures(table, 1.8)
