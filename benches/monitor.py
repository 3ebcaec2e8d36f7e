# ----------------------------------------------------------------------------
# monitor.py  code-to-duty transfer of the corrector's forward path
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import copy
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import edge  # noqa: E402
import loop  # noqa: E402
from dcc import BenchError, mismatch  # noqa: E402
from model import measure, spice, transfer  # noqa: E402

BENCH        = "monitor"
WRAPPER      = ROOT / "benches" / "cosim" / "duty_sar_step_cosim.sp"
SOURCES      = (ROOT / "rtl" / "duty_sar_step_top.sv", ROOT / "rtl" / "duty_sar.sv")
LOAD         = 100e-15
EDGE         = 15e-12
STEP         = 2e-12
SETTLE_STEP  = 5e-12
SETTLE_RUN   = 30e-9
SETTLE_CHECK = 12
FORWARD_RUN  = 30e-9
RELEASE      = 0.2e-9
START        = 1.0e-9
WALK         = (27, 110)
MARGIN       = 3
START_WAIT   = 8
TAIL         = 2.25
HOLD         = 3
READ         = 1
BURST_GAP    = 10e-12
SKIP_GAP     = 40e-12
EVENT_AHEAD  = 100e-12
LOAD_R       = 900
BITS         = ("c0", "c1", "c2", "c3", "c4", "c5", "c6")
VECTORS      = ("in", "out", "ckconv", "xedge.ckr", "vdcc", "xeb.g", "ibr", "vdp")
HELD         = tuple(f"xedge.r{bit}" for bit in range(7))
SEEDS        = (1,)
SETTLED      = ("vdcc", "vref_dcc", "vdp", "vdn", "ibr", "ib_amp", "ib_edge", "ib_dcp", "ib_regdcc")
SETTLED_IN   = ("xbias.", "xreg.", "xeb.", "xdcp.", "xedge.bt")
DRIVEN       = ("vdd", "src", "rst_n", "sarclk") + BITS

# Step bounds of the forward settling run, tried in turn. From its uic start
# the forward path stopped with a time step too small at 4 and 5 ps at ff
# within 0.3 ns, and ran at 3 ps; 5 ps ran at ss.
FORWARD_STEPS = (5e-12, 3e-12, 2e-12)

# tag, clock frequency, input duty, mismatch seed (None for the nominal device)
CASES = {
    "f3p5":    (3.5e9, 0.50, None),
    "f4p5":    (4.5e9, 0.50, None),
    "f3p5_35": (3.5e9, 0.35, None),
    "f4p5_65": (4.5e9, 0.65, None),
}
DEFAULT = ("f3p5", "f4p5")


def seed_cases(seeds, frequency=4.0e9):
    """Mismatch cases at 50% input, one a seed; an empty or repeated list is refused."""
    seeds = list(seeds)
    if not seeds:
        raise BenchError("the mismatch seed list is empty")
    if len(set(seeds)) != len(seeds):
        raise BenchError(f"the mismatch seed list {seeds} repeats a seed")
    return {f"seed{seed}": (frequency, 0.50, seed) for seed in seeds}


def build_logic(folder):
    """Compile the stepping top for Icarus into the run folder."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise BenchError("iverilog is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "duty_sar_step.vvp"
    result = subprocess.run([iverilog, "-g2012", "-s", "duty_sar_step_top", "-o", str(target),
                             f"-Pduty_sar_step_top.START_WAIT={START_WAIT}",
                             *[str(source) for source in SOURCES]], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return target


def code_steps(frequency, hold=HOLD):
    """Times of the override steps: (time of the step's code change, step).

    Step s shows code s from 0 to 127, then 0, 127 and 0 two steps each. The
    steps that are measured hold their code for hold clock periods from a fixed
    phase of the input clock, and the others follow SKIP_GAP apart. Only the
    middle period of a code is measured: at a carry into bit 3 or above, the
    pulses on either side of the register edge that takes the code were off
    by up to 1.4% of duty (ss, 3.5 GHz).
    """
    if hold < READ + 1:
        raise BenchError(f"a code held {hold} periods has no pulse {READ + 1} to read")
    period = 1.0 / frequency
    phase = period / 4 + EDGE
    judged = set(range(WALK[0] - MARGIN, WALK[1] + 2)) | set(range(127, 133))
    times, when = [], START
    for step in range(-START_WAIT, 133):
        if step in judged:
            when = phase + period * np.ceil((when - phase) / period - 1e-6)
        times.append((when, step))
        when += hold * period if step in judged else SKIP_GAP
    return times, when + 0.5 * period


def logic_clock(frequency, hold=HOLD):
    """d_source lines of the step logic's clock: four pulses BURST_GAP apart a step.

    The second rising edge of each group raises sarclk, which loads the step's
    code. The step logic's registers take their reset on a clock edge, so one
    group runs while rst_n is still low. The clock is an event source rather
    than a PWL voltage, because every PWL corner is an analog breakpoint after
    which the time step restarts at a tenth of its bound, and the 16 corners a
    step took about a fifth of the run's time points. d_source posts each
    change EVENT_AHEAD before its time, so a change earlier than that is
    never posted and the source stops.
    """
    times, _ = code_steps(frequency, hold)
    width = BURST_GAP / 2
    groups = [RELEASE / 2 + 2 * BURST_GAP] + [when for when, _ in times]
    if groups[0] - BURST_GAP <= EVENT_AHEAD or groups[0] + 2 * BURST_GAP + width >= RELEASE:
        raise BenchError("the reset group of the logic clock does not fit before the release")
    lines = ["0 0s"]
    for when in groups:
        for rise in when + BURST_GAP * np.arange(-1, 3):
            lines += [f"{rise:.6e} 1s", f"{rise + width:.6e} 0s"]
    return "\n".join(lines) + "\n"


def sarclk_source(frequency, hold=HOLD):
    """PWL line of the SAR clock that the edge array sees: it falls where the
    logic captures each judged step's code, on the fourth edge of the step's
    group, and rises half a step before. The array loads a code two to three
    periods after the falling edge, so each judged code stands for hold
    periods. The skipped steps follow 40 ps apart, far faster than the array's
    strobe, so sarclk stays low over them and the array keeps its last code.
    A level of sarclk shorter than 1.5 periods may pass between two register
    clock edges, so a code held fewer than three periods is refused."""
    if hold < 3:
        raise BenchError(f"a code held {hold} periods leaves sarclk's levels too short for the strobe")
    period = 1.0 / frequency
    half = hold * period / 2
    times, _ = code_steps(frequency, hold)
    judged = set(range(WALK[0] - MARGIN, WALK[1] + 2)) | set(range(127, 133))
    points = [(0.0, "0")]
    for when, step in times:
        if step in judged:
            capture = when + 2 * BURST_GAP
            points += [(capture - half - EDGE / 2, "0"), (capture - half + EDGE / 2, "{vdd}"),
                       (capture - EDGE / 2, "{vdd}"), (capture + EDGE / 2, "0")]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points[:-1], points[1:])):
        raise BenchError("the SAR clock's edges are out of order")
    return "Vsk    sarclk 0 pwl(" + " ".join(f"{when:.6e} {value}" for when, value in points) + ")\n"


def stop_time(frequency, hold=HOLD):
    return code_steps(frequency, hold)[1] + TAIL / frequency


def clock_lines(frequency, duty):
    """The input clock through a two-inverter driver on vdd, its rising edges
    starting a quarter period after each whole period."""
    period = 1.0 / frequency
    width = duty * period - EDGE
    return f"""
* input clock through a two-inverter driver on vdd
Vck    src 0 pulse(0 {{vdd}} {period / 4:.6g} {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})
Nd1n   drv src 0   0   nmos_lvt l=20n nfin=2
Nd1p   drv src vdd vdd pmos_lvt l=20n nfin=3
Nd2n   in  drv 0   0   nmos_lvt l=20n nfin=6
Nd2p   in  drv vdd vdd pmos_lvt l=20n nfin=8
Cw_drv drv 0 {{cwire}}
Cw_in  in  0 {{cwire}}
"""


def source_lines(frequency, duty):
    return """
* supplies and bias
Vdd    vdd 0 dc {vdd}
Xbias  vdd 0 vdd vdd vdd ib_regdcc vdd ib_amp ib_edge ib_dcp vlo vmid vhi vref_dcc bias
Xreg   vdd 0 vref_dcc ib_regdcc vdd vdcc reg_dcc
""" + clock_lines(frequency, duty)


def mirror_diode(netlist):
    """The edge array's mirror diode lines, on the ramp bias output ibr.

    They are taken from the netlist, so the copy carries the array's own sizes
    and, in a mismatch case, its own threshold offsets.
    """
    cell = re.search(r"(?ms)^\.subckt edge_array .*?^\.ends", netlist)
    if cell is None:
        raise BenchError("subcircuit edge_array is not in the netlist")
    lines = [line.partition("$")[0].rstrip() for line in cell.group(0).splitlines()
             if line.startswith(("Nbd1 ", "Nbd2 "))]
    if len(lines) != 2:
        raise BenchError("the edge array's mirror diode (Nbd1, Nbd2) is not in the netlist")
    return "\n".join(re.sub(r"\bib\b", "ibr", line.replace("Nbd", "Nld", 1)) for line in lines)


def settle_deck(frequency, duty, diode):
    """Bias, regulator, ramp bias and the disabled duty pump, run to their
    settled levels. The ramp bias feeds a copy of the array's mirror diode
    without its gate capacitor, which would take about 40 ns to charge.

    Unloaded, reg_dcc sits 30 to 55 mV above its reference, so a resistor
    draws about the forward path's mean current (0.61 to 0.65 mA at ss and tt,
    4.5 GHz) and the main run starts near the loaded level.
    """
    period = 1.0 / frequency
    stop = period * np.ceil(SETTLE_RUN / period)
    return source_lines(frequency, duty) + f"""
Xeb    vdcc 0 in ib_edge ibr edge_bias
{diode}
Rld    vdcc 0 {LOAD_R:g}
Xdcp   vdd 0 0 vdd ib_dcp 0 vdp vdn duty_cp

* With KLU the operating point failed at ff and -40 C (gmin and source
* stepping, at the bias block's enable node) once the devices carried
* their junction geometry; the default solver finds it.
.tran {SETTLE_STEP:g} {stop:.6g} {stop - SETTLE_CHECK * period:.6g}
""", stop


def settled_end(names, data, nodes, period, stop, run):
    """Refuse a settling run that stopped short, or whose nodes still move by
    more than a millivolt between the first and last four periods it saved."""
    keys = [name.lower() for name in names]
    time = data[:, keys.index("time")]
    if time[-1] < stop * 0.999:
        raise spice.SpiceError(f"{run} stopped at {time[-1]:g} s")
    for node in nodes:
        wave = data[:, keys.index(f"v({node})")]
        early = measure.average(time, wave, time[0], time[0] + 4 * period, node)
        late = measure.average(time, wave, time[-1] - 4 * period, time[-1], node)
        if abs(late - early) > 1e-3:
            raise spice.SpiceError(f"{run}: {node} still moves by {(late - early) * 1e3:.1f} mV "
                                   f"over its last {SETTLE_CHECK} periods")


def settled_levels(context, tag, frequency, duty, bench=BENCH):
    """Slow nodes at the end of the settling run, a whole number of periods in.

    A ramp bias gate or mirror diode that still moves by more than a
    millivolt over the last periods is refused.
    """
    period = 1.0 / frequency
    body, stop = settle_deck(frequency, duty, mirror_diode(context.netlist))
    control = "run\nset filetype=binary\nwrite settle.raw"
    _, folder = spice.run(context, f"{bench}_{tag}_settle", body, control)
    names, data = loop.read_raw(folder / "settle.raw")
    settled_end(names, data, ("xeb.g", "ibr"), period, stop, f"{tag}: the settling run")
    levels = loop.node_values(names, data[-1])
    levels["xedge.bt"] = levels.pop("bt")
    return {node: value for node, value in levels.items()
            if node in SETTLED or node.startswith(SETTLED_IN)}


FORWARD_PATH = f"""
* forward path, connected as in dcc
Xsplit vdcc 0 in clk clkb dcc_split
Xamp   vdcc 0 clk clkb vdp vdn ib_amp outp outn duty_amp
Xconv  vdcc 0 outp outn ckconv level_conv
Xeb    vdcc 0 in ib_edge ibr edge_bias
Xedge  vdcc 0 ckconv c0 c1 c2 c3 c4 c5 c6 sarclk ibr ckedge edge_array
Xbuf   vdd vdcc 0 ckedge out outb outbuf
Cload  out 0 {LOAD:g}

* duty pump disabled, so its reset holds the trim pair at the common-mode reference
Xdcp   vdd 0 out outb ib_dcp 0 vdp vdn duty_cp
"""


def initial_lines(levels):
    return ".ic\n" + "\n".join(f"+ v({node})={value:.6g}" for node, value in sorted(levels.items()))


def forward_deck(frequency, duty, levels, step=SETTLE_STEP):
    """The whole forward path at code 0, which the step logic drives until
    its walk starts, from the slow nodes' levels of the first settling run.

    With the ramps running, the ramp mirror gate sits 20 to 35 mV below its
    level in that run, and it takes about 30 ns to get there through its
    1 pF capacitor. A main run that did so bent the low end of the transfer.
    The array's strobe and register start at code 0 with sarclk low, as the
    main run starts, since from rest the register would settle to any code.
    """
    period = 1.0 / frequency
    stop = period * np.ceil(FORWARD_RUN / period)
    code = "\n".join(f"Vcode{index} {bit} 0 dc 0" for index, bit in enumerate(BITS))
    levels = {**levels, **edge.register_levels("xedge", 0, levels["vdcc"], sarclk_high=False)}
    return source_lines(frequency, duty) + FORWARD_PATH + f"""
{code}
Vsk    sarclk 0 dc 0

{initial_lines(levels)}
.options klu
.tran {step:g} {stop:.6g} {stop - SETTLE_CHECK * period:.6g} uic
""", stop


def forward_levels(context, tag, frequency, duty, levels):
    """Every node at the end of the forward path's settling run, a whole
    number of periods in, but for the nets that sources drive. A ramp bias
    gate, mirror gate or vdcc that still moves by more than a millivolt over
    the last periods is refused."""
    period = 1.0 / frequency
    control = "run\nset filetype=binary\nwrite forward.raw"
    for index, step in enumerate(FORWARD_STEPS):
        body, stop = forward_deck(frequency, duty, levels, step)
        try:
            _, folder = spice.run(context, f"{BENCH}_{tag}_forward{index}", body, control)
            break
        except spice.SpiceError as error:
            if loop.STEP_FAILURE not in str(error) or index + 1 == len(FORWARD_STEPS):
                raise
    names, data = loop.read_raw(folder / "forward.raw")
    settled_end(names, data, ("xeb.g", "ibr", "vdcc"), period, stop, f"{tag}: the forward settling run")
    return {node: value for node, value in loop.node_values(names, data[-1]).items() if node not in DRIVEN}


def deck(frequency, duty, vvp, clock, levels, step=STEP, hold=HOLD):
    stop = stop_time(frequency, hold)
    return source_lines(frequency, duty) + f"""
.include {WRAPPER}
.param step_vvp="{vvp}"
{FORWARD_PATH}
* override steps through the SAR, on a logic clock of four edges a step,
* and the SAR clock that the array takes its codes on
Vrst   rst_n 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 20e-12:g} {{vdd}})
{sarclk_source(frequency, hold)}
Alck   [lck] step_clock
.model step_clock d_source(input_file="{clock}")
Xstep  vdd 0 lck rst_n c0 c1 c2 c3 c4 c5 c6 duty_sar_step_cosim

* The whole deck finds no operating point of its own (gmin and source
* stepping fail), so every node is held at its level from the end of the
* forward path's settling run, which ends at the same clock phase. Under uic
* the devices' inner nodes started at 0 V and their charging kicked the ramp
* mirror gate up by 30 mV within 50 ps, so the operating point solves them.
{initial_lines(levels)}
.options klu
.tran {step:g} {stop:.6g}
"""


def held_segments(time, held_bits, level, period):
    """Settled codes of the array's hold register, each start moved back half a
    period, so the first register clock edge after it is the edge that loaded it.
    The register's output follows its clock edge by well under half a period."""
    segments = transfer.settled_segments(transfer.code_segments(time, held_bits, level, "held code"),
                                         0.75 * period)
    if not segments:
        raise measure.MeasureError("the hold register holds no code for a whole period")
    return [(start - 0.5 * period, stop - 0.5 * period, code) for start, stop, code in segments]


def walk_breaks(codes):
    """Held codes over the walk that do not follow the code before by one."""
    codes = list(codes)
    if len(codes) < 2:
        raise measure.MeasureError("the walk holds fewer than two codes")
    return sum(1 for before, after in zip(codes[:-1], codes[1:]) if after != before + 1)


def analyse(time, waves, frequency, vdd, hold=HOLD):
    """Transfer figures and lost edges of one case."""
    period = 1.0 / frequency
    level = vdd / 2
    clock_level = waves["vdcc"].mean() / 2
    segments = held_segments(time, [waves[bit] for bit in HELD], clock_level, period)
    steps, _ = code_steps(frequency, hold)
    judged_from = next(when for when, step in steps if step == WALK[0])
    jumps_from = next(when for when, step in steps if step == 127) - 0.5 * period
    measured = [(start, stop, code) for start, stop, code in segments[:-1]
                if (WALK[0] <= code <= WALK[1] and judged_from - 0.5 * period <= start < jumps_from)
                or start >= jumps_from]
    walk_until = next(when for when, step in steps if step == WALK[1] + 1)
    walked = [code for start, _, code in segments if judged_from - 0.5 * period <= start < walk_until]
    clock_edges = measure.crossings(time, waves["xedge.ckr"], clock_level, "rise", "ckr")
    rises = measure.crossings(time, waves["out"], level, "rise", "out")
    # Read the middle pulse of each code's three. After a carry the first
    # overshoots by up to 1.3% of duty, and the last already moves toward the
    # next code by up to 0.3% (tt, 4.5 GHz).
    windows, offset = transfer.capture_windows(measured, clock_edges, rises, period)
    windows = [(start, start + (READ + 1) * period, code) for start, _, code in windows]
    pulses = transfer.pulse_duties(time, waves["out"], level, windows, period, 0.0, skip=READ)
    walk = [(code, duty) for code, duty, _ in pulses if WALK[0] <= code <= WALK[1]]
    codes = transfer.sweep(walk, codes=range(WALK[0], WALK[1] + 1))
    figures = transfer.steps(codes)
    figures["first_code"] += WALK[0]
    figures["last_code"] += WALK[0]
    figures["lost_edges"] = int(sum(abs(error) for _, _, error in pulses))
    figures["lost_codes"] = int(sum(1 for _, duty, _ in pulses if not np.isfinite(duty)))
    extreme = {code: duty for code, duty, _ in reversed(pulses) if code in (0, 127)}
    if set(extreme) != {0, 127}:
        raise measure.MeasureError("the steps to codes 0 and 127 were not measured")
    figures["duty_code0_pct"] = extreme[0]
    figures["duty_code127_pct"] = extreme[127]
    figures["duty_code64_pct"] = float(codes[64 - WALK[0]])
    figures["lsb_mean_pct"] = float((codes[figures["last_code"] - WALK[0]] - codes[figures["first_code"] - WALK[0]])
                                    / (figures["last_code"] - figures["first_code"]))
    figures["walk_breaks"] = walk_breaks(walked)
    figures["window_offset"] = offset
    figures["vdcc_v"] = measure.average(time, waves["vdcc"], judged_from, time[-1], "vdcc")
    for name in ("vdcc", "xeb.g", "ibr", "vdp"):
        early = measure.average(time, waves[name], judged_from - 2 * period, judged_from, name)
        late = measure.average(time, waves[name], time[-1] - 2 * period, time[-1], name)
        figures[f"drift_{name.replace('.', '_')}_mv"] = (late - early) * 1e3
    return figures, codes


def run_usage(log, tag):
    """Newton iterations and seconds of the transient from ngspice's rusage.

    The seconds come from ngspice's own timer, which ran up to 2% over the CPU
    time in runs on a shared machine, so cpu_s stays the bench's CPU figure.
    """
    usage = {}
    for key, label in (("iterations", "Transient iterations"), ("transient_s", "Transient analysis time")):
        match = re.search(rf"(?m)^{label} = ([0-9.eE+-]+)\s*$", log)
        if match is None:
            raise spice.SpiceError(f"{tag}: ngspice printed no '{label}'")
        usage[key] = float(match.group(1))
    return usage


def run_case(context, tag, case, vvp, step=STEP, hold=HOLD):
    frequency, duty, seed = case
    if seed is not None:
        context = copy.copy(context)
        context.netlist = mismatch(context.netlist, seed)
    levels = forward_levels(context, tag, frequency, duty, settled_levels(context, tag, frequency, duty))
    stop = stop_time(frequency, hold)
    clock = context.folder / f"{BENCH}_{tag}" / "step_clock.txt"
    clock.parent.mkdir(parents=True, exist_ok=True)
    clock.write_text(logic_clock(frequency, hold))
    saved = " ".join(f"v({name})" for name in VECTORS + HELD)
    control = (f"save {saved}\n"
               "run\n"
               "let stop_time = time[length(time) - 1]\n"
               "echo \"sim_stop = $&stop_time\"\n"
               "let points = length(time)\n"
               "echo \"time_points = $&points\"\n"
               f"wrdata waves.txt {saved}")
    deck_text = deck(frequency, duty, spice.staged(context, f"{BENCH}_{tag}", vvp), clock.name, levels, step, hold)
    figures, folder = spice.run(context, f"{BENCH}_{tag}", deck_text, control,
                                expect=["sim_stop", "time_points"], timeout=7200)
    log = (folder / "run.log").read_text()
    if "source stepping failed" in log or "Transient op failed" in log:
        raise spice.SpiceError(f"{tag}: no operating point, see {folder / 'run.log'}")
    if figures["sim_stop"] < stop * 0.999:
        raise spice.SpiceError(f"{tag}: run stopped at {figures['sim_stop']:g} s of {stop:g} s")
    time, columns = spice.read_wrdata(folder / "waves.txt", len(VECTORS + HELD))
    result, codes = analyse(time, dict(zip(VECTORS + HELD, columns)), frequency, context.vdd, hold)
    result["time_points"] = int(figures["time_points"])
    result.update(run_usage(log, tag))
    np.savetxt(folder / "transfer.txt", np.column_stack([np.arange(WALK[0], WALK[1] + 1), codes]),
               fmt=["%d", "%.4f"])
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cases", default=None, help="comma-separated case tags")
    parser.add_argument("--seeds", default=None, help="comma-separated mismatch seeds, run at tt")
    parser.add_argument("--workers", type=int, default=None, help="cases run side by side, all by default")
    parser.add_argument("--step", type=float, default=STEP, help="time step bound in s")
    parser.add_argument("--hold", type=int, default=HOLD, help="clock periods a judged code, for comparison runs")
    parser.add_argument("--folder", default=None, help="run folder outside sign-off")
    args = parser.parse_args()

    context = spice.Context(corner=args.corner, folder=args.folder)
    spice.background()
    cases = dict(CASES)
    tags = list(DEFAULT) if args.cases is None else [tag for tag in args.cases.split(",") if tag]
    if context.corner == "tt" or args.seeds is not None:
        seeds = SEEDS if args.seeds is None else [int(text) for text in args.seeds.split(",") if text]
        mismatch_cases = seed_cases(seeds)
        cases.update(mismatch_cases)
        if args.cases is None:
            tags += list(mismatch_cases)
    unknown = [tag for tag in tags if tag not in cases]
    if unknown or not tags:
        raise BenchError(f"unknown or no cases: {', '.join(unknown)}")

    vvp = build_logic(context.folder / f"{BENCH}_rtl")
    results, failures = {}, []
    workers = len(tags) if args.workers is None else args.workers
    if workers < 1:
        raise BenchError(f"{workers} workers cannot run a case")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(run_case, context, tag, cases[tag], vvp, args.step, args.hold): tag for tag in tags}
        for job in concurrent.futures.as_completed(jobs):
            tag = jobs[job]
            try:
                results[tag] = job.result()
            except (spice.SpiceError, measure.MeasureError, BenchError) as error:
                failures.append(f"{tag}: {error}")

    figures = {}
    for tag in tags:
        for key, value in results.get(tag, {}).items():
            figures[f"{tag}_{key}"] = value
    if not failures:
        figures["reversals"] = sum(results[tag]["reversals"] for tag in tags)
        figures["step_min_pct"] = measure.worst([results[tag]["step_min_pct"] for tag in tags], "min")
        figures["step_max_pct"] = measure.worst([results[tag]["step_max_pct"] for tag in tags], "max")
        figures["lost_edges"] = sum(results[tag]["lost_edges"] for tag in tags)
        figures["walk_breaks"] = sum(results[tag]["walk_breaks"] for tag in tags)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures.update(spice.usage_totals())
    spice.emit(BENCH, figures)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
