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
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice

SIGMA_V = 0.015
KIT_SUFFIX = "_ASAP7_75t_L"

# Sigma bounds of the architecture, in each figure's own unit
SIGMA_LIMITS = {"vtail_open_mv": 10.0}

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
# Draws a placed instance
# ----------------------------------------------------------------------------
# A .subckt holds one set of devices for all of its instances, so a draw on
# its text gives every instance the same shift. Here each target instance,
# and every level on the path down to it, gets a copy of its own, and each
# transistor in the copy a shift keyed by the seed, the target's role and
# the device's path below the target. The same role and path draw the same
# shift in any deck, so a block bench and the whole top agree on a seed.

_COMMENT = re.compile(r"\s(\$|;).*$")


def logical_lines(lines):
    """Lines with '+' continuations joined and trailing comments dropped."""
    joined = []
    for line in lines:
        if line.lstrip().startswith("*"):
            continue
        text = _COMMENT.sub("", " " + line).strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return [line for line in joined if line]


def subckts(text):
    """{name (lower case): (header, body lines)} of every .subckt in the text."""
    found, name, header, body = {}, None, None, []
    for line in logical_lines(text.splitlines()):
        opened = _SUBCKT.match(line)
        if opened:
            if name is not None:
                raise MismatchError(f".subckt {opened[1]} opens inside {name}")
            name, header, body = opened[1].lower(), line, []
        elif _ENDS.match(line):
            if name is None:
                raise MismatchError(".ends outside a .subckt")
            found[name] = (header, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise MismatchError(f".subckt {name} has no .ends")
    return found


def instance_cell(line):
    """Index and name of the cell an X line calls: its last word without '='."""
    words = line.split()
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            return index, words[index]
    raise MismatchError(f"no cell named in {line!r}")


def shift(seed, role, path, sigma=SIGMA_V):
    key = f"{role}/{path}".lower().encode()
    return float(np.random.default_rng([seed, zlib.crc32(key)]).normal(0.0, sigma))


def uniquify(netlist, body, targets, seed, sigma=SIGMA_V):
    """The netlist and deck body with a threshold shift on every transistor
    of each target instance. targets maps an instance path from the deck
    (xring.xcell1) to the role its draws are keyed by (cell1). Returns the
    netlist with the copies added, the body calling them, and the shifts
    as {role/path: volts}."""
    cells = subckts(netlist)
    wanted = {}
    for path, role in targets.items():
        parts = path.lower().split(".")
        if not all(parts):
            raise MismatchError(f"instance path {path!r} has an empty level")
        node = wanted
        for part in parts[:-1]:
            node = node.setdefault(part, {})
            if isinstance(node, str):
                raise MismatchError(f"{path} lies inside another target")
        if parts[-1] in node:
            raise MismatchError(f"{path} is named twice or holds another target")
        node[parts[-1]] = role
    copies, drawn, found = {}, {}, set()

    def copy(cell, where, below, role, inner):
        if cell.lower() not in cells:
            raise MismatchError(f"{'.'.join(where)} calls {cell}, which the netlist does not hold")
        if cell.endswith(KIT_SUFFIX) and role is not None:
            raise MismatchError(f"{'.'.join(where)} is a kit cell, which takes no draw here")
        name = f"{cell}__{'_'.join(where)}"
        if name in copies:
            return name
        header, lines = cells[cell.lower()]
        text = [re.sub(r"(?i)^(\.subckt\s+)\S+", lambda match: match[1] + name, header)]
        for line in lines:
            first = line.split()[0]
            if role is not None and _DEVICE.match(line):
                if re.search(r"(?i)\bdelvtrand\s*=", line):
                    raise MismatchError(f"{name}.{first} already carries a delvtrand")
                path = ".".join(inner + [first]).lower()
                value = shift(seed, role, path, sigma)
                drawn[f"{role}/{path}"] = value
                line = f"{line} delvtrand={value:.6e}"
            elif first[0] in "xX":
                index, child = instance_cell(line)
                level = first.lower()
                if role is not None and not child.endswith(KIT_SUFFIX):
                    words = line.split()
                    words[index] = copy(child, where + [level], None, role, inner + [level])
                    line = " ".join(words)
                elif below and level in below:
                    words = line.split()
                    words[index] = enter(child, where + [level], below[level])
                    line = " ".join(words)
            text.append(line)
        copies[name] = "\n".join(text + [f".ends {name}"])
        return name

    def enter(cell, where, node):
        found.add(".".join(where))
        if isinstance(node, str):
            return copy(cell, where, None, node, [])
        return copy(cell, where, node, None, [])

    # Only the target lines of the body are rewritten, since its control
    # section may hold '$' and ';' that are not comments there.
    lines, source = [], body.splitlines()
    index = 0
    while index < len(source):
        line = source[index]
        index += 1
        words = line.split()
        if not words or words[0].lower() not in wanted or words[0][0] not in "xX":
            lines.append(line)
            continue
        while index < len(source) and source[index].startswith("+"):
            line += " " + source[index][1:]
            index += 1
        line, = logical_lines([line])
        position, child = instance_cell(line)
        words = line.split()
        words[position] = enter(child, [words[0].lower()], wanted[words[0].lower()])
        lines.append(" ".join(words))

    def paths(node, where):
        for key, value in node.items():
            if isinstance(value, str):
                yield ".".join(where + [key])
            else:
                yield from paths(value, where + [key])

    missing = [path for path in paths(wanted, []) if path not in found]
    if missing:
        raise MismatchError(f"no instance {', '.join(missing)} in the deck")
    if not drawn:
        raise MismatchError("the targets hold no transistor")
    extra = "\n".join(copies[name] for name in sorted(copies))
    return netlist.rstrip("\n") + "\n" + extra + "\n", "\n".join(lines) + "\n", drawn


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


def limit_lines(table, limits=SIGMA_LIMITS):
    """One verdict line for every figure of the summary whose sigma is bounded."""
    lines = []
    for name, limit in limits.items():
        if name in table:
            sigma = table[name][1]
            verdict = "within" if sigma <= limit else "over"
            lines.append(f"{name} sigma {sigma:.4g} against {limit:g}: {verdict}")
    return lines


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
    table = summary(results)
    for name, (mean, sigma) in table.items():
        print(f"{name}_mean = {mean:.6g}")
        print(f"{name}_sigma = {sigma:.6g}")
    for line in limit_lines(table):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
