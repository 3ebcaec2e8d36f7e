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
SAR_PARAMETERS = ("SEARCH_WAIT", "TRACK_WAIT", "CODE_MIN", "CODE_MAX")
PLANTED = {
    "search_no_wait": "search from 35.1%",
    "sign_tracking": "dead band holds the code (0.4 LSB)",
    "sync_reset": "reset values",
}


def parameter_defaults(text, names=SAR_PARAMETERS):
    """Default values of the named integer parameters in a module's text;
    a name that is missing or given twice is refused."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]?\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"parameter {name} found {len(found)} times")
        values[name] = int(found[0])
    return values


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
    assert int(closing.group(1)) == result.stdout.count("PASS ") >= 22
    assert closing.group(2) == "0"
    for case in ("search to every target inside the clamp", "override held inside the clamp",
                 "search toward each end stops at CODE_MIN and CODE_MAX",
                 "search into codes that lose pulses ends inside", "tracking stops at the bound",
                 "lost on a stale decision is ignored", "no code outside the clamp"):
        assert f"PASS {case}" in result.stdout, case


def test_parameter_defaults_known_answer():
    text = "module m #(\n    parameter int SEARCH_WAIT = 2,\n    parameter int TRACK_WAIT  = 3,\n" \
           "    parameter int CODE_MIN    = 30,\n    parameter int CODE_MAX    = 100\n) ();\n"
    assert parameter_defaults(text) == {"SEARCH_WAIT": 2, "TRACK_WAIT": 3, "CODE_MIN": 30, "CODE_MAX": 100}


def test_parameter_defaults_refuses_missing_or_repeated():
    with pytest.raises(ValueError, match="CODE_MAX found 0"):
        parameter_defaults("    parameter int SEARCH_WAIT = 1,\n    parameter int TRACK_WAIT = 3,\n"
                           "    parameter int CODE_MIN = 24\n")
    with pytest.raises(ValueError, match="SEARCH_WAIT found 2"):
        parameter_defaults("    parameter int SEARCH_WAIT = 1,\n    parameter int SEARCH_WAIT = 2,\n",
                           ("SEARCH_WAIT",))
    with pytest.raises(ValueError):
        parameter_defaults("    parameter int CODE_MIN = x,\n", ("CODE_MIN",))


def test_sar_defaults_agree_with_pll_ctrl():
    """The co-simulation build takes duty_sar's defaults and the product
    takes pll_ctrl's, so the two must give the same SAR."""
    sar = parameter_defaults((ROOT / "rtl" / "duty_sar.sv").read_text())
    ctrl = parameter_defaults((ROOT / "rtl" / "pll_ctrl.sv").read_text())
    assert sar == ctrl
    assert sar["CODE_MIN"] <= 64 <= sar["CODE_MAX"]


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
