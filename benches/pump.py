#!/usr/bin/env python3
#------------------------------------------------------------------------------
# pump.py  Pump up/down mismatch under threshold offsets
#------------------------------------------------------------------------------
"""Usage:
    pump.py [--corner tt] [--out DIR] [--seeds N] [--first SEED]
"""

import argparse
import re

import numpy as np

import blocks
import held
import measure
import quad
import spur
from deckrun import BenchError, Runner, corner_arguments, corner_settings, cpu_minutes, folder_of, run_main

SEEDS    = quad.SEEDS
TRIMS    = (0, 8, 15)
POINTS   = 9                # cp_out points from 0.2 V to vdd - 0.2 V
EDGE     = 0.2              # window margin from each rail, V
SCL_LOW  = 0.28             # SCL low level below vdd, V
END      = "pump mc finished"

# The worst seed sits some 50 ps from zero offset, where the charge curve
# bends, and its search used all six runs of the spur bench at tt and ff.
SPUR_RUNS = 8

# Only the pump is offset. cgm_bias offsets would move icp_ref, which sets
# the up and down currents alike, so they stay out of the mismatch.
COPIES   = [("charge_pump", "charge_pump_mc", "xpump")]

#------------------------------------------------------------------------------
# Offset copy
#------------------------------------------------------------------------------

def read_cell():
    return {"charge_pump": quad.subcircuit(quad.cell_text(), "charge_pump")}


def pump_copy(cells, seed, hold=False):
    """(cell, netlist text) of the offset copy of charge_pump for one seed, with the source that holds dump for DC reads if hold."""
    cell, copy, _ = COPIES[0]
    drawn = quad.draw_offsets(cells, seed, COPIES)
    if hold:
        return copy, held.with_hold(*cells[cell], copy, drawn[copy])
    return copy, quad.offset_copy(*cells[cell], copy, drawn[copy])

#------------------------------------------------------------------------------
# Currents
#------------------------------------------------------------------------------

def window_points(vdd, points=POINTS):
    return list(np.linspace(EDGE, vdd - EDGE, points))


def trim_lines(code, vdd):
    return [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1):.6g}" for bit in range(4)]


def sweep_lines(vdd, trims=TRIMS, points=POINTS):
    """Control lines that print the up and down currents at every trim code and cp_out point.

    Each current is an operating point with up or dn held asserted, as in
    pump_tb, so the source drains sit where they do during a pulse. Before
    them an idle operating point settles the balance loop, whose node dump
    is then held there (held.py), as Cdump holds it through a pulse.
    """
    low_level = vdd - SCL_LOW
    lines = [".control"]
    for code in trims:
        lines += trim_lines(code, vdd)
        for index, volts in enumerate(window_points(vdd, points)):
            lines += [f"alter vcp dc = {volts:.6g}", *held.sample_lines()]
            if code == trims[0]:
                lines += ["let a = v(cp)", f"echo \"pump_v {index} $&a\""]
            for kind, sign in (("up", ""), ("dn", "-")):
                lines += [f"alter v{kind}_p dc = {vdd:.6g}", f"alter v{kind}_n dc = {low_level:.6g}", "op",
                          f"let a = {sign}i(vcp)", f"echo \"pump_{kind} {code} {index} $&a\"",
                          f"alter v{kind}_p dc = {low_level:.6g}", f"alter v{kind}_n dc = {vdd:.6g}"]
    lines += ["rusage all", f"echo \"{END}\"", ".endc"]
    return lines


def parse_currents(log, vdd, trims=TRIMS, points=POINTS):
    """{"up", "dn"}: arrays [trim, point] of the currents in A that sweep_lines printed."""
    volts = np.full(points, np.nan)
    for index, value in re.findall(r"(?m)^pump_v (\d+) (\S+)\s*$", log):
        volts[int(index)] = number(value, f"cp_out point {index}")
    if not np.allclose(volts, window_points(vdd, points), atol=1e-4):
        raise BenchError(f"the sweep held cp_out at {volts} V, not the window points")
    tables = {"up": np.full((len(trims), points), np.nan), "dn": np.full((len(trims), points), np.nan)}
    for kind, code, index, value in re.findall(r"(?m)^pump_(up|dn) (\d+) (\d+) (\S+)\s*$", log):
        code, index = int(code), int(index)
        if code not in trims or index >= points:
            raise BenchError(f"the pump sweep printed code {code} point {index}, outside the grid")
        row = trims.index(code)
        if np.isfinite(tables[kind][row, index]):
            raise BenchError(f"the pump sweep printed {kind} at code {code} point {index} twice")
        tables[kind][row, index] = number(value, f"the {kind} current at code {code}")
    for kind, table in tables.items():
        if not np.all(np.isfinite(table)):
            raise BenchError(f"the pump sweep left {int(np.sum(~np.isfinite(table)))} {kind} currents unprinted")
        if not np.all(table > 0):
            raise BenchError(f"the pump sweep gave an {kind} current that is not positive")
    return tables


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} was printed as '{text}'") from None
    if not np.isfinite(value):
        raise BenchError(f"{what} is not finite")
    return value


def run_currents(runner, cells, seed):
    text = pump_copy(cells, seed, hold=True)[1]
    vdd = runner.settings["vdd"]
    log = runner.run("pump_mc_tb", {}, "\n".join([text, *sweep_lines(vdd)]), expect_end=END)
    return parse_currents(log, vdd)

#------------------------------------------------------------------------------
# Mismatch figures
#------------------------------------------------------------------------------

def mismatch_pct(currents):
    """Up less down over their mean, in percent, at every point."""
    up, dn = np.asarray(currents["up"], float), np.asarray(currents["dn"], float)
    return 200 * (up - dn) / (up + dn)


def summary(mismatch):
    """Figures over {seed: mismatch array [trim, point]}.

    sigma is the standard deviation over the seeds at each point, and the
    point of the largest is given with its mean. The worst seed is the one with
    the largest |mismatch| at any point, given with that signed value.
    """
    seeds = list(mismatch)
    table = np.array([np.asarray(mismatch[seed], float) for seed in seeds])
    if table.ndim != 3 or len(table) < 2:
        raise measure.MeasureError(f"{len(table)} seeds of [trim, point] tables are too few for a sigma")
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError("a mismatch is not a number")
    spread = table.std(axis=0, ddof=1)
    point = np.unravel_index(int(np.argmax(spread)), spread.shape)
    worst = np.abs(table).reshape(len(seeds), -1).max(axis=1)
    chosen = int(np.argmax(worst))
    where = np.unravel_index(int(np.argmax(np.abs(table[chosen]))), spread.shape)
    return {"sigma_pct": float(spread[point]), "mean_pct": float(table[(slice(None),) + point].mean()),
            "sigma_point": tuple(int(index) for index in point), "worst_seed": seeds[chosen],
            "worst_pct": float(table[chosen][where]), "worst_point": tuple(int(index) for index in where)}

#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def pump_command(args):
    # imported here so that the arithmetic above can be tested without the ring bench
    import ring

    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "pump", corner), settings)
    cells = read_cell()
    seeds = list(range(args.first, args.first + args.seeds))
    print(f"threshold_shift_mv = {quad.threshold_shift(runner) * 1e3:.2f}")

    # DC currents of every seed
    jobs = [lambda seed=seed: run_currents(runner, cells, seed) for seed in seeds]
    mismatch = {seed: mismatch_pct(found) for seed, found in zip(seeds, quad.in_pairs(jobs))}
    volts = window_points(settings["vdd"])
    for seed in seeds:
        print(f"pump_seed_pct_{seed} = {mismatch[seed].flat[np.argmax(np.abs(mismatch[seed]))]:.4g}")
    figures = summary(mismatch)
    for row, code in enumerate(TRIMS):
        chosen = summary({seed: table[row:row + 1] for seed, table in mismatch.items()})
        print(f"pump_sigma_pct_t{code} = {chosen['sigma_pct']:.4g}")
    trim, index = figures["sigma_point"]
    worst_trim, worst_index = figures["worst_point"]
    print(f"pump_sigma_pct = {figures['sigma_pct']:.4g}")
    print(f"pump_mean_pct = {figures['mean_pct']:.4g}")
    print(f"pump_sigma_trim = {TRIMS[trim]}")
    print(f"pump_sigma_vctrl = {volts[index]:.4g}")
    print(f"pump_worst_pct = {figures['worst_pct']:.4g}")
    print(f"pump_worst_seed = {figures['worst_seed']}")
    print(f"pump_worst_trim = {TRIMS[worst_trim]}")
    print(f"pump_worst_vctrl = {volts[worst_index]:.4g}")
    print(f"pump_seeds = {len(seeds)}")

    # spur and static offset of the worst seed at the corner's highest gain
    gain = ring.highest_gain(runner)
    kvco, band, vctrl = gain["gain"], gain["band"], gain["vctrl"]
    if not (kvco > 0 and 0 < vctrl < settings["vdd"]):
        raise BenchError(f"the ring gave a gain of {kvco:g} Hz/V at {vctrl:g} V")
    found = spur.static_offset(runner, vctrl, pump_copy(cells, figures["worst_seed"]), SPUR_RUNS)
    print(f"static_offset_mismatch_ps = {found['offset'] * 1e12:.4g}")
    print(f"zero_offset_charge_mismatch_fc = {found['zero_charge'] * 1e15:.4g}")
    print(f"charge_slope_mismatch_ua = {found['slope'] * 1e6:.4g}")
    print(f"ripple_mismatch_v = {found['ripple']:.4g}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4g}")
    print(f"spur_band = {band}")
    print(f"spur_vctrl = {vctrl:.4g}")
    print(f"spur_code = {spur.CODE}")
    print(f"spur_mismatch_dbc = {spur.spur_dbc(kvco, found['ripple']):.4g}")

    # lock sampler window on the nominal pump, at the trim and vctrl of the offset
    window = blocks.measure_lock(runner, {}, spur.CODE, vctrl)
    print(f"lock_window_ps = {window['window'] * 1e12:.4g}")
    print(f"lock_window_bracket_ps = {window['bracket'] * 1e12:.4g}")
    print(f"static_offset_margin_ps = {(window['window'] - abs(found['offset'])) * 1e12:.4g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="pump up/down mismatch under threshold offsets"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--first", type=int, default=SEEDS[0])
    run_main(pump_command, parser.parse_args())

if __name__ == "__main__":
    main()
