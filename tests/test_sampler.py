# ----------------------------------------------------------------------------
# test_sampler.py    crossing search, offsets and kickback of the sampler bench
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from gumlock.bench import sampler

CASES = Path(__file__).parent / "cases" / "sampler"
PS = 1e-12


# ----------------------------------------------------------------------------
# Design value
# ----------------------------------------------------------------------------

def test_design_aperture_known_answer():
    assert sampler.design_aperture((CASES / "sampler_good.sp").read_text()) == pytest.approx(0.5 * PS)


@pytest.mark.parametrize("name", ["sampler_no_aperture.sp", "sampler_garbled_aperture.sp", "sampler_outside.sp"])
def test_design_aperture_missing_or_garbled_fails(name):
    with pytest.raises(sampler.SamplerError):
        sampler.design_aperture((CASES / name).read_text())


def test_design_aperture_without_sampler_fails():
    with pytest.raises(sampler.SamplerError):
        sampler.design_aperture(".subckt outbuf vdd vss inp inn out\n.ends outbuf\n")


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def tap(slew=30e9, frequency=5e9, level=0.25):
    """A sine pair whose difference crosses zero with the given slew."""
    time = np.linspace(0, 2e-9, 40001)
    amplitude = slew / (2 * math.pi * frequency)
    difference = amplitude * np.sin(2 * math.pi * frequency * time)
    return time, level + 0.5 * difference, level - 0.5 * difference


def test_tap_slew_known_answer():
    time, plus, minus = tap(slew=30e9, level=0.25)
    slew, level = sampler.tap_slew(time, plus, minus, 0.1e-9)
    assert slew == pytest.approx(30e9, rel=1e-3)
    assert level == pytest.approx(0.25, abs=1e-6)


def test_tap_slew_catches_a_factor_of_two():
    time, plus, minus = tap(slew=60e9)
    assert sampler.tap_slew(time, plus, minus, 0.1e-9)[0] == pytest.approx(60e9, rel=1e-3)


def test_tap_slew_with_nan_or_too_few_crossings_fails():
    time, plus, minus = tap()
    broken = plus.copy()
    broken[100] = float("nan")
    with pytest.raises(sampler.SamplerError):
        sampler.tap_slew(time, broken, minus, 0.1e-9)
    with pytest.raises(sampler.SamplerError):
        sampler.tap_slew(time, plus, minus, 1.9e-9)


def ramp_and_clock():
    """A clock rising at 1 ns and 2 ns, a ramp rising 3 ps after the first
    edge and falling 2 ps before the second."""
    time = np.linspace(0, 3e-9, 300001)
    clock = np.where((time % 1e-9 > 0) & (time > 0.5e-9) & (time % 1e-9 < 0.05e-9), 0.7, 0.0)
    difference = np.full_like(time, -0.3)
    difference = np.where(time > 1.003e-9, 0.3, difference)
    ramp = (time - 1.003e-9) * 30e9
    difference = np.where(abs(time - 1.003e-9) < 10e-12, ramp, difference)
    difference = np.where(time > 1.5e-9, 0.3, difference)
    falling = -(time - 1.998e-9) * 30e9
    difference = np.where(abs(time - 1.998e-9) < 10e-12, falling, difference)
    difference = np.where(time > 2.008e-9, -0.3, difference)
    return time, clock, difference


def test_crossing_offsets_known_answer():
    time, clock, difference = ramp_and_clock()
    edges = sampler.clock_edges(time, clock, 0.7, 2)
    assert edges == pytest.approx([1e-9, 2e-9], abs=0.02 * PS)
    offsets = sampler.crossing_offsets(time, difference, edges, ["rise", "fall"])
    assert offsets[0] == pytest.approx(3 * PS, abs=0.02 * PS)
    assert offsets[1] == pytest.approx(-2 * PS, abs=0.02 * PS)


def test_crossing_offsets_with_swapped_directions_fails():
    time, clock, difference = ramp_and_clock()
    edges = sampler.clock_edges(time, clock, 0.7, 2)
    with pytest.raises(sampler.SamplerError):
        sampler.crossing_offsets(time, difference, edges, ["fall", "rise"])


def test_missing_clock_edges_fail():
    time, clock, _ = ramp_and_clock()
    with pytest.raises(sampler.SamplerError):
        sampler.clock_edges(time, clock, 0.7, 3)


@pytest.mark.parametrize("direction, source", [("rise", 1e-9), ("fall", 2e-9)])
def test_pin_lag_known_answer(direction, source):
    # the ramp and clock case crosses 3 ps after 1 ns rising and 2 ps before
    # 2 ns falling
    time, _, difference = ramp_and_clock()
    lag = sampler.pin_lag(time, difference, source, direction)
    assert lag == pytest.approx(3 * PS if direction == "rise" else -2 * PS, abs=0.02 * PS)


def test_pin_lag_with_the_wrong_direction_or_too_far_fails():
    time, _, difference = ramp_and_clock()
    with pytest.raises(sampler.SamplerError):
        sampler.pin_lag(time, difference, 1e-9, "fall")
    with pytest.raises(sampler.SamplerError):
        sampler.pin_lag(time, difference, 1.2e-9, "rise")
    with pytest.raises(sampler.SamplerError):
        sampler.pin_lag(time, np.full_like(time, 0.3), 1e-9, "rise")


def test_decisions_read_and_unclear_outputs_fail():
    time = np.array([0.0, 1.0, 2.0])
    early = np.array([0.7, 0.0, 0.35])
    early_n = np.array([0.0, 0.7, 0.35])
    assert sampler.decisions(time, early, early_n, [0.0, 1.0], 0.7) == [True, False]
    with pytest.raises(sampler.SamplerError):
        sampler.decisions(time, early, early_n, [2.0], 0.7)
    with pytest.raises(sampler.SamplerError):
        sampler.decisions(time, np.array([0.7, float("nan"), 0.0]), early_n, [1.0], 0.7)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def bisect(threshold, direction, steps=8):
    bracket = sampler.Bracket(-3 * PS, 3 * PS)
    for _ in range(steps):
        offset = bracket.middle
        # a rising ramp reads early while it crosses before the threshold
        early = offset < threshold if direction == "rise" else offset > threshold
        bracket = sampler.narrowed(bracket, offset, direction, early)
    return sampler.settled(bracket)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_bisection_finds_a_known_threshold(direction):
    assert bisect(1.234 * PS, direction) == pytest.approx(1.234 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("threshold, direction", [(7, "rise"), (-7, "rise"), (7, "fall"), (-7, "fall")])
def test_bisection_outside_its_bracket_fails(threshold, direction):
    with pytest.raises(sampler.SamplerError):
        bisect(threshold * PS, direction)


def search(threshold, direction):
    # as the bench's loops run, opening a bracket when its threshold is beyond
    bracket = sampler.Bracket(-3 * PS, 3 * PS)
    steps = sampler.OPENINGS * math.ceil(math.log2(6 * PS / sampler.RESOLUTION)) + sampler.EXTRA_STEPS
    for _ in range(steps):
        if sampler.finished(bracket):
            break
        offset = bracket.middle
        early = offset < threshold if direction == "rise" else offset > threshold
        bracket = sampler.extended(sampler.narrowed(bracket, offset, direction, early), 6 * PS)
    return sampler.settled(bracket)


@pytest.mark.parametrize("threshold", [4.2, -5.3, 0.7, 11.4])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_search_opens_the_bracket(threshold, direction):
    assert search(threshold * PS, direction) == pytest.approx(threshold * PS, abs=0.5 * sampler.RESOLUTION)


@pytest.mark.parametrize("threshold", [40, -40])
def test_search_far_beyond_the_bracket_fails(threshold):
    with pytest.raises(sampler.SamplerError):
        search(threshold * PS, "rise")


def test_extended_leaves_open_or_settled_brackets():
    wide = sampler.Bracket(-1 * PS, 1 * PS, True, False)
    assert sampler.extended(wide, 6 * PS) == wide
    both = sampler.Bracket(0.0, 0.1 * PS, True, True)
    assert sampler.extended(both, 6 * PS) == both
    assert sampler.extended(sampler.Bracket(2.8 * PS, 3 * PS, True, False), 6 * PS).high == pytest.approx(9 * PS)
    assert sampler.extended(sampler.Bracket(-3 * PS, -2.8 * PS, False, True), 6 * PS).low == pytest.approx(-9 * PS)


def test_bisection_too_short_fails():
    with pytest.raises(sampler.SamplerError):
        bisect(0.3 * PS, "rise", steps=3)


def test_contradicting_decisions_fail():
    bracket = sampler.narrowed(sampler.Bracket(-3 * PS, 3 * PS), 1 * PS, "rise", False)
    with pytest.raises(sampler.SamplerError):
        sampler.narrowed(bracket, 2 * PS, "rise", True)
    with pytest.raises(sampler.SamplerError):
        sampler.narrowed(bracket, 0.0, "sideways", True)


@pytest.mark.parametrize("direction, early", [("rise", True), ("fall", False)])
def test_small_contradiction_leaves_the_threshold_between(direction, early):
    # read before the aperture 0.05 ps beyond the upper end
    bracket = sampler.Bracket(-1 * PS, 0.2 * PS, True, True)
    found = sampler.narrowed(bracket, 0.25 * PS, direction, early)
    assert (found.low, found.high) == pytest.approx((0.2 * PS, 0.25 * PS))
    assert sampler.settled(found) == pytest.approx(0.225 * PS)


@pytest.mark.parametrize("direction, early", [("rise", False), ("fall", True)])
def test_small_contradiction_below_the_lower_end(direction, early):
    bracket = sampler.Bracket(-0.2 * PS, 1 * PS, True, True)
    found = sampler.narrowed(bracket, -0.28 * PS, direction, early)
    assert (found.low, found.high) == pytest.approx((-0.28 * PS, -0.2 * PS))


def test_decision_beyond_the_bracket_moves_nothing():
    # a late read far above the bracket says nothing about its upper end
    found = sampler.narrowed(sampler.Bracket(-1 * PS, 1 * PS), 5 * PS, "rise", False)
    assert (found.low, found.high, found.moved_high) == (-1 * PS, 1 * PS, False)


def test_offset_free_known_answer_and_sign():
    # an input offset moves the rising ramp's threshold earlier and the
    # falling one's later
    aperture, offset = sampler.offset_free(0.5 * PS, 1.5 * PS)
    assert aperture == pytest.approx(1.0 * PS)
    assert offset == pytest.approx(0.5 * PS)
    assert sampler.offset_free(1.5 * PS, 0.5 * PS)[1] == pytest.approx(-0.5 * PS)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_offset_figures_known_answer():
    sigma, worst = sampler.offset_figures([0.3 * PS, -0.4 * PS, 0.0, 0.5 * PS])
    assert sigma == pytest.approx(math.sqrt((0.09 + 0.16 + 0.25) / 4) * PS)
    assert worst == pytest.approx(0.5 * PS)


@pytest.mark.parametrize("values", [[-0.9, 0.2, 0.5], [0.5, 0.2, -0.9]])
def test_offset_worst_in_both_orders(values):
    assert sampler.offset_figures([value * PS for value in values])[1] == pytest.approx(-0.9 * PS)


def test_offset_figures_garbled_or_missing_fail():
    with pytest.raises(sampler.SamplerError):
        sampler.offset_figures([0.1 * PS])
    with pytest.raises(sampler.SamplerError):
        sampler.offset_figures([0.1 * PS, float("nan")])


@pytest.mark.parametrize("apertures, code", [({0: 0.4, 1: 2.9, 2: -0.8}, 1), ({0: -0.8, 1: 0.4, 2: 2.9}, 2)])
def test_aperture_error_in_both_orders(apertures, code):
    error, found = sampler.aperture_error({key: value * PS for key, value in apertures.items()}, 0.5 * PS)
    assert error == pytest.approx(2.4 * PS)
    assert found == code


def test_aperture_error_garbled_or_missing_fails():
    with pytest.raises(sampler.SamplerError):
        sampler.aperture_error({}, 0.0)
    with pytest.raises(sampler.SamplerError):
        sampler.aperture_error({0: float("nan")}, 0.0)


# ----------------------------------------------------------------------------
# Kickback
# ----------------------------------------------------------------------------

def kick_case():
    return json.loads((CASES / "kickback_edges.json").read_text())


def test_phase_shifts_known_answer():
    case = kick_case()
    shifts = sampler.phase_shifts(case["clocked"], case["held"], case["pulses"], case["period"])
    assert shifts == pytest.approx(case["shifts"], rel=1e-6)


def test_phase_shifts_sign_follows_the_lead():
    case = kick_case()
    shifts = sampler.phase_shifts(case["held"], case["clocked"], case["pulses"], case["period"])
    assert shifts == pytest.approx([-value for value in case["shifts"]], rel=1e-6)


def test_phase_shifts_garbled_or_missing_fail():
    case = kick_case()
    with pytest.raises(sampler.SamplerError):
        sampler.phase_shifts(case["clocked"][:2], case["held"], case["pulses"], case["period"])
    broken = list(case["clocked"])
    broken[5] = float("nan")
    with pytest.raises(sampler.SamplerError):
        sampler.phase_shifts(broken, case["held"], case["pulses"], case["period"])
    slipped = [edge + 0.4 * case["period"] for edge in case["clocked"]]
    with pytest.raises(sampler.SamplerError):
        sampler.phase_shifts(slipped, case["held"], case["pulses"], case["period"])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_ramp_sources_known_answer():
    # 0.6 V end to end at 30 mV/ps takes 20 ps, each input 0.3 V
    text = sampler.ramp_sources("tap", [1e-9, 2e-9], ["rise", "fall"], 30e9, 0.25, 3e-9)
    plus = next(line for line in text.splitlines() if line.startswith("Vtap_p "))
    minus = next(line for line in text.splitlines() if line.startswith("Vtap_n "))
    for line, sign in ((plus, 1), (minus, -1)):
        pairs = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
        assert pairs[:10] == pytest.approx([0.0, 0.25 - sign * 0.15,
                                            0.99e-9, 0.25 - sign * 0.15, 1.01e-9, 0.25 + sign * 0.15,
                                            1.99e-9, 0.25 + sign * 0.15, 2.01e-9, 0.25 - sign * 0.15])
    assert "Rtap_p tap_p_src tap_p 300" in text


@pytest.mark.parametrize("directions", [["rise", "rise"], ["fall", "fall"]])
def test_ramp_sources_that_do_not_alternate_fail(directions):
    with pytest.raises(sampler.SamplerError):
        sampler.ramp_sources("tap", [1e-9, 2e-9], directions, 30e9, 0.25, 3e-9)


def test_ramp_sources_that_overlap_fail():
    with pytest.raises(sampler.SamplerError):
        sampler.ramp_sources("tap", [1e-9, 1.01e-9], ["rise", "fall"], 30e9, 0.25, 3e-9)


def test_kick_deck_runs_the_reference_at_its_own_period():
    text = sampler.kick_deck(6, 0.35, True)
    reference = [line for line in text.splitlines() if line.startswith("Vref ")]
    assert len(reference) == 1
    assert reference[0].split()[-1] == f"{sampler.KICK_PERIOD:.6g})"
    stop = sampler.KICK_FIRST + (sampler.KICK_PULSES - 0.3) * sampler.KICK_PERIOD
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and float(tran[0].split()[2]) == pytest.approx(stop)
    # inj_en rises between the falling edge a period and a half before the
    # first pulse's edge and the next rising one
    enable = next(line for line in text.splitlines() if line.startswith("Vinj_en "))
    rise = float(enable[enable.index("pwl(") + 4:].split()[2])
    assert sampler.KICK_FIRST - 1.5 * sampler.KICK_PERIOD < rise < sampler.KICK_FIRST - sampler.KICK_PERIOD


def test_kick_deck_without_its_lines_fails(monkeypatch):
    monkeypatch.setattr(sampler.injection, "deck", lambda *args, **kwargs: "Vdd vdd 0 {vdd}\n")
    with pytest.raises(sampler.SamplerError):
        sampler.kick_deck(6, 0.35, True)


def test_reference_edges_and_code_sources():
    edges = sampler.reference_edges(2)
    assert edges == pytest.approx([sampler.REF_DELAY + index * sampler.APERTURE_PERIOD for index in (1, 2, 3)])
    text = sampler.code_sources([0, 5, 2], edges)
    bit0 = next(line for line in text.splitlines() if line.startswith("Vpw0 "))
    pairs = bit0[bit0.index("pwl(") + 4:-1].split()
    # code 5 sets pw0 CODE_AHEAD before the second edge, code 2 clears it
    assert pairs[:2] == ["0", "0"]
    assert float(pairs[4]) == pytest.approx(edges[1] - sampler.CODE_AHEAD) and pairs[5] == "{vdd}"
    assert float(pairs[8]) == pytest.approx(edges[2] - sampler.CODE_AHEAD) and pairs[9] == "0"
