#!/usr/bin/env python3
"""Check levels of the band search's edge trials from line bench runs at every corner."""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line_bench  # noqa: E402


def load(folder):
    data = json.loads((pathlib.Path(folder) / "bands.json").read_text())
    vctrl, delay = np.array(data["vctrl"]), np.array(data["delay"])
    shape = (data["shape_band"], data["shape_vctrl"], data["shape_delay"])
    return data["vdd"], vctrl, delay, line_bench.band_curves(vctrl, delay, shape)


def rooms(corner, fast_share, slow_share):
    """Least room over bands at the levels fast_share and slow_share of vdd."""
    vdd, _, delay, curves = corner
    levels = {"fast": fast_share * vdd, "slow": slow_share * vdd, "park": vdd / 2}
    return line_bench.rooms(curves, levels, delay[:, -1], delay[:, 0])


def tiling(corner, fast_share, slow_share):
    """Least overlap of band k at the slow level over band k+1 at the fast level (share)."""
    vdd, _, _, curves = corner
    levels = {"fast": fast_share * vdd, "slow": slow_share * vdd, "park": vdd / 2}
    return float(line_bench.guard_overlaps(curves, levels).min())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", metavar="CORNER=FOLDER",
                        help="line bench run folders, each with bands.json")
    parser.add_argument("--fast-room", type=float, required=True,
                        help="slowing of the line (%%) that the fast level must leave room for")
    parser.add_argument("--slow-room", type=float, required=True,
                        help="speeding of the line (%%) that the slow level must leave room for")
    args = parser.parse_args()
    corners = {name: load(path) for name, path in (item.split("=", 1) for item in args.folders)}
    # levels from the middle outward in steps of 0.5% of vdd; each pull keeps the other at park
    fast = [share for share in np.round(np.arange(0.50, 0.80, 0.005), 3)
            if all(rooms(corner, share, 0.5)[0] * 100 >= args.fast_room
                   for corner in corners.values())]
    slow = [share for share in np.round(np.arange(0.20, 0.50, 0.005), 3)
            if all(rooms(corner, 0.5, share)[1] * 100 >= args.slow_room
                   for corner in corners.values())]
    if not fast or not slow:
        print("no level leaves the room asked for")
        return 1
    fast_share, slow_share = max(fast), min(slow)
    print(f"fast level {fast_share:.3f} vdd, slow level {slow_share:.3f} vdd")
    for name, corner in corners.items():
        fast_room, slow_room = rooms(corner, fast_share, slow_share)
        print(f"{name}: fast {fast_share * corner[0]:.3f} V room {fast_room * 100:.2f}%, "
              f"slow {slow_share * corner[0]:.3f} V room {slow_room * 100:.2f}%, "
              f"least guard overlap {tiling(corner, fast_share, slow_share) * 100:+.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
