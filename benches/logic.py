# ----------------------------------------------------------------------------
# logic.py  cocotb bench of pll_ctrl around the sampled loop
# ----------------------------------------------------------------------------
import argparse
import ast
import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "benches" / "logic_tb"
SOURCES = [ROOT / "rtl" / "pll_ctrl.sv", ROOT / "rtl" / "duty_sar.sv"]
TOP = "pll_ctrl"
CASES_MODULE = "cases"
COLD_START_MODULE = "cold_start_case"
FIGURES = ("cold_start_n14_us", "cold_start_n18_us", "watchdog_fb_edges")



def paths_first():
    """Puts the project root and the case modules at the head of sys.path,
    which the runner hands to the simulator's Python. A script in benches/
    would otherwise shadow the model package with benches/model.py."""
    for path in (str(BENCH_DIR), str(ROOT)):
        while path in sys.path:
            sys.path.remove(path)
        sys.path.insert(0, path)


class LogicError(RuntimeError):
    pass


def case_names(module_path):
    """Names of the cocotb tests that a case module defines."""
    tree = ast.parse(Path(module_path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def parse_results(path, expected):
    """Failed cases of a cocotb results file. Every expected case must have
    run exactly once, so a run that stopped early is refused."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"results file {path} is missing, so the simulation ended early")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LogicError(f"results file {path} is not whole XML: {error}") from error

    outcome = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise LogicError("a result carries no case name")
        if name in outcome:
            raise LogicError(f"case {name} is reported twice")
        if testcase.find("skipped") is not None:
            raise LogicError(f"case {name} was skipped")
        outcome[name] = testcase.find("failure") is None and testcase.find("error") is None

    missing = [name for name in expected if name not in outcome]
    if missing:
        raise LogicError(f"cases without a result: {', '.join(missing)}")
    unknown = [name for name in outcome if name not in expected]
    if unknown:
        raise LogicError(f"results for unknown cases: {', '.join(unknown)}")
    return [name for name in expected if not outcome[name]]


def build(build_dir):
    from cocotb_tools.runner import get_runner

    paths_first()
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True)
    return runner


def run_cases(folder):
    folder.mkdir(parents=True, exist_ok=True)
    figures_file = folder / "figures.json"
    figures_file.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner = build(folder / "sim")
    runner.test(test_module=CASES_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                results_xml=str(results), log_file=folder / "logic.log")
    expected = case_names(BENCH_DIR / f"{CASES_MODULE}.py")
    failed = parse_results(results, expected)
    figures = json.loads(figures_file.read_text()) if figures_file.exists() else {}
    return expected, failed, figures


def cold_start(parameters_json_path, ndiv, folder):
    """Runs pll_ctrl against the sampled loop from reset to ready at N = ndiv
    and returns the cold start time, band and pump code. Raises when ready
    does not come within the case's count of reference cycles."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_file = folder / f"cold_start_n{ndiv}.json"
    result_file.unlink(missing_ok=True)
    runner = build(folder / "sim")
    runner.test(test_module=COLD_START_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                results_xml=str(folder / f"cold_start_n{ndiv}.xml"), log_file=folder / f"cold_start_n{ndiv}.log",
                extra_env={"LOGIC_PARAMETERS": str(Path(parameters_json_path).resolve()),
                           "LOGIC_NDIV": str(int(ndiv)), "LOGIC_RESULT": str(result_file)})
    failed = parse_results(folder / f"cold_start_n{ndiv}.xml", ["cold_start_run"])
    if failed or not result_file.exists():
        raise LogicError(f"the cold start run at N = {ndiv} failed, see {folder}")
    result = json.loads(result_file.read_text())
    if not result["ready"]:
        raise LogicError(f"ready never came at N = {ndiv} (cal_fail {result['cal_fail']})")
    return {key: result[key] for key in ("cold_start_us", "band", "icp", "ready")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args()
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))

    try:
        expected, failed, figures = run_cases(folder.resolve())
    except Exception as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {len(failed)}")
    print(f"cases = {len(expected)}")
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]}")
    for name in failed:
        print(f"failed case: {name}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
