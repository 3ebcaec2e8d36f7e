# ----------------------------------------------------------------------------
# test_measure_reg_psrr.py  tone amplitude and phase on known sines
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure
from model.measure import MeasureError

FREQUENCY = 100e6


def sine(amplitude, phase_deg, ripple=0.0):
    time = np.arange(0, 45e-9, 2e-12)
    value = 0.4 + amplitude * np.cos(2 * np.pi * FREQUENCY * time + np.radians(phase_deg))
    value += ripple * np.sin(2 * np.pi * 6e9 * time)
    return time, value


def test_known_amplitude_and_phase():
    time, value = sine(10e-3, -30)

    # phase is referred to the start, one whole cycle in
    amplitude = measure.tone(time, value, FREQUENCY, 10e-9, 3)
    assert abs(amplitude) == pytest.approx(10e-3, rel=1e-3)
    assert np.degrees(np.angle(amplitude)) == pytest.approx(-30, abs=0.2)


def test_ratio_of_two_tones_and_ring_ripple():
    time, large = sine(10e-3, 0, ripple=5e-3)
    _, small = sine(0.2e-3, 90, ripple=5e-3)
    ratio = (measure.tone(time, small, FREQUENCY, 5e-9, 3)
             / measure.tone(time, large, FREQUENCY, 5e-9, 3))
    assert 20 * np.log10(abs(ratio)) == pytest.approx(-33.98, abs=0.1)
    assert np.degrees(np.angle(ratio)) == pytest.approx(90, abs=0.5)
    assert abs(1 / ratio) == pytest.approx(50, rel=0.01)


def test_window_past_the_waveform_fails():
    time, value = sine(10e-3, 0)
    with pytest.raises(MeasureError):
        measure.tone(time, value, FREQUENCY, 25e-9, 3)


def test_garbled_input_fails():
    time, value = sine(10e-3, 0)
    with pytest.raises(MeasureError):
        measure.tone(time, value[:-5], FREQUENCY, 5e-9, 3)
    with pytest.raises(MeasureError):
        measure.tone(time, value, -FREQUENCY, 5e-9, 3)
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(MeasureError):
        measure.tone(time, value, FREQUENCY, 5e-9, 3)
