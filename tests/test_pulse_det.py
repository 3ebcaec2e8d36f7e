# ----------------------------------------------------------------------------
# test_pulse_det.py  known answers of the lost-pulse detector bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pulse_det  # noqa: E402
from model.measure import MeasureError  # noqa: E402

VDD = 0.7
STEP = 1e-12


def step_wave(edges, start_high=False, stop=10e-9):
    """A 0 or VDD level that toggles at each edge, with 10 ps ramps."""
    time = np.arange(0.0, stop, STEP)
    wave = np.full(time.shape, VDD if start_high else 0.0)
    level = start_high
    for when in edges:
        ramp = np.clip((time - when) / 10e-12 + 0.5, 0.0, 1.0)
        wave = wave + (ramp if not level else -ramp) * VDD
        level = not level
    return time, wave


def test_flag_at_reads_both_levels():
    time, lost = step_wave([3e-9, 6e-9])
    assert pulse_det.flag_at(time, lost, 2e-9, VDD) is False
    assert pulse_det.flag_at(time, lost, 4e-9, VDD) is True
    assert pulse_det.flag_at(time, lost, 8e-9, VDD) is False


def test_flag_at_refuses_undecided_and_outside():
    time, lost = step_wave([3e-9])
    with pytest.raises(MeasureError):
        pulse_det.flag_at(time, lost, 3e-9, VDD)
    with pytest.raises(MeasureError):
        pulse_det.flag_at(time, lost, 20e-9, VDD)
    with pytest.raises(MeasureError):
        pulse_det.flag_at(time, np.full(time.shape, np.nan), 2e-9, VDD)
    with pytest.raises(MeasureError):
        pulse_det.flag_at(time[:5], lost, 2e-12, VDD)


def test_steady_sees_an_edge_inside_only():
    time, lost = step_wave([3e-9])
    assert pulse_det.steady(time, lost, 1e-9, 2.9e-9, VDD)
    assert not pulse_det.steady(time, lost, 2.9e-9, 3.1e-9, VDD)
    assert pulse_det.steady(time, lost, 3.1e-9, 9e-9, VDD)
    with pytest.raises(MeasureError):
        pulse_det.steady(time, lost, 5e-9, 12e-9, VDD)


def test_verdict_per_expectation():
    assert pulse_det.verdict("none", [False, False])
    assert not pulse_det.verdict("none", [False, True])
    assert pulse_det.verdict("first", [True, False])
    assert not pulse_det.verdict("first", [False, True])
    assert not pulse_det.verdict("first", [True, True])
    assert pulse_det.verdict("either", [False, True])
    assert pulse_det.verdict("either", [True, False])
    assert not pulse_det.verdict("either", [False, False])
    assert pulse_det.verdict("both", [True, True])
    assert not pulse_det.verdict("both", [True, False])


def test_verdict_refuses_garbled_flags():
    with pytest.raises(MeasureError):
        pulse_det.verdict("none", [False])
    with pytest.raises(MeasureError):
        pulse_det.verdict("none", [0.3, False])
    with pytest.raises(MeasureError):
        pulse_det.verdict("sometimes", [False, False])


def test_score_counts_in_both_orders():
    results = [("none", [False, False], True), ("none", [True, False], True),
               ("first", [False, False], True), ("both", [True, True], False),
               ("none", [False, True], True)]
    expected = {"detector_false_flags": 2, "detector_missed": 1, "detector_unsteady": 1}
    assert pulse_det.score(results) == expected
    assert pulse_det.score(results[::-1]) == expected


def test_mean_power_known_answer():
    time = np.linspace(0.0, 1e-9, 1001)
    current = np.where(time < 0.5e-9, 10e-6, 30e-6)
    # 20 uA mean at 0.7 V over the whole span, 30 uA over the second half
    assert pulse_det.mean_power(time, current, VDD, 0.0, 1e-9) == pytest.approx(14e-6, rel=1e-2)
    assert pulse_det.mean_power(time, current, VDD, 0.6e-9, 1e-9) == pytest.approx(21e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        pulse_det.mean_power(time, current, VDD, 0.5e-9, 2e-9)


def test_out_rises_apply_each_event():
    normal = pulse_det.Case(4e9, 0.5, 60e-12, "normal", "none")
    swallow = pulse_det.Case(4e9, 0.5, 60e-12, "swallow", "first")
    stop = pulse_det.Case(4e9, 0.5, 60e-12, "stop_low", "both")
    all_rises, _ = pulse_det.out_rises(normal)
    fewer, _ = pulse_det.out_rises(swallow)
    assert fewer.size == all_rises.size - 1
    assert np.allclose(np.diff(all_rises), 250e-12, rtol=1e-6, atol=0.0)
    gaps = np.diff(fewer)
    assert np.count_nonzero(np.isclose(gaps, 500e-12, rtol=1e-6, atol=0.0)) == 1
    _, falls, _, _ = pulse_det.timing(4e9)
    missing = np.setdiff1d(np.round(all_rises * 1e15), np.round(fewer * 1e15)) / 1e15
    assert falls[0] < missing[0] < falls[1]
    stopped, level = pulse_det.out_rises(stop)
    assert level is False and stopped[-1] < (falls[0] + falls[1]) / 2


def test_timing_judges_half_a_sarclk_period_after_each_fall():
    first, falls, rises, stop = pulse_det.timing(4e9)
    period = 250e-12
    assert np.allclose(np.diff(falls), pulse_det.RATIO * period, rtol=1e-6, atol=0.0)
    assert np.allclose(np.array(rises) - np.array(falls[1:]), pulse_det.RATIO * period / 2, rtol=1e-6, atol=0.0)
    assert stop > rises[-1]


def test_unknown_event_and_expectation_fail():
    with pytest.raises(pulse_det.BenchError):
        pulse_det.Case(4e9, 0.5, 0.0, "normal", "maybe")
    with pytest.raises(pulse_det.BenchError):
        pulse_det.out_rises(pulse_det.Case(4e9, 0.5, 0.0, "glitch", "none"))


def test_jitter_alternates_early_and_late():
    normal, _ = pulse_det.out_rises(pulse_det.Case(4e9, 0.5, 250e-12, "normal", "none"))
    jittered, _ = pulse_det.out_rises(pulse_det.Case(4e9, 0.5, 250e-12, "jitter", "none"))
    moves = (jittered - normal) / pulse_det.JITTER
    assert np.allclose(moves, [1 - 2 * (index % 2) for index in range(moves.size)])
