"""Readers for what ngspice writes: wrdata tables and echoed figures."""

import math
import pathlib
import re

import numpy as np


class SpiceDataError(Exception):
    """A simulator output that is missing, cut short or unreadable."""


def read_wrdata(path, names):
    """Read a table from `wrdata path v1 v2 ...` into {name: (time, value)}.

    ngspice writes a time column before each vector. Every row must hold
    2 * len(names) numbers, and every time column must be the same.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise SpiceDataError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise SpiceDataError(f"{path.name}:{number}: not a row of numbers") from None
        if len(row) != 2 * len(names):
            raise SpiceDataError(
                f"{path.name}:{number}: {len(row)} columns, expected {2 * len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise SpiceDataError(f"{path.name}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SpiceDataError(f"{path.name}: NaN or infinity in the table")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise SpiceDataError(f"{path.name}: time columns differ")
    return {name: (time, table[:, 2 * index + 1]) for index, name in enumerate(names)}


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Pick `name = number` lines out of a log; every name must appear once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SpiceDataError(f"figure {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise SpiceDataError(f"figure {match.group(1)} is not a number") from None
            if not math.isfinite(value):
                raise SpiceDataError(f"figure {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceDataError("figures missing from the log: " + ", ".join(missing))
    return found


def read_node_voltages(text, pattern, required):
    """Node voltages from the `print all` of an operating point, those whose names pattern
    matches in full; every name in required must be among them."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not re.fullmatch(pattern, words[0]):
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise SpiceDataError(f"node {words[0]} reads {words[2]}, not a number") from None
        if not math.isfinite(value):
            raise SpiceDataError(f"node {words[0]} is not finite")
        found[words[0]] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise SpiceDataError("the operating point printed no " + ", ".join(missing))
    return found


class Steppings:
    """What the operating point searches of one log went through: the steppings started, and
    the hazards among them, each as a line to report."""

    def __init__(self, started, hazards):
        self.started, self.hazards = started, hazards


def read_steppings(text, stepped_singular=False):
    """The gmin and source steppings of a log; fail on one that the log does not complete.

    A stepping that completes is fine. With stepped_singular, a singular matrix inside a gmin
    stepping is a hazard where that stepping, or a later one for the same point, completes,
    and so is a gmin stepping that fails where a later stepping completes the same point, and
    a singular matrix of Newton's own iterations where a stepping after it completes the point.
    A singular matrix with no stepping completed after it, a stepping that fails with none
    completed after it, and a log that ends inside a stepping all fail.
    """
    started, hazards = 0, []
    kind, singular, failed, direct = None, [], None, []
    for line in text.splitlines():
        lower = line.lower()
        if "stepping" in lower and "starting" in lower:
            kind = "gmin" if "gmin" in lower else "source"
            started += 1
        elif "stepping completed" in lower:
            if kind is None:
                raise SpiceDataError("ngspice completed a stepping it never started")
            hazards += [f"{kind} stepping passed '{matrix}' and completed" for matrix in singular]
            hazards += [f"'{matrix}' before a {kind} stepping that completed" for matrix in direct]
            direct = []
            if failed is not None:
                hazards.append(f"'{failed}', then {kind} stepping completed")
            kind, singular, failed = None, [], None
        elif "stepping failed" in lower:
            # the singular matrix stays with the point until a later stepping completes it
            this = line.strip() if not singular else f"{singular[0]}, {line.strip()}"
            failed = this if failed is None else f"{failed}; {this}"
            kind, singular = None, []
        if "singular matrix" in lower:
            if not stepped_singular or kind == "source":
                raise SpiceDataError("ngspice reported: " + line.strip())
            (singular if kind == "gmin" else direct).append(line.strip())
    if kind is not None:
        raise SpiceDataError(f"the log ends inside a {kind} stepping")
    if direct:
        raise SpiceDataError(f"ngspice reported: {direct[0]}, and no stepping completed after it")
    if failed is not None:
        raise SpiceDataError(f"ngspice reported: {failed}, and no later stepping completed")
    return Steppings(started, hazards)


def check_log(text, stop_time, stepped_singular=False):
    """Fail on an ngspice error, an operating point search that did not complete, or a
    transient that ended before stop_time; the steppings of the log (read_steppings)."""
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("error") or " error:" in lower or "aborted" in lower:
            raise SpiceDataError("ngspice reported: " + line.strip())
        if "timestep too small" in lower:
            raise SpiceDataError("ngspice reported: " + line.strip())
    steppings = read_steppings(text, stepped_singular)
    if stop_time is not None:
        reached = re.findall(r"^reached\s*=\s*(\S+)", text, re.MULTILINE)
        if not reached:
            raise SpiceDataError("the log does not say how far the transient ran")
        # echo prints five significant digits
        if float(reached[-1]) < stop_time * (1 - 1e-4):
            raise SpiceDataError(f"the transient stopped at {reached[-1]} s, before {stop_time} s")
    return steppings
