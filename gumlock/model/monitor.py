# ----------------------------------------------------------------------------
# monitor.py    pull-in and dither of the injection-phase-error monitor
# ----------------------------------------------------------------------------
"""In lock the PFD's pump is off and the bang-bang pump, steered by the
sampler's decisions, moves the free-running frequency until the pulses land
on the sampler's threshold. The run starts at the PFD's equilibrium."""

import math
from dataclasses import dataclass, replace

import numpy as np

from .linear import equilibrium
from .loop import Loop, Trace, counts, lock_verdict
from .parameters import Correction, ModelError, _number

INSTANTS = 5000             # 8 us, five times the pull-in that the architecture allows
WINDOW = 1000               # last instants, 1.6 us, over which the dither is read
SETTLE_MARGIN = 0.1e-12     # s either side of the window's range, for the end of the pull-in


@dataclass
class MonitorRun:
    trace: Trace
    start: float            # cycles from the null, the PFD's equilibrium
    first_crossing: float   # s, first decision on the threshold's other side
    pull_in: float          # s, from which theta stays within the window's range at its instant's parity
    dither: float           # s peak to peak at the worse parity over the window
    early_share: tuple      # early decisions over the window, even and odd instants
    locked: bool
    reasons: list


def _instants(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ModelError(f"{name}: {value!r} is not a count of at least {least}")
    return int(value)


def monitor_run(fit, instants=INSTANTS, window=WINDOW):
    """The loop from the PFD's equilibrium with the PFD's pump off and the
    bang-bang pump on, and its pull-in, dither and lock over the window."""
    instants = _instants(instants, "instants", 8)
    window = _instants(window, "window", 8)
    if window >= instants:
        raise ModelError(f"window: {window} instants, not within the run's {instants}")
    if not fit.monitor:
        raise ModelError("fit: no sampler threshold or bang-bang current")
    theta, vctrl = equilibrium(fit)
    loop = Loop(fit, theta=theta, vctrl=vctrl)
    loop.cp_en = False
    loop.bb_en = True

    # Decision of each instant, as the sampler makes it at the instant's start
    time, thetas, levels, decisions = [loop.time], [loop.theta], [loop.vctrl], []
    for k in range(instants):
        loop.step()
        decisions.append(loop.early_b if k % 2 else loop.early_a)
        time.append(loop.time)
        thetas.append(loop.theta)
        levels.append(loop.vctrl)
    edges = np.array(loop.advance_to(loop.time))
    trace = Trace(np.array(time), np.array(thetas), np.array(levels), counts(loop, edges, loop.time), edges)
    sampled = trace.theta[:-1]
    decisions = np.array(decisions, dtype=bool)
    if not np.all(np.isfinite(sampled)):
        raise ModelError("monitor run: theta is not finite")

    # Pull-in and dither
    interval = 1 / fit.f_ref
    margin = SETTLE_MARGIN * fit.f_o
    outside = np.zeros(instants, dtype=bool)
    spans, shares = [], []
    for parity in (0, 1):
        chosen = np.arange(parity, instants, 2)
        last = chosen[chosen >= instants - window]
        low, high = sampled[last].min(), sampled[last].max()
        spans.append(high - low)
        shares.append(float(np.mean(decisions[last])))
        outside[chosen] = (sampled[chosen] < low - margin) | (sampled[chosen] > high + margin)
    beyond = np.flatnonzero(outside)
    pull_in = (int(beyond[-1]) + 1) * interval if beyond.size else 0.0
    crossed = np.flatnonzero(decisions != decisions[0])
    first_crossing = float(crossed[0]) * interval if crossed.size else math.inf

    locked, reasons = lock_verdict(fit, trace, 40)
    if not crossed.size:
        locked = False
        reasons.append("every decision is on one side of the threshold")
    elif pull_in > (instants - window) * interval:
        locked = False
        reasons.append(f"theta still leaves its range {pull_in * 1e6:.3f} us into the run, inside the window")
    return MonitorRun(trace, theta, first_crossing, pull_in, max(spans) / fit.f_o, tuple(shares), locked, reasons)


def slope_matched(fit, slope, correction=None):
    """The fit with each side's correction given the slope g' at the
    sampler's threshold, for a slope measured there by held runs, and with
    correction (cycles a pulse) its value there too. The term added,
    d sin 2 pi (phase - threshold), leaves the correction's value at the
    threshold and the side's null where they were, and the value moves by a
    constant."""
    slope = _number(slope, "slope")
    if not 0 < slope < 1:
        raise ModelError(f"slope: {slope:.4g} a pulse outside 0 to 1")
    if correction is not None:
        correction = _number(correction, "correction")
        if not abs(correction) < 0.1:
            raise ModelError(f"correction: {correction:.4g} cycles a pulse at the threshold, beyond 0.1")
    if fit.sampler_theta is None:
        raise ModelError("fit: no sampler threshold")
    corrections = {}
    for side, each in fit.corrections.items():
        null = each.null
        threshold = 2 * math.pi * (null + fit.sampler_theta)
        size = (-slope - each.derivative(null + fit.sampler_theta)) / (2 * math.pi)
        c = list(each.coefficients)
        c[1] -= size * math.sin(threshold)
        c[2] += size * math.cos(threshold)
        if correction is not None:
            c[0] += correction - each(null + fit.sampler_theta)
        corrections[side] = Correction(tuple(c), null)
    return replace(fit, corrections=corrections)
