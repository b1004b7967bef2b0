# ----------------------------------------------------------------------------
# test_lockfit.py    locked-state fit of the injection correction
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from gumlock.bench import common, lockfit
from gumlock.bench.injection import Curve
from gumlock.bench.lockfit import LockFitError
from gumlock.model.parameters import Correction

NULL            = 0.55
SLOPE           = 0.2
SECOND          = 0.1          # second harmonic against the first, by slope
MEAN            = 0.003        # cycles, mean correction of the test curve
NOISE           = 3e-4         # cycles rms on each arrival phase and correction
PULSES          = 40           # a run, enough to settle at g' = 0.2

NULL_TOLERANCE  = 0.005
SLOPE_TOLERANCE = 0.05
CURVE_TOLERANCE = 5e-4         # cycles, 1.3 % of the test curve's peak


def known_curve(slope=SLOPE, null=NULL):
    """A correction whose whole value falls through zero at null with g'(0) = slope."""
    second = SECOND * slope / (2 * math.pi)
    first = (slope + 4 * math.pi * second) / (2 * math.pi)

    def correction(phase):
        offset = 2 * math.pi * (np.asarray(phase, dtype=float) - null)
        return -first * np.sin(offset) + second * np.sin(2 * offset) + MEAN * (1 - np.cos(offset))

    return correction


def pulse_train(correction, detuning, start, pulses=PULSES, noise=0.0, seed=1):
    """Arrival phases and corrections of a run, stepped pulse by pulse, then measured with noise."""
    arrival = [start]
    for _ in range(pulses - 1):
        arrival.append((arrival[-1] + detuning + correction(arrival[-1])) % 1.0)
    arrival = np.array(arrival)
    steps = correction(arrival)
    rng = np.random.default_rng(seed)
    return (arrival + noise * rng.standard_normal(pulses)) % 1.0, steps + noise * rng.standard_normal(pulses)


def settled_runs(slope=SLOPE, noise=0.0, pulses=PULSES, detunings=None):
    correction = known_curve(slope)
    runs = []
    for seed, detuning in enumerate(detunings or lockfit.detunings(slope), start=1):
        arrival, steps = pulse_train(correction, detuning, lockfit.start_phase(NULL, detuning), pulses, noise, seed)
        runs.append(lockfit.settle(detuning, arrival, steps))
    return runs


def fixed_point(correction, detuning, start):
    arrival, _ = pulse_train(correction, detuning, start, pulses=3000)
    return arrival[-1]


# ----------------------------------------------------------------------------
# Known curve
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("noise", [0.0, NOISE])
def test_null_slope_and_curve_read_back(noise):
    found = lockfit.fit(settled_runs(noise=noise))
    assert abs(lockfit.wrap(found.null - NULL)) < NULL_TOLERANCE
    assert found.slope == pytest.approx(SLOPE, rel=SLOPE_TOLERANCE)
    assert abs(lockfit.wrap(found.harmonic_null - NULL)) < NULL_TOLERANCE
    assert found.harmonic_slope == pytest.approx(SLOPE, rel=SLOPE_TOLERANCE)
    assert found.lock_slope == pytest.approx(SLOPE, rel=2 * SLOPE_TOLERANCE)

    # the pull-in starts a quarter period either side, so the fit covers that arc
    assert found.arc[0] < -0.24 and found.arc[1] > 0.24
    grid = NULL + np.linspace(found.arc[0], found.arc[1], 201)
    error = lockfit.harmonic(found.harmonics, grid) - known_curve()(grid)
    assert np.max(np.abs(error)) < CURVE_TOLERANCE


@pytest.mark.parametrize("slope", [0.1, 0.2])
def test_slope_follows_the_curve(slope):
    found = lockfit.fit(settled_runs(slope=slope, noise=NOISE, pulses=70))
    assert found.slope == pytest.approx(slope, rel=SLOPE_TOLERANCE)
    assert abs(lockfit.wrap(found.null - NULL)) < NULL_TOLERANCE


def test_corner_frequency():
    found = lockfit.fit(settled_runs())
    assert found.corner == pytest.approx(-math.log(1 - found.slope) * 625e6 / (2 * math.pi))
    assert found.corner == pytest.approx(22.2e6, rel=SLOPE_TOLERANCE)


def test_coefficients_suit_the_model():
    found = lockfit.fit(settled_runs(noise=NOISE))
    correction = Correction(found.coefficients())
    assert len(found.coefficients()) == 5
    assert abs(correction(found.null)) < 1e-3
    assert correction.slope == pytest.approx(SLOPE, rel=2 * SLOPE_TOLERANCE)
    assert found.coefficients()[0] == pytest.approx(MEAN, abs=1e-3)


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_run_settles_on_either_side_of_the_null(sign):
    correction = known_curve()
    detuning = sign * lockfit.detunings(SLOPE)[2]
    start = lockfit.start_phase(NULL, detuning)
    arrival, steps = pulse_train(correction, detuning, start, noise=NOISE)
    run = lockfit.settle(detuning, arrival, steps)

    # a faster ring settles after the null, where the correction holds it back
    expected = fixed_point(correction, detuning, start)
    assert np.sign(lockfit.wrap(run.settled - NULL)) == sign
    assert abs(lockfit.wrap(run.settled - expected)) < 1e-3
    assert run.settled_correction == pytest.approx(-detuning, abs=lockfit.SETTLED_AGREEMENT)
    slope = -(correction(expected + 1e-6) - correction(expected - 1e-6)) / 2e-6
    assert run.slope == pytest.approx(slope, rel=SLOPE_TOLERANCE)


@pytest.mark.parametrize("share", [-0.4, 0.0, 0.4])
def test_weak_lock_settles_beyond_its_last_pulses(share):
    # at g' = 0.075 the mean of the last pulses still lies up to 0.005 short
    slope = 0.075
    correction = known_curve(slope)
    detuning = share * slope / (2 * math.pi)
    start = lockfit.start_phase(NULL, detuning)
    arrival, steps = pulse_train(correction, detuning, start, pulses=80, noise=NOISE, seed=2)
    run = lockfit.settle(detuning, arrival, steps)
    assert abs(lockfit.wrap(run.settled - fixed_point(correction, detuning, start))) < 1e-3


def test_weak_lock_fit():
    found = lockfit.fit(settled_runs(slope=0.075, noise=NOISE, pulses=60))
    assert abs(lockfit.wrap(found.null - NULL)) < NULL_TOLERANCE
    assert found.slope == pytest.approx(0.075, rel=SLOPE_TOLERANCE)


def test_tail_limit_known_answer():
    pulses = np.arange(30)
    assert lockfit.tail_limit(0.002 + 0.01 * 0.9 ** pulses) == pytest.approx(0.002, abs=1e-6)
    assert lockfit.tail_limit(-0.001 - 0.02 * 0.7 ** pulses) == pytest.approx(-0.001, abs=1e-6)
    with pytest.raises(LockFitError):
        lockfit.tail_limit(0.05 + 0.02 * 0.9 ** pulses)


def test_start_phase_either_side_of_the_null():
    assert lockfit.start_phase(0.55, 0.01) == pytest.approx(0.80)
    assert lockfit.start_phase(0.55, -0.01) == pytest.approx(0.30)
    assert lockfit.start_phase(0.55, 0.0) == pytest.approx(0.30)
    assert lockfit.start_phase(0.10, -0.01) == pytest.approx(0.85)
    assert lockfit.start_phase(0.90, 0.01) == pytest.approx(0.15)


def test_detunings_from_a_first_slope():
    low, middle, high = lockfit.detunings(0.2)
    assert high == pytest.approx(0.4 * 0.2 / (2 * math.pi))
    assert low == pytest.approx(-high)
    assert middle == 0.0
    assert lockfit.detunings(0.1)[2] == pytest.approx(high / 2)
    with pytest.raises(LockFitError):
        lockfit.detunings(0.0)
    with pytest.raises(LockFitError):
        lockfit.detunings(float("nan"))


def test_detuning_positive_for_a_fast_ring():
    lock_period = 1 / (7.5 * common.F_REF)
    assert lockfit.detuning(lock_period, 7.5) == pytest.approx(0.0, abs=1e-12)
    assert lockfit.detuning(lock_period / 1.01, 7.5) == pytest.approx(0.075)
    assert lockfit.detuning(lock_period * 1.01, 7.5) == pytest.approx(7.5 / 1.01 - 7.5)
    with pytest.raises(LockFitError):
        lockfit.detuning(0.0, 7.5)


def test_settle_curve_takes_the_period_before_the_first_pulse():
    detuning = lockfit.detunings(SLOPE)[2]
    arrival, steps = pulse_train(known_curve(), detuning, lockfit.start_phase(NULL, detuning))
    curve = Curve(2, 1, arrival, steps, ["a", "b"] * (PULSES // 2), 20e-12, 40e-12, 0)
    with pytest.raises(LockFitError):
        lockfit.settle_curve(curve, 7.5)
    curve.free_period = 1 / ((7.5 + detuning) * common.F_REF)
    run = lockfit.settle_curve(curve, 7.5)
    assert run.detuning == pytest.approx(detuning)
    assert run.settled == lockfit.settle(detuning, arrival, steps).settled


# ----------------------------------------------------------------------------
# Order of the inputs
# ----------------------------------------------------------------------------

def test_runs_in_any_order_give_one_fit():
    runs = settled_runs(noise=NOISE)
    forward = lockfit.fit(runs)
    for order in (runs[::-1], [runs[1], runs[2], runs[0]]):
        found = lockfit.fit(order)
        assert found.null == pytest.approx(forward.null, abs=1e-12)
        assert found.slope == pytest.approx(forward.slope, abs=1e-12)
        assert found.harmonics == pytest.approx(forward.harmonics, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_falling_zero_takes_the_steepest(sign):
    # zeros at 0 and 0.5; the first harmonic makes one of them steeper
    coefficients = [0.0, 0.0, -sign * 0.3, 0.0, -1.0]
    zero = lockfit.falling_zero(coefficients, -0.2, 0.7)
    assert zero == pytest.approx(0.0 if sign > 0 else 0.5, abs=1e-9)
    with pytest.raises(LockFitError):
        lockfit.falling_zero([1.0, 0.0, 0.0, 0.0, 0.0], 0.0, 1.0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_too_few_pulses_in_all():
    # a strong lock settles within 16 pulses
    runs = [run for count, detuning in zip((16, 17, 17), lockfit.detunings(0.4))
            for run in settled_runs(slope=0.4, noise=NOISE, pulses=count, detunings=[detuning])]
    assert sum(run.arrival.size for run in runs) == 50
    with pytest.raises(LockFitError, match="50 pulses in all"):
        lockfit.fit(runs)
    lockfit.fit(settled_runs(slope=0.4, noise=NOISE, pulses=20))


def test_run_beyond_the_lock_range_raises():
    detuning = 1.5 * SLOPE / (2 * math.pi)
    arrival, steps = pulse_train(known_curve(), detuning, lockfit.start_phase(NULL, detuning), pulses=80)
    with pytest.raises(LockFitError, match="not settled"):
        lockfit.settle(detuning, arrival, steps)


def test_run_that_slips_a_cycle_raises():
    # started just short of the unstable point on the far side, the phase
    # goes round once before it settles
    detuning = lockfit.detunings(SLOPE)[2]
    arrival, steps = pulse_train(known_curve(), detuning, (NULL + 0.45) % 1.0, pulses=80)
    with pytest.raises(LockFitError, match="slips a cycle"):
        lockfit.settle(detuning, arrival, steps)


def test_run_that_has_not_settled_raises():
    detuning = lockfit.detunings(SLOPE)[0]
    arrival, steps = pulse_train(known_curve(), detuning, lockfit.start_phase(NULL, detuning), pulses=18)
    with pytest.raises(LockFitError, match="not settled"):
        lockfit.settle(detuning, arrival, steps)


@pytest.mark.parametrize("which", ["arrival", "correction", "detuning"])
def test_nan_raises(which):
    detuning = lockfit.detunings(SLOPE)[2]
    arrival, steps = pulse_train(known_curve(), detuning, lockfit.start_phase(NULL, detuning))
    if which == "arrival":
        arrival[7] = np.nan
    elif which == "correction":
        steps[-2] = np.inf
    else:
        detuning = float("nan")
    with pytest.raises(LockFitError):
        lockfit.settle(detuning, arrival, steps)


@pytest.mark.parametrize("name", ["rho", "settled", "detuning", "arrival"])
def test_nan_in_a_fitted_run_raises(name):
    runs = settled_runs()
    value = runs[1].arrival.copy() if name == "arrival" else float("nan")
    if name == "arrival":
        value[3] = np.nan
    runs[1] = dataclasses.replace(runs[1], **{name: value})
    with pytest.raises(LockFitError, match="NaN or infinite"):
        lockfit.fit(runs)


def test_garbled_runs_raise():
    detuning = lockfit.detunings(SLOPE)[2]
    arrival, steps = pulse_train(known_curve(), detuning, lockfit.start_phase(NULL, detuning))
    with pytest.raises(LockFitError):
        lockfit.settle(detuning, arrival[:-1], steps)
    with pytest.raises(LockFitError):
        lockfit.settle(detuning, arrival[:8], steps[:8])
    with pytest.raises(LockFitError):
        lockfit.settle(detuning, arrival + 1.0, steps)
    jumped = arrival.copy()
    jumped[5] = (jumped[5] + 0.4) % 1.0
    with pytest.raises(LockFitError, match="too far to follow"):
        lockfit.settle(detuning, jumped, steps)
    with pytest.raises(LockFitError):
        lockfit.fit([(detuning, arrival, steps)] * 3)


def test_fewer_than_three_detunings_raise():
    runs = settled_runs()
    with pytest.raises(LockFitError, match="2 distinct detunings"):
        lockfit.fit(runs[:2])
    with pytest.raises(LockFitError, match="2 distinct detunings"):
        lockfit.fit([runs[0], runs[2], runs[2]])


def test_detunings_all_one_side_of_the_null_raise():
    peak = SLOPE / (2 * math.pi)
    runs = settled_runs(detunings=[0.1 * peak, 0.25 * peak, 0.4 * peak])
    with pytest.raises(LockFitError, match="holds zero detuning"):
        lockfit.fit(runs)


def test_detuning_outside_the_fitted_lock_range_raises():
    runs = settled_runs()
    runs.append(dataclasses.replace(runs[2], detuning=0.05))
    with pytest.raises(LockFitError, match="outside the lock range"):
        lockfit.fit(runs)


def test_settled_correction_against_the_detuning():
    detuning = lockfit.detunings(SLOPE)[2]
    arrival, steps = pulse_train(known_curve(), detuning, lockfit.start_phase(NULL, detuning), noise=NOISE)
    lockfit.settle(detuning, arrival, steps)
    with pytest.raises(LockFitError, match="should cancel"):
        lockfit.settle(detuning + 0.003, arrival, steps)
    with pytest.raises(LockFitError, match="should cancel"):
        lockfit.settle(detuning - 0.003, arrival, steps)


def test_swapped_sign_of_the_correction_raises():
    detuning = lockfit.detunings(SLOPE)[2]
    arrival, steps = pulse_train(known_curve(), detuning, lockfit.start_phase(NULL, detuning))
    with pytest.raises(LockFitError, match="should cancel"):
        lockfit.settle(detuning, arrival, -steps)
