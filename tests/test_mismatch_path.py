# ----------------------------------------------------------------------------
# test_mismatch_path.py    side fit, grid phases and spur sums
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gumlock.bench import mismatch_path as path
from gumlock.bench.mismatch_path import PathError

T_RING = 1 / 4.6875e9
T_REF = 1.6e-9


def pull_in(side, slope=-0.15, null=0.46, start=0.06, pulses=16, first="a"):
    """Arrivals and corrections of a pull-in with sides a and b that differ
    by side at equal phase."""
    order = "ab" if first == "a" else "ba"
    sides = [order[index % 2] for index in range(pulses)]
    phase, phases, corrections = null + start, [], []
    for name in sides:
        correction = slope * (phase - null) + (0.5 if name == "a" else -0.5) * side
        phases.append(phase)
        corrections.append(correction)
        phase += correction
    return np.array(phases), np.array(corrections), sides


@pytest.mark.parametrize("first", ["a", "b"])
@pytest.mark.parametrize("side", [0.004, -0.0025])
def test_side_fit_known_answer(side, first):
    phase, correction, sides = pull_in(side, first=first)
    fitted = path.side_fit(phase, correction, sides, 0.15)
    assert fitted.side == pytest.approx(side, abs=1e-9)
    assert fitted.null == pytest.approx(0.46, abs=1e-9)
    assert fitted.spread < 1e-9


def test_side_fit_needs_no_settling():
    # a pull-in from on the null and one from 0.06 off give the same null
    near = path.side_fit(*pull_in(0.003, start=0.0, pulses=7), 0.15)
    far = path.side_fit(*pull_in(0.003, start=0.06, pulses=7), 0.15)
    assert near.null == pytest.approx(far.null, abs=1e-9) == pytest.approx(0.46, abs=1e-9)


def test_side_fit_slope_error_scales_with_distance():
    # a slope 30 % off moves the null by 30 % of the mean distance from it
    phase, correction, sides = pull_in(0.0, start=0.01, pulses=8)
    fitted = path.side_fit(phase, correction, sides, 0.15 * 1.3)
    distance = np.mean(phase) - 0.46
    assert fitted.null - 0.46 == pytest.approx(distance * 0.3 / 1.3, rel=1e-6)


def test_side_fit_swapped_sides_swap_sign():
    phase, correction, sides = pull_in(0.004)
    swapped = ["b" if name == "a" else "a" for name in sides]
    assert path.side_fit(phase, correction, swapped, 0.15).side == pytest.approx(-0.004, abs=1e-9)


@pytest.mark.parametrize("change", ["one_side", "nan", "short", "slope", "bad_side", "lengths"])
def test_side_fit_rejects(change):
    phase, correction, sides = pull_in(0.004)
    slope = 0.15
    if change == "one_side":
        sides = ["a"] * len(sides)
    elif change == "nan":
        correction[3] = np.nan
    elif change == "short":
        phase, correction, sides = phase[:3], correction[:3], sides[:3]
    elif change == "slope":
        slope = -0.15
    elif change == "bad_side":
        sides[2] = "?"
    elif change == "lengths":
        phase = phase[:-1]
    with pytest.raises(PathError):
        path.side_fit(phase, correction, sides, slope)


def test_grid_phases_move_a_late_side():
    refs = np.arange(10) * T_REF
    centres = refs + np.where(np.arange(10) % 2 == 0, 62e-12, 58e-12)
    arrival = np.full(10, 0.3)
    moved, delay = path.grid_phases(arrival, centres, refs, T_RING)
    assert delay == pytest.approx(60e-12)
    # side a comes 2 ps late, so on the common grid it arrives 2 ps early
    assert moved[0] == pytest.approx(0.3 - 2e-12 / T_RING)
    assert moved[1] == pytest.approx(0.3 + 2e-12 / T_RING)


def test_grid_phases_unwrap_across_a_cycle():
    refs = np.arange(4) * T_REF
    centres = refs + 60e-12
    moved, _ = path.grid_phases(np.array([0.98, 0.995, 0.01, 0.02]), centres, refs, T_RING)
    assert np.allclose(moved, [0.98, 0.995, 1.01, 1.02])


def test_grid_phases_reject_pulse_before_reference():
    with pytest.raises(PathError):
        path.grid_phases(np.array([0.1, 0.2]), np.array([-1e-12, T_REF + 6e-11]), np.array([0.0, T_REF]), T_RING)


def test_worst_shift_both_orders():
    assert path.worst_shift([0.1, -0.3, 0.25], 0.0) == (1, pytest.approx(-0.3))
    assert path.worst_shift([0.25, -0.3, 0.1], 0.0) == (1, pytest.approx(-0.3))
    assert path.worst_shift([0.25, 0.1], 0.2) == (1, pytest.approx(-0.1))
    with pytest.raises(PathError):
        path.worst_shift([], 0.0)
    with pytest.raises(PathError):
        path.worst_shift([0.1, np.nan], 0.0)


def test_half_amplitude_known_answer():
    # a side difference of 0.02 rad at g' = 0 alternates the steps by 0.02 rad,
    # 0.02 / pi of peak deviation at f_ref/2
    assert path.half_amplitude(0.0, 0.02, 1e-9) == pytest.approx(0.02 / math.pi)
    assert path.half_amplitude(0.001, -0.02, 0.2) == pytest.approx(0.001 + 0.04 / 1.8 / math.pi)
    with pytest.raises(PathError):
        path.half_amplitude(0.0, 0.02, 2.5)


def test_ref_amplitude_known_answer():
    # 5 ps of offset at g' 0.15 and 4.6875 GHz moves the step by 2 pi x 0.15 x 5e-12 x f_o
    step = 2 * math.pi * 0.15 * 5e-12 * 4.6875e9
    assert path.ref_amplitude(0.01, -5e-12, 0.15, 4.6875e9) == pytest.approx(0.01 + step / math.pi)
    with pytest.raises(PathError):
        path.ref_amplitude(0.01, 5e-12, 0.0, 4.6875e9)


def seed(number, side=0.0, t_align=0.0, pfd_error=0.0, current=14e-6, duty=0.5):
    return path.Seed(number, side, 1e-4, t_align, pfd_error, current, current, duty, 4.6875e9, 0.35, 165e-12,
                     150e-12, 60e-12, 0.46)


def test_summarise_picks_worst_in_both_orders():
    nominal = seed(0, side=0.001, duty=0.51)
    seeds = [seed(1, side=0.004, t_align=2e-12, duty=0.512), seed(2, side=-0.006, pfd_error=-3e-12, duty=0.505),
             seed(3, side=0.002, t_align=-1e-12, current=15e-6, duty=0.51)]
    for order in (seeds, seeds[::-1]):
        found = path.summarise(nominal, order, T_RING)
        assert found.side_seed == 2 and found.side == pytest.approx(-0.007)
        assert found.offset_seed == 2 and found.offset == pytest.approx(-3e-12)
        assert found.duty_seed == 2 and found.duty == pytest.approx(-0.005)
    with pytest.raises(PathError):
        path.summarise(nominal, seeds[:1], T_RING)


def test_spurs_with_mismatch_prints_rows(capsys, monkeypatch):
    from gumlock import measure
    from gumlock.bench import common, loop
    monkeypatch.setattr(common, "_printed", set())
    output = measure.ClockSpurs(half_rad=0.001, ref_rad=0.016, floor_rad=1e-5, trend_db=0.0, duty=0.51,
                                period=T_RING, edges=300, window=(0.0, 32e-9))
    nominal = seed(0, side=0.0008, duty=0.51)
    seeds = [seed(1, side=0.0084, t_align=-4e-12, duty=0.527), seed(2, side=-0.001, pfd_error=1e-12, duty=0.50)]
    loop.spurs_with_mismatch(nominal, seeds, output, 0.13, 4.6875e9)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    half = 0.001 + 2 * 0.0076 / (2 - 0.13) / math.pi
    ref = 0.016 + 2 * 0.13 * 4e-12 * 4.6875e9
    assert float(printed["mismatch_side_rad"]) == pytest.approx(0.0076, rel=1e-4)
    assert float(printed["mismatch_side_seed"]) == 1
    assert float(printed["mismatch_offset_ps"]) == pytest.approx(4.0, rel=1e-4)
    assert float(printed["spur_half_dbc"]) == pytest.approx(20 * math.log10(half / 2), abs=1e-3)
    assert float(printed["spur_ref_dbc"]) == pytest.approx(20 * math.log10(ref / 2), abs=1e-3)
    assert float(printed["duty_error_pct"]) == pytest.approx(1.0 + 1.7, abs=1e-4)


def test_pump_deck_holds_the_mid_point_only():
    from gumlock import spice
    deck = path.pump_deck()
    assert "alter vhold dc = 0.35" in deck and "let offset_fc_0p35" in deck
    assert "alter vhold dc = 0.15" not in deck and "vcp_en dc = 0" not in deck and "preset_ohm" not in deck
    assert deck.rstrip().endswith(f"echo {spice.DONE}\n.endc")
    assert deck.count(".control") == 1 and "\nop\n" in deck
    assert "tran 2p 10n 0 2p" in deck and "0 10p" not in deck


def test_summarise_wraps_t_align_by_a_ring_period():
    # seed 1's t_align wrapped to the other end of the period: 2 ps from seed 0, not a period
    nominal = seed(0, t_align=100e-12)
    seeds = [seed(1, t_align=100e-12 + 2e-12 - T_RING), seed(2, t_align=99e-12)]
    for order in (seeds, seeds[::-1]):
        found = path.summarise(nominal, order, T_RING)
        assert found.offset == pytest.approx(-2e-12, abs=1e-15) and found.offset_seed == 1
        assert found.t_align_sigma == pytest.approx(np.std([102e-12, 99e-12], ddof=1), abs=1e-15)
    with pytest.raises(PathError):
        path.summarise(nominal, seeds, 0.0)
