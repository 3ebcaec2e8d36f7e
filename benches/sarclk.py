# ----------------------------------------------------------------------------
# sarclk.py  SAR clock and output pulses through extreme codes
# ----------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, spice

BENCH        = "sarclk"
FREQUENCY    = 4.5e9
DIVIDE       = 64
VDCC         = 0.55
LOAD         = 100e-15
EDGE         = 10e-12
CLOCK_EDGE   = 15e-12
CODES        = (64, 0, 127, 0, 64)
HOLDS        = (18e-9, 29e-9, 29e-9, 29e-9, 10e-9)
STEP         = "3p"
RUNT         = 0.8

# From rest out first toggles after about 15 ns, so the first code is held
# a little longer and out is judged from OUT_START. div64 may toggle once as
# it leaves its start state. The edge array takes a segment's code on the
# first falling edge of sarclk in the segment, two to three periods after
# it, so each segment is judged from LOADED periods after that edge.
SARCLK_START = 2e-9
OUT_START    = 16e-9
LOADED       = 4


def segments():
    """Code, start and stop of each segment."""
    bounds = np.concatenate(([0.0], np.cumsum(HOLDS)))
    return list(zip(CODES, bounds[:-1], bounds[1:]))


def code_sources(vdd):
    """One PWL source a bit, each code held for its segment."""
    lines = []
    for bit in range(7):
        level = vdd if (CODES[0] >> bit) & 1 else 0.0
        points = [(0.0, level)]
        for code, when, _ in segments()[1:]:
            value = vdd if (code >> bit) & 1 else 0.0
            if value != level:
                points += [(when, level), (when + EDGE, value)]
            level = value
        text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
        lines.append(f"Vc{bit} c{bit} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def deck_body(vdd):
    period = 1 / FREQUENCY
    width = period / 2 - CLOCK_EDGE
    return (
        "Vdd    vdd    0 {vdd}\n"
        f"Vref   vref_dcc 0 {VDCC}\n"
        "Ven    en     0 {vdd}\n"
        "Ireg   ib_reg  0 dc 10u\n"
        "Iamp   ib_amp  0 dc 10u\n"
        "Iedge  ib_edge 0 dc 10u\n"
        "Idcp   ib_dcp  0 dc 10u\n"
        + code_sources(vdd) +
        "\n* clock through a two-inverter driver on vdd\n"
        f"Vck    src 0 pulse(0 {{vdd}} {period / 4:.5g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} {width:.6g} {period:.6g})\n"
        "Nd1n   dr  src 0   0   nmos_lvt l=20n nfin=2\n"
        "Nd1p   dr  src vdd vdd pmos_lvt l=20n nfin=2\n"
        "Nd2n   in  dr  0   0   nmos_lvt l=20n nfin=6\n"
        "Nd2p   in  dr  vdd vdd pmos_lvt l=20n nfin=6\n"
        "Cwdr   dr  0 {cwire}\n"
        "Cwin   in  0 {cwire}\n"
        "\n* corrector and SAR clock\n"
        "Xregd  vdd 0 vref_dcc ib_reg en vdcc reg_dcc\n"
        "Xdcc   vdd vdcc 0 in ib_amp ib_edge ib_dcp en c0 c1 c2 c3 c4 c5 c6 sarclk up dn out outb lost dcc\n"
        f"Cload  out 0 {LOAD:g}\n"
        "\n* the 200 pF decoupling of reg_dcc would take tens of ns to charge from rest\n"
        f".ic v(vdcc)={VDCC}\n"
        ".options method=trap\n"
        + spice.parent("dcc"))


def periods(input_rises, sarclk_rises):
    """Input rising edges inside each sarclk period."""
    counts = []
    for first, second in zip(sarclk_rises[:-1], sarclk_rises[1:]):
        counts.append(int(np.count_nonzero((input_rises > first) & (input_rises <= second))))
    return counts


def pulses(time, out, rises, falls, start, stop, vdd):
    """High times, low times and runt count of the whole pulses between start and stop."""
    high, low, runts = [], [], 0
    for rise in rises[(rises >= start) & (rises <= stop)]:
        fall = falls[falls > rise]
        if fall.size and fall[0] <= stop:
            high.append(fall[0] - rise)
            inside = (time >= rise) & (time <= fall[0])
            if not np.any(inside) or out[inside].max() < RUNT * vdd:
                runts += 1
    for fall in falls[(falls >= start) & (falls <= stop)]:
        rise = rises[rises > fall]
        if rise.size and rise[0] <= stop:
            low.append(rise[0] - fall)
            inside = (time >= fall) & (time <= rise[0])
            if not np.any(inside) or out[inside].min() > (1 - RUNT) * vdd:
                runts += 1
    return high, low, runts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    context = spice.Context(corner=args.corner)
    vdd = context.vdd
    stop = sum(HOLDS)
    # start from rest: the operating point of the whole corrector does not converge
    control = (f"tran {STEP} {stop + 0.213e-9:.6g} uic\n"
               "let stop_time = time[length(time) - 1]\n"
               "echo \"sim_stop = $&stop_time\"\n"
               "wrdata sarclk.txt v(in) v(sarclk) v(out)\n")
    try:
        figures, folder = spice.run(context, f"{BENCH}_run", deck_body(vdd), control, expect=["sim_stop"])
        if figures["sim_stop"] < stop:
            raise spice.SpiceError(f"{BENCH}: run stopped at {figures['sim_stop']:g} s of {stop:g} s")
        time, (clock, sarclk, out) = spice.read_wrdata(folder / "sarclk.txt", 3)
        input_rises = measure.crossings(time, clock, vdd / 2, "rise", "in")
        sarclk_rises = measure.crossings(time, sarclk, vdd / 2, "rise", "sarclk")
        sarclk_falls = measure.crossings(time, sarclk, vdd / 2, "fall", "sarclk")
        out_rises = measure.crossings(time, out, vdd / 2, "rise", "out")
        out_falls = measure.crossings(time, out, vdd / 2, "fall", "out")

        # every half period holds 32 input edges, and the last edge is recent
        sarclk_edges = np.sort(np.concatenate((sarclk_rises, sarclk_falls)))
        sarclk_edges = sarclk_edges[sarclk_edges >= SARCLK_START]
        counts = periods(input_rises, sarclk_rises[sarclk_rises >= SARCLK_START])
        halves = periods(input_rises, sarclk_edges)
        if len(counts) < 2:
            raise measure.MeasureError(f"only {len(counts)} whole sarclk periods in {stop:g} s")
        half = DIVIDE / 2 / FREQUENCY
        stopped = (any(count != DIVIDE // 2 for count in halves)
                   or sarclk_edges[0] - SARCLK_START > 1.1 * half or stop - sarclk_edges[-1] > 1.1 * half)

        report = []
        highs, lows, missing, runts, judged = [], [], 0, 0, 0
        for code, begin, end in segments():
            loads = sarclk_falls[(sarclk_falls >= begin) & (sarclk_falls < end)]
            if loads.size == 0:
                report.append(f"code {code:3d} from {begin * 1e9:6.2f} ns: not loaded, since sarclk "
                              "did not fall in the segment")
                continue
            begin = max(loads[0] + LOADED / FREQUENCY, OUT_START)
            judged += 1
            inside = sarclk_edges[(sarclk_edges >= begin) & (sarclk_edges <= end)]
            high, low, runt = pulses(time, out, out_rises, out_falls, begin, end, vdd)
            expected = np.count_nonzero((input_rises >= begin) & (input_rises <= end))
            seen = np.count_nonzero((out_rises >= begin) & (out_rises <= end))
            missing += max(0, int(expected - seen))
            runts += runt
            highs += high
            lows += low
            text = (f"code {code:3d} from {begin * 1e9:6.2f} ns: {inside.size} sarclk edges, "
                    f"{seen} of {expected} out pulses, {runt} runts")
            if high and low:
                text += (f", high {min(high) * 1e12:.1f} to {max(high) * 1e12:.1f} ps, "
                         f"low {min(low) * 1e12:.1f} to {max(low) * 1e12:.1f} ps")
            report.append(text)
        if not highs or not lows:
            raise measure.MeasureError("out has no whole high or low pulse in the run")
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line, file=sys.stderr)
    print(f"input edges per sarclk half period: {halves}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit(BENCH, {
        "stopped": int(stopped),
        "periods_checked": len(counts),
        "half_periods_checked": len(halves),
        "segments_judged": judged,
        "out_min_pulse_ps": 1e12 * min(highs),
        "out_min_low_ps": 1e12 * min(lows),
        "out_missing_pulses": missing,
        "out_runt_pulses": runts,
        "cpu_s": usage.ru_utime + usage.ru_stime,
        **spice.usage_totals(),
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
