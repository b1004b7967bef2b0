# ----------------------------------------------------------------------------
# injection.py    per-pulse phase correction of the injection path
# ----------------------------------------------------------------------------
"""The real refbuf, refdiv2 and injgen drive the ring, which runs free a little
off the locked frequency so that successive pulses sweep its phase. Each
pulse's correction is the step in the ring's phase between the intervals
before and after it. Arrival phases of inj_b pulses are moved by half a
period, so both sides share one curve."""

import math
from dataclasses import dataclass, field

import numpy as np

from .. import measure, spice
from . import common
from .ring_band import CURVE_WINDOW, measure_band

SLIP = 0.17                 # ring periods gained a pulse, beyond lock range
PULSES = 9
START = 3.6e-9              # first pulse, once the ring has settled
LEVEL = 0.5                 # of vdd, for pulse edges
KICK = {"xring.p1": 0.6, "xring.n1": 0.1}


@dataclass
class Curve:
    code: int
    steer_alt: int
    arrival: np.ndarray
    correction: np.ndarray
    sides: list
    width: float
    centre: float
    side_errors: int
    coefficients: np.ndarray = field(default=None)
    vctrl: float = None             # held vctrl of the run
    free_period: float = None       # ring period before the first pulse

    def fit(self):
        """Least-squares fit of the correction to two harmonics of the arrival phase."""
        angle = 2 * np.pi * self.arrival
        basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle),
                                 np.cos(2 * angle), np.sin(2 * angle)])
        if len(self.arrival) < basis.shape[1] + 2:
            raise common.BenchError(f"code {self.code}: {len(self.arrival)} pulses measured, too few to fit")
        self.coefficients, *_ = np.linalg.lstsq(basis, self.correction, rcond=None)
        return self

    def at(self, phase):
        angle = 2 * np.pi * np.asarray(phase, dtype=float)
        c = self.coefficients
        return c[0] + c[1] * np.cos(angle) + c[2] * np.sin(angle) + c[3] * np.cos(2 * angle) + c[4] * np.sin(2 * angle)

    def varying(self, phase):
        """The correction less its mean over a period, which the detuning takes up."""
        return self.at(phase) - self.coefficients[0]

    @property
    def mean(self):
        """Mean correction over a period, rad. It acts as a shift of the free-running frequency."""
        return float(self.coefficients[0]) * 2 * np.pi

    @property
    def peak(self):
        """Largest excursion of the correction from its mean, rad."""
        grid = np.linspace(0, 1, 721)
        return float(np.max(np.abs(self.varying(grid)))) * 2 * np.pi

    @property
    def null(self):
        """Arrival phase where the varying part falls through zero, the lock point at zero detuning."""
        return stable_null(self.varying, 721)


def stable_null(function, points):
    # A grid offset from round phases that runs past 1, so a null at exactly
    # 0 is found once and not lost to rounding at the wrap
    grid = (np.arange(points) + 0.37) / (points - 1)
    value = function(grid)
    falling = np.flatnonzero((value[:-1] > 0) & (value[1:] <= 0))
    if falling.size == 0:
        raise common.BenchError("the correction has no stable zero")
    # Largest slope first, since a weak second harmonic can add a shallow pair of zeros.
    slopes = value[falling] - value[falling + 1]
    index = falling[int(np.argmax(slopes))]
    share = value[index] / (value[index] - value[index + 1])
    return float((grid[index] + share * (grid[index + 1] - grid[index])) % 1.0)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(band, vctrl, code, steer_alt, pulses=PULSES, ratio_m=15, divider=False, start=START, ref_delay=0.0,
         inject=True, step="3p", switches=True, sampler_clock=True):
    """The injection path on the ring. With divider, the divider takes the
    ring's divider clock in place of its pin load, so fdiv can be timed.
    Without inject, inj_en stays low and the ring runs free. Without
    switches the ring's switch gates are held off and injgen drives gates
    of the same size beside it, and without sampler_clock the sampler's
    clock is held low and inj_clk drives gates of its clock pin's fins."""
    stop = start + (pulses + 0.6) / common.F_REF
    body = ["Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", f"Vvctrl vctrl 0 {vctrl:.5f}"]
    body.append(common.reference_drive("ref_in", delay=f"{ref_delay:.6g}", supply="vbench"))
    fixture = common.ring_fixture(band)
    if divider:
        fixture = fixture.replace("Cdiv_pin clk_div 0 2f\n", "")
    body.append(fixture)
    levels = dict(zip(("pw2", "pw1", "pw0"), common.pw_bits(code))) | {"steer_alt": steer_alt}
    if divider:
        levels |= {"m1": (ratio_m - 13) >> 1, "m0": (ratio_m - 13) & 1}
    body += [common.logic_level(name, value) for name, value in levels.items()]

    # inj_en rises between reference edges, as the logic would set it
    level = "{vdd}" if inject else "0"
    body.append(f"Vinj_en inj_en_src 0 pwl(0 0 {start - 1.2e-9:g} 0 {start - 1.18e-9:g} {level})")
    body.append("Rinj_en inj_en_src inj_en 200")
    body.append("Vrst rst_src 0 pwl(0 0 0.3n 0 0.32n {vdd})")
    body.append("Rrst rst_src rst_n 200")

    body.append("Xrefbuf vdd 0 ref_in ref ref_n refbuf")
    body.append("Xrefcopy vdd 0 ref ref_n ref_copy outbuf")
    body.append("Xrefdiv2 vdd 0 ref_copy rst_n ref2 ref2_n refdiv2")
    body.append("Xinjgen vdd 0 ref ref2 steer_alt inj_en pw2 pw1 pw0 inj_a inj_b inj_clk injgen")
    gates = "inj_a inj_b" if switches else "0 0"
    clock = "inj_clk" if sampler_clock else "0"
    body.append(f"Xring vdd 0 vctrl ibias_ring {gates} b3 b2 b1 b0 clk_ser clk_div tail_bypass {clock} early early_n ring")
    if not switches:
        body += [f"Nswitches_{side} 0 inj_{side} 0 0 nmos_lvt l=20n nfin=8" for side in "ab"]
    if not sampler_clock:
        body.append("Nsampler_clock 0 inj_clk 0 0 nmos_lvt l=20n nfin=9")
    if divider:
        body.append("Xdivider vdd 0 clk_div rst_n m1 m0 fdiv divider")
        body.append("Cfdiv_pins fdiv 0 1f")
        body.append("Cfdiv fdiv 0 {1f*wire_scale}")
    # PFD and logic clock pins on ref2, as capacitance
    body.append("Cref2_pins ref2 0 1f")
    for net in ("ref", "ref_n", "ref_copy", "ref2", "ref2_n", "inj_a", "inj_b", "inj_clk", "early", "early_n"):
        body.append(f"C{net} {net} 0 {{1f*wire_scale}}")
    body.append(".ic v(xring.p1)=0.6 v(xring.n1)=0.1")
    body.append(".control")
    body.append("set wr_singlescale")
    body.append("set wr_vecnames")
    body.append(f"tran 2p {stop:g} 0 {step}")
    waves = "v(xring.p3) v(xring.n3) v(xring.p1) v(xring.n1) v(ref) v(ref2) v(inj_a) v(inj_b) v(inj_clk)"
    body.append(f"wrdata wave.txt {waves}" + (" v(clk_div) v(fdiv) v(clk_ser)" if divider else ""))
    body.append(f"echo {spice.DONE}")
    body.append(".endc")
    return "\n".join(body)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def pulses(time, signal, vdd):
    """Centre and width of each pulse above vdd/2."""
    rises = measure.crossings(time, signal, LEVEL * vdd, "rise")
    falls = measure.crossings(time, signal, LEVEL * vdd, "fall")
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            found.append((0.5 * (rise + after[0]), after[0] - rise))
    return found


def side_check(ref_edges, ref2_time, ref2, inj_a, inj_b, vdd, window=0.3e-9):
    """Sides actually fired against the intended side at each reference edge.

    At the edge where ref2 rises the pulse belongs on inj_a (same-side mode
    uses inj_a always). Returns (sides, errors), sides holding 'a' or 'b'."""
    sides, errors = [], 0
    for edge in ref_edges:
        on_a = [centre for centre, _ in inj_a if edge < centre < edge + window]
        on_b = [centre for centre, _ in inj_b if edge < centre < edge + window]
        if len(on_a) + len(on_b) != 1:
            errors += 1
            sides.append("?")
            continue
        sides.append("a" if on_a else "b")
    return sides, errors


def intended_sides(ref_edges, ref2_edges, steer_alt):
    """The side each reference edge's pulse belongs on: inj_a at the edge that
    makes ref2 rise, which it does within half a reference period through
    refdiv2 and its delay copies, and at every edge in same-side mode."""
    half = 0.5 / common.F_REF
    ref_edges = np.asarray(ref_edges, dtype=float)
    ref2_edges = np.asarray(ref2_edges, dtype=float)
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(ref2_edges))):
        raise common.BenchError("NaN among the reference or ref2 edges")
    intended = []
    for edge in ref_edges:
        rising = np.any((ref2_edges > edge) & (ref2_edges < edge + half))
        intended.append("a" if (rising or not steer_alt) else "b")
    if steer_alt and ref_edges.size > 1 and "a" not in intended:
        raise common.BenchError("ref2 never rises after a reference edge")
    return intended


def curve(folder, code, steer_alt, vdd, period_guess, start=START, top="", fit=True):
    """The correction curve of one run. top is the hierarchy that holds the
    ring and the reference path ('xtop.' in a run of the whole top).
    Without fit the harmonics are left out, for runs too short to fit."""
    wave = measure.read_wrdata(folder / "wave.txt")
    time = wave["time"]
    ring = measure.differential_crossings(time, wave[f"v({top}xring.p3)"], wave[f"v({top}xring.n3)"], "rise")
    ring = ring[np.concatenate(([True], np.diff(ring) > 0.5 * period_guess))]
    ref_edges = measure.crossings(time, wave[f"v({top}ref)"], 0.5 * vdd, "rise")
    ref_edges = ref_edges[ref_edges > start - 0.2e-9]
    ref2_edges = measure.crossings(time, wave["v(ref2)"], 0.5 * vdd, "rise")
    pulses_a = pulses(time, wave[f"v({top}inj_a)"], vdd)
    pulses_b = pulses(time, wave[f"v({top}inj_b)"], vdd)

    sides, errors = side_check(ref_edges, time, wave["v(ref2)"], pulses_a, pulses_b, vdd)
    intended = intended_sides(ref_edges, ref2_edges, steer_alt)
    errors += sum(1 for got, want in zip(sides, intended) if got != want)

    every = sorted([(centre, width, "a") for centre, width in pulses_a] +
                   [(centre, width, "b") for centre, width in pulses_b])
    if len(every) < 4:
        raise common.BenchError(f"code {code}: {len(every)} pulses seen")

    # a line through the ring's edge numbers in each interval between pulses,
    # so that a slow drift of the free-running period does not bias the steps
    period = float(np.median(np.diff(ring[ring < start - 0.2e-9])))
    numbers = np.arange(ring.size)
    lines = []
    bounds = [every[0][0] - 1.5e-9] + [centre for centre, _, _ in every] + [time[-1]]
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        chosen = (ring > start + 2.2 * period) & (ring < stop - 0.3 * period)
        if np.count_nonzero(chosen) < 3:
            if index == len(bounds) - 2:
                every = every[:-1]      # run ended too soon after the last pulse
                break
            raise common.BenchError(f"code {code}: too few ring edges between pulses at {start:.4g} s")
        slope, offset = np.polyfit(numbers[chosen], ring[chosen], 1)
        lines.append((slope, offset))

    def count(line, instant):
        """Ring periods elapsed at an instant, by a line of edge times."""
        slope, offset = line
        return (instant - offset) / slope

    arrival, correction, sides_used = [], [], []
    for index, (centre, width, side) in enumerate(every):
        before = count(lines[index], centre)
        phase = before % 1.0
        if side == "b":
            phase = (phase + 0.5) % 1.0
        arrival.append(phase)
        correction.append(count(lines[index + 1], centre) - before)
        sides_used.append(side)

    widths = [width for _, width, _ in every]
    centres = [centre - edge for centre, _, _ in every for edge in ref_edges[ref_edges < centre][-1:]]
    found = Curve(code, steer_alt, np.array(arrival), np.array(correction), sides_used,
                  float(np.median(widths)), float(np.median(centres)), errors)
    return (found.fit() if fit else found), period


LEFT_OUT = {"Xinjgen": ["Vhold_inj_a inj_a 0 0", "Vhold_inj_b inj_b 0 0", "Vhold_inj_clk inj_clk 0 0"],
            "Xdivider": ["Vhold_fdiv fdiv 0 0"]}


def run_code(ctx, band, vctrl, code, steer_alt, ratio_m, period_guess, pulses=PULSES, divider=False, name=None,
             start=START):
    """One injection run; with divider also its folder, for the fdiv timing."""
    name = name or f"pw{code}_{'alt' if steer_alt else 'same'}_m{ratio_m}"
    body = common.from_state(ctx, name, deck(band, vctrl, code, steer_alt, pulses, ratio_m, divider, start),
                             LEFT_OUT, KICK)
    folder, _ = common.run_transient(ctx, name, body)
    found = curve(folder, code, steer_alt, ctx.corner.vdd, period_guess, start=start)
    found[0].vctrl, found[0].free_period = vctrl, found[1]
    return (found, folder) if divider else found


# ----------------------------------------------------------------------------
# Band and vctrl
# ----------------------------------------------------------------------------

def vctrl_for(grid, curve_hz, target):
    if not curve_hz[0] <= target <= curve_hz[-1]:
        raise common.BenchError(f"{target / 1e9:.4f} GHz outside the band's {curve_hz[0] / 1e9:.4f} "
                                f"to {curve_hz[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, curve_hz, grid))


def next_band(measured, target):
    """The band to centre the next three on, when none measured holds target.

    Slower bands have higher numbers. The step from band to band is taken as
    a constant ratio of the mid-range frequencies measured so far, so the
    search jumps towards target instead of walking one band at a time. None
    when target lies beyond band 0 or band 15."""
    if not measured:
        raise common.BenchError("no band measured to search from")
    middles = {b: curve[len(curve) // 2] for b, curve in measured.items()}
    if target > max(curve[-1] for curve in measured.values()) and 0 in measured:
        return None
    if target < min(curve[0] for curve in measured.values()) and 15 in measured:
        return None
    bands = sorted(middles)
    slope = np.polyfit(bands, np.log([middles[b] for b in bands]), 1)[0] if len(bands) > 1 else 0.0
    nearest = min(bands, key=lambda b: abs(math.log(middles[b] / target)))
    step = 1 if target < middles[nearest] else -1
    if slope < 0:
        step = int(round(math.log(target / middles[nearest]) / slope)) or step
    band = min(15, max(0, nearest + step))
    while band in measured and 0 < band < 15:
        band += 1 if step > 0 else -1
    return None if band in measured else band


# Bands that held 4.6875 GHz nearest mid-range in the recorded loop runs,
# where the search starts (README, section 2). It walks from there.
FIRST_BAND = {"tt": 6, "ss": 2, "ff": 12}


def choose_band(ctx, target, first_guess=None, points=3):
    """The band that holds target nearest the middle of its vctrl range, and its curve."""
    low, high = common.vctrl_range(ctx.corner.vdd)
    grid = list(np.linspace(low, high, points))
    middle = 0.5 * (low + high)
    measured = {}
    band = FIRST_BAND.get(ctx.corner.name, 6) if first_guess is None else first_guess
    for _ in range(16):
        wanted = [b for b in (band - 1, band, band + 1) if 0 <= b <= 15 and b not in measured]
        for b, found in zip(wanted, common.parallel(lambda b: measure_band(ctx, b, grid, CURVE_WINDOW), wanted)):
            measured[b] = found
        holding = {b: vctrl_for(grid, c, target) for b, c in measured.items() if c[0] <= target <= c[-1]}
        if holding:
            best = min(holding, key=lambda b: abs(holding[b] - middle))
            if all(b in measured for b in (best - 1, best + 1) if 0 <= b <= 15):
                return best, grid, measured[best]
            band = best
            continue
        band = next_band(measured, target)
        if band is None:
            break
    raise common.BenchError(f"no band holds {target / 1e9:.4f} GHz at {ctx.corner.name}")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def characterise(ctx, ratio_m=15, steer_alt=1):
    """Band, vctrl and the swept correction of every code at one ratio."""
    ratio = common.RATIOS[ratio_m]
    target = ratio * common.F_REF
    band, grid, found = choose_band(ctx, target)
    vctrl = vctrl_for(grid, found, target * (1 + SLIP / ratio))
    curves = common.parallel(lambda code: run_code(ctx, band, vctrl, code, steer_alt, ratio_m, 1 / target)[0],
                             list(range(8)))
    return band, grid, found, curves


def main(corner_name, temp):
    """Every code at ratio 7.5: its pulse and the null of its swept
    correction, so that the moves of the centre and the null with the code
    show."""
    ctx = common.context("injection", corner_name, temp)
    band, grid, found, curves = characterise(ctx)
    for c in curves:
        common.note(f"code {c.code}: width {c.width * 1e12:.1f} ps, centre {c.centre * 1e12:.1f} ps, "
                    f"peak {c.peak:.4f} rad, null {c.null:.3f}, side errors {c.side_errors}")
        common.figure(f"null_code{c.code}", c.null)
        common.figure(f"centre_code{c.code}_ps", c.centre * 1e12)
        common.figure(f"width_code{c.code}_ps", c.width * 1e12)
        common.figure(f"peak_code{c.code}_rad", c.peak)
    moves = [(c.null - curves[0].null + 0.5) % 1.0 - 0.5 for c in curves]
    common.figure("null_spread_ps", (max(moves) - min(moves)) / (common.RATIOS[15] * common.F_REF) * 1e12)
    centres = [c.centre for c in curves]
    common.figure("band", band)
    common.figure("centre_spread_ps", (max(centres) - min(centres)) * 1e12)
    common.figure("side_errors", sum(c.side_errors for c in curves))
    return 0
