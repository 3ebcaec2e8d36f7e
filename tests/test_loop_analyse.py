# ----------------------------------------------------------------------------
# test_loop_analyse.py  figures of the closed-loop bench
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

spec = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VDD = 0.7
STEP = 1e-12


def square(time, period, delay, duty=0.5, rise=20e-12):
    local = (time - delay) % period
    local = np.where(local > period - rise, local - period, local)
    rising = np.clip(local / rise + 0.5, 0.0, 1.0)
    falling = np.clip((duty * period - local) / rise + 0.5, 0.0, 1.0)
    return VDD * np.minimum(rising, falling)


def waves(fb_delay=5e-12, ring_ppm=200.0, current=-3e-3, duty=0.5, stop=100e-9):
    time = np.arange(0, stop, STEP)
    ref = square(time, 4e-9, 1e-9)
    fbclk = square(time, 4e-9, 1e-9 + fb_delay)
    ckdiv = square(time, 250e-12 / (1 + ring_ppm * 1e-6), 10e-12)
    out = square(time, 250e-12, 30e-12, duty)
    vctrl = np.full_like(time, 0.39)
    supply = np.full_like(time, current)
    return time, ref, fbclk, ckdiv, out, vctrl, supply


def test_known_figures():
    figures = loop.analyse(*waves(), VDD)
    assert figures["lock_phase_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["initial_phase_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["lock_freq_ppm"] == pytest.approx(200.0, rel=0.05)
    assert figures["power_mw"] == pytest.approx(2.1, rel=0.01)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["out_missing_edges"] == 0


def test_sign_of_phase():
    early = loop.analyse(*waves(fb_delay=-8e-12), VDD)
    assert early["initial_phase_ps"] == pytest.approx(-8.0, abs=0.1)
    assert early["lock_phase_ps"] == pytest.approx(8.0, abs=0.1)


def test_duty_not_swapped():
    figures = loop.analyse(*waves(duty=0.4), VDD)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.2)


def test_too_short_run_fails():
    with pytest.raises(measure.MeasureError):
        loop.analyse(*waves(stop=30e-9), VDD)


def test_missing_divided_clock_fails():
    time, ref, fbclk, ckdiv, out, vctrl, supply = waves()
    with pytest.raises(measure.MeasureError):
        loop.analyse(time, ref, np.zeros_like(fbclk), ckdiv, out, vctrl, supply, VDD)


def test_lost_output_keeps_loop_figures():
    time, ref, fbclk, ckdiv, out, vctrl, supply = waves()
    figures = loop.analyse(time, ref, fbclk, ckdiv, np.zeros_like(out), vctrl, supply, VDD)
    assert figures["lock_phase_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["out_missing_edges"] >= 150
    assert "duty_pct" not in figures


def test_output_gap_counted_over_the_whole_run():
    time, ref, fbclk, ckdiv, out, vctrl, supply = waves()
    gap = (time > 30e-9) & (time < 40e-9)
    out = np.where(gap, 0.0, out)
    figures = loop.analyse(time, ref, fbclk, ckdiv, out, vctrl, supply, VDD)
    assert figures["out_missing_edges"] == 40
    assert figures["out_extra_edges"] == 0
    assert "duty_pct" not in figures


def test_split_output_pulse_counted():
    time, ref, fbclk, ckdiv, out, vctrl, supply = waves()
    split = (time > 50.10e-9) & (time < 50.11e-9)
    out = np.where(split, 0.0, out)
    figures = loop.analyse(time, ref, fbclk, ckdiv, out, vctrl, supply, VDD)
    assert figures["out_missing_edges"] == 0
    assert figures["out_extra_edges"] == 1


def test_lost_edges_at_the_ends():
    ring = np.arange(0, 100) * 250e-12
    out = ring[10:90] + 60e-12
    missing, extra = loop.lost_edges(ring, out, 0.0, ring[-1])
    assert missing == 19
    assert extra == 0
    assert loop.lost_edges(ring, np.array([]), 0.0, ring[-1]) == (100, 0)


def test_lost_edges_needs_ring_edges():
    with pytest.raises(measure.MeasureError):
        loop.lost_edges(np.array([1e-9]), np.array([1e-9]), 0.0, 2e-9)


def code_waves(shift, code_after=loop.MID_CODE, stop=40e-9):
    time = np.arange(0, stop, STEP)
    named = {"fbclk": square(time, 4e-9, 1e-9 + shift)}
    for index, name in enumerate(loop.CODE_BITS):
        level = (loop.MID_CODE >> index) & 1
        late = (code_after >> index) & 1
        named[name] = np.where(time < 30e-9, level * VDD, late * VDD)
    return time, named


def test_code_step_known_shift():
    time, held = code_waves(0.0)
    step_axis = np.arange(0, 40e-9, STEP)
    shifted = np.where(step_axis > 20e-9, 0.6e-12, 0.0)
    stepped = {"fbclk": square(step_axis - shifted, 4e-9, 1e-9)}
    figures = loop.code_step_effect(time, held, step_axis, stepped, 20e-9, 30e-9, VDD)
    assert figures["code_step_phase_ps"] == pytest.approx(0.6, abs=0.02)
    assert figures["code_step_floor_ps"] == pytest.approx(0.0, abs=0.02)


def test_code_step_sign_free_and_ordered():
    time, held = code_waves(0.0)
    step_axis = np.arange(0, 40e-9, STEP)
    shifted = np.where(step_axis > 20e-9, -1.5e-12, 0.0)
    stepped = {"fbclk": square(step_axis - shifted, 4e-9, 1e-9)}
    figures = loop.code_step_effect(time, held, step_axis, stepped, 20e-9, 30e-9, VDD)
    assert figures["code_step_phase_ps"] == pytest.approx(1.5, abs=0.02)


def test_code_step_refuses_a_moving_sar():
    time, held = code_waves(0.0, code_after=96)
    step_axis = np.arange(0, 40e-9, STEP)
    stepped = {"fbclk": square(step_axis, 4e-9, 1e-9)}
    with pytest.raises(measure.MeasureError):
        loop.code_step_effect(time, held, step_axis, stepped, 20e-9, 35e-9, VDD)


def test_code_step_refuses_unpaired_edges():
    time, held = code_waves(0.0)
    step_axis = np.arange(0, 40e-9, STEP)
    stepped = {"fbclk": np.zeros_like(step_axis)}
    with pytest.raises(measure.MeasureError):
        loop.code_step_effect(time, held, step_axis, stepped, 20e-9, 30e-9, VDD)


def test_code_drivers_step_from_reset_code_to_the_one_below():
    lines = loop.code_drivers(VDD, 10e-9).splitlines()
    assert len(lines) == 7
    before = [float(line.split()[4]) for line in lines]
    after = [float(line.split()[-1].rstrip(")")) for line in lines]
    assert loop.code_value(before, VDD) == loop.MID_CODE
    assert loop.code_value(after, VDD) == loop.MID_CODE - 1
