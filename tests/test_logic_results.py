# ----------------------------------------------------------------------------
# test_logic_results.py  case list and results of the logic bench
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

RESULTS = """<testsuites><testsuite name="all" tests="3">
<testcase name="{first}" classname="cases"/>
<testcase name="{second}" classname="cases"><failure message="band 5"/></testcase>
<testcase name="{third}" classname="cases"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def write(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    return path


def test_failed_cases_known_answer(tmp_path):
    path = write(tmp_path, RESULTS.format(first="a", second="b", third="c"))
    assert logic.parse_results(path, ["a", "b", "c"]) == ["b", "c"]


def test_failed_cases_in_both_orders(tmp_path):
    path = write(tmp_path, RESULTS.format(first="c", second="a", third="b"))
    assert logic.parse_results(path, ["a", "b", "c"]) == ["a", "b"]
    path = write(tmp_path, RESULTS.format(first="b", second="c", third="a"))
    assert logic.parse_results(path, ["a", "b", "c"]) == ["a", "c"]


def test_all_passed(tmp_path):
    text = '<testsuites><testsuite><testcase name="a"/><testcase name="b"/></testsuite></testsuites>'
    assert logic.parse_results(write(tmp_path, text), ["a", "b"]) == []


def test_missing_case_is_refused(tmp_path):
    path = write(tmp_path, RESULTS.format(first="a", second="b", third="c"))
    with pytest.raises(logic.LogicError, match="without a result"):
        logic.parse_results(path, ["a", "b", "c", "d"])


def test_unknown_or_repeated_case_is_refused(tmp_path):
    with pytest.raises(logic.LogicError, match="unknown"):
        logic.parse_results(write(tmp_path, RESULTS.format(first="a", second="b", third="x")), ["a", "b"])
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse_results(write(tmp_path, RESULTS.format(first="a", second="a", third="b")), ["a", "b"])


def test_skipped_case_is_refused(tmp_path):
    text = '<testsuites><testsuite><testcase name="a"><skipped/></testcase></testsuite></testsuites>'
    with pytest.raises(logic.LogicError, match="skipped"):
        logic.parse_results(write(tmp_path, text), ["a"])


def test_missing_or_garbled_file_is_refused(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.parse_results(tmp_path / "none.xml", ["a"])
    with pytest.raises(logic.LogicError, match="not whole XML"):
        logic.parse_results(write(tmp_path, "<testsuites><testsuite><testcase name="), ["a"])


def test_case_names_come_from_decorated_coroutines(tmp_path):
    module = tmp_path / "cases.py"
    module.write_text("import cocotb\n\n"
                      "@cocotb.test(timeout_time=5)\nasync def first(dut):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n\n"
                      "@cocotb.test\nasync def second(dut):\n    pass\n")
    assert logic.case_names(module) == ["first", "second"]


def test_bench_case_list_is_whole():
    names = logic.case_names(ROOT / "benches" / "logic_tb" / "cases.py")
    assert len(names) == len(set(names)) >= 8
    assert {"cold_start_n14", "cold_start_n18", "reference_stop", "ring_out_of_reach"} <= set(names)
