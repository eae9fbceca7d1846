"""Tests of the model fit deck measurements."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fitdecks  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 0.7
PERIOD = fitdecks.PERIOD


def logic_wave(time, rises, falls, ramp=10 * PS, high=False):
    """A logic wave whose half-swing crossings sit exactly on the given edges."""
    edges = sorted([(edge, VDD) for edge in rises] + [(edge, 0.0) for edge in falls])
    level = VDD if high else 0.0
    points = [(time[0], level)]
    for edge, new in edges:
        points += [(edge - ramp / 2, level), (edge + ramp / 2, new)]
        level = new
    points.append((time[-1], level))
    times, values = zip(*points)
    return time, np.interp(time, times, values)


# pump currents
def pump_sweeps(up_scale=1.0, swap=False):
    grid = fitdecks.vctrl_grid(VDD)
    idle = 2e-9 + 1e-9 * grid
    sweep, current, up, down = [], [], [], []
    for code in range(fitdecks.CODES):
        i_up = 40e-6 * (code + 1) * (1 + 0.1 * grid) * up_scale
        i_dn = 40e-6 * (code + 1) * (1 - 0.05 * grid)
        states = [idle, idle + i_up, idle - i_dn]
        if swap:
            states = [idle, idle - i_dn, idle + i_up]
        for values in states:
            sweep.append(grid)
            current.append(values)
        up.append(i_up)
        down.append(i_dn)
    return grid, np.concatenate(sweep), np.concatenate(current), np.array(up), np.array(down)


def test_pump_currents_known_answer():
    grid, sweep, current, up, down = pump_sweeps()
    i_up, i_dn = fitdecks.pump_currents(sweep, current, grid)
    assert i_up.shape == (4, 5) and i_dn.shape == (4, 5)
    assert np.allclose(i_up, up, rtol=1e-9, atol=0)
    assert np.allclose(i_dn, down, rtol=1e-9, atol=0)
    assert i_up[3, 2] / i_up[1, 2] == pytest.approx(2.0, rel=1e-9)


def test_pump_currents_up_and_down_swapped_fails():
    grid, sweep, current, _, _ = pump_sweeps(swap=True)
    with pytest.raises(MeasureError):
        fitdecks.pump_currents(sweep, current, grid)


@pytest.mark.parametrize("cut", ["short", "shifted"])
def test_pump_currents_garbled_sweep_fails(cut):
    grid, sweep, current, _, _ = pump_sweeps()
    if cut == "short":
        sweep, current = sweep[:-1], current[:-1]
    else:
        sweep = sweep + 0.01
    with pytest.raises(MeasureError):
        fitdecks.pump_currents(sweep, current, grid)


# pulls and capacitance
def test_thevenin_known_answer():
    level, resistance = 0.35, 5100.0
    low, high = level - 0.025, level + 0.025
    fitted, fitted_resistance = fitdecks.thevenin(
        low, (level - low) / resistance, high, (level - high) / resistance)
    assert fitted == pytest.approx(level, abs=1e-9)
    assert fitted_resistance == pytest.approx(resistance, rel=1e-9)


@pytest.mark.parametrize("points", [
    (0.325, -4.9e-6, 0.375, 4.9e-6),
    (0.35, 1e-6, 0.35, -1e-6),
    (0.325, float("nan"), 0.375, -4.9e-6),
])
def test_thevenin_bad_points_fail(points):
    with pytest.raises(MeasureError):
        fitdecks.thevenin(*points)


def test_capacitance_known_answer():
    imaginary = -2 * np.pi * 10e6 * np.array([304e-15, 306e-15])
    assert np.allclose(fitdecks.capacitance(imaginary, 10e6), [304e-15, 306e-15], rtol=1e-12)


@pytest.mark.parametrize("imaginary", [[1.9e-5], [], [float("nan")]])
def test_capacitance_bad_current_fails(imaginary):
    with pytest.raises(MeasureError):
        fitdecks.capacitance(imaginary, 10e6)


# bias start
def bias_waves(tau=1.5 * NS, stop=25 * NS, final=0.37):
    time = np.linspace(0, stop, 5001)
    _, enable = logic_wave(time, [1.01 * NS], [], ramp=20 * PS)
    vbn = np.where(time > 1.01 * NS, final * (1 - np.exp(-(time - 1.01 * NS) / tau)), 0.0)
    return time, enable, vbn


def test_bias_start_known_answer():
    time, enable, vbn = bias_waves()
    start = fitdecks.bias_start(time, enable, vbn, 0.37, VDD)
    assert start == pytest.approx(1.5 * NS * np.log(50), rel=2e-3)


def test_bias_start_not_settled_fails():
    time, enable, vbn = bias_waves(tau=10 * NS)
    with pytest.raises(MeasureError):
        fitdecks.bias_start(time, enable, vbn, 0.37, VDD)


def test_bias_start_settling_at_the_end_fails():
    time, enable, vbn = bias_waves(tau=5.9 * NS)
    with pytest.raises(MeasureError):
        fitdecks.bias_start(time, enable, vbn, 0.37, VDD)


def test_bias_start_without_enable_fails():
    time, _, vbn = bias_waves()
    with pytest.raises(MeasureError):
        fitdecks.bias_start(time, np.zeros_like(time), vbn, 0.37, VDD)


@pytest.mark.parametrize("final", [0.0, float("nan")])
def test_bias_start_bad_final_fails(final):
    time, enable, vbn = bias_waves()
    with pytest.raises(MeasureError):
        fitdecks.bias_start(time, enable, vbn, final, VDD)


def test_pump_figures_from_synthetic_runs():
    grid, sweep, current, up, down = pump_sweeps()
    printed = {"vbn_final": 0.37}
    for name, ratio in fitdecks.PULLS.items():
        level = ratio * VDD + 0.001
        printed[f"{name}_open"] = level
        printed[f"{name}_vlow"] = ratio * VDD - 0.025
        printed[f"{name}_vhigh"] = ratio * VDD + 0.025
        printed[f"{name}_low"] = (level - (ratio * VDD - 0.025)) / 5000
        printed[f"{name}_high"] = (level - (ratio * VDD + 0.025)) / 5000
    for index in range(5):
        printed[f"c_imag_{index}"] = -2 * np.pi * 10e6 * 304e-15
    time, enable, vbn = bias_waves()
    figures = fitdecks.pump_analysis(grid, sweep, current, printed,
                                    {"step": (time, enable), "vbs": (time, vbn)}, VDD)
    assert np.allclose(figures["i_up"], up) and np.allclose(figures["i_dn"], down)
    assert figures["c_ctrl"] == pytest.approx(304e-15, rel=1e-9)
    assert figures["fast_v"] == pytest.approx(fitdecks.PULLS["fast"] * VDD + 0.001)
    assert figures["slow_r"] == pytest.approx(5000, rel=1e-6)
    assert figures["bias_on"] == pytest.approx(1.5 * NS * np.log(50), rel=2e-3)


def test_pump_figures_disagreeing_pull_fails():
    grid, sweep, current, _, _ = pump_sweeps()
    printed = {"vbn_final": 0.37}
    for name, ratio in fitdecks.PULLS.items():
        printed[f"{name}_open"] = ratio * VDD + 0.05
        printed[f"{name}_vlow"] = ratio * VDD - 0.025
        printed[f"{name}_vhigh"] = ratio * VDD + 0.025
        printed[f"{name}_low"] = 0.025 / 5000
        printed[f"{name}_high"] = -0.025 / 5000
    for index in range(5):
        printed[f"c_imag_{index}"] = -1.9e-5
    time, enable, vbn = bias_waves()
    with pytest.raises(MeasureError):
        fitdecks.pump_analysis(grid, sweep, current, printed,
                              {"step": (time, enable), "vbs": (time, vbn)}, VDD)


# detector cycles
RESET = 26 * PS
OFFSET = 0.8 * PS
GAIN = 1.02


def detector_edges(ref, fb):
    """Up rises 20 ps after ref, dn where the gain and offset put it, both fall one reset later."""
    up_rise = np.asarray(ref) + 20 * PS
    dn_rise = up_rise + GAIN * (np.asarray(fb) - np.asarray(ref) - OFFSET)
    fall = np.maximum(up_rise, dn_rise) + RESET
    return up_rise, fall, dn_rise, fall


def detector_cycles(skews):
    centres = np.arange(len(skews)) * PERIOD
    windows = np.column_stack([centres - PERIOD / 4, centres + 3 * PERIOD / 4])
    ref = centres + 30 * PS
    fb = ref + np.asarray(skews)
    return windows, ref, fb, detector_edges(ref, fb)


def test_pfd_fit_and_reset_known_answer():
    skews = np.repeat(fitdecks.SKEWS, 2)
    windows, ref, fb, pulses = detector_cycles(skews)
    cycles = fitdecks.pfd_cycles(windows, ref, fb, *pulses)
    assert np.allclose(cycles["skew"], skews, atol=1e-18)
    offset, gain = fitdecks.pfd_fit(cycles["skew"], cycles["up"], cycles["dn"])
    assert offset == pytest.approx(OFFSET, abs=1e-15)
    assert gain == pytest.approx(GAIN, rel=1e-9)
    reset = fitdecks.pfd_reset(cycles["up"], cycles["dn"], skews == 0)
    assert reset == pytest.approx(RESET + GAIN * OFFSET / 2, abs=1e-16)
    assert np.allclose(cycles["union"], RESET + GAIN * np.abs(skews - OFFSET), atol=1e-16)


def test_pfd_fit_swapped_inputs_fails():
    skews = np.repeat(fitdecks.SKEWS, 2)
    windows, ref, fb, pulses = detector_cycles(skews)
    cycles = fitdecks.pfd_cycles(windows, fb, ref, *pulses)
    with pytest.raises(MeasureError):
        fitdecks.pfd_fit(cycles["skew"], cycles["up"], cycles["dn"])


def test_pfd_fit_swapped_outputs_fails():
    skews = np.repeat(fitdecks.SKEWS, 2)
    windows, ref, fb, (up_rise, up_fall, dn_rise, dn_fall) = detector_cycles(skews)
    cycles = fitdecks.pfd_cycles(windows, ref, fb, dn_rise, dn_fall, up_rise, up_fall)
    with pytest.raises(MeasureError):
        fitdecks.pfd_fit(cycles["skew"], cycles["up"], cycles["dn"])


@pytest.mark.parametrize("garble", ["missing", "glitch", "swapped edges"])
def test_pfd_cycles_garbled_edges_fail(garble):
    windows, ref, fb, (up_rise, up_fall, dn_rise, dn_fall) = detector_cycles([0, 5 * PS, -5 * PS])
    if garble == "missing":
        up_fall = up_fall[:-1]
    elif garble == "glitch":
        dn_rise = np.sort(np.append(dn_rise, dn_rise[1] + 100 * PS))
    else:
        up_rise, up_fall = up_fall, up_rise
    with pytest.raises(MeasureError):
        fitdecks.pfd_cycles(windows, ref, fb, up_rise, up_fall, dn_rise, dn_fall)


def test_pfd_fit_and_reset_need_enough_cycles():
    with pytest.raises(MeasureError):
        fitdecks.pfd_fit([5 * PS, 5 * PS], [31 * PS, 31 * PS], [26 * PS, 26 * PS])
    with pytest.raises(MeasureError):
        fitdecks.pfd_reset([31 * PS], [26 * PS], [False])


# lock window
def test_lock_window_known_answer():
    union = np.arange(20, 41, 1.5) * PS
    window = fitdecks.lock_window(union, (union < 33.2 * PS).astype(int))
    assert window == pytest.approx(32.75 * PS, abs=1e-16)


def test_lock_window_small_overlap_takes_the_middle():
    union = np.array([30, 33, 34, 36]) * PS
    window = fitdecks.lock_window(union, np.array([1, 0, 1, 0]))
    assert window == pytest.approx(33.5 * PS, abs=1e-16)


@pytest.mark.parametrize("union, bits", [
    ([20, 25, 30, 40], [1, 1, 1, 0]),
    ([20, 25, 30, 40], [1, 1, 1, 1]),
    ([20, 25, 30, 40], [0, 1, 1, 1]),
    ([20, 25, 30], [1, 1, 0, 0]),
])
def test_lock_window_unbracketed_fails(union, bits):
    with pytest.raises(MeasureError):
        fitdecks.lock_window(np.array(union) * PS, np.array(bits))


def test_sample_bits():
    time, value = logic_wave(np.linspace(0, 1 * NS, 1001), [0.3 * NS], [0.7 * NS])
    assert list(fitdecks.sample_bits(time, value, [0.1 * NS, 0.5 * NS, 0.9 * NS], VDD)) == [0, 1, 0]
    with pytest.raises(MeasureError):
        fitdecks.sample_bits(time, value, [0.3 * NS], VDD)
    with pytest.raises(MeasureError):
        fitdecks.sample_bits(time, value, [1.1 * NS], VDD)


# start control, clock presence and divider
def ck_falls(cycles):
    return np.arange(cycles) * PERIOD + PERIOD / 2


def test_enable_delays_known_answer():
    requests = np.array([3.1, 20.1]) * PERIOD
    rises = np.array([3.5, 20.5]) * PERIOD + 21 * PS
    delays, times = fitdecks.enable_delays(ck_falls(30), rises, requests, PERIOD)
    assert np.allclose(delays, 21 * PS, atol=1e-16)
    assert np.allclose(times, rises)
    delays, _ = fitdecks.enable_delays(ck_falls(30), rises + PERIOD, requests, PERIOD)
    assert np.allclose(delays, 21 * PS, atol=1e-16)


@pytest.mark.parametrize("rises", [
    np.array([4.0, 21.0]) * PERIOD + 21 * PS,
    np.array([3.5]) * PERIOD + 21 * PS,
    np.array([6.5, 20.5]) * PERIOD + 21 * PS,
])
def test_enable_delays_wrong_edge_or_missing_fails(rises):
    with pytest.raises(MeasureError):
        fitdecks.enable_delays(ck_falls(30), rises, np.array([3.1, 20.1]) * PERIOD, PERIOD)


def test_up_first():
    assert fitdecks.up_first(1 * NS, [1.2 * NS, 1.6 * NS], [1.25 * NS, 1.65 * NS])
    assert not fitdecks.up_first(1 * NS, [0.9 * NS, 1.3 * NS], [0.95 * NS, 1.25 * NS])
    with pytest.raises(MeasureError):
        fitdecks.up_first(1 * NS, [1.2 * NS], [0.9 * NS])


def stopped_clock(gap=5.2 * NS):
    before = np.arange(0, 10 * NS, PERIOD / 2)
    after = before[-1] + gap + np.arange(0, 2 * NS, PERIOD / 2)
    return before, after


def test_ckok_delays_known_answer():
    before, after = stopped_clock()
    falls = [before[-1] + 1.58 * NS]
    rises = [before[0] + 60 * PS, after[0] + 65 * PS]
    fall, rise = fitdecks.ckok_delays(np.concatenate([before, after]), falls, rises)
    assert fall == pytest.approx(1.58 * NS, abs=1e-15)
    assert rise == pytest.approx(65 * PS, abs=1e-16)


@pytest.mark.parametrize("case", ["short stop", "no fall", "no rise", "rise in stop"])
def test_ckok_delays_bad_input_fails(case):
    before, after = stopped_clock(gap=4 * NS if case == "short stop" else 5.2 * NS)
    falls = [] if case == "no fall" else [before[-1] + 1.58 * NS]
    rises = [before[0] + 60 * PS]
    if case != "no rise":
        rises.append(after[0] + 65 * PS)
    if case == "rise in stop":
        rises.append(before[-1] + 3 * NS)
    with pytest.raises(MeasureError):
        fitdecks.ckok_delays(np.concatenate([before, after]), falls, np.sort(rises))


def test_divider_delay_known_answer_and_swapped_edge():
    rises = np.arange(40) * PERIOD
    assert fitdecks.divider_delay(rises, rises[2::2] + 62 * PS, PERIOD) == pytest.approx(62 * PS)
    with pytest.raises(MeasureError):
        fitdecks.divider_delay(rises, rises[2::2] + PERIOD / 2 + 62 * PS, PERIOD)
    with pytest.raises(MeasureError):
        fitdecks.divider_delay(rises, [], PERIOD)


# deck text
def test_pulse_text_points_and_overlap():
    text = fitdecks.pulse_text([1 * NS], 100 * PS, 20 * PS, VDD)
    values = [float(field) for field in text.split()]
    assert values == pytest.approx([0, 0, 1e-9, 0, 1.02e-9, VDD, 1.12e-9, VDD, 1.14e-9, 0])
    with pytest.raises(MeasureError):
        fitdecks.pulse_text([1 * NS, 1.1 * NS], 100 * PS, 20 * PS, VDD)


def test_timing_plan_fits_the_budget_and_brackets_the_window():
    plan = fitdecks.timing_plan()
    assert plan["stop"] <= 40 * NS
    gaps = np.diff(plan["ck_rises"])
    assert np.max(gaps) - PERIOD / 2 >= fitdecks.MIN_STOP
    for side in (fitdecks.SKEWS[fitdecks.SKEWS > 0], -fitdecks.SKEWS[fitdecks.SKEWS < 0]):
        near = np.sort(side[side <= 16 * PS])
        assert near[0] <= 3.5 * PS and near[-1] >= 14 * PS
        assert np.max(np.diff(near)) <= 2.5 * PS + 1e-18
    assert np.all(plan["ref_rises"][:plan["skews"].size] > plan["windows"][:, 0])
    assert np.all(plan["ref_rises"][:plan["skews"].size] < plan["windows"][:, 1])


def test_decks_echo_how_far_they_ran():
    for deck in (fitdecks.bias_step_deck(VDD), fitdecks.timing_deck(VDD, fitdecks.timing_plan())):
        assert 'echo "reached = $&reached"' in deck
        assert deck.rstrip().endswith(".end")


def test_transient_decks_keep_exactly_the_vectors_they_write():
    print("reading the save and wrdata lines of the timing deck")
    for deck, saved in ((fitdecks.timing_deck(VDD, fitdecks.timing_plan()), fitdecks.TIMING_WAVES),):
        lines = deck.splitlines()
        saves = [index for index, text_line in enumerate(lines) if text_line.startswith("save ")]
        assert len(saves) == 1 and lines[saves[0]].split()[1:] == saved
        assert saves[0] < min(index for index, text_line in enumerate(lines)
                              if text_line.startswith("tran "))
        written = {word for text_line in lines if text_line.startswith("wrdata ")
                   for word in text_line.split()[2:]}
        kept = {f"v({name})" for name in saved} | {"i(vc)"}
        assert written and written <= kept


def test_pump_deck_holds_no_lone_bias_and_no_transient():
    deck = fitdecks.pump_deck(VDD)
    assert "Xstep" not in deck and "\ntran " not in deck
    assert deck.rstrip().endswith(".end")
    assert "Xstep step vbs vdd 0 dactap_bias" in fitdecks.bias_step_deck(VDD)


# whole timing analysis
WINDOW = RESET + 7.5 * PS
MCBL = 25 * PS


def timing_waves(plan, late_first=1):
    """Waves that a well-behaved deck would give for the plan, with known delays."""
    time = np.arange(0, plan["stop"], 0.5 * PS)
    ck_rise = plan["ck_rises"] + 10 * PS
    ck_fall = ck_rise + PERIOD / 2
    ref = plan["ref_rises"] + 10 * PS + MCBL
    fb = plan["fb_rises"] + 10 * PS + MCBL
    up_rise, up_fall, dn_rise, dn_fall = detector_edges(ref, fb)
    waves = {"ck": logic_wave(time, ck_rise, ck_fall),
             "refd": logic_wave(time, ref, ref + PERIOD / 2),
             "fb": logic_wave(time, fb, fb + PERIOD / 2),
             "up": logic_wave(time, up_rise, up_fall),
             "dn": logic_wave(time, dn_rise, dn_fall)}

    # inwin follows each pulse 60 ps after it starts
    state, rises, falls = 0, [], []
    for start, union in zip(np.minimum(up_rise, dn_rise), up_fall - np.minimum(up_rise, dn_rise)):
        new = int(union < WINDOW)
        if new != state:
            (rises if new else falls).append(start + 60 * PS)
            state = new
    waves["inwin"] = logic_wave(time, rises, falls)

    # ckok drops 1.58 ns into the stop and returns 65 ps after the restart
    stop = np.argmax(np.diff(ck_rise))
    last, first = ck_fall[stop], ck_rise[stop + 1]
    waves["ckok"] = logic_wave(time, [ck_rise[0] + 60 * PS, first + 65 * PS], [last + 1.58 * NS])

    # enables 22 and 21 ps after the ck falls that take each request, off at the flush
    line_on = [ck_fall[ck_fall > request][0] + 22 * PS for request in plan["requests"]]
    ref_on = [ck_fall[ck_fall > request][1] + 21 * PS for request in plan["requests"]]
    flush = ck_fall[ck_fall > plan["start"][1][0]][0]
    waves["en_line"] = logic_wave(time, line_on, [flush + 25 * PS])
    waves["en_ref"] = logic_wave(time, ref_on, [flush + 25 * PS])
    first_up = up_rise[up_rise > line_on[0]][0]
    waves["late"] = logic_wave(time, [first_up + 30 * PS] if late_first else [],
                               [line_on[1] + 40 * PS] if late_first else [])

    # ck4 toggles 62 ps after every second ck rise once reset is released
    toggles = ck_rise[ck_rise > plan["divider_release"]][::2] + 62 * PS
    waves["ck4"] = logic_wave(time, toggles[0::2], toggles[1::2])
    return waves


@pytest.fixture(scope="module")
def plan():
    return fitdecks.timing_plan()


def test_timing_figures_known_answers(plan):
    figures, _ = fitdecks.timing_analysis(timing_waves(plan), VDD, plan)
    union = RESET + GAIN * np.abs(fitdecks.SKEWS - OFFSET)
    expected_window = (union[union < WINDOW].max() + union[union >= WINDOW].min()) / 2
    assert figures["pfd_reset"] == pytest.approx(RESET + GAIN * OFFSET / 2, abs=0.05 * PS)
    assert figures["pfd_offset"] == pytest.approx(OFFSET, abs=0.05 * PS)
    assert figures["up_gain"] == pytest.approx(GAIN, abs=0.005)
    assert figures["window"] == pytest.approx(expected_window, abs=0.05 * PS)
    assert figures["ckok_fall"] == pytest.approx(1.58 * NS, abs=0.1 * PS)
    assert figures["ckok_rise"] == pytest.approx(65 * PS, abs=0.1 * PS)
    assert figures["release_delay"] == pytest.approx(22 * PS, abs=0.1 * PS)
    assert figures["arm_delay"] == pytest.approx(21 * PS, abs=0.1 * PS)
    assert figures["late_up_first"] == 1 and figures["late_dn_first"] == 0
    assert figures["div_delay"] == pytest.approx(62 * PS, abs=0.1 * PS)


def test_timing_figures_report_a_late_that_stayed_low(plan):
    figures, _ = fitdecks.timing_analysis(timing_waves(plan, late_first=0), VDD, plan)
    assert figures["late_up_first"] == 0


def test_timing_figures_swapped_detector_inputs_fail(plan):
    waves = timing_waves(plan)
    waves["refd"], waves["fb"] = waves["fb"], waves["refd"]
    with pytest.raises(MeasureError):
        fitdecks.timing_analysis(waves, VDD, plan)


def test_timing_figures_swapped_outputs_fail(plan):
    waves = timing_waves(plan)
    waves["up"], waves["dn"] = waves["dn"], waves["up"]
    with pytest.raises(MeasureError):
        fitdecks.timing_analysis(waves, VDD, plan)


def test_timing_figures_stuck_ckok_fails(plan):
    waves = timing_waves(plan)
    time = waves["ckok"][0]
    waves["ckok"] = (time, np.full_like(time, VDD))
    with pytest.raises(MeasureError):
        fitdecks.timing_analysis(waves, VDD, plan)


def test_timing_figures_cut_run_fails(plan):
    waves = timing_waves(plan)
    keep = waves["ck"][0] < plan["stop"] / 2
    waves = {name: (time[keep], value[keep]) for name, (time, value) in waves.items()}
    with pytest.raises(MeasureError):
        fitdecks.timing_analysis(waves, VDD, plan)


def test_control_capacitor_is_read_from_the_core():
    core = "* core\nCx a b 1f\nCctrl vctrl vss {0.2p*cfac}\n"
    assert fitdecks.control_capacitor(core) == "{0.2p*cfac}"
    assert fitdecks.control_capacitor(fitdecks.CORE.read_text()).startswith("{")


@pytest.mark.parametrize("core", ["* no capacitor\n",
                                  "Cctrl vctrl vss {0.2p}\nCctrl vctrl vss {0.3p}\n"])
def test_control_capacitor_missing_or_twice_fails(core):
    with pytest.raises(MeasureError):
        fitdecks.control_capacitor(core)


# V-to-I step
def exponential_step(tau, start=2e-9, stop=5e-9, change=-4e-3):
    time = np.linspace(0, stop, 5001)
    value = 0.1 + np.where(time < start, 0.0, change * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_step_time_constant_of_a_known_exponential():
    for tau in (60e-12, 120e-12):
        time, value = exponential_step(tau)
        assert fitdecks.step_time_constant(time, value, 2e-9) == pytest.approx(tau, rel=0.01)


def test_step_time_constant_takes_either_sign():
    time, value = exponential_step(120e-12, change=+4e-3)
    assert fitdecks.step_time_constant(time, value, 2e-9) == pytest.approx(120e-12, rel=0.01)


def test_step_time_constant_rejects_unsettled_and_garbled():
    time, value = exponential_step(2e-9)
    with pytest.raises(MeasureError):
        fitdecks.step_time_constant(time, value, 2e-9)
    time, value = exponential_step(120e-12)
    with pytest.raises(MeasureError):
        fitdecks.step_time_constant(time, value, 6e-9)
    with pytest.raises(MeasureError):
        fitdecks.step_time_constant(time, np.full_like(value, 0.1), 2e-9)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        fitdecks.step_time_constant(time, value, 2e-9)


# pump charge per compare
class FakeRun:
    vdd = VDD

    def log(self, message):
        print(message)


def fixed_skew_waves(skew, charge, spacing, first=0.3e-9, compares=4):
    """Held-source current with one 20 ps pulse of the given charge after each reference edge,
    and detector inputs spacing apart with the line edge skew after the reference."""
    time = np.arange(0, first + compares * spacing, 0.25 * PS)
    refs = first + spacing * np.arange(compares)
    current = np.zeros_like(time)
    for ref in refs:
        current[(time >= ref + 10 * PS) & (time < ref + 30 * PS)] = charge / (20 * PS)
    ref = logic_wave(time, refs, refs + spacing / 2)
    line = logic_wave(time, refs + skew, refs + skew + spacing / 2)
    return {"i": (time, current), "fbr": ref, "fb": line}


def test_long_compares_at_a_fixed_skew_read_either_sign():
    import balance
    for skew, charge in zip(fitdecks.CAP_SKEWS, (6.0e-15, -6.5e-15)):
        waves = fixed_skew_waves(skew, charge, fitdecks.CAP_SPACING)
        found, charges = balance.compares(waves, VDD, fitdecks.CAP_SPACING)
        assert found == pytest.approx(np.full(3, skew), abs=0.01 * PS)
        assert charges == pytest.approx(np.full(3, charge), rel=1e-3)
    print("a window of one period cannot hold a down edge 250 ps early")
    waves = fixed_skew_waves(fitdecks.CAP_SKEWS[1], -6.5e-15, fitdecks.CAP_SPACING)
    with pytest.raises(MeasureError):
        balance.compares(waves, VDD, PERIOD)


def test_pump_caps_keep_the_last_compare_of_each_side(monkeypatch):
    calls = []

    def pins_run(run, name, vctrl, code, period, skew0, dskew):
        calls.append((name, code, period, skew0, dskew))
        sign = 1 if skew0 > 0 else -1
        return np.array([1.0, 2.0, 3.0]) * sign * PS, np.array([4.0, 5.0, 6.0]) * sign * 1e-15

    monkeypatch.setattr(fitdecks, "pins_run", pins_run)
    skews, charges = fitdecks.pump_caps(FakeRun())
    assert skews == pytest.approx([3 * PS, -3 * PS])
    assert charges == pytest.approx([6e-15, -6e-15])
    assert [call[3] for call in calls] == pytest.approx([250 * PS, -250 * PS])
    assert all(call[1] == fitdecks.PRESET_CODE and call[2] == fitdecks.CAP_SPACING
               and call[4] == 0 for call in calls)


def test_pump_pulses_take_the_outer_compares_stepped_and_the_middle_from_a_train(monkeypatch):
    calls = []

    def charge(code, vctrl, skews):
        return (code + 1) * 1e-6 * (np.asarray(skews) + vctrl * PS)

    def pins_run(run, name, vctrl, code, period, skew0, dskew, count=None):
        calls.append(("train", name, code, vctrl, skew0, dskew, count))
        # a train at skew0: its last compare reads 1 fC more than the stepped compares
        skews = np.full(count - 1, skew0)
        return skews, charge(code, vctrl, skews) + 1e-15

    def pulse_run(run, name, vctrl, code, period, skews=fitdecks.PULSE_SKEWS):
        calls.append(("pulse", name, code, vctrl))
        found = np.asarray(skews)[1:]
        values = charge(code, vctrl, found)
        # the near train's last compare reads 0.5 fC less than the line through the others
        values[fitdecks.NEAR_KEPT] -= 0.5e-15
        return found, values

    monkeypatch.setattr(fitdecks, "pins_run", pins_run)
    monkeypatch.setattr(fitdecks, "pulse_run", pulse_run)
    skews, charges, near_skews, near_charges = fitdecks.pump_pulses(FakeRun())
    grid = fitdecks.vctrl_grid(VDD)
    assert skews.shape == charges.shape == (fitdecks.CODES, grid.size, 3)
    assert near_skews.shape == near_charges.shape == (fitdecks.CODES, grid.size)
    assert skews[2, 1] == pytest.approx(np.array([-10, 0, 10]) * PS)
    assert charges[3, 4, 0] == pytest.approx(4e-6 * (-10 * PS + grid[4] * PS))
    assert charges[3, 4, 2] == pytest.approx(4e-6 * (10 * PS + grid[4] * PS))
    assert charges[3, 4, 1] == pytest.approx(4e-6 * grid[4] * PS + 1e-15)
    assert charges[0, 0, 1] == pytest.approx(1e-6 * grid[0] * PS + 1e-15)
    assert near_skews[1, 2] == pytest.approx(-2 * PS)
    assert near_charges[1, 2] == pytest.approx(2e-6 * (-2 * PS + grid[2] * PS) - 0.5e-15)
    assert len(calls) == 2 * fitdecks.CODES * grid.size
    trains = [call for call in calls if call[0] == "train"]
    assert len(trains) == fitdecks.CODES * grid.size
    assert all(call[4] == 0 and call[5] == 0 and call[6] == fitdecks.PULSE_TRAIN for call in trains)


def test_pulse_skews_open_with_the_near_train_and_keep_the_steps():
    kept = np.asarray(fitdecks.PULSE_SKEWS)[1:]
    assert kept[fitdecks.NEAR_KEPT] == pytest.approx(fitdecks.NEAR_SKEW)
    assert np.all(np.asarray(fitdecks.PULSE_SKEWS)[:fitdecks.NEAR_KEPT + 2] == fitdecks.NEAR_SKEW)
    assert kept[list(fitdecks.STEP_KEPT)] == pytest.approx(np.array([-10, 10]) * PS)


def test_pulse_edges_rise_at_each_compare_skew_after_the_reference():
    import balance
    period = fitdecks.PERIOD
    skews = np.array([-2, -2, 5]) * PS
    table = fitdecks.pulse_edges(skews, period, VDD)
    points = [tuple(float(word) for word in line.split()) for line in table.splitlines()]
    rises = [points[index][0] for index in range(1, len(points) - 1, 4)]
    assert rises == pytest.approx(balance.FIRST_EDGE + period * np.arange(3) + skews)
    # each rise reaches the supply one edge later and the table ends held low
    assert points[2] == pytest.approx((rises[0] + fitdecks.EDGE, VDD))
    assert points[-1][1] == 0
    with pytest.raises(MeasureError):
        fitdecks.pulse_edges(np.array([0, -period]) , period, VDD)


def test_pump_deck_holds_the_cap_chains_idle():
    print("a pulse held at DC would be cut by the cap, so the DC deck holds its chains idle")
    deck = fitdecks.pump_deck(VDD).splitlines()
    assert "Rcapu capu xcp.upd 1" in deck and "Vcapu capu 0 0" in deck
    assert "Rcapd capd xcp.dnbd 1" in deck and "Vcapd capd 0 {vdd}" in deck


def test_edge_table_holds_its_last_level():
    table = fitdecks.edge_table("0 0 1e-9 0 1.02e-9 0.7")
    assert table.splitlines() == ["0 0", "1e-9 0", "1.02e-9 0.7", "1.000000e+00 0.7"]
    with pytest.raises(MeasureError):
        fitdecks.edge_table("0 0 1e-9")
    with pytest.raises(MeasureError):
        fitdecks.edge_table("")


def test_timing_deck_sets_the_release_and_the_stop():
    plan = fitdecks.timing_plan()
    deck = fitdecks.timing_deck(VDD, plan)
    assert f".param release={plan['divider_release']:.6e} " in deck
    assert f"tran 1p {plan['stop']:.6e} 0 2p" in deck
    sources = fitdecks.timing_sources(VDD, plan)
    assert sorted(sources) == ["timing_ck.txt", "timing_fb.txt", "timing_ref.txt", "timing_start.txt"]
    assert all(f'file="{name}"' in deck for name in sources)
    rises = [float(line.split()[0]) for line in sources["timing_fb.txt"].splitlines()[1::4]]
    assert rises[:3] == pytest.approx(plan["fb_rises"][:3], abs=1e-15)
