#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_noise.py  Phase noise by source, as a small PNG
#------------------------------------------------------------------------------
"""Usage:
    plot_noise.py --csv FILE_OR_DIR --run NAME --out PNG
    plot_noise.py --params PARAMS --run NAME --out PNG

--csv takes the closed-loop S_phi table that criquad_model --csv writes
(frequency_hz, ring, pump, filter, ref, total in rad^2/Hz). --params plots
the measured sources of a parameter file with no loop around them, and the
title says so.
"""

import argparse
import csv
import math
import pathlib
import sys

import numpy as np

COLUMNS = ["frequency_hz", "ring", "pump", "filter", "ref", "total"]
LOW, HIGH = 1e4, 1e8
SIZE_LIMIT = 60_000
BOLTZMANN = 1.380649e-23


class PlotError(Exception):
    """A missing or garbled input: the script exits non-zero."""


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def find_table(path):
    """The CSV itself, or the one file in a folder whose header is the S_phi table."""
    path = pathlib.Path(path)
    if path.is_file():
        return path
    if path.is_dir():
        for candidate in sorted(path.glob("*.csv")):
            with candidate.open() as stream:
                if stream.readline().strip().split(",") == COLUMNS:
                    return candidate
    raise PlotError(f"{path}: no S_phi table ({','.join(COLUMNS)})")


def read_table(path):
    """{column: array} of the S_phi table, checked."""
    with pathlib.Path(path).open() as stream:
        rows = list(csv.reader(stream))
    if not rows or [word.strip() for word in rows[0]] != COLUMNS:
        raise PlotError(f"{path}: the header is not {','.join(COLUMNS)}")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:] if row], dtype=float)
    except ValueError:
        raise PlotError(f"{path}: a value is not a number") from None
    if values.ndim != 2 or values.shape[1] != len(COLUMNS) or len(values) < 2:
        raise PlotError(f"{path}: too few rows or a row of the wrong length")
    if not np.all(np.isfinite(values)) or np.any(values[:, 0] <= 0) or np.any(np.diff(values[:, 0]) <= 0):
        raise PlotError(f"{path}: frequencies must rise and every value must be finite")
    if np.any(values[:, 1:] < 0) or np.any(values[:, -1] <= 0):
        raise PlotError(f"{path}: a density is negative or the total is zero")
    return {name: values[:, index] for index, name in enumerate(COLUMNS)}


def read_params(path):
    """{key: [numbers]} of a model parameter file; repeated keys keep every line."""
    found = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words[1:]] if words[0] != "corner" else [0.0]
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled line") from None
        found.setdefault(words[0], []).append(numbers)
    return found


def unshaped_sources(params, ratio=16):
    """Measured sources with no loop: ring free running, pump, filter R1 and the
    reference referred to the ring's carrier through the divide ratio.

    The pump current noise flows only while up and dn are both on, so it is
    scaled by that duty (pfd_reset_s times ref_hz) and referred to phase at
    the detector through 2 pi/Icp (Icp at code 8 and the hold level). The
    filter resistor is left out because its effect needs the loop.
    """
    try:
        ring_a, ring_b = params["ring_sphi"][0][:2]
        pump_white, pump_corner = params["pump_noise"][0][:2]
        ref_floor = params["ref_sphi"][0][0]
        volts = params["pump_v"][0]
        hold_v = params["hold_v"][0][0]
        current = float(np.interp(hold_v, volts, params["pump_up"][8][1:]))
        duty = params["pfd_reset_s"][0][0] * params["ref_hz"][0][0]
    except (KeyError, IndexError, ValueError):
        raise PlotError("the parameter file lacks ring_sphi, pump_noise, ref_sphi, pump_v, hold_v, pump_up, "
                        "pfd_reset_s or ref_hz") from None
    if min(current, ring_a, pump_white, ref_floor, duty) <= 0 or duty > 1:
        raise PlotError("the parameter file holds a zero or negative source")
    frequency = np.logspace(math.log10(LOW), math.log10(HIGH), 121)
    ring = ring_a / frequency ** 2 + ring_b / frequency ** 3
    pump = duty * pump_white * (1 + pump_corner / frequency) * (2 * math.pi / current) ** 2 * ratio ** 2
    ref = np.full_like(frequency, ref_floor * ratio ** 2)
    table = dict(frequency_hz=frequency, ring=ring, pump=pump, filter=np.zeros_like(frequency), ref=ref)
    table["total"] = ring + pump + ref
    return table


#------------------------------------------------------------------------------
# Plot
#------------------------------------------------------------------------------

def plot(table, title, caption, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = (table["frequency_hz"] >= LOW * 0.999) & (table["frequency_hz"] <= HIGH * 1.001)
    if keep.sum() < 2:
        raise PlotError(f"the table does not cover {LOW:g} to {HIGH:g} Hz")
    frequency = table["frequency_hz"][keep]
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=90)
    styles = {"total": ("0.7", 4.0), "ring": ("C0", 1.2), "pump": ("C1", 1.2), "filter": ("C2", 1.2),
              "ref": ("C3", 1.2)}
    for name, (colour, width) in styles.items():
        density = table[name][keep]
        if not np.any(density > 0):
            continue
        level = 10 * np.log10(np.where(density > 0, density, np.nan) / 2)
        axes.semilogx(frequency, level, color=colour, linewidth=width, label=name)
    axes.set_xlim(LOW, HIGH)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out)
    plt.close(figure)
    size = pathlib.Path(out).stat().st_size
    if size > SIZE_LIMIT:
        raise PlotError(f"{out} is {size} bytes, over {SIZE_LIMIT}")
    return size


def main():
    parser = argparse.ArgumentParser(description="phase noise by source")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--csv", help="S_phi table or the folder criquad_model --csv wrote")
    source.add_argument("--params", help="model parameter file, plotted with no loop")
    parser.add_argument("--run", required=True, help="name of the run that made the figures")
    parser.add_argument("--corner", default="")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    label = f" at {args.corner}" if args.corner else ""
    try:
        if args.csv:
            path = find_table(args.csv)
            table = read_table(path)
            title = f"criquad phase noise by source{label}, closed loop (model estimate)"
        else:
            table = unshaped_sources(read_params(args.params))
            title = f"criquad measured noise sources{label}, unshaped by any loop (estimate)"
        size = plot(table, title, f"Run: {args.run}", args.out)
    except (PlotError, OSError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote {args.out} ({size} bytes)")


if __name__ == "__main__":
    main()
