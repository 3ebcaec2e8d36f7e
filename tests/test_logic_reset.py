# ----------------------------------------------------------------------------
# test_logic_reset.py  log of the pll_ctrl reset test
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset)

LOG = "VCD info\nunknown_outputs = {unknown}\noutput_bits = {bits}\nreset test finished\n$finish called\n"


def test_known_answer():
    assert reset.parse_log(LOG.format(unknown=3, bits=39)) == {"unknown_outputs": 3, "output_bits": 39}
    assert reset.parse_log(LOG.format(unknown=0, bits=41)) == {"unknown_outputs": 0, "output_bits": 41}


def test_figures_in_either_order():
    text = "output_bits = 39\nunknown_outputs = 7\nreset test finished\n"
    assert reset.parse_log(text) == {"unknown_outputs": 7, "output_bits": 39}


def test_unfinished_run_is_refused():
    with pytest.raises(reset.ResetError, match="did not reach its end"):
        reset.parse_log("unknown_outputs = 0\noutput_bits = 39\n")


def test_missing_or_repeated_figure_is_refused():
    with pytest.raises(reset.ResetError, match="lacks"):
        reset.parse_log("unknown_outputs = 0\nreset test finished\n")
    with pytest.raises(reset.ResetError, match="twice"):
        reset.parse_log(LOG.format(unknown=0, bits=39) + "unknown_outputs = 0\n")


def test_garbled_figure_is_refused():
    with pytest.raises(reset.ResetError):
        reset.parse_log("unknown_outputs = x\noutput_bits = 39\nreset test finished\n")
    with pytest.raises(reset.ResetError):
        reset.parse_log(LOG.format(unknown=40, bits=39))
