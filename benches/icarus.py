"""Compile and run the real-number model and the logic in Icarus Verilog."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
MODEL_SOURCES = sorted(MODEL.glob("dactap_*_model.sv"))
LOGIC_SOURCES = [RTL / "dactap_ctrl.sv"]
INCLUDE = ["-I", str(ROOT / "benches" / "logic")]
TIMEOUT = 600


class SimulationError(Exception):
    """A model or logic simulation that did not run to its end."""


def build(folder, sources, name):
    """Compile sources into folder/name.vvp, keeping the compiler's log beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", *INCLUDE, "-o", str(binary), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"iverilog on {name}: time-out after {error.timeout} s") from error
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on {name}: {result.stderr.strip()[:400]}")
    return binary


def compile_top(folder, params, top_file, name):
    """Build one simulation of the model and the logic with a parameter package."""
    return build(folder, [params, *MODEL_SOURCES, *LOGIC_SOURCES, top_file], name)


LINE = re.compile(r"^model: ([a-z_0-9]+) = (\S+)$")


def run(binary, folder, plusargs, log_name):
    """Run a compiled simulation in folder; return its `model: name = value` lines."""
    command = ["vvp", "-n", str(binary), *[f"+{arg}" for arg in plusargs]]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    text = result.stdout + result.stderr
    (folder / f"{log_name}.log").write_text(text)
    if result.returncode != 0 or "FATAL" in text or "$finish called" not in text:
        raise SimulationError(f"{log_name}: vvp exited {result.returncode} or did not finish")
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            if match.group(1) in values:
                raise SimulationError(f"{log_name}: {match.group(1)} printed twice")
            values[match.group(1)] = float(match.group(2))
    return values
