#------------------------------------------------------------------------------
# test_blocks.py  Block measurements and the model parameter file
#------------------------------------------------------------------------------

import math
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
from blocks import SOLVER  # noqa: E402
from deckrun import BenchError  # noqa: E402


# Numbers

@pytest.mark.parametrize("word, value", [
    ("9.2k", 9.2e3), ("7.9p", 7.9e-12), ("158f", 1.58e-13), ("1meg", 1e6), ("2.5m", 2.5e-3), ("40", 40.0),
    ("1e-15", 1e-15), ("25kohm", 25e3),
])
def test_spice_numbers_take_their_suffix(word, value):
    assert blocks.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["abc", "", "k9", "1..2"])
def test_a_garbled_number_fails(word):
    with pytest.raises(BenchError):
        blocks.spice_number(word)


# Loop filter

FILTER = """
* loop filter
.subckt loop_filter cp_out vctrl vss
R1  cp_out vc1   {10k*rscale}
C1  vc1    vss   {8p*cscale}
C2  cp_out vss   {150f*cscale}   $ comment
R3  cp_out vctrl {20k*rscale}
C3  vctrl  vss   {30f*cscale}
Cw1 vc1    vss   {cwire}
.ends
"""
CORNER = {"rscale": 1.2, "cscale": 0.8, "cwire": 1e-16}


def test_filter_values_scale_and_take_their_loads():
    found = blocks.filter_values(FILTER, CORNER, pump_out=2e-15, ring_in=5e-15)
    assert found["r1"] == pytest.approx(12e3)
    assert found["r3"] == pytest.approx(24e3)
    assert found["c1"] == pytest.approx(6.4e-12 + 1e-16)
    assert found["c2"] == pytest.approx(120e-15 + 1e-16 + 2e-15)
    assert found["c3"] == pytest.approx(24e-15 + 1e-16 + 5e-15)


def test_filter_loads_land_on_their_own_nodes():
    swapped = blocks.filter_values(FILTER, CORNER, pump_out=5e-15, ring_in=2e-15)
    assert swapped["c2"] == pytest.approx(120e-15 + 1e-16 + 5e-15)
    assert swapped["c3"] == pytest.approx(24e-15 + 1e-16 + 2e-15)


@pytest.mark.parametrize("change", [
    ("C1  vc1    vss   {8p*cscale}\n", ""),
    ("R3  cp_out vctrl", "R3  vc1 vctrl"),
    ("{150f*cscale}", "{150f*cscale*ascale}"),
    (".subckt loop_filter", ".subckt other_filter"),
])
def test_a_broken_filter_fails(change):
    with pytest.raises(BenchError):
        blocks.filter_values(FILTER.replace(*change), CORNER)


# Band choice and gain

def test_selectable_bands_hold_a_target_and_their_neighbours():
    low = {band: 2.0e9 + 0.1e9 * band for band in range(32)}
    high = {band: value + 0.15e9 for band, value in low.items()}
    # 3.0 GHz lies in bands 9 and 10, 4.0 GHz in bands 19 and 20
    assert blocks.selectable_bands(low, high, [3.0e9, 4.0e9]) == [8, 9, 10, 11, 18, 19, 20, 21]


def test_selectable_bands_ignore_order_and_falling_curves():
    low = {band: 2.0e9 + 0.1e9 * band for band in range(32)}
    high = {band: value + 0.15e9 for band, value in low.items()}
    reverse_low = dict(sorted(high.items(), reverse=True))
    reverse_high = dict(sorted(low.items(), reverse=True))
    assert blocks.selectable_bands(reverse_low, reverse_high, [4.0e9, 3.0e9]) == [8, 9, 10, 11, 18, 19, 20, 21]


def test_selectable_bands_name_unmeasured_neighbours_and_stop_at_the_ends():
    low = {0: 2.9e9, 1: 3.1e9, 31: 3.9e9}
    high = {0: 3.05e9, 1: 3.2e9, 31: 4.1e9}
    assert blocks.selectable_bands(low, high, [3.0e9, 4.0e9]) == [0, 1, 30, 31]


def test_curve_gain_finds_the_lowest_and_highest_segment():
    volts = [0.2, 0.3, 0.4, 0.5]
    assert blocks.curve_gain(volts, [3.0e9, 3.1e9, 3.3e9, 3.35e9]) == pytest.approx((0.5e9, 2.0e9))
    assert blocks.curve_gain(volts, [3.0e9, 3.2e9, 3.25e9, 3.35e9]) == pytest.approx((0.5e9, 2.0e9))


@pytest.mark.parametrize("volts, hertz", [
    ([0.2], [3e9]),
    ([0.2, 0.2], [3e9, 3.1e9]),
    ([0.3, 0.2], [3e9, 3.1e9]),
    ([0.2, 0.3], [3e9, math.nan]),
    ([0.2, 0.3], [3e9, -1.0]),
])
def test_a_bad_curve_fails(volts, hertz):
    with pytest.raises(BenchError):
        blocks.curve_gain(volts, hertz)


def test_curve_points_put_the_hold_level_in_the_middle():
    assert blocks.curve_points(0.2, 0.5, 0.34) == pytest.approx([0.2, 0.275, 0.34, 0.425, 0.5])
    with pytest.raises(BenchError):
        blocks.curve_points(0.2, 0.5, 0.45)


def curve_windows(monkeypatch, shape):
    """Windows that measure_curves asks of the ring runs, by step."""
    asked = {}

    def runs(runner, bands, volts, name, measure_time=None, changes=None, options=""):
        steps = [(band, value) for band in bands for value in volts]
        asked.update(zip(steps, measure_time(steps)))
        return {step: 1.0 for step in steps}
    monkeypatch.setattr(blocks, "run_band_groups", runs)
    ring_v = [0.2, 0.275, 0.34, 0.425, 0.5]
    blocks.measure_curves(None, [9, 20], ring_v, 0.34, {9: 2.6e9, 20: 4.4e9}, shape)
    return asked


def test_curve_windows_follow_the_shape_of_the_middle_band(monkeypatch):
    shape = [0.9, 0.95, 1.0, 1.06, 1.12]
    asked = curve_windows(monkeypatch, shape)
    assert len(asked) == 8
    for (band, volts), length in asked.items():
        hertz = {9: 2.6e9, 20: 4.4e9}[band] * shape[[0.2, 0.275, 0.34, 0.425, 0.5].index(volts)]
        assert length * hertz * blocks.CURVE_SURE == pytest.approx(blocks.PERIODS)


def test_curve_windows_without_a_shape_allow_for_the_window_bottom(monkeypatch):
    asked = curve_windows(monkeypatch, None)
    assert [length for (band, _), length in asked.items() if band == 9] == pytest.approx([2.5 / (0.85 * 2.6e9)] * 4)
    assert [length for (band, _), length in asked.items() if band == 20] == [blocks.MEASURE_FAST] * 4


# Ring and divider edges

def square(time, edges):
    """+1 from each rising edge to the middle of the period, -1 otherwise."""
    value = -np.ones_like(time)
    for start, stop in zip(edges[:-1], edges[1:]):
        value[(time >= start) & (time < (start + stop) / 2)] = 1.0
    return value


def test_segment_frequencies_read_each_window():
    time = np.arange(0, 4e-9, 0.5e-12)
    edges = np.concatenate([np.arange(0.1e-9, 2e-9, 250e-12), np.arange(2.05e-9, 4e-9, 200e-12)])
    found = blocks.segment_frequencies(time, square(time, edges), [(0.2e-9, 1.9e-9), (2.1e-9, 3.9e-9)])
    assert found == pytest.approx([4e9, 5e9], rel=1e-3)


def test_a_window_without_edges_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(BenchError):
        blocks.segment_frequencies(time, square(time, np.array([0.1e-9, 0.5e-9])), [(0.6e-9, 1.9e-9)])


def divider_waves(delay, periods, ratio=16, released=0.31e-9, first=5):
    """Ring edges at the given periods, div_clr falling at released, fb rising delay after each count."""
    edges = np.concatenate([[0.05e-9], 0.05e-9 + np.cumsum(periods)])
    time = np.arange(0, edges[-1], 0.25e-12)
    done = [edges[first + ratio * k] + delay for k in range(40) if first + ratio * k < len(edges)]
    clear = np.where(time < released, 0.7, 0.0)
    return {"time": time, "ring": square(time, edges), "fb": square(time, np.array(done + [time[-1]])),
            "clear": clear}, edges


def test_divider_timing_finds_the_delay_and_the_first_counted_edge():
    rng = np.random.default_rng(7)
    periods = np.concatenate([np.full(40, 250e-12), np.full(40, 270e-12), np.full(40, 240e-12),
                              np.full(40, 262e-12)]) + rng.normal(0, 0.1e-12, 160)
    waves, edges = divider_waves(140e-12, periods)
    delay, release, spread, width = blocks.divider_timing(waves, 0.7)
    assert delay == pytest.approx(140e-12, abs=1e-12)
    assert spread < 2e-12
    assert width == pytest.approx(edges[5] - edges[4], abs=1e-12)
    # edge 5 is count zero, so release lies between edges 4 and 5 after div_clr falls
    assert release == pytest.approx((edges[4] + edges[5]) / 2 - 0.31e-9, abs=1e-12)


def test_divider_delay_beyond_one_period_is_found():
    periods = np.concatenate([np.full(50, 200e-12), np.full(50, 260e-12), np.full(60, 220e-12)])
    waves, _ = divider_waves(330e-12, periods)
    assert blocks.divider_timing(waves, 0.7)[0] == pytest.approx(330e-12, abs=1e-12)


def test_several_releases_narrow_the_release_delay():
    period, delay, release_delay = 250e-12, 140e-12, 60e-12
    edges = 0.05e-9 + period * np.arange(160) + np.random.default_rng(3).normal(0, 0.05e-12, 160)
    edges[100:] += 8e-12 * np.arange(60)
    time = np.arange(0, edges[-1], 0.25e-12)
    releases = [0.31e-9 + k * 4.25 * period for k in range(4)]
    clear = np.full_like(time, 0.7)
    fb = []
    for k, released in enumerate(releases):
        clear[(time >= released) & (time < (released + 0.6e-9 if k < 3 else np.inf))] = 0.0
        zero = int(np.argmax(edges > released + release_delay))
        fb += [edges[zero] + delay] if k < 3 else [edges[zero + 16 * n] + delay for n in range(4)]
    waves = {"time": time, "ring": square(time, edges), "fb": square(time, np.array(fb + [time[-1]])),
             "clear": clear}
    found, release, _, width = blocks.divider_timing(waves, 0.7)
    assert found == pytest.approx(delay, abs=1e-12)
    assert width == pytest.approx(period / 4, abs=2e-12)
    assert abs(release - release_delay) <= width / 2 + 1e-13


def test_divider_timing_with_a_wrong_count_fails():
    waves, edges = divider_waves(140e-12, np.full(80, 250e-12), ratio=15)
    with pytest.raises(BenchError):
        blocks.divider_timing(waves, 0.7, ratio=16)


def test_divider_timing_without_fb_fails():
    waves, _ = divider_waves(140e-12, np.full(40, 250e-12))
    waves["fb"] = -np.ones_like(waves["fb"])
    with pytest.raises(BenchError):
        blocks.divider_timing(waves, 0.7)


# Load on fb

TT = {"process": "tt", "vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16}


def instances(text):
    """{instance: (nodes, cell)} of the X lines of a deck."""
    found = {}
    for line in text.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX":
            found[words[0].lower()] = (words[1:-1], words[-1].lower())
    return found


def ring_decks(monkeypatch, tmp_path, call):
    """Deck texts of the ring runs that call makes, each stopped at its simulation."""
    import deckrun

    class Stop(Exception):
        pass

    texts = []

    def run(folder, name, text, expect_end=None):
        texts.append(text)
        raise Stop()
    monkeypatch.setattr(blocks, "run_ngspice", run)
    with pytest.raises(Stop):
        call(deckrun.Runner(tmp_path, dict(TT)))
    return texts


def test_ring_tb_loads_fb_as_in_criquad():
    found = instances("\n".join(blocks.ring_tb_lines()))
    assert found["xpfd"] == (["ref_p", "ref_n", "fb_p", "fb_n", "up_p", "up_n", "dn_p", "dn_n", "vbn_slow",
                              "vdd_det", "0"], "pfd")
    assert found["xlock"][1] == "lock_sampler" and found["xlock"][0][2:4] == ["fb_p", "fb_n"]
    assert found["xrx"][1] == "ref_rx"
    assert found["xfb"][0][:2] == ["fb_p", "fb_n"]


def test_ring_only_lines_leave_out_the_load_and_all_it_alone_uses():
    full, cut = blocks.ring_tb_lines(), blocks.ring_tb_lines(fb_load=False)
    gone = [line.split()[0].lower() for line in full if line not in cut and line.strip()[:1].isalpha()]
    assert sorted(gone) == sorted(["vdet", "vref", "rref", "xrx", "xpfd", "xlock",
                                   "cw23", "cw24", "cw25", "cw26", "cw27", "cw28"])
    assert not any(re.search(r"(pfd|lock_sampler)\.sp", line) for line in cut)
    kept = instances("\n".join(cut))
    assert {"xdiv", "xfb", "xring", "xbias", "xdum"} <= set(kept)


def test_ring_tb_without_its_load_on_fb_fails(monkeypatch):
    body = blocks.bench_body("ring_tb")
    monkeypatch.setattr(blocks, "bench_body", lambda name: re.sub(r"(?m)^Xpfd .*$", "", body))
    with pytest.raises(BenchError):
        blocks.ring_tb_lines(fb_load=False)


def test_the_divider_run_keeps_the_load_on_fb(monkeypatch, tmp_path):
    texts = ring_decks(monkeypatch, tmp_path, lambda runner: blocks.measure_divider(runner, 16, 0.2, 0.5, 3.4e9))
    found = instances(texts[0])
    assert found["xpfd"][1] == "pfd" and found["xlock"][1] == "lock_sampler"
    assert re.search(r"(?m)^wrdata \S+ osc ring third fourth fb clear$", texts[0])


def test_the_ring_curve_and_hold_runs_leave_the_load_out(monkeypatch, tmp_path):
    texts = ring_decks(monkeypatch, tmp_path,
                       lambda runner: blocks.run_band_groups(runner, [3], [0.2, 0.5], "ring_hold", options=SOLVER))
    found = instances(texts[0])
    assert "xpfd" not in found and "xlock" not in found and "xrx" not in found
    assert "xfb" in found and "v(fb_p)" not in texts[0]


def test_a_ring_run_without_fb_gives_no_divider_timing():
    waves, _ = divider_waves(140e-12, np.full(40, 250e-12))
    del waves["fb"], waves["clear"]
    with pytest.raises(BenchError):
        blocks.divider_timing(waves, 0.7)


# Detector and lock sampler

def test_pfd_bench_runs_to_the_end_of_its_judged_cycle():
    text = (pathlib.Path(blocks.__file__).parent / "pfd_tb.sp").read_text()
    assert re.search(r"(?m)^\.param offset=0 period=4n cycle=2$", text)
    assert re.search(r"(?m)^\.csparam period=\{period\}$", text) and re.search(r"(?m)^\.csparam cycle=\{cycle\}$", text)
    # the run stops 5 ps before the next ref edge, after lock_clean is read 10 ps before it
    assert re.search(r"(?m)^\.tran 1p \{1n\+cycle\*period-5p\} 0 2p$", text)
    assert "let edge = 1n+(cycle-1)*period" in text and "let before = edge+period-10p" in text


def test_dead_zone_from_the_charge_slope():
    current = 100e-6
    # a 2 ps zone leaves 3 ps of charge at +-5 ps
    zone, ratio = blocks.dead_zone(current * 3e-12, -current * 3e-12, current)
    assert zone == pytest.approx(2e-12)
    assert ratio == pytest.approx(0.6)
    assert blocks.dead_zone(current * 5.5e-12, -current * 5.5e-12, current)[0] == 0.0


def test_dead_zone_with_the_charges_swapped_fails():
    with pytest.raises(BenchError):
        blocks.dead_zone(-100e-6 * 5e-12, 100e-6 * 5e-12, 100e-6)


def test_lock_window_is_the_narrower_side():
    verdicts = {60e-12: False, 40e-12: True, -60e-12: True, -80e-12: False}
    assert blocks.lock_window(verdicts) == pytest.approx(40e-12)
    mirrored = {-offset: clean for offset, clean in verdicts.items()}
    assert blocks.lock_window(mirrored) == pytest.approx(40e-12)


def test_lock_window_ignores_a_clean_read_beyond_an_unclean_one():
    verdicts = {20e-12: True, 60e-12: False, 80e-12: True, -60e-12: True}
    assert blocks.lock_window(verdicts) == pytest.approx(20e-12)


@pytest.mark.parametrize("verdicts", [{60e-12: False, 80e-12: True, -60e-12: True},
                                      {40e-12: True, -60e-12: False, -40e-12: False}])
def test_lock_window_with_no_clean_read_on_a_side_fails(verdicts):
    with pytest.raises(BenchError):
        blocks.lock_window(verdicts)


# Pump grid

class DetectorRunner:
    """Answers pfd_tb with the charge of a pump of 10 uA per trim step and a dead zone of zone.

    Each run lands at its source offset plus skew, and lock_clean reads
    clean below clean_below.
    """

    def __init__(self, zone=2e-12, skew=29.3e-12, clean_below=50e-12, folder="detector"):
        self.zone, self.skew, self.clean_below = zone, skew, clean_below
        self.folder, self.calls = pathlib.Path(folder), []

    def run(self, name, params, extra="", expect_end=None, step=False):
        assert name == "pfd_tb"
        self.calls.append(dict(params))
        found = float(params["offset"]) + self.skew
        current = 10e-6 * (int(params.get("trim", 8)) + 1)
        charge = current * math.copysign(max(abs(found) - self.zone, 0.0), found)
        clean = int(abs(found) < self.clean_below)
        return (f"input_offset_ps = {found * 1e12:.6e}\nreset_ps = 70\ncharge_fc = {charge * 1e15:.9e}\n"
                f"clean = {clean}\nfull = 1\n{expect_end or ''}\n")


def detector_pump():
    codes = np.arange(16)[:, None]
    table = np.repeat(10e-6 * (codes + 1), 3, axis=1)
    return {"pump_v": [0.2, 0.35, 0.5], "up": table, "dn": table}


def test_pfd_bench_sets_the_trim_bits_and_holds_cp_out_at_vout():
    text = (pathlib.Path(blocks.__file__).parent / "pfd_tb.sp").read_text()
    assert re.search(r"(?m)^\.param trim=8 vout=\{vdd/2\}$", text)
    assert re.search(r"(?m)^vcp\s+cp_out 0 \{vout\}$", text)
    levels = dict(re.findall(r"(?m)^vtrim(\d) trim\d 0 \{vdd\*(.*)\}$", text))
    assert sorted(levels) == ["0", "1", "2", "3"]
    for code in range(16):
        bits = {bit: eval(levels[bit], {"floor": math.floor, "trim": code}) for bit in levels}
        assert bits == {str(bit): (code >> bit) & 1 for bit in range(4)}


def test_dead_zone_takes_charge_and_current_at_each_trim():
    # The charge at trim 8 over the current at trim 5 would give 0.5 ps for the 2 ps zone.
    runner = DetectorRunner(folder="zones")
    zones = blocks.detector_at_trims(runner, detector_pump(), [5, 6, 5], 0.35)
    assert sorted(zones) == [5, 6]
    for trim in (5, 6):
        assert zones[trim][0] == pytest.approx(2e-12, rel=1e-3)
        assert zones[trim][1] == pytest.approx(0.6, rel=1e-3)
    asked = [(call["trim"], call["vout"]) for call in runner.calls if "trim" in call]
    assert sorted(asked) == [(5, "0.35"), (5, "0.35"), (6, "0.35"), (6, "0.35")]


def test_dead_zone_without_a_trim_fails():
    with pytest.raises(BenchError):
        blocks.detector_at_trims(DetectorRunner(folder="no trim"), detector_pump(), [], 0.35)
    with pytest.raises(BenchError):
        blocks.pfd_case(DetectorRunner(folder="no trim"), 5e-12, None, 0.35)


def test_an_unclean_end_of_the_lock_bracket_is_run():
    # 60 and 40 ps read unclean on both sides, so the 20 ps ends are run
    runner = DetectorRunner(clean_below=30e-12, folder="low end")
    verdicts = {}
    found = blocks.measure_lock(runner, verdicts, 6, 0.35)
    aims = sorted(round(float(call["offset"]) * 1e12 + 29.3, 6) for call in runner.calls if "trim" in call)
    assert aims == [-60, -40, -20, 20, 40, 60]
    assert found["window"] == pytest.approx(20e-12)
    assert all(call["trim"] == 6 for call in runner.calls if "trim" in call)


def test_a_lock_bracket_end_that_still_reads_unclean_fails():
    with pytest.raises(BenchError):
        blocks.measure_lock(DetectorRunner(clean_below=15e-12, folder="unclean end"), {}, 6, 0.35)


# Trim law

REGISTERS = """  parameter logic [3:0] TRIM_BASE_RESET  = 4'd6,
  parameter logic [7:0] TRIM_SLOPE_RESET = 8'sd{slope},
  parameter logic [4:0] OFFSET_12_RESET  = 5'd24,
  parameter logic [4:0] OFFSET_13_RESET  = 5'd20,
  parameter logic [4:0] OFFSET_14_RESET  = 5'd28,
  parameter logic [4:0] OFFSET_15_RESET  = 5'd25,
  parameter logic [4:0] OFFSET_16_RESET  = 5'd27
"""


def test_trim_law_reads_the_reset_values():
    assert blocks.trim_law(REGISTERS.format(slope=1)) == (6, 1, {12: 24, 13: 20, 14: 28, 15: 25, 16: 27})
    assert blocks.trim_law(REGISTERS.format(slope=253))[1] == -3
    assert blocks.trim_law()[0] in range(16)


@pytest.mark.parametrize("text", [REGISTERS.replace("OFFSET_14", "OFFSET_41"), REGISTERS.format(slope="x"),
                                  REGISTERS.format(slope=300)])
def test_a_missing_or_garbled_law_fails(text):
    with pytest.raises(BenchError):
        blocks.trim_law(text)


def test_trim_code_shifts_arithmetically_and_clamps():
    law = (6, 1, {16: 27, 12: 24})
    assert blocks.trim_code(law, 30, 16) == 6
    assert blocks.trim_code(law, 20, 16) == 5       # -7 >>> 3 is -1
    assert blocks.trim_code(law, 12, 12) == 4       # -12 >>> 3 is -2
    assert blocks.trim_code((6, 40, {16: 27}), 31, 16) == 15
    assert blocks.trim_code((6, -40, {16: 27}), 31, 16) == 0


def test_loop_trims_take_every_band_whose_curve_holds_a_target():
    curves = {20: [3.8e9, 4.1e9], 21: [4.2e9, 3.9e9], 22: [4.1e9, 4.3e9], 10: [2.9e9, 3.1e9]}
    law = (6, 8, {12: 10, 16: 20})
    found = blocks.loop_trims(curves, 250e6, law, ratios=(12, 16))
    assert found == {(10, 12): 6, (20, 16): 6, (21, 16): 7}
    with pytest.raises(BenchError):
        blocks.loop_trims({22: [4.1e9, 4.3e9]}, 250e6, law, ratios=(16,))


WINDOW = (0.2, 0.5)


def pump_log(drop=None, garble=None):
    lines = ["hold_v = 0.35", "icp_ref_a = 9e-06", "pump_out_f = 1.9e-15", "pump_v = 0.05 0.2 0.35 0.5 0.65"]
    for code in range(16):
        for point in range(1, 6):
            for kind in ("up", "dn"):
                lines.append(f"pump_{kind} {code} {point} {(50 + 6.6 * code + (kind == 'up') * point) * 1e-6:.6g}")
    if drop:
        lines.remove(drop)
    if garble:
        lines = [line if line != garble else line.rsplit(" ", 1)[0] + " 1.2.3" for line in lines]
    return "\n".join(lines) + "\n"


def test_pump_grid_reads_every_code_and_point():
    pump = blocks.parse_pump_grid(pump_log(), WINDOW)
    assert pump["pump_v"] == [0.05, 0.2, 0.35, 0.5, 0.65]
    assert pump["up"][15, 4] == pytest.approx((50 + 99 + 5) * 1e-6)
    assert pump["dn"][0, 0] == pytest.approx(50e-6)
    assert pump["hold_v"] == 0.35


def test_worst_mismatch_keeps_inside_the_window():
    pump = blocks.parse_pump_grid(pump_log(), WINDOW)
    percent, code, volts = blocks.worst_mismatch(pump, 0.2, 0.5)
    assert (code, volts) == (0, 0.5)
    assert percent == pytest.approx(200 * 4 / 104)
    pump["dn"][3, 1] = pump["up"][3, 1] * 1.2
    percent, code, volts = blocks.worst_mismatch(pump, 0.2, 0.5)
    assert (code, volts) == (3, 0.2) and percent < 0


@pytest.mark.parametrize("drop, garble", [
    ("pump_dn 7 3 9.62e-05", None),
    ("pump_v = 0.05 0.2 0.35 0.5 0.65", None),
    ("hold_v = 0.35", None),
    (None, "pump_up 2 2 6.52e-05"),
])
def test_a_missing_or_garbled_pump_line_fails(drop, garble):
    with pytest.raises(BenchError):
        blocks.parse_pump_grid(pump_log(drop, garble), WINDOW)


def test_a_pump_current_keeps_its_sign_beyond_the_window_alone():
    log = pump_log().replace("pump_dn 0 1 5e-05", "pump_dn 0 1 -2.5e-05")
    assert blocks.parse_pump_grid(log, WINDOW)["dn"][0, 0] == pytest.approx(-25e-6)
    with pytest.raises(BenchError):
        blocks.parse_pump_grid(log.replace("pump_dn 0 2 5e-05", "pump_dn 0 2 -5e-05"), WINDOW)
    with pytest.raises(BenchError):
        blocks.parse_pump_grid(log, (0.04, 0.5))
    with pytest.raises(BenchError):
        blocks.parse_pump_grid(pump_log(), (0.7, 0.8))


# Parameter file

def known_values():
    pump = [[1e-4 + code * 1e-6, 1.01e-4 + code * 1e-6] for code in range(16)]
    return {
        "corner": "tt", "vdd": 0.7, "temp_c": 25, "ref_hz": 250e6, "window_v": [0.2, 0.5], "hold_v": 0.35,
        "filter": {"r1": 9200, "c1": 7.9e-12, "c2": 1.6e-13, "r3": 25000, "c3": 4e-14},
        "pfd_reset_s": 7.2e-11, "pfd_dead_zone_s": 0.0, "lock_window_s": 5e-11, "divider_delay_s": 1.5e-10,
        "release_delay_s": 1e-10, "pump_v": [0.2, 0.5], "pump_up": pump, "pump_dn": pump, "icp_r_v": 0.92,
        "ring_hold": {band: 2.1e9 + band * 1e8 for band in range(32)}, "ring_v": [0.2, 0.35, 0.5],
        "ring_curve": {18: [3.8e9, 4.0e9, 4.2e9], 17: [3.7e9, 3.9e9, 4.1e9]},
        "ring_sphi": "1200 4e9", "ring_noise_band": "21", "pump_noise": "1e-23 2e5", "ref_sphi": "1e-15",
    }


def test_parameter_file_has_the_exact_format():
    text = blocks.params_text(known_values(), ["criquad model parameters, corner tt"])
    lines = text.splitlines()
    assert lines[:6] == ["# criquad model parameters, corner tt", "corner tt", "vdd 0.7", "temp_c 25",
                         "ref_hz 2.5e+08", "window_v 0.2 0.5"]
    assert "filter 9200 7.9e-12 1.6e-13 25000 4e-14" in lines
    assert "pump_up 15 0.000115 0.000116" in lines
    assert "ring_hold 31 5.2e+09" in lines
    assert [line for line in lines if line.startswith("ring_curve")] == [
        "ring_curve 17 3.7e+09 3.9e+09 4.1e+09", "ring_curve 18 3.8e+09 4e+09 4.2e+09"]
    assert lines[-4:] == ["ring_sphi 1200 4e+09", "ring_noise_band 21", "pump_noise 1e-23 200000", "ref_sphi 1e-15"]
    assert sum(line.startswith("pump_dn ") for line in lines) == 16


def test_parameter_file_round_trips():
    values = known_values()
    text = blocks.params_text(values, [])
    read = {}
    for line in text.splitlines():
        key, *words = line.split()
        read.setdefault(key, []).append([float(word) for word in words] if key != "corner" else words)
    assert read["filter"][0] == [9200, 7.9e-12, 1.6e-13, 25000, 4e-14]
    assert [row[1:] for row in read["pump_dn"]] == [pytest.approx(row, rel=1e-6) for row in values["pump_dn"]]
    assert {int(row[0]): row[1] for row in read["ring_hold"]} == pytest.approx(values["ring_hold"], rel=1e-6)
    assert read["divider_delay_s"] == [[1.5e-10]]


@pytest.mark.parametrize("key", ["hold_v", "ring_sphi", "filter", "ring_curve", "lock_window_s"])
def test_a_missing_parameter_fails(key):
    values = known_values()
    del values[key]
    with pytest.raises(BenchError):
        blocks.params_text(values, [])


@pytest.mark.parametrize("key, bad", [
    ("divider_delay_s", math.nan),
    ("pump_up", [[1e-4, 1e-4]] * 15),
    ("ring_curve", {18: [3.8e9, 4.0e9]}),
    ("ring_noise_band", ""),
    ("ref_sphi", "garbled"),
])
def test_a_garbled_parameter_fails(key, bad):
    values = dict(known_values(), **{key: bad})
    with pytest.raises((BenchError, ValueError)):
        blocks.params_text(values, [])


def test_step_file_leaves_out_the_cold_start_keys():
    values = known_values()
    for key in blocks.STEP_ONLY:
        del values[key]
    lines = blocks.params_text(values, ["step"], step=True).splitlines()
    assert not any(line.split()[0] in blocks.STEP_ONLY for line in lines)
    assert lines[-1] == "ring_curve 18 3.8e+09 4e+09 4.2e+09"
    assert "lock_window_s 5e-11" in lines


@pytest.mark.parametrize("key", ["lock_window_s", "ring_curve", "pump_dn"])
def test_step_file_without_a_step_key_fails(key):
    values = known_values()
    del values[key]
    with pytest.raises(BenchError):
        blocks.params_text(values, [], step=True)


def test_a_band_missing_from_the_hold_sweep_fails():
    values = known_values()
    del values["ring_hold"][7]
    with pytest.raises(BenchError):
        blocks.params_text(values, [])
