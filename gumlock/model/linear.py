# ----------------------------------------------------------------------------
# linear.py    equilibrium and the loop linearised over ref2 periods
# ----------------------------------------------------------------------------
"""The equilibrium is the two-instant cycle of the step model: the PFD's
charge and the leakage cancel over a ref2 period, which sets theta at the
even instant, and the detuning cancels the corrections of the two instants,
which sets vctrl. Linearised about it and lifted to the ref2 period, the
state [psi, v1, v2] (psi the output phase, theta plus r times the reference
phase) obeys x[j+1] = A x[j] + sum of B_channel u_channel[j]."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .loop import Loop, run
from .network import Filter
from .parameters import ModelError, _number


# ----------------------------------------------------------------------------
# Equilibrium
# ----------------------------------------------------------------------------

@dataclass
class Equilibrium:
    theta: tuple            # ring cycles at the even and the odd instant
    vctrl: tuple            # V at the even and the odd instant
    v1: tuple
    error: float            # s, PFD error at the comparison
    pump: float             # A, pump current that the error's sign selects
    flowing: float          # s, up and down current time per comparison


def pfd_error(i_up, i_dn, pfd_reset, leakage, f_ref):
    """Static PFD error (s, ref2 less fdiv) at which the pump's charge cancels
    the leakage over one ref2 period, the up and down mismatch over the reset
    pulse included."""
    i_up, i_dn, f_ref = (_number(value, name, positive=True)
                         for value, name in ((i_up, "i_up"), (i_dn, "i_dn"), (f_ref, "f_ref")))
    pfd_reset = _number(pfd_reset, "pfd_reset", nonnegative=True)
    leakage = _number(leakage, "leakage")
    offset = (i_up - i_dn) * pfd_reset + 2 / f_ref * leakage
    if offset > 0:
        return offset / i_dn
    if offset < 0:
        return offset / i_up
    return 0.0


def _pump(fit, error):
    """Pump current that sets the charge's slope against the PFD error."""
    if error > 0:
        return fit.i_dn
    if error < 0:
        return fit.i_up
    return 0.5 * (fit.i_up + fit.i_dn)


def _corrections(fit, half_rate):
    """g at the even and the odd instant, as functions of theta."""
    def g(side):
        correction = fit.corrections[side]
        null = correction.null
        return (lambda theta: -correction(null + theta),
                lambda theta: -correction.derivative(null + theta))

    def none(theta):
        return 0.0

    even = g("a")
    odd = (none, none) if half_rate else g(fit.sides()[-1])
    return even, odd


def solve(fit, half_rate=False):
    """The equilibrium cycle; half_rate injects at even instants only, on side a."""
    fit.validate()
    interval = 1 / fit.f_ref
    tuning = fit.tunings[fit.band]
    network = Filter(fit.r1, fit.c1, fit.c2, interval)

    error = pfd_error(fit.i_up, fit.i_dn, fit.pfd_reset, fit.leakage, fit.f_ref)
    theta0 = (error - fit.t_align) * fit.f_o
    charge = -2 * interval * fit.leakage

    # Filter ripple about the common level
    phi, gamma = network.phi, network.gamma * fit.leakage
    kick = np.array([0.0, charge / fit.c2])
    ripple, *_ = np.linalg.lstsq(np.eye(2) - phi @ phi, phi @ phi @ kick + (phi + np.eye(2)) @ gamma, rcond=None)
    ripple_odd = phi @ (ripple + kick) + gamma

    (g_even, _), (g_odd, _) = _corrections(fit, half_rate)

    # theta at the odd instant follows from vctrl; the odd step closes the cycle
    def odd_theta(level):
        return theta0 + (tuning(level + ripple[1]) - fit.f_o) * interval - g_even(theta0)

    def residual(level):
        theta1 = odd_theta(level)
        return theta1 + (tuning(level + ripple_odd[1]) - fit.f_o) * interval - g_odd(theta1) - theta0

    guess = tuning.inverse(fit.f_o + (g_even(theta0) + g_odd(theta0)) / (2 * interval))
    reach = 0.02 * fit.vdd
    low, high = guess - reach, guess + reach
    if not residual(low) * residual(high) < 0:
        raise ModelError(f"equilibrium: not found near {guess:.4f} V in band {fit.band} "
                         f"at t_align {fit.t_align * 1e12:.2f} ps")
    level = brentq(residual, low, high, xtol=1e-15, rtol=1e-15, maxiter=200)
    theta1 = odd_theta(level)
    vctrl = (level + float(ripple[1]), level + float(ripple_odd[1]))
    if not all(0 < value < fit.vdd for value in vctrl):
        raise ModelError(f"equilibrium: vctrl {vctrl[0]:.4f} V outside 0 to vdd in band {fit.band}")
    flowing = 2 * fit.pfd_reset + abs(error)
    return Equilibrium((theta0, theta1), vctrl, (level + float(ripple[0]), level + float(ripple_odd[0])),
                       error, _pump(fit, error), flowing)


def equilibrium(fit):
    """(theta, vctrl) of the locked loop at the comparison instants; raises when it is not stable."""
    state = solve(fit)
    linearise(fit, state)
    return state.theta[0], state.vctrl[0]


# ----------------------------------------------------------------------------
# Linearised loop
# ----------------------------------------------------------------------------

@dataclass
class Linear:
    a: np.ndarray           # lifted state map over one ref2 period
    c: np.ndarray           # output psi, ring cycles
    b: dict                 # channel -> 3 x 2, inputs of the even and the odd instant
    even: np.ndarray        # state map of the even instant (comparison)
    odd: np.ndarray
    state: Equilibrium
    slopes: tuple           # g' at the even and the odd instant, per pulse
    gains: tuple            # Hz/V at the even and the odd instant
    interval: float         # s, one injection instant
    network: Filter


def linearise(fit, state=None, half_rate=False, slope_scale=1.0):
    """The loop about its equilibrium, lifted to the ref2 period; raises when it is not stable.

    slope_scale multiplies the correction's slope at both instants, for a
    loop whose measured slope is below the fitted curve's."""
    slope_scale = _number(slope_scale, "slope_scale", nonnegative=True)
    if slope_scale > 1:
        raise ModelError(f"slope_scale: {slope_scale:.4g} above 1")
    state = solve(fit, half_rate) if state is None else state
    interval = 1 / fit.f_ref
    tuning = fit.tunings[fit.band]
    network = Filter(fit.r1, fit.c1, fit.c2, interval, fit.temperature)
    phi = network.phi
    r = fit.ratio

    (_, slope_even), (_, slope_odd) = _corrections(fit, half_rate)
    slopes = (slope_scale * slope_even(state.theta[0]), slope_scale * slope_odd(state.theta[1]))
    gains = (tuning.gain(state.vctrl[0]), tuning.gain(state.vctrl[1]))

    # Charge per cycle of theta at the comparison, dumped on C2 before the filter step
    dump = phi[:, 1] / fit.c2
    charge_slope = -state.pump / fit.f_o

    even = np.zeros((3, 3))
    even[0] = [1 - slopes[0], 0, gains[0] * interval]
    even[1:, 0] = dump * charge_slope
    even[1:, 1:] = phi
    odd = np.zeros((3, 3))
    odd[0] = [1 - slopes[1], 0, gains[1] * interval]
    odd[1:, 1:] = phi

    def channel(first, second):
        return np.column_stack([odd @ np.asarray(first, float), np.asarray(second, float)])

    thermal = network.thermal_factor()
    inputs = {
        "frequency": channel([1, 0, 0], [1, 0, 0]),
        "reference": channel(np.r_[slopes[0] * r, -r * charge_slope * dump], [slopes[1] * r, 0, 0]),
        "injection": channel([-slopes[0] * fit.f_o, 0, 0], [-slopes[1] * fit.f_o, 0, 0]),
        "charge": channel(np.r_[0, dump], [0, 0, 0]),
        "thermal_0": channel(np.r_[0, thermal[:, 0]], np.r_[0, thermal[:, 0]]),
        "thermal_1": channel(np.r_[0, thermal[:, 1]], np.r_[0, thermal[:, 1]]),
    }
    lifted = odd @ even
    radius = float(np.max(np.abs(np.linalg.eigvals(lifted))))
    if not radius < 1:
        raise ModelError(f"equilibrium: unstable (spectral radius {radius:.4f}) at t_align "
                         f"{fit.t_align * 1e12:.2f} ps, theta {state.theta[0]:.4f} cycles")
    return Linear(lifted, np.array([1.0, 0.0, 0.0]), inputs, even, odd, state, slopes, gains, interval, network)


# ----------------------------------------------------------------------------
# Step responses
# ----------------------------------------------------------------------------

def locked_loop(fit, theta_step=0.0, **options):
    theta, vctrl = equilibrium(fit)
    return Loop(fit, theta=theta + theta_step, vctrl=vctrl, **options)


def phase_step(fit, step=0.25, instants=400):
    """From equilibrium, theta moved by step ring cycles."""
    return run(locked_loop(fit, step), instants)


def frequency_step(fit, step_hz, instants=400):
    """From equilibrium, the free-running frequency shifted by step_hz for the whole run."""
    loop = locked_loop(fit)
    loop.frequency_offset = float(step_hz)
    return run(loop, instants)
