# ----------------------------------------------------------------------------
# model.py    block fits at the corner and the loop model
# ----------------------------------------------------------------------------
"""Every block that the model needs is measured at the corner: the tuning
curves (staircase runs of the ring), the correction of the injection path
at each ratio with its alignment (open-loop runs of the whole top with
injection on), the charge pump, and the noise estimates. The fitted model
then gives lock at the four ratios, the cold start around the RTL and the
jitter."""

import json
import math
import resource
import time as clock
from dataclasses import dataclass

import numpy as np

from .. import measure, model, spice
from . import common, fits, injection, ring_band

TARGET_RATIO = 15
MEASURED_RATIOS = (13, 16)    # besides 15; ratio 7 lies between 6.5 and 7.5 and is interpolated
SPREAD = 0.04               # V either side of vmid for the local tuning curves
FIRST_CODE = {"tt": 1, "ss": 0, "ff": 4}   # largest codes within G_MAX on the search's band in recorded runs
PULSES = 7                  # the injection bench's deck gives one sample more
START = 2.0e-9              # injection enabled before the reference edge at 1.6 ns
PHASE_STEP = 0.25           # ring cycles
FREQUENCY_STEP = 0.003      # of f_o, twice the injection's lock range
STEP_INSTANTS = 2000        # 3.2 us
LOCK_INSTANTS = 20          # the lock window of the transistor loop, 20 reference periods
COLD_FOLDER = "cold_start"


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

def nearest_band(at_vmid, target):
    """The band whose frequency at vmid is nearest target, as the search keeps it."""
    if not at_vmid:
        raise common.BenchError("no band measured at vmid")
    return min(sorted(at_vmid), key=lambda band: abs(at_vmid[band] - target))


def tunings(ctx):
    """Every band at vmid, and the ratios' bands at vmid -+ SPREAD."""
    middle = 0.5 * ctx.corner.vdd
    at_vmid, vmid = ring_band.staircase(ctx, range(16), middle, "stair_vmid")
    targets = {m: common.RATIOS[m] * common.F_REF for m in common.RATIOS}
    chosen = {m: nearest_band(at_vmid, target) for m, target in targets.items()}
    bands = sorted(set(chosen.values()))
    sides = common.parallel(lambda v: ring_band.staircase(ctx, bands, v, f"stair_{v * 1e3:.0f}mv")[0],
                            [vmid - SPREAD, vmid + SPREAD])
    curves = {}
    for band in bands:
        frequency = (sides[0][band], at_vmid[band], sides[1][band])
        if not all(np.diff(frequency) > 0):
            raise common.BenchError(f"band {band} does not rise with vctrl: {frequency}")
        curves[band] = model.Tuning((vmid - SPREAD, vmid, vmid + SPREAD), frequency)

    # Bands that no ratio uses are read at vmid only, which is all the
    # search needs. Their slope is the measured bands' relative gain.
    relative = float(np.median([curves[b].gain(vmid) / curves[b](vmid) for b in bands]))
    for band in range(16):
        if band not in curves:
            f = at_vmid[band]
            curves[band] = model.Tuning((vmid - SPREAD, vmid, vmid + SPREAD),
                                        (f * (1 - relative * SPREAD), f, f * (1 + relative * SPREAD)))
    return curves, chosen, vmid, at_vmid


# ----------------------------------------------------------------------------
# Injection runs
# ----------------------------------------------------------------------------
# The injection bench's deck with the divider on the ring's divider clock:
# the ring runs SLIP ring periods a pulse faster than lock, so the pulses
# sweep its phase, and fdiv, ref2 and the pulses give the path delays that
# set t_align. The whole top would cost about half as much again.

@dataclass
class Injection:
    ratio_m: int
    band: int
    vctrl: float
    curve: injection.Curve
    ref2_delay: float       # reference edge to ref2
    fdiv_delay: float       # ring edge (p3 rising) to fdiv, at the lock period
    t_align: float


def injection_run(ctx, band, code, ratio_m, vctrl, pulses=PULSES):
    target = common.RATIOS[ratio_m] * common.F_REF
    steer = 1 if fits.STEERING[ratio_m] == "alternate" else 0
    (curve, _), folder = injection.run_code(ctx, band, vctrl, code, steer, ratio_m, 1 / target, pulses,
                                            divider=True, name=f"pw{code}_m{ratio_m}", start=START)
    vdd = ctx.corner.vdd
    wave = measure.read_wrdata(folder / "wave.txt")
    time = wave["time"]
    edges = {}
    for sign in ("rise", "fall"):
        found = measure.differential_crossings(time, wave["v(xring.p3)"], wave["v(xring.n3)"], sign)
        edges[sign] = found[np.concatenate(([True], np.diff(found) > 0.5 / target))]
    ref = measure.crossings(time, wave["v(ref)"], 0.5 * vdd, "rise")
    ref2 = measure.crossings(time, wave["v(ref2)"], 0.5 * vdd, "rise")
    clocks = measure.crossings(time, wave["v(clk_div)"], 0.5 * vdd, "rise")
    fdiv = measure.crossings(time, wave["v(fdiv)"], 0.5 * vdd, "rise")
    ref2_delay = float(np.median(fits.delays(time, ref2, ref)))
    fdiv_delay = fits.fdiv_delay(edges["rise"], edges["fall"], clocks, fdiv, 1 / target)
    t_align = fits.alignment(ref2_delay, fdiv_delay, curve.centre, curve.null, 1 / target)
    return Injection(ratio_m, band, vctrl, curve, ref2_delay, fdiv_delay, t_align)


def interpolated(low, high, ratio_m, band):
    """A ratio between two measured ones: the correction's coefficients,
    the pulse centre and the path delays linear in the ring period, and
    t_align from them."""
    period = 1 / (common.RATIOS[ratio_m] * common.F_REF)
    periods = [1 / (common.RATIOS[run.ratio_m] * common.F_REF) for run in (low, high)]
    if not min(periods) < period < max(periods):
        raise common.BenchError(f"ratio {ratio_m} does not lie between {low.ratio_m} and {high.ratio_m}")
    share = (period - periods[1]) / (periods[0] - periods[1])

    def between(first, second):
        return second + share * (first - second)

    coefficients = between(np.asarray(low.curve.coefficients), np.asarray(high.curve.coefficients))
    curve = injection.Curve(low.curve.code, low.curve.steer_alt, np.array([]), np.array([]), [],
                            between(low.curve.width, high.curve.width), between(low.curve.centre, high.curve.centre),
                            0, coefficients)
    ref2_delay = between(low.ref2_delay, high.ref2_delay)
    fdiv_delay = between(low.fdiv_delay, high.fdiv_delay)
    t_align = fits.alignment(ref2_delay, fdiv_delay, curve.centre, curve.null, period)
    return Injection(ratio_m, band, float("nan"), curve, ref2_delay, fdiv_delay, t_align)


def injection_vctrl(curve, ratio_m):
    target = common.RATIOS[ratio_m] * common.F_REF
    return curve.inverse(target * (1 + injection.SLIP / common.RATIOS[ratio_m]))


def measured_ratios(ctx, curves, chosen):
    """Injection runs at ratios 7.5, 6.5 and 8 side by side at the code
    recorded for the corner, stepping down while 7.5's peak correction
    exceeds G_MAX. The code above the one kept is not run in CI (about 130 s
    of CPU a corner); the loop bench makes the full choice on its own band."""
    code = FIRST_CODE.get(ctx.corner.name, 3)
    ratios = (TARGET_RATIO,) + MEASURED_RATIOS
    while True:
        found = common.parallel(
            lambda m: injection_run(ctx, chosen[m], code, m, injection_vctrl(curves[chosen[m]], m)), ratios)
        runs = dict(zip(ratios, found))
        peak = runs[TARGET_RATIO].curve.peak
        common.note(f"ratio 7.5, code {code}: peak {peak:.4f} rad, null {runs[TARGET_RATIO].curve.null:.3f}")
        if peak <= injection.G_MAX:
            return code, runs
        if code == 0:
            raise common.BenchError(f"every code exceeds {injection.G_MAX} rad (code 0 peaks at {peak:.3f} rad)")
        code -= 1


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def lock_at(fit):
    """Phase step and frequency steps of both signs from equilibrium; the
    ratio locks when every run ends in lock."""
    runs = {"phase step": model.phase_step(fit, PHASE_STEP, STEP_INSTANTS)}
    for sign in (1, -1):
        runs[f"frequency step {sign * FREQUENCY_STEP * 100:+.1f} %"] = model.frequency_step(
            fit, sign * FREQUENCY_STEP * fit.f_o, STEP_INSTANTS)
    locked = True
    for name, trace in runs.items():
        verdict, reasons = model.lock_verdict(fit, trace, LOCK_INSTANTS)
        locked &= verdict
        common.note(f"ratio {fit.ratio}, {name}: {'locked' if verdict else 'not locked'}"
                    + ("" if verdict else f" ({'; '.join(reasons)})"))
    return locked


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(corner_name, temp):
    wall = clock.time()
    ctx = common.context("model", corner_name, temp)

    curves, chosen, vmid, at_vmid = tunings(ctx)
    common.note("bands at vmid " + ", ".join(f"{band}: {value / 1e9:.4f} GHz" for band, value in at_vmid.items()))
    common.note(f"vmid {vmid:.4f} V, bands by ratio " + ", ".join(f"{m / 2:g}: {b}" for m, b in chosen.items()))

    pumped = fits.pump(ctx)
    code, runs = measured_ratios(ctx, curves, chosen)
    runs[14] = interpolated(runs[13], runs[15], 14, chosen[14])
    for ratio_m, run in sorted(runs.items()):
        common.note(f"ratio {ratio_m / 2:g}: band {run.band}, peak {run.curve.peak:.4f} rad, null "
                    f"{run.curve.null:.3f}, slope {model.Correction(tuple(run.curve.coefficients)).slope:.4f}, "
                    f"ref2 delay {run.ref2_delay * 1e12:.1f} ps, fdiv delay {run.fdiv_delay * 1e12:.1f} ps, "
                    f"t_align {run.t_align * 1e12:.1f} ps, side errors {run.curve.side_errors}"
                    + (" (interpolated)" if ratio_m == 14 else ""))

    fitted = {m: fits.build_fit(ctx, m, run.band, curves, run.curve.coefficients, run.t_align, run.fdiv_delay,
                                vmid, pumped) for m, run in runs.items()}
    for ratio_m in sorted(fitted):
        fitted[ratio_m].to_json(ctx.folder / f"fit_m{ratio_m}.json")
    locked = {m: lock_at(fit) for m, fit in fitted.items()}

    from .. import logic_bench
    cold = logic_bench.cold_start(fitted[TARGET_RATIO], ctx.folder / COLD_FOLDER)
    for name, time_us, budget_us in cold.steps:
        common.note(f"cold start step {name}: {time_us:.3f} us, budget {budget_us:.3f} us")

    from . import noise
    estimates = {}
    for ratio_m in (15, 16):
        fit = fitted[ratio_m]
        theta, vctrl = model.equilibrium(fit)
        gain = fit.tunings[fit.band].gain(vctrl)
        estimates[ratio_m] = noise.estimate(ctx, fit.band, vctrl, fit.f_o, gain, code=code)
        (ctx.folder / f"noise_m{ratio_m}.json").write_text(json.dumps(estimates[ratio_m].to_dict(), indent=1) + "\n")
    budgets = {m: model.budget(fitted[m], estimates[m]) for m in estimates}
    for ratio_m, found in budgets.items():
        common.note(f"jitter at {fitted[ratio_m].f_o / 1e9:.4f} GHz by source: "
                    + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in found.items()))

    common.figure("locked_6p5", int(locked[13]))
    common.figure("locked_7", int(locked[14]))
    common.figure("locked_7p5", int(locked[15]))
    common.figure("locked_8", int(locked[16]))
    common.figure("cold_start_us", cold.total_us)
    common.figure("jitter_5g_ps", budgets[16]["total"] * 1e12)
    common.figure("jitter_4g69_ps", budgets[15]["total"] * 1e12)
    common.figure("jitter_5g_own_ps", budgets[16]["own"] * 1e12)
    common.figure("jitter_4g69_own_ps", budgets[15]["own"] * 1e12)
    for ratio_m, name in ((16, "5g"), (15, "4g69")):
        for source in model.SOURCES:
            common.figure(f"jitter_{name}_{source}_ps", budgets[ratio_m][source] * 1e12)
    common.figure("half_integral_gain_db", model.half_integral_gain_db(fitted[15], estimates[15]))
    common.figure("pw_code", code)
    theta, vctrl = model.equilibrium(fitted[TARGET_RATIO])
    common.figure("tracking_bandwidth_mhz", fits.tracking_bandwidth(fitted[TARGET_RATIO], vctrl) / 1e6)
    for ratio_m, name in ((13, "6p5"), (14, "7"), (15, "7p5"), (16, "8")):
        common.figure(f"t_align_{name}_ps", runs[ratio_m].t_align * 1e12)
        common.figure(f"peak_{name}_rad", runs[ratio_m].curve.peak)
    common.figure("null_shift_8", (runs[16].curve.null - runs[15].curve.null + 0.5) % 1.0 - 0.5)
    common.figure("side_errors", sum(run.curve.side_errors for run in runs.values()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.figure("bench_cpu_s", usage.ru_utime + usage.ru_stime)
    common.figure("bench_wall_s", clock.time() - wall)
    return 0
