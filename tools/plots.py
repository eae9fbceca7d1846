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
sys.path.insert(0, str(ROOT / "model"))

import fit as model_fit  # noqa: E402
import loop_bench  # noqa: E402
import measure  # noqa: E402
import spicedata  # noqa: E402


def tuning_curves(folder, out):
    """Short-line delays of every band, transistors, with the fitted model's curves."""
    vdd, line, pump, timing = model_fit.load_inputs(folder / "fit_inputs.json")
    fit = model_fit.fit_all(vdd, line, pump, timing)
    fine = np.linspace(fit["vlo"], fit["vhi"], 81)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for band in range(8):
        points = axes.plot(line["vctrl"], line["delay"][band] * 1e12, "o", markersize=3,
                           label=f"band {band}")
        axes.plot(fine, model_fit.element_delay(band, fine, fit) * 1e12, "-", linewidth=0.8,
                  color=points[0].get_color())
    axes.axhline(1e12 / 2.4e9 / 16, color="black", linestyle="--", linewidth=0.8)
    axes.text(fit["vlo"], 1e12 / 2.4e9 / 16 + 0.5, "T/16 at 2.4 GHz", fontsize=8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("element delay (ps)")
    axes.set_title("Element delay by band: transistors (points), model (lines)", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(folder, out):
    """Phase error after release, transistor loop and model from the same start."""
    vdd = model_fit.load_inputs(folder / "fit_inputs.json")[0]
    waves = spicedata.read_wrdata(folder / "loop.txt", loop_bench.WAVES)
    times, errors = loop_bench.phase_errors(measure.crossings(*waves["refd"], vdd / 2),
                                            measure.crossings(*waves["fb"], vdd / 2),
                                            loop_bench.START_TIME)
    model_times, model_errors = loop_bench.phase_errors(
        *loop_bench.read_model_edges(folder / "model" / "edges.txt"), loop_bench.START_TIME)
    count = errors.size
    time, vctrl = waves["vctrl"]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    top.plot(times * 1e9, errors * 1e12, marker=".", markersize=3, label="transistors")
    top.plot(model_times[:count] * 1e9, model_errors[:count] * 1e12, linewidth=0.9,
             label="model")
    top.axhspan(-4, 4, color="green", alpha=0.15)
    top.set_ylabel("phase error (ps)")
    top.set_title("Lock from a 20 ps start error at 2.4 GHz", fontsize=10)
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, vctrl, linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (V), transistors")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a loop bench run folder with fit_inputs.json and loop.txt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning_curves(folder, out / "tuning_curves.png")
    lock_transient(folder, out / "lock_transient.png")
    print(f"plots written to {out}")


if __name__ == "__main__":
    main()
