"""Tests of the short line deck against the whole line."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tools")]

import line  # noqa: E402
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


def short_deck():
    return line.line_deck(1e-9, ["0 0"] * 3, "0 0.35", {"vbn": 0.37, "vpb": 0.22}, 0.7)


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


# the settled start
def held(deck):
    """Node voltages that the deck's .ic lines hold, by node."""
    found = {}
    for text_line in deck.splitlines():
        if text_line.startswith(".ic v("):
            node, value = text_line[len(".ic v("):].split(")=")
            found[node] = float(value)
    return found


def test_every_cell_starts_quiescent_from_the_bias_point():
    print("reading the held nodes of the short line deck")
    deck = short_deck()
    nodes = held(deck)
    elements = [words[0].lower() for words in map(str.split, deck.splitlines())
                if words and words[-1] == "dactap_mcbl"]
    assert len(elements) == 7
    for element in elements:
        assert nodes[f"{element}.outb"] == pytest.approx(0.7)
        assert nodes[f"{element}.sa1"] == pytest.approx(0.7)
    for latch in ("xgc", "xgd", "xga", "xgb"):
        assert nodes[f"{latch}.kb"] == pytest.approx(0.7)
        assert f"{latch}.ph" not in nodes
    assert nodes["xin.lin_b"] == pytest.approx(0.7)
    assert nodes["xsa.d"] == pytest.approx(0.35)
    assert nodes["vbn"] == pytest.approx(0.37) and nodes["vpb"] == pytest.approx(0.22)
    # sources set their own nodes, and uic would start every device's internal nodes at zero
    assert not {"vdd", "en", "vctrl", "b0"} & set(nodes)
    assert " uic" not in deck
    lower = held(line.line_deck(1e-9, ["0 0"] * 3, "0 0.35", {"vbn": 0.38, "vpb": 0.19}, 0.665))
    assert lower["xe1.outb"] == pytest.approx(0.665) and lower["xsa.d"] == pytest.approx(0.3325)


def test_the_deck_keeps_only_the_nodes_it_reads():
    deck = short_deck().splitlines()
    saves = [text_line for text_line in deck if text_line.startswith("save ")]
    assert saves == ["save " + " ".join(line.LINE_WAVES)]
    assert deck.index(saves[0]) < next(index for index, text_line in enumerate(deck)
                                       if text_line.startswith("tran "))


class FakeRun:
    """Answers the bias deck with a printout and records the line deck without running it."""

    def __init__(self, printout, vdd=0.7):
        self.printout, self.vdd, self.decks = printout, vdd, {}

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


def test_sweep_spends_no_hold_on_settling():
    print("recording the deck of a three-point sweep")
    run = FakeRun(PRINTOUT)
    points = [(3, 0.25), (5, 0.45), (6, 0.15)]
    with pytest.raises(RuntimeError, match="recorded"):
        line.sweep(run, points)
    bias, _ = run.decks["line_bias"]
    deck, stop_time = run.decks["line"]
    assert "Vc vctrl 0 0.25000" in bias
    assert stop_time == pytest.approx(3 * line.HOLD)
    sources = {text_line.split()[0]: text_line for text_line in deck.splitlines()
               if text_line[:1] == "V"}
    assert sources["Vdd"] == "Vdd vdd 0 {vdd}"
    assert sources["Vc"].startswith("Vc vctrl 0 pwl(0.00000e+00 0.25000 1.25000e-09 0.25000 ")
    # band 3 first: bits 0 and 1 high from time zero, bit 2 low until band 5
    assert sources["Vb0"].startswith("Vb0 b0r 0 pwl(0.00000e+00 0.70000 ")
    assert sources["Vb1"].startswith("Vb1 b1r 0 pwl(0.00000e+00 0.70000 ")
    assert sources["Vb2"].startswith("Vb2 b2r 0 pwl(0.00000e+00 0.00000 ")
    assert held(deck)["xvtoi.pg"] == pytest.approx(0.23259204991)


def test_the_supply_step_starts_at_the_supply_level():
    run = FakeRun(PRINTOUT)
    with pytest.raises(RuntimeError, match="recorded"):
        line.sweep(run, [(2, 0.35)], (2, 0.35, 0.02))
    deck, stop_time = run.decks["line"]
    assert stop_time == pytest.approx((1 + line.SUPPLY_HOLDS) * line.HOLD)
    supply = next(text_line for text_line in deck.splitlines() if text_line.startswith("Vdd "))
    levels = [float(value) for value in supply[len("Vdd vdd 0 pwl("):-1].split()[1::2]]
    half = 1 + line.SUPPLY_HOLDS // 2
    assert levels[0] == pytest.approx(0.7)
    assert levels[2 * half - 1] == pytest.approx(0.7)
    assert levels[-1] == pytest.approx(0.72)


# delays of the holds
def edges_of(delays, stages=4):
    """Edges into and out of the line, one each period, at a known delay per hold."""
    first, last = [], []
    for hold, delay in enumerate(delays):
        for cycle in range(3):
            entering = hold * line.HOLD + cycle * line.PERIOD + 115e-12
            first.append(entering)
            last.append(entering + stages * delay)
    return np.array(first), np.array(last)


def test_hold_delays_give_each_hold_its_own_delay():
    print("delays from edges made at a known delay per hold")
    delays = [24.3e-12, 41.7e-12, 15.2e-12, 36.4e-12]
    first, last = edges_of(delays)
    assert line.hold_delays(first, last, 4, 4) == pytest.approx(delays, abs=1e-18)
    assert line.hold_delays(first, last, 4, 2) == pytest.approx(2 * np.array(delays), abs=1e-18)


def test_hold_delays_with_swapped_or_missing_edges_fail():
    delays = [24.3e-12, 41.7e-12]
    first, last = edges_of(delays)
    assert line.hold_delays(last, first, 2, 4) != pytest.approx(delays, rel=0.1)
    with pytest.raises(MeasureError):
        line.hold_delays(first, last[last < line.HOLD], 2, 4)
    with pytest.raises(MeasureError):
        line.hold_delays(first[first > line.HOLD], last, 2, 4)
