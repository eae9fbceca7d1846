"""Run folders and decks shared by the dactap benches."""

import os
import pathlib
import re
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))

import parallel  # noqa: E402
import simrun  # noqa: E402
import spicedata  # noqa: E402

LEAVES = ["dactap_bias", "dactap_vtoi", "dactap_mcbl", "dactap_phgen", "dactap_tapbuf",
          "dactap_inbuf", "dactap_pfd", "dactap_cp", "dactap_startctl", "dactap_lockdet",
          "dactap_div4"]
PARENTS = ["dactap_vcdl", "dactap_core"]

# The whole loop's operating point converged at tt only with noopiter and a looser abstol,
# which keeps Newton from chasing leakage in the off latches; every deck here keeps them.
DECK_HEAD = """\
.include header.spice
.include cells.spice
.include parents.spice
.options method=trap abstol=1e-10 noopiter
"""

# Largest time step of the line and loop runs. At tt, 2 ps against 1 ps moved the static
# phase error by 0.05 ps and the ripple jitter by under 0.001 ps, and cut the run time by 40%;
# 4 ps moved the jitter to 0.03 ps, and 8 ps stopped the run (timestep too small).
MAX_STEP = 2e-12


def log(bench, message):
    print(f"[{bench}] {message}", file=sys.stderr, flush=True)


def work_folder(bench):
    """A command bench's own folder: $SIGNOFF_DIR/BENCH under signoff, else build/dev/BENCH."""
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]) / bench
    return ROOT / "build" / "dev" / bench


class Run:
    """One run folder with the corner's header, the leaf cells and the parents."""

    def __init__(self, bench, folder, header, cells, vdd, params, behavioural=(), merged=False):
        self.bench = bench
        self.folder = folder
        self.vdd = vdd
        self.params = params
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(simrun.spiceinit_text())
        (folder / "header.spice").write_text(header)
        cells = swap_behavioural(cells, behavioural)
        parents = "\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in PARENTS)
        parents += "\n" + (HERE / "sampler.sp").read_text()
        # Runs without draws simulate each group of identical parallel fins as one instance;
        # merged may also name the only cells to merge.
        if merged:
            names = None if merged is True else merged
            cells, parents = parallel.merge(cells, names), parallel.merge(parents, names)
        (folder / "cells.spice").write_text(cells)
        (folder / "parents.spice").write_text(parents)

    def log(self, message):
        log(self.bench, message)

    def child(self, name):
        """A run folder inside this one, with the same header, cells and parents."""
        child = Run.__new__(Run)
        child.bench, child.vdd, child.params = self.bench, self.vdd, self.params
        child.folder = self.folder / name
        child.folder.mkdir(exist_ok=True)
        for include in (".spiceinit", "header.spice", "cells.spice", "parents.spice"):
            (child.folder / include).write_text((self.folder / include).read_text())
        return child

    def simulate(self, name, deck, stop_time, stepped_singular=False):
        (self.folder / f"{name}.sp").write_text(deck)
        started = time.time()
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        self.log(f"{name}: ngspice took {time.time() - started:.0f} s")
        if result.returncode != 0:
            raise spicedata.SpiceDataError(f"ngspice exited {result.returncode} on {name}")
        spicedata.check_log(text, stop_time, stepped_singular)
        return text


def subckt_names(text):
    return re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


def swap_behavioural(cells, names):
    """Replace the named leaf subcircuits by their behavioural stand-ins."""
    if not names:
        return cells
    for name in names:
        if name not in LEAVES:
            raise SystemExit(f"no leaf {name}")
        pattern = re.compile(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*\n", re.S | re.M | re.I)
        cells, count = pattern.subn("", cells)
        if count != 1:
            raise SystemExit(f"{name} found {count} times in the netlist")
        cells += "\n" + (HERE / "behavioural" / f"{name}.sp").read_text()
    return (HERE / "behavioural" / "common.sp").read_text() + "\n" + cells


def corner_params_from_env():
    params = {}
    for key in ("rfac", "cfac", "cwire", "vripple"):
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if value is None:
            raise SystemExit(f"SIGNOFF_{key.upper()} is not set")
        params[key] = float(value)
    return params


def signoff_run(bench, name, required=LEAVES, behavioural=(), merged=False):
    """A run folder under $SIGNOFF_DIR, from the header and netlist that signoff gives."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise SystemExit(f"{bench}: {key} is not set; use --dev CORNER outside signoff")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    missing = [cell for cell in required if cell not in subckt_names(cells)]
    if missing:
        raise SystemExit(f"{bench}: the netlist lacks " + ", ".join(missing))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / name
    return Run(bench, folder, header, cells, float(os.environ["SIGNOFF_VDD"]),
               corner_params_from_env(), behavioural, merged)


def table_run(bench, table, folder, behavioural=(), merged=False):
    """A design run folder from a corner table, with the project's own leaf cells."""
    cells = "\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in LEAVES)
    return Run(bench, folder, simrun.header_text(table), cells, table["vdd"],
               dict(table["params"]), behavioural, merged)


def dev_run(bench, corner, tag="", behavioural=(), merged=False):
    """A design run folder under build/dev, from the project's own corner table."""
    corners = simrun.corner_table()
    if corner not in corners:
        raise SystemExit(f"{bench}: no corner {corner}")
    return table_run(bench, corners[corner], ROOT / "build" / "dev" / f"{bench}-{corner}{tag}",
                     behavioural, merged)


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "dev")


def process_name():
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise SystemExit("SIGNOFF_PROCESS is not set; use --dev CORNER outside signoff")
    return process
