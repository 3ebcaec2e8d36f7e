#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty_cmp.py  window comparator over the duty pump's common mode
# ----------------------------------------------------------------------------
"""Window of the duty comparator at three common modes of vdp and vdn.

Each comparator takes its ib from the bias block's pump sink through a copy
of the pump's 10 uA diode, as in the corrector. A staircase of vdp - vdn
steps through both thresholds around a fixed common mode, one step a SAR
clock, so the window's servo recovers from each kick as it does in the
corrector. The test stimulus reaches vdp and vdn through 50 kOhm into 20 fF
each, the weakest filter that the pump may leave on them, so the latch's
kick acts as it would there.

The window at a common mode is half the distance between the up and dn
thresholds.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import duty_sense  # noqa: E402
from duty_sense import BenchError  # noqa: E402
from model import measure, spice  # noqa: E402

BENCH = "duty_cmp"
COMMONS = (0.28, 0.31, 0.34)
PERIOD = duty_sense.SAR_PERIOD
STEP = 2e-12
FALL_AHEAD = 1e-9
LEVELS = np.concatenate((np.arange(-0.130, -0.0699, 0.002), np.arange(0.070, 0.1301, 0.002)))
FILTER_R = "50k"
FILTER_C = "20f"


def tag(middle):
    return f"{1e3 * middle:.0f}"


def clock(period, vdd):
    """A clock through one inverter, rising at CLOCK_DELAY and falling FALL_AHEAD
    before each step of the staircase, so that no step lands on a clock edge."""
    high = period / 2 - FALL_AHEAD - 20e-12
    return [f"Vck cka 0 PULSE({vdd} 0 {duty_sense.CLOCK_DELAY} 20p 20p {high:.6g} {period:.6g})",
            "Nck_p ck cka vdrv vdrv pmos_lvt l=20n nfin=4",
            "Nck_n ck cka 0 0 nmos_lvt l=20n nfin=3"]


def ramp_deck(vdd, middles=COMMONS, levels=LEVELS, period=PERIOD):
    """One comparator a common mode, all on the staircase of vdp - vdn."""
    stop = duty_sense.CLOCK_DELAY + period * (len(levels) + 0.5)
    lines = ["Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", "Vcmp vcmp 0 {vdd}"] + duty_sense.comparator_bias()
    # test stimulus: a clock through one inverter and the staircase
    lines += clock(period, vdd)
    vectors = ["v(ck)"]
    for index, middle in enumerate(middles):
        lines += duty_sense.stepped(levels, period, stop, middle, suffix=index)
        lines += [f"Rf_p{index} p{index} vdp{index} {{{FILTER_R}*rspread}}",
                  f"Rf_n{index} n{index} vdn{index} {{{FILTER_R}*rspread}}",
                  f"Cf_p{index} vdp{index} 0 {{{FILTER_C}*cspread}}",
                  f"Cf_n{index} vdn{index} 0 {{{FILTER_C}*cspread}}",
                  f"X{index} vcmp 0 ck vdp{index} vdn{index} ib up{index} dn{index} duty_cmp"]
        vectors += [f"v(up{index})", f"v(dn{index})"]
    lines.append(f".tran {STEP} {stop:.6g}")
    return "\n".join(lines), f"run\nwrdata ramp.txt {' '.join(vectors)} i(Vcmp)", stop


def half_widths(thresholds):
    """Window of each common mode: half the distance from dn's to up's threshold."""
    windows = {}
    for key, (high, low) in thresholds.items():
        if not (np.isfinite(high) and np.isfinite(low)) or high <= 0 or low >= 0:
            raise BenchError(f"common mode {key}: thresholds {high:g} and {low:g} do not bracket zero")
        windows[key] = (high - low) / 2
    return windows


def spread(windows):
    """Centre of the windows' range and the largest departure from it in percent."""
    values = np.asarray(list(windows), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("the spread needs at least two positive windows")
    centre = (values.max() + values.min()) / 2
    return float(centre), float(100 * (values.max() - centre) / centre)


def run_ramp(context, figures):
    body, control, stop = ramp_deck(context.vdd)
    _, folder = spice.run(context, f"{BENCH}_ramp", body, control)
    time, values = spice.read_wrdata(folder / "ramp.txt", 2 + 2 * len(COMMONS))
    if time[-1] < stop * 0.999:
        raise BenchError(f"ramp run stopped at {time[-1]:g} s of {stop:g} s")
    edges = duty_sense.rising_edges(time, values[0], context.vdd, len(LEVELS))
    thresholds, decisions = {}, []
    for index, middle in enumerate(COMMONS):
        up, up_stable = duty_sense.held(time, values[1 + 2 * index], edges, PERIOD, context.vdd)
        dn, dn_stable = duty_sense.held(time, values[2 + 2 * index], edges, PERIOD, context.vdd)
        high, low, wrong = duty_sense.windows(LEVELS, up, dn)
        thresholds[tag(middle)] = (high, low)
        figures[f"thr_pos_mv_{tag(middle)}"] = 1e3 * high
        figures[f"thr_neg_mv_{tag(middle)}"] = 1e3 * low
        decisions += [up_stable, dn_stable, not wrong]
    windows = half_widths(thresholds)
    for key, window in windows.items():
        figures[f"window_mv_{key}"] = 1e3 * window
    centre, departure = spread(windows.values())
    figures["window_centre_mv"] = 1e3 * centre
    figures["window_spread_pct"] = departure
    figures["decision_ok"] = float(all(decisions))
    power = measure.average_power(time, -values[-1], context.vdd, edges[0], edges[-1], name="duty_cmp supply")
    figures["power_uw"] = 1e6 * power / len(COMMONS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None, help="run folder outside sign-off")
    args = parser.parse_args()
    context = spice.Context(corner=args.corner, folder=args.folder)
    figures = {}
    run_ramp(context, figures)
    spice.emit_run(BENCH, figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        sys.exit(f"{BENCH}: {error}")
