# ----------------------------------------------------------------------------
# test_duty_sense.py  threshold, hold and slope checks of the duty bench
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("duty_sense", ROOT / "benches" / "duty_sense.py")
duty_sense = importlib.util.module_from_spec(spec)
spec.loader.exec_module(duty_sense)
BenchError = duty_sense.BenchError

VDD = 0.7
PERIOD = 16e-9


def test_threshold_known_answer():
    levels = np.arange(0.06, 0.1401, 0.002)
    decisions = levels > 0.1005
    assert duty_sense.threshold(levels, decisions) == pytest.approx(0.101, abs=1e-9)


def test_threshold_is_not_off_by_a_factor_of_two():
    levels = np.arange(0.02, 0.2001, 0.002)
    assert duty_sense.threshold(levels, levels > 0.05) == pytest.approx(0.051, abs=1e-9)


def test_threshold_that_never_flips_fails():
    levels = np.arange(0.06, 0.14, 0.002)
    with pytest.raises(BenchError):
        duty_sense.threshold(levels, np.zeros(levels.size, dtype=bool))


def test_threshold_with_a_reversal_fails():
    levels = np.arange(0.06, 0.14, 0.002)
    decisions = levels > 0.1
    decisions[-3] = False
    with pytest.raises(BenchError):
        duty_sense.threshold(levels, decisions)


def test_threshold_with_inverted_decisions_fails():
    levels = np.arange(0.06, 0.14, 0.002)
    with pytest.raises(BenchError):
        duty_sense.threshold(levels, levels < 0.1)


def test_threshold_of_unpaired_input_fails():
    with pytest.raises(BenchError):
        duty_sense.threshold([0.1, 0.2, 0.3], [False, True])


def held_waveform(states, glitch=None):
    time = np.arange(0, (len(states) + 1) * PERIOD, 10e-12)
    value = np.zeros_like(time)
    for index, state in enumerate(states):
        mask = (time >= index * PERIOD + 100e-12) & (time < (index + 1) * PERIOD + 100e-12)
        value[mask] = VDD if state else 0.0
    if glitch is not None:
        value[(time > glitch) & (time < glitch + 200e-12)] = VDD - value[np.searchsorted(time, glitch)]
    return time, value


def test_held_reads_each_decision():
    states = [True, False, False, True]
    time, value = held_waveform(states)
    edges = PERIOD * np.arange(len(states))
    decisions, stable = duty_sense.held(time, value, edges, PERIOD, VDD)
    assert stable
    assert list(decisions) == states


def test_held_catches_a_mid_period_glitch():
    states = [True, True, True]
    time, value = held_waveform(states, glitch=1.5 * PERIOD - 100e-12)
    edges = PERIOD * np.arange(len(states))
    assert not duty_sense.held(time, value, edges, PERIOD, VDD)[1]


def test_held_outside_waveform_fails():
    time, value = held_waveform([True])
    with pytest.raises(BenchError):
        duty_sense.held(time, value, np.array([0.0, 5 * PERIOD]), PERIOD, VDD)


def test_slope_known_answer_and_sign():
    time = np.arange(0, 20e-9, 2e-12)
    for rate in (5e6, -5e6):
        assert duty_sense.slope(time, 0.3 + rate * time, (3e-9, 11e-9)) == pytest.approx(rate, rel=1e-6)


def test_slope_without_points_fails():
    time = np.arange(0, 20e-9, 2e-9)
    with pytest.raises(BenchError):
        duty_sense.slope(time, time, (3e-9, 11e-9))
