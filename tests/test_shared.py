# ----------------------------------------------------------------------------
# test_shared.py    the chain that the model and loop benches share
# ----------------------------------------------------------------------------

import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

from gumlock.bench import common, shared
from gumlock.bench.model import Chain, product_choice
from gumlock.logic_bench import ColdStart


def context(tmp_path, bench="model", corner="tt", head="* run point tt\n.temp 27\n.param vdd=0.7", cells="R1 a b 1k"):
    """A bench context as the benches get it: <run>/<bench>/<corner>."""
    return SimpleNamespace(corner=SimpleNamespace(name=corner), folder=Path(tmp_path) / bench / corner,
                           header_text=head, netlist_text=cells)


def test_second_bench_reads_what_the_first_ran(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"band": 5}

    first = shared.result(context(tmp_path, "model"), "chain", compute)
    second = shared.result(context(tmp_path, "loop"), "chain", compute)
    assert first == second == {"band": 5}
    assert len(calls) == 1
    assert (tmp_path / "shared").is_dir()


def test_another_corner_cells_header_or_argument_runs_again(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return len(calls)

    base = context(tmp_path)
    assert shared.result(base, "chain", compute) == 1
    assert shared.result(context(tmp_path, corner="ss"), "chain", compute) == 2
    assert shared.result(context(tmp_path, cells="R1 a b 2k"), "chain", compute) == 3
    assert shared.result(context(tmp_path, head="* run point tt\n.temp 125\n.param vdd=0.7"), "chain", compute) == 4
    assert shared.result(base, "chain", compute, (15,)) == 5
    assert shared.result(base, "chain", compute) == 1


def test_comment_lines_do_not_change_the_key(tmp_path):
    one = shared.key(context(tmp_path, head="* loop at tt\n.temp 27", cells="* The cells of bench loop\nR1 a b 1k"),
                     "chain", ())
    two = shared.key(context(tmp_path, head="* model at tt\n.temp 27", cells="* The cells of bench model\nR1 a b 1k"),
                     "chain", ())
    assert one == two
    assert one != shared.key(context(tmp_path, head="* model at tt\n.temp 27", cells="R1 a b 2k"), "chain", ())


def test_a_failed_run_fails_the_other_bench_with_its_reason(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        raise common.BenchError("no operating point")

    with pytest.raises(common.BenchError, match="no operating point"):
        shared.result(context(tmp_path, "model"), "chain", compute)
    with pytest.raises(common.BenchError, match="no operating point"):
        shared.result(context(tmp_path, "loop"), "chain", compute)
    assert len(calls) == 1


def test_a_waiting_bench_takes_the_running_one_s_result(tmp_path):
    started, release, calls, found = threading.Event(), threading.Event(), [], []

    def slow():
        calls.append(1)
        started.set()
        release.wait(5)
        return "chain"

    first = threading.Thread(target=lambda: found.append(shared.result(context(tmp_path, "model"), "chain", slow)))
    first.start()
    started.wait(5)
    second = threading.Thread(target=lambda: found.append(shared.result(context(tmp_path, "loop"), "chain", slow)))
    second.start()
    release.set()
    first.join(5)
    second.join(5)
    assert found == ["chain", "chain"]
    assert len(calls) == 1


# ----------------------------------------------------------------------------
# The product's band
# ----------------------------------------------------------------------------

def chain_of(kept, at_vmid=None):
    at_vmid = at_vmid or {4: 4.90e9, 5: 4.70e9, 6: 4.52e9}
    cold = ColdStart(6.05, [], kept)
    return Chain({}, {15: 5}, 0.35, at_vmid, {}, 50e-12, 3, {}, {}, {}, cold)


def test_product_choice_takes_the_band_the_search_kept():
    assert product_choice(chain_of(5)) == (5, 3)


@pytest.mark.parametrize("kept", [4, 6, None])
def test_product_choice_fails_when_the_search_kept_another_band(kept):
    with pytest.raises(common.BenchError):
        product_choice(chain_of(kept))


def test_product_choice_fails_when_the_chain_s_band_is_not_the_nearest():
    # band 6 nearest 4.6875 GHz at vmid, while the chain and the search took 5
    with pytest.raises(common.BenchError):
        product_choice(chain_of(5, {4: 4.90e9, 5: 4.75e9, 6: 4.66e9}))


def test_kit_cells_are_written_alike_in_every_process():
    # the key holds the netlist, so its text must not follow the string hash seed
    import os
    import subprocess
    import sys
    script = ("import hashlib; from gumlock import spice; "
              "print(hashlib.sha256(spice.kit_cells(['DFFHQNx2_ASAP7_75t_L', 'BUFx4_ASAP7_75t_L']).encode()).hexdigest())")
    digests = {subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                              cwd=Path(__file__).parents[1], env=os.environ | {"PYTHONHASHSEED": seed}).stdout
               for seed in ("1", "2", "3")}
    assert len(digests) == 1
