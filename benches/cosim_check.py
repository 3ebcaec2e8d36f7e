# ----------------------------------------------------------------------------
# cosim_check.py  duty SAR acting through d_cosim in ngspice
# ----------------------------------------------------------------------------
import argparse
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import spice  # noqa: E402

VVP = ROOT / "build" / "rtl" / "duty_sar.vvp"
WRAPPER = ROOT / "benches" / "cosim" / "duty_sar_cosim.sp"
PERIOD = 16e-9
FIRST_EDGE = 8e-9
RELEASE = 20e-9
EDGE = 20e-12
# The code leaves on the falling sarclk edge, half a period after the rising
# edge that updates the SAR, so it is read a quarter period after that.
SAMPLE_AFTER = 12e-9
SEARCH_END = 17

# Decision presented at each rising sarclk edge and the code expected after
# it. Reset and enable pass two synchronising flops each, so the first
# decision is taken at edge 5. Each wait clock carries a decision that would
# send the code elsewhere if the logic took it.
SCHEDULE = [
    ("dn",   64), ("dn",   64), ("dn",   64), ("dn",   64), ("dn",   64),
    ("up",   96), ("up",   96), ("dn",   80), ("dn",   80), ("up",   88),
    ("dn",   88), ("none", 92), ("up",   92), ("dn",   90), ("up",   90),
    ("dn",   89), ("dn",   89), ("none", 89), ("dn",   89), ("dn",   89),
    ("dn",   89), ("up",   90), ("up",   90), ("up",   90), ("up",   90),
    ("none", 90), ("dn",   89), ("dn",   89), ("dn",   89), ("dn",   89),
    ("dn",   88), ("none", 88), ("none", 88), ("none", 88),
]


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def pwl(levels, vdd):
    """A pwl source that holds each level from the falling edge before its
    rising sarclk edge to the falling edge after it."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = edge_time(index) - PERIOD / 2
            points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    return " ".join(f"{time:.6g} {level * vdd:.4g}" for time, level in points)


def deck_body(vdd, stop, vvp):
    up = [1 if decision == "up" else 0 for decision, _ in SCHEDULE]
    dn = [1 if decision == "dn" else 0 for decision, _ in SCHEDULE]
    high = PERIOD / 2 - EDGE
    return f"""
.include {WRAPPER}
.param sar_vvp="{vvp}"

* supply and stimulus
vsup   vdd 0 dc {vdd}
vss    vss 0 dc 0
vclk   clksrc 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {PERIOD:.6g})
rclk   clksrc sarclk 50
cclk   sarclk vss 2f
vrst   rst_n 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + EDGE:.6g} {vdd})
ven    enable 0 dc {vdd}
vhold  hold 0 dc 0
vup    up 0 pwl({pwl(up, vdd)})
vdn    dn 0 pwl({pwl(dn, vdd)})
vlost  lost 0 dc 0

xsar vdd vss sarclk rst_n enable hold up dn lost c0 c1 c2 c3 c4 c5 c6 done lost_seen duty_sar_cosim
.tran 10p {stop:.6g}
"""


def build():
    result = subprocess.run(["make", "-s", "-f", "rtl/Makefile.inc", str(VVP.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not VVP.exists():
        raise spice.SpiceError(f"building {VVP.name} failed\n{result.stdout}{result.stderr}")


def check(context, vvp, name="cosim_check"):
    """Run the schedule through the logic in VVP and compare every code."""
    vvp = Path(vvp).resolve()
    # A missing file leaves d_cosim waiting forever, so it is refused here.
    if not vvp.is_file():
        raise spice.SpiceError(f"{vvp} does not exist")
    vdd = context.vdd
    stop = edge_time(len(SCHEDULE) - 1) + PERIOD / 2
    bits = ["c0", "c1", "c2", "c3", "c4", "c5", "c6", "done"]
    _, folder = spice.run(context, name, deck_body(vdd, stop, spice.staged(context, name, vvp)),
                          "run\nwrdata cosim.txt " + " ".join(f"v({bit})" for bit in bits),
                          timeout=600)

    time, waves = spice.read_wrdata(folder / "cosim.txt", len(bits))
    samples = np.array([edge_time(index) + SAMPLE_AFTER for index in range(len(SCHEDULE))])
    levels = [np.interp(samples, time, wave) > vdd / 2 for wave in waves]
    codes = sum(levels[bit].astype(int) << bit for bit in range(7))
    done = levels[7]

    misses = 0
    for index, (decision, expected) in enumerate(SCHEDULE):
        mark = "" if codes[index] == expected else "  miss"
        misses += codes[index] != expected
        print(f"# edge {index:2d} {samples[index] * 1e9:6.1f} ns  {decision:4s}  "
              f"code {codes[index]:3d}  expected {expected:3d}  done {int(done[index])}{mark}")
    done_ok = not done[:SEARCH_END].any() and done[SEARCH_END:].all()
    if not done_ok:
        print(f"# done should rise at edge {SEARCH_END} and stay high")
    return {"code_final": int(codes[-1]), "ok": int(misses == 0 and done_ok)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()

    try:
        build()
        figures = check(spice.Context(corner=args.corner), VVP)
    except spice.SpiceError as error:
        sys.exit(f"cosim_check: {error}")
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures.update(spice.usage_totals())
    spice.emit("cosim", figures)


if __name__ == "__main__":
    main()
