# ----------------------------------------------------------------------------
# ring_band.py    tuning curves and band coverage of the ring
# ----------------------------------------------------------------------------

import csv
import re

import numpy as np

from .. import measure, spice
from . import common

# A band run of its own reads from 1.2 ns to 2.5 ns. Against 1.5 ns to 3 ns,
# bands 0 and 15 at both ends of vctrl read within 0.07 % at ss -40 and
# 125 C (standalone runs). The loop bench's band curves keep 1.5 ns to 3 ns,
# since they set its injection runs' vctrl, and the measured correction, and
# so the pw code, follow the ring's slip a pulse (design notes, note 7.2).
SETTLE = 1.2e-9
STOP = 2.5e-9
CURVE_WINDOW = (1.5e-9, 3e-9)


def deck(band, points, forced=False, stop=STOP):
    body = [".param vc=0.35", "Vdd vdd 0 {vdd}", "Vvctrl vctrl 0 {vc}", common.ring_fixture(band)]
    body.append("Xring vdd 0 vctrl ibias_ring kick 0 b3 b2 b1 b0 clk_ser clk_div tail_bypass 0 early early_n ring")

    # An operating point forced by .ic on the ring fails at ss -40 C, so a
    # point solves the ring's own operating point and starts it with one pulse
    # on the first cell's injection switches. That point in turn fails for
    # some bands (band 9 at tt -40 C), which then run forced.
    body.append("Vkick kick_src 0 pwl(0 0 20p 0 40p {vdd} 80p {vdd} 100p 0)")
    body.append("Rkick kick_src kick 200")
    if forced:
        body.append(".ic v(xring.p1)=0.6 v(xring.n1)=0.1 " + SAMPLER_IDLE)
    body.append(".control")
    body.append("set wr_singlescale")
    body.append("set wr_vecnames")
    for index, vctrl in enumerate(points):
        body.append(f"alterparam vc={vctrl:.4f}")
        body.append("reset")
        body.append(f"tran 2p {stop:g} 0 3p")
        body.append(f"wrdata point{index}.txt v(xring.p1) v(xring.n1)")
    body.append(f"echo {spice.DONE}")
    body.append(".endc")
    return "\n".join(body)


def measure_band(ctx, band, points, window=(SETTLE, STOP)):
    settle, stop = window
    try:
        folder, _ = spice.run(ctx, f"band{band:02d}", deck(band, points, stop=stop))
    except spice.SimulationError as error:
        if "operating point" not in str(error).lower():
            raise
        common.note(f"band {band}: the ring's own operating point failed, run again from a forced one")
        folder, _ = spice.run(ctx, f"band{band:02d}_forced", deck(band, points, forced=True, stop=stop))
    found = []
    for index in range(len(points)):
        wave = measure.read_wrdata(folder / f"point{index}.txt")
        edges = measure.differential_crossings(wave["time"], wave["v(xring.p1)"], wave["v(xring.n1)"], "rise")
        found.append(measure.frequency(edges, start=settle))
    return found


def predicted_edges(ends, band):
    """Band edges from the end bands, taking the period as linear in the
    switched capacitance, as the binary band capacitors make it."""
    (fast_low, fast_high), (slow_low, slow_high) = ends
    share = band / 15

    def between(fast, slow):
        return 1 / ((1 - share) / fast + share / slow)

    return between(fast_low, slow_low), between(fast_high, slow_high)


def best_pair(edges, target):
    """The pair of adjacent bands, both in edges, that holds target with the
    best margin, or None. edges maps band to (low, high)."""
    pairs = [(band, band + 1) for band in range(15) if band in edges and band + 1 in edges]
    if not pairs:
        return None
    return max(pairs, key=lambda pair: min(inside(edges, pair[0], target), inside(edges, pair[1], target)))


def inside(edges, band, target):
    low, high = edges[band]
    return min(target - low, high - target) / target


def bracketing(edges, targets):
    """Bands still to measure so that each target's best pair is known. The
    margin of a pair falls off on both sides of the best one, so only the
    band that could replace the limiting band of the best measured pair can
    improve on it."""
    wanted = set()
    for target in targets:
        pair = best_pair(edges, target)
        if pair is None:
            continue
        fast, slow = pair
        other = fast - 1 if inside(edges, slow, target) < inside(edges, fast, target) else slow + 1
        if 0 <= other <= 15 and other not in edges:
            wanted.add(other)
    return wanted


def search(measure_bands, targets):
    """Measure the end bands, then the pairs that the end bands predict for
    each target, then the bands that could still improve a target's best
    pair, until none can. measure_bands(bands) measures the given bands and
    returns every band measured so far as band -> (low, high)."""
    edges = measure_bands([0, 15])
    guess = {band: predicted_edges((edges[0], edges[15]), band) for band in range(16)}
    edges = measure_bands(sorted({band for target in targets for band in best_pair(guess, target)} - set(edges)))
    while wanted := bracketing(edges, targets):
        edges = measure_bands(sorted(wanted))
    return edges


def run(corner_name="tt", temp=None, points=2, every_band=False):
    """Band edges at the vctrl range's ends, for every band or for the bands
    that bracket the four frequencies and the two end bands."""
    ctx = common.context("ring_band", corner_name, temp)
    low, high = common.vctrl_range(ctx.corner.vdd)
    grid = list(np.linspace(low, high, points))
    curves = {}
    rounds = []

    def add(bands):
        bands = sorted(set(bands) - set(curves))
        if not bands:
            return
        rounds.append(bands)
        common.note(f"round {len(rounds)}: bands {', '.join(map(str, bands))}")
        curves.update(measure_round(ctx, bands, grid, f"round{len(rounds)}"))

    if every_band:
        add(range(16))
    else:
        search(lambda bands: add(bands) or {band: (min(c), max(c)) for band, c in curves.items()}, common.TARGETS)

    bands = {band: (min(curve), max(curve)) for band, curve in curves.items()}
    margin, table = cover_margin(bands, common.TARGETS)
    with open(ctx.folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"vctrl_{value:.3f}" for value in grid])
        for band in sorted(curves):
            writer.writerow([band] + [f"{value:.6e}" for value in curves[band]])
    return grid, curves, margin, table


# ----------------------------------------------------------------------------
# Cover rounds
# ----------------------------------------------------------------------------
# Each round of the search runs one staircase a vctrl point, with its bands
# in ascending order so that the frequency falls at every switch. After the
# fall from band 0 to band 15 the first period read lay within 0.003 % of
# the step's mean, and after the rise from band 15 to band 0 it was 0.17 %
# short (ss -40 C, standalone runs, schematic).


def measure_round(ctx, bands, grid, name, step=None):
    """Curves of the given bands along grid, from one staircase run at each
    vctrl of grid, at the staircase's own step unless one is given."""
    readings = common.parallel(
        lambda vctrl: staircase(ctx, bands, vctrl, f"{name}_{vctrl * 1e3:.0f}mv", step)[0], grid)
    return band_curves(bands, grid, readings)


def band_curves(bands, grid, readings):
    """band -> frequency at each vctrl of grid, from one staircase reading
    (band -> frequency) a vctrl. Every band must be read at every vctrl and
    rise with it, and no reading may hold another band."""
    if len(readings) != len(grid):
        raise common.BenchError(f"{len(readings)} staircase readings for {len(grid)} vctrl points")
    curves = {}
    for vctrl, reading in zip(grid, readings):
        stray = sorted(set(reading) - set(bands))
        missing = sorted(set(bands) - set(reading))
        if stray or missing:
            raise common.BenchError(f"staircase at vctrl {vctrl:.3f} V: bands {missing} missing, {stray} not asked for")
    for band in bands:
        curve = [float(reading[band]) for reading in readings]
        if not all(np.isfinite(curve)) or not all(np.diff(curve) > 0):
            raise common.BenchError(f"band {band} does not rise with vctrl: {curve}")
        curves[band] = curve
    return curves


def cover_margin(bands, targets):
    """Least cover margin over the measured bands, taking only pairs whose
    two bands were both measured."""
    ordered = sorted(bands)
    runs, run_now = [], [ordered[0]]
    for band in ordered[1:]:
        if band == run_now[-1] + 1:
            run_now.append(band)
        else:
            runs.append(run_now)
            run_now = [band]
    runs.append(run_now)
    best = {}
    for run_bands in (run_bands for run_bands in runs if len(run_bands) > 1):
        _, table = measure.cover_margin_pct([bands[band] for band in run_bands], targets)
        for target, pair, value in table:
            if target not in best or value > best[target][1]:
                best[target] = ((run_bands[pair[0]], run_bands[pair[1]]), value)
    missing = [target for target in targets if target not in best]
    if missing:
        raise common.BenchError(f"no measured pair of adjacent bands for {missing}")
    table = [(target, *best[target]) for target in targets]
    return min(value for _, _, value in table), table


def oscillator_gain(grid, curves, target):
    """Gain of the band whose curve holds target nearest its middle, in Hz/V."""
    best = None
    middle = 0.5 * (grid[0] + grid[-1])
    for band, curve in sorted(curves.items()):
        if curve[0] <= target <= curve[-1]:
            vctrl = float(np.interp(target, curve, grid))
            if best is None or abs(vctrl - middle) < abs(best[1] - middle):
                best = (band, vctrl)
    if best is None:
        raise common.BenchError(f"no band holds {target / 1e9:.4f} GHz")
    band, vctrl = best
    gain = float(np.interp(vctrl, grid, np.gradient(curves[band], grid)))
    return band, vctrl, gain


def gain_within_cover(grid, curves, target, margin):
    """oscillator_gain, or None where a gap in the bands leaves target in
    none of them and the cover margin is already negative."""
    try:
        return oscillator_gain(grid, curves, target)
    except common.BenchError as error:
        # The negative margin reports the gap, and the row fails on it, so
        # the bench prints its figures rather than stop.
        if not margin < 0:
            raise
        common.note(f"{error}, inside the gap of a cover margin of {margin:.2f} %, so no oscillator gain")
        return None


def main(corner_name, temp, every_band=False):
    grid, curves, margin, table = run(corner_name, temp, every_band=every_band)
    for target, pair, value in table:
        common.note(f"{target / 1e9:.4f} GHz in bands {pair[0]} and {pair[1]}, margin {value:.2f} %")
    common.figure("cover_margin_pct", margin)
    found = gain_within_cover(grid, curves, 7.5 * common.F_REF, margin)
    if found is not None:
        band, vctrl, gain = found
        common.note(f"4.6875 GHz in band {band} at vctrl {vctrl:.3f} V")
        common.figure("kvco_ghz_per_v", gain / 1e9)
    common.figure("band0_high_ghz", curves[0][-1] / 1e9)
    common.figure("band15_low_ghz", curves[15][0] / 1e9)
    common.figure("bands_measured", len(curves))
    return 0


# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------
# The band bits step through the bands in one run at one vctrl, each band
# held for a step. A band switch disturbs the ring for under half a
# nanosecond, so each band is read from STAIR_SETTLE after its switch. With
# 1.5 ns steps, bands 0, 3, 6, 9 and 12 at tt and 0.35 V read within 0.06 %
# of runs of their own, where 1 ns steps were off by up to 0.5 % (standalone
# runs, schematic). Steps are 2 ns on ss devices, since a 1.5 ns step read
# over 1.08 ns held a single edge of band 15 at ss -40 C and 0.15 V
# (1.5 GHz) and of band 13 at ss and vmid. Elsewhere the slowest band runs
# at 2.19 GHz or more (band 15 at tt 125 C and 0.15 V), two periods and more
# in 1.08 ns, and steps are 1.5 ns.
#
# The bits of the next band ramp over STAIR_RAMP ahead of its switch, so a
# step is read only up to the start of that ramp. A ring edge inside the
# ramp once read band 7 at tt -40 C 0.53 % fast (standalone run, schematic).

STAIR_START = 1.5e-9
STEP = 2e-9
FAST_STEP = 1.5e-9
STAIR_SETTLE = 0.4e-9
STAIR_RAMP = 20e-12


# The sampler's evaluation stretch is a loop of four inverters and a
# release device, which also holds a point at mid-rail. Some seeds' points
# fell there and failed, so a forced start holds the loop where it idles
# with its clock low (design notes, note 4.19).
SAMPLER_IDLE = ("v(xring.xsampler.stretch_n)={vdd} v(xring.xsampler.stretch)=0 v(xring.xsampler.delay1)={vdd} "
                "v(xring.xsampler.delay2)=0 v(xring.xsampler.late_n)={vdd}")


def staircase_deck(bands, vctrl, step=STEP, forced=False):
    if not bands or any(not 0 <= band <= 15 for band in bands):
        raise common.BenchError(f"staircase bands {bands} outside 0 to 15")
    fixture = common.ring_fixture(bands[0])
    for bit, name in zip((3, 2, 1, 0), ("b3", "b2", "b1", "b0")):
        points = ["0", f"{{{(bands[0] >> bit) & 1}*vdd}}"]
        for index in range(1, len(bands)):
            switch = STAIR_START + index * step
            points += [f"{switch - STAIR_RAMP:.6g}", f"{{{(bands[index - 1] >> bit) & 1}*vdd}}",
                       f"{switch:.6g}", f"{{{(bands[index] >> bit) & 1}*vdd}}"]
        source = f"V{name} {name}_src 0 pwl({' '.join(points)})"
        fixture, found = re.subn(rf"(?m)^V{name} {name}_src 0 .*$", source, fixture)
        if found != 1:
            raise common.BenchError(f"the ring fixture has no source for {name}")
    stop = STAIR_START + len(bands) * step
    body = ["Vdd vdd 0 {vdd}", f"Vvctrl vctrl 0 {vctrl:.5f}", fixture,
            "Xring vdd 0 vctrl ibias_ring kick 0 b3 b2 b1 b0 clk_ser clk_div tail_bypass 0 early early_n ring",
            "Vkick kick_src 0 pwl(0 0 20p 0 40p {vdd} 80p {vdd} 100p 0)", "Rkick kick_src kick 200"]
    if forced:
        body.append(".ic v(xring.p1)=0.6 v(xring.n1)=0.1 " + SAMPLER_IDLE)
    body += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop:g} 0 3p",
             "wrdata stair.txt v(xring.p1) v(xring.n1) v(vmid)", f"echo {spice.DONE}", ".endc"]
    return "\n".join(body)


def staircase_read(time, plus, minus, bands, step=STEP):
    """Frequency of each band of a staircase run, over its whole periods from
    STAIR_SETTLE after its switch to the start of the next band's ramp."""
    if len(bands) == 0 or len(set(bands)) != len(bands):
        raise common.BenchError(f"staircase bands {list(bands)} empty or repeated")
    edges = measure.differential_crossings(time, plus, minus, "rise")
    found = {}
    for index, band in enumerate(bands):
        start = STAIR_START + index * step + (STAIR_SETTLE if index else 0.0)
        stop = STAIR_START + (index + 1) * step - (STAIR_RAMP if index < len(bands) - 1 else 0.0)
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 2:
            raise common.BenchError(f"band {band}: {inside.size} ring edges in its step, at least 2 needed")
        found[band] = measure.frequency(inside)
    return found


def corner_step(ctx):
    """The staircase's step for the corner's devices."""
    return STEP if ctx.corner.process == "ss" else FAST_STEP


def staircase(ctx, bands, vctrl, name, step=None):
    """Free-running frequency of each band at one vctrl, and vmid. A run
    whose ring operating point fails runs again from a forced one."""
    step = corner_step(ctx) if step is None else step
    bands = list(bands)
    try:
        folder, _ = spice.run(ctx, name, staircase_deck(bands, vctrl, step))
    except spice.SimulationError as error:
        if "operating point" not in str(error).lower():
            raise
        common.note(f"{name}: the ring's own operating point failed, run again from a forced one")
        folder, _ = spice.run(ctx, f"{name}_forced", staircase_deck(bands, vctrl, step, forced=True))
    wave = measure.read_wrdata(folder / "stair.txt")
    found = staircase_read(wave["time"], wave["v(xring.p1)"], wave["v(xring.n1)"], bands, step)
    return found, float(np.median(wave["v(vmid)"][wave["time"] > STAIR_START]))
