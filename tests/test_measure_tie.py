# ----------------------------------------------------------------------------
# test_measure_tie.py  time-interval error on known edge sequences
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure
from model.measure import MeasureError

PERIOD = 250e-12
RIPPLE = 100e6


def modulated_edges(pp, count=161, phase=0.3):
    """Rising edges of a 4 GHz clock whose phase swings by pp at 100 MHz."""
    ideal = 20e-12 + PERIOD * np.arange(count)
    return ideal + 0.5 * pp * np.sin(2 * np.pi * RIPPLE * ideal + phase)


def test_known_modulation():
    # a cosine over whole periods does not tilt the fitted line
    residual = measure.tie(modulated_edges(3e-12, count=160, phase=np.pi / 2))
    assert measure.peak_to_peak(residual) == pytest.approx(3e-12, rel=0.01)


def test_tone_fit_holds_at_any_phase():
    # the line alone reads up to 15% off over four periods, depending on phase
    for phase in np.linspace(0, 2 * np.pi, 7):
        residual = measure.tie(modulated_edges(3e-12, phase=phase), tone=RIPPLE)
        assert measure.peak_to_peak(residual) == pytest.approx(3e-12, rel=0.01)


def test_tone_fit_removes_a_frequency_shift():
    edges = modulated_edges(2e-12, phase=1.0)
    shifted = edges + 1e-3 * (edges - edges[0])
    residual = measure.tie(shifted, tone=RIPPLE)
    assert measure.peak_to_peak(residual) == pytest.approx(2e-12, rel=0.01)


def test_twice_the_modulation_reads_twice():
    small = measure.peak_to_peak(measure.tie(modulated_edges(1e-12), tone=RIPPLE))
    large = measure.peak_to_peak(measure.tie(modulated_edges(2e-12), tone=RIPPLE))
    assert large / small == pytest.approx(2.0, rel=0.01)


def test_constant_period_and_offset_give_zero():
    edges = 7e-12 + 251.3e-12 * np.arange(100)
    assert measure.peak_to_peak(measure.tie(edges)) < 1e-18


def test_difference_of_two_runs():
    with_ripple = modulated_edges(2e-12) + 0.4e-12 * np.arange(161) / 160
    without = 20e-12 + PERIOD * np.arange(161)
    added = measure.tie(with_ripple, tone=RIPPLE) - measure.tie(without, tone=RIPPLE)
    assert measure.peak_to_peak(added) == pytest.approx(2e-12, rel=0.01)


def test_sign_follows_the_edge():
    edges = PERIOD * np.arange(9)
    edges[4] += 1e-12
    residual = measure.tie(edges)
    assert residual[4] > 0 and residual[4] == residual.max()


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        measure.tie([0.0, PERIOD])
    with pytest.raises(MeasureError):
        measure.tie(PERIOD * np.arange(6), tone=RIPPLE)
    with pytest.raises(MeasureError):
        measure.tie([])


def test_garbled_edges_fail():
    with pytest.raises(MeasureError):
        measure.tie([0.0, 2 * PERIOD, PERIOD, 3 * PERIOD])
    with pytest.raises(MeasureError):
        measure.tie([0.0, PERIOD, np.nan, 3 * PERIOD])
    with pytest.raises(MeasureError):
        measure.peak_to_peak([1.0])
