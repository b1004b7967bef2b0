# ----------------------------------------------------------------------------
# loop.py    closed transistor loop at ratio 7.5
# ----------------------------------------------------------------------------
"""The band and injection benches give the band, the pw code, the null of
the correction and the free-running curve. A short open-loop run of the
whole analog top then fixes the equilibrium vctrl, the ring's trajectory and
the divider's latency, from which the reference delay and the reset release
are chosen: the first pulse arrives a quarter period from the lock point,
and fdiv lines up with ref2. The closed loop runs from there."""

import math
import os
import resource
import time as clock

import numpy as np

from .. import behavioural, measure, spice
from . import common
from .injection import characterise, choose_code, pulses

RATIO_M = 15
PHASE_STEP = 0.25           # ring periods from the lock point at the first pulse
FIRST_PULSE = 8.0e-9        # earliest first pulse, after vtail has settled
PRE_STOP = 13.0e-9
FREE_STOP = 9.0e-9          # free runs, measured from FREE_START
FREE_START = 6.0e-9
LOOP_STOP = 110e-9
LOCK_WINDOW = 20            # reference periods
SHORT_STEP = 0.05           # ring periods from the lock point, two-run form
SHORT_CYCLES = 10           # reference cycles on transistors, two-run form
T_REF = 1 / common.F_REF


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(band, code, vctrl, ref_delay, release, enable, stop, closed):
    levels = dict(zip(("b3", "b2", "b1", "b0"), common.band_bits(band)))
    levels |= dict(zip(("pw2", "pw1", "pw0"), common.pw_bits(code)))
    levels |= {"m1": (RATIO_M - 13) >> 1, "m0": (RATIO_M - 13) & 1, "steer_alt": 1, "preset": 0, "bias_en": 1}
    body = ["Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}"]
    body.append(common.reference_drive("ref_in", delay=f"{ref_delay:.6g}").replace("0 vdd ref_src", "0 vbench ref_src"))
    body += [common.logic_level(name, value) for name, value in levels.items()]
    enabled = "{vdd}" if closed else "0"
    for name in ("inj_en", "cp_en"):
        body.append(f"V{name} {name}_src 0 pwl(0 0 {enable:.6g} 0 {enable + 20e-12:.6g} {enabled})")
        body.append(f"R{name} {name}_src {name} 200")
    body.append(f"Vrst rst_src 0 pwl(0 0 {release:.6g} 0 {release + 20e-12:.6g} {{vdd}})")
    body.append("Rrst rst_src rst_n 200")

    body.append("Xtop vdd 0 ref_in clk_out ref2 fdiv b3 b2 b1 b0 m1 m0 pw2 pw1 pw0 "
                "steer_alt inj_en cp_en preset rst_n bias_en gumlock")
    body.append(common.serializer_load("clk_out").replace("0 vdd clk_out", "0 vbench clk_out"))
    body.append("Clogic_ref2 ref2 0 {1f*wire_scale}")
    body.append("Clogic_fdiv fdiv 0 {1f*wire_scale}")
    body.append(".control")
    body.append("set wr_singlescale")
    body.append("set wr_vecnames")
    body.append(f"tran 2p {stop:.6g} 0 3p")
    body.append("wrdata wave.txt v(xtop.xring.p3) v(xtop.xring.n3) v(xtop.clk_div) v(xtop.ref) "
                "v(ref2) v(fdiv) v(xtop.inj_a) v(xtop.inj_b) v(xtop.vctrl) i(Vdd) v(clk_out)")
    body.append("rusage time")
    body.append(f"echo {spice.DONE}")
    body.append(".endc")
    return "\n".join(body)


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
        self.clk_div = measure.crossings(self.time, wave["v(xtop.clk_div)"], half, "rise")
        self.ref = measure.crossings(self.time, wave["v(xtop.ref)"], half, "rise")
        self.ref2 = measure.crossings(self.time, wave["v(ref2)"], half, "rise")
        self.fdiv = measure.crossings(self.time, wave["v(fdiv)"], half, "rise")
        self.pulses = sorted(pulses(self.time, wave["v(xtop.inj_a)"], vdd) + pulses(self.time, wave["v(xtop.inj_b)"], vdd))
        self.vctrl = wave["v(xtop.vctrl)"]
        self.supply = wave["i(vdd)"]
        self.clk_out = wave["v(clk_out)"]


def period_means(time, value, edges):
    """Mean of value over each interval between successive edges."""
    centres, means = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        chosen = (time >= start) & (time <= stop)
        if np.count_nonzero(chosen) < 2:
            raise common.BenchError(f"no samples between {start:.4g} and {stop:.4g} s")
        means.append(np.trapezoid(value[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))
        centres.append(0.5 * (start + stop))
    return np.array(centres), np.array(means)


# ----------------------------------------------------------------------------
# Open-loop run and timing choices
# ----------------------------------------------------------------------------

LEFT_OUT = {
    "Xinjgen":  ["Vhold_inj_a inj_a vss 0", "Vhold_inj_b inj_b vss 0"],
    "Xrefdiv2": ["Vhold_ref2 ref2 vss 0", "Vhold_ref2_n ref2_n vss {vdd}"],
    "Xpfd":     ["Vhold_up up vss 0", "Vhold_up_n up_n vss {vdd}", "Vhold_dn dn vss 0", "Vhold_dn_n dn_n vss {vdd}"],
    "Xdivider": ["Vhold_fdiv fdiv vss 0"],
    "Xser0": [], "Xser1": [], "Xser2": [], "Xser3": [],
}


def run_top(ctx, name, vctrl, body):
    kick = {"xtop.xring.p1": 0.6, "xtop.xring.n1": 0.1, "xtop.vctrl": vctrl, "xtop.xloopfilter.zero": vctrl}
    return spice.run(ctx, name, common.from_state(ctx, name, body, LEFT_OUT, kick))


def open_loop(ctx, band, code, vctrl, period_guess, release=1.0e-9, stop=PRE_STOP, name="open_loop"):
    folder, text = run_top(ctx, name, vctrl, deck(band, code, vctrl, 0.0, release, 0.5e-9, stop, False))
    waves = Waves(folder, ctx.corner.vdd, period_guess)
    period = 1 / measure.frequency(waves.ring, start=FREE_START)
    if stop < PRE_STOP:
        return waves, period

    # divider latency after the reset release
    after = waves.clk_div[waves.clk_div > release]
    if waves.fdiv.size == 0:
        raise common.BenchError("no fdiv edge in the open-loop run")
    first = waves.fdiv[0]
    latency = int(np.count_nonzero(after < first))
    divider_delay = first - after[latency - 1]
    ref_after = waves.ref[waves.ref > release]
    refdiv_delay = waves.ref2[0] - ref_after[0]

    # tap edge against the cell-3 edge
    tap = np.array([((edge - waves.ring[waves.ring <= edge][-1]) / period) % 1.0
                    for edge in waves.clk_div if edge > waves.ring[0]])
    return waves, period, latency, divider_delay, refdiv_delay, float(np.median(tap)), text


def timing_plan(waves, period, latency, divider_delay, refdiv_delay, null, centre, phase_step):
    """Reference delay, reset release and enable time for the closed run.

    The first pulse lands at a ref2 rising edge, a quarter period ahead of
    the null, and fdiv is placed as near that ref2 edge as a whole number of
    ring periods allows, counting the quarter period that the lock will take
    back."""
    ring = waves.ring[waves.ring > FIRST_PULSE]
    pulse = ring[0] + ((null + phase_step) % 1.0) * period
    ref_edges = waves.ref
    base = ref_edges[ref_edges < pulse - centre][-1]
    ref_delay = (pulse - centre) - base
    shifted = ref_edges + ref_delay
    pulse_edge = pulse - centre

    best = None
    for release in np.arange(0.6e-9, pulse_edge - 0.5 * T_REF, period / 4):
        after = shifted[shifted > release]
        # ref2 rises on the 1st, 3rd, ... reference edge after the release
        index = int(np.argmin(np.abs(after - pulse_edge)))
        if index % 2:
            continue
        ref2_first = after[0] + refdiv_delay
        clocks = waves.clk_div[waves.clk_div > release]
        if clocks.size < latency:
            continue
        fdiv_first = clocks[latency - 1] + divider_delay
        error = (fdiv_first + phase_step * period) - ref2_first
        error = (error + T_REF) % (2 * T_REF) - T_REF
        if best is None or abs(error) < abs(best[1]):
            best = (float(release), error)
    if best is None:
        raise common.BenchError("no reset release lines fdiv up with ref2")
    enable = pulse_edge - 0.75 * T_REF
    return ref_delay, best[0], enable, pulse, best[1]


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def vctrl_span(peak_rad, gain_hz_per_v):
    """vctrl excursion that keeps the ring inside half its lock range."""
    half_range = 0.5 * peak_rad / (2 * math.pi) * common.F_REF
    return half_range / gain_hz_per_v


def closed_loop(ctx, band, code, vctrl, plan, period, stop=LOOP_STOP):
    ref_delay, release, enable, _, _ = plan
    folder, text = run_top(ctx, "closed_loop", vctrl, deck(band, code, vctrl, ref_delay, release, enable, stop, True))
    return Waves(folder, ctx.corner.vdd, period), spice.cpu_seconds(text)


def refine_vctrl(ctx, band, code, vctrl, gain, target, period_guess, tries=5):
    """Short open-loop runs that move vctrl until the ring runs free at
    target, then the open-loop run that the timing plan is made from. The
    band curve's gain takes the first step, the secant of the last two runs
    every later one."""
    tried = []
    for attempt in range(tries):
        _, period = open_loop(ctx, band, code, vctrl, period_guess, stop=FREE_STOP, name=f"free_run{attempt}")
        error = 1 / period - target
        common.note(f"free run {attempt}: vctrl {vctrl:.5f} V, {1 / period / 1e9:.5f} GHz")
        if abs(error) < 2e-4 * target:
            return vctrl, open_loop(ctx, band, code, vctrl, period_guess)
        tried.append((vctrl, 1 / period))
        if len(tried) > 1 and tried[-1][0] != tried[-2][0]:
            gain = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        vctrl -= error / gain
    raise common.BenchError(f"free-running frequency still {error / target * 100:.3f} % off after {tries} runs")


def timing(ctx, band, chosen, vctrl, gain, target, phase_step):
    # the mean correction retards every pulse alike, so the ring must run that much faster
    free = target - chosen.mean / (2 * math.pi) * common.F_REF
    vctrl, (waves, period, latency, divider_delay, refdiv_delay, tap, _) = \
        refine_vctrl(ctx, band, chosen.code, vctrl + (free - target) / gain, gain, free, 1 / target)
    plan = timing_plan(waves, period, latency, divider_delay, refdiv_delay, chosen.null, chosen.centre, phase_step)
    common.note(f"divider latency {latency} clocks, tap at {tap:.3f} of a period, "
                f"reference delay {plan[0] * 1e12:.1f} ps, release {plan[1] * 1e9:.3f} ns, "
                f"expected PFD error {plan[4] * 1e12:.1f} ps")
    return vctrl, period, plan


def phase_track(loop, first_pulse, period):
    """Ring phase at each injection instant after the first pulse, with the
    half-period step of an odd ratio taken out, wrapped about its last value."""
    instants = np.array([centre for centre, _ in loop.pulses])
    instants = instants[instants > first_pulse - 0.1e-9]
    phases = measure.phase_at(instants, loop.ring, period)
    relative = (phases - np.arange(phases.size) * RATIO_M / 2) % 1.0
    return instants, relative


def pfd_error(loop, window):
    last = loop.ref2[loop.ref2 > loop.time[-1] - window]
    if last.size == 0 or loop.fdiv.size == 0:
        raise common.BenchError("no ref2 or fdiv edge in the last window")
    return float(np.median([loop.fdiv[np.argmin(np.abs(loop.fdiv - edge))] - edge for edge in last]))


def full_run(ctx, band, chosen, vctrl, gain, target):
    """The whole transistor loop from a quarter period off, to lock."""
    vctrl, period, plan = timing(ctx, band, chosen, vctrl, gain, target, PHASE_STEP)
    loop, cpu = closed_loop(ctx, band, chosen.code, vctrl, plan, period)
    ref2_centres, vctrl_means = period_means(loop.time, loop.vctrl, loop.ref2)
    instants, relative = phase_track(loop, plan[3], period)
    report = measure.lock_report(loop.ring, loop.ref2, instants, ref2_centres, vctrl_means, RATIO_M,
                                 period, vctrl_span(chosen.peak, gain), LOCK_WINDOW, T_REF)
    for reason in report.reasons:
        common.note(reason)
    error = (relative - np.median(relative[-LOCK_WINDOW:]) + 0.5) % 1.0 - 0.5
    settle = measure.settling_time(instants, error, 0.01) - plan[3]
    window = loop.time[-1] - LOCK_WINDOW * T_REF
    power = measure.mean_power(loop.time, loop.supply, ctx.corner.vdd, window, loop.time[-1])
    common.figure("locked", 1 if report.locked else 0)
    common.figure("power_mw", power * 1e3)
    common.figure("settle_ns", settle * 1e9)
    common.figure("t_align_ps", pfd_error(loop, LOCK_WINDOW * T_REF) * 1e12)
    common.figure("phase_drift_pct", report.phase_drift * 100)
    common.figure("loop_cpu_s", cpu)


def two_runs(ctx, band, chosen, vctrl, gain, target, curve):
    """Ten reference cycles on transistors started near lock, and the
    behavioural settling run fitted at the corner."""
    vctrl, period, plan = timing(ctx, band, chosen, vctrl, gain, target, SHORT_STEP)
    stop = plan[3] + SHORT_CYCLES * T_REF + 0.2e-9
    loop, cpu = closed_loop(ctx, band, chosen.code, vctrl, plan, period, stop)

    # count and sign on transistors
    ref2 = loop.ref2[loop.ref2 > plan[3] - 0.1e-9]
    counts = measure.cycles_per_window(loop.ring, ref2)
    instants, relative = phase_track(loop, plan[3], period)
    offset = (relative - chosen.null + 0.5) % 1.0 - 0.5
    count_ok = len(counts) >= SHORT_CYCLES // 2 - 1 and all(count == RATIO_M for count in counts)
    # the phase must move toward the null over the first five pulses
    sign_ok = offset.size > 5 and (offset[5] - offset[0]) * offset[0] < 0
    common.note(f"ring periods per ref2 period {counts}")
    common.note("phase from the null at the pulses " + " ".join(f"{value:+.4f}" for value in offset))
    t_align = pfd_error(loop, SHORT_CYCLES * T_REF)
    window = loop.time[-1] - SHORT_CYCLES * T_REF
    power = measure.mean_power(loop.time, loop.supply, ctx.corner.vdd, window, loop.time[-1])

    # settling run, behavioural, fitted here
    params = {"f0": f"{target:.6e}", "v0": f"{vctrl:.6f}", "kvco": f"{gain:.6e}", "g_peak": f"{chosen.peak:.6f}",
              "m": RATIO_M, "steer_alt": 1, "t_align": f"{t_align:.4e}",
              "res_scale": ctx.corner.res_scale, "cap_scale": ctx.corner.cap_scale, "phase_offset": PHASE_STEP}
    settled = behavioural.run(params, ctx.folder / "settling")
    common.note(f"settling run {settled}")

    locked = count_ok and sign_ok and settled.get("locked") == 1
    common.figure("locked", 1 if locked else 0)
    common.figure("count_ok", 1 if count_ok else 0)
    common.figure("sign_ok", 1 if sign_ok else 0)
    common.figure("settling_locked", settled["locked"])
    common.figure("settle_ns", settled["settle_ns"])
    common.figure("power_mw", power * 1e3)
    common.figure("t_align_ps", t_align * 1e12)
    common.figure("loop_cpu_s", cpu)


def main(corner_name, temp):
    wall = clock.time()
    ctx = common.context("loop", corner_name, temp)
    target = common.RATIOS[RATIO_M] * common.F_REF

    # band and injection benches
    band, grid, found, curves = characterise(ctx, RATIO_M, 1)
    chosen = choose_code(curves)
    vctrl = float(np.interp(target, found, grid))
    gain = float(np.interp(vctrl, grid, np.gradient(found, grid)))
    common.note(f"band {band}, pw code {chosen.code}, peak {chosen.peak:.4f} rad, null {chosen.null:.3f}, "
                f"side errors {sum(c.side_errors for c in curves)}")

    form = os.environ.get("GUMLOCK_LOOP", "")
    if form not in ("two_runs", "full"):
        # The closed runs take longer than CI allows a corner so far, so by
        # default the bench stops after its band and injection benches and
        # the rows that need the closed loop stay open.
        common.note(f"closed loop not run at {ctx.corner.name}; GUMLOCK_LOOP=two_runs or full runs it")
    elif form == "full":
        full_run(ctx, band, chosen, vctrl, gain, target)
    else:
        two_runs(ctx, band, chosen, vctrl, gain, target, found)

    common.figure("band", band)
    common.figure("pw_code", chosen.code)
    common.figure("side_errors", sum(c.side_errors for c in curves))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.figure("bench_cpu_s", usage.ru_utime + usage.ru_stime)
    common.figure("bench_wall_s", clock.time() - wall)
    return 0
