# ----------------------------------------------------------------------------
# test_logic_thresholds.py  pump code table of pll_ctrl
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# crossover target, filter, reference, pump steps and the bias string
CROSSOVER = 14e6
R1 = 1.2e3
FREF = 250e6
WINDOW = 64
PUMP_CODE_0 = 40e-6
PUMP_STEP = 1.15
PRESET_SPAN = 0.7 * 18 / 69.5


def table():
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    body = re.search(r"ICP_THRESHOLD = \{([^}]*)\}", text).group(1)
    fields = [int(value) for value in re.findall(r"8'd(\d+)", body)]
    assert len(fields) == 15
    return fields[::-1]


def code_of(difference, thresholds):
    return sum(1 for threshold in thresholds if difference <= threshold)


def test_table_follows_the_crossover_formula():
    k = 2 * math.pi * CROSSOVER * WINDOW * PRESET_SPAN / (R1 * FREF)
    expected = [math.floor(k / (PUMP_CODE_0 * PUMP_STEP**(code - 0.5))) for code in range(1, 16)]
    assert table() == expected


def test_known_gains_land_near_the_target():
    thresholds = table()
    for kvco, ndiv in ((20e9, 16), (20e9, 14), (5e9, 18), (15e9, 14), (30e9, 18)):
        difference = round(WINDOW * kvco * PRESET_SPAN / (ndiv * FREF))
        code = code_of(difference, thresholds)
        crossover = PUMP_CODE_0 * PUMP_STEP**code * R1 * kvco / (2 * math.pi * ndiv)
        assert abs(crossover / CROSSOVER - 1) < 0.08, (kvco, ndiv, code, crossover)


def test_code_falls_as_the_gain_rises():
    thresholds = table()
    codes = [code_of(difference, thresholds) for difference in range(1, 200)]
    assert codes[0] == 15 and codes[-1] == 0
    assert all(a >= b for a, b in zip(codes, codes[1:]))
    assert code_of(58, thresholds) == 3 and code_of(13, thresholds) == 13
