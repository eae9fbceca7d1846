"""Tests of the merge of identical parallel transistors."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import parallel  # noqa: E402
from parallel import ParallelError  # noqa: E402

CELL = """\
* a stage split into fins
.subckt stage in out vb vdd vss
Nn1 out in vss vss nmos_lvt l=20n nfin=1
Nn2 out in vss vss nmos_lvt l=20n nfin=1
Nn3 out in vss vss nmos_lvt l=20n nfin=1
Np1 out vb s1 vdd pmos_lvt l=20n nfin=2
Np2 out vb s2 vdd pmos_lvt l=20n nfin=2
Rs1 vdd s1 6k
Rs2 vdd s2 6k
Nk1 out in vss vss nmos_lvt l=20n
+ nfin=2
Nk2 out in vss vss nmos_lvt l=20n nfin=2 m=3
.ends stage
.subckt other in out vdd vss
Nn1 out in vss vss nmos_lvt l=20n nfin=1
.ends other
"""


def device_lines(text):
    return sorted(line for line in text.splitlines() if line[:1] in "Nn")


def test_merges_only_identical_groups():
    merged = parallel.merge(CELL)
    assert device_lines(merged) == sorted([
        "Nn1 out in vss vss nmos_lvt l=20n nfin=1 m=3",
        "Np1 out vb s1 vdd pmos_lvt l=20n nfin=2",
        "Np2 out vb s2 vdd pmos_lvt l=20n nfin=2",
        "Nk1 out in vss vss nmos_lvt l=20n nfin=2 m=4",
        "Nn1 out in vss vss nmos_lvt l=20n nfin=1",
    ])
    # the resistors and the second cell are kept, each group in its own cell
    assert "Rs1 vdd s1 6k" in merged and "Rs2 vdd s2 6k" in merged
    stage, other = merged.split(".ends stage")
    assert "m=3" in stage and "m=" not in other


def test_keeps_the_device_total():
    assert parallel.count(CELL) == (8, 10)
    assert parallel.count(parallel.merge(CELL)) == (5, 10)


def test_groups_differ_by_any_node_or_size():
    text = (".subckt c a b vdd vss\n"
            "N1 b a vss vss nmos_lvt l=20n nfin=1\n"
            "N2 a b vss vss nmos_lvt l=20n nfin=1\n"
            "N3 b a vss vss nmos_lvt l=20n nfin=2\n"
            "N4 b a vss vss pmos_lvt l=20n nfin=1\n"
            ".ends c\n")
    assert parallel.count(parallel.merge(text)) == (4, 4)


def test_project_cells_keep_their_totals():
    cells = "\n".join((ROOT / "circuits" / f"{name}.sp").read_text()
                      for name in ("dactap_mcbl", "dactap_vtoi", "dactap_cp"))
    instances, devices = parallel.count(cells)
    merged_instances, merged_devices = parallel.count(parallel.merge(cells))
    assert merged_devices == devices
    assert merged_instances < instances


@pytest.mark.parametrize("text", [
    "+ nfin=1\n",
    ".subckt a x\nN1 x x vss\n.ends a\n",
    ".subckt a x\nN1 x x vss vss nmos_lvt m=2 m=3\n.ends a\n",
    ".subckt a x\nN1 x x vss vss nmos_lvt m=two\n.ends a\n",
    ".subckt a x\nN1 x x vss vss nmos_lvt m=0\n.ends a\n",
    ".subckt a x\nN1 x x vss vss nmos_lvt\n",
    ".ends a\n",
    ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(ParallelError):
        parallel.merge(text)


def test_merges_only_the_named_cells():
    text = CELL.replace(".subckt other in out vdd vss\n", ".subckt other in out vdd vss\n"
                        "Nn0 out in vss vss nmos_lvt l=20n nfin=1\n")
    assert parallel.count(text) == (9, 11)
    only_other = parallel.merge(text, ["OTHER"])
    stage, other = only_other.split(".ends stage")
    assert stage.count("\nNn") == 3 and "Nk2 out in vss vss nmos_lvt l=20n nfin=2 m=3" in stage
    assert "Nn0 out in vss vss nmos_lvt l=20n nfin=1 m=2" in other
    assert parallel.count(only_other) == (8, 11)
    assert parallel.count(parallel.merge(text, ["stage"])) == (6, 11)
    assert parallel.count(parallel.merge(text, ["nothing"])) == (9, 11)
