#------------------------------------------------------------------------------
# test_pll.py  Known-answer tests of the loop bench figures
#------------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import blocks   # noqa: E402
import measure  # noqa: E402
import pll      # noqa: E402

PERIOD = 4e-9
VDD = 0.7


def step_wave(time, when, falling=True):
    """A logic level that changes once at when, with a 20 ps edge."""
    share = np.clip((time - when) / 20e-12 + 0.5, 0, 1)
    return VDD * (1 - share if falling else share)


#------------------------------------------------------------------------------
# step_error_pct
#------------------------------------------------------------------------------

def test_step_error_known_answer():
    deck = np.array([200, 150, 100, 60]) * 1e-12
    model = np.array([200, 140, 110, 60]) * 1e-12
    assert pll.step_error_pct(deck, model, 200e-12) == pytest.approx(5.0)


def test_step_error_takes_the_worst_edge_wherever_it_falls():
    deck = np.array([200, 150, 100, 60]) * 1e-12
    early = np.array([230, 150, 100, 55]) * 1e-12
    late = np.array([205, 150, 100, 30]) * 1e-12
    assert pll.step_error_pct(deck, early, 200e-12) == pytest.approx(15.0)
    assert pll.step_error_pct(deck, late, 200e-12) == pytest.approx(15.0)
    assert pll.step_error_pct(early, deck, 200e-12) == pytest.approx(15.0)
    assert pll.step_error_pct(late, deck, 200e-12) == pytest.approx(15.0)


def test_step_error_is_over_the_size_of_the_start_error():
    deck = np.array([-250, -200]) * 1e-12
    model = np.array([-250, -225]) * 1e-12
    assert pll.step_error_pct(deck, model, -250e-12) == pytest.approx(10.0)


def test_step_error_fails_on_unequal_lengths():
    with pytest.raises(measure.MeasureError):
        pll.step_error_pct([200e-12, 150e-12, 100e-12], [200e-12, 150e-12], 200e-12)
    with pytest.raises(measure.MeasureError):
        pll.step_error_pct([200e-12], [200e-12, 150e-12], 200e-12)


def test_step_error_fails_on_a_missing_edge():
    with pytest.raises(measure.MeasureError):
        pll.step_error_pct([200e-12, math.nan, 100e-12], [200e-12, 150e-12, 100e-12], 200e-12)
    with pytest.raises(measure.MeasureError):
        pll.step_error_pct([200e-12, 150e-12, 100e-12], [200e-12, 150e-12, math.nan], 200e-12)


def test_step_error_fails_on_no_edges_or_no_start_error():
    with pytest.raises(measure.MeasureError):
        pll.step_error_pct([], [], 200e-12)
    with pytest.raises(measure.MeasureError):
        pll.step_error_pct([200e-12], [200e-12], 0.0)


#------------------------------------------------------------------------------
# Model step output
#------------------------------------------------------------------------------

def test_step_output_is_read_in_edge_order():
    text = "edge 1 = -2.5e-11\nedge 0 = 2.000000e-10\nedge 2 = 1e-12\n"
    assert pll.parse_step_output(text, 3) == pytest.approx([200e-12, -25e-12, 1e-12])


@pytest.mark.parametrize("text", [
    "edge 0 = 2e-10\nedge 2 = 1e-12\n",                       # edge 1 missing
    "edge 0 = 2e-10\nedge 1 = 1e-11\nedge 1 = 1e-11\n",       # edge 1 twice
    "edge 0 = 2e-10\nedge 1 = abc\nedge 2 = 1e-12\n",         # garbled
    "edge 0 = 2e-10\nedge 1 = nan\nedge 2 = 1e-12\n",         # not finite
    "",                                                       # nothing
])
def test_step_output_fails_when_an_edge_is_missing_or_garbled(text):
    with pytest.raises(measure.MeasureError):
        pll.parse_step_output(text, 3)


#------------------------------------------------------------------------------
# Release and start error
#------------------------------------------------------------------------------

def test_release_is_where_hold_falls():
    time = np.arange(0, 100e-9, 5e-12)
    assert pll.release_time(time, step_wave(time, 69.08e-9), VDD) == pytest.approx(69.08e-9, abs=1e-12)


def test_release_fails_unless_hold_falls_once():
    time = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        pll.release_time(time, np.full_like(time, VDD), VDD)
    twice = np.minimum(step_wave(time, 30e-9) + step_wave(time, 40e-9, falling=False), VDD) \
        * (1 - (step_wave(time, 69e-9, falling=False) / VDD))
    with pytest.raises(measure.MeasureError):
        pll.release_time(time, twice, VDD)


def test_start_edge_is_the_first_ref_edge_after_the_release():
    reference = 1.0175e-9 + PERIOD * np.arange(30)
    # hold falls just after ref edge 17, whose fb edge the pump still sees held
    feedback = np.array([65.2825, 69.2668, 73.2327, 77.1834]) * 1e-9
    index, error = pll.start_edge(reference, feedback, 69.0825e-9, PERIOD)
    assert index == 18
    assert error == pytest.approx(73.2327e-9 - reference[18])
    assert error == pytest.approx(215.2e-12, abs=0.1e-12)


def test_start_edge_reads_an_early_fb_edge_as_negative():
    reference = 1e-9 + PERIOD * np.arange(30)
    feedback = np.array([68.85, 72.9]) * 1e-9
    index, error = pll.start_edge(reference, feedback, 68.5e-9, PERIOD)
    assert index == 17
    assert error == pytest.approx(-150e-12)


def test_start_edge_fails_when_the_first_ref_edge_after_the_release_has_no_fb_edge():
    reference = 1e-9 + PERIOD * np.arange(30)
    with pytest.raises(measure.MeasureError):
        pll.start_edge(reference, np.array([65.3e-9]), 69.1e-9, PERIOD)
    with pytest.raises(measure.MeasureError):
        pll.start_edge(reference, np.array([]), 69.1e-9, PERIOD)
    with pytest.raises(measure.MeasureError):
        pll.start_edge(reference, np.array([75.5e-9]), 69.1e-9, PERIOD)


def test_start_edge_fails_with_no_ref_edge_after_the_release():
    reference = 1e-9 + PERIOD * np.arange(10)
    with pytest.raises(measure.MeasureError):
        pll.start_edge(reference, np.array([69.3e-9]), 69.1e-9, PERIOD)


#------------------------------------------------------------------------------
# Locked verdict
#------------------------------------------------------------------------------

def test_logic_lock_is_read_at_the_end_of_the_run():
    time = np.arange(0, 400e-9, 50e-12)
    high, rise = pll.logic_locked(time, step_wave(time, 250e-9, falling=False), VDD)
    assert high and rise == pytest.approx(250e-9, abs=1e-12)
    lost = step_wave(time, 250e-9, falling=False) * (step_wave(time, 300e-9) / VDD)
    high, rise = pll.logic_locked(time, lost, VDD)
    assert not high and rise == pytest.approx(250e-9, abs=1e-12)
    high, rise = pll.logic_locked(time, np.zeros_like(time), VDD)
    assert not high and math.isnan(rise)


def test_locked_needs_the_measured_lock_and_the_logic_lock():
    assert pll.loop_locked(1, True) == 1
    assert pll.loop_locked(1, False) == 0
    assert pll.loop_locked(0, True) == 0
    assert pll.loop_locked(0, False) == 0


#------------------------------------------------------------------------------
# Deck and wrapper agree on the bridge vectors
#------------------------------------------------------------------------------

WIDTHS = {"band_set": 5, "trim_set": 4, "band": 5, "trim": 4}


def expanded(body):
    """Names of a concatenation, buses expanded MSB first."""
    names = []
    for word in (item.strip() for item in body.split(",")):
        names += [f"{word}{bit}" for bit in range(WIDTHS[word] - 1, -1, -1)] if word in WIDTHS else [word]
    return names


def test_deck_bridges_follow_the_wrapper_vectors():
    text = (ROOT / "tb" / "loop_cosim.sv").read_text()
    inputs = re.search(r"assign\s*\{([^}]*)\}\s*=\s*bridge_in\s*;", text)
    outputs = re.search(r"assign\s+controls\s*=\s*\{([^}]*)\}\s*;", text)
    assert inputs and outputs
    assert expanded(inputs[1]) == pll.LOGIC_INPUTS
    assert expanded(outputs[1]) == pll.LOGIC_OUTPUTS


def test_deck_inverts_exactly_the_outputs_that_start_high():
    plan = {"band": 21, "trim": 5, "vctrl": 0.34}
    line = next(line for line in pll.logic_lines(plan, "image.vvp") if line.startswith("alogic "))
    outputs = re.findall(r"\[([^\]]*)\]", line)[1].split()
    inverted = {word[3:] for word in outputs if word.startswith("~")}
    assert inverted == {"en", "div_clr", "hold", "band4", "band2", "band0", "trim2", "trim0", "m_sel"}
    assert [word.lstrip("~")[2:] for word in outputs] == pll.LOGIC_OUTPUTS


def test_wrapper_start_levels_match_the_deck():
    text = (ROOT / "tb" / "loop_cosim.sv").read_text()
    body = re.search(r"assign\s+start\s*=\s*\{([^}]*)\}\s*;", text)[1]
    band, trim = 21, 5
    bits = ""
    for word in (item.strip() for item in body.split(",")):
        constant = re.fullmatch(r"\d+'b([01]+)", word)
        if constant:
            bits += constant[1]
        else:
            value = {"band_set": band, "trim_set": trim}[word]
            bits += format(value, f"0{WIDTHS[word]}b")
    levels = pll.start_levels({"band": band, "trim": trim})
    assert bits == "".join(str(levels[name]) for name in pll.LOGIC_OUTPUTS)


#------------------------------------------------------------------------------
# Band search and vctrl solve
#------------------------------------------------------------------------------

class FakeRing:
    """ring_measure on a table of f(vmid) by band and a fixed gain, read as a cut run would read it."""

    def __init__(self, table, gain=2.9, vmid=0.35):
        self.table, self.gain, self.vmid, self.runs = table, gain, vmid, []

    def __call__(self, runner, band, vctrl, stop=pll.SHORT_STOP, keep_state=False):
        self.runs.append((band, vctrl, stop))
        ghz = self.table[band] + self.gain * (vctrl - self.vmid)
        rises = ghz * 1e9 * (stop - pll.RING_FROM)
        found = ghz if rises >= 6 else ghz * 1.002 if rises >= 3 else None
        return {"ghz": found, "exact": rises >= 6, "state": {"vctrl": vctrl} if keep_state else None}


def binary_band(table):
    """Band of a binary search over the whole table, then its upper neighbour."""
    low, high = 0, 31
    while low < high:
        middle = (low + high + 1) // 2
        low, high = (middle, high) if table[middle] <= pll.TARGET_GHZ else (low, middle - 1)
    pair = (low, min(low + 1, 31))
    return min(pair, key=lambda band: abs(table[band] - pll.TARGET_GHZ))


def band_table(band0, ratio):
    return [band0 * ratio ** band for band in range(32)]


TABLES = {
    "tt":        ("tt", band_table(1.97, 1.033)),
    "ss":        ("ss", band_table(1.40, 1.035)),
    "ff":        ("ff", band_table(3.08, 1.031)),
    "on_band":   ("tt", band_table(4.0 / 1.033 ** 20, 1.033)),
    "all_above": ("ff", band_table(4.3, 1.031)),
    "all_below": ("ss", band_table(1.2, 1.03)),
    "steep":     ("tt", band_table(0.5, 1.07)),
}


def runner_at(process):
    return type("Runner", (), {"settings": {"process": process}})()


@pytest.mark.parametrize("name", sorted(TABLES))
def test_band_search_finds_the_band_of_a_binary_search(monkeypatch, name):
    process, table = TABLES[name]
    monkeypatch.setattr(pll, "ring_measure", FakeRing(table))
    band, seen = pll.choose_band(runner_at(process), 0.35)
    assert band == binary_band(table)
    assert seen[band]["exact"] and seen[band]["ghz"] == pytest.approx(table[band])


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_band_search_on_the_band_law_takes_two_runs(monkeypatch, name):
    process, table = TABLES[name]
    ring = FakeRing(table)
    monkeypatch.setattr(pll, "ring_measure", ring)
    pll.choose_band(runner_at(process), 0.35)
    assert len(ring.runs) == 2


def test_slow_probe_reads_below_the_target_and_is_measured_again_when_chosen(monkeypatch):
    table = band_table(4.0 / 1.16 ** 20.8, 1.16)
    assert table[20] < pll.RING_FLOOR * pll.TARGET_GHZ < pll.TARGET_GHZ < table[21]
    ring = FakeRing(table)
    monkeypatch.setattr(pll, "ring_measure", ring)
    band, seen = pll.choose_band(runner_at("tt"), 0.35)
    assert band == binary_band(table)
    assert seen[20]["exact"] and seen[21]["exact"]
    assert (20, 0.35, pll.FULL_STOP) in ring.runs


def test_solve_reuses_the_search_and_keeps_the_state_of_its_last_step(monkeypatch):
    table = band_table(1.97, 1.033)
    ring = FakeRing(table, gain=2.9)
    monkeypatch.setattr(pll, "ring_measure", ring)
    vctrl, found, gain, state = pll.solve_vctrl(runner_at("tt"), 22, 0.35, (0.2, 0.5), table[22])
    assert found == pytest.approx(pll.TARGET_GHZ, abs=1e-9)
    assert gain == pytest.approx(2.9)
    assert state == {"vctrl": vctrl}
    assert [stop for _, _, stop in ring.runs] == [pll.SHORT_STOP, pll.SNAPSHOT_TIME]
    assert ring.runs[0][1] == pytest.approx(0.30)


#------------------------------------------------------------------------------
# Ring state from a binary raw file
#------------------------------------------------------------------------------

RAW_HEAD = ("Title: * ring\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
            "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(p1)\tvoltage\n\t2\ti(vring)\tcurrent\nBinary:\n")


def test_last_point_reads_the_final_row(tmp_path):
    path = tmp_path / "state.raw"
    path.write_bytes(RAW_HEAD.encode() + np.array([[0.0, 0.6, -5e-3], [6e-9, 0.55, -6e-3]], "<f8").tobytes())
    assert pll.last_point(path) == {"time": 6e-9, "v(p1)": 0.55, "i(vring)": -6e-3}


@pytest.mark.parametrize("body", [b"", np.zeros(5, "<f8").tobytes()])
def test_last_point_fails_on_a_short_or_ragged_file(tmp_path, body):
    path = tmp_path / "state.raw"
    path.write_bytes(RAW_HEAD.encode() + body)
    with pytest.raises(pll.BenchError):
        pll.last_point(path)


def test_the_loop_bench_ring_runs_leave_the_load_on_fb_out():
    words = [[word for word in line.split() if "=" not in word] for line in pll.ring_lines() if line.strip()]
    cells = {found[-1].lower() for found in words if found[0][0] in "xX"}
    assert not cells & {"pfd", "lock_sampler", "ref_rx"}
    assert {"ring_vco", "divider", "cml2cmos"} <= cells


#------------------------------------------------------------------------------
# Trims of the loop points and the detector at the run's trim
#------------------------------------------------------------------------------

def test_loop_trims_match_the_model_points(tmp_path):
    program = ROOT / "build" / "model" / "criquad_model"
    if not program.is_file():
        pytest.fail(f"{program} is missing: run make -C model")
    params = ROOT / "tests" / "cases" / "params_tt.txt"
    subprocess.run([str(program), str(params), "--csv", str(tmp_path)], check=True, capture_output=True)
    rows = (tmp_path / "loop_points.csv").read_text().split("\n")[1:]
    model = {(int(row.split(",")[1]), int(row.split(",")[0])): int(row.split(",")[2]) for row in rows if row}
    curves = {int(words[1]): [float(word) for word in words[2:]]
              for words in (line.split() for line in params.read_text().splitlines()) if words[:1] == ["ring_curve"]}
    assert len(model) > 20
    assert blocks.loop_trims(curves, 250e6, blocks.trim_law()) == model


def test_loop_bench_detector_runs_at_the_plan_trim(monkeypatch):
    from test_blocks import DetectorRunner, detector_pump
    monkeypatch.setattr(blocks, "run_ring_steps", lambda *args, **kwargs: ([3.9e9, 4.0e9, 4.1e9], None))
    monkeypatch.setattr(blocks, "measure_divider", lambda *args: (150e-12, 100e-12, 0.0, 0.0))
    monkeypatch.setattr(blocks, "ring_input_capacitance", lambda *args: 1e-14)
    monkeypatch.setattr(blocks, "filter_values", lambda *args: {})
    monkeypatch.setattr(blocks, "netlist_text", lambda: "")
    runner = DetectorRunner(folder="loop plan")
    pump = {**detector_pump(), "hold_v": 0.35, "pump_out": 1e-15}
    runs = pll.model_runs(runner, {"vdd": VDD}, {"band": 20, "vctrl": 0.41, "trim": 3}, pump)
    assert runs["pfd_dead_zone_s"] == pytest.approx(2e-12, rel=1e-3)
    assert {(call["trim"], call["vout"]) for call in runner.calls if "trim" in call} == {(3, "0.41")}
