import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))


@pytest.fixture(scope="session")
def cases():
    """The synthetic raw files, written afresh by their generator for each run."""
    import make_cases

    make_cases.main()
    return make_cases
