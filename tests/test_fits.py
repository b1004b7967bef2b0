# ----------------------------------------------------------------------------
# test_fits.py    staircase, alignment and model comparison measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from gumlock import measure
from gumlock.bench import common, fits, loop, ring_band
from gumlock.bench import model as model_bench


# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------

def stair_wave(frequencies, points_per_period=60):
    """A differential sine whose frequency steps at the staircase's band switches."""
    stop = ring_band.STAIR_START + len(frequencies) * ring_band.STEP
    time = np.linspace(0, stop, int(stop * max(frequencies) * points_per_period))
    index = np.clip(((time - ring_band.STAIR_START) // ring_band.STEP).astype(int), 0, len(frequencies) - 1)
    phase = np.concatenate(([0.0], np.cumsum(np.asarray(frequencies)[index][1:] * np.diff(time))))
    plus = 0.35 + 0.3 * np.sin(2 * np.pi * phase)
    return time, plus, 0.7 - plus


def test_staircase_reads_each_step():
    frequencies = [6.0e9, 5.0e9, 4.0e9]
    time, plus, minus = stair_wave(frequencies)
    found = ring_band.staircase_read(time, plus, minus, [0, 7, 15])
    assert [found[band] for band in (0, 7, 15)] == pytest.approx(frequencies, rel=2e-3)


def test_staircase_keeps_the_order_of_the_bands():
    frequencies = [4.0e9, 6.0e9]
    time, plus, minus = stair_wave(frequencies)
    found = ring_band.staircase_read(time, plus, minus, [9, 2])
    assert found[9] == pytest.approx(4.0e9, rel=2e-3)
    assert found[2] == pytest.approx(6.0e9, rel=2e-3)


def test_staircase_rejects_garbled_input():
    time, plus, minus = stair_wave([5.0e9, 4.0e9])
    with pytest.raises(common.BenchError):
        ring_band.staircase_read(time, plus, minus, [])
    with pytest.raises(common.BenchError):
        ring_band.staircase_read(time, plus, minus, [3, 3])
    with pytest.raises(common.BenchError):
        ring_band.staircase_read(time[:100], plus[:100], minus[:100], [3, 4])
    with pytest.raises(measure.MeasureError):
        ring_band.staircase_read(time, plus * np.nan, minus, [3, 4])
    with pytest.raises(common.BenchError):
        ring_band.staircase_deck([0, 16], 0.35)


def test_nearest_band_either_side_and_either_order():
    assert model_bench.nearest_band({5: 4.80e9, 6: 4.60e9}, 4.6875e9) == 6
    assert model_bench.nearest_band({6: 4.60e9, 5: 4.72e9}, 4.6875e9) == 5
    with pytest.raises(common.BenchError):
        model_bench.nearest_band({}, 4.6875e9)


# ----------------------------------------------------------------------------
# Alignment
# ----------------------------------------------------------------------------

def test_alignment_known_answer_and_sign():
    period = 200e-12
    # ref2 60 ps after the reference, fdiv 30 ps after its ring edge, pulse
    # centre 40 ps after the reference, null 0.25: ring edge at 40 - 50 ps,
    # fdiv at 20 ps, so the PFD error (ref2 less fdiv) is +40 ps
    assert fits.alignment(60e-12, 30e-12, 40e-12, 0.25, period) == pytest.approx(40e-12)
    assert fits.alignment(60e-12, 110e-12, 40e-12, 0.25, period) == pytest.approx(-40e-12)


def test_alignment_wraps_into_one_period():
    period = 200e-12
    assert fits.alignment(260e-12, 30e-12, 40e-12, 0.25, period) == pytest.approx(40e-12)
    assert fits.alignment(60e-12, 30e-12, 40e-12, 0.75, period) == pytest.approx(40e-12 - 100e-12)


def test_alignment_rejects_garbled_input():
    with pytest.raises(common.BenchError):
        fits.alignment(float("nan"), 30e-12, 40e-12, 0.25, 200e-12)
    with pytest.raises(common.BenchError):
        fits.alignment(60e-12, 30e-12, 40e-12, 0.25, 0.0)


def test_delays_take_the_latest_earlier_edge():
    found = fits.delays(None, [1.05, 2.30, 0.5], [1.0, 2.0, 2.2])
    assert found == pytest.approx([0.05, 0.10])
    with pytest.raises(common.BenchError):
        fits.delays(None, [], [1.0])
    with pytest.raises(common.BenchError):
        fits.delays(None, [0.5], [1.0])


def test_pump_figures_parsed_and_missing_one_fails(monkeypatch):
    printed = "\n".join(["iup_ua_0p35 = 1.38e+01", "idn_ua_0p35 = 1.39e+01", "leak_na_0p35 = -1.0e-02",
                         "offset_fc_0p35 = 8.5e-03"])
    monkeypatch.setattr(fits.spice, "run", lambda ctx, name, deck: (None, printed))
    values = fits.pump(None)
    assert values["iup_ua_0p35"] == pytest.approx(13.8)
    assert values["offset_fc_0p35"] == pytest.approx(8.5e-3)
    monkeypatch.setattr(fits.spice, "run", lambda ctx, name, deck: (None, printed.replace("idn_ua_0p35", "idn")))
    with pytest.raises(common.BenchError):
        fits.pump(None)


# ----------------------------------------------------------------------------
# Model comparison
# ----------------------------------------------------------------------------

def test_step_error_largest_difference_as_share_of_the_step():
    transistor = [0.25, 0.10, 0.05, 0.02]
    assert loop.step_error([0.25, 0.15, 0.05, 0.00], transistor) == pytest.approx(0.2)
    assert loop.step_error([0.25, 0.05, 0.05, 0.04], transistor) == pytest.approx(0.2)
    # a difference across the wrap is the short way round
    assert loop.step_error([0.25, -0.45, 0.05, 0.02], [0.25, 0.50, 0.05, 0.02]) == pytest.approx(0.2)


def test_step_error_rejects_garbled_traces():
    with pytest.raises(common.BenchError):
        loop.step_error([0.25, 0.1], [0.25, 0.1, 0.0])
    with pytest.raises(common.BenchError):
        loop.step_error([0.25, float("nan")], [0.25, 0.1])
    with pytest.raises(common.BenchError):
        loop.step_error([0.0, 0.0], [0.001, 0.0])


def test_tuning_from_free_runs_keeps_the_later_of_close_runs():
    tried = [(0.402, 4.843e9), (0.370, 4.605e9), (0.3817, 4.6905e9), (0.3814, 4.6889e9)]
    curve = loop.tuning_from(tried)
    assert curve.vctrl == pytest.approx((0.370, 0.3814, 0.402))
    assert curve(0.3814) == pytest.approx(4.6889e9)
    with pytest.raises(common.BenchError):
        loop.tuning_from([(0.38, 4.6e9), (0.3805, 4.61e9)])


def test_fdiv_delay_from_a_rising_and_a_falling_crossing():
    period = 200e-12
    rises = np.arange(0, 40) * 195e-12          # ring off the lock period
    falls = rises + 97.5e-12
    # clock 20 ps after each rising crossing, fdiv 150 ps after every fifteenth clock
    clocks = rises + 20e-12
    fdiv = clocks[5::15] + 150e-12
    assert fits.fdiv_delay(rises, falls, clocks, fdiv, period) == pytest.approx(170e-12)
    # clock 20 ps after each falling crossing: half the lock period more
    clocks = falls + 20e-12
    fdiv = clocks[5::15] + 150e-12
    assert fits.fdiv_delay(rises, falls, clocks, fdiv, period) == pytest.approx(270e-12)


def test_fdiv_delay_rejects_garbled_input():
    rises = np.arange(0, 40) * 200e-12
    falls = rises + 100e-12
    with pytest.raises(common.BenchError):
        fits.fdiv_delay(rises, falls, [], rises[5::15] + 100e-12, 200e-12)
    with pytest.raises(common.BenchError):
        fits.fdiv_delay(rises, falls, rises + 20e-12, rises[5::15] + 100e-12, 0.0)


def run_at(ratio_m, coefficients, centre, ref2_delay, fdiv_delay):
    from gumlock.bench import injection
    curve = injection.Curve(2, 1, np.array([]), np.array([]), [], 30e-12, centre, 0, np.array(coefficients))
    return model_bench.Injection(ratio_m, 5, 0.35, curve, ref2_delay, fdiv_delay, 0.0)


def test_interpolated_ratio_lies_between_in_ring_period():
    low = run_at(13, [0.0, 0.0, -0.010, 0.0, 0.0], 60e-12, 160e-12, 230e-12)
    high = run_at(15, [0.0, 0.0, -0.014, 0.0, 0.0], 58e-12, 164e-12, 212e-12)
    middle = model_bench.interpolated(low, high, 14, 6)
    share = (1 / 7.0 - 1 / 7.5) / (1 / 6.5 - 1 / 7.5)
    assert middle.curve.coefficients[2] == pytest.approx(-0.014 + share * 0.004)
    assert middle.fdiv_delay == pytest.approx(212e-12 + share * 18e-12)
    assert middle.band == 6 and middle.ratio_m == 14
    # the same in the other order
    again = model_bench.interpolated(high, low, 14, 6)
    assert again.curve.coefficients[2] == pytest.approx(middle.curve.coefficients[2])


def test_interpolated_ratio_outside_fails():
    low = run_at(13, [0.0, 0.0, -0.010, 0.0, 0.0], 60e-12, 160e-12, 230e-12)
    high = run_at(14, [0.0, 0.0, -0.014, 0.0, 0.0], 58e-12, 164e-12, 212e-12)
    with pytest.raises(common.BenchError):
        model_bench.interpolated(low, high, 15, 5)


def test_tracking_bandwidth_of_a_known_loop():
    from gumlock import model
    fit = model.Fit.from_json(fits.spice.ROOT / "tests" / "cases" / "model_fit_tt.json")
    vctrl = 0.35
    found = fits.tracking_bandwidth(fit, vctrl)
    # well above the zero and below the pole the loop gain is I R1 K / (2 pi f M)
    gain = fit.tunings[fit.band].gain(vctrl)
    expected = 0.5 * (fit.i_up + fit.i_dn) * fit.r1 * gain / (2 * np.pi * fit.ratio_m)
    assert found == pytest.approx(expected, rel=0.15)
    # twice the pump current: more, but less than twice, as C2's pole nears
    fit.i_up *= 2
    fit.i_dn *= 2
    assert 1.5 < fits.tracking_bandwidth(fit, vctrl) / found < 2.0


def test_tracking_bandwidth_rejects_a_dead_pump():
    from gumlock import model
    fit = model.Fit.from_json(fits.spice.ROOT / "tests" / "cases" / "model_fit_tt.json")
    fit.i_up = fit.i_dn = 0.0
    with pytest.raises(common.BenchError):
        fits.tracking_bandwidth(fit, 0.35)
