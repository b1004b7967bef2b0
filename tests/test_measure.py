# ----------------------------------------------------------------------------
# test_measure.py    known-answer tests for the waveform measurements
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gumlock import measure
from gumlock.measure import MeasureError

CASES = Path(__file__).parent / "cases"

F_RING     = 4.6875e9
T_RING     = 1 / F_RING
T_REF      = 1.6e-9
T_REF2     = 3.2e-9
RATIO_M    = 15


def uneven_time(stop, count, seed=1):
    """Sorted sample times with steps that vary by a factor of about ten."""
    steps = np.random.default_rng(seed).uniform(0.1, 1.0, count)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_read_wrdata_columns():
    data = measure.read_wrdata(CASES / "wrdata_rc.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert data["time"].size == 8
    assert data["time"][-1] == pytest.approx(6.4e-13)
    assert data["v(b)"][-1] == pytest.approx(1.40210651e-03)
    assert np.all(data["i(vdd)"] == pytest.approx(-7e-4))


@pytest.mark.parametrize("name", [
    "no_such_file.txt",
    "wrdata_empty.txt",
    "wrdata_no_header.txt",
    "wrdata_short_header.txt",
    "wrdata_repeated_scale.txt",
    "wrdata_text_value.txt",
    "wrdata_repeated_time.txt",
    "wrdata_nan_value.txt",
])
def test_read_wrdata_rejects(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def test_crossings_of_sine():
    time = uneven_time(10 * T_RING, 4000)
    value = np.sin(2 * np.pi * F_RING * time)

    # sin crosses 0.5 rising at 1/12 and falling at 5/12 of a period
    rise = measure.crossings(time, value, 0.5, "rise")
    fall = measure.crossings(time, value, 0.5, "fall")
    assert rise.size == fall.size == 10
    assert rise == pytest.approx((np.arange(10) + 1 / 12) * T_RING, abs=2e-4 * T_RING)
    assert fall == pytest.approx((np.arange(10) + 5 / 12) * T_RING, abs=2e-4 * T_RING)


def test_crossings_sample_on_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.5, 0.0, 1.0, 1.0])
    assert list(measure.crossings(time, value, 0.5, "rise")) == [1.0, 2.5]
    assert list(measure.crossings(time, value, 0.5, "fall")) == [1.0]


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_differential_crossings():
    time = uneven_time(4 * T_RING, 2000)
    swing = 0.2 * np.sin(2 * np.pi * F_RING * time + 0.3)
    plus, minus = 0.35 + swing, 0.35 - swing

    rise = measure.differential_crossings(time, plus, minus, "rise")
    expected = (np.arange(1, 5) - 0.3 / (2 * np.pi)) * T_RING
    assert rise == pytest.approx(expected, abs=2e-4 * T_RING)

    swapped = measure.differential_crossings(time, minus, plus, "rise")
    assert swapped == pytest.approx(expected - T_RING / 2, abs=2e-4 * T_RING)


def test_periods_and_frequency():
    assert list(measure.periods([0.0, 1.0, 3.0])) == [1.0, 2.0]

    edges = 5e-12 + np.arange(40) * T_RING
    assert measure.frequency(edges) == pytest.approx(F_RING, rel=1e-12)

    # A slow tail after the window must not count
    edges = np.concatenate((edges, edges[-1] + np.arange(1, 5) * 2 * T_RING))
    assert measure.frequency(edges, stop=edges[39]) == pytest.approx(F_RING, rel=1e-12)
    assert measure.frequency(edges, start=edges[39]) == pytest.approx(F_RING / 2, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9]])
def test_frequency_rejects_few_or_unordered_edges(edges):
    with pytest.raises(MeasureError):
        measure.frequency(edges)


def test_settled_frequency():
    # A ring that settles by 0.5 % in its first nanosecond, then holds
    times = [0.0]
    while times[-1] < 6e-9:
        times.append(times[-1] + T_RING * (1.005 - 0.005 * min(times[-1] / 1e-9, 1.0)))
    edges = np.array(times)
    assert measure.settled_frequency(edges, (2e-9, 4e-9, 6e-9), 2e-4) == pytest.approx(F_RING, rel=1e-6)

    # The same ring read from its first nanosecond is not settled
    with pytest.raises(MeasureError):
        measure.settled_frequency(edges, (0.0, 1.5e-9, 3e-9), 2e-4)


@pytest.mark.parametrize("drift", [+3e-4, -3e-4])
def test_settled_frequency_rejects_drift_either_way(drift):
    # A period that moves by 0.03 % between the windows fails in both directions
    first = np.arange(20) * T_RING
    second = first[-1] + np.arange(1, 21) * T_RING * (1 + drift)
    edges = np.concatenate((first, second))
    with pytest.raises(MeasureError):
        measure.settled_frequency(edges, (0.0, first[-1], second[-1]), 2e-4)
    assert measure.settled_frequency(edges, (0.0, first[-1], second[-1]), 5e-4) == \
        pytest.approx(F_RING / (1 + drift), rel=1e-9)


@pytest.mark.parametrize("windows, agreement", [((0.0, 2e-9), 2e-4), ((4e-9, 2e-9, 6e-9), 2e-4),
                                                ((0.0, 2e-9, 4e-9), 0.0)])
def test_settled_frequency_rejects_arguments(windows, agreement):
    with pytest.raises(MeasureError):
        measure.settled_frequency(np.arange(30) * T_RING, windows, agreement)


def test_settled_frequency_rejects_empty_window():
    with pytest.raises(MeasureError):
        measure.settled_frequency(np.arange(10) * T_RING, (0.0, 1e-9, 5e-9), 2e-4)


def test_tuning_point_on_a_parabola():
    # f = 3.5 GHz + 2 GHz/V (v - 0.15) + 10 GHz/V2 (v - 0.15)^2, reaching 4.6875 GHz at v = 0.3694 V
    grid = np.array([0.15, 0.35, 0.55])
    curve = 3.5e9 + 2e9 * (grid - 0.15) + 10e9 * (grid - 0.15) ** 2
    vctrl, gain = measure.tuning_point(grid, curve, 4.6875e9)
    expected = 0.15 + (-2e9 + np.sqrt(4e18 + 40e9 * 1.1875e9)) / 20e9
    assert vctrl == pytest.approx(expected, rel=1e-9)
    assert gain == pytest.approx(2e9 + 20e9 * (expected - 0.15), rel=1e-9)

    # Two points give the line
    vctrl, gain = measure.tuning_point([0.15, 0.55], [4.0e9, 5.0e9], 4.5e9)
    assert (vctrl, gain) == (pytest.approx(0.35), pytest.approx(2.5e9))


@pytest.mark.parametrize("grid, curve, target", [
    ([0.15, 0.35, 0.55], [4.0e9, 4.5e9, 5.0e9], 5.1e9),
    ([0.15, 0.35, 0.55], [5.0e9, 4.5e9, 4.0e9], 4.6e9),
    ([0.15, 0.35, 0.55], [4.0e9, float("nan"), 5.0e9], 4.6e9),
    ([0.15, 0.35], [4.0e9, 4.5e9, 5.0e9], 4.6e9),
    ([0.35, 0.15, 0.55], [4.5e9, 4.0e9, 5.0e9], 4.6e9),
])
def test_tuning_point_rejects(grid, curve, target):
    with pytest.raises(MeasureError):
        measure.tuning_point(grid, curve, target)


# ----------------------------------------------------------------------------
# Phase and counts
# ----------------------------------------------------------------------------

def test_phase_at():
    edges = 20e-12 + np.arange(10) * T_RING
    instants = edges[[1, 4, 7]] + np.array([0.25, 0.0, 0.9]) * T_RING
    assert measure.phase_at(instants, edges, T_RING) == pytest.approx([0.25, 0.0, 0.9])

    # An instant on an edge is measured from that edge
    assert measure.phase_at([3.0], [0.0, 1.0, 3.0], 4.0) == pytest.approx([0.0])

    # Past the last edge the phase wraps into [0, 1)
    late = edges[-1] + 1.3 * T_RING
    assert measure.phase_at([late], edges, T_RING) == pytest.approx([0.3])


def test_phase_at_rejects_instant_before_first_edge():
    with pytest.raises(MeasureError):
        measure.phase_at([10e-12], [20e-12, 20e-12 + T_RING], T_RING)


def test_alignment():
    # The ring arrives 0.1 period ahead of the null, so the PFD holds it 0.1 period early
    phases = 0.40 + np.array([0.001, -0.001, 0.0005, -0.0005])
    assert measure.alignment(phases, 0.50, T_RING) == pytest.approx(0.1 * T_RING, rel=1e-3)
    assert measure.alignment(phases, 0.30, T_RING) == pytest.approx(-0.1 * T_RING, rel=1e-3)

    # Phases either side of the wrap average to the wrap, not to half a period
    assert measure.alignment([0.98, 0.02], 0.05, T_RING) == pytest.approx(0.05 * T_RING, abs=1e-17)
    assert measure.alignment([0.05], 0.95, T_RING) == pytest.approx(-0.1 * T_RING)


@pytest.mark.parametrize("phases, null, period", [([], 0.5, T_RING), ([0.4, float("nan")], 0.5, T_RING),
                                                  ([0.4], float("nan"), T_RING), ([0.4], 0.5, 0.0)])
def test_alignment_rejects(phases, null, period):
    with pytest.raises(MeasureError):
        measure.alignment(phases, null, period)


def test_cycles_per_window():
    windows = np.arange(4) * T_REF2
    ring = np.arange(3 * RATIO_M) * (T_REF2 / RATIO_M)
    assert measure.cycles_per_window(ring, windows) == [15, 15, 15]

    # An edge on a window edge belongs to the window that it opens
    extra = np.sort(np.append(ring, windows[1] + 1e-12))
    assert measure.cycles_per_window(extra, windows) == [15, 16, 15]


def test_cycles_per_window_rejects_one_window_edge():
    with pytest.raises(MeasureError):
        measure.cycles_per_window([0.0, 1e-10], [0.0])


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------

def loop_run(ratio_m=RATIO_M, phase=lambda time: 0.0, extra_edge=None, ripple=0.5e-3,
             ref2_stop=None):
    """Ideal waveforms of a run of 30 reference periods."""
    stop = 30 * T_REF
    period = T_REF2 / ratio_m
    nominal = np.arange(int(stop / period) + 1) * period + 30e-12
    ring = nominal - np.array([phase(time) for time in nominal]) * period
    if extra_edge is not None:
        ring = np.sort(np.append(ring, extra_edge))
    ref2 = np.arange(0, stop, T_REF2)
    if ref2_stop is not None:
        ref2 = ref2[ref2 < ref2_stop]
    injection = np.arange(0, stop, T_REF) + 10e-12
    vctrl_time = np.linspace(0, stop, 3001)
    vctrl = 0.35 + ripple / 2 * np.sin(2 * np.pi * vctrl_time / T_REF2)
    return ring[ring <= stop], ref2, injection, vctrl_time, vctrl, ratio_m, period


@pytest.mark.parametrize("ratio_m", [15, 16])
def test_lock_report_locked(ratio_m):
    report = measure.lock_report(*loop_run(ratio_m), vctrl_span=1e-3)
    assert report.locked, report.reasons
    assert report.counts == [ratio_m] * len(report.counts)
    assert len(report.counts) >= 9
    assert report.phase_drift == pytest.approx(0.0, abs=1e-9)
    assert report.vctrl_excursion == pytest.approx(0.5e-3, rel=1e-3)


@pytest.mark.parametrize("ratio_m", [15, 16])
def test_lock_report_phase_across_wrap(ratio_m):
    # Ring phase at the instants alternates 0.004 either side of 0, so it reads
    # 0.004 and 0.996 once the half-period step of an odd ratio is taken out
    lead = 20e-12 * ratio_m / T_REF2
    swing = lambda time: lead + 0.004 * (-1) ** round(time / T_REF)
    report = measure.lock_report(*loop_run(ratio_m, phase=swing), vctrl_span=1e-3)
    assert report.locked, report.reasons
    assert report.phase_drift == pytest.approx(0.008, abs=5e-4)


@pytest.mark.parametrize("drift", [0.015, 0.02])
def test_lock_report_phase_drift(drift):
    # The ramp spans the 19 reference periods between the window's first and last instants
    ramp = lambda time: drift * time / (19 * T_REF)
    report = measure.lock_report(*loop_run(phase=ramp), vctrl_span=1e-3)
    assert not report.locked
    assert report.counts == [RATIO_M] * len(report.counts)
    assert report.phase_drift == pytest.approx(drift, rel=0.05)
    assert len(report.reasons) == 1 and "phase" in report.reasons[0]


def test_lock_report_extra_ring_period():
    report = measure.lock_report(*loop_run(extra_edge=25 * T_REF + 1e-12), vctrl_span=1e-3)
    assert not report.locked
    assert sorted(report.counts)[-1] == RATIO_M + 1
    assert report.counts.count(RATIO_M + 1) == 1
    assert any("ring periods" in reason for reason in report.reasons)


def test_lock_report_vctrl_wander():
    report = measure.lock_report(*loop_run(ripple=2e-3), vctrl_span=1e-3)
    assert not report.locked
    assert report.vctrl_excursion == pytest.approx(2e-3, rel=1e-3)
    assert len(report.reasons) == 1 and "vctrl" in report.reasons[0]


def test_lock_report_rejects_stopped_ref2():
    with pytest.raises(MeasureError):
        measure.lock_report(*loop_run(ref2_stop=15 * T_REF), vctrl_span=1e-3)


# The integrator: a window of 32 ns, R1 C1 of 192 ns, a span of 0.72 mV, the
# model's equilibrium at +1 ps (fdiv less ref2) and a tolerance of 12 ps.
HORIZON = 3 * 192e-9
SPAN = 0.72e-3
WINDOW = 40 * T_REF


def integrator_run(slope=0.0, error=1e-12, ripple=0.3e-3, stop=60 * T_REF):
    """The zero node ramping at slope (V/s) with the pump's ripple at the
    ref2 rate, on uneven samples, and fdiv at error after each ref2 edge."""
    time = uneven_time(stop, 9000)
    zero = 0.35 + slope * time + ripple * np.sin(2 * np.pi * time / T_REF2)
    ref2 = np.arange(0, stop, T_REF2) + 0.4e-9
    fdiv = ref2 + error
    return time, zero, fdiv, ref2


def integrator(run, equilibrium=1e-12, tolerance=12e-12):
    return measure.integrator_report(*run, start=WINDOW, horizon=HORIZON, span=SPAN,
                                     equilibrium=equilibrium, tolerance=tolerance)


def test_integrator_settled():
    report = integrator(integrator_run(slope=0.2e3, error=3e-12))
    assert report.settled, report.reasons
    assert report.drift == pytest.approx(0.2e3, rel=0.02)    # 0.2 mV/us, the ripple averaged out
    assert report.reach == pytest.approx(0.2e3 * HORIZON, rel=0.02)
    assert report.pfd_error == pytest.approx(3e-12, rel=1e-6)
    assert report.equilibrium == 1e-12


@pytest.mark.parametrize("slope", [2.5e3, -2.5e3])
def test_integrator_drifting_zero_node_fails(slope):
    # 2.5 mV/us gives 1.44 mV over three R1 C1, twice the span
    report = integrator(integrator_run(slope=slope))
    assert not report.settled
    assert report.drift == pytest.approx(slope, rel=0.02)
    assert len(report.reasons) == 1 and "zero node" in report.reasons[0]


@pytest.mark.parametrize("error", [20e-12, -18e-12])
def test_integrator_pfd_error_far_from_equilibrium_fails(error):
    report = integrator(integrator_run(error=error))
    assert not report.settled
    assert report.pfd_error == pytest.approx(error, rel=1e-6)
    assert len(report.reasons) == 1 and "PFD error" in report.reasons[0]


def test_integrator_equilibrium_sense():
    # fdiv 8 ps after ref2 agrees with an equilibrium of +8 ps, not with -8 ps
    assert integrator(integrator_run(error=8e-12), equilibrium=8e-12, tolerance=2e-12).settled
    assert not integrator(integrator_run(error=8e-12), equilibrium=-8e-12, tolerance=2e-12).settled


def test_integrator_rejects_garbled_input():
    time, zero, fdiv, ref2 = integrator_run()
    zero[4000] = np.nan
    with pytest.raises(MeasureError):
        integrator((time, zero, fdiv, ref2))
    time, zero, fdiv, ref2 = integrator_run()
    with pytest.raises(MeasureError):
        integrator((time, zero, fdiv, ref2[ref2 < WINDOW + 2 * T_REF2]))
    with pytest.raises(MeasureError):
        integrator((time, zero, np.array([]), ref2))
    with pytest.raises(MeasureError):
        measure.integrator_report(time, zero, fdiv, ref2, start=WINDOW, horizon=HORIZON, span=SPAN,
                                  equilibrium=float("nan"), tolerance=12e-12)


def test_settling_time():
    instants = np.arange(60) * T_REF
    error = 0.25 * np.exp(-np.arange(60) / 8.0)
    expected = int(np.ceil(8.0 * np.log(0.25 / 0.01)))
    assert measure.settling_time(instants, error, 0.01) == pytest.approx(instants[expected])

    # 0.995 is 0.005 before the lock point, not 0.995 after it
    assert measure.settling_time(instants, (-error) % 1.0, 0.01) == pytest.approx(instants[expected])


def test_settling_time_rejects_no_settling():
    instants = np.arange(20) * T_REF
    error = np.full(20, 0.002)
    error[-1] = 0.05
    with pytest.raises(MeasureError):
        measure.settling_time(instants, error, 0.01)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_mean_power():
    time = uneven_time(10 * T_REF, 5000)
    current = -10e-3 - 4e-3 * np.sin(2 * np.pi * time / T_REF)
    assert measure.mean_power(time, current, 0.7, 2 * T_REF, 7 * T_REF) == \
        pytest.approx(7e-3, rel=1e-4)


def test_mean_power_weights_by_time():
    # Dense samples at the low current must not pull the mean down
    time = np.concatenate((np.linspace(0, 1e-9, 3), np.linspace(1.001e-9, 2e-9, 1000)))
    current = np.where(time <= 1e-9, -20e-3, -4e-3)
    assert measure.mean_power(time, current, 0.7, 0.0, 2e-9) == pytest.approx(8.4e-3, rel=2e-3)


@pytest.mark.parametrize("start, stop, sign", [
    (0.0,    1e-9,   1),
    (-1e-9,  1e-9,  -1),
    (0.0,    3e-9,  -1),
    (1e-9,   1e-9,  -1),
])
def test_mean_power_rejects(start, stop, sign):
    time = np.linspace(0, 2e-9, 101)
    with pytest.raises(MeasureError):
        measure.mean_power(time, sign * np.full(101, 1e-3), 0.7, start, stop)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, key, expected", [
    ([2.0, 1.0],   "min",  (1, 1.0)),
    ([1.0, 2.0],   "min",  (0, 1.0)),
    ([2.0, 1.0],   "max",  (0, 2.0)),
    ([1.0, 2.0],   "max",  (1, 2.0)),
    ([0.5, -3.0, 0.2], "min", (1, -3.0)),
])
def test_worst(values, key, expected):
    assert measure.worst(values, key) == expected


@pytest.mark.parametrize("values, key", [([], "min"), ([1.0, float("nan")], "max"),
                                         ([1.0], "mean")])
def test_worst_rejects(values, key):
    with pytest.raises(MeasureError):
        measure.worst(values, key)


BANDS = [(4.90e9, 5.40e9), (4.60e9, 5.10e9), (4.30e9, 4.80e9), (4.00e9, 4.50e9)]


def test_cover_margin_pct_both_orders():
    for targets in ([5.0e9, 4.6875e9], [4.6875e9, 5.0e9]):
        least, table = measure.cover_margin_pct(BANDS, targets)
        assert least == pytest.approx(0.0875 / 4.6875 * 100)
        found = {target: (pair, margin) for target, pair, margin in table}
        assert found[5.0e9][0] == (0, 1)
        assert found[5.0e9][1] == pytest.approx(2.0)
        assert found[4.6875e9][0] == (1, 2)


def test_cover_margin_pct_outside():
    least, table = measure.cover_margin_pct(BANDS, [4.6875e9, 4.0625e9])
    assert least == pytest.approx(-0.2375 / 4.0625 * 100)
    assert table[1][1] == (2, 3)


@pytest.mark.parametrize("bands, targets", [
    (BANDS, []),
    ([], [5e9]),
    (BANDS[:1], [5e9]),
    ([(4.9e9, 5.4e9), (5.1e9, 4.6e9)], [5e9]),
])
def test_cover_margin_pct_rejects(bands, targets):
    with pytest.raises(MeasureError):
        measure.cover_margin_pct(bands, targets)


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

def test_spur_dbc():
    time = uneven_time(20 * T_REF2, 40000)
    offset = 1 / T_REF2
    carrier = np.cos(2 * np.pi * F_RING * time)
    upper = carrier + 0.01 * np.cos(2 * np.pi * (F_RING + offset) * time)
    lower = carrier + 0.003 * np.cos(2 * np.pi * (F_RING - offset) * time + 1.0)

    assert measure.spur_dbc(time, upper, F_RING, offset) == pytest.approx(-40.0, abs=0.2)
    assert measure.spur_dbc(time, lower, F_RING, offset) == pytest.approx(-50.46, abs=0.2)
    assert measure.spur_dbc(time, upper, F_RING, 2 * offset) < -80


def test_spur_dbc_rejects_short_run():
    time = np.linspace(0, 2 * T_REF2, 2000)
    with pytest.raises(MeasureError):
        measure.spur_dbc(time, np.cos(2 * np.pi * F_RING * time), F_RING, 1 / T_REF2)


def test_pfd_error():
    ref2 = np.arange(10) * T_REF2
    # fdiv lags by 3 ps, then leads by 5 ps: both signs, unequal
    assert measure.pfd_error(ref2 + 3e-12, ref2, -1.0) == pytest.approx(3e-12, abs=1e-16)
    assert measure.pfd_error(ref2 - 5e-12, ref2, -1.0) == pytest.approx(-5e-12, abs=1e-16)
    # only the ref2 edges after start count
    fdiv = ref2 + np.where(ref2 > 4.5 * T_REF2, 2e-12, -8e-12)
    assert measure.pfd_error(fdiv, ref2, 4.5 * T_REF2) == pytest.approx(2e-12, abs=1e-16)
    # a single fdiv edge pairs with every ref2 edge
    assert measure.pfd_error([1e-12], [0.0], -1.0) == pytest.approx(1e-12)


@pytest.mark.parametrize("fdiv, ref2, start", [([], [0.0], -1.0), ([0.0], [0.0], 1.0),
                                               ([0.0, float("nan")], [0.0], -1.0)])
def test_pfd_error_rejects(fdiv, ref2, start):
    with pytest.raises(MeasureError):
        measure.pfd_error(fdiv, ref2, start)


def test_pfd_error_pairs_the_nearer_edge_in_both_orders():
    ref2 = np.array([0.0, T_REF2])
    # fdiv edges 3 ps before and 5 ps after each ref2 edge: the earlier one is nearer
    fdiv = np.sort(np.concatenate((ref2 - 3e-12, ref2 + 5e-12)))
    assert measure.pfd_error(fdiv, ref2, -1.0) == pytest.approx(-3e-12, abs=1e-16)
    # 5 ps before and 3 ps after: the later one is nearer
    fdiv = np.sort(np.concatenate((ref2 - 5e-12, ref2 + 3e-12)))
    assert measure.pfd_error(fdiv, ref2, -1.0) == pytest.approx(3e-12, abs=1e-16)


# ----------------------------------------------------------------------------
# Spurs and duty from the clock's edges
# ----------------------------------------------------------------------------

F_REF = 1 / T_REF


def clock_edges(phase, stop=40 * T_REF, duty=0.5, start=0.3e-9, period=T_RING):
    """Rising and falling edges of a clock whose phase deviation (rad, a
    function of time) delays every edge."""
    nominal = start + np.arange(int(stop / period) + 2) * period
    rises = nominal + phase(nominal) / (2 * np.pi) * period
    falls_at = nominal + duty * period
    falls = falls_at + phase(falls_at) / (2 * np.pi) * period
    return rises, falls


def tone(amplitude, frequency, offset=0.0):
    return lambda t: amplitude * np.sin(2 * np.pi * frequency * t + offset)


def test_clock_spurs_known_tones():
    both = lambda t: tone(0.02, F_REF / 2, 0.4)(t) + tone(0.006, F_REF, 1.3)(t)
    rises, falls = clock_edges(both)
    found = measure.clock_spurs(rises, falls, 1.6e-9, F_REF, 20, F_RING)
    assert found.half_dbc == pytest.approx(20 * np.log10(0.01), abs=0.1)
    assert found.ref_dbc == pytest.approx(20 * np.log10(0.003), abs=0.1)
    assert found.floor_dbc < found.ref_dbc - 40
    assert found.duty == pytest.approx(0.5, abs=1e-4)
    assert found.edges > 290

    # swapped tones swap the spurs
    swapped = lambda t: tone(0.006, F_REF / 2)(t) + tone(0.02, F_REF)(t)
    rises, falls = clock_edges(swapped)
    found = measure.clock_spurs(rises, falls, 1.6e-9, F_REF, 20, F_RING)
    assert found.half_dbc == pytest.approx(20 * np.log10(0.003), abs=0.1)
    assert found.ref_dbc == pytest.approx(20 * np.log10(0.01), abs=0.1)


def test_clock_spurs_duty_both_signs():
    for duty in (0.52, 0.485):
        rises, falls = clock_edges(tone(0.01, F_REF), duty=duty)
        found = measure.clock_spurs(rises, falls, 1.6e-9, F_REF, 20, F_RING)
        assert found.duty == pytest.approx(duty, abs=1e-4)
        assert found.duty_error_pct == pytest.approx(abs(duty - 0.5) * 100, abs=0.01)
        assert found.ref_dbc == pytest.approx(20 * np.log10(0.005), abs=0.1)


def stepped_phase(jump_a, jump_b, count=60):
    """Phase of a ring locked by pulses at each reference edge: it gains the
    mean step a period and is set back by each pulse's own step, the pulses
    alternating between sides a and b."""
    edges = np.arange(count) * T_REF
    steps = np.where(np.arange(count) % 2 == 0, jump_a, jump_b)
    before = np.concatenate(([0.0], np.cumsum(steps)))[:-1]

    def phase(t):
        index = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, count - 1)
        return 0.5 * (jump_a + jump_b) * t / T_REF - before[index] - steps[index]
    return phase


def test_clock_spurs_locked_steps():
    # one step a period of 0.063 rad gives the architecture's -40 dBc at f_ref
    rises, falls = clock_edges(stepped_phase(0.063, 0.063))
    found = measure.clock_spurs(rises, falls, 1.6e-9, F_REF, 20, F_RING)
    assert found.ref_dbc == pytest.approx(20 * np.log10(0.063 / (2 * np.pi)), abs=0.3)
    assert found.half_dbc < -90

    # sides that differ by 0.02 rad add (0.02 / pi) rad at f_ref/2
    rises, falls = clock_edges(stepped_phase(0.073, 0.053))
    found = measure.clock_spurs(rises, falls, 1.6e-9, F_REF, 20, F_RING)
    assert found.half_dbc == pytest.approx(20 * np.log10(0.02 / (2 * np.pi)), abs=0.3)
    assert found.ref_dbc == pytest.approx(20 * np.log10(0.063 / (2 * np.pi)), abs=0.3)


def test_clock_spurs_ignore_frequency_offset_and_settling():
    drifting = lambda t: tone(0.02, F_REF / 2)(t) + 3e7 * 2 * np.pi * t + 0.3 * ((t - 30e-9) / 30e-9) ** 2
    rises, falls = clock_edges(drifting)
    found = measure.clock_spurs(rises, falls, 1.6e-9, F_REF, 20, F_RING)
    assert found.half_dbc == pytest.approx(20 * np.log10(0.01), abs=0.1)
    assert found.ref_dbc < -80


def test_clock_spurs_floor_sees_an_off_line_tone():
    off = lambda t: tone(0.02, F_REF / 2)(t) + tone(0.004, 3 * F_REF / 20)(t)
    rises, falls = clock_edges(off)
    found = measure.clock_spurs(rises, falls, 1.6e-9, F_REF, 20, F_RING)
    assert found.floor_dbc == pytest.approx(20 * np.log10(0.002), abs=0.5)
    assert found.half_dbc == pytest.approx(20 * np.log10(0.01), abs=0.2)


@pytest.mark.parametrize("change", ["odd", "short", "nan", "no_falls", "missing_edge", "slow_clock"])
def test_clock_spurs_rejects(change):
    rises, falls = clock_edges(tone(0.01, F_REF))
    periods, f_clock = 20, F_RING
    if change == "odd":
        periods = 19
    elif change == "short":
        periods = 40
    elif change == "nan":
        rises = rises.copy()
        rises[100] = np.nan
    elif change == "no_falls":
        falls = falls[:0]
    elif change == "missing_edge":
        rises = np.delete(rises, 100)
    elif change == "slow_clock":
        f_clock = F_REF / 2
    with pytest.raises(MeasureError):
        measure.clock_spurs(rises, falls, 1.6e-9, F_REF, periods, f_clock)


def test_phase_dbc():
    assert measure.phase_dbc(0.02) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        measure.phase_dbc(float("nan"))
    with pytest.raises(MeasureError):
        measure.phase_dbc(-0.01)


@pytest.mark.parametrize("duty", [0.515, 0.47])
def test_duty_cycle_known_answer(duty):
    rises, falls = clock_edges(tone(0.0, F_REF), duty=duty, stop=10 * T_REF)
    assert measure.duty_cycle(rises, falls, 1e-9, 12e-9) == pytest.approx(duty, abs=1e-6)
    # falling and rising edges swapped read the complement
    assert measure.duty_cycle(falls, rises[1:], 1e-9, 12e-9) == pytest.approx(1 - duty, abs=1e-6)


@pytest.mark.parametrize("change", ["few", "no_fall", "missing", "nan"])
def test_duty_cycle_rejects(change):
    rises, falls = clock_edges(tone(0.0, F_REF), duty=0.5, stop=10 * T_REF)
    start, stop = 1e-9, 12e-9
    if change == "few":
        stop = start + 1.5 * T_RING
    elif change == "no_fall":
        falls = np.delete(falls, 20)
    elif change == "missing":
        rises = np.delete(rises, 20)
    elif change == "nan":
        falls = falls.copy()
        falls[3] = np.nan
    with pytest.raises(MeasureError):
        measure.duty_cycle(rises, falls, start, stop)


# ----------------------------------------------------------------------------
# Reference step recovery
# ----------------------------------------------------------------------------

def stepped_trace(slope, step, sides_offset=0.03, pulses=40, step_index=20):
    """Arrival phases that settle geometrically after a step, the b side
    sitting sides_offset above the a side."""
    instants = np.arange(pulses) * T_REF + 1e-9
    sides = ["a", "b"] * (pulses // 2)
    base = np.where(np.array(sides) == "a", 0.40, 0.40 + sides_offset)
    count = np.arange(pulses) - step_index
    phases = base + np.where(count >= 0, step * (1 - slope) ** np.maximum(count, 0), 0.0)
    return instants, phases % 1.0, sides, instants[step_index] - 0.4 * T_REF


def test_step_recovery_of_a_known_slope():
    step = 2e-12 * F_RING
    for slope in (0.15, 0.06):
        instants, phases, sides, time = stepped_trace(slope, step)
        found = measure.step_recovery(instants, phases, sides, time, step, 12)
        assert found.share == pytest.approx(1 - (1 - slope) ** 12, abs=1e-9)
        assert found.first == pytest.approx(1.0)


def test_step_recovery_of_a_negative_step_and_a_side_difference():
    step = -2e-12 * F_RING
    instants, phases, sides, time = stepped_trace(0.2, step, sides_offset=0.05)
    found = measure.step_recovery(instants, phases, sides, time, step, 12)
    assert found.share == pytest.approx(1 - 0.8 ** 12, abs=1e-9)


def test_step_recovery_against_the_wrong_sign_reads_negative():
    step = 2e-12 * F_RING
    instants, phases, sides, time = stepped_trace(0.15, step)
    found = measure.step_recovery(instants, phases, sides, time, -step, 12)
    assert found.share == pytest.approx(1 + 0.85 ** 12) and found.first == pytest.approx(-1.0)


def test_step_recovery_across_the_wrap():
    step = 2e-12 * F_RING
    instants, phases, sides, time = stepped_trace(0.15, step)
    shifted = (phases + 0.595) % 1.0
    found = measure.step_recovery(instants, shifted, sides, time, step, 12)
    assert found.share == pytest.approx(1 - 0.85 ** 12, abs=1e-9)


def test_step_recovery_without_enough_pulses_fails():
    step = 2e-12 * F_RING
    instants, phases, sides, time = stepped_trace(0.15, step, pulses=30)
    with pytest.raises(MeasureError):
        measure.step_recovery(instants, phases, sides, time, step, 12)
    with pytest.raises(MeasureError):
        measure.step_recovery(instants, phases, sides, instants[3], step, 12)
    bad = phases.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        measure.step_recovery(instants, bad, sides, time, step, 4)
    with pytest.raises(MeasureError):
        measure.step_recovery(instants, phases, sides[:-1], time, step, 4)
