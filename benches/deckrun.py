#!/usr/bin/env python3
#------------------------------------------------------------------------------
# deckrun.py  Deck assembly and ngspice runs for the benches
#------------------------------------------------------------------------------
"""Corner settings, deck assembly from spice/ and the kit, and checked ngspice runs.

Under signoff the corner, models and cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; run outside signoff they are made here from spice/ and the kit.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
PARENTS = ["prescaler", "counters", "divider", "pfd", "lock_sampler", "criquad"]
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_R.cdl"
KIT_LOADS = "kit_loads.sp"   # a deck that includes this by name gets it written into its run folder
MAX_STEP = 5e-12          # transient step ceiling of the ring runs and the loop run

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------

CORNERS = {
    "tt": dict(process="tt", vdd=0.70,  temp=25,  rscale=1.0, cscale=1.0, cwire=1.5e-16),
    "ss": dict(process="ss", vdd=0.665, temp=105, rscale=1.2, cscale=1.2, cwire=1.5e-16),
    "ff": dict(process="ff", vdd=0.735, temp=0,   rscale=0.8, cscale=0.8, cwire=1.5e-16),
}

# Crossings that the specification's ranges allow, run outside sign-off
CROSSINGS = {
    "ss_cold":     dict(process="ss", vdd=0.665, temp=0,   rscale=1.2, cscale=1.2, cwire=1.5e-16),
    "ff_hot_low":  dict(process="ff", vdd=0.665, temp=105, rscale=0.8, cscale=0.8, cwire=1.5e-16),
    "ff_hot_high": dict(process="ff", vdd=0.735, temp=105, rscale=0.8, cscale=0.8, cwire=1.5e-16),
    "ss_rc_low":   dict(process="ss", vdd=0.665, temp=105, rscale=0.8, cscale=0.8, cwire=1.5e-16),
    "ff_rc_high":  dict(process="ff", vdd=0.735, temp=0,   rscale=1.2, cscale=1.2, cwire=1.5e-16),
}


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
    return name, dict(CORNERS.get(name) or CROSSINGS[name])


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
    path = folder / KIT_LOADS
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
    if re.search(rf"(?im)^\.include\s+['\"]?{re.escape(KIT_LOADS)}", text):
        kit_loads(folder)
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


#------------------------------------------------------------------------------
# Bench decks and run folders
#------------------------------------------------------------------------------

def folder_of(args, name, corner):
    return pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / name / corner).resolve()


def bench_body(name):
    """A bench deck without its title and .end, with its parent includes made absolute."""
    return deck_body(ROOT / "benches" / f"{name}.sp")[1]


def driven_nodes(name):
    """Nets that a bench deck ties to a voltage source, ground included; they take no initial condition."""
    words = (line.split() for line in bench_body(name).splitlines())
    return {"0"} | {word[1].lower() for word in words if len(word) > 2 and word[0][0] in "vV"}


def deck_body(deck):
    """(title, body) of a deck file, its .end dropped and its includes made absolute."""
    title, body = deck.read_text().split("\n", 1)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    body = re.sub(r"(?im)^(\.include\s+)['\"]?([^'\"\s]+)['\"]?",
                  lambda m: m[0] if m[2] == KIT_LOADS else
                  m[1] + str((deck.parent / m[2]).resolve() if (deck.parent / m[2]).exists() else ROOT / m[2]), body)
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


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def corner_arguments(parser):
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS) + sorted(CROSSINGS))
    parser.add_argument("--out")
    return parser


def cpu_minutes():
    """CPU minutes of this script and every simulation it has run."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def run_main(command, args):
    """Runs a bench command; a failed simulation or measure exits non-zero."""
    try:
        command(args)
    except (BenchError, measure.MeasureError) as error:
        print(f"{pathlib.Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)
