"""Model bench: block fits at one corner, then the model with the logic."""

import json
import pathlib
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fitdecks
import icarus
import line
import runs

sys.path.insert(0, str(runs.ROOT / "model"))

import fit as model_fit  # noqa: E402

FREQUENCIES = {"1g6": 1.6e9, "2g0": 2.0e9, "2g4": 2.4e9}
LOCK_LIMIT = 6000
TOP = runs.HERE / "model" / "dactap_model_tb.sv"
# The committed parameter sets, each beside the block figures it was fitted from (make params)
PARAMS = runs.ROOT / "model" / "params"


class StaleSet(model_fit.FitError):
    """A committed parameter set that its own block figures no longer give."""


def conditions(header):
    """What the block fits depend on in a run's header: the models by file name, temperature,
    supply and passives. Options, the seed and the supply ripple, an input of the loop's
    transient alone, are left out."""
    kept = []
    for line in header.splitlines():
        line = line.strip()
        lower = line.lower()
        if not line or line.startswith("*") or lower.startswith(".option") \
                or re.match(r"\.param\s+vripple\s*=", lower):
            continue
        if lower.startswith(".include") or lower.startswith(".lib"):
            words = line.split()
            line = f"{words[0].lower()} {pathlib.Path(words[1].strip(chr(34) + chr(39))).name}" \
                + "".join(f" {word}" for word in words[2:])
        kept.append(line)
    return kept


def fit_corner(run):
    """Short block simulations at the run's corner, fitted; the parameter package is written."""
    def blocks():
        run.log("pump currents, levels and control capacitance")
        pump = fitdecks.pump(run)
        run.log("PFD, lock detector, start control and divider timing")
        return pump, fitdecks.timing(run)

    # The line sweep is the longest; the other two decks run beside it, one thread each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        run.log("short-line sweep of every band")
        sweep = pool.submit(line.characterise, run)
        pump, timing = pool.submit(blocks).result()
        line_figures = sweep.result()
    model_fit.save_inputs(run.folder / "fit_inputs.json", run.vdd, line_figures, pump, timing,
                          conditions((run.folder / "header.spice").read_text()))
    fit = model_fit.fit_all(run.vdd, line_figures, pump, timing)
    params = run.folder / "dactap_params.sv"
    params.write_text(model_fit.render(fit, f"the model bench run in {run.folder.name}"))
    run.log(f"delay fit: rms {fit['rms'] * 1e12:.3f} ps, worst {fit['worst'] * 1e12:.3f} ps")
    code, middle = fitdecks.PRESET_CODE, len(pump["grid"]) // 2
    run.log(f"pump at code {code}, {pump['grid'][middle]:.3f} V: up {fit['i_up'][code, middle] * 1e6:.1f} "
            f"uA and down {fit['i_dn'][code, middle] * 1e6:.1f} uA from the charge of each compare, "
            f"{pump['i_up'][code, middle] * 1e6:.1f} and {pump['i_dn'][code, middle] * 1e6:.1f} uA DC")
    return fit, line_figures, params


def matching_set(run):
    """The kept block figures and the committed parameter set made at the run's conditions, or
    None where no set was made there."""
    wanted = conditions((run.folder / "header.spice").read_text())
    for inputs in sorted(PARAMS.glob("*.inputs.json")):
        if json.loads(inputs.read_text()).get("conditions") == wanted:
            return inputs, PARAMS / inputs.name.replace(".inputs.json", ".sv")
    return None


def committed_set(run):
    """The committed parameter set made at the run's conditions, fitted again from the block
    figures kept beside it, or None where there is none (crossings, doubled wires). A set that
    its own figures no longer give fails the run."""
    found = matching_set(run)
    if found is None:
        return None
    inputs, params = found
    vdd, line_figures, pump, timing = model_fit.load_inputs(inputs)
    fit = model_fit.fit_all(vdd, line_figures, pump, timing)
    same, where = model_fit.sets_agree(model_fit.render(fit, ""), params.read_text())
    if not same:
        raise StaleSet(f"{params.name} is not the set that {inputs.name} gives ({where}); "
                       "make params")
    shutil.copy(inputs, run.folder / "fit_inputs.json")
    run.log(f"committed parameter set {params.name}, its block figures fitted again")
    return fit, line_figures, params


def set_agreement(run, fresh):
    """1 where the fresh fit gives the committed set of the run's conditions within the sets'
    tolerance, 0 where it differs, None where no committed set was made at these conditions."""
    found = matching_set(run)
    if found is None:
        run.log("no committed parameter set was made at these conditions")
        return None
    params = found[1]
    same, where = model_fit.sets_agree(fresh.read_text(), params.read_text())
    run.log(f"fresh fit {'gives' if same else 'differs from'} the committed set {params.name}"
            + (f" ({where})" if where else ""))
    return int(same)


def lock_runs(run, fit, params, frequencies=FREQUENCIES):
    """Lock from reset at each frequency, model and logic together."""
    binary = icarus.compile_top(run.folder / "model", params, TOP, "lock")
    results = {}
    for name, frequency in frequencies.items():
        values = icarus.run(binary, run.folder / "model",
                            [f"period={1e12 / frequency:.4f}", f"cycles={LOCK_LIMIT}"],
                            f"lock_{name}")
        for key in ("locked", "lock_cycles", "band"):
            if key not in values:
                raise icarus.SimulationError(f"lock run at {name} printed no {key}")
        if values["locked"]:
            band, code, vctrl = int(values["band"]), int(values["icp"]), values["vctrl"]
            values["gain"] = model_fit.loop_gain(band, vctrl, code, fit)
        run.log(f"model at {frequency / 1e9:.1f} GHz: " +
                ", ".join(f"{key} {value:g}" for key, value in values.items()))
        results[name] = values
    return results


def report(fit, results):
    """Figures of the model bench, all from the model."""
    figures = {"delay_fit_rms_ps": fit["rms"] * 1e12, "delay_fit_worst_ps": fit["worst"] * 1e12}
    for name, values in results.items():
        figures[f"lock_cycles_{name}"] = int(values["lock_cycles"])
        figures[f"band_{name}"] = int(values["band"])
        if values["locked"]:
            figures[f"icp_{name}"] = int(values["icp"])
            figures[f"vctrl_{name}"] = values["vctrl"]
            figures[f"g_{name}"] = values["gain"]
            figures[f"bandwidth_{name}_mhz"] = values["gain"] * FREQUENCIES[name] / (2 * np.pi) / 1e6
    gains = [values["gain"] for values in results.values() if values["locked"]]
    if gains:
        figures["g_least"] = float(np.min(gains))
    return figures


def model(run, extra=None, committed=False):
    """Fits, lock runs and figures; extra adds lock runs (name: frequency) that no row judges.

    With committed, the committed parameter set of the run's conditions stands in for the fits
    where there is one (the loop bench); the model bench always fits, and says whether its fit
    gives the committed set.
    """
    found = committed_set(run) if committed else None
    fit, line_figures, params = found or fit_corner(run)
    results = lock_runs(run, fit, params)
    figures = report(fit, results)
    if not committed:
        agreement = set_agreement(run, params)
        if agreement is not None:
            figures["committed_set_current"] = agreement
    if extra:
        results.update(lock_runs(run, fit, params, extra))
    return fit, line_figures, params, results, figures
