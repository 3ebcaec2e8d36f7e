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
PUMP_STOP = 25e-9
SLOPE_WINDOW = (RELEASE + 2e-9, RELEASE + 10e-9)
LARGE_WINDOW = (RELEASE + 2e-9, RELEASE + 4e-9)
RIPPLE_WINDOW = (RELEASE + 4e-9, RELEASE + 11e-9)
SWEEP_WINDOW = (RELEASE + 1e-9, PUMP_STOP)
CLOCK_DELAY = 2e-9
CMP_STEP = 2e-12
RAMP_PERIOD = 0.5e-9
RAMP_LEVELS = np.concatenate((np.arange(-0.30, -0.0199, 0.004), np.arange(0.02, 0.3001, 0.004)))
TRIM_RANGE = 0.25
FIXED_COMMONS = (0.38, 0.45)
HELD_SUFFIXES = ("", "_cmlow", "_cmhigh")
HOLD_LEVELS = (0.15, 0.0, -0.15, 0.0)
TAP_VDCC = 0.55
TAP_FREQUENCIES = (3.5e9, 4.5e9)
TAP_SETTLE = 6
TAP_CYCLES = 12


class BenchError(RuntimeError):
    pass


def common_mode(vdd):
    return 0.3 * vdd / 0.7


def commons(vdd, held_range):
    """Labelled common modes of the window runs.

    The reference level, the lowest and highest level the pump held, and
    fixed levels above them.
    """
    levels = {"": common_mode(vdd), "_cmlow": held_range[0], "_cmhigh": held_range[1]}
    levels.update({f"_{1e3 * middle:.0f}": middle for middle in FIXED_COMMONS})
    return levels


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


def comparator_bias():
    """The bias block's pump sink through a copy of the pump's 10 uA diode, node ib."""
    return [spice.bias_lines({"ib_dcp": "ib"}).rstrip(),
            "Nd_ib ib ib vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07"]


def clock(period, vdd):
    """A clock through one inverter, rising at CLOCK_DELAY."""
    return [f"Vck cka 0 PULSE({vdd} 0 {CLOCK_DELAY} 20p 20p {period / 2 - 20e-12} {period})",
            "Nck_p ck cka vdrv vdrv pmos_lvt l=20n nfin=4",
            "Nck_n ck cka 0 0 nmos_lvt l=20n nfin=3"]


def stepped(levels, period, stop, middle, suffix=""):
    """PWL sources for vdp and vdn around a common mode, one level a clock."""
    lines = []
    for sign, node in ((1, f"p{suffix}"), (-1, f"n{suffix}")):
        values = [middle + sign * level / 2 for level in levels]
        points = [f"0 {values[0]}"]
        for index in range(1, len(values)):
            # each step lands half a period before the edge that samples it
            change = CLOCK_DELAY + (index - 0.5) * period
            points += [f"{change:.6g} {values[index - 1]:.6g}", f"{change + 20e-12:.6g} {values[index]:.6g}"]
        points.append(f"{stop:.6g} {values[-1]:.6g}")
        lines.append(f"V{node} {node} 0 PWL({' '.join(points)})")
    return lines


def ramp_deck(vdd, middles):
    """A comparator at each common mode on a staircase of vdp - vdn across both thresholds.

    The latch resets every cycle, so its threshold does not depend on the
    clock period and this run steps the staircase every half nanosecond. The
    hold over a whole SAR clock is checked in hold_deck.
    """
    stop = CLOCK_DELAY + RAMP_PERIOD * (len(RAMP_LEVELS) + 0.5)
    lines = [f"Vdd vdd 0 {vdd}", f"Vdrv vdrv 0 {vdd}", f"Vrest vrest 0 {vdd}"] + comparator_bias()
    lines += clock(RAMP_PERIOD, vdd)
    vectors = ["v(ck)"]
    for index, middle in enumerate(middles):
        lines += stepped(RAMP_LEVELS, RAMP_PERIOD, stop, middle, suffix=index)
        lines.append(f"Xramp{index} vrest 0 ck p{index} n{index} ib up{index} dn{index} duty_cmp")
        vectors += [f"v(up{index})", f"v(dn{index})"]
    lines.append(f".tran {CMP_STEP} {stop:.6g}")
    return "\n".join(lines), f"run\nwrdata ramp.txt {' '.join(vectors)}"


def hold_deck(vdd):
    """One comparator on the SAR clock, its input stepped through up, none, dn, none."""
    stop = CLOCK_DELAY + SAR_PERIOD * len(HOLD_LEVELS) + 0.5e-9
    lines = [f"Vdd vdd 0 {vdd}", f"Vdrv vdrv 0 {vdd}", f"Vcmp vcmp 0 {vdd}"] + comparator_bias()
    lines += clock(SAR_PERIOD, vdd)
    lines += stepped(HOLD_LEVELS, SAR_PERIOD, stop, common_mode(vdd))
    lines += ["Xhold vcmp 0 ck p n ib up dn duty_cmp", f".tran {CMP_STEP} {stop:.6g}"]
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

    # common mode while the difference runs out to its limits
    middles = [(values[2 * index] + values[2 * index + 1]) / 2 for index in range(len(DUTIES))]
    low, high = common_range(time, middles, SWEEP_WINDOW)
    figures["cm_min_mv"] = 1e3 * low
    figures["cm_max_mv"] = 1e3 * high
    inside = [np.where(np.abs(differences[duty]) <= TRIM_RANGE, middle, np.nan)
              for duty, middle in zip(DUTIES, middles)]
    trim_low, trim_high = common_range(time, inside, SWEEP_WINDOW, partial=True)
    figures["cm_trim_min_mv"] = 1e3 * trim_low
    figures["cm_trim_max_mv"] = 1e3 * trim_high
    figures["diff_max_mv"] = 1e3 * float(np.max(differences[45.0][time >= SWEEP_WINDOW[0]]))
    figures["diff_min_mv"] = 1e3 * float(np.min(differences[55.0][time >= SWEEP_WINDOW[0]]))

    current = -values[-1]
    return measure.average_power(time, current, context.vdd, *RIPPLE_WINDOW, name="duty_cp supply")


def windows(levels, ups, dns):
    """Thresholds of up (positive) and dn (negative) along a staircase of vdp - vdn."""
    levels = np.asarray(levels, dtype=float)
    positive = levels > 0
    high = threshold(levels[positive], ups[positive])
    low = -threshold(-levels[~positive][::-1], dns[~positive][::-1])
    wrong = bool(np.any(ups[~positive]) or np.any(dns[positive]))
    return high, low, wrong


def window_figures(suffix, middle, ups, dns, stable, required):
    """Thresholds of one comparator run, its checks and any failure.

    A common mode inside the pump's held range must give a window. Above
    it, a run with no window is printed as cmp_window_ok = 0 and does not
    fail the bench.
    """
    figures = {}
    try:
        high, low, wrong = windows(RAMP_LEVELS, ups, dns)
    except BenchError as error:
        if required:
            return figures, [], f"common mode {1e3 * middle:.0f} mV: {error}"
        figures[f"cmp_window_ok{suffix}"] = 0.0
        return figures, [], None
    figures[f"cmp_thr_pos_mv{suffix}"] = 1e3 * high
    figures[f"cmp_thr_neg_mv{suffix}"] = 1e3 * low
    if not required:
        figures[f"cmp_window_ok{suffix}"] = 1.0
    return figures, [stable, not wrong], None


def common_range(time, middles, window, partial=False):
    """Lowest and highest common mode over all waveforms inside the window.

    With partial, points set to NaN are left out, and at least ten must remain.
    """
    mask = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(mask) < 10:
        raise BenchError(f"fewer than ten points between {window[0]:g} and {window[1]:g} s")
    values = np.concatenate([np.asarray(middle, dtype=float)[mask] for middle in middles])
    if partial:
        values = values[~np.isnan(values)]
    if values.size < 10 or not np.all(np.isfinite(values)):
        raise BenchError("the common mode holds values that are not finite, or too few")
    return float(np.min(values)), float(np.max(values))


def run_comparator(context, figures, held_range):
    levels = commons(context.vdd, held_range)
    body, control = ramp_deck(context.vdd, list(levels.values()))
    _, folder = spice.run(context, f"{BENCH}_ramp", body, control)
    time, values = spice.read_wrdata(folder / "ramp.txt", 1 + 2 * len(levels))
    edges = rising_edges(time, values[0], context.vdd, len(RAMP_LEVELS))
    decisions, failures = [], []
    for index, (suffix, middle) in enumerate(levels.items()):
        up, up_stable = held(time, values[1 + 2 * index], edges, RAMP_PERIOD, context.vdd)
        dn, dn_stable = held(time, values[2 + 2 * index], edges, RAMP_PERIOD, context.vdd)
        found, checks, failure = window_figures(suffix, middle, up, dn, up_stable and dn_stable,
                                                required=suffix in HELD_SUFFIXES)
        figures.update(found)
        decisions += checks
        if failure:
            failures.append(failure)

    body, control = hold_deck(context.vdd)
    _, folder = spice.run(context, f"{BENCH}_hold", body, control)
    time, values = spice.read_wrdata(folder / "hold.txt", 4)
    edges = rising_edges(time, values[0], context.vdd, len(HOLD_LEVELS))
    up, up_stable = held(time, values[1], edges, SAR_PERIOD, context.vdd)
    dn, dn_stable = held(time, values[2], edges, SAR_PERIOD, context.vdd)
    levels = np.array(HOLD_LEVELS)
    decisions += [up_stable, dn_stable, np.all(up == (levels > 0.1)), np.all(dn == (levels < -0.1))]
    figures["cmp_decision_ok"] = float(all(decisions) and not failures)

    current = -values[3]
    power = measure.average_power(time, current, context.vdd, edges[0], edges[-1], name="duty_cmp supply")
    return power, failures


def tap_deck(vdd):
    """The output buffer at each band end, from a vdcc driver into 100 fF and the duty pump."""
    lines = [f"Vdd vdd 0 {vdd}", f"Vdcc vdcc 0 {TAP_VDCC}", f"Ven en 0 {vdd}"]
    vectors = []
    stop = 0.0
    for index, frequency in enumerate(TAP_FREQUENCIES):
        period = 1 / frequency
        width = period / 2 - EDGE
        lines += [
            f"Vs{index} s{index} 0 PULSE(0 {TAP_VDCC} {period / 4:.6g} {EDGE} {EDGE} {width:.6g} {period:.6g})",
            f"Nt{index}n d{index} s{index} 0 0 nmos_lvt l=20n nfin=3",
            f"Nt{index}p d{index} s{index} vdcc vdcc pmos_lvt l=20n nfin=4",
            f"Ntt{index}n in{index} d{index} 0 0 nmos_lvt l=20n nfin=3",
            f"Ntt{index}p in{index} d{index} vdcc vdcc pmos_lvt l=20n nfin=4",
            f"Cwd{index} d{index} 0 {{cwire}}",
            f"Cwi{index} in{index} 0 {{cwire}}",
            f"Xbuf{index} vdd vdcc 0 in{index} out{index} outb{index} outbuf",
            f"Cl{index} out{index} 0 100f",
            f"Ib{index} ib{index} 0 dc 10u",
            f"Xcp{index} vdd 0 out{index} outb{index} ib{index} en vdp{index} vdn{index} duty_cp",
        ]
        vectors += [f"v(out{index})", f"v(outb{index})"]
        stop = max(stop, (TAP_SETTLE + TAP_CYCLES + 1) * period)
    lines.append(f".tran 1p {stop:.6g}")
    control = ("run\nlet stop_time = time[length(time) - 1]\n"
               f"echo \"sim_stop = $&stop_time\"\nwrdata tap.txt {' '.join(vectors)}")
    return "\n".join(lines), control, stop


def duty_sum(time, out, outb, level, start, stop):
    """Duty of out plus duty of outb, in percent."""
    return 100 * (measure.duty(time, out, level, start, stop, "out")
                  + measure.duty(time, outb, level, start, stop, "outb"))


def sum_error(sums):
    """The duty sum farthest from 100%, less 100, keeping its sign."""
    sums = np.asarray(sums, dtype=float)
    if sums.size == 0 or not np.all(np.isfinite(sums)):
        raise BenchError("no duty sums, or sums that are not finite")
    return float(sums[np.argmax(np.abs(sums - 100))] - 100)


def run_tap(context, figures):
    body, control, stop = tap_deck(context.vdd)
    printed, folder = spice.run(context, f"{BENCH}_tap", body, control, expect=["sim_stop"])
    if printed["sim_stop"] < stop * 0.999:
        raise BenchError(f"tap run stopped at {printed['sim_stop']:g} s of {stop:g} s")
    time, values = spice.read_wrdata(folder / "tap.txt", 2 * len(TAP_FREQUENCIES))
    sums = []
    for index, frequency in enumerate(TAP_FREQUENCIES):
        period = 1 / frequency
        start = TAP_SETTLE * period
        total = duty_sum(time, values[2 * index], values[2 * index + 1], context.vdd / 2,
                         start, start + TAP_CYCLES * period)
        figures[f"duty_sum_pct_{frequency * 1e-9:.1f}".replace(".", "p")] = total
        sums.append(total)
    figures["duty_sum_err_pct"] = sum_error(sums)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    context = spice.Context(corner=args.corner)

    figures = {}
    pump_power = run_pump(context, figures)
    held_range = (figures["cm_min_mv"] / 1e3, figures["cm_max_mv"] / 1e3)
    comparator_power, failures = run_comparator(context, figures, held_range)
    run_tap(context, figures)
    figures["cp_power_mw"] = pump_power * 1e3
    figures["cmp_power_mw"] = comparator_power * 1e3
    figures["power_mw"] = (pump_power + comparator_power) * 1e3

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(item.ru_utime + item.ru_stime for item in usage)
    figures.update(spice.usage_totals())
    spice.emit(BENCH, figures)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, BenchError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
