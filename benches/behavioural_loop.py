# ----------------------------------------------------------------------------
# behavioural_loop.py  runs and measures the behavioural loop deck
# ----------------------------------------------------------------------------
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, default=600e-9)
    args = parser.parse_args()

    folder = ROOT / "build" / "behavioural_loop"
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "behavioural_loop.sp").read_text()
    deck = deck.replace("../../circuits/lf.sp", str(ROOT / "circuits" / "lf.sp"))
    deck = deck.replace(".tran 2p 600n uic", f".tran 2p {args.stop:g} uic")
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if "No. of Data Rows" not in result.stdout:
        sys.exit("behavioural loop: ngspice did not finish\n" + result.stdout[-2000:])

    time, (vctrl, ref, fb) = spice.read_wrdata(folder / "behavioural_loop.txt", 3)
    ref_edges = measure.crossings(time, ref, 0.5, "rise", "ref")
    fb_edges = measure.crossings(time, fb, 0.5, "rise", "fbclk")
    ref_edges = ref_edges[ref_edges > 20e-9]
    errors = measure.phase_errors(ref_edges, fb_edges, 4e-9)
    for edge, error in list(zip(ref_edges, errors))[::10]:
        print(f"{edge * 1e9:8.1f} ns  {error * 1e12:8.2f} ps")
    last = errors[-10:]
    periods = (fb_edges[-1] - fb_edges[-11]) / 10
    spice.emit("behavioural_loop", {
        "lock_phase_ps": max(abs(last)) * 1e12,
        "lock_freq_ppm": abs(periods / 4e-9 - 1) * 1e6,
    })


if __name__ == "__main__":
    main()
