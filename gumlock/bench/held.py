# ----------------------------------------------------------------------------
# held.py    injection runs at held detunings
# ----------------------------------------------------------------------------
"""The correction of the locked state. vctrl is held at three detunings
inside the lock range, and each run's first pulse lands a quarter period
from the null, so the pull-in samples the correction at the slip rates of
lock and pull-in, and the settled phase and the decay give the null and
g'(0) (lockfit)."""

import math
from dataclasses import dataclass, field

import numpy as np

from .. import measure, model
from . import common, fits, injection, lockfit

PULSES = 20                 # a run, so the three runs hold the fit's 60 pulses
START = 2.4e-9              # inj_en rises 1.2 ns before, between reference edges
BASE_DELAY = 0.65e-9        # reference source, so the first edge toggles ref2 well after the reset release
STEP = "4p"                 # largest step, 50 a period at 5 GHz, as the whole top's runs
FREE_PULSES = 2             # the free run stops (FREE_PULSES + 0.6) reference periods after START
FREE_WINDOWS = (3.4e-9, 4.9e-9, 6.4e-9)
FREE_AGREEMENT = 3e-4       # two windows of the free run, relative
# A free run whose windows disagree runs again two reference periods longer
# and is read 3.2 ns later. With every wire load doubled the ring still
# settled past the agreement at ff and ss (design notes, note 11.1).
LATE_PULSES = FREE_PULSES + 2
LATE_WINDOWS = tuple(window + 2 / common.F_REF for window in FREE_WINDOWS)
SLOPE_PLAN = 0.125          # a slope on the correction's sides, which sets the detunings
FREE_RUNS = 3               # free runs to bring a run to its detuning
DETUNING_TOLERANCE = 0.002  # cycles a pulse, 0.03 % of the ring frequency at ratio 7.5
CENTRE_GUESS = 60e-12       # reference edge to pulse centre before any run has measured it
SWEEP_PULSES = 7            # the deck gives one sample more
SWEEP_START = 2.0e-9


@dataclass
class Free:
    """The ring at one vctrl before any pulse."""
    vctrl: float
    period: float
    line: tuple             # edge time = line[0] * number + line[1], fitted near the first pulse
    first_ref: float        # reference edge whose pulse comes first, without the fine delay
    first_side: str
    state: str = None       # .ic lines of its operating point, which a held run at its vctrl shares


@dataclass
class Held:
    """The runs of one ratio and code, and the correction the benches take:
    the held runs' fit, or the sweep's where the held runs did not settle."""
    ratio_m: int
    band: int
    code: int
    fit: object             # lockfit.LockFit, None where the sweep stands in
    sweep: object           # the swept run's injection.Curve
    coefficients: np.ndarray
    null: float
    slope: float            # g'(0): the held runs' decay, or the swept curve's slope at its null
    vctrl: float            # a run whose free-running period is known
    free_period: float
    centre: float           # reference edge to pulse centre
    width: float
    ref2_delay: float
    fdiv_delay: float
    t_align: float
    side_errors: int
    failure: str = ""       # why the held fit did not stand, if it did not
    starts: list = field(default_factory=list)   # first arrival of each held run from the null, cycles
    sweep_vctrl: float = None
    sweep_folder: object = None     # the sweep's run, whose waves give the pulses' advances

    @property
    def source(self):
        return "held" if self.fit is not None else "swept"

    def swept(self, failure):
        """The same runs with the sweep's fit standing in for the held one."""
        target = common.RATIOS[self.ratio_m] * common.F_REF
        coefficients = tuple(float(value) for value in self.sweep.coefficients)
        try:
            null = model.Correction(coefficients).null
        except model.ModelError:
            null = self.sweep.null          # the mean exceeds the swing: the varying part's null
        correction = model.Correction(coefficients, null)
        t_align = fits.alignment(self.ref2_delay, self.fdiv_delay, self.sweep.centre, null, 1 / target)
        return Held(self.ratio_m, self.band, self.code, None, self.sweep, np.asarray(coefficients), null,
                    correction.slope, self.sweep_vctrl, self.sweep.free_period, self.sweep.centre, self.sweep.width,
                    self.ref2_delay, self.fdiv_delay, t_align, self.sweep.side_errors, failure, [], self.sweep_vctrl,
                    self.sweep_folder)


def ring_phase(free, instant):
    """Ring phase in cycles at an instant, from the free run's edge line."""
    slope, offset = free.line
    if not (math.isfinite(instant) and math.isfinite(offset) and slope > 0):
        raise common.BenchError(f"ring phase: instant {instant}, edge line {free.line}")
    return ((instant - offset) / slope) % 1.0


def free_run(ctx, band, code, ratio_m, vctrl, name, divider):
    """The deck of the injection runs with inj_en held low: the ring's free
    period and its edges near the first pulse, and the side and reference
    edge of the first pulse."""
    steer = 1 if fits.STEERING[ratio_m] == "alternate" else 0
    vdd = ctx.corner.vdd
    target = common.RATIOS[ratio_m] * common.F_REF
    state = None
    for pulses, windows, run_name in ((FREE_PULSES, FREE_WINDOWS, name), (LATE_PULSES, LATE_WINDOWS, f"{name}_late")):
        deck = injection.deck(band, vctrl, code, steer, pulses, ratio_m, divider, START, BASE_DELAY, inject=False,
                              step=STEP)
        # inj_en and the reference stay low at the start of this deck and of
        # a held run's at the same vctrl, so all of them share one point
        if state is None:
            state = common.starting_state(ctx, f"{name}_op", deck, injection.LEFT_OUT, injection.KICK)
        body = common.from_state(ctx, run_name, deck, injection.LEFT_OUT, injection.KICK, state)
        folder, _ = common.run_transient(ctx, run_name, body)
        wave = measure.read_wrdata(folder / "wave.txt")
        time = wave["time"]
        ring = measure.differential_crossings(time, wave["v(xring.p3)"], wave["v(xring.n3)"], "rise")
        ring = ring[np.concatenate(([True], np.diff(ring) > 0.5 / target))]
        try:
            frequency = measure.settled_frequency(ring, windows, FREE_AGREEMENT)
            break
        except measure.MeasureError as error:
            if pulses == LATE_PULSES or "not settled" not in str(error):
                raise common.BenchError(f"{run_name}: {error}") from None
            common.note(f"{run_name}: {error}; run again {LATE_PULSES - FREE_PULSES} reference periods longer")
    near = ring[(ring > START - 1.0e-9) & (ring < START + 1.0e-9)]
    if near.size < 4:
        raise common.BenchError(f"{name}: {near.size} ring edges near the first pulse")
    numbers = np.arange(near.size)
    line = tuple(float(value) for value in np.polyfit(numbers, near, 1))
    refs = measure.crossings(time, wave["v(ref)"], 0.5 * vdd, "rise")
    ref2 = measure.crossings(time, wave["v(ref2)"], 0.5 * vdd, "rise")
    enable = START - 1.2e-9
    sides = injection.intended_sides(refs, ref2, steer)
    after = [(edge, side) for edge, side in zip(refs, sides) if edge > enable]
    if not after:
        raise common.BenchError(f"{name}: no reference edge after inj_en")
    return Free(vctrl, 1 / frequency, line, float(after[0][0]), after[0][1], state)


def fine_delay(free, aim, centre):
    """Delay added to the reference so that the first pulse arrives at the
    aimed phase (inj_b pulses counted half a period on), less than a ring period."""
    shift = 0.5 if free.first_side == "b" else 0.0
    now = (ring_phase(free, free.first_ref + centre) + shift) % 1.0
    return ((aim - now) % 1.0) * free.period


def held_run(ctx, band, code, ratio_m, free, aim, centre, name, divider, pulses=PULSES, settle=True):
    """One run at the free run's vctrl, its first pulse aimed at a phase; its
    curve, its settled figures (None without settle) and its folder."""
    steer = 1 if fits.STEERING[ratio_m] == "alternate" else 0
    target = common.RATIOS[ratio_m] * common.F_REF
    delay = BASE_DELAY + fine_delay(free, aim, centre)
    body = common.from_state(ctx, name, injection.deck(band, free.vctrl, code, steer, pulses, ratio_m, divider, START,
                                                       delay, step=STEP),
                             injection.LEFT_OUT, injection.KICK, free.state)
    folder, _ = common.run_transient(ctx, name, body)
    found, _ = injection.curve(folder, code, steer, ctx.corner.vdd, 1 / target, start=START)
    if not settle:
        return found, None, folder
    try:
        run = lockfit.settle(lockfit.detuning(free.period, common.RATIOS[ratio_m]), found.arrival, found.correction)
    except lockfit.LockFitError as error:
        raise lockfit.LockFitError(f"{name}: {error}") from None
    return found, run, folder


def sweep(ctx, band, code, ratio_m, curve):
    """One injection run with the ring 2.3 % fast and the divider on: the
    curve that aims the held runs and stands in where they fail, and the
    path delays of t_align."""
    target = common.RATIOS[ratio_m] * common.F_REF
    steer = 1 if fits.STEERING[ratio_m] == "alternate" else 0
    vctrl = curve.inverse(target * (1 + injection.SLIP / common.RATIOS[ratio_m]))
    (found, _), folder = injection.run_code(ctx, band, vctrl, code, steer, ratio_m, 1 / target, SWEEP_PULSES,
                                            divider=True, name=f"sweep_pw{code}_m{ratio_m}", start=SWEEP_START)
    wave = measure.read_wrdata(folder / "wave.txt")
    time = wave["time"]
    vdd = ctx.corner.vdd
    edges = {}
    for sign in ("rise", "fall"):
        crossings = measure.differential_crossings(time, wave["v(xring.p3)"], wave["v(xring.n3)"], sign)
        edges[sign] = crossings[np.concatenate(([True], np.diff(crossings) > 0.5 / target))]
    ref = measure.crossings(time, wave["v(ref)"], 0.5 * vdd, "rise")
    ref2 = measure.crossings(time, wave["v(ref2)"], 0.5 * vdd, "rise")
    clocks = measure.crossings(time, wave["v(clk_div)"], 0.5 * vdd, "rise")
    fdiv = measure.crossings(time, wave["v(fdiv)"], 0.5 * vdd, "rise")
    ref2_delay = float(np.median(fits.delays(time, ref2, ref)))
    fdiv_delay = fits.fdiv_delay(edges["rise"], edges["fall"], clocks, fdiv, 1 / target)
    return found, vctrl, ref2_delay, fdiv_delay, folder


def held_runs(ctx, band, code, ratio_m, curve, null_guess, centre):
    """The three held runs of one ratio and code, and their fit."""
    target = common.RATIOS[ratio_m] * common.F_REF
    ratio = common.RATIOS[ratio_m]
    label = f"pw{code}_m{ratio_m}"
    centre_vctrl = curve.inverse(target)
    gain = curve.gain(centre_vctrl)

    # A run at zero detuning would settle on the flat part of the correction
    # about the null (design notes, note 1.9), so the three runs sit either
    # side of it, on the slopes that the lock and the pull-in use.
    outer = lockfit.detunings(SLOPE_PLAN)[2]
    planned = (-outer, outer, 2 * outer)

    # The staircase's ring reads up to about 0.3 % away from this deck's.
    # One free run at the lock frequency measures the offset for all three.
    free = free_run(ctx, band, code, ratio_m, centre_vctrl, f"free_{label}", False)
    centre_vctrl -= (1 / free.period - target) / gain

    def one(item):
        index, wanted = item
        # vctrl moves by the free run's own error until the ring runs within
        # DETUNING_TOLERANCE of the detuning wanted
        vctrl = centre_vctrl + wanted / ratio * target / gain
        name = f"{label}_{index}"
        for attempt in range(FREE_RUNS):
            free = free_run(ctx, band, code, ratio_m, vctrl, f"free_{name}" + (f"_{attempt}" if attempt else ""),
                            False)
            found = lockfit.detuning(free.period, ratio)
            if abs(found - wanted) <= DETUNING_TOLERANCE:
                break
            vctrl += (wanted - found) / ratio * target / gain
        else:
            raise common.BenchError(f"{name}: the free ring runs {found:+.4f} cycles a pulse from lock against "
                                    f"{wanted:+.4f} after {FREE_RUNS} free runs")
        curve_found, run, _ = held_run(ctx, band, code, ratio_m, free, lockfit.start_phase(null_guess, found),
                                       centre, f"held_{name}", False)
        return curve_found, run, free

    done = common.parallel(one, list(enumerate(planned)))
    return lockfit.fit([run for _, run, _ in done]), [found for found, _, _ in done], done[0][2]


def measure_ratio(ctx, band, code, ratio_m, curve, hold=True):
    """The sweep and the held runs of one ratio and code. curve is the
    band's tuning curve (model.Tuning), which sets vctrl for each run.
    Without hold the sweep's fit is taken, and no held run is made."""
    target = common.RATIOS[ratio_m] * common.F_REF
    label = f"pw{code}_m{ratio_m}"
    swept, swept_vctrl, ref2_delay, fdiv_delay, folder = sweep(ctx, band, code, ratio_m, curve)
    placeholder = Held(ratio_m, band, code, None, swept, np.zeros(5), 0.0, 0.0, swept_vctrl, swept.free_period,
                       swept.centre, swept.width, ref2_delay, fdiv_delay, 0.0, swept.side_errors, "", [], swept_vctrl,
                       folder)
    if not hold:
        return placeholder.swept("no held runs made")
    aim = placeholder.swept("").null
    try:
        fit, curves, free = held_runs(ctx, band, code, ratio_m, curve, aim, swept.centre)
    except common.BenchError as error:
        # The held fit is the one the benches want. Where its runs do not
        # settle the sweep stands in, and the bench says so in a figure.
        common.note(f"{label}: the held runs give no fit ({error}); the swept fit stands in")
        return placeholder.swept(str(error))

    # t_align from the settled null, which the model also takes as its zero
    # of phase; the fitted curve only bridges the flat part about it
    centre = float(np.median([found.centre for found in curves]))
    t_align = fits.alignment(ref2_delay, fdiv_delay, centre, fit.null, 1 / target)
    starts = [float(lockfit.wrap(found.arrival[0] - fit.null)) for found in curves]
    common.note(f"{label}: settled null {fit.null:.4f}, null of the fitted curve {fit.harmonic_null:.4f}, null of "
                f"the sweep {aim:.4f}, g'(0) {fit.slope:.4f}, slope of the fitted curve at its null "
                f"{fit.harmonic_slope:.4f}, across the settled phases {fit.lock_slope:.4f}")
    return Held(ratio_m, band, code, fit, swept, np.asarray(fit.coefficients(), dtype=float), fit.null, fit.slope,
                free.vctrl, free.period, centre, float(np.median([found.width for found in curves])), ref2_delay,
                fdiv_delay, t_align, swept.side_errors + sum(found.side_errors for found in curves), "", starts,
                swept_vctrl, folder)
