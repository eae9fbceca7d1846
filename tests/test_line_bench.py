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


# band search
def test_search_keeps_the_band_that_holds_the_period():
    curves = line_bench.band_curves(VCTRL, BANDS)
    # band 3 runs 35 to 41 ps; 38 ps is 608 ps a line
    assert line_bench.chosen_band(curves, LEVELS, 16 * 38 * PS) == 3
    # band 0 runs 20 to 26 ps; band 1 from 25 ps
    assert line_bench.chosen_band(curves, LEVELS, 16 * 21 * PS) == 0
    assert line_bench.chosen_band(curves, LEVELS, 16 * 58 * PS) == 7


def test_search_centres_on_the_next_band_where_it_reaches():
    curves = line_bench.band_curves(VCTRL, BANDS)
    # 40.5 ps: band 3 at park is 38 ps, so the binary search keeps 3, and band 4 (40 to 46 ps)
    # is early at the fast level, so the centring keeps 4
    assert line_bench.chosen_band(curves, LEVELS, 16 * 40.5 * PS) == 4


def test_search_sets_no_band_beyond_either_end():
    curves = line_bench.band_curves(VCTRL, BANDS)
    assert line_bench.chosen_band(curves, LEVELS, 16 * 19 * PS) is None
    assert line_bench.chosen_band(curves, LEVELS, 16 * 62 * PS) is None


def test_edge_checks_move_the_band_when_the_search_lands_outside_it():
    # a gap: band 2's slow end is short of band 3's reach at park
    calls = []

    def late(band, pull):
        calls.append((band, pull))
        delay = {0: 20, 1: 25, 2: 30, 3: 45, 4: 50, 5: 55, 6: 60, 7: 65}[band]
        delay += {"park": 3, "fast": 0, "slow": 6}[pull]
        return delay >= 37
    assert line_bench.search_band(late) is None
    assert calls[-1] == (3, "fast")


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
