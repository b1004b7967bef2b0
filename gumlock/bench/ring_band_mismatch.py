# ----------------------------------------------------------------------------
# ring_band_mismatch.py    band coverage under seeded threshold mismatch
# ----------------------------------------------------------------------------

import csv
import dataclasses
import math
import statistics
from pathlib import Path

import numpy as np

from .. import mismatch, spice
from . import common, ring_band

SEEDS = range(1, 11)
# The seeds run at tt only, where the bands about the targets run above
# 3 GHz. There 1.5 ns steps read within 0.06 % of runs of their own (design
# notes, note 9.1), and the ring band bench's 2 ns serve the slow bands at ss.
STEP = 1.5e-9
PLACED = {"xring": "ring", "xbias": "bias"}


# ----------------------------------------------------------------------------
# Seeded decks
# ----------------------------------------------------------------------------
# The kit has no mismatch models, so every transistor of the ring and the
# bias takes its own delvtrand. The draw is made on each deck as it is
# written, which lets the ring band bench's staircase runs serve unchanged.

@dataclasses.dataclass
class SeededContext(spice.Context):
    seed: int = 0

    def deck(self, title, body):
        netlist, body, _ = draw(self.netlist_text, body, self.seed)
        return spice.Context.deck(dataclasses.replace(self, netlist_text=netlist), title, body)


def draw(netlist, body, seed):
    try:
        return mismatch.uniquify(netlist, body, PLACED, seed)
    except mismatch.MismatchError as error:
        raise common.BenchError(f"seed {seed}: {error}") from error


def seeded(ctx, seed):
    return SeededContext(**(vars(ctx) | {"folder": Path(ctx.folder) / f"seed{seed:02d}", "seed": seed}))


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def edges_of(curves):
    return {band: (min(curve), max(curve)) for band, curve in curves.items()}


def measurer(ctx, grid, name, curves):
    """A measure_bands for ring_band.search: each call is one staircase round
    of the bands not yet in curves, named NAME_roundN."""
    done = []

    def measure_bands(bands):
        bands = sorted(set(bands) - set(curves))
        if bands:
            done.append(bands)
            label = f"{name}_round{len(done)}"
            common.note(f"{label}: bands {', '.join(map(str, bands))}")
            curves.update(ring_band.measure_round(ctx, bands, grid, label, STEP))
        return edges_of(curves)

    return measure_bands


def first_bands(edges, targets):
    """Each target's best pair in edges, and the band beside it that could
    replace its limiting band."""
    pairs = {band for target in targets for band in ring_band.best_pair(edges, target)}
    return pairs | ring_band.bracketing({band: edges[band] for band in pairs}, targets)


def extended(edges):
    """Edges of all sixteen bands: the measured ones as they are, the others
    from a straight line fitted to the period against the band at each end
    of vctrl, as the binary band capacitors make it."""
    bands = sorted(edges)
    if len(bands) < 2:
        raise common.BenchError(f"{len(bands)} bands measured, at least 2 needed for the band line")
    lines = [np.polyfit(bands, [1 / edges[band][end] for band in bands], 1) for end in (0, 1)]
    table = {}
    for band in range(16):
        slow, fast = (np.polyval(line, band) for line in lines)
        if 0 < fast < slow:
            table[band] = (1 / slow, 1 / fast)
    return table | edges


def seed_curves(ctx, grid, seed, first):
    """Curves of one seed. The first round measures the nominal search's
    bands, the second the bands that the line through them puts around the
    targets, and further rounds any band that could still improve a
    target's pair."""
    curves = {}
    measure_bands = measurer(seeded(ctx, seed), grid, f"seed{seed:02d}", curves)
    edges = measure_bands(first)
    edges = measure_bands(first_bands(extended(edges), common.TARGETS))
    while wanted := ring_band.bracketing(edges, common.TARGETS):
        edges = measure_bands(wanted)
    return curves


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def spread(margins, seeds):
    """The least margin over the seeds, where it lies, and the mean and
    sample sigma of the seeds' margins. margins maps each seed to (margin,
    table) as ring_band.cover_margin gives them. Returns (seed, target, pair,
    margin, mean, sigma)."""
    seeds = list(seeds)
    if len(seeds) < 2:
        raise common.BenchError(f"{len(seeds)} seeds, at least 2 needed for a sample sigma")
    missing = [seed for seed in seeds if seed not in margins]
    stray = sorted(set(margins) - set(seeds))
    if missing or stray:
        raise common.BenchError(f"seeds {missing} have no margin, seeds {stray} were not asked for")

    # min() passes over a NaN that is not first, so every value is checked
    for seed in seeds:
        margin, table = margins[seed]
        values = [margin] + [row[2] for row in table]
        if not table or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise common.BenchError(f"seed {seed}: no finite cover margin ({margin}, {len(table)} targets)")

    worst = min(seeds, key=lambda seed: margins[seed][0])
    target, pair, _ = min(margins[worst][1], key=lambda row: row[2])
    values = [margins[seed][0] for seed in seeds]
    return worst, target, pair, margins[worst][0], statistics.fmean(values), statistics.stdev(values)


def cover(ctx, seeds=SEEDS):
    """Cover margin without draws and for each seed, as (nominal, {seed:
    (margin, table)}, {seed: bands measured})."""
    low, high = common.vctrl_range(ctx.corner.vdd)
    grid = [low, high]

    # nominal search
    plain = dataclasses.replace(ctx, folder=Path(ctx.folder) / "nominal")
    edges = ring_band.search(measurer(plain, grid, "nominal", {}), common.TARGETS)
    nominal = ring_band.cover_margin(edges, common.TARGETS)
    first = sorted(first_bands(edges, common.TARGETS))
    common.note(f"no draws: margin {nominal[0]:.3f} %, seeds start from bands {', '.join(map(str, first))}")

    # seeds
    margins, measured = {}, {}
    for seed in seeds:
        _, _, drawn = draw(ctx.netlist_text, ring_band.staircase_deck(first, low), seed)
        shifts = np.array(list(drawn.values()))
        common.note(f"seed {seed}: {shifts.size} transistors drawn, sample sigma {shifts.std(ddof=1) * 1e3:.2f} mV")
        curves = seed_curves(ctx, grid, seed, first)
        margins[seed] = ring_band.cover_margin(edges_of(curves), common.TARGETS)
        measured[seed] = sorted(curves)
    return nominal, margins, measured


def write_margins(path, margins, measured):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "margin_pct", "bands"] + [f"pair_{target / 1e9:.4f}ghz" for target in common.TARGETS]
                        + [f"margin_{target / 1e9:.4f}ghz_pct" for target in common.TARGETS])
        for seed in sorted(margins):
            margin, table = margins[seed]
            writer.writerow([seed, f"{margin:.4f}", " ".join(map(str, measured[seed]))]
                            + [f"{pair[0]}-{pair[1]}" for _, pair, _ in table] + [f"{value:.4f}" for *_, value in table])


def main(corner_name, temp):
    ctx = common.context("ring_band_mismatch", corner_name, temp)
    _, margins, measured = cover(ctx)
    write_margins(Path(ctx.folder) / "margins.csv", margins, measured)
    seed, target, pair, margin, mean, sigma = spread(margins, SEEDS)
    for each in SEEDS:
        value, table = margins[each]
        lowest = min(table, key=lambda row: row[2])
        common.note(f"seed {each}: {value:.3f} %, at {lowest[0] / 1e9:.4f} GHz in bands {lowest[1][0]} and "
                    f"{lowest[1][1]}, {len(measured[each])} bands measured")
    common.note(f"least at seed {seed}, {target / 1e9:.4f} GHz in bands {pair[0]} and {pair[1]}")
    common.note(f"over {len(SEEDS)} seeds: mean {mean:.3f} %, sample sigma {sigma:.3f} %")
    common.figure("cover_margin_pct", margin)
    return 0
