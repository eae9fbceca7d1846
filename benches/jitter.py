"""Jitter bench: estimated random jitter from charge kicks and .noise."""

import json
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import draws
import fitdecks
import icarus
import measure
import model_bench
import modelset
import runs
import spicedata

FREQUENCY = modelset.FREQUENCY
PERIOD = 1 / FREQUENCY
ELEMENTS = modelset.ELEMENTS
BAND_LOW, BAND_HIGH = 10e3, 1e9

# The line's identical parallel fins run as one instance with m, whose noise ngspice scales by
# m as it would sum the instances'. The receiver and V-to-I keep every instance.
MERGED_CELLS = ("dactap_mcbl", "dactap_phgen", "dactap_tapbuf")

# kick transient
SETTLE_CYCLES = 6
TIMING_CYCLES = 3
# 0.1 fC moves the ramp of out by about 15 mV. Kicks of 0.05 fC at tt moved the edges by half
# as much within 5% on the element's nodes and within 15% on the receiver's steepest points.
KICK_CHARGE = 0.1e-15
KICK_RISE = 0.2e-12
KICK_FLAT = 0.6e-12
# Largest time step of the kick run. At ff, with the doubled line and the wider receiver, 2 ps
# stopped on "timestep too small" at ck with trap, with xmu = 0.45 and with gear alike; 1 ps
# runs through.
KICK_STEP = 1e-12
# Kicks run in groups of three after one clean cycle. Every cycle of a group carries the corners
# of all its kicks as time-step breakpoints, so the clean cycle takes the same steps as each
# kicked one; without them the shifted step grid moved the edge by up to 90 fs where the kick
# itself moved it by nothing. At tt the clean cycles of different groups spread over 180 fs, while
# kicks that move nothing read under 30 fs against their own group's clean cycle.
GROUP_KICKS = 3
ELEMENT_NODES = ("outb", "out")
RECEIVER_NODES = ("ckb", "ckbuf", "lin_b", "lin")
WAVES = ["ck", "lin", "t1", "t3", "e2outb", "t2", "ckb", "ckbuf", "lin_b", "vpb"]

# vpb steps on elements 1 to 3 of the kick run, all three at once and each alone
VPB_KICKS = {"vpb_all": (1, 2, 3), "vpb_1": (1,), "vpb_2": (2,), "vpb_3": (3,)}
VPB_STEP = 4e-3
VPB_RAMP = 10e-12
VPB_FLAT = PERIOD / 2 - VPB_RAMP
# The common step and the sum of the single ones must agree this closely, or vpb does not act
# on the line as one linear node.
VPB_SUM_TOLERANCE = 0.2

# noise decks
NOISE_POINTS_PER_DECADE = 5
NOISE_START, NOISE_STOP = 1e3, 1e9
# vpb is read to 20 GHz, so that its images up to four clock frequencies fold into the band
VPB_NOISE_STOP = 2e10
VPB_IMAGES = 4


def model_lock(run, corner):
    """Band, pump code and lock vctrl that the model's search gives at 2.4 GHz."""
    path = runs.ROOT / "model" / "params" / f"{corner}.sv"
    params = modelset.read_params(path)
    folder = run.folder / "model"
    binary = icarus.compile_top(folder, path, model_bench.TOP, "lock")
    values = icarus.run(binary, folder, [f"period={PERIOD * 1e12:.4f}",
                                         f"cycles={model_bench.LOCK_LIMIT}"], "lock_2g4")
    if not values.get("locked"):
        raise measure.MeasureError("the model does not lock at 2.4 GHz with the committed set")
    return int(values["band"]), int(values["icp"]), float(values["vctrl"]), params


def probe_cells(run):
    """Copies of the element and the receiver with their inner nodes brought out as ports."""
    library = draws.subcircuits((run.folder / "cells.spice").read_text())
    copies = []
    for cell, nodes in (("dactap_mcbl", ["outb"]), ("dactap_inbuf", ["ckb", "ckbuf", "lin_b"])):
        if cell not in library:
            raise spicedata.SpiceDataError(f"the netlist lacks {cell}")
        ports, body = library[cell]
        copies += [f".subckt {cell}_probe {' '.join(ports + nodes)}", *body,
                   f".ends {cell}_probe"]
    (run.folder / "probe.spice").write_text("\n".join(copies) + "\n")


# kicked nets of the deck by node name
KICKED = {"outb": "e2outb", "out": "t2", "ckb": "ckb", "ckbuf": "ckbuf", "lin_b": "lin_b",
          "lin": "lin"}
CLOCK_CROSSING = 60e-12


def kick_cycles(count):
    """(kicked cycle, clean cycle) of each kick: the clean cycle leads its group of kicks."""
    schedule = []
    for index in range(count):
        group, place = divmod(index, GROUP_KICKS)
        clean = SETTLE_CYCLES + group * (GROUP_KICKS + 1)
        schedule.append((clean + 1 + place, clean))
    return schedule


def cycles_needed(count):
    """Cycles of a kick run: the last kicked cycle and one after it."""
    return (kick_cycles(count)[-1][0] if count else SETTLE_CYCLES) + 2


def kick_shape(node):
    """Ramp and flat time of a kick's trapezoid, a vpb step or a charge pulse."""
    return (VPB_RAMP, VPB_FLAT) if node in VPB_KICKS else (KICK_RISE, KICK_FLAT)


def corners(start, ramp, flat):
    return (start, start + ramp, start + ramp + flat, start + 2 * ramp + flat)


def pwl(points):
    return " ".join(f"{time:.9e} {value:.6e}" for time, value in [(0.0, 0.0), *points])


def kick_waves(kicks, charge, step):
    """PWL text of every kicked source by name, and of a silent marker source.

    A charge kick drives the current source Ik<node>, a vpb kick the series sources Vq<element>
    of its elements. The marker repeats the corners of every kick of a group in each cycle of
    that group, clean cycle included, with no current.
    """
    pulses, marks = {}, []
    for (node, offset), (cycle, clean) in zip(kicks, kick_cycles(len(kicks))):
        ramp, flat = kick_shape(node)
        if node in VPB_KICKS:
            names, height = [f"vq{element}" for element in VPB_KICKS[node]], step
        elif node in KICKED:
            names, height = [f"ik{node}"], charge / (ramp + flat)
        else:
            raise measure.MeasureError(f"no kicked net {node}")
        edges = corners(CLOCK_CROSSING + cycle * PERIOD + offset, ramp, flat)
        for name in names:
            pulses.setdefault(name, []).append(
                [(time, height if 0 < index < 3 else 0.0) for index, time in enumerate(edges)])
        for group_cycle in range(clean, clean + GROUP_KICKS + 1):
            marks += corners(CLOCK_CROSSING + group_cycle * PERIOD + offset, ramp, flat)
    waves = {}
    for name, shapes in pulses.items():
        shapes.sort()
        if any(later[0][0] < earlier[-1][0] + 1e-15 for earlier, later in zip(shapes, shapes[1:])):
            raise measure.MeasureError(f"kicks on {name} overlap")
        waves[name] = pwl([point for shape in shapes for point in shape])
    # two corners within a femtosecond are one breakpoint
    kept = []
    for time in sorted(marks):
        if not kept or time - kept[-1] > 1e-15:
            kept.append(time)
    return waves, pwl([(time, 0.0) for time in kept])


def kick_deck(band, vctrl, state, kicks, charge, vdd, cycles=None, step=VPB_STEP):
    cycles = cycles_needed(len(kicks)) if cycles is None else cycles
    stop = CLOCK_CROSSING + cycles * PERIOD
    waves, marker = kick_waves(kicks, charge, step)
    lines = ["dactap jitter kicks", runs.DECK_HEAD, ".include probe.spice",
             "Vdd vdd 0 {vdd}",
             f"Vck ckr 0 pulse(0 {{vdd}} 50p 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})",
             "Rck ckr ck 50",
             f"Vc vctrl 0 {vctrl:.6f}"]
    lines += [f"Vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(3)]
    lines += ["Xbias vdd vbn vdd 0 dactap_bias",
              "Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi",
              "Xin ck vdd vdd lin refx vdd 0 ckb ckbuf lin_b dactap_inbuf_probe",
              "Xdl lin t0 vpb b0 b1 b2 vdd 0 dactap_mcbl",
              "Xe1 t0 t1 vq1 b0 b1 b2 vdd 0 dactap_mcbl",
              "Xe2 t1 t2 vq2 b0 b1 b2 vdd 0 e2outb dactap_mcbl_probe",
              "Xe3 t2 t3 vq3 b0 b1 b2 vdd 0 dactap_mcbl",
              "Xe4 t3 t4 vpb b0 b1 b2 vdd 0 dactap_mcbl",
              "Xga t2 t4 pa vdd 0 dactap_phgen",
              "Xgb t4 t2 pb vdd 0 dactap_phgen"]

    # step vpb of elements 1 to 3 through series sources
    for element in (1, 2, 3):
        name = f"vq{element}"
        lines.append(f"Vq{element} {name} vpb " + (f"pwl({waves[name]})" if name in waves else "0"))

    # charge kicks and the silent breakpoint marker
    for node, net in KICKED.items():
        if f"ik{node}" in waves:
            lines.append(f"Ik{node} 0 {net} pwl({waves[f'ik{node}']})")
    if kicks:
        lines += [f"Imark 0 mark pwl({marker})", "Rmark mark 0 1k"]

    lines += [f".ic v(vdd)={vdd:.4f}"]
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(state.items())]
    lines += [f".ic v({node})={vdd:.4f}"
              for node in ("xdl.outb", "xe1.outb", "e2outb", "xe3.outb", "xe4.outb")]
    lines += [".control",
              f"tran 1p {stop:.5e} 0 {KICK_STEP:.0e} uic",
              "wrdata kicks.txt " + " ".join(f"v({name})" for name in WAVES),
              "let reached = time[length(time)-1]",
              'echo "reached = $&reached"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


BIAS_NODES = r"(?:xbias|xvtoi)\.\S+|vbn|vpb"


def bias_deck(vctrl):
    # A 10 Tohm shunt on every node keeps gmin stepping from a singular matrix at the V-to-I's
    # tap node, which it met at tt 10 mV above the lock point; it leaks under 0.1 pA.
    lines = ["dactap jitter bias point", runs.DECK_HEAD, ".options rshunt=1e13",
             "Vdd vdd 0 {vdd}", f"Vc vctrl 0 {vctrl:.6f}",
             "Xbias vdd vbn vdd 0 dactap_bias",
             "Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi",
             ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_point(run, vctrl, name="bias"):
    text = run.simulate(name, bias_deck(vctrl), None)
    return spicedata.read_node_voltages(text, BIAS_NODES, ("vbn", "vpb"))


def cycle_delays(clock, tap, cycles):
    """Delay from the clock crossing of each cycle to the first tap edge after it."""
    if clock.size < cycles:
        raise measure.MeasureError(f"{clock.size} clock edges, expected {cycles}")
    delays = []
    for start in clock[:cycles]:
        later = tap[tap > start]
        if later.size == 0 or later[0] - start > PERIOD:
            raise measure.MeasureError(f"no tap edge in the cycle from {start:.4e} s")
        delays.append(later[0] - start)
    return np.array(delays)


def sensitivities(delays, sizes):
    """Edge shift per unit of each kick against its group's clean cycle, and the clean cycles'
    spread. sizes holds each kick's charge or vpb step."""
    sizes = np.asarray(sizes, dtype=float)
    if sizes.size == 0 or np.any(sizes == 0) or not np.all(np.isfinite(sizes)):
        raise measure.MeasureError("every kick needs a size")
    schedule = kick_cycles(sizes.size)
    if len(delays) <= schedule[-1][0]:
        raise measure.MeasureError(f"{len(delays)} cycles for {sizes.size} kicks")
    delays = np.asarray(delays, dtype=float)
    kicked = delays[[cycle for cycle, _ in schedule]]
    clean = delays[[cycle for _, cycle in schedule]]
    references = delays[sorted({cycle for _, cycle in schedule})]
    return (kicked - clean) / sizes, float(references.max() - references.min())


def node_voltages(waves, names, clock, offsets):
    """Voltages of the named waves at each offset after the clock crossing of the last cycle
    before the first kick, which is settled and clean."""
    start = clock[SETTLE_CYCLES - 1]
    return {name: np.interp(start + np.asarray(offsets), *waves[name]) for name in names}


def hold_lines(nodes):
    """An ideal hold on each node through a 0 V sense source, read by a 1 ohm CCVS."""
    lines = []
    for node in nodes:
        lines += [f"Vh{node} h{node} 0 dc 0", f"Vs{node} h{node} {node} 0",
                  f"Hs{node} s{node} 0 Vs{node} 1"]
    return lines


def noise_deck(title, body, held, source, points, prefix, probes=True):
    """One .noise run for each (node, values) point: the held sources set, that node read.

    ngspice opens two plots for every noise run, the spectrum first, so the spectrum of the
    n-th run is plot noise(2n-1).
    """
    lines = [f"dactap jitter {title}", runs.DECK_HEAD, ".include probe.spice" if probes else "",
             # KLU breaks .noise, so the deck asks for the direct solver of Sparse 1.3
             ".options sparse", *body, *hold_lines(held), ".control"]
    counts = {}
    for count, (node, values) in enumerate(points, 1):
        index = counts.get(node, 0)
        counts[node] = index + 1
        lines += [f"alter @{name}[dc] = {value:.6f}" for name, value in values.items()]
        lines += [f"noise v(s{node}) {source} dec {NOISE_POINTS_PER_DECADE} "
                  f"{NOISE_START:.0e} {NOISE_STOP:.0e}",
                  f"setplot noise{2 * count - 1}",
                  f"wrdata {prefix}_{node}_{index:03d}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectra(folder, prefix, counts):
    """{node: (frequency, [density of each point])} in A^2/Hz or V^2/Hz."""
    spectra = {}
    for node, count in counts.items():
        rows = []
        frequency = None
        for index in range(count):
            waves = spicedata.read_wrdata(folder / f"{prefix}_{node}_{index:03d}.txt", ["noise"])
            frequency, value = waves["noise"]
            rows.append(value ** 2)
        spectra[node] = (frequency, np.array(rows))
    return spectra


def white_and_flicker(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """W and K of density = W + K / f, a least-squares fit of the relative error on [low, high]."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("fewer than three noise points in the band")
    if not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise measure.MeasureError("noise density not positive and finite")
    f, s = frequency[inside], density[inside]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def integral(values, points):
    values, points = np.asarray(values, dtype=float), np.asarray(points, dtype=float)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def checked_curve(tau, gamma, density):
    tau, gamma, density = (np.asarray(item, dtype=float) for item in (tau, gamma, density))
    if not tau.shape == gamma.shape == density.shape or tau.size < 2:
        raise measure.MeasureError("sensitivity and noise need matching points, two or more")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(density))):
        raise measure.MeasureError("sensitivity or noise holds NaN or infinity")
    if np.any(density < 0):
        raise measure.MeasureError("negative noise density")
    order = np.argsort(tau)
    if np.any(np.diff(tau[order]) <= 0):
        raise measure.MeasureError("two kicks at one time")
    return tau[order], gamma[order], density[order]


def white_variance(tau, gamma, white):
    """Variance of one edge from white current noise of one-sided density W(tau) at a node.

    A current of two-sided density W/2 gives sigma^2 = (1/2) integral Gamma^2 W dtau.
    """
    tau, gamma, white = checked_curve(tau, gamma, white)
    return 0.5 * integral(gamma ** 2 * white, tau)


def flicker_gain(tau, gamma, flicker):
    """integral Gamma sqrt(K) dtau: the edge's shift per unit of a 1/f process of density 1/f.

    Flicker moves slowly against a cycle, so its modulated current adds coherently over the
    cycle, weighted by Gamma; the edge's one-sided density is then gain^2 / f.
    """
    tau, gamma, flicker = checked_curve(tau, gamma, flicker)
    return integral(gamma * np.sqrt(flicker), tau)


def grid(points=401):
    return np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), points)


def high_pass(frequency, bandwidth):
    frequency = np.asarray(frequency, dtype=float)
    return frequency ** 2 / (frequency ** 2 + bandwidth ** 2)


def low_pass(frequency, bandwidth):
    frequency = np.asarray(frequency, dtype=float)
    return bandwidth ** 2 / (frequency ** 2 + bandwidth ** 2)


def sampled_white(variance, frequency):
    """One-sided density of a white edge jitter of this variance, sampled once a period: it
    spreads evenly up to half the clock frequency."""
    return np.full_like(np.asarray(frequency, dtype=float), variance / (FREQUENCY / 2))


def rms(frequency, density):
    """Root of the integral of a one-sided density over the frequency grid."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasureError("density and frequency grid differ")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise measure.MeasureError("jitter density not positive and finite")
    return math.sqrt(integral(density, frequency))


def on_grid(frequency, spectrum, density):
    """A .noise spectrum moved onto the frequency grid, log-log."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency[0] > spectrum.min() * 1.001 or frequency[-1] < spectrum.max() * 0.999:
        raise measure.MeasureError("the noise spectrum does not span the band")
    if np.any(density <= 0):
        raise measure.MeasureError("noise density not positive")
    return np.exp(np.interp(np.log(spectrum), np.log(frequency), np.log(density)))


def line_transfer(frequency, elements, delay):
    """Power transfer of a common node to an edge that crosses elements of this delay one after
    another, against a static shift of the node: |sum of exp(-j 2 pi f k d)|^2 / N^2."""
    phase = np.pi * np.asarray(frequency, dtype=float) * delay
    if elements < 1 or delay <= 0 or np.any(phase >= np.pi) or np.any(phase < 0):
        raise measure.MeasureError("line transfer needs elements, a delay and 0 <= f d < 1")
    ratio = np.ones_like(phase)
    moving = phase > 0
    ratio[moving] = np.sin(elements * phase[moving]) / (elements * np.sin(phase[moving]))
    return ratio ** 2


def folded_density(frequency, density, band, elements, delay, images=VPB_IMAGES):
    """One-sided density on the band's grid of a common node as the sampled edges see it: the
    node's density weighted by line_transfer, with its images up to images clock frequencies
    away folded in, since each edge samples the node once a period."""
    band = np.asarray(band, dtype=float)
    total = np.zeros(band.size)
    for image in range(-images, images + 1):
        shifted = np.abs(band + image * FREQUENCY)
        total += (on_grid(frequency, shifted, density)
                  * line_transfer(shifted, elements, delay))
    return total


def vpb_sensitivity(kicks, slope, vpb_per_vctrl):
    """Delay of one element per volt on vpb from the common step on elements 1 to 3, the ratio
    of that step to the sum of the single ones, and the ratio of the element's figure from the
    step to that from Kdl over dvpb/dvctrl."""
    missing = [node for node in VPB_KICKS if node not in kicks]
    if missing:
        raise measure.MeasureError("no vpb step on " + ", ".join(missing))
    common = kicks["vpb_all"]
    singles = sum(kicks[node] for node in VPB_KICKS if node != "vpb_all")
    if common <= 0 or singles <= 0:
        raise measure.MeasureError("a vpb step up does not slow the line")
    if vpb_per_vctrl == 0:
        raise measure.MeasureError("vpb does not follow vctrl")
    element = common / len(VPB_KICKS["vpb_all"])
    from_kdl = slope / ELEMENTS / vpb_per_vctrl
    return element, common / singles, element / from_kdl


def pump_density(current_density, duty, current):
    """The pump's noise as a timing error at the detector, one-sided, s^2/Hz.

    Both currents are on for duty x T each cycle, so a white current of one-sided density S
    leaves a charge of variance (S/2) duty T, which is an error of that over Icp^2 in each
    cycle, spread evenly up to half the clock frequency: S duty T^2 / Icp^2.
    """
    if current <= 0 or not 0 < duty < 1:
        raise measure.MeasureError("pump current and duty must be positive, duty below 1")
    return np.asarray(current_density, dtype=float) * duty * PERIOD ** 2 / current ** 2


# Terms of the random jitter row and their budgets in fs; the total sums them in squares.
BUDGET_FS = {"line_thermal": 310, "line_flicker": 50, "vtoi_bias": 150, "pump": 150,
             "input_path": 120}
BUDGET_TOTAL_FS = 397
TARGET_TOTAL_FS = 440
INPUT_PARTS = ("input_shared", "input_line", "input_reference")
SOURCE_KEYS = ("line_white", "line_flicker", "vpb", "vpb_slope", "pump", "pump_duty",
               "pump_current", "shared_white", "shared_flicker", "gate_white", "gate_flicker",
               "line_dummies", "reference_dummies")


def edge_density(white, flicker, frequency):
    """One-sided density of an edge's jitter from its white variance and its flicker gain^2."""
    return sampled_white(white, frequency) + flicker / np.asarray(frequency, dtype=float)


def budget(sources, bandwidth, frequency=None):
    """Jitter densities of each source on the grid, filtered by the loop, and their rms.

    sources holds line_white (variance of one element's edge), line_flicker (sum over the
    element's nodes of gain^2), vpb (density of vpb as the edges see it, V^2/Hz, on the grid),
    vpb_slope (s/V of the path to tap 16 for a static shift), pump (density of the pump's
    current while on, A^2/Hz, on the grid), pump_duty, pump_current, shared_white and
    shared_flicker (the receiver's shared buffer), gate_white and gate_flicker (one receiver
    gate), and line_dummies and reference_dummies (dummy elements in the line's path and on
    the detector's inputs). input_path is the sum of its three parts; the total sums the terms
    of BUDGET_FS in squares.
    """
    missing = [key for key in SOURCE_KEYS if key not in sources]
    if missing:
        raise measure.MeasureError("no jitter source " + ", ".join(missing))
    frequency = grid() if frequency is None else np.asarray(frequency, dtype=float)
    shaping = high_pass(frequency, bandwidth)
    tracking = low_pass(frequency, bandwidth)
    gate = edge_density(sources["gate_white"], sources["gate_flicker"], frequency)
    dummy = edge_density(sources["line_white"], sources["line_flicker"], frequency)
    densities = {
        "line_thermal": ELEMENTS * sampled_white(sources["line_white"], frequency) * shaping,
        "line_flicker": ELEMENTS * sources["line_flicker"] / frequency * shaping,
        "vtoi_bias": sources["vpb_slope"] ** 2 * np.asarray(sources["vpb"]) * shaping,
        "pump": (pump_density(sources["pump"], sources["pump_duty"], sources["pump_current"])
                 * tracking),
        # the shared buffer moves lin and ref alike, so the detector never sees it
        "input_shared": edge_density(sources["shared_white"], sources["shared_flicker"],
                                     frequency),
        # the line gate and the line's own dummies, corrected by the loop like the elements
        "input_line": (gate + sources["line_dummies"] * dummy) * shaping,
        # the reference gate and the detector's input dummies, which the line follows
        "input_reference": (gate + sources["reference_dummies"] * dummy) * tracking,
        "input_receiver": edge_density(sources["shared_white"], sources["shared_flicker"],
                                       frequency) + gate * (shaping + tracking),
        "input_dummies": dummy * (sources["line_dummies"] * shaping
                                  + sources["reference_dummies"] * tracking),
    }
    densities["input_path"] = sum(densities[name] for name in INPUT_PARTS)
    shares = {name: rms(frequency, density) for name, density in densities.items()}
    total = math.sqrt(sum(shares[name] ** 2 for name in BUDGET_FS))
    return total, shares, frequency, densities


def budget_table(figures):
    """Log lines of each term beside its budget, and the total beside the budget's total."""
    lines = ["term                 estimate (fs)  budget (fs)"]
    for name, allowed in BUDGET_FS.items():
        lines.append(f"{name:<20} {figures[f'rj_{name}_fs']:>13.0f}  {allowed:>11}")
    for name in INPUT_PARTS:
        lines.append(f"  {name:<18} {figures[f'rj_{name}_fs']:>13.0f}")
    lines.append(f"{'total, in squares':<20} {figures['rj_fs']:>13.0f}  {BUDGET_TOTAL_FS:>11}"
                 f"  (design target {TARGET_TOTAL_FS})")
    return lines


# Kick offsets in ps: the element's after its input crossing, the receiver's after the clock
# crossing. Each node is kicked from a little before it starts to move until the edge has left
# it; a kick moves the next rising edge at tap 3, so every offset lies within the period before.
OFFSETS = {"outb": (-40, -20, -10, 0, 5, 10, 14, 18),
           "out": (-2, 3, 8, 13, 18, 24, 30, 35, 40, 45),
           "ckb": (-4, 0, 3, 6, 9, 13),
           "ckbuf": (2, 5, 8, 11, 15),
           "lin_b": (5, 8, 11, 14, 17, 21),
           "lin": (10, 14, 17, 20, 24)}


# Receiver delay and element 2's input crossing after the clock at tt, where the offsets were
# placed; at other corners they stretch with the measured times.
RECEIVER_AT_TT = 18.6e-12
ELEMENT_INPUT_AT_TT = 61.8e-12


def vpb_window(element_input, element_delay):
    """Start of a vpb step centred on the rising edge's transit of elements 1 to 3, half a
    period long, so that no edge is in those elements while vpb ramps."""
    middle = element_input + element_delay / 2
    return middle - (2 * VPB_RAMP + VPB_FLAT) / 2


def kick_plan(receiver, element_input, element_delay):
    scales = {"element": (element_input - receiver) / (ELEMENT_INPUT_AT_TT - RECEIVER_AT_TT),
              "receiver": receiver / RECEIVER_AT_TT}
    kicks = []
    for node, offsets in OFFSETS.items():
        if node in ELEMENT_NODES:
            start, scale = element_input, scales["element"]
        else:
            start, scale = 0.0, scales["receiver"]
        kicks += [(node, start + offset * scale * 1e-12) for offset in offsets]
    kicks += [(node, vpb_window(element_input, element_delay)) for node in VPB_KICKS]
    return kicks


def element_noise_deck(band, points):
    body = ["Vdd vdd 0 {vdd}", "Vpb vpb 0 dc 0", "Vin in 0 dc 0 ac 1"]
    body += [f"Vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(3)]
    body += ["Xe in out vpb b0 b1 b2 vdd 0 outb dactap_mcbl_probe"]
    return noise_deck("element noise", body, list(ELEMENT_NODES), "vin", points, "element")


def receiver_noise_deck(points):
    # The 10 Tohm shunt keeps gmin stepping off a singular matrix at the unloaded reference
    # gate (ref_b and an output pmos drain, at ss). Its noise is ten decades below the devices'.
    body = [".options rshunt=1e13", "Vdd vdd 0 {vdd}", "Vck ck 0 dc 0 ac 1",
            "Xin ck vdd vdd lin refx vdd 0 ckb ckbuf lin_b dactap_inbuf_probe"]
    return noise_deck("receiver noise", body, list(RECEIVER_NODES), "vck", points, "receiver")


def vpb_loads(cells, parents):
    """Elements that hang on vpb: the dactap_mcbl instances of dactap_vcdl on its vpb port."""
    library = {**draws.subcircuits(cells), **draws.subcircuits(parents)}
    for name in ("dactap_mcbl", "dactap_vcdl"):
        if name not in library:
            raise spicedata.SpiceDataError(f"the netlist lacks {name}")
    ports = [port.lower() for port in library["dactap_mcbl"][0]]
    if "vpb" not in ports or "vpb" not in [port.lower() for port in library["dactap_vcdl"][0]]:
        raise spicedata.SpiceDataError("dactap_mcbl or dactap_vcdl has no vpb port")
    count = 0
    for text_line in library["dactap_vcdl"][1]:
        fields = text_line.split()
        if (fields and fields[0][:1].lower() == "x" and fields[-1].lower() == "dactap_mcbl"
                and len(fields) == len(ports) + 2 and fields[1 + ports.index("vpb")].lower() == "vpb"):
            count += 1
    if count == 0:
        raise spicedata.SpiceDataError("no dactap_mcbl of dactap_vcdl hangs on vpb")
    return count


def vpb_noise_deck(vctrl, band, loads):
    """vpb from bias and V-to-I, loaded by copies of every element on vpb.

    Half the copies hold their input low and half high: in lock an edge takes one period to
    cross the line, so at any instant half the elements hold each state, and each source sits at
    the drain voltage and current that the line gives it.
    """
    lines = ["dactap jitter vpb noise", runs.DECK_HEAD, ".options sparse",
             "Vdd vdd 0 {vdd}", f"Vc vctrl 0 dc {vctrl:.6f} ac 1",
             "Xbias vdd vbn vdd 0 dactap_bias",
             "Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi"]
    lines += [f"Vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(3)]
    lines += [f"Xl{index} {'vdd' if index % 2 else '0'} l{index} vpb b0 b1 b2 vdd 0 dactap_mcbl"
              for index in range(loads)]
    lines += [".control",
              f"noise v(vpb) vc dec {NOISE_POINTS_PER_DECADE} {NOISE_START:.0e} "
              f"{VPB_NOISE_STOP:.0e}",
              "setplot noise1", "wrdata vpb_0.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise_deck(code, vctrl, vdd):
    """Both pump currents on into vctrl, held at the lock point, as in the detector's reset.

    The pump's servo balances its source and sink on the dummy node between pulses and leaves
    vbp on its compensation capacitor while a pulse lasts; with both currents held on vctrl the
    dummy carries neither and the servo would run vbp to a rail. So an operating point with both
    off gives vbp's idle level, and vbp is held there (through 1 ohm, noiseless) while both are
    on: the servo's own noise is not counted. With both currents on vctrl nothing drives the
    dummy node at DC, and at tt and ff the operating point found none (CI run on a clean clone
    of 8f2cb6d); 1 Gohm to vctrl defines it, and its noise current, 4 kT / R, is about a
    millionth of the pump's.
    """
    body = ["Vdd vdd 0 {vdd}", "Xbias vdd vbn vdd 0 dactap_bias",
            f"Vi0 i0 0 dc {{{code & 1}*vdd}} ac 1", f"Vi1 i1 0 {{{(code >> 1) & 1}*vdd}}",
            "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
            *fitdecks.VBP_HOLD,
            "Xcp up upb dn dnb vbn i0 i1 vdd 0 0 0 vctrl vdd 0 dactap_cp",
            "Rdummy xcp.dummy vctrl 1e9",
            *fitdecks.CAP_IDLE]
    text = noise_deck("pump noise", body, ["vctrl"], "vi0", [("vctrl", {"vhvctrl": vctrl})],
                      "pump", probes=False)
    first_noise = text.index("\nnoise ")
    idle = [*fitdecks.HOLD_VBP_IDLE, "alter rvbp = 1",
            f"alter vup dc = {vdd:.6g}", "alter vupb dc = 0",
            f"alter vdn dc = {vdd:.6g}", "alter vdnb dc = 0"]
    return text[:first_noise] + "\n" + "\n".join(idle) + text[first_noise:]


def node_curves(spectra, gamma, offsets):
    """White and flicker parts at every offset, and the node's edge variance and flicker gain."""
    curves = {}
    for node, (frequency, rows) in spectra.items():
        white, flicker = zip(*(white_and_flicker(frequency, row) for row in rows))
        tau = offsets[node]
        curves[node] = {"tau": list(tau), "gamma": list(gamma[node]), "white": list(white),
                        "flicker": list(flicker),
                        "variance": white_variance(tau, gamma[node], white),
                        "gain": flicker_gain(tau, gamma[node], flicker)}
    return curves


def runs_in_parallel():
    return ThreadPoolExecutor(max_workers=2)


def element_input(run, band, vctrl, state):
    """Receiver delay, element 2's input crossing after the clock and the element delay
    (t1 to t3, halved), from a short clean run."""
    deck, stop = kick_deck(band, vctrl, state, [], 0.0, run.vdd, TIMING_CYCLES)
    run.simulate("timing", deck.replace("kicks.txt", "timing.txt"), stop)
    waves = spicedata.read_wrdata(run.folder / "timing.txt", WAVES)
    clock = measure.crossings(*waves["ck"], run.vdd / 2)
    timed = [cycle_delays(clock, measure.crossings(*waves[name], run.vdd / 2), TIMING_CYCLES)[-1]
             for name in ("lin", "t1", "t3")]
    return float(timed[0]), float(timed[1]), float(timed[2] - timed[1]) / 2


def kick_run(run, band, vctrl, state, kicks, charge=KICK_CHARGE, name="kicks"):
    """Edge shift per charge or per vpb step of every kick, the clean cycles' spread, waves
    and clock edges."""
    deck, stop = kick_deck(band, vctrl, state, kicks, charge, run.vdd)
    run.simulate(name, deck.replace("kicks.txt", f"{name}.txt"), stop)
    waves = spicedata.read_wrdata(run.folder / f"{name}.txt", WAVES)
    clock = measure.crossings(*waves["ck"], run.vdd / 2)
    tap = measure.crossings(*waves["t3"], run.vdd / 2)
    delays = cycle_delays(clock, tap, cycles_needed(len(kicks)) - 1)
    sizes = [VPB_STEP if node in VPB_KICKS else charge for node, _ in kicks]
    gamma, spread = sensitivities(delays, sizes)
    return gamma, spread, waves, clock


def by_node(kicks, values):
    found = {}
    for (node, _), value in zip(kicks, values):
        found.setdefault(node, []).append(value)
    return {node: np.array(items) for node, items in found.items()}


def noise_points(waves, clock, offsets, pairs):
    """(node, alter values) of every kick offset of every node: the held sources take the
    waves' voltages there, by (source, wave)."""
    points = []
    for node, times in offsets.items():
        voltages = node_voltages(waves, [wave for _, wave in pairs], clock, times)
        points += [(node, {source: float(voltages[wave][index]) for source, wave in pairs})
                   for index in range(len(times))]
    return points


def common_nodes(run, vctrl, band, code, loads):
    """Spectra of vpb under the line's gates and of the pump's current, and vpb's slope
    against vctrl."""
    run.simulate("vpb_noise", vpb_noise_deck(vctrl, band, loads), None)
    frequency, vpb = spicedata.read_wrdata(run.folder / "vpb_0.txt", ["noise"])["noise"]
    run.simulate("pump_noise", pump_noise_deck(code, vctrl, run.vdd), None)
    pump = read_spectra(run.folder, "pump", {"vctrl": 1})["vctrl"][1][0]
    step = 0.01
    low = bias_point(run, vctrl - step, "bias_low")["vpb"]
    high = bias_point(run, vctrl + step, "bias_high")["vpb"]
    vpb_per_vctrl = (high - low) / (2 * step)
    if vpb_per_vctrl == 0:
        raise measure.MeasureError("vpb does not follow vctrl")
    pump_frequency = read_spectra(run.folder, "pump", {"vctrl": 1})["vctrl"][0]
    return {"vpb_frequency": frequency, "vpb": vpb ** 2, "pump_frequency": pump_frequency,
            "pump": pump, "vpb_per_vctrl": vpb_per_vctrl}


def measure_sources(run, corner):
    """Lock point, sensitivities and noise of every node, and the common nodes' spectra."""
    band, code, vctrl, params = model_lock(run, corner)
    run.log(f"model lock at 2.4 GHz: band {band}, pump code {code}, vctrl {vctrl:.4f} V")
    run.log("the figure is an estimate from simulated sensitivities and device noise: ngspice "
            "has no periodic noise analysis and its devices are silent in transient")
    probe_cells(run)
    state = bias_point(run, vctrl)
    receiver_delay, element_start, element_delay = element_input(run, band, vctrl, state)
    kicks = kick_plan(receiver_delay, element_start, element_delay)
    cells, parents = ((run.folder / name).read_text() for name in ("cells.spice", "parents.spice"))
    loads = vpb_loads(cells, parents)
    dummies = path_dummies(cells, parents)
    reference_gate_is_copy(cells)
    run.log(f"dummy elements: {dummies['line']} in the line's path, {dummies['reference']} on the "
            f"detector's reference and {dummies['feedback']} on its feedback")
    run.log(f"{len(kicks) - len(VPB_KICKS)} kicks of {KICK_CHARGE * 1e15:.2f} fC and "
            f"{len(VPB_KICKS)} vpb steps of {VPB_STEP * 1e3:.0f} mV in "
            f"{cycles_needed(len(kicks))} cycles; lin and element 2's input cross "
            f"{receiver_delay * 1e12:.1f} and {element_start * 1e12:.1f} ps after the clock, "
            f"elements take {element_delay * 1e12:.1f} ps; {loads} elements load vpb")

    with runs_in_parallel() as pool:
        common = pool.submit(common_nodes, run.child("common"), vctrl, band, code, loads)
        gamma, spread, waves, clock = kick_run(run, band, vctrl, state, kicks)
        common = common.result()
    gamma = by_node(kicks, gamma)
    offsets = by_node(kicks, [offset for _, offset in kicks])

    element_offsets = {node: offsets[node] for node in ELEMENT_NODES}
    receiver_offsets = {node: offsets[node] for node in RECEIVER_NODES}
    element_points = noise_points(
        waves, clock, element_offsets,
        [("vin", "t1"), ("vhoutb", "e2outb"), ("vhout", "t2"), ("vpb", "vpb")])
    receiver_points = noise_points(
        waves, clock, receiver_offsets,
        [("vck", "ck")] + [(f"vh{node}", node) for node in RECEIVER_NODES])
    element_run, receiver_run = run.child("element"), run.child("receiver")
    for child in (element_run, receiver_run):
        (child.folder / "probe.spice").write_text((run.folder / "probe.spice").read_text())
    with runs_in_parallel() as pool:
        done = [pool.submit(element_run.simulate, "noise", element_noise_deck(band, element_points),
                            None),
                pool.submit(receiver_run.simulate, "noise", receiver_noise_deck(receiver_points),
                            None)]
        for future in done:
            future.result()
    counts = {node: len(times) for node, times in offsets.items()}
    element = node_curves(
        read_spectra(element_run.folder, "element", {node: counts[node] for node in ELEMENT_NODES}),
        gamma, {node: times - element_start for node, times in element_offsets.items()})
    receiver = node_curves(
        read_spectra(receiver_run.folder, "receiver",
                     {node: counts[node] for node in RECEIVER_NODES}),
        gamma, receiver_offsets)
    return {"band": band, "code": code, "vctrl": vctrl, "params": params, "element": element,
            "receiver": receiver, "common": common, "spread": spread,
            "element_delay": element_delay, "dummies": dummies,
            "vpb_kicks": {node: float(gamma[node][0]) for node in VPB_KICKS}}


# Elements between the receiver and tap 16, the line's dummy and the sixteen, all on vpb
PATH_ELEMENTS = ELEMENTS + 1
# The receiver's shared buffer, and the line gate whose copy drives ref
SHARED_NODES = ("ckb", "ckbuf")
GATE_NODES = ("lin_b", "lin")
TAP = f"t{ELEMENTS}"


def instances_of(body, cell, ports):
    """(name, {port: net}) of every instance of cell in a subcircuit body."""
    found = []
    for text_line in body:
        fields = text_line.split()
        if (fields and fields[0][:1].lower() == "x" and fields[-1].lower() == cell
                and len(fields) == len(ports) + 2):
            found.append((fields[0], {port.lower(): net.lower()
                                      for port, net in zip(ports, fields[1:-1])}))
    return found


def library_of(cells, parents, names):
    library = {**draws.subcircuits(cells), **draws.subcircuits(parents)}
    missing = [name for name in names if name not in library]
    if missing:
        raise spicedata.SpiceDataError("the netlist lacks " + ", ".join(missing))
    return library


def chain_length(elements, start, stop):
    """Elements on the one path of element inputs to outputs from net start to net stop."""
    paths = [(start, 0)]
    found = []
    while paths:
        net, count = paths.pop()
        if net == stop and count:
            found.append(count)
            continue
        if count > len(elements):
            raise spicedata.SpiceDataError(f"the elements from {start} loop")
        paths += [(ports["out"], count + 1) for _, ports in elements if ports["in"] == net]
    if len(found) != 1:
        raise spicedata.SpiceDataError(f"{len(found)} element paths from {start} to {stop}")
    return found[0]


def path_dummies(cells, parents):
    """Dummy elements by the transfer that they see, traced from the netlists.

    The line's dummies lie between lin and tap 16 beyond the sixteen elements. The detector's
    reference dummies lie from ref to its ref input, and its feedback dummies from tap 16 to its
    fb input.
    """
    library = library_of(cells, parents, ("dactap_mcbl", "dactap_pfd", "dactap_vcdl",
                                          "dactap_core"))
    vcdl_ports = [port.lower() for port in library["dactap_vcdl"][0]]
    elements = instances_of(library["dactap_vcdl"][1], "dactap_mcbl",
                            library["dactap_mcbl"][0])
    lines = instances_of(library["dactap_core"][1], "dactap_vcdl", vcdl_ports)
    detectors = instances_of(library["dactap_core"][1], "dactap_pfd", library["dactap_pfd"][0])
    if len(lines) != 1 or len(detectors) != 1:
        raise spicedata.SpiceDataError("dactap_core needs one line and one detector")
    line, detector = lines[0][1], detectors[0][1]
    # the line's ports that reach the detector's inputs
    inputs = {}
    for port in ("ref", "fb"):
        reached = [name for name, net in line.items() if net == detector[port]]
        if len(reached) != 1:
            raise spicedata.SpiceDataError(f"the detector's {port} is not one port of the line")
        inputs[port] = reached[0]
    in_line = chain_length(elements, "lin", TAP)
    if in_line < ELEMENTS:
        raise spicedata.SpiceDataError(f"{in_line} elements from lin to {TAP}")
    return {"line": in_line - ELEMENTS,
            "reference": chain_length(elements, "ref", inputs["ref"]),
            "feedback": chain_length(elements, TAP, inputs["fb"])}


def reference_gate_is_copy(cells):
    """Fails unless the receiver's reference gate is its line gate with ref for lin."""
    library = library_of(cells, "", ("dactap_inbuf",))
    renamed = {"ref": "lin", "ref_b": "lin_b", "ref_s": "lin_s", "en_ref": "en_line"}
    gates = {"line": [], "reference": []}
    for text_line in library["dactap_inbuf"][1]:
        fields = text_line.lower().split()
        if not fields or not draws.is_device(fields[0]):
            continue
        nets = fields[1:5]
        if any(net in renamed for net in nets):
            gates["reference"].append(" ".join([renamed.get(net, net) for net in nets]
                                               + fields[5:]))
        elif any(net in renamed.values() for net in nets):
            gates["line"].append(" ".join(fields[1:]))
    if not gates["line"] or sorted(gates["line"]) != sorted(gates["reference"]):
        raise spicedata.SpiceDataError("the reference gate is not a copy of the line gate")
    return len(gates["line"])


def estimate(found):
    """The budget from measured sources: each source's rms and the total, with the loop."""
    band, code, vctrl, params = (found[key] for key in ("band", "code", "vctrl", "params"))
    element, receiver, common = found["element"], found["receiver"], found["common"]
    dummies = found["dummies"]
    frequency = grid()
    slope = modelset.line_slope(band, vctrl, params)
    current = float(np.mean(modelset.pump_current(vctrl, code, params)))
    gain, bandwidth = modelset.loop_bandwidth(modelset.near_gain(vctrl, code, params), slope,
                                              params["c_ctrl"])
    line_white = sum(node["variance"] for node in element.values())
    line_flicker = sum(node["gain"] ** 2 for node in element.values())
    missing = [node for node in SHARED_NODES + GATE_NODES if node not in receiver]
    if missing:
        raise measure.MeasureError("no receiver noise on " + ", ".join(missing))
    element_vpb, sum_ratio, kdl_ratio = vpb_sensitivity(found["vpb_kicks"], slope,
                                                         common["vpb_per_vctrl"])
    if abs(sum_ratio - 1) > VPB_SUM_TOLERANCE:
        raise measure.MeasureError(f"the common vpb step moves the edge {sum_ratio:.2f} times "
                                   "the sum of the single ones")
    sources = {"line_white": line_white, "line_flicker": line_flicker,
               "vpb": folded_density(common["vpb_frequency"], common["vpb"], frequency,
                                     PATH_ELEMENTS, found["element_delay"]),
               "vpb_slope": PATH_ELEMENTS * element_vpb,
               "pump": on_grid(common["pump_frequency"], frequency, common["pump"]),
               "pump_duty": params["pfd_reset"] / PERIOD, "pump_current": current,
               "shared_white": sum(receiver[node]["variance"] for node in SHARED_NODES),
               "shared_flicker": sum(receiver[node]["gain"] ** 2 for node in SHARED_NODES),
               # the reference gate takes the line gate's noise, since it is a copy
               "gate_white": sum(receiver[node]["variance"] for node in GATE_NODES),
               "gate_flicker": sum(receiver[node]["gain"] ** 2 for node in GATE_NODES),
               # dummy counts traced through dactap_vcdl and dactap_core by path_dummies
               "line_dummies": dummies["line"],
               "reference_dummies": dummies["reference"] + dummies["feedback"]}
    total, shares, frequency, densities = budget(sources, bandwidth, frequency)
    figures = {"rj_fs": total * 1e15,
               **{f"rj_{name}_fs": value * 1e15 for name, value in shares.items()},
               **{f"budget_{name}_fs": float(value) for name, value in BUDGET_FS.items()},
               "budget_total_fs": float(BUDGET_TOTAL_FS),
               "target_total_fs": float(TARGET_TOTAL_FS),
               "loop_gain": gain, "loop_bandwidth_mhz": bandwidth / 1e6,
               "line_kdl_ps_per_v": abs(slope) * 1e12,
               "element_white_fs": math.sqrt(line_white) * 1e15,
               "receiver_white_fs": math.sqrt(sources["shared_white"]
                                              + 2 * sources["gate_white"]) * 1e15,
               "shared_white_fs": math.sqrt(sources["shared_white"]) * 1e15,
               "gate_white_fs": math.sqrt(sources["gate_white"]) * 1e15,
               "white_share_kept": (BAND_HIGH - BAND_LOW) / (FREQUENCY / 2),
               "vpb_per_vctrl": common["vpb_per_vctrl"],
               "vpb_sensitivity_ps_per_mv": PATH_ELEMENTS * element_vpb * 1e9,
               "vpb_kdl_ps_per_mv": PATH_ELEMENTS * element_vpb / kdl_ratio * 1e9,
               "vpb_step_sum_ratio": sum_ratio,
               "vpb_step_kdl_ratio": kdl_ratio,
               "vpb_noise_nv": math.sqrt(float(on_grid(common["vpb_frequency"], [bandwidth],
                                                       common["vpb"])[0])) * 1e9,
               "element_delay_ps": found["element_delay"] * 1e12,
               "pump_current_ua": current * 1e6}
    return figures, frequency, densities


def jitter(run, corner):
    found = measure_sources(run, corner)
    figures, frequency, densities = estimate(found)
    run.log("estimated random jitter, input to tap 16, 10 kHz to 1 GHz: "
            f"{figures['rj_fs']:.0f} fs rms (an estimate, not a noise simulation)")
    (run.folder / "spectra.json").write_text(json.dumps({
        "corner": corner, "band": found["band"], "vctrl": found["vctrl"],
        "frequency": list(frequency),
        "density": {name: list(values) for name, values in densities.items()},
        "figures": figures,
        "nodes": {**found["element"], **found["receiver"]}}, indent=1))
    print(f"band = {found['band']}")
    print(f"icp = {found['code']}")
    print(f"vctrl_v = {found['vctrl']:.4f}")
    print(f"kick_fc = {KICK_CHARGE * 1e15:.3f}")
    print(f"kicks = {sum(len(offsets) for offsets in OFFSETS.values())}")
    print(f"kick_cycles = {cycles_needed(sum(map(len, OFFSETS.values())) + len(VPB_KICKS))}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # log each term beside its budget last
    for text_line in budget_table(figures):
        run.log(text_line)
