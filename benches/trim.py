# ----------------------------------------------------------------------------
# trim.py  range and settling of the corrector's fast analog path
# ----------------------------------------------------------------------------
"""Range of the trim pair and settling of the fast path.

Forced runs: the forward path (split, duty amplifier, level converter, ramp
bias, edge array, buffer into 100 fF) on reg_dcc and the bias block, with the
trim pair held at a forced test state by two voltage sources and the duty
pump left out. At the mid code a 65% input loses out's pulses in the edge
array with the trim pair at any state (ff), so each frequency (3.5, 4.5 GHz)
and input duty (35%, 65%) runs at the code that the SAR would hold: two runs
with the trim pair at its centre aim the code at 50% out, a third at that
code starts each forced state. Every state must keep one out edge for each
input edge, and out's duty at the two ends gives the fast path's range.

Closed runs: the same forward path with the duty pump driving the trim pair,
at 4.5 GHz and 50% input, settled at the mid code. The edge array loads a
code one LSB or eight LSB above the mid code and then the mid code again;
each load's settling of vdp - vdn (its one-period mean within 10% of the
step) is timed against the time from a code load to the comparator's next
decision (half a SAR period less the two periods of the load strobe).
"""
import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import edge  # noqa: E402
import loop  # noqa: E402
import monitor  # noqa: E402
from model import measure, spice, transfer  # noqa: E402

BENCH        = "trim"
LOAD         = 100e-15
STEP         = 2e-12
MID_CODE     = 64
WORKERS      = 2
BITS         = tuple(f"c{bit}" for bit in range(7))
HELD         = tuple(f"xedge.r{bit}" for bit in range(7))
SINKS        = {"ib_regdcc": "ib_regdcc", "ib_amp": "ib_amp", "ib_edge": "ib_edge", "vref_dcc": "vref_dcc"}
SLOW_DROP    = ("vdp", "vdn", "ib_dcp")

# forced runs
FREQUENCIES  = (3.5e9, 4.5e9)
DUTIES       = (0.35, 0.65)
CODES        = {0.35: 89, 0.65: 39}
AIM_SPAN     = 6
FORCED_WARM  = 14
FORCED_JUDGED = 8
END_WARM     = 10
FORCED_DRIVEN = ("vdd", "src", "sarclk", "bias_en", "vdp", "vdn") + BITS + tuple(
    f"bias_{port}" for port in spice.BIAS_SINKS if port not in SINKS)

# closed runs
CLOSED_AT    = 4.5e9
CLOSED_DUTY  = 0.50
STEPS        = {"lsb1": 1, "lsb8": 8}
FIRST_LOAD   = 2e-9
CLOSED_SETTLE = 24e-9
SETTLE_STEP  = 5e-12
SETTLE_CHECK = 12
HOLD_TIME    = 11e-9
TAIL         = 1e-9
SAR_DIVIDE   = 64
LOAD_PERIODS = 2
SETTLE_SHARE = 0.10
FINAL_SPAN   = 1.5e-9
MIN_STEP     = 0.5e-3
LSB_PCT      = 0.6
CLOSED_DRIVEN = ("vdd", "src", "sarclk", "bias_en") + BITS + tuple(
    f"bias_{port}" for port in spice.BIAS_SINKS if port not in SINKS and port != "ib_dcp")
CLOSED_VECTORS = ("in", "out", "vdp", "vdn", "vdcc", "xeb.g", "ibr", "xdcp.vref", "xdcp.vcs",
                  "xdcp.xp", "xdcp.xn", "xdcp.gp", "xdcp.gn") + HELD


class BenchError(RuntimeError):
    pass


def bench_vdd(corner):
    """Supply of the corner that a run would use, read without writing anything."""
    if corner is None and os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    table = spice.corners()
    name = corner or "tt"
    if name not in table:
        raise BenchError(f"corner {name!r} is not in the corner table")
    return float(table[name]["vdd"])


def forced_states(text, vdd):
    """Forced trim states (vdp, vdn) in volts from 'vdp:vdn,...'; 'vdd' names
    the supply. The default is both ends, each way round. A state outside 0
    to vdd is refused, naming it."""
    if text is None:
        return {"vdp_high": (vdd, 0.0), "vdn_high": (0.0, vdd)}
    states = {}
    for item in (part.strip() for part in text.split(",")):
        if not item:
            continue
        pair = item.split(":")
        if len(pair) != 2:
            raise BenchError(f"trim state {item!r} is not vdp:vdn")
        try:
            values = tuple(vdd if word.strip() == "vdd" else float(word) for word in pair)
        except ValueError as error:
            raise BenchError(f"trim state {item!r} is not two voltages") from error
        for name, value in zip(("vdp", "vdn"), values):
            if not (np.isfinite(value) and -1e-9 <= value <= vdd + 1e-9):
                raise BenchError(f"trim state {item!r}: {name} = {value:g} V is outside 0 to {vdd:g} V")
        states[f"vdp{values[0]:.3f}_vdn{values[1]:.3f}".replace(".", "p")] = values
    if not states:
        raise BenchError("no trim state given")
    return states


def held_codes(text):
    """Held code for each input duty of the forced runs."""
    codes = dict(CODES)
    for item in (part.strip() for part in (text or "").split(",")):
        if not item:
            continue
        try:
            duty, code = item.split(":")
            codes[int(duty) / 100] = int(code)
        except ValueError as error:
            raise BenchError(f"held code {item!r} is not duty:code") from error
    bad = [code for code in codes.values() if not 0 <= code <= 127]
    if bad or set(codes) != set(DUTIES):
        raise BenchError(f"held codes {codes} do not cover {DUTIES} within 0 to 127")
    return codes


def budget(frequency, periods=0.5):
    """Time from a code load to the comparator's decision that follows it:
    periods SAR periods of SAR_DIVIDE clock periods, less the strobe's."""
    return (periods * SAR_DIVIDE - LOAD_PERIODS) / frequency


# ----------------------------------------------------------------------------
# decks

FORWARD = f"""
* forward path, connected as in dcc
Xsplit vdcc 0 in clk clkb dcc_split
Xamp   vdcc 0 clk clkb vdp vdn ib_amp outp outn duty_amp
Xconv  vdcc 0 outp outn ckconv level_conv
Xeb    vdcc 0 in ib_edge ibr edge_bias
Xedge  vdcc 0 ckconv c0 c1 c2 c3 c4 c5 c6 sarclk ibr ckedge edge_array
Xbuf   vdd vdcc 0 ckedge out outb outbuf
Cload  out 0 {LOAD:g}
"""


def code_lines(code, vdd):
    return "\n".join(f"Vc{bit} c{bit} 0 dc {vdd if (code >> bit) & 1 else 0.0:g}" for bit in range(7))


def forced_deck(frequency, duty, vdp, vdn, vdd, levels, code=MID_CODE, start=None):
    """One forced case: the trim pair at (vdp, vdn), the code held. From the
    forward path's settled levels at code 0 the array took up to 3 ns to
    start at some codes (ff, 65% input), so a run from them keeps only its
    last FORCED_JUDGED periods; a run from the end of a run at the same code
    (start) begins with the trim pair stepped to its state and is judged
    after END_WARM periods."""
    warm = FORCED_WARM if start is None else END_WARM
    stop = (warm + FORCED_JUDGED) / frequency
    if start is None:
        levels = {**forced_levels(levels), **edge.register_levels("xedge", code, levels["vdcc"]),
                  "vdd": vdd, "bias_en": vdd, "vdp": vdp, "vdn": vdn, "src": 0.0, "drv": vdd, "in": 0.0,
                  "sarclk": vdd}
        levels.update({bit: vdd * ((code >> index) & 1) for index, bit in enumerate(BITS)})
        levels.update({f"bias_{port}": vdd for port in spice.BIAS_SINKS if port not in SINKS})
        solve = " uic"
    else:
        levels = {node: value for node, value in start.items() if node not in FORCED_DRIVEN}
        solve = ""
    return (spice.bias_lines(SINKS) + monitor.clock_lines(frequency, duty) + f"""
Vdd    vdd 0 dc {{vdd}}
Xreg   vdd 0 vref_dcc ib_regdcc bias_en vdcc reg_dcc

* forced test state of the trim pair: two sources, the duty pump left out
Vdp    vdp 0 dc {vdp:g}
Vdn    vdn 0 dc {vdn:g}
{FORWARD}
* code held: sarclk stays high, so the register keeps its start code
{code_lines(code, vdd)}
Vsk    sarclk 0 dc {vdd:g}

{monitor.initial_lines(levels)}
.options klu
.tran {STEP:g} {stop:.6g} {warm / frequency:.6g}{solve}
"""), stop, warm


def closed_times(frequency, steps):
    """Times at which sarclk falls (the capture of each code) and the codes:
    the mid code, MID_CODE + steps, then the mid code again."""
    period = 1.0 / frequency
    first = period * np.ceil(FIRST_LOAD / period) + 0.4 * period
    second = first + period * np.ceil(HOLD_TIME / period)
    stop = second + period * np.ceil(HOLD_TIME / period) + TAIL
    return [(first, MID_CODE + steps), (second, MID_CODE)], stop


def closed_code_lines(schedule, vdd):
    """Code lines that change a period ahead of each capture."""
    lines = []
    for bit in range(7):
        level = vdd * ((MID_CODE >> bit) & 1)
        points = [(0.0, level)]
        for when, code in schedule:
            value = vdd * ((code >> bit) & 1)
            if value != level:
                points += [(when - 200e-12, level), (when - 190e-12, value)]
            level = value
        lines.append(f"Vc{bit} c{bit} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")")
    return "\n".join(lines)


def closed_deck(frequency, steps, vdd, levels, settling=False):
    """The closed fast path: the duty pump drives the trim pair. The settling
    run holds the mid code from the forward path's settled levels (every
    net but the pump's integrating nodes, started at its reference), under
    uic with a coarser step; a stepping run starts from the settling run's
    end and solves the devices' inner nodes from it."""
    period = 1.0 / frequency
    if settling:
        schedule, stop = [], period * np.ceil(CLOSED_SETTLE / period)
        levels = {**closed_levels(levels), **edge.register_levels("xedge", MID_CODE, levels["vdcc"])}
        strobe, step, start = f"Vsk    sarclk 0 dc {vdd:g}", SETTLE_STEP, f" {stop - SETTLE_CHECK * period:.6g}"
    else:
        schedule, stop = closed_times(frequency, steps)
        strobe, step, start = edge.strobe_source([when for when, _ in schedule], vdd, 4e-9), STEP, ""
    levels = {node: value for node, value in levels.items() if node not in CLOSED_DRIVEN}
    sinks = {**SINKS, "ib_dcp": "ib_dcp"}
    return (spice.bias_lines(sinks) + monitor.clock_lines(frequency, CLOSED_DUTY) + f"""
Vdd    vdd 0 dc {{vdd}}
Xreg   vdd 0 vref_dcc ib_regdcc bias_en vdcc reg_dcc
{FORWARD}
* duty pump, enabled, on out and outb
Xdcp   vdd 0 out outb ib_dcp bias_en vdp vdn duty_cp

* code steps through the array's register: code lines, then sarclk's fall
{closed_code_lines(schedule, vdd)}
{strobe}

{monitor.initial_lines(levels)}
.options klu
.tran {step:g} {stop:.6g}{start}
"""), stop, schedule


# ----------------------------------------------------------------------------
# measurements

def missing_edges(source_edges, out_edges, start, stop):
    """Input edges in [start, stop] that out did not follow, from the gaps
    between out's edges in input periods; at each end of the window only a
    gap of 1.5 periods or more counts, so an edge that falls on the window's
    edge is not taken for a lost one."""
    source = np.asarray(source_edges, dtype=float)
    source = source[(source >= start) & (source <= stop)]
    if source.size < 3:
        raise measure.MeasureError(f"only {source.size} input edges between {start:g} and {stop:g} s")
    period = float(np.median(np.diff(source)))
    out = np.asarray(out_edges, dtype=float)
    out = out[(out >= start) & (out <= stop)]
    if out.size == 0:
        return source.size, start
    slots = np.round(np.diff(out) / period).astype(int)
    missing = int(np.sum(np.clip(slots - 1, 0, None)))
    missing += int(max(0.0, np.floor((out[0] - start) / period - 0.5)))
    missing += int(max(0.0, np.floor((stop - out[-1]) / period - 0.5)))
    gaps = np.nonzero(slots > 1)[0]
    first = None
    if (out[0] - start) / period >= 1.5:
        first = start
    elif gaps.size:
        first = float(out[gaps[0]] + period)
    elif missing:
        first = float(out[-1] + period)
    return missing, first


def lost_pulses(time, source, out, level, out_level, start, stop):
    """Input edges that out did not follow in the window, rises and falls
    counted apart, and the time of the first (None if none)."""
    lost, first = 0, None
    for sense in ("rise", "fall"):
        missing, when = missing_edges(measure.crossings(time, source, level, sense, "in"),
                                      measure.crossings(time, out, out_level, sense, "out"), start, stop)
        lost += missing
        if when is not None:
            first = when if first is None else min(first, when)
    return lost, first


def forced_figures(time, waves, frequency, vdd, warm=FORCED_WARM):
    """Lost edges and out's duty over the judged periods of a forced run."""
    start = warm / frequency
    stop = time[-1]
    lost, when = lost_pulses(time, waves["in"], waves["out"], vdd / 2, vdd / 2, start, stop)
    result = {"lost_edges": lost, "lost_at": when}
    result["duty_pct"] = float("nan") if lost else 100 * measure.duty(time, waves["out"], vdd / 2, start, stop, "out")
    return result


def mean_per_period(time, value, period):
    """One-period running mean of a waveform, on a uniform grid of period / 50."""
    grid = np.arange(time[0], time[-1], period / 50)
    sampled = np.interp(grid, time, value)
    kernel = np.ones(50) / 50
    return grid[49:], np.convolve(sampled, kernel, mode="valid")


def settle_time(time, value, load, end, period, share=SETTLE_SHARE, final_span=FINAL_SPAN):
    """Settling of value after a load at time load, within [load, end]:
    the step (final less start level), and the time from load after which
    the one-period mean of value stays within share of the step of its final
    level. The final level is the mean over the last final_span of the window;
    a window whose last two halves of that span differ by more than half the
    band has not settled and is refused."""
    grid, mean = mean_per_period(np.asarray(time, float), np.asarray(value, float), period)
    before = mean[(grid > load - 2 * period) & (grid <= load)]
    inside = (grid >= load) & (grid <= end)
    if before.size == 0 or np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"no samples around the load at {load:g} s")
    tail = (grid > end - final_span) & (grid <= end)
    final = float(mean[tail].mean())
    step = final - float(before[-1])
    band = share * abs(step)
    if abs(step) < MIN_STEP:
        raise measure.MeasureError(f"the load at {load:g} s gave no step ({1e3 * step:.3f} mV)")
    half = end - final_span / 2
    early = float(mean[tail & (grid <= half)].mean())
    late = float(mean[tail & (grid > half)].mean())
    if abs(late - early) > band / 2:
        raise measure.MeasureError(f"the load at {load:g} s has not settled by {end:g} s "
                                   f"(still moving {1e3 * (late - early):.2f} mV over {final_span / 2:g} s)")
    outside = np.nonzero(inside & (np.abs(mean - final) > band))[0]
    settled = load if outside.size == 0 else grid[outside[-1]]
    return step, max(0.0, float(settled - load))


def load_times(time, held, level, schedule, period):
    """Time at which the array's register took each scheduled code."""
    segments = transfer.settled_segments(transfer.code_segments(time, held, level, "held code"), 0.75 * period)
    loads = []
    for when, code in schedule:
        taken = [start for start, _, held_code in segments if held_code == code and start > when]
        if not taken:
            raise measure.MeasureError(f"the register never took code {code} after {when:g} s")
        loads.append(taken[0])
    return loads


def closed_figures(time, waves, frequency, schedule, vdd):
    period = 1.0 / frequency
    vdcc = float(np.mean(waves["vdcc"]))
    loads = load_times(time, [waves[bit] for bit in HELD], vdcc / 2, schedule, period)
    difference = waves["vdp"] - waves["vdn"]
    ends = loads[1:] + [time[-1]]
    result = {"steps": []}
    lost, when = lost_pulses(time, waves["in"], waves["out"], vdd / 2, vdd / 2, 2 * period, time[-1])
    result["lost_edges"], result["lost_at"] = lost, when
    for (load, end), (_, code) in zip(zip(loads, ends), schedule):
        step, settle = settle_time(time, difference, load, end, period)
        result["steps"].append({"code": code, "load": load, "step_mv": 1e3 * step, "settle_ns": 1e9 * settle})
    start = period
    result["ripple_mv"] = 1e3 * measure.ripple(time, difference, period, start, loads[0] - period)
    result["vdp_v"] = measure.average(time, waves["vdp"], start, loads[0], "vdp")
    result["vdn_v"] = measure.average(time, waves["vdn"], start, loads[0], "vdn")
    return result


def worst_of(values, sense="max"):
    """The worst value of a named set and its name."""
    if not values:
        raise measure.MeasureError("no case to choose the worst from")
    value = measure.worst(list(values.values()), sense)
    return value, next(name for name in sorted(values) if values[name] == value)


# ----------------------------------------------------------------------------
# runs

def finished(figures, stop, tag):
    if figures["sim_stop"] < stop * 0.999:
        raise spice.SpiceError(f"{tag}: run stopped at {figures['sim_stop']:g} s of {stop:g} s")


def control_lines(vectors):
    saved = " ".join(f"v({name})" for name in vectors)
    return saved, (f"save {saved}\nrun\n"
                   "let stop_time = time[length(time) - 1]\n"
                   "echo \"sim_stop = $&stop_time\"\n"
                   f"wrdata waves.txt {saved}")


def run_forced(context, frequency, duty, state, trims, levels, code, start=None, keep=False):
    """One forced run; with keep, also every node at its end."""
    tag = f"forced_f{frequency / 1e9:.1f}_d{duty * 100:.0f}_{state}".replace(".", "p")
    vdp, vdn = trims[state]
    body, stop, warm = forced_deck(frequency, duty, vdp, vdn, context.vdd, levels, code, start)
    vectors = ("in", "out", "vdcc", "ckconv", "ckedge")
    _, control = control_lines(vectors)
    if keep:
        control = control.split("\n", 1)[1] + "\nset filetype=binary\nwrite end.raw"
    figures, folder = spice.run(context, f"{BENCH}_{tag}", body, control, expect=["sim_stop"])
    finished(figures, stop, tag)
    if start is not None:
        log = (folder / "run.log").read_text()
        if "source stepping failed" in log or "Transient op failed" in log:
            raise spice.SpiceError(f"{tag}: no operating point from the centre run's end")
    time, columns = spice.read_wrdata(folder / "waves.txt", len(vectors))
    result = forced_figures(time, dict(zip(vectors, columns)), frequency, context.vdd, warm)
    if result["lost_edges"]:
        result["message"] = (f"{tag}: out lost {result['lost_edges']} edges at code {code} "
                             f"with vdp {vdp:g} V, vdn {vdn:g} V, first near {result['lost_at'] * 1e9:.2f} ns")
    if keep:
        names, data = loop.read_raw(folder / "end.raw")
        result["end"] = loop.node_values(names, data[-1])
    return tag, (frequency, duty, state), result


def aimed_code(first, second):
    """The code at which out's duty would be 50%, from two (code, duty %)
    runs with the trim pair at its centre, rounded and kept within 0 to 127."""
    (code_a, duty_a), (code_b, duty_b) = first, second
    if code_a == code_b or not (np.isfinite(duty_a) and np.isfinite(duty_b)) or duty_a == duty_b:
        raise measure.MeasureError(f"no duty slope from codes {code_a} and {code_b} "
                                   f"({duty_a:.3f}% and {duty_b:.3f}%)")
    slope = (duty_b - duty_a) / (code_b - code_a)
    if slope <= 0:
        raise measure.MeasureError(f"out's duty falls with the code ({slope:.3f}% a code)")
    return int(np.clip(round(code_a + (50.0 - duty_a) / slope), 0, 127)), slope


def forced_case(context, frequency, duty, trims, levels, guess):
    """One frequency and input duty: two runs with the trim pair at its
    centre (the duty pump's reference) find the code that the SAR would hold
    (out at 50%), and each forced state runs at that code."""
    centre = levels["xdcp.vref"]
    aims, code = [], guess
    for _ in range(2):
        state = f"centre_c{code}"
        _, _, result = run_forced(context, frequency, duty, state, {state: (centre, centre)}, levels, code)
        if "message" in result:
            raise measure.MeasureError(result["message"])
        aims.append((code, result["duty_pct"]))
        code = code - AIM_SPAN if result["duty_pct"] > 50.0 else code + AIM_SPAN
    code, slope = aimed_code(*aims)
    state = f"centre_c{code}"
    _, _, centre_run = run_forced(context, frequency, duty, state, {state: (centre, centre)}, levels, code, keep=True)
    if "message" in centre_run:
        raise measure.MeasureError(centre_run["message"])
    results = {state: run_forced(context, frequency, duty, state, trims, levels, code, centre_run["end"])[2]
               for state in trims}
    return (frequency, duty), {"code": code, "lsb_pct": slope, "centre_pct": centre_run["duty_pct"],
                               "ends": results}


def closed_chain(context, steps, levels):
    """The closed settling run, then each code step from its end."""
    start = closed_start(context, levels)
    return {f"closed_{name}": run_closed(context, name, STEPS[name], start)[1] for name in steps}


def closed_start(context, levels):
    """Every node at the end of the closed settling run at the mid code,
    which ends a whole number of periods in; a ramp bias, array mirror or
    trim pair that still moves by over a millivolt is refused."""
    period = 1.0 / CLOSED_AT
    body, stop, _ = closed_deck(CLOSED_AT, 0, context.vdd, levels, settling=True)
    control = (f"run\nset filetype=binary\nwrite closed.raw")
    _, folder = spice.run(context, f"{BENCH}_closed_settle", body, control)
    names, data = loop.read_raw(folder / "closed.raw")
    monitor.settled_end(names, data, ("xeb.g", "ibr", "vdcc", "vdp", "vdn"), period, stop,
                        "the closed settling run")
    return loop.node_values(names, data[-1])


def run_closed(context, name, steps, levels):
    tag = f"closed_{name}"
    body, stop, schedule = closed_deck(CLOSED_AT, steps, context.vdd, levels)
    _, control = control_lines(CLOSED_VECTORS)
    figures, folder = spice.run(context, f"{BENCH}_{tag}", body, control, expect=["sim_stop"])
    finished(figures, stop, tag)
    log = (folder / "run.log").read_text()
    if "source stepping failed" in log or "Transient op failed" in log:
        raise spice.SpiceError(f"{tag}: no operating point from the settled levels")
    time, columns = spice.read_wrdata(folder / "waves.txt", len(CLOSED_VECTORS))
    result = closed_figures(time, dict(zip(CLOSED_VECTORS, columns)), CLOSED_AT, schedule, context.vdd)
    if result["lost_edges"]:
        result["message"] = (f"{tag}: out lost {result['lost_edges']} edges, codes {MID_CODE} and "
                             f"{MID_CODE + steps}, first near {result['lost_at'] * 1e9:.2f} ns")
    return tag, result


def slow_levels(context, frequency):
    """Every node of the forward path settled at the clock frequency, at 50%
    input and code 0, with the duty pump disabled (its reset holds vdp and
    vdn at its reference): the monitor bench's two settling runs. The ramp
    mirror gate takes about 30 ns to settle through its 1 pF, and a closed
    run started without the second settling run followed its drift."""
    tag = f"start_f{frequency / 1e9:.1f}".replace(".", "p")
    slow = monitor.settled_levels(context, tag, frequency, 0.5, BENCH)
    return monitor.forward_levels(context, tag, frequency, 0.5, slow)


def forced_levels(levels):
    """Start levels of a forced run, which has no duty pump."""
    return {node: value for node, value in levels.items()
            if node not in SLOW_DROP and not node.startswith("xdcp.")}


def closed_levels(levels):
    """Start levels of a closed run: the enabled pump with its integrating
    and filter nodes at the reference, where its reset held them."""
    levels = {node: value for node, value in levels.items() if node != "xdcp.enb"}
    levels.update({node: levels["xdcp.vref"] for node in ("vdp", "vdn", "xdcp.xp", "xdcp.xn", "xdcp.fp", "xdcp.fn", "xdcp.gp", "xdcp.gn")})
    levels["xdcp.enb"] = 0.0
    return levels


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None, help="run folder outside sign-off")
    parser.add_argument("--trims", default=None, help="forced trim states vdp:vdn in volts, comma-separated; "
                        "'vdd' names the supply; both ends each way round by default")
    parser.add_argument("--codes", default=None, help="held code for each input duty, as 35:code,65:code")
    parser.add_argument("--parts", default="forced,closed", help="forced, closed or both")
    parser.add_argument("--steps", default=",".join(STEPS), help="closed-run code steps: " + ", ".join(STEPS))
    args = parser.parse_args()

    trims = forced_states(args.trims, bench_vdd(args.corner))
    codes = held_codes(args.codes)
    parts = [part for part in args.parts.split(",") if part]
    steps = [name for name in args.steps.split(",") if name]
    if not parts or set(parts) - {"forced", "closed"} or set(steps) - set(STEPS):
        raise BenchError(f"unknown parts {args.parts!r} or steps {args.steps!r}")

    context = spice.Context(corner=args.corner, folder=args.folder)
    spice.background()
    forced, closed, failures = {}, {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        frequencies = sorted(set(FREQUENCIES) | {CLOSED_AT})
        starts = {frequency: pool.submit(slow_levels, context, frequency) for frequency in frequencies}
        levels = {frequency: job.result() for frequency, job in starts.items()}
        jobs = {}
        if "closed" in parts:
            jobs[pool.submit(closed_chain, context, steps, levels[CLOSED_AT])] = "closed"
        if "forced" in parts:
            jobs.update({pool.submit(forced_case, context, frequency, duty, trims, levels[frequency],
                                     codes[duty]): "forced" for frequency in FREQUENCIES for duty in DUTIES})
        for job in concurrent.futures.as_completed(jobs):
            try:
                outcome = job.result()
            except (spice.SpiceError, measure.MeasureError) as error:
                failures.append(f"{jobs[job]}: {error}")
                continue
            if jobs[job] == "closed":
                closed.update(outcome)
            else:
                forced[outcome[0]] = outcome[1]

    figures = {}
    for (frequency, duty), case in sorted(forced.items()):
        name = f"f{frequency / 1e9:.1f}_d{duty * 100:.0f}".replace(".", "p")
        figures[f"{name}_code"] = case["code"]
        figures[f"{name}_centre_duty_pct"] = case["centre_pct"]
        ends = {}
        for state, result in sorted(case["ends"].items()):
            print(f"{name} code {case['code']} {state}: lost {result['lost_edges']}, "
                  f"out duty {result['duty_pct']:.3f}%", file=sys.stderr)
            if "message" in result:
                failures.append(result["message"])
            elif np.isfinite(result["duty_pct"]):
                figures[f"{name}_{state}_duty_pct"] = ends[state] = result["duty_pct"]
        if len(ends) == len(case["ends"]) and len(ends) >= 2:
            figures[f"{name}_range_pct"] = max(ends.values()) - min(ends.values())
    if forced:
        figures["trim_lost_edges"] = sum(result["lost_edges"] for case in forced.values()
                                         for result in case["ends"].values())
        ranges = [value for key, value in figures.items() if key.endswith("_range_pct")]
        if len(ranges) == len(forced):
            figures["trim_range_min_pct"] = min(ranges)
            figures["trim_range_max_pct"] = max(ranges)
    if closed:
        settles = {}
        for tag in sorted(closed):
            result = closed[tag]
            for step in result["steps"]:
                name = f"{tag}_to{step['code']}"
                settles[name] = step["settle_ns"]
                figures[f"{name}_step_mv"] = step["step_mv"]
                figures[f"{name}_settle_ns"] = step["settle_ns"]
                print(f"{name}: load at {step['load'] * 1e9:.3f} ns, step {step['step_mv']:.2f} mV, "
                      f"settled in {step['settle_ns']:.2f} ns", file=sys.stderr)
            figures[f"{tag}_ripple_mv"] = result["ripple_mv"]
            figures[f"{tag}_vdp_v"] = result["vdp_v"]
            figures[f"{tag}_vdn_v"] = result["vdn_v"]
            figures[f"{tag}_lost_edges"] = result["lost_edges"]
            if "message" in result:
                failures.append(result["message"])
        worst, name = worst_of(settles)
        print(f"slowest settling: {name}", file=sys.stderr)
        figures["fast_settle_ns"] = worst
        figures["fast_settle_share_pct"] = 100 * worst * 1e-9 / budget(CLOSED_AT)
        figures["fast_settle_share_long_pct"] = 100 * worst * 1e-9 / budget(CLOSED_AT, 1.5)
        lsb = [abs(closed[tag]["steps"][0]["step_mv"]) for tag in closed if tag == "closed_lsb1"]
        if lsb:
            ripple = max(result["ripple_mv"] for result in closed.values())
            figures["trim_ripple_mv"] = ripple
            figures["trim_ripple_duty_pct"] = ripple / lsb[0] * LSB_PCT
    figures["failed_cases"] = len(failures)
    spice.emit_run(BENCH, figures)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
