# ----------------------------------------------------------------------------
# test_bench_measure.py    measurements inside the command benches
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gumlock.bench import common
from gumlock.measure import MeasureError
from gumlock.bench.injection import Curve, pulses, side_check, stable_null, vctrl_for
from gumlock.bench.loop import equilibrium_tolerance, vctrl_span
from gumlock.measure import edge_means
from gumlock.bench.ring_band import gain_within_cover, oscillator_gain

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


def test_gain_within_cover_in_a_gap():
    grid = [0.15, 0.35, 0.55]
    curves = {0: [5.0e9, 5.5e9, 6.0e9], 1: [3.6e9, 3.8e9, 4.0e9]}

    # 4.7 GHz lies between the bands, which a negative margin reports
    assert gain_within_cover(grid, curves, 4.7e9, -12.6) is None
    band, _, gain = gain_within_cover(grid, curves, 5.5e9, -12.6)
    assert (band, gain) == (0, pytest.approx(2.5e9))

    # a gap with a margin that is not negative cannot be
    for margin in (0.0, 3.2, float("nan")):
        with pytest.raises(common.BenchError):
            gain_within_cover(grid, curves, 4.7e9, margin)


def test_edge_means_of_a_ramp():
    time = np.linspace(0, 4e-9, 4001)
    value = time * 1e9
    centres, means = edge_means(time, value, np.array([0, 1e-9, 3e-9]))
    assert list(np.round(centres * 1e9, 6)) == [0.5, 2.0]
    assert list(np.round(means, 4)) == [0.5, 2.0]


def test_vctrl_span_half_lock_range():
    # 0.0628 rad a pulse at 625 MHz locks over 6.25 MHz, half of that at 2.5 GHz/V
    span = vctrl_span(0.02 * np.pi, 2.5e9)
    assert span == pytest.approx(0.5 * 0.01 * 625e6 / 2.5e9)


def test_equilibrium_tolerance_half_lock_range_at_the_slope():
    # 0.0628 rad a pulse is 0.01 cycle; half of it at a slope of 0.1 a pulse
    # is 0.05 cycle of the ring, 10 ps at 5 GHz
    assert equilibrium_tolerance(0.02 * np.pi, 0.1, 5e9) == pytest.approx(10e-12)
    assert equilibrium_tolerance(0.02 * np.pi, 0.2, 5e9) == pytest.approx(5e-12)
    for garbled in ((0.0, 0.1, 5e9), (0.02, -0.1, 5e9), (0.02, float("nan"), 5e9)):
        with pytest.raises(common.BenchError):
            equilibrium_tolerance(*garbled)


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


def test_edge_means_without_samples_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        edge_means(time, time, np.array([0.31e-9, 0.32e-9]))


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


# ----------------------------------------------------------------------------
# A run that stops on a timestep too small runs once more at the finer step
# ----------------------------------------------------------------------------

def _fake_runs(monkeypatch, failures):
    from gumlock import spice
    from gumlock.bench import common
    decks = []

    def fake_run(ctx, name, body, seconds_cap=None):
        decks.append((name, body))
        if failures:
            raise spice.SimulationError(f"{name}: {failures.pop(0)}")
        return name, "done"

    monkeypatch.setattr(spice, "run", fake_run)
    return common, decks


def test_timestep_failure_reruns_at_finer_step(monkeypatch):
    common, decks = _fake_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 1.6785e-09"])
    ctx = object()
    monkeypatch.setattr(common, "transient", lambda ctx: ctx)
    assert common.run_transient(ctx, "run", "x\ntran 2p 1.9e-08 0 3p uic\n") == ("run_2p", "done")
    assert decks[1][1] == "x\ntran 2p 1.9e-08 0 2p uic\n"


def test_timestep_failure_at_4p_steps_down_through_3p(monkeypatch):
    common, decks = _fake_runs(monkeypatch, ["Timestep too small", "Timestep too small"])
    monkeypatch.setattr(common, "transient", lambda ctx: ctx)
    assert common.run_transient(None, "run", "tran 2p 1e-08 0 4p uic\n") == ("run_2p", "done")
    assert [deck for _, deck in decks] == ["tran 2p 1e-08 0 4p uic\n", "tran 2p 1e-08 0 3p uic\n",
                                           "tran 2p 1e-08 0 2p uic\n"]


def test_other_failure_and_second_timestep_failure_raise(monkeypatch):
    from gumlock import spice
    common, _ = _fake_runs(monkeypatch, ["exit code 1"])
    monkeypatch.setattr(common, "transient", lambda ctx: ctx)
    with pytest.raises(spice.SimulationError):
        common.run_transient(None, "run", "tran 2p 1e-08 0 3p uic\n")
    common, _ = _fake_runs(monkeypatch, ["Timestep too small", "Timestep too small"])
    monkeypatch.setattr(common, "transient", lambda ctx: ctx)
    with pytest.raises(spice.SimulationError):
        common.run_transient(None, "run", "tran 2p 1e-08 0 3p uic\n")


# ----------------------------------------------------------------------------
# Band search jumps towards the target
# ----------------------------------------------------------------------------

def _bands(numbers):
    return {b: [8e9 * 0.9 ** b * scale for scale in (0.85, 1.0, 1.15)] for b in numbers}


def test_next_band_jumps_both_ways():
    from gumlock.bench.injection import next_band
    assert next_band(_bands([5, 6, 7]), 8e9 * 0.9 ** 10) == 10
    assert next_band(_bands([5, 6, 7]), 8e9 * 0.9 ** 2) == 2
    assert next_band(_bands([6]), 8e9 * 0.9 ** 10) == 7


def test_next_band_stops_beyond_the_ends():
    from gumlock.bench.injection import next_band
    assert next_band(_bands([0, 1, 2]), 9e9) is None
    assert next_band(_bands([13, 14, 15]), 1e9) is None


# ----------------------------------------------------------------------------
# The start's operating point takes the ring's kick as a nodeset
# ----------------------------------------------------------------------------

def test_starting_state_nodeset_and_ic(monkeypatch):
    from gumlock import spice
    seen = {}

    def fake_run(ctx, name, body, seconds_cap=None):
        seen["body"] = body
        return name, "xtop.xring.p1 = 3.500000e-01\nxtop.vctrl = 3.800000e-01\nvdd = 7.000000e-01\n"

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(common, "with_netlist", lambda ctx, text: ctx)
    ctx = type("Ctx", (), {"netlist_text": "", "corner": type("Corner", (), {"vdd": 0.7})()})()
    body = "Vdd vdd 0 0.7\nXtop vdd 0 gumlock\n.ic v(old)=1\n.control\ntran 2p 1n\n.endc\n"
    kick = {"xtop.xring.p1": 0.6, "xtop.xring.n1": 0.1, "xtop.xloopfilter.zero": 0.38}
    state = common.starting_state(ctx, "run", body, {}, kick)
    assert ".nodeset v(xtop.xring.n1)=0.105 v(xtop.xring.n2)=0.56" in seen["body"] and "\n.control\nop" in seen["body"]
    assert "v(old)" not in seen["body"] and "zero" not in seen["body"]
    # the kick overrides the operating point, every other printed node keeps its value
    assert ".ic v(xtop.xring.p1)=0.6" in state and ".ic v(xtop.vctrl)=0.38" in state
    assert ".ic v(vdd)=0.7" in state


def test_intended_sides_follow_the_ref2_edge():
    from gumlock.bench.injection import intended_sides
    period = 1 / common.F_REF
    ref = np.arange(6) * period
    # ref2 rises 220 ps after every second reference edge, as at ss
    ref2 = ref[::2] + 220e-12
    assert intended_sides(ref, ref2, 1) == ["a", "b", "a", "b", "a", "b"]
    # the other phase of ref2
    assert intended_sides(ref, ref[1::2] + 60e-12, 1) == ["b", "a", "b", "a", "b", "a"]
    # a ref2 edge late in the half period still belongs to the edge before it
    assert intended_sides(ref, ref[::2] + 0.49 * period, 1) == ["a", "b", "a", "b", "a", "b"]
    assert intended_sides(ref, ref2, 0) == ["a"] * 6


def test_starting_state_tries_nodesets_when_the_point_fails(monkeypatch):
    from gumlock import spice
    decks = []

    def fake_run(ctx, name, body, seconds_cap=None):
        decks.append((name, body))
        if len(decks) < 3:
            raise spice.SimulationError(f"{name}: Error: The operating point could not be simulated successfully.")
        return name, "vdd = 7.000000e-01\n"

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(common, "with_netlist", lambda ctx, text: ctx)
    ctx = type("Ctx", (), {"netlist_text": "", "corner": type("Corner", (), {"vdd": 0.7})()})()
    body = "Vdd vdd 0 0.7\nXtop vdd 0 gumlock\n.control\ntran 2p 1n\n.endc\n"
    common.starting_state(ctx, "run", body, {}, {"xtop.xring.p1": 0.6, "xtop.xring.n1": 0.1})
    assert [name for name, _ in decks] == ["run", "run_guess1", "run_guess2"]
    assert "v(xtop.xring.p4)=0.105" in decks[0][1] and "v(xtop.xring.n4)=0.56" in decks[0][1]
    assert ".nodeset v(xtop.xring.n1)=0.1 v(xtop.xring.p1)=0.6\n" in decks[1][1]
    assert ".nodeset" not in decks[2][1]

    # a fourth failure is not retried
    decks.clear()
    monkeypatch.setattr(spice, "run", lambda *args, **kw: (_ for _ in ()).throw(
        spice.SimulationError("run: The operating point could not be simulated successfully.")))
    with pytest.raises(spice.SimulationError):
        common.starting_state(ctx, "run", body, {}, {"xtop.xring.p1": 0.6, "xtop.xring.n1": 0.1})


def test_releases_midway_and_before_reference_edges():
    from gumlock.bench.loop import releases
    clocks = np.arange(5) * 213e-12
    found = releases(clocks, np.array([110e-12, 235e-12, 800e-12]))
    midway = [106.5e-12, 319.5e-12, 532.5e-12, 745.5e-12]
    assert np.allclose(found, sorted(midway + [70e-12, 760e-12]), rtol=0, atol=1e-15)
    # 235 ps lies 22 ps after a clock, so 40 ps before it is too near the clock before
    assert not np.any(np.isclose(found, 195e-12, rtol=0, atol=1e-15))


def test_intended_sides_reject_garbled_edges():
    from gumlock.bench.injection import intended_sides
    ref = np.arange(4) / common.F_REF
    with pytest.raises(common.BenchError):
        intended_sides(ref, np.array([]), 1)
    with pytest.raises(common.BenchError):
        intended_sides(ref, np.array([float("nan")]), 1)


def test_releases_reject_garbled_clocks():
    from gumlock.bench.loop import releases
    for clocks in ([], [1e-10], [2e-10, 1e-10], [1e-10, float("nan")]):
        with pytest.raises(common.BenchError):
            releases(np.array(clocks), np.array([5e-11]))


def test_next_band_rejects_nothing_measured():
    from gumlock.bench.injection import next_band
    with pytest.raises(common.BenchError):
        next_band({}, 4.6875e9)


def test_stable_null_at_phase_zero():
    # the varying part -sin(2 pi phase) falls through zero at exactly 0
    null = stable_null(lambda phase: -np.sin(2 * np.pi * phase), 721)
    assert min(null, 1 - null) == pytest.approx(0.0, abs=1e-6)



# ----------------------------------------------------------------------------
# Nodesets of the start
# ----------------------------------------------------------------------------

def test_ring_guesses_carry_the_kick_round_the_ring_at_shares_of_vdd():
    whole, kicked, plain = common.ring_guesses({"xtop.xring.p1": 0.6, "xtop.xring.n1": 0.1, "xtop.zero": 0.35}, 0.665)
    levels = dict(item.split("=") for item in whole.split())
    assert float(levels["v(xtop.xring.p1)"]) == pytest.approx(0.532)
    assert float(levels["v(xtop.xring.n1)"]) == pytest.approx(0.09975)
    assert float(levels["v(xtop.xring.p2)"]) == pytest.approx(0.09975)
    assert float(levels["v(xtop.xring.n4)"]) == pytest.approx(0.532)
    assert len(levels) == 8
    assert kicked == "v(xtop.xring.n1)=0.1 v(xtop.xring.p1)=0.6"
    assert plain == ""

    # the opposite kick turns every level over
    whole, _, _ = common.ring_guesses({"xring.p1": 0.1, "xring.n1": 0.6}, 0.7)
    levels = dict(item.split("=") for item in whole.split())
    assert float(levels["v(xring.p1)"]) == pytest.approx(0.105)
    assert float(levels["v(xring.p2)"]) == pytest.approx(0.56)


def test_ring_guesses_without_ring_nodes_give_the_plain_point():
    assert common.ring_guesses({"xtop.zero": 0.35}, 0.7) == [""]


def test_point_guess_takes_nodes_only():
    from gumlock.bench.common import point_guess
    guess = point_guess({"xtop.vtail": 0.2512345678, "vdd#branch": -1e-3, "a": 0.7, "n.x#dnode": 0.1})
    assert guess == "v(a)=0.7 v(xtop.vtail)=0.251235"
    with pytest.raises(common.BenchError):
        point_guess({"vdd#branch": 1e-3})


def test_releases_at_a_shorter_clearance():
    from gumlock.bench.loop import releases
    clocks = np.arange(3) * 213e-12
    # 40 ps before the edge at 85 ps lies 45 ps after the clock, too near; 30 ps before does not
    assert not np.any(np.isclose(releases(clocks, np.array([85e-12])), 45e-12, rtol=0, atol=1e-15))
    assert np.any(np.isclose(releases(clocks, np.array([85e-12]), 30e-12), 55e-12, rtol=0, atol=1e-15))


# ----------------------------------------------------------------------------
# Reference with phase steps
# ----------------------------------------------------------------------------

def test_reference_edges_follow_the_steps():
    period = 1 / common.F_REF
    points = common.reference_edges(0.1e-9, 6e-9, [(2.0e-9, 2e-12), (4.0e-9, -2e-12)])
    rises = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after == 1]
    assert rises[0] == pytest.approx(0.1e-9)
    assert rises[1] == pytest.approx(0.1e-9 + period)
    assert rises[2] == pytest.approx(0.1e-9 + 2 * period + 2e-12)
    assert rises[3] == pytest.approx(0.1e-9 + 3 * period)
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))


def test_reference_edges_without_steps_match_the_pulse_source():
    period = 1 / common.F_REF
    points = common.reference_edges(0.0, 3.3e-9, [])
    assert points[:4] == [(0.0, 0.0), (pytest.approx(20e-12), 1.0), (pytest.approx(0.5 * period), 1.0),
                          (pytest.approx(0.5 * period + 20e-12), 0.0)]


def test_reference_step_too_large_fails():
    with pytest.raises(common.BenchError):
        common.reference_edges(0.1e-9, 6e-9, [(2.0e-9, 0.5e-9)])
    with pytest.raises(common.BenchError):
        common.reference_edges(-1e-12, 6e-9, [])


def test_pfd_trend_of_a_closing_error():
    from gumlock.bench.loop import pfd_trend
    ref2 = np.arange(12) * 3.2e-9 + 1e-9
    errors = np.linspace(8e-12, -3e-12, 12)
    trend = pfd_trend(ref2 + errors, ref2, 0.5e-9)
    assert len(trend) == 6
    assert trend[0] == pytest.approx(errors[:2].mean()) and trend[-1] == pytest.approx(errors[-2:].mean())
    with pytest.raises(common.BenchError):
        pfd_trend(ref2 + errors, ref2, ref2[-2])


def test_step_figures_take_the_larger_gap_in_both_orders():
    from gumlock.bench.loop import step_figures
    from gumlock.measure import StepRecovery
    near = [StepRecovery(0.90, 1.0, 0.001), StepRecovery(0.80, 1.1, 0.002)]
    model = [StepRecovery(0.95, 1.0, 0.0005), StepRecovery(0.50, 1.0, 0.005)]
    found = step_figures(near, model, True)
    assert found["step_recovery_plus_pct"] == pytest.approx(90.0)
    assert found["step_recovery_minus_pct"] == pytest.approx(80.0)
    assert found["model_step_recovery_minus_pct"] == pytest.approx(50.0)
    assert found["step_model_gap_pts"] == pytest.approx(30.0)
    swapped = step_figures(near[::-1], model[::-1], True)
    assert swapped["step_model_gap_pts"] == pytest.approx(30.0)
    assert swapped["step_recovery_plus_pct"] == pytest.approx(80.0)


def test_step_figures_withheld_when_unlocked_or_slipping():
    from gumlock.bench.loop import step_figures
    from gumlock.measure import StepRecovery
    good = [StepRecovery(0.90, 1.0, 0.001), StepRecovery(0.88, 1.1, 0.001)]
    slipping = [StepRecovery(5.6, -0.22, -0.04), StepRecovery(-7.7, 2.54, -0.08)]
    assert step_figures(good, good, False) == {}
    assert step_figures(slipping, good, True) == {}
    with pytest.raises(common.BenchError):
        step_figures(good[:1], good, True)


def test_step_slope_inverts_a_geometric_decay():
    from gumlock.bench.loop import step_slope
    for slope in (0.15, 0.046, 0.3):
        share = 1 - (1 - slope) ** 12
        assert step_slope(share) == pytest.approx(slope, rel=1e-12)
    # 85 % in 12 pulses is a slope just under 0.15, not half or twice it
    assert step_slope(0.85) == pytest.approx(0.1462, abs=2e-4)
    assert step_slope(1.0) == math.inf and step_slope(1.046) == math.inf
    assert step_slope(0.0) == 0.0 and step_slope(-0.2) == 0.0


@pytest.mark.parametrize("share", [math.nan, math.inf, None, "0.8", True])
def test_step_slope_rejects_garbled_share(share):
    from gumlock.bench.loop import step_slope
    with pytest.raises(common.BenchError):
        step_slope(share)


def test_closed_slope_scale_takes_the_lower_step_in_both_orders():
    from gumlock.bench.loop import closed_slope_scale, step_slope
    model_slopes = (0.10, 0.096)
    fitted = 1 - math.sqrt(0.90 * 0.904)
    for shares in ([0.43, 0.189], [0.189, 0.43]):
        closed, model_slope, scale = closed_slope_scale(shares, model_slopes)
        assert closed == pytest.approx(step_slope(0.189))
        assert model_slope == pytest.approx(fitted)
        assert scale == pytest.approx(step_slope(0.189) / fitted)
    # steps that recover more than the model's slope leave it as it is
    closed, _, scale = closed_slope_scale([0.95, 1.05], model_slopes)
    assert scale == 1.0 and closed > fitted
    assert closed_slope_scale([1.02, 1.1], model_slopes)[2] == 1.0


@pytest.mark.parametrize("shares, slopes", [([0.5], (0.1, 0.1)), ([0.5, 0.6, 0.7], (0.1, 0.1)),
                                            ([0.5, 0.6], (0.1,)), ([0.5, 0.6], (0.1, math.nan)),
                                            ([0.5, 0.6], (0.0, 0.1)), ([0.5, 0.6], (0.1, 1.2)),
                                            ([0.5, math.nan], (0.1, 0.1))])
def test_closed_slope_scale_rejects_garbled_input(shares, slopes):
    from gumlock.bench.loop import closed_slope_scale
    with pytest.raises(common.BenchError):
        closed_slope_scale(shares, slopes)


def test_jitter_at_closed_slope_takes_the_steps_slope_down(monkeypatch):
    """Steps that recover more than the model's own slope leave the model's
    jitter as it is; weak steps raise it at both frequencies."""
    from pathlib import Path
    from types import SimpleNamespace
    from gumlock import model
    from gumlock.bench import loop, model as model_bench
    from gumlock.measure import StepRecovery
    from gumlock.model.parameters import Fit, NoiseSources
    cases = Path(__file__).parent / "cases"
    fit = Fit.from_json(cases / "model_fit_tt.json")
    noise = NoiseSources.from_json(cases / "model_noise_tt.json")
    found = SimpleNamespace(fitted={15: fit, 16: fit})
    monkeypatch.setattr(model_bench, "noise_estimates", lambda ctx, fitted, code: {15: noise, 16: noise})
    own = model.budget(fit, noise)["total"] * 1e12

    strong = [StepRecovery(1.0, 1.0, 0.0), StepRecovery(1.02, 1.0, 0.0)]
    figures = loop.jitter_at_closed_slope(None, found, 7, (strong, strong), fit)
    assert figures["closed_slope_scale"] == 1.0
    assert "closed_slope" not in figures
    assert figures["jitter_5g_closed_ps"] == pytest.approx(own)

    weak = [StepRecovery(0.43, 1.0, 0.0), StepRecovery(0.189, 1.0, 0.0)]
    figures = loop.jitter_at_closed_slope(None, found, 7, (weak, strong), fit)
    assert figures["closed_slope"] == pytest.approx(loop.step_slope(0.189))
    assert figures["closed_slope_scale"] < 0.5
    assert figures["jitter_5g_closed_ps"] > 1.2 * own
    assert figures["jitter_4g69_closed_ps"] == pytest.approx(figures["jitter_5g_closed_ps"])
