# ----------------------------------------------------------------------------
# measure.py    waveform measurements for the benches
# ----------------------------------------------------------------------------
"""Measurements on the waveforms that ngspice writes with wrdata, after
'set wr_singlescale' and 'set wr_vecnames'. Times are in seconds, phases in
fractions of a period. Input that cannot give a valid figure raises
MeasureError."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or argument that cannot give a trustworthy figure."""


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape ({time.shape}, {value.shape})")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def _edges(edges, least=0, what="edges"):
    edges = np.asarray(edges, dtype=float).ravel()
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"NaN in {what}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} do not increase")
    if edges.size < least:
        raise MeasureError(f"{edges.size} {what}, at least {least} needed")
    return edges


def _wrap(phase):
    """Phase in periods wrapped to [-0.5, 0.5)."""
    return (np.asarray(phase, dtype=float) + 0.5) % 1.0 - 0.5


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a wrdata file as a dict of lower-cased name to array, time first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path}: header starts with {lines[0][0]!r}, not time "
                           "(wr_vecnames not set?)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names (wr_singlescale not set?)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Instants where value crosses level on a 'rise' or 'fall', linearly interpolated.

    A sample exactly at the level counts as above it."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _series(time, value)

    above = value >= level
    if edge == "rise":
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])

    before, after = value[found], value[found + 1]
    share = (level - before) / (after - before)
    return time[found] + share * (time[found + 1] - time[found])


def differential_crossings(time, plus, minus, edge):
    """Instants where plus - minus crosses zero; 'rise' means plus going above minus."""
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.shape != minus.shape:
        raise MeasureError(f"plus and minus differ in shape ({plus.shape}, {minus.shape})")
    return crossings(time, plus - minus, 0.0, edge)


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_edges(edges, least=2))


def frequency(edges, start=None, stop=None):
    """Mean frequency over the whole periods whose edges lie in [start, stop]."""
    edges = _edges(edges)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges in the window, at least 2 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settled_frequency(edges, windows, agreement):
    """Frequency over the last of two successive windows (t0, t1, t2), once
    it agrees with the first within the relative agreement."""
    if len(windows) != 3 or not windows[0] < windows[1] < windows[2]:
        raise MeasureError(f"windows must be three increasing times, not {windows}")
    if not agreement > 0:
        raise MeasureError(f"agreement must be positive, not {agreement}")
    edges = _edges(edges, least=2)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if edges[0] > windows[0] + period or edges[-1] < windows[2] - period:
        raise MeasureError(f"edges from {edges[0]:.4g} to {edges[-1]:.4g} s do not cover the windows "
                           f"{windows[0]:.4g} to {windows[2]:.4g} s")
    first = frequency(edges, windows[0], windows[1])
    second = frequency(edges, windows[1], windows[2])
    if abs(second - first) > agreement * second:
        raise MeasureError(f"not settled: {first:.7g} Hz then {second:.7g} Hz, "
                           f"{(second - first) / second * 100:+.4f} % apart, limit {agreement * 100:.4f} %")
    return second


def tuning_point(vctrl, frequency, target):
    """vctrl at which a tuning curve reaches target, and its slope there, from
    the parabola through three points (a line through two). The curve must
    rise with vctrl and hold target."""
    vctrl = _edges(vctrl, least=2, what="vctrl points")
    frequency = np.asarray(frequency, dtype=float).ravel()
    if frequency.shape != vctrl.shape or vctrl.size > 3:
        raise MeasureError(f"{frequency.size} frequencies for {vctrl.size} vctrl points, two or three needed")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the curve does not rise with vctrl")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.6g} Hz lies outside the curve's {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    curve = np.polynomial.Polynomial.fit(vctrl, frequency, vctrl.size - 1)
    roots = [root.real for root in (curve - target).roots()
             if abs(root.imag) < 1e-12 and vctrl[0] - 1e-12 <= root.real <= vctrl[-1] + 1e-12]
    if len(roots) != 1:
        raise MeasureError(f"the curve reaches {target:.6g} Hz {len(roots)} times within its range")
    return float(roots[0]), float(curve.deriv()(roots[0]))


# ----------------------------------------------------------------------------
# Phase and counts
# ----------------------------------------------------------------------------

def phase_at(instants, edges, period):
    """Time from the latest edge at or before each instant, as a fraction of period in [0, 1)."""
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    edges = _edges(edges, least=1)
    instants = np.asarray(instants, dtype=float).ravel()
    if not np.all(np.isfinite(instants)):
        raise MeasureError("NaN in the instants")

    latest = np.searchsorted(edges, instants, side="right") - 1
    if np.any(latest < 0):
        early = instants[latest < 0][0]
        raise MeasureError(f"no edge at or before {early:.4g} s")
    return ((instants - edges[latest]) / period) % 1.0


def alignment(phases, null, period):
    """t_align from the ring's arrival phases at the injection instants in lock.

    The null is the arrival phase at which a pulse gives no correction. A
    phase above the null means the ring runs ahead of the injection's lock
    point, which the PFD holds it to, so t_align is (null - phase) periods,
    taken as the circular mean and wrapped to [-period/2, period/2)."""
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    phases = np.asarray(phases, dtype=float).ravel()
    if phases.size == 0:
        raise MeasureError("no arrival phases")
    if not (np.all(np.isfinite(phases)) and math.isfinite(null)):
        raise MeasureError("NaN among the phases or the null")
    mean = np.angle(np.mean(np.exp(2j * np.pi * (null - phases)))) / (2 * np.pi)
    return float(_wrap(mean)) * period


def pfd_error(fdiv_edges, ref2_edges, start):
    """Mean of fdiv less ref2 over the ref2 rising edges after start, each
    paired with the nearest fdiv rising edge. Positive when fdiv lags."""
    fdiv_edges = _edges(fdiv_edges, least=1, what="fdiv edges")
    ref2_edges = _edges(ref2_edges, what="ref2 edges")
    ref2_edges = ref2_edges[ref2_edges > start]
    if ref2_edges.size == 0:
        raise MeasureError("no ref2 edge after the start")
    after = np.clip(np.searchsorted(fdiv_edges, ref2_edges), 1, max(1, fdiv_edges.size - 1))
    before = after - 1
    later = np.minimum(after, fdiv_edges.size - 1)
    nearest = np.where(np.abs(fdiv_edges[later] - ref2_edges) < np.abs(fdiv_edges[before] - ref2_edges),
                       fdiv_edges[later], fdiv_edges[before])
    return float(np.mean(nearest - ref2_edges))


def cycles_per_window(ring_edges, window_edges):
    """Ring edges in each interval [start, stop) between successive window edges."""
    ring_edges = _edges(ring_edges, what="ring edges")
    window_edges = _edges(window_edges, least=2, what="window edges")
    below = np.searchsorted(ring_edges, window_edges, side="left")
    return [int(count) for count in np.diff(below)]


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------

@dataclass
class LockReport:
    locked: bool
    counts: list
    phase_drift: float
    vctrl_excursion: float
    reasons: list = field(default_factory=list)


def lock_report(ring_edges, ref2_edges, inj_instants, vctrl_time, vctrl, ratio_m, period,
                vctrl_span, last_ref_periods=20, ref_period=1.6e-9):
    """Lock over the last reference periods of the run.

    Locked when every ref2 period in the window holds exactly ratio_m ring
    periods, the ring phase at the injection instants moves by less than 0.01
    of period, and vctrl moves by at most vctrl_span volts."""
    vctrl_time, vctrl = _series(vctrl_time, vctrl)
    ring_edges = _edges(ring_edges, what="ring edges")
    ref2_edges = _edges(ref2_edges, what="ref2 edges")
    inj_instants = _edges(inj_instants, what="injection instants")

    # Window
    stop = vctrl_time[-1]
    start = stop - last_ref_periods * ref_period
    if vctrl_time[0] > start:
        raise MeasureError(f"run of {stop - vctrl_time[0]:.4g} s is shorter than the window")

    # Ring periods per ref2 period
    ref2_window = ref2_edges[(ref2_edges >= start) & (ref2_edges <= stop)]
    least_windows = max(1, last_ref_periods // 2 - 1)
    if ref2_window.size - 1 < least_windows:
        raise MeasureError(f"{max(ref2_window.size - 1, 0)} ref2 periods in the window, "
                           f"at least {least_windows} needed")
    counts = cycles_per_window(ring_edges, ref2_window)

    # Phase at the injection instants
    instants = inj_instants[(inj_instants >= start) & (inj_instants <= stop)]
    least_instants = max(2, last_ref_periods - 1)
    if instants.size < least_instants:
        raise MeasureError(f"{instants.size} injection instants in the window, "
                           f"at least {least_instants} needed")
    phase = phase_at(instants, ring_edges, period)

    # For an odd ratio_m the ring turns a half-integral number of cycles per
    # reference period, so successive instants sit half a period apart when
    # locked. Take out that offset before unwrapping.
    steps = np.rint((instants - instants[0]) / ref_period)
    offset = (steps * ratio_m / 2.0) % 1.0
    track = np.unwrap(2 * np.pi * (phase - offset)) / (2 * np.pi)
    drift = float(track.max() - track.min())

    # Control voltage
    held = vctrl[(vctrl_time >= start) & (vctrl_time <= stop)]
    if held.size < 2:
        raise MeasureError("fewer than two vctrl samples in the window")
    excursion = float(held.max() - held.min())

    # Verdict
    reasons = []
    wrong = [count for count in counts if count != ratio_m]
    if wrong:
        reasons.append(f"{len(wrong)} of {len(counts)} ref2 periods do not hold {ratio_m} "
                       f"ring periods (counts {sorted(set(counts))})")
    if not drift < 0.01:
        reasons.append(f"ring phase drifts by {drift:.4f} of a period, limit 0.01")
    if not excursion <= vctrl_span:
        reasons.append(f"vctrl moves by {excursion * 1e3:.2f} mV, limit {vctrl_span * 1e3:.2f} mV")
    return LockReport(not reasons, counts, drift, excursion, reasons)


@dataclass
class IntegratorReport:
    settled: bool
    drift: float            # V/s, slope of the filter's zero node over the window
    reach: float            # V, that slope over the horizon
    pfd_error: float        # s, mean fdiv less ref2 in the window
    equilibrium: float      # s, the same in the model's equilibrium
    reasons: list = field(default_factory=list)


def edge_means(time, value, edges):
    """Mean of value over each interval between successive edges, and the interval's centre."""
    time, value = _series(time, value)
    edges = _edges(edges, least=2, what="interval edges")
    centres, means = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        chosen = (time >= start) & (time <= stop)
        if np.count_nonzero(chosen) < 2:
            raise MeasureError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
        span = time[chosen][-1] - time[chosen][0]
        means.append(float(np.trapezoid(value[chosen], time[chosen]) / span))
        centres.append(0.5 * (start + stop))
    return np.array(centres), np.array(means)


def integrator_report(time, zero, fdiv_edges, ref2_edges, start, horizon, span, equilibrium, tolerance):
    """Whether the tracking loop's integrator has settled in the window from start.

    The zero node (C1) is averaged over each ref2 period of the window and a
    line fitted through the means; its slope times the horizon (three R1 C1)
    must keep vctrl within span. The mean PFD error (fdiv less ref2) must lie
    within tolerance of the model's equilibrium, given in the same sense."""
    for value, name in ((start, "window start"), (horizon, "horizon"), (span, "span"),
                        (equilibrium, "equilibrium"), (tolerance, "tolerance")):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    if horizon <= 0 or span <= 0 or tolerance <= 0:
        raise MeasureError("horizon, span and tolerance must be positive")
    ref2_edges = _edges(ref2_edges, what="ref2 edges")
    window = ref2_edges[ref2_edges >= start]
    if window.size < 4:
        raise MeasureError(f"{max(window.size - 1, 0)} ref2 periods in the window, at least 3 needed")
    centres, means = edge_means(time, zero, window)
    drift = float(np.polyfit(centres, means, 1)[0])
    reach = abs(drift) * horizon
    error = pfd_error(fdiv_edges, ref2_edges, start)
    reasons = []
    if not reach <= span:
        reasons.append(f"the zero node drifts {drift * 1e-3:+.3f} mV/us, {reach * 1e3:.2f} mV over "
                       f"{horizon * 1e9:.0f} ns against the span of {span * 1e3:.2f} mV")
    if not abs(error - equilibrium) <= tolerance:
        reasons.append(f"PFD error {error * 1e12:+.2f} ps against {equilibrium * 1e12:+.2f} ps in the model's "
                       f"equilibrium, tolerance {tolerance * 1e12:.2f} ps")
    return IntegratorReport(not reasons, drift, reach, error, equilibrium, reasons)


def settling_time(instants, phases, tolerance):
    """First instant from which every phase error, wrapped to [-0.5, 0.5), stays within tolerance."""
    instants, phases = _series(instants, phases)
    outside = np.flatnonzero(np.abs(_wrap(phases)) > tolerance)
    if outside.size == 0:
        return float(instants[0])
    if outside[-1] == instants.size - 1:
        raise MeasureError(f"phase error still outside {tolerance} at the last instant")
    return float(instants[outside[-1] + 1])


@dataclass
class StepRecovery:
    share: float            # of the nominal step recovered after the pulses
    first: float            # the first pulse's move as a share of the nominal step
    residue: float          # cycles still left from the baseline


def step_recovery(instants, phases, sides, step_time, step_cycles, pulses=12, baseline=6):
    """Share of a reference phase step that the arrival phase has recovered
    after a number of pulses.

    phases are arrival phases (cycles) at the injection instants and sides
    the side of each pulse. A reference delayed by dt raises the arrival
    phase by step_cycles = dt f_o at the first pulse after step_time. The
    baseline of each side is the mean of the last baseline pulses before the
    step, so a side difference does not read as a residue. The residue is
    taken at the pulse that follows the given number of corrected pulses,
    against the nominal step: 1 - (1 - g)^pulses for a slope g a pulse."""
    instants = _edges(instants, least=2, what="injection instants")
    phases = np.asarray(phases, dtype=float).ravel()
    sides = list(sides)
    if phases.size != instants.size or len(sides) != instants.size:
        raise MeasureError(f"{instants.size} instants, {phases.size} phases and {len(sides)} sides")
    if not np.all(np.isfinite(phases)) or not math.isfinite(step_time):
        raise MeasureError("NaN among the phases or the step time")
    if not step_cycles or not math.isfinite(step_cycles):
        raise MeasureError(f"step of {step_cycles} cycles")
    if pulses < 1 or baseline < 2:
        raise MeasureError(f"{pulses} pulses and a baseline of {baseline}")
    before = np.flatnonzero(instants < step_time)
    after = np.flatnonzero(instants > step_time)
    if before.size < baseline:
        raise MeasureError(f"{before.size} pulses before the step, {baseline} needed for the baseline")
    if after.size < pulses + 1:
        raise MeasureError(f"{after.size} pulses after the step, {pulses + 1} needed")
    chosen = before[-baseline:]
    base = {}
    for side in set(sides[index] for index in chosen):
        own = [index for index in chosen if sides[index] == side]
        reference = phases[own[0]]
        base[side] = reference + float(np.mean(_wrap(phases[own] - reference)))
    first, last = after[0], after[pulses]
    for index in (first, last):
        if sides[index] not in base:
            raise MeasureError(f"side {sides[index]!r} has no pulse in the baseline")
    jump = float(_wrap(phases[first] - base[sides[first]]))
    residue = float(_wrap(phases[last] - base[sides[last]]))
    return StepRecovery(1 - residue / step_cycles, jump / step_cycles, residue)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def mean_power(time, current, vdd, start, stop):
    """Mean power in watts drawn from a supply whose current ngspice reports as i(Vdd).

    ngspice gives i(Vdd) negative while the source delivers power, so the
    power is -vdd times the time-weighted mean current."""
    time, current = _series(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    sample = np.interp(grid, time, current)
    charge = np.sum(0.5 * (sample[1:] + sample[:-1]) * np.diff(grid))

    power = -vdd * charge / (stop - start)
    if power < 0:
        raise MeasureError(f"negative supply power {power:.4g} W (sign of i(Vdd)?)")
    return float(power)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def worst(values, key="min"):
    """(index, value) of the least value for key 'min' or the greatest for 'max'."""
    if key not in ("min", "max"):
        raise MeasureError(f"key must be 'min' or 'max', not {key!r}")
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values")
    if np.any(np.isnan(values)):
        raise MeasureError("NaN among the values")
    index = int(np.argmin(values) if key == "min" else np.argmax(values))
    return index, float(values[index])


def cover_margin_pct(bands, targets):
    """Least margin in percent by which each target lies inside two adjacent bands.

    bands holds (f_low, f_high) by band index. For each target the best pair
    (b, b+1) is kept. Returns (least margin, [(target, pair, margin), ...])."""
    bands = [(float(low), float(high)) for low, high in bands]
    targets = [float(target) for target in targets]
    if len(bands) < 2 or not targets:
        raise MeasureError(f"{len(bands)} bands and {len(targets)} targets, "
                           "at least 2 bands and 1 target needed")
    for index, (low, high) in enumerate(bands):
        if not low < high:
            raise MeasureError(f"band {index} runs from {low:.6g} to {high:.6g} Hz")
    if not all(target > 0 for target in targets):
        raise MeasureError("targets must be positive frequencies")

    def inside(target, band):
        low, high = bands[band]
        return min(target - low, high - target) / target * 100.0

    table = []
    for target in targets:
        pairs = [(band, band + 1) for band in range(len(bands) - 1)]
        margins = [min(inside(target, low), inside(target, high)) for low, high in pairs]
        best = int(np.argmax(margins))
        table.append((target, pairs[best], margins[best]))
    least = min(margin for _, _, margin in table)
    return least, table


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

def spur_dbc(time, value, f_carrier, f_offset):
    """Larger of the two sidebands at f_carrier +- f_offset, in dB below the carrier.

    Uses the last whole number of offset periods, at least four, resampled
    uniformly and Hann-windowed."""
    time, value = _series(time, value)
    if not 0 < f_offset < f_carrier:
        raise MeasureError(f"offset {f_offset:.4g} Hz must lie between 0 and the carrier")
    whole = math.floor((time[-1] - time[0]) * f_offset + 1e-9)
    if whole < 4:
        raise MeasureError(f"{whole} offset periods in the data, at least 4 needed")

    # Uniform grid
    span = whole / f_offset
    count = int(math.ceil(span * f_carrier * 32))
    grid = time[-1] - span + np.arange(count) * (span / count)
    sample = np.interp(grid, time, value)
    sample = (sample - sample.mean()) * np.hanning(count)

    def amplitude(frequency):
        return abs(np.sum(sample * np.exp(-2j * np.pi * frequency * grid)))

    carrier = amplitude(f_carrier)
    if carrier == 0:
        raise MeasureError("no carrier")
    sideband = max(amplitude(f_carrier - f_offset), amplitude(f_carrier + f_offset))
    return 20 * math.log10(max(sideband, 1e-300) / carrier)


# ----------------------------------------------------------------------------
# Spurs and duty from the clock's edges
# ----------------------------------------------------------------------------
# Every rising and falling edge of the clock in the window is fitted at once
# to a line (the mean period), a parabola (what is left of the settling),
# the falling edges' offset (the duty error) and the harmonics of f_ref/2
# that the edges can resolve. The window holds an even number of reference
# periods, so the harmonics are orthogonal over it and the spurs leak into
# each other by nothing but the pattern of edge times. What the fit leaves
# is projected on the window's other lines, whose largest is the floor.

@dataclass
class ClockSpurs:
    half_rad: float         # peak phase deviation at f_ref/2
    ref_rad: float          # at f_ref
    floor_rad: float        # largest line of the residual off the harmonics of f_ref/2
    trend_db: float         # largest move of either spur with the parabola left out
    duty: float             # high time over the period
    period: float
    edges: int
    window: tuple

    @property
    def half_dbc(self):
        return phase_dbc(self.half_rad)

    @property
    def ref_dbc(self):
        return phase_dbc(self.ref_rad)

    @property
    def floor_dbc(self):
        return phase_dbc(self.floor_rad)

    @property
    def duty_error_pct(self):
        return abs(self.duty - 0.5) * 100.0


def phase_dbc(amplitude_rad):
    """Sideband of a small sinusoidal phase deviation of this peak, dBc."""
    if not (math.isfinite(amplitude_rad) and amplitude_rad >= 0):
        raise MeasureError(f"phase amplitude {amplitude_rad!r} rad")
    return 20 * math.log10(max(amplitude_rad, 1e-15) / 2)


def clock_spurs(rises, falls, start, f_ref, periods, f_clock):
    """Spurs at f_ref/2 and f_ref and the duty cycle of a clock near f_clock,
    from its edges in periods reference periods (even) from start."""
    if not (f_ref > 0 and f_clock > f_ref and math.isfinite(start)):
        raise MeasureError(f"clock spurs: f_ref {f_ref}, f_clock {f_clock}, start {start}")
    if periods < 2 or periods % 2:
        raise MeasureError(f"{periods} reference periods, an even number of two or more needed")
    stop = start + periods / f_ref
    rises = _edges(rises, what="rising edges")
    falls = _edges(falls, what="falling edges")
    rises = rises[(rises >= start) & (rises < stop)]
    falls = falls[(falls >= start) & (falls < stop)]
    expected = (stop - start) * f_clock
    for name, found in (("rising", rises), ("falling", falls)):
        if abs(found.size - expected) > 0.01 * expected + 1:
            raise MeasureError(f"{found.size} {name} edges in the window, about {expected:.0f} expected")
        if found[0] - start > 1.5 / f_clock or stop - found[-1] > 1.5 / f_clock:
            raise MeasureError(f"the {name} edges do not reach both ends of the window")

    # whole periods from the first rising edge, falls half a period on
    period = float(np.median(np.diff(rises)))
    count_rise = np.round((rises - rises[0]) / period)
    count_fall = np.round((falls - rises[0]) / period - 0.5) + 0.5
    if np.any(np.diff(count_rise) != 1) or np.any(np.diff(count_fall) != 1):
        raise MeasureError("a clock period is missing or doubled in the window")
    times = np.concatenate((rises, falls))
    counts = np.concatenate((count_rise, count_fall))
    falling = np.concatenate((np.zeros(rises.size), np.ones(falls.size)))

    # harmonics of f_ref/2 below the edges' own rate, the clock frequency
    f_half = 0.5 * f_ref
    highest = int(math.ceil(f_clock / f_half)) - 1
    centred = (counts - counts.mean()) / max(float(np.ptp(counts)), 1.0)
    angle = 2 * np.pi * f_half * (times - start)
    slow = [np.ones_like(times), counts, falling, centred ** 2]
    waves = []
    for harmonic in range(1, highest + 1):
        waves += [np.cos(harmonic * angle), np.sin(harmonic * angle)]

    def fit(columns):
        basis = np.column_stack(columns + waves)
        if basis.shape[0] <= basis.shape[1] + 4:
            raise MeasureError(f"{basis.shape[0]} edges for {basis.shape[1]} unknowns")
        solution, *_ = np.linalg.lstsq(basis, times, rcond=None)
        return solution, times - basis @ solution

    solution, residual = fit(slow)
    base = len(slow)
    mean_period = solution[1]
    to_rad = 2 * np.pi / mean_period

    def amplitude(values, harmonic):
        return float(math.hypot(values[base + 2 * harmonic - 2], values[base + 2 * harmonic - 1]) * to_rad)

    half, ref = amplitude(solution, 1), amplitude(solution, 2)
    plain, _ = fit(slow[:3])
    base = 3
    moved = [abs(20 * math.log10(max(amplitude(plain, h), 1e-15) / max(value, 1e-15)))
             for h, value in ((1, half), (2, ref))]

    # residual on the window's lines that are not harmonics of f_ref/2
    lines = int(round(highest * periods / 2 + periods / 2))
    floor = 0.0
    for line in range(1, lines):
        if line % (periods // 2) == 0:
            continue
        phasor = np.exp(-2j * np.pi * line * f_ref / periods * (times - start))
        floor = max(floor, 2 * abs(np.mean(residual * phasor)) * to_rad)

    duty = 0.5 + solution[2] / mean_period
    return ClockSpurs(half, ref, floor, max(moved), float(duty), float(mean_period), int(times.size), (start, stop))


def duty_cycle(rises, falls, start, stop):
    """High time over the period of a free-running clock, from the whole
    periods between start and stop."""
    rises = _edges(rises, what="rising edges")
    falls = _edges(falls, what="falling edges")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges between {start:.4g} and {stop:.4g} s, at least 3 needed")
    periods = np.diff(rises)
    if np.max(periods) > 1.5 * np.min(periods):
        raise MeasureError("a clock period is missing or doubled in the window")
    after = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(after >= falls.size) or np.any(falls[np.minimum(after, falls.size - 1)] >= rises[1:]):
        raise MeasureError("a period holds no falling edge")
    high = falls[after] - rises[:-1]
    return float(np.sum(high) / (rises[-1] - rises[0]))
