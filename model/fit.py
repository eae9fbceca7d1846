#!/usr/bin/env python3
"""Fit the dactap real-number model to block simulations."""

import argparse
import json
import pathlib
import sys

import numpy as np

ELEMENTS = 16
# Pump currents fall to zero over this distance from each rail (not fitted: the
# block simulations stay inside the control range).
RAIL_MARGIN = 0.1
# Absolute PFD delay; only the difference of the two paths is fitted.
PFD_DELAY = 10e-12


class FitError(Exception):
    """Block figures that the model cannot be fitted to."""


def drive(vctrl, vmid, coefficients):
    """n(v) = 1 + K1 x + K2 x^2 + K3 x^3 + K4 x^4, x = v - vmid."""
    x = np.asarray(vctrl, dtype=float) - vmid
    return 1.0 + sum(k * x ** power for power, k in enumerate(coefficients, 1))


def element_delay(band, vctrl, fit):
    """d = T0 + Q(band) / n(vctrl), clamped to the fit range as the model does."""
    v = np.clip(vctrl, fit["vlo"], fit["vhi"])
    return fit["t0"] + np.asarray(fit["q"])[band] / drive(v, fit["vmid"], fit["k"])


def _rank_one(delay, t0):
    """Best Q(band) u(v) for delay - t0, and its residual."""
    left, values, right = np.linalg.svd(delay - t0)
    product = values[0] * np.outer(left[:, 0], right[0])
    return left[:, 0] * values[0], right[0], delay - t0 - product


def fit_delay(vctrl, delay, vmid):
    """Fit d = T0 + Q(band) / n(vctrl) to a band by vctrl table of delays (s).

    For each trial T0 the rest of the table is a product of a band term and a
    vctrl term, found by a singular value decomposition; T0 is scanned for the
    least residual. n(v) is then the quartic through the vctrl term's points,
    normalised to 1 at vmid, which must be one of them.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if delay.ndim != 2 or delay.shape[1] != vctrl.size or vctrl.size != 5 or delay.shape[0] < 2:
        raise FitError("delay table must be bands x 5 vctrl points")
    if not np.all(np.isfinite(delay)) or np.any(delay <= 0):
        raise FitError("delay table holds a non-positive or non-finite value")
    middle = np.nonzero(np.isclose(vctrl, vmid, atol=1e-6))[0]
    if middle.size != 1:
        raise FitError("the vctrl points must include mid-range")
    scan = np.linspace(-0.5, 0.5, 1001) * delay.min()
    costs = [float(np.sum(_rank_one(delay, t0)[2] ** 2)) for t0 in scan]
    t0 = float(scan[int(np.argmin(costs))])
    band_term, vctrl_term, residual = _rank_one(delay, t0)
    scale = vctrl_term[middle[0]]
    charge = band_term * scale
    level = scale / vctrl_term
    if np.any(charge <= 0) or np.any(level <= 0):
        raise FitError("the delay table does not factor into band and vctrl terms")
    coefficients = np.polyfit(vctrl - vmid, level, 4)[::-1]
    return {"t0": t0, "q": [float(value) for value in charge],
            "k": [float(value) for value in coefficients[1:]], "vmid": float(vmid),
            "vlo": float(vctrl[0]), "vhi": float(vctrl[-1]),
            "rms": float(np.sqrt(np.mean(residual ** 2))),
            "worst": float(np.max(np.abs(residual)))}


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


def loop_gain(band, vctrl, code, fit):
    """Loop gain per reference cycle, G = Icp Kdl / C, at a lock point.

    Kdl is the line's delay per volt, 16 times the element's slope, and Icp the
    mean of up and down currents at that vctrl and code.
    """
    step = 1e-3
    slope = (element_delay(band, vctrl - step, fit) - element_delay(band, vctrl + step, fit)) / (2 * step)
    current = 0.5 * (pump_current(vctrl, fit["up"][code], fit["vmid"])
                     + pump_current(vctrl, fit["dn"][code], fit["vmid"]))
    return float(ELEMENTS * slope * current / fit["c_ctrl"])


def fit_all(vdd, line, pump, timing):
    """The model's parameters from the three block simulations, in SI units."""
    vmid = vdd / 2
    fit = fit_delay(line["vctrl"], line["delay"], vmid)
    fit["vdd"] = float(vdd)
    for key in ("c_ctrl", "park_v", "fast_v", "slow_v", "park_r", "fast_r", "slow_r", "bias_on"):
        value = float(pump[key])
        if not np.isfinite(value) or value <= 0:
            raise FitError(f"pump figure {key} is {value}")
        fit[key] = value
    fit["up"] = [fit_quadratic(pump["grid"], pump["i_up"][code], vmid) for code in range(4)]
    fit["dn"] = [fit_quadratic(pump["grid"], pump["i_dn"][code], vmid) for code in range(4)]
    for key in ("receiver", "phgen", "tapbuf"):
        fit[key] = float(line[key])
    fit["vtoi_tau"] = float(pump["vtoi_tau"])
    offset = float(timing["pfd_offset"])
    fit["pfd_up"] = PFD_DELAY + offset / 2
    fit["pfd_dn"] = PFD_DELAY - offset / 2
    fit["pfd_reset"] = float(timing["pfd_reset"]) - abs(offset) / 2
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
             "  // element delay, d = T0 + Q(band) / (1 + K1 x + K2 x^2 + K3 x^3 + K4 x^4)"]
    lines += [f"  localparam real DRIVE_K{power} = {real(value)};"
              for power, value in enumerate(fit["k"], 1)]
    lines += [
             f"  localparam real VTOI_TAU = {real(fit['vtoi_tau'] * PS)};",
             f"  localparam real ELEMENT_T0 = {real(fit['t0'] * PS)};",
             "  function automatic real band_charge(input logic [2:0] band);",
             "    case (band)"]
    lines += [f"      3'd{band}: return {real(value * PS)};" for band, value in enumerate(fit["q"])]
    lines += ["      default: return 0.0;", "    endcase", "  endfunction", "",
              "  // pump and control node",
              f"  localparam real C_CTRL = {real(fit['c_ctrl'])};",
              f"  localparam real RAIL_MARGIN = {real(RAIL_MARGIN)};"]
    for name in ("park", "fast", "slow"):
        lines.append(f"  localparam real {name.upper()}_V = {real(fit[name + '_v'])};")
        lines.append(f"  localparam real {name.upper()}_R = {real(fit[name + '_r'])};")
    for direction in ("up", "dn"):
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


def save_inputs(path, vdd, line, pump, timing):
    """Keep the block figures beside the run, so the fit can be made again from them."""
    path.write_text(json.dumps(to_json({"vdd": vdd, "line": line, "pump": pump, "timing": timing}),
                               indent=1) + "\n")


def load_inputs(path):
    data = json.loads(pathlib.Path(path).read_text())
    for key in ("vdd", "line", "pump", "timing"):
        if key not in data:
            raise FitError(f"{path} has no {key}")
    line = dict(data["line"])
    line["delay"] = np.array(line["delay"])
    pump = dict(data["pump"])
    pump["i_up"] = np.array(pump["i_up"])
    pump["i_dn"] = np.array(pump["i_dn"])
    return data["vdd"], line, pump, data["timing"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("inputs", help="fit_inputs.json written by the model bench")
    parser.add_argument("--out", required=True, help="parameter package to write")
    parser.add_argument("--source", help="run named in the file's header")
    args = parser.parse_args()
    try:
        fit = fit_all(*load_inputs(args.inputs))
    except (FitError, KeyError, ValueError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(render(fit, args.source or args.inputs))
    print(f"fit: wrote {args.out}, delay fit rms {fit['rms'] * PS:.3f} ps, "
          f"worst {fit['worst'] * PS:.3f} ps", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
