"""Loop bench: the model bench, then the whole transistor loop and the comparison."""

import math
import re
import sys

import numpy as np

import icarus
import measure
import model_bench
import runs
import spicedata

sys.path.insert(0, str(runs.ROOT / "model"))

import fit as model_fit  # noqa: E402

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
ELEMENTS = 16
START_ERROR = 20e-12
# The measuring window is one period of the 100 MHz supply ripple at 2.4 GHz, so the ripple run
# sees the whole ripple and the mean is over whole ripple periods; 40 cycles cost 16 more a run.
SETTLED_CYCLES = 24
SETTLE_WINDOW = 10
START_TIME = 1.0e-9
# The transistor run is the pre-roll in lock, the model's settling by the test after the step,
# a slack for a transistor loop that settles later, and the measuring window. Started off lock,
# the transistors' tail carried the bias's drift after release, and a slack as long again as the
# model's settling was needed; stepped after the pre-roll they settled by the test at cycles 49,
# 56 and 53 after the step at tt, ss and ff against the model's 52, 61 and 55 (design runs
# build/dev/preroll-CORNER), so a quarter of the model's settling, at least SLACK_LEAST cycles,
# is the slack. The bench still fails if the transistor loop has not settled by then.
SLACK_SHARE = 0.25
SLACK_LEAST = 6
# The loop starts at the model's lock and runs PREROLL_CYCLES in lock before a charge into
# vctrl steps its line 20 ps slower than the period. Started off lock instead, from the operating
# point of bias, V-to-I and pump, the bias and the V-to-I's filtered reference were kicked when
# the line and pump began to switch at release and relaxed over some 25 ns (0.6 ps of line delay
# at ss with vctrl held, design run build/dev/exp-drift-ss), which sped the error's tail by a
# third at tt and ss against the model. In lock the error has moved by less than 0.05 ps over the
# ten cycles before cycle 48 at tt and ss (design runs build/dev/preroll-CORNER); at ff it still
# rises by about 0.006 ps a cycle there. The step is one pulse of current of STEP_WIDTH between
# two compares, whose charge is the fitted control capacitance times the change of vctrl.
PREROLL_CYCLES = 48
STEP_WIDTH = 20e-12
STEP_PHASE = 0.6
STEP_COMPARES = 3
# The ripple run starts at the model's lock, a few picoseconds from the transistors' (its first
# compare read -3.7 ps at ss in CI). At ss, where the row is judged, G is about 0.24 at the
# lock, so that difference falls to about 0.04 ps within these cycles.
RIPPLE_LEAD = 16
MODEL_CYCLES = 400
# Missing input pulses, after the measuring window: one pulse, then two in a row, each watched
# for MISSING_WATCH cycles. The events run at the typical corner, where their rows are judged,
# and in a design run that asks for them.
MISSING_CORNERS = ("tt",)
MISSING_LEAD = 2
MISSING_WATCH = 14
MISSING_COUNTS = (1, 2)
CLOCK_START = 100e-12
CLOCK_EDGE = 20e-12


def ripple_free(params):
    return params["vripple"] == 0


def preset_vctrl(fit, band, errors=(START_ERROR, -START_ERROR), period=PERIOD):
    """vctrl for a line delay of T plus the first of errors that the band can reach, and that
    error."""
    grid = np.linspace(fit["vlo"], fit["vhi"], 401)
    delay = ELEMENTS * model_fit.element_delay(band, grid, fit)
    if np.any(np.diff(delay) >= 0):
        raise measure.MeasureError("line delay does not fall with vctrl")
    for error in errors:
        target = period + error
        if delay[-1] <= target <= delay[0]:
            return float(np.interp(target, delay[::-1], grid[::-1])), error
    raise measure.MeasureError("no start error of " + ", ".join(
        f"{error * 1e12:+.2f}" for error in errors) + " ps is in the band's reach")


def band_margin(line_figures, band, period=PERIOD):
    """Margin of the band's measured range around T/16, transistors."""
    delays = line_figures["delay"][band]
    target = period / ELEMENTS
    return float(min(target - delays[-1], delays[0] - target))


def preset_levels(band, code):
    return {"bias_en": 1, "pump_en": 1, "park": 0, "fast": 0, "slow": 0,
            "i0": code & 1, "i1": (code >> 1) & 1,
            **{f"b{bit}": (band >> bit) & 1 for bit in range(3)}}


def bias_point_deck(vctrl, code):
    """Bias, V-to-I and pump alone, at the loop's preset, for the loop run's starting state."""
    lines = ["dactap analog bias point", runs.DECK_HEAD,
             ".subckt dactap_biascore bias_en vctrl up upb dn dnb pump_en park fast slow i0 i1 vdd vss",
             "Xbias bias_en vbn vdd vss dactap_bias",
             "Xvtoi vctrl vbn vpb vdd vss dactap_vtoi",
             "Xcp up upb dn dnb vbn i0 i1 pump_en park fast slow vctrl vdd vss dactap_cp",
             ".ends dactap_biascore",
             "Vdd vdd 0 {vdd}",
             f"Vc vctrl 0 {vctrl:.5f}"]
    statics = {key: value for key, value in preset_levels(0, code).items()
               if key not in ("b0", "b1", "b2")}
    statics |= {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    for name, level in statics.items():
        lines.append(f"V{name} {name} 0 {{{level}*vdd}}")
    lines += ["Xcore bias_en vctrl up upb dn dnb pump_en park fast slow i0 i1 vdd 0 dactap_biascore",
              ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


INNER = r"xcore\.x(?:bias|vtoi|cp)\.\S+|xcore\.vbn|xcore\.vpb"


def bias_point(run, vctrl, code):
    """Node voltages inside bias, V-to-I and pump, as .ic lines for the loop deck."""
    text = run.simulate("bias", bias_point_deck(vctrl, code), None)
    return spicedata.read_node_voltages(text, INNER, ("xcore.vbn", "xcore.vpb"))


def clock_source(stop_time, skipped=(), period=PERIOD):
    """The input clock's source: a pulse train, or a PWL with the cycles in skipped held low."""
    if not skipped:
        return (f"pulse(0 {{vdd}} {CLOCK_START * 1e12:.0f}p {CLOCK_EDGE * 1e12:.0f}p "
                f"{CLOCK_EDGE * 1e12:.0f}p {period / 2 - CLOCK_EDGE:.6e} {period:.6e})")
    points = ["0 0"]
    for cycle in range(math.ceil((stop_time - CLOCK_START) / period)):
        if cycle in skipped:
            continue
        rise = CLOCK_START + cycle * period
        points += [f"{rise:.6e} 0", f"{rise + CLOCK_EDGE:.6e} {{vdd}}",
                   f"{rise + period / 2:.6e} {{vdd}}", f"{rise + period / 2 + CLOCK_EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def skipped_cycles(first, counts=MISSING_COUNTS, watch=MISSING_WATCH):
    """Input cycles held low, from cycle first, and the first cycle of each event."""
    skipped, starts, cycle = [], [], first
    for count in counts:
        starts.append(cycle)
        skipped += range(cycle, cycle + count)
        cycle += count + watch
    return skipped, starts


def step_source(time, charge, width=STEP_WIDTH):
    """One pulse of current into vctrl that moves charge onto it within width from time."""
    if not (width > 2e-12 and time > 0 and math.isfinite(charge)):
        raise measure.MeasureError("a step needs a time, a finite charge and a width over 2 ps")
    return (f"Istep 0 vctrl pulse(0 {charge / width:.6e} {time:.6e} 1p 1p {width - 1e-12:.6e} "
            f"{10 * time:.6e})")


def loop_deck(band, code, vctrl, stop_time, start_state, vdd, skipped=(), period=PERIOD,
              step=None):
    phases = " ".join(f"ph{k}" for k in range(8))
    lines = ["dactap loop", runs.DECK_HEAD,
             "Vdd vdd 0 dc {vdd} sin({vdd} {vripple} 100meg)",
             f"Vck ckr 0 {clock_source(stop_time, skipped, period)}",
             "Rck ckr ck 50",
             f"Vstart startr 0 pwl(0 0 {START_TIME:.4e} 0 {START_TIME + 20e-12:.4e} {{vdd}})",
             "Rstart startr start 1k",
             "Vdivrst divr 0 pwl(0 {vdd} 200p {vdd} 220p 0)",
             "Rdivrst divr div_rst 1k"]
    for name, level in preset_levels(band, code).items():
        lines.append(f"V{name} {name}r 0 {{{level}*vdd}}")
        lines.append(f"R{name} {name}r {name} 1k")
    lines += [f"Xcore ck start bias_en pump_en park fast slow i0 i1 b0 b1 b2 div_rst {phases}"
              " ck4 late inwin ckok vctrl vdd 0 dactap_core",
              "Cck4 ck4 0 10f"]
    if step is not None:
        lines.append(step_source(*step))
    lines += [f"Xs{k} ph{k} vdd 0 dactap_sampler" for k in range(8)]
    # Start from the bias point of the analog blocks with every other node at zero: the whole
    # loop's own operating point does not converge at every corner. The supply takes an initial
    # condition too: without it uic starts every capacitor to vdd as if vdd were at zero, so the
    # V-to-I's reference began about vdd above its bias point, fell to its zero-current state and
    # restarted through its start-up path, over 1.5 ns at ss.
    lines += [f".ic v(vdd)={vdd:.4f}", f".ic v(vctrl)={vctrl:.5f}"]
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(start_state.items())]
    lines += [".control",
              f"tran 1p {stop_time:.4e} 0 {runs.MAX_STEP:.0e} uic",
              "wrdata loop.txt v(ck) v(xcore.refd) v(xcore.fb) "
              + " ".join(f"v(ph{k})" for k in range(8)) + " v(inwin) v(ckok) v(vctrl) i(vdd)",
              "let reached = time[length(time)-1]",
              'echo "reached = $&reached"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


BAND_SOURCE = re.compile(r"^Vb(\d) b\dr 0 \{(\d)\*vdd\}$", re.MULTILINE)


def deck_band(deck):
    """The band that a loop deck's sources set, read back from its text."""
    bits = {int(bit): int(level) for bit, level in BAND_SOURCE.findall(deck)}
    if sorted(bits) != [0, 1, 2]:
        raise measure.MeasureError("the loop deck does not set three band bits")
    return sum(level << bit for bit, level in bits.items())


WAVES = ["ck", "refd", "fb"] + [f"ph{k}" for k in range(8)] + ["inwin", "ckok", "vctrl", "ivdd"]


def phase_errors(ref_edges, fb_edges, release, period=PERIOD):
    """Per-cycle error t(fb) - t(ref) of the PFD inputs after release, and the edge times.

    A feedback edge more than half a period before the first reference edge after release
    still belongs to a reference edge before release: a line faster than the period at
    release delivers it, and it is dropped so that each pair meets its own edges."""
    ref_edges = np.asarray(ref_edges)[np.asarray(ref_edges) > release]
    fb_edges = np.asarray(fb_edges)[np.asarray(fb_edges) > release]
    if ref_edges.size:
        fb_edges = fb_edges[fb_edges >= ref_edges[0] - period / 2]
    errors = measure.pair_errors(ref_edges, fb_edges, period)
    return ref_edges[:errors.size], errors


def analyse(waves, vdd, settled_at=None, stop=math.inf, period=PERIOD, release=START_TIME):
    """Loop figures over the SETTLED_CYCLES cycles after the settling test holds, or after
    settled_at, from the compares after release and before stop."""
    level = vdd / 2
    ck_edges = measure.crossings(*waves["ck"], level)
    ref_edges = measure.crossings(*waves["refd"], level)
    fb_edges = measure.crossings(*waves["fb"], level)
    times, errors = phase_errors(ref_edges[ref_edges < stop], fb_edges[fb_edges < stop],
                                 release, period)
    count = errors.size
    settle_test = int(settled_at is None)
    if settle_test:
        settled_at = measure.settled_index(errors, SETTLE_WINDOW)
    if settled_at + SETTLED_CYCLES > count:
        raise measure.MeasureError(f"settled at cycle {settled_at}, too late for a "
                                   f"{SETTLED_CYCLES}-cycle window in {count} cycles")
    tail = errors[settled_at:settled_at + SETTLED_CYCLES]
    window = (times[settled_at - 1], times[settled_at + SETTLED_CYCLES - 1])
    figures = {"cycles": count, "settled_cycle": settled_at, "settle_test": settle_test,
               "start_error_ps": errors[0] * 1e12,
               "phase_offset_ps": tail.mean() * 1e12,
               "phase_error_ps": abs(tail.mean()) * 1e12}

    time_axis, inwin = waves["inwin"]
    span = (time_axis >= window[0]) & (time_axis <= window[1])
    inwin_high = bool(np.min(inwin[span]) > level)
    figures["inwin_min_v"] = float(np.min(inwin[span]))
    figures["locked"] = int(inwin_high and bool(np.all(np.abs(tail) <= 4e-12)))

    ph3_edges = measure.crossings(*waves["ph3"], level)
    ph3_edges = ph3_edges[(ph3_edges >= window[0]) & (ph3_edges <= window[1])]
    delays = measure.edge_delays(ck_edges, ph3_edges, period)
    figures["dj_tap8_ps"] = measure.peak_to_peak(delays) * 1e12

    figures["power_mw"] = measure.mean_power(*waves["ivdd"], vdd, *window) * 1e3

    phase_edges = [measure.crossings(*waves[f"ph{k}"], level) for k in range(8)]
    first = phase_edges[0][(phase_edges[0] >= window[0]) & (phase_edges[0] <= window[1])][-2]
    one_cycle = [first] + [edges[edges > first][0] for edges in phase_edges[1:]]
    for k, value in enumerate(measure.spacings(one_cycle, period)):
        figures[f"spacing_{k}_ps"] = value * 1e12
    figures["loop_spacing_error_ps"] = measure.spacing_error(one_cycle, period) * 1e12
    figures["vctrl_final_v"] = float(np.interp(window[1], *waves["vctrl"]))
    return figures, times, errors


def missing_events(waves, vdd, starts, counts=MISSING_COUNTS, watch=MISSING_WATCH,
                   period=PERIOD):
    """Figures of each missing-pulse event: the excursion of tap 16 from its error before the
    event, the least wrap spacing, whether inwin and ckok fell, and the cycles until inwin
    holds again. starts are the input cycles of the first missing pulse of each event."""
    level = vdd / 2
    ref_edges = measure.crossings(*waves["refd"], level)
    fb_edges = measure.crossings(*waves["fb"], level)
    ph0 = measure.crossings(*waves["ph0"], level)
    ph7 = measure.crossings(*waves["ph7"], level)
    figures = {}
    for name, start, count in zip(("one", "two"), starts, counts):
        begin = CLOCK_START + start * period
        end = begin + (count + watch) * period
        times, errors = measure.nearest_errors(ref_edges[(ref_edges > begin - 4 * period)
                                                         & (ref_edges < end)],
                                               fb_edges, period)
        before, after = errors[times < begin], errors[times >= begin]
        if before.size < 2 or after.size < watch // 2:
            raise measure.MeasureError(f"{before.size} compares before and {after.size} after "
                                       f"the {name}-pulse event")
        figures[f"{name}_excursion_ps"] = float(np.max(np.abs(after - before.mean()))) * 1e12
        figures[f"{name}_least_wrap_ps"] = measure.least_wrap(ph0, ph7, begin - 2 * period,
                                                              end) * 1e12
        for signal in ("inwin", "ckok"):
            time_axis, value = waves[signal]
            span = (time_axis >= begin) & (time_axis <= end)
            figures[f"{name}_{signal}_fell"] = int(np.min(value[span]) < level)
        inwin_time, inwin = waves["inwin"]
        if np.interp(end, inwin_time, inwin) < level:
            raise measure.MeasureError(f"inwin is low {watch} cycles after the {name}-pulse "
                                       "event")
        rises = measure.crossings(inwin_time, inwin, level)
        rises = rises[(rises > begin) & (rises < end)]
        figures[f"{name}_back_cycles"] = (math.ceil((rises[-1] - begin) / period)
                                          if rises.size else 0)
    figures["missing_excursion_ps"] = max(figures["one_excursion_ps"],
                                          figures["two_excursion_ps"])
    figures["missing_least_wrap_ps"] = min(figures["one_least_wrap_ps"],
                                           figures["two_least_wrap_ps"])
    figures["missing_back_cycles"] = max(figures["one_back_cycles"], figures["two_back_cycles"])
    return figures


def read_model_edges(path):
    rising = {"r": [], "f": []}
    for number, text_line in enumerate(path.read_text().splitlines(), 1):
        fields = text_line.split()
        if len(fields) != 2 or fields[0] not in rising:
            raise measure.MeasureError(f"{path.name}:{number}: not an edge line")
        rising[fields[0]].append(float(fields[1]) * 1e-12)
    return np.array(rising["r"]), np.array(rising["f"])


def model_step(run, params, band, code, vctrl, period=PERIOD):
    """The model from the transistor run's start: preset codes and vctrl, release at 1 ns."""
    folder = run.folder / "model"
    binary = icarus.compile_top(folder, params, model_bench.TOP, "step")
    icarus.run(binary, folder, [f"period={period * 1e12:.4f}", f"cycles={MODEL_CYCLES}", "preset",
                                f"band={band}", f"icp={code}", f"vctrl={vctrl:.6f}",
                                f"release={START_TIME * 1e12:.1f}"], "step")
    ref_edges, fb_edges = read_model_edges(folder / "edges.txt")
    return phase_errors(ref_edges, fb_edges, START_TIME, period)


def settling(times, errors):
    return measure.settling_time(times, errors, times[0], errors[0], tail=SETTLED_CYCLES)


def tail_gain(tail, frequency):
    """Gain per reference cycle G = 1 - exp(-1 / tau) of a first-order loop whose error decays
    with a time constant of tau cycles, and its bandwidth G fin / 2 pi."""
    if not (math.isfinite(tail) and tail > 0 and frequency > 0):
        raise measure.MeasureError(f"a tail of {tail} cycles at {frequency} Hz has no gain")
    gain = 1 - math.exp(-1 / tail)
    return gain, gain * frequency / (2 * math.pi)


def tail_figures(errors, model_errors, frequency):
    """Each tail's time constant, G and bandwidth, the transistors' and the model's, and their
    agreement |model - transistors| / transistors where both tails were fitted; a tail too
    short to fit is printed as its bound and gives no agreement."""
    figures = {}
    for prefix, series in (("", errors), ("model_", model_errors)):
        final = float(series[-SETTLED_CYCLES:].mean())
        tail, bounded = measure.tail_or_bound(series, series[0] - final, final)
        gain, bandwidth = tail_gain(tail, frequency)
        figures[f"{prefix}tail_cycles"] = tail
        figures[f"{prefix}tail_bounded"] = int(bounded)
        figures[f"{prefix}tail_g"] = gain
        figures[f"{prefix}tail_bandwidth_mhz"] = bandwidth / 1e6
    if not (figures["tail_bounded"] or figures["model_tail_bounded"]):
        figures["tail_agreement_pct"] = (abs(figures["model_tail_cycles"] - figures["tail_cycles"])
                                         / figures["tail_cycles"] * 100)
    return figures


def step_start(times, errors, step_time, offset, count=STEP_COMPARES):
    """Release time of the step response: half a period before the compare, among the first
    count after step_time, that lies furthest from the lock offset. The line carries edges in
    flight when vctrl steps, so the first compare after the step sees only part of it."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    after = np.flatnonzero(times > step_time)[:count]
    if after.size < count:
        raise measure.MeasureError(f"{after.size} compares after the step, {count} needed")
    peak = after[int(np.argmax(np.abs(errors[after] - offset)))]
    spacing = float(np.median(np.diff(times)))
    return float(times[peak] - spacing / 2)


def step_figures(run, waves, fit, params, band, code, period, step_time, events_from,
                 model_settled, frequency):
    """Figures of the step run: the lock before the step, the settling after it, and the model
    run again from the transistors' first full compare after it."""
    level = run.vdd / 2
    ref_edges = measure.crossings(*waves["refd"], level)
    fb_edges = measure.crossings(*waves["fb"], level)
    all_times, all_errors = phase_errors(ref_edges[ref_edges < events_from],
                                         fb_edges[fb_edges < events_from], START_TIME, period)
    # the lock before the step: the last SETTLED_CYCLES compares of the pre-roll
    held = int(np.count_nonzero(all_times < step_time))
    if held < SETTLED_CYCLES + 2:
        raise measure.MeasureError(f"{held} compares before the step, too few for its window")
    before, _, _ = analyse(waves, run.vdd, held - SETTLED_CYCLES - 1, step_time, period)
    offset = before["phase_offset_ps"] * 1e-12
    release = step_start(all_times, all_errors, step_time, offset)
    figures, times, errors = analyse(waves, run.vdd, stop=events_from, period=period,
                                     release=release)
    figures["preroll_offset_ps"] = before["phase_offset_ps"]
    # The model runs again from the transistors' first full compare after the step, so both
    # settle from the same error.
    model_vctrl, _ = preset_vctrl(fit, band, (float(errors[0]),), period)
    model_times, model_errors = model_step(run, params, band, code, model_vctrl, period)
    model_times, model_errors = model_times[:errors.size], model_errors[:errors.size]
    transistor_settle = settling(times, errors)
    model_settle = settling(model_times, model_errors)
    figures["settle_ns"] = transistor_settle * 1e9
    figures["model_settle_ns"] = model_settle * 1e9
    figures["model_start_error_ps"] = model_errors[0] * 1e12
    figures["model_phase_offset_ps"] = model_errors[-SETTLED_CYCLES:].mean() * 1e12
    figures["model_settled_cycle"] = model_settled
    figures["settle_error_pct"] = abs(model_settle - transistor_settle) / transistor_settle * 100
    # the tail after the first tenth of the step gives the loop's gain near balance
    figures |= tail_figures(errors, model_errors, frequency)
    return figures


# input frequencies that a design run of the loop may take: the model bench's lock runs, one
# where a band locks near its slow level, and two more between 1.6 and 2.4 GHz
FREQUENCIES = {"2g4": 2.4e9, "2g0": 2.0e9, "1g6": 1.6e9, "2g17": 2.17e9, "1g87": 1.87e9,
               "2g29": 2.29e9}


def loop(run, missing=False, frequency="2g4"):
    if frequency not in FREQUENCIES:
        raise measure.MeasureError(f"no lock frequency {frequency}")
    period = 1 / FREQUENCIES[frequency]
    extra = (None if frequency in model_bench.FREQUENCIES
             else {frequency: FREQUENCIES[frequency]})
    fit, line_figures, params, results, model_figures = model_bench.model(run, extra, committed=True)
    for name, value in model_figures.items():
        print(f"model_{name} = {value:.6g}")
    if not results[frequency]["locked"]:
        raise measure.MeasureError(f"the model's search found no lock at {frequency}")
    band, code = int(results[frequency]["band"]), int(results[frequency]["icp"])

    # Both runs start at the model's lock. The step run holds it PREROLL_CYCLES before its step;
    # the ripple run needs no step and is measured once the small difference between the
    # model's lock and the transistors' has settled.
    vctrl = float(results[frequency]["vctrl"])
    step = None
    if ripple_free(run.params):
        step_vctrl, error = preset_vctrl(fit, band, period=period)
        step_time = START_TIME + (PREROLL_CYCLES + STEP_PHASE) * period
        step = (step_time, fit["c_ctrl"] * (step_vctrl - vctrl))
        run.log(f"model chose band {band}, pump code {code}; lock at {vctrl:.4f} V, then "
                f"{step[1] * 1e15:+.2f} fC at {step_time * 1e9:.3f} ns for {step_vctrl:.4f} V "
                f"({error * 1e12:+.0f} ps)")
        model_times, model_errors = model_step(run, params, band, code, step_vctrl, period)
        model_settled = measure.settled_index(model_errors, SETTLE_WINDOW)
        slack = max(SLACK_LEAST, math.ceil(SLACK_SHARE * model_settled))
        cycles = PREROLL_CYCLES + model_settled + slack + SETTLED_CYCLES + 2
        run.log(f"model settles by the test at cycle {model_settled}; running {cycles} cycles")
    else:
        cycles = RIPPLE_LEAD + SETTLED_CYCLES + 2
        run.log(f"supply ripple: band {band}, pump code {code}, from the model's lock at "
                f"{vctrl:.4f} V; running {cycles} cycles")

    stop_time = START_TIME + cycles * period
    skipped, starts = (), ()
    events_from = math.inf
    if ripple_free(run.params) and (missing or runs.corner_name() in MISSING_CORNERS):
        first = math.ceil((stop_time - CLOCK_START) / period) + MISSING_LEAD
        skipped, starts = skipped_cycles(first)
        events_from = CLOCK_START + first * period
        stop_time = CLOCK_START + (first + sum(MISSING_COUNTS) + len(MISSING_COUNTS)
                                   * MISSING_WATCH) * period
        run.log(f"missing pulses: input cycles {' '.join(map(str, skipped))} held low, "
                f"{MISSING_WATCH} cycles watched after each event")
    deck = loop_deck(band, code, vctrl, stop_time, bias_point(run, vctrl, code), run.vdd, skipped,
                     period, step)
    check = int(deck_band(deck) == band and band_margin(line_figures, band, period) > 0)
    print(f"preset_band_check = {check}")
    if not check:
        raise measure.MeasureError(f"the loop deck's band {deck_band(deck)} is not the model's "
                                   f"{band}, or it does not hold T/16 on transistors")
    run.simulate("loop", deck, stop_time)
    waves = spicedata.read_wrdata(run.folder / "loop.txt", WAVES)
    # Under supply ripple the mean error keeps drifting by tenths of a picosecond a ripple
    # period for over a hundred cycles, so the settling test cannot hold within a run; the
    # window then starts RIPPLE_LEAD cycles after the release, untested, and the settling
    # comparison, which ripple never lets stay within 10% of a step, is left out.
    if not ripple_free(run.params):
        figures, _, _ = analyse(waves, run.vdd, RIPPLE_LEAD, period=period)
    else:
        figures = step_figures(run, waves, fit, params, band, code, period, step[0],
                               events_from, model_settled, FREQUENCIES[frequency])
    if starts:
        figures |= missing_events(waves, run.vdd, starts, period=period)

    print(f"band = {band}")
    print(f"band_margin_ps = {band_margin(line_figures, band, period) * 1e12:.3f}")
    print(f"icp = {code}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
