"""Model fit decks: pump, and detector and start timing."""

import argparse
import re
import resource
import sys

import numpy as np

import measure
import runs
import spicedata
from measure import MeasureError
from runs import DECK_HEAD

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
PS = 1e-12
EDGE = 20e-12

# pump deck
VCTRL_POINTS = 5
CODES = 4
PRESET_CODE = 2
PUMP_INPUTS = ["up", "upb", "dn", "dnb", "en", "park", "fast", "slow", "i0", "i1"]
IDLE = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
STATES = [IDLE, {"up": 1, "upb": 0, "dn": 0, "dnb": 1}, {"up": 0, "upb": 1, "dn": 1, "dnb": 0}]
PULLS = {"park": 0.5, "fast": 0.57, "slow": 0.25}
PULL_STEP = 0.025
PULL_AGREEMENT = 0.01
AC_FREQUENCY = 10e6
BIAS_RISE = 1e-9
BIAS_STOP = 25e-9
BIAS_SHARE = 0.02
BIAS_HOLD = 2e-9
# vbn carries 4 fins of the V-to-I floor and 35 of the pump at code 2, all l=40n
BIAS_LOAD_FINS = 39

# timing deck
# Each side steps by 2.5 ps from 2 to 23.5 ps and the two sides interleave, so a window that
# lies 2 to 23.5 ps above the reset width is bracketed within 3 ps whatever the detector's
# offset; the detector's aligned pulse at ss is 26 ps against a window of 34 ps.
SKEWS = np.array([40, 22, 19.5, 17, 14.5, 12, 9.5, 7, 4.5, 2, 0,
                  -3.25, -5.75, -8.25, -10.75, -13.25, -15.75, -18.25, -20.75, -23.25,
                  -40]) * PS
CYCLES_PER_SKEW = 2
SECOND_SKEW = -20 * PS
FIRST_EDGE = 0.3e-9
SUPPLY_RAMP = 100e-12
# The reference source trails ck by 60 ps, so that the first pulses after a release land well
# after the start control's clear window, which ends about 25 ps after a rising ck edge at tt.
REF_DELAY = 60e-12
VPB = 0.1
STOP_CYCLES = 12
MIN_STOP = 5e-9
WINDOW_BRACKET = 3e-12
TIMING_WAVES = ["ck", "refd", "fb", "up", "dn", "inwin", "ckok", "en_line", "en_ref", "late", "ck4"]


def vctrl_grid(vdd):
    return np.linspace(0.15, vdd - 0.15, VCTRL_POINTS)


def code_levels(code):
    return {"i0": code & 1, "i1": (code >> 1) & 1}


def set_levels(levels, vdd):
    return [f"alter v{name} dc = {level * vdd:.6g}" for name, level in levels.items()]


# pump deck and its figures
CORE = runs.ROOT / "circuits" / "dactap_core.sp"
CONTROL_CAPACITOR = re.compile(r"^Cctrl vctrl vss (\{[^}]*\})\s*$", re.MULTILINE)


def control_capacitor(core_text):
    """The control capacitor's value as the core netlist gives it."""
    found = CONTROL_CAPACITOR.findall(core_text)
    if len(found) != 1:
        raise MeasureError("the core netlist has no single Cctrl on vctrl")
    return found[0]


# The pump's cap cuts any pulse held at DC, so the ends of its delay chains are held at their
# idle levels through 1 ohm: the DC decks read the currents that the cap lets through.
CAP_IDLE = ["Vcapu capu 0 0", "Rcapu capu xcp.upd 1",
            "Vcapd capd 0 {vdd}", "Rcapd capd xcp.dnbd 1"]


# The pump's servo sets vbp from its dummy node; decks that hold up or dn, or leave the dummy
# undriven, hold vbp at its idle level: VBP_HOLD sits on 1 Tohm until HOLD_VBP_IDLE has read
# that level from an operating point, and 'alter rvbp = 1' then holds it.
VBP_HOLD = ["Vvbp vbph 0 0", "Rvbp vbph xcp.vbp 1e12"]
HOLD_VBP_IDLE = ["op", "let vbp_idle = v(xcp.vbp)", "set vbp_held = $&vbp_idle",
                 "alter vvbp dc = $vbp_held"]


def pump_deck(vdd):
    grid = vctrl_grid(vdd)
    step = grid[1] - grid[0]
    sweep = f"dc vc {grid[0]:.6g} {grid[-1] + step / 100:.6g} {step:.6g}"
    lines = ["dactap pump fit", DECK_HEAD,
             "Vdd vdd 0 {vdd}",
             "Vbias_en bias_enr 0 {vdd}",
             "Rbias_en bias_enr bias_en 1k"]
    for name in PUMP_INPUTS:
        lines += [f"V{name} {name}r 0 0", f"R{name} {name}r {name} 1k"]
    lines += ["Xbias bias_en vbn vdd 0 dactap_bias",
              "Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi",
              "Xcp up upb dn dnb vbn i0 i1 en park fast slow vctrl vdd 0 dactap_cp",
              *CAP_IDLE,
              f"Cctrl vctrl 0 {control_capacitor(CORE.read_text())}",
              "* The pump's servo sets vbp while both switches face the dummy; a held up or dn",
              "* leaves the dummy one side's current alone and would run vbp to a rail, so vbp",
              "* is held at its idle level at mid-range while up or dn is held (1 ohm, 1 Tohm",
              "* otherwise). The DC currents are only logged: the model takes its currents from",
              "* the charge per compare.",
              *VBP_HOLD,
              "* vctrl held through 1 ohm, or left on 1 Tohm for the pulls",
              f"Vc hold 0 dc {grid[2]:.6g} ac 1",
              "Rhold hold vctrl 1",
              ".control",
              "set appendwrite"]

    # sweep idle, up and down at every code
    lines += set_levels({"en": 1, "park": 0, "fast": 0, "slow": 0}, vdd)
    middle = grid[VCTRL_POINTS // 2]
    for code in range(CODES):
        lines += set_levels(code_levels(code), vdd)
        lines += set_levels(IDLE, vdd) + [
            "alter rvbp = 1e12", f"alter vc dc = {middle:.6g}", *HOLD_VBP_IDLE]
        for state in STATES:
            hold = "alter rvbp = 1e12" if state == IDLE else "alter rvbp = 1"
            lines += set_levels(state, vdd) + [hold, sweep, "wrdata pump.txt i(vc)"]
        lines.append("alter rvbp = 1e12")
    lines += ["op", "let vbn_final = v(vbn)", 'echo "vbn_final = $&vbn_final"']

    # hold each pull open, then at two points; the disabled pump's servo stays held, since at
    # ff the servo's loop left the operating point of the slow pull without a solution
    lines += set_levels(IDLE | {"en": 0} | code_levels(PRESET_CODE), vdd) + ["alter rvbp = 1"]
    # The two points straddle the open level itself, wherever the divider put it.
    for name in PULLS:
        lines += [f"alter v{name} dc = {vdd:.6g}", "alter rhold = 1e12", "op",
                  f"let {name}_open = v(vctrl)", f'echo "{name}_open = $&{name}_open"',
                  "alter rhold = 1",
                  f"let {name}_vlow = {name}_open - {PULL_STEP:.6g}",
                  f"let {name}_vhigh = {name}_open + {PULL_STEP:.6g}",
                  f'echo "{name}_vlow = $&{name}_vlow"',
                  f'echo "{name}_vhigh = $&{name}_vhigh"',
                  # each op opens a new plot, so the levels travel as variables
                  f"set {name}_vl = $&{name}_vlow",
                  f"set {name}_vh = $&{name}_vhigh",
                  f"alter vc dc = ${name}_vl", "op",
                  f"let {name}_low = i(vc)", f'echo "{name}_low = $&{name}_low"',
                  f"alter vc dc = ${name}_vh", "op",
                  f"let {name}_high = i(vc)", f'echo "{name}_high = $&{name}_high"',
                  f"alter v{name} dc = 0"]

    # measure the capacitance, pump idle
    lines += set_levels({"en": 1}, vdd) + ["alter rvbp = 1e12"]
    for index, point in enumerate(grid):
        lines += [f"alter vc dc = {point:.6g}",
                  f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}",
                  f"let c_imag_{index} = imag(i(vc))",
                  f'echo "c_imag_{index} = $&c_imag_{index}"']

    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_step_deck(vdd):
    """A bias alone, loaded like vbn in the core, enabled after BIAS_RISE.

    It runs in a deck of its own: disabled beside the V-to-I and pump, its start detector left
    a singular matrix in the pump's DC sweeps at ff.
    """
    lines = ["dactap bias start", DECK_HEAD,
             "Vdd vdd 0 {vdd}",
             f"Vstep stepr 0 pwl(0 0 {BIAS_RISE:.4e} 0 {BIAS_RISE + EDGE:.4e} {vdd:.6g})",
             "Rstep stepr step 1k",
             "Xstep step vbs vdd 0 dactap_bias",
             "Vload load 0 0.35",
             f"Nload load vbs 0 0 nmos_lvt l=40n nfin={BIAS_LOAD_FINS}",
             ".control",
             f"tran 10p {BIAS_STOP:.4e} 0 50p",
             "wrdata bias.txt v(step) v(vbs)",
             "let reached = time[length(time)-1]",
             'echo "reached = $&reached"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


PUMP_FIGURES = (["vbn_final"]
                + [f"{name}_{point}" for name in PULLS for point in ("open", "vlow", "low", "vhigh", "high")]
                + [f"c_imag_{index}" for index in range(VCTRL_POINTS)])


def pump_currents(sweep, current, grid):
    """Up and down currents from the idle, up and down sweeps of every code, in that order."""
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    grid = np.asarray(grid, dtype=float)
    expected = np.tile(grid, CODES * len(STATES))
    if sweep.shape != expected.shape or current.shape != expected.shape:
        raise MeasureError(f"expected {expected.size} sweep points, have {sweep.size}")
    if not np.allclose(sweep, expected, rtol=0, atol=1e-6):
        raise MeasureError("the sweep points are not the vctrl grid")
    table = current.reshape(CODES, len(STATES), grid.size)
    i_up = table[:, 1] - table[:, 0]
    i_dn = table[:, 0] - table[:, 2]
    if not (np.all(i_up > 0) and np.all(i_dn > 0)):
        raise MeasureError("an up or down current is not positive")
    return i_up, i_dn


def thevenin(v_low, i_low, v_high, i_high):
    """Open voltage and resistance of a pull from the currents it drives into two held points.

    A current is positive into the holding source, so it falls as the held voltage rises.
    """
    values = np.array([v_low, i_low, v_high, i_high], dtype=float)
    if not np.all(np.isfinite(values)) or v_high <= v_low:
        raise MeasureError("a pull needs two finite points, the second one higher")
    resistance = (v_high - v_low) / (i_low - i_high)
    if not np.isfinite(resistance) or resistance <= 0:
        raise MeasureError("the pull's current does not fall as vctrl rises")
    return float(v_low + i_low * resistance), float(resistance)


def capacitance(imaginary, frequency):
    """Capacitance from the imaginary current into a 1 V AC source on the node."""
    imaginary = np.asarray(imaginary, dtype=float)
    if imaginary.size == 0 or not np.all(np.isfinite(imaginary)) or frequency <= 0:
        raise MeasureError("no finite AC current")
    value = -imaginary / (2 * np.pi * frequency)
    if np.any(value <= 0):
        raise MeasureError("the node shows no capacitance")
    return value


def settle_time(time, value, final, share=BIAS_SHARE, hold=BIAS_HOLD):
    """Time at which value comes within share of final and stays there to the end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.isfinite(final)):
        raise MeasureError("waveform or final value is not finite")
    if final == 0:
        raise MeasureError("a final value of zero gives no band")
    band = share * abs(final)
    deviation = np.abs(value - final)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        raise MeasureError("the value never leaves the band, so no start is seen")
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("the value has not settled by the end of the run")
    t0, t1 = time[last], time[last + 1]
    d0, d1 = deviation[last], deviation[last + 1]
    crossing = t0 + (d0 - band) * (t1 - t0) / (d0 - d1)
    if time[-1] - crossing < hold:
        raise MeasureError("the value settles too close to the end of the run")
    return float(crossing)


def bias_start(time, enable, vbn, final, vdd):
    """From en rising through half supply to vbn within 2% of its operating point."""
    rises = measure.crossings(time, enable, vdd / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"en rises {rises.size} times, expected once")
    settled = settle_time(time, vbn, final)
    if settled <= rises[0]:
        raise MeasureError("vbn settles before en rises")
    return float(settled - rises[0])


def pump_analysis(grid, sweep, current, printed, bias_waves, vdd):
    """Every pump figure from the swept currents, the printed values and the bias start."""
    i_up, i_dn = pump_currents(sweep, current, grid)
    figures = {"grid": np.asarray(grid, dtype=float), "i_up": i_up, "i_dn": i_dn}
    imaginary = [printed[f"c_imag_{index}"] for index in range(len(grid))]
    figures["c_ctrl"] = float(np.mean(capacitance(imaginary, AC_FREQUENCY)))
    for name in PULLS:
        fitted, resistance = thevenin(printed[f"{name}_vlow"], printed[f"{name}_low"],
                                      printed[f"{name}_vhigh"], printed[f"{name}_high"])
        level = printed[f"{name}_open"]
        if abs(fitted - level) > PULL_AGREEMENT:
            raise MeasureError(f"{name}: open level {level:.4f} V, two-point fit {fitted:.4f} V")
        figures[f"{name}_v"] = float(level)
        figures[f"{name}_r"] = resistance
    time, enable = bias_waves["step"]
    figures["bias_on"] = bias_start(time, enable, bias_waves["vbs"][1], printed["vbn_final"], vdd)
    return figures


def pump(run):
    """Pump currents, pulls and control capacitance from DC and AC runs, and the bias start."""
    vdd = run.vdd
    grid = vctrl_grid(vdd)
    for name in ("pump.txt", "bias.txt"):
        (run.folder / name).unlink(missing_ok=True)
    run.log(f"pump: {CODES} codes x {VCTRL_POINTS} points, 3 pulls, AC at 10 MHz, "
            f"bias start over {BIAS_STOP * 1e9:.0f} ns")
    text = run.simulate("pump", pump_deck(vdd), None)
    run.simulate("bias", bias_step_deck(vdd), BIAS_STOP)
    sweep, current = spicedata.read_wrdata(run.folder / "pump.txt", ["i"])["i"]
    printed = spicedata.read_figures(text, PUMP_FIGURES)
    bias_waves = spicedata.read_wrdata(run.folder / "bias.txt", ["step", "vbs"])
    figures = pump_analysis(grid, sweep, current, printed, bias_waves, vdd)
    middle = VCTRL_POINTS // 2
    up, down = figures["i_up"][PRESET_CODE, middle], figures["i_dn"][PRESET_CODE, middle]
    run.log(f"pump: code {PRESET_CODE} at {grid[middle]:.3f} V, up {up * 1e6:.1f} uA, "
            f"down {down * 1e6:.1f} uA")
    run.log(f"pump: c_ctrl {figures['c_ctrl'] * 1e15:.1f} fF, park {figures['park_v']:.4f} V "
            f"({figures['park_r'] / 1e3:.2f} kohm), bias on {figures['bias_on'] * 1e9:.2f} ns")
    (figures["pulse_skew"], figures["pulse_charge"], figures["near_skew"],
     figures["near_charge"]) = pump_pulses(run)
    figures["cap_skew"], figures["cap_charge"] = pump_caps(run)
    figures["vtoi_tau"] = vtoi_step(run)
    return figures


# pump charge per compare, driven by the detector
# The balance bench's plain deck at the detector's pins runs each code and grid point from its
# own operating point. A compare remembers the ones before it: after a 10 ps step of skew about
# 0.45 of the change is still missing a compare later. The gain beyond balance comes from
# compares whose skews step by 10 ps, as they move while the loop settles, and the balance from a
# train of equal compares at zero skew, as in lock. Stepped alone, the balance at ss, code 3 and
# 0.3745 V read -0.38 ps, where the train reads -1.10 ps and the transistor loop locks at -1.16 ps
# (design runs build/dev/pinscheck-ss); with trains alone, the model settled 23% slower than the
# transistors at ff (CI run on a clean clone of f47f2bb).
PULSE_TRAIN = 3
PINS_WAVES = ["i", "fbr", "fb"]

# The small-signal gain near balance comes from a second train, at NEAR_SKEW, against the train
# at zero skew: the balance of the nominal die lies between -1.5 and +0.5 ps at every code, so
# both trains sit within about 3 ps of it. The near train opens the stepped run's deck, ahead of
# its steps, so that it starts from the operating point as the zero train does. At ss, code 3
# and 0.3775 V the trains read 0.152 fC/ps within 2 ps of balance against 0.139 fC/ps over the
# steps of 10 ps; at tt and ff the two agree within 1% (design runs build/dev/exp-*-c*).
NEAR_SKEW = -2 * PS
PULSE_SKEWS = np.array([-2, -2, -2, -20, -10, 0, 10]) * PS
# compares kept of the pulse deck, counted after the warm one: the near train's last, then the
# steps at -10 and +10 ps
NEAR_KEPT = 1
STEP_KEPT = (3, 5)
PULSE_DECK = "fit_pulse_tb.sp"
PULSE_TABLE = "pulse_fb.txt"


def deck_at_pins(run, name, source, data, vctrl, code, period, skew0, dskew, count):
    """Skews and charges of the compares after the warm one of a plain deck at the detector's
    pins, run with the point's .param line, its data file renamed after the run."""
    import balance

    (run.folder / balance.PUMP_INCLUDE).write_text((runs.HERE / balance.PUMP_INCLUDE).read_text())
    text, stop = balance.deck_text(source, vctrl, VPB, code, 0, period, skew0, dskew, count)
    text = text.replace(f"wrdata {data}", f"wrdata {name}.txt")
    (run.folder / f"{name}.txt").unlink(missing_ok=True)
    run.simulate(name, text, stop, stepped_singular=True)
    waves = spicedata.read_wrdata(run.folder / f"{name}.txt", PINS_WAVES)
    return balance.compares(waves, run.vdd, period, count=count)


def pins_run(run, name, vctrl, code, period, skew0, dskew, count=None):
    """Skews and charges of the kept compares of one run of the plain deck at the pins, count
    compares in all (the balance bench's number where None)."""
    import balance

    count = balance.COMPARES if count is None else count
    source = (runs.HERE / balance.AT_PINS).read_text()
    return deck_at_pins(run, name, source, "balance.txt", vctrl, code, period, skew0, dskew, count)


def pulse_edges(skews, period, vdd):
    """Edge table of the line's input for compares at skews after the reference's edges."""
    import balance

    rises = balance.FIRST_EDGE + period * np.arange(len(skews)) + np.asarray(skews, dtype=float)
    return edge_table(pulse_text(rises, period / 2 - EDGE, EDGE, vdd))


def pulse_run(run, name, vctrl, code, period, skews=PULSE_SKEWS):
    """Skews and charges of every compare after the warm one of one run of the pulse deck."""
    import balance

    table = name + ".fb.txt"
    (run.folder / table).write_text(pulse_edges(skews, period, run.vdd))
    source = (runs.HERE / PULSE_DECK).read_text().replace(PULSE_TABLE, table)
    found, charges = deck_at_pins(run, name, source, "pulse.txt", vctrl, code, period, 0.0, 0.0,
                                  len(skews))
    wanted = np.asarray(skews, dtype=float)[balance.WARM:]
    if found.size != wanted.size or np.max(np.abs(found - wanted)) > 0.1 * PS:
        raise MeasureError(f"{name}: the compares' skews are not the table's")
    return found, charges


# Long compares for the pump's pulse caps, at the preset code and mid-range, two periods apart
# so that a down pulse 250 ps long does not reach back into the compare before it. Each side
# runs at a fixed skew and keeps its last compare.
CAP_SKEWS = np.array([250, -250]) * PS
CAP_SPACING = 2 * PERIOD


def pump_caps(run):
    """Pin skews and charges of a long up compare and a long down compare."""
    middle = vctrl_grid(run.vdd)[VCTRL_POINTS // 2]
    run.log(f"caps: code {PRESET_CODE} at {middle:.3f} V, skews "
            + " ".join(f"{value * 1e12:+.0f}" for value in CAP_SKEWS) + " ps")
    skews, charges = [], []
    for side, skew in zip(("up", "down"), CAP_SKEWS):
        found, charge = pins_run(run, f"cap_{side}", middle, PRESET_CODE, CAP_SPACING, skew, 0.0)
        skews.append(found[-1])
        charges.append(charge[-1])
    return np.array(skews), np.array(charges)


def pump_pulses(run):
    """Pin skews and charges by code and grid point: the compares at -10, 0 and +10 ps, the
    outer two stepped and the middle one the last of a train at zero skew, and the last of a
    train at NEAR_SKEW."""
    grid = vctrl_grid(run.vdd)
    run.log(f"pulses: {CODES} codes x {grid.size} points, a train of {PULSE_TRAIN - 1} at "
            f"{NEAR_SKEW * 1e12:+.0f} ps, then skews " + " ".join(
                f"{value * 1e12:+.0f}" for value in PULSE_SKEWS[PULSE_TRAIN:])
            + f" ps, and a train of {PULSE_TRAIN} at 0 ps")
    skews = np.zeros((CODES, grid.size, 3))
    charges = np.zeros_like(skews)
    near_skews = np.zeros((CODES, grid.size))
    near_charges = np.zeros_like(near_skews)
    for code in range(CODES):
        for index, point in enumerate(grid):
            found, charge = pulse_run(run, f"pulse_{code}_{index}", point, code, PERIOD)
            skews[code, index, [0, 2]] = found[list(STEP_KEPT)]
            charges[code, index, [0, 2]] = charge[list(STEP_KEPT)]
            near_skews[code, index], near_charges[code, index] = found[NEAR_KEPT], charge[NEAR_KEPT]
            found, charge = pins_run(run, f"train_{code}_{index}", point, code, PERIOD, 0.0, 0.0,
                                     PULSE_TRAIN)
            skews[code, index, 1], charges[code, index, 1] = found[-1], charge[-1]
    return skews, charges, near_skews, near_charges


# V-to-I step with the whole line's gates on vpb
LINE_LOADS = 20
STEP_AT = 2e-9
STEP_STOP = 5e-9
STEP_SIZE = 0.01


def vtoi_step_deck(vdd):
    """vctrl steps by STEP_SIZE at mid-range; vpb carries every element of line and reference."""
    middle = vdd / 2
    lines = ["dactap V-to-I step", DECK_HEAD,
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             "Xbias en vbn vdd 0 dactap_bias",
             f"Vc vctrl 0 pwl(0 {middle:.5f} {STEP_AT:.4e} {middle:.5f} "
             f"{STEP_AT + 5e-12:.4e} {middle + STEP_SIZE:.5f})",
             "Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi"]
    lines += [f"Xload{index} 0 idle{index} vpb 0 0 0 vdd 0 dactap_mcbl"
              for index in range(LINE_LOADS)]
    lines += [".control",
              f"tran 1p {STEP_STOP:.4e} 0 5p",
              "wrdata vtoi_step.txt v(vpb)",
              "let reached = time[length(time)-1]",
              'echo "reached = $&reached"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_time_constant(time, value, start):
    """First-order equivalent time constant of a step: the area above the normalised response.

    The response must have settled within 2% of its change over the last tenth of the record.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise MeasureError("the step record is short or garbled")
    if not time[0] < start < time[-1]:
        raise MeasureError("the step lies outside the record")
    before = value[time < start][-1]
    final = value[-1]
    change = final - before
    if change == 0:
        raise MeasureError("the step moved nothing")
    tail = value[time > time[-1] - 0.1 * (time[-1] - start)]
    if np.max(np.abs(tail - final)) > 0.02 * abs(change):
        raise MeasureError("the step response has not settled within the record")
    after = time >= start
    remaining = (final - value[after]) / change
    return float(np.trapezoid(remaining, time[after]))


def vtoi_step(run):
    """Time constant from vctrl to vpb with the line's load."""
    (run.folder / "vtoi_step.txt").unlink(missing_ok=True)
    run.simulate("vtoi_step", vtoi_step_deck(run.vdd), STEP_STOP)
    time, vpb = spicedata.read_wrdata(run.folder / "vtoi_step.txt", ["vpb"])["vpb"]
    tau = step_time_constant(time, vpb, STEP_AT)
    run.log(f"vtoi step: vpb time constant {tau * 1e12:.1f} ps with {LINE_LOADS} elements")
    return tau


# timing deck and its figures
def cycle_time(cycle):
    return FIRST_EDGE + np.asarray(cycle, dtype=float) * PERIOD


def timing_plan():
    """Edge times of every source, and where to measure, all from the ck cycle count."""
    first_request = 3
    sweep_cycles = np.arange(first_request + 2, first_request + 2 + SKEWS.size * CYCLES_PER_SKEW)
    sweep_skews = np.repeat(SKEWS, CYCLES_PER_SKEW)
    flush = sweep_cycles[-1] + 1
    second_request = flush + 3
    trial_cycles = np.arange(second_request + 2, second_request + 5)
    last_run = trial_cycles[-1] + 2
    restart = last_run + 1 + STOP_CYCLES
    end = restart + 4
    ck_cycles = np.concatenate([np.arange(last_run + 1), np.arange(restart, end)])
    pulse_cycles = np.concatenate([sweep_cycles, trial_cycles])
    pulse_skews = np.concatenate([sweep_skews, np.full(trial_cycles.size, SECOND_SKEW)])
    ref_rises = cycle_time(pulse_cycles) + REF_DELAY
    window_starts = cycle_time(sweep_cycles) - PERIOD / 4
    return {"ck_rises": cycle_time(ck_cycles),
            "ref_rises": ref_rises,
            "fb_rises": ref_rises + pulse_skews,
            "start": [(cycle_time(first_request + 0.1), 1), (cycle_time(flush + 0.1), 0),
                      (cycle_time(second_request + 0.1), 1)],
            "requests": cycle_time([first_request + 0.1, second_request + 0.1]),
            "divider_release": float(cycle_time(1.75)),
            "windows": np.column_stack([window_starts, window_starts + PERIOD]),
            "skews": sweep_skews,
            "late_samples": cycle_time([flush, last_run]),
            "stop": float(cycle_time(end))}


def pulse_text(rises, high, ramp, level):
    """PWL points of pulses from rest at zero, each rising at one of rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + ramp, level), (rise + ramp + high, level),
                   (rise + 2 * ramp + high, 0.0)]
    times = np.array([time for time, _ in points])
    if np.any(np.diff(times) <= 0):
        raise MeasureError("pulses overlap or start at zero")
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def steps_text(steps, vdd):
    """PWL points of a logic input that starts low and moves to each (time, level) with one ramp."""
    points = [(0.0, 0.0)]
    for time, level in steps:
        points += [(time, points[-1][1]), (time + EDGE, level * vdd)]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


TIMING_DECK = "fit_timing_tb.sp"
TIMING_PARAMS = re.compile(r"^\.param release=\S+", re.MULTILINE)
TIMING_TRAN = re.compile(r"^tran 1p \S+ 0 2p$", re.MULTILINE)


# A file source does not hold its last level past the end of its table, so each table ends on a
# line that holds it far past any run.
TABLE_HOLD = 1.0


def edge_table(points):
    """PWL points "t v t v ..." as the lines "t v" of a file source's table."""
    words = points.split()
    if not words or len(words) % 2:
        raise MeasureError("an edge table needs time and level pairs")
    lines = [f"{words[index]} {words[index + 1]}\n" for index in range(0, len(words), 2)]
    return "".join(lines) + f"{TABLE_HOLD:.6e} {words[-1]}\n"


def timing_sources(vdd, plan):
    """Edge tables of the clock, the detector's inputs and the start request, by file name."""
    high = PERIOD / 2 - EDGE
    return {"timing_ck.txt": edge_table(pulse_text(plan["ck_rises"], high, EDGE, vdd)),
            "timing_ref.txt": edge_table(pulse_text(plan["ref_rises"], high, EDGE, vdd)),
            "timing_fb.txt": edge_table(pulse_text(plan["fb_rises"], high, EDGE, vdd)),
            "timing_start.txt": edge_table(steps_text(plan["start"], vdd))}


def timing_deck(vdd, plan):
    """The plain timing deck with the divider's release and the run's stop set."""
    text = (runs.HERE / TIMING_DECK).read_text()
    text, count = TIMING_PARAMS.subn(f".param release={plan['divider_release']:.6e}", text)
    text, tran = TIMING_TRAN.subn(f"tran 1p {plan['stop']:.6e} 0 2p", text)
    if count != 1 or tran != 1:
        raise MeasureError("the timing deck has no single release .param line or tran line")
    return text


def pfd_cycles(windows, ref, fb, up_rise, up_fall, dn_rise, dn_fall):
    """Input skew and output widths of each cycle, which must hold exactly one of every edge."""
    edges = {"ref": ref, "fb": fb, "up rise": up_rise, "up fall": up_fall,
             "dn rise": dn_rise, "dn fall": dn_fall}
    edges = {name: np.asarray(value, dtype=float) for name, value in edges.items()}
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 2 or windows.shape[1] != 2 or windows.shape[0] == 0:
        raise MeasureError("windows must be rows of start and stop")
    picked = {name: [] for name in edges}
    for start, stop in windows:
        for name, times in edges.items():
            inside = times[(times >= start) & (times < stop)]
            if inside.size != 1:
                raise MeasureError(f"{inside.size} {name} edges in the cycle from {start:.5e} s")
            picked[name].append(inside[0])
    picked = {name: np.array(values) for name, values in picked.items()}
    up = picked["up fall"] - picked["up rise"]
    dn = picked["dn fall"] - picked["dn rise"]
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError("an up or dn pulse falls before it rises")
    union = (np.maximum(picked["up fall"], picked["dn fall"])
             - np.minimum(picked["up rise"], picked["dn rise"]))
    return {"skew": picked["fb"] - picked["ref"], "up": up, "dn": dn, "union": union}


def pfd_reset(up, dn, zero):
    """Mean of the up and dn widths over the cycles marked zero skew."""
    zero = np.asarray(zero, dtype=bool)
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    if zero.shape != up.shape or up.shape != dn.shape or not np.any(zero):
        raise MeasureError("no cycle at zero skew")
    return float(np.mean((up[zero] + dn[zero]) / 2))


def pfd_fit(skew, up, dn):
    """Gain and offset of the width difference up - dn against skew t(fb) - t(ref)."""
    skew = np.asarray(skew, dtype=float)
    difference = np.asarray(up, dtype=float) - np.asarray(dn, dtype=float)
    if skew.shape != difference.shape or np.unique(skew).size < 2:
        raise MeasureError("need widths at two or more skews")
    gain, intercept = np.polyfit(skew, difference, 1)
    if not gain > 0:
        raise MeasureError(f"the width difference falls with skew (gain {gain:.3f})")
    return float(-intercept / gain), float(gain)


def lock_window(union, in_window, bracket=WINDOW_BRACKET):
    """OR width at which inwin turns, between the widest pulse read in and the narrowest read out.

    Up alone and both together give windows a few picoseconds apart, so the two sides may also
    overlap; either way they must lie within bracket of each other.
    """
    union = np.asarray(union, dtype=float)
    in_window = np.asarray(in_window)
    if union.shape != in_window.shape:
        raise MeasureError("one inwin reading is needed for each pulse")
    inside, outside = union[in_window == 1], union[in_window == 0]
    if inside.size == 0 or outside.size == 0:
        raise MeasureError("the pulses do not reach both sides of the window")
    widest, narrowest = inside.max(), outside.min()
    if abs(narrowest - widest) > bracket:
        raise MeasureError(f"window not bracketed: in up to {widest * 1e12:.2f} ps, "
                           f"out from {narrowest * 1e12:.2f} ps")
    return float((widest + narrowest) / 2)


def sample_bits(time, value, at, vdd):
    """Logic levels at the given times; a level between the rails fails."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if time.size < 2 or np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    level = np.interp(at, time, np.asarray(value, dtype=float))
    if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
        raise MeasureError("a logic level lies between the rails")
    return (level >= 0.8 * vdd).astype(int)


def enable_delays(ck_falls, enable_rises, requests, period):
    """Delay from the ck fall that takes each request to the enable's rise, and the rise times."""
    ck_falls = np.asarray(ck_falls, dtype=float)
    enable_rises = np.asarray(enable_rises, dtype=float)
    delays, times = [], []
    for request in np.asarray(requests, dtype=float):
        later = enable_rises[enable_rises > request]
        if later.size == 0 or later[0] - request > 2 * period:
            raise MeasureError(f"no enable rise within two periods of the request at "
                               f"{request:.5e} s")
        falls = ck_falls[(ck_falls > request) & (ck_falls < later[0])]
        if falls.size == 0:
            raise MeasureError("the enable rose before any ck fall after the request")
        delay = later[0] - falls[-1]
        if delay >= period / 2:
            raise MeasureError(f"enable delay {delay:.3e} s follows a rising edge of ck")
        delays.append(delay)
        times.append(later[0])
    return np.array(delays), np.array(times)


def up_first(release, up_rises, dn_rises):
    """True when the first pulse after release is up, False when it is dn."""
    up = np.asarray(up_rises, dtype=float)
    dn = np.asarray(dn_rises, dtype=float)
    up, dn = up[up > release], dn[dn > release]
    if up.size == 0 or dn.size == 0:
        raise MeasureError("no up or no dn pulse after the release")
    return bool(up[0] < dn[0])


def ckok_delays(ck_edges, ckok_falls, ckok_rises, min_stop=MIN_STOP):
    """ckok fall after the last ck edge before the stop, and rise after the first edge after it."""
    edges = np.sort(np.asarray(ck_edges, dtype=float))
    ckok_falls = np.asarray(ckok_falls, dtype=float)
    ckok_rises = np.asarray(ckok_rises, dtype=float)
    if edges.size < 2:
        raise MeasureError("too few ck edges")
    gaps = np.nonzero(np.diff(edges) >= min_stop)[0]
    if gaps.size != 1:
        raise MeasureError(f"{gaps.size} ck stops of {min_stop:.1e} s or more, expected one")
    last, first = edges[gaps[0]], edges[gaps[0] + 1]
    falls = ckok_falls[(ckok_falls > last) & (ckok_falls < first)]
    if falls.size != 1:
        raise MeasureError(f"ckok falls {falls.size} times during the stop, expected once")
    if np.any((ckok_rises > falls[0]) & (ckok_rises < first)):
        raise MeasureError("ckok rises again before ck restarts")
    rises = ckok_rises[ckok_rises > first]
    if rises.size == 0:
        raise MeasureError("ckok does not rise after ck restarts")
    return float(falls[0] - last), float(rises[0] - first)


def divider_delay(ck_rises, ck4_edges, period):
    """Mean delay from a ck rise to the ck4 edge that follows it."""
    delays = measure.edge_delays(ck_rises, ck4_edges, period)
    if np.any(delays <= 0) or np.any(delays >= period / 2):
        raise MeasureError("a ck4 edge does not follow a rising edge of ck")
    return float(np.mean(delays))


def timing_analysis(waves, vdd, plan):
    """Every timing figure, and the table of detector cycles, from the waves and their plan."""
    level = vdd / 2

    def edges(name, edge="rise"):
        return measure.crossings(*waves[name], level, edge)

    # measure the detector and window
    cycles = pfd_cycles(plan["windows"], edges("refd"), edges("fb"), edges("up"),
                        edges("up", "fall"), edges("dn"), edges("dn", "fall"))
    in_window = sample_bits(*waves["inwin"], plan["windows"][:, 1], vdd)
    offset, gain = pfd_fit(cycles["skew"], cycles["up"], cycles["dn"])
    figures = {"pfd_reset": pfd_reset(cycles["up"], cycles["dn"], plan["skews"] == 0),
               "pfd_offset": offset, "up_gain": gain,
               "window": lock_window(cycles["union"], in_window)}

    # time the clock presence
    ck_rises, ck_falls = edges("ck"), edges("ck", "fall")
    ck_edges = np.concatenate([ck_rises, ck_falls])
    figures["ckok_fall"], figures["ckok_rise"] = ckok_delays(
        ck_edges, edges("ckok", "fall"), edges("ckok"))

    # time release and arm, read the first compare
    release, released = enable_delays(ck_falls, edges("en_line"), plan["requests"], PERIOD)
    arm, _ = enable_delays(ck_falls, edges("en_ref"), plan["requests"], PERIOD)
    figures["release_delay"] = float(np.mean(release))
    figures["arm_delay"] = float(np.mean(arm))
    late = sample_bits(*waves["late"], plan["late_samples"], vdd)
    up_rises, dn_rises = edges("up"), edges("dn")
    if not up_first(released[0], up_rises, dn_rises):
        raise MeasureError("dn came first after the first release, which the bench sets up first")
    if up_first(released[1], up_rises, dn_rises):
        raise MeasureError("up came first after the second release, which the bench sets dn first")
    figures["late_up_first"] = int(late[0])
    figures["late_dn_first"] = int(late[1])

    # time the logic clock
    ck4 = np.sort(np.concatenate([edges("ck4"), edges("ck4", "fall")]))
    ck4 = ck4[ck4 > plan["divider_release"]]
    figures["div_delay"] = divider_delay(ck_rises, ck4, PERIOD)
    return figures, cycles


def timing(run):
    """Detector widths and offset, lock window, clock presence, start control and divider delays."""
    vdd = run.vdd
    plan = timing_plan()
    (run.folder / "timing.txt").unlink(missing_ok=True)
    run.log(f"timing: {SKEWS.size} skews x {CYCLES_PER_SKEW} cycles, two releases and a "
            f"{STOP_CYCLES}-cycle ck stop, {plan['stop'] * 1e9:.1f} ns at "
            f"{FREQUENCY / 1e9:.1f} GHz")
    for name, table in timing_sources(vdd, plan).items():
        (run.folder / name).write_text(table)
    run.simulate("timing", timing_deck(vdd, plan), plan["stop"])
    waves = spicedata.read_wrdata(run.folder / "timing.txt", TIMING_WAVES)
    figures, cycles = timing_analysis(waves, vdd, plan)
    run.log("timing: skew at the pins from " + " ".join(
        f"{value * 1e12:.1f}" for value in cycles["skew"][::CYCLES_PER_SKEW]) + " ps")
    run.log(f"timing: reset {figures['pfd_reset'] * 1e12:.2f} ps, "
            f"offset {figures['pfd_offset'] * 1e12:.2f} ps, gain {figures['up_gain']:.3f}, "
            f"window {figures['window'] * 1e12:.2f} ps")
    return figures


# design runs
def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_figure(name, value):
    if np.ndim(value):
        text = np.array2string(np.asarray(value), separator=" ",
                               formatter={"float_kind": lambda number: f"{number:.5e}"})
        print(f"{name} = {' '.join(text.split())}")
    else:
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="Run the model fit decks at one corner.")
    parser.add_argument("--dev", metavar="CORNER", required=True, help="corner of the design run")
    parser.add_argument("--tag", default="", help="suffix of the run folder")
    args = parser.parse_args()
    # the pulse runs share the balance bench's plain deck, whose module reads the model's fit
    sys.path.insert(0, str(runs.ROOT / "model"))
    run = runs.dev_run("fit", args.dev, args.tag)
    for name, deck in (("pump", pump), ("timing", timing)):
        before = child_cpu()
        figures = deck(run)
        run.log(f"{name}: {child_cpu() - before:.1f} s of ngspice CPU")
        for key, value in figures.items():
            print_figure(key, value)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
