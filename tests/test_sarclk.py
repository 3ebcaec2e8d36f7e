# ----------------------------------------------------------------------------
# test_sarclk.py  period counts and pulse checks of the SAR clock bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sarclk  # noqa: E402

PERIOD = 1 / 4.5e9


def test_sixty_four_edges_a_period():
    inputs = PERIOD * np.arange(1, 300)
    divided = 64 * PERIOD * np.arange(4) + PERIOD / 2
    assert sarclk.periods(inputs, divided) == [64, 64, 64]


def test_a_lost_input_edge_shows():
    inputs = np.delete(PERIOD * np.arange(1, 300), 100)
    divided = 64 * PERIOD * np.arange(4) + PERIOD / 2
    assert sarclk.periods(inputs, divided) == [64, 63, 64]


def square(highs, vdd=0.7, step=1e-12, peak=1.0):
    """Pulses of the given high times, 100 ps low between them."""
    time = np.arange(0, len(highs) * 400e-12 + 200e-12, step)
    value = np.zeros_like(time)
    start = 100e-12
    for high, top in zip(highs, np.broadcast_to(peak, len(highs))):
        value[(time >= start) & (time < start + high)] = top * vdd
        start += high + 100e-12
    return time, value


def test_pulse_widths_and_runts():
    from model import measure
    time, value = square([120e-12, 30e-12, 120e-12], peak=[1.0, 0.6, 1.0])
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    high, low, runts = sarclk.pulses(time, value, rises, falls, 0.0, time[-1], 0.7)
    assert sorted(width * 1e12 for width in high) == pytest.approx([30, 120, 120], abs=1.5)
    assert [width * 1e12 for width in low] == pytest.approx([100, 100], abs=1.5)
    assert runts == 1


def test_no_pulse_gives_empty_lists():
    time = np.arange(0, 1e-9, 1e-12)
    high, low, runts = sarclk.pulses(time, np.zeros_like(time), np.array([]), np.array([]), 0.0, 1e-9, 0.7)
    assert high == [] and low == [] and runts == 0
