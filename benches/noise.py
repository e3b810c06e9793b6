#!/usr/bin/env python3
#------------------------------------------------------------------------------
# noise.py  Phase noise estimates of the ring, pump and reference
#------------------------------------------------------------------------------
"""Usage:
    noise.py [--corner tt] [--out DIR] --params PARAMS
    noise.py [--corner tt] [--out DIR] --band B --vctrl V --trim T

Every figure here is an estimate built from simulated sensitivities and
device noise. None of it is the jitter of a noiseless transient.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import random
import re
import resource

import numpy as np

import blocks
import deckrun
import held
from deckrun import BenchError

#------------------------------------------------------------------------------
# Settings
#------------------------------------------------------------------------------

KICKS          = 20              # full kicks over one cycle, kick k at phase k/KICKS
CHECK_PHASES   = (0, 5, 10, 15)  # phases kicked again at half charge
KICK_CHARGE    = 1e-15           # C, near 2% of the node's charge swing
KICK_RAMP      = 0.5e-12         # s, trapezoid edges
KICK_FLAT      = 1.0e-12         # s, trapezoid top
KICK_SEED      = 7               # order of the kick phases
SETTLE_S       = 2.0e-9          # unkicked start; the .ic lands near the running waveform
GAP_CYCLES     = 1.25            # least spacing of two kicks
LEAD_CYCLES    = 4.0             # restart to the first kick
TAIL_CYCLES    = 2.5             # last kick to the end of the run
SLOPE_WINDOW   = (1.0, 3.9)      # cycles after the restart read for the line slopes
RECOVER_CYCLES = 0.75            # crossings this soon after a kick are not fitted
BASELINE_DEGREE = 8              # slow drift of the unkicked ring (plate and coupling caps)
LINEAR_LIMIT   = 0.12            # half-kick mismatch allowed, share of the largest response
TRAN_STEP      = 3.5e-12         # as the ring bench
NOISE_POINTS   = 64              # frozen stage points over one cycle
LINE_TEST_V    = 7.5e-3          # V, each bias line raised by a current of this over its impedance
STAGES         = 4
BOLTZMANN      = 1.380649e-23
NOISE_FREQUENCIES = [10 ** (5 + 0.5 * k) for k in range(11)]   # 100 kHz to 10 GHz, two a decade
PUMP_FREQUENCIES  = [10 ** (3 + 0.5 * k) for k in range(15)]   # 1 kHz to 10 GHz, two a decade
FLICKER_AT     = 1e5
OFFSET         = 1e6
REF_HZ_DEFAULT = 250e6
RATIOS         = (16, 12)        # divide ratios whose bands are measured

def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


#------------------------------------------------------------------------------
# Raw files and crossings
#------------------------------------------------------------------------------

def read_raw(path):
    """{vector: array} of an ngspice binary raw file with one real plot."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no raw file")
    data = path.read_bytes()
    head, mark, body = data.partition(b"Binary:\n")
    if not mark:
        raise BenchError(f"{path}: not a binary raw file")
    text = head.decode(errors="replace")
    variables = re.search(r"No\. Variables:\s*(\d+)", text)
    points = re.search(r"No\. Points:\s*(\d+)", text)
    if not variables or not points or "Flags: real" not in text:
        raise BenchError(f"{path}: garbled raw header")
    count, length = int(variables[1]), int(points[1])
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", text.split("Variables:")[-1])
    if len(names) != count or len(body) < 8 * count * length or length < 2:
        raise BenchError(f"{path}: garbled raw file")
    values = np.frombuffer(body[:8 * count * length], dtype="<f8").reshape(length, count)
    return {name.lower(): values[:, index].copy() for index, name in enumerate(names)}


def crossings(times, values, rising=True):
    """Times where values cross zero in one direction, linearly interpolated."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    before, after = values[:-1], values[1:]
    if rising:
        found = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = np.nonzero((before > 0) & (after <= 0))[0]
    step = times[found + 1] - times[found]
    return times[found] - values[found] * step / (values[found + 1] - values[found])


#------------------------------------------------------------------------------
# Impulse sensitivity
#------------------------------------------------------------------------------

def crossing_predictor(rising):
    """Time of the n-th rising p1 - n1 crossing after the last one of a run.

    The band plates and coupling caps still settle after the unkicked run,
    so its period keeps growing by a shrinking step. The steps are taken as
    geometric, which puts the kicks of a 20 ns run within a few percent of
    a cycle of their phase.
    """
    rising = np.asarray(rising, float)
    if len(rising) < 5:
        raise BenchError("too few ring cycles to place the kicks")
    periods = np.diff(rising)
    steps = np.diff(periods[-4:])
    ratio = 0.0
    if np.all(steps > 0) or np.all(steps < 0):
        ratio = float(np.clip(np.mean(steps[1:] / steps[:-1]), 0.0, 0.9))
    last = periods[-1]
    final = last + steps[-1] * ratio / (1 - ratio)

    def predict(n):
        return rising[-1] + n * final - (final - last) * ratio * (1 - ratio ** n) / (1 - ratio)
    return predict


def kick_plan(start, predict, kicks=KICKS, check=CHECK_PHASES, seed=KICK_SEED):
    """[(centre time, charge, phase index)] of the kicks, in time order.

    predict(n) is the time of the n-th rising p1 - n1 crossing to come. Kick
    k lands at phase k/kicks of a cycle, at least GAP_CYCLES after the last
    kick. The phases are taken in a seeded random order: in phase order the
    running sum of the steps is smooth and the drift polynomial takes up part
    of it. A half-size kick follows the full kick of each phase in check, so
    that both land on nearly the same phase.
    """
    phases = list(range(kicks))
    random.Random(seed).shuffle(phases)
    order = []
    for index in phases:
        order.append((index, KICK_CHARGE))
        if index in check:
            order.append((index, KICK_CHARGE / 2))
    plan, last, cycle = [], None, 0
    for index, charge in order:
        while True:
            period = predict(cycle + 1) - predict(cycle)
            centre = predict(cycle) + index / kicks * period
            earliest = start if last is None else last + GAP_CYCLES * period
            if centre >= earliest - 1e-6 * period:
                break
            cycle += 1
        plan.append((centre, charge, index))
        last = centre
    return plan


def kick_source(plan):
    """A PWL current source into p1 with one trapezoid a kick."""
    points = ["0 0"]
    width = 2 * KICK_RAMP + KICK_FLAT
    for centre, charge, _ in plan:
        level = charge / (KICK_RAMP + KICK_FLAT)
        start = centre - width / 2
        for offset, current in ((0, 0), (KICK_RAMP, level), (KICK_RAMP + KICK_FLAT, level), (width, 0)):
            points.append(f"{start + offset:.9e} {current:.6e}")
    return "Ikick 0 p1 pwl(" + " ".join(points) + ")"


def fit_phase_steps(sequences, kicks, period, degree=BASELINE_DEGREE, recover=RECOVER_CYCLES):
    """Time step of every kick from crossing sequences, fitted jointly.

    sequences: arrays of crossing times, one for each node pair and direction.
    kicks: [(start, end)] of each kick. Each sequence is a smooth polynomial in
    its crossing count plus a step at every kick, shared by all sequences.
    Crossings from a kick's start to recover periods after its end are left
    out, because the amplitude is still settling there. Returns (steps in s,
    later positive, and the rms residual in s).
    """
    kicks = list(kicks)
    first = min(start for start, _ in kicks) - 3 * period
    rows, targets = [], []
    columns = len(sequences) * (degree + 1) + len(kicks)
    for number, times in enumerate(sequences):
        times = np.asarray(times, float)
        index = np.arange(len(times), dtype=float)
        keep = times > first
        for start, end in kicks:
            keep &= ~((times > start - 0.02 * period) & (times < end + recover * period))
        if keep.sum() < degree + 2:
            raise BenchError("too few crossings left to fit the ring's phase")
        used = index[keep]
        middle, half = used.mean(), max((used.max() - used.min()) / 2, 1.0)
        for count, when in zip(index[keep], times[keep]):
            row = np.zeros(columns)
            x = (count - middle) / half
            row[number * (degree + 1):(number + 1) * (degree + 1)] = [x ** power for power in range(degree + 1)]
            for kick, (start, end) in enumerate(kicks):
                row[len(sequences) * (degree + 1) + kick] = 1.0 if when > end else 0.0
            rows.append(row)
            targets.append(when - first)
    matrix, target = np.array(rows), np.array(targets)
    scale = np.abs(matrix).max(axis=0)
    if np.any(scale == 0):
        raise BenchError("a kick has no crossing after it to fit")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    if rank < columns:
        raise BenchError("the kick fit is singular: kicks too close or too few crossings")
    solution /= scale
    residual = target - matrix @ solution
    return solution[len(sequences) * (degree + 1):], float(np.sqrt(np.mean(residual ** 2)))


def phase_of(time_value, rising_p1):
    """Phase (0..1) of a time in the cycle that starts at a rising p1 - n1 crossing."""
    rising_p1 = np.asarray(rising_p1, float)
    place = np.searchsorted(rising_p1, time_value) - 1
    if place < 0 or place + 1 >= len(rising_p1):
        raise BenchError("a kick lies outside the ring's crossings")
    return (time_value - rising_p1[place]) / (rising_p1[place + 1] - rising_p1[place])


def sensitivity_from_steps(steps, charges, period):
    """Phase per charge (rad/C) of each kick: a later crossing is a phase lag."""
    return -2 * math.pi * np.asarray(steps, float) / period / np.asarray(charges, float)


def on_grid(phases, values, points):
    """Periodic linear interpolation of samples at phases (0..1) onto k/points."""
    phases, values = np.asarray(phases, float) % 1.0, np.asarray(values, float)
    order = np.argsort(phases)
    return np.interp(np.arange(points) / points, phases[order], values[order], period=1.0)


def shifted_half_cycle(values):
    """Samples on a uniform grid moved by half a cycle (the partner output)."""
    values = np.asarray(values, float)
    if len(values) % 2:
        raise BenchError("the phase grid needs an even number of points")
    return np.roll(values, -len(values) // 2)


#------------------------------------------------------------------------------
# Phase noise algebra
#------------------------------------------------------------------------------
# Phase noise of an oscillator from its impulse sensitivity function and a
# cyclostationary noise current, after "A Low Power Frequency Synthesizer
# for Wireless Biotelemetry" (talk slides), section Phase Noise Theory,
# slides "Oscillators are Time-Variant Systems" and "Hajimiri Phase Noise
# Model". With h(t, tau) = Gamma(w0 tau)/q_max u(t - tau), phase is the
# integral of g(theta) i(t), g = Gamma/q_max. For a white current of
# single-sided density S(theta) and a flicker part K(theta)/f, each a
# stationary source modulated over the cycle (Gamma_eff = Gamma * modulation):
#
#   S_phi(f) = A/f^2 + B/f^3      (rad^2/Hz, single-sided, L = S_phi/2)
#   A = mean(g^2 S) / (2 pi)^2
#   B = mean(g sqrt(K))^2 / (2 pi)^2
#
# For white noise this gives L = Gamma_rms^2/q_max^2 (i^2/df)/(2 dw^2). The
# slides write 4 dw^2, which counts a sinusoid's squared amplitude as its
# power in 1 Hz. The estimate keeps the larger value, 3 dB above the slides.
# A slow source with a frequency slope s (Hz per V or A) and density S_v
# adds S_phi = s^2 S_v / f^2.

def sphi_coefficients(sensitivity, white, flicker, sign=None):
    """(A, B) of one noise current over a uniform phase grid.

    sensitivity: g(theta) in rad/C; white: S(theta) in A^2/Hz; flicker:
    K(theta) in A^2, the flicker density being K/f; sign: +1 or -1 where the
    slow source reaches the node with reversed polarity (a tail current
    steered to the other output).
    """
    g = np.asarray(sensitivity, float)
    white, flicker = np.asarray(white, float), np.asarray(flicker, float)
    sign = np.ones(len(g)) if sign is None else np.asarray(sign, float)
    if not (len(g) == len(white) == len(flicker) == len(sign)) or len(g) == 0:
        raise BenchError("sensitivity and noise grids differ in length")
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise BenchError("non-finite sensitivity or noise density")
    if np.any(white < 0) or np.any(flicker < 0):
        raise BenchError("negative noise density")
    a = float(np.mean(g ** 2 * white)) / (2 * math.pi) ** 2
    b = float(np.mean(g * sign * np.sqrt(flicker))) ** 2 / (2 * math.pi) ** 2
    return a, b


def sphi_at(a, b, frequency):
    return a / frequency ** 2 + b / frequency ** 3


def l_from_sphi(sphi):
    """L(f) in dBc/Hz from a single-sided S_phi in rad^2/Hz."""
    if sphi <= 0:
        raise BenchError("phase noise density must be positive")
    return 10 * math.log10(sphi / 2)


def sphi_from_l(l_dbc):
    return 2 * 10 ** (l_dbc / 10)


def flicker_split(frequencies, density, low=FLICKER_AT, high=1e8):
    """(white, K) of a density W + K/f read at two frequencies."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    at_low = float(np.interp(math.log10(low), np.log10(frequencies), density))
    at_high = float(np.interp(math.log10(high), np.log10(frequencies), density))
    flicker = max(at_low - at_high, 0.0) / (1 / low - 1 / high)
    white = max(at_high - flicker / high, 0.0)
    return white, flicker


def density_at(frequencies, density, frequency):
    """Log-log interpolation of a density."""
    return float(10 ** np.interp(math.log10(frequency), np.log10(frequencies), np.log10(density)))


#------------------------------------------------------------------------------
# Ring operating point
#------------------------------------------------------------------------------

def ring_point(ring, target):
    """(band, vctrl) that the search and the loop reach for a ring frequency."""
    hold = ring.get("hold") or {}
    if not hold:
        raise BenchError("the ring has no band frequencies")
    band = min(hold, key=lambda b: abs(hold[b] - target))
    curve = (ring.get("curves") or {}).get(band)
    points = ring.get("v") or []
    if not curve or len(curve) != len(points):
        raise BenchError(f"band {band} has no curve over the vctrl window")
    order = np.argsort(curve)
    vctrl = float(np.interp(target, np.asarray(curve)[order], np.asarray(points)[order]))
    return int(band), vctrl


#------------------------------------------------------------------------------
# Ring transients
#------------------------------------------------------------------------------

def ring_saves():
    text = ring_vco_text()
    outputs = [f"v({side}{stage})" for stage in range(1, STAGES + 1) for side in "pn"]
    return outputs + [line_vector(line, text) for line in stage_lines(text)] + ["v(xring.slow)", "v(xring.low3)"]


def ring_run(runner, band, vctrl, stop, extra="", state=None, everything=False):
    """Waves of the ring bench.

    state is {"ic": {node: volts}, "nodeset": {node: volts}}; its .ic lines
    replace the deck's own, and the node set lets the operating point
    converge without gmin stepping.
    """
    saves = ["all"] if everything else ring_saves()
    lines = [extra, f".tran 0.5p {stop:.6e} 0 {TRAN_STEP:.3g}", ".save " + " ".join(saves)]
    folder, text = runner.deck("ring_isf_tb", dict(band=band, vctrl=round(vctrl, 5)), "\n".join(lines))
    if state:
        text = re.sub(r"(?im)^\.ic\b.*$", "", text)
        for card in ("ic", "nodeset"):
            pairs = [f"v({node})={value:.9g}" for node, value in sorted(state.get(card, {}).items())]
            text += "".join(f"\n.{card} " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
    deckrun.run_ngspice(folder, "ring_isf_tb", text, expect_end="isf run done")
    return read_raw(folder / "isf.raw")


def bias_nodes(text=None):
    """Nodes of cgm_bias and the ring's tuning branch, which a restart leaves to the operating point.

    The bias lines must take their level from the operating point, so that a
    test current on a line is settled when the restarted run begins.
    """
    text = ring_vco_text() if text is None else text
    lines, _ = ring_lines(text)
    _, tuning = grow(lines, set(tuning_lines(text)), RAILS | {"vctrl", FAST_LINE}, gates=True)
    return {f"xring.{node}" for node in tuning - {"vctrl", FAST_LINE}} | {FAST_LINE, "vbn_slow", "vbp", "icp_ref"}


def restart_state(waves, bias, driven):
    """{"ic", "nodeset"} of node voltages at the end of a run.

    Every plain node is held by .ic, apart from the bias nodes (those of
    cgm_bias included), which get a node set, and the nodes driven by sources.
    """
    state = {"ic": {}, "nodeset": {}}
    for name, values in waves.items():
        found = re.fullmatch(r"v\(([^()#]+)\)", name)
        if not found or found[1] in driven:
            continue
        card = "nodeset" if found[1] in bias or found[1].startswith("xbias.") else "ic"
        state[card][found[1]] = float(values[-1])
    if not {"p1", "n1", "xring.slow"} <= set(state["ic"]) or FAST_LINE not in state["nodeset"]:
        raise BenchError("the settling run saved no ring state to restart from")
    return state


def differential(waves, stage):
    return waves[f"v(p{stage})"] - waves[f"v(n{stage})"]


def cycle_points(waves, points):
    """Voltages of the last whole cycle at phases k/points, and its period."""
    times = waves["time"]
    rising = crossings(times, differential(waves, 1))
    if len(rising) < 4:
        raise BenchError("the ring did not run in the settling run")
    start, end = rising[-2], rising[-1]
    period = end - start
    at = start + np.arange(points) / points * period
    sampled = {name: np.interp(at, times, waves[name]) for name in waves if name != "time"}
    return sampled, period, rising


def isf_measure(runner, band, vctrl):
    """Kicked run of the ring; the sensitivity and operating data on the grid.

    The kicked run restarts from the state at the end of the settling run,
    so its time is counted from there and it does not settle again.
    """
    settle = ring_run(runner, band, vctrl, SETTLE_S + 0.3e-9, everything=True)
    _, period, rising = cycle_points(settle, KICKS)
    restart = settle["time"][-1]
    state = restart_state(settle, bias_nodes(), deckrun.driven_nodes("ring_isf_tb"))
    plan = kick_plan(restart + LEAD_CYCLES * period, crossing_predictor(rising))
    plan = [(centre - restart, charge, index) for centre, charge, index in plan]
    waves = ring_run(runner, band, vctrl, plan[-1][0] + TAIL_CYCLES * period, kick_source(plan), state)
    found = isf_analyse(settle, waves, plan)
    found.update(settle=settle, kicked=waves, state=state)
    return found


def isf_analyse(settle, waves, plan, grid_points=NOISE_POINTS):
    points, period, _ = cycle_points(settle, grid_points)
    swing = float(np.ptp(settle["v(p1)"][settle["time"] > SETTLE_S - 1e-9]))
    times = waves["time"]
    sequences = []
    for stage in range(1, STAGES + 1):
        signal = differential(waves, stage)
        sequences += [crossings(times, signal, True), crossings(times, signal, False)]
    half = KICK_RAMP + KICK_FLAT / 2
    spans = [(centre - half, centre + half) for centre, _, _ in plan]
    steps, residual = fit_phase_steps(sequences, spans, period)
    charges = [charge for _, charge, _ in plan]
    g = sensitivity_from_steps(steps, charges, period)
    phases = np.array([phase_of(centre, sequences[0]) for centre, _, _ in plan])

    # A half-size kick must give the same sensitivity as its full twin, moved
    # along the measured curve by the small difference in their phases.
    full = [k for k, (_, charge, _) in enumerate(plan) if charge == KICK_CHARGE]
    check = [k for k, (_, charge, _) in enumerate(plan) if charge != KICK_CHARGE]
    grid = on_grid(phases[full], g[full], grid_points)
    largest = float(np.abs(grid).max())
    fine = on_grid(phases[full], g[full], 1000)
    slope = (np.roll(fine, -1) - np.roll(fine, 1)) / 2 * 1000
    mismatch = 0.0
    for k in check:
        twin = next(j for j in full if plan[j][2] == plan[k][2])
        shift = (phases[k] - phases[twin] + 0.5) % 1.0 - 0.5
        expected = g[twin] + slope[int(round(phases[twin] * 1000)) % 1000] * shift
        mismatch = max(mismatch, abs(g[k] - expected) / largest)
    if mismatch > LINEAR_LIMIT:
        raise BenchError(f"kicks are not linear: half-size kicks differ by {100 * mismatch:.0f}% of the peak")

    # node capacitance from the step each kick makes, against the same
    # instants one period earlier
    v = waves["v(p1)"]
    capacitance = []
    for k in full:
        start, end = spans[k][0] - KICK_RAMP, spans[k][1] + KICK_RAMP
        jump = (np.interp(end, times, v) - np.interp(start, times, v)
                - np.interp(end - period, times, v) + np.interp(start - period, times, v))
        if jump > 0:
            capacitance.append(plan[k][1] / jump)
    if len(capacitance) < len(full) // 2:
        raise BenchError("the kicks made no readable voltage step on p1")
    node_c = float(np.median(capacitance))
    # n1 must follow p1 half a cycle later for the partner's sensitivity
    symmetry = float(np.max(np.abs(points["v(n1)"] - shifted_half_cycle(points["v(p1)"])))) / swing
    return dict(period=period, points=points, swing=swing, sensitivity=grid, residual=residual, symmetry=symmetry,
                mismatch=mismatch, node_c=node_c, q_max=node_c * swing, largest_step=float(np.abs(steps).max()),
                phases=phases, samples=g, plan=plan)


#------------------------------------------------------------------------------
# Frozen stage noise
#------------------------------------------------------------------------------

RAILS = {"vdd", "vss"}
BAND_NODES = {"slow", "low3"}
STAGE_OUTSIDE = ["p1", "n1", "p4", "n4", "band4", "band3", "band2", "band1", "band0", "slow", "low3"]
FAST_LINE = "vbn_fast"


def ring_vco_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (deckrun.SPICE / "ring_vco.sp").read_text()


def ring_lines(text):
    """Element lines of ring_vco, comments dropped."""
    found = deckrun.subcircuits(text)
    if "ring_vco" not in found:
        raise BenchError("no ring_vco subcircuit was found")
    return [re.sub(r"\s+\$.*$", "", line) for line in found["ring_vco"][1]], found["ring_vco"][0]


def grow(lines, seeds, shared, gates=False):
    """(chosen lines, nodes) reached from seeds through drains, sources and plates.

    With gates set, the gate of every chosen transistor is followed too.
    Shared nodes are never followed.
    """
    nodes, chosen, grown = set(seeds), [], True
    while grown:
        grown = False
        for line in lines:
            words = line.split()
            if line in chosen or len(words) < 4:
                continue
            transistor = words[0][0] in "nN"
            terminals = [words[1], words[3]] if transistor else words[1:3]
            if set(terminals) & nodes:
                chosen.append(line)
                reached = set(words[1:4]) if transistor and gates else set(terminals)
                nodes |= reached - set(shared)
                grown = True
    return chosen, nodes


def cut_out(text, name, seeds, shared, ports, gates=False):
    """Part of ring_vco as its own subcircuit.

    An element belongs to the part when a drain, source or plate terminal
    reaches a seed node through nodes that are not shared.
    """
    lines, _ = ring_lines(text)
    chosen, nodes = grow(lines, seeds, shared, gates)
    used = set()
    for line in chosen:
        words = line.split()
        used |= set(words[1:5] if words[0][0] in "nN" else words[1:3])
    stray = used - nodes - set(ports)
    if stray or not any(line.split()[0][0] in "nN" for line in chosen):
        raise BenchError(f"{name} could not be cut out of ring_vco (stray nodes {sorted(stray)})")
    return "\n".join([f".subckt {name} " + " ".join(ports), *chosen, f".ends {name}"])


def stage_lines(text):
    """Bias lines of stage 1: the gates of its devices whose source is vss, vbn_fast first."""
    lines, _ = ring_lines(text)
    chosen, _ = grow(lines, {"p1", "n1"}, RAILS | BAND_NODES)
    found = []
    for line in chosen:
        words = line.split()
        if words[0][0] in "nN" and words[3] == "vss" and words[2] not in found:
            found.append(words[2])
    if FAST_LINE not in found:
        raise BenchError(f"no stage tail hangs on {FAST_LINE}")
    return [FAST_LINE] + [line for line in found if line != FAST_LINE]


def stage_ports(lines):
    return STAGE_OUTSIDE + list(lines) + ["vdd", "vss"]


def stage_subcircuit(text, lines=None):
    lines = stage_lines(text) if lines is None else lines
    return cut_out(text, "ring_stage", {"p1", "n1"}, RAILS | BAND_NODES | set(lines), stage_ports(lines))


def tuning_lines(text):
    """The stage lines that ring_vco makes itself, which the tuning block drives."""
    _, ports = ring_lines(text)
    lines = [line for line in stage_lines(text) if line not in ports]
    if not lines:
        raise BenchError("no stage line is driven inside ring_vco")
    return lines


def tuning_subcircuit(text):
    """Everything that drives the internal lines, cut at vctrl, vbn_fast and the rails."""
    lines = tuning_lines(text)
    ports = ["vctrl", *lines, FAST_LINE, "vdd", "vss"]
    return cut_out(text, "ring_tuning", set(lines), RAILS | {"vctrl", FAST_LINE}, ports, gates=True)


def line_vector(line, text=None):
    """The saved vector of a bias line in the ring bench."""
    _, ports = ring_lines(ring_vco_text() if text is None else text)
    return f"v({line})" if line in ports else f"v(xring.{line})"


def stage_devices(text, lines):
    """Roles of the stage's transistors for the flicker shares and the hand estimate.

    Returns {tail: (p-side device, n-side device)} for every device whose
    gate is a bias line, the cross-pair devices (gate on p1 or n1), every
    transistor, and the two load resistors.
    """
    found = []
    for line in text.split("\n")[1:-1]:
        words = line.split()
        found.append((words[0].lower(), [word.lower() for word in words[1:5]]))
    transistors = [name for name, _ in found if name[0] == "n"]
    tails, cross = {}, []
    for name, nodes in found:
        if name[0] != "n":
            continue
        if nodes[1] in lines:
            sides = [(other, terminals[0]) for other, terminals in found
                     if other[0] == "n" and terminals[2] == nodes[0] and terminals[0] in ("p1", "n1")]
            p_side = [other for other, drain in sides if drain == "p1"]
            n_side = [other for other, drain in sides if drain == "n1"]
            if len(p_side) != 1 or len(n_side) != 1:
                raise BenchError(f"tail {name} does not feed one device on each output")
            tails[name] = (p_side[0], n_side[0])
        elif nodes[1] in ("p1", "n1"):
            cross.append(name)
    loads = [name for name, nodes in found if name[0] == "r" and {nodes[0], nodes[1]} in ({"vdd", "p1"}, {"vdd", "n1"})]
    if not tails or not cross or len(loads) != 2:
        raise BenchError("the stage has no tail, cross pair or load resistors")
    gates = {name: nodes[1] for name, nodes in found if name[0] == "n"}
    return dict(tails=tails, cross=cross, transistors=transistors, loads=loads, gates=gates)


def line_source(line):
    return f"vline_{line}"


def stage_noise(runner, band, points, crossing):
    """Noise of the frozen stage at every grid point.

    Returns the densities of the differential (ip - in) and common ((ip +
    in)/2) output currents, the flicker density at FLICKER_AT of each
    transistor's contribution to the differential current and of each
    tail's to the common current, the response of both currents to every
    bias line, and gm and load conductance at the grid point crossing.
    """
    count = len(points["v(p1)"])
    text = ring_vco_text()
    lines = stage_lines(text)
    subcircuit = stage_subcircuit(text, lines)
    roles = stage_devices(subcircuit, lines)
    sources = [f"{line_source(line)} {line} 0 dc 0" for line in lines]
    instance = "Xstage " + " ".join(stage_ports(lines)[:-1]) + " 0 ring_stage"

    def frozen(k):
        values = dict(vinp=points["v(p4)"][k], vinn=points["v(n4)"][k], voutp=points["v(p1)"][k],
                      voutn=points["v(n1)"][k], vslow=points["v(xring.slow)"][k], vlow3=points["v(xring.low3)"][k])
        values.update({line_source(line): points[line_vector(line, text)][k] for line in lines})
        return [f"alter {name} dc = {value:.6f}" for name, value in values.items()]

    control = [".control"]
    for k in range(count):
        control += frozen(k)
        control += ["noise v(hp,hn) vinp dec 2 1e5 1e10 1", "setplot noise1",
                    "let s = onoise_spectrum * onoise_spectrum", f'echo "stage_noise {k} d $&s"']
        for name in roles["transistors"]:
            control += [f"let s = onoise_n.xstage.{name}_1overf[0] ^ 2", f'echo "stage_flicker {k} {name} $&s"']
        control += ["destroy all", "noise v(hc) vinp dec 2 1e5 1e10 1", "setplot noise1",
                    "let s = onoise_spectrum * onoise_spectrum", f'echo "stage_noise {k} c $&s"']
        for name in roles["tails"]:
            control += [f"let s = onoise_n.xstage.{name}_1overf[0] ^ 2", f'echo "stage_common {k} {name} $&s"']
        control += ["destroy all", "alter vinp ac = 0"]
        for line in lines:
            source = line_source(line)
            control += [f"alter {source} ac = 1", "ac lin 1 1e5 1e5", "let h = real(v(hp) - v(hn))",
                        f'echo "stage_bias {k} {line}_d $&h"', "let h = real(v(hc))",
                        f'echo "stage_bias {k} {line}_c $&h"', f"alter {source} ac = 0", "destroy all"]
        control += ["alter vinp ac = 1"]
    control += frozen(crossing) + ["op"]
    control += [f'echo "stage_gm {name} $&@n.xstage.{name}[gm]"' for name in list(roles["tails"]) + roles["cross"]]
    control += [f'echo "stage_load {name} $&@r.xstage.{name}[resistance]"' for name in roles["loads"]]
    control += ['echo "stage noise done"', ".endc"]
    params = dict(band=band, vslow=0, vlow3=0, vp4=0, vn4=0, vp1=0, vn1=0)
    extra = "\n".join([subcircuit, *sources, instance, *control])
    log = runner.run("ring_stage_noise_tb", params, extra, expect_end="stage noise done")

    densities = {"d": np.zeros((count, len(NOISE_FREQUENCIES))), "c": np.zeros((count, len(NOISE_FREQUENCIES)))}
    seen = set()
    for k, label, numbers in re.findall(r"(?m)^\"?stage_noise (\d+) ([dc]) ([^\"\n]*)", log):
        values = [float(word) for word in numbers.split()]
        if len(values) != len(NOISE_FREQUENCIES):
            raise BenchError("a stage noise run printed the wrong number of points")
        densities[label][int(k)] = values
        seen.add((int(k), label))
    if len(seen) != 2 * count:
        raise BenchError(f"stage noise found {len(seen)} of {2 * count} runs")
    flicker = read_table(log, "stage_flicker", roles["transistors"], count)
    common = read_table(log, "stage_common", list(roles["tails"]), count)
    bias = read_table(log, "stage_bias", [f"{line}_{part}" for line in lines for part in "dc"], count)
    gm = {name: abs(float(value)) for name, value in re.findall(r"(?m)^\"?stage_gm (\S+) ([-+0-9.eE]+)", log)}
    load = [float(value) for value in re.findall(r"(?m)^\"?stage_load \S+ ([-+0-9.eE]+)", log)]
    if len(gm) != len(roles["tails"]) + len(roles["cross"]) or len(load) != 2 or min(load) <= 0:
        raise BenchError("the stage run printed no gm or load for the hand estimate")
    if min(gm[name] for name in roles["tails"]) <= 0:
        raise BenchError("a stage tail has no gm at the crossing")
    return dict(densities=densities, flicker=flicker, common=common, roles=roles, bias=bias, lines=lines,
                gm=gm, conductance=sum(1 / value for value in load))


def read_table(log, label, names, count):
    """{name: array over the grid} of lines 'label k name value'."""
    table = {name: np.full(count, np.nan) for name in names}
    for k, name, value in re.findall(rf"(?m)^\"?{label} (\d+) (\S+) ([-+0-9.eE]+)", log):
        if name in table and int(k) < count:
            table[name][int(k)] = float(value)
    for name, values in table.items():
        if np.any(np.isnan(values)):
            raise BenchError(f"the stage run printed no {label} for {name} at every point")
    return table


def stage_sources(densities, frequency):
    """(white at the ring frequency, flicker K) on the grid for one density table."""
    white, flicker = [], []
    for row in densities:
        if np.any(row <= 0):
            raise BenchError("a stage noise density is zero or negative")
        white.append(density_at(NOISE_FREQUENCIES, row, frequency))
        flicker.append(flicker_split(NOISE_FREQUENCIES, row)[1])
    return np.array(white), np.array(flicker)


def tuning_instance(text):
    lines = tuning_lines(text)
    return "Xtune vctrl " + " ".join(lines) + f" {FAST_LINE} vdd_ring 0 ring_tuning", [FAST_LINE] + lines


def line_impedances(runner, vctrl):
    """({line: ohms at 1 kHz}, {line: dv/dvctrl}) of the bias lines, from cgm_bias and the tuning block."""
    text = ring_vco_text()
    instance, lines = tuning_instance(text)
    control = [".control", "op", "ac lin 1 1e3 1e3"]
    for line in lines:
        control += [f'let g = real(v({line}))', f'echo "line_gain {line} $&g"']
    control += ["alter vctrl ac = 0"]
    for line in lines:
        control += [f"alter iline_{line} ac = 1", "ac lin 1 1e3 1e3", f"let z = real(v({line}))",
                    f'echo "line_impedance {line} $&z"', f"alter iline_{line} ac = 0", "destroy all"]
    control += ['echo "line impedance done"', ".endc"]
    probes = [f"iline_{line} 0 {line} dc 0 ac 0" for line in lines]
    extra = "\n".join([tuning_subcircuit(text), instance, *probes, *control])
    log = runner.run("ring_bias_noise_tb", dict(vctrl=round(vctrl, 5)), extra, expect_end="line impedance done")
    gains = read_table(log.replace("line_gain ", "line_gain 0 "), "line_gain", lines, 1)
    ohms = read_table(log.replace("line_impedance ", "line_impedance 0 "), "line_impedance", lines, 1)
    for line in lines:
        if not ohms[line][0] > 0:
            raise BenchError(f"the bias line {line} has no positive impedance")
    return {line: float(ohms[line][0]) for line in lines}, {line: float(gains[line][0]) for line in lines}


def bias_noise(runner, vctrl, slopes):
    """Frequency noise that the bias lines put on the ring, by source block.

    The lines drive a sum weighted by the ring's slope to each (in GHz/V),
    so noise that reaches several lines (Iv on av and bx, vbn_fast on bx
    through If) is counted once with its sign. Returns {group: (white, K)}
    of S_f in Hz^2/Hz for cgm_bias (bias), the tuning block (tuning) and
    their sum (total).
    """
    text = ring_vco_text()
    instance, lines = tuning_instance(text)
    if set(slopes) != set(lines):
        raise BenchError("the slopes and the bias lines differ")
    adders, last = [], "0"
    for index, line in enumerate(lines):
        node = "fline" if index == len(lines) - 1 else f"fsum{index}"
        adders.append(f"esum{index} {node} {last} {line} 0 {slopes[line] / 1e9:.6e}")
        last = node
    control = [".control", "noise v(fline) vctrl dec 2 1e5 1e10 1", "setplot noise1", "set filetype=binary",
               "write bias_noise.raw", 'echo "bias noise done"', ".endc"]
    extra = "\n".join([tuning_subcircuit(text), instance, *adders, *control])
    folder, deck = runner.deck("ring_bias_noise_tb", dict(vctrl=round(vctrl, 5)), extra)
    deckrun.run_ngspice(folder, "ring_bias_noise_tb", deck, expect_end="bias noise done")
    spectra = read_raw(folder / "bias_noise.raw")
    return line_groups(spectra)


def line_groups(spectra):
    """{bias, tuning, total: (white, K)} in Hz^2/Hz from a noise1 plot of the weighted line sum."""
    if "onoise_spectrum" not in spectra or "frequency" not in spectra:
        raise BenchError("the bias noise run wrote no output spectrum")
    frequencies = spectra["frequency"]
    if len(frequencies) != len(NOISE_FREQUENCIES):
        raise BenchError("the bias noise run wrote the wrong number of points")
    total = spectra["onoise_spectrum"] ** 2 * 1e18
    groups = {"bias": np.zeros(len(total)), "tuning": np.zeros(len(total))}
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]

    # every device has its own total beside one vector a noise source
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    for name in devices:
        values = spectra[name]
        owner = "tuning" if ".xtune." in name else "bias" if ".xbias." in name else None
        if owner is None:
            raise BenchError(f"the bias noise source {name} belongs to no block")
        groups[owner] += values ** 2 * 1e18
    if np.any(total <= 0) or np.max(np.abs(groups["bias"] + groups["tuning"] - total) / total) > 0.02:
        raise BenchError("the bias noise sources do not add up to the output noise")

    # The decoupling rolls vbn_fast off above about 20 MHz, which A/f^2
    # cannot follow, so the white level is read at 10 MHz, near the loop
    # bandwidth. It overstates the line above 20 MHz.
    found = {"total": flicker_split(frequencies, total, high=1e7)}
    for group, values in groups.items():
        found[group] = flicker_split(frequencies, np.maximum(values, 1e-300), high=1e7)
    return found


#------------------------------------------------------------------------------
# Ring estimate
#------------------------------------------------------------------------------

def frequency_in(waves, start, stop):
    """Mean frequency over a window, fitted to the crossings of every stage in both directions."""
    rows, targets, sequences = [], [], []
    times = waves["time"]
    for stage in range(1, STAGES + 1):
        for rising in (True, False):
            found = crossings(times, differential(waves, stage), rising)
            sequences.append(found[(found > start) & (found < stop)])
    if sum(len(found) for found in sequences) < 2 * len(sequences) or min(len(found) for found in sequences) < 1:
        raise BenchError("too few ring cycles to read a frequency")
    for number, found in enumerate(sequences):
        for count, when in enumerate(found):
            row = np.zeros(len(sequences) + 1)
            row[number], row[-1] = 1.0, count
            rows.append(row)
            targets.append(when - start)
    solution = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)[0]
    if not solution[-1] > 0:
        raise BenchError("the ring crossings give no period")
    return 1 / solution[-1]


def line_slopes(runner, band, vctrl, isf, impedances):
    """({line: df/dv in Hz/V}, line moves, frequency shifts) of the ring, from transients.

    Each run raises one line by a test current sized from its impedance.
    A raised line also moves the lines it feeds (av sets part of bx, and
    vbn_fast sets If), so the slopes come from solving the moves of every
    line in every run. Every run restarts from the state that the kicked
    run starts from, and reads the window that precedes its first kick.
    """
    text = ring_vco_text()
    lines = list(impedances)
    start, stop = (cycles * isf["period"] for cycles in SLOPE_WINDOW)
    if isf["plan"][0][0] - KICK_RAMP - KICK_FLAT < stop:
        raise BenchError("the first kick falls inside the line slope window")

    def levels(waves):
        keep = (waves["time"] > start) & (waves["time"] < stop)
        return np.array([np.mean(waves[line_vector(line, text)][keep]) for line in lines])
    base, base_frequency = levels(isf["kicked"]), frequency_in(isf["kicked"], start, stop)
    moves, shifts = [], []
    for index, line in enumerate(lines):
        node = line_vector(line, text)[2:-1]
        current = LINE_TEST_V / impedances[line]
        test = f"Itest 0 {node} {current:.4e}"
        raised = ring_run(runner, band, vctrl, stop + 0.1 * isf["period"], test, isf["state"])
        move = levels(raised) - base
        if move[index] < 0.2 * LINE_TEST_V:
            raise BenchError(f"the test current did not move {line}")
        moves.append(move)
        shifts.append(frequency_in(raised, start, stop) - base_frequency)
    moves = np.array(moves)
    if np.linalg.cond(moves) > 100:
        raise BenchError("the line moves are too alike to separate the slopes")
    slopes = np.linalg.solve(moves, np.array(shifts))
    return {line: float(slope) for line, slope in zip(lines, slopes)}, moves, shifts


def ring_estimate(runner, band, vctrl):
    isf = isf_measure(runner, band, vctrl)
    frequency = 1 / isf["period"]
    points = isf["points"]
    crossing = int(np.argmin(np.abs(points["v(p1)"] - points["v(n1)"])))
    stage = stage_noise(runner, band, points, crossing)
    tails, gates = stage["roles"]["tails"], stage["roles"]["gates"]

    # p1 and n1 noise as a differential and a common current, taken as
    # uncorrelated; n1 has p1's sensitivity half a cycle later
    g_p = isf["sensitivity"]
    g_n = shifted_half_cycle(g_p)
    g_d, g_c = (g_p - g_n) / 2, g_p + g_n
    zeros = np.zeros(len(g_d))
    white_d, _ = stage_sources(stage["densities"]["d"], frequency)
    white_c, flicker_c = stage_sources(stage["densities"]["c"], frequency)
    tail_common = sum(stage["common"][name] for name in tails) * FLICKER_AT
    a_d, _ = sphi_coefficients(g_d, white_d, zeros)
    a_c, b_c = sphi_coefficients(g_c, white_c, np.maximum(flicker_c - tail_common, 0.0))

    # Tail currents move every edge of a stage, and the frozen-point product
    # of sensitivity and steering cancels to within its own error there. The
    # bias lines and the flicker of every tail therefore use the ring's
    # slope to each line, read from transients. The slopes include the
    # ring's biased loads, which makes the tail shares upper estimates.
    impedances, gains = line_impedances(runner, vctrl)
    slopes, moves, shifts = line_slopes(runner, band, vctrl, isf, impedances)
    line_noise = bias_noise(runner, vctrl, slopes)
    frozen_slopes = {line: STAGES * float(np.mean(g_d * stage["bias"][f"{line}_d"] + g_c * stage["bias"][f"{line}_c"]))
                     / (2 * math.pi) for line in stage["lines"]}

    # Flicker is slow, so each transistor's share adds coherently over the
    # cycle. A tail's drain noise is twice its share of the common current
    # and acts as a gate shift of its own stage alone.
    b_d, shares, tail_parts = 0.0, {}, {}
    for name, density in stage["flicker"].items():
        if name in tails:
            drain = 4 * float(np.mean(stage["common"][name])) * FLICKER_AT
            share = (slopes[gates[name]] / (STAGES * stage["gm"][name])) ** 2 * drain
            tail_parts[name] = STAGES * share
        else:
            _, share = sphi_coefficients(g_d, zeros, density * FLICKER_AT)
            b_d += share
        shares[name] = share
    stages_a = STAGES * (a_d + a_c)
    stages_b = STAGES * (b_d + b_c) + sum(tail_parts.values())
    a = stages_a + line_noise["total"][0]
    b = stages_b + line_noise["total"][1]

    # hand check: stationary 4kT(2/R + gamma gm) at the output crossing,
    # gamma = 1, on the differential current with the same sensitivity
    temperature = runner.settings["temp"] + 273.15
    hand_white = 4 * BOLTZMANN * temperature * (stage["conductance"] + sum(stage["gm"].values()))
    hand_a = STAGES * float(np.mean(g_d ** 2)) * hand_white / (2 * math.pi) ** 2
    gamma = g_p * isf["q_max"]
    top = max(shares, key=shares.get)
    parts = {"stage white": (stages_a, 0.0), "stage flicker, pairs and loads": (0.0, STAGES * (b_d + b_c))}
    for name, value in tail_parts.items():
        parts[f"tail {name} flicker ({gates[name]})"] = (0.0, value)
    parts["cgm_bias on the lines"] = line_noise["bias"]
    parts["tuning block on the lines"] = line_noise["tuning"]
    return dict(a=a, b=b, frequency=frequency, gamma_rms=float(np.sqrt(np.mean(gamma ** 2))),
                gamma_dc=float(np.mean(gamma)), q_max=isf["q_max"], node_c=isf["node_c"], swing=isf["swing"],
                residual=isf["residual"], mismatch=isf["mismatch"], hand_a=hand_a, hand_white=hand_white,
                crossing_white=float(white_d[crossing]),
                sensitivity=g_p, symmetry=isf["symmetry"], share_common=a_c / (a_d + a_c),
                flicker_top=top, flicker_top_share=shares[top] / sum(shares.values()) if sum(shares.values()) else 0.0,
                stages_a=stages_a, stages_b=stages_b, parts=parts, slopes=slopes, frozen_slopes=frozen_slopes,
                moves=moves, shifts=shifts, line_kvco=sum(slopes[line] * gains[line] for line in slopes))


#------------------------------------------------------------------------------
# Pump and reference
#------------------------------------------------------------------------------

def pump_noise(runner, trim, vout):
    clock = cpu_seconds()
    # the idle operating point that settles the balance loop also gives the supply for the asserted levels
    control = [".control", *held.sample_lines(), "let a = v(vdd_pump)", 'set hi = "$&a"', "let a = v(vdd_pump) - 0.28",
               'set lo = "$&a"', *[f"alter v{pair}_{side} dc = ${level}" for pair in ("up", "dn")
                                   for side, level in (("p", "hi"), ("n", "lo"))],
               # an operating point comes first, so the spectrum is the plot before the integrated noise
               "noise v(hcp) ven dec 2 1e3 1e10", "setplot previous", "let s = onoise_spectrum * onoise_spectrum",
               'echo "pump_noise $&s"', "op", "let i = i(vcp)", 'echo "pump_dc $&i"', 'echo "pump noise done"',
               ".endc"]
    log = runner.run("pump_noise_tb", dict(trim=trim, vout=round(vout, 4)), "\n".join([held.cell(), *control]),
                     expect_end="pump noise done")
    found = re.findall(r"(?m)^\"?pump_noise ([^\"\n]*)", log)
    if not found:
        raise BenchError("the pump noise run printed nothing")
    density = np.array([float(word) for word in found[-1].split()])
    if len(density) != len(PUMP_FREQUENCIES) or np.any(density <= 0):
        raise BenchError("the pump noise run printed a garbled spectrum")
    white, flicker = flicker_split(PUMP_FREQUENCIES, density, low=1e4, high=1e8)
    if white <= 0:
        raise BenchError("the pump noise has no white level")
    return dict(white=white, corner=flicker / white, density=density, cpu=cpu_seconds() - clock)


def pump_at_trims(runner, ring, points, vctrl):
    """(pump noise, trim) of the noisiest trim among the model's loop points, each run at vctrl.

    ring["trims"] maps (band, N) to the trim of every loop point, and each
    (N, band) in points must be one of them. The parameter file holds one
    pump noise line for every point, so it takes the highest white level.
    """
    trims = ring.get("trims") or {}
    missing = [f"band {band} at N = {ratio}" for ratio, band in points if (band, ratio) not in trims]
    if not trims or missing:
        raise BenchError(f"no trim is known for {', '.join(missing) or 'any loop point'}")
    found = {trim: pump_noise(runner, trim, vctrl) for trim in sorted(set(trims.values()))}
    trim = max(found, key=lambda code: found[code]["white"])
    return found[trim], trim


def ref_noise(runner, ref_hz):
    """Reference receiver: timing jitter at its threshold, as a phase noise floor."""
    clock = cpu_seconds()
    log = runner.run("ref_noise_tb", {}, "", expect_end="ref noise done")
    total = deckrun.printed(log, "ref_noise_v2")
    slope = deckrun.printed(log, "ref_slope_v_per_s")
    if total <= 0 or slope <= 0:
        raise BenchError("the reference noise run found no noise or no edge")
    jitter = math.sqrt(total) / slope
    # one rising edge a reference period samples the broadband noise, so the
    # timing error is white over 0 to ref/2 with density 2 sigma^2/ref
    floor = (2 * math.pi * ref_hz) ** 2 * 2 * jitter ** 2 / ref_hz
    return dict(jitter=jitter, floor=floor, cpu=cpu_seconds() - clock)


#------------------------------------------------------------------------------
# Parameter lines
#------------------------------------------------------------------------------

def measure(runner, settings, ring, ref_hz=REF_HZ_DEFAULT, ratios=RATIOS):
    """Parameter lines ring_sphi, ring_noise_band, pump_noise and ref_sphi (estimates).

    The ring is measured on the band that each divide ratio in ratios uses
    at this corner, and the row takes the band with the higher L(1 MHz).
    """
    clock = cpu_seconds()
    points = []
    for ratio in ratios:
        band, vctrl = ring_point(ring, ratio * ref_hz)
        if all(band != other for _, other, _ in points):
            points.append((ratio, band, vctrl))

    # one band a thread, so that at most two simulations run at once
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        estimates = list(pool.map(lambda point: ring_estimate(runner, point[1], point[2]), points))
    ring_cpu = cpu_seconds() - clock
    parts = []
    for (ratio, band, vctrl), part in zip(points, estimates):
        report(f"N = {ratio}, band {band}", part, vctrl)
        parts.append((band, vctrl, part))
    band, vctrl, worst = max(parts, key=lambda item: sphi_at(item[2]["a"], item[2]["b"], OFFSET))

    pump, trim = pump_at_trims(runner, ring, [(ratio, band) for ratio, band, _ in points], vctrl)
    ref = ref_noise(runner, ref_hz)
    print("# noise figures are estimates from simulated sensitivities and device noise;")
    print(f"# the ring row is band {band}, the worse of the bands measured")
    print(f"noise_ring_band = {band}")
    print(f"noise_ring_l1mhz_dbc = {l_from_sphi(sphi_at(worst['a'], worst['b'], OFFSET)):.2f}")
    print(f"noise_ring_flicker_corner_hz = {worst['b'] / worst['a']:.4g}")
    print(f"noise_ring_gamma_rms = {worst['gamma_rms']:.4g}")
    print(f"noise_ring_gamma_dc = {worst['gamma_dc']:.4g}")
    print(f"noise_pump_trim = {trim}")
    print(f"noise_pump_white_a2hz = {pump['white']:.4g}")
    print(f"noise_pump_flicker_corner_hz = {pump['corner']:.4g}")
    print(f"noise_ref_sphi_rad2hz = {ref['floor']:.4g}")
    print(f"noise_ref_jitter_fs = {ref['jitter'] * 1e15:.4g}")
    print(f"noise_ring_cpu_s = {ring_cpu:.1f}")
    print(f"noise_cpu_s = {cpu_seconds() - clock:.1f}")
    return {"ring_sphi": f"{worst['a']:.4e} {worst['b']:.4e}", "ring_noise_band": f"{band}",
            "pump_noise": f"{pump['white']:.4e} {pump['corner']:.4e}", "ref_sphi": f"{ref['floor']:.4e}"}


def report(label, part, vctrl):
    """The details of one band as comment lines."""
    def line(name, value):
        print(f"#   {name:<28} {value}")

    print(f"# ring {label} at vctrl {vctrl:.3f} V, {part['frequency'] / 1e9:.3f} GHz (estimate)")
    line("L(1 MHz) dBc/Hz", f"{l_from_sphi(sphi_at(part['a'], part['b'], OFFSET)):.2f}")
    line("flicker corner Hz", f"{part['b'] / part['a']:.4g}")
    line("white part L(1 MHz)", f"{l_from_sphi(part['a'] / OFFSET ** 2):.2f}")
    line("stages alone L(1 MHz)", f"{l_from_sphi(sphi_at(part['stages_a'], part['stages_b'], OFFSET)):.2f}")
    for name, (a, b) in part["parts"].items():
        line(f"{name} L(1 MHz)", f"{l_from_sphi(max(sphi_at(a, b, OFFSET), 1e-300)):.2f}")
    line("hand white L(1 MHz)", f"{l_from_sphi(part['hand_a'] / OFFSET ** 2):.2f}")
    line("Gamma rms, dc", f"{part['gamma_rms']:.4g} {part['gamma_dc']:.4g}")
    line("q_max fC, node C fF", f"{part['q_max'] * 1e15:.4g} {part['node_c'] * 1e15:.4g}")
    line("kick fit residual fs", f"{part['residual'] * 1e15:.3g}")
    line("half-kick mismatch %", f"{100 * part['mismatch']:.3g}")
    line("n1 vs p1 symmetry %", f"{100 * part['symmetry']:.3g}")
    line("white at crossing A2/Hz", f"{part['crossing_white']:.4g} (hand {part['hand_white']:.4g})")
    line("common-mode share %", f"{100 * part['share_common']:.3g}")
    line("largest stage flicker", f"{part['flicker_top']} {100 * part['flicker_top_share']:.0f}%")
    for name, slope in part["slopes"].items():
        line(f"{name} slope GHz/V", f"{slope / 1e9:.4g} (frozen points {part['frozen_slopes'][name] / 1e9:.4g})")
    line("Kvco from the slopes GHz/V", f"{part['line_kvco'] / 1e9:.4g}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def ring_from_params(path):
    """The ring dictionary from a model parameter file (ring_hold, ring_v, ring_curve, hold_v, ref_hz)."""
    ring, ref_hz = {"hold": {}, "curves": {}}, None
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if words[0] == "ring_hold":
                ring["hold"][int(words[1])] = float(words[2])
            elif words[0] == "ring_curve":
                ring["curves"][int(words[1])] = [float(word) for word in words[2:]]
            elif words[0] == "ring_v":
                ring["v"] = [float(word) for word in words[1:]]
            elif words[0] == "hold_v":
                ring["hold_v"] = float(words[1])
            elif words[0] == "ref_hz":
                ref_hz = float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: garbled line") from None
    if not ring["hold"] or not ring["curves"] or "v" not in ring or ref_hz is None:
        raise BenchError(f"{path}: no ring bands, curves, ring_v or ref_hz")
    return ring, ref_hz


def noise_command(args):
    name, settings = deckrun.corner_settings(args.corner)
    folder = deckrun.folder_of(args, "noise", name)
    runner = deckrun.Runner(folder, settings)
    if args.params:
        ring, ref_hz = ring_from_params(args.params)
        ring["trims"] = blocks.loop_trims(ring["curves"], ref_hz, blocks.trim_law())
        lines = measure(runner, settings, ring, ref_hz=ref_hz)
    elif None not in (args.band, args.vctrl, args.trim):
        target = 16 * REF_HZ_DEFAULT
        ring = {"v": [args.vctrl - 0.01, args.vctrl + 0.01], "hold_v": args.vctrl, "hold": {args.band: target},
                "curves": {args.band: [0.99 * target, 1.01 * target]}, "trims": {(args.band, 16): args.trim}}
        lines = measure(runner, settings, ring, ratios=(16,))
    else:
        raise BenchError("give a parameter file, or a band, a vctrl and a trim")
    for key, value in lines.items():
        print(f"{key} {value}")


def main():
    parser = deckrun.corner_arguments(argparse.ArgumentParser(description="phase noise estimates"))
    parser.add_argument("--params", help="model parameter file whose ring bands and curves are used")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--trim", type=int)
    deckrun.run_main(noise_command, parser.parse_args())


if __name__ == "__main__":
    main()
