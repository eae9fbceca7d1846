"""Line bench: band ranges, overlap, search margins and the supply sensitivity of the line."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fitdecks
import line
import measure
import runs
import spicedata
from runs import DECK_HEAD

sys.path.insert(0, str(runs.ROOT / "model"))

import fit as model_fit  # noqa: E402

ELEMENTS = 16
BANDS = 8
FREQUENCIES = {"1g6": 1.6e9, "2g0": 2.0e9, "2g4": 2.4e9}
# The supply step sits in band 2 at mid-range, inside the range at every corner.
SUPPLY_BAND = 2
SUPPLY_STEP = 0.02


def pull_deck(vdd):
    """Bias, V-to-I and pump with each pull on in turn and vctrl left open."""
    lines = ["dactap pull levels", DECK_HEAD,
             "Vdd vdd 0 {vdd}",
             "Xbias vdd vbn vdd 0 dactap_bias",
             "Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi",
             "Xcp up upb dn dnb vbn i0 i1 en park fast slow vctrl vdd 0 dactap_cp"]
    for name in fitdecks.PUMP_INPUTS:
        level = fitdecks.IDLE.get(name, 0)
        lines += [f"V{name} {name}r 0 {{{level}*vdd}}", f"R{name} {name}r {name} 1k"]
    lines += [".control"]
    for name in fitdecks.PULLS:
        lines += [f"alter v{name} dc = {vdd:.6g}", "op",
                  f"let {name}_open = v(vctrl)", f'echo "{name}_open = $&{name}_open"',
                  f"alter v{name} dc = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pull_levels(run):
    """Open-circuit vctrl of the park, fast and slow pulls (V)."""
    text = run.simulate("pulls", pull_deck(run.vdd), None)
    names = [f"{name}_open" for name in fitdecks.PULLS]
    printed = spicedata.read_figures(text, names)
    return {name: printed[f"{name}_open"] for name in fitdecks.PULLS}


def band_curves(vctrl, delay, shape=None):
    """Element delay of each band against vctrl, the model's delay fitted to the table and to
    the shape band's own sweep, shape = (band, vctrl, delay). Without that sweep the shape
    band's row of the table stands for it."""
    delay = np.asarray(delay, dtype=float)
    if delay.ndim != 2 or delay.shape != (BANDS, len(vctrl)):
        raise measure.MeasureError(f"a band table of shape {delay.shape}, not {BANDS} bands "
                                   f"by {len(vctrl)} points")
    if not np.all(np.isfinite(delay)) or np.any(delay <= 0):
        raise measure.MeasureError("a band table with a delay that is not a positive number")
    if shape is None:
        shape = (line.SHAPE_BAND, vctrl, delay[line.SHAPE_BAND])
    try:
        fitted = model_fit.fit_delay(vctrl, delay, (vctrl[0] + vctrl[-1]) / 2, shape)
    except model_fit.FitError as error:
        raise measure.MeasureError(f"band curves: {error}") from error
    return [lambda value, band=band: model_fit.element_delay(band, value, fitted)
            for band in range(BANDS)]


def overlaps(fast, slow):
    """Overlap of bands k and k+1 over the narrower span, for each k."""
    fast, slow = np.asarray(fast, dtype=float), np.asarray(slow, dtype=float)
    span = slow - fast
    if np.any(span <= 0):
        raise measure.MeasureError("a band is no slower at the slow end than at the fast end")
    return (slow[:-1] - fast[1:]) / np.minimum(span[:-1], span[1:])


def binary_search(late):
    """The band that the binary search and the centring keep, the start of the edge checks.

    late(band, pull) tells whether the line is slower than a period in that band with vctrl
    at the named pull (park, fast or slow), as one decision of the logic does.
    """
    kept = 0
    for bit in (4, 2, 1):
        if not late(kept | bit, "park"):
            kept |= bit
    if kept != BANDS - 1 and not late(kept + 1, "fast"):
        kept += 1
    return kept


def edge_checks(band, late):
    """(band, outside_guard) after the edge checks from band, or None where they set no band.

    A band early at its slow level moves up one and a band late at its fast level moves down
    one, and both checks repeat after a move. A move back, in either order, means that the die
    falls between two bands: the lower one is kept and flagged outside its guard. Whether it
    locks at all in the control range is for the caller to judge.
    """
    moved_up = moved_down = False
    while True:
        if not late(band, "slow"):
            if moved_down:
                return band, True
            if band == BANDS - 1:
                return None
            band, moved_up = band + 1, True
            continue
        if not late(band, "fast"):
            return band, False
        if moved_up:
            return band - 1, True
        if band == 0:
            return None
        band, moved_down = band - 1, True


def search_band(late):
    """(band, outside_guard) that the logic's whole search gives, or None for no band."""
    return edge_checks(binary_search(late), late)


def chosen_band(curves, levels, period, fast, slow):
    """The search's band and its outside_guard flag at one input period, from the element
    delay curves and each band's ends over the control range; None where the search sets no
    band, or where it starts outside the guard in a band that has no lock in the control range."""
    def late(band, pull):
        return ELEMENTS * curves[band](levels[pull]) >= period
    found = search_band(late)
    if found is not None and found[1] and margin(found[0], fast, slow, period) < 0:
        return None
    return found


def guard_overlaps(curves, levels):
    """Delay of band k at its slow check level over that of band k+1 at its fast check level,
    less one, for each k."""
    for pull in ("slow", "fast"):
        delays = np.array([curves[band](levels[pull]) for band in range(BANDS)])
        if np.any(np.diff(delays) <= 0):
            raise measure.MeasureError(f"the bands are out of order at the {pull} check level")
    return np.array([curves[band](levels["slow"]) / curves[band + 1](levels["fast"]) - 1
                     for band in range(BANDS - 1)])


def guard_ratios(curves, levels):
    """Each band's delay at its slow check level over that at its fast check level."""
    ratios = np.array([curves[band](levels["slow"]) / curves[band](levels["fast"])
                       for band in range(BANDS)])
    if np.any(ratios <= 1):
        raise measure.MeasureError("a band is no slower at its slow check level than at its "
                                   "fast one")
    return ratios


def rooms(curves, levels, fast, slow):
    """Least drift of the line, as a share of its delay, that a lock point at a check level
    can follow before vctrl leaves the control range: slower at the fast level, faster at the
    slow level, over every band."""
    fast_room = min(curves[band](levels["fast"]) / fast[band] - 1 for band in range(BANDS))
    slow_room = min(1 - curves[band](levels["slow"]) / slow[band] for band in range(BANDS))
    return fast_room, slow_room


def margin(band, fast, slow, period):
    """Distance of T/16 from the nearer end of the band's range (s)."""
    target = period / ELEMENTS
    return min(target - fast[band], slow[band] - target)


def characterise(run):
    """Every band over the control range, then the supply step, in one transient."""
    vctrl = line.grid(run.vdd)
    points = line.sweep_points(run.vdd)
    middle = vctrl[len(vctrl) // 2]
    delays, _ = line.sweep(run, points, (SUPPLY_BAND, middle, SUPPLY_STEP))
    table, shape_delay = line.split_delays(run.vdd, delays[:len(points)])
    before, after = delays[len(points):]
    shape = (line.SHAPE_BAND, line.shape_grid(run.vdd), shape_delay)
    return vctrl, table, shape, (after - before) * ELEMENTS / (SUPPLY_STEP * 1e3)


def report(vctrl, table, supply, levels, shape=None):
    figures = {}
    fast, slow = table[:, -1], table[:, 0]
    for band in range(BANDS):
        figures[f"band{band}_fast_ps"] = fast[band] * 1e12
        figures[f"band{band}_slow_ps"] = slow[band] * 1e12
    overlap = overlaps(fast, slow)
    for band, value in enumerate(overlap):
        figures[f"overlap_{band}{band + 1}_pct"] = value * 100
    figures["delay_fast_ps"] = float(fast.min()) * 1e12
    figures["delay_slow_ps"] = float(slow.max()) * 1e12
    figures["overlap_pct"] = float(overlap.min()) * 100
    for name, value in levels.items():
        figures[f"{name}_level_v"] = value
    figures["supply_ps_per_mv"] = supply * 1e12
    curves = band_curves(vctrl, table, shape)
    fast_room, slow_room = rooms(curves, levels, fast, slow)
    figures["fast_room_pct"] = fast_room * 100
    figures["slow_room_pct"] = slow_room * 100

    # tiling between the check levels
    guarded = guard_overlaps(curves, levels)
    for band, value in enumerate(guarded):
        figures[f"guard_overlap_{band}{band + 1}_pct"] = value * 100
    figures["guard_overlap_pct"] = float(guarded.min()) * 100
    for band, ratio in enumerate(guard_ratios(curves, levels)):
        figures[f"band{band}_guard_ratio"] = ratio
    figures["band0_fast_check_ps"] = curves[0](levels["fast"]) * 1e12
    figures[f"band{BANDS - 1}_slow_check_ps"] = curves[BANDS - 1](levels["slow"]) * 1e12

    # the search at each frequency
    missing = []
    for name, frequency in FREQUENCIES.items():
        found = chosen_band(curves, levels, 1 / frequency, fast, slow)
        if found is None:
            missing.append(f"{frequency / 1e9:.1f} GHz")
            continue
        band, outside = found
        figures[f"band_{name}"] = band
        figures[f"margin_{name}_ps"] = margin(band, fast, slow, 1 / frequency) * 1e12
        figures[f"fallback_{name}"] = int(outside)
    return figures, missing


def line_bench(run):
    with ThreadPoolExecutor(max_workers=2) as pool:
        run.log("every band over the control range, then a supply step of "
                f"{SUPPLY_STEP * 1e3:.0f} mV in band {SUPPLY_BAND}")
        sweep = pool.submit(characterise, run)
        levels = pool.submit(pull_levels, run).result()
        vctrl, table, shape, supply = sweep.result()
    # keep the table beside the run for the datasheet's plots
    band, shape_vctrl, shape_delay = shape
    (run.folder / "bands.json").write_text(json.dumps(
        {"vdd": run.vdd, "vctrl": list(vctrl), "delay": table.tolist(), "levels": levels,
         "shape_band": band, "shape_vctrl": list(shape_vctrl),
         "shape_delay": list(shape_delay)}))
    return report(vctrl, table, supply, levels, shape)
