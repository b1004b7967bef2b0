# ----------------------------------------------------------------------------
# noise.py    noise sources of the loop model from transistor benches
# ----------------------------------------------------------------------------
"""ngspice has no periodic noise analysis, so every figure here is an
estimate. The ring's impulse sensitivity comes from small charge kicks in one
transient, device noise from .noise at frozen points of a cycle or an edge,
and the Hajimiri-Lee relations join the two."""

import argparse
import dataclasses
import math
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import measure, spice
from ..model import NoiseSources
from . import common
from .ring_band import measure_band

# Kicks
KICKED = "p2"                   # cell 2 is frozen for .noise, so its own output is kicked
KICKS = 24
KICK_SPACING = 1.618034         # ring periods, so successive arrival phases step by the golden fraction
KICK_CHARGE = 1.0e-15           # C, about 4 % of the node's swing charge at tt
KICK_WIDTH = 4e-12              # s, triangle
FIRST_KICK = 5.5               # ring periods from the start, once the ring's amplitude has settled
SETTLED = 3.0                   # ring periods from the start left out of the phase fit
GUARD = 0.3                     # ring periods after a kick left out of the phase fit
KNOT_KICKS = 3                  # kick intervals between knots of the drift spline
HARMONICS = 4
LARGEST_GAP = 0.15              # cycles between neighbouring arrival phases
START = {"xring.p1": 0.6, "xring.n1": 0.1}
LARGEST_SHARE = 0.10            # kick charge over swing charge
FREQUENCY_TOLERANCE = 0.02

# Frozen cell
PHASES = 16
RING_CELLS = 4
STEP = 5e-3                     # V, small-signal step
FLICKER_AT = 1e3                # Hz
WHITE_AT = 1e9                  # Hz

# Spectra and jitter
FIT_LOW, FIT_HIGH = 1e3, 1e7    # where the tracking loop and injection act
BAND_LOW, BAND_HIGH = 1e4, 1e8  # jitter band of the specification
RAMP = 1.25                     # from the 10-to-50 % time to the whole ramp up to 50 %

# vtail's noise density read out of its spectrum, nV/sqrt(Hz)
VTAIL_AT = {"vtail_noise_1mhz_nv": 1e6, "vtail_noise_3mhz_nv": 3e6, "vtail_noise_10mhz_nv": 10e6}

# pw codes that the loop bench chose (README, section 2)
PW_CODE = {"tt": 2, "ss": 1, "ff": 5}

# Bands and vctrl that held the two frequencies in design runs, where the
# band measurement of the command starts
GUESS = {"tt": {4.6875e9: (6, 0.37), 5.0e9: (5, 0.39)},
         "ss": {4.6875e9: (2, 0.35), 5.0e9: (1, 0.35)},
         "ff": {4.6875e9: (12, 0.37), 5.0e9: (11, 0.37)}}
TARGETS = (4.6875e9, 5.0e9)

RING_NODES = [f"{side}{cell}" for cell in range(1, 5) for side in "pn"]
OUTBUF_NODES = ["amp_n", "amp_p", "cp_out", "cn_out", "inverted", "merge", "drive"]


class NoiseError(common.BenchError):
    """An input or a simulator output that cannot give a noise figure."""


def _finite(values, what, least=1):
    values = np.asarray(values, dtype=float)
    if values.size < least:
        raise NoiseError(f"{what}: {values.size} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{what}: NaN or infinite value")
    return values


# ----------------------------------------------------------------------------
# Impulse sensitivity from kicks
# ----------------------------------------------------------------------------

def kick_times(frequency, count=KICKS, first=FIRST_KICK, spacing=KICK_SPACING):
    return (first + np.arange(count) * spacing) / frequency


def kick_wave(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    """PWL points of triangular current pulses, each carrying charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.6g} 0", f"{time:.6g} {peak:.6g}", f"{time + width / 2:.6g} 0"]
    return " ".join(points)


def phase_steps(crossings, kicks, period, reference=0, guard=GUARD, knot_kicks=KNOT_KICKS, settled=0.0):
    """Arrival phase and phase advance of each kick, from the ring's crossing times.

    crossings holds one increasing array per kind of crossing (a node pair
    and direction), each one crossing a period. Each kind keeps its own
    offset, the period and a drift in time are shared, and every interval
    between kicks has its own time shift. The drift is a cubic spline with a
    knot every knot_kicks kick intervals, which follows the settling of vtail
    and the bias without taking up the steps. Crossings within guard
    periods after a kick are left out. The arrival phase is in cycles from
    the reference kind's crossing, the advance in cycles, positive when the
    kick moves the ring ahead. Returns (arrival, advance, residual rms in s)."""
    if not period > 0:
        raise NoiseError(f"period must be positive, not {period}")
    kicks = _finite(kicks, "kick times", least=1)
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times do not increase")
    if not 0 <= reference < len(crossings):
        raise NoiseError(f"reference kind {reference} outside the {len(crossings)} kinds")

    rows = []
    for kind, times in enumerate(crossings):
        times = _finite(times, f"crossings of kind {kind}", least=3)
        if np.any(np.diff(times) <= 0.5 * period):
            raise NoiseError(f"crossings of kind {kind} closer than half a period")
        for number, time in enumerate(times):
            interval = int(np.searchsorted(kicks, time))
            after_kick = interval > 0 and time - kicks[interval - 1] < guard * period
            before_kick = interval < kicks.size and kicks[interval] - time < 0.02 * period
            if time >= settled and not (after_kick or before_kick):
                rows.append((kind, number, time, interval))
    if not rows:
        raise NoiseError("no crossing outside the kicks")
    kind, number, time, interval = (np.array(column) for column in zip(*rows))
    counts = np.bincount(interval, minlength=kicks.size + 1)
    if np.any(counts < 3):
        empty = int(np.flatnonzero(counts < 3)[0])
        raise NoiseError(f"interval {empty} between kicks holds {counts[empty]} usable crossings, at least 3 needed")

    kinds = len(crossings)
    first, last = time.min(), time.max()
    knots = kicks[knot_kicks::knot_kicks] if knot_kicks > 0 else kicks[:0]

    def drift_basis(instant):
        instant = np.atleast_1d(instant)
        scaled = (instant - first) / (last - first)
        columns = [scaled ** 2, scaled ** 3]
        columns += [np.clip((instant - knot) / (last - first), 0, None) ** 3 for knot in knots]
        return np.column_stack(columns)

    drifts = drift_basis(time)
    columns = [(kind == k).astype(float) for k in range(kinds)]
    columns.append(number.astype(float))
    columns += list(drifts.T)
    columns += [(interval == k).astype(float) for k in range(1, kicks.size + 1)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, time, rcond=None)
    if rank < basis.shape[1]:
        raise NoiseError("the crossings do not fix every kick's shift")
    residual = float(np.sqrt(np.mean((time - basis @ solution) ** 2)))

    offsets = solution[:kinds]
    fitted_period = solution[kinds]
    spline = solution[kinds + 1:kinds + 1 + drifts.shape[1]]
    shifts = np.concatenate(([0.0], solution[kinds + 1 + drifts.shape[1]:]))

    advance = -np.diff(shifts) / fitted_period
    cycles = (kicks - offsets[reference] - shifts[:-1] - drift_basis(kicks) @ spline) / fitted_period
    return cycles % 1.0, advance, residual


def largest_gap(phase):
    """Largest interval between neighbouring phases on the cycle, in cycles."""
    ordered = np.sort(_finite(phase, "phases", least=1) % 1.0)
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))))


def fourier(phase, value, harmonics=HARMONICS):
    """Least-squares Fourier coefficients (mean, cos1, sin1, cos2, ...) of value against phase in cycles."""
    phase = _finite(phase, "phases")
    value = _finite(value, "values")
    if phase.shape != value.shape:
        raise NoiseError(f"{phase.size} phases for {value.size} values")
    if phase.size < 2 * harmonics + 3:
        raise NoiseError(f"{phase.size} points, at least {2 * harmonics + 3} needed for {harmonics} harmonics")
    if np.ptp(phase % 1.0) < 0.5:
        raise NoiseError("the phases cover less than half a cycle")
    coefficients, *_ = np.linalg.lstsq(_harmonic_basis(phase, harmonics), value, rcond=None)
    return coefficients


def _harmonic_basis(phase, harmonics):
    angle = 2 * np.pi * np.asarray(phase, dtype=float)
    columns = [np.ones_like(angle)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    return np.column_stack(columns)


def fourier_value(coefficients, phase):
    coefficients = np.asarray(coefficients, dtype=float)
    harmonics = (coefficients.size - 1) // 2
    return _harmonic_basis(np.atleast_1d(phase), harmonics) @ coefficients


def node_capacitance(time, value, kicks, charge, width, period):
    """Median of charge over the voltage step that each kick leaves, the step
    read against the same point one period earlier."""
    time, value = _finite(time, "times", least=2), _finite(value, "node voltages", least=2)
    if time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise NoiseError("times and node voltages differ in shape, or time does not increase")
    steps = []
    for kick in _finite(kicks, "kick times"):
        after = kick + width / 2
        if after - period < time[0] or after > time[-1]:
            raise NoiseError(f"kick at {kick:.4g} s lies outside the waveform")
        steps.append(np.interp(after, time, value) - np.interp(after - period, time, value))
    steps = np.array(steps)
    if np.any(steps * charge <= 0):
        raise NoiseError("a kick did not move its node in the direction of its charge")
    return float(np.median(charge / steps))


@dataclass
class Sensitivity:
    """Impulse sensitivity of one ring node from kicks of equal charge."""
    arrival: np.ndarray         # cycles from the node's differential rising crossing
    advance: np.ndarray         # cycles per kick
    charge: float               # C per kick
    swing_charge: float         # q_max, C
    residual: float             # s rms of the phase fit
    harmonics: int = HARMONICS
    coefficients: np.ndarray = field(default=None)

    def __post_init__(self):
        if not self.charge > 0 or not self.swing_charge > 0:
            raise NoiseError("kick charge and swing charge must be positive")
        self.coefficients = fourier(self.arrival, 2 * np.pi * self.advance * self.swing_charge / self.charge,
                                    self.harmonics)

    def gamma(self, phase):
        return fourier_value(self.coefficients, phase)

    def rate(self, phase):
        """Phase change in rad per coulomb into the node at the given phase."""
        return self.gamma(phase) / self.swing_charge

    @property
    def rms(self):
        c = self.coefficients
        return float(math.sqrt(c[0] ** 2 + 0.5 * np.sum(c[1:] ** 2)))

    @property
    def dc(self):
        return float(self.coefficients[0])


# ----------------------------------------------------------------------------
# Hajimiri-Lee relations
# ----------------------------------------------------------------------------

def device_rates(weight_p, weight_n, transfer_p, transfer_n, noise_p, noise_n):
    """Signed phase-rate amplitude of each device at each phase.

    weight_p and weight_n are the sensitivities of the two output nodes (rad
    per C) at each phase. transfer_p and transfer_n (phases x devices) are
    the signed low-frequency transfers of each device's drain current into
    the held outputs, noise_p and noise_n the magnitudes .noise gives at the
    two outputs (A/sqrt(Hz)). The device's own density is read where its
    transfer is larger. Returns rad/s/sqrt(Hz), phases x devices."""
    weight_p = _finite(weight_p, "node p weights")[:, None]
    weight_n = _finite(weight_n, "node n weights")[:, None]
    arrays = [_finite(array, name) for array, name in
              ((transfer_p, "p transfers"), (transfer_n, "n transfers"), (noise_p, "p noise"), (noise_n, "n noise"))]
    transfer_p, transfer_n, noise_p, noise_n = arrays
    if len({array.shape for array in arrays}) != 1 or transfer_p.shape[0] != weight_p.shape[0]:
        raise NoiseError("transfers, noise and weights differ in shape")
    if np.any(noise_p < 0) or np.any(noise_n < 0):
        raise NoiseError("negative noise magnitude")
    larger_p = np.abs(transfer_p) >= np.abs(transfer_n)
    gain = np.where(larger_p, np.abs(transfer_p), np.abs(transfer_n))
    reaching = gain > 1e-6
    own = np.where(reaching, np.where(larger_p, noise_p, noise_n) / np.where(reaching, gain, 1.0), 0.0)
    return (weight_p * transfer_p + weight_n * transfer_n) * own


def hajimiri(white_rate, flicker_rate, cells=RING_CELLS):
    """ring_white and ring_flicker of a ring of identical cells.

    white_rate[phase] is the white one-sided density of one cell's phase rate
    at each phase of a uniform grid (rad^2/s^2/Hz); its mean over the cycle
    gives S_phi = ring_white / f^2. flicker_rate[phase, device] is each
    device's signed phase-rate amplitude at 1 Hz (rad/s/sqrt(Hz)); the square
    of its cycle mean, the effective ISF's dc part, gives S_phi = ring_flicker
    / f^3. The cells' sources are independent, so their powers add."""
    white_rate = _finite(white_rate, "white phase rate", least=2)
    flicker_rate = _finite(flicker_rate, "flicker phase rate", least=2)
    if flicker_rate.ndim != 2 or flicker_rate.shape[0] != white_rate.size:
        raise NoiseError("flicker phase rate must be phases x devices on the white rate's phases")
    if np.any(white_rate < 0):
        raise NoiseError("negative white density")
    if cells < 1:
        raise NoiseError(f"{cells} cells")
    scale = cells / (4 * np.pi ** 2)
    return scale * float(np.mean(white_rate)), scale * float(np.sum(np.mean(flicker_rate, axis=0) ** 2))


def _spectrum(frequency, density, least):
    """A one-sided density and its frequencies, checked: finite, positive, of one length."""
    frequency = _finite(frequency, "frequencies", least=least)
    density = _finite(density, "densities", least=least)
    if frequency.shape != density.shape:
        raise NoiseError(f"{frequency.size} frequencies for {density.size} densities")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise NoiseError("frequencies and densities must be positive")
    return frequency, density


def split(frequency, density):
    """White and flicker parts of a one-sided density density ~ white + flicker / f,
    by least squares relative to the density. Returns (white, flicker, worst
    relative misfit). A spectrum without a positive 1/f part raises."""
    frequency, density = _spectrum(frequency, density, 3)
    basis = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(density), rcond=None)
    if not white > 0:
        raise NoiseError(f"no white floor in the spectrum (fitted {white:.3g})")
    if not flicker > 1e-3 * white * frequency.min():
        raise NoiseError(f"no 1/f part in the spectrum (fitted {flicker:.3g} against a white {white:.3g})")
    misfit = float(np.max(np.abs((white + flicker / frequency) / density - 1)))
    return float(white), float(flicker), misfit


def envelope(frequency, density):
    """white + flicker / f on or above a one-sided density at every point,
    with the least summed excess relative to the density. Returns (white,
    flicker).

    The loop model's bias source has this form and no pole, so a spectrum
    that falls faster than 1/f above a pole is bounded, not fitted, and the
    bound overstates it above the pole."""
    frequency, density = _spectrum(frequency, density, 2)

    # Vertices of the region above every point
    candidates = [(float(np.max(density)), 0.0), (0.0, float(np.max(density * frequency)))]
    first, second = np.triu_indices(frequency.size, 1)
    spread = 1 / frequency[first] - 1 / frequency[second]
    usable = spread != 0
    first, second, spread = first[usable], second[usable], spread[usable]
    flicker = (density[first] - density[second]) / spread
    white = density[first] - flicker / frequency[first]
    candidates += [(float(w), float(f)) for w, f in zip(white, flicker) if w >= 0 and f >= 0]

    best = None
    for white, flicker in candidates:
        bound = white + flicker / frequency
        if np.all(bound >= density * (1 - 1e-9)):
            excess = float(np.sum(bound / density))
            if best is None or excess < best[0]:
                best = (excess, white, flicker)
    return best[1], best[2]


def density_at(frequency, density, at):
    """Density at each frequency of at, interpolated between the spectrum's
    points on log scales. A frequency outside the spectrum raises."""
    frequency = _finite(frequency, "frequencies", least=2)
    density = _finite(density, "densities", least=2)
    at = _finite(at, "frequencies asked for")
    if frequency.shape != density.shape:
        raise NoiseError(f"{frequency.size} frequencies for {density.size} densities")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise NoiseError("frequencies and densities must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency does not increase")
    outside = at[(at < frequency[0] * (1 - 1e-6)) | (at > frequency[-1] * (1 + 1e-6))]
    if outside.size:
        raise NoiseError(f"the spectrum runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                         f"and does not reach {outside[0]:.4g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def edge_jitter(white, flicker, window, current, slope, conductance=0.0, low=BAND_LOW, high=BAND_HIGH):
    """rms timing error of one switching node, s.

    The noise current into the node (white in A^2/Hz plus flicker / f)
    charges the node's capacitance, current over slope, for the window
    before the switching point, while the node's own conductance bleeds the
    charge away, so the window shrinks towards the node's time constant. The
    flicker part moves the whole window's charge and counts from low to
    high. The charge error over the current that charges the node is the
    timing error. A node with negative conductance is taken as a plain
    capacitance."""
    for value, name in ((white, "white density"), (flicker, "flicker density"), (window, "window"),
                        (current, "current"), (slope, "slope"), (conductance, "conductance")):
        if not math.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    if white < 0 or flicker < 0 or not window > 0 or current == 0 or slope == 0 or not high > low > 0:
        raise NoiseError(f"no jitter from white {white}, flicker {flicker}, window {window}, "
                         f"current {current}, slope {slope}")
    rate = max(conductance, 0.0) * abs(slope / current)
    if rate * window < 1e-9:
        white_window = flicker_window = window
    else:
        white_window = -math.expm1(-2 * rate * window) / (2 * rate)
        flicker_window = -math.expm1(-rate * window) / rate
    charge = white * white_window / 2 + flicker * flicker_window ** 2 * math.log(high / low)
    return math.sqrt(charge) / abs(current)


# ----------------------------------------------------------------------------
# ngspice runs and output
# ----------------------------------------------------------------------------

def quiet(ctx):
    """The context for .noise: default solver, no node shunts."""
    return common.transient(ctx)


_ECHO = re.compile(r"^(\w+)((?:\s+\S+)*?)\s+([-+0-9.eE]+|nan|inf)\s*$", re.M | re.I)


def echoed(log, tag):
    """Values echoed as 'tag key ... value', as {(key, ...): value}."""
    found = {}
    for match in _ECHO.finditer(log):
        if match[1] != tag:
            continue
        value = float(match[3])
        if not math.isfinite(value):
            raise NoiseError(f"'{match[0].strip()}' is not a number")
        found[tuple(match[2].split())] = value
    if not found:
        raise NoiseError(f"no '{tag}' line in the log")
    return found


def read_spectrum(path, names):
    """Columns of a noise spectrum that wrdata wrote, by lower-cased name,
    frequency first. Every name asked for must be there."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no spectrum file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or [name.lower() for name in lines[0][:1]] != ["frequency"]:
        raise NoiseError(f"{path}: not a spectrum with a frequency column and two rows or more")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise NoiseError(f"{path}:{number}: {len(words)} values, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table < 0):
        raise NoiseError(f"{path}: NaN, infinite or negative value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequency does not increase")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise NoiseError(f"{path}: no column {', '.join(missing)}")
    return columns


class Plots:
    """Names that ngspice gives the plots of a control block: one counter for
    every kind of analysis, raised past a name that is taken."""

    def __init__(self):
        self.counter, self.taken = 1, set()

    def add(self, kind):
        while f"{kind}{self.counter}" in self.taken:
            self.counter += 1
        self.taken.add(f"{kind}{self.counter}")
        return f"{kind}{self.counter}"

    def noise(self):
        """The spectral plot of a noise analysis, which adds an integrated one after it."""
        spectral = self.add("noise")
        self.add("noise")
        return spectral


def ring_crossings(wave):
    """Differential crossings of the four cells, rising and falling, in that order."""
    found = []
    for cell in range(1, 5):
        plus, minus = wave[f"v(xring.p{cell})"], wave[f"v(xring.n{cell})"]
        for edge in ("rise", "fall"):
            found.append(measure.differential_crossings(wave["time"], plus, minus, edge))
    return found


def kicked_kind(node=KICKED):
    return 2 * (int(node[1]) - 1)


# ----------------------------------------------------------------------------
# Ring run
# ----------------------------------------------------------------------------

# Gmin stepping fails on the operating points of the ring fixture and of the
# frozen injection path after several seconds each, where source stepping
# alone finds the same point in under one.
NO_GMIN = ".options gminsteps=0"


def ring_deck(band, vctrl, kicks, stop, charge=KICK_CHARGE, node=KICKED):
    body = [NO_GMIN, "Vdd vdd 0 {vdd}", f"Vvctrl vctrl 0 {vctrl:.5f}", common.ring_fixture(band)]
    body.append("Xring vdd 0 vctrl ibias_ring 0 0 b3 b2 b1 b0 clk_ser clk_div tail_bypass 0 early early_n ring")
    body.append(f"Ikick 0 xring.{node} pwl({kick_wave(kicks, charge)})")
    vectors = [f"v(xring.{name})" for name in RING_NODES] + ["v(xring.vtail)"]
    vectors += [f"v(xring.xbufser.{name})" for name in OUTBUF_NODES] + ["v(clk_ser)"]
    body.append(".control")
    body.append("set wr_singlescale")
    body.append("set wr_vecnames")
    body.append(f"tran 2p {stop:.6g} 0 3p")
    body.append(f"wrdata ring.txt {' '.join(vectors)}")
    body.append("rusage time")
    body.append(f"echo {spice.DONE}")
    body.append(".endc")
    return "\n".join(body)


@dataclass
class RingRun:
    wave: dict
    kicks: np.ndarray
    period: float
    sensitivity: Sensitivity
    cpu: float


def ring_run(ctx, band, vctrl, frequency, charge=KICK_CHARGE, name=None):
    kicks = kick_times(frequency)
    stop = kicks[-1] + 1.5 / frequency
    name = name or f"ring_b{band}_{frequency / 1e9:.4f}"
    body = common.from_state(ctx, name, ring_deck(band, vctrl, kicks, stop, charge), {}, START)
    folder, log = common.run_transient(ctx, name, body)
    wave = measure.read_wrdata(folder / "ring.txt")
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise NoiseError(f"{name}: the run stopped at {wave['time'][-1]:.4g} s, before {stop:.4g} s")

    crossings = ring_crossings(wave)
    reference = kicked_kind()
    start = SETTLED / frequency
    settled = crossings[reference][crossings[reference] > start]
    if settled.size < 3 or np.count_nonzero(settled < kicks[0]) < 2:
        raise NoiseError(f"{name}: {settled.size} crossings after {SETTLED:g} periods, "
                         f"{np.count_nonzero(settled < kicks[0])} before the first kick")
    period = float((settled[-1] - settled[0]) / (settled.size - 1))
    if abs(1 / period / frequency - 1) > FREQUENCY_TOLERANCE:
        raise NoiseError(f"{name}: the ring runs at {1 / period / 1e9:.4f} GHz, not {frequency / 1e9:.4f} GHz")

    arrival, advance, residual = phase_steps(crossings, kicks, period, reference, settled=start)
    gap = largest_gap(arrival)
    if gap > LARGEST_GAP:
        raise NoiseError(f"{name}: no kick arrives in {gap:.3f} cycles of the ring's period")
    node = wave[f"v(xring.{KICKED})"]
    capacitance = node_capacitance(wave["time"], node, kicks, charge, KICK_WIDTH, period)
    window = (wave["time"] > start) & (wave["time"] < kicks[0])
    swing = float(np.ptp(node[window]))
    sensitivity = Sensitivity(arrival, advance, charge, capacitance * swing, residual)
    if charge / sensitivity.swing_charge > LARGEST_SHARE:
        raise NoiseError(f"{name}: the kick carries {100 * charge / sensitivity.swing_charge:.1f} % of the "
                         f"swing charge, beyond {100 * LARGEST_SHARE:.0f} %")
    return RingRun(wave, kicks, period, sensitivity, spice.cpu_seconds(log))


def cycle_points(run, phases=PHASES):
    """Cell 2's node voltages at evenly spaced phases of the last clean
    period before the first kick, from the kicked node's rising crossing."""
    wave = run.wave
    rising = ring_crossings(wave)[kicked_kind()]
    rising = rising[rising < run.kicks[0] - 0.05 * run.period]
    if rising.size < 2:
        raise NoiseError("no whole period before the first kick")
    start, stop = rising[-2], rising[-1]
    instants = start + np.arange(phases) / phases * (stop - start)
    names = {"inp": "p1", "inn": "n1", "outp": "p2", "outn": "n2"}
    points = {key: np.interp(instants, wave["time"], wave[f"v(xring.{node})"]) for key, node in names.items()}
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    points["vtail"] = float(np.mean(wave["v(xring.vtail)"][inside]))
    return np.arange(phases) / phases, points


# ----------------------------------------------------------------------------
# Frozen ring cell
# ----------------------------------------------------------------------------

def subcircuit(text, name):
    """Ports and devices (name, drain, gate, source) of a subcircuit in a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text)
    if not match:
        raise NoiseError(f"no subcircuit {name} in the netlist")
    lines = []
    for line in match[1].splitlines():
        line = line.split("$")[0].rstrip()
        if line.strip().startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif line.strip() and not line.strip().startswith("*"):
            lines.append(line.strip())
    ports = lines[0].split()
    devices = [tuple(words[:4]) for words in (line.split() for line in lines[1:]) if words[0][0] in "MmNn"]
    if not ports or not devices:
        raise NoiseError(f"subcircuit {name} has no ports or no devices")
    return ports, devices


CELL_PORTS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
              "vctrl": "vctrl", "vtail": "vtail", "inj_a": "0", "inj_b": "0"}


def cell_devices(ctx):
    ports, devices = subcircuit(ctx.netlist_text, "ringcell")
    if [port.lower() for port in ports] != list(CELL_PORTS):
        raise NoiseError(f"ringcell ports {ports} differ from {list(CELL_PORTS)}")

    def node(name):
        return CELL_PORTS.get(name.lower(), f"xcell.{name.lower()}")

    return [(name.lower(), node(drain), node(source)) for name, drain, _, source in devices
            if node(drain) != node(source)]


def cell_deck(devices, vctrl, points):
    body = ["Vdd vdd 0 {vdd}", f"Vvctrl vctrl 0 {vctrl:.5f}", f"Vvtail vtail 0 {points['vtail']:.5f}",
            "Vinp inp 0 0", "Vinn inn 0 0", "Vp outp 0 0", "Vn outn 0 0",
            "Xcell vdd 0 inp inn outp outn vctrl vtail 0 0 ringcell",
            "Hp probe_p 0 Vp 1", "Hn probe_n 0 Vn 1", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
    body += [f"I{name} {drain} {source} dc 0" for name, drain, source in devices]
    vectors = ["onoise_spectrum"] + [f"onoise_{name[0]}.xcell.{name}{part}" for name, _, _ in devices
                                     for part in ("", "_1overf")]
    body += [".control", "set wr_singlescale", "set wr_vecnames"]
    plots = Plots()
    for index in range(len(points["inp"])):
        for source, key in (("vinp", "inp"), ("vinn", "inn"), ("vp", "outp"), ("vn", "outn")):
            body.append(f"alter {source} dc = {points[key][index]:.6f}")
        for name, _, _ in devices:
            for side in "pn":
                body += [f"tf v(probe_{side}) i{name}", "let transfer_now = transfer_function",
                         f'echo "transfer {index} {name} {side} $&transfer_now"']
                plots.add("tf")
        for side in "pn":
            body.append(f"noise v(probe_{side}) vnin dec 1 {FLICKER_AT:g} {WHITE_AT:g} 1")
            body.append(f"setplot {plots.noise()}")
            body.append(f"wrdata cell_{side}{index}.txt {' '.join(vectors)}")
    body += [f"echo {spice.DONE}", ".endc"]
    return "\n".join(body)


@dataclass
class CellNoise:
    white_rate: np.ndarray      # rad^2/s^2/Hz at each phase
    flicker_rate: np.ndarray    # rad/s/sqrt(Hz) at 1 Hz, phases x devices
    node_white: np.ndarray      # A^2/Hz into the held output p at each phase
    node_flicker: np.ndarray    # A^2 (density times f) into output p at each phase
    devices: list


def cell_noise(ctx, run, vctrl, name):
    phases, points = cycle_points(run)
    devices = cell_devices(ctx)
    # The deck names each device of the cell, so its units stay apart.
    folder, log = spice.run(dataclasses.replace(quiet(ctx), merged=False), name, cell_deck(devices, vctrl, points))
    transfers = echoed(log, "transfer")

    sensitivity = run.sensitivity
    weight_p = sensitivity.rate(phases)
    weight_n = sensitivity.rate(phases - 0.5)
    shape = (phases.size, len(devices))
    transfer = {side: np.zeros(shape) for side in "pn"}
    white = {side: np.zeros(shape) for side in "pn"}
    flicker = {side: np.zeros(shape) for side in "pn"}
    node_white, node_flicker = np.zeros(phases.size), np.zeros(phases.size)
    for index in range(phases.size):
        for side in "pn":
            names = ["onoise_spectrum"] + [f"onoise_{device[0]}.xcell.{device}{part}"
                                           for device, _, _ in devices for part in ("", "_1overf")]
            table = read_spectrum(folder / f"cell_{side}{index}.txt", names)
            frequency = table["frequency"]
            low, high = np.argmin(abs(frequency - FLICKER_AT)), np.argmin(abs(frequency - WHITE_AT))
            if abs(frequency[low] / FLICKER_AT - 1) > 0.01 or abs(frequency[high] / WHITE_AT - 1) > 0.01:
                raise NoiseError(f"{name}: the cell's spectrum lacks {FLICKER_AT:g} Hz or {WHITE_AT:g} Hz")
            if side == "p":
                total = table["onoise_spectrum"]
                node_flicker[index] = (total[low] ** 2 - total[high] ** 2) * frequency[low]
                node_white[index] = total[high] ** 2
            for column, (device, _, _) in enumerate(devices):
                key = (str(index), device, side)
                if key not in transfers:
                    raise NoiseError(f"{name}: no transfer of {device} to {side} at phase {index}")
                transfer[side][index, column] = transfers[key]
                whole = table[f"onoise_{device[0]}.xcell.{device}"][high]
                part = table[f"onoise_{device[0]}.xcell.{device}_1overf"]
                white[side][index, column] = math.sqrt(max(whole ** 2 - part[high] ** 2, 0.0))
                flicker[side][index, column] = part[low] * math.sqrt(frequency[low])

    white_rate = np.sum(device_rates(weight_p, weight_n, transfer["p"], transfer["n"],
                                     white["p"], white["n"]) ** 2, axis=1)
    flicker_rate = device_rates(weight_p, weight_n, transfer["p"], transfer["n"], flicker["p"], flicker["n"])
    return CellNoise(white_rate, flicker_rate, node_white, node_flicker, [device for device, _, _ in devices])


# ----------------------------------------------------------------------------
# Replica and bias
# ----------------------------------------------------------------------------

def bias_deck():
    """The bias and the replica with the bypass open, as the ring runs, so
    the spectrum of v(vtail) holds the replica's pole and R1's own noise."""
    plots = Plots()
    plots.add("op")
    body = ["Vdd vdd 0 {vdd}",
            "Xbias vdd 0 bias_en ibias_cp ibias_ring vmid bias",
            "Ncp_load ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2",
            common.logic_level("bias_en", 1), common.logic_level("tail_bypass", 0),
            "Xreplica vdd 0 ibias_ring vtail tail_bypass replica",
            "Cvtail vtail 0 {1f*wire_scale}",
            "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k",
            ".control", "set wr_singlescale", "set wr_vecnames",
            "op", "let vtail_now = v(vtail)", 'echo "vtail level $&vtail_now"',
            f"noise v(vtail) vnin dec 10 {BAND_LOW:g} {BAND_HIGH:g}",
            f"setplot {plots.noise()}", "wrdata vtail.txt onoise_spectrum", f"echo {spice.DONE}", ".endc"]
    return "\n".join(body)


@dataclass
class BiasNoise:
    vtail: float                # V
    white: float                # V^2/Hz on vtail, of the bound over the jitter band
    flicker: float              # V^2 on vtail, of the same bound
    density: dict               # V/sqrt(Hz) at each frequency of VTAIL_AT, by name


def bias_noise(ctx):
    folder, log = spice.run(quiet(ctx), "bias", bias_deck())
    levels = echoed(log, "vtail")
    if ("level",) not in levels:
        raise NoiseError("bias: no vtail level in the log")
    table = read_spectrum(folder / "vtail.txt", ["onoise_spectrum"])
    frequency, density = table["frequency"], table["onoise_spectrum"]
    white, flicker = envelope(frequency, density ** 2)
    found = density_at(frequency, density, list(VTAIL_AT.values()))
    return BiasNoise(levels[("level",)], white, flicker, dict(zip(VTAIL_AT, (float(value) for value in found))))


# vtail held by a source, stepped from VTAIL_STEP / 2 below its level to as
# far above; periods counted from the start
VTAIL_STEP = 10e-3
VTAIL_PERIODS = (5, 9, 11, 15)  # first window, step, second window, stop


def vtail_deck(band, vctrl, vtail, frequency):
    settle, step, resume, stop = (periods / frequency for periods in VTAIL_PERIODS)
    low, high = vtail - VTAIL_STEP / 2, vtail + VTAIL_STEP / 2
    body = [NO_GMIN, "Vdd vdd 0 {vdd}", f"Vvctrl vctrl 0 {vctrl:.5f}", common.ring_fixture(band),
            "Xring vdd 0 vctrl ibias_ring 0 0 b3 b2 b1 b0 clk_ser clk_div tail_bypass 0 early early_n ring",
            f"Vforce xring.vtail 0 pwl(0 {low:.6f} {step:.6g} {low:.6f} {step + 20e-12:.6g} {high:.6f})",
            ".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop:.6g} 0 3p",
            f"wrdata vtail.txt v(xring.{KICKED}) v(xring.n{KICKED[1]})", "rusage time", f"echo {spice.DONE}", ".endc"]
    return "\n".join(body)


def vtail_gain(ctx, band, vctrl, vtail, frequency):
    """d f / d vtail of the ring, vctrl held, from a ring run with vtail stepped."""
    name = f"vtail_b{band}_{frequency / 1e9:.4f}"
    body = common.from_state(ctx, name, vtail_deck(band, vctrl, vtail, frequency), {}, START)
    folder, log = common.run_transient(ctx, name, body)
    wave = measure.read_wrdata(folder / "vtail.txt")
    settle, step, resume, stop = (periods / frequency for periods in VTAIL_PERIODS)
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise NoiseError(f"{name}: the run stopped at {wave['time'][-1]:.4g} s")
    rising = measure.differential_crossings(wave["time"], wave[f"v(xring.{KICKED})"],
                                            wave[f"v(xring.n{KICKED[1]})"], "rise")
    before = measure.frequency(rising, settle, step)
    after = measure.frequency(rising, resume, stop)
    gain = (after - before) / VTAIL_STEP
    if not gain > 0:
        raise NoiseError(f"{name}: the ring does not speed up with vtail ({gain:.3g} Hz/V)")
    return gain, spice.cpu_seconds(log)


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------

def pump_deck(vctrl):
    levels = {"up": 1, "up_n": 0, "dn": 0, "dn_n": 1, "cp_en": 1, "preset": 0, "bias_en": 1}
    body = ["Vdd vdd 0 {vdd}", "Vdd_cp vdd_cp 0 {vdd}",
            "Xbias vdd 0 bias_en ibias ibias_ring vmid bias",
            "Nring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=8"]
    body += [common.logic_level(name, level) for name, level in levels.items()]
    body += ["Xcp vdd_cp 0 up up_n dn dn_n ibias cp_en preset vmid vctrl chargepump",
             f"Vhold vctrl 0 {vctrl:.5f}", "Hprobe probe 0 Vhold 1",
             "Cw_ibias ibias 0 {1f*wire_scale}", "Cw_vmid vmid 0 {1f*wire_scale}",
             "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "op", "let pump_now = i(vhold)", 'echo "pump current $&pump_now"',
             f"noise v(probe) vnin dec 5 {FIT_LOW:g} {FIT_HIGH:g}",
             f"setplot {pump_plots()}", "wrdata pump.txt onoise_spectrum", f"echo {spice.DONE}", ".endc"]
    return "\n".join(body)


def pump_plots():
    plots = Plots()
    plots.add("op")
    return plots.noise()


@dataclass
class PumpNoise:
    current: float              # A into vctrl
    white: float                # A^2/Hz
    flicker: float              # A^2
    misfit: float


def pump_noise(ctx, vctrl):
    folder, log = spice.run(quiet(ctx), f"pump_{vctrl:.4f}", pump_deck(vctrl))
    current = echoed(log, "pump")[("current",)]
    if not current > 0:
        raise NoiseError(f"pump: the up source gives {current:.3g} A into vctrl")
    table = read_spectrum(folder / "pump.txt", ["onoise_spectrum"])
    white, flicker, misfit = split(table["frequency"], table["onoise_spectrum"] ** 2)
    return PumpNoise(current, white, flicker, misfit)


# ----------------------------------------------------------------------------
# Edge jitter of the injection path and the outbuf
# ----------------------------------------------------------------------------
# A stage is (label, node, next label, weight). Its crossing is the last one
# at its node's mid-level before the next stage's crossing, and a stage with
# no next one ends its path. The weight is the stage's share of the final
# instant's variance. It is 1 where every path passes the stage, and 1/4 on
# one of the two edges whose mean is the pulse centre, on one of the two
# halves that the outbuf merges, or on one side of a differential pair.

INJECTION_STAGES = [
    ("inj_rise",  "inj_a",           None,        0.25),
    ("inj_fall",  "inj_a",           None,        0.25),
    ("gate_fall", "xinjgen.gate_a",  "inj_rise",  0.25),
    ("gate_rise", "xinjgen.gate_a",  "inj_fall",  0.25),
    ("start",     "xinjgen.start",   "gate_fall", 0.25),
    ("start1",    "xinjgen.start1",  "start",     0.25),
    ("end_n",     "xinjgen.end_n",   "gate_rise", 0.25),
    ("end4",      "xinjgen.end4",    "end_n",     0.25),
    ("end3",      "xinjgen.end3",    "end4",      0.25),
    ("end2",      "xinjgen.end2",    "end3",      0.25),
    ("end1",      "xinjgen.end1",    "end2",      0.25),
    ("ref",       "ref",             "start1",    1.0),
    ("ref_mid",   "xrefbuf.ref_mid", "ref",       1.0),
]
INJECTION_HELD = ["ref_in", "xinjgen.select_a", "xinjgen.select_b", "xinjgen.gate_b", "inj_b"]

OUTBUF_STAGES = [
    ("out",      "out",           None,       1.0),
    ("drive",    "xbuf.drive",    "out",      1.0),
    ("merge",    "xbuf.merge",    "drive",    1.0),
    ("inverted", "xbuf.inverted", "merge",    0.25),
    ("cn_out",   "xbuf.cn_out",   "merge",    0.25),
    ("cp_out",   "xbuf.cp_out",   "inverted", 0.25),
    ("amp_n",    "xbuf.amp_n",    "cp_out",   0.25),
    ("amp_p",    "xbuf.amp_p",    "cn_out",   0.25),
]
OUTBUF_HELD = ["inp", "inn"]

MARGIN = 3e-12                  # a stage may cross this long after the next one


def mid_crossings(time, value):
    level = 0.5 * (np.min(value) + np.max(value))
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    return level, np.sort(np.concatenate([rises, falls]))


def stage_instants(time, waves, stages, ends):
    """Crossing instant of every stage. ends maps each end label to its instant."""
    instants = dict(ends)
    pending = [stage for stage in stages if stage[0] not in instants]
    while pending:
        ready = [stage for stage in pending if stage[2] in instants]
        if not ready:
            raise NoiseError(f"stages {[stage[0] for stage in pending]} do not reach an end")
        for label, node, following, _ in ready:
            _, found = mid_crossings(time, waves[node])
            found = found[found <= instants[following] + MARGIN]
            if found.size == 0:
                raise NoiseError(f"{node} does not switch before {instants[following]:.4g} s")
            instants[label] = float(found[-1])
        pending = [stage for stage in pending if stage[0] not in instants]
    return instants


def ramp_window(time, value, instant):
    """Slope at the crossing and the time the node has been moving towards it:
    RAMP times its 10-to-50 % time, the swing taken from the node's extremes."""
    low, high = float(np.min(value)), float(np.max(value))
    index = int(np.searchsorted(time, instant))
    if not 0 < index < time.size:
        raise NoiseError(f"crossing at {instant:.4g} s outside the waveform")
    slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
    if slope == 0:
        raise NoiseError(f"flat node at its crossing at {instant:.4g} s")
    start = low + 0.1 * (high - low) if slope > 0 else high - 0.1 * (high - low)
    before = np.flatnonzero((value[:index] - start) * np.sign(slope) <= 0)
    if before.size == 0:
        raise NoiseError(f"no 10 % point before the crossing at {instant:.4g} s")
    last = before[-1]
    share = (start - value[last]) / (value[last + 1] - value[last])
    ten = time[last] + share * (time[last + 1] - time[last])
    return float(slope), RAMP * (instant - ten)


def freeze_deck(circuit, held, points):
    """Each point holds every node in held at the point's levels, and writes
    the held node's current and its noise."""
    body = [circuit]
    body += [f"Vhold{index} {node} 0 dc 0" for index, node in enumerate(held)]
    body += [f"Hprobe{index} probe{index} 0 Vhold{index} 1" for index in range(len(held))]
    body += ["Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k", ".control", "set wr_singlescale", "set wr_vecnames"]
    plots = Plots()
    for number, (node, levels) in enumerate(points):
        for index, held_node in enumerate(held):
            body.append(f"alter vhold{index} dc = {levels[held_node]:.6f}")
        probe = held.index(node)
        body += ["op", f"let stage_now = i(vhold{probe})", f'echo "stage {number} $&stage_now"',
                 f"alter vhold{probe} dc = {levels[node] + STEP:.6f}", "op",
                 f"let stage_now = i(vhold{probe})", f'echo "stepped {number} $&stage_now"',
                 f"alter vhold{probe} dc = {levels[node]:.6f}",
                 f"noise v(probe{probe}) vnin dec 2 {FIT_LOW:g} 1e9"]
        plots.add("op")
        plots.add("op")
        body += [f"setplot {plots.noise()}", f"wrdata stage{number}.txt onoise_spectrum"]
    body += [f"echo {spice.DONE}", ".endc"]
    return "\n".join(body)


@dataclass
class Stage:
    label: str
    node: str
    weight: float
    slope: float                # V/s
    window: float               # s
    current: float              # A
    conductance: float          # S
    white: float                # A^2/Hz
    flicker: float              # A^2
    jitter: float               # s


def path_jitter(ctx, name, circuit, time, waves, stages, ends, held):
    """Stages, and the weighted power sum of their jitter, of one path."""
    instants = stage_instants(time, waves, stages, ends)
    nodes = [node for _, node, _, _ in stages]
    nodes = list(dict.fromkeys(nodes + held))
    points = []
    for label, node, _, _ in stages:
        levels = {held_node: float(np.interp(instants[label], time, waves[held_node])) for held_node in nodes}
        points.append((node, levels))
    folder, log = spice.run(ctx, name, freeze_deck(circuit, nodes, points))
    currents = echoed(log, "stage")
    stepped = echoed(log, "stepped")
    found, total = [], 0.0
    for number, (label, node, _, weight) in enumerate(stages):
        if (str(number),) not in currents or (str(number),) not in stepped:
            raise NoiseError(f"{name}: no current at stage {label}")
        table = read_spectrum(folder / f"stage{number}.txt", ["onoise_spectrum"])
        white, flicker, _ = split(table["frequency"], table["onoise_spectrum"] ** 2)
        slope, window = ramp_window(time, waves[node], instants[label])
        current = currents[(str(number),)]
        # The held source takes the current that the stage drives into the
        # node, which falls by the node's conductance as the node rises.
        conductance = (current - stepped[(str(number),)]) / STEP
        jitter = edge_jitter(white, flicker, window, current, slope, conductance)
        found.append(Stage(label, node, weight, slope, window, current, conductance, white, flicker, jitter))
        total += weight * jitter ** 2
    return math.sqrt(total), found


REF_FALL = 50e-12               # the flops sample on this falling reference edge
REF_RISE = 450e-12              # and this rising edge fires the pulse
REF_EDGE = 20e-12


def injection_circuit(code, driven=True):
    """refbuf, its outbuf copy and injgen with the ring's switches as load.
    The reference starts high, so that the flops sample on its first falling
    edge and the rising edge after it fires a pulse on inj_a."""
    levels = dict(zip(("pw2", "pw1", "pw0"), common.pw_bits(code))) | {"steer_alt": 0, "inj_en": 1, "ref2": 0}
    # Newton stalls in the kit buffer's parasitic network at the default abstol
    body = [".option abstol=1e-10 vntol=1e-5", NO_GMIN, "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}",
            "Vring ring_mid 0 {vdd/2}"]
    body += [common.logic_level(name, level) for name, level in levels.items()]
    body += ["Xrefbuf vdd 0 ref_in ref ref_n refbuf",
             "Xinjgen vdd 0 ref ref2 steer_alt inj_en pw2 pw1 pw0 inj_a inj_b inj_clk injgen",
             "Nsampler_clock 0 inj_clk 0 0 nmos_lvt l=20n nfin=9", "Cinj_clk inj_clk 0 {1f*wire_scale}"]
    # Frozen, ref_in and ref are held, so the driver and the outbuf copy on
    # ref and ref_n change nothing but the time each operating point takes.
    if driven:
        body += [f"Vref ref_src 0 pwl(0 {{vdd}} {REF_FALL:.6g} {{vdd}} {REF_FALL + REF_EDGE:.6g} 0 "
                 f"{REF_RISE:.6g} 0 {REF_RISE + REF_EDGE:.6g} {{vdd}})",
                 "Xrefdrv 0 vbench ref_src ref_in BUFx4_ASAP7_75t_L", "Cref_in ref_in 0 {4f*wire_scale}",
                 "Xrefcopy vdd 0 ref ref_n ref_copy outbuf", "Cref_copy_pin ref_copy 0 1f"]
    body += [f"Nswitch_{side}{unit} ring_mid inj_{side} 0 0 nmos_lvt l=20n nfin=1"
             for side in "ab" for unit in range(4)]
    body += [f"C{net} {net} 0 {{1f*wire_scale}}" for net in ("ref", "ref_n", "inj_a", "inj_b")]
    if driven:
        body.append("Cref_copy ref_copy 0 {1f*wire_scale}")
    return "\n".join(body)


_injection_runs = {}


def injection_jitter(ctx, code):
    """Timing error of the pulse centre from refbuf and injgen. It depends on
    neither band nor vctrl, so a process runs it once for each corner and code."""
    key = (ctx.header_text, ctx.netlist_text, str(ctx.folder), code)
    if key not in _injection_runs:
        _injection_runs[key] = injection_path(ctx, code)
    return _injection_runs[key]


def injection_path(ctx, code):
    stop = REF_RISE + 0.35e-9
    nodes = list(dict.fromkeys([node for _, node, _, _ in INJECTION_STAGES] + INJECTION_HELD))
    body = [injection_circuit(code), ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {stop:.6g} 0 2p", f"wrdata path.txt {' '.join(f'v({node})' for node in nodes)}",
            "rusage time", f"echo {spice.DONE}", ".endc"]
    name = f"injection_pw{code}"
    # The kit buffer's operating point needs the node shunts.
    folder, log = spice.run(ctx, name, "\n".join(body))
    table = measure.read_wrdata(folder / "path.txt")
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise NoiseError(f"{name}: the run stopped at {time[-1]:.4g} s")
    waves = {node: table[f"v({node})"] for node in nodes}

    vdd = ctx.corner.vdd
    if np.interp(REF_RISE, time, waves["xinjgen.select_a"]) < 0.5 * vdd:
        raise NoiseError(f"{name}: select_a is low at the rising reference edge")
    edge = measure.crossings(time, waves["ref_in"], 0.5 * vdd, "rise")
    if edge.size != 1:
        raise NoiseError(f"{name}: {edge.size} rising reference edges, one expected")
    level, _ = mid_crossings(time, waves["inj_a"])
    if level < 0.25 * vdd:
        raise NoiseError(f"{name}: inj_a never pulses")
    rises = measure.crossings(time, waves["inj_a"], level, "rise")
    rises = rises[rises > edge[0]]
    falls = measure.crossings(time, waves["inj_a"], level, "fall")
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    if rises.size == 0 or falls.size == 0:
        raise NoiseError(f"{name}: no whole pulse on inj_a after the rising reference edge")
    ends = {"inj_rise": float(rises[0]), "inj_fall": float(falls[0])}
    total, stages = path_jitter(ctx, f"{name}_frozen", injection_circuit(code, driven=False), time, waves,
                                INJECTION_STAGES, ends, INJECTION_HELD)
    return total, stages, spice.cpu_seconds(log)


def outbuf_jitter(ctx, run):
    """Timing error that the serializer's outbuf adds to a rising edge, from
    its waveforms in the ring run's last clean period."""
    wave = run.wave
    time = wave["time"]
    waves = {f"xbuf.{node}": wave[f"v(xring.xbufser.{node})"] for node in OUTBUF_NODES}
    waves |= {"out": wave["v(clk_ser)"], "inp": wave["v(xring.p4)"], "inn": wave["v(xring.n4)"]}
    clean = (time > SETTLED * run.period) & (time < run.kicks[0])
    level = 0.5 * (np.min(waves["out"][clean]) + np.max(waves["out"][clean]))
    rises = measure.crossings(time[clean], waves["out"][clean], level, "rise")
    if rises.size < 2:
        raise NoiseError("the outbuf output has no rising edge before the first kick")
    window = time >= rises[-1] - 1.5 * run.period
    window &= time <= run.kicks[0]
    local = {node: value[window] for node, value in waves.items()}
    circuit = "Vdd vdd 0 {vdd}\nXbuf vdd 0 inp inn out outbuf"
    return path_jitter(ctx, f"outbuf_{1 / run.period / 1e9:.4f}", circuit, time[window], local, OUTBUF_STAGES,
                       {"out": float(rises[-1])}, OUTBUF_HELD)


# ----------------------------------------------------------------------------
# BSIM-CMG defaults
# ----------------------------------------------------------------------------

DEFAULTS_DEVICE = "N1"
DEFAULT_PARAMETERS = ("noia", "noib", "noic", "ef", "em", "ntnoi", "tnoimod", "lintnoi")


def defaults_plots():
    plots = Plots()
    plots.add("dc")
    plots.add("op")
    return plots.noise()


def defaults_deck(current=71e-6):
    names = " ".join(DEFAULT_PARAMETERS)
    return "\n".join([
        "Vdd vdd 0 {vdd}", "Vg g 0 0.4", "Rload vdd d 5k",
        f"{DEFAULTS_DEVICE} d g 0 0 nmos_lvt l=40n nfin=10",
        "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "dc vg 0.2 0.6 0.002", f"meas dc vgate when i(vdd)=-{current:g}",
        'echo "bias gate $&vgate"', "alter vg dc = $&vgate", "op", "let drain_now = -i(vdd)",
        'echo "bias current $&drain_now"',
        f"showmod {DEFAULTS_DEVICE.lower()} : {names}",
        "noise v(d) vnin dec 10 1e3 1e9 1",
        f"setplot {defaults_plots()}",
        f"wrdata device.txt onoise_spectrum onoise_{DEFAULTS_DEVICE.lower()} onoise_{DEFAULTS_DEVICE.lower()}_1overf",
        f"echo {spice.DONE}", ".endc"])


def showmod_values(log, names):
    found = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s+(\S+)\s*$", log, re.M)
        if not match:
            raise NoiseError(f"showmod printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise NoiseError(f"showmod printed {name} as {match[1]!r}") from None
    return found


def defaults_check(ctx):
    """Thermal floor, flicker slope below 1 MHz and corner frequency of one
    nmos_lvt (l 40 nm, 10 fins, 71 uA, 5 kOhm load) under the model cards'
    empty noise section, and the BSIM-CMG defaults that then apply."""
    folder, log = spice.run(quiet(ctx), "defaults", defaults_deck())
    bias = echoed(log, "bias")
    device = DEFAULTS_DEVICE.lower()
    table = read_spectrum(folder / "device.txt", ["onoise_spectrum", f"onoise_{device}", f"onoise_{device}_1overf"])
    frequency = table["frequency"]
    own = table[f"onoise_{device}"] ** 2
    flicker = table[f"onoise_{device}_1overf"] ** 2
    thermal = own - flicker
    if not np.all(flicker[frequency < 1e6] > 0):
        raise NoiseError("the device shows no flicker noise below 1 MHz")
    if not np.all(thermal > 0):
        raise NoiseError("the device shows no thermal noise")
    below = (frequency >= 1e3) & (frequency <= 1e6)
    slope = float(np.polyfit(np.log10(frequency[below]), np.log10(own[below]), 1)[0])
    flicker_slope = float(np.polyfit(np.log10(frequency[below]), np.log10(flicker[below]), 1)[0])
    corner = crossover(frequency, flicker, thermal)
    white = table["onoise_spectrum"] ** 2 - flicker
    return {"current": bias[("current",)], "gate": bias[("gate",)],
            "thermal_floor": float(np.median(thermal[frequency >= 1e8])),
            "output_floor": float(np.median(white[frequency >= 1e8])),
            "slope": slope, "flicker_slope": flicker_slope, "corner": corner,
            "corner_with_load": crossover(frequency, flicker, white),
            "parameters": showmod_values(log, DEFAULT_PARAMETERS)}


def crossover(frequency, flicker, white):
    """Frequency where a falling flicker density meets the white one."""
    ratio = np.log(flicker / white)
    if not ratio[0] > 0 > ratio[-1]:
        raise NoiseError("flicker and white noise do not cross between the spectrum's ends")
    return float(np.exp(np.interp(0.0, ratio[::-1], np.log(frequency)[::-1])))


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

@dataclass(kw_only=True)
class Estimate(NoiseSources):
    """The loop model's sources with vtail's own noise density beside them."""
    vtail_noise_1mhz_nv: float   # nV/sqrt(Hz)
    vtail_noise_3mhz_nv: float
    vtail_noise_10mhz_nv: float

    def vtail_noise(self):
        """vtail's noise density by figure name, nV/sqrt(Hz)."""
        return {name: getattr(self, name) for name in VTAIL_AT}


@dataclass
class Report:
    sources: Estimate
    ring: RingRun
    cell: CellNoise
    bias: BiasNoise
    pump: PumpNoise
    injection_stages: list
    outbuf_stages: list
    tail_frequency_gain: float  # Hz/V of vtail
    cpu: float                  # s, every ngspice run and this process


def usage():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def characterise(ctx, band, vctrl, frequency, gain, code=None):
    """Every source of the loop model at one band, vctrl and ring frequency,
    with the figures behind it."""
    if code is None:
        if ctx.corner.name not in PW_CODE:
            raise NoiseError(f"no pw code known for corner {ctx.corner.name}; give one")
        code = PW_CODE[ctx.corner.name]
    if not gain > 0 or not frequency > 0:
        raise NoiseError(f"gain {gain} and frequency {frequency} must be positive")
    begin = usage()
    tag = f"{frequency / 1e9:.4f}"

    def side_runs():
        bias = bias_noise(ctx)
        tail, _ = vtail_gain(ctx, band, vctrl, bias.vtail, frequency)
        return bias, tail, pump_noise(ctx, vctrl), injection_jitter(ctx, code)

    ring, (bias, tail_gain, pump, (injection, injection_stages, _)) = common.parallel(
        lambda job: job(), [lambda: ring_run(ctx, band, vctrl, frequency), side_runs])
    cell, (outbuf, outbuf_stages) = common.parallel(
        lambda job: job(), [lambda: cell_noise(ctx, ring, vctrl, f"cell_{tag}"), lambda: outbuf_jitter(ctx, ring)])

    ring_white, ring_flicker = hajimiri(cell.white_rate, cell.flicker_rate)
    sources = Estimate(
        ring_white=ring_white, ring_flicker=ring_flicker,
        bias_white=tail_gain ** 2 * bias.white, bias_flicker=tail_gain ** 2 * bias.flicker,
        pump_white=pump.white, pump_flicker=pump.flicker,
        injection_jitter=injection, outbuf_jitter=outbuf,
        **{name: value * 1e9 for name, value in bias.density.items()})
    return Report(sources, ring, cell, bias, pump, injection_stages, outbuf_stages, tail_gain, usage() - begin)


def estimate(ctx, band, vctrl, frequency, gain, code=None):
    """NoiseSources of the ring running at frequency (Hz) in band at vctrl
    (V), where its local gain is gain (Hz/V), at ctx's corner, with vtail's
    noise density beside them. Every figure is an estimate."""
    return characterise(ctx, band, vctrl, frequency, gain, code).sources


def linearity(ctx, band, vctrl, frequency):
    """Gamma_rms and Gamma_dc at the kick charge and at twice it."""
    found = []
    for scale in (1, 2):
        run = ring_run(ctx, band, vctrl, frequency, KICK_CHARGE * scale,
                       name=f"linearity_b{band}_{frequency / 1e9:.4f}_x{scale}")
        found.append((run.sensitivity.rms, run.sensitivity.dc, run.cpu))
    return found


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

SEARCH_HALF_WIDTH = 0.03       # V either side of the vctrl tried
SEARCH_TRIES = 4


def operating_point(ctx, target, guess):
    """Band, vctrl and local gain for target, from the ring fixture's
    frequency at two vctrl points either side of the guess. The pair moves
    towards target, and to the next band at the ends of the vctrl range."""
    low, high = common.vctrl_range(ctx.corner.vdd)
    band, centre = guess
    for _ in range(SEARCH_TRIES):
        centre = min(max(centre, low + SEARCH_HALF_WIDTH), high - SEARCH_HALF_WIDTH)
        grid = [centre - SEARCH_HALF_WIDTH, centre + SEARCH_HALF_WIDTH]
        curve = measure_band(ctx, band, grid)
        if curve[0] <= target <= curve[-1]:
            vctrl, gain = measure.tuning_point(grid, curve, target)
            return band, vctrl, gain
        slower = target < curve[0]
        edge = centre <= low + SEARCH_HALF_WIDTH if slower else centre >= high - SEARCH_HALF_WIDTH
        if edge:
            band += 1 if slower else -1
            centre = 0.5 * (low + high)
            if not 0 <= band <= 15:
                break
        else:
            slope = (curve[-1] - curve[0]) / (2 * SEARCH_HALF_WIDTH)
            centre += (target - 0.5 * (curve[0] + curve[-1])) / slope if slope > 0 else (-1 if slower else 1) * 0.1
    raise NoiseError(f"no vctrl in band {band} or its neighbours holds {target / 1e9:.4f} GHz "
                     f"within {SEARCH_TRIES} tries")


def point(text):
    try:
        ghz, band, vctrl, gain = text.split(",")
        return float(ghz) * 1e9, int(band), float(vctrl), float(gain) * 1e9
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not GHZ,BAND,VCTRL,GAIN_GHZ_PER_V") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gumlock.bench.noise")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--at", type=point, action="append", default=[],
                        help="GHZ,BAND,VCTRL,GAIN_GHZ_PER_V; without it a band measurement finds them")
    parser.add_argument("--code", type=int)
    parser.add_argument("--linearity", action="store_true", help="Gamma at the kick charge and twice it")
    parser.add_argument("--defaults", action="store_true", help="the BSIM-CMG defaults check alone")
    args = parser.parse_args(argv)
    ctx = common.context("noise", args.corner, args.temp)

    try:
        if args.defaults:
            found = defaults_check(ctx)
            print(f"nmos_lvt l 40 nm, 10 fins, {found['current'] * 1e6:.1f} uA at vg {found['gate']:.4f} V, "
                  "5 kOhm load")
            print(f"thermal floor {math.sqrt(found['thermal_floor']) * 1e9:.3f} nV/sqrt(Hz) at the drain "
                  f"(device), {math.sqrt(found['output_floor']) * 1e9:.3f} nV/sqrt(Hz) with the load")
            print(f"slope below 1 MHz {found['slope']:.3f} (device total), {found['flicker_slope']:.3f} (flicker)")
            print(f"corner {found['corner'] / 1e6:.3f} MHz (device), {found['corner_with_load'] / 1e6:.3f} MHz "
                  "against the white floor with the load")
            print("parameters " + ", ".join(f"{key} {value:g}" for key, value in found["parameters"].items()))
            return 0

        points = args.at
        begin = usage()
        if not points:
            guesses = GUESS.get(ctx.corner.name)
            if guesses is None:
                raise NoiseError(f"no band guess for corner {ctx.corner.name}; give --at")
            points = [(target, *operating_point(ctx, target, guesses[target])) for target in TARGETS]
            common.note(f"band measurement: {usage() - begin:.1f} s CPU")

        if args.linearity:
            for frequency, band, vctrl, _ in points[:1]:
                for scale, (rms, dc, cpu) in zip((1, 2), linearity(ctx, band, vctrl, frequency)):
                    print(f"kick x{scale}: Gamma_rms {rms:.4f}, Gamma_dc {dc:+.4f}, {cpu:.1f} s CPU")
            return 0

        total = 0.0
        for frequency, band, vctrl, gain in points:
            report = characterise(ctx, band, vctrl, frequency, gain, args.code)
            total += report.cpu
            print_report(ctx, frequency, band, vctrl, gain, report)
        print(f"estimate CPU at {ctx.corner.name}: {total:.1f} s for {len(points)} frequencies")
        return 0
    except (spice.SimulationError, measure.MeasureError, common.BenchError) as error:
        return common.fail(error)


def print_report(ctx, frequency, band, vctrl, gain, report):
    sensitivity = report.ring.sensitivity
    print(f"{ctx.corner.name} {frequency / 1e9:.4f} GHz: band {band}, vctrl {vctrl:.4f} V, "
          f"gain {gain / 1e9:.3f} GHz/V, ring run at {1 / report.ring.period / 1e9:.4f} GHz")
    print(f"  Gamma_rms {sensitivity.rms:.4f}, Gamma_dc {sensitivity.dc:+.4f}, "
          f"q_max {sensitivity.swing_charge * 1e15:.2f} fC, "
          f"kick {100 * sensitivity.charge / sensitivity.swing_charge:.1f} % of q_max, "
          f"phase fit residual {sensitivity.residual * 1e15:.1f} fs")
    bias = report.bias
    print(f"  vtail {bias.vtail:.4f} V, d f / d vtail {report.tail_frequency_gain / 1e9:.3f} GHz/V, noise "
          + ", ".join(f"{value * 1e9:.3f}" for value in bias.density.values()) + " nV/sqrt(Hz) at "
          + ", ".join(f"{frequency / 1e6:g}" for frequency in VTAIL_AT.values()) + " MHz")
    print(f"  vtail bound over the jitter band: white {math.sqrt(bias.white) * 1e9:.3f} nV/sqrt(Hz), "
          f"flicker {math.sqrt(bias.flicker / 1e6) * 1e9:.3f} nV/sqrt(Hz) at 1 MHz")
    for key, value in report.sources.to_dict().items():
        print(f"  {key:<20} = {value:.4g}")
    for what, stages in (("injection", report.injection_stages), ("outbuf", report.outbuf_stages)):
        parts = ", ".join(f"{stage.label} {stage.jitter * 1e15:.1f}" for stage in stages)
        print(f"  {what} stages (fs): {parts}")
    print(f"  ring run {report.ring.cpu:.1f} s, estimate {report.cpu:.1f} s CPU")


if __name__ == "__main__":
    sys.exit(main())
