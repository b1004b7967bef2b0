# ----------------------------------------------------------------------------
# bias_mismatch.py    seeded vtail of the bias cell at DC
# ----------------------------------------------------------------------------
"""The bias cell and the tail replica, bypass open, with the four ring tail
gates on vtail, solved as one operating point a seed. The draws are those of
python3 -m gumlock.mismatch bias, seeds 1 to 10 at 15 mV a transistor, and
seed 0 has none. The transient bench's vtail with the bypass open is this
point, since the tail gates draw no DC current through the replica's filter."""

import dataclasses
import math
import re
import resource
import statistics

from .. import mismatch, spice
from . import common

SEEDS = range(1, 11)
VTAIL_SIGMA_MV = 10.0         # the architecture's bound on vtail over the seeds
BLOCK_BENCH = spice.ROOT / "benches" / "blocks" / "bias.sp"

# The node shunts would pull vtail through the replica's 100 kOhm, as in the
# bias block bench, so they are lifted here too.
SHUNT = "rshunt=1e15"

DECK = """* Supply and controls
Vdd      vdd        0          {vdd}
{enable}{bypass}{guess}
* Bias cell and replica
Xbias    vdd        0          bias_en ibias_cp ibias_ring vmid bias
Vm_cp    ibias_cp   cp_node    0
Bcp      cp_node    0          v = v(vdd) / 2
Vm_ring  ibias_ring ring_diode 0
Xreplica vdd        0          ring_diode vtail tail_bypass replica

* Ring tail gates
* Drain and source sit on the tail node's level, so each gate carries its
* inverted channel and no tail current, as in the bias block bench.
Vtail_node tail_node 0     0.12
Ntail1     tail_node vtail tail_node 0 nmos_lvt l=40n nfin=72
Ntail2     tail_node vtail tail_node 0 nmos_lvt l=40n nfin=72
Ntail3     tail_node vtail tail_node 0 nmos_lvt l=40n nfin=72
Ntail4     tail_node vtail tail_node 0 nmos_lvt l=40n nfin=72

.control
op
print v(vtail) i(vm_ring)
print all
echo {done}
.endc
"""

_VALUE = re.compile(r"(?im)^\s*(v\(vtail\)|i\(vm_ring\))\s*=\s*(\S+)\s*$")
_NODE = re.compile(r"(?m)^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$")


@dataclasses.dataclass
class Point:
    vtail: float        # V
    ring: float         # A, into the replica


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def own_cells(netlist, names):
    """The .subckt blocks of the named cells, in the order named. The draw
    runs over these alone, so a netlist that holds more cells, as signoff's
    does, gives each seed the same shifts as gumlock.mismatch."""
    blocks = {match[1].lower(): match[0] for match in
              re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b.*?$", netlist)}
    missing = [name for name in names if name.lower() not in blocks]
    if missing:
        raise common.BenchError(f"the netlist holds no {', '.join(missing)}")
    return "\n".join(blocks[name.lower()] for name in names) + "\n"


def body(guess=""):
    """The deck, with a nodeset on every node when guess holds seed 0's point."""
    return DECK.format(vdd="{vdd}", enable=common.logic_level("bias_en", 1),
                       bypass=common.logic_level("tail_bypass", 0), guess=f".nodeset {guess}\n" if guess else "",
                       done=spice.DONE)


def seeded(cells, seed):
    if seed == 0:
        return cells
    try:
        return mismatch.apply(cells, seed)
    except mismatch.MismatchError as error:
        raise common.BenchError(f"seed {seed}: {error}") from error


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def nodes(log):
    """Node voltages of the operating point's 'print all', branch currents left out."""
    return {node: float(value) for node, value in _NODE.findall(log)}


def point(log, name="run"):
    """vtail and the ring branch current from the operating point's print."""
    found = {}
    for key, text in _VALUE.findall(log):
        try:
            value = float(text)
        except ValueError as error:
            raise common.BenchError(f"{name}: {key} reads {text!r}") from error
        if not math.isfinite(value):
            raise common.BenchError(f"{name}: {key} reads {text!r}")
        found[key.lower()] = value
    missing = [key for key in ("v(vtail)", "i(vm_ring)") if key not in found]
    if missing:
        raise common.BenchError(f"{name}: the operating point printed no {', '.join(missing)}")
    # A ring current into the replica reads positive, so a negative or zero
    # one means the branch is off or the probe turned round.
    if found["i(vm_ring)"] <= 0:
        raise common.BenchError(f"{name}: ring branch current {found['i(vm_ring)']:.4g} A, not into the replica")
    return Point(found["v(vtail)"], found["i(vm_ring)"])


def spread(nominal, seeds):
    """Sample sigma over the seeds, and the seed furthest from nominal with
    its distance. seeds maps each seed to its value. Returns (sigma, seed,
    distance)."""
    if len(seeds) < 2:
        raise common.BenchError(f"{len(seeds)} seeds, at least 2 needed for a sample sigma")
    values = [nominal] + list(seeds.values())
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise common.BenchError(f"a value that is not a finite number among {values}")
    worst = max(seeds, key=lambda seed: abs(seeds[seed] - nominal))
    return statistics.stdev(seeds.values()), worst, abs(seeds[worst] - nominal)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(ctx, cells, seed, guess=""):
    name = f"seed{seed:02d}"
    _, log = spice.run(common.with_netlist(ctx, seeded(cells, seed)), name, body(guess))
    return point(log, name), log


def main(corner_name, temp):
    ctx = common.context("bias_mismatch", corner_name, temp)
    ctx = dataclasses.replace(ctx, options=SHUNT)
    try:
        names = mismatch.bench_cells(BLOCK_BENCH.read_text(), BLOCK_BENCH)
    except mismatch.MismatchError as error:
        raise common.BenchError(str(error)) from error
    cells = own_cells(ctx.netlist_text, names)
    # seeds from seed 0's point
    # Some draws at ff end gmin and source stepping on a singular matrix at
    # the tail gates' internal nodes, and converge from seed 0's point.
    nominal, log = run(ctx, cells, 0)
    guess = common.point_guess(nodes(log))
    points = dict(zip(SEEDS, (found for found, _ in common.parallel(lambda seed: run(ctx, cells, seed, guess), SEEDS))))

    vtail = {seed: found.vtail * 1e3 for seed, found in points.items()}
    ring = {seed: found.ring for seed, found in points.items()}
    sigma, worst, distance = spread(nominal.vtail * 1e3, vtail)
    ring_sigma, _, _ = spread(nominal.ring, ring)

    for seed in SEEDS:
        common.note(f"seed {seed}: vtail {vtail[seed]:.2f} mV, ring branch {ring[seed] * 1e6:.3f} uA")
    common.note(f"seed 0: vtail {nominal.vtail * 1e3:.2f} mV, ring branch {nominal.ring * 1e6:.3f} uA")
    common.note(f"furthest from seed 0: seed {worst}")
    verdict = "within" if sigma <= VTAIL_SIGMA_MV else "over"
    common.note(f"vtail sigma {sigma:.2f} mV over {len(SEEDS)} seeds against the architecture's "
                f"{VTAIL_SIGMA_MV:g} mV: {verdict}")
    common.figure("vtail_nominal_mv", nominal.vtail * 1e3)
    common.figure("vtail_sigma_mv", sigma)
    common.figure("vtail_worst_mv", distance)
    common.figure("ring_current_sigma_pct", ring_sigma / nominal.ring * 100)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.figure("bench_cpu_s", usage.ru_utime + usage.ru_stime)
    return 0
