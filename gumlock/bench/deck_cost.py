# ----------------------------------------------------------------------------
# deck_cost.py    CPU a simulated ns of a run's decks, units merged and apart
# ----------------------------------------------------------------------------
"""python3 -m gumlock.bench.deck_cost RUN_FOLDER DECK [DECK ...] [--stop NS]

Runs each named deck of a bench's run folder (RUN_FOLDER/DECK/DECK.sp as the
bench wrote it, its parallel units merged by spice.merge_units) again as it
is, and with every block of the project's own taken from the run's cells
(RUN_FOLDER/cells.spice), so that its units stand apart as they did before
the merge. One ngspice runs at a time, and the CPU (user plus system) of
each run over its simulated time is printed. --stop cuts a longer
transient at that many ns."""

import argparse
import re
import resource
import sys
import tempfile
from pathlib import Path

from .. import spice
from . import common

_SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*")
_TRAN = re.compile(r"(?im)^(tran\s+\S+\s+)(\S+)(.*)$")
_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class DeckError(ValueError):
    """A deck or cells file that cannot be run as asked."""


def seconds(text):
    """A SPICE time (35.36n, 3.5e-08, 2p) in seconds."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not found:
        raise DeckError(f"not a time: {text!r}")
    value = float(found[1]) * _UNITS[found[2]]
    if not value > 0:
        raise DeckError(f"not a positive time: {text!r}")
    return value


def transient_stop(deck):
    """The stop time of the deck's one transient, s."""
    found = _TRAN.findall(deck)
    if len(found) != 1:
        raise DeckError(f"{len(found)} transient statements, one expected")
    return seconds(found[0][1])


def cut(deck, stop):
    """The deck with its transient stopped at stop (s), if that is earlier."""
    if stop >= transient_stop(deck):
        return deck
    return _TRAN.sub(lambda match: f"{match[1]}{stop:.6g}{match[3]}", deck)


def apart(deck, cells):
    """The deck with each block that cells holds written as cells has it,
    its units apart. A deck with a seed's copies of a block is refused,
    since the cells hold no such copy."""
    own = {match[1].lower(): match[0] for match in _SUBCKT.finditer(spice.rename_devices(cells))}
    if not own:
        raise DeckError("the cells hold no .subckt")
    names = [match[1] for match in _SUBCKT.finditer(deck)]
    copies = [name for name in names if "__" in name]
    if copies:
        raise DeckError(f"a seed's deck, with copies {', '.join(copies[:3])}")
    replaced = []

    def swap(match):
        if match[1].lower() in own:
            replaced.append(match[1])
            return own[match[1].lower()]
        return match[0]

    text = _SUBCKT.sub(swap, deck)
    if not replaced:
        raise DeckError("no block of the cells in the deck")
    return text


def cpu_per_ns(folder, name, deck):
    """Run the deck alone in folder/name; CPU seconds a simulated ns."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    spice.write_init(where)
    path = where / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.ngspice(where, path)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return used / (transient_stop(deck) * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gumlock.bench.deck_cost")
    parser.add_argument("run", type=Path)
    parser.add_argument("decks", nargs="+")
    parser.add_argument("--stop", type=float, help="ns")
    args = parser.parse_args(argv)
    cells = (args.run / "cells.spice").read_text()
    print(f"{'Deck':<28} {'ns':>7} {'merged':>8} {'apart':>8}   CPU s a simulated ns")
    with tempfile.TemporaryDirectory() as scratch:
        for name in args.decks:
            deck = (args.run / name / f"{Path(name).name}.sp").read_text()
            if args.stop:
                deck = cut(deck, args.stop * 1e-9)
            tag = name.replace("/", "_")
            merged = cpu_per_ns(scratch, f"{tag}_merged", deck)
            separate = cpu_per_ns(scratch, f"{tag}_apart", apart(deck, cells))
            print(f"{name:<28} {transient_stop(deck) * 1e9:7.2f} {merged:8.3f} {separate:8.3f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, DeckError, spice.SimulationError, common.BenchError) as error:
        sys.exit(common.fail(error))
