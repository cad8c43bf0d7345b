# ----------------------------------------------------------------------------
# test_spice.py    header reading of the bench runner
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from kaitrim import spice


def header(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def test_preamble_takes_klu(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd A B\n.ends\n")
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.8"), ("TEMP", "25"),
                        ("HEADER", str(header(tmp_path, "* tt\n"))), ("NETLIST", str(netlist)),
                        ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    text = spice.preamble("a deck")
    assert text.startswith("* a deck\n")
    assert ".option method=trap klu" in text


def test_cpu_minutes_counts_a_waited_child():
    # a child that spins for about 0.6 s of CPU must add at least 0.5 s, and
    # not ten times that, to the figure
    import subprocess
    import sys
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c",
                    "import time\nend = time.process_time() + 0.6\n"
                    "while time.process_time() < end: pass"], check=True)
    added = (spice.cpu_minutes() - before) * 60
    assert 0.5 < added < 6


def stop_of(line):
    fields = line.split()
    assert fields[0] == "tran" and fields[3] == "0"
    return float(fields[2]), float(fields[4])


def test_tran_stop_off_the_step_grid():
    # 25.6 ns at 20 ps steps is on the grid and failed in ngspice
    stop, largest = stop_of(spice.tran(5e-12, 25.6e-9, 2e-11))
    assert largest == 2e-11
    assert stop == pytest.approx(25.61e-9, abs=1e-16)


def test_tran_stop_never_earlier_nor_a_step_later():
    for wanted, largest in ((25.6e-9, 2e-11), (30.28e-9, 1.81e-11), (18.4e-9, 1.39e-11), (1e-9, 3e-10)):
        stop, step = stop_of(spice.tran(5e-12, wanted, largest))
        assert wanted <= stop < wanted + step
        assert (stop / step) % 1 == pytest.approx(0.5, abs=1e-6)


def test_tran_rounds_the_step_as_written():
    stop, step = stop_of(spice.tran(5e-12, 10e-9, 1.2345e-11))
    assert step == 1.23e-11
    assert (stop / step) % 1 == pytest.approx(0.5, abs=1e-6)


def test_tran_stop_off_a_grid_through_origin():
    # a grid from half a step after 2.05 ns, as a ring after its last breakpoint
    origin = 2.05e-9 + 0.5 * 1.25e-11
    for wanted in (15.1e-9, 15.14375e-9, 20.8e-9):
        stop, step = stop_of(spice.tran(5e-12, wanted, 1.25e-11, origin))
        assert wanted <= stop < wanted + step
        assert ((stop - origin) / step) % 1 == pytest.approx(0.5, abs=1e-6)
        steps = (stop - 2.05e-9) / step
        assert steps == pytest.approx(round(steps), abs=1e-6)
    assert spice.tran(5e-12, 25.6e-9, 2e-11, 0.0) == spice.tran(5e-12, 25.6e-9, 2e-11)


@pytest.mark.parametrize("times", [(0, 1e-9, 1e-11), (5e-12, -1e-9, 1e-11), (5e-12, 1e-9, 0),
                                   (5e-12, 1e-9, 1e-11, 2e-9), (5e-12, 1e-9, 1e-11, -1e-12)])
def test_tran_refuses_times_not_positive(times):
    with pytest.raises(spice.SimulationError):
        spice.tran(*times)


# ----------------------------------------------------------------------------
# Stepped clock
# ----------------------------------------------------------------------------

def pwl_rises(text):
    points = re.search(r"PWL\((.*)\)", text).group(1).split()
    times = [float(value) for value in points[0::2]]
    levels = points[1::2]
    return [times[index - 1] for index in range(1, len(times)) if levels[index - 1] == "0" and levels[index] != "0"]


def test_stepped_clock_moves_every_edge_from_the_step_on():
    text = spice.stepped_clock_driver("ref", "REF", 20e-9, 5e-9, 6, step_at=3, step=300e-12)
    rises = np.array(pwl_rises(text))
    expected = 5e-9 + 20e-9 * np.arange(6) + np.where(np.arange(6) >= 3, 300e-12, 0.0)
    assert rises == pytest.approx(expected, abs=1e-15)
    assert "R" + "ref ref_src ref_in 50" in text


def test_unstepped_clock_is_periodic():
    rises = np.diff(pwl_rises(spice.stepped_clock_driver("ref", "REF", 20e-9, 5e-9, 4)))
    assert rises == pytest.approx([20e-9] * 3, abs=1e-15)


@pytest.mark.parametrize("arguments", [dict(step_at=0, step=1e-10), dict(step_at=6, step=1e-10),
                                       dict(step_at=2, step=11e-9)])
def test_stepped_clock_refuses_steps_it_cannot_draw(arguments):
    with pytest.raises(spice.SimulationError):
        spice.stepped_clock_driver("ref", "REF", 20e-9, 5e-9, 6, **arguments)


# ----------------------------------------------------------------------------
# Errors in the log
# ----------------------------------------------------------------------------

ABANDONED_STEP = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping

Error: -8.38939e+154, 2 out of range for ^
    in line b.xk.xbias.xr2.x0.brbody

Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


def test_error_in_an_abandoned_step_is_left_out():
    assert spice.log_error(ABANDONED_STEP) is None


def test_error_in_a_step_that_did_not_fail_counts():
    text = ABANDONED_STEP.replace("Warning: True gmin stepping failed\n", "")
    assert "out of range" in spice.log_error(text)


def test_error_outside_any_step_counts_in_either_order():
    late = ABANDONED_STEP + "Error: no such vector v(out)\n"
    early = "Error: no such vector v(out)\n" + ABANDONED_STEP
    assert "no such vector" in spice.log_error(late)
    assert "no such vector" in spice.log_error(early)


def test_clean_log_has_no_error():
    assert spice.log_error("Note: Source stepping completed\nNo. of Data Rows : 998\n") is None
