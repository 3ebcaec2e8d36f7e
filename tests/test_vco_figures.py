# ----------------------------------------------------------------------------
# test_vco_figures.py  band overlap, gain and 4 GHz point on known curves
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError

spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)

LEVELS = np.array([0.25, 0.30, 0.35, 0.40])


def line(start, gain):
    return start + gain * (LEVELS - LEVELS[0])


def test_overlap_known_answer():
    # band 1 is the slower one, as a set bit adds load
    fast = line(3.8e9, 10e9)
    slow = line(3.4e9, 10e9)
    share = 100 * (slow.max() - fast.min()) / ((slow.max() + fast.min()) / 2)
    assert vco.overlap_min_pct([fast, slow]) == pytest.approx(share)
    assert vco.overlap_min_pct([slow, fast]) == pytest.approx(share)
    assert share == pytest.approx(100 * 1.1e9 / 4.35e9)


def test_overlap_takes_the_least_pair_in_both_orders():
    wide = [line(4.0e9, 10e9), line(3.0e9, 10e9), line(2.9e9, 10e9)]
    gap = [line(4.0e9, 10e9), line(3.9e9, 10e9), line(2.0e9, 10e9)]
    narrow = 100 * (3.5e9 - 3.9e9) / 3.7e9
    assert vco.overlap_min_pct(gap) == pytest.approx(narrow)
    assert vco.overlap_min_pct(gap[::-1]) == pytest.approx(narrow)
    assert narrow < 0 < vco.overlap_min_pct(wide)


def test_slopes_known_answer():
    gain = vco.slopes(LEVELS, [line(2e9, 12e9), line(1e9, 6e9)])
    assert gain[0] == pytest.approx(np.full(3, 12e9))
    assert gain[1] == pytest.approx(np.full(3, 6e9))


def test_target_band_nearest_the_window_centre():
    curves = [line(3.6e9, 10e9), line(3.0e9, 10e9), line(2.0e9, 10e9)]
    band, level, gain, index = vco.target_point(LEVELS, curves, 4.0e9)
    assert band == 1
    assert level == pytest.approx(0.35)
    assert gain == pytest.approx(10e9)
    band, level, _, _ = vco.target_point(LEVELS, curves[::-1], 4.0e9)
    assert band == 1
    assert level == pytest.approx(0.35)


def test_falling_curve_fails():
    with pytest.raises(MeasureError):
        vco.target_point(LEVELS, [line(5e9, -10e9)], 4.0e9)


def test_unreached_target_fails():
    with pytest.raises(MeasureError):
        vco.target_point(LEVELS, [line(1e9, 10e9)], 4.0e9)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        vco.overlap_min_pct([line(3e9, 10e9)])
    with pytest.raises(MeasureError):
        vco.slopes(LEVELS[::-1], [line(3e9, 10e9)])
    with pytest.raises(MeasureError):
        vco.slopes(LEVELS, [[1e9, 2e9]])


def test_band_windows_known_answer():
    window = 1e-9
    windows = vco.band_windows(window)
    assert len(windows) == vco.BANDS
    assert windows[0][0] == pytest.approx(vco.START)
    assert windows[0][2] - windows[0][1] == pytest.approx(0.6 * window)
    assert windows[-1][2] - windows[-1][1] == pytest.approx(window)
    for (begin, settled, end), (following, _, _) in zip(windows[:-1], windows[1:]):
        assert settled - begin == pytest.approx(vco.SETTLE)
        assert following == pytest.approx(end)
    widths = [end - settled for _, settled, end in windows]
    assert np.all(np.diff(widths) > 0)
    assert windows[-1][2] == pytest.approx(vco.START + vco.BANDS * vco.SETTLE + 12.8 * window)


def test_band_sources_hold_each_code_in_its_segment():
    vdd, window = 0.7, 1e-9
    lines = vco.band_sources(vdd, [begin for begin, _, _ in vco.band_windows(window)]).strip().splitlines()
    assert [line.split()[0] for line in lines] == ["Vb0", "Vb1", "Vb2", "Vb3"]
    waves = []
    for line in lines:
        values = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
        waves.append((values[0::2], values[1::2]))
    for band, (_, settled, end) in enumerate(vco.band_windows(window)):
        for time in (settled, (settled + end) / 2, end - 20e-12):
            code = sum(int(np.interp(time, *wave) > vdd / 2) << bit for bit, wave in enumerate(waves))
            assert code == band


class Stopped:
    def __init__(self, message):
        self.message = message
        self.steps = []

    def __call__(self, context, name, body, control):
        step = control.split()[1]
        self.steps.append(step)
        if len(self.steps) == 1:
            raise vco.spice.SpiceError(f"{name}: ngspice reported '{self.message}'")
        raise vco.spice.SpiceError(f"{name}: second run refused")


class Context:
    vdd = 0.7
    temp = 25.0


def test_level_rerun_at_the_next_step_after_a_time_step_too_small(monkeypatch):
    run = Stopped("doAnalyses: TRAN:  Timestep too small; time = 2e-09")
    monkeypatch.setattr(vco.spice, "run", run)
    with pytest.raises(vco.spice.SpiceError, match="second run"):
        vco.run_level(Context(), 0)
    assert run.steps == list(vco.STEPS[0])
    assert len(run.steps) == 2


def test_level_other_failures_are_not_rerun(monkeypatch):
    run = Stopped("Error: no such vector")
    monkeypatch.setattr(vco.spice, "run", run)
    with pytest.raises(vco.spice.SpiceError, match="no such vector"):
        vco.run_level(Context(), 0)
    assert run.steps == [vco.STEPS[0][0]]


def test_runs_stop_off_the_step_grid():
    for index, steps in enumerate(vco.STEPS):
        stop = vco.run_stop(index)
        assert stop > vco.band_windows(vco.WINDOWS[index])[-1][2]
        for step in steps:
            share = (stop / (float(step[:-1]) * 1e-12)) % 1.0
            assert 0.05 < share < 0.95, (index, step)
