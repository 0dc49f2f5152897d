import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_layouts  # noqa: E402
import rules  # noqa: E402


@pytest.mark.parametrize("case", sorted(rule_layouts.CASES))
def test_each_rule_is_found(case, tmp_path):
    path = rule_layouts.write(case, tmp_path)
    _, faults = rules.check(str(path))
    found = sorted({fault.split(":")[0] for fault in faults})
    assert found == rule_layouts.CASES[case][1]


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(Exception):
        rules.check(str(tmp_path / "none.gds"))
