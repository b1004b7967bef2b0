# ----------------------------------------------------------------------------
# injection.py    injection corner, static correction and code rule
# ----------------------------------------------------------------------------

import math

from .linear import pfd_error
from .parameters import Correction, ModelError, _integer, _number

F_REF = 625e6
SPUR_LIMIT_DBC = -40.0
CODES = range(8)


# ----------------------------------------------------------------------------
# Injection corner
# ----------------------------------------------------------------------------

def injection_corner(slope, f_ref=F_REF):
    """Corner of the injection's high-pass on the ring's phase, Hz, from g'(0) a pulse."""
    slope = _number(slope, "slope")
    if not 0 < slope < 1:
        raise ModelError(f"slope: g'(0) of {slope:.4g} a pulse is outside 0 to 1")
    return -math.log(1 - slope) * _number(f_ref, "f_ref", positive=True) / (2 * math.pi)


# ----------------------------------------------------------------------------
# Static correction and spur
# ----------------------------------------------------------------------------

def static_phase(correction, t_align, f_o, error=0.0):
    """Arrival phase (cycles) at which the tracking loop holds the ring.

    The loop drives the PFD error to its static value error (pfd_error), so
    the ring sits (error - t_align) f_o from the null, as in the equilibrium."""
    if not isinstance(correction, Correction):
        raise ModelError(f"correction: {type(correction).__name__} is not a Correction")
    t_align = _number(t_align, "t_align")
    f_o = _number(f_o, "f_o", positive=True)
    error = _number(error, "error")
    return correction.null + (error - t_align) * f_o


def static_correction(correction, t_align, f_o, error=0.0):
    """Whole correction, mean included, at the arrival phase of lock, rad."""
    return 2 * math.pi * correction(static_phase(correction, t_align, f_o, error))


def _dbc(cycles):
    if cycles == 0:
        return -math.inf
    return 20 * math.log10(abs(cycles))


def spur_dbc(correction_rad):
    """Static f_ref spur estimate of a steady per-pulse correction, dBc."""
    return _dbc(_number(correction_rad, "static correction") / (2 * math.pi))


def injection_figures(fit):
    """g'(0), injection corner (Hz), static correction (rad) and spur
    estimate (dBc) of a fit, the worst of its sides."""
    fit.validate()
    error = pfd_error(fit.i_up, fit.i_dn, fit.pfd_reset, fit.leakage, fit.f_ref)
    corrections = [fit.corrections[side] for side in fit.sides()]
    slope = min(correction.slope for correction in corrections)
    static = max((static_correction(correction, fit.t_align, fit.f_o, error) for correction in corrections),
                 key=abs)
    return {"slope": slope, "corner_hz": injection_corner(slope, fit.f_ref), "static_rad": static,
            "spur_dbc": spur_dbc(static)}


# ----------------------------------------------------------------------------
# Code rule
# ----------------------------------------------------------------------------

def _largest_code(codes, limit_dbc, spur_of, where=""):
    """The largest code whose spur estimate, spur_of(code, entry) in dBc, is
    limit_dbc or lower."""
    if not isinstance(codes, dict) or not codes:
        raise ModelError("codes: no measured code")
    limit_dbc = _number(limit_dbc, "limit_dbc")
    allowed, spurs = [], {}
    for code, entry in codes.items():
        code = _integer(code, "code")
        if code not in CODES:
            raise ModelError(f"code: {code} outside 0 to 7")
        spurs[code] = spur_of(code, entry)
        if spurs[code] <= limit_dbc:
            allowed.append(code)
    if not allowed:
        found = ", ".join(f"code {code} {spur:.1f} dBc" for code, spur in sorted(spurs.items()))
        raise ModelError(f"codes: none within {limit_dbc:g} dBc{where} ({found})")
    return max(allowed)


def code_rule(codes, f_o, error=0.0, limit_dbc=SPUR_LIMIT_DBC):
    """The largest pw code whose static spur estimate is limit_dbc or lower.

    codes maps each measured code to its correction (a Correction or its
    five coefficients) and its t_align (s). error is the PFD's static error
    (pfd_error) and f_o the ring's frequency."""
    def spur_of(code, entry):
        if isinstance(entry, (str, bytes)) or not hasattr(entry, "__len__") or len(entry) != 2:
            raise ModelError(f"codes[{code}]: {entry!r} is not a correction and a t_align")
        correction, t_align = entry
        if not isinstance(correction, Correction):
            correction = Correction(correction)
        return _dbc(correction(static_phase(correction, t_align, f_o, error)))

    return _largest_code(codes, limit_dbc, spur_of)


def code_rule_at_advance(codes, limit_dbc=SPUR_LIMIT_DBC):
    """The largest pw code whose static correction at the monitor's advance
    keeps the spur estimate at limit_dbc or lower.

    codes maps each measured code to its static correction at the advance,
    cycles a pulse from held runs there, or to one such correction a ratio,
    of which the largest counts."""
    def spur_of(code, entry):
        values = entry if isinstance(entry, (list, tuple)) else [entry]
        if not values:
            raise ModelError(f"codes[{code}]: no correction")
        return _dbc(max(abs(_number(value, f"codes[{code}] correction")) for value in values))

    return _largest_code(codes, limit_dbc, spur_of, " at the advance")
