# Shared test setup

import importlib.util
import os
import sys
from pathlib import Path

import pytest

# Keep numpy on one thread because the cores are shared with simulations
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def load_module(path):
    """A script of the project, imported from its file."""
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def synth():
    return load_module(CASES / "make_cases.py")


@pytest.fixture(scope="session")
def record():
    return load_module(ROOT / "scripts" / "numerical_error.py")


@pytest.fixture(scope="session")
def sensitivities():
    return load_module(ROOT / "scripts" / "sensitivities.py")


@pytest.fixture(scope="session")
def cases():
    return CASES
