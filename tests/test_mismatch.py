"""Tests of the mismatch bench's measurements."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "tools")]

import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
PERIOD = mismatch.PERIOD
SPACE = PERIOD / 8


def hold_edges(start, error=0.0, shift=None, duty=0.5, stop=None):
    """Rising and falling edges of one steady hold, phases T/8 apart from ph0 at start + 0.6 T."""
    shift = shift or {}
    stop = stop if stop is not None else start + mismatch.HOLD_CYCLES * PERIOD
    cycles = np.arange(-2, 8) * PERIOD
    first = start + mismatch.MEASURE_CYCLE * PERIOD + 0.1 * PERIOD
    edges, falls = {}, {}
    for k in range(8):
        rises = first + k * SPACE + shift.get(k, 0.0) + cycles
        edges[f"ph{k}"] = rises
        falls[f"ph{k}"] = rises + duty * PERIOD
    refd = start + 0.3 * PERIOD + cycles
    edges["refd"] = refd[(refd > start) & (refd < stop)]
    edges["t16"] = edges["refd"] + error
    return edges, falls


# one hold
def test_even_phases_give_period_over_eight_and_half_duty():
    edges, falls = hold_edges(0.0)
    error, spacing, duty = mismatch.window_figures(edges, falls, 0.0, 4.5 * PERIOD)
    assert error == pytest.approx(0.0, abs=1e-16)
    assert spacing == pytest.approx(np.full(8, SPACE), abs=1e-16)
    assert duty == pytest.approx(np.full(8, 0.5))


def test_a_late_phase_widens_the_spacing_before_it_and_narrows_the_one_after():
    edges, falls = hold_edges(0.0, error=3 * PS, shift={3: 2 * PS}, duty=0.52)
    error, spacing, duty = mismatch.window_figures(edges, falls, 0.0, 4.5 * PERIOD)
    assert error == pytest.approx(3 * PS)
    assert spacing[2] - SPACE == pytest.approx(2 * PS)
    assert spacing[3] - SPACE == pytest.approx(-2 * PS)
    assert duty == pytest.approx(np.full(8, 0.52))


def test_a_line_early_on_its_reference_reads_negative():
    edges, falls = hold_edges(0.0, error=-4 * PS)
    assert mismatch.window_figures(edges, falls, 0.0, 4.5 * PERIOD)[0] == pytest.approx(-4 * PS)


def test_missing_edges_fail():
    edges, falls = hold_edges(0.0)
    edges["ph5"] = np.array([])
    with pytest.raises(MeasureError):
        mismatch.window_figures(edges, falls, 0.0, 4.5 * PERIOD)
    edges, falls = hold_edges(0.0)
    edges["t16"] = np.array([])
    with pytest.raises(MeasureError):
        mismatch.window_figures(edges, falls, 0.0, 4.5 * PERIOD)
    edges, falls = hold_edges(0.0)
    falls["ph2"] = np.array([])
    with pytest.raises(MeasureError):
        mismatch.window_figures(edges, falls, 0.0, 4.5 * PERIOD)


# lock interpolation
def test_interpolation_finds_the_zero_and_blends_the_figures():
    low = (8 * PS, np.full(8, SPACE + 1 * PS), np.full(8, 0.49))
    high = (-2 * PS, np.full(8, SPACE - 1 * PS), np.full(8, 0.51))
    vctrl, spacing, duty = mismatch.interpolate((0.30, 0.40), [low, high])
    assert vctrl == pytest.approx(0.38)
    assert spacing == pytest.approx(np.full(8, SPACE - 0.6 * PS))
    assert duty == pytest.approx(np.full(8, 0.506))
    vctrl, _, _ = mismatch.interpolate((0.40, 0.30), [high, low])
    assert vctrl == pytest.approx(0.38)


def test_a_lock_outside_the_levels_fails():
    same = (5 * PS, np.full(8, SPACE), np.full(8, 0.5))
    other = (2 * PS, np.full(8, SPACE), np.full(8, 0.5))
    with pytest.raises(MeasureError):
        mismatch.interpolate((0.3, 0.4), [same, other])
    with pytest.raises(MeasureError):
        mismatch.interpolate((0.3, 0.4), [same, same])


# lock search
def curve(zero, slope=-300e-12, bend=3e-10):
    """A monotonic, bent lock error against vctrl with its zero at zero, and the calls made."""
    calls = []

    def measure_at(vctrl):
        calls.append(vctrl)
        x = vctrl - zero
        error = slope * x + bend * x * abs(x)
        return error, np.full(8, SPACE + x * 1e-10), np.full(8, 0.5 + x)
    return measure_at, calls


@pytest.mark.parametrize("zero", [0.31, 0.19, 0.47])
def test_lock_search_brackets_the_zero_from_either_side(zero):
    measure_at, calls = curve(zero)
    vctrl, spacing, duty = mismatch.lock_search(measure_at, 0.28, 0.32, 0.7)
    assert vctrl == pytest.approx(zero, abs=2e-3)
    assert duty == pytest.approx(np.full(8, 0.5 + vctrl - zero), abs=1e-9)
    assert len(calls) <= mismatch.MOST_LEVELS


def test_lock_search_with_the_levels_swapped_finds_the_same_zero():
    measure_at, _ = curve(0.3)
    assert mismatch.lock_search(measure_at, 0.32, 0.28, 0.7)[0] == pytest.approx(0.3, abs=1e-3)


def test_lock_beyond_the_rails_fails_with_its_estimate():
    measure_at, _ = curve(-0.2, bend=0.0)
    with pytest.raises(mismatch.OutsideLevels) as raised:
        mismatch.lock_search(measure_at, 0.28, 0.32, 0.7)
    assert raised.value.estimate == pytest.approx(-0.2, abs=1e-6)


def test_a_flat_curve_fails():
    with pytest.raises(MeasureError):
        mismatch.lock_search(lambda vctrl: (5 * PS, np.full(8, SPACE), np.full(8, 0.5)),
                             0.28, 0.32, 0.7)


# worst over seeds
def result(spacing_errors, duty_errors):
    return {"spacing": SPACE + np.asarray(spacing_errors) * PS,
            "duty": 0.5 + np.asarray(duty_errors) / 100}


def test_worst_takes_the_largest_magnitude_in_either_order():
    small = result([0.5, -1.0, 0, 0, 0, 0, 0, 0], [0.2, 0, 0, 0, 0, 0, 0, 0])
    large = result([0, 0, -3.0, 0, 0, 0, 0, 2.0], [0, 0, 0, -1.5, 0, 0, 0, 0])
    for order in ([small, large], [large, small]):
        spacing, duty = mismatch.worst(order)
        assert spacing == pytest.approx(3.0 * PS)
        assert duty == pytest.approx(0.015)
    with pytest.raises(MeasureError):
        mismatch.worst([])


# element delays (R6)
def logic_wave(time, rises, falls, ramp=10 * PS, vdd=0.7):
    points = [(time[0], 0.0)]
    for edge, level in sorted([(edge, vdd) for edge in rises] + [(edge, 0.0) for edge in falls]):
        points += [(edge - ramp / 2, vdd - level), (edge + ramp / 2, level)]
    points.append((time[-1], points[-1][1]))
    times, values = zip(*points)
    return time, np.interp(time, times, values)


def test_element_delays_read_rise_and_fall_apart():
    time = np.arange(0, 2 * mismatch.HOLD_CYCLES * PERIOD, 0.5 * PS)
    cycles = np.arange(0, 10) * PERIOD + 20 * PS
    rise, fall = 26 * PS, 24 * PS
    waves = {}
    for k, name in enumerate(mismatch.TAPS + ["t16"]):
        extra = 1.5 * PS if k == 5 else 0.0
        rises = cycles + k * rise + extra
        falls = cycles + PERIOD / 2 + k * fall
        keep = lambda edges: edges[edges < time[-1] - 20 * PS]
        waves[name] = logic_wave(time, keep(rises), keep(falls))
    rises, falls = mismatch.element_delays(waves, 0.7)
    assert rises.size == 16 and falls.size == 16
    expected = np.full(16, rise)
    expected[4] += 1.5 * PS
    expected[5] -= 1.5 * PS
    assert rises == pytest.approx(expected, abs=1e-15)
    assert falls == pytest.approx(np.full(16, fall), abs=1e-15)


# starting state of the line
def test_quiescent_line_sets_outb_of_every_element_only():
    body = ["Xe1 t0 t1 vpb b0 b1 b2 vdd 0 dactap_mcbl__xe1", "Xg0 t2 t10 pg0 vdd 0 dactap_phgen",
            "Xdo t16 tdo vpb b0 b1 b2 vdd 0 dactap_mcbl", "Vb0 b0 0 {0*vdd}"]
    assert mismatch.quiescent_line(body, 0.7) == [".ic v(xe1.outb)=0.7000",
                                                  ".ic v(xdo.outb)=0.7000"]
