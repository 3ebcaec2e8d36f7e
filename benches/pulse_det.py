# ----------------------------------------------------------------------------
# pulse_det.py  lost-pulse detector against driven clock and output
# ----------------------------------------------------------------------------
"""False flags and missed losses of the corrector's lost-pulse detector.

The detector runs alone. ck, out and sarclk are stimulus sources with 20 ps
edges: ck is the ring tap clock, out carries one rising edge a period, delayed
by d from ck, and sarclk runs at 1/16 of ck, since nothing in the detector
counts ck periods (sarclk only clocks its output flip-flop and the clear of
its sticky flag). Each case holds two judged sarclk periods, A and B, after a
first falling edge of sarclk that clears the state left by the start. lost
is read at the rising edge of sarclk that follows each period, as the SAR
reads it, and must not move within a quarter sarclk period of that edge.

Normal cases, some with out's edges alternately early and late by 5 ps,
must never flag. A swallowed out pulse in A must flag after A
and not after B; one swallowed next to the falling edge of sarclk between A
and B must flag after at least one of them; out stopped low or high in A must
flag after both.
"""
import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

BENCH       = "pulse_det"
FREQUENCIES = (3.5e9, 4.5e9)
POWER_AT    = 4.0e9
EDGE        = 20e-12
STEP        = 2e-12
RATIO       = 16
FIRST       = 3.4
HIGH        = 0.8
LOW         = 0.2
WORKERS     = 2
PS          = 1e-12
JITTER      = 5e-12
# expected flags after periods A and B: "none", "first", "either", "both"
KINDS       = ("none", "first", "either", "both")


class BenchError(RuntimeError):
    pass


class Case:
    """One run: ck duty, out's delay d, what happens to out, and the flags
    expected after periods A and B."""

    def __init__(self, frequency, duty, delay, event, expect):
        if expect not in KINDS:
            raise BenchError(f"unknown expectation {expect!r}")
        self.frequency, self.duty, self.delay, self.event, self.expect = frequency, duty, delay, event, expect

    @property
    def tag(self):
        return (f"f{self.frequency / 1e9:.1f}_D{self.duty * 100:.0f}_d{self.delay / PS:.1f}ps_{self.event}"
                .replace(".", "p").replace("-", "m"))


def cases(frequency):
    """Normal running over d, around the period and the half period of a 50%
    ck and around the falling edge of a 35% and a 65% ck, and the lost cases."""
    period = 1.0 / frequency
    found = []
    for delay in (0.0, period - 5 * PS, period - 2 * PS, period, period + 2 * PS, period + 5 * PS,
                  period / 2 - 5 * PS, period / 2 - 2 * PS, period / 2, period / 2 + 2 * PS,
                  period / 2 + 5 * PS, 0.3 * period, 0.8 * period, 1.6 * period):
        found.append(Case(frequency, 0.5, delay, "normal", "none"))
    for delay in (period, period + 10 * PS, period + 20 * PS, period / 2, period / 2 + 10 * PS):
        found.append(Case(frequency, 0.5, delay, "jitter", "none"))
    for duty in (0.35, 0.65):
        for delay in (0.0, duty * period - 5 * PS, duty * period, duty * period + 5 * PS, period + 2 * PS):
            found.append(Case(frequency, duty, delay, "normal", "none"))
    for delay in (0.3 * period, period / 2, period, period + 2 * PS):
        found.append(Case(frequency, 0.5, delay, "swallow", "first"))
    found.append(Case(frequency, 0.35, 0.35 * period, "swallow", "first"))
    found.append(Case(frequency, 0.5, 0.3 * period, "swallow_at_transfer", "either"))
    found.append(Case(frequency, 0.5, 0.3 * period, "stop_low", "both"))
    found.append(Case(frequency, 0.5, 0.3 * period, "stop_high", "both"))
    return found


# ----------------------------------------------------------------------------
# stimulus

def timing(frequency):
    """ck's first rising edge, sarclk's falling edges F1, F2, F3, the judged
    rising edges after F2 and F3, and the stop time."""
    period = 1.0 / frequency
    first = period / 4
    falls = [first + (FIRST + RATIO * index) * period for index in range(3)]
    rises = [fall + RATIO * period / 2 for fall in falls[1:]]
    return first, falls, rises, rises[-1] + 2 * period


def out_rises(case):
    """Rising edges of out (s) over the run, with the event applied, and the
    level at which out stops (None while it runs). Jitter moves the edges
    early and late by JITTER in turn, across whatever sampling boundary lies
    near d."""
    period = 1.0 / case.frequency
    first, falls, _, stop = timing(case.frequency)
    count = int(np.ceil(stop / period)) + 2
    rises = first + case.delay + period * np.arange(-2, count)
    rises = rises[(rises > EDGE) & (rises < stop)]
    middle = (falls[0] + falls[1]) / 2
    stopped = None
    if case.event == "swallow":
        rises = np.delete(rises, np.argmin(np.abs(rises - middle)))
    elif case.event == "swallow_at_transfer":
        rises = np.delete(rises, np.argmin(np.abs(rises - falls[1])))
    elif case.event in ("stop_low", "stop_high"):
        rises = rises[rises < middle]
        stopped = case.event == "stop_high"
    elif case.event == "jitter":
        rises = rises + JITTER * (1 - 2 * (np.arange(rises.size) % 2))
    elif case.event != "normal":
        raise BenchError(f"unknown event {case.event!r}")
    return rises, stopped


def out_pwl(rises, period, stop, stopped):
    """Piecewise-linear out: a high pulse of half a period from each rising
    edge, 20 ps edges; after the last pulse out stays low, or goes high at
    the next edge when it stops high."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0),
                   (rise + period / 2 - EDGE / 2, 1.0), (rise + period / 2 + EDGE / 2, 0.0)]
    if stopped:
        last = rises[-1] + period if len(rises) else period
        points += [(last - EDGE / 2, 0.0), (last + EDGE / 2, 1.0)]
    times = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("out's edges overlap")
    points.append((stop + period, points[-1][1]))
    return " ".join(f"{time:.6g} {'{vdd}' if level else '0'}" for time, level in points)


def sarclk_pwl(falls, rises, stop):
    """sarclk high from the start, low from each fall to the next rise."""
    points = [(0.0, 1.0)]
    for fall in falls:
        points += [(fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
        later = [rise for rise in rises if rise > fall]
        rise = later[0] if later else fall + (falls[1] - falls[0]) / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0)]
    points.append((stop + EDGE, 1.0))
    return " ".join(f"{time:.6g} {'{vdd}' if level else '0'}" for time, level in points)


def case_deck(case):
    period = 1.0 / case.frequency
    first, falls, rises, stop = timing(case.frequency)
    edges, stopped = out_rises(case)
    high = case.duty * period - EDGE
    sar_rises = [falls[0] + RATIO * period / 2] + rises
    return f"""
Vdd    vdd 0 dc {{vdd}}

* stimulus: ck, out and sarclk driven with 20 ps edges
Vck    ck 0 pulse(0 {{vdd}} {first - EDGE / 2:.6g} {EDGE:g} {EDGE:g} {high:.6g} {period:.6g})
Vout   out 0 pwl({out_pwl(edges, period, stop, stopped)})
Vsk    sarclk 0 pwl({sarclk_pwl(falls, sar_rises, stop)})

Xdet   vdd 0 ck out sarclk lost pulse_det
.options klu
.tran {STEP:g} {stop:.6g} uic
""", stop


# ----------------------------------------------------------------------------
# measurement

def flag_at(time, lost, when, vdd, name="lost"):
    """lost's level at one time as True (high) or False (low); a level
    between LOW and HIGH of vdd, or a time outside the run, is refused."""
    time = np.asarray(time, dtype=float)
    lost = np.asarray(lost, dtype=float)
    if time.size < 2 or time.shape != lost.shape or not np.all(np.isfinite(lost)):
        raise measure.MeasureError(f"{name}: no usable wave")
    if not time[0] <= when <= time[-1]:
        raise measure.MeasureError(f"{name}: {when:g} s is outside the run")
    level = float(np.interp(when, time, lost)) / vdd
    if level >= HIGH:
        return True
    if level <= LOW:
        return False
    raise measure.MeasureError(f"{name}: undecided level {level:.2f} of vdd at {when:g} s")


def steady(time, lost, start, stop, vdd, name="lost"):
    """True when lost does not cross half of vdd between start and stop."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"{name}: window {start:g} to {stop:g} s is outside the run")
    edges = np.concatenate([measure.crossings(time, lost, vdd / 2, "rise", name),
                            measure.crossings(time, lost, vdd / 2, "fall", name)])
    return not np.any((edges >= start) & (edges <= stop))


def verdict(expect, flags):
    """Whether the flags after periods A and B are those that the case
    expects."""
    if len(flags) != 2 or not all(isinstance(flag, (bool, np.bool_)) for flag in flags):
        raise measure.MeasureError(f"two flags expected, got {flags!r}")
    first, second = bool(flags[0]), bool(flags[1])
    if expect == "none":
        return not first and not second
    if expect == "first":
        return first and not second
    if expect == "either":
        return first or second
    if expect == "both":
        return first and second
    raise measure.MeasureError(f"unknown expectation {expect!r}")


def score(results):
    """Counts over (expect, flags, steady) results: normal cases that flagged
    at any judged edge, lost cases not flagged as expected, and cases whose
    lost moved near a judged edge."""
    false_flags = missed = unsteady = 0
    for expect, flags, still in results:
        good = verdict(expect, flags)
        if expect == "none" and not good:
            false_flags += 1
        elif expect != "none" and not good:
            missed += 1
        if not still:
            unsteady += 1
    return {"detector_false_flags": false_flags, "detector_missed": missed, "detector_unsteady": unsteady}


def mean_power(time, current, vdd, start, stop):
    """Mean power (W) drawn from a supply of vdd, from the current into the
    circuit (A), over start to stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape or not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError("power window outside the run or no current")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return vdd * float(np.trapezoid(values, grid)) / (stop - start)


def analyse(time, lost, case, vdd):
    """Flags after A and B, and whether lost holds within a quarter sarclk
    period of each judged edge."""
    period = 1.0 / case.frequency
    _, _, rises, _ = timing(case.frequency)
    guard = RATIO * period / 4
    flags = [flag_at(time, lost, rise, vdd) for rise in rises]
    still = all(steady(time, lost, rise - guard, min(rise + guard, time[-1]), vdd) for rise in rises)
    return flags, still


# ----------------------------------------------------------------------------
# runs

def finished(context, name, body, stop, saved):
    control = (f"save {saved}\nrun\n"
               "let stop_time = time[length(time) - 1]\n"
               "echo \"sim_stop = $&stop_time\"\n"
               f"wrdata waves.txt {saved}")
    figures, folder = spice.run(context, name, body, control, expect=["sim_stop"])
    if figures["sim_stop"] < stop * 0.999:
        raise spice.SpiceError(f"{name}: run stopped at {figures['sim_stop']:g} s of {stop:g} s")
    return folder


def run_case(context, case):
    body, stop = case_deck(case)
    folder = finished(context, f"{BENCH}_{case.tag}", body, stop, "v(lost)")
    time, (lost,) = spice.read_wrdata(folder / "waves.txt", 1)
    return analyse(time, lost, case, context.vdd)


def run_power(context):
    """Mean supply power at POWER_AT in normal running, over the periods
    after the first clear."""
    case = Case(POWER_AT, 0.5, 0.3 / POWER_AT, "normal", "none")
    body, stop = case_deck(case)
    folder = finished(context, f"{BENCH}_power", body, stop, "i(vdd)")
    time, (current,) = spice.read_wrdata(folder / "waves.txt", 1)
    _, falls, _, _ = timing(POWER_AT)
    start, end = falls[0], falls[0] + 2 * RATIO / POWER_AT
    # ngspice gives the current into the source's positive node
    return mean_power(time, -current, context.vdd, start, end)


def device_count():
    """Transistors in the detector's subcircuit."""
    text = (ROOT / "circuits" / "pulse_det.sp").read_text()
    inside, count = False, 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() == "N":
            count += 1
    if count == 0:
        raise BenchError("no device found in pulse_det.sp")
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None, help="run folder outside sign-off")
    args = parser.parse_args()

    context = spice.Context(corner=args.corner, folder=args.folder)
    spice.background()
    todo = [case for frequency in FREQUENCIES for case in cases(frequency)]
    if len({case.tag for case in todo}) != len(todo):
        raise BenchError("two cases share a name")
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        power = pool.submit(run_power, context)
        jobs = {pool.submit(run_case, context, case): case for case in todo}
        for job in concurrent.futures.as_completed(jobs):
            case = jobs[job]
            try:
                results[case.tag] = (case, *job.result())
            except (spice.SpiceError, measure.MeasureError) as error:
                failures.append(f"{case.tag}: {error}")
        power_w = power.result()

    for tag in sorted(results):
        case, flags, still = results[tag]
        mark = "ok" if verdict(case.expect, flags) and still else "FAIL"
        print(f"{tag}: expect {case.expect}, flags {int(flags[0])} {int(flags[1])}, "
              f"{'steady' if still else 'moved near a judged edge'} {mark}", file=sys.stderr)
    figures = score([(case.expect, flags, still) for case, flags, still in results.values()])
    figures["detector_power_uw"] = power_w * 1e6
    figures["detector_devices"] = device_count()
    figures["cases"] = len(results)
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
