"""Short-line sweep: element delay against band and vctrl, and the phase path."""


import numpy as np

import measure
import spicedata
from runs import DECK_HEAD, MAX_STEP

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
HOLD = 3 * PERIOD
VCTRL_POINTS = 5
# The shape band is also held between the coarse points, and sets the shape of delay against
# vctrl that every band shares. The other bands give only their own terms, so they keep the
# coarse grid: 4 holds more, not 32.
SHAPE_BAND = 4
SHAPE_POINTS = 2 * VCTRL_POINTS - 1
INNER = 4
# Holds of the supply step: the bias and V-to-I settle within two after the step at ss.
SUPPLY_HOLDS = 6

BIAS = ["Xbias en vbn vdd 0 dactap_bias",
        "Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi"]
INSTANCES = BIAS + [
    "Xin ck en en lin refx vdd 0 dactap_inbuf",
    "Xdr refx refd vpb b0 b1 b2 vdd 0 dactap_mcbl",
    "Xdl lin t0 vpb b0 b1 b2 vdd 0 dactap_mcbl",
    "Xe1 t0 t1 vpb b0 b1 b2 vdd 0 dactap_mcbl",
    "Xe2 t1 t2 vpb b0 b1 b2 vdd 0 dactap_mcbl",
    "Xe3 t2 t3 vpb b0 b1 b2 vdd 0 dactap_mcbl",
    "Xe4 t3 t4 vpb b0 b1 b2 vdd 0 dactap_mcbl",
    "Xdo t4 tdo vpb b0 b1 b2 vdd 0 dactap_mcbl",
    "* tap loads as in the line, two phgen inputs on each even tap",
    "* Tap 0 takes its pair against the reference dummy as in the line. Without it",
    "* element 1 ran 1.3 ps fast at tt and the short line 1.2% faster than the whole line.",
    "Xgc t0 refd pc vdd 0 dactap_phgen",
    "Xgd refd t0 pd vdd 0 dactap_phgen",
    "Xga t2 t4 pa vdd 0 dactap_phgen",
    "Xgb t4 t2 pb vdd 0 dactap_phgen",
    "* one phase path with its buffer and sampler",
    "Xba pa pha vdd 0 dactap_tapbuf",
    "Xsa pha vdd 0 dactap_sampler"]

# Nodes held for the operating point at their level with every input low, as a share of vdd.
# They pin the phase generators' latches. Each sits at a rail or at the sampler's mid-supply,
# where the cell rests.
QUIESCENT = {"dactap_inbuf": {"ckb": 1, "lin_b": 1, "ref_b": 1},
             "dactap_mcbl": {"outb": 1, **{f"sa{unit}": 1 for unit in range(1, 6)}},
             "dactap_phgen": {"sa": 1, "sw": 1, "sp": 1, "ra": 1, "rn": 1, "rx": 1, "kb": 1},
             "dactap_tapbuf": {"mid": 1},
             "dactap_sampler": {"mid": 0.5, "s": 0.5, "d": 0.5}}

BIAS_NODES = r"(?:xbias|xvtoi)\.\S+|vbn|vpb"


def bias_deck(vctrl):
    """Bias and V-to-I alone, enabled, at one vctrl."""
    lines = ["dactap line bias point", DECK_HEAD,
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             f"Vc vctrl 0 {vctrl:.5f}",
             *BIAS,
             ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_point(run, vctrl):
    """Node voltages of bias and V-to-I at vctrl, by their names in the line deck."""
    text = run.simulate("line_bias", bias_deck(vctrl), None)
    return spicedata.read_node_voltages(text, BIAS_NODES, ("vbn", "vpb"))


def quiescent_cells(vdd):
    """Levels of the cells' internal nodes with every input low."""
    levels = {}
    for text_line in INSTANCES:
        words = text_line.split()
        for node, share in QUIESCENT.get(words[-1], {}).items():
            levels[f"{words[0].lower()}.{node}"] = share * vdd
    return levels


def line_deck(stop_time, band_wave, vctrl_wave, start_state, vdd, supply_wave=None):
    """A short line between real bias, V-to-I and receiver, with band and vctrl stepped in time.

    The operating point is solved with the nodes of start_state (bias and V-to-I at their own
    operating point) and of every cell's quiescent state held, so the run starts settled with
    the supply at its level.
    """
    supply = f"pwl({supply_wave})" if supply_wave else "{vdd}"
    lines = ["dactap line sweep", DECK_HEAD,
             f"Vdd vdd 0 {supply}",
             f"Vck ckr 0 pulse(0 {{vdd}} 50p 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})",
             "Rck ckr ck 50",
             "Ven en 0 {vdd}"]
    for bit in range(3):
        lines.append(f"Vb{bit} b{bit}r 0 pwl({band_wave[bit]})")
        lines.append(f"Rb{bit} b{bit}r b{bit} 1k")
    lines += [f"Vc vctrl 0 pwl({vctrl_wave})", *INSTANCES]

    # Hold the start for the operating point rather than use uic. Under uic every device's
    # internal nodes, which .ic cannot name, start at zero and kick the bias and V-to-I, and
    # band 0 at ss still ran 0.007 ps slow in its seventh hold.
    start = quiescent_cells(vdd) | start_state
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(start.items())]

    # keep only the nodes that are read
    lines += [".control",
              "save " + " ".join(LINE_WAVES),
              f"tran 0.5p {stop_time:.4e} 0 {MAX_STEP:.0e}",
              "wrdata line.txt " + " ".join(f"v({name})" for name in LINE_WAVES),
              "let reached = time[length(time)-1]",
              'echo "reached = $&reached"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


LINE_WAVES = ["ck", "lin", "t0", "t2", "t4", "pa", "pha"]


def stepped(values, edge=20e-12):
    """PWL text that holds each value for one HOLD, with short ramps between."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values):
        start = index * HOLD
        if index:
            points.append((start + edge, value))
        points.append((start + HOLD, value))
    return " ".join(f"{time:.5e} {value:.5f}" for time, value in points)


def hold_delays(first, last, holds, stages):
    """Delay per stage from the last edge that enters and leaves inside each hold."""
    delays = []
    for index in range(holds):
        start, stop = index * HOLD, (index + 1) * HOLD
        leaving = last[(last > start + HOLD / 2) & (last < stop)]
        if leaving.size == 0:
            raise measure.MeasureError(f"no edge through the line in hold {index}")
        entering = first[first < leaving[-1]]
        if entering.size == 0:
            raise measure.MeasureError(f"no edge into the line before hold {index} ends")
        delay = (leaving[-1] - entering[-1]) / stages
        if not 0 < delay < PERIOD / stages:
            raise measure.MeasureError(f"delay {delay:.3e} s out of reason in hold {index}")
        delays.append(delay)
    return np.array(delays)


def sweep(run, points, supply=None):
    """Element delay at each (band, vctrl) point, one hold each in one transient.

    Also gives the receiver delay (ck to lin), the phgen delay (tap to its output) and the
    tapbuf delay (to the sampler input), each as the median over the run. With supply =
    (band, vctrl, step), SUPPLY_HOLDS follow at that point, the supply stepped by step after
    the first half of them, and the delays of those holds come back too.
    """
    vdd = run.vdd
    points = list(points)
    supply_levels = [0.0] * len(points)
    if supply is not None:
        band, vctrl, step = supply
        half = SUPPLY_HOLDS // 2
        points += [(band, vctrl)] * SUPPLY_HOLDS
        supply_levels += [0.0] * half + [step] * (SUPPLY_HOLDS - half)
    band_wave = [stepped([((band >> bit) & 1) * vdd for band, _ in points]) for bit in range(3)]
    vctrl_wave = stepped([vctrl for _, vctrl in points])
    supply_wave = None
    if supply is not None:
        supply_wave = stepped([vdd + level for level in supply_levels])
    stop_time = len(points) * HOLD
    start_state = bias_point(run, points[0][1])
    run.simulate("line", line_deck(stop_time, band_wave, vctrl_wave, start_state, vdd,
                                   supply_wave), stop_time)
    waves = spicedata.read_wrdata(run.folder / "line.txt", LINE_WAVES)
    # Both ends of the line swing alike, so half the nominal supply serves the stepped holds.
    edges = {name: measure.crossings(*waves[name], vdd / 2) for name in LINE_WAVES}
    delays = hold_delays(edges["t0"], edges["t4"], len(points), INNER)
    paths = {"receiver": ("ck", "lin"), "phgen": ("t2", "pa"), "tapbuf": ("pa", "pha")}
    figures = {name: float(np.median(measure.edge_delays(edges[start], edges[end], PERIOD)))
               for name, (start, end) in paths.items()}
    return delays, figures


def grid(vdd):
    return np.linspace(0.15, vdd - 0.15, VCTRL_POINTS)


def shape_grid(vdd):
    return np.linspace(0.15, vdd - 0.15, SHAPE_POINTS)


def sweep_points(vdd):
    """(band, vctrl) of every hold of the characterisation, band by band."""
    return [(band, value) for band in range(8)
            for value in (shape_grid(vdd) if band == SHAPE_BAND else grid(vdd))]


def split_delays(vdd, delays):
    """The band by grid table and the shape band's own sweep from the delays of sweep_points."""
    delays = np.asarray(delays, dtype=float)
    count = len(sweep_points(vdd))
    if delays.shape != (count,):
        raise measure.MeasureError(f"{delays.size} delays for the {count} points of the sweep")
    start = SHAPE_BAND * VCTRL_POINTS
    shape = delays[start:start + SHAPE_POINTS]
    rest = np.concatenate([delays[:start], delays[start + SHAPE_POINTS:]])
    table = np.insert(rest.reshape(7, VCTRL_POINTS), SHAPE_BAND, shape[::2], axis=0)
    return table, shape


def characterise(run):
    """Delay of every band at VCTRL_POINTS over the control range, and of the shape band at
    SHAPE_POINTS."""
    delays, figures = sweep(run, sweep_points(run.vdd))
    table, shape = split_delays(run.vdd, delays)
    return {"vctrl": grid(run.vdd), "delay": table, "shape_band": SHAPE_BAND,
            "shape_vctrl": shape_grid(run.vdd), "shape_delay": shape, **figures}
