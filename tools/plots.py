#!/usr/bin/env python3
"""Datasheet plots from loop, line and mismatch bench run folders."""

import argparse
import json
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
    """Phase error in lock and after the step, transistor loop and model from the same error."""
    vdd = model_fit.load_inputs(folder / "fit_inputs.json")[0]
    waves = spicedata.read_wrdata(folder / "loop.txt", loop_bench.WAVES)
    # the typical corner's run deletes input pulses after its window; the plot ends before them
    ref_edges = measure.crossings(*waves["refd"], vdd / 2)
    fb_edges = measure.crossings(*waves["fb"], vdd / 2)
    stop = measure.first_gap(ref_edges, loop_bench.PERIOD) + loop_bench.PERIOD / 2
    times, errors = loop_bench.phase_errors(ref_edges[ref_edges < stop],
                                            fb_edges[fb_edges < stop], loop_bench.START_TIME)
    model_times, model_errors = loop_bench.phase_errors(
        *loop_bench.read_model_edges(folder / "model" / "edges.txt"), loop_bench.START_TIME)
    # the model runs from the transistors' first compare after the step
    step = loop_bench.START_TIME + (loop_bench.PREROLL_CYCLES + loop_bench.STEP_PHASE) \
        * loop_bench.PERIOD
    after = times > step
    count = int(np.count_nonzero(after))
    model_times = model_times + times[after][0] - model_times[0]
    time, vctrl = waves["vctrl"]
    time, vctrl = time[time < stop], vctrl[time < stop]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    top.plot(times * 1e9, errors * 1e12, marker=".", markersize=3, label="transistors")
    top.plot(model_times[:count] * 1e9, model_errors[:count] * 1e12, linewidth=0.9,
             label="model")
    top.axhspan(-4, 4, color="green", alpha=0.15)
    top.set_ylabel("phase error (ps)")
    top.set_title("Step of 20 ps in lock at 2.4 GHz", fontsize=10)
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, vctrl, linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (V), transistors")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def corner_curves(folders, out):
    """Element delay of every band at each corner, from line bench runs, transistors."""
    figure, panels = plt.subplots(1, len(folders), figsize=(8.5, 3.4), dpi=100, sharey=True)
    for axes, (corner, folder) in zip(np.atleast_1d(panels), folders.items()):
        data = json.loads((folder / "bands.json").read_text())
        vctrl = np.array(data["vctrl"])
        for band, row in enumerate(data["delay"]):
            axes.plot(vctrl, np.array(row) * 1e12, "o-", markersize=2.5, linewidth=0.9,
                      label=f"{band}")
        for frequency in (1.6e9, 2.4e9):
            axes.axhline(1e12 / frequency / 16, color="black", linestyle="--", linewidth=0.7)
        for name in ("fast", "slow"):
            axes.axvline(data["levels"][name], color="grey", linestyle=":", linewidth=0.8)
        axes.set_title(corner, fontsize=10)
        axes.set_xlabel("vctrl (V)")
        axes.grid(alpha=0.3)
    np.atleast_1d(panels)[0].set_ylabel("element delay (ps)")
    np.atleast_1d(panels)[-1].legend(title="band", fontsize=6, title_fontsize=7, ncol=2)
    figure.suptitle("Line bench: every band, T/16 at 1.6 and 2.4 GHz (dashed), check levels "
                    "(dotted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def seed_phases(folder, out):
    """Spacing and duty error of every phase in each seed, from a mismatch bench run."""
    data = json.loads((folder / "seeds.json").read_text())
    period = 1 / 2.4e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=100, sharex=True)
    for seed, values in data.items():
        style = {"color": "black", "linewidth": 1.6} if seed == "0" else {"linewidth": 0.8}
        label = "no draws" if seed == "0" else None
        top.plot(range(8), (np.array(values["spacing"]) - period / 8) * 1e12, ".-",
                 label=label, **style)
        bottom.plot(range(8), (np.array(values["duty"]) - 0.5) * 100, ".-", **style)
    top.axhspan(-4, 4, color="green", alpha=0.12)
    bottom.axhspan(-2, 2, color="green", alpha=0.12)
    top.set_ylabel("spacing error (ps)")
    bottom.set_ylabel("duty error (%)")
    bottom.set_xlabel("phase (spacing k is ph k to ph k+1, 7 the wrap)")
    top.set_title("Ten seeds of 20 mV threshold draws, 2.4 GHz, in lock", fontsize=10)
    top.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


JITTER_LABELS = {"line_thermal": "line, thermal", "line_flicker": "line, flicker",
                 "vtoi_bias": "V-to-I and bias (vpb)", "pump": "pump (vctrl)",
                 "input_path": "receiver and reference path"}


def phase_noise(folder, out):
    """Phase noise by source, input to tap 16, from a jitter bench run (an estimate).

    A one-sided jitter density S (s^2/Hz) on a carrier f0 is L = S (2 pi f0)^2 / 2.
    """
    data = json.loads((folder / "spectra.json").read_text())
    frequency = np.array(data["frequency"])
    missing = set(JITTER_LABELS) - set(data["density"])
    if missing:
        raise SystemExit(f"{folder}: spectra.json lacks " + ", ".join(sorted(missing)))
    figures = data["figures"]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    carrier = 2 * np.pi * 2.4e9

    def dbc(density):
        return 10 * np.log10(np.maximum(density, 1e-60) * carrier ** 2 / 2)

    total = np.zeros(frequency.size)
    for name, label in JITTER_LABELS.items():
        density = np.array(data["density"][name])
        total += density
        axes.semilogx(frequency, dbc(density), linewidth=1.0,
                      label=f"{label}, {figures[f'rj_{name}_fs']:.0f} fs")
    axes.semilogx(frequency, dbc(total), color="black", linewidth=1.6,
                  label=f"sum, {figures['rj_fs']:.0f} fs rms")
    axes.set_ylim(dbc(total).max() - 60, dbc(total).max() + 5)
    axes.axvline(figures["loop_bandwidth_mhz"] * 1e6, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Estimated random jitter by source, {data['corner']}, 2.4 GHz "
                   "(sensitivities and .noise)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def routed_logic(folder, out):
    """The stock flow's picture of the routed logic, made small for the datasheet."""
    source = folder / "reports" / "asap7" / "dactap_ctrl" / "base" / "final_routing.webp.png"
    image = plt.imread(source)
    figure, axes = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    axes.imshow(image)
    axes.set_axis_off()
    axes.set_title("dactap_ctrl routed, stock flow on asap7", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?",
                        help="a loop bench run folder with fit_inputs.json and loop.txt")
    parser.add_argument("--line", nargs="+", metavar="CORNER=FOLDER",
                        help="line bench run folders, each with bands.json")
    parser.add_argument("--mismatch", metavar="FOLDER", help="a mismatch bench run folder")
    parser.add_argument("--jitter", metavar="FOLDER", help="a jitter bench run folder")
    parser.add_argument("--flow", metavar="FOLDER", help="a flow bench run folder (its WORK_HOME)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.folder:
        folder = pathlib.Path(args.folder)
        tuning_curves(folder, out / "tuning_curves.png")
        lock_transient(folder, out / "lock_transient.png")
    if args.line:
        folders = dict(item.split("=", 1) for item in args.line)
        corner_curves({name: pathlib.Path(path) for name, path in folders.items()},
                      out / "tuning_corners.png")
    if args.mismatch:
        seed_phases(pathlib.Path(args.mismatch), out / "mismatch_seeds.png")
    if args.jitter:
        phase_noise(pathlib.Path(args.jitter), out / "phase_noise.png")
    if args.flow:
        routed_logic(pathlib.Path(args.flow), out / "routed_logic.png")
    print(f"plots written to {out}")


if __name__ == "__main__":
    main()
