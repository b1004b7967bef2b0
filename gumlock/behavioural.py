# ----------------------------------------------------------------------------
# behavioural.py    settling run of the behavioural loop deck
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from .spice import DONE, ROOT, SimulationError, _ERRORS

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

    try:
        done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                              text=True, timeout=seconds_cap)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{DECK.name}: ngspice did not finish") from error
    text = done.stdout + done.stderr
    log = folder / "loop.log"
    log.write_text(text)

    if done.returncode != 0 or _ERRORS.search(text) or DONE not in text:
        raise SimulationError(f"{DECK.name}: the run failed or stopped early (log {log})")
    figures = {name: float(value) for name, value in _FIGURE.findall(text)}
    if not figures:
        raise SimulationError(f"{DECK.name}: no figures in the log {log}")
    return figures
