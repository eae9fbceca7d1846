#!/usr/bin/env python3
"""Choose the pump code of each band from the model fits of every corner."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit as model_fit  # noqa: E402

G_LEAST = 0.12
# Ceiling of the gain between the check levels, well inside the first-order loop's limit of 1.
# The line's slope changes about fourfold over that span, so a ceiling near the plan's 0.3
# would leave the fast end of the span below 0.06.
G_MOST = 0.5


def gains(fit, band, code, points=15):
    """G from the slow to the fast check level, where the edge checks hold the lock points."""
    vctrl = np.linspace(fit["slow_v"], fit["fast_v"], points)
    return np.array([model_fit.loop_gain(band, value, code, fit) for value in vctrl])


def choose(fits):
    """Per band, the code whose least gain between the check levels over corners is highest,
    with no gain above G_MOST there at any corner."""
    table = []
    for band in range(8):
        rows = []
        for code in range(4):
            values = np.concatenate([gains(fit, band, code) for fit in fits.values()])
            rows.append((code, float(values.min()), float(values.max())))
        allowed = [row for row in rows if row[2] <= G_MOST] or rows[:1]
        table.append(max(allowed, key=lambda row: row[1]))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("inputs", nargs="+", metavar="CORNER=FIT_INPUTS",
                        help="fit_inputs.json of a model bench run, one a corner")
    args = parser.parse_args()
    fits = {}
    for item in args.inputs:
        corner, _, path = item.partition("=")
        fits[corner] = model_fit.fit_all(*model_fit.load_inputs(path))
    print("band  " + "  ".join(f"{corner} G at codes 0..3 (least-most)" for corner in fits))
    for band in range(8):
        cells = []
        for fit in fits.values():
            cells.append(" ".join(f"{gains(fit, band, code).min():.3f}-{gains(fit, band, code).max():.3f}"
                                  for code in range(4)))
        print(f"{band}     " + "  |  ".join(cells))
    table = choose(fits)
    for band, (code, least, most) in enumerate(table):
        flag = "" if least >= G_LEAST else f"  below {G_LEAST}"
        print(f"band {band}: code {code}, least G between the check levels {least:.3f}, "
              f"most {most:.3f}{flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
