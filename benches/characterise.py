#!/usr/bin/env python3
#------------------------------------------------------------------------------
# characterise.py  Block characterisation and the closed transistor loop
#------------------------------------------------------------------------------
"""Usage:
    characterise.py loop [--corner tt] [--out DIR]
    characterise.py deck DECK [--corner tt] [--out DIR] [--set NAME=VALUE ...]

Under signoff the corner, models and cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; run outside signoff they are made here from spice/ and the kit.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import random
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
PARENTS = ["prescaler", "counters", "divider", "pfd", "lock_sampler", "criquad"]
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_R.cdl"

#------------------------------------------------------------------------------
# Corners and loop plan
#------------------------------------------------------------------------------

# Same values as the locked corners, for runs made outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=0.70,  temp=25,  rscale=1.0, cscale=1.0, cwire=1.5e-16),
    "ss": dict(process="ss", vdd=0.665, temp=105, rscale=1.2, cscale=1.2, cwire=1.5e-16),
    "ff": dict(process="ff", vdd=0.735, temp=0,   rscale=0.8, cscale=0.8, cwire=1.5e-16),
}

REF_PERIOD   = 4e-9       # 250 MHz reference
RATIO        = 16         # N of the loop run (M = 4, S = 0)
TARGET_GHZ   = 4.0
START_ERROR  = 200e-12    # first fb edge after its ref edge
RUN_TIME     = 300e-9
LOCK_CYCLES  = 32
LOCK_WINDOW  = 20e-12
R1_OHMS      = 9.2e3      # loop filter R1 before rscale
BANDWIDTH    = 11e6       # loop bandwidth aimed at by the pump current
MAX_STEP     = 5e-12      # transient step ceiling of the ring runs and the loop run
DEFAULT_GAIN = 1.2        # GHz/V, only where band, vctrl and trim come from the command line


class BenchError(Exception):
    """A simulation failed or a measure found nothing: the bench exits non-zero."""


def corner_settings(name):
    """The corner from signoff's environment, else from the table above."""
    if os.environ.get("SIGNOFF_CORNER"):
        settings = dict(process=os.environ["SIGNOFF_PROCESS"], vdd=float(os.environ["SIGNOFF_VDD"]),
                        temp=float(os.environ["SIGNOFF_TEMP"]))
        for key in ("rscale", "cscale", "cwire"):
            value = os.environ.get(f"SIGNOFF_{key.upper()}")
            if value is None:
                raise BenchError(f"signoff set no {key} for corner {os.environ['SIGNOFF_CORNER']}")
            settings[key] = float(value)
        return os.environ["SIGNOFF_CORNER"], settings
    return name, dict(CORNERS[name])


#------------------------------------------------------------------------------
# Deck assembly
#------------------------------------------------------------------------------

def kit_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def header_text(settings, changes=None):
    if os.environ.get("SIGNOFF_HEADER") and not changes:
        return pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    values = dict(settings, **(changes or {}))
    lines = [f".include {kit_root()}/asap7/models/ngspice/7nm_{values['process'].upper()}.pm",
             f".temp {values['temp']}", f".param vdd={values['vdd']}"]
    lines += [f".param {key}={value}" for key, value in values.items() if key not in ("process", "vdd", "temp")]
    return "\n".join(lines) + "\n"


def cell_lines():
    """The leaf cells: signoff's netlist, or every file of spice/ that is no parent."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return [f".include {os.environ['SIGNOFF_NETLIST']}"]
    return [f".include {path}" for path in sorted(SPICE.glob("*.sp")) if path.stem not in PARENTS]


def parent_lines(names=PARENTS):
    return [f".include {SPICE / name}.sp" for name in names if (SPICE / f"{name}.sp").exists()]


def kit_loads(folder):
    """The kit's BUFx4 schematic, its devices renamed for BSIM-CMG, copied to the run folder."""
    text = (kit_root() / KIT_CELLS).read_text()
    body = re.search(r"(?ims)^\.subckt BUFx4_ASAP7_75t_R .*?^\.ends", text)
    if not body:
        raise BenchError("the kit netlist has no BUFx4_ASAP7_75t_R")
    cell = re.sub(r"(?m)^M(\w+)", r"N\1", body[0])
    cell = re.sub(r"(?i)\s+w=\S+", "", cell)
    path = folder / "kit_loads.sp"
    path.write_text(cell + "\n")
    return path


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {kit_root()}/asap7/models/osdi/bsimcmg.osdi"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, text, expect_end=None):
    """Run a deck; return its log. Any error, abort or early end raises BenchError."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text if text.endswith(".end\n") else text + "\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = re.search(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b.*|simulation\(s\) aborted|Timestep too small.*|"
                    r"no such vector.*|.*failed!", log)
    if done.returncode or bad:
        found = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {folder / name}.log: {found}")
    if expect_end and expect_end not in log:
        raise BenchError(f"ngspice stopped early in {folder / name}.log (no '{expect_end}')")
    return log


def printed(log, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise BenchError(f"no value of {name} was printed")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


#------------------------------------------------------------------------------
# Top level, one level down
#------------------------------------------------------------------------------

def subcircuits(text):
    """{name: (ports, body lines)} of the .subckt blocks in a text."""
    found = {}
    text = re.sub(r"\n\+", " ", text)
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
        ports = [word for word in match[2].split() if "=" not in word and word.lower() != "params:"]
        lines = [line for line in match[3].split("\n") if line.strip() and not line.lstrip().startswith("*")]
        found[match[1].lower()] = (ports, lines)
    return found


def all_subcircuits():
    text = "\n".join(path.read_text() for path in sorted(SPICE.glob("*.sp")))
    return subcircuits(text)


def flat_top():
    """The instance and element lines of criquad, placed at the deck's top level.

    The deck's nets take the names of criquad's ports, so each block becomes a
    top-level instance whose supply current .probe can read.
    """
    found = all_subcircuits()
    if "criquad" not in found:
        raise BenchError("spice/criquad.sp has no .subckt criquad")
    ports, lines = found["criquad"]
    return ports, [re.sub(r"\s+\$\s.*$", "", line) for line in lines]


def transistor_count(name, found=None):
    """BSIM-CMG instances in one instance of a subcircuit, through the hierarchy."""
    found = found or all_subcircuits()
    total = 0
    for line in found[name.lower()][1]:
        words = re.sub(r"\s+\$\s.*$", "", line).split()
        if not words:
            continue
        if words[0][0] in "nN":
            total += 1
        elif words[0][0] in "xX":
            child = [word for word in words[1:] if "=" not in word][-1].lower()
            if child in found:
                total += transistor_count(child, found)
    return total


def supply_probes(lines, supply="vdd"):
    """.probe lines for the supply pin of each top-level instance, and their vector names."""
    found, probes, names = all_subcircuits(), [], {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        child = [word for word in words[1:] if "=" not in word][-1].lower()
        if child not in found:
            continue
        ports = found[child][0]
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if supply in nodes:
            port = ports[nodes.index(supply)]
            probes.append(f".probe i({words[0]},{nodes.index(supply) + 1})")
            names[words[0].lower()] = f"i({words[0].lower()}:{port.lower()})"
    return probes, names


#------------------------------------------------------------------------------
# Deck command
#------------------------------------------------------------------------------

def folder_of(args, name, corner):
    return pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / name / corner).resolve()


def deck_command(args):
    name, settings = corner_settings(args.corner)
    changes = {}
    for item in args.set:
        key, value = item.split("=", 1)
        changes[key] = float(value) if re.fullmatch(r"[-+.\deE]+", value) else value
    deck = pathlib.Path(args.deck).resolve()
    title, body = deck_body(deck)
    own = {pathlib.Path(found).name for found in re.findall(r"(?im)^\.include\s+(\S+)", body)}
    leaves = [line for line in cell_lines() if pathlib.Path(line.split()[-1]).name not in own]
    folder = folder_of(args, "decks", f"{deck.stem}_{name}")
    text = "\n".join([title, header_text(settings, changes), *leaves, body])
    log = run_ngspice(folder, "run", text)
    sys.stdout.write(log)


#------------------------------------------------------------------------------
# Ring: band and vctrl for the loop run
#------------------------------------------------------------------------------

def bench_body(name):
    """A bench deck without its title and .end, with its parent includes made absolute."""
    return deck_body(ROOT / "benches" / f"{name}.sp")[1]


def deck_body(deck):
    """(title, body) of a deck file, its .end dropped and its includes made absolute."""
    title, body = deck.read_text().split("\n", 1)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    body = re.sub(r"(?im)^(\.include\s+)['\"]?([^'\"\s]+)['\"]?",
                  lambda m: m[1] + str((deck.parent / m[2]).resolve() if (deck.parent / m[2]).exists() else ROOT / m[2]), body)
    return title, body


def with_step(body):
    """The deck with its transient step ceiling set to MAX_STEP, as in the loop run."""
    def replace(match):
        words = match[0].split()
        while len(words) < 5:
            words.append("0")
        words[4] = f"{MAX_STEP:.3g}"
        return " ".join(words[:5])
    return re.sub(r"(?im)^\.tran\b.*$", replace, body)


class Runner:
    """Runs the bench decks of one corner in numbered folders."""

    def __init__(self, folder, settings):
        self.folder, self.settings, self.count, self.lock = folder, settings, 0, threading.Lock()

    def deck(self, name, params, extra="", step=False):
        with self.lock:
            self.count += 1
            number = self.count
        body = with_step(bench_body(name)) if step else bench_body(name)
        own = {pathlib.Path(found).stem for found in re.findall(r"(?im)^\.include\s+(\S+)", body)}
        parents = parent_lines([parent for parent in PARENTS if parent not in own and parent != "criquad"])
        lines = [f"* {name} at {self.settings['process']}", header_text(self.settings), *cell_lines(), *parents, body]
        lines += [f".param {key}={value}" for key, value in params.items()]
        return self.folder / f"{number:02d}_{name}", "\n".join(lines + [extra])

    def run(self, name, params, extra="", expect_end=None, step=False):
        folder, text = self.deck(name, params, extra, step)
        return run_ngspice(folder, name, text, expect_end)


def run_cases(runner, name, cases):
    """Runs (label, params, extra) cases two at a time; returns {label: log or the BenchError}."""
    def one(case):
        label, params, extra = case
        try:
            return label, runner.run(name, params, extra)
        except BenchError as error:
            return label, error
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, cases))


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(5)}


def ring_frequency(runner, band, vctrl):
    log = runner.run("ring_tb", {"band": band, "vctrl": f"{vctrl:.6f}"}, step=True)
    return printed(log, "freq_ghz")


def choose_band(runner, vmid):
    """Binary search of the band whose f(vmid) is nearest the target, then its neighbour."""
    low, high, seen = 0, 31, {}
    while low < high:
        middle = (low + high + 1) // 2
        seen[middle] = ring_frequency(runner, middle, vmid)
        if seen[middle] <= TARGET_GHZ:
            low = middle
        else:
            high = middle - 1
    for band in (low, min(low + 1, 31)):
        if band not in seen:
            seen[band] = ring_frequency(runner, band, vmid)
    return min((low, min(low + 1, 31)), key=lambda band: abs(seen[band] - TARGET_GHZ)), seen


def solve_vctrl(runner, band, vmid, window):
    """vctrl giving the target in a band, by secant steps, and the local gain (GHz/V)."""
    low_v, high_v = window
    points = [(vmid, ring_frequency(runner, band, vmid))]
    step = 0.05 if points[0][1] < TARGET_GHZ else -0.05
    points.append((vmid + step, ring_frequency(runner, band, vmid + step)))
    for _ in range(3):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise BenchError(f"band {band}: frequency does not move with vctrl")
        guess = min(max(v1 + (TARGET_GHZ - f1) * (v1 - v0) / (f1 - f0), low_v), high_v)
        points.append((guess, ring_frequency(runner, band, guess)))
        if abs(points[-1][1] - TARGET_GHZ) < 2e-4 * TARGET_GHZ:
            break
    (v0, f0), (v1, f1) = sorted(points[-2:])
    gain = (f1 - f0) / (v1 - v0) if v1 != v0 else math.nan
    vctrl, found = points[-1]
    if abs(found - TARGET_GHZ) > 0.01 * TARGET_GHZ:
        raise BenchError(f"band {band} reaches only {found:.4f} GHz inside the vctrl window")
    return vctrl, found, gain


#------------------------------------------------------------------------------
# Pump current
#------------------------------------------------------------------------------

def pump_currents(runner, vout):
    """Mean of the up and down currents of every trim code with cp_out at vout (A)."""
    log = runner.run("pump_tb", {"vout": f"{vout:.6f}"})
    return [(printed(log, f"icp_up_ua_t{code}") + printed(log, f"icp_dn_ua_t{code}")) / 2 * 1e-6 for code in range(16)]


def choose_trim(runner, vctrl, gain_ghz_per_volt, rscale):
    """Trim code whose pump current sets the loop bandwidth aimed at, for N = RATIO."""
    wanted = 2 * math.pi * RATIO * BANDWIDTH / (R1_OHMS * rscale * gain_ghz_per_volt * 1e9)
    currents = pump_currents(runner, vctrl)
    code = min(range(16), key=lambda code: abs(currents[code] - wanted))
    return code, wanted, currents[code]


#------------------------------------------------------------------------------
# Ring snapshot
#------------------------------------------------------------------------------

def instance_of(lines, cell):
    """(name, nodes) of the first instance of a cell among deck lines."""
    for line in lines:
        words = re.sub(r"\s+\$\s.*$", "", line).split()
        if words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1].lower() == cell:
                return words[0].lower(), [node.lower() for node in plain[:-1]]
    raise BenchError(f"no instance of {cell} was found")


def read_raw_last(path):
    """{vector: value} at the last point of an ASCII raw file."""
    text = path.read_text()
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise BenchError(f"{path}: not an ASCII raw file")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", text.split("\nValues:")[0].split("\nVariables:")[1])
    points = text.split("\nValues:")[1].split()
    width = len(names) + 1
    if len(points) < width or len(points) % width:
        raise BenchError(f"{path}: garbled raw file")
    last = points[-width:]
    return {name.lower(): float(value) for name, value in zip(names, last[1:])}


def ring_snapshot(runner, band, vctrl, top_lines):
    """Node voltages of the running ring in the ring bench, renamed for the loop deck."""
    body = bench_body("ring_tb")
    kept, control = [], False
    for line in body.split("\n"):
        word = line.strip().split()[0].lower() if line.strip() else ""
        control = word == ".control" or (control and word != ".endc")
        if not (control or word in (".endc", ".tran", ".meas", ".measure", ".print", ".save", ".option", ".options")):
            kept.append(line)
    settle = 6e-9
    folder, _ = runner.deck("ring_tb", {}, step=True)
    lines = [f"* ring snapshot", header_text(runner.settings), *cell_lines(), *kept]
    lines += [f".param band={band} vctrl={vctrl:.6f}", ".option method=trap",
              f".tran 1p {settle:.4g} {settle - 5e-12:.4g} 1p",
              ".control", "set filetype=ascii", "run", "write snapshot.raw", ".endc"]
    run_ngspice(folder, "snapshot", "\n".join(lines))
    values = read_raw_last(folder / "snapshot.raw")
    bench_name, bench_nodes = instance_of(kept, "ring_vco")
    top_name, top_nodes = instance_of(top_lines, "ring_vco")
    ports = all_subcircuits()["ring_vco"][0]
    outputs = {port.lower() for port in ports if re.fullmatch(r"[pn][1-4]", port.lower())}
    snapshot = {}
    for port, bench_node, top_node in zip(ports, bench_nodes, top_nodes):
        if port.lower() in outputs:
            snapshot[top_node] = values[f"v({bench_node})"] if f"v({bench_node})" in values else values[bench_node]
    for vector, value in values.items():
        name = vector[2:-1] if vector.startswith("v(") else vector
        if name.startswith(bench_name + ".") and "#" not in name:
            snapshot[top_name + name[len(bench_name):]] = value
    if len(snapshot) < len(outputs):
        raise BenchError("the ring snapshot lacks the stage outputs")
    return snapshot


#------------------------------------------------------------------------------
# Closed loop on transistors
#------------------------------------------------------------------------------

RELEASE    = 2e-9       # div_clr falls; the ring runs free before it
EDGE       = 20e-12     # source edges
WAVES      = ["ref", "fb", "osc", "vctrl", "isupply"]


def loop_deck(settings, plan, snapshot, ref_delay, stop, folder, probes=()):
    vdd = settings["vdd"]
    ports, lines = flat_top()
    trim, band = plan["trim"], plan["band"]
    levels = {"en": 1, "hold": 0, "m_sel": 1, "s1": 0, "s0": 0, **band_bits(band)}
    levels.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(4)})
    deck = [f"* criquad closed loop at N = {RATIO}", header_text(settings), *cell_lines(), *parent_lines(),
            f".include {kit_loads(folder)}", "", "* supplies",
            "vsupply vdd 0 {vdd}", "vground vss 0 0", "vloads vload 0 {vdd}", "", "* static controls"]
    for name, level in levels.items():
        if name not in ports:
            raise BenchError(f"criquad has no port {name}")
        deck += [f"v{name} {name}_src 0 {'{vdd}' if level else 0}", f"r{name} {name}_src {name} 200"]
    deck += ["", "* divider clear and reference",
             f"vdiv_clr div_clr_src 0 pwl(0 {{vdd}} {RELEASE:.4g} {{vdd}} {RELEASE + EDGE:.4g} 0)",
             "rdiv_clr div_clr_src div_clr 200",
             f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} {EDGE:.3g} {EDGE:.3g} {REF_PERIOD / 2 - EDGE:.6g} {REF_PERIOD:.4g})",
             "rref ref_src ref_clk 50", "", "* criquad, one level down", *lines, "", "* output loads"]
    for output in ("clk_i", "clk_q", "clk_ib", "clk_qb", "fb_clk"):
        deck += [f"xload_{output} {output} vload vss {output}_load BUFx4_ASAP7_75t_R", f"cload_{output} {output}_load 0 2f"]
    filter_name, _ = instance_of(lines, "loop_filter")
    vctrl = plan["vctrl"]
    start = [f"v(vctrl)={vctrl:.6f}", f"v(cp_out)={vctrl:.6f}", f"v({filter_name}.vc1)={vctrl:.6f}",
             f"v(up_p)={vdd - 0.3:.4f}", f"v(up_n)={vdd:.4f}", f"v(dn_p)={vdd - 0.3:.4f}", f"v(dn_n)={vdd:.4f}"]
    start += [f"v({node})={value:.6f}" for node, value in sorted(snapshot.items())]
    deck += ["", "* start state"] + [f".ic {item}" for item in start]
    deck += ["", *probes, ".option method=trap", f".tran 1p {stop:.4g} 0 {MAX_STEP:.3g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "let ref = v(ref_p) - v(ref_n)", "let fb = v(fb_p) - v(fb_n)", "let osc = v(p1) - v(n1)",
             "let isupply = i(vsupply)"]
    return deck


def run_loop(folder, name, settings, plan, snapshot, ref_delay, stop, probes=(), probe_names=()):
    folder.mkdir(parents=True, exist_ok=True)
    deck = loop_deck(settings, plan, snapshot, ref_delay, stop, folder, probes)
    names = WAVES + list(probe_names)
    deck += [f"wrdata {name}.txt " + " ".join(names), "rusage all", "echo loop run finished", ".endc"]
    started = time.time()
    log = run_ngspice(folder, name, "\n".join(deck), expect_end="loop run finished")
    waves = measure.read_wrdata(folder / f"{name}.txt", names)
    if waves["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} ended at {waves['time'][-1]:.4g} s, before {stop:.4g} s")
    return waves, log, time.time() - started


def loop_command(args):
    corner, settings = corner_settings(args.corner)
    folder = folder_of(args, "loop", corner)
    folder.mkdir(parents=True, exist_ok=True)
    runner = Runner(folder, settings)
    vdd = settings["vdd"]
    vmid, window = vdd / 2, (0.2, vdd - 0.2)
    _, top_lines = flat_top()

    # band, vctrl and trim: searched, or given to rerun a plan while designing
    if None not in (args.band, args.vctrl, args.trim):
        band, vctrl, trim = args.band, args.vctrl, args.trim
        found = gain = wanted = current = math.nan
    else:
        band, _ = choose_band(runner, vmid)
        vctrl, found, gain = solve_vctrl(runner, band, vmid, window)
        trim, wanted, current = choose_trim(runner, vctrl, gain, settings["rscale"])
    plan = {"band": band, "vctrl": vctrl, "trim": trim}
    snapshot = ring_snapshot(runner, band, vctrl, top_lines)

    # calibration: free-running frequency before div_clr falls, and the first fb edge
    gain = gain if math.isfinite(gain) else DEFAULT_GAIN
    for attempt in range(3):
        timing = calibrate(folder / f"calibration{attempt + 1}", settings, plan, snapshot)
        error = TARGET_GHZ - timing["ghz"]
        if abs(error) < 5e-4 * TARGET_GHZ:
            break
        plan["vctrl"] += error / gain
    else:
        raise BenchError(f"the ring runs at {timing['ghz']:.4f} GHz in the loop deck after three corrections")
    vctrl = plan["vctrl"]
    ref_delay = timing["fb"] - START_ERROR - timing["receiver"]
    if ref_delay <= EDGE:
        raise BenchError(f"the first fb edge comes too early ({timing['fb']:.4g} s) to place a ref edge before it")

    # the loop run
    probes, probe_names = supply_probes(top_lines)
    waves, log, seconds = run_loop(folder / "main", "main", settings, plan, snapshot, ref_delay, RUN_TIME,
                                   probes, list(probe_names.values()))
    verdict = judge_loop(waves, vdd, probe_names)
    timepoints = printed(log, "Transient timepoints")
    write_edges(folder / "loop_edges.csv", waves, verdict)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "locked": verdict["locked"],
        "power_mw": verdict["power_mw"],
        "cpu_minutes": (children.ru_utime + children.ru_stime) / 60,
        "loop_minutes": seconds / 60,
        "timepoints_per_second": timepoints / seconds,
        "transistors": transistor_count("criquad"),
        "phase_error_1_ps": verdict["errors"][0] * 1e12,
        "phase_error_2_ps": verdict["errors"][1] * 1e12,
        "phase_error_3_ps": verdict["errors"][2] * 1e12,
        "worst_error_last_ps": verdict["worst_error"] * 1e12,
        "band": band, "trim": trim, "vctrl_v": vctrl, "ring_bench_ghz": found, "loop_deck_ghz": timing["ghz"],
        "kvco_ghz_per_v": gain,
        "icp_wanted_ua": wanted * 1e6, "icp_ua": current * 1e6,
    }
    report.update({f"power_{name}_mw": value for name, value in verdict["split"].items()})
    for key, value in report.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def calibrate(folder, settings, plan, snapshot):
    """Free-running ring frequency before div_clr falls, first fb edge, and ref_rx delay."""
    far = RELEASE + 7e-9
    waves, _, _ = run_loop(folder, "calibration", settings, plan, snapshot, far, far + 1e-9)
    time_axis = waves["time"]
    osc = measure.rising_edges(time_axis, waves["osc"], after=RELEASE / 4)
    osc = osc[osc < RELEASE]
    fb = measure.rising_edges(time_axis, waves["fb"], after=RELEASE)
    ref = measure.rising_edges(time_axis, waves["ref"], after=far - 1e-9)
    if len(osc) < 3 or len(fb) == 0 or len(ref) == 0:
        raise BenchError(f"{folder}: the calibration run shows too few ring, fb or ref edges")
    ghz = (len(osc) - 1) / (osc[-1] - osc[0]) / 1e9
    return {"ghz": ghz, "fb": fb[0], "receiver": ref[0] - far}


#------------------------------------------------------------------------------
# Divider clear and recovery
#------------------------------------------------------------------------------

RATIOS = {12: (0, 0, 0), 13: (0, 0, 1), 14: (0, 1, 0), 15: (0, 1, 1), 16: (1, 0, 0)}

# Latch outputs in the divider bench, prescaler first
LATCHES = ["xdiv.xpre.m1", "xdiv.pclk", "xdiv.xpre.m2", "xdiv.xpre.q2", "xdiv.xpre.m3", "xdiv.xpre.q3",
           "xdiv.xcnt.ma", "fb", "xdiv.xcnt.mb", "xdiv.xcnt.b"]

# Unused states: prescaler 101 and 111, program counter 11, and masters split from their slaves
UNUSED = {
    "pre101_cnt11": [1, 1, 0, 0, 1, 1, 1, 1, 1, 1],
    "pre111_cnt11": [1, 1, 1, 1, 1, 1, 1, 1, 1, 1],
    "pre101_split": [0, 1, 1, 0, 0, 1, 0, 1, 0, 1],
}
SEEDS = [11, 23, 37, 41]
SWING = 0.28


def divider_case(ratio, bits, fin=4e9, release=1.15e-9):
    msel, sel1, sel0 = RATIOS[ratio]
    stop = release + 0.6e-9 + (2 * ratio + 2) / fin
    params = {"msel": msel, "sel1": sel1, "sel0": sel0, "trel": f"{release:.6g}", "tstop": f"{stop:.6g}",
              "fin": f"{fin:.6g}"}
    start = []
    for name, bit in zip(LATCHES, bits or []):
        high, low = ("{vdd}", f"{{vdd-{SWING}}}") if bit else (f"{{vdd-{SWING}}}", "{vdd}")
        start.append(f".ic v({name}_p)={high} v({name}_n)={low}")
    return params, "\n".join(start)


def divider_verdict(ratio, log):
    """Whether a divider case counts right from its first fb period on."""
    if isinstance(log, BenchError):
        return False, str(log)
    try:
        first, count = printed(log, "count_first"), printed(log, "count")
        held, delay = printed(log, "fb_during_clear"), printed(log, "delay_clr_fb_ps")
    except BenchError as error:
        return False, str(error)
    good = abs(first - ratio) < 0.05 and abs(count - ratio) < 0.05 and held < -0.15 and delay > 0
    return good, f"count_first {first:.3f} count {count:.3f} fb_during_clear {held:.3f}"


def divider_command(args):
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "divider", corner), settings)
    cases, ratios = [], {}
    for ratio in RATIOS:
        starts = dict(UNUSED)
        starts.update({f"seed{seed}": [random.Random(seed * 100 + ratio).randint(0, 1) for _ in LATCHES] for seed in SEEDS})
        for label, bits in starts.items():
            cases.append((f"n{ratio}_{label}", *divider_case(ratio, bits)))
            ratios[cases[-1][0]] = ratio
    failures = 0
    for label, log in run_cases(runner, "divider_tb", cases).items():
        good, text = divider_verdict(ratios[label], log)
        failures += not good
        print(f"{label}: {'pass' if good else 'FAIL'} {text}", file=sys.stderr)
    print(f"divider_cases = {len(cases)}")
    print(f"divider_failures = {failures}")


#------------------------------------------------------------------------------
# Detector and lock sampler
#------------------------------------------------------------------------------

PFD_OFFSETS = [-5e-12, 0.0, 5e-12]
LOCK_CASES  = [-1000, -100, -20, 0, 20, 100, 1000]   # fb minus ref, ps


def pfd_command(args):
    """Reset width at zero offset, and the charge slope through zero against the pump current."""
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "pfd", corner), settings)
    cases = [(f"offset{offset * 1e12:+.0f}", {"offset": f"{offset:.4g}"}, "") for offset in PFD_OFFSETS]
    logs = run_cases(runner, "pfd_tb", cases)
    for label, log in logs.items():
        if isinstance(log, BenchError):
            raise log
    charge = {offset: printed(logs[f"offset{offset * 1e12:+.0f}"], "charge_fc") for offset in PFD_OFFSETS}
    zero = logs["offset+0"]
    pump = runner.run("pump_tb", {"vout": f"{settings['vdd'] / 2:.6f}", "trim": 8})
    current = (printed(pump, "icp_up_ua_t8") + printed(pump, "icp_dn_ua_t8")) / 2
    slope = (charge[PFD_OFFSETS[-1]] - charge[PFD_OFFSETS[0]]) / ((PFD_OFFSETS[-1] - PFD_OFFSETS[0]) * 1e12)
    print(f"reset_ps = {printed(zero, 'reset_ps'):.4g}")
    print(f"up_ps = {printed(zero, 'up_ps'):.4g}")
    print(f"dn_ps = {printed(zero, 'dn_ps'):.4g}")
    print(f"charge_zero_fc = {charge[0.0]:.4g}")
    print(f"icp_ua = {current:.4g}")
    print(f"slope_ratio = {slope / (current * 1e-3):.4g}")


def lock_sampler_command(args):
    """lock_clean for equal leads and lags: clean at 20 ps and less, unclean at 100 ps and more."""
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "lock_sampler", corner), settings)
    cases = [(f"offset{offset:+d}", {"offset": f"{offset}e-12"}, "") for offset in LOCK_CASES]
    logs = run_cases(runner, "lock_sampler_tb", cases)
    misreads = 0
    for offset in LOCK_CASES:
        log = logs[f"offset{offset:+d}"]
        if isinstance(log, BenchError):
            raise log
        clean, stable, full = (round(printed(log, name)) for name in ("clean", "stable", "full"))
        expected = 1 if abs(offset) <= 20 else 0
        wrong = clean != expected or not stable or not full
        misreads += wrong
        print(f"offset {offset:+5d} ps: lock_clean {clean} stable {stable} full {full}{'  MISREAD' if wrong else ''}",
              file=sys.stderr)
    print(f"lock_cases = {len(LOCK_CASES)}")
    print(f"lock_misreads = {misreads}")


def judge_loop(waves, vdd, probe_names):
    time_axis = waves["time"]
    ref = measure.rising_edges(time_axis, waves["ref"])
    fb = measure.rising_edges(time_axis, waves["fb"])
    osc = measure.rising_edges(time_axis, waves["osc"])
    ref = ref[ref < time_axis[-1] - REF_PERIOD / 4]
    errors = measure.phase_errors(ref, fb, REF_PERIOD)
    if len(errors) < 3 or not all(map(math.isfinite, errors[:3])):
        raise BenchError("the first three ref edges have no fb edge beside them")
    locked, detail = measure.lock_verdict(ref, fb, osc, RATIO, REF_PERIOD, LOCK_CYCLES, LOCK_WINDOW)
    start, stop = ref[-LOCK_CYCLES - 1], ref[-1]
    power = measure.average_power(time_axis, waves["isupply"], vdd, start, stop) * 1e3
    split = {}
    for instance, vector in probe_names.items():
        # a probe reads the current into the block's pin, the opposite sense of a source's branch
        split[instance.lstrip("x")] = -measure.average_power(time_axis, waves[vector], vdd, start, stop) * 1e3
    return {"locked": locked, "reference": ref, "errors": errors, "worst_error": detail["worst_error"],
            "power_mw": power, "split": split, "detail": detail}


def write_edges(path, waves, verdict):
    """Phase error and vctrl at each ref edge, for the lock transient plot."""
    ref, errors = verdict["reference"], verdict["errors"]
    vctrl = np.interp(ref, waves["time"], waves["vctrl"])
    with open(path, "w") as stream:
        stream.write("time_ns,phase_error_ps,vctrl_v\n")
        for edge, error, level in zip(ref, errors, vctrl):
            stream.write(f"{edge * 1e9:.4f},{error * 1e12:.3f},{level:.5f}\n")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="criquad characterisation")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop")
    loop.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    loop.add_argument("--out")
    loop.add_argument("--band", type=int, help="skip the search: band, vctrl and trim of an earlier run")
    loop.add_argument("--vctrl", type=float)
    loop.add_argument("--trim", type=int)
    deck = commands.add_parser("deck")
    deck.add_argument("deck")
    deck.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    deck.add_argument("--out")
    deck.add_argument("--set", action="append", default=[])
    divider = commands.add_parser("divider")
    divider.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    divider.add_argument("--out")
    for name in ("pfd", "lock-sampler"):
        command = commands.add_parser(name)
        command.add_argument("--corner", default="tt", choices=sorted(CORNERS))
        command.add_argument("--out")
    args = parser.parse_args()
    try:
        {"loop": loop_command, "deck": deck_command, "divider": divider_command, "pfd": pfd_command,
         "lock-sampler": lock_sampler_command}[args.command](args)
    except (BenchError, measure.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
