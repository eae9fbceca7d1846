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


def test_lock_search_takes_a_level_at_the_lock_without_a_bracket():
    # a curve met from one side: the second level lands on the zero itself
    calls = []

    def measure_at(vctrl):
        calls.append(vctrl)
        return (-300e-12 * (vctrl - 0.3) if vctrl != 0.3 else 0.01 * PS,
                np.full(8, SPACE), np.full(8, 0.5))
    assert mismatch.lock_search(measure_at, 0.28, 0.3, 0.7)[0] == 0.3
    assert calls == [0.28, 0.3]


def test_lock_search_brackets_a_curve_bent_toward_its_zero():
    # the secant from two levels on one side stops short of the zero; the overshoot crosses it
    measure_at, calls = curve(0.181, slope=-450e-12, bend=-4e-9)
    vctrl = mismatch.lock_search(measure_at, 0.1846, 0.2246, 0.7)[0]
    assert vctrl == pytest.approx(0.181, abs=5e-4)
    assert len(calls) <= mismatch.MOST_LEVELS


# the band the edge checks keep
LEVELS = {"slow": 0.19, "fast": 0.385, "park": 0.35}


@pytest.mark.parametrize("vctrl, band, moved", [
    (0.18, 1, 2), (0.40, 1, 0), (0.30, 1, None), (0.18, 7, None), (0.40, 0, None)])
def test_edge_checks_move_a_lock_past_a_level_to_the_next_band(vctrl, band, moved):
    assert mismatch.edge_check_move(vctrl, LEVELS, band) == moved


def test_lock_search_adds_a_level_where_a_bracketing_side_has_no_phases():
    # far from lock the phases cannot be read: the error alone still places the next level
    calls = []

    def measure_at(vctrl):
        calls.append(vctrl)
        error = -300e-12 * (vctrl - 0.3)
        if abs(error) > 10 * PS:
            return error, None, None
        return error, np.full(8, SPACE + error / 8), np.full(8, 0.5)
    vctrl, spacing, duty = mismatch.lock_search(measure_at, 0.2, 0.45, 0.7)
    assert vctrl == pytest.approx(0.3, abs=1e-3)
    assert spacing == pytest.approx(np.full(8, SPACE), abs=0.05 * PS)
    assert len(calls) <= mismatch.MOST_LEVELS


def test_a_level_out_of_phase_order_keeps_its_lock_error():
    edges = {"t16": np.array([1.0e-9]), "refd": np.array([0.99e-9, 1.4e-9])}
    edges |= {f"ph{k}": np.array([]) for k in range(8)}
    falls = {f"ph{k}": np.array([]) for k in range(8)}
    with pytest.raises(mismatch.PhasesUnread):
        mismatch.window_figures(edges, falls, 0.0, 2e-9)
    assert mismatch.lock_error(edges, 0.0, 2e-9) == pytest.approx(10e-12)


class Log:
    def log(self, text):
        pass
    vdd = 0.665


def test_a_die_with_no_band_keeps_its_first_lock_and_is_counted(monkeypatch):
    # band 0 locks below the slow check level, band 1 has no lock in the control range
    def seed_run(run, library, seed, cells, band, centre, span, shift=None):
        if band == 0:
            return {"vctrl": 0.17}
        raise mismatch.OutsideLevels("none", 0.86)
    monkeypatch.setattr(mismatch, "seed_run", seed_run)
    band, result = mismatch.seed_in_band(Log(), None, 7, (), 0, 0.25, None, LEVELS)
    assert band == 0 and result["vctrl"] == 0.17 and result["no_band"]


def test_a_die_past_a_level_moves_to_the_band_the_checks_choose(monkeypatch):
    def seed_run(run, library, seed, cells, band, centre, span, shift=None):
        return {"vctrl": 0.17 if band == 1 else 0.30}
    monkeypatch.setattr(mismatch, "seed_run", seed_run)
    band, result = mismatch.seed_in_band(Log(), None, 7, (), 1, 0.25, None, LEVELS)
    assert band == 2 and result["vctrl"] == 0.30 and "no_band" not in result


def test_a_bracket_with_one_side_far_from_lock_is_closed_from_the_near_side():
    # the levels after the far one land on the near side of the zero: the overshoot crosses it
    calls = []

    def measure_at(vctrl):
        calls.append(vctrl)
        x = vctrl - 0.3127
        error = -920e-12 * x - 1e-9 * x * abs(x)
        if error > 50 * PS:
            return error, None, None
        return error, np.full(8, SPACE), np.full(8, 0.5)
    vctrl = mismatch.lock_search(measure_at, 0.2056, 0.2456, 0.735)[0]
    assert vctrl == pytest.approx(0.3127, abs=5e-4)
    assert len(calls) <= mismatch.MOST_LEVELS


def test_a_die_with_no_lock_in_either_band_fails(monkeypatch):
    # no lock in its band and none in the next: nothing to keep, so the bench stops
    def seed_run(run, library, seed, cells, band, centre, span, shift=None):
        raise mismatch.OutsideLevels("none", 0.86)
    monkeypatch.setattr(mismatch, "seed_run", seed_run)
    with pytest.raises(mismatch.OutsideLevels):
        mismatch.seed_in_band(Log(), None, 7, (), 1, 0.25, None, LEVELS)
