# ----------------------------------------------------------------------------
# test_modelrun.py    detector errors read from a MANUAL model run
# ----------------------------------------------------------------------------

import pytest

from kaitrim import modelrun


def write(tmp_path, lines):
    path = tmp_path / "manual.log"
    path.write_text("\n".join(["# cycle released vctrl phase_err", *lines, "mark end 9"]) + "\n")
    return path


def test_errors_start_at_the_edge_after_the_release(tmp_path):
    path = write(tmp_path, [
        "1 0 9.0e-01 nan",
        "2 0 9.0e-01 -2.0e-10",
        "3 1 9.0e-01 -1.9e-10",
        "4 1 9.1e-01 -1.2e-10",
        "5 1 9.2e-01 -7.0e-11",
    ])
    errors, vctrl = modelrun.released_errors(path)
    assert list(errors) == pytest.approx([-1.2e-10, -7.0e-11])
    assert vctrl == pytest.approx(0.92)


def test_missing_garbled_or_never_released_logs_fail(tmp_path):
    with pytest.raises(modelrun.ModelRunError):
        modelrun.released_errors(tmp_path / "absent.log")
    with pytest.raises(modelrun.ModelRunError):
        modelrun.released_errors(write(tmp_path, ["1 0 0.9", "2 0 0.9 nan"]))
    with pytest.raises(modelrun.ModelRunError):
        modelrun.released_errors(write(tmp_path, ["1 0 0.9 x", "2 1 0.9 1e-10"]))
    with pytest.raises(modelrun.ModelRunError):
        modelrun.released_errors(write(tmp_path, ["1 0 0.9 nan", "2 0 0.9 1e-10"]))
    with pytest.raises(modelrun.ModelRunError):
        modelrun.released_errors(write(tmp_path, ["1 1 0.9 nan", "2 1 0.9 nan"]))
