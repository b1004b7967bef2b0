# ----------------------------------------------------------------------------
# __init__.py    sampled z-domain model of the injection-locked loop
# ----------------------------------------------------------------------------

from .injection import (code_rule, code_rule_at_advance, injection_corner, injection_figures, spur_dbc,
                        static_correction, static_phase)
from .linear import Equilibrium, Linear, equilibrium, frequency_step, linearise, pfd_error, phase_step
from .loop import SOURCES, Loop, Trace, lock_verdict, simulate, vctrl_span
from .monitor import MonitorRun, monitor_run, slope_matched
from .parameters import Correction, Fit, ModelError, NoiseSources, Tuning
from .spectrum import (BUDGET_LINES, against_budget, budget, half_integral_gain_db, integrated_jitter,
                       phase_spectrum, simulated_spectrum, worst)

__all__ = ["BUDGET_LINES", "Correction", "Equilibrium", "Fit", "Linear", "Loop", "ModelError", "MonitorRun",
           "NoiseSources", "SOURCES", "Trace", "Tuning", "against_budget", "budget", "code_rule",
           "code_rule_at_advance", "equilibrium", "frequency_step", "half_integral_gain_db", "injection_corner",
           "injection_figures", "integrated_jitter", "linearise", "lock_verdict", "monitor_run", "pfd_error",
           "phase_spectrum", "phase_step", "simulate", "simulated_spectrum", "slope_matched", "spur_dbc",
           "static_correction", "static_phase", "vctrl_span", "worst"]
