# ----------------------------------------------------------------------------
# test_monitor.py  known answers of the monitor bench's code alignment
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import monitor  # noqa: E402
from model import transfer  # noqa: E402
from model.measure import MeasureError  # noqa: E402

PERIOD = 250e-12
STEP = 1e-12
LEVEL = 0.3


def held_bits(changes, codes, delay, end):
    """Bits of a register that shows codes[i] from changes[i] + delay, LSB first."""
    time = np.arange(0.0, end, STEP)
    code = np.full(time.shape, codes[0])
    for when, value in zip(changes[1:], codes[1:]):
        code[time >= when + delay] = value
    bits = [np.where((code >> bit) & 1, 0.6, 0.0) for bit in range(7)]
    return time, bits


def test_held_segments_start_at_the_loading_edge():
    edges = 100e-12 + PERIOD * np.arange(12)
    loads = [edges[2], edges[4], edges[7]]
    time, bits = held_bits([0.0] + loads, [10, 11, 12, 45], 40e-12, edges[-1])
    segments = monitor.held_segments(time, bits, LEVEL, PERIOD)
    assert [code for _, _, code in segments] == [10, 11, 12, 45]
    rises = edges[1:] + 0.4 * PERIOD
    windows, _ = transfer.capture_windows(segments[1:], edges, rises, PERIOD)
    starts = [start for start, _, _ in windows]
    offset = starts[0] - loads[0]
    assert 0 < offset < PERIOD
    assert np.allclose(np.array(starts) - offset, loads, atol=2 * STEP)


def test_held_segments_late_register_moves_a_whole_period():
    # A register output later than half a period is taken as loaded one edge
    # later, so the delay limit is visible in the answer.
    edges = 100e-12 + PERIOD * np.arange(8)
    time, bits = held_bits([0.0, edges[2]], [5, 6], 0.6 * PERIOD, edges[-1])
    segments = monitor.held_segments(time, bits, LEVEL, PERIOD)
    start = segments[1][0]
    assert edges[2] < start < edges[3]


def test_held_segments_drop_a_short_mixed_code():
    time, bits = held_bits([0.0, 1e-9, 1.1e-9], [63, 56, 64], 10e-12, 2.5e-9)
    codes = [code for _, _, code in monitor.held_segments(time, bits, LEVEL, PERIOD)]
    assert codes == [63, 64]


def test_held_segments_refuse_garbled_bits():
    time, bits = held_bits([0.0], [3], 0.0, 1e-9)
    bits[2] = bits[2][:-5]
    with pytest.raises(MeasureError):
        monitor.held_segments(time, bits, LEVEL, PERIOD)
    bits = [np.full(time.shape, np.nan) for _ in range(7)]
    with pytest.raises(MeasureError):
        monitor.held_segments(time, bits, LEVEL, PERIOD)


def test_walk_breaks_counts_each_code_out_of_order():
    assert monitor.walk_breaks(range(30, 107)) == 0
    assert monitor.walk_breaks([62, 63, 56, 64, 65]) == 2
    assert monitor.walk_breaks([62, 63, 65, 64]) == 2
    assert monitor.walk_breaks([65, 64, 63]) == 2


def test_walk_breaks_refuses_a_short_walk():
    with pytest.raises(MeasureError):
        monitor.walk_breaks([40])
