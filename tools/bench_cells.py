#!/usr/bin/env python3
"""Print the leaf cells that a block bench instantiates, comma-separated."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENTS = ("dactap_vcdl", "dactap_core")


def used_leaves(text, leaves=None):
    """Leaf cells named in a deck's text, in the order of the leaf list."""
    if leaves is None:
        leaves = sorted(path.stem for path in (ROOT / "circuits").glob("dactap_*.sp")
                        if path.stem not in PARENTS)
    return [leaf for leaf in leaves if re.search(rf"\b{leaf}\b", text)]


def main():
    used = used_leaves(pathlib.Path(sys.argv[1]).read_text())
    if not used:
        sys.exit(f"bench_cells: {sys.argv[1]} instantiates no leaf cell")
    print(",".join(used))


if __name__ == "__main__":
    main()
