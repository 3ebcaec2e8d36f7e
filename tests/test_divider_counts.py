# ----------------------------------------------------------------------------
# test_divider_counts.py  edge counting of the divider bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
from model import measure, spice  # noqa: E402

FREQUENCY = 4.5e9


def divided(ratio, periods, offset=30e-12):
    edges = np.arange(ratio * periods + 3) / FREQUENCY + 100e-12
    return edges, edges[::ratio][: periods + 1] + offset


def test_counts_between_known_answer():
    edges, marks = divided(18, 5)
    assert divider.counts_between(edges, marks) == [18] * 5


def test_right_ratio_passes():
    edges, marks = divided(17, 6)
    assert divider.check_counts("n17", marks, edges, 17, 1, 4)


def test_swallow_lost_is_caught():
    edges, marks = divided(16, 6)
    assert not divider.check_counts("n18", marks, edges, 18, 1, 4)
    edges, marks = divided(18, 6)
    assert not divider.check_counts("n16", marks, edges, 16, 1, 4)


def test_one_period_wrong_is_caught():
    edges, marks = divided(15, 6)
    marks = marks.copy()
    marks[3] += 1 / FREQUENCY
    assert not divider.check_counts("n15", marks, edges, 15, 1, 4)


def test_too_few_periods_is_a_miss():
    edges, marks = divided(14, 3)
    assert not divider.check_counts("n14", marks, edges, 14, 1, 4)


def test_stopped_output_fails():
    edges, _ = divided(14, 6)
    with pytest.raises(measure.MeasureError):
        divider.check_counts("n14", np.array([]), edges, 14, 1, 4)
    with pytest.raises(measure.MeasureError):
        divider.check_counts("n14", np.array([1e-9]), edges, 14, 1, 4)


def level_at(line, time):
    values = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    times, levels = values[0::2], values[1::2]
    return float(np.interp(time, times, levels))


def test_ring_schedule_leaves_room_for_each_ratio():
    frequency = 12.5e9
    schedule = divider.ring_schedule(frequency)
    assert [entry[0] for entry in schedule] == [14, 15, 16, 17, 18]
    for ratio, low, high, end in schedule:
        assert high - low == pytest.approx(divider.RESTART / frequency)
        cycles = (end - high) * frequency
        assert cycles == pytest.approx((divider.SKIPPED + divider.PERIODS) * ratio + divider.LATENCY)
        assert divider.LATENCY < min(divider.SETTINGS)
    assert all(a[3] == b[1] for a, b in zip(schedule[:-1], schedule[1:]))


def test_setting_sources_known_answer():
    vdd = 0.7
    lines = divider.setting_sources(vdd, [(14, 1e-9, 2e-9), (18, 5e-9, 6e-9)])
    source = {line.split()[1]: line for line in lines}

    # N = 14 is P = 3, S = 2 and N = 18 is P = 4, S = 2, set halfway through start low
    expected = {"p0": (1, 0), "p1": (1, 0), "p2": (0, 1), "s0": (0, 0), "s1": (1, 1)}
    for name, (before, after) in expected.items():
        assert level_at(source[name], 3e-9) == pytest.approx(before * vdd)
        assert level_at(source[name], 5.4e-9) == pytest.approx(before * vdd)
        assert level_at(source[name], 5.6e-9) == pytest.approx(after * vdd)

    start = source["start"]
    for time, high in ((0.5e-9, 0), (1.9e-9, 0), (2.1e-9, 1), (4.9e-9, 1), (5.5e-9, 0), (6.1e-9, 1)):
        assert level_at(start, time) == pytest.approx(high * vdd)


def test_ring_step_follows_the_period():
    assert divider.ring_step(12.5e9) == pytest.approx(2e-12)
    assert divider.ring_step(5.3e9) == pytest.approx(4.717e-12, rel=1e-3)
    assert divider.ring_step(4e9) == pytest.approx(divider.RING_STEP)


def raw_text(points, names=("time", "v(n1)", "v(xreg.gate)", "v(n.xring.nn1a#di)", "i(vdd)")):
    lines = ["Title: * state", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.16e}")
        lines += [f"\t{value:.16e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_final_state_takes_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(raw_text([(0.0, 0.1, 0.2, 0.3, 1e-3), (1e-9, 0.4, 0.5, 0.6, 2e-3), (2e-9, 0.7, 0.15, 0.9, 3e-3)]))
    time, state = divider.final_state(path)
    assert time == pytest.approx(2e-9)
    assert state == {"n1": pytest.approx(0.7), "xreg.gate": pytest.approx(0.15)}


def test_final_state_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(spice.SpiceError):
        divider.final_state(tmp_path / "none.raw")
    path = tmp_path / "state.raw"
    text = raw_text([(0.0, 0.1, 0.2, 0.3, 1e-3), (1e-9, 0.4, 0.5, 0.6, 2e-3)])
    path.write_text(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(spice.SpiceError):
        divider.final_state(path)
    path.write_text(text.replace("Values:", "Points:"))
    with pytest.raises(spice.SpiceError):
        divider.final_state(path)
    path.write_text(text.replace("4.0000000000000002e-01", "nonsense"))
    with pytest.raises(spice.SpiceError):
        divider.final_state(path)


def test_initial_conditions_pick_blocks_by_top_name():
    lines = divider.initial_conditions({"n1": 0.25, "xreg.gate": 0.5, "xdivider.ck": 0.7, "n10": 0.1}, {"n1", "xreg"})
    assert lines == ".ic v(n1)=0.25 v(xreg.gate)=0.5\n"
    with pytest.raises(spice.SpiceError):
        divider.initial_conditions({"xdivider.ck": 0.7}, {"xreg"})
