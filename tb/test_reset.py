#------------------------------------------------------------------------------
# test_reset.py  Tests of the reset test's reading and verdict
#------------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import reset  # noqa: E402

GOOD = """case 0 state 0 cycles 0 fb 0 clean 0 setup 0: dropped in 0, unknown 0 mismatch 0
unknown_bits = 3
reset_mismatch_bits = 5
unreached_cases = 0
reset_cases = 36
reset test done
"""


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

def test_parse_reads_every_figure():
    figures = reset.parse(GOOD)
    assert figures == {"unknown_bits": 3, "reset_mismatch_bits": 5,
                       "unreached_cases": 0, "reset_cases": 36}


@pytest.mark.parametrize("text", [
    GOOD.replace("reset_mismatch_bits = 5\n", ""),
    GOOD.replace("unknown_bits = 3", "unknown_bits = x"),
    GOOD.replace("reset test done\n", ""),
    GOOD.replace("reset_cases = 36", "reset_cases = 0"),
    GOOD + "unknown_bits = 0\n",
    "",
])
def test_parse_refuses_missing_or_garbled_output(text):
    with pytest.raises(reset.ResetError):
        reset.parse(text)


#------------------------------------------------------------------------------
# Verdict on known designs
#------------------------------------------------------------------------------

def test_clean_rtl_has_no_unknown_output(tmp_path):
    figures = reset.reset_test(ROOT / "rtl", tmp_path)
    assert figures["unknown_bits"] == 0
    assert figures["reset_mismatch_bits"] == 0
    assert figures["unreached_cases"] == 0


def test_band_flop_without_reset_is_counted(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = rtl / "band_search.sv"
    text = source.read_text()
    resettable = ("  always_ff @(posedge clk or negedge rst_n)\n    if (!rst_n) begin\n"
                  "      band       <= 5'd16;")
    assert resettable in text
    source.write_text(text.replace(resettable, "  always_ff @(posedge clk)\n    if (1'b0) begin\n"
                                   "      band       <= 5'd16;"))
    figures = reset.reset_test(rtl, tmp_path / "run")
    assert figures["unknown_bits"] > 0
    assert figures["reset_mismatch_bits"] > 0
