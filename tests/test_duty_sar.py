# ----------------------------------------------------------------------------
# test_duty_sar.py  duty SAR bench and co-simulation check
# ----------------------------------------------------------------------------
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
PLANTED = {
    "search_no_wait": "search from 35.1%",
    "sign_tracking": "dead band holds the code (0.4 LSB)",
    "sync_reset": "reset values",
}


def load_cosim_check():
    spec = importlib.util.spec_from_file_location("cosim_check", ROOT / "benches" / "cosim_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def planted_copy(folder, name):
    (folder / "rtl").mkdir(parents=True)
    for source in ("duty_sar.sv", "duty_sar_cosim_top.sv", "tb_duty_sar.sv"):
        shutil.copy(ROOT / "rtl" / source, folder / "rtl" / source)
    patch = (CASES / f"duty_sar_{name}.patch").read_text()
    subprocess.run(["patch", "-p1", "-d", str(folder)], input=patch, text=True, check=True,
                   capture_output=True)
    return folder / "rtl"


def run_bench(rtl, folder):
    vvp = folder / "tb_duty_sar.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_duty_sar", "-o", str(vvp),
                    str(rtl / "tb_duty_sar.sv"), str(rtl / "duty_sar.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)


def build_cosim(rtl, folder):
    vvp = folder / "duty_sar.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "duty_sar_cosim_top", "-o", str(vvp),
                    str(rtl / "duty_sar_cosim_top.sv"), str(rtl / "duty_sar.sv")], check=True)
    return vvp


def test_bench_passes(tmp_path):
    result = run_bench(ROOT / "rtl", tmp_path)
    assert result.returncode == 0, result.stdout
    closing = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert closing, result.stdout
    assert int(closing.group(1)) == result.stdout.count("PASS ") >= 13
    assert closing.group(2) == "0"


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_bench_fails_on_planted_bug(tmp_path, name):
    result = run_bench(planted_copy(tmp_path / "copy", name), tmp_path)
    assert result.returncode != 0
    assert f"FAIL {PLANTED[name]}" in result.stdout
    closing = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert closing and int(closing.group(2)) > 0


def test_cosim_follows_schedule(tmp_path):
    cosim = load_cosim_check()
    vvp = build_cosim(ROOT / "rtl", tmp_path)
    figures = cosim.check(spice.Context(corner="tt", folder=tmp_path / "runs"), vvp)
    assert figures == {"code_final": 88, "ok": 1}


def test_cosim_catches_planted_bug(tmp_path):
    cosim = load_cosim_check()
    vvp = build_cosim(planted_copy(tmp_path / "copy", "search_no_wait"), tmp_path)
    figures = cosim.check(spice.Context(corner="tt", folder=tmp_path / "runs"), vvp)
    assert figures["ok"] == 0


def test_cosim_refuses_missing_logic(tmp_path):
    cosim = load_cosim_check()
    with pytest.raises(spice.SpiceError):
        cosim.check(spice.Context(corner="tt", folder=tmp_path / "runs"), tmp_path / "missing.vvp")
