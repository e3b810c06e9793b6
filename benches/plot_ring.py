#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_ring.py  Tuning curves of every band from a full sweep
#------------------------------------------------------------------------------
"""Usage:
    plot_ring.py SWEEP.json OUT.png
"""

import argparse
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

SIZE_LIMIT = 60_000   # bytes


def plot(record, out):
    settings = record["settings"]
    low, high = record["window"]
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=80)
    for band in sorted(record["curves"], key=int):
        volts, hertz = record["curves"][band]
        axes.plot(volts, [value / 1e9 for value in hertz], color="tab:blue" if int(band) % 2 else "tab:cyan",
                  linewidth=0.9)
        axes.annotate(str(band), (volts[-1], hertz[-1] / 1e9), xytext=(2, 0), textcoords="offset points",
                      fontsize=5, va="center")
    axes.axhspan(3.0, 4.0, color="0.9", zorder=0)
    axes.axvline(record["hold"], color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlim(low, high + 0.03)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring_vco bands at {record['corner']}, {settings['vdd']} V, {settings['temp']} C "
                   f"(hold level dashed, 3 to 4 GHz shaded)", fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)

    # 64 colours are plenty for lines on white and keep the file small
    with Image.open(out) as image:
        image.convert("RGB").convert("P", palette=Image.Palette.ADAPTIVE, colors=64).save(out, optimize=True)
    size = pathlib.Path(out).stat().st_size
    if size > SIZE_LIMIT:
        raise SystemExit(f"plot_ring: {out} is {size} bytes, over {SIZE_LIMIT}")


def main():
    parser = argparse.ArgumentParser(description="tuning curves of every band")
    parser.add_argument("sweep")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        record = json.loads(pathlib.Path(args.sweep).read_text())
        plot(record, args.out)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_ring: {args.sweep}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
