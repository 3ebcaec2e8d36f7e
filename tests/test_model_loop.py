# ----------------------------------------------------------------------------
# test_model_loop.py  loop model against known answers
# ----------------------------------------------------------------------------
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.characterise import (charge_delay, edge_latency, filter_from_response, mean_delay,  # noqa: E402
                                preset_tau, window_drop, window_from_drop)
from model.loop import ModelError, Parameters, SampledLoop  # noqa: E402

LEVELS = [0.25, 0.32, 0.39, 0.46, 0.53]


def bands(centre, kvco):
    """Sixteen linear bands 4% apart, band 0 fastest, each at centre near 0.39 V for band 8."""
    curves = []
    for band in range(16):
        start = centre * 1.04 ** (8 - band)
        curves.append((list(LEVELS), [start + kvco * (v - 0.39) for v in LEVELS]))
    return curves


def parameters(fref=250e6, kvco=20e9, delay=0.0, reg_pole=1e15, c2=0.9e-12, **changes):
    values = dict(corner="tt", vdd=0.7, fref=fref, r1=1.2e3, c1=54e-12, c2=c2,
                  icp=[40e-6 * 1.15 ** code for code in range(16)], icp_spread=[0.02] * 16,
                  bands=bands(16 * fref, kvco), vlo=0.30, vmid=0.39, vhi=0.48, window=(0.25, 0.53),
                  delay=delay, reg_pole=reg_pole, lock_window=min(50e-12, 0.2 / fref), preset_tau=2.7e-9)
    values.update(changes)
    return Parameters(**values)


def textbook(icp, kvco, r1, c1, ndiv):
    """Type-II loop with C2 = 0: |G| = a sqrt(1 + 1/(w tau)^2)/w = 1."""
    a, tau = icp * kvco * r1 / ndiv, r1 * c1
    omega = math.sqrt((a ** 2 + math.sqrt(a ** 4 + 4 * a ** 2 / tau ** 2)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


# ----------------------------------------------------------------------------
# Continuous-time gain
# ----------------------------------------------------------------------------

def test_crossover_matches_the_type_two_formula():
    # a 1 THz reference leaves a 0.5 ps sampling delay, so only the filter remains
    p = parameters(fref=1e12, c2=54e-18)
    ndiv, band, code = 16, 8, 3
    bandwidth, margin = loop.crossover(p, band, code, ndiv)
    expected_bandwidth, expected_margin = textbook(p.icp[code], 20e9, p.r1, p.c1, ndiv)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert 10e6 < bandwidth < 20e6


def test_margin_loses_the_sampling_delay_the_loop_delay_and_the_regulator():
    ideal = parameters(fref=1e12, c2=54e-18)
    real = parameters(c2=54e-18, delay=100e-12, reg_pole=300e6)
    f_ideal, m_ideal = loop.crossover(ideal, 8, 3, 16)
    f_real, m_real = loop.crossover(real, 8, 3, 16)
    omega = 2 * math.pi * f_real
    lost = math.degrees(omega * (2e-9 + 100e-12)) + math.degrees(math.atan(f_real / 300e6))
    assert f_real == pytest.approx(f_ideal, rel=0.02)
    assert m_real == pytest.approx(math.degrees(math.atan(omega * 1.2e3 * 54e-12)) - lost, abs=0.2)
    assert 9 < m_ideal - m_real < 14


def test_crossover_scales_with_pump_current():
    p = parameters()
    low, _ = loop.crossover(p, 8, 0, 16)
    high, _ = loop.crossover(p, 8, 10, 16)
    assert high / low == pytest.approx(1.15 ** 10, rel=0.1)


def test_lock_vctrl_and_gain_on_the_curve():
    p = parameters()
    assert loop.lock_vctrl(p, 8, 16) == pytest.approx(0.39, abs=1e-6)
    assert p.kvco(8, 0.39) == pytest.approx(20e9, rel=1e-6)
    with pytest.raises(ModelError, match="cannot reach"):
        loop.lock_vctrl(p, 0, 40)


# ----------------------------------------------------------------------------
# Sampled loop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_phase_step_decays_with_the_right_sign(step):
    p = parameters(delay=40e-12, reg_pole=400e6)
    errors = loop.step_response(p, 8, 3, 16, step, 60)
    assert errors[0] == pytest.approx(step, abs=0.5e-12)
    assert np.sign(errors[1]) == np.sign(step)
    assert abs(errors[1]) < abs(step)
    assert np.max(np.abs(errors[-10:])) < 0.03 * abs(step)


def test_first_correction_is_the_proportional_path():
    p = parameters()
    errors = loop.step_response(p, 8, 3, 16, 100e-12, 3)
    omega_t = p.icp[3] * p.r1 * 20e9 / 16 / p.fref
    assert (errors[0] - errors[1]) / errors[0] == pytest.approx(omega_t, rel=0.25)


@pytest.mark.parametrize("pulse", [150e-12, -150e-12])
def test_charge_of_one_cycle(pulse):
    # a ring gain near zero keeps the pulse at its starting width
    p = parameters(kvco=1e3)
    vctrl = 0.39
    model = SampledLoop(p, 16, 8, 5, vctrl, phase=pulse)
    result = model.cycle()
    charge = p.c1 * (model.vc1 - vctrl) + p.c2 * (model.vctrl - vctrl)
    assert result.phase_error == pytest.approx(pulse, abs=0.01e-12)
    assert charge == pytest.approx(p.icp[5] * pulse, rel=1e-3)
    assert result.phase_ok is False


def test_small_error_sets_phase_ok():
    p = parameters()
    result = SampledLoop(p, 16, 8, 3, loop.lock_vctrl(p, 8, 16), phase=20e-12).cycle()
    assert result.phase_ok is True
    assert len(result.fb_edges) == 1
    assert result.fb_edges[0] == pytest.approx(result.ref_edge + 20e-12, abs=0.1e-12)


def test_stopped_reference_pumps_down_and_pump_enable_stops_it():
    p = parameters()
    vctrl = loop.lock_vctrl(p, 8, 16)
    model = SampledLoop(p, 16, 8, 3, vctrl)
    model.cycle()
    model.reference = False
    for _ in range(4):
        result = model.cycle()
        assert result.ref_edge is None and result.phase_ok is False
    assert model.vctrl < vctrl - 4 * 3 * 0.5 * p.icp[3] * 4e-9 / (p.c1 + p.c2)
    model.pump_en = False
    held = p.c1 * model.vc1 + p.c2 * model.vctrl
    model.cycle()
    assert p.c1 * model.vc1 + p.c2 * model.vctrl == pytest.approx(held, rel=1e-9)


def test_preset_settles_with_its_time_constant():
    p = parameters()
    model = SampledLoop(p, 16, 8, 3, p.vlo)
    model.pump_en = False
    model.psel = loop.PRESET_HIGH
    while model.time < 5 * p.preset_tau:
        model._advance(model.time + 0.1e-9, [], None)
    # R1 and C2 draw on vc1 only while vctrl catches up, so the settling is near the buffer's own
    assert model.vc1 == pytest.approx(p.vhi, abs=0.02 * (p.vhi - p.vlo))
    for _ in range(16):
        model.cycle()
    assert model.vctrl == pytest.approx(p.vhi, abs=1e-4)


def test_delay_moves_the_charge_later():
    p = parameters(kvco=1e3, delay=1.9e-9)
    model = SampledLoop(p, 16, 8, 5, 0.39, phase=200e-12)
    model.cycle()
    # the pulse ends at 2.2 ns and its charge arrives after the cycle's end at 4 ns
    assert model.vc1 + model.vctrl - 2 * 0.39 < p.icp[5] * 200e-12 / p.c2
    before = p.c1 * model.vc1 + p.c2 * model.vctrl
    model.reference = False
    model.pump_en = True
    model._advance(model.time + 0.2e-9, [], None)
    after = p.c1 * model.vc1 + p.c2 * model.vctrl
    assert after - before == pytest.approx(p.icp[5] * 100e-12, rel=0.05)


# ----------------------------------------------------------------------------
# Parameters and their errors
# ----------------------------------------------------------------------------

def test_code_with_no_current_raises():
    icp = [40e-6 * 1.15 ** code for code in range(16)]
    icp[4] = 0.0
    with pytest.raises(ModelError, match="code 4 has no current"):
        parameters(icp=icp).validate()


def test_negative_gain_raises():
    curves = bands(4e9, 20e9)
    curves[3] = (LEVELS, [4.2e9, 4.1e9, 4.0e9, 3.9e9, 3.8e9])
    with pytest.raises(ModelError, match="band 3 gain is negative"):
        parameters(bands=curves).validate()


def test_band_order_must_be_monotonic():
    curves = bands(4e9, 20e9)
    curves[5], curves[6] = curves[6], curves[5]
    with pytest.raises(ModelError, match="band order"):
        parameters(bands=curves).validate()


def test_missing_band_and_preset_order_raise():
    with pytest.raises(ModelError, match="bands holds 15"):
        parameters(bands=bands(4e9, 20e9)[:15]).validate()
    with pytest.raises(ModelError, match="preset levels"):
        parameters(vlo=0.40).validate()


def test_json_round_trip(tmp_path):
    p = parameters(pump_levels=[0.25, 0.39, 0.53], pump_curves=[[1.1 * i, i, 0.9 * i] for i in
                                                               [40e-6 * 1.15 ** c for c in range(16)]])
    path = tmp_path / "parameters.json"
    p.to_json(path)
    back = Parameters.from_json(path)
    assert back.bands[8] == p.bands[8]
    assert back.window == p.window
    assert back.current(2, 0.25) == pytest.approx(1.1 * p.icp[2])


def test_truncated_json_fails(tmp_path):
    path = tmp_path / "parameters.json"
    parameters().to_json(path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ModelError, match="not whole JSON"):
        Parameters.from_json(path)


def test_json_garbled_bands_fail(tmp_path):
    path = tmp_path / "parameters.json"
    parameters().to_json(path)
    record = json.loads(path.read_text())
    record["bands"][3] = [0.25, 0.53, 4e9]
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError, match="bands"):
        Parameters.from_json(path)


def test_json_missing_figure_fails(tmp_path):
    path = tmp_path / "parameters.json"
    parameters().to_json(path)
    record = json.loads(path.read_text())
    del record["lock_window"]
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError, match="lacks lock_window"):
        Parameters.from_json(path)


# ----------------------------------------------------------------------------
# Characterisation measurements
# ----------------------------------------------------------------------------

def test_filter_values_from_one_point():
    r1, c1, c2, frequency = 1.2e3, 54e-12, 0.9e-12, 30e6
    omega = 2 * math.pi * frequency
    transfer = 1 / (1 + 1j * omega * r1 * c1)
    admittance = 1j * omega * c2 + 1j * omega * c1 * transfer
    assert filter_from_response(admittance, transfer, frequency) == pytest.approx((r1, c1, c2), rel=1e-9)
    swapped = filter_from_response(1j * omega * c1 + 1j * omega * c2 * transfer, transfer, frequency)
    assert swapped[1] != pytest.approx(c1, rel=0.1)


def test_preset_time_constant_of_an_exponential():
    time = np.linspace(0, 60e-9, 6001)
    at, tau = 5e-9, 3e-9
    vc1 = np.where(time < at, 0.3, 0.48 - 0.18 * np.exp(-(time - at) / tau))
    assert preset_tau(time, vc1, np.full_like(time, 0.48), at) == pytest.approx(tau, rel=0.01)


def test_mean_delay_of_a_first_order_ring():
    f0, f1, step, lag = 4.0e9, 4.2e9, 2.5e-9, 0.5e-9
    time = np.linspace(0, 8e-9, 800001)
    frequency = np.where(time < step, f0, f1 - (f1 - f0) * np.exp(-(time - step) / lag))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    delay, low, high = mean_delay(edges, 1.0e-9, step, 8e-9, 1e-9)
    assert delay == pytest.approx(lag, rel=0.03)
    assert (low, high) == pytest.approx((f0, f1), rel=1e-3)


def test_lock_window_is_the_middle_of_the_step_that_cleared_phase_ok():
    assert window_from_drop(52.5e-12, 7.5e-12) == pytest.approx(48.75e-12)
    with pytest.raises(ModelError, match="first step"):
        window_from_drop(7.5e-12, 7.5e-12)


def lock_sweep(window, sign=1, period=1.2e-9, cycles=16, start=1e-9):
    """ref and phase_ok of a sweep whose error grows 2.5 ps a cycle; phase_ok
    takes each cycle's state at the falling reference edge."""
    errors = [sign * (2.5e-12 + 2.5e-12 * k) for k in range(cycles)]
    time = np.arange(0, start + cycles * period, 1e-12)
    phase = (time - start) / period
    ref = np.where((phase >= 0) & (phase % 1 < 0.5), 0.7, 0.0)
    states = [abs(error) < window for error in errors]
    taken = np.floor(phase - 0.5).astype(int)
    phase_ok = np.array([0.7 * states[k] if 0 <= k < cycles else 0.7 for k in taken])
    return time, ref, phase_ok, errors


@pytest.mark.parametrize("sign", [1, -1])
def test_window_drop_reads_each_cycle_after_its_falling_edge(sign):
    time, ref, phase_ok, errors = lock_sweep(17e-12, sign)
    assert window_drop(time, ref, phase_ok, errors, 1.2e-9, 0.35) == pytest.approx(17.5e-12)
    assert window_drop(time, ref, phase_ok, errors, 1.2e-9, 0.35) != pytest.approx(20e-12)
    time, ref, phase_ok, errors = lock_sweep(29e-12, sign)
    assert window_drop(time, ref, phase_ok, errors, 1.2e-9, 0.35) == pytest.approx(30e-12)


def test_window_drop_refuses_a_short_run_a_flag_that_never_falls_or_rises_again():
    time, ref, phase_ok, errors = lock_sweep(17e-12)
    with pytest.raises(ModelError, match="reference edges"):
        window_drop(time, ref, phase_ok, errors + [42.5e-12], 1.2e-9, 0.35)
    time, ref, phase_ok, errors = lock_sweep(50e-12)
    with pytest.raises(ModelError, match="never fell"):
        window_drop(time, ref, phase_ok, errors, 1.2e-9, 0.35)
    time, ref, phase_ok, errors = lock_sweep(17e-12)
    phase_ok[time > time[-1] - 0.6e-9] = 0.7
    with pytest.raises(ModelError, match="rose again"):
        window_drop(time, ref, phase_ok, errors, 1.2e-9, 0.35)
    time, ref, phase_ok, errors = lock_sweep(3e-12)
    with pytest.raises(ModelError, match="already low"):
        window_drop(time, ref, phase_ok, errors, 1.2e-9, 0.35)


def test_edge_latency_needs_the_counts_it_asks_for():
    time = np.arange(0, 8e-9, 1e-12)
    clock = np.where((time % 0.25e-9) < 0.125e-9, 0.7, 0.0)
    prescaled = np.where(((time - 0.01e-9) % 1e-9 < 0.5e-9) & (time >= 0.01e-9), 0.7, 0.0)
    fbclk = np.where(((time - 2.03e-9) % 4e-9 < 2e-9) & (time >= 2.03e-9), 0.7, 0.0)
    latency = edge_latency(time, clock, prescaled, fbclk, 0.35, 0.3e-9)
    assert latency == pytest.approx(0.03e-9, abs=2e-12)
    with pytest.raises(ModelError, match="not 3"):
        edge_latency(time, clock, prescaled, fbclk, 0.35, 0.3e-9, 3)


def test_charge_delay_of_a_shifted_pulse():
    time = np.linspace(0, 10e-9, 20001)
    ref = np.where((time % 4e-9) > 1e-9, 0.7, 0.0) * ((time % 4e-9) < 3e-9)
    fb_edges = [1.2e-9, 4.8e-9]
    fb = np.zeros_like(time)
    for edge in fb_edges:
        fb[(time > edge) & (time < edge + 1e-9)] = 0.7
    current = np.zeros_like(time)
    current[(time > 1.05e-9) & (time < 1.25e-9)] = 100e-6
    current[(time > 4.85e-9) & (time < 5.05e-9)] = -100e-6
    delay, each = charge_delay(time, ref, fb, current, 0.35)
    assert delay == pytest.approx(50e-12, abs=1e-12)
    assert each[0] == pytest.approx(each[1], abs=1e-12)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_summary_takes_the_worst_in_both_orders():
    module = bench()
    a = {"cold_start_us": 2.1, "bandwidth_mhz": 9.0, "phase_margin_deg": 61.0, "kvco_ghz_per_v": 25.0}
    b = {"cold_start_us": 2.9, "bandwidth_mhz": 17.0, "phase_margin_deg": 55.0, "kvco_ghz_per_v": 19.0}
    c = {"cold_start_us": 2.5, "bandwidth_mhz": 12.0, "phase_margin_deg": 58.0, "kvco_ghz_per_v": 30.0}
    for order in ({14: a, 15: b}, {14: b, 15: a}):
        figures = module.summary(order)
        assert figures == {"cold_start_us": 2.9, "bandwidth_min_mhz": 9.0, "bandwidth_max_mhz": 17.0,
                           "phase_margin_min_deg": 55.0}
        assert [order[ndiv] for ndiv in module.jitter_cases(order)] == [a]
    for order in ({14: a, 15: c}, {14: c, 15: a}):
        assert sorted(id(order[ndiv]) for ndiv in module.jitter_cases(order)) == sorted([id(a), id(c)])
