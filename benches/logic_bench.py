"""Logic bench: dactap_ctrl closed around the real-number model, and the Icarus logic tests."""

import functools
import pathlib
import re
import subprocess
import time

import icarus
import runs

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
TOP = HERE / "logic" / "dactap_logic_tb.sv"
RESET_TOP = HERE / "logic" / "dactap_reset_tb.sv"
UNIT_TOP = HERE / "logic" / "dactap_ctrl_unit_tb.sv"

# Parameter set of each corner. The fitted sets of the model bench runs serve until
# model/params/tt.sv, ss.sv and ff.sv are committed.
PARAMETER_SETS = {corner: ROOT / "model" / "params" / f"{corner}.sv" for corner in ("tt", "ss", "ff")}

# Frequencies below and above the band table's reach are this factor outside it.
NO_BAND_MARGIN = 1.15
EVERY_SET = tuple(PARAMETER_SETS)

# Cases of the closed-loop bench: name, bench case, frequency, sets, extra plusargs.
# The frequency of a no-band case is "low" or "high" of the set's reach.
CASES = [
    ("lock_1g6", "lock", 1.6e9, EVERY_SET, ()),
    ("lock_2g0", "lock", 2.0e9, EVERY_SET, ()),
    ("lock_2g4", "lock", 2.4e9, EVERY_SET, ()),
    ("no_band_low", "no_band", "low", EVERY_SET, ()),
    ("no_band_high", "no_band", "high", EVERY_SET, ()),
    ("slow_end_1g6", "slow_end", 1.6e9, ("ss",), ()),
    ("centre_2g4", "centre", 2.4e9, ("tt",), ()),
    ("clock_stop_2g4", "clock_stop", 2.4e9, EVERY_SET, ()),
    ("code_write_2g0", "code_write", 2.0e9, EVERY_SET, ()),
    ("phase_step_2g0", "phase_step", 2.0e9, EVERY_SET, ()),
    # The step goes to 2.5 GHz, past the reach of band 7 at every set: on the doubled line band 7
    # at ff reaches 2.4 GHz at the top of the control range.
    ("frequency_step_1g6", "frequency_step", 1.6e9, EVERY_SET, (f"step_period={1e12 / 2.5e9:.4f}",)),
    ("missing_1g6", "missing_pulses", 1.6e9, EVERY_SET, ()),
    ("missing_2g0", "missing_pulses", 2.0e9, EVERY_SET, ()),
    ("missing_2g4", "missing_pulses", 2.4e9, EVERY_SET, ()),
]

# Start time-out: a start at 1.6 GHz in manual band 0, whose slow end lies short of the period
# at every set by more than the lock window, so the start can only time out. Manual band 7 at
# 2.4 GHz served before the line's second pass; now its fast end lies within the lock window
# of one period at ff (418.6 ps), and manual band 6 at ss, whose fast end is 1.81 T, claimed
# lock in the model, so a slow manual band no longer makes a start that cannot lock.
TIMEOUT_PERIOD = 1e12 / 1.6e9
TIMEOUT_BAND = 0
TIMEOUT_CLEARANCE_PS = 5.0

# Drift cases: the input period a share beyond each band's delay at its fast and slow check
# levels, so that the search can leave the lock point next to a check level, and then the line
# drifted after lock toward the nearer end of the control range by the drift that the check
# levels are set to cover at that corner: slower for a lock point at the fast level, faster
# at the slow level. The shares are those of the drift study (make drift): the supply's 5%
# either way at a fixed temperature and a 30 C step, at the ends of the control range. Only
# periods from 1.6 to 2.4 GHz run.
DRIFT_SHARES = {"tt": (0.0404, 0.0482), "ss": (0.0281, 0.0248), "ff": (0.0318, 0.0586)}
EDGE_SHARE = 0.005
PERIOD_RANGE = (1e12 / 2.4e9, 1e12 / 1.6e9)

# Cases between two bands: the test hook slows every band above band k so that band k + 1
# reads late by LATE_SHARE at its fast level, with the period either halfway from band k's
# slow level to the end of the control range (a lock outside the guard) or BEYOND_SHARE past
# that end (no lock). Band k is the one whose first period lies nearest the middle of the
# range.
BETWEEN_SHARE = 0.5
BEYOND_SHARE = 0.03
LATE_SHARE = 0.03

# Figures of each missing-pulse event
MISSING_KEYS = ("excursion_ps", "least_wrap_ps", "inwin_fell", "ckok_fell", "back_cycles")

# Lines every run prints, and those of each case.
COMMON_KEYS = ("releases", "ckok_falls", "pull_hazards", "failures")
CASE_KEYS = {
    "lock": ("locked",), "slow_end": ("locked",), "centre": ("locked",),
    "no_band": ("no_band", "state", "lock_claims"), "clock_stop": ("locked",),
    "between": ("locked", "outside_guard", "no_band"),
    "beyond": ("no_band", "state", "outside_guard", "lock_claims"),
    "code_write": ("locked",), "phase_step": ("locked", "step_held"),
    "frequency_step": ("locked",), "start_timeout": (), "drift": ("locked",),
    "missing_pulses": ("locked", *[f"one_{key}" for key in MISSING_KEYS]),
    "sweep": ("locked", "no_band", "outside_guard", "band", "icp"),
    "reach": ("fastest_period_ps", "slowest_period_ps", "window_ps",
              *[f"{side}_{band}_ps" for band in range(8)
                for side in ("fast_check", "slow_check", "slowest")]),
}
# Cycle counts shown in the case lines
CYCLE_KEYS = ("lock_cycles", "enable_relock_cycles", "return_relock_cycles",
              "band_write_relock_cycles", "pump_write_relock_cycles", "loss_cycles",
              "step_relock_cycles", "timeout_ck4_cycles")

RESULT = re.compile(r"^logic: ([a-z_0-9]+) = (\S+)$")
FAILED = re.compile(r"^logic: FAIL (.*)$")


log = functools.partial(runs.log, "logic")


def compile_sets(folder, sets=EVERY_SET):
    """One build of the closed-loop bench for each parameter set."""
    binaries = {}
    for corner in sets:
        params = PARAMETER_SETS[corner]
        if not params.is_file():
            raise icarus.SimulationError(f"no parameter set for {corner} at {params}")
        log(f"{corner}: compiling with {params.relative_to(ROOT)}")
        binaries[corner] = icarus.compile_top(folder / corner, params, TOP, "logic")
    return binaries


def run_case(binary, folder, plusargs, log_name):
    """Run one case; return its results and failed-check lines, after checking both."""
    try:
        icarus.run(binary, folder, plusargs, log_name)
    except subprocess.TimeoutExpired as error:
        raise icarus.SimulationError(f"{log_name}: time-out after {error.timeout} s") from error
    values, failed = {}, []
    for line in (folder / f"{log_name}.log").read_text().splitlines():
        line = line.strip()
        if not line.startswith("logic:"):
            continue
        match = RESULT.match(line)
        if match:
            if match.group(1) in values:
                raise icarus.SimulationError(f"{log_name}: {match.group(1)} printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise icarus.SimulationError(f"{log_name}: unreadable line {line!r}") from error
        elif FAILED.match(line):
            failed.append(FAILED.match(line).group(1))
        else:
            raise icarus.SimulationError(f"{log_name}: unreadable line {line!r}")
    return values, failed


def checked_run(binary, folder, case, plusargs, log_name):
    """Run a case and insist on the lines it must print."""
    values, failed = run_case(binary, folder, [f"case={case}", *plusargs], log_name)
    required = CASE_KEYS[case] + (COMMON_KEYS if case != "reach" else ())
    missing = [key for key in required if key not in values]
    if missing:
        raise icarus.SimulationError(f"{log_name}: no " + ", ".join(missing))
    if case != "reach" and int(values["failures"]) != len(failed):
        raise icarus.SimulationError(f"{log_name}: {int(values['failures'])} failures counted, "
                                     f"{len(failed)} printed")
    return values, failed


def between_cases(values):
    """The two cases between band k and k + 1: name, case, period (ps) and plusargs."""
    middle = (PERIOD_RANGE[0] * PERIOD_RANGE[1]) ** 0.5
    choices = []
    for band in range(7):
        slow, slowest = values[f"slow_check_{band}_ps"], values[f"slowest_{band}_ps"]
        between = slow + BETWEEN_SHARE * (slowest - slow)
        beyond = slowest * (1 + BEYOND_SHARE)
        if PERIOD_RANGE[0] <= between and beyond <= PERIOD_RANGE[1]:
            choices.append((abs(between - middle), band, between, beyond))
    if not choices:
        raise icarus.SimulationError("no band pair between 1.6 and 2.4 GHz for the between cases")
    _, band, between, beyond = min(choices)
    cases = []
    for name, case, period in (("between", "between", between), ("beyond_range", "beyond", beyond)):
        scale = period * (1 + LATE_SHARE) / values[f"fast_check_{band + 1}_ps"]
        cases.append((f"{name}_b{band}", case, period,
                      (f"slow_above={band}", f"slow_scale={scale:.6f}")))
    return cases


def reach_periods(binary, folder, corner):
    """Periods (ps) just outside the band table's reach, the drift cases and the cases between
    two bands, from the set's own equations."""
    values, _ = checked_run(binary, folder, "reach", [], "reach")
    periods = {"low": values["slowest_period_ps"] * NO_BAND_MARGIN,
               "high": values["fastest_period_ps"] / NO_BAND_MARGIN}
    drifts = []
    for band in range(8):
        for side, sign in (("fast", 1), ("slow", -1)):
            period = values[f"{side}_check_{band}_ps"] * (1 + sign * EDGE_SHARE)
            if PERIOD_RANGE[0] <= period <= PERIOD_RANGE[1]:
                share = DRIFT_SHARES[corner][0 if side == "fast" else 1]
                drifts.append((f"drift_{side}_b{band}", period, sign * share))
    return periods, drifts, between_cases(values) + [timeout_case(values)]


def timeout_case(values, period=TIMEOUT_PERIOD, band=TIMEOUT_BAND):
    """The start time-out case, insisting that the band's slow end lies short of the period."""
    if values[f"slowest_{band}_ps"] >= period - values["window_ps"] - TIMEOUT_CLEARANCE_PS:
        raise icarus.SimulationError(f"band {band} reaches within the lock window of "
                                     f"{period:.1f} ps")
    return ("start_timeout_1g6", "start_timeout", period, (f"band={band}",))


def case_line(name, corner, values, failed):
    """One printed line of a case at a set."""
    verdict = "pass" if not failed else "fail"
    cycles = [f"{key.replace('_cycles', '')} {int(values[key])}" for key in CYCLE_KEYS
              if key in values]
    if "locked" in values and not values["locked"]:
        cycles.append("no lock")
    if "static_error_ps" in values:
        cycles.append(f"static error {values['static_error_ps']:+.2f} ps at {values['vctrl']:.4f} V")
    for event in ("one", "two"):
        if f"{event}_excursion_ps" in values:
            cycles.append(f"{event} missing: tap 16 {values[f'{event}_excursion_ps']:.1f} ps, "
                          f"wrap {values[f'{event}_least_wrap_ps']:.1f} ps"
                          + (", ckok fell" if values[f"{event}_ckok_fell"] else
                             f", back in {int(values[f'{event}_back_cycles'])}"))
    notes = ", ".join(cycles)
    if failed:
        notes += f"; {len(failed)} failed, first: {failed[0]}"
    return f"{name:<18} {corner}  {verdict}  {notes}"


def closed_loop(folder):
    """Every case at every set; the failure count, the no-band verdict and the case lines."""
    binaries = compile_sets(folder)
    failures, flagged, lines = 0, True, []
    for corner, binary in binaries.items():
        run_folder = folder / corner
        periods, drifts, betweens = reach_periods(binary, run_folder, corner)
        log(f"{corner}: no band below {1e3 / periods['low']:.3f} GHz "
            f"and above {1e3 / periods['high']:.3f} GHz")
        ckok_falls, pull_hazards, runs = 0, 0, 0
        cases = [(name, case, periods[frequency] if isinstance(frequency, str) else 1e12 / frequency,
                  extra) for name, case, frequency, sets, extra in CASES if corner in sets]
        cases += [(name, "drift", period, (f"drift={share:.4f}",)) for name, period, share in drifts]
        cases += betweens
        for name, case, period, extra in cases:
            started = time.time()
            values, failed = checked_run(binary, run_folder, case,
                                         [f"period={period:.4f}", *extra], name)
            failures += int(values["failures"])
            ckok_falls += int(values["ckok_falls"])
            pull_hazards += int(values["pull_hazards"])
            runs += 1
            if case in ("no_band", "beyond"):
                flagged = flagged and values["no_band"] == 1 and values["lock_claims"] == 0
            line = case_line(name, corner, values, failed)
            lines.append(line)
            print(line, flush=True)
            log(f"{corner} {name} at {1e3 / period:.3f} GHz took {time.time() - started:.1f} s")

        # S3 and the pull checks ran in every case
        for name, count in (("ckok_steady", ckok_falls), ("pulls_apart", pull_hazards)):
            line = (f"{name:<18} {corner}  {'pass' if count == 0 else 'fail'}  "
                    f"{count} failed over {runs} runs")
            lines.append(line)
            print(line, flush=True)
    return failures, flagged, lines


def logic_only(folder, top, name):
    """Compile and run a bench of the logic alone; return its output."""
    binary = icarus.build(folder, [*icarus.LOGIC_SOURCES, top], name)
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True,
                                text=True, timeout=icarus.TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise icarus.SimulationError(f"{name}: time-out after {error.timeout} s") from error
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0 or "FATAL" in text:
        raise icarus.SimulationError(f"{name}: vvp exited {result.returncode} or stopped")
    return text


def single_figure(text, name, bench):
    """The one `name = N` line of a bench's output."""
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise icarus.SimulationError(f"{bench}: {len(found)} lines of {name}")
    return int(found[0])


def unit_tests(folder):
    """The logic's unit bench: its failure count, checked against its case lines."""
    text = logic_only(folder, UNIT_TOP, "unit")
    failures = single_figure(text, "failures", "unit")
    cases = re.findall(r"^(\S+)\s+(pass|FAIL)\s", text, re.MULTILINE)
    failed = [case for case, verdict in cases if verdict == "FAIL"]
    if not cases or (failures == 0) != (not failed):
        raise icarus.SimulationError(
            f"unit: {failures} failures against {len(failed)} failed cases")
    return failures, len(cases), failed


def logic(dev_corner=None):
    """Run the logic bench and print its figures. The sets of every corner run in either mode."""
    folder = runs.work_folder("logic")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    log(f"working in {folder}" + (f" (design run from --dev {dev_corner})" if dev_corner else ""))

    # The logic alone first, in seconds: a logic that fails its own unit bench is not run
    # around the model, whose cases take minutes; the bench then prints no no-band verdict.
    log("unit bench of the logic")
    unit_failures, unit_cases, unit_failed = unit_tests(folder / "unit")
    print(f"unit bench: {unit_cases} cases, {unit_failures} failures"
          + (" (" + ", ".join(unit_failed) + ")" if unit_failed else ""), flush=True)
    log("reset test")
    reset_text = logic_only(folder / "reset", RESET_TOP, "reset")
    unknowns = single_figure(reset_text, "reset_unknowns", "reset")
    if unit_failures:
        print("closed-loop cases not run: the unit bench failed", flush=True)
        log(f"logic bench took {time.time() - started:.0f} s")
        print(f"failures = {unit_failures}")
        print(f"reset_unknowns = {unknowns}")
        return

    # closed loop at each set
    failures, flagged, _ = closed_loop(folder)
    log(f"logic bench took {time.time() - started:.0f} s")

    print(f"failures = {failures + unit_failures}")
    print(f"no_band_flagged = {1 if flagged else 0}")
    print(f"reset_unknowns = {unknowns}")
