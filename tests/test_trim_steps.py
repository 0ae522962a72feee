import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import steps  # noqa: E402
from trim.procedure import TrimError  # noqa: E402


def test_least_stable_capacitance():
    grid = steps.GRID_FF
    assert steps.least_stable([False, False] + [True] * (len(grid) - 2)) == grid[2]
    assert steps.least_stable([False, True, False] + [True] * (len(grid) - 3)) == grid[3]
    assert steps.least_stable([True] * (len(grid) - 1) + [False]) is None


def test_held_code_by_the_trim_rule():
    assert steps.held_code(10.0) == 2
    assert steps.held_code(10.5) == 3
    assert steps.held_code(2.0) == 1
    with pytest.raises(TrimError):
        steps.held_code(76.0)
