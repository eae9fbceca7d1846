"""Tests of the model sweep's loop figures."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "tools")]

import modelset  # noqa: E402
import sweep  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12


def close(value, expected, tolerance=1e-3):
    return abs(value - expected) <= tolerance * abs(expected)


def straight_set(cap_up=60 * PS, cap_dn=70 * PS):
    """Drive 1 + 2 (v - 0.35), element delay 10 ps / drive in every band, pump up 100 uA and
    down 80 uA at every code with 95 uA of charge per second of skew near balance, 0.2 pF."""
    knots = [0.15 + 0.05 * k for k in range(9)]
    return {"vmid": 0.35, "vlo": 0.15, "vhi": 0.55, "c_ctrl": 0.2e-12,
            "line": {"knots": knots, "levels": [1 + 2 * (v - 0.35) for v in knots],
                     "slopes": [2.0] * 9, "t0": [0.0] * 8, "q": [10 * PS] * 8, "p": [0.0] * 8},
            "up": [[100e-6, 0.0, 0.0]] * 4, "dn": [[80e-6, 0.0, 0.0]] * 4,
            "near": [[95e-6, 0.0, 0.0]] * 4,
            "cap_up": cap_up, "cap_dn": cap_dn}


def test_loop_figures_known_answer():
    print("loop figures: Kdl = 16 x -20 ps/V, 95 uA near balance (not the mean of up and down), "
          "0.2 pF at 2 GHz")
    figures = sweep.loop_figures(straight_set(), 3, 1, 0.35, 2e9)
    gain = 95e-6 * 320 * PS / 0.2e-12
    assert close(figures["gain"], gain)
    assert close(figures["bandwidth"], gain * 2e9 / (2 * math.pi))
    # the longer cap, 70 ps, against T/16 = 31.25 ps
    assert close(figures["guard"], gain * 70 / 31.25)


def test_guard_takes_the_longer_cap_either_way():
    print("loop figures: the guard takes the longer cap whichever side holds it")
    up = sweep.loop_figures(straight_set(70 * PS, 60 * PS), 0, 0, 0.35, 2e9)
    down = sweep.loop_figures(straight_set(60 * PS, 70 * PS), 0, 0, 0.35, 2e9)
    assert close(up["guard"], down["guard"], 1e-9)


def test_loop_figures_of_a_committed_set():
    # code 0 is 47 uA on 0.35 pF since the pump's balance pass (29 MHz with 40 uA on 0.2 pF)
    print("loop figures: tt at 1.6 GHz, band 7, code 0, 0.381 V, near 18 MHz")
    params = modelset.read_params(ROOT / "model" / "params" / "tt.sv")
    figures = sweep.loop_figures(params, 7.0, 0.0, 0.380877, 1.6e9)
    assert 16e6 < figures["bandwidth"] < 21e6
    assert 0 < figures["guard"] < 1


def test_worst_in_either_order():
    print("worst: least and most bandwidth and largest guard, points in either order")
    points = [(1.6e9, {"bandwidth": 40e6, "guard": 0.3}),
              (2.0e9, {"bandwidth": 60e6, "guard": 0.5}),
              (2.4e9, {"bandwidth": 50e6, "guard": 0.4})]
    for order in (points, points[::-1]):
        found = sweep.worst(order)
        assert found["least"] == (40e6, 1.6e9)
        assert found["most"] == (60e6, 2.0e9)
        assert found["guard"] == (0.5, 2.0e9)
    with pytest.raises(MeasureError):
        sweep.worst([])


def test_judge_holds_the_bandwidth_and_guard_inside_the_range():
    print("judge: a lock point outside 35 to 70 MHz or past the guard fails inside the range")
    values = {"locked": 1, "no_band": 0, "held": 1, "lock_cycles": 1300}
    inside = {"bandwidth": 50e6, "guard": 0.4}
    assert sweep.judge(2.0e9, values, [], inside) == ("locked", "")
    for figures in ({"bandwidth": 34.9e6, "guard": 0.4}, {"bandwidth": 70.1e6, "guard": 0.4},
                    {"bandwidth": 50e6, "guard": 1.01}):
        assert sweep.judge(2.0e9, values, [], figures)[0] == "fail"
        assert sweep.judge(1.5e9, values, [], figures)[0] == "locked"
    assert sweep.judge(2.0e9, values, [], None)[0] == "fail"
    assert sweep.judge(2.0e9, values, [], MeasureError("garbled"))[0] == "fail"


@pytest.mark.parametrize("band, code, vctrl, frequency", [
    (8, 0, 0.35, 2e9), (3, 1.5, 0.35, 2e9), (3, 4, 0.35, 2e9), (3, 1, float("nan"), 2e9),
    (3, 1, None, 2e9), (3, 1, 0.05, 2e9), (3, 1, 0.35, 0.0), (None, 1, 0.35, 2e9)])
def test_garbled_lock_points_fail(band, code, vctrl, frequency):
    print(f"loop figures: band {band}, code {code}, vctrl {vctrl}, {frequency} Hz fails")
    with pytest.raises(MeasureError):
        sweep.loop_figures(straight_set(), band, code, vctrl, frequency)


def test_missing_caps_or_run_lines_fail():
    print("loop figures: a set without pulse caps or a run without vctrl fails")
    with pytest.raises(MeasureError):
        sweep.loop_figures(modelset.read_params(CASES / "jitter_params_good.sv"), 3, 1, 0.35, 2e9)
    with pytest.raises(MeasureError):
        sweep.loop_figures(straight_set(cap_dn=None), 3, 1, 0.35, 2e9)
    with pytest.raises(MeasureError):
        sweep.run_figures({"band": 3.0, "icp": 1.0}, straight_set(), 2e9)


def test_grid_holds_the_range_ends():
    print("grid: 1% steps through 1.6 GHz, and 2.4 GHz itself")
    grid = sweep.frequencies()
    assert 1.6e9 in grid and 2.4e9 in grid
    assert grid == sorted(grid) and grid[0] >= sweep.FIRST and grid[-1] <= sweep.LAST
    steps = [later / earlier for earlier, later in zip(grid, grid[1:])
             if 2.4e9 not in (earlier, later)]
    assert all(abs(step - 1.01) < 1e-9 for step in steps)
    assert sum(map(sweep.in_range, grid)) == 42
