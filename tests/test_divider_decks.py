#------------------------------------------------------------------------------
# test_divider_decks.py  Bias, drive and loads of the divider decks
#------------------------------------------------------------------------------

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import deckrun  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
DECKS   = ["divider_tb", "divider_fmax_tb", "prescaler_tb", "cmos2scl_tb"]
FB_LOAD = ["divider_tb", "divider_fmax_tb"]


def elements(name):
    """Element words of a deck, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", (BENCHES / f"{name}.sp").read_text())
    text = text.split("\n.control", 1)[0]
    lines = [re.sub(r"\s+\$\s.*$", "", line).strip() for line in text.split("\n")]
    return [line.split() for line in lines if line and line[0] not in "*."]


def instances(name, cell):
    return [words for words in elements(name) if words[0][0] in "xX"
            and [word for word in words[1:] if "=" not in word][-1].lower() == cell.lower()]


def resistors_into(name, node):
    return [words for words in elements(name) if words[0][0] in "rR" and node in (words[1], words[2])]


def driven(name):
    return {words[1] for words in elements(name) if words[0][0] in "vV"}


# Bias

@pytest.mark.parametrize("name", DECKS)
def test_every_deck_biases_from_cgm_bias(name):
    assert len(instances(name, "cgm_bias")) == 1
    kinds = {words[0][0].lower() for words in elements(name)}
    assert not kinds & {"i", "b", "e", "g", "f", "h", "s", "w", "a"}


@pytest.mark.parametrize("name", DECKS)
def test_no_diode_stands_in_for_a_bias(name):
    assert not [words for words in elements(name) if words[0][0] in "nN"]


# Drive

@pytest.mark.parametrize("name", ["divider_tb", "prescaler_tb", "cmos2scl_tb"])
def test_the_clock_stands_in_for_ring_stage_2(name):
    sources = {words[1]: " ".join(words[3:]) for words in elements(name) if words[0][0] in "vV"}
    assert sources["in_s"].startswith("sin({vdd-swing/2} {swing/2}")
    assert sources["in_sn"].startswith("sin({vdd-swing/2} {-swing/2}")
    feeds = [words for words in elements(name) if words[0][0] in "rR" and words[1] in ("in_s", "in_sn")]
    assert feeds and all(words[3] == "{255*rscale}" for words in feeds)
    assert re.search(r"(?m)^\.param swing=0\.25\b", (BENCHES / f"{name}.sp").read_text())


@pytest.mark.parametrize("net", ["m_sel", "s1", "s0", "div_clr", "en"])
def test_logic_inputs_come_through_100_ohm(net):
    feeds = resistors_into("divider_tb", net)
    assert len(feeds) == 1 and feeds[0][3] == "100"
    source = [node for node in feeds[0][1:3] if node != net][0]
    assert source in driven("divider_tb")
    assert net not in driven("divider_tb")


def test_clear_edges_take_20_ps():
    clear = [" ".join(words[3:]) for words in elements("divider_tb") if words[0][0] in "vV" and words[1] == "clr_s"]
    assert clear == ["pwl(0 0 0.2n 0 0.22n {vdd} {trel-10p} {vdd} {trel+10p} 0)"]


# Loads

@pytest.mark.parametrize("name", FB_LOAD)
def test_fb_is_loaded_as_in_criquad(name):
    for cell in ("pfd", "lock_sampler"):
        found = instances(name, cell)
        assert len(found) == 1 and found[0][3:5] == ["fb_p", "fb_n"]
    converter = instances(name, "cml2cmos")
    assert len(converter) == 1 and converter[0][1:4] == ["fb_p", "fb_n", "fb_clk"]
    assert converter[0][-2:] == ["nfin=6", "tau=20n"]
    buffer = instances(name, "BUFx4_ASAP7_75t_R")
    assert len(buffer) == 1 and buffer[0][1] == "fb_clk"
    assert ["Clfb", buffer[0][4], "0", "2f"] in elements(name)
    caps = [words for words in elements(name) if words[0][0] in "cC" and {"fb_p", "fb_n"} & set(words[1:3])]
    assert caps and all(words[3] == "{cwire}" for words in caps)


@pytest.mark.parametrize("name", FB_LOAD)
def test_the_reference_is_held_low_through_100_ohm(name):
    receiver = instances(name, "ref_rx")
    assert len(receiver) == 1
    feeds = resistors_into(name, receiver[0][1])
    assert len(feeds) == 1 and feeds[0][3] == "100"
    held = [words for words in elements(name) if words[0][0] in "vV" and words[1] in feeds[0][1:3]]
    assert held and held[0][3] == "0"


@pytest.mark.parametrize("name", DECKS)
def test_every_net_made_here_carries_wire_load(name):
    made = set()
    for words in elements(name):
        if words[0][0] in "xX":
            made |= set([word for word in words[1:] if "=" not in word][:-1])
    made -= driven(name) | {"0", "vdd", "vdd_div", "vdd_bias", "en"}
    made -= {node for words in elements(name) if words[0][0] in "cC" and words[3] != "{cwire}" for node in words[1:3]}
    loaded = {words[1] for words in elements(name) if words[0][0] in "cC" and words[3] == "{cwire}"}
    assert not sorted(made - loaded)


def test_the_prescaler_drives_its_counters():
    for prescaler in instances("prescaler_tb", "prescaler"):
        counters = [words for words in instances("prescaler_tb", "counters") if words[1:3] == prescaler[9:11]]
        assert len(counters) == 1
        assert counters[0][9:13] == prescaler[5:9]


def test_the_prescaler_levels_come_from_shifters_as_in_the_divider():
    shifters = {words[2]: words for words in instances("prescaler_tb", "cmos2scl")}
    for prescaler in instances("prescaler_tb", "prescaler"):
        clear, idle, mode = shifters[prescaler[5]], shifters[prescaler[7]], shifters[prescaler[3]]
        assert clear[1] == "div_clr" and clear[-2:] == ["units=4", "runit=30k"]
        assert idle[1] == "0" and idle[-2:] == ["units=1", "runit=30k"]
        assert mode[-2:] == ["units=1", "runit=30k"]
    assert {shifters[words[3]][1] for words in instances("prescaler_tb", "prescaler")} == {"low", "high"}


def test_the_shifter_is_read_inside_the_divider():
    assert len(instances("cmos2scl_tb", "divider")) == 1
    assert not instances("cmos2scl_tb", "cmos2scl")
    text = (BENCHES / "cmos2scl_tb.sp").read_text()
    assert "v(xdiv.clr_p)-v(xdiv.clr_n)" in text
    assert resistors_into("cmos2scl_tb", "div_clr")[0][3] == "100"


# Assembly

@pytest.mark.parametrize("name", ["divider_tb", "divider_fmax_tb"])
def test_each_parent_is_included_once(name, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    runner = deckrun.Runner(tmp_path, dict(deckrun.CORNERS["tt"]))
    _, text = runner.deck(name, {})
    included = [pathlib.Path(path).stem for path in re.findall(r"(?im)^\.include\s+(\S+)", text)]
    for parent in ("prescaler", "counters", "divider", "pfd", "lock_sampler"):
        assert included.count(parent) == 1, parent
    assert "criquad" not in included and included.count("kit_loads") == 1
