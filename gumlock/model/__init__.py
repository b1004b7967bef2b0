# ----------------------------------------------------------------------------
# __init__.py    sampled z-domain model of the injection-locked loop
# ----------------------------------------------------------------------------

from .linear import Equilibrium, Linear, equilibrium, frequency_step, linearise, phase_step
from .loop import SOURCES, Loop, Trace, lock_verdict, simulate, vctrl_span
from .parameters import Correction, Fit, ModelError, NoiseSources, Tuning
from .spectrum import (budget, half_integral_gain_db, integrated_jitter, phase_spectrum,
                       simulated_spectrum, worst)

__all__ = ["Correction", "Equilibrium", "Fit", "Linear", "Loop", "ModelError", "NoiseSources", "SOURCES",
           "Trace", "Tuning", "budget", "equilibrium", "frequency_step", "half_integral_gain_db",
           "integrated_jitter", "linearise", "lock_verdict", "phase_spectrum", "phase_step", "simulate",
           "simulated_spectrum", "vctrl_span", "worst"]
