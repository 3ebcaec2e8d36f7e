# ----------------------------------------------------------------------------
# reset.py  pll_ctrl reset test in Icarus
# ----------------------------------------------------------------------------
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/tb_reset_pll_ctrl.sv", "rtl/pll_ctrl.sv", "rtl/duty_sar.sv"]
TOP = "tb_reset_pll_ctrl"
FINISH = "reset test finished"
FIGURES = ("unknown_outputs", "output_bits")
FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")
TIMEOUT_S = 300


class ResetError(RuntimeError):
    pass


def parse_log(text):
    """Figures of the reset bench's log; a log without its closing line or
    without every figure, or with a figure given twice, is refused."""
    figures = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == FINISH:
            finished = True
            continue
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in figures:
                raise ResetError(f"{match.group(1)} is printed twice")
            figures[match.group(1)] = int(match.group(2))
    if not finished:
        raise ResetError("the simulation did not reach its end")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ResetError(f"the log lacks {', '.join(missing)}")
    if figures["output_bits"] <= 0 or figures["unknown_outputs"] > figures["output_bits"]:
        raise ResetError(f"unknown_outputs {figures['unknown_outputs']} of {figures['output_bits']} bits")
    return figures


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_reset_pll_ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)]
                           + [str(ROOT / source) for source in SOURCES],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if build.returncode != 0:
        raise ResetError(f"iverilog failed:\n{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=TIMEOUT_S, cwd=folder)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"vvp exited with {result.returncode}")
    return parse_log(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args()
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))

    try:
        figures = run(folder.resolve())
    except (ResetError, subprocess.TimeoutExpired) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
