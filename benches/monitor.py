# ----------------------------------------------------------------------------
# monitor.py  code-to-duty transfer of the corrector's forward path
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import copy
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
from dcc import BenchError, mismatch  # noqa: E402
from model import measure, spice, transfer  # noqa: E402

BENCH     = "monitor"
WRAPPER   = ROOT / "benches" / "cosim" / "duty_sar_step_cosim.sp"
SOURCES   = (ROOT / "rtl" / "duty_sar_step_top.sv", ROOT / "rtl" / "duty_sar.sv")
LOAD      = 100e-15
EDGE      = 15e-12
STEP      = 2e-12
RELEASE   = 0.3e-9
SAR_DIV   = 4
SAR_STEPS = 146
VREF      = 0.55
WORKERS   = 2
BITS      = ("c0", "c1", "c2", "c3", "c4", "c5", "c6")
VECTORS   = ("in", "out", "xedge.ckr", "vdcc") + BITS
SEEDS     = (1,)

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
                             *[str(source) for source in SOURCES]], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return target


def stop_time(frequency):
    return RELEASE + (SAR_STEPS + 1) * SAR_DIV / frequency


def deck(frequency, duty, vvp, gate, summing):
    period = 1.0 / frequency
    width = duty * period - EDGE
    return f"""
.include {WRAPPER}
.param step_vvp="{vvp}"

* supplies and bias
Vdd    vdd 0 dc {{vdd}}
Xbias  vdd 0 vdd vdd vdd ib_regdcc vdd ib_amp ib_edge ib_dcp vlo vmid vhi vref_dcc bias
Xreg   vdd 0 vref_dcc ib_regdcc vdd vdcc reg_dcc

* input clock through a two-inverter driver on vdd
Vck    src 0 pulse(0 {{vdd}} {period / 4:.6g} {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})
Nd1n   drv src 0   0   nmos_lvt l=20n nfin=2
Nd1p   drv src vdd vdd pmos_lvt l=20n nfin=3
Nd2n   in  drv 0   0   nmos_lvt l=20n nfin=6
Nd2p   in  drv vdd vdd pmos_lvt l=20n nfin=8
Cw_drv drv 0 {{cwire}}
Cw_in  in  0 {{cwire}}

* forward path, connected as in dcc
Xsplit vdcc 0 in clk clkb dcc_split
Xamp   vdcc 0 clk clkb vdp vdn ib_amp outp outn duty_amp
Xconv  vdcc 0 outp outn ckconv level_conv
Xeb    vdcc 0 in ib_edge ibr edge_bias
Xedge  vdcc 0 ckconv c0 c1 c2 c3 c4 c5 c6 ibr ckedge edge_array
Xbuf   vdd vdcc 0 ckedge out outb outbuf
Cload  out 0 {LOAD:g}

* duty pump disabled, so its reset holds the trim pair at the common-mode reference
Xdcp   vdd 0 out outb ib_dcp 0 vdp vdn duty_cp

* override walk through the SAR
Vrst   rst_n 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 20e-12:g} {{vdd}})
Xstep  vdd 0 in rst_n c0 c1 c2 c3 c4 c5 c6 duty_sar_step_cosim

* The whole deck has no operating point (gmin and source stepping fail), so it
* starts from rest with the slow nodes set: vref_dcc and vdcc at their level and
* edge_bias at its settled point from a run of the block alone.
.ic v(vdcc)={VREF} v(vref_dcc)={VREF} v(xeb.g)={gate:.5f} v(xeb.x)={summing:.5f}
.tran {STEP:g} {stop_time(frequency):.6g} uic
"""


def analyse(time, waves, frequency, vdd):
    """Transfer figures, lost edges and the code crossing of one case."""
    period = 1.0 / frequency
    level = vdd / 2
    bits = [waves[bit] for bit in BITS]
    segments = transfer.settled_segments(transfer.code_segments(time, bits, level), 3 * period)
    sweep_segments = [segment for segment in segments if segment[0] > RELEASE]
    duties = transfer.duty_per_code(time, waves["out"], level, sweep_segments, period)
    codes = transfer.sweep(duties)
    figures = transfer.steps(codes)
    errors = transfer.edge_count_errors(time, waves["in"], waves["out"], level, sweep_segments, period)
    figures["lost_edges"] = int(sum(abs(error) for _, error in errors))
    figures["lost_codes"] = int(np.count_nonzero(~np.isfinite(codes)))
    figures["duty_code0_pct"] = float(codes[0])
    figures["duty_code64_pct"] = float(codes[64])
    figures["duty_code127_pct"] = float(codes[127])
    finite = codes[np.isfinite(codes)]
    figures["range_pct"] = float(finite.max() - finite.min()) if finite.size else float("nan")
    figures["lsb_mean_pct"] = float((codes[figures["last_code"]] - codes[figures["first_code"]])
                                    / (figures["last_code"] - figures["first_code"]))
    bit_edges = np.concatenate([np.concatenate([measure.crossings(time, bit, level, "rise", "code bit"),
                                                measure.crossings(time, bit, level, "fall", "code bit")])
                                for bit in bits])
    bit_edges = bit_edges[bit_edges > RELEASE]
    clock_edges = measure.crossings(time, waves["xedge.ckr"], waves["vdcc"].mean() / 2, "rise", "ckr")
    setup, hold = transfer.crossing_margins(bit_edges, clock_edges)
    figures["code_setup_ps"] = setup * 1e12
    figures["code_hold_ps"] = hold * 1e12
    figures["vdcc_v"] = measure.average(time, waves["vdcc"], RELEASE, time[-1], "vdcc")
    return figures, codes


def run_case(context, tag, case, vvp):
    frequency, duty, seed = case
    if seed is not None:
        context = copy.copy(context)
        context.netlist = mismatch(context.netlist, seed)
    gate, summing = edge.bias_point(context, frequency)
    stop = stop_time(frequency)
    control = ("run\n"
               "let stop_time = time[length(time) - 1]\n"
               "echo \"sim_stop = $&stop_time\"\n"
               f"wrdata waves.txt {' '.join(f'v({name})' for name in VECTORS)}")
    figures, folder = spice.run(context, f"{BENCH}_{tag}", deck(frequency, duty, vvp, gate, summing),
                                control, expect=["sim_stop"], timeout=7200)
    log = (folder / "run.log").read_text()
    if "mismatched XSPICE/co-simulator" in log or "Unable to open" in log:
        raise spice.SpiceError(f"{tag}: the logic did not load, see {folder / 'run.log'}")
    if "source stepping failed" in log or "Transient op failed" in log:
        raise spice.SpiceError(f"{tag}: no operating point, see {folder / 'run.log'}")
    if figures["sim_stop"] < stop * 0.999:
        raise spice.SpiceError(f"{tag}: run stopped at {figures['sim_stop']:g} s of {stop:g} s")
    time, columns = spice.read_wrdata(folder / "waves.txt", len(VECTORS))
    result, codes = analyse(time, dict(zip(VECTORS, columns)), frequency, context.vdd)
    np.savetxt(folder / "transfer.txt", codes, fmt="%.4f")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cases", default=None, help="comma-separated case tags")
    parser.add_argument("--seeds", default=None, help="comma-separated mismatch seeds, run at tt")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()

    context = spice.Context(corner=args.corner)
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
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.workers, 2)) as pool:
        jobs = {pool.submit(run_case, context, tag, cases[tag], vvp): tag for tag in tags}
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
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    spice.emit(BENCH, figures)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
