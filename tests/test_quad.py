#------------------------------------------------------------------------------
# test_quad.py  Known-answer tests of the quadrature bench
#------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import quad  # noqa: E402
from deckrun import BenchError, run_ngspice  # noqa: E402

PERIOD = 250e-12
CELL = """
.subckt toy a b y vdd vss size=4
R1  vdd y {2k*rscale}   $ load
Na  y a t vss nmos_lvt l=20n nfin={2*size}   $ pair
Nb  y b t vss nmos_lvt l=20n
+ nfin=16
Nt  t vss vss vss nmos_lvt l=40n nfin=1
C1  t vss {cwire}
.ends toy
"""


def edges_from(intervals_deg, periods=6, start=100e-12):
    """Rising edges of clk_i, clk_q, clk_ib and clk_qb for given intervals, in degrees."""
    offsets = np.cumsum([0.0] + list(intervals_deg[:3])) / 360 * PERIOD
    return {name: start + offset + PERIOD * np.arange(periods) for name, offset in zip(quad.OUTPUTS, offsets)}


# Intervals

def test_intervals_give_back_unequal_known_intervals():
    wanted = [87.5, 93.0, 89.0, 90.5]
    assert quad.intervals(edges_from(wanted)) == pytest.approx(wanted, abs=1e-9)


def test_intervals_average_over_periods():
    edges = edges_from([90, 90, 90, 90], periods=5)
    edges["clk_q"] = edges["clk_q"] + np.array([1, -1, 3, -3, 0]) * 1e-12
    found = quad.intervals(edges)
    assert found[0] == pytest.approx(90, abs=1e-9)
    assert found[1] == pytest.approx(90, abs=1e-9)


def test_a_swapped_pair_fails_or_shows_180_degrees():
    for first, second in [("clk_q", "clk_qb"), ("clk_i", "clk_ib"), ("clk_q", "clk_ib"), ("clk_ib", "clk_qb")]:
        edges = edges_from([90, 90, 90, 90])
        edges[first], edges[second] = edges[second], edges[first]
        try:
            found = quad.intervals(edges)
        except measure.MeasureError:
            continue
        assert np.max(np.abs(found - 90)) >= 180 - 1e-6, f"{first} and {second} swapped passed as {found}"


def test_a_missing_edge_fails():
    edges = edges_from([90, 90, 90, 90])
    edges["clk_ib"] = np.delete(edges["clk_ib"], 2)
    with pytest.raises(measure.MeasureError):
        quad.intervals(edges)


def test_a_doubled_edge_fails():
    edges = edges_from([90, 90, 90, 90])
    edges["clk_qb"] = np.sort(np.append(edges["clk_qb"], edges["clk_qb"][1] + 20e-12))
    with pytest.raises(measure.MeasureError):
        quad.intervals(edges)


def test_a_silent_output_fails():
    edges = edges_from([90, 90, 90, 90])
    edges["clk_q"] = np.array([])
    with pytest.raises(measure.MeasureError):
        quad.intervals(edges)


def test_only_the_periods_asked_for_are_averaged():
    edges = edges_from([90, 90, 90, 90], periods=6)
    edges["clk_q"][4] += 10e-12
    assert quad.intervals(edges, periods=4) == pytest.approx([90, 90, 90, 90], abs=1e-9)
    assert quad.intervals(edges)[0] > 90.5


def test_too_few_periods_fail():
    with pytest.raises(measure.MeasureError):
        quad.intervals(edges_from([90, 90, 90, 90], periods=3), periods=4)


def test_intervals_from_waveforms(tmp_path):
    """Clock waveforms with 6 ps edges, written as wrdata and read back through the edge finder."""
    wanted = [91.0, 88.0, 92.5, 88.5]
    edges = edges_from(wanted, periods=7)
    time = np.arange(0, 7 * PERIOD, 0.5e-12)
    rise = 6e-12
    columns = [time]
    for name in quad.OUTPUTS:
        phase = np.mod(time - edges[name][0] + rise / 2, PERIOD)
        high = np.clip(phase / rise, 0, 1) - np.clip((phase - PERIOD / 2) / rise, 0, 1)
        columns.append(0.7 * high)
    path = tmp_path / "quad.txt"
    header = "time " + " ".join(f"v({name})" for name in quad.OUTPUTS)
    np.savetxt(path, np.array(columns).T, header=header, comments="")
    found = quad.intervals(quad.output_edges(path, 0.35))
    assert found == pytest.approx(wanted, abs=1e-3)


def test_a_garbled_waveform_fails(tmp_path):
    path = tmp_path / "quad.txt"
    path.write_text("time v(clk_i) v(clk_q) v(clk_ib)\n0 0 0 0\n1e-12 0.7 0.7 0.7\n2e-12 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        quad.output_edges(path, 0.35)


# Early end of a seeded run

def clock_deck(control):
    """Four 250 ps clocks 90 degrees apart, with 6 ps edges, under a seeded run's control lines."""
    lines = ["* clocks for the seeded run control"]
    for index, name in enumerate(quad.OUTPUTS):
        delay = index * PERIOD / 4
        lines.append(f"v{name} {name} 0 pulse(0 0.7 {delay:.6g} 6p 6p {PERIOD / 2 - 6e-12:.6g} {PERIOD:.6g})")
        lines.append(f"r{name} {name} 0 1k")
    return "\n".join(lines + control)


def test_a_seeded_run_ends_after_its_last_clk_i_edge(tmp_path):
    stop = quad.SETTLE + (quad.PERIODS + 1.5) * PERIOD
    control = quad.seed_control(stop, PERIOD, 0.35)
    run_ngspice(tmp_path, "clocks", clock_deck(control), expect_end="quad run finished")
    waves = measure.read_wrdata(tmp_path / "quad.txt", [f"v({name})" for name in quad.OUTPUTS])
    edges = quad.output_edges(waves, 0.35)
    assert len(edges["clk_i"]) == quad.PERIODS + 1
    assert waves["time"][-1] < edges["clk_i"][-1] + (quad.CHECK_EVERY + 0.05) * PERIOD
    assert waves["time"][-1] < stop - PERIOD / 2
    assert quad.intervals(edges, quad.PERIODS) == pytest.approx([90, 90, 90, 90], abs=0.05)


def test_a_seeded_run_too_short_for_its_edges_stops_at_its_end(tmp_path):
    stop = quad.SETTLE + 3.5 * PERIOD
    control = quad.seed_control(stop, PERIOD, 0.35)
    run_ngspice(tmp_path, "clocks", clock_deck(control), expect_end="quad run finished")
    waves = measure.read_wrdata(tmp_path / "quad.txt", [f"v({name})" for name in quad.OUTPUTS])
    assert waves["time"][-1] == pytest.approx(stop, rel=1e-6)
    assert len(quad.output_edges(waves, 0.35)["clk_i"]) < quad.PERIODS + 1


# Seeded operating point

def test_a_seeded_operating_point_near_the_reference_is_kept():
    reference = {node: 0.5 for node in quad.OP_LIMITS}
    values = dict(reference, p1=0.52, n1=0.485, vbn_fast=0.503)
    assert quad.near_reference(values, reference)
    assert quad.near_reference(reference, values)


def test_a_seeded_operating_point_off_the_reference_is_refused():
    reference = {node: 0.5 for node in quad.OP_LIMITS}
    assert not quad.near_reference(dict(reference, vbp=0.49), reference)
    assert not quad.near_reference(reference, dict(reference, vbp=0.49))
    assert not quad.near_reference(dict(reference, n4=0.2), reference)
    missing = {node: value for node, value in reference.items() if node != "icp_ref"}
    assert not quad.near_reference(missing, reference)


# Figures

def test_summary_picks_the_worst_by_magnitude_in_both_orders():
    errors = {(1, 3e9): np.array([0.5, -0.2, 0.1, -0.4]),
              (2, 3e9): np.array([0.3, -1.7, 0.2, 1.2]),
              (1, 4e9): np.array([1.6, -0.1, 0.0, -1.5])}
    found = quad.summary(errors)
    assert found["error_deg"] == pytest.approx(1.7)
    assert (found["worst_seed"], found["worst_ghz"]) == (2, 3.0)
    errors[(2, 3e9)] = errors[(2, 3e9)][::-1] * -1
    errors[(1, 4e9)] = np.array([-0.1, 0.0, -1.5, 1.9])
    found = quad.summary(errors)
    assert found["error_deg"] == pytest.approx(1.9)
    assert (found["worst_seed"], found["worst_ghz"]) == (1, 4.0)


def test_summary_gives_the_interval_that_strays_most():
    errors = {(seed, 3e9): np.array([0.1 * seed, -0.3, 0.3 - 0.1 * seed, -0.1]) for seed in range(1, 5)}
    found = quad.summary(errors)
    assert found["error_mean_deg"] == pytest.approx(-0.3)
    assert found["error_sigma_deg"] == pytest.approx(np.std([0.1, 0.2, 0.3, 0.4], ddof=1))
    errors = {key: -value[::-1] for key, value in errors.items()}
    found = quad.summary(errors)
    assert found["error_mean_deg"] == pytest.approx(0.3)


def test_summary_needs_two_runs():
    with pytest.raises(measure.MeasureError):
        quad.summary({(1, 3e9): np.array([0.1, -0.1, 0.0, 0.0])})


# Offsets

def toy_cells():
    return {"toy": quad.subcircuit(CELL, "toy")}


def test_fins_come_from_expressions_and_continued_lines():
    header, lines = quad.subcircuit(CELL, "toy")
    assert quad.transistors(header, lines) == [("Na", 8.0), ("Nb", 16.0), ("Nt", 1.0)]
    assert quad.evaluate("{2*nfin/3}", {"nfin": 72}) == 48


def test_sigma_follows_the_fin_count():
    assert quad.sigma(16) == pytest.approx(6.25e-3)
    assert quad.sigma(1) == pytest.approx(25e-3)
    with pytest.raises(BenchError):
        quad.sigma(0)


def test_drawn_offsets_have_the_sigma_of_their_fins(monkeypatch):
    monkeypatch.setattr(quad, "COPIES", [("toy", "toy_mc", "xtoy")])
    cells = toy_cells()
    draws = np.array([[quad.draw_offsets(cells, seed)["toy_mc"][name] for name in ("Na", "Nb", "Nt")]
                      for seed in range(1, 2001)])
    assert np.std(draws, axis=0) == pytest.approx([25e-3 / math.sqrt(8), 6.25e-3, 25e-3], rel=0.05)
    assert np.all(np.abs(np.mean(draws, axis=0)) < 3 * np.array([25e-3 / math.sqrt(8), 6.25e-3, 25e-3]) / math.sqrt(2000))


def test_a_seed_gives_the_same_offsets_again():
    cells = quad.read_cells()
    assert quad.draw_offsets(cells, 7) == quad.draw_offsets(cells, 7)
    assert quad.draw_offsets(cells, 7) != quad.draw_offsets(cells, 8)


def test_every_transistor_of_every_copy_gets_its_own_offset():
    cells = quad.read_cells()
    offsets = quad.draw_offsets(cells, 1)
    text = quad.copies_text(cells, offsets)
    seen = set()
    for cell, copy, _ in quad.COPIES:
        header, lines = cells[cell]
        body = text.split(f".subckt {copy} ")[1].split(f".ends {copy}")[0]
        devices = [line.split() for line in body.split("\n")[1:] if line and line[0] in "nN"]
        assert len(devices) == len(quad.transistors(header, lines)) > 0
        for words in devices:
            value = float(words[-1].split("=")[1])
            assert words[-1].startswith("delvtrand=") and value != 0
            seen.add(value)
    assert len(seen) == sum(len(found) for found in offsets.values())


def test_instances_of_one_cell_get_different_offsets():
    offsets = quad.draw_offsets(quad.read_cells(), 3)
    converters = [offsets[copy] for cell, copy, _ in quad.COPIES if cell == "cml2cmos"]
    assert len(converters) == 4
    assert all(first != second for index, first in enumerate(converters) for second in converters[index + 1:])


def test_a_cell_with_a_subcircuit_is_refused():
    header, lines = quad.subcircuit(CELL.replace("C1  t vss {cwire}", "X1 t vss other"), "toy")
    with pytest.raises(BenchError):
        quad.transistors(header, lines)
