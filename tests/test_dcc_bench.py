# ----------------------------------------------------------------------------
# test_dcc_bench.py  readout and mismatch of the closed-loop dcc bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dcc
from model import measure

VDD    = 0.7
PERIOD = 250e-12
STOP   = 40e-9
STEP   = 1e-12


EDGE   = 10e-12


def clock(time, duty, period=PERIOD, skip=None):
    """A clock with linear edges whose high time at VDD/2 is duty * period."""
    phase = np.mod(time, period)
    wave = VDD * np.clip(np.minimum(phase / EDGE, (duty * period + EDGE - phase) / EDGE), 0.0, 1.0)
    if skip is not None:
        wave[(time >= skip) & (time < skip + period)] = 0.0
    return wave


def waves(out_duty=0.5, code=37, done_at=20e-9, code_before=None, **clocks):
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    result = {name: np.zeros_like(time) for name in dcc.VECTORS}
    result["in"] = clock(time, 0.35)
    result["out"] = clocks.get("out", clock(time, out_duty))
    result["outb"] = VDD - clock(time, out_duty)
    result["vdcc"] = np.full_like(time, 0.55)
    result["xdcc.vdp"] = np.full_like(time, 0.33)
    result["xdcc.vdn"] = np.full_like(time, 0.30)
    result["done"] = np.where(time >= done_at, VDD, 0.0)
    for bit in range(7):
        value = np.full_like(time, VDD if (code >> bit) & 1 else 0.0)
        if code_before is not None:
            value[time < STOP - 5e-9] = VDD if (code_before >> bit) & 1 else 0.0
        result[f"c{bit}"] = value
    return time, result


def test_known_duty_code_and_search_time():
    time, wave = waves(out_duty=0.48, code=37, done_at=20e-9)
    result = dcc.analyse(time, wave, 1 / PERIOD, STOP, VDD)
    assert result["duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert result["in_duty_pct"] == pytest.approx(35.0, abs=0.05)
    assert result["code"] == 37
    assert result["search_ns"] == pytest.approx(20.0 - dcc.RELEASE * 1e9, abs=0.01)
    assert result["trim_mv"] == pytest.approx(30.0, abs=0.01)
    assert result["trim_cm_mv"] == pytest.approx(315.0, abs=0.01)
    assert result["tap_error_pct"] == pytest.approx(0.0, abs=0.05)

    time, wave = waves(out_duty=0.52, code=90)
    result = dcc.analyse(time, wave, 1 / PERIOD, STOP, VDD)
    assert result["duty_pct"] == pytest.approx(52.0, abs=0.05)
    assert result["code"] == 90


def test_tap_error_sign():
    time, wave = waves(out_duty=0.5)
    wave["outb"] = clock(time, 0.48)
    result = dcc.analyse(time, wave, 1 / PERIOD, STOP, VDD)
    assert result["tap_error_pct"] == pytest.approx(-2.0, abs=0.05)


def test_inverted_output_reads_the_complement():
    time, wave = waves(out_duty=0.4)
    wave["out"] = VDD - wave["out"]
    result = dcc.analyse(time, wave, 1 / PERIOD, STOP, VDD)
    assert result["duty_pct"] == pytest.approx(60.0, abs=0.05)


def test_lost_pulse_fails():
    time, _ = waves()
    _, wave = waves(out=clock(time, 0.5, skip=STOP - 4e-9))
    with pytest.raises(measure.MeasureError):
        dcc.analyse(time, wave, 1 / PERIOD, STOP, VDD)


def test_output_at_half_the_input_frequency_fails():
    time, _ = waves()
    _, wave = waves(out=clock(time, 0.5, period=2 * PERIOD))
    with pytest.raises(measure.MeasureError):
        dcc.analyse(time, wave, 1 / PERIOD, STOP, VDD)


def test_code_moving_inside_the_window_fails():
    time, wave = waves(code=40, code_before=41)
    with pytest.raises(measure.MeasureError):
        dcc.analyse(time, wave, 1 / PERIOD, STOP, VDD)


def test_search_that_never_ends_fails():
    time, wave = waves(done_at=2 * STOP)
    with pytest.raises(measure.MeasureError):
        dcc.analyse(time, wave, 1 / PERIOD, STOP, VDD)


def test_empty_output_fails():
    time, wave = waves()
    wave["out"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        dcc.analyse(time, wave, 1 / PERIOD, STOP, VDD)


def test_summary_takes_the_worst_in_both_orders():
    low = {"duty_pct": 48.5, "search_ns": 240.0, "code": 99}
    high = {"duty_pct": 51.2, "search_ns": 250.0, "code": 30}
    for order in (("d35", "d65"), ("d65", "d35")):
        figures = dcc.summary({"d35": low, "d65": high}, list(order))
        assert figures["duty_min_pct"] == 48.5
        assert figures["duty_max_pct"] == 51.2
        assert figures["search_ns"] == 250.0
        assert figures["code_35"] == 99
        assert figures["code_65"] == 30


def test_summary_refuses_a_missing_case():
    with pytest.raises(KeyError):
        dcc.summary({"d35": {"duty_pct": 50.0, "search_ns": 1.0, "code": 1}}, ["d35", "d65"])


def test_mismatch_offsets_every_device_and_scales_with_fins():
    netlist = ".subckt a vdd vss\n" + "".join(
        f"N{index} d g s b nmos_lvt l=20n nfin={fins}   $ reason\n"
        for index, fins in enumerate([1] * 400 + [16] * 400)) + "R1 a b 1k\n.ends\n"
    first = dcc.mismatch(netlist, 3)
    assert first == dcc.mismatch(netlist, 3)
    assert first != dcc.mismatch(netlist, 4)
    assert "R1 a b 1k" in first and "$" not in first
    offsets = [float(line.split("delvtrand=")[1]) for line in first.splitlines() if line.startswith("N")]
    assert len(offsets) == 800
    assert np.std(offsets[:400]) == pytest.approx(0.025, rel=0.15)
    assert np.std(offsets[400:]) == pytest.approx(0.025 / 4, rel=0.15)


def test_mismatch_refuses_a_device_without_fins():
    with pytest.raises(dcc.BenchError):
        dcc.mismatch("N1 d g s b nmos_lvt l=20n\n", 1)
