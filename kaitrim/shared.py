# ----------------------------------------------------------------------------
# shared.py    one result for benches with the same inputs
# ----------------------------------------------------------------------------

import fcntl
import hashlib
import os
import shutil
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
STORE = ROOT / "build" / "shared"
DONE  = "done"


class SharedError(RuntimeError):
    pass


def digest(inputs):
    """SHA-256 of a sequence of texts, bytes and files, each framed by its length."""
    hasher = hashlib.sha256()
    for item in inputs:
        if isinstance(item, Path):
            try:
                data = item.read_bytes()
            except OSError as error:
                raise SharedError(f"cannot read {item}: {error.strerror}") from None
        elif isinstance(item, bytes):
            data = item
        elif isinstance(item, str):
            data = item.encode()
        else:
            raise SharedError(f"an input must be a path, text or bytes, not {type(item).__name__}")
        hasher.update(len(data).to_bytes(8, "little"))
        hasher.update(data)
    return hasher.hexdigest()


def once(name, inputs, make, store=None):
    """The folder in which make(folder) ran for these inputs.

    The first caller runs make under an exclusive lock, and every later caller
    with the same inputs, in this or another process, waits for it and gets the
    same folder. A make that raises leaves nothing behind, so the next caller
    runs it again."""
    store = Path(store) if store is not None else STORE
    store.mkdir(parents=True, exist_ok=True)
    folder = store / f"{name}-{digest(inputs)[:20]}"
    with open(folder.with_name(folder.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (folder / DONE).exists():
            return folder

        # a folder without its mark is what a killed or failed caller left
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir()
        try:
            make(folder)
        except BaseException:
            shutil.rmtree(folder, ignore_errors=True)
            raise
        (folder / DONE).write_text(f"made by process {os.getpid()}\n")
        return folder
