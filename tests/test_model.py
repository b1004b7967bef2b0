# ----------------------------------------------------------------------------
# test_model.py    known-answer tests for the z-domain loop model
# ----------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from gumlock import model
from gumlock.model import Correction, Fit, Loop, ModelError, NoiseSources, Tuning
from gumlock.model.loop import run
from gumlock.model.spectrum import worst

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fit():
    return Fit.from_json(CASES / "model_fit_tt.json")


@pytest.fixture
def noise():
    return NoiseSources.from_json(CASES / "model_noise_tt.json")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_tuning_quadratic_through_three_points_and_linear_beyond():
    tuning = Tuning((0.2, 0.3, 0.4), (4.0e9, 4.5e9, 4.8e9))
    # f = 4.5e9 + 4e9 (v - 0.3) - 1e10 (v - 0.3)^2
    assert tuning(0.25) == pytest.approx(4.5e9 - 0.2e9 - 0.025e9, rel=1e-12)
    assert tuning.gain(0.25) == pytest.approx(4e9 + 1e9, rel=1e-12)
    assert tuning.gain(0.4) == pytest.approx(2e9, rel=1e-12)
    assert tuning(0.5) == pytest.approx(4.8e9 + 0.2e9, rel=1e-12)
    assert tuning.gain(0.1) == pytest.approx(6e9, rel=1e-12)
    assert tuning(0.1) == pytest.approx(4.0e9 - 0.6e9, rel=1e-12)


def test_tuning_piecewise_keeps_a_straight_curve_straight():
    volts = (0.15, 0.25, 0.35, 0.45, 0.55)
    tuning = Tuning(volts, tuple(4.6e9 + 7.6e9 * (v - 0.35) for v in volts))
    for v in (0.1, 0.2, 0.33, 0.5, 0.7):
        assert tuning(v) == pytest.approx(4.6e9 + 7.6e9 * (v - 0.35), rel=1e-12)
        assert tuning.gain(v) == pytest.approx(7.6e9, rel=1e-9)
    assert tuning.inverse(4.6875e9) == pytest.approx(0.35 + 0.0875 / 7.6, abs=1e-9)


def test_tuning_piecewise_matches_pchip():
    from scipy.interpolate import PchipInterpolator
    volts = (0.15, 0.22, 0.35, 0.41, 0.55)
    hertz = (3.0e9, 3.9e9, 4.6e9, 4.65e9, 5.9e9)
    reference = PchipInterpolator(volts, hertz)
    grid = np.linspace(0.15, 0.55, 57)
    tuning = Tuning(volts, hertz)
    assert np.allclose(tuning(grid), reference(grid), rtol=1e-12)
    assert np.allclose(tuning.gain(grid), reference.derivative()(grid), rtol=1e-9)


def test_correction_agrees_with_the_injection_bench_curve():
    from gumlock.bench.injection import Curve, stable_null
    for coefficients in [(-0.002, 0.0003, -0.0116, 0.0, 0.0005), (0.001, 0.01, 0.004, -0.002, 0.001)]:
        curve = Curve(0, 1, None, None, None, 0, 0, 0, coefficients=np.array(coefficients))
        correction = Correction(coefficients)
        # the bench's zero finder on the whole correction, mean included
        assert correction.null == pytest.approx(stable_null(curve.at, 721), abs=1e-5)
        assert correction.peak == pytest.approx(curve.peak, rel=1e-9)
        assert correction(0.3) == pytest.approx(float(curve.at(0.3)), rel=1e-12)


def test_correction_null_slope_and_peak():
    sine = Correction((0.0, 0.0, -0.01, 0.0, 0.0))
    assert sine.null == pytest.approx(0.0, abs=1e-9)
    assert sine.slope == pytest.approx(2 * math.pi * 0.01, rel=1e-9)
    assert sine.peak == pytest.approx(2 * math.pi * 0.01, rel=1e-6)

    # A cosine with a mean falls through zero where 0.02 cos = -0.003, past
    # a quarter cycle, and not at the rising zero before three quarters
    cosine = Correction((0.003, 0.02, 0.0, 0.0, 0.0))
    crossing = math.acos(-0.15) / (2 * math.pi)
    assert cosine.null == pytest.approx(crossing, abs=1e-9)
    assert cosine.null == pytest.approx(0.27396, abs=1e-5)
    assert cosine.slope == pytest.approx(2 * math.pi * 0.02 * math.sqrt(1 - 0.15 ** 2), rel=1e-9)
    assert cosine(cosine.null) == pytest.approx(0.0, abs=1e-12)
    assert cosine.peak == pytest.approx(2 * math.pi * 0.02, rel=1e-6)

    # the mean moves the null the other way when its sign turns
    assert Correction((-0.003, 0.02, 0.0, 0.0, 0.0)).null == pytest.approx(math.acos(0.15) / (2 * math.pi), abs=1e-9)


def test_correction_with_its_mean_beyond_its_swing_has_no_null():
    with pytest.raises(ModelError, match="no stable null"):
        Correction((0.012, 0.0, -0.01, 0.0, 0.0))


def test_fit_round_trip(fit, tmp_path):
    path = tmp_path / "fit.json"
    fit.to_json(path)
    again = Fit.from_json(path)
    assert again == fit
    assert again.tunings[6](0.35) == pytest.approx(4.60e9)
    assert again.corrections["a"].peak == pytest.approx(0.073, abs=0.001)


@pytest.mark.parametrize("case, field", [
    ("model_missing_field.json", "c1"),
    ("model_nan_r1.json", "r1"),
    ("model_vctrl_not_increasing.json", "vctrl"),
    ("model_band_outside.json", "band"),
    ("model_ratio_17.json", "ratio_m"),
    ("model_steering_both.json", "steering"),
    ("model_negative_c2.json", "c2"),
    ("model_four_coefficients.json", "coefficients"),
    ("model_text_current.json", "i_up"),
    ("model_not_json.json", "not JSON"),
    ("model_no_such_file.json", "model_no_such_file.json"),
])
def test_garbled_fit_raises(case, field):
    with pytest.raises(ModelError, match=field):
        Fit.from_json(CASES / case)


def test_garbled_noise_and_controls_raise(fit, noise):
    data = noise.to_dict()
    data["pump_white"] = -1e-24
    with pytest.raises(ModelError, match="pump_white"):
        NoiseSources.from_dict(data)
    data = noise.to_dict()
    del data["outbuf_jitter"]
    with pytest.raises(ModelError, match="outbuf_jitter"):
        NoiseSources.from_dict(data)
    loop = Loop(fit)
    with pytest.raises(ModelError, match="band"):
        loop.band = 7
    with pytest.raises(ModelError, match="sources"):
        Loop(fit, noise=noise, sources=["nokit"])
    with pytest.raises(ModelError, match="steering"):
        dataclasses.replace(fit, ratio_m=14)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_phase_step_decays_at_the_injection_slope(fit):
    """With the pump off the error falls by (1 - g'(0)) a pulse."""
    fit = dataclasses.replace(fit, leakage=0.0, t_align=0.0)
    correction = fit.corrections["a"]
    # the detuning that the correction's mean leaves at the null
    vctrl = fit.tunings[6].inverse(fit.f_o - correction(correction.null) * fit.f_ref)
    loop = Loop(fit, theta=0.002, vctrl=vctrl)
    loop.cp_en = False
    theta = [loop.theta]
    for _ in range(30):
        loop.step()
        theta.append(loop.theta)
    expected = 0.002 * (1 - correction.slope) ** np.arange(31)
    assert np.allclose(theta, expected, rtol=2e-3, atol=0)
    assert loop.vctrl == pytest.approx(vctrl, abs=1e-12)


def test_reference_delay_steps_the_error_and_decays(fit):
    """A reference 2 ps late raises the error by r f_ref 2 ps, which the
    injection then takes back at its slope, as a phase step does."""
    fit = dataclasses.replace(fit, leakage=0.0, t_align=0.0)
    correction = fit.corrections["a"]
    vctrl = fit.tunings[6].inverse(fit.f_o - correction(correction.null) * fit.f_ref)
    loop = Loop(fit, theta=0.0, vctrl=vctrl)
    loop.cp_en = False
    loop.delay_reference(2e-12)
    step = fit.ratio * fit.f_ref * 2e-12
    assert loop.theta == pytest.approx(step, rel=1e-12)
    theta = [loop.theta]
    for _ in range(12):
        loop.step()
        theta.append(loop.theta)
    assert theta[-1] == pytest.approx(step * (1 - correction.slope) ** 12, rel=5e-3)
    loop.delay_reference(-2e-12)
    assert loop.theta == pytest.approx(theta[-1] - step, rel=1e-12)
    with pytest.raises(ModelError):
        loop.delay_reference(float("nan"))


def test_filter_step_response_from_leakage(fit):
    """A constant current into vctrl from rest, against the R1, C1, C2 closed form."""
    current = 2e-7
    fit = dataclasses.replace(fit, leakage=current)
    loop = Loop(fit, vctrl=0.3)
    loop.cp_en = loop.inj_en = False
    total = fit.c1 + fit.c2
    tau = fit.r1 * fit.c1 * fit.c2 / total
    checks = {1: None, 4: None, 10: None, 40: None}
    for k in range(1, 41):
        loop.step()
        if k in checks:
            t = k / fit.f_ref
            expected = current * t / total + current * fit.r1 * (fit.c1 / total) ** 2 * (1 - math.exp(-t / tau))
            assert loop.vctrl - 0.3 == pytest.approx(expected, rel=1e-9)
    # 40 steps: 64 ns is about five R1 Cs, so the ramp runs at I / (C1 + C2)
    assert (loop.vctrl - 0.3) > current * 64e-9 / total


def test_fast_ring_pulls_vctrl_down(fit):
    """0.5 % fast, injection off, pump on: vctrl falls by 0.5 % of f_o over the gain."""
    tuning = fit.tunings[6]
    start = tuning.inverse(1.005 * fit.f_o)
    loop = Loop(fit, vctrl=start)
    loop.inj_en = False
    trace = run(loop, 1200)
    drop = tuning.inverse(fit.f_o) - start
    assert drop < -0.003
    assert trace.vctrl[-1] - start == pytest.approx(drop, rel=0.01)
    assert np.all(trace.counts[-100:] == 1)
    assert abs(trace.theta[-1] - trace.theta[-201]) < 1e-3


def test_slow_ring_pulls_vctrl_up(fit):
    tuning = fit.tunings[6]
    start = tuning.inverse(0.995 * fit.f_o)
    loop = Loop(fit, vctrl=start)
    loop.inj_en = False
    trace = run(loop, 1200)
    assert trace.vctrl[-1] - start == pytest.approx(tuning.inverse(fit.f_o) - start, rel=0.01)
    assert np.all(trace.counts[-100:] == 1)


def test_fdiv_edges_and_ref2_edges_line_up_in_lock(fit):
    theta, vctrl = model.equilibrium(fit)
    loop = Loop(fit, theta=theta, vctrl=vctrl)
    edges = loop.advance_to(200e-9)
    assert len(edges) == pytest.approx(200e-9 * fit.f_ref / 2, abs=1)
    ref2 = np.array([loop.ref2_edge(j) for j in range(len(edges) + 2)])
    nearest = np.array([ref2[np.argmin(np.abs(ref2 - edge))] for edge in edges])
    # ref2 less fdiv is the PFD error theta / f_o + t_align, near zero in lock
    assert np.max(np.abs(nearest - np.array(edges))) < 1e-13
    assert loop.advance_to(203.2e-9) == pytest.approx([ref2[len(edges)]], abs=1e-13)


def test_equilibrium_known_answer(fit):
    theta, vctrl = model.equilibrium(fit)
    error = 2 / fit.f_ref * fit.leakage / fit.i_up
    assert theta == pytest.approx((error - fit.t_align) * fit.f_o, rel=1e-9)
    assert theta == pytest.approx(0.0234, abs=1e-4)
    correction = fit.corrections["a"]
    detuning = (fit.tunings[6](vctrl) - fit.f_o) / fit.f_ref
    assert detuning == pytest.approx(-correction(correction.null + theta), rel=1e-4)

    # Beyond T_o/4 the injection pushes theta away; a 1 nA pump cannot hold it
    with pytest.raises(ModelError, match="unstable"):
        model.equilibrium(dataclasses.replace(fit, t_align=0.3 / fit.f_o, i_up=1e-9, i_dn=1e-9))


# ----------------------------------------------------------------------------
# Lock verdict
# ----------------------------------------------------------------------------

def test_lock_verdict_passes_a_locked_trace(fit):
    locked, reasons = model.lock_verdict(fit, model.phase_step(fit, 0.25, 600))
    assert locked, reasons


def test_lock_verdict_fails_beyond_an_eighth_of_a_period(fit):
    fit = dataclasses.replace(fit, t_align=0.15 / fit.f_o)
    trace = model.phase_step(fit, 0.05, 600)
    locked, reasons = model.lock_verdict(fit, trace)
    assert not locked
    assert len(reasons) == 1 and "DR-14" in reasons[0]
    locked, _ = model.lock_verdict(dataclasses.replace(fit, t_align=0.12 / fit.f_o), trace)
    assert locked


def test_lock_verdict_fails_a_drifting_trace(fit):
    loop = Loop(fit, vctrl=fit.tunings[6].inverse(1.001 * fit.f_o))
    loop.cp_en = loop.inj_en = False
    locked, reasons = model.lock_verdict(fit, run(loop, 200))
    assert not locked
    assert any("theta moves" in reason for reason in reasons)


def test_lock_verdict_rejects_a_short_or_garbled_trace(fit):
    trace = model.simulate(fit, 30, *model.equilibrium(fit))
    with pytest.raises(ModelError, match="at least"):
        model.lock_verdict(fit, trace)
    trace = model.simulate(fit, 100, *model.equilibrium(fit))
    trace.theta[50] = math.nan
    with pytest.raises(ModelError, match="NaN"):
        model.lock_verdict(fit, trace)


# ----------------------------------------------------------------------------
# Spectra and jitter
# ----------------------------------------------------------------------------

def test_integrated_jitter_of_a_white_floor():
    frequencies = np.logspace(3, 9, 61)
    floor = 1e-14
    expected = math.sqrt(floor * (1e8 - 1e4)) / (2 * math.pi * 5e9)
    assert model.integrated_jitter(frequencies, np.full(61, floor), 5e9) == pytest.approx(expected, rel=1e-9)


def test_integrated_jitter_of_a_falling_curve():
    frequencies = np.logspace(4, 8, 9)
    level = 1e-3
    expected = math.sqrt(level * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 4.6875e9)
    assert model.integrated_jitter(frequencies, level / frequencies ** 2, 4.6875e9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequencies, s_phi", [
    (np.logspace(4.5, 8, 20), np.ones(20)),
    (np.logspace(4, 8, 20)[::-1], np.ones(20)),
    (np.logspace(4, 8, 20), np.r_[np.ones(19), np.nan]),
    (np.logspace(4, 8, 20), -np.ones(20)),
    (np.logspace(4, 8, 20), np.ones(19)),
])
def test_integrated_jitter_rejects_garbled_input(frequencies, s_phi):
    with pytest.raises(ModelError):
        model.integrated_jitter(frequencies, s_phi, 5e9)


def test_closed_form_against_the_time_domain(fit, noise):
    """Each source's spectrum of the event-form run within 1.5 dB of the closed form, decade by decade."""
    frequencies, simulated = model.simulated_spectrum(fit, noise, 2 ** 15, seed=5,
                                                      sources=["ring", "reference", "pump", "injection"])
    closed = model.phase_spectrum(fit, noise, frequencies)
    for source, density in simulated.items():
        for low in (1e6, 1e7):
            band = (frequencies >= low) & (frequencies < 10 * low)
            ratio = 10 * math.log10(density[band].mean() / closed[source][band].mean())
            assert abs(ratio) < 1.5, (source, low, ratio)


def test_spectrum_rejects_frequencies_beyond_the_lifted_nyquist(fit, noise):
    with pytest.raises(ModelError, match="quarter"):
        model.phase_spectrum(fit, noise, [1e6, 2e8])
    with pytest.raises(ModelError, match="NaN"):
        model.phase_spectrum(fit, noise, [1e6, math.nan])


def test_budget_adds_in_power(fit, noise):
    result = model.budget(fit, noise)
    sources = [source for source in model.SOURCES]
    assert result["total"] == pytest.approx(math.sqrt(sum(result[s] ** 2 for s in sources)))
    assert result["own"] ** 2 == pytest.approx(result["total"] ** 2 - result["reference"] ** 2)
    assert all(result[source] > 0 for source in sources)
    # white edge jitter of the outbuf, integrated over 100 MHz of the f_o / 2 it spreads over
    assert result["outbuf"] == pytest.approx(noise.outbuf_jitter * math.sqrt((1e8 - 1e4) / (fit.f_o / 2)), rel=1e-6)


def test_budget_at_a_lower_slope(fit, noise):
    """slope_scale takes the correction's slope down at both instants, and
    the ring's noise, high-passed by the injection, then rises."""
    slopes = model.linearise(fit).slopes
    assert model.linearise(fit, slope_scale=0.25).slopes == pytest.approx(tuple(0.25 * g for g in slopes))
    assert model.budget(fit, noise, slope_scale=1.0) == model.budget(fit, noise)
    totals = [model.budget(fit, noise, slope_scale=scale)["total"] for scale in (1.0, 0.5, 0.17, 0.0)]
    assert all(later > earlier for earlier, later in zip(totals, totals[1:]))
    ring = [model.budget(fit, noise, slope_scale=scale)["ring"] for scale in (1.0, 0.5)]
    assert ring[1] > 1.2 * ring[0]


@pytest.mark.parametrize("scale", [-0.1, 1.5, math.nan, "0.5", None])
def test_budget_rejects_a_garbled_slope_scale(fit, noise, scale):
    with pytest.raises(ModelError, match="slope_scale"):
        model.budget(fit, noise, slope_scale=scale)


def test_half_integral_gain_without_tracking(fit, noise):
    """Injection alone, on white ring noise: the output before each ref2 pulse is
    y[j+1] = p^2 y[j] + p n + n at 625 MHz and y[j+1] = p y[j] + n + n at 312.5 MHz,
    p = 1 - g', which puts four times the noise in band and the same near 156 MHz."""
    quiet = NoiseSources(ring_white=noise.ring_white, ring_flicker=0, bias_white=0, bias_flicker=0,
                         pump_white=0, pump_flicker=0, injection_jitter=0, outbuf_jitter=0,
                         reference_10k_dbc=-250, reference_floor_dbc=-250)
    slow_pump = dataclasses.replace(fit, i_up=1e-9, i_dn=1e-9, leakage=0.0)
    theta, _ = model.equilibrium(slow_pump)
    correction = fit.corrections["a"]
    p = 1 + correction.derivative(correction.null + theta)
    frequencies = np.logspace(4, 8, 40001)
    z = np.exp(-2j * np.pi * frequencies * 2 / fit.f_ref)
    full = np.trapezoid((1 + p ** 2) / np.abs(1 - p ** 2 * z) ** 2, frequencies)
    half = np.trapezoid(2 / np.abs(1 - p * z) ** 2, frequencies)
    expected = 10 * math.log10(half / full)
    assert expected == pytest.approx(3.07, abs=0.05)
    assert model.half_integral_gain_db(slow_pump, quiet, sources=["ring"]) == pytest.approx(expected, abs=0.02)

    # the tracking loop takes part of the gain (DR-12)
    assert 0.5 < model.half_integral_gain_db(fit, quiet, sources=["ring"]) < expected - 0.5


def test_worst_picks_the_larger_in_both_orders():
    small, large = {"total": 1.0e-12}, {"total": 1.3e-12}
    assert worst({"tt": small, "ss": large}) == ("ss", 1.3e-12)
    assert worst({"ss": large, "tt": small}) == ("ss", 1.3e-12)
    assert worst({"ff": large, "ss": small}) == ("ff", 1.3e-12)
    with pytest.raises(ModelError):
        worst({"tt": {"own": 1e-12}})
    with pytest.raises(ModelError):
        worst({})


def test_budget_lines_of_the_architecture(fit, noise):
    lines = model.BUDGET_LINES
    # the table's lines add in power to its 1.3 ps total
    assert math.sqrt(sum(line ** 2 for line in lines.values())) == pytest.approx(1.3e-12, abs=0.01e-12)
    assert set(lines) == set(model.SOURCES)
    result = model.budget(fit, noise)
    found = model.against_budget(result)
    assert found["pump"] == (pytest.approx(result["pump"]), 0.3e-12)
    assert found["ring"][1] == 1.2e-12


def test_budget_lines_reject_a_missing_or_garbled_figure():
    figures = {source: 1e-13 for source in model.SOURCES}
    assert model.against_budget(figures)["outbuf"] == (1e-13, 0.1e-12)
    del figures["pump"]
    with pytest.raises(ModelError, match="pump"):
        model.against_budget(figures)
    figures["pump"] = math.nan
    with pytest.raises(ModelError, match="pump"):
        model.against_budget(figures)
    figures["pump"] = -1e-13
    with pytest.raises(ModelError, match="pump"):
        model.against_budget(figures)


# ----------------------------------------------------------------------------
# Injection figures and the code rule
# ----------------------------------------------------------------------------

F_O = 4.6875e9


def test_pfd_error_from_mismatch_and_leakage():
    # 2 uA more up than down over a 50 ps reset: 0.1 fC, made up by 5.56 ps of down alone
    assert model.pfd_error(20e-6, 18e-6, 50e-12, 0.0, 625e6) == pytest.approx(1e-16 / 18e-6, rel=1e-12)
    # 10 nA out of vctrl over 3.2 ns takes 0.032 fC of it back
    assert model.pfd_error(20e-6, 18e-6, 50e-12, -10e-9, 625e6) == pytest.approx(0.068e-15 / 18e-6, rel=1e-9)
    # more down than up: up alone makes it up, so the error turns negative
    assert model.pfd_error(18e-6, 20e-6, 50e-12, 0.0, 625e6) == pytest.approx(-1e-16 / 18e-6, rel=1e-12)
    assert model.pfd_error(18e-6, 18e-6, 50e-12, 0.0, 625e6) == 0.0


@pytest.mark.parametrize("arguments, field", [
    ((20e-6, 0.0, 50e-12, 0.0, 625e6), "i_dn"),
    ((20e-6, 18e-6, math.nan, 0.0, 625e6), "pfd_reset"),
    ((20e-6, 18e-6, 50e-12, math.nan, 625e6), "leakage"),
    ((20e-6, 18e-6, 50e-12, "1e-9", 625e6), "leakage"),
])
def test_pfd_error_rejects_garbled_input(arguments, field):
    with pytest.raises(ModelError, match=field):
        model.pfd_error(*arguments)


def test_injection_corner_known_answers():
    # g'(0) of 0.15 gives the architecture's 16 MHz
    assert model.injection_corner(0.15) == pytest.approx(16.166e6, rel=1e-4)
    # a weak slope is about g' f_ref / 2 pi
    assert model.injection_corner(0.01) == pytest.approx(0.01 * 625e6 / (2 * math.pi), rel=0.01)
    assert model.injection_corner(0.02) / model.injection_corner(0.01) == pytest.approx(2.0, rel=0.01)
    assert model.injection_corner(0.15, 312.5e6) == pytest.approx(8.083e6, rel=1e-4)
    for slope in (0.0, -0.05, 1.0, 1.5, math.nan):
        with pytest.raises(ModelError, match="slope"):
            model.injection_corner(slope)


def test_static_correction_at_the_alignment():
    sine = Correction((0.0, 0.0, -0.01, 0.0, 0.0))
    # t_align of -T_o/12 holds the ring a twelfth of a cycle ahead of the null, where the pulse retards it
    assert model.static_phase(sine, -1 / (12 * F_O), F_O) == pytest.approx(1 / 12)
    assert model.static_correction(sine, -1 / (12 * F_O), F_O) == pytest.approx(-2 * math.pi * 0.005, rel=1e-9)
    assert model.static_correction(sine, 1 / (12 * F_O), F_O) == pytest.approx(2 * math.pi * 0.005, rel=1e-9)
    # the PFD's static error moves the ring as t_align does with the other sign
    assert model.static_correction(sine, 0.0, F_O, 1 / (12 * F_O)) == pytest.approx(-2 * math.pi * 0.005, rel=1e-9)
    assert model.static_correction(sine, 10e-12, F_O, 10e-12) == pytest.approx(0.0, abs=1e-12)


def test_static_correction_holds_the_mean():
    # zero of the whole correction at asin(0.4) / 2 pi, and -0.006 cycles at a quarter cycle
    shifted = Correction((0.004, 0.0, -0.01, 0.0, 0.0))
    null = math.asin(0.4) / (2 * math.pi)
    assert shifted.null == pytest.approx(null, abs=1e-9)
    assert model.static_correction(shifted, 0.0, F_O) == pytest.approx(0.0, abs=1e-12)
    t_align = -(0.25 - null) / F_O
    assert model.static_correction(shifted, t_align, F_O) == pytest.approx(-2 * math.pi * 0.006, rel=1e-6)
    assert model.spur_dbc(model.static_correction(shifted, t_align, F_O)) == pytest.approx(-44.44, abs=0.01)


def test_spur_estimate_known_answers():
    assert model.spur_dbc(0.063) == pytest.approx(-40.0, abs=0.03)
    assert model.spur_dbc(-0.063) == model.spur_dbc(0.063)
    assert model.spur_dbc(0.0315) == pytest.approx(-46.0, abs=0.03)
    assert model.spur_dbc(2 * math.pi * 0.001) == pytest.approx(-60.0, abs=1e-9)
    assert model.spur_dbc(0.0) == -math.inf
    with pytest.raises(ModelError):
        model.spur_dbc(math.nan)


def sines(amplitudes, t_align):
    return {code: (Correction((0.0, 0.0, -amplitude, 0.0, 0.0)), t_align) for code, amplitude in amplitudes.items()}


def test_code_rule_largest_code_within_the_limit_in_either_order():
    # at a twelfth of a cycle the static correction is half the amplitude
    amplitudes = {0: 0.006, 1: 0.010, 2: 0.016, 3: 0.026, 4: 0.040}
    codes = sines(amplitudes, -1 / (12 * F_O))
    assert model.code_rule(codes, F_O) == 2
    assert model.code_rule(dict(reversed(list(codes.items()))), F_O) == 2
    # t_align of the other sign retards instead, the same size
    assert model.code_rule(sines(amplitudes, 1 / (12 * F_O)), F_O) == 2
    # a PFD error equal to t_align puts every code at its null
    assert model.code_rule(codes, F_O, error=-1 / (12 * F_O)) == 4
    # twice the t_align, 0.87 of the amplitude, leaves codes 0 and 1
    assert model.code_rule(sines(amplitudes, -1 / (6 * F_O)), F_O) == 1


def test_code_rule_takes_the_largest_allowed_code_past_a_refused_one():
    codes = sines({1: 0.010, 2: 0.030, 3: 0.030}, -1 / (12 * F_O))
    codes[3] = (codes[3][0], -1 / (100 * F_O))
    assert model.code_rule(codes, F_O) == 3
    assert model.code_rule(dict(reversed(list(codes.items()))), F_O) == 3


def test_code_rule_at_the_limit():
    # a cosine of 0.01 cycles held a quarter cycle past its null gives exactly 0.01 cycles, -40 dBc
    at_limit = Correction((0.0, 0.01, 0.0, 0.0, 0.0))
    beyond = Correction((0.0, 0.0100001, 0.0, 0.0, 0.0))
    t_align = -0.25 / F_O
    assert model.spur_dbc(model.static_correction(at_limit, t_align, F_O)) == pytest.approx(-40.0, abs=1e-12)
    assert model.code_rule({2: (at_limit, t_align), 3: (beyond, t_align)}, F_O) == 2
    assert model.code_rule({3: (beyond, t_align), 2: (at_limit, t_align)}, F_O) == 2
    with pytest.raises(ModelError, match="none within"):
        model.code_rule({3: (beyond, t_align)}, F_O)


@pytest.mark.parametrize("codes", [
    {},
    [(0, (Correction((0.0, 0.0, -0.01, 0.0, 0.0)), 0.0))],
    {8: ((0.0, 0.0, -0.01, 0.0, 0.0), 0.0)},
    {"2": ((0.0, 0.0, -0.01, 0.0, 0.0), 0.0)},
    {2: ((0.0, 0.0, -0.01, 0.0, 0.0),)},
    {2: ((0.0, 0.0, -0.01, 0.0, 0.0), math.nan)},
    {2: ((0.0, 0.0, -0.01, 0.0), 0.0)},
    {2: ((0.0, 0.0, -0.01, math.nan, 0.0), 0.0)},
    {2: "correction"},
])
def test_code_rule_rejects_garbled_input(codes):
    with pytest.raises(ModelError):
        model.code_rule(codes, F_O)


def test_code_rule_accepts_coefficients():
    assert model.code_rule({1: ((0.0, 0.0, -0.01, 0.0, 0.0), 0.0)}, F_O) == 1


def test_injection_figures_of_a_fit(fit):
    figures = model.injection_figures(fit)
    correction = fit.corrections["a"]
    assert figures["slope"] == pytest.approx(correction.slope)
    assert figures["corner_hz"] == pytest.approx(-math.log(1 - correction.slope) * fit.f_ref / (2 * math.pi))
    # the static phase is the equilibrium's theta at the comparison
    theta, _ = model.equilibrium(fit)
    assert figures["static_rad"] == pytest.approx(2 * math.pi * correction(correction.null + theta), rel=1e-9)
    assert figures["spur_dbc"] == pytest.approx(model.spur_dbc(figures["static_rad"]))


def test_injection_figures_take_the_worse_side_in_either_order(fit):
    weak = Correction((0.0, 0.0, -0.010, 0.0, 0.0))
    strong = Correction((0.0, 0.0, -0.020, 0.0, 0.0))
    found = []
    for sides in ({"a": weak, "b": strong}, {"a": strong, "b": weak}):
        found.append(model.injection_figures(dataclasses.replace(fit, corrections=sides, t_align=20e-12)))
    for figures in found:
        assert figures["slope"] == pytest.approx(weak.slope)
        assert abs(figures["static_rad"]) == pytest.approx(abs(model.static_correction(
            strong, 20e-12, fit.f_o, model.pfd_error(fit.i_up, fit.i_dn, fit.pfd_reset, fit.leakage, fit.f_ref))))
    assert found[0] == found[1]


def test_settled_null_stands_for_the_fitted_one():
    coefficients = (0.0, 0.0, -0.02, 0.0, 0.0)
    fitted = model.Correction(coefficients)
    settled = model.Correction(coefficients, 0.07)
    assert fitted.null == pytest.approx(0.0, abs=1e-9)
    assert settled.null == pytest.approx(0.07)
    assert settled.fitted_null == pytest.approx(fitted.null, abs=1e-12)
    # the slope is the fitted curve's, read at the settled null
    assert settled.slope == pytest.approx(-settled.derivative(0.07))
    assert model.Correction.from_dict(settled.to_dict()).null == pytest.approx(0.07)
    assert "settled" not in fitted.to_dict()


@pytest.mark.parametrize("settled", [float("nan"), 1.0, -0.1, "half"])
def test_settled_null_garbled_fails(settled):
    with pytest.raises(model.ModelError):
        model.Correction((0.0, 0.0, -0.02, 0.0, 0.0), settled)


# ----------------------------------------------------------------------------
# Injection-phase-error monitor
# ----------------------------------------------------------------------------

STRONG = Correction((0.0, 0.0, -0.03, 0.0, 0.0))


def monitored(fit, ratio_m=15, **fields):
    sides = {"a": STRONG, "b": STRONG} if ratio_m % 2 else {"a": STRONG}
    steering = "alternate" if ratio_m % 2 else "same"
    values = dict(ratio_m=ratio_m, steering=steering, corrections=sides, t_align=0.0, leakage=0.0,
                  sampler_theta=-0.02, i_bb=0.25e-6) | fields
    return dataclasses.replace(fit, **values)


@pytest.mark.parametrize("ratio_m", [15, 16])
@pytest.mark.parametrize("threshold", [-0.02, -0.05])
def test_monitor_settles_about_the_threshold_and_dithers(fit, ratio_m, threshold):
    """With the PFD's pump off and the bang-bang pump on from the PFD's
    equilibrium, theta walks to the sampler's threshold and dithers about it."""
    found = model.monitor_run(monitored(fit, ratio_m, sampler_theta=threshold))
    window = found.trace.theta[-1001:-1]
    assert found.start == pytest.approx(0.0, abs=1e-4)
    assert found.locked, found.reasons
    assert np.mean(window) == pytest.approx(threshold, abs=5e-4)
    assert window.min() < threshold < window.max()
    assert 0.3e-12 < found.dither < 3e-12
    assert all(0.4 < share < 0.6 for share in found.early_share)
    assert 0 < found.first_crossing < found.pull_in < 0.5e-6
    # farther takes longer
    if threshold == -0.05:
        nearer = model.monitor_run(monitored(fit, ratio_m, sampler_theta=-0.02))
        assert nearer.first_crossing < found.first_crossing


def test_monitor_pump_follows_the_decision_with_its_sign(fit):
    """Early (theta below the threshold) raises vctrl by i_bb T / C1 on the
    zero node, late lowers it, each against the same step without the pump."""
    fit = monitored(fit, 16, bb_latency=0)
    vctrl = fit.tunings[6].inverse(fit.f_o)
    moves = {}
    for theta in (-0.1, 0.1):
        ends = []
        for bb_en in (False, True):
            loop = Loop(fit, theta=theta, vctrl=vctrl)
            loop.cp_en = False
            loop.bb_en = bb_en
            loop.step()
            ends.append(loop._v1)
        moves[theta] = ends[1] - ends[0]
        assert loop.early_a == (theta < fit.sampler_theta)
    step = fit.i_bb / fit.f_ref / fit.c1
    phi = Loop(fit)._phi
    assert moves[-0.1] == pytest.approx(phi[0][0] * step, rel=1e-9)
    assert moves[0.1] == pytest.approx(-phi[0][0] * step, rel=1e-9)


def test_monitor_latency_delays_the_pump(fit):
    fit = monitored(fit, 16, bb_latency=2)
    vctrl = fit.tunings[6].inverse(fit.f_o)
    pumped, idle = Loop(fit, theta=-0.1, vctrl=vctrl), Loop(fit, theta=-0.1, vctrl=vctrl)
    for loop, bb_en in ((pumped, True), (idle, False)):
        loop.cp_en, loop.bb_en = False, bb_en
    gaps = []
    for _ in range(4):
        pumped.step()
        idle.step()
        gaps.append(pumped._v1 - idle._v1)
    assert gaps[0] == gaps[1] == 0.0
    assert gaps[2] > 0 and gaps[3] > gaps[2]


@pytest.mark.parametrize("ratio_m, differ", [(15, True), (16, False)])
def test_monitor_offset_by_steering(fit, ratio_m, differ):
    """Side b reads the tap swapped, so under alternate steering an offset
    splits the sides' decisions between their thresholds; same-side
    steering takes it with one sign."""
    offset = 0.01 / fit.f_o
    fit = monitored(fit, ratio_m, sampler_theta=0.0, sampler_offset=offset)
    loop = Loop(fit, theta=0.005, vctrl=fit.tunings[6].inverse(fit.f_o))
    loop.cp_en = False
    loop.inj_en = True
    loop._theta = 0.005
    loop._sample(0)
    loop._sample(1)
    # side a: 0.005 + 0.01 is late; side b: 0.005 - 0.01 is early
    assert loop.early_a is False
    assert loop.early_b is (True if differ else False)


@pytest.mark.parametrize("field, value", [("sampler_theta", 0.7), ("sampler_theta", "-0.02"),
                                          ("sampler_theta", math.nan), ("i_bb", -0.25e-6), ("i_bb", 0.0),
                                          ("i_bb", "0.25u"), ("i_bb", math.inf), ("sampler_offset", None),
                                          ("bb_latency", 5), ("bb_latency", 1.0), ("bb_latency", True)])
def test_monitor_garbled_fields_fail(fit, field, value):
    with pytest.raises(ModelError, match=field):
        monitored(fit, **{field: value})


def test_monitor_without_its_fields_fails(fit):
    bare = dataclasses.replace(fit, sampler_theta=None, i_bb=None)
    assert not bare.monitor
    loop = Loop(bare)
    loop.bb_en = True
    with pytest.raises(ModelError, match="bb_en"):
        loop.step()
    with pytest.raises(ModelError, match="sampler"):
        model.monitor_run(bare)
    with pytest.raises(ModelError, match="window"):
        model.monitor_run(monitored(fit), instants=100, window=100)


def test_monitor_fields_round_trip(fit, tmp_path):
    fit = monitored(fit, sampler_offset=0.4e-12, bb_latency=2)
    path = tmp_path / "fit.json"
    fit.to_json(path)
    again = Fit.from_json(path)
    assert again == fit and again.monitor


def test_code_rule_at_advance_largest_code_in_either_order():
    # -40 dBc is 0.01 cycles a pulse
    codes = {4: 0.0125, 3: 0.0099, 2: 0.0064, 1: 0.003}
    assert model.code_rule_at_advance(codes) == 3
    assert model.code_rule_at_advance(dict(reversed(list(codes.items())))) == 3
    assert model.code_rule_at_advance({2: -0.011, 1: 0.002}) == 1
    # the worst ratio of a code counts, in either order
    assert model.code_rule_at_advance({3: [0.004, 0.0105], 2: [0.006, 0.005]}) == 2
    assert model.code_rule_at_advance({3: [0.0105, 0.004], 2: [0.005, 0.006]}) == 2
    assert model.code_rule_at_advance({3: [0.009, 0.004]}) == 3
    with pytest.raises(ModelError, match="none within"):
        model.code_rule_at_advance({3: [0.004, 0.0105]})


@pytest.mark.parametrize("codes", [{}, [(3, 0.004)], {8: 0.004}, {"3": 0.004}, {3: math.nan}, {3: "0.004"},
                                   {3: []}, {3: [0.004, None]}])
def test_code_rule_at_advance_rejects_garbled_input(codes):
    with pytest.raises(ModelError):
        model.code_rule_at_advance(codes)


def test_jitter_takes_the_lower_of_two_slopes(fit, noise):
    """The closed loop's jitter takes the model's slope or the steps'
    slope, whichever is lower, in both orders."""
    from gumlock.bench.loop import closed_slope_scale, step_slope
    fitted = model.linearise(fit).slopes
    own = model.budget(fit, noise)["total"]
    mean = 1 - math.sqrt((1 - fitted[0]) * (1 - fitted[1]))
    lower = 1 - (1 - 0.5 * mean) ** 12
    higher = 1 - (1 - 2 * mean) ** 12
    for shares in ([lower, higher], [higher, lower]):
        closed, _, scale = closed_slope_scale(shares, fitted)
        assert closed == pytest.approx(step_slope(lower))
        assert scale == pytest.approx(0.5, rel=1e-9)
        assert model.budget(fit, noise, slope_scale=scale)["total"] > own
    _, _, scale = closed_slope_scale([higher, higher], fitted)
    assert scale == 1.0
    assert model.budget(fit, noise, slope_scale=scale)["total"] == pytest.approx(own)


@pytest.mark.parametrize("ratio_m", [15, 16])
def test_slope_matched_at_the_threshold(fit, ratio_m):
    swept = Correction((-0.002, 0.0, -0.0116, 0.0, 0.0005))
    sides = {"a": swept, "b": swept} if ratio_m % 2 else {"a": swept}
    fit = monitored(fit, ratio_m, sampler_theta=-0.1, corrections=sides)
    matched = model.slope_matched(fit, 0.2)
    for side in fit.sides():
        before, after = fit.corrections[side], matched.corrections[side]
        threshold = before.null - 0.1
        assert -after.derivative(threshold) == pytest.approx(0.2, rel=1e-9)
        assert after(threshold) == pytest.approx(before(threshold), abs=1e-12)
        assert after.null == pytest.approx(before.null, abs=1e-12)
    # a steeper slope there shortens the dither of the monitor's run
    assert model.monitor_run(matched).dither < model.monitor_run(model.slope_matched(fit, 0.1)).dither
    # with the held runs' correction its value there moves to it, the slope stays
    valued = model.slope_matched(fit, 0.2, 0.0031)
    for side in fit.sides():
        after = valued.corrections[side]
        threshold = after.null - 0.1
        assert after(threshold) == pytest.approx(0.0031, abs=1e-12)
        assert -after.derivative(threshold) == pytest.approx(0.2, rel=1e-9)
        assert after.null == pytest.approx(fit.corrections[side].null, abs=1e-12)


@pytest.mark.parametrize("slope", [0.0, 1.2, math.nan, "0.2", None])
def test_slope_matched_garbled_fails(fit, slope):
    with pytest.raises(ModelError, match="slope"):
        model.slope_matched(monitored(fit), slope)
    with pytest.raises(ModelError, match="correction"):
        model.slope_matched(monitored(fit), 0.2, slope if slope not in (0.0, None) else 0.5)
    with pytest.raises(ModelError, match="sampler"):
        model.slope_matched(dataclasses.replace(fit, sampler_theta=None), 0.2)
