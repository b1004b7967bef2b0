# ----------------------------------------------------------------------------
# spectrum.py    output phase noise, integrated jitter and budget
# ----------------------------------------------------------------------------
"""Each source drives one or more input sequences at the injection rate.
Sampled over ref2 periods, a sequence w[k] with one-sided density S_w(f)
reaches the output psi (ring cycles) of the lifted loop as

    S_psi(F) = sum over m = 0, 1 of |H(F) v(F + m / (2 T_inj))|^2 S_w(|F + m / (2 T_inj)|)

with H(F) = C (zI - A)^-1 B, z = exp(j 2 pi F 2 T_inj), and v(f) = [1,
exp(j 2 pi f T_inj)] the phase of the odd instant's sample against the even
one's. The second term is the alias from the lifting. Spectra are one-sided,
rad^2/Hz, up to a quarter of f_ref."""

import math

import numpy as np
from scipy.signal import welch

from .linear import linearise, locked_loop
from .loop import SOURCES, check_sources, reference_density
from .parameters import ModelError, NoiseSources, _number

LOW, HIGH = 1e4, 1e8
GRID = 801                  # points of the budget's frequency grid
OWN = [source for source in SOURCES if source != "reference"]

# Jitter budget lines at 5.0 GHz, 10 kHz to 100 MHz (gumlock architecture,
# section 4, Budgets, the jitter table), by the model's sources
BUDGET_LINES = {
    "reference":  0.15e-12,     # reference source, assumed
    "injection":  0.15e-12,     # refbuf and injgen edges
    "ring":       1.2e-12,      # ring, high-passed by injection
    "pump":       0.3e-12,      # tracking loop through vctrl, charge pump and R1
    "bias":       0.3e-12,      # tail bias through vtail
    "outbuf":     0.1e-12,
}


# ----------------------------------------------------------------------------
# Input densities
# ----------------------------------------------------------------------------

def _frequency_noise(white, flicker, interval):
    """Phase gained over one step (cycles) from frequency noise white + flicker / f (Hz^2/Hz)."""
    def density(f):
        return (white + flicker / f * np.sinc(f * interval) ** 2) * interval ** 2
    return density


def _inputs(fit, noise, linear):
    """source -> list of (channel, density of its sequence)."""
    interval = linear.interval
    walk, floor = reference_density(noise)
    cycles = (2 * math.pi) ** 2
    flowing = linear.state.flowing
    return {
        "ring": [("frequency", _frequency_noise(noise.ring_white, noise.ring_flicker, interval))],
        "bias": [("frequency", _frequency_noise(noise.bias_white, noise.bias_flicker, interval))],
        "reference": [("reference", lambda f: walk / cycles * interval ** 2 / (4 * np.sin(np.pi * f * interval) ** 2)
                       + floor / cycles)],
        "injection": [("injection", lambda f: np.full_like(f, 2 * noise.injection_jitter ** 2 * interval))],
        "pump": [("charge", lambda f: noise.pump_white * flowing * interval + noise.pump_flicker / f * flowing ** 2),
                 ("thermal_0", lambda f: np.full_like(f, 2 * interval)),
                 ("thermal_1", lambda f: np.full_like(f, 2 * interval))],
    }


def outbuf_density(fit, noise):
    """White phase noise of independent edge jitter, rad^2/Hz."""
    return 2 * (2 * math.pi * fit.f_o * noise.outbuf_jitter) ** 2 / fit.f_o


def _grid(frequencies, interval):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise ModelError("frequencies: not a list of frequencies")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ModelError("frequencies: NaN, zero or negative value")
    if np.any(frequencies > 0.25 / interval):
        raise ModelError(f"frequencies: beyond a quarter of f_ref ({0.25e-6 / interval:.2f} MHz)")
    return frequencies


# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------

def _spectra(fit, noise, frequencies, half_rate=False, slope_scale=1.0):
    if not isinstance(noise, NoiseSources):
        raise ModelError(f"noise: {type(noise).__name__} is not NoiseSources")
    noise.validate()
    linear = linearise(fit, half_rate=half_rate, slope_scale=slope_scale)
    interval = linear.interval
    f = _grid(frequencies, interval)

    # Row vector C (zI - A)^-1 at every frequency
    z = np.exp(2j * np.pi * f * 2 * interval)
    matrix = z[:, None, None] * np.eye(3) - linear.a
    row = np.linalg.solve(np.transpose(matrix, (0, 2, 1)), np.broadcast_to(linear.c, (f.size, 3))[..., None])[..., 0]

    spectra = {}
    for source, inputs in _inputs(fit, noise, linear).items():
        total = np.zeros(f.size)
        for channel, density in inputs:
            gain = row @ linear.b[channel]
            for alias in (0, 1):
                shifted = f + alias / (2 * interval)
                folded = np.abs(shifted - np.round(shifted * interval) / interval)
                phase = np.column_stack([np.ones(f.size), np.exp(2j * np.pi * shifted * interval)])
                total += np.abs(np.sum(gain * phase, axis=1)) ** 2 * density(folded)
        spectra[source] = total * (2 * math.pi) ** 2
    spectra["outbuf"] = np.full(f.size, outbuf_density(fit, noise))
    return spectra


def phase_spectrum(fit, noise, frequencies, slope_scale=1.0):
    """source -> one-sided phase noise of clk_out, rad^2/Hz, closed form."""
    return _spectra(fit, noise, frequencies, slope_scale=slope_scale)


# ----------------------------------------------------------------------------
# Time domain
# ----------------------------------------------------------------------------

def simulated_spectrum(fit, noise, instants, seed=1, sources=None, settle=2000):
    """Welch spectra of the event-form loop with one source on at a time.

    Returns (frequencies, source -> rad^2/Hz). The output phase is sampled at
    the even instants, after settle instants from equilibrium."""
    if not isinstance(noise, NoiseSources):
        raise ModelError(f"noise: {type(noise).__name__} is not NoiseSources")
    instants, settle = int(instants), int(settle)
    if instants < 2048 or settle < 0:
        raise ModelError(f"instants: {instants} is too short for a spectrum (2048 at least)")
    interval = 1 / fit.f_ref
    rate = 0.5 / interval
    length = min(2048, instants // 16)
    frequencies, spectra = None, {}
    for source in sorted(check_sources(sources)):
        loop = locked_loop(fit, noise=noise, seed=seed, sources=[source])
        for _ in range(settle):
            loop.step()
        phase = np.empty(instants // 2)
        for i in range(phase.size):
            phase[i] = loop.output_phase()
            loop.step()
            loop.step()
        if source == "outbuf":
            rng = np.random.default_rng(seed)
            sigma = math.sqrt(outbuf_density(fit, noise) * rate / 2) / (2 * math.pi)
            phase = phase + sigma * rng.standard_normal(phase.size)
        frequencies, density = welch(phase, fs=rate, nperseg=length, detrend="linear")
        spectra[source] = density[1:] * (2 * math.pi) ** 2
    return frequencies[1:], spectra


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def integrated_jitter(frequencies, s_phi, f_carrier, low=LOW, high=HIGH):
    """rms jitter (s) of S_phi (rad^2/Hz) integrated from low to high.

    Between points S_phi is taken as a power law (straight in log-log), which
    integrates exactly; a segment with a zero end is taken as linear."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ModelError("integrated_jitter: frequencies and S_phi differ in shape or hold under two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ModelError("integrated_jitter: NaN or infinite value")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("integrated_jitter: frequencies not positive and increasing")
    if np.any(s < 0):
        raise ModelError("integrated_jitter: negative phase noise")
    if not (0 < low < high and f[0] <= low * (1 + 1e-9) and f[-1] >= high * (1 - 1e-9)):
        raise ModelError(f"integrated_jitter: points span {f[0]:.4g} to {f[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")
    if not (math.isfinite(f_carrier) and f_carrier > 0):
        raise ModelError(f"integrated_jitter: carrier {f_carrier} is not a positive frequency")

    # Band edges as points of the curve
    inside = (f > low) & (f < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(f), np.log(np.maximum(s, 1e-300))))
    edges[np.interp([low, high], f, s) == 0] = 0.0
    f = np.concatenate(([low], f[inside], [high]))
    s = np.concatenate(([edges[0]], s[inside], [edges[1]]))

    a, b, sa, sb = f[:-1], f[1:], s[:-1], s[1:]
    area = 0.5 * (sa + sb) * (b - a)
    powered = (sa > 0) & (sb > 0)
    exponent = np.zeros_like(a)
    exponent[powered] = np.log(sb[powered] / sa[powered]) / np.log(b[powered] / a[powered])
    ratio = b / a
    general = powered & (np.abs(exponent + 1) > 1e-9)
    area[general] = (sa[general] * a[general] / (exponent[general] + 1)
                     * (ratio[general] ** (exponent[general] + 1) - 1))
    flat = powered & ~general
    area[flat] = sa[flat] * a[flat] * np.log(ratio[flat])
    return math.sqrt(float(np.sum(area))) / (2 * math.pi * f_carrier)


def budget(fit, noise, points=GRID, slope_scale=1.0):
    """source -> integrated jitter (s), 10 kHz to 100 MHz, with 'total' and 'own' (without the reference).
    slope_scale takes the correction's slope down, as linearise does."""
    frequencies = np.logspace(math.log10(LOW), math.log10(HIGH), int(points))
    spectra = phase_spectrum(fit, noise, frequencies, slope_scale=slope_scale)
    result = {source: integrated_jitter(frequencies, spectra[source], fit.f_o) for source in SOURCES}
    result["total"] = math.sqrt(sum(result[source] ** 2 for source in SOURCES))
    result["own"] = math.sqrt(sum(result[source] ** 2 for source in OWN))
    return result


def against_budget(result):
    """source -> (integrated jitter, budget line), s, for every source of a 5.0 GHz budget."""
    if not isinstance(result, dict):
        raise ModelError(f"budget: {type(result).__name__} is not a table of sources")
    lines = {}
    for source, line in BUDGET_LINES.items():
        if source not in result:
            raise ModelError(f"budget: no figure for {source}")
        lines[source] = (_number(result[source], f"budget {source}", nonnegative=True), line)
    return lines


def worst(results, key="total"):
    """(name, figure) of the largest figure among named budgets."""
    if not results:
        raise ModelError("worst: no budget given")
    for name, result in results.items():
        if key not in result or not math.isfinite(result[key]):
            raise ModelError(f"worst: budget {name} has no finite {key}")
    name = max(results, key=lambda item: results[item][key])
    return name, results[name][key]


def half_integral_gain_db(fit_75, noise, points=GRID, sources=None):
    """Integrated phase noise with 312.5 MHz injection at ratio 15 (side a, one pulse a ref2
    period) over that with 625 MHz injection at ratio 7.5, dB, of every source or those named."""
    sources = sorted(check_sources(sources))
    if fit_75.ratio_m != 15:
        raise ModelError(f"half_integral_gain_db: ratio_m {fit_75.ratio_m}, the comparison is at 15")
    frequencies = np.logspace(math.log10(LOW), math.log10(HIGH), int(points))
    power = []
    for half_rate in (True, False):
        spectra = _spectra(fit_75, noise, frequencies, half_rate=half_rate)
        total = sum(spectra[source] for source in sources)
        power.append((integrated_jitter(frequencies, total, fit_75.f_o) * 2 * math.pi * fit_75.f_o) ** 2)
    return 10 * math.log10(power[0] / power[1])
