# ----------------------------------------------------------------------------
# spice.py    corners, netlists and ngspice runs
# ----------------------------------------------------------------------------
"""Decks run in two ways: under signoff, which hands over the header and the
rewritten cells through SIGNOFF_HEADER and SIGNOFF_NETLIST, and standalone
(make targets, design runs), where the same header and netlist are written
here from the limits file and blocks/."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"
LIMITS = ROOT / "signoff" / "gumlock.limits.toml"
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_L.sp"
KIT_MODELS = "asap7/models/ngspice/7nm_{process}.pm"
KIT_OSDI = "asap7/models/osdi/bsimcmg.osdi"


class SimulationError(RuntimeError):
    """A run that did not finish, or whose log holds an error."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT_OSDI).is_file():
        raise SimulationError(f"PDK_ROOT does not hold the kit ({KIT_OSDI} missing)")
    return Path(root)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    @property
    def res_scale(self):
        return float(self.params.get("res_scale", 1.0))

    @property
    def cap_scale(self):
        return float(self.params.get("cap_scale", 1.0))

    @property
    def wire_scale(self):
        return float(self.params.get("wire_scale", 1.0))


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), dict(entry.get("params", {})))
            for entry in table["corner"]}


def corner(name, temp=None, **params):
    known = corners()
    if name not in known:
        raise SimulationError(f"unknown corner {name!r} (known: {', '.join(known)})")
    chosen = known[name]
    if temp is not None:
        chosen.temp = float(temp)
    chosen.params.update(params)
    return chosen


def signoff_corner():
    """The corner that signoff set in the environment, or None outside signoff."""
    if "SIGNOFF_CORNER" not in os.environ:
        return None
    env = os.environ
    params = {key: float(env[f"SIGNOFF_{key.upper()}"])
              for key in ("res_scale", "cap_scale", "wire_scale") if env.get(f"SIGNOFF_{key.upper()}")}
    return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                  float(env["SIGNOFF_TEMP"]), params)


# ----------------------------------------------------------------------------
# Header and netlist
# ----------------------------------------------------------------------------

def header(chosen):
    models = pdk_root() / KIT_MODELS.format(process=chosen.process.upper())
    lines = [f".include {models}", ".option seed=1", f".temp {chosen.temp:g}", f".param vdd={chosen.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in chosen.params.items()]
    return "\n".join(lines) + "\n"


_DEVICE = re.compile(r"^(M\w*)(\s)", re.M)
_KIT_NAME = re.compile(r"\b(\w+_ASAP7_75t_L)\b")


def own_cell(name):
    path = BLOCKS / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"no block {path}")
    return path.read_text()


_WIDTH = re.compile(r"(?im)^(M.*?)\s+w=\S+")


def rename_devices(text):
    """OSDI devices must start with N, so M1 becomes NM1, and the fin count
    alone sets the width, as signoff does."""
    return _DEVICE.sub(lambda match: "N" + match[1] + match[2], _WIDTH.sub(r"\1", text))


def kit_cells(names):
    text = (pdk_root() / KIT_CELLS).read_text()
    blocks = {match[1]: match[0] for match in
              re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.S | re.M | re.I)}
    wanted, order = list(names), []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in blocks:
            raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
        order.append(name)
        # sorted, so that every process writes the same netlist
        wanted += [word for word in sorted(set(re.findall(r"[\w%]+", blocks[name])))
                   if word in blocks and word != name]
    return "\n".join(rename_devices(blocks[name]) for name in reversed(order)) + "\n"


def netlist(cells):
    """Leaf blocks as signoff would hand them over, with the kit cells they call."""
    parts, kit = [], set()
    for name in cells:
        if name.endswith("_ASAP7_75t_L"):
            kit.add(name)
            continue
        text = own_cell(name)
        kit |= set(_KIT_NAME.findall(text))
        parts.append(rename_devices(text))
    return (kit_cells(sorted(kit)) if kit else "") + "\n".join(parts)


# ----------------------------------------------------------------------------
# Parallel units
# ----------------------------------------------------------------------------
# The blocks repeat matching units (injection switches, pump mirrors, buffer
# input pairs) as devices of one size on the same four nets. In a deck each
# such group is one device with the fins summed: BSIM-CMG scales current and
# capacitance with nfin, so the ring's edges of a held injection run at tt
# agree within 0.001 ps either way, and the run takes about 37 % less CPU
# (design notes, note 4.17). A drawn group takes the fin-weighted mean of its
# units' threshold shifts, which is a draw of sigma over the square root of
# the group's fins a unit of fins, and to first order the same current.

_UNIT = re.compile(r"(?i)^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\w+=\S+)*)\s*(?:[$;].*)?$")


def _unit(line):
    """(name, nets and model, l, nfin, delvtrand or None) of a device line
    that takes only l, nfin and a delvtrand, or None for any other line."""
    found = _UNIT.match(line.strip())
    if not found:
        return None
    params = dict(word.split("=", 1) for word in found[7].split())
    params = {key.lower(): value for key, value in params.items()}
    if not {"l", "nfin"} <= set(params) <= {"l", "nfin", "delvtrand"}:
        return None
    try:
        fins = int(params["nfin"])
        shift = float(params["delvtrand"]) if "delvtrand" in params else None
    except ValueError:
        return None
    return found[1], tuple(word.lower() for word in found.group(2, 3, 4, 5, 6)), params["l"].lower(), fins, shift


def merge_units(text):
    """The netlist with each group of parallel devices inside a block of the
    project's own (same drain, gate, source, bulk, model and length) written
    as one device of the summed fins. Kit cells and lines of any other form
    stay as they are."""
    lines = text.splitlines()
    out, block, groups = [], None, None
    for line in lines:
        opened = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if opened:
            block = None if opened[1].endswith("_ASAP7_75t_L") else opened[1]
            groups = {}
            out.append(line)
            continue
        if re.match(r"(?i)^\s*\.ends\b", line):
            block = None
        unit = _unit(line) if block is not None else None
        if unit is None:
            out.append(line)
            continue
        name, nets, length, fins, shift = unit
        key = (nets, length, shift is None)
        if key in groups:
            index, members = groups[key]
            members.append((fins, shift))
        else:
            groups[key] = (len(out), [(fins, shift)])
            out.append(None)
        index, members = groups[key]
        total = sum(each for each, _ in members)
        merged = f"{name if len(members) == 1 else out[index].split()[0]} {' '.join(nets)} l={length} nfin={total}"
        if shift is not None:
            merged += f" delvtrand={sum(each * value for each, value in members) / total:.6e}"
        out[index] = merged
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def level(name):
    """A level above the leaf blocks (ring, gumlock), as its text, so that a
    bench can leave instances out of it."""
    path = BLOCKS / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"no level {path}")
    return path.read_text() + "\n"


# ----------------------------------------------------------------------------
# Context
# ----------------------------------------------------------------------------

@dataclass
class Context:
    """Where a bench runs, at which corner, and with which header and cells."""
    corner: Corner
    folder: Path
    header_text: str
    netlist_text: str
    under_signoff: bool
    # The top's operating point ends in NaN or a singular matrix under gmin
    # stepping unless every node has a shunt to ground. 100 MOhm draws under
    # 10 nA a node.
    options: str = "rshunt=1e8"
    # Parallel units as one device (merge_units). A deck that names single
    # units, as the noise bench's does, turns it off.
    merged: bool = True

    def deck(self, title, body):
        options = f".options {self.options}\n" if self.options else ""
        cells = merge_units(self.netlist_text) if self.merged else self.netlist_text
        return f"* {title}\n{self.header_text}\n{options}{cells}\n{body}\n.end\n"


def context(cells, corner_name="tt", folder=None, temp=None, **params):
    chosen = signoff_corner()
    if chosen is not None:
        head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        where = Path(os.environ["SIGNOFF_DIR"])
        if temp is not None and float(temp) != chosen.temp:
            chosen.temp = float(temp)
            head = re.sub(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", head)
        for key, value in params.items():
            chosen.params[key] = value
            head = re.sub(rf"(?m)^\.param {key}=\S+", f".param {key}={value:g}", head)
        return Context(chosen, where, head, cells_text, True)
    chosen = corner(corner_name, temp, **params)
    where = Path(folder or ROOT / "runs" / corner_name)
    if temp is not None:
        where = where.with_name(f"{where.name}_temp_{temp:g}")
    return Context(chosen, where, header(chosen), netlist(cells), False)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|undefined parameter|too (few|many) parameters|"
                     r"is not a valid|no such command", re.I | re.M)
DONE = "run_complete"


def write_init(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {pdk_root() / KIT_OSDI}"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, deck, seconds_cap=None):
    """Run a deck file in its folder and return the log's text. A run that
    fails, prints an error or stops before it echoes DONE raises."""
    folder, deck = Path(folder), Path(deck)
    log = folder / f"{deck.stem}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=seconds_cap)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.stem}: ngspice did not finish") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.splitlines() if _ERRORS.search(line)]
    if done.returncode != 0:
        reason = "; ".join(found[:3])
        raise SimulationError(f"{deck.stem}: exit code {done.returncode}{': ' + reason if reason else ''} (log {log})")
    if found or DONE not in text:
        reason = "; ".join(found[:3]) or "the run stopped before its end"
        raise SimulationError(f"{deck.stem}: {reason} (log {log})")
    return text


def run(ctx, name, body, seconds_cap=None):
    """Run one deck in its own folder, with the context's header and cells."""
    folder = Path(ctx.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(ctx.deck(name, body))
    return folder, ngspice(folder, deck, seconds_cap)


def cpu_seconds(text):
    """ngspice's own analysis time, from 'rusage time' in the control block."""
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise SimulationError("no analysis time in the log")
    return sum(float(value) for value in found)
