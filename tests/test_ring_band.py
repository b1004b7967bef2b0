# ----------------------------------------------------------------------------
# test_ring_band.py    band search and cover margin of the ring band bench
# ----------------------------------------------------------------------------

import pytest

from gumlock import measure
from gumlock.bench import common, ring_band

TARGETS = [4.0625e9, 4.375e9, 4.6875e9, 5.0e9]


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
