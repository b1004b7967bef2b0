# ----------------------------------------------------------------------------
# lockfit.py    injection correction fitted from locked pull-in runs
# ----------------------------------------------------------------------------
"""Each run holds vctrl at one detuning inside the lock range and starts a
quarter period off the null. Phases and corrections are in ring cycles, the
detuning in cycles gained a pulse interval by the free-running ring. Between
pulses the arrival phase moves as a[k+1] = a[k] + d + c[k], so a settled run
has c = -d, and the distance to the settled phase falls by 1 - g' a pulse."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import common

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

SETTLED_PULSES     = 5          # last pulses that must show the run settled
SETTLED_SPREAD     = 0.004      # cycles, 0.85 ps at tt, largest distance of those from their mean
SETTLED_DRIFT      = 0.004      # cycles, trend across those; a tail still creeping is extrapolated
SETTLED_AGREEMENT  = 0.0025     # cycles, the free run's two windows agree to 3e-4, 0.0024 a pulse at ratio 8
STEP_LARGEST       = 0.25       # cycles a pulse, beyond which successive pulses cannot be unwrapped
TAIL_TOP           = 0.03       # cycles, near enough that the decay ratio holds within a few %
TAIL_RATIOS        = (0.1, 0.995)   # decay ratios a pulse searched for the tail, g' of 0.005 to 0.9
TAIL_GRID          = 140        # ratios tried before the golden-section search
EXTRAPOLATION_MOST = 0.008      # cycles, largest move of the settled phase by its tail
DECAY_TOP          = 0.25       # cycles, a quarter period, above which the pull-in is far from its line
FLOOR_SPREADS      = 4          # decay floor in rms settled spreads, clear of the measurement noise
FLOOR_LEAST        = 1e-5       # cycles, floor of a run without noise, far below any run's resolution
DECAY_PULSES       = 3          # least pulses for the log-linear decay fit, a fast pull-in gives few
FIT_PULSES         = 60         # least pulses in all for the harmonic fit
FIT_RUNS           = 3          # least distinct detunings
DISTINCT           = 1e-4       # cycles a pulse, 62.5 kHz of ring frequency, closer counts as one
ARC_POINTS         = 721        # grid over the arc that the pulses covered
DETUNING_SHARE     = 0.4        # of the half lock range, for the outer detunings
START_OFFSET       = 0.25       # cycles from the null, for the first pulse

HARMONICS = 5


class LockFitError(common.BenchError):
    """Runs that cannot give a trustworthy locked-state fit."""


# ----------------------------------------------------------------------------
# Checks and helpers
# ----------------------------------------------------------------------------

def wrap(phase):
    """Phase in cycles wrapped to [-0.5, 0.5)."""
    return (np.asarray(phase, dtype=float) + 0.5) % 1.0 - 0.5


def _scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LockFitError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise LockFitError(f"{name}: {value} is not finite")
    return value


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise LockFitError(f"{name}: {values.ndim}-dimensional, a list of pulses expected")
    if not np.all(np.isfinite(values)):
        raise LockFitError(f"{name}: NaN or infinite value at pulse {int(np.flatnonzero(~np.isfinite(values))[0])}")
    return values


def basis(phase):
    angle = 2 * np.pi * np.asarray(phase, dtype=float)
    return np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle), np.cos(2 * angle), np.sin(2 * angle)])


def harmonic(coefficients, phase):
    return basis(np.atleast_1d(phase)) @ np.asarray(coefficients, dtype=float)


def harmonic_slope(coefficients, phase):
    """dc/da of the harmonic correction, per cycle."""
    c = np.asarray(coefficients, dtype=float)
    angle = 2 * np.pi * np.atleast_1d(np.asarray(phase, dtype=float))
    return 2 * np.pi * (-c[1] * np.sin(angle) + c[2] * np.cos(angle)
                        - 2 * c[3] * np.sin(2 * angle) + 2 * c[4] * np.cos(2 * angle))


def detuning(free_period, ratio, f_ref=common.F_REF):
    """Cycles that the free-running ring gains on the locked phase a pulse interval."""
    free_period = _scalar(free_period, "free period")
    ratio = _scalar(ratio, "ratio")
    if not free_period > 0 or not ratio > 0:
        raise LockFitError(f"free period {free_period} s and ratio {ratio} must be positive")
    return 1 / (f_ref * free_period) - ratio


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

@dataclass
class Run:
    detuning: float
    arrival: np.ndarray
    correction: np.ndarray
    settled: float              # settled arrival phase, cycles
    spread: float               # largest distance of the last pulses from their mean
    rho: float                  # decay ratio of the distance to the settled phase
    settled_correction: float   # mean correction of the last pulses
    decay_pulses: int

    @property
    def slope(self):
        """g' at the settled phase."""
        return 1 - self.rho


def decay(distance, floor):
    """Decay ratio a pulse, from a log-linear fit over the pull-in between floor and DECAY_TOP."""
    size = np.abs(distance)
    inside = np.flatnonzero(size <= DECAY_TOP)
    if inside.size == 0:
        raise LockFitError(f"no pulse within {DECAY_TOP} of the settled phase")
    first = int(inside[0])
    below = np.flatnonzero(size[first:] < floor)
    last = first + int(below[0]) if below.size else size.size
    used = np.arange(first, last)
    if used.size < DECAY_PULSES:
        raise LockFitError(f"{used.size} pulses of the pull-in lie between {floor:.2g} and {DECAY_TOP} cycles "
                           f"from the settled phase, at least {DECAY_PULSES} needed")
    if np.any(size[used] > DECAY_TOP):
        raise LockFitError(f"the pull-in leaves {DECAY_TOP} of the settled phase again")
    if np.any(np.sign(distance[used]) != np.sign(distance[first])):
        raise LockFitError("the pull-in overshoots the settled phase, so g' exceeds 1 or the run is garbled")
    rate, _ = np.polyfit(used, np.log(size[used]), 1)
    rho = math.exp(rate)
    if not rho < 1:
        raise LockFitError(f"the distance to the settled phase grows by {rho:.4f} a pulse")
    return rho, used


def tail_limit(offset):
    """Limit of offset[k] = limit + size * ratio ** k, least squares over the ratio's range."""
    pulses = np.arange(offset.size)

    def residual(ratio):
        terms = np.column_stack([np.ones(offset.size), ratio ** pulses])
        found, *_ = np.linalg.lstsq(terms, offset, rcond=None)
        return float(np.sum((terms @ found - offset) ** 2)), float(found[0])

    grid = np.linspace(*TAIL_RATIOS, TAIL_GRID)
    errors = [residual(ratio)[0] for ratio in grid]
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        raise LockFitError(f"the tail decays by {grid[best]:.3f} a pulse, at the end of the range {TAIL_RATIOS}")
    low, high = grid[best - 1], grid[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first, second = high - golden * (high - low), low + golden * (high - low)
        if residual(first)[0] < residual(second)[0]:
            high = second
        else:
            low = first
    limit = residual(0.5 * (low + high))[1]
    if abs(limit) > EXTRAPOLATION_MOST:
        raise LockFitError(f"the tail's limit lies {limit:+.4f} cycles from the last pulses, "
                           f"beyond {EXTRAPOLATION_MOST}; the run ends too early")
    return limit


def settle(detuning, arrival, correction):
    """Settled phase, decay ratio and settled correction of one run, pulses in time order."""
    detuning = _scalar(detuning, "detuning")
    arrival = _finite(arrival, "arrival")
    correction = _finite(correction, "correction")
    if arrival.shape != correction.shape:
        raise LockFitError(f"{arrival.size} arrival phases for {correction.size} corrections")
    if arrival.size < SETTLED_PULSES + DECAY_PULSES:
        raise LockFitError(f"{arrival.size} pulses, at least {SETTLED_PULSES + DECAY_PULSES} needed")
    if np.any((arrival < 0) | (arrival >= 1)):
        raise LockFitError("arrival phases outside 0 to 1")

    # Unwrapped phase
    steps = wrap(np.diff(arrival))
    if np.any(np.abs(steps) > STEP_LARGEST):
        index = int(np.flatnonzero(np.abs(steps) > STEP_LARGEST)[0])
        raise LockFitError(f"the phase moves {steps[index]:+.3f} cycles after pulse {index}, too far to follow")
    phase = arrival[0] + np.concatenate(([0.0], np.cumsum(steps)))

    # Settled pulses
    last = phase[-SETTLED_PULSES:]
    centre = float(np.mean(last))
    spread = float(np.max(np.abs(last - centre)))
    if spread > SETTLED_SPREAD:
        raise LockFitError(f"not settled: the last {SETTLED_PULSES} arrival phases spread {spread:.4f} cycles, "
                           f"limit {SETTLED_SPREAD}")
    drift = np.polyfit(np.arange(SETTLED_PULSES), last, 1)[0] * (SETTLED_PULSES - 1)
    if abs(drift) > SETTLED_DRIFT:
        raise LockFitError(f"not settled: the last {SETTLED_PULSES} arrival phases drift {drift:+.4f} cycles, "
                           f"limit {SETTLED_DRIFT}")
    if np.any(np.abs(phase - centre) >= 0.5):
        raise LockFitError("the run slips a cycle before it settles")
    floor = max(FLOOR_SPREADS * float(np.sqrt(np.mean((last - centre) ** 2))), FLOOR_LEAST)

    # Settled phase
    # The mean of the last pulses still holds the rest of the pull-in, which
    # at a weak lock is several times their spread. The settled phase is taken
    # instead as the limit of a geometric tail fitted to the pulses near it.
    tail = np.flatnonzero(np.abs(phase - centre) < TAIL_TOP)
    tail = np.arange(tail[0], phase.size)
    settled = centre + tail_limit(phase[tail] - centre)
    rho, used = decay(phase - settled, floor)

    settled_correction = float(np.mean(correction[-SETTLED_PULSES:]))
    if abs(settled_correction + detuning) > SETTLED_AGREEMENT:
        raise LockFitError(f"settled correction {settled_correction:+.5f} cycles against detuning "
                           f"{detuning:+.5f}: they should cancel within {SETTLED_AGREEMENT}")
    return Run(detuning, arrival, correction, settled % 1.0, spread, rho, settled_correction, int(used.size))


def settle_curve(curve, ratio, f_ref=common.F_REF):
    """settle() on an injection Curve, with its detuning from the period before its first pulse."""
    if curve.free_period is None:
        raise LockFitError(f"code {curve.code}: no free-running period recorded")
    return settle(detuning(curve.free_period, ratio, f_ref), curve.arrival, curve.correction)


# ----------------------------------------------------------------------------
# Fit over the runs
# ----------------------------------------------------------------------------

@dataclass
class LockFit:
    null: float                 # settled phase at zero detuning, cycles
    lock_slope: float           # d(detuning)/d(settled phase) at the null, g' there
    slope: float                # g'(0) from the decay ratios at the null
    harmonics: np.ndarray       # c0 to c4 of 1, cos, sin, cos 2, sin 2
    harmonic_null: float        # falling zero of the whole harmonic correction
    harmonic_slope: float       # g' of the harmonic correction at its null
    arc: tuple                  # arrival phases covered, cycles from the null
    lock_range: tuple           # detunings that the harmonic correction can hold on the arc
    runs: list = field(default_factory=list)

    def coefficients(self):
        """The five coefficients in the order that the model's Correction takes."""
        return tuple(float(value) for value in self.harmonics)

    @property
    def corner(self):
        """Injection corner frequency from g'(0), Hz."""
        return -math.log(1 - self.slope) * common.F_REF / (2 * math.pi)


def falling_zero(coefficients, low, high):
    """Steepest falling zero of the harmonic correction between phases low and high."""
    grid = np.linspace(low, high, ARC_POINTS)
    value = harmonic(coefficients, grid)
    falling = np.flatnonzero((value[:-1] > 0) & (value[1:] <= 0))
    if falling.size == 0:
        raise LockFitError(f"the fitted correction has no falling zero between {low:.3f} and {high:.3f}")
    index = int(falling[np.argmax(value[falling] - value[falling + 1])])
    a, b = grid[index], grid[index + 1]
    for _ in range(50):
        middle = 0.5 * (a + b)
        if harmonic(coefficients, middle)[0] > 0:
            a = middle
        else:
            b = middle
    return 0.5 * (a + b)


def fit(runs):
    """Null, g'(0) and the harmonic correction from three or more settled runs."""
    runs = list(runs)
    if not all(isinstance(run, Run) for run in runs):
        raise LockFitError("every run must come from settle()")
    runs.sort(key=lambda run: (run.detuning, run.settled))
    detunings = np.array([run.detuning for run in runs])
    settled = np.array([run.settled for run in runs])
    slopes = np.array([run.slope for run in runs])
    for name, values in (("detuning", detunings), ("settled phase", settled), ("decay slope", slopes)):
        _finite(values, name)
    distinct = 1 + int(np.count_nonzero(np.diff(detunings) > DISTINCT))
    if distinct < FIT_RUNS:
        raise LockFitError(f"{distinct} distinct detunings, at least {FIT_RUNS} needed")

    # Null from the settled phases
    # A parabola rather than a line, since a second harmonic bends the
    # detuning against the settled phase, and a line through three runs then
    # misses the null by 0.002 of a period at g' = 0.075.
    reference = settled[int(np.argmin(np.abs(detunings)))]
    offsets = wrap(settled - reference)
    lock = np.polyfit(offsets, detunings, 2)
    roots = np.roots(lock) if lock[0] else np.array([-lock[2] / lock[1]])
    roots = roots[np.isreal(roots)].real
    rising = [root for root in roots if np.polyval(np.polyder(lock), root) > 0
              and offsets.min() <= root <= offsets.max()]
    if not rising:
        raise LockFitError(f"no settled phase between {offsets.min():+.4f} and {offsets.max():+.4f} cycles from "
                           "the run nearest zero detuning holds zero detuning with a stable lock")
    null_offset = float(min(rising, key=abs))
    lock_slope = float(np.polyval(np.polyder(lock), null_offset))
    null = float((reference + null_offset) % 1.0)

    # g'(0) between the runs
    slope = float(np.polyval(np.polyfit(offsets, slopes, 2), null_offset))
    if not 0 < slope < 1:
        raise LockFitError(f"g'(0) of {slope:.4f} outside 0 to 1")

    # Harmonic correction over every pulse
    arrival = _finite(np.concatenate([run.arrival for run in runs]), "arrival")
    correction = _finite(np.concatenate([run.correction for run in runs]), "correction")
    if arrival.size < FIT_PULSES:
        raise LockFitError(f"{arrival.size} pulses in all, at least {FIT_PULSES} needed")
    harmonics, _, rank, _ = np.linalg.lstsq(basis(arrival), correction, rcond=None)
    if rank < HARMONICS:
        raise LockFitError(f"the pulses determine only {rank} of the {HARMONICS} coefficients")
    _finite(harmonics, "harmonic coefficients")

    # Null, slope and lock range of the harmonic correction on the arc it was fitted over
    spread = wrap(arrival - null)
    arc = (float(spread.min()), float(spread.max()))
    zero = falling_zero(harmonics, null + arc[0], null + arc[1])
    harmonic_null = float(zero % 1.0)
    harmonic_g = float(-harmonic_slope(harmonics, zero)[0])
    held = harmonic(harmonics, null + np.linspace(arc[0], arc[1], ARC_POINTS))
    lock_range = (float(-held.max()), float(-held.min()))
    for run in runs:
        if not lock_range[0] < run.detuning < lock_range[1]:
            raise LockFitError(f"detuning {run.detuning:+.5f} outside the lock range {lock_range[0]:+.5f} to "
                               f"{lock_range[1]:+.5f} that the fitted correction holds")

    found = LockFit(null, lock_slope, slope, harmonics, harmonic_null, harmonic_g, arc, lock_range, runs)
    _finite([null, lock_slope, slope, harmonic_null, harmonic_g, *arc, *lock_range], "fitted figures")
    return found


# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------

def detunings(slope, share=DETUNING_SHARE):
    """Three detunings, cycles a pulse: zero and share of the half lock range
    either side, which a sinusoidal correction of slope g'(0) puts at g'(0) / 2 pi."""
    slope = _scalar(slope, "slope")
    share = _scalar(share, "share")
    if not 0 < slope < 1 or not 0 < share < 1:
        raise LockFitError(f"slope {slope} and share {share} must lie between 0 and 1")
    outer = share * slope / (2 * math.pi)
    return (-outer, 0.0, outer)


def start_phase(null, detuning):
    """Arrival phase for the first pulse, a quarter period from the null on
    the side where the detuning settles the phase: after the null for a ring
    that gains, before it otherwise. The ring's correction is flat for about
    a tenth of a period about the null, where a pulse lands on an output that
    is already low, so a pull-in that crossed the null would spend most of
    its pulses there."""
    null = _scalar(null, "null")
    detuning = _scalar(detuning, "detuning")
    side = 1 if detuning > 0 else -1
    return float((null + side * START_OFFSET) % 1.0)
