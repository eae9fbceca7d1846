"""Tests of the edge and loop measurements."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 2.4e9
PS = 1e-12


def square(period, duty, cycles, rise=20 * PS, step=0.5 * PS, delay=0.0, vdd=0.7):
    """A trapezoid clock whose mid-level crossings are known exactly."""
    time = np.arange(0, cycles * period, step)
    phase = ((time - delay) % period)
    high = duty * period
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < high, 1.0,
                              np.where(phase < high + rise, 1 - (phase - high) / rise, 0.0)))
    return time, value * vdd


# crossings
def test_crossings_rise_and_fall_of_a_known_clock():
    time, value = square(PERIOD, 0.4, 6, delay=100 * PS)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    expected_rise = 100 * PS + 10 * PS + PERIOD * np.arange(rises.size)
    assert np.allclose(rises, expected_rise, atol=1e-15)
    assert np.allclose(falls - rises[:falls.size], 0.4 * PERIOD, atol=1e-15)


def test_crossings_swapped_edge_differs_by_the_high_time():
    time, value = square(PERIOD, 0.3, 4)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    assert falls[0] - rises[0] == pytest.approx(0.3 * PERIOD, abs=1e-15)


def test_crossings_interpolates_between_points():
    rises = measure.crossings([0.0, 1.0], [0.0, 0.7], 0.35)
    assert rises[0] == pytest.approx(0.5)
    rises = measure.crossings([0.0, 1.0], [0.0, 0.7], 0.175)
    assert rises[0] == pytest.approx(0.25)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0], [0.0, 0.5, 0.7]),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
    ([0.0], [0.0]),
])
def test_crossings_rejects_garbled_waves(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.35)


def test_crossings_rejects_an_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 0.7], 0.35, "both")


# pairing and phase error
def test_pair_errors_sign_follows_a_late_line():
    ref = PERIOD * np.arange(1, 11)
    late = measure.pair_errors(ref, ref + 3 * PS, PERIOD)
    early = measure.pair_errors(ref, ref - 3 * PS, PERIOD)
    assert np.allclose(late, 3 * PS)
    assert np.allclose(early, -3 * PS)


def test_pair_errors_rejects_a_missing_or_slipped_edge():
    ref = PERIOD * np.arange(1, 11)
    with pytest.raises(MeasureError):
        measure.pair_errors(ref, [], PERIOD)
    with pytest.raises(MeasureError):
        measure.pair_errors(ref, ref[1:], PERIOD)


def test_settled_needs_enough_values():
    assert list(measure.settled([1, 2, 3, 4], 2)) == [3, 4]
    with pytest.raises(MeasureError):
        measure.settled([1, 2, 3], 4)


# peak to peak and delays
@pytest.mark.parametrize("values", [[1.0, 5.0, 3.0], [5.0, 1.0, 3.0], [3.0, 1.0, 5.0]])
def test_peak_to_peak_in_any_order(values):
    assert measure.peak_to_peak(values) == 4.0


def test_peak_to_peak_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.peak_to_peak([])


def test_edge_delays_fold_across_a_period():
    starts = PERIOD * np.arange(0, 20)
    wobble = 0.6 * PS * np.sin(np.arange(19))
    ends = starts[:-1] + PERIOD - 0.2 * PS + wobble
    delays = measure.edge_delays(starts, ends, PERIOD)
    assert measure.peak_to_peak(delays) == pytest.approx(measure.peak_to_peak(wobble), abs=1e-16)


def test_edge_delays_of_a_known_delay():
    starts = PERIOD * np.arange(0, 10)
    delays = measure.edge_delays(starts, starts + 250 * PS, PERIOD)
    assert np.allclose(delays, 250 * PS)


def test_edge_delays_need_an_earlier_start():
    with pytest.raises(MeasureError):
        measure.edge_delays([1.0], [0.5], PERIOD)


# spacing and duty
def test_spacing_error_of_even_phases_is_zero():
    edges = PERIOD / 8 * np.arange(8)
    assert measure.spacing_error(edges, PERIOD) == pytest.approx(0, abs=1e-18)


def edges_from_errors(errors_ps):
    space = PERIOD / 8 + np.array(errors_ps) * PS
    assert abs(space.sum() - PERIOD) < 1e-18
    return np.concatenate(([0.0], np.cumsum(space[:-1])))


@pytest.mark.parametrize("errors_ps", [
    [3.0, -1.0, 0, 0, 0, 0, 0, -2.0],
    [-2.0, 0, 0, 0, 0, 0, -1.0, 3.0],
    [-3.0, 1.0, 0, 0, 0, 0, 0, 2.0],
    [2.0, 0, 0, 0, 0, 0, 1.0, -3.0],
])
def test_spacing_error_picks_the_worst_in_either_order(errors_ps):
    edges = edges_from_errors(errors_ps)
    assert measure.spacing_error(edges, PERIOD) == pytest.approx(3 * PS, rel=1e-6)


def test_spacing_wrap_carries_a_long_line():
    edges = PERIOD / 8 * np.arange(8)
    edges[7] += 3.5 * PS
    space = measure.spacings(edges, PERIOD)
    assert space[-1] == pytest.approx(PERIOD / 8 - 3.5 * PS)
    assert space[-2] == pytest.approx(PERIOD / 8 + 3.5 * PS)


def test_duty_of_a_known_clock():
    time, value = square(PERIOD, 0.46, 8)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    assert np.allclose(measure.duty(rises, falls), 0.46, atol=1e-9)


def test_duty_needs_one_fall_a_cycle():
    with pytest.raises(MeasureError):
        measure.duty([0.0, 1.0, 2.0], [0.5])


# power
def test_mean_power_of_a_constant_draw():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -1e-3)
    assert measure.mean_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(0.7e-3, rel=1e-12)


def test_mean_power_of_a_pulse_train():
    time = np.linspace(0, 8e-9, 8001)
    current = np.where((time % 2e-9) < 1e-9, -2e-3, 0.0)
    assert measure.mean_power(time, current, 0.7, 0, 8e-9) == pytest.approx(0.7e-3, rel=2e-3)


def test_mean_power_window_must_lie_inside():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(time, np.zeros(11), 0.7, 5e-9, 12e-9)


# settling
def decay(step, offset, tau_cycles, cycles=150):
    times = PERIOD * np.arange(cycles)
    errors = offset + step * np.exp(-np.arange(cycles) / tau_cycles)
    return times, errors


@pytest.mark.parametrize("step", [20 * PS, -20 * PS])
def test_settling_does_not_move_with_offset(step):
    answers = []
    for offset in (1.8 * PS, -1.8 * PS, 0.0):
        times, errors = decay(step, offset, 8.0)
        answers.append(measure.settling_time(times, errors, 0.0, step))
    assert answers[0] == pytest.approx(answers[1], rel=1e-9)
    assert answers[0] == pytest.approx(answers[2], rel=1e-9)
    assert answers[0] == pytest.approx(8.0 * math.log(10) * PERIOD, abs=0.5 * PERIOD)


def test_settling_scales_with_the_time_constant():
    short = measure.settling_time(*decay(20 * PS, 0.0, 6.0), 0.0, 20 * PS)
    long = measure.settling_time(*decay(20 * PS, 0.0, 12.0), 0.0, 20 * PS)
    assert long / short == pytest.approx(2.0, rel=0.05)


def test_settling_counts_from_release():
    times, errors = decay(20 * PS, 0.0, 8.0)
    base = measure.settling_time(times, errors, 0.0, 20 * PS)
    moved = measure.settling_time(times + 5e-9, errors, 5e-9, 20 * PS)
    assert moved == pytest.approx(base, rel=1e-9)


def test_settling_fails_when_never_settled():
    times = PERIOD * np.arange(100)
    errors = 20 * PS * np.cos(np.arange(100) * 0.7)
    errors[-40:] = 20 * PS * np.cos(np.arange(40) * 2.1)
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors, 0.0, 20 * PS)


def test_settling_rejects_a_zero_step_or_short_record():
    times, errors = decay(20 * PS, 0.0, 8.0)
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settling_time(times[:30], errors[:30], 0.0, 20 * PS)


# settling test of the loop run
def geometric(cycles, step, gain, offset=0.0):
    return offset + step * (1 - gain) ** np.arange(cycles)


def test_settled_index_of_a_known_geometric():
    # 20 ps decaying by 0.2 a cycle: the 10-cycle means differ by under 0.05 ps
    # once 20 * 0.8^(n-20) * (1 - 0.8^10) / (10 * 0.2) * (1 - 0.8^10) < 0.05e-12
    errors = geometric(200, 20e-12, 0.2)
    index = measure.settled_index(errors)
    means = [errors[n - 10:n].mean() - errors[n - 20:n - 10].mean() for n in range(20, 200)]
    expected = 20 + next(k for k, value in enumerate(means) if abs(value) < 0.05e-12)
    assert index == expected
    assert 35 < index < 45


def test_settled_index_slower_decay_takes_longer():
    assert measure.settled_index(geometric(300, 20e-12, 0.1)) > \
        measure.settled_index(geometric(300, 20e-12, 0.2)) + 15


def test_settled_index_ignores_offset_and_sign():
    base = measure.settled_index(geometric(200, 20e-12, 0.2))
    assert measure.settled_index(geometric(200, 20e-12, 0.2, offset=1.8e-12)) == base
    assert measure.settled_index(geometric(200, -20e-12, 0.2, offset=-1.8e-12)) == base


def test_settled_index_fails_when_never_settled():
    ripple = 5e-12 * np.sin(2 * np.pi * np.arange(200) / 24)
    with pytest.raises(MeasureError):
        measure.settled_index(ripple)


def test_settled_index_whole_ripple_periods_remove_the_ripple():
    cycles = np.arange(300)
    errors = geometric(300, 20e-12, 0.2) + 5e-12 * np.sin(2 * np.pi * cycles / 24)
    assert measure.settled_index(errors, window=24) < 120


@pytest.mark.parametrize("errors", [[], [1e-12] * 15, [1e-12, float("nan")] * 20])
def test_settled_index_rejects_short_or_garbled(errors):
    with pytest.raises(MeasureError):
        measure.settled_index(errors)


# missing-pulse events
def test_nearest_errors_skip_compares_with_an_edge_missing():
    period = 400e-12
    ref = np.arange(10) * period
    fb = ref + 3e-12
    fb[4] += 20e-12
    ref_cut = np.delete(ref, 6)
    fb_cut = np.delete(fb, 2)
    times, errors = measure.nearest_errors(ref_cut, fb_cut, period)
    assert list(times) == pytest.approx(list(np.delete(ref, [2, 6])))
    assert errors[3] == pytest.approx(23e-12)
    assert np.delete(errors, 3) == pytest.approx(np.full(7, 3e-12))


def test_nearest_errors_sign_follows_the_later_edge():
    period = 400e-12
    ref = np.arange(5) * period
    _, late = measure.nearest_errors(ref, ref + 7e-12, period)
    _, early = measure.nearest_errors(ref, ref - 7e-12, period)
    assert late == pytest.approx(np.full(5, 7e-12))
    assert early == pytest.approx(np.full(5, -7e-12))


def test_nearest_errors_fail_on_missing_or_garbled_edges():
    with pytest.raises(measure.MeasureError):
        measure.nearest_errors([], [1e-9], 400e-12)
    with pytest.raises(measure.MeasureError):
        measure.nearest_errors([1e-9, 0.5e-9], [1e-9, 1.4e-9], 400e-12)
    with pytest.raises(measure.MeasureError):
        measure.nearest_errors([0.0, 400e-12], [5e-9, 5.4e-9], 400e-12)


def test_least_wrap_reads_the_smallest_spacing_in_either_order():
    period = 400e-12
    ph7 = np.arange(8) * period + 350e-12
    ph0 = np.arange(9) * period + 50e-12
    ph7[3] += 20e-12
    ph7[5] -= 10e-12
    assert measure.least_wrap(ph0, ph7, 0, 4e-9) == pytest.approx(80e-12)
    ph7 = np.arange(8) * period + 350e-12
    ph7[5] += 20e-12
    ph7[3] -= 10e-12
    assert measure.least_wrap(ph0, ph7, 0, 4e-9) == pytest.approx(80e-12)


def test_least_wrap_is_negative_when_ph7_fires_after_the_next_ph0():
    period = 400e-12
    ph0 = np.arange(9) * period + 50e-12
    ph7 = np.arange(8) * period + 350e-12
    ph7[3] += 130e-12
    assert measure.least_wrap(ph0, ph7, 0, 4e-9) == pytest.approx(-30e-12)


def test_least_wrap_passes_over_a_missing_cycle_and_fails_without_edges():
    period = 400e-12
    ph0 = np.delete(np.arange(9) * period + 50e-12, 4)
    ph7 = np.delete(np.arange(8) * period + 350e-12, 3)
    assert measure.least_wrap(ph0, ph7, 0, 4e-9) == pytest.approx(100e-12)
    with pytest.raises(measure.MeasureError):
        measure.least_wrap(ph0, ph7, 5e-9, 6e-9)
    with pytest.raises(measure.MeasureError):
        measure.least_wrap(ph0, [], 0, 4e-9)


def test_tail_cycles_of_one_pole():
    errors = 0.5e-12 + 20e-12 * np.exp(-np.arange(60) / 4.0)
    assert measure.tail_cycles(errors, 20e-12, 0.5e-12) == pytest.approx(4.0, rel=1e-6)


def test_tail_cycles_find_a_slow_pole_under_a_fast_one():
    print("a fast first-order fall with a small slow drift after it reads the slow pole")
    cycles = np.arange(120)
    errors = 20e-12 * np.exp(-cycles / 1.5) - 1.5e-12 * (1 - np.exp(-cycles / 20.0))
    tail = measure.tail_cycles(errors, 20e-12, -1.5e-12)
    assert 17 < tail < 23
    fast = measure.tail_cycles(20e-12 * np.exp(-cycles / 1.5) - 1.5e-12, 20e-12, -1.5e-12)
    assert fast < 2


def test_tail_cycles_fail_on_no_decay_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.tail_cycles(np.full(30, 1e-12), 20e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tail_cycles(np.array([20e-12, np.nan, 1e-12]), 20e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tail_cycles(np.array([20e-12, 1e-12, 0.01e-12]), 20e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tail_cycles(0.5e-12 + np.linspace(0, 1e-12, 30), 20e-12, 0.5e-12)


# first_gap
def test_first_gap_finds_the_edge_before_a_missing_pulse():
    edges = 50 * PS + PERIOD * np.array([0, 1, 2, 3, 5, 6, 8, 9], dtype=float)
    assert measure.first_gap(edges, PERIOD) == pytest.approx(50 * PS + 3 * PERIOD, abs=1e-18)


def test_first_gap_is_infinite_without_a_missing_pulse():
    edges = PERIOD * np.arange(10, dtype=float)
    assert measure.first_gap(edges, PERIOD) == math.inf
    # a period twice as long reads every other edge as a full cycle, not a gap
    assert measure.first_gap(edges[::2], 2 * PERIOD) == math.inf
    # and half the period reads each one as a gap
    assert measure.first_gap(edges, PERIOD / 2) == 0.0


@pytest.mark.parametrize("edges, period", [
    ([], PERIOD), ([1e-9], PERIOD), ([2e-9, 1e-9, 3e-9], PERIOD),
    ([1e-9, float("nan"), 3e-9], PERIOD), ([1e-9, 2e-9], 0.0)])
def test_first_gap_fails_on_a_garbled_input(edges, period):
    with pytest.raises(MeasureError):
        measure.first_gap(edges, period)


def test_a_tail_too_short_to_fit_gives_its_bound():
    # 20 ps step, within 2 ps at cycle 3, below 0.1 ps at cycle 4
    errors = np.array([20, 9, 4, 1.5, 0.05, 0.01, 0.0, 0.0]) * 1e-12
    tail, bounded = measure.tail_or_bound(errors, 20e-12, 0.0)
    assert bounded
    assert tail == pytest.approx(1 / np.log(20), rel=1e-9)
    cycles = np.arange(60)
    errors = 20e-12 * np.exp(-cycles / 4.0) + 0.5e-12
    tail, bounded = measure.tail_or_bound(errors, 20e-12, 0.5e-12)
    assert not bounded and tail == pytest.approx(4.0, rel=1e-6)


def test_a_tail_bound_needs_a_tail_below_its_floor():
    with pytest.raises(measure.MeasureError):
        measure.tail_or_bound(np.array([20, 1.5, 1.0, 1.5]) * 1e-12, 20e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tail_or_bound(np.full(30, 1e-12), 20e-12, 0.0)
