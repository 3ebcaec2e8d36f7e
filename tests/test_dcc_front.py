# ----------------------------------------------------------------------------
# test_dcc_front.py  trim fit and path delay of the dcc_front bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dcc_front
from model import measure

PERIOD = 250e-12


def square(time, delay, duty=0.5, high=0.55):
    phase = np.mod(time - delay, PERIOD) / PERIOD
    return np.where(phase < duty, high, 0.0)


def test_trim_fit_slope_and_sign():
    tags = [(trim, f"t{index}") for index, trim in enumerate((-0.2, -0.1, 0.0, 0.1, 0.2))]
    results = {tag: {"out": 0.5 + 0.06 * trim} for trim, tag in tags}
    slope, error = dcc_front.trim_fit(results, tags)
    assert slope == pytest.approx(6.0, rel=1e-6)
    assert error < 1e-9

    falling = {tag: {"out": 0.5 - 0.03 * trim} for trim, tag in tags}
    slope, _ = dcc_front.trim_fit(falling, tags)
    assert slope == pytest.approx(-3.0, rel=1e-6)


def test_trim_fit_reports_a_bend():
    tags = [(trim, f"t{index}") for index, trim in enumerate((-0.2, -0.1, 0.0, 0.1, 0.2))]
    results = {tag: {"out": 0.5 + 0.06 * trim + (0.01 if trim == 0.2 else 0.0)} for trim, tag in tags}
    _, error = dcc_front.trim_fit(results, tags)
    assert error == pytest.approx(0.4, rel=1e-3)


def test_trim_fit_needs_three_points():
    tags = [(-0.2, "a"), (0.2, "b")]
    with pytest.raises(measure.MeasureError):
        dcc_front.trim_fit({"a": {"out": 0.49}, "b": {"out": 0.51}}, tags)


def test_path_delay_known_answer():
    time = np.arange(0, 12 * PERIOD, 0.5e-12)
    source = square(time, 0.0, high=0.7)
    target = square(time, 40e-12)
    delay = dcc_front.path_delay(time, source, 0.35, target, 0.275, 2 * PERIOD, 9 * PERIOD, PERIOD)
    assert delay == pytest.approx(40e-12, abs=1e-12)

    late = square(time, 90e-12)
    delay = dcc_front.path_delay(time, source, 0.35, late, 0.275, 2 * PERIOD, 9 * PERIOD, PERIOD)
    assert delay == pytest.approx(90e-12, abs=1e-12)


def test_path_delay_takes_rising_edges():
    time = np.arange(0, 12 * PERIOD, 0.5e-12)
    source = square(time, 0.0, high=0.7)
    inverted = 0.55 - square(time, 40e-12)
    delay = dcc_front.path_delay(time, source, 0.35, inverted, 0.275, 2 * PERIOD, 9 * PERIOD, PERIOD)
    assert delay == pytest.approx(165e-12, abs=1e-12)


def test_path_delay_fails_without_output():
    time = np.arange(0, 12 * PERIOD, 0.5e-12)
    source = square(time, 0.0, high=0.7)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        dcc_front.path_delay(time, source, 0.35, flat, 0.275, 2 * PERIOD, 9 * PERIOD, PERIOD)
    with pytest.raises(measure.MeasureError):
        dcc_front.path_delay(time[:2], source[:2], 0.35, flat[:2], 0.275, 0, PERIOD, PERIOD)


def stage_waves(time, out):
    return {"in": square(time, 0.0, high=0.7), "clk": square(time, 10e-12), "clkb": 0.55 - square(time, 10e-12),
            "outp": square(time, 20e-12), "outn": 0.55 - square(time, 20e-12), "out": out}


def test_duties_known_answer():
    time = np.arange(0, 16 * PERIOD, 0.5e-12)
    result = dcc_front.duties(time, stage_waves(time, square(time, 40e-12, duty=0.4)), 0.7, PERIOD)
    assert result["in"] == pytest.approx(0.5, abs=0.005)
    assert result["out"] == pytest.approx(0.4, abs=0.005)


def test_duties_catch_a_lost_pulse():
    time = np.arange(0, 16 * PERIOD, 0.5e-12)
    out = square(time, 40e-12)
    out[(time > 8 * PERIOD) & (time < 9 * PERIOD)] = 0.0
    with pytest.raises(measure.MeasureError):
        dcc_front.duties(time, stage_waves(time, out), 0.7, PERIOD)
