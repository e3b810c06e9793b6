#!/usr/bin/env python3
#------------------------------------------------------------------------------
# gmid.py  gm/ID, SCL delay and fin capacitance tables
#------------------------------------------------------------------------------
"""Usage:
    gmid.py [--corners tt ss ff] [--out build/tables] [--tables doc/tables]
"""

import argparse
import math
import pathlib
import re

import numpy as np

from deckrun import (CORNERS, ROOT, SPICE, BenchError, bench_body, cpu_minutes, header_text, printed, run_main,
                     run_ngspice)

# devices and inversion levels
FLAVOURS = ["nmos_lvt", "nmos_slvt", "pmos_lvt", "pmos_slvt"]
LENGTHS_NM = [20, 40]
SCALE_FINS = 4
LEVELS = [0.01, 0.1, 0.3, 1, 3, 10, 30]

# sweep and fit
VGS_FROM = -0.3
VGS_STEP = 2e-3
FLOOR = 1e-9
KNEE = 0.25
MIN_POINTS = 20
SCALE_LIMIT = 0.01

# tail current per SCL unit
UNIT_CURRENTS = [5e-6, 7.5e-6, 10e-6, 15e-6, 20e-6, 30e-6, 40e-6]

# ASAP7 design rule manual, tables 3.3.1 and 3.4.1: fin pitch, gate pitch and gate width
FIN_PITCH = 27e-9
SD_LENGTH = 54e-9 - 20e-9
AC_HERTZ = 1e9
AC_LIMIT = 0.01

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


#------------------------------------------------------------------------------
# EKV form and its fit
#------------------------------------------------------------------------------

def ekv_shape(ic):
    root = np.sqrt(np.asarray(ic, dtype=float))
    return -np.expm1(-root) / root


def ekv_gmid(current, n, ispec, ut):
    return ekv_shape(np.asarray(current) / ispec) / (n * ut)


def ekv_current(vgs, n, ispec, ut, vgs_ispec=0.0):
    """Drain current whose gm/ID follows the EKV form exactly (IC = 1 near vgs_ispec)."""
    return ispec * np.log1p(np.exp((np.asarray(vgs) - vgs_ispec) / (2 * n * ut))) ** 2


def gmid_of(vgs, current):
    """gm/ID as the derivative of ln ID, which is exact for an exponential."""
    if np.any(current <= 0):
        raise BenchError("the drain current is not positive over the sweep")
    return np.gradient(np.log(current), vgs)


def conducting(current):
    """Start of the stretch up to the sweep's end where the current is positive.

    Below about 1 pA the solver returns the current as noise around zero, so
    the sweep is read from its last non-positive point on.
    """
    negative = np.nonzero(current <= 0)[0]
    start = int(negative[-1]) + 1 if len(negative) else 0
    if len(current) - start < MIN_POINTS:
        raise BenchError("the drain current is not positive over the sweep")
    return start


def fitted_range(current, gmid):
    """Indices from FLOOR per fin up to where gm/ID has fallen to KNEE of its weak-inversion value."""
    if current.min() > FLOOR / 10:
        raise BenchError(f"the sweep starts at {current.min():.3g} A, not in deep weak inversion")
    start = int(np.argmax(current >= FLOOR))
    if current[start] < FLOOR:
        raise BenchError("the sweep never reaches the lowest fitted current")
    weak = gmid[start:].max()
    below = np.nonzero(gmid[start:] < KNEE * weak)[0]
    if not len(below):
        raise BenchError("the sweep never leaves moderate inversion")
    stop = start + int(below[0])
    if stop - start < MIN_POINTS:
        raise BenchError(f"only {stop - start} points in the fitted range")
    if np.any(np.diff(current[start:stop]) <= 0):
        raise BenchError("the drain current does not rise with Vgs over the fitted range")
    return np.arange(start, stop), weak


def worst_error(current, gmid, n, ispec, ut):
    """Largest relative error of the fitted form against the sweep, and where it is."""
    error = ekv_gmid(current, n, ispec, ut) / gmid - 1
    index = int(np.argmax(np.abs(error)))
    return abs(float(error[index])), index


def fit_ekv(current, gmid, ut):
    """(n, ispec) with the least worst log error of the EKV form over the points given.

    For a trial Ispec the best n UT is the middle of the residual's spread, so
    only Ispec is searched: on a grid, then by golden section.
    """
    current, gmid = np.asarray(current, dtype=float), np.asarray(gmid, dtype=float)
    if len(current) < MIN_POINTS or np.any(current <= 0) or np.any(gmid <= 0):
        raise BenchError("the fit needs positive currents and gm/ID over enough points")
    log_current, log_gmid = np.log(current), np.log(gmid)

    def spread(log_ispec):
        residual = np.log(ekv_shape(np.exp(log_current - log_ispec))) - log_gmid
        return residual.max() - residual.min(), (residual.max() + residual.min()) / 2

    grid = np.linspace(log_current.min() - 6, log_current.max() + 6, 601)
    best = int(np.argmin([spread(point)[0] for point in grid]))
    if best in (0, len(grid) - 1):
        raise BenchError("the fit found no Ispec inside the swept currents")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    while high - low > 1e-9:
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if spread(left)[0] < spread(right)[0]:
            high = right
        else:
            low = left
    log_ispec = (low + high) / 2
    return math.exp(spread(log_ispec)[1]) / ut, math.exp(log_ispec)


#------------------------------------------------------------------------------
# DC sweep of one fin
#------------------------------------------------------------------------------

def sweep_devices():
    """(instance, flavour, length_nm, nfin) of every swept device."""
    found = []
    for flavour in FLAVOURS:
        for length in LENGTHS_NM:
            for nfin in (1, SCALE_FINS):
                found.append((f"n{len(found) + 1}", flavour, length, nfin))
    return found


def sweep_points(vdd):
    return int(round((vdd - VGS_FROM) / VGS_STEP)) + 1


def sweep_deck(settings):
    vdd = settings["vdd"]
    lines = [f"* gm/ID sweep at {settings['process']}", header_text(settings).rstrip(),
             "vg g 0 0", "egp gp 0 g 0 -1", f"vdn dn 0 {vdd / 2}", f"vdp dp 0 {-vdd / 2}"]
    saves = []
    for instance, flavour, length, nfin in sweep_devices():
        side = "p" if flavour.startswith("p") else "n"
        gate = "gp" if side == "p" else "g"
        lines += [f"va{instance} d{side} d{instance} 0",
                  f"{instance} d{instance} {gate} 0 0 {flavour} l={length}n nfin={nfin}"]
        saves.append(f"i(va{instance})")
        if nfin == 1:
            saves.append(f"@{instance}[cgg]")
    stop = VGS_FROM + (sweep_points(vdd) - 1) * VGS_STEP
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}",
              f"dc vg {VGS_FROM} {stop:.4f} {VGS_STEP}", f"wrdata sweep.txt {' '.join(saves)}",
              "echo \"gm/ID sweep finished\"", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["v-sweep"] + saves


def read_sweep(path, columns, points):
    """{column: array} from ngspice's wrdata table; a short, garbled or foreign table raises."""
    if not path.exists():
        raise BenchError(f"{path}: no sweep output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != [column.lower() for column in columns]:
        raise BenchError(f"{path}: the columns are not those of the sweep deck")
    if len(lines) - 1 != points:
        raise BenchError(f"{path}: {len(lines) - 1} rows where the sweep has {points}")
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise BenchError(f"{path}: garbled value ({error})") from None
    if any(len(row) != len(columns) for row in rows):
        raise BenchError(f"{path}: a row has the wrong number of values")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    scale = data[:, 0]
    if not np.allclose(np.diff(scale), VGS_STEP, rtol=1e-3):
        raise BenchError(f"{path}: the Vgs steps are not even")
    return {column.lower(): data[:, index] for index, column in enumerate(columns)}


def device_results(data, settings):
    """Fit, sweep levels and fin scaling of every device at one corner."""
    ut = thermal_voltage(settings["temp"])
    vgs = data["v-sweep"]
    devices = {(flavour, length, nfin): instance for instance, flavour, length, nfin in sweep_devices()}
    results = []
    for flavour in FLAVOURS:
        sign = -1 if flavour.startswith("p") else 1
        for length in LENGTHS_NM:
            one = devices[(flavour, length, 1)]
            current = sign * data[f"i(va{one})"]
            start = conducting(current)
            current, vgs_on = current[start:], vgs[start:]
            scaled = sign * data[f"i(va{devices[(flavour, length, SCALE_FINS)]})"][start:]
            gmid = gmid_of(vgs_on, current)
            selected, weak = fitted_range(current, gmid)
            n, ispec = fit_ekv(current[selected], gmid[selected], ut)
            worst, _ = worst_error(current[selected], gmid[selected], n, ispec, ut)
            scale_error = np.abs(scaled[selected] / (SCALE_FINS * current[selected]) - 1).max()
            if scale_error > SCALE_LIMIT:
                raise BenchError(f"{flavour} l={length}n: the current of {SCALE_FINS} fins is off by "
                                 f"{100 * scale_error:.2f}% from {SCALE_FINS} times one fin")
            results.append(dict(
                device=flavour, l_nm=length, n=n, ispec_na=ispec * 1e9, worst_pct=100 * worst,
                from_na=current[selected[0]] * 1e9, to_ua=current[selected[-1]] * 1e6,
                n_weak=1 / (weak * ut), nfin_pct=100 * scale_error,
                levels=sweep_levels(vgs_on, current, gmid, data[f"@{one}[cgg]"][start:], n, ispec, ut)))
    return results


def sweep_levels(vgs, current, gmid, cgg, n, ispec, ut):
    """Sweep values at the inversion levels of the fit; None beyond the sweep."""
    rising = np.concatenate([[True], np.diff(current) > 0])
    keep = np.logical_and.accumulate(rising[::-1])[::-1]
    log_current = np.log(current[keep])
    rows = []
    for level in LEVELS:
        target = level * ispec
        row = dict(ic=level, id_na=target * 1e9, gmid_fit=float(ekv_gmid(target, n, ispec, ut)),
                   vgs_v=None, gmid_sim=None, ft_ghz=None)
        if log_current[0] <= math.log(target) <= log_current[-1]:
            at = math.log(target)
            row["vgs_v"] = float(np.interp(at, log_current, vgs[keep]))
            row["gmid_sim"] = float(np.interp(at, log_current, gmid[keep]))
            capacitance = float(np.interp(at, log_current, cgg[keep]))
            row["ft_ghz"] = row["gmid_sim"] * target / (2 * math.pi * capacitance) / 1e9
        rows.append(row)
    return rows


#------------------------------------------------------------------------------
# SCL latch delay against tail current
#------------------------------------------------------------------------------

def with_junctions(text):
    """A cell's devices with the junction areas of junction_parameters added."""
    def add(match):
        fins = match[2].strip("{}'\"")
        area = f"{{({fins})*{FIN_PITCH * SD_LENGTH:.4g}}}"
        perimeter = f"{{({fins})*{FIN_PITCH:.4g}+{2 * SD_LENGTH:.4g}}}"
        return f"{match[1]} asej={area} adej={area} psej={perimeter} pdej={perimeter}"
    return re.sub(r"(?im)^(N\S*\s[^$\n]*?\bnfin=(\S+))", add, text)


def scl_delays(folder, settings, junctions=False):
    """Delay rows of the latch, as drawn in spice/ or with junction areas added."""
    latch = SPICE / "scl_latch.sp"
    if junctions:
        folder.mkdir(parents=True, exist_ok=True)
        text = with_junctions(latch.read_text())
        if text.count("asej=") != latch.read_text().count("nfin="):
            raise BenchError("not every device of scl_latch got its junctions")
        latch = folder / "scl_latch_junctions.sp"
        latch.write_text(text)
    rows = []
    for number, current in enumerate(UNIT_CURRENTS, 1):
        lines = [f"* scl_delay_tb at {settings['process']}", header_text(settings).rstrip(), f".include {latch}",
                 bench_body("scl_delay_tb"), f".param iunit={current:.4g}"]
        log = run_ngspice(folder / f"{number:02d}", "scl_delay_tb", "\n".join(lines),
                          expect_end="scl delay finished")
        rise, fall = printed(log, "rise_ps"), printed(log, "fall_ps")
        if rise <= 0 or fall <= 0:
            raise BenchError(f"scl delay at {current * 1e6:g} uA: an output edge came before its input edge")
        rows.append(dict(iunit_ua=current * 1e6, tail_ua=printed(log, "tail_ua"), swing_v=printed(log, "swing_v"),
                         delay_ps=(rise + fall) / 2))
    return rows


#------------------------------------------------------------------------------
# Capacitance per fin
#------------------------------------------------------------------------------

def junction_parameters(nfin):
    """Source and drain junction of an ASAP7 device: fins times fin pitch by the space between gates."""
    area = nfin * FIN_PITCH * SD_LENGTH
    perimeter = nfin * FIN_PITCH + 2 * SD_LENGTH
    return f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def capacitance_devices():
    found = []
    for flavour in FLAVOURS:
        for length in LENGTHS_NM:
            for nfin in (1, SCALE_FINS):
                for state in ("on", "off"):
                    found.append((f"n{len(found) + 1}", flavour, length, nfin, state))
    return found


CAPACITANCES = ["cgg", "cgsext", "cgd", "cdd", "cjdt", "cjst"]


def capacitance_deck(settings):
    vdd = settings["vdd"]
    lines = [f"* fin capacitance at {settings['process']}", header_text(settings).rstrip(),
             f"vdn dn 0 {vdd / 2}", f"vdp dp 0 {-vdd / 2}"]
    control = [".control", "op"]
    for instance, flavour, length, nfin, state in capacitance_devices():
        sign = -1 if flavour.startswith("p") else 1
        gate = sign * vdd if state == "on" else 0
        side = "p" if sign < 0 else "n"
        lines += [f"vg{instance} g{instance} 0 dc {gate} ac 1",
                  f"{instance} d{side} g{instance} 0 0 {flavour} l={length}n nfin={nfin} {junction_parameters(nfin)}"]
        control += [f"let {name}_{instance} = @{instance}[{name}]" for name in CAPACITANCES]
        control.append(f"print {' '.join(f'{name}_{instance}' for name in CAPACITANCES)}")
    control.append(f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}")
    for instance, *_ in capacitance_devices():
        control.append(f"let acgg_{instance} = -imag(i(vg{instance})) / (2 * pi * {AC_HERTZ:g})")
        control.append(f"print acgg_{instance}")
    control += ["echo \"fin capacitance finished\"", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def capacitance_results(log):
    values = {}
    for instance, flavour, length, nfin, state in capacitance_devices():
        found = {name: printed(log, f"{name}_{instance}") for name in CAPACITANCES + ["acgg"]}
        if abs(found["acgg"] / found["cgg"] - 1) > AC_LIMIT:
            raise BenchError(f"{flavour} l={length}n: Cgg from the AC run is {found['acgg']:.4g} F, "
                             f"from the model {found['cgg']:.4g} F")
        values[(flavour, length, nfin, state)] = found
    rows = []
    for flavour in FLAVOURS:
        for length in LENGTHS_NM:
            one, many = values[(flavour, length, 1, "on")], values[(flavour, length, SCALE_FINS, "on")]
            off = values[(flavour, length, 1, "off")]

            def per_fin(name, start=one, end=many):
                return (end[name] - start[name]) / (SCALE_FINS - 1) * 1e18

            junction = per_fin("cjdt")
            rows.append(dict(device=flavour, l_nm=length, cgg_on=per_fin("cgg"),
                             cgg_off=per_fin("cgg", off, values[(flavour, length, SCALE_FINS, "off")]),
                             cov=per_fin("cgsext"), cgd_on=per_fin("cgd"),
                             cdd_channel=per_fin("cdd") - junction, cjd_fin=junction,
                             cjd_device=one["cjdt"] * 1e18 - junction, cjs_fin=per_fin("cjst")))
    return rows


#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

GMID_COLUMNS = {
    "1 EKV fit": ["device", "l_nm", "n", "ispec_na", "worst_pct", "from_na", "to_ua", "n_weak", "nfin_pct"],
    "2 gm/ID at inversion levels": ["device", "l_nm", "ic", "id_na", "vgs_v", "gmid_sim", "gmid_fit", "ft_ghz"],
}
DELAY_COLUMNS = ["iunit_ua", "rload_kohm"] + [f"{name}_{corner}" for corner in CORNERS
                                             for name in ("tail_ua", "swing_v", "delay_ps")]
DELAY_SECTIONS = {"1 Delay against unit current": DELAY_COLUMNS, "2 Delay with junction areas": DELAY_COLUMNS}
CAPACITANCE_COLUMNS = ["device", "l_nm", "cgg_on", "cgg_off", "cov", "cgd_on", "cdd_channel", "cjd_fin",
                       "cjd_device", "cjs_fin"]


def cell(value):
    if value is None:
        return "-"
    if isinstance(value, str):
        return value
    if isinstance(value, int) or float(value).is_integer() and abs(value) >= 1:
        return f"{value:g}"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def table_lines(columns, rows):
    text = [[cell(row[column]) for column in columns] for row in rows]
    widths = [max(len(column), *(len(line[index]) for line in text)) for index, column in enumerate(columns)]
    return ["  ".join(word.ljust(width) for word, width in zip(words, widths)).rstrip()
            for words in [columns] + text]


def write_table(path, head, sections):
    lines = [f"# {path.name}  {head[0]}", "# Generated by benches/gmid.py (make tables). Do not edit."]
    lines += [f"# {line}" if line else "#" for line in head[1:]]
    for title, (columns, rows) in sections.items():
        lines += ["", f"## {title}"] + table_lines(columns, rows)
    path.write_text("\n".join(lines) + "\n")


def read_table(path, expected):
    """{section: [row dicts]} of a generated table; a missing, short or garbled table raises."""
    if not path.exists():
        raise BenchError(f"{path}: no table")
    sections, title = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or (line.startswith("#") and not line.startswith("## ")):
            continue
        if line.startswith("## "):
            title = line[3:].strip()
            if title not in expected or title in sections:
                raise BenchError(f"{path}:{number}: unexpected section '{title}'")
            sections[title] = None
            continue
        words = line.split()
        if title is None:
            raise BenchError(f"{path}:{number}: a row outside every section")
        if sections[title] is None:
            if words != expected[title]:
                raise BenchError(f"{path}:{number}: the columns of '{title}' are not {expected[title]}")
            sections[title] = []
            continue
        if len(words) != len(expected[title]):
            raise BenchError(f"{path}:{number}: {len(words)} values where '{title}' has {len(expected[title])}")
        row = {}
        for column, word in zip(expected[title], words):
            if column == "device":
                row[column] = word
            elif word == "-":
                row[column] = None
            else:
                try:
                    row[column] = float(word)
                except ValueError:
                    raise BenchError(f"{path}:{number}: '{word}' is no number") from None
                if not math.isfinite(row[column]):
                    raise BenchError(f"{path}:{number}: '{word}' is not finite")
        sections[title].append(row)
    for title in expected:
        if not sections.get(title):
            raise BenchError(f"{path}: section '{title}' is missing or empty")
    return sections


def read_gmid_table(path):
    """A gm/ID table with every device and level in place."""
    sections = read_table(path, GMID_COLUMNS)
    fits = sections["1 EKV fit"]
    found = [(row["device"], row["l_nm"]) for row in fits]
    wanted = [(flavour, float(length)) for flavour in FLAVOURS for length in LENGTHS_NM]
    if found != wanted:
        raise BenchError(f"{path}: the fit rows are {found}, not {wanted}")
    for row in fits:
        if any(row[column] is None for column in GMID_COLUMNS["1 EKV fit"]):
            raise BenchError(f"{path}: the fit of {row['device']} has an empty value")
        if row["n"] <= 0 or row["ispec_na"] <= 0:
            raise BenchError(f"{path}: the fit of {row['device']} is not positive")
    levels = sections["2 gm/ID at inversion levels"]
    found = [(row["device"], row["l_nm"], row["ic"]) for row in levels]
    wanted = [(flavour, length, float(level)) for flavour, length in wanted for level in LEVELS]
    if found != wanted:
        raise BenchError(f"{path}: the level rows do not cover every device and level")
    return sections


#------------------------------------------------------------------------------
# Table texts
#------------------------------------------------------------------------------

def corner_line(corner, settings):
    return (f"Corner {corner}: process {settings['process']}, vdd {settings['vdd']:.3f} V, "
            f"{settings['temp']:g} C, UT {1e3 * thermal_voltage(settings['temp']):.2f} mV.")


def write_gmid(path, corner, settings, results):
    head = [f"gm/ID of one ASAP7 fin at {corner}", "",
            corner_line(corner, settings),
            f"Vds is vdd/2 and Vgs runs from {VGS_FROM} V to vdd in {1e3 * VGS_STEP:g} mV steps (ngspice DC sweep).",
            "gm/ID is the derivative of ln ID. Currents are per fin, gm/ID in 1/V.", "",
            "Fit: gm/ID = (1 - exp(-sqrt(IC))) / (n UT sqrt(IC)), IC = ID / Ispec, with the least worst",
            f"log error from {FLOOR * 1e9:g} nA per fin (from_na) to where gm/ID has fallen to {KNEE:g} of its",
            "weak-inversion value (to_ua). worst_pct is the largest relative error there, n_weak is",
            "1 / (UT gm/ID) at the weak-inversion value, and nfin_pct the worst deviation of the current",
            f"of {SCALE_FINS} fins from {SCALE_FINS} times one fin over the fitted range.", "",
            "The fitted n falls below n_weak, and below 1, because the form drops as sqrt(IC) above",
            "weak inversion while a fin holds its weak-inversion gm/ID up to IC near 0.03. Use n_weak",
            "for the subthreshold slope, and gmid_sim wherever the fit and the sweep part.", "",
            "Section 2 gives the sweep at ID = IC Ispec. A dash marks a current beyond the sweep.",
            "ft_ghz is gm / (2 pi Cgg) with Cgg taken from the model at the same point."]
    fits = [{key: value for key, value in row.items() if key != "levels"} for row in results]
    levels = [dict(device=row["device"], l_nm=row["l_nm"], **level) for row in results for level in row["levels"]]
    write_table(path, head, {title: (columns, rows) for (title, columns), rows
                             in zip(GMID_COLUMNS.items(), [fits, levels])})


def write_delays(path, delays):
    head = ["SCL latch delay against tail current per unit", "",
            "One unit of scl_latch (units=1) tracks its data, which a copy of itself drives, and drives",
            "a third copy. The tail is mirrored from iunit through an nmos_lvt l=40n nfin=2 diode, as",
            "the bias lines feed the latches. The load is rload = 0.34 V / iunit (17 kohm at 20 uA)",
            "times the corner's rscale, and every net carries cwire. tail_ua is the current drawn by",
            "the latch under test, swing_v its settled output swing and delay_ps the mean of the",
            "data-to-output delays of both edges at the differential crossings (ngspice transient).", "",
            "Section 1 runs spice/scl_latch.sp as it stands. Section 2 runs a copy of it whose devices",
            "carry the junction areas of fin_capacitance.txt.", "",
            *[corner_line(corner, CORNERS[corner]) for corner in CORNERS]]
    sections = {}
    for title, key in (("1 Delay against unit current", "drawn"), ("2 Delay with junction areas", "junctions")):
        rows = []
        for index, current in enumerate(UNIT_CURRENTS):
            row = dict(iunit_ua=current * 1e6, rload_kohm=0.34 / current / 1e3)
            for corner in CORNERS:
                for name in ("tail_ua", "swing_v", "delay_ps"):
                    row[f"{name}_{corner}"] = delays[key][corner][index][name]
            rows.append(row)
        sections[title] = (DELAY_COLUMNS, rows)
    write_table(path, head, sections)


def write_capacitance(path, capacitances):
    head = ["Capacitance per ASAP7 fin from the BSIM-CMG cards", "",
            "Values in aF per fin, from the model's operating-point capacitances (ngspice .op) of",
            f"devices of 1 and {SCALE_FINS} fins, taken as the difference over {SCALE_FINS - 1} fins. The AC gate",
            f"current at {AC_HERTZ / 1e9:g} GHz confirms every Cgg to {100 * AC_LIMIT:g}%.",
            "cgg_on at Vgs = vdd, cgg_off at Vgs = 0, both at Vds = vdd/2. cov is the overlap",
            "capacitance on each side (CGSO or CGDO times the fin's gate width). The cards set",
            "CFS = CFD = 0 with CGEOMOD = 0, so there is no fringe beyond it. cdd_channel is the drain",
            "capacitance without its junction.", "",
            "The junctions are set as asej = adej = nfin x 27 nm x 34 nm and",
            "psej = pdej = nfin x 27 nm + 2 x 34 nm (fin pitch by the space between gates of the",
            "ASAP7 design rule manual, tables 3.3.1 and 3.4.1). The cards leave these at 0, which",
            "removes every junction. cjd_fin is the drain junction per fin at Vdb = vdd/2, cjd_device",
            "the part that does not grow with fins, cjs_fin the source junction per fin at 0 V."]
    sections = {}
    for number, corner in enumerate(capacitances, 1):
        sections[f"{number} Corner {corner}"] = (CAPACITANCE_COLUMNS, capacitances[corner])
    write_table(path, head, sections)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def tables_command(args):
    folder, tables = pathlib.Path(args.out).resolve(), pathlib.Path(args.tables).resolve()
    tables.mkdir(parents=True, exist_ok=True)
    delays, capacitances = {"drawn": {}, "junctions": {}}, {}
    for corner in args.corners:
        settings = dict(CORNERS[corner])
        text, columns = sweep_deck(settings)
        run_ngspice(folder / corner / "sweep", "gmid", text, expect_end="gm/ID sweep finished")
        data = read_sweep(folder / corner / "sweep" / "sweep.txt", columns, sweep_points(settings["vdd"]))
        results = device_results(data, settings)
        write_gmid(tables / f"gmid_{corner}.txt", corner, settings, results)
        read_gmid_table(tables / f"gmid_{corner}.txt")
        for row in results:
            print(f"n_{row['device']}_{row['l_nm']}_{corner} = {row['n']:.4g}")
            print(f"ispec_na_{row['device']}_{row['l_nm']}_{corner} = {row['ispec_na']:.4g}")
            print(f"worst_pct_{row['device']}_{row['l_nm']}_{corner} = {row['worst_pct']:.3g}")

        log = run_ngspice(folder / corner / "capacitance", "capacitance", capacitance_deck(settings),
                          expect_end="fin capacitance finished")
        capacitances[corner] = capacitance_results(log)

        delays["drawn"][corner] = scl_delays(folder / corner / "scl_delay", settings)
        delays["junctions"][corner] = scl_delays(folder / corner / "scl_delay_junctions", settings, junctions=True)
        for key in delays:
            for row in delays[key][corner]:
                print(f"scl_delay_ps_{key}_{row['iunit_ua']:g}ua_{corner} = {row['delay_ps']:.4g}")

    if sorted(args.corners) == sorted(CORNERS):
        write_delays(tables / "scl_delay.txt", delays)
        read_table(tables / "scl_delay.txt", DELAY_SECTIONS)
    write_capacitance(tables / "fin_capacitance.txt", capacitances)
    print(f"cpu_minutes = {cpu_minutes():.3g}")


def main():
    parser = argparse.ArgumentParser(description="criquad gm/ID, SCL delay and fin capacitance tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=sorted(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--tables", default=str(ROOT / "doc" / "tables"))
    run_main(tables_command, parser.parse_args())


if __name__ == "__main__":
    main()
