# ----------------------------------------------------------------------------
# dcc_front.py  duty corrector front: splitter, duty amplifier, level converter
# ----------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from model import measure, spice

BENCH  = "dcc_front"
VDCC   = 0.55
VCM    = 0.30
EDGE   = 15e-12
SETTLE = 6
CYCLES = 8
TRIMS  = (-0.2, -0.1, 0.0, 0.1, 0.2)
NODES  = ("in", "clk", "clkb", "outp", "outn", "out")
SUPPLY = ("split", "amp", "conv")


def chain(tag, duty, period, trim):
    """One forward path behind a vdd driver, with its own supplies and bias."""
    width = duty * period - EDGE
    return f"""
Vck_{tag}   src_{tag} 0 pulse(0 {{vdd}} {period / 4:.4g} {EDGE:.4g} {EDGE:.4g} {width:.6g} {period:.6g})
Nd1n_{tag}  dr_{tag} src_{tag} 0 0 nmos_lvt l=20n nfin=2
Nd1p_{tag}  dr_{tag} src_{tag} vdd vdd pmos_lvt l=20n nfin=2
Nd2n_{tag}  in_{tag} dr_{tag} 0 0 nmos_lvt l=20n nfin=4
Nd2p_{tag}  in_{tag} dr_{tag} vdd vdd pmos_lvt l=20n nfin=4
Cwd_{tag}   dr_{tag} 0 {{cwire}}
Cwi_{tag}   in_{tag} 0 {{cwire}}
Vsplit_{tag} vsplit_{tag} 0 {VDCC}
Vamp_{tag}   vamp_{tag} 0 {VDCC}
Vconv_{tag}  vconv_{tag} 0 {VDCC}
Vload_{tag}  vload_{tag} 0 {VDCC}
Vdp_{tag}    vdp_{tag} 0 {VCM + trim / 2:.4f}
Vdn_{tag}    vdn_{tag} 0 {VCM - trim / 2:.4f}
Ib_{tag}     ib_{tag} 0 dc 10u
Xsplit_{tag} vsplit_{tag} 0 in_{tag} clk_{tag} clkb_{tag} dcc_split
Xamp_{tag}   vamp_{tag} 0 clk_{tag} clkb_{tag} vdp_{tag} vdn_{tag} ib_{tag} outp_{tag} outn_{tag} duty_amp
Xconv_{tag}  vconv_{tag} 0 outp_{tag} outn_{tag} out_{tag} level_conv
Nlen_{tag}  edge_{tag} out_{tag} 0 0 nmos_slvt l=20n nfin=4
Nlep_{tag}  edge_{tag} out_{tag} vload_{tag} vload_{tag} pmos_slvt l=20n nfin=4
Cwe_{tag}   edge_{tag} 0 {{cwire}}
"""


def simulate(context, name, period, cases):
    """Run CASES (tag, duty, trim) at one period; return per-tag waveforms."""
    body = "Vdd vdd 0 {vdd}\n" + "".join(chain(tag, duty, period, trim) for tag, duty, trim in cases)
    stop = (SETTLE + CYCLES + 1) * period + period / 4
    # Start from rest: the operating point of several paths at once does not
    # converge at the slow corner. The settling cycles are not measured.
    body += f".tran 1p {stop:.6g} uic\n"
    vectors = []
    for tag, _, _ in cases:
        vectors += [f"v({node}_{tag})" for node in NODES]
        vectors += [f"i(v{supply}_{tag})" for supply in SUPPLY]
    control = "run\nlet stop_time = time[length(time) - 1]\n" \
              f"echo \"sim_stop = $&stop_time\"\nwrdata waves.txt {' '.join(vectors)}"
    figures, folder = spice.run(context, name, body, control, expect=["sim_stop"])
    if figures["sim_stop"] < stop * 0.999:
        raise spice.SpiceError(f"{name}: run stopped at {figures['sim_stop']:g} s of {stop:g} s")
    per_tag = len(NODES) + len(SUPPLY)
    time, columns = spice.read_wrdata(folder / "waves.txt", per_tag * len(cases))
    waves = {}
    for index, (tag, _, _) in enumerate(cases):
        block = columns[index * per_tag:(index + 1) * per_tag]
        waves[tag] = dict(zip(NODES + SUPPLY, block))
    return time, waves


def window(period):
    start = SETTLE * period + period / 4 - 0.2 * period
    return start, start + CYCLES * period + 0.1 * period


def duties(time, wave, vdd, period):
    """Duty at the input, the splitter, the amplifier output and the converter output."""
    start, stop = window(period)
    signals = {
        "in":  (wave["in"], vdd / 2),
        "clk": (wave["clk"] - wave["clkb"], 0.0),
        "amp": (wave["outp"] - wave["outn"], 0.0),
        "out": (wave["out"], VDCC / 2),
    }
    result = {}
    for name, (value, level) in signals.items():
        # A lost pulse leaves the duty of the remaining periods plausible, so
        # check that every stage still runs at the input frequency.
        frequency = measure.frequency(time, value, level, start, stop, name)
        if abs(frequency * period - 1) > 0.02:
            raise measure.MeasureError(f"{name}: {frequency * 1e-9:.3f} GHz, pulses lost")
        result[name] = measure.duty(time, value, level, start, stop, name)
    return result


def trim_fit(results, tags):
    """Slope in % duty per volt and worst deviation from the straight line, in % duty."""
    if len(tags) < 3:
        raise measure.MeasureError("a trim fit needs at least three points")
    volts = np.array([trim for trim, _ in tags])
    values = np.array([100 * results[tag]["out"] for _, tag in tags])
    slope, offset = np.polyfit(volts, values, 1)
    return slope, float(np.max(np.abs(values - (slope * volts + offset))))


def path_delay(time, source, source_level, target, target_level, start, stop, period):
    """Mean time from each rising source edge in the window to the next rising target edge."""
    rises_in = measure.crossings(time, source, source_level, "rise", "source")
    rises_out = measure.crossings(time, target, target_level, "rise", "target")
    edges = rises_in[(rises_in >= start) & (rises_in <= stop)]
    if edges.size == 0:
        raise measure.MeasureError(f"no source edge between {start:g} and {stop:g} s")
    delays = []
    for edge in edges:
        later = rises_out[rises_out > edge]
        if later.size == 0 or later[0] - edge > period:
            raise measure.MeasureError(f"no target edge within a period of the source edge at {edge:g} s")
        delays.append(later[0] - edge)
    return float(np.mean(delays))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    context = spice.Context(corner=args.corner)
    vdd = context.vdd
    figures = {}

    # trim at the band ends
    for label, frequency in (("3p5", 3.5e9), ("4p5", 4.5e9)):
        period = 1 / frequency
        cases = [(f"t{index}", 0.5, trim) for index, trim in enumerate(TRIMS)]
        if label == "4p5":
            cases += [("d35", 0.35, 0.0), ("d65", 0.65, 0.0)]
        time, waves = simulate(context, f"{BENCH}_{label}", period, cases)
        results = {tag: duties(time, waves[tag], vdd, period) for tag, _, _ in cases}
        slope, error = trim_fit(results, [(trim, f"t{index}") for index, trim in enumerate(TRIMS)])
        figures[f"trim_pct_per_v_{label}"] = slope
        figures[f"trim_nonlinearity_pct_{label}"] = error
        if label == "4p5":
            for tag in ("d35", "d65"):
                figures[f"duty_in_{tag[1:]}_4p5_pct"] = 100 * results[tag]["in"]
                figures[f"duty_out_{tag[1:]}_4p5_pct"] = 100 * results[tag]["out"]

    # duty transfer, trim range, delay and power at 4 GHz
    period = 1 / 4e9
    cases = [("d35", 0.35, 0.0), ("d45", 0.45, 0.0), ("d50", 0.50, 0.0), ("d55", 0.55, 0.0),
             ("d65", 0.65, 0.0), ("tlo", 0.50, -0.2), ("thi", 0.50, 0.2)]
    time, waves = simulate(context, f"{BENCH}_4p0", period, cases)
    results = {tag: duties(time, waves[tag], vdd, period) for tag, _, _ in cases}
    low, high = results["d45"], results["d55"]
    figures["duty_gain"] = (high["out"] - low["out"]) / (high["in"] - low["in"])
    for tag in ("d35", "d50", "d65"):
        figures[f"duty_in_{tag[1:]}_pct"] = 100 * results[tag]["in"]
        figures[f"duty_out_{tag[1:]}_pct"] = 100 * results[tag]["out"]
    nominal = results["d50"]
    figures["split_distortion_pct"] = 100 * (nominal["clk"] - nominal["in"])
    figures["amp_distortion_pct"] = 100 * (nominal["amp"] - nominal["clk"])
    figures["conv_distortion_pct"] = 100 * (nominal["out"] - nominal["amp"])
    figures["trim_range_pct"] = 100 * (results["thi"]["out"] - results["tlo"]["out"])

    start, stop = window(period)
    wave = waves["d50"]
    figures["delay_ps"] = 1e12 * path_delay(time, wave["in"], vdd / 2, wave["out"], VDCC / 2,
                                            start, stop, period)

    total = 0.0
    for supply in SUPPLY:
        power = measure.average_power(time, -wave[supply], VDCC, start, stop, f"{supply} supply")
        figures[f"{supply}_power_mw"] = 1e3 * power
        total += power
    figures["power_mw"] = 1e3 * total

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures.update(spice.usage_totals())
    spice.emit(BENCH, figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
