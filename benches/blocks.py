#------------------------------------------------------------------------------
# blocks.py  Block measurements for the loop model
#------------------------------------------------------------------------------
"""Block figures at one corner, each from its own bench run, for the model file."""

import concurrent.futures
import math
import os
import pathlib
import re
import sys
import threading

import numpy as np

import held
import measure
import offsets
from deckrun import (MAX_STEP, ROOT, SPICE, BenchError, header_text, cell_lines, run_ngspice, printed, bench_body,
                     subcircuits)

REF_HZ       = 250e6
RATIOS       = (12, 13, 14, 15, 16)
WINDOW_EDGE  = 0.2        # vctrl window is WINDOW_EDGE to vdd - WINDOW_EDGE
PFD_OFFSET   = 5e-12      # charge slope through zero is taken at +-PFD_OFFSET
LOCK_BRACKET = (20e-12, 100e-12)   # read clean and unclean by the lock sampler bench
EDGE         = 20e-12     # source edges of the stepped ring run
RELEASE      = 0.3e-9     # div_clr falls in the stepped ring run
RELEASES     = 4          # div_clr releases of the divider timing run, each a quarter period later in phase
CLEAR_AGAIN  = 0.6e-9     # after a release, div_clr rises again
START        = 0.8e-9     # first segment, from the .ic state
SETTLE       = 0.3e-9     # after a vctrl step
SETTLE_BAND  = 0.4e-9     # after a step of band0 to band2
MEASURE_FAST = 0.75e-9    # shortest curve window, 2.5 periods at 3.3 GHz
MEASURE      = 1.6e-9     # two edges or more down to 1.3 GHz (band 0 runs near 1.6 GHz at ss)
PERIODS      = 2.5        # periods in a window: two whole periods of each stage and the wait for the first
CURVE_SURE   = 0.95       # lowest frequency of a curve step, as a share of its estimate from the middle band
DIVIDER_HOLD = 3.5e-9     # each vctrl step of the divider timing run
RETRY_STEP   = 3.5e-12    # step ceiling of a ring run repeated after a time step too small
FB_LOAD      = ("ref_rx", "pfd", "lock_sampler")   # ring_tb's load on fb, left out of the runs that read only the ring

# Solver of the hold and curve runs, as in the ring bench. KLU leaves their
# frequencies the same to six digits at tt, ss and ff. noopiter skips the direct
# operating point, which never converges on the ring deck, for gmin stepping.
SOLVER       = ".option method=trap klu noopiter"

#------------------------------------------------------------------------------
# Numbers from text
#------------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE number with its scale suffix (9.2k, 7.9p, 1meg)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not found:
        raise BenchError(f"'{word}' is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def element_value(text, names):
    """Value of a passive element, a number or a {number*name} product of known names."""
    text = text.strip()
    braced = re.fullmatch(r"\{(.*)\}", text)
    factors = braced[1].split("*") if braced else [text]
    value = 1.0
    for factor in factors:
        factor = factor.strip()
        if factor.lower() in names:
            value *= names[factor.lower()]
        else:
            value *= spice_number(factor)
    return value


#------------------------------------------------------------------------------
# Loop filter
#------------------------------------------------------------------------------

FILTER_PARTS = ("r1", "c1", "c2", "r3", "c3")


def netlist_text():
    """The leaf netlist that the decks include: signoff's, else spice/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (SPICE / "loop_filter.sp").read_text()


def filter_values(text, settings, pump_out=0.0, ring_in=0.0):
    """R1 C1 C2 R3 C3 of loop_filter at the corner, with the wiring and the loads on its nodes.

    C1 takes the wire load of its own node, C2 the wire on cp_out and the pump
    output, C3 the wire on vctrl and the ring input, as criquad connects them.
    """
    found = subcircuits(text)
    if "loop_filter" not in found:
        raise BenchError("the netlist has no loop_filter subcircuit")
    ports, lines = found["loop_filter"]
    if len(ports) != 3:
        raise BenchError(f"loop_filter has ports {ports}, not cp_out vctrl vss")
    cp_out, vctrl, vss = (port.lower() for port in ports)
    names = {key: settings[key] for key in ("rscale", "cscale", "cwire")}
    parts, extra = {}, {}
    for line in lines:
        words = re.sub(r"\s+\$\s.*$", "", line).split()
        if len(words) < 4 or words[0][0].lower() not in "rc":
            continue
        name, nodes, value = words[0].lower(), [node.lower() for node in words[1:3]], element_value(words[3], names)
        if name in FILTER_PARTS:
            parts[name] = (nodes, value)
        elif name[0] == "c":
            node = [node for node in nodes if node != vss]
            if len(node) != 1:
                raise BenchError(f"loop_filter capacitor {name} is not tied to {vss}")
            extra[node[0]] = extra.get(node[0], 0.0) + value
        else:
            raise BenchError(f"loop_filter has a resistor {name} that the model does not know")
    missing = [part for part in FILTER_PARTS if part not in parts]
    if missing:
        raise BenchError(f"loop_filter lacks {', '.join(missing).upper()}")
    vc1 = [node for node in parts["r1"][0] if node != cp_out]
    if len(vc1) != 1 or set(parts["c1"][0]) != {vc1[0], vss}:
        raise BenchError("loop_filter R1 and C1 are not in series from cp_out")
    if set(parts["c2"][0]) != {cp_out, vss} or set(parts["c3"][0]) != {vctrl, vss}:
        raise BenchError("loop_filter C2 or C3 is not where the model puts it")
    if set(parts["r3"][0]) != {cp_out, vctrl}:
        raise BenchError("loop_filter R3 does not join cp_out and vctrl")
    cwire = settings["cwire"]
    return {
        "r1": parts["r1"][1],
        "c1": parts["c1"][1] + extra.get(vc1[0], 0.0),
        "c2": parts["c2"][1] + extra.get(cp_out, 0.0) + cwire + pump_out,
        "r3": parts["r3"][1],
        "c3": parts["c3"][1] + extra.get(vctrl, 0.0) + cwire + ring_in,
    }


#------------------------------------------------------------------------------
# Pump
#------------------------------------------------------------------------------

def parse_pump_grid(log, window):
    """{pump_v, up[code][point], dn[code][point], hold_v, icp_ref, pump_out} from pump_grid_tb.

    A current beyond the vctrl window keeps its sign. Below the window at ff
    and 105 C the dn switch that is off conducts from sd once cp_out falls
    under it, and the pump then sources current with dn asserted.
    """
    heading = re.findall(r"(?m)^pump_v = (.*)$", log)
    if len(heading) != 1:
        raise BenchError("pump_grid_tb printed no pump_v line")
    points = [float(word) for word in heading[0].split()]
    tables = {"up": np.full((16, len(points)), np.nan), "dn": np.full((16, len(points)), np.nan)}
    for kind, code, point, value in re.findall(r"(?m)^pump_(up|dn) (\d+) (\d+) (\S+)\s*$", log):
        code, point = int(code), int(point) - 1
        if not (0 <= code < 16 and 0 <= point < len(points)):
            raise BenchError(f"pump_grid_tb printed code {code} point {point + 1}, outside the grid")
        try:
            tables[kind][code, point] = float(value)
        except ValueError:
            raise BenchError(f"pump_grid_tb printed '{value}' for a current") from None
    inside = [index for index, volts in enumerate(points) if window[0] - 1e-6 <= volts <= window[1] + 1e-6]
    if not inside:
        raise BenchError(f"no pump_grid_tb point lies inside the window {window[0]:g} to {window[1]:g} V")
    for kind, table in tables.items():
        if not np.all(np.isfinite(table)):
            raise BenchError(f"pump_grid_tb left {int(np.sum(~np.isfinite(table)))} {kind} currents unprinted")
        if np.any(table[:, inside] < 0):
            raise BenchError(f"pump_grid_tb gave a negative {kind} current inside the vctrl window")
    return {"pump_v": points, "up": tables["up"], "dn": tables["dn"], "hold_v": printed(log, "hold_v"),
            "icp_ref": printed(log, "icp_ref_a"), "pump_out": printed(log, "pump_out_f")}


def worst_mismatch(pump, low, high):
    """(percent, code, vctrl) of the largest |up - dn| over their mean inside [low, high]."""
    worst = (0.0, -1, math.nan)
    for index, volts in enumerate(pump["pump_v"]):
        if not low - 1e-6 <= volts <= high + 1e-6:
            continue
        for code in range(16):
            up, dn = pump["up"][code, index], pump["dn"][code, index]
            percent = 200 * (up - dn) / (up + dn)
            if abs(percent) > abs(worst[0]):
                worst = (percent, code, volts)
    if worst[1] < 0:
        raise BenchError("no pump point lies inside the vctrl window")
    return worst


#------------------------------------------------------------------------------
# Ring
#------------------------------------------------------------------------------

def band_levels(band, vdd):
    return [vdd * ((band >> bit) & 1) for bit in range(5)]


def selectable_bands(low_hz, high_hz, targets):
    """Bands whose window [low, high] holds a target, and one neighbour each side of each."""
    holding = {band for band in low_hz for target in targets
               if min(low_hz[band], high_hz[band]) <= target <= max(low_hz[band], high_hz[band])}
    chosen = set(holding)
    for band in holding:
        chosen.update(neighbour for neighbour in (band - 1, band + 1) if 0 <= neighbour <= 31)
    return sorted(chosen)


def curve_points(low, high, hold_v):
    """Five vctrl points over the window, the middle one at the hold level."""
    span = high - low
    if not low + span / 4 < hold_v < high - span / 4:
        raise BenchError(f"the hold level {hold_v:.4f} V is outside the middle half of the window")
    return [low, low + span / 4, hold_v, high - span / 4, high]


def curve_gain(volts, hertz):
    """(lowest, highest) slope between neighbouring points of a band curve, Hz/V."""
    volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
    if len(volts) < 2 or volts.shape != hertz.shape or np.any(np.diff(volts) <= 0):
        raise BenchError("a band curve needs two or more points at rising vctrl")
    if not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise BenchError("a band curve holds a frequency that is not positive")
    slopes = np.diff(hertz) / np.diff(volts)
    return float(np.min(slopes)), float(np.max(slopes))


def segment_frequencies(time, osc, segments):
    """Frequency in each (start, stop) window from the rising edges of osc, Hz."""
    edges = measure.rising_edges(time, osc)
    found = []
    for start, stop in segments:
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < 2:
            raise BenchError(f"the ring shows {len(inside)} edges from {start:.4g} s to {stop:.4g} s")
        found.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return found


def period_frequencies(time, signals, segments):
    """Frequency in each window from the whole periods of several stage outputs, Hz.

    A period runs from one zero crossing of a signal to its next crossing in the
    same direction. Half periods are not used because the divider loads stage 2
    unevenly, which makes the two halves differ by a few tenths of a percent.
    """
    crossings = [np.sort(np.concatenate([measure.rising_edges(time, signal), measure.rising_edges(time, -signal)]))
                 for signal in signals]
    found = []
    for start, stop in segments:
        periods, span = 0, 0.0
        for edges in crossings:
            inside = edges[(edges >= start) & (edges <= stop)]
            whole = (len(inside) - 1) // 2
            if whole > 0:
                periods += whole
                span += inside[2 * whole] - inside[0]
        if periods == 0:
            raise BenchError(f"the ring shows no whole period from {start:.4g} s to {stop:.4g} s")
        found.append(periods / span)
    return found


def segment_swings(time, osc, segments):
    """Differential peak swing of osc in each window, V."""
    found = []
    for start, stop in segments:
        inside = osc[(time >= start) & (time <= stop)]
        if len(inside) < 2:
            raise BenchError(f"the ring run holds no points from {start:.4g} s to {stop:.4g} s")
        found.append(float(np.ptp(inside)) / 2)
    return found


def ring_tb_lines(fb_load=True):
    """ring_tb's body lines, without the detector, lock sampler and reference receiver on fb unless fb_load.

    Left out are the instances of the FB_LOAD cells, their includes, and every
    element on a net that only they reach, through other left-out elements too.
    The load costs up to twice a ring run's CPU, and the ring's stages do not
    see fb, since the divider's input buffer and prescaler sit between.
    """
    lines = bench_body("ring_tb").split("\n")
    if any(line.lstrip().startswith("+") for line in lines):
        raise BenchError("ring_tb continues a line, which the fb load filter does not follow")
    elements = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0].isalpha():
            plain = [word for word in words[1:] if "=" not in word]
            nodes = plain[:-1] if words[0][0] in "xX" else plain[:2]
            cell = plain[-1].lower() if words[0][0] in "xX" else None
            elements.append((index, cell, {node.lower() for node in nodes}))
    loads = [element for element in elements if element[1] in FB_LOAD]
    if {cell for _, cell, _ in loads} != set(FB_LOAD):
        raise BenchError(f"ring_tb lacks its load on fb ({', '.join(FB_LOAD)})")
    if fb_load:
        return lines
    shared = set().union(*(nodes for _, cell, nodes in elements if cell and cell not in FB_LOAD))
    own = set().union(*(nodes for _, _, nodes in loads)) - shared - {"0"}
    dropped = set()
    while True:
        more = {index for index, cell, nodes in elements if cell in FB_LOAD or nodes & own} - dropped
        if not more:
            break
        dropped |= more
        own |= set().union(*(nodes for index, _, nodes in elements if index in more)) - shared - {"0"}
    for index, line in enumerate(lines):
        found = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if found and pathlib.Path(found[1]).stem.lower() in FB_LOAD:
            dropped.add(index)
    return [line for index, line in enumerate(lines) if index not in dropped]


def clear_source(releases):
    """div_clr high from the start, falling at each release and rising CLEAR_AGAIN after all but the last."""
    points = ["0 {vdd}"]
    for index, when in enumerate(releases):
        points.append(f"{when:.6g} {{vdd}} {when + EDGE:.6g} 0")
        if index + 1 < len(releases):
            points.append(f"{when + CLEAR_AGAIN:.6g} 0 {when + CLEAR_AGAIN + EDGE:.6g} {{vdd}}")
    return f"Vclr div_clr 0 pwl({' '.join(points)})"


def ring_steps_deck(settings, steps, name, measure_time=None, releases=(RELEASE,), changes=None,
                    options=".option method=trap", fb_load=True):
    """ring_tb in one transient, its band, vctrl and div_clr sources stepped, one (band, vctrl) a segment.

    measure_time is one window for every step or a list with one per step.
    changes are corner settings (vdd, temp) that differ from the runner's.
    options is the deck's transient option line.
    Without fb_load the deck reads only the ring's stages, and fb and div_clr
    are not written.
    band3 and band4 must not change inside a run: they bias band bank plates
    through resistors with time constants up to 5 ns, far above SETTLE_BAND.
    """
    if len({band >> 3 for band, _ in steps}) != 1:
        raise BenchError("a stepped ring run must keep band3 and band4")
    vdd = dict(settings, **(changes or {}))["vdd"]
    if measure_time is None or isinstance(measure_time, (int, float)):
        measure_time = [measure_time or MEASURE] * len(steps)
    if len(measure_time) != len(steps):
        raise BenchError(f"{len(measure_time)} measuring windows for {len(steps)} ring steps")
    times, windows, start = [], [], 0.0
    for index, ((band, _), length) in enumerate(zip(steps, measure_time)):
        settle = START if index == 0 else SETTLE_BAND if band != steps[index - 1][0] else SETTLE
        times.append(start)
        windows.append((start + settle, start + settle + length))
        start += settle + length

    def pwl(values):
        points = [f"0 {values[0]:.6g}"]
        for when, before, after in zip(times[1:], values[:-1], values[1:]):
            points.append(f"{when:.6g} {before:.6g} {when + EDGE:.6g} {after:.6g}")
        return f"pwl({' '.join(points)})"

    sources = {"vctrl": f"Vctrl vctrl 0 {pwl([volts for _, volts in steps])}",
               "vclr": clear_source(releases)}
    for bit in range(5):
        sources[f"vb{bit}"] = f"Vb{bit} band{bit} 0 {pwl([band_levels(band, vdd)[bit] for band, _ in steps])}"
    kept, control, replaced = [], False, set()
    for line in ring_tb_lines(fb_load):
        word = line.strip().split()[0].lower() if line.strip() else ""
        control = word == ".control" or (control and word != ".endc")
        if control or word in (".endc", ".tran", ".option", ".options"):
            continue
        if word in sources:
            kept.append(sources[word])
            replaced.add(word)
            continue
        kept.append(line)
    if replaced != set(sources):
        raise BenchError(f"ring_tb lacks the sources {sorted(set(sources) - replaced)}")
    saved = " v(fb_p) v(fb_n) v(div_clr)" if fb_load else ""
    divider = ["let fb = v(fb_p) - v(fb_n)", "let clear = v(div_clr)"] if fb_load else []
    lines = [f"* {name}", header_text(settings, changes), *cell_lines(), *kept,
             f".save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4){saved}",
             options, f".tran 2p {start:.6g} 0 {MAX_STEP:.3g}",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "let osc = v(p1) - v(n1)", "let ring = v(p2) - v(n2)", "let third = v(p3) - v(n3)",
             "let fourth = v(p4) - v(n4)", *divider,
             f"wrdata {name}.txt osc ring third fourth{' fb clear' if fb_load else ''}", "rusage all",
             "echo ring sweep finished", ".endc"]
    return "\n".join(lines), windows


def run_ring_steps(runner, steps, name, measure_time=None, releases=(RELEASE,), changes=None,
                   options=".option method=trap", fb_load=True):
    """Frequency at each (band, vctrl) step, and the waves the divider figures need.

    The waves also carry the measuring windows (windows) and the swing of stage 1
    in each (swings). Without fb_load they hold the ring's stages only.
    """
    folder, _ = runner.deck("ring_tb", {})
    text, windows = ring_steps_deck(runner.settings, steps, name, measure_time, releases, changes, options, fb_load)
    try:
        run_ngspice(folder, name, text, expect_end="ring sweep finished")
    except BenchError as error:
        # The clock converters' edges can fall inside one 5 ps step on the
        # fastest bands and stall the solver. Such a run is repeated once at
        # RETRY_STEP, which moves the frequency by about 0.1%.
        if "Timestep too small" not in str(error):
            raise
        print(f"{name}: repeated at a {RETRY_STEP * 1e12:.1f} ps step ceiling", file=sys.stderr)
        text = re.sub(r"(?m)^(\.tran \S+ \S+ \S+ )\S+$", rf"\g<1>{RETRY_STEP:.3g}", text)
        run_ngspice(folder, name, text, expect_end="ring sweep finished")
    waves = measure.read_wrdata(folder / f"{name}.txt",
                                ["osc", "ring", "third", "fourth"] + (["fb", "clear"] if fb_load else []))
    waves["windows"] = windows
    waves["swings"] = segment_swings(waves["time"], waves["osc"], windows)
    stages = [waves[stage] for stage in ("osc", "ring", "third", "fourth")]
    return period_frequencies(waves["time"], stages, windows), waves


def run_step_groups(runner, groups, name, measure_time=None, changes=None, options=".option method=trap"):
    """[(steps, Hz, swings)] of each step list in its own run, two runs at a time.

    measure_time is one window, or a function of the step list giving one per step.
    """
    def job(index, steps):
        length = measure_time(steps) if callable(measure_time) else measure_time
        hertz, waves = run_ring_steps(runner, steps, f"{name}_{index}", length, changes=changes, options=options,
                                      fb_load=False)
        return steps, hertz, waves["swings"]
    return in_parallel(*[lambda index=index, steps=steps: job(index, steps) for index, steps in enumerate(groups)])


def run_band_groups(runner, bands, volts, name, measure_time=None, changes=None, options=".option method=trap"):
    """{(band, vctrl): Hz}, one run for each group of bands that share band3 and band4, two at a time."""
    groups = {}
    for band in bands:
        groups.setdefault(band >> 3, []).extend((band, value) for value in volts)
    found = {}
    for steps, hertz, _ in run_step_groups(runner, [steps for _, steps in sorted(groups.items())], name,
                                           measure_time, changes, options):
        found.update(zip(steps, hertz))
    return found


def divider_timing(waves, vdd, ratio=16):
    """(divider delay, release delay, delay spread, release interval) from a ring run, in seconds.

    The delay is fb's rising crossing less the ring edge that completed the count,
    taken after the last fall of div_clr. That edge is chosen among the last three
    of either polarity as the one whose delay stays fixed while vctrl steps move
    the ring period. The divider puts out its first fb edge at the first edge it
    counts after div_clr falls, and the next one N edges later, so that first
    edge is count zero. Each fall of div_clr bounds the release delay to the
    interval between count zero and the edge before it; the release delay is the
    middle of the intervals' overlap.
    """
    if "fb" not in waves or "clear" not in waves:
        raise BenchError("the ring run wrote no fb or div_clr, so it ran without fb's load")
    time = waves["time"]
    falls = measure.rising_edges(time, -waves["clear"], level=-vdd / 2)
    rises = measure.rising_edges(time, waves["clear"], level=vdd / 2)
    if len(falls) == 0 or len(rises) != len(falls) - 1:
        raise BenchError(f"div_clr fell {len(falls)} and rose {len(rises)} times in the ring run")
    fb_all = measure.rising_edges(time, waves["fb"])
    fb = fb_all[fb_all > falls[-1]]
    if len(fb) < 3:
        raise BenchError(f"only {len(fb)} fb edges after div_clr fell for the last time")
    best = None
    for polarity in (1, -1):
        edges = measure.rising_edges(time, polarity * waves["ring"])
        for back in range(3):
            delays = []
            for edge in fb:
                before = edges[edges < edge]
                if len(before) <= back:
                    break
                delays.append(edge - before[-1 - back])
            if len(delays) != len(fb):
                continue
            spread = max(delays) - min(delays)
            if best is None or spread < best[0]:
                best = (spread, float(np.median(delays)), edges)
    if best is None:
        raise BenchError("no ring edge precedes the fb edges")
    spread, delay, edges = best
    if spread > 0.1 * delay + 2e-12:
        raise BenchError(f"the divider delay moves {spread * 1e12:.1f} ps with the ring period")
    counts = [int(np.sum((edges > fb[k] - delay / 2 - 1e-15) & (edges <= fb[k + 1] - delay / 2)))
              for k in range(len(fb) - 1)]
    if any(count != ratio for count in counts):
        raise BenchError(f"the divider counted {counts} ring edges between fb edges, not {ratio}")

    # count zero after each release
    low, high = -math.inf, math.inf
    for index, released in enumerate(falls):
        ends = rises[index] if index < len(rises) else math.inf
        first_fb = fb_all[(fb_all > released) & (fb_all < ends)]
        if len(first_fb) == 0:
            raise BenchError(f"no fb edge follows the release at {released:.4g} s before div_clr rises again")
        zero = int(np.argmin(np.abs(edges - (first_fb[0] - delay))))
        if zero < 1:
            raise BenchError("the ring run holds no edge before count zero")
        low, high = max(low, edges[zero - 1] - released), min(high, edges[zero] - released)
    if not low < high:
        raise BenchError(f"the releases disagree on the release delay ({low * 1e12:.1f} to {high * 1e12:.1f} ps)")
    return delay, (low + high) / 2, spread, high - low


def measure_divider(runner, band, low, high, low_hz, ratio=16):
    """Divider delay and release from a run whose period moves with vctrl.

    div_clr is released RELEASES times, each a quarter ring period later in
    phase, and vctrl is stepped between the window ends to move the period.
    """
    period = 1 / low_hz
    step = (math.ceil(0.9e-9 / period) + 1 / RELEASES) * period
    releases = [RELEASE + index * step for index in range(RELEASES)]
    _, waves = run_ring_steps(runner, [(band, volts) for volts in (low, high, low, high)], "ring_divider",
                              DIVIDER_HOLD, releases, fb_load=True)
    return divider_timing(waves, runner.settings["vdd"], ratio)


def ring_input_capacitance(runner, vctrl, band):
    """Capacitance into the ring's vctrl at its operating point, less the wire load, F."""
    folder, _ = runner.deck("ring_tb", {})
    kept, control = [], False
    for line in ring_tb_lines(fb_load=False):
        word = line.strip().split()[0].lower() if line.strip() else ""
        control = word == ".control" or (control and word != ".endc")
        if control or word in (".endc", ".tran", ".option", ".options", ".ic"):
            continue
        kept.append("Vctrl vctrl 0 dc {vctrl} ac 1" if word == "vctrl" else line)
    lines = [f"* ring input", header_text(runner.settings), *cell_lines(), *kept,
             f".param band={band} vctrl={vctrl:.6f}", ".control", "op", "ac lin 1 100meg 100meg",
             "let a = abs(imag(i(vctrl)))/(2*pi*100e6)", 'echo "ring_in_f = $&a"', ".endc"]
    log = run_ngspice(folder, "ring_input", "\n".join(lines))
    value = printed(log, "ring_in_f") - runner.settings["cwire"]
    if not 0 < value < 1e-12:
        raise BenchError(f"the ring input measures {value:.3g} F")
    return value


#------------------------------------------------------------------------------
# Detector and lock sampler
#------------------------------------------------------------------------------

PFD_END     = "pfd run finished"
SKEW_LENGTH = {"cycle": 0.075}   # ends a pfd_tb skew run at 1.3 ns, after the first edge pair
_skews      = {}
_skew_lock  = threading.Lock()


def detector_skew(runner):
    """fb minus ref at the detector inputs at the runner's corner, from one skew run that later calls reuse."""
    # The lock is held through the run, so that a parallel partner waits rather than repeating it.
    with _skew_lock:
        if runner.folder not in _skews:
            _skews[runner.folder] = offsets.skew(runner, "pfd_tb", SKEW_LENGTH, PFD_END)
        return _skews[runner.folder]


def pfd_case(runner, offset, trim, vout, coarse=False):
    """Detector figures with fb offset after ref at the detector inputs, where offset holds the measured value.

    The pump runs at trim with cp_out held at vout. coarse runs at the ring
    runs' step ceiling, enough for lock_clean.
    """
    if not (isinstance(trim, (int, np.integer)) and 0 <= trim < 16) or not math.isfinite(vout):
        raise BenchError(f"the detector run needs a trim code and a pump voltage, not {trim} and {vout}")
    source = offsets.source_offset(offset, detector_skew(runner))
    log = runner.run("pfd_tb", {"offset": f"{source:.6g}", "trim": int(trim), "vout": f"{vout:.6g}"},
                     expect_end=PFD_END, step=coarse)
    found = {name: printed(log, name) for name in ("reset_ps", "charge_fc", "clean", "full")}
    found["offset"] = offsets.checked(offset, offsets.input_offset(log))
    return found


def dead_zone(charge_late, charge_early, current, offset=PFD_OFFSET, span=None):
    """Dead zone from the charge at +-offset: a zone d gives a slope of current * (offset - d) / offset.

    span is the late offset less the early one as measured, 2 * offset by
    default. Returns (dead zone in seconds, slope over the current).
    """
    span = 2 * offset if span is None else span
    if current <= 0:
        raise BenchError("the pump current for the dead zone is not positive")
    if not span > 0:
        raise BenchError(f"the late offset is not after the early one (span {span * 1e12:.3g} ps)")
    ratio = (charge_late - charge_early) / (span * current)
    if ratio <= 0:
        raise BenchError(f"the charge through zero offset has the wrong sign (slope ratio {ratio:.3g})")
    return max(0.0, span / 2 * (1 - ratio)), ratio


def clean_below_unclean(verdicts, sign, high=LOCK_BRACKET[1]):
    """The |offsets| on one side read clean below the smallest one read unclean there."""
    unclean = min([abs(offset) for offset, value in verdicts.items() if offset * sign > 0 and not value] + [high])
    return [abs(offset) for offset, value in verdicts.items() if offset * sign > 0 and value and abs(offset) < unclean]


def lock_window(verdicts, bracket=LOCK_BRACKET):
    """Largest |offset| read clean on both sides, from the measured {offset: clean}.

    A side with no clean read below its first unclean one fails, since the
    window there is not known.
    """
    found = []
    for sign in (1, -1):
        inside = clean_below_unclean(verdicts, sign, bracket[1])
        if not inside:
            side = "lead" if sign > 0 else "lag"
            raise BenchError(f"lock_clean reads no {side} offset clean below the first unclean one")
        found.append(max(inside))
    return min(found)


#------------------------------------------------------------------------------
# Trim law and the detector at each trim in use
#------------------------------------------------------------------------------

REGISTERS = ROOT / "rtl" / "regs.sv"
LAW_NAMES = ["TRIM_BASE_RESET", "TRIM_SLOPE_RESET"] + [f"OFFSET_{ratio}_RESET" for ratio in RATIOS]


def trim_law(text=None):
    """(base, slope, {N: offset}) of the trim law from the reset values in rtl/regs.sv."""
    text = REGISTERS.read_text() if text is None else text
    values = {}
    for name in LAW_NAMES:
        found = re.findall(rf"\b{name}\s*=\s*(-?)(\d+)'(s?)d(\d+)\b", text)
        if len(found) != 1:
            raise BenchError(f"regs.sv gives {name} {len(found)} times, not once as a decimal")
        minus, width, signed, digits = found[0]
        value = int(digits)
        if value >= 1 << int(width):
            raise BenchError(f"{name} does not fit its {width} bits")
        if signed and value >= 1 << (int(width) - 1):
            value -= 1 << int(width)
        values[name] = -value if minus else value
    return values["TRIM_BASE_RESET"], values["TRIM_SLOPE_RESET"], \
        {ratio: values[f"OFFSET_{ratio}_RESET"] for ratio in RATIOS}


def trim_code(law, band, ratio):
    """Trim of a band at N, clamp(base + (slope * (band - offset(N))) >>> 3, 0, 15), as criquad_ctrl."""
    base, slope, offsets_of = law
    return min(max(base + ((slope * (band - offsets_of[ratio])) >> 3), 0), 15)


def loop_trims(curves, ref_hz, law, ratios=RATIOS):
    """{(band, N): trim} of every band whose curve holds N * ref_hz, the model's loop points."""
    found = {}
    for ratio in ratios:
        for band, curve in curves.items():
            if min(curve[0], curve[-1]) <= ratio * ref_hz <= max(curve[0], curve[-1]):
                found[(band, ratio)] = trim_code(law, band, ratio)
    if not found:
        raise BenchError("no measured band holds a target, so no trim is in use")
    return found


def detector_at_trims(runner, pump, trims, vout):
    """{trim: (dead zone, slope ratio)} with the charge and the pump current taken at the same trim and vout."""
    trims = sorted(set(trims))
    if not trims:
        raise BenchError("no trim is given for the detector")
    cases = [(trim, offset) for trim in trims for offset in (PFD_OFFSET, -PFD_OFFSET)]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = dict(zip(cases, pool.map(lambda case: pfd_case(runner, case[1], case[0], vout), cases)))
    zones = {}
    for trim in trims:
        late, early = found[(trim, PFD_OFFSET)], found[(trim, -PFD_OFFSET)]
        current = float(np.interp(vout, pump["pump_v"], (pump["up"][trim] + pump["dn"][trim]) / 2))
        zones[trim] = dead_zone(late["charge_fc"] * 1e-15, early["charge_fc"] * 1e-15, current,
                                span=late["offset"] - early["offset"])
    return zones


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------

SCALARS = ["vdd", "temp_c", "ref_hz", "hold_v", "pfd_reset_s", "pfd_dead_zone_s", "lock_window_s",
           "divider_delay_s", "release_delay_s", "icp_r_v"]
NOISE_KEYS = ["ring_sphi", "ring_noise_band", "pump_noise", "ref_sphi"]


def number(value):
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise BenchError("a parameter is not a finite number")
    return f"{value:.6g}"


STEP_ONLY = ["icp_r_v", "ring_hold"] + NOISE_KEYS     # cold-start keys that a step file leaves out


def params_text(values, header, step=False):
    """The model parameter file: one key a line, then its numbers in SI units.

    A step file, for the loop bench's comparison, leaves out the keys that only
    the cold starts read.
    """
    needed = ["corner", "window_v", "filter", "pump_v", "pump_up", "pump_dn", "ring_hold", "ring_v",
              "ring_curve"] + SCALARS + NOISE_KEYS
    missing = [key for key in needed if key not in values and not (step and key in STEP_ONLY)]
    if missing:
        raise BenchError(f"the parameter file lacks {', '.join(missing)}")
    points = len(values["pump_v"])
    lines = [f"# {line}" for line in header] + [f"corner {values['corner']}"]
    lines += [f"{key} {number(values[key])}" for key in ("vdd", "temp_c", "ref_hz")]
    lines.append("window_v " + " ".join(map(number, values["window_v"])))
    lines.append(f"hold_v {number(values['hold_v'])}")
    lines.append("filter " + " ".join(number(values["filter"][part]) for part in FILTER_PARTS))
    lines += [f"{key} {number(values[key])}" for key in ("pfd_reset_s", "pfd_dead_zone_s", "lock_window_s",
                                                          "divider_delay_s", "release_delay_s")]
    lines.append("pump_v " + " ".join(map(number, values["pump_v"])))
    for kind in ("pump_up", "pump_dn"):
        table = values[kind]
        if len(table) != 16 or any(len(row) != points for row in table):
            raise BenchError(f"{kind} is not 16 codes of {points} points")
        lines += [f"{kind} {code} " + " ".join(map(number, row)) for code, row in enumerate(table)]
    if not step:
        lines.append(f"icp_r_v {number(values['icp_r_v'])}")
        hold = values["ring_hold"]
        if sorted(hold) != list(range(32)):
            raise BenchError("ring_hold does not hold all 32 bands")
        lines += [f"ring_hold {band} {number(hold[band])}" for band in range(32)]
    lines.append("ring_v " + " ".join(map(number, values["ring_v"])))
    if not values["ring_curve"]:
        raise BenchError("no band curve was measured")
    for band, curve in sorted(values["ring_curve"].items()):
        if len(curve) != len(values["ring_v"]):
            raise BenchError(f"the curve of band {band} does not match ring_v")
        lines.append(f"ring_curve {band} " + " ".join(map(number, curve)))
    for key in [] if step else NOISE_KEYS:
        words = str(values[key]).split()
        if not words:
            raise BenchError(f"{key} is empty")
        lines.append(f"{key} " + " ".join(number(float(word)) for word in words))
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# All blocks at one corner
#------------------------------------------------------------------------------

def timed(log_name, started):
    usage = os.times()
    spent = usage.children_user + usage.children_system - started
    print(f"{log_name}: {spent:.1f} CPU s", file=sys.stderr)
    return usage.children_user + usage.children_system


def in_parallel(*jobs):
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        return [future.result() for future in [pool.submit(job) for job in jobs]]


def measure_blocks(runner, settings):
    """Every block figure of the parameter file except the noise, at one corner."""
    vdd = settings["vdd"]
    low, high = WINDOW_EDGE, vdd - WINDOW_EDGE
    clock = os.times().children_user + os.times().children_system

    pump = parse_pump_grid(runner.run("pump_grid_tb", {}, held.cell(), expect_end="pump grid finished"), (low, high))
    hold_v = pump["hold_v"]
    clock = timed("pump grid", clock)

    # every band at the hold level
    ring_hold = {band: hertz for (band, _), hertz in run_band_groups(runner, list(range(32)), [hold_v], "ring_hold",
                                                                    options=SOLVER).items()}
    clock = timed("ring at the hold level", clock)

    # curves of the bands whose estimated window holds a target, then of the selectable ones
    targets = [ratio * REF_HZ for ratio in RATIOS]
    ring_v = curve_points(low, high, hold_v)
    middle = min(range(32), key=lambda band: abs(ring_hold[band] - sum(targets) / len(targets)))
    curves = measure_curves(runner, [middle], ring_v, hold_v, ring_hold)
    shape = [value / ring_hold[middle] for value in curves[middle]]
    guess = selectable_bands({band: ring_hold[band] * shape[0] * 0.995 for band in range(32)},
                             {band: ring_hold[band] * shape[-1] * 1.005 for band in range(32)}, targets)
    for _ in range(3):
        curves.update(measure_curves(runner, [band for band in guess if band not in curves], ring_v, hold_v,
                                     ring_hold, shape))
        chosen = selectable_bands({band: curves[band][0] for band in curves},
                                  {band: curves[band][-1] for band in curves}, targets)
        guess = chosen
        if all(band in curves for band in chosen):
            break
    else:
        raise BenchError("the selectable bands keep growing past the measured ones")
    clock = timed(f"ring curves of {len(curves)} bands, {len(chosen)} selectable", clock)

    delay, release, spread, release_width = measure_divider(runner, middle, low, high, curves[middle][0])
    clock = timed("divider timing", clock)

    # Detector at every trim that the model's loop points take, the dead zone
    # being the widest of them. The reset width and lock window are read at the
    # trim of the most points, the reset width at the coarse step ceiling,
    # which moves it by under 0.1 ps.
    trims = loop_trims({band: curves[band] for band in chosen}, REF_HZ, trim_law())
    common = max(sorted(set(trims.values())), key=list(trims.values()).count)
    zones = detector_at_trims(runner, pump, trims.values(), vdd / 2)
    zone_trim = max(zones, key=lambda trim: zones[trim][0])
    zone, slope = zones[zone_trim]
    zero = pfd_case(runner, 0.0, common, vdd / 2, coarse=True)
    print(f"detector inputs: skew {detector_skew(runner) * 1e12:.3f} ps, zero run at {zero['offset'] * 1e12:.3f} ps; "
          + ", ".join(f"trim {trim} zone {found[0] * 1e12:.3f} ps ratio {found[1]:.4f}" for trim, found in zones.items()),
          file=sys.stderr)
    lock = measure_lock(runner, {}, common, vdd / 2)
    clock = timed("detector and lock sampler", clock)

    ring_in = ring_input_capacitance(runner, hold_v, chosen[len(chosen) // 2])
    filter_parts = filter_values(netlist_text(), settings, pump["pump_out"], ring_in)
    clock = timed("ring input", clock)

    mismatch = worst_mismatch(pump, low, high)
    gains = {band: curve_gain(ring_v, curves[band]) for band in chosen}
    return {
        "vdd": vdd, "temp_c": settings["temp"], "ref_hz": REF_HZ, "window_v": [low, high], "hold_v": hold_v,
        "filter": filter_parts, "pfd_reset_s": zero["reset_ps"] * 1e-12, "pfd_dead_zone_s": zone,
        "lock_window_s": lock["window"], "divider_delay_s": delay, "release_delay_s": release,
        "pump_v": pump["pump_v"], "pump_up": pump["up"].tolist(), "pump_dn": pump["dn"].tolist(),
        "icp_r_v": pump["icp_ref"] * filter_parts["r1"], "ring_hold": ring_hold, "ring_v": ring_v,
        "ring_curve": {band: curves[band] for band in chosen},
        "figures": {"pfd_slope_ratio": slope, "pfd_zone_trim": zone_trim, "pfd_trims": zones,
                    "loop_trims": trims, "detector_trim": common, "lock_window_bracket_ps": lock["bracket"] * 1e12,
                    "mismatch": mismatch, "gains": gains, "icp_ref_a": pump["icp_ref"], "ring_in_f": ring_in,
                    "pump_out_f": pump["pump_out"], "divider_delay_spread_s": spread,
                    "release_interval_s": release_width,
                    "middle_band": middle},
    }


def measure_curves(runner, bands, ring_v, hold_v, ring_hold, shape=None):
    """{band: Hz at each ring_v point}; the hold point comes from the hold runs.

    shape is a measured band's curve over its hold frequency. Without it,
    each step measures 2.5 periods of its own band, whose window's low end
    runs up to 15% below the hold level. With it, each step measures PERIODS
    of its own frequency, estimated from the shape with CURVE_SURE to spare.
    """
    if not bands:
        return {}
    share = dict(zip(ring_v, shape)) if shape else None

    def windows(steps):
        if share:
            return [PERIODS / (CURVE_SURE * ring_hold[band] * share[volts]) for band, volts in steps]
        return [max(MEASURE_FAST, 2.5 / (0.85 * ring_hold[band])) for band, _ in steps]
    volts = [value for value in ring_v if abs(value - hold_v) > 1e-3]
    found = run_band_groups(runner, bands, volts, "ring_curve", windows, options=SOLVER)
    return {band: [ring_hold[band] if abs(value - hold_v) <= 1e-3 else found[(band, value)] for value in ring_v]
            for band in bands}


def measure_lock(runner, verdicts, trim, vout):
    """Lock window by two rounds of a lead and a lag, bisecting LOCK_BRACKET at the detector inputs.

    A side that reads unclean in both rounds is run at the bracket's low end,
    and lock_window fails if that reads unclean too.
    """
    bracket = {1: list(LOCK_BRACKET), -1: list(LOCK_BRACKET)}

    def probe(aims):
        results = in_parallel(*[lambda offset=aim: pfd_case(runner, offset, trim, vout, coarse=True) for aim in aims])
        for result in results:
            if result["full"] < 0.5:
                raise BenchError(f"lock_clean sits between levels at {result['offset'] * 1e12:.1f} ps")
            clean = result["clean"] > 0.5
            verdicts[result["offset"]] = clean
            sign = 1 if result["offset"] > 0 else -1
            bracket[sign][0 if clean else 1] = abs(result["offset"])

    for _ in range(2):
        probe([sign * sum(bracket[sign]) / 2 for sign in (1, -1)])
    ends = [sign * LOCK_BRACKET[0] for sign in (1, -1) if not clean_below_unclean(verdicts, sign)]
    if ends:
        probe(ends)
    window = lock_window(verdicts)
    width = max(bracket[1][1] - bracket[1][0], bracket[-1][1] - bracket[-1][0])
    return {"window": window, "bracket": width}
