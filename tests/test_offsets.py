#------------------------------------------------------------------------------
# test_offsets.py  Detector input offsets and the detector benches
#------------------------------------------------------------------------------

import pathlib
import re
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import blocks  # noqa: E402
import lock_sampler  # noqa: E402
import offsets  # noqa: E402
import pfd  # noqa: E402
from deckrun import BenchError  # noqa: E402

DETECTOR_DECKS = ["pfd_tb", "lock_sampler_tb", "spur_tb"]


class FakeRunner:
    """Answers pfd_tb runs with fb landing at source + skew, plus an optional error."""

    def __init__(self, skew, error=0.0, folder="fake"):
        self.skew, self.error, self.folder, self.calls = skew, error, pathlib.Path(folder), []

    def run(self, name, params, extra="", expect_end=None, step=False):
        self.calls.append(dict(params))
        found = float(params["offset"]) + self.skew
        if not params.get("skew_run"):
            found += self.error
        return (f"input_offset_ps = {found * 1e12:.6e}\nreset_ps = 70\ncharge_fc = 1.5\nclean = 1\nfull = 1\n"
                f"{expect_end or ''}\n")


# Measured offsets

def test_input_offset_is_read_in_seconds():
    assert offsets.input_offset("input_offset_ps = 2.9303e+01\n") == pytest.approx(29.303e-12)
    assert offsets.input_offset("input_offset_ps = -1.5e+00\n") == pytest.approx(-1.5e-12)


@pytest.mark.parametrize("log", ["", "input_offset_ps = \n", "input_offset = 3\n", "input_offset_ps = nan\n"])
def test_a_missing_or_garbled_input_offset_fails(log):
    with pytest.raises(BenchError):
        offsets.input_offset(log)


def test_source_offset_takes_the_skew_off():
    # fb's path is 29.3 ps slower, so a 20 ps lag at the inputs needs the source 9.3 ps early
    assert offsets.source_offset(20e-12, 29.3e-12) == pytest.approx(-9.3e-12)
    assert offsets.source_offset(-20e-12, -4e-12) == pytest.approx(-16e-12)
    with pytest.raises(BenchError):
        offsets.source_offset(20e-12, float("nan"))


def test_a_run_that_misses_its_offset_fails():
    assert offsets.checked(20e-12, 20.6e-12) == pytest.approx(20.6e-12)
    with pytest.raises(BenchError):
        offsets.checked(20e-12, 22e-12)
    with pytest.raises(BenchError):
        offsets.checked(20e-12, -20e-12)
    with pytest.raises(BenchError):
        offsets.checked(0.0, float("nan"))


def test_skew_run_has_both_sources_in_phase_and_stops_short():
    runner = FakeRunner(29.3e-12)
    assert offsets.skew(runner, "pfd_tb", {"cycle": 0.075}, "pfd run finished") == pytest.approx(29.3e-12)
    assert runner.calls == [{"cycle": 0.075, "offset": 0, "skew_run": 1}]


# Detector figures

def test_slope_through_zero_uses_the_measured_ends():
    # 60 uA over ends that landed at -4.4 and +5.6 ps
    points = {-4.4e-12: -60e-6 * 4.4e-12, 5.6e-12: 60e-6 * 5.6e-12}
    assert pfd.slope_through_zero(points) == pytest.approx(60e-6)


@pytest.mark.parametrize("points", [{1e-12: 0.0, 5e-12: 1e-16}, {-5e-12: 0.0, -1e-12: 1e-16}])
def test_slope_on_one_side_of_zero_fails(points):
    with pytest.raises(BenchError):
        pfd.slope_through_zero(points)


def test_dead_zone_from_measured_ends():
    current = 100e-6
    # a 2 ps zone at ends of -4.6 and +5.4 ps leaves 2.6 and 3.4 ps of charge
    zone, ratio = blocks.dead_zone(current * 3.4e-12, -current * 2.6e-12, current, span=10e-12)
    assert zone == pytest.approx(2e-12)
    assert ratio == pytest.approx(0.6)
    zone, ratio = blocks.dead_zone(current * 5e-12, -current * 5e-12, current, span=8e-12)
    assert zone == 0.0 and ratio == pytest.approx(1.25)


def test_dead_zone_with_the_ends_swapped_fails():
    with pytest.raises(BenchError):
        blocks.dead_zone(100e-6 * 5e-12, -100e-6 * 5e-12, 100e-6, span=-10e-12)


def test_pfd_case_places_fb_by_one_skew_run():
    runner = FakeRunner(29.3e-12, error=0.4e-12, folder="placed")
    late = blocks.pfd_case(runner, 5e-12, 8, 0.35)
    early = blocks.pfd_case(runner, -5e-12, 8, 0.35)
    assert late["offset"] == pytest.approx(5.4e-12) and early["offset"] == pytest.approx(-4.6e-12)
    assert [call.get("skew_run") for call in runner.calls] == [1, None, None]
    assert float(runner.calls[1]["offset"]) == pytest.approx(-24.3e-12)


def test_pfd_case_that_lands_far_from_its_offset_fails():
    with pytest.raises(BenchError):
        blocks.pfd_case(FakeRunner(29.3e-12, error=3e-12, folder="far"), 20e-12, 8, 0.35)


def test_lock_window_keys_are_measured_offsets():
    class Window(FakeRunner):
        def run(self, name, params, extra="", expect_end=None, step=False):
            log = super().run(name, params, extra, expect_end, step)
            found = offsets.input_offset(log)
            return log.replace("clean = 1", f"clean = {int(abs(found) < 50e-12)}")

    # every run lands 0.5 ps late: 60.5 and -59.5 read unclean, then 40.75 and -39.25 clean
    verdicts = {}
    found = blocks.measure_lock(Window(29.3e-12, error=0.5e-12, folder="window"), verdicts, 8, 0.35)
    assert sorted(verdicts) == pytest.approx([-59.5e-12, -39.25e-12, 40.75e-12, 60.5e-12])
    assert [verdicts[offset] for offset in sorted(verdicts)] == [False, True, True, False]
    assert found["window"] == pytest.approx(39.25e-12)


def test_lock_verdicts_judge_the_aimed_offset():
    assert lock_sampler.verdict(20, 20.6e-12, 1, 1, 1)[0] is False
    assert lock_sampler.verdict(-100, -99.4e-12, 0, 1, 1)[0] is False
    assert lock_sampler.verdict(100, 100.6e-12, 1, 1, 1)[0] is True
    assert lock_sampler.verdict(-20, -19.4e-12, 0, 1, 1)[0] is True
    assert lock_sampler.verdict(0, 0.6e-12, 1, 0, 1)[0] is True
    assert lock_sampler.verdict(1000, 1000.6e-12, 0, 1, 0)[0] is True
    assert "(measured   +20.60)" in lock_sampler.verdict(20, 20.6e-12, 1, 1, 1)[1]


# Drive and load of the detector decks

def elements(name):
    text = re.sub(r"\n\+", " ", (BENCHES / f"{name}.sp").read_text())
    circuit = text.split("\n.control")[0]
    lines = [re.sub(r"\s+\$\s.*$", "", line).split() for line in circuit.split("\n")]
    return text, [words for words in lines if words and words[0][0].lower() in "virxcn"]


@pytest.mark.parametrize("name", DETECTOR_DECKS)
def test_no_ideal_source_drives_a_clock_or_the_bias(name):
    _, cards = elements(name)
    assert not [words for words in cards if words[0][0].lower() == "i"], f"{name} holds a current source"
    driven = {node.lower() for words in cards if words[0][0].lower() == "v" for node in words[1:3]}
    for net in ("ref_clk", "fb_cmos", "ref_p", "ref_n", "fb_p", "fb_n", "vbn_slow", "vbn_fast"):
        assert net not in driven, f"{name}: a source drives {net}"
    resistors = {(words[1], words[2]): words[3] for words in cards if words[0][0].lower() == "r"}
    assert resistors[("ref_src", "ref_clk")] == resistors[("fb_src", "fb_cmos")] == "{100*rscale}"
    pulses = [words for words in cards if words[0][0].lower() == "v" and "pulse(" in " ".join(words)]
    assert len(pulses) == 2 and all("20p 20p" in " ".join(words) for words in pulses)


@pytest.mark.parametrize("name", DETECTOR_DECKS)
def test_fb_comes_from_the_divider_output_latch_and_carries_the_criquad_load(name):
    text, cards = elements(name)
    instances = [words for words in cards if words[0][0].lower() == "x"]
    drivers = [words for words in instances if words[-3:] == ["scl_latch", "units=2", "runit=30k"]]
    assert len(drivers) == 1 and drivers[0][9:14] == ["fb_p", "fb_n", "vbn_slow", "vdd", "0"]
    cells = {[word for word in words[1:] if "=" not in word][-1] for words in instances
             if {"fb_p", "fb_n"} <= set(words)}
    assert cells == {"scl_latch", "pfd", "lock_sampler", "cml2cmos"}
    converter = [words for words in instances if "cml2cmos" in words]
    assert len(converter) == 1 and converter[0][1:4] == ["fb_p", "fb_n", "fb_clk"]
    assert converter[0][-2:] == ["nfin=6", "tau=20n"]
    assert any(words[1] == "fb_clk" and words[-1] == "BUFx4_ASAP7_75t_R" for words in instances)
    assert re.search(r"(?m)^\.include kit_loads\.sp$", text)
    bias = [words for words in instances if words[-1] == "cgm_bias"]
    assert len(bias) == 1 and bias[0][3] == "vbn_slow"


@pytest.mark.parametrize("name", DETECTOR_DECKS)
def test_detector_decks_measure_the_offset_at_the_inputs(name):
    text, _ = elements(name)
    assert "let refd = v(ref_p)-v(ref_n)" in text and "let fbd = v(fb_p)-v(fb_n)" in text
    assert "let input_offset_ps = (fb_cross-ref_cross)*1e12" in text
    assert re.search(r"(?m)^\.param .*skew_run=0", text)
