# ----------------------------------------------------------------------------
# fits.py    model parameters from transistor runs
# ----------------------------------------------------------------------------

import math

import numpy as np

from .. import model, spice
from . import common

STEERING = {13: "alternate", 14: "same", 15: "alternate", 16: "same"}


# ----------------------------------------------------------------------------
# Alignment
# ----------------------------------------------------------------------------

def alignment(ref2_delay, fdiv_delay, centre, null, period):
    """t_align: the PFD's error with the ring at the injection's null, wrapped into one ring period.

    With the ring at the null, the ring edge that fdiv follows lies null
    periods before the pulse centre, so fdiv comes at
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
    from_rise = delays(None, clocks, rises)
    from_fall = delays(None, clocks, falls)
    count = min(from_rise.size, from_fall.size)
    from_rise, from_fall = from_rise[-count:], from_fall[-count:]
    falling = np.count_nonzero(from_fall < from_rise) > count / 2
    crossing = float(np.median(from_fall if falling else from_rise))
    if not 0 <= clock_to_fdiv < period or not 0 <= crossing < 0.5 * period * 1.1:
        raise common.BenchError(f"divider clock {crossing * 1e12:.1f} ps after the ring, fdiv "
                                f"{clock_to_fdiv * 1e12:.1f} ps after the clock: not within a period")
    return clock_to_fdiv + crossing + (0.5 * period if falling else 0.0)


# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------

PUMP_FIGURES = ("iup_ua_0p35", "idn_ua_0p35", "leak_na_0p35", "offset_fc_0p35")
PUMP_OVERLAP = 80e-12       # up and down together in the pump bench


def pump(ctx):
    """Up and down currents, leakage and offset charge at 0.35 V from the pump bench."""
    deck = (spice.ROOT / "benches" / "blocks" / "chargepump.sp").read_text()
    _, text = spice.run(ctx, "chargepump", deck)
    values = {}
    for name in PUMP_FIGURES:
        found = [line.split("=")[1] for line in text.splitlines() if line.strip().startswith(f"{name} =")]
        if len(found) != 1:
            raise common.BenchError(f"the pump bench printed {name} {len(found)} times")
        values[name] = float(found[0])
    return values


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def build_fit(ctx, ratio_m, band, curves, coefficients, t_align, fdiv_delay, vmid, pumped):
    """The model's parameters at one ratio, from this corner's runs."""
    correction = model.Correction(tuple(float(value) for value in coefficients))
    sides = {"a": correction, "b": correction} if STEERING[ratio_m] == "alternate" else {"a": correction}
    i_up = pumped["iup_ua_0p35"] * 1e-6
    i_dn = pumped["idn_ua_0p35"] * 1e-6
    # The pump bench overlaps up and down for PUMP_OVERLAP at each comparison.
    # The model keeps that overlap, and the rest of the bench's offset charge
    # (charge injection of the switches) enters as a mean current beside the
    # leakage, one charge a ref2 period.
    offset = pumped["offset_fc_0p35"] * 1e-15 - (i_up - i_dn) * PUMP_OVERLAP
    leakage = pumped["leak_na_0p35"] * 1e-9 + offset * 0.5 * common.F_REF
    return model.Fit(corner=ctx.corner.name, temperature=ctx.corner.temp, ratio_m=ratio_m,
                     steering=STEERING[ratio_m], band=band,
                     tunings=dict(curves), corrections=sides, i_up=i_up, i_dn=i_dn,
                     leakage=leakage, pfd_reset=PUMP_OVERLAP,
                     r1=5e3 * ctx.corner.res_scale, c1=40e-12 * ctx.corner.cap_scale,
                     c2=2.7e-12 * ctx.corner.cap_scale, t_align=t_align,
                     divider_latency=fdiv_delay, vmid=vmid, vdd=ctx.corner.vdd)


# ----------------------------------------------------------------------------
# Tracking loop
# ----------------------------------------------------------------------------

def tracking_bandwidth(fit, vctrl):
    """Unity-gain frequency of the tracking loop alone, Hz: PFD and pump
    I / 2 pi, the filter's impedance, the ring's gain 2 pi K / s and the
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
        return abs(current * impedance * gain / (s * fit.ratio_m))

    low, high = 1e3, 1e10
    if not loop_gain(low) > 1 > loop_gain(high):
        raise common.BenchError("the tracking loop's gain does not cross unity between 1 kHz and 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if loop_gain(middle) > 1 else (low, middle)
    return math.sqrt(low * high)
