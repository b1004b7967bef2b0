# ----------------------------------------------------------------------------
# loop.py    closed transistor loop at ratio 7.5
# ----------------------------------------------------------------------------
"""The bench first measures the blocks in its own folder as the model bench
does (model.characterise), at ratios 7.5 and 8: the band that the search
keeps, the pw code that the code rule keeps, and the sweep of ratio 7.5
that the model's fit takes, with the path delays, besides the fit of 8 for
the jitter at 5.0 GHz. Two free runs of the whole analog top then fix the
preset vctrl, the ring's trajectory and the divider's latency, from which
the reference delay and the reset release are chosen: the first pulse
arrives a quarter period from the null, and fdiv lines up with ref2 once
the ring has moved there.
The closed loop runs from that state through its settling and the lock
window, in which the ring, the phase, vctrl, the integrator's zero node and
the PFD error are judged, and clk_out's edges give the spurs and the duty
cycle. A +2 ps and then a -2 ps step of the reference phase follow, and
the share of each that the arrival phase recovers in 12 pulses gives the
injection's slope where the loop locks, on the transistors and in the
model. The lower of the two steps' slopes takes the model's slope down for
the jitter at 4.6875 and 5.0 GHz. The injection-path mismatch runs
(mismatch_path) follow from the phase at which the loop locked, and their
worst seeds are added to the spurs and the duty cycle."""

import csv
import math
import resource
import time as clock
from dataclasses import dataclass

import numpy as np

from .. import measure, model, spice
from . import common, fits, mismatch_path
from .injection import pulses

RATIO_M = 15
PHASE_STEP = 0.25           # ring periods from the lock point at the first pulse
FIRST_PULSE = 3.8e-9        # earliest first pulse
FREE_RELEASE = 0.5e-9       # rst_n in the free runs
FREE_STOP = 9.2e-9
FREE_WINDOWS = (5.0e-9, 7.0e-9, 9.0e-9)
# At ss the ring slowed by 0.02 % between the windows above and ran within
# 0.0001 % from 7 ns on (a free run of 13 ns at vctrl 0.370 V, standalone,
# schematic), so its free runs read two ns later.
FREE_LATER = {"ss": (11.2e-9, (7.0e-9, 9.0e-9, 11.0e-9))}
MIN_RELEASE = 0.3e-9
RELEASE_CLEARANCE = 40e-12  # release to the nearest reference edge
# Shorter clearances, tried in turn only where no release at the one above
# lines fdiv up with ref2. At ss with every wire load doubled the release
# that does lay 31 ps after a divider clock when 40 ps before the reference
# edge (design notes, note 1.11). The closed run's plan check still holds.
FALLBACK_CLEARANCES = (30e-12, 20e-12)
CLOCK_CLEARANCE = 50e-12    # release to the nearest divider clock
CP_AFTER_EDGES = 0.3e-9
PLAN_TOLERANCE = 10e-12     # first fdiv and ref2 edges of the closed run against the plan
FREE_AGREEMENT = 2e-4       # two successive windows, relative
FREE_TOLERANCE = 2e-4       # free-running frequency against its target, relative
PRESET_RUNS = 2             # whole-top free runs before the closed run
PRESET_LIMIT = 1e-3         # free-running error of the last of them, relative: inside the half lock range of the lock test's span
HORIZONS = 3                # R1 C1 over which the integrator's drift must keep vctrl within the span
SETTLE_PERIODS = 31         # reference periods allowed for settling, 1.15 times the slowest measured (27 at ss)
LOCK_WINDOW = 20            # reference periods
# After the lock window the reference's phase steps by +2 ps and then back by
# 2 ps, each held for STEP_HOLD reference periods, and the arrival phase
# must have recovered the step after RECOVERY_PULSES pulses (design review
# DR-27): 85 % in 12 pulses is what a slope of 0.15 a pulse gives.
REFERENCE_STEP = 2e-12      # s
STEP_HOLD = 13              # reference periods, so the thirteenth pulse after a step comes before the next
RECOVERY_PULSES = 12
STEP_MOVE = (0.5, 1.5)      # first pulse's move after a step, as a share of the step, for a trustworthy share
T_REF = 1 / common.F_REF

# The whole top runs at a 4 ps largest step, 53 steps a period at 4.6875 GHz.
# Against 3 ps a free run read 0.06 % slower and cost 14 % less CPU
# (standalone runs at tt, band 6). The free runs and the closed run share
# the step, so the preset carries over. At ff the bench drivers' nodes stop
# the 4 ps runs on a timestep too small, so ff keeps 3 ps.
STEPS = {"ff": "3p"}
STEP = "4p"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(band, code, vctrl, ref_delay, release, inj_enable, cp_enable, stop, closed, ratio_m=RATIO_M,
         steer_alt=1, injection_only=False, step=STEP, ref_steps=(), handover=None, probes=()):
    """The whole top with its bench drivers. closed enables injection and
    the charge pump at their times, injection_only injection alone.
    ref_steps holds (time, seconds) steps of the reference's phase. At
    handover, a time, cp_en falls and bb_en rises, and probes are vectors
    written besides the usual ones."""
    if ratio_m not in common.RATIOS:
        raise common.BenchError(f"divider ratio {ratio_m} outside 13 to 16")
    levels = dict(zip(("b3", "b2", "b1", "b0"), common.band_bits(band)))
    levels |= dict(zip(("pw2", "pw1", "pw0"), common.pw_bits(code)))
    levels |= {"m1": (ratio_m - 13) >> 1, "m0": (ratio_m - 13) & 1, "steer_alt": steer_alt, "preset": 0,
               "bias_en": 1, "tail_bypass": 0, "bb_en": 0}
    body = ["Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}"]
    if ref_steps:
        body.append(common.reference_step_drive("ref_in", ref_delay, stop, ref_steps, supply="vbench"))
    else:
        body.append(common.reference_drive("ref_in", delay=f"{ref_delay:.6g}", supply="vbench"))
    if handover is not None:
        if not handover > cp_enable + 20e-12:
            raise common.BenchError(f"hand-over at {handover:.6g} s, not after cp_en rises at {cp_enable:.6g} s")
        del levels["bb_en"]
    body += [common.logic_level(name, value) for name, value in levels.items()]
    enabled = {"inj_en": closed or injection_only, "cp_en": closed and not injection_only}
    for name, enable in (("inj_en", inj_enable), ("cp_en", cp_enable)):
        level = "{vdd}" if enabled[name] else "0"
        fall = f" {handover:.6g} {level} {handover + 20e-12:.6g} 0" if handover is not None and name == "cp_en" else ""
        body.append(f"V{name} {name}_src 0 pwl(0 0 {enable:.6g} 0 {enable + 20e-12:.6g} {level}{fall})")
        body.append(f"R{name} {name}_src {name} 200")
    if handover is not None:
        body.append(f"Vbb_en bb_en_src 0 pwl(0 0 {handover:.6g} 0 {handover + 20e-12:.6g} {{vdd}})")
        body.append("Rbb_en bb_en_src bb_en 200")
    body.append(f"Vrst rst_src 0 pwl(0 0 {release:.6g} 0 {release + 20e-12:.6g} {{vdd}})")
    body.append("Rrst rst_src rst_n 200")

    body.append("Xtop vdd 0 ref_in clk_out ref2 fdiv b3 b2 b1 b0 m1 m0 pw2 pw1 pw0 "
                "steer_alt inj_en cp_en preset rst_n bias_en tail_bypass bb_en early_a early_b gumlock")
    body.append(common.serializer_load("clk_out", supply="vbench"))
    body.append("Clogic_ref2 ref2 0 {1f*wire_scale}")
    body.append("Clogic_fdiv fdiv 0 {1f*wire_scale}")
    body.append("Clogic_early_a early_a 0 {1f*wire_scale}")
    body.append("Clogic_early_b early_b 0 {1f*wire_scale}")
    body.append(".control")
    body.append("set wr_singlescale")
    body.append("set wr_vecnames")
    body.append(f"tran 2p {stop:.6g} 0 {step}")
    body.append("wrdata wave.txt v(xtop.xring.p3) v(xtop.xring.n3) v(xtop.clk_div) v(xtop.ref) "
                "v(ref2) v(fdiv) v(xtop.inj_a) v(xtop.inj_b) v(xtop.vctrl) i(Vdd) v(clk_out) "
                "v(xtop.vzero)" + "".join(f" {probe}" for probe in probes))
    body.append("rusage time")
    body.append(f"echo {spice.DONE}")
    body.append(".endc")
    return "\n".join(body)


# ----------------------------------------------------------------------------
# Consistent start
# ----------------------------------------------------------------------------
# The operating point is solved with vctrl held at its preset by a source in
# place of the loop filter, so vtail and every other node that follows vctrl
# start where they will stay. The PFD is left out of it and starts from zero,
# since its reset loop's operating point converges only to a metastable
# midpoint, if at all. The first cycle settles it, before the charge pump
# is enabled. The divider is left out too and starts from zero in reset:
# with the ring at its midpoint its clock sits at mid-rail, and at ss the
# operating point of its TSPC stages fails under gmin and source stepping.
# It leaves reset on ring clocks, as in the open-loop runs that time it.

LEFT_OUT = {"Xpfd": ["Vhold_up up vss 0", "Vhold_up_n up_n vss {vdd}", "Vhold_dn dn vss 0", "Vhold_dn_n dn_n vss {vdd}"],
            "Xdivider": ["Vhold_fdiv fdiv vss 0"]}


# The last operating point of the whole top that converged, tried as a
# nodeset after the ring's own guesses. At ss with every wire load doubled
# the second free run's point failed under all of those (vctrl 0.350 V,
# where the first run's at 0.344 V had converged).
_last_point = {}


def run_top(ctx, name, vctrl, body):
    left_out = LEFT_OUT | {"Xloopfilter": [f"Vhold_vctrl vctrl vss {vctrl:.6g}",
                                              f"Vhold_vzero vzero vss {vctrl:.6g}"]}
    kick = {"xtop.xring.p1": 0.6, "xtop.xring.n1": 0.1, "xtop.vzero": vctrl}
    guess = common.point_guess(_last_point) if _last_point else None
    found = {}
    deck = common.from_state(ctx, name, body, left_out, kick, last_guess=guess, found=found)
    _last_point.clear()
    _last_point.update(found)
    return common.run_transient(ctx, name, deck)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

class Waves:
    def __init__(self, folder, vdd, period_guess):
        wave = measure.read_wrdata(folder / "wave.txt")
        self.time = wave["time"]
        half = 0.5 * vdd
        ring = measure.differential_crossings(self.time, wave["v(xtop.xring.p3)"], wave["v(xtop.xring.n3)"], "rise")
        self.ring = ring[np.concatenate(([True], np.diff(ring) > 0.5 * period_guess))]
        fall = measure.differential_crossings(self.time, wave["v(xtop.xring.p3)"], wave["v(xtop.xring.n3)"], "fall")
        self.ring_fall = fall[np.concatenate(([True], np.diff(fall) > 0.5 * period_guess))]
        self.clk_div = measure.crossings(self.time, wave["v(xtop.clk_div)"], half, "rise")
        self.ref = measure.crossings(self.time, wave["v(xtop.ref)"], half, "rise")
        self.ref2 = measure.crossings(self.time, wave["v(ref2)"], half, "rise")
        self.fdiv = measure.crossings(self.time, wave["v(fdiv)"], half, "rise")
        self.pulses_a = [centre for centre, _ in pulses(self.time, wave["v(xtop.inj_a)"], vdd)]
        self.pulses_b = [centre for centre, _ in pulses(self.time, wave["v(xtop.inj_b)"], vdd)]
        self.vctrl = wave["v(xtop.vctrl)"]
        self.zero = wave["v(xtop.vzero)"]
        self.supply = wave["i(vdd)"]
        self.clk_out = wave["v(clk_out)"]

    def arrivals(self, after, period, sides=False):
        """Injection instants after a time, and their arrival phases with
        inj_b pulses moved by half a period, as the injection bench takes
        them; with sides, the side of each pulse too."""
        every = sorted([(time, 0.0) for time in self.pulses_a if time > after] +
                       [(time, 0.5) for time in self.pulses_b if time > after])
        if not every:
            raise common.BenchError(f"no injection pulse after {after:.4g} s")
        instants = np.array([time for time, _ in every])
        shift = np.array([value for _, value in every])
        phases = (measure.phase_at(instants, self.ring, period) + shift) % 1.0
        if sides:
            return instants, phases, ["b" if value else "a" for value in shift]
        return instants, phases

    def until(self, stop):
        """The same waves cut at a time, for the judgements of the lock window."""
        cut = Waves.__new__(Waves)
        inside = self.time <= stop
        for name, value in vars(self).items():
            if isinstance(value, np.ndarray) and value.shape == self.time.shape:
                setattr(cut, name, value[inside])
            elif isinstance(value, np.ndarray):
                setattr(cut, name, value[value <= stop])
            else:
                setattr(cut, name, [time for time in value if time <= stop])
        return cut


# ----------------------------------------------------------------------------
# Open-loop runs and timing choices
# ----------------------------------------------------------------------------

def free_run(ctx, band, code, vctrl, period_guess, name):
    """An open-loop run of the whole top, and its free-running frequency from
    two successive windows that must agree."""
    stop, windows = FREE_LATER.get(ctx.corner.name, (FREE_STOP, FREE_WINDOWS))
    folder, _ = run_top(ctx, name, vctrl, deck(band, code, vctrl, 0.0, FREE_RELEASE, stop, stop, stop, False,
                                               step=STEPS.get(ctx.corner.name, STEP)))
    waves = Waves(folder, ctx.corner.vdd, period_guess)
    return measure.settled_frequency(waves.ring, windows, FREE_AGREEMENT), waves


def preset(ctx, band, code, vctrl, gain, target, period_guess):
    """vctrl at which the ring runs free at target, by at most PRESET_RUNS
    free runs of the whole top, and the waves of the last. The band curve's
    gain takes the step. The second run is kept whatever it reads within
    PRESET_LIMIT, and the closed run starts from it."""
    tried = []
    for attempt in range(PRESET_RUNS):
        frequency, waves = free_run(ctx, band, code, vctrl, period_guess, f"free_run{attempt}")
        error = frequency - target
        common.note(f"free run {attempt}: vctrl {vctrl:.5f} V, {frequency / 1e9:.5f} GHz, "
                    f"{error / target * 100:+.4f} % from the preset's aim")
        tried.append((vctrl, frequency))
        if abs(error) < FREE_TOLERANCE * target or attempt == PRESET_RUNS - 1:
            break
        vctrl -= error / gain
    if not abs(error) < PRESET_LIMIT * target:
        raise common.BenchError(f"free-running frequency still {error / target * 100:.3f} % off "
                                f"after {PRESET_RUNS} runs, against {PRESET_LIMIT * 100:.2f} %")
    return vctrl, waves, 1 / frequency, tried


@dataclass
class Latency:
    """How the dividers leave reset, read from an open-loop run."""
    clocks: int             # divider clocks after the release up to the first fdiv edge
    divider_delay: float    # last of those clocks to fdiv
    ref2_edge: int          # reference edges after the release before ref2 first rises
    refdiv_delay: float     # that reference edge to ref2


def latency(waves, release):
    clocks = waves.clk_div[waves.clk_div > release]
    refs = waves.ref[waves.ref > release]
    if waves.fdiv.size == 0 or waves.ref2.size == 0:
        raise common.BenchError("no fdiv or ref2 edge in the open-loop run")
    count = int(np.count_nonzero(clocks < waves.fdiv[0]))
    edge = int(np.count_nonzero(refs < waves.ref2[0])) - 1
    if count < 1 or edge < 0:
        raise common.BenchError("fdiv or ref2 rose before its first clock after the release")
    return Latency(count, float(waves.fdiv[0] - clocks[count - 1]), edge, float(waves.ref2[0] - refs[edge]))


@dataclass
class Plan:
    ref_delay: float        # added to the reference source's delay
    release: float          # rst_n rises
    inj_enable: float       # inj_en rises
    cp_enable: float        # cp_en rises, once the PFD has seen its first edges
    first_pulse: float
    expected_error: float   # fdiv less ref2 once the ring has moved by the phase step
    side: str               # side of the first pulse
    fdiv_first: float
    ref2_first: float


def releases(clocks, refs, clearance=RELEASE_CLEARANCE):
    """Reset releases to try, in time order: midway between divider clocks,
    and clearance before each reference edge that leaves CLOCK_CLEARANCE
    to both clocks around it. The second kind reaches the alignments that
    the midway ones leave a ring period off."""
    clocks = np.asarray(clocks, dtype=float)
    if clocks.size < 2 or not np.all(np.isfinite(clocks)) or np.any(np.diff(clocks) <= 0):
        raise common.BenchError("divider clocks missing, NaN or not increasing")
    found = []
    for before, after in zip(clocks[:-1], clocks[1:]):
        found.append(0.5 * (before + after))
        for edge in refs[(refs > before) & (refs < after + clearance)]:
            release = edge - clearance
            if before + CLOCK_CLEARANCE <= release <= after - CLOCK_CLEARANCE:
                found.append(float(release))
    return sorted(found)


def timing_plan(waves, period, late, null, centre, phase_step, clearance=RELEASE_CLEARANCE):
    """Reference delay, reset release and enable times for the closed run.

    The first pulse lands phase_step periods ahead of the null, on the side
    that the release gives it. The reset release starts both dividers, so
    fdiv's first edge always comes within a reference period before ref2's,
    and only moving the first pulse by whole ring periods reaches every
    alignment of fdiv with ref2. Of every ring edge that the first pulse can
    follow and every release, the plan keeps the one that places fdiv
    nearest a ref2 edge, counting the phase step that the lock will take
    back, and the earliest on a tie. ref2 must already toggle at the first
    pulse, or the side latch steers every pulse to inj_a. The release lies
    away from divider clocks and reference edges (releases()), so the
    dividers leave reset as they did in the open-loop run. The charge pump
    is enabled once the PFD has seen both its first ref2 and its first fdiv
    edge, since until then it holds up or dn high."""
    # a whole ref2 period of releases before the first pulse
    earliest = max(FIRST_PULSE, MIN_RELEASE + (late.ref2_edge + 2) * T_REF + clearance)
    edges = waves.ring[waves.ring > earliest][:RATIO_M + 1]
    candidates = []
    for first_edge in edges:
        for side, shift in (("a", 0.0), ("b", 0.5)):
            pulse = first_edge + ((null + phase_step - shift) % 1.0) * period
            pulse_edge = pulse - centre
            ref_delay = pulse_edge - waves.ref[waves.ref < pulse_edge][-1]
            if ref_delay >= T_REF:
                continue
            shifted = waves.ref + ref_delay
            for release in releases(waves.clk_div, shifted, clearance):
                if release < MIN_RELEASE or np.min(np.abs(shifted - release)) < clearance - 1e-15:
                    continue
                refs = shifted[shifted > release]
                if refs.size == 0 or refs[0] > pulse_edge + 1e-12:
                    break
                edge = int(np.argmin(np.abs(refs - pulse_edge)))
                if edge < late.ref2_edge:
                    break
                if (edge - late.ref2_edge) % 2 != (0 if side == "a" else 1):
                    continue
                clocks = waves.clk_div[waves.clk_div > release]
                if clocks.size < late.clocks:
                    break
                fdiv_first = clocks[late.clocks - 1] + late.divider_delay
                ref2_first = refs[late.ref2_edge] + late.refdiv_delay
                error = (fdiv_first + phase_step * period) - ref2_first
                error = (error + T_REF) % (2 * T_REF) - T_REF
                plan = Plan(ref_delay, float(release), pulse_edge - 0.75 * T_REF,
                            max(fdiv_first, ref2_first) + CP_AFTER_EDGES, pulse, error, side,
                            float(fdiv_first), float(ref2_first))
                candidates.append((round(abs(error) * 1e13), pulse, release, plan))
    if not candidates:
        raise common.BenchError("no reset release lines fdiv up with ref2")
    best = min(candidates, key=lambda candidate: candidate[:3])[3]
    if abs(best.expected_error) > 0.5 * period:
        raise common.BenchError(f"fdiv lands {best.expected_error * 1e12:.0f} ps from ref2 at best, since the "
                                "dividers' reset latencies leave no release that lines them up")
    return best


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def vctrl_span(peak_rad, gain_hz_per_v):
    """vctrl excursion that keeps the ring inside half its lock range."""
    half_range = 0.5 * peak_rad / (2 * math.pi) * common.F_REF
    return half_range / gain_hz_per_v


def write_track(path, instants, phases, ref2_centres, vctrl_means, counts):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["quantity", "time_s", "value"])
        writer.writerows(["phase", f"{time:.6e}", f"{value:.6f}"] for time, value in zip(instants, phases))
        writer.writerows(["vctrl", f"{time:.6e}", f"{value:.6f}"] for time, value in zip(ref2_centres, vctrl_means))
        writer.writerows(["count", f"{time:.6e}", count] for time, count in zip(ref2_centres, counts))


@dataclass
class Chosen:
    """The pw code and the fit that the model takes: the sweep's, or the held runs'."""
    code: int
    correction: model.Correction
    null: float             # settled phase at zero detuning
    centre: float
    vctrl: float            # a run whose free-running period is known
    free_period: float      # its free-running period
    t_align: float          # of the run with the divider
    slope: float            # g'(0) of the held runs' decay, or of the sweep
    run: object = None      # the runs it came from (held.Held)

    @property
    def coefficients(self):
        return np.asarray(self.correction.coefficients, dtype=float)

    @property
    def peak(self):
        """Largest excursion of the correction from its mean, rad."""
        grid = np.linspace(0, 1, 721)
        return float(np.max(np.abs(self.correction.varying(grid)))) * 2 * math.pi


def closed_loop(ctx, band, chosen, gain, target, pumped, reset, staircase):
    """The whole transistor loop from a quarter period off, to lock. The
    first free run starts from the run's own free-running frequency,
    moved by the static correction that the lock will hold."""
    static = model.static_correction(chosen.correction, chosen.t_align, target, fits.pfd_error(pumped, reset))
    free = target - static / (2 * math.pi) * common.F_REF
    first = chosen.vctrl - (1 / chosen.free_period - free) / gain
    vctrl, waves, period, tried = preset(ctx, band, chosen.code, first, gain, free, 1 / target)
    late = latency(waves, FREE_RELEASE)
    for clearance in (RELEASE_CLEARANCE,) + FALLBACK_CLEARANCES:
        try:
            plan = timing_plan(waves, period, late, chosen.null, chosen.centre, PHASE_STEP, clearance)
            break
        except common.BenchError as error:
            if clearance == FALLBACK_CLEARANCES[-1]:
                raise
            common.note(f"timing plan at {clearance * 1e12:.0f} ps from the reference edges: {error}")
    common.note(f"preset vctrl {vctrl:.5f} V, gain {gain / 1e9:.2f} GHz/V, divider latency {late.clocks} clocks, reference delay "
                f"{plan.ref_delay * 1e12:.1f} ps, release {plan.release * 1e9:.3f} ns, charge pump on at "
                f"{plan.cp_enable * 1e9:.3f} ns, first pulse on inj_{plan.side} at {plan.first_pulse * 1e9:.3f} ns, "
                f"expected PFD error {plan.expected_error * 1e12:.1f} ps")

    lock_end = plan.first_pulse + (SETTLE_PERIODS + LOCK_WINDOW) * T_REF
    steps = reference_steps(plan.ref_delay, lock_end)
    stop = steps[-1][0] + STEP_HOLD * T_REF
    body = deck(band, chosen.code, vctrl, plan.ref_delay, plan.release, plan.inj_enable, plan.cp_enable, stop, True,
                step=STEPS.get(ctx.corner.name, STEP), ref_steps=steps)
    folder, text = run_top(ctx, "closed_loop", vctrl, body)
    whole = Waves(folder, ctx.corner.vdd, period)
    cpu = spice.cpu_seconds(text)
    # the lock is judged over the window before the steps
    loop = whole.until(lock_end)

    # The dividers must leave reset as the plan has it, or the run starts a
    # reference period off.
    for name, edges, predicted in (("fdiv", loop.fdiv, plan.fdiv_first), ("ref2", loop.ref2, plan.ref2_first)):
        if edges.size == 0 or abs(edges[0] - predicted) > PLAN_TOLERANCE:
            found = f"{edges[0] * 1e9:.4f} ns" if edges.size else "none"
            raise common.BenchError(f"first {name} edge at {found}, the plan has {predicted * 1e9:.4f} ns")

    instants, phases = loop.arrivals(plan.first_pulse - 0.1e-9, 1 / target)
    ref2_centres, vctrl_means = measure.edge_means(loop.time, loop.vctrl, loop.ref2)
    span = vctrl_span(chosen.peak, gain)
    report = measure.lock_report(loop.ring, loop.ref2, instants, loop.time, loop.vctrl, RATIO_M,
                                 1 / target, span, LOCK_WINDOW, T_REF)
    counts = measure.cycles_per_window(loop.ring, loop.ref2)
    write_track(folder / "track.csv", instants, phases, ref2_centres, vctrl_means, counts)

    window = loop.time[-1] - LOCK_WINDOW * T_REF
    final = float(np.median(phases[instants > window]))
    try:
        settle = measure.settling_time(instants, phases - final, 0.01) - plan.first_pulse
    except measure.MeasureError as error:
        common.note(f"no settling time: {error}")
        settle = None
    t_align = measure.alignment(phases[instants > window], chosen.null, 1 / target)
    power = measure.mean_power(loop.time, loop.supply, ctx.corner.vdd, window, loop.time[-1])

    # spurs and duty cycle of clk_out over the lock window, 20 reference periods
    half = 0.5 * ctx.corner.vdd
    output = measure.clock_spurs(measure.crossings(loop.time, loop.clk_out, half, "rise"),
                                 measure.crossings(loop.time, loop.clk_out, half, "fall"), window, common.F_REF,
                                 LOCK_WINDOW, target)
    inside = loop.time >= window
    spectrum = [measure.spur_dbc(loop.time[inside], loop.clk_out[inside], target, offset)
                for offset in (0.5 * common.F_REF, common.F_REF)]
    common.note(f"clk_out over {LOCK_WINDOW} reference periods from {window * 1e9:.2f} ns, {output.edges} edges: "
                f"f_ref/2 {output.half_dbc:.1f} dBc, f_ref {output.ref_dbc:.1f} dBc, floor {output.floor_dbc:.1f} dBc, "
                f"parabola moves a spur by {output.trend_db:.2f} dB; spectrum of the waveform "
                f"{spectrum[0]:.1f} and {spectrum[1]:.1f} dBc; duty cycle {output.duty * 100:.2f} %")

    # The reference steps, on the transistors and in the model from the same start
    traced, traced_phases, sides = whole.arrivals(plan.first_pulse - 0.1e-9, 1 / target, sides=True)
    error, fit, theta = compare(ctx, band, chosen, tried, waves, vctrl, plan, traced, traced_phases, target, pumped,
                                reset, staircase, steps)
    recovery = step_shares(traced, traced_phases, sides, steps, target)
    modelled = step_shares(traced, theta, sides, steps, target)
    for (time, shift), found, model_found in zip(steps, recovery, modelled):
        common.note(f"reference step of {shift * 1e12:+.1f} ps at {time * 1e9:.3f} ns: the first pulse moved by "
                    f"{found.first * 100:.0f} % of it, {found.share * 100:.1f} % recovered after {RECOVERY_PULSES} "
                    f"pulses ({found.residue:+.5f} cycles left); model {model_found.share * 100:.1f} % "
                    f"({model_found.residue:+.5f} cycles left)")

    # The integrator (DR-24): the zero node's drift over three R1 C1 within
    # the span, and the PFD error at the model's equilibrium. The model's
    # error is ref2 less fdiv, the bench's fdiv less ref2.
    passive = fits.loop_filter(ctx)
    horizon = HORIZONS * passive["r1"] * passive["c1"]
    equilibrium = -model.linear.solve(fit).error
    tolerance = equilibrium_tolerance(chosen.peak, chosen.slope, target)
    integrator = measure.integrator_report(loop.time, loop.zero, loop.fdiv, loop.ref2, window, horizon, span,
                                           equilibrium, tolerance)
    for reason in report.reasons + integrator.reasons:
        common.note(reason)
    trend = pfd_trend(loop.fdiv, loop.ref2, window)
    common.note("PFD error over the lock window, " + ", ".join(f"{value * 1e12:+.2f}" for value in trend) +
                f" ps by {TREND_EDGES} ref2 periods")
    common.note(f"integrator: zero node {integrator.drift * 1e-3:+.3f} mV/us, {integrator.reach * 1e3:.3f} mV over "
                f"{horizon * 1e9:.0f} ns against the span of {span * 1e3:.3f} mV; PFD error "
                f"{integrator.pfd_error * 1e12:+.2f} ps against {equilibrium * 1e12:+.2f} ps in the model's "
                f"equilibrium, tolerance {tolerance * 1e12:.2f} ps")

    common.figure("locked", 1 if report.locked and integrator.settled else 0)
    common.figure("power_mw", power * 1e3)
    if settle is not None:
        common.figure("settle_ns", settle * 1e9)
    common.figure("t_align_ps", t_align * 1e12)
    common.figure("pfd_error_ps", integrator.pfd_error * 1e12)
    common.figure("pfd_equilibrium_ps", equilibrium * 1e12)
    common.figure("pfd_tolerance_ps", tolerance * 1e12)
    common.figure("integrator_drift_mv_per_us", integrator.drift * 1e-3)
    common.figure("integrator_reach_mv", integrator.reach * 1e3)
    common.figure("vctrl_span_mv", span * 1e3)
    common.figure("phase_drift_pct", report.phase_drift * 100)
    common.figure("vctrl_v", float(np.mean(loop.vctrl[loop.time > window])))
    common.figure("loop_cpu_s", cpu)
    common.figure("model_error_pct", error * 100)
    common.figure("model_t_align_ps", fit.t_align * 1e12)
    common.figure("loop_spur_half_dbc", output.half_dbc)
    common.figure("loop_spur_ref_dbc", output.ref_dbc)
    common.figure("spur_floor_dbc", output.floor_dbc)
    common.figure("spur_trend_db", output.trend_db)
    common.figure("loop_duty_error_pct", output.duty_error_pct)
    figures = step_figures(recovery, modelled, report.locked and integrator.settled)
    if figures:
        for name, value in figures.items():
            common.figure(name, value)
    else:
        common.note("no step recovery figures: the loop is not locked, or a step's first pulse moved by "
                    f"{', '.join(f'{found.first * 100:.0f} %' for found in recovery)} of the step")
    return output, ((recovery, modelled) if figures else None), fit, final


def step_figures(recovery, modelled, locked):
    """The step rows' figures from the plus and minus steps, on the
    transistors and in the model, and the larger gap between them. A share
    is read only from a locked loop whose first pulse after each step moved
    by about the step, or it could pass on a slipping ring, so otherwise
    none is given."""
    if len(recovery) != 2 or len(modelled) != 2:
        raise common.BenchError(f"{len(recovery)} and {len(modelled)} steps, two of each expected")
    moved = all(STEP_MOVE[0] <= found.first <= STEP_MOVE[1] for found in recovery)
    if not (locked and moved):
        return {}
    figures = {}
    for name, found, model_found in zip(("plus", "minus"), recovery, modelled):
        figures[f"step_recovery_{name}_pct"] = found.share * 100
        figures[f"model_step_recovery_{name}_pct"] = model_found.share * 100
    figures["step_model_gap_pts"] = max(abs(found.share - model_found.share) * 100
                                        for found, model_found in zip(recovery, modelled))
    return figures


def step_slope(share, pulses=RECOVERY_PULSES):
    """Slope a pulse that leaves 1 - share of a step after the pulses, as
    step_recovery reads it. A share of 1 or more bounds the slope from
    below only and gives infinity; no recovery at all gives 0."""
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not math.isfinite(share):
        raise common.BenchError(f"step share {share!r}")
    if pulses < 1:
        raise common.BenchError(f"{pulses} pulses")
    if share >= 1:
        return math.inf
    if share <= 0:
        return 0.0
    return 1 - (1 - share) ** (1 / pulses)


def closed_slope_scale(shares, slopes, advance=None):
    """The closed loop's slope, the lower of the steps' (step_slope), and
    the share of the model's slope at its equilibrium that the slope taken
    is, at most 1. The slope taken is the steps', or the slope that held
    runs show at the monitor's advance where that is lower. slopes are the
    model's g' at the even and the odd instant, whose mean effect over a
    step is 1 - sqrt((1 - g_even)(1 - g_odd)) a pulse."""
    if len(shares) != 2:
        raise common.BenchError(f"{len(shares)} step shares, two expected")
    if len(slopes) != 2 or not all(isinstance(g, (int, float)) and math.isfinite(g) and 0 < g < 1 for g in slopes):
        raise common.BenchError(f"model slopes {slopes}")
    if advance is not None and (isinstance(advance, bool) or not isinstance(advance, (int, float))
                                or not 0 < advance < 1):
        raise common.BenchError(f"slope at the advance {advance!r} outside 0 to 1")
    closed = min(step_slope(share) for share in shares)
    taken = closed if advance is None else min(closed, advance)
    fitted = 1 - math.sqrt((1 - slopes[0]) * (1 - slopes[1]))
    return closed, fitted, min(1.0, taken / fitted)


def jitter_at_closed_slope(ctx, found, code, steps, fit, advances=None):
    """jitter_5g and jitter_4g69 of the model on the bench's fits of 8 and
    7.5, with the correction's slope taken down to what the reference steps
    show at 7.5 where they show less than the model's own slope there; at 8
    by the same share. advances maps 15 and 16 to the slope that held runs
    show at the monitor's advance, which takes each ratio's slope lower
    still where it is lower. steps holds the transistors' and the model's
    step_recovery of both steps."""
    from .model import noise_estimates
    recovery, modelled = steps
    shares = [each.share for each in recovery]
    closed, fitted, scale = closed_slope_scale(shares, model.linearise(fit).slopes)
    own = min(step_slope(each.share) for each in modelled)
    common.note(f"slope the reference steps show {closed:.4f} a pulse against the model's {fitted:.4f} at its "
                f"equilibrium ({own:.4f} from the model's own steps); slope scale {scale:.3f}")
    scales = {15: scale, 16: scale}
    if advances is not None:
        if set(advances) != {15, 16}:
            raise common.BenchError(f"slopes at the advance at ratios {sorted(advances)}, 7.5 and 8 needed")
        scales[15] = closed_slope_scale(shares, model.linearise(fit).slopes, advances[15])[2]
        # 8 takes the steps' share of 7.5, or its own advance's where lower
        even, odd = model.linearise(found.fitted[16]).slopes
        eight = 1 - math.sqrt((1 - even) * (1 - odd))
        if not (0 < advances[16] < 1 and 0 < eight < 1):
            raise common.BenchError(f"ratio 8: slope at the advance {advances[16]!r}, model's {eight:.4g}")
        scales[16] = min(scale, advances[16] / eight)
        for ratio_m in (15, 16):
            common.note(f"ratio {ratio_m / 2:g}: slope at the advance {advances[ratio_m]:.4f}, slope scale "
                        f"{scales[ratio_m]:.3f}")
    estimates = noise_estimates(ctx, found.fitted, code)
    # both steps recovered at least in full: no upper bound, the model's slope stands
    figures = {"closed_slope": closed} if math.isfinite(closed) else {}
    figures["closed_slope_scale"] = scale
    if advances is not None:
        figures["closed_slope_scale_7p5"] = scales[15]
        figures["closed_slope_scale_8"] = scales[16]
    for ratio_m, name in ((16, "5g"), (15, "4g69")):
        budget = model.budget(found.fitted[ratio_m], estimates[ratio_m], slope_scale=scales[ratio_m])
        common.note(f"jitter at {found.fitted[ratio_m].f_o / 1e9:.4f} GHz at the closed loop's slope: "
                    + ", ".join(f"{source} {value * 1e12:.3f} ps" for source, value in budget.items()))
        figures[f"jitter_{name}_closed_ps"] = budget["total"] * 1e12
    return figures


TREND_EDGES = 2             # ref2 periods a mean of the PFD error's trend


def pfd_trend(fdiv, ref2, start):
    """Mean PFD error (fdiv less ref2) of each group of TREND_EDGES ref2
    edges after start, in time order."""
    edges = np.asarray(ref2, dtype=float)
    edges = edges[edges > start]
    if edges.size < 2 * TREND_EDGES:
        raise common.BenchError(f"{edges.size} ref2 edges in the lock window for the PFD error's trend")
    groups = [edges[index:index + TREND_EDGES] for index in range(0, edges.size - TREND_EDGES + 1, TREND_EDGES)]
    return [measure.pfd_error(fdiv, group, group[0] - 1e-12) for group in groups]


def reference_steps(ref_delay, lock_end):
    """The +REFERENCE_STEP and -REFERENCE_STEP steps after the lock window,
    each three quarters of a period after a reference rising edge, so that
    no edge is split and the last pulse of the window comes before them."""
    first = ref_delay + (math.ceil((lock_end - ref_delay - 0.75 * T_REF) / T_REF) + 0.75) * T_REF
    return [(first, REFERENCE_STEP), (first + STEP_HOLD * T_REF, -REFERENCE_STEP)]


def step_shares(instants, phases, sides, steps, target):
    """step_recovery of each reference step, against its nominal move of the arrival phase."""
    try:
        return [measure.step_recovery(instants, phases, sides, time, shift * target, RECOVERY_PULSES)
                for time, shift in steps]
    except measure.MeasureError as error:
        raise common.BenchError(f"reference steps: {error}") from None


def spurs_with_mismatch(nominal, seeds, output, slope, target):
    """The spur and duty rows: the lock window's own lines, and the worst
    seed's side difference, static offset and duty move added at the
    worst phase (mismatch_path)."""
    for seed in [nominal] + list(seeds):
        common.note(f"mismatch seed {seed.seed}: side difference {seed.side:+.5f} rad (fit leaves "
                    f"{seed.spread:.5f} cycles), t_align {seed.t_align * 1e12:+.2f} ps, static PFD error "
                    f"{seed.pfd_error * 1e12:+.2f} ps, pump up {seed.i_up * 1e6:.3f} uA, down {seed.i_dn * 1e6:.3f} uA, "
                    f"duty {seed.duty * 100:.2f} %, ref2 {seed.ref2_delay * 1e12:.2f} ps, divider clock "
                    f"{seed.fdiv_delay * 1e12:.2f} ps to fdiv, centre {seed.centre * 1e12:.2f} ps, null {seed.null:.4f}")
    summary = mismatch_path.summarise(nominal, seeds, 1 / target)
    half = mismatch_path.half_amplitude(output.half_rad, summary.side, slope)
    ref = mismatch_path.ref_amplitude(output.ref_rad, summary.offset, slope, target)
    common.figure("mismatch_side_rad", abs(summary.side))
    common.figure("mismatch_side_seed", summary.side_seed)
    common.figure("mismatch_offset_ps", abs(summary.offset) * 1e12)
    common.figure("mismatch_offset_seed", summary.offset_seed)
    common.figure("mismatch_t_align_sigma_ps", summary.t_align_sigma * 1e12)
    common.figure("mismatch_pump_sigma_pct", summary.pump_sigma * 100)
    common.figure("mismatch_duty_pct", abs(summary.duty) * 100)
    common.figure("spur_half_dbc", measure.phase_dbc(half))
    common.figure("spur_ref_dbc", measure.phase_dbc(ref))
    common.figure("duty_error_pct", output.duty_error_pct + abs(summary.duty) * 100)


def equilibrium_tolerance(peak_rad, slope, f_o):
    """PFD error (s) that, closed by the integrator, moves the ring's static
    phase far enough that the correction, at its slope g'(0) a pulse, shifts
    by half the lock range: the move that vctrl_span allows vctrl."""
    if not (peak_rad > 0 and slope > 0 and f_o > 0):
        raise common.BenchError(f"equilibrium tolerance: peak {peak_rad}, slope {slope}, f_o {f_o}")
    return 0.5 * peak_rad / (2 * math.pi) / (slope * f_o)


# ----------------------------------------------------------------------------
# Model comparison
# ----------------------------------------------------------------------------
# The model is fitted from this bench's own runs: the free runs of the whole
# top give the tuning curve, the chosen code's injection run the correction,
# the last free run the delays that set t_align, and the pump bench the
# currents. It starts where the transistor loop started.

FIT_SPACING = 2e-3          # V, free runs closer than this are one point


def tuning_from(tried, staircase=None):
    """The band's curve through the free runs, the later of two close runs
    kept. Where the free runs give one point only, the staircase's curve of
    the band is scaled through it."""
    points = {}
    for vctrl, frequency in tried:
        for known in [v for v in points if abs(v - vctrl) < FIT_SPACING]:
            del points[known]
        points[vctrl] = frequency
    if len(points) < 2:
        if staircase is None or len(points) == 0:
            raise common.BenchError(f"{len(points)} distinct free runs, at least two needed for the model's curve")
        (vctrl, frequency), = points.items()
        scale = frequency / staircase(vctrl)
        return model.Tuning(tuple(staircase.vctrl), tuple(value * scale for value in staircase.frequency))
    ordered = sorted(points)
    return model.Tuning(tuple(ordered), tuple(points[v] for v in ordered))


def step_error(model_theta, transistor_theta):
    """Largest difference of the phase errors at the instants, as a share of the first one."""
    model_theta = np.asarray(model_theta, dtype=float)
    transistor_theta = np.asarray(transistor_theta, dtype=float)
    if model_theta.shape != transistor_theta.shape or model_theta.size < 2:
        raise common.BenchError(f"phase traces of {model_theta.size} and {transistor_theta.size} instants")
    if not (np.all(np.isfinite(model_theta)) and np.all(np.isfinite(transistor_theta))):
        raise common.BenchError("NaN in a phase trace")
    if abs(transistor_theta[0]) < 0.02:
        raise common.BenchError(f"initial phase error {transistor_theta[0]:.4f} cycles, too small to compare")
    difference = (model_theta - transistor_theta + 0.5) % 1.0 - 0.5
    return float(np.max(np.abs(difference)) / abs(transistor_theta[0]))


def compare(ctx, band, chosen, tried, free, vctrl, plan, instants, phases, target, pumped, reset, staircase,
            steps=()):
    """The model's phase-step response against the transistor loop's at the
    injection instants, both taken from the settled null, with the same
    reference steps before the same pulses. Returns the largest difference,
    the fit and the model's phase at each instant."""
    null = chosen.correction.null
    ref2_delay = float(np.median(fits.delays(free.time, free.ref2[free.ref2 > FREE_RELEASE], free.ref)))
    fdiv_delay = fits.fdiv_delay(free.ring, free.ring_fall, free.clk_div, free.fdiv, 1 / target)
    t_align = fits.alignment(ref2_delay, fdiv_delay, chosen.centre, null, 1 / target)
    fit = fits.build_fit(ctx, RATIO_M, band, {band: tuning_from(tried, staircase)}, chosen.coefficients, t_align,
                         fdiv_delay, 0.5 * ctx.corner.vdd, pumped, reset, null)
    try:
        model.linearise(fit)
    except model.ModelError as refused:
        # as in the model bench, the sweep's fit stands in for a held fit
        # whose harmonics give the model no stable lock
        common.note(f"model: the held fit gives no stable lock ({refused}); the swept fit stands in")
        swept = chosen.run.swept(str(refused))
        null = swept.null
        t_align = fits.alignment(ref2_delay, fdiv_delay, swept.centre, null, 1 / target)
        fit = fits.build_fit(ctx, RATIO_M, band, {band: tuning_from(tried, staircase)}, swept.coefficients, t_align,
                             fdiv_delay, 0.5 * ctx.corner.vdd, pumped, reset, null)
        common.figure("model_held_fit", 0)
    else:
        common.figure("model_held_fit", int(chosen.run.fit is not None))

    transistor = (np.asarray(phases) - null + 0.5) % 1.0 - 0.5
    # An inj_b pulse first: the model starts one instant earlier, with
    # injection and pump off for it, so its comparisons fall on the same pulses.
    early = 1 if plan.side == "b" else 0
    start = transistor[0] - early * (fit.tunings[band](vctrl) - target) / common.F_REF
    ring = model.Loop(fit, theta=start, vctrl=vctrl)
    ring.inj_en = ring.cp_en = not early
    instants = np.asarray(instants, dtype=float)
    delays = {early + int(np.searchsorted(instants, time)): shift for time, shift in steps}
    theta = []
    for _ in range(early + transistor.size):
        if ring.instant == early:
            ring.inj_en = ring.cp_en = True
        if ring.instant in delays:
            ring.delay_reference(delays[ring.instant])
        if ring.instant >= early:
            theta.append(ring.theta)
        ring.step()
    error = step_error(theta, transistor)
    common.note(f"model: t_align {t_align * 1e12:.1f} ps (ref2 {ref2_delay * 1e12:.1f} ps, fdiv {fdiv_delay * 1e12:.1f} ps "
                f"after its ring edge), slope {fit.corrections['a'].slope:.4f}, phase error at the end "
                f"{theta[-1]:+.4f} model, {transistor[-1]:+.4f} transistors, cycles")
    return error, fit, np.asarray(theta)


def main(corner_name, temp):
    wall = clock.time()
    ctx = common.context("loop", corner_name, temp)
    target = common.RATIOS[RATIO_M] * common.F_REF

    # The bench's own runs of the blocks (design review DR-31): the band the
    # search keeps, the code the code rule keeps at 7.5 and 8, and their
    # fits, 8 for the jitter at 5.0 GHz, with held runs at the monitor's
    # advance at both for the jitter rows' slope (design review DR-34)
    from .model import characterise, product_choice
    found = characterise(ctx, ratios=(RATIO_M, 16), advance_ratios=(RATIO_M, 16), pump=False)
    band, code = product_choice(found, RATIO_M)
    # The preset, the lock test's span, the PFD error's tolerance and the
    # slope all take the fit that the model locks on: the sweep's where the
    # held fit gives the model no stable lock (design review DR-28).
    run = found.runs[RATIO_M]
    correction = model.Correction(tuple(float(value) for value in run.coefficients), run.null)
    if code > 0:
        try:
            model.code_rule({code: (correction, run.t_align)}, target, found.error)
        except model.ModelError as refused:
            raise common.BenchError(f"pw code {code} is refused by the code rule at 7.5: {refused}")
    chosen = Chosen(code, correction, run.null, run.centre, run.vctrl, run.free_period, run.t_align, run.slope, run)
    curve = found.curves[band]
    gain = curve.gain(curve.inverse(target))
    common.note(f"band {band} (the search around the RTL kept band {found.cold.band}), pw code {code}, {run.source} "
                f"fit, null {chosen.null:.4f}, g'(0) {run.slope:.4f}, peak {chosen.peak:.4f} rad, centre "
                f"{chosen.centre * 1e12:.1f} ps, t_align of the held run {chosen.t_align * 1e12:.1f} ps, gain "
                f"{gain / 1e9:.2f} GHz/V")

    # The mismatch runs take the band and code of the lock and vctrl for
    # zero detuning. They follow the closed run rather than run beside it,
    # since the closed run took a quarter more CPU with them beside it.
    output, steps, fit, locked = closed_loop(ctx, band, chosen, gain, target, found.pumped, found.reset, curve)
    if steps is None:
        common.note("no jitter at the closed loop's slope, since the steps gave no trustworthy share")
    else:
        slopes = {ratio_m: found.advances[ratio_m].slope for ratio_m in (RATIO_M, 16)}
        for name, value in jitter_at_closed_slope(ctx, found, code, steps, fit, slopes).items():
            common.figure(name, value)
    # The seeds' pulses land where the loop locked. Their side fit and the
    # spur sums take one slope, the fit's g'(0): a seed's move of the
    # correction at that phase then enters the f_ref line whole whatever
    # the slope, and a move of the path delays at the fit's slope. With the
    # steps' slope in the fit alone, the nulls of the seeds at ss scattered
    # over the whole period (design notes, note 10.8).
    zero = chosen.vctrl - (1 / chosen.free_period - target) / gain
    common.note(f"mismatch runs from the locked phase {locked:.4f}, the null {chosen.null:.4f}")
    nominal, seeds = mismatch_path.run(ctx, band, code, zero, locked, chosen.centre, chosen.slope, gain, target)
    spurs_with_mismatch(nominal, seeds, output, chosen.slope, target)

    common.figure("band", band)
    common.figure("search_band", found.cold.band)
    common.figure("pw_code", code)
    common.figure("side_errors", found.measured[RATIO_M].side_errors)
    common.figure("held_fit", int(run.fit is not None))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.figure("bench_cpu_s", usage.ru_utime + usage.ru_stime)
    common.figure("bench_wall_s", clock.time() - wall)
    return 0
