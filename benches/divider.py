# ----------------------------------------------------------------------------
# divider.py  divide ratio and power of the feedback divider and div64
# ----------------------------------------------------------------------------
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, spice  # noqa: E402

BENCH = "divider"
SETTINGS = {14: (3, 2), 15: (3, 3), 16: (4, 0), 17: (4, 1), 18: (4, 2)}
START = 0.3e-9
EDGE = 15e-12
DELAY = 100e-12
SKIPPED = 1
PERIODS = 4
SAR_PERIODS = 2
STEP = 4e-12
# ngspice loses convergence in div64 at ff with a 4 ps step
DIV64_STEP = 3e-12
POWER_FREQUENCY = 4e9
POWER_RATIO = 16
SETTLING = 10
LEAD = 18


def clock_source(frequency):
    half = 0.5 / frequency - EDGE
    return f"Vclock ckin 0 pulse(0 {{vdd}} {DELAY:g} {EDGE:g} {EDGE:g} {half:g} {1 / frequency:g})\n"


def driver(name, out):
    # A real inverter gives the divider input its edges and source impedance.
    # Its load stands for the clock route from the ring tap, and without it
    # ngspice lost convergence on this node at ff.
    return (f"Ndp_{name} {out} ckin vdrv vdrv pmos_lvt l=20n nfin=4\n"
            f"Ndn_{name} {out} ckin 0    0    nmos_lvt l=20n nfin=4\n"
            f"Cr_{name}  {out} 0 {{3*cwire}}\n")


def divider_deck(frequency, ratios):
    lines = [clock_source(frequency),
             "Vdrv  vdrv  0 {vdd}\n",
             "Vhigh high  0 {vdd}\n",
             f"Vstart start 0 pulse(0 {{vdd}} {START:g} {EDGE:g} {EDGE:g} 1 2)\n"]
    for n in ratios:
        p, s = SETTINGS[n]
        bits = [(p >> 0) & 1, (p >> 1) & 1, (p >> 2) & 1, s & 1, (s >> 1) & 1]
        levels = " ".join("high" if bit else "0" for bit in bits)
        lines.append(f"Vdd{n} vdd{n} 0 {{vdd}}\n")
        lines.append(driver(f"n{n}", f"ck{n}"))
        lines.append(f"Xdivider{n} vdd{n} 0 ck{n} {levels} start fb{n} divider\n")
    return spice.parent("divider") + "".join(lines)


def input_edges(time, frequency):
    first = DELAY + EDGE / 2
    return np.arange(first, time[-1], 1 / frequency)


def counts_between(edges, marks):
    return [int(np.count_nonzero((edges > a) & (edges <= b))) for a, b in zip(marks[:-1], marks[1:])]


def check_counts(name, marks, edges, expected, skipped, periods):
    """True when each of the periods after the skipped ones holds expected edges."""
    if marks.size < 2:
        raise measure.MeasureError(f"{name}: {marks.size} rising edges, the divider output is not running")
    counts = counts_between(edges, marks)[skipped:skipped + periods]
    print(f"# {name} counts {counts}")
    return len(counts) == periods and all(count == expected for count in counts)


def run_ratios(context, frequency, tag):
    ratios = sorted(SETTINGS)
    stop = START + ((SKIPPED + PERIODS) * max(ratios) + LEAD) / frequency
    body = divider_deck(frequency, ratios) + f".tran {STEP:g} {stop:g} uic\n"
    probes = " ".join(f"v(fb{n})" for n in ratios)
    _, folder = spice.run(context, f"{BENCH}_{tag}", body, f"run\nwrdata {tag}.txt {probes}\n")
    time, waves = spice.read_wrdata(folder / f"{tag}.txt", len(ratios))
    edges = input_edges(time, frequency)
    errors = 0
    for n, wave in zip(ratios, waves):
        marks = measure.crossings(time, wave, context.vdd / 2, "rise", name=f"fb{n}")
        if not check_counts(f"{tag} N={n}", marks[marks > START], edges, n, SKIPPED, PERIODS):
            errors += 1
    return errors


def run_power(context):
    """Mean supply power of prescaler and counters at 4 GHz, N = 16, over whole fbclk periods."""
    frequency = POWER_FREQUENCY
    stop = START + (2 * POWER_RATIO + LEAD) / frequency
    body = divider_deck(frequency, [POWER_RATIO]) + f".tran {STEP:g} {stop:g} uic\n"
    control = f"run\nwrdata power.txt v(fb{POWER_RATIO}) i(Vdd{POWER_RATIO})\n"
    _, folder = spice.run(context, f"{BENCH}_power", body, control)
    time, (wave, current) = spice.read_wrdata(folder / "power.txt", 2)
    marks = measure.crossings(time, wave, context.vdd / 2, "rise", name=f"fb{POWER_RATIO}")
    marks = marks[marks > START]
    if marks.size < 3:
        raise measure.MeasureError(f"power run: {marks.size} fbclk edges, two whole periods are needed")
    # ngspice gives the current into the source's positive node, so the circuit draws its negative
    return measure.average_power(time, -current, context.vdd, marks[0], marks[2]) * 1e3


def run_div64(context, frequency, tag):
    stop = ((SAR_PERIODS + 1) * 64 + SETTLING + 8) / frequency
    body = (clock_source(frequency) + "Vdrv vdrv 0 {vdd}\nVsar vsar 0 {vdd}\n" + driver("sar", "cksar")
            + "Xdiv64 vsar 0 cksar sarclk div64\n" + f".tran {DIV64_STEP:g} {stop:g} uic\n")
    _, folder = spice.run(context, f"{BENCH}_{tag}", body, f"run\nwrdata {tag}.txt v(sarclk)\n")
    time, (wave,) = spice.read_wrdata(folder / f"{tag}.txt", 1)
    marks = measure.crossings(time, wave, context.vdd / 2, "rise", name="sarclk")
    marks = marks[marks > SETTLING / frequency]
    return 0 if check_counts(f"{tag} sarclk", marks, input_edges(time, frequency), 64, 0, SAR_PERIODS) else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fmax", type=float, default=6.5, help="highest band frequency in GHz")
    parser.add_argument("--fnominal", type=float, default=4.5, help="upper end of the output range in GHz")
    args = parser.parse_args()
    context = spice.Context(corner=None if os.environ.get("SIGNOFF_HEADER") else args.corner)

    frequencies = [args.fnominal * 1e9, args.fmax * 1e9]
    count_errors = 0
    div64_errors = 0
    try:
        for index, frequency in enumerate(frequencies):
            count_errors += run_ratios(context, frequency, f"ratios{index}")
            div64_errors += run_div64(context, frequency, f"div64_{index}")
        power = run_power(context)
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit(BENCH, {
        "count_errors": count_errors,
        "n_checked": len(SETTINGS),
        "fmax_ghz_tested": max(frequencies) / 1e9,
        "power_mw": power,
        "div64_errors": div64_errors,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
