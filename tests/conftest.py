# Shared test setup

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Put the package on the path so that a bare pytest run finds it
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return Path(__file__).resolve().parent / "cases"
