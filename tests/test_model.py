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
    from gumlock.bench.injection import Curve
    for coefficients in [(-0.002, 0.0003, -0.0116, 0.0, 0.0005), (0.001, 0.01, 0.004, -0.002, 0.001)]:
        curve = Curve(0, 1, None, None, None, 0, 0, 0, coefficients=np.array(coefficients))
        correction = Correction(coefficients)
        assert correction.null == pytest.approx(curve.null, abs=1e-5)
        assert correction.peak == pytest.approx(curve.peak, rel=1e-9)
        assert correction(0.3) == pytest.approx(float(curve.at(0.3)), rel=1e-12)


def test_correction_null_slope_and_peak():
    sine = Correction((0.0, 0.0, -0.01, 0.0, 0.0))
    assert sine.null == pytest.approx(0.0, abs=1e-9)
    assert sine.slope == pytest.approx(2 * math.pi * 0.01, rel=1e-9)
    assert sine.peak == pytest.approx(2 * math.pi * 0.01, rel=1e-6)

    # A cosine falls through zero at a quarter cycle, not at three quarters
    cosine = Correction((0.003, 0.02, 0.0, 0.0, 0.0))
    assert cosine.null == pytest.approx(0.25, abs=1e-9)
    assert cosine.slope == pytest.approx(2 * math.pi * 0.02, rel=1e-9)
    assert cosine(0.25) == pytest.approx(0.003, abs=1e-12)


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
