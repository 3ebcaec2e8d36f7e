# ----------------------------------------------------------------------------
# loop.py  closed loop on transistors from a phase error
# ----------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import measure, spice  # noqa: E402

FREF = 250e6
NDIV = 16
PHASE_STEP = 100e-12
START = 2e-9
VDCC = 0.55

# preset codes and control voltage a corner, from the vco bench at 4 GHz
# (band and vctrl) and a 14 to 16 MHz crossover with its Kvco (icp)
PRESETS = {
    "tt": {"band": 4,  "icp": 3, "vctrl": 0.388},
    "ss": {"band": 0,  "icp": 5, "vctrl": 0.404},
    "ff": {"band": 15, "icp": 2, "vctrl": 0.404},
}
DIVIDER = {14: (3, 2), 15: (3, 3), 16: (4, 0), 17: (4, 1), 18: (4, 2)}
WRITE = "wrdata loop.txt v(ref) v(fbclk) v(xpll.ckdiv) v(out) v(vctrl) i(vsup)"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def deck_body(context, preset, ref_delay, stop):
    """The whole deck; the pump starts half a reference cycle after the first
    compared edges, so start-up states of the detector pump no charge."""
    vdd = context.vdd
    pump_on = ref_delay + 0.5 / FREF
    level = {0: "vss", 1: "vdd"}
    pdiv, sdiv = DIVIDER[NDIV]
    band = " ".join(level[b] for b in bits(preset["band"], 4))
    icp = " ".join(level[b] for b in bits(preset["icp"], 4))
    pbits = " ".join(level[b] for b in bits(pdiv, 3))
    sbits = " ".join(level[b] for b in bits(sdiv, 2))
    vvp = ROOT / "build" / "rtl" / "duty_sar.vvp"
    return f"""
{spice.parent("divider")}{spice.parent("dcc")}{spice.parent("pll_top")}
.include {ROOT / "benches" / "cosim" / "duty_sar_cosim.sp"}
.param sar_vvp="{vvp}"

* supply and reference through a real source impedance
vsup   vdd 0 dc {vdd}
vss    vss 0 dc 0
vclk   refsrc 0 pulse(0 {vdd} {ref_delay} 20p 20p {0.5 / FREF - 20e-12:.4g} {1 / FREF:.4g})
rref   refsrc ref 50

* sequencer outputs held for the run
vstart start 0 pwl(0 0 {START} 0 {START + 20e-12:.4g} {vdd})
vrst   rst_n 0 pwl(0 0 {START} 0 {START + 20e-12:.4g} {vdd})
vpump  pump_en 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 20e-12:.6e} {vdd})

xpll vdd vss ref out outb vdd vdd pump_en vdd start vss vss
+ {band} {icp} {pbits} {sbits}
+ c0 c1 c2 c3 c4 c5 c6
+ fbclk sarclk phase_ok cmp_up cmp_dn vctrl pll_top
cload out 0 100f

* duty SAR through the co-simulation bridge, code lines through driver impedance
xsar vdd vss sarclk rst_n vdd vss cmp_up cmp_dn d0 d1 d2 d3 d4 d5 d6 done duty_sar_cosim
rc0 d0 c0 1k
rc1 d1 c1 1k
rc2 d2 c2 1k
rc3 d3 c3 1k
rc4 d4 c4 1k
rc5 d5 c5 1k
rc6 d6 c6 1k

.ic v(vctrl)={preset['vctrl']} v(xpll.vc1)={preset['vctrl']} v(xpll.vreg)={preset['vctrl']}
+ v(xpll.vdcc)={VDCC}
.options method=trap reltol=1e-3 klu rshunt=1e12
.tran 3p {stop:.4g} uic
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--stop", type=float, default=200e-9)
    args = parser.parse_args()

    vvp = ROOT / "build" / "rtl" / "duty_sar.vvp"
    if not vvp.exists():
        sys.exit(f"loop: {vvp.relative_to(ROOT)} is missing; run make rtl")
    context = spice.Context(corner=args.corner)
    if context.corner not in PRESETS:
        sys.exit(f"loop: no preset codes for corner {context.corner!r}")
    preset = PRESETS[context.corner]
    half = context.vdd / 2

    # first divided edge after start, with the reference held off; the probe
    # writes the same vectors as the run, so a wrong name fails in seconds
    probe, _ = spice.run(
        context, "loop_probe", deck_body(context, preset, 1e-6, START + 7e-9),
        f"run\n{WRITE}\nmeas tran tfb when v(fbclk)={half} rise=1 td={START:g}\n"
        "echo \"probe.tfb = $&tfb\"",
        expect=["probe.tfb"])
    ref_delay = probe["probe.tfb"] - PHASE_STEP

    stop = args.stop
    _, folder = spice.run(
        context, "loop_run", deck_body(context, preset, ref_delay, stop),
        f"run\n{WRITE}",
        expect=[])
    time, waves = spice.read_wrdata(folder / "loop.txt", 6)
    figures = analyse(time, *waves, context.vdd)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.emit("loop", figures)


def analyse(time, ref, fbclk, ckdiv, out, vctrl, supply, vdd):
    """Figures over the last ten reference cycles of a loop run.

    The frequency error is taken on the ring tap's clock, ahead of the
    corrector, because a code step of the duty SAR moves the edges of out by
    a few ps and would read as a frequency error. out must still carry one
    edge for each ring edge.
    """
    half = vdd / 2
    ref_edges = measure.crossings(time, ref, half, "rise", "ref")
    fb_edges = measure.crossings(time, fbclk, half, "rise", "fbclk")
    errors = measure.phase_errors(ref_edges, fb_edges, 1 / FREF)
    if errors.size < 20:
        raise measure.MeasureError(f"only {errors.size} reference cycles were compared")
    for edge, error in zip(ref_edges, errors):
        print(f"# {edge * 1e9:8.2f} ns  {error * 1e12:9.2f} ps")

    window_start = ref_edges[-11]
    window_stop = ref_edges[-1]
    ring_edges = measure.crossings(time, ckdiv, half, "rise", "ckdiv")
    out_edges = measure.crossings(time, out, half, "rise", "out")
    ring_count = np.count_nonzero((ring_edges >= window_start) & (ring_edges < window_stop))
    out_count = np.count_nonzero((out_edges >= window_start) & (out_edges < window_stop))
    f_ring = measure.frequency(time, ckdiv, half, window_start, window_stop, "ckdiv")
    figures = {
        "initial_phase_ps": errors[0] * 1e12,
        "lock_phase_ps": float(max(abs(errors[-10:]))) * 1e12,
        "lock_freq_ppm": abs(f_ring / (NDIV * FREF) - 1) * 1e6,
        "out_missing_edges": ring_count - out_count,
        "power_mw": -measure.average_power(time, supply, vdd, window_start, window_stop) * 1e3,
        "vctrl_v": float(vctrl[-1]),
    }

    # A corrector that loses the output must not hide the loop's figures;
    # out_missing_edges reports it and duty is then not given.
    if out_count == ring_count:
        f_out = measure.frequency(time, out, half, window_start, window_stop, "out")
        figures["out_freq_ppm"] = abs(f_out / (NDIV * FREF) - 1) * 1e6
        figures["duty_pct"] = measure.duty(time, out, half, window_start, window_stop, "out") * 100
    else:
        print(f"# out lost {ring_count - out_count} of {ring_count} edges in the last ten cycles")
    return figures

if __name__ == "__main__":
    main()
