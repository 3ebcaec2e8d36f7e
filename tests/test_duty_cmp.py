# ----------------------------------------------------------------------------
# test_duty_cmp.py  window and spread checks of the comparator bench
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("duty_cmp", ROOT / "benches" / "duty_cmp.py")
duty_cmp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(duty_cmp)
BenchError = duty_cmp.BenchError


def test_half_widths_known_answer():
    windows = duty_cmp.half_widths({"280": (0.104, -0.096), "340": (0.12, -0.08)})
    assert windows["280"] == pytest.approx(0.100, abs=1e-12)
    assert windows["340"] == pytest.approx(0.100, abs=1e-12)


def test_half_widths_is_half_the_distance_not_the_distance():
    windows = duty_cmp.half_widths({"310": (0.05, -0.05)})
    assert windows["310"] == pytest.approx(0.05, abs=1e-12)


def test_half_widths_with_swapped_thresholds_fail():
    with pytest.raises(BenchError):
        duty_cmp.half_widths({"310": (-0.1, 0.1)})
    with pytest.raises(BenchError):
        duty_cmp.half_widths({"310": (0.1, float("nan"))})


def test_spread_known_answer():
    centre, departure = duty_cmp.spread([0.078, 0.102, 0.132, 0.164])
    assert centre == pytest.approx(0.121, abs=1e-12)
    assert departure == pytest.approx(100 * 0.043 / 0.121, rel=1e-9)


def test_spread_takes_the_worst_in_either_order():
    assert duty_cmp.spread([0.09, 0.11, 0.1]) == pytest.approx(duty_cmp.spread([0.11, 0.1, 0.09]))
    assert duty_cmp.spread([0.09, 0.11])[1] == pytest.approx(10.0, rel=1e-9)
    assert duty_cmp.spread([0.1, 0.1, 0.1])[1] == pytest.approx(0.0, abs=1e-12)


def test_spread_of_missing_or_garbled_windows_fails():
    for bad in ([], [0.1], [0.1, float("nan")], [0.1, -0.1], [0.1, 0.0]):
        with pytest.raises(BenchError):
            duty_cmp.spread(bad)


def test_windows_of_the_staircase_read_both_thresholds():
    ups = duty_cmp.LEVELS > 0.101
    dns = duty_cmp.LEVELS < -0.091
    high, low, wrong = duty_cmp.duty_sense.windows(duty_cmp.LEVELS, ups, dns)
    assert high == pytest.approx(0.101, abs=1e-9)
    assert low == pytest.approx(-0.091, abs=1e-9)
    assert not wrong


def test_staircase_brackets_the_design_window():
    positive = duty_cmp.LEVELS[duty_cmp.LEVELS > 0]
    assert positive.min() < 0.08 and positive.max() > 0.12
    assert np.all(np.diff(duty_cmp.LEVELS) > 0)


def test_deck_feeds_each_comparator_from_the_bias_block():
    body, control, stop = duty_cmp.ramp_deck(0.7)
    instances = [line for line in body.splitlines() if line.startswith("X") and line.endswith("duty_cmp")]
    assert len(instances) == len(duty_cmp.COMMONS)
    assert all(line.split()[6] == "ib" for line in instances)
    assert any(line.split()[-1] == "bias" for line in body.splitlines() if line.startswith("X"))
    assert not any(line.startswith("I") for line in body.splitlines())
    assert stop == pytest.approx(duty_cmp.duty_sense.CLOCK_DELAY + duty_cmp.PERIOD * (duty_cmp.LEVELS.size + 0.5))
    assert "i(Vcmp)" in control


def test_clock_falls_ahead_of_each_step():
    line = duty_cmp.clock(duty_cmp.PERIOD, 0.7)[0]
    fields = line[line.index("(") + 1:line.index(")")].split()
    delay, high, period = float(fields[2]), float(fields[5]), float(fields[6])
    fall = delay + 20e-12 + high
    step = duty_cmp.duty_sense.CLOCK_DELAY + 0.5 * duty_cmp.PERIOD
    assert period == pytest.approx(duty_cmp.PERIOD)
    assert step - fall == pytest.approx(duty_cmp.FALL_AHEAD, abs=1e-15)
