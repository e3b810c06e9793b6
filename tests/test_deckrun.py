#------------------------------------------------------------------------------
# test_deckrun.py  Deck handling and divider verdicts
#------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import deckrun  # noqa: E402
import divider  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# Step ceiling

@pytest.mark.parametrize("line, expected", [
    (".tran {0.02/fin} {tstop}", ".tran {0.02/fin} {tstop} 0 5e-12"),
    (".tran 2p 5n 0 3.5p", ".tran 2p 5n 0 5e-12"),
    (".tran 1p 10n 2n", ".tran 1p 10n 2n 5e-12"),
])
def test_step_ceiling_lands_in_the_tmax_field(line, expected):
    assert deckrun.with_step(line) == expected


# Netlist reading

NETLIST = """
.subckt leaf a b vdd vss units=2
N1 a b vss vss nmos_lvt l=20n nfin={2*units}
N2 a b vdd vdd pmos_lvt l=20n nfin=2
R1 vdd a {1k*rscale}
.ends
.subckt parent in out vdd
+ vss
x1 in mid vdd vss leaf
x2 mid out vdd vss leaf units=4
C1 mid vss {cwire}
.ends
"""


def test_ports_on_continuation_lines_are_read():
    found = deckrun.subcircuits(NETLIST)
    assert found["parent"][0] == ["in", "out", "vdd", "vss"]
    assert found["leaf"][0] == ["a", "b", "vdd", "vss"]


def test_transistors_are_counted_through_the_hierarchy():
    found = deckrun.subcircuits(NETLIST)
    assert deckrun.transistor_count("leaf", found) == 2
    assert deckrun.transistor_count("parent", found) == 4


def test_last_point_of_a_raw_file():
    values = deckrun.read_raw_last(CASES / "snapshot_good.raw")
    assert values["v(xring.p1)"] == pytest.approx(0.41)
    assert values["time"] == pytest.approx(2e-12)


def test_garbled_raw_file_fails():
    with pytest.raises(deckrun.BenchError):
        deckrun.read_raw_last(CASES / "snapshot_garbled.raw")


# Printed values

def test_printed_takes_the_last_value():
    log = "freq_ghz = 3.9\nother = 1\nfreq_ghz = 4.01\n"
    assert deckrun.printed(log, "freq_ghz") == pytest.approx(4.01)


@pytest.mark.parametrize("log", ["freq = 1\n", "freq_ghz = nan\n", ""])
def test_printed_fails_on_a_missing_or_garbled_value(log):
    with pytest.raises(deckrun.BenchError):
        deckrun.printed(log, "freq_ghz")


# Divider verdict

def divider_log(first, count, held=-0.29, delay=200.0):
    return (f"count_first = {first}\ncount = {count}\nfb_during_clear = {held} at= 6e-10\n"
            f"delay_clr_fb_ps = {delay}\n")


def test_divider_counting_right_passes():
    assert divider.divider_verdict(13, divider_log(12.995, 13.0))[0]


@pytest.mark.parametrize("first, count", [(12.0, 13.0), (13.0, 14.0), (26.0, 13.0)])
def test_divider_counting_wrong_fails(first, count):
    assert not divider.divider_verdict(13, divider_log(first, count))[0]


def test_divider_fb_not_held_during_clear_fails():
    assert not divider.divider_verdict(16, divider_log(16.0, 16.0, held=0.2))[0]


def test_divider_case_without_figures_fails():
    assert not divider.divider_verdict(16, "count = 16\n")[0]
    assert not divider.divider_verdict(16, deckrun.BenchError("ngspice failed"))[0]
