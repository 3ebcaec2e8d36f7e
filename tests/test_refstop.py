# ----------------------------------------------------------------------------
# test_refstop.py  edge count, lowest frequency and target level
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError

spec = importlib.util.spec_from_file_location("refstop_bench", ROOT / "benches" / "refstop.py")
refstop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(refstop)


def test_edges_after_counts_only_later_edges():
    edges = np.arange(1, 21) * 4e-9
    assert refstop.edges_after(edges, 11.9e-9) == 18
    assert refstop.edges_after(edges, 12.1e-9) == 17
    assert refstop.edges_after(edges, 80e-9) == 0
    assert refstop.edges_after([], 1e-9) == 0


def test_edges_after_refuses_garbled_input():
    with pytest.raises(MeasureError):
        refstop.edges_after([1e-9, np.nan], 0)
    with pytest.raises(MeasureError):
        refstop.edges_after([1e-9], np.inf)


def test_lowest_frequency_known_answer_in_both_orders():
    # periods of 1 ns and then 2 ns, and the reverse
    slowing = np.array([0, 1, 2, 3, 5, 7]) * 1e-9
    speeding = np.array([0, 2, 4, 5, 6, 7]) * 1e-9
    assert refstop.lowest_frequency(slowing, 0, 7e-9) == pytest.approx(0.5e9)
    assert refstop.lowest_frequency(speeding, 0, 7e-9) == pytest.approx(0.5e9)


def test_lowest_frequency_counts_a_stopped_ring():
    # the ring runs at 1 GHz for 5 ns and then stops for 15 ns
    edges = np.arange(6) * 1e-9
    assert refstop.lowest_frequency(edges, 0, 20e-9) == pytest.approx(1 / 15e-9)


def test_lowest_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        refstop.lowest_frequency([1e-9], 0, 10e-9)
    with pytest.raises(MeasureError):
        refstop.lowest_frequency(np.arange(5) * 1e-9, 10e-9, 20e-9)


def test_target_level_interpolates():
    levels = [0.30, 0.35, 0.40]
    frequencies = [3.5e9, 4.0e9, 5.0e9]
    assert refstop.target_level(levels, frequencies, 4.5e9) == pytest.approx(0.375)
    assert refstop.target_level(levels, frequencies, 3.75e9) == pytest.approx(0.325)


def test_target_level_refuses_falling_or_short_curves():
    with pytest.raises(MeasureError):
        refstop.target_level([0.30, 0.35, 0.40], [5.0e9, 4.0e9, 3.5e9], 4.5e9)
    with pytest.raises(MeasureError):
        refstop.target_level([0.30, 0.35], [3.5e9, 4.0e9], 4.5e9)
    with pytest.raises(MeasureError):
        refstop.target_level([0.30], [4.5e9], 4.5e9)


def test_source_start_sets_band_and_ratio_bits():
    line = refstop.source_start(0.7, 2)
    levels = dict(item[2:].split(")=") for item in line.split()[1:])
    assert {name: float(value) for name, value in levels.items()} == pytest.approx(
        {"vdd": 0.7, "en": 0.7, "start": 0.0, "b0": 0.0, "b1": 0.7, "b2": 0.0, "b3": 0.0,
         "p0": 0.0, "p1": 0.0, "p2": 0.7, "s0": 0.0, "s1": 0.7})
