# ----------------------------------------------------------------------------
# sampler.py    aperture, offset and kickback of the ring's sampler
# ----------------------------------------------------------------------------
"""The sampler on the ring tap's own slew. The injection deck with the
switches held off gives the tap's slew and the ring's phase shift from
clocking the sampler. Ten seeded samplers beside a nominal one, each on a
differential ramp through a source resistance, give the time-referred
offset, and refbuf, refdiv2 and injgen then clock the sampler at every pw
code while the ramp crosses at a bisected offset from inj_clk."""

import math
import re
import resource
from dataclasses import dataclass, replace

import numpy as np

from .. import measure, mismatch, spice
from . import common, injection

CODES = range(8)
SEEDS = range(1, 11)
NOMINAL_WINDOW = 16e-12     # half width of the nominal sampler's first bracket about the design aperture
WINDOW = 2.5e-12            # the same for each seed, about the nominal sampler's thresholds
SEARCH = 1.5e-12            # the same for the aperture search, about the nominal sampler's on the bench edge
RESOLUTION = 0.45e-12       # widest bracket accepted, its middle within 0.23 ps of every point in it
# The crossing at the pins moves by up to 0.2 ps from run to run with the
# sampler's kickback, so a step can land off its bracket's middle. The
# searches run on until every bracket is narrow, a few steps more at most.
EXTRA_STEPS = 3
# A threshold beyond its first bracket opens the bracket by the bracket's
# width, and the searches have the steps for it to open twice.
OPENINGS = 3
# The threshold itself moves by a few hundredths of a ps from run to run,
# with the last decisions held in the latch and the lag's estimate. A
# contradiction up to this size is taken as the threshold's position.
JITTER = 0.1e-12
SWING = 0.6                 # differential ramp end to end about zero, V, as the tap's
SOURCE = "300"              # of the order of a ring cell's output resistance at its crossing

# kickback deck: ring and injection path with the switches held off
# The reference runs at twice its rate here, so twice the pulses fall in one
# run and their phases lie twice as close. Each pulse is still followed by
# three ring cycles, which its phase shift is read from.
KICK_PERIOD = 0.8e-9
KICK_PULSES = 10
KICK_FIRST = 1.6e-9         # first pulse's reference edge, after the ring's start-up
KICK_STEP = "3p"
RATIO_M = 15
# Bands that held 4.6875 GHz nearest mid-range in the recorded loop runs
# (injection.FIRST_BAND), with vctrl at mid-range, where the ring runs near
# it. The exact frequency does not matter: the pulses land at drifting
# phases, and the worst shift over them is taken.
KICK_BAND = injection.FIRST_BAND

# aperture deck: one pulse a reference period, after a first one to settle
# The reference runs at twice its rate here. The pulse path has settled
# 0.3 ns after each edge at every corner, and each clock edge is timed
# against its own inj_clk, so only the bench's length changes.
APERTURE_PERIOD = 0.8e-9
REF_DELAY = 0.1e-9
FIRST_EDGE = 1       # settling pulses before the measured ones
READ_AFTER = 0.3e-9  # decision read this long after the clock edge
CODE_AHEAD = 0.3e-9  # pw code set this long before its pulse's reference edge

# offset deck: a bench clock with the edges of inj_clk's driver
OFFSET_PERIOD = 0.25e-9
OFFSET_FIRST = 0.15e-9
OFFSET_WIDTH = 40e-12
OFFSET_PULSES = 3           # a settling pulse, then a rising and a falling ramp
# A decision next to the threshold at ss still lay between the rails half a
# period after its edge, so each is read just before the next edge.
OFFSET_READ = 0.85


class SamplerError(common.BenchError):
    """A sampler run whose figures cannot be read."""


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def design_aperture(netlist):
    """The aperture_ps parameter inside the sampler subcircuit, in seconds."""
    found = re.search(r"(?ims)^\.subckt\s+sampler\b.*?^\.ends\b", netlist)
    if not found:
        raise SamplerError("the netlist holds no sampler subcircuit")
    value = re.findall(r"(?im)^\.param\s+aperture_ps\s*=\s*([-+0-9.eE]+)\s*$", found[0])
    if len(value) != 1:
        raise SamplerError(f"the sampler holds {len(value)} aperture_ps parameters, one expected")
    return float(value[0]) * 1e-12


def tap_slew(time, plus, minus, start):
    """Mean differential slew of plus - minus at its zero crossings after
    start, in V/s, and the common mode there."""
    time = np.asarray(time, dtype=float)
    plus, minus = np.asarray(plus, dtype=float), np.asarray(minus, dtype=float)
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise SamplerError("NaN in the tap's waveform")
    difference = plus - minus
    slopes, levels = [], []
    for edge in ("rise", "fall"):
        for instant in measure.crossings(time, difference, 0.0, edge):
            if instant < start:
                continue
            index = int(np.searchsorted(time, instant))
            if index < 1 or index >= time.size:
                continue
            slopes.append(abs((difference[index] - difference[index - 1]) / (time[index] - time[index - 1])))
            levels.append(float(np.interp(instant, time, 0.5 * (plus + minus))))
    if len(slopes) < 4:
        raise SamplerError(f"{len(slopes)} tap crossings after {start:.3g} s, at least 4 needed")
    return float(np.mean(slopes)), float(np.mean(levels))


def clock_edges(time, clk, vdd, count, after=0.0):
    """The first count rising half-vdd crossings of the clock after the given time."""
    edges = measure.crossings(time, clk, 0.5 * vdd, "rise")
    edges = edges[edges > after]
    if edges.size < count:
        raise SamplerError(f"{edges.size} clock edges, {count} expected")
    return edges[:count]


def crossing_offsets(time, difference, edges, directions, limit=0.2e-9):
    """Offset of each pulse's ramp crossing from its clock edge: the
    crossing of the given direction ('rise' or 'fall') nearest the edge,
    which must lie within limit of it."""
    if len(edges) != len(directions):
        raise SamplerError(f"{len(edges)} clock edges for {len(directions)} ramps")
    found = []
    for edge, direction in zip(edges, directions):
        instants = measure.crossings(time, difference, 0.0, direction)
        if instants.size == 0:
            raise SamplerError(f"no {direction} crossing of the ramp")
        nearest = instants[int(np.argmin(np.abs(instants - edge)))]
        if abs(nearest - edge) > limit:
            raise SamplerError(f"the ramp's {direction} crossing lies {(nearest - edge) * 1e12:.0f} ps "
                               f"from its clock edge")
        found.append(float(nearest - edge))
    return found


def pin_lag(time, difference, instant, direction, limit=50e-12):
    """How much later the ramp crosses at the pins than at its source
    instant: the crossing of the given direction nearest it, which must lie
    within limit of it."""
    instants = measure.crossings(time, difference, 0.0, direction)
    if instants.size == 0:
        raise SamplerError(f"no {direction} crossing of the ramp")
    nearest = float(instants[int(np.argmin(np.abs(instants - instant)))])
    if abs(nearest - instant) > limit:
        raise SamplerError(f"the ramp's {direction} crossing lies {(nearest - instant) * 1e12:.0f} ps from "
                           f"its source's")
    return nearest - instant


def decisions(time, early, early_n, instants, vdd):
    """Each decision read at the given instants: True for early. The two
    outputs must sit on opposite sides of vdd/2, each within a fifth of vdd
    of its rail."""
    found = []
    for instant in instants:
        high = float(np.interp(instant, time, early))
        low = float(np.interp(instant, time, early_n))
        if not (math.isfinite(high) and math.isfinite(low)):
            raise SamplerError(f"NaN in the decision at {instant:.4g} s")
        if high > 0.8 * vdd and low < 0.2 * vdd:
            found.append(True)
        elif high < 0.2 * vdd and low > 0.8 * vdd:
            found.append(False)
        else:
            raise SamplerError(f"no clear decision at {instant:.4g} s (early {high:.3f} V, early_n {low:.3f} V)")
    return found


@dataclass
class Bracket:
    """Offsets known to lie before (low) and after (high) the aperture."""
    low: float
    high: float
    moved_low: bool = False
    moved_high: bool = False

    @property
    def middle(self):
        return 0.5 * (self.low + self.high)

    @property
    def width(self):
        return self.high - self.low


def narrowed(bracket, offset, direction, early):
    """The bracket after a decision on a ramp crossing at offset. A rising
    ramp still below zero at the aperture (crossing after it) reads late,
    a falling one reads early. A decision beyond the bracket's far end by
    JITTER or less leaves the threshold between the two."""
    if direction not in ("rise", "fall"):
        raise SamplerError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if not math.isfinite(offset):
        raise SamplerError("the crossing offset is not finite")
    before = early if direction == "rise" else not early
    if before:
        if offset >= bracket.high:
            if offset - bracket.high > JITTER:
                raise SamplerError(f"a crossing at {offset * 1e12:.2f} ps read before the aperture, beyond the "
                                   f"bracket's upper end at {bracket.high * 1e12:.2f} ps")
            return Bracket(bracket.high, offset, True, True)
        return replace(bracket, low=max(bracket.low, offset), moved_low=bracket.moved_low or offset >= bracket.low)
    if offset <= bracket.low:
        if bracket.low - offset > JITTER:
            raise SamplerError(f"a crossing at {offset * 1e12:.2f} ps read after the aperture, below the "
                               f"bracket's lower end at {bracket.low * 1e12:.2f} ps")
        return Bracket(offset, bracket.low, True, True)
    return replace(bracket, high=min(bracket.high, offset), moved_high=bracket.moved_high or offset <= bracket.high)


def finished(bracket):
    """A bracket narrowed to the resolution with decisions on both sides."""
    return bracket.width <= RESOLUTION and bracket.moved_low and bracket.moved_high


def extended(bracket, reach):
    """A bracket narrowed to the resolution against an end that no decision
    moved, opened by reach beyond that end. Any other comes back as it is."""
    if bracket.width > RESOLUTION or bracket.moved_low == bracket.moved_high:
        return bracket
    if bracket.moved_low:
        return Bracket(bracket.low, bracket.high + reach, True, False)
    return Bracket(bracket.low - reach, bracket.high, False, True)


def settled(bracket):
    """The threshold from a bracket narrowed to the resolution. A bracket
    that one side's decisions never moved holds no threshold and fails."""
    if not (bracket.moved_low and bracket.moved_high):
        side = "before" if bracket.moved_low else "after"
        raise SamplerError(f"every crossing from {bracket.low * 1e12:.2f} to {bracket.high * 1e12:.2f} ps "
                           f"read {side} the aperture")
    if bracket.width > RESOLUTION:
        raise SamplerError(f"the bracket is {bracket.width * 1e12:.3f} ps wide, at most "
                           f"{RESOLUTION * 1e12:.2f} ps accepted")
    return bracket.middle


def offset_free(rise, fall):
    """Aperture and time-referred offset from the apertures read on a
    rising and a falling ramp. An input offset moves the two apart by
    twice the offset over the slew."""
    return 0.5 * (rise + fall), 0.5 * (fall - rise)


def offset_figures(offsets):
    """Sigma about zero (nothing trims the mean) and the offset of largest
    magnitude, with its sign, over the seeds' time-referred offsets."""
    values = np.asarray(list(offsets), dtype=float)
    if values.size < 2:
        raise SamplerError(f"{values.size} seeds, at least 2 needed")
    if not np.all(np.isfinite(values)):
        raise SamplerError("a seed's offset is not finite")
    return float(np.sqrt(np.mean(values ** 2))), float(values[int(np.argmax(np.abs(values)))])


def aperture_error(apertures, design):
    """The largest |aperture - design| over the codes, and its code."""
    if not apertures:
        raise SamplerError("no aperture measured")
    if not all(math.isfinite(value) for value in apertures.values()):
        raise SamplerError("an aperture is not finite")
    code = max(apertures, key=lambda each: abs(apertures[each] - design))
    return abs(apertures[code] - design), code


def phase_shifts(clocked, held, pulses, period):
    """The kickback's phase shift at each pulse, in ring cycles: the change
    across the pulse in how far the clocked run's ring edges lead the held
    run's. Edges closer than a third of a period to a pulse are left out."""
    clocked, held = np.asarray(clocked, dtype=float), np.asarray(held, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if clocked.size < 4 or held.size < 4 or pulses.size < 1:
        raise SamplerError("too few ring edges or pulses to measure the kickback")
    if not (np.all(np.isfinite(clocked)) and np.all(np.isfinite(held)) and np.all(np.isfinite(pulses))):
        raise SamplerError("NaN among the ring edges or pulses")
    if not period > 0:
        raise SamplerError("the ring period must be above zero")
    count = min(clocked.size, held.size)
    clocked, held = clocked[:count], held[:count]
    if np.max(np.abs(clocked - held)) > 0.25 * period:
        raise SamplerError("the two runs' ring edges are more than a quarter period apart")
    lead = held - clocked
    bounds = np.concatenate(([-np.inf], np.sort(pulses), [np.inf]))
    means = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        chosen = (held > start + period / 3) & (held < stop - period / 3)
        if not np.any(chosen):
            raise SamplerError(f"no ring edge between the pulses at {start:.4g} s and {stop:.4g} s")
        means.append(float(np.mean(lead[chosen])))
    return list(np.diff(means) / period)


# ----------------------------------------------------------------------------
# Kickback on the injection deck
# ----------------------------------------------------------------------------

def kick_deck(band, vctrl, sampler_clock):
    """injection.deck at code 3 without the switches, its reference from
    reference_drive at KICK_PERIOD, and inj_en set a period and a quarter
    before the first pulse's edge."""
    start = KICK_FIRST - 1.25 * KICK_PERIOD + 1.2e-9
    body = injection.deck(band, vctrl, 3, 1, pulses=KICK_PULSES, ratio_m=RATIO_M, start=start,
                          switches=False, sampler_clock=sampler_clock, step=KICK_STEP)
    stop = KICK_FIRST + (KICK_PULSES - 0.3) * KICK_PERIOD
    drive = reference_drive("ref_in", KICK_PERIOD, 0.0)
    for pattern, line in ((r"^Cref_in ref_in 0 .*$", ""), (r"^Xrefdrv .*$", ""),
                          (r"^Vref ref_src 0 pulse\(.*\)$", drive.rstrip("\n")),
                          (r"^tran (\S+) \S+ (.*)$", rf"tran \g<1> {stop:.6g} \g<2>"),
                          (r"^wrdata .*$", "wrdata wave.txt v(xring.p1) v(xring.n1) v(xring.p3) v(xring.n3) "
                                           "v(inj_clk) v(inj_a) v(inj_b)")):
        body, found = re.subn(f"(?m){pattern}", lambda match, line=line: match.expand(line), body)
        if found != 1:
            raise SamplerError(f"the injection deck holds {found} lines matching {pattern}, one expected")
    return body


def kickback(ctx):
    """Ring phase shift a pulse with the sampler clocked against held low,
    the tap's slew and common mode, and the ring period."""
    band = KICK_BAND.get(ctx.corner.name, 6)
    vctrl = 0.5 * sum(common.vctrl_range(ctx.corner.vdd))
    state = common.starting_state(ctx, "kick_op", kick_deck(band, vctrl, False), injection.LEFT_OUT,
                                  injection.KICK)

    def run(clocked):
        name = "kick_clocked" if clocked else "kick_held"
        body = common.from_state(ctx, name, kick_deck(band, vctrl, clocked), injection.LEFT_OUT, injection.KICK,
                                 state)
        folder, log = common.run_transient(ctx, name, body)
        return measure.read_wrdata(folder / "wave.txt")

    clocked, held = common.parallel(run, [True, False])
    vdd = ctx.corner.vdd
    edges = {}
    for name, wave in (("clocked", clocked), ("held", held)):
        edges[name] = measure.differential_crossings(wave["time"], wave["v(xring.p3)"], wave["v(xring.n3)"], "rise")
    for name, wave in (("clocked", clocked), ("held", held)):
        fired = measure.crossings(wave["time"], wave["v(inj_clk)"], 0.5 * vdd, "rise")
        if fired.size != KICK_PULSES:
            raise SamplerError(f"inj_clk fired {fired.size} times in the {name} run, {KICK_PULSES} expected")
    pulses = clock_edges(clocked["time"], clocked["v(inj_clk)"], vdd, KICK_PULSES)
    period = float(np.median(np.diff(edges["held"][edges["held"] > 1e-9])))
    shifts = phase_shifts(edges["clocked"], edges["held"], pulses, period)
    slew, level = tap_slew(held["time"], held["v(xring.p1)"], held["v(xring.n1)"], 1e-9)
    phases = [float(((pulse - edges["held"][edges["held"] < pulse][-1]) / period) % 1.0) for pulse in pulses]
    return shifts, slew, level, period, band, vctrl, phases


# ----------------------------------------------------------------------------
# Ramps
# ----------------------------------------------------------------------------

def ramp_start(direction):
    """The differential ramp's level before its first crossing."""
    return -0.5 * SWING if direction == "rise" else 0.5 * SWING


def ramp_sources(name, crossings, directions, slew, level, stop):
    """PWL sources of the differential ramp: plus and minus about level,
    crossing at each instant in the given direction with the given
    differential slew, held at the swing's ends between crossings."""
    half = 0.5 * SWING / slew
    low, high = -0.5 * SWING, 0.5 * SWING
    points = [(0.0, ramp_start(directions[0]))]
    for instant, direction in zip(crossings, directions):
        start, end = (low, high) if direction == "rise" else (high, low)
        if instant - half <= points[-1][0] or abs(points[-1][1] - start) > 1e-9:
            raise SamplerError(f"ramp crossings at {instant:.4g} s overlap or alternate wrongly")
        points += [(instant - half, start), (instant + half, end)]
    points.append((stop, points[-1][1]))

    def source(sign, node):
        pairs = " ".join(f"{at:.9e} {level + sign * 0.5 * value:.6f}" for at, value in points)
        return (f"V{name}_{node} {name}_{node}_src 0 pwl({pairs})\n"
                f"R{name}_{node} {name}_{node}_src {name}_{node} {SOURCE}\n"
                f"C{name}_{node} {name}_{node} 0 {{1f*wire_scale}}\n")

    return source(1, "p") + source(-1, "n")


# ----------------------------------------------------------------------------
# Aperture with the real injection path
# ----------------------------------------------------------------------------

def reference_edges(count):
    """Rising edges of the reference source, the settling pulses' first."""
    return [REF_DELAY + (1 + index) * APERTURE_PERIOD for index in range(FIRST_EDGE + count)]


def reference_drive(node, period, delay):
    """The reference from an inverter of four fins on the bench supply
    through 4 fF of wire. The kit buffer's extracted network tripled the
    CPU of these decks, and each measurement here is timed against inj_clk
    or the ring's own edges, so the reference's source sets only when the
    pulses come."""
    half = 0.5 * period
    return (f"Vref ref_src 0 pulse({{vdd}} 0 {delay:.6g} 20p 20p {half - 20e-12:.6g} {period:.6g})\n"
            f"Nrefdrv_n {node} ref_src 0 0 nmos_lvt l=20n nfin=4\n"
            f"Nrefdrv_p {node} ref_src vbench vbench pmos_lvt l=20n nfin=4\n"
            f"Cref_in {node} 0 {{4f*wire_scale}}\n")


def code_sources(codes, edges):
    """pw bit sources that set each pulse's code CODE_AHEAD before its edge."""
    lines = []
    for bit, name in ((2, "pw2"), (1, "pw1"), (0, "pw0")):
        levels = ["{vdd}" if (code >> bit) & 1 else "0" for code in codes]
        points = [f"0 {levels[0]}"]
        for before, level, edge in zip(levels[:-1], levels[1:], edges[1:]):
            points += [f"{edge - CODE_AHEAD - 20e-12:.6e} {before}", f"{edge - CODE_AHEAD:.6e} {level}"]
        lines.append(f"V{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"R{name} {name}_src {name} 200")
        lines.append(f"C{name} {name} 0 {{1f*wire_scale}}")
    return "\n".join(lines)


def aperture_deck(codes, crossings, directions, slew, level):
    """refbuf and injgen clocking the sampler, one pulse a reference edge at
    the given codes, after a settling pulse at code 0, with the ramp
    crossing at the given instants. ref2 is held low, so every pulse fires
    inj_a, and inj_clk fires as it does for either side."""
    codes = [0] * FIRST_EDGE + list(codes)
    edges = reference_edges(len(codes) - FIRST_EDGE)
    # The settling pulses' ramps continue the alternation back from the first.
    other = {"rise": "fall", "fall": "rise"}
    directions = [directions[0] if (FIRST_EDGE - index) % 2 == 0 else other[directions[0]]
                  for index in range(FIRST_EDGE)] + list(directions)
    crossings = [edge + 0.5 * APERTURE_PERIOD for edge in edges[:FIRST_EDGE]] + list(crossings)
    stop = edges[-1] + READ_AFTER + 0.15e-9
    body = ["Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Vsampler vsampler 0 {vdd}", "Vmid ring_mid 0 {vdd/2}",
            reference_drive("ref_in", APERTURE_PERIOD, REF_DELAY),
            common.logic_level("steer_alt", 1), common.logic_level("inj_en", 1), common.logic_level("ref2", 0),
            code_sources(codes, edges),
            "Xrefbuf vdd 0 ref_in ref ref_n refbuf",
            "Xrefcopy vdd 0 ref ref_n ref_copy outbuf",
            "Xinjgen vdd 0 ref ref2 steer_alt inj_en pw2 pw1 pw0 inj_a inj_b inj_clk injgen",
            "Nswitches_a ring_mid inj_a 0 0 nmos_lvt l=20n nfin=8",
            "Nswitches_b ring_mid inj_b 0 0 nmos_lvt l=20n nfin=8",
            ramp_sources("tap", crossings, directions, slew, level, stop),
            "Xsampler vsampler 0 tap_p tap_n inj_clk early early_n sampler",
            "Cref2_pins ref2 0 1f"]
    for net in ("ref", "ref_n", "ref_copy", "ref2", "inj_a", "inj_b", "inj_clk", "early", "early_n"):
        body.append(f"C{net} {net} 0 {{1f*wire_scale}}")
    # A largest step of 2 ps cost five times the CPU of 3 ps here, and
    # 5 ps and above lost pulses.
    body += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop:.6g} 0 3p",
             "wrdata wave.txt v(tap_p) v(tap_n) v(inj_clk) v(inj_a) v(inj_b) v(early) v(early_n) "
             "v(xsampler.fall_p) v(xsampler.fall_n)",
             "rusage time", f"echo {spice.DONE}", ".endc"]
    return "\n".join(body), edges, directions


def edge_match(wave, edges, vdd):
    """Largest gap between inj_clk's and the fired switch drive's half-vdd
    crossings, rising and falling, over the pulses."""
    worst = 0.0
    time = wave["time"]
    falls = measure.crossings(time, wave["v(inj_clk)"], 0.5 * vdd, "fall")
    for name in ("v(inj_a)", "v(inj_b)"):
        for kind, own in (("rise", edges), ("fall", falls)):
            for instant in measure.crossings(time, wave[name], 0.5 * vdd, kind):
                nearest = own[int(np.argmin(np.abs(own - instant)))]
                if abs(nearest - instant) < 50e-12:
                    worst = max(worst, abs(nearest - instant))
    return worst


def apertures(ctx, slew, level, centre):
    """Aperture of every code by bisection. A timing run gives each code's
    clock delay from its reference edge. Each further run crosses one ramp
    for each code at the middle of its bracket, alternately rising and
    falling, so both directions read the threshold. The bracket starts
    about centre, the nominal sampler's aperture on the bench edge."""
    vdd = ctx.corner.vdd
    codes = list(CODES)
    first = ["rise" if index % 2 == 0 else "fall" for index in codes]
    far = [edge + 0.5 * APERTURE_PERIOD for edge in reference_edges(len(codes))[FIRST_EDGE:]]

    # Every run starts from one operating point, which took 3.4 s of source
    # stepping at tt. The taps start at each run's own first level and
    # settle long before the first pulse.
    deck, _, _ = aperture_deck(codes, far, first, slew, level)
    state = common.starting_state(ctx, "aperture_op", deck, {}, {})

    def run(name, crossings, directions):
        deck, edges, directions = aperture_deck(codes, crossings, directions, slew, level)
        start = ramp_start(directions[0])
        own = re.sub(r"(?m)^\.ic v\(tap_[pn]\)=.*\n", "", state)
        own += f".ic v(tap_p)={level + 0.5 * start:.6f} v(tap_n)={level - 0.5 * start:.6f}\n"
        folder, log = common.run_transient(ctx, name, common.from_state(ctx, name, deck, {}, {}, own))
        wave = measure.read_wrdata(folder / "wave.txt")
        clocks = clock_edges(wave["time"], wave["v(inj_clk)"], vdd, len(edges))
        return wave, edges, clocks, spice.cpu_seconds(log)

    # timing run, the ramps far from the clock
    wave, edges, clocks, cpu = run("aperture0", far, first)
    common.note(f"inj_clk against the fired switch drive: {edge_match(wave, clocks, vdd) * 1e12:.2f} ps "
                f"at most over the codes")
    delay = {code: clocks[FIRST_EDGE + code] - edges[FIRST_EDGE + code] for code in codes}

    # The source resistance and the pins' load delay the crossing at the
    # pins, so each run aims its sources ahead by the last run's lag.
    difference = wave["v(tap_p)"] - wave["v(tap_n)"]
    lag = {code: pin_lag(wave["time"], difference, far[code], first[code]) for code in codes}

    brackets = {code: Bracket(centre - SEARCH, centre + SEARCH) for code in codes}
    steps = OPENINGS * math.ceil(math.log2(2 * SEARCH / RESOLUTION)) + EXTRA_STEPS
    for step in range(1, steps + 1):
        if all(finished(bracket) for bracket in brackets.values()):
            break
        directions = [("rise" if (code + step) % 2 == 0 else "fall") for code in codes]
        wanted = reference_edges(len(codes))[FIRST_EDGE:]
        aims = {code: brackets[code].middle for code in codes}
        crossings = [edge + delay[code] + aims[code] - lag[code] for edge, code in zip(wanted, codes)]
        wave, edges, clocks, seconds = run(f"aperture{step}", crossings, directions)
        cpu += seconds
        time = wave["time"]
        clocks = clocks[FIRST_EDGE:]
        offsets = crossing_offsets(time, wave["v(tap_p)"] - wave["v(tap_n)"], clocks, directions)
        read = decisions(time, wave["v(early)"], wave["v(early_n)"], clocks + READ_AFTER, vdd)
        for code, direction, offset, early in zip(codes, directions, offsets, read):
            lag[code] += offset - aims[code]
            brackets[code] = extended(narrowed(brackets[code], offset, direction, early), 2 * SEARCH)
    found = {}
    for code in codes:
        try:
            found[code] = settled(brackets[code])
        except SamplerError as error:
            raise SamplerError(f"code {code}: {error}") from error
    return found, delay, cpu


# ----------------------------------------------------------------------------
# Offset under mismatch
# ----------------------------------------------------------------------------

def offset_deck(crossings, slew, level, samplers):
    """The nominal sampler and the seeded ones, each on a ramp of its own and
    clocked from a driver of its own, a bench edge through injgen's gate and
    drive sizes."""
    count = len(next(iter(crossings.values())))
    stop = OFFSET_FIRST + count * OFFSET_PERIOD + 0.1e-9
    body = ["Vdd vdd 0 {vdd}",
            f"Vclk clk_src 0 pulse(0 {{vdd}} {OFFSET_FIRST - 30e-12:.6g} 15p 15p {OFFSET_WIDTH:.6g} "
            f"{OFFSET_PERIOD:.6g})"]
    directions = ["fall" if index % 2 == 0 else "rise" for index in range(count)]
    for index in samplers:
        body += [f"Ngate{index}_n gate{index} clk_src 0 0 nmos_lvt l=20n nfin=3",
                 f"Ngate{index}_p gate{index} clk_src vdd vdd pmos_lvt l=20n nfin=2",
                 f"Ndrive{index}_n clk{index} gate{index} 0 0 nmos_lvt l=20n nfin=3",
                 f"Ndrive{index}_p clk{index} gate{index} vdd vdd pmos_lvt l=20n nfin=3",
                 f"Cgate{index} gate{index} 0 {{0.15f*wire_scale}}",
                 f"Cclk{index} clk{index} 0 {{1f*wire_scale}}",
                 ramp_sources(f"tap{index}", crossings[index], directions, slew, level, stop),
                 f"Xs{index} vdd 0 tap{index}_p tap{index}_n clk{index} early{index} early_n{index} sampler",
                 f"Cearly{index} early{index} 0 {{1f*wire_scale}}",
                 f"Cearly_n{index} early_n{index} 0 {{1f*wire_scale}}"]
    vectors = " ".join(f"v(tap{index}_p) v(tap{index}_n) v(clk{index}) v(early{index}) v(early_n{index})"
                       for index in samplers)
    body += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop:.6g} 0 3p",
             f"wrdata wave.txt {vectors}", "rusage time", f"echo {spice.DONE}", ".endc"]
    return "\n".join(body), directions


def seeded_netlist(ctx, body, seeds):
    """The netlist and body with each seed's draw on its own sampler, the
    draws keyed as the other mismatch benches key theirs."""
    netlist = ctx.netlist_text
    for seed in seeds:
        try:
            netlist, body, _ = mismatch.uniquify(netlist, body, {f"xs{seed}": "sampler"}, seed)
        except mismatch.MismatchError as error:
            raise SamplerError(f"seed {seed}: {error}") from error
    return replace(ctx, netlist_text=netlist), body


def replicated(state, samplers):
    """.ic lines of sampler 0's deck repeated for every sampler."""
    lines = []
    for line in state.splitlines():
        found = re.match(r"^\.ic v\((xs0\.\S+|(?:tap|clk|gate|early|early_n)0(?:_p|_n)?)\)=(\S+)$", line)
        if not found:
            lines.append(line)
            continue
        node, value = found.groups()
        for index in samplers:
            if node.startswith("xs0."):
                name = f"xs{index}." + node[4:]
            else:
                name = re.sub(r"^(tap|clk|gate|early|early_n)0", rf"\g<1>{index}", node)
            lines.append(f".ic v({name})={value}")
    return "\n".join(lines) + "\n"


def offset_state(ctx, slew, level):
    """.ic lines of one sampler on the offset deck, to start every sampler from.

    The operating point of eleven samplers together failed under gmin and
    source stepping at tt, where one converged. Every sampler starts from
    the nominal one's point, and the settling pulses take up the draws."""
    first = [OFFSET_FIRST + (index + 0.3) * OFFSET_PERIOD for index in range(OFFSET_PULSES)]
    single, _ = offset_deck({0: first}, slew, level, [0])
    return common.starting_state(ctx, "offset_op", single, {}, {})


def offsets(ctx, slew, level, name, samplers, centres, window, state):
    """Aperture and time-referred offset of each sampler (0 the nominal one,
    the others seeds) by bisection on a rising and a falling ramp, each
    bracket starting window either side of the sampler's centre."""
    vdd = ctx.corner.vdd
    seeds = [index for index in samplers if index]
    first = np.array([OFFSET_FIRST + index * OFFSET_PERIOD for index in range(OFFSET_PULSES)])
    state = replicated(state, samplers)

    def run(run_name, crossings):
        deck, directions = offset_deck(crossings, slew, level, samplers)
        seeded, deck = seeded_netlist(ctx, deck, seeds)
        folder, log = common.run_transient(seeded, run_name,
                                           common.from_state(seeded, run_name, deck, {}, {}, state))
        wave = measure.read_wrdata(folder / "wave.txt")
        found = {}
        for index in samplers:
            time = wave["time"]
            edges = clock_edges(time, wave[f"v(clk{index})"], vdd, OFFSET_PULSES)
            offsets_now = crossing_offsets(time, wave[f"v(tap{index}_p)"] - wave[f"v(tap{index}_n)"], edges,
                                           directions, limit=0.5 * OFFSET_PERIOD)
            read = decisions(time, wave[f"v(early{index})"], wave[f"v(early_n{index})"],
                             edges + OFFSET_READ * OFFSET_PERIOD, vdd)
            found[index] = (edges, offsets_now, read)
        return found, spice.cpu_seconds(log), directions

    # timing run, the ramps far from the clock
    far = 0.3 * OFFSET_PERIOD
    timing, cpu, _ = run(f"{name}0", {index: [edge + far for edge in first] for index in samplers})
    edges = {index: timing[index][0] for index in samplers}

    # The source resistance and the pins' load delay the crossing at the
    # pins, where the offsets are read, so each run aims its sources ahead.
    lag = {index: np.array(timing[index][1]) - (first - edges[index] + far) for index in samplers}

    # Pulse 0 settles the latch, and pulses 1 and 2 bisect on a rising and a
    # falling ramp.
    brackets = {index: [Bracket(centre - window, centre + window) for centre in centres[index]]
                for index in samplers}
    steps = OPENINGS * math.ceil(math.log2(2 * window / RESOLUTION)) + EXTRA_STEPS
    for step in range(1, steps + 1):
        if all(finished(each) for pair in brackets.values() for each in pair):
            break
        crossings, aims = {}, {}
        for index in samplers:
            aims[index] = np.array([far, brackets[index][0].middle, brackets[index][1].middle])
            crossings[index] = list(edges[index] + aims[index] - lag[index])
        found, seconds, directions = run(f"{name}{step}", crossings)
        cpu += seconds
        for index in samplers:
            _, offsets_now, read = found[index]
            lag[index] = np.array(offsets_now) - aims[index] + lag[index]
            for which in range(2):
                brackets[index][which] = extended(narrowed(brackets[index][which], offsets_now[1 + which],
                                                           directions[1 + which], read[1 + which]), 2 * window)
    results = {}
    for index in samplers:
        try:
            results[index] = offset_free(settled(brackets[index][0]), settled(brackets[index][1]))
        except SamplerError as error:
            raise SamplerError(f"{'seed ' + str(index) if index else 'nominal sampler'}: {error}") from error
    return results, cpu


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def power_deck(slew, level, frequency):
    """The sampler on its own supply, fed the tap's swing and slew as a sine
    at the ring frequency and clocked at the reference rate."""
    amplitude = min(0.5 * SWING, slew / (2 * math.pi * frequency))
    period = 1 / common.F_REF
    stop = 2.5 * period
    body = ["Vdd vdd 0 {vdd}", "Vsampler vsampler 0 {vdd}",
            f"Vclk clk_src 0 pulse(0 {{vdd}} 0.1n 15p 15p {OFFSET_WIDTH:.6g} {period:.6g})",
            "Ngate_n gate clk_src 0 0 nmos_lvt l=20n nfin=3", "Ngate_p gate clk_src vdd vdd pmos_lvt l=20n nfin=2",
            "Ndrive_n clk gate 0 0 nmos_lvt l=20n nfin=3", "Ndrive_p clk gate vdd vdd pmos_lvt l=20n nfin=3",
            "Cgate gate 0 {0.15f*wire_scale}", "Cclk clk 0 {1f*wire_scale}",
            f"Vtap_p tap_p_src 0 sin({level:.6f} {0.5 * amplitude:.6f} {frequency:.6g})",
            f"Vtap_n tap_n_src 0 sin({level:.6f} {-0.5 * amplitude:.6f} {frequency:.6g})",
            f"Rtap_p tap_p_src tap_p {SOURCE}", f"Rtap_n tap_n_src tap_n {SOURCE}",
            "Ctap_p tap_p 0 {1f*wire_scale}", "Ctap_n tap_n 0 {1f*wire_scale}",
            "Xsampler vsampler 0 tap_p tap_n clk early early_n sampler",
            "Cearly early 0 {1f*wire_scale}", "Cearly_n early_n 0 {1f*wire_scale}",
            ".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop:.6g} 0 3p",
            "wrdata wave.txt i(Vsampler)", "rusage time", f"echo {spice.DONE}", ".endc"]
    return "\n".join(body), 0.5 * period, 2.5 * period


def power(ctx, slew, level, frequency):
    deck, start, stop = power_deck(slew, level, frequency)
    folder, log = spice.run(ctx, "power", deck)
    wave = measure.read_wrdata(folder / "wave.txt")
    return measure.mean_power(wave["time"], wave["i(vsampler)"], ctx.corner.vdd, start, stop), \
        spice.cpu_seconds(log)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_so_far():
    """CPU seconds of this process and of the simulator runs it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def main(corner_name, temp):
    started = cpu_so_far()
    ctx = common.context("sampler", corner_name, temp)
    design = design_aperture(ctx.netlist_text)
    common.note(f"design aperture {design * 1e12:.2f} ps")

    # kickback, and the tap's slew for the ramps
    shifts, slew, level, period, band, vctrl, phases = kickback(ctx)
    common.note(f"tap slew {slew * 1e-9:.2f} mV/ps at {level:.3f} V common mode, ring at "
                f"{1e-9 / period:.4f} GHz in band {band} at vctrl {vctrl:.3f} V")
    common.note("kickback a pulse: " + ", ".join(f"{value:+.6f} at phase {phase:.2f}"
                                                 for value, phase in zip(shifts, phases)))

    # The nominal sampler alone is searched over a wide bracket about the
    # design aperture, and each seed's brackets start about its thresholds,
    # so a sampler whose aperture lies far from the design costs a few runs
    # of one sampler and not of eleven.
    state = offset_state(ctx, slew, level)
    found, nominal_cpu = offsets(ctx, slew, level, "nominal", [0], {0: (design, design)}, NOMINAL_WINDOW, state)
    nominal = found[0]
    common.note(f"nominal sampler on the bench edge: aperture {nominal[0] * 1e12:+.3f} ps, "
                f"offset {nominal[1] * 1e12:+.3f} ps")
    thresholds = (nominal[0] - nominal[1], nominal[0] + nominal[1])
    seeded, offset_cpu = offsets(ctx, slew, level, "offset", list(SEEDS), {seed: thresholds for seed in SEEDS},
                                 WINDOW, state)
    offset_cpu += nominal_cpu
    for seed in SEEDS:
        common.note(f"seed {seed}: offset {seeded[seed][1] * 1e12:+.3f} ps, aperture {seeded[seed][0] * 1e12:+.3f} ps")
    sigma, worst = offset_figures(seeded[seed][1] for seed in SEEDS)

    # apertures on inj_clk
    found, delay, aperture_cpu = apertures(ctx, slew, level, nominal[0])
    for code in CODES:
        common.note(f"code {code}: aperture {found[code] * 1e12:+.3f} ps, clock edge {delay[code] * 1e12:.2f} ps "
                    f"after the reference source's edge")
    error, code = aperture_error(found, design)
    common.note(f"largest aperture error at code {code}")

    watts, power_cpu = power(ctx, slew, level, common.RATIOS[RATIO_M] * common.F_REF)
    common.note(f"ngspice analysis time: offsets {offset_cpu:.1f} s, apertures {aperture_cpu:.1f} s, "
                f"power {power_cpu:.1f} s")

    common.figure("offset_sigma_ps", sigma * 1e12)
    common.figure("offset_worst_ps", worst * 1e12)
    common.figure("aperture_ps", float(np.mean([found[code] for code in CODES])) * 1e12)
    common.figure("aperture_error_ps", error * 1e12)
    common.figure("kickback_cycles", max(abs(value) for value in shifts))
    common.figure("power_uw", watts * 1e6)
    common.figure("bench_cpu_s", cpu_so_far() - started)
    return 0
