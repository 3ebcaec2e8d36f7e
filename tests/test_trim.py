# ----------------------------------------------------------------------------
# test_trim.py  known answers of the fast path's range and settling
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from model.measure import MeasureError  # noqa: E402

VDD = 0.7
FREQUENCY = 4.5e9
PERIOD = 1 / FREQUENCY
STEP = 1e-12


def settling_wave(load, step, tau, ripple=0.0, start=0.05, stop=12e-9, before=0.0):
    """A level that steps by step with time constant tau at load, with a
    triangle ripple of ripple peak-to-peak at the clock frequency."""
    time = np.arange(0.0, stop, STEP)
    value = start + before * time + np.where(time > load, step * (1 - np.exp(-(time - load) / tau)), 0.0)
    phase = (time / PERIOD) % 1.0
    value = value + ripple * (np.abs(2 * phase - 1) - 0.5)
    return time, value


def square(time, rises, width, high=VDD):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = high
    return wave


# trim states

def test_default_states_are_both_ends_each_way_round():
    states = trim.forced_states(None, VDD)
    assert sorted(states.values()) == [(0.0, VDD), (VDD, 0.0)]


def test_state_in_volts_and_by_supply_name():
    states = trim.forced_states("0.3:vdd, 0.1:0.2", VDD)
    assert sorted(states.values()) == [(0.1, 0.2), (0.3, VDD)]


@pytest.mark.parametrize("text, named", [("0.8:0", "0.8:0"), ("0:-0.1", "0:-0.1"), ("vdd:0.71", "vdd:0.71")])
def test_state_outside_the_supply_is_refused_by_name(text, named):
    with pytest.raises(trim.BenchError, match=named.replace(".", r"\.")):
        trim.forced_states(text, VDD)


@pytest.mark.parametrize("text", ["0.3", "a:b", "0.1:0.2:0.3", " , "])
def test_garbled_or_missing_state_fails(text):
    with pytest.raises(trim.BenchError):
        trim.forced_states(text, VDD)


def test_held_codes_parse_and_refuse():
    assert trim.held_codes("35:80,65:40") == {0.35: 80, 0.65: 40}
    for text in ("35:200", "35-80", "50:64"):
        with pytest.raises(trim.BenchError):
            trim.held_codes(text)


# budget

def test_budget_is_half_a_sar_period_less_the_strobe():
    assert trim.budget(4.5e9) == pytest.approx(30 / 4.5e9)
    assert trim.budget(4.0e9) == pytest.approx(7.5e-9)
    assert trim.budget(4.5e9, 1.5) == pytest.approx(94 / 4.5e9)


# settling

@pytest.mark.parametrize("step", [0.020, -0.020])
def test_settle_time_of_an_exponential(step):
    load, tau = 2e-9, 1.5e-9
    time, value = settling_wave(load, step, tau, ripple=0.004)
    found_step, settle = trim.settle_time(time, value, load, time[-1], PERIOD)
    assert found_step == pytest.approx(step, rel=0.02)
    # 10% of the step after tau * ln 10, the one-period mean lagging half a period
    assert settle == pytest.approx(tau * np.log(10) + PERIOD / 2, abs=0.1e-9)


def test_settle_time_doubles_with_the_time_constant():
    time, fast = settling_wave(2e-9, 0.02, 1e-9)
    _, slow = settling_wave(2e-9, 0.02, 2e-9)
    _, settle_fast = trim.settle_time(time, fast, 2e-9, time[-1], PERIOD)
    _, settle_slow = trim.settle_time(time, slow, 2e-9, time[-1], PERIOD)
    assert settle_slow / settle_fast == pytest.approx(2.0, rel=0.1)


def test_unsettled_window_is_refused():
    time, value = settling_wave(2e-9, 0.02, 1e-9, before=5e6)
    with pytest.raises(MeasureError, match="not settled"):
        trim.settle_time(time, value, 2e-9, time[-1], PERIOD)


def test_load_without_a_step_is_refused():
    time = np.arange(0.0, 8e-9, STEP)
    with pytest.raises(MeasureError):
        trim.settle_time(time, np.full(time.shape, 0.05), 2e-9, time[-1], PERIOD)


# lost edges

def test_every_edge_kept():
    time = np.arange(0.0, 12 * PERIOD, STEP)
    rises = PERIOD * (np.arange(12) + 0.25)
    source = square(time, rises, PERIOD / 2)
    out = square(time, rises + 30e-12, PERIOD / 2)
    lost, when = trim.lost_pulses(time, source, out, VDD / 2, VDD / 2, 2 * PERIOD, 11 * PERIOD)
    assert (lost, when) == (0, None)


def test_one_lost_pulse_is_two_edges_at_its_time():
    time = np.arange(0.0, 12 * PERIOD, STEP)
    rises = PERIOD * (np.arange(12) + 0.25)
    source = square(time, rises, PERIOD / 2)
    out = square(time, np.delete(rises, 6) + 30e-12, PERIOD / 2)
    lost, when = trim.lost_pulses(time, source, out, VDD / 2, VDD / 2, 2 * PERIOD, 11 * PERIOD)
    assert lost == 2
    assert rises[5] < when < rises[7] + PERIOD


def test_stopped_out_loses_every_edge():
    time = np.arange(0.0, 12 * PERIOD, STEP)
    rises = PERIOD * (np.arange(12) + 0.25)
    source = square(time, rises, PERIOD / 2)
    lost, _ = trim.lost_pulses(time, source, np.full(time.shape, VDD), VDD / 2, VDD / 2, 2 * PERIOD, 11 * PERIOD)
    assert lost >= 16


def test_too_few_input_edges_fail():
    time = np.arange(0.0, 2 * PERIOD, STEP)
    with pytest.raises(MeasureError):
        trim.missing_edges([0.25 * PERIOD], [0.3 * PERIOD], 0.0, 2 * PERIOD)


# code aimed at 50%

def test_aimed_code_in_both_orders():
    assert trim.aimed_code((89, 52.0), (77, 45.0))[0] == 86
    assert trim.aimed_code((77, 45.0), (89, 52.0))[0] == 86
    assert trim.aimed_code((89, 52.0), (77, 45.0))[1] == pytest.approx(7 / 12)


@pytest.mark.parametrize("first, second", [((89, 45.0), (77, 52.0)), ((89, 52.0), (89, 45.0)),
                                           ((89, float("nan")), (77, 45.0))])
def test_aimed_code_refuses_a_swapped_or_missing_slope(first, second):
    with pytest.raises(MeasureError):
        trim.aimed_code(first, second)


# worst of

def test_worst_in_both_orders():
    assert trim.worst_of({"a": 5.0, "b": 7.0}) == (7.0, "b")
    assert trim.worst_of({"a": 7.0, "b": 5.0}) == (7.0, "a")
    assert trim.worst_of({"a": 7.0, "b": 5.0}, "min") == (5.0, "b")
    with pytest.raises(MeasureError):
        trim.worst_of({})


# register loads

def test_load_times_follow_the_held_code():
    time = np.arange(0.0, 10e-9, STEP)
    held = []
    for bit in range(7):
        wave = np.where(time < 3.1e-9, (64 >> bit) & 1, np.where(time < 7.2e-9, (65 >> bit) & 1, (64 >> bit) & 1))
        held.append(0.55 * wave.astype(float))
    found = trim.load_times(time, held, 0.275, [(2.5e-9, 65), (6.5e-9, 64)], PERIOD)
    assert found == pytest.approx([3.1e-9, 7.2e-9], abs=2 * STEP)
    with pytest.raises(MeasureError):
        trim.load_times(time, held, 0.275, [(2.5e-9, 70)], PERIOD)
