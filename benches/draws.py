"""Seeded threshold draws on every device instance of a netlist."""

import re
import zlib

import numpy as np

# The spread of every device instance's threshold (delvtrand, volts). A transistor split into
# N instances gets N draws, as its fins would.
SIGMA = 0.020

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class DrawError(Exception):
    """A netlist that cannot take draws."""


def joined_lines(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and body lines of every subcircuit in a netlist, by name."""
    found = {}
    current = None
    for line in joined_lines(text):
        match = SUBCKT.match(line)
        if match:
            if current is not None:
                raise DrawError(f"subcircuit {match.group(1)} opens inside {current}")
            current = match.group(1).lower()
            found[current] = (match.group(2).split(), [])
        elif ENDS.match(line):
            if current is None:
                raise DrawError(".ends with no subcircuit open")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise DrawError(f"subcircuit {current} is never closed")
    return found


def is_device(line):
    return line[:1] in ("N", "n")


def instance_stream(seed, instance):
    """A generator of its own for each instance, so that which instances take draws in a deck
    does not move the draws of the others."""
    return np.random.default_rng([seed, zlib.crc32(instance.lower().encode())])


def drawn_copy(name, ports, body, seed, instance, sigma=SIGMA, merged=False):
    """Text of a copy of one subcircuit with a threshold draw on each device, and the draws.

    With merged, each group of devices on the same nodes, model and sizes runs as one instance
    with m = the group's size and the mean of the group's draws. The draws are taken in the same
    order either way, so a merged die is the same die.
    """
    if any(line[:1] in ("X", "x") for line in body):
        raise DrawError(f"{name} instances subcircuits; only leaves take draws")
    stream = instance_stream(seed, instance)
    copy_name = f"{name}__{instance.lower()}"
    out = [f".subckt {copy_name} {' '.join(ports)}"]
    draws, groups = [], {}
    for line in body:
        if is_device(line):
            if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
                raise DrawError(f"{name}: a device already sets delvtrand: {line}")
            if re.search(r"\bm\s*=", line, re.IGNORECASE):
                raise DrawError(f"{name}: a device sets m: {line}")
            draw = float(stream.normal(0.0, sigma))
            draws.append(draw)
            words = line.split()
            key = tuple(word.lower() for word in words[1:]) if merged else len(out)
            if key in groups:
                groups[key][1].append(draw)
                continue
            groups[key] = [len(out), [draw]]
            out.append(words)
            continue
        out.append(line)
    if not draws:
        raise DrawError(f"{name} holds no device to draw on")
    for place, group in groups.values():
        size = f" m={len(group)}" if len(group) > 1 else ""
        out[place] = f"{' '.join(out[place])}{size} delvtrand={np.mean(group):.6f}"
    out.append(f".ends {copy_name}")
    return copy_name, "\n".join(out) + "\n", draws


class Drawer:
    """Instances of leaf subcircuits, drawn for one seed when their cell is in `cells`; the
    copies of cells in `merged` run each group of identical parallel fins as one instance.

    An instance name met again reuses its copy, so two decks of one seed share their draws.
    """

    def __init__(self, netlist, seed, cells, sigma=SIGMA, merged=()):
        self.library = subcircuits(netlist)
        self.merged = {cell.lower() for cell in merged}
        self.seed = seed
        self.cells = {cell.lower() for cell in cells}
        unknown = self.cells - set(self.library)
        if unknown:
            raise DrawError("no subcircuit " + ", ".join(sorted(unknown)))
        self.sigma = sigma
        self.copies = {}

    def instance(self, name, nodes, cell):
        """One instance line; its cell is a drawn copy when the cell takes draws."""
        cell = cell.lower()
        if cell not in self.library:
            raise DrawError(f"no subcircuit {cell}")
        ports = self.library[cell][0]
        if len(nodes) != len(ports):
            raise DrawError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        if cell in self.cells and self.seed is not None:
            if name not in self.copies:
                self.copies[name] = drawn_copy(cell, ports, self.library[cell][1], self.seed,
                                               name, self.sigma, cell in self.merged)
            cell = self.copies[name][0]
        return f"{name} {' '.join(nodes)} {cell}"

    def expand(self, parent, mapping, prefix=""):
        """Instance lines of a parent's children, its ports renamed by mapping.

        Internal nets of the parent keep their names with the prefix added.
        """
        if parent.lower() not in self.library:
            raise DrawError(f"no subcircuit {parent}")
        ports, body = self.library[parent.lower()]
        missing = [port for port in ports if port not in mapping]
        if missing:
            raise DrawError(f"{parent}: no net for " + ", ".join(missing))
        lines = []
        for line in body:
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line[:1] not in ("X", "x"):
                raise DrawError(f"{parent} holds more than instances: {line}")
            words = line.split()
            nodes = [mapping.get(node, prefix + node) for node in words[1:-1]]
            lines.append(self.instance(prefix + words[0], nodes, words[-1]))
        return lines

    def definitions(self):
        return "".join(text for _, text, _ in self.copies.values())

    def draws(self):
        """The draws of every drawn instance, by instance name."""
        return {name: values for name, (_, _, values) in self.copies.items()}

    def count(self):
        return sum(len(values) for _, _, values in self.copies.values())
