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


def test_windows_known_answer_and_sides():
    levels = np.concatenate((np.arange(-0.2, -0.0199, 0.004), np.arange(0.02, 0.2001, 0.004)))
    ups = levels > 0.1
    dns = levels < -0.08
    high, low, wrong = duty_sense.windows(levels, ups, dns)
    assert high == pytest.approx(0.102, abs=1e-9)
    assert low == pytest.approx(-0.082, abs=1e-9)
    assert not wrong


def test_windows_flags_a_decision_on_the_wrong_side():
    levels = np.concatenate((np.arange(-0.2, -0.0199, 0.004), np.arange(0.02, 0.2001, 0.004)))
    ups = (levels > 0.1) | (levels < -0.15)
    assert duty_sense.windows(levels, ups, levels < -0.1)[2]


def test_windows_with_swapped_outputs_fail():
    levels = np.concatenate((np.arange(-0.2, -0.0199, 0.004), np.arange(0.02, 0.2001, 0.004)))
    with pytest.raises(BenchError):
        duty_sense.windows(levels, levels < -0.1, levels > 0.1)


def test_commons_known_answer():
    levels = duty_sense.commons(0.7, (0.29, 0.32))
    assert levels[""] == pytest.approx(0.3)
    assert levels["_cmlow"] == pytest.approx(0.29)
    assert levels["_cmhigh"] == pytest.approx(0.32)
    assert levels["_450"] == pytest.approx(0.45)


def test_common_range_takes_each_extreme_from_either_waveform():
    time = np.arange(0, 10e-9, 10e-12)
    rising = 0.30 + 2e6 * time
    falling = 0.30 - 1e6 * time
    for order in ((rising, falling), (falling, rising)):
        low, high = duty_sense.common_range(time, order, (1e-9, 9e-9))
        assert low == pytest.approx(0.291, abs=1e-4)
        assert high == pytest.approx(0.318, abs=1e-4)


def test_common_range_partial_skips_masked_points():
    time = np.arange(0, 10e-9, 10e-12)
    value = 0.30 + 2e6 * time
    masked = np.where(time > 5e-9, np.nan, value)
    low, high = duty_sense.common_range(time, [masked], (1e-9, 9e-9), partial=True)
    assert high == pytest.approx(0.31, abs=1e-4)


def test_common_range_of_garbled_input_fails():
    time = np.arange(0, 10e-9, 10e-12)
    value = np.full(time.size, 0.3)
    value[300] = np.nan
    with pytest.raises(BenchError):
        duty_sense.common_range(time, [value], (1e-9, 9e-9))
    with pytest.raises(BenchError):
        duty_sense.common_range(time, [np.full(time.size, np.nan)], (1e-9, 9e-9), partial=True)


def square(duty, period=250e-12, cycles=12, step=0.05e-12, invert=False):
    time = np.arange(0, cycles * period, step)
    phase = (time / period) % 1.0
    high = (phase >= 0.1) & (phase < 0.1 + duty)
    if invert:
        high = ~high
    return time, np.where(high, VDD, 0.0)


def test_duty_sum_known_answer():
    time, out = square(0.40)
    _, outb = square(0.61)
    total = duty_sense.duty_sum(time, out, outb, VDD / 2, 1e-9, 2.5e-9)
    assert total == pytest.approx(101.0, abs=0.05)


def test_duty_sum_of_a_true_complement_is_100():
    time, out = square(0.47)
    _, outb = square(0.47, invert=True)
    assert duty_sense.duty_sum(time, out, outb, VDD / 2, 1e-9, 2.5e-9) == pytest.approx(100.0, abs=0.05)


def test_duty_sum_of_garbled_input_fails():
    time, out = square(0.5)
    outb = out.copy()
    outb[500] = np.nan
    with pytest.raises(duty_sense.measure.MeasureError):
        duty_sense.duty_sum(time, out, outb, VDD / 2, 1e-9, 2.5e-9)


def test_sum_error_keeps_the_worst_in_both_orders():
    assert duty_sense.sum_error([99.9, 100.3]) == pytest.approx(0.3)
    assert duty_sense.sum_error([100.3, 99.9]) == pytest.approx(0.3)
    assert duty_sense.sum_error([100.05, 99.6]) == pytest.approx(-0.4)


def test_sum_error_without_sums_fails():
    with pytest.raises(BenchError):
        duty_sense.sum_error([])
    with pytest.raises(BenchError):
        duty_sense.sum_error([100.0, float("nan")])


def ramp_decisions(high, low):
    levels = duty_sense.RAMP_LEVELS
    return levels > high, levels < low


def test_window_figures_inside_the_held_range():
    ups, dns = ramp_decisions(0.1, -0.09)
    figures, checks, failure = duty_sense.window_figures("_cmlow", 0.29, ups, dns, True, required=True)
    assert failure is None and all(checks)
    assert figures["cmp_thr_pos_mv_cmlow"] == pytest.approx(102, abs=1e-6)
    assert figures["cmp_thr_neg_mv_cmlow"] == pytest.approx(-90, abs=1e-6)


def test_window_figures_without_decisions_fail_inside_the_held_range():
    none = np.zeros(duty_sense.RAMP_LEVELS.size, dtype=bool)
    figures, checks, failure = duty_sense.window_figures("", 0.3, none, none, True, required=True)
    assert failure is not None and not figures


def test_window_figures_without_decisions_above_the_held_range_are_printed():
    none = np.zeros(duty_sense.RAMP_LEVELS.size, dtype=bool)
    figures, checks, failure = duty_sense.window_figures("_450", 0.45, none, none, True, required=False)
    assert failure is None and checks == []
    assert figures == {"cmp_window_ok_450": 0.0}
    ups, dns = ramp_decisions(0.24, -0.23)
    figures, checks, failure = duty_sense.window_figures("_380", 0.38, ups, dns, False, required=False)
    assert figures["cmp_window_ok_380"] == 1.0 and not all(checks)
