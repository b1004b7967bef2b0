# ----------------------------------------------------------------------------
# parameters.py    fitted loop parameters and noise densities
# ----------------------------------------------------------------------------
"""Every missing or garbled input raises ModelError with the field's name."""

import bisect
import json
import math
from dataclasses import MISSING, dataclass, fields
from pathlib import Path

import numpy as np

SIDES = ("a", "b")
STEERINGS = {"alternate": 1, "same": 0}
RATIOS = (13, 14, 15, 16)
BANDS = range(16)


class ModelError(ValueError):
    """A fit, a noise table or an argument that the model cannot use."""


def _number(value, name, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name}: {value} is not finite")
    if positive and not value > 0:
        raise ModelError(f"{name}: {value} is not positive")
    if nonnegative and value < 0:
        raise ModelError(f"{name}: {value} is negative")
    return value


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name}: {value!r} is not an integer")
    return int(value)


def _numbers(values, name, length=None, least=None, positive=False):
    if isinstance(values, (str, bytes, dict)) or not hasattr(values, "__len__"):
        raise ModelError(f"{name}: {values!r} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ModelError(f"{name}: {len(values)} values, {length} expected")
    if least is not None and len(values) < least:
        raise ModelError(f"{name}: {len(values)} values, at least {least} expected")
    return tuple(_number(value, f"{name}[{i}]", positive=positive) for i, value in enumerate(values))


def _fields(data, cls, name, optional=("comment",)):
    if not isinstance(data, dict):
        raise ModelError(f"{name}: {type(data).__name__} where a table was expected")
    known = {item.name for item in fields(cls)}
    required = {item.name for item in fields(cls)
                if item.default is MISSING and item.default_factory is MISSING}
    missing = sorted(required - set(data))
    if missing:
        raise ModelError(f"{name}: missing field {', '.join(missing)}")
    unknown = sorted(set(data) - known - set(optional))
    if unknown:
        raise ModelError(f"{name}: unknown field {', '.join(unknown)}")
    return {key: value for key, value in data.items() if key in known}


# ----------------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------------

@dataclass
class Tuning:
    """Free-running frequency of one band against vctrl."""
    vctrl: tuple
    frequency: tuple

    def __post_init__(self):
        self.validate()

    def validate(self):
        self.vctrl = _numbers(self.vctrl, "tuning vctrl", least=2)
        self.frequency = _numbers(self.frequency, "tuning frequency", length=len(self.vctrl), positive=True)
        if any(b <= a for a, b in zip(self.vctrl, self.vctrl[1:])):
            raise ModelError(f"tuning vctrl: {self.vctrl} does not increase strictly")
        self._slopes = self._knot_slopes()

    def _knot_slopes(self):
        x, y = self.vctrl, self.frequency
        if len(x) == 2:
            slope = (y[1] - y[0]) / (x[1] - x[0])
            return (slope, slope)
        if len(x) == 3:
            a, b, _ = np.polyfit(x, y, 2)
            return tuple(2 * a * v + b for v in x)

        # Monotone cubic Hermite slopes (Fritsch and Carlson), as PCHIP sets them
        h = np.diff(x)
        delta = np.diff(y) / h
        slopes = np.zeros(len(x))
        for i in range(1, len(x) - 1):
            if delta[i - 1] * delta[i] > 0:
                w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
                slopes[i] = (w1 + w2) / (w1 / delta[i - 1] + w2 / delta[i])
        for end, (i, j) in ((0, (0, 1)), (-1, (-1, -2))):
            d = ((2 * h[i] + h[j]) * delta[i] - h[i] * delta[j]) / (h[i] + h[j])
            if d * delta[i] <= 0:
                d = 0.0
            elif delta[i] * delta[j] <= 0 and abs(d) > 3 * abs(delta[i]):
                d = 3 * delta[i]
            slopes[end] = d
        return tuple(float(value) for value in slopes)

    def _segment(self, v):
        x = self.vctrl
        return min(max(bisect.bisect_right(x, v) - 1, 0), len(x) - 2)

    def _scalar(self, v, derivative):
        x, y, s = self.vctrl, self.frequency, self._slopes
        if v <= x[0] or v >= x[-1]:
            end = 0 if v <= x[0] else -1
            return s[end] if derivative else y[end] + s[end] * (v - x[end])
        if len(x) == 3:
            a = (s[2] - s[0]) / (2 * (x[2] - x[0]))
            if derivative:
                return s[0] + 2 * a * (v - x[0])
            return y[0] + s[0] * (v - x[0]) + a * (v - x[0]) ** 2
        i = self._segment(v)
        h = x[i + 1] - x[i]
        t = (v - x[i]) / h
        if derivative:
            return ((6 * t * t - 6 * t) * y[i] + (3 * t * t - 4 * t + 1) * h * s[i]
                    + (-6 * t * t + 6 * t) * y[i + 1] + (3 * t * t - 2 * t) * h * s[i + 1]) / h
        return ((2 * t ** 3 - 3 * t * t + 1) * y[i] + (t ** 3 - 2 * t * t + t) * h * s[i]
                + (-2 * t ** 3 + 3 * t * t) * y[i + 1] + (t ** 3 - t * t) * h * s[i + 1])

    def __call__(self, v):
        if isinstance(v, float) or np.ndim(v) == 0:
            return self._scalar(float(v), False)
        return np.array([self._scalar(float(item), False) for item in np.ravel(v)]).reshape(np.shape(v))

    def gain(self, v):
        if np.ndim(v) == 0:
            return self._scalar(float(v), True)
        return np.array([self._scalar(float(item), True) for item in np.ravel(v)]).reshape(np.shape(v))

    def inverse(self, frequency, low=None, high=None):
        """vctrl at which the band runs at the frequency, searched over its points widened by their span."""
        span = self.vctrl[-1] - self.vctrl[0]
        low = self.vctrl[0] - span if low is None else low
        high = self.vctrl[-1] + span if high is None else high
        grid = np.linspace(low, high, 401)
        error = self(grid) - frequency
        change = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
        if change.size == 0:
            raise ModelError(f"tuning: {frequency / 1e9:.4f} GHz is not reached between {low:.3f} and {high:.3f} V")
        i = int(change[0])
        a, b = grid[i], grid[i + 1]
        for _ in range(60):
            middle = 0.5 * (a + b)
            if np.sign(self(middle) - frequency) == np.sign(self(a) - frequency):
                a = middle
            else:
                b = middle
        return 0.5 * (a + b)

    def to_dict(self):
        return {"vctrl": list(self.vctrl), "frequency": list(self.frequency)}

    @classmethod
    def from_dict(cls, data, name="tuning"):
        return cls(**_fields(data, cls, name))


# ----------------------------------------------------------------------------
# Correction
# ----------------------------------------------------------------------------

@dataclass
class Correction:
    """Per-pulse advance of the ring phase (cycles) against arrival phase
    (cycles). settled is the null measured from runs that settled either
    side of it, where the fitted curve only bridges the flat part of the
    correction about the null; without it the null is the fitted curve's own."""
    coefficients: tuple
    settled: float = None

    def __post_init__(self):
        self.validate()

    def validate(self):
        self.coefficients = _numbers(self.coefficients, "correction coefficients", length=5)
        if self.settled is not None:
            self.settled = _number(self.settled, "settled null")
            if not 0 <= self.settled < 1:
                raise ModelError(f"settled null {self.settled} outside 0 to 1")
        else:
            self.fitted_null

    def __call__(self, phase):
        c = self.coefficients
        if isinstance(phase, float) or np.ndim(phase) == 0:
            angle = 2 * math.pi * float(phase)
            return (c[0] + c[1] * math.cos(angle) + c[2] * math.sin(angle)
                    + c[3] * math.cos(2 * angle) + c[4] * math.sin(2 * angle))
        angle = 2 * np.pi * np.asarray(phase, dtype=float)
        return c[0] + c[1] * np.cos(angle) + c[2] * np.sin(angle) + c[3] * np.cos(2 * angle) + c[4] * np.sin(2 * angle)

    def varying(self, phase):
        return self(phase) - self.coefficients[0]

    def derivative(self, phase):
        """d advance / d phase, per cycle."""
        c = self.coefficients
        angle = 2 * np.pi * np.asarray(phase, dtype=float)
        value = 2 * np.pi * (-c[1] * np.sin(angle) + c[2] * np.cos(angle)
                             - 2 * c[3] * np.sin(2 * angle) + 2 * c[4] * np.cos(2 * angle))
        return float(value) if np.ndim(phase) == 0 else value

    @property
    def null(self):
        """The settled null where measured, else the fitted curve's."""
        return self.fitted_null if self.settled is None else self.settled

    @property
    def fitted_null(self):
        """Arrival phase where the whole fitted correction, mean included,
        falls through zero with the steepest slope."""
        # A circular grid offset from round phases, so a null at exactly 0 is found once
        grid = (np.arange(721) + 0.37) / 720
        value = self(grid)
        falling = np.flatnonzero((value[:-1] > 0) & (value[1:] <= 0))
        if falling.size == 0:
            raise ModelError(f"correction coefficients: {self.coefficients} have no stable null "
                             f"(the mean lies beyond the swing)")
        i = int(falling[np.argmax(value[falling] - value[falling + 1])])
        a, b = grid[i], grid[i + 1]
        for _ in range(60):
            middle = 0.5 * (a + b)
            if self(middle) > 0:
                a = middle
            else:
                b = middle
        return float(0.5 * (a + b)) % 1.0

    @property
    def slope(self):
        """g'(0), the fall of the advance per cycle of arrival phase at the null."""
        return -self.derivative(self.null)

    @property
    def peak(self):
        """Largest excursion of the varying part, rad."""
        return float(np.max(np.abs(self.varying(np.linspace(0, 1, 721))))) * 2 * math.pi

    def to_dict(self):
        data = {"coefficients": list(self.coefficients)}
        if self.settled is not None:
            data["settled"] = self.settled
        return data

    @classmethod
    def from_dict(cls, data, name="correction"):
        return cls(**_fields(data, cls, name))


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

@dataclass
class Fit:
    """Fitted loop at one corner and one ratio."""
    corner: str
    temperature: float
    ratio_m: int
    steering: str
    band: int
    tunings: dict
    corrections: dict
    i_up: float
    i_dn: float
    leakage: float
    pfd_reset: float
    r1: float
    c1: float
    c2: float
    t_align: float
    divider_latency: float
    vmid: float
    vdd: float
    f_ref: float = 625e6
    sampler_theta: float = None     # ring cycles from the null where the sampler's decisions split
    sampler_offset: float = 0.0     # s, time-referred, added on side a and taken off on side b
    i_bb: float = None              # A, bang-bang pump into the zero node
    bb_latency: int = 1             # instants from a decision to the pump it steers

    def __post_init__(self):
        self.validate()

    @property
    def ratio(self):
        return self.ratio_m / 2

    @property
    def f_o(self):
        return self.ratio * self.f_ref

    def sides(self):
        return SIDES if self.steering == "alternate" else SIDES[:1]

    def validate(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError(f"corner: {self.corner!r} is not a corner name")
        self.temperature = _number(self.temperature, "temperature")
        self.ratio_m = _integer(self.ratio_m, "ratio_m")
        if self.ratio_m not in RATIOS:
            raise ModelError(f"ratio_m: {self.ratio_m} outside 13 to 16")
        if self.steering not in STEERINGS:
            raise ModelError(f"steering: {self.steering!r} is neither 'alternate' nor 'same'")

        # An odd ratio puts successive instants half a ring period apart, so
        # only alternate steering has a steady arrival phase, and the even
        # ratios only same-side steering.
        wanted = "alternate" if self.ratio_m % 2 else "same"
        if self.steering != wanted:
            raise ModelError(f"steering: {self.steering!r} at ratio_m {self.ratio_m}, which needs {wanted!r}")

        if not isinstance(self.tunings, dict) or not self.tunings:
            raise ModelError("tunings: no band curve")
        for band, tuning in self.tunings.items():
            if _integer(band, "tunings band") not in BANDS:
                raise ModelError(f"tunings: band {band} outside 0 to 15")
            if not isinstance(tuning, Tuning):
                raise ModelError(f"tunings[{band}]: {type(tuning).__name__} is not a Tuning")
            tuning.validate()
        self.band = _integer(self.band, "band")
        if self.band not in self.tunings:
            raise ModelError(f"band: {self.band} has no curve in tunings ({sorted(self.tunings)})")

        if not isinstance(self.corrections, dict):
            raise ModelError("corrections: not a table of sides")
        if set(self.corrections) != set(self.sides()):
            raise ModelError(f"corrections: sides {sorted(self.corrections)} where {self.steering} steering "
                             f"needs {list(self.sides())}")
        for side, correction in self.corrections.items():
            if not isinstance(correction, Correction):
                raise ModelError(f"corrections[{side}]: {type(correction).__name__} is not a Correction")
            correction.validate()

        for name in ("i_up", "i_dn", "r1", "c1", "c2", "vdd", "f_ref"):
            setattr(self, name, _number(getattr(self, name), name, positive=True))
        for name in ("pfd_reset", "divider_latency"):
            setattr(self, name, _number(getattr(self, name), name, nonnegative=True))
        for name in ("leakage", "t_align"):
            setattr(self, name, _number(getattr(self, name), name))
        self.vmid = _number(self.vmid, "vmid")
        if not 0 < self.vmid < self.vdd:
            raise ModelError(f"vmid: {self.vmid} V outside 0 to vdd ({self.vdd} V)")

        # Monitor
        if self.sampler_theta is not None:
            self.sampler_theta = _number(self.sampler_theta, "sampler_theta")
            if not -0.5 < self.sampler_theta < 0.5:
                raise ModelError(f"sampler_theta: {self.sampler_theta} cycles outside half a cycle of the null")
        self.sampler_offset = _number(self.sampler_offset, "sampler_offset")
        if self.i_bb is not None:
            self.i_bb = _number(self.i_bb, "i_bb", positive=True)
        self.bb_latency = _integer(self.bb_latency, "bb_latency")
        if not 0 <= self.bb_latency <= 4:
            raise ModelError(f"bb_latency: {self.bb_latency} instants outside 0 to 4")
        return self

    @property
    def monitor(self):
        """True when the fit holds the sampler and the bang-bang pump."""
        return self.sampler_theta is not None and self.i_bb is not None

    def to_dict(self):
        data = {item.name: getattr(self, item.name) for item in fields(self)}
        data["tunings"] = {str(band): tuning.to_dict() for band, tuning in sorted(self.tunings.items())}
        data["corrections"] = {side: correction.to_dict() for side, correction in sorted(self.corrections.items())}
        return data

    @classmethod
    def from_dict(cls, data):
        data = _fields(data, cls, "fit")
        tunings = data["tunings"]
        if not isinstance(tunings, dict):
            raise ModelError("tunings: not a table of bands")
        bands = {}
        for key, value in tunings.items():
            try:
                band = int(key)
            except (TypeError, ValueError):
                raise ModelError(f"tunings: band {key!r} is not an integer") from None
            if str(band) != str(key).strip():
                raise ModelError(f"tunings: band {key!r} is not an integer")
            bands[band] = Tuning.from_dict(value, f"tunings[{key}]")
        corrections = data["corrections"]
        if not isinstance(corrections, dict):
            raise ModelError("corrections: not a table of sides")
        data["tunings"] = bands
        data["corrections"] = {side: Correction.from_dict(value, f"corrections[{side}]")
                               for side, value in corrections.items()}
        return cls(**data)

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=2) + "\n")

    @classmethod
    def from_json(cls, path):
        return cls.from_dict(_read_json(path))


def _read_json(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------

@dataclass
class NoiseSources:
    """One-sided noise densities at one corner and ring frequency, all estimates."""
    ring_white: float           # rad^2 Hz, S_phi = ring_white / f^2
    ring_flicker: float         # rad^2 Hz^2, S_phi = ring_flicker / f^3
    bias_white: float           # Hz^2/Hz of ring frequency
    bias_flicker: float         # Hz^2, S_f = bias_flicker / f
    pump_white: float           # A^2/Hz while a current flows
    pump_flicker: float         # A^2, S_i = pump_flicker / f
    injection_jitter: float     # s rms per injection instant
    outbuf_jitter: float        # s rms per output edge
    reference_10k_dbc: float = -130.0
    reference_floor_dbc: float = -150.0

    def __post_init__(self):
        self.validate()

    def validate(self):
        for item in fields(self):
            if item.name.startswith("reference"):
                setattr(self, item.name, _number(getattr(self, item.name), item.name))
            else:
                setattr(self, item.name, _number(getattr(self, item.name), item.name, nonnegative=True))
        if self.reference_floor_dbc > self.reference_10k_dbc:
            raise ModelError(f"reference_floor_dbc: {self.reference_floor_dbc} above reference_10k_dbc "
                             f"{self.reference_10k_dbc}")
        return self

    def to_dict(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}

    @classmethod
    def from_dict(cls, data):
        return cls(**_fields(data, cls, "noise"))

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=2) + "\n")

    @classmethod
    def from_json(cls, path):
        return cls.from_dict(_read_json(path))
