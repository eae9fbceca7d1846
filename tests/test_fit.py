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
SHAPE_GRID = np.linspace(0.15, VDD - 0.15, 9)
FINE = np.linspace(0.15, VDD - 0.15, 401)
K = [1.0, -0.8, -5.0, 6.0]


def true_level(v):
    return 1.0 + sum(k * (np.asarray(v) - VMID) ** power for power, k in enumerate(K, 1))


def true_slope(v):
    return sum(power * k * (np.asarray(v) - VMID) ** (power - 1) for power, k in enumerate(K, 1))


# The truth's n(v) is the quartic K on 33 knots with its own slopes (within 1e-7 of it).
KNOTS = np.linspace(0.15, VDD - 0.15, 33)
TRUE = {"t0": [2.0 * PS] * 8, "q": [(15 + 4 * band) * PS for band in range(8)], "p": [0.0] * 8,
        "knots": KNOTS, "levels": true_level(KNOTS), "slopes": true_slope(KNOTS),
        "vmid": VMID, "vlo": GRID[0], "vhi": GRID[-1]}


def table(truth=TRUE, grid=GRID):
    return np.array([fit.element_delay(band, grid, truth) for band in range(8)])


def shape(truth=TRUE, band=3):
    return band, SHAPE_GRID, fit.element_delay(band, SHAPE_GRID, truth)


def worst_error(result, truth=TRUE):
    """Largest relative error of the fit over every band and the whole range."""
    return max(float(np.max(np.abs(fit.element_delay(band, FINE, result)
                                   / fit.element_delay(band, FINE, truth) - 1)))
               for band in range(8))


# delay fit
def test_fit_delay_recovers_a_known_table():
    print("fitting a table made from a known n(v)")
    result = fit.fit_delay(GRID, table(), VMID, shape())
    assert result["t0"] == pytest.approx([2.0 * PS] * 8, abs=0.01 * PS)
    assert np.allclose(result["q"], TRUE["q"], rtol=2e-3)
    assert result["worst"] < 0.01 * PS
    for band in (0, 7):
        assert np.allclose(fit.element_delay(band, GRID, result), table()[band], rtol=1e-4)
    # between the knots too: the largest error is 0.003% on this curve
    assert worst_error(result) < 1e-4


def test_fit_delay_follows_each_band_own_terms():
    print("fitting bands with their own intrinsic delay and bend")
    truth = dict(TRUE, t0=[(2.0 + 0.2 * band) * PS for band in range(8)],
                 p=[(-0.1 * band + 0.3) * PS for band in range(8)])
    result = fit.fit_delay(GRID, table(truth), VMID, shape(truth))
    assert worst_error(result, truth) < 1e-3
    assert result["worst"] < 0.01 * PS


def test_fit_delay_takes_the_shape_between_the_coarse_points_from_the_shape_band():
    print("the shape band's extra points against the coarse grid alone")
    dense = fit.fit_delay(GRID, table(), VMID, shape())
    coarse = fit.fit_delay(GRID, table(), VMID, (3, GRID, table()[3]))
    # 0.003% against 0.04%
    assert worst_error(dense) < 1e-4 < worst_error(coarse)


def test_fit_delay_follows_a_band_twice_as_slow():
    print("doubling band 5")
    doubled = table()
    doubled[5] *= 2
    result = fit.fit_delay(GRID, doubled, VMID, shape())
    assert np.allclose(fit.element_delay(5, SHAPE_GRID, result),
                       2 * fit.element_delay(5, SHAPE_GRID, TRUE), rtol=1e-3)
    assert np.allclose(fit.element_delay(4, SHAPE_GRID, result),
                       fit.element_delay(4, SHAPE_GRID, TRUE), rtol=1e-3)


def test_fit_delay_keeps_the_band_order():
    result = fit.fit_delay(GRID, table(), VMID, shape())
    assert np.all(np.diff(result["q"]) > 0)
    swapped = table()[[1, 0, 2, 3, 4, 5, 6, 7]]
    swapped_fit = fit.fit_delay(GRID, swapped, VMID, shape())
    assert swapped_fit["q"][0] > swapped_fit["q"][1]


def test_fit_delay_slope_sign_and_size():
    result = fit.fit_delay(GRID, table(), VMID, shape())
    slow, fast = fit.element_delay(4, [0.34, 0.36], result)
    # d = T0 + Q / n with n' = K1 at mid-range: dd/dv = -Q K1
    assert (fast - slow) / 0.02 == pytest.approx(-TRUE["q"][4] * 1.0, rel=0.02)


@pytest.mark.parametrize("delay", [np.zeros((8, 5)), np.full((8, 5), np.nan), np.ones((8, 4)) * PS])
def test_fit_delay_rejects_garbled_tables(delay):
    with pytest.raises(fit.FitError):
        fit.fit_delay(GRID, delay, VMID, shape())


def test_fit_delay_needs_mid_range_among_the_points():
    with pytest.raises(fit.FitError):
        fit.fit_delay(GRID + 0.01, table(), VMID, (3, SHAPE_GRID + 0.01, shape()[2]))


def garbled_shapes():
    band, vctrl, delay = shape()
    with_nan = delay.copy()
    with_nan[3] = np.nan
    other_row = delay.copy()
    other_row[4] *= 1.01
    return {"a missing delay": (band, vctrl, with_nan),
            "too few points": (band, vctrl[::2][:4], delay[::2][:4]),
            "points off the grid": (band, vctrl + 0.01, delay),
            "a row unlike the table's": (band, vctrl, other_row),
            "a delay that rises with vctrl": (band, vctrl, delay[::-1]),
            "no such band": (8, vctrl, delay),
            "points out of order": (band, vctrl[::-1], delay[::-1])}


@pytest.mark.parametrize("case", sorted(garbled_shapes()))
def test_fit_delay_rejects_a_garbled_shape_band(case):
    print(f"shape band with {case}")
    with pytest.raises(fit.FitError):
        fit.fit_delay(GRID, table(), VMID, garbled_shapes()[case])


# monotone cubic
def test_monotone_slopes_of_a_straight_line_are_its_slope():
    assert fit.monotone_slopes(GRID, 2.0 * GRID + 1) == pytest.approx([2.0] * 5)


def test_monotone_slopes_keep_the_curve_between_its_points():
    print("a step-like curve stays monotone and overshoots nowhere")
    levels = np.array([0.5, 0.52, 0.55, 1.4, 1.45])
    result = {"knots": GRID, "levels": levels, "slopes": fit.monotone_slopes(GRID, levels)}
    values = fit.drive(FINE, result)
    assert np.all(np.diff(values) >= 0)
    assert values.min() == pytest.approx(0.5) and values.max() == pytest.approx(1.45)
    assert fit.drive(GRID, result) == pytest.approx(levels)
    # falling data gives falling slopes, not mirrored ones
    assert np.all(fit.monotone_slopes(GRID, levels[::-1]) <= 0)


# loop gain
def test_loop_gain_known_answer():
    print("the gain takes the charge per skew near balance, not the stepped currents")
    result = dict(TRUE, up=[[30e-6 * (code + 1), 0, 0] for code in range(4)],
                  dn=[[50e-6 * (code + 1), 0, 0] for code in range(4)],
                  near=[[45e-6 * (code + 1), 0, 0] for code in range(4)], c_ctrl=0.2e-12)
    # G = 16 Q K1 I / C at mid-range, where the truth's slope is K1 exactly
    expected = 16 * TRUE["q"][2] * 1.0 * 135e-6 / 0.2e-12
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


# charge-equivalent pump currents
OFFSET = -0.8 * PS
RESET = 26.6 * PS
SKEWS = np.array([10, -10, 0.3]) * PS


def charges(i_up, i_dn, skews=SKEWS, offset=OFFSET, reset=RESET):
    up, dn = fit.detector_widths(skews, offset, reset)
    return i_up * up - i_dn * dn


def test_detector_widths_follow_the_later_input():
    up, dn = fit.detector_widths(np.array([10, -10, -0.8]) * PS, OFFSET, RESET)
    assert up == pytest.approx(np.array([37.4, 26.6, 26.6]) * PS)
    assert dn == pytest.approx(np.array([26.6, 35.8, 26.6]) * PS)


def test_charge_currents_known_answer_in_any_order():
    measured = charges(90e-6, 95e-6)
    assert fit.charge_currents(SKEWS, measured, OFFSET, RESET) == pytest.approx((90e-6, 95e-6))
    order = [2, 0, 1]
    assert fit.charge_currents(SKEWS[order], measured[order], OFFSET, RESET) == pytest.approx(
        (90e-6, 95e-6))


def test_charge_currents_take_the_balance_from_the_middle_compare():
    print("a charge at zero skew that the outer two do not show moves the down current")
    measured = charges(90e-6, 95e-6)
    measured[2] -= 0.1e-15
    i_up, i_dn = fit.charge_currents(SKEWS, measured, OFFSET, RESET)
    assert i_up * fit.detector_widths(SKEWS[2], OFFSET, RESET)[0] \
        - i_dn * fit.detector_widths(SKEWS[2], OFFSET, RESET)[1] == pytest.approx(measured[2])
    assert i_dn > 95e-6


def test_charge_currents_swapped_skews_or_bad_compares_fail():
    measured = charges(90e-6, 95e-6)
    with pytest.raises(fit.FitError):
        fit.charge_currents(-SKEWS, measured, OFFSET, RESET)
    with pytest.raises(fit.FitError):
        fit.charge_currents(np.array([10, 5, 0.3]) * PS, measured, OFFSET, RESET)
    with pytest.raises(fit.FitError):
        fit.charge_currents(SKEWS[:2], measured[:2], OFFSET, RESET)
    with pytest.raises(fit.FitError):
        fit.charge_currents(SKEWS, np.array([measured[0], np.nan, measured[2]]), OFFSET, RESET)


CAP_SKEWS = np.array([250, -250]) * PS


def capped_charges(i_up, i_dn, cap_up, cap_dn, skews=CAP_SKEWS, offset=OFFSET, reset=RESET):
    up, dn = fit.detector_widths(skews, offset, reset)
    return i_up * np.minimum(up, cap_up) - i_dn * np.minimum(dn, cap_dn)


def test_pulse_caps_known_answer_in_either_order():
    measured = capped_charges(90e-6, 95e-6, 55 * PS, 60 * PS)
    caps = fit.pulse_caps(CAP_SKEWS, measured, OFFSET, RESET, 90e-6, 95e-6)
    assert caps == pytest.approx((55 * PS, 60 * PS), abs=1e-3 * PS)
    caps = fit.pulse_caps(CAP_SKEWS[::-1], measured[::-1], OFFSET, RESET, 90e-6, 95e-6)
    assert caps == pytest.approx((55 * PS, 60 * PS), abs=1e-3 * PS)


def test_pulse_caps_follow_the_current():
    print("twice the up current in the fit halves the up cap that the same charge gives")
    measured = capped_charges(90e-6, 95e-6, 55 * PS, 60 * PS)
    cap_up, _ = fit.pulse_caps(CAP_SKEWS, measured, OFFSET, RESET, 180e-6, 95e-6)
    assert cap_up < 0.6 * 55 * PS


def test_pulse_caps_fail_on_an_uncapped_pump_or_bad_compares():
    uncapped = capped_charges(90e-6, 95e-6, 1e-9, 1e-9)
    with pytest.raises(fit.FitError):
        fit.pulse_caps(CAP_SKEWS, uncapped, OFFSET, RESET, 90e-6, 95e-6)
    measured = capped_charges(90e-6, 95e-6, 55 * PS, 60 * PS)
    with pytest.raises(fit.FitError):
        fit.pulse_caps(np.array([250, 200]) * PS, measured, OFFSET, RESET, 90e-6, 95e-6)
    with pytest.raises(fit.FitError):
        fit.pulse_caps(CAP_SKEWS, np.array([measured[0], np.nan]), OFFSET, RESET, 90e-6, 95e-6)
    with pytest.raises(fit.FitError):
        fit.pulse_caps(CAP_SKEWS[:1], measured[:1], OFFSET, RESET, 90e-6, 95e-6)


# The near-balance train sits at -2 ps, and the truth's charge per second of skew near balance is
# 1.2 times the mean of its stepped currents.
NEAR_SKEW = -2 * PS
NEAR_RATIO = 1.2


def near_charge(i_up, i_dn, ratio=NEAR_RATIO):
    zero = charges(i_up, i_dn)[2]
    return zero - ratio * 0.5 * (i_up + i_dn) * (SKEWS[2] - NEAR_SKEW)


def test_stepped_balance_known_answer_on_either_side():
    assert fit.stepped_balance(40e-6, 42e-6, RESET) == pytest.approx(2 / 40 * RESET)
    assert fit.stepped_balance(42e-6, 40e-6, RESET) == pytest.approx(-2 / 40 * RESET)
    up, dn = fit.detector_widths(OFFSET + fit.stepped_balance(42e-6, 40e-6, RESET), OFFSET, RESET)
    assert 42e-6 * up - 40e-6 * dn == pytest.approx(0, abs=1e-24)
    with pytest.raises(fit.FitError):
        fit.stepped_balance(0.0, 40e-6, RESET)


def test_near_gain_known_answer_in_either_order():
    zero, near = charges(40e-6, 42e-6)[2], near_charge(40e-6, 42e-6)
    gain = fit.near_gain(SKEWS[2], zero, NEAR_SKEW, near, OFFSET, RESET, 40e-6, 42e-6)
    assert gain == pytest.approx(1.2 * 41e-6, rel=1e-9)
    assert fit.near_gain(NEAR_SKEW, near, SKEWS[2], zero, OFFSET, RESET, 40e-6, 42e-6) \
        == pytest.approx(gain, rel=1e-12)


def test_near_gain_fails_far_from_balance_or_on_bad_trains():
    zero, near = charges(40e-6, 42e-6)[2], near_charge(40e-6, 42e-6)
    print("a train 8 ps from the balance at +0.53 ps is not near it")
    with pytest.raises(fit.FitError):
        fit.near_gain(SKEWS[2], zero, -8 * PS, near, OFFSET, RESET, 40e-6, 42e-6)
    with pytest.raises(fit.FitError):
        fit.near_gain(SKEWS[2], zero, NEAR_SKEW, np.nan, OFFSET, RESET, 40e-6, 42e-6)
    with pytest.raises(fit.FitError):
        fit.near_gain(SKEWS[2], zero, SKEWS[2], near, OFFSET, RESET, 40e-6, 42e-6)
    print("swapped charges: the charge falls as the line edge comes later")
    with pytest.raises(fit.FitError):
        fit.near_gain(SKEWS[2], near, NEAR_SKEW, zero, OFFSET, RESET, 40e-6, 42e-6)


def inputs(truth=TRUE):
    band, vctrl, delay = shape(truth)
    line = {"vctrl": GRID, "delay": table(truth), "shape_band": band, "shape_vctrl": vctrl,
            "shape_delay": delay, "receiver": 18 * PS, "phgen": 25 * PS, "tapbuf": 19 * PS}
    pump = {"grid": GRID, "i_up": np.outer(np.arange(1, 5), np.full(5, 40e-6)),
            "i_dn": np.outer(np.arange(1, 5), np.full(5, 40e-6)), "c_ctrl": 0.2e-12,
            "park_v": 0.35, "fast_v": 0.55, "slow_v": 0.15, "park_r": 5e3, "fast_r": 5e3,
            "slow_r": 5e3, "bias_on": 6e-9, "vtoi_tau": 120e-12,
            "pulse_skew": np.tile(SKEWS, (4, 5, 1)),
            "pulse_charge": np.array([[charges(40e-6 * code, 42e-6 * code)] * 5
                                      for code in range(1, 5)]),
            "near_skew": np.full((4, 5), NEAR_SKEW),
            "near_charge": np.array([[near_charge(40e-6 * code, 42e-6 * code)] * 5
                                     for code in range(1, 5)]),
            "cap_skew": CAP_SKEWS, "cap_charge": capped_charges(120e-6, 126e-6, 55 * PS, 60 * PS)}
    timing = {"pfd_reset": 27 * PS, "pfd_offset": -0.8 * PS, "window": 35 * PS,
              "ckok_fall": 1.2e-9, "ckok_rise": 70 * PS, "release_delay": 22 * PS,
              "arm_delay": 21 * PS, "div_delay": 60 * PS}
    return line, pump, timing


def test_fit_all_splits_the_pfd_offset_and_renders_every_parameter():
    result = fit.fit_all(VDD, *inputs())
    assert result["pfd_up"] - result["pfd_dn"] == pytest.approx(-0.8 * PS)
    assert result["pfd_reset"] == pytest.approx(26.6 * PS)
    assert result["up"][1] == pytest.approx([80e-6, 0, 0], abs=1e-12)
    assert result["dn"][3] == pytest.approx([168e-6, 0, 0], abs=1e-12)
    assert result["near"][1] == pytest.approx([1.2 * 82e-6, 0, 0], abs=1e-12)
    assert fit.loop_gain(3, VMID, 1, result) == pytest.approx(
        16 * (fit.element_delay(3, VMID - 1e-3, result) - fit.element_delay(3, VMID + 1e-3, result))
        / 2e-3 * 1.2 * 82e-6 / 0.2e-12, rel=1e-6)
    text = fit.render(result, "a test")
    for name in ("DRIVE_KNOTS", "drive_level", "drive_slope", "band_intrinsic", "band_quadratic",
                 "C_CTRL", "SLOW_R", "WINDOW", "CKOK_FALL", "near_coef", "NEAR_SPAN",
                 "PFD_RESET_DELAY", "DIV_DELAY", "band_charge", "up_coef", "dn_coef"):
        assert name in text
    assert "RELEASE_DELAY = 2.200000e+01" in text
    assert "VTOI_TAU = 1.200000e+02" in text
    assert "PUMP_CAP_UP = 5.500000e+01" in text
    assert "PUMP_CAP_DN = 6.000000e+01" in text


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


def test_fit_inputs_without_the_shape_band_fail(tmp_path, monkeypatch):
    print("fit inputs of a sweep with no shape band")
    line, pump, timing = inputs()
    cut = {key: value for key, value in line.items() if not key.startswith("shape_")}
    with pytest.raises(KeyError):
        fit.fit_all(VDD, cut, pump, timing)
    path = tmp_path / "fit_inputs.json"
    fit.save_inputs(path, VDD, cut, pump, timing)
    monkeypatch.setattr(sys, "argv", ["fit.py", str(path), "--out", str(tmp_path / "params.sv")])
    assert fit.main() == 1
    assert not (tmp_path / "params.sv").exists()


# loop bench helpers
def test_preset_vctrl_gives_twenty_ps_on_the_reachable_side():
    result = fit.fit_all(VDD, *inputs())
    vctrl, error = loop_bench.preset_vctrl(result, 2)
    assert error == pytest.approx(20 * PS)
    line = 16 * fit.element_delay(2, vctrl, result)
    assert line == pytest.approx(loop_bench.PERIOD + 20 * PS, abs=0.05 * PS)


def test_preset_vctrl_takes_a_given_start_error():
    result = fit.fit_all(VDD, *inputs())
    vctrl, error = loop_bench.preset_vctrl(result, 2, (3.5 * PS,))
    assert error == pytest.approx(3.5 * PS)
    line = 16 * fit.element_delay(2, vctrl, result)
    assert line == pytest.approx(loop_bench.PERIOD + 3.5 * PS, abs=0.05 * PS)
    assert loop_bench.preset_vctrl(result, 2, (-3.5 * PS,))[0] > vctrl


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


def test_step_source_moves_its_charge_in_one_pulse_of_either_sign():
    print("a step of -24 fC over 20 ps is one pulse of -1.2 mA from 26.25 ns")
    line = loop_bench.step_source(26.25e-9, -24e-15)
    words = line.split()
    assert words[:3] == ["Istep", "0", "vctrl"]
    fields = line[line.index("(") + 1:line.rindex(")")].split()
    assert float(fields[1]) == pytest.approx(-1.2e-3)
    assert float(fields[2]) == pytest.approx(26.25e-9)
    # the flat top plus one edge carries the charge; the period keeps it to one pulse
    assert float(fields[1]) * (float(fields[5]) + 1e-12) == pytest.approx(-24e-15)
    assert float(fields[6]) > 10e-9 + 26.25e-9
    assert float(loop_bench.step_source(26.25e-9, 24e-15).split("(")[1].split()[1]) > 0
    for bad in ((0.0, 1e-15), (1e-9, float("nan"))):
        with pytest.raises(MeasureError):
            loop_bench.step_source(*bad)
    deck = loop_bench.loop_deck(5, 2, 0.3, 40e-9, {}, 0.665, step=(26.25e-9, -24e-15))
    assert sum(text_line.startswith("Istep 0 vctrl") for text_line in deck.splitlines()) == 1
    assert "Istep" not in loop_bench.loop_deck(5, 2, 0.3, 40e-9, {}, 0.665)


def test_step_start_takes_the_first_full_compare_of_either_sign():
    period = loop_bench.PERIOD
    times = 1e-9 + period * np.arange(12)
    print("a step between compares 4 and 5: compares 5 and 6 see part of it, 7 reads furthest")
    errors = np.array([-1.1] * 5 + [0.3, 18.0, 19.4, 17.3, 14.7, 12.0, 9.7]) * PS
    step = (times[4] + times[5]) / 2
    release = loop_bench.step_start(times, errors, step, -1.1 * PS)
    assert release == pytest.approx(times[7] - period / 2)
    # the peak one compare sooner, and a step of the other sign
    errors = np.array([-1.1] * 5 + [0.3, 19.4, 18.0, 17.3, 14.7, 12.0, 9.7]) * PS
    assert loop_bench.step_start(times, errors, step, -1.1 * PS) == pytest.approx(
        times[6] - period / 2)
    errors = np.array([-1.1] * 5 + [-2.0, -21.0, -20.2, -17.3, -14.7, -12.0, -9.7]) * PS
    assert loop_bench.step_start(times, errors, step, -1.1 * PS) == pytest.approx(
        times[6] - period / 2)
    with pytest.raises(MeasureError):
        loop_bench.step_start(times, errors, times[-2], -1.1 * PS)


def clock_rises(source, vdd=0.7):
    """Rising crossings of a deck's clock source text."""
    import measure
    body = source[source.index("(") + 1:source.rindex(")")].replace("{vdd}", str(vdd)).split()
    values = np.array(body, dtype=float).reshape(-1, 2)
    time = np.arange(0, values[-1, 0], 1e-12)
    return measure.crossings(time, np.interp(time, values[:, 0], values[:, 1]), vdd / 2)


def test_clock_source_holds_the_skipped_cycles_low():
    period = loop_bench.PERIOD
    stop = loop_bench.CLOCK_START + 12 * period
    rises = clock_rises(loop_bench.clock_source(stop, (3, 7, 8)))
    expected = loop_bench.CLOCK_START + loop_bench.CLOCK_EDGE / 2 + np.delete(np.arange(12), [3, 7, 8]) * period
    assert rises == pytest.approx(expected, abs=0.01 * PS)
    assert loop_bench.clock_source(stop).startswith("pulse(")


def test_skipped_cycles_one_then_two():
    skipped, starts = loop_bench.skipped_cycles(50, (1, 2), 14)
    assert skipped == [50, 65, 66] and starts == [50, 65]


def event_waves(errors_by_cycle, skipped, cycles=60, vdd=0.7, inwin_low=(), ckok_low=()):
    """Waves of a locked loop with the given error by cycle and input cycles missing."""
    period = loop_bench.PERIOD
    time = np.arange(0, (cycles + 2) * period, 0.1e-12)

    def square(rises, width=100e-12):
        value = np.zeros_like(time)
        for rise in rises:
            value[(time >= rise) & (time < rise + width)] = vdd
        return time, value
    kept = [cycle for cycle in range(cycles) if cycle not in skipped]
    ref = [loop_bench.CLOCK_START + cycle * period for cycle in kept]
    fb = [loop_bench.CLOCK_START + cycle * period + errors_by_cycle.get(cycle, 1e-12) for cycle in kept]
    ph0 = [rise + period / 8 for rise in ref]
    ph7 = [rise + period for rise in fb]
    inwin = np.full_like(time, vdd)
    for start, stop in inwin_low:
        inwin[(time >= start) & (time < stop)] = 0
    ckok = np.full_like(time, vdd)
    for start, stop in ckok_low:
        ckok[(time >= start) & (time < stop)] = 0
    return {"refd": square(ref), "fb": square(fb), "ph0": square(ph0), "ph7": square(ph7),
            "inwin": (time, inwin), "ckok": (time, ckok)}


def test_missing_events_known_excursion_and_recovery():
    period = loop_bench.PERIOD
    errors = {21: 9e-12, 22: 6e-12, 23: 3e-12, 40: -5e-12, 41: -2e-12}
    begin = loop_bench.CLOCK_START + 20 * period
    waves = event_waves(errors, (20, 37, 38), inwin_low=((begin + 10e-12, begin + 2.2 * period),))
    figures = loop_bench.missing_events(waves, 0.7, (20, 37), (1, 2), 14)
    assert figures["one_excursion_ps"] == pytest.approx(8.0, abs=0.01)
    assert figures["two_excursion_ps"] == pytest.approx(6.0, abs=0.01)
    assert figures["missing_excursion_ps"] == pytest.approx(8.0, abs=0.01)
    assert figures["one_back_cycles"] == 3 and figures["two_back_cycles"] == 0
    assert figures["one_inwin_fell"] == 1 and figures["two_inwin_fell"] == 0
    assert figures["one_ckok_fell"] == 0
    assert figures["missing_least_wrap_ps"] == pytest.approx(period / 8 * 1e12 - 9.0, abs=0.15)


def test_missing_events_pick_the_worst_event_in_either_order():
    errors = {39: -9e-12, 21: 4e-12}
    figures = loop_bench.missing_events(event_waves(errors, (20, 37, 38)), 0.7, (20, 37), (1, 2), 14)
    assert figures["missing_excursion_ps"] == pytest.approx(10.0, abs=0.01)
    errors = {39: 4e-12, 21: -9e-12}
    figures = loop_bench.missing_events(event_waves(errors, (20, 37, 38)), 0.7, (20, 37), (1, 2), 14)
    assert figures["missing_excursion_ps"] == pytest.approx(10.0, abs=0.01)


def test_missing_events_fail_when_inwin_stays_low_or_edges_are_missing():
    period = loop_bench.PERIOD
    begin = loop_bench.CLOCK_START + 20 * period
    waves = event_waves({}, (20, 37, 38), inwin_low=((begin, begin + 30 * period),))
    with pytest.raises(MeasureError):
        loop_bench.missing_events(waves, 0.7, (20, 37), (1, 2), 14)
    waves = event_waves({}, (20, 37, 38), cycles=25)
    with pytest.raises(MeasureError):
        loop_bench.missing_events(waves, 0.7, (20, 37), (1, 2), 14)


def test_tail_gain_known_answer():
    gain, bandwidth = loop_bench.tail_gain(-1 / np.log(0.85), 2.4e9)
    assert gain == pytest.approx(0.15, rel=1e-9)
    assert bandwidth == pytest.approx(0.15 * 2.4e9 / (2 * np.pi), rel=1e-9)
    # a slower tail is a smaller gain, and the bandwidth follows the input frequency
    assert loop_bench.tail_gain(12.0, 2.4e9)[0] < gain
    assert loop_bench.tail_gain(-1 / np.log(0.85), 1.6e9)[1] == pytest.approx(bandwidth / 1.5)
    for bad in (0.0, -3.0, float("nan")):
        with pytest.raises(MeasureError):
            loop_bench.tail_gain(bad, 2.4e9)


def decaying(ratio, step=20 * PS, final=-1.1 * PS, cycles=250):
    return final + step * ratio ** np.arange(cycles)


def test_tail_figures_hold_the_model_against_the_transistors_in_either_order():
    print("tails of 0.85 and 0.90 a cycle, each as the transistors' and as the model's")
    fast, slow = decaying(0.85), decaying(0.90)
    figures = loop_bench.tail_figures(fast, slow, 2.4e9)
    assert figures["tail_cycles"] == pytest.approx(-1 / np.log(0.85), rel=1e-6)
    assert figures["model_tail_cycles"] == pytest.approx(-1 / np.log(0.90), rel=1e-6)
    assert figures["tail_g"] == pytest.approx(0.15, rel=1e-6)
    assert figures["model_tail_g"] == pytest.approx(0.10, rel=1e-6)
    assert figures["tail_bandwidth_mhz"] == pytest.approx(0.15 * 2400 / (2 * np.pi), rel=1e-6)
    assert figures["tail_agreement_pct"] == pytest.approx(
        (np.log(0.85) / np.log(0.90) - 1) * 100, rel=1e-6)
    swapped = loop_bench.tail_figures(slow, fast, 2.4e9)
    assert swapped["tail_agreement_pct"] == pytest.approx(
        (1 - np.log(0.90) / np.log(0.85)) * 100, rel=1e-6)
    assert swapped["tail_agreement_pct"] < figures["tail_agreement_pct"]


def test_tail_figures_give_no_agreement_on_a_bound_and_fail_on_garbled_errors():
    print("a tail of 0.2 a cycle, too short to fit, against one of 0.85")
    figures = loop_bench.tail_figures(decaying(0.2), decaying(0.85), 2.4e9)
    assert figures["tail_bounded"] == 1 and figures["model_tail_bounded"] == 0
    assert "tail_agreement_pct" not in figures
    garbled = decaying(0.85)
    garbled[30] = np.nan
    with pytest.raises(MeasureError):
        loop_bench.tail_figures(garbled, decaying(0.9), 2.4e9)
    with pytest.raises(MeasureError):
        loop_bench.tail_figures(np.full(60, -1 * PS), decaying(0.9), 2.4e9)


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


def test_phase_errors_drop_a_feedback_edge_of_an_earlier_reference():
    period = loop_bench.PERIOD
    ref = 1.0e-9 + np.arange(6) * period
    early = ref[0] - 0.7 * period
    # a feedback edge of the reference edge before release, then edges 4 ps late
    times, errors = loop_bench.phase_errors(ref, np.r_[early, ref + 4 * PS], 0.2e-9)
    assert times[0] == pytest.approx(ref[0]) and np.allclose(errors, 4 * PS)
    # edges 4 ps early keep their sign and their first pair
    times, errors = loop_bench.phase_errors(ref, np.r_[early, ref - 4 * PS], 0.2e-9)
    assert errors.size == 6 and np.allclose(errors, -4 * PS)
    # a feedback edge missing after release still fails, not shifted into a pass
    with pytest.raises(MeasureError):
        loop_bench.phase_errors(ref, ref[1:] + 0.6 * period, 0.2e-9)


def test_bias_point_deck_drives_every_static_input():
    deck = loop_bench.bias_point_deck(0.3, 2)
    for name in ("bias_en", "pump_en", "park", "fast", "slow", "i0", "i1", "up", "dn"):
        assert f"V{name} {name} 0 " in deck
    assert "Vi1 i1 0 {1*vdd}" in deck and "Vi0 i0 0 {0*vdd}" in deck


# the model's equations against the fit's
@pytest.mark.parametrize("band, vctrl", [(0, 0.15), (2, 0.2125), (5, 0.35), (7, 0.5), (3, 0.55)])
def test_model_element_matches_the_fit(tmp_path, band, vctrl):
    print(f"model element at band {band}, {vctrl} V against the fit")
    import icarus
    truth = dict(TRUE, t0=[(2.0 + 0.2 * row) * PS for row in range(8)],
                 p=[(0.3 - 0.1 * row) * PS for row in range(8)])
    result = fit.fit_all(VDD, *inputs(truth))
    params = tmp_path / "params.sv"
    params.write_text(fit.render(result, "a test"))
    sources = [params, ROOT / "model" / "dactap_vtoi_model.sv",
               ROOT / "model" / "dactap_mcbl_model.sv", ROOT / "tests" / "cases" / "fit_element_tb.sv"]
    binary = icarus.build(tmp_path, sources, "element")
    values = icarus.run(binary, tmp_path, [f"vctrl={vctrl}", f"band={band}"], "element")
    assert values["level"] == pytest.approx(float(fit.drive(vctrl, result)), rel=1e-6)
    assert values["delay"] * PS == pytest.approx(float(fit.element_delay(band, vctrl, result)),
                                                 abs=1e-3 * PS)


# committed parameter sets
HEADER_TT = """* corner tt
.include /opt/kit/models/ngspice/7nm_TT.pm
.option seed=3 method=trap
.temp 27
.param vdd=0.7
.param rfac=1.0
.param cwire=1.5e-16
.param vripple=0.0
"""


def test_conditions_keep_models_temperature_and_passives_only():
    import model_bench
    kept = model_bench.conditions(HEADER_TT)
    assert kept == [".include 7nm_TT.pm", ".temp 27", ".param vdd=0.7", ".param rfac=1.0",
                    ".param cwire=1.5e-16"]
    # another kit folder, seed and ripple are the same conditions; another temperature or
    # wire load is not
    moved = HEADER_TT.replace("/opt/kit", "/elsewhere").replace("seed=3", "seed=9") \
        .replace("vripple=0.0", "vripple=0.02")
    assert model_bench.conditions(moved) == kept
    assert model_bench.conditions(HEADER_TT.replace(".temp 27", ".temp -40")) != kept
    assert model_bench.conditions(HEADER_TT.replace("cwire=1.5e-16", "cwire=3e-16")) != kept


def fitted():
    """A fitted set whose quadratic terms are of the size the line's fits give, band 4's zero."""
    result = fit.fit_all(VDD, *inputs())
    result["p"] = [value * PS for value in (-7.7e-3, 0.186, 0.030, 0.101, -1.62e-14, -0.037,
                                            -0.115, -0.197)]
    return result


def test_package_values_read_every_parameter_and_skip_comments():
    values = fit.package_values(fit.render(fitted(), "1.000000e+00"))
    assert values["VDD"] == [0.7]
    assert len(values["band_quadratic"]) == 8
    assert len(values["up_coef[2]"]) == 4
    assert "drive_knot" in values and "WINDOW" in values


def nudged(result, key, index, change):
    """result with one number of one parameter moved by change (relative) or set (absolute)."""
    moved = {name: (np.array(value, dtype=float) if isinstance(value, (list, np.ndarray))
                    else value) for name, value in result.items()}
    if isinstance(change, tuple):
        moved[key][index] = change[1]
    else:
        moved[key][index] *= 1 + change
    return moved


def test_sets_agree_on_a_zero_term_in_float_noise_in_either_order():
    base = fitted()
    noisy = nudged(base, "p", 4, ("set", -1.94e-14 * PS))
    first, second = fit.render(base, "one"), fit.render(noisy, "other")
    assert first != second
    assert fit.sets_agree(first, second)[0]
    assert fit.sets_agree(second, first)[0]


@pytest.mark.parametrize("key, index", [("t0", 2), ("q", 5), ("i_up", None), ("c_ctrl", None)])
def test_sets_differ_on_a_moved_delay_or_current_in_either_order(key, index):
    base = fitted()
    if key == "i_up":
        moved = dict(base, up=[list(row) for row in base["up"]])
        moved["up"][1][0] *= 1.001
    elif index is None:
        moved = dict(base, **{key: base[key] * 1.001})
    else:
        moved = nudged(base, key, index, 0.001)
    first, second = fit.render(base, "one"), fit.render(moved, "other")
    assert not fit.sets_agree(first, second)[0]
    assert not fit.sets_agree(second, first)[0]
    # a move within the relative tolerance still agrees
    if key == "c_ctrl":
        assert fit.sets_agree(first, fit.render(dict(base, c_ctrl=base["c_ctrl"] * 1.00002),
                                                "close"))[0]


def test_sets_differ_on_a_missing_parameter_and_garbled_packages_fail():
    text = fit.render(fitted(), "one")
    short = "\n".join(line for line in text.splitlines() if "PUMP_CAP_DN" not in line)
    assert not fit.sets_agree(text, short)[0]
    assert not fit.sets_agree(short, text)[0]
    with pytest.raises(fit.FitError):
        fit.sets_agree(text, "// nothing here\n")
    with pytest.raises(fit.FitError):
        fit.package_values("      3'd0: return 1.0e+00;\n")
    with pytest.raises(fit.FitError):
        fit.package_values("  function automatic real band_charge(input logic [2:0] band);\n"
                           "      3'd0: return nothing;\n")


def committed_folder(tmp_path, monkeypatch):
    import model_bench
    import runs
    monkeypatch.setattr(model_bench, "PARAMS", tmp_path / "params")
    (tmp_path / "params").mkdir()
    run = runs.Run.__new__(runs.Run)
    run.bench, run.folder, run.vdd, run.params = "loop", tmp_path / "run", VDD, {}
    run.folder.mkdir()
    (run.folder / "header.spice").write_text(HEADER_TT)
    line, pump, timing = inputs()
    fit.save_inputs(tmp_path / "params" / "tt.inputs.json", VDD, line, pump, timing,
                    model_bench.conditions(HEADER_TT), "test set")
    result = fit.fit_all(VDD, line, pump, timing)
    (tmp_path / "params" / "tt.sv").write_text(fit.render(result, "the test"))
    return model_bench, run, result


def test_committed_set_is_found_by_conditions_and_fitted_again(tmp_path, monkeypatch):
    model_bench, run, result = committed_folder(tmp_path, monkeypatch)
    found = model_bench.committed_set(run)
    assert found is not None
    again, _, params = found
    assert params.name == "tt.sv"
    assert again["q"] == pytest.approx(result["q"])
    assert (run.folder / "fit_inputs.json").exists()
    # no set at other conditions
    (run.folder / "header.spice").write_text(HEADER_TT.replace(".temp 27", ".temp 125"))
    assert model_bench.committed_set(run) is None


def test_a_stale_committed_set_fails(tmp_path, monkeypatch):
    model_bench, run, result = committed_folder(tmp_path, monkeypatch)
    path = tmp_path / "params" / "tt.sv"
    text = path.read_text()
    value = f"{result['vdd']:.6e}"
    assert value in text
    path.write_text(text.replace(value, f"{2 * result['vdd']:.6e}", 1))
    with pytest.raises(model_bench.StaleSet):
        model_bench.committed_set(run)


def test_set_agreement_tells_a_fresh_fit_from_another(tmp_path, monkeypatch):
    model_bench, run, result = committed_folder(tmp_path, monkeypatch)
    fresh = tmp_path / "fresh.sv"
    fresh.write_text(fit.render(result, "a fresh run"))
    assert model_bench.set_agreement(run, fresh) == 1
    fresh.write_text(fit.render(dict(result, vdd=2 * result["vdd"]), "a fresh run"))
    assert model_bench.set_agreement(run, fresh) == 0
    (run.folder / "header.spice").write_text(HEADER_TT.replace(".temp 27", ".temp 125"))
    assert model_bench.set_agreement(run, fresh) is None


def test_keep_writes_the_figures_with_their_conditions(tmp_path, monkeypatch):
    line, pump, timing = inputs()
    source = tmp_path / "fit_inputs.json"
    fit.save_inputs(source, VDD, line, pump, timing, [".temp 27"])
    kept = tmp_path / "tt.inputs.json"
    monkeypatch.setattr(sys, "argv", ["fit.py", str(source), "--out", str(tmp_path / "tt.sv"),
                                      "--keep", str(kept), "--source", "a run"])
    assert fit.main() == 0
    import json
    data = json.loads(kept.read_text())
    assert data["conditions"] == [".temp 27"]
    assert data["generated"].startswith("Generated by model/fit.py from a run")
    # figures without conditions cannot be kept
    fit.save_inputs(source, VDD, line, pump, timing)
    assert fit.main() == 1
