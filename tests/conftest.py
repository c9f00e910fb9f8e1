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


# A small sizing record for the integrator
RECORD = """
[pair]
finger_w_um = 3.5
l_um = 1.0

[cint]
side_um = 4.5
"""


@pytest.fixture
def record(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(RECORD)
    return path
