# ----------------------------------------------------------------------------
# test_fits.py    staircase, alignment and model comparison measurements
# ----------------------------------------------------------------------------

import dataclasses
import inspect
import math
import types

import numpy as np
import pytest

from gumlock import measure, model, spice
from gumlock.bench import common, fits, loop, ring_band
from gumlock.bench import model as model_bench

CASES = spice.ROOT / "tests" / "cases"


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
    aligned = "aligned_fc_0p35 = -2.92e-02\naligned_step_fc = -2.7e-04\n"
    texts = {"chargepump": printed, "pfd_pump": aligned}
    monkeypatch.setattr(fits.spice, "run", lambda ctx, name, deck: (None, texts[name]))
    values = fits.pump(None)
    assert values["iup_ua_0p35"] == pytest.approx(13.8)
    assert values["offset_fc_0p35"] == pytest.approx(8.5e-3)
    assert values["aligned_fc_0p35"] == pytest.approx(-2.92e-2)
    texts["chargepump"] = printed.replace("idn_ua_0p35", "idn")
    with pytest.raises(common.BenchError):
        fits.pump(None)
    texts["chargepump"] = printed
    texts["pfd_pump"] = aligned.replace("aligned_step_fc", "step")
    with pytest.raises(common.BenchError, match="aligned_step_fc"):
        fits.pump(None)


def test_aligned_charge_only_once_settled():
    assert fits.aligned_charge("aligned_fc_0p35 = 2.51e-02\naligned_step_fc = 1.0e-03\n") == \
        {"aligned_fc_0p35": pytest.approx(0.0251)}
    # a step of a fifth of the charge, either sign, is not settled
    for step in ("5.0e-03", "-5.0e-03"):
        with pytest.raises(common.BenchError, match="still moves"):
            fits.aligned_charge(f"aligned_fc_0p35 = 2.51e-02\naligned_step_fc = {step}\n")
    # near zero charge the floor holds
    assert fits.aligned_charge("aligned_fc_0p35 = 1.0e-04\naligned_step_fc = 5.0e-04\n")
    for text in ("aligned_fc_0p35 = nan\naligned_step_fc = 0\n", "aligned_step_fc = 0\n", ""):
        with pytest.raises(common.BenchError):
            fits.aligned_charge(text)


def test_printed_figure_once_finite_and_a_number():
    assert fits.printed("a = 1\nreset_ps = 4.8218000000e+01\n", "reset_ps", "PFD reset") == pytest.approx(48.218)
    for text in ("reset_ps = 4.8e+01\nreset_ps = 4.9e+01", "reset = 4.8e+01", "reset_ps = 4.8x", "reset_ps = nan",
                 "reset_ps = inf", "reset_ps = ", ""):
        with pytest.raises(common.BenchError, match="reset_ps"):
            fits.printed(text, "reset_ps", "PFD reset")


# ----------------------------------------------------------------------------
# PFD reset
# ----------------------------------------------------------------------------

def test_pfd_reset_from_the_reset_bench(monkeypatch):
    printed = "up_width_ps = 4.8218000000e+01\ndn_width_ps = 4.8218000000e+01\nreset_ps = 4.8218000000e+01\n"
    decks = []

    def run(ctx, name, deck):
        decks.append(deck)
        return None, printed

    monkeypatch.setattr(fits.spice, "run", run)
    assert fits.pfd_reset(None) == pytest.approx(48.218e-12, rel=1e-9)
    assert "reset_ps" in decks[0] and "* cells: pfd" in decks[0]


@pytest.mark.parametrize("printed", [
    "reset_ps = 4.8e+01\nreset_ps = 4.8e+01",
    "up_width_ps = 4.8e+01",
    "reset_ps = garbled",
    "reset_ps = nan",
    "reset_ps = 4.8e+03",
    "reset_ps = 1.0e+00",
    "reset_ps = -4.8e+01",
])
def test_pfd_reset_fails_on_a_missing_or_insane_width(monkeypatch, printed):
    monkeypatch.setattr(fits.spice, "run", lambda ctx, name, deck: (None, printed))
    with pytest.raises(common.BenchError):
        fits.pfd_reset(None)


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

def test_loop_filter_values_scaled_for_the_corner():
    text = (CASES / "loopfilter_good.sp").read_text()
    values = fits.filter_values(text, 1.0, 1.0)
    assert values == pytest.approx({"r1": 12e3, "c1": 25e-12, "c2": 1.5e-12})
    scaled = fits.filter_values(text, 1.2, 0.8)
    assert scaled == pytest.approx({"r1": 14.4e3, "c1": 20e-12, "c2": 1.2e-12})


def test_loop_filter_of_the_block_at_each_corner():
    found = {name: fits.loop_filter(types.SimpleNamespace(corner=spice.corner(name))) for name in ("tt", "ss", "ff")}
    assert all(value > 0 for value in found["tt"].values())
    assert found["ss"]["r1"] / found["tt"]["r1"] == pytest.approx(spice.corner("ss").res_scale)
    assert found["ff"]["c1"] / found["tt"]["c1"] == pytest.approx(spice.corner("ff").cap_scale)
    assert found["ff"]["c2"] / found["tt"]["c2"] == pytest.approx(spice.corner("ff").cap_scale)


@pytest.mark.parametrize("case, message", [
    ("loopfilter_missing_c2.sp", "no C2"),
    ("loopfilter_garbled_r1.sp", "5x0"),
    ("loopfilter_unscaled_c1.sp", "cap_scale"),
    ("loopfilter_wrong_scale.sp", "res_scale"),
    ("loopfilter_twice.sp", "twice"),
    ("loopfilter_no_subckt.sp", "0 loopfilter subcircuits"),
])
def test_loop_filter_garbled_netlist_fails(case, message):
    with pytest.raises(common.BenchError, match=message):
        fits.filter_values((CASES / case).read_text(), 1.0, 1.0)


def test_loop_filter_rejects_a_garbled_scale():
    text = (CASES / "loopfilter_good.sp").read_text()
    for res_scale, cap_scale in ((math.nan, 1.0), (1.0, 0.0), ("1.0", 1.0)):
        with pytest.raises(common.BenchError, match="scale"):
            fits.filter_values(text, res_scale, cap_scale)


def test_spice_numbers_with_their_suffixes():
    assert fits.spice_number("5k") == pytest.approx(5e3)
    assert fits.spice_number("2.7p") == pytest.approx(2.7e-12)
    assert fits.spice_number("1MEG") == pytest.approx(1e6)
    assert fits.spice_number("3m") == pytest.approx(3e-3)
    assert fits.spice_number(".5u") == pytest.approx(5e-7)
    assert fits.spice_number("1.5e-12") == pytest.approx(1.5e-12)
    for text in ("", "5e", "4x0p", "k5", "5 k"):
        with pytest.raises(common.BenchError):
            fits.spice_number(text)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

PUMPED = {"iup_ua_0p35": 14.0, "idn_ua_0p35": 13.0, "leak_na_0p35": -2.0, "offset_fc_0p35": 0.08}
COEFFICIENTS = (-0.002, 0.0, -0.0116, 0.0, 0.0005)


def fit_at(corner, reset):
    ctx = types.SimpleNamespace(corner=spice.corner(corner))
    curves = {6: model.Tuning((0.25, 0.35, 0.45), (3.8e9, 4.6e9, 5.32e9))}
    return fits.build_fit(ctx, 15, 6, curves, COEFFICIENTS, -5e-12, 200e-12, 0.35, PUMPED, reset)


def test_build_fit_takes_the_measured_reset_and_the_netlist_filter():
    fit = fit_at("ss", 65e-12)
    assert fit.pfd_reset == 65e-12
    values = fits.loop_filter(types.SimpleNamespace(corner=spice.corner("ss")))
    assert (fit.r1, fit.c1, fit.c2) == (values["r1"], values["c1"], values["c2"])
    # the pump bench's 80 ps overlap of 1 uA more up takes out its whole 0.08 fC,
    # whatever the PFD's reset width
    assert fit.leakage == pytest.approx(-2e-9, rel=1e-9)
    assert fit_at("ss", 40e-12).leakage == pytest.approx(-2e-9, rel=1e-9)
    assert fit.i_up == pytest.approx(14e-6) and fit.i_dn == pytest.approx(13e-6)


def test_build_fit_needs_a_reset_width():
    assert inspect.signature(fits.build_fit).parameters["pfd_reset"].default is inspect.Parameter.empty
    for reset in (None, math.nan, math.inf, "48p", 0.0, 1e-9):
        with pytest.raises(common.BenchError, match="reset"):
            fit_at("tt", reset)


def test_pfd_error_from_the_pump_figures():
    # 1 uA more up over a 50 ps reset less 2 nA over 3.2 ns: 0.0436 fC, made up by down alone
    expected = (1e-6 * 50e-12 - 2e-9 * 3.2e-9) / 13e-6
    assert fits.pfd_error(PUMPED, 50e-12) == pytest.approx(expected, rel=1e-9)
    # more down than up turns its sign
    swapped = dict(PUMPED, iup_ua_0p35=13.0, idn_ua_0p35=14.0, leak_na_0p35=0.0, offset_fc_0p35=-0.08)
    assert fits.pfd_error(swapped, 50e-12) == pytest.approx(-1e-6 * 50e-12 / 13e-6, rel=1e-9)
    with pytest.raises(common.BenchError):
        fits.pfd_error(PUMPED, None)


def test_pfd_error_from_the_pfd_driven_charge():
    # -0.0293 fC a ref2 period, more down than up: made up by up alone
    driven = dict(PUMPED, iup_ua_0p35=13.83, idn_ua_0p35=13.85, aligned_fc_0p35=-0.0293)
    assert fits.driven_pfd_error(driven) == pytest.approx(-0.0293e-15 / 13.83e-6, rel=1e-9)
    driven["aligned_fc_0p35"] = 0.0251
    assert fits.driven_pfd_error(driven) == pytest.approx(0.0251e-15 / 13.85e-6, rel=1e-9)
    # the chain's estimate stays the pulsed one
    assert fits.pfd_error(driven, 50e-12) == pytest.approx(fits.pfd_error(dict(PUMPED, iup_ua_0p35=13.83,
                                                                                idn_ua_0p35=13.85), 50e-12))
    with pytest.raises(common.BenchError, match="PFD-driven"):
        fits.driven_pfd_error(PUMPED)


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


def test_tuning_from_one_free_run_scales_the_staircase_through_it():
    from gumlock import model
    staircase = model.Tuning((0.31, 0.35, 0.39), (4.40e9, 4.66e9, 4.92e9))
    curve = loop.tuning_from([(0.3530, 4.6855e9), (0.3533, 4.6894e9)], staircase)
    assert curve(0.3533) == pytest.approx(4.6894e9)
    scale = 4.6894e9 / staircase(0.3533)
    assert curve.gain(0.35) == pytest.approx(staircase.gain(0.35) * scale)
    with pytest.raises(common.BenchError):
        loop.tuning_from([], staircase)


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


def run_at(ratio_m, coefficients, centre, ref2_delay, fdiv_delay, null=0.5):
    return types.SimpleNamespace(ratio_m=ratio_m, band=5, coefficients=np.array(coefficients), centre=centre,
                                 ref2_delay=ref2_delay, fdiv_delay=fdiv_delay, null=null)


def test_interpolated_ratio_lies_between_in_ring_period():
    low = run_at(13, [0.0, 0.0, -0.010, 0.0, 0.0], 60e-12, 160e-12, 230e-12, null=0.98)
    high = run_at(15, [0.0, 0.0, -0.014, 0.0, 0.0], 58e-12, 164e-12, 212e-12, null=0.02)
    middle = model_bench.interpolated(low, high, 14, 6)
    share = (1 / 7.0 - 1 / 7.5) / (1 / 6.5 - 1 / 7.5)
    # the nulls are interpolated across the wrap
    assert (middle.null - (0.02 - share * 0.04) + 0.5) % 1.0 - 0.5 == pytest.approx(0.0, abs=1e-12)
    assert middle.coefficients[2] == pytest.approx(-0.014 + share * 0.004)
    assert middle.fdiv_delay == pytest.approx(212e-12 + share * 18e-12)
    assert middle.centre == pytest.approx(58e-12 + share * 2e-12)
    assert middle.band == 6 and middle.ratio_m == 14
    # the same in the other order
    again = model_bench.interpolated(high, low, 14, 6)
    assert again.coefficients[2] == pytest.approx(middle.coefficients[2])
    assert again.t_align == pytest.approx(middle.t_align)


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


def analytic_loop(gain=2e9):
    """C1 = 15 C2, so the zero and the pole lie a factor of 4 either side of
    their geometric mean, and the pump current puts unity gain there: the
    margin is atan(4) - atan(1/4), 61.93 degrees."""
    fit = model.Fit.from_json(CASES / "model_fit_tt.json")
    r1, c2 = 10e3, 2e-12
    c1 = 15 * c2
    total, series = c1 + c2, c1 * c2 / (c1 + c2)
    omega = 1 / (r1 * math.sqrt(c1 * series))
    current = fit.ratio_m * total * omega ** 2 / (4 * 2e9)
    tuning = model.Tuning((0.2, 0.5), (4.0e9, 4.0e9 + 0.3 * gain))
    fit = dataclasses.replace(fit, r1=r1, c1=c1, c2=c2, i_up=current, i_dn=current, tunings={6: tuning})
    return fit, omega / (2 * math.pi)


def test_tracking_loop_of_an_analytic_filter():
    fit, unity = analytic_loop()
    assert unity == pytest.approx(2.122e6, rel=1e-3)
    bandwidth, margin = fits.tracking_loop(fit, 0.35)
    assert bandwidth == pytest.approx(unity, rel=1e-9)
    assert margin == pytest.approx(math.degrees(math.atan(4) - math.atan(0.25)), abs=1e-6)
    assert margin == pytest.approx(61.93, abs=0.01)
    assert fits.tracking_bandwidth(fit, 0.35) == bandwidth
    assert fits.tracking_phase_margin(fit, 0.35) == margin


def test_tracking_loop_moves_with_twice_or_half_the_gain():
    # |L| = (K / K0) (1 / x^2) |1 + 4jx| / (4 |1 + jx/4|) = 1 at x = 1.8347 for 2 K0 and 0.5450 for K0 / 2,
    # both with atan(4x) - atan(x/4) = 57.60 degrees
    fit, unity = analytic_loop()
    for gain, ratio in ((4e9, 1.8347), (1e9, 0.54505)):
        changed, _ = analytic_loop(gain)
        bandwidth, margin = fits.tracking_loop(changed, 0.35)
        assert bandwidth / unity == pytest.approx(ratio, rel=1e-4)
        assert margin == pytest.approx(57.60, abs=0.01)


def test_tracking_phase_margin_rejects_a_dead_pump():
    fit, _ = analytic_loop()
    fit.i_up = fit.i_dn = 0.0
    with pytest.raises(common.BenchError):
        fits.tracking_phase_margin(fit, 0.35)
