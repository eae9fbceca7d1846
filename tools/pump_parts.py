#!/usr/bin/env python3
"""Pump code by band and side of park, from the committed parameter sets."""

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import logic_bench  # noqa: E402
import modelset  # noqa: E402
import sweep  # noqa: E402

SIDES = ("below", "above")
CODES = range(4)


def line_delay(params, band, vctrl):
    return modelset.ELEMENTS * modelset.element_delay(band, vctrl, params)


def search(params, period):
    """Band and side of park that the logic's search gives at a period, from the line's delay
    at the park and fast levels alone: the band whose park delay is the longest not past the
    period, or the next band above park when its fast level is not late."""
    band = 0
    for bit in (4, 2, 1):
        if line_delay(params, band | bit, params["park_v"]) <= period:
            band |= bit
    if band < 7 and line_delay(params, band + 1, params["fast_v"]) <= period:
        return band + 1, "above"
    return band, "below"


def lock_vctrl(params, band, period, steps=60):
    """vctrl at which the band's line delay equals the period, by bisection."""
    low, high = params["vlo"], params["vhi"]
    if not line_delay(params, band, high) <= period <= line_delay(params, band, low):
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if line_delay(params, band, middle) > period:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bandwidth(params, band, code, vctrl, frequency):
    """Bandwidth of one code at a lock point; a code whose G reaches 1 counts as unbounded."""
    try:
        return sweep.loop_figures(params, band, code, vctrl, frequency)["bandwidth"]
    except sweep.measure.MeasureError:
        return math.inf


def lock_points(sets):
    """(corner, frequency, band, side, bandwidth of each code) on the sweep's grid in range."""
    points = []
    for corner, params in sets.items():
        for frequency in filter(sweep.in_range, sweep.frequencies()):
            band, side = search(params, 1 / frequency)
            vctrl = lock_vctrl(params, band, 1 / frequency)
            if vctrl is None:
                continue
            bandwidths = [bandwidth(params, band, code, vctrl, frequency) for code in CODES]
            points.append((corner, frequency, band, side, bandwidths))
    return points


def excess(bandwidth):
    """Distance outside the bandwidth range on a log scale, 0 inside."""
    least, most = sweep.BANDWIDTH_RANGE
    if math.isinf(bandwidth):
        return math.inf
    return max(0.0, math.log(least / bandwidth), math.log(bandwidth / most))


def best_code(bandwidths_by_code):
    """The code whose worst point lies least outside the range, then the one whose worst point
    lies nearest the range's centre on a log scale."""
    centre = math.sqrt(sweep.BANDWIDTH_RANGE[0] * sweep.BANDWIDTH_RANGE[1])

    def score(code):
        values = bandwidths_by_code[code]
        return (max(excess(value) for value in values),
                max(abs(math.log(value / centre)) if value < math.inf else math.inf
                    for value in values))
    return min(bandwidths_by_code, key=score)


def choose(points):
    """Code of each band on each side; a band with no point takes the code of the nearest band
    on the same side that has one."""
    tables = {}
    for side in SIDES:
        known = {}
        for band in range(8):
            found = [bandwidths for _, _, point_band, point_side, bandwidths in points
                     if (point_band, point_side) == (band, side)]
            if found:
                known[band] = best_code({code: [values[code] for values in found]
                                         for code in CODES})
        if not known:
            raise SystemExit(f"no lock point {side} park")
        tables[side] = [known[min(known, key=lambda other: (abs(other - band), other))]
                        for band in range(8)]
    return tables


def verilog(tables):
    lines = []
    for side in SIDES:
        codes = [f"2'd{code}" for code in tables[side][::-1]]
        lines += [f"  localparam logic [15:0] ICP_{side.upper()}_PARK = {{",
                  f"    {', '.join(codes[:4])},   // bands 7 to 4",
                  f"    {', '.join(codes[4:])}    // bands 3 to 0", "  };"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sets", nargs="*", default=list(logic_bench.PARAMETER_SETS),
                        help="parameter sets by corner (default: all)")
    args = parser.parse_args()
    sets = {corner: modelset.read_params(logic_bench.PARAMETER_SETS[corner])
            for corner in args.sets}
    missing = [corner for corner, params in sets.items()
               if params["park_v"] is None or params["fast_v"] is None]
    if missing:
        raise SystemExit("no park or fast level in " + ", ".join(missing))

    # predicted lock points and the chosen codes
    print("predicting the search's lock points from 1.6 to 2.4 GHz in 1% steps", flush=True)
    points = lock_points(sets)
    tables = choose(points)
    for corner, frequency, band, side, bandwidths in points:
        code = tables[side][band]
        flag = "" if excess(bandwidths[code]) == 0 else "  outside"
        print(f"{corner} {frequency / 1e9:.3f} GHz  band {band} {side} park  code {code}  "
              f"{bandwidths[code] / 1e6:.1f} MHz  (codes 0-3: "
              + " ".join(f"{value / 1e6:.0f}" for value in bandwidths) + ")" + flag)
    print("\n".join(verilog(tables)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
