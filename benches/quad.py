#!/usr/bin/env python3
#------------------------------------------------------------------------------
# quad.py  Output quadrature under threshold mismatch
#------------------------------------------------------------------------------
"""Usage:
    quad.py [--corner tt] [--out DIR] [--seeds N] [--first SEED] [--keep-going]
    quad.py --report OUTPUT ... [--state FILE]
"""

import argparse
import ast
import concurrent.futures
import math
import operator
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import measure
import ring
from deckrun import (ROOT, SPICE, PARENTS, BenchError, Runner, cell_lines, corner_arguments, corner_settings,
                     cpu_minutes, driven_nodes, folder_of, header_text, printed, read_raw_last, run_main,
                     run_ngspice)

SEEDS        = list(range(1, 21))     # numpy default_rng seeds of the sign-off run
FREQUENCIES  = (3.0e9, 4.0e9)
PELGROM      = 0.025                  # threshold sigma of one fin, V
OUTPUTS      = ("clk_i", "clk_q", "clk_ib", "clk_qb")

# run lengths and steps
START        = 4.0e-9                 # mismatch-free run from the operating point
START_STEP   = 3.5e-12
KICK         = 100e-6                 # current that starts the ring, A
SETTLE       = 2.0e-9                 # seeded run before its measured periods
STRETCH      = (1.0, 1.5)             # longest run lengths, the second for seeds that run slow (seed 140 by 16% at tt)
PERIODS      = 4                      # measured clk_i periods of a seeded run, even to cancel the step pattern
STEP         = 2.5e-12                # 3.5 ps let the interval errors wander 0.12 degree from period to period
FIRST_CHECK  = 4.0                    # periods after SETTLE at which a seeded run first counts its clk_i edges
CHECK_EVERY  = 0.1                    # periods between later counts
CAL_TIME     = 8e-9                   # converter calibration before its measured periods
CAL_SHIFT    = 0.005                  # offset of one converter device in the calibration, V

# farthest a seeded operating point may lie from the mismatch-free one, V
OP_LIMITS    = {"vbn_fast": 0.005, "vbn_slow": 0.005, "vbp": 0.005, "icp_ref": 0.005,
                **{f"{side}{stage}": 0.06 for side in "pn" for stage in range(1, 5)}}

# (cell, copy, instance in quad_tb.sp) of every block that gets offsets
COPIES = [
    ("ring_vco",   "ring_vco_mc",      "xring"),
    ("cml2cmos",   "cml2cmos_i_mc",    "xi"),
    ("cml2cmos",   "cml2cmos_ib_mc",   "xib"),
    ("cml2cmos",   "cml2cmos_q_mc",    "xq"),
    ("cml2cmos",   "cml2cmos_qb_mc",   "xqb"),
    ("scl_buffer", "scl_buffer_s2_mc", "xdiv"),
    ("scl_buffer", "scl_buffer_s4_mc", "xdum"),
]
CONVERTERS = [instance for cell, _, instance in COPIES if cell == "cml2cmos"]

#------------------------------------------------------------------------------
# Cells and their offsets
#------------------------------------------------------------------------------

def cell_text():
    """Text of the leaf cells: signoff's netlist, or the files of spice/ that are no parent."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join(path.read_text() for path in sorted(SPICE.glob("*.sp")) if path.stem not in PARENTS)


def subcircuit(text, name):
    """(header words, body lines) of one .subckt, continuation lines joined, comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise BenchError(f"the netlist has no .subckt {name}")
    lines = []
    for line in found[2].split("\n"):
        line = re.sub(r"\s\$\s.*$|\s\$$", "", line).strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return found[1].split(), lines


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}
SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}


def evaluate(expression, values):
    """A number, or a braced arithmetic expression of the cell parameters (given as text)."""
    def number(match):
        return repr(float(match[1]) * SUFFIXES[match[2].lower()])
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in values:
            return evaluate(values[node.id.lower()], values)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise BenchError(f"cannot evaluate {expression}")
    if isinstance(expression, (int, float)):
        return float(expression)
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = re.sub(r"(?i)(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkgt])(?![a-z])", number, text)
    try:
        return walk(ast.parse(text, mode="eval").body)
    except (SyntaxError, RecursionError):
        raise BenchError(f"cannot evaluate {expression}") from None


def defaults(header):
    """{name: expression} of a cell's parameters."""
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in header if "=" in word}


def transistors(header, lines):
    """[(name, fins)] of the BSIM-CMG instances of a cell, fins at the cell's defaults."""
    values = defaults(header)
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] in "xX":
            raise BenchError(f"{words[0]} is a subcircuit; only flat cells get offsets")
        if words[0][0] not in "nN":
            continue
        fins = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
        if len(fins) != 1:
            raise BenchError(f"{words[0]} has no single nfin")
        found.append((words[0], evaluate(fins[0], values)))
    return found


def sigma(fins):
    if fins <= 0:
        raise BenchError(f"nfin = {fins} has no threshold sigma")
    return PELGROM / math.sqrt(fins)


def draw_offsets(cells, seed, copies=None):
    """{copy: {device: delvtrand in V}} of one seed, drawn in the fixed order of copies (COPIES by default)."""
    generator = np.random.default_rng(seed)
    offsets = {}
    for cell, copy, _ in COPIES if copies is None else copies:
        header, lines = cells[cell]
        offsets[copy] = {name: sigma(fins) * float(generator.standard_normal())
                         for name, fins in transistors(header, lines)}
    return offsets


def zero_offsets(cells):
    return {copy: {name: 0.0 for name, _ in transistors(*cells[cell])} for cell, copy, _ in COPIES}


def offset_copy(header, lines, copy, offsets):
    """The cell renamed to copy, each transistor with its delvtrand."""
    if {name for name, _ in transistors(header, lines)} != set(offsets):
        raise BenchError(f"the offsets of {copy} do not match its transistors")
    out = [f".subckt {copy} {' '.join(header)}"]
    for line in lines:
        words = line.split()
        if words[0][0] in "nN":
            if any(word.lower().startswith("delvtrand=") for word in words):
                raise BenchError(f"{words[0]} already sets delvtrand")
            line = f"{line} delvtrand={offsets[words[0]]:.6e}"
        out.append(line)
    out.append(f".ends {copy}")
    return "\n".join(out)


def read_cells():
    text = cell_text()
    return {cell: subcircuit(text, cell) for cell in {cell for cell, _, _ in COPIES}}


def copies_text(cells, offsets):
    return "\n".join(offset_copy(*cells[cell], copy, offsets[copy]) for cell, copy, _ in COPIES)


#------------------------------------------------------------------------------
# Intervals
#------------------------------------------------------------------------------

def intervals(edges, periods=None):
    """Mean of each interval clk_i -> clk_q -> clk_ib -> clk_qb -> clk_i, in degrees.

    edges holds the rising edges of each output. Every clk_i period must hold
    exactly one edge of each other output, in that order, or the measure fails,
    so a missing, doubled or swapped output never passes. With periods given,
    exactly the first that many whole periods are averaged.
    """
    first, second, third, fourth = (np.asarray(edges[name], float) for name in OUTPUTS)
    if len(first) < 2:
        raise measure.MeasureError(f"clk_i has {len(first)} rising edges, fewer than a period")
    found = []
    for start, stop in zip(first[:-1], first[1:]):
        inside = [edges_in[(edges_in >= start) & (edges_in < stop)] for edges_in in (second, third, fourth)]
        if any(len(chosen) != 1 for chosen in inside):
            counts = ", ".join(str(len(chosen)) for chosen in inside)
            raise measure.MeasureError(f"clk_i period from {start:.6g} s holds {counts} edges of clk_q, clk_ib, clk_qb")
        times = [start] + [float(chosen[0]) for chosen in inside] + [stop]
        if np.any(np.diff(times) <= 0):
            raise measure.MeasureError(f"the outputs rise out of order in the clk_i period from {start:.6g} s")
        found.append(360 * np.diff(times) / (stop - start))
    if periods is not None:
        if len(found) < periods:
            raise measure.MeasureError(f"{len(found)} whole clk_i periods, fewer than {periods}")
        found = found[:periods]
    return np.mean(found, axis=0)


def output_edges(waves, level):
    """Rising crossings of level by each output, from a wrdata file or waves already read."""
    if not isinstance(waves, dict):
        waves = measure.read_wrdata(waves, [f"v({name})" for name in OUTPUTS])
    return {name: measure.rising_edges(waves["time"], waves[f"v({name})"], level) for name in OUTPUTS}


def summary(errors):
    """Figures over {(seed, hertz): the four interval errors in degrees}.

    The four errors of a run sum to zero, so the mean and sigma are taken for
    each interval over the runs, and the interval that strays most is given.
    """
    table = np.array(list(errors.values()))
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 2:
        raise measure.MeasureError(f"{len(table)} runs with four intervals are too few for a sigma")
    means = table.mean(axis=0)
    worst_key = max(errors, key=lambda key: np.max(np.abs(errors[key])))
    return {
        "error_deg": float(np.max(np.abs(table))),
        "error_mean_deg": float(means[np.argmax(np.abs(means))]),
        "error_sigma_deg": float(np.max(table.std(axis=0, ddof=1))),
        "worst_seed": worst_key[0],
        "worst_ghz": worst_key[1] / 1e9,
    }


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def in_pairs(jobs, keep_going=False):
    """Runs the jobs two at a time. A failed job raises, or with keep_going gives its error as its result."""
    def guarded(job):
        try:
            return job()
        except (BenchError, measure.MeasureError) as error:
            if not keep_going:
                raise
            return error
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        return list(pool.map(guarded, jobs))


def threshold_shift(runner):
    """Threshold change, V, that delvtrand = +25 mV gives an NMOS and a PMOS of the kit.

    An instance parameter that the OSDI model does not know is dropped with a
    warning only, so the bench checks that this one moves the threshold.
    """
    deck = ["* delvtrand against the threshold", header_text(runner.settings),
            "vg g 0 {vdd/2}", "vd d 0 {vdd/2}", "vs s 0 {vdd}",
            "n0 d g 0 0 nmos_lvt l=20n nfin=2", "n1 d g 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.025",
            "n2 d g s s pmos_lvt l=20n nfin=2", "n3 d g s s pmos_lvt l=20n nfin=2 delvtrand=0.025",
            ".control", "op", "let nmos_shift = @n0[vth] - @n1[vth]", "let pmos_shift = @n2[vth] - @n3[vth]",
            "echo \"nmos_shift = $&nmos_shift\"", "echo \"pmos_shift = $&pmos_shift\"",
            "echo \"quad check finished\"", ".endc"]
    with runner.lock:
        runner.count += 1
        folder = runner.folder / f"{runner.count:02d}_quad_check"
    log = run_ngspice(folder, "check", "\n".join(deck), expect_end="quad check finished")
    shifts = [printed(log, "nmos_shift"), -printed(log, "pmos_shift")]
    if not all(abs(shift - 0.025) < 0.001 for shift in shifts):
        raise BenchError(f"delvtrand = 25 mV moved the thresholds by {shifts[0] * 1e3:.2f} and {shifts[1] * 1e3:.2f} mV")
    return min(shifts)


def run_deck(runner, params, extra, name, done):
    folder, text = runner.deck("quad_tb", params, extra)
    run_ngspice(folder, name, text, expect_end=done)
    return folder


def run_start(runner, cells, band, vctrl, hertz):
    """Mismatch-free run from the operating point.

    Gives the node voltages at its end, the interval errors, the frequency and
    the mean and swing of p1 over its last periods.
    """
    period = 1 / hertz
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii",
               f"tran 1p {START:.6g} {START - 3.2 * period:.6g} {START_STEP:.3g}",
               f"wrdata start.txt {' '.join(f'v({name})' for name in OUTPUTS)} v(p1)",
               "write snapshot.raw", "echo \"quad start finished\"", ".endc"]
    extra = "\n".join([copies_text(cells, zero_offsets(cells)), *control])
    folder = run_deck(runner, {"band": band, "vctrl": f"{vctrl:.6f}", "kick": KICK}, extra, "start",
                      "quad start finished")
    waves = measure.read_wrdata(folder / "start.txt", [f"v({name})" for name in OUTPUTS] + ["v(p1)"])
    edges = output_edges(waves, runner.settings["vdd"] / 2)
    nominal = intervals(edges) - 90
    hertz = (len(edges["clk_i"]) - 1) / (edges["clk_i"][-1] - edges["clk_i"][0])
    stage = waves["v(p1)"]
    values = read_raw_last(folder / "snapshot.raw")
    skip = driven_nodes("quad_tb")
    snapshot = {}
    for vector, value in values.items():
        name = vector[2:-1] if vector.startswith("v(") else vector
        if "#" in name or name.startswith(("i(", "@")) or name == "time" or name in skip:
            continue
        snapshot[name] = value
    for instance in CONVERTERS:
        if f"{instance}.gate" not in snapshot:
            raise BenchError(f"the snapshot holds no {instance}.gate")
    return snapshot, nominal, float(hertz), float(np.mean(stage)), float(np.ptp(stage))


def calibrate(runner, cells, hertz, mean, swing):
    """{transistor: V per V} by which a converter device's offset moves the mean of its coupled gate.

    A seeded run starts from the mismatch-free snapshot, and its converters would
    take several bias time constants to find their own gate level. Their gates
    start at the snapshot moved by these slopes, found on converters driven at
    the ring's mean and swing.
    """
    header, lines = cells["cml2cmos"]
    devices = [name for name, _ in transistors(header, lines)]
    copies = [offset_copy(header, lines, "cml2cmos_cal0", {device: 0.0 for device in devices})]
    for index, chosen in enumerate(devices, 1):
        shifted = {device: CAL_SHIFT if device == chosen else 0.0 for device in devices}
        copies.append(offset_copy(header, lines, f"cml2cmos_cal{index}", shifted))
    period = 1 / hertz
    deck = ["* converter gate level against each device's offset", header_text(runner.settings), *cell_lines(),
            ".include kit_loads.sp", *copies,
            "vsupply vdd 0 {vdd}",
            f"vinp src_p 0 sin({mean:.6f} {swing / 2:.6f} {hertz:.6g})",
            f"vinn src_n 0 sin({mean:.6f} {-swing / 2:.6f} {hertz:.6g})",
            "rsp src_p in_p {210*rscale}", "rsn src_n in_n {210*rscale}",
            "cw_in_p in_p 0 {cwire}", "cw_in_n in_n 0 {cwire}"]
    for index in range(len(copies)):
        deck += [f"x{index} in_p in_n out{index} 0 vdd 0 cml2cmos_cal{index}",
                 f"xl{index} out{index} vdd 0 load{index} BUFx4_ASAP7_75t_R",
                 f"cl{index} load{index} 0 2f",
                 f"cw_out{index} out{index} 0 {{cwire}}", f"cw_load{index} load{index} 0 {{cwire}}"]
    stop = CAL_TIME + 4 * period
    deck += [".option method=trap noinit", ".control", f"tran 1p {stop:.6g} {CAL_TIME:.6g} {STEP:.3g}"]
    for index in range(len(copies)):
        deck += [f"meas tran gate{index} avg v(x{index}.gate) from={CAL_TIME:.6g} to={stop:.6g}",
                 f"echo \"gate_level_{index} = $&gate{index}\""]
    deck += ["echo \"quad calibration finished\"", ".endc"]
    with runner.lock:
        runner.count += 1
        folder = runner.folder / f"{runner.count:02d}_quad_calibration"
    log = run_ngspice(folder, "calibration", "\n".join(deck), expect_end="quad calibration finished")
    base = printed(log, "gate_level_0")
    return {device: (printed(log, f"gate_level_{index}") - base) / CAL_SHIFT
            for index, device in enumerate(devices, 1)}


def run_op(runner, cells, offsets, band, vctrl, name, reference=None):
    """{node: V} at the operating point with the given offsets, the ring resting between its states.

    With a reference (the mismatch-free operating point) the run tries source
    stepping first, which takes about a quarter of the iterations of gmin
    stepping. Its result is kept only if the bias and the ring stay near the
    reference, so that a start-up state found on the supply ramp is never used.
    """
    params = {"band": band, "vctrl": f"{vctrl:.6f}", "kick": 0}
    control = [".control", "op", "print all > op.txt", "echo \"quad op finished\"", ".endc"]
    copies = copies_text(cells, offsets)
    if reference is not None:
        try:
            folder = run_deck(runner, params, "\n".join([copies, ".option noopiter gminsteps=0", *control]), name,
                              "quad op finished")
            values = op_values(folder)
            if near_reference(values, reference):
                return values
        except BenchError:
            pass
    return op_values(run_deck(runner, params, "\n".join([copies, *control]), name, "quad op finished"))


def near_reference(values, reference):
    """Whether every node of OP_LIMITS lies within its limit of the reference."""
    return all(node in values and node in reference and abs(values[node] - reference[node]) <= limit
               for node, limit in OP_LIMITS.items())


def op_values(folder):
    found = dict(re.findall(r"(?m)^(\S+) = (\S+)$", (folder / "op.txt").read_text()))
    driven = driven_nodes("quad_tb")
    values = {node.lower(): float(value) for node, value in found.items()
              if "#" not in node and not node.startswith(("@", "i(")) and node.lower() not in driven}
    if "p1" not in values:
        raise BenchError(f"the operating point in {folder} holds no p1")
    return values


def seed_control(stop, period, level):
    """Control lines of a seeded run that ends once clk_i has risen PERIODS + 1 times after SETTLE.

    The run pauses every few saved points, counts the clk_i edges and resumes
    until they are all there or stop is reached. The pauses are set by saved
    points, not by time, because a stop on time places a breakpoint that
    moves the step pattern and with it the intervals.
    """
    first = round(FIRST_CHECK * period / STEP)
    every = max(round(CHECK_EVERY * period / STEP), 1)
    wanted = PERIODS + 1
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"let limit = {first}",
            f"stop after {first}",
            f"tran 1p {stop:.6g} {SETTLE:.6g} {STEP:.3g}",
            "let edges = 0",
            f"while edges < {wanted}",
            f"  let above = v(clk_i) gt {level:.6g}",
            "  let points = length(above)",
            "  let rises = above[1,points-1] - above[0,points-2]",
            "  let edges = mean(rises gt 0.5) * (points - 1)",
            "  let last = time[points-1]",
            f"  if last ge {stop * (1 - 1e-6):.9g}",
            "    break",
            "  end",
            f"  if edges < {wanted}",
            "    delete all",
            f"    let limit = limit + {every}",
            "    stop after $&limit",
            "    resume",
            "  end",
            "end",
            f"wrdata quad.txt {' '.join(f'v({name})' for name in OUTPUTS)}",
            "echo \"quad run finished\"", ".endc"]


def run_seed(runner, cells, seed, band, vctrl, hertz, start, slopes):
    """Interval errors in degrees of one seed.

    The run starts from the mismatch-free snapshot, each node moved by the shift
    that the seed's offsets give its operating point, so that the coupling
    capacitors of the converters and of the band bank start with the charge
    they will hold. The converter gates move by the calibrated slopes instead,
    because their level follows the large-signal mean, not the operating point.
    """
    snapshot, balanced = start
    offsets = draw_offsets(cells, seed)
    shifted = run_op(runner, cells, offsets, band, vctrl, f"op{seed}", reference=balanced)
    state = {node: value + shifted.get(node, 0.0) - balanced.get(node, 0.0) for node, value in snapshot.items()}
    for cell, copy, instance in COPIES:
        if cell == "cml2cmos":
            gate = f"{instance}.gate"
            state[gate] = snapshot[gate] + sum(slopes[device] * value for device, value in offsets[copy].items())
    period = 1 / hertz
    copies = copies_text(cells, offsets)
    start_lines = [f".ic v({node})={value:.6f}" for node, value in state.items()]
    for stretch in STRETCH:
        stop = SETTLE + (PERIODS + 1.5) * period * stretch
        control = seed_control(stop, period, runner.settings["vdd"] / 2)
        folder = run_deck(runner, {"band": band, "vctrl": f"{vctrl:.6f}", "kick": 0},
                          "\n".join([copies, *start_lines, *control]), f"seed{seed}", "quad run finished")
        edges = output_edges(folder / "quad.txt", runner.settings["vdd"] / 2)
        if len(edges["clk_i"]) > PERIODS or stretch == STRETCH[-1]:
            return intervals(edges, PERIODS) - 90


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def quad_command(args):
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "quad", corner), settings)
    cells = read_cells()
    seeds = list(range(args.first, args.first + args.seeds))
    print(f"threshold_shift_mv = {threshold_shift(runner) * 1e3:.2f}")
    errors, failures = {}, []
    for hertz in FREQUENCIES:
        band, vctrl, tuned = ring.tune(runner, hertz)
        snapshot, nominal, running, mean, swing = run_start(runner, cells, band, vctrl, tuned)
        balanced = run_op(runner, cells, zero_offsets(cells), band, vctrl, "op")
        slopes = calibrate(runner, cells, running, mean, swing)
        print(f"band_{hertz / 1e9:.0f}ghz = {band}")
        print(f"vctrl_{hertz / 1e9:.0f}ghz = {vctrl:.4f}")
        print(f"running_{hertz / 1e9:.0f}ghz = {running / 1e9:.4f}")
        print(f"nominal_error_{hertz / 1e9:.0f}ghz_deg = {np.max(np.abs(nominal)):.4f}")
        jobs = [lambda seed=seed: run_seed(runner, cells, seed, band, vctrl, running, (snapshot, balanced), slopes)
                for seed in seeds]
        for seed, result in zip(seeds, in_pairs(jobs, args.keep_going)):
            if isinstance(result, Exception):
                failures.append(f"seed {seed} at {hertz / 1e9:.1f} GHz: {result}")
            else:
                errors[(seed, hertz)] = result
                print(f"seed_error_{hertz / 1e9:.0f}ghz_{seed} = {np.max(np.abs(result)):.4f}")
    for line in failures:
        print(f"failed: {line}")
    if not errors:
        raise BenchError("no seeded run gave intervals")
    for hertz in FREQUENCIES:
        chosen = {key: value for key, value in errors.items() if key[1] == hertz}
        if chosen:
            figures = summary(chosen)
            for name in ("error_deg", "error_mean_deg", "error_sigma_deg"):
                print(f"{name}_{hertz / 1e9:.0f}ghz = {figures[name]:.4f}")
            print(f"worst_seed_{hertz / 1e9:.0f}ghz = {figures['worst_seed']}")
    figures = summary(errors)
    print(f"error_deg = {figures['error_deg']:.4f}")
    print(f"error_mean_deg = {figures['error_mean_deg']:.4f}")
    print(f"error_sigma_deg = {figures['error_sigma_deg']:.4f}")
    print(f"seeds = {len({seed for seed, _ in errors})}")
    print(f"worst_seed = {figures['worst_seed']}")
    print(f"worst_ghz = {figures['worst_ghz']:.1f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if failures:
        raise BenchError(f"{len(failures)} seeded runs failed")


#------------------------------------------------------------------------------
# Record of a long run
#------------------------------------------------------------------------------

def report(paths, state=None):
    """The text of doc/quad_200_seeds.txt from the outputs of quad.py at each corner, and whether all ran.

    state is a file holding the commit the runs started on and the changed
    files of spice/ and benches/ at that time, as quad.mk writes it.
    """
    if state and pathlib.Path(state).exists():
        commit, *changed = pathlib.Path(state).read_text().split("\n")
        changed = [line.split()[-1] for line in changed if line.strip()]
    else:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        commit, changed = found.stdout.strip() or "unknown", []
    source = f"on commit {commit}" + (f" with {', '.join(changed)} changed" if changed else "")
    lines = ["Generated by benches/quad.py --report from the runs of make quad-200 (benches/quad.mk)",
             f"{source}. Do not edit.", "",
             "Deviation from 90 degrees of the intervals between the rising edges of clk_i, clk_q,",
             "clk_ib and clk_qb, with a threshold offset of 25 mV/sqrt(nfin) (one sigma) on every",
             "transistor of the ring, the four converters and the stage-2 and stage-4 input buffers.",
             "Worst is over all intervals and seeds. Mean is that of the interval whose mean strays",
             "most, and sigma that of the widest interval, over the seeds.", "",
             f"{'corner':8}{'GHz':>6}{'seeds':>7}{'worst':>9}{'mean':>9}{'sigma':>9}{'worst seed':>12}"]
    complete = True
    failures, minutes = [], []
    for path in paths:
        path = pathlib.Path(path)
        corner = path.stem
        text = path.read_text() if path.exists() else ""
        found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
        failures += [f"{corner}: {line}" for line in re.findall(r"(?m)^failed: (.*)$", text)]
        if "cpu_minutes" not in found:
            complete = False
            last = text.strip().split("\n")[-1] if text.strip() else "no output"
            failures.append(f"{corner}: the run did not finish ({last})")
            continue
        for hertz in FREQUENCIES:
            tag = f"{hertz / 1e9:.0f}ghz"
            if f"error_deg_{tag}" not in found:
                complete = False
                failures.append(f"{corner}: no figures at {hertz / 1e9:.1f} GHz")
                continue
            count = len(re.findall(rf"(?m)^seed_error_{tag}_\d+ = ", text))
            lines.append(f"{corner:8}{hertz / 1e9:6.1f}{count:7d}{float(found[f'error_deg_{tag}']):9.3f}"
                         f"{float(found[f'error_mean_deg_{tag}']):9.3f}{float(found[f'error_sigma_deg_{tag}']):9.3f}"
                         f"{found[f'worst_seed_{tag}']:>12}")
        minutes.append(f"{corner} {float(found['cpu_minutes']):.1f}")
    lines += ["", f"CPU minutes: {', '.join(minutes) or 'none'}", "", "Failures:" if failures else "Failures: none"]
    lines += [f"  {line}" for line in failures]
    return "\n".join(lines) + "\n", complete and not failures


def main():
    parser = corner_arguments(argparse.ArgumentParser(description="output quadrature under threshold mismatch"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--first", type=int, default=SEEDS[0])
    parser.add_argument("--keep-going", action="store_true", help="list failed seeds and go on")
    parser.add_argument("--report", nargs="+", metavar="OUTPUT", help="write the record of the runs' outputs")
    parser.add_argument("--state", help="commit and changed files at the start of the runs, for --report")
    args = parser.parse_args()
    if args.report:
        text, complete = report(args.report, args.state)
        sys.stdout.write(text)
        sys.exit(0 if complete else 1)
    run_main(quad_command, args)

if __name__ == "__main__":
    main()
