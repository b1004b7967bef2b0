# ----------------------------------------------------------------------------
# model.py    block fits at the corner and the loop model
# ----------------------------------------------------------------------------
"""Every block that the model needs is measured at the corner: the tuning
curves (staircase runs of the ring), the correction of the injection path
at each ratio with its alignment (open-loop runs of the whole top with
injection on), the charge pump, and the noise estimates. The fitted model
then gives lock at the four ratios, the cold start around the RTL and the
jitter. The pulses' geometry gives the sampler's threshold, held runs give
the correction and its slope there, and the model the monitor's pull-in and
dither."""

import json
import resource
import time as clock
from dataclasses import dataclass, replace

import numpy as np

from .. import model
from ..model.injection import SPUR_LIMIT_DBC
from . import advance, common, fits, held, ring_band

TARGET_RATIO = 15
MEASURED_RATIOS = (13, 16)    # besides 15; ratio 7 lies between 6.5 and 7.5 and is interpolated
SPREAD = 0.04               # V either side of vmid for the local tuning curves
# Where the code rule starts, stepping down only. At tt it starts from the
# top code. Run from the top at ss and ff, it kept codes 4 and 6, on which
# the loop bench stopped at ss and did not lock at ff (design notes, note
# 6.11), so those corners start from code 3.
FIRST_CODE = {"tt": 7, "ss": 3, "ff": 3}
PHASE_STEP = 0.25           # ring cycles
FREQUENCY_STEP = 0.003      # of f_o, twice the injection's lock range
STEP_INSTANTS = 2000        # 3.2 us
LOCK_INSTANTS = 20          # the lock window of the transistor loop, 20 reference periods
COLD_FOLDER = "cold_start"
# held runs at the advance, ratio 7 between 6.5 and 7.5
ADVANCE_RATIOS = (13, 15, 16)
NAMES = {13: "6p5", 14: "7", 15: "7p5", 16: "8"}


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

def nearest_band(at_vmid, target):
    """The band whose frequency at vmid is nearest target, as the search keeps it."""
    if not at_vmid:
        raise common.BenchError("no band measured at vmid")
    return min(sorted(at_vmid), key=lambda band: abs(at_vmid[band] - target))


def tunings(ctx, ratios=tuple(common.RATIOS)):
    """Every band at vmid, and the bands of the ratios at vmid -+ SPREAD."""
    middle = 0.5 * ctx.corner.vdd
    at_vmid, vmid = ring_band.staircase(ctx, range(16), middle, "stair_vmid")
    targets = {m: common.RATIOS[m] * common.F_REF for m in ratios}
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
# The injection bench's deck at three held detunings a ratio, each run's
# first pulse a quarter period from the null (held, lockfit). The run at the
# lock frequency carries the divider, so fdiv, ref2 and the pulses give the
# path delays that set t_align.

def share_between(low_m, high_m, ratio_m):
    """Where a ratio lies between two measured ones, linear in the ring
    period: 1 at low_m, 0 at high_m."""
    period = 1 / (common.RATIOS[ratio_m] * common.F_REF)
    periods = [1 / (common.RATIOS[m] * common.F_REF) for m in (low_m, high_m)]
    if not min(periods) < period < max(periods):
        raise common.BenchError(f"ratio {ratio_m} does not lie between {low_m} and {high_m}")
    return (period - periods[1]) / (periods[0] - periods[1])


def interpolated(low, high, ratio_m, band):
    """A ratio between two measured ones: the correction's coefficients,
    the pulse centre and the path delays linear in the ring period, and
    t_align from them."""
    period = 1 / (common.RATIOS[ratio_m] * common.F_REF)
    share = share_between(low.ratio_m, high.ratio_m, ratio_m)

    def between(first, second):
        return second + share * (first - second)

    coefficients = tuple(float(value) for value in between(low.coefficients, high.coefficients))
    centre = between(low.centre, high.centre)
    ref2_delay = between(low.ref2_delay, high.ref2_delay)
    fdiv_delay = between(low.fdiv_delay, high.fdiv_delay)
    null = (high.null + share * ((low.null - high.null + 0.5) % 1.0 - 0.5)) % 1.0
    t_align = fits.alignment(ref2_delay, fdiv_delay, centre, null, period)
    return Interpolated(ratio_m, band, coefficients, null, centre, ref2_delay, fdiv_delay, t_align)


@dataclass
class Interpolated:
    ratio_m: int
    band: int
    coefficients: tuple
    null: float
    centre: float
    ref2_delay: float
    fdiv_delay: float
    t_align: float


def static_spur(correction, t_align, ratio_m, error):
    """Static f_ref spur estimate, dBc, of a correction held at the alignment."""
    f_o = common.RATIOS[ratio_m] * common.F_REF
    return model.spur_dbc(model.static_correction(correction, t_align, f_o, error))


def stable_fit(ctx, run, curves, vmid, pumped, reset):
    """The model's fit from a ratio's runs, and the runs it took. The held
    fit's two harmonics only bridge the flat part about the null, and where
    they give the model no stable equilibrium the sweep's fit stands in."""
    def build(each):
        return fits.build_fit(ctx, each.ratio_m, each.band, curves, each.coefficients, each.t_align,
                              each.fdiv_delay, vmid, pumped, reset, each.null)
    fit = build(run)
    if run.fit is None:
        return fit, run
    try:
        model.linearise(fit)
        return fit, run
    except model.ModelError as error:
        common.note(f"ratio {run.ratio_m / 2:g}: the held fit gives the model no stable lock ({error}); "
                    "the swept fit stands in")
        swept = run.swept(f"the held fit gives the model no stable lock: {error}")
        return build(swept), swept


def measured_ratios(ctx, curves, chosen, vmid, pumped, reset, held_runs=False,
                    ratios=(TARGET_RATIO,) + MEASURED_RATIOS, tried=None):
    """The sweep, and with held_runs the held runs, of the ratios (7.5, 6.5
    and 8) at the code recorded for the corner, stepping down while the
    code rule refuses it at any of them. The rule judges the correction
    that the model takes at each ratio: the sweep's, or with held_runs the
    held fit where it gives the model a stable lock. The code above the one
    kept is not run in CI. tried, where given, collects the runs of every
    code run, by code."""
    error = fits.pfd_error(pumped, reset)
    code = FIRST_CODE.get(ctx.corner.name, 3)
    while True:
        found = common.parallel(lambda m: held.measure_ratio(ctx, chosen[m], code, m, curves[chosen[m]], held_runs),
                                ratios)
        runs = dict(zip(ratios, found))
        if tried is not None:
            tried[code] = runs
        refused = []
        for ratio_m, run in runs.items():
            _, judged = stable_fit(ctx, run, curves, vmid, pumped, reset)
            correction = model.Correction(tuple(float(value) for value in judged.coefficients), judged.null)
            spur = static_spur(correction, judged.t_align, ratio_m, error)
            common.note(f"ratio {ratio_m / 2:g}, code {code}: {judged.source} fit, null {judged.null:.4f}, g'(0) "
                        f"{judged.slope:.4f}, t_align {judged.t_align * 1e12:.1f} ps, static spur {spur:.1f} dBc")
            try:
                model.code_rule({code: (correction, judged.t_align)}, common.RATIOS[ratio_m] * common.F_REF, error)
            except model.ModelError:
                refused.append(ratio_m)
        if not refused:
            return code, runs
        if code == 0:
            # The static spur is an estimate, not a row; code 0 is kept and
            # its figures printed, so the model's rows still get their runs.
            common.note(f"code rule: code 0 gives a static spur above {SPUR_LIMIT_DBC} dBc at ratios "
                        + ", ".join(f"{m / 2:g}" for m in refused) + ", kept")
            return code, runs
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

@dataclass
class Chain:
    """What a bench measures of the blocks at a corner, in its own folder."""
    curves: dict            # band: model.Tuning
    chosen: dict            # ratio_m: band that the search keeps
    vmid: float
    at_vmid: dict
    pumped: object
    reset: float            # PFD reset pulse, s
    code: int               # pw code that the code rule keeps
    measured: dict          # ratio_m: held.Held as measured, 6.5, 7.5 and 8 (7.5 and 8 for the loop bench)
    runs: dict              # ratio_m: the runs the model's fit took (the sweep where the held fit gives no lock)
    fitted: dict            # ratio_m: model.Fit, 6.5 to 8 (7.5 and 8 for the loop bench)
    cold: object            # logic_bench.ColdStart around the RTL on the fit of 7.5
    monitor: object = None  # Monitor: aperture, bang-bang current and each fit's threshold
    advances: dict = None   # ratio_m: advance.Advance at the code the rule at the advance keeps
    code_advance: int = None
    tried: dict = None      # code: {ratio_m: held.Held} of every code that the code rule ran

    @property
    def error(self):
        return fits.pfd_error(self.pumped, self.reset)


@dataclass
class Monitor:
    aperture: float         # s, from the sampler's block bench
    i_bb: float             # A, mean of up and down from the bang-bang pump's block bench, or None
    thresholds: dict        # ratio_m: {side: arrival phase, cycles}
    terms: dict             # ratio_m: (sampler_theta, sampler_offset)


def monitor_terms(ctx, runs, fitted, pump=True):
    """The sampler's aperture and, with pump, the bang-bang pump's current
    at the corner, from their block benches, and each fit's threshold from
    the pulses of its sweep, set on the fits."""
    aperture = advance.aperture(ctx)
    common.note(f"sampler aperture {aperture * 1e12:.2f} ps from its block bench")
    i_bb = None
    if pump:
        up, down = advance.bb_current(ctx)
        i_bb = 0.5 * (up + down)
        common.note(f"bang-bang current {i_bb * 1e6:.4f} uA from its block bench (up {up * 1e9:.2f} nA, down "
                    f"{down * 1e9:.2f} nA)")
    return set_thresholds(ctx, runs, fitted, aperture, i_bb)


def set_thresholds(ctx, runs, fitted, aperture, i_bb, thresholds=None):
    """Each fit's sampler terms from the thresholds of its sweep's pulses
    (taken from them where not given). Ratio 7 takes its terms between 6.5
    and 7.5."""
    thresholds, terms = dict(thresholds or {}), {}
    for ratio_m, run in sorted(runs.items()):
        if ratio_m == 14:
            continue
        if ratio_m not in thresholds:
            thresholds[ratio_m] = advance.sweep_threshold(run, run.sweep_folder, ctx.corner.vdd, aperture)
        fit = fitted[ratio_m]
        terms[ratio_m] = advance.sampler_terms(thresholds[ratio_m], fit.corrections["a"].null, fit.f_o)
    if 14 in fitted:
        share = share_between(13, 15, 14)
        terms[14] = tuple(terms[15][i] + share * (terms[13][i] - terms[15][i]) for i in (0, 1))
    for ratio_m, (theta, offset) in terms.items():
        fit = fitted[ratio_m]
        fit.sampler_theta, fit.sampler_offset, fit.i_bb = theta, offset, i_bb
        fit.validate()
        common.note(f"ratio {ratio_m / 2:g}: sampler threshold " + ", ".join(
                        f"side {side} {value:.4f}" for side, value in sorted(thresholds.get(ratio_m, {}).items()))
                    + f" (sampler_theta {theta:+.4f} cycles, {theta / fit.f_o * 1e12:+.2f} ps from the null, "
                    f"offset {offset * 1e12:+.2f} ps)" + (" between 6.5 and 7.5" if ratio_m == 14 else ""))
    return Monitor(aperture, i_bb, thresholds, terms)


def fits_at(ctx, chain, sweeps, monitor):
    """The model's fits at another code from its sweeps at 6.5, 7.5 and 8,
    ratio 7 between 6.5 and 7.5, with their sampler terms."""
    runs, fitted = {}, {}
    for ratio_m, run in sweeps.items():
        fitted[ratio_m], runs[ratio_m] = stable_fit(ctx, run, chain.curves, chain.vmid, chain.pumped, chain.reset)
    if 13 in runs and 15 in runs:
        runs[14] = interpolated(runs[13], runs[15], 14, chain.chosen[14])
        fitted[14] = fits.build_fit(ctx, 14, runs[14].band, chain.curves, runs[14].coefficients, runs[14].t_align,
                                    runs[14].fdiv_delay, chain.vmid, chain.pumped, chain.reset, runs[14].null)
    set_thresholds(ctx, runs, fitted, monitor.aperture, monitor.i_bb,
                   {m: values for m, values in monitor.thresholds.items() if m in sweeps and m != 14})
    return runs, fitted


def rule_at_advance(ctx, code, tried, curves, chosen, monitor, ratios):
    """Held runs at the advance at the ratios, from the code recorded for
    the corner, stepping down while the static spur there exceeds the limit
    at any of them. The sweeps of tried (runs by code) serve where they
    exist, and another code takes new sweeps for its thresholds. The code
    kept, its Advance, sweep and thresholds by ratio."""
    while True:
        if code in tried and set(ratios) <= set(tried[code]):
            swept = [tried[code][m] for m in ratios]
        else:
            swept = common.parallel(lambda m: held.measure_ratio(ctx, chosen[m], code, m, curves[chosen[m]], False),
                                    ratios)
        found = {m: (run, advance.sweep_threshold(run, run.sweep_folder, ctx.corner.vdd, monitor.aperture))
                 for m, run in zip(ratios, swept)}
        sweeps = {m: run for m, (run, _) in found.items()}
        thresholds = {m: values for m, (_, values) in found.items()}
        made = common.parallel(lambda m: advance.held_at_advance(ctx, found[m][0], curves[chosen[m]],
                                                                 monitor.aperture, found[m][1]), ratios)
        advances = dict(zip(ratios, made))
        for ratio_m, each in advances.items():
            common.note(f"ratio {ratio_m / 2:g}, code {code}: at the advance of {each.aperture * 1e12:.2f} ps "
                        f"(arrival phase {each.threshold:.4f}) the correction is {each.correction:+.5f} cycles a "
                        f"pulse ({each.spur_dbc:.1f} dBc) and g' {each.slope:.4f}, from {each.pulses} pulses")
        try:
            model.code_rule_at_advance({code: [each.correction for each in advances.values()]})
            return code, advances, sweeps, thresholds
        except model.ModelError as refused:
            if code == 0:
                common.note(f"code rule at the advance: {refused}; code 0 kept")
                return code, advances, sweeps, thresholds
            common.note(f"code rule at the advance: {refused}; one code lower")
        code -= 1


def characterise(ctx, held_runs=False, ratios=(TARGET_RATIO,) + MEASURED_RATIOS, advance_ratios=(), pump=True):
    """The blocks at the corner, run in the bench's own folder: staircases,
    pump and PFD reset, the injection runs of the code rule at the ratios,
    their fits with ratio 7 between 6.5 and 7.5, each fit's sampler
    threshold and bang-bang current, held runs at the advance at
    advance_ratios, and the cold start around the RTL on the fit of 7.5,
    which gives the band its search keeps. The model bench takes 6.5, 7.5
    and 8, the loop bench 7.5 for its code and 8 for the jitter at 5.0 GHz,
    with held runs at the advance at both and without the bang-bang pump's
    bench (pump), which its figures do not take. The fits are the sweeps'
    unless held_runs (design notes, note 4.18)."""
    if TARGET_RATIO not in ratios or not set(ratios) <= {TARGET_RATIO} | set(MEASURED_RATIOS):
        raise common.BenchError(f"ratios {ratios}: 7.5 and any of 6.5 and 8")
    # ratio 7 takes its band's curve where it lies between 6.5 and 7.5
    curves, chosen, vmid, at_vmid = tunings(ctx, tuple(ratios) + ((14,) if 13 in ratios else ()))
    common.note("bands at vmid " + ", ".join(f"{band}: {value / 1e9:.4f} GHz" for band, value in at_vmid.items()))
    common.note(f"vmid {vmid:.4f} V, bands by ratio " + ", ".join(f"{m / 2:g}: {b}" for m, b in chosen.items()))

    pumped = fits.pump(ctx)
    reset = fits.pfd_reset(ctx)
    common.note(f"static PFD error {fits.pfd_error(pumped, reset) * 1e12:+.2f} ps from the pump's own pulses and the "
                f"reset width, which the fits take, and {fits.driven_pfd_error(pumped) * 1e12:+.2f} ps with the PFD "
                f"driving the pump ({pumped['aligned_fc_0p35']:+.5f} fC a ref2 period)")
    tried = {}
    code, measured = measured_ratios(ctx, curves, chosen, vmid, pumped, reset, held_runs, ratios, tried)
    runs, fitted = dict(measured), {}
    for ratio_m in ratios:
        fitted[ratio_m], runs[ratio_m] = stable_fit(ctx, measured[ratio_m], curves, vmid, pumped, reset)
    if 13 in ratios:
        runs[14] = interpolated(runs[13], runs[15], 14, chosen[14])
        fitted[14] = fits.build_fit(ctx, 14, runs[14].band, curves, runs[14].coefficients, runs[14].t_align,
                                    runs[14].fdiv_delay, vmid, pumped, reset, runs[14].null)
        try:
            model.linearise(fitted[14])
        except model.ModelError as refused:
            common.note(f"ratio 7: the interpolated fit gives the model no stable lock ({refused}); it is taken "
                        "between the sweeps of 6.5 and 7.5")
            runs[14] = interpolated(runs[13].swept("interpolated between sweeps"),
                                    runs[15].swept("interpolated between sweeps"), 14, chosen[14])
            fitted[14] = fits.build_fit(ctx, 14, runs[14].band, curves, runs[14].coefficients, runs[14].t_align,
                                        runs[14].fdiv_delay, vmid, pumped, reset, runs[14].null)

    monitor = monitor_terms(ctx, runs, fitted, pump)
    code_advance, advances = None, {}
    if advance_ratios:
        code_advance, advances, _, _ = rule_at_advance(ctx, FIRST_CODE.get(ctx.corner.name, 3), tried, curves,
                                                       chosen, monitor, tuple(advance_ratios))

    from .. import logic_bench
    cold = logic_bench.cold_start(fitted[TARGET_RATIO], ctx.folder / COLD_FOLDER)
    return Chain(curves, chosen, vmid, at_vmid, pumped, reset, code, measured, runs, fitted, cold, monitor, advances,
                 code_advance, tried)


def product_choice(found, target_ratio=TARGET_RATIO):
    """The band and code that the product takes at a ratio: the band must be
    the one that the RTL's search kept, and the nearest at vmid, which the
    staircase gives."""
    band = found.chosen[target_ratio]
    nearest = nearest_band(found.at_vmid, common.RATIOS[target_ratio] * common.F_REF)
    if found.cold.band is None:
        raise common.BenchError("the cold start around the RTL did not say which band its search kept")
    if not band == nearest == found.cold.band:
        raise common.BenchError(f"ratio {target_ratio / 2:g}: band {band} taken, the search around the RTL kept "
                                f"band {found.cold.band}, the nearest at vmid is band {nearest}")
    return band, found.code


def noise_estimates(ctx, fitted, code):
    """NoiseSources at 4.6875 and 5.0 GHz, at the model's equilibrium on the
    fits of 7.5 and 8, each written to the bench's folder."""
    from . import noise
    estimates = {}
    for ratio_m in (15, 16):
        fit = fitted[ratio_m]
        theta, vctrl = model.equilibrium(fit)
        gain = fit.tunings[fit.band].gain(vctrl)
        estimates[ratio_m] = noise.estimate(ctx, fit.band, vctrl, fit.f_o, gain, code=code)
        (ctx.folder / f"noise_m{ratio_m}.json").write_text(json.dumps(estimates[ratio_m].to_dict(), indent=1) + "\n")
    return estimates


def main(corner_name, temp, held_runs=False):
    wall = clock.time()
    ctx = common.context("model", corner_name, temp)

    found = characterise(ctx, held_runs)
    chain = found
    curves, chosen, vmid, pumped, reset = found.curves, found.chosen, found.vmid, found.pumped, found.reset
    code, runs, fitted, cold = found.code, dict(found.runs), dict(found.fitted), found.cold
    monitor = found.monitor
    code_advance, advances, sweeps, thresholds = rule_at_advance(ctx, FIRST_CODE.get(ctx.corner.name, 3),
                                                                 found.tried, curves, chosen, monitor, ADVANCE_RATIOS)
    band, _ = product_choice(found)
    common.note(f"ratio 7.5: band {band} (the search around the RTL kept band {cold.band}), pw code {code}")
    for ratio_m, run in sorted(runs.items()):
        if ratio_m == 14:
            common.note(f"ratio 7: band {run.band}, null {run.null:.4f}, t_align {run.t_align * 1e12:.1f} ps "
                        "(interpolated)")
            continue
        held_part = ("" if run.fit is None else
                     f", held runs from " + ", ".join(f"{start:+.3f}" for start in run.starts)
                     + " cycles from the null at detunings " + ", ".join(f"{each.detuning:+.5f}" for each in run.fit.runs)
                     + " cycles a pulse")
        common.note(f"ratio {ratio_m / 2:g}: band {run.band}, {run.source} fit, null {run.null:.4f}, g'(0) "
                    f"{run.slope:.4f}, ref2 delay {run.ref2_delay * 1e12:.1f} ps, fdiv delay {run.fdiv_delay * 1e12:.1f} "
                    f"ps, centre {run.centre * 1e12:.1f} ps, t_align {run.t_align * 1e12:.1f} ps, side errors "
                    f"{run.side_errors}{held_part}")

    for ratio_m in sorted(fitted):
        fitted[ratio_m].to_json(ctx.folder / f"fit_m{ratio_m}.json")
    locked = {m: lock_at(fit) for m, fit in fitted.items()}

    for name, time_us, budget_us in cold.steps:
        common.note(f"cold start step {name}: {time_us:.3f} us, budget {budget_us:.3f} us")

    estimates = noise_estimates(ctx, fitted, code)
    budgets = {m: model.budget(fitted[m], estimates[m]) for m in estimates}
    for ratio_m, found in budgets.items():
        common.note(f"jitter at {fitted[ratio_m].f_o / 1e9:.4f} GHz by source: "
                    + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in found.items()))
    pump, line = model.against_budget(budgets[16])["pump"]
    common.note(f"charge pump and R1 at 5.0 GHz: {pump * 1e12:.3f} ps against the budget line of {line * 1e12:.1f} ps")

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
    common.figure("pump_budget_line_ps", line * 1e12)
    common.figure("half_integral_gain_db", model.half_integral_gain_db(fitted[15], estimates[15]))
    common.figure("pw_code", code)
    common.figure("band", band)
    common.figure("search_band", cold.band)
    for ratio_m, name in ((13, "6p5"), (14, "7"), (16, "8")):
        common.figure(f"band_{name}", chosen[ratio_m])
    common.figure("pfd_reset_ps", reset * 1e12)
    common.figure("pfd_error_pulsed_ps", fits.pfd_error(pumped, reset) * 1e12)
    common.figure("pfd_error_driven_ps", fits.driven_pfd_error(pumped) * 1e12)
    theta, vctrl = model.equilibrium(fitted[TARGET_RATIO])
    bandwidth, margin = fits.tracking_loop(fitted[TARGET_RATIO], vctrl)
    common.figure("tracking_bandwidth_mhz", bandwidth / 1e6)
    common.figure("tracking_phase_margin_deg", margin)
    common.figure("kvco_ghz_per_v", fitted[TARGET_RATIO].tunings[fitted[TARGET_RATIO].band].gain(vctrl) / 1e9)
    for ratio_m, name in ((13, "6p5"), (14, "7"), (15, "7p5"), (16, "8")):
        figures = model.injection_figures(fitted[ratio_m])
        # g'(0) of the held runs' decay at the measured ratios, of the
        # interpolated curve at 7
        slope = figures["slope"] if ratio_m == 14 else runs[ratio_m].slope
        common.figure(f"t_align_{name}_ps", runs[ratio_m].t_align * 1e12)
        common.figure(f"slope_{name}", slope)
        common.figure(f"injection_corner_{name}_mhz", model.injection_corner(slope) / 1e6)
        if ratio_m != 14:
            common.figure(f"held_fit_{name}", int(runs[ratio_m].fit is not None))
        common.figure(f"static_spur_{name}_dbc", figures["spur_dbc"])
        common.figure(f"null_{name}", runs[ratio_m].null)
    common.figure("null_shift_8", (runs[16].null - runs[15].null + 0.5) % 1.0 - 0.5)

    # Monitor
    advances[14] = advance.between(advances[13], advances[15], 14)
    common.note("ratio 7: the correction and slope at the advance are interpolated between 6.5 and 7.5, linear in "
                "the ring period")
    common.figure("pw_code_advance", code_advance)
    monitor_fitted = fitted
    if code_advance != code:
        common.note(f"the code rule keeps code {code} at the alignment, which the PFD mode runs, and code "
                    f"{code_advance} at the advance, whose sweeps give the monitor's fits")
        _, monitor_fitted = fits_at(ctx, chain, sweeps, replace(monitor, thresholds=thresholds))
    common.figure("sampler_aperture_ps", monitor.aperture * 1e12)
    common.figure("bb_current_ua", monitor.i_bb * 1e6)
    monitored_runs = {}
    for ratio_m, name in NAMES.items():
        fit = monitor_fitted[ratio_m]
        null = fit.corrections["a"].null
        swept_slope = -fit.corrections["a"].derivative(null + fit.sampler_theta)
        swept_value = fit.corrections["a"](null + fit.sampler_theta)

        # The held runs give the correction and its slope at the advance,
        # where the swept curve only bridges the flat part
        fit = model.slope_matched(fit, advances[ratio_m].slope, advances[ratio_m].correction)
        monitored = model.monitor_run(fit)
        common.note(f"ratio {ratio_m / 2:g}, monitor at the held runs' slope {advances[ratio_m].slope:.4f} and "
                    f"correction {advances[ratio_m].correction:+.5f} at the threshold (the swept curve's "
                    f"{swept_slope:.4f} and {swept_value:+.5f}): from the PFD's equilibrium "
                    f"{(monitored.start - fit.sampler_theta) / fit.f_o * 1e12:+.2f} ps from the threshold, first "
                    f"decision across it at {monitored.first_crossing * 1e6:.3f} us, early share "
                    f"{monitored.early_share[0]:.2f} / {monitored.early_share[1]:.2f} at even / odd instants, "
                    + ("locked" if monitored.locked else "not locked (" + "; ".join(monitored.reasons) + ")"))
        common.figure(f"monitor_pull_in_us_{name}", monitored.pull_in * 1e6)
        common.figure(f"monitor_dither_ps_{name}", monitored.dither * 1e12)
        common.figure(f"monitor_locked_{name}", int(monitored.locked))
        common.figure(f"sampler_theta_{name}", fit.sampler_theta)
        common.figure(f"spur_advance_dbc_{name}", advances[ratio_m].spur_dbc)
        common.figure(f"slope_advance_{name}", advances[ratio_m].slope)
        common.figure(f"correction_advance_{name}", advances[ratio_m].correction)
        monitored_runs[ratio_m] = monitored

    # Worst over the ratios, ratio 7 between 6.5 and 7.5
    common.figure("monitor_pull_in", max(run.pull_in for run in monitored_runs.values()) * 1e6)
    common.figure("monitor_dither", max(run.dither for run in monitored_runs.values()) * 1e12)
    common.figure("monitor_locked", int(all(run.locked for run in monitored_runs.values())))
    common.figure("slope_advance", min(each.slope for each in advances.values()))
    common.figure("spur_advance", max(each.spur_dbc for each in advances.values()))
    common.figure("side_errors", sum(runs[m].side_errors for m in (13, 15, 16)))
    for name, value in estimates[15].vtail_noise().items():
        common.figure(name, value)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.figure("bench_cpu_s", usage.ru_utime + usage.ru_stime)
    common.figure("bench_wall_s", clock.time() - wall)
    return 0
