# ----------------------------------------------------------------------------
# test_noise.py    impulse sensitivity, Hajimiri-Lee and edge jitter estimates
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from gumlock import spice
from gumlock.bench import noise
from gumlock.bench.noise import NoiseError
from gumlock.model import ModelError, NoiseSources

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-12
CHARGE = 1e-15
SWING_CHARGE = 20e-15


# ----------------------------------------------------------------------------
# Synthetic ring
# ----------------------------------------------------------------------------

def gamma_known(phase):
    angle = 2 * np.pi * np.asarray(phase)
    return 0.3 + np.cos(angle) - 0.4 * np.sin(angle) + 0.5 * np.sin(2 * angle)


def synthetic_ring(gamma, kicks=24, spacing=1.618034, kinds=8, drift=2e-14, seed=1):
    """Crossing times of a ring whose phase steps at each kick by gamma at
    the kick's arrival phase, and those phases. Kind 0 is the reference."""
    times = (5.5 + np.arange(kicks) * spacing) * PERIOD
    offsets = np.arange(kinds) / kinds * PERIOD + 3e-12
    shifts, arrivals = [0.0], []
    for time in times:
        unperturbed = (time - offsets[0] - shifts[-1] - drift * (time / 1e-9) ** 2) / PERIOD
        arrivals.append(unperturbed % 1.0)
        advance = float(gamma(arrivals[-1])) * CHARGE / (2 * np.pi * SWING_CHARGE)
        shifts.append(shifts[-1] - advance * PERIOD)
    stop = times[-1] + 2 * PERIOD
    generator = np.random.default_rng(seed)
    crossings = []
    for offset in offsets:
        number = np.arange(int(stop / PERIOD) + 1)
        base = offset + number * PERIOD
        base = base + drift * (base / 1e-9) ** 2
        actual = base
        for _ in range(3):
            actual = base + np.array(shifts)[np.searchsorted(times, actual)]
        crossings.append(actual + generator.normal(0, 5e-16, base.size))
    return crossings, times, np.array(arrivals)


def extracted(crossings, times):
    arrival, advance, residual = noise.phase_steps(crossings, times, PERIOD, 0, settled=3 * PERIOD)
    return noise.Sensitivity(arrival, advance, CHARGE, SWING_CHARGE, residual)


@pytest.mark.parametrize("gamma", [gamma_known, lambda phase: 0.8 + 0 * np.asarray(phase),
                                   lambda phase: -0.6 + 0 * np.asarray(phase)],
                         ids=["both signs", "positive", "negative"])
def test_phase_steps_give_back_a_known_gamma(gamma):
    crossings, times, arrivals = synthetic_ring(gamma)
    sensitivity = extracted(crossings, times)
    assert sensitivity.arrival == pytest.approx(arrivals, abs=2e-4)
    grid = np.linspace(0, 1, 50, endpoint=False)
    assert sensitivity.gamma(grid) == pytest.approx(gamma(grid), abs=0.01)


def test_known_gamma_rms_and_dc():
    sensitivity = extracted(*synthetic_ring(gamma_known)[:2])
    # 0.3^2 + (1 + 0.16 + 0.25) / 2
    assert sensitivity.rms == pytest.approx(math.sqrt(0.09 + 0.705), rel=0.01)
    assert sensitivity.dc == pytest.approx(0.3, abs=0.01)
    assert sensitivity.rate(0.25) == pytest.approx(gamma_known(0.25) / SWING_CHARGE, rel=0.02)


def test_an_advance_moves_edges_earlier():
    ahead, times, _ = synthetic_ring(lambda phase: 0.8 + 0 * np.asarray(phase))
    still, _, _ = synthetic_ring(lambda phase: 0 * np.asarray(phase))
    _, advance, _ = noise.phase_steps(ahead, times, PERIOD, 0, settled=3 * PERIOD)
    assert np.all(advance > 0)
    assert ahead[0][-1] < still[0][-1]


def test_phase_steps_short_edge_list_raises():
    crossings, times, _ = synthetic_ring(gamma_known)
    short = [kind[:2] for kind in crossings]
    with pytest.raises(NoiseError):
        noise.phase_steps(short, times, PERIOD, 0)


def test_phase_steps_nan_raises():
    crossings, times, _ = synthetic_ring(gamma_known)
    crossings[3] = crossings[3].copy()
    crossings[3][40] = np.nan
    with pytest.raises(NoiseError, match="NaN"):
        noise.phase_steps(crossings, times, PERIOD, 0)


def test_phase_steps_kicks_too_close_raise():
    crossings, _, _ = synthetic_ring(gamma_known)
    times = (5.5 + np.arange(24) * 0.2) * PERIOD
    with pytest.raises(NoiseError, match="interval"):
        noise.phase_steps(crossings, times, PERIOD, 0, settled=3 * PERIOD)


def test_fourier_too_few_points_raises():
    with pytest.raises(NoiseError):
        noise.fourier(np.linspace(0, 0.9, 8), np.ones(8), harmonics=4)


def test_largest_gap_wraps_round_the_cycle():
    assert noise.largest_gap([0.1, 0.2, 0.8]) == pytest.approx(0.6)
    assert noise.largest_gap([0.05, 0.5, 0.95]) == pytest.approx(0.45)


def test_kick_wave_carries_its_charge():
    words = noise.kick_wave([1e-9, 2e-9], charge=CHARGE, width=4e-12).split()
    time, value = np.array(words[0::2], float), np.array(words[1::2], float)
    assert np.trapezoid(value, time) == pytest.approx(2 * CHARGE, rel=1e-4)


def test_node_capacitance_from_the_step_a_kick_leaves():
    time = np.arange(0, 4e-9, 1e-13)
    value = 0.35 + 0.25 * np.sin(2 * np.pi * time / PERIOD)
    kicks = np.array([1.03e-9, 2.51e-9])
    for kick in kicks:
        value = value + (time >= kick) * CHARGE / 25e-15
    assert noise.node_capacitance(time, value, kicks, CHARGE, 4e-12, PERIOD) == pytest.approx(25e-15, rel=0.01)


# ----------------------------------------------------------------------------
# Hajimiri-Lee
# ----------------------------------------------------------------------------

def hand_case():
    """Gamma(x) = 0.5 + cos(2 pi x) on node p, shifted by half a cycle on n,
    with 20 fC swing charge, on a 16-point grid."""
    phase = np.arange(16) / 16
    gamma = lambda x: 0.5 + np.cos(2 * np.pi * x)
    return phase, gamma(phase) / 20e-15, gamma(phase - 0.5) / 20e-15


def test_hajimiri_white_hand_computed():
    phase, weight_p, weight_n = hand_case()
    # one device on each node, 4e-24 A^2/Hz each
    transfer_p = np.tile([1.0, 0.0], (16, 1))
    transfer_n = np.tile([0.0, 1.0], (16, 1))
    amplitude = np.full((16, 2), 2e-12)
    rates = noise.device_rates(weight_p, weight_n, transfer_p, transfer_n, amplitude, amplitude)
    white, _ = noise.hajimiri(np.sum(rates ** 2, axis=1), rates, cells=4)
    # 8 nodes x Gamma_rms^2 0.75 x 4e-24 / (20 fC)^2 / (4 pi^2) = 1519.8 rad^2 Hz,
    # so S_phi(1 MHz) = 1.52e-9 and L(1 MHz) = -91.2 dBc/Hz
    assert white == pytest.approx(1519.8, rel=1e-3)
    assert 10 * math.log10(white / 1e12 / 2) == pytest.approx(-91.2, abs=0.05)


def test_hajimiri_flicker_hand_computed():
    phase, weight_p, weight_n = hand_case()
    transfer_p = np.tile([1.0, 0.0], (16, 1))
    transfer_n = np.tile([0.0, 1.0], (16, 1))
    amplitude = np.full((16, 2), 1e-9)          # sqrt(1e-18 A^2), S_i = 1e-18 / f
    rates = noise.device_rates(weight_p, weight_n, transfer_p, transfer_n, amplitude, amplitude)
    _, flicker = noise.hajimiri(np.zeros(16), rates, cells=4)
    # 4 cells x 2 devices x (0.5 / 20 fC)^2 x 1e-18 / (4 pi^2) = 1.2665e8 rad^2 Hz^2
    assert flicker == pytest.approx(1.2665e8, rel=1e-3)


def test_common_mode_source_sees_the_sum_of_both_nodes():
    phase, weight_p, weight_n = hand_case()
    # a tail source drawing half its current from each output
    transfer = np.full((16, 1), -0.5)
    amplitude = np.full((16, 1), 1e-12)         # half of its own 2e-12 reaches each output
    rates = noise.device_rates(weight_p, weight_n, transfer, transfer, amplitude, amplitude)
    white, flicker = noise.hajimiri(np.sum(rates ** 2, axis=1), rates, cells=1)
    # Gamma_p + Gamma_n = 1 at every phase, so the rate is 0.5 x 2e-12 / 20 fC
    assert white == pytest.approx((0.5 * 2e-12 / 20e-15) ** 2 / (4 * np.pi ** 2), rel=1e-9)
    assert flicker == pytest.approx(white, rel=1e-9)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_device_noise_read_where_its_transfer_is_larger(larger):
    # the device's own density is 1e-12; noise_* are what each held output sees
    small, big = 0.2, 0.8
    h_p, h_n = (big, small) if larger == "p" else (small, big)
    rates = noise.device_rates([1.0], [0.0], [[h_p]], [[h_n]], [[h_p * 1e-12]], [[h_n * 1e-12]])
    assert rates[0, 0] == pytest.approx(h_p * 1e-12)


def test_device_rates_shape_mismatch_raises():
    with pytest.raises(NoiseError):
        noise.device_rates(np.ones(4), np.ones(4), np.ones((4, 2)), np.ones((4, 2)), np.ones((4, 3)),
                           np.ones((4, 2)))


def test_hajimiri_nan_raises():
    rates = np.ones((4, 2))
    rates[1, 1] = np.nan
    with pytest.raises(NoiseError):
        noise.hajimiri(np.ones(4), rates)


# ----------------------------------------------------------------------------
# Spectra and edge jitter
# ----------------------------------------------------------------------------

def test_split_gives_back_white_and_flicker():
    table = noise.read_spectrum(CASES / "noise_spectrum.txt", ["onoise_spectrum"])
    white, flicker, misfit = noise.split(table["frequency"], table["onoise_spectrum"] ** 2)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(4e-18, rel=1e-6)
    assert misfit < 1e-6


def test_split_without_flicker_raises():
    frequency = np.logspace(3, 9, 13)
    with pytest.raises(NoiseError, match="1/f"):
        noise.split(frequency, np.full(13, 4e-24))


def test_envelope_of_white_and_flicker_is_the_spectrum_itself():
    frequency = np.logspace(4, 8, 21)
    white, flicker = noise.envelope(frequency, 4e-24 + 4e-18 / frequency)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(4e-18, rel=1e-6)


def test_envelope_bounds_a_spectrum_with_a_pole():
    # 1/f below 50 kHz and 1/f^3 above: the flicker bound touches at 10 kHz
    frequency = np.logspace(4, 8, 41)
    density = 4e-18 / frequency / (1 + (frequency / 5e4) ** 2)
    white, flicker = noise.envelope(frequency, density)
    assert white == pytest.approx(0.0, abs=1e-30)
    assert flicker == pytest.approx(4e-18 / 1.04, rel=1e-6)
    assert np.all(white + flicker / frequency >= density * (1 - 1e-9))


@pytest.mark.parametrize("end, white, flicker", [(0, 0.0, 2e-18), (-1, 1e-26, 1e-18)], ids=["low end", "high end"])
def test_envelope_follows_the_point_that_stands_out(end, white, flicker):
    frequency = np.logspace(4, 8, 21)
    density = 1e-18 / frequency
    density[end] *= 2
    found = noise.envelope(frequency, density)
    assert found[0] == pytest.approx(white, rel=1e-3, abs=1e-32)
    assert found[1] == pytest.approx(flicker, rel=1e-3)


@pytest.mark.parametrize("change", ["nan", "negative", "short"])
def test_envelope_garbled_input_raises(change):
    frequency = np.logspace(4, 8, 21)
    density = 1e-18 / frequency
    if change == "nan":
        density[3] = np.nan
    elif change == "negative":
        density[3] = -density[3]
    else:
        density = density[:-1]
    with pytest.raises(NoiseError):
        noise.envelope(frequency, density)


def test_vtail_density_read_at_1_3_and_10_mhz():
    # 10 nV/sqrt(Hz) at 1 MHz falling as 1/f, sampled five points a decade
    table = noise.read_spectrum(CASES / "noise_vtail_spectrum.txt", ["onoise_spectrum"])
    found = noise.density_at(table["frequency"], table["onoise_spectrum"], list(noise.VTAIL_AT.values()))
    assert found == pytest.approx([10e-9, 10e-9 / 3, 1e-9], rel=1e-6)


def test_vtail_spectrum_that_stops_at_2_mhz_raises():
    table = noise.read_spectrum(CASES / "noise_vtail_spectrum_2mhz.txt", ["onoise_spectrum"])
    with pytest.raises(NoiseError, match="does not reach 3e\\+06 Hz"):
        noise.density_at(table["frequency"], table["onoise_spectrum"], list(noise.VTAIL_AT.values()))


def test_vtail_density_below_the_spectrum_raises():
    table = noise.read_spectrum(CASES / "noise_vtail_spectrum.txt", ["onoise_spectrum"])
    with pytest.raises(NoiseError, match="does not reach"):
        noise.density_at(table["frequency"], table["onoise_spectrum"], [1e3])


def test_vtail_density_of_a_zero_spectrum_raises():
    frequency = np.logspace(4, 8, 21)
    with pytest.raises(NoiseError, match="positive"):
        noise.density_at(frequency, np.zeros(21), [1e6])


def test_bias_deck_runs_the_replica_with_the_bypass_open_past_10_mhz():
    deck = noise.bias_deck()
    assert "Xreplica vdd 0 ibias_ring vtail tail_bypass replica" in deck
    assert "Vtail_bypass tail_bypass_src 0 {0*vdd}" in deck
    assert "vctrl" not in deck
    sweep = next(line for line in deck.splitlines() if line.startswith("noise v(vtail)"))
    assert float(sweep.split()[-1]) > max(noise.VTAIL_AT.values())


def estimate_fields():
    data = json.loads((CASES / "model_noise_tt.json").read_text())
    data.pop("comment", None)
    return data | {"vtail_noise_1mhz_nv": 2.1, "vtail_noise_3mhz_nv": 0.68, "vtail_noise_10mhz_nv": 0.2}


def test_estimate_carries_vtail_noise_in_its_table():
    found = noise.Estimate.from_dict(estimate_fields())
    assert isinstance(found, NoiseSources)
    assert found.to_dict()["vtail_noise_3mhz_nv"] == pytest.approx(0.68)
    assert found.vtail_noise() == {"vtail_noise_1mhz_nv": 2.1, "vtail_noise_3mhz_nv": 0.68, "vtail_noise_10mhz_nv": 0.2}
    assert noise.Estimate.from_dict(found.to_dict()) == found


@pytest.mark.parametrize("change", ["missing", "nan"])
def test_estimate_without_vtail_noise_raises(change):
    data = estimate_fields()
    if change == "missing":
        del data["vtail_noise_10mhz_nv"]
    else:
        data["vtail_noise_10mhz_nv"] = float("nan")
    with pytest.raises(ModelError, match="vtail_noise_10mhz_nv"):
        noise.Estimate.from_dict(data)


def test_edge_jitter_of_a_plain_capacitance():
    # sqrt(4e-24 x 10 ps / 2) / 50 uA = 89.4 fs
    assert noise.edge_jitter(4e-24, 0.0, 10e-12, 50e-6, 5e10) == pytest.approx(89.44e-15, rel=1e-3)
    assert noise.edge_jitter(4e-24, 0.0, 10e-12, -50e-6, -5e10) == pytest.approx(89.44e-15, rel=1e-3)


def test_edge_jitter_of_a_resistive_node_is_its_noise_voltage_over_the_slope():
    # C = 50 uA / 50 mV/ps = 1 fF; 1 mS gives 1 ps, far below the window, so the
    # noise voltage is S_i / (4 G C) and the jitter that over the slope
    expected = math.sqrt(4e-24 / (4 * 1e-3 * 1e-15)) / 5e10
    assert noise.edge_jitter(4e-24, 0.0, 100e-12, 50e-6, 5e10, 1e-3) == pytest.approx(expected, rel=1e-6)


def test_edge_jitter_flicker_counts_over_the_jitter_band():
    # 1e-18 A^2 x (10 ps)^2 x ln(1e4) over (50 uA)^2
    expected = math.sqrt(1e-18 * 1e-22 * math.log(1e4)) / 50e-6
    assert noise.edge_jitter(0.0, 1e-18, 10e-12, 50e-6, 5e10) == pytest.approx(expected, rel=1e-9)


def test_edge_jitter_garbled_input_raises():
    with pytest.raises(NoiseError):
        noise.edge_jitter(4e-24, 0.0, 10e-12, 0.0, 5e10)
    with pytest.raises(NoiseError):
        noise.edge_jitter(float("nan"), 0.0, 10e-12, 50e-6, 5e10)


def test_ramp_window_of_a_linear_edge():
    time = np.arange(0, 60e-12, 0.5e-12)
    value = np.clip((time - 10e-12) / 20e-12, 0, 1) * 0.7
    slope, window = noise.ramp_window(time, value, 20e-12)
    assert slope == pytest.approx(0.7 / 20e-12, rel=1e-6)
    # 10 % at 12 ps, 50 % at 20 ps, so 1.25 x 8 ps is the ramp from its start
    assert window == pytest.approx(10e-12, rel=1e-3)


def test_stage_instants_walk_back_from_the_end():
    time = np.arange(0, 200e-12, 0.5e-12)
    ramp = lambda start, rising: np.clip((time - start) / 10e-12, 0, 1) * (1 if rising else -1) + (0 if rising else 1)
    waves = {"a": ramp(20e-12, True), "b": ramp(30e-12, False), "c": ramp(42e-12, True)}
    stages = [("c", "c", None, 1.0), ("b", "b", "c", 1.0), ("a", "a", "b", 1.0)]
    found = noise.stage_instants(time, waves, stages, {"c": 47e-12})
    assert found["b"] == pytest.approx(35e-12, abs=1e-13)
    assert found["a"] == pytest.approx(25e-12, abs=1e-13)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def test_echoed_values():
    log = (CASES / "noise_log.txt").read_text()
    assert noise.echoed(log, "transfer")[("0", "nm1", "n")] == pytest.approx(0.207538)
    assert noise.echoed(log, "stage")[("0",)] == pytest.approx(7.37934e-5)
    assert noise.echoed(log, "pump")[("current",)] == pytest.approx(1.36491e-5)


def test_echoed_missing_tag_raises():
    with pytest.raises(NoiseError, match="no 'tail'"):
        noise.echoed((CASES / "noise_log.txt").read_text(), "tail")


def test_echoed_nan_raises():
    with pytest.raises(NoiseError):
        noise.echoed((CASES / "noise_log_nan.txt").read_text(), "stage")


@pytest.mark.parametrize("case", ["noise_spectrum_no_column.txt", "noise_spectrum_nan.txt",
                                  "noise_spectrum_header_only.txt", "noise_spectrum_short_row.txt",
                                  "noise_spectrum_missing.txt"])
def test_garbled_spectrum_raises(case):
    with pytest.raises(NoiseError):
        noise.read_spectrum(CASES / case, ["onoise_spectrum"])


def test_plot_names_follow_ngspice():
    # op, op, op, noise, op, tf, noise, noise gave noise3, noise5 and noise7
    # as the spectral plots in ngspice 45
    plots = noise.Plots()
    names = []
    for kind in ["op", "op", "op", "noise", "op", "tf", "noise", "noise"]:
        names.append(plots.noise() if kind == "noise" else plots.add(kind))
    assert names == ["op1", "op2", "op3", "noise3", "op4", "tf4", "noise5", "noise7"]


def test_ring_cell_devices_from_the_netlist():
    text = spice.rename_devices((spice.BLOCKS / "ringcell.sp").read_text())
    ports, devices = noise.subcircuit(text, "ringcell")
    assert [port.lower() for port in ports] == list(noise.CELL_PORTS)
    assert len(devices) == 16
    assert devices[2][:4] == ("NM5", "tail", "vtail", "vss")


def test_missing_subcircuit_raises():
    with pytest.raises(NoiseError):
        noise.subcircuit(".subckt other a b\nR1 a b 1k\n.ends\n", "ringcell")
