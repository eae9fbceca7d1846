#!/usr/bin/env python3
"""Print the leaf cells that a block bench instantiates, comma-separated."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = sorted(path.stem for path in (ROOT / "circuits").glob("dactap_*.sp")
                if path.stem not in ("dactap_vcdl", "dactap_core"))

text = pathlib.Path(sys.argv[1]).read_text()
used = [leaf for leaf in LEAVES if re.search(rf"\b{leaf}\b", text)]
if not used:
    sys.exit(f"bench_cells: {sys.argv[1]} instantiates no leaf cell")
print(",".join(used))
