"""Balance bench: static phase error of the detector and pump with vctrl held."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import draws
import measure
import modelset
import parallel
import runs
import spicedata

HERE = runs.HERE
ELEMENTS = 16
SEEDS = tuple(range(1, 11))
DRAWN = {"dactap_pfd": "Xpfd", "dactap_cp": "Xcp"}
WORKERS = 2
MERGED_CELLS = ("dactap_bias", "dactap_vtoi", "dactap_mcbl", "dactap_phgen")
# A die's detector and pump run each group of identical parallel instances as one with the mean
# of their draws, to first order the same die; the nominal die merges them as well.
MERGED_DRAWS = ("dactap_cp", "dactap_pfd")

# vctrl from CONTROL_MARGIN to vdd - CONTROL_MARGIN in steps of at most GRID_STEP
CONTROL_MARGIN = 0.15
GRID_STEP = 0.05

# input frequencies the bands must serve
FASTEST = 1 / 2.4e9
SLOWEST = 1 / 1.6e9

# Four compares a run, skews 2.5 ps apart; the first compare runs from the operating point and is
# dropped. The balance must lie inside the span of the three kept, or the run is taken again
# centred on the last estimate, at most RETRIES times.
COMPARES = 4
WARM = 1
SKEW_STEP = 2.5e-12
FIRST_EDGE = 300e-12
RETRIES = 2

# The charge per skew of each step of a run may differ by at most this factor. At ff the pump
# delivers about a third more charge per picosecond where up is the longer pulse than where
# down is, a kink at the balance itself, so the zero is read between the two compares that
# straddle it rather than from one straight line.
GAIN_SPREAD = 2.0

# The paths' share (through the line's ends less at the pins) is taken at the ends and middle
# of the range, and a die's offset from the nominal die at the ends; where the two ends of a die
# differ by more than DIE_AGREEMENT the die runs at the middle of the range as well, and where
# the middle lies more than DIE_AGREEMENT off the line between the ends, over the whole grid.
DIE_AGREEMENT = 0.5e-12
# A die runs first at the lowest and the highest assigned code. Where its offsets at the two
# codes agree within DIE_AGREEMENT at both ends of the range, the offset of its detector and pump
# is shown not to move with the code, and each code between takes the offsets of both outer
# codes, each judged; where they differ, the die runs at every code.

PUMP_INCLUDE = "balance_pump.sp"
THROUGH_LINE = "balance_tb.sp"
AT_PINS = "balance_pins_tb.sp"
PARAM_LINE = re.compile(r"^\.param vc=.*$", re.MULTILINE)
TRAN_LINE = re.compile(r"^tran 1p \S+ 0 2p$", re.MULTILINE)
CODE_TABLE = re.compile(r"ICP_(BELOW_PARK|ABOVE_PARK|OUTSIDE_GUARD) = \{([^}]*)\}", re.S)
TABLES = ("below_park", "above_park", "outside_guard")


class BalanceError(measure.MeasureError):
    """A balance that the bench could not decide."""


def vctrl_grid(vdd):
    """vctrl from the bottom to the top of the control range in equal steps of at most GRID_STEP."""
    span = vdd - 2 * CONTROL_MARGIN
    if span <= 0:
        raise BalanceError(f"no control range at vdd {vdd} V")
    steps = math.ceil(span / GRID_STEP - 1e-9)
    return np.linspace(CONTROL_MARGIN, vdd - CONTROL_MARGIN, steps + 1)


def code_tables(rtl_text):
    """The logic's pump code of each band below park, above park and outside the guard, band 0
    first."""
    tables = {}
    for name, body in CODE_TABLE.findall(rtl_text):
        if name.lower() in tables:
            raise BalanceError(f"the logic holds two ICP_{name} tables")
        codes = [int(value) for value in re.findall(r"2'd(\d)", body)]
        if len(codes) != 8:
            raise BalanceError(f"ICP_{name} holds {len(codes)} codes, not 8")
        tables[name.lower()] = codes[::-1]
    missing = [f"ICP_{name.upper()}" for name in TABLES if name not in tables]
    if missing:
        raise BalanceError("the logic holds no " + ", ".join(missing))
    return tables


def lock_code(tables, band, vctrl, levels):
    """The pump code that the logic gives a lock at vctrl in band: the table outside the guard
    below the slow level (a start between bands), above park after the centre move, and below
    park otherwise."""
    if levels.get("park_v") is None or levels.get("slow_v") is None:
        raise BalanceError("the parameter set holds no park or slow level")
    if vctrl < levels["slow_v"]:
        return tables["outside_guard"][band]
    if vctrl > levels["park_v"]:
        return tables["above_park"][band]
    return tables["below_park"][band]


def served_bands(line_delay, vlo, vhi, points=41):
    """Bands whose line delay over the control range reaches into 1.6 to 2.4 GHz."""
    served = []
    for band in range(8):
        delays = [ELEMENTS * line_delay(band, value) for value in np.linspace(vlo, vhi, points)]
        if min(delays) <= SLOWEST and max(delays) >= FASTEST:
            served.append(band)
    if not served:
        raise BalanceError("no band serves 1.6 to 2.4 GHz")
    return served


def assigned_codes(tables, served):
    """Each pump code that a table gives a served band, with the lowest such band."""
    codes = {}
    for band in served:
        for table in tables:
            codes.setdefault(table[band], band)
    return dict(sorted(codes.items()))


def compares(waves, vdd, period, reference="fbr", line="fb", first=FIRST_EDGE, count=COMPARES):
    """Skew t(line) - t(reference) and the charge into the holding source of every compare
    after the first.

    Each compare's window runs from 0.4 of a period ahead of its reference edge to 0.6 after it,
    so the windows tile the run and take the pump's idle current as well.
    """
    time, current = (np.asarray(values, dtype=float) for values in waves["i"])
    ref_edges = measure.crossings(*waves[reference], vdd / 2)
    line_edges = measure.crossings(*waves[line], vdd / 2)
    if ref_edges.size < count:
        raise BalanceError(f"{ref_edges.size} reference edges, expected {count}")
    if abs(ref_edges[0] - first) > 0.4 * period:
        raise BalanceError("the first reference edge lies far from the first compare")
    skews, charges = [], []
    for edge in ref_edges[WARM:count]:
        start, stop = edge - 0.4 * period, edge + 0.6 * period
        if time[0] > start or time[-1] < stop - 1e-15:
            raise BalanceError(f"the run does not cover the compare at {edge:.4e} s")
        near = line_edges[(line_edges >= start) & (line_edges < stop)]
        if near.size != 1:
            raise BalanceError(f"{near.size} line edges in the compare at {edge:.4e} s")
        inside = (time >= start) & (time <= stop)
        skews.append(near[0] - edge)
        charges.append(np.trapezoid(current[inside], time[inside]))
    return np.array(skews), np.array(charges)


def balance(skews, charges):
    """Skew of no net charge, between the two compares that straddle it, and the charge per
    second of skew over the run.

    A later line edge lengthens up, so the charge must rise from compare to compare, and the
    charge per skew of no step may differ from another's by more than GAIN_SPREAD; the zero
    must lie inside the skews run, or the straight line through the run estimates it.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or skews.size < 3:
        raise BalanceError("three or more compares are needed")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise BalanceError("a skew or charge is not finite")
    if np.any(np.diff(skews) <= 0):
        raise BalanceError("the skews do not rise from compare to compare")
    gain, intercept = np.polyfit(skews, charges, 1)
    slopes = np.diff(charges) / np.diff(skews)
    if not (gain > 0 and np.all(slopes > 0)):
        raise BalanceError("the charge falls as the line edge comes later (charge per skew "
                           + ", ".join(f"{value:.3e}" for value in slopes) + " A)")
    if slopes.max() > GAIN_SPREAD * slopes.min():
        raise BalanceError(f"the charge per skew runs from {slopes.min():.3e} to "
                           f"{slopes.max():.3e} A, more than {GAIN_SPREAD:g}-fold")
    if not charges[0] <= 0 <= charges[-1]:
        raise OutsideSpan(-intercept / gain)
    zero = np.interp(0.0, charges, skews)
    return float(zero), float(gain)


class OutsideSpan(BalanceError):
    """A balance outside the skews run; its estimate centres the next run."""

    def __init__(self, estimate):
        super().__init__(f"the balance at {estimate * 1e12:.2f} ps lies outside the skews run")
        self.estimate = estimate


def worst(errors):
    """The largest magnitude of a set of static errors, with its sign."""
    values = np.asarray(list(errors), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BalanceError("no finite static error to judge")
    return float(values[np.argmax(np.abs(values))])


def outer_codes(codes):
    """The lowest and the highest of the assigned codes, at which every die runs first."""
    codes = sorted(set(codes))
    if not codes:
        raise BalanceError("no pump code is assigned")
    return [codes[0]] if len(codes) == 1 else [codes[0], codes[-1]]


def codes_agree(low_ends, high_ends, agreement=DIE_AGREEMENT):
    """Whether a die's offsets at the lowest and highest code agree at both ends of the range."""
    low, high = np.asarray(low_ends, dtype=float), np.asarray(high_ends, dtype=float)
    if low.shape != (2,) or high.shape != (2,) or not np.all(np.isfinite(low)) \
            or not np.all(np.isfinite(high)):
        raise BalanceError("a die's offsets at the outer codes need two finite ends each")
    return bool(np.all(np.abs(high - low) <= agreement))


def die_errors(grid, nominal, die_points, die_offsets):
    """A die's static error over the grid: the nominal die's, plus the die's own offset from it
    interpolated between the points where the die ran."""
    grid = np.asarray(grid, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    die_points = np.asarray(die_points, dtype=float)
    die_offsets = np.asarray(die_offsets, dtype=float)
    if grid.shape != nominal.shape or die_points.shape != die_offsets.shape or die_points.size < 2:
        raise BalanceError("a die needs offsets at two or more points of the grid")
    if die_points[0] > grid[0] + 1e-9 or die_points[-1] < grid[-1] - 1e-9:
        raise BalanceError("a die's points do not span the grid")
    return nominal + np.interp(grid, die_points, die_offsets)


# decks and runs
def deck_text(source, vc, vpb, code, band, period, skew0, dskew=SKEW_STEP, compares=COMPARES):
    """The plain deck with the point's .param values and its stop time after its compares."""
    params = (f".param vc={vc:.5f} vpb={vpb:.6f} code={code} band={band} "
              f"period={period * 1e12:.4f}p skew0={skew0 * 1e12:.4f}p dskew={dskew * 1e12:g}p")
    text, count = PARAM_LINE.subn(params, source)
    # vc goes into the deck with five decimals, as the vpb points do
    stop = FIRST_EDGE + (compares - 0.25) * period
    text, tran = TRAN_LINE.subn(f"tran 1p {stop:.6e} 0 2p", text)
    if count != 1 or tran != 1:
        raise BalanceError("the deck has no single point .param line or tran line")
    return text, stop


def vpb_deck(grid):
    lines = ["dactap balance vpb", runs.DECK_HEAD, "Vdd vdd 0 {vdd}",
             f"Vc vctrl 0 {grid[0]:.5f}",
             "Xbias vdd vbn vdd 0 dactap_bias",
             "Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi",
             ".control"]
    for index, value in enumerate(grid):
        lines += [f"alter vc dc = {value:.5f}", "op", f"let vpb_{index} = v(vpb)",
                  f'echo "vpb_{index} = $&vpb_{index}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def vpb_levels(run, grid):
    """vpb that the V-to-I gives at each grid point."""
    text = run.simulate("vpb", vpb_deck(grid), None)
    names = [f"vpb_{index}" for index in range(grid.size)]
    printed = spicedata.read_figures(text, names)
    levels = np.array([printed[name] for name in names])
    if np.any(levels <= 0) or np.any(levels >= run.vdd):
        raise BalanceError("vpb lies outside the supply at a grid point")
    return dict(zip(np.round(grid, 6), levels))


def drawn_cells(cells_text, seed):
    """The cells with the detector and pump replaced by copies drawn for seed, under their own
    names, so the plain decks run the die unchanged. The pump's identical parallel instances run
    as one with the mean of their draws (MERGED_DRAWS)."""
    library = draws.subcircuits(cells_text)
    for cell, instance in DRAWN.items():
        if cell not in library:
            raise BalanceError(f"the netlist has no {cell}")
        ports, body = library[cell]
        name, text, _ = draws.drawn_copy(cell, ports, body, seed, instance,
                                         merged=cell in MERGED_DRAWS)
        text = text.replace(f".subckt {name} ", f".subckt {cell} ").replace(f".ends {name}", f".ends {cell}")
        pattern = re.compile(rf"^\s*\.subckt\s+{cell}\b.*?^\s*\.ends\b[^\n]*\n", re.S | re.M | re.I)
        cells_text, count = pattern.subn(lambda _: text, cells_text)
        if count != 1:
            raise BalanceError(f"{cell} found {count} times in the netlist")
    return cells_text


class Point:
    """One held vctrl at one code and band."""

    def __init__(self, code, band, vc, vpb, period):
        self.code, self.band, self.vc, self.vpb, self.period = code, band, vc, vpb, period

    def tag(self):
        return f"c{self.code}-{self.vc * 1000:.0f}mv"


def simulate_point(run, name, text, stop):
    """One run of a point; where the operating point fails by gmin and source stepping from zero
    (noopiter), the run is taken again with Newton's own iterations first. At ff the deck through
    the line's ends at code 0 and the top of the range needed it."""
    try:
        return run.simulate(name, text, stop, stepped_singular=True)
    except spicedata.SpiceDataError:
        if " noopiter" not in text:
            raise
        run.log(f"{name}: taken again without noopiter")
        return run.simulate(f"{name}-newton", text.replace(" noopiter", ""), stop,
                            stepped_singular=True)


def run_point(run, deck, point, through_line):
    """Static error t(t16) - t(refd) (through the line's ends) or t(fb) - t(fbr) (at the pins)
    at the balance, and the gain, taking the run again once if the balance lies outside it."""
    source = (HERE / deck).read_text()
    centre = 0.0
    for attempt in range(RETRIES + 1):
        skew0 = centre - (COMPARES - WARM) / 2 * SKEW_STEP - 0.5 * SKEW_STEP
        text, stop = deck_text(source, point.vc, point.vpb, point.code, point.band,
                               point.period, skew0)
        name = f"{'line' if through_line else 'pins'}-{point.tag()}-{attempt}"
        text = text.replace("wrdata balance.txt", f"wrdata {name}.txt")
        (run.folder / f"{name}.txt").unlink(missing_ok=True)
        simulate_point(run, name, text, stop)
        if through_line:
            waves = spicedata.read_wrdata(run.folder / f"{name}.txt",
                                          ["i", "refd", "t16", "fbr", "fb"])
            skews, charges = compares(waves, run.vdd, point.period, "refd", "t16")
        else:
            waves = spicedata.read_wrdata(run.folder / f"{name}.txt", ["i", "fbr", "fb"])
            skews, charges = compares(waves, run.vdd, point.period)
        try:
            return balance(skews, charges)
        except OutsideSpan as outside:
            if attempt == RETRIES:
                raise BalanceError(f"{run.folder.name} {name}: {outside}") from None
            centre = outside.estimate
        except BalanceError as error:
            raise BalanceError(f"{run.folder.name} {name}: {error}") from None
    raise BalanceError("no attempt left")


def die_run(run, seed, prefix=""):
    """A run folder of its own for a die: the nominal cells, or those drawn for seed."""
    child = run.child(prefix + ("nominal" if seed is None else f"seed{seed:02d}"))
    for include in (PUMP_INCLUDE,):
        (child.folder / include).write_text((HERE / include).read_text())
    cells = child.folder / "cells.spice"
    if seed is None:
        cells.write_text(parallel.merge(cells.read_text(), list(DRAWN)))
    else:
        cells.write_text(drawn_cells(cells.read_text(), seed))
    return child


def plan(run, corner):
    """Grid, vpb at each point, and the band and period of each assigned code."""
    grid = vctrl_grid(run.vdd)
    params = modelset.read_params(runs.ROOT / "model" / "params" / f"{corner}.sv")

    def delay(band, value):
        return modelset.element_delay(band, value, params)

    tables = code_tables((runs.ROOT / "rtl" / "dactap_ctrl.sv").read_text())
    served = served_bands(delay, grid[0], grid[-1])
    codes = assigned_codes(tables.values(), served)
    vpb = vpb_levels(run, grid)
    points = {code: [Point(code, band, value, vpb[round(value, 6)],
                           ELEMENTS * delay(band, value)) for value in grid]
              for code, band in codes.items()}
    run.log(f"bands served {served}, codes {list(codes)} (bands {list(codes.values())}), "
            f"vctrl {grid[0]:.3f} to {grid[-1]:.3f} V in {grid.size} points")
    return grid, points


def ends_and_middle(points):
    return [points[0], points[len(points) // 2], points[-1]]


def balance_bench(run, corner, seeds=SEEDS):
    grid, points = plan(run, corner)
    nominal = die_run(run, None)
    dies = {seed: die_run(run, seed) for seed in seeds}

    # nominal die at the pins over the grid, and through the line's ends at three points
    jobs = [(nominal, AT_PINS, point, False, None) for rows in points.values() for point in rows]
    jobs += [(nominal, THROUGH_LINE, point, True, None)
             for rows in points.values() for point in ends_and_middle(rows)]
    # dies at the pins at the ends of the range, at the outer codes
    outer = outer_codes(points)
    jobs += [(dies[seed], AT_PINS, point, False, seed) for seed in seeds
             for code in outer for point in (points[code][0], points[code][-1])]
    results = execute(jobs)

    def offset(seed, point):
        return results[(seed, False, point.tag())][0] - results[(None, False, point.tag())][0]

    # a die whose offsets at the outer codes differ runs at the codes between them too
    inner = [code for code in points if code not in outer]
    own_codes = {seed: list(outer) for seed in seeds}
    for seed in seeds if inner else ():
        ends = [[offset(seed, points[code][0]), offset(seed, points[code][-1])] for code in outer]
        if not codes_agree(*ends):
            run.log(f"seed {seed}: offsets {ends[0][0] * 1e12:+.2f}, {ends[0][1] * 1e12:+.2f} ps "
                    f"at code {outer[0]} and {ends[1][0] * 1e12:+.2f}, {ends[1][1] * 1e12:+.2f} "
                    f"ps at code {outer[1]}, so codes {inner} run too")
            own_codes[seed] += inner
    more = [(dies[seed], AT_PINS, point, False, seed) for seed in seeds for code in inner
            if code in own_codes[seed] for point in (points[code][0], points[code][-1])]
    results.update(execute(more))
    jobs += more

    # a die whose offset from the nominal die moves over the range runs at the middle, and one
    # whose offset bends there over the whole grid
    middles = []
    for seed in seeds:
        for rows in (points[code] for code in own_codes[seed]):
            ends = [offset(seed, rows[0]), offset(seed, rows[-1])]
            if abs(ends[1] - ends[0]) > DIE_AGREEMENT:
                run.log(f"seed {seed} at code {rows[0].code}: offset {ends[0] * 1e12:+.2f} "
                        f"and {ends[1] * 1e12:+.2f} ps at the ends, so the middle runs")
                middles.append((seed, rows))
    more = [(dies[seed], AT_PINS, rows[len(rows) // 2], False, seed) for seed, rows in middles]
    results.update(execute(more))
    jobs += more
    rest = []
    for seed, rows in middles:
        middle = rows[len(rows) // 2]
        line = np.interp(middle.vc, [rows[0].vc, rows[-1].vc],
                         [offset(seed, rows[0]), offset(seed, rows[-1])])
        if abs(offset(seed, middle) - line) > DIE_AGREEMENT:
            run.log(f"seed {seed} at code {rows[0].code}: offset "
                    f"{offset(seed, middle) * 1e12:+.2f} ps at the middle against "
                    f"{line * 1e12:+.2f} between the ends, so every point runs")
            rest += [(dies[seed], AT_PINS, point, False, seed) for point in rows[1:-1]
                     if point is not middle]
    results.update(execute(rest))
    jobs += rest

    table = []
    figures = {"nominal": [], "dies": []}
    for code, rows in points.items():
        pins = np.array([results[(None, False, point.tag())][0] for point in rows])
        line_points = ends_and_middle(rows)
        paths = np.array([results[(None, True, point.tag())][0]
                          - results[(None, False, point.tag())][0] for point in line_points])
        path = np.interp(grid, [point.vc for point in line_points], paths)
        nominal_errors = pins + path
        figures["nominal"] += list(nominal_errors)
        for index, point in enumerate(rows):
            zero, gain = results[(None, False, point.tag())]
            table.append(("nominal", code, point.band, point.vc, nominal_errors[index],
                          path[index], gain))
        for seed in seeds:
            # a code the die did not run takes the offsets of each outer code in turn
            for source in ([code] if code in own_codes[seed] else outer):
                ran = [point for point in points[source]
                       if (seed, False, point.tag()) in results]
                offsets = [offset(seed, point) for point in ran]
                errors = die_errors(grid, nominal_errors, [point.vc for point in ran], offsets)
                figures["dies"] += list(errors)
                label = f"seed {seed}" + ("" if source == code else f" (c{source})")
                for point, value in zip(ran, offsets):
                    index = [row.vc for row in rows].index(point.vc)
                    gain = results[(seed, False, point.tag())][1]
                    table.append((label, code, rows[index].band, point.vc, errors[index],
                                  value, gain))
    log_table(run, table)
    return {"static_error_worst_ps": abs(worst(figures["nominal"] + figures["dies"])) * 1e12,
            "static_error_nominal_worst_ps": worst(figures["nominal"]) * 1e12,
            "static_error_dies_worst_ps": worst(figures["dies"]) * 1e12,
            "balance_points": len(jobs)}


def execute(jobs):
    """Every (run, deck, point) job, two at a time, keyed by seed, deck and point."""
    def one(job):
        child, deck, point, through_line, seed = job
        return (seed, through_line, point.tag()), run_point(child, deck, point, through_line)

    # one worker a die folder at a time, so no two runs write the same files
    by_folder = {}
    for job in jobs:
        by_folder.setdefault(job[0].folder, []).append(job)

    def folder_jobs(items):
        return [one(job) for job in items]

    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for pairs in pool.map(folder_jobs, by_folder.values()):
            results.update(pairs)
    return results


def log_table(run, table):
    run.log("die            code band vctrl(V) error(ps) path/offset(ps) gain(uA)")
    for die, code, band, vc, error, share, gain in table:
        run.log(f"{die:<14} {code:>4} {band:>4} {vc:8.4f} {error * 1e12:+9.3f} "
                f"{share * 1e12:+15.3f} {gain * 1e6:8.1f}")
