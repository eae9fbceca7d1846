#!/usr/bin/env python3
"""dactap loop bench."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import simrun  # noqa: E402
from bench_cells import used_leaves  # noqa: E402
import spicedata  # noqa: E402

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
ELEMENTS = 16
START_ERROR = 20e-12
PRESET_ICP = 2
SETTLED_CYCLES = 40
LEAVES = ["dactap_bias", "dactap_vtoi", "dactap_mcbl", "dactap_phgen", "dactap_tapbuf",
          "dactap_inbuf", "dactap_pfd", "dactap_cp", "dactap_startctl", "dactap_lockdet",
          "dactap_div4"]
PARENTS = ["dactap_vcdl", "dactap_core"]


def log(message):
    print(f"[loop] {message}", file=sys.stderr, flush=True)


class Run:
    """One run folder with the corner's header, the leaf cells and the parents."""

    def __init__(self, folder, header, cells, vdd, behavioural):
        self.folder = folder
        self.vdd = vdd
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(simrun.spiceinit_text())
        (folder / "header.spice").write_text(header)
        cells = swap_behavioural(cells, behavioural)
        (folder / "cells.spice").write_text(cells)
        parents = "\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in PARENTS)
        parents += "\n" + (HERE / "sampler.sp").read_text()
        (folder / "parents.spice").write_text(parents)

    def simulate(self, name, deck, stop_time):
        (self.folder / f"{name}.sp").write_text(deck)
        started = time.time()
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        log(f"{name}: ngspice took {time.time() - started:.0f} s")
        if result.returncode != 0:
            raise spicedata.SpiceDataError(f"ngspice exited {result.returncode} on {name}")
        spicedata.check_log(text, stop_time)
        return text


def subckt_names(text):
    return re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


def swap_behavioural(cells, names):
    """Replace the named leaf subcircuits by their behavioural stand-ins."""
    if not names:
        return cells
    for name in names:
        if name not in LEAVES:
            raise SystemExit(f"loop: no leaf {name}")
        pattern = re.compile(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*\n", re.S | re.M | re.I)
        cells, count = pattern.subn("", cells)
        if count != 1:
            raise SystemExit(f"loop: {name} found {count} times in the netlist")
        cells += "\n" + (HERE / "behavioural" / f"{name}.sp").read_text()
    return (HERE / "behavioural" / "common.sp").read_text() + "\n" + cells


def signoff_run(behavioural, name="loop", required=LEAVES):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise SystemExit(f"loop: {key} is not set; use --dev CORNER outside signoff")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    missing = [cell for cell in required if cell not in subckt_names(cells)]
    if missing:
        raise SystemExit("loop: the netlist lacks " + ", ".join(missing))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / name
    return Run(folder, header, cells, float(os.environ["SIGNOFF_VDD"]), behavioural)


def dev_run(corner, behavioural, tag):
    corners = simrun.corner_table()
    if corner not in corners:
        raise SystemExit(f"loop: no corner {corner}")
    cells = "\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in LEAVES)
    folder = ROOT / "build" / "dev" / f"loop-{corner}{tag}"
    return Run(folder, simrun.header_text(corners[corner]), cells, corners[corner]["vdd"],
               behavioural)


# The whole loop's operating point converged at tt only with noopiter and a looser abstol,
# which keeps Newton from chasing leakage in the off latches; every deck here keeps them.
DECK_HEAD = """\
.include header.spice
.include cells.spice
.include parents.spice
.options method=trap abstol=1e-10 noopiter
"""


HOLD = 3 * PERIOD
VCTRL_POINTS = 5
# Largest time step of the line and loop runs. At tt, 2 ps against 1 ps moved the static
# phase error by 0.05 ps and the ripple jitter by under 0.001 ps, and cut the run time by 40%;
# 4 ps moved the jitter to 0.03 ps, and 8 ps stopped the run (timestep too small).
MAX_STEP = 2e-12


def line_deck(vdd, stop_time, band_wave, vctrl_wave):
    """A short line between real bias, V-to-I and receiver, with band and vctrl stepped in time."""
    lines = ["dactap line sweep", DECK_HEAD,
             "Vdd vdd 0 {vdd}",
             f"Vck ckr 0 pulse(0 {{vdd}} 50p 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})",
             "Rck ckr ck 50",
             "Ven en 0 {vdd}"]
    for bit in range(3):
        lines.append(f"Vb{bit} b{bit}r 0 pwl({band_wave[bit]})")
        lines.append(f"Rb{bit} b{bit}r b{bit} 1k")
    lines += [f"Vc vctrl 0 pwl({vctrl_wave})",
              "Xbias en vbn vdd 0 dactap_bias",
              "Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi",
              "Xin ck en en lin refx vdd 0 dactap_inbuf",
              "Xdr refx refd vpb b0 b1 b2 vdd 0 dactap_mcbl",
              "Xdl lin t0 vpb b0 b1 b2 vdd 0 dactap_mcbl",
              "Xe1 t0 t1 vpb b0 b1 b2 vdd 0 dactap_mcbl",
              "Xe2 t1 t2 vpb b0 b1 b2 vdd 0 dactap_mcbl",
              "Xe3 t2 t3 vpb b0 b1 b2 vdd 0 dactap_mcbl",
              "Xe4 t3 t4 vpb b0 b1 b2 vdd 0 dactap_mcbl",
              "Xdo t4 tdo vpb b0 b1 b2 vdd 0 dactap_mcbl",
              "* tap loads as in the line, two phgen inputs on each even tap",
              "Xga t2 t4 pa vdd 0 dactap_phgen",
              "Xgb t4 t2 pb vdd 0 dactap_phgen",
              ".control",
              f"tran 0.5p {stop_time:.4e} 0 {MAX_STEP:.0e}",
              "wrdata line.txt v(t0) v(t4)",
              "let reached = time[length(time)-1]",
              'echo "reached = $&reached"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stepped(values, vdd, edge=20e-12):
    """PWL text that holds each value for one HOLD, with short ramps between."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values):
        start = index * HOLD
        if index:
            points.append((start + edge, value))
        points.append((start + HOLD, value))
    return " ".join(f"{time:.5e} {value:.5f}" for time, value in points)


def sweep_line(run, points):
    """Element delay at each (band, vctrl) point, one hold each in one transient."""
    vdd = run.vdd
    bands = [band for band, _ in points]
    band_wave = [stepped([((band >> bit) & 1) * vdd for band in bands], vdd) for bit in range(3)]
    vctrl_wave = stepped([vctrl for _, vctrl in points], vdd)
    stop_time = len(points) * HOLD
    run.simulate("line", line_deck(vdd, stop_time, band_wave, vctrl_wave), stop_time)
    waves = spicedata.read_wrdata(run.folder / "line.txt", ["t0", "t4"])
    first = measure.crossings(*waves["t0"], vdd / 2)
    last = measure.crossings(*waves["t4"], vdd / 2)
    delays = []
    for index in range(len(points)):
        start, stop = index * HOLD, (index + 1) * HOLD
        # take the last edge that enters and leaves the four elements inside the hold
        leaving = last[(last > start + HOLD / 2) & (last < stop)]
        if leaving.size == 0:
            raise measure.MeasureError(f"no edge through the line in hold {index}")
        entering = first[first < leaving[-1]]
        delay = (leaving[-1] - entering[-1]) / 4
        if not 0 < delay < PERIOD / 4:
            raise measure.MeasureError(f"element delay {delay:.3e} s out of reason in hold {index}")
        delays.append(delay)
    return delays


def characterise(run):
    """Delay of every band at VCTRL_POINTS over the control range."""
    grid = np.linspace(0.15, run.vdd - 0.15, VCTRL_POINTS)
    points = [(band, vctrl) for band in range(8) for vctrl in grid]
    delays = np.array(sweep_line(run, points)).reshape(8, VCTRL_POINTS)
    return grid, delays


def choose_band(grid, delays):
    """Pick the band whose range holds T/16 with the most margin."""
    target = PERIOD / ELEMENTS
    best = None
    for band in range(8):
        slow, fast = delays[band, 0], delays[band, -1]
        margin = min(target - fast, slow - target)
        log(f"band {band}: {fast * 1e12:.2f} to {slow * 1e12:.2f} ps, margin {margin * 1e12:.2f} ps")
        if best is None or margin > best[1]:
            best = (band, margin)
    return best


def preset_vctrl(grid, delays, band):
    """vctrl for a line delay of T + 20 ps, or T - 20 ps where that side is out of reach."""
    line = delays[band] * ELEMENTS
    if np.any(np.diff(line) >= 0):
        raise measure.MeasureError("line delay does not fall with vctrl")
    for error in (START_ERROR, -START_ERROR):
        target = PERIOD + error
        if line[-1] <= target <= line[0]:
            return float(np.interp(target, line[::-1], grid[::-1])), error
    raise measure.MeasureError("neither side of a 20 ps start error is in the band's reach")


def preset_levels(band=None):
    """Static control inputs of the loop run, 0 or 1, with the preset pump code and band."""
    levels = {"bias_en": 1, "pump_en": 1, "park": 0, "fast": 0, "slow": 0,
              "i0": PRESET_ICP & 1, "i1": (PRESET_ICP >> 1) & 1}
    if band is not None:
        levels.update({f"b{bit}": (band >> bit) & 1 for bit in range(3)})
    return levels


def bias_point_deck(vctrl):
    """Bias, V-to-I and pump alone, at the loop's preset, for the loop run's starting state."""
    lines = ["dactap analog bias point", DECK_HEAD,
             ".subckt dactap_biascore bias_en vctrl up upb dn dnb pump_en park fast slow i0 i1 vdd vss",
             "Xbias bias_en vbn vdd vss dactap_bias",
             "Xvtoi vctrl vbn vpb vdd vss dactap_vtoi",
             "Xcp up upb dn dnb vbn i0 i1 pump_en park fast slow vctrl vdd vss dactap_cp",
             ".ends dactap_biascore",
             "Vdd vdd 0 {vdd}",
             f"Vc vctrl 0 {vctrl:.5f}"]
    statics = preset_levels() | {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    for name, level in statics.items():
        lines.append(f"V{name} {name} 0 {{{level}*vdd}}")
    lines += ["Xcore bias_en vctrl up upb dn dnb pump_en park fast slow i0 i1 vdd 0 dactap_biascore",
              ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


INNER = re.compile(r"^(xcore\.x(?:bias|vtoi|cp)\.\S+|xcore\.vbn|xcore\.vpb)\s+=\s+(\S+)$")


def bias_point(run, vctrl):
    """Node voltages inside bias, V-to-I and pump, as .ic lines for the loop deck."""
    text = run.simulate("bias", bias_point_deck(vctrl), None)
    values = {}
    for line in text.splitlines():
        match = INNER.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if "xcore.vbn" not in values or "xcore.vpb" not in values:
        raise spicedata.SpiceDataError("the bias point printed no vbn or vpb")
    return values


def loop_deck(band, vctrl, stop_time, start_time, vdd, start_state):
    phases = " ".join(f"ph{k}" for k in range(8))
    lines = ["dactap loop", DECK_HEAD,
             "Vdd vdd 0 dc {vdd} sin({vdd} {vripple} 100meg)",
             f"Vck ckr 0 pulse(0 {{vdd}} 100p 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})",
             "Rck ckr ck 50",
             f"Vstart startr 0 pwl(0 0 {start_time:.4e} 0 {start_time + 20e-12:.4e} {{vdd}})",
             "Rstart startr start 1k",
             "Vdivrst divr 0 pwl(0 {vdd} 200p {vdd} 220p 0)",
             "Rdivrst divr div_rst 1k"]
    for name, level in preset_levels(band).items():
        lines.append(f"V{name} {name}r 0 {{{level}*vdd}}")
        lines.append(f"R{name} {name}r {name} 1k")
    lines += [f"Xcore ck start bias_en pump_en park fast slow i0 i1 b0 b1 b2 div_rst {phases}"
              " ck4 late inwin ckok vctrl vdd 0 dactap_core",
              "Cck4 ck4 0 10f"]
    lines += [f"Xs{k} ph{k} vdd 0 dactap_sampler" for k in range(8)]
    # Start from the bias point of the analog blocks with every other node at zero: the whole
    # loop's own operating point does not converge at every corner.
    lines += [f".ic v(vctrl)={vctrl:.5f}"]
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(start_state.items())]
    lines += [".control",
              f"tran 1p {stop_time:.4e} 0 {MAX_STEP:.0e} uic",
              "wrdata loop.txt v(ck) v(xcore.refd) v(xcore.fb) "
              + " ".join(f"v(ph{k})" for k in range(8)) + " v(inwin) v(vctrl) i(vdd)",
              "let reached = time[length(time)-1]",
              'echo "reached = $&reached"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


WAVES = ["ck", "refd", "fb"] + [f"ph{k}" for k in range(8)] + ["inwin", "vctrl", "ivdd"]


def analyse(waves, vdd, start_time):
    level = vdd / 2
    ck_edges = measure.crossings(*waves["ck"], level)
    ref_edges = measure.crossings(*waves["refd"], level)
    fb_edges = measure.crossings(*waves["fb"], level)
    ref_edges = ref_edges[ref_edges > start_time]
    fb_edges = fb_edges[fb_edges > start_time]
    errors = measure.pair_errors(ref_edges, fb_edges, PERIOD)
    count = errors.size
    tail = measure.settled(errors, SETTLED_CYCLES)
    window = (ref_edges[count - SETTLED_CYCLES - 1], ref_edges[count - 1])
    figures = {"cycles": count, "start_error_ps": errors[0] * 1e12,
               "phase_offset_ps": tail.mean() * 1e12,
               "phase_error_ps": abs(tail.mean()) * 1e12}

    time_axis, inwin = waves["inwin"]
    span = (time_axis >= window[0]) & (time_axis <= window[1])
    inwin_high = bool(np.min(inwin[span]) > level)
    figures["inwin_min_v"] = float(np.min(inwin[span]))
    figures["locked"] = int(inwin_high and bool(np.all(np.abs(tail) <= 4e-12)))

    ph3_edges = measure.crossings(*waves["ph3"], level)
    ph3_edges = ph3_edges[(ph3_edges >= window[0]) & (ph3_edges <= window[1])]
    delays = measure.edge_delays(ck_edges, ph3_edges, PERIOD)
    figures["dj_tap8_ps"] = measure.peak_to_peak(delays) * 1e12

    figures["power_mw"] = measure.mean_power(*waves["ivdd"], vdd, *window) * 1e3

    # Supply ripple can keep the error from settling; the figure is then left out, and so is
    # anything that the model comparison builds on it.
    try:
        settle = measure.settling_time(ref_edges[:count], errors, ref_edges[0], errors[0])
        figures["settled"] = 1
        figures["settle_ns"] = settle * 1e9
    except measure.MeasureError as error:
        log(f"settling: {error}")
        figures["settled"] = 0

    phase_edges = [measure.crossings(*waves[f"ph{k}"], level) for k in range(8)]
    first = phase_edges[0][phase_edges[0] >= window[0]][-2]
    one_cycle = [first] + [edges[edges > first][0] for edges in phase_edges[1:]]
    space = measure.spacings(one_cycle, PERIOD)
    for k, value in enumerate(space):
        figures[f"spacing_{k}_ps"] = value * 1e12
    figures["loop_spacing_error_ps"] = measure.spacing_error(one_cycle, PERIOD) * 1e12
    figures["vctrl_final_v"] = float(np.interp(window[1], *waves["vctrl"]))
    return figures


def loop(args):
    started = time.time()
    behavioural = [name for name in (args.behavioural or "").split(",") if name]
    if behavioural == ["all"]:
        behavioural = list(LEAVES)
    run = dev_run(args.dev, behavioural, args.tag) if args.dev else signoff_run(behavioural)
    vdd = run.vdd

    grid, delays = characterise(run)
    band, margin = choose_band(grid, delays)
    vctrl, error = preset_vctrl(grid, delays, band)
    log(f"band {band}, margin {margin * 1e12:.2f} ps, vctrl {vctrl:.4f} V for {error * 1e12:+.0f} ps")

    start_time = 1.0e-9
    stop_time = start_time + args.cycles * PERIOD
    start_state = bias_point(run, vctrl)
    run.simulate("loop", loop_deck(band, vctrl, stop_time, start_time, vdd, start_state), stop_time)
    waves = spicedata.read_wrdata(run.folder / "loop.txt", WAVES)
    figures = analyse(waves, vdd, start_time)

    print(f"band = {band}")
    print(f"band_margin_ps = {margin * 1e12:.3f}")
    print(f"icp = {PRESET_ICP}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    return 0


ECHOED = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")


def deck(args):
    """Run a plain ngspice deck on the corner's header and cells, and pass on its figures."""
    started = time.time()
    path = ROOT / args.deck
    source = path.read_text()
    required = used_leaves(source, LEAVES)
    run = dev_run(args.dev, [], args.tag) if args.dev else signoff_run([], path.stem, required)
    text = run.simulate(path.stem, source, None)
    figures = [line for line in text.splitlines() if ECHOED.match(line)]
    if not figures:
        raise spicedata.SpiceDataError(f"{path.name} printed no figures")
    names = [ECHOED.match(line).group(1) for line in figures]
    if len(set(names)) != len(names):
        raise spicedata.SpiceDataError(f"{path.name} printed a figure twice")
    print("\n".join(figures))
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "deck"])
    parser.add_argument("deck", nargs="?", help="with deck: the ngspice deck, from the project root")
    parser.add_argument("--dev", metavar="CORNER", help="design run outside signoff")
    parser.add_argument("--behavioural", metavar="LEAVES",
                        help="comma-separated leaves replaced by behavioural stand-ins")
    parser.add_argument("--tag", default="", help="suffix of the design run folder")
    parser.add_argument("--cycles", type=int, default=80, help="input cycles after start")
    args = parser.parse_args()
    try:
        if args.bench == "deck":
            if not args.deck:
                parser.error("deck needs the path of a deck")
            return deck(args)
        return loop(args)
    except (measure.MeasureError, spicedata.SpiceDataError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
