# ----------------------------------------------------------------------------
# test_extremes.py  known answers of the clamp ends' pulse checks
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import extremes  # noqa: E402
from model.measure import MeasureError  # noqa: E402

VDD = 0.7
FREQUENCY = 4.0e9
PERIOD = 1 / FREQUENCY
STEP = 0.5e-12
SLEW = 10e-12


def clock(time, rises, highs):
    """A wave of 0 or VDD, high for highs[k] from rises[k], with linear SLEW edges."""
    wave = np.zeros_like(time)
    for rise, high in zip(rises, highs):
        up = np.clip((time - rise) / SLEW + 0.5, 0.0, 1.0)
        down = np.clip((time - rise - high) / SLEW + 0.5, 0.0, 1.0)
        wave += (up - down) * VDD
    return wave


def waves(out_duty=0.30, delay=37e-12, skip=(), ibr=(0.25, 0.25), periods=40, input_duty=0.35):
    time = np.arange(0.0, periods * PERIOD, STEP)
    rises = PERIOD / 4 + PERIOD * np.arange(periods - 1)
    out_rises = [rise + delay for index, rise in enumerate(rises) if index not in skip]
    return time, {
        "in": clock(time, rises, [input_duty * PERIOD] * rises.size),
        "out": clock(time, out_rises, [out_duty * PERIOD] * len(out_rises)),
        "ibr": np.linspace(ibr[0], ibr[1], time.size),
        "vdcc": np.full(time.size, 0.55),
    }


def write_sar(folder, text):
    path = folder / "duty_sar.sv"
    path.write_text(text)
    return path


SAR_TEXT = """module duty_sar #(
    parameter int SEARCH_WAIT = 1,
    parameter int CODE_MIN    = 24,
    parameter int CODE_MAX    = 108
) ();
endmodule
"""


# codes and the SAR's clamp

@pytest.mark.parametrize("code", [0, 1, 64, 127])
def test_codes_inside_are_kept(code):
    assert extremes.check_code(code) == code


@pytest.mark.parametrize("code", [-1, 128, 300, 64.0, "64", None, True])
def test_codes_outside_are_refused_by_name(code):
    with pytest.raises(extremes.BenchError, match=f"code {code!r} is outside 0 to 127"):
        extremes.check_code(code)


def test_clamp_read_from_the_sar(tmp_path):
    assert extremes.sar_clamp(write_sar(tmp_path, SAR_TEXT)) == (24, 108)


def test_clamp_reversed_is_read_and_refused(tmp_path):
    text = SAR_TEXT.replace("= 24", "= 99").replace("= 108", "= 30")
    with pytest.raises(extremes.BenchError, match="CODE_MIN 99 is not below CODE_MAX 30"):
        extremes.sar_clamp(write_sar(tmp_path, text))


@pytest.mark.parametrize("text, name", [
    (SAR_TEXT.replace("    parameter int CODE_MIN    = 24,\n", ""), "CODE_MIN"),
    (SAR_TEXT.replace("CODE_MAX    = 108", "CODE_MAX    = x"), "CODE_MAX"),
    (SAR_TEXT.replace("CODE_MIN    = 24", "CODE_MIN    = 24, parameter int CODE_MIN = 20"), "CODE_MIN"),
    ("", "CODE_MIN"),
])
def test_missing_or_garbled_clamp_fails(tmp_path, text, name):
    with pytest.raises(extremes.BenchError, match=f"parameters {name}, expected one"):
        extremes.sar_clamp(write_sar(tmp_path, text))


def test_clamp_outside_the_codes_fails(tmp_path):
    with pytest.raises(extremes.BenchError, match="code 130 is outside"):
        extremes.sar_clamp(write_sar(tmp_path, SAR_TEXT.replace("= 108", "= 130")))


def test_missing_sar_fails(tmp_path):
    with pytest.raises(extremes.BenchError, match="does not exist"):
        extremes.sar_clamp(tmp_path / "duty_sar.sv")


def test_code_outside_refused_before_any_file(tmp_path):
    folder = tmp_path / "run"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "extremes.py"), "--corner", "tt",
                             "--folder", str(folder), "--codes", "24,130"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "code 130 is outside 0 to 127" in result.stderr
    assert not folder.exists()


def test_garbled_codes_option_refused(tmp_path):
    folder = tmp_path / "run"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "extremes.py"), "--corner", "tt",
                             "--folder", str(folder), "--codes", "24;108"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "--codes takes CODE_MIN,CODE_MAX" in result.stderr
    assert not folder.exists()


# cases

def test_cases_hold_each_end_with_its_worst_state():
    cases = extremes.case_list("ss", 24, 108)
    assert [(tag, codes) for tag, _, codes, _, _ in cases] == [
        ("min_f3p5", [24]), ("max_f3p5", [108]), ("min_f4p5", [24]), ("max_f4p5", [108])]
    assert extremes.ENDS["min"][0] == 0.35 and extremes.ENDS["max"][0] == 0.65
    assert extremes.ENDS["min"][1] != extremes.ENDS["max"][1]


def test_seed_cases_at_tt_only():
    tags = [case[0] for case in extremes.case_list("tt", 24, 108)]
    assert len(tags) == 8 and "max_f4p5_seed1" in tags
    assert not any("seed" in case[0] for case in extremes.case_list("ff", 24, 108))


def test_walks_run_from_the_middle_outward():
    cases = {case[0]: case[2] for case in extremes.case_list("ss", 24, 108, walk=True)}
    assert cases["min_f3p5"][0] == extremes.WALK_FROM["min"] and cases["min_f3p5"][-1] == 0
    assert cases["max_f3p5"][0] == extremes.WALK_FROM["max"] and cases["max_f3p5"][-1] == 127


@pytest.mark.parametrize("low, high", [(108, 24), (50, 50), (-1, 100), (0, 128)])
def test_bad_clamps_refused(low, high):
    with pytest.raises(extremes.BenchError):
        extremes.case_list("tt", low, high)


def test_held_code_sources():
    lines, starts = extremes.code_lines([5], FREQUENCY, VDD, 8)
    assert starts == []
    assert "Vc0 c0 0 dc 0.7" in lines and "Vc1 c1 0 dc 0" in lines and "Vc2 c2 0 dc 0.7" in lines
    assert lines[-1] == "Vsk    sarclk 0 dc 0.7"


def test_walk_windows_follow_the_warm_windows():
    lines, starts = extremes.code_lines([3, 2, 1], FREQUENCY, VDD, 8)
    assert starts == pytest.approx([9e-9, 10e-9, 11e-9])
    assert len(lines) == 8 and lines[-1].startswith("Vsk")


def test_forward_path_has_no_duty_pump():
    lines = extremes.forward_path()
    assert "Xedge" in lines and "Xbuf" in lines and "Xdcp" not in lines


# out's edges

def test_every_pulse_kept():
    time, named = waves()
    figures = extremes.analyse(time, named, FREQUENCY, VDD, 5 * PERIOD, 35 * PERIOD)
    assert figures["lost_edges"] == 0 and figures["first_loss_s"] is None
    assert figures["duty_pct"] == pytest.approx(30.0, abs=0.05)
    assert figures["frequency_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert figures["narrowest_ps"] == pytest.approx(0.30 * PERIOD * 1e12, abs=0.5)


def test_wide_pulse_narrowest_is_the_low_time():
    time, named = waves(out_duty=0.80)
    figures = extremes.analyse(time, named, FREQUENCY, VDD, 5 * PERIOD, 35 * PERIOD)
    assert figures["duty_pct"] == pytest.approx(80.0, abs=0.05)
    assert figures["narrowest_ps"] == pytest.approx(0.20 * PERIOD * 1e12, abs=0.5)


def test_one_lost_pulse_counts_its_two_edges_and_time():
    time, named = waves(skip=(20,))
    figures = extremes.analyse(time, named, FREQUENCY, VDD, 5 * PERIOD, 35 * PERIOD)
    assert figures["lost_edges"] == 2
    assert figures["first_loss_s"] == pytest.approx(PERIOD / 4 + 19 * PERIOD + 37e-12, abs=2e-12)
    assert np.isnan(figures["duty_pct"])
    # 29 rises kept of 30 over the same 29 periods
    assert figures["frequency_ratio"] == pytest.approx(28 / 29, abs=1e-4)


def test_half_rate_out_loses_half_its_edges():
    time, named = waves(skip=tuple(range(1, 40, 2)), out_duty=0.5)
    figures = extremes.analyse(time, named, FREQUENCY, VDD, 5 * PERIOD, 35 * PERIOD)
    assert figures["lost_edges"] == 30
    assert figures["frequency_ratio"] == pytest.approx(0.5, abs=1e-3)


def test_stopped_out_loses_every_edge():
    time, named = waves(skip=tuple(range(40)))
    figures = extremes.analyse(time, named, FREQUENCY, VDD, 5 * PERIOD, 35 * PERIOD)
    assert figures["lost_edges"] == 60
    assert figures["frequency_ratio"] == 0.0 and figures["narrowest_ps"] == 0.0


def test_mirror_gate_drift_sign_and_size():
    time, named = waves(ibr=(0.25, 0.26))
    figures = extremes.analyse(time, named, FREQUENCY, VDD, 5 * PERIOD, 35 * PERIOD)
    # 10 mV over 40 periods, 30 periods apart less the two averaging spans of 4
    assert figures["drift_ibr_mv"] == pytest.approx(10.0 * 26 / 40, rel=0.02)
    time, named = waves(ibr=(0.26, 0.25))
    assert extremes.analyse(time, named, FREQUENCY, VDD, 5 * PERIOD, 35 * PERIOD)["drift_ibr_mv"] < -6


def test_window_without_input_fails():
    time, named = waves()
    with pytest.raises(MeasureError, match="input clock rose"):
        extremes.analyse(time, named, FREQUENCY, VDD, 50 * PERIOD, 60 * PERIOD)


def test_garbled_wave_fails():
    time, named = waves()
    named["out"] = named["out"][:-5]
    with pytest.raises(MeasureError):
        extremes.analyse(time, named, FREQUENCY, VDD, 5 * PERIOD, 35 * PERIOD)


def test_narrowest_pulse_both_orders():
    rises, falls = np.array([0.0, 250e-12]), np.array([75e-12, 325e-12])
    assert extremes.narrowest_pulse(rises, falls) == pytest.approx(75e-12)
    rises, falls = np.array([0.0, 250e-12]), np.array([175e-12, 425e-12])
    assert extremes.narrowest_pulse(rises, falls) == pytest.approx(75e-12)
    with pytest.raises(MeasureError):
        extremes.narrowest_pulse([], falls)


# walks

def test_losses_fall_on_the_code_that_was_held():
    counts = extremes.losses_by_code([1.2e-9, 2.9e-9, 3.05e-9], [40, 39, 38], [1e-9, 2e-9, 3e-9], 0.1e-9)
    assert counts == {40: 1, 39: 2, 38: 0}


def test_losses_by_code_refuses_bad_windows():
    with pytest.raises(MeasureError):
        extremes.losses_by_code([], [1, 2], [1e-9], 0.0)
    with pytest.raises(MeasureError):
        extremes.losses_by_code([], [1, 2], [2e-9, 1e-9], 0.0)


def test_loss_times_of_a_gap():
    rises = PERIOD * np.arange(20)
    out = np.delete(rises + 30e-12, [7, 8])
    times = extremes.loss_times(rises, out, 0.0, 19.5 * PERIOD)
    assert times == pytest.approx([6 * PERIOD + 30e-12] * 2)


def test_first_failing_from_the_middle_outward():
    low = {5: 0, 4: 0, 3: 1, 2: 0, 1: 1, 0: 4}
    assert extremes.first_failing(low, "min") == (3, 4)
    high = {120: 0, 121: 0, 122: 0, 123: 3, 124: 0}
    assert extremes.first_failing(high, "max") == (123, 122)
    assert extremes.first_failing({120: 0, 121: 0}, "max") == (None, 121)


def test_recommended_takes_the_worst_of_each_end_in_either_order():
    fails = [("min", 3), ("min", 9), ("max", 121), ("max", 117), ("max", None)]
    assert extremes.recommended(fails, 3) == (13, 113)
    assert extremes.recommended(list(reversed(fails)), 3) == (13, 113)
    assert extremes.recommended([("min", None), ("max", None)], 3) == (0, 127)


def test_extra_pulse_counts_and_has_a_time():
    time, named = waves()
    rise = PERIOD / 4 + 20 * PERIOD + 37e-12
    named["out"] = np.clip(named["out"] + clock(time, [rise + 0.55 * PERIOD], [0.1 * PERIOD]), 0.0, VDD)
    figures = extremes.analyse(time, named, FREQUENCY, VDD, 5 * PERIOD, 35 * PERIOD)
    # one rising and one falling edge that no input edge caused, the first
    # seen at the fall of the period's own pulse
    assert figures["lost_edges"] == 2
    assert figures["first_loss_s"] == pytest.approx(rise + 0.30 * PERIOD, abs=2e-12)
