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

from model import measure, spice  # noqa: E402
from model.loop import ModelError, Parameters  # noqa: E402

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
    figures, errors = loop.analyse(*waves(), VDD)
    assert errors[0] == pytest.approx(5e-12, abs=0.1e-12)
    assert figures["lock_phase_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["initial_phase_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["lock_freq_ppm"] == pytest.approx(200.0, rel=0.05)
    assert figures["power_mw"] == pytest.approx(2.1, rel=0.01)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["out_missing_edges"] == 0


def test_sign_of_phase():
    early, _ = loop.analyse(*waves(fb_delay=-8e-12), VDD)
    assert early["initial_phase_ps"] == pytest.approx(-8.0, abs=0.1)
    assert early["lock_phase_ps"] == pytest.approx(8.0, abs=0.1)


def test_duty_not_swapped():
    figures, _ = loop.analyse(*waves(duty=0.4), VDD)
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
    figures, _ = loop.analyse(time, ref, fbclk, ckdiv, np.zeros_like(out), vctrl, supply, VDD)
    assert figures["lock_phase_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["out_missing_edges"] >= 150
    assert "duty_pct" not in figures


def test_output_gap_counted_over_the_whole_run():
    time, ref, fbclk, ckdiv, out, vctrl, supply = waves()
    gap = (time > 30e-9) & (time < 40e-9)
    out = np.where(gap, 0.0, out)
    figures, _ = loop.analyse(time, ref, fbclk, ckdiv, out, vctrl, supply, VDD)
    assert figures["out_missing_edges"] == 40
    assert figures["out_extra_edges"] == 0
    assert "duty_pct" not in figures


def test_split_output_pulse_counted():
    time, ref, fbclk, ckdiv, out, vctrl, supply = waves()
    split = (time > 50.10e-9) & (time < 50.11e-9)
    out = np.where(split, 0.0, out)
    figures, _ = loop.analyse(time, ref, fbclk, ckdiv, out, vctrl, supply, VDD)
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


# model comparison

def model_parameters(kvco=20e9):
    curves = []
    for band in range(16):
        start = 4e9 * 1.04 ** (8 - band)
        curves.append(([0.25, 0.32, 0.39, 0.46, 0.53], [start + kvco * (v - 0.39) for v in (0.25, 0.32, 0.39, 0.46, 0.53)]))
    return Parameters(corner="tt", vdd=0.7, fref=250e6, r1=1.2e3, c1=54e-12, c2=0.9e-12,
                      icp=[40e-6 * 1.15 ** code for code in range(16)], icp_spread=[0.02] * 16,
                      bands=curves, vlo=0.30, vmid=0.39, vhi=0.48, window=(0.25, 0.53), delay=40e-12,
                      reg_pole=2e9, lock_window=20e-12, preset_tau=2.7e-9)


PRESET = {"band": 8, "icp": 3, "vctrl": 0.39}


@pytest.mark.parametrize("step", [100e-12, -60e-12])
def test_model_starts_at_the_measured_error_and_holds_it_one_cycle(step):
    response = loop.model_response(model_parameters(), PRESET, np.full(12, step), 4e9)
    assert response[0] == pytest.approx(step, abs=0.2e-12)
    assert response[1] == pytest.approx(step, abs=0.5e-12)
    assert np.sign(response[2]) == np.sign(step)
    assert abs(response[-1]) < 0.5 * abs(step)


def test_agreement_of_the_model_with_itself_is_zero():
    response = loop.model_response(model_parameters(), PRESET, np.full(20, 100e-12), 4e9)
    assert loop.agreement(model_parameters(), PRESET, response, 4e9)["model_error_pct"] == pytest.approx(0, abs=1e-6)


def test_agreement_sees_a_twice_faster_loop():
    slow = loop.model_response(model_parameters(10e9), PRESET, np.full(20, 100e-12), 4e9)
    figures = loop.agreement(model_parameters(20e9), PRESET, slow, 4e9)
    assert figures["model_error_pct"] > 10


@pytest.mark.parametrize("record", [np.array([]), np.full(4, 100e-12), np.array([100e-12] * 11 + [np.nan])])
def test_agreement_with_an_empty_short_or_garbled_record_fails(record):
    with pytest.raises(measure.MeasureError):
        loop.agreement(model_parameters(), PRESET, record, 4e9)


@pytest.mark.parametrize("offset", [+0.002, -0.002])
def test_model_starts_at_the_settled_ring_frequency(offset):
    """A ring 0.2% fast moves fbclk early by 8 ps in the cycle without the
    pump, and 0.2% slow moves it late."""
    response = loop.model_response(model_parameters(), PRESET, np.full(12, 50e-12), 4e9 * (1 + offset))
    assert response[1] - response[0] == pytest.approx(-offset * 4e-9, rel=0.1)


def test_ring_outside_the_band_fails():
    with pytest.raises(ModelError):
        loop.start_level(model_parameters(), 8, 9e9)


# start of the loop run

def test_secant_lands_on_the_target_of_a_linear_ring():
    """A ring of 15 GHz/V seen by a model of 20 GHz/V: the secant of the two
    probed points reaches 4 GHz exactly."""
    preset = {"band": 8, "icp": 3, "vctrl": 0.390}
    settled = 3.99e9
    probe_start = dict(preset, vctrl=0.390 + 10e6 / 20e9)
    probed = settled + 15e9 * (probe_start["vctrl"] - 0.390)
    start, _ = loop.secant_start(preset, probe_start, settled, probed, 20e9)
    assert settled + 15e9 * (start["vctrl"] - 0.390) == pytest.approx(4e9, rel=1e-9)
    assert start["band"] == 8 and start["icp"] == 3


def test_secant_outside_reason_falls_back_to_the_model_gain():
    preset = {"band": 8, "icp": 3, "vctrl": 0.390}
    probe_start = dict(preset, vctrl=0.3905)
    start, _ = loop.secant_start(preset, probe_start, 3.99e9, 3.99e9 - 5e6, 20e9)
    assert start["vctrl"] == pytest.approx(0.3905 + 15e6 / 20e9)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -4e9])
def test_secant_refuses_a_garbled_frequency(bad):
    preset = {"band": 8, "icp": 3, "vctrl": 0.390}
    with pytest.raises(measure.MeasureError):
        loop.secant_start(preset, dict(preset, vctrl=0.3905), 3.99e9, bad, 20e9)


@pytest.mark.parametrize("drift, expected", [(-8e-12, 4e9 * 1.002), (8e-12, 4e9 * 0.998)])
def test_drift_of_the_first_cycle_gives_the_ring_frequency(drift, expected):
    assert loop.drift_frequency(np.array([100e-12, 100e-12 + drift, 50e-12])) == pytest.approx(expected, rel=1e-9)


def test_drift_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        loop.drift_frequency(np.array([100e-12]))


def probe_file(tmp_path, ring_period, stop=12e-9):
    time = np.arange(0.0, stop, STEP)
    columns = []
    for vector in loop.VECTORS + loop.CURRENTS:
        wave = square(time, ring_period, 3e-12) if vector == "xpll.ckdiv" else np.zeros_like(time)
        columns += [time, wave]
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


def test_probe_ring_reads_the_tap_clock_after_the_first_divided_edge(tmp_path):
    """A 4.01 GHz tap clock reads within 50 ppm, where a factor of two or a
    divided period would be far off."""
    path = probe_file(tmp_path, 1 / 4.01e9)
    probed = loop.probe_ring(path, 6e-9, VDD / 2)
    assert abs(probed / 4.01e9 - 1) < 50e-6


def test_probe_ring_refuses_a_probe_too_short_after_its_first_edge(tmp_path):
    path = probe_file(tmp_path, 1 / 4e9)
    with pytest.raises(measure.MeasureError):
        loop.probe_ring(path, 11e-9, VDD / 2)


def test_probe_ring_refuses_a_truncated_file(tmp_path):
    path = probe_file(tmp_path, 1 / 4e9)
    path.write_text(path.read_text().splitlines()[0][:40] + "\n")
    with pytest.raises(spice.SpiceError):
        loop.probe_ring(path, 6e-9, VDD / 2)


def test_settling_figures_known_phase_and_frequency():
    time, ref, fbclk, ckdiv, out, vctrl, supply = waves(fb_delay=-6e-12, ring_ppm=150.0)
    figures, errors = loop.settling_figures(time, ref, fbclk, ckdiv, vctrl, VDD)
    assert figures["initial_phase_ps"] == pytest.approx(-6.0, abs=0.1)
    assert figures["lock_phase_ps"] == pytest.approx(6.0, abs=0.1)
    assert figures["lock_freq_ppm"] == pytest.approx(150.0, rel=0.05)
    assert errors.size >= 15


def test_settling_figures_refuse_a_short_run():
    time, ref, fbclk, ckdiv, out, vctrl, supply = waves(stop=30e-9)
    with pytest.raises(measure.MeasureError):
        loop.settling_figures(time, ref, fbclk, ckdiv, vctrl, VDD)


def locked_waves(ring_period=250e-12, error=20e-12, slope=1.0):
    time = np.arange(0, 48e-9, STEP)
    named = {
        "ref": square(time, 4e-9, 2e-9),
        "fbclk": square(time, 4e-9, 2e-9 + error),
        "xpll.ckdiv": square(time, ring_period, 2e-9 + error - 60e-12),
        "vctrl": 0.40 + slope * 1e-3 * time / 48e-9,
    }
    errors = abs(error) * np.array([1.0, 0.8, 0.6, 0.4, 0.3, 0.2, 0.1, 0.1, 0.1, 0.1, 0.1])
    return time, named, errors


def test_locked_checks_pass_a_late_start_that_speeds_up():
    time, named, errors = locked_waves()
    figures = loop.locked_checks(time, named, errors, VDD)
    assert figures["locked_count_errors"] == 0
    assert figures["locked_correction_ps"] == pytest.approx(12.0, abs=0.1)
    assert figures["locked_vctrl_move_mv"] > 0


def test_locked_checks_pass_an_early_start_that_slows_down():
    time, named, errors = locked_waves(error=-20e-12, slope=-1.0)
    figures = loop.locked_checks(time, named, -np.abs(errors), VDD)
    assert figures["locked_correction_ps"] == pytest.approx(-12.0, abs=0.1)
    assert figures["locked_vctrl_move_mv"] < 0


def test_locked_checks_refuse_a_wrong_sign():
    time, named, errors = locked_waves(slope=-1.0)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        loop.locked_checks(time, named, np.abs(errors), VDD)


def test_locked_checks_refuse_a_wrong_count():
    time, named, errors = locked_waves(ring_period=4e-9 / 17)
    with pytest.raises(measure.MeasureError, match="ring periods"):
        loop.locked_checks(time, named, errors, VDD)


def test_static_bias_replaces_the_switched_capacitor():
    text = loop.static_bias(4e9)
    assert "Rsc vdcc x {1/(4e+09*(5f*cspread+0.85f))}" in text
    assert not any(line.startswith(("Ns_p", "Ns_n", "Cs ")) for line in text.splitlines())
    assert "Nbd1" in text and "Nbd2" in text


def test_static_bias_refuses_a_bias_without_its_capacitor(monkeypatch):
    real = loop.subckt_lines
    monkeypatch.setattr(loop, "subckt_lines",
                        lambda cell: [line for line in real(cell) if not line.startswith("Cs ")])
    with pytest.raises(loop.spice.SpiceError):
        loop.static_bias(4e9)


def test_first_loss_names_the_gap():
    ring = np.arange(0, 100) * 250e-12
    out = np.delete(ring + 30e-12, [40, 41])
    assert loop.first_loss(ring, out, 0.0, ring[-1]) == pytest.approx(out[39])
    assert loop.first_loss(ring, ring + 30e-12, 0.0, ring[-1]) is None


def test_first_loss_of_a_late_or_silent_output():
    ring = np.arange(0, 100) * 250e-12
    assert loop.first_loss(ring, np.array([]), 0.0, ring[-1]) == 0.0
    assert loop.first_loss(ring, ring[10:] + 30e-12, 0.0, ring[-1]) == 0.0


def test_first_loss_needs_ring_edges():
    with pytest.raises(measure.MeasureError):
        loop.first_loss(np.array([1e-9]), np.array([1e-9]), 0.0, 2e-9)


def test_lost_output_names_time_and_code(capsys):
    time, ref, fbclk, ckdiv, out, vctrl, supply = waves()
    out = np.where((time > 50e-9) & (time < 51e-9), 0.0, out)
    codes = np.where(time < 40e-9, 64, 63)
    figures, _ = loop.analyse(time, ref, fbclk, ckdiv, out, vctrl, supply, VDD, codes=codes)
    assert figures["out_missing_edges"] > 0
    text = capsys.readouterr().out
    assert "the first after 49.7" in text and "at code 63" in text


def test_flagged_periods_counts_high_samples():
    time = np.arange(0, 200e-9, 1e-12)
    sarclk = square(time, 16e-9, 3e-9)
    lost = np.where((time > 40e-9) & (time < 70e-9), VDD, 0.0)
    assert loop.flagged_periods(time, lost, sarclk, VDD) == 2
    assert loop.flagged_periods(time, np.zeros_like(time), sarclk, VDD) == 0
