# ----------------------------------------------------------------------------
# common.py    fixtures and helpers shared by the benches
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import measure, spice

CELLS = ["refbuf", "refdiv2", "injgen", "ringcell", "bandcap", "replica", "outbuf", "outdummy",
         "divider", "pfd", "chargepump", "loopfilter", "bias", "sampler", "bbpump"]
BENCH_KIT_CELLS = ["BUFx4_ASAP7_75t_L", "DFFHQNx2_ASAP7_75t_L"]

F_REF = 625e6
RATIOS = {13: 6.5, 14: 7.0, 15: 7.5, 16: 8.0}
TARGETS = [F_REF * ratio for ratio in RATIOS.values()]
COMPLIANCE = 0.15


class BenchError(RuntimeError):
    """A bench that cannot give its figures."""


# ----------------------------------------------------------------------------
# Context
# ----------------------------------------------------------------------------

def context(name, corner_name="tt", temp=None, **params):
    """Header and cells for a bench, with the kit cells that only benches use."""
    ctx = spice.context(CELLS, corner_name, spice.ROOT / "runs" / name / corner_name, temp, **params)
    missing = [cell for cell in BENCH_KIT_CELLS
               if not re.search(rf"(?im)^\.subckt\s+{cell}\s", ctx.netlist_text)]
    if missing:
        ctx.netlist_text += spice.kit_cells(missing)
    ctx.netlist_text += spice.level("ring") + spice.level("gumlock")
    return ctx


def jobs():
    return max(1, int(os.environ.get("GUMLOCK_JOBS", "4")))


def parallel(function, items):
    with ThreadPoolExecutor(jobs()) as pool:
        return list(pool.map(function, items))


def vctrl_range(vdd):
    return COMPLIANCE, vdd - COMPLIANCE


def band_bits(band):
    if not 0 <= band <= 15:
        raise BenchError(f"band {band} outside 0 to 15")
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def pw_bits(code):
    if not 0 <= code <= 7:
        raise BenchError(f"pw code {code} outside 0 to 7")
    return [(code >> bit) & 1 for bit in (2, 1, 0)]


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

def logic_level(name, value):
    """A static control input from the logic, through a logic driver's resistance."""
    return f"V{name} {name}_src 0 {{{value}*vdd}}\nR{name} {name}_src {name} 200\n"


# The clock input stage of one DFFHQNx2 as the kit's schematic netlist draws
# it: the clock inverter, and on its output the second clock inverter and the
# gates of the four clocked devices (three nMOS fins, one more on the latch
# side, and two pMOS fins). Cpin stands for the cell's own wiring on the
# clock pin, which the schematic lacks. It brings the stage's rising-edge pin
# charge at tt to the kit's Liberty pin capacitance, 0.49 fF, where the
# transistors alone take 0.24 fF (gumlock.bench pins, make pins).
SERIALIZER_PIN = """.subckt serializer_pin clk vdd vss
Cpin     clk   vss   0.254f
Nclk_n   clk_n clk   vss vss nmos_lvt l=20n nfin=2
Nclk_p   clk_n clk   vdd vdd pmos_lvt l=20n nfin=2
Nclkb_n  clk_b clk_n vss vss nmos_lvt l=20n nfin=2
Nclkb_p  clk_b clk_n vdd vdd pmos_lvt l=20n nfin=2
Ngate_n  vss   clk_n vss vss nmos_lvt l=20n nfin=4
Ngate_p  vdd   clk_n vdd vdd pmos_lvt l=20n nfin=2
Cclk_n   clk_n vss   {0.15f*wire_scale}
Cclk_b   clk_b vss   {0.15f*wire_scale}
.ends serializer_pin
"""


def serializer_load(node, supply="vdd", kit=False):
    """Clock pins of the serializer's four flip-flops and their wire: the
    input stage of each clock pin, or with kit the kit's whole cells."""
    if kit:
        lines = [f"Xser{index} 0 {supply} {node} ser_d ser_q{index} DFFHQNx2_ASAP7_75t_L" for index in range(4)]
        lines.append("Vser_d ser_d 0 0")
    else:
        lines = [SERIALIZER_PIN] + [f"Xser{index} {node} {supply} 0 serializer_pin" for index in range(4)]
    return "\n".join(lines) + f"\nCser {node} 0 {{4f*wire_scale}}\n"


def ring_fixture(band):
    """Bias, ring and band select, with the buffers' next stages as their pin loads.

    The serializer's four DFFHQNx2 clock pins (0.49 fF each in the kit's
    Liberty) and the divider's clock input (about 2 fF) are capacitors here,
    which cuts the run time of these benches by half."""
    lines = ["Xbias vdd 0 bias_en ibias_cp ibias_ring vmid bias",
             "Ncp_load ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2",
             logic_level("bias_en", 1), logic_level("tail_bypass", 0)]
    lines += [logic_level(name, level) for name, level in zip(("b3", "b2", "b1", "b0"), band_bits(band))]
    lines += ["Cser_pins clk_ser 0 1.96f", "Cser_wire clk_ser 0 {4f*wire_scale}",
              "Cdiv_pin clk_div 0 2f", "Cdiv_wire clk_div 0 {1f*wire_scale}"]
    return "\n".join(lines) + "\n"


def reference_drive(node, delay="0", supply="vdd"):
    """625 MHz from a kit buffer through its wire."""
    return (f"Vref ref_src 0 pulse(0 {{vdd}} {delay} 20p 20p {{0.5/{F_REF:g}-20p}} {{1/{F_REF:g}}})\n"
            f"Xrefdrv 0 {supply} ref_src {node} BUFx4_ASAP7_75t_L\n"
            f"Cref_in {node} 0 {{4f*wire_scale}}\n")


def reference_edges(delay, stop, steps=()):
    """Corner times of the reference source's trapezoid up to stop, as
    reference_drive's pulse has them: 20 ps edges, each half period
    starting at delay plus a whole number of half periods. steps holds
    (time, seconds) pairs: every edge that starts after time comes that much
    later, the steps adding up."""
    period = 1 / F_REF
    steps = sorted((float(time), float(shift)) for time, shift in steps)
    for time, shift in steps:
        if not (math.isfinite(time) and math.isfinite(shift)) or abs(shift) >= 0.25 * period:
            raise BenchError(f"reference step of {shift} s at {time} s")
    if delay < 0:
        raise BenchError(f"reference delay of {delay} s")
    points = [(0.0, 0.0)] if delay > 0 else []
    half = 0
    while True:
        start = delay + half * 0.5 * period
        start += sum(shift for time, shift in steps if start > time)
        if start > stop:
            break
        low, high = (0.0, 1.0) if half % 2 == 0 else (1.0, 0.0)
        if not points or start > points[-1][0]:
            points.append((start, low))
            points.append((start + 20e-12, high))
        half += 1
    return points


def reference_step_drive(node, delay, stop, steps, supply="vdd"):
    """reference_drive's 625 MHz with steps of its phase, as a PWL source
    through the same kit buffer and wire."""
    points = reference_edges(delay, stop, steps)
    pairs = [f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points]
    lines = "\n+ ".join(" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))
    return (f"Vref ref_src 0 pwl(\n+ {lines})\n"
            f"Xrefdrv 0 {supply} ref_src {node} BUFx4_ASAP7_75t_L\n"
            f"Cref_in {node} 0 {{4f*wire_scale}}\n")


# ----------------------------------------------------------------------------
# Starting state
# ----------------------------------------------------------------------------
# The operating point of a deck that holds the kit flip-flops together with
# the ring ends in NaN. The analog part is solved on its own, with the
# instances that hold flip-flops left out, and the run starts from that
# state with uic. The logic that was left out settles within a few gate
# delays, long before the first measured edge.

_NODE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def without(text, left_out):
    """The text with each left-out instance replaced by the sources that
    hold its outputs at their reset levels, so the analog part sees the
    same inputs as in the full deck."""
    lines = []
    for line in text.splitlines():
        name = line.split()[:1]
        if name and name[0] in left_out:
            lines += left_out[name[0]]
        else:
            lines.append(line)
    return "\n".join(lines)


def with_netlist(ctx, text):
    return dataclasses.replace(ctx, netlist_text=text)


def transient(ctx):
    """The context for a run that starts with uic. It carries no rshunt, which
    would leak into vctrl and the filter (7.7 nA at 100 MOhm)."""
    return dataclasses.replace(ctx, options="")


# Nodeset levels of the ring, as shares of vdd. The kick's 0.6 V on the high
# nodes failed the whole top's point at ss (0.665 V, vctrl 0.370 V) under
# gmin and source stepping. These shares converged without stepping at tt,
# ss and ff, to the points that converged before within 30 uV (standalone
# operating points of the loop bench's first free run, schematic).
GUESS_HIGH = 0.8
GUESS_LOW = 0.15


def ring_guesses(kick, vdd):
    """Nodesets for the start's operating point, in the order tried: every
    ring node with the kick's polarity carried round the loop at the shares
    of vdd above, the kick's ring nodes, and none."""
    ring = {node: value for node, value in kick.items() if re.match(r"(\w+\.)*xring\.[pn]\d$", node)}
    if not ring:
        return [""]
    prefix = next(iter(ring)).rsplit(".", 1)[0]
    high, low = max(ring.values()), min(ring.values())
    first = ring.get(f"{prefix}.p1", high) >= ring.get(f"{prefix}.n1", low)
    whole = {}
    for cell in range(1, 5):
        plus_high = first if cell % 2 else not first
        whole[f"{prefix}.p{cell}"] = GUESS_HIGH * vdd if plus_high else GUESS_LOW * vdd
        whole[f"{prefix}.n{cell}"] = GUESS_LOW * vdd if plus_high else GUESS_HIGH * vdd

    def line(nodes):
        return " ".join(f"v({node})={value:g}" for node, value in sorted(nodes.items()))

    return [line(whole), line(ring), ""]


def point_guess(values):
    """A nodeset on every node of an operating point that converged, to try
    on a deck of the same circuit at a nearby bias."""
    nodes = {node: value for node, value in values.items() if "#" not in node}
    if not nodes:
        raise BenchError("the operating point holds no node to start from")
    return " ".join(f"v({node})={value:.6g}" for node, value in sorted(nodes.items()))


def starting_state(ctx, name, body, left_out, kick, last_guess=None, found=None):
    """.ic lines for the analog part's nodes, and the kick that starts the ring.

    left_out maps instances, in the bench or inside the levels above, to the
    lines that stand in for them in the operating point. Their own nodes
    start from zero. last_guess is a nodeset tried after every other, and
    found, a dict, takes the converged point's node values."""
    text = without(body, left_out)
    text = re.sub(r"(?s)\.control.*\.endc", f".control\nop\nprint all\necho {spice.DONE}\n.endc", text)
    text = re.sub(r"(?m)^\.ic .*$", "", text)

    # With the ring at its midpoint every buffer behind it sits at mid-rail,
    # and at ss gmin and source stepping fail for some points without a
    # guess, after about 200 s each. A nodeset on every ring node converged
    # in about 16 s at tt, ss and ff, to the plain point within 20 uV where
    # both converged, so it is tried first.
    analog = with_netlist(ctx, without(ctx.netlist_text, left_out))
    guesses = ring_guesses(kick, ctx.corner.vdd) + ([last_guess] if last_guess else [])
    for attempt, guess in enumerate(guesses):
        deck = text.replace(".control", f".nodeset {guess}\n.control", 1) if guess else text
        try:
            _, log = spice.run(analog, name if attempt == 0 else f"{name}_guess{attempt}", deck)
            break
        except spice.SimulationError as error:
            if "operating point" not in str(error).lower() or attempt == len(guesses) - 1:
                raise
            note(f"{name}: no operating point, tried again with the next nodeset")
    values = {node: float(value) for node, value in _NODE.findall(log)}
    if found is not None:
        found.update(values)
    # KLU cannot give an initial condition to a node that only one source
    # touches. Every other node keeps its own, supplies too, since uic takes
    # a node without one as 0 V and would charge every capacitor to the
    # supply at the first step.
    lines = [line.split() for line in text.splitlines() if line.strip() and line.strip()[0] not in "*.+"]
    alone = {words[1].lower() for words in lines if len(words) > 2 and words[0][0] in "vV" and words[2] == "0"
             and sum(words[1].lower() in (word.lower() for word in other[1:]) for other in lines) == 1}
    chosen = {node: value for node, value in values.items() if "#" not in node and node not in alone} | kick
    if not chosen:
        raise BenchError(f"{name}: the operating point printed no node")
    return "\n".join(f".ic v({node})={value:.6g}" for node, value in sorted(chosen.items())) + "\n"


def from_state(ctx, name, body, left_out, kick, state=None, last_guess=None, found=None):
    """The deck with the analog part's state as its start, to run with uic in
    the context that transient() gives. A state given is used as it is.

    KLU runs these decks about 1.5 times faster. It is left out of every
    operating point, since it fails some that the default solver finds."""
    if state is None:
        state = starting_state(ctx, f"{name}_op", body, left_out, kick, last_guess, found)
    body = re.sub(r"(?m)^\.ic .*$", "", body)
    body = re.sub(r"(?m)^(tran .*)$", r"\1 uic", body)
    return ".options klu\n" + state + body


FINER_STEPS = ("3p", "2p")
_TRAN = re.compile(r"(?m)^(tran \S+ \S+ \S+) (\S+)( uic)$")


def run_transient(ctx, name, body):
    """Run a deck from from_state(). A run that stops on a timestep too small
    runs again at each finer largest step in FINER_STEPS in turn, and the
    log says so (design notes, note 4.5)."""
    try:
        return spice.run(transient(ctx), name, body)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        found = _TRAN.search(body)
        if not found:
            raise
        last = error
    step = found[2]
    for finer in FINER_STEPS:
        if float(finer[:-1]) >= float(step[:-1]):
            continue
        note(f"{name}: timestep too small at the {step} largest step, run again at {finer}")
        try:
            return spice.run(transient(ctx), f"{name}_{finer}", _TRAN.sub(rf"\1 {finer}\3", body))
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            last, step = error, finer
    raise last


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

_printed = set()


def figure(name, value):
    """One signoff figure, printed once as 'name = value'."""
    if name in _printed:
        raise BenchError(f"figure {name} printed twice")
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise BenchError(f"figure {name} has no value")
    _printed.add(name)
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    """A line for the log that signoff does not read as a figure."""
    print("# " + text.replace("=", ":"), flush=True)


def fail(error):
    print(f"bench failed: {error}".replace("=", ":"), file=sys.stderr, flush=True)
    return 1
