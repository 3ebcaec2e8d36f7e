# ----------------------------------------------------------------------------
# parameters.py  typical-corner loop figures for the logic bench
# ----------------------------------------------------------------------------
"""Writes tests/cases/logic_bench_input_tt.json, the logic bench's own input.
It is typed from the block figures at tt, not from a simulation in the run,
so the bench judges the logic and not the blocks."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.loop import Parameters

OUTPUT = ROOT / "tests" / "cases" / "logic_bench_input_tt.json"

VDD = 0.7
FREF = 250e6

# filter and pump
R1 = 1.2e3
C1 = 54e-12
C2 = 0.9e-12
PUMP_CODE_0 = 40e-6
PUMP_STEP = 1.15
PUMP_SPREAD = 0.03

# Preset levels of the bias block's string (21.5k, 9k, 9k, 30k from vdd).
STRING = (21.5e3, 9e3, 9e3, 30e3)

# The ring runs at 20 GHz/V and 4 GHz in band 4 at 0.388 V, with its
# threshold near 0.188 V. Every band bit adds capacitance, so the gain falls
# by 6% of band 0's capacitance for each band step.
KVCO_BAND4 = 20e9
VCTRL_BAND4 = 0.388
THRESHOLD = 0.188
BAND_STEP = 0.06
LEVELS = np.round(np.arange(0.20, 0.6001, 0.02), 3)

WINDOW = (0.25, VDD - 0.17)
DELAY = 30e-12
REG_POLE = 300e6
LOCK_WINDOW = 50e-12

# vc1 settles from vlo to vhi within 2 mV in 12.3 ns, about 4.5 time constants.
PRESET_TAU = 2.7e-9


def tuning_curves():
    gain_band0 = KVCO_BAND4 * (1 + 4 * BAND_STEP)
    curves = []
    for band in range(16):
        gain = gain_band0 / (1 + band * BAND_STEP)
        curves.append((list(LEVELS), [float(gain * (v - THRESHOLD)) for v in LEVELS]))
    return curves


def preset_levels():
    total = sum(STRING)
    vlo = VDD * STRING[3] / total
    vmid = VDD * (STRING[3] + STRING[2]) / total
    vhi = VDD * (STRING[3] + STRING[2] + STRING[1]) / total
    return vlo, vmid, vhi


def parameters():
    vlo, vmid, vhi = preset_levels()
    return Parameters(
        corner="tt (logic bench input)", vdd=VDD, fref=FREF, r1=R1, c1=C1, c2=C2,
        icp=[PUMP_CODE_0 * PUMP_STEP**code for code in range(16)],
        icp_spread=[PUMP_SPREAD] * 16, bands=tuning_curves(),
        vlo=round(vlo, 4), vmid=round(vmid, 4), vhi=round(vhi, 4), window=WINDOW, delay=DELAY,
        reg_pole=REG_POLE, lock_window=LOCK_WINDOW, preset_tau=PRESET_TAU)


if __name__ == "__main__":
    result = parameters()
    result.validate()
    result.to_json(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
