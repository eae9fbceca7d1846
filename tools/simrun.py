#!/usr/bin/env python3
"""Design-time ngspice runner for one deck at one corner."""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dactap.limits.toml"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
MODEL = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corner_table():
    with open(LIMITS, "rb") as handle:
        config = tomllib.load(handle)
    return {corner["name"]: corner for corner in config["corner"]}


def header_text(corner, seed=1):
    lines = [
        f"* {corner['name']}",
        f".include {PDK / 'models' / 'ngspice' / MODEL[corner['process']]}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner["params"].items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit_text():
    return (
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set norefvalue\n"
        "set numdgt=10\n"
        f"osdi {PDK / 'models' / 'osdi' / 'bsimcmg.osdi'}\n"
    )


def shifted(corner, at=()):
    """The corner with vdd, temp or parameters set from NAME=VALUE pairs (a crossing)."""
    corner = dict(corner, params=dict(corner["params"]))
    for pair in at:
        name, sep, value = pair.partition("=")
        if not sep:
            raise SystemExit(f"simrun: --at takes NAME=VALUE, not {pair}")
        if name in ("vdd", "temp"):
            corner[name] = float(value)
        elif name in corner["params"]:
            corner["params"][name] = float(value)
        else:
            raise SystemExit(f"simrun: the corner has no {name}")
    if at:
        corner["name"] += " " + " ".join(at)
    return corner


def prepare(run_dir, corner_name, cells, seed=1, at=()):
    corners = corner_table()
    if corner_name not in corners:
        raise SystemExit(f"simrun: no corner {corner_name}")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "header.spice").write_text(header_text(shifted(corners[corner_name], at), seed))
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    netlist = []
    for cell in cells:
        path = ROOT / "circuits" / f"{cell}.sp"
        if not path.exists():
            raise SystemExit(f"simrun: no circuit {path}")
        netlist.append(path.read_text())
    (run_dir / "cells.spice").write_text("\n".join(netlist))
    shutil.copy(ROOT / "benches" / "sampler.sp", run_dir / "sampler.sp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder, one a worker")
    parser.add_argument("--cells", default="", help="comma-separated leaf cells")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="set vdd, temp or a corner parameter (repeatable), for a crossing")
    args = parser.parse_args()

    run_dir = pathlib.Path(args.dir).resolve()
    cells = [cell for cell in args.cells.split(",") if cell]
    prepare(run_dir, args.corner, cells, args.seed, args.at)
    deck = pathlib.Path(args.deck).resolve()
    if deck.parent != run_dir:
        shutil.copy(deck, run_dir / deck.name)

    # Run in the folder so that .spiceinit, header.spice and cells.spice are found
    log = run_dir / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    sys.stdout.write(text)
    lower = text.lower()
    failed = ("error" in lower and "no error" not in lower) or "aborted" in lower \
        or "timestep too small" in lower
    if result.returncode != 0 or failed:
        print(f"simrun: ngspice failed, see {log}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
