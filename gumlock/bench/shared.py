# ----------------------------------------------------------------------------
# shared.py    results that two benches of one run take from the same runs
# ----------------------------------------------------------------------------
"""The model bench and the loop bench both need the corner's chain: the
staircase curves, the pump and PFD benches, the held injection runs of the
code rule and the band that the logic's search keeps. The first bench to ask
for it at a corner runs it in its own folder, and the other waits for it and
reads the result, so CI runs the chain once a corner.

A result is kept under a key made of its name, its arguments, the corner's
header and cells as the bench got them, and the text of every source file
that the benches run (gumlock/, tb/, rtl/). A change to any of them, a
planted fault's patch or another seed gives another key. A run that failed
is kept too, with its reason, and the other bench fails with it. The store
lies beside the benches' own folders, in the run's output, which signoff
empties before every run."""

import fcntl
import hashlib
import os
import pickle
from pathlib import Path

from .. import logic_bench, measure, model, spice
from . import common

STORE = "shared"            # a folder beside the benches' folders
SOURCES = ("gumlock", "tb", "rtl")
SUFFIXES = (".py", ".sv", ".v", ".svh")
FAILURES = (common.BenchError, spice.SimulationError, measure.MeasureError, model.ModelError,
            logic_bench.LogicBenchError)


def sources_digest(root=spice.ROOT):
    """One digest over the text of every source file the benches run."""
    digest = hashlib.sha256()
    for top in SOURCES:
        for path in sorted(Path(root, top).rglob("*")):
            if path.suffix in SUFFIXES and path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def uncommented(text):
    """SPICE text without its comment lines, which name the bench and run
    point that signoff wrote it for rather than anything simulated."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def key(ctx, name, arguments):
    """The key of one result at the context's corner."""
    digest = hashlib.sha256()
    for part in (name, repr(arguments), ctx.corner.name, uncommented(ctx.header_text),
                 uncommented(ctx.netlist_text), sources_digest()):
        digest.update(str(part).encode() + b"\0")
    return f"{name}_{digest.hexdigest()[:20]}"


def store(ctx):
    """The folder beside the bench's own: <run>/<bench>/<corner> gives <run>/shared."""
    return Path(ctx.folder).parent.parent / STORE


class Failed:
    """A run that raised, kept with its reason and where it ran."""

    def __init__(self, reason, folder):
        self.reason = reason
        self.folder = folder


def result(ctx, name, compute, arguments=()):
    """compute() once for every bench of the run that asks for the same
    name and arguments at the same corner. The first caller runs it while
    it holds the key's lock; every later caller reads what it left."""
    folder = store(ctx)
    folder.mkdir(parents=True, exist_ok=True)
    found = key(ctx, name, arguments)
    kept = folder / f"{found}.pickle"
    with open(folder / f"{found}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.exists():
            with open(kept, "rb") as handle:
                value = pickle.load(handle)
            if isinstance(value, Failed):
                raise common.BenchError(f"{name} failed in {value.folder}: {value.reason}")
            common.note(f"{name}: taken from the run in {(folder / (found + '.txt')).read_text().strip()}")
            return value
        try:
            value = compute()
        except FAILURES as error:
            _write(kept, Failed(str(error), str(ctx.folder)))
            raise
        _write(kept, value)
        (folder / f"{found}.txt").write_text(f"{ctx.folder}\n")
        return value


def _write(path, value):
    partial = path.with_suffix(".partial")
    with open(partial, "wb") as handle:
        pickle.dump(value, handle)
    os.replace(partial, path)
