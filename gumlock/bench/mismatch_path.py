# ----------------------------------------------------------------------------
# mismatch_path.py    injection-path mismatch over fixed seeds
# ----------------------------------------------------------------------------
"""Ten fixed seeds of threshold mismatch, 15 mV sigma a transistor, on every
block of the path that sets the static offset, the spurs and the duty
cycle: refdiv2, injgen, the whole ring (four cells, their band capacitors,
the replica, the output buffers and dummies), the bias cell, the divider,
the output buffer's copy in the ref2 path, the PFD and the charge pump.
For each seed a free run of the ring gives its frequency and the output's
duty cycle. vctrl then moves the seed's ring to zero detuning, as the
tracking loop would, and the injection deck with the divider runs a few
pulses from the phase at which the closed loop locked without mismatch.
With the fit's slope g'(0), which the spur sums also take, every pulse
gives the null and the side difference of the correction at equal phase
of the reference grid, without waiting for a pull-in, and the divider's
edges give the path delays of t_align. The PFD drives the pump in the
seed's pump run, so its up and down paths count in the static PFD error.
Every figure is taken against the same runs without mismatch, which start
from the same states. A group of parallel units takes the mean of its
units' draws (spice.merge_units)."""

import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import measure, mismatch, spice
from . import common, fits, held, injection

SEEDS = tuple(range(1, 11))
# Five pulses leave two a side for the fit. Against seven, the worst
# seed's side difference at tt read 0.0068 rather than 0.0076 rad, and its
# static offset and duty move stayed within 0.03 ps and 0.01 % (standalone
# runs on the chain of one CI run, schematic).
PULSES = 5
FIRST_FITTED = 1            # pulses left out of the side fit at the start
RATIO_M = 15

# The bias cell draws the same shifts in every deck (the same role and
# path), so the pump's current, the tail current and the ring's frequency
# move together as in the product.
TARGETS = {"xrefdiv2": "refdiv2", "xinjgen": "injgen", "xring": "ring", "xrefcopy": "refcopy",
           "xbias": "bias", "xdivider": "divider"}
RING_TARGETS = {"xring": "ring", "xbias": "bias"}
PUMP_TARGETS = {"xcp": "chargepump", "xbias": "bias"}
DRIVEN_TARGETS = PUMP_TARGETS | {"x_pfd": "pfd"}


class PathError(common.BenchError):
    """A mismatch run that cannot give its figures."""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

@dataclass
class SideFit:
    null: float             # grid phase at which the mean of the two sides corrects by nothing
    side: float             # side a less side b at equal grid phase, cycles
    spread: float           # rms of what the line leaves, cycles


def side_fit(phase, correction, sides, slope):
    """Correction = -slope x (phase - null) +- side / 2, by least squares
    over the pulses of both sides, slope (g'(0), positive) given. phase is
    unwrapped, in cycles, and near the phase the run starts from, where
    the line holds."""
    phase = np.asarray(phase, dtype=float)
    correction = np.asarray(correction, dtype=float)
    sides = list(sides)
    if not (phase.shape == correction.shape == (len(sides),)):
        raise PathError(f"{phase.size} phases, {correction.size} corrections and {len(sides)} sides")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(correction))):
        raise PathError("NaN among the phases or corrections")
    if not (math.isfinite(slope) and 0 < slope < 2):
        raise PathError(f"slope {slope!r} outside 0 to 2")
    if set(sides) - {"a", "b"}:
        raise PathError(f"sides other than a and b: {sorted(set(sides) - {'a', 'b'})}")
    if sides.count("a") < 2 or sides.count("b") < 2:
        raise PathError(f"{sides.count('a')} pulses on side a and {sides.count('b')} on b, two each needed")
    sign = np.where(np.array(sides) == "a", 0.5, -0.5)
    level = correction + slope * phase
    basis = np.column_stack([np.ones_like(phase), sign])
    (intercept, side), *_ = np.linalg.lstsq(basis, level, rcond=None)
    spread = float(np.sqrt(np.mean((level - basis @ np.array([intercept, side])) ** 2)))
    return SideFit(float(intercept / slope), float(side), spread)


def grid_phases(arrival, centres, refs, period):
    """Arrival phases moved from each pulse's own centre to a common delay
    after its reference edge (the mean delay of all pulses), and unwrapped.
    A side whose pulse comes late then shows as a side difference of the
    correction rather than as a later phase."""
    arrival = np.asarray(arrival, dtype=float)
    centres = np.asarray(centres, dtype=float)
    refs = np.asarray(refs, dtype=float)
    if arrival.shape != centres.shape or arrival.size < 2:
        raise PathError(f"{arrival.size} arrivals for {centres.size} pulse centres")
    latest = np.searchsorted(refs, centres, side="right") - 1
    if np.any(latest < 0):
        raise PathError("a pulse comes before the first reference edge")
    delays = centres - refs[latest]
    if np.any(delays > 0.5 / common.F_REF):
        raise PathError("a pulse lies more than half a reference period after its edge")
    moved = arrival - (delays - delays.mean()) / period
    unwrapped = moved[0] + np.concatenate(([0.0], np.cumsum((np.diff(moved) + 0.5) % 1.0 - 0.5)))
    return unwrapped, float(delays.mean())


def worst_shift(values, nominal):
    """(index, shift) of the value farthest from the nominal, the shift signed."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or not math.isfinite(nominal):
        raise PathError("no seed figures, or a NaN among them")
    index = int(np.argmax(np.abs(values - nominal)))
    return index, float(values[index] - nominal)


# ----------------------------------------------------------------------------
# Spurs with mismatch added
# ----------------------------------------------------------------------------
# A side difference D (rad) at equal phase makes the locked phase alternate,
# and the steps then differ by 2 D / (2 - g'), which puts (2 D / (2 - g')) / pi
# of peak phase deviation at f_ref/2. A move dt of the static offset moves
# the steady correction by 2 pi g' dt f_o and the f_ref line by twice
# g' dt f_o. Each adds to the loop run's own line at the worst phase.

def half_amplitude(loop_rad, side_rad, slope):
    if not (0 < slope < 2) or loop_rad < 0:
        raise PathError(f"half_amplitude: loop {loop_rad}, slope {slope}")
    return loop_rad + 2 * abs(side_rad) / (2 - slope) / math.pi


def ref_amplitude(loop_rad, shift, slope, f_o):
    if not (0 < slope < 2) or loop_rad < 0 or not f_o > 0:
        raise PathError(f"ref_amplitude: loop {loop_rad}, slope {slope}, f_o {f_o}")
    return loop_rad + 2 * slope * abs(shift) * f_o


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Seed:
    seed: int
    side: float             # rad
    spread: float           # of the side fit, cycles
    t_align: float          # s
    pfd_error: float        # s, with the PFD driving the pump
    i_up: float             # A
    i_dn: float
    duty: float
    frequency: float        # free ring at the nominal vctrl
    vctrl: float            # of the injection run
    ref2_delay: float
    fdiv_delay: float       # ring edge to fdiv
    centre: float
    null: float

    @property
    def offset(self):
        """The static offset that sets the steady correction: the PFD's
        error less t_align (model.static_phase)."""
        return self.pfd_error - self.t_align


def with_draws(ctx, body, targets, seed, name):
    """The context and body of one seed, or unchanged for seed 0."""
    folder = dataclasses.replace(ctx, folder=Path(ctx.folder) / name)
    if seed == 0:
        return folder, body
    netlist, body, _ = mismatch.uniquify(ctx.netlist_text, body, targets, seed)
    return dataclasses.replace(folder, netlist_text=netlist), body


PUMP_STEP = "2p"            # largest step of the seeds' pump run


def pump_deck():
    """The pump bench up to its point at vctrl 0.35 V, the one the loop
    takes, at a 2 ps largest step. Its later runs (0.15 V below vdd,
    tri-state, preset) ended in NaN at ff for seed 2, and none of them
    serves here. At the bench's 10 ps step the 0.35 V run stopped on a
    timestep too small at ff for seed 7."""
    text = (spice.ROOT / "benches" / "blocks" / "chargepump.sp").read_text()
    try:
        start = text.index("alter vhold dc = 0.15")
        middle = text.index("alter vhold dc = 0.35")
        end = text.index("alter vhold dc = $vtop_v")
    except ValueError:
        raise PathError("the pump bench no longer holds its three vctrl points in order") from None
    if not start < middle < end:
        raise PathError("the pump bench's vctrl points are out of order")
    point, found = re.subn(r"(?m)^tran 2p 10n 0 10p$", f"tran 2p 10n 0 {PUMP_STEP}", text[middle:end])
    if found != 1:
        raise PathError(f"the pump bench's 0.35 V point holds {found} runs of the expected form, one expected")
    return text[:start] + point + f"echo {spice.DONE}\n.endc\n"


# The PFD-driven bench runs at a 3 ps largest step (its deck says why). At
# 5 ps the deck of seed 1 stopped on a timestep too small at ff, and at 2 ps
# seed 0's and seed 1's did there (standalone runs, schematic, design
# notes, note 10.8), so a seed's deck that stops runs again at 1 ps, which
# moved seed 1's charge at ff by 0.005 fC against 3 ps.
DRIVEN_STEPS = ("3p", "1p")


def driven_deck(step):
    """The PFD-driven pump bench at the given largest step."""
    text = (spice.ROOT / "benches" / "blocks" / "pfd_pump.sp").read_text()
    deck, found = re.subn(r"(?m)^tran 2p 19.5n 0 3p$", f"tran 2p 19.5n 0 {step}", text)
    if found != 1:
        raise PathError(f"the PFD-driven pump bench holds {found} runs of the expected form, one expected")
    return deck


def pump_seed(ctx, seed):
    """The seed's static PFD error with the PFD driving the pump (the
    PFD-driven bench's charge of a ref2 period over the pump bench's
    currents), and the up and down currents at 0.35 V."""
    seeded, deck = with_draws(ctx, pump_deck(), PUMP_TARGETS, seed, f"seed{seed}")
    _, text = spice.run(seeded, "chargepump", deck)
    pumped = {name: fits.printed(text, name, "pump") for name in fits.PUMP_FIGURES}
    for step in DRIVEN_STEPS:
        seeded, deck = with_draws(ctx, driven_deck(step), DRIVEN_TARGETS, seed, f"seed{seed}")
        try:
            _, text = spice.run(seeded, "pfd_pump", deck)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == DRIVEN_STEPS[-1]:
                raise
            common.note(f"seed {seed}: the PFD-driven pump bench stopped at a {step} step ({error}); "
                        f"run again at {DRIVEN_STEPS[-1]}")
    pumped |= fits.aligned_charge(text)
    i_up, i_dn, _ = fits.pump_currents(pumped)
    return fits.driven_pfd_error(pumped), i_up, i_dn


RING_STOP = 3.0e-9          # free ring run of a seed
RING_WINDOW = (1.4e-9, 3.0e-9)


def ring_deck(band, vctrl):
    return "\n".join(["Vdd vdd 0 {vdd}", f"Vvctrl vctrl 0 {vctrl:.6f}", common.ring_fixture(band),
                      "Xring vdd 0 vctrl ibias_ring 0 0 b3 b2 b1 b0 clk_ser clk_div tail_bypass 0 early early_n ring",
                      ".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {RING_STOP:g} 0 {held.STEP}",
                      "wrdata wave.txt v(xring.p3) v(xring.n3) v(clk_ser)", f"echo {spice.DONE}",
                      ".endc"])


def ring_seed(ctx, seed, band, vctrl, target, state):
    """Frequency and output duty cycle of the free ring with one seed's draws."""
    seeded, body = with_draws(ctx, ring_deck(band, vctrl), RING_TARGETS, seed, f"seed{seed}")
    folder, _ = common.run_transient(seeded, "ring", common.from_state(seeded, "ring", body, {}, injection.KICK,
                                                                       state))
    wave = measure.read_wrdata(folder / "wave.txt")
    time = wave["time"]
    half = 0.5 * ctx.corner.vdd
    rises = measure.differential_crossings(time, wave["v(xring.p3)"], wave["v(xring.n3)"], "rise")
    rises = rises[np.concatenate(([True], np.diff(rises) > 0.5 / target))]
    frequency = measure.frequency(rises, *RING_WINDOW)
    duty = measure.duty_cycle(measure.crossings(time, wave["v(clk_ser)"], half, "rise"),
                              measure.crossings(time, wave["v(clk_ser)"], half, "fall"), *RING_WINDOW)
    return frequency, duty


def path_deck(band, code, vctrl, delay):
    return injection.deck(band, vctrl, code, 1, PULSES, RATIO_M, True, held.START, delay, step=held.STEP)


def path_seed(ctx, seed, band, code, vctrl, delay, target, slope, state):
    """One seed's injection run with the divider, from the state of the run
    without mismatch: side difference (rad), the fit's spread, ref2's
    delay, the ring edge to fdiv, the pulse centre and the null."""
    period = 1 / target
    seeded, body = with_draws(ctx, path_deck(band, code, vctrl, delay), TARGETS, seed, f"seed{seed}")
    folder, _ = common.run_transient(seeded, "path", common.from_state(seeded, "path", body, injection.LEFT_OUT,
                                                                       injection.KICK, state))
    found, _ = injection.curve(folder, code, 1, ctx.corner.vdd, period, start=held.START, fit=False)
    if found.side_errors:
        raise PathError(f"seed {seed}: {found.side_errors} pulses on the wrong side")

    wave = measure.read_wrdata(folder / "wave.txt")
    time = wave["time"]
    half = 0.5 * ctx.corner.vdd
    refs = measure.crossings(time, wave["v(ref)"], half, "rise")
    ref2 = measure.crossings(time, wave["v(ref2)"], half, "rise")
    ref2_delay = float(np.median(fits.delays(time, ref2, refs)))
    edges = {}
    for sign in ("rise", "fall"):
        crossings = measure.differential_crossings(time, wave["v(xring.p3)"], wave["v(xring.n3)"], sign)
        edges[sign] = crossings[np.concatenate(([True], np.diff(crossings) > 0.5 / target))]
    clocks = measure.crossings(time, wave["v(clk_div)"], half, "rise")
    fdiv = measure.crossings(time, wave["v(fdiv)"], half, "rise")
    fdiv_delay = fits.fdiv_delay(edges["rise"], edges["fall"], clocks, fdiv, period)

    # pulse centres in the order the curve took them
    every = sorted([centre for centre, _ in injection.pulses(time, wave["v(inj_a)"], ctx.corner.vdd)] +
                   [centre for centre, _ in injection.pulses(time, wave["v(inj_b)"], ctx.corner.vdd)])
    centres = np.array(every[:found.arrival.size])
    phase, centre = grid_phases(found.arrival, centres, refs, period)
    fitted = side_fit(phase[FIRST_FITTED:], found.correction[FIRST_FITTED:], found.sides[FIRST_FITTED:], slope)
    return 2 * math.pi * fitted.side, fitted.spread, ref2_delay, fdiv_delay, centre, fitted.null % 1.0


def aim(ctx, band, code, vctrl, gain, target):
    """vctrl at which the injection deck's ring runs free at target, by two
    free runs, and the free run there."""
    for attempt in range(2):
        free = held.free_run(ctx, band, code, RATIO_M, vctrl, f"mismatch_free{attempt}", False)
        error = 1 / free.period - target
        common.note(f"mismatch: free run {attempt} at vctrl {vctrl:.5f} V, {error / target * 100:+.4f} % from "
                    f"{target / 1e9:.4f} GHz")
        if attempt == 0:
            vctrl -= error / gain
    return vctrl, free


def run(ctx, band, code, vctrl, locked, centre, slope, gain, target):
    """The runs without mismatch (seed 0) and with seeds 1 to 10, about
    vctrl for zero detuning. locked is the arrival phase (cycles) at which
    the closed loop locked, which the first pulse is aimed at, centre the
    pulse centre, slope the fit's g'(0) a pulse, which the side fit takes,
    and gain the oscillator's, Hz/V."""
    scope = dataclasses.replace(ctx, folder=Path(ctx.folder) / "mismatch")
    vctrl, free = aim(scope, band, code, vctrl, gain, target)
    delay = held.BASE_DELAY + held.fine_delay(free, locked, centre)
    low, high = common.vctrl_range(ctx.corner.vdd)

    # Every seed starts from the operating points without mismatch. The
    # shifts move them by millivolts, which the ring leaves behind long
    # before the first pulse, and the ring's point with cell 1 shifted
    # failed the first nodeset at tt (seed 1, standalone run).
    ring_state = common.starting_state(scope, "ring_op", ring_deck(band, vctrl), {}, injection.KICK)
    path_state = common.starting_state(scope, "path_op", path_deck(band, code, vctrl, delay), injection.LEFT_OUT,
                                       injection.KICK)

    def ring(seed):
        return ring_seed(scope, seed, band, vctrl, target, ring_state)

    rings = dict(zip((0,) + SEEDS, common.parallel(ring, (0,) + SEEDS)))

    def one(seed):
        frequency, duty = rings[seed]
        moved = vctrl - (frequency - rings[0][0]) / gain
        if not low <= moved <= high:
            raise PathError(f"seed {seed}: the ring runs {(frequency / rings[0][0] - 1) * 100:+.3f} % off, which "
                            f"vctrl {moved:.4f} V outside {low:.3f} to {high:.3f} V would take back")
        side, spread, ref2_delay, fdiv_delay, centre_found, null_found = path_seed(
            scope, seed, band, code, moved, delay, target, slope, path_state)
        t_align = fits.alignment(ref2_delay, fdiv_delay, centre_found, null_found, 1 / target)
        pfd_error, i_up, i_dn = pump_seed(scope, seed)
        return Seed(seed, side, spread, t_align, pfd_error, i_up, i_dn, duty, frequency, moved, ref2_delay,
                    fdiv_delay, centre_found, null_found)

    found = common.parallel(one, (0,) + SEEDS)
    return found[0], found[1:]


@dataclass
class Summary:
    side: float             # worst side difference against seed 0, rad
    side_seed: int
    offset: float           # worst move of the static offset, s
    offset_seed: int
    t_align_sigma: float    # sample sigma over the seeds, s
    pump_sigma: float       # of the mean of up and down, relative
    duty: float             # worst duty move, share of a period
    duty_seed: int


def summarise(nominal, seeds, period):
    """The worst seeds against seed 0. t_align is wrapped into one ring
    period, so each seed's offset is taken within half a period of seed
    0's before the worst is picked."""
    if len(seeds) < 2:
        raise PathError(f"{len(seeds)} seeds, at least two needed")
    if not period > 0:
        raise PathError(f"ring period {period!r}")

    def near(value):
        return nominal.offset + ((value - nominal.offset) / period + 0.5) % 1.0 * period - 0.5 * period

    side_index, side = worst_shift([seed.side for seed in seeds], nominal.side)
    offset_index, offset = worst_shift([near(seed.offset) for seed in seeds], nominal.offset)
    duty_index, duty = worst_shift([seed.duty for seed in seeds], nominal.duty)
    pump = np.array([0.5 * (seed.i_up + seed.i_dn) for seed in seeds])
    return Summary(side, seeds[side_index].seed, offset, seeds[offset_index].seed,
                   float(np.std([seed.pfd_error - near(seed.offset) for seed in seeds], ddof=1)),
                   float(np.std(pump, ddof=1) / np.mean(pump)), duty, seeds[duty_index].seed)
