# ----------------------------------------------------------------------------
# test_ring_band.py    band search and cover margin of the ring band bench
# ----------------------------------------------------------------------------

import re
import types

import numpy as np
import pytest

from gumlock import measure
from gumlock.bench import common, ring_band

TARGETS = [4.0625e9, 4.375e9, 4.6875e9, 5.0e9]


# a context of ss devices, whose staircases step every 2 ns as the fakes below
SLOW = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7, process="ss"))

def bands_from(fast, slow, spread=1.6):
    """Sixteen bands whose period is linear in the band number, each reaching
    spread times its bottom frequency."""
    table = {}
    for band in range(16):
        low = 1 / ((1 - band / 15) / fast + band / 15 / slow)
        table[band] = (low, low * spread)
    return table


def run_search(table):
    measured = {}

    def measure_bands(bands):
        for band in bands:
            assert band not in measured, f"band {band} measured twice"
            measured[band] = table[band]
        return dict(measured)

    return ring_band.search(measure_bands, TARGETS), measured


def test_predicted_edges_match_the_end_bands():
    table = bands_from(5.0e9, 2.0e9)
    ends = (table[0], table[15])
    assert ring_band.predicted_edges(ends, 0) == pytest.approx(table[0])
    assert ring_band.predicted_edges(ends, 15) == pytest.approx(table[15])
    assert ring_band.predicted_edges(ends, 7) == pytest.approx(table[7])


@pytest.mark.parametrize("fast, slow", [(5.0e9, 2.0e9), (6.5e9, 2.6e9), (4.2e9, 1.8e9)])
def test_search_finds_the_full_margin(fast, slow):
    table = bands_from(fast, slow)
    edges, measured = run_search(table)
    full, full_table = measure.cover_margin_pct([table[band] for band in range(16)], TARGETS)
    least, found_table = ring_band.cover_margin(edges, TARGETS)
    assert least == pytest.approx(full)
    assert [pair for _, pair, _ in found_table] == [pair for _, pair, _ in full_table]
    assert 0 in measured and 15 in measured
    assert len(measured) < 16


def test_search_follows_a_wrong_guess():
    # Bands whose periods are not linear in the band number, so the end bands mislead the guess
    table = bands_from(5.0e9, 2.0e9)
    bent = {band: (low * (1 + 0.25 * (band * (15 - band)) / 56), high * (1 + 0.25 * (band * (15 - band)) / 56))
            for band, (low, high) in table.items()}
    edges, measured = run_search(bent)
    full, _ = measure.cover_margin_pct([bent[band] for band in range(16)], TARGETS)
    assert ring_band.cover_margin(edges, TARGETS)[0] == pytest.approx(full)


def test_target_beyond_every_band_gives_a_negative_margin():
    table = bands_from(4.0e9, 1.8e9, spread=1.2)
    edges, _ = run_search(table)
    least, found_table = ring_band.cover_margin(edges, TARGETS)
    assert least < 0
    assert found_table[-1][1] == (0, 1)


def test_cover_margin_takes_only_measured_neighbours():
    table = bands_from(5.0e9, 2.0e9)
    gapped = {band: table[band] for band in (0, 1, 3, 4, 15)}
    # bands 1 and 3 are not adjacent, so no pair joins them
    least, found_table = ring_band.cover_margin(gapped, [table[3][0] * 1.2])
    assert found_table[0][1] == (3, 4)


def test_cover_margin_rejects_a_target_without_a_pair():
    table = bands_from(5.0e9, 2.0e9)
    with pytest.raises(common.BenchError):
        ring_band.cover_margin({0: table[0], 2: table[2], 15: table[15]}, TARGETS)


# ----------------------------------------------------------------------------
# A band whose own operating point fails runs from a forced one
# ----------------------------------------------------------------------------

def test_band_falls_back_to_forced_start(monkeypatch, tmp_path):
    from gumlock import spice
    from gumlock.bench import ring_band
    decks = []

    def fake_run(ctx, name, body, seconds_cap=None):
        decks.append((name, body))
        if len(decks) == 1:
            raise spice.SimulationError(f"{name}: Error: The operating point could not be simulated successfully.")
        raise spice.SimulationError(f"{name}: stop here")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError, match="stop here"):
        ring_band.measure_band(None, 9, [0.15, 0.55])
    assert [name for name, _ in decks] == ["band09", "band09_forced"]
    assert ".ic v(xring.p1)" not in decks[0][1] and ".ic v(xring.p1)=0.6" in decks[1][1]


def test_band_other_failure_is_not_retried(monkeypatch):
    from gumlock import spice
    from gumlock.bench import ring_band
    calls = []

    def fake_run(ctx, name, body, seconds_cap=None):
        calls.append(name)
        raise spice.SimulationError(f"{name}: exit code 1")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        ring_band.measure_band(None, 9, [0.15, 0.55])
    assert calls == ["band09"]


# ----------------------------------------------------------------------------
# Staircase rounds
# ----------------------------------------------------------------------------

GRID = [0.15, 0.55]


def line_of(table, band, vctrl):
    low, high = table[band]
    return low + (high - low) * (vctrl - GRID[0]) / (GRID[1] - GRID[0])


def deck_bands(body):
    """Band of each step of a staircase deck, decoded from its bit sources."""
    bits = []
    for name in ("b3", "b2", "b1", "b0"):
        levels = re.search(rf"(?m)^V{name} {name}_src 0 pwl\((.*)\)$", body)[1]
        bits.append([int(level) for level in re.findall(r"\{(\d)\*vdd\}", levels)][0::2])
    return [8 * b3 + 4 * b2 + 2 * b1 + b0 for b3, b2, b1, b0 in zip(*bits)]


def write_stair(folder, frequencies, step, points_per_period=40):
    stop = ring_band.STAIR_START + len(frequencies) * step
    time = np.linspace(0, stop, int(stop * max(frequencies) * points_per_period))
    index = np.clip(((time - ring_band.STAIR_START) // step).astype(int), 0, len(frequencies) - 1)
    phase = np.concatenate(([0.0], np.cumsum(np.asarray(frequencies)[index][1:] * np.diff(time))))
    plus = 0.35 + 0.3 * np.sin(2 * np.pi * phase)
    rows = ["time v(xring.p1) v(xring.n1) v(vmid)"]
    rows += [f"{t:.9e} {p:.6f} {0.7 - p:.6f} 0.35" for t, p in zip(time, plus)]
    (folder / "stair.txt").write_text("\n".join(rows) + "\n")


def fake_ngspice(tmp_path, table, names, orders=None):
    def fake_run(ctx, name, body, seconds_cap=None):
        names.append(name)
        folder = tmp_path / name
        folder.mkdir()
        vctrl = float(re.search(r"(?m)^Vvctrl vctrl 0 (\S+)$", body)[1])
        stop = float(re.search(r"(?m)^tran \S+ (\S+) ", body)[1])
        bands = deck_bands(body)
        if orders is not None:
            orders.append(bands)
        step = (stop - ring_band.STAIR_START) / len(bands)
        write_stair(folder, [line_of(table, band, vctrl) for band in bands], step)
        return folder, ""

    return fake_run


def test_band_curves_pair_each_band_with_its_vctrl():
    readings = [{0: 6.8e9, 15: 2.3e9}, {15: 3.3e9, 0: 9.4e9}]
    assert ring_band.band_curves([0, 15], GRID, readings) == {0: [6.8e9, 9.4e9], 15: [2.3e9, 3.3e9]}


@pytest.mark.parametrize("readings", [
    [{0: 6.8e9}, {0: 9.4e9, 15: 3.3e9}],
    [{0: 6.8e9, 15: 2.3e9, 7: 4.0e9}, {0: 9.4e9, 15: 3.3e9}],
    [{0: 6.8e9, 15: 2.3e9}],
    [{0: 9.4e9, 15: 2.3e9}, {0: 6.8e9, 15: 3.3e9}],
    [{0: 6.8e9, 15: float("nan")}, {0: 9.4e9, 15: 3.3e9}],
])
def test_band_curves_reject_a_missing_stray_or_falling_reading(readings):
    with pytest.raises(common.BenchError):
        ring_band.band_curves([0, 15], GRID, readings)


def test_round_reads_each_band_at_each_vctrl(monkeypatch, tmp_path):
    from gumlock import spice
    table = bands_from(9.4e9, 2.3e9, spread=1.4)
    names = []
    monkeypatch.setattr(spice, "run", fake_ngspice(tmp_path, table, names))
    curves = ring_band.measure_round(SLOW, [4, 5, 6, 9], GRID, "round2")
    assert sorted(names) == ["round2_150mv", "round2_550mv"]
    for band in (4, 5, 6, 9):
        assert curves[band] == pytest.approx(list(table[band]), rel=1e-3)


def test_round_reads_band_15_near_1_4_ghz(monkeypatch, tmp_path):
    from gumlock import spice
    table = bands_from(7.3e9, 1.4e9, spread=1.4)
    monkeypatch.setattr(spice, "run", fake_ngspice(tmp_path, table, []))
    curves = ring_band.measure_round(SLOW, [0, 15], GRID, "round1")
    assert curves[15] == pytest.approx(list(table[15]), rel=1e-3)
    assert curves[0] == pytest.approx(list(table[0]), rel=1e-3)


def test_round_falls_back_to_forced_start(monkeypatch, tmp_path):
    from gumlock import spice
    table = bands_from(9.4e9, 2.3e9, spread=1.4)
    names = []
    plain = fake_ngspice(tmp_path, table, names)

    def fake_run(ctx, name, body, seconds_cap=None):
        if name == "round1_550mv":
            names.append(name)
            assert ".ic v(xring.p1)" not in body
            raise spice.SimulationError(f"{name}: Error: The operating point could not be simulated successfully.")
        assert name != "round1_550mv_forced" or ".ic v(xring.p1)=0.6" in body
        assert name != "round1_550mv_forced" or "v(xring.xsampler.stretch_n)={vdd}" in body
        return plain(ctx, name, body, seconds_cap)

    monkeypatch.setattr(spice, "run", fake_run)
    curves = ring_band.measure_round(SLOW, [0, 15], GRID, "round1")
    assert sorted(names) == ["round1_150mv", "round1_550mv", "round1_550mv_forced"]
    assert curves[15] == pytest.approx(list(table[15]), rel=1e-3)


@pytest.mark.parametrize("text", [
    None,
    "v(xring.p1) v(xring.n1) v(vmid)\n0 0.1 0.6 0.35\n1e-12 0.2 0.5 0.35\n",
    "time v(xring.p1) v(xring.n1) v(vmid)\n0 0.1 0.6 0.35\n1e-12 0.2 0.5\n2e-12 0.3 0.4 0.35\n",
    "time v(xring.p1) v(xring.n1) v(vmid)\n0 0.1 0.6 0.35\n1e-12 nan 0.5 0.35\n2e-12 0.3 0.4 0.35\n",
])
def test_round_fails_on_a_missing_or_garbled_waveform(monkeypatch, tmp_path, text):
    from gumlock import spice

    def fake_run(ctx, name, body, seconds_cap=None):
        folder = tmp_path / name
        folder.mkdir()
        if text is not None:
            (folder / "stair.txt").write_text(text)
        return folder, ""

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(measure.MeasureError):
        ring_band.measure_round(SLOW, [0, 15], GRID, "round1")


def test_bench_runs_the_search_in_staircase_rounds(monkeypatch, tmp_path):
    from gumlock import spice
    table = bands_from(9.4e9, 2.3e9, spread=1.4)
    names, orders = [], []
    monkeypatch.setattr(spice, "run", fake_ngspice(tmp_path, table, names, orders))
    bench = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7, process="ss"), folder=tmp_path)
    monkeypatch.setattr(common, "context", lambda *args, **kwargs: bench)
    grid, curves, margin, _ = ring_band.run("tt", -40)
    full, _ = measure.cover_margin_pct([table[band] for band in range(16)], TARGETS)
    assert grid == pytest.approx(GRID)
    assert margin == pytest.approx(full, abs=0.05)
    assert "round1_150mv" in names and "round1_550mv" in names
    assert len(names) == 2 * len({name.split("_")[0] for name in names})
    assert orders[:2] == [[0, 15], [0, 15]]
    assert all(bands == sorted(bands) for bands in orders)
    assert sum(len(bands) for bands in orders) == 2 * len(curves)
    assert (tmp_path / "tuning.csv").read_text().count("\n") == len(curves) + 1


def test_staircase_stops_each_step_before_the_next_ramp():
    # The ring runs at 50 GHz while the next band's bits ramp, as a fast edge there would read
    frequencies = [6.0e9, 5.0e9, 4.0e9]
    stop = ring_band.STAIR_START + len(frequencies) * ring_band.STEP
    time = np.linspace(0, stop, int(stop * 50e9 * 40))
    index = np.clip(((time - ring_band.STAIR_START) // ring_band.STEP).astype(int), 0, len(frequencies) - 1)
    rate = np.asarray(frequencies)[index]
    switch = ring_band.STAIR_START + ring_band.STEP * (index + 1)
    rate[(index < len(frequencies) - 1) & (time >= switch - ring_band.STAIR_RAMP)] = 50e9
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    plus = 0.35 + 0.3 * np.sin(2 * np.pi * phase)
    found = ring_band.staircase_read(time, plus, 0.7 - plus, [0, 7, 15])
    assert [found[band] for band in (0, 7, 15)] == pytest.approx(frequencies, rel=2e-3)


def test_staircase_step_follows_the_devices():
    fast = types.SimpleNamespace(corner=types.SimpleNamespace(process="ff"))
    typical = types.SimpleNamespace(corner=types.SimpleNamespace(process="tt"))
    assert ring_band.corner_step(SLOW) == pytest.approx(2e-9)
    assert ring_band.corner_step(typical) == pytest.approx(1.5e-9)
    assert ring_band.corner_step(fast) == pytest.approx(1.5e-9)
