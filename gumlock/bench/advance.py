# ----------------------------------------------------------------------------
# advance.py    pulse geometry and held runs at the advance
# ----------------------------------------------------------------------------
"""The advance of a pulse is the pulled output's natural fall less the
switches' turn-on. The natural fall is extrapolated at the free period from
the pulled output's falls before the pulse (p1 for side a, n1 for side b,
where the differential output of cell 1 crosses zero), and the turn-on is
the 50 % rising crossing of inj_clk, the replica of the switch-gate drive.
Advance and arrival phase move together, so advance + arrival x T is one
constant of the run, and the sampler's threshold is the arrival phase whose
advance equals the sampler's aperture. A run with vctrl held, whose pulses
walk through that phase, gives the correction and its slope there."""

import math
import re
from dataclasses import dataclass

import numpy as np

from .. import measure, model, spice
from . import common, fits, held, injection, lockfit

# The decided instant may lie before the clock's mid-swing, so the aperture
# takes either sign
APERTURE_LIMIT = 50e-12
BB_LEVEL = "mid"            # zero node at half the supply, near the lock's vctrl
FALLS = 3                   # falls before a pulse that its natural fall is extrapolated from
GUARD = 0.25                # of a period before the turn-on, which the pulse cannot yet have moved
RIGID = 2e-12               # s, largest spread of advance + arrival x T over a run's pulses
PULSES = 12                 # a held run at the advance
START_OFFSET = 0.03         # cycles after the threshold for the first pulse, on the late side
# The free run reads the detuning to about 0.002 of a cycle a pulse (its
# windows agree to 3e-4), so the ring is held well slow. The pulses then
# walk earlier through the threshold, where the correction is about 0.002,
# and settle beyond it where the correction meets the detuning.
DETUNING = 0.0045           # cycles a pulse that the held ring runs slow
DETUNINGS = (0.002, 0.009)  # cycles a pulse slow, the span a free run may land in
FREE_RUNS = 2
FASTER = 2                  # speed of the second run where the first stops short of the aperture
WINDOW = 4e-12              # s either side of the aperture, for the line through the pulses there
LINE_PULSES = 3
CURVE_PULSES = 5            # least pulses for a parabola in place of the line
CARRY = 1e-12               # s, farthest that the line is carried beyond the nearest pulse


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def natural_fall(falls, instant, period, count=FALLS, guard=GUARD):
    """The pulled output's fall nearest an instant, carried forward at the
    free period from its last count falls at least guard periods before it."""
    falls = np.asarray(falls, dtype=float)
    for name, value in (("instant", instant), ("period", period)):
        if not math.isfinite(value):
            raise common.BenchError(f"natural fall: {name} {value} is not finite")
    if not period > 0:
        raise common.BenchError(f"natural fall: period {period} is not positive")
    if not np.all(np.isfinite(falls)) or np.any(np.diff(falls) <= 0):
        raise common.BenchError("natural fall: the falls are not finite and increasing")
    before = falls[falls < instant - guard * period]
    if before.size < count:
        raise common.BenchError(f"natural fall: {before.size} falls before {instant:.4g} s, {count} needed")
    last = before[-count:]
    estimates = last + np.round((instant - last) / period) * period
    if np.ptp(estimates) > 0.25 * period:
        raise common.BenchError("natural fall: the falls before the pulse do not keep the free period")
    return float(np.mean(estimates))


def turn_ons(time, wave, every, vdd):
    """The switches' turn-on of each pulse (centre, width, side): the inj_clk
    rise before its centre where the run holds inj_clk, else the side's own
    50 % rise."""
    clock = wave.get("v(inj_clk)")
    if clock is None:
        return [centre - 0.5 * width for centre, width, _ in every]
    rises = measure.crossings(time, clock, 0.5 * vdd, "rise")
    found = []
    for centre, width, _ in every:
        near = rises[(rises <= centre) & (rises > centre - max(width, 20e-12))]
        if near.size != 1:
            raise common.BenchError(f"{near.size} inj_clk rises in the pulse centred at {centre:.5g} s")
        found.append(float(near[0]))
    return found


def pulse_advances(folder, found, period, vdd):
    """Advance (s) of each pulse of an injection run's curve, in its order."""
    wave = measure.read_wrdata(folder / "wave.txt")
    time = wave["time"]
    for name in ("v(xring.p1)", "v(xring.n1)"):
        if name not in wave:
            raise common.BenchError(f"{folder.name}: the run did not write {name}")
    pulses_a = injection.pulses(time, wave["v(inj_a)"], vdd)
    pulses_b = injection.pulses(time, wave["v(inj_b)"], vdd)
    every = sorted([(centre, width, "a") for centre, width in pulses_a]
                   + [(centre, width, "b") for centre, width in pulses_b])[:len(found.arrival)]
    if [side for _, _, side in every] != list(found.sides):
        raise common.BenchError(f"{folder.name}: the pulses' sides differ from the curve's")
    falls = {"a": measure.differential_crossings(time, wave["v(xring.p1)"], wave["v(xring.n1)"], "fall"),
             "b": measure.differential_crossings(time, wave["v(xring.p1)"], wave["v(xring.n1)"], "rise")}
    ons = turn_ons(time, wave, every, vdd)
    return np.array([natural_fall(falls[side], on, period) - on for on, (_, _, side) in zip(ons, every)])


def constant(arrival, advance, period):
    """advance + arrival x T over a run's pulses, a constant of the ring and
    the injector, wrapped into one period; its circular mean and spread (s)."""
    arrival = np.asarray(arrival, dtype=float)
    advance = np.asarray(advance, dtype=float)
    if arrival.ndim != 1 or arrival.shape != advance.shape or arrival.size == 0:
        raise common.BenchError(f"{arrival.size} arrival phases for {advance.size} advances")
    if not (np.all(np.isfinite(arrival)) and np.all(np.isfinite(advance))) or not period > 0:
        raise common.BenchError("arrival phases, advances or the period not finite")
    share = (advance / period + arrival) % 1.0
    mean = math.atan2(np.mean(np.sin(2 * np.pi * share)), np.mean(np.cos(2 * np.pi * share))) / (2 * np.pi) % 1.0
    spread = float(np.max(np.abs(lockfit.wrap(share - mean)))) * period
    if spread > RIGID:
        raise common.BenchError(f"advance + arrival x T spreads {spread * 1e12:.2f} ps over the pulses, "
                                f"limit {RIGID * 1e12:g} ps")
    return mean * period, spread


def threshold(arrival, advance, period, aperture):
    """Arrival phase (cycles) whose advance is the aperture."""
    total, _ = constant(arrival, advance, period)
    if not math.isfinite(aperture) or not abs(aperture) < 0.5 * period:
        raise common.BenchError(f"aperture {aperture} s is not within half a period")
    return float(((total - aperture) / period) % 1.0)


def advance_at(phase, total, period):
    """Advance (s) of a pulse arriving at phase, from the run's constant, within half a period."""
    return float(lockfit.wrap(total / period - phase)) * period


def side_thresholds(found, advances, period, aperture):
    """The threshold of each side that the curve holds, cycles."""
    sides = np.array(found.sides)
    return {side: threshold(found.arrival[sides == side], advances[sides == side], period, aperture)
            for side in sorted(set(found.sides))}


def sampler_terms(thresholds, null, f_o):
    """sampler_theta (cycles from the null) and sampler_offset (s) of the
    model from the sides' thresholds: the offset carries half their
    difference, added on side a and taken off on side b."""
    if not thresholds or set(thresholds) - {"a", "b"}:
        raise common.BenchError(f"thresholds of sides {sorted(thresholds)}")
    theta = {side: float(lockfit.wrap(value - null)) for side, value in thresholds.items()}
    if len(theta) == 1:
        return theta["a"], 0.0
    difference = float(lockfit.wrap(theta["b"] - theta["a"]))
    return theta["a"] + 0.5 * difference, 0.5 * difference / f_o


# ----------------------------------------------------------------------------
# Sampler and bang-bang pump
# ----------------------------------------------------------------------------

def block_bench(ctx, name, narrow=None):
    """A block bench (benches/blocks/NAME.sp) run in the bench's own folder
    with the cells its first line names; its log. narrow is a pair of texts
    of which the first, which the bench must hold once, becomes the second.
    Under signoff the cells come from the netlist that signoff hands over,
    the kit's added where missing."""
    path = spice.ROOT / "benches" / "blocks" / f"{name}.sp"
    body = path.read_text()
    if narrow is not None:
        if body.count(narrow[0]) != 1:
            raise common.BenchError(f"{path.name} holds {narrow[0]!r} {body.count(narrow[0])} times, once needed")
        body = body.replace(*narrow)
    found = re.search(r"(?m)^\*\s*cells:\s*(.+)$", body)
    if not found:
        raise common.BenchError(f"{path.name}: no '* cells:' line")
    cells = found[1].split()
    if ctx.under_signoff:
        missing = [cell for cell in cells if not re.search(rf"(?im)^\.subckt\s+{cell}\s", ctx.netlist_text)]
        own = [cell for cell in missing if not cell.endswith("_ASAP7_75t_L")]
        if own:
            raise common.BenchError(f"the netlist from signoff holds no {', '.join(own)} for the {name} bench")
        text = ctx.netlist_text + (spice.kit_cells(missing) if missing else "")
    else:
        text = spice.netlist(cells)
    _, log = spice.run(common.with_netlist(ctx, text), name, body)
    return log


def aperture(ctx):
    """The sampler's aperture (s) at the corner, from its block bench."""
    return sampler_aperture(block_bench(ctx, "sampler"))


def bb_current(ctx):
    """The bang-bang pump's up and down currents (A) at the corner, from its
    block bench at the zero node's middle level."""
    bench = spice.ROOT / "benches" / "blocks" / "bbpump.sp"
    return pump_currents(block_bench(ctx, "bbpump", middle_level(bench.read_text())))


def sampler_aperture(text):
    """The aperture (s) from the sampler bench's log, which must hold no
    failed pulse, no decision out of order and both directions bracketed."""
    name = "sampler"
    for figure, wanted in (("failures", 0), ("order_errors", 0), ("bracketed", 1)):
        value = fits.printed(text, figure, name)
        if value != wanted:
            raise common.BenchError(f"the {name} bench printed {figure} = {value:g}, {wanted} needed")
    value = fits.printed(text, "aperture_ps", name) * 1e-12
    if not abs(value) < APERTURE_LIMIT:
        raise common.BenchError(f"the {name} bench's aperture {value * 1e12:g} ps is beyond "
                                f"{APERTURE_LIMIT * 1e12:g} ps of its clock")
    return value


# The bench's loop over the zero node's levels, as each form of it is cut to
# the middle level, which is near the lock's vctrl, for a third of its CPU
LEVEL_LOOPS = (("foreach run 1 2 3", "foreach run 1"),
               ("foreach level 0p15 mid top", f"foreach level {BB_LEVEL}"))


def middle_level(text):
    """The pair that narrows the bang-bang pump bench to its middle level."""
    found = [pair for pair in LEVEL_LOOPS if text.count(pair[0]) == 1]
    if len(found) != 1:
        raise common.BenchError("the bang-bang pump bench holds no loop over its levels that can be "
                                "cut to the middle one")
    return found[0]


def pump_currents(text):
    """Up and down current (A) at the middle level from the bang-bang pump
    bench's log, which must hold no failed check."""
    name = "bang-bang pump"
    failures = fits.printed(text, "failures", name)
    if failures != 0:
        raise common.BenchError(f"the {name} bench printed failures = {failures:g}")
    up = fits.printed(text, f"iup_na_{BB_LEVEL}", name) * 1e-9
    down = fits.printed(text, f"idn_na_{BB_LEVEL}", name) * 1e-9
    if not (up > 0 and down > 0):
        raise common.BenchError(f"{name} currents {up * 1e9:g} and {down * 1e9:g} nA not positive")
    return up, down


# ----------------------------------------------------------------------------
# Held run at the advance
# ----------------------------------------------------------------------------
# The ring is held slow and its first pulse lands after the threshold, where
# the correction is smaller than the detuning, so the pulses walk earlier
# through the threshold and on to the phase where the correction meets the
# detuning. The pulses near the aperture sample the correction there at the
# slip rates of a pull-in.

@dataclass
class Advance:
    """The correction where the pulses land at the sampler's threshold."""
    ratio_m: int
    code: int
    aperture: float         # s
    threshold: float        # arrival phase, cycles, from the sweep's geometry
    correction: float       # cycles a pulse at the threshold
    slope: float            # g' a pulse at the threshold
    detuning: float         # cycles a pulse of the held run
    pulses: int = 0         # pulses near the aperture that the line took

    @property
    def spur_dbc(self):
        return model.spur_dbc(2 * math.pi * self.correction)


def local_line(advances, corrections, aperture, period, window=WINDOW):
    """Correction (cycles) and slope g' at the aperture, from a line or a
    parabola through the pulses whose advance lies within window of it, on
    both sides or reaching within CARRY of it. A later fall (larger advance)
    is an earlier arrival, where the correction is larger, so
    g' = T dc/d(advance)."""
    advances = np.asarray(advances, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if advances.ndim != 1 or advances.shape != corrections.shape:
        raise common.BenchError(f"{advances.size} advances for {corrections.size} corrections")
    values = (aperture, period, window)
    if not (np.all(np.isfinite(advances)) and np.all(np.isfinite(corrections))) or not all(
            math.isfinite(value) for value in values) or not period > 0:
        raise common.BenchError("advances, corrections, aperture or period not finite")
    near = np.abs(advances - aperture) <= window
    found = advances[near]
    nearest = float(np.min(np.abs(found - aperture))) if found.size else math.inf
    if found.size < LINE_PULSES or not (found.min() < aperture < found.max() or nearest <= CARRY):
        listed = ", ".join(f"{value * 1e12:+.2f}" for value in advances)
        raise common.BenchError(f"{found.size} pulses within {window * 1e12:g} ps of the aperture "
                                f"{aperture * 1e12:.2f} ps, the nearest {nearest * 1e12:.2f} ps from it; at least "
                                f"{LINE_PULSES} needed, on both sides of it or within {CARRY * 1e12:g} ps "
                                f"(advances {listed} ps)")
    # The correction bends up from the flat part, so a parabola through five
    # or more pulses gives the slope at the aperture itself
    terms = np.polyfit(found - aperture, corrections[near], 2 if found.size >= CURVE_PULSES else 1)
    value, rise = terms[-1], terms[-2]
    slope = float(rise * period)
    if not 0 < slope < 1:
        raise common.BenchError(f"slope {slope:.4f} at the aperture outside 0 to 1")
    return float(value), slope, int(found.size)


def sweep_threshold(run, folder, vdd, aperture_s):
    """The sides' thresholds from the sweep's pulses, cycles."""
    advances = pulse_advances(folder, run.sweep, run.sweep.free_period, vdd)
    return side_thresholds(run.sweep, advances, run.sweep.free_period, aperture_s)


def held_at_advance(ctx, run, curve, aperture_s, thresholds):
    """A run with vctrl held DETUNING slow, whose pulses pass the threshold.
    Where they stop short of it, a second run walks twice as fast from half
    as far."""
    aim = float(np.angle(np.mean(np.exp(2j * np.pi * np.array(list(thresholds.values()))))) / (2 * np.pi) % 1.0)
    name = f"advance_pw{run.code}_m{run.ratio_m}"
    for speed in (1, FASTER):
        detuning, period, advances, corrections = walk(ctx, run, curve, aim, name + ("" if speed == 1 else "_faster"),
                                                      speed)
        common.note(f"{name}: {reach(advances, corrections, period)}")
        if speed == 1 and np.max(advances) < aperture_s - CARRY:
            common.note(f"{name}: the pulses stop {(aperture_s - np.max(advances)) * 1e12:.2f} ps short of the "
                        "aperture; run again faster")
            continue
        break
    correction, slope, used = local_line(advances, corrections, aperture_s, period)
    return Advance(run.ratio_m, run.code, aperture_s, aim, correction, slope, detuning, used)


def walk(ctx, run, curve, aim, name, speed=1):
    """Free runs and a held run whose first pulse lands START_OFFSET / speed
    after the aim, with the ring DETUNING x speed slow; its detuning, free
    period, and each pulse's advance and correction."""
    ratio_m, band, code = run.ratio_m, run.band, run.code
    ratio = common.RATIOS[ratio_m]
    target = ratio * common.F_REF
    wanted, window = DETUNING * speed, tuple(value * speed for value in DETUNINGS)

    # The staircase's ring and this deck's differ by a fraction of a per cent,
    # which the sweep's own free period measures; a second free run moves
    # the ring into the window where the first lands outside
    scale = (1 / run.sweep.free_period) / curve(run.sweep_vctrl)
    vctrl = curve.inverse(target * (1 - wanted / ratio) / scale)
    gain = curve.gain(vctrl) * scale
    for attempt in range(FREE_RUNS):
        free = held.free_run(ctx, band, code, ratio_m, vctrl, f"free_{name}" + (f"_{attempt}" if attempt else ""),
                             False)
        detuning = lockfit.detuning(free.period, ratio)
        if window[0] <= -detuning <= window[1]:
            break
        if attempt < FREE_RUNS - 1:
            vctrl += (-wanted - detuning) / ratio * target / gain
        elif detuning < 0:
            # Slow at all, so the pulses still walk towards the threshold; the
            # line through them says whether they reached it
            common.note(f"{name}: the free ring runs {detuning:+.5f} cycles a pulse from lock, outside "
                        f"{window[0]:g} to {window[1]:g} slow after {FREE_RUNS} free runs; taken")
        else:
            raise common.BenchError(f"{name}: the free ring runs {detuning:+.5f} cycles a pulse from lock, not "
                                    f"slow, after {FREE_RUNS} free runs")

    found, _, folder = held.held_run(ctx, band, code, ratio_m, free, (aim + START_OFFSET / speed) % 1.0, run.centre,
                                     f"held_{name}", False, PULSES, settle=False)
    advances = pulse_advances(folder, found, free.period, ctx.corner.vdd)
    constant(found.arrival, advances, free.period)
    common.note(f"{name}: detuning {detuning:+.5f} cycles a pulse, pulses at advances "
                + ", ".join(f"{value * 1e12:+.1f}" for value in advances) + " ps with corrections "
                + ", ".join(f"{value:+.4f}" for value in found.correction))
    return detuning, free.period, advances, np.asarray(found.correction, dtype=float)


def reach(advances, corrections, period, wanted=0.2):
    """Where along a held run's pulses a parabola through all of them
    reaches the slope wanted, as a note for the sampler's design."""
    advances = np.asarray(advances, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if advances.ndim != 1 or advances.shape != corrections.shape or advances.size < 3:
        raise common.BenchError(f"{advances.size} advances for {corrections.size} corrections, at least 3 needed")
    if not (np.all(np.isfinite(advances)) and np.all(np.isfinite(corrections))):
        raise common.BenchError("advances or corrections not finite")
    terms = np.polyfit(advances, corrections, 2)
    slopes = (2 * terms[0] * advances + terms[1]) * period
    if np.any(slopes >= wanted):
        first = float(np.min(advances[slopes >= wanted]))
        return f"slope {wanted:g} reached by {first * 1e12:+.1f} ps of advance"
    return (f"slope {float(np.max(slopes)):.3f} at most, at {float(advances[np.argmax(slopes)]) * 1e12:+.1f} ps "
            f"of advance, the run's farthest")


def between(low, high, ratio_m):
    """An Advance for a ratio between two measured ones, linear in the ring period."""
    period = 1 / (common.RATIOS[ratio_m] * common.F_REF)
    periods = [1 / (common.RATIOS[each.ratio_m] * common.F_REF) for each in (low, high)]
    if not min(periods) < period < max(periods):
        raise common.BenchError(f"ratio {ratio_m} does not lie between {low.ratio_m} and {high.ratio_m}")
    share = (period - periods[1]) / (periods[0] - periods[1])

    def mix(first, second):
        return second + share * (first - second)

    return Advance(ratio_m, low.code, mix(low.aperture, high.aperture), math.nan, mix(low.correction, high.correction),
                   mix(low.slope, high.slope), math.nan)
