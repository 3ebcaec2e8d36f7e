# ----------------------------------------------------------------------------
# test_divider_counts.py  edge counting of the divider bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
from model import measure  # noqa: E402

FREQUENCY = 4.5e9


def divided(ratio, periods, offset=30e-12):
    edges = divider.input_edges(np.array([0.0, (ratio * periods + 3) / FREQUENCY]), FREQUENCY)
    return edges, edges[::ratio][: periods + 1] + offset


def test_counts_between_known_answer():
    edges, marks = divided(18, 5)
    assert divider.counts_between(edges, marks) == [18] * 5


def test_right_ratio_passes():
    edges, marks = divided(17, 6)
    assert divider.check_counts("n17", marks, edges, 17, 1, 4)


def test_swallow_lost_is_caught():
    edges, marks = divided(16, 6)
    assert not divider.check_counts("n18", marks, edges, 18, 1, 4)
    edges, marks = divided(18, 6)
    assert not divider.check_counts("n16", marks, edges, 16, 1, 4)


def test_one_period_wrong_is_caught():
    edges, marks = divided(15, 6)
    marks = marks.copy()
    marks[3] += 1 / FREQUENCY
    assert not divider.check_counts("n15", marks, edges, 15, 1, 4)


def test_too_few_periods_is_a_miss():
    edges, marks = divided(14, 3)
    assert not divider.check_counts("n14", marks, edges, 14, 1, 4)


def test_stopped_output_fails():
    edges, _ = divided(14, 6)
    with pytest.raises(measure.MeasureError):
        divider.check_counts("n14", np.array([]), edges, 14, 1, 4)
    with pytest.raises(measure.MeasureError):
        divider.check_counts("n14", np.array([1e-9]), edges, 14, 1, 4)
