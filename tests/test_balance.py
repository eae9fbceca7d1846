"""Tests of the balance bench's measurements."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import balance  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = 1 / 2.4e9
CASES = ROOT / "tests" / "cases"


def ramp_wave(time, rises, ramp=10 * PS):
    """A wave whose half-swing rising crossings sit exactly on rises, falling half a period on."""
    points = [(time[0], 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD),
                   (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    points.append((time[-1], 0.0))
    times, values = zip(*points)
    return time, np.interp(time, times, values)


def compare_run(zero=3.2 * PS, gain=80e-6, step=5 * PS, first=balance.FIRST_EDGE):
    """A run whose k-th compare has skew (k - 1.5) step and charge gain (skew - zero), delivered
    as a 20 ps pulse after the reference edge."""
    time = np.arange(0, first + 4 * PERIOD, 0.25 * PS)
    refs = first + PERIOD * np.arange(balance.COMPARES)
    skews = (np.arange(balance.COMPARES) - 1.5) * step
    current = np.full_like(time, 2e-9)
    for ref, skew in zip(refs, skews):
        pulse = (time >= ref + 30 * PS) & (time < ref + 50 * PS)
        current[pulse] += gain * (skew - zero) / (20 * PS)
    waves = {"i": (time, current), "fbr": ramp_wave(time, refs), "fb": ramp_wave(time, refs + skews)}
    return waves, skews[balance.WARM:]


def test_compares_known_answer():
    waves, skews = compare_run()
    found, charges = balance.compares(waves, VDD, PERIOD)
    assert np.allclose(found, skews, atol=0.01 * PS)
    idle = 2e-9 * PERIOD
    expected = 80e-6 * (skews - 3.2 * PS) + idle
    assert np.allclose(charges, expected, rtol=0, atol=1e-4 * 80e-6 * PS)


def test_compares_swapped_inputs_flip_the_skew():
    waves, skews = compare_run()
    found, _ = balance.compares(waves, VDD, PERIOD, reference="fb", line="fbr")
    assert np.allclose(found, -skews, atol=0.01 * PS)


def test_compares_missing_edge_fails():
    waves, _ = compare_run()
    time, value = waves["fb"]
    waves["fb"] = (time, np.where(time > balance.FIRST_EDGE + 2.6 * PERIOD, 0.0, value))
    with pytest.raises(MeasureError):
        balance.compares(waves, VDD, PERIOD)


def test_compares_short_run_fails():
    waves, _ = compare_run()
    cut = {name: (time[time < balance.FIRST_EDGE + 3.2 * PERIOD],
                  value[time < balance.FIRST_EDGE + 3.2 * PERIOD])
           for name, (time, value) in waves.items()}
    with pytest.raises(MeasureError):
        balance.compares(cut, VDD, PERIOD)


def test_balance_known_answer():
    skews = np.array([-5, 0, 5]) * PS
    zero, gain = balance.balance(skews, 80e-6 * (skews - 3.2 * PS))
    assert zero == pytest.approx(3.2 * PS, abs=0.001 * PS)
    assert gain == pytest.approx(80e-6, rel=1e-6)


def test_balance_from_the_run():
    waves, _ = compare_run(zero=-2.1 * PS, gain=120e-6)
    zero, gain = balance.balance(*balance.compares(waves, VDD, PERIOD))
    # the idle current moves the zero by its charge over the gain
    assert zero == pytest.approx(-2.1 * PS - 2e-9 * PERIOD / 120e-6, abs=0.01 * PS)
    assert gain == pytest.approx(120e-6, rel=1e-3)


def test_balance_falling_charge_fails():
    skews = np.array([-5, 0, 5]) * PS
    with pytest.raises(MeasureError):
        balance.balance(skews, -80e-6 * skews)


def test_balance_outside_the_span_gives_its_estimate():
    skews = np.array([-5, 0, 5]) * PS
    with pytest.raises(balance.OutsideSpan) as outside:
        balance.balance(skews, 80e-6 * (skews - 11 * PS))
    assert outside.value.estimate == pytest.approx(11 * PS, abs=0.001 * PS)


def test_balance_bent_curve_fails():
    # charge per skew of 120 and 40 uA, three-fold, in both orders
    skews = np.array([-5, 0, 5]) * PS
    charges = 80e-6 * skews
    charges[1] += 0.5 * 80e-6 * 5 * PS
    with pytest.raises(MeasureError):
        balance.balance(skews, charges)
    charges = 80e-6 * skews
    charges[1] -= 0.5 * 80e-6 * 5 * PS
    with pytest.raises(MeasureError):
        balance.balance(skews, charges)


def test_balance_kink_reads_the_zero_between_its_compares():
    # 100 uA a second of skew above the middle compare and 75 uA below it, zero at +1 ps; the
    # straight line through the three would put it at +0.90 ps
    skews = np.array([-2.5, 0, 2.5]) * PS
    charges = np.where(skews > 0, 100e-6 * (skews - 1 * PS), 75e-6 * skews - 100e-18)
    zero, gain = balance.balance(skews, charges)
    assert zero == pytest.approx(1 * PS, abs=0.001 * PS)
    assert gain == pytest.approx(np.polyfit(skews, charges, 1)[0], rel=1e-9)
    # the same below the middle compare
    charges = np.where(skews < 0, 100e-6 * (skews + 1 * PS), 75e-6 * skews + 100e-18)
    zero, _ = balance.balance(skews, charges)
    assert zero == pytest.approx(-1 * PS, abs=0.001 * PS)


def test_balance_garbled_input_fails():
    skews = np.array([-5, 0, 5]) * PS
    with pytest.raises(MeasureError):
        balance.balance(skews, np.array([1e-16, np.nan, 2e-16]))
    with pytest.raises(MeasureError):
        balance.balance(skews[:2], 80e-6 * skews[:2])
    with pytest.raises(MeasureError):
        balance.balance(skews[::-1], 80e-6 * skews[::-1])


def test_worst_keeps_sign_in_both_orders():
    assert balance.worst([0.5 * PS, -2.0 * PS, 1.5 * PS]) == pytest.approx(-2.0 * PS)
    assert balance.worst([1.5 * PS, -2.0 * PS, 0.5 * PS][::-1]) == pytest.approx(-2.0 * PS)
    assert balance.worst([3.0 * PS, -2.0 * PS]) == pytest.approx(3.0 * PS)
    assert balance.worst([-2.0 * PS, 3.0 * PS]) == pytest.approx(3.0 * PS)
    with pytest.raises(MeasureError):
        balance.worst([])
    with pytest.raises(MeasureError):
        balance.worst([1.0, np.nan])


def test_die_errors_interpolate_the_offset():
    grid = np.array([0.15, 0.25, 0.35, 0.45, 0.55])
    nominal = np.array([1, 0, 0, 0, -1]) * PS
    errors = balance.die_errors(grid, nominal, [0.15, 0.55], [0.4 * PS, 0.8 * PS])
    assert np.allclose(errors, np.array([1.4, 0.5, 0.6, 0.7, -0.2]) * PS)
    with pytest.raises(MeasureError):
        balance.die_errors(grid, nominal, [0.15, 0.45], [0.4 * PS, 0.8 * PS])
    with pytest.raises(MeasureError):
        balance.die_errors(grid, nominal, [0.15], [0.4 * PS])


def test_vctrl_grid_steps():
    tt = balance.vctrl_grid(0.7)
    assert tt[0] == pytest.approx(0.15) and tt[-1] == pytest.approx(0.55) and tt.size == 9
    for vdd in (0.665, 0.735):
        grid = balance.vctrl_grid(vdd)
        assert grid[-1] == pytest.approx(vdd - 0.15)
        assert np.max(np.diff(grid)) <= 0.05 + 1e-12
        assert np.max(np.diff(grid)) > 0.04
    with pytest.raises(MeasureError):
        balance.vctrl_grid(0.3)


def test_code_tables_read_the_logic():
    tables = balance.code_tables((ROOT / "rtl" / "dactap_ctrl.sv").read_text())
    assert sorted(tables) == sorted(balance.TABLES)
    assert all(len(table) == 8 and set(table) <= {0, 1, 2, 3} for table in tables.values())
    text = ("localparam logic [15:0] ICP_BELOW_PARK = {\n 2'd3, 2'd1, 2'd0, 2'd0,\n"
            " 2'd1, 2'd1, 2'd2, 2'd0\n};\n"
            "localparam logic [15:0] ICP_ABOVE_PARK = {\n 2'd1, 2'd1, 2'd1, 2'd1,\n"
            " 2'd2, 2'd2, 2'd3, 2'd3\n};\n"
            "localparam logic [15:0] ICP_OUTSIDE_GUARD = {\n 2'd0, 2'd0, 2'd0, 2'd0,\n"
            " 2'd0, 2'd1, 2'd2, 2'd3\n};")
    assert balance.code_tables(text) == {"below_park": [0, 2, 1, 1, 0, 0, 1, 3],
                                         "above_park": [3, 3, 2, 2, 1, 1, 1, 1],
                                         "outside_guard": [3, 2, 1, 0, 0, 0, 0, 0]}
    with pytest.raises(MeasureError):
        balance.code_tables("no table here")
    with pytest.raises(MeasureError):
        balance.code_tables(text.split("localparam logic [15:0] ICP_ABOVE")[0])
    with pytest.raises(MeasureError):
        balance.code_tables(text.replace("2'd3, 2'd3", "2'd3"))
    with pytest.raises(MeasureError):
        balance.code_tables(text + text.split("\n")[0] + "\n 2'd0, 2'd0, 2'd0, 2'd0,\n"
                            " 2'd0, 2'd0, 2'd0, 2'd0\n};")


def test_lock_code_by_side_of_park():
    tables = {"below_park": [0, 1, 2, 3, 0, 1, 2, 3], "above_park": [3, 2, 1, 0, 3, 2, 1, 0],
              "outside_guard": [1, 1, 1, 1, 2, 2, 2, 2]}
    levels = {"park_v": 0.35, "slow_v": 0.18}
    assert balance.lock_code(tables, 1, 0.30, levels) == 1
    assert balance.lock_code(tables, 1, 0.40, levels) == 2
    assert balance.lock_code(tables, 2, 0.40, levels) == 1
    assert balance.lock_code(tables, 5, 0.15, levels) == 2
    assert balance.lock_code(tables, 5, 0.20, levels) == 1
    with pytest.raises(MeasureError):
        balance.lock_code(tables, 1, 0.30, {"park_v": None, "slow_v": 0.18})
    with pytest.raises(MeasureError):
        balance.lock_code(tables, 1, 0.30, {"park_v": 0.35})


def test_served_bands_and_codes():
    # band k runs 16 elements of (20 + 5 k) ps less 10 ps per volt above 0.15 V
    def delay(band, vctrl):
        return (20 + 5 * band - 10 * (vctrl - 0.15)) * PS

    served = balance.served_bands(delay, 0.15, 0.55)
    # 1.6 to 2.4 GHz is 26.0 to 39.1 ps an element; band 1 reaches 25 ps and band 5 41 ps
    assert served == [2, 3, 4]
    below, above = [2, 2, 1, 1, 0, 0, 1, 0], [3, 3, 3, 2, 1, 1, 1, 1]
    assert balance.assigned_codes([below], served) == {0: 4, 1: 2}
    assert balance.assigned_codes([below], [3, 2]) == {1: 3}
    assert balance.assigned_codes([below, above], served) == {0: 4, 1: 2, 2: 3, 3: 2}
    with pytest.raises(MeasureError):
        balance.served_bands(lambda band, vctrl: 1e-9, 0.15, 0.55)


def test_deck_text_sets_the_point():
    source = (ROOT / "benches" / "balance_pins_tb.sp").read_text()
    text, stop = balance.deck_text(source, 0.25, 0.0812, 1, 3, PERIOD, -7.5 * PS)
    assert ".param vc=0.25000 vpb=0.081200 code=1 band=3 period=416.6667p skew0=-7.5000p" in text
    assert stop == pytest.approx(balance.FIRST_EDGE + 3.75 * PERIOD)
    assert f"tran 1p {stop:.6e} 0 2p" in text
    text, _ = balance.deck_text(source, 0.35, 0.1, 2, 0, 2 * PERIOD, 250 * PS, 0.0)
    assert "period=833.3333p skew0=250.0000p dskew=0p" in text
    with pytest.raises(MeasureError):
        balance.deck_text(source.replace(".param vc=", ".param vcx="), 0.25, 0.08, 1, 3,
                          PERIOD, 0.0)


def test_drawn_cells_keep_their_names():
    cells = (".subckt dactap_pfd a b vdd vss\nN1 a b vss vss nmos_lvt l=20n nfin=1\n.ends dactap_pfd\n"
             ".subckt dactap_cp a vdd vss\nN1 a a vss vss nmos_lvt l=20n nfin=1\n"
             "N2 a a vdd vdd pmos_lvt l=20n nfin=1\n.ends dactap_cp\n"
             ".subckt dactap_mcbl a vdd vss\nN1 a a vss vss nmos_lvt l=20n nfin=1\n.ends dactap_mcbl\n")
    drawn = balance.drawn_cells(cells, 3)
    assert drawn.count("delvtrand=") == 3
    assert ".subckt dactap_cp a vdd vss" in drawn and ".ends dactap_cp" in drawn
    assert "dactap_mcbl a vdd vss\nN1 a a vss vss nmos_lvt l=20n nfin=1\n" in drawn
    assert balance.drawn_cells(cells, 3) == drawn
    assert balance.drawn_cells(cells, 4) != drawn
    with pytest.raises(MeasureError):
        balance.drawn_cells(cells.replace("dactap_pfd", "dactap_other"), 3)


class FakeRun:
    """Runs that fail wherever the deck holds one of the failing words."""

    def __init__(self, failing):
        self.failing, self.decks, self.lines = failing, [], []

    def simulate(self, name, text, stop, stepped_singular=False):
        self.decks.append((name, text))
        if any(word in text for word in self.failing):
            raise balance.spicedata.SpiceDataError(f"ngspice exited 1 on {name}")
        return "ok"

    def log(self, line):
        self.lines.append(line)


def test_simulate_point_takes_a_failed_point_again_without_noopiter():
    run = FakeRun(["noopiter"])
    assert balance.simulate_point(run, "p", ".options noopiter\n", 1e-9) == "ok"
    assert [name for name, _ in run.decks] == ["p", "p-newton"]
    assert "noopiter" not in run.decks[1][1]
    # a deck that passes runs once
    run = FakeRun([])
    balance.simulate_point(run, "p", ".options noopiter\n", 1e-9)
    assert len(run.decks) == 1


def test_simulate_point_fails_when_both_runs_fail():
    with pytest.raises(balance.spicedata.SpiceDataError):
        balance.simulate_point(FakeRun([".options"]), "p", ".options noopiter\n", 1e-9)
    with pytest.raises(balance.spicedata.SpiceDataError):
        balance.simulate_point(FakeRun([".options"]), "p", ".options\n", 1e-9)


# dies at the outer codes
def test_outer_codes_take_the_lowest_and_highest():
    assert balance.outer_codes([2, 0, 3, 1]) == [0, 3]
    assert balance.outer_codes({3: 1, 1: 5}) == [1, 3]
    assert balance.outer_codes([2]) == [2]
    with pytest.raises(MeasureError):
        balance.outer_codes([])


def test_codes_agree_within_the_agreement_in_both_orders():
    assert balance.codes_agree([0.1 * PS, -1.0 * PS], [0.5 * PS, -0.7 * PS])
    assert not balance.codes_agree([0.1 * PS, -1.0 * PS], [0.1 * PS, -0.4 * PS])
    assert not balance.codes_agree([0.1 * PS, -0.4 * PS], [0.1 * PS, -1.0 * PS])
    assert not balance.codes_agree([0.7 * PS, 0.0], [0.0, 0.0])
    with pytest.raises(MeasureError):
        balance.codes_agree([0.1 * PS, float("nan")], [0.1 * PS, 0.1 * PS])
    with pytest.raises(MeasureError):
        balance.codes_agree([0.1 * PS], [0.1 * PS, 0.1 * PS])


def fake_bench(monkeypatch, tmp_path, die_offset, code_step=0.0):
    """The bench on a grid of three points and codes 0 to 3, with runs that give the nominal
    die vc ps (and code_step ps a code) at the pins and 0.2 ps more through the line's ends,
    and a die die_offset more."""
    grid = np.array([0.15, 0.25, 0.35])
    points = {code: [balance.Point(code, band, value, 0.1, PERIOD) for value in grid]
              for code, band in {0: 7, 1: 5, 2: 3, 3: 1}.items()}
    monkeypatch.setattr(balance, "plan", lambda run, corner: (grid, points))

    class Folder:
        def __init__(self, seed):
            self.folder = tmp_path / str(seed)

    monkeypatch.setattr(balance, "die_run", lambda run, seed, prefix="": Folder(seed))
    ran = []

    def execute(jobs):
        out = {}
        for _, _, point, through, seed in jobs:
            ran.append((seed, point.code, round(point.vc, 3), through))
            value = (point.vc + code_step * point.code) * PS + (0.2 * PS if through else 0.0)
            if seed is not None:
                value += die_offset(seed, point.code, point.vc)
            out[(seed, through, point.tag())] = (value, 50e-6)
        return out

    monkeypatch.setattr(balance, "execute", execute)

    class Run:
        def log(self, message):
            print(message)

    return balance.balance_bench(Run(), "tt", seeds=(1, 2)), ran


def die_codes(ran, seed):
    return sorted({code for die, code, _, _ in ran if die == seed})


def test_dies_that_agree_run_at_the_outer_codes_alone(monkeypatch, tmp_path):
    figures, ran = fake_bench(monkeypatch, tmp_path,
                              lambda seed, code, vc: {1: 1.0, 2: -2.0}[seed] * PS)
    assert die_codes(ran, 1) == [0, 3] and die_codes(ran, 2) == [0, 3]
    # nominal 12 points at the pins and 12 through the ends, each die 2 codes at 2 ends
    assert figures["balance_points"] == 32
    # seed 2 at 0.15 V: 0.15 + 0.2 - 2.0
    assert figures["static_error_worst_ps"] == pytest.approx(1.65)
    assert figures["static_error_dies_worst_ps"] == pytest.approx(-1.65)


def test_a_die_whose_offset_moves_with_code_runs_every_code(monkeypatch, tmp_path):
    # seed 1 moves by 0.8 ps from code 0 to code 3, and reads 3 ps off at code 1
    def moving(seed, code, vc):
        if seed == 1:
            return {0: 0.0, 1: 3.0, 2: 0.4, 3: 0.8}[code] * PS
        return 0.1 * PS

    figures, ran = fake_bench(monkeypatch, tmp_path, moving)
    assert die_codes(ran, 1) == [0, 1, 2, 3] and die_codes(ran, 2) == [0, 3]
    assert figures["balance_points"] == 36
    # seed 1 at code 1 and 0.35 V: 0.35 + 0.2 + 3.0
    assert figures["static_error_worst_ps"] == pytest.approx(3.55)


def test_the_other_die_moving_is_caught_as_well(monkeypatch, tmp_path):
    def moving(seed, code, vc):
        if seed == 2:
            return {0: 0.0, 1: -3.0, 2: -0.4, 3: -0.8}[code] * PS
        return 0.1 * PS

    figures, ran = fake_bench(monkeypatch, tmp_path, moving)
    assert die_codes(ran, 2) == [0, 1, 2, 3] and die_codes(ran, 1) == [0, 3]
    # seed 2 at code 1 and 0.15 V: 0.15 + 0.2 - 3.0
    assert figures["static_error_worst_ps"] == pytest.approx(2.65)
    assert figures["static_error_dies_worst_ps"] == pytest.approx(-2.65)


def test_a_code_between_takes_the_offsets_of_both_outer_codes(monkeypatch, tmp_path):
    # offsets agree within 0.5 ps (0.45 at code 0, none at code 3); the nominal die reads 0.1 ps
    # more a code, so the worst lies at code 2 with code 0's offset: 0.35 + 0.2 + 0.2 + 0.45,
    # where code 0 alone gives 1.0 and code 2 with code 3's offset 0.75
    figures, ran = fake_bench(monkeypatch, tmp_path,
                              lambda seed, code, vc: (0.45 if code == 0 else 0.0) * PS, 0.1)
    assert die_codes(ran, 1) == [0, 3]
    assert figures["static_error_worst_ps"] == pytest.approx(1.2)


def test_deck_text_stops_after_its_compares():
    source = (ROOT / "benches" / "balance_pins_tb.sp").read_text()
    _, stop = balance.deck_text(source, 0.25, 0.08, 1, 3, PERIOD, 0.0, 0.0, 3)
    assert stop == pytest.approx(balance.FIRST_EDGE + 2.75 * PERIOD)
    _, stop = balance.deck_text(source, 0.25, 0.08, 1, 3, PERIOD, 0.0, 0.0)
    assert stop == pytest.approx(balance.FIRST_EDGE + 3.75 * PERIOD)
