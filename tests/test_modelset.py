"""Tests of the committed parameter set reader."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "tools")]

import modelset  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def close(value, expected, tolerance=1e-3):
    return abs(value - expected) <= tolerance * abs(expected)


# committed parameter set
def test_read_params():
    print("parameters: the loop's figures from a parameter set")
    params = modelset.read_params(CASES / "jitter_params_good.sv")
    assert close(params["c_ctrl"], 2.060550e-13, 1e-9)
    assert close(params["pfd_reset"], 26.80298e-12, 1e-9)
    up, down = modelset.pump_current(params["vmid"], 2, params)
    assert close(up, 1.196025e-4, 1e-9) and close(down, 1.195596e-4, 1e-9)
    # at the knot at 0.35 V the drive is 1, so band 3 is T0 + Q + P of its row
    assert close(modelset.element_delay(3, 0.35, params), (3.037612 + 23.58187 + 0.2217921) * 1e-12, 1e-6)
    assert modelset.element_delay(3, 0.30, params) > modelset.element_delay(3, 0.40, params)
    slope = modelset.line_slope(2, 0.32, params)
    assert -1e-9 < slope < -1e-10
    # the near-balance gain of this set is the mean of its up and down currents
    assert close(modelset.near_gain(params["vmid"], 2, params), 1.195810e-4, 1e-9)
    assert close(modelset.near_gain(params["vmid"] + 0.1, 3, params),
                 1.587776e-4 + 6.069946e-05 * 0.1 - 2.650845e-04 * 0.01, 1e-9)


def test_read_params_refuses_incomplete_set(tmp_path):
    print("parameters: a set without a pump table, without the near-balance table or a missing "
          "file fails")
    with pytest.raises(MeasureError):
        modelset.read_params(CASES / "jitter_params_no_pump.sv")
    text = (CASES / "jitter_params_good.sv").read_text()
    (tmp_path / "no_near.sv").write_text(text.replace("near_coef", "far_coef"))
    with pytest.raises(MeasureError):
        modelset.read_params(tmp_path / "no_near.sv")
    with pytest.raises(MeasureError):
        modelset.read_params(tmp_path / "nokit.sv")


# loop figures
def test_loop_bandwidth():
    print("loop: G = Icp Kdl / C and G fin / 2 pi")
    gain, bandwidth = modelset.loop_bandwidth(120e-6, -350e-12, 0.2e-12)
    assert close(gain, 0.21, 1e-9)
    assert close(bandwidth, 0.21 * 2.4e9 / (2 * math.pi), 1e-9)
    with pytest.raises(MeasureError):
        modelset.loop_bandwidth(120e-6, -350e-12, 0.02e-12)
