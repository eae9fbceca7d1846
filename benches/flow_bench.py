"""Flow bench: dactap_ctrl through the kit's stock OpenROAD flow on the asap7 platform, then the
routed design timed at the slow and the fast library corner, each alone in its own session,
with a 5% derate (flow/time_routed.tcl)."""

import functools
import json
import math
import os
import pathlib
import re
import subprocess

import runs

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
TIMING = FLOW / "time_routed.tcl"
DESIGN = "dactap_ctrl"

# The flow's library lists of each timing corner: slow is the WC library, fast the BC one
CORNER_LISTS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

# Wall time-outs: the whole flow took 4 minutes on one core, a corner's timing 3 seconds
FLOW_TIMEOUT = 1800
TIMING_TIMEOUT = 300

# Detailed routing's own counts of what it left: shorts and spacing, and antenna nets
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

TIMING_KEYS = ("setup_slack_ps", "hold_slack_ps", "drv_violations")
TIMING_LINE = re.compile(r"^([a-z_]+) = (\S+)$")


class FlowError(Exception):
    """A flow or timing run that did not finish, or a report that can't be read."""


log = functools.partial(runs.log, "flow")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    return pathlib.Path(home)


def orfs(work, targets, log_path):
    """Run the stock flow's Makefile on the project's configuration; return its output."""
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    # Yosys's abc hangs where TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=env,
                                timeout=FLOW_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"make {' '.join(targets) or 'flow'}: time-out after {error.timeout} s") \
            from error
    text = result.stdout + result.stderr
    log_path.write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"make {' '.join(targets) or 'flow'} exited {result.returncode}:\n{tail}")
    return text


def parse_lists(text, names):
    """Library lists from the flow's `print-NAME` lines: name -> list of files."""
    lists = {}
    for line in text.splitlines():
        name, sep, files = line.partition(": ")
        if sep and name in names:
            if name in lists:
                raise FlowError(f"{name} printed twice")
            lists[name] = files.split()
    for name in names:
        if not lists.get(name):
            raise FlowError(f"the flow printed no files for {name}")
        for path in lists[name]:
            if not pathlib.Path(path).is_file():
                raise FlowError(f"{name} names a missing file {path}")
    return lists


def route_violations(text):
    """Violations that detailed routing left, from its metrics (a JSON object)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable routing metrics: {error}") from error
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"routing metrics hold no count {key}")
        total += value
    return total


def parse_timing(text):
    """The figures that flow/time_routed.tcl prints, each once and finite."""
    values = {}
    for line in text.splitlines():
        match = TIMING_LINE.match(line.strip())
        if not match or match.group(1) not in TIMING_KEYS:
            continue
        name = match.group(1)
        if name in values:
            raise FlowError(f"timing printed {name} twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise FlowError(f"unreadable timing line {line.strip()!r}") from error
        if not math.isfinite(value):
            raise FlowError(f"timing printed {name} = {match.group(2)}")
        values[name] = value
    missing = [name for name in TIMING_KEYS if name not in values]
    if missing:
        raise FlowError("timing printed no " + ", ".join(missing))
    return values


def worst(by_corner, key):
    """The least value of key over the corners, with its corner."""
    if not by_corner:
        raise FlowError("no corner was timed")
    corner = min(by_corner, key=lambda name: by_corner[name][key])
    return by_corner[corner][key], corner


def time_corner(work, results, corner, libraries):
    """Time the routed design at one library corner; its figures."""
    env = dict(os.environ, ROUTED_ODB=str(results / "6_final.odb"),
               ROUTED_SDC=str(results / "6_final.sdc"), ROUTED_SPEF=str(results / "6_final.spef"),
               CORNER_LIBS=" ".join(libraries))
    for name in ("ROUTED_ODB", "ROUTED_SDC", "ROUTED_SPEF"):
        if not pathlib.Path(env[name]).is_file():
            raise FlowError(f"the flow left no {pathlib.Path(env[name]).name}")
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", str(TIMING)], cwd=work, env=env,
                                capture_output=True, text=True, timeout=TIMING_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"timing at {corner}: time-out after {error.timeout} s") from error
    text = result.stdout + result.stderr
    (work / f"timing_{corner}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise FlowError(f"timing at {corner} exited {result.returncode} or reported an error")
    return parse_timing(result.stdout)


def flow():
    """Run the flow and the timing; print the bench's figures."""
    work = runs.work_folder("flow")
    work.mkdir(parents=True, exist_ok=True)
    log(f"working in {work}")
    orfs(work, [], work / "flow.log")
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    route_json = logs / "5_2_route.json"
    if not route_json.is_file():
        raise FlowError("the flow left no routing metrics")
    violations = route_violations(route_json.read_text())

    printed = orfs(work, [f"print-{name}" for name in CORNER_LISTS.values()],
                   work / "print.log")
    lists = parse_lists(printed, tuple(CORNER_LISTS.values()))
    by_corner = {}
    for corner, name in CORNER_LISTS.items():
        by_corner[corner] = time_corner(work, results, corner, lists[name])
        log(f"{corner}: setup {by_corner[corner]['setup_slack_ps']:.1f} ps, "
            f"hold {by_corner[corner]['hold_slack_ps']:.1f} ps")

    for name, value in figures(violations, by_corner).items():
        print(f"{name} = {value}")


def figures(violations, by_corner):
    """The bench's printed figures: slack in ns, worst over the corners, then each corner's."""
    setup, setup_corner = worst(by_corner, "setup_slack_ps")
    hold, hold_corner = worst(by_corner, "hold_slack_ps")
    log(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    printed = {"route_violations": violations,
               "setup_slack_ns": f"{setup / 1e3:.4f}", "hold_slack_ns": f"{hold / 1e3:.4f}"}
    for corner, values in by_corner.items():
        printed[f"setup_slack_{corner}_ns"] = f"{values['setup_slack_ps'] / 1e3:.4f}"
        printed[f"hold_slack_{corner}_ns"] = f"{values['hold_slack_ps'] / 1e3:.4f}"
        printed[f"drv_violations_{corner}"] = int(values["drv_violations"])
    return printed
