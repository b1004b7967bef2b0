# ----------------------------------------------------------------------------
# loop.py    the loop stepped once per injection instant
# ----------------------------------------------------------------------------
"""theta is the ring's phase error at the injection instant in ring cycles,
against r times the reference phase and zero at the injection null. The PFD
works on edge times, so it also acts as a frequency detector far from lock."""

import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from .network import Filter, Flicker, White
from .parameters import ModelError, NoiseSources

SOURCES = ("reference", "injection", "ring", "bias", "pump", "outbuf")
FDIV, REF2 = 0, 1


def reference_density(noise):
    """Assumed reference phase noise: random-walk part (rad^2 Hz) and floor (rad^2/Hz)."""
    walk = 2 * 10 ** (noise.reference_10k_dbc / 10) * 1e4 ** 2
    floor = 2 * 10 ** (noise.reference_floor_dbc / 10)
    return walk, floor


def check_sources(sources):
    if sources is None:
        return set(SOURCES)
    if isinstance(sources, str):
        sources = [sources]
    unknown = sorted(set(sources) - set(SOURCES))
    if unknown:
        raise ModelError(f"sources: unknown source {', '.join(unknown)} (known: {', '.join(SOURCES)})")
    return set(sources)


# ----------------------------------------------------------------------------
# Noise of one loop
# ----------------------------------------------------------------------------

def _zero():
    return 0.0


class Noise:
    """Seeded per-instant noise of the enabled sources."""

    def __init__(self, fit, noise, seed, sources, filter_):
        if not isinstance(noise, NoiseSources):
            raise ModelError(f"noise: {type(noise).__name__} is not NoiseSources")
        noise.validate()
        rng = np.random.default_rng(seed)
        interval = 1 / fit.f_ref
        self.sources = sources
        zero = _zero

        # Ring and bias, as phase gained over one step (cycles)
        self.ring_white = White(rng, noise.ring_white * interval / 2) if "ring" in sources else zero
        self.ring_flicker = Flicker(rng, noise.ring_flicker, interval) if "ring" in sources else zero
        self.bias_white = White(rng, noise.bias_white * interval / 2) if "bias" in sources else zero
        self.bias_flicker = Flicker(rng, noise.bias_flicker, interval) if "bias" in sources else zero

        # Reference phase (reference cycles) and injection instants (s)
        walk, floor = reference_density(noise)
        on = "reference" in sources
        self.reference_walk = White(rng, walk / (2 * math.pi) ** 2 * interval / 2) if on else zero
        self.reference_floor = White(rng, floor / (2 * math.pi) ** 2 / (2 * interval)) if on else zero
        self.injection = White(rng, noise.injection_jitter ** 2) if "injection" in sources else zero

        # Pump current while it flows, and R1
        on = "pump" in sources
        self.pump_white = noise.pump_white / 2 if on else 0.0
        self.pump_unit = White(rng, 1.0) if on else zero
        self.pump_flicker = Flicker(rng, noise.pump_flicker, interval) if on else zero
        self.thermal = filter_.thermal_factor() if on else None
        self.thermal_unit = (White(rng, 1.0), White(rng, 1.0)) if on else None
        self.interval = interval

    def frequency_phase(self):
        t = self.interval
        return self.ring_white() + self.ring_flicker() * t + self.bias_white() + self.bias_flicker() * t

    def pump_charge(self, flowing):
        return math.sqrt(self.pump_white * flowing) * self.pump_unit() + self.pump_flicker() * flowing

    def filter_voltage(self):
        if self.thermal is None:
            return 0.0, 0.0
        a, b = self.thermal_unit[0](), self.thermal_unit[1]()
        return (self.thermal[0, 0] * a + self.thermal[0, 1] * b,
                self.thermal[1, 0] * a + self.thermal[1, 1] * b)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

class Loop:
    """The loop in event form, stepped once per injection instant."""

    def __init__(self, fit, theta=0.0, vctrl=None, noise=None, seed=1, sources=None):
        fit.validate()
        self.fit = fit
        self._interval = 1 / fit.f_ref
        self._ratio = fit.ratio
        self._f_o = fit.f_o
        self._modulus = fit.ratio_m
        self._sides = [(fit.corrections[side], fit.corrections[side].null) for side in fit.sides()]
        self._filter = Filter(fit.r1, fit.c1, fit.c2, self._interval, fit.temperature)
        self._phi = self._filter.phi.tolist()
        self._gamma = (self._filter.gamma * fit.leakage).tolist()

        vctrl = fit.vmid if vctrl is None else vctrl
        self._theta = _finite(theta, "theta")
        self._v1 = self._v2 = _finite(vctrl, "vctrl")
        self._k = 0
        self._reference = 0.0
        self._reference_walk = 0.0

        self._band = None
        self.band = fit.band
        self._preset = False
        self.cp_en = True
        self.inj_en = True
        self.bb_en = False
        self.frequency_offset = 0.0

        # Sampler decisions on their way to the bang-bang pump
        self.early_a = self.early_b = False
        self._decisions = []
        self._steering = None

        self._noise = None
        if noise is not None:
            self._noise = Noise(fit, noise, seed, check_sources(sources), self._filter)
            self._reference = self._noise.reference_floor()

        # PFD, in ring time (edge times less the divider latency)
        self._events = []
        self._next_ref2 = 0
        self._pfd_clock = -0.5 * self._interval
        self._up = self._down = False
        self._reset_at = None
        self._edges = []
        phase = self._theta
        nearest = round(phase / self._modulus)
        if phase >= nearest * self._modulus:
            frequency = self._tuning(self._v2) + self.frequency_offset
            self._push_fdiv((nearest * self._modulus - phase) / frequency)
            nearest += 1
        self._next_multiple = nearest

    # ------------------------------------------------------------------
    # Controls and state
    # ------------------------------------------------------------------

    @property
    def band(self):
        return self._band

    @band.setter
    def band(self, value):
        if value not in self.fit.tunings:
            raise ModelError(f"band: {value} has no curve in tunings ({sorted(self.fit.tunings)})")
        self._band = value
        self._tuning = self.fit.tunings[value]

    @property
    def preset(self):
        return self._preset

    @preset.setter
    def preset(self, value):
        self._preset = bool(value)
        if self._preset:
            self._v1 = self._v2 = self.fit.vmid

    @property
    def time(self):
        return self._k * self._interval

    @property
    def theta(self):
        return self._theta

    @property
    def vctrl(self):
        return self._v2

    @property
    def instant(self):
        return self._k

    def output_phase(self):
        """Ring phase against the nominal reference, ring cycles: theta plus r times the reference's own phase."""
        return self._theta + self._ratio * self._reference

    def delay_reference(self, seconds):
        """The reference delayed by seconds from the next instant on: the
        ring's phase error against it grows by r f_ref seconds, and the PFD
        sees ref2 that much later against fdiv, as the reference noise moves it."""
        seconds = _finite(seconds, "delay")
        self._theta += self._ratio * self.fit.f_ref * seconds

    def ref2_edge(self, j):
        return 2 * j * self._interval + self.fit.divider_latency + self.fit.t_align

    # ------------------------------------------------------------------
    # Step
    # ------------------------------------------------------------------

    def _push_fdiv(self, time):
        heapq.heappush(self._events, (time, FDIV))
        real = time + self.fit.divider_latency
        if real >= 0:
            self._edges.append(real)

    def step(self):
        fit, interval, k = self.fit, self._interval, self._k
        start = k * interval
        noise = self._noise

        # Ring over the step, at the frequency of vctrl at its start
        frequency = self._tuning(self._v2) + self.frequency_offset
        drift = noise.frequency_phase() if noise else 0.0
        advance = 0.0
        if self.inj_en:
            correction, null = self._sides[k % len(self._sides)]
            jitter = noise.injection() if noise else 0.0
            advance = correction(null + self._theta + self._f_o * jitter)
            if fit.sampler_theta is not None:
                self._sample(k, self._f_o * jitter)
        g = -advance

        reference_step = 0.0
        if noise:
            self._reference_walk += noise.reference_walk()
            reference = self._reference_walk + noise.reference_floor()
            reference_step = reference - self._reference
            self._reference = reference

        # theta[k+1] = theta[k] + (f_free(vctrl[k]) - r f_ref) T_inj - g_side(k)(theta[k]) + n_ring[k] - r n_ref[k]
        theta = self._theta
        following = (theta + (frequency - self._ratio * fit.f_ref) * interval - g
                     + drift - self._ratio * reference_step)

        # fdiv where Phi, linear between instants and jumping by the advance, crosses a multiple of M
        base = k * self._ratio
        after_jump = base + theta + advance
        end = base + self._ratio + following
        rate = (end - after_jump) / interval
        while self._next_multiple * self._modulus <= end:
            target = self._next_multiple * self._modulus
            if target <= after_jump or rate <= 0:
                self._push_fdiv(start)
            else:
                self._push_fdiv(start + (target - after_jump) / rate)
            self._next_multiple += 1

        # PFD over the window of one T_inj centred on this instant, in ring time (less the divider latency)
        close = start + 0.5 * interval
        while 2 * self._next_ref2 * interval + fit.t_align < close:
            heapq.heappush(self._events, (2 * self._next_ref2 * interval + fit.t_align, REF2))
            self._next_ref2 += 1
        up, down = self._pfd(close)

        charge = 0.0
        if self.cp_en:
            charge = fit.i_up * up - fit.i_dn * down
            if noise:
                charge += noise.pump_charge(up + down)

        # The window's charge lands on C2 at the instant, after the step's frequency was taken
        v1, v2 = self._v1, self._v2 + charge / fit.c2
        if self.bb_en:
            if not fit.monitor:
                raise ModelError("bb_en: the fit holds no sampler threshold or bang-bang current")
            if self._steering is not None:
                v1 += (fit.i_bb if self._steering else -fit.i_bb) * interval / fit.c1
        phi, gamma = self._phi, self._gamma
        n1, n2 = noise.filter_voltage() if noise else (0.0, 0.0)
        self._v1 = phi[0][0] * v1 + phi[0][1] * v2 + gamma[0] + n1
        self._v2 = phi[1][0] * v1 + phi[1][1] * v2 + gamma[1] + n2
        if self._preset:
            self._v1 = self._v2 = fit.vmid
        else:
            self._v1 = min(max(self._v1, 0.0), fit.vdd)
            self._v2 = min(max(self._v2, 0.0), fit.vdd)

        self._theta = following
        self._k = k + 1

    def _sample(self, k, jitter=0.0):
        """The sampler's decision at instant k: early when the pulse lands ahead
        of the threshold. The sampler's clock follows the switches, so the
        pulse's timing jitter (cycles) moves its decision as it moves the
        pulse. Side b reads the tap swapped, so the offset changes sign. The
        sampler sees the phase within one ring cycle, whatever whole cycles
        theta has slipped. The pump follows the decision bb_latency instants
        later."""
        fit = self.fit
        sign = -1.0 if len(self._sides) == 2 and k % 2 else 1.0
        distance = self._theta + jitter + sign * fit.sampler_offset * self._f_o - fit.sampler_theta
        early = distance - round(distance) < 0
        if k % 2:
            self.early_b = early
        else:
            self.early_a = early
        self._decisions.append(early)
        if len(self._decisions) > fit.bb_latency:
            self._steering = self._decisions.pop(0)

    def _pfd(self, close):
        """Tri-state PFD up to time close: seconds of up and down current."""
        up = down = 0.0
        events = self._events
        while True:
            upcoming = events[0][0] if events else math.inf
            if self._reset_at is not None and self._reset_at <= upcoming:
                upcoming, resetting = self._reset_at, True
            else:
                resetting = False
            if upcoming >= close:
                break
            moment = max(upcoming, self._pfd_clock)
            if self._up:
                up += moment - self._pfd_clock
            if self._down:
                down += moment - self._pfd_clock
            self._pfd_clock = moment
            if resetting:
                self._up = self._down = False
                self._reset_at = None
                continue
            _, kind = heapq.heappop(events)
            if self._reset_at is None:
                if kind == FDIV:
                    self._down = True
                else:
                    self._up = True
                if self._up and self._down:
                    self._reset_at = moment + self.fit.pfd_reset
        if self._up:
            up += close - self._pfd_clock
        if self._down:
            down += close - self._pfd_clock
        self._pfd_clock = close
        return up, down

    def advance_to(self, time):
        """Steps until the given time; fdiv rising edges up to it that were not returned before."""
        time = _finite(time, "time")
        while self.time < time - 1e-6 * self._interval:
            self.step()
        edges = [edge for edge in self._edges if edge <= time]
        self._edges = [edge for edge in self._edges if edge > time]
        return edges


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name}: {value} is not finite")
    return value


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Trace:
    time: np.ndarray            # s, per instant
    theta: np.ndarray           # ring cycles
    vctrl: np.ndarray           # V
    counts: np.ndarray          # fdiv edges per ref2 period, between falling ref2 edges
    fdiv: np.ndarray = field(default_factory=lambda: np.zeros(0))


def run(loop, instants):
    """Steps a loop, recording every instant and every fdiv edge."""
    instants = int(instants)
    if instants < 1:
        raise ModelError(f"instants: {instants} is not a positive count")
    time, theta, vctrl, edges = [loop.time], [loop.theta], [loop.vctrl], []
    for _ in range(instants):
        loop.step()
        time.append(loop.time)
        theta.append(loop.theta)
        vctrl.append(loop.vctrl)
    edges = np.array(loop.advance_to(loop.time))
    return Trace(np.array(time), np.array(theta), np.array(vctrl), counts(loop, edges, loop.time), edges)


def counts(loop, edges, stop):
    """fdiv edges in each complete ref2 period, windows opening on ref2 falling edges."""
    half = loop._interval
    windows = []
    j = 0
    while loop.ref2_edge(j + 1) + half <= stop:
        opening, closing = loop.ref2_edge(j) + half, loop.ref2_edge(j + 1) + half
        if opening >= 0:
            windows.append(int(np.count_nonzero((edges >= opening) & (edges < closing))))
        j += 1
    return np.array(windows, dtype=int)


def simulate(fit, instants, theta0=0.0, vctrl0=None, noise=None, seed=1, sources=None):
    """A run with the preset off and the pump and injection on."""
    loop = Loop(fit, theta=theta0, vctrl=vctrl0, noise=noise, seed=seed, sources=sources)
    return run(loop, instants)


# ----------------------------------------------------------------------------
# Lock verdict
# ----------------------------------------------------------------------------

def vctrl_span(fit, vctrl):
    """vctrl excursion that keeps the ring inside half its lock range."""
    peak = min(fit.corrections[side].peak for side in fit.sides()) / (2 * math.pi)
    gain = fit.tunings[fit.band].gain(vctrl)
    if not gain > 0:
        raise ModelError(f"tunings[{fit.band}]: gain {gain:.4g} Hz/V at {vctrl:.4f} V is not positive")
    return 0.5 * peak * fit.f_ref / gain


def lock_verdict(fit, trace, window=40):
    """Lock over the last window instants; returns (locked, reasons)."""
    window = int(window)
    if window < 4:
        raise ModelError(f"window: {window} instants is too short")
    series = [np.asarray(getattr(trace, name), dtype=float) for name in ("time", "theta", "vctrl")]
    if any(item.ndim != 1 or item.size != series[0].size for item in series):
        raise ModelError("trace: time, theta and vctrl differ in length")
    if series[0].size < window + 1:
        raise ModelError(f"trace: {series[0].size} instants, at least {window + 1} needed")
    if not all(np.all(np.isfinite(item)) for item in series):
        raise ModelError("trace: NaN or infinite sample")
    periods = window // 2
    edge_counts = np.asarray(trace.counts)
    if edge_counts.size < periods:
        raise ModelError(f"trace: {edge_counts.size} ref2 periods counted, at least {periods} needed")

    theta = series[1][-window - 1:]
    vctrl = series[2][-window - 1:]
    last = edge_counts[-periods:]
    reasons = []

    wrong = int(np.count_nonzero(last != 1))
    if wrong:
        reasons.append(f"{wrong} of {periods} ref2 periods do not hold one fdiv edge "
                       f"(counts {sorted(set(last.tolist()))})")
    drift = float(theta.max() - theta.min())
    if not drift < 0.01:
        reasons.append(f"theta moves by {drift:.4f} cycles, limit 0.01")
    span = vctrl_span(fit, float(vctrl[-1]))
    excursion = float(vctrl.max() - vctrl.min())
    if not excursion <= span:
        reasons.append(f"vctrl moves by {excursion * 1e3:.3f} mV, limit {span * 1e3:.3f} mV")
    limit = 1 / (8 * fit.f_o)
    if abs(fit.t_align) > limit:
        reasons.append(f"t_align {fit.t_align * 1e12:.1f} ps beyond T_o/8 ({limit * 1e12:.1f} ps), "
                       f"so the alignment is outside its budget (DR-14)")
    return not reasons, reasons
