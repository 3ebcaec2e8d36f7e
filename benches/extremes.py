# ----------------------------------------------------------------------------
# extremes.py  out's pulses at the ends of the SAR's code clamp
# ----------------------------------------------------------------------------
"""Every edge of the input clock must give an edge of out at every code that
the SAR can reach, so the logic clamps its codes to CODE_MIN..CODE_MAX.

Each case holds the forward path (split, duty amplifier, level converter,
ramp bias, edge array and buffer into 100 fF) at one end of the clamp, with
the input duty and the trim pair at the ends that push out's duty the same
way as the code: CODE_MIN with 35% input and the trim pair at its low end,
CODE_MAX with 65% input and the trim pair at its high end. The trim pair is
a forced test state from two voltage sources at the rails, and the duty pump
is left out, so no state that the pump can reach is missed. Cases run at 3.5
and 4.5 GHz on the corner's nominal die, and at tt also on the die of one
mismatch seed.

A case starts from the slow nodes (bias, reg_dcc, ramp bias) of the monitor
bench's settling run at the case's clock, with the forward path from rest,
and is judged after WARM, once the array's mirror gate has left its start.
Out's rising and falling edges are counted against the input clock's from
the gaps between them, so a drift of the forward path's delay moves no count.

With --walk the bench instead steps the code by one from the middle of the
range outward to 0 and to 127, each code held CODE_TIME, and names the codes
at which out lost an edge; the clamp is chosen from these walks.
"""
import argparse
import concurrent.futures
import copy
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import crossing  # noqa: E402
import edge  # noqa: E402
import loop  # noqa: E402
import monitor  # noqa: E402
from dcc import mismatch  # noqa: E402
from model import measure, spice  # noqa: E402

BENCH       = "extremes"
SAR         = ROOT / "rtl" / "duty_sar.sv"
CODE_MIN    = 29
CODE_MAX    = 108
FREQUENCIES = (3.5e9, 4.5e9)
SEED        = 1
SEED_CORNER = "tt"
STEP        = 2e-12
WARM        = 20e-9
JUDGED      = 24
WORKERS     = 2
WALK_FROM   = {"min": 56, "max": 48}
WALK_WARM   = 8
SETTLE_DRIFT = 2e-3
VECTORS     = ("in", "out", "ibr", "vdcc")

# End of the clamp: input duty and trim end that push out's duty the same way
# as the code. A higher code gives out a higher duty (edge and monitor
# benches). At tt, 4.5 GHz, 50% input and code 64, out's duty was 50.46%
# with vdp high and vdn low, and 46.10% the other way round.
ENDS = {"min": (0.35, "vdn_high"), "max": (0.65, "vdp_high")}

# Trim pair states: the two ends, and both at the duty pump's common-mode
# reference (3/7 of vdd), where the fast path adds nothing, for walks that
# look at the array alone.
TRIMS = {**crossing.TRIMS, "mid": (3 / 7, 3 / 7)}


class BenchError(RuntimeError):
    pass


def check_code(code):
    """A code that the array can take; anything else is refused by name."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 127:
        raise BenchError(f"code {code!r} is outside 0 to 127")
    return int(code)


def sar_clamp(path=SAR):
    """CODE_MIN and CODE_MAX from the SAR's parameters, refused when either is
    missing, repeated or out of order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} does not exist")
    text = path.read_text()
    found = {}
    for name in ("CODE_MIN", "CODE_MAX"):
        values = re.findall(rf"\bparameter\s+(?:int\s+)?(?:unsigned\s+)?{name}\s*=\s*(\d+)\b", text)
        if len(values) != 1:
            raise BenchError(f"{path.name} holds {len(values)} parameters {name}, expected one")
        found[name] = check_code(int(values[0]))
    if found["CODE_MIN"] >= found["CODE_MAX"]:
        raise BenchError(f"{path.name}: CODE_MIN {found['CODE_MIN']} is not below CODE_MAX {found['CODE_MAX']}")
    return found["CODE_MIN"], found["CODE_MAX"]


def case_tag(end, frequency, seed=None):
    tag = f"{end}_f{frequency / 1e9:.1f}".replace(".", "p")
    return tag if seed is None else f"{tag}_seed{seed}"


def case_list(corner, code_min, code_max, frequencies=FREQUENCIES, seed=SEED, walk=False):
    """Cases of one corner: (tag, end, codes, frequency, seed). A held case has
    one code; a walk steps from the middle outward to the last code."""
    code_min, code_max = check_code(code_min), check_code(code_max)
    if code_min >= code_max:
        raise BenchError(f"CODE_MIN {code_min} is not below CODE_MAX {code_max}")
    seeds = [None] + ([seed] if corner == SEED_CORNER and seed is not None else [])
    cases = []
    for chosen in seeds:
        for frequency in frequencies:
            for end in ("min", "max"):
                if walk:
                    codes = (list(range(WALK_FROM["min"], -1, -1)) if end == "min"
                             else list(range(WALK_FROM["max"], 128)))
                else:
                    codes = [code_min if end == "min" else code_max]
                cases.append((case_tag(end, frequency, chosen), end, codes, frequency, chosen))
    return cases


# ----------------------------------------------------------------------------
# measurements

def lost_edges(in_rises, out_rises, out_falls, start, stop):
    """Input periods in the window in which out gave no rising or no falling
    edge, and out edges beyond one of each a period, counted from the gaps
    between out's edges in input periods; with the time of the first loss, or
    None."""
    missing, extra, times = 0, 0, []
    for edges in (out_rises, out_falls):
        lost, gained = loop.lost_edges(in_rises, edges, start, stop)
        missing += lost
        extra += gained
        times += loss_times(in_rises, edges, start, stop)
    if (missing + extra == 0) != (not times):
        raise measure.MeasureError(f"{missing + extra} lost or extra edges but {len(times)} times of loss")
    return missing + extra, (min(times) if times else None)


def narrowest_pulse(rises, falls):
    """Shortest high or low time of a clock, from each edge to the next of the
    other kind; refused without an edge of each kind."""
    rises, falls = np.sort(np.asarray(rises, dtype=float)), np.sort(np.asarray(falls, dtype=float))
    if rises.size == 0 or falls.size == 0:
        raise measure.MeasureError("the clock needs a rising and a falling edge for its pulse widths")
    widths = []
    for first, other in ((rises, falls), (falls, rises)):
        after = np.searchsorted(other, first, side="right")
        inside = after < other.size
        widths.extend(other[after[inside]] - first[inside])
    if not widths:
        raise measure.MeasureError("no edge is followed by one of the other kind")
    return float(min(widths))


def analyse(time, waves, frequency, vdd, start, stop):
    """Lost edges, duty, frequency against the input's and narrowest pulse of
    out over [start, stop], and the mirror gate's drift over it."""
    level = vdd / 2
    window = lambda edges: edges[(edges >= start) & (edges <= stop)]  # noqa: E731
    in_rises = measure.crossings(time, waves["in"], level, "rise", "in")
    if window(in_rises).size < 3:
        raise measure.MeasureError(f"the input clock rose {window(in_rises).size} times in the judged window")
    out_rises = measure.crossings(time, waves["out"], level, "rise", "out")
    out_falls = measure.crossings(time, waves["out"], level, "fall", "out")
    lost, first = lost_edges(in_rises, out_rises, out_falls, start, stop)
    kept = window(out_rises)
    figures = {"lost_edges": lost, "first_loss_s": first}
    if kept.size >= 2:
        figures["frequency_ratio"] = ((kept.size - 1) / (kept[-1] - kept[0])) / frequency
    else:
        figures["frequency_ratio"] = 0.0
    try:
        figures["duty_pct"] = measure.duty(time, waves["out"], level, start, stop, "out") * 100
    except measure.MeasureError:
        figures["duty_pct"] = float("nan")
    try:
        figures["narrowest_ps"] = narrowest_pulse(window(out_rises), window(out_falls)) * 1e12
    except measure.MeasureError:
        figures["narrowest_ps"] = 0.0
    early = measure.average(time, waves["ibr"], start, start + 4 / frequency, "ibr")
    late = measure.average(time, waves["ibr"], stop - 4 / frequency, stop, "ibr")
    figures["drift_ibr_mv"] = (late - early) * 1e3
    return figures


def losses_by_code(loss_times, codes, starts, latency):
    """Lost edges a code of a walk: each loss at time t belongs to the code
    whose window holds t - latency. starts are the windows' starts."""
    starts = np.asarray(starts, dtype=float)
    if starts.size != len(codes) or starts.size == 0:
        raise measure.MeasureError(f"{starts.size} window starts for {len(codes)} codes")
    if np.any(np.diff(starts) <= 0):
        raise measure.MeasureError("the walk's windows are not in time order")
    counts = {code: 0 for code in codes}
    for when in loss_times:
        index = int(np.searchsorted(starts, when - latency, side="right")) - 1
        if index >= 0:
            counts[codes[index]] += 1
    return counts


def loss_times(in_rises, out_edges, start, stop):
    """Times of out's edges after which out skipped an input period, and of
    the window's start when out began late."""
    ring = np.asarray(in_rises, dtype=float)
    ring = ring[(ring >= start) & (ring <= stop)]
    if ring.size < 3:
        raise measure.MeasureError(f"only {ring.size} input edges between {start:g} and {stop:g} s")
    period = float(np.median(np.diff(ring)))
    out = np.asarray(out_edges, dtype=float)
    out = out[(out >= start) & (out <= stop)]
    if out.size == 0:
        return [float(start)]
    times = []
    if out[0] - start >= period:
        times.append(float(start))
    slots = np.round(np.diff(out) / period).astype(int)
    for when, slot in zip(out[:-1], slots):
        times += [float(when)] * max(int(slot) - 1, 1 if slot == 0 else 0)
    if stop - out[-1] >= period:
        times.append(float(out[-1]))
    return times


def walk_duties(time, out, level, codes, starts, hold):
    """out's duty in % over the second half of each code's window, None where
    it holds fewer than two rising edges of out or a pulse was lost or split."""
    duties = {}
    for code, start in zip(codes, starts):
        try:
            duties[code] = measure.duty(time, out, level, start + hold / 2, start + hold, "out") * 100
        except measure.MeasureError:
            duties[code] = None
    return duties


def first_failing(counts, end):
    """The first code from the middle outward that lost an edge, None when
    none did, and the last code kept before it."""
    order = sorted(counts, reverse=(end == "min"))
    for index, code in enumerate(order):
        if counts[code] > 0:
            return code, (order[index - 1] if index else None)
    return None, order[-1]


def recommended(first_fails, margin):
    """The widest clamp that keeps margin codes from every first failing code
    of the low walks and the high walks."""
    low = [code for end, code in first_fails if end == "min" and code is not None]
    high = [code for end, code in first_fails if end == "max" and code is not None]
    code_min = max(low) + 1 + margin if low else 0
    code_max = min(high) - 1 - margin if high else 127
    return check_code(max(code_min, 0)), check_code(min(code_max, 127))


# ----------------------------------------------------------------------------
# decks

def forward_path():
    """The monitor bench's forward path without its duty pump."""
    lines = monitor.FORWARD_PATH.split("\n* duty pump")[0]
    if "Xedge" not in lines or "Xdcp" in lines:
        raise BenchError("the monitor bench's forward path is not in the form this bench expects")
    return lines


def code_lines(codes, frequency, vdd, warm):
    """Sources of the code bits and sarclk, and the start of each code's window.

    A held code is a level on each bit and sarclk stays high, so the register
    keeps the code that it starts with. A walk holds its first code for warm
    windows and each code for edge.CODE_TIME, through the edge bench's PWL
    bits and SAR clock, which the array takes within the first period."""
    codes = [check_code(code) for code in codes]
    if len(codes) == 1:
        lines = [f"Vc{bit} c{bit} 0 dc {vdd * ((codes[0] >> bit) & 1):g}" for bit in range(7)]
        return lines + [f"Vsk    sarclk 0 dc {vdd:g}"], []
    period = 1.0 / frequency
    walk = [codes[0]] * warm + codes
    lines = edge.code_sources(walk, vdd, edge.AHEAD * period)
    falls = [edge.RUN_IN + index * edge.CODE_TIME - edge.AHEAD * period for index in range(1, len(walk))]
    lines.append(edge.strobe_source(falls, vdd, edge.CODE_TIME / 2))
    starts = [edge.RUN_IN + (warm + index) * edge.CODE_TIME for index in range(len(codes))]
    return lines, starts


def case_deck(frequency, duty, trim, vdd, levels, codes, stop, warm=WALK_WARM):
    vdp, vdn = (vdd * level for level in TRIMS[trim])
    driven = crossing.driven_levels(vdd, vdp, vdn)
    driven.update({f"c{bit}": vdd * ((codes[0] >> bit) & 1) for bit in range(7)})
    driven["sarclk"] = vdd
    state = {**levels, **driven, **edge.register_levels("xedge", codes[0], levels["vdcc"])}
    sources, starts = code_lines(codes, frequency, vdd, warm)
    body = (spice.bias_lines(crossing.SINKS) + monitor.clock_lines(frequency, duty) + f"""
Vdd    vdd 0 dc {{vdd}}
Xreg   vdd 0 vref_dcc ib_regdcc bias_en vdcc reg_dcc

* trim pair forced to one end: a test state from voltage sources, the duty pump left out
Vdp    vdp 0 dc {vdp:g}
Vdn    vdn 0 dc {vdn:g}
{forward_path()}
* code, held or walked, and the SAR clock that the array loads it on
{chr(10).join(sources)}

{monitor.initial_lines(state)}
.options klu
.tran {STEP:g} {stop:.6g} uic
""")
    return body, starts


def slow_levels(context, tag, frequency, duty):
    """Bias, reg_dcc and ramp bias levels from the monitor bench's settling
    run, without the duty pump's nodes, as the crossing bench takes them."""
    levels = monitor.settled_levels(context, tag, frequency, duty, BENCH)
    return {node: value for node, value in levels.items()
            if node not in crossing.SLOW_DROP and not node.startswith("xdcp.")}


def run_case(context, case, trim=None):
    tag, end, codes, frequency, seed = case
    duty, worst = ENDS[end]
    trim = worst if trim is None else trim
    if seed is not None:
        context = copy.copy(context)
        context.netlist = mismatch(context.netlist, seed)
    period = 1.0 / frequency
    levels = slow_levels(context, tag, frequency, duty)
    if len(codes) == 1:
        start = period * np.ceil(WARM / period)
        stop = start + JUDGED * period
    else:
        stop = edge.RUN_IN + (WALK_WARM + len(codes)) * edge.CODE_TIME
        start = edge.RUN_IN + WALK_WARM * edge.CODE_TIME
    body, starts = case_deck(frequency, duty, trim, context.vdd, levels, codes, stop)
    saved = " ".join(f"v({name})" for name in VECTORS)
    control = (f"save {saved}\nrun\n"
               "let stop_time = time[length(time) - 1]\n"
               "echo \"sim_stop = $&stop_time\"\n"
               f"wrdata waves.txt {saved}")
    figures, folder = spice.run(context, f"{BENCH}_{tag}", body, control, expect=["sim_stop"])
    if figures["sim_stop"] < stop * 0.999:
        raise spice.SpiceError(f"{tag}: run stopped at {figures['sim_stop']:g} s of {stop:g} s")
    log = (folder / "run.log").read_text()
    usage = monitor.run_usage(log, tag)
    time, columns = spice.read_wrdata(folder / "waves.txt", len(VECTORS))
    waves = dict(zip(VECTORS, columns))
    result = analyse(time, waves, frequency, context.vdd, start, stop)
    result.update(code=codes[0] if len(codes) == 1 else -1, iterations=usage["iterations"],
                  transient_s=usage["transient_s"], input_duty_pct=duty * 100)
    if len(codes) > 1:
        level = context.vdd / 2
        in_rises = measure.crossings(time, waves["in"], level, "rise", "in")
        times = []
        for kind in ("rise", "fall"):
            times += loss_times(in_rises, measure.crossings(time, waves["out"], level, kind, "out"), start, stop)
        counts = losses_by_code(times, codes, starts, period)
        result["walk"] = counts
        result["walk_duty"] = walk_duties(time, waves["out"], level, codes, starts, edge.CODE_TIME)
        result["first_failing"], result["last_kept"] = first_failing(counts, end)
    return tag, result


# ----------------------------------------------------------------------------
# run

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None, help="run folder outside sign-off")
    parser.add_argument("--codes", default=None,
                        help="CODE_MIN,CODE_MAX to run instead of the bench's, for a search")
    parser.add_argument("--frequencies", default=None, help="comma-separated clock frequencies in Hz")
    parser.add_argument("--walk", action="store_true", help="walk the codes outward instead of holding the ends")
    parser.add_argument("--ends", default="min,max", help="clamp ends to run: min, max or both")
    parser.add_argument("--seed-only", action="store_true", help="only the mismatch seed's cases (tt)")
    parser.add_argument("--no-seed", action="store_true", help="only the nominal die's cases")
    parser.add_argument("--trim", default=None, choices=sorted(TRIMS),
                        help="walks only: trim pair state instead of each end's worst")
    args = parser.parse_args()

    if args.codes is None:
        code_min, code_max = sar_clamp()
        if (code_min, code_max) != (CODE_MIN, CODE_MAX):
            raise BenchError(f"{SAR.name} clamps codes to {code_min}..{code_max}, "
                             f"the bench to {CODE_MIN}..{CODE_MAX}")
    else:
        parts = [part for part in args.codes.split(",")]
        if len(parts) != 2 or not all(re.fullmatch(r"-?\d+", part.strip()) for part in parts):
            raise BenchError(f"--codes takes CODE_MIN,CODE_MAX, not {args.codes!r}")
        code_min, code_max = (check_code(int(part)) for part in parts)
    ends = [text for text in args.ends.split(",") if text]
    if not ends or any(end not in ENDS for end in ends):
        raise BenchError(f"unknown or no clamp ends: {args.ends!r}")
    if args.trim is not None and not args.walk:
        raise BenchError("--trim applies to walks only; held cases take each end's worst trim")
    frequencies = (FREQUENCIES if args.frequencies is None
                   else [float(text) for text in args.frequencies.split(",") if text])
    if not frequencies:
        raise BenchError("no clock frequency")

    context = spice.Context(corner=args.corner, folder=args.folder)
    spice.background()
    cases = [case for case in case_list(context.corner, code_min, code_max, frequencies, walk=args.walk)
             if case[1] in ends and (not args.seed_only or case[4] is not None)
             and (not args.no_seed or case[4] is None)]
    if not cases:
        raise BenchError("no case to run")

    results, failures, losses = {}, [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pool.submit(run_case, context, case, args.trim): case for case in cases}
        for job in concurrent.futures.as_completed(jobs):
            case = jobs[job]
            try:
                tag, result = job.result()
                results[tag] = result
            except (spice.SpiceError, measure.MeasureError, BenchError) as error:
                failures.append(f"{case[0]}: {error}")

    figures = {}
    for tag, _, codes, _, _ in cases:
        if tag not in results:
            continue
        result = results[tag]
        if "walk" in result:
            lost = [code for code, count in result["walk"].items() if count]
            print(f"{tag}: first failing code {result['first_failing']}, last kept {result['last_kept']}, "
                  f"codes that lost edges {lost}", file=sys.stderr)
            duties = " ".join(f"{code}:{'-' if duty is None else f'{duty:.2f}'}"
                              for code, duty in result["walk_duty"].items())
            print(f"{tag}: out's duty by code {duties}", file=sys.stderr)
            figures[f"{tag}_first_failing"] = -1 if result["first_failing"] is None else result["first_failing"]
        elif result["lost_edges"]:
            losses.append(f"{tag}: out lost {result['lost_edges']} edges at code {result['code']}, "
                            f"the first at {result['first_loss_s'] * 1e9:.3f} ns")
        for key in ("code", "input_duty_pct", "lost_edges", "duty_pct", "frequency_ratio", "narrowest_ps",
                    "drift_ibr_mv", "iterations", "transient_s"):
            if key == "duty_pct" and not np.isfinite(result[key]):
                continue
            figures[f"{tag}_{key}"] = result[key]
        if len(codes) == 1 and abs(result["drift_ibr_mv"]) > SETTLE_DRIFT * 1e3:
            failures.append(f"{tag}: the mirror gate moved {result['drift_ibr_mv']:.1f} mV over the judged window")
    held = [results[case[0]] for case in cases if case[0] in results and len(case[2]) == 1]
    # A held case that did not run leaves the total unprinted, never a zero.
    if held and len(held) == sum(1 for case in cases if len(case[2]) == 1):
        figures["extreme_lost_pulses"] = sum(result["lost_edges"] for result in held)
        figures["narrowest_ps"] = measure.worst([result["narrowest_ps"] for result in held], "min")
        figures["code_min"] = code_min
        figures["code_max"] = code_max
    figures["cases"] = len(results)
    figures["failed_cases"] = len(failures) + len(losses)
    spice.emit_run(BENCH, figures)
    # A lost pulse fails the row extreme_lost_pulses, which the printed total
    # carries; each one is named here with its code and time. A case that
    # could not be judged fails the bench.
    for loss in sorted(losses):
        print(f"{BENCH}: failure: {loss}", file=sys.stderr)
    if failures:
        raise BenchError("; ".join(sorted(failures)))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
