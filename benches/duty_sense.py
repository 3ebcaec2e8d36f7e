#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty_sense.py  duty charge pump and window comparator bench
# ----------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, spice

BENCH = "duty_sense"
PERIOD = 250e-12
EDGE = 15e-12
SAR_PERIOD = 64 * PERIOD
DUTIES = (49.4, 50.0, 50.6, 45.0, 55.0)
RELEASE = 1e-9
PUMP_STOP = 13e-9
SLOPE_WINDOW = (RELEASE + 2e-9, RELEASE + 10e-9)
LARGE_WINDOW = (RELEASE + 2e-9, RELEASE + 4e-9)
RIPPLE_WINDOW = (RELEASE + 4e-9, RELEASE + 11e-9)
CLOCK_DELAY = 2e-9
CMP_STEP = 2e-12
RAMP_PERIOD = 1e-9
RAMP_LEVELS = np.concatenate((np.arange(-0.14, -0.0599, 0.002), np.arange(0.06, 0.1401, 0.002)))
HOLD_LEVELS = (0.15, 0.0, -0.15, 0.0)


class BenchError(RuntimeError):
    pass


def common_mode(vdd):
    return 0.3 * vdd / 0.7


def driver(name, source, node):
    """Two inverters from a pulse source into the 100 fF output load."""
    middle = f"{node}_m"
    return [
        f"Np{name}1 {middle} {source} vdrv vdrv pmos_lvt l=20n nfin=8",
        f"Nn{name}1 {middle} {source} 0 0 nmos_lvt l=20n nfin=6",
        f"Np{name}2 {node} {middle} vdrv vdrv pmos_lvt l=20n nfin=48",
        f"Nn{name}2 {node} {middle} 0 0 nmos_lvt l=20n nfin=36",
        f"Cl{name} {node} 0 100f",
    ]


def pump_deck(vdd):
    lines = [f"Vdrv vdrv 0 {vdd}", f"Vcp vcp 0 {vdd}", f"Vrest vrest 0 {vdd}",
             f"Ven en 0 PWL(0 0 {RELEASE} 0 {RELEASE + 20e-12} {vdd})"]
    for index, duty in enumerate(DUTIES):
        width = duty / 100 * PERIOD - EDGE
        lines += [f"Va{index} a{index} 0 PULSE(0 {vdd} 50p {EDGE} {EDGE} {width} {PERIOD})",
                  f"Vb{index} b{index} 0 PULSE({vdd} 0 50p {EDGE} {EDGE} {width} {PERIOD})"]
        lines += driver(f"o{index}", f"a{index}", f"out{index}")
        lines += driver(f"ob{index}", f"b{index}", f"outb{index}")
        supply = "vcp" if duty == 50.0 else "vrest"
        lines += [f"Ib{index} ib{index} 0 dc 10u",
                  f"Xcp{index} {supply} 0 out{index} outb{index} ib{index} en vdp{index} vdn{index} duty_cp"]
    lines.append(f".tran 2p {PUMP_STOP}")
    vectors = " ".join(f"v(vdp{index}) v(vdn{index})" for index in range(len(DUTIES)))
    control = ["run", f"wrdata pump.txt {vectors} i(Vcp)"]
    return "\n".join(lines), "\n".join(control)


def clock(period, vdd):
    """A clock through one inverter, rising at CLOCK_DELAY."""
    return [f"Vck cka 0 PULSE({vdd} 0 {CLOCK_DELAY} 20p 20p {period / 2 - 20e-12} {period})",
            "Nck_p ck cka vdrv vdrv pmos_lvt l=20n nfin=4",
            "Nck_n ck cka 0 0 nmos_lvt l=20n nfin=3"]


def stepped(levels, period, stop, vdd):
    """PWL sources for vdp and vdn around the pump's common mode, one level a clock."""
    middle = common_mode(vdd)
    lines = []
    for sign, node in ((1, "p"), (-1, "n")):
        values = [middle + sign * level / 2 for level in levels]
        points = [f"0 {values[0]}"]
        for index in range(1, len(values)):
            # each step lands half a period before the edge that samples it
            change = CLOCK_DELAY + (index - 0.5) * period
            points += [f"{change:.6g} {values[index - 1]:.6g}", f"{change + 20e-12:.6g} {values[index]:.6g}"]
        points.append(f"{stop:.6g} {values[-1]:.6g}")
        lines.append(f"V{node} {node} 0 PWL({' '.join(points)})")
    return lines


def ramp_deck(vdd):
    """One comparator on a staircase of vdp - vdn across both thresholds.

    The latch resets every cycle, so its threshold does not depend on the
    clock period and this run steps the staircase once a nanosecond. The
    hold over a whole SAR clock is checked in hold_deck.
    """
    stop = CLOCK_DELAY + RAMP_PERIOD * (len(RAMP_LEVELS) + 0.5)
    lines = [f"Vdrv vdrv 0 {vdd}", f"Vrest vrest 0 {vdd}"] + clock(RAMP_PERIOD, vdd)
    lines += stepped(RAMP_LEVELS, RAMP_PERIOD, stop, vdd)
    lines += ["Xramp vrest 0 ck p n up dn duty_cmp", f".tran {CMP_STEP} {stop:.6g}"]
    return "\n".join(lines), "run\nwrdata ramp.txt v(ck) v(up) v(dn)"


def hold_deck(vdd):
    """One comparator on the SAR clock, its input stepped through up, none, dn, none."""
    stop = CLOCK_DELAY + SAR_PERIOD * len(HOLD_LEVELS) + 0.5e-9
    lines = [f"Vdrv vdrv 0 {vdd}", f"Vcmp vcmp 0 {vdd}"] + clock(SAR_PERIOD, vdd)
    lines += stepped(HOLD_LEVELS, SAR_PERIOD, stop, vdd)
    lines += ["Xhold vcmp 0 ck p n up dn duty_cmp", f".tran {CMP_STEP} {stop:.6g}"]
    return "\n".join(lines), "run\nwrdata hold.txt v(ck) v(up) v(dn) i(Vcmp)"


def slope(time, value, window):
    mask = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(mask) < 10:
        raise BenchError(f"fewer than ten points between {window[0]:g} and {window[1]:g} s")
    return float(np.polyfit(time[mask], value[mask], 1)[0])


def sample(time, value, instants):
    if np.min(instants) < time[0] or np.max(instants) > time[-1]:
        raise BenchError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def threshold(levels, decisions):
    """Midpoint between the last input that gave no decision and the first that did.

    The decisions must switch once, from all off to all on, along the ramp.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.size != decisions.size or levels.size < 2:
        raise BenchError("levels and decisions do not pair up")
    if not np.all(np.diff(levels) > 0) and not np.all(np.diff(levels) < 0):
        raise BenchError("the ramp is not monotonic")
    changes = np.nonzero(np.diff(decisions.astype(int)))[0]
    if changes.size != 1 or decisions[0] or not decisions[-1]:
        raise BenchError(f"decisions switch {changes.size} times along the ramp, expected one rise")
    index = changes[0]
    return float((levels[index] + levels[index + 1]) / 2)


def held(time, value, edges, period, vdd):
    """Decision after each edge, checked early, mid-period and just before the next edge."""
    offsets = (min(1e-9, period / 4), period / 2, period - min(0.1e-9, period / 10))
    checks = [sample(time, value, edges + offset) for offset in offsets]
    states = [check > vdd / 2 for check in checks]
    settled = all(np.all(np.abs(check - vdd / 2) > 0.4 * vdd) for check in checks)
    stable = settled and np.all(states[0] == states[1]) and np.all(states[1] == states[2])
    return states[2], bool(stable)


def rising_edges(time, value, vdd, count):
    edges = measure.crossings(time, value, vdd / 2, "rise", name="comparator clock")
    if edges.size < count:
        raise BenchError(f"{edges.size} clock edges, expected {count}")
    return edges[:count]


def run_pump(context, figures):
    body, control = pump_deck(context.vdd)
    _, folder = spice.run(context, f"{BENCH}_pump", body, control)
    time, values = spice.read_wrdata(folder / "pump.txt", 2 * len(DUTIES) + 1)
    differences = {duty: values[2 * index] - values[2 * index + 1] for index, duty in enumerate(DUTIES)}
    if time[-1] < PUMP_STOP * 0.999:
        raise BenchError(f"pump run stopped at {time[-1]:g} s")

    slopes = {duty: slope(time, differences[duty], SLOPE_WINDOW) for duty in (49.4, 50.0, 50.6)}
    slopes.update({duty: slope(time, differences[duty], LARGE_WINDOW) for duty in (45.0, 55.0)})
    per_pct = (slopes[49.4] - slopes[50.6]) / 1.2
    figures["gain_mv_per_pct_per_clk"] = per_pct * SAR_PERIOD * 1e3
    order = [slopes[duty] for duty in (45.0, 49.4, 50.0, 50.6, 55.0)]
    figures["cp_sign_ok"] = float(all(a > b for a, b in zip(order, order[1:])) and order[0] > 0 > order[-1])
    figures["cp_offset_pct"] = slopes[50.0] / per_pct
    figures["ripple_mv"] = 1e3 * measure.worst(
        [measure.ripple(time, differences[duty], PERIOD, *RIPPLE_WINDOW, name=f"vdp - vdn at {duty}%")
         for duty in (49.4, 50.0, 50.6)], "max")

    middle = DUTIES.index(50.0)
    mask = (time >= RIPPLE_WINDOW[0]) & (time <= RIPPLE_WINDOW[1])
    figures["cm_mv"] = 1e3 * float(np.mean((values[2 * middle] + values[2 * middle + 1])[mask]) / 2)
    current = -values[-1]
    return measure.average_power(time, current, context.vdd, *RIPPLE_WINDOW, name="duty_cp supply")


def run_comparator(context, figures):
    body, control = ramp_deck(context.vdd)
    _, folder = spice.run(context, f"{BENCH}_ramp", body, control)
    time, values = spice.read_wrdata(folder / "ramp.txt", 3)
    edges = rising_edges(time, values[0], context.vdd, len(RAMP_LEVELS))
    up, up_stable = held(time, values[1], edges, RAMP_PERIOD, context.vdd)
    dn, dn_stable = held(time, values[2], edges, RAMP_PERIOD, context.vdd)
    positive = RAMP_LEVELS > 0
    figures["cmp_thr_pos_mv"] = 1e3 * threshold(RAMP_LEVELS[positive], up[positive])
    figures["cmp_thr_neg_mv"] = -1e3 * threshold(-RAMP_LEVELS[~positive][::-1], dn[~positive][::-1])
    decisions = [up_stable, dn_stable, not np.any(up[~positive]), not np.any(dn[positive])]

    body, control = hold_deck(context.vdd)
    _, folder = spice.run(context, f"{BENCH}_hold", body, control)
    time, values = spice.read_wrdata(folder / "hold.txt", 4)
    edges = rising_edges(time, values[0], context.vdd, len(HOLD_LEVELS))
    up, up_stable = held(time, values[1], edges, SAR_PERIOD, context.vdd)
    dn, dn_stable = held(time, values[2], edges, SAR_PERIOD, context.vdd)
    levels = np.array(HOLD_LEVELS)
    decisions += [up_stable, dn_stable, np.all(up == (levels > 0.1)), np.all(dn == (levels < -0.1))]
    figures["cmp_decision_ok"] = float(all(decisions))

    current = -values[3]
    return measure.average_power(time, current, context.vdd, edges[0], edges[-1], name="duty_cmp supply")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    context = spice.Context(corner=args.corner)

    figures = {}
    pump_power = run_pump(context, figures)
    comparator_power = run_comparator(context, figures)
    figures["cp_power_mw"] = pump_power * 1e3
    figures["cmp_power_mw"] = comparator_power * 1e3
    figures["power_mw"] = (pump_power + comparator_power) * 1e3

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(item.ru_utime + item.ru_stime for item in usage)
    spice.emit(BENCH, figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, BenchError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
