#!/usr/bin/env python3
"""Model sweep: lock from reset at 1.5 to 2.5 GHz in 1% steps, at every parameter set."""

import argparse
import csv
import math
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE), str(ROOT / "model")]

import numpy as np  # noqa: E402

import icarus  # noqa: E402
import logic_bench  # noqa: E402
import measure  # noqa: E402
import modelset  # noqa: E402

FIRST = 1.5e9
LAST = 2.5e9
STEP = 1.01
RANGE = (1.6e9, 2.4e9)
LOCK_LIMIT = 2000
# Outside the range a lock may follow a start time-out and a second search.
RUN_LIMIT = 6000
BANDWIDTH_RANGE = (35e6, 70e6)
# A missing input edge leaves one pump pulse on for its whole cap, which moves tap 16 by G times
# the cap. That move must stay under a sixteenth of a period, the spacing of the phases.
GUARD_SPAN = 1 / 16
FIELDS = ["frequency_ghz", "band", "icp", "lock_cycles", "no_band", "vctrl", "gain",
          "bandwidth_mhz", "guard"]


class SweepError(measure.MeasureError):
    """Loop figures that cannot be taken from a run's lock point."""


def log(message):
    print(f"[sweep] {message}", file=sys.stderr, flush=True)


def frequencies():
    """1% steps from FIRST to LAST through the range's low end, and the range's high end,
    which the steps miss."""
    below = math.floor(math.log(RANGE[0] / FIRST) / math.log(STEP) + 1e-9)
    above = math.floor(math.log(LAST / RANGE[0]) / math.log(STEP) + 1e-9)
    points = [RANGE[0] * STEP ** index for index in range(-below, above + 1)]
    return sorted(points + [RANGE[1]])


def in_range(frequency):
    # the 1% grid misses the range ends by rounding only
    return RANGE[0] * (1 - 1e-9) <= frequency <= RANGE[1] * (1 + 1e-9)


def whole(value, name, top):
    """A code the run printed as a number, checked to be a whole number from 0 to top."""
    if value is None or not math.isfinite(value) or value != round(value) \
            or not 0 <= value <= top:
        raise SweepError(f"{name} {value!r} is no code from 0 to {top}")
    return int(round(value))


def loop_figures(params, band, code, vctrl, frequency):
    """G, bandwidth (Hz) and guard (G times the longer pulse cap over T/16) at a lock point."""
    band, code = whole(band, "band", 7), whole(code, "pump code", 3)
    if vctrl is None or not math.isfinite(vctrl) or not params["vlo"] <= vctrl <= params["vhi"]:
        raise SweepError(f"lock vctrl {vctrl!r} outside the model's control range")
    if not math.isfinite(frequency) or frequency <= 0:
        raise SweepError(f"input frequency {frequency!r}")
    caps = [params.get("cap_up"), params.get("cap_dn")]
    if any(cap is None or not cap > 0 for cap in caps):
        raise SweepError("the parameter set holds no pump pulse caps")

    # G and bandwidth as the jitter bench takes them
    slope = modelset.line_slope(band, vctrl, params)
    gain, bandwidth = modelset.loop_bandwidth(modelset.near_gain(vctrl, code, params), slope,
                                              params["c_ctrl"], frequency)

    guard = gain * max(caps) / (GUARD_SPAN / frequency)
    return {"gain": gain, "bandwidth": bandwidth, "guard": guard}


def run_figures(values, params, frequency):
    """Loop figures at the lock point that a sweep run printed."""
    missing = [key for key in ("band", "icp", "vctrl") if key not in values]
    if missing:
        raise SweepError("the run printed no " + ", ".join(missing))
    return loop_figures(params, values["band"], values["icp"], values["vctrl"], frequency)


def loop_fault(figures):
    """Why a lock point's loop figures fail, or an empty string."""
    least, most = BANDWIDTH_RANGE
    if not least <= figures["bandwidth"] <= most:
        return (f"bandwidth {figures['bandwidth'] / 1e6:.1f} MHz outside "
                f"{least / 1e6:.0f} to {most / 1e6:.0f} MHz")
    if figures["guard"] >= 1:
        return f"one missing edge moves tap 16 by {figures['guard']:.2f} of T/16"
    return ""


def judge(frequency, values, failed, figures=None):
    """Outcome of one point and the reason when it fails. figures are the lock point's loop
    figures, or the error that stopped them."""
    locked, flagged = values["locked"] == 1, values["no_band"] == 1
    if failed:
        return "fail", f"bench check failed: {failed[0]}"
    if locked and values.get("held") != 1:
        return "fail", "lock claimed and lost"
    if locked and in_range(frequency) and values["lock_cycles"] > LOCK_LIMIT:
        return "fail", f"lock after {int(values['lock_cycles'])} cycles"
    if locked and in_range(frequency):
        if isinstance(figures, Exception):
            return "fail", f"no loop figures: {figures}"
        if figures is None:
            return "fail", "no loop figures"
        fault = loop_fault(figures)
        if fault:
            return "fail", fault
    if locked:
        return "locked", ""
    if flagged:
        return ("fail", "no band inside the range") if in_range(frequency) else ("no band", "")
    return "fail", "neither locked nor flagged no band"


def worst(points):
    """Least and most bandwidth and the largest guard over (frequency, figures) pairs, each as
    (value, frequency)."""
    if not points:
        raise SweepError("no lock point to judge")
    by = {name: [(figures[key], frequency) for frequency, figures in points]
          for name, key in (("least", "bandwidth"), ("most", "bandwidth"), ("guard", "guard"))}
    return {"least": min(by["least"]), "most": max(by["most"]), "guard": max(by["guard"])}


def ranges(points):
    """Frequencies as runs of neighbouring grid points, in GHz."""
    grid = frequencies()
    runs = []
    for frequency in points:
        index = grid.index(frequency)
        if runs and runs[-1][1] == index - 1:
            runs[-1][1] = index
        else:
            runs.append([index, index])
    text = [f"{grid[first] / 1e9:.3f}" + (f"-{grid[last] / 1e9:.3f}" if last > first else "")
            for first, last in runs]
    return ", ".join(text) + f" GHz ({len(points)})" if points else "none"


def sweep_set(corner, binary, folder, table, params):
    """Every grid point at one parameter set; the outcomes and the judged loop figures."""
    rows, outcomes, judged = [], {"locked": [], "no band": [], "fail": []}, []
    for index, frequency in enumerate(frequencies()):
        values, failed = logic_bench.checked_run(
            binary, folder, "sweep", [f"period={1e12 / frequency:.4f}", f"cycles={RUN_LIMIT}"],
            f"sweep_{index:02d}")
        locked = values["locked"] == 1

        # loop figures at the lock point
        figures = None
        if locked:
            try:
                figures = run_figures(values, params, frequency)
            except measure.MeasureError as error:
                figures = error
        outcome, reason = judge(frequency, values, failed, figures)
        outcomes[outcome].append(frequency)
        has_figures = isinstance(figures, dict)
        if has_figures and in_range(frequency):
            judged.append((frequency, figures))

        row = {"frequency_ghz": f"{frequency / 1e9:.4f}", "band": int(values["band"]),
               "icp": int(values["icp"]),
               "lock_cycles": int(values["lock_cycles"]) if locked else "no lock",
               "no_band": int(values["no_band"]),
               "vctrl": f"{values['vctrl']:.4f}" if locked else "",
               "gain": f"{figures['gain']:.4f}" if has_figures else "",
               "bandwidth_mhz": f"{figures['bandwidth'] / 1e6:.2f}" if has_figures else "",
               "guard": f"{figures['guard']:.3f}" if has_figures else ""}
        rows.append(row)
        loop = (f"  G {row['gain']}  {row['bandwidth_mhz']} MHz  guard {row['guard']} of T/16"
                if has_figures else "")
        print(f"{corner}  {row['frequency_ghz']} GHz  band {row['band']}  icp {row['icp']}  "
              f"{str(row['lock_cycles']) + ' cycles' if locked else 'no lock'}  "
              f"no band {row['no_band']}  vctrl {row['vctrl'] or '-'}{loop}"
              + (f"  FAIL: {reason}" if outcome == "fail" else ""), flush=True)
    with open(table, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return outcomes, judged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sets", nargs="*", default=list(logic_bench.PARAMETER_SETS),
                        help="parameter sets by corner (default: all)")
    parser.add_argument("--jobs", type=int, default=1,
                        help="parameter sets swept at once, one simulation each (default 1)")
    args = parser.parse_args()
    unknown = [corner for corner in args.sets if corner not in logic_bench.PARAMETER_SETS]
    if unknown:
        parser.error("no parameter set for " + ", ".join(unknown))
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = ROOT / "build" / "dev" / "sweep"
    tables = ROOT / "build" / "sweep"
    tables.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # read every set before the first run
    try:
        params = {corner: modelset.read_params(logic_bench.PARAMETER_SETS[corner])
                  for corner in args.sets}
    except measure.MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    def one_set(corner, binary):
        log(f"{corner}: {len(frequencies())} frequencies")
        set_started = time.time()
        result = sweep_set(corner, binary, folder / corner, tables / f"{corner}.csv",
                           params[corner])
        log(f"{corner}: done in {time.time() - set_started:.0f} s")
        return result

    try:
        binaries = logic_bench.compile_sets(folder, args.sets)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {corner: pool.submit(one_set, corner, binary)
                       for corner, binary in binaries.items()}
            summaries = {corner: future.result() for corner, future in futures.items()}
    except icarus.SimulationError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    # summary
    failed = 0
    for corner, (outcomes, judged) in summaries.items():
        print(f"{corner} locked: {ranges(outcomes['locked'])}")
        print(f"{corner} no band: {ranges(outcomes['no band'])}")
        print(f"{corner} failed: {ranges(outcomes['fail'])}")
        failed += len(outcomes["fail"])
        try:
            found = worst(judged)
        except SweepError as error:
            print(f"{corner} loop: {error}")
            failed += 1
            continue
        (least, at_least), (most, at_most), (guard, at_guard) = (
            found["least"], found["most"], found["guard"])
        print(f"{corner} bandwidth from {1e-6 * least:.1f} MHz at {at_least / 1e9:.4f} GHz "
              f"to {1e-6 * most:.1f} MHz at {at_most / 1e9:.4f} GHz; worst guard {guard:.3f} "
              f"of T/16 at {at_guard / 1e9:.4f} GHz")
    log(f"sweep took {(time.time() - started) / 60:.1f} minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
