import importlib.util
import os
from pathlib import Path

# one BLAS thread each, here and in the post subprocesses
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
import pytest

from cutloss import measure as measure_module
from cutloss.post import measure

CASES = Path(__file__).resolve().parent / "cases"


def load_generator():
    spec = importlib.util.spec_from_file_location("generate", CASES / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def generator():
    return load_generator()


@pytest.fixture
def figures():
    """Figures of a bench on one case folder, as a dict."""

    def run(bench, case, **env):
        return dict(measure(bench, CASES / case, {key: str(value) for key, value in env.items()}))

    return run


@pytest.fixture
def swapped_edges(monkeypatch):
    """Every edge search looks for the opposite direction."""
    original = measure_module.crossings
    monkeypatch.setattr(measure_module, "crossings",
                        lambda time, values, level, rising: original(time, values, level, not rising))


def ideal_loop_bits(values):
    """Bits of an ideal first-order loop (v += x - s, s = sign v), starting from v = 0 and s = +1."""
    state, feedback = 0.0, 1.0
    bits = np.empty(len(values), dtype=np.int8)
    for index, x in enumerate(values):
        state += x - feedback
        feedback = 1.0 if state > 0 else -1.0
        bits[index] = feedback > 0
    return bits
