#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_lock.py  Lock transient plot from the loop bench edges
#------------------------------------------------------------------------------
"""Usage: plot_lock.py EDGES.csv OUT.png"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    with open(source) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"plot_lock: {source} holds no edges")
    time = [float(row["time_ns"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    vctrl = [float(row["vctrl_v"]) * 1e3 for row in rows]
    modelled = [(float(row["time_ns"]), float(row["model_phase_error_ps"])) for row in rows
                if row.get("model_phase_error_ps")]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    top.plot(time, error, ".-", markersize=3, label="transistors")
    if modelled:
        top.plot(*zip(*modelled), "--", linewidth=1, color="tab:orange", label="model step run")
        top.legend(fontsize=8)
    top.axhspan(-20, 20, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, linewidth=0.3)
    bottom.plot(time, vctrl, ".-", markersize=3, color="tab:red")
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle("criquad lock transient, transistor loop, N = 16", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
