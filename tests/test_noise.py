#------------------------------------------------------------------------------
# test_noise.py  Impulse sensitivity, phase noise algebra and inputs
#------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import deckrun  # noqa: E402
import noise  # noqa: E402
import plot_noise  # noqa: E402
from deckrun import BenchError  # noqa: E402

PERIOD = 250e-12
SWING = 0.27
NODE_C = 170e-15
PEAK = 6e12                  # rad/C, near the measured ring


#------------------------------------------------------------------------------
# Synthetic ring
#------------------------------------------------------------------------------

def true_sensitivity(phase):
    """A known, lopsided sensitivity so that a shift or a sign error shows."""
    return PEAK * (np.cos(2 * math.pi * phase) + 0.3 * np.sin(4 * math.pi * phase))


def ring_waves(stop, plan=(), drift=2e-5, step=0.25e-12):
    """Eight stage outputs of an ideal ring with a slow drift and kicked phase.

    Every kick moves the phase by true_sensitivity times its charge, counted
    at the kick's phase, and puts a decaying bump of charge/NODE_C on p1.
    """
    times = np.arange(0, stop, step)
    phase = times / PERIOD * (1 + drift * times / stop)
    bump = np.zeros_like(times)
    for centre, charge, _ in plan:
        kicked = np.interp(centre, times, phase)
        advance = true_sensitivity(kicked % 1.0) * charge / (2 * math.pi)
        phase = phase + np.where(times > centre, advance, 0.0)
        start = centre - noise.KICK_RAMP - noise.KICK_FLAT / 2
        ramp = np.clip((times - start) / (2 * noise.KICK_RAMP + noise.KICK_FLAT), 0, 1)
        bump += charge / NODE_C * ramp * np.exp(-np.clip(times - centre, 0, None) / 30e-12)
    waves = {"time": times}
    for stage in range(1, 5):
        angle = 2 * math.pi * (phase - (stage - 1) / 8)
        waves[f"v(p{stage})"] = 0.52 + SWING / 2 * np.sin(angle)
        waves[f"v(n{stage})"] = 0.52 - SWING / 2 * np.sin(angle)
    waves["v(p1)"] = waves["v(p1)"] + bump
    for name in ("v(vbn_fast)", "v(xring.av)", "v(xring.bx)", "v(xring.slow)", "v(xring.low3)"):
        waves[name] = np.full_like(times, 0.3)
    return waves


def plan_for(settle):
    _, period, rising = noise.cycle_points(settle, noise.KICKS)
    return noise.kick_plan(rising[-1] + period, noise.crossing_predictor(rising))


@pytest.fixture(scope="module")
def kicked():
    settle = ring_waves(noise.SETTLE_S + 0.3e-9)
    plan = plan_for(settle)
    waves = ring_waves(plan[-1][0] + 3.5 * PERIOD, plan)
    return plan, noise.isf_analyse(settle, waves, plan)


#------------------------------------------------------------------------------
# Impulse sensitivity from kicks
#------------------------------------------------------------------------------

def test_kick_plan_lands_on_the_grid_with_gaps():
    plan = noise.kick_plan(1e-9, lambda n: 0.9e-9 + n * PERIOD)
    phases = [((centre - 0.9e-9) / PERIOD) % 1 for centre, _, _ in plan]
    indices = [index for _, _, index in plan]
    assert [round(phase * noise.KICKS) % noise.KICKS for phase in phases] == indices
    gaps = np.diff([centre for centre, _, _ in plan]) / PERIOD
    assert gaps.min() >= noise.GAP_CYCLES - 1e-9 and gaps.max() < noise.GAP_CYCLES + 1
    assert sum(1 for _, charge, _ in plan if charge == noise.KICK_CHARGE / 2) == len(noise.CHECK_PHASES)


def test_crossings_are_predicted_through_a_settling_period():
    periods = 250e-12 + 2e-12 * 0.8 ** np.arange(40) * -1
    rising = np.concatenate([[0.0], np.cumsum(periods)])
    predict = noise.crossing_predictor(rising[:10])
    assert predict(0) == rising[9]
    assert predict(30) == pytest.approx(rising[39], abs=0.01 * 250e-12)
    steady = noise.crossing_predictor(np.arange(8) * PERIOD)
    assert steady(5) == pytest.approx(12 * PERIOD)


def test_sensitivity_of_a_synthetic_ring_is_recovered(kicked):
    _, found = kicked
    grid = np.arange(len(found["sensitivity"])) / len(found["sensitivity"])
    expected = true_sensitivity(grid)
    assert np.max(np.abs(found["sensitivity"] - expected)) < 0.03 * PEAK


def test_a_kick_that_delays_the_crossing_has_negative_sensitivity():
    steps = noise.sensitivity_from_steps([1e-13, -1e-13], [1e-15, 1e-15], PERIOD)
    assert steps[0] < 0 < steps[1]
    assert steps[1] == pytest.approx(2 * math.pi * 1e-13 / PERIOD / 1e-15)


def test_half_charge_gives_the_same_sensitivity(kicked):
    _, found = kicked
    assert found["mismatch"] < 0.03


def test_node_capacitance_from_the_kick_step(kicked):
    _, found = kicked
    assert found["node_c"] == pytest.approx(NODE_C, rel=0.1)
    assert found["swing"] == pytest.approx(SWING, rel=0.02)


def test_phase_steps_need_crossings_after_each_kick():
    times = np.arange(20) * PERIOD
    with pytest.raises(BenchError):
        noise.fit_phase_steps([times] * 8, [(times[-1] + PERIOD, times[-1] + 1.1 * PERIOD)], PERIOD)


def test_partner_output_is_half_a_cycle_on():
    values = np.arange(8.0)
    assert list(noise.shifted_half_cycle(values)) == [4, 5, 6, 7, 0, 1, 2, 3]
    with pytest.raises(BenchError):
        noise.shifted_half_cycle(np.arange(7.0))


#------------------------------------------------------------------------------
# Phase noise algebra
#------------------------------------------------------------------------------

def test_white_and_flicker_coefficients_by_hand():
    g = np.array([2e12, -1e12, 3e12, 0.0])
    white = np.array([1e-22, 2e-22, 4e-22, 8e-22])
    flicker = np.array([4e-16, 1e-16, 9e-16, 0.0])
    a, b = noise.sphi_coefficients(g, white, flicker)
    assert a == pytest.approx((4e2 + 2e2 + 36e2) / 4 / (2 * math.pi) ** 2)
    assert b == pytest.approx(((4e4 - 1e4 + 9e4) / 4) ** 2 / (2 * math.pi) ** 2)


def test_steered_flicker_adds_only_with_its_sign():
    g = np.array([1e12, 1e12, -1e12, -1e12])
    flicker = np.full(4, 1e-16)
    _, unsigned = noise.sphi_coefficients(g, np.zeros(4), flicker)
    _, signed = noise.sphi_coefficients(g, np.zeros(4), flicker, sign=[1, 1, -1, -1])
    assert unsigned == 0
    assert signed == pytest.approx((1e12 * 1e-8) ** 2 / (2 * math.pi) ** 2)


def test_white_coefficient_matches_a_phase_random_walk():
    """Phase driven by g(theta) times white current spreads as 2 pi^2 A t."""
    rng = np.random.default_rng(5)
    points, cycles, runs = 32, 400, 400
    step = PERIOD / points
    g = true_sensitivity(np.arange(points) / points)
    density = 4e-22
    a, _ = noise.sphi_coefficients(g, np.full(points, density), np.zeros(points))
    current = rng.standard_normal((runs, cycles * points)) * math.sqrt(density / (2 * step))
    phase = (current * np.tile(g, cycles)).sum(axis=1) * step
    assert np.var(phase) == pytest.approx(2 * math.pi ** 2 * a * cycles * PERIOD, rel=0.15)


def test_l_and_sphi_differ_by_a_factor_of_two():
    assert noise.l_from_sphi(2e-8) == pytest.approx(-80.0)
    assert noise.sphi_from_l(-80.0) == pytest.approx(2e-8)
    assert noise.l_from_sphi(noise.sphi_from_l(-91.3)) == pytest.approx(-91.3)
    with pytest.raises(BenchError):
        noise.l_from_sphi(0.0)


def test_flicker_split_of_a_known_density():
    frequencies = np.array(noise.NOISE_FREQUENCIES)
    white, flicker = noise.flicker_split(frequencies, 3e-22 + 2e-16 / frequencies)
    assert white == pytest.approx(3e-22, rel=1e-3)
    assert flicker == pytest.approx(2e-16, rel=1e-3)


def test_sphi_at_an_offset():
    assert noise.sphi_at(1e3, 1e9, 1e6) == pytest.approx(1e-9 + 1e-9)


#------------------------------------------------------------------------------
# Band choice
#------------------------------------------------------------------------------

RING = {"v": [0.2, 0.35, 0.5], "hold_v": 0.35,
        "hold": {11: 2.95e9, 12: 3.05e9, 20: 3.9e9, 21: 4.03e9},
        "curves": {11: [2.8e9, 2.95e9, 3.1e9], 12: [2.9e9, 3.05e9, 3.2e9], 20: [3.75e9, 3.9e9, 4.05e9],
                   21: [3.85e9, 4.03e9, 4.2e9]}}


def test_ring_point_picks_the_nearest_band_and_its_lock_voltage():
    band, vctrl = noise.ring_point(RING, 4.0e9)
    assert band == 21
    assert vctrl == pytest.approx(0.2 + 0.15 * (4.0e9 - 3.85e9) / 0.18e9)
    assert noise.ring_point(RING, 3.0e9)[0] == 11


@pytest.mark.parametrize("noisier", [16, 12])
def test_the_worse_band_sets_the_row(monkeypatch, noisier):
    def estimate(runner, band, vctrl):
        a = 3e5 if (band == 21) == (noisier == 16) else 1e5
        return dict(a=a, b=1e10, gamma_rms=0.4, gamma_dc=0.01)
    monkeypatch.setattr(noise, "ring_estimate", estimate)
    monkeypatch.setattr(noise, "report", lambda *args: None)
    monkeypatch.setattr(noise, "pump_noise", lambda *args: dict(white=4e-22, corner=1e5, cpu=0.0))
    monkeypatch.setattr(noise, "ref_noise", lambda *args: dict(jitter=1e-13, floor=3e-16, cpu=0.0))
    lines = noise.measure(None, {}, {**RING, "trims": {(21, 16): 6, (11, 12): 5}})
    assert lines["ring_noise_band"] == ("21" if noisier == 16 else "11")
    assert lines["ring_sphi"].split()[0] == "3.0000e+05"


class PumpNoiseRunner:
    """Answers pump_noise_tb with a flat shot noise 2qI of 10 uA per trim step, and ref_noise_tb."""

    def __init__(self, scale=1.0):
        self.scale, self.calls = scale, []

    def run(self, name, params, extra="", expect_end=None, step=False):
        self.calls.append((name, dict(params)))
        if name == "ref_noise_tb":
            return f"ref_noise_v2 = 1e-6\nref_slope_v_per_s = 1e10\n{expect_end}\n"
        white = 2 * 1.602e-19 * 10e-6 * (params["trim"] + 1) * self.scale
        spectrum = " ".join([f"{white:.6e}"] * len(noise.PUMP_FREQUENCIES))
        return f"pump_noise {spectrum}\npump_dc 1e-5\n{expect_end}\n"


def test_pump_noise_is_taken_at_the_trims_of_the_loop_points():
    runner = PumpNoiseRunner()
    ring = {"trims": {(21, 16): 6, (22, 16): 6, (11, 12): 5}}
    pump, trim = noise.pump_at_trims(runner, ring, [(16, 21), (12, 11)], 0.4)
    assert trim == 6
    assert pump["white"] == pytest.approx(2 * 1.602e-19 * 70e-6, rel=1e-3)
    assert sorted(params["trim"] for _, params in runner.calls) == [5, 6]
    assert all(params["vout"] == 0.4 for _, params in runner.calls)


@pytest.mark.parametrize("trims", [{}, {(21, 16): 6}, {(21, 12): 5, (11, 16): 6}])
def test_a_noise_point_without_a_trim_fails(trims):
    with pytest.raises(BenchError):
        noise.pump_at_trims(PumpNoiseRunner(), {"trims": trims}, [(16, 21), (12, 11)], 0.4)
    with pytest.raises(BenchError):
        noise.pump_at_trims(PumpNoiseRunner(), {}, [(16, 21)], 0.4)


def test_reference_floor_from_the_edge_jitter():
    # 1 mV rms over 10 V/ns is 100 fs; (2 pi 250 MHz)^2 * 2 * (100 fs)^2 / 250 MHz
    found = noise.ref_noise(PumpNoiseRunner(), 250e6)
    assert found["jitter"] == pytest.approx(1e-13)
    assert found["floor"] == pytest.approx(1.9739e-16, rel=1e-4)


@pytest.mark.parametrize("log", ["ref_noise_v2 = 1e-6\n", "ref_slope_v_per_s = 1e10\n",
                                 "ref_noise_v2 = 0\nref_slope_v_per_s = 1e10\n"])
def test_a_missing_or_empty_reference_run_fails(log):
    class Runner:
        def run(self, name, params, extra="", expect_end=None, step=False):
            return log + f"{expect_end}\n"
    with pytest.raises(BenchError):
        noise.ref_noise(Runner(), 250e6)


#------------------------------------------------------------------------------
# Deck pieces and bad inputs
#------------------------------------------------------------------------------

def small_ring(line="av", fast="vbn_fast", stray=False):
    """ring_vco text with the tuning block and four bare stages, one tail line renamed at will."""
    body = [f"Nv pv vctrl sv vss nmos_slvt l=60n nfin=96", "Rv sv vss 8k", "Npv pv pv vdd vdd pmos_slvt l=100n nfin=80",
            f"Npa {line} pv vdd vdd pmos_slvt l=100n nfin=80", f"Nad {line} {line} vss vss nmos_lvt l=40n nfin=4",
            f"Nbs bx {line} vss vss nmos_lvt l=40n nfin=4", f"Nfx fc {fast} vss vss nmos_lvt l=40n nfin=5",
            f"Nfc pf {fast} fc vss nmos_slvt l=20n nfin=40", "Npf pf pf vdd vdd pmos_lvt l=100n nfin=40",
            "Npb bx pf vdd vdd pmos_lvt l=100n nfin=40", "Nbd bx bx vss vss nmos_lvt l=40n nfin=4",
            "Cwt3 av vss {cwire}"]
    for stage in range(1, 5):
        before = 4 if stage == 1 else stage - 1
        first, second = (f"n{before}", f"p{before}") if stage == 1 else (f"p{before}", f"n{before}")
        body += [f"Rl{stage}p vdd p{stage} 255", f"Rl{stage}n vdd n{stage} 255",
                 f"N{stage}a n{stage} {first} t{stage} vss nmos_slvt l=20n nfin=320",
                 f"N{stage}b p{stage} {second} t{stage} vss nmos_slvt l=20n nfin=320",
                 f"N{stage}t t{stage} {fast} vss vss nmos_slvt l=40n nfin=69",
                 f"N{stage}u t{stage} {line} vss vss nmos_lvt l=40n nfin=55",
                 f"N{stage}xa n{stage} p{stage} x{stage} vss nmos_slvt l=20n nfin=48",
                 f"N{stage}xb p{stage} n{stage} x{stage} vss nmos_slvt l=20n nfin=48",
                 f"N{stage}xt x{stage} bx vss vss nmos_lvt l=40n nfin=21  $ tail of the cross pair"]
    if stray:
        body.append("N1s t1 spare x1 vss nmos_lvt l=40n nfin=4")
    ports = "vctrl band4 band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 p4 n4 vbn_fast vdd vss"
    return "\n".join([f".subckt ring_vco {ports}", *body, ".ends ring_vco"])


def test_lines_and_tails_of_a_small_ring():
    text = small_ring()
    assert noise.stage_lines(text) == ["vbn_fast", "av", "bx"]
    assert noise.tuning_lines(text) == ["av", "bx"]
    cut = noise.stage_subcircuit(text)
    assert cut.splitlines()[0].split()[-5:] == ["vbn_fast", "av", "bx", "vdd", "vss"]
    names = {line.split()[0].lower() for line in cut.splitlines()[1:-1]}
    assert names == {"rl1p", "rl1n", "n1a", "n1b", "n1t", "n1u", "n1xa", "n1xb", "n1xt"}
    roles = noise.stage_devices(cut, noise.stage_lines(text))
    assert roles["tails"] == {"n1t": ("n1b", "n1a"), "n1u": ("n1b", "n1a"), "n1xt": ("n1xb", "n1xa")}
    assert roles["cross"] == ["n1xa", "n1xb"]
    assert noise.line_vector("av", text) == "v(xring.av)" and noise.line_vector("vbn_fast", text) == "v(vbn_fast)"


def test_tuning_cut_of_a_small_ring_drives_both_lines():
    text = noise.tuning_subcircuit(small_ring())
    assert text.splitlines()[0] == ".subckt ring_tuning vctrl av bx vbn_fast vdd vss"
    names = {line.split()[0].lower() for line in text.splitlines()[1:-1]}
    assert names == {"nv", "rv", "npv", "npa", "nad", "nbs", "nfx", "nfc", "npf", "npb", "nbd", "cwt3"}


def test_a_renamed_line_is_found_from_the_tails():
    text = small_ring(line="vtune")
    assert noise.stage_lines(text) == ["vbn_fast", "vtune", "bx"]
    assert "vtune" in noise.tuning_subcircuit(text).splitlines()[0].split()


def test_a_ring_without_a_vbn_fast_tail_or_with_a_stray_node_fails():
    with pytest.raises(BenchError):
        noise.stage_lines(small_ring(fast="vslowbias"))
    with pytest.raises(BenchError, match="spare"):
        noise.stage_subcircuit(small_ring(stray=True))


def test_stage_cut_holds_one_stage_only():
    text = noise.ring_vco_text()
    cut = noise.stage_subcircuit(text)
    names = {line.split()[0].lower() for line in cut.splitlines()[1:-1]}
    assert {"n1a", "n1b", "n1t", "n1u", "n1xa", "n1xb", "n1xt", "rl1p", "rl1n"} <= names
    assert not any(name.startswith(("n2", "n3", "n4", "nv", "npa", "nbs", "nfx")) for name in names)
    roles = noise.stage_devices(cut, noise.stage_lines(text))
    assert roles["tails"]["n1t"] == ("n1b", "n1a")
    assert roles["gates"]["n1u"] == "av" and roles["gates"]["n1xt"] == "bx"


def test_tuning_cut_holds_the_voltage_to_current_branch():
    text = noise.tuning_subcircuit(noise.ring_vco_text())
    names = {line.split()[0].lower() for line in text.splitlines()[1:-1]}
    assert {"nv", "rv", "npa", "nad", "nbs", "nfx", "npb", "nbd"} <= names
    assert not any(name.endswith(("xt", "u")) for name in names)


#------------------------------------------------------------------------------
# Bias line slopes and noise
#------------------------------------------------------------------------------

SLOPES = {"vbn_fast": 9e9, "av": 14e9, "bx": -6e9}
COUPLING = {"vbn_fast": {"bx": 0.3}, "av": {"bx": -0.8}, "bx": {}}


def line_ring(lines, raised):
    """Waves of a ring whose frequency follows the lines with SLOPES; raised is {line: volts pushed}."""
    volts = {"vbn_fast": 0.35, "av": 0.3, "bx": 0.32}
    for line, push in raised.items():
        volts[line] += push
        for other, gain in COUPLING[line].items():
            volts[other] += gain * push
    frequency = 4e9 + sum(SLOPES[line] * (volts[line] - value) for line, value in
                          {"vbn_fast": 0.35, "av": 0.3, "bx": 0.32}.items())
    times = np.arange(0, noise.SETTLE_S + 0.3e-9, 0.25e-12)
    waves = {"time": times}
    for stage in range(1, 5):
        angle = 2 * math.pi * (frequency * times - (stage - 1) / 8)
        waves[f"v(p{stage})"] = 0.52 + 0.1 * np.sin(angle)
        waves[f"v(n{stage})"] = 0.52 - 0.1 * np.sin(angle)
    for line in lines:
        waves[noise.line_vector(line, small_ring())] = np.full_like(times, volts[line])
    return waves


def line_isf(impedances):
    return {"period": PERIOD, "plan": [(1.2e-9, noise.KICK_CHARGE, 0)], "kicked": line_ring(impedances, {}),
            "state": {"ic": {"p1": 0.6}}}


def test_line_slopes_are_separated_from_coupled_moves(monkeypatch):
    impedances = {"vbn_fast": 1.5e6, "av": 3.5e3, "bx": 3.5e3}
    monkeypatch.setattr(noise, "ring_vco_text", small_ring)

    def run(runner, band, vctrl, stop, extra="", state=None):
        assert state == {"ic": {"p1": 0.6}}
        node, current = extra.split()[2], float(extra.split()[3])
        line = node.replace("xring.", "")
        return line_ring(impedances, {line: current * impedances[line]})
    monkeypatch.setattr(noise, "ring_run", run)
    slopes, moves, _ = noise.line_slopes(None, 20, 0.36, line_isf(impedances), impedances)
    for line, slope in SLOPES.items():
        assert slopes[line] == pytest.approx(slope, rel=0.02)
    assert moves[1][2] == pytest.approx(-0.8 * noise.LINE_TEST_V, rel=1e-3)


def test_a_line_that_does_not_move_fails(monkeypatch):
    impedances = {"vbn_fast": 1.5e6, "av": 3.5e3, "bx": 3.5e3}
    monkeypatch.setattr(noise, "ring_vco_text", small_ring)
    monkeypatch.setattr(noise, "ring_run", lambda *args: line_ring(impedances, {}))
    with pytest.raises(BenchError):
        noise.line_slopes(None, 20, 0.36, line_isf(impedances), impedances)


def test_a_kick_inside_the_slope_window_fails(monkeypatch):
    impedances = {"vbn_fast": 1.5e6, "av": 3.5e3, "bx": 3.5e3}
    monkeypatch.setattr(noise, "ring_vco_text", small_ring)
    isf = line_isf(impedances)
    isf["plan"] = [(noise.SLOPE_WINDOW[1] * PERIOD - 2e-12, noise.KICK_CHARGE, 0)]
    with pytest.raises(BenchError):
        noise.line_slopes(None, 20, 0.36, isf, impedances)


def test_frequency_from_every_stage_in_a_short_window():
    waves = line_ring(["vbn_fast"], {})
    expected = 4e9
    assert noise.frequency_in(waves, 0.3e-9, 1.0e-9) == pytest.approx(expected, rel=1e-4)
    faster = line_ring(["vbn_fast"], {"vbn_fast": 0.01})
    assert noise.frequency_in(faster, 0.3e-9, 1.0e-9) == pytest.approx(expected + 0.072e9, rel=1e-4)
    with pytest.raises(BenchError):
        noise.frequency_in(waves, 0.3e-9, 0.35e-9)


#------------------------------------------------------------------------------
# Restart from the settling run
#------------------------------------------------------------------------------

def test_restart_state_holds_ring_nodes_and_guesses_bias_nodes():
    times = np.arange(3.0)
    waves = {"time": times, "v(p1)": times + 0.1, "v(n1)": times + 0.2, "v(xring.slow)": times,
             "v(xring.av)": times + 0.3, "v(n.xring.n1t#di)": times, "v(xbias.nb)": times + 0.4, "i(vring)": times,
             "v(vbn_fast)": times + 0.5, "v(vdd_ring)": times}
    state = noise.restart_state(waves, {"xring.av", "vbn_fast"}, {"vdd_ring"})
    assert state["ic"] == {"p1": 2.1, "n1": 2.2, "xring.slow": 2.0}
    assert state["nodeset"] == {"xring.av": 2.3, "xbias.nb": 2.4, "vbn_fast": 2.5}
    with pytest.raises(BenchError):
        noise.restart_state({"time": times, "v(xring.slow)": times, "v(vbn_fast)": times}, set(), set())


def test_restart_leaves_bias_lines_and_sources_to_the_operating_point():
    bias, driven = noise.bias_nodes(), deckrun.driven_nodes("ring_isf_tb")
    assert {"vbn_fast", "xring.av", "xring.bx"} <= bias
    assert {"vctrl", "vdd_ring", "band0", "en"} <= driven
    assert not {"p1", "n1", "p4", "xring.slow", "xring.low3", "vctrl"} & bias
    assert not {"p1", "n1", "vbn_fast"} & driven


def test_kicked_run_restarts_from_the_settled_state(monkeypatch):
    settle = ring_waves(noise.SETTLE_S + 0.3e-9)
    calls = []

    def run(runner, band, vctrl, stop, extra="", state=None, everything=False):
        calls.append(dict(stop=stop, extra=extra, state=state, everything=everything))
        return settle
    monkeypatch.setattr(noise, "ring_run", run)
    monkeypatch.setattr(noise, "isf_analyse", lambda settled, waves, plan: {"plan": plan})
    found = noise.isf_measure(None, 22, 0.33)
    assert calls[0]["everything"] and calls[0]["state"] is None
    assert calls[1]["state"]["ic"]["p1"] == pytest.approx(settle["v(p1)"][-1])
    assert "vbn_fast" in calls[1]["state"]["nodeset"]
    first, last = found["plan"][0][0], found["plan"][-1][0]
    assert noise.LEAD_CYCLES * PERIOD * 0.99 < first < (noise.LEAD_CYCLES + 1) * PERIOD
    assert calls[1]["stop"] == pytest.approx(last + noise.TAIL_CYCLES * PERIOD, rel=1e-3)
    assert f"{first - noise.KICK_RAMP - noise.KICK_FLAT / 2:.9e}" in calls[1]["extra"]


def test_restarted_deck_drops_its_own_initial_condition(monkeypatch, tmp_path):
    decks = {}

    def run(folder, name, text, expect_end=None):
        decks["text"] = text
        raise BenchError("stop here")
    monkeypatch.setattr(deckrun, "run_ngspice", run)
    runner = deckrun.Runner(tmp_path, dict(deckrun.CORNERS["tt"]))
    with pytest.raises(BenchError):
        noise.ring_run(runner, 22, 0.33, 1e-9, state={"ic": {"p1": 0.61, "xring.slow": -0.002},
                                                      "nodeset": {"vbn_fast": 0.43}})
    lines = decks["text"].lower().splitlines()
    assert [line for line in lines if line.startswith(".ic")] == [".ic v(p1)=0.61 v(xring.slow)=-0.002"]
    assert [line for line in lines if line.startswith(".nodeset")] == [".nodeset v(vbn_fast)=0.43"]


def noise_plot(scale_bias=1.0, missing=False, stranger=False):
    frequencies = np.array(noise.NOISE_FREQUENCIES)
    bias = 1e-10 * (2e-9 + 1e-3 / frequencies) * scale_bias
    tuning = 1e-10 * (4e-9 + 3e-3 / frequencies)
    spectra = {"frequency": frequencies, "onoise_spectrum": np.sqrt(bias + tuning)}
    spectra["onoise_n.xbias.nd1"] = np.sqrt(bias)
    spectra["onoise_n.xbias.nd1_1overf"] = np.sqrt(0.9 * bias)
    spectra["onoise_n.xbias.nd1_id"] = np.sqrt(0.1 * bias)
    spectra["onoise_n.xtune.nv"] = np.sqrt(tuning / 2)
    spectra["onoise_r.xtune.rv"] = np.sqrt(tuning / 2)
    if missing:
        del spectra["onoise_r.xtune.rv"]
    if stranger:
        spectra["onoise_n.xring.n1a"] = np.sqrt(bias)
    return spectra


def test_line_noise_is_split_by_block_and_counted_once():
    found = noise.line_groups(noise_plot())
    assert found["total"][1] == pytest.approx(4e-3 * 1e-10 * 1e18, rel=0.02)
    assert found["bias"][1] == pytest.approx(1e-3 * 1e-10 * 1e18, rel=0.02)
    assert found["tuning"][1] == pytest.approx(3e-3 * 1e-10 * 1e18, rel=0.02)
    assert found["tuning"][0] == pytest.approx(4e-9 * 1e-10 * 1e18, rel=0.05)


@pytest.mark.parametrize("kind", ["missing", "stranger"])
def test_line_noise_that_does_not_add_up_fails(kind):
    with pytest.raises(BenchError):
        noise.line_groups(noise_plot(**{kind: True}))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError):
        noise.read_raw(tmp_path / "none.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\nBinary:\n" + b"\0" * 16)
    with pytest.raises(BenchError):
        noise.read_raw(path)
    path.write_bytes(b"no header at all")
    with pytest.raises(BenchError):
        noise.read_raw(path)


def test_noise_grids_of_unequal_length_fail():
    with pytest.raises(BenchError):
        noise.sphi_coefficients(np.ones(4), np.ones(3), np.ones(4))
    with pytest.raises(BenchError):
        noise.sphi_coefficients(np.ones(4), -np.ones(4), np.ones(4))
    with pytest.raises(BenchError):
        noise.sphi_coefficients(np.array([1, np.nan, 1, 1]), np.ones(4), np.ones(4))


def test_a_missing_stage_point_fails():
    log = "stage_flicker 0 n1t 1e-21\nstage_flicker 1 n1t 2e-21\n"
    assert list(noise.read_table(log, "stage_flicker", ["n1t"], 2)["n1t"]) == [1e-21, 2e-21]
    with pytest.raises(BenchError):
        noise.read_table(log, "stage_flicker", ["n1t"], 3)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("ref_hz 250e6\nhold_v 0.35\nring_v 0.2 0.5\nring_hold 21 4.0e9\nring_curve 21 3.9e9 4.1e9\n")
    ring, ref_hz = noise.ring_from_params(path)
    assert ring["curves"][21] == [3.9e9, 4.1e9] and ref_hz == 250e6
    path.write_text("ref_hz 250e6\nring_v 0.2 0.5\nring_hold 21 fast\n")
    with pytest.raises(BenchError):
        noise.ring_from_params(path)
    path.write_text("ref_hz 250e6\nring_v 0.2 0.5\n")
    with pytest.raises(BenchError):
        noise.ring_from_params(path)


#------------------------------------------------------------------------------
# Phase noise plot
#------------------------------------------------------------------------------


def write_table(path, rows):
    path.write_text(",".join(plot_noise.COLUMNS) + "\n" + "\n".join(",".join(map(str, row)) for row in rows) + "\n")


def test_plot_of_a_table_stays_small(tmp_path):
    table = tmp_path / "sphi.csv"
    write_table(table, [[f, 1e5 / f ** 2, 1e-13, 1e-14, 1e-14, 1e5 / f ** 2 + 1.2e-13]
                        for f in np.logspace(3, 9, 61)])
    found = plot_noise.read_table(plot_noise.find_table(tmp_path))
    assert found["ring"][0] == pytest.approx(1e-1)
    size = plot_noise.plot(found, "test", "Run: test", tmp_path / "out.png")
    assert 0 < size < plot_noise.SIZE_LIMIT


@pytest.mark.parametrize("rows", [
    [[1e4, 1, 1, 1, 1, 4], [1e3, 1, 1, 1, 1, 4]],
    [[1e4, 1, 1, 1, 1, 4], [1e5, 1, "x", 1, 1, 4]],
    [[1e4, 1, 1, 1, 1, 4], [1e5, 1, 1, 1, 4]],
    [[1e4, -1, 1, 1, 1, 4], [1e5, 1, 1, 1, 1, 4]],
])
def test_garbled_tables_fail(tmp_path, rows):
    table = tmp_path / "sphi.csv"
    write_table(table, rows)
    with pytest.raises(plot_noise.PlotError):
        plot_noise.read_table(table)


def test_a_folder_without_a_table_fails(tmp_path):
    (tmp_path / "cold_starts.csv").write_text("n,ring_scale\n16,1\n")
    with pytest.raises(plot_noise.PlotError):
        plot_noise.find_table(tmp_path)


def test_unshaped_sources_refer_to_the_carrier(tmp_path):
    path = tmp_path / "params.txt"
    lines = ["corner tt", "hold_v 0.35", "pump_v 0.2 0.5", "ring_sphi 1e5 0", "pump_noise 4e-22 0", "ref_sphi 1e-16",
             "ref_hz 250e6", "pfd_reset_s 8e-11"]
    lines += [f"pump_up {code} 1e-4 1e-4" for code in range(16)]
    path.write_text("\n".join(lines) + "\n")
    table = plot_noise.unshaped_sources(plot_noise.read_params(path))
    first = table["frequency_hz"][0]
    assert table["ring"][0] == pytest.approx(1e5 / first ** 2)
    assert table["ref"][0] == pytest.approx(256e-16)
    assert table["pump"][0] == pytest.approx(0.02 * 4e-22 * (2 * math.pi / 1e-4) ** 2 * 256)
    path.write_text("corner tt\nhold_v 0.35\n")
    with pytest.raises(plot_noise.PlotError):
        plot_noise.unshaped_sources(plot_noise.read_params(path))


def test_pump_noise_reads_the_spectrum_after_operating_points(tmp_path):
    """The pump noise control runs two operating points first; its plot choice must find the spectrum.

    A 1k/1k divider driven by a source of no noise has an output density of
    sqrt(4kT * 500 ohm), which the selected plot must give, not the integral.
    """
    control = [line for line in noise.pump_noise.__code__.co_consts if isinstance(line, str)]
    assert "setplot previous" in control and "setplot noise1" not in control
    deck = ["divider", "v1 a 0 dc 1 ac 1", "r1 a b 1k", "r2 b 0 1k", ".control", "op", "op",
            "noise v(b) v1 dec 1 1e3 1e4", "setplot previous", "let s = onoise_spectrum[0]",
            'echo "density $&s"', ".endc", ".end"]
    log = deckrun.run_ngspice(tmp_path, "divider", "\n".join(deck))
    density = float(log.split("density ")[1].split()[0])
    assert density == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 500), rel=0.01)
