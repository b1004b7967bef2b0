# ----------------------------------------------------------------------------
# test_loop_slope.py    jitter rows at the steps' or the advance's slope
# ----------------------------------------------------------------------------

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from gumlock import model
from gumlock.bench import common, loop
from gumlock.bench import model as model_bench
from gumlock.measure import StepRecovery
from gumlock.model.parameters import Fit, NoiseSources

CASES = Path(__file__).parent / "cases"
MODEL_SLOPES = (0.10, 0.096)
FITTED = 1 - math.sqrt(0.90 * 0.904)


@pytest.fixture
def bench(monkeypatch):
    fit = Fit.from_json(CASES / "model_fit_tt.json")
    noise = NoiseSources.from_json(CASES / "model_noise_tt.json")
    monkeypatch.setattr(model_bench, "noise_estimates", lambda ctx, fitted, code: {15: noise, 16: noise})
    return SimpleNamespace(fit=fit, noise=noise, found=SimpleNamespace(fitted={15: fit, 16: fit}))


def shares_for(slope, pulses=12):
    return 1 - (1 - slope) ** pulses


# ----------------------------------------------------------------------------
# Slope scale
# ----------------------------------------------------------------------------

def test_scale_takes_the_advance_where_it_is_lower():
    steps = [shares_for(0.09), shares_for(0.08)]
    closed, fitted, scale = loop.closed_slope_scale(steps, MODEL_SLOPES, 0.05)
    assert closed == pytest.approx(0.08)
    assert fitted == pytest.approx(FITTED)
    assert scale == pytest.approx(0.05 / FITTED)


def test_scale_takes_the_steps_where_they_are_lower():
    for steps in ([shares_for(0.03), shares_for(0.06)], [shares_for(0.06), shares_for(0.03)]):
        closed, _, scale = loop.closed_slope_scale(steps, MODEL_SLOPES, 0.05)
        assert closed == pytest.approx(0.03)
        assert scale == pytest.approx(0.03 / FITTED)


def test_scale_stays_at_one_above_the_models_slope():
    assert loop.closed_slope_scale([1.0, 1.02], MODEL_SLOPES, 0.3)[2] == 1.0
    # steps recovered in full leave the advance alone to take it down
    assert loop.closed_slope_scale([1.0, 1.02], MODEL_SLOPES, 0.05)[2] == pytest.approx(0.05 / FITTED)


@pytest.mark.parametrize("advance", [0.0, -0.1, 1.0, math.nan, math.inf, "0.2", True])
def test_scale_rejects_a_garbled_advance(advance):
    with pytest.raises(common.BenchError, match="advance"):
        loop.closed_slope_scale([0.5, 0.6], MODEL_SLOPES, advance)


# ----------------------------------------------------------------------------
# Jitter rows
# ----------------------------------------------------------------------------

def jitter(bench, step_slope, advances):
    steps = [StepRecovery(shares_for(step_slope), 1.0, 0.0)] * 2
    return loop.jitter_at_closed_slope(None, bench.found, 7, (steps, steps), bench.fit, advances)


def budget_total(bench, slope):
    even, odd = model.linearise(bench.fit).slopes
    fitted = 1 - math.sqrt((1 - even) * (1 - odd))
    return model.budget(bench.fit, bench.noise, slope_scale=min(1.0, slope / fitted))["total"] * 1e12


def test_rows_take_the_advance_where_it_is_lower(bench):
    even, odd = model.linearise(bench.fit).slopes
    fitted = 1 - math.sqrt((1 - even) * (1 - odd))
    step, low = 0.8 * fitted, 0.3 * fitted
    figures = jitter(bench, step, {15: low, 16: 0.5 * fitted})
    assert figures["closed_slope"] == pytest.approx(step)
    assert figures["closed_slope_scale_7p5"] == pytest.approx(0.3)
    assert figures["closed_slope_scale_8"] == pytest.approx(0.5)
    assert figures["jitter_4g69_closed_ps"] == pytest.approx(budget_total(bench, low))
    assert figures["jitter_5g_closed_ps"] == pytest.approx(budget_total(bench, 0.5 * fitted))
    assert figures["jitter_4g69_closed_ps"] > figures["jitter_5g_closed_ps"] > budget_total(bench, step)


def test_rows_take_the_steps_where_they_are_lower(bench):
    even, odd = model.linearise(bench.fit).slopes
    fitted = 1 - math.sqrt((1 - even) * (1 - odd))
    step = 0.3 * fitted
    figures = jitter(bench, step, {15: 0.8 * fitted, 16: 0.9 * fitted})
    assert figures["closed_slope_scale_7p5"] == pytest.approx(0.3)
    assert figures["closed_slope_scale_8"] == pytest.approx(0.3)
    assert figures["jitter_4g69_closed_ps"] == pytest.approx(budget_total(bench, step))
    assert figures["jitter_5g_closed_ps"] == pytest.approx(budget_total(bench, step))


@pytest.mark.parametrize("advances", [{15: 0.2}, {15: 0.2, 16: 0.2, 14: 0.2}, {15: 0.2, 16: 0.0},
                                      {15: math.nan, 16: 0.2}, {15: 0.2, 16: 1.5}])
def test_rows_refuse_garbled_advances(bench, advances):
    with pytest.raises(common.BenchError):
        jitter(bench, 0.05, advances)
