"""Tests of the jitter bench's budget and kick analysis."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "tools")]

import jitter  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicedata import SpiceDataError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = jitter.PERIOD
FS = 1e-15


def close(value, expected, tolerance=1e-3):
    return abs(value - expected) <= tolerance * abs(expected)


# edge variance of white noise
def test_white_variance_constant():
    print("white: constant gamma and density over 30 ps")
    tau = np.linspace(0, 30e-12, 7)
    value = jitter.white_variance(tau, np.full(7, 8e3), np.full(7, 2e-23))
    expected = 0.5 * 8e3 ** 2 * 2e-23 * 30e-12
    assert close(value, expected, 1e-9)
    assert not close(value, 2 * expected) and not close(value, expected / 2)


def test_white_variance_order_and_sign():
    print("white: points in either order, gamma of either sign")
    tau = np.array([0.0, 10e-12, 25e-12])
    gamma = np.array([1e3, 4e3, 2e3])
    white = np.array([1e-23, 3e-23, 2e-23])
    forward = jitter.white_variance(tau, gamma, white)
    assert close(jitter.white_variance(tau[::-1], gamma[::-1], white[::-1]), forward, 1e-12)
    assert close(jitter.white_variance(tau, -gamma, white), forward, 1e-12)


def test_flicker_gain_keeps_sign():
    print("flicker: gain is the integral of gamma times root K")
    tau = np.linspace(0, 20e-12, 5)
    gain = jitter.flicker_gain(tau, np.full(5, -5e3), np.full(5, 4e-17))
    assert close(gain, -5e3 * math.sqrt(4e-17) * 20e-12, 1e-9)
    # opposite lobes cancel, as a slow current moves both edges of the pair
    both = jitter.flicker_gain(np.array([0, 1, 2, 3]) * 1e-12, np.array([1e3, 1e3, -1e3, -1e3]),
                               np.full(4, 1e-17))
    assert abs(both) < 1e-30


@pytest.mark.parametrize("gamma, density", [
    (np.array([1e3, np.nan, 1e3]), np.full(3, 1e-23)),
    (np.full(3, 1e3), np.array([1e-23, -1e-23, 1e-23])),
    (np.full(2, 1e3), np.full(3, 1e-23)),
])
def test_curves_refuse_bad_input(gamma, density):
    print("curves: NaN, negative density and mismatched lengths fail")
    tau = np.arange(3) * 1e-12
    with pytest.raises(MeasureError):
        jitter.white_variance(tau, gamma, density)


def test_two_kicks_at_one_time_fail():
    print("curves: a repeated kick time fails")
    with pytest.raises(MeasureError):
        jitter.white_variance(np.array([0.0, 1e-12, 1e-12]), np.ones(3), np.ones(3))


# spectra and loop
def test_sampled_white_keeps_its_share():
    print("sampled white: its variance spreads to half the clock frequency")
    variance = (100 * FS) ** 2
    frequency = jitter.grid()
    kept = jitter.rms(frequency, jitter.sampled_white(variance, frequency)) ** 2 / variance
    assert close(kept, (jitter.BAND_HIGH - jitter.BAND_LOW) / (jitter.FREQUENCY / 2), 1e-6)


def test_high_pass_known_bandwidth():
    print("high-pass: a white density through a 100 MHz first-order high-pass")
    frequency = jitter.grid(4001)
    density = np.full(frequency.size, 1e-34)
    bandwidth = 100e6
    assert close(float(jitter.high_pass(bandwidth, bandwidth)), 0.5, 1e-12)
    value = jitter.rms(frequency, density * jitter.high_pass(frequency, bandwidth)) ** 2
    low, high = frequency[0], frequency[-1]
    expected = 1e-34 * (high - low - bandwidth * (math.atan(high / bandwidth)
                                                  - math.atan(low / bandwidth)))
    assert close(value, expected, 1e-4)
    wrong = 1e-34 * (high - low - 2 * bandwidth * (math.atan(high / bandwidth / 2)
                                                   - math.atan(low / bandwidth / 2)))
    assert not close(value, wrong, 1e-2)


def test_flicker_integral():
    print("flicker: K / f from 10 kHz to 1 GHz is K ln(1e5)")
    frequency = jitter.grid(4001)
    value = jitter.rms(frequency, 1e-30 / frequency) ** 2
    assert close(value, 1e-30 * math.log(1e5), 1e-4)


def test_pump_density():
    print("pump: S duty T^2 / Icp^2")
    value = jitter.pump_density(np.array([4e-22]), 0.06, 100e-6)
    assert close(float(value[0]), 4e-22 * 0.06 * PERIOD ** 2 / 1e-8, 1e-12)
    with pytest.raises(MeasureError):
        jitter.pump_density(np.array([4e-22]), 1.5, 100e-6)


def sources(**changes):
    frequency = jitter.grid()
    base = {"line_white": (50 * FS) ** 2, "line_flicker": 0.0,
            "vpb": np.zeros(frequency.size), "vpb_slope": 1e-9,
            "pump": np.zeros(frequency.size), "pump_duty": 0.06, "pump_current": 1e-4,
            "shared_white": 0.0, "shared_flicker": 0.0, "gate_white": 0.0,
            "gate_flicker": 0.0, "line_dummies": 0, "reference_dummies": 0}
    base.update(changes)
    return base


def white_through(variance, frequency, bandwidth, shape):
    """Analytic integral of a sampled white edge variance through a first-order high or
    low-pass over the grid."""
    high, low = frequency[-1], frequency[0]
    arc = bandwidth * (math.atan(high / bandwidth) - math.atan(low / bandwidth))
    kept = arc if shape == "low" else high - low - arc
    return variance / (jitter.FREQUENCY / 2) * kept


def test_budget_line_white_is_high_passed():
    print("budget: sixteen elements of white jitter, high-passed by the loop")
    total, shares, frequency, _ = jitter.budget(sources(), 100e6)
    expected = white_through(16 * (50 * FS) ** 2, frequency, 100e6, "high")
    assert close(shares["line_thermal"] ** 2, expected, 1e-3)
    assert close(total, shares["line_thermal"], 1e-12)


def test_budget_line_gate_is_high_passed():
    print("budget: the line gate and the line's dummy, high-passed like the elements")
    variance = (60 * FS) ** 2
    _, shares, frequency, _ = jitter.budget(
        sources(line_white=0.0, gate_white=variance), 80e6)
    assert close(shares["input_line"] ** 2,
                 white_through(variance, frequency, 80e6, "high"), 1e-3)
    assert close(shares["input_path"] ** 2,
                 shares["input_line"] ** 2 + shares["input_reference"] ** 2, 1e-9)
    # one dummy element of the same variance doubles the line's part
    _, dummy, *_ = jitter.budget(sources(line_white=variance, gate_white=variance,
                                         line_dummies=1), 80e6)
    assert close(dummy["input_line"] ** 2, 2 * shares["input_line"] ** 2, 1e-9)


def test_budget_reference_is_low_passed():
    print("budget: the reference gate and the detector's dummies, low-passed by the loop")
    variance = (60 * FS) ** 2
    _, shares, frequency, _ = jitter.budget(
        sources(line_white=variance, reference_dummies=3), 80e6)
    assert close(shares["input_reference"] ** 2,
                 white_through(3 * variance, frequency, 80e6, "low"), 1e-3)
    assert close(shares["input_dummies"], shares["input_reference"], 1e-12)
    assert shares["input_line"] == 0.0 and shares["input_shared"] == 0.0
    # the same source under the high-pass carries far more at this bandwidth
    _, line, *_ = jitter.budget(sources(line_white=variance, line_dummies=3), 80e6)
    assert line["input_line"] > 2 * shares["input_reference"]
    # and the low-pass keeps more as the bandwidth grows
    _, wide, *_ = jitter.budget(sources(line_white=variance, reference_dummies=3), 160e6)
    assert close(wide["input_reference"] ** 2,
                 white_through(3 * variance, frequency, 160e6, "low"), 1e-3)
    assert wide["input_reference"] > 1.3 * shares["input_reference"]


def test_budget_shared_buffer_passes_everything():
    print("budget: the shared buffer reaches tap 16 at every frequency")
    variance = (60 * FS) ** 2
    _, shares, frequency, _ = jitter.budget(
        sources(line_white=0.0, shared_white=variance, shared_flicker=1e-30), 80e6)
    expected = variance / (jitter.FREQUENCY / 2) * (frequency[-1] - frequency[0])
    assert close(shares["input_shared"] ** 2, expected + 1e-30 * math.log(1e5), 1e-3)
    assert close(shares["input_receiver"], shares["input_shared"], 1e-12)
    # a gate's noise splits between the two paths and comes back whole
    _, gate, *_ = jitter.budget(sources(line_white=0.0, gate_white=variance), 80e6)
    assert close(gate["input_receiver"] ** 2, expected, 1e-3)


def test_budget_sums_in_squares_either_way():
    print("budget: line and input path swapped give the same total, shares swapped")
    one = jitter.budget(sources(line_white=0.0, line_flicker=1e-30,
                                shared_white=(80 * FS) ** 2), 50e6)
    two = jitter.budget(sources(line_white=0.0, line_flicker=1e-30 / 4,
                                shared_white=(40 * FS) ** 2), 50e6)
    assert one[1]["input_path"] > one[1]["line_flicker"] / 100
    assert close(one[1]["input_path"], 2 * two[1]["input_path"], 1e-9)
    assert close(one[1]["line_flicker"], 2 * two[1]["line_flicker"], 1e-9)
    for total, shares, *_ in (one, two):
        assert close(total, math.sqrt(sum(shares[name] ** 2 for name in jitter.BUDGET_FS)),
                     1e-12)


def test_input_parts_sum_in_squares_either_way():
    print("budget: the input path's parts in either order give one input path")
    variance = (70 * FS) ** 2
    one = jitter.budget(sources(line_white=(30 * FS) ** 2, shared_white=variance,
                                gate_white=variance / 4, line_dummies=1,
                                reference_dummies=3), 60e6)[1]
    two = jitter.budget(sources(line_white=(30 * FS) ** 2, shared_white=variance / 4,
                                gate_white=variance, line_dummies=1,
                                reference_dummies=3), 60e6)[1]
    for shares in (one, two):
        parts = sum(shares[name] ** 2 for name in jitter.INPUT_PARTS)
        assert close(shares["input_path"] ** 2, parts, 1e-9)
        assert close(shares["input_path"] ** 2,
                     shares["input_receiver"] ** 2 + shares["input_dummies"] ** 2, 1e-9)
    assert one["input_shared"] > 1.9 * two["input_shared"]
    assert two["input_line"] > one["input_line"] and two["input_reference"] > one["input_reference"]


def test_budget_refuses_a_missing_source():
    print("budget: a missing receiver source fails")
    incomplete = sources()
    del incomplete["gate_white"]
    with pytest.raises(MeasureError):
        jitter.budget(incomplete, 50e6)


def test_budget_table_lists_every_term():
    print("budget: the log carries each term beside its budget and the total")
    figures = {f"rj_{name}_fs": 100.0 for name in list(jitter.BUDGET_FS) + list(jitter.INPUT_PARTS)}
    figures["rj_fs"] = 250.0
    lines = jitter.budget_table(figures)
    assert any("line_thermal" in line and line.split()[-1] == "310" for line in lines)
    assert "397" in lines[-1] and "440" in lines[-1] and "250" in lines[-1]
    assert math.isclose(math.sqrt(sum(value ** 2 for value in jitter.BUDGET_FS.values())),
                        jitter.BUDGET_TOTAL_FS, abs_tol=1)
    with pytest.raises(KeyError):
        jitter.budget_table({"rj_fs": 250.0})


def test_budget_pump_is_low_passed():
    print("budget: the pump passes below the bandwidth only")
    frequency = jitter.grid()
    flat = np.full(frequency.size, 1e-22)
    _, narrow, *_ = jitter.budget(sources(line_white=0.0, pump=flat), 10e6)
    _, wide, *_ = jitter.budget(sources(line_white=0.0, pump=flat), 100e6)
    assert wide["pump"] > 2.5 * narrow["pump"]


# noise spectra
def test_white_and_flicker_fit():
    print("fit: W + K / f read back from a spectrum file")
    waves = jitter.spicedata.read_wrdata(CASES / "jitter_noise_good.txt", ["noise"])
    frequency, value = waves["noise"]
    white, flicker = jitter.white_and_flicker(frequency, value ** 2)
    assert close(white, 2e-23, 1e-3) and close(flicker, 4e-17, 1e-3)


def test_garbled_spectrum_fails():
    print("fit: a garbled spectrum file fails")
    with pytest.raises(SpiceDataError):
        jitter.spicedata.read_wrdata(CASES / "jitter_noise_garbled.txt", ["noise"])


def test_missing_spectrum_fails(tmp_path):
    print("fit: a missing noise run fails")
    with pytest.raises(SpiceDataError):
        jitter.read_spectra(tmp_path, "element", {"outb": 1})


def test_negative_density_fails():
    print("fit: a density that is not positive fails")
    with pytest.raises(MeasureError):
        jitter.white_and_flicker(np.logspace(4, 9, 6), np.array([1, 1, 0, 1, 1, 1]) * 1e-23)


# kicks
def pwl_points(text):
    values = np.array([float(item) for item in text.split()]).reshape(-1, 2)
    return values[:, 0], values[:, 1]


def test_kick_schedule_leads_each_group_with_a_clean_cycle():
    print("kicks: groups of three, each after its own clean cycle")
    schedule = jitter.kick_cycles(7)
    settle, group = jitter.SETTLE_CYCLES, jitter.GROUP_KICKS
    assert schedule[0] == (settle + 1, settle)
    assert schedule[group] == (settle + group + 2, settle + group + 1)
    assert len({cycle for cycle, _ in schedule}) == 7
    assert not {cycle for cycle, _ in schedule} & {clean for _, clean in schedule}
    assert jitter.cycles_needed(7) == schedule[-1][0] + 2


def test_kick_waves_carry_charge_and_step():
    print("kicks: each pulse carries its charge, a vpb step its height on its elements only")
    kicks = [("outb", 60e-12), ("lin", 15e-12), ("vpb_2", -30e-12), ("vpb_all", -30e-12)]
    waves, marker = jitter.kick_waves(kicks, 0.1e-15, 4e-3)
    assert set(waves) == {"ikoutb", "iklin", "vq1", "vq2", "vq3"}
    time, current = pwl_points(waves["ikoutb"])
    assert np.all(np.diff(time) > 0)
    assert close(jitter.integral(current, time), 0.1e-15, 1e-9)
    cycle = jitter.kick_cycles(4)[0][0]
    assert close(time[1], jitter.CLOCK_CROSSING + cycle * PERIOD + 60e-12, 1e-9)
    for name, pulses in (("vq1", 1), ("vq2", 2), ("vq3", 1)):
        time, value = pwl_points(waves[name])
        assert np.count_nonzero(value == 4e-3) == 2 * pulses
    assert np.all(pwl_points(marker)[1] == 0)


def test_marker_repeats_corners_in_every_cycle_of_a_group():
    print("kicks: the clean cycle and each kicked cycle share every corner of the group")
    kicks = [("outb", 60e-12), ("out", 90e-12), ("ckb", 5e-12), ("lin", 15e-12)]
    _, marker = jitter.kick_waves(kicks, 0.1e-15, 4e-3)
    time = pwl_points(marker)[0][1:]
    since = time - jitter.CLOCK_CROSSING
    cycle = np.floor(since / PERIOD + 1e-6).astype(int)
    phase = np.round((since - cycle * PERIOD) * 1e15)
    clean = jitter.kick_cycles(4)[0][1]
    patterns = [sorted(phase[cycle == index]) for index in range(clean, clean + 4)]
    assert len(patterns[0]) == 12 and all(item == patterns[0] for item in patterns)


def test_overlapping_kicks_fail():
    print("kicks: two kicks on one source that overlap fail, and an unknown node fails")
    with pytest.raises(MeasureError):
        jitter.kick_waves([("outb", 0.0), ("outb", -PERIOD)], 0.1e-15, 4e-3)
    with pytest.raises(MeasureError):
        jitter.kick_waves([("nokit", 0.0)], 0.1e-15, 4e-3)


def synthetic_delays(shifts, base=140e-12, drift=0.0):
    schedule = jitter.kick_cycles(len(shifts))
    delays = base + drift * np.arange(schedule[-1][0] + 1)
    for (cycle, _), shift in zip(schedule, shifts):
        delays[cycle] += shift
    return delays


def test_sensitivities_sign_and_size():
    print("kicks: an edge moved later by a positive kick gives a positive gamma")
    delays = synthetic_delays([300 * FS, -800 * FS, 0.0, 50 * FS], drift=1 * FS)
    gamma, spread = jitter.sensitivities(delays, [0.1e-15] * 3 + [4e-3])
    assert np.allclose(gamma, [3000 + 10, -8000 + 20, 30, 51 * FS / 4e-3], rtol=1e-6)
    assert close(spread, 4 * FS, 1e-6)
    swapped, _ = jitter.sensitivities(delays, [-0.1e-15] * 3 + [-4e-3])
    assert np.allclose(swapped, -gamma)


def test_sensitivities_need_every_cycle_and_size():
    print("kicks: a run cut short or a kick of no size fails")
    with pytest.raises(MeasureError):
        jitter.sensitivities(synthetic_delays([1 * FS, 2 * FS])[:-1], [0.1e-15] * 2)
    with pytest.raises(MeasureError):
        jitter.sensitivities(synthetic_delays([1 * FS, 2 * FS]), [0.1e-15, 0.0])


def test_cycle_delays():
    print("kicks: delay from each clock crossing to the next tap edge")
    clock = np.arange(4) * PERIOD + 60e-12
    tap = np.array([-100e-12, *(clock + 140e-12)])
    assert np.allclose(jitter.cycle_delays(clock, tap, 4), 140e-12)
    with pytest.raises(MeasureError):
        jitter.cycle_delays(clock, tap[:3], 4)


def test_noise_deck_reads_the_right_plot():
    print("noise deck: the n-th run's spectrum is plot noise(2n-1), counted per node")
    deck = jitter.noise_deck("test", [], ["a", "b"], "vin",
                             [("a", {"vha": 0.1}), ("b", {"vhb": 0.2}), ("a", {"vha": 0.3})], "x")
    assert "setplot noise5\nwrdata x_a_001.txt" in deck
    assert "setplot noise3\nwrdata x_b_000.txt" in deck
    assert ".options sparse" in deck


def test_kick_plan_stretches_with_the_corner():
    print("kicks: offsets stretch with the measured receiver and element times")
    at_tt = dict()
    for node, offset in jitter.kick_plan(jitter.RECEIVER_AT_TT, jitter.ELEMENT_INPUT_AT_TT,
                                         26e-12):
        at_tt.setdefault(node, []).append(offset)
    slow = dict()
    for node, offset in jitter.kick_plan(1.5 * jitter.RECEIVER_AT_TT,
                                         jitter.ELEMENT_INPUT_AT_TT + 10e-12, 26e-12):
        slow.setdefault(node, []).append(offset)
    assert np.allclose(slow["lin"], 1.5 * np.array(at_tt["lin"]))
    assert close(at_tt["out"][-1] - jitter.ELEMENT_INPUT_AT_TT, 45e-12, 1e-9)
    assert slow["out"][0] > at_tt["out"][0]
    assert set(jitter.VPB_KICKS) <= set(at_tt)


def test_vpb_window_is_clear_of_edges():
    print("vpb: the step ramps while no edge is in elements 1 to 3")
    element_input, delay = jitter.ELEMENT_INPUT_AT_TT, 26e-12
    start = jitter.vpb_window(element_input, delay)
    end = start + 2 * jitter.VPB_RAMP + jitter.VPB_FLAT
    assert start + jitter.VPB_RAMP < element_input - delay
    assert end - jitter.VPB_RAMP > element_input + 2 * delay
    # the falling edges half a period before and after
    assert start > element_input + 2 * delay - PERIOD / 2
    assert end < element_input - delay + PERIOD / 2


# vpb as a common node
def test_vpb_loads_counts_elements_on_vpb():
    print("vpb load: elements of the line on vpb, from the netlist")
    cells = (CASES / "jitter_vpb_element.sp").read_text()
    assert jitter.vpb_loads(cells, (CASES / "jitter_vpb_line.sp").read_text()) == 3
    assert jitter.vpb_loads((ROOT / "circuits" / "dactap_mcbl.sp").read_text(),
                            (ROOT / "circuits" / "dactap_vcdl.sp").read_text()) == 20


def test_vpb_loads_refuse_a_netlist_without_the_line():
    print("vpb load: a netlist without the line or without the element fails")
    cells = (CASES / "jitter_vpb_element.sp").read_text()
    with pytest.raises(SpiceDataError):
        jitter.vpb_loads(cells, "")
    with pytest.raises(SpiceDataError):
        jitter.vpb_loads("", (CASES / "jitter_vpb_line.sp").read_text())


def test_vpb_deck_loads_half_high_half_low():
    print("vpb load: every copy on vpb, half with the input high")
    deck = jitter.vpb_noise_deck(0.33, 2, 20)
    copies = [line.split() for line in deck.splitlines() if line.startswith("Xl")]
    assert len(copies) == 20 and all(fields[3] == "vpb" for fields in copies)
    assert sum(fields[1] == "vdd" for fields in copies) == 10
    assert "Vb1 b1 0 {1*vdd}" in deck
    assert f"{jitter.VPB_NOISE_STOP:.0e}" in deck


def test_line_transfer():
    print("transit: one at low frequency, a null at 1 / (N d), a known value between")
    delay = 26e-12
    low, null, middle = jitter.line_transfer(np.array([1e3, 1 / (17 * delay), 1e9]), 17, delay)
    assert close(low, 1.0, 1e-6) and abs(null) < 1e-20
    phase = math.pi * 1e9 * delay
    assert close(middle, (math.sin(17 * phase) / (17 * math.sin(phase))) ** 2, 1e-9)
    assert not close(middle, 1.0, 0.1)
    with pytest.raises(MeasureError):
        jitter.line_transfer(np.array([1 / delay]), 17, delay)


def test_folded_density():
    print("folding: a flat density adds its images, one that ends low adds nothing")
    band = jitter.grid(101)
    frequency = np.logspace(3, 10.5, 200)
    flat = np.full(frequency.size, 1e-16)
    assert np.allclose(jitter.folded_density(frequency, flat, band, 1, 1e-15, images=2),
                       5e-16, rtol=1e-6)
    falling = np.maximum(1e-16 / (1 + (frequency / 1e7) ** 8), 1e-60)
    assert np.allclose(jitter.folded_density(frequency, falling, band, 1, 1e-15, images=2),
                       jitter.on_grid(frequency, band, falling), rtol=1e-6, atol=1e-22)
    with pytest.raises(MeasureError):
        jitter.folded_density(frequency[:100], flat[:100], band, 1, 1e-15, images=2)


def test_vpb_sensitivity_and_check():
    print("vpb: per element from the common step, its ratio to the singles and to Kdl")
    kicks = {"vpb_all": 3.3e-10, "vpb_1": 1e-10, "vpb_2": 1.1e-10, "vpb_3": 1.2e-10}
    element, sum_ratio, kdl_ratio = jitter.vpb_sensitivity(kicks, -16 * 0.1e-9, -0.5)
    assert close(element, 1.1e-10, 1e-9)
    assert close(sum_ratio, 1.0, 1e-9)
    assert close(kdl_ratio, 1.1e-10 / 2e-10, 1e-9)
    # the ratio follows whichever side is larger
    assert jitter.vpb_sensitivity({**kicks, "vpb_all": 6.6e-10}, -1.6e-9, -0.5)[1] > 1.9
    assert jitter.vpb_sensitivity({**kicks, "vpb_1": 4.3e-10}, -1.6e-9, -0.5)[1] < 0.6
    with pytest.raises(MeasureError):
        jitter.vpb_sensitivity({**kicks, "vpb_all": -3.3e-10}, -1.6e-9, -0.5)
    with pytest.raises(MeasureError):
        jitter.vpb_sensitivity({"vpb_all": 3.3e-10}, -1.6e-9, -0.5)


def test_the_bias_point_deck_shunts_every_node():
    print("the V-to-I's tap node met a singular matrix at tt without the shunt")
    deck = jitter.bias_deck(0.398)
    assert ".options rshunt=1e13" in deck and "Vc vctrl 0 0.398000" in deck


# dummy elements and the receiver's gates, from the netlists
def netlists():
    cells = "".join((ROOT / "circuits" / f"{name}.sp").read_text()
                    for name in ("dactap_mcbl", "dactap_pfd", "dactap_inbuf"))
    parents = "".join((ROOT / "circuits" / f"{name}.sp").read_text()
                      for name in ("dactap_vcdl", "dactap_core"))
    return cells, parents


def test_path_dummies_of_the_line():
    print("dummies: one in the line's path, two on the reference, one on the feedback")
    assert jitter.path_dummies(*netlists()) == {"line": 1, "reference": 2, "feedback": 1}


def test_path_dummies_refuse_swapped_detector_inputs():
    print("dummies: a detector with its inputs swapped finds no reference path and fails")
    cells, parents = netlists()
    swapped = parents.replace("Xpfd refd fb", "Xpfd fb refd")
    assert swapped != parents
    with pytest.raises(SpiceDataError):
        jitter.path_dummies(cells, swapped)


def test_path_dummies_refuse_a_broken_reference():
    print("dummies: a line whose reference path ends nowhere fails")
    cells, _ = netlists()
    parents = (CASES / "jitter_vcdl_open_reference.sp").read_text()
    with pytest.raises(SpiceDataError):
        jitter.path_dummies(cells, parents)
    with pytest.raises(SpiceDataError):
        jitter.path_dummies(cells, "")


def test_reference_gate_is_a_copy():
    print("receiver: the reference gate is the line gate device for device")
    cells, _ = netlists()
    assert jitter.reference_gate_is_copy(cells) > 0
    changed = cells.replace("Nnro1 ref ref_b vss vss nmos_lvt l=20n nfin=2",
                            "Nnro1 ref ref_b vss vss nmos_lvt l=20n nfin=1")
    assert changed != cells
    with pytest.raises(SpiceDataError):
        jitter.reference_gate_is_copy(changed)
    with pytest.raises(SpiceDataError):
        jitter.reference_gate_is_copy("")


def test_the_receiver_noise_deck_shunts_every_node():
    print("the unloaded reference gate met a singular matrix at ss without the shunt")
    deck = jitter.receiver_noise_deck([("ckb", {"vck": 0.1, "vhckb": 0.5})])
    assert ".options rshunt=1e13" in deck and "alter @vck[dc] = 0.100000" in deck
