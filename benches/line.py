"""Short-line sweep: element delay against band and vctrl, and the phase path."""

import re

import numpy as np

import measure
import runs
import spicedata

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
EDGE = 20e-12
VCTRL_POINTS = 5
# The shape band is also held between the coarse points, and sets the shape of delay against
# vctrl that every band shares. The other bands give only their own terms, so they keep the
# coarse grid: 4 holds more, not 32.
SHAPE_BAND = 4
SHAPE_POINTS = 2 * VCTRL_POINTS - 1
INNER = 4

# Each vctrl runs on its own from its operating point and steps through its bands. After a
# band change the first edge ran up to 0.19 ps slow at tt while the floating nodes of the
# switched-off band capacitors found their swing, and the second edge stood within 0.001 ps
# of the third, so each band holds two periods and the second is read.
BAND_PERIODS = 2
SLOT = BAND_PERIODS * PERIOD
# Bands change 80 ps into a period, after the read edge of the slower bands has left the
# line at ss and before that of the faster bands at ff arrives.
SWITCH = 80e-12
# Periods of the supply step: the bias and V-to-I settle within six after the step at ss.
SUPPLY_PERIODS = 9

DECK = runs.HERE / "line_tb.sp"
LINE_WAVES = ["ck", "lin", "t0", "t2", "t4", "pa", "pha"]
BIAS_NODES = r"(?:xbias|xvtoi)\.\S+|vbn|vpb"
BIAS_HOLD = re.compile(rf"^\.ic v\(({BIAS_NODES})\)=\S+$", re.IGNORECASE)
PARAMETERS = ("vctrl", "stop", "step_at", "step")


def bias_deck(vctrl):
    """Bias and V-to-I alone, enabled, at one vctrl."""
    lines = ["dactap line bias point", runs.DECK_HEAD,
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             f"Vc vctrl 0 {vctrl:.5f}",
             "Xbias en vbn vdd 0 dactap_bias",
             "Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi",
             ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_point(run, vctrl):
    """Node voltages of bias and V-to-I at vctrl, by their names in the line deck."""
    text = run.simulate("line_bias", bias_deck(vctrl), None)
    return spicedata.read_node_voltages(text, BIAS_NODES, ("vbn", "vpb"))


def band_waves(bands, vdd):
    """PWL text of the three band bits: one slot per band, each change SWITCH into a period."""
    waves = []
    for bit in range(3):
        levels = [((band >> bit) & 1) * vdd for band in bands]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            change = index * SLOT + SWITCH
            points += [(change, levels[index - 1]), (change + EDGE, levels[index])]
        points.append((len(levels) * SLOT + SWITCH, levels[-1]))
        waves.append(" ".join(f"{time:.5e} {level:.5f}" for time, level in points))
    return waves


def set_parameter(text, name, value):
    """The deck with one value of its .param line replaced; the name must be there once."""
    pattern = re.compile(rf"^(\.param\b.*?\s{name}=)\S+", re.MULTILINE)
    text, count = pattern.subn(lambda match: match.group(1) + f"{value:.6g}", text)
    if count != 1:
        raise measure.MeasureError(f"the line deck sets {name} {count} times, not once")
    return text


def column_deck(template, vctrl, bands, start_state, vdd, supply_step=0.0):
    """The line deck at one vctrl through bands, held at start_state for the operating point.

    With a supply step, the last band holds SUPPLY_PERIODS more with the supply stepped.
    """
    stop = len(bands) * SLOT + SWITCH
    step_at = stop
    if supply_step:
        stop += SUPPLY_PERIODS * PERIOD
    text = template
    for name, value in zip(PARAMETERS, (vctrl, stop, step_at, supply_step)):
        text = set_parameter(text, name, value)

    # band bits in place of the deck's own
    for bit, wave in enumerate(band_waves(bands, vdd)):
        pattern = re.compile(rf"^Vb{bit} b{bit}r 0 pwl\(.*\)$", re.MULTILINE)
        text, count = pattern.subn(f"Vb{bit} b{bit}r 0 pwl({wave})", text)
        if count != 1:
            raise measure.MeasureError(f"the line deck has {count} sources of band bit {bit}")

    # bias point of this vctrl in place of the deck's own
    lines = text.splitlines()
    held = [index for index, text_line in enumerate(lines) if BIAS_HOLD.match(text_line)]
    if not held:
        raise measure.MeasureError("the line deck holds no bias node")
    start = [f".ic v({node})={value:.6f}" for node, value in sorted(start_state.items())]
    lines = lines[:held[0]] + start + [text_line for index, text_line in enumerate(lines)
                                        if index > held[0] and index not in held]
    return "\n".join(lines) + "\n", stop


def slot_delays(first, last, windows, stages):
    """Delay per stage of the last edge that leaves in the second half of each window."""
    delays = []
    for index, (start, stop) in enumerate(windows):
        leaving = last[(last > (start + stop) / 2) & (last < stop)]
        if leaving.size == 0:
            raise measure.MeasureError(f"no edge through the line in slot {index}")
        entering = first[first < leaving[-1]]
        if entering.size == 0:
            raise measure.MeasureError(f"no edge into the line before slot {index} ends")
        delay = (leaving[-1] - entering[-1]) / stages
        if not 0 < delay < PERIOD / stages:
            raise measure.MeasureError(f"delay {delay:.3e} s out of reason in slot {index}")
        delays.append(delay)
    return np.array(delays)


def slot_windows(count, supply_step=0.0):
    """(start, stop) of each band's slot, and of the stepped supply's hold after them."""
    starts = np.arange(count) * SLOT + SWITCH
    windows = [(start, start + SLOT) for start in starts]
    if supply_step:
        windows.append((windows[-1][1], windows[-1][1] + SUPPLY_PERIODS * PERIOD))
    return windows


def columns(points):
    """The points grouped by vctrl, in order of first appearance, each with its bands."""
    found = {}
    for band, vctrl in points:
        bands = found.setdefault(round(float(vctrl), 9), [])
        if band in bands:
            raise measure.MeasureError(f"band {band} at {vctrl:.4f} V twice in the sweep")
        bands.append(band)
    return list(found.items())


def run_column(run, template, vctrl, bands, supply_step=0.0):
    """Delays of the bands at vctrl, then that of the stepped supply, and the column's edges."""
    vdd = run.vdd
    deck, stop = column_deck(template, vctrl, bands, bias_point(run, vctrl), vdd, supply_step)
    (run.folder / "line.txt").unlink(missing_ok=True)
    run.simulate("line", deck, stop)
    waves = spicedata.read_wrdata(run.folder / "line.txt", LINE_WAVES)
    # Both ends of the line swing alike, so half the nominal supply serves the stepped hold.
    edges = {name: measure.crossings(*waves[name], vdd / 2) for name in LINE_WAVES}
    delays = slot_delays(edges["t0"], edges["t4"], slot_windows(len(bands), supply_step), INNER)
    return delays, edges


def sweep(run, points, supply=None):
    """Element delay at each (band, vctrl) point, one run for each vctrl.

    Also gives the receiver delay (ck to lin), the phgen delay (tap to its output) and the
    tapbuf delay (to the sampler input), each as the median over every run. With supply =
    (band, vctrl, step), one more run holds that point and steps the supply by step, and the
    delays before and after the step come back too.
    """
    template = DECK.read_text()
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    found, paths = {}, {"receiver": ("ck", "lin"), "phgen": ("t2", "pa"), "tapbuf": ("pa", "pha")}
    spread = {name: [] for name in paths}
    for vctrl, bands in columns(points):
        run.log(f"line at {vctrl:.4f} V: bands " + " ".join(map(str, bands)))
        delays, edges = run_column(run, template, vctrl, bands)
        found.update({(band, vctrl): delay for band, delay in zip(bands, delays)})
        for name, (start, end) in paths.items():
            spread[name].append(measure.edge_delays(edges[start], edges[end], PERIOD))
    delays = np.array([found[(band, round(vctrl, 9))] for band, vctrl in points])
    figures = {name: float(np.median(np.concatenate(values))) for name, values in spread.items()}
    if supply is not None:
        band, vctrl, step = supply
        run.log(f"line at {vctrl:.4f} V: band {band}, then the supply stepped by "
                f"{step * 1e3:.0f} mV")
        stepped, _ = run_column(run, template, vctrl, [band], step)
        delays = np.concatenate([delays, stepped])
    return delays, figures


def grid(vdd):
    return np.linspace(0.15, vdd - 0.15, VCTRL_POINTS)


def shape_grid(vdd):
    return np.linspace(0.15, vdd - 0.15, SHAPE_POINTS)


def sweep_points(vdd):
    """(band, vctrl) of every point of the characterisation, band by band."""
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
