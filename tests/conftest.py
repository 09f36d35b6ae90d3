import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def scratch():
    path = ROOT / "build" / "tests"
    path.mkdir(parents=True, exist_ok=True)
    return path
