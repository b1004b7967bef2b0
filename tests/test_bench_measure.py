# ----------------------------------------------------------------------------
# test_bench_measure.py    measurements inside the command benches
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gumlock.bench import common
from gumlock.measure import MeasureError
from gumlock.bench.injection import Curve, choose_code, pulses, side_check, stable_null, vctrl_for
from gumlock.bench.loop import period_means, vctrl_span
from gumlock.bench.ring_band import oscillator_gain

VDD = 0.7


def pulse_train(centres, widths, step=1e-12, stop=5e-9):
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for centre, width in zip(centres, widths):
        value[np.abs(time - centre) < width / 2] = VDD
    return time, value


# ----------------------------------------------------------------------------
# Pulses and sides
# ----------------------------------------------------------------------------

def test_pulses_known_centres_and_widths():
    time, value = pulse_train([1e-9, 2.5e-9], [20e-12, 60e-12])
    found = pulses(time, value, VDD)
    assert [round(c * 1e12) for c, _ in found] == [1000, 2500]
    assert [w * 1e12 for _, w in found] == pytest.approx([20, 60], abs=1.5)


def test_pulses_empty_signal_gives_none():
    time = np.arange(0, 1e-9, 1e-12)
    assert pulses(time, np.zeros_like(time), VDD) == []


def test_side_check_counts_wrong_and_missing_pulses():
    edges = np.array([1e-9, 2e-9, 3e-9])
    on_a = [(1.05e-9, 2e-11)]
    on_b = [(2.05e-9, 2e-11), (3.05e-9, 2e-11), (3.06e-9, 2e-11)]
    sides, errors = side_check(edges, None, None, on_a, on_b, VDD)
    assert sides == ["a", "b", "?"]
    assert errors == 1


# ----------------------------------------------------------------------------
# Correction curve
# ----------------------------------------------------------------------------

def curve_of(correction, code=3, phases=None):
    phases = np.linspace(0, 1, 16, endpoint=False) if phases is None else phases
    return Curve(code, 1, phases, correction(phases), [], 30e-12, 50e-12, 0).fit()


def test_curve_null_and_peak_of_a_known_sine():
    # falls through zero at 0.3 with a peak of 0.01 period
    made = curve_of(lambda phase: -0.01 * np.sin(2 * np.pi * (phase - 0.3)))
    assert made.null == pytest.approx(0.3, abs=1e-3)
    assert made.peak == pytest.approx(0.01 * 2 * np.pi, rel=1e-3)


def test_curve_null_is_the_falling_zero_not_the_rising_one():
    # the rising zero at 0.3 is unstable; the stable one is half a period on
    made = curve_of(lambda phase: 0.01 * np.sin(2 * np.pi * (phase - 0.3)))
    assert made.null == pytest.approx(0.8, abs=1e-3)


def test_curve_with_too_few_pulses_fails():
    with pytest.raises(common.BenchError):
        curve_of(lambda phase: np.sin(phase), phases=np.array([0.1, 0.2, 0.3, 0.4]))


def test_stable_null_without_zero_fails():
    with pytest.raises(common.BenchError):
        stable_null(lambda phase: 0.01 + 0 * phase, 101)


def test_choose_code_takes_largest_within_limit_in_either_order():
    small = curve_of(lambda phase: -0.010 * np.sin(2 * np.pi * phase), code=2)   # 0.063 rad
    large = curve_of(lambda phase: -0.020 * np.sin(2 * np.pi * phase), code=5)   # 0.126 rad
    assert choose_code([small, large]).code == 2
    assert choose_code([large, small]).code == 2


def test_choose_code_fails_when_every_code_is_too_strong():
    large = curve_of(lambda phase: -0.020 * np.sin(2 * np.pi * phase), code=0)
    with pytest.raises(common.BenchError):
        choose_code([large])


# ----------------------------------------------------------------------------
# Band and loop helpers
# ----------------------------------------------------------------------------

def test_vctrl_for_interpolates_and_refuses_outside():
    grid = [0.15, 0.35, 0.55]
    curve = [4.0e9, 4.5e9, 5.2e9]
    assert vctrl_for(grid, curve, 4.25e9) == pytest.approx(0.25)
    with pytest.raises(common.BenchError):
        vctrl_for(grid, curve, 5.3e9)


def test_oscillator_gain_picks_band_nearest_middle():
    grid = [0.15, 0.35, 0.55]
    curves = dict(enumerate([[5.0e9, 5.5e9, 6.0e9], [4.4e9, 4.7e9, 5.0e9], [4.0e9, 4.3e9, 4.6875e9]]))
    band, vctrl, gain = oscillator_gain(grid, curves, 4.7e9)
    assert band == 1
    assert vctrl == pytest.approx(0.35)
    assert gain == pytest.approx(1.5e9)


def test_period_means_of_a_ramp():
    time = np.linspace(0, 4e-9, 4001)
    value = time * 1e9
    centres, means = period_means(time, value, np.array([0, 1e-9, 3e-9]))
    assert list(np.round(centres * 1e9, 6)) == [0.5, 2.0]
    assert list(np.round(means, 4)) == [0.5, 2.0]


def test_vctrl_span_half_lock_range():
    # 0.0628 rad a pulse at 625 MHz locks over 6.25 MHz, half of that at 2.5 GHz/V
    span = vctrl_span(0.02 * np.pi, 2.5e9)
    assert span == pytest.approx(0.5 * 0.01 * 625e6 / 2.5e9)


def test_curve_mean_is_taken_out_of_peak_and_null():
    # a retarding mean of 0.006 period under a varying part of 0.01 period
    made = curve_of(lambda phase: -0.006 - 0.01 * np.sin(2 * np.pi * (phase - 0.3)))
    assert made.mean == pytest.approx(-0.006 * 2 * np.pi, rel=1e-3)
    assert made.peak == pytest.approx(0.01 * 2 * np.pi, rel=1e-3)
    assert made.null == pytest.approx(0.3, abs=1e-3)


def test_pulses_garbled_signal_fails():
    time, value = pulse_train([1e-9], [20e-12])
    value[100] = np.nan
    with pytest.raises(MeasureError):
        pulses(time, value, VDD)


def test_period_means_without_samples_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(common.BenchError):
        period_means(time, time, np.array([0.31e-9, 0.32e-9]))


# ----------------------------------------------------------------------------
# Timing plan of the closed run
# ----------------------------------------------------------------------------

def plan_for(null, ref2_edge, clocks=2):
    from types import SimpleNamespace
    from gumlock.bench.loop import Latency, timing_plan
    period = 1 / 4.6875e9
    ring = 0.013e-9 + np.arange(60) * period
    waves = SimpleNamespace(ring=ring, ref=0.1e-9 + np.arange(8) * 1.6e-9, clk_div=ring + 35e-12,
                            time=np.array([0.0, 8e-9]))
    late = Latency(clocks=clocks, divider_delay=25e-12, ref2_edge=ref2_edge, refdiv_delay=40e-12)
    return timing_plan(waves, period, late, null, 60e-12, 0.25), waves, late, period


@pytest.mark.parametrize("null", [0.1, 0.45, 0.9])
@pytest.mark.parametrize("ref2_edge, clocks", [(0, 2), (1, 9)])
def test_timing_plan_places_the_first_pulse_and_fdiv(null, ref2_edge, clocks):
    plan, waves, late, period = plan_for(null, ref2_edge, clocks)
    pulse_edge = plan.first_pulse - 60e-12
    shifted = waves.ref + plan.ref_delay
    assert np.min(np.abs(shifted - pulse_edge)) < 1e-15
    assert 0 <= plan.ref_delay < 1.6e-9

    # arrival phase of the first pulse, in its side's frame
    before = waves.ring[waves.ring <= plan.first_pulse][-1]
    shift = 0.5 if plan.side == "b" else 0.0
    assert ((plan.first_pulse - before) / period + shift) % 1.0 == pytest.approx((null + 0.25) % 1.0, abs=1e-9)

    # ref2 toggles before the pulse, and its parity gives the side
    refs = shifted[shifted > plan.release]
    edge = int(np.argmin(np.abs(refs - pulse_edge)))
    assert edge >= late.ref2_edge
    assert (edge - late.ref2_edge) % 2 == (1 if plan.side == "b" else 0)

    # release midway between divider clocks, pump after the first edges, fdiv within half a period
    clocks = waves.clk_div
    index = np.searchsorted(clocks, plan.release)
    assert plan.release == pytest.approx(0.5 * (clocks[index - 1] + clocks[index]))
    assert abs(plan.expected_error) <= 0.5 * period + 1e-15
    assert plan.cp_enable > plan.release


def test_timing_plan_fails_when_the_dividers_cannot_line_up():
    # ref2 first rises a whole reference period after fdiv, whatever the release
    with pytest.raises(common.BenchError):
        plan_for(0.45, 1, 2)
