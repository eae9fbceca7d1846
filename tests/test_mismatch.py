"""Tests of the mismatch bench's measurements."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "tools")]

import draws  # noqa: E402
import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402
import spicedata  # noqa: E402
from spicedata import SpiceDataError  # noqa: E402

CASES = ROOT / "tests" / "cases"

PS = 1e-12
PERIOD = mismatch.PERIOD
SPACE = PERIOD / 8


def hold_edges(start, error=0.0, shift=None, duty=0.5, stop=None):
    """Rising and falling edges of one steady hold, phases T/8 apart from ph0 at 0.1 T into
    each period."""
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


# the search's verdict on one die
LEVELS = {"slow": 0.19, "fast": 0.385, "park": 0.35}


def die(locks):
    """lock(band) from a table of lock vctrl by band (a number, or ("none", estimate) for no
    lock in the control range), which fails on a band it does not hold, and the bands run."""
    runs = []

    def lock(band):
        runs.append(band)
        if band not in locks:
            raise AssertionError(f"band {band} run")
        value = locks[band]
        if isinstance(value, tuple):
            return mismatch.OutsideLevels("none", value[1])
        return {"vctrl": value, "band": band}
    return lock, runs


def verdict_of(locks, start):
    lock, _ = die(locks)
    verdict = mismatch.judge(lock, start, LEVELS)
    kept = verdict["kept"]
    return (verdict["band"], verdict["outside_guard"], verdict["no_band"],
            None if kept is None else (kept["band"], kept["vctrl"]))


def test_a_lock_between_the_check_levels_keeps_its_band():
    assert verdict_of({2: 0.30}, 2) == (2, False, False, (2, 0.30))


def test_a_lock_below_the_slow_level_moves_up_and_one_above_the_fast_level_down():
    assert verdict_of({1: 0.18, 2: 0.30}, 1) == (2, False, False, (2, 0.30))
    assert verdict_of({1: 0.40, 0: 0.25}, 1) == (0, False, False, (0, 0.25))
    # no lock in the range: the straight line's zero says which side
    assert verdict_of({1: ("none", 0.05), 2: 0.30}, 1) == (2, False, False, (2, 0.30))
    assert verdict_of({1: ("none", 0.70), 0: 0.25}, 1) == (0, False, False, (0, 0.25))


def test_a_die_between_two_bands_starts_in_the_lower_one_outside_its_guard():
    # up first: band 0 locks below its slow level, band 1 has no lock (too slow at the top)
    assert verdict_of({0: 0.17, 1: ("none", 0.86)}, 0) == (0, True, False, (0, 0.17))
    # down first: band 1 locks above its fast level, band 0 below its slow level
    assert verdict_of({1: 0.45, 0: 0.17}, 1) == (0, True, False, (0, 0.17))


def test_a_die_between_two_bands_with_no_lock_in_the_lower_one_has_no_band():
    # band 0's lock lies below the range, band 1's above the fast level: the start times out
    assert verdict_of({0: ("none", 0.10), 1: 0.40}, 0) == (None, True, True, (1, 0.40))
    assert verdict_of({0: ("none", 0.10), 1: ("none", 0.86)}, 0) == (None, True, True, None)


def test_a_move_past_either_end_has_no_band_and_keeps_the_first_lock():
    assert verdict_of({7: 0.17}, 7) == (None, True, True, (7, 0.17))
    assert verdict_of({0: 0.40}, 0) == (None, True, True, (0, 0.40))
    assert verdict_of({1: 0.40, 0: 0.45}, 1) == (None, True, True, (1, 0.40))


def test_the_checks_run_only_the_bands_they_ask_about():
    lock, runs = die({3: 0.30, 4: 0.10, 2: 0.50})
    mismatch.judge(lock, 3, LEVELS)
    assert set(runs) == {3}


def test_die_locks_runs_a_band_once_and_keeps_no_lock_as_an_answer(monkeypatch):
    calls = []

    def seed_run(run, library, seed, cells, band, centre, span, shift=None, curve=None):
        calls.append((band, centre, span, shift))
        if band == 1:
            raise mismatch.OutsideLevels("none", 0.86)
        return {"vctrl": 0.17}
    monkeypatch.setattr(mismatch, "seed_run", seed_run)
    lock = mismatch.die_locks(Quiet(), None, 7, (), (0, 0.25, 0.02, "shift"))
    assert mismatch.judge(lock, 0, LEVELS)["outside_guard"]
    assert lock(0) == {"vctrl": 0.17} and lock(1).estimate == 0.86
    # the first band from the die's own start, the next from park
    assert calls == [(0, 0.25, 0.02, "shift"), (1, 0.7 / 2, mismatch.NOMINAL_SPAN, None)]


class Quiet:
    vdd = 0.7

    def log(self, text):
        pass


# counting
def test_dies_with_no_band_count_outside_the_guard_too():
    verdicts = [{"no_band": False, "outside_guard": False},
                {"no_band": False, "outside_guard": True},
                {"no_band": True, "outside_guard": True},
                {"no_band": False, "outside_guard": False}]
    assert mismatch.tally(verdicts) == (1, 2)
    assert mismatch.tally(verdicts[::-1]) == (1, 2)
    assert mismatch.tally([]) == (0, 0)


def test_a_die_that_no_band_takes_is_counted_in_both_rows():
    lock, _ = die({0: 0.40})
    assert mismatch.tally([mismatch.judge(lock, 0, LEVELS)]) == (1, 1)


def test_the_lock_spread_takes_the_dies_in_the_start_band():
    verdicts = []
    for locks in ({2: 0.30}, {2: 0.18, 3: 0.30}, {2: ("none", 0.05), 3: 0.25}, {2: 0.36}):
        lock, _ = die(locks)
        verdicts.append(mismatch.judge(lock, 2, LEVELS))
    locks = mismatch.start_locks(verdicts, 2)
    assert locks == pytest.approx([0.30, 0.18, 0.36])
    figures = mismatch.lock_spread(locks)
    assert figures["lock_vctrl_min_v"] == pytest.approx(0.18)
    assert figures["lock_vctrl_max_v"] == pytest.approx(0.36)
    assert figures["lock_vctrl_sigma_mv"] == pytest.approx(np.std([0.30, 0.18, 0.36], ddof=1) * 1e3)
    assert figures["lock_vctrl_sigma_mv"] == pytest.approx(91.65, abs=0.01)
    assert mismatch.lock_spread([0.3]) == {"lock_vctrl_dies": 1, "lock_vctrl_min_v": 0.3,
                                           "lock_vctrl_max_v": 0.3}
    with pytest.raises(MeasureError):
        mismatch.lock_spread([0.3, np.nan])


# element current spread
def test_the_spread_is_the_sample_sigma_of_the_ratio_less_one():
    nominal = np.array([80e-6, 120e-6])
    # errors of +-1% and +-3% at the first point, half that at the second
    errors = np.array([[0.01, 0.005], [-0.01, -0.005], [0.03, 0.015], [-0.03, -0.015]])
    spread = mismatch.current_spread(nominal * (1 + errors), nominal)
    # (2 x 0.01^2 + 2 x 0.03^2) / 3
    assert spread == pytest.approx([np.sqrt(0.002 / 3), np.sqrt(0.0005 / 3)], rel=1e-9)
    assert spread[0] == pytest.approx(0.025820, rel=1e-4)


def test_the_spread_figures_take_the_worst_point_in_either_order():
    nominal = np.array([80e-6, 100e-6, 120e-6])
    errors = np.array([[0.02, 0.01, 0.005], [-0.02, -0.01, -0.005]])
    points = np.array([0.15, 0.35, 0.55])
    figures, _ = mismatch.spread_figures(points, nominal, nominal * (1 + errors))
    assert figures["current_spread_pct"] == pytest.approx(np.sqrt(2) * 2)
    assert figures["current_spread_2_pct"] == pytest.approx(np.sqrt(2) * 0.5)
    assert figures["current_0_ua"] == pytest.approx(80)
    figures, _ = mismatch.spread_figures(points, nominal, nominal * (1 + errors[:, ::-1]))
    assert figures["current_spread_pct"] == pytest.approx(np.sqrt(2) * 2)
    assert figures["current_spread_0_pct"] == pytest.approx(np.sqrt(2) * 0.5)


def test_garbled_currents_fail():
    nominal = np.array([80e-6, 120e-6])
    good = np.array([[81e-6, 121e-6], [79e-6, 119e-6]])
    for currents, reference in ((good[:1], nominal), (good, nominal[:1]),
                                (np.array([[81e-6, np.nan], [79e-6, 119e-6]]), nominal),
                                (-good, -nominal), (good, np.array([0.0, 120e-6]))):
        with pytest.raises(MeasureError):
            mismatch.current_spread(currents, reference)


ELEMENT = (ROOT / "circuits" / "dactap_mcbl.sp").read_text()


def test_the_element_source_is_read_from_the_element():
    text = mismatch.element_source(ELEMENT)
    lines = text.splitlines()
    assert lines[0] == ".subckt element_source vpb drain vdd"
    devices = [line for line in lines if line.startswith("N")]
    resistors = [line for line in lines if line.startswith("R")]
    assert len(devices) == len(resistors) == 10
    assert all(line.split()[1:3] == ["drain", "vpb"] for line in devices)
    assert all(line.split()[1] == "vdd" for line in resistors)


def test_an_element_whose_source_is_cut_fails():
    for case in ("mcbl_source_undegenerated.sp", "mcbl_no_source.sp"):
        with pytest.raises(MeasureError):
            mismatch.element_source((CASES / case).read_text())


def test_a_group_keeps_only_its_own_draws_and_their_values():
    library = ELEMENT + "\n" + (ROOT / "circuits" / "dactap_bias.sp").read_text() + "\n" + \
        (ROOT / "circuits" / "dactap_vtoi.sp").read_text()
    whole, _ = mismatch.die_lines(library, 5, "s05")
    keep = mismatch.spread_groups(library, ["xvtoi.npr"])["xvtoi.npr"]
    alone, lines = mismatch.die_lines(library, 5, "s05", keep)
    assert lines[1].split()[0] == "Xvtoi_s05" and lines[1].split()[-1] == "dactap_vtoi__xvtoi_s05"
    drawn = [line for line in alone.splitlines() if "delvtrand" in line]
    assert len(drawn) == 25 and all(line.startswith("Npr") for line in drawn)
    assert set(drawn) <= set(whole.splitlines())
    # the draws are those of the same seed's die in the mismatch bench
    drawer = draws.Drawer(library, 5, ("dactap_vtoi",))
    drawer.instance("Xvtoi", ["vctrl", "vbn", "vpb", "vdd", "0"], "dactap_vtoi")
    assert drawn[0].split("delvtrand=")[1] == f"{drawer.draws()['Xvtoi'][0]:.6f}"


def test_groups_take_a_stem_with_its_units_a_prefix_or_a_whole_instance():
    groups = mismatch.spread_groups("", ["xvtoi.npr", "xvtoi.np*", "xbias"])
    assert groups["xvtoi.npr"]("xvtoi.npr12") and not groups["xvtoi.npr"]("xvtoi.npra1")
    assert groups["xvtoi.np*"]("xvtoi.npra1") and not groups["xvtoi.np*"]("xvtoi.nno1")
    assert groups["xbias"]("xbias.nref") and not groups["xbias"]("xvtoi.npr1")


def test_an_unknown_group_fails():
    for name in ("xpump.n", "xvtoi.", "nokit"):
        with pytest.raises(MeasureError):
            mismatch.spread_groups("", [name])


class Spice(Quiet):
    def __init__(self, log):
        self.text = (CASES / log).read_text()

    def simulate(self, name, deck, stop_time, stepped_singular=False):
        return self.text


def test_a_spread_log_with_a_figure_missing_or_off_the_grid_fails(monkeypatch):
    monkeypatch.setattr(mismatch, "spread_deck",
                        lambda library, seeds, points, state, keep=None: ("", ["nominal", "s01"]))
    monkeypatch.setattr(mismatch, "bias_point", lambda run, drawer, vctrl, name, start: {})
    points, nominal, currents = mismatch.element_currents(Spice("spread_good.txt"), "", (1,), "x")
    assert nominal == pytest.approx([80e-6, 90e-6, 100e-6, 110e-6, 120e-6])
    assert currents[0] == pytest.approx([81e-6, 91e-6, 101e-6, 111e-6, 121e-6])
    for case in ("spread_missing.txt", "spread_off_grid.txt"):
        with pytest.raises(SpiceDataError):
            mismatch.element_currents(Spice(case), "", (1,), "x")


def test_the_spread_deck_holds_every_die_started_from_the_undrawn_one():
    library = ELEMENT + "\n" + (ROOT / "circuits" / "dactap_bias.sp").read_text() + "\n" + \
        (ROOT / "circuits" / "dactap_vtoi.sp").read_text()
    points = np.linspace(0.15, 0.55, 5)
    deck, tags = mismatch.spread_deck(library, (1, 2), points, {"vbn": 0.3, "xbias.vpg": 0.4})
    assert tags == ["nominal", "s01", "s02"]
    lines = deck.splitlines()
    assert ".nodeset v(vbn_nominal)=0.300000" in lines
    assert ".nodeset v(xbias_s02.vpg)=0.400000" in lines
    assert sum(line.startswith("Xsrc_") for line in lines) == 3
    assert "Xvtoi_nominal vctrl vbn_nominal vpb_nominal vdd 0 dactap_vtoi" in lines
    assert "Xvtoi_s01 vctrl vbn_s01 vpb_s01 vdd 0 dactap_vtoi__xvtoi_s01" in lines
    # five points exactly, the stop half a step past the last
    assert "dc vc 0.150000 0.600000 0.100000" in lines


class Folder(Quiet):
    def child(self, name):
        return self


def fake_bench(monkeypatch, locks):
    """seeds_of on scripted locks: locks[seed][band] as in die(), seed None the nominal line."""
    calls = []

    def seed_run(run, library, seed, cells, band, centre, span, shift=None, curve=None):
        calls.append((seed, band, centre, span, shift))
        value = locks[seed][band]
        if isinstance(value, tuple):
            raise mismatch.OutsideLevels("none", value[1])
        return {"vctrl": value, "vpb": 0.08, "spacing": np.full(8, SPACE),
                "duty": np.full(8, 0.5), "slopes": SLOPES}
    monkeypatch.setattr(mismatch, "seed_run", seed_run)
    monkeypatch.setattr(mismatch, "netlist_library", lambda run: "")
    monkeypatch.setattr(mismatch, "pull_levels", lambda run: LEVELS)
    return calls


SLOPES = {"vpb": 0.86e-9, "vctrl": -0.3e-9, "spacing": np.full(8, 0.125), "duty": np.zeros(8)}


def started_from(calls, seed, band, vctrl):
    """Whether the seed started in band from the nominal line's lock at vctrl."""
    return any(call[:4] == (seed, band, vctrl, None) and call[4]["vctrl"] == vctrl
               for call in calls)


def test_a_nominal_line_with_no_band_still_has_every_die_judged(monkeypatch):
    # the nominal line locks above band 0's fast level; one die fits band 0, one does not
    calls = fake_bench(monkeypatch, {None: {0: 0.42}, 1: {0: 0.30}, 2: {0: 0.45}})
    found = mismatch.seeds_of(Folder(), 0, 0.25, (), seeds=(1, 2))
    assert found["nominal"]["no_band"] and found["start"] == 0
    assert [verdict["band"] for verdict in found["verdicts"]] == [0, None]
    assert mismatch.tally(found["verdicts"]) == (1, 1)
    # the dies start from the nominal line's lock in band 0
    assert started_from(calls, 1, 0, 0.42)


def test_with_no_nominal_lock_the_dies_start_from_the_model(monkeypatch):
    calls = fake_bench(monkeypatch, {None: {0: ("none", 0.70)}, 1: {0: 0.30}})
    found = mismatch.seeds_of(Folder(), 0, 0.25, (), seeds=(1,))
    assert found["nominal"]["kept"] is None and found["verdicts"][0]["band"] == 0
    assert (1, 0, 0.25, mismatch.NOMINAL_SPAN, None) in calls


def test_the_dies_start_in_the_band_the_nominal_line_moves_to(monkeypatch):
    calls = fake_bench(monkeypatch, {None: {2: 0.18, 3: 0.28}, 1: {3: 0.20}})
    found = mismatch.seeds_of(Folder(), 2, 0.25, (), seeds=(1,))
    assert found["nominal"]["band"] == 3 and found["start"] == 3
    assert found["verdicts"][0]["band"] == 3
    assert started_from(calls[-1:], 1, 3, 0.28)


# settling of one level
def drifted(edges, error, drift):
    """Line edges whose lock error moves by drift a period and ends at error."""
    count = edges["refd"].size
    return edges["refd"] + error - drift * np.arange(count - 1, -1, -1)


def test_a_settled_level_reports_its_last_period_movement():
    edges, falls = hold_edges(0.0)
    edges["t16"] = drifted(edges, 1 * PS, 0.01 * PS)
    error, spacing, duty, moved = mismatch.level_figures(edges, falls, 0.0, 4.5 * PERIOD)
    assert error == pytest.approx(1 * PS)
    assert moved == pytest.approx(0.01 * PS)
    assert spacing == pytest.approx(np.full(8, SPACE), abs=1e-16)
    edges["t16"] = drifted(edges, -1 * PS, -0.015 * PS)
    assert mismatch.level_figures(edges, falls, 0.0, 4.5 * PERIOD)[3] == pytest.approx(0.015 * PS)


def test_a_level_still_moving_fails():
    edges, falls = hold_edges(0.0)
    for drift in (0.03 * PS, -0.03 * PS, 0.5 * PS):
        edges["t16"] = drifted(edges, 1 * PS, drift)
        with pytest.raises(mismatch.Unsettled):
            mismatch.level_figures(edges, falls, 0.0, 4.5 * PERIOD)


def test_a_level_without_phases_keeps_its_error_and_movement_unjudged():
    edges, falls = hold_edges(0.0)
    edges["t16"] = drifted(edges, 30 * PS, 2 * PS)
    edges["ph4"] = np.array([])
    error, spacing, duty, moved = mismatch.level_figures(edges, falls, 0.0, 4.5 * PERIOD)
    assert (error, spacing, duty) == (pytest.approx(30 * PS), None, None)
    assert moved == pytest.approx(2 * PS)


def test_garbled_or_missing_line_edges_fail():
    edges, falls = hold_edges(0.0)
    edges["refd"] = np.array([])
    with pytest.raises(MeasureError):
        mismatch.level_figures(edges, falls, 0.0, 4.5 * PERIOD)
    # one line edge leaves nothing to test the settling on
    edges, falls = hold_edges(0.0)
    edges["t16"] = edges["t16"][-1:]
    with pytest.raises(MeasureError):
        mismatch.level_figures(edges, falls, 0.0, 4.5 * PERIOD)
    edges["t16"] = np.array([])
    with pytest.raises(MeasureError):
        mismatch.level_figures(edges, falls, 0.0, 4.5 * PERIOD)
    # a line edge half a period off has no lock error to trust
    edges, falls = hold_edges(0.0)
    edges["t16"] = edges["refd"] + 0.45 * PERIOD
    with pytest.raises(MeasureError):
        mismatch.level_figures(edges, falls, 0.0, 4.5 * PERIOD)


def test_the_phases_come_from_the_last_whole_cycle():
    edges, falls = hold_edges(0.0)
    stop = 4.5 * PERIOD
    whole = edges["ph0"][edges["ph0"] + 7 * SPACE + 0.5 * PERIOD < stop]
    last = whole[-1]
    assert last > mismatch.MEASURE_CYCLE * PERIOD
    # ph3 late in that cycle alone; the cycle after it is cut by the hold's end
    late = np.isclose(edges["ph3"], last + 3 * SPACE, rtol=0, atol=1e-15)
    assert late.sum() == 1
    edges["ph3"] = np.where(late, edges["ph3"] + 2 * PS, edges["ph3"])
    falls["ph3"] = edges["ph3"] + 0.5 * PERIOD
    _, spacing, _ = mismatch.window_figures(edges, falls, 0.0, stop)
    assert spacing[2] - SPACE == pytest.approx(2 * PS)
    _, spacing, _ = mismatch.window_figures(edges, falls, 0.0, stop + PERIOD)
    assert spacing[2] - SPACE == pytest.approx(0.0, abs=1e-16)


def test_every_bias_node_is_held_until_before_the_first_clock_edge():
    lines = mismatch.held_bias({"vpb": 0.0765, "xvtoi.rep": 0.3218})
    assert "Vheld0 held0 0 0.076500" in lines and "Sheld0 vpb held0 hold 0 dactap_hold" in lines
    assert "Sheld1 xvtoi.rep held1 hold 0 dactap_hold" in lines
    assert sum(line.startswith("Sheld") for line in lines) == 2
    release = float(lines[0].split()[5])
    assert release == pytest.approx(mismatch.RELEASE) and release < 50e-12


# vpb of a die's V-to-I
def v_to_i(calls=None):
    """A bent, falling vpb against vctrl, and the bias points run."""
    def vpb_at(vctrl):
        if calls is not None:
            calls.append(vctrl)
        return 0.21 - 0.35 * vctrl + 0.12 * (vctrl - 0.4) ** 2
    return vpb_at


@pytest.mark.parametrize("target", [0.0765, 0.1402, 0.05])
def test_vctrl_for_vpb_solves_the_v_to_i(target):
    calls = []
    vpb_at = v_to_i(calls)
    vctrl = mismatch.vctrl_for_vpb(vpb_at, target, 0.40, 0.7)
    assert vpb_at(vctrl) == pytest.approx(target, abs=mismatch.VPB_TOLERANCE)
    assert len(calls) <= mismatch.VPB_POINTS + 2


def test_vctrl_for_vpb_stops_at_the_end_the_target_lies_beyond():
    assert mismatch.vctrl_for_vpb(v_to_i(), 0.3, 0.40, 0.7) == 0.0
    assert mismatch.vctrl_for_vpb(v_to_i(), -0.1, 0.40, 0.7) == 0.7


def test_a_v_to_i_that_is_flat_or_rises_fails():
    with pytest.raises(MeasureError):
        mismatch.vctrl_for_vpb(lambda vctrl: 0.08, 0.07, 0.40, 0.7)
    with pytest.raises(MeasureError):
        mismatch.vctrl_for_vpb(lambda vctrl: 0.35 * vctrl, 0.07, 0.40, 0.7)


# one settled level a seed
SENSITIVITY = 0.86e-9
SPACING_SLOPE = np.array([0.125] * 7 + [-0.875])
DUTY_SLOPE = np.array([1.2e9, -1.2e9] * 4)
LOCK_SPACING = SPACE + np.array([0.3, -0.2, 0.1, 0.0, -0.4, 0.2, 0.1, -0.1]) * PS
LOCK_DUTY = 0.5 + np.array([0.2, -0.1, 0.3, 0.0, -0.2, 0.1, 0.4, -0.3]) / 100


def linear_die(lock, vpb_at=None):
    """A die whose lock error, spacings and duty are straight lines in vctrl (through a
    straight V-to-I) with its lock at lock, and the levels run."""
    vpb_at = vpb_at or (lambda vctrl: 0.21 - 0.35 * vctrl)
    calls = []

    def measure_at(vctrl):
        calls.append(vctrl)
        error = SENSITIVITY * (vpb_at(vctrl) - vpb_at(lock))
        return error, LOCK_SPACING + error * SPACING_SLOPE, LOCK_DUTY + error * DUTY_SLOPE
    return measure_at, vpb_at, calls


def reference(vctrl=0.40, **changes):
    slopes = {"vpb": SENSITIVITY, "vctrl": -0.35 * SENSITIVITY, "spacing": SPACING_SLOPE,
              "duty": DUTY_SLOPE}
    slopes.update(changes)
    return {"vctrl": vctrl, "vpb": 0.21 - 0.35 * vctrl, "slopes": slopes}


def at_lock(found, lock):
    """The found lock and figures are the die's own, to 20 uV, 0.001 ps and 0.0001%."""
    vctrl, spacing, duty, _ = found
    return (abs(vctrl - lock) <= 20e-6 and np.all(np.abs(spacing - LOCK_SPACING) <= 1e-15)
            and np.all(np.abs(duty - LOCK_DUTY) <= 1e-6))


def test_a_level_near_lock_is_corrected_to_the_exact_lock():
    measure_at, vpb_at, calls = linear_die(0.40412)
    found = mismatch.single_level_lock(measure_at, vpb_at, reference(), 0.7)
    assert calls == [0.40]
    assert abs(found[3][0][2][0]) == pytest.approx(SENSITIVITY * 0.35 * 0.00412)
    assert abs(found[3][0][2][0]) < mismatch.CORRECTABLE
    assert at_lock(found, 0.40412)


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
@pytest.mark.parametrize("name", ["vpb", "spacing", "duty"])
def test_a_sensitivity_off_by_two_or_of_the_wrong_sign_misses_the_lock(name, factor):
    measure_at, vpb_at, _ = linear_die(0.40412)
    wrong = reference(**{name: reference()["slopes"][name] * factor})
    assert not at_lock(mismatch.single_level_lock(measure_at, vpb_at, wrong, 0.7), 0.40412)


def test_a_level_beyond_the_correctable_size_takes_a_second_one():
    measure_at, vpb_at, calls = linear_die(0.42)
    found = mismatch.single_level_lock(measure_at, vpb_at, reference(), 0.7)
    assert abs(found[3][0][2][0]) > mismatch.CORRECTABLE
    assert len(calls) == 2 and calls[1] == pytest.approx(0.42, abs=20e-6)
    assert at_lock(found, 0.42)
    # the other side of the prediction, through a bent V-to-I
    measure_at, vpb_at, calls = linear_die(0.37, v_to_i())
    found = mismatch.single_level_lock(measure_at, vpb_at, reference(), 0.7)
    assert 2 <= len(calls) <= mismatch.MOST_LEVELS
    assert at_lock(found, 0.37)


def test_a_curved_die_takes_levels_until_one_is_close_enough():
    calls = []

    def measure_at(vctrl):
        calls.append(vctrl)
        x = 0.35 * (0.45 - vctrl)
        error = SENSITIVITY * x + 4e-9 * x * abs(x)
        return error, LOCK_SPACING + error * SPACING_SLOPE, LOCK_DUTY + error * DUTY_SLOPE
    found = mismatch.single_level_lock(measure_at, lambda vctrl: 0.21 - 0.35 * vctrl,
                                       reference(), 0.7)
    assert len(calls) <= mismatch.MOST_LEVELS
    assert min(abs(level[2][0]) for level in found[3]) <= mismatch.CORRECTABLE
    assert found[0] == pytest.approx(0.45, abs=0.5e-3)


def test_a_single_level_lock_beyond_the_range_fails_with_its_estimate():
    measure_at, vpb_at, calls = linear_die(0.60)
    with pytest.raises(mismatch.OutsideLevels) as raised:
        mismatch.single_level_lock(measure_at, vpb_at, reference(), 0.7)
    assert raised.value.estimate == pytest.approx(0.60, abs=20e-6)
    assert calls.count(0.55) == 1 and len(calls) <= mismatch.MOST_LEVELS


def test_a_die_that_never_comes_close_fails():
    # the error jumps by 10 ps across the lock, so no level comes within the correctable size
    calls = []

    def measure_at(vctrl):
        calls.append(vctrl)
        x = 0.35 * (0.42 - vctrl)
        return 5 * PS * np.sign(x) + SENSITIVITY * x, LOCK_SPACING, LOCK_DUTY
    with pytest.raises(MeasureError) as raised:
        mismatch.single_level_lock(measure_at, lambda vctrl: 0.21 - 0.35 * vctrl,
                                   reference(), 0.7)
    assert not isinstance(raised.value, mismatch.OutsideLevels)
    assert len(calls) == mismatch.MOST_LEVELS


def levels_of(die, vctrls):
    measure_at, vpb_at, _ = die
    return [(vctrl, vpb_at(vctrl), measure_at(vctrl)) for vctrl in vctrls]


def test_the_nearest_level_is_corrected_in_either_order():
    die = linear_die(0.40412)
    slopes = reference()["slopes"]
    for order in ([0.38, 0.405], [0.405, 0.38]):
        found = mismatch.corrected_lock(levels_of(die, order), slopes, die[1], 0.7)
        assert at_lock((*found, None), 0.40412)
    assert mismatch.corrected_lock(levels_of(die, [0.38, 0.44]), slopes, die[1], 0.7) is None


def test_sensitivities_come_from_the_levels_nearest_lock_in_either_order():
    die = linear_die(0.40)
    # the level at 0.2 V lies far from lock on a different slope: it must not be taken
    levels = levels_of(die, [0.39, 0.415, 0.43])
    far = (0.2, 0.14, (50 * PS, LOCK_SPACING, LOCK_DUTY))
    for order in ([*levels, far], [far, *levels[::-1]], levels[:2], levels[1::-1]):
        slopes = mismatch.sensitivities(order)
        assert slopes["vpb"] == pytest.approx(SENSITIVITY)
        assert slopes["vctrl"] == pytest.approx(-0.35 * SENSITIVITY)
        assert slopes["spacing"] == pytest.approx(SPACING_SLOPE)
        assert slopes["duty"] == pytest.approx(DUTY_SLOPE)


def test_sensitivities_take_the_slope_at_lock_of_a_bent_line():
    # vpb, spacing and duty bent in the lock error: the slope at zero error, not a chord's
    errors = np.array([17.0, -14.0, -1.0]) * PS
    levels = []
    for error in errors:
        x = error / PS
        vpb = 0.0815 + x / 0.88e3 - 3e-6 * x * x
        spacing = LOCK_SPACING + SPACING_SLOPE * error + 1e9 * error ** 2
        levels.append((0.383 - x / 0.29e3, vpb, (error, spacing, LOCK_DUTY + DUTY_SLOPE * error)))
    for order in (levels, levels[::-1]):
        slopes = mismatch.sensitivities(order)
        assert slopes["vpb"] == pytest.approx(0.88e-9, rel=1e-9)
        assert slopes["vctrl"] == pytest.approx(-0.29e-9, rel=1e-9)
        assert slopes["spacing"] == pytest.approx(SPACING_SLOPE, abs=1e-9)
    # the two nearest alone give a chord 4% off
    assert mismatch.sensitivities(levels[1:])["vpb"] == pytest.approx(0.88e-9, rel=0.1)
    assert mismatch.sensitivities(levels[1:])["vpb"] != pytest.approx(0.88e-9, rel=0.02)


def test_sensitivities_need_two_levels_with_phases_and_a_line_that_slows_with_vpb():
    die = linear_die(0.40)
    levels = levels_of(die, [0.39, 0.415])
    with pytest.raises(MeasureError):
        mismatch.sensitivities(levels[:1])
    with pytest.raises(MeasureError):
        mismatch.sensitivities([levels[0], (0.415, levels[1][1], (levels[1][2][0], None, None))])
    rising = [(vctrl, vpb, (-error, spacing, duty)) for vctrl, vpb, (error, spacing, duty)
              in levels]
    with pytest.raises(MeasureError):
        mismatch.sensitivities(rising)


def test_the_tally_counts_every_level_and_takes_the_largest_movement_in_either_order():
    outside = mismatch.OutsideLevels("none", 0.6)
    outside.levels, outside.movement = 3, 0.004 * PS
    far = mismatch.OutsideLevels("none", 0.1)
    far.levels = 2
    dies = [{"locks": {3: {"levels": 1, "movement": 0.002 * PS}, 2: outside}},
            {"locks": {3: {"levels": 2, "movement": 0.009 * PS}, 4: far}}]
    for order in (dies, dies[::-1]):
        total, moved = mismatch.level_tally(order)
        assert total == 8
        assert moved == pytest.approx(0.009 * PS)
    assert mismatch.level_tally([{"locks": {2: far}}]) == (2, None)


def test_dies_moved_to_another_band_start_from_the_nominal_lock_there(monkeypatch):
    print("two dies early in band 0 move up to band 1, where the nominal line runs once")
    calls = fake_bench(monkeypatch, {None: {0: 0.30, 1: 0.33}, 1: {0: 0.15, 1: 0.25},
                                     2: {0: 0.17, 1: 0.27}})
    found = mismatch.seeds_of(Folder(), 0, 0.25, (), seeds=(1, 2))
    assert [verdict["band"] for verdict in found["verdicts"]] == [1, 1]
    assert [call[:2] for call in calls].count((None, 1)) == 1
    assert (None, 1, 0.7 / 2, mismatch.NOMINAL_SPAN, None) in calls
    assert started_from(calls, 1, 1, 0.33) and started_from(calls, 2, 1, 0.33)


def test_with_no_nominal_lock_in_the_other_band_the_dies_bracket_from_park(monkeypatch):
    calls = fake_bench(monkeypatch, {None: {0: 0.30, 1: ("none", 0.05)}, 1: {0: 0.15, 1: 0.25}})
    found = mismatch.seeds_of(Folder(), 0, 0.25, (), seeds=(1,))
    assert found["verdicts"][0]["band"] == 1
    assert (1, 1, 0.7 / 2, mismatch.NOMINAL_SPAN, None) in calls


def test_lock_search_measures_the_end_where_a_flat_curve_creeps_toward_it():
    print("a convex curve whose zero lies past the top of the range")
    seen = []

    def measure_at(vctrl):
        seen.append(vctrl)
        # the nominal line in band 1 at ss with every wire load doubled
        error = np.interp(vctrl, [0.27, 0.37, 0.424, 0.475, 0.509, 0.515],
                          [69.8e-12, 24.1e-12, 11.6e-12, 4.6e-12, 1.8e-12, 1.5e-12])
        return error, np.full(8, SPACE), np.full(8, 0.5)
    with pytest.raises(mismatch.OutsideLevels):
        mismatch.lock_search(measure_at, 0.27, 0.37, 0.665)
    assert any(abs(level - (0.665 - mismatch.CONTROL_MARGIN)) < 1e-9 for level in seen)
    assert len(seen) <= mismatch.MOST_LEVELS


# levels started from a kept state
LIBRARY = """
.subckt cell in out vdd vss
Vref mid vss {vdd/2}
Rload in mid 1k
N1 inner in vss vss nmos_lvt l=20n nfin=2 delvtrand=0.001
C1 out vss {1f*cfac}
Xinner inner out vdd vss leaf
.ends cell
.subckt leaf a y vdd vss
N2 y a deep vss nmos_lvt l=20n nfin=1
R2 deep vss 5k
.ends leaf
"""


def test_deck_nodes_name_every_net_through_its_instances():
    print("nets of a two-level deck, ground and source-driven nets left out")
    library = draws.subcircuits(LIBRARY)
    nets = mismatch.deck_nodes(library, ["Vdd vdd 0 {vdd}", "Rck ckr ck 50",
                                         "Vck ckr 0 pulse(0 1 0 1p 1p 1n 2n)", "Xa ck q vdd 0 cell"])
    assert nets == ["ck", "q", "xa.inner", "xa.xinner.deep"]


def test_deck_nodes_fail_on_an_unknown_cell_device_or_port_count():
    library = draws.subcircuits(LIBRARY)
    for lines in (["Xa ck q vdd 0 other"], ["Xa ck q vdd cell"], ["Ea q 0 ck 0 2"]):
        with pytest.raises(MeasureError):
            mismatch.deck_nodes(library, lines)


def test_a_kept_state_reads_the_bias_as_an_offset_from_its_own_point():
    values = {"vpb": 0.0816, "xvtoi.rep": 0.3580, "xe1.outb": 0.61, "t3": 0.02}
    state = mismatch.KeptState(values, {"vpb": 0.0804, "xvtoi.rep": 0.3560}, -0.9 * PS)
    assert state.nets == {"xe1.outb": 0.61, "t3": 0.02}
    assert state.shift["vpb"] == pytest.approx(0.0012)
    assert state.shift["xvtoi.rep"] == pytest.approx(0.0020)
    assert state.error == pytest.approx(-0.9 * PS)
    with pytest.raises(MeasureError):
        mismatch.KeptState({"t3": 0.02}, {"vpb": 0.0804}, 0.0)


def test_kept_values_come_from_the_log_and_fail_when_one_is_missing():
    text = "kept0               =  6.999995e-01\nkept1 = 1.2e-05\nreached = 1.1e-09\n"
    assert mismatch.kept_values(text, ["xe1.outb", "t3"]) == {"xe1.outb": pytest.approx(0.6999995),
                                                             "t3": pytest.approx(1.2e-05)}
    with pytest.raises(SpiceDataError):
        mismatch.kept_values(text, ["xe1.outb", "t3", "t4"])
    with pytest.raises(SpiceDataError):
        mismatch.kept_values("kept0 = nan\nkept1 = 0.1\n", ["xe1.outb", "t3"])


class Die:
    """A drawer's stand-in over the test library: one cell instance, no draws."""
    library = draws.subcircuits(LIBRARY)
    copies = {}

    def definitions(self):
        return ""


def test_a_kept_deck_starts_every_net_from_the_state_and_the_bias_shifted(monkeypatch):
    print("a deck from a kept state: no uic, every net held, the clock falling at once")
    monkeypatch.setattr(mismatch, "instances",
                        lambda drawer, band: ["Xa ck vpb vdd 0 cell", "Xb ck t3 vdd 0 cell"])
    bias = {"vpb": 0.0800}
    cold, nets = mismatch.transient_deck(Die(), 3, 0.38, bias, 0.7)
    assert nets == ["ck", "t3", "vpb", "xa.inner", "xa.xinner.deep", "xb.inner",
                    "xb.xinner.deep"]
    assert " uic" in cold and "Sheld0 vpb held0 hold 0 dactap_hold" in cold
    assert f"tran 1p {mismatch.COLD.stop:.5e} 0 2e-12 uic" in cold
    state = mismatch.KeptState({net: 0.1 * index for index, net in enumerate(nets)},
                               {"vpb": 0.0790}, 0.0)
    warm, _ = mismatch.transient_deck(Die(), 3, 0.38, bias, 0.7, mismatch.SHORT, state)
    lines = warm.splitlines()
    assert " uic" not in warm and "Sheld" not in warm and "noopiter" not in warm
    assert f"tran 1p {mismatch.SHORT.stop:.5e} 0 2e-12" in lines
    assert any(line.startswith("Vck ckr 0 pulse({vdd} 0 0 20p 20p") for line in lines)
    # vpb read 0.2 V at its kept instant, 0.121 V above that level's own bias point
    assert ".ic v(vpb)=0.201000" in lines
    assert ".ic v(xb.inner)=0.500000" in lines
    assert sum(line.startswith(".ic ") for line in lines) == len(nets)
    measured = [line for line in lines if line.startswith("meas tran kept")]
    assert len(measured) == len(nets)
    assert measured[1] == f"meas tran kept1 find v(t3) at={mismatch.SHORT.kept_at:.6e}"
    saved = " ".join(line for line in lines if line.startswith(".save"))
    assert all(f"v({name})" in saved.split() for name in mismatch.WAVES + nets)
    # a state that lacks a net of the deck cannot start it
    short = mismatch.KeptState({net: 0.1 for net in nets[1:]}, {"vpb": 0.0790}, 0.0)
    with pytest.raises(MeasureError):
        mismatch.transient_deck(Die(), 3, 0.38, bias, 0.7, mismatch.SHORT, short)


def kept_hold_edges(hold, error, moves):
    """Edges of a level started from a kept state: the clock falls at 0 and rises at T/2, and the
    line edge k after the first rise lies error + moves[k] from its reference edge (k = 0 for
    the rise under way at the start)."""
    rise = 0.5 * PERIOD + np.arange(-1, 4) * PERIOD
    refd = rise + 55 * PS
    edges = {"refd": refd[refd > 0], "t16": refd[:len(moves)] + PERIOD + error + np.array(moves)}
    edges["t16"] = edges["t16"][(edges["t16"] > 0) & (edges["t16"] < hold.stop)]
    falls = {}
    for k in range(8):
        edges[f"ph{k}"] = refd + 80 * PS + k * SPACE
        falls[f"ph{k}"] = edges[f"ph{k}"] + PERIOD / 2
    return edges, falls


def test_a_short_hold_measures_the_first_whole_rise_and_tests_it_on_the_next():
    print("short hold: the rise under way at the start is left out of the test")
    hold = mismatch.SHORT
    edges, falls = kept_hold_edges(hold, 1 * PS, [0.9 * PS, 0.01 * PS, 0.0])
    first = (edges["ph3"] > PERIOD) & (edges["ph3"] < 1.5 * PERIOD)
    assert first.sum() == 1
    edges["ph3"] = np.where(first, edges["ph3"] + 0.5 * PS, edges["ph3"])
    error, spacing, duty, moved = mismatch.level_figures(edges, falls, 0.0, hold.stop,
                                                         hold.measure_from)
    assert moved == pytest.approx(0.01 * PS)
    assert error == pytest.approx(1 * PS)
    # the cycle read is the first whole one, whose ph3 alone rises 0.5 ps late
    assert spacing[2] - SPACE == pytest.approx(0.5 * PS)
    assert spacing[3] - SPACE == pytest.approx(-0.5 * PS)
    edges, falls = kept_hold_edges(hold, 1 * PS, [0.9 * PS, 0.03 * PS, 0.0])
    with pytest.raises(mismatch.Unsettled):
        mismatch.level_figures(edges, falls, 0.0, hold.stop, hold.measure_from)


def test_a_line_edge_too_late_for_the_short_hold_fails_its_test():
    # 40 ps late, the second rise's line edge falls after the short hold ends
    edges, falls = kept_hold_edges(mismatch.SHORT, 40 * PS, [0.9 * PS, 0.0, 0.0])
    assert edges["t16"].size == 2
    with pytest.raises(mismatch.Unsettled):
        mismatch.level_figures(edges, falls, 0.0, mismatch.SHORT.stop, mismatch.SHORT.measure_from)
    edges, falls = kept_hold_edges(mismatch.LONG, 40 * PS, [0.9 * PS, 0.0, 0.0, 0.0])
    assert mismatch.level_figures(edges, falls, 0.0, mismatch.LONG.stop,
                                  mismatch.LONG.measure_from)[3] == pytest.approx(0.0, abs=1e-18)


def test_the_holds_leave_room_for_their_edges_and_keep_a_clock_fall():
    # the line edge that the settling test needs, 25 ps late (short) or 65 ps (long) with the
    # reference 61 ps after its clock edge, lies inside the hold
    assert 2.5 * PERIOD + 61 * PS + 25 * PS < mismatch.SHORT.stop
    assert 3.5 * PERIOD + 61 * PS + 65 * PS < mismatch.LONG.stop
    # the first measured rise comes after measure_from, its phases before the next rise
    assert mismatch.SHORT.measure_from < 0.5 * PERIOD + 61 * PS
    assert 1.5 * PERIOD < mismatch.LONG.measure_from + PERIOD / 2
    for hold in (mismatch.SHORT, mismatch.LONG):
        assert hold.kept_at < hold.stop and hold.kept_at % PERIOD == pytest.approx(0, abs=1e-15)
    assert mismatch.COLD.kept_at == pytest.approx(50 * PS + 3.5 * PERIOD)


def test_a_short_level_that_does_not_settle_runs_again_long():
    calls, logged = [], []

    def run_level(vctrl, hold, start):
        calls.append(hold.name)
        if hold is mismatch.SHORT:
            raise mismatch.Unsettled("moved by 0.030 ps")
        return (1 * PS, None, None, 0.0)
    found = mismatch.settled_level(run_level, 0.38, mismatch.SHORT, "state", logged.append)
    assert found[0] == 1 * PS and calls == ["short", "long"] and len(logged) == 1
    # a long or cold level that does not settle fails
    for hold, start in ((mismatch.LONG, "state"), (mismatch.SHORT, None)):
        with pytest.raises(mismatch.Unsettled):
            mismatch.settled_level(lambda vctrl, hold, start: run_level(vctrl, mismatch.SHORT,
                                                                        start),
                                   0.38, hold, start, logged.append)


def state_with(error):
    return mismatch.KeptState({"vpb": 0.08}, {"vpb": 0.08}, error)


def test_a_level_starts_from_the_die_s_own_state_nearest_lock_in_either_order():
    near, far = state_with(-0.4 * PS), state_with(2.5 * PS)
    reference = {"state": state_with(0.0)}
    for kept in ([far, None, near], [near, far]):
        assert mismatch.level_start(kept, reference) is near
    assert mismatch.level_start([None], reference) is reference["state"]
    assert mismatch.level_start([], None) is None
    assert mismatch.level_start([], {"vctrl": 0.3}) is None


# the nominal line's bracket in another band
LINE_MODEL = {"knots": [0.15, 0.35, 0.55], "levels": [0.6, 1.0, 1.4], "slopes": [2.0, 2.0, 2.0],
              "t0": [0.0] * 8, "q": [10e-12 * (band + 1) for band in range(8)], "p": [0.0] * 8}


def test_the_model_bracket_finds_the_same_delay_in_the_other_band():
    print("element delay q(band)/n(v), n = 1 + 2 (v - 0.35): band 3 at 0.35 V reads 40 ps")
    bracket_for = mismatch.model_bracket(LINE_MODEL, 0.7)
    # 30 ps / n = 40 ps at n = 0.75, 50 ps / n = 40 ps at n = 1.25
    assert bracket_for(3, 0.35, 2) == (pytest.approx(0.225, abs=1e-4), mismatch.OTHER_SPAN)
    assert bracket_for(3, 0.35, 4)[0] == pytest.approx(0.475, abs=1e-4)
    assert bracket_for(2, 0.225, 3)[0] == pytest.approx(0.35, abs=1e-4)
    # band 7 would need n = 2, beyond the knots: the bracket stays inside the range
    assert bracket_for(3, 0.35, 7)[0] == pytest.approx(0.55 - mismatch.OTHER_SPAN)
    assert bracket_for(3, 0.35, 0)[0] == pytest.approx(0.15 + mismatch.OTHER_SPAN)


def test_a_model_whose_delay_does_not_fall_with_vctrl_fails():
    rising = dict(LINE_MODEL, levels=[1.4, 1.0, 0.6], slopes=[-2.0, -2.0, -2.0])
    with pytest.raises(MeasureError):
        mismatch.model_bracket(rising, 0.7)(3, 0.35, 2)


def test_the_nominal_line_brackets_another_band_around_the_model_s_lock(monkeypatch):
    calls, asked = [], []

    def seed_run(run, library, seed, cells, band, centre, span, reference=None,
                 curve=None):
        calls.append((band, centre, span, reference))
        if band == 5:
            raise mismatch.OutsideLevels("none", 0.9)
        return {"vctrl": 0.30 + band / 100}

    def bracket_for(first_band, first_lock, band):
        asked.append((first_band, first_lock, band))
        return 0.27, 0.003
    monkeypatch.setattr(mismatch, "seed_run", seed_run)
    lock = mismatch.die_locks(Quiet(), None, None, (), (3, 0.39, 0.05, None),
                              bracket_for=bracket_for)
    lock(3)
    lock(2)
    assert asked == [(3, pytest.approx(0.33), 2)]
    assert calls[-1] == (2, 0.27, 0.003, None)
    # with no lock in the first band the bracket starts from park
    lock = mismatch.die_locks(Quiet(), None, None, (), (5, 0.39, 0.05, None),
                              bracket_for=bracket_for)
    lock(5)
    lock(4)
    assert calls[-1] == (4, 0.35, mismatch.NOMINAL_SPAN, None) and len(asked) == 1


# bias points started from the undrawn die
BIAS_LIBRARY = ((ROOT / "circuits" / "dactap_bias.sp").read_text() + "\n"
                + (ROOT / "circuits" / "dactap_vtoi.sp").read_text())


def test_a_bias_deck_with_a_start_sets_every_node_and_runs_newton_first():
    drawer = draws.Drawer(BIAS_LIBRARY, 15, ("dactap_bias", "dactap_vtoi"))
    cold = mismatch.bias_deck(drawer, 0.60844).splitlines()
    assert any("noopiter" in line for line in cold)
    assert not any(line.startswith(".nodeset") for line in cold)
    warm = mismatch.bias_deck(drawer, 0.60844, {"vpb": 0.0269, "xvtoi.rep": 0.359}).splitlines()
    assert not any("noopiter" in line for line in warm)
    assert [line for line in warm if line.startswith(".nodeset")] == [
        ".nodeset v(vpb)=0.026900", ".nodeset v(xvtoi.rep)=0.359000"]
    assert warm.index(".nodeset v(vpb)=0.026900") < warm.index(".control")
    assert "Vc vctrl 0 0.60844" in warm and 'echo "printed = 1"' in warm


def test_a_die_s_bias_points_start_from_the_undrawn_die_then_from_its_own(monkeypatch):
    calls = []

    def bias_point(run, drawer, vctrl, name, start):
        calls.append((drawer, vctrl, None if start is None else start["at"]))
        return {"vpb": 0.3 - vctrl / 2, "at": vctrl}
    monkeypatch.setattr(mismatch, "bias_point", bias_point)
    undrawn = mismatch.BiasCurve(Quiet(), "undrawn")
    die = mismatch.BiasCurve(Quiet(), "die", undrawn)
    assert die.state(0.3)["at"] == 0.3 and calls[-1] == ("die", 0.3, None)
    undrawn.state(0.2)
    undrawn.state(0.5)
    assert calls[-2:] == [("undrawn", 0.2, None), ("undrawn", 0.5, 0.2)]
    # a die with a point of its own takes that, however far, else the undrawn one nearest
    fresh = mismatch.BiasCurve(Quiet(), "fresh", undrawn)
    fresh.state(0.45)
    assert calls[-1] == ("fresh", 0.45, 0.5)
    fresh.state(0.21)
    assert calls[-1] == ("fresh", 0.21, 0.45)
    fresh.state(0.62)
    assert calls[-1] == ("fresh", 0.62, 0.45)
    # each vctrl runs once
    count = len(calls)
    assert fresh.vpb(0.210001) == pytest.approx(0.195) and len(calls) == count


class Logged(Quiet):
    folder = pathlib.Path("die")

    def __init__(self, log):
        self.text = (CASES / log).read_text()

    def simulate(self, name, deck, stop_time, stepped_singular=False):
        spicedata.check_log(self.text, stop_time, stepped_singular)
        return self.text


def test_a_bias_point_through_a_stepping_that_completes_is_counted_and_kept(monkeypatch):
    monkeypatch.setattr(mismatch, "STEPPINGS", mismatch.Steppings())
    drawer = draws.Drawer(BIAS_LIBRARY, None, ())
    state = mismatch.bias_point(Logged("log_stepped_singular.txt"), drawer, 0.6, "bias1")
    assert state["vpb"] == pytest.approx(0.026902991502) and state["xvtoi.rep"] > 0.35
    assert mismatch.STEPPINGS.figures() == {"decks_run": 1, "decks_stepped": 1,
                                            "stepping_hazards": 1}
    assert mismatch.STEPPINGS.hazards[0].startswith("die/bias1: ")


@pytest.mark.parametrize("log", ["log_stepping_failed.txt", "log_stepping_cut.txt",
                                 "log_bias_cut.txt"])
def test_a_bias_point_whose_stepping_fails_or_whose_log_is_cut_fails(monkeypatch, log):
    monkeypatch.setattr(mismatch, "STEPPINGS", mismatch.Steppings())
    drawer = draws.Drawer(BIAS_LIBRARY, None, ())
    with pytest.raises(SpiceDataError):
        mismatch.bias_point(Logged(log), drawer, 0.6, "bias1")


def test_the_seed_option_takes_a_range_or_a_list_and_fails_on_anything_else():
    import argparse
    import dactap_bench
    assert dactap_bench.seed_list("11-20") == tuple(range(11, 21))
    assert dactap_bench.seed_list("14,11") == (14, 11)
    for text in ("11-", "eleven", "20-11", "0-3", "3,3", "11-20-30", ""):
        with pytest.raises(argparse.ArgumentTypeError):
            dactap_bench.seed_list(text)


def test_the_path_share_is_the_dummies_delay_difference():
    edges, _ = hold_edges(0.0, error=1.5 * PS)
    edges["fb"] = edges["t16"] + 27.0 * PS
    edges["fbr"] = edges["refd"] + 25.8 * PS
    assert mismatch.path_share(edges, 0.0, mismatch.COLD.stop) == pytest.approx(1.2 * PS, abs=1e-16)
    edges["fb"], edges["fbr"] = edges["t16"] + 25.8 * PS, edges["refd"] + 27.0 * PS
    assert mismatch.path_share(edges, 0.0, mismatch.COLD.stop) == pytest.approx(-1.2 * PS, abs=1e-16)


def test_the_path_share_skips_a_last_edge_whose_dummy_is_cut_off():
    edges, _ = hold_edges(0.0)
    edges["fb"] = edges["t16"][:-1] + 27.0 * PS
    edges["fbr"] = edges["refd"] + 26.0 * PS
    assert mismatch.path_share(edges, 0.0, mismatch.COLD.stop) == pytest.approx(1.0 * PS, abs=1e-16)
    edges["fb"] = np.array([])
    with pytest.raises(MeasureError):
        mismatch.path_share(edges, 0.0, mismatch.COLD.stop)


# each die at its own lock
def own_lock_case(monkeypatch, at_pins):
    import balance
    monkeypatch.setattr(balance, "lock_code", lambda tables, band, vctrl, levels: 2)
    monkeypatch.setattr(balance, "die_run", lambda run, seed, prefix: seed)
    monkeypatch.setattr(balance, "run_point",
                        lambda folder, deck, point, through_line: (at_pins[folder], 1.0))
    slopes = {"spacing": 0.5, "duty": -0.1}
    found = {"vctrl": 0.33, "vpb": 0.3, "path": -0.2e-12, "spacing": 2.0e-12, "duty": 0.01,
             "slopes": None}
    return mismatch.own_locks(None, [(None, found, 1), (3, dict(found, slopes=slopes), 1)],
                              {"spacing": 0.25, "duty": 0.2}, {})


def test_own_lock_moves_each_die_by_its_balance_with_its_own_or_the_nominal_slopes(monkeypatch):
    nominal, die = own_lock_case(monkeypatch, {None: 1.3e-12, 3: -3.2e-12})
    # the error is the balance at the pins less the path share, in both signs
    assert nominal["error"] == pytest.approx(1.5e-12) and die["error"] == pytest.approx(-3.0e-12)
    # the nominal die has no slopes of its own and takes the reference's
    assert nominal["spacing"] == pytest.approx(2.0e-12 + 1.5e-12 * 0.25)
    assert die["spacing"] == pytest.approx(2.0e-12 - 3.0e-12 * 0.5)
    assert die["duty"] == pytest.approx(0.01 + 3.0e-12 * 0.1) and die["code"] == 2


@pytest.mark.parametrize("at_pins", [4.5e-12, -4.5e-12])
def test_own_lock_past_the_static_error_limit_fails(monkeypatch, at_pins):
    with pytest.raises(MeasureError):
        own_lock_case(monkeypatch, {None: 0.0, 3: at_pins})


def test_pull_levels_run_on_the_merged_nominal_netlist(tmp_path, monkeypatch):
    class Run:
        folder = tmp_path
    twin = ".subckt a d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=1\nN2 d g vss vss nmos_lvt l=20n nfin=1\n.ends\n"
    (tmp_path / "cells.spice").write_text(twin)
    (tmp_path / "parents.spice").write_text(twin)
    seen = {}
    monkeypatch.setattr(mismatch.line_bench, "pull_levels",
                        lambda run: seen.setdefault("cells", (run.folder / "cells.spice").read_text()))
    mismatch.pull_levels(Run())
    assert "m=2" in seen["cells"] and "N2 " not in seen["cells"]
    assert "m=2" in (tmp_path / "parents.spice").read_text()
