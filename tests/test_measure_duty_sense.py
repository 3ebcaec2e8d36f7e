# ----------------------------------------------------------------------------
# test_measure_duty_sense.py  ripple measurement on known waveforms
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure
from model.measure import MeasureError

PERIOD = 250e-12


def triangle(peak_to_peak, slope=0.0, cycles=10, step=1e-12):
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    phase = (time / PERIOD + 0.25) % 1.0
    shape = np.where(phase < 0.5, phase * 2, 2 - phase * 2) - 0.5
    return time, 0.3 + peak_to_peak * shape + slope * time


def test_triangle_known_answer():
    time, value = triangle(4e-3)
    assert measure.ripple(time, value, PERIOD, 1e-9, 2e-9) == pytest.approx(4e-3, rel=0.02)


def test_slope_is_not_ripple():
    time, value = triangle(2e-3, slope=5e6)
    assert measure.ripple(time, value, PERIOD, 0.5e-9, 2.0e-9) == pytest.approx(2e-3, rel=0.02)


def test_worst_period_wins_in_both_orders():
    time, small = triangle(1e-3)
    _, large = triangle(3e-3)
    late = np.where(time < 1.25e-9, small, large)
    early = np.where(time < 1.25e-9, large, small)
    for value in (late, early):
        assert measure.ripple(time, value, PERIOD, 0.25e-9, 2.25e-9) == pytest.approx(3e-3, rel=0.02)


def test_window_shorter_than_period_fails():
    time, value = triangle(1e-3)
    with pytest.raises(MeasureError):
        measure.ripple(time, value, PERIOD, 1e-9, 1.1e-9)


def test_window_outside_waveform_fails():
    time, value = triangle(1e-3)
    with pytest.raises(MeasureError):
        measure.ripple(time, value, PERIOD, 2e-9, 4e-9)


def test_coarse_waveform_fails():
    time, value = triangle(1e-3, step=100e-12)
    with pytest.raises(MeasureError):
        measure.ripple(time, value, PERIOD, 0.5e-9, 1.5e-9)


def test_garbled_waveform_fails():
    time, value = triangle(1e-3)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        measure.ripple(time, value, PERIOD, 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        measure.ripple([], [], PERIOD, 0, 1e-9)
