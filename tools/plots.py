#!/usr/bin/env python3
"""Datasheet plots from one loop bench run folder."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dactap_bench  # noqa: E402
import measure  # noqa: E402
import spicedata  # noqa: E402


def tuning_curves(folder, vdd, out):
    waves = spicedata.read_wrdata(folder / "line.txt", ["t0", "t4"])
    first = measure.crossings(*waves["t0"], vdd / 2)
    last = measure.crossings(*waves["t4"], vdd / 2)
    grid = np.linspace(0.15, vdd - 0.15, dactap_bench.VCTRL_POINTS)
    hold = dactap_bench.HOLD
    delays = []
    for index in range(8 * grid.size):
        leaving = last[(last > index * hold + hold / 2) & (last < (index + 1) * hold)]
        entering = first[first < leaving[-1]]
        delays.append((leaving[-1] - entering[-1]) / 4)
    delays = np.array(delays).reshape(8, grid.size) * 1e12

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for band in range(8):
        axes.plot(grid, delays[band], marker="o", markersize=3, label=f"band {band}")
    axes.axhline(1e12 / 2.4e9 / 16, color="black", linestyle="--", linewidth=0.8)
    axes.text(grid[0], 1e12 / 2.4e9 / 16 + 0.5, "T/16 at 2.4 GHz", fontsize=8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("element delay (ps)")
    axes.set_title("Element delay by band, transistors", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(folder, vdd, start_time, out):
    waves = spicedata.read_wrdata(folder / "loop.txt", dactap_bench.WAVES)
    ref = measure.crossings(*waves["refd"], vdd / 2)
    fb = measure.crossings(*waves["fb"], vdd / 2)
    ref, fb = ref[ref > start_time], fb[fb > start_time]
    errors = measure.pair_errors(ref, fb, dactap_bench.PERIOD)
    time, vctrl = waves["vctrl"]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    top.plot(ref[:errors.size] * 1e9, errors * 1e12, marker=".", markersize=3)
    top.axhspan(-4, 4, color="green", alpha=0.15)
    top.set_ylabel("phase error (ps)")
    top.set_title("Lock from a 20 ps start error, transistors", fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, vctrl, linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (V)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a loop bench run folder with line.txt and loop.txt")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning_curves(folder, args.vdd, out / "tuning_curves.png")
    lock_transient(folder, args.vdd, 1.0e-9, out / "lock_transient.png")
    print(f"plots written to {out}")


if __name__ == "__main__":
    main()
