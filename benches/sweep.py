#!/usr/bin/env python3
"""Model sweep: lock from reset at 1.5 to 2.5 GHz in 1% steps, at every parameter set."""

import argparse
import csv
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import icarus  # noqa: E402
import logic_bench  # noqa: E402

FIRST = 1.5e9
LAST = 2.5e9
STEP = 1.01
RANGE = (1.6e9, 2.4e9)
LOCK_LIMIT = 2000
# Outside the range a lock may follow a start time-out and a second search.
RUN_LIMIT = 6000
FIELDS = ["frequency_ghz", "band", "icp", "lock_cycles", "no_band", "vctrl"]


def log(message):
    print(f"[sweep] {message}", file=sys.stderr, flush=True)


def frequencies():
    points = []
    while FIRST * STEP ** len(points) <= LAST:
        points.append(FIRST * STEP ** len(points))
    return points


def in_range(frequency):
    # the 1% grid misses the range ends by rounding only
    return RANGE[0] * (1 - 1e-9) <= frequency <= RANGE[1] * (1 + 1e-9)


def judge(frequency, values, failed):
    """Outcome of one point and the reason when it fails."""
    locked, flagged = values["locked"] == 1, values["no_band"] == 1
    if failed:
        return "fail", f"bench check failed: {failed[0]}"
    if locked and values.get("held") != 1:
        return "fail", "lock claimed and lost"
    if locked and in_range(frequency) and values["lock_cycles"] > LOCK_LIMIT:
        return "fail", f"lock after {int(values['lock_cycles'])} cycles"
    if locked:
        return "locked", ""
    if flagged:
        return ("fail", "no band inside the range") if in_range(frequency) else ("no band", "")
    return "fail", "neither locked nor flagged no band"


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


def sweep_set(corner, binary, folder, table):
    """Every grid point at one parameter set; the rows and the failed points."""
    rows, outcomes = [], {"locked": [], "no band": [], "fail": []}
    for index, frequency in enumerate(frequencies()):
        values, failed = logic_bench.checked_run(
            binary, folder, "sweep", [f"period={1e12 / frequency:.4f}", f"cycles={RUN_LIMIT}"],
            f"sweep_{index:02d}")
        outcome, reason = judge(frequency, values, failed)
        outcomes[outcome].append(frequency)
        locked = values["locked"] == 1
        row = {"frequency_ghz": f"{frequency / 1e9:.4f}", "band": int(values["band"]),
               "icp": int(values["icp"]),
               "lock_cycles": int(values["lock_cycles"]) if locked else "no lock",
               "no_band": int(values["no_band"]),
               "vctrl": f"{values['vctrl']:.4f}" if locked else ""}
        rows.append(row)
        print(f"{corner}  {row['frequency_ghz']} GHz  band {row['band']}  icp {row['icp']}  "
              f"{str(row['lock_cycles']) + ' cycles' if locked else 'no lock'}  "
              f"no band {row['no_band']}  vctrl {row['vctrl'] or '-'}"
              + (f"  FAIL: {reason}" if outcome == "fail" else ""), flush=True)
    with open(table, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return outcomes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sets", nargs="*", default=list(logic_bench.PARAMETER_SETS),
                        help="parameter sets by corner (default: all)")
    args = parser.parse_args()
    unknown = [corner for corner in args.sets if corner not in logic_bench.PARAMETER_SETS]
    if unknown:
        parser.error("no parameter set for " + ", ".join(unknown))
    folder = ROOT / "build" / "dev" / "sweep"
    tables = ROOT / "build" / "sweep"
    tables.mkdir(parents=True, exist_ok=True)
    started = time.time()

    try:
        binaries = logic_bench.compile_sets(folder, args.sets)
        summaries = {}
        for corner, binary in binaries.items():
            log(f"{corner}: {len(frequencies())} frequencies")
            set_started = time.time()
            summaries[corner] = sweep_set(corner, binary, folder / corner,
                                          tables / f"{corner}.csv")
            log(f"{corner}: done in {time.time() - set_started:.0f} s")
    except icarus.SimulationError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    # summary
    failed = 0
    for corner, outcomes in summaries.items():
        print(f"{corner} locked: {ranges(outcomes['locked'])}")
        print(f"{corner} no band: {ranges(outcomes['no band'])}")
        print(f"{corner} failed: {ranges(outcomes['fail'])}")
        failed += len(outcomes["fail"])
    log(f"sweep took {(time.time() - started) / 60:.1f} minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
