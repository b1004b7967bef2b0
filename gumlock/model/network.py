# ----------------------------------------------------------------------------
# network.py    loop filter discretisation and seeded noise streams
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.linalg import expm
from scipy.signal import lfilter

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FLICKER_RATIO = 10 ** (1 / 3)   # pole spacing of the flicker bank, three a decade
FLICKER_LOW = 1e2               # lowest pole, Hz
BLOCK = 4096                    # samples drawn at a time


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

class Filter:
    """R1 in series with C1, and C2, from vctrl to ground; state [v1, v2].

    The discrete maps over one interval are exact: phi for the state, gamma
    for a constant current into vctrl, and covariance for R1's thermal noise
    voltage in series with R1."""

    def __init__(self, r1, c1, c2, interval, temperature=None):
        self.r1, self.c1, self.c2, self.interval = r1, c1, c2, interval
        self.a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1)],
                           [1 / (r1 * c2), -1 / (r1 * c2)]])
        self.b_current = np.array([0.0, 1 / c2])
        self.b_thermal = np.array([-1 / (r1 * c1), 1 / (r1 * c2)])

        # Current input
        augmented = np.zeros((3, 3))
        augmented[:2, :2] = self.a
        augmented[:2, 2] = self.b_current
        exact = expm(augmented * interval)
        self.phi = exact[:2, :2]
        self.gamma = exact[:2, 2]

        # Thermal noise of R1 (Van Loan)
        self.covariance = np.zeros((2, 2))
        if temperature is not None:
            density = 4 * BOLTZMANN * (temperature + KELVIN) * r1
            block = np.zeros((4, 4))
            block[:2, :2] = -self.a
            block[:2, 2:] = 0.5 * density * np.outer(self.b_thermal, self.b_thermal)
            block[2:, 2:] = self.a.T
            exact = expm(block * interval)
            self.covariance = exact[2:, 2:].T @ exact[:2, 2:]
            self.covariance = 0.5 * (self.covariance + self.covariance.T)

    def thermal_factor(self):
        """A matrix L with L L^T equal to the thermal covariance."""
        value, vector = np.linalg.eigh(self.covariance)
        return vector * np.sqrt(np.clip(value, 0, None))

    def step_response(self, current, time):
        """vctrl for a constant current into vctrl from rest, closed form."""
        time = np.asarray(time, dtype=float)
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        tau = self.r1 * series
        return current * time / total + current * self.c1 / (self.c2 * total) * tau * (1 - np.exp(-time / tau))


# ----------------------------------------------------------------------------
# Noise streams
# ----------------------------------------------------------------------------

class White:
    """Seeded Gaussian samples of a given variance."""

    def __init__(self, rng, variance):
        self.rng = rng
        self.sigma = math.sqrt(variance)
        self.buffer, self.index = [], 0

    def __call__(self):
        if self.index == len(self.buffer):
            self.buffer = (self.sigma * self.rng.standard_normal(BLOCK)).tolist()
            self.index = 0
        self.index += 1
        return self.buffer[self.index - 1]


class Flicker:
    """Samples at interval spacing with one-sided density about level / f.

    A bank of first-order lowpass sections with poles three a decade, each
    carrying level * ln(ratio) of variance, gives 1/f within a fraction of
    a dB between the lowest pole and a tenth of the sampling rate."""

    def __init__(self, rng, level, interval, low=FLICKER_LOW):
        self.rng = rng
        high = 0.1 / interval
        count = max(1, int(math.ceil(math.log(high / low) / math.log(FLICKER_RATIO))))
        poles = low * FLICKER_RATIO ** np.arange(count + 1)
        self.decay = np.exp(-2 * np.pi * poles * interval)
        sigma = math.sqrt(level * math.log(FLICKER_RATIO))
        self.drive = sigma * np.sqrt(1 - self.decay ** 2)
        self.state = sigma * rng.standard_normal(poles.size)
        self.buffer, self.index = [], 0

    def block(self, count):
        total = np.zeros(count)
        for i, decay in enumerate(self.decay):
            drive = self.drive[i] * self.rng.standard_normal(count)
            out, _ = lfilter([1.0], [1.0, -decay], drive, zi=[decay * self.state[i]])
            self.state[i] = out[-1]
            total += out
        return total

    def __call__(self):
        if self.index == len(self.buffer):
            self.buffer = self.block(BLOCK).tolist()
            self.index = 0
        self.index += 1
        return self.buffer[self.index - 1]
