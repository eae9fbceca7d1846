#!/usr/bin/env python3
"""Choose the pump code of each band from the model fits of every corner."""

import argparse
import pathlib
import re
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


def bandwidths(fit, band, code):
    """Bandwidth G fin / 2 pi (Hz) at the slow and fast check levels, with fin the input
    frequency that the band locks to there."""
    result = []
    for vctrl in (fit["slow_v"], fit["fast_v"]):
        frequency = 1 / (model_fit.ELEMENTS * model_fit.element_delay(band, vctrl, fit))
        result.append(model_fit.loop_gain(band, vctrl, code, fit) * frequency / (2 * np.pi))
    return result


def balance_skews(fit, code):
    """Skew t(fb) - t(ref) at which the model's detector and charge-fitted currents deliver no
    net charge, at each grid point of the pump fit."""
    offset, reset = fit["pfd_up"] - fit["pfd_dn"], fit["pfd_reset"]
    skews = []
    for i_up, i_dn in zip(fit["i_up"][code], fit["i_dn"][code]):
        # up lasts reset + lag and dn reset when fb trails, and the other way round when it leads
        lag = reset * (i_dn - i_up) / (i_up if i_dn >= i_up else i_dn)
        skews.append(offset + lag)
    return skews


def balance_table(fits):
    """Markdown rows: corner, and per code the balance skew in ps at each grid point."""
    rows = ["| Corner | Code 0 | Code 1 | Code 2 | Code 3 |", "|---|---|---|---|---|"]
    for corner, fit in fits.items():
        cells = [" / ".join(f"{value * 1e12:+.1f}" for value in balance_skews(fit, code))
                 for code in range(4)]
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")
    return rows


def bandwidth_table(fits):
    """Markdown rows: band, code, and per corner the bandwidth at the slow and fast check
    levels in MHz."""
    rows = ["| Band | Code | " + " | ".join(f"{corner} (MHz)" for corner in fits) + " |",
            "|---|---|" + "---|" * len(fits)]
    for band in range(8):
        for code in range(4):
            cells = [" to ".join(f"{value / 1e6:.0f}" for value in bandwidths(fit, band, code))
                     for fit in fits.values()]
            rows.append(f"| {band} | {code} | " + " | ".join(cells) + " |")
    return rows


BANDWIDTH_RANGE = (35e6, 70e6)
BANDWIDTH_AIM = 50e6
FREQUENCIES = {"1g6": 1.6e9, "2g0": 2.0e9, "2g4": 2.4e9}


def read_locks(path):
    """(frequency, band, vctrl) of each lock that a model bench run printed in its log."""
    text = pathlib.Path(path).read_text()
    locks = []
    for name, frequency in FREQUENCIES.items():
        band = re.findall(rf"^band_{name} = (\d+)$", text, re.MULTILINE)
        vctrl = re.findall(rf"^vctrl_{name} = (\S+)$", text, re.MULTILINE)
        if len(band) != 1 or len(vctrl) != 1:
            raise SystemExit(f"{path}: no single lock at {name}")
        locks.append((frequency, int(band[0]), float(vctrl[0])))
    return locks


def lock_bandwidth(fit, frequency, band, vctrl, code):
    return model_fit.loop_gain(band, vctrl, code, fit) * frequency / (2 * np.pi)


def choose_at_locks(fits, locks, fixed=None):
    """Per band, the code that puts most of the band's lock points inside BANDWIDTH_RANGE, then
    the one whose worst lock point lies nearest BANDWIDTH_AIM on a log scale; a band with no
    lock point takes the code of the nearest band that has one."""
    fixed = fixed or {}
    table = dict(fixed)
    for band in range(8):
        if band in fixed:
            continue
        points = [(corner, frequency, vctrl) for corner, rows in locks.items()
                  for frequency, lock_band, vctrl in rows if lock_band == band]
        if not points:
            continue

        def score(code):
            values = [lock_bandwidth(fits[corner], frequency, band, vctrl, code)
                      for corner, frequency, vctrl in points]
            inside = sum(BANDWIDTH_RANGE[0] <= value <= BANDWIDTH_RANGE[1] for value in values)
            return inside, -max(abs(np.log(value / BANDWIDTH_AIM)) for value in values)
        table[band] = max(range(4), key=score)
    if not table:
        raise SystemExit("no lock points")
    return [table[min(table, key=lambda known: (abs(known - band), known))] for band in range(8)]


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
    parser.add_argument("--bandwidth", action="store_true",
                        help="print the bandwidth by band, code and corner as a Markdown table")
    parser.add_argument("--balance", action="store_true",
                        help="print the pump's balance skew by corner, code and grid point")
    parser.add_argument("--locks", nargs="+", metavar="CORNER=COMMAND_LOG",
                        help="choose the codes by the bandwidth at the lock points that these "
                             "model bench logs print")
    parser.add_argument("--fix", nargs="+", default=[], metavar="BAND=CODE",
                        help="with --locks: bands whose code is set by hand")
    args = parser.parse_args()
    fits = {}
    for item in args.inputs:
        corner, _, path = item.partition("=")
        fits[corner] = model_fit.fit_all(*model_fit.load_inputs(path))
    if args.bandwidth:
        print("\n".join(bandwidth_table(fits)))
        return 0
    if args.balance:
        print("\n".join(balance_table(fits)))
        return 0
    if args.locks:
        locks = {}
        for item in args.locks:
            corner, _, path = item.partition("=")
            if corner not in fits:
                raise SystemExit(f"no fit inputs for the locks of {corner}")
            locks[corner] = read_locks(path)
        fixed = {int(band): int(code) for band, _, code in
                 (item.partition("=") for item in args.fix)}
        table = choose_at_locks(fits, locks, fixed)
        for corner, rows in locks.items():
            for frequency, band, vctrl in rows:
                value = lock_bandwidth(fits[corner], frequency, band, vctrl, table[band])
                inside = BANDWIDTH_RANGE[0] <= value <= BANDWIDTH_RANGE[1]
                print(f"{corner} {frequency / 1e9:.1f} GHz: band {band}, vctrl {vctrl:.3f} V, "
                      f"code {table[band]}, G {model_fit.loop_gain(band, vctrl, table[band], fits[corner]):.3f}, "
                      f"{value / 1e6:.0f} MHz{'' if inside else '  outside 35 to 70 MHz'}")
        print("codes of bands 7 to 0: " + " ".join(str(table[band]) for band in range(7, -1, -1)))
        return 0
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
