# ----------------------------------------------------------------------------
# behavioural.py    settling run of the behavioural loop deck
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from .spice import ROOT, SimulationError, ngspice

DECK = ROOT / "behavioural" / "loop.sp"
_PARAM = re.compile(r"(?m)^\.param\s+(\w+)\s*=\s*\S+")
_FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def deck(params):
    """The loop deck with the given .param lines replaced."""
    text = DECK.read_text()
    known = set(_PARAM.findall(text))
    unknown = sorted(set(params) - known)
    if unknown:
        raise SimulationError(f"no .param {', '.join(unknown)} in {DECK.name}")
    return _PARAM.sub(lambda match: f".param {match[1]} = {params[match[1]]}"
                      if match[1] in params else match[0], text)


def run(params, folder, seconds_cap=None):
    """Write the deck into folder, run ngspice on it and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK.name).write_text(deck(params))

    text = ngspice(folder, folder / DECK.name, seconds_cap)
    figures = {name: float(value) for name, value in _FIGURE.findall(text)}
    if not figures:
        raise SimulationError(f"{DECK.name}: no figures in the log in {folder}")
    return figures
