"""Tests of the short line deck against the whole line."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tools")]

import line  # noqa: E402
from measure import MeasureError  # noqa: E402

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
    return line.line_deck(1e-9, ["0 0"] * 3, "0 0.35")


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
    assert line.SETTLE_HOLDS + len(points) <= 1.1 * (line.SETTLE_HOLDS + 8 * 5)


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
