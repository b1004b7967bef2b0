# ----------------------------------------------------------------------------
# logic_bench.py    cocotb bench of the logic around the loop model
# ----------------------------------------------------------------------------
"""python3 -m gumlock.logic_bench

Under signoff the bench works in SIGNOFF_DIR, standalone in runs/logic_bench."""

import bisect
import dataclasses
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
RTL         = ROOT / "rtl"
TB          = ROOT / "tb"
RESET_TEST  = TB / "reset_test.sv"
FIT_TT      = ROOT / "tests" / "cases" / "logic_fit_tt.json"
TOP         = "gumlock_logic"
TB_MODULE   = "test_logic"
TIMESCALE   = ("1ps", "1ps")
SEED        = 1

FIT_ENV     = "GUMLOCK_LOGIC_FIT"
RECORDS_ENV = "GUMLOCK_LOGIC_RECORDS"

REF2_CYCLE_US = 3.2e-3
PS_PER_US     = 1e6

# injection-phase-error monitor: decisions a side in a window, the flops
# between the decision inputs and the counters, and the largest reading
WINDOW         = 256
SYNC_FLOPS     = 2
COUNT_READ_MAX = 255

CASES = ("lock_aligned_edges", "cold_start_steps", "search_too_slow", "search_too_fast",
         "search_nearest_band", "monitor_quiet_100us", "monitor_flag_0p1pct",
         "monitor_0p5pct_fast", "monitor_0p5pct_slow", "reference_stops",
         "monitor_hand_over", "monitor_relock", "monitor_cannot_settle", "monitor_side_counts")

FIGURES = ("failures", "monitor_flag_us", "false_flags", "search_fail_reported",
           "reset_unknown_outputs")

# cold-start budget, ref2 cycles
COLD_START_BUDGET = (
    ("bias",                      96),
    ("search trials",            384),
    ("recount",                  192),
    ("closure and pull-in",      160),
    ("windows before injection", 128),
    ("injection settling",        32),
    ("windows before lock",      512),
)

# the one check that cold_start() leaves to the row that judges its total
TOTAL_CHECK = "total within 8 us"

# sequencer states in status bits [7:4], and the search's recount of b
STATE_BIAS    = 0
STATE_SEARCH  = 1
STATE_CLOSE   = 3
STATE_COARSE  = 4
STATE_SETTLE  = 5
STATE_FINE    = 6
RECOUNT_STEP  = 4

STEP_ENTRIES = (
    ("search trials",            "state",       STATE_SEARCH),
    ("recount",                  "search_step", RECOUNT_STEP),
    ("closure and pull-in",      "state",       STATE_CLOSE),
    ("windows before injection", "state",       STATE_COARSE),
    ("injection settling",       "state",       STATE_SETTLE),
    ("windows before lock",      "state",       STATE_FINE),
    ("lock",                     "lock",        1),
)


class LogicBenchError(RuntimeError):
    """A logic bench run, or an input of it, that cannot give its figures."""


@dataclass
class ColdStart:
    total_us: float
    steps: list             # (name, us, budget_us) in order
    band: int = None        # the band that the search kept, where the run gives it


@dataclass
class Bypass:
    high_us: float          # first rise of tail_bypass to its next fall, None without both
    faults: list            # instants (ps) at which tail_bypass broke its rule


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LogicBenchError(f"{what} is not a finite number ({value!r})")
    return value


def cold_start_steps(marks):
    """Each step's time from the instants (ps) at which the sequencer entered
    it, and the total from the first step to the lock flag."""
    if not isinstance(marks, dict):
        raise LogicBenchError("cold-start marks are not a table")
    names = [name for name, _ in COLD_START_BUDGET] + ["lock"]
    missing = [name for name in names if name not in marks]
    if missing:
        raise LogicBenchError(f"cold-start marks lack {', '.join(missing)}")
    times = [_number(marks[name], f"cold-start mark {name}") for name in names]
    for earlier, later, name in zip(times, times[1:], names[1:]):
        if later <= earlier:
            raise LogicBenchError(f"cold-start mark {name} does not follow the step before it")

    steps = [(name, (times[index + 1] - times[index]) / PS_PER_US, cycles * REF2_CYCLE_US)
             for index, (name, cycles) in enumerate(COLD_START_BUDGET)]
    return ColdStart((times[-1] - times[0]) / PS_PER_US, steps)


def cold_start_budget_us():
    return sum(cycles for _, cycles in COLD_START_BUDGET) * REF2_CYCLE_US


def cold_start_marks(transitions, release_ps):
    """The instant each cold-start step began: the release for the bias, then
    the first entry into each step's state after the release."""
    rows = _checked(transitions)
    marks = {"bias": _number(release_ps, "release")}
    for step, signal, value in STEP_ENTRIES:
        entries = [time for time, name, level in rows if name == signal and level == value and time >= release_ps]
        if not entries:
            raise LogicBenchError(f"{signal} never reached {value}, so the step {step} has no start")
        marks[step] = entries[0]
    return marks


def bypass_check(transitions):
    """tail_bypass against its rule: high while bias_en is high and the
    sequencer is in its bias step, low in every other state and in reset.
    The rule is judged after each instant at which a sample changed."""
    rows = _checked(transitions)
    signals = ("bias_en", "state", "tail_bypass")
    levels, faults = {}, []
    biased = left = False
    index = 0
    while index < len(rows):
        time = rows[index][0]
        while index < len(rows) and rows[index][0] == time:
            levels[rows[index][1]] = rows[index][2]
            index += 1
        if not all(name in levels for name in signals):
            continue
        biasing = bool(levels["bias_en"]) and levels["state"] == STATE_BIAS
        biased |= biasing
        left |= biased and bool(levels["bias_en"]) and not biasing
        if bool(levels["tail_bypass"]) != biasing:
            faults.append(time)

    missing = [name for name in signals if name not in levels]
    if missing:
        raise LogicBenchError(f"no samples of {', '.join(missing)}")
    if not left:
        raise LogicBenchError("the run does not hold the bias step and a state after it")

    high_us = None
    starts = rises(rows, "tail_bypass")
    if starts:
        ends = [time for time, name, value in rows if name == "tail_bypass" and not value and time > starts[0]]
        if ends:
            high_us = (ends[0] - starts[0]) / PS_PER_US
    return Bypass(high_us, faults)


def edge_offsets_ps(edges_s, first_ref2_s, period_s):
    """Each edge's offset in ps from the nearest edge of a clock with the given first edge and period."""
    _number(first_ref2_s, "first ref2 edge")
    if _number(period_s, "period") <= 0:
        raise LogicBenchError("period is not positive")
    if not edges_s:
        raise LogicBenchError("no edges")
    offsets = []
    for edge in edges_s:
        phase = (_number(edge, "edge") - first_ref2_s) / period_s
        offsets.append((phase - round(phase)) * period_s * 1e12)
    return offsets


def count_between(times, start, end):
    """Entries later than start and not later than end."""
    if _number(end, "end") < _number(start, "start"):
        raise LogicBenchError("end before start")
    return sum(1 for time in times if start < _number(time, "time") <= end)


def flag_delay_us(start_ps, rises_ps):
    """Time from start to the first rise at or after it."""
    start = _number(start_ps, "start")
    after = [rise for rise in (_number(value, "flag rise") for value in rises_ps) if rise >= start]
    if not after:
        raise LogicBenchError("the flag never rose after the start")
    return (min(after) - start) / PS_PER_US


def worst_delay(delays):
    """The name and value of the longest delay."""
    if not isinstance(delays, dict) or not delays:
        raise LogicBenchError("no delays to compare")
    for name, value in delays.items():
        if _number(value, f"delay {name}") < 0:
            raise LogicBenchError(f"delay {name} is negative")
    name = max(delays, key=lambda key: delays[key])
    return name, delays[name]


def _checked(transitions):
    rows = []
    for row in transitions:
        if not isinstance(row, (list, tuple)) or len(row) != 3 or not isinstance(row[1], str):
            raise LogicBenchError(f"garbled transition {row!r}")
        rows.append((_number(row[0], "transition time"), row[1], _number(row[2], f"{row[1]} value")))
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise LogicBenchError("transitions are not in time order")
    return rows


def rises(transitions, name):
    """Times at which the signal went from 0 (or its first sample) to 1."""
    times, previous = [], 0
    for time, signal, value in _checked(transitions):
        if signal == name:
            if value and not previous:
                times.append(time)
            previous = value
    return times


def falls(transitions, name):
    """Times at which the signal went from 1 to 0."""
    times, previous = [], None
    for time, signal, value in _checked(transitions):
        if signal == name:
            if previous and not value:
                times.append(time)
            previous = value
    return times


def falls_after(transitions, name, start):
    """Falls of the signal from 1 to 0 later than start."""
    count, previous = 0, None
    for time, signal, value in _checked(transitions):
        if signal == name:
            if previous and not value and time > start:
                count += 1
            previous = value
    return count


def flags_in_lock(transitions):
    """Monitor flags raised while lock was high, including a flag raised by
    the count error that drops lock on the same edge."""
    rows = _checked(transitions)
    count, lock, flag, index = 0, 0, 0, 0
    while index < len(rows):
        time = rows[index][0]
        group = []
        while index < len(rows) and rows[index][0] == time:
            group.append(rows[index])
            index += 1
        lock_before = lock
        for _, signal, value in group:
            if signal == "monitor_flag":
                if value and not flag and lock_before:
                    count += 1
                flag = value
            elif signal == "lock":
                lock = value
    return count


def window_end_rises(transitions, name, rises_ps):
    """Indices into rises_ps of the ref2 rises that ended a monitor window:
    the last rise before each sample at which the window's cycle counter,
    sampled under name, went from its last value to 0."""
    rises = [_number(rise, "ref2 rise") for rise in rises_ps]
    if any(later <= earlier for earlier, later in zip(rises, rises[1:])):
        raise LogicBenchError("ref2 rises are not in time order")
    ends, previous = [], None
    for time, signal, value in _checked(transitions):
        if signal != name:
            continue
        if previous == WINDOW - 1 and value == 0:
            index = bisect.bisect_left(rises, time) - 1
            if index < 0:
                raise LogicBenchError(f"a window ended at {time} ps before any ref2 rise")
            ends.append(index)
        previous = value
    return ends


def side_counts(sampled, end):
    """Early decisions of each side in the window that the RTL closed at
    rise index end, from (time, early_a, early_b) at every ref2 rise. The
    window holds the last WINDOW rises whose samples had passed the
    resynchronising flops by then."""
    if isinstance(end, bool) or not isinstance(end, int):
        raise LogicBenchError(f"window end {end!r} is not a rise index")
    last = end - SYNC_FLOPS
    first = last - WINDOW + 1
    if first < 0 or end >= len(sampled):
        raise LogicBenchError(f"the window ending at rise {end} lies outside the {len(sampled)} samples")
    counts = [0, 0]
    for row in sampled[first:last + 1]:
        if not isinstance(row, (list, tuple)) or len(row) != 3 or any(level not in (0, 1) for level in row[1:]):
            raise LogicBenchError(f"garbled decision sample {row!r}")
        counts[0] += row[1]
        counts[1] += row[2]
    return tuple(counts)


def count_reading(count):
    """A window's count of early decisions as its register reads it: a
    window of WINDOW early decisions reads COUNT_READ_MAX, as does one fewer."""
    if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= WINDOW:
        raise LogicBenchError(f"count {count!r} is not 0 to {WINDOW}")
    return min(count, COUNT_READ_MAX)


def first_at_or_below(values, threshold, start=0):
    """Index of the first value from start on at or below the threshold, or None."""
    _number(threshold, "threshold")
    for index in range(start, len(values)):
        if _number(values[index], f"value {index}") <= threshold:
            return index
    return None


def nearest_band(frequencies, target):
    """The band whose frequency is nearest the target; the lower band on a tie."""
    if not frequencies:
        raise LogicBenchError("no band frequencies")
    for band, frequency in frequencies.items():
        if _number(frequency, f"band {band} frequency") <= 0:
            raise LogicBenchError(f"band {band} frequency is not positive")
    _number(target, "target")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


def half_band_step_v(frequencies, gain, band):
    """Half the smaller frequency step from band to a neighbour, as vctrl at the band's gain."""
    if band not in frequencies:
        raise LogicBenchError(f"band {band} has no frequency")
    if _number(gain, "gain") <= 0:
        raise LogicBenchError("gain is not positive")
    neighbours = [frequencies[other] for other in (band - 1, band + 1) if other in frequencies]
    if not neighbours:
        raise LogicBenchError(f"band {band} has no neighbour")
    own = _number(frequencies[band], f"band {band} frequency")
    step = min(abs(_number(other, "neighbour frequency") - own) for other in neighbours)
    return 0.5 * step / gain


# ----------------------------------------------------------------------------
# Files of a run
# ----------------------------------------------------------------------------

_RESET_LINE = re.compile(r"^reset_unknown_outputs\s*=\s*(.*?)\s*$", re.M)


def reset_unknown(text):
    """N from the reset test's single 'reset_unknown_outputs = N' line."""
    found = _RESET_LINE.findall(text)
    if len(found) != 1:
        raise LogicBenchError(f"reset test printed {len(found)} reset_unknown_outputs lines, one expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicBenchError(f"reset_unknown_outputs is not a count ({found[0]!r})")
    return int(found[0])


def verdicts(path):
    """Test name to passed, from cocotb's results file."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"results file {path} is garbled ({error})") from error
    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicBenchError(f"a test in {path} has no name")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        found[name] = not failed
    return found


def read_records(path):
    """Case name to its record, from the JSON lines that the cases append."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"no records file {path}")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise LogicBenchError(f"{path}:{number} is not JSON ({error})") from error
        if not isinstance(record, dict) or not isinstance(record.get("case"), str) \
                or not isinstance(record.get("passed"), bool):
            raise LogicBenchError(f"{path}:{number} is not a case record")
        if record["case"] in records:
            raise LogicBenchError(f"{path}:{number} repeats case {record['case']}")
        records[record["case"]] = record
    return records


def _record(records, name):
    if name not in records:
        raise LogicBenchError(f"case {name} left no record")
    return records[name]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def monitor_flag_us(record):
    """The longer of the two 0.1 % runs' flag delays."""
    runs = record.get("runs")
    if not isinstance(runs, dict) or set(runs) != {"fast", "slow"}:
        raise LogicBenchError("monitor_flag_0p1pct needs a fast and a slow run")
    delays = {name: flag_delay_us(run["perturbed_ps"], run["flag_rises_ps"]) for name, run in runs.items()}
    return worst_delay(delays)


def summarise(verdict, records, unknown):
    """The bench's figures, in the order printed."""
    missing = [name for name in CASES if name not in verdict]
    if missing:
        raise LogicBenchError(f"cases that did not run: {', '.join(missing)}")
    figures = {"failures": sum(not verdict[name] for name in CASES)}
    figures["monitor_flag_us"] = monitor_flag_us(_record(records, "monitor_flag_0p1pct"))[1]
    figures["false_flags"] = flags_in_lock(_record(records, "monitor_quiet_100us")["transitions"])
    reported = [bool(rises(_record(records, name)["transitions"], "search_fail"))
                for name in ("search_too_slow", "search_too_fast")]
    figures["search_fail_reported"] = int(all(reported))
    figures["reset_unknown_outputs"] = _number(unknown, "reset_unknown_outputs")
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@contextmanager
def _outside_pytest():
    """cocotb's runner judges the results itself and exits when it finds
    PYTEST_CURRENT_TEST, so the variable is hidden while it runs to read the
    results the same way under pytest."""
    saved = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        yield
    finally:
        if saved is not None:
            os.environ["PYTEST_CURRENT_TEST"] = saved


def _tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise LogicBenchError(f"no RTL in {RTL}")
    return sources


def simulate(folder, fit_path, cases=CASES):
    """One build and one cocotb run of the given cases; their verdicts and records."""
    sources = _tools()
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicBenchError(f"cocotb is not installed ({error})") from error
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results, records = folder / "results.xml", folder / "records.jsonl"
    for path in (results, records):
        path.unlink(missing_ok=True)
    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    # cocotb rewrites the assertions of every module imported under it by
    # default, which costs about 5 s of scipy, so only the cases are rewritten
    runner = get_runner("icarus")
    try:
        with _outside_pytest():
            runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "build", always=True,
                         timescale=TIMESCALE, log_file=folder / "build.log")
            runner.test(test_module=TB_MODULE, hdl_toplevel=TOP, build_dir=folder / "build",
                        test_dir=folder, testcase=list(cases), seed=SEED, timescale=TIMESCALE,
                        extra_env={FIT_ENV: str(Path(fit_path).resolve()), RECORDS_ENV: str(records),
                                   "COCOTB_REWRITE_ASSERTION_FILES": f"{TB_MODULE}.py"},
                        results_xml=str(results), log_file=folder / "sim.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise LogicBenchError(f"cocotb run failed ({error}), logs in {folder}") from error
    return verdicts(results), read_records(records)


def reset_test(folder):
    """reset_unknown_outputs from the Icarus reset test."""
    sources = _tools()
    if not RESET_TEST.is_file():
        raise LogicBenchError(f"no reset test {RESET_TEST}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_test.vvp"
    commands = (["iverilog", "-g2012", "-o", str(program), str(RESET_TEST)] + [str(path) for path in sources],
                ["vvp", "-n", str(program)])
    output = ""
    for command in commands:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output += done.stdout + done.stderr
        if done.returncode != 0:
            (folder / "reset_test.log").write_text(output)
            raise LogicBenchError(f"{command[0]} failed with code {done.returncode}, log in {folder}")
    (folder / "reset_test.log").write_text(output)
    return reset_unknown(output)


def cold_start(fit, folder):
    """The cold_start_steps case on the given fit, written as JSON into folder.

    Raises LogicBenchError when the fit lacks a band's curve, when the run
    fails, when lock is not reached within the case's cycle limit, or when a
    check other than the total's limit fails."""
    from .model import Fit
    if not isinstance(fit, Fit):
        raise LogicBenchError(f"{type(fit).__name__} is not a Fit")
    missing = sorted(set(range(16)) - set(fit.tunings))
    if missing:
        raise LogicBenchError(f"the band search can visit every band, and the fit has no curve for "
                              f"band {', '.join(str(band) for band in missing)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fit_path = folder / "logic_fit.json"
    fit.to_json(fit_path)
    _, records = simulate(folder, fit_path, ["cold_start_steps"])
    record = _record(records, "cold_start_steps")
    if record.get("error"):
        raise LogicBenchError(f"cold_start_steps stopped: {record['error']}")
    if not record.get("lock_reached"):
        raise LogicBenchError(f"cold_start_steps: {record.get('summary') or 'no lock'}")
    others = [text for text in record.get("misses", []) if not text.startswith(TOTAL_CHECK)]
    if others:
        raise LogicBenchError(f"cold_start_steps missed: {'; '.join(others)}")
    return dataclasses.replace(cold_start_steps(record.get("marks")), band=kept_band(record.get("band")))


def kept_band(value):
    """The band that the search kept, as the cold-start record gives it."""
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 15:
        raise LogicBenchError(f"cold-start record: band {value!r} is not a band 0 to 15")
    return value


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def note(text):
    print("# " + text.replace("=", ":"), flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "runs" / "logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        verdict, records = simulate(folder / "cocotb", FIT_TT)
        for name in CASES:
            record = records.get(name, {})
            state = "pass" if verdict.get(name) else "miss"
            note(f"case {name}: {state}, {record.get('summary', 'no record')}")
            for line in record.get("lines", []):
                note(f"  {line}")
            for text in record.get("misses", []):
                note(f"  miss: {text}")
            if record.get("error"):
                note(f"  stopped: {record['error']}")
        cpu_cases = _cpu_s()
        unknown = reset_test(folder / "reset")
        figures = summarise(verdict, records, unknown)
    except LogicBenchError as error:
        print(f"bench failed: {error}".replace("=", ":"), file=sys.stderr, flush=True)
        return 1
    note(f"cpu {_cpu_s():.1f} s, of which the cocotb run {cpu_cases:.1f} s")
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
