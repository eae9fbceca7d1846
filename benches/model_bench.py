"""Model bench: block fits at one corner, then the model with the logic."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fitdecks
import icarus
import line
import runs

import fit as model_fit

FREQUENCIES = {"1g6": 1.6e9, "2g0": 2.0e9, "2g4": 2.4e9}
LOCK_LIMIT = 6000
TOP = runs.HERE / "model" / "dactap_model_tb.sv"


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
    model_fit.save_inputs(run.folder / "fit_inputs.json", run.vdd, line_figures, pump, timing)
    fit = model_fit.fit_all(run.vdd, line_figures, pump, timing)
    params = run.folder / "dactap_params.sv"
    params.write_text(model_fit.render(fit, f"the model bench run in {run.folder.name}"))
    run.log(f"delay fit: rms {fit['rms'] * 1e12:.3f} ps, worst {fit['worst'] * 1e12:.3f} ps")
    code, middle = fitdecks.PRESET_CODE, len(pump["grid"]) // 2
    run.log(f"pump at code {code}, {pump['grid'][middle]:.3f} V: up {fit['i_up'][code, middle] * 1e6:.1f} "
            f"uA and down {fit['i_dn'][code, middle] * 1e6:.1f} uA from the charge of each compare, "
            f"{pump['i_up'][code, middle] * 1e6:.1f} and {pump['i_dn'][code, middle] * 1e6:.1f} uA DC")
    return fit, line_figures, params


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


def model(run, extra=None):
    """Fits, lock runs and figures; extra adds lock runs (name: frequency) that no row judges."""
    fit, line_figures, params = fit_corner(run)
    results = lock_runs(run, fit, params)
    figures = report(fit, results)
    if extra:
        results.update(lock_runs(run, fit, params, extra))
    return fit, line_figures, params, results, figures
