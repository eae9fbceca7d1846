"""Committed model parameter sets, read back as the model's equations."""

import math
import re
import sys

import measure
import runs

sys.path.insert(0, str(runs.ROOT / "model"))

import fit as model_fit  # noqa: E402

FREQUENCY = 2.4e9
ELEMENTS = 16


def read_params(path):
    """The committed model parameter set as SI values: element delay, pump and timing."""
    if not path.exists():
        raise measure.MeasureError(f"no committed parameter set {path.name}")
    text = path.read_text()
    reals = {name.lower(): float(value) for name, value in
             re.findall(r"localparam (?:real|int) (\w+) = (\S+);", text)}
    tables = {name: [float(value) for value in re.findall(
                  r"(?:\d+|3'd\d): return (\S+);", block.group(1))]
              for name, block in ((name, re.search(
                  rf"function automatic real {name}\(.*?\n(.*?)endfunction", text, re.S))
                  for name in ("drive_knot", "drive_level", "drive_slope", "band_intrinsic",
                               "band_charge", "band_quadratic")) if block}
    pumps = {}
    for direction in ("up", "dn", "near"):
        block = re.search(rf"function automatic real {direction}_coef.*?endfunction", text, re.S)
        if not block:
            raise measure.MeasureError(f"{path.name}: no {direction}_coef table")
        rows = re.findall(r"2'd(\d): return power == 0 \? (\S+) : power == 1 \? (\S+) : (\S+);",
                          block.group(0))
        pumps[direction] = [[float(a), float(b), float(c)] for _, a, b, c in rows]
    needed = ("vmid", "vlo", "vhi", "c_ctrl", "pfd_reset_delay", "drive_knots")
    missing = [name for name in needed if name not in reals]
    knots = int(reals.get("drive_knots", 0))
    shapes = {"drive_knot": knots, "drive_level": knots, "drive_slope": knots,
              "band_intrinsic": 8, "band_charge": 8, "band_quadratic": 8}
    missing += [name for name, size in shapes.items()
                if len(tables.get(name, ())) != size or size < 2]
    if missing or any(len(rows) != 4 for rows in pumps.values()):
        raise measure.MeasureError(f"{path.name}: incomplete parameter set "
                                   + ", ".join(missing))
    # the line's delay terms as the model's fit holds them, in seconds
    line = {"knots": tables["drive_knot"], "levels": tables["drive_level"],
            "slopes": tables["drive_slope"],
            "t0": [value * 1e-12 for value in tables["band_intrinsic"]],
            "q": [value * 1e-12 for value in tables["band_charge"]],
            "p": [value * 1e-12 for value in tables["band_quadratic"]]}
    # pulse caps in seconds and the pull levels, None where a set holds none
    caps = {f"cap_{side}": reals[f"pump_cap_{side}"] * 1e-12 if f"pump_cap_{side}" in reals
            else None for side in ("up", "dn")}
    levels = {f"{name}_v": reals.get(f"{name}_v") for name in ("park", "fast", "slow")}
    return {"vmid": reals["vmid"], "vlo": reals["vlo"], "vhi": reals["vhi"], "line": line,
            "c_ctrl": reals["c_ctrl"], "up": pumps["up"], "dn": pumps["dn"],
            "near": pumps["near"],
            "pfd_reset": reals["pfd_reset_delay"] * 1e-12,
            "receiver": reals.get("inbuf_delay", 0.0) * 1e-12, **caps, **levels}


def element_delay(band, vctrl, params):
    return float(model_fit.element_delay(band, vctrl, params["line"]))


def line_slope(band, vctrl, params, step=1e-3):
    """d(line delay)/d(vctrl) of the 16 elements, s/V (negative: more vctrl, less delay)."""
    return ELEMENTS * (element_delay(band, vctrl + step, params)
                       - element_delay(band, vctrl - step, params)) / (2 * step)


def pump_current(vctrl, code, params):
    x = vctrl - params["vmid"]
    return [coefficients[0] + coefficients[1] * x + coefficients[2] * x * x
            for coefficients in (params["up"][code], params["dn"][code])]


def near_gain(vctrl, code, params):
    """The pump's small-signal charge per second of skew near balance, A."""
    x = vctrl - params["vmid"]
    coefficients = params["near"][code]
    return coefficients[0] + coefficients[1] * x + coefficients[2] * x * x


def loop_bandwidth(current, slope, capacitance, frequency=FREQUENCY):
    """G = Kq Kdl / C per reference cycle and the bandwidth G fin / 2 pi, with Kq the pump's
    charge per second of skew near balance."""
    gain = current * abs(slope) / capacitance
    if not 0 < gain < 1:
        raise measure.MeasureError(f"loop gain {gain:.3f} outside 0 to 1")
    return gain, gain * frequency / (2 * math.pi)
