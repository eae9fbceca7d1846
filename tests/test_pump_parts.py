"""Tests of the pump code choice by band and side of park."""

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "tools")]

import pump_parts  # noqa: E402


def test_excess_outside_the_range_only():
    print("excess: zero inside 35 to 70 MHz, the log distance outside")
    assert pump_parts.excess(50e6) == 0
    assert math.isclose(pump_parts.excess(17.5e6), math.log(2))
    assert math.isclose(pump_parts.excess(140e6), math.log(2))
    assert pump_parts.excess(math.inf) == math.inf


def test_best_code_takes_the_least_worst_point_in_either_order():
    print("best code: least worst excess, then nearest the centre")
    points = {0: [30e6, 45e6], 1: [60e6, 90e6], 2: [90e6, 135e6], 3: [math.inf, math.inf]}
    assert pump_parts.best_code(points) == 0
    assert pump_parts.best_code({code: values[::-1] for code, values in points.items()}) == 0
    # both inside: the one whose worst point lies nearer 49.5 MHz
    assert pump_parts.best_code({0: [36e6, 40e6], 1: [68e6, 60e6]}) == 1
    assert pump_parts.best_code({1: [68e6, 60e6], 0: [36e6, 40e6]}) == 1


def test_choose_fills_bands_without_points_from_the_nearest():
    print("choose: a band with no lock point takes the nearest band's code on its side")
    points = [("tt", 2e9, 3, "below", [50e6, 100e6, 150e6, 200e6]),
              ("tt", 2e9, 6, "below", [20e6, 45e6, 67.5e6, 90e6]),
              ("tt", 2e9, 3, "above", [30e6, 60e6, 90e6, 120e6])]
    tables = pump_parts.choose(points)
    assert tables["below"] == [0, 0, 0, 0, 0, 1, 1, 1]
    assert tables["above"] == [1] * 8
