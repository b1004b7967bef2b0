# ----------------------------------------------------------------------------
# fits.py    model parameters from transistor runs
# ----------------------------------------------------------------------------

import cmath
import math
import re

import numpy as np

from .. import model, spice
from . import common

STEERING = {13: "alternate", 14: "same", 15: "alternate", 16: "same"}


# ----------------------------------------------------------------------------
# Alignment
# ----------------------------------------------------------------------------

def alignment(ref2_delay, fdiv_delay, centre, null, period):
    """t_align: the PFD's error with the ring at the injection's null, wrapped into one ring period.

    null is the correction's (model.Correction.null, the zero of the whole
    correction). With the ring there, the ring edge that fdiv follows lies
    null periods before the pulse centre, so fdiv comes at
    ref + centre - null * period + fdiv_delay and ref2 at ref + ref2_delay."""
    values = (ref2_delay, fdiv_delay, centre, null, period)
    if not all(math.isfinite(value) for value in values) or not period > 0:
        raise common.BenchError(f"alignment inputs not finite or period not positive: {values}")
    error = ref2_delay - fdiv_delay - centre + null * period
    return ((error / period + 0.5) % 1.0 - 0.5) * period


def delays(time, edges, after):
    """Time from the latest of after at or before each edge, for every edge that has one."""
    edges = np.asarray(edges, dtype=float)
    after = np.asarray(after, dtype=float)
    if edges.size == 0 or after.size == 0:
        raise common.BenchError("no edges to take delays from")
    latest = np.searchsorted(after, edges, side="right") - 1
    chosen = latest >= 0
    if not np.any(chosen):
        raise common.BenchError("no edge follows its reference")
    return edges[chosen] - after[latest[chosen]]


def fdiv_delay(rises, falls, clocks, fdiv, period):
    """Ring edge to fdiv in lock, from a run whose ring may run off the lock period.

    fdiv follows the divider clock that precedes it, and that clock follows
    the latest ring crossing of either sign. Both parts are shorter than a
    period, so neither is ambiguous, and a falling crossing adds half of
    the lock period."""
    if not period > 0:
        raise common.BenchError(f"period {period} is not positive")
    clock_to_fdiv = float(np.median(delays(None, fdiv, clocks)))
    if not 0 <= clock_to_fdiv < period:
        raise common.BenchError(f"fdiv {clock_to_fdiv * 1e12:.1f} ps after the divider clock: not within a period")
    return clock_to_fdiv + ring_to_clock(rises, falls, clocks, period)


def ring_to_clock(rises, falls, clocks, period):
    """Ring edge to the divider clock, a falling crossing counted from the
    rising one half a lock period before it."""
    if not period > 0:
        raise common.BenchError(f"period {period} is not positive")
    from_rise = delays(None, clocks, rises)
    from_fall = delays(None, clocks, falls)
    count = min(from_rise.size, from_fall.size)
    from_rise, from_fall = from_rise[-count:], from_fall[-count:]
    falling = np.count_nonzero(from_fall < from_rise) > count / 2
    crossing = float(np.median(from_fall if falling else from_rise))
    if not 0 <= crossing < 0.5 * period * 1.1:
        raise common.BenchError(f"divider clock {crossing * 1e12:.1f} ps after the ring: not within half a period")
    return crossing + (0.5 * period if falling else 0.0)


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def printed(text, name, bench):
    """The one finite figure that a bench printed as 'name = value'."""
    found = [line.split("=", 1)[1].strip() for line in text.splitlines()
             if line.strip().startswith(f"{name} =")]
    if len(found) != 1:
        raise common.BenchError(f"the {bench} bench printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise common.BenchError(f"the {bench} bench printed {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise common.BenchError(f"the {bench} bench printed {name} = {value}")
    return value


# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------

PUMP_FIGURES = ("iup_ua_0p35", "idn_ua_0p35", "leak_na_0p35", "offset_fc_0p35")
PUMP_OVERLAP = 80e-12       # up and down together in the pump bench's stimulus


# The PFD drives the pump in its own bench, ref2 and fdiv aligned, and the
# charge of a ref2 period there holds the reset pulse's up and down
# mismatch, the switches' charge and the leakage together. Its step over
# two periods must stay within ALIGNED_SETTLED of the charge, or
# ALIGNED_FLOOR where the charge is near zero.
ALIGNED_SETTLED = 0.05
ALIGNED_FLOOR = 1e-3         # fC


def pump(ctx):
    """Up and down currents, leakage and offset charge at 0.35 V from the
    pump bench, and the charge of a ref2 period with the PFD driving it."""
    deck = (spice.ROOT / "benches" / "blocks" / "chargepump.sp").read_text()
    _, text = spice.run(ctx, "chargepump", deck)
    found = {name: printed(text, name, "pump") for name in PUMP_FIGURES}
    deck = (spice.ROOT / "benches" / "blocks" / "pfd_pump.sp").read_text()
    _, text = spice.run(ctx, "pfd_pump", deck)
    return found | aligned_charge(text)


def aligned_charge(text):
    """The PFD-driven bench's charge of a ref2 period, once settled."""
    charge = printed(text, "aligned_fc_0p35", "PFD and pump")
    step = printed(text, "aligned_step_fc", "PFD and pump")
    if abs(step) > max(ALIGNED_SETTLED * abs(charge), ALIGNED_FLOOR):
        raise common.BenchError(f"the PFD and pump bench's charge {charge:.5f} fC a ref2 period still moves by "
                                f"{step:+.5f} fC over two periods")
    return {"aligned_fc_0p35": charge}


def driven_pfd_error(pumped):
    """Static PFD error (s, ref2 less fdiv) at which the PFD-driven charge
    of a ref2 period is made up by the pump's down or up current."""
    if "aligned_fc_0p35" not in pumped:
        raise common.BenchError("no charge of the PFD-driven pump bench")
    i_up, i_dn, _ = pump_currents(pumped)
    charge = pumped["aligned_fc_0p35"] * 1e-15
    if charge > 0:
        return charge / i_dn
    if charge < 0:
        return charge / i_up
    return 0.0


def pump_currents(pumped):
    """Up and down currents and the leakage with the offset charge's share, A."""
    i_up = pumped["iup_ua_0p35"] * 1e-6
    i_dn = pumped["idn_ua_0p35"] * 1e-6

    # The pump bench's stimulus overlaps up and down for PUMP_OVERLAP, which
    # is not the PFD's reset pulse. The overlap's share of the bench's offset
    # charge is taken out, and the rest (charge injection of the switches)
    # enters as a mean current beside the leakage, one charge a ref2 period.
    offset = pumped["offset_fc_0p35"] * 1e-15 - (i_up - i_dn) * PUMP_OVERLAP
    leakage = pumped["leak_na_0p35"] * 1e-9 + offset * 0.5 * common.F_REF
    return i_up, i_dn, leakage


def pfd_error(pumped, reset):
    """Static PFD error of the loop, s, from the pump figures and the PFD's reset width."""
    i_up, i_dn, leakage = pump_currents(pumped)
    return model.pfd_error(i_up, i_dn, reset_width(reset), leakage, common.F_REF)


# ----------------------------------------------------------------------------
# PFD reset
# ----------------------------------------------------------------------------
# The fit runs the reset bench, not the PFD block bench. The block bench's
# skew sweep and frequency detectors take 80 to 130 s of CPU a corner, while
# one detector with aligned inputs for two edges takes about 3 s and gives
# the same width within 0.001 ps.

RESET_RANGE = (5e-12, 400e-12)      # a gate delay to a quarter of T_inj


def reset_width(value):
    """A PFD reset width in seconds, checked against RESET_RANGE."""
    if value is None:
        raise common.BenchError("no PFD reset width")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise common.BenchError(f"PFD reset width {value!r} is not a finite number")
    if not RESET_RANGE[0] <= value <= RESET_RANGE[1]:
        raise common.BenchError(f"PFD reset width {value * 1e12:.2f} ps outside "
                                f"{RESET_RANGE[0] * 1e12:g} to {RESET_RANGE[1] * 1e12:g} ps")
    return float(value)


def pfd_reset(ctx):
    """Width of the PFD's reset pulse with aligned inputs, s, from the reset bench."""
    deck = (spice.ROOT / "benches" / "blocks" / "pfd_reset.sp").read_text()
    _, text = spice.run(ctx, "pfd_reset", deck)
    return reset_width(printed(text, "reset_ps", "PFD reset") * 1e-12)


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

FILTER_PARTS = {"r1": "res_scale", "c1": "cap_scale", "c2": "cap_scale"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = r"([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?(meg|mil|[tgkmunpf])?"


def spice_number(text):
    """A SPICE number with its scale suffix, as a float."""
    found = re.fullmatch(NUMBER, text.strip(), re.I)
    if not found:
        raise common.BenchError(f"{text!r} is not a SPICE number")
    return float(found[1] + (found[2] or "")) * SUFFIXES.get((found[3] or "").lower(), 1.0)


def filter_values(text, res_scale, cap_scale):
    """R1, C1 and C2 of the loopfilter subcircuit, scaled for the corner, Ohm and F."""
    scales = {"res_scale": res_scale, "cap_scale": cap_scale}
    for name, scale in scales.items():
        if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not math.isfinite(scale) or scale <= 0:
            raise common.BenchError(f"{name} {scale!r} is not a positive number")

    # Subcircuit lines without comments, continuations joined
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    opening = [i for i, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+loopfilter\b", line)]
    if len(opening) != 1:
        raise common.BenchError(f"{len(opening)} loopfilter subcircuits in the netlist")
    closing = next((i for i in range(opening[0], len(lines)) if re.match(r"(?i)\.ends\b", lines[i])), None)
    if closing is None:
        raise common.BenchError("the loopfilter subcircuit has no .ends")

    # R1, C1 and C2, each a number times its scale
    values = {}
    for line in lines[opening[0] + 1:closing]:
        words = line.split()
        name = words[0].lower()
        if name not in FILTER_PARTS:
            continue
        if name in values:
            raise common.BenchError(f"{words[0]} appears twice in the loopfilter subcircuit")
        scale = FILTER_PARTS[name]
        value = " ".join(words[3:])
        found = (re.fullmatch(rf"\{{\s*([^\s*{{}}]+)\s*\*\s*{scale}\s*\}}", value)
                 or re.fullmatch(rf"\{{\s*{scale}\s*\*\s*([^\s*{{}}]+)\s*\}}", value))
        if len(words) < 4 or not found:
            raise common.BenchError(f"{line!r}: not a value times {{{scale}}}")
        value = spice_number(found[1])
        if not value > 0:
            raise common.BenchError(f"{line!r}: value not positive")
        values[name] = value * scales[scale]
    missing = [name.upper() for name in FILTER_PARTS if name not in values]
    if missing:
        raise common.BenchError(f"the loopfilter subcircuit has no {', '.join(missing)}")
    return values


def loop_filter(ctx):
    """R1, C1 and C2 of blocks/loopfilter.sp at the context's corner."""
    return filter_values(spice.own_cell("loopfilter"), ctx.corner.res_scale, ctx.corner.cap_scale)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def build_fit(ctx, ratio_m, band, curves, coefficients, t_align, fdiv_delay, vmid, pumped, pfd_reset, null=None):
    """The model's parameters at one ratio, from this corner's runs; pfd_reset
    in seconds, null the settled null of the held runs where there is one."""
    reset = reset_width(pfd_reset)
    correction = model.Correction(tuple(float(value) for value in coefficients), null)
    sides = {"a": correction, "b": correction} if STEERING[ratio_m] == "alternate" else {"a": correction}
    i_up, i_dn, leakage = pump_currents(pumped)
    passive = loop_filter(ctx)
    return model.Fit(corner=ctx.corner.name, temperature=ctx.corner.temp, ratio_m=ratio_m,
                     steering=STEERING[ratio_m], band=band,
                     tunings=dict(curves), corrections=sides, i_up=i_up, i_dn=i_dn,
                     leakage=leakage, pfd_reset=reset, r1=passive["r1"], c1=passive["c1"],
                     c2=passive["c2"], t_align=t_align, divider_latency=fdiv_delay, vmid=vmid,
                     vdd=ctx.corner.vdd)


# ----------------------------------------------------------------------------
# Tracking loop
# ----------------------------------------------------------------------------

def open_loop_gain(fit, vctrl):
    """The tracking loop's open-loop gain against frequency (Hz): PFD and
    pump I / 2 pi, the filter's impedance, the ring's 2 pi K / s and the
    divider 1 / M, at the fit's pump current and its band's gain at vctrl."""
    current = 0.5 * (fit.i_up + fit.i_dn)
    gain = fit.tunings[fit.band].gain(vctrl)
    if not current > 0 or not gain > 0:
        raise common.BenchError(f"pump current {current:.3g} A or gain {gain:.3g} Hz/V not positive")
    total = fit.c1 + fit.c2
    series = fit.r1 * fit.c1 * fit.c2 / total

    def loop_gain(frequency):
        s = 2j * math.pi * frequency
        impedance = (1 + s * fit.r1 * fit.c1) / (s * total * (1 + s * series))
        return current / (2 * math.pi) * impedance * 2 * math.pi * gain / s / fit.ratio_m

    return loop_gain


def tracking_loop(fit, vctrl):
    """Unity-gain frequency (Hz) and phase margin there (degrees) of the tracking loop alone."""
    loop_gain = open_loop_gain(fit, vctrl)
    low, high = 1e3, 1e10
    if not abs(loop_gain(low)) > 1 > abs(loop_gain(high)):
        raise common.BenchError("the tracking loop's gain does not cross unity between 1 kHz and 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle)) > 1 else (low, middle)
    frequency = math.sqrt(low * high)
    return frequency, math.degrees(cmath.phase(-loop_gain(frequency)))


def tracking_bandwidth(fit, vctrl):
    """Unity-gain frequency of the tracking loop alone, Hz."""
    return tracking_loop(fit, vctrl)[0]


def tracking_phase_margin(fit, vctrl):
    """Phase margin of the tracking loop alone at its unity-gain frequency, degrees."""
    return tracking_loop(fit, vctrl)[1]
