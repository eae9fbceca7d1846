#!/usr/bin/env python3
"""Fit the dactap real-number model to block simulations."""

import argparse
import json
import pathlib
import re
import sys

import numpy as np

ELEMENTS = 16
# Pump currents fall to zero over this distance from each rail (not fitted: the
# block simulations stay inside the control range).
RAIL_MARGIN = 0.1
# Absolute PFD delay; only the difference of the two paths is fitted.
PFD_DELAY = 10e-12
# pump code of the long compares that measure the pulse caps
PRESET_CODE = 2
# Lag from balance over which the pump's charge follows its small-signal gain
NEAR_SPAN = 3e-12
# Points a band's delay is checked on for falling with vctrl between the knots
MONOTONE_POINTS = 401


class FitError(Exception):
    """Block figures that the model cannot be fitted to."""


def monotone_slopes(knots, levels):
    """Slopes at the knots of a monotone piecewise cubic through them: those of the not-a-knot
    cubic spline, cut back where they would overshoot (Fritsch and Carlson)."""
    knots = np.asarray(knots, dtype=float)
    levels = np.asarray(levels, dtype=float)
    count = knots.size
    widths = np.diff(knots)
    secants = np.diff(levels) / widths

    # spline slopes
    matrix = np.zeros((count, count))
    right = np.zeros(count)
    for k in range(1, count - 1):
        matrix[k, k - 1:k + 2] = widths[k], 2 * (widths[k - 1] + widths[k]), widths[k - 1]
        right[k] = 3 * (widths[k] * secants[k - 1] + widths[k - 1] * secants[k])
    for end, near, far, sign in ((0, 0, 1, 1), (count - 1, -1, -2, -1)):
        whole = widths[near] + widths[far]
        matrix[end, end] = widths[far]
        matrix[end, end + sign] = whole
        right[end] = ((widths[near] + 2 * whole) * widths[far] * secants[near]
                      + widths[near] ** 2 * secants[far]) / whole
    slopes = np.linalg.solve(matrix, right)

    # cut back to keep each interval monotone
    for k, secant in enumerate(secants):
        if secant == 0:
            slopes[k] = slopes[k + 1] = 0.0
            continue
        for index in (k, k + 1):
            if slopes[index] / secant < 0:
                slopes[index] = 0.0
        ratios = np.hypot(slopes[k] / secant, slopes[k + 1] / secant)
        if ratios > 3:
            slopes[k] *= 3 / ratios
            slopes[k + 1] *= 3 / ratios
    return slopes


def drive(vctrl, fit):
    """n(v), the cubic Hermite through (knot, level, slope), held at the end knots outside."""
    knots = np.asarray(fit["knots"], dtype=float)
    levels = np.asarray(fit["levels"], dtype=float)
    slopes = np.asarray(fit["slopes"], dtype=float)
    v = np.clip(np.asarray(vctrl, dtype=float), knots[0], knots[-1])
    k = np.clip(np.searchsorted(knots, v) - 1, 0, knots.size - 2)
    width = knots[k + 1] - knots[k]
    t = (v - knots[k]) / width
    return ((1 + 2 * t) * (1 - t) ** 2 * levels[k] + t * (1 - t) ** 2 * width * slopes[k]
            + t * t * (3 - 2 * t) * levels[k + 1] - t * t * (1 - t) * width * slopes[k + 1])


def element_delay(band, vctrl, fit):
    """d = T0(band) + Q(band) / n + P(band) / n^2, n = n(vctrl) held to the knots."""
    level = drive(vctrl, fit)
    return fit["t0"][band] + fit["q"][band] / level + fit["p"][band] / level ** 2


def _rank_one(delay, t0):
    """Best Q(band) u(v) for delay - t0, and its residual."""
    left, values, right = np.linalg.svd(delay - t0)
    product = values[0] * np.outer(left[:, 0], right[0])
    return left[:, 0] * values[0], right[0], delay - t0 - product


def intrinsic_delay(delay):
    """The T0 common to every band that leaves delay - T0 closest to a band term times a
    vctrl term."""
    scan = np.linspace(-0.5, 0.5, 1001) * delay.min()
    costs = [float(np.sum(_rank_one(delay, t0)[2] ** 2)) for t0 in scan]
    return float(scan[int(np.argmin(costs))])


def fit_delay(vctrl, delay, vmid, shape):
    """Fit d = T0(band) + Q(band) / n(v) + P(band) / n(v)^2 to a band by vctrl table of delays
    (s) and one band swept on more points.

    shape = (band, vctrl, delay) of that band, on points that hold the table's. Its delay less
    the common intrinsic delay sets n(v) at its points, normalised to 1 at vmid, which must be
    one of them; each band's own points then give its three terms by least squares.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if delay.ndim != 2 or delay.shape[1] != vctrl.size or vctrl.size < 5 or delay.shape[0] < 2:
        raise FitError("delay table must be bands x at least 5 vctrl points")
    if not np.all(np.isfinite(delay)) or np.any(delay <= 0):
        raise FitError("delay table holds a non-positive or non-finite value")
    band, knots, curve = shape
    knots = np.asarray(knots, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if not 0 <= band < delay.shape[0] or curve.shape != knots.shape or knots.size < vctrl.size:
        raise FitError("the shape band needs a delay at each of at least as many points")
    if not np.all(np.isfinite(curve)) or np.any(curve <= 0):
        raise FitError("the shape band holds a non-positive or non-finite delay")
    if np.any(np.diff(knots) <= 0):
        raise FitError("the shape band's vctrl points do not rise")
    shared = [np.flatnonzero(np.isclose(knots, value, atol=1e-6)) for value in vctrl]
    if any(found.size != 1 for found in shared):
        raise FitError("the shape band's points do not hold the table's")
    shared = np.concatenate(shared)
    if not np.allclose(curve[shared], delay[band], rtol=1e-9, atol=0):
        raise FitError("the shape band's delays differ from its row of the table")
    middle = np.flatnonzero(np.isclose(knots, vmid, atol=1e-6))
    if middle.size != 1:
        raise FitError("the vctrl points must include mid-range")

    # common intrinsic delay, then n(v) from the shape band
    t0 = intrinsic_delay(delay)
    if np.any(curve <= t0):
        raise FitError("the shape band is no slower than the intrinsic delay")
    levels = (curve[middle[0]] - t0) / (curve - t0)
    if np.any(np.diff(levels) <= 0):
        raise FitError("the shape band's delay does not fall with vctrl")
    fit = {"knots": [float(value) for value in knots], "levels": [float(value) for value in levels],
           "slopes": [float(value) for value in monotone_slopes(knots, levels)],
           "vmid": float(vmid), "vlo": float(knots[0]), "vhi": float(knots[-1])}

    # each band's terms on its own points
    inverse = 1 / levels[shared]
    basis = np.column_stack([np.ones_like(inverse), inverse, inverse ** 2])
    terms = np.array([np.linalg.lstsq(basis, row, rcond=None)[0] for row in delay])
    fit.update({"t0": [float(value) for value in terms[:, 0]],
                "q": [float(value) for value in terms[:, 1]],
                "p": [float(value) for value in terms[:, 2]]})
    residual = np.concatenate([(delay - terms @ basis.T).ravel(),
                               curve - element_delay(band, knots, fit)])
    fine = np.linspace(knots[0], knots[-1], MONOTONE_POINTS)
    for row in range(delay.shape[0]):
        if np.any(np.diff(element_delay(row, fine, fit)) >= 0):
            raise FitError(f"band {row}'s fitted delay does not fall with vctrl everywhere")
    fit["rms"] = float(np.sqrt(np.mean(residual ** 2)))
    fit["worst"] = float(np.max(np.abs(residual)))
    return fit


def fit_quadratic(grid, values, vmid):
    """a0, a1, a2 of values = a0 + a1 x + a2 x^2, x = grid - vmid."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    if grid.size < 3 or values.shape != grid.shape or not np.all(np.isfinite(values)):
        raise FitError("need at least three finite points on the grid")
    x = grid - vmid
    return [float(value) for value in np.polyfit(x, values, 2)[::-1]]


def pump_current(vctrl, coefficients, vmid):
    x = np.asarray(vctrl, dtype=float) - vmid
    return coefficients[0] + coefficients[1] * x + coefficients[2] * x * x


def detector_widths(skew, offset, reset):
    """up and dn widths that the model's detector gives at skew t(fb) - t(ref): dn rises
    skew - offset after up, and both fall reset after the later one."""
    lag = np.asarray(skew, dtype=float) - offset
    return reset + np.maximum(lag, 0), reset + np.maximum(-lag, 0)


def charge_currents(skew, charge, offset, reset):
    """Up and down currents that give the measured charge of three compares at the model
    detector's widths, charge = i_up w_up - i_dn w_dn: exactly the charge of the compare nearest
    zero skew, which sets where the loop balances, and the change between the outer two, which
    sets its gain.

    The pump's own switching moves charge that its DC currents do not show, so the loop's gain
    and balance follow these currents and not the DC ones.
    """
    skew = np.asarray(skew, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if skew.shape != (3,) or charge.shape != (3,) or not (np.all(np.isfinite(skew))
                                                         and np.all(np.isfinite(charge))):
        raise FitError("need three finite compares, each with its skew and charge")
    order = np.argsort(skew)
    skew, charge = skew[order], charge[order]
    if not (skew[0] - offset < 0 < skew[2] - offset):
        raise FitError("the outer compares must lead and trail the detector's offset")
    up, dn = detector_widths(skew, offset, reset)
    rows = np.array([[up[2] - up[0], dn[0] - dn[2]], [up[1], -dn[1]]])
    i_up, i_dn = np.linalg.solve(rows, [charge[2] - charge[0], charge[1]])
    if not (i_up > 0 and i_dn > 0):
        raise FitError(f"charge currents up {i_up:.3e} A, down {i_dn:.3e} A are not positive")
    return float(i_up), float(i_dn)


def pulse_caps(skew, charge, offset, reset, i_up, i_dn):
    """Up and down caps of the pump, as the model's pulse times that give the measured charge
    of one long up compare (skew > 0) and one long down compare (skew < 0) at currents i_up and
    i_dn: charge = i_up min(w_up, cap_up) - i_dn min(w_dn, cap_dn).

    A cap that comes out within a tenth of its pulse's width means that the pump did not stop
    the pulse, and fails.
    """
    skew = np.asarray(skew, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if skew.shape != (2,) or charge.shape != (2,) or not (np.all(np.isfinite(skew))
                                                         and np.all(np.isfinite(charge))):
        raise FitError("need two finite long compares, each with its skew and charge")
    if not (i_up > 0 and i_dn > 0):
        raise FitError("the caps need positive pump currents")
    order = np.argsort(skew)[::-1]
    skew, charge = skew[order], charge[order]
    if not (skew[0] - offset > 0 > skew[1] - offset):
        raise FitError("one long compare must lead and the other trail the detector's offset")
    up, dn = detector_widths(skew, offset, reset)
    cap_up = (charge[0] + i_dn * dn[0]) / i_up
    cap_dn = (i_up * up[1] - charge[1]) / i_dn
    for name, cap, width in (("up", cap_up, up[0]), ("down", cap_dn, dn[1])):
        if not reset < cap < 0.9 * width:
            raise FitError(f"{name} cap {cap * 1e12:.1f} ps for a {width * 1e12:.1f} ps pulse "
                           f"and a {reset * 1e12:.1f} ps reset: the pulse was not stopped")
    return float(cap_up), float(cap_dn)


def near_gain(skew, charge, near_skew, near_charge, offset, reset, i_up, i_dn):
    """Small-signal charge per second of skew near balance, from the last compares of two
    trains: one at zero skew and one at near_skew. Both must lie within NEAR_SPAN and a
    picosecond of the balance that the stepped currents give."""
    values = np.array([skew, charge, near_skew, near_charge], dtype=float)
    if not np.all(np.isfinite(values)) or skew == near_skew:
        raise FitError("the near-balance trains need two finite compares at different skews")
    balance = offset + stepped_balance(i_up, i_dn, reset)
    for value in (skew, near_skew):
        if abs(value - balance) > NEAR_SPAN + 1e-12:
            raise FitError(f"a near-balance train at {value * 1e12:+.2f} ps lies more than "
                           f"{(NEAR_SPAN + 1e-12) * 1e12:.0f} ps from the balance at "
                           f"{balance * 1e12:+.2f} ps")
    gain = (charge - near_charge) / (skew - near_skew)
    if not gain > 0:
        raise FitError(f"the charge near balance falls with skew ({gain:.3e} A)")
    return float(gain)


def stepped_balance(i_up, i_dn, reset):
    """Lag of the detector's dn after its up at which the stepped currents give no charge:
    i_up (reset + max(lag, 0)) = i_dn (reset + max(-lag, 0))."""
    if not (i_up > 0 and i_dn > 0):
        raise FitError("the balance needs positive pump currents")
    if i_up >= i_dn:
        return float(-(i_up - i_dn) * reset / i_dn)
    return float((i_dn - i_up) * reset / i_up)


def loop_gain(band, vctrl, code, fit):
    """Loop gain per reference cycle, G = Kq Kdl / C, at a lock point.

    Kdl is the line's delay per volt, 16 times the element's slope, and Kq the pump's
    small-signal charge per second of skew near balance at that vctrl and code.
    """
    step = 1e-3
    slope = (element_delay(band, vctrl - step, fit) - element_delay(band, vctrl + step, fit)) / (2 * step)
    current = pump_current(vctrl, fit["near"][code], fit["vmid"])
    return float(ELEMENTS * slope * current / fit["c_ctrl"])


def fit_all(vdd, line, pump, timing):
    """The model's parameters from the three block simulations, in SI units."""
    vmid = vdd / 2
    fit = fit_delay(line["vctrl"], line["delay"], vmid,
                    (int(line["shape_band"]), line["shape_vctrl"], line["shape_delay"]))
    fit["vdd"] = float(vdd)
    for key in ("c_ctrl", "park_v", "fast_v", "slow_v", "park_r", "fast_r", "slow_r", "bias_on"):
        value = float(pump[key])
        if not np.isfinite(value) or value <= 0:
            raise FitError(f"pump figure {key} is {value}")
        fit[key] = value
    for key in ("receiver", "phgen", "tapbuf"):
        fit[key] = float(line[key])
    fit["vtoi_tau"] = float(pump["vtoi_tau"])
    offset = float(timing["pfd_offset"])
    fit["pfd_up"] = PFD_DELAY + offset / 2
    fit["pfd_dn"] = PFD_DELAY - offset / 2
    fit["pfd_reset"] = float(timing["pfd_reset"]) - abs(offset) / 2
    skews = np.asarray(pump["pulse_skew"], dtype=float)
    charges = np.asarray(pump["pulse_charge"], dtype=float)
    grid = np.asarray(pump["grid"], dtype=float)
    if skews.shape != charges.shape or skews.shape[:2] != (4, grid.size):
        raise FitError(f"pulse figures of shape {skews.shape} for 4 codes and {grid.size} points")
    currents = np.array([[charge_currents(skews[code, index], charges[code, index], offset,
                                          fit["pfd_reset"]) for index in range(grid.size)]
                         for code in range(4)])
    fit["i_up"], fit["i_dn"] = currents[:, :, 0], currents[:, :, 1]
    middle = grid.size // 2
    fit["cap_up"], fit["cap_dn"] = pulse_caps(
        pump["cap_skew"], pump["cap_charge"], offset, fit["pfd_reset"],
        fit["i_up"][PRESET_CODE, middle], fit["i_dn"][PRESET_CODE, middle])
    fit["up"] = [fit_quadratic(grid, fit["i_up"][code], vmid) for code in range(4)]
    fit["dn"] = [fit_quadratic(grid, fit["i_dn"][code], vmid) for code in range(4)]
    near_skews = np.asarray(pump["near_skew"], dtype=float)
    near_charges = np.asarray(pump["near_charge"], dtype=float)
    if near_skews.shape != (4, grid.size) or near_charges.shape != near_skews.shape:
        raise FitError(f"near-balance figures of shape {near_skews.shape} for 4 codes and "
                       f"{grid.size} points")
    # the zero train is the middle compare by skew
    middle_compare = np.argsort(skews, axis=2)[:, :, 1]
    fit["i_near"] = np.array([[near_gain(skews[code, index, middle_compare[code, index]],
                                         charges[code, index, middle_compare[code, index]],
                                         near_skews[code, index], near_charges[code, index],
                                         offset, fit["pfd_reset"], fit["i_up"][code, index],
                                         fit["i_dn"][code, index])
                               for index in range(grid.size)] for code in range(4)])
    fit["near"] = [fit_quadratic(grid, fit["i_near"][code], vmid) for code in range(4)]
    for key in ("window", "ckok_fall", "ckok_rise", "release_delay", "arm_delay", "div_delay"):
        fit[key] = float(timing[key])
    for key in ("pfd_reset", "window", "ckok_fall", "ckok_rise", "receiver", "phgen", "tapbuf",
                "vtoi_tau"):
        if not fit[key] > 0:
            raise FitError(f"{key} is {fit[key]}")
    return fit


PS = 1e12


def render(fit, source):
    """The parameter package, times in ps."""
    def real(value):
        return f"{value:.6e}"

    lines = ["// dactap model parameters",
             f"// Generated by model/fit.py from {source}; do not edit.",
             "package dactap_params;",
             f"  localparam real VDD = {real(fit['vdd'])};",
             f"  localparam real VMID = {real(fit['vmid'])};",
             f"  localparam real VLO = {real(fit['vlo'])};",
             f"  localparam real VHI = {real(fit['vhi'])};",
             "",
             "  // element current n(v) at the knots of its monotone cubic, slopes in 1/V"]
    lines.append(f"  localparam int DRIVE_KNOTS = {len(fit['knots'])};")
    for name, key in (("drive_knot", "knots"), ("drive_level", "levels"),
                      ("drive_slope", "slopes")):
        lines += [f"  function automatic real {name}(input int knot);", "    case (knot)"]
        lines += [f"      {knot}: return {real(value)};" for knot, value in enumerate(fit[key])]
        lines += ["      default: return 0.0;", "    endcase", "  endfunction"]
    lines += ["", f"  localparam real VTOI_TAU = {real(fit['vtoi_tau'] * PS)};", "",
              "  // element delay, d = T0(band) + Q(band) / n + P(band) / n^2, ps"]
    for name, key in (("band_intrinsic", "t0"), ("band_charge", "q"), ("band_quadratic", "p")):
        lines += [f"  function automatic real {name}(input logic [2:0] band);", "    case (band)"]
        lines += [f"      3'd{band}: return {real(value * PS)};"
                  for band, value in enumerate(fit[key])]
        lines += ["      default: return 0.0;", "    endcase", "  endfunction"]
    lines += ["",
              "  // pump and control node",
              f"  localparam real C_CTRL = {real(fit['c_ctrl'])};",
              f"  localparam real RAIL_MARGIN = {real(RAIL_MARGIN)};",
              f"  localparam real PUMP_CAP_UP = {real(fit['cap_up'] * PS)};",
              f"  localparam real PUMP_CAP_DN = {real(fit['cap_dn'] * PS)};",
              f"  localparam real NEAR_SPAN = {real(NEAR_SPAN * PS)};"]
    for name in ("park", "fast", "slow"):
        lines.append(f"  localparam real {name.upper()}_V = {real(fit[name + '_v'])};")
        lines.append(f"  localparam real {name.upper()}_R = {real(fit[name + '_r'])};")
    for direction in ("up", "dn", "near"):
        lines += [f"  function automatic real {direction}_coef(input logic [1:0] code, input int power);",
                  "    case (code)"]
        for code in range(4):
            a = fit[direction][code]
            lines.append(f"      2'd{code}: return power == 0 ? {real(a[0])} : "
                         f"power == 1 ? {real(a[1])} : {real(a[2])};")
        lines += ["      default: return 0.0;", "    endcase", "  endfunction"]
    lines += ["", "  // timing, ps",
              f"  localparam real BIAS_ON = {real(fit['bias_on'] * PS)};",
              f"  localparam real INBUF_DELAY = {real(fit['receiver'] * PS)};",
              f"  localparam real PHGEN_DELAY = {real(fit['phgen'] * PS)};",
              f"  localparam real TAPBUF_DELAY = {real(fit['tapbuf'] * PS)};",
              f"  localparam real PFD_DELAY_UP = {real(fit['pfd_up'] * PS)};",
              f"  localparam real PFD_DELAY_DN = {real(fit['pfd_dn'] * PS)};",
              f"  localparam real PFD_RESET_DELAY = {real(fit['pfd_reset'] * PS)};",
              f"  localparam real WINDOW = {real(fit['window'] * PS)};",
              f"  localparam real CKOK_FALL = {real(fit['ckok_fall'] * PS)};",
              f"  localparam real CKOK_RISE = {real(fit['ckok_rise'] * PS)};",
              f"  localparam real RELEASE_DELAY = {real(fit['release_delay'] * PS)};",
              f"  localparam real ARM_DELAY = {real(fit['arm_delay'] * PS)};",
              f"  localparam real DIV_DELAY = {real(fit['div_delay'] * PS)};",
              "endpackage"]
    return "\n".join(lines) + "\n"


# A set agrees with another where every number lies within SET_RTOL of its twin, or within
# SET_FLOOR of the largest magnitude of its parameter. The floor lets a term that is zero by
# construction (the shape band's quadratic) differ in float noise from one numpy to the next.
SET_RTOL = 1e-4
SET_FLOOR = 1e-6
PACKAGE_LOCALPARAM = re.compile(r"^\s*localparam\s+(?:real|int)\s+(\w+)\s*=\s*(\S+);\s*$")
PACKAGE_FUNCTION = re.compile(r"^\s*function\s+automatic\s+real\s+(\w+)\(")
PACKAGE_CASE = re.compile(r"^\s*(\S+):\s*return\s+(.*);\s*$")
PACKAGE_NUMBER = re.compile(r"[-+]?\d+\.\d+e[-+]\d+")


def package_values(text):
    """Every number of a parameter package by its parameter: a localparam's name, or a table's
    function name with the power of a pump coefficient ("up_coef[1]")."""
    values, function = {}, None
    for number, text_line in enumerate(text.splitlines(), 1):
        stripped = text_line.strip()
        if not stripped or stripped.startswith("//"):
            continue
        found = PACKAGE_LOCALPARAM.match(text_line)
        if found:
            values[found.group(1)] = [float(found.group(2))]
            continue
        found = PACKAGE_FUNCTION.match(text_line)
        if found:
            function = found.group(1)
            continue
        found = PACKAGE_CASE.match(text_line)
        if found and found.group(1) != "default":
            if function is None:
                raise FitError(f"line {number}: a table entry outside a function")
            numbers = PACKAGE_NUMBER.findall(found.group(2))
            if not numbers:
                raise FitError(f"line {number}: a table entry with no number")
            for power, value in enumerate(numbers):
                key = function if len(numbers) == 1 else f"{function}[{power}]"
                values.setdefault(key, []).append(float(value))
            continue
        if stripped.startswith("endfunction"):
            function = None
    if not values:
        raise FitError("no parameters in the package")
    return values


def sets_agree(first, second, rtol=SET_RTOL, floor=SET_FLOOR):
    """Whether two parameter packages (text) hold the same parameters with the same numbers
    within rtol, or within floor of each parameter's largest magnitude; the parameter and the
    largest difference where they differ."""
    a, b = package_values(first), package_values(second)
    if a.keys() != b.keys():
        return False, "parameters " + ", ".join(sorted(a.keys() ^ b.keys()))
    for key in a:
        x, y = np.array(a[key]), np.array(b[key])
        if x.shape != y.shape:
            return False, f"{key} has {x.size} and {y.size} values"
        scale = max(float(np.max(np.abs(x))), float(np.max(np.abs(y))))
        bound = rtol * np.maximum(np.abs(x), np.abs(y)) + floor * scale
        if np.any(np.abs(x - y) > bound):
            return False, f"{key} by {float(np.max(np.abs(x - y))):.3e}"
    return True, ""


def to_json(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, dict):
        return {key: to_json(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [to_json(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def save_inputs(path, vdd, line, pump, timing, conditions=None, note=None):
    """Keep the block figures beside the run, so the fit can be made again from them; conditions
    are the header lines they depend on, note says what generated a committed copy."""
    data = {"vdd": vdd, "line": line, "pump": pump, "timing": timing}
    if conditions is not None:
        data["conditions"] = conditions
    if note is not None:
        data = {"generated": note, **data}
    path.write_text(json.dumps(to_json(data), indent=1) + "\n")


def load_inputs(path):
    data = json.loads(pathlib.Path(path).read_text())
    for key in ("vdd", "line", "pump", "timing"):
        if key not in data:
            raise FitError(f"{path} has no {key}")
    line = dict(data["line"])
    for key in ("vctrl", "delay", "shape_vctrl", "shape_delay"):
        if key in line:
            line[key] = np.array(line[key])
    pump = dict(data["pump"])
    for key in ("grid", "i_up", "i_dn", "pulse_skew", "pulse_charge", "near_skew", "near_charge",
                "cap_skew", "cap_charge"):
        if key not in pump:
            raise FitError(f"{path} has no pump {key}")
        pump[key] = np.array(pump[key])
    return data["vdd"], line, pump, data["timing"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("inputs", help="fit_inputs.json written by the model bench")
    parser.add_argument("--out", required=True, help="parameter package to write")
    parser.add_argument("--source", help="run named in the file's header")
    parser.add_argument("--keep", help="copy of the block figures and their conditions to write")
    args = parser.parse_args()
    try:
        inputs = load_inputs(args.inputs)
        fit = fit_all(*inputs)
    except (FitError, KeyError, ValueError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    conditions = json.loads(pathlib.Path(args.inputs).read_text()).get("conditions")
    if args.keep and conditions is None:
        print(f"fit: {args.inputs} has no conditions to keep", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(render(fit, args.source or args.inputs))
    if args.keep:
        # the block figures beside the set, for the loop bench, which fits them again
        save_inputs(pathlib.Path(args.keep), *inputs, conditions,
                    f"Generated by model/fit.py from {args.source or args.inputs}; do not edit.")
    print(f"fit: wrote {args.out}, delay fit rms {fit['rms'] * PS:.3f} ps, "
          f"worst {fit['worst'] * PS:.3f} ps", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
