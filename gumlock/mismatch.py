# ----------------------------------------------------------------------------
# mismatch.py    seeded threshold mismatch runs of a block bench
# ----------------------------------------------------------------------------
"""python3 -m gumlock.mismatch BENCH [--corner tt] [--seeds 10] [--jobs 1]

Runs benches/blocks/BENCH.sp once a seed, with a delvtrand drawn for every
device of the project's own blocks, in runs/mismatch/BENCH_CORNER."""

import argparse
import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice

SIGMA_V = 0.015
KIT_SUFFIX = "_ASAP7_75t_L"

_SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
_ENDS = re.compile(r"(?i)^\s*\.ends\b")
_DEVICE = re.compile(r"(?i)^N\S*\s")
_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class MismatchError(ValueError):
    """A netlist that cannot take the draw, or a run without figures."""


# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

def own_devices(text):
    """(block, device, first line, last line) of every device statement
    inside a block of the project's own, in text order."""
    lines = text.splitlines()
    found, block = [], None
    for index, line in enumerate(lines):
        opened = _SUBCKT.match(line)
        if opened:
            if block is not None:
                raise MismatchError(f".subckt {opened[1]} opens inside {block}")
            block = opened[1]
            continue
        if _ENDS.match(line):
            block = None
            continue
        if block is None or block.endswith(KIT_SUFFIX):
            continue
        if _DEVICE.match(line):
            found.append([block, line.split()[0], index, index])
        elif line.startswith("+") and found and found[-1][3] == index - 1:
            found[-1][3] = index
    if block is not None:
        raise MismatchError(f".subckt {block} has no .ends")
    return [tuple(entry) for entry in found]


def draws(devices, seed, sigma=SIGMA_V):
    """One threshold shift per device. The draw runs in the sorted order of
    block and device names, so a seed gives every device the same shift
    whatever order the cells arrive in."""
    names = sorted({(block.lower(), device.lower()) for block, device, *_ in devices})
    if len(names) != len(devices):
        raise MismatchError("a device name repeats inside one block")
    values = np.random.default_rng(seed).normal(0.0, sigma, len(names))
    return dict(zip(names, values))


def apply(text, seed, sigma=SIGMA_V):
    """The netlist with a delvtrand on every device of the own blocks."""
    devices = own_devices(text)
    if not devices:
        raise MismatchError("no device of the project's own blocks in the netlist")
    shifts = draws(devices, seed, sigma)
    lines = text.splitlines()

    for block, device, first, last in devices:
        statement = " ".join(lines[first:last + 1])
        if re.search(r"(?i)\bdelvtrand\s*=", statement):
            raise MismatchError(f"{block}.{device} already carries a delvtrand")
        value = shifts[(block.lower(), device.lower())]
        body, mark, comment = lines[last].partition("$")
        lines[last] = f"{body.rstrip()} delvtrand={value:.6e}" + (f"   {mark}{comment}" if mark else "")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def figures(log):
    """Every line that is just 'name = number', the last print of a name
    kept. Measure lines, which go on with their window, are left out."""
    found = {}
    for line in log.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    return found


def bench_cells(body, path):
    found = re.search(r"(?m)^\*\s*cells:\s*(.+)$", body)
    if not found:
        raise MismatchError(f"{path}: no '* cells:' line")
    return found[1].split()


def run_seeds(path, corner_name="tt", seeds=10, jobs=1, temp=None):
    """Figures of every seed from 1 to seeds, as {seed: {name: value}}."""
    path = Path(path)
    body = path.read_text()
    folder = spice.ROOT / "runs" / "mismatch" / f"{path.stem}_{corner_name}"
    base = spice.context(bench_cells(body, path), corner_name, folder, temp)

    def one(seed):
        ctx = dataclasses.replace(base, folder=Path(base.folder) / f"seed{seed}",
                                  netlist_text=apply(base.netlist_text, seed))
        _, log = spice.run(ctx, path.stem, body)
        found = figures(log)
        if not found:
            raise MismatchError(f"seed {seed}: the run printed no figures")
        return seed, found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, range(1, seeds + 1)))

    names = set.union(*(set(found) for found in results.values()))
    for seed, found in results.items():
        missing = sorted(names - set(found))
        if missing:
            raise MismatchError(f"seed {seed}: no {', '.join(missing)}")
    return results


def summary(results):
    """Mean and sample sigma of every figure over the seeds."""
    names = sorted(next(iter(results.values())))
    table = np.array([[results[seed][name] for name in names] for seed in sorted(results)])
    spread = table.std(axis=0, ddof=1) if len(table) > 1 else np.zeros(len(names))
    return {name: (mean, sigma) for name, mean, sigma in zip(names, table.mean(axis=0), spread)}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gumlock.mismatch")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    if args.seeds < 1 or args.jobs < 1:
        parser.error("--seeds and --jobs take a count of one or more")

    path = spice.ROOT / "benches" / "blocks" / f"{args.bench}.sp"
    try:
        results = run_seeds(path, args.corner, args.seeds, args.jobs, args.temp)
    except (spice.SimulationError, MismatchError, OSError) as error:
        print(error, file=sys.stderr)
        return 1

    for seed in sorted(results):
        for name, value in sorted(results[seed].items()):
            print(f"{name}_seed{seed} = {value:.6g}")
    for name, (mean, sigma) in summary(results).items():
        print(f"{name}_mean = {mean:.6g}")
        print(f"{name}_sigma = {sigma:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
