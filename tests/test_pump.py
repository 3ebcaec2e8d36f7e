# ----------------------------------------------------------------------------
# test_pump.py  pump window, mismatch and enable measurements
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError  # noqa: E402

spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)

VDD = 0.7


def unit(code):
    return 40e-6 * 1.15 ** code


def synthetic_figures(up_slope=0.01, dn_slope=-0.02, dn_scale=1.0):
    """Up current rising and down current falling by a fixed share a window point."""
    figures = {}
    centre = pump.WINDOW_POINTS // 2
    for code in range(16):
        for side, slope, sign, scale in (("up", up_slope, 1, 1.0), ("dn", dn_slope, -1, dn_scale)):
            figures[f"{side}_{code}_points"] = float(pump.WINDOW_POINTS)
            for point in range(pump.WINDOW_POINTS):
                figures[f"{side}_{code}_{point}"] = sign * scale * unit(code) * (1 + slope * (point - centre))
    for name, *_ in pump.static_cases():
        figures[name] = 1e-10
        figures[f"{name}_supply"] = 500e-6
    return figures


# window deviation
def test_deviation_known_answer():
    worst, where = pump.window_deviation({("up", 0): [96, 98, 100, 103, 105]})
    assert worst == pytest.approx(5.0)
    assert where == ("up", 0, 4)


def test_deviation_picks_the_worst_in_both_orders():
    small, large = [99, 100, 101], [90, 100, 104]
    for order in ((("up", 1), small, ("dn", 2), large), (("dn", 2), large, ("up", 1), small)):
        currents = {order[0]: order[1], order[2]: order[3]}
        worst, where = pump.window_deviation(currents)
        assert worst == pytest.approx(10.0)
        assert where == ("dn", 2, 0)


def test_deviation_refuses_garbled_input():
    with pytest.raises(MeasureError):
        pump.window_deviation({})
    with pytest.raises(MeasureError):
        pump.window_deviation({("up", 0): [1, 2, 3, 4]})
    with pytest.raises(MeasureError):
        pump.window_deviation({("up", 0): [1, np.nan, 3]})


# currents from printed figures
def test_window_currents_signs_and_scale():
    currents = pump.window_currents(synthetic_figures())
    centre = pump.WINDOW_POINTS // 2
    assert currents["up", 15][centre] == pytest.approx(unit(15))
    assert currents["dn", 0][centre] == pytest.approx(unit(0))
    assert currents["up", 0][-1] > currents["up", 0][0]
    assert currents["dn", 0][-1] < currents["dn", 0][0]


def test_window_currents_refuse_a_wrong_sign_or_missing_point():
    figures = synthetic_figures()
    figures["dn_3_2"] = -figures["dn_3_2"]
    with pytest.raises(MeasureError):
        pump.window_currents(figures)
    figures = synthetic_figures()
    del figures["up_7_6"]
    with pytest.raises(KeyError):
        pump.window_currents(figures)
    figures = synthetic_figures()
    figures["up_7_points"] = pump.WINDOW_POINTS + 1.0
    with pytest.raises(MeasureError):
        pump.window_currents(figures)


def test_pump_figures_known_answers():
    result = pump.pump_figures(synthetic_figures(dn_scale=1.02), VDD)
    # down falls 2% a point over three points on either side of the centre
    assert result["window_dev_max_pct"] == pytest.approx(6.0)
    assert result["window_dev_up"] == 0
    assert result["i_up_15_top_ua"] == pytest.approx(unit(15) * 1.03e6)
    assert result["i_dn_15_low_ua"] == pytest.approx(unit(15) * 1.02 * 1.06e6)
    assert result["i_up_0_low_ua"] == pytest.approx(unit(0) * 0.97e6)
    assert result["step_min_pct"] == pytest.approx(15.0)
    # at the lowest point up is 0.97 and down 1.02 * 1.06
    low = 1.02 * 1.06
    assert result["mismatch_max_pct"] == pytest.approx(abs(0.97 - low) / (0.5 * (0.97 + low)) * 100)


# enable balance
def test_enable_balance_known_answer_keeps_sign():
    time = np.linspace(0, 25e-9, 25001)
    start, tau = 1e-9, 0.5e-9
    net = np.where(time < start, 0.0, -60e-6 * np.exp(-(time - start) / tau))
    samples, later = pump.enable_balance(time, net, start, (1e-9, 2e-9, 5e-9, 20e-9))
    assert samples[0] == pytest.approx(-60e-6 * np.exp(-2), rel=1e-3)
    assert samples[1] == pytest.approx(-60e-6 * np.exp(-4), rel=1e-3)
    assert later == pytest.approx(60e-6 * np.exp(-4), rel=5e-3)


def test_enable_balance_refuses_short_or_garbled_runs():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pump.enable_balance(time, np.zeros_like(time), 1e-9, (1e-9, 2e-9, 20e-9))
    net = np.zeros_like(time)
    net[5] = np.nan
    with pytest.raises(MeasureError):
        pump.enable_balance(time, net, 1e-9, (1e-9, 2e-9))
    with pytest.raises(MeasureError):
        pump.enable_balance(time[:2], net[:2], 1e-9, (1e-9, 2e-9))


# settling after a window step
def test_settle_time_known_answer_from_below_and_above():
    time = np.linspace(0, 12e-9, 12001)
    tau = 1e-9
    for sign in (1, -1):
        current = 100e-6 * (1 - sign * 0.5 * np.exp(-time / tau))
        settled = pump.settle_time(time, current, 0.0, 12e-9, tolerance=0.02)
        assert settled == pytest.approx(tau * np.log(25), rel=0.01)


def test_settle_time_counts_from_the_segment_start():
    time = np.linspace(0, 14e-9, 14001)
    current = np.where(time < 2e-9, 50e-6, 100e-6 * (1 - 0.5 * np.exp(-(time - 2e-9) / 1e-9)))
    assert pump.settle_time(time, current, 2e-9, 14e-9) == pytest.approx(1e-9 * np.log(25), rel=0.01)


def test_settle_time_refuses_a_moving_or_garbled_current():
    time = np.linspace(0, 12e-9, 12001)
    with pytest.raises(MeasureError):
        pump.settle_time(time, 100e-6 * (1 + time / 12e-9), 0.0, 12e-9)
    current = np.full_like(time, 100e-6)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        pump.settle_time(time, current, 0.0, 12e-9)
    with pytest.raises(MeasureError):
        pump.settle_time(time, np.full_like(time, 100e-6), 0.0, 20e-9)
