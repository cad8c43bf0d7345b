# ----------------------------------------------------------------------------
# benchscript.py    a bench script loaded as a module, for its tests
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    """benches/NAME.py as a module named NAME_bench, its main not run."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
