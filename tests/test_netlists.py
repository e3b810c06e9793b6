#------------------------------------------------------------------------------
# test_netlists.py  Circuit rules of every block in spice/
#------------------------------------------------------------------------------

import pathlib
import re

import pytest

SPICE = pathlib.Path(__file__).resolve().parent.parent / "spice"
PARENTS = {"prescaler", "counters", "divider", "pfd", "lock_sampler", "criquad"}
PASSIVE_ONLY = {"loop_filter"}
KIT_CELLS = re.compile(r"\w+_ASAP7_75t_[RLS]+L?$", re.I)
FILES = sorted(SPICE.glob("*.sp"))


def cards(path):
    """(.subckt words, [element words]) of the one subcircuit of a file, comments dropped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    lines = [re.sub(r"\s+(\$\s|;).*$", "", line).strip() for line in text.split("\n")]
    lines = [line for line in lines if line and not line.startswith("*")]
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    assert len(heads) == 1, f"{path.name} holds {len(heads)} subcircuits"
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[heads[0]].split(), [line.split() for line in lines[heads[0] + 1:end]]


def ports(head):
    return [word for word in head[2:] if "=" not in word and word.lower() != "params:"]


def known():
    return {cards(path)[0][1].lower() for path in FILES}


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.stem)
def test_one_subcircuit_named_as_its_file(path):
    head, _ = cards(path)
    assert head[1].lower() == path.stem


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.stem)
def test_no_ideal_source_switch_or_amplifier(path):
    _, elements = cards(path)
    for words in elements:
        assert words[0][0].lower() in "nrcx", f"{path.name}: {' '.join(words)} is not a transistor, R, C or instance"
    assert not re.search(r"(?im)^\s*\.include", path.read_text()), f"{path.name} includes another file"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.stem)
def test_no_multiplier_on_own_subcircuits(path):
    _, elements = cards(path)
    for words in elements:
        if words[0][0].lower() == "x":
            assert not any(word.lower().startswith("m=") for word in words), f"{path.name}: {words[0]} has m="


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.stem)
def test_instances_name_project_blocks_or_kit_cells(path):
    _, elements = cards(path)
    for words in elements:
        if words[0][0].lower() == "x":
            cell = [word for word in words[1:] if "=" not in word][-1]
            assert cell.lower() in known() or KIT_CELLS.match(cell), f"{path.name}: {words[0]} names {cell}"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.stem)
def test_transistors_are_bsimcmg_with_fins(path):
    _, elements = cards(path)
    for words in elements:
        if words[0][0].lower() == "n":
            assert re.fullmatch(r"[np]mos_(lvt|rvt|slvt|sram)", words[5].lower()), f"{path.name}: {words[0]}"
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            assert "nfin" in sizes and "l" in sizes, f"{path.name}: {words[0]} lacks nfin or l"
            length = sizes["l"]
            if not length.startswith("{"):
                assert float(length.rstrip("n")) >= 20, f"{path.name}: {words[0]} is shorter than 20 nm"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.stem)
def test_passives_follow_the_corner(path):
    _, elements = cards(path)
    for words in elements:
        value = " ".join(words[3:])
        if words[0][0].lower() == "r":
            assert "rscale" in value, f"{path.name}: {words[0]} is not scaled by rscale"
        if words[0][0].lower() == "c":
            assert "cscale" in value or value.strip() == "{cwire}", f"{path.name}: {words[0]} is not scaled"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.stem)
def test_every_net_made_here_carries_wire_load(path):
    head, elements = cards(path)
    outside = {port.lower() for port in ports(head)} | {"0", "vss", "vdd"}
    nets = set()
    for words in elements:
        kind = words[0][0].lower()
        count = {"n": 4, "r": 2, "c": 2}.get(kind)
        nodes = words[1:1 + count] if count else [word for word in words[1:] if "=" not in word][:-1]
        nets |= {node.lower() for node in nodes}
    loaded = {words[1].lower() for words in elements
              if words[0][0].lower() == "c" and " ".join(words[3:]).strip() == "{cwire}"}
    missing = sorted(nets - outside - loaded)
    assert not missing, f"{path.name}: no {{cwire}} on {', '.join(missing)}"


@pytest.mark.parametrize("path", [path for path in FILES if path.stem not in PARENTS | PASSIVE_ONLY],
                         ids=lambda path: path.stem)
def test_leaf_blocks_are_transistors(path):
    _, elements = cards(path)
    assert any(words[0][0].lower() == "n" for words in elements), f"{path.name} holds no transistor"


def test_top_level_holds_every_block():
    _, elements = cards(SPICE / "criquad.sp")
    used = {[word for word in words[1:] if "=" not in word][-1].lower() for words in elements if words[0][0].lower() == "x"}
    wanted = {"cgm_bias", "ref_rx", "pfd", "lock_sampler", "charge_pump", "loop_filter", "ring_vco", "divider",
              "scl_buffer", "cml2cmos"}
    assert wanted <= used
