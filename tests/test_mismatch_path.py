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


# ----------------------------------------------------------------------------
# The whole offset path is drawn (design review DR-29)
# ----------------------------------------------------------------------------

def whole_netlist():
    from gumlock import spice
    from gumlock.bench import common
    return spice.netlist(common.CELLS) + spice.level("ring") + spice.level("gumlock")


def drawn_levels(drawn):
    """role/first level below the target of every drawn device."""
    return {"/".join([key.split("/")[0], key.split("/")[1].split(".")[0]]) for key in drawn}


def test_path_seed_draws_every_block_of_the_offset_path():
    from gumlock import mismatch
    netlist = whole_netlist()
    _, body, drawn = mismatch.uniquify(netlist, path.path_deck(5, 3, 0.35, 0.7e-9), path.TARGETS, 1)
    levels = drawn_levels(drawn)
    for cell in ("xcell1", "xcell2", "xcell3", "xcell4", "xreplica", "xbufser", "xbufdiv", "xbandp3",
                 "xsampler"):
        assert f"ring/{cell}" in levels
    roles = {key.split("/")[0] for key in drawn}
    assert roles == {"refdiv2", "injgen", "ring", "refcopy", "bias", "divider"}
    # every transistor of the divider and of a ring cell carries a draw
    assert sum(key.startswith("divider/") for key in drawn) == (spice_devices("divider"))
    assert sum(key.startswith("ring/xcell3.") for key in drawn) == spice_devices("ringcell")
    assert "Xdivider" in body


def spice_devices(cell):
    from gumlock import spice
    return sum(1 for line in (spice.BLOCKS / f"{cell}.sp").read_text().splitlines() if line.startswith("M"))


def test_ring_seed_draws_the_ring_and_bias():
    from gumlock import mismatch
    _, _, drawn = mismatch.uniquify(whole_netlist(), path.ring_deck(5, 0.35), path.RING_TARGETS, 2)
    assert {key.split("/")[0] for key in drawn} == {"ring", "bias"}
    assert sum(key.startswith("bias/") for key in drawn) == spice_devices("bias")


def test_pump_seed_drives_the_pump_from_the_pfd(monkeypatch, tmp_path):
    # the pump bench's currents and the PFD-driven bench's charge, each with
    # the seed's draws on the PFD, the pump and the bias cell
    from gumlock import spice
    from gumlock.bench import common
    ctx = spice.Context(spice.Corner("tt", "tt", 0.7, 25.0), tmp_path, "", whole_netlist(), False)
    seen = {}

    def fake_run(context, name, body):
        seen[name] = context.netlist_text
        if name == "chargepump":
            return tmp_path, ("iup_ua_0p35 = 14.0\nidn_ua_0p35 = 14.2\nleak_na_0p35 = 0.0\n"
                              "offset_fc_0p35 = 0.0\n")
        return tmp_path, "aligned_fc_0p35 = 0.0284\naligned_step_fc = 0.0001\n"

    monkeypatch.setattr(spice, "run", fake_run)
    error, i_up, i_dn = path.pump_seed(ctx, 4)
    assert i_up == pytest.approx(14.0e-6) and i_dn == pytest.approx(14.2e-6)
    # positive charge a ref2 period is made up by the down current
    assert error == pytest.approx(0.0284e-15 / 14.2e-6)
    assert "pfd__x_pfd" in seen["pfd_pump"] and "chargepump__xcp" in seen["pfd_pump"]
    assert "bias__xbias" in seen["chargepump"] and "pfd__" not in seen["chargepump"]
    monkeypatch.setattr(common, "_printed", set())
    # a charge that has not settled fails the seed
    monkeypatch.setattr(spice, "run", lambda context, name, body: (tmp_path, (
        "iup_ua_0p35 = 14.0\nidn_ua_0p35 = 14.2\nleak_na_0p35 = 0.0\noffset_fc_0p35 = 0.0\n"
        if name == "chargepump" else "aligned_fc_0p35 = 0.0284\naligned_step_fc = 0.01\n")))
    with pytest.raises(common.BenchError):
        path.pump_seed(ctx, 4)


def test_driven_deck_sets_the_step_once(monkeypatch, tmp_path):
    from gumlock import spice
    assert "tran 2p 19.5n 0 1p" in path.driven_deck("1p") and "0 3p\n" not in path.driven_deck("1p")
    assert path.driven_deck("3p") == (spice.ROOT / "benches" / "blocks" / "pfd_pump.sp").read_text()
    bench = tmp_path / "benches" / "blocks"
    bench.mkdir(parents=True)
    for garbled in ("tran 2p 19.5n 0 5p\n", "tran 2p 19.5n 0 3p\ntran 2p 19.5n 0 3p\n"):
        (bench / "pfd_pump.sp").write_text(garbled)
        monkeypatch.setattr(spice, "ROOT", tmp_path)
        with pytest.raises(PathError):
            path.driven_deck("1p")


def test_pump_seed_runs_a_stopped_deck_again_finer(monkeypatch, tmp_path):
    from gumlock import spice
    ctx = spice.Context(spice.Corner("ff", "ff", 0.735, 25.0), tmp_path, "", whole_netlist(), False)
    steps = []

    def fake_run(context, name, body):
        if name == "chargepump":
            return tmp_path, "iup_ua_0p35 = 18.0\nidn_ua_0p35 = 18.0\nleak_na_0p35 = 0.0\noffset_fc_0p35 = 0.0\n"
        steps.append("0 1p" in body)
        if not steps[-1]:
            raise spice.SimulationError("pfd_pump: doAnalyses: TRAN:  Timestep too small; time : 3.4e-10")
        return tmp_path, "aligned_fc_0p35 = -0.0573\naligned_step_fc = 0.0000\n"

    monkeypatch.setattr(spice, "run", fake_run)
    error, _, _ = path.pump_seed(ctx, 1)
    assert steps == [False, True] and error == pytest.approx(-0.0573e-15 / 18e-6)
    # any other failure is not run again
    monkeypatch.setattr(spice, "run", lambda context, name, body: (_ for _ in ()).throw(
        spice.SimulationError("pfd_pump: exit code 1")) if name == "pfd_pump" else fake_run(context, name, body))
    with pytest.raises(spice.SimulationError):
        path.pump_seed(ctx, 1)
