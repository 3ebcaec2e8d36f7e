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
from model.spice import SpiceError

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


def test_predicted_band_from_a_period_linear_in_the_code():
    # periods of 100 ps in band 0 and 250 ps in band 15, 10 ps a step
    assert refstop.predicted_band(10e9, 4e9, 1 / 160e-12) == 6
    assert refstop.predicted_band(10e9, 4e9, 1 / 100e-12) == 0
    assert refstop.predicted_band(10e9, 4e9, 1 / 250e-12) == 15
    assert refstop.predicted_band(10e9, 4e9, 20e9) == 0
    assert refstop.predicted_band(10e9, 4e9, 1e9) == 15


def test_predicted_band_refuses_a_rising_or_garbled_curve():
    with pytest.raises(MeasureError):
        refstop.predicted_band(4e9, 10e9, 5e9)
    with pytest.raises(MeasureError):
        refstop.predicted_band(np.nan, 4e9, 5e9)


def test_nearest_band_on_a_log_scale_in_both_orders():
    # 4.5 GHz lies 12.5% above 4 GHz and 10% below 5 GHz
    assert refstop.nearest_band({3: 5e9, 4: 4e9}, 4.5e9) == 3
    assert refstop.nearest_band({3: 4e9, 4: 5e9}, 4.5e9) == 4
    assert refstop.nearest_band({0: 9e9, 7: 4.4e9, 8: 4.7e9, 15: 2e9}, 4.5e9) == 7


def test_following_edges_keep_the_measured_period():
    edges = refstop.following_edges([3.5e-9, 7.49e-9, 11e-9], 3)
    assert edges == pytest.approx([3.5e-9, 7.49e-9, 11.48e-9])


def test_following_edges_refuse_one_edge_or_a_wrong_period():
    with pytest.raises(MeasureError):
        refstop.following_edges([3.5e-9], 3)
    with pytest.raises(MeasureError):
        refstop.following_edges([3.5e-9, 3.7e-9], 3)
    with pytest.raises(MeasureError):
        refstop.following_edges([3.5e-9, 20e-9], 3)


def test_last_values_reads_every_node():
    log = "v(n1)[last] = 1.250000000e-01\nnoise line\n  v(xreg.gate)[last] = -2.5e-03\n"
    assert refstop.last_values(log, ["n1", "xreg.gate"]) == {"n1": 0.125, "xreg.gate": -0.0025}


def test_last_values_refuses_a_missing_or_garbled_node():
    with pytest.raises(MeasureError):
        refstop.last_values("v(n1)[last] = 0.1\n", ["n1", "n2"])
    with pytest.raises(MeasureError):
        refstop.last_values("v(n1)[last] = abc\n", ["n1"])
    with pytest.raises(MeasureError):
        refstop.last_values("v(n1)[last] = nan\n", ["n1"])


class Stopped:
    temp = 25.0

    def __init__(self, folder):
        self.folder = folder


def write_run(folder, log, rows):
    run = folder / "refstop_late0_t25"
    run.mkdir()
    (run / "run.log").write_text(log)
    (run / "late0.txt").write_text("".join(f"{time:g} {value:g}\n" for time, value in rows))


def test_stopped_run_returns_the_accepted_points(tmp_path):
    log = ("doAnalyses: TRAN:  Timestep too small; time = 1e-10\nv(n1)[last] = 0.2\n"
           "run_finished_marker\n")
    write_run(tmp_path, log, [(0, 0.1), (1e-11, 0.15), (2e-11, 0.2)])
    time, (n1,), state = refstop.stopped_run(Stopped(tmp_path), "late0", ["v(n1)"], ["n1"])
    assert time[-1] == pytest.approx(2e-11)
    assert n1[-1] == pytest.approx(0.2)
    assert state == {"n1": pytest.approx(0.2)}


def test_stopped_run_refuses_a_run_that_did_not_stop_on_the_step(tmp_path):
    write_run(tmp_path, "v(n1)[last] = 0.2\nrun_finished_marker\n", [(0, 0.1), (1e-11, 0.15), (2e-11, 0.2)])
    with pytest.raises(SpiceError):
        refstop.stopped_run(Stopped(tmp_path), "late0", ["v(n1)"], ["n1"])


def test_stopped_run_refuses_a_run_that_never_finished(tmp_path):
    write_run(tmp_path, "doAnalyses: TRAN:  Timestep too small\nv(n1)[last] = 0.2\n",
              [(0, 0.1), (1e-11, 0.15), (2e-11, 0.2)])
    with pytest.raises(SpiceError):
        refstop.stopped_run(Stopped(tmp_path), "late0", ["v(n1)"], ["n1"])


def test_continued_run_joins_runs_and_lowers_the_bound_after_a_stop(monkeypatch):
    # the first run stops at 1 ns, the runs after it finish their spans
    calls = []

    def simulate(context, name, body, stop, signals, step, keep):
        calls.append((name, step, stop))
        if name == "late0":
            raise SpiceError(f"{name}: ngspice reported 'Timestep too small'")
        time = np.linspace(0, stop, 5)
        return time, [time * 1e9], {"n1": 0.1}

    def stopped_run(context, name, signals, nodes):
        time = np.linspace(0, 1e-9, 3)
        return time, [time * 1e9], {"n1": 0.2}

    monkeypatch.setattr(refstop, "simulate", simulate)
    monkeypatch.setattr(refstop, "stopped_run", stopped_run)
    time, (wave,) = refstop.continued_run(None, lambda elapsed: "", {"n1": 0.0}, 50e-9, ["v(n1)"])
    assert [(name, step) for name, step, _ in calls] == [("late0", "6p"), ("late1", "5p"), ("late2", "6p")]
    assert calls[1][2] == pytest.approx(refstop.RECOVERY)
    assert calls[2][2] == pytest.approx(49e-9 - refstop.RECOVERY)
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(50e-9)
    assert wave[-1] == pytest.approx(49 - refstop.RECOVERY * 1e9)


def test_continued_run_gives_up_after_its_count(monkeypatch):
    def simulate(context, name, body, stop, signals, step, keep):
        raise SpiceError(f"{name}: ngspice reported 'Timestep too small'")

    def stopped_run(context, name, signals, nodes):
        time = np.linspace(0, 1e-12, 3)
        return time, [time], {"n1": 0.2}

    monkeypatch.setattr(refstop, "simulate", simulate)
    monkeypatch.setattr(refstop, "stopped_run", stopped_run)
    with pytest.raises(SpiceError):
        refstop.continued_run(None, lambda elapsed: "", {"n1": 0.0}, 50e-9, ["v(n1)"])


def test_continued_run_passes_other_failures_on(monkeypatch):
    def simulate(context, name, body, stop, signals, step, keep):
        raise SpiceError(f"{name}: ngspice did not finish")

    monkeypatch.setattr(refstop, "simulate", simulate)
    with pytest.raises(SpiceError, match="did not finish"):
        refstop.continued_run(None, lambda elapsed: "", {"n1": 0.0}, 50e-9, ["v(n1)"])


def stopped_after_a_nanosecond(context, name, signals, nodes):
    time = np.linspace(0, 1e-9, 3)
    return time, [time], {"n1": 0.2}


def test_continued_run_raises_the_bound_one_step_after_a_span_that_held(monkeypatch):
    # 6 and 5 ps stop after 1 ns, 4 ps holds
    calls = []

    def simulate(context, name, body, stop, signals, step, keep):
        calls.append(step)
        if step in ("6p", "5p"):
            raise SpiceError(f"{name}: ngspice reported 'Timestep too small'")
        time = np.linspace(0, stop, 5)
        return time, [time], {"n1": 0.1}

    monkeypatch.setattr(refstop, "simulate", simulate)
    monkeypatch.setattr(refstop, "stopped_run", stopped_after_a_nanosecond)
    time, _ = refstop.continued_run(None, lambda elapsed: "", {"n1": 0.0}, 60e-9, ["v(n1)"])
    assert calls[:6] == ["6p", "5p", "4p", "5p", "4p", "5p"]
    assert time[-1] == pytest.approx(60e-9)


def test_next_check_runs_a_span_until_two_edges_are_past():
    edges = np.array([1, 2]) * 1e-9
    assert refstop.next_check(edges, 5e-9, 10e-9, 300e-9) == pytest.approx(10e-9 + refstop.CHECK_SPAN)
    assert refstop.next_check(np.array([6e-9]), 5e-9, 10e-9, 300e-9) == pytest.approx(10e-9 + refstop.CHECK_SPAN)
    assert refstop.next_check(edges, 5e-9, 290e-9, 300e-9) == pytest.approx(300e-9)


def test_next_check_goes_to_the_last_edge_from_the_last_period():
    # STOP_EDGES is 10: three edges past, seven to come
    assert refstop.STOP_EDGES == 10
    slowing = np.array([10, 20, 60]) * 1e-9
    speeding = np.array([10, 50, 60]) * 1e-9
    assert refstop.next_check(slowing, 5e-9, 61e-9, 500e-9) == pytest.approx(341e-9)
    assert refstop.next_check(speeding, 5e-9, 61e-9, 500e-9) == pytest.approx(131e-9)
    assert refstop.next_check(slowing, 5e-9, 61e-9, 300e-9) == pytest.approx(300e-9)


def test_next_check_ends_at_the_tenth_edge_past_the_stop():
    edges = np.arange(1, 12) * 10e-9
    assert refstop.next_check(edges, 15e-9, 112e-9, 300e-9) is None
    assert refstop.next_check(edges, 20e-9, 112e-9, 300e-9) == pytest.approx(121e-9)
    assert refstop.next_check(edges[:10], 5e-9, 102e-9, 300e-9) is None
    assert refstop.next_check(edges[:10], 10e-9, 102e-9, 300e-9) is not None


def test_next_check_never_ends_before_now():
    edges = np.array([10, 20]) * 1e-9
    assert refstop.next_check(edges, 5e-9, 200e-9, 300e-9) == pytest.approx(200e-9 + refstop.CHECK_MARGIN)


def test_next_check_refuses_garbled_times():
    with pytest.raises(MeasureError):
        refstop.next_check(np.array([10e-9, np.nan]), 5e-9, 20e-9, 300e-9)
    with pytest.raises(MeasureError):
        refstop.next_check(np.array([10e-9]), np.nan, 20e-9, 300e-9)
    with pytest.raises(MeasureError):
        refstop.next_check(np.array([10e-9]), 5e-9, 20e-9, np.inf)


def test_continued_run_runs_to_each_check_and_ends_when_the_plan_does(monkeypatch):
    calls, asked = [], []

    def simulate(context, name, body, stop, signals, step, keep):
        calls.append(stop)
        time = np.linspace(0, stop, 5)
        return time, [time], {"n1": 0.1}

    def plan(time, waves):
        asked.append(time[-1] if time.size else 0.0)
        return {0: 10e-9, 1: 25e-9}.get(len(asked) - 1)

    monkeypatch.setattr(refstop, "simulate", simulate)
    time, (wave,) = refstop.continued_run(None, lambda elapsed: "", {"n1": 0.0}, 50e-9, ["v(n1)"], plan)
    assert calls == pytest.approx([10e-9, 15e-9])
    assert asked == pytest.approx([0, 10e-9, 25e-9])
    assert time[-1] == pytest.approx(25e-9)
    assert wave[-1] == pytest.approx(15e-9)


def test_continued_run_ends_at_stop_whatever_the_plan_says(monkeypatch):
    calls = []

    def simulate(context, name, body, stop, signals, step, keep):
        calls.append(stop)
        time = np.linspace(0, stop, 5)
        return time, [time], {"n1": 0.1}

    monkeypatch.setattr(refstop, "simulate", simulate)
    time, _ = refstop.continued_run(None, lambda elapsed: "", {"n1": 0.0}, 50e-9, ["v(n1)"], lambda time, waves: 80e-9)
    assert calls == pytest.approx([50e-9])
    assert time[-1] == pytest.approx(50e-9)


def test_reference_points_from_the_start():
    points = refstop.reference_points(0.7, [4e-9, 8e-9])
    times = [time for time, _ in points]
    assert points[0] == (0.0, 0.0)
    assert len(points) == 9
    assert np.all(np.diff(times) > 0)
    rising = [time for (time, level), (_, before) in zip(points[1:], points[:-1]) if level > before]
    assert rising == pytest.approx([4e-9 + refstop.EDGE / 2, 8e-9 + refstop.EDGE / 2])


def test_reference_points_shifted_to_a_later_start():
    # 5 ns is inside the first high pulse, 11 ns after the last pulse
    points = refstop.reference_points(0.7, [4e-9, 8e-9], 5e-9)
    assert points[0] == (0.0, pytest.approx(0.7))
    assert points[1][0] == pytest.approx(1e-9 - refstop.EDGE / 2)
    assert points[3] == (pytest.approx(3e-9 - refstop.EDGE / 2), 0.0)
    assert len(points) == 7
    assert refstop.reference_points(0.7, [4e-9, 8e-9], 11e-9) == [(0.0, 0.0)]
    # halfway up the first rising edge
    assert refstop.reference_points(0.7, [4e-9], 4e-9)[0][1] == pytest.approx(0.35)


def test_reference_source_is_a_level_once_the_edges_are_past():
    assert refstop.reference_source(0.7, [4e-9], 11e-9).startswith("Vref refs 0 0\n")
    assert "pwl(0 0 " in refstop.reference_source(0.7, [4e-9])


def test_reference_points_refuse_garbled_edges():
    with pytest.raises(MeasureError):
        refstop.reference_points(0.7, [4e-9, np.nan])
    with pytest.raises(MeasureError):
        refstop.reference_points(0.7, [8e-9, 4e-9])
    with pytest.raises(MeasureError):
        refstop.reference_points(0.7, [4e-9], np.nan)


def scripted(monkeypatch, failures):
    """Fake runs: the n-th run at 6 ps stops after failures[n] s, or holds where that is None or past the list."""
    calls = []

    def failure():
        count = len([call for call in calls if call[0] == "6p"])
        return failures[count - 1] if count <= len(failures) else None

    def simulate(context, name, body, stop, signals, step, keep):
        calls.append((step, stop))
        if step == "6p" and failure() is not None:
            raise SpiceError(f"{name}: ngspice reported 'Timestep too small'")
        time = np.linspace(0, stop, 5)
        return time, [time], {"n1": 0.1}

    def stopped_run(context, name, signals, nodes):
        time = np.linspace(0, failure(), 3)
        return time, [time], {"n1": 0.2}

    monkeypatch.setattr(refstop, "simulate", simulate)
    monkeypatch.setattr(refstop, "stopped_run", stopped_run)
    return calls


def test_continued_run_doubles_the_span_while_the_larger_bound_keeps_failing(monkeypatch):
    calls = scripted(monkeypatch, [1e-9] * 7)
    time, _ = refstop.continued_run(None, lambda elapsed: "", {"n1": 0.0}, 300e-9, ["v(n1)"])
    spans = [stop for step, stop in calls if step == "5p"]
    assert refstop.RECOVERY == pytest.approx(2e-9) and refstop.RECOVERY_MOST == pytest.approx(32e-9)
    assert spans == pytest.approx([2e-9, 4e-9, 8e-9, 16e-9, 32e-9, 32e-9, 32e-9])
    assert time[-1] == pytest.approx(300e-9)


def test_continued_run_sets_the_span_back_after_the_larger_bound_holds(monkeypatch):
    # two quick failures, a 6 ps run that holds to a check at 50 ns, then a failure 30 ns later
    calls = scripted(monkeypatch, [1e-9, 1e-9, None, 30e-9])

    def plan(time, waves):
        return 50e-9 if time.size == 0 or time[-1] < 49e-9 else 200e-9

    time, _ = refstop.continued_run(None, lambda elapsed: "", {"n1": 0.0}, 200e-9, ["v(n1)"], plan)
    spans = [stop for step, stop in calls if step == "5p"]
    assert [step for step, _ in calls] == ["6p", "5p", "6p", "5p", "6p", "6p", "5p", "6p"]
    assert spans == pytest.approx([2e-9, 4e-9, 2e-9])
    assert time[-1] == pytest.approx(200e-9)


def test_continued_run_passes_the_elapsed_time_to_the_deck(monkeypatch):
    scripted(monkeypatch, [1e-9])
    starts = []
    refstop.continued_run(None, lambda elapsed: starts.append(elapsed) or "", {"n1": 0.0}, 20e-9, ["v(n1)"])
    assert starts == pytest.approx([0, 1e-9, 3e-9])


def square(time, period, rise):
    """0.7 V square wave rising at rise plus whole periods, counted on a 1 ps grid."""
    steps, period, rise = np.rint(np.asarray(time) / 1e-12), round(period / 1e-12), round(rise / 1e-12)
    return np.where(np.mod(steps - rise, period) < period // 2, 0.7, 0.0)


def test_edge_marks_follow_each_kind_of_edge():
    # ckdiv rises at 1 ns plus whole periods of 2.4 ns, ckdcc a third of a period later
    period = 2.4e-9
    time = np.arange(0, 20e-9, 1e-12)
    clock, tap = square(time, period, 1e-9), square(time, period, 1e-9 + period / 3)
    marks, horizon = refstop.edge_marks(time, clock, [tap], 0.35, 0.0, time[-1], 300e-9)
    last = 1e-9 + 7 * period
    assert horizon == pytest.approx(last + (refstop.EDGE_PERIODS + 1 / 12) * period, abs=2e-12)
    whole = 1e-9 + period * np.arange(20)
    kinds = [(whole, refstop.CLOCK_MARKS + refstop.RISE_MARKS),
             (whole + period / 2, refstop.FALL_MARKS + refstop.CLOCK_MARKS),
             (whole + period / 3, refstop.EDGE_MARKS), (whole + period / 3 + period / 2, refstop.EDGE_MARKS)]
    expected = np.sort(np.concatenate([(edges[edges > time[-1]][:, None] + np.asarray(offsets)[None, :]).ravel()
                                       for edges, offsets in kinds]))
    expected = expected[(expected > time[-1] + 1e-12) & (expected < horizon + 2 * refstop.RUN_PAST)]
    rises = whole[whole > time[-1]]
    assert marks.size == expected.size
    assert marks == pytest.approx(expected, abs=1e-12)
    # the divider marks follow the rising ckdiv edge, not the falling one
    assert np.min(np.abs(marks - (rises[1] + refstop.RISE_MARKS[-1]))) < 2e-12
    assert np.min(np.abs(marks - (rises[1] - period / 2 + refstop.RISE_MARKS[-1]))) > 5e-12


def pulses(time, rises, high=1.1e-9):
    clock = np.zeros_like(time)
    for rise in rises:
        clock[(time >= rise) & (time < rise + high)] = 0.7
    return clock


def test_edge_marks_carry_the_slowing_of_the_ring():
    # periods of 2.300 to 2.306 ns, so the next are 2.308 and 2.310 ns
    rises = 1e-9 + np.cumsum([0, 2.300e-9, 2.302e-9, 2.304e-9, 2.306e-9])
    time = np.arange(0, rises[-1] + 1.5e-9, 1e-12)
    marks, _ = refstop.edge_marks(time, pulses(time, rises), [], 0.35, 0.0, time[-1], 300e-9)
    assert np.min(np.abs(marks - (rises[-1] + 2.308e-9 + refstop.CLOCK_MARKS[0]))) < 1e-12
    assert np.min(np.abs(marks - (rises[-1] + 2.308e-9 + 2.310e-9 + refstop.CLOCK_MARKS[0]))) < 1e-12
    # a ring that slows by 2 ps and then 8 ps a period has not settled
    rises = 1e-9 + np.cumsum([0, 2.300e-9, 2.302e-9, 2.304e-9, 2.312e-9])
    assert refstop.edge_marks(time, pulses(time, rises), [], 0.35, 0.0, time[-1], 300e-9) is None
    # nor one that slows steadily by 10 ps a period
    rises = 1e-9 + np.cumsum([0, 2.30e-9, 2.31e-9, 2.32e-9, 2.33e-9])
    assert refstop.edge_marks(time, pulses(time, rises), [], 0.35, 0.0, time[-1], 300e-9) is None


def test_edge_marks_need_every_kind_of_edge_settled():
    # steady rising edges, but a high time that moves by 8 ps on the last falling edge
    rises = 1e-9 + 2.3e-9 * np.arange(6)
    time = np.arange(0, rises[-1] + 2e-9, 1e-12)
    clock = pulses(time, rises)
    assert refstop.edge_marks(time, clock, [], 0.35, 0.0, time[-1], 300e-9) is not None
    clock[(time >= rises[-1] + 1.1e-9) & (time < rises[-1] + 1.108e-9)] = 0.7
    assert refstop.edge_marks(time, clock, [], 0.35, 0.0, time[-1], 300e-9) is None


def test_edges_ahead_refuses_too_few_periods():
    assert refstop.edges_ahead([0, 1, 2, 3], 2) == pytest.approx([1, 2])
    with pytest.raises(MeasureError):
        refstop.edges_ahead([0, 1, 2], 2)
    with pytest.raises(MeasureError):
        refstop.edges_ahead([0, 1, 1, 2], 2)


def test_edge_marks_wait_for_a_settled_ring_and_stop_at_the_end():
    period = 2.3e-9
    time = np.arange(0, 20e-9, 1e-12)
    clock = square(time, period, 1e-9)
    slowing = square(time ** 1.1 / 20e-9 ** 0.1, period, 1e-9)
    assert refstop.edge_marks(time, slowing, [], 0.35, 0.0, time[-1], 300e-9) is None
    assert refstop.edge_marks(time, clock, [], 0.35, 14e-9, time[-1], 300e-9) is None
    assert refstop.edge_marks(time, clock, [np.zeros_like(time)], 0.35, 0.0, time[-1], 300e-9) is None
    assert refstop.edge_marks(time, clock, [], 0.35, 0.0, time[-1], time[-1]) is None
    marks, horizon = refstop.edge_marks(time, clock, [], 0.35, 0.0, time[-1], 25e-9)
    assert horizon == pytest.approx(25e-9)
    assert marks[-1] < 25e-9 + 2 * refstop.RUN_PAST


def test_edge_marks_refuse_garbled_input():
    time = np.arange(0, 20e-9, 1e-12)
    clock = square(time, 2.3e-9, 1e-9)
    with pytest.raises(MeasureError):
        refstop.edge_marks(time, clock, [], 0.35, np.nan, time[-1], 300e-9)
    with pytest.raises(MeasureError):
        refstop.edge_marks(time, clock[:-5], [], 0.35, 0.0, time[-1], 300e-9)


def test_reference_points_carry_marks_at_the_held_level():
    points = refstop.reference_points(0.7, [4e-9], 11e-9, [12e-9, 13.5e-9])
    assert points == [(0.0, 0.0), (pytest.approx(1e-9), 0.0), (pytest.approx(2.5e-9), 0.0)]
    assert refstop.reference_source(0.7, [4e-9], 11e-9, [12e-9]).startswith("Vref refs 0 pwl(0 0 1e-09 0)")


def test_reference_points_refuse_marks_before_the_last_edge_or_out_of_order():
    with pytest.raises(MeasureError):
        refstop.reference_points(0.7, [4e-9], 5e-9, [12e-9])
    with pytest.raises(MeasureError):
        refstop.reference_points(0.7, [4e-9], 11e-9, [13e-9, 12e-9])
    with pytest.raises(MeasureError):
        refstop.reference_points(0.7, [4e-9], 11e-9, [10e-9])
    with pytest.raises(MeasureError):
        refstop.reference_points(0.7, [4e-9], 11e-9, [12e-9, np.nan])


def test_continued_run_takes_the_edge_bound_with_marks_and_falls_back_after_a_stop(monkeypatch):
    # no marks for the first run, marks from then on; the first marked run stops at 1 ns
    calls, decks = [], []

    def simulate(context, name, body, stop, signals, step, keep):
        calls.append((name, step, stop))
        if name == "late1":
            raise SpiceError(f"{name}: ngspice reported 'Timestep too small'")
        time = np.linspace(0, stop, 5)
        return time, [time], {"n1": 0.1}

    def marks(time, waves):
        now = time[-1] if time.size else 0.0
        return None if now < 5e-9 else (np.array([now + 1e-9]), now + 10e-9)

    def deck(elapsed, marks=()):
        decks.append(list(marks))
        return ""

    monkeypatch.setattr(refstop, "simulate", simulate)
    monkeypatch.setattr(refstop, "stopped_run", stopped_after_a_nanosecond)
    def plan(time, waves):
        now = time[-1] if time.size else 0.0
        return None if now >= 30e-9 else now + 5e-9

    time, _ = refstop.continued_run(None, deck, {"n1": 0.0}, 40e-9, ["v(n1)"], plan, marks)
    steps = [step for _, step, _ in calls]
    assert steps[:4] == ["6p", refstop.EDGE_STEP, "6p", refstop.EDGE_STEP]
    assert [stop for _, _, stop in calls[:3]] == pytest.approx([5e-9, 5e-9, refstop.EDGE_RECOVERY])
    assert decks[0] == [] and decks[1] == [pytest.approx(6e-9)] and decks[2] == []
    assert time[-1] >= 30e-9


def test_edge_marks_leave_a_fast_ring_alone():
    time = np.arange(0, 20e-9, 1e-12)
    clock = square(time, 0.8e-9, 1e-9)
    assert refstop.edge_marks(time, clock, [], 0.35, 0.0, time[-1], 300e-9) is None
