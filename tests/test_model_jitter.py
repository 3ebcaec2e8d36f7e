# ----------------------------------------------------------------------------
# test_model_jitter.py  jitter estimate on known spectra and phase responses
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import jitter  # noqa: E402

CARRIER = 4e9
PERIOD = 1 / CARRIER
Q_MAX = 60e-15
BOLTZMANN = 1.380649e-23


# integration

def test_flat_floor_gives_its_known_jitter():
    offsets = jitter.offset_grid()
    ssb = np.full_like(offsets, 1e-10)
    expected = math.sqrt(2 * 1e-10 * 99e6) / (2 * math.pi * CARRIER)
    assert jitter.rms_jitter(offsets, ssb, CARRIER) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(5.598e-12, rel=1e-3)


def test_falling_source_gives_its_known_jitter():
    offsets = jitter.offset_grid()
    ssb = 1e-9 * (1e6 / offsets) ** 2
    expected = math.sqrt(2 * 1e3 * (1 / 1e6 - 1 / 1e8)) / (2 * math.pi * CARRIER)
    assert jitter.rms_jitter(offsets, ssb, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_jitter_halves_at_twice_the_carrier():
    offsets = jitter.offset_grid()
    ssb = np.full_like(offsets, 1e-12)
    assert jitter.rms_jitter(offsets, ssb, 2 * CARRIER) == pytest.approx(
        0.5 * jitter.rms_jitter(offsets, ssb, CARRIER), rel=1e-9)


def test_negative_or_missing_phase_noise_fails():
    offsets = jitter.offset_grid()
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(offsets, -np.ones_like(offsets), CARRIER)
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(offsets, np.full_like(offsets, np.nan), CARRIER)
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(offsets, np.ones(3), CARRIER)


def test_closed_loop_sides_are_not_swapped():
    high_pass, low_pass = jitter.closed_loop(np.array([1e3, 1.0, 1e-3]))
    assert high_pass == pytest.approx([1e-6, 0.25, 1.0], rel=1e-2)
    assert low_pass == pytest.approx([1.0, 0.25, 1e-6], rel=1e-2)


def test_loglog_refuses_offsets_outside_the_sweep():
    with pytest.raises(jitter.JitterError):
        jitter.loglog([1e6, 1e7], [1.0, 1.0], [5e5, 2e6])


# impulse sensitivity function

def synthetic_edges(gamma, charge=1.5e-15, drift=2e-16, count=jitter.KICKS):
    """Six edge series of a ring whose phase answers each kick by gamma(phase)."""
    kicks = jitter.kick_times(PERIOD, count)
    centres = kicks + jitter.KICK_RISE + 0.5 * jitter.KICK_FLAT
    cycles = int((kicks[-1] + 4 * PERIOD) / PERIOD)
    series = []
    for offset in (0.0, 0.5, 1 / 3, 5 / 6, 2 / 3, 1 / 6):
        ideal = (np.arange(cycles) + offset) * PERIOD + 0.1e-12
        edges = ideal + drift * (ideal / PERIOD) ** 2 * PERIOD * 1e-3
        for centre in centres:
            phase = ((centre - 0.1e-12) / PERIOD) % 1.0
            shift = -gamma(phase) * charge / Q_MAX * PERIOD / (2 * math.pi)
            edges = edges + np.where(ideal > centre, shift, 0.0)
        series.append(edges[edges >= jitter.SETTLE])
    return series, kicks, charge


def isf_of(gamma):
    series, kicks, charge = synthetic_edges(gamma)
    steps, period, _ = jitter.phase_steps(series, kicks, PERIOD)
    phases = jitter.kick_phases(series[0], kicks, period)
    return phases, jitter.isf_samples(steps, period, charge, Q_MAX), period


def test_pure_sine_isf_gives_its_known_rms():
    phases, gamma, period = isf_of(lambda x: math.sin(2 * math.pi * x))
    rms, dc = jitter.isf_moments(phases, gamma)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.02)
    assert abs(dc) < 0.02


def test_isf_keeps_its_sign_and_phase():
    phases, gamma, _ = isf_of(lambda x: 0.4 + math.cos(2 * math.pi * x))
    rms, dc = jitter.isf_moments(phases, gamma)
    assert dc == pytest.approx(0.4, abs=0.02)
    assert rms == pytest.approx(math.sqrt(0.16 + 0.5), rel=0.02)
    nearest = np.argmin(np.abs(((phases + 0.5) % 1.0) - 0.5))
    assert gamma[nearest] > 1.2


def test_isf_samples_scale_with_q_max_over_charge():
    steps = np.array([-1e-12])
    once = jitter.isf_samples(steps, PERIOD, 1e-15, Q_MAX)
    assert once[0] == pytest.approx(2 * math.pi * 1e-12 / PERIOD * Q_MAX / 1e-15)
    assert jitter.isf_samples(steps, PERIOD, 2e-15, Q_MAX)[0] == pytest.approx(0.5 * once[0])


def test_phase_steps_refuses_short_series():
    kicks = jitter.kick_times(PERIOD, 3)
    with pytest.raises(jitter.JitterError):
        jitter.phase_steps([np.array([2e-9, 2.25e-9])], kicks, PERIOD)


def test_periodic_refuses_repeated_phases():
    with pytest.raises(jitter.JitterError):
        jitter.periodic([0.1, 0.1, 0.5], [1.0, 2.0, 3.0], jitter.phase_grid())


# conversion of device noise

def test_white_node_noise_follows_gamma_rms():
    phases = np.arange(40) / 40
    gamma = np.sin(2 * math.pi * phases)
    noise_phases = np.arange(12) / 12
    psd = 1e-22
    offsets = np.array([1e6, 1e7])
    low = np.full((12, 2), psd)
    high = np.full(12, psd)
    ssb = jitter.node_ssb(offsets, phases, gamma, noise_phases, low, high, Q_MAX)
    expected = 0.5 * psd / (8 * math.pi ** 2 * offsets ** 2 * Q_MAX ** 2)
    assert ssb == pytest.approx(expected, rel=0.01)


def test_flicker_converts_through_gamma_dc():
    phases = np.arange(40) / 40
    gamma = 0.3 + np.sin(2 * math.pi * phases)
    noise_phases = np.arange(12) / 12
    white, corner = 1e-22, 5e6
    offsets = np.array([1e6, 1e7])
    low = np.tile(white * (1 + corner / offsets), (12, 1))
    high = np.full(12, white)
    ssb = jitter.node_ssb(offsets, phases, gamma, noise_phases, low, high, Q_MAX)
    expected = (0.09 * white * (1 + corner / offsets) + 0.5 * white) / (8 * math.pi ** 2 * offsets ** 2 * Q_MAX ** 2)
    assert ssb == pytest.approx(expected, rel=0.01)


def loop_figures(gain):
    offsets = np.array([1e7, 1e8])
    flat = (np.array([1e5, 1e10]), np.array([1e-22, 1e-22]))
    return offsets, jitter.loop_sources(offsets, np.full(2, gain, dtype=complex), 16, 60e-6, 20e9, 1.2e3,
                                        54e-12, 25.0, 250e6, flat, flat, 0.01)


def test_input_sources_inside_the_loop_bandwidth():
    offsets, ssb = loop_figures(1e6)
    assert ssb["ref"] == pytest.approx(np.full(2, 1e-15 * 256), rel=1e-4)
    x = 2 * math.pi * offsets * 1.2e3 * 54e-12
    resistor = 4 * BOLTZMANN * 298.15 / 1.2e3 * x ** 2 / (1 + x ** 2)
    input_phase = (2 * math.pi * 16 / 60e-6) ** 2 / 2
    assert ssb["r1"] == pytest.approx(input_phase * resistor, rel=0.01)
    assert ssb["pump"] == pytest.approx(input_phase * 1e-22 * 0.01, rel=0.01)
    assert ssb["reg"] == pytest.approx(np.zeros(2), abs=1e-20)


def test_oscillator_side_outside_the_loop_bandwidth():
    offsets, ssb = loop_figures(1e-6)
    assert ssb["reg"] == pytest.approx((20e9) ** 2 * 1e-22 / (2 * offsets ** 2), rel=1e-4)
    assert np.all(ssb["ref"] < 1e-20)
    assert ssb["dcc"] == pytest.approx(np.full(2, 10 ** (jitter.FORWARD_FLOOR / 10)))


# noise files

def test_noise_file_reads_as_a_psd(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e+06  2.0e-12 \n 1.0e+07  2.0e-12 \n 1.0e+08  1.0e-12 \n")
    frequency, psd = jitter.read_noise(path, "pump")
    assert frequency == pytest.approx([1e6, 1e7, 1e8])
    assert psd == pytest.approx([4e-24, 4e-24, 1e-24])


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(tmp_path / "absent.txt", "ring")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(empty, "ring")


@pytest.mark.parametrize("text", [
    "1e6 2e-12\n1e7 not-a-number\n1e8 1e-12\n",
    "1e6 2e-12 3\n1e7 2e-12 3\n1e8 2e-12 3\n",
    "1e6 2e-12\n1e7 -2e-12\n1e8 1e-12\n",
    "1e7 2e-12\n1e6 2e-12\n1e8 1e-12\n",
    "1e6 2e-12\n",
])
def test_garbled_noise_output_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(path, "regulator")


# kicked ring waveforms

def ring_waveforms(gamma, frequency=CARRIER, stop_at=None, current=700e-6):
    """Three sine nodes whose phase jumps by gamma * dq / q_max at each kick."""
    period = 1 / CARRIER
    kicks = jitter.kick_times(period)
    time = np.arange(0.0, kicks[-1] + 4 * period, 1e-12)
    q_max = current / (3 * frequency)
    theta = 2 * np.pi * frequency * time
    for start in kicks:
        centre = start + jitter.KICK_RISE + 0.5 * jitter.KICK_FLAT
        phase = (np.interp(centre, time, theta) / (2 * np.pi)) % 1.0
        theta = theta + np.where(time > centre, gamma(phase) * jitter.KICK_CHARGE / q_max, 0.0)
    nodes = [0.2 + 0.2 * np.sin(theta - 2 * np.pi * k / 3) for k in range(3)]
    if stop_at is not None:
        nodes = [np.where(time > stop_at, node[np.searchsorted(time, stop_at)], node) for node in nodes]
    vreg = np.full_like(time, 0.4)
    supply = np.full_like(time, current)
    return time, nodes + [vreg, supply], kicks


def test_kicked_ring_gives_its_isf_and_q_max():
    time, waves, kicks = ring_waveforms(lambda x: 0.3 + math.sin(2 * math.pi * x))
    result = jitter.analyse_ring(time, waves, kicks, CARRIER)
    rms, dc = jitter.isf_moments(result["phases"], result["gamma"])
    assert dc == pytest.approx(0.3, abs=0.03)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=0.03)
    assert result["q_max"] == pytest.approx(700e-6 / (3 * CARRIER), rel=0.01)
    assert result["states"].shape == (jitter.PHASE_POINTS, 3)
    assert result["states"][0][0] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("frequency", [3e9, 4.4e9])
def test_ring_off_frequency_fails(frequency):
    time, waves, kicks = ring_waveforms(lambda x: math.sin(2 * math.pi * x), frequency=frequency)
    with pytest.raises(jitter.JitterError):
        jitter.analyse_ring(time, waves, kicks, CARRIER)


def test_stopped_ring_fails():
    time, waves, kicks = ring_waveforms(lambda x: math.sin(2 * math.pi * x), stop_at=10e-9)
    with pytest.raises(jitter.JitterError):
        jitter.analyse_ring(time, waves, kicks, CARRIER)


# edge array and buffer

def test_white_edge_noise_gives_a_flat_floor():
    from model import edge_noise
    points = [(0, k * 1e-12, 1e-12) for k in range(10)]
    frequency = np.logspace(5, 10, 26)
    spectra = [(frequency, np.full_like(frequency, 1e-22))] * 10
    offsets = np.array([1e6, 1e7])
    ssb, sigma = edge_noise.edge_ssb(offsets, CARRIER, points, np.full(10, 1e3), spectra)
    assert sigma == pytest.approx(math.sqrt(10 * 1e6 * 1e-22 / 2 * 1e-12), rel=1e-6)
    assert ssb == pytest.approx((2 * math.pi * CARRIER) ** 2 * sigma ** 2 / CARRIER, rel=1e-6)


def test_edge_flicker_moves_edges_together():
    from model import edge_noise
    points = [(0, k * 1e-12, 1e-12) for k in range(10)] + [(1, k * 1e-12, 1e-12) for k in range(10)]
    frequency = np.logspace(5, 10, 26)
    white, corner = 1e-22, 1e7
    spectra = [(frequency, white * (1 + corner / frequency))] * 20
    offsets = np.array([1e6])
    sensitivity = np.concatenate((np.full(10, 1e3), np.full(10, -1e3)))
    ssb, sigma = edge_noise.edge_ssb(offsets, CARRIER, points, sensitivity, spectra)
    excess = white * corner / 1e6 - white * corner / CARRIER
    slow = 2 * (10 * 1e3 * 1e-12) ** 2 * excess
    expected = (2 * math.pi * CARRIER) ** 2 * (2 * sigma ** 2 / CARRIER + slow) / 2
    assert ssb == pytest.approx([expected], rel=1e-3)
