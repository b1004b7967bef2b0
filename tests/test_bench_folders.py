# ----------------------------------------------------------------------------
# test_bench_folders.py    each bench runs its own blocks in its own folder
# ----------------------------------------------------------------------------
# Benches share no results and write no cache (design review DR-31): the
# model and loop benches each characterise the blocks in their own folder.

import importlib
import re
from pathlib import Path

import pytest

from gumlock import spice
from gumlock.bench import common, loop, model

# the benches that signoff runs (the wire-load table reads run folders, and
# is no bench)
SOURCES = [*Path(spice.ROOT, "gumlock", "bench").rglob("*.py"), Path(spice.ROOT, "gumlock", "logic_bench.py")]


class Stop(Exception):
    pass


def test_no_shared_store():
    with pytest.raises(ModuleNotFoundError):
        importlib.import_module("gumlock.bench.shared")
    for path in SOURCES:
        text = path.read_text()
        assert not re.search(r"(?m)^\s*(import|from)\s+(pickle|fcntl|shelve)\b", text), path
        assert "folder).parent" not in text and "folder.parent" not in text, path


@pytest.mark.parametrize("bench", [model, loop])
def test_each_bench_characterises_in_its_own_folder(bench, monkeypatch, tmp_path):
    seen = []

    def context(name, corner_name="tt", temp=None, **params):
        return spice.Context(spice.Corner(corner_name, corner_name, 0.7, 25.0), tmp_path / name / corner_name,
                             "", "", False)

    def characterise(ctx, held_runs=False, ratios=(15, 13, 16), **options):
        seen.append((Path(ctx.folder), held_runs, tuple(sorted(ratios))))
        raise Stop

    monkeypatch.setattr(common, "context", context)
    monkeypatch.setattr(model, "characterise", characterise)
    with pytest.raises(Stop):
        bench.main("tt", None)
    name = "model" if bench is model else "loop"
    assert seen == [(tmp_path / name / "tt", False, (13, 15, 16) if bench is model else (15, 16))]


def test_a_run_writes_in_its_own_folder(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "pdk_root", lambda: tmp_path / "kit")
    monkeypatch.setattr(spice, "ngspice", lambda folder, deck, seconds_cap=None: spice.DONE)
    ctx = spice.Context(spice.Corner("tt", "tt", 0.7, 25.0), tmp_path / "loop" / "tt", "", "", False)
    spice.run(ctx, "free_run0", "V1 a 0 1")
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    assert written == [Path("loop/tt/free_run0/.spiceinit"), Path("loop/tt/free_run0/free_run0.sp")]


def test_held_option_runs_the_model_bench_on_held_fits(monkeypatch, tmp_path):
    from gumlock.bench.__main__ import main
    seen = []

    def bench(corner_name, temp, held_runs=False):
        seen.append((corner_name, held_runs))
        return 0

    monkeypatch.setattr(model, "main", bench)
    assert main(["model", "--corner", "ss", "--held"]) == 0
    assert main(["model", "--corner", "ff"]) == 0
    assert seen == [("ss", True), ("ff", False)]
    with pytest.raises(SystemExit):
        main(["loop", "--held"])


@pytest.mark.parametrize("ratios, bands", [((15, 13, 16), (13, 14, 15, 16)), ((15, 16), (15, 16)),
                                           ((16, 15), (15, 16))])
def test_characterise_reads_the_bands_of_its_ratios(ratios, bands, monkeypatch, tmp_path):
    seen = []

    def tunings(ctx, asked):
        seen.append(tuple(sorted(asked)))
        raise Stop

    monkeypatch.setattr(model, "tunings", tunings)
    ctx = spice.Context(spice.Corner("tt", "tt", 0.7, 25.0), tmp_path, "", "", False)
    with pytest.raises(Stop):
        model.characterise(ctx, ratios=ratios)
    assert seen == [bands]


@pytest.mark.parametrize("ratios", [(13, 16), (15, 14), (15, 17), ()])
def test_characterise_refuses_other_ratios(ratios, tmp_path):
    ctx = spice.Context(spice.Corner("tt", "tt", 0.7, 25.0), tmp_path, "", "", False)
    with pytest.raises(common.BenchError):
        model.characterise(ctx, ratios=ratios)


# ----------------------------------------------------------------------------
# The product's band
# ----------------------------------------------------------------------------

def chain_of(kept, at_vmid=None):
    from gumlock.logic_bench import ColdStart
    at_vmid = at_vmid or {4: 4.90e9, 5: 4.70e9, 6: 4.52e9}
    cold = ColdStart(6.05, [], kept)
    return model.Chain({}, {15: 5}, 0.35, at_vmid, {}, 50e-12, 3, {}, {}, {}, cold)


def test_product_choice_takes_the_band_the_search_kept():
    assert model.product_choice(chain_of(5)) == (5, 3)


@pytest.mark.parametrize("kept", [4, 6, None])
def test_product_choice_fails_when_the_search_kept_another_band(kept):
    with pytest.raises(common.BenchError):
        model.product_choice(chain_of(kept))


def test_product_choice_fails_when_the_bench_s_band_is_not_the_nearest():
    # band 6 nearest 4.6875 GHz at vmid, while the bench and the search took 5
    with pytest.raises(common.BenchError):
        model.product_choice(chain_of(5, {4: 4.90e9, 5: 4.75e9, 6: 4.66e9}))


def test_kit_cells_are_written_alike_in_every_process():
    # every process must write the same decks, whatever the string hash seed
    import os
    import subprocess
    import sys
    script = ("import hashlib; from gumlock import spice; "
              "print(hashlib.sha256(spice.kit_cells(['DFFHQNx2_ASAP7_75t_L', 'BUFx4_ASAP7_75t_L']).encode()).hexdigest())")
    digests = {subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                              cwd=Path(__file__).parents[1], env=os.environ | {"PYTHONHASHSEED": seed}).stdout
               for seed in ("1", "2", "3")}
    assert len(digests) == 1
