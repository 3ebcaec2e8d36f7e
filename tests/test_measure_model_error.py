# ----------------------------------------------------------------------------
# test_measure_model_error.py  transistor against model phase errors
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

STEP = 100e-12


def test_known_answer():
    transistor = np.array([100e-12, 60e-12, 30e-12, 10e-12])
    model = np.array([100e-12, 52e-12, 33e-12, 10e-12])
    assert measure.model_error_pct(transistor, model, STEP) == pytest.approx(8.0, rel=1e-9)


def test_both_orders_and_signs():
    transistor = np.array([100e-12, 40e-12, -5e-12])
    model = np.array([100e-12, 55e-12, -2e-12])
    forward = measure.model_error_pct(transistor, model, STEP)
    backward = measure.model_error_pct(model, transistor, STEP)
    assert forward == pytest.approx(15.0, rel=1e-9)
    assert backward == pytest.approx(15.0, rel=1e-9)
    assert measure.model_error_pct(transistor, model, -STEP) == pytest.approx(15.0, rel=1e-9)


def test_worst_edge_anywhere():
    transistor = np.zeros(30)
    model = np.zeros(30)
    model[-1] = 3e-12
    model[4] = -21e-12
    assert measure.model_error_pct(transistor, model, STEP) == pytest.approx(21.0, rel=1e-9)


def test_identical_series_agree():
    errors = np.linspace(100e-12, 0, 20)
    assert measure.model_error_pct(errors, errors, STEP) == 0.0


@pytest.mark.parametrize("transistor, model", [
    (np.zeros(10), np.zeros(9)),
    (np.zeros(0), np.zeros(0)),
    (np.zeros(5), np.array([0, 0, np.nan, 0, 0])),
    (np.zeros((2, 3)), np.zeros((2, 3))),
])
def test_mismatched_empty_or_garbled_fail(transistor, model):
    with pytest.raises(MeasureError):
        measure.model_error_pct(transistor, model, STEP)


@pytest.mark.parametrize("step", [0.0, float("nan"), float("inf")])
def test_bad_step_fails(step):
    with pytest.raises(MeasureError):
        measure.model_error_pct(np.zeros(3), np.zeros(3), step)
