#!/usr/bin/env python3
"""Corner crossings, outside CI: every block bench, the start, line, model and loop benches at
slow and cold, fast and hot at low supply, and the passives against the transistors.

Each run has its own folder under build/crossings/CROSSING/BENCH and one ngspice thread; the
pool runs --jobs of them at once. The summary (build/crossings/summary.md) lists each run's exit,
the figures that a block bench printed and the rows that signoff sim judged."""

import argparse
import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
CONFIG = "signoff/dactap.toml"
OUT = ROOT / "build" / "crossings"

# Crossing: the corner of the sign-off table it starts from, and what it sets there
CROSSINGS = {
    "ss_cold": ("ss", ("temp=-40",)),                          # ss, 0.665 V, -40 C
    "ff_hot_low": ("ff", ("vdd=0.665", "temp=125")),           # ff, 0.665 V, 125 C
    "ss_passives_low": ("ss", ("rfac=0.85", "cfac=0.85")),     # ss transistors, passives -15%
    "ff_passives_high": ("ff", ("rfac=1.15", "cfac=1.15")),    # ff transistors, passives +15%
}
# The sign-off corners themselves, for the block benches' figures beside the crossings'
CORNERS = {name: (name, ()) for name in ("tt", "ss", "ff")}
SETTINGS = {**CROSSINGS, **CORNERS}
BLOCKS = ("bias", "vtoi", "pfd", "cp", "startctl", "lockdet", "inbuf", "phgen", "tapbuf", "div4")
SIGNOFF_BENCHES = ("start", "line", "model", "loop")
# wall time-outs of one run, minutes
TIMEOUT = {"block": 30, "start": 30, "line": 40, "model": 40, "loop": 120}

MEASURED = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def block_job(crossing, block):
    corner, at = SETTINGS[crossing]
    deck = f"benches/blocks/{block}_tb.sp"
    cells = subprocess.run([str(PYTHON), "tools/bench_cells.py", deck], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    folder = OUT / crossing / block
    command = [str(PYTHON), "tools/simrun.py", deck, "--dir", str(folder), "--corner", corner,
               "--cells", cells, *[f"--at={pair}" for pair in at]]
    return crossing, block, folder, command, TIMEOUT["block"]


def signoff_job(crossing, bench):
    corner, at = SETTINGS[crossing]
    folder = OUT / crossing / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder),
               *[arg for pair in at for arg in ("--at", pair)]]
    return crossing, bench, folder, command, TIMEOUT[bench]


def run(job):
    crossing, bench, folder, command, minutes = job
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=minutes * 60)
        code, text = result.returncode, result.stdout + result.stderr
    except subprocess.TimeoutExpired:
        code, text = "time-out", ""
    (folder / "crossing.log").write_text(" ".join(command) + "\n" + text)
    return crossing, bench, folder, code, text, time.time() - started


def signoff_rows(folder):
    """Rows that signoff sim judged: name, value and verdict, from its values.csv."""
    found = sorted(folder.glob("**/values.csv"))
    rows = []
    for path in found:
        with open(path, newline="") as handle:
            rows.extend(csv.DictReader(handle))
    return rows


def summary(results):
    lines = ["# Corner crossings", "",
             "Written by tools/crossings.py (make crossings). Exit 0 is a run that finished; "
             "a block bench's figures are what its deck printed; a sign-off bench's rows are "
             "those of signoff sim at the crossing.", ""]
    for crossing, bench, folder, code, text, seconds in results:
        lines.append(f"## {crossing} {bench}: exit {code}, {seconds / 60:.1f} wall minutes")
        if bench in BLOCKS:
            figures = MEASURED.findall(text)
            lines.append(", ".join(f"{name} {value}" for name, value in figures) or "no figures")
        else:
            rows = signoff_rows(folder)
            lines.append("; ".join(" ".join(f"{key}={value}" for key, value in row.items())
                                   for row in rows) or "no rows")
            tail = [line for line in text.splitlines() if line.strip()][-3:]
            lines.extend(["", "    " + "\n    ".join(tail)])
        lines.append("")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, one core each")
    parser.add_argument("--only", default="",
                        help="comma-separated crossings, or the corners tt, ss and ff")
    parser.add_argument("--benches", default="",
                        help="comma-separated benches (block names, start, line, model, loop)")
    args = parser.parse_args()
    crossings = [name for name in args.only.split(",") if name] or list(CROSSINGS)
    benches = [name for name in args.benches.split(",") if name] or [*BLOCKS, *SIGNOFF_BENCHES]
    jobs = []
    # the long runs first, so that the pool ends together
    for bench in reversed(benches):
        for crossing in crossings:
            jobs.append(block_job(crossing, bench) if bench in BLOCKS
                        else signoff_job(crossing, bench))
    results = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for result in pool.map(run, jobs):
            crossing, bench, _, code, _, seconds = result
            print(f"[crossings] {crossing} {bench}: exit {code} after {seconds / 60:.1f} min",
                  flush=True)
            results.append(result)
    OUT.mkdir(parents=True, exist_ok=True)
    name = "summary.md" if not args.only else f"summary-{'-'.join(crossings)}.md"
    (OUT / name).write_text(summary(results))
    failed = [f"{crossing} {bench}" for crossing, bench, _, code, *_ in results if code != 0]
    print(f"[crossings] {len(results) - len(failed)} of {len(results)} runs finished; "
          f"summary in {OUT / name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
