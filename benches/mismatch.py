"""Mismatch bench: phase spacing and duty cycle at 2.4 GHz under seeded threshold draws."""

import json
import re
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import balance
import draws
import icarus
import line
import line_bench
import measure
import model_bench
import modelset
import parallel
import runs
import spicedata

import fit as model_fit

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

# One vctrl level a transient, started from its own bias point and held for HOLD_CYCLES. A step
# of vctrl inside one transient was tried first, but near the slow end the V-to-I took longer
# than a few periods to settle, so a level read after the step still carried part of the one
# before.
# Every bias node is held at its bias point until RELEASE, just before the first clock edge at
# 50 ps. Under uic the models' internal nodes start at zero, since an .ic cannot name them, and
# their first picoseconds threw the V-to-I's slow loop off its point: at tt the lock error still
# moved by 0.3 to 0.65 ps a period after five periods and took about twelve to move by less
# than 0.05 ps. With the hold it moved by under 0.01 ps from the second line edge on, and a
# full operating point of the same deck gave the same lock error to 0.001 ps.
# The hold is shortened from five periods to 4.5: the phases are read in the last whole cycle
# that starts after MEASURE_CYCLE (at tt the one from 2.4 periods, whose falls end near 3.8),
# and the settling test takes the period after it. In the tt design run the lock error of all
# 30 levels moved by at most 0.0014 ps from 3.3 to 4.3 periods, but by up to 0.038 ps from 2.3
# to 3.3 on the levels furthest from lock, so four periods would not do.
HOLD_CYCLES = 4.5
MEASURE_CYCLE = 2.0
RELEASE = 40e-12


class Hold:
    """The length of one level's transient, where its measured cycle may start and when its
    state is kept for a later level (a clock fall begins there)."""

    def __init__(self, name, stop, measure_from, kept_at):
        self.name, self.stop, self.measure_from, self.kept_at = name, stop, measure_from, kept_at


# A band's first level starts cold. Every later level starts from the nets of a settled level,
# kept where a clock fall begins and all held by .ic for the operating point, so that the fall
# before its first rise passes every element at the level's own timing. Bias and V-to-I start
# from the level's own bias point plus the offset that the kept level read from its own.
# In the tt design run a die 2.3 ps from its kept level moved by 0.004 ps from its first rise to
# its second, against 0.010 ps with the state kept where a rise begins and 0.009 ps with it kept
# 100 ps into the fall. Levels 13 ps faster and 18 ps slower than their kept level moved by 0.013
# and 0.023 ps, and the third rise by under 0.001 ps in each.
# A short hold measures the first rise and tests it against the second. A long hold measures the
# second and tests it against the third. It serves the second level of a wide bracket (one 39 ps
# faster than its kept level moved by 0.098 ps in band 2 at tt) and a short level that did not
# settle. The ends leave room for a line edge 25 ps (short) or 65 ps (long) late at ss with
# doubled wires, where the reference edge comes 61 ps after the clock edge.
COLD = Hold("cold", HOLD_CYCLES * PERIOD, MEASURE_CYCLE * PERIOD, 50e-12 + 3.5 * PERIOD)
SHORT = Hold("short", 2.5 * PERIOD + 90e-12, 0.5 * PERIOD, 2 * PERIOD)
LONG = Hold("long", 3.5 * PERIOD + 130e-12, 1.5 * PERIOD, 3 * PERIOD)
# A level has settled when its lock error moved by at most this over the last period. From a
# cold start the movement shrank by 0.77 a period, so a level still moving by m would go on by
# about 3.3 m: 0.02 ps leaves under 0.07 ps of lock error, 0.3 mV of vctrl on the flattest die.
SETTLED_MOVEMENT = 0.02e-12
# The nominal run brackets the model's lock point widely.
NOMINAL_SPAN = 0.05
# In a band other than the start band the nominal line takes a narrow bracket around the lock
# that the model's element delay puts there, scaled to the nominal line's own lock in the start
# band. From the locks of the design runs this put band 2 at tt, band 0 at ss and band 4 at ff
# 0.2, 0.2 and 0.8 mV from the locks that brackets from park found in four or five levels.
OTHER_SPAN = 0.002
# A bracket wider than this takes a long hold for its second level.
WIDE_BRACKET = 0.02
WORKERS = 2
# A level whose line edge lies further than this from the reference has no lock error that can
# be trusted, since the nearest reference edge may belong to the next period.
FARTHEST_ERROR = 0.4 * PERIOD
# The control range of vctrl; a lock beyond it is one the pump cannot hold.
CONTROL_MARGIN = 0.15
# Levels a die may take in one band before its lock is found.
MOST_LEVELS = 5
# A new level lies at most this far from the nearest one so far.
LARGEST_STEP = 0.12
# A level whose lock error is this small is the lock itself: the phases move by an eighth of it.
LOCK_TOLERANCE = 0.05e-12
# Each new level goes this far past the straight line's zero, away from the levels so far, so
# that a curve bent toward its zero is bracketed rather than approached from one side.
OVERSHOOT = 1e-3
# A new level this close to an end of the control range goes to the end. With every wire load
# doubled at ss the nominal line in band 1 read +69.8, +24.1, +11.6, +4.6 and +1.8 ps at levels
# that crept to 0.509 V, short of the end at 0.515 V, and the search ran out of levels.
END_SNAP = 0.02
# A level this close to lock is corrected to it with the nominal line's sensitivities. In the
# tt design run the three seeds whose first level lay 2.06 to 2.15 ps off took a second one
# within 0.06 ps; the first alone, corrected, gave vctrl within 0.22 mV, spacings within
# 0.15 ps and duties within 0.034% of it. Two runs a millivolt apart already differ by up to
# 0.08 ps in one spacing, so a smaller size would buy little.
CORRECTABLE = 2e-12
# A die's own lock, its balance at the pins less its path share, moves its phases from the
# zero-error lock by its sensitivities over at most the static error row's 4 ps. The phases
# follow the line's whole delay: a lock error e moves each spacing by about e/8 and the wrap
# by -7e/8, and the elements' own slopes differ by the current spread (about 10%), so over
# 4 ps the straight line is out by about 0.05 ps in a spacing. A die further off fails the
# bench, as it fails that row.
OWN_LOCK_RANGE = 4e-12
# vpb is solved for by bias points from a first step of VPB_STEP to within VPB_TOLERANCE, about
# 0.01 ps of lock error; vctrl goes into the decks with 10 uV steps.
VPB_STEP = 5e-3
VPB_TOLERANCE = 10e-6
VPB_POINTS = 8

# The element current's die-to-die spread: bias and V-to-I drawn for SPREAD_SEEDS dies, each
# feeding an undrawn copy of one element's first-stage source with its drain at vdd/2.
SPREAD_SEEDS = tuple(range(1, 25))
SPREAD_CELLS = ("dactap_bias", "dactap_vtoi")
SPREAD_INSTANCES = {"dactap_bias": "Xbias", "dactap_vtoi": "Xvtoi"}

# A die's identical parallel fins in the edge path run as one instance with the mean of their
# draws, to first order the same die. At ss on ten seeds this matched the split netlist within
# 0.5 mV of lock, 0.13 ps of each die's worst spacing and 0.03% of its duty, at two thirds of the
# run time. The bias and V-to-I keep every instance: with the V-to-I merged too, its
# weak-inversion groups lost the second-order share of their draws, eight locks moved by 4.6 to
# 22.4 mV and two dies went to another band. The detector's single-fin instances are merged
# as the balance bench merges them.
MERGED_CELLS = ("dactap_inbuf", "dactap_mcbl", "dactap_phgen", "dactap_tapbuf", "dactap_pfd")

TAPS = [f"t{k}" for k in range(16)]
WAVES = ["t16", "refd", "fb", "fbr"] + [f"ph{k}" for k in range(PHASES)] + TAPS
BIAS_NODES = r"(?:xbias|xvtoi)\.\S+|vbn|vpb"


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
    # The detector drives the pump's switch gates, 0.4 fF on each output as in the start
    # bench. Unloaded, its reset at ff switched so fast that the transient of the nominal
    # line's first level found no step at 0.578 ns.
    lines += [f"C{name} {name} 0 0.4f" for name in ("up", "upb", "dn", "dnb")]
    lines += [drawer.instance(f"Xs{k}", [f"ph{k}", "vdd", "0"], "dactap_sampler")
              for k in range(PHASES)]
    bands = [f"Vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(3)]
    return bands + lines


def bias_deck(drawer, vctrl, start=None):
    """Operating point of bias and V-to-I at vctrl, from start (bias_point's names) where given.

    With a start every node is set to it by .nodeset. Without one the deck goes straight to
    gmin stepping, as every deck here does.
    """
    body = [drawer.instance("Xbias", ["vdd", "vbn", "vdd", "0"], "dactap_bias"),
            drawer.instance("Xvtoi", ["vctrl", "vbn", "vpb", "vdd", "0"], "dactap_vtoi")]
    head = runs.DECK_HEAD
    nodesets = []
    if start is not None:
        # Drop noopiter so that Newton runs from the start before any stepping. At ss the
        # stepping from zero passed a singular matrix at the V-to-I's nfc5 in one of 1,800
        # points of seeds 11 to 20, while Newton from the undrawn die's point at 0.32 V converged
        # at every one of 550 points from 0 V to vdd. At tt and ff two dies of fifteen still
        # stepped from the undrawn point (seed 5 at tt holds the bias's start-up node x at
        # 0.27 V, 7 mV undrawn), and at tt none stepped from a point of its own.
        head = head.replace(" noopiter", "")
        nodesets = [f".nodeset v({node})={value:.6f}" for node, value in sorted(start.items())]
    # A 10 Tohm shunt on every node keeps gmin stepping from a singular matrix at a device that
    # carries no current in some dies (seed 5 at ss in band 0 at 0.3825 V); it leaks under 0.1 pA.
    # With the head's tolerances Newton from a nearby point stopped up to 39 uV of vpb away from
    # the stepped solution, four times VPB_TOLERANCE, and the vpb solve took extra points. With
    # these, points from three starts agreed within 1 uV.
    lines = ["dactap mismatch bias point", head, ".options rshunt=1e13 reltol=1e-5 abstol=1e-12",
             drawer.definitions(), "Vdd vdd 0 {vdd}", f"Vc vctrl 0 {vctrl:.5f}", *body,
             *nodesets, ".control", "op", "print all", 'echo "printed = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def quiescent_line(body, vdd):
    """Initial conditions that start every element settled with its input low.

    With outb at vss, as uic would leave it, every element's out would rise at once and the
    line would take about three periods to shed that edge.
    """
    elements = [line.split()[0].lower() for line in body
                if line.split()[-1].lower().startswith("dactap_mcbl")]
    return [f".ic v({element}.outb)={vdd:.4f}" for element in elements]


def held_bias(start_state):
    """A switch from every bias node to a source at its bias point, open from RELEASE on."""
    # roff leaks under 0.1 pA at the largest node voltage
    lines = [f"Vhold hold 0 pwl(0 1 {RELEASE:.4e} 1 {RELEASE + 1e-12:.4e} 0)",
             ".model dactap_hold sw vt=0.5 vh=0.1 ron=1 roff=1e13"]
    for index, (node, value) in enumerate(sorted(start_state.items())):
        lines += [f"Vheld{index} held{index} 0 {value:.6f}",
                  f"Sheld{index} {node} held{index} hold 0 dactap_hold"]
    return lines


def deck_nodes(library, lines):
    """Nets of a deck that an .ic can set, by ngspice's names: every net but ground and those a
    voltage source drives, a subcircuit's own nets named through its instance (xe1.outb)."""
    nets, driven = set(), set()

    def walk(body, ports, prefix):
        for text_line in body:
            words = [word for word in text_line.split() if "=" not in word]
            if not words or words[0][0] in "*.+":
                continue
            kind = words[0][0].upper()
            if kind == "X":
                ends, cell = words[1:-1], words[-1].lower()
            elif kind in "NS":
                ends = words[1:5]
            elif kind in "RCVI":
                ends = words[1:3]
            else:
                raise measure.MeasureError(f"no nets known for the device {words[0]}")
            ends = [ports.get(end.lower(), prefix + end.lower()) for end in ends]
            if kind == "X":
                if cell not in library:
                    raise measure.MeasureError(f"no subcircuit {cell}")
                inner_ports, inner_body = library[cell]
                if len(inner_ports) != len(ends):
                    raise measure.MeasureError(f"{words[0]}: {len(ends)} nets for "
                                               f"{len(inner_ports)} ports")
                walk(inner_body, dict(zip((port.lower() for port in inner_ports), ends)),
                     f"{prefix}{words[0].lower()}.")
                continue
            nets.update(ends)
            if kind == "V":
                driven.update(ends)
    walk(lines, {"0": "0"}, "")
    return sorted(nets - driven - {"0"})


def drawn_library(drawer):
    """Subcircuits of the netlist and of the drawer's drawn copies, by name."""
    library = dict(drawer.library)
    for _, text, _ in drawer.copies.values():
        library.update(draws.subcircuits(text))
    return library


def transient_deck(drawer, band, vctrl, start_state, vdd, hold=COLD, kept=None):
    """One level's deck, cold or from a kept state, and the nets whose state it keeps."""
    body = instances(drawer, band)
    if kept is None:
        clock = f"Vck ckr 0 pulse(0 {{vdd}} 50p 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})"
    else:
        clock = f"Vck ckr 0 pulse({{vdd}} 0 0 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})"
    sources = ["Vdd vdd 0 {vdd}", clock, "Rck ckr ck 50", f"Vc vctrl 0 {vctrl:.5f}"]
    nets = deck_nodes(drawn_library(drawer), sources + body)
    head = runs.DECK_HEAD
    if kept is None:
        # the supply's own initial condition keeps uic from starting every capacitor to vdd as
        # if vdd were at zero, which threw the V-to-I's reference into its zero-current state
        start = [f".ic v(vdd)={vdd:.4f}"]
        start += [f".ic v({node})={value:.6f}" for node, value in sorted(start_state.items())]
        start += quiescent_line(body, vdd)
        start += held_bias(start_state)
        analysis = f"tran 1p {hold.stop:.5e} 0 {runs.MAX_STEP:.0e} uic"
    else:
        missing = sorted((set(nets) - set(kept.nets) - set(start_state))
                         | (set(start_state) ^ set(kept.shift)))
        if missing:
            raise measure.MeasureError("the kept state does not match the deck at "
                                       + ", ".join(missing[:5]))
        # With every net held by .ic the operating point converges without gmin stepping, in
        # 1.5 s where the stepping took 4.0 s.
        head = head.replace(" noopiter", "")
        start = [f".ic v({node})={value:.6f}" for node, value in sorted(kept.nets.items())]
        start += [f".ic v({node})={value + kept.shift[node]:.6f}"
                  for node, value in sorted(start_state.items())]
        analysis = f"tran 1p {hold.stop:.5e} 0 {runs.MAX_STEP:.0e}"
    saved = [f"v({name})" for name in WAVES] + [f"v({net})" for net in nets]
    lines = ["dactap mismatch", head, drawer.definitions(), *sources, *body, *start]
    lines += [".save " + " ".join(saved[index:index + 10]) for index in range(0, len(saved), 10)]
    lines += [".control", analysis,
              "wrdata mismatch.txt " + " ".join(f"v({name})" for name in WAVES)]
    lines += [f"meas tran kept{index} find v({net}) at={hold.kept_at:.6e}"
              for index, net in enumerate(nets)]
    lines += ["let reached = time[length(time)-1]",
              'echo "reached = $&reached"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", nets


class KeptState:
    """A settled level's nets at the start of a clock fall: the line's as read, the bias's as an
    offset from that level's own bias point."""

    def __init__(self, values, bias_point, error):
        missing = sorted(set(bias_point) - set(values))
        if missing:
            raise measure.MeasureError("the kept state lacks the bias nodes " + ", ".join(missing))
        self.error = error
        self.nets = {net: value for net, value in values.items() if net not in bias_point}
        self.shift = {net: values[net] - value for net, value in bias_point.items()}


def kept_values(text, nets):
    """The nets' voltages that a level's log printed at its kept instant."""
    printed = spicedata.read_figures(text, [f"kept{index}" for index in range(len(nets))])
    return {net: printed[f"kept{index}"] for index, net in enumerate(nets)}


class PhasesUnread(measure.MeasureError):
    """The phases of a level could not be read in order; the level still has its lock error."""


class Unsettled(measure.MeasureError):
    """A level whose lock error still moved at the end of its hold."""


def phase_cycle(edges, falls, first, stop):
    """Rises of the eight phases from ph0's rise at first, and their duties, or None where the
    cycle is not whole inside the hold."""
    rises = [first]
    for k in range(1, PHASES):
        later = edges[f"ph{k}"][edges[f"ph{k}"] > rises[-1]]
        if later.size == 0 or later[0] >= first + PERIOD:
            return None
        rises.append(later[0])
    # The input is periodic and the level steady, so high time over the input period is the duty.
    duty = []
    for k in range(PHASES):
        fall = falls[f"ph{k}"][falls[f"ph{k}"] > rises[k]]
        if fall.size == 0 or fall[0] > min(rises[k] + PERIOD, stop):
            return None
        duty.append((fall[0] - rises[k]) / PERIOD)
    return rises, np.array(duty)


def window_figures(edges, falls, start, stop, first=None):
    """Lock error, spacings and duty of one vctrl level held from start to stop, the phases
    from the last whole cycle that starts after first (MEASURE_CYCLE into the hold)."""
    error = lock_error(edges, start, stop)
    if abs(error) > PERIOD / 4:
        raise PhasesUnread(f"line edge {error * 1e12:.1f} ps from the reference")
    first = start + MEASURE_CYCLE * PERIOD if first is None else first
    firsts = edges["ph0"][(edges["ph0"] > first) & (edges["ph0"] < stop)]
    for first in firsts[::-1]:
        cycle = phase_cycle(edges, falls, first, stop)
        if cycle is not None:
            rises, duty = cycle
            return error, measure.spacings(rises, PERIOD), duty
    raise PhasesUnread("no whole cycle of the eight phases in order in the hold")


def path_share(edges, start, stop):
    """(t(fb) - t(t16)) - (t(fbr) - t(refd)) at the last line edge of the hold whose dummy edge
    follows inside it: how much later element 16's dummy fires than the reference dummy's load.
    The detector balances fb - fbr, so a balance b at its pins locks t16 - refd at b less this."""
    line_edges = edges["t16"][(edges["t16"] > start) & (edges["t16"] < stop)]
    for line_edge in line_edges[::-1]:
        fb = edges["fb"][(edges["fb"] > line_edge) & (edges["fb"] < line_edge + PERIOD / 2)]
        if fb.size == 0 or edges["refd"].size == 0:
            continue
        refd = edges["refd"][np.argmin(np.abs(edges["refd"] - line_edge))]
        fbr = edges["fbr"][(edges["fbr"] > refd) & (edges["fbr"] < refd + PERIOD / 2)]
        if fbr.size == 0:
            continue
        return float((fb[0] - line_edge) - (fbr[0] - refd))
    raise measure.MeasureError(f"no line edge in the hold from {start:.3e} s with both "
                               "dummies' edges after it")


def lock_errors(edges, start, stop):
    """Each line edge in the hold less the reference edge nearest it."""
    line_edges = edges["t16"][(edges["t16"] > start) & (edges["t16"] < stop)]
    if line_edges.size == 0:
        raise measure.MeasureError(f"no line edge in the hold from {start:.3e} s")
    if edges["refd"].size == 0:
        raise measure.MeasureError("no reference edge in the hold")
    nearest = np.argmin(np.abs(edges["refd"][None, :] - line_edges[:, None]), axis=1)
    return line_edges - edges["refd"][nearest]


def lock_error(edges, start, stop):
    """Time of the last line edge in the hold less the nearest reference edge."""
    return lock_errors(edges, start, stop)[-1]


def movement(errors):
    """How far the lock error moved over the last period of the hold."""
    if len(errors) < 2:
        raise measure.MeasureError("fewer than two line edges in the hold: no settling test")
    return float(abs(errors[-1] - errors[-2]))


def level_figures(edges, falls, start, stop, first=None):
    """Lock error, spacings, duty and last-period movement of one level. Spacing and duty are
    None where a level far from lock leaves its phases out of order; a level whose phases are
    read must have settled."""
    moved = movement(lock_errors(edges, start, stop))
    try:
        error, spacing, duty = window_figures(edges, falls, start, stop, first)
    except PhasesUnread:
        error = lock_error(edges, start, stop)
        # past about half a period the nearest reference edge may be the wrong one
        if abs(error) > FARTHEST_ERROR:
            raise measure.MeasureError(f"line edge {error * 1e12:.1f} ps from the reference")
        return error, None, None, moved
    if moved > SETTLED_MOVEMENT:
        raise Unsettled(f"the lock error still moved by {moved * 1e12:.3f} ps over the last "
                        f"period of the hold, more than {SETTLED_MOVEMENT * 1e12:.3f} ps")
    return error, spacing, duty, moved


def analyse(waves, vdd, hold=COLD):
    """Lock error, spacings, duty and last-period movement of one level's transient."""
    edges = {name: measure.crossings(*waves[name], vdd / 2) for name in WAVES}
    falls = {f"ph{k}": measure.crossings(*waves[f"ph{k}"], vdd / 2, "fall") for k in range(PHASES)}
    return level_figures(edges, falls, 0.0, hold.stop, hold.measure_from)


class OutsideLevels(measure.MeasureError):
    """No lock in the control range in this band; estimate is the straight line's zero."""

    def __init__(self, message, estimate):
        super().__init__(message)
        self.estimate = estimate
        self.levels = 0
        self.movement = None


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


class Steppings:
    """Decks run, those that took a stepping, and the hazards reported."""

    def __init__(self):
        self.guard = threading.Lock()
        self.decks, self.stepped, self.hazards = 0, 0, []

    def add(self, run, name, found):
        with self.guard:
            self.decks += 1
            self.stepped += found.started > 0
            self.hazards += [f"{run.folder.name}/{name}: {hazard}" for hazard in found.hazards]
        for hazard in found.hazards:
            run.log(f"{name}: hazard, {hazard}")

    def figures(self):
        return {"decks_run": self.decks, "decks_stepped": self.stepped,
                "stepping_hazards": len(self.hazards)}


STEPPINGS = Steppings()


def simulate(run, name, deck, stop_time):
    """run.simulate, where a stepping that completes is counted and its hazards logged, and one
    that fails still fails the deck."""
    text = run.simulate(name, deck, stop_time, stepped_singular=True)
    STEPPINGS.add(run, name, spicedata.read_steppings(text, stepped_singular=True))
    return text


def bias_point(run, drawer, vctrl, name, start=None):
    """Node voltages of bias and V-to-I at vctrl, as .ic values for the transient."""
    text = simulate(run, name, bias_deck(drawer, vctrl, start), None)
    spicedata.read_figures(text, ["printed"])
    return spicedata.read_node_voltages(text, BIAS_NODES, ("vbn", "vpb"))


class BiasCurve:
    """Bias points of one die's bias and V-to-I, each vctrl run once.

    Each point starts from the die's own point nearest it, or, before the die has one, from the
    undrawn die's nearest point, where an undrawn curve is given.
    """

    def __init__(self, run, drawer, undrawn=None):
        self.run, self.drawer, self.undrawn, self.points = run, drawer, undrawn, {}
        self.guard = threading.Lock()

    def _nearest(self, vctrl):
        if not self.points:
            return None
        return self.points[min(self.points, key=lambda level: abs(level - vctrl))]

    def nearest(self, vctrl):
        """The solved point nearest vctrl, or None before the first."""
        with self.guard:
            return self._nearest(vctrl)

    def state(self, vctrl):
        key = round(vctrl, 5)
        with self.guard:
            if key not in self.points:
                start = self._nearest(key)
                if start is None and self.undrawn is not None:
                    start = self.undrawn.nearest(key)
                self.points[key] = bias_point(self.run, self.drawer, key,
                                              f"bias{len(self.points) + 1}", start)
            return self.points[key]

    def vpb(self, vctrl):
        return self.state(vctrl)["vpb"]


def vctrl_for_vpb(vpb_at, target, start, vdd):
    """vctrl at which vpb_at(vctrl) gives vpb = target, by secant steps from start.

    Where the target lies beyond vctrl of 0 to vdd, the end nearest it is returned.
    """
    start = round(start, 5)
    second = start + VPB_STEP if start + VPB_STEP <= vdd else start - VPB_STEP
    points = [(start, vpb_at(start)), (second, vpb_at(second))]
    for _ in range(VPB_POINTS):
        points.sort(key=lambda point: abs(point[1] - target))
        (v_a, vpb_a), (v_b, vpb_b) = points[:2]
        if abs(vpb_a - target) <= VPB_TOLERANCE:
            return v_a
        if vpb_a == vpb_b:
            raise measure.MeasureError(f"vpb stays at {vpb_a * 1e3:.3f} mV from {v_a:.5f} to "
                                       f"{v_b:.5f} V")
        slope = (vpb_b - vpb_a) / (v_b - v_a)
        if slope >= 0:
            raise measure.MeasureError(f"vpb does not fall as vctrl rises from "
                                       f"{min(v_a, v_b):.5f} V")
        step = round(float(np.clip(v_a + (target - vpb_a) / slope, 0.0, vdd)), 5)
        if any(abs(step - level) < 5e-6 for level, _ in points):
            # an end already run: the target lies beyond it
            return step
        points.append((step, vpb_at(step)))
    raise measure.MeasureError(f"no vctrl gives vpb = {target * 1e3:.3f} mV within "
                               f"{VPB_POINTS} bias points")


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


def lock_search(measure_at, first, second, vdd, locate=interpolate):
    """Levels of vctrl until two bracket the lock; the figures there, by locate.

    measure_at(vctrl) gives (error, spacing, duty) at one level; locate takes the two levels
    and their figures, as interpolate does.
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
                return locate((v_a, v_b), [figures_a, figures_b])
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
        # The curve flattens toward an end of the range, where the straight line creeps up on a
        # zero beyond it, so the end itself is measured.
        for end in (low, high):
            if abs(estimate - end) < END_SNAP:
                estimate = end
        points.append((estimate, measure_at(estimate)))


def sensitivities(levels):
    """The line's sensitivities at its lock: d(error)/d(vpb) and d(error)/d(vctrl), and
    d(spacing)/d(error) and d(duty)/d(error) of each phase. levels holds (vctrl, vpb, (error,
    spacing, duty)).

    Each is the slope at zero error of the parabola through the three levels with phases
    nearest the lock, or of the straight line through two where only two have phases. On the
    nominal line at tt the straight line through the two levels nearest the lock, both on one
    side of it, gave 0.824 ps/mV of vpb where the parabola gave 0.872, and the seeds' own
    levels beside their locks 0.882 to 0.897.
    """
    read = sorted((level for level in levels if level[2][1] is not None),
                  key=lambda level: abs(level[2][0]))[:3]
    if len(read) < 2:
        raise measure.MeasureError("fewer than two levels with phases: no sensitivities")
    error = np.array([level[2][0] for level in read]) * 1e12
    if np.unique(error).size < error.size:
        raise measure.MeasureError("two levels give the same line delay")
    columns = np.column_stack([[level[1] for level in read], [level[0] for level in read],
                               [level[2][1] for level in read], [level[2][2] for level in read]])
    slope = np.polyfit(error, columns, len(read) - 1)[-2] * 1e12
    # a higher vpb starves the elements, so the line slows
    if slope[0] <= 0 or slope[1] >= 0:
        raise measure.MeasureError("the lock error does not grow with vpb and fall with vctrl")
    return {"vpb": 1 / slope[0], "vctrl": 1 / slope[1], "spacing": slope[2:2 + PHASES],
            "duty": slope[2 + PHASES:]}


def next_vpb(levels, slope):
    """vpb of the next level: Newton with the measured slope from one level, the secant of the
    two nearest the lock from two or more."""
    nearest = sorted(levels, key=lambda level: abs(level[2][0]))
    _, vpb_a, (error_a, *_) = nearest[0]
    if len(nearest) > 1:
        _, vpb_b, (error_b, *_) = nearest[1]
        if error_a != error_b and vpb_a != vpb_b and (error_b - error_a) / (vpb_b - vpb_a) > 0:
            slope = (error_b - error_a) / (vpb_b - vpb_a)
    return vpb_a - error_a / slope


def corrected_lock(levels, slopes, vpb_at, vdd):
    """vctrl, spacing and duty at lock from the level with phases nearest it, corrected to zero
    error with slopes, or None where no level lies within CORRECTABLE."""
    read = [level for level in levels if level[2][1] is not None]
    if not read:
        return None
    level, level_vpb, (error, spacing, duty) = min(read, key=lambda item: abs(item[2][0]))
    if abs(error) > CORRECTABLE:
        return None
    vctrl = vctrl_for_vpb(vpb_at, level_vpb - error / slopes["vpb"], level, vdd)
    if not CONTROL_MARGIN <= vctrl <= vdd - CONTROL_MARGIN:
        raise OutsideLevels(f"no lock in the control range: the lock lies at {vctrl:.3f} V",
                            vctrl)
    return vctrl, spacing - error * slopes["spacing"], duty - error * slopes["duty"]


def single_level_lock(measure_at, vpb_at, reference, vdd):
    """Lock of one die from levels placed by the nominal line's lock in the same band.

    The line sees vctrl only through vpb, so the first level sits where this die's vpb is the
    nominal one at lock, and the level nearest the lock, once within CORRECTABLE, is corrected
    to zero error with the nominal's sensitivities. In the bracket run at tt the sensitivity to
    vpb held within 4% over the dies while that to vctrl went from 0.20 to 0.63 ps/mV with
    their V-to-I, so each die's own bias points carry vpb back to vctrl.

    measure_at(vctrl) gives (error, spacing, duty); vpb_at(vctrl) this die's vpb. Returns
    vctrl, spacing and duty at lock and the levels run as (vctrl, vpb, figures).
    """
    slopes = reference["slopes"]
    low, high = CONTROL_MARGIN, vdd - CONTROL_MARGIN
    levels = []
    target, start = reference["vpb"], reference["vctrl"]
    while True:
        vctrl = vctrl_for_vpb(vpb_at, target, start, vdd)
        if not low <= vctrl <= high:
            # the end of the control range is measured once before the lock is called outside
            end = low if vctrl < low else high
            if any(abs(level[0] - end) < 1e-6 for level in levels):
                raise OutsideLevels(f"no lock in the control range: the line's zero lies at "
                                    f"{vctrl:.3f} V", vctrl)
            vctrl = end
        if levels:
            nearest = min(levels, key=lambda level: abs(level[0] - vctrl))[0]
            vctrl = round(float(np.clip(vctrl, nearest - LARGEST_STEP, nearest + LARGEST_STEP)), 5)
        levels.append((vctrl, vpb_at(vctrl), measure_at(vctrl)))

        lock = corrected_lock(levels, slopes, vpb_at, vdd)
        if lock is not None:
            return (*lock, levels)
        if len(levels) >= MOST_LEVELS:
            raise measure.MeasureError(f"no level of {len(levels)} lies within "
                                       f"{CORRECTABLE * 1e12:.1f} ps of the lock")
        target, start = next_vpb(levels, slopes["vpb"]), levels[-1][0]


def level_start(kept, reference):
    """The kept state a level starts from: the die's own settled level nearest its lock, else the
    nominal line's in the band, else none (a cold start)."""
    own = [state for state in kept if state is not None]
    if own:
        return min(own, key=lambda state: abs(state.error))
    return None if reference is None else reference.get("state")


def settled_level(run_level, vctrl, hold, start, log):
    """run_level(vctrl, hold, start), again in a long hold where a short one did not settle."""
    try:
        return run_level(vctrl, hold, start)
    except Unsettled as unsettled:
        if hold is not SHORT or start is None:
            raise
        log(f"{unsettled}; the level runs again in a long hold")
        return run_level(vctrl, LONG, start)


def seed_run(run, library, seed, cells, band, centre, span, reference=None, curve=None):
    """Lock of one seed (None: no draws) in one band, with its figures there.

    curve holds the die's bias points, shared by its bands; without it the band takes its own.

    With reference, the nominal line's lock in this band, the die takes single levels placed
    and corrected by it. Without, levels from centre - span and centre + span until two bracket
    the lock, then one more where vpb meets the straight line between them, corrected with the
    bracket's own sensitivities. At tt that straight line alone missed the lock by 0.9 to 2.6 ps
    (up to 3.8 mV of vctrl) over the wide brackets from the model's lock and from park.
    """
    name = ("nominal" if seed is None else f"seed{seed:02d}") + f"-band{band}"
    sub = run.child(name)
    if seed is None:
        # With no draws, identical parallel fins run as one instance with a multiplier, as in
        # the nominal benches; the nets, and so the kept states, are the same.
        merge_folder(sub)
    drawer = draws.Drawer(library, seed, cells, merged=MERGED_CELLS)
    curve = BiasCurve(sub, drawer) if curve is None else curve
    first_waves, movements, levels, kept, paths = [], [], [], [], []

    def run_level(vctrl, hold, start):
        index = len(kept) + 1
        hold = COLD if start is None else hold
        deck, nets = transient_deck(drawer, band, vctrl, curve.state(vctrl), run.vdd, hold, start)
        text = simulate(sub, f"level{index}", deck, hold.stop)
        (sub.folder / "mismatch.txt").rename(sub.folder / f"level{index}.txt")
        waves = spicedata.read_wrdata(sub.folder / f"level{index}.txt", WAVES)
        # a level that did not settle is counted but keeps no state
        kept.append(None)
        try:
            error, spacing, duty, moved = analyse(waves, run.vdd, hold)
        except Unsettled as unsettled:
            raise Unsettled(f"{name} level{index} at {vctrl:.5f} V, {hold.name} hold: "
                            f"{unsettled}") from None
        kept[-1] = KeptState(kept_values(text, nets), curve.state(vctrl), error)
        edges = {net: measure.crossings(*waves[net], run.vdd / 2) for net in ("t16", "refd", "fb", "fbr")}
        paths.append((error, path_share(edges, 0.0, hold.stop)))
        if not first_waves:
            first_waves.append((waves, hold))
        return error, spacing, duty, moved

    def measure_at(vctrl):
        # a wide bracket's second level lies far from the first, whose state it starts from
        wide = reference is None and len(levels) < 2 and 2 * span > WIDE_BRACKET
        hold = LONG if wide else SHORT
        error, spacing, duty, moved = settled_level(run_level, vctrl, hold,
                                                    level_start(kept, reference), sub.log)
        if spacing is not None:
            movements.append(moved)
        figures = (error, spacing, duty)
        levels.append((round(vctrl, 5), curve.vpb(vctrl), figures))
        return figures

    def vpb_located(pair, figures):
        lock_vpb, spacing, duty = interpolate((curve.vpb(pair[0]), curve.vpb(pair[1])), figures)
        return vctrl_for_vpb(curve.vpb, lock_vpb, pair[0], run.vdd), spacing, duty

    try:
        if reference is not None:
            vctrl, spacing, duty, _ = single_level_lock(measure_at, curve.vpb, reference, run.vdd)
        else:
            vctrl, spacing, duty = lock_search(measure_at, centre - span, centre + span, run.vdd,
                                               vpb_located)
            own = {"vctrl": vctrl, "vpb": curve.vpb(vctrl), "slopes": sensitivities(levels)}
            lock = corrected_lock(levels, own["slopes"], curve.vpb, run.vdd)
            if lock is None:
                lock = single_level_lock(measure_at, curve.vpb, own, run.vdd)[:3]
            vctrl, spacing, duty = lock
    except OutsideLevels as outside:
        outside.levels, outside.movement = len(kept), max(movements, default=None)
        raise
    if len(kept) > (1 if reference is not None else 3):
        sub.log(f"{name}: {len(kept)} levels to the lock")
    slopes = sensitivities(levels) if sum(level[2][1] is not None for level in levels) > 1 else None
    waves, hold = first_waves[0]
    rise, fall = element_delays(waves, run.vdd, hold)
    return {"vctrl": vctrl, "vpb": curve.vpb(vctrl), "spacing": spacing, "duty": duty,
            "slopes": slopes, "devices": drawer.count(), "rise": rise, "fall": fall,
            "levels": len(kept), "movement": max(movements), "state": level_start(kept, None),
            "path": min(paths, key=lambda pair: abs(pair[0]))[1]}


def element_delays(waves, vdd, hold=COLD):
    """Rising and falling delay of each of the 16 elements in one level's hold."""
    switch = hold.stop
    start = hold.measure_from
    names = TAPS + ["t16"]
    rise, fall = [], []
    for edge, found in (("rise", rise), ("fall", fall)):
        edges = [measure.crossings(*waves[name], vdd / 2, edge) for name in names]
        edges = [times[(times > start) & (times < switch)] for times in edges]
        for before, after in zip(edges[:-1], edges[1:]):
            found.append(float(np.median(measure.edge_delays(before, after, PERIOD))))
    return np.array(rise), np.array(fall)


def errors(result):
    spacing_error = float(np.max(np.abs(result["spacing"] - PERIOD / PHASES)))
    duty_error = float(np.max(np.abs(result["duty"] - 0.5)))
    return spacing_error, duty_error


def die_locks(run, library, seed, cells, first, reference_for=None, bracket_for=None,
              undrawn=None):
    """A die's lock in a band, run once when first asked; OutsideLevels where it has none in
    the control range. first = (band, centre, span, reference) starts the die in that band,
    from the nominal line's lock there where reference holds it. Any other band starts from
    the nominal line's lock in that band where reference_for(band) gives one, else as a bracket
    around bracket_for(first band, its lock vctrl, band) where the first band has a lock, and
    otherwise as a bracket from park with the nominal span. With undrawn, the undrawn die's bias
    curve, the die's bias points are shared by its bands and start from that curve (the nominal
    line takes it as its own)."""
    first_band, centre, span, reference = first
    found = {}
    curve = undrawn
    if undrawn is not None and seed is not None:
        curve = BiasCurve(run.child(f"seed{seed:02d}-bias"), draws.Drawer(library, seed, cells),
                          undrawn)

    def lock(band):
        if band not in found:
            try:
                if band == first_band:
                    found[band] = seed_run(run, library, seed, cells, band, centre, span,
                                           reference, curve)
                else:
                    other = reference_for(band) if reference_for else None
                    if other is not None:
                        found[band] = seed_run(run, library, seed, cells, band, other["vctrl"],
                                               None, other, curve)
                    else:
                        other_centre, other_span = run.vdd / 2, NOMINAL_SPAN
                        if (bracket_for is not None and first_band in found
                                and locked(found[first_band])):
                            other_centre, other_span = bracket_for(
                                first_band, found[first_band]["vctrl"], band)
                        found[band] = seed_run(run, library, seed, cells, band, other_centre,
                                               other_span, None, curve)
            except OutsideLevels as outside:
                run.log(f"{die_name(seed)}: no lock in band {band} in the control range "
                        f"({outside})")
                found[band] = outside
        return found[band]
    return lock


def model_bracket(line_model, vdd):
    """bracket_for(first band, its lock vctrl, band): the centre and span of a bracket around
    the vctrl where line_model's element delay in band equals its delay at the lock in the first
    band, held inside the control range."""
    low, high = CONTROL_MARGIN, min(vdd - CONTROL_MARGIN, line_model["knots"][-1])
    grid = np.linspace(low, high, 2001)

    def bracket_for(first_band, first_lock, band):
        target = model_fit.element_delay(first_band, first_lock, line_model)
        delays = model_fit.element_delay(band, grid, line_model)
        if np.any(np.diff(delays) >= 0):
            raise measure.MeasureError(f"the model's delay in band {band} does not fall as "
                                       "vctrl rises")
        centre = float(np.interp(target, delays[::-1], grid[::-1]))
        return float(np.clip(centre, low + OTHER_SPAN, high - OTHER_SPAN)), OTHER_SPAN
    return bracket_for


def nominal_references(nominal_lock):
    """The nominal line's lock in a band as a start for the dies, run once for all of them, or
    None where it has no lock there or too few levels for sensitivities."""
    guard = threading.Lock()

    def reference_for(band):
        with guard:
            found = nominal_lock(band)
        if not locked(found) or found["slopes"] is None:
            return None
        return found
    return reference_for


def die_name(seed):
    return "nominal" if seed is None else f"seed {seed}"


def locked(found):
    return not isinstance(found, OutsideLevels)


def judge(lock, start, levels):
    """The search's verdict on one die, from its lock in each band that the edge checks ask
    about, with the lock whose phases are kept.

    At a check level the line is late when its lock lies above that level, since a higher
    vctrl gives less delay. Where a band has no lock in the control range, the straight line's
    zero stands for the lock, which puts it on the right side of either level.
    """
    asked = []

    def late(band, pull):
        if pull not in ("slow", "fast"):
            raise measure.MeasureError(f"the edge checks ask for no {pull} pull")
        if band not in asked:
            asked.append(band)
        found = lock(band)
        vctrl = found["vctrl"] if locked(found) else found.estimate
        return vctrl > levels[pull]

    found = line_bench.edge_checks(start, late)
    if found is not None and locked(lock(found[0])):
        band, outside = found
        return {"band": band, "outside_guard": outside, "no_band": False,
                "kept": lock(band), "kept_band": band,
                "locks": {asked_band: lock(asked_band) for asked_band in asked}}
    # No band, or a start outside the guard in a band with no lock, which times out. A die with
    # no band has its lock inside no band's check levels, so it counts outside the guard too.
    # Its phases are kept from the first band asked where it locks, if any.
    kept_band = next((band for band in asked if locked(lock(band))), None)
    return {"band": None, "outside_guard": True, "no_band": True,
            "kept": None if kept_band is None else lock(kept_band), "kept_band": kept_band,
            "locks": {asked_band: lock(asked_band) for asked_band in asked}}


def describe(seed, verdict):
    if verdict["no_band"]:
        text = f"{die_name(seed)}: no band"
    else:
        text = f"{die_name(seed)}: band {verdict['band']}"
        if verdict["outside_guard"]:
            text += ", outside its guard"
    if verdict["kept"] is None:
        return text + ", no lock in any band asked"
    spacing_error, duty_error = errors(verdict["kept"])
    return (text + f", lock at {verdict['kept']['vctrl']:.4f} V in band {verdict['kept_band']}, "
            f"spacing error {spacing_error * 1e12:.3f} ps, duty error {duty_error * 100:.3f}%")


def seeds_of(run, band, centre, cells, seeds=SEEDS, beside=None, bracket_for=None):
    """Nominal line judged by the search from the model's band, then every seed from the band
    the nominal line gets (the model's band where it gets none).

    beside(undrawn), where given, runs next to the nominal line and ends before the seeds start,
    so that no more than WORKERS simulators run at once; it takes the undrawn die's bias curve,
    from which every die's bias points start. bracket_for, where given, centres the nominal
    line's brackets in other bands (die_locks).
    """
    library = netlist_library(run)
    undrawn = BiasCurve(run.child("undrawn"), draws.Drawer(library, None, ()))
    with ThreadPoolExecutor(max_workers=1) as pool:
        other = pool.submit(beside, undrawn) if beside else None
        # the pump is not drawn, so its check levels are the nominal ones
        levels = pull_levels(run.child("nominal"))
        run.log(f"check levels: slow {levels['slow']:.4f} V, fast {levels['fast']:.4f} V")
        nominal_lock = die_locks(run, library, None, cells, (band, centre, NOMINAL_SPAN, None),
                                 bracket_for=bracket_for, undrawn=undrawn)
        nominal = judge(nominal_lock, band, levels)
        run.log(describe(None, nominal))
        beside_result = other.result() if other else None
    start = band if nominal["band"] is None else nominal["band"]
    first = (start, centre, NOMINAL_SPAN, None)
    if locked(nominal_lock(start)):
        reference = nominal_lock(start)
        if reference["slopes"] is None:
            raise measure.MeasureError("the nominal line's lock has fewer than two levels with "
                                       "phases, so no sensitivities for the seeds")
        slopes = reference["slopes"]
        run.log(f"nominal sensitivities at lock in band {start}: "
                f"{slopes['vctrl'] * 1e9:+.3f} ps/mV of vctrl, {slopes['vpb'] * 1e9:+.3f} ps/mV "
                f"of vpb, wrap spacing {slopes['spacing'][-1]:+.3f} ps/ps, "
                f"duty of ph7 {slopes['duty'][-1] * 1e-10:+.4f} %/ps")
        first = (start, reference["vctrl"], None, reference)
    # A die that the edge checks move to another band starts there from the nominal line's lock
    # in that band. From park a bracket took three or four levels a die at tt.
    reference_for = nominal_references(nominal_lock)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        verdicts = list(pool.map(
            lambda seed: judge(die_locks(run, library, seed, cells, first, reference_for,
                                         undrawn=undrawn), start, levels), seeds))
    for seed, verdict in zip(seeds, verdicts):
        run.log(describe(seed, verdict))
    return {"levels": levels, "start": start, "nominal": nominal, "verdicts": verdicts,
            "beside": beside_result}


def start_locks(verdicts, start):
    """Lock vctrl of every die in the start band, where it has one there; the edge checks ask
    about the start band first, so every die has run in it."""
    found = [verdict["locks"][start] for verdict in verdicts]
    return np.array([lock["vctrl"] for lock in found if locked(lock)])


def tally(verdicts):
    """Dies with no band, and dies outside their guard, those with no band among them."""
    return (sum(bool(verdict["no_band"]) for verdict in verdicts),
            sum(bool(verdict["outside_guard"]) for verdict in verdicts))


def lock_spread(locks):
    """Least, greatest and sample sigma of the dies' lock vctrl, where there are enough."""
    locks = np.asarray(locks, dtype=float)
    if not np.all(np.isfinite(locks)):
        raise measure.MeasureError("a lock vctrl that is not a number")
    figures = {"lock_vctrl_dies": locks.size}
    if locks.size:
        figures["lock_vctrl_min_v"] = float(locks.min())
        figures["lock_vctrl_max_v"] = float(locks.max())
    if locks.size > 1:
        figures["lock_vctrl_sigma_mv"] = float(np.std(locks, ddof=1)) * 1e3
    return figures


def level_tally(verdicts):
    """Levels run over every die and band, and the largest last-period movement of a level
    whose phases were read (None where there is none)."""
    total, moved = 0, []
    for verdict in verdicts:
        for found in verdict["locks"].values():
            if locked(found):
                total += found["levels"]
                moved.append(found["movement"])
            else:
                total += found.levels
                if found.movement is not None:
                    moved.append(found.movement)
    return total, max(moved, default=None)


def kept_results(verdicts):
    return [verdict["kept"] for verdict in verdicts if verdict["kept"] is not None]


def worst(results):
    """Worst spacing and duty error over seeds and phases."""
    pairs = [errors(result) for result in results]
    if not pairs:
        raise measure.MeasureError("no seed ran")
    return max(pair[0] for pair in pairs), max(pair[1] for pair in pairs)


def element_source(library):
    """Subcircuit of one element's first-stage source, read from the element's own text, with
    its drain (outb in the element) as a port."""
    cells = draws.subcircuits(library)
    if "dactap_mcbl" not in cells:
        raise draws.DrawError("no subcircuit dactap_mcbl")
    body = cells["dactap_mcbl"][1]
    sources = [text_line.split() for text_line in body if draws.is_device(text_line)]
    sources = [words for words in sources
               if len(words) > 5 and words[1].lower() == "outb" and words[2].lower() == "vpb"]
    if not sources:
        raise measure.MeasureError("dactap_mcbl has no source from vpb to outb")
    resistors = [text_line.split() for text_line in body if text_line[:1] in ("R", "r")]
    lines = [".subckt element_source vpb drain vdd"]
    for words in sources:
        node, bulk = words[3].lower(), words[4].lower()
        degeneration = [resistor for resistor in resistors if len(resistor) >= 4
                        and sorted(end.lower() for end in resistor[1:3]) == sorted([node, "vdd"])]
        if len(degeneration) != 1 or bulk != "vdd":
            raise measure.MeasureError(f"dactap_mcbl: the source {words[0]} is not one device "
                                       "degenerated to vdd")
        lines += [" ".join(degeneration[0]), " ".join([words[0], "drain", *words[2:]])]
    lines.append(".ends element_source")
    return "\n".join(lines) + "\n"


def kept_draws(text, instance, keep):
    """A drawn copy's text with the draws of the devices that keep() refuses taken out."""
    lines = []
    for text_line in text.splitlines():
        if draws.is_device(text_line) and not keep(f"{instance}.{text_line.split()[0]}".lower()):
            text_line = re.sub(r"\s+delvtrand=\S+", "", text_line)
        lines.append(text_line)
    return "\n".join(lines) + "\n"


def die_lines(library, seed, tag, keep=None):
    """Copies and instances of one die's bias and V-to-I, renamed by tag.

    The instances are drawn under the names of the mismatch bench (Xbias, Xvtoi), so a seed's
    draws here are those of the same seed's die there. keep(name) picks the devices that keep
    their draws, by hierarchical name such as xvtoi.npr1.
    """
    drawer = draws.Drawer(library, seed, SPREAD_CELLS)
    body = [drawer.instance("Xbias", ["vdd", f"vbn_{tag}", "vdd", "0"], "dactap_bias"),
            drawer.instance("Xvtoi", ["vctrl", f"vbn_{tag}", f"vpb_{tag}", "vdd", "0"],
                            "dactap_vtoi")]
    renamed = {}
    definitions = []
    for instance, (copy, text, _) in drawer.copies.items():
        if keep is not None:
            text = kept_draws(text, instance, keep)
        renamed[copy] = f"{copy}_{tag}"
        definitions.append(re.sub(rf"\b{copy}\b", renamed[copy], text))
    lines = []
    for text_line in body:
        name, *nodes, cell = text_line.split()
        lines.append(" ".join([f"{name}_{tag}", *nodes, renamed.get(cell, cell)]))
    return "".join(definitions), lines


def spread_deck(library, seeds, points, start_state, keep=None):
    """Undrawn die and every seed's die side by side, the element current of each at every
    vctrl point, in one run. start_state holds the undrawn die's node voltages at the first
    point (bias_point's names)."""
    tags = [("nominal", None)] + [(f"s{seed:02d}", seed) for seed in seeds]
    definitions, body, nodesets = [], [], []
    for tag, seed in tags:
        text, lines = die_lines(library, seed, tag, keep)
        definitions.append(text)
        body += lines
        body += [f"Xsrc_{tag} vpb_{tag} drain_{tag} vdd element_source",
                 f"Vd_{tag} drain_{tag} 0 {{vdd/2}}"]
        for node, value in sorted(start_state.items()):
            instance, dot, inner = node.partition(".")
            name = f"{instance}_{tag}.{inner}" if dot else f"{node}_{tag}"
            nodesets.append(f".nodeset v({name})={value:.6f}")
    # Every die starts from the undrawn die's solution. From all nodes at zero, the gmin
    # stepping of 25 dies at once met a passing singular matrix in some decks.
    lines = ["dactap element current spread", runs.DECK_HEAD, *definitions,
             element_source(library), "Vdd vdd 0 {vdd}", f"Vc vctrl 0 {points[0]:.5f}", *body,
             *nodesets, ".control"]
    # The stop lies half a step past the last point, so that rounding can neither add nor drop
    # one.
    step = (points[-1] - points[0]) / (len(points) - 1)
    lines += [f"dc vc {points[0]:.6f} {points[-1] + step / 2:.6f} {step:.6f}",
              "let swept = v(vctrl)"]
    for index in range(len(points)):
        lines += [f"let vctrl_{index} = swept[{index}]", f'echo "vctrl_{index} = $&vctrl_{index}"']
    for tag, _ in tags:
        for index in range(len(points)):
            lines += [f"let c{index}_{tag} = i(vd_{tag})[{index}]",
                      f'echo "current_{index}_{tag} = $&c{index}_{tag}"']
    lines += ["let points = length(swept)", 'echo "points = $&points"', ".endc", ".end"]
    return "\n".join(lines) + "\n", [tag for tag, _ in tags]


def element_currents(run, library, seeds, name, keep=None, undrawn=None):
    """Element current of the undrawn die and of every seed's die at each vctrl point (A), the
    dies started from undrawn's bias point at the first point (a curve of its own if None)."""
    points = line.grid(run.vdd)
    if undrawn is None:
        undrawn = BiasCurve(run, draws.Drawer(library, None, ()))
    start_state = undrawn.state(points[0])
    deck, tags = spread_deck(library, seeds, points, start_state, keep)
    text = simulate(run, name, deck, None)
    names = [f"current_{index}_{tag}" for index in range(len(points)) for tag in tags]
    names += [f"vctrl_{index}" for index in range(len(points))] + ["points"]
    printed = spicedata.read_figures(text, names)
    swept = np.array([printed[f"vctrl_{index}"] for index in range(len(points))])
    if printed["points"] != len(points) or np.max(np.abs(swept - points)) > 1e-6:
        raise spicedata.SpiceDataError(f"{name}: the sweep did not run at the grid's points")
    table = np.array([[printed[f"current_{index}_{tag}"] for index in range(len(points))]
                      for tag in tags])
    return points, table[0], table[1:]


def current_spread(currents, nominal):
    """Sample standard deviation over dies of each point's current against the undrawn one."""
    currents = np.asarray(currents, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if currents.ndim != 2 or currents.shape[0] < 2 or currents.shape[1] != nominal.size:
        raise measure.MeasureError("the spread needs two or more dies at every point")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(nominal))):
        raise measure.MeasureError("a current that is not a number")
    if np.any(currents <= 0) or np.any(nominal <= 0):
        raise measure.MeasureError("an element current that does not flow into the drain")
    return np.std(currents / nominal - 1, axis=0, ddof=1)


def spread_figures(points, nominal, currents):
    spread = current_spread(currents, nominal)
    figures = {"current_spread_pct": float(spread.max()) * 100}
    for index, vctrl in enumerate(points):
        figures[f"current_{index}_vctrl_v"] = float(vctrl)
        figures[f"current_{index}_ua"] = float(nominal[index]) * 1e6
        figures[f"current_spread_{index}_pct"] = float(spread[index]) * 100
    return figures, spread


def stems(library):
    """Device groups of bias and V-to-I by name with the unit number taken off (xvtoi.npr)."""
    cells = draws.subcircuits(library)
    found = []
    for cell in SPREAD_CELLS:
        for text_line in cells[cell][1]:
            if draws.is_device(text_line):
                stem = f"{SPREAD_INSTANCES[cell]}.{re.sub(r'[0-9]+$', '', text_line.split()[0])}"
                if stem.lower() not in found:
                    found.append(stem.lower())
    return found


def spread_groups(library, names):
    """A keep() for each group of devices in bias and V-to-I, by hierarchical name.

    A group is a whole instance (xvtoi), a device stem with its units (xvtoi.npr takes npr1 to
    npr25 but not npra1), or a prefix ending in * (xvtoi.np*); "stems" gives every stem.
    """
    if names == ["stems"]:
        names = stems(library)
    groups = {}
    for group in names:
        group = group.lower()
        match = re.fullmatch(r"(xbias|xvtoi)(?:\.([a-z][a-z0-9_]*)(\*?))?", group)
        if not match:
            raise measure.MeasureError(f"no device group {group}: give xbias or xvtoi, "
                                       "optionally with a device stem (xvtoi.npr) or prefix "
                                       "(xvtoi.np*)")
        if match.group(2) is None:
            groups[group] = lambda name, group=group: name.startswith(group + ".")
        elif match.group(3):
            groups[group] = lambda name, head=group[:-1]: name.startswith(head)
        else:
            groups[group] = lambda name, group=group: re.sub(r"[0-9]+$", "", name) == group
    return groups


def spread(run, seeds=SPREAD_SEEDS, group_names=(), undrawn=None):
    """The element current's spread over the dies, then that of each device group alone; the
    dies start from undrawn, the undrawn die's bias curve, or from a curve of their own."""
    library = netlist_library(run)
    run.log(f"element current over {len(seeds)} dies, bias and V-to-I drawn at "
            f"{draws.SIGMA * 1e3:.0f} mV sigma")
    if undrawn is None:
        undrawn = BiasCurve(run, draws.Drawer(library, None, ()))
    points, nominal, currents = element_currents(run, library, seeds, "spread", None, undrawn)
    figures, whole = spread_figures(points, nominal, currents)
    groups = spread_groups(library, list(group_names)) if group_names else {}
    worst_point = int(np.argmax(whole))

    def group_spread(item):
        name, keep = item
        run.log(f"group {name} drawn alone")
        tag = re.sub(r"[^a-z0-9]+", "_", name).strip("_")
        _, group_nominal, group_currents = element_currents(run, library, seeds,
                                                           f"spread_{tag}", keep, undrawn)
        return tag, current_spread(group_currents, group_nominal)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for tag, alone in pool.map(group_spread, groups.items()):
            figures[f"group_{tag}_spread_pct"] = float(alone.max()) * 100
            # share of the whole die's variance at the point where the whole spread is worst
            share = (alone[worst_point] / whole[worst_point]) ** 2
            figures[f"group_{tag}_share_pct"] = float(share) * 100
    return figures


def print_steppings():
    """How many operating points took a stepping, and the hazards that any of them passed."""
    for hazard in STEPPINGS.hazards:
        runs.log("mismatch", f"stepping hazard: {hazard}")
    for name, value in STEPPINGS.figures().items():
        print(f"{name} = {value}")


def merge_folder(run):
    """Each group of identical parallel fins in a run folder's cells and parents as one
    instance with a multiplier, as in the nominal benches."""
    for include in ("cells.spice", "parents.spice"):
        path = run.folder / include
        path.write_text(parallel.merge(path.read_text()))


def pull_levels(run):
    """The pulls' open levels on the nominal netlist with its identical parallel fins merged,
    as in the line bench: the same circuit, whose unmerged pump found no operating point at ff
    (CI run on a clean clone of 8f2cb6d)."""
    merge_folder(run)
    return line_bench.pull_levels(run)


def own_locks(run, dies, slopes, levels):
    """Each die at its own lock: the detector and pump drawn for the die balance at its pins at
    the lock's band, pump code and vctrl (balance bench's deck), which moves the lock error
    t16 - refd to that balance less the die's path share; spacing and duty follow with the die's
    sensitivities, or the nominal line's where the die has too few levels for its own.

    dies holds (seed, kept lock, band); seed None is the nominal die. levels holds the park and
    slow levels that set the pump code's table.
    """
    tables = balance.code_tables((runs.ROOT / "rtl" / "dactap_ctrl.sv").read_text())

    def one(die):
        seed, found, band = die
        code = balance.lock_code(tables, band, found["vctrl"], levels)
        point = balance.Point(code, band, found["vctrl"], found["vpb"], PERIOD)
        folder = balance.die_run(run, seed, "balance-")
        at_pins, _ = balance.run_point(folder, balance.AT_PINS, point, False)
        error = at_pins - found["path"]
        if abs(error) > OWN_LOCK_RANGE:
            raise measure.MeasureError(f"{die_name(seed)}: its own lock lies {error * 1e12:+.2f} ps "
                                       f"from zero error, past the {OWN_LOCK_RANGE * 1e12:.0f} ps "
                                       "that the sensitivities correct")
        own = found["slopes"] or slopes
        return {"vctrl": found["vctrl"], "error": error, "at_pins": at_pins,
                "path": found["path"], "code": point.code,
                "spacing": found["spacing"] + error * own["spacing"],
                "duty": found["duty"] + error * own["duty"]}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, dies))


def mismatch(run, corner, seeds=SEEDS):
    band, centre = model_lock(run, corner)
    run.log(f"model lock at 2.4 GHz: band {band}, vctrl {centre:.4f} V; "
            f"seeds {', '.join(str(seed) for seed in seeds)}, "
            f"delvtrand sigma {draws.SIGMA * 1e3:.0f} mV")
    model_params = modelset.read_params(runs.ROOT / "model" / "params" / f"{corner}.sv")
    line_model = model_params["line"]
    found = seeds_of(run, band, centre, DRAWN, seeds,
                     beside=lambda undrawn: spread(run.child("spread"), undrawn=undrawn),
                     bracket_for=model_bracket(line_model, run.vdd))
    current_figures = found["beside"]
    nominal, verdicts, start = found["nominal"], found["verdicts"], found["start"]
    zero_kept = kept_results(verdicts)

    # every die at its own lock, the detector's and pump's balance there
    reference = nominal["kept"] if nominal["kept"] is not None else None
    if reference is None or reference["slopes"] is None:
        raise measure.MeasureError("the nominal line has no lock with sensitivities, so the dies "
                                   "cannot be moved to their own locks")
    dies = [(seed, verdict["kept"], verdict["kept_band"])
            for seed, verdict in zip((None,) + tuple(seeds), [nominal, *verdicts])
            if verdict["kept"] is not None]
    owned = dict(zip([die[0] for die in dies],
                     own_locks(run, dies, reference["slopes"], model_params)))
    kept = [owned[seed] for seed, verdict in zip(seeds, verdicts) if verdict["kept"] is not None]

    # keep each seed's phases at its own lock beside the run for the datasheet's plots
    (run.folder / "seeds.json").write_text(json.dumps(
        {str(0 if seed is None else seed): {"vctrl": found["vctrl"], "error": found["error"],
                                            "spacing": list(found["spacing"]),
                                            "duty": list(found["duty"])}
         for seed, found in owned.items()}))

    # the search's verdicts
    if nominal["band"] is not None:
        print(f"band = {nominal['band']}")
    print(f"start_band = {start}")
    print(f"nominal_no_band = {int(nominal['no_band'])}")
    print(f"nominal_outside_guard = {int(nominal['outside_guard'])}")
    print(f"sigma_mv = {draws.SIGMA * 1e3:.1f}")
    print(f"seeds = {len(verdicts)}")
    no_band, outside_guard = tally(verdicts)
    print(f"seeds_no_band = {no_band}")
    print(f"seeds_outside_guard = {outside_guard}")
    levels_total, residual = level_tally([nominal, *verdicts])
    print(f"levels_total = {levels_total}")
    if residual is not None:
        print(f"residual_movement_ps = {residual * 1e12:.4f}")
    print_steppings()

    # spread of the lock and of the element current
    print(f"lock_vctrl_band = {start}")
    for name, value in {**lock_spread(start_locks(verdicts, start)), **current_figures}.items():
        print(f"{name} = {value:.6g}")

    # phases at each die's own lock
    for seed, found in owned.items():
        name = "nominal" if seed is None else f"seed{seed:02d}"
        spacing_error, duty_error = errors(found)
        print(f"{name}_vctrl_v = {found['vctrl']:.4f}")
        print(f"{name}_lock_error_ps = {found['error'] * 1e12:.3f}")
        print(f"{name}_wrap_ps = {found['spacing'][-1] * 1e12:.3f}")
        print(f"{name}_spacing_error_ps = {spacing_error * 1e12:.3f}")
        print(f"{name}_duty_error_pct = {duty_error * 100:.3f}")
    for seed, verdict in zip(seeds, verdicts):
        if verdict["band"] is not None:
            print(f"seed{seed:02d}_band = {verdict['band']}")
        print(f"seed{seed:02d}_outside_guard = {int(verdict['outside_guard'])}")
        print(f"seed{seed:02d}_no_band = {int(verdict['no_band'])}")
    if not kept:
        run.log("no die locks in a band the search asked about: no spacing or duty")
        return
    for k in range(PHASES):
        print(f"worst_spacing_{k}_ps = "
              f"{max(abs(r['spacing'][k] - PERIOD / PHASES) for r in kept) * 1e12:.3f}")
        print(f"worst_duty_{k}_pct = {max(abs(r['duty'][k] - 0.5) for r in kept) * 100:.3f}")
    print(f"lock_error_worst_ps = {balance.worst(r['error'] for r in kept) * 1e12:.3f}")
    zero_spacing, zero_duty = worst(zero_kept)
    print(f"spacing_error_zero_error_ps = {zero_spacing * 1e12:.3f}")
    print(f"duty_error_zero_error_pct = {zero_duty * 100:.3f}")
    spacing_error, duty_error = worst(kept)
    print(f"spacing_error_ps = {spacing_error * 1e12:.3f}")
    print(f"duty_error_pct = {duty_error * 100:.3f}")


def element_sigma(run, corner, seeds):
    """Spread of one element's rising and falling delays with only the elements drawn (R6)."""
    band, centre = model_lock(run, corner)
    results = kept_results(seeds_of(run, band, centre, ("dactap_mcbl",), seeds)["verdicts"])
    if not results:
        raise measure.MeasureError("no die locks in a band the search asked about")
    rise = np.concatenate([result["rise"] for result in results])
    fall = np.concatenate([result["fall"] for result in results])
    print(f"elements = {rise.size}")
    print(f"rise_sigma_ps = {np.std(rise, ddof=1) * 1e12:.3f}")
    print(f"fall_sigma_ps = {np.std(fall, ddof=1) * 1e12:.3f}")
    print(f"rise_fall_sigma_ps = {np.std(rise - fall, ddof=1) * 1e12:.3f}")
    print(f"rise_fall_mean_ps = {np.mean(rise - fall) * 1e12:.3f}")
    print_steppings()


def classes(run, corner, seeds, names=None):
    """One device class randomised at a time, the others left without draws."""
    band, centre = model_lock(run, corner)
    unknown = set(names or ()) - set(CLASSES)
    if unknown:
        raise measure.MeasureError("no device class " + ", ".join(sorted(unknown)))
    for name, cells in CLASSES.items():
        if names and name not in names:
            continue
        results = kept_results(seeds_of(run, band, centre, cells, seeds)["verdicts"])
        spacing_error, duty_error = worst(results)
        print(f"{name}_spacing_error_ps = {spacing_error * 1e12:.3f}")
        print(f"{name}_duty_error_pct = {duty_error * 100:.3f}")
    print_steppings()
