"""Mismatch bench: phase spacing and duty cycle at 2.4 GHz under seeded threshold draws."""

import json
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import draws
import icarus
import line_bench
import measure
import model_bench
import runs
import spicedata

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
SEEDS = tuple(range(1, 11))
PHASES = 8

# Every device instance of receiver, line, phase generators, buffers, PFD inputs and samplers
# takes a draw; bias and V-to-I take theirs too, although they only move the lock point.
DRAWN = ("dactap_inbuf", "dactap_mcbl", "dactap_phgen", "dactap_tapbuf", "dactap_pfd",
         "dactap_bias", "dactap_vtoi", "dactap_sampler")
CLASSES = {"receiver": ("dactap_inbuf",), "mcbl": ("dactap_mcbl",),
           "phgen": ("dactap_phgen",), "tapbuf": ("dactap_tapbuf",)}

# One vctrl level a transient, started from its own bias point and held for HOLD_CYCLES. The
# phases are measured from the first rise of ph0 after MEASURE_CYCLE, once the bias and the line
# have shed their start (about two periods at tt), and the lock error on the last line edge of
# the hold. A step of vctrl inside
# one transient was tried first, but near the slow end the V-to-I took longer than a few
# periods to settle, so a level read after the step still carried part of the one before.
HOLD_CYCLES = 5.0
MEASURE_CYCLE = 2.5
# The nominal run brackets the model's lock point widely; each seed brackets the nominal one.
NOMINAL_SPAN = 0.05
SEED_SPAN = 0.02
WORKERS = 2
# A level whose line edge lies further than this from the reference has no lock error that can
# be trusted, since the nearest reference edge may belong to the next period.
FARTHEST_ERROR = 0.4 * PERIOD
# The control range of vctrl; a lock beyond it is one the pump cannot hold.
CONTROL_MARGIN = 0.15
# Levels a seed may take before two of them bracket its lock; past the first two, each new level
# sits where the straight line through the two nearest the lock crosses zero.
MOST_LEVELS = 5
# A new level lies at most this far from the nearest one so far.
LARGEST_STEP = 0.12
# A level whose lock error is this small is the lock itself: the phases move by an eighth of it.
LOCK_TOLERANCE = 0.05e-12
# Each new level goes this far past the straight line's zero, away from the levels so far, so
# that a curve bent toward its zero is bracketed rather than approached from one side.
OVERSHOOT = 1e-3

TAPS = [f"t{k}" for k in range(16)]
WAVES = ["t16", "refd"] + [f"ph{k}" for k in range(PHASES)] + TAPS
BIAS_NODES = re.compile(r"^((?:xbias|xvtoi)\.\S+|vbn|vpb)\s+=\s+(\S+)$")


def model_lock(run, corner):
    """Band and lock vctrl that the model's search gives at 2.4 GHz with the corner's committed
    parameter set; they only centre the nominal run's bracket."""
    params = runs.ROOT / "model" / "params" / f"{corner}.sv"
    if not params.exists():
        raise measure.MeasureError(f"no committed parameter set {params.name}")
    folder = run.folder / "model"
    binary = icarus.compile_top(folder, params, model_bench.TOP, "lock")
    values = icarus.run(binary, folder, [f"period={PERIOD * 1e12:.4f}",
                                         f"cycles={model_bench.LOCK_LIMIT}"], "lock_2g4")
    if not values.get("locked"):
        raise measure.MeasureError("the model does not lock at 2.4 GHz with the committed set")
    return int(values["band"]), float(values["vctrl"])


def netlist_library(run):
    return ((run.folder / "cells.spice").read_text() + "\n"
            + (run.folder / "parents.spice").read_text())


def instances(drawer, band):
    """Receiver, bias, V-to-I, the line with its phase path, PFD inputs and samplers."""
    lines = [drawer.instance("Xin", ["ck", "vdd", "vdd", "lin", "ref", "vdd", "0"], "dactap_inbuf"),
             drawer.instance("Xbias", ["vdd", "vbn", "vdd", "0"], "dactap_bias"),
             drawer.instance("Xvtoi", ["vctrl", "vbn", "vpb", "vdd", "0"], "dactap_vtoi")]
    mapping = {"lin": "lin", "ref": "ref", "vpb": "vpb", "b0": "b0", "b1": "b1", "b2": "b2",
               "fb": "fb", "fbr": "fbr", "vdd": "vdd", "vss": "0",
               **{f"ph{k}": f"ph{k}" for k in range(PHASES)}}
    lines += drawer.expand("dactap_vcdl", mapping)
    lines.append(drawer.instance("Xpfd", ["fbr", "fb", "0", "up", "upb", "dn", "dnb", "vdd", "0"],
                                 "dactap_pfd"))
    lines += [drawer.instance(f"Xs{k}", [f"ph{k}", "vdd", "0"], "dactap_sampler")
              for k in range(PHASES)]
    bands = [f"Vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(3)]
    return bands + lines


def bias_deck(drawer, vctrl):
    body = [drawer.instance("Xbias", ["vdd", "vbn", "vdd", "0"], "dactap_bias"),
            drawer.instance("Xvtoi", ["vctrl", "vbn", "vpb", "vdd", "0"], "dactap_vtoi")]
    lines = ["dactap mismatch bias point", runs.DECK_HEAD, drawer.definitions(),
             "Vdd vdd 0 {vdd}", f"Vc vctrl 0 {vctrl:.5f}", *body,
             ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def quiescent_line(body, vdd):
    """Initial conditions that start every element settled with its input low.

    With outb at vss, as uic would leave it, every element's out would rise at once and the
    line would take about three periods to shed that edge.
    """
    elements = [line.split()[0].lower() for line in body
                if line.split()[-1].lower().startswith("dactap_mcbl")]
    return [f".ic v({element}.outb)={vdd:.4f}" for element in elements]


def transient_deck(drawer, band, vctrl, start_state, vdd):
    stop = HOLD_CYCLES * PERIOD
    body = instances(drawer, band)
    lines = ["dactap mismatch", runs.DECK_HEAD, drawer.definitions(),
             "Vdd vdd 0 {vdd}",
             f"Vck ckr 0 pulse(0 {{vdd}} 50p 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})",
             "Rck ckr ck 50",
             f"Vc vctrl 0 {vctrl:.5f}",
             *body]
    # the supply's own initial condition keeps uic from starting every capacitor to vdd as if vdd
    # were at zero, which threw the V-to-I's reference into its zero-current state
    lines += [f".ic v(vdd)={vdd:.4f}"]
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(start_state.items())]
    lines += quiescent_line(body, vdd)
    lines += [".control",
              f"tran 1p {stop:.5e} 0 {runs.MAX_STEP:.0e} uic",
              "wrdata mismatch.txt " + " ".join(f"v({name})" for name in WAVES),
              "let reached = time[length(time)-1]",
              'echo "reached = $&reached"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


class PhasesUnread(measure.MeasureError):
    """The phases of a level could not be read in order; the level still has its lock error."""


def window_figures(edges, falls, start, stop):
    """Lock error, spacings and duty of one vctrl level held from start to stop."""
    error = lock_error(edges, start, stop)
    if abs(error) > PERIOD / 4:
        raise PhasesUnread(f"line edge {error * 1e12:.1f} ps from the reference")
    rises = []
    for k in range(PHASES):
        later = edges[f"ph{k}"][edges[f"ph{k}"] > (rises[-1] if rises else
                                                   start + MEASURE_CYCLE * PERIOD)]
        if later.size == 0 or (rises and later[0] >= rises[0] + PERIOD):
            raise PhasesUnread(f"no rising edge of ph{k} in the cycle")
        rises.append(later[0])
    # The input is periodic and the level steady, so high time over the input period is the duty.
    duty = []
    for k in range(PHASES):
        fall = falls[f"ph{k}"][falls[f"ph{k}"] > rises[k]]
        if fall.size == 0 or fall[0] > min(rises[k] + PERIOD, stop):
            raise PhasesUnread(f"ph{k} does not fall within its period in the hold")
        duty.append((fall[0] - rises[k]) / PERIOD)
    return error, measure.spacings(rises, PERIOD), np.array(duty)


def lock_error(edges, start, stop):
    """Time of the last line edge in the hold less the nearest reference edge."""
    line_edges = edges["t16"][(edges["t16"] > start) & (edges["t16"] < stop)]
    if line_edges.size == 0:
        raise measure.MeasureError(f"no line edge in the hold from {start:.3e} s")
    return line_edges[-1] - edges["refd"][np.argmin(np.abs(edges["refd"] - line_edges[-1]))]


def analyse(waves, vdd):
    """Lock error, spacings and duty of one level's transient; spacing and duty are None
    where a level far from lock leaves its phases out of order."""
    edges = {name: measure.crossings(*waves[name], vdd / 2) for name in WAVES}
    falls = {f"ph{k}": measure.crossings(*waves[f"ph{k}"], vdd / 2, "fall") for k in range(PHASES)}
    try:
        return window_figures(edges, falls, 0.0, HOLD_CYCLES * PERIOD)
    except PhasesUnread:
        error = lock_error(edges, 0.0, HOLD_CYCLES * PERIOD)
        # past about half a period the nearest reference edge may be the wrong one
        if abs(error) > FARTHEST_ERROR:
            raise measure.MeasureError(f"line edge {error * 1e12:.1f} ps from the reference")
        return error, None, None


class OutsideLevels(measure.MeasureError):
    """No lock in the control range in this band; estimate is the straight line's zero."""

    def __init__(self, message, estimate):
        super().__init__(message)
        self.estimate = estimate


def interpolate(levels, figures):
    """vctrl where the line edge meets the reference, and spacings and duty there."""
    (error_a, spacing_a, duty_a), (error_b, spacing_b, duty_b) = figures
    if error_a == error_b:
        raise measure.MeasureError("the two levels give the same line delay")
    weight = error_a / (error_a - error_b)
    if not 0 <= weight <= 1:
        raise OutsideLevels(
            f"lock lies outside the levels {levels[0]:.4f} to {levels[1]:.4f} V "
            f"(errors {error_a * 1e12:+.2f} and {error_b * 1e12:+.2f} ps)",
            levels[0] + weight * (levels[1] - levels[0]))
    vctrl = levels[0] + weight * (levels[1] - levels[0])
    spacing = spacing_a + weight * (spacing_b - spacing_a)
    duty = duty_a + weight * (duty_b - duty_a)
    return vctrl, spacing, duty


def bias_point(run, drawer, vctrl, name):
    """Node voltages of bias and V-to-I at vctrl, as .ic values for the transient."""
    text = run.simulate(name, bias_deck(drawer, vctrl), None)
    state = {}
    for text_line in text.splitlines():
        match = BIAS_NODES.match(text_line.strip())
        if match:
            state[match.group(1)] = float(match.group(2))
    if "vpb" not in state or "vbn" not in state:
        raise spicedata.SpiceDataError(f"{run.folder.name}: the bias point printed no vbn or vpb")
    return state


def bracket(points):
    """The two adjacent levels whose lock errors have opposite signs, or None."""
    ordered = sorted(points, key=lambda point: point[0])
    for low, high in zip(ordered[:-1], ordered[1:]):
        if (low[1][0] >= 0) != (high[1][0] >= 0):
            return low, high
    return None


def secant_zero(points):
    """Zero of the straight line through the two levels whose lock errors are smallest."""
    (v_a, figures_a), (v_b, figures_b) = sorted(points, key=lambda point: abs(point[1][0]))[:2]
    if figures_a[0] == figures_b[0]:
        raise measure.MeasureError("two levels give the same line delay")
    return v_a - figures_a[0] * (v_b - v_a) / (figures_b[0] - figures_a[0])


def lock_search(measure_at, first, second, vdd):
    """Levels of vctrl until two bracket the lock; the figures there, interpolated.

    measure_at(vctrl) gives (error, spacing, duty) at one level.
    """
    points = [(first, measure_at(first)), (second, measure_at(second))]
    while True:
        closest_level, closest = min(points, key=lambda point: abs(point[1][0]))
        if abs(closest[0]) <= LOCK_TOLERANCE and closest[1] is not None:
            return closest_level, closest[1], closest[2]
        found = bracket(points)
        if found:
            (v_a, figures_a), (v_b, figures_b) = found
            if figures_a[1] is not None and figures_b[1] is not None:
                return interpolate((v_a, v_b), [figures_a, figures_b])
            # A side far from lock has no phases: a new level inside the bracket, at the zero of
            # the straight line through the two levels nearest the lock, and OVERSHOOT past it
            # toward the side without phases, so that the next bracket has phases on both sides.
            if len(points) >= MOST_LEVELS:
                raise measure.MeasureError(f"no two of {len(points)} levels with phases "
                                           "bracket the lock")
            estimate = secant_zero(points)
            unread = v_a if figures_a[1] is None else v_b
            estimate += OVERSHOOT if unread > estimate else -OVERSHOOT
            low, high = sorted((v_a, v_b))
            estimate = float(np.clip(estimate, low + 0.1 * (high - low), high - 0.1 * (high - low)))
            points.append((estimate, measure_at(estimate)))
            continue
        estimate = secant_zero(points)
        low, high = CONTROL_MARGIN, vdd - CONTROL_MARGIN
        if not low < estimate < high:
            # the end of the control range is measured once before the lock is called outside
            end = low if estimate <= low else high
            if any(abs(level - end) < 1e-6 for level, _ in points):
                raise OutsideLevels(f"no lock in the control range: the line's zero lies at "
                                    f"{estimate:.3f} V", estimate)
        if len(points) >= MOST_LEVELS:
            raise measure.MeasureError(f"no two of {len(points)} levels bracket the lock")
        nearest = min(points, key=lambda point: abs(point[0] - estimate))[0]
        estimate += OVERSHOOT if estimate > nearest else -OVERSHOOT
        estimate = float(np.clip(estimate, nearest - LARGEST_STEP, nearest + LARGEST_STEP))
        estimate = float(np.clip(estimate, low, high))
        points.append((estimate, measure_at(estimate)))


def seed_run(run, library, seed, cells, band, centre, span, nominal_vpb=None):
    """Levels of vctrl for one seed (None: no draws) until its lock is bracketed; figures there.

    With nominal_vpb = (vpb at centre, dvpb/dvctrl) of the undrawn V-to-I, the first levels
    move by the seed's own shift of vpb, because the draws of bias and V-to-I move the whole
    line at once.
    """
    sub = run.child("nominal" if seed is None else f"seed{seed:02d}")
    drawer = draws.Drawer(library, seed, cells)
    if nominal_vpb is not None:
        vpb, slope = nominal_vpb
        centre -= (bias_point(sub, drawer, centre, "centre")["vpb"] - vpb) / slope
    level_waves = []

    def measure_at(vctrl):
        index = len(level_waves) + 1
        state = bias_point(sub, drawer, vctrl, f"bias{index}")
        deck, stop = transient_deck(drawer, band, vctrl, state, run.vdd)
        sub.simulate(f"level{index}", deck, stop)
        (sub.folder / "mismatch.txt").rename(sub.folder / f"level{index}.txt")
        waves = spicedata.read_wrdata(sub.folder / f"level{index}.txt", WAVES)
        level_waves.append(waves)
        return analyse(waves, run.vdd)

    vctrl, spacing, duty = lock_search(measure_at, centre - span, centre + span, run.vdd)
    if len(level_waves) > 2:
        sub.log(f"{sub.folder.name}: {len(level_waves)} levels to bracket the lock")
    rise, fall = element_delays(level_waves[0], run.vdd)
    return {"vctrl": vctrl, "spacing": spacing, "duty": duty, "devices": drawer.count(),
            "rise": rise, "fall": fall, "levels": len(level_waves)}


def element_delays(waves, vdd):
    """Rising and falling delay of each of the 16 elements in one level's hold."""
    switch = HOLD_CYCLES * PERIOD
    start = MEASURE_CYCLE * PERIOD
    names = TAPS + ["t16"]
    rise, fall = [], []
    for edge, found in (("rise", rise), ("fall", fall)):
        edges = [measure.crossings(*waves[name], vdd / 2, edge) for name in names]
        edges = [times[(times > start) & (times < switch)] for times in edges]
        for before, after in zip(edges[:-1], edges[1:]):
            found.append(float(np.median(measure.edge_delays(before, after, PERIOD))))
    return np.array(rise), np.array(fall)


def vpb_slope(run, library, centre):
    """vpb of the undrawn V-to-I at centre, and its slope against vctrl."""
    sub = run.child("nominal")
    drawer = draws.Drawer(library, None, ())
    low = bias_point(sub, drawer, centre - SEED_SPAN, "slope_low")["vpb"]
    high = bias_point(sub, drawer, centre + SEED_SPAN, "slope_high")["vpb"]
    middle = bias_point(sub, drawer, centre, "slope_centre")["vpb"]
    return middle, (high - low) / (2 * SEED_SPAN)


def errors(result):
    spacing_error = float(np.max(np.abs(result["spacing"] - PERIOD / PHASES)))
    duty_error = float(np.max(np.abs(result["duty"] - 0.5)))
    return spacing_error, duty_error


def edge_check_move(vctrl, levels, band):
    """The band the edge checks move to from a lock at vctrl, or None where they keep it.

    Below the slow check level the line is early there, so the check moves the band up one
    (slower); above the fast check level it is late there and the check moves the band down.
    """
    if vctrl < levels["slow"]:
        other = band + 1
    elif vctrl > levels["fast"]:
        other = band - 1
    else:
        return None
    return other if 0 <= other <= 7 else None


def seed_in_band(run, library, seed, cells, band, centre, shift, levels):
    """A seed's figures in the model's band, or in the next band where its lock lies beyond the
    rails or past a check level, as the search's edge checks would choose for that die."""
    result = None
    try:
        result = seed_run(run, library, seed, cells, band, centre, SEED_SPAN, shift)
    except OutsideLevels as outside:
        # faster than the band reaches: a slower band, and the other way round
        other = band + 1 if outside.estimate <= CONTROL_MARGIN else band - 1
        if not 0 <= other <= 7:
            raise
        reason = "no lock in the control range"
    else:
        other = edge_check_move(result["vctrl"], levels, band)
        if other is None:
            return band, result
        reason = f"lock at {result['vctrl']:.4f} V, past a check level"
    run.log(f"seed {seed}: {reason} in band {band}; band {other} from park")
    try:
        return other, seed_run(run, library, seed, cells, other, run.vdd / 2, NOMINAL_SPAN)
    except OutsideLevels:
        if result is None:
            raise
        # The search would set no band for this die: the band it leaves locks past a check
        # level and the next one not at all. Its lock in the first band is inside the control
        # range, so the phases there are kept, and the die is counted as one with no band.
        run.log(f"seed {seed}: no lock in band {other} either; the search sets no band, "
                f"phases kept from band {band}")
        result["no_band"] = True
        return band, result


def seeds_of(run, band, centre, cells, seeds=SEEDS):
    """Nominal lock, then every seed bracketed around it."""
    library = netlist_library(run)
    # the pump is not drawn, so its check levels are the nominal ones
    levels = line_bench.pull_levels(run.child("nominal"))
    run.log(f"check levels: slow {levels['slow']:.4f} V, fast {levels['fast']:.4f} V")
    nominal = seed_run(run, library, None, cells, band, centre, NOMINAL_SPAN)
    # the whole line may lock past a check level where the model's short line did not
    moved = edge_check_move(nominal["vctrl"], levels, band)
    if moved is not None:
        run.log(f"nominal: lock at {nominal['vctrl']:.4f} V in band {band}, past a check level; "
                f"band {moved} from park")
        band = moved
        nominal = seed_run(run, library, None, cells, band, run.vdd / 2, NOMINAL_SPAN)
    nominal["band"] = band
    run.log(f"nominal: band {band}, lock at {nominal['vctrl']:.4f} V, spacing error "
            f"{errors(nominal)[0] * 1e12:.3f} ps, duty error {errors(nominal)[1] * 100:.3f}%")
    centre = nominal["vctrl"]
    shift = vpb_slope(run, library, centre)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(
            lambda seed: seed_in_band(run, library, seed, cells, band, centre, shift, levels),
            seeds))
    results = []
    for seed, (seed_band, result) in zip(seeds, found):
        spacing_error, duty_error = errors(result)
        result["band"] = seed_band
        results.append(result)
        run.log(f"seed {seed}: {result['devices']} draws, band {seed_band}, lock at "
                f"{result['vctrl']:.4f} V, spacing error {spacing_error * 1e12:.3f} ps, "
                f"duty error {duty_error * 100:.3f}%")
    return nominal, results


def worst(results):
    """Worst spacing and duty error over seeds and phases."""
    pairs = [errors(result) for result in results]
    if not pairs:
        raise measure.MeasureError("no seed ran")
    return max(pair[0] for pair in pairs), max(pair[1] for pair in pairs)


def mismatch(run, corner):
    band, centre = model_lock(run, corner)
    run.log(f"model lock at 2.4 GHz: band {band}, vctrl {centre:.4f} V; "
            f"seeds {SEEDS[0]} to {SEEDS[-1]}, delvtrand sigma {draws.SIGMA * 1e3:.0f} mV")
    nominal, results = seeds_of(run, band, centre, DRAWN)
    band = nominal["band"]
    spacing_error, duty_error = worst(results)
    # keep each seed's phases beside the run for the datasheet's plots
    (run.folder / "seeds.json").write_text(json.dumps(
        {str(seed): {"vctrl": result["vctrl"], "spacing": list(result["spacing"]),
                     "duty": list(result["duty"])}
         for seed, result in zip((0,) + SEEDS, [nominal, *results])}))
    print(f"band = {band}")
    print(f"sigma_mv = {draws.SIGMA * 1e3:.1f}")
    print(f"seeds = {len(results)}")
    # dies whose band the search would not find; their phases are still in the worst figures
    print(f"seeds_no_band = {sum(1 for result in results if result.get('no_band'))}")
    print(f"nominal_vctrl_v = {nominal['vctrl']:.4f}")
    print(f"nominal_spacing_error_ps = {errors(nominal)[0] * 1e12:.3f}")
    print(f"nominal_duty_error_pct = {errors(nominal)[1] * 100:.3f}")
    for seed, result in zip(SEEDS, results):
        seed_spacing, seed_duty = errors(result)
        print(f"seed{seed:02d}_band = {result['band']}")
        print(f"seed{seed:02d}_no_band = {int(bool(result.get('no_band')))}")
        print(f"seed{seed:02d}_vctrl_v = {result['vctrl']:.4f}")
        print(f"seed{seed:02d}_spacing_error_ps = {seed_spacing * 1e12:.3f}")
        print(f"seed{seed:02d}_duty_error_pct = {seed_duty * 100:.3f}")
    for k in range(PHASES):
        print(f"worst_spacing_{k}_ps = "
              f"{max(abs(r['spacing'][k] - PERIOD / PHASES) for r in results) * 1e12:.3f}")
        print(f"worst_duty_{k}_pct = {max(abs(r['duty'][k] - 0.5) for r in results) * 100:.3f}")
    print(f"spacing_error_ps = {spacing_error * 1e12:.3f}")
    print(f"duty_error_pct = {duty_error * 100:.3f}")


def element_sigma(run, corner, seeds):
    """Spread of one element's rising and falling delays with only the elements drawn (R6)."""
    band, centre = model_lock(run, corner)
    _, results = seeds_of(run, band, centre, ("dactap_mcbl",), seeds)
    rise = np.concatenate([result["rise"] for result in results])
    fall = np.concatenate([result["fall"] for result in results])
    print(f"elements = {rise.size}")
    print(f"rise_sigma_ps = {np.std(rise, ddof=1) * 1e12:.3f}")
    print(f"fall_sigma_ps = {np.std(fall, ddof=1) * 1e12:.3f}")
    print(f"rise_fall_sigma_ps = {np.std(rise - fall, ddof=1) * 1e12:.3f}")
    print(f"rise_fall_mean_ps = {np.mean(rise - fall) * 1e12:.3f}")


def classes(run, corner, seeds, names=None):
    """One device class randomised at a time, the others left without draws."""
    band, centre = model_lock(run, corner)
    unknown = set(names or ()) - set(CLASSES)
    if unknown:
        raise measure.MeasureError("no device class " + ", ".join(sorted(unknown)))
    for name, cells in CLASSES.items():
        if names and name not in names:
            continue
        _, results = seeds_of(run, band, centre, cells, seeds)
        spacing_error, duty_error = worst(results)
        print(f"{name}_spacing_error_ps = {spacing_error * 1e12:.3f}")
        print(f"{name}_duty_error_pct = {duty_error * 100:.3f}")
