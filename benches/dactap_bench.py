#!/usr/bin/env python3
"""dactap benches: model, loop, logic, flow and plain decks."""

import argparse
import os
import pathlib
import re
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import draws  # noqa: E402
import flow_bench  # noqa: E402
import icarus  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402
import spicedata  # noqa: E402
from bench_cells import used_leaves  # noqa: E402

import fit as model_fit  # noqa: E402


def open_run(args, bench, name, required=runs.LEAVES, merged=True):
    """The bench's run folder; merged, identical parallel fins run as one instance (benches
    without draws), or only in the cells that merged names."""
    behavioural = [leaf for leaf in (args.behavioural or "").split(",") if leaf]
    if behavioural == ["all"]:
        behavioural = list(runs.LEAVES)
    if args.dev:
        return runs.dev_run(bench, args.dev, args.tag, behavioural, merged)
    return runs.signoff_run(bench, name, required, behavioural, merged)


def model(args):
    import model_bench
    run = open_run(args, "model", "model")
    *_, figures = model_bench.model(run)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def loop(args):
    import loop_bench
    if args.frequency != "2g4" and not args.dev:
        raise SystemExit("loop: --frequency is for design runs (--dev)")
    loop_bench.loop(open_run(args, "loop", "loop"), missing=args.missing, frequency=args.frequency)


def line(args):
    import line_bench
    run = open_run(args, "line", "line")
    figures, missing = line_bench.line_bench(run)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    # the range figures stand, but a frequency with no band fails the bench
    if missing:
        raise measure.MeasureError("the search finds no band at " + ", ".join(missing))


def mismatch(args):
    import mismatch as bench
    run = open_run(args, "mismatch", "mismatch", merged=False)
    if args.spread_only:
        groups = [name for name in (args.spread_group or "").split(",") if name]
        for name, value in bench.spread(run, bench.SPREAD_SEEDS, groups).items():
            print(f"{name} = {value:.6g}")
        return
    # the committed parameter set of the run's process corner centres the lock search
    corner = args.dev or runs.process_name()
    seeds = args.seeds or bench.SEEDS
    if args.elements:
        bench.element_sigma(run, corner, seeds[:args.elements])
    elif args.classes:
        only = [name for name in (args.only or "").split(",") if name]
        bench.classes(run, corner, seeds[:args.classes], only)
    else:
        bench.mismatch(run, corner, seeds)


def seed_list(text):
    """Seeds from a range (11-20) or a comma-separated list (11,14,15)."""
    try:
        if "-" in text:
            first, last = (int(end) for end in text.split("-"))
            seeds = tuple(range(first, last + 1))
        else:
            seeds = tuple(int(seed) for seed in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"no seeds in {text!r}: give 11-20 or 11,12") from None
    if not seeds or min(seeds) < 1 or len(set(seeds)) != len(seeds):
        raise argparse.ArgumentTypeError(f"{text!r} gives no distinct positive seeds")
    return seeds


def jitter(args):
    import jitter as bench
    run = open_run(args, "jitter", "jitter", merged=bench.MERGED_CELLS)
    # the committed parameter set of the run's process corner gives the lock point and the loop
    bench.jitter(run, args.dev or runs.process_name())


def balance(args):
    import balance as bench
    # the detector and pump take draws on every instance, so only the cells around them merge
    run = open_run(args, "balance", "balance", merged=bench.MERGED_CELLS)
    seeds = args.seeds or bench.SEEDS
    for name, value in bench.balance_bench(run, args.dev or runs.process_name(), seeds).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def logic(args):
    import logic_bench
    logic_bench.logic(args.dev)


def flow(args):
    flow_bench.flow()


def cpu_seconds():
    """User and system time of this process and of its finished children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


ECHOED = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")


def deck(args):
    """Run a plain ngspice deck on the corner's header and cells, and pass on its figures."""
    path = ROOT / args.deck
    source = path.read_text()
    run = open_run(args, path.stem, path.stem, used_leaves(source, runs.LEAVES))
    text = run.simulate(path.stem, source, None)
    figures = [text_line for text_line in text.splitlines() if ECHOED.match(text_line)]
    if not figures:
        raise spicedata.SpiceDataError(f"{path.name} printed no figures")
    names = [ECHOED.match(text_line).group(1) for text_line in figures]
    if len(set(names)) != len(names):
        raise spicedata.SpiceDataError(f"{path.name} printed a figure twice")
    print("\n".join(figures))


BENCHES = {"model": model, "loop": loop, "line": line, "mismatch": mismatch, "jitter": jitter,
           "balance": balance,
           "logic": logic, "flow": flow, "deck": deck}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("deck", nargs="?", help="with deck: the ngspice deck, from the project root")
    parser.add_argument("--dev", metavar="CORNER", help="design run outside signoff")
    parser.add_argument("--behavioural", metavar="LEAVES",
                        help="comma-separated leaves replaced by behavioural stand-ins")
    parser.add_argument("--tag", default="", help="suffix of the design run folder")
    parser.add_argument("--frequency", default="2g4",
                        choices=["2g4", "2g0", "1g6", "2g17", "1g87", "2g29"],
                        help="loop: the model's lock frequency the design run takes")
    parser.add_argument("--missing", action="store_true",
                        help="loop: the missing-pulse events at any corner")
    parser.add_argument("--classes", type=int, metavar="SEEDS",
                        help="with mismatch: one device class randomised at a time, over SEEDS seeds")
    parser.add_argument("--elements", type=int, metavar="SEEDS",
                        help="with mismatch: rise and fall spread of one element over SEEDS seeds")
    parser.add_argument("--only", metavar="CLASSES",
                        help="with --classes: comma-separated classes (receiver, mcbl, phgen, tapbuf)")
    parser.add_argument("--seeds", type=seed_list, metavar="SEEDS",
                        help="with mismatch: the dies' seeds instead of 1-10 (11-20 or 11,12); "
                             "the element current's spread keeps its own")
    parser.add_argument("--spread-only", action="store_true",
                        help="with mismatch: only the element current's spread over the dies")
    parser.add_argument("--spread-group", metavar="GROUPS",
                        help="with --spread-only: comma-separated device groups drawn one at a "
                             "time (xbias, xvtoi.npr, xvtoi.np*), or stems for every device stem")
    args = parser.parse_args()
    if args.bench == "deck" and not args.deck:
        parser.error("deck needs the path of a deck")
    if args.spread_group and not args.spread_only:
        parser.error("--spread-group goes with --spread-only")
    if args.seeds and (args.bench not in ("mismatch", "balance") or args.spread_only):
        parser.error("--seeds goes with mismatch or balance, and not with --spread-only")
    started = time.time()
    cpu_started = cpu_seconds()
    try:
        BENCHES[args.bench](args)
    except (measure.MeasureError, spicedata.SpiceDataError, icarus.SimulationError,
            model_fit.FitError, draws.DrawError, flow_bench.FlowError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    # CPU minutes of the bench and every simulator it waited for, which is what the CI budget
    # counts; the wall minutes depend on how many runs share the machine
    print(f"bench_minutes = {(cpu_seconds() - cpu_started) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
