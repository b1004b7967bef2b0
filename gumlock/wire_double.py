# ----------------------------------------------------------------------------
# wire_double.py    row margins with every wire load doubled
# ----------------------------------------------------------------------------
"""python3 -m gumlock.wire_double [--base VALUES] [--doubled RUN ...] [--out CSV]

Writes doc/wire_double.csv from the figures of a signoff run at the corners'
own wire loads and those of signoff sim runs at wire_scale = 2."""

import argparse
import csv
import itertools
import json
import math
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

ROOT   = spice.ROOT
CONFIG = ROOT / "signoff" / "gumlock.toml"
LIMITS = spice.LIMITS
BASE   = ROOT / "build" / "signoff" / "gumlock" / "spec" / "values.csv"
RUNS   = ROOT / "build" / "wire_double"
TABLE  = ROOT / "doc" / "wire_double.csv"

SCALE      = 2.0            # wire_scale of the doubled runs
FLAG_SHARE = 0.1            # flagged above this share of the 1x margin
LISTED     = 12             # summary lines a list
STAMP      = "commit.txt"   # beside the run folders, written when they ran
MARK       = ".signoff"     # signoff's own mark in every folder it wrote

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["row", "where", "limit", "unit", "figure_1x", "margin_1x", "figure_2x", "margin_2x",
           "margin_moved", "moved_share", "flag", "run_1x", "run_2x", "note"]

_WIRE  = re.compile(r" wire_scale=([^ ,]+)")
_CORNER = re.compile(r"[^ ,]+")
_MISSED = re.compile(r"^row ([\w.+-]+), not measured: (.*)$")
_MISSED_STRETCH = re.compile(r"^stretch row ([\w.+-]+), not measured: (.*)$")


class WireDoubleError(RuntimeError):
    """An input that is missing, garbled or does not fit the limits."""


# ----------------------------------------------------------------------------
# Limits and benches
# ----------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)
    samples: int = 0

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        bars = [f"{word} {number(bar)}" for word, bar in (("min", self.minimum), ("max", self.maximum))
                if bar is not None]
        return " ".join(bars)

    def margin(self, value):
        """Distance inside the limit, in the row's unit; None for a row with no limit."""
        margins = [sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum))
                   if bar is not None]
        return min(margins) if margins else None


def load_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise WireDoubleError(f"{what} {path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WireDoubleError(f"{what} {path} does not parse: {error}") from None


def _bar(entry, key, name):
    bar = entry.get(key)
    if bar is None:
        return None
    if isinstance(bar, bool) or not isinstance(bar, (int, float)) or not math.isfinite(bar):
        raise WireDoubleError(f"the limits' row {name} has {key} = {bar!r}, not a number")
    return float(bar)


def read_limits(path=LIMITS):
    """The corner names and the [[spec]] rows, in the file's order."""
    table = load_toml(path, "the limits file")
    corners = [entry.get("name") for entry in table.get("corner", [])]
    if not corners or not all(isinstance(name, str) and name for name in corners):
        raise WireDoubleError(f"the limits file {path} names no corners, or a corner without a name")
    rows = []
    for entry in table.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"\w[\w.+-]*", name):
            raise WireDoubleError(f"a [[spec]] row of {path} has no usable name ({name!r})")
        if name in [row.name for row in rows]:
            raise WireDoubleError(f"the row {name} stands twice in {path}")
        for key, kind in (("at", dict), ("corners", list), ("samples", int), ("unit", str), ("stretch", bool)):
            if key in entry and not isinstance(entry[key], kind):
                raise WireDoubleError(f"the row {name} has {key} = {entry[key]!r}, not a {kind.__name__}")
        figure = entry.get("figure", "")
        if not isinstance(figure, str) or figure and not re.fullmatch(r"[\w$-]+\.\w+", figure):
            raise WireDoubleError(f"the row {name} has figure {figure!r}, not BENCH.NAME")
        row = Row(name, figure, entry.get("unit", ""), _bar(entry, "min", name), _bar(entry, "max", name),
                  entry.get("stretch", False), entry.get("corners", []),
                  {key.lower(): value for key, value in entry.get("at", {}).items()}, entry.get("samples", 0))
        if row.limit == "" and not row.stretch:
            raise WireDoubleError(f"the row {name} has neither min nor max and is no stretch row")
        if unknown := [corner for corner in row.corners if corner not in corners]:
            raise WireDoubleError(f"the row {name} names unknown corners {', '.join(map(str, unknown))}")
        rows.append(row)
    if not rows:
        raise WireDoubleError(f"the limits file {path} holds no [[spec]] rows")
    return corners, rows


def read_benches(path=CONFIG):
    """Bench name to its [[bench]] entry."""
    table = load_toml(path, "the configuration")
    benches = {}
    for entry in table.get("bench", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise WireDoubleError(f"a [[bench]] of {path} has no name")
        benches[name] = entry
    if not benches:
        raise WireDoubleError(f"the configuration {path} holds no [[bench]]")
    return benches


def row_corners(row, corners):
    return row.corners or corners


def benches_at(corner, corners, rows, benches):
    """Benches of the configuration with a row at the corner, in its order."""
    if corner not in corners:
        raise WireDoubleError(f"there is no corner {corner}; there are {', '.join(corners)}")
    wanted = {row.bench for row in rows if corner in row_corners(row, corners)}
    return [name for name in benches if name in wanted]


def points(row, corners):
    """The row's points as signoff prints them: the corner, then each at-condition by name."""
    names = sorted(row.at)
    values = [row.at[name] if isinstance(row.at[name], list) else [row.at[name]] for name in names]
    return [" ".join([corner, *(f"{name}={value}" for name, value in zip(names, chosen))])
            for corner in row_corners(row, corners) for chosen in itertools.product(*values)]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    folder: Path
    values: Path
    commit: str = ""
    figures: dict = field(default_factory=dict)     # (row, where) -> [(value, netlist)]
    reasons: dict = field(default_factory=dict)     # row -> why it has no figure
    corners: set = field(default_factory=set)
    benches: set = None                             # None where no spec/BENCH folders say

    @property
    def label(self):
        return shown(self.folder)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def locate(path):
    """A values.csv, or a run folder that holds spec/values.csv."""
    path = Path(path)
    values = path / "spec" / "values.csv" if path.is_dir() else path
    if not values.is_file():
        raise WireDoubleError(f"{values} is missing")
    return Run(values.resolve().parent.parent, values)


def stamped_commit(run):
    """The commit of a run: its own stamp (CORNER.commit.txt beside it, for
    a corner run again alone), else the stamp of the whole target."""
    for stamp in (run.folder.parent / f"{run.folder.name}.{STAMP}", run.folder.parent / STAMP):
        if stamp.is_file():
            return stamp.read_text().strip()
    return ""


def normal_where(where, scale, values):
    """The point without its wire_scale, which must be the run's own."""
    found = _WIRE.findall(where)
    expected = "1" if scale == 1 else f"{scale:g}"
    try:
        given = [float(word) for word in found]
    except ValueError:
        raise WireDoubleError(f"{values}: the point {where!r} has a wire_scale that is not a number") from None
    if len(given) > 1 or given and given[0] != scale or not given and scale != 1:
        raise WireDoubleError(f"{values}: the point {where!r} was not run at wire_scale = {expected}")
    return _WIRE.sub("", where)


def read_values(run, rows, corners, scale):
    """Every figure of the run's values.csv, checked against the limits."""
    by_name = {row.name: row for row in rows}
    try:
        with open(run.values, newline="") as handle:
            lines = list(csv.reader(handle))
    except (UnicodeDecodeError, csv.Error) as error:
        raise WireDoubleError(f"{run.values} is not a readable CSV file ({error})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise WireDoubleError(f"{run.values}: the first line is not {','.join(VALUES_HEADER)}")
    for number_of_line, fields in enumerate(lines[1:], start=2):
        place = f"{run.values} line {number_of_line}"
        if len(fields) != len(VALUES_HEADER):
            raise WireDoubleError(f"{place}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in by_name:
            raise WireDoubleError(f"{place}: the row {name!r} is not in the limits file")
        try:
            value = float(text)
        except ValueError:
            raise WireDoubleError(f"{place}: the value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise WireDoubleError(f"{place}: the value {text!r} is not finite")
        if unit != by_name[name].unit:
            raise WireDoubleError(f"{place}: unit {unit!r}, where the limits give {by_name[name].unit!r}")
        corner = _CORNER.match(where)
        if not corner or corner[0] not in corners:
            raise WireDoubleError(f"{place}: the point {where!r} starts with no known corner")
        run.corners.add(corner[0])
        point = normal_where(where, scale, run.values)
        run.figures.setdefault((name, point), []).append((value, netlist))


def read_report(run, rows):
    """Why rows have no figure, from signoff run's report.json beside spec/."""
    report = run.folder / "report.json"
    if not report.is_file():
        return False
    try:
        spec = json.loads(report.read_text())["checks"]["spec"]
        items, notes = list(spec["items"]), list(spec.get("notes", []))
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise WireDoubleError(f"{report} holds no readable spec items ({error})") from None
    names = {row.name for row in rows}
    for item in items:
        if isinstance(item, dict) and item.get("name") in names and item.get("status") != "pass":
            run.reasons[item["name"]] = " ".join(str(item.get("text", "")).split())
    for note in map(str, notes):
        if (missed := _MISSED_STRETCH.match(note)) and missed[1] in names:
            run.reasons[missed[1]] = " ".join(missed[2].split())
    return True


def read_log(run, rows):
    """Why rows have no figure, from signoff sim's printout in RUN.log beside the run folder."""
    log = Path(f"{run.folder}.log")
    if not log.is_file():
        return False
    names = {row.name for row in rows}
    for line in log.read_text(errors="replace").splitlines():
        if (missed := _MISSED.match(line)) and missed[1] in names:
            run.reasons[missed[1]] = " ".join(missed[2].split())
    return True


def read_folders(run, corners, benches):
    """Benches and corners that ran, from signoff's folders spec/BENCH/POINT."""
    spec = run.folder / "spec"
    ran = [folder for folder in spec.iterdir() if folder.is_dir() and folder.name in benches] if spec.is_dir() else []
    run.benches = {bench.name for bench in ran} or None
    for bench in ran:
        for point in (folder.name for folder in bench.iterdir() if folder.is_dir()):
            known = [corner for corner in corners if point == corner or point.startswith(corner + "_")]
            if known:
                run.corners.add(max(known, key=len))


def open_run(path, rows, corners, benches, scale, commit=None):
    run = locate(path)
    run.commit = commit if commit is not None else stamped_commit(run)
    read_values(run, rows, corners, scale)
    read_folders(run, corners, benches)
    if not read_report(run, rows):
        read_log(run, rows)
    return run


def doubled_folders(runs=None):
    """Every folder that signoff wrote under the wire_double output."""
    runs = Path(runs or RUNS)
    found = sorted(folder for folder in runs.iterdir() if (folder / MARK).exists()) if runs.is_dir() else []
    if not found:
        raise WireDoubleError(f"{runs} holds no signoff sim run folders")
    return found


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(value, digits=6):
    return "" if value is None else f"{value + 0.0:.{digits}g}"


def worst(row, values):
    """One figure at a point: the least margin where a bench printed several."""
    figures = [value for value, _ in values]
    if len(set(figures)) == 1:
        return figures[0], ""
    if row.limit == "":
        return None, "several values at this point and no limit to pick the worst"
    return min(figures, key=row.margin), f"worst of {len(figures)} values at this point"


def why_missing(row, runs, benches, scale_word):
    if not row.bench:
        return "the row names no figure yet"
    if row.bench not in benches:
        return f"no bench {row.bench} in the configuration"
    if not runs:
        return f"no {scale_word} run at this corner"
    if all(run.benches is not None and row.bench not in run.benches for run in runs):
        return f"bench {row.bench} did not run in {' or '.join(run.label for run in runs)}"
    told = [run.reasons[row.name] for run in runs if row.name in run.reasons]
    if told:
        return f"not measured in the {scale_word} run: {' / '.join(dict.fromkeys(told))}"
    return f"no {scale_word} figure at this point in {' or '.join(run.label for run in runs)}"


def covering(runs, corner):
    return [run for run in runs if corner in run.corners]


def merge(doubled):
    """The doubled runs' figures, each point from exactly one run."""
    merged = {}
    for run in doubled:
        for key, values in run.figures.items():
            if key in merged:
                raise WireDoubleError(f"{key[0]} at {key[1]} stands in both {merged[key][1].label} and {run.label}")
            merged[key] = (values, run)
    return merged


def build(rows, corners, benches, base, doubled):
    """The table's lines, as dictionaries of COLUMNS, and the count of points left out."""
    merged = merge(doubled)
    lines, left_out = [], 0
    for row in rows:
        found = [where for name, where in [*base.figures, *merged] if name == row.name]
        expected = points(row, corners)
        wheres = list(dict.fromkeys(found if row.samples and found else expected + found))
        for where in wheres:
            corner = _CORNER.match(where)[0]
            if corner not in row_corners(row, corners):
                left_out += 1
                continue
            lines.append(line(row, where, corner, benches, base, doubled, merged))
    return lines, left_out


def line(row, where, corner, benches, base, doubled, merged):
    notes = ["stretch"] * row.stretch
    bench = benches.get(row.bench, {})
    if bench.get("no_corners"):
        notes.append(f"wire loads do not reach bench {row.bench}: {bench['no_corners']}")

    first, second = base.figures.get((row.name, where)), merged.get((row.name, where))
    runs_2x = [second[1]] if second else covering(doubled, corner)
    figure_1x = figure_2x = None
    if first:
        figure_1x, note = worst(row, first)
        notes += [f"1x {note}"] * bool(note)
    else:
        notes.append("1x: " + why_missing(row, [base], benches, "1x"))
    if second:
        figure_2x, note = worst(row, second[0])
        notes += [f"2x {note}"] * bool(note)
    else:
        notes.append("2x: " + why_missing(row, runs_2x, benches, "2x"))
    if first and second and {netlist for _, netlist in first} != {netlist for _, netlist in second[0]}:
        notes.append("the two runs used different netlists")

    margin_1x = None if figure_1x is None else row.margin(figure_1x)
    margin_2x = None if figure_2x is None else row.margin(figure_2x)
    moved = share = None
    flag = ""
    if margin_1x is not None and margin_2x is not None:
        moved = margin_2x - margin_1x
        share = moved / abs(margin_1x) if margin_1x else None
        flag = "moved" if abs(moved) > FLAG_SHARE * abs(margin_1x) else ""
        if margin_1x == 0 and moved:
            notes.append("no margin at 1x, so any move is flagged")
    if margin_2x is not None and margin_2x < 0:
        notes.append("fails at 2x")
    if row.limit == "":
        notes.append("no limit")

    return {"row": row.name, "where": where, "limit": row.limit, "unit": row.unit,
            "figure_1x": number(figure_1x), "margin_1x": number(margin_1x),
            "figure_2x": number(figure_2x), "margin_2x": number(margin_2x),
            "margin_moved": number(moved), "moved_share": number(share, 3), "flag": flag,
            "run_1x": base.label, "run_2x": " ".join(run.label for run in runs_2x),
            "note": "; ".join(notes)}


def stamp_line(argv, base, doubled):
    def told(run):
        return f"{run.label} (commit {run.commit or 'not recorded'})"

    command = " ".join(["python3 -m gumlock.wire_double", *map(shlex.quote, argv)]).strip()
    return (f"# generated by gumlock/wire_double.py ({command}) from the 1x run {told(base)} "
            f"and the wire_scale = 2 runs {', '.join(map(told, doubled))}; do not edit")


def write_table(path, first_line, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", newline="") as handle:
        handle.write(first_line + "\n")
        table = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        table.writeheader()
        table.writerows(lines)
    os.replace(partial, path)


def summary(lines, left_out, path):
    said = [f"wire_double: {len(lines)} lines written to {shown(path)}"]
    if left_out:
        said.append(f"{left_out} doubled figures at corners outside their rows' own were left out")

    def listed(title, chosen):
        said.append(f"{title}: {len(chosen) or 'none'}")
        said.extend(f"  {one['row']:<22} {one['where']:<22} margin {one['margin_1x'] or '-':>9} -> "
                    f"{one['margin_2x'] or '-':>9} {one['unit']}" + "  (stretch)" * one["note"].startswith("stretch")
                    for one in chosen[:LISTED])
        if len(chosen) > LISTED:
            said.append(f"  and {len(chosen) - LISTED} more in the table")

    listed("moved by more than a tenth of the 1x margin", [one for one in lines if one["flag"]])
    listed("fail at 2x", [one for one in lines if one["margin_2x"] and float(one["margin_2x"]) < 0])
    listed("measured at 1x, no figure at 2x", [one for one in lines if one["figure_1x"] and not one["figure_2x"]])
    said.append(f"no figure in either run: {sum(1 for one in lines if not one['figure_1x'] and not one['figure_2x'])}")
    print("\n".join(said))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    parse = argparse.ArgumentParser(prog="python3 -m gumlock.wire_double")
    parse.add_argument("--base", default=str(BASE), help="the 1x values.csv, or its run folder")
    parse.add_argument("--doubled", action="append", help="a wire_scale = 2 run folder or values.csv; "
                       "default every signoff folder under build/wire_double")
    parse.add_argument("--base-commit", help="commit of the 1x run, where no stamp beside it says")
    parse.add_argument("--doubled-commit", help="commit of the doubled runs, where no stamp beside them says")
    parse.add_argument("--limits", default=str(LIMITS))
    parse.add_argument("--config", default=str(CONFIG))
    parse.add_argument("--out", default=str(TABLE))
    parse.add_argument("--corners", action="store_true", help="print the limits' corners and stop")
    parse.add_argument("--benches", metavar="CORNER", help="print the benches with a row at CORNER and stop")
    return parse


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parser().parse_args(argv)
    try:
        corners, rows = read_limits(args.limits)
        benches = read_benches(args.config)
        if args.corners:
            print(" ".join(corners))
            return 0
        if args.benches:
            print(" ".join(benches_at(args.benches, corners, rows, benches)))
            return 0

        base = open_run(args.base, rows, corners, benches, 1.0, args.base_commit)
        doubled = [open_run(path, rows, corners, benches, SCALE, args.doubled_commit)
                   for path in args.doubled or doubled_folders()]
        lines, left_out = build(rows, corners, benches, base, doubled)
        write_table(args.out, stamp_line(argv, base, doubled), lines)
    except (WireDoubleError, OSError) as error:
        print(f"wire_double: {error}", file=sys.stderr)
        return 1
    summary(lines, left_out, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
