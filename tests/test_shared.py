# ----------------------------------------------------------------------------
# test_shared.py    one result for callers with the same inputs
# ----------------------------------------------------------------------------

import multiprocessing
import time

import pytest

from kaitrim import shared


def counting(calls):
    def make(folder):
        calls.append(folder)
        (folder / "result.txt").write_text(f"{len(calls)}\n")
    return make


def test_same_inputs_make_once(tmp_path):
    calls = []
    first = shared.once("fit", ["tt", b"netlist"], counting(calls), tmp_path)
    second = shared.once("fit", ["tt", b"netlist"], counting(calls), tmp_path)
    assert first == second
    assert len(calls) == 1
    assert (first / "result.txt").read_text() == "1\n"


def test_other_inputs_make_again(tmp_path):
    calls = []
    first = shared.once("fit", ["tt", b"netlist"], counting(calls), tmp_path)
    second = shared.once("fit", ["ss", b"netlist"], counting(calls), tmp_path)
    third = shared.once("fit", ["tt", b"netlist with a slip"], counting(calls), tmp_path)
    assert len({first, second, third}) == 3
    assert len(calls) == 3


def test_file_inputs_are_read(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(".subckt a\n.ends\n")
    calls = []
    first = shared.once("fit", [source], counting(calls), tmp_path / "store")
    source.write_text(".subckt b\n.ends\n")
    second = shared.once("fit", [source], counting(calls), tmp_path / "store")
    assert first != second
    assert len(calls) == 2


def test_framing_tells_split_inputs_apart():
    assert shared.digest(["ab", "c"]) != shared.digest(["a", "bc"])


def test_missing_file_or_other_input_fails(tmp_path):
    with pytest.raises(shared.SharedError):
        shared.once("fit", [tmp_path / "absent.spice"], counting([]), tmp_path)
    with pytest.raises(shared.SharedError):
        shared.once("fit", [1.8], counting([]), tmp_path)


def test_a_failed_make_leaves_nothing_and_runs_again(tmp_path):
    def failing(folder):
        (folder / "half.txt").write_text("partial\n")
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        shared.once("fit", ["tt"], failing, tmp_path)
    assert not any(path.is_dir() for path in tmp_path.iterdir())
    calls = []
    folder = shared.once("fit", ["tt"], counting(calls), tmp_path)
    assert len(calls) == 1
    assert not (folder / "half.txt").exists()


def test_a_folder_left_without_its_mark_is_made_again(tmp_path):
    calls = []
    folder = shared.once("fit", ["tt"], counting(calls), tmp_path)
    (folder / shared.DONE).unlink()
    again = shared.once("fit", ["tt"], counting(calls), tmp_path)
    assert again == folder
    assert len(calls) == 2


def slow_make(folder):
    time.sleep(0.5)
    with open(folder.parent / "makes.txt", "a") as log:
        log.write("made\n")


def caller(store):
    shared.once("fit", ["tt"], slow_make, store)


def test_concurrent_callers_wait_for_one_make(tmp_path):
    workers = [multiprocessing.Process(target=caller, args=(tmp_path,)) for _ in range(3)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(timeout=30)
    assert all(worker.exitcode == 0 for worker in workers)
    assert (tmp_path / "makes.txt").read_text() == "made\n"
