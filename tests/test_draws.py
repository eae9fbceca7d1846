"""Tests of the seeded threshold draws."""

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import draws  # noqa: E402
from draws import DrawError  # noqa: E402

LEAF = """\
* two inverters
.subckt pair a y vdd vss
Nn1 m a vss vss nmos_lvt l=20n nfin=2
Np1 m a vdd vdd pmos_lvt l=20n
+ nfin=2
* second
Nn2 y m vss vss nmos_lvt l=20n nfin=4
Np2 y m vdd vdd pmos_lvt l=20n nfin=4
Cw m vss 1f
.ends pair
.subckt top in out vdd vss
* chain of two
X1 in mid vdd vss pair
X2 mid out vdd vss pair
.ends top
"""


def delvt(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# netlist reading
def test_subcircuits_read_ports_and_join_continuations():
    library = draws.subcircuits(LEAF)
    assert library["pair"][0] == ["a", "y", "vdd", "vss"]
    body = library["pair"][1]
    assert any(line.startswith("Np1") and line.endswith("nfin=2") for line in body)
    assert sum(draws.is_device(line) for line in body) == 4


@pytest.mark.parametrize("text", [".subckt a x\nN1 x x 0 0 nmos_lvt\n",
                                  ".ends\n",
                                  ".subckt a x\n.subckt b y\n.ends\n.ends\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(DrawError):
        draws.subcircuits(text)


# drawn copies
def test_every_device_takes_one_draw_and_passives_none():
    ports, body = draws.subcircuits(LEAF)["pair"]
    name, text, values = draws.drawn_copy("pair", ports, body, 3, "Xa")
    assert name == "pair__xa"
    assert text.startswith(".subckt pair__xa a y vdd vss\n")
    assert len(values) == 4 and delvt(text) == pytest.approx(values, abs=1e-6)
    assert "delvtrand" not in next(line for line in text.splitlines() if line.startswith("Cw"))


def test_draws_repeat_by_seed_and_instance_and_differ_otherwise():
    ports, body = draws.subcircuits(LEAF)["pair"]
    first = draws.drawn_copy("pair", ports, body, 3, "Xa")[2]
    assert draws.drawn_copy("pair", ports, body, 3, "XA")[2] == first
    assert draws.drawn_copy("pair", ports, body, 4, "Xa")[2] != first
    assert draws.drawn_copy("pair", ports, body, 3, "Xb")[2] != first


def test_spread_is_sigma():
    ports, body = draws.subcircuits(LEAF)["pair"]
    values = np.concatenate([draws.drawn_copy("pair", ports, body, 7, f"X{index}")[2]
                             for index in range(1000)])
    # 4,000 draws hold the spread within 5%, so a factor of 2 or a spread in mV would show
    assert np.std(values) == pytest.approx(draws.SIGMA, rel=0.05)
    assert abs(np.mean(values)) < 0.1 * draws.SIGMA


def test_a_leaf_with_instances_or_an_earlier_draw_fails():
    ports, body = draws.subcircuits(LEAF)["top"]
    with pytest.raises(DrawError):
        draws.drawn_copy("top", ports, body, 1, "Xt")
    with pytest.raises(DrawError):
        draws.drawn_copy("pair", ["a"], ["N1 a a 0 0 nmos_lvt delvtrand=0.01"], 1, "Xc")


# instances and parents
def test_drawer_draws_only_its_cells_and_reuses_a_copy():
    drawer = draws.Drawer(LEAF, 5, ["pair"])
    line = drawer.instance("Xa", ["i", "o", "vdd", "0"], "pair")
    assert line == "Xa i o vdd 0 pair__xa"
    assert drawer.instance("Xa", ["i", "o", "vdd", "0"], "pair") == line
    assert drawer.count() == 4 and drawer.definitions().count(".subckt") == 1
    plain = draws.Drawer(LEAF, 5, [])
    assert plain.instance("Xa", ["i", "o", "vdd", "0"], "pair") == "Xa i o vdd 0 pair"
    assert plain.definitions() == "" and plain.count() == 0
    nominal = draws.Drawer(LEAF, None, ["pair"])
    assert nominal.instance("Xa", ["i", "o", "vdd", "0"], "pair").endswith(" pair")


def test_drawer_rejects_wrong_ports_and_unknown_cells():
    drawer = draws.Drawer(LEAF, 1, ["pair"])
    with pytest.raises(DrawError):
        drawer.instance("Xa", ["i", "o"], "pair")
    with pytest.raises(DrawError):
        drawer.instance("Xa", ["i"], "nothing")
    with pytest.raises(DrawError):
        draws.Drawer(LEAF, 1, ["nothing"])


def test_expand_maps_ports_and_prefixes_inner_nets():
    drawer = draws.Drawer(LEAF, 2, ["pair"])
    lines = drawer.expand("top", {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"}, "u_")
    assert lines == ["u_X1 a u_mid vdd 0 pair__u_x1", "u_X2 u_mid b vdd 0 pair__u_x2"]
    assert set(drawer.draws()) == {"u_X1", "u_X2"}
    with pytest.raises(DrawError):
        drawer.expand("top", {"in": "a"})
    with pytest.raises(DrawError):
        drawer.expand("pair", {"a": "a", "y": "y", "vdd": "vdd", "vss": "0"})


# merged groups of identical parallel fins
SPLIT = """\
.subckt split a y vdd vss
Nn1 y a vss vss nmos_lvt l=20n nfin=1
Nn2 y a vss vss nmos_lvt l=20n nfin=1
Np1 y a vdd vdd pmos_lvt l=20n nfin=1
Nn3 y a vss vss nmos_lvt l=20n nfin=1
Nn4 y a vss vss nmos_lvt l=20n nfin=2
.ends split
"""


def test_merged_group_takes_the_mean_of_its_draws():
    ports, body = draws.subcircuits(SPLIT)["split"]
    _, split_text, split_values = draws.drawn_copy("split", ports, body, 7, "Xs")
    _, text, values = draws.drawn_copy("split", ports, body, 7, "Xs", merged=True)
    assert values == split_values
    devices = [line for line in text.splitlines() if draws.is_device(line)]
    assert len(devices) == 3
    assert devices[0].startswith("Nn1 y a vss vss nmos_lvt l=20n nfin=1 m=3 ")
    group = np.mean([values[0], values[1], values[3]])
    assert delvt(devices[0])[0] == pytest.approx(group, abs=1e-6)
    assert delvt(devices[1])[0] == pytest.approx(values[2], abs=1e-6)
    # another size stays apart
    assert " m=" not in devices[2] and delvt(devices[2])[0] == pytest.approx(values[4], abs=1e-6)
    # the unmerged copy keeps one line a device, each with its own draw
    assert delvt(split_text) == pytest.approx(split_values, abs=1e-6)


def test_merged_group_order_does_not_matter():
    ports, body = draws.subcircuits(SPLIT)["split"]
    swapped = [body[1], body[0], *body[2:]]
    _, first, _ = draws.drawn_copy("split", ports, body, 7, "Xs", merged=True)
    _, second, _ = draws.drawn_copy("split", ports, swapped, 7, "Xs", merged=True)
    assert delvt(first)[0] == pytest.approx(delvt(second)[0], abs=1e-6)


def test_a_device_with_its_own_multiplier_fails():
    text = ".subckt a y vss\nN1 y y vss vss nmos_lvt l=20n nfin=1 m=2\n.ends a\n"
    ports, body = draws.subcircuits(text)["a"]
    with pytest.raises(DrawError):
        draws.drawn_copy("a", ports, body, 1, "Xa", merged=True)


def test_drawer_merges_only_the_cells_it_is_given():
    text = SPLIT + SPLIT.replace("split", "other")
    drawer = draws.Drawer(text, 5, ["split", "other"], merged=["split"])
    drawer.instance("Xa", ["a", "y", "vdd", "vss"], "split")
    drawer.instance("Xb", ["a", "y", "vdd", "vss"], "other")
    merged, split = (drawer.copies[name][1] for name in ("Xa", "Xb"))
    assert sum(draws.is_device(line) for line in merged.splitlines()) == 3
    assert sum(draws.is_device(line) for line in split.splitlines()) == 5
    assert drawer.count() == 10
