"""Tests of the short line deck against the whole line."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tools")]

import line  # noqa: E402
import runs  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicedata import SpiceDataError  # noqa: E402

PORTS = {"dactap_mcbl": ["in", "out", "vpb", "b0", "b1", "b2", "vdd", "vss"],
         "dactap_phgen": ["set", "rst", "ph", "vdd", "vss"]}
INPUTS = {"dactap_mcbl": ("in",), "dactap_phgen": ("set", "rst")}
TAPS = ("t0", "t2", "t4")


def tap_loads(text):
    """Inputs that each tap drives, as sorted (cell, port) pairs."""
    loads = {tap: [] for tap in TAPS}
    for text_line in text.splitlines():
        words = text_line.split()
        if not words or words[0][:1].upper() != "X" or words[-1] not in PORTS:
            continue
        cell = words[-1]
        for port, node in zip(PORTS[cell], words[1:-1]):
            if node in loads and port in INPUTS[cell]:
                loads[node].append((cell, port))
    return {tap: sorted(found) for tap, found in loads.items()}


def short_deck(vctrl=0.35, bands=(2, 5), vdd=0.7, supply_step=0.0):
    start_state = {"vbn": 0.37, "vpb": 0.22, "xvtoi.pg": 0.23}
    deck, _ = line.column_deck(line.DECK.read_text(), vctrl, bands, start_state, vdd,
                               supply_step)
    return deck


def test_whole_line_taps_are_read():
    print("reading the taps of the whole line")
    whole = tap_loads((ROOT / "circuits" / "dactap_vcdl.sp").read_text())
    expected = [("dactap_mcbl", "in"), ("dactap_phgen", "rst"), ("dactap_phgen", "set")]
    assert whole == {tap: expected for tap in TAPS}


def test_short_line_taps_carry_the_whole_line_loads():
    print("comparing the short line's taps with the whole line's")
    whole = tap_loads((ROOT / "circuits" / "dactap_vcdl.sp").read_text())
    assert tap_loads(short_deck()) == whole


def test_tap_zero_without_its_pair_is_caught():
    print("dropping the pair on tap 0")
    whole = tap_loads((ROOT / "circuits" / "dactap_vcdl.sp").read_text())
    cut = "\n".join(text_line for text_line in short_deck().splitlines()
                    if not text_line.startswith(("Xgc", "Xgd")))
    loads = tap_loads(cut)
    assert loads["t0"] == [("dactap_mcbl", "in")]
    assert loads != whole


# sweep points and their split
def test_the_shape_band_takes_the_fine_grid_and_the_rest_the_coarse_one():
    print("points of the characterisation")
    points = line.sweep_points(0.7)
    for band in range(8):
        values = [vctrl for found, vctrl in points if found == band]
        expected = line.shape_grid(0.7) if band == line.SHAPE_BAND else line.grid(0.7)
        assert values == pytest.approx(list(expected))
    assert line.shape_grid(0.7)[::2] == pytest.approx(line.grid(0.7))
    # the model bench runs this sweep about ten times in CI: at most 10% more holds than
    # eight bands at five points
    assert len(points) <= 1.1 * 8 * 5


def test_split_delays_puts_each_hold_in_its_place():
    print("splitting delays made from their own band and vctrl")
    points = line.sweep_points(0.665)
    delays = np.array([100 * band + vctrl for band, vctrl in points])
    table, shape = line.split_delays(0.665, delays)
    grid = line.grid(0.665)
    assert table == pytest.approx(np.array([100 * band + grid for band in range(8)]))
    assert shape == pytest.approx(100 * line.SHAPE_BAND + line.shape_grid(0.665))


def test_split_delays_of_a_short_sweep_fails():
    delays = np.ones(len(line.sweep_points(0.7)) - 1)
    with pytest.raises(MeasureError):
        line.split_delays(0.7, delays)
    with pytest.raises(MeasureError):
        line.split_delays(0.7, np.ones((4, 11)))


# the deck and its settled start
def held(deck):
    """Levels that the deck's .ic lines hold, by node, as written."""
    found = {}
    for text_line in deck.splitlines():
        if text_line.startswith(".ic v("):
            node, value = text_line[len(".ic v("):].split(")=")
            found[node] = value
    return found


def parameters(deck):
    """Values of the deck's .param line."""
    text_line = next(text_line for text_line in deck.splitlines()
                     if text_line.startswith(".param "))
    return {name: float(value) for name, value in
            (word.split("=") for word in text_line.split()[1:])}


def source(deck, name):
    return next(text_line for text_line in deck.splitlines()
                if text_line.startswith(name + " "))


def pwl_points(text_line):
    values = [float(value) for value in text_line[text_line.index("pwl(") + 4:-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_every_cell_starts_quiescent_from_the_bias_point():
    print("reading the held nodes of the short line deck")
    deck = short_deck()
    nodes = held(deck)
    elements = [words[0].lower() for words in map(str.split, deck.splitlines())
                if words and words[-1] == "dactap_mcbl"]
    assert len(elements) == 7
    for element in elements:
        assert nodes[f"{element}.outb"] == "{vdd}"
        assert nodes[f"{element}.sa1"] == "{vdd}"
    for latch in ("xgc", "xgd", "xga", "xgb"):
        assert nodes[f"{latch}.kb"] == "{vdd}"
        assert f"{latch}.ph" not in nodes
    assert nodes["xin.lin_b"] == "{vdd}"
    assert nodes["xsa.d"] == "{vdd/2}"
    # the run's own bias point replaces every bias node that the deck holds
    bias = {node: value for node, value in nodes.items() if line.BIAS_HOLD.match(
        f".ic v({node})={value}")}
    assert bias == {"vbn": "0.370000", "vpb": "0.220000", "xvtoi.pg": "0.230000"}
    # sources set their own nodes, and uic would start every device's internal nodes at zero
    assert not {"vdd", "en", "vctrl", "b0"} & set(nodes)
    assert "uic" not in source(deck, ".tran")


def test_the_deck_carries_the_bench_head_and_reads_only_its_nodes():
    deck = short_deck().splitlines()
    head = deck.index(".include header.spice")
    assert "\n".join(deck[head:head + 4]) == runs.DECK_HEAD.strip()
    saves = [text_line for text_line in deck if text_line.startswith("save ")]
    assert saves == ["save " + " ".join(line.LINE_WAVES)]
    assert deck.index(saves[0]) < deck.index("run")
    tran = next(text_line for text_line in deck if text_line.startswith(".tran ")).split()
    assert tran[2:] == ["{stop}", "0", f"{runs.MAX_STEP * 1e12:.0f}p"]
    wrdata = next(text_line for text_line in deck if text_line.startswith("wrdata "))
    assert wrdata.split()[2:] == [f"v({name})" for name in line.LINE_WAVES]


def test_a_column_sets_vctrl_stop_and_each_band_in_its_slot():
    print("band bits of a three-band column")
    deck = short_deck(0.2625, (3, 4, 6), 0.665)
    values = parameters(deck)
    stop = 3 * line.SLOT + line.SWITCH
    assert values == pytest.approx({"vctrl": 0.2625, "stop": stop, "step_at": stop, "step": 0},
                                   rel=1e-5)
    # the middle of each slot carries its band, and the bits move only at the slot edges
    middles = np.arange(3) * line.SLOT + line.SWITCH + line.PERIOD
    for bit in range(3):
        time, level = pwl_points(source(deck, f"Vb{bit}"))
        assert np.interp(middles, time, level) == pytest.approx(
            [0.665 * ((band >> bit) & 1) for band in (3, 4, 6)])
        assert np.interp([line.SLOT + line.SWITCH - 1e-12, 2 * line.SLOT + line.SWITCH - 1e-12],
                         time, level) == pytest.approx([0.665 * (3 >> bit & 1),
                                                        0.665 * (4 >> bit & 1)])
        assert time[-1] == pytest.approx(stop, rel=1e-5)


def test_the_supply_step_follows_the_last_band():
    values = parameters(short_deck(0.35, (2,), 0.7, 0.02))
    assert values["step_at"] == pytest.approx(line.SLOT + line.SWITCH, rel=1e-5)
    assert values["stop"] == pytest.approx(line.SLOT + line.SWITCH
                                           + line.SUPPLY_PERIODS * line.PERIOD, rel=1e-5)
    assert values["step"] == pytest.approx(0.02)
    windows = line.slot_windows(1, 0.02)
    assert windows[-1] == pytest.approx((values["step_at"], values["stop"]), rel=1e-5)


def test_a_deck_without_its_parameter_or_band_source_fails():
    template = line.DECK.read_text()
    state = {"vbn": 0.37, "vpb": 0.22}
    with pytest.raises(MeasureError):
        line.column_deck(template.replace(" step_at=", " start_at="), 0.35, [2], state, 0.7)
    with pytest.raises(MeasureError):
        line.column_deck(template.replace("Vb1 b1r 0 pwl(", "Vb1 b1r 0 dc("), 0.35, [2],
                         state, 0.7)
    unheld = "\n".join(text_line for text_line in template.splitlines()
                       if not line.BIAS_HOLD.match(text_line))
    with pytest.raises(MeasureError):
        line.column_deck(unheld, 0.35, [2], state, 0.7)


def test_columns_group_points_by_vctrl_in_order():
    points = [(0, 0.15), (0, 0.25), (1, 0.15), (4, 0.2), (1, 0.25), (4, 0.15)]
    assert line.columns(points) == [(0.15, [0, 1, 4]), (0.25, [0, 1]), (0.2, [4])]
    with pytest.raises(MeasureError):
        line.columns(points + [(1, 0.15)])


class FakeRun:
    """Answers the bias deck with a printout and records the line deck without running it."""

    def __init__(self, printout, vdd=0.7, folder=None):
        self.printout, self.vdd, self.decks = printout, vdd, {}
        self.folder = folder

    def log(self, message):
        print(message)

    def simulate(self, name, deck, stop_time):
        self.decks[name] = (deck, stop_time)
        if name == "line_bias":
            return self.printout
        raise RuntimeError("line deck recorded")


PRINTOUT = """vbn = 3.6993716368e-01
vpb = 2.2361165988e-01
vdd = 7.0000000000e-01
vdd#branch = -7.006165317e-04
xvtoi.pg = 2.3259204991e-01
n.xbias.nbeta1#di = 1.0470281987e-01
xbias.vpg = 2.8575372700e-01
"""


def test_bias_point_reads_bias_and_vtoi_nodes_only():
    print("reading a bias point printout")
    state = line.bias_point(FakeRun(PRINTOUT), 0.15)
    assert state == {"vbn": pytest.approx(0.36993716368), "vpb": pytest.approx(0.22361165988),
                     "xvtoi.pg": pytest.approx(0.23259204991),
                     "xbias.vpg": pytest.approx(0.285753727)}
    deck = FakeRun(PRINTOUT)
    line.bias_point(deck, 0.3325)
    assert "Vc vctrl 0 0.33250" in deck.decks["line_bias"][0]


def test_bias_point_without_vpb_or_with_a_garbled_value_fails():
    with pytest.raises(SpiceDataError):
        line.bias_point(FakeRun(PRINTOUT.replace("vpb =", "vpx =")), 0.15)
    with pytest.raises(SpiceDataError):
        line.bias_point(FakeRun(PRINTOUT.replace("2.3259204991e-01", "2.32x")), 0.15)
    with pytest.raises(SpiceDataError):
        line.bias_point(FakeRun(PRINTOUT.replace("2.3259204991e-01", "nan")), 0.15)


def test_sweep_starts_each_vctrl_from_its_own_bias_point(tmp_path):
    print("recording the first deck of a three-point sweep")
    run = FakeRun(PRINTOUT, folder=tmp_path)
    points = [(3, 0.25), (5, 0.45), (6, 0.25)]
    with pytest.raises(RuntimeError, match="recorded"):
        line.sweep(run, points)
    bias, _ = run.decks["line_bias"]
    deck, stop_time = run.decks["line"]
    assert "Vc vctrl 0 0.25000" in bias
    assert stop_time == pytest.approx(2 * line.SLOT + line.SWITCH)
    assert parameters(deck)["vctrl"] == pytest.approx(0.25)
    assert source(deck, "Vc") == "Vc vctrl 0 {vctrl}"
    assert source(deck, "Vdd").startswith("Vdd vdd 0 pwl(0 {vdd} ")
    # band 3 first: bits 0 and 1 high from time zero, bit 2 low until band 6
    for bit, level in enumerate((0.7, 0.7, 0)):
        assert pwl_points(source(deck, f"Vb{bit}"))[1][0] == pytest.approx(level)
    assert pwl_points(source(deck, "Vb2"))[1][-1] == pytest.approx(0.7)
    assert held(deck)["xvtoi.pg"] == "0.232592"


# delays of the slots
def edges_of(delays, stages=4, periods=line.BAND_PERIODS):
    """Edges into and out of the line, one each period, at a known delay per slot."""
    first, last = [], []
    for slot, delay in enumerate(delays):
        for cycle in range(periods):
            entering = slot * periods * line.PERIOD + cycle * line.PERIOD + 115e-12
            first.append(entering)
            last.append(entering + stages * delay)
    return np.array(first), np.array(last)


def test_slot_delays_give_each_slot_its_own_delay():
    print("delays from edges made at a known delay per slot")
    delays = [24.3e-12, 61.7e-12, 15.2e-12, 36.4e-12]
    first, last = edges_of(delays)
    windows = line.slot_windows(4)
    assert line.slot_delays(first, last, windows, 4) == pytest.approx(delays, abs=1e-18)
    assert line.slot_delays(first, last, windows, 2) == pytest.approx(2 * np.array(delays),
                                                                      abs=1e-18)


def test_slot_delays_read_the_second_edge_of_a_slot():
    first, last = edges_of([30e-12, 30e-12])
    # the first edge of each slot runs slow, as it does after a band change
    last[0::2] += 4 * 0.2e-12
    assert line.slot_delays(first, last, line.slot_windows(2), 4) == pytest.approx(
        [30e-12, 30e-12], abs=1e-18)


def test_slot_delays_with_swapped_or_missing_edges_fail():
    delays = [24.3e-12, 41.7e-12]
    first, last = edges_of(delays)
    windows = line.slot_windows(2)
    assert line.slot_delays(last, first, windows, 4) != pytest.approx(delays, rel=0.1)
    with pytest.raises(MeasureError):
        line.slot_delays(first, last[last < line.SLOT], windows, 4)
    with pytest.raises(MeasureError):
        line.slot_delays(first[first > line.SLOT + line.SWITCH], last, windows, 4)
