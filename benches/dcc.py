# ----------------------------------------------------------------------------
# dcc.py  closed-loop duty corrector with the SAR in d_cosim
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import copy
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

BENCH     = "dcc"
VVP       = ROOT / "build" / "rtl" / "duty_sar.vvp"
WRAPPER   = ROOT / "benches" / "cosim" / "duty_sar_cosim.sp"
LOAD      = 100e-15
EDGE      = 15e-12
STEP      = 2e-12
RELEASE   = 1e-9
STOP      = 350e-9
WINDOW    = 10e-9
SIGMA     = 25e-3
VREF      = 0.55
IB        = 10e-6
WORKERS   = 2
BITS      = ("c0", "c1", "c2", "c3", "c4", "c5", "c6")
VECTORS   = ("in", "out", "outb", "sarclk", "up", "dn", "done", "vdcc", "vref_dcc", "ib_amp",
             "xdcc.vdp", "xdcc.vdn") + BITS

# tag, clock frequency, input duty, mismatch seed (None for the nominal device)
CASES = {
    "d35":      (4.0e9, 0.35, None),
    "d65":      (4.0e9, 0.65, None),
    "d35_3p5":  (3.5e9, 0.35, None),
    "d65_4p5":  (4.5e9, 0.65, None),
    "m50_s1":   (4.0e9, 0.50, 1),
    "m50_s2":   (4.0e9, 0.50, 2),
    "m50_s3":   (4.0e9, 0.50, 3),
    "m50_s4":   (4.0e9, 0.50, 4),
    "m50_s5":   (4.0e9, 0.50, 5),
}
DEFAULT   = ("d35", "d65")


class BenchError(RuntimeError):
    pass


def mismatch(netlist, seed):
    """The netlist with a threshold offset of SIGMA/sqrt(nfin) on every device line."""
    generator = np.random.default_rng(seed)
    lines = []
    for line in netlist.splitlines():
        if line[:1] in ("N", "n"):
            fins = re.search(r"\bnfin=(\d+)", line)
            if fins is None:
                raise BenchError(f"no nfin on device line: {line}")
            offset = generator.normal(0.0, SIGMA / np.sqrt(int(fins.group(1))))
            device = line.partition("$")[0].rstrip()
            line = f"{device} delvtrand={offset:.5f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def supplies(ideal):
    """vdcc from reg_dcc, on the bias block or on a stand-in reference and sinks."""
    if ideal:
        return f"""
Vref   vref_dcc 0 dc {VREF}
Ireg   ib_regdcc 0 dc {IB:g}
Iamp   ib_amp    0 dc {IB:g}
Iedge  ib_edge   0 dc {IB:g}
Idcp   ib_dcp    0 dc {IB:g}
"""
    # Sinks that serve the loop's blocks are tied to vdd, where their 2-stack stays saturated.
    return """
Xbias  vdd 0 vdd vdd vdd ib_regdcc vdd ib_amp ib_edge ib_dcp vlo vmid vhi vref_dcc bias
"""


def deck(context, vvp, frequency, duty, stop, ideal, step=STEP):
    # The whole deck has no operating point (NaN after gmin and source
    # stepping), so it starts from rest with vdcc and vref_dcc at their
    # level. The bias alone would take about 100 ns to charge its 2 pF.
    # At a 3 ps step the run stopped on time step at a sarclk edge, where the
    # window comparator latches, so the step is 2 ps as in its block bench.
    period = 1.0 / frequency
    width = duty * period - EDGE
    return f"""
.include {WRAPPER}
{spice.parent("dcc")}
.param sar_vvp="{vvp}"

* supplies and bias
Vdd    vdd 0 dc {{vdd}}
{supplies(ideal)}
Xreg   vdd 0 vref_dcc ib_regdcc vdd vdcc reg_dcc

* input clock through a two-inverter driver on vdd
Vck    src 0 pulse(0 {{vdd}} {period / 4:.6g} {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})
Nd1n   drv src 0   0   nmos_lvt l=20n nfin=2
Nd1p   drv src vdd vdd pmos_lvt l=20n nfin=3
Nd2n   in  drv 0   0   nmos_lvt l=20n nfin=6
Nd2p   in  drv vdd vdd pmos_lvt l=20n nfin=8
Cw_drv drv 0 {{cwire}}
Cw_in  in  0 {{cwire}}

* corrector and its load
Xdcc   vdd vdcc 0 in ib_amp ib_edge ib_dcp vdd c0 c1 c2 c3 c4 c5 c6 sarclk up dn out outb lost dcc
Cload  out 0 {LOAD:g}

* SAR, reset released at the start, enabled, not held
Vrst   rst_n 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 20e-12:g} {{vdd}})
Ven    enable 0 dc {{vdd}}
Vhold  hold 0 dc 0
Xsar   vdd 0 sarclk rst_n enable hold up dn lost c0 c1 c2 c3 c4 c5 c6 done lost_seen duty_sar_cosim

.ic v(vdcc)={VREF} v(vref_dcc)={VREF}
.tran {step:g} {stop:.6g} uic
"""


def code_at(time, bits, instant, vdd):
    levels = [np.interp(instant, time, bit) > vdd / 2 for bit in bits]
    return int(sum(int(level) << index for index, level in enumerate(levels)))


def analyse(time, waves, frequency, stop, vdd):
    """Output duty, input duty, code and search time of one case."""
    start = stop - WINDOW
    for name in ("in", "out"):
        measured = measure.frequency(time, waves[name], vdd / 2, start, stop, name)
        if abs(measured / frequency - 1) > 0.01:
            raise measure.MeasureError(f"{name} runs at {measured * 1e-9:.4f} GHz, not "
                                       f"{frequency * 1e-9:.4f} GHz: pulses lost")
    result = {
        "duty_pct":    100 * measure.duty(time, waves["out"], vdd / 2, start, stop, "out"),
        "in_duty_pct": 100 * measure.duty(time, waves["in"], vdd / 2, start, stop, "in"),
    }
    tap = 100 * measure.duty(time, waves["outb"], vdd / 2, start, stop, "outb")
    result["tap_error_pct"] = result["duty_pct"] + tap - 100
    bits = [waves[bit] for bit in BITS]
    result["code"] = code_at(time, bits, stop, vdd)
    if code_at(time, bits, start, vdd) != result["code"]:
        raise measure.MeasureError("the code changed inside the measuring window")
    done = measure.crossings(time, waves["done"], vdd / 2, "rise", "done")
    if done.size == 0:
        raise measure.MeasureError("the SAR did not finish its search")
    result["search_ns"] = (done[0] - RELEASE) * 1e9
    difference = waves["xdcc.vdp"] - waves["xdcc.vdn"]
    result["trim_mv"] = 1e3 * measure.average(time, difference, start, stop, "vdp - vdn")
    middle = (waves["xdcc.vdp"] + waves["xdcc.vdn"]) / 2
    result["trim_cm_mv"] = 1e3 * measure.average(time, middle, start, stop, "pump common mode")
    result["vdcc_v"] = measure.average(time, waves["vdcc"], start, stop, "vdcc")
    return result


def summary(results, tags):
    """Figures of each case, the worst duties over them and the search time."""
    figures = {}
    for tag in tags:
        for key, value in results[tag].items():
            figures[f"{tag}_{key}"] = value
    figures["duty_min_pct"] = measure.worst([results[tag]["duty_pct"] for tag in tags], "min")
    figures["duty_max_pct"] = measure.worst([results[tag]["duty_pct"] for tag in tags], "max")
    figures["search_ns"] = measure.worst([results[tag]["search_ns"] for tag in tags], "max")
    for tag in ("d35", "d65"):
        if tag in results:
            figures[f"code_{tag[1:]}"] = results[tag]["code"]
    return figures


def run_case(context, tag, stop, ideal, step=STEP):
    frequency, duty, seed = CASES[tag]
    if seed is not None:
        context = copy.copy(context)
        context.netlist = mismatch(context.netlist, seed)
    control = ("run\n"
               "let stop_time = time[length(time) - 1]\n"
               "echo \"sim_stop = $&stop_time\"\n"
               f"wrdata waves.txt {' '.join(f'v({name})' for name in VECTORS)}")
    vvp = spice.staged(context, f"{BENCH}_{tag}", VVP)
    figures, folder = spice.run(context, f"{BENCH}_{tag}", deck(context, vvp, frequency, duty, stop, ideal, step),
                                control, expect=["sim_stop"], timeout=7200)
    if figures["sim_stop"] < stop * 0.999:
        raise spice.SpiceError(f"{tag}: run stopped at {figures['sim_stop']:g} s of {stop:g} s")
    time, columns = spice.read_wrdata(folder / "waves.txt", len(VECTORS))
    return analyse(time, dict(zip(VECTORS, columns)), frequency, stop, context.vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cases", default=",".join(DEFAULT), help="comma-separated case tags")
    parser.add_argument("--stop", type=float, default=STOP, help="transient length in s")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step in s")
    parser.add_argument("--ideal-bias", action="store_true",
                        help="a 0.55 V reference and 10 uA sinks in place of the bias block")
    args = parser.parse_args()

    if not VVP.is_file():
        raise BenchError(f"{VVP.relative_to(ROOT)} is missing; build it with make rtl")
    context = spice.Context(corner=args.corner)
    tags = args.cases.split(",")
    unknown = [tag for tag in tags if tag not in CASES]
    if unknown:
        raise BenchError(f"unknown cases {', '.join(unknown)}")

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pool.submit(run_case, context, tag, args.stop, args.ideal_bias, args.step): tag for tag in tags}
        for job in concurrent.futures.as_completed(jobs):
            tag = jobs[job]
            try:
                results[tag] = job.result()
            except (spice.SpiceError, measure.MeasureError) as error:
                failures.append(f"{tag}: {error}")

    figures = summary(results, tags) if not failures else {}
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
