#!/usr/bin/env python3
"""Drift of the line delay with supply and temperature at a fixed vctrl, at every corner."""

import copy
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import line
import runs
import simrun

# The drift that the loop must hold after lock: the supply's 5% either way at a fixed
# temperature, and a temperature step of 30 C inside -40 to 125 C.
SUPPLY_SHARE = 0.05
TEMPERATURE_STEP = 30
TEMPERATURE_RANGE = (-40, 125)
BANDS = (0, 3, 7)
WORKERS = 3


def conditions(corner):
    """Name and corner table of each drifted run, the undrifted one first."""
    found = [("nominal", corner)]
    for sign, name in ((1, "supply_up"), (-1, "supply_down")):
        drifted = copy.deepcopy(corner)
        drifted["vdd"] = round(corner["vdd"] * (1 + sign * SUPPLY_SHARE), 5)
        found.append((name, drifted))
    for sign, name in ((1, "hotter"), (-1, "colder")):
        temperature = corner["temp"] + sign * TEMPERATURE_STEP
        if TEMPERATURE_RANGE[0] <= temperature <= TEMPERATURE_RANGE[1]:
            drifted = copy.deepcopy(corner)
            drifted["temp"] = temperature
            found.append((name, drifted))
    return found


def delays(corner, name, table, vctrl):
    """Element delay at each band of BANDS and each vctrl point, as one short-line sweep."""
    run = runs.table_run("drift", table, runs.ROOT / "build" / "drift" / f"{corner}-{name}")
    points = [(band, value) for band in BANDS for value in vctrl]
    values, _ = line.sweep(run, points)
    return values.reshape(len(BANDS), len(vctrl))


def main():
    corners = simrun.corner_table()
    jobs = []
    for corner_name in ("tt", "ss", "ff"):
        corner = corners[corner_name]
        vctrl = line.grid(corner["vdd"])
        jobs += [(corner_name, name, table, vctrl) for name, table in conditions(corner)]
    runs.log("drift", f"{len(jobs)} short-line sweeps, bands {BANDS}, {WORKERS} at a time")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: delays(*job), jobs))
    table = {(job[0], job[1]): result for job, result in zip(jobs, results)}

    # A lock point at the fast check level must follow a slower line up to the fast end, and one
    # at the slow check level a faster line down to the slow end, so the drift that counts is
    # the slowing at the fast end and the speeding at the slow end.
    print("corner  condition     slower at fast end (%)   faster at slow end (%)")
    guards = {}
    for corner_name in ("tt", "ss", "ff"):
        nominal = table[(corner_name, "nominal")]
        parts = {"supply": [0.0, 0.0], "temperature": [0.0, 0.0]}
        for (name, condition), values in table.items():
            if name != corner_name or condition == "nominal":
                continue
            change = (values - nominal) / nominal
            slower, faster = float(change[:, -1].max()), float(-change[:, 0].min())
            print(f"{corner_name:<7} {condition:<13} {slower * 100:+12.2f} {faster * 100:+24.2f}")
            part = parts["supply" if condition.startswith("supply") else "temperature"]
            part[0], part[1] = max(part[0], slower), max(part[1], faster)
        guards[corner_name] = [parts["supply"][end] + parts["temperature"][end] for end in (0, 1)]
        print(f"{corner_name:<7} {'drift':<13} {guards[corner_name][0] * 100:12.2f} "
              f"{guards[corner_name][1] * 100:24.2f}")
    print(f"fast_guard_pct = {max(guard[0] for guard in guards.values()) * 100:.2f}")
    print(f"slow_guard_pct = {max(guard[1] for guard in guards.values()) * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
