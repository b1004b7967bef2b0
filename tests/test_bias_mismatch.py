# ----------------------------------------------------------------------------
# test_bias_mismatch.py    seeded vtail of the bias cell at DC
# ----------------------------------------------------------------------------

import math
import re

import pytest

from gumlock import mismatch, spice
from gumlock.bench import bias_mismatch, common

GOOD_LOG = """Circuit: * seed01
v(vtail) = 4.9626000000e-01
i(vm_ring) = 4.7443782948e-05
run_complete
"""

BIAS = """.subckt bias vdd vss en
NMref_a1 ref pbias ref_1 vdd pmos_lvt l=40n nfin=1   $ unit
NMref_b1 ref_1 pbias vdd vdd pmos_lvt l=40n nfin=1   $ unit
.ends bias
"""
RINGCELL = """.subckt ringcell vdd vss a b
NM1 a b vss vss nmos_lvt l=20n nfin=4
.ends ringcell
"""
REPLICA = """.subckt replica vdd vss ibias vtail bypass
NMdiode_a1 ibias ibias vss vss nmos_lvt l=40n nfin=1
.ends replica
"""
CELLS = BIAS + RINGCELL + REPLICA


def shifts(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line)[1])
            for line in text.splitlines() if "delvtrand=" in line}


# ----------------------------------------------------------------------------
# Sigma and worst seed
# ----------------------------------------------------------------------------

def test_sample_sigma_and_distance_from_nominal():
    sigma, seed, distance = bias_mismatch.spread(500.0, {1: 502.0, 2: 497.0, 3: 501.0})
    assert sigma == pytest.approx(math.sqrt(7.0))
    assert (seed, distance) == (2, pytest.approx(3.0))


@pytest.mark.parametrize("seeds, worst", [({1: 496.0, 2: 505.0}, 2), ({1: 505.0, 2: 496.0}, 1)])
def test_worst_seed_in_both_orders(seeds, worst):
    _, seed, distance = bias_mismatch.spread(500.0, seeds)
    assert seed == worst
    assert distance == pytest.approx(5.0)


def test_worst_below_nominal_reads_positive():
    _, seed, distance = bias_mismatch.spread(500.0, {1: 498.0, 2: 493.0, 3: 503.0})
    assert (seed, distance) == (2, pytest.approx(7.0))


def test_worst_is_taken_from_nominal_not_the_mean():
    _, seed, distance = bias_mismatch.spread(500.0, {1: 503.0, 2: 504.0})
    assert (seed, distance) == (2, pytest.approx(4.0))


@pytest.mark.parametrize("nominal, seeds", [(500.0, {1: 501.0}), (500.0, {1: 501.0, 2: math.nan}),
                                             (math.nan, {1: 501.0, 2: 499.0}), (500.0, {1: None, 2: 499.0})])
def test_too_few_or_broken_values_fail(nominal, seeds):
    with pytest.raises(common.BenchError):
        bias_mismatch.spread(nominal, seeds)


# ----------------------------------------------------------------------------
# Operating point output
# ----------------------------------------------------------------------------

def test_point_reads_vtail_and_ring_current():
    found = bias_mismatch.point(GOOD_LOG)
    assert found.vtail == pytest.approx(0.49626)
    assert found.ring == pytest.approx(47.443782948e-6)


@pytest.mark.parametrize("log", [
    "",
    GOOD_LOG.replace("v(vtail) = 4.9626000000e-01\n", ""),
    GOOD_LOG.replace("i(vm_ring) = 4.7443782948e-05\n", ""),
    GOOD_LOG.replace("4.9626000000e-01", "4.96x"),
    GOOD_LOG.replace("4.9626000000e-01", "nan"),
    GOOD_LOG.replace("4.7443782948e-05", "-4.7443782948e-05"),
    GOOD_LOG.replace("4.7443782948e-05", "0"),
])
def test_missing_or_garbled_point_fails(log):
    with pytest.raises(common.BenchError):
        bias_mismatch.point(log)


# ----------------------------------------------------------------------------
# Draws and deck
# ----------------------------------------------------------------------------

def test_draws_over_the_named_cells_alone():
    picked = bias_mismatch.own_cells(CELLS, ["bias", "replica"])
    assert "ringcell" not in picked
    assert shifts(bias_mismatch.seeded(picked, 3)) == shifts(mismatch.apply(BIAS + REPLICA, 3))
    assert shifts(bias_mismatch.seeded(picked, 3)) != shifts(bias_mismatch.seeded(picked, 4))


def test_seed_zero_has_no_draw():
    picked = bias_mismatch.own_cells(CELLS, ["bias", "replica"])
    assert "delvtrand" not in bias_mismatch.seeded(picked, 0)


def test_missing_cell_fails():
    with pytest.raises(common.BenchError, match="loopfilter"):
        bias_mismatch.own_cells(CELLS, ["bias", "loopfilter", "replica"])


def test_deck_holds_the_block_bench_tail_gates():
    bench = bias_mismatch.BLOCK_BENCH.read_text()
    gates = [line.split("$")[0].split() for line in bench.splitlines() if line.startswith("Ntail")]
    deck = [line.split() for line in bias_mismatch.body().splitlines() if line.startswith("Ntail")]
    assert len(gates) == 4
    assert deck == gates
    assert "Vtail_bypass tail_bypass_src 0 {0*vdd}" in bias_mismatch.body()
    assert mismatch.bench_cells(bench, bias_mismatch.BLOCK_BENCH) == ["bias", "loopfilter", "replica"]
    assert spice.DONE in bias_mismatch.body()


# ----------------------------------------------------------------------------
# Whole bench on stand-in runs
# ----------------------------------------------------------------------------

VTAIL_MV = {0: 497.0, 1: 495.0, 2: 503.0, 3: 497.0, 4: 499.0, 5: 497.0,
            6: 490.0, 7: 497.0, 8: 501.0, 9: 497.0, 10: 494.0}


def stand_in(seen, broken=None, decks=None):
    def run(ctx, name, body, seconds_cap=None):
        seed = int(name.removeprefix("seed"))
        seen[seed] = ctx.netlist_text
        if decks is not None:
            decks[seed] = body
        vtail, ring = VTAIL_MV[seed] * 1e-3, (50 + seed) * 1e-6
        log = (f"v(vtail) = {vtail:.10e}\ni(vm_ring) = {ring:.10e}\n"
               f"vtail = {vtail:.10e}\nxbias.pbias = 3.2e-01\nvm_ring#branch = {ring:.10e}\n{spice.DONE}\n")
        if seed == broken:
            log = log.replace("v(vtail)", "v(vtial)")
        return ctx.folder, log
    return run


def test_bench_figures_on_known_seeds(monkeypatch, capsys):
    seen, decks = {}, {}
    monkeypatch.setattr(spice, "run", stand_in(seen, decks=decks))
    monkeypatch.setattr(common, "_printed", set())
    monkeypatch.setenv("GUMLOCK_JOBS", "1")
    assert bias_mismatch.main("tt", None) == 0
    printed = mismatch.figures(capsys.readouterr().out)
    values = [VTAIL_MV[seed] for seed in bias_mismatch.SEEDS]
    rings = [50.0 + seed for seed in bias_mismatch.SEEDS]
    mean = sum(values) / 10
    assert printed["vtail_nominal_mv"] == pytest.approx(497.0)
    assert printed["vtail_sigma_mv"] == pytest.approx(math.sqrt(sum((v - mean) ** 2 for v in values) / 9), rel=1e-5)
    assert printed["vtail_worst_mv"] == pytest.approx(7.0)
    assert printed["ring_current_sigma_pct"] == pytest.approx(math.sqrt(110 / 12) / 50 * 100, rel=1e-5)
    assert "bench_cpu_s" in printed
    assert sorted(seen) == list(range(11))
    assert "delvtrand" not in seen[0]
    assert all("delvtrand" in seen[seed] for seed in bias_mismatch.SEEDS)
    assert seen[1] != seen[2]
    assert ".nodeset" not in decks[0]
    assert all(".nodeset v(vtail)=0.497 v(xbias.pbias)=0.32\n" in decks[seed] for seed in bias_mismatch.SEEDS)


def test_seed_zero_without_nodes_fails():
    with pytest.raises(common.BenchError, match="no node"):
        common.point_guess(bias_mismatch.nodes(GOOD_LOG))


def test_bench_fails_on_one_broken_seed(monkeypatch, capsys):
    from gumlock.bench.__main__ import main
    monkeypatch.setattr(spice, "run", stand_in({}, broken=4))
    monkeypatch.setattr(common, "_printed", set())
    monkeypatch.setenv("GUMLOCK_JOBS", "1")
    assert main(["bias_mismatch"]) == 1
    captured = capsys.readouterr()
    assert "seed04" in captured.err
    assert "vtail_sigma_mv" not in captured.out
