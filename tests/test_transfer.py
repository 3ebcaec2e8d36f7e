# ----------------------------------------------------------------------------
# test_transfer.py  known answers of the code-to-duty transfer measurement
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import transfer  # noqa: E402
from model.measure import MeasureError  # noqa: E402

PERIOD = 250e-12
STEP = 0.5e-12


def clock(duties, periods_each, period=PERIOD, rise=10e-12):
    """A trapezoid clock holding each duty for periods_each periods, and its time base."""
    count = len(duties) * periods_each
    time = np.arange(0.0, (count + 1) * period, STEP)
    value = np.zeros_like(time)
    for index in range(count):
        start = index * period
        high = duties[index // periods_each] * period
        ramp_up = np.clip((time - start) / rise + 0.5, 0, 1)
        ramp_down = np.clip((time - start - high) / rise + 0.5, 0, 1)
        mask = (time >= start - rise) & (time < start + period - rise)
        value[mask] = (ramp_up - ramp_down)[mask]
    return time, value


def bits_for(codes, periods_each, time, period=PERIOD):
    bits = []
    for bit in range(7):
        level = [(code >> bit) & 1 for code in codes]
        index = np.minimum((time // (periods_each * period)).astype(int), len(codes) - 1)
        bits.append(np.array(level, dtype=float)[index])
    return bits


def test_duty_per_code_known_answer():
    duties = [0.40, 0.46, 0.52]
    time, value = clock(duties, 4)
    bits = bits_for([5, 6, 7], 4, time)
    segments = transfer.code_segments(time, bits, 0.5)
    assert [code for _, _, code in segments] == [5, 6, 7]
    measured = transfer.duty_per_code(time, value, 0.5, segments, PERIOD)
    for (code, duty), expected in zip(measured, duties):
        assert duty == pytest.approx(100 * expected, abs=0.05)


def test_inverted_waveform_gives_complement():
    # a swapped edge (rise taken for fall) reads 100 less the duty
    time, value = clock([0.30, 0.30], 4)
    bits = bits_for([1, 2], 4, time)
    segments = transfer.code_segments(time, bits, 0.5)
    direct = transfer.duty_per_code(time, value, 0.5, segments, PERIOD)
    swapped = transfer.duty_per_code(time, 1 - value, 0.5, segments, PERIOD)
    assert direct[0][1] == pytest.approx(30.0, abs=0.05)
    assert swapped[0][1] == pytest.approx(70.0, abs=0.05)


def test_steps_known_answer():
    duties = np.array([30.0, 34.0, 35.0, 35.6, 36.2, 36.0, 37.4, 64.5, 65.5, 70.0])
    figures = transfer.steps(duties)
    assert figures["first_code"] == 1
    assert figures["last_code"] == 8
    assert figures["reversals"] == 1
    assert figures["step_min_pct"] == pytest.approx(-0.2)
    assert figures["step_max_pct"] == pytest.approx(27.1)


def test_steps_halved_lsb_reads_half():
    codes = np.arange(128)
    full = transfer.steps(20.0 + 0.6 * codes)
    half = transfer.steps(31.0 + 0.3 * codes)
    assert full["step_min_pct"] == pytest.approx(0.6)
    assert half["step_min_pct"] == pytest.approx(0.3)


def test_steps_falling_transfer_is_not_a_reversal():
    codes = np.arange(128)
    figures = transfer.steps(80.0 - 0.5 * codes)
    assert figures["reversals"] == 0
    assert figures["step_min_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_steps_worst_in_both_orders(order):
    steps = np.full(127, 0.6)
    steps[60:62] = [0.35, 0.9][::order]
    duties = 20.0 + np.concatenate([[0.0], np.cumsum(steps)])
    figures = transfer.steps(duties)
    assert figures["step_min_pct"] == pytest.approx(0.35)
    assert figures["step_max_pct"] == pytest.approx(0.9)


def test_steps_refuses_lost_code_in_span():
    duties = 20.0 + 0.6 * np.arange(128)
    duties[40] = np.nan
    with pytest.raises(MeasureError):
        transfer.steps(duties)


def test_steps_refuses_short_or_flat_input():
    with pytest.raises(MeasureError):
        transfer.steps(np.array([50.0, 50.5]))
    with pytest.raises(MeasureError):
        transfer.steps(np.full(128, 10.0))


def test_lost_pulse_gives_nan_and_edge_error():
    time, value = clock([0.40, 0.45], 4)
    value[(time > 4 * PERIOD)] = 0.0
    bits = bits_for([3, 4], 4, time)
    segments = transfer.code_segments(time, bits, 0.5)
    measured = transfer.duty_per_code(time, value, 0.5, segments, PERIOD)
    assert np.isfinite(measured[0][1])
    assert np.isnan(measured[1][1])
    _, reference = clock([0.5, 0.5], 4)
    errors = transfer.edge_count_errors(time, reference, value, 0.5, segments, PERIOD)
    assert errors[0][1] == 0
    assert errors[1][1] < 0


def test_garbled_bits_fail():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        transfer.code_segments(time, [np.ones(50)], 0.5)
    bad = np.ones(100)
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        transfer.code_segments(time, [bad], 0.5)
    with pytest.raises(MeasureError):
        transfer.code_segments(time, [], 0.5)


def test_sweep_needs_every_code():
    with pytest.raises(MeasureError):
        transfer.sweep([(0, 10.0), (2, 11.0)], codes=range(3))
    assert list(transfer.sweep([(1, 11.0), (0, 10.0), (1, 99.0)], codes=range(2))) == [10.0, 11.0]


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_margins(order):
    bits = np.array([10e-12, 130e-12, 380e-12])[::order]
    clocks = np.array([0.0, 100e-12, 350e-12, 600e-12])[::order]
    setup, hold = transfer.crossing_margins(bits, clocks)
    assert setup == pytest.approx(90e-12)
    assert hold == pytest.approx(10e-12)


def test_crossing_refuses_missing_edges():
    with pytest.raises(MeasureError):
        transfer.crossing_margins([], [0.0, 1.0])
    with pytest.raises(MeasureError):
        transfer.crossing_margins([0.5], [0.0])


def held_codes(codes, periods_each, first=1):
    """Segments of codes held periods_each periods, changing a quarter period
    before a rising edge, from period first on."""
    segments = []
    for index, code in enumerate(codes):
        start = (first + index * periods_each - 0.25) * PERIOD
        segments.append((start, start + periods_each * PERIOD, code))
    return segments


def test_pulse_duties_reads_the_last_period_of_each_code():
    # the first pulse of each code is disturbed and must be skipped
    per_period = [0.5, 0.30, 0.40, 0.55, 0.46, 0.20, 0.52, 0.5]
    time, value = clock(per_period, 1)
    segments = held_codes([5, 6, 7], 2)
    measured = transfer.pulse_duties(time, value, 0.5, segments, PERIOD, latency=0.25, skip=1)
    assert [code for code, _, _ in measured] == [5, 6, 7]
    for (_, duty, error), expected in zip(measured, [40.0, 46.0, 52.0]):
        assert duty == pytest.approx(expected, abs=0.05)
        assert error == 0
    unskipped = transfer.pulse_duties(time, value, 0.5, segments, PERIOD, latency=0.25)
    assert unskipped[0][1] == pytest.approx(35.0, abs=0.05)


def test_pulse_duties_single_period_codes_and_swapped_edge():
    time, value = clock([0.5, 0.30, 0.62, 0.5, 0.5], 1)
    segments = held_codes([1, 2], 1)
    direct = transfer.pulse_duties(time, value, 0.5, segments, PERIOD, latency=0.25)
    assert [duty for _, duty, _ in direct] == [pytest.approx(30.0, abs=0.05), pytest.approx(62.0, abs=0.05)]
    # with the edges swapped, each code's pulse rises where the clock fell
    swapped = transfer.pulse_duties(time, 1 - value, 0.5, segments, PERIOD, latency=0.5)
    assert swapped[0][1] == pytest.approx(70.0, abs=0.05)


def test_pulse_duties_lost_pulse_gives_nan_and_edge_error():
    time, value = clock([0.5, 0.40, 0.45, 0.45, 0.45, 0.5], 1)
    value[(time > 2.5 * PERIOD) & (time < 4.5 * PERIOD)] = 0.0
    measured = transfer.pulse_duties(time, value, 0.5, held_codes([3, 4], 2), PERIOD, latency=0.25)
    assert measured[0][1] == pytest.approx(42.5, abs=0.05)
    assert np.isnan(measured[1][1])
    assert measured[1][2] < 0


def test_pulse_duties_refuses_partial_periods_and_late_pulses():
    time, value = clock([0.40, 0.45, 0.5], 1)
    with pytest.raises(MeasureError):
        transfer.pulse_duties(time, value, 0.5, [(0.0, 1.5 * PERIOD, 2)], PERIOD, latency=0.0)
    with pytest.raises(MeasureError):
        transfer.pulse_duties(time, value, 0.5, [(2 * PERIOD, 3 * PERIOD, 2)], PERIOD, latency=1.5)


def test_steps_refuse_a_span_that_reaches_the_walk_end():
    with pytest.raises(MeasureError):
        transfer.steps(36.0 + 0.6 * np.arange(40))
    with pytest.raises(MeasureError):
        transfer.steps(64.0 - 0.6 * np.arange(40))


def test_capture_windows_known_answer():
    # register edges at 0.9 of each period, output rises at each period start
    per_period = [0.5, 0.30, 0.40, 0.55, 0.46, 0.20, 0.52, 0.5]
    time, value = clock(per_period, 1)
    edges = (np.arange(9) + 0.9) * PERIOD
    rises = np.arange(9) * PERIOD
    windows, offset = transfer.capture_windows(held_codes([5, 6, 7], 2), edges, rises, PERIOD)
    assert offset == pytest.approx(0.6)
    assert [code for _, _, code in windows] == [5, 6, 7]
    assert windows[0][0] == pytest.approx(1.5 * PERIOD)
    assert windows[-1][1] == pytest.approx(7.5 * PERIOD)
    measured = transfer.pulse_duties(time, value, 0.5, windows, PERIOD, latency=0.0, skip=1)
    for (_, duty, error), expected in zip(measured, [55.0, 20.0, 50.0]):
        assert duty == pytest.approx(expected, abs=0.05)
        assert error == 0


def test_capture_windows_offset_opposite_the_rises():
    edges = np.arange(12) * PERIOD
    segments = [((2 * index - 0.5) * PERIOD, (2 * index + 1.5) * PERIOD, index) for index in range(1, 5)]
    early = edges + np.tile([0.20, 0.40], 6) * PERIOD
    late = edges + np.tile([0.40, 0.20], 6) * PERIOD
    for rises in (early, late):
        _, offset = transfer.capture_windows(segments, edges, rises, PERIOD)
        assert offset == pytest.approx(0.8)


def test_capture_windows_refuses_missing_edges():
    segments = [(0.0, 2 * PERIOD, 1), (2 * PERIOD, 4 * PERIOD, 2)]
    rises = np.arange(6) * PERIOD
    with pytest.raises(MeasureError):
        transfer.capture_windows(segments, [], rises, PERIOD)
    with pytest.raises(MeasureError):
        transfer.capture_windows(segments, [0.5 * PERIOD, 2.5 * PERIOD], rises, PERIOD)
    with pytest.raises(MeasureError):
        transfer.capture_windows(segments, (np.arange(6) + 0.5) * PERIOD, [], PERIOD)
