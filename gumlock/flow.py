# ----------------------------------------------------------------------------
# flow.py    OpenROAD flow of the logic and its timing
# ----------------------------------------------------------------------------
"""python3 -m gumlock.flow [--out FOLDER]

Under signoff the flow works in SIGNOFF_DIR, standalone in FOLDER."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
FLOW    = ROOT / "flow"
RUN     = FLOW / "run.sh"
TIMING  = FLOW / "timing.tcl"
SDC     = FLOW / "constraint.sdc"

PLATFORM = "asap7"
DESIGN   = "gumlock_logic"
VARIANT  = "base"

CORNERS   = ("slow", "fast")
TYPICAL   = "typical"
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

FLOW_MINUTES = 30
STA_MINUTES  = 5

# ORFS's own folders under WORK_HOME, emptied before a run
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
DRC_METRIC   = "detailedroute__route__drc_errors"
COMMIT       = "commit.txt"

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NS       = 1e-9
MW       = 1e-3

_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)"


class FlowError(RuntimeError):
    """A flow run, a report or a line of one that cannot give its figures."""


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

def _finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}, not a finite number")
    return value


def _one_line(text, start, what):
    """The one line that begins with start, and the rest of it."""
    found = [line.strip()[len(start):].strip() for line in text.splitlines() if line.strip().startswith(start)]
    if not found:
        raise FlowError(f"no line '{start} ...' for {what}")
    if len(found) > 1:
        raise FlowError(f"{len(found)} lines '{start} ...' for {what}, not one")
    return found[0]


def time_unit(text):
    """Seconds per time unit of the report, from report_units."""
    rest = _one_line(text, "time ", "the time unit")
    match = re.fullmatch(r"1\s*([fpnum]?)s", rest)
    if not match:
        raise FlowError(f"time unit {rest!r} is not read")
    return PREFIXES[match[1]]


def period(text):
    return _finite(_one_line(text, "ref2 period ", "the ref2 period"), "ref2 period")


def worst_slack(text, side):
    """Worst slack of report_worst_slack -max (setup) or -min (hold)."""
    rest = _one_line(text, f"worst slack {side} ", f"the worst {side} slack")
    if not re.fullmatch(_NUMBER, rest, re.IGNORECASE):
        raise FlowError(f"worst {side} slack {rest!r} is not a number")
    return _finite(rest, f"worst {side} slack")


def cell_count(text):
    rest = _one_line(text, "cells ", "the cell count")
    if not re.fullmatch(r"\d+", rest) or int(rest) == 0:
        raise FlowError(f"cell count {rest!r} is not a count above zero")
    return int(rest)


def loaded_unannotated(text):
    """Drivers whose net has loads but no parasitics. Every driver that
    report_parasitic_annotation lists must stand in a line of its own."""
    counts = {}
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines 'Found N {kind} drivers.', not one")
        counts[kind] = int(found[0])
    if counts["partially unannotated"]:
        raise FlowError(f"partially unannotated drivers: {counts['partially unannotated']}")
    total = counts["unannotated"]
    drivers = {}
    for line in text.splitlines():
        if not line.startswith("unannotated driver "):
            continue
        match = re.fullmatch(r"unannotated driver (\S+) loads (\d+)", line.strip())
        if not match:
            raise FlowError(f"unannotated driver line {line.strip()!r} is not read")
        drivers[match[1]] = int(match[2])
    if len(drivers) != total:
        raise FlowError(f"{total} unannotated drivers reported, {len(drivers)} listed with their loads")
    return sorted(name for name, loads in drivers.items() if loads > 0)


def constraint_problems(text):
    """What check_setup found: unclocked registers, unconstrained ends,
    missing port delays, loops. Each one stops the bench."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "check_setup begin"]
    ends = [index for index, line in enumerate(lines) if line.strip() == "check_setup end"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise FlowError("no single check_setup section")
    return [line.strip() for line in lines[starts[0] + 1:ends[0]] if line.strip()]


def total_power(text):
    """Total power in watts: report_power's Total row, the column before the share."""
    if not re.search(r"Power \(Watts\)", text):
        raise FlowError("no report_power table in watts")
    row = _one_line(text, "Total ", "the total power")
    fields = row.split()
    if len(fields) != 5 or not fields[4].endswith("%"):
        raise FlowError(f"power total row {row!r} is not read")
    watts = _finite(fields[3], "total power")
    if watts <= 0:
        raise FlowError(f"total power is {fields[3]} W, not above zero")
    return watts


def route_violations(metrics, report):
    """Violations left by the detailed router: its metric, which its final
    DRC report must match entry for entry."""
    try:
        count = json.loads(metrics)[DRC_METRIC]
    except json.JSONDecodeError as error:
        raise FlowError(f"the router's metrics do not parse ({error})") from None
    except (KeyError, TypeError):
        raise FlowError(f"the router's metrics hold no {DRC_METRIC}") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{DRC_METRIC} is {count!r}, not a count")
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"the router counts {count} violations, its DRC report lists {listed}")
    return count


def flow_times(text):
    """flow_wall_s, flow_user_s and flow_system_s as the flow script printed them."""
    times = {}
    for name in ("flow_wall_s", "flow_user_s", "flow_system_s"):
        times[name] = _finite(_one_line(text, f"{name} = ", name), name)
    return times


def library_sets(text):
    """Corner to its Liberty files, from the flow's print of its lists."""
    sets = {}
    for corner, variable in LIBRARIES.items():
        files = _one_line(text, f"{variable}:", f"the {corner} Liberty files").split()
        if not files:
            raise FlowError(f"the flow gives no {corner} Liberty files")
        sets[corner] = files
    return sets


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    period_ns: float
    setup_ns: float
    hold_ns: float
    cells: int


def read_corner(name, text):
    """One corner's figures from its OpenSTA log, in ns."""
    unit = time_unit(text)
    loaded = loaded_unannotated(text)
    if loaded:
        raise FlowError(f"{name}: loaded nets without parasitics: {len(loaded)}, first {loaded[0]}")
    problems = constraint_problems(text)
    if problems:
        raise FlowError(f"{name}: check_setup finds {' '.join(problems)}")
    scale = unit / NS
    return Corner(name, period(text) * scale, worst_slack(text, "max") * scale,
                  worst_slack(text, "min") * scale, cell_count(text))


def worst(corners):
    """Worst setup and hold slack over the corners, and the corner of each."""
    if not corners:
        raise FlowError("no corner was timed")
    periods = {round(corner.period_ns, 9) for corner in corners}
    if len(periods) != 1:
        raise FlowError(f"the corners read different ref2 periods: {sorted(periods)} ns")
    if len({corner.cells for corner in corners}) != 1:
        raise FlowError("the corners read different cell counts")
    setup = min(corners, key=lambda corner: corner.setup_ns)
    hold = min(corners, key=lambda corner: corner.hold_ns)
    return {"period_ns": corners[0].period_ns, "setup_slack_ns": setup.setup_ns, "setup_corner": setup.name,
            "hold_slack_ns": hold.hold_ns, "hold_corner": hold.name, "cell_count": corners[0].cells}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def _run(command, log, minutes, what, env=None):
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env,
                                  timeout=minutes * 60, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{what} ran out of its {minutes} minutes, log in {log}") from None
    except OSError as error:
        raise FlowError(f"{what} did not start: {error}") from None
    if done.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{what} exited {done.returncode}, log in {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def results(work):
    return Path(work) / "results" / PLATFORM / DESIGN / VARIANT


def stamp_commit(work):
    """The commit that the run starts from, in the work folder for pictures of the run."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, timeout=60)
        changed = subprocess.run(["git", "status", "--porcelain", "--", "rtl", "flow"], cwd=ROOT,
                                 capture_output=True, text=True, timeout=60)
        commit = head.stdout.strip() if head.returncode == 0 and head.stdout.strip() else "not recorded"
        if changed.returncode == 0 and changed.stdout.strip():
            commit += " with uncommitted changes to rtl or flow"
    except (OSError, subprocess.TimeoutExpired):
        commit = "not recorded"
    (Path(work) / COMMIT).write_text(commit + "\n")
    return commit


def run_flow(work):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    commit = stamp_commit(work)
    text = _run(["bash", str(RUN), str(work)], work / "flow_script.log", FLOW_MINUTES, "the flow")
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        path = results(work) / name
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"the flow left no {path}")
    return commit, flow_times(text), library_sets(_read(work / "libraries.txt", "the flow's Liberty lists"))


def run_sta(work, name, libraries, report):
    sta = shutil.which("sta")
    if not sta:
        raise FlowError("OpenSTA (sta) is not on PATH")
    env = dict(os.environ,
               GUMLOCK_LIBS=" ".join(libraries),
               GUMLOCK_NETLIST=str(results(work) / "6_final.v"),
               GUMLOCK_SPEF=str(results(work) / "6_final.spef"),
               GUMLOCK_SDC=str(SDC),
               GUMLOCK_REPORT=report)
    log = Path(work) / f"sta_{name}.log"
    return _run([sta, "-no_init", "-no_splash", "-exit", str(TIMING)], log, STA_MINUTES,
                f"OpenSTA at {name}", env)


def routed(work):
    work = Path(work)
    metrics = _read(work / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.json", "the router's metrics")
    report = _read(work / "reports" / PLATFORM / DESIGN / VARIANT / "5_route_drc.rpt", "the router's DRC report")
    return route_violations(metrics, report)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def note(text):
    print("# " + text.replace("=", ":"), flush=True)


def main(argv=None):
    parse = argparse.ArgumentParser(prog="python3 -m gumlock.flow")
    parse.add_argument("--out", help="work folder of the flow, where SIGNOFF_DIR is not set")
    args = parse.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        print("flow bench failed: give --out FOLDER, or run under signoff", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()

    wall = time.monotonic()
    try:
        commit, times, libraries = run_flow(folder)
        corners = [read_corner(name, run_sta(folder, name, libraries[name], "timing")) for name in CORNERS]
        figures = worst(corners)
        power_w = total_power(run_sta(folder, TYPICAL, libraries[TYPICAL], "power"))
        violations = routed(folder)
    except FlowError as error:
        print(f"flow bench failed: {error}".replace("=", ":"), file=sys.stderr, flush=True)
        return 1

    note(f"flow run of commit {commit} in {folder}")
    note(f"flow {times['flow_wall_s']:.0f} s wall, {times['flow_user_s'] + times['flow_system_s']:.0f} s cpu "
         f"(user {times['flow_user_s']:.0f} s, system {times['flow_system_s']:.0f} s), one thread")
    for corner in corners:
        note(f"{corner.name}: setup slack {corner.setup_ns:.4f} ns, hold slack {corner.hold_ns:.4f} ns, "
             f"5 % derate early and late")
    note(f"worst setup at {figures['setup_corner']}, worst hold at {figures['hold_corner']}")
    # Power at the typical Liberty set with both clocks at their SDC rate of
    # 312.5 MHz and OpenSTA's default activity, which the flow keeps: each
    # input toggles 0.1 times a clock period at a duty of 0.5, propagated.
    note("power at the typical Liberty set, clocks at 312.5 MHz, inputs at 0.1 toggles a clock period")

    print(f"period_ns = {figures['period_ns']:.6g}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.6g}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.6g}")
    print(f"route_violations = {violations}")
    print(f"logic_power_mw = {power_w / MW:.6g}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"bench_cpu_s = {_cpu_s():.1f}")
    print(f"bench_wall_s = {time.monotonic() - wall:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
