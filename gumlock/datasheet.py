# ----------------------------------------------------------------------------
# datasheet.py    datasheet from a signoff run
# ----------------------------------------------------------------------------
"""python3 -m gumlock.datasheet [--run-folder build/signoff/gumlock] [--out doc/datasheet.md]

Writes the datasheet from a signoff run folder, the specification's rows,
the open items, the wire-load table and the block power table."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

ROOT        = spice.ROOT
CONFIG      = ROOT / "signoff" / "gumlock.toml"
PENDING     = ROOT / "signoff" / "pending"
RUN         = ROOT / "build" / "signoff" / "gumlock"
OUT         = ROOT / "doc" / "datasheet.md"
WIRE_TABLE  = ROOT / "doc" / "wire_double.csv"
BLOCK_POWER = ROOT / "doc" / "block_power.csv"
LOGIC_DOC   = ROOT / "doc" / "logic.rst"
ANALOG_TOP  = ROOT / "blocks" / "gumlock.sp"
LOGIC_TOP   = ROOT / "rtl" / "gumlock_logic.sv"

POWER_CORNER = "tt"
CLOSE        = 1e-6     # relative, report.json against values.csv
MARGIN_UNITS = {"dBc": "dB"}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WIRE_COLUMNS  = ["row", "where", "limit", "unit", "figure_1x", "margin_1x", "figure_2x", "margin_2x",
                 "margin_moved", "moved_share", "flag", "run_1x", "run_2x", "note"]
POWER_COLUMNS = ["block", "bench", "figure", "corner", "power_uw", "conditions", "run"]
ITEM_STATUS   = {"pass", "fail", "error"}
STATUSES      = ("met", "missed", "pending", "not measured")

_FIGURE  = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
_STRETCH = re.compile(r"^stretch row ([\w.+-]+), (met|missed|not measured)(?: on the schematic)?: (.*)$", re.S)
_ABOUT   = re.compile(r"\(([^()]*)\)\s*$")
_COMMIT  = re.compile(r"\(commit ([0-9a-f]{7,40}(?: with uncommitted changes)?)\)")


class DatasheetError(RuntimeError):
    """An input that is missing or garbled, or a figure that cannot be told."""


# ----------------------------------------------------------------------------
# Sources of the rows
# ----------------------------------------------------------------------------
# Each row's source follows the last bracket of its about text, and the
# bench must be one that can make a figure of that kind.

SOURCES = [
    (r"\bmodel estimate\b",              "model estimate",      {"model", "loop"}),
    (r"^model and transistor loop run$", "model and schematic", {"loop"}),
    (r"^model$",                         "model",               {"model"}),
    (r"\bschematic\b",                   "schematic",           {"ring_band", "ring_band_mismatch", "loop", "sampler"}),
    (r"\bRTL\b|\bIcarus\b",              "RTL",                 {"logic", "model"}),
    (r"\brouted\b|\bOpenROAD flow\b",    "routed layout",       {"flow"}),
]

# Jitter by source, as the model bench prints jitter_FREQUENCY_SOURCE_ps
JITTER_FREQUENCIES = [("5g", "5.0 GHz"), ("4g69", "4.6875 GHz")]
JITTER_SOURCES = [
    ("reference", "reference source (assumed)"),
    ("injection", "refbuf and injgen edges"),
    ("ring",      "ring devices"),
    ("bias",      "replica and bias (bound)"),
    ("pump",      "charge pump and R1"),
    ("outbuf",    "outbuf"),
]

# Block figures of the block power table, and how many of each the top holds
POWER_SHARES = [
    ("refbuf",     "refbuf_power_uw",  1, "refbuf"),
    ("refbuf",     "refcopy_power_uw", 1, "outbuf copy in the reference path"),
    ("refdiv2",    "refdiv2_power_uw", 1, "refdiv2"),
    ("injgen",     "injgen_power_uw",  1, "injgen"),
    ("divider",    "power_uw_m15",     1, "divider"),
    ("pfd",        "power_uw",         1, "pfd"),
    ("chargepump", "cp_power_uw",      1, "chargepump"),
    ("bias",       "power_uw",         1, "bias and replica"),
    ("outbuf",     "power_uw",         2, "outbuf, two (clk_out and the divider's tap)"),
]

# Plots, with the runs that made them as the README's section 5 gives them.
# The tuning data names its own commit, which the plot's title repeats.
PLOTS = [
    ("doc/tuning_tt.png", "Tuning curves of the sixteen bands and their local gain at -40 and 125 °C of tt",
     "schematic", "staircase runs of make tuning-data at commit {tuning}"),
    ("doc/lock_tt.png", "The ring's phase at the pulses, vctrl and the ring periods in each ref2 period "
     "over the closed run at tt", "schematic", "CI run of commit af66073"),
    ("doc/phase_noise_tt.png", "Phase noise at 5.0 GHz by source at tt", "model estimate",
     "CI run of commit af66073"),
    ("doc/layout_logic.png", "The logic's routed layout", "routed layout",
     "the flow bench of the CI run of commit af66073, as the plot's title names it"),
]

# Pins of the IP, each a port of the analog top or of the logic
PINS = [
    ("vdd",              "supply", "analog", "0.7 V ±5 %"),
    ("vss",              "ground", "analog", "Ground"),
    ("ref_in",           "in",     "analog", "625 MHz reference, CMOS levels"),
    ("clk_out",          "out",    "analog", "Output clock, 4.0625 to 5.0 GHz, to the serializer's four clock pins"),
    ("rst_n",            "in",     "both",   None),
    ("reg_write",        "in",     "logic",  None),
    ("reg_address[2:0]", "in",     "logic",  None),
    ("reg_wdata[7:0]",   "in",     "logic",  None),
    ("reg_rdata[7:0]",   "out",    "logic",  None),
    ("lock",             "out",    "logic",  None),
    ("ref_lost",         "out",    "logic",  None),
    ("search_fail",      "out",    "logic",  None),
    ("monitor_flag",     "out",    "logic",  None),
    ("monitor_stuck",    "out",    "logic",  None),
]

# Ports between the analog top and the logic, inside the IP
INTERNAL = {
    "analog": {"ref2", "fdiv", "b3", "b2", "b1", "b0", "m1", "m0", "pw2", "pw1", "pw0", "steer_alt",
               "inj_en", "cp_en", "preset", "bias_en", "tail_bypass", "bb_en", "early_a", "early_b"},
    "logic":  {"ref2", "fdiv", "bias_en", "tail_bypass", "band", "m", "pw", "steer_alt", "preset",
               "cp_en", "inj_en", "bb_en", "early_a", "early_b"},
}

DIAGRAM = r"""
 ref_in -> refbuf -> ref, ref_n -+---------------------> injgen -> inj_a, inj_b -> ring cell 1
                                 |                         | ^ steer_alt, pw[2:0], inj_en
                                 |                         +-> inj_clk -> sampler on cell 1 -> early, early_n
                                 |                                                               |
                                 +-> outbuf copy -> refdiv2 -> ref2 (312.5 MHz) -+---------> bbpump -> vzero (in lock, bb_en)
                                                                                 |                |   early_a, early_b -> logic
                                                                                 +-> pfd <- fdiv <- divider (M) <- outbuf <- ring cell 3
                                                                                 |     |
                                                                                 |     v up, dn (acquisition, cp_en)
                                                                                 |  chargepump -> loopfilter (vctrl, vzero) -> vctrl -> ring
                                                                                 v
                                                                       logic (rtl/) -> band[3:0], m[1:0], pw, steer_alt, enables, monitor mode
 ring (4 ringcell, 8 bandcap, replica, 2 outbuf, sampler, outdummy) -> outbuf on cell 4 -> clk_out -> serializer clock pins
""".strip("\n")

BLOCKS = [
    ("refbuf",     "CMOS buffer that sharpens the incoming reference, with its complement for the outbuf copy"),
    ("refdiv2",    "Static divide-by-2 of the reference behind copies of the divider's first stages"),
    ("injgen",     "Pulse centred on a fixed delay, width set by pw, side latched from ref2, and inj_clk for the sampler"),
    ("ringcell",   "nMOS pair, pMOS latch load, vctrl control devices, injection switches"),
    ("bandcap",    "4-bit switched capacitor on one cell output"),
    ("replica",    "Tail bias of the ring cells behind a 53 kHz filter, bypassed in the bias step"),
    ("outbuf",     "Differential-to-CMOS buffer on cells 3 and 4, and the copy in the reference path"),
    ("outdummy",   "Input load of an outbuf on cell 2, so the Möbius loop stays symmetric"),
    ("sampler",    "Clocked comparator behind the outbuf's input stage on cell 1, clocked by inj_clk"),
    ("bbpump",     "Two resynchronising flops and a switched current pair into the filter's zero node"),
    ("divider",    "TSPC divider by 13 to 16"),
    ("pfd",        "Tri-state PFD of resettable edge stages with a delay in its reset"),
    ("chargepump", "14 uA current-steering pump with a servoed down current and a preset switch"),
    ("loopfilter", "R1 3.2 kOhm, C1 60 pF, C2 4 pF, the zero node brought out as vzero"),
    ("bias",       "Bias currents and vmid"),
    ("logic",      "Start-up sequence, band search, lock detection, frequency monitor, watchdog and registers"),
]


# ----------------------------------------------------------------------------
# Rows of the specification
# ----------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    design: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        if self.minimum is not None:
            return f">= {number(self.minimum)}{unit}"
        return f"<= {number(self.maximum)}{unit}"

    def margin(self, value):
        return min(sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum))
                   if bar is not None)


def load_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} {path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{what} {path} does not parse: {error}") from None


def bar(entry, key, name):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"the row {name} has {key} = {value!r}, not a number")
    return float(value)


def config_tables(config=CONFIG):
    """The included limits file, then the configuration itself."""
    config = Path(config)
    table = load_toml(config, "the configuration")
    if "include" not in table:
        return [table]
    included = Path(table["include"])
    included = next((place for place in (ROOT / included, config.parent / included) if place.is_file()),
                    ROOT / included)
    return [load_toml(included, "the limits file"), table]


def read_rows(config=CONFIG):
    """The corners and every [[spec]] row, the included limits' first."""
    tables = config_tables(config)
    corners = [entry.get("name") for part in tables for entry in part.get("corner", [])]
    if not corners or not all(isinstance(name, str) and name for name in corners):
        raise DatasheetError("the configuration names no corners, or a corner without a name")
    rows = []
    for part in tables:
        design = len(tables) > 1 and part is tables[-1]
        for entry in part.get("spec", []):
            name = entry.get("name")
            if not isinstance(name, str) or not re.fullmatch(r"\w[\w.+-]*", name):
                raise DatasheetError(f"a [[spec]] row has no usable name ({name!r})")
            if name in [row.name for row in rows]:
                raise DatasheetError(f"the row {name} stands twice")
            figure, about = entry.get("figure"), entry.get("about")
            if not isinstance(figure, str) or not re.fullmatch(r"\w+\.\w+", figure):
                raise DatasheetError(f"the row {name} has figure {figure!r}, not BENCH.NAME")
            if not isinstance(about, str) or not about.strip():
                raise DatasheetError(f"the row {name} has no about text")
            row = Row(name, figure, " ".join(about.split()), entry.get("unit", ""), bar(entry, "min", name),
                      bar(entry, "max", name), entry.get("stretch", False), entry.get("corners", corners), design)
            if row.minimum is None and row.maximum is None:
                raise DatasheetError(f"the row {name} has neither min nor max")
            if unknown := [corner for corner in row.corners if corner not in corners]:
                raise DatasheetError(f"the row {name} names unknown corners {', '.join(map(str, unknown))}")
            rows.append(row)
    if not rows:
        raise DatasheetError("the configuration holds no [[spec]] rows")
    return corners, rows


def corner_lines(config=CONFIG):
    """Corner, devices, supply, temperature and passives of every corner."""
    parts = config_tables(config)
    lines = []
    for entry in (entry for part in parts for entry in part.get("corner", [])):
        try:
            params = entry.get("params", {})
            lines.append([entry["name"], entry["process"], f"{float(entry['vdd']):g} V", f"{float(entry['temp']):g} °C",
                          f"{float(params.get('res_scale', 1)):g}, {float(params.get('cap_scale', 1)):g}"])
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"a corner of the configuration is incomplete ({error})") from None
    return lines


def source(row):
    """Model estimate, model, schematic, RTL or routed layout, from the about text and the bench."""
    told = _ABOUT.search(row.about)
    if told:
        for pattern, name, benches in SOURCES:
            if re.search(pattern, told[1]):
                if row.bench not in benches:
                    raise DatasheetError(f"the row {row.name} reads as {name} from its about text, "
                                         f"but bench {row.bench} makes no {name} figure")
                return name
    raise DatasheetError(f"the source of the row {row.name} cannot be told from its about text "
                         f"({row.about!r}) and bench {row.bench}")


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

@dataclass
class Result:
    row: Row
    status: str
    text: str
    values: list = field(default_factory=list)      # (value, where)

    @property
    def worst(self):
        return self.values[0] if self.values else None


@dataclass
class Run:
    folder: Path
    commit: str
    results: dict
    logs: dict = field(default_factory=dict)

    @property
    def label(self):
        return f"signoff run of commit {self.commit}"

    def log(self, bench, point):
        """The figures of spec/BENCH/POINT/command.log, read once."""
        if (bench, point) not in self.logs:
            self.logs[bench, point] = read_log(self.folder / "spec" / bench / point / "command.log")
        return self.logs[bench, point]

    def ran(self, bench):
        return (self.folder / "spec" / bench).is_dir()


def read_log(path):
    """name -> value of every 'name = number' line of a bench's printout."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for number_of_line, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        found = _FIGURE.match(line)
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number_of_line}: {name} = {text!r} is not a number") from None
        if name in figures:
            raise DatasheetError(f"{path} line {number_of_line}: {name} is printed twice")
        figures[name] = value
    return figures


def needed(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path} prints no '{name} = number'")
    value = figures[name]
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} = {value} is not finite")
    return value


def corner_order(where, corners):
    corner = where.split()[0]
    return corners.index(corner), where


def read_values(path, rows, corners):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    by_name = {row.name: row for row in rows}
    try:
        lines = list(csv.reader(io.StringIO(path.read_text())))
    except (UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path} is not a readable CSV file ({error})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for number_of_line, fields in enumerate(lines[1:], start=2):
        place = f"{path} line {number_of_line}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{place}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, _ = fields
        if name not in by_name:
            raise DatasheetError(f"{place}: the row {name!r} is not in the specification")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: the value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: the value {text!r} is not finite")
        if unit != by_name[name].unit:
            raise DatasheetError(f"{place}: unit {unit!r}, where the specification gives {by_name[name].unit!r}")
        if not where or where.split()[0] not in corners:
            raise DatasheetError(f"{place}: the point {where!r} starts with no known corner")
        values.setdefault(name, []).append((value, where))
    return values


def ranked(row, values, corners):
    """The row's values, least margin first, and between equal margins by the limits' corner order."""
    return sorted(values, key=lambda pair: (row.margin(pair[0]), corner_order(pair[1], corners)))


def read_report(path, rows):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items, notes, figures = spec["items"], spec["notes"], spec["figures"]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} holds no spec check with items, notes and figures ({error})") from None
    if not isinstance(items, list) or not isinstance(notes, list) or not isinstance(figures, dict):
        raise DatasheetError(f"{path}: the spec check's items, notes or figures have the wrong form")

    names = {row.name for row in rows}
    told = {}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise DatasheetError(f"{path}: a spec item without a name ({item!r})")
        if item["name"] not in names:
            raise DatasheetError(f"{path}: the spec item {item['name']} is no row of the specification")
        if item.get("status") not in ITEM_STATUS:
            raise DatasheetError(f"{path}: the spec item {item['name']} has an unknown status {item.get('status')!r}")
        told[item["name"]] = (item["status"], " ".join(str(item.get("text", "")).split()), "pending" in item)
    for note in notes:
        found = _STRETCH.match(str(note))
        if not found:
            if str(note).startswith("stretch row "):
                raise DatasheetError(f"{path}: a stretch row's note does not parse ({note!r})")
            continue
        if found[1] not in names:
            raise DatasheetError(f"{path}: the stretch row {found[1]} is no row of the specification")
        told[found[1]] = (found[2], " ".join(found[3].split()), False)

    for row in rows:
        if row.name not in told:
            raise DatasheetError(f"{path} holds no result for the row {row.name}")
        if row.stretch != (told[row.name][0] not in ITEM_STATUS):
            raise DatasheetError(f"{path}: the row {row.name} is "
                                 f"{'a stretch row' if row.stretch else 'binding'}, but the run judged it "
                                 f"{'as binding' if row.stretch else 'as a stretch row'}")

    worst = {}
    for key, entry in figures.items():
        value = entry.get("value") if isinstance(entry, dict) else entry
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: the figure {key} is {value!r}, not a number")
        name = re.sub(r"^spec\.|\.schematic$", "", key)
        if name not in names:
            raise DatasheetError(f"{path}: the figure {key} is no row of the specification")
        worst[name] = float(value)
    return report, told, worst


def status_of(row, told, values):
    word, _, is_pending = told
    if row.stretch:
        return word
    if word == "pass":
        return "met"
    if is_pending:
        return "pending"
    return "missed" if values else "not measured"


def read_run(folder, rows, corners, commit):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"the run folder {folder} is missing")
    report, told, worst = read_report(folder / "report.json", rows)
    values = read_values(folder / "spec" / "values.csv", rows, corners)
    results = {}
    for row in rows:
        chosen = ranked(row, values.get(row.name, []), corners)
        if chosen and row.name not in worst:
            raise DatasheetError(f"{folder / 'report.json'} gives no figure for the row {row.name}, "
                                 f"which values.csv holds")
        if row.name in worst and not chosen:
            raise DatasheetError(f"{folder / 'spec' / 'values.csv'} holds no value of the row {row.name}, "
                                 f"whose figure report.json gives")
        if chosen and not math.isclose(chosen[0][0], worst[row.name], rel_tol=CLOSE, abs_tol=1e-12):
            raise DatasheetError(f"the row {row.name}: report.json gives {worst[row.name]:g}, "
                                 f"the worst of values.csv is {chosen[0][0]:g}")
        status = status_of(row, told[row.name], chosen)
        if status == "met" and not chosen:
            raise DatasheetError(f"the row {row.name} is met in {folder} but has no value")
        results[row.name] = Result(row, status, told[row.name][1], chosen)
    return Run(folder, commit or run_commit(folder, report), results)


# ----------------------------------------------------------------------------
# Commits
# ----------------------------------------------------------------------------

def git(folder, *words):
    try:
        done = subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git does not run ({error})") from None
    return done.returncode, done.stdout.strip()


def tree_commit(folder):
    """The short commit of the work tree that holds the folder, and whether it has uncommitted changes."""
    status, top = git(folder, "rev-parse", "--show-toplevel")
    if status != 0:
        return None, None
    status, commit = git(top, "rev-parse", "--short", "HEAD")
    if status != 0 or not commit:
        raise DatasheetError(f"git gives no commit for the tree {top}")
    dirty, _ = git(top, "diff", "--quiet", "HEAD", "--")
    return Path(top), commit + " with uncommitted changes" * bool(dirty)


def run_commit(folder, report):
    """The commit of the tree that holds the run folder, whose inputs must be the run's."""
    top, commit = tree_commit(folder)
    if top is None:
        raise DatasheetError(f"the run folder {folder} lies in no git tree, so its commit is unknown; "
                             f"give it with --run-commit")
    inputs = report.get("inputs") or {}
    changed = [name for name, digest in inputs.items()
               if not (top / name).is_file() or hashlib.sha256((top / name).read_bytes()).hexdigest() != digest]
    if changed:
        raise DatasheetError(f"the run's inputs differ from the tree {top} ({', '.join(changed[:3])}), "
                             f"so the run is not of its commit; give the run's commit with --run-commit")
    return commit


# ----------------------------------------------------------------------------
# Tables beside the run
# ----------------------------------------------------------------------------

def short(commit):
    """A commit as git rev-parse --short gives it, with what follows it."""
    hexadecimal, _, rest = commit.partition(" ")
    return " ".join([hexadecimal[:7], rest]).strip()


def generated_line(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise DatasheetError(f"{path}: the first line does not say what generated it")
    return lines[0], lines[1:]


def read_wire_table(path, rows):
    """Least 2x margin of each row over its points, and the table's runs."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"the wire-load table {path} is missing")
    first, rest = generated_line(path)
    runs = re.search(r"from the 1x run (.+?) and the wire_scale = 2 runs (.+?); do not edit", first)
    if not runs:
        raise DatasheetError(f"{path}: the first line names no 1x and 2x runs")
    told = {"1x": [short(found) for found in _COMMIT.findall(runs[1])],
            "2x": sorted({short(found) for found in _COMMIT.findall(runs[2])})}
    if not told["1x"] or not told["2x"]:
        raise DatasheetError(f"{path}: the first line names no commit of its runs")

    table = list(csv.reader(rest))
    if not table or table[0] != WIRE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(WIRE_COLUMNS)}")
    names = {row.name for row in rows}
    least = {}
    for number_of_line, fields in enumerate(table[1:], start=3):
        if len(fields) != len(WIRE_COLUMNS):
            raise DatasheetError(f"{path} line {number_of_line}: {len(fields)} fields, not {len(WIRE_COLUMNS)}")
        line = dict(zip(WIRE_COLUMNS, fields))
        if line["row"] not in names:
            continue
        least.setdefault(line["row"], None)
        if not line["margin_2x"]:
            continue
        try:
            margin = float(line["margin_2x"])
        except ValueError:
            raise DatasheetError(f"{path} line {number_of_line}: margin_2x {line['margin_2x']!r} is not a number") from None
        if least[line["row"]] is None or margin < least[line["row"]][0]:
            least[line["row"]] = (margin, line["where"])
    return least, (told["1x"][0], told["2x"])


def read_block_power(path):
    """(bench, figure) -> microwatts at the power corner, and the table's runs, or None without a table."""
    path = Path(path)
    if not path.is_file():
        return None, None
    first, rest = generated_line(path)
    commit = _COMMIT.search(first)
    runs = re.search(r"from the block bench runs under (\S+)", first)
    if not commit or not runs:
        raise DatasheetError(f"{path}: the first line names no runs and commit")
    table = list(csv.reader(rest))
    if not table or table[0] != POWER_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(POWER_COLUMNS)}")
    power = {}
    for number_of_line, fields in enumerate(table[1:], start=3):
        if len(fields) != len(POWER_COLUMNS):
            raise DatasheetError(f"{path} line {number_of_line}: {len(fields)} fields, not {len(POWER_COLUMNS)}")
        line = dict(zip(POWER_COLUMNS, fields))
        if line["corner"] != POWER_CORNER:
            continue
        try:
            value = float(line["power_uw"])
        except ValueError:
            raise DatasheetError(f"{path} line {number_of_line}: power_uw {line['power_uw']!r} is not a number") from None
        power[line["bench"], line["figure"]] = value
    missing = [f"{bench}.{figure}" for bench, figure, _, _ in POWER_SHARES if (bench, figure) not in power]
    if missing:
        raise DatasheetError(f"{path} has no {POWER_CORNER} figure for {', '.join(missing)}")
    return power, f"standalone run of commit {short(commit[1])}"


def read_pending(path, rows):
    """(key, row or '', reason) of every open item, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"the list of open items {path} is missing")
    names = {row.name for row in rows}
    found = []
    for number_of_line, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        reason = words[1].strip(" \t\r|#") if len(words) > 1 else ""
        if len(reason.split()) < 3 or not re.fullmatch(r"[\w.*/+-]+(:[\w.*/+-]+){0,2}", words[0]):
            raise DatasheetError(f"{path} line {number_of_line}: not a key and a reason of three words or more")
        key = words[0]
        parts = key.split(":")
        row = parts[2] if len(parts) == 3 and parts[1] == "spec" else ""
        if row and row not in names:
            raise DatasheetError(f"{path} line {number_of_line}: {key} names no row of the specification")
        found.append((key, row, reason))
    return found


# ----------------------------------------------------------------------------
# Pins and registers
# ----------------------------------------------------------------------------

def analog_ports(path=ANALOG_TOP):
    text = Path(path).read_text()
    found = re.search(r"(?ms)^\.subckt gumlock\b(.*?)^(?!\+)", text)
    if not found:
        raise DatasheetError(f"{path} holds no .subckt gumlock")
    return set(found[1].replace("+", " ").split())


def logic_ports(path=LOGIC_TOP):
    text = Path(path).read_text()
    header = re.search(r"module gumlock_logic\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"{path} holds no module gumlock_logic")
    ports = {}
    for line in header[1].splitlines():
        line = line.split("//")[0]
        declared = re.match(r"\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", line)
        if declared:
            ports[declared[3]] = (declared[1][:-3], declared[2] or "")
    if not ports:
        raise DatasheetError(f"{path}: no ports found in gumlock_logic")
    return ports


def rst_tables(path, heading):
    """The rows of the first list-table under a numbered heading of an RST file."""
    text = Path(path).read_text()
    section = re.search(rf"(?ms)^\d+\. {re.escape(heading)}\n-+\n(.*?)(?=^\d+\. .*\n-+\n|\Z)", text)
    if not section:
        raise DatasheetError(f"{path} has no section {heading}")
    body = section[1].split(".. list-table::", 1)
    if len(body) != 2:
        raise DatasheetError(f"{path}: section {heading} holds no list-table")

    rows = []
    for line in body[1].splitlines()[1:]:
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[6:].strip())
        elif line.startswith("       ") and rows:
            rows[-1][-1] = f"{rows[-1][-1]} {line.strip()}".strip()
        elif line.strip() and not line.startswith("   "):
            break
    if not rows or len({len(row) for row in rows}) != 1:
        raise DatasheetError(f"{path}: the list-table of section {heading} has rows of unequal length")
    return rows


def plain(text):
    return re.sub(r"``([^`]*)``", r"\1", text)


def pins_table(logic_doc=LOGIC_DOC):
    analog, logic = analog_ports(), logic_ports()
    described = {}
    for cells in rst_tables(logic_doc, "Ports")[1:]:
        for name in re.findall(r"``([^`]+)``", cells[0]):
            described[re.sub(r"\[.*\]", "", name)] = plain(cells[2])

    lines, named = [], {"analog": set(), "logic": set()}
    for pin, direction, side, function in PINS:
        bare = re.sub(r"\[.*\]", "", pin)
        for part in ("analog", "logic") if side == "both" else (side,):
            ports = analog if part == "analog" else logic
            if bare not in ports:
                raise DatasheetError(f"the pin {pin} is no port of the {part} top")
            named[part].add(bare)
        if side != "analog" and (logic[bare][0] != direction or not pin.endswith(logic[bare][1])):
            raise DatasheetError(f"the pin {pin} ({direction}) is {logic[bare][0]}put {bare}{logic[bare][1]} "
                                 f"in the logic top")
        if function is None:
            if bare not in described:
                raise DatasheetError(f"the logic's design gives no function of the port {bare}")
            function = described[bare]
        lines.append([pin, direction, function])

    for part, ports in (("analog", analog), ("logic", set(logic))):
        left = ports - named[part] - INTERNAL[part]
        if left:
            raise DatasheetError(f"the {part} top's ports {', '.join(sorted(left))} are neither pins nor internal")
    return lines


def registers_table(logic_doc=LOGIC_DOC):
    rows = rst_tables(logic_doc, "Register map")
    if rows[0] != ["Address", "Name", "Bits", "Reset", "Function"]:
        raise DatasheetError(f"{logic_doc}: the register map's columns are {rows[0]}")
    return [[plain(cell) for cell in row] for row in rows[1:]]


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def number(value, digits=4):
    if value is None:
        return ""
    text = f"{value + 0.0:.{digits}g}"
    return "0" if text in ("-0", "0") else text


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def margin_text(row, margin):
    return with_unit(margin, MARGIN_UNITS.get(row.unit, row.unit))


def point(where):
    words = where.split()
    said = [words[0]]
    for word in words[1:]:
        name, _, value = word.partition("=")
        said.append(f"{value} °C" if name == "temp" else word)
    return " ".join(said)


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, lines):
    """A Markdown table with its columns padded, all but the last."""
    lines = [[cell(text) for text in line] for line in lines]
    header = [cell(text) for text in header]
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    widths[-1] = 0

    def joined(line):
        return "| " + " | ".join(text.ljust(width) for text, width in zip(line, widths)) + " |"

    rule = "|" + "|".join("-" * (max(width, 3) + 2) for width in widths) + "|"
    return "\n".join([joined(header), rule, *map(joined, lines)])


def relative(path, out):
    return os.path.relpath(Path(path), Path(out).resolve().parent)


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def features(run):
    results = run.results

    def worst(name):
        result = results[name]
        if not result.values:
            return f"not measured in the {run.label}"
        value, where = result.worst
        return f"{with_unit(value, result.row.unit)} at {point(where)} ({source(result.row)}, {run.label})"

    return "\n".join([
        "## 1. Features",
        "",
        "- Output clock of 4.0625, 4.375, 4.6875 and 5.0 GHz, 6.5, 7, 7.5 and 8 times a 625 MHz reference, "
        "the ratio set by register.",
        "- Injection locking of a four-stage differential ring wired as a Möbius loop, with pulses steered to "
        "alternate sides of the first cell for the half-integral ratios.",
        "- Tracking loop of a TSPC divider, a tri-state PFD, a charge pump and a passive filter, which holds "
        "the ring's free-running frequency near the locked one.",
        "- Sixteen switched-capacitor bands, chosen by a binary search at start-up.",
        "- Start-up sequence, lock detection, frequency monitor and reference watchdog in synthesisable logic "
        "clocked at 312.5 MHz, with an 8-bit register port.",
        "- ASAP7 LVT FinFETs at 0.7 V ±5 %, -40 to 125 °C.",
        f"- Integrated random jitter at 5.0 GHz of {worst('jitter_5g')}.",
        f"- Supply power in lock at 4.6875 GHz of {worst('power')}.",
        f"- Cold start to the lock flag of {worst('cold_start')}.",
    ])


def block_diagram():
    return "\n".join([
        "## 2. Block diagram",
        "",
        "The reference path, the ring, the tracking loop and the logic are connected as shown below.",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
        "Each block is listed below with its function.",
        "",
        table(["Block", "Function"], BLOCKS),
    ])


def pins_section(logic_doc):
    return "\n".join([
        "## 3. Pins",
        "",
        "The IP's pins are listed below. The ring's controls, ref2 and fdiv run between the analog top and "
        "the logic inside the IP and are not pins. The register port is clocked by ref2, the reference "
        "divided by two inside the IP.",
        "",
        table(["Pin", "Direction", "Function"], pins_table(logic_doc)),
    ])


def registers_section(logic_doc):
    return "\n".join([
        "## 4. Registers",
        "",
        "The registers are 8 bits wide. A write takes effect on the rising ref2 edge with reg_write high, "
        "and a read is combinational on reg_rdata. Unlisted bits and addresses 6 and 7 read 0. The map is "
        "listed below.",
        "",
        table(["Address", "Name", "Bits", "Reset", "Function"], registers_table(logic_doc)),
    ])


def wire_words(run, wire_runs):
    base, doubled = wire_runs
    runs = f"the wire_scale = 2 runs of commit{'s' * (len(doubled) > 1)} {', '.join(doubled)}"
    if run.commit.startswith(base):
        return f"which takes this run's figures at 1x and {runs}"
    return f"whose runs are older than this one, the 1x run of commit {base} and {runs}"


def electrical_section(run, rows, corners, wire, wire_runs, config):
    wire_runs = wire_words(run, wire_runs)
    lines, absent = [], []
    for row in rows:
        result = run.results[row.name]
        name = row.name + " (stretch)" * row.stretch + " (design)" * row.design
        if result.values:
            value, where = result.worst
            figure, at, margin = with_unit(value, row.unit), point(where), margin_text(row, row.margin(value))
        else:
            figure, at, margin = "none", "-", "-"
            absent.append(row)
        if row.name not in wire:
            doubled = "not in the table"
        elif wire[row.name] is None:
            doubled = "none"
        else:
            doubled = f"{margin_text(row, wire[row.name][0])} ({point(wire[row.name][1])})"
        lines.append([name, row.about, row.limit, figure, at, margin, source(row), run.label, doubled,
                      result.status])

    text = [
        "## 5. Electrical rows",
        "",
        "The rows are judged at the corners listed below. Resistors and capacitors are ideal, and each corner "
        "scales their values by the factors given.",
        "",
        table(["Corner", "Devices", "Supply", "Temperature", "R and C scale"], corner_lines(config)),
        "",
        "Every row of the specification is listed below with its limit and the figure of the "
        f"{run.label}. The figure is the worst over the row's corners and conditions, and the margin is the "
        "figure less the minimum, or the maximum less the figure, in the row's unit (dB for a row in dBc). "
        "Stretch rows are marked and gate nothing, and the rows marked design are the project's own, "
        "beside the specification's limits. Nothing analog is drawn, so no figure comes from an "
        "extracted layout. The margin at doubled wire loads is the least over the corners in the table of "
        f"margins with every wire load doubled, {wire_runs}.",
        "",
        table(["Row", "Parameter", "Limit", "Figure", "Worst at", "Margin", "Source", "Run",
               "Margin at 2x wire", "Status"], lines),
    ]
    if absent:
        text += ["", "The rows without a figure are listed below with what their bench printed at each corner "
                 "and the reason that the run gives.", "",
                 table(["Row", "Printed by the bench", "Reason"],
                       [[row.name, printed(run, row), run.results[row.name].text] for row in absent])]
    return "\n".join(text)


def printed(run, row):
    if not run.ran(row.bench):
        return f"bench {row.bench} did not run"
    said = []
    for corner in row.corners:
        points = sorted(folder.name for folder in (run.folder / "spec" / row.bench).iterdir()
                        if folder.is_dir() and (folder.name == corner or folder.name.startswith(corner + "_")))
        if not points:
            raise DatasheetError(f"{run.folder / 'spec' / row.bench} holds no folder for corner {corner}")
        for name in points:
            figures = run.log(row.bench, name)
            value = figures.get(row.quantity)
            said.append(f"{with_unit(value, row.unit)} at {name}" if value is not None else f"none at {name}")
    return ", ".join(said)


def jitter_section(run, corners):
    known = {name for name, _ in JITTER_SOURCES} | {"own", "closed"}
    columns = {}
    for corner in corners:
        path = run.folder / "spec" / "model" / corner / "command.log"
        figures = run.log("model", corner)
        for key, _ in JITTER_FREQUENCIES:
            printed_sources = {found[1] for found in (re.fullmatch(rf"jitter_{key}_(\w+)_ps", name) for name in figures)
                               if found}
            if unknown := printed_sources - known:
                raise DatasheetError(f"{path} prints jitter of sources {', '.join(sorted(unknown))}, "
                                     f"which the budget does not know")
            columns[corner, key] = (
                [needed(figures, f"jitter_{key}_{name}_ps", path) for name, _ in JITTER_SOURCES]
                + [needed(figures, f"jitter_{key}_ps", path), needed(figures, f"jitter_{key}_own_ps", path)])

    labels = [label for _, label in JITTER_SOURCES] + ["total", "own (without the reference)"]
    header = ["Source"] + [f"{corner} {frequency}" for corner in corners for _, frequency in JITTER_FREQUENCIES]
    lines = [[label] + [f"{columns[corner, key][index]:.2f} ps" for corner in corners for key, _ in JITTER_FREQUENCIES]
             for index, label in enumerate(labels)]
    return "\n".join([
        "## 6. Jitter budget by block",
        "",
        "The model bench integrates the jitter from 10 kHz to 100 MHz and adds the sources in power. Every "
        "figure is a model estimate from simulated sensitivities and device noise, at the fitted correction's "
        f"slope at the model's equilibrium ({run.label}). The total includes the assumed reference source, "
        "which is also listed apart, and the replica and bias figures are bounds. The jitter by source is "
        "listed below.",
        "",
        table(header, lines),
    ])


def power_section(run, block_power, block_runs):
    path = run.folder / "spec" / "loop" / POWER_CORNER / "command.log"
    total_mw = needed(run.log("loop", POWER_CORNER), "power_mw", path)
    lines = [["analog total, in lock at 4.6875 GHz", f"{total_mw * 1e3:.1f}", "schematic", f"loop bench, {run.label}"]]
    said = []
    if block_power is None:
        said.append("The block power table is not made yet (make block-power), so the analog total is not "
                    "split by block.")
    else:
        shares = 0.0
        for bench, figure, count, label in POWER_SHARES:
            value = block_power[bench, figure] * count
            shares += value
            lines.append([label, f"{value:.1f}", "schematic", f"{bench} block bench, {block_runs}"])
        lines.append(["ring cells and the rest, by difference", f"{total_mw * 1e3 - shares:.1f}", "schematic",
                      f"the total less the blocks above, {run.label} and {block_runs}"])
        said.append("Each block's figure comes from its own bench at tt, whose drive and loads stand in for "
                    "the top's, so the ring's share, taken by difference, also carries what the benches leave "
                    "out.")

    if run.ran("flow"):
        for folder in sorted(folder for folder in (run.folder / "spec" / "flow").iterdir() if folder.is_dir()):
            value = needed(run.log("flow", folder.name), "logic_power_mw", folder / "command.log")
            lines.append([f"logic at {folder.name}", f"{value * 1e3:.1f}", "routed layout", f"flow bench, {run.label}"])
    else:
        lines.append(["logic", "not run", "routed layout", f"the flow bench did not run in the {run.label}"])

    return "\n".join([
        "## 7. Power by block",
        "",
        "The loop bench's supply power in lock at tt is the analog total. It is split by block below, in "
        "microwatts.",
        "",
        table(["Block", "Power (uW)", "Source", "Run"], lines),
        "",
        *said,
    ]).rstrip()


def plots_section(out):
    from .plots import tuning_commit

    try:
        tuning = tuning_commit()
    except (OSError, ValueError) as error:
        raise DatasheetError(f"the tuning data names no run: {error}") from None
    lines, shown = [], []
    for path, about, kind, made in PLOTS:
        made = made.format(tuning=tuning)
        present = (ROOT / path).is_file()
        if present:
            shown.append(f"![{about}]({relative(ROOT / path, out)})")
        lines.append([Path(path).name, about, kind, made if present else "not made yet"])
    return "\n".join([
        "## 8. Plots",
        "",
        "The plots are listed below with the runs that made them.",
        "",
        table(["Plot", "Shows", "Source", "Run"], lines),
        "",
        *[f"{image}\n" for image in shown],
    ]).rstrip()


def pending_section(pending):
    rows = [[row, reason] for key, row, reason in pending if row]
    other_keys = [[key, reason] for key, row, reason in pending if not row and ":" in key]
    own = [[key, reason] for key, row, reason in pending if ":" not in key]
    text = [
        "## 9. Rows not met",
        "",
        "The rows of the specification that are open are listed below with their reasons, as the list of "
        "open items gives them.",
        "",
        table(["Row", "Reason"], rows + other_keys),
        "",
        "The project's own open items, outside the rows, are listed below.",
        "",
        table(["Item", "Reason"], own),
    ]
    return "\n".join(text)


def intro():
    return ("gumlock is an injection-locked clock multiplier for the transmit clock of a 10 Gb/s half-rate "
            "serial link, on ASAP7 LVT FinFETs at 0.7 V ±5 %, -40 to 125 °C. Narrow pulses made from every "
            "rising edge of a 625 MHz reference switch the first cell of a four-stage differential ring, which "
            "locks at 6.5, 7, 7.5 and 8 times the reference. A tracking loop holds the ring's free-running "
            "frequency near the locked one, so injection only corrects phase. The analog blocks are schematic "
            "netlists on predictive models, and every figure below says whether it comes from the model, the "
            "schematic, the RTL or the routed layout, and which run made it.")


def first_line(argv, run):
    _, project = tree_commit(ROOT)
    if project is None:
        raise DatasheetError(f"the project {ROOT} is no git tree, so its commit is unknown")
    command = " ".join(["python3 -m gumlock.datasheet", *map(shlex.quote, argv)]).strip()
    return (f"Generated by gumlock/datasheet.py (`{command}`) at commit {project}, from the signoff run "
            f"folder {shown(run.folder)} of commit {run.commit}. Do not edit.")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def build(argv, args):
    corners, rows = read_rows(args.config)
    for row in rows:
        source(row)
    run = read_run(args.run_folder, rows, corners, args.run_commit)
    wire, wire_runs = read_wire_table(args.wire_table, rows)
    block_power, block_runs = read_block_power(args.block_power)
    pending = read_pending(args.pending, rows)
    sections = [
        first_line(argv, run),
        "# gumlock datasheet",
        intro(),
        features(run),
        block_diagram(),
        pins_section(args.logic_doc),
        registers_section(args.logic_doc),
        electrical_section(run, rows, corners, wire, wire_runs, args.config),
        jitter_section(run, corners),
        power_section(run, block_power, block_runs),
        plots_section(args.out),
        pending_section(pending),
    ]
    return "\n\n".join(sections) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    parse = argparse.ArgumentParser(prog="python3 -m gumlock.datasheet")
    parse.add_argument("--run-folder", type=Path, default=RUN, help="the signoff run folder")
    parse.add_argument("--out", type=Path, default=OUT)
    parse.add_argument("--run-commit", help="the run's commit, where the run folder lies outside its tree")
    parse.add_argument("--config", type=Path, default=CONFIG)
    parse.add_argument("--pending", type=Path, default=PENDING)
    parse.add_argument("--wire-table", type=Path, default=WIRE_TABLE)
    parse.add_argument("--block-power", type=Path, default=BLOCK_POWER)
    parse.add_argument("--logic-doc", type=Path, default=LOGIC_DOC)
    return parse


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parser().parse_args(argv)
    try:
        text = build(argv, args)
        args.out.parent.mkdir(parents=True, exist_ok=True)
        partial = args.out.with_name(args.out.name + ".partial")
        partial.write_text(text)
        os.replace(partial, args.out)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: written to {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
