# ----------------------------------------------------------------------------
# test_advance.py    pulse geometry and the correction at the advance
# ----------------------------------------------------------------------------

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from gumlock.bench import advance, common

CASES = Path(__file__).parent / "cases" / "advance"
PERIOD = 200e-12
VDD = 0.7


# ----------------------------------------------------------------------------
# Natural fall
# ----------------------------------------------------------------------------

def test_natural_fall_carries_the_last_falls_forward():
    falls = 1e-9 + PERIOD * np.arange(12)
    # the fall nearest the instant, on either side of it
    assert advance.natural_fall(falls[:8], falls[9] + 0.3 * PERIOD, PERIOD) == pytest.approx(falls[9])
    assert advance.natural_fall(falls[:8], falls[9] + 0.6 * PERIOD, PERIOD) == pytest.approx(falls[10])
    # falls the pulse may have moved, within the guard before it or after it, are not used
    moved = np.concatenate((falls[:10], [falls[10] - 30e-12]))
    assert advance.natural_fall(moved, falls[10] - 10e-12, PERIOD) == pytest.approx(falls[10])


@pytest.mark.parametrize("falls, instant, period", [
    (1e-9 + PERIOD * np.arange(2), 2e-9, PERIOD),
    (1e-9 + PERIOD * np.arange(6), math.nan, PERIOD),
    (1e-9 + PERIOD * np.arange(6), 2.5e-9, 0.0),
    (np.array([1e-9, math.nan, 1.4e-9, 1.6e-9]), 2.5e-9, PERIOD),
    (np.array([1e-9, 1.1e-9, 1.4e-9, 1.6e-9]), 2.5e-9, PERIOD),
])
def test_natural_fall_garbled_fails(falls, instant, period):
    with pytest.raises(common.BenchError):
        advance.natural_fall(falls, instant, period)


# ----------------------------------------------------------------------------
# Threshold
# ----------------------------------------------------------------------------

def pulses(total, arrivals):
    arrivals = np.asarray(arrivals)
    return arrivals, (((total / PERIOD - arrivals) + 0.5) % 1.0 - 0.5) * PERIOD


def test_threshold_is_the_arrival_whose_advance_is_the_aperture():
    total = 70e-12
    arrival, advances = pulses(total, [0.05, 0.31, 0.52, 0.77, 0.98])
    found, spread = advance.constant(arrival, advances, PERIOD)
    assert found == pytest.approx(total) and spread < 1e-18
    # 3 ps of advance at 0.35 - 0.015 of a cycle; a larger aperture lands earlier
    assert advance.threshold(arrival, advances, PERIOD, 3e-12) == pytest.approx(0.335)
    assert advance.threshold(arrival, advances, PERIOD, 10e-12) == pytest.approx(0.30)
    assert advance.advance_at(0.335, total, PERIOD) == pytest.approx(3e-12)
    assert advance.advance_at(0.35 + 0.5 - 0.01, total, PERIOD) == pytest.approx(-0.49 * PERIOD)


def test_threshold_wraps_across_a_whole_period():
    arrival, advances = pulses(-5e-12, [0.1, 0.6, 0.9])
    assert advance.threshold(arrival, advances, PERIOD, 3e-12) == pytest.approx(1 - 8e-12 / PERIOD)


@pytest.mark.parametrize("arrival, advances, period", [
    ([0.1, 0.5, 0.9], [10e-12, -70e-12, 7e-12], PERIOD),
    ([0.1, 0.5], [10e-12], PERIOD),
    ([], [], PERIOD),
    ([0.1, math.nan], [10e-12, 0.0], PERIOD),
    ([0.1, 0.2], [10e-12, -10e-12], -PERIOD),
])
def test_threshold_garbled_fails(arrival, advances, period):
    with pytest.raises(common.BenchError):
        advance.threshold(arrival, advances, period, 3e-12)


def test_threshold_refuses_an_aperture_beyond_half_a_period():
    arrival, advances = pulses(70e-12, [0.1, 0.4])
    with pytest.raises(common.BenchError, match="aperture"):
        advance.threshold(arrival, advances, PERIOD, 0.6 * PERIOD)


def test_sampler_terms_split_the_sides_into_an_offset():
    f_o = 1 / PERIOD
    theta, offset = advance.sampler_terms({"a": 0.30, "b": 0.32}, 0.45, f_o)
    assert theta == pytest.approx(-0.14)
    assert offset == pytest.approx(0.01 * PERIOD)
    # in the model's decision side a splits at theta - offset f_o, side b at theta + offset f_o
    assert theta - offset * f_o == pytest.approx(0.30 - 0.45)
    assert theta + offset * f_o == pytest.approx(0.32 - 0.45)
    assert advance.sampler_terms({"b": 0.32, "a": 0.30}, 0.45, f_o) == (theta, offset)
    assert advance.sampler_terms({"a": 0.95}, 0.05, f_o) == (pytest.approx(-0.1), 0.0)
    with pytest.raises(common.BenchError):
        advance.sampler_terms({"c": 0.3}, 0.45, f_o)


# ----------------------------------------------------------------------------
# Correction at the aperture
# ----------------------------------------------------------------------------

def test_line_through_the_pulses_near_the_aperture():
    # 0.004 cycles at 0.5 ps of advance, 0.001 more a ps: g' = 200 ps x 0.001 / ps = 0.2
    advances = np.array([9.0, 6.5, 4.2, 2.6, 1.4, 0.2, -0.9, -1.8]) * 1e-12
    corrections = 0.004 + 0.001 * (advances - 0.5e-12) / 1e-12
    correction, slope, used = advance.local_line(advances, corrections, 0.5e-12, PERIOD)
    assert correction == pytest.approx(0.004)
    assert slope == pytest.approx(0.2)
    assert used == 6
    # the pulses far from the aperture do not count
    corrections[0] = 0.05
    assert advance.local_line(advances, corrections, 0.5e-12, PERIOD)[0] == pytest.approx(0.004)


def test_parabola_gives_the_slope_at_the_aperture_itself():
    # flat below -2 ps, bending up through the aperture: 0.002 + 0.0005 x + 0.0001 x^2 (x in ps from 0.5 ps)
    x = np.array([-3.4, -2.1, -1.0, 0.2, 1.3, 2.4, 3.6])
    corrections = 0.002 + 0.0005 * x + 0.0001 * x ** 2
    correction, slope, used = advance.local_line((x + 0.5) * 1e-12, corrections, 0.5e-12, PERIOD)
    assert correction == pytest.approx(0.002) and slope == pytest.approx(0.0005 * 200) and used == 7
    # four pulses take a line
    _, slope, used = advance.local_line((x[2:6] + 0.5) * 1e-12, 0.002 + 0.0005 * x[2:6], 0.5e-12, PERIOD)
    assert used == 4 and slope == pytest.approx(0.1)


def test_line_carried_a_little_beyond_the_nearest_pulse():
    advances = np.array([4.3, 3.1, 2.4, 1.9, 1.6, 1.4]) * 1e-12
    corrections = 0.004 + 0.001 * (advances - 0.5e-12) / 1e-12
    correction, slope, used = advance.local_line(advances, corrections, 0.5e-12, PERIOD)
    assert correction == pytest.approx(0.004) and slope == pytest.approx(0.2) and used == 6
    with pytest.raises(common.BenchError, match="nearest 1.10 ps"):
        advance.local_line(advances[:-1], corrections[:-1], 0.5e-12, PERIOD)


@pytest.mark.parametrize("advances", [[9e-12, 6e-12, 4e-12, 2.5e-12, 1.8e-12], [-0.8e-12, -1e-12, -2e-12, -3e-12],
                                      [2e-12, -1e-12], [2e-12, math.nan, 1e-12, -1e-12]])
def test_line_needs_pulses_on_both_sides_of_the_aperture_or_near_it(advances):
    advances = np.array(advances)
    with pytest.raises(common.BenchError):
        advance.local_line(advances, 0.004 + 0.001 * advances / 1e-12, 0.5e-12, PERIOD)


def test_line_refuses_a_correction_that_falls_with_the_advance():
    advances = np.array([3e-12, 1e-12, -1e-12, -2e-12])
    with pytest.raises(common.BenchError, match="slope"):
        advance.local_line(advances, 0.004 - 0.001 * advances / 1e-12, 0.5e-12, PERIOD)
    with pytest.raises(common.BenchError):
        advance.local_line(advances, np.zeros(3), 0.5e-12, PERIOD)


def test_spur_of_an_advance():
    assert advance.Advance(15, 7, 3e-12, 0.3, 0.0064, 0.25, -0.0015).spur_dbc == pytest.approx(20 * math.log10(0.0064))
    assert advance.Advance(15, 7, 3e-12, 0.3, -0.01, 0.25, -0.0015).spur_dbc == pytest.approx(-40)


def test_between_ratios_is_linear_in_the_period():
    low = advance.Advance(13, 3, 3e-12, 0.3, 0.004, 0.20, -0.0015)
    high = advance.Advance(15, 3, 3e-12, 0.3, 0.008, 0.30, -0.0015)
    middle = advance.between(low, high, 14)
    share = (1 / 7 - 1 / 7.5) / (1 / 6.5 - 1 / 7.5)
    assert middle.correction == pytest.approx(0.008 + share * (0.004 - 0.008))
    assert middle.slope == pytest.approx(0.30 + share * (0.20 - 0.30))
    assert advance.between(high, low, 14).correction == pytest.approx(middle.correction)
    with pytest.raises(common.BenchError):
        advance.between(low, high, 16)


# ----------------------------------------------------------------------------
# Sampler and bang-bang pump benches
# ----------------------------------------------------------------------------

def case(name):
    return (CASES / name).read_text()


def test_sampler_aperture_known_answer_in_either_order():
    assert advance.sampler_aperture(case("sampler_good.log")) == pytest.approx(2.35e-12)
    assert advance.sampler_aperture(case("sampler_reordered.log")) == pytest.approx(-1.5e-12)


@pytest.mark.parametrize("name, match", [("sampler_failures.log", "failures"),
                                         ("sampler_unbracketed.log", "bracketed"),
                                         ("sampler_order_errors.log", "order_errors"),
                                         ("sampler_nan.log", "aperture_ps"),
                                         ("sampler_far.log", "beyond"),
                                         ("sampler_missing.log", "aperture_ps 0 times")])
def test_sampler_aperture_garbled_fails(name, match):
    with pytest.raises(common.BenchError, match=match):
        advance.sampler_aperture(case(name))


def test_pump_currents_known_answer_in_either_order():
    assert advance.pump_currents(case("bbpump_good.log")) == pytest.approx((266.392e-9, 268.191e-9))
    assert advance.pump_currents(case("bbpump_reordered.log")) == pytest.approx((270e-9, 250e-9))


@pytest.mark.parametrize("name, match", [("bbpump_failures.log", "failures"),
                                         ("bbpump_negative.log", "not positive"),
                                         ("bbpump_text.log", "not a number"),
                                         ("bbpump_twice.log", "2 times")])
def test_pump_currents_garbled_fail(name, match):
    with pytest.raises(common.BenchError, match=match):
        advance.pump_currents(case(name))


def test_middle_level_cuts_either_form_of_the_level_loop():
    assert advance.middle_level("tran\nforeach run 1 2 3\n  if $run = 1\n") == ("foreach run 1 2 3", "foreach run 1")
    assert advance.middle_level("foreach level 0p15 mid top\n") == ("foreach level 0p15 mid top",
                                                                    "foreach level mid")
    for text in ("foreach run 1 2\n", "foreach run 1 2 3\nforeach run 1 2 3\n", ""):
        with pytest.raises(common.BenchError, match="levels"):
            advance.middle_level(text)


def test_middle_level_fits_the_bench_as_it_stands():
    bench = (Path(__file__).parents[1] / "benches" / "blocks" / "bbpump.sp").read_text()
    old, new = advance.middle_level(bench)
    assert bench.count(old) == 1 and new in bench.replace(old, new)


# ----------------------------------------------------------------------------
# Advances from waves
# ----------------------------------------------------------------------------

def write_wave(path, falls_at, ons, sides, clock=True):
    """A ring whose differential output of cell 1 falls at falls_at + n T,
    and pulses of 40 ps from each turn-on on their side."""
    time = np.arange(0, 3e-9, 0.5e-12)
    angle = 2 * np.pi * (time - falls_at) / PERIOD + np.pi
    p1, n1 = 0.35 + 0.2 * np.sin(angle), 0.35 - 0.2 * np.sin(angle)
    columns = {"time": time, "v(xring.p1)": p1, "v(xring.n1)": n1}
    for side in "ab":
        columns[f"v(inj_{side})"] = np.zeros_like(time)
    columns["v(inj_clk)"] = np.zeros_like(time)
    for on, side in zip(ons, sides):
        shape = np.clip((time - on) / 5e-12 + 0.5, 0, 1) * np.clip((on + 40e-12 - time) / 5e-12 + 0.5, 0, 1)
        columns[f"v(inj_{side})"] += VDD * shape
        columns["v(inj_clk)"] += VDD * shape
    if not clock:
        del columns["v(inj_clk)"]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.mkdir(parents=True, exist_ok=True)
    (path / "wave.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                                        for row in rows) + "\n")


@pytest.mark.parametrize("clock", [True, False])
def test_pulse_advances_known_answer(tmp_path, clock):
    # side a's output falls at n T, side b's half a period later
    ons = [1.0e-9 - 5e-12, 1.6e-9 + 100e-12 - 12e-12, 2.2e-9 + 7e-12]
    sides = ["a", "b", "a"]
    write_wave(tmp_path, 0.0, ons, sides, clock)
    found = SimpleNamespace(arrival=np.zeros(3), sides=sides)
    advances = advance.pulse_advances(tmp_path, found, PERIOD, VDD)
    assert advances == pytest.approx([5e-12, 12e-12, -7e-12], abs=0.05e-12)


def test_pulse_advances_refuse_sides_that_differ(tmp_path):
    write_wave(tmp_path, 0.1e-9, [1.0e-9, 1.6e-9], ["a", "b"])
    with pytest.raises(common.BenchError, match="sides"):
        advance.pulse_advances(tmp_path, SimpleNamespace(arrival=np.zeros(2), sides=["a", "a"]), PERIOD, VDD)


def test_pulse_advances_without_cell_1_fail(tmp_path):
    write_wave(tmp_path, 0.1e-9, [1.0e-9], ["a"])
    text = (tmp_path / "wave.txt").read_text().splitlines()
    names = text[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(xring.p1)"]
    (tmp_path / "wave.txt").write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in text))
    with pytest.raises(common.BenchError, match="p1"):
        advance.pulse_advances(tmp_path, SimpleNamespace(arrival=np.zeros(1), sides=["a"]), PERIOD, VDD)


def test_reach_names_where_the_slope_is_reached():
    # c = 0.001 + 0.0004 x + 0.00004 x^2 (x in ps): g' = (0.0004 + 0.00008 x) x 200 = 0.2 at x = 7.5 ps
    x = np.arange(-4.0, 12.0, 1.0)
    corrections = 0.001 + 0.0004 * x + 0.00004 * x ** 2
    assert advance.reach(x * 1e-12, corrections, PERIOD) == "slope 0.2 reached by +8.0 ps of advance"
    assert advance.reach(x[::-1] * 1e-12, corrections[::-1], PERIOD) == "slope 0.2 reached by +8.0 ps of advance"
    assert advance.reach(x[:8] * 1e-12, corrections[:8], PERIOD) == ("slope 0.128 at most, at +3.0 ps of advance, "
                                                                     "the run's farthest")
    for advances, corrections in ((x[:2], corrections[:2]), (x, corrections[:-1]),
                                  (np.where(x == 0, math.nan, x), corrections)):
        with pytest.raises(common.BenchError):
            advance.reach(advances * 1e-12, corrections, PERIOD)


def test_held_at_advance_runs_again_faster_where_the_pulses_stop_short(monkeypatch):
    x = np.arange(-9.0, 3.0, 1.0)
    calls = []

    def walk(ctx, run, curve, aim, name, speed=1):
        calls.append((name, speed))
        shift = 0.0 if speed == 1 else 6.0
        advances = (x[:8] + shift) * 1e-12 if speed == 1 else (x + shift) * 1e-12
        return -0.0045 * speed, PERIOD, advances, 0.004 + 0.001 * (advances - 0.5e-12) / 1e-12

    monkeypatch.setattr(advance, "walk", walk)
    run = SimpleNamespace(ratio_m=15, code=7)
    found = advance.held_at_advance(None, run, None, 0.5e-12, {"a": 0.3, "b": 0.3})
    assert calls == [("advance_pw7_m15", 1), ("advance_pw7_m15_faster", 2)]
    assert found.correction == pytest.approx(0.004) and found.slope == pytest.approx(0.2)
    assert found.detuning == pytest.approx(-0.009)

    # pulses that reach the aperture take one run
    calls.clear()
    found = advance.held_at_advance(None, run, None, -3.5e-12, {"a": 0.3})
    assert calls == [("advance_pw7_m15", 1)] and found.slope == pytest.approx(0.2)
