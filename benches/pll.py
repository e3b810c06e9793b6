#!/usr/bin/env python3
#------------------------------------------------------------------------------
# pll.py  Model and closed transistor loop benches
#------------------------------------------------------------------------------
"""Usage:
    pll.py model [--corner tt] [--out DIR]
    pll.py loop [--corner tt] [--out DIR] [--band B --vctrl V --trim T]
"""

import argparse
import math
import re
import resource
import subprocess
import time

import numpy as np

import blocks
import held
import measure
from deckrun import (ROOT, MAX_STEP, BenchError, corner_settings, header_text, cell_lines, parent_lines, kit_loads,
                     run_ngspice, printed, all_subcircuits, flat_top, transistor_count, supply_probes,
                     instance_of, folder_of, Runner, corner_arguments, run_main)
from ring import BAND0_HZ, BAND31_HZ, SOLVER, first_band

#------------------------------------------------------------------------------
# Loop plan
#------------------------------------------------------------------------------

REF_PERIOD   = 4e-9       # 250 MHz reference
RATIO        = 16         # N of the loop run (M = 4, S = 0)
TARGET_GHZ   = 4.0
RUN_TIME     = 300e-9
LOCK_CYCLES  = 32
LOCK_WINDOW  = 20e-12
R1_OHMS      = 9.2e3      # loop filter R1 before rscale
BANDWIDTH    = 11e6       # loop bandwidth aimed at by the pump current
DEFAULT_GAIN = 1.2        # GHz/V, only where band, vctrl and trim come from the command line

# Ring runs of the search and solve, each cut where ring_tb's own measure ends
RING_FROM     = 1.5e-9    # ring_tb measures four periods from its first rise after this
RING_FLOOR    = 0.9       # a short run holds six rises down to this share of the target
SHORT_STOP    = RING_FROM + 6 / (RING_FLOOR * TARGET_GHZ * 1e9) + 2 * MAX_STEP
FULL_STOP     = 5e-9      # ring_tb's own stop time
SNAPSHOT_TIME = 6e-9      # ring state handed to the loop deck


#------------------------------------------------------------------------------
# Ring: band and vctrl for the loop run
#------------------------------------------------------------------------------

def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(5)}


def ring_lines():
    """ring_tb without its transient and control section, or the load on fb, since only the ring is read."""
    kept, control = [], False
    for line in blocks.ring_tb_lines(fb_load=False):
        word = line.strip().split()[0].lower() if line.strip() else ""
        control = word == ".control" or (control and word != ".endc")
        if not (control or word in (".endc", ".tran", ".meas", ".measure", ".print", ".save")):
            kept.append(line)
    return kept


def last_point(path):
    """{vector: value} at the last point of a binary raw file."""
    data = path.read_bytes()
    head, mark, body = data.partition(b"\nBinary:\n")
    if not mark or b"\nVariables:" not in head or b"Flags: real" not in head:
        raise BenchError(f"{path}: not a binary raw file of real vectors")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", head.decode().split("\nVariables:")[1])
    width = 8 * len(names)
    if not names or len(body) < width or len(body) % width:
        raise BenchError(f"{path}: garbled raw file")
    return {name.lower(): float(value) for name, value in zip(names, np.frombuffer(body[-width:], "<f8"))}


def ring_measure(runner, band, vctrl, stop=SHORT_STOP, keep_state=False):
    """ring_tb at one band and vctrl, cut at stop: {ghz, exact, state}.

    The run takes ring_tb's own measure when it holds six rises after RING_FROM,
    since its trajectory up to there does not depend on the stop time. With fewer,
    ghz is a rough figure from one period, or None below three rises. state is
    every node at the stop time.
    """
    folder, _ = runner.deck("ring_tb", {}, step=True)
    save = ["write state.raw"] if keep_state else []
    lines = [f"* ring at band {band}", header_text(runner.settings), *cell_lines(), *ring_lines(),
             f".param band={band} vctrl={vctrl:.6f}", f".tran 2p {stop:.6g} 0 {MAX_STEP:.3g}",
             ".control", "run", *save,
             "let freq_ghz = -1", "let rough_ghz = -1",
             "let osc = v(p1) - v(n1)", "let last = length(osc) - 1",
             f"let rises = mean((osc[0,last-1] lt 0) * (osc[1,last] ge 0) * (time[1,last] gt {RING_FROM:.4g})) * last",
             "if rises > 5.5",
             f"  meas tran t_first when v(p1)=v(n1) rise=1 from={RING_FROM:.4g}",
             f"  meas tran t_last when v(p1)=v(n1) rise=5 from={RING_FROM:.4g}",
             "  let freq_ghz = 4 / (t_last - t_first) / 1e9",
             "else",
             "  if rises > 2.5",
             f"    meas tran t_first when v(p1)=v(n1) rise=1 from={RING_FROM:.4g}",
             f"    meas tran t_next when v(p1)=v(n1) rise=2 from={RING_FROM:.4g}",
             "    let rough_ghz = 1 / (t_next - t_first) / 1e9",
             "  end",
             "end",
             'echo "freq_ghz = $&freq_ghz"', 'echo "rough_ghz = $&rough_ghz"', ".endc"]
    log = run_ngspice(folder, "ring", "\n".join(lines))
    exact, rough = printed(log, "freq_ghz"), printed(log, "rough_ghz")
    state = None
    if keep_state:
        # The raw file holds every node at every point (about 9 MB). Only its last
        # point is used, and the loop decks carry it in their .ic lines.
        state = last_point(folder / "state.raw")
        (folder / "state.raw").unlink()
    return {"ghz": exact if exact > 0 else rough if rough > 0 else None, "exact": exact > 0, "state": state}


def ring_ghz(runner, band, vctrl, keep_state=False):
    """ring_tb's f (GHz) at a point near the target; a slow one is run again to ring_tb's own stop time."""
    found = ring_measure(runner, band, vctrl, SNAPSHOT_TIME if keep_state else SHORT_STOP, keep_state)
    if not found["exact"] and not keep_state:
        found = ring_measure(runner, band, vctrl, FULL_STOP)
    if not found["exact"]:
        raise BenchError(f"the ring did not run four periods after {RING_FROM * 1e9:.3g} ns at band {band}")
    return found


def choose_band(runner, vmid):
    """Band whose f(vmid) is nearest the target: the highest band at or below it, or the next one up.

    f rises with the band. The first probe is the ring bench's first guess from
    its band law, and each further one is aimed by the law's step, scaled to the
    probes so far, between the highest band seen at or below the target and the
    lowest above it. The search ends when these two are neighbours. A rough probe
    runs below RING_FLOOR of the target.
    """
    span = math.log(BAND31_HZ / BAND0_HZ)
    seen, band = {}, first_band(TARGET_GHZ * 1e9, runner.settings)
    while True:
        seen[band] = ring_measure(runner, band, vmid)
        if seen[band]["ghz"] is None:
            seen[band] = ring_measure(runner, band, vmid, FULL_STOP)
        if seen[band]["ghz"] is None:
            raise BenchError(f"the ring shows fewer than three rises after {RING_FROM * 1e9:.3g} ns at band {band}")
        below = [probe for probe, found in seen.items() if found["ghz"] <= TARGET_GHZ]
        above = [probe for probe, found in seen.items() if found["ghz"] > TARGET_GHZ]
        low, high = max(below, default=-1), min(above, default=32)
        if low > high:
            raise BenchError("the ring frequency at vmid does not rise with the band")
        if high - low == 1:
            break
        nearest = sorted(seen, key=lambda probe: abs(math.log(seen[probe]["ghz"] / TARGET_GHZ)))
        ratio = math.exp(span / 31)
        if len(nearest) > 1:
            scaled = (seen[nearest[0]]["ghz"] / seen[nearest[1]]["ghz"]) ** (1 / (nearest[0] - nearest[1]))
            ratio = scaled if scaled > 1 else ratio
        aim = nearest[0] + math.log(TARGET_GHZ / seen[nearest[0]]["ghz"]) / math.log(ratio)
        band = min(max(round(aim), low + 1), high - 1)

    first = max(low, 0)
    pair = (first, min(first + 1, 31))
    for band in pair:
        if band not in seen or not seen[band]["exact"]:
            seen[band] = ring_ghz(runner, band, vmid)
    return min(pair, key=lambda band: abs(seen[band]["ghz"] - TARGET_GHZ)), seen


def solve_vctrl(runner, band, vmid, window, at_vmid=None):
    """vctrl giving the target in a band, by secant steps, the local gain (GHz/V) and the ring state there.

    at_vmid is f(vmid) of the band when the search has measured it. Each secant
    step runs on to SNAPSHOT_TIME, so the last one leaves the state for the loop deck.
    """
    low_v, high_v = window
    points = [(vmid, at_vmid or ring_ghz(runner, band, vmid)["ghz"])]
    step = 0.05 if points[0][1] < TARGET_GHZ else -0.05
    points.append((vmid + step, ring_ghz(runner, band, vmid + step)["ghz"]))
    for _ in range(3):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise BenchError(f"band {band}: frequency does not move with vctrl")
        guess = min(max(v1 + (TARGET_GHZ - f1) * (v1 - v0) / (f1 - f0), low_v), high_v)
        found = ring_ghz(runner, band, guess, keep_state=True)
        points.append((guess, found["ghz"]))
        if abs(points[-1][1] - TARGET_GHZ) < 2e-4 * TARGET_GHZ:
            break
    (v0, f0), (v1, f1) = sorted(points[-2:])
    gain = (f1 - f0) / (v1 - v0) if v1 != v0 else math.nan
    vctrl, found_ghz = points[-1]
    if abs(found_ghz - TARGET_GHZ) > 0.01 * TARGET_GHZ:
        raise BenchError(f"band {band} reaches only {found_ghz:.4f} GHz inside the vctrl window")
    return vctrl, found_ghz, gain, found["state"]


#------------------------------------------------------------------------------
# Pump current
#------------------------------------------------------------------------------

def pump_currents(pump, vout):
    """Mean of the up and down currents of every trim code with cp_out at vout (A), from the pump grid."""
    return [float(np.interp(vout, pump["pump_v"], (pump["up"][code] + pump["dn"][code]) / 2)) for code in range(16)]


def choose_trim(pump, vctrl, gain_ghz_per_volt, rscale):
    """Trim code whose pump current sets the loop bandwidth aimed at, for N = RATIO."""
    wanted = 2 * math.pi * RATIO * BANDWIDTH / (R1_OHMS * rscale * gain_ghz_per_volt * 1e9)
    currents = pump_currents(pump, vctrl)
    code = min(range(16), key=lambda code: abs(currents[code] - wanted))
    return code, wanted, currents[code]


#------------------------------------------------------------------------------
# Ring snapshot
#------------------------------------------------------------------------------

def ring_snapshot(values, top_lines):
    """Node voltages of the running ring in the ring bench, renamed for the loop deck."""
    kept = ring_lines()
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

CALIBRATION_TIME = 4e-9     # ring running free in the loop deck, divider cleared
REF_START        = 1e-9     # first reference edge of the loop run
EDGE             = 20e-12   # source edges
WAVES            = ["ref", "fb", "osc", "vctrl", "isupply"]
LOGIC_WAVES      = ["vc1", "clear", "hold", "lock"]

# criquad_ctrl through d_cosim: controls leave a flop, cross a 20 ps edge and the
# deck's 200 ohm into the pins; the clocks enter through a buffer
LOGIC_IMAGE     = ROOT / "build" / "cosim" / "loop_cosim.vvp"
LOGIC_SOURCES   = [ROOT / "tb" / "loop_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
CLOCK_TO_OUTPUT = 50e-12
INPUT_DELAY     = 10e-12
BIAS_CYCLES     = 16
LOGIC_INPUTS    = ["ref_clk", "fb_clk", "lock_clean"] + [f"band_set{bit}" for bit in range(4, -1, -1)] \
                  + [f"trim_set{bit}" for bit in range(3, -1, -1)]
LOGIC_OUTPUTS   = ["en", "div_clr", "hold"] + [f"band{bit}" for bit in range(4, -1, -1)] \
                  + [f"trim{bit}" for bit in range(3, -1, -1)] + ["m_sel", "s1", "s0", "lock"]


def logic_image():
    """The compiled wrapper of criquad_ctrl; a missing or stale one fails the bench."""
    if not LOGIC_IMAGE.exists():
        raise BenchError(f"{LOGIC_IMAGE} is missing: run make cosim")
    built = LOGIC_IMAGE.stat().st_mtime
    stale = [path.name for path in LOGIC_SOURCES if path.stat().st_mtime > built]
    if stale:
        raise BenchError(f"{LOGIC_IMAGE} is older than {', '.join(stale)}: run make cosim")
    return LOGIC_IMAGE


def start_levels(plan):
    """Level of each logic output in the warm start's bias start."""
    levels = {"en": 1, "div_clr": 1, "hold": 1, "m_sel": 1, "s1": 0, "s0": 0, "lock": 0, **band_bits(plan["band"])}
    levels.update({f"trim{bit}": (plan["trim"] >> bit) & 1 for bit in range(4)})
    return levels


def logic_lines(plan, image):
    """criquad_ctrl in d_cosim, its input bridges and its output drivers."""
    levels = start_levels(plan)
    settings = {**{f"band_set{bit}": (plan["band"] >> bit) & 1 for bit in range(5)},
                **{f"trim_set{bit}": (plan["trim"] >> bit) & 1 for bit in range(4)}}
    lines = ["* band and trim written by the bench at the start"]
    lines += [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in settings.items()]
    lines += ["", "* criquad_ctrl",
              f"alogic_in [{' '.join(LOGIC_INPUTS)}] [{' '.join('d_' + name for name in LOGIC_INPUTS)}] logic_in",
              # d_cosim holds its outputs at 0 through the operating point: the
              # wrapper sends each control as its change from the start level,
              # and the bits whose start level is 1 are inverted here
              f"alogic [{' '.join('d_' + name for name in LOGIC_INPUTS)}] "
              f"[{' '.join(('~' if levels[name] else '') + 'd_' + name for name in LOGIC_OUTPUTS)}] logic",
              f"alogic_out [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] "
              f"[{' '.join(name if name == 'lock' else name + '_src' for name in LOGIC_OUTPUTS)}] logic_out",
              f".model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
              f"rise_delay={INPUT_DELAY:.3g} fall_delay={INPUT_DELAY:.3g}",
              f'.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={CLOCK_TO_OUTPUT:.3g}',
              f".model logic_out dac_bridge out_low=0 out_high={{vdd}} t_rise={EDGE:.3g} t_fall={EDGE:.3g}",
              "clogic_clean lock_clean 0 0.5f"]
    lines += [f"r{name} {name}_src {name} 200" for name in LOGIC_OUTPUTS if name != "lock"]
    return lines


def reference_source(first_edge):
    return (f"vref ref_src 0 pulse(0 {{vdd}} {first_edge:.6g} {EDGE:.3g} {EDGE:.3g} "
            f"{REF_PERIOD / 2 - EDGE:.6g} {REF_PERIOD:.4g})")


def loop_deck(settings, plan, snapshot, ref_delay, stop, folder, probes=(), logic=None):
    """The whole loop deck: static controls with the divider cleared, or criquad_ctrl in
    d_cosim (logic is the compiled wrapper) driving every control."""
    vdd = settings["vdd"]
    ports, lines = flat_top()
    trim, band = plan["trim"], plan["band"]
    levels = {"en": 1, "hold": 0, "m_sel": 1, "s1": 0, "s0": 0, **band_bits(band)}
    levels.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(4)})
    for name in list(levels) + ["div_clr"]:
        if name not in ports:
            raise BenchError(f"criquad has no port {name}")
    deck = [f"* criquad closed loop at N = {RATIO}", header_text(settings), *cell_lines(), *parent_lines(),
            f".include {kit_loads(folder)}", "", "* supplies",
            "vsupply vdd 0 {vdd}", "vground vss 0 0", "vloads vload 0 {vdd}", ""]
    if logic:
        deck += logic_lines(plan, logic)
    else:
        deck += ["* static controls"]
        for name, level in levels.items():
            deck += [f"v{name} {name}_src 0 {'{vdd}' if level else 0}", f"r{name} {name}_src {name} 200"]
        deck += ["vdiv_clr div_clr_src 0 {vdd}", "rdiv_clr div_clr_src div_clr 200"]
    deck += ["", "* reference", reference_source(ref_delay), "rref ref_src ref_clk 50",
             "", "* criquad, one level down", *lines, "", "* output loads"]
    for output in ("clk_i", "clk_q", "clk_ib", "clk_qb", "fb_clk"):
        deck += [f"xload_{output} {output} vload vss {output}_load BUFx4_ASAP7_75t_R", f"cload_{output} {output}_load 0 2f"]
    filter_name, _ = instance_of(lines, "loop_filter")
    vctrl = plan["vctrl"]
    # With the logic, the filter starts where the locked loop left it before the
    # warm restart, and hold pulls it toward the hold level through bias start.
    start = [f"v(vctrl)={vctrl:.6f}", f"v(cp_out)={vctrl:.6f}", f"v({filter_name}.vc1)={vctrl:.6f}",
             f"v(up_p)={vdd - 0.3:.4f}", f"v(up_n)={vdd:.4f}", f"v(dn_p)={vdd - 0.3:.4f}", f"v(dn_n)={vdd:.4f}"]
    start += [f"v({node})={value:.6f}" for node, value in sorted(snapshot.items())]
    deck += ["", "* start state"] + [f".ic {item}" for item in start]
    # only the waves that the bench reads are kept, which spares the run the
    # memory traffic of every node over some 75 000 time points
    saved = ["v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", "v(p1)", "v(n1)", "v(vctrl)", "i(vsupply)"]
    if logic:
        saved += [f"v({filter_name}.vc1)", "v(div_clr)", "v(hold)", "v(lock)"]
    deck += ["", *probes, f".save {' '.join(saved)}", ".option method=trap",
             f".tran 1p {stop:.4g} 0 {MAX_STEP:.3g}", ".control"]
    if logic:
        # XSPICE lowers trtol to 1 when a code model is present; the default of 7
        # keeps the loop's time steps as in the calibration and ring runs
        deck += ["set xtrtol=7"]
    deck += ["set wr_singlescale", "set wr_vecnames", "run",
             "let ref = v(ref_p) - v(ref_n)", "let fb = v(fb_p) - v(fb_n)", "let osc = v(p1) - v(n1)",
             "let isupply = i(vsupply)"]
    if logic:
        deck += [f"let vc1 = v({filter_name}.vc1)", "let clear = v(div_clr)", "let hold = v(hold)",
                 "let lock = v(lock)"]
    return deck


def run_loop(folder, name, settings, plan, snapshot, ref_delay, stop, probes=(), probe_names=(), logic=None):
    folder.mkdir(parents=True, exist_ok=True)
    deck = loop_deck(settings, plan, snapshot, ref_delay, stop, folder, probes, logic)
    names = WAVES + (LOGIC_WAVES if logic else []) + list(probe_names)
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
    image = logic_image()

    # band, vctrl and trim: searched, or given to rerun a plan while designing
    pump = blocks.parse_pump_grid(runner.run("pump_grid_tb", {}, held.cell(), expect_end="pump grid finished"),
                                  window)
    if None not in (args.band, args.vctrl, args.trim):
        band, vctrl, trim = args.band, args.vctrl, args.trim
        found = gain = wanted = current = math.nan
        state = ring_measure(runner, band, vctrl, SNAPSHOT_TIME, keep_state=True)["state"]
    else:
        band, seen = choose_band(runner, vmid)
        vctrl, found, gain, state = solve_vctrl(runner, band, vmid, window, seen[band]["ghz"])
        trim, wanted, current = choose_trim(pump, vctrl, gain, settings["rscale"])
    plan = {"band": band, "vctrl": vctrl, "trim": trim}
    ring_vctrl = vctrl
    snapshot = ring_snapshot(state, top_lines)

    # calibration in the loop deck, beside the model's own block runs
    def calibration():
        slope = gain if math.isfinite(gain) else DEFAULT_GAIN
        timings = []
        for attempt in range(3):
            timings.append(calibrate(folder / f"calibration{attempt + 1}", settings, plan, snapshot))
            error = TARGET_GHZ - timings[-1]["ghz"]
            if abs(error) < 5e-4 * TARGET_GHZ:
                return timings
            plan["vctrl"] += error / slope
        raise BenchError(f"the ring runs at {timings[-1]['ghz']:.4f} GHz in the loop deck after three corrections")

    timings, runs = blocks.in_parallel(calibration, lambda: model_runs(runner, settings, dict(plan), pump))
    vctrl = plan["vctrl"]
    lock_window = blocks.measure_lock(runner, {}, trim, vctrl)["window"]
    params_path = folder / "model_step.txt"
    params_path.write_text(model_params(corner, settings, plan, pump, runs, lock_window))

    # the loop run: criquad_ctrl releases the loop after its bias start
    probes, probe_names = supply_probes(top_lines)
    release_due = REF_START + (BIAS_CYCLES + 1) * REF_PERIOD + 4 * CLOCK_TO_OUTPUT
    waves, log, seconds = run_loop(folder / "main", "main", settings, plan, snapshot, REF_START,
                                   release_due + RUN_TIME, probes, list(probe_names.values()), image)
    release = release_time(waves["time"], waves["hold"], vdd)
    if release > release_due:
        raise BenchError(f"the logic released the loop at {release * 1e9:.3f} ns, after {release_due * 1e9:.3f} ns")
    verdict = judge_loop(waves, vdd, probe_names)
    reference, errors = verdict["reference"], verdict["errors"]
    index, start_error = start_edge(reference, measure.rising_edges(waves["time"], waves["fb"]), release, REF_PERIOD)
    deck_errors = errors[index:]
    if len(deck_errors) < 3 or not all(map(math.isfinite, deck_errors[:3])):
        raise BenchError("the first three ref edges after the release have no fb edge beside them")
    logic_lock, lock_time = logic_locked(waves["time"], waves["lock"], vdd)
    locked = loop_locked(verdict["locked"], logic_lock)
    timepoints = printed(log, "Transient timepoints")

    # the model from the deck's state at the start edge
    at_start = {name: float(np.interp(reference[index], waves["time"], waves[name])) for name in ("vctrl", "vc1")}
    model = model_errors(params_path, plan, start_error, at_start["vctrl"], at_start["vc1"], len(deck_errors))
    step_error = step_error_pct(deck_errors, model, start_error)
    write_edges(folder / "loop_edges.csv", waves, verdict, index, model)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "locked": locked,
        "measured_lock": verdict["locked"],
        "logic_lock": int(logic_lock),
        "logic_lock_ns": (lock_time - release) * 1e9,
        "step_error_pct": step_error,
        "power_mw": verdict["power_mw"],
        "cpu_minutes": (children.ru_utime + children.ru_stime) / 60,
        "loop_minutes": seconds / 60,
        "timepoints_per_second": timepoints / seconds,
        "transistors": transistor_count("criquad"),
        "release_ns": release * 1e9,
        "first_fb_error_ps": errors[np.isfinite(errors)][0] * 1e12,
        "held_edge_error_ps": errors[index - 1] * 1e12,
        "start_phase_error_ps": start_error * 1e12,
        "phase_error_1_ps": deck_errors[0] * 1e12,
        "phase_error_2_ps": deck_errors[1] * 1e12,
        "phase_error_3_ps": deck_errors[2] * 1e12,
        "model_error_2_ps": model[1] * 1e12,
        "model_error_3_ps": model[2] * 1e12,
        "worst_error_last_ps": verdict["worst_error"] * 1e12,
        "vctrl_start_v": at_start["vctrl"], "vc1_start_v": at_start["vc1"],
        "band": band, "trim": trim, "vctrl_v": vctrl, "vctrl_ring_bench_v": ring_vctrl,
        "ring_bench_offset_mv": (vctrl - ring_vctrl) * 1e3, "ring_bench_ghz": found,
        "loop_deck_ghz_at_ring_vctrl": timings[0]["ghz"], "loop_deck_ghz": timings[-1]["ghz"],
        "kvco_ghz_per_v": gain, "icp_wanted_ua": wanted * 1e6, "icp_ua": current * 1e6,
        "hold_v": pump["hold_v"], "divider_delay_ps": runs["divider_delay_s"] * 1e12,
        "release_delay_ps": runs["release_delay_s"] * 1e12,
    }
    report.update({f"power_{name}_mw": value for name, value in verdict["split"].items()})
    for key, value in report.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def calibrate(folder, settings, plan, snapshot):
    """Free-running ring frequency in the loop deck with the divider cleared and hold low."""
    waves, _, _ = run_loop(folder, "calibration", settings, plan, snapshot, CALIBRATION_TIME + 1e-9, CALIBRATION_TIME)
    osc = measure.rising_edges(waves["time"], waves["osc"], after=CALIBRATION_TIME / 8)
    if len(osc) < 3:
        raise BenchError(f"{folder}: the calibration run shows {len(osc)} ring edges")
    return {"ghz": (len(osc) - 1) / (osc[-1] - osc[0]) / 1e9}


def judge_loop(waves, vdd, probe_names):
    time_axis = waves["time"]
    ref = measure.rising_edges(time_axis, waves["ref"])
    fb = measure.rising_edges(time_axis, waves["fb"])
    osc = measure.rising_edges(time_axis, waves["osc"])
    ref = ref[ref < time_axis[-1] - REF_PERIOD / 4]
    errors = measure.phase_errors(ref, fb, REF_PERIOD)
    locked, detail = measure.lock_verdict(ref, fb, osc, RATIO, REF_PERIOD, LOCK_CYCLES, LOCK_WINDOW)
    start, stop = ref[-LOCK_CYCLES - 1], ref[-1]
    power = measure.average_power(time_axis, waves["isupply"], vdd, start, stop) * 1e3
    split = {}
    for instance, vector in probe_names.items():
        # a probe reads the current into the block's pin, the opposite sense of a source's branch
        split[instance.lstrip("x")] = -measure.average_power(time_axis, waves[vector], vdd, start, stop) * 1e3
    return {"locked": locked, "reference": ref, "errors": errors, "worst_error": detail["worst_error"],
            "power_mw": power, "split": split, "detail": detail}


#------------------------------------------------------------------------------
# Model of the loop run
#------------------------------------------------------------------------------

MODEL_PROGRAM = ROOT / "build" / "model" / "criquad_model"


def model_runs(runner, settings, plan, pump):
    """Ring curve, divider timing, detector and ring input of the model, one run at a time."""
    vdd = settings["vdd"]
    low, high = blocks.WINDOW_EDGE, vdd - blocks.WINDOW_EDGE
    ring_v = blocks.curve_points(low, high, pump["hold_v"])
    band = plan["band"]

    # ring curve, then divider timing as the model bench takes it. Each curve
    # step measures 2.5 periods down to 3.3 GHz, below the low end of the loop band.
    curve, _ = blocks.run_ring_steps(runner, [(band, volts) for volts in ring_v], "ring_curve", blocks.MEASURE_FAST,
                                     options=SOLVER, fb_load=False)
    delay, release = blocks.measure_divider(runner, band, low, high, curve[0], RATIO)[:2]

    # The detector is taken at the loop run's step ceiling, as the loop deck runs
    # it, with the pump at the run's trim and vctrl.
    detector = {offset: blocks.pfd_case(runner, offset, plan["trim"], plan["vctrl"], coarse=True)
                for offset in (0.0, blocks.PFD_OFFSET, -blocks.PFD_OFFSET)}
    current = pump_currents(pump, plan["vctrl"])[plan["trim"]]
    zone, _ = blocks.dead_zone(detector[blocks.PFD_OFFSET]["charge_fc"] * 1e-15,
                               detector[-blocks.PFD_OFFSET]["charge_fc"] * 1e-15, current,
                               span=detector[blocks.PFD_OFFSET]["offset"] - detector[-blocks.PFD_OFFSET]["offset"])
    ring_in = blocks.ring_input_capacitance(runner, plan["vctrl"], band)
    return {"ring_v": ring_v, "curve": curve, "divider_delay_s": delay, "release_delay_s": release,
            "pfd_reset_s": detector[0.0]["reset_ps"] * 1e-12, "pfd_dead_zone_s": zone,
            "filter": blocks.filter_values(blocks.netlist_text(), settings, pump["pump_out"], ring_in)}


def model_params(corner, settings, plan, pump, runs, lock_window):
    """Step parameter file of the model at the corner."""
    vdd = settings["vdd"]
    values = {"corner": corner, "vdd": vdd, "temp_c": settings["temp"], "ref_hz": 1 / REF_PERIOD,
              "window_v": [blocks.WINDOW_EDGE, vdd - blocks.WINDOW_EDGE], "hold_v": pump["hold_v"],
              "lock_window_s": lock_window, "pump_v": pump["pump_v"], "pump_up": pump["up"], "pump_dn": pump["dn"],
              "ring_curve": {plan["band"]: runs["curve"]}}
    values.update({key: runs[key] for key in ("filter", "ring_v", "pfd_reset_s", "pfd_dead_zone_s",
                                              "divider_delay_s", "release_delay_s")})
    header = [f"criquad model step parameters, corner {corner} (written by benches/pll.py loop)"]
    return blocks.params_text(values, header, step=True)


def model_errors(params_path, plan, start_error, vctrl, vc1, cycles):
    """Phase error at each of cycles ref edges from the model's step run, in seconds."""
    if not MODEL_PROGRAM.exists():
        raise BenchError(f"{MODEL_PROGRAM} is missing: run make -C model")
    command = [str(MODEL_PROGRAM), str(params_path), "--step", "--band", str(plan["band"]), "--trim", str(plan["trim"]),
               "--ratio", str(RATIO), "--phase-error", f"{start_error:.6e}", "--vctrl", f"{vctrl:.6f}",
               "--vc1", f"{vc1:.6f}", "--cycles", str(cycles)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"criquad_model --step failed: {(done.stderr or done.stdout).strip()[-300:]}")
    return parse_step_output(done.stdout, cycles)


def parse_step_output(text, cycles):
    """The "edge k = seconds" lines of a step run, k = 0 to cycles - 1, each once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*edge\s+(\d+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        index = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise measure.MeasureError(f"the model gave '{match[2]}' at edge {index}") from None
        if index in found or not math.isfinite(value):
            raise measure.MeasureError(f"the model gave edge {index} twice or as {match[2]}")
        found[index] = value
    if sorted(found) != list(range(cycles)):
        raise measure.MeasureError(f"the model gave {len(found)} edges, not edges 0 to {cycles - 1}")
    return np.array([found[index] for index in range(cycles)])


#------------------------------------------------------------------------------
# Loop release, start error and the comparison with the model
#------------------------------------------------------------------------------

def falling_crossings(time_axis, value, level):
    return measure.rising_edges(time_axis, -np.asarray(value, float), level=-level)


def release_time(time_axis, hold, vdd):
    """Time at which hold falls through vdd/2, the loop release; it must fall exactly once."""
    falls = falling_crossings(time_axis, hold, vdd / 2)
    if len(falls) != 1:
        raise measure.MeasureError(f"hold fell {len(falls)} times, not once")
    return float(falls[0])


def start_edge(reference, feedback, release, period):
    """(index, error) of the first ref edge after the loop release, and its fb edge less it."""
    reference = np.asarray(reference, float)
    later = np.nonzero(reference > release)[0]
    if len(later) == 0:
        raise measure.MeasureError("no ref edge follows the loop release")
    index = int(later[0])
    error = float(measure.phase_errors(reference[index:index + 1], feedback, period)[0])
    if not math.isfinite(error):
        raise measure.MeasureError(f"the first ref edge after the release, at {reference[index]:.6g} s, "
                                   "has no fb edge beside it")
    return index, error


def step_error_pct(deck, model, start):
    """Largest |deck - model| over the start error, in percent, edge by edge."""
    deck, model = np.asarray(deck, float), np.asarray(model, float)
    if deck.ndim != 1 or deck.shape != model.shape or len(deck) == 0:
        raise measure.MeasureError(f"the deck gives {deck.size} edges and the model {model.size}")
    if not (np.all(np.isfinite(deck)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("an edge has no phase error in the deck or the model")
    if not math.isfinite(start) or start == 0:
        raise measure.MeasureError("the start error is zero or not finite")
    return float(100 * np.max(np.abs(deck - model)) / abs(start))


def logic_locked(time_axis, lock, vdd):
    """(lock high at the end of the run, time of its first rise or nan)."""
    rises = measure.rising_edges(time_axis, lock, level=vdd / 2)
    return bool(np.asarray(lock, float)[-1] > vdd / 2), float(rises[0]) if len(rises) else math.nan


def loop_locked(measured, logic_lock):
    """1 only when the measured lock condition holds and the logic shows lock."""
    return int(bool(measured) and bool(logic_lock))


def write_edges(path, waves, verdict, start=None, model=()):
    """Phase error and vctrl at each ref edge, and the model's error from the start edge on."""
    ref, errors = verdict["reference"], verdict["errors"]
    vctrl = np.interp(ref, waves["time"], waves["vctrl"])
    with open(path, "w") as stream:
        stream.write("time_ns,phase_error_ps,vctrl_v,model_phase_error_ps\n")
        for index, (edge, error, level) in enumerate(zip(ref, errors, vctrl)):
            offset = index - start if start is not None else -1
            modelled = f"{model[offset] * 1e12:.3f}" if 0 <= offset < len(model) else ""
            stream.write(f"{edge * 1e9:.4f},{error * 1e12:.3f},{level:.5f},{modelled}\n")


#------------------------------------------------------------------------------
# Loop model from the block benches
#------------------------------------------------------------------------------

def model_command(args):
    """Block figures and noise at the corner, written as the model's parameter file, then the model."""
    import pathlib
    import subprocess
    import blocks
    import deckrun
    corner, settings = corner_settings(args.corner)
    folder = folder_of(args, "model", corner)
    folder.mkdir(parents=True, exist_ok=True)
    program = pathlib.Path(__file__).resolve().parent.parent / "build" / "model" / "criquad_model"
    if not program.is_file():
        raise BenchError(f"{program} is missing; build it with make -C model")
    try:
        import noise
    except ImportError as error:
        raise BenchError(f"the noise measurement cannot be loaded ({error}), so no parameter file is written")

    runner = Runner(folder, settings)
    values = blocks.measure_blocks(runner, settings)
    ring = {"v": values["ring_v"], "hold_v": values["hold_v"], "hold": values["ring_hold"],
            "curves": values["ring_curve"], "trims": values["figures"]["loop_trims"]}
    try:
        noise_values = noise.measure(runner, settings, ring)
    except Exception as error:
        raise BenchError(f"the noise measurement failed: {error}") from None
    missing = [key for key in blocks.NOISE_KEYS if key not in noise_values]
    if missing:
        raise BenchError(f"the noise measurement gave no {', '.join(missing)}")
    values.update({key: noise_values[key] for key in blocks.NOISE_KEYS}, corner=corner)
    path = folder / "model_params.txt"
    header = [f"criquad model parameters, corner {corner} (written by benches/pll.py model)"]
    path.write_text(blocks.params_text(values, header))

    done = subprocess.run([str(program), str(path)], capture_output=True, text=True)
    (folder / "criquad_model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"criquad_model failed with exit code {done.returncode}: {done.stderr.strip()[-400:]}")
    figures = re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", done.stdout)
    if not any(name == "pm_min_deg" for name, _ in figures):
        raise BenchError("criquad_model printed no pm_min_deg")
    for name, value in figures:
        if re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", value):
            print(f"{name} = {value}")

    own = values["figures"]
    mismatch, code, volts = own["mismatch"]
    report = {
        "pfd_reset_ps": values["pfd_reset_s"] * 1e12,
        "pfd_dead_zone_ps": values["pfd_dead_zone_s"] * 1e12,
        "pfd_slope_ratio": own["pfd_slope_ratio"],
        "pfd_dead_zone_trim": own["pfd_zone_trim"],
        "pfd_detector_trim": own["detector_trim"],
        "lock_window_ps": values["lock_window_s"] * 1e12,
        "pump_mismatch_pct": mismatch, "pump_mismatch_code": code, "pump_mismatch_v": volts,
        "icp_r_v": values["icp_r_v"],
        "hold_v": values["hold_v"],
        "divider_delay_ps": values["divider_delay_s"] * 1e12,
        "release_delay_ps": values["release_delay_s"] * 1e12,
        "release_interval_ps": own["release_interval_s"] * 1e12,
        "selectable_bands": len(values["ring_curve"]),
        "kvco_min_ghz_per_v": min(low for low, _ in own["gains"].values()) / 1e9,
        "kvco_max_ghz_per_v": max(high for _, high in own["gains"].values()) / 1e9,
        "ring_input_ff": own["ring_in_f"] * 1e15,
        "pump_output_ff": own["pump_out_f"] * 1e15,
        "cpu_minutes": deckrun.cpu_minutes(),
    }
    for trim, (zone, slope) in own["pfd_trims"].items():
        report[f"pfd_dead_zone_trim{trim}_ps"] = zone * 1e12
        report[f"pfd_slope_ratio_trim{trim}"] = slope
    for key, value in report.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="criquad loop model and closed transistor loop")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = corner_arguments(commands.add_parser("loop"))
    loop.add_argument("--band", type=int, help="skip the search: band, vctrl and trim of an earlier run")
    loop.add_argument("--vctrl", type=float)
    loop.add_argument("--trim", type=int)
    corner_arguments(commands.add_parser("model"))
    args = parser.parse_args()
    run_main({"loop": loop_command, "model": model_command}[args.command], args)

if __name__ == "__main__":
    main()
