# ----------------------------------------------------------------------------
# block_power.py    power of each block from its bench
# ----------------------------------------------------------------------------
"""python3 -m gumlock.block_power [--runs FOLDER] [--commit COMMIT] [--out CSV]

Writes doc/block_power.csv from the block benches' run folders, as
python3 -m gumlock.block BLOCK --corner C --out FOLDER/BLOCK_C leaves them."""

import argparse
import csv
import math
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

from . import spice

ROOT    = spice.ROOT
LIMITS  = spice.LIMITS
RUNS    = ROOT / "runs" / "block_power"
TABLE   = ROOT / "doc" / "block_power.csv"
STAMP   = "commit.txt"
CORNERS = ("tt", "ss", "ff")

COLUMNS = ["block", "bench", "figure", "corner", "power_uw", "conditions", "run"]

# Bench, printed figure, what it covers, conditions
FIGURES = [
    ("refbuf",     "refbuf_power_uw",  "refbuf",
     "625 MHz reference, loaded by the outbuf copy and injgen's clock inputs"),
    ("refbuf",     "refcopy_power_uw", "refcopy",
     "outbuf copy at the head of the ref2 path, 625 MHz"),
    ("refdiv2",    "refdiv2_power_uw", "refdiv2",
     "625 MHz in, 312.5 MHz out"),
    ("injgen",     "injgen_power_uw",  "injgen",
     "pw codes 0 to 7 with alternate sides, 625 MHz"),
    ("injgen",     "power_uw",         "reference path",
     "refbuf, refcopy, refdiv2 and injgen together, pw codes 0 to 7 with alternate sides"),
    ("divider",    "power_uw_m15",     "divider",
     "ratio code M = 15, 4.6875 GHz clock, one fdiv period"),
    ("pfd",        "power_uw",         "pfd",
     "ref2 at 312.5 MHz, fdiv skewed by 0 to 100 ps either way"),
    ("chargepump", "cp_power_uw",      "chargepump",
     "between pulses, vctrl held at 0.35 V"),
    ("bias",       "power_uw",         "bias and replica",
     "settled, enabled, tail bypass open"),
    ("outbuf",     "power_uw",         "outbuf",
     "4.6875 GHz, four serializer clock pins and 4 fF of wire"),
]

_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
_TEMP   = re.compile(r"(?m)^\.temp\s+(\S+)\s*$")
_VDD    = re.compile(r"(?m)^\.param vdd=(\S+)\s*$")
_MODELS = re.compile(r"(?m)^\.include\s+\S*7nm_(\w+)\.pm\s*$")


class BlockPowerError(RuntimeError):
    """A run folder that is missing, unfinished or garbled."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BlockPowerError(f"the limits file {path} does not read: {error}") from None
    return {entry["name"]: entry for entry in table.get("corner", [])}


def bench_folder(runs, bench, corner):
    return Path(runs) / f"{bench}_{corner}" / bench


def check_corner(deck, corner, limits):
    """The deck's header must be the corner's own, as the limits give it."""
    text = deck.read_text()
    entry = limits.get(corner)
    if entry is None:
        raise BlockPowerError(f"the limits file has no corner {corner}")
    temp, vdd, models = _TEMP.search(text), _VDD.search(text), _MODELS.search(text)
    if not temp or not vdd or not models:
        raise BlockPowerError(f"{deck}: no .temp, .param vdd or model include in the header")
    try:
        told = float(temp[1]), float(vdd[1])
    except ValueError:
        raise BlockPowerError(f"{deck}: .temp {temp[1]} or vdd {vdd[1]} is not a number") from None
    if told != (float(entry["temp"]), float(entry["vdd"])) or models[1].lower() != entry["process"].lower():
        raise BlockPowerError(f"{deck}: {models[1]} at {told[0]:g} C and {told[1]:g} V "
                              f"is not corner {corner}")


def printed(log, name):
    """The one value that the bench printed as 'name = value'."""
    values = [found[2] for found in map(_FIGURE.match, log.read_text(errors="replace").splitlines())
              if found and found[1] == name]
    if len(values) != 1:
        raise BlockPowerError(f"{log}: {len(values)} lines '{name} = value', one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise BlockPowerError(f"{log}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise BlockPowerError(f"{log}: {name} = {values[0]} is not finite")
    return value


def read_runs(runs, corners=CORNERS, limits=None):
    limits = read_corners() if limits is None else limits
    lines = []
    for bench, figure, block, conditions in FIGURES:
        for corner in corners:
            folder = bench_folder(runs, bench, corner)
            log, deck = folder / f"{bench}.log", folder / f"{bench}.sp"
            if not log.is_file() or not deck.is_file():
                raise BlockPowerError(f"{folder} holds no {bench}.log and {bench}.sp")
            if spice.DONE not in log.read_text(errors="replace"):
                raise BlockPowerError(f"{log}: the run stopped before its end")
            check_corner(deck, corner, limits)
            lines.append({"block": block, "bench": bench, "figure": figure, "corner": corner,
                          "power_uw": f"{printed(log, figure):.4g}", "conditions": conditions,
                          "run": shown(folder.parent)})
    return lines


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def stamped_commit(runs, given=None):
    if given:
        return given
    stamp = Path(runs) / STAMP
    if not stamp.is_file() or not stamp.read_text().strip():
        raise BlockPowerError(f"{stamp} is missing, so the runs' commit is unknown; give it with --commit")
    return stamp.read_text().strip()


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parse = argparse.ArgumentParser(prog="python3 -m gumlock.block_power")
    parse.add_argument("--runs", default=str(RUNS), help="folder of BENCH_CORNER run folders")
    parse.add_argument("--commit", help="commit of the runs, where no commit.txt beside them says")
    parse.add_argument("--limits", default=str(LIMITS))
    parse.add_argument("--out", default=str(TABLE))
    args = parse.parse_args(argv)

    try:
        lines = read_runs(args.runs, limits=read_corners(args.limits))
        commit = stamped_commit(args.runs, args.commit)
        command = " ".join(["python3 -m gumlock.block_power", *map(shlex.quote, argv)]).strip()
        first = (f"# generated by gumlock/block_power.py ({command}) from the block bench runs "
                 f"under {shown(args.runs)} (commit {commit}), schematic; do not edit")
        write_table(args.out, first, lines)
    except (BlockPowerError, OSError) as error:
        print(f"block_power: {error}", file=sys.stderr)
        return 1
    print(f"block_power: {len(lines)} lines written to {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
