#------------------------------------------------------------------------------
# test_pump.py  Pump mismatch arithmetic, offsets and parsing
#------------------------------------------------------------------------------

import math
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import held  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import quad  # noqa: E402
import spur  # noqa: E402
from deckrun import SPICE, BenchError, bench_body  # noqa: E402

VDD = 0.7


def sweep_log(up, dn, vdd=VDD, volts=None):
    """The lines that sweep_lines prints, from [trim, point] tables of the up and down currents."""
    volts = pump.window_points(vdd) if volts is None else volts
    lines = [f"pump_v {index} {value:.10g}" for index, value in enumerate(volts)]
    for row, code in enumerate(pump.TRIMS):
        for kind, table in (("up", up), ("dn", dn)):
            lines += [f"pump_{kind} {code} {index} {table[row][index]:.10g}" for index in range(pump.POINTS)]
    return "\n".join(lines + [pump.END]) + "\n"


def flat(value):
    return np.full((len(pump.TRIMS), pump.POINTS), value)


# Mismatch arithmetic

def test_mismatch_is_up_less_down_over_their_mean():
    found = pump.mismatch_pct({"up": [[105e-6]], "dn": [[95e-6]]})
    assert found[0][0] == pytest.approx(10.0)
    assert pump.mismatch_pct({"up": [[95e-6]], "dn": [[105e-6]]})[0][0] == pytest.approx(-10.0)


def test_sigma_and_mean_of_known_seeds():
    # at trim 8, point 4 the seeds read 2 +- 1 and 2 +- 3, a sigma of sqrt(20/3)
    tables = {}
    for seed, value in zip((1, 2, 3, 4), (3.0, 1.0, 5.0, -1.0)):
        table = flat(0.5 * (-1) ** seed)
        table[1][4] = value
        tables[seed] = table
    found = pump.summary(tables)
    assert found["sigma_pct"] == pytest.approx(math.sqrt(20 / 3))
    assert found["mean_pct"] == pytest.approx(2.0)
    assert found["sigma_point"] == (1, 4)
    doubled = pump.summary({seed: 2 * table for seed, table in tables.items()})
    assert doubled["sigma_pct"] == pytest.approx(2 * math.sqrt(20 / 3))


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_worst_seed_is_the_largest_magnitude_with_its_sign(order):
    tables = {1: flat(4.0), 2: flat(1.0), 3: flat(-1.0)}
    tables[2][2][7] = -6.5
    found = pump.summary({seed: tables[seed] for seed in order})
    assert found["worst_seed"] == 2
    assert found["worst_pct"] == pytest.approx(-6.5)
    assert found["worst_point"] == (2, 7)


def test_one_seed_or_a_missing_value_fails():
    with pytest.raises(measure.MeasureError):
        pump.summary({1: flat(1.0)})
    broken = flat(1.0)
    broken[0][0] = np.nan
    with pytest.raises(measure.MeasureError):
        pump.summary({1: flat(1.0), 2: broken})


# Offsets of the pump

def test_every_pump_device_gets_exactly_one_offset():
    cells = pump.read_cell()
    copy, text = pump.pump_copy(cells, 1)
    source = (SPICE / "charge_pump.sp").read_text()
    names = re.findall(r"(?m)^(N\w+)\s", source)
    devices = [line for line in text.split("\n") if line[:1] in "nN"]
    assert copy == "charge_pump_mc" and text.startswith(".subckt charge_pump_mc ")
    assert sorted(line.split()[0] for line in devices) == sorted(names) and len(names) > 30
    assert all(line.count("delvtrand=") == 1 for line in devices)


def test_offsets_follow_the_seed_in_device_order():
    cells = pump.read_cell()
    header, lines = cells["charge_pump"]
    devices = quad.transistors(header, lines)
    drawn = quad.draw_offsets(cells, 5, pump.COPIES)["charge_pump_mc"]
    normal = np.random.default_rng(5).standard_normal(len(devices))
    for (name, fins), value in zip(devices, normal):
        assert drawn[name] == pytest.approx(0.025 / math.sqrt(fins) * value)
    assert pump.pump_copy(cells, 5) == pump.pump_copy(cells, 5)
    assert pump.pump_copy(cells, 5) != pump.pump_copy(cells, 6)


def test_a_missing_or_extra_device_fails():
    cells = pump.read_cell()
    header, lines = cells["charge_pump"]
    drawn = quad.draw_offsets(cells, 1, pump.COPIES)["charge_pump_mc"]
    missing = dict(drawn)
    missing.pop("Nndn")
    with pytest.raises(BenchError):
        quad.offset_copy(header, lines, "charge_pump_mc", missing)
    with pytest.raises(BenchError):
        quad.offset_copy(header, lines, "charge_pump_mc", dict(drawn, Nspare=0.01))


# Sweeps and their parsing

def test_sweeps_assert_each_side_and_read_dn_negated():
    text = "\n".join(pump.sweep_lines(VDD))
    up = text.split("alter vup_p dc = 0.7\n")[1].split("alter vup_p dc = 0.42")[0]
    dn = text.split("alter vdn_p dc = 0.7\n")[1].split("alter vdn_p dc = 0.42")[0]
    assert up.split("\n")[:3] == ["alter vup_n dc = 0.42", "op", "let a = i(vcp)"]
    assert dn.split("\n")[:3] == ["alter vdn_n dc = 0.42", "op", "let a = -i(vcp)"]
    assert "pump_up 15 8 " in text and "pump_dn 15 8 " in text
    assert text.count("\nop\n") == 3 * len(pump.TRIMS) * pump.POINTS


def test_every_read_follows_a_settled_and_held_balance_loop():
    lines = pump.sweep_lines(VDD)
    sample = held.sample_lines()
    starts = [index for index, line in enumerate(lines) if line.startswith("alter vcp dc = ")]
    assert len(starts) == len(pump.TRIMS) * pump.POINTS
    for start in starts:
        # the loop settles with the pump idle, and both reads come after the hold
        assert lines[start + 1:start + 1 + len(sample)] == sample
        after = lines[start + 1 + len(sample):]
        assert after.index("alter vup_p dc = 0.7") < after.index("alter vdn_p dc = 0.7")
    assert sample[0] == "alter r.xpump.rdh = 1e12" and sample[1] == "op" and sample[-1] == "alter r.xpump.rdh = 1e-3"


def test_the_held_copy_adds_only_the_holding_source():
    cells = pump.read_cell()
    header, lines = cells["charge_pump"]
    plain = pump.pump_copy(cells, 3)[1].split("\n")
    holding = pump.pump_copy(cells, 3, hold=True)[1].split("\n")
    assert [line for line in holding if line not in plain] == held.HOLD_LINES
    nominal = held.cell()
    assert nominal.startswith(".subckt charge_pump_held ") and all(line in nominal for line in held.HOLD_LINES)
    with pytest.raises(BenchError):
        held.with_hold(header, [line.replace(" dump ", " dump2 ") for line in lines])


def test_currents_come_back_by_side_and_code():
    up, dn = flat(105e-6), flat(95e-6)
    up[2][3] = 80e-6
    found = pump.parse_currents(sweep_log(up, dn), VDD)
    assert found["up"][2][3] == pytest.approx(80e-6) and found["dn"][2][3] == pytest.approx(95e-6)
    assert pump.mismatch_pct(found)[0][0] == pytest.approx(10.0)


@pytest.mark.parametrize("change", [
    lambda log: log.replace("pump_dn 8 4 9.5e-05", "pump_dn 8 4 nan"),
    lambda log: log.replace("pump_dn 8 4 9.5e-05", "pump_dn 8 4 9.5e-05x"),
    lambda log: log.replace("pump_up 0 0 0.000105\n", ""),
    lambda log: log.replace("pump_up 15 8 0.000105", "pump_up 15 8 0"),
    lambda log: log + "pump_up 8 2 0.000105\n",
    lambda log: log + "pump_up 9 2 0.000105\n",
    lambda log: log.replace("pump_v 0 0.2", "pump_v 0 0.25"),
    lambda log: re.sub(r"(?m)^pump_v 3 .*\n", "", log),
])
def test_an_unparsed_or_missing_current_fails(change):
    log = sweep_log(flat(105e-6), flat(95e-6))
    assert "pump_dn 8 4 9.5e-05" in log and "pump_up 0 0 0.000105\n" in log
    with pytest.raises(BenchError):
        pump.parse_currents(change(log), VDD)


# Spur deck with the offset copy

def test_the_spur_deck_takes_the_copy_in_place_of_the_pump():
    deck = "Xbias en a b c d vdd 0 cgm_bias\nXpump up_p up_n dn_p dn_n t3 t2 t1 t0 hold cp_out icp_ref vbp vdd 0 charge_pump\n"
    found = spur.with_pump(deck, "charge_pump_mc")
    assert found.split("\n")[1].endswith(" charge_pump_mc") and "cgm_bias" in found
    with pytest.raises(BenchError):
        spur.with_pump(deck.replace("Xpump", "Xother"), "charge_pump_mc")
    body = spur.with_pump(bench_body("spur_tb"), "charge_pump_mc")
    assert len(re.findall(r"(?m)^Xpump .* charge_pump_mc$", body)) == 1
