# ----------------------------------------------------------------------------
# test_spur_measure.py  spur bench measurements on known signals
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spur  # noqa: E402
from model import measure  # noqa: E402

FREF = 250e6


def grid(cycles=4, points=4000):
    return np.linspace(0.0, cycles / FREF, points * cycles + 1)


def test_fundamental_of_a_tone_on_a_ramp():
    time = grid()
    value = 0.39 + 2e3 * time + 5e-6 * np.sin(2 * np.pi * FREF * time + 0.7)
    assert spur.fundamental(time, value, FREF, 0.0, 4) == pytest.approx(5e-6, rel=0.01)


def test_fundamental_ignores_the_second_harmonic():
    time = grid()
    value = 3e-6 * np.cos(2 * np.pi * FREF * time) + 8e-6 * np.cos(4 * np.pi * FREF * time)
    assert spur.fundamental(time, value, FREF, 0.0, 4) == pytest.approx(3e-6, rel=0.01)


def test_fundamental_rejects_a_short_record():
    time = grid(cycles=2)
    with pytest.raises(measure.MeasureError):
        spur.fundamental(time, np.zeros_like(time), FREF, 0.0, 4)


def test_cycle_charges_of_pulses():
    time = grid(cycles=3, points=40000)
    period = 1 / FREF
    phase = np.mod(time, period)
    current = np.where((phase > 1e-9) & (phase < 1.05e-9), 100e-6, 0.0)
    current -= np.where((phase > 1e-9) & (phase < 1.02e-9), 100e-6, 0.0)
    charges = spur.cycle_charges(time, current, 0.0, period, 3)
    assert charges == pytest.approx([3e-15] * 3, rel=0.02)


def test_cycle_charges_keeps_the_sign():
    time = grid(cycles=2, points=40000)
    current = np.where(np.mod(time, 1 / FREF) < 1e-10, -50e-6, 0.0)
    assert np.all(spur.cycle_charges(time, current, 0.0, 1 / FREF, 2) < 0)


def test_cycle_charges_rejects_a_window_past_the_end():
    time = grid(cycles=2)
    with pytest.raises(measure.MeasureError):
        spur.cycle_charges(time, np.zeros_like(time), 0.0, 1 / FREF, 3)


def test_spur_of_a_known_tone():
    # 10 GHz/V and 50 uV give a modulation index of 1e-3, -66 dBc
    assert spur.spur_dbc(10e9, 50e-6) == pytest.approx(20 * np.log10(1e-3), abs=0.01)
    assert spur.spur_dbc(20e9, 50e-6) == pytest.approx(spur.spur_dbc(10e9, 50e-6) + 6.02, abs=0.01)


def test_spur_rejects_a_missing_gain():
    with pytest.raises(measure.MeasureError):
        spur.spur_dbc(0.0, 50e-6)


def test_zero_charge_offset_in_both_orders():
    assert spur.zero_charge_offset((0.0, 5e-12), (-2e-16, 3e-16)) == pytest.approx(2e-12)
    assert spur.zero_charge_offset((5e-12, 0.0), (3e-16, -2e-16)) == pytest.approx(2e-12)


def test_zero_charge_offset_rejects_a_wrong_sign():
    with pytest.raises(measure.MeasureError):
        spur.zero_charge_offset((0.0, 5e-12), (3e-16, -2e-16))


def test_missing_ring_cells_are_found():
    netlist = ".subckt reg vdd vss vctrl ib en vreg\n.ends\n.SUBCKT ring_tap a b\n.ends\n"
    assert spur.defined_cells(netlist) == {"reg", "ring_tap"}


class Context:
    vdd = 0.7


def ring_record(monkeypatch, frequency, stop, settle_frequency=None):
    """A clock at frequency from the settling time on, faster before it, ending at stop."""
    time = np.arange(0.0, stop, 1e-12)
    phase = frequency * time
    if settle_frequency:
        early = time < spur.KVCO_SETTLE
        phase = np.where(early, settle_frequency * time,
                         settle_frequency * spur.KVCO_SETTLE + frequency * (time - spur.KVCO_SETTLE))
    clock = np.where(np.mod(phase, 1.0) < 0.5, 0.7, 0.0)
    monkeypatch.setattr(spur, "run_stepped", lambda *args: Path("."))
    monkeypatch.setattr(spur.spice, "read_wrdata", lambda path, columns: (time, [clock]))


def test_ring_frequency_known_answer(monkeypatch):
    ring_record(monkeypatch, 3.2e9, spur.KVCO_STOP + 13e-12, settle_frequency=6.4e9)
    frequency = spur.ring_frequency(Context(), "ring", 0.39, 8)
    assert frequency == pytest.approx(3.2e9, rel=1e-3)


def test_ring_frequency_refuses_a_short_run(monkeypatch):
    ring_record(monkeypatch, 3.2e9, spur.KVCO_STOP - 0.2e-9)
    with pytest.raises(spur.spice.SpiceError):
        spur.ring_frequency(Context(), "ring", 0.39, 8)
