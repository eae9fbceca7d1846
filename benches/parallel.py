"""Identical parallel transistors of a netlist as one instance with a multiplier.

The cells split a wide transistor into instances of one or two fins, so that a mismatch run
draws each fin on its own. Without draws the instances of one group carry the same current, and
one instance with m = N stamps the same matrix: the short line's delays at tt agreed to the
femtosecond with the split netlist, at half the run time, since the kit's transistor model is
evaluated once a group rather than once a fin. The mismatch bench's dies take a draw on every
instance. The jitter bench merges the line's cells alone: ngspice scales a device's noise by m as it
would add the instances' noise, and at ss every figure it prints agreed to four digits with the
split netlist at a little over half the run time.
"""

import re

DEVICE = re.compile(r"^[NnMm]\S*$")
MULTIPLIER = re.compile(r"^m=(\S+)$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\b", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
# name, drain, gate, source, bulk and model
FIELDS = 6


class ParallelError(Exception):
    """A netlist that cannot be merged."""


def joined(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ParallelError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def multiplier(words):
    """The instance's m and the rest of its words; a device line without m has m = 1."""
    found = [index for index, word in enumerate(words) if MULTIPLIER.match(word)]
    if len(found) > 1:
        raise ParallelError(f"{words[0]} sets m {len(found)} times")
    if not found:
        return 1, words
    text = MULTIPLIER.match(words[found[0]]).group(1)
    try:
        value = int(text)
    except ValueError:
        raise ParallelError(f"{words[0]} has m={text}, not a whole number") from None
    if value < 1:
        raise ParallelError(f"{words[0]} has m={value}")
    return value, words[:found[0]] + words[found[0] + 1:]


def merge(text, names=None):
    """The netlist with each group of devices on the same nodes, model and sizes as one
    instance, named as the group's first, with m = the group's total; all else unchanged.
    With names, only the subcircuits of those names are merged."""
    out, groups, order = [], {}, []
    kept = None if names is None else {name.lower() for name in names}
    merging = kept is None

    def flush():
        for key in order:
            name, count = groups[key]
            out.append(" ".join([name, *key]) + (f" m={count}" if count > 1 else ""))
        groups.clear()
        order.clear()

    inside = False
    for line in joined(text):
        words = line.split()
        if words and DEVICE.match(words[0]) and merging:
            if len(words) < FIELDS:
                raise ParallelError(f"device line with {len(words)} fields: {line.strip()}")
            count, words = multiplier(words)
            key = tuple(word.lower() for word in words[1:])
            if key in groups:
                groups[key][1] += count
            else:
                groups[key] = [words[0], count]
                order.append(key)
            continue
        if SUBCKT.match(line):
            if inside:
                raise ParallelError("a subcircuit opens inside another")
            flush()
            inside = True
            merging = kept is None or (len(words) > 1 and words[1].lower() in kept)
        elif ENDS.match(line):
            if not inside:
                raise ParallelError(".ends outside a subcircuit")
            flush()
            inside = False
            merging = kept is None
        out.append(line)
    if inside:
        raise ParallelError("the netlist ends inside a subcircuit")
    flush()
    return "\n".join(out) + "\n"


def count(text):
    """Device instances and the devices they stand for (the sum of m)."""
    instances = devices = 0
    for line in joined(text):
        words = line.split()
        if words and DEVICE.match(words[0]):
            instances += 1
            devices += multiplier(words)[0]
    return instances, devices
