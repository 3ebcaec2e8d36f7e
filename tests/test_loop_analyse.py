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
