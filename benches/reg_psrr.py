# ----------------------------------------------------------------------------
# reg_psrr.py  regulator tracking, bandwidth and supply rejection
# ----------------------------------------------------------------------------
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, spice

BENCH = "reg_psrr"
WINDOW_LOW = 0.25
WINDOW_TOP_DROP = 0.17
BAND = 8
START = 3e-9
TONE_VCTRL = (300e6, 5e-3, 8)
TONE_VDD = (100e6, 10e-3, 2)
TRACK_STOP = 4e-9


def deck_body(vdd, vctrl, supply):
    bits = "".join(f"Vb{bit} b{bit} 0 {((BAND >> bit) & 1) * vdd:g}\n" for bit in range(4))
    return (f"Vdd vdd 0 {supply}\n"
            "Vload vload 0 {vdd}\n"
            f"Vc vctrl 0 {vctrl}\n"
            "Ven en 0 {vdd}\n"
            "Ib ib 0 dc 10u\n"
            + bits +
            "Xreg vdd 0 vctrl ib en vreg reg\n"
            "Xring vreg 0 b0 b1 b2 b3 n1 n2 n3 ring\n"
            "Xtap vdd vreg 0 n1 n2 n3 ckdiv ckdcc ring_tap\n"
            "\n"
            "* prescaler clock input and the dcc splitter plus div64\n"
            "Nload1  l1 ckdiv 0     0     nmos_lvt l=20n nfin=4\n"
            "Nload1p l1 ckdiv vload vload pmos_lvt l=20n nfin=4\n"
            "Nload2  l2 ckdcc 0     0     nmos_lvt l=20n nfin=4\n"
            "Nload2p l2 ckdcc vload vload pmos_lvt l=20n nfin=4\n"
            "Nload3  l3 ckdcc 0     0     nmos_lvt l=20n nfin=4\n"
            "Nload3p l3 ckdcc vload vload pmos_lvt l=20n nfin=4\n"
            "Cl1 l1 0 1f\nCl2 l2 0 1f\nCl3 l3 0 1f\n"
            "\n"
            "* start kick, the ring otherwise rests at its metastable point\n"
            "Ik 0 n1 pulse(0 300u 50p 5p 5p 30p 1)\n"
            ".options method=trap\n")


def run(context, name, vctrl, supply, stop):
    tag = f"{BENCH}_{name}_t{context.temp:g}".replace("-", "m")

    # stop a little past a whole number of steps, as in the vco bench
    control = (f"tran 3p {stop + 0.213e-9:.6g}\n"
               f"wrdata {BENCH}_{name}.txt v(vreg) v(vctrl) v(vdd)\n")
    _, folder = spice.run(context, tag, deck_body(context.vdd, vctrl, supply), control)
    time, waves = spice.read_wrdata(folder / f"{BENCH}_{name}.txt", 3)
    if time[-1] < stop:
        raise spice.SpiceError(f"{tag}: run stopped at {time[-1]:g} s")
    return time, waves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    context = spice.Context(corner=args.corner, temp=args.temp)
    vdd = context.vdd
    low, top = WINDOW_LOW, vdd - WINDOW_TOP_DROP
    centre = (low + top) / 2
    frequency_c, amplitude_c, cycles_c = TONE_VCTRL
    frequency_s, amplitude_s, cycles_s = TONE_VDD
    cases = {
        "low": (f"dc {low:.6g}", "{vdd}", TRACK_STOP),
        "top": (f"dc {top:.6g}", "{vdd}", TRACK_STOP),
        "gain": (f"sin({centre:.6g} {amplitude_c:g} {frequency_c:g} {START:g})", "{vdd}",
                 START + cycles_c / frequency_c),
        "supply": (f"dc {centre:.6g}", f"sin({vdd:g} {amplitude_s:g} {frequency_s:g} {START:g})",
                   START + cycles_s / frequency_s),
    }
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(run, context, name, *case) for name, case in cases.items()}
            waves = {name: job.result() for name, job in jobs.items()}

        results = {}
        for name, level in (("low", low), ("top", top)):
            time, (vreg, _, _) = waves[name]
            window = (time >= TRACK_STOP - 1.5e-9) & (time <= TRACK_STOP)
            if np.count_nonzero(window) < 3:
                raise measure.MeasureError(f"no points of vreg in the {name} window")
            results[f"offset_{name}_mv"] = (float(np.mean(vreg[window])) - level) * 1e3

        time, (vreg, vctrl, _) = waves["gain"]
        gain = (measure.tone(time, vreg, frequency_c, START, cycles_c, "vreg")
                / measure.tone(time, vctrl, frequency_c, START, cycles_c, "vctrl"))
        results["gain_300mhz_db"] = 20 * np.log10(abs(gain))
        results["phase_300mhz_deg"] = float(np.degrees(np.angle(gain)))

        time, (vreg, _, supply) = waves["supply"]
        rejection = (measure.tone(time, vreg, frequency_s, START, cycles_s, "vreg")
                     / measure.tone(time, supply, frequency_s, START, cycles_s, "vdd"))
        results["rejection_100mhz_db"] = 20 * np.log10(abs(rejection))
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = usage.ru_utime + usage.ru_stime
    results.update(spice.usage_totals())
    spice.emit(BENCH, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
