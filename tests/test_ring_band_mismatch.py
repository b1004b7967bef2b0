# ----------------------------------------------------------------------------
# test_ring_band_mismatch.py    seeded band coverage of the ring
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from gumlock import measure, spice
from gumlock.bench import common, ring_band
from gumlock.bench import ring_band_mismatch as mismatch_bench

TARGETS = common.TARGETS
GRID = [0.15, 0.55]


def bands_from(fast, slow, spread=1.4):
    """Sixteen bands whose period is linear in the band number, each reaching
    spread times its bottom frequency."""
    table = {}
    for band in range(16):
        low = 1 / ((1 - band / 15) / fast + band / 15 / slow)
        table[band] = (low, low * spread)
    return table


def table_of(margins):
    """A cover table whose least margin is margins[index] at TARGETS[index]."""
    return [(target, (index, index + 1), value) for index, (target, value) in enumerate(zip(TARGETS, margins))]


# ----------------------------------------------------------------------------
# Least over the seeds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, worst", [(5.0, 3.0, 2), (3.0, 5.0, 1)])
def test_least_seed_in_both_orders(first, second, worst):
    margins = {1: (first, table_of([first, 9.0, 9.5, 8.0])), 2: (second, table_of([9.0, second, 8.0, 9.5]))}
    seed, target, pair, margin, _, _ = mismatch_bench.spread(margins, [1, 2])
    assert seed == worst
    assert margin == 3.0
    assert target == (TARGETS[0] if worst == 1 else TARGETS[1])
    assert pair == ((0, 1) if worst == 1 else (1, 2))


def test_least_target_in_both_orders():
    low_first = {1: (2.0, table_of([2.0, 4.0, 6.0, 8.0])), 2: (5.0, table_of([5.0, 6.0, 7.0, 8.0]))}
    low_last = {1: (2.0, table_of([8.0, 6.0, 4.0, 2.0])), 2: (5.0, table_of([5.0, 6.0, 7.0, 8.0]))}
    assert mismatch_bench.spread(low_first, [1, 2])[1:3] == (TARGETS[0], (0, 1))
    assert mismatch_bench.spread(low_last, [1, 2])[1:3] == (TARGETS[3], (3, 4))


def test_negative_margin_is_the_least():
    margins = {1: (4.0, table_of([4.0, 5.0, 6.0, 7.0])), 2: (-1.5, table_of([5.0, -1.5, 6.0, 7.0]))}
    assert mismatch_bench.spread(margins, [1, 2])[3] == -1.5


def test_mean_and_sample_sigma():
    margins = {seed: (value, table_of([value] * 4)) for seed, value in zip((1, 2, 3), (3.0, 1.0, 2.0))}
    *_, mean, sigma = mismatch_bench.spread(margins, [1, 2, 3])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(1.0)


def good(seeds):
    return {seed: (float(seed), table_of([float(seed)] * 4)) for seed in seeds}


@pytest.mark.parametrize("margins", [
    {seed: value for seed, value in good(range(1, 11)).items() if seed != 4},
    good(range(1, 11)) | {4: (float("nan"), table_of([float("nan")] * 4))},
    good(range(1, 11)) | {4: (2.0, table_of([2.0, float("nan"), 3.0, 4.0]))},
    good(range(1, 11)) | {4: (float("nan"), table_of([2.0, 3.0, 3.0, 4.0]))},
    good(range(1, 11)) | {4: (None, table_of([2.0, 3.0, 3.0, 4.0]))},
    good(range(1, 11)) | {4: (2.0, [])},
    good(range(1, 12)),
])
def test_seed_without_a_finite_margin_fails(margins):
    with pytest.raises(common.BenchError):
        mismatch_bench.spread(margins, range(1, 11))


def test_one_seed_gives_no_sigma():
    with pytest.raises(common.BenchError):
        mismatch_bench.spread(good([1]), [1])


# ----------------------------------------------------------------------------
# Draws on the ring's own netlist
# ----------------------------------------------------------------------------

def ring_text():
    return spice.netlist(common.CELLS) + spice.level("ring")


def ring_body():
    return ring_band.staircase_deck([4, 5, 6], GRID[0])


def test_same_seed_same_draws():
    first = mismatch_bench.draw(ring_text(), ring_body(), 3)
    again = mismatch_bench.draw(ring_text(), ring_body(), 3)
    assert first == again


def test_seeds_draw_apart():
    _, _, one = mismatch_bench.draw(ring_text(), ring_body(), 1)
    _, _, two = mismatch_bench.draw(ring_text(), ring_body(), 2)
    assert one.keys() == two.keys()
    assert sum(one[key] != two[key] for key in one) == len(one)


def test_every_ring_cell_has_a_copy_of_its_own():
    netlist, body, drawn = mismatch_bench.draw(ring_text(), ring_body(), 5)
    ring_copy = re.search(r"(?m)^Xring .* (\S+)$", body)[1]
    block = re.search(rf"(?ms)^\.subckt {re.escape(ring_copy)} .*?^\.ends", netlist)[0]
    cells = [line.split()[-1] for line in block.splitlines() if re.match(r"(?i)xcell\d ", line)]
    assert len(cells) == 4 and len(set(cells)) == 4
    devices = len(re.findall(r"(?m)^M\S*\s", spice.own_cell("ringcell")))
    for cell in cells:
        text = re.search(rf"(?ms)^\.subckt {re.escape(cell)} .*?^\.ends", netlist)[0]
        assert len(re.findall(r"(?m)^N\S* .*delvtrand=", text)) == devices
    for index in range(1, 5):
        assert len([key for key in drawn if key.startswith(f"ring/xcell{index}.")]) == devices
    assert drawn["ring/xcell1.nm1"] != drawn["ring/xcell2.nm1"]


def test_bias_and_the_rest_of_the_ring_are_drawn():
    netlist, body, drawn = mismatch_bench.draw(ring_text(), ring_body(), 5)
    assert re.search(r"(?m)^Xbias .* bias__xbias$", body)
    roles = {key.split("/")[0] for key in drawn}
    places = {key.split("/")[1].split(".")[0] for key in drawn if key.startswith("ring/")}
    assert roles == {"ring", "bias"}
    assert {"xreplica", "xbufser", "xbufdiv", "xsampler", "xdummy2"} <= places
    assert {f"xband{side}{index}" for side in "pn" for index in range(1, 5)} <= places
    assert "Ncp_load" in body and "delvtrand" not in body


def test_seeded_deck_keeps_header_and_draws():
    corner = spice.Corner("tt", "tt", 0.7, 25.0)
    plain = spice.Context(corner, Path("/nowhere"), "* header line\n", ring_text(), False)
    seeded = mismatch_bench.seeded(plain, 7)
    assert seeded.folder == Path("/nowhere/seed07")
    text = seeded.deck("seed07_round1_150mv", ring_body())
    assert text.startswith("* seed07_round1_150mv\n* header line\n")
    assert "ring__xring" in text and ".control" in text and text.rstrip().endswith(".end")
    assert text == seeded.deck("seed07_round1_150mv", ring_body())
    assert text != mismatch_bench.seeded(plain, 8).deck("seed07_round1_150mv", ring_body())


def test_netlist_without_the_ring_fails():
    with pytest.raises(common.BenchError, match="seed 2"):
        mismatch_bench.draw(spice.netlist(["bias"]), ring_body(), 2)


# ----------------------------------------------------------------------------
# Band line and seed rounds
# ----------------------------------------------------------------------------

def test_band_line_matches_linear_periods():
    table = bands_from(6.3e9, 2.3e9)
    measured = {band: table[band] for band in (4, 5, 6, 9)}
    extended = mismatch_bench.extended(measured)
    assert sorted(extended) == list(range(16))
    for band in range(16):
        assert extended[band] == pytest.approx(table[band], rel=1e-9)


def test_band_line_keeps_measured_bands():
    table = bands_from(6.3e9, 2.3e9)
    measured = {band: table[band] for band in (4, 5, 6)} | {7: (3.0e9, 4.0e9)}
    assert mismatch_bench.extended(measured)[7] == (3.0e9, 4.0e9)


def test_band_line_needs_two_bands():
    with pytest.raises(common.BenchError):
        mismatch_bench.extended({5: (4.0e9, 5.6e9)})


def test_first_bands_hold_each_pair_and_its_limiting_neighbour():
    table = bands_from(6.3e9, 2.3e9)
    wanted = mismatch_bench.first_bands(table, TARGETS)
    for target in TARGETS:
        pair = ring_band.best_pair(table, target)
        assert set(pair) <= wanted
    assert not ring_band.bracketing({band: table[band] for band in wanted}, TARGETS)
    assert len(wanted) < 16


def line_of(table, band, vctrl):
    low, high = table[band]
    return low + (high - low) * (vctrl - GRID[0]) / (GRID[1] - GRID[0])


def fake_rounds(tables, names, failing=None):
    """measure_round from a band table a seed (0 for no draws)."""

    def measure_round(ctx, bands, grid, name, step=None):
        assert step == mismatch_bench.STEP
        seed = getattr(ctx, "seed", 0)
        names.append((seed, name, list(bands)))
        if seed == failing:
            raise spice.SimulationError(f"{name}: exit code 1")
        return {band: [line_of(tables[seed], band, vctrl) for vctrl in grid] for band in bands}

    return measure_round


@pytest.mark.parametrize("shift", [0.7, 1.0, 1.35])
def test_seed_search_finds_the_full_margin(monkeypatch, shift):
    nominal = bands_from(6.3e9, 2.3e9)
    moved = {band: (low * shift, high * shift) for band, (low, high) in nominal.items()}
    names = []
    monkeypatch.setattr(ring_band, "measure_round", fake_rounds({0: nominal, 3: moved}, names))
    corner = spice.Corner("tt", "tt", 0.7, 25.0)
    ctx = mismatch_bench.seeded(spice.Context(corner, Path("/nowhere"), "", "", False), 3)
    first = mismatch_bench.first_bands(nominal, TARGETS)
    curves = mismatch_bench.seed_curves(ctx, GRID, 3, first)
    edges = mismatch_bench.edges_of(curves)
    full, full_table = measure.cover_margin_pct([moved[band] for band in range(16)], TARGETS)
    least, table = ring_band.cover_margin(edges, TARGETS)
    assert least == pytest.approx(full)
    assert [pair for _, pair, _ in table] == [pair for _, pair, _ in full_table]
    assert all(name.startswith("seed03_round") for _, name, _ in names)
    assert len(names) <= 3


def test_failing_seed_stops_the_bench(monkeypatch, tmp_path):
    nominal = bands_from(6.3e9, 2.3e9)
    tables = {seed: nominal for seed in range(0, 5)}
    names = []
    monkeypatch.setattr(ring_band, "measure_round", fake_rounds(tables, names, failing=3))
    corner = spice.Corner("tt", "tt", 0.7, 25.0)
    ctx = spice.Context(corner, tmp_path, "", ring_text(), False)
    with pytest.raises(spice.SimulationError):
        mismatch_bench.cover(ctx, seeds=range(1, 5))
    assert {seed for seed, _, _ in names} == {0, 1, 2, 3}


def test_cover_gives_every_seed(monkeypatch, tmp_path):
    nominal = bands_from(6.3e9, 2.3e9)
    tables = {0: nominal} | {seed: {band: (low * (1 + 0.05 * seed), high * (1 + 0.05 * seed))
                                    for band, (low, high) in nominal.items()} for seed in (1, 2)}
    names = []
    monkeypatch.setattr(ring_band, "measure_round", fake_rounds(tables, names))
    corner = spice.Corner("tt", "tt", 0.7, 25.0)
    ctx = spice.Context(corner, tmp_path, "", ring_text(), False)
    nominal_margin, margins, measured = mismatch_bench.cover(ctx, seeds=[1, 2])
    assert nominal_margin[0] == pytest.approx(measure.cover_margin_pct([nominal[band] for band in range(16)], TARGETS)[0])
    for seed in (1, 2):
        full = measure.cover_margin_pct([tables[seed][band] for band in range(16)], TARGETS)[0]
        assert margins[seed][0] == pytest.approx(full)
    assert margins[1][0] != pytest.approx(margins[2][0])
    mismatch_bench.write_margins(tmp_path / "margins.csv", margins, measured)
    rows = (tmp_path / "margins.csv").read_text().splitlines()
    assert [row.split(",")[0] for row in rows[1:]] == ["1", "2"]
