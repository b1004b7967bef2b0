# ----------------------------------------------------------------------------
# handover.py    transistor run across the monitor's hand-over
# ----------------------------------------------------------------------------
"""The loop runs in PFD mode from the model's PFD equilibrium at ratio 7.5,
and then hands over to the injection-phase-error monitor: cp_en falls and
bb_en rises, and the bang-bang pump moves the zero node until the pulses
land on the sampler's threshold. The free runs give the whole top's CPU a
simulated ns, and the run goes on through the model's pull-in where that
fits CPU_BUDGET, or else for RUN. Over the first RUN after the hand-over
the phase's rate is compared with the model's from the same state."""

import argparse
import json
import math
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from .. import measure, model, spice
from . import common, loop

RATIO_M = 15
RATIOS = (15, 16)           # as the loop bench, whose code rule judges 8 too
PREFIX_PULSES = 8           # pulses in PFD mode before the hand-over
SETTLE_PULSES = 2           # first of them, left out of the phase's rate before the hand-over
START_PULSES = 4            # last pulses before the hand-over that give the start phase
RUN = 100e-9                # s after the hand-over, where the pull-in costs too much
CPU_BUDGET = 3600.0         # s of CPU for the run after the hand-over
PULL_IN_MARGIN = 100e-9     # s run beyond the model's pull-in
RATE_AGREEMENT = 0.20       # relative
LEAST_PULSES = 8            # in a window for a phase rate
LAST_PULSES = 40            # the run's last pulses, 20 ref2 periods, for its end phase and early shares
MIDDLE = (0.3, 0.7)         # share of vdd that a logic level may not sit between
PROBES = ("v(early_a)", "v(early_b)")
RESULT = "handover.json"
STATE = "state.json"        # the model's start and the run's times, written before the run
FIT = "fit_m15.json"
RUN_NAME = "handover"
CORNERS = ("tt", "ss", "ff")
T_REF = 1 / common.F_REF


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def _finite_series(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise common.BenchError(f"{name}: not numbers") from None
    if array.ndim != 1:
        raise common.BenchError(f"{name}: not one series")
    if not np.all(np.isfinite(array)):
        raise common.BenchError(f"{name}: NaN or infinite sample")
    return array


def wrapped(phases, null):
    """Arrival phases as cycles from the null, in [-0.5, 0.5)."""
    return (_finite_series(phases, "phases") - null + 0.5) % 1.0 - 0.5


def phase_rate(instants, theta, sides, start, stop, least=LEAST_PULSES):
    """Rate (cycles/s) of the phase at the injection instants between start
    and stop: one line whose slope both sides share, each side with its own
    offset, since the two sides settle at phases apart. least pulses must
    lie in the window."""
    instants = _finite_series(instants, "instants")
    theta = _finite_series(theta, "theta")
    sides = list(sides)
    if not instants.size == theta.size == len(sides):
        raise common.BenchError(f"{instants.size} instants, {theta.size} phases and {len(sides)} sides")
    if set(sides) - {"a", "b"}:
        raise common.BenchError(f"sides {sorted(set(sides) - {'a', 'b'})} are neither a nor b")
    if not stop > start:
        raise common.BenchError(f"window from {start:.6g} to {stop:.6g} s")
    inside = (instants >= start) & (instants <= stop)
    if np.count_nonzero(inside) < max(least, 4):
        raise common.BenchError(f"{np.count_nonzero(inside)} pulses in the window, {max(least, 4)} needed")
    side = np.array([each == "a" for each in sides])[inside]
    time = instants[inside] - start
    columns = [time]
    for chosen in (side, ~side):
        if np.count_nonzero(chosen) == 1:
            raise common.BenchError("one pulse of a side in the window, none or at least two needed")
        if chosen.any():
            columns.append(chosen.astype(float))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), theta[inside], rcond=None)
    return float(solution[0])


def slew(time, value, start, stop):
    """Slope (per s) of a line through the samples between start and stop."""
    time = _finite_series(time, "time")
    value = _finite_series(value, "value")
    if time.size != value.size:
        raise common.BenchError(f"{time.size} times and {value.size} values")
    if not stop > start:
        raise common.BenchError(f"window from {start:.6g} to {stop:.6g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3 or np.ptp(time[inside]) <= 0:
        raise common.BenchError(f"{np.count_nonzero(inside)} samples in the window, three at distinct times needed")
    slope, _ = np.polyfit(time[inside] - start, value[inside], 1)
    return float(slope)


def levels_at(time, value, instants, vdd):
    """Logic level (True high) of a wave at each instant, refused where it
    lies between the levels."""
    time = _finite_series(time, "time")
    value = _finite_series(value, "value")
    instants = _finite_series(instants, "instants")
    if time.size != value.size or time.size < 2:
        raise common.BenchError(f"{time.size} times and {value.size} values")
    order = np.argsort(time, kind="stable")
    time, value = time[order], value[order]
    if np.any(np.diff(time) <= 0):
        raise common.BenchError("repeated sample time")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise common.BenchError("an instant outside the wave")
    level = np.interp(instants, time, value) / vdd
    between = (level > MIDDLE[0]) & (level < MIDDLE[1])
    if np.any(between):
        raise common.BenchError(f"a decision at {level[between][0] * 100:.0f} % of vdd, between the levels")
    return level >= 0.5


def decisions(time, early_a, early_b, ref2_rises, start, stop, vdd):
    """Each side's decision once a ref2 period in the window, read half a
    reference period after ref2 rises: early_a changes as ref2 falls and
    early_b as it rises, so both are then settled. Returns the instants and
    the levels of side a and side b."""
    rises = np.sort(_finite_series(ref2_rises, "ref2 edges"))
    instants = rises + 0.5 * T_REF
    instants = instants[(instants >= start) & (instants <= stop)]
    if instants.size < 2:
        raise common.BenchError(f"{instants.size} ref2 periods in the window, two needed")
    return instants, levels_at(time, early_a, instants, vdd), levels_at(time, early_b, instants, vdd)


def first_change(instants, levels):
    """First instant whose level differs from the first one, or None."""
    levels = np.asarray(levels, dtype=bool)
    instants = _finite_series(instants, "instants")
    if instants.size != levels.size or instants.size == 0:
        raise common.BenchError(f"{instants.size} instants and {levels.size} levels")
    changed = np.flatnonzero(levels != levels[0])
    return float(instants[changed[0]]) if changed.size else None


def rate_error(measured, modelled):
    """Relative difference of the transistors' rate from the model's."""
    for name, value in (("measured", measured), ("modelled", modelled)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise common.BenchError(f"{name} rate {value!r}")
    if modelled == 0:
        raise common.BenchError("the model's rate is zero")
    return (measured - modelled) / abs(modelled)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_after(fit, theta, vctrl, instants):
    """The model from (theta, vctrl) with the PFD's pump off and the bang-bang
    pump on: theta, vctrl and the sampler's decision (True early) at the
    start of each instant, the first on side a."""
    ring = model.Loop(fit, theta=theta, vctrl=vctrl)
    ring.cp_en = False
    ring.bb_en = True
    thetas, levels, early = [], [], []
    for k in range(instants):
        thetas.append(ring.theta)
        levels.append(ring.vctrl)
        ring.step()
        early.append(ring.early_b if k % 2 else ring.early_a)
    return np.array(thetas), np.array(levels), np.array(early, dtype=bool)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def tree():
    """The commit the run is made on, and whether the tree holds changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=spice.ROOT).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        return "not recorded"
    return f"{head} with uncommitted changes" if dirty else head


def without_root(text):
    """Text with the project's own folder taken off the paths in it."""
    return text.replace(f"{spice.ROOT}/", "")


def shown(folder):
    """A run folder as the table shows it: inside the project relative to it, else its name."""
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(spice.ROOT))
    except ValueError:
        return folder.name


def free_cpu(folder, corner_name):
    """CPU a simulated ns (s) of the first free run of the whole top that completed."""
    stop, _ = loop.FREE_LATER.get(corner_name, (loop.FREE_STOP, loop.FREE_WINDOWS))
    for name in ("free_run0", "free_run0_3p", "free_run0_2p", "free_run1", "free_run1_3p", "free_run1_2p"):
        log = Path(folder) / name / f"{name}.log"
        if log.exists() and spice.DONE in log.read_text():
            return spice.cpu_seconds(log.read_text()) / (stop * 1e9)
    raise common.BenchError("no free run of the whole top completed, so no CPU a simulated ns")


def handover_time(first_pulse, first_side, cp_enable, pulses=PREFIX_PULSES):
    """Hand-over half a reference period before the first side-a pulse at
    least pulses after the first, and after the pump has run a reference
    period."""
    count = pulses
    while True:
        side = first_side if count % 2 == 0 else ("b" if first_side == "a" else "a")
        time = first_pulse + (count - 0.5) * T_REF
        if side == "a" and time > cp_enable + T_REF:
            return time
        count += 1


def hand_over(ctx, run_time=None):
    """The blocks and the fit at the corner, and the transistor run across
    the hand-over, whose folder holds state.json and the fit beside it."""
    target = common.RATIOS[RATIO_M] * common.F_REF

    # Blocks and the model's fit at the corner
    from .model import characterise, product_choice
    found = characterise(ctx, ratios=RATIOS, advance_ratios=(RATIO_M,))
    band, code = product_choice(found, RATIO_M)
    fit = found.fitted[RATIO_M]
    run = found.runs[RATIO_M]
    if RATIO_M in found.advances and found.code_advance == code:
        fit = model.slope_matched(fit, found.advances[RATIO_M].slope)
        slope_source = "held runs at the advance"
    else:
        slope_source = "the fit's own curve"
    null = fit.corrections["a"].null
    theta, level = model.equilibrium(fit)
    monitored = model.monitor_run(fit)
    common.note(f"band {band}, pw code {code}, {run.source} fit with its slope at the threshold from {slope_source}; "
                f"PFD equilibrium {theta / target * 1e12:+.2f} ps from the null at {level:.5f} V, sampler threshold "
                f"{fit.sampler_theta / target * 1e12:+.2f} ps; model pull-in {monitored.pull_in * 1e6:.3f} us, first "
                f"decision across at {monitored.first_crossing * 1e6:.3f} us, "
                + ("locked" if monitored.locked else "not locked (" + "; ".join(monitored.reasons) + ")"))

    # Ring free at the equilibrium's detuning
    curve = found.curves[band]
    gain = curve.gain(curve.inverse(target))
    aim = target + fit.tunings[band](level) - fit.f_o
    first = run.vctrl - (1 / run.free_period - aim) / gain
    vctrl, waves, period, _ = loop.preset(ctx, band, code, first, gain, aim, 1 / target)
    per_ns = free_cpu(ctx.folder, ctx.corner.name)

    # Timing: the first pulse at the equilibrium's phase
    late = loop.latency(waves, loop.FREE_RELEASE)
    for clearance in (loop.RELEASE_CLEARANCE,) + loop.FALLBACK_CLEARANCES:
        try:
            plan = loop.timing_plan(waves, period, late, null, run.centre, theta, clearance)
            break
        except common.BenchError as error:
            if clearance == loop.FALLBACK_CLEARANCES[-1]:
                raise
            common.note(f"timing plan at {clearance * 1e12:.0f} ps from the reference edges: {error}")
    handover = handover_time(plan.first_pulse, plan.side, plan.cp_enable)
    if run_time is None:
        whole = monitored.pull_in + PULL_IN_MARGIN
        run_time = whole if whole * 1e9 * per_ns <= CPU_BUDGET else RUN
        common.note(f"{per_ns:.1f} s of CPU a simulated ns: the model's pull-in and {PULL_IN_MARGIN * 1e9:.0f} ns "
                    f"would take {whole * 1e9 * per_ns:.0f} s against {CPU_BUDGET:.0f} s, so the run goes on "
                    f"{run_time * 1e9:.0f} ns after the hand-over")
    common.note(f"preset vctrl {vctrl:.5f} V, first pulse on inj_{plan.side} at {plan.first_pulse * 1e9:.3f} ns, "
                f"charge pump on at {plan.cp_enable * 1e9:.3f} ns, hand-over at {handover * 1e9:.3f} ns, "
                f"expected PFD error {plan.expected_error * 1e12:+.1f} ps")
    end = handover + run_time
    body = loop.deck(band, code, vctrl, plan.ref_delay, plan.release, plan.inj_enable, plan.cp_enable,
                     end + 0.5 * T_REF, True, step=loop.STEPS.get(ctx.corner.name, loop.STEP), handover=handover,
                     probes=PROBES)
    state = {"band": band, "null": null, "theta": theta, "level": level, "period": period, "gain": gain,
             "first_pulse": plan.first_pulse, "handover": handover, "end": end, "vdd": ctx.corner.vdd,
             "target": target}
    ctx.folder.mkdir(parents=True, exist_ok=True)
    (ctx.folder / STATE).write_text(json.dumps(state, indent=1) + "\n")
    fit.to_json(ctx.folder / FIT)
    loop.run_top(ctx, RUN_NAME, vctrl, body)


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

def deck_levels(text, names):
    """Static logic levels (0 or 1) of the bench's control sources in a deck."""
    found = {}
    for name in names:
        levels = re.findall(rf"(?m)^V{name} {name}_src 0 \{{([01])\*vdd\}}\s*$", text)
        if len(levels) != 1:
            raise common.BenchError(f"{len(levels)} static sources of {name} in the deck")
        found[name] = int(levels[0])
    return found


def figures_of(folder, corner_name):
    """Every figure of a finished run from its folder: the model's from the
    fit and the state written before the run, the transistors' from the
    run's deck, log and waves."""
    folder = Path(folder)
    try:
        state = json.loads((folder / STATE).read_text())
    except (OSError, ValueError) as error:
        raise common.BenchError(f"{STATE}: {error}") from None
    fit = model.Fit.from_json(folder / FIT)
    target, theta = state["target"], state["theta"]
    handover, end = state["handover"], state["end"]
    try:
        deck = (folder / RUN_NAME / f"{RUN_NAME}.sp").read_text()
        log = (folder / RUN_NAME / f"{RUN_NAME}.log").read_text()
    except OSError as error:
        raise common.BenchError(f"the run across the hand-over: {error}") from None
    if spice.DONE not in log:
        raise common.BenchError("the run across the hand-over did not complete")
    levels = deck_levels(deck, ("b3", "b2", "b1", "b0", "pw2", "pw1", "pw0"))
    band = sum(levels[f"b{bit}"] << bit for bit in range(4))
    code = sum(levels[f"pw{bit}"] << bit for bit in range(3))
    if band != state["band"]:
        raise common.BenchError(f"the deck runs band {band}, the state says {state['band']}")
    monitored = model.monitor_run(fit)
    figures = {"band": band, "pw_code": code, "run_ns": (end - handover) * 1e9, "handover_ns": handover * 1e9,
               "run_cpu_s": spice.cpu_seconds(log), "cpu_per_ns_s": free_cpu(folder, corner_name),
               "model_start_ps": theta / target * 1e12, "threshold_ps": fit.sampler_theta / target * 1e12,
               "model_pull_in_us": monitored.pull_in * 1e6,
               "model_first_crossing_us": monitored.first_crossing * 1e6, "model_locked": int(monitored.locked)}
    return figures | measured(folder / RUN_NAME, fit, **state)


def measured(folder, fit, band, null, theta, level, period, gain, first_pulse, handover, end, vdd, target):
    """Figures of the run in folder, and of the model over the same pulses
    from its equilibrium (theta, level): the rates over the first RUN after
    the hand-over, the first decision across the threshold, and the phase
    and each side's early share over the last LAST_PULSES."""
    run_time = end - handover
    early_end = handover + min(RUN, run_time)

    # Transistors
    waves = loop.Waves(folder, vdd, period)
    if waves.time[-1] < end:
        raise common.BenchError(f"the run stopped at {waves.time[-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")
    wave = measure.read_wrdata(folder / "wave.txt")
    instants, phases, sides = waves.arrivals(first_pulse - 0.1e-9, 1 / target, sides=True)
    ring_theta = wrapped(phases, null)
    before = np.flatnonzero(instants < handover)[-START_PULSES:]
    start = float(np.mean(ring_theta[before]))
    prefix = phase_rate(instants, ring_theta, sides, first_pulse + SETTLE_PULSES * T_REF, handover,
                        least=PREFIX_PULSES - SETTLE_PULSES - 1)
    rate = phase_rate(instants, ring_theta, sides, handover, early_end)
    zero = slew(waves.time, waves.zero, handover, early_end)
    centres, means = measure.edge_means(waves.time, waves.vctrl, waves.ref2)
    control = slew(centres, means, handover, early_end)
    ticks, early_a, early_b = decisions(waves.time, wave["v(early_a)"], wave["v(early_b)"], waves.ref2, handover,
                                        end, vdd)
    crossed = [time for time in (first_change(ticks, levels) for levels in (early_a, early_b)) if time is not None]
    inside = np.flatnonzero((instants >= handover) & (instants <= end))
    last = inside[-LAST_PULSES:]
    last_ticks = ticks >= instants[last[0]]

    # Model from its equilibrium over the same pulses
    count = inside.size
    model_theta, model_vctrl, model_early = model_after(fit, theta, level, count)
    model_time = handover + (np.arange(count) + 0.5) * T_REF
    model_sides = ["a" if k % 2 == 0 else "b" for k in range(count)]
    model_rate = phase_rate(model_time, model_theta, model_sides, handover, early_end)
    model_control = slew(model_time, model_vctrl, handover, early_end)
    model_crossed = np.flatnonzero(model_early != model_early[0])
    order = np.arange(count)
    model_last = order >= count - LAST_PULSES
    error = rate_error(rate, model_rate)

    to_ps = 1e12 / target
    to_ps_us = to_ps / 1e6
    figures = {"start_ps": start * to_ps, "prefix_rate_ps_per_us": prefix * to_ps_us,
               "phase_rate_ps_per_us": rate * to_ps_us, "model_phase_rate_ps_per_us": model_rate * to_ps_us,
               "rate_error_pct": error * 100, "rate_agrees": int(abs(error) <= RATE_AGREEMENT),
               "rate_span_ns": (early_end - handover) * 1e9,
               "zero_slew_mv_per_us": zero * 1e-3,
               "model_zero_slew_mv_per_us": (1 if model_early[0] else -1) * fit.i_bb / fit.c1 * 1e-3,
               "vctrl_slew_mv_per_us": control * 1e-3, "model_vctrl_slew_mv_per_us": model_control * 1e-3,
               "drift_mhz_per_us": control * gain * 1e-12,
               "model_drift_mhz_per_us": model_control * fit.tunings[band].gain(level) * 1e-12,
               "end_ps": float(np.mean(ring_theta[last])) * to_ps,
               "model_end_ps": float(np.mean(model_theta[-LAST_PULSES:])) * to_ps,
               "early_share_a": float(np.mean(early_a[last_ticks])),
               "early_share_b": float(np.mean(early_b[last_ticks])),
               "model_early_share_a": float(np.mean(model_early[model_last & (order % 2 == 0)])),
               "model_early_share_b": float(np.mean(model_early[model_last & (order % 2 == 1)]))}
    if crossed:
        figures["crossing_ns"] = (min(crossed) - handover) * 1e9
    if model_crossed.size:
        figures["model_crossing_ns"] = (model_time[model_crossed[0]] - handover) * 1e9
    common.note(f"phase {start * to_ps:+.2f} ps from the null at the hand-over against the model's "
                f"{theta * to_ps:+.2f} ps, moving {prefix * to_ps_us:+.2f} ps/us in PFD mode; over "
                f"{(early_end - handover) * 1e9:.0f} ns after it {rate * to_ps_us:+.2f} ps/us against the model's "
                f"{model_rate * to_ps_us:+.2f} ps/us ({error * 100:+.1f} %); zero node {zero * 1e-3:+.3f} mV/us, vctrl "
                f"{control * 1e-3:+.3f} mV/us; "
                + (f"decisions cross the threshold {figures['crossing_ns']:.1f} ns after the hand-over"
                   if crossed else f"no decision crosses the threshold in {run_time * 1e9:.0f} ns")
                + (f", in the model {figures['model_crossing_ns']:.1f} ns" if model_crossed.size else
                   ", nor in the model"))
    return figures


def record(folder, result):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULT).write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")


def main(corner_name, temp=None, out=None, run_ns=None, again=False):
    """The run at a corner, or with again the figures of a finished run in
    its folder measured again, and its result file."""
    wall = clock.time()
    ctx = common.context("handover", corner_name, temp)
    if out is not None:
        ctx.folder = Path(out)
    command = f"python3 -m gumlock.bench.handover --corner {corner_name}"
    result = {"corner": corner_name, "tree": tree(), "run": shown(ctx.folder), "command": command,
              "status": "failed", "reason": "", "figures": {}}
    # measured again, the run keeps the tree it was simulated on
    if again:
        try:
            result["tree"] = json.loads((ctx.folder / RESULT).read_text())["tree"]
        except (OSError, ValueError, KeyError, TypeError):
            result["tree"] = "not recorded"
    from .. import logic_bench
    try:
        if not again:
            hand_over(ctx, None if run_ns is None else run_ns * 1e-9)
        figures = figures_of(ctx.folder, corner_name)
    except (spice.SimulationError, measure.MeasureError, common.BenchError, model.ModelError,
            logic_bench.LogicBenchError) as error:
        result["reason"] = without_root(str(error))
        record(ctx.folder, result)
        return common.fail(error)
    if not again:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures |= {"bench_cpu_s": usage.ru_utime + usage.ru_stime, "bench_wall_s": clock.time() - wall}
    result |= {"status": "ran", "figures": figures}
    record(ctx.folder, result)
    for name, value in figures.items():
        common.figure(name, value)
    return 0


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

FIGURES = ["band", "pw_code", "run_ns", "run_cpu_s", "cpu_per_ns_s", "start_ps", "model_start_ps", "threshold_ps",
           "prefix_rate_ps_per_us", "rate_span_ns", "phase_rate_ps_per_us", "model_phase_rate_ps_per_us",
           "rate_error_pct", "zero_slew_mv_per_us", "model_zero_slew_mv_per_us", "vctrl_slew_mv_per_us",
           "model_vctrl_slew_mv_per_us", "drift_mhz_per_us", "model_drift_mhz_per_us", "crossing_ns",
           "model_crossing_ns", "model_first_crossing_us", "model_pull_in_us", "end_ps", "model_end_ps",
           "early_share_a", "early_share_b", "model_early_share_a", "model_early_share_b"]
OPTIONAL = {"crossing_ns", "model_crossing_ns"}
COLUMNS = ["corner", "status"] + FIGURES + ["verdict", "run", "tree", "reason"]


def read_result(path):
    """One run's result file, checked."""
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise common.BenchError(f"{path}: {error}") from None
    if not isinstance(result, dict):
        raise common.BenchError(f"{path}: not a result")
    for key in ("corner", "status", "tree", "run", "reason", "figures"):
        if key not in result:
            raise common.BenchError(f"{path}: no {key}")
    if result["status"] not in ("ran", "failed") or not isinstance(result["figures"], dict):
        raise common.BenchError(f"{path}: status {result['status']!r}")
    for name, value in result["figures"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise common.BenchError(f"{path}: figure {name} is {value!r}")
    if result["status"] == "ran":
        missing = [key for key in FIGURES if key not in OPTIONAL and key not in result["figures"]]
        if missing or "rate_agrees" not in result["figures"]:
            raise common.BenchError(f"{path}: figures {', '.join(missing or ['rate_agrees'])} missing")
    elif not result["reason"]:
        raise common.BenchError(f"{path}: a failed run without its reason")
    if Path(result["run"]).is_absolute():
        raise common.BenchError(f"{path}: the run is a machine path")
    return result


def row(result):
    figures = result["figures"]
    if result["status"] == "failed":
        verdict = "failed"
    elif figures["rate_agrees"]:
        verdict = f"rate within {RATE_AGREEMENT * 100:.0f} %"
    else:
        verdict = f"rate off by more than {RATE_AGREEMENT * 100:.0f} %"
    reason = without_root(result["reason"])
    if result["status"] == "ran" and "crossing_ns" not in figures:
        reason = f"no decision crossed the threshold in the {figures['run_ns']:.0f} ns after the hand-over"
    elif result["status"] == "ran" and figures["run_ns"] - figures["crossing_ns"] < LAST_PULSES * T_REF * 1e9:
        reason = (f"the decisions crossed the threshold {figures['run_ns'] - figures['crossing_ns']:.0f} ns before "
                  "the run's end, so its end phase and early shares are not those of a settled lock")
    cells = [result["corner"], result["status"]]
    cells += [f"{figures[key]:.6g}" if key in figures else "" for key in FIGURES]
    return cells + [verdict, result["run"], result["tree"], reason]


def table(results):
    """The table's lines: a first line naming the generator and the trees, then the rows."""
    trees = sorted({result["tree"] for result in results})
    lines = ["# generated by gumlock/bench/handover.py (make handover) from the transistor runs across the "
             f"monitor's hand-over on commit {' and '.join(trees)}, schematic; do not edit",
             ",".join(COLUMNS)]
    for result in results:
        lines.append(",".join(_cell(str(cell)) for cell in row(result)))
    return "\n".join(lines) + "\n"


def _cell(text):
    return f'"{text.replace(chr(34), chr(34) * 2)}"' if any(mark in text for mark in ',"\n') else text


def write_table(path, runs, corners=CORNERS):
    """The table from each corner's run folder under runs; a corner whose run
    left no result is recorded as failed."""
    results = []
    for corner in corners:
        found = Path(runs) / corner / RESULT
        if found.exists():
            results.append(read_result(found))
        else:
            results.append({"corner": corner, "status": "failed", "tree": tree(), "run": shown(found.parent),
                            "reason": "the run left no result", "figures": {}})
    Path(path).write_text(table(results))


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="gumlock.bench.handover")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--run-ns", type=float, help="ns after the hand-over, in place of the CPU rule")
    parser.add_argument("--again", action="store_true", help="measure the finished run in the folder again")
    parser.add_argument("--table", type=Path, help="write the table from the runs under --runs and stop")
    parser.add_argument("--runs", type=Path, default=spice.ROOT / "runs" / "handover")
    return parser.parse_args(argv)


if __name__ == "__main__":
    options = arguments()
    if options.table:
        try:
            write_table(options.table, options.runs)
        except common.BenchError as failure:
            sys.exit(common.fail(failure))
        sys.exit(0)
    sys.exit(main(options.corner, options.temp, options.out, options.run_ns, options.again))
