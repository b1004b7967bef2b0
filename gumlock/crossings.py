# ----------------------------------------------------------------------------
# crossings.py    block benches between the corners, and their table
# ----------------------------------------------------------------------------
"""python3 -m gumlock.crossings BENCH... [--out runs/crossings] [--table doc/crossings.csv]

Runs each named block bench (benches/blocks/BENCH.sp) and, for ring_band, the
ring band bench at every crossing below, at most GUMLOCK_JOBS (2 unless set)
ngspice runs at a time, and writes one row a figure. A bench that does not
run is a row with its error. Exits 1 when any row holds an error."""

import argparse
import csv
import math
import os
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice

COMMAND = "make crossings"
TABLE = spice.ROOT / "doc" / "crossings.csv"
RUNS = spice.ROOT / "runs" / "crossings"
RING = "ring_band"
COLUMNS = ["crossing", "block", "bench", "figure", "value", "unit", "target", "verdict", "command", "commit"]


class CrossingError(RuntimeError):
    """A crossing, bench or table that cannot be set up."""


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Each crossing takes its devices, supply and passives from the named corners
# of the limits file. A temperature of None is the device corner's own.

@dataclass(frozen=True)
class Crossing:
    name: str
    devices: str
    supply: str
    passives: str
    temp: float | None


CROSSINGS = (
    Crossing("slow_cold",                "ss", "ss", "ss", -40.0),
    Crossing("fast_hot_low_supply",      "ff", "ss", "ff", 125.0),
    Crossing("ss_devices_fast_passives", "ss", "ss", "ff", None),
    Crossing("ff_devices_slow_passives", "ff", "ff", "ss", None),
)


@dataclass(frozen=True)
class Setting:
    corner: str
    temp: float
    vdd: float
    res_scale: float
    cap_scale: float


def setting(crossing, known=None):
    known = spice.corners() if known is None else known
    for name in (crossing.devices, crossing.supply, crossing.passives):
        if name not in known:
            raise CrossingError(f"{crossing.name}: no corner {name!r} in the limits file")
    devices, passives = known[crossing.devices], known[crossing.passives]
    for key in ("res_scale", "cap_scale"):
        if key not in passives.params:
            raise CrossingError(f"{crossing.name}: corner {passives.name} sets no {key}")
    return Setting(devices.name, devices.temp if crossing.temp is None else float(crossing.temp),
                   known[crossing.supply].vdd, passives.res_scale, passives.cap_scale)


# ----------------------------------------------------------------------------
# Judging rules
# ----------------------------------------------------------------------------
# A bound of None is open. Figures without a rule are listed with no target.

T_ALIGN_LIMIT_PS = 1e12 / 4.6875e9 / 8
BIAS_STEP_NS = 480 * 3.2
FIRST_COUNT_NS = BIAS_STEP_NS + 32 * 3.2


@dataclass(frozen=True)
class Rule:
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    reason: str


RULES = (
    Rule("refdiv2",    "ref2_period_ns",       3.168, 3.232, "ns",
         "ref2 is the 1.6 ns reference divided by two, and 1 % covers the reading while a wrong ratio misses by 33 % or more"),
    Rule("refdiv2",    "reset_ref2_max_vdd",   None, 0.1, "x vdd",
         "ref2 stays low while rst_n is low, below the tenth of vdd that the injgen bench takes as quiet"),
    Rule("refdiv2",    "reset_ref2_n_min_vdd", 0.9, None, "x vdd",
         "ref2_n stays high while rst_n is low, within a tenth of vdd of the rail"),
    Rule("injgen",     "side_failures",        0, 0, "",
         "every pulse on the side latched from ref2, none with inj_en low and no glitch at the falling edge"),
    Rule("injgen",     "weak_pulses",          0, 0, "",
         "every pw code's pulse reaches half of vdd on the switch gates"),
    *(Rule("divider",  f"count_m{ratio}_{when}", ratio - 0.5, ratio + 0.5, "clock periods",
           "the divider counts exactly M clock periods an fdiv period at each of the bench's three clock periods")
      for ratio in (13, 14, 15, 16) for when in ("first", "second", "at_286ps", "at_166ps")),
    Rule("pfd",        "slow_false",           0, 0, "",
         "with fdiv 10 % slow the tri-state PFD never nets down pulses, so the loop pulls in"),
    Rule("pfd",        "fast_false",           0, 0, "",
         "with fdiv 10 % fast the tri-state PFD never nets up pulses, so the loop pulls in"),
    *(Rule("chargepump", f"mismatch_pct_{point}", -5, 5, "%",
           "up and down currents matched within 5 % over the compliance range, 0.15 V to vdd - 0.15 V")
      for point in ("0p15", "0p35", "top")),
    Rule("bias",       "startup_ns",           None, BIAS_STEP_NS, "ns",
         "the pump's bias current settles within the bias step of 480 ref2 cycles"),
    Rule("bias",       "startup_ring_ns",      None, BIAS_STEP_NS, "ns",
         "the ring's bias current settles within the bias step of 480 ref2 cycles"),
    Rule("bias",       "vtail_settle_ns",      None, BIAS_STEP_NS, "ns",
         "vtail settles through its bypass within the bias step of 480 ref2 cycles"),
    Rule("bias",       "vctrl_settle_ns",      None, FIRST_COUNT_NS, "ns",
         "vctrl reaches vmid through the preset before the search's first count, 32 ref2 cycles after the bias step"),
    *(Rule("outbuf",   figure, 48, 52, "%",
           "serializer clock duty cycle 50 % within 2 %, from 4.0625 to 5.0 GHz")
      for figure in ("duty_pct", "duty_4g06", "duty_5g00")),
    Rule("alignment",  "t_align_ps",           -T_ALIGN_LIMIT_PS, T_ALIGN_LIMIT_PS, "ps",
         "|t_align| within an eighth of the ring period at 4.6875 GHz"),
    Rule(RING,         "cover_margin_pct",     0, None, "%",
         "each of the four output frequencies inside two adjacent bands (row band_cover)"),
)

BLOCKS = {"pfd_reset": "pfd", "alignment": "ref2 and fdiv paths", RING: "ring"}

UNITS = {"ps": "ps", "ns": "ns", "us": "us", "ua": "uA", "na": "nA", "uw": "uW", "mw": "mW", "mv": "mV",
         "v": "V", "pct": "%", "ghz": "GHz", "fc": "fC", "ff": "fF", "ohm": "Ohm", "vdd": "x vdd"}


def rules_for(bench):
    return {rule.figure: rule for rule in RULES if rule.bench == bench}


def unit_of(figure):
    if figure.endswith("_ghz_per_v"):
        return "GHz/V"
    for word in reversed(figure.split("_")[1:]):
        if word in UNITS:
            return UNITS[word]
    return ""


def target_text(rule):
    if rule.low is not None and rule.high is not None:
        return f"{rule.low:g}" if rule.low == rule.high else f"{rule.low:g} to {rule.high:g}"
    if rule.low is not None:
        return f">= {rule.low:g}"
    if rule.high is not None:
        return f"<= {rule.high:g}"
    raise CrossingError(f"rule for {rule.figure} has no bound")


def verdict(rule, text):
    try:
        value = float(text)
    except ValueError:
        return f"error: {text!r} is not a number"
    if not math.isfinite(value):
        return f"error: {text} is not a finite number"
    if rule.low is not None and value < rule.low:
        return "misses"
    if rule.high is not None and value > rule.high:
        return "misses"
    return "works"


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
# Figures are the lines 'name = value' with single spaces, as the benches
# echo and print them. ngspice's own measure lines pad the name and put two
# spaces after '=', and the bench rescales most of them before printing, so
# they are not figures. A name printed twice keeps its last value.

def figures(text):
    found = {}
    for line in text.splitlines():
        words = line.strip().split(" ")
        if len(words) == 3 and words[1] == "=" and words[0].isidentifier() and words[2]:
            found[words[0]] = words[2]
    return found


@dataclass(frozen=True)
class Job:
    crossing: str
    bench: str
    setting: Setting
    folder: Path

    def command(self):
        head = ["-m", "gumlock.bench", RING] if self.bench == RING else ["-m", "gumlock.block", self.bench]
        folder = self.folder / RING if self.bench == RING else self.folder
        try:
            shown = folder.resolve().relative_to(spice.ROOT)
        except ValueError:
            shown = folder.resolve()
        values = self.setting
        return ["python3", *head, "--corner", values.corner, "--temp", f"{values.temp:g}",
                "--vdd", f"{values.vdd:g}", "--res-scale", f"{values.res_scale:g}",
                "--cap-scale", f"{values.cap_scale:g}", "--out", str(shown)]


@dataclass(frozen=True)
class Result:
    returncode: int
    stdout: str
    stderr: str


def rows(job, result, commit):
    """Table rows of one run: its figures in printed order, each judged where
    a rule names it, then every ruled figure it did not print."""
    base = {"crossing": job.crossing, "block": BLOCKS.get(job.bench, job.bench), "bench": job.bench,
            "command": shlex.join(job.command()), "commit": commit}
    found = figures(result.stdout)
    if result.returncode != 0 or not found:
        lines = [line.strip() for line in result.stderr.splitlines() if line.strip()]
        reason = lines[-1] if lines else "no message"
        if result.returncode == 0:
            reason = "the run printed no figure"
        else:
            reason = f"exit code {result.returncode}: {reason}"
        return [base | {"figure": "run", "value": "", "unit": "", "target": "", "verdict": f"error: {reason}"}]
    ruled = rules_for(job.bench)
    table = []
    for figure, value in found.items():
        rule = ruled.get(figure)
        if rule is None:
            table.append(base | {"figure": figure, "value": value, "unit": unit_of(figure), "target": "",
                                 "verdict": "no target"})
        else:
            table.append(base | {"figure": figure, "value": value, "unit": rule.unit or unit_of(figure),
                                 "target": target_text(rule), "verdict": verdict(rule, value)})
    for figure, rule in ruled.items():
        if figure not in found:
            table.append(base | {"figure": figure, "value": "", "unit": rule.unit, "target": target_text(rule),
                                 "verdict": "error: not printed"})
    return table


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def write_table(path, table, command=COMMAND):
    path = Path(path)
    for row in table:
        if set(row) != set(COLUMNS):
            raise CrossingError(f"row {row} does not hold exactly the columns {COLUMNS}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by gumlock/crossings.py through '{command}'. Do not edit by hand.\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(table)


def read_table(path):
    with open(path, newline="") as handle:
        first = handle.readline()
        if not first.startswith("# Generated by gumlock/crossings.py"):
            raise CrossingError(f"{path}: first line is not the generator's")
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise CrossingError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        return list(reader)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def commit():
    """The short commit of HEAD, marked -dirty when the tree differs from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=spice.ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise CrossingError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    return head + ("-dirty" if git("status", "--porcelain").strip() else "")


def jobs():
    return max(1, int(os.environ.get("GUMLOCK_JOBS", "2")))


def execute(job, ngspice_runs=1):
    """Run one bench. The ring band bench starts ngspice_runs runs at a time."""
    env = dict(os.environ)
    env["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{env.get('PATH', '')}"
    env["GUMLOCK_JOBS"] = str(ngspice_runs)
    job.folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(job.command(), cwd=spice.ROOT, env=env, capture_output=True, text=True)
    (job.folder / f"{job.bench}.txt").write_text(done.stdout + ("\n" if done.stderr else "") + done.stderr)
    return Result(done.returncode, done.stdout, done.stderr)


def run_all(benches, out, head):
    """Block benches first, in parallel, then each ring band run alone with
    the same number of ngspice runs inside it."""
    known = spice.corners()
    planned = [Job(crossing.name, bench, setting(crossing, known), Path(out) / crossing.name)
               for crossing in CROSSINGS for bench in benches]
    blocks = [job for job in planned if job.bench != RING]
    width = jobs()
    results = {}
    with ThreadPoolExecutor(width) as pool:
        for job, result in zip(blocks, pool.map(execute, blocks)):
            results[job] = result
            print(f"{job.crossing} {job.bench}: exit code {result.returncode}", flush=True)
    for job in (job for job in planned if job.bench == RING):
        results[job] = execute(job, width)
        print(f"{job.crossing} {job.bench}: exit code {results[job].returncode}", flush=True)
    return [row for job in planned for row in rows(job, results[job], head)]


def summary(table):
    lines = []
    for crossing in CROSSINGS:
        bad = [row for row in table if row["crossing"] == crossing.name and row["verdict"] not in ("works", "no target")]
        judged = [row for row in table if row["crossing"] == crossing.name and row["target"]]
        lines.append(f"{crossing.name}: {len(judged) - len(bad)} of {len(judged)} judged figures work")
        for row in bad:
            if row["figure"] == "run":
                lines.append(f"  {row['bench']}: {row['verdict']}")
            else:
                lines.append(f"  {row['bench']} {row['figure']} = {row['value']} {row['unit']} "
                             f"(target {row['target']}): {row['verdict']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gumlock.crossings")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--out", type=Path, default=RUNS)
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)

    unknown = [bench for bench in args.benches
               if bench != RING and not (spice.ROOT / "benches" / "blocks" / f"{bench}.sp").is_file()]
    if unknown or len(set(args.benches)) != len(args.benches):
        print(f"crossings: unknown or repeated benches {unknown or args.benches}", file=sys.stderr)
        return 1
    try:
        table = run_all(args.benches, args.out, commit())
    except (CrossingError, spice.SimulationError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    write_table(args.table, table)
    print(summary(table))
    print(f"table {args.table}")
    return 1 if any(row["verdict"].startswith("error") for row in table) else 0


if __name__ == "__main__":
    sys.exit(main())
