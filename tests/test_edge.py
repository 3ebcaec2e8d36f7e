# ----------------------------------------------------------------------------
# test_edge.py  known answers of the edge bench's step and stimulus helpers
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import edge  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.spice import SpiceError  # noqa: E402

CELL = """.subckt edge_array vdcc vss in c0 c1 c2 c3 c4 c5 c6 ib out
N1 a in vss vss nmos_lvt l=20n nfin=4   $ comment
N2 a in vdcc vdcc pmos_lvt l=20n nfin=1
C1 a vss {1f*cspread}
.ends
.subckt outbuf vdd vdcc vss in out outb
N3 out in vss vss nmos_lvt l=20n nfin=16
.ends
"""


def pwl_points(line):
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def level_at(points, when):
    times = [point[0] for point in points]
    values = [point[1] for point in points]
    return float(np.interp(when, times, values))


def test_steps_known_answer():
    duties = np.array([10.0, 10.5, 11.5, 11.2, 12.0])
    low, high, reversals = edge.steps_of(duties)
    assert low == pytest.approx(-0.3)
    assert high == pytest.approx(1.0)
    assert reversals == 1


def test_steps_order_does_not_matter_for_extremes():
    low, high, _ = edge.steps_of(np.array([0.0, 2.0, 2.5]))
    low_reversed, high_reversed, _ = edge.steps_of(np.array([0.0, 0.5, 2.5]))
    assert (low, high) == pytest.approx((0.5, 2.0))
    assert (low_reversed, high_reversed) == pytest.approx((0.5, 2.0))


def test_steps_skip_lost_codes():
    low, high, reversals = edge.steps_of(np.array([1.0, np.nan, 3.0, 3.4, 3.0]))
    assert (low, high, reversals) == (pytest.approx(-0.4), pytest.approx(0.4), 1)


def test_steps_refuse_when_nothing_measured():
    with pytest.raises(MeasureError):
        edge.steps_of(np.array([np.nan, np.nan, 1.0]))


def test_finite_names_the_missing_figures():
    kept, missing = edge.finite({"a": 1.0, "b": float("nan")})
    assert kept == {"a": 1.0}
    assert missing == ["b"]


def test_code_sources_hold_each_code():
    lines = edge.code_sources([5, 64, 127], 0.7)
    assert len(lines) == 7
    for index, code in enumerate([5, 64, 127]):
        middle = edge.RUN_IN + (index + 0.5) * edge.CODE_TIME
        bits = [level_at(pwl_points(line), middle) for line in lines]
        assert sum(1 << bit for bit, value in enumerate(bits) if value > 0.35) == code


def test_skew_sources_move_the_top_bit():
    steps = [(0.0, 63, True), (1e-9, 64, True), (2e-9, 63, False)]
    lines = edge.skew_sources(steps, 0.7, 20e-12)
    low, top = pwl_points(lines[0]), pwl_points(lines[6])
    # top bit early on the way up: it rises 20 ps before bit 0 falls
    assert level_at(top, 1e-9 + 15e-12) == pytest.approx(0.7)
    assert level_at(low, 1e-9 + 15e-12) == pytest.approx(0.7)
    assert level_at(low, 1e-9 + 35e-12) == pytest.approx(0.0)
    # top bit late on the way down: bit 0 rises 20 ps before the top bit falls
    assert level_at(low, 2e-9 + 15e-12) == pytest.approx(0.7)
    assert level_at(top, 2e-9 + 15e-12) == pytest.approx(0.7)
    assert level_at(top, 2e-9 + 35e-12) == pytest.approx(0.0)


def test_mismatch_offsets_every_device():
    text = edge.mismatch(CELL, 3)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 3
    assert all("delvtrand=" in line and "$" not in line for line in devices)
    assert ".subckt edge_array_mc " in text and ".subckt outbuf_mc " in text
    assert "C1 a vss {1f*cspread}" in text
    assert edge.mismatch(CELL, 3) == text


def test_mismatch_sigma_follows_fins():
    wide, narrow = [], []
    for seed in range(200):
        offsets = [float(value) for value in re.findall(r"delvtrand=(\S+)", edge.mismatch(CELL, seed))]
        wide.append(offsets[2])
        narrow.append(offsets[1])
    assert np.std(narrow) == pytest.approx(0.025, rel=0.2)
    assert np.std(wide) == pytest.approx(0.025 / 4, rel=0.2)


def test_mismatch_refuses_a_device_without_fins():
    with pytest.raises(SpiceError):
        edge.mismatch(CELL.replace("nfin=4", "w=80n"), 1)
    with pytest.raises(SpiceError):
        edge.mismatch(CELL.replace(".subckt outbuf", ".subckt other"), 1)
