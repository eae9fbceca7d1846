"""Tests of the model fit and the loop bench's helpers."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import loop_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
VDD = 0.7
VMID = VDD / 2
GRID = np.linspace(0.15, VDD - 0.15, 5)
TRUE = {"t0": 2.0 * PS, "q": [(15 + 4 * band) * PS for band in range(8)],
        "k": [1.0, -0.8, -5.0, 6.0], "vmid": VMID, "vlo": GRID[0], "vhi": GRID[-1]}


def table(truth=TRUE):
    return np.array([fit.element_delay(band, GRID, truth) for band in range(8)])


# delay fit
def test_fit_delay_recovers_a_known_table():
    result = fit.fit_delay(GRID, table(), VMID)
    assert result["t0"] == pytest.approx(2.0 * PS, abs=0.01 * PS)
    assert np.allclose(result["q"], TRUE["q"], rtol=2e-3)
    assert result["worst"] < 0.01 * PS
    for band in (0, 7):
        assert np.allclose(fit.element_delay(band, GRID, result), table()[band], rtol=1e-4)


def test_fit_delay_keeps_the_band_order():
    result = fit.fit_delay(GRID, table(), VMID)
    assert np.all(np.diff(result["q"]) > 0)
    swapped = table()[[1, 0, 2, 3, 4, 5, 6, 7]]
    assert fit.fit_delay(GRID, swapped, VMID)["q"][0] > fit.fit_delay(GRID, swapped, VMID)["q"][1]


def test_fit_delay_slope_sign_and_size():
    result = fit.fit_delay(GRID, table(), VMID)
    slow, fast = fit.element_delay(4, [0.34, 0.36], result)
    # d = T0 + Q / n with n' = K1 at mid-range: dd/dv = -Q K1
    assert (fast - slow) / 0.02 == pytest.approx(-TRUE["q"][4] * 1.0, rel=0.02)


@pytest.mark.parametrize("delay", [np.zeros((8, 5)), np.full((8, 5), np.nan), np.ones((8, 4)) * PS])
def test_fit_delay_rejects_garbled_tables(delay):
    with pytest.raises(fit.FitError):
        fit.fit_delay(GRID, delay, VMID)


def test_fit_delay_needs_mid_range_among_the_points():
    with pytest.raises(fit.FitError):
        fit.fit_delay(GRID + 0.01, table(), VMID)


# loop gain
def test_loop_gain_known_answer():
    result = dict(TRUE, up=[[40e-6 * (code + 1), 0, 0] for code in range(4)],
                  dn=[[40e-6 * (code + 1), 0, 0] for code in range(4)], c_ctrl=0.2e-12)
    # G = 16 Q K1 I / C at mid-range
    expected = 16 * TRUE["q"][2] * 1.0 * 120e-6 / 0.2e-12
    assert fit.loop_gain(2, VMID, 2, result) == pytest.approx(expected, rel=1e-3)
    assert fit.loop_gain(2, VMID, 0, result) == pytest.approx(expected / 3, rel=1e-3)


# quadratic fit of pump currents
def test_fit_quadratic_known_answer_and_bad_input():
    values = 1e-4 + 2e-5 * (GRID - VMID) - 3e-5 * (GRID - VMID) ** 2
    assert np.allclose(fit.fit_quadratic(GRID, values, VMID), [1e-4, 2e-5, -3e-5])
    with pytest.raises(fit.FitError):
        fit.fit_quadratic(GRID, values[:4], VMID)
    with pytest.raises(fit.FitError):
        fit.fit_quadratic(GRID, np.append(values[:4], np.nan), VMID)


def inputs():
    line = {"vctrl": GRID, "delay": table(), "receiver": 18 * PS, "phgen": 25 * PS,
            "tapbuf": 19 * PS}
    pump = {"grid": GRID, "i_up": np.outer(np.arange(1, 5), np.full(5, 40e-6)),
            "i_dn": np.outer(np.arange(1, 5), np.full(5, 40e-6)), "c_ctrl": 0.2e-12,
            "park_v": 0.35, "fast_v": 0.55, "slow_v": 0.15, "park_r": 5e3, "fast_r": 5e3,
            "slow_r": 5e3, "bias_on": 6e-9, "vtoi_tau": 120e-12}
    timing = {"pfd_reset": 27 * PS, "pfd_offset": -0.8 * PS, "window": 35 * PS,
              "ckok_fall": 1.2e-9, "ckok_rise": 70 * PS, "release_delay": 22 * PS,
              "arm_delay": 21 * PS, "div_delay": 60 * PS}
    return line, pump, timing


def test_fit_all_splits_the_pfd_offset_and_renders_every_parameter():
    result = fit.fit_all(VDD, *inputs())
    assert result["pfd_up"] - result["pfd_dn"] == pytest.approx(-0.8 * PS)
    assert result["pfd_reset"] == pytest.approx(26.6 * PS)
    text = fit.render(result, "a test")
    for name in ("DRIVE_K4", "ELEMENT_T0", "C_CTRL", "SLOW_R", "WINDOW", "CKOK_FALL",
                 "PFD_RESET_DELAY", "DIV_DELAY", "band_charge", "up_coef", "dn_coef"):
        assert name in text
    assert "RELEASE_DELAY = 2.200000e+01" in text
    assert "VTOI_TAU = 1.200000e+02" in text


def test_fit_all_rejects_a_missing_or_bad_figure():
    line, pump, timing = inputs()
    with pytest.raises(KeyError):
        fit.fit_all(VDD, line, pump, {key: value for key, value in timing.items() if key != "window"})
    with pytest.raises(fit.FitError):
        fit.fit_all(VDD, line, dict(pump, park_r=-1.0), timing)


def test_fit_inputs_round_trip(tmp_path):
    path = tmp_path / "fit_inputs.json"
    fit.save_inputs(path, VDD, *inputs())
    again = fit.fit_all(*fit.load_inputs(path))
    assert again["q"] == pytest.approx(fit.fit_all(VDD, *inputs())["q"])
    (tmp_path / "cut.json").write_text('{"vdd": 0.7}')
    with pytest.raises(fit.FitError):
        fit.load_inputs(tmp_path / "cut.json")


# loop bench helpers
def test_preset_vctrl_gives_twenty_ps_on_the_reachable_side():
    result = fit.fit_all(VDD, *inputs())
    vctrl, error = loop_bench.preset_vctrl(result, 2)
    assert error == pytest.approx(20 * PS)
    line = 16 * fit.element_delay(2, vctrl, result)
    assert line == pytest.approx(loop_bench.PERIOD + 20 * PS, abs=0.05 * PS)


def test_preset_vctrl_fails_out_of_reach():
    result = fit.fit_all(VDD, *inputs())
    with pytest.raises(MeasureError):
        loop_bench.preset_vctrl(result, 7)


def test_deck_band_reads_the_band_back():
    deck = loop_bench.loop_deck(5, 2, 0.3, 10e-9, {"xcore.vbn": 0.37}, 0.7)
    assert loop_bench.deck_band(deck) == 5
    assert loop_bench.deck_band(loop_bench.loop_deck(6, 1, 0.3, 10e-9, {}, 0.7)) == 6
    with pytest.raises(MeasureError):
        loop_bench.deck_band(deck.replace("Vb2 ", "Vx2 "))


def test_loop_deck_starts_the_supply_at_its_level():
    # uic without it starts every capacitor to vdd as if vdd were at zero
    deck = loop_bench.loop_deck(5, 2, 0.3, 10e-9, {"xcore.vbn": 0.37}, 0.665)
    assert ".ic v(vdd)=0.6650" in deck.splitlines()


def test_ripple_free_only_without_supply_ripple():
    assert loop_bench.ripple_free({"vripple": 0.0})
    assert not loop_bench.ripple_free({"vripple": 0.02})


def test_read_model_edges(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("r 1000.5\nf 1020.0\nr 1417.0\n")
    ref, fb = loop_bench.read_model_edges(path)
    assert ref == pytest.approx([1000.5 * PS, 1417.0 * PS]) and fb == pytest.approx([1020.0 * PS])
    path.write_text("r 1000.5\nx 3\n")
    with pytest.raises(MeasureError):
        loop_bench.read_model_edges(path)


def test_phase_errors_pair_after_release():
    ref = np.array([0.5, 1.5, 2.5, 3.5]) * 1e-9
    fb = ref + 5 * PS
    times, errors = loop_bench.phase_errors(ref, fb, 1.0e-9)
    assert times[0] == pytest.approx(1.5e-9) and np.allclose(errors, 5 * PS)
    times, errors = loop_bench.phase_errors(ref, ref - 3 * PS, 1.0e-9)
    assert np.allclose(errors, -3 * PS)


def test_bias_point_deck_drives_every_static_input():
    deck = loop_bench.bias_point_deck(0.3, 2)
    for name in ("bias_en", "pump_en", "park", "fast", "slow", "i0", "i1", "up", "dn"):
        assert f"V{name} {name} 0 " in deck
    assert "Vi1 i1 0 {1*vdd}" in deck and "Vi0 i0 0 {0*vdd}" in deck
