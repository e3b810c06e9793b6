#------------------------------------------------------------------------------
# test_area.py  Analog area estimate from the netlists
#------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import area

PAIR = """\
.subckt pair a b vdd vss units=2 runit=10k
R1 vdd a {runit/units*rscale}   $ load
C1 a vss {10f*cscale}
N1 a b t vss nmos_lvt l=20n nfin={3*units}
N2 t b vss vss nmos_lvt
+ l=40n nfin=2
Cw a vss {cwire}
.ends pair
"""

TOP = """\
.subckt top in out vdd vss
xone in out vdd vss pair units=4
xtwo in out vdd vss pair
Cbig out vss {1p*cscale}
.ends
"""

# Per gate site 27 nm x 54 nm x 3, per kohm 0.02 um2, per fF 0.5 um2
SITE_UM2 = 0.004374
KOHM_UM2 = 0.02
FF_UM2   = 0.5


def rows(text):
    return {instance: (cell, total) for instance, cell, total in area.blocks(area.parse(text), "top")}


#------------------------------------------------------------------------------
# Known answer
#------------------------------------------------------------------------------
def test_tiny_netlist_gives_known_totals_and_area():
    found = rows(PAIR + TOP)

    # xone: units=4, so 12 + 2 fins, 12 + 2 x 2 sites, 2.5 kohm
    assert found["xone"][1] == pytest.approx({"fins": 14, "sites": 16, "ohms": 2.5e3, "farads": 10e-15})
    assert found["xtwo"][1] == pytest.approx({"fins": 8, "sites": 10, "ohms": 5e3, "farads": 10e-15})
    assert found["top"] == ("(own elements)", pytest.approx({"fins": 0, "sites": 0, "ohms": 0, "farads": 1e-12}))

    device, resistor, capacitor = area.areas(found["xone"][1])
    assert device == pytest.approx(16 * SITE_UM2)
    assert resistor == pytest.approx(2.5 * KOHM_UM2)
    assert capacitor == pytest.approx(10 * FF_UM2)
    assert sum(area.areas(found["top"][1])) == pytest.approx(1000 * FF_UM2)


def test_table_total_is_the_sum_of_its_rows():
    text, grand = area.table(area.blocks(area.parse(PAIR + TOP), "top"))
    lines = text.split("\n")
    assert [line.split()[0] for line in lines[3:6]] == ["xone", "xtwo", "top"]
    assert lines[-2].split()[0] == "Total"
    expected = (26 * SITE_UM2) + (7.5 * KOHM_UM2) + (1020 * FF_UM2)
    assert float(lines[-2].split()[-1]) == pytest.approx(expected, abs=0.05)
    assert sum(area.areas(grand)) == pytest.approx(expected)


def test_order_of_blocks_and_definitions_does_not_matter():
    swapped = TOP.replace("xone in out vdd vss pair units=4\nxtwo in out vdd vss pair\n",
                          "xtwo in out vdd vss pair\nxone in out vdd vss pair units=4\n")
    forward = rows(PAIR + TOP)
    backward = rows(swapped + PAIR)
    assert forward == backward
    assert [row[0] for row in area.blocks(area.parse(swapped + PAIR), "top")] == ["xtwo", "xone", "top"]


#------------------------------------------------------------------------------
# Garbled input
#------------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "R2 vdd a",
    "C2 a vss 1p 2p",
    "N3 a b t vss nmos_lvt l=20n",
    "N3 a b t vss nmos_lvt nfin=2",
    "N3 a b t vss nmos_lvt l=20n nfin=2.5",
    "N3 a b t vss nmos_lvt l=10n nfin=2",
    "V1 a vss 0.7",
    "M1 a b t vss nmos_lvt l=20n nfin=2",
    "C2 a vss {10f*cscale",
    "R2 vdd a {runit/spread}",
    "R2 vdd a 10kk",
    "Xq a b nosuch",
    "Xq a b vdd vss pair m=2",
    "Xq a b vdd vss pair unit=3",
    ".include other.sp",
])
def test_garbled_line_fails(line):
    text = PAIR.replace("Cw a vss {cwire}", line) + TOP
    with pytest.raises(area.NetlistError):
        area.blocks(area.parse(text), "top")


def test_missing_ends_and_missing_top_fail():
    with pytest.raises(area.NetlistError):
        area.parse(PAIR.replace(".ends pair\n", "") + TOP)
    with pytest.raises(area.NetlistError):
        area.blocks(area.parse(PAIR + TOP), "criquad")
    with pytest.raises(area.NetlistError):
        area.parse(PAIR + PAIR + TOP)


def test_command_fails_on_empty_or_garbled_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["area.py", "--spice", str(tmp_path), "--top", "top"])
    assert area.main() == 1
    (tmp_path / "pair.sp").write_text(PAIR.replace("Cw a vss {cwire}", "R2 vdd a"))
    (tmp_path / "top.sp").write_text(TOP)
    assert area.main() == 1
    (tmp_path / "pair.sp").write_text(PAIR)
    assert area.main() == 0
    assert "estimated area" in capsys.readouterr().out


#------------------------------------------------------------------------------
# Project netlists
#------------------------------------------------------------------------------
def test_project_blocks_read_as_written():
    subcircuits = area.load(ROOT / "spice")
    assert area.totals(subcircuits, "loop_filter", {}) == pytest.approx(
        {"fins": 0, "sites": 0, "ohms": 9.2e3 + 25e3, "farads": 7.9e-12 + 158e-15 + 35e-15})
    assert area.totals(subcircuits, "cml2cmos", {})["fins"] == 2 * 72 + 72 + 12 + 6
    assert area.totals(subcircuits, "cml2cmos", {"nfin": 6})["fins"] == 12 + 6 + 12 + 6

    found = {instance: cell for instance, cell, _ in area.blocks(subcircuits, "criquad")}
    assert found["xvco"] == "ring_vco" and found["xdiv"] == "divider" and len(found) == 14
