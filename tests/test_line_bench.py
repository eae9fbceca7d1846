"""Tests of the line bench's range, overlap and band search."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tools")]

import line_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
VCTRL = np.linspace(0.15, 0.55, 5)
LEVELS = {"park": 0.35, "fast": 0.55, "slow": 0.15}


def table(fast_ends, span=6 * PS):
    """Element delay falling linearly with vctrl, each band from fast + span down to fast."""
    fast_ends = np.asarray(fast_ends, dtype=float)
    return np.array([fast + span * (0.55 - VCTRL) / 0.40 for fast in fast_ends])


BANDS = table(np.arange(8) * 5 * PS + 20 * PS)


# overlap
def test_overlap_is_over_the_narrower_span():
    fast = np.array([20, 24]) * PS
    slow = np.array([26, 34]) * PS
    assert line_bench.overlaps(fast, slow) == pytest.approx([2 / 6])
    # the second band narrower than the first: its span of 3 ps is the divisor
    assert line_bench.overlaps([24 * PS, 30 * PS], [34 * PS, 33 * PS]) == pytest.approx([4 / 3])


def test_a_band_with_no_span_fails():
    with pytest.raises(MeasureError):
        line_bench.overlaps([20 * PS, 25 * PS], [20 * PS, 30 * PS])


# band search on the delay table
def test_search_keeps_the_band_that_holds_the_period():
    curves = line_bench.band_curves(VCTRL, BANDS)
    fast, slow = BANDS[:, -1], BANDS[:, 0]
    # band 3 runs 35 to 41 ps; 38 ps is 608 ps a line
    assert line_bench.chosen_band(curves, LEVELS, 16 * 38 * PS, fast, slow) == (3, False)
    # band 0 runs 20 to 26 ps; band 1 from 25 ps
    assert line_bench.chosen_band(curves, LEVELS, 16 * 21 * PS, fast, slow) == (0, False)
    assert line_bench.chosen_band(curves, LEVELS, 16 * 58 * PS, fast, slow) == (7, False)


def test_search_centres_on_the_next_band_where_it_reaches():
    curves = line_bench.band_curves(VCTRL, BANDS)
    # 40.5 ps: band 3 at park is 38 ps, so the binary search keeps 3, and band 4 (40 to 46 ps)
    # is early at the fast level, so the centring keeps 4
    found = line_bench.chosen_band(curves, LEVELS, 16 * 40.5 * PS, BANDS[:, -1], BANDS[:, 0])
    assert found == (4, False)


def test_search_sets_no_band_beyond_either_end():
    curves = line_bench.band_curves(VCTRL, BANDS)
    fast, slow = BANDS[:, -1], BANDS[:, 0]
    assert line_bench.chosen_band(curves, LEVELS, 16 * 19 * PS, fast, slow) is None
    assert line_bench.chosen_band(curves, LEVELS, 16 * 62 * PS, fast, slow) is None


INNER = {"park": 0.35, "fast": 0.45, "slow": 0.25}


def test_a_period_between_guards_starts_in_the_lower_band_outside_its_guard():
    # check levels 0.1 V inside the range: band k at the slow level is fast_k + 4.5 ps, band
    # k+1 at the fast level fast_k + 6.5 ps, so 25.5 ps lies between bands 0 and 1
    curves = line_bench.band_curves(VCTRL, BANDS)
    fast, slow = BANDS[:, -1], BANDS[:, 0]
    assert line_bench.chosen_band(curves, INNER, 16 * 25.5 * PS, fast, slow) == (0, True)
    assert line_bench.chosen_band(curves, INNER, 16 * 45.5 * PS, fast, slow) == (4, True)


def test_a_start_outside_the_guard_with_no_lock_in_the_range_sets_no_band():
    # a gap: band 0 ends at 26 ps and band 1 starts at 29 ps, so 27 ps has no lock in band 0
    bands = table(np.array([20, 29, 34, 39, 44, 49, 54, 59]) * PS)
    curves = line_bench.band_curves(VCTRL, bands)
    fast, slow = bands[:, -1], bands[:, 0]
    assert line_bench.chosen_band(curves, INNER, 16 * 27 * PS, fast, slow) is None
    assert line_bench.chosen_band(curves, INNER, 16 * 25.8 * PS, fast, slow) == (0, True)


# edge checks on scripted answers
def scripted(answers):
    """late() from a table of (band, pull): late, which fails on a question it does not hold,
    and the questions asked."""
    calls = []

    def late(band, pull):
        calls.append((band, pull))
        if (band, pull) not in answers:
            raise AssertionError(f"asked about band {band} at {pull}")
        return answers[(band, pull)]
    return late, calls


def test_a_guarded_band_is_kept():
    late, calls = scripted({(3, "slow"): True, (3, "fast"): False})
    assert line_bench.edge_checks(3, late) == (3, False)
    assert calls == [(3, "slow"), (3, "fast")]


def test_early_at_the_slow_level_moves_up_and_checks_again():
    late, calls = scripted({(3, "slow"): False, (4, "slow"): False,
                            (5, "slow"): True, (5, "fast"): False})
    assert line_bench.edge_checks(3, late) == (5, False)
    assert calls[-1] == (5, "fast")


def test_late_at_the_fast_level_moves_down_and_checks_again():
    late, calls = scripted({(3, "slow"): True, (3, "fast"): True,
                            (2, "slow"): True, (2, "fast"): False})
    assert line_bench.edge_checks(3, late) == (2, False)
    assert calls == [(3, "slow"), (3, "fast"), (2, "slow"), (2, "fast")]


def test_between_two_bands_keeps_the_lower_one_in_either_order():
    # up first: band 2 early at its slow level, band 3 late at its fast level
    late, _ = scripted({(2, "slow"): False, (3, "slow"): True, (3, "fast"): True})
    assert line_bench.edge_checks(2, late) == (2, True)
    # down first: band 3 late at its fast level, band 2 early at its slow level
    late, _ = scripted({(3, "slow"): True, (3, "fast"): True, (2, "slow"): False})
    assert line_bench.edge_checks(3, late) == (2, True)


def test_a_move_past_either_end_sets_no_band():
    late, _ = scripted({(7, "slow"): False})
    assert line_bench.edge_checks(7, late) is None
    late, _ = scripted({(6, "slow"): False, (7, "slow"): False})
    assert line_bench.edge_checks(6, late) is None
    late, _ = scripted({(0, "slow"): True, (0, "fast"): True})
    assert line_bench.edge_checks(0, late) is None
    late, _ = scripted({(1, "slow"): True, (1, "fast"): True, (0, "slow"): True,
                        (0, "fast"): True})
    assert line_bench.edge_checks(1, late) is None


def test_the_search_falls_back_across_a_gap_between_bands():
    # a gap: band 2's slow end is short of band 3's reach at park
    calls = []

    def late(band, pull):
        calls.append((band, pull))
        delay = {0: 20, 1: 25, 2: 30, 3: 45, 4: 50, 5: 55, 6: 60, 7: 65}[band]
        delay += {"park": 3, "fast": 0, "slow": 6}[pull]
        return delay >= 37
    assert line_bench.search_band(late) == (2, True)
    assert calls[-2:] == [(3, "slow"), (3, "fast")]


# tiling between the check levels
def test_guard_overlap_is_band_k_slow_over_band_k_plus_one_fast():
    curves = line_bench.band_curves(VCTRL, BANDS)
    # at the range ends band k is 26 + 5k ps at the slow level and band k+1 25 + 5k at the fast
    expected = [1 / (25 + 5 * band) for band in range(7)]
    assert line_bench.guard_overlaps(curves, LEVELS) == pytest.approx(expected)
    # 0.1 V inside: 24.5 + 5k against 26.5 + 5k, least (most negative) at bands 0 and 1
    expected = [(24.5 + 5 * band) / (26.5 + 5 * band) - 1 for band in range(7)]
    assert line_bench.guard_overlaps(curves, INNER) == pytest.approx(expected)
    assert line_bench.guard_ratios(curves, LEVELS) == pytest.approx(
        [(26 + 5 * band) / (20 + 5 * band) for band in range(8)])


def test_guard_figures_take_the_least_pair_in_either_order():
    for levels, least in ((LEVELS, 1 / 55), (INNER, 24.5 / 26.5 - 1)):
        figures, missing = line_bench.report(VCTRL, BANDS, 0.0, levels)
        assert figures["guard_overlap_pct"] == pytest.approx(least * 100)
    figures, _ = line_bench.report(VCTRL, BANDS, 0.0, LEVELS)
    assert figures["guard_overlap_01_pct"] == pytest.approx(4.0)
    assert figures["band0_guard_ratio"] == pytest.approx(1.3)
    assert figures["band0_fast_check_ps"] == pytest.approx(20.0)
    assert figures["band7_slow_check_ps"] == pytest.approx(61.0)


def test_swapped_bands_fail():
    swapped = BANDS.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    curves = line_bench.band_curves(VCTRL, swapped)
    with pytest.raises(MeasureError):
        line_bench.guard_overlaps(curves, LEVELS)
    inverted = BANDS[:, ::-1].copy()
    with pytest.raises(MeasureError):
        line_bench.guard_ratios(line_bench.band_curves(VCTRL, inverted), LEVELS)


def test_a_garbled_band_table_fails():
    garbled = BANDS.copy()
    garbled[2, 3] = np.nan
    with pytest.raises(MeasureError):
        line_bench.band_curves(VCTRL, garbled)
    with pytest.raises(MeasureError):
        line_bench.band_curves(VCTRL, BANDS[:7])
    with pytest.raises(MeasureError):
        line_bench.band_curves(VCTRL, -BANDS)


def test_the_report_gives_band_margin_and_fallback_at_each_frequency():
    bands = BANDS + 0.5 * PS
    figures, missing = line_bench.report(VCTRL, bands, 0.0, INNER)
    # 2.4 GHz is 26.04 ps an element, past band 0's 25 ps at the slow level, short of band 1's
    # 27 ps at the fast level, and inside band 0's 26.5 ps at the slow end of the range
    assert figures["band_2g4"] == 0 and figures["fallback_2g4"] == 1
    assert figures["margin_2g4_ps"] == pytest.approx(26.5 - 1e12 / 2.4e9 / 16)
    # 2.0 GHz (31.25 ps) falls between bands 1 and 2 as well; 1.6 GHz (39.06 ps) is inside band 3
    assert (figures["band_2g0"], figures["fallback_2g0"]) == (1, 1)
    assert (figures["band_1g6"], figures["fallback_1g6"]) == (3, 0)
    assert missing == []
    # with band 0 ending at 26 ps and band 1 at 31 ps neither period has a lock, so no band
    figures, missing = line_bench.report(VCTRL, BANDS, 0.0, INNER)
    assert "band_2g4" not in figures and missing == ["2.0 GHz", "2.4 GHz"]


# margins
def test_margin_is_the_nearer_end_either_way():
    fast = np.array([20, 30]) * PS
    slow = np.array([26, 36]) * PS
    assert line_bench.margin(0, fast, slow, 16 * 21 * PS) == pytest.approx(1 * PS)
    assert line_bench.margin(0, fast, slow, 16 * 25.5 * PS) == pytest.approx(0.5 * PS)
    assert line_bench.margin(1, fast, slow, 16 * 40 * PS) == pytest.approx(-4 * PS)


# drift room at the check levels
def test_rooms_take_the_least_share_at_each_level():
    curves = line_bench.band_curves(VCTRL, BANDS)
    fast, slow = BANDS[:, -1], BANDS[:, 0]
    levels = {"park": 0.35, "fast": 0.45, "slow": 0.25}
    fast_room, slow_room = line_bench.rooms(curves, levels, fast, slow)
    # 0.1 V inside each end is 1.5 ps on a 6 ps span, so band 7 (55 to 61 ps) is the tightest
    assert fast_room == pytest.approx(1.5 / 55)
    assert slow_room == pytest.approx(1.5 / 61)
    levels = {"park": 0.35, "fast": 0.55, "slow": 0.15}
    assert line_bench.rooms(curves, levels, fast, slow) == pytest.approx((0.0, 0.0), abs=1e-12)


# curves that follow the shape band between the coarse points
SHAPE_VCTRL = np.linspace(0.15, 0.55, 9)
FINE = np.linspace(0.15, 0.55, 81)


def bent(vctrl, band):
    """A band whose delay bends near 0.3 V, as the line's does: 2 ps and a charge term over a
    current that rises fast below 0.3 V and slowly above."""
    current = 1 + 0.4 * np.tanh((np.asarray(vctrl) - 0.3) / 0.15)
    return (2 + (12 + 4 * band) / current) * PS


def test_band_curves_follow_the_shape_band_between_the_coarse_points():
    print("curves of bent bands with and without the shape band's sweep")
    table = np.array([bent(VCTRL, band) for band in range(8)])
    shape = (3, SHAPE_VCTRL, bent(SHAPE_VCTRL, 3))
    with_shape = line_bench.band_curves(VCTRL, table, shape)
    without = line_bench.band_curves(VCTRL, table)
    errors = [max(abs(curves[band](FINE) / bent(FINE, band) - 1)) for band in range(8)
              for curves in (with_shape, without)]
    # 0.06% against 0.8% at the bend
    assert max(errors[0::2]) < 1e-3 and min(errors[1::2]) > 5e-3
    for band in (0, 7):
        assert with_shape[band](VCTRL) == pytest.approx(table[band], rel=1e-6)


def test_band_curves_with_a_garbled_shape_band_fail():
    table = np.array([bent(VCTRL, band) for band in range(8)])
    for shape in ((3, SHAPE_VCTRL, -bent(SHAPE_VCTRL, 3)),
                  (3, SHAPE_VCTRL[:-1], bent(SHAPE_VCTRL[:-1], 3)),
                  (3, SHAPE_VCTRL, bent(SHAPE_VCTRL, 4))):
        with pytest.raises(MeasureError):
            line_bench.band_curves(VCTRL, table, shape)


def test_the_report_reads_the_check_levels_on_the_shape_band_curves():
    table = np.array([bent(VCTRL, band) for band in range(8)])
    levels = {"park": 0.35, "fast": 0.475, "slow": 0.225}
    figures, _ = line_bench.report(VCTRL, table, 0.0, levels, (3, SHAPE_VCTRL, bent(SHAPE_VCTRL, 3)))
    assert figures["band0_fast_check_ps"] == pytest.approx(bent(0.475, 0) * 1e12, rel=1e-3)
    assert figures["band7_slow_check_ps"] == pytest.approx(bent(0.225, 7) * 1e12, rel=1e-3)
